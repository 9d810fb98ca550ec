"""An independent check of nadro's pin capacitance as ``nadro cap`` measures it (specification,
section 6): nadro.char.capacitance.measure_kit, its runs, its settle rule and the entries that
``collect`` / ``entry_from`` build from them (the written libraries are checked the same way by
tests/test_independent_liberty.py; this file checks the command's own results).

The reference is the pin-capacitance deck of tests/independent_decks.py, written out in full
there (the kit's whole model library, the kit's own cell netlists, its own ramps, a charge meter
on each input source, one transient to 1 ms, the charge read from its own waveforms; nothing of
nadro is imported by it).  Point: nand3_4 at 1.80 V, tt, pins A, B and C, output switching (the
other inputs at the supply), input slew the smallest index_1 of the kit table (0.01 ns; ramp
slew * slew_derate_from_library / 0.6, the derate from each kit's header) and load its middle
index_2 (hd 0.0153244 pF, hdll 0.0129837 pF).

The window is the deck's own, never nadro's ``settle_ns``: the reference of an entry is the range
of the charge (divided by the supply) over every window from (a) the output having settled
within 0.01 % of the supply from its final rail to (b) the charge having settled (the run's end,
1 ms; it must move by less than 0.01 % over the last decade).  tests/test_independent_liberty.py
says why: on the falling edges of B and C a floating stack node makes the charge creep for
microseconds, so any window in that span is a reading "until it settles", while every other edge
settles with the output.  Tolerance: 0.05 % outside the range (tests/independent_decks.py:
CAP_REL, and why).

What it catches (``test_the_tolerance_catches_swaps`` asserts it on the independent numbers):
a factor of 2; a swapped pin on the rising edge (every pair) and on the falling edge where A is
one of the two; a swapped rise and fall on B and C, whose falling edge nadro reads inside the
creep, below the rising edge's range (docs/independent-checks.md gives by how much, with the run
that measured it).  Not caught, by physics: a rise/fall swap on
pin A (every stack node driven: its ranges coincide) and a B/C swap on the falling edge (both
creep over about the same range).
"""
from __future__ import annotations

import itertools
from pathlib import Path

import pytest

import independent_decks as ind
from conftest import write_report
from nadro.char.capacitance import measure_kit, supply_key

CELL = "nand3_4"
VDD = 1.80
PINS = ("A", "B", "C")
FLOATING_FALL = ("B", "C")
KITS = ("hd", "hdll")


