"""``nadro cap`` end to end at one supply (1.80 V, tt), both kits, nand3_4.

References:
- rise, fall and capacitance of each pin: the kit's own tt Liberty (rise_capacitance,
  fall_capacitance, capacitance of that pin of nand3_4, read from the shipped file of the
  specification, section 3, by tests/independent_decks.py, which imports nothing of nadro),
  judged with the kit agreement limit of the specification, section 9 (25 %, nadro.limits, which
  tests/test_spec_values.py compares with the specification's text), applied to every entry
  rather than to their median.  That limit catches a unit slip (1e3) and a factor of 2.  The tight check of
  the same measurement against an independent deck is tests/test_independent_cap.py.
- the Miller part has no kit reference.  It is checked against what holds by construction: it
  is switching minus held capacitance (identities below), the held capacitance is positive, so
  the Miller part lies between 0 and the switching capacitance; and pin A, the only input whose
  nfets have a terminal on Y in both kits' netlists (checked here from the kits' netlists as tests/independent_decks.py cuts them),
  couples to the switching output through those devices too, so its Miller part is the largest.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nadro import limits
from nadro.char import capacitance as cap
from nadro.char import capdoc

import independent_decks as ind
from conftest import REPO

CORNER = "tt_025C_1v80"
LIBRARY = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}


def nadro(*args):
    return subprocess.run([sys.executable, "-m", "nadro.cli", *map(str, args)],
                          capture_output=True, text=True, cwd=REPO)


def kit_agreement_limit() -> float:
    """Section 9, row 'kit agreement' (25 %), as nadro.limits holds it (tests/test_spec_values.py
    compares it with the specification)."""
    return limits.KIT_MEDIAN_REL


def kit_pin_caps(kit: str, cell: str = "nand3_4") -> dict[str, dict[str, float]]:
    """{pin: {capacitance, rise_capacitance, fall_capacitance}} of the input pins of the kit's
    shipped tt Liberty, in its capacitive_load_unit (read by tests/independent_decks.py)."""
    text = ind.kit_liberty_text(kit, CORNER)
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', text)
    assert unit and float(unit.group(1)) == 1.0 and unit.group(2).lower() == "pf", \
        f"{kit} kit Liberty: capacitive_load_unit {unit and unit.group(0)}"
    caps = ind.read_written(Path(f"{kit} kit Liberty"), f"{LIBRARY[kit]}__{cell}", text).caps
    assert sorted(caps) == ["A", "B", "C"], f"{kit} kit Liberty: pins with capacitance {sorted(caps)}"
    return caps


def nfet_gates_on(kit: str, node: str, cell: str = "nand3_4") -> set[str]:
    """Gates of the nfets of the kit's plain netlist (as tests/independent_decks.py cuts or
    converts it) that have a drain or source on ``node``."""
    gates = set()
    for line in ind.subckt(kit, cell).splitlines()[1:-1]:
        f = line.split()
        if len(f) >= 6 and "nfet" in f[5] and node in (f[1], f[3]):
            gates.add(f[2])
    return gates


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


def test_json_layout_and_values_against_the_kits(one_supply):
    _, out = one_supply
    doc = capdoc.load_doc(out)
    limit = kit_agreement_limit()
    assert list(doc["kits"]) == ["hdll", "hd"]
    for kit, kd in doc["kits"].items():
        assert kd["supplies"] == [1.8] and kd["capacitive_load_unit"] == "1 pf"
        pins = kd["cells"]["nand3_4"]
        ref = kit_pin_caps(kit)
        assert sorted(pins) == sorted(ref) == ["A", "B", "C"]
        for pin, by in pins.items():
            e = by["1.8000"]
            for mine, theirs in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"),
                                 ("capacitance", "capacitance")):
                want = ref[pin][theirs]
                assert abs(e[mine] - want) <= limit * want, (
                    f"{kit} nand3_4 pin {pin} {theirs}: nadro {e[mine] * 1e3:.4f} fF, kit "
                    f"{want * 1e3:.4f} fF ({(e[mine] - want) / want * 100:+.1f} %, limit "
                    f"{limit * 100:.0f} %)")
            assert e["capacitance"] == pytest.approx((e["rise"] + e["fall"]) / 2, rel=1e-12)
            assert e["miller_rise"] == pytest.approx(e["rise"] - e["held_rise"], rel=1e-12)
            assert e["miller_fall"] == pytest.approx(e["fall"] - e["held_fall"], rel=1e-12)
            assert e["miller"] == pytest.approx((e["miller_rise"] + e["miller_fall"]) / 2,
                                                rel=1e-9)
            assert e["held"] != "cannot hold" and e["output"] == "Y"
            for edge in ("rise", "fall"):
                assert 0.0 < e[f"held_{edge}"] < e[edge], (kit, pin, edge, e)
                assert 0.0 < e[f"miller_{edge}"] < e[edge], (kit, pin, edge, e)
        # Pin A is the one input with nfets on Y (the kit's netlist): its Miller part is the largest.
        assert nfet_gates_on(kit, "Y") == {"A"}, f"{kit}: nfets on Y gated by {nfet_gates_on(kit, 'Y')}"
        m = {p: pins[p]["1.8000"]["miller"] for p in pins}
        assert m["A"] > m["B"] and m["A"] > m["C"], f"{kit} Miller parts (pF): {m}"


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
