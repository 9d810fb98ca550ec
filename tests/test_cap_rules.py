"""The rules of nadro.char.capacitance that need no ngspice: the held side inputs, the settle
window, the stimulus, the deck text and the sign of the charge."""
from __future__ import annotations

import dataclasses
import re

import pytest

from nadro.supply import parse_supplies

from nadro.char import capacitance as cap
from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.liberty.header import read_header

CORNER = "tt_025C_1v80"


# --- held side inputs ---------------------------------------------------------------------------
def test_nand3_pin_a_is_held_with_b_low():
    # Switching with B=1 C=1; of the assignments that hold Y (B=0 or C=0), one pin away are
    # B=0 C=1 and B=1 C=0; pins in order, 0 before 1: B=0 C=1.
    got = cap.held_assignment({"Y": "(!A) | (!B) | (!C)"}, "A", ["A", "B", "C"], {"B": 1, "C": 1})
    assert got == {"B": 0, "C": 1}


@pytest.mark.parametrize("func", ["!A", "A", "A ^ B", "!(A ^ B)"])
def test_pins_that_cannot_hold_the_output(func):
    inputs = ["A", "B"] if "B" in func else ["A"]
    switching = {"B": 0} if "B" in func else {}
    assert cap.held_assignment({"Y": func}, "A", inputs, switching) is None


def test_three_state_output_must_stay_driven():
    # einvp: Z = !A while TE = 1; TE = 0 would hold Z only by letting it float: not a hold.
    assert cap.held_assignment({"Z": "!A"}, "A", ["A", "TE"], {"TE": 1}, {"Z": "!TE"}) is None


def test_mux_select_is_held_by_equal_data_inputs_nearest_first():
    f = "(!A0&!S) | (!A1&S)"                   # mux2i: Y = !(S ? A1 : A0)
    # Switching S with A0=1 A1=0: both A0=A1=0 and A0=A1=1 are one pin away; A0 first, 0 first.
    got = cap.held_assignment({"Y": f}, "S", ["A0", "A1", "S"], {"A0": 1, "A1": 0})
    assert got == {"A0": 0, "A1": 0}
    got = cap.held_assignment({"Y": f}, "S", ["A0", "A1", "S"], {"A0": 0, "A1": 1})
    assert got == {"A0": 0, "A1": 0}


def test_every_output_must_hold():
    funcs = {"X": "A & B", "Y": "A | C"}
    # X holds with B=0, Y holds with C=1: only B=0 C=1 holds both.
    assert cap.held_assignment(funcs, "A", ["A", "B", "C"], {"B": 1, "C": 0}) == {"B": 0, "C": 1}


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_nand3_4_setups_from_the_kit_liberty(kit):
    setups = cap.pin_setups(get_kit(kit), "nand3_4", CORNER)
    assert [s.pin for s in setups] == ["A", "B", "C"]
    for s in setups:
        others = [p for p in "ABC" if p != s.pin]
        assert dict(s.switching) == {p: 1 for p in others}
        assert dict(s.held) == {others[0]: 0, others[1]: 1}
        assert s.outputs_switching == {"Y": (1, 0)} and s.outputs_held == {"Y": 1}
        # The kit tables' smallest slew and middle load (del_1_7_7 in both kits).
        assert s.slew == 0.01
        assert s.load == {"hd": 0.0153244, "hdll": 0.0129837}[kit]


# --- settle window ------------------------------------------------------------------------------
def test_settle_is_the_first_doubling_below_the_limit():
    q = [5.0, 8.0, 8.2, 8.2001, 8.3, 8.3]
    assert cap.settle_index(q, [True] * 6) == 2


def test_settle_needs_the_output_at_its_rail():
    q = [8.0, 8.0, 8.0, 8.0]
    assert cap.settle_index(q, [False, False, True, True]) == 2


def test_settle_limit_is_strict_and_relative():
    # 0.1 % exactly is not below 0.1 %; just under it is.
    assert cap.settle_index([1000.0, 1001.0], [True, True]) is None
    assert cap.settle_index([1000.0, 1000.999], [True, True]) == 0
    assert cap.settle_index([-1000.0, -1000.5], [True, True]) == 0


