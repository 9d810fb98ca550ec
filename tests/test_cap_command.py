"""``nadro cap`` end to end at one supply (1.80 V, tt), both kits, nand3_4.

References:
- rise, fall and capacitance of each pin: the kit's own tt Liberty (rise_capacitance,
  fall_capacitance, capacitance of that pin of nand3_4, read here from the shipped file with this
  file's own regex, the files of the specification, section 3), judged with the kit agreement limit
  of the specification, section 9 (25 %, read from its text), applied to every entry rather than
  to their median.  That limit catches a unit slip (1e3) and a factor of 2.  The tight check of
  the same measurement against an independent deck is tests/test_independent_cap.py.
- the Miller part has no kit reference.  It is checked against what holds by construction: it
  is switching minus held capacitance (identities below), the held capacitance is positive, so
  the Miller part lies between 0 and the switching capacitance; and pin A, the only input whose
  nfets have a terminal on Y in both kits' netlists (checked here from the shipped netlists),
  couples to the switching output through those devices too, so its Miller part is the largest.
"""
from __future__ import annotations

import gzip
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nadro import specdoc
from nadro.char import capacitance as cap

from conftest import REPO, require_env

CORNER = "tt_025C_1v80"
# the specification, section 3: shipped Liberty and plain netlist of each kit
KIT_LIB = {"hd": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
           "hdll": "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"}
KIT_NET = {"hd": "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
           "hdll": "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"}
LIBRARY = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}


def nadro(*args):
    return subprocess.run([sys.executable, "-m", "nadro.cli", *map(str, args)],
                          capture_output=True, text=True, cwd=REPO)


def kit_agreement_limit() -> float:
    """Section 9, row 'kit agreement': 'median absolute error at most 25 %; ...' as a fraction."""
    rows = [r for r in specdoc.table(9) if specdoc.plain(r["check"]) == "kit agreement"]
    assert len(rows) == 1, "section 9 has no single 'kit agreement' row"
    m = re.search(r"at most (\d+(?:\.\d+)?)\s*%", specdoc.plain(rows[0]["limit"]))
    assert m, f"section 9, kit agreement: limit {rows[0]['limit']!r} not understood"
    return float(m.group(1)) / 100.0


def kit_pin_caps(kit: str, cell: str = "nand3_4") -> dict[str, dict[str, float]]:
    """{pin: {capacitance, rise_capacitance, fall_capacitance}} of the input pins of the kit's
    shipped tt Liberty, in its capacitive_load_unit."""
    path = Path(require_env("PDK_ROOT")) / KIT_LIB[kit].format(corner=CORNER)
    text = (gzip.open(path, "rt") if path.suffix == ".gz" else open(path)).read()
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', text)
    assert unit and float(unit.group(1)) == 1.0 and unit.group(2).lower() == "pf", \
        f"{path}: capacitive_load_unit {unit and unit.group(0)}"
    m = re.search(rf'cell\s*\(\s*"?{LIBRARY[kit]}__{cell}"?\s*\)\s*\{{', text)
    assert m, f"{path}: no cell {cell}"
    depth, i = 1, m.end()
    while depth:
        depth += (text[i] == "{") - (text[i] == "}")
        i += 1
    body = text[m.end():i]
    out = {}
    for pm in re.finditer(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        depth, j = 1, pm.end()
        while depth:
            depth += (body[j] == "{") - (body[j] == "}")
            j += 1
        pin = body[pm.end():j]
        if not re.search(r'direction\s*:\s*"?input"?\s*;', pin):
            continue
        # top-level attributes of the pin group only (the nested groups hold none of these)
        out[pm.group(1)] = {k: float(re.search(rf"^\s*{k}\s*:\s*([-+0-9.eE]+)\s*;", pin, re.M).group(1))
                            for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return out


def nfet_gates_on(kit: str, node: str, cell: str = "nand3_4") -> set[str]:
    """Gates of the nfets of the kit's plain netlist that have a drain or source on ``node``."""
    path = Path(require_env("PDK_ROOT")) / KIT_NET[kit]
    m = re.search(rf"^\.subckt\s+{LIBRARY[kit]}__{cell}\s.*?^\.ends", path.read_text(),
                  re.M | re.S | re.I)
    assert m, f"{path}: no subckt {cell}"
    gates = set()
    for line in m.group(0).splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][0] in "XxMm" and "nfet" in f[5] and node in (f[1], f[3]):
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
    doc = cap.load_doc(out)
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
