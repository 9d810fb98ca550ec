"""``nadro cap`` end to end at one supply, both kits, and the functions the library writer calls.

Reference values: nadro's own runs of 2026-12-17 (nand3_4, tt, 1.80 V): switching capacitance
8.0 to 8.9 fF, Miller part 0.75 to 2.55 fF; the kits' tt Liberty lists 8.6 to 8.9 fF.  The bounds
below are wide enough for any sound measurement and narrow enough to catch a unit slip (1e3) or
a factor of 2.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys

import pytest

from nadro.char import capacitance as cap
from nadro.kits import get_kit

from conftest import REPO

CORNER = "tt_025C_1v80"


def nadro(*args):
    return subprocess.run([sys.executable, "-m", "nadro.cli", *map(str, args)],
                          capture_output=True, text=True, cwd=REPO)


@pytest.fixture(scope="module")
def one_supply(tmp_path_factory):
    work = tmp_path_factory.mktemp("cap")
    cells = work / "cells.txt"
    cells.write_text("# one cell\nnand3_4\n")
    out = work / "cap.json"
    r = nadro("cap", "--kit", "hdll,hd", "--cells", cells, "--supplies", "1.80", "--jobs", "3",
              "-o", out)
    assert r.returncode == 0, r.stderr[-3000:]
    return r.stdout, out


def test_json_layout(one_supply):
    _, out = one_supply
    doc = cap.load_doc(out)
    assert list(doc["kits"]) == ["hdll", "hd"]
    for kit, kd in doc["kits"].items():
        assert kd["supplies"] == [1.8] and kd["capacitive_load_unit"] == "1 pf"
        pins = kd["cells"]["nand3_4"]
        assert sorted(pins) == ["A", "B", "C"]
        for pin, by in pins.items():
            e = by["1.8000"]
            assert 0.0075 < e["rise"] < 0.0095 and 0.0075 < e["fall"] < 0.0095, (kit, pin, e)
            assert e["capacitance"] == pytest.approx((e["rise"] + e["fall"]) / 2, rel=1e-12)
            assert 0.0005 < e["miller"] < 0.0030, (kit, pin, e)
            assert e["miller_rise"] == pytest.approx(e["rise"] - e["held_rise"], rel=1e-12)
            assert e["miller_fall"] == pytest.approx(e["fall"] - e["held_fall"], rel=1e-12)
            assert e["miller"] == pytest.approx((e["miller_rise"] + e["miller_fall"]) / 2,
                                                rel=1e-9)
            assert e["held"] != "cannot hold" and e["output"] == "Y"
        # Pin A drives Y through the top nmos: its Miller part is the largest.
        assert pins["A"]["1.8000"]["miller"] > 2 * pins["B"]["1.8000"]["miller"]


def test_table_puts_the_kits_side_by_side_in_fF(one_supply):
    stdout, out = one_supply
    doc = json.loads(out.read_text())
    lines = stdout.splitlines()
    head = next(l for l in lines if l.startswith("cell"))
    assert head.index("hdll:") < head.index("hd:")
    row = next(l for l in lines if l.startswith("nand3_4    A "))
    numbers = [float(x) for x in re.findall(r"\d+\.\d{3}", row.split("|", 1)[1])]
    want = []
    for kit in ("hdll", "hd"):
        e = doc["kits"][kit]["cells"]["nand3_4"]["A"]["1.8000"]
        want += [e[k] * 1e3 for k in ("rise", "fall", "capacitance", "miller")]
    assert numbers == pytest.approx(want, abs=6e-4)
    assert "held with B=0 C=1" in stdout and "ngspice runs on 3 workers" in stdout


def test_bad_supplies_leave_no_output(tmp_path):
    out = tmp_path / "cap.json"
    out.write_text("earlier\n")
    r = nadro("cap", "--kit", "hd", "--cells", REPO / "cells.txt", "--supplies", "1.8,abc",
              "-o", out)
    assert r.returncode != 0 and "'abc' is not a supply" in r.stderr
    assert out.read_text() == "earlier\n"


def test_pin_capacitance_for_the_library_writer(one_supply, tmp_path):
    _, out = one_supply
    doc = json.loads(out.read_text())
    got = cap.pin_capacitance("hd", "sky130_fd_sc_hd__nand3_4", CORNER, 1.80, workers=3,
                              root=tmp_path)
    assert sorted(got) == ["A", "B", "C"]
    for pin, (rise, fall) in got.items():
        e = doc["kits"]["hd"]["cells"]["nand3_4"][pin]["1.8000"]
        # The same runs as the command's: identical to the last digit ngspice prints.
        assert (rise, fall) == (pytest.approx(e["rise"], rel=1e-6), pytest.approx(e["fall"], rel=1e-6))


def test_caps_for_callback(tmp_path):
    get = cap.caps_for(["nand3_4"], CORNER, workers=3, root=tmp_path)
    hd = get(get_kit("hd"), 1.76)
    assert list(hd) == ["sky130_fd_sc_hd__nand3_4"]
    assert sorted(hd["sky130_fd_sc_hd__nand3_4"]) == ["A", "B", "C"]
    assert get(get_kit("hd"), 1.76) is hd      # measured once per kit and supply

