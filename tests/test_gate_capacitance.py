"""The capacitance gate of the specification, section 9: capacitance, rise_capacitance,
fall_capacitance and the Miller part, interpolated between the two supply steps around each
unseen supply, against nadro's own cap runs at that supply; 5 % or 0.1 fF, whichever is larger.

(a) the real gate over build/cap/steps.json and build/cap/unseen.json (made by ``make cap``
before pytest runs; missing files fail the test); (b) to (e) the judging, on documents built
here with planted numbers.  Each quantity of each kit and pin is its own quadratic in the
supply (its own three coefficients, every value of the documents different), so the linear
interpolation is not exact and an interpolation over a wrong pair of steps gives another
number.  The references of (b) to (e) are closed forms computed in this file from those
quadratics (the value at a supply, and the straight line through the two steps that bracket
it); where a case sets values itself they are constants, so that its interpolation is exact.
"""
from __future__ import annotations

import itertools
import json
from pathlib import Path

import pytest

from nadro import limits, supply
from nadro.limits import CAP_ABS_PF, CAP_REL
from nadro.char.capdoc import CANNOT_HOLD, FORMAT, QUANTITIES, check_doc, load_doc, supply_key
from nadro.char.capgate import cap_comparisons, cap_gate
from nadro.char.arcs import input_pins
from nadro.char.kitlib import kit_library
from nadro.errors import NadroError
from nadro.fileio import read_cell_list
from nadro.kits import get_kit
from nadro.gates import format_result, histograms, require_pass


import independent_decks as ind
from conftest import BUILD, FIXTURES, REPO, write_report

# Section 5's grid of tt_025C_1v80 from the kit's V0 and the default step (the Makefile's 40mV)
STEPS = list(supply.SupplyGrid.from_kit("hd", "tt_025C_1v80").steps)      # 1.80 ... 1.62
UNSEEN = supply.SupplyGrid.from_kit("hd", "tt_025C_1v80").unseen()       # 1.78 ... 1.63
KEYS = [key for _, key in QUANTITIES]   # capacitance, rise, fall, miller
FF = 1e-3                               # 1 fF in pF


# --- (a) the real gate ------------------------------------------------------------------------
def test_gate_capacitance_at_unseen_supplies():
    # Reference: nadro's own ngspice runs at the unseen supplies (build/cap/unseen.json); the
    # interpolation reads only the step runs (build/cap/steps.json).
    steps_doc = load_doc(BUILD / "cap" / "steps.json")
    unseen_doc = load_doc(BUILD / "cap" / "unseen.json")
    for doc, vs in ((steps_doc, STEPS), (unseen_doc, UNSEEN)):
        assert sorted(doc["kits"]) == ["hd", "hdll"]
        for kd in doc["kits"].values():
            assert kd["supplies"] == vs
    res = cap_gate(steps_doc, unseen_doc)
    cells = read_cell_list(REPO / "cells.txt")
    # Every input pin of every listed cell in both kits (the kit Liberty's input pins, TE of
    # einvp_1 included): capacitance, rise and fall at each unseen supply, and the Miller part
    # where the pin can hold its output.  Which pins cannot is derived here from the kit's own
    # function and three_state strings (:func:`cannot_hold`), never read from nadro's "held"
    # field: the field must say "cannot hold" on exactly those pins.
    expected = 0
    for kit in ("hd", "hdll"):
        k = get_kit(kit)
        lib = kit_library(k, "tt_025C_1v80", cells)
        for doc in (steps_doc, unseen_doc):
            got = doc["kits"][kit]["cells"]
            assert sorted(got) == sorted(cells), (kit, sorted(got))
            for c in cells:
                assert sorted(got[c]) == sorted(input_pins(lib.cell(k.cell(c)))), (kit, c)
        problems, n = held_problems(steps_doc, kit)
        assert not problems, "\n".join(problems)
        expected += n * len(UNSEEN)
    assert len(res.judged) == expected
    text = format_result(res, "5 % or 0.1 fF") + "\n" + histograms(res, "quantity")
    for kit in ("hd", "hdll"):
        for name, _ in QUANTITIES:
            assert f"quantity {name}, kit {kit}: " in text, (name, kit)
    print(text, end="")
    write_report("gate_capacitance", text)
    # A gate: a miss fails CI (it is never put on the unmet list).
    require_pass(res)


