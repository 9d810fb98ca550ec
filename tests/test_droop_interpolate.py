"""The interpolation rule of section 7 (``nadro droop --interpolate``): each IOPATH delay and
timing check of an instance linear in supply between its values with the libraries of the two
steps around its local supply.

References
    * Closed forms computed here.  Made-up step libraries (the kit's hd tt tables of the cells of
      tests/fixtures/droop/cells8.v, the eight cells of section 4, cut and written anew per step
      by :func:`made_up_steps`) scale every cell_rise, cell_fall, rise_constraint and
      fall_constraint table by a factor c(v) of their own (per cell, pin pair and edge, or per
      check), leaving the transition tables and pin capacitances as the kit's: every slew and load
      of every session is then the same, and OpenSTA's delay of an arc at step v is c(v) times its
      delay at 1.80 V, where c = 1 (a table lookup is linear in the table's values).  With c
      linear in v, the interpolated SDF must hold d(1.80 V) * c(v) at each instance's own supply
      v; with c quadratic, d(1.80 V) * (c(lower) + w (c(upper) - c(lower))), the straight line
      between the two steps, not c(v).  d(1.80 V) is read from the step-rule SDF of the same
      libraries with every instance at 1.80 V.  Tolerance: the SDF's print precision, 1e-6 ns
      per value, half of it on each of the two values compared (rounding), scaled by c; a
      timing check half of it more (its sessions' values come rounded from OpenSTA's SDF).
    * The bracket of a supply (nadro.supply.bracket) against numbers written here.
"""
from __future__ import annotations

import copy
import re
import shutil
import zlib
from pathlib import Path

import numpy as np
import pytest

from nadro.errors import NadroError
from nadro.supply import Bracket, bracket

from conftest import FIXTURES, TT_STEPS, require_env

DROOP = FIXTURES / "droop"
V0 = 1.80
HD = "sky130_fd_sc_hd"
CELLS8 = [f"{HD}__{c}" for c in ("xor2_1", "mux2i_1", "a21oi_2", "o22ai_1", "nand3_4", "buf_8",
                                  "einvp_1", "sdfrtp_1")]
# Each instance of cells8.v at a supply of its own: in the last interval (1.64 .. 1.62 V, the
# unequal one) at a quarter and at its middle, off the middle of other intervals, on a step, above
# the highest step, 0.1 mV under a step and 0.1 mV over one.
SUPPLIES = {"u_xor": 1.625, "u_einv": 1.63, "u_mux": 1.7301, "u_ff": 1.69, "u_a21oi": 1.76,
            "u_o22ai": 1.81, "u_nand": 1.7599, "u_buf": 1.7201}
DELAY_KINDS = ("cell_rise", "cell_fall")
CHECK_KINDS = ("rise_constraint", "fall_constraint")
# SDF timing check -> Liberty timing_type (the check's own table group)
CHECK_TYPE = {"SETUP": "setup_rising", "HOLD": "hold_rising", "RECOVERY": "recovery_rising",
              "REMOVAL": "removal_rising", "WIDTH": "min_pulse_width"}


# --- the bracket of a supply ------------------------------------------------------------------
@pytest.mark.parametrize("order", ["descending", "ascending"])
def test_bracket_of_a_supply(order):
    steps = list(TT_STEPS) if order == "descending" else sorted(TT_STEPS)
    assert TT_STEPS == [1.80, 1.76, 1.72, 1.68, 1.64, 1.62]
    cases = {  # v: (lower, upper, weight of the upper step), written here
        1.80: (1.80, 1.80, 0.0), 1.81: (1.80, 1.80, 0.0), 1.76: (1.76, 1.76, 0.0),
        1.7599: (1.72, 1.76, 0.9975), 1.7601: (1.76, 1.80, 0.0025), 1.69: (1.68, 1.72, 0.25),
        1.63: (1.62, 1.64, 0.5), 1.625: (1.62, 1.64, 0.25), 1.62: (1.62, 1.62, 0.0)}
    for v, (lo, hi, w) in cases.items():
        b = bracket(v, steps)
        assert (b.lower, b.upper) == (lo, hi), v
        assert b.weight == pytest.approx(w, abs=1e-9), v
        assert b.above is (v > 1.80)
    with pytest.raises(NadroError, match="below the lowest step"):
        bracket(1.6199, steps)


