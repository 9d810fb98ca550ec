"""nadro correlate end to end on the chains fixture: OpenSTA (multi-supply report_dcalc,
SDF-annotated STA, write_path_spice) and ngspice on the prepared decks, against a deck of the
same paths written out in full here.

The libraries are nadro's own step libraries of the test run (build/vdd/, made by ``nadro char``
in ``make test`` before pytest), so the STA side is nadro's SDF-annotated STA as section 8 defines
it.  ``test_bad_arguments`` fails before any library is read and uses stand-ins
(tests/fixtures/sta/standin.py).

The reference of ``test_correlate_chains`` is an independent ngspice deck (``independent_deck``),
made here without nadro's code: the nand3_4 subckt cut from the kit's plain netlist
(sky130_fd_sc_hd.spice) by tests/independent_decks.py (which imports nothing of nadro), the kit's
whole model library
(``.lib sky130A/libs.tech/combined/sky130.lib.spice tt``, the model section of tt: the
specification, section 3) instead of nadro's derived model file, the chain followed from
tests/fixtures/droop/chains.v by this file's own regex, every instance's VPWR, VPB and side inputs
B, C (tied to ``en`` = 1) at its local supply read from chains_drops.csv by this file, the input
ramp of chains.sdc (set_input_transition 0.05 ns between the kit's 20/80 % slew thresholds,
slew_derate_from_library 1.0, so a 0 to 100 % time of 0.05 / 0.6 ns, swinging to the first gate's
local supply, the edge STA starts the path with), the SDC's set_load on the end port, ``.temp``
at the kit's nom_temperature, direct connections (no resistors), and its own fixed time step
(0.1 ps).  Delays are measured from 50 % of the first gate's supply at the input to 50 % of the
driving gate's supply at each gate output (section 8; the kit's thresholds are 50 %).

Bounds:
- nadro's ngspice path delay and each gate-output arrival against the independent deck: the
  time-step figure of the specification, section 6 (0.1 ps, nadro.limits).  Both decks hold
  the same circuit; what may differ is time-step error (section 6 lets halving a step move a delay
  by that much; the independent deck's fixed 0.1 ps step is finer than nadro's 1 ps maximum), the
  10 mOhm resistors nadro puts where write_path_spice writes a 0.1 mOhm short (nadro/sta/
  pathspice.py) and nadro's derived model file, which must hold the kit's own models.
- SDF-annotated STA against the independent deck: the drooped-path limit of the specification,
  section 9 (10 %, nadro.limits; tests/test_spec_values.py compares both with the
  specification's text).
"""
from __future__ import annotations

import csv
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nadro import limits
from nadro.errors import NadroError
from nadro.sta.correlate import run_correlate, run_ngspice

import independent_decks as ind
from conftest import BUILD, TT_STEPS

FIX = Path(__file__).resolve().parent / "fixtures"
DROOP = FIX / "droop"
CELL = "sky130_fd_sc_hd__nand3_4"
# the independent deck's fixed time step
TSTEP_S = 0.1e-12