def test_no_settle_is_none_and_a_run_without_it_is_an_error():
    assert cap.settle_index([1.0, 2.0, 4.0, 8.0], [True] * 4) is None
    s = cap.pin_setups(get_kit("hd"), "nand3_4", CORNER)[0]
    run = cap.CapRun(s, 1.8, cap.SWITCHING, True)
    n = cap.DOUBLINGS + 1
    with pytest.raises(NadroError, match=r"pin A, input rise.*did not settle"):
        run.evaluate([-1e-15 * 2 ** k for k in range(n)], [0.0] * n, "x.out")


def test_charge_sign_per_edge():
    s = cap.pin_setups(get_kit("hd"), "nand3_4", CORNER)[0]
    n = cap.DOUBLINGS + 1
    # Rising input: the source delivers charge, ngspice's i(vin) is negative.
    r = cap.CapRun(s, 1.8, cap.SWITCHING, True).evaluate([-1.8e-14] * n, [0.0] * n)
    assert r.capacitance == pytest.approx(0.010) and r.checkpoint == 0
    f = cap.CapRun(s, 1.8, cap.SWITCHING, False).evaluate([1.8e-14] * n, [1.8] * n)
    assert f.capacitance == pytest.approx(0.010)
    with pytest.raises(NadroError, match="must be positive"):
        cap.CapRun(s, 1.8, cap.SWITCHING, True).evaluate([1.8e-14] * n, [0.0] * n)
    # Output held at 1: settled only with Y near 1.8 V.
    with pytest.raises(NadroError, match="did not settle"):
        cap.CapRun(s, 1.8, cap.HELD, True).evaluate([-1.0e-14] * n, [0.0] * n)


# --- stimulus and deck --------------------------------------------------------------------------
@pytest.mark.parametrize("kit,ramp", [("hd", 0.01e-9 * 1.0 / 0.6), ("hdll", 0.01e-9 * 0.75 / 0.6)])
def test_ramp_from_slew_derate_and_thresholds(kit, ramp):
    # Section 6: time between the 20/80 thresholds = slew * slew_derate_from_library (1.0 in hd,
    # 0.75 in hdll, section 3).
    h = read_header(get_kit(kit), CORNER)
    assert h.ramp_time(0.01, True) == pytest.approx(ramp, rel=1e-12)
    assert h.ramp_time(0.01, False) == pytest.approx(ramp, rel=1e-12)


def test_pwl_grid():
    ramp, tstop = 16e-12, 1e-6
    pts = cap.pwl_points(0.0, 1.8, ramp, tstop)
    times = [t for t, _ in pts]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert pts[1] == (cap.T0, 0.0)
    edge = pts[1:cap.EDGE_POINTS + 2]
    assert edge[-1][0] == pytest.approx(cap.T0 + ramp) and edge[-1][1] == pytest.approx(1.8)
    assert all(v == 1.8 for _, v in pts[cap.EDGE_POINTS + 2:])
    assert times[-1] > tstop and times[-2] <= tstop
    # After the edge every gap is GROWTH times the one before.
    gaps = [b - a for a, b in zip(times[cap.EDGE_POINTS + 2:], times[cap.EDGE_POINTS + 3:])]
    assert all(g2 / g1 == pytest.approx(cap.GROWTH) for g1, g2 in zip(gaps, gaps[1:]))


def test_deck_text_is_complete():
    s = cap.pin_setups(get_kit("hdll"), "nand3_4", CORNER)[1]       # pin B
    run = cap.CapRun(s, 1.76, cap.HELD, False)
    text = run.deck_text()
    assert "$" not in text.replace("$&", "")       # no placeholder left
    assert "set num_threads=1" in text and ".temp 25.0" in text
    assert f'.include "{s.models}"' in text
    assert "v_A A 0 0.0" in text and "v_C C 0 1.76" in text and "v_VPWR VPWR 0 1.76" in text
    assert re.search(r"^vin B 0 pwl\(0 1\.76 1e-11 1\.76 ", text, re.M)
    assert "cload Y 0 1.29837e-14" in text
    assert "meas tran q integ i(vin) from=1e-11 to=$&tto" in text
    assert f"while k le {cap.DOUBLINGS}" in text
    assert run.name == "cap__hdll__nand3_4__B__held__infall__1v76"