def test_bracket_value_on_unequal_neighbours_in_both_orders():
    # 1.625 V in the last interval (1.62 .. 1.64 V): a quarter of the way up.  Values 10 at the
    # lower step and 7 at the upper: 10 + 0.25 (7 - 10) = 9.25.  The steps given in either order
    # give the same bracket; the values swapped (the upper step's weight put on the lower step)
    # give 7.75, which the closed form tells apart.
    for steps in ([1.64, 1.62], [1.62, 1.64], list(TT_STEPS)):
        b = bracket(1.625, steps)
        assert b.value(10.0, 7.0) == pytest.approx(9.25, abs=1e-12)
    assert bracket(1.625, [1.64, 1.62]).value(7.0, 10.0) == pytest.approx(7.75, abs=1e-12)
    assert Bracket(1.7, 1.68, 1.72, 0.5).value(1.0, 3.0) == 2.0
    assert Bracket(1.76, 1.76, 1.76, 0.0).value(4.0, 4.0) == 4.0


# --- made-up step libraries --------------------------------------------------------------------
def factor_slope(key: str) -> tuple[float, float]:
    """(a, b) of c(v) = 1 + a (1.80 - v) + b (1.80 - v)^2 for a table key: a from 0.50 to 1.46 per
    V, each key its own (crc32 of the key), b = 3 a per V (the quadratic case only)."""
    a = 0.50 + (zlib.crc32(key.encode()) % 97) / 100.0
    return a, 3.0 * a


def factor(key: str, v: float, quadratic: bool) -> float:
    a, b = factor_slope(key)
    d = V0 - v
    return 1.0 + a * d + (b * d * d if quadratic else 0.0)


def delay_key(cell: str, related: str, pin: str, rises: bool) -> str:
    return f"{cell} {related}->{pin} {'rise' if rises else 'fall'}"


def check_key(cell: str, pin: str, related: str, timing_type: str) -> str:
    return f"{cell} {pin} {related} {timing_type}"


def made_up_steps(folder: Path, quadratic: bool) -> Path:
    """The step libraries (section 5's tt steps) of the cells of cells8.v: the kit's tables with
    every cell_rise/cell_fall scaled by c(delay key) and every rise/fall_constraint by c(check
    key); transitions and capacitances kept."""
    import sys
    sys.path.insert(0, str(FIXTURES / "sta"))
    import standin
    from nadro.liberty.tables import Table
    standin.make_steps(folder, CELLS8, TT_STEPS)
    from nadro.liberty.parser import parse_file
    from nadro.liberty.writer import write_file
    from nadro.supply import library_name
    for v in TT_STEPS:
        path = folder / f"{library_name(HD, 'tt_025C_1v80', v)}.lib"
        lib = parse_file(path)
        for cell in lib.cells():
            for pin in cell.groups("pin"):
                for t in pin.groups("timing"):
                    related = t.attr("related_pin")
                    tt = t.attr("timing_type", "combinational")
                    for k, g in enumerate(t.items):
                        if getattr(g, "type", None) in DELAY_KINDS:
                            key = delay_key(cell.name, related, pin.name, g.type == "cell_rise")
                        elif getattr(g, "type", None) in CHECK_KINDS:
                            key = check_key(cell.name, pin.name, related, tt)
                        else:
                            continue
                        tab = Table.from_group(g)
                        tab.values = tab.values * factor(key, v, quadratic)
                        t.items[k] = tab.to_group()
        write_file(lib, path)
    return folder


