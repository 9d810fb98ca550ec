"""The command line: every command of section 2 has help text; bad input gives a clear error
naming what is wrong, a non-zero exit, and no output file under the output name."""
from __future__ import annotations

import subprocess
import sys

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


@pytest.mark.parametrize("text,message", [
    ("instance,vdd\nc0_s1,1.80\nc0_s2,one point eight\n", "drops.csv:3"),
    ("instance,vdd\nc0_s1,1.80,1.79\n", "drops.csv:2"),
    ("instance,volts\nc0_s1,1.80\n", "drops.csv:1"),
    ("instance,vdd\nc9_s9,1.80\n", "c9_s9"),
    ("instance,vdd\nc0_s1,1.80\nc0_s1,1.76\n", "c0_s1"),
])
def test_bad_drops_rows(tmp_path, text, message):
    out = tmp_path / "top.sdf"
    r = nadro("droop", CHAIN5 / "chain5.v", _drops(tmp_path, text), "--libs", tmp_path, "-o", out)
    assert r.returncode != 0 and message in r.stderr, r.stderr
    assert not out.exists()


def test_instance_missing_from_drops(tmp_path):
    out = tmp_path / "top.sdf"
    r = nadro("droop", CHAIN5 / "chain5.v", _drops(tmp_path, "instance,vdd\nc0_s1,1.80\n"),
              "--libs", tmp_path, "-o", out)
    assert r.returncode != 0 and "c0_s2" in r.stderr
    assert not out.exists()


def test_committed_drops_below_the_lowest_step_fails_naming_it(tmp_path):
    out = tmp_path / "top.sdf"
    out.write_text("earlier output\n")
    r = nadro("droop", CHAIN5 / "chain5.v", CHAIN5 / "drops_below.csv", "--libs", tmp_path, "-o", out)
    assert r.returncode != 0 and "c4_s7" in r.stderr and "below the lowest step" in r.stderr
    assert out.read_text() == "earlier output\n"


def test_committed_drops_fall_on_every_step():
    from nadro.droop.drops import read_drops
    from nadro.supply import step_at_or_below, steps
    drops = read_drops(CHAIN5 / "drops.csv", 1.80)
    tt = steps(1.80, 0.040)
    used = {step_at_or_below(d.vdd, tt) for d in drops.values()}
    assert used == set(tt)
    names = {f"c{i}_s{k}" for i in range(5) for k in range(1, 4 + i)}
    assert set(drops) == names


def test_scale_refuses_a_missing_library(tmp_path):
    out = tmp_path / "x.lib"
    r = nadro("scale", tmp_path / "a.lib", tmp_path / "b.lib", "--vdd", "1.78", "-o", out)
    assert r.returncode != 0 and "a.lib" in r.stderr and not out.exists()