def test_a_pin_that_cannot_hold_has_no_held_run():
    s = cap.pin_setups(get_kit("hd"), "nand3_4", CORNER)[0]
    s = dataclasses.replace(s, held=None, outputs_held={})
    with pytest.raises(NadroError, match="pin A: cannot hold the output"):
        cap.CapRun(s, 1.8, cap.HELD, True).deck_text()
    jobs = cap.cap_jobs([s], [1.8, 1.76])
    assert {(j.mode, j.edge) for j in jobs} == {(cap.SWITCHING, "rise"), (cap.SWITCHING, "fall")}


def test_entry_of_a_pin_that_cannot_hold():
    s = cap.pin_setups(get_kit("hd"), "nand3_4", CORNER)[0]
    s = dataclasses.replace(s, held=None, outputs_held={})
    r = cap.EdgeResult(0.0090, 1.6e-14, 1e-10, 3)
    f = cap.EdgeResult(0.0080, 1.4e-14, 1e-10, 3)
    e = cap.entry_from([(s, r, f)], None, None)
    assert e["held"] == "cannot hold" and e["miller"] is None and e["miller_rise"] is None
    assert (e["rise"], e["fall"], e["capacitance"]) == (0.0090, 0.0080, pytest.approx(0.0085))


def test_entry_miller_parts():
    s = cap.pin_setups(get_kit("hd"), "nand3_4", CORNER)[0]
    e = cap.entry_from([(s, cap.EdgeResult(0.0090, 0, 0, 0), cap.EdgeResult(0.0080, 0, 0, 0))],
                       cap.EdgeResult(0.0060, 0, 0, 0), cap.EdgeResult(0.0055, 0, 0, 0))
    assert e["miller_rise"] == pytest.approx(0.0030) and e["miller_fall"] == pytest.approx(0.0025)
    assert e["miller"] == pytest.approx(0.00275)
    assert e["held"] == "B=0 C=1" and e["switching"] == "B=1 C=1"


@pytest.mark.parametrize("text,message", [("1.78,x", "'x' is not a supply"),
                                          ("1.78,1.78", "given twice"), ("-1", "out of range")])
def test_bad_supplies(text, message):
    with pytest.raises(NadroError, match=message):
        parse_supplies(text)


@pytest.mark.parametrize("axis", [[0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
                                  [1.5, 0.650743, 0.282311, 0.122474, 0.0531329, 0.0230506, 0.01],
                                  [0.122474, 1.5, 0.01, 0.650743, 0.0230506, 0.282311, 0.0531329]])
def test_slew_and_load_choice_in_any_order(axis):
    # The hd del_1_7_7 axis in rising, falling and mixed order: smallest 0.01, middle 0.122474.
    assert cap.choose_slew(axis) == 0.01
    assert cap.choose_load(axis) == 0.122474
    assert cap.choose_load([0.3, 0.1]) == cap.choose_load([0.1, 0.3]) == 0.3   # even: upper middle


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_three_state_enable_pin_te(kit):
    # einvp_1 TE has no combinational arc: it switches in both states of A under which its edge
    # enables Z (section 6: each is run, the greatest taken): A=0 (Z rises when TE rises, from
    # high impedance held at 0 V) and A=1 (Z falls, from Z held at the supply); on the falling
    # edge Z is released, keeping its level.  Every TE edge drives or releases Z, so TE cannot
    # hold its output (no Miller part).
    setups: dict[str, list] = {}
    for x in cap.pin_setups(get_kit(kit), "einvp_1", CORNER):
        setups.setdefault(x.pin, []).append(x)
    (a,) = setups["A"]
    te, te1 = setups["TE"]
    assert (te.state_index, te.state_count, te1.state_index) == (0, 2, 1)
    assert te.switching == (("A", 0),) and te.output == "Z" and te.enable_ic == (True, 0)
    assert te1.switching == (("A", 1),) and te1.enable_ic == (True, 1)
    assert te.held is None and a.held is None and a.enable_ic is None
    assert a.switching == (("TE", 1),)
    assert ".ic v(Z)=1.72" in cap.CapRun(te1, 1.72, cap.SWITCHING, True).deck_text()
    rise = cap.CapRun(te, 1.72, cap.SWITCHING, True).deck_text()
    fall = cap.CapRun(te, 1.72, cap.SWITCHING, False).deck_text()
    assert ".ic v(Z)=0.0" in rise and ".ic" not in fall
    assert "enabled from high impedance at 0 V" in rise
    assert "released to high impedance, keeping its level" in fall
    assert {(j.mode, j.edge) for j in cap.cap_jobs([te], [1.8])} == {
        (cap.SWITCHING, "rise"), (cap.SWITCHING, "fall")}


# --- several switching states: rise and fall each the greatest (section 6) ---------------------
@pytest.mark.parametrize("kit,cell,pin,states", [
    ("hd", "a21oi_2", "B1", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]),
    ("hdll", "mux2i_1", "S", [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]),
    ("hdll", "xor2_1", "A", [{"B": 0}, {"B": 1}]),
    ("hd", "nand3_4", "A", [{"B": 1, "C": 1}])])