def cannot_hold(kit: str, cell: str) -> set[str]:
    """The input pins of the kit cell that cannot hold its output, from the kit Liberty's own
    strings read and evaluated by the test tree (tests/independent_decks.py: read_groups,
    logic_value; nothing of nadro): a pin named in an output's three_state (it drives or
    releases the output on every edge), or one for which no assignment of the other inputs gives
    every output function the same value for both values of the pin (section 6's held state)."""
    if kit not in _KIT_TEXT:
        _KIT_TEXT[kit] = ind.kit_liberty_text(kit)
    cg = ind.read_groups(Path(f"{kit} kit Liberty"), f"sky130_fd_sc_{kit}__{cell}", _KIT_TEXT[kit])
    outputs = {p: a for p, a in cg.pins.items() if a.get("direction") == "output"}
    inputs = [p for p, a in cg.pins.items() if a.get("direction") == "input"]
    assert outputs and inputs, f"{kit} {cell}: no input or output pin in the kit Liberty"
    enables = set().union(*(ind.logic_pins(a["three_state"]) for a in outputs.values()
                            if "three_state" in a))
    out = set()
    for pin in inputs:
        if pin in enables:
            out.add(pin)
            continue
        others = [p for p in inputs if p != pin]
        holds = False
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if all(ind.logic_value(a["function"], {**side, pin: 0})
                   == ind.logic_value(a["function"], {**side, pin: 1})
                   for a in outputs.values()):
                holds = True
                break
        if not holds:
            out.add(pin)
    return out


_KIT_TEXT: dict[str, str] = {}


def held_problems(doc: dict, kit: str) -> tuple[list[str], int]:
    """(what disagrees, quantities judged per unseen supply) for the "held" field of every pin
    of ``kit`` in a cap document against :func:`cannot_hold`: 4 quantities on a pin that can
    hold its output, 3 (no Miller part) on one that cannot."""
    problems, n = [], 0
    for c, pins in doc["kits"][kit]["cells"].items():
        derived = cannot_hold(kit, c)
        for pin, by in pins.items():
            held = {e["held"] for e in by.values()}
            if len(held) != 1:
                problems.append(f"{kit} {c} pin {pin}: held differs between supplies: {held}")
            elif pin in derived and held != {CANNOT_HOLD}:
                problems.append(f"{kit} {c} pin {pin}: the kit's strings leave no state that "
                                f"holds the output, but nadro reports held {sorted(held)}")
            elif pin not in derived and held == {CANNOT_HOLD}:
                problems.append(f"{kit} {c} pin {pin}: the kit's strings give a state that "
                                f"holds the output, but nadro reports {CANNOT_HOLD!r}")
            n += 3 + (pin not in derived)
    return problems, n


def test_cannot_hold_is_derived_from_the_kit_strings():
    # The derivation on the list's cells, against what their functions plainly say: a buffer
    # (X = A) and an exclusive-or can never hold; einvp_1's A cannot (Z = !A whenever driven)
    # and TE is its enable; the NAND, AOI, OAI and mux inputs each have a holding state.
    got = {(kit, c): cannot_hold(kit, c) for kit in ("hd", "hdll")
           for c in read_cell_list(REPO / "cells.txt")}
    for kit in ("hd", "hdll"):
        assert got[(kit, "buf_8")] == {"A"}
        assert got[(kit, "xor2_1")] == {"A", "B"}
        assert got[(kit, "einvp_1")] == {"A", "TE"}
        for c in ("nand3_4", "a21oi_2", "o22ai_1", "mux2i_1"):
            assert got[(kit, c)] == set(), (kit, c)


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_a_pin_wrongly_marked_fails(kit):
    # Planted documents (nand3_4 pins A, B, C, each with a holding state): as built they pass;
    # one pin marked "cannot hold" fails, named, while the others pass; and a pin that cannot
    # hold (buf_8 A, a copy of nand3_4 A's entries with its held state kept) fails too.
    doc = make_doc(STEPS)
    assert held_problems(doc, kit) == ([], 3 * 4)
    bad = json.loads(json.dumps(doc))
    for e in bad["kits"][kit]["cells"]["nand3_4"]["B"].values():
        e["held"] = CANNOT_HOLD
    problems, _ = held_problems(bad, kit)
    assert problems == [f"{kit} nand3_4 pin B: the kit's strings give a state that holds the "
                        f"output, but nadro reports {CANNOT_HOLD!r}"]
    bad = json.loads(json.dumps(doc))
    bad["kits"][kit]["cells"]["buf_8"] = {"A": bad["kits"][kit]["cells"]["nand3_4"]["A"]}
    problems, _ = held_problems(bad, kit)
    assert problems == [f"{kit} buf_8 pin A: the kit's strings leave no state that holds the "
                        "output, but nadro reports held ['B=0 C=1']"]