# --- the SDF, read here ------------------------------------------------------------------------
_VALUE = re.compile(r"\(([-0-9.]*)(?::([-0-9.]*))?(?::([-0-9.]*))?\)")


def sdf_entries(path: Path) -> dict[tuple[str, str], list[list[float | None]]]:
    """(instance, entry text without its values) -> the values of each triple, read with regular
    expressions from the SDF text: IOPATH (COND-wrapped or not) and timing checks."""
    out: dict[tuple[str, str], list[list[float | None]]] = {}
    inst = None
    for line in path.read_text().splitlines():
        s = line.strip()
        m = re.match(r"\(INSTANCE\s*([^)]*)\)", s)
        if m:
            inst = m.group(1).replace("\\", "")
            continue
        m = re.match(r"^(\(COND .*?)?\(?(IOPATH|SETUP|HOLD|RECOVERY|REMOVAL|WIDTH|SETUPHOLD)\b", s)
        if not m or inst is None:
            continue
        head = re.sub(r"\((-?[0-9.]*(?::-?[0-9.]*)*)\)", "()", s)
        # every triple, "()" too (as Nones), so that each keeps its place (01 10 0Z Z1 1Z Z0)
        triples = [[float(x) if x not in ("", None) else None for x in t]
                   for t in _VALUE.findall(s)]
        assert (inst, head) not in out, (inst, head)
        out[(inst, head)] = triples
    return out


def entry_keys(inst_cell: str, head: str) -> list[tuple[str, bool]]:
    """The factor key of each triple of an entry, and whether it is a delay."""
    body = re.sub(r"^\(COND .*?\(IOPATH", "(IOPATH", head)
    m = re.match(r"\(IOPATH (\(\w+ (\w+)\)|(\w+)) (\w+)", body)
    if m:
        related = m.group(2) or m.group(3)
        pin = m.group(4)
        n = body.count("()")
        # 01 10 0Z Z1 1Z Z0: rise, fall, rise, rise, fall, fall
        rises = [True, False, True, True, False, False][:n]
        return [(delay_key(inst_cell, related, pin, r), True) for r in rises]
    m = re.match(r"\((SETUP|HOLD|RECOVERY|REMOVAL) \((?:posedge|negedge) (\w+)\) "
                 r"\((?:posedge|negedge) (\w+)\)", body)
    if m:
        return [(check_key(inst_cell, m.group(2), m.group(3), CHECK_TYPE[m.group(1)]), False)]
    m = re.match(r"\(WIDTH \((?:posedge|negedge) (\w+)\)", body)
    if m:
        return [(check_key(inst_cell, m.group(1), m.group(1), "min_pulse_width"), False)]
    raise AssertionError(f"entry not understood: {head}")


# --- the SDF of made-up libraries against the closed forms -------------------------------------
def _drops(path: Path, supplies: dict[str, float]) -> Path:
    path.write_text("instance,vdd\n" + "".join(f"{i},{v:.4f}\n" for i, v in supplies.items()))
    return path


@pytest.fixture(scope="module", params=["linear", "quadratic"])
def made_up(request, tmp_path_factory):
    """(kind, d0 entries at 1.80 V, interpolated entries, step-rule entries, cell of each
    instance) of cells8.v on the made-up libraries."""
    require_env("PDK_ROOT")
    from nadro.droop.sdf import write_droop_sdf
    from nadro.droop.verilog import read_netlist
    quadratic = request.param == "quadratic"
    work = tmp_path_factory.mktemp(f"interp_{request.param}")
    libs = made_up_steps(work / "vdd", quadratic)
    netlist, sdc = DROOP / "cells8.v", DROOP / "cells8.sdc"
    at_v0 = _drops(work / "v0.csv", {i: V0 for i in SUPPLIES})
    drooped = _drops(work / "drops.csv", SUPPLIES)
    write_droop_sdf(netlist, at_v0, libs, work / "d0.sdf", sdc=sdc)
    write_droop_sdf(netlist, drooped, libs, work / "interp.sdf", sdc=sdc, interpolate=True)
    write_droop_sdf(netlist, drooped, libs, work / "step.sdf", sdc=sdc)
    cells = {i.name: i.cell for i in read_netlist(netlist).instances}
    return (request.param, sdf_entries(work / "d0.sdf"), sdf_entries(work / "interp.sdf"),
            sdf_entries(work / "step.sdf"), cells, work)


