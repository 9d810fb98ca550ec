"""The capacitance gate of the specification, section 9: capacitance, rise_capacitance,
fall_capacitance and the Miller part, interpolated between the two supply steps around each
unseen supply, against nadro's own cap runs at that supply; 5 % or 0.1 fF, whichever is larger.

(a) the real gate over build/cap/steps.json and build/cap/unseen.json (made by ``make cap``
before pytest runs; missing files fail the test); (b) to (e) the judging, on documents built
here with planted numbers: values linear in the supply, so that interpolation is exact, then one
value moved.
"""
from __future__ import annotations

import json

import pytest

from nadro import limits, supply
from nadro.char.capacitance import (FORMAT, QUANTITIES, cap_comparisons, cap_gate, check_doc,
                                    load_doc, supply_key)
from nadro.errors import NadroError
from nadro.gates import format_result, histogram, require_pass


from conftest import BUILD, FIXTURES, REPO, write_report

STEPS = supply.steps(1.80, 0.040)       # 1.80 ... 1.62
UNSEEN = supply.unseen(1.80, 0.040)     # 1.78 ... 1.63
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
    cells = [c for c in (REPO / "cells.txt").read_text().split() if not c.startswith("#")]
    # nand3_4: 3 pins x 4 quantities x 5 unseen supplies x 2 kits (every pin can hold Y)
    assert len(res.judged) >= 3 * 4 * len(UNSEEN) * 2 * len([c for c in cells if c == "nand3_4"])
    text = format_result(res, "5 % or 0.1 fF")
    for kit in ("hd", "hdll"):
        errs = [v.error for c, v in res.judged if c.item.startswith(f"{kit} ")]
        text += f"capacitance errors, {kit}, combinational input pins ({len(errs)}):\n"
        text += histogram(errs)
    print(text, end="")
    write_report("gate_capacitance", text)
    # A gate: a miss fails CI (it is never put on the unmet list).
    require_pass(res)


# --- documents with planted numbers -----------------------------------------------------------
BASE = {  # fF at 1.80 V per kit and pin: capacitance, rise, fall, miller
    "hd": {"A": (8.2, 8.2, 8.2, 2.5), "B": (8.05, 8.08, 8.02, 0.77), "C": (8.04, 8.07, 8.01, 0.79)},
    "hdll": {"A": (8.9, 8.9, 8.9, 2.5), "B": (8.7, 8.75, 8.67, 0.78), "C": (8.7, 8.73, 8.66, 0.79)},
}


def _entry(values: dict[str, float]) -> dict:
    return {**values, "miller_rise": values["miller"], "miller_fall": values["miller"],
            "held_rise": values["capacitance"] - values["miller"],
            "held_fall": values["capacitance"] - values["miller"],
            "held": "B=0 C=1", "switching": "B=1 C=1", "output": "Y", "slew": 0.01,
            "load": 0.0153244, "settle_ns": {}}


def make_doc(supplies: list[float]) -> dict:
    """Values linear in the supply (slope 0.4 per V, relative), in pF."""
    kits = {}
    for kit, pins in BASE.items():
        cells = {"nand3_4": {}}
        for pin, vals in pins.items():
            by = {}
            for v in supplies:
                f = 1 + 0.4 * (v - 1.80)
                by[supply_key(v)] = _entry({k: x * FF * f for k, x in zip(KEYS, vals)})
            cells["nand3_4"][pin] = by
        kits[kit] = {"library": f"sky130_fd_sc_{kit}", "capacitive_load_unit": "1 pf",
                     "cap_unit_f": 1e-12, "time_unit": "1ns", "supplies": list(supplies),
                     "cells": cells}
    return {"format": FORMAT, "corner": "tt_025C_1v80", "method": {}, "runs": {}, "kits": kits}


def docs():
    return make_doc(STEPS), make_doc(UNSEEN)


def test_planted_documents_pass_as_built():
    res = cap_gate(*docs())
    assert res.ok and len(res.judged) == 2 * 3 * 4 * len(UNSEEN)
    assert max(abs(v.error) for _, v in res.judged) < 1e-12


def _set(steps_doc, unseen_doc, kit, pin, key, v, interp, ref):
    """For one quantity of one pin: the value ``interp`` (pF) at every step and every unseen
    supply, except the measured value ``ref`` at unseen supply ``v``; so that only that
    comparison moves."""
    for doc in (steps_doc, unseen_doc):
        for e in doc["kits"][kit]["cells"]["nand3_4"][pin].values():
            e[key] = interp
    unseen_doc["kits"][kit]["cells"]["nand3_4"][pin][supply_key(v)][key] = ref


# --- (b) just past the limit on each side, each term ------------------------------------------
# relative term: reference 10 fF, nadro off by 5.01 % (fails) or 4.99 % (passes);
# absolute term: reference 1 fF (5 % of it is 0.05 fF, so 0.1 fF rules), off by 0.1001 fF
# (fails) or 0.0999 fF (passes).
CASES_B = [
    ("relative", 10 * FF, +0.0501 * 10 * FF, False), ("relative", 10 * FF, -0.0501 * 10 * FF, False),
    ("relative", 10 * FF, +0.0499 * 10 * FF, True), ("relative", 10 * FF, -0.0499 * 10 * FF, True),
    ("absolute", 1 * FF, +0.1001 * FF, False), ("absolute", 1 * FF, -0.1001 * FF, False),
    ("absolute", 1 * FF, +0.0999 * FF, True), ("absolute", 1 * FF, -0.0999 * FF, True),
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


def test_gate_limits_are_the_specifications():
    assert (limits.CAP_REL, limits.CAP_ABS_PF) == (0.05, 0.1e-3)
    res = cap_gate(*docs())
    assert (res.rel, res.abs_) == (0.05, 0.1e-3)


# --- (c) one pin of one kit failing, the rest passing -----------------------------------------
@pytest.mark.parametrize("kit,pin", [("hdll", "B"), ("hd", "C")])
@pytest.mark.parametrize("term,key,factor_or_delta", [
    ("relative", "capacitance", +0.06), ("relative", "capacitance", -0.06),
    ("absolute", "miller", +0.12 * FF), ("absolute", "miller", -0.12 * FF),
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
                by["1.7000"][key] *= 1.2   # +20 %: the Miller parts (0.77 fF) move 0.15 fF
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
    s, u = docs()
    for pin, f in (("A", first), ("B", second)):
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