# --- documents with planted numbers -----------------------------------------------------------
BASE = {  # fF at 1.80 V per kit and pin: capacitance, rise, fall, miller (24 different numbers)
    "hd": {"A": (8.21, 8.23, 8.19, 2.51), "B": (8.05, 8.08, 8.02, 0.77), "C": (8.04, 8.07, 8.01, 0.79)},
    "hdll": {"A": (8.91, 8.94, 8.88, 2.47), "B": (8.71, 8.75, 8.67, 0.78), "C": (8.69, 8.73, 8.66, 0.76)},
}
ORDER = [(kit, pin, key) for kit in BASE for pin in BASE[kit] for key in KEYS]


def coeffs(kit: str, pin: str, key: str) -> tuple[float, float, float]:
    """(a, b, c) of q(V) = a + b (V - 1.80) + c (V - 1.80)^2 in fF, fF/V, fF/V^2: a from BASE,
    a slope of 25 % to 39 % of a per V and a curvature of 20 % to 59 % of a per V^2, alternating in
    sign, each (kit, pin, quantity) its own.  |b| > 2 |c| 0.18 V, so each quadratic is monotonic
    over the steps (1.80 .. 1.62 V) and takes no value twice."""
    i = ORDER.index((kit, pin, key))
    a = BASE[kit][pin][KEYS.index(key)]
    return a, a * (0.25 + 0.006 * i), a * (-1) ** i * (0.20 + 0.017 * i)


def quad(kit: str, pin: str, key: str, v: float) -> float:
    """The planted value (pF) of one quantity at supply ``v``: the closed form above."""
    a, b, c = coeffs(kit, pin, key)
    d = v - 1.80
    return (a + b * d + c * d * d) * FF


def line(kit: str, pin: str, key: str, v1: float, v2: float, v: float) -> float:
    """Closed form: the straight line through the planted values at ``v1`` and ``v2``, at ``v``."""
    q1, q2 = quad(kit, pin, key, v1), quad(kit, pin, key, v2)
    return q1 + (v - v1) / (v2 - v1) * (q2 - q1)


def bracket(v: float) -> tuple[float, float]:
    """The two steps around unseen supply ``v``, from the grid of section 5 (the unseen supply
    k lies between steps k and k+1), not from nadro's pair choice."""
    k = UNSEEN.index(v)
    hi, lo = STEPS[k], STEPS[k + 1]
    assert hi > v > lo
    return hi, lo


def neighbours(v: float) -> list[tuple[float, float]]:
    """The pairs of adjacent steps next to the bracketing pair (one or two)."""
    k = UNSEEN.index(v)
    return [(STEPS[j], STEPS[j + 1]) for j in (k - 1, k + 1) if 0 <= j < len(STEPS) - 1]


def _entry(values: dict[str, float]) -> dict:
    mr, mf = values["miller"] * 1.03, values["miller"] * 0.97   # their mean is the Miller part
    return {**values, "miller_rise": mr, "miller_fall": mf,
            "held_rise": values["rise"] - mr, "held_fall": values["fall"] - mf,
            "held": "B=0 C=1", "switching": "B=1 C=1", "output": "Y", "slew": 0.01,
            "load": 0.0153244, "settle_ns": {}}


def make_doc(supplies: list[float]) -> dict:
    """Values quadratic in the supply (:func:`quad`), in pF."""
    kits = {}
    for kit, pins in BASE.items():
        cells = {"nand3_4": {}}
        for pin in pins:
            cells["nand3_4"][pin] = {supply_key(v): _entry({k: quad(kit, pin, k, v) for k in KEYS})
                                     for v in supplies}
        kits[kit] = {"library": f"sky130_fd_sc_{kit}", "capacitive_load_unit": "1 pf",
                     "cap_unit_f": 1e-12, "time_unit": "1ns", "supplies": list(supplies),
                     "cells": cells}
    return {"format": FORMAT, "corner": "tt_025C_1v80", "method": {}, "runs": {}, "kits": kits}


