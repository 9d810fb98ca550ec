"""The whole-list check of ``nadro char`` and ``nadro cap`` (specification, section 2): the cell list
is checked against what is built before the first ngspice run, and every unsupported cell, arc and
device of every kit is named in one message (exit 2, nothing run, nothing written).

The commands run as a user types them, from a folder other than the repository's root.  The
expected arcs are those of the kits' own Liberty (sdfrtp_1's timing groups, labelled by reading
each group of the two shipped tt files).  sdfrtp_1's narrow nfets are
sky130_fd_pr__special_nfet_01v8 in both kits (section 3), which the derived model file carries
from the corner's legacy model files; a device gap is planted by a stand-in of the modelled
device set (``test_a_device_gap_is_named_in_both_kits``).
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from nadro.char import cellcheck
from nadro.errors import NadroError
from nadro.kits import get_kit

from conftest import REPO

NADRO = REPO / ".venv" / "bin" / "nadro"
TT = "tt_025C_1v80"
# The clock-to-output, asynchronous, constraint and pulse-width groups of sdfrtp_1 (section 4).
SEQUENTIAL_TYPES = ("rising_edge", "clear", "setup_rising", "hold_rising", "recovery_rising",
                    "removal_rising", "min_pulse_width")


def nadro(cwd: Path, *args: str) -> subprocess.CompletedProcess:
    assert NADRO.is_file(), f"{NADRO}: no nadro in the venv (run bash .ci/setup)"
    return subprocess.run([str(NADRO), *args], cwd=cwd, capture_output=True, text=True)


def cells_file(folder: Path, *names: str) -> Path:
    path = folder / "cells.txt"
    path.write_text("\n".join(names) + "\n")
    return path


def no_run(folder: Path) -> None:
    """Nothing was run or written: no output folder, no ngspice run folder."""
    assert not (folder / "out").exists()
    assert not list(folder.rglob("*.sp")), "an ngspice deck was written before the check failed"


def test_char_names_every_problem_of_the_list_in_one_message(tmp_path):
    # One list holding, in both kits: a built cell, the unbuilt sdfrtp_1, a cell no kit has, and
    # a full hd name given to an hdll run.
    cells_file(tmp_path, "nand3_4", "sdfrtp_1", "nosuchcell_2", "sky130_fd_sc_hd__buf_8")
    r = nadro(tmp_path, "char", "--kit", "hd,hdll", "--cells", "cells.txt", "--vdd-steps",
              "40mV", "-o", "out/")
    assert r.returncode == 2, r.stderr
    err = r.stderr
    assert "Traceback" not in err and err.count("nadro char: error:") == 1
    assert "checked whole before any run" in err
    for kit in ("hd", "hdll"):
        cell = f"sky130_fd_sc_{kit}__sdfrtp_1"
        for ttype in SEQUENTIAL_TYPES:
            assert any(f"kit {kit}: cell {cell}: arc" in line and ttype in line
                       for line in err.splitlines()), (kit, ttype)
        assert f"kit {kit}: cell sky130_fd_sc_{kit}__nosuchcell_2 is not in" in err
    # sdfrtp_1's narrow nfets are sky130_fd_pr__special_nfet_01v8 in both kits (hd's netlist,
    # hdll's CDL converted: section 3), which the derived model file carries: no device gap
    assert "has no model" not in err
    assert ("kit hdll: cell sky130_fd_sc_hd__buf_8 is a cell of kit hd, not of kit hdll") in err
    # the built cells are not named as problems
    assert "nand3_4" not in err and "kit hd: cell sky130_fd_sc_hd__buf_8" not in err
    no_run(tmp_path)


def test_cap_names_the_cell_not_a_model_file(tmp_path):
    # Before issue 7, cap on hd sdfrtp_1 failed naming models_fet.spice; now the cell is named,
    # with every arc and device that is not built, in both kits, before any run.
    cells_file(tmp_path, "nand3_4", "sdfrtp_1")
    r = nadro(tmp_path, "cap", "--kit", "hdll,hd", "--cells", "cells.txt", "--vdd-steps", "40mV")
    assert r.returncode == 2, r.stderr
    assert "Traceback" not in r.stderr
    assert "nadro cap: error: not built yet in nadro cap" in r.stderr
    for kit in ("hd", "hdll"):
        assert f"kit {kit}: cell sky130_fd_sc_{kit}__sdfrtp_1: arc CLK->Q rising_edge" in r.stderr
    assert not any(line.strip().startswith("/") and "models_fet.spice: no .subckt" in line
                   for line in r.stderr.splitlines())
    no_run(tmp_path)


def test_cap_full_name_of_the_other_kit(tmp_path):
    cells_file(tmp_path, "sky130_fd_sc_hdll__nand3_4")
    r = nadro(tmp_path, "cap", "--kit", "hd", "--cells", "cells.txt", "--supplies", "1.80")
    assert r.returncode == 2
    assert ("kit hd: cell sky130_fd_sc_hdll__nand3_4 is a cell of kit hdll, not of kit hd "
            "(list base names such as nand3_4") in r.stderr
    no_run(tmp_path)


@pytest.mark.parametrize("kit, given, want", [
    ("hd", "nand3_4", "sky130_fd_sc_hd__nand3_4"),
    ("hdll", "nand3_4", "sky130_fd_sc_hdll__nand3_4"),
    ("hd", "sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__nand3_4"),
    ("hdll", "sky130_fd_sc_hdll__nand3_4", "sky130_fd_sc_hdll__nand3_4"),
])
def test_full_name(kit, given, want):
    assert cellcheck.full_name(get_kit(kit), given) == want


@pytest.mark.parametrize("kit, given, other", [
    ("hd", "sky130_fd_sc_hdll__nand3_4", "hdll"),
    ("hdll", "sky130_fd_sc_hd__nand3_4", "hd"),
])
def test_full_name_of_the_other_kit(kit, given, other):
    with pytest.raises(NadroError, match=f"is a cell of kit {other}, not of kit {kit}"):
        cellcheck.full_name(get_kit(kit), given)


def test_a_built_list_passes_whole():
    got = cellcheck.check_cell_list([get_kit("hd"), get_kit("hdll")], ["nand3_4", "einvp_1"],
                                    TT, "char")
    assert got == {"hd": ["sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__einvp_1"],
                   "hdll": ["sky130_fd_sc_hdll__nand3_4", "sky130_fd_sc_hdll__einvp_1"]}


def test_one_bad_cell_among_good_ones_is_the_only_one_named():
    with pytest.raises(NadroError) as e:
        cellcheck.check_cell_list([get_kit("hd")], ["nand3_4", "buf_8", "nosuchcell_2",
                                                    "einvp_1"], TT, "char")
    msg = str(e.value)
    assert "1 problem(s)" in msg and "sky130_fd_sc_hd__nosuchcell_2" in msg
    assert "buf_8" not in msg and "einvp_1" not in msg and "nand3_4" not in msg


def test_a_device_gap_is_named_in_both_kits(monkeypatch):
    # With a derived model file that could not carry sky130_fd_pr__special_nfet_01v8 (a stand-in
    # for nadro.spice.models.modelled_devices without it), the whole-list check names sdfrtp_1's
    # device in hd (its own netlist writes the device) and in hdll (the converted CDL writes it
    # for the nfets narrower than nfet_01v8's smallest bin), in one message, before any run.
    from nadro.spice import models
    real = models.modelled_devices(TT)
    monkeypatch.setattr(cellcheck, "modelled_devices",
                        lambda corner: real - {"sky130_fd_pr__special_nfet_01v8"})
    with pytest.raises(NadroError) as e:
        cellcheck.check_cell_list([get_kit("hd"), get_kit("hdll")], ["nand3_4", "sdfrtp_1"], TT,
                                  "char")
    for kit in ("hd", "hdll"):
        assert (f"kit {kit}: cell sky130_fd_sc_{kit}__sdfrtp_1: device "
                "sky130_fd_pr__special_nfet_01v8 has no model") in str(e.value)
    assert "nand3_4: device" not in str(e.value)