def own_bracket(v: float) -> tuple[float, float, float]:
    """(lower step, upper step, upper weight) of a supply, by this test's own arithmetic (not
    nadro.supply): the steps of section 5 written here."""
    steps = [1.80, 1.76, 1.72, 1.68, 1.64, 1.62]
    if v >= steps[0]:
        return steps[0], steps[0], 0.0
    lower = max(s for s in steps if s <= v + 1e-9)
    if abs(v - lower) <= 1e-9:
        return lower, lower, 0.0
    upper = min(s for s in steps if s > lower)
    return lower, upper, (v - lower) / (upper - lower)


def expected(key: str, v: float, quadratic: bool) -> float:
    """The factor of a value at supply v under the interpolation rule: c on the straight line
    between the two steps around v (c(v) itself when c is linear)."""
    lo, hi, w = own_bracket(v)
    c_lo, c_hi = factor(key, lo, quadratic), factor(key, hi, quadratic)
    return c_lo + w * (c_hi - c_lo)


def test_interpolated_sdf_is_the_closed_form(made_up):
    kind, d0, interp, _, cells, _ = made_up
    quadratic = kind == "quadratic"
    assert set(d0) == set(interp), set(d0) ^ set(interp)
    judged, worst = 0, (0.0, "")
    kinds = {"IOPATH": 0, "check": 0}
    for (inst, head), triples in sorted(interp.items()):
        keys = entry_keys(cells[inst], head)
        base = d0[(inst, head)]
        assert len(triples) == len(base) == len(keys), (inst, head)
        v = SUPPLIES[inst]
        for (key, is_delay), t, t0 in zip(keys, triples, base):
            kinds["IOPATH" if is_delay else "check"] += 1
            c = expected(key, v, quadratic)
            if not quadratic:
                assert c == pytest.approx(factor(key, min(v, V0), False), rel=1e-12)
            for x, x0 in zip(t, t0):
                if x0 is None:
                    assert x is None
                    continue
                # print precision 1e-6 ns: half of it on the value and on d0 (scaled by c); a
                # timing check also on each session's value (OpenSTA's SDF, 6 digits), whose
                # interpolation carries at most half of it again
                tol = 0.5e-6 * ((1 if is_delay else 2) + c)
                err = abs(x - x0 * c)
                assert err <= tol, (f"{inst} {head}: {x} ns, closed form {x0} * {c:.6f} = "
                                    f"{x0 * c:.6f} ns")
                judged += 1
                if err > worst[0]:
                    worst = (err, f"{inst} {head}")
    # every kind of entry judged: the delays of the seven combinational and three-state cells
    # and the flip-flop's clock-to-output and clear, and its timing checks
    assert kinds["IOPATH"] >= 30 and kinds["check"] >= 17, kinds
    assert judged >= 80
    print(f"{kind}: {judged} values within print precision; largest difference "
          f"{worst[0] * 1e6:.3f} fs ({worst[1]})")


def test_quadratic_tables_give_the_straight_line_not_the_curve(made_up):
    # With c quadratic in v, an instance well inside an interval (weight 0.25 to 0.5) takes the
    # line between its two steps: its values differ from d0 * c(v) (the curve) by more than the
    # print precision.  (u_nand and u_buf lie 0.1 mV from a step: line and curve meet there.)
    kind, d0, interp, _, cells, _ = made_up
    if kind != "quadratic":
        return
    off = set()
    for (inst, head), triples in interp.items():
        if own_bracket(SUPPLIES[inst])[2] == 0.0:
            continue
        for (key, _), t, t0 in zip(entry_keys(cells[inst], head), triples, d0[(inst, head)]):
            curve = factor(key, SUPPLIES[inst], True)
            for x, x0 in zip(t, t0):
                if x0 is not None and abs(x0) > 0.01 and abs(x - x0 * curve) > 5e-6:
                    off.add(inst)
    assert off == {"u_xor", "u_einv", "u_mux", "u_ff"}, off