def docs():
    return make_doc(STEPS), make_doc(UNSEEN)


def item_name(kit: str, pin: str, key: str, v: float) -> str:
    name = dict((k, n) for n, k in QUANTITIES)[key]
    return f"{kit} nand3_4 pin {pin} {name} at {v:.4f} V"


def test_planted_values_all_differ():
    # No two compared values of the documents are equal: every (kit, pin, quantity) at every
    # supply, steps and unseen supplies together; and no quantity is linear in the supply.
    values = [quad(kit, pin, key, v) for kit, pin, key in ORDER for v in STEPS + UNSEEN]
    assert len(set(values)) == len(values) == 24 * (len(STEPS) + len(UNSEEN))
    assert len({coeffs(*k) for k in ORDER}) == 24
    assert all(abs(coeffs(*k)[2]) >= 0.2 * coeffs(*k)[0] for k in ORDER)


def test_planted_documents_pass_as_built():
    # Reference: the closed-form quadratics; the straight line between two steps 40 mV (20 mV)
    # apart misses the quadratic at their midpoint by |c| (20 mV)^2 ((10 mV)^2): with |c| at most
    # 0.59 a per V^2 and q(V) at least 0.91 a, at most 0.59 * 4e-4 / 0.91 = 2.6e-4 of the value,
    # far inside 5 %.
    res = cap_gate(*docs())
    assert res.ok and len(res.judged) == 2 * 3 * 4 * len(UNSEEN)
    worst = max(abs(v.error) for _, v in res.judged)
    assert worst < 2.6e-4, (f"largest |error| {worst:.3g} is past the curvature bound 2.6e-4 "
                            "of a line between the two bracketing steps")


def test_interpolation_takes_the_bracketing_pair():
    # Reference: for each comparison, the closed-form line through the planted quadratic at the
    # two steps that bracket its unseen supply (section 5's grid); it must match to 1e-12 and
    # differ (by more than 1e-6 of the value) from the line over each neighbouring pair, which
    # a wrong pair choice would give.  1.63 V lies in the last interval, 1.64 .. 1.62 V (20 mV).
    comps = {c.item: c for c in cap_comparisons(*docs())}
    expected = {item_name(kit, pin, key, v): (kit, pin, key, v)
                for kit, pin, key in ORDER for v in UNSEEN}
    assert sorted(comps) == sorted(expected)
    for item, (kit, pin, key, v) in expected.items():
        c = comps[item]
        assert c.reference == pytest.approx(quad(kit, pin, key, v), rel=1e-12, abs=0)
        hi, lo = bracket(v)
        right = line(kit, pin, key, hi, lo, v)
        assert c.nadro == pytest.approx(right, rel=1e-12, abs=0), (
            f"{item}: nadro {c.nadro!r} pF is not the line through {hi} V and {lo} V "
            f"({right!r} pF): interpolated from the wrong pair")
        for p, q in neighbours(v):
            wrong = line(kit, pin, key, p, q, v)
            assert abs(wrong - right) > 1e-6 * abs(right)     # the data can tell the pairs apart
            assert abs(c.nadro - wrong) > 1e-6 * abs(right), (
                f"{item}: nadro {c.nadro!r} pF equals the line through {p} V and {q} V "
                f"({wrong!r} pF), not through {hi} V and {lo} V: interpolated from the wrong pair")


def _set(steps_doc, unseen_doc, kit, pin, key, v, interp, ref):
    """For one quantity of one pin: the value ``interp`` (pF) at every step and every unseen
    supply, except the measured value ``ref`` at unseen supply ``v``; so that only that
    comparison moves."""
    for doc in (steps_doc, unseen_doc):
        for e in doc["kits"][kit]["cells"]["nand3_4"][pin].values():
            e[key] = interp
    unseen_doc["kits"][kit]["cells"]["nand3_4"][pin][supply_key(v)][key] = ref


