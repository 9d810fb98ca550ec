"""Liberty edits: subset, merge (through make), cell suffix, library rename, supply header."""
from __future__ import annotations

import re

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nadro.errors import NadroError
from nadro.liberty import edit
from nadro.liberty.parser import parse_file, parse_text

from conftest import REPO

# A three-cell library written for these tests: two cells and a header like the kits'.
MINI = """library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    cell ("sky130_fd_sc_hd__inv_1") { area : 3.75; }
    cell ("sky130_fd_sc_hd__nand3_4") { area : 17.5168; }
    cell ("sky130_fd_sc_hd__buf_8") { area : 20.0192; }
}
"""


@pytest.fixture
def mini(tmp_path):
    p = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    p.write_text(MINI)
    return p


def test_subset_one_cell_per_file_with_full_header(mini):
    lib = parse_file(mini)
    parts = edit.subset(lib, ["nand3_4", "sky130_fd_sc_hd__inv_1"])
    assert list(parts) == ["sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__inv_1"]
    for name, one in parts.items():
        assert [c.name for c in one.cells()] == [name]
        assert edit.header(one) == edit.header(lib)


def test_subset_missing_cell_names_it(mini):
    with pytest.raises(NadroError, match="sky130_fd_sc_hd__xor2_1"):
        edit.subset(parse_file(mini), ["xor2_1"])


def test_subset_names_every_missing_cell_in_one_message(mini):
    # two unknown cells among known ones, given in either place of the list: both named
    with pytest.raises(NadroError) as e:
        edit.subset(parse_file(mini), ["nokit_9", "nand3_4", "xor2_1"])
    msg = str(e.value)
    assert "2 of the 3 listed cell(s) not in library" in msg
    assert "sky130_fd_sc_hd__nokit_9, sky130_fd_sc_hd__xor2_1" in msg


def test_merge_keeps_order_and_rejects_duplicates_and_other_headers(mini, tmp_path):
    lib = parse_file(mini)
    parts = edit.subset(lib, ["buf_8", "inv_1"])
    merged = edit.merge(list(parts.values()))
    assert [c.name for c in merged.cells()] == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1"]
    with pytest.raises(NadroError, match="also in"):
        edit.merge([parts["sky130_fd_sc_hd__buf_8"], parts["sky130_fd_sc_hd__buf_8"]])
    other = parse_text(MINI.replace("1ns", "1ps"), "other.lib")
    with pytest.raises(NadroError, match="header differs"):
        edit.merge([lib, other])


def test_subset_and_merge_through_make(mini, tmp_path):
    # The Makefile mk/libsplit.mk: nadro subset writes one file per cell, make merges them.
    cells = tmp_path / "cells.txt"
    cells.write_text("# two cells\nnand3_4\n\ninv_1\n")
    out = tmp_path / "split"
    nadro = shutil.which("nadro") or str(Path(sys.executable).with_name("nadro"))
    assert Path(nadro).exists(), "the nadro command is not installed next to this Python"
    subprocess.run(["make", "-s", "-f", str(REPO / "mk" / "libsplit.mk"), f"LIB={mini}",
                    f"CELLS={cells}", f"OUT={out}", f"NADRO={nadro}"], check=True,
                   capture_output=True, text=True, cwd=tmp_path)
    assert sorted(p.name for p in (out / "cells").glob("*.lib")) == [
        "sky130_fd_sc_hd__inv_1.lib", "sky130_fd_sc_hd__nand3_4.lib"]
    merged = parse_file(out / "merged.lib")
    original = parse_file(mini)
    assert [c.name for c in merged.cells()] == ["sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__inv_1"]
    assert edit.header(merged) == edit.header(original)
    assert merged.cell("sky130_fd_sc_hd__nand3_4") == original.cell("sky130_fd_sc_hd__nand3_4")


def test_suffix_and_rename(mini):
    lib = edit.suffix_cells(parse_file(mini), "_1v76")
    assert [c.name for c in lib.cells()][1] == "sky130_fd_sc_hd__nand3_4_1v76"
    with pytest.raises(NadroError):
        edit.suffix_cells(lib, "-bad suffix")


def test_edit_cli_suffix(mini, tmp_path):
    out = tmp_path / "suffixed.lib"
    r = subprocess.run([sys.executable, "-m", "nadro.cli", "edit", str(mini), "--suffix", "_1v76",
                        "--library-name", "sky130_fd_sc_hd__tt_025C_1v76", "-o", str(out)],
                       capture_output=True, text=True, cwd=REPO)
    assert r.returncode == 0, r.stderr
    lib = parse_file(out)
    assert lib.name == "sky130_fd_sc_hd__tt_025C_1v76"
    assert all(c.name.endswith("_1v76") for c in lib.cells())