def test_on_a_step_both_rules_agree_and_near_a_step_the_rules_part(made_up):
    # u_a21oi at 1.76 V (on a step) and u_o22ai at 1.81 V (above the highest step): the same
    # values under both rules.  u_nand at 1.7599 V: the step rule takes 1.72 V, the
    # interpolation almost 1.76 V (weight 0.9975).  u_buf at 1.7201 V: both almost 1.72 V.
    kind, d0, interp, step, cells, _ = made_up
    quadratic = kind == "quadratic"
    for (inst, head), triples in interp.items():
        keys = entry_keys(cells[inst], head)
        for (key, _), t, ts, t0 in zip(keys, triples, step[(inst, head)], d0[(inst, head)]):
            for x, xs, x0 in zip(t, ts, t0):
                if x0 is None:
                    continue
                tol = 1.5e-6
                if inst in ("u_a21oi", "u_o22ai"):
                    assert abs(x - xs) <= 1e-6, (inst, head)
                elif inst == "u_nand":
                    assert abs(xs - x0 * factor(key, 1.72, quadratic)) <= tol, (inst, head)
                    c = factor(key, 1.72, quadratic) + 0.9975 * (
                        factor(key, 1.76, quadratic) - factor(key, 1.72, quadratic))
                    assert abs(x - x0 * c) <= tol, (inst, head)
                elif inst == "u_buf":
                    assert abs(xs - x0 * factor(key, 1.72, quadratic)) <= tol, (inst, head)
                    assert abs(x - xs) <= 0.003 * abs(x0) + tol, (inst, head)


def test_the_sdf_and_the_record_name_the_rule(made_up):
    *_, work = made_up
    import json
    assert '(PROGRAM "nadro droop --interpolate, interpolation rule (section 7)")' in \
        (work / "interp.sdf").read_text()
    assert '(PROGRAM "nadro droop, step rule (section 7)")' in (work / "step.sdf").read_text()
    assert json.loads((work / "interp.droop" / "droop.json").read_text())["rule"] == "interpolate"
    assert json.loads((work / "step.droop" / "droop.json").read_text())["rule"] == "step"
    # one OpenSTA session per step in use, each instance on that step's library
    assert sorted(p.name for p in (work / "interp.droop" / "steps").iterdir()) == \
        ["1v62", "1v64", "1v68", "1v72", "1v76", "1v80"]


# --- the judging of both rules (made-up correlate results) -------------------------------------
def _rows(step_err: float, interp_err: float | None, k: int = 1) -> dict:
    spice = 1.0e-10 * k
    row = {"path": f"path {k}", "sta": spice * (1 + step_err), "spice": spice}
    if interp_err is not None:
        row["interpolated"] = {"sta": spice * (1 + interp_err)}
    return row


@pytest.mark.parametrize("interp_err, passes", [(+0.1001, False), (-0.1001, False),
                                                (+0.0999, True), (-0.0999, True)])
def test_one_path_past_the_limit_under_the_interpolation_rule_alone(interp_err, passes):
    # Three paths within 10 % under both rules but one, whose interpolated delay is just past
    # (or just inside) the limit on either side: the gate of that rule names it alone.
    import test_gates_build as gb
    from nadro.sta.correlate import require_paths_pass
    rows = [_rows(0.02, 0.01, 1), _rows(-0.03, interp_err, 2), _rows(0.05, 0.04, 3)]
    judged = gb._interpolated(rows)
    if passes:
        require_paths_pass(judged, 0.10)
    else:
        with pytest.raises(NadroError, match=r"1 of 3 paths past 10 %: path 2 \(interpolation "
                                             r"rule\)"):
            require_paths_pass(judged, 0.10)


