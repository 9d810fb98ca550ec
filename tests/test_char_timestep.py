"""Section 6: the time step is fine enough that halving it moves no delay by more than 0.1 ps.

nadro's sweeps (nadro.char.tables) are run twice on the corners and the middle of the table, at
1.80 V, for the first timing group of every cell of cells.txt and for every three-state timing
group (einvp_1), in both kits, every stimulus of each (both input edges of a combinational arc,
both output edges of a three-state one): once with the step rule as it is, once with every
maximum step halved (step_scale 0.5).  Reference: the same run at half the step.  Delay and
transition are both held to the 0.1 ps (a three_state_disable arc has no transition).  Other
timing groups, points and supplies are not run at the halved step.  A three_state_disable group
runs without a load capacitor (section 6): its points are the first, middle and last input
slew."""
from __future__ import annotations

import math

import pytest

from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.fileio import read_cell_list
from nadro.liberty.header import Header
from nadro.char.tables import Sweep
from nadro.kits import get_kit
from nadro.limits import TIMESTEP_DELAY_NS
from nadro.spice.models import model_file
from nadro.spice.netlist import cell_netlist
from nadro.spice.models import spinit_text
from nadro.tools.ngspice import RunPool, available_cores

from conftest import REPO

CORNER = "tt_025C_1v80"
CELLS = read_cell_list(REPO / "cells.txt")


def sweeps(kit_name: str, scale: float) -> list[Sweep]:
    kit = get_kit(kit_name)
    lib = kit_library(kit, CORNER, CELLS)
    h = Header.from_library(lib)
    out = []
    for base in CELLS:
        cell = lib.cell(kit.cell(base))
        net = cell_netlist(kit, base)
        models = model_file(CORNER, net.devices)
        arcs = cell_arcs(lib, cell.name)
        chosen = [arcs[0]] + [a for a in arcs[1:] if a.arc_class == "three-state"]
        for arc in chosen:
            t = arc.tables[0]
            s, c = sorted(set(p[0] for p in t.points())), sorted(set(p[1] for p in t.points()))
            points = [(s[0], c[0]),        # fastest corner of the table
                      (s[-1], c[-1]),      # slowest corner
                      (s[0], c[-1]),       # sharp input, largest load
                      (s[-1], c[0]),       # slowest input, smallest load
                      (s[3], c[3])]
            if arc.timing_type.startswith("three_state_disable"):
                # no load capacitor (section 6): the first, middle and last input slew
                points = [(s[0], 0.0), (s[3], 0.0), (s[-1], 0.0)]
            out += [Sweep(kit, CORNER, h, cell, net, arc, st, 1.8, points, models, scale)
                    for st in arc.stimuli]
    return out


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    jobs = []
    for kit in ("hd", "hdll"):
        jobs += sweeps(kit, 1.0) + sweeps(kit, 0.5)
    pool = RunPool(tmp_path_factory.mktemp("timestep") / "runs", available_cores(),
                   echo=lambda s: None, spinit=spinit_text())
    return pool.map(jobs)


def test_halving_the_step_moves_nothing_by_more_than_0p1_ps(results):
    assert TIMESTEP_DELAY_NS == pytest.approx(0.1e-3)
    full = [r for r in results if r.sweep.step_scale == 1.0]
    half = {(r.sweep.name, r.sweep.arc.cell): r for r in results if r.sweep.step_scale == 0.5}
    # per kit: one timing group per cell (two stimuli per side-input state: hd's mux2i_1 A0->Y
    # has two states and o22ai_1 A1->Y three, every other first group one) and einvp_1's
    # three-state groups (hd: enable and disable, two output edges each; hdll: four groups, one
    # edge each)
    per_kit = {k: sum(1 for r in full if r.sweep.kit.name == k) for k in ("hd", "hdll")}
    extra = {"hd": 2 * (1 + 2) if {"mux2i_1", "o22ai_1"} <= set(CELLS) else None, "hdll": 0}
    assert per_kit == {"hd": 2 * len(CELLS) + extra["hd"] + 4,
                       "hdll": 2 * len(CELLS) + 4}, per_kit
    worst = 0.0
    for r1 in full:
        r2 = half[(r1.sweep.name, r1.sweep.arc.cell)]
        assert list(r1.values) == list(r2.values)
        for pt, m1 in r1.values.items():
            m2 = r2.values[pt]
            assert m1.raw["window"] == m2.raw["window"]      # same window, finer step only
            pairs = [(m1.delay, m2.delay)]
            if not r1.sweep.disable:
                pairs.append((m1.transition, m2.transition))
            for a, b in pairs:
                worst = max(worst, abs(a - b))
                assert abs(a - b) <= TIMESTEP_DELAY_NS, (r1.sweep.label, pt, a, b)
    assert worst > 0.0          # the two runs did differ: the step was changed


def test_values_are_physical(results):
    for r in results:
        for (slew, load), m in r.values.items():
            if r.sweep.disable:
                assert math.isnan(m.transition)
            else:
                assert 0.001 < m.transition < 20.0         # ns (buf_8 at its largest load: 6.6)
            assert -0.5 < m.delay < 5.0