# --- (b) just past the limit on each side, each term ------------------------------------------
# The limit is nadro.limits (CAP_REL, CAP_ABS_PF), which tests/test_spec_values.py compares with
# the specification's section 9 (5 % or 0.1 fF); the cases are set from it, 0.01 % (relative)
# or 0.0001 fF (absolute) past or inside.  Relative term: reference 10 fF, nadro off by
# REL_PAST (fails) or REL_INSIDE (passes); absolute term: reference 1 fF (CAP_REL of it is under
# CAP_ABS_PF, so CAP_ABS_PF rules), off by ABS_PAST (fails) or ABS_INSIDE (passes).
REL_PAST, REL_INSIDE = CAP_REL + 1e-4, CAP_REL - 1e-4
ABS_PAST, ABS_INSIDE = CAP_ABS_PF + 1e-4 * FF, CAP_ABS_PF - 1e-4 * FF
CASES_B = [
    ("relative", 10 * FF, +REL_PAST * 10 * FF, False), ("relative", 10 * FF, -REL_PAST * 10 * FF, False),
    ("relative", 10 * FF, +REL_INSIDE * 10 * FF, True), ("relative", 10 * FF, -REL_INSIDE * 10 * FF, True),
    ("absolute", 1 * FF, +ABS_PAST, False), ("absolute", 1 * FF, -ABS_PAST, False),
    ("absolute", 1 * FF, +ABS_INSIDE, True), ("absolute", 1 * FF, -ABS_INSIDE, True),
]


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("term,ref,delta,passes", CASES_B)
def test_just_past_the_limit(key, term, ref, delta, passes):
    s, u = docs()
    _set(s, u, "hd", "A", key, 1.70, ref + delta, ref)
    res = cap_gate(s, u)
    name = dict((k, n) for n, k in QUANTITIES)[key]
    assert res.ok is passes, format_result(res, "5 % or 0.1 fF")
    if not passes:
        assert [c.item for c, _ in res.failures] == [f"hd nand3_4 pin A {name} at 1.7000 V"]
        with pytest.raises(NadroError, match=f"hd nand3_4 pin A {name} at 1.7000 V"):
            require_pass(res)


def test_gate_uses_the_limits_of_nadro_limits():
    # nadro.limits holds the specification's values (tests/test_spec_values.py reads section 9);
    # the gate must judge with them, and the cases above straddle them
    res = cap_gate(*docs())
    assert (res.rel, res.abs_) == (limits.CAP_REL, limits.CAP_ABS_PF)
    assert 1 * FF * CAP_REL < CAP_ABS_PF < 10 * FF * CAP_REL


# --- (b') one item at 1.63 V, the last and unequal interval (1.64 .. 1.62 V, 20 mV) ------------
# The measured value at 1.63 V of one item is set so that the interpolation (the closed-form line
# through the planted quadratic at 1.64 and 1.62 V) is off by just past (fails) or just inside
# (passes) the limit; every other value stays on its quadratic and passes.  Relative term: items
# of 2.4 fF and more, where 5 % exceeds 0.1 fF; absolute term: the Miller parts of pins B and C
# (0.5 to 0.8 fF), where 5 % is under 0.1 fF.
LAST = UNSEEN[-1]
CASES_163 = (
    [("relative", kit, pin, key, side, fails)
     for kit, pin, key in (("hd", "A", "capacitance"), ("hdll", "B", "rise"), ("hd", "C", "fall"),
                           ("hdll", "A", "miller"), ("hd", "A", "miller"))
     for side in (+1, -1) for fails in (True, False)]
    + [("absolute", kit, pin, "miller", side, fails)
       for kit, pin in (("hd", "B"), ("hdll", "C"))
       for side in (+1, -1) for fails in (True, False)])


def _id163(case):
    term, kit, pin, key, side, fails = case
    return f"{term}-{kit}-{pin}-{key}-{'over' if side > 0 else 'under'}-{'past' if fails else 'inside'}"


