"""Bad input to nadro char: an unknown kit, a cell the kit lacks, bad supplies (no ngspice run)."""
from __future__ import annotations

import argparse

import pytest

from nadro.char.run import char_command, characterise
from nadro.supply import parse_supplies
from nadro.cli import main
from nadro.errors import NadroError
from nadro.kits import get_kit


def args(tmp_path, kit="hd", cells=("nand3_4",), supplies=None):
    cells_txt = tmp_path / "cells.txt"
    cells_txt.write_text("\n".join(cells) + "\n")
    return argparse.Namespace(kit=kit, cells=str(cells_txt), corner="tt_025C_1v80",
                              vdd_steps="40mV", supplies=supplies, jobs=1,
                              output=str(tmp_path / "out"))


def test_unknown_kit(tmp_path):
    with pytest.raises(NadroError, match="unknown kit 'nokit'"):
        char_command(args(tmp_path, kit="hd,nokit"))
    assert not (tmp_path / "out").exists()


def test_unknown_kit_through_the_cli(tmp_path, capsys):
    a = args(tmp_path, kit="nokit")
    code = main(["char", "--kit", "nokit", "--cells", a.cells, "-o", a.output])
    assert code != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_cell_missing_from_a_kit(tmp_path):
    with pytest.raises(NadroError) as e:
        char_command(args(tmp_path, kit="hdll", cells=("nand3_4", "nosuchcell_2")))
    assert "kit hdll" in str(e.value) and "sky130_fd_sc_hdll__nosuchcell_2" in str(e.value)
    assert not (tmp_path / "out").exists()


def test_cell_with_arcs_not_built_yet(tmp_path):
    # sdfrtp_1's clock-to-output, asynchronous and constraint arcs are not built yet: the list is
    # checked whole, in both kits, and every such arc is named in one message before any run.
    with pytest.raises(NadroError, match="not built yet") as e:
        characterise([get_kit("hd"), get_kit("hdll")], ["nand3_4", "sdfrtp_1", "einvp_1"],
                     "tt_025C_1v80", tmp_path / "out", 1, [1.8], echo=lambda s: None,
                     record_unmet=False)
    msg = str(e.value)
    for kit in ("hd", "hdll"):
        for kind in ("rising_edge", "clear", "setup_rising", "hold_rising", "recovery_rising",
                     "removal_rising", "min_pulse_width"):
            assert f"kit {kit}: cell sky130_fd_sc_{kit}__sdfrtp_1: arc" in msg
            assert kind in msg, kind
    assert "nand3_4" not in msg and "einvp_1" not in msg
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, word", [("1.78,x", "'x'"), ("", "no voltage"),
                                        ("9", "out of range")])
def test_bad_supplies(text, word):
    with pytest.raises(NadroError, match=word):
        parse_supplies(text)


def test_supplies_parsed():
    assert parse_supplies("1.78, 1.74,1.63") == [1.78, 1.74, 1.63]
