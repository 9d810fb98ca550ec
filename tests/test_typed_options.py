"""Options as users type them (issue 7, item 1): ``nadro scale ... --vdd`` takes ``1.78``,
``1.78V`` and ``1780mV``; ``--vdd-steps 40`` says that a unit is needed.

Each command runs as a user types it, from a folder other than the repository's root.  The scale
inputs are the main job's hd libraries at 1.80 V and 1.76 V (build/vdd, made by ``make test``
before pytest; missing, the test fails); the three spellings must write byte-identical libraries,
and that library must be the one at 1.78 V (its nom_voltage read back).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nadro.supply import parse_step, parse_supplies, parse_voltage
from nadro.errors import NadroError

from conftest import BUILD, REPO

NADRO = REPO / ".venv" / "bin" / "nadro"


def nadro(cwd: Path, *args: str) -> subprocess.CompletedProcess:
    assert NADRO.is_file(), f"{NADRO}: no nadro in the venv (run bash .ci/setup)"
    assert cwd.resolve() != REPO
    return subprocess.run([str(NADRO), *args], cwd=cwd, capture_output=True, text=True)


@pytest.fixture(scope="module")
def libs(tmp_path_factory) -> Path:
    work = tmp_path_factory.mktemp("scale")
    for v in ("1v80", "1v76"):
        src = BUILD / "vdd" / f"sky130_fd_sc_hd__tt_025C_{v}.lib"
        assert src.is_file(), f"{src}: the main job's library is missing (make char)"
        shutil.copy(src, work / f"v{v}.lib")
    return work


@pytest.mark.parametrize("vdd", ["1.78", "1.78V", "1780mV"])
def test_scale_vdd_with_or_without_a_unit(libs, vdd):
    out = f"vt_{vdd}.lib"
    r = nadro(libs, "scale", "v1v80.lib", "v1v76.lib", "--vdd", vdd, "-o", out)
    assert r.returncode == 0, r.stderr
    text = (libs / out).read_text()
    m = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", text, re.M)
    assert m and float(m.group(1)) == pytest.approx(1.78, abs=1e-9), "not the 1.78 V library"
    assert text.startswith('library ("sky130_fd_sc_hd__tt_025C_1v78")')


def test_the_three_spellings_write_the_same_library(libs):
    texts = set()
    for vdd in ("1.78", "1.78V", "1780mV"):
        out = libs / f"same_{vdd}.lib"
        r = nadro(libs, "scale", "v1v80.lib", "v1v76.lib", "--vdd", vdd, "-o", out.name)
        assert r.returncode == 0, r.stderr
        texts.add(out.read_bytes())
    assert len(texts) == 1


@pytest.mark.parametrize("vdd, word", [("1.78 volts", "not a supply"), ("9V", "out of range"),
                                       ("abc", "not a supply")])
def test_scale_bad_vdd(libs, vdd, word):
    r = nadro(libs, "scale", "v1v80.lib", "v1v76.lib", "--vdd", vdd, "-o", "bad.lib")
    assert r.returncode == 2 and word in r.stderr and "--vdd" in r.stderr
    assert "Traceback" not in r.stderr
    assert not (libs / "bad.lib").exists()


@pytest.mark.parametrize("command", ["char", "cap"])
def test_vdd_steps_without_a_unit(tmp_path, command):
    (tmp_path / "cells.txt").write_text("nand3_4\n")
    args = ["--kit", "hd", "--cells", "cells.txt", "--vdd-steps", "40"]
    r = nadro(tmp_path, command, *args, *(["-o", "out/"] if command == "char" else []))
    assert r.returncode == 2
    assert "--vdd-steps 40: a unit is needed: mV or V (e.g. 40mV or 0.04V)" in r.stderr
    assert "out of range" not in r.stderr and "Traceback" not in r.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, volts", [("40mV", 0.040), ("0.04V", 0.040), ("20mV", 0.020),
                                         ("50 mV", 0.050), ("0.05v", 0.050)])
def test_steps_parsed(text, volts):
    assert parse_step(text) == pytest.approx(volts, abs=1e-12)


@pytest.mark.parametrize("text", ["40", "0.04", "1V", "0mV", "-40mV", "forty"])
def test_steps_refused(text):
    with pytest.raises(NadroError, match="--vdd-steps"):
        parse_step(text)


@pytest.mark.parametrize("text, volts", [("1.78", 1.78), ("1.78V", 1.78), ("1780mV", 1.78),
                                         ("1625mV", 1.625), (" 1.63 v ", 1.63)])
def test_voltage_parsed(text, volts):
    assert parse_voltage(text) == volts


def test_supplies_take_units_too():
    assert parse_supplies("1.78,1740mV, 1.70V") == [1.78, 1.74, 1.70]
    with pytest.raises(NadroError, match="given twice"):
        parse_supplies("1.78,1780mV")
