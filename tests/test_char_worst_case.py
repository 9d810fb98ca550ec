"""Section 6: a timing group without ``when`` that several side-input states sensitise is
measured in each, and each written entry is the greatest over them, delay and transition each on
its own (nadro.char.run.arc_tables); three_state_disable is measured without a load capacitor,
one point per input transition, its value written for every load (nadro.char.run.
stimulus_points, arc_tables).

The sweep results are made up here (no ngspice run): each state's value at each point is set so
that different states are the greatest at different entries and in different table kinds, and
the expected tables are computed here entry by entry from those numbers."""
from __future__ import annotations

import itertools
from types import SimpleNamespace

import numpy as np
import pytest

from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.char.run import arc_tables, greatest_from, stimulus_points
from nadro.char.tables import DISABLE_LOAD, Measured, SweepResult
from nadro.errors import NadroError
from nadro.kits import get_kit

CORNER = "tt_025C_1v80"


def arc_of(kit: str, cell: str, related: str, ttype: str = "combinational"):
    k = get_kit(kit)
    lib = kit_library(k, CORNER, [cell])
    (a,) = [a for a in cell_arcs(lib, k.cell(cell)) if a.related_pin == related
            and a.timing_type == ttype]
    return a


def made_up(arc, value):
    """One SweepResult per stimulus of ``arc``: at each of its points, delay = value(k, slew,
    load, "delay") and transition = value(k, slew, load, "transition"), k the stimulus's place
    among those of its output edge."""
    out = []
    seen: dict[bool, int] = {}
    for st in arc.stimuli:
        k = seen.get(st.output_rises, 0)
        seen[st.output_rises] = k + 1
        pts = stimulus_points(arc, st.output_rises)
        vals = {(s, c): Measured(value(k, s, c, "delay"), value(k, s, c, "transition"))
                for s, c in pts}
        out.append(SweepResult(SimpleNamespace(output_rises=st.output_rises, stimulus=st),
                               vals, 0.0, len(pts)))
    return out


def value(k, slew, load, what):
    # state 0 greatest at small slews, state 2 at large ones, state 1 in the middle band; the
    # transition's winner is the delay's shifted by one state, so that the two differ
    base = 0.1 + slew + 2 * load
    rank = [(slew < 0.05), (0.05 <= slew < 0.5), (slew >= 0.5)]
    if what == "transition":
        rank = rank[1:] + rank[:1]
    return base * (1.3 if rank[k] else 1.0) + 0.01 * k


def test_hd_a21oi_2_b1_has_three_states():
    arc = arc_of("hd", "a21oi_2", "B1")
    assert [dict(s) for s in arc.states] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1},
                                             {"A1": 1, "A2": 0}]
    assert len(arc.stimuli) == 6


@pytest.mark.parametrize("order", [0, 1])
def test_each_entry_is_the_greatest_over_the_states(order):
    arc = arc_of("hd", "a21oi_2", "B1")
    results = made_up(arc, value)
    if order:
        results = results[::-1]
    got = arc_tables(arc, results)
    for t in arc.tables:
        out_rise = t.kind in ("cell_rise", "rise_transition")
        what = "delay" if t.kind.startswith("cell_") else "transition"
        states = [st for st in arc.stimuli if st.output_rises == out_rise]
        for i, a in enumerate(t.index_1):
            for j, b in enumerate(t.index_2):
                s, c = t.slew_load(a, b)
                want = max(value(k, s, c, what) for k in range(len(states)))
                w = got.values[t.kind][i, j]
                assert w == want, (f"{t.kind}[{i}, {j}]: written {w} is not the greatest over "
                                   f"the states, {want}")
        # every state's own table is kept, and more than one state wins somewhere
        assert len(got.states[t.kind]) == 3
    counts = greatest_from(got)
    assert all(sum(n > 0 for n in by.values()) >= 2 for by in counts.values()), counts
    # delay and transition each on its own: their winners differ at the first entry
    first = {k: max(g, key=lambda n: g[n][0, 0]) for k, g in got.states.items()}
    assert first["cell_rise"] != first["rise_transition"]


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_in_its_place_fails(order):
    # The least over the states lies below what is written at every entry of this made-up arc,
    # so that a writer of the least (tests/planted/worst_case_least_for_greatest.patch) fails
    # here as well as above.
    arc = arc_of("hd", "a21oi_2", "B1")
    results = made_up(arc, value)
    if order:
        results = results[::-1]
    got = arc_tables(arc, results)
    for kind, grids in got.states.items():
        least = np.min(np.stack(list(grids.values())), axis=0)
        assert np.all(least < got.values[kind]), (
            f"{kind}: the least over the states is what is written at "
            f"{int(np.sum(least >= got.values[kind]))} entries")


def test_a_missing_state_is_an_error_naming_it():
    arc = arc_of("hd", "a21oi_2", "B1")
    results = made_up(arc, value)
    with pytest.raises(NadroError, match=r"no sweep for cell_fall with side inputs A1=0 A2=1"):
        arc_tables(arc, [r for r in results if not (r.sweep.stimulus.side == (("A1", 0), ("A2", 1))
                                                     and not r.sweep.output_rises)])


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_disable_runs_one_point_per_slew_and_writes_it_for_every_load(kit):
    k = get_kit(kit)
    lib = kit_library(k, CORNER, ["einvp_1"])
    for arc in cell_arcs(lib, k.cell("einvp_1")):
        if not arc.timing_type.startswith("three_state_disable"):
            continue
        for st in arc.stimuli:
            pts = stimulus_points(arc, st.output_rises)
            t = arc.table("cell_rise" if st.output_rises else "cell_fall")
            assert pts == [(s, DISABLE_LOAD) for s in t.index_1]
        got = arc_tables(arc, made_up(arc, lambda k_, s, c, w: 0.2 + s + 7 * c))
        for kind, grid in got.values.items():
            t = arc.table(kind)
            assert grid.shape == (len(t.index_1), len(t.index_2))
            # one value per slew, the same at every load, that of the no-load point
            assert np.all(grid == np.array([[0.2 + s] * len(t.index_2) for s in t.index_1]))