def test_switching_states_from_the_function(kit, cell, pin, states):
    # Expected: the states under which the pin's edge moves the output, from the cell's function
    # (a21oi: Y = !((A1&A2) | B1); mux2i: Y = !(S ? A1 : A0); xor2: X = A ^ B; nand3), in pin
    # order, 0 before 1.  Held runs belong to the first state only.
    mine = [x for x in cap.pin_setups(get_kit(kit), cell, CORNER) if x.pin == pin]
    assert [dict(x.switching) for x in mine] == states
    assert [x.state_index for x in mine] == list(range(len(states)))
    jobs = cap.cap_jobs(mine, [1.8])
    held = [j for j in jobs if j.mode == cap.HELD]
    assert all(j.setup.state_index == 0 for j in held)
    names = [j.name for j in jobs]
    assert len(set(names)) == len(names)            # one run folder name per state and edge


def _two_states(rise_first, rise_second, fall_first, fall_second):
    a, b = [x for x in cap.pin_setups(get_kit("hdll"), "mux2i_1", CORNER) if x.pin == "S"]
    return [(a, cap.EdgeResult(rise_first, 0, 1e-10, 0), cap.EdgeResult(fall_first, 0, 1e-10, 0)),
            (b, cap.EdgeResult(rise_second, 0, 1e-10, 0), cap.EdgeResult(fall_second, 0, 1e-10, 0))]


@pytest.mark.parametrize("order", [0, 1])
def test_entry_takes_the_greatest_of_each_edge_in_either_order(order):
    # rise: the second state's 0.0031 over the first's 0.0027; fall: the first's 0.0029 over the
    # second's 0.0022 -- unequal, so that the least (or one state for both) would show.
    sw = _two_states(0.0027, 0.0031, 0.0029, 0.0022)
    if order:
        sw = sw[::-1]
    e = cap.entry_from(sw, None, None, miller=False)
    assert (e["rise"], e["fall"]) == (0.0031, 0.0029), \
        f"rise {e['rise']}, fall {e['fall']}: not the greatest over the states (0.0031, 0.0029)"
    assert e["rise_state"] == "A0=1 A1=0" and e["fall_state"] == "A0=0 A1=1"
    assert e["capacitance"] == pytest.approx(0.0030)
    assert e["by_state"]["A0=0 A1=1"] == {"rise": 0.0027, "fall": 0.0029}
    assert e["states"] == [cap._assignment_text(x.switching) for x, _, _ in sw]


def test_collect_takes_the_greatest_over_the_states_runs():
    sw = _two_states(0.0027, 0.0031, 0.0029, 0.0022)
    jobs, results = [], []
    for s, r, f in sw:
        jobs += [cap.CapRun(s, 1.8, cap.SWITCHING, True), cap.CapRun(s, 1.8, cap.SWITCHING, False)]
        results += [r, f]
    e = cap.collect(jobs, results, miller=False)["hdll"]["mux2i_1"]["S"]["1.8000"]
    assert (e["rise"], e["fall"]) == (0.0031, 0.0029), \
        f"rise {e['rise']}, fall {e['fall']}: not the greatest over the states (0.0031, 0.0029)"
    with pytest.raises(NadroError, match="runs of 1 of its 2 switching states"):
        cap.collect(jobs[:2], results[:2], miller=False)