def test_retarget_supply_header(mini):
    lib = edit.retarget_supply(parse_file(mini), 1.76, "sky130_fd_sc_hd__tt_025C_1v76",
                               "tt_025C_1v76")
    assert lib.name == "sky130_fd_sc_hd__tt_025C_1v76"
    oc = lib.group("operating_conditions")
    assert oc.name == "tt_025C_1v76" and float(oc.attr("voltage")) == 1.76
    assert float(oc.attr("temperature")) == 25.0
    assert lib.attr("default_operating_conditions") == "tt_025C_1v76"
    assert float(lib.attr("nom_voltage")) == 1.76
    vmap = {c.values[0].text: float(c.values[1].text) for c in lib.complexes("voltage_map")}
    assert vmap == {"VGND": 0.0, "VPB": 1.76, "VPWR": 1.76}


def test_failed_write_leaves_earlier_file_intact(tmp_path):
    # A write that fails half-way (the second chunk is not text) leaves the earlier file and no
    # temporary file behind.
    from nadro.fileio import atomic_write_text

    out = tmp_path / "out.lib"
    out.write_text("earlier result\n")
    with pytest.raises(TypeError):
        atomic_write_text(out, ["library (x) {", 42])  # not a str: fails inside the write
    assert out.read_text() == "earlier result\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out.lib"]


@pytest.mark.parametrize("name,value,message", [
    ("nom_voltage", "1.7;}", "holds Liberty punctuation"),
    ("nom_voltage", "abc", "nom_voltage takes a number, not 'abc'"),
    ("nom_voltage", "nan", "nom_voltage takes a number"),
    ("slew_derate_from_library", "0.75x", "takes a number"),
    ("comment", 'a "quoted" word', "holds Liberty punctuation"),
    ("comment", "two\nlines", "holds Liberty punctuation"),
    ("nom voltage", "1.7", "is not a Liberty attribute name"),
    ("nom_voltage", " ", "the value is empty")])
def test_set_refuses_a_value_that_does_not_fit(mini, name, value, message):
    lib = parse_file(mini)
    with pytest.raises(NadroError, match=re.escape(message) if "'" in message else message):
        edit.set_attribute(lib, name, value)


def test_set_keeps_a_number_a_number_and_text_text(mini):
    lib = parse_file(mini)
    edit.set_attribute(lib, "nom_voltage", "1.7")
    edit.set_attribute(lib, "comment", "made by a test")
    assert lib.attr("nom_voltage") == "1.7" and lib.attr("comment") == "made by a test"


def test_edit_command_writes_only_what_parses_back(mini, tmp_path):
    # the command as a user types it: a good edit is written and parses back; a bad one is an
    # error (exit 2, no traceback) and leaves the earlier output intact
    import subprocess
    import sys
    out = tmp_path / "out.lib"
    ok = subprocess.run([sys.executable, "-m", "nadro.cli", "edit", str(mini), "--set",
                         "nom_voltage=1.7", "-o", str(out)], capture_output=True, text=True,
                        cwd=tmp_path)
    assert ok.returncode == 0, ok.stderr
    assert parse_file(out).attr("nom_voltage") == "1.7"
    before = out.read_text()
    bad = subprocess.run([sys.executable, "-m", "nadro.cli", "edit", str(mini), "--set",
                          "nom_voltage=1.7;}", "-o", str(out)], capture_output=True, text=True,
                         cwd=tmp_path)
    assert bad.returncode == 2 and "Traceback" not in bad.stderr
    assert "holds Liberty punctuation" in bad.stderr
    assert out.read_text() == before


def test_edit_checks_the_written_text_parses_back(mini, tmp_path, monkeypatch, capsys):
    # The last guard: were a value to slip past set_attribute's checks (here a stand-in that
    # sets it unchecked), the command refuses to write what would not parse back.
    from nadro.cli import main
    from nadro.liberty.model import Group

    def unchecked(group: Group, name: str, text: str) -> Group:
        group.set_attr(name, text, False)
        return group
    monkeypatch.setattr(edit, "set_attribute", unchecked)
    out = tmp_path / "out.lib"
    code = main(["edit", str(mini), "--set", "nom_voltage=1.7;}", "-o", str(out)])
    assert code == 2 and not out.exists()
    assert "does not parse back" in capsys.readouterr().err
