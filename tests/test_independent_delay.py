"""An independent check of nadro's raw delay and transition measurement (specification,
section 6): nadro's sweep (nadro.char.tables.Sweep, run by nadro's runner) at one point per kit,
against the delay deck of tests/independent_decks.py (the written libraries are checked by
tests/test_independent_liberty.py; this file checks the measurement before any table is built).

The deck is written out in full there: the kit's full model library (sky130.lib.spice, section
tt, not nadro's derived file), the hd cell cut from the kit netlist, the hdll cell converted from
the kit CDL (sa/sb/sd left out, section 3), its own ramp sources, one fixed-step transient (0.1
ps) per kit, and the waveforms written with ``wrdata`` and measured with numpy (first crossing,
linear interpolation).  Thresholds and slew derate are read from each kit Liberty's header there.

Points (positions in the kit table's index_1, index_2): hd (3, 3), hdll (2, 4); nand3_4 at 1.80 V,
both input edges.  nadro measures the pin in POINTS; the deck simulates pins A and C in both kits,
so that a swapped pin can be shown on its own numbers.  Tolerance: 0.25 ps, whichever the value
(tests/independent_decks.py: TIMING_ABS_NS, and why).  ``test_the_check_catches_swaps`` asserts,
on the independent numbers, that a factor of 2, a swapped edge, a swapped table kind and a
swapped pin (A for C and C for A) each fall outside it at these points.  How closely nadro and
the deck agreed in the CI run is in docs/independent-checks.md.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

import pytest

import independent_decks as ind
from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.char.tables import Sweep
from nadro.kits import get_kit
from nadro.liberty.header import Header
from nadro.spice.models import model_file
from nadro.spice.netlist import cell_netlist
from nadro.spice.models import spinit_text
from nadro.tools.ngspice import RunPool

CELL = "nand3_4"
VDD = 1.80
STEP = 0.1e-12
MARGIN = 0.5e-9
POINTS = {"hd": ("A", 3, 3), "hdll": ("C", 2, 4)}      # pin nadro measures, index positions
DECK_PINS = ("A", "C")
KINDS = {True: ("cell_fall", "fall_transition"), False: ("cell_rise", "rise_transition")}


@pytest.fixture(scope="module")
def reference(tmp_path_factory) -> dict:
    """{(kit, pin, input_rises): (delay ns, transition ns)} and the point of each kit."""
    root = tmp_path_factory.mktemp("independent_delay")
    decks, plans = {}, {}
    for kit, (_, i, j) in POINTS.items():
        text = ind.kit_liberty_text(kit)
        hv = ind.header_values(text)
        t = ind.read_written(Path(f"{kit} kit Liberty"), f"sky130_fd_sc_{kit}__{CELL}",
                             text).tables[("A", "cell_fall")]
        slew, load = t.index_1[i], t.index_2[j]
        inst = [ind.DelayInstance(p, r, slew, load, f"{p}_{'r' if r else 'f'}")
                for p in DECK_PINS for r in (True, False)]
        tstop = ind.T_EDGE + max(ind.ramp_full(slew, hv, r) for r in (True, False)) + MARGIN
        decks[kit] = (root / kit, ind.delay_deck(kit, CELL, VDD, hv, inst, STEP, tstop))
        plans[kit] = (hv, inst, slew, load)
    folders = ind.run_decks(decks, 2)
    out = {"point": {}}
    for kit, (hv, inst, slew, load) in plans.items():
        res = ind.delay_results(folders[kit], VDD, hv, inst)
        for x in inst:
            out[(kit, x.pin, x.input_rises)] = res[x.label]
        out["point"][kit] = (slew, load)
    return out


def nadro_values(reference) -> dict:
    """nadro's sweep at each kit's point: {(kit, input_rises): Measured}."""
    jobs = []
    for kit_name, (pin, _, _) in POINTS.items():
        kit = get_kit(kit_name)
        lib = kit_library(kit, ind.CORNER, [CELL])
        cell = lib.cell(kit.cell(CELL))
        net = cell_netlist(kit, CELL)
        arc = [a for a in cell_arcs(lib, cell.name) if a.related_pin == pin][0]
        for st in arc.stimuli:
            jobs.append(Sweep(kit, ind.CORNER, Header.from_library(lib), cell, net, arc, st,
                              VDD, [reference["point"][kit_name]],
                              model_file(ind.CORNER, net.devices)))
    with tempfile.TemporaryDirectory() as d:
        results = RunPool(Path(d), 2, echo=lambda s: None, spinit=spinit_text()).map(jobs)
    return {(r.sweep.kit.name, r.sweep.input_rises): next(iter(r.values.values()))
            for r in results}


@pytest.fixture(scope="module")
def ours(reference):
    return nadro_values(reference)


@pytest.mark.parametrize("kit", list(POINTS))
@pytest.mark.parametrize("rises", [True, False], ids=["input_rise", "input_fall"])
def test_nadro_agrees_with_the_independent_deck(kit, rises, reference, ours):
    pin = POINTS[kit][0]
    ref_delay, ref_trans = reference[(kit, pin, rises)]
    delay_kind, trans_kind = KINDS[rises]
    slew, load = reference["point"][kit]
    m = ours[(kit, rises)]
    assert 0.01 < ref_delay < 1.0 and 0.01 < ref_trans < 1.0       # ns, a real switching
    where = (f"kit {kit}, supply {VDD:.2f} V, cell {CELL}, related_pin {pin}, point "
             f"(slew {slew:g} ns, load {load:g} pF)")
    for kind, got, want in ((delay_kind, m.delay, ref_delay), (trans_kind, m.transition,
                                                               ref_trans)):
        assert abs(got - want) <= ind.TIMING_ABS_NS, (
            f"{where}, {kind}: nadro {got * 1e3:.4f} ps disagrees with the independent deck "
            f"{want * 1e3:.4f} ps ({(got - want) * 1e3:+.4f} ps; tolerance "
            f"{ind.TIMING_ABS_NS * 1e3:.2f} ps)")


def test_the_check_catches_swaps(reference):
    def apart(a: float, b: float) -> bool:
        return abs(a - b) > ind.TIMING_ABS_NS

    for kit in POINTS:
        for pin in DECK_PINS:
            other = "C" if pin == "A" else "A"
            d_r, t_r = reference[(kit, pin, True)]      # input rising: cell_fall, fall_transition
            d_f, t_f = reference[(kit, pin, False)]
            where = f"{kit} related_pin {pin}"
            assert apart(d_f, d_r) and apart(t_f, t_r), f"{where}: edges swapped"
            assert apart(2 * d_r, d_r) and apart(2 * t_r, t_r) and apart(2 * d_f, d_f) \
                and apart(2 * t_f, t_f), f"{where}: factor 2"
            assert apart(d_r, t_r) and apart(d_f, t_f), f"{where}: table kind swapped"
            for rises in (True, False):
                # a swapped pin swaps delay and transition together: caught when either is
                # apart (hdll at (2, 4): the fall transitions of A and C are the same to
                # 0.01 ps, the load sets them; the delays are apart)
                a, b = reference[(kit, pin, rises)], reference[(kit, other, rises)]
                assert apart(a[0], b[0]) or apart(a[1], b[1]), \
                    f"{where}: pin {other} for {pin}, input {'rise' if rises else 'fall'}"