@pytest.fixture(scope="module")
def reference(tmp_path_factory) -> dict[str, dict]:
    """Per kit: the independent readings {(pin, edge): CapReading} and the point (slew, load)."""
    root = tmp_path_factory.mktemp("independent_cap")
    decks, plans = {}, {}
    for kit in KITS:
        text = ind.kit_liberty_text(kit)
        hv = ind.header_values(text)
        t = ind.read_written(Path(f"{kit} kit Liberty"), f"sky130_fd_sc_{kit}__{CELL}",
                             text).tables[("A", "cell_rise")]
        slew, load = min(t.index_1), sorted(t.index_2)[len(t.index_2) // 2]
        inst = [ind.CapInstance(p, r, f"{p}_{'r' if r else 'f'}") for p in PINS
                for r in (True, False)]
        decks[kit] = (root / kit, ind.cap_deck(kit, CELL, VDD, hv, slew, load, inst))
        plans[kit] = (inst, slew, load)
    folders = ind.run_decks(decks, 2)
    out = {}
    for kit, (inst, slew, load) in plans.items():
        res = ind.cap_results(folders[kit], VDD, inst)
        out[kit] = {"readings": {(x.pin, "rise" if x.input_rises else "fall"): res[x.label]
                                 for x in inst}, "slew": slew, "load": load}
    return out


@pytest.mark.parametrize("kit", KITS)
def test_rise_and_fall_capacitance_agree_with_an_independent_deck(kit, reference, tmp_path):
    mine = measure_kit(kit, [CELL], ind.CORNER, [VDD], workers=2, root=tmp_path / "nadro",
                       miller=False)[CELL]
    ref = reference[kit]
    bad = []
    for pin in PINS:
        e = mine[pin][supply_key(VDD)]
        assert (e["slew"], e["load"]) == (ref["slew"], ref["load"]), \
            f"{kit} {CELL} pin {pin}: nadro measured at {e['slew']}, {e['load']}"
        for kind, key in (("rise_capacitance", "rise"), ("fall_capacitance", "fall"),
                          ("capacitance", "capacitance")):
            r = ind.cap_reference(ref["readings"], pin, kind)
            got = e[key]
            if not ind.cap_accepts(r, got):
                bad.append(f"kit {kit}, supply {VDD:.2f} V, cell {CELL}, pin {pin}, {kind} "
                           f"(nadro cap): {got * 1e3:.5f} fF disagrees with the independent "
                           f"deck: settled {r[0] * 1e3:.5f} fF, {r[1] * 1e3:.5f} to "
                           f"{r[2] * 1e3:.5f} fF over the admissible windows "
                           f"({(got - r[0]) / r[0] * 100:+.3f} % from settled; tolerance "
                           f"{ind.CAP_REL * 100:.2f} % outside the range)")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("kit", KITS)
def test_the_tolerance_catches_swaps(kit, reference):
    readings = reference[kit]["readings"]
    for v in readings.values():          # plausible size: the kits list 8.3 to 9.5 fF
        assert 0.007 < v.settled < 0.010, f"{kit}: {v.settled * 1e3:.4f} fF"
    # the reference ranges' widths, on these numbers (the docs quote this report)
    text, widest = ind.cap_range_widths(readings)
    write_report(f"independent_cap_ranges_{kit}", f"{kit} {CELL} at {VDD:.2f} V\n" + text)
    assert widest < 1.5, f"{kit}: an acceptance spans a ratio {widest:.4f}"
    missed = ind.cap_swaps_missed(readings, PINS, FLOATING_FALL)
    assert not missed, f"{kit} {CELL} at {VDD:.2f} V: the tolerance misses:\n" + "\n".join(missed)


# --- the greatest over the switching states (section 6) ------------------------------------------
# hdll mux2i_1 pin S switches Y in two states of A0 and A1 (A0=0 A1=1: Y falls as S rises;
# A0=1 A1=0: Y rises), found here from the kit's function string by the test tree's own
# evaluator.  The reference of rise_capacitance and fall_capacitance is the greatest over the two
# states: settled the greatest of the settled values, its range from the greatest of the lows to
# the greatest of the highs.  Slew and load as for nand3_4: the smallest index_1 and the middle
# index_2 of the kit table of S's first timing group.
WORST = ("hdll", "mux2i_1", "S")
# The run's end: at 1 ms the charge of S rising with A0=1 A1=0 still moved by more than the
# deck's 0.01 % settle rule over the last decade (docs/independent-checks.md gives the run), so
# this deck runs ten times longer.
WORST_TSTOP = 10e-3


def _states(kit, cell, pin):
    text = ind.kit_liberty_text(kit)
    kg = ind.read_groups(Path(f"{kit} kit Liberty"), f"sky130_fd_sc_{kit}__{cell}", text)
    (out,) = [p for p, a in kg.pins.items() if a.get("direction") == "output"]
    func = kg.pins[out]["function"]
    others = [p for p, a in kg.pins.items() if a.get("direction") == "input" and p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = (ind.logic_value(func, {**side, pin: v}) for v in (0, 1))
        if lo != hi:
            states.append((tuple(side.items()), hi))
    g = [x for x in kg.groups if x.related_pin == pin][0]
    t = g.tables["cell_rise"]
    return text, out, states, min(t.index_1), sorted(t.index_2)[len(t.index_2) // 2]


@pytest.fixture(scope="module")
def worst_reference(tmp_path_factory):
    kit, cell, pin = WORST
    text, out, states, slew, load = _states(kit, cell, pin)
    hv = ind.header_values(text)
    inst = []
    for k, (side, hi) in enumerate(states):
        for rises in (True, False):
            inst.append(ind.CapInstance(pin, rises, f"s{k}_{'r' if rises else 'f'}", side, out,
                                        hi if rises else 1 - hi))
    root = tmp_path_factory.mktemp("independent_cap_worst")
    folders = ind.run_decks({"worst": (root / "worst", ind.cap_deck(
        kit, cell, VDD, hv, slew, load, inst, WORST_TSTOP))}, 1)
    res = ind.cap_results(folders["worst"], VDD, inst, WORST_TSTOP)
    by = {}
    for x in inst:
        by.setdefault(x.side, {})["rise" if x.input_rises else "fall"] = res[x.label]
    return {"states": by, "slew": slew, "load": load}


def _state_text(side):
    return " ".join(f"{p}={v}" for p, v in side)


def test_the_greatest_over_the_states_agrees_with_an_independent_deck(worst_reference, tmp_path):
    kit, cell, pin = WORST
    e = measure_kit(kit, [cell], ind.CORNER, [VDD], workers=2, root=tmp_path / "nadro",
                    miller=False)[cell][pin][supply_key(VDD)]
    ref = worst_reference
    assert (e["slew"], e["load"]) == (ref["slew"], ref["load"])
    assert sorted(e["states"]) == sorted(_state_text(s) for s in ref["states"])
    bad = []
    for edge, kind in (("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
        readings = {s: r[edge] for s, r in ref["states"].items()}
        r = (max(x.settled for x in readings.values()), max(x.low for x in readings.values()),
             max(x.high for x in readings.values()))
        got = e[edge]
        if not ind.cap_accepts(r, got):
            bad.append(f"kit {kit}, supply {VDD:.2f} V, cell {cell}, pin {pin}, {kind} (the "
                       f"greatest over the states): {got * 1e3:.5f} fF disagrees with the "
                       f"independent deck: settled {r[0] * 1e3:.5f} fF, {r[1] * 1e3:.5f} to "
                       f"{r[2] * 1e3:.5f} fF over the admissible windows")
        top = max(readings, key=lambda s: readings[s].settled)
        if e[f"{edge}_state"] != _state_text(top):
            bad.append(f"{cell} {pin} {kind}: nadro names {e[f'{edge}_state']} as the greatest, "
                       f"the independent deck {_state_text(top)}")
    assert not bad, "\n".join(bad)


def test_the_tolerance_tells_the_states_apart(worst_reference):
    # The least in place of the greatest must show: on each edge the two states' ranges lie
    # apart by more than the tolerance (independent numbers only).
    missed = []
    for edge in ("rise", "fall"):
        (a, ra), (b, rb) = [(s, r[edge]) for s, r in worst_reference["states"].items()]
        hi, lo = (ra, rb) if ra.settled > rb.settled else (rb, ra)
        if not hi.low > lo.high * (1 + 2 * ind.CAP_REL):
            missed.append(f"{edge}: the states' ranges {lo.low * 1e3:.5f}..{lo.high * 1e3:.5f} fF "
                          f"and {hi.low * 1e3:.5f}..{hi.high * 1e3:.5f} fF are not apart")
    assert not missed, "\n".join(missed)