@pytest.mark.parametrize("term,kit,pin,key,side,fails", CASES_163, ids=[_id163(c) for c in CASES_163])
def test_one_item_at_1v63_just_past_the_limit(term, kit, pin, key, side, fails):
    assert LAST == 1.63 and bracket(LAST) == (1.64, 1.62)
    s, u = docs()
    interp = line(kit, pin, key, 1.64, 1.62, LAST)
    if term == "relative":
        err = REL_PAST if fails else REL_INSIDE
        ref = interp / (1 + side * err)          # (interp - ref) / ref = side * err
        assert CAP_REL * ref > CAP_ABS_PF        # the relative term rules
    else:
        d = ABS_PAST if fails else ABS_INSIDE
        ref = interp - side * d                  # interp - ref = side * d
        assert CAP_REL * ref < CAP_ABS_PF        # the absolute term rules
    u["kits"][kit]["cells"]["nand3_4"][pin][supply_key(LAST)][key] = ref
    res = cap_gate(s, u)
    item = item_name(kit, pin, key, LAST)
    if not fails:
        assert res.ok, format_result(res, "5 % or 0.1 fF")
        return
    assert [c.item for c, _ in res.failures] == [item], format_result(res, "5 % or 0.1 fF")
    [(c, v)] = res.failures
    assert c.nadro == pytest.approx(interp, rel=1e-12, abs=0)
    if term == "relative":
        assert v.error == pytest.approx(side * REL_PAST, rel=1e-9)
    else:
        assert v.abs_error == pytest.approx(side * ABS_PAST, rel=1e-9)
    assert len(res.judged) == 2 * 3 * 4 * len(UNSEEN)
    with pytest.raises(NadroError, match=f"1 of {len(res.judged)} miss the limit: {item}: ") as e:
        require_pass(res)
    assert str(e.value).count(" at 1.6300 V") == 1


# --- (c) one pin of one kit failing, the rest passing -----------------------------------------
@pytest.mark.parametrize("kit,pin", [("hdll", "B"), ("hd", "C")])
@pytest.mark.parametrize("term,key,factor_or_delta", [
    ("relative", "capacitance", +1.2 * CAP_REL), ("relative", "capacitance", -1.2 * CAP_REL),
    ("absolute", "miller", +1.2 * CAP_ABS_PF), ("absolute", "miller", -1.2 * CAP_ABS_PF),
])
def test_one_pin_of_one_kit_fails(kit, pin, term, key, factor_or_delta):
    s, u = docs()
    by = s["kits"][kit]["cells"]["nand3_4"][pin]
    for vk in by:
        if term == "relative":
            by[vk][key] *= 1 + factor_or_delta
        else:
            by[vk][key] += factor_or_delta
    res = cap_gate(s, u)
    assert not res.ok
    failed = {c.item for c, _ in res.failures}
    name = dict((k, n) for n, k in QUANTITIES)[key]
    assert failed == {f"{kit} nand3_4 pin {pin} {name} at {v:.4f} V" for v in UNSEEN}
    assert len(res.judged) - len(res.failures) == 2 * 3 * 4 * len(UNSEEN) - len(UNSEEN)


def test_one_supply_fails():
    s, u = docs()
    for pins in u["kits"]["hd"]["cells"].values():
        for by in pins.values():
            for key in KEYS:
                by["1.7000"][key] *= 1.2   # +20 %: the smallest Miller part (hd B, quad() at
                #   1.70 V: 0.745 fF) moves 0.149 fF, past 0.1 fF
    res = cap_gate(s, u)
    assert not res.ok
    assert {c.item.rsplit(" at ", 1)[1] for c, _ in res.failures} == {"1.7000 V"}
    assert len(res.failures) == 3 * 4


# --- (d) garbled, truncated or incomplete inputs ----------------------------------------------
def test_garbled_json_is_an_error():
    path = FIXTURES / "cap" / "garbled.json"
    with pytest.raises(NadroError, match=r"garbled\.json:3: not valid JSON"):
        load_doc(path)


def test_truncated_json_is_an_error(tmp_path):
    text = json.dumps(make_doc(STEPS), indent=1)
    path = tmp_path / "steps.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(NadroError, match=r"steps\.json:\d+: not valid JSON .*truncated"):
        load_doc(path)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(NadroError, match="no such file"):
        load_doc(tmp_path / "unseen.json")


def test_not_a_cap_document(tmp_path):
    path = tmp_path / "x.json"
    path.write_text(json.dumps({"format": "something-else", "kits": {}}))
    with pytest.raises(NadroError, match="format is 'something-else'"):
        load_doc(path)


def test_missing_kit():
    s, u = docs()
    del s["kits"]["hdll"]
    with pytest.raises(NadroError, match="steps: no kit hdll"):
        cap_comparisons(s, u)


def test_missing_pin():
    s, u = docs()
    del u["kits"]["hd"]["cells"]["nand3_4"]["B"]
    with pytest.raises(NadroError, match=r"kit hd, cell nand3_4: pins differ"):
        cap_comparisons(s, u)


def test_missing_cell():
    s, u = docs()
    s["kits"]["hd"]["cells"]["a21oi_2"] = s["kits"]["hd"]["cells"].pop("nand3_4")
    with pytest.raises(NadroError, match="kit hd has no cell nand3_4"):
        cap_comparisons(s, u)


