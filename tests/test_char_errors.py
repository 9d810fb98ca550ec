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


def test_table_indices_refused_at_the_corners_own_voltage(tmp_path):
    # A proof run's partial tables are never written at 1.80 V, whose libraries are judged
    # whole against the kit (section 9).
    with pytest.raises(NadroError, match="cannot run at the corner's own voltage 1.8 V"):
        characterise([get_kit("hd")], ["nand3_4"], "tt_025C_1v80", tmp_path / "out", 1,
                     [1.78, 1.8], echo=lambda s: None, record_unmet=False,
                     table_indices=(0, 3, -1))
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, word", [("0,x", "not a comma-separated list"), ("", "not a")])
def test_table_indices_text(text, word):
    from nadro.char.run import parse_table_indices
    with pytest.raises(NadroError, match=word):
        parse_table_indices(text)
    assert parse_table_indices("0,3,-1") == (0, 3, -1)


def test_table_indices_out_of_the_axis_are_named(tmp_path):
    with pytest.raises(NadroError, match=r"cell sky130_fd_sc_hd__nand3_4: arc A->Y .*index_1 has 7 "
                                         r"values; positions \[0, 9\]"):
        characterise([get_kit("hd")], ["nand3_4"], "tt_025C_1v80", tmp_path / "out", 1,
                     [1.78], echo=lambda s: None, record_unmet=False, table_indices=(0, 9))


def test_table_indices_keep_those_positions():
    from nadro.char.arcs import cell_arcs
    from nadro.char.kitlib import kit_library
    kit = get_kit("hdll")
    arc = cell_arcs(kit_library(kit, "tt_025C_1v80", ["nand3_4"]), kit.cell("nand3_4"))[0]
    t = arc.table("cell_rise")
    s = t.subset((0, 3, -1), "here")
    assert s.index_1 == (t.index_1[0], t.index_1[3], t.index_1[6])
    assert s.index_2 == (t.index_2[0], t.index_2[3], t.index_2[6])
    assert len(s.points()) == 9
