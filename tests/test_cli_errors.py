"""The command line: every command of section 2 has help text; bad input gives a clear error
naming what is wrong, a non-zero exit, and no output file under the output name."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO

COMMANDS = ["parse", "subset", "merge", "edit", "char", "cap", "scale", "droop", "correlate", "unmet"]
CHAIN5 = REPO / "flow" / "chain5"


def nadro(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "nadro.cli", *map(str, args)],
                          capture_output=True, text=True, cwd=cwd or REPO)


@pytest.mark.parametrize("command", COMMANDS)
def test_every_command_has_help(command):
    r = nadro(command, "--help")
    assert r.returncode == 0 and len(r.stdout) > 80 and command in r.stdout


def test_the_command_list_is_section_2s():
    from nadro.specdoc import plain, tables
    spec = sorted(plain(r["command"]).split()[1] for r in tables(section=2)[0])
    assert spec == sorted(COMMANDS)


@pytest.mark.parametrize("command", ["char", "cap"])
def test_unknown_kit_nokit(command, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("nand3_4\n")
    out = tmp_path / "out"
    r = nadro(command, "--kit", "hd,nokit", "--cells", cells, "-o", out)
    assert r.returncode != 0 and "unknown kit 'nokit'" in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("command", ["char", "cap"])
def test_cell_missing_from_a_kit(command, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("nand3_4\nnand3_9\n")
    out = tmp_path / "out"
    r = nadro(command, "--kit", "hd", "--cells", cells, "-o", out)
    assert r.returncode != 0 and "nand3_9" in r.stderr
    assert not (out.exists() and any(out.rglob("*.lib")))


def _drops(tmp_path, text):
    p = tmp_path / "drops.csv"
    p.write_text(text)
    return p


def typed(*args, cwd):
    """A nadro command as a user types it: the venv's nadro script, run in ``cwd`` (a tmp
    folder, never the repository's root)."""
    exe = Path(sys.executable).parent / "nadro"
    assert exe.is_file(), f"{exe} is missing: the nadro command is installed by make setup"
    assert Path(cwd).resolve() != REPO
    return subprocess.run([str(exe), *map(str, args)], capture_output=True, text=True, cwd=cwd)


@pytest.fixture(scope="module")
def chain5_libs(tmp_path_factory):
    """Stand-in hd libraries of nand3_4 at section 5's tt grid (tests/fixtures/sta/standin.py),
    the only cell of chain5.v."""
    import importlib.util
    from nadro.supply import SupplyGrid
    spec = importlib.util.spec_from_file_location(
        "nadro_test_standin", REPO / "tests" / "fixtures" / "sta" / "standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    folder = tmp_path_factory.mktemp("vdd")
    mod.make_steps(folder, ["sky130_fd_sc_hd__nand3_4"],
                   list(SupplyGrid.from_kit("hd", "tt_025C_1v80").steps))
    return folder


@pytest.mark.parametrize("text,message", [
    ("instance,vdd\nc0_s1,1.80\nc0_s2,one point eight\n", "drops.csv:3"),
    ("instance,vdd\nc0_s1,1.80,1.79\n", "drops.csv:2"),
    ("instance,volts\nc0_s1,1.80\n", "drops.csv:1"),
    ("instance,vdd\nc9_s9,1.80\n", "c9_s9"),
    ("instance,vdd\nc0_s1,1.80\nc0_s1,1.76\n", "c0_s1"),
])
def test_bad_drops_rows(tmp_path, chain5_libs, text, message):
    # the rows are checked before the libraries are read: an empty --libs folder as well
    for libs in (chain5_libs, tmp_path):
        r = typed("droop", CHAIN5 / "chain5.v", _drops(tmp_path, text), "--libs", libs,
                  "-o", "top.sdf", cwd=tmp_path)
        assert r.returncode == 2 and message in r.stderr, r.stderr
        assert "Traceback" not in r.stderr
        assert not (tmp_path / "top.sdf").exists() and not (tmp_path / "top.droop").exists()


def test_instance_missing_from_drops(tmp_path, chain5_libs):
    r = typed("droop", CHAIN5 / "chain5.v", _drops(tmp_path, "instance,vdd\nc0_s1,1.80\n"),
              "--libs", chain5_libs, "-o", "top.sdf", cwd=tmp_path)
    assert r.returncode == 2 and "c0_s2" in r.stderr
    assert not (tmp_path / "top.sdf").exists()


def test_committed_drops_below_the_lowest_step_fails_naming_it(tmp_path, chain5_libs):
    out = tmp_path / "top.sdf"
    out.write_text("earlier output\n")
    r = typed("droop", CHAIN5 / "chain5.v", CHAIN5 / "drops_below.csv", "--libs", chain5_libs,
              "-o", "top.sdf", cwd=tmp_path)
    assert r.returncode == 2 and "c4_s7" in r.stderr and "below the lowest step 1.6200 V" in r.stderr
    assert out.read_text() == "earlier output\n"
    assert not (tmp_path / "top.droop").exists()


def test_droop_with_no_library_of_the_kit(tmp_path):
    """--libs holding no library of the netlist's kit: an error naming the folder, kit and
    corner; a gap in the steps: an error naming it."""
    libs = tmp_path / "vdd"
    libs.mkdir()
    r = typed("droop", CHAIN5 / "chain5.v", CHAIN5 / "drops.csv", "--libs", "vdd/", "-o", "top.sdf",
              cwd=tmp_path)
    assert r.returncode == 2, r.stderr
    assert "vdd: no library of kit hd, corner tt_025C_1v80" in r.stderr, r.stderr
    assert "Traceback" not in r.stderr and not (tmp_path / "top.sdf").exists()


def test_droop_with_a_gap_in_the_steps(tmp_path, chain5_libs):
    import shutil
    libs = tmp_path / "vdd"
    shutil.copytree(chain5_libs, libs)
    (libs / "sky130_fd_sc_hd__tt_025C_1v72.lib").unlink()
    r = typed("droop", CHAIN5 / "chain5.v", CHAIN5 / "drops.csv", "--libs", "vdd/", "-o", "top.sdf",
              cwd=tmp_path)
    assert r.returncode == 2, r.stderr
    assert ("a gap in the supply steps (kit hd, corner tt_025C_1v80, libraries in vdd): between "
            "1.7600 V and 1.6800 V the 40 mV step misses 1.7200 V") in r.stderr, r.stderr
    assert "Traceback" not in r.stderr and not (tmp_path / "top.sdf").exists()


def test_committed_drops_fall_on_every_step():
    from nadro.droop.drops import read_drops
    from nadro.supply import SupplyGrid
    # section 5's grid of hd at tt_025C_1v80 (the kit's V0, the default step: the Makefile's)
    grid = SupplyGrid.from_kit("hd", "tt_025C_1v80")
    drops = read_drops(CHAIN5 / "drops.csv", grid.nominal)
    used = {grid.step_for(d.vdd) for d in drops.values()}
    assert used == {(v, False) for v in grid.steps}
    names = {f"c{i}_s{k}" for i in range(5) for k in range(1, 4 + i)}
    assert set(drops) == names


def test_scale_refuses_a_missing_library(tmp_path):
    out = tmp_path / "x.lib"
    r = nadro("scale", tmp_path / "a.lib", tmp_path / "b.lib", "--vdd", "1.78", "-o", out)
    assert r.returncode != 0 and "a.lib" in r.stderr and not out.exists()