@pytest.mark.parametrize("which,v", [("steps", 1.72), ("unseen", 1.66)])
def test_missing_supply(which, v):
    s, u = docs()
    doc = s if which == "steps" else u
    del doc["kits"]["hdll"]["cells"]["nand3_4"]["C"][supply_key(v)]
    with pytest.raises(NadroError, match=f"{which}: kit hdll, cell nand3_4, pin C: no result at "
                                         f"{supply_key(v)} V"):
        cap_comparisons(s, u)


@pytest.mark.parametrize("key,value", [("rise", None), ("fall", "8.0"), ("capacitance", float("nan")),
                                       ("miller", "x")])
def test_value_not_a_number(key, value):
    s, u = docs()
    u["kits"]["hd"]["cells"]["nand3_4"]["A"]["1.7800"][key] = value
    with pytest.raises(NadroError, match=f"pin A, supply 1.7800 V: {key} "):
        check_doc(u, "unseen")


def test_miller_missing_at_one_supply_only():
    s, u = docs()
    u["kits"]["hd"]["cells"]["nand3_4"]["A"]["1.7400"]["miller"] = None
    with pytest.raises(NadroError, match="hd nand3_4 pin A miller at 1.7400 V: a value is missing"):
        cap_comparisons(s, u)


def test_pin_that_cannot_hold_has_no_miller_comparison():
    s, u = docs()
    for doc in (s, u):
        for e in doc["kits"]["hd"]["cells"]["nand3_4"]["A"].values():
            e.update(miller=None, miller_rise=None, miller_fall=None, held_rise=None,
                     held_fall=None, held="cannot hold")
    items = [c.item for c in cap_comparisons(s, u)]
    assert not any(i.startswith("hd nand3_4 pin A miller") for i in items)
    assert sum(i.startswith("hd nand3_4 pin A ") for i in items) == 3 * len(UNSEEN)


def test_unseen_supply_that_is_a_step_is_an_error():
    s, _ = docs()
    with pytest.raises(NadroError, match="supply 1.76 V of kit hd is a step"):
        cap_comparisons(s, make_doc([1.76]))


def test_gate_on_nothing_fails():
    from nadro.gates import run_gate
    res = run_gate("capacitance", [], limits.CAP_REL, limits.CAP_ABS_PF)
    assert not res.ok
    with pytest.raises(NadroError, match="nothing was judged"):
        require_pass(res)


# --- (e) the worst item, on unequal inputs in both orders --------------------------------------
@pytest.mark.parametrize("first,second", [(0.07, 0.03), (0.03, 0.07)])
def test_worst_item_in_both_orders(first, second):
    # Reference: set in the test, constant in supply (8.1 fF for pin A, 8.3 fF for pin B), so the
    # interpolation is exact and the error is the planted factor to rounding.
    s, u = docs()
    for pin, f, x in (("A", first, 8.1 * FF), ("B", second, 8.3 * FF)):
        for doc in (s, u):
            for e in doc["kits"]["hd"]["cells"]["nand3_4"][pin].values():
                e["rise"] = x
        for e in u["kits"]["hd"]["cells"]["nand3_4"][pin].values():
            e["rise"] /= 1 + f
    res = cap_gate(s, u)
    c, v = res.worst()
    worst_pin = "A" if first > second else "B"
    assert c.item.startswith(f"hd nand3_4 pin {worst_pin} rise_capacitance")
    assert v.error == pytest.approx(max(first, second), rel=1e-9)
    assert "worst: hd nand3_4 pin " + worst_pin in format_result(res, "5 % or 0.1 fF")


@pytest.mark.parametrize("order", [("hd", "hdll"), ("hdll", "hd")])
def test_worst_item_across_kits_in_both_orders(order):
    s, u = docs()
    u["kits"] = {k: u["kits"][k] for k in order}
    u["kits"]["hd"]["cells"]["nand3_4"]["C"]["1.6300"]["fall"] /= 1.02
    u["kits"]["hdll"]["cells"]["nand3_4"]["C"]["1.6300"]["fall"] /= 1.09
    res = cap_gate(s, u)
    c, _ = res.worst()
    assert c.item == "hdll nand3_4 pin C fall_capacitance at 1.6300 V"