def test_a_path_without_the_interpolation_rule_fails():
    import test_gates_build as gb
    with pytest.raises(AssertionError, match=r"without the interpolation rule's delay: \['path 2'\]"):
        gb._interpolated([_rows(0.02, 0.01, 1), _rows(0.02, None, 2)])


# --- chain5 of the main job: an independent check, and the rules at a 1 mV drop -----------------
from conftest import BUILD, REPO, write_report  # noqa: E402

CHAIN5 = BUILD / "flow" / "chain5" / "out"
CHAIN5_SDC = REPO / "flow" / "chain5" / "constraint.sdc"
CHAIN5_DROPS = REPO / "flow" / "chain5" / "drops.csv"


def step_library(v: float) -> Path:
    tag = f"{v:.2f}".replace(".", "v")
    path = BUILD / "vdd" / f"{HD}__tt_025C_{tag}.lib"
    assert path.is_file(), f"{path} is missing: run make test"
    return path


def own_dcalc(lib: Path, instance: str, folder: Path) -> dict[str, float]:
    """OpenSTA report_dcalc of ``instance``'s A -> Y arcs in chain5 with the one library
    ``lib`` for every instance (the session of one step), by a script written here; max delays
    in ns by output edge ('rise', 'fall')."""
    import subprocess
    for p in (CHAIN5 / "chain5.v", CHAIN5 / "chain5.spef"):
        assert p.is_file(), f"{p} is missing: run make test"
    folder.mkdir(parents=True, exist_ok=True)
    tcl = folder / "dcalc.tcl"
    tcl.write_text(f"read_liberty {lib}\nread_verilog {CHAIN5 / 'chain5.v'}\n"
                   f"link_design chain5\nread_sdc {CHAIN5_SDC}\nread_spef {CHAIN5 / 'chain5.spef'}\n"
                   f"report_dcalc -from [get_pins {instance}/A] -to [get_pins {instance}/Y] "
                   "-max -digits 6\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, cwd=folder)
    assert r.returncode == 0 and "Error" not in r.stdout, r.stdout + r.stderr
    out = {}
    for m in re.finditer(r"^A [v^] -> Y ([v^])\n(.*?)^Delay = ([-0-9.]+)$", r.stdout, re.M | re.S):
        out["rise" if m.group(1) == "^" else "fall"] = float(m.group(3))
    assert sorted(out) == ["fall", "rise"], r.stdout[-2000:]
    return out


def read_supplies(path: Path) -> dict[str, float]:
    rows = [ln.split(",") for ln in path.read_text().splitlines()
            if ln and not ln.startswith("#")]
    assert rows[0] == ["instance", "vdd"], rows[0]
    return {i: float(v) for i, v in rows[1:]}


@pytest.mark.parametrize("instance", ["c2_s5", "c4_s2"])
def test_chain5_interpolated_sdf_against_report_dcalc_of_each_step(instance, tmp_path):
    # c2_s5 at 1.685 V (1.68 .. 1.72 V, weight 0.125) and c4_s2 at 1.635 V (the last interval,
    # 1.62 .. 1.64 V, weight 0.75): OpenSTA report_dcalc with each step's library alone, the
    # weight and the interpolation by this test's arithmetic, against the interpolated SDF that
    # nadro correlate --interpolate wrote for the main job; max delays, print precision.
    sdf = BUILD / "correlate" / "droop_interpolate" / "droop.sdf"
    assert sdf.is_file(), f"{sdf} is missing: the main job runs correlate with --interpolate"
    v = read_supplies(CHAIN5_DROPS)[instance]
    lo, hi, w = own_bracket(v)
    assert 0 < w < 1 and w != 0.5, (v, lo, hi, w)
    d_lo = own_dcalc(step_library(lo), instance, tmp_path / "lo")
    d_hi = own_dcalc(step_library(hi), instance, tmp_path / "hi")
    got = sdf_entries(sdf)[(instance, "(IOPATH A Y () ())")]
    lines = [f"{instance} at {v:.4f} V: steps {lo:.2f} and {hi:.2f} V, weight {w:.4f}"]
    for edge, triple in zip(("rise", "fall"), got):
        want = d_lo[edge] + w * (d_hi[edge] - d_lo[edge])
        lines.append(f"  Y {edge}: report_dcalc {d_lo[edge]:.6f} and {d_hi[edge]:.6f} ns, "
                     f"interpolated here {want:.6f} ns, SDF max {triple[-1]:.6f} ns")
        assert abs(triple[-1] - want) <= 1.5e-6, lines[-1]
        assert abs(d_hi[edge] - d_lo[edge]) > 100e-6, "the two steps must differ to judge"
    write_report(f"interpolate_independent_{instance}", "\n".join(lines))


def test_chain5_at_a_1mV_drop_the_rules_part(tmp_path):
    # Every instance of chain5 between 1.799 and 1.800 V: the step rule takes 1.76 V for each,
    # the interpolation almost 1.80 V.  The path delays of both SDFs (OpenSTA, a script written
    # here) and the largest difference between the rules are reported; each path is slower
    # under the step rule.
    import subprocess
    from nadro.droop.sdf import write_droop_sdf
    from nadro.droop.verilog import read_netlist
    names = [i.name for i in read_netlist(CHAIN5 / "chain5.v").instances]
    drops = _drops(tmp_path / "drops_1mV.csv",
                   {n: 1.799 + 0.001 * k / len(names) for k, n in enumerate(names)})
    sdfs = {}
    for rule in ("step", "interpolate"):
        sdfs[rule] = write_droop_sdf(CHAIN5 / "chain5.v", drops, BUILD / "vdd",
                                     tmp_path / f"{rule}.sdf", sdc=CHAIN5_SDC,
                                     spef=CHAIN5 / "chain5.spef",
                                     interpolate=rule == "interpolate").sdf
    delays = {}
    for rule, sdf in sdfs.items():
        tcl = tmp_path / f"{rule}.tcl"
        tcl.write_text(f"read_liberty {step_library(1.80)}\nread_verilog {CHAIN5 / 'chain5.v'}\n"
                       f"link_design chain5\nread_sdc {CHAIN5_SDC}\n"
                       f"read_spef {CHAIN5 / 'chain5.spef'}\nread_sdf {sdf}\n"
                       "foreach i {0 1 2 3 4} {\n"
                       "  set pe [find_timing_paths -from [get_ports in$i] -to [get_ports out$i] "
                       "-path_delay max]\n"
                       "  puts \"path in$i [$pe data_arrival_time]\"\n}\n")
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, cwd=tmp_path)
        assert r.returncode == 0, r.stdout + r.stderr
        got = dict(re.findall(r"^path (in\d) ([-0-9.eE+]+)$", r.stdout, re.M))
        assert sorted(got) == [f"in{i}" for i in range(5)], r.stdout[-2000:]
        delays[rule] = {k: float(x) for k, x in got.items()}
    lines = ["chain5, every instance between 1.799 and 1.800 V: path delay under each rule (ns)"]
    worst = 0.0
    for k in sorted(delays["step"]):
        s, i = delays["step"][k] * 1e9, delays["interpolate"][k] * 1e9
        worst = max(worst, (s - i) / i)
        lines.append(f"  {k}: step rule {s:.4f}, interpolation rule {i:.4f}, "
                     f"difference {(s - i) / i * 100:+.2f} %")
        assert s > i, lines[-1]
    lines.append(f"largest difference between the rules: {worst * 100:.2f} %")
    write_report("interpolate_1mV_drop", "\n".join(lines))