@pytest.fixture(scope="module")
def standin_libs(tmp_path_factory) -> Path:
    spec = importlib.util.spec_from_file_location("nadro_test_standin", FIX / "sta" / "standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    folder = tmp_path_factory.mktemp("vdd")
    mod.make_steps(folder, [CELL], TT_STEPS)
    return folder


@pytest.fixture(scope="module")
def nadro_libs() -> Path:
    folder = BUILD / "vdd"
    assert (folder / ".done").is_file(), (
        f"{folder}/.done is missing: nadro's step libraries are made by `make test` (nadro char) "
        "before pytest; this test cannot run without them")
    return folder


# ---------------------------------------------------------------------------------------------
# The independent deck: nothing below calls nadro (nadro.limits only gives the bounds).

def spice_bound() -> float:
    """nadro's ngspice against the independent deck: section 6's time-step figure (0.1 ps), in s
    (nadro.limits; tests/test_spec_values.py compares it with the specification)."""
    return limits.TIMESTEP_DELAY_NS * 1e-9


def drooped_path_limit() -> float:
    """Section 9, row 'drooped path' (10 %), as nadro.limits holds it."""
    return limits.PATH_REL


def kit_subckt(cell: str) -> str:
    text = ind.hd_subckt(cell)
    assert text.splitlines()[0].split()[2:] == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    return text


def kit_header() -> dict[str, float]:
    return ind.header_values(ind.kit_liberty_text("hd"))


def local_supplies() -> dict[str, float]:
    rows = [l for l in (DROOP / "chains_drops.csv").read_text().splitlines()
            if l.strip() and not l.startswith("#")]
    return {r["instance"].lstrip("\\").strip(): float(r["vdd"]) for r in csv.DictReader(rows)}


def chain(start: str, end: str) -> list[tuple[str, str, str]]:
    """(instance, input net, output net) from port ``start`` to port ``end`` in chains.v."""
    drive = {}
    for m in re.finditer(rf"^\s*{CELL}\s+(\\\S+|\S+)\s*\(\.A\((\w+)\), \.B\(en\), \.C\(en\), "
                         r"\.Y\((\w+)\)\);", (DROOP / "chains.v").read_text(), re.M):
        drive[m.group(2)] = (m.group(1).lstrip("\\"), m.group(2), m.group(3))
    out, net = [], start
    while net != end:
        assert net in drive, f"chains.v: net {net} drives no {CELL} A pin"
        out.append(drive[net])
        net = out[-1][2]
    return out


def sdc_value(command: str) -> float:
    m = re.search(rf"^{command}\s+([-+0-9.eE]+)\s", (DROOP / "chains.sdc").read_text(), re.M)
    assert m, f"chains.sdc: no {command}"
    return float(m.group(1))


def independent_deck(paths: list[tuple[str, str, str]], work: Path) -> dict[tuple[str, str], float]:
    """Run one deck holding every (start, end, start edge 'rise'|'fall') path; returns
    {(start, point): delay s} with point the end port and every gate output (instance name)."""
    h = kit_header()
    vdd = local_supplies()
    ramp = {rf: sdc_value("set_input_transition") * 1e-9 * h["slew_derate_from_library"]
            / ((h[f"slew_upper_threshold_pct_{rf}"] - h[f"slew_lower_threshold_pct_{rf}"]) / 100.0)
            for rf in ("rise", "fall")}
    load = sdc_value("set_load") * 1e-12
    lines = [f"* independent chains path deck (tests/test_correlate_run.py)",
             f'.lib "{ind.model_library()}" {ind.MODEL_SECTION}', ".option scale=1e-6",
             kit_subckt(CELL), f".temp {h['nom_temperature']:g}"]
    meas = []
    for k, (start, end, edge) in enumerate(paths):
        stages = chain(start, end)
        v0 = vdd[stages[0][0]]
        lo, hi = (0.0, v0) if edge == "rise" else (v0, 0.0)
        lines.append(f"vin{k} p{k}_{start} 0 pwl(0 {lo} {ramp[edge]:.6e} {hi})")
        trig = (f"TRIG v(p{k}_{start}) VAL={v0 * h[f'input_threshold_pct_{edge}'] / 100:.6f} "
                f"{edge.upper()}=1")
        out_edge = edge
        for j, (inst, a, y) in enumerate(stages):
            v = vdd[inst]
            out_edge = "fall" if out_edge == "rise" else "rise"       # nand3 A -> Y inverts
            node = f"p{k}_{y}"
            lines += [f"vdd{k}_{j} s{k}_{j} 0 {v}",
                      f"x{k}_{j} p{k}_{a} s{k}_{j} s{k}_{j} 0 0 s{k}_{j} s{k}_{j} {node} {CELL}"]
            label = f"d{k}_{j}"
            meas.append((label, (start, inst)))
            lines.append(f".meas tran {label} {trig} TARG v({node}) "
                         f"VAL={v * h[f'output_threshold_pct_{out_edge}'] / 100:.6f} "
                         f"{out_edge.upper()}=1")
        lines.append(f"cload{k} p{k}_{end} 0 {load:.6e}")
        meas.append((f"d{k}_{len(stages) - 1}", (start, end)))
    lines += [".control", "set num_threads=1", "run", ".endc",
              f".tran {TSTEP_S:.3e} 1.5e-9 0 {TSTEP_S:.3e}", ".end", ""]
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(ind.model_library().parent / "spinit", work / ".spiceinit")
    (work / "deck.sp").write_text("\n".join(lines))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(work)))
    assert r.returncode == 0, f"ngspice failed on {work / 'deck.sp'}:\n{r.stderr[-2000:]}"
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(r"^(d\d+_\d+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    out = {}
    for label, key in meas:
        assert label in got, f"{work / 'deck.sp'}: measurement {label} {key} missing:\n{r.stdout[-2000:]}"
        out[key] = got[label]
    return out


def _edge(e: str) -> str:
    return {"^": "rise", "v": "fall", "rise": "rise", "fall": "fall"}[e]


# ---------------------------------------------------------------------------------------------

def test_correlate_chains(nadro_libs, tmp_path):
    r = run_correlate(DROOP / "chains.v", DROOP / "chains.sdc", DROOP / "chains_drops.csv",
                      nadro_libs, paths=2, run_dir=tmp_path / "run", workers=3)
    assert [(p.path.start, p.path.end) for p in r.paths] == [("in1", "out1"), ("in0", "out0")]
    for p in r.paths:
        assert p.step_check is not None and p.step_check <= 0.1e-12
        assert len(p.points) == len(p.path.points) // 2 - 1     # one per gate output
        assert p.judgement.error == pytest.approx((p.path.delay - p.spice) / p.spice)
    dcalc = r.dcalc_report.read_text()
    assert dcalc.count("=== nadro report_dcalc ") == 21        # 7 instances x 3 arcs
    assert "c1_s0 (sky130_fd_sc_hd__tt_025C_1v62/sky130_fd_sc_hd__nand3_4_1v62)" in dcalc
    assert "Library: sky130_fd_sc_hd__tt_025C_1v62" in dcalc
    table = r.report.read_text()
    assert table == r.table and "path 1: in1 -> out1" in table and table.rstrip().splitlines()[-1] \
        .startswith("gate: ")
    # no SPEF given: the report says that wire parasitics are left out (section 8), and names
    # the drops file and the steps it read
    assert "wire parasitics: left out. No SPEF was given (--spef)" in table, table
    assert f"drops: {DROOP / 'chains_drops.csv'}" in table.splitlines()
    assert "supplies above the highest step: 0 instance(s)" in table.splitlines()
    assert f"steps: hd {', '.join(f'{v:.2f}' for v in TT_STEPS)} V (the libraries of {nadro_libs})" \
        in table.splitlines(), table

    # The independent deck of the same two paths, each started with the edge STA starts it with.
    ref = independent_deck([(p.path.start, p.path.end, _edge(p.path.points[0].edge))
                            for p in r.paths], tmp_path / "independent")
    limit = drooped_path_limit()
    bound = spice_bound()
    for p in r.paths:
        want = ref[(p.path.start, p.path.end)]
        assert abs(p.spice - want) <= bound, (
            f"path {p.path.start} -> {p.path.end}: nadro's ngspice {p.spice * 1e12:.3f} ps, "
            f"independent deck {want * 1e12:.3f} ps (bound {bound * 1e12:.2f} ps)")
        for pt, arrival in p.points:
            want_pt = ref[(p.path.start, pt.instance.lstrip("\\").replace("\\", ""))]
            assert abs(arrival - want_pt) <= bound, (
                f"{pt.pin}: nadro's ngspice {arrival * 1e12:.3f} ps, independent deck "
                f"{want_pt * 1e12:.3f} ps (bound {bound * 1e12:.2f} ps)")
        err = (p.path.delay - want) / want
        assert abs(err) <= limit, (
            f"path {p.path.start} -> {p.path.end}: SDF-annotated STA {p.path.delay * 1e9:.4f} ns "
            f"against the independent deck {want * 1e9:.4f} ns: {err * 100:+.2f} % "
            f"(drooped-path limit {limit * 100:.0f} %)")
    assert r.passed == all(p.judgement.passed for p in r.paths)
    # each gate's side inputs: B and C tied to en, which the SDC's case analysis holds at 1
    # (chains.sdc: set_case_analysis 1 [get_ports en]); the deck and the report say so
    for p in r.paths:
        assert len(p.stages) == len(p.points)
        for a in p.stages:
            assert (a.input_pin, a.side) == ("A", {"B": 1, "C": 1}), a.text()
            assert "constant inputs B=1, C=1" in a.how, a.how
            assert f"stage {p.stages.index(a) + 1}: {a.text()}" in table
        assert p.deck.read_text().count("* nadro: stage ") == len(p.stages)


def test_failed_measurement_names_the_deck(tmp_path):
    folder = tmp_path / "path_3"
    folder.mkdir()
    deck = folder / "path_3.sp"
    # an RC that never reaches the target within the run: the measurement fails
    deck.write_text("* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 2n\n.control\n"
                    "run\necho \"@nadro begin path3\"\n"
                    "meas tran path_delay TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=5 RISE=1\n"
                    "echo \"@nadro end path3\"\necho \"@nadro done\"\n.endc\n.end\n")
    with pytest.raises(NadroError, match=r"correlate path 3 \(deck .*path_3\.sp\).*ngspice run "
                                         r"failed: .*measure +path_delay"):
        run_ngspice(deck, ["path_delay"], "correlate path 3")


def test_bad_arguments(standin_libs, tmp_path):
    with pytest.raises(NadroError, match="at least one path"):
        run_correlate(DROOP / "chains.v", DROOP / "chains.sdc", DROOP / "chains_drops.csv",
                      standin_libs, paths=0, run_dir=tmp_path)
    with pytest.raises(NadroError, match="no such file"):
        run_correlate(DROOP / "chains.v", DROOP / "nosuch.sdc", DROOP / "chains_drops.csv",
                      standin_libs, paths=1, run_dir=tmp_path)
