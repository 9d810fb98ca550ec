"""The written Liberty against an independent simulation (specification, sections 3, 5, 6 and 9).

What is compared
    The libraries that ``nadro char`` wrote in the test run (``build/vdd/``: hd and hdll, tt,
    at 1.80 V and at 1.62 V; a missing one fails, named) are read by tests/independent_decks.py
    (brace and pattern matching on the Liberty text), and their nand3_4 entries are compared
    with decks written out in full there: not rendered from nadro's templates, not run through
    nadro's runner, not measured with nadro's measures.  The decks use the kit's full model
    library (sky130.lib.spice, section tt), the hd subckt cut from the kit netlist, the hdll
    subckt converted from the kit CDL with its sa/sb/sd placeholders left out (section 3),
    linear ramp sources, and measure with numpy the waveforms written by ``wrdata``.  Thresholds
    and slew derate come from each kit Liberty's header, read there (hdll:
    slew_derate_from_library 0.75); thresholds are in percent of the library's own supply, and
    VPWR, VPB and the side inputs sit at that supply.

    * cell_rise, cell_fall, rise_transition, fall_transition of the A->Y, B->Y and C->Y timing
      groups at two points of each table: the corner (index_1[6], index_2[0]) (slowest input,
      smallest load) and (index_1[3], index_2[1]), positions in the written table's own index_1
      and index_2 (which must be the kit's: ``test_written_header_and_axes_are_the_kits``).  One
      fixed-step transient (0.2 ps) per kit, supply and point, six instances each; each
      waveform is measured at its first crossing, linearly interpolated.  What halving that step
      moved is in docs/independent-checks.md, with the run that measured it.
    * rise_capacitance, fall_capacitance and capacitance of pins A, B and C: one deck per kit and
      supply, six instances (each pin, each edge), each pin driven by a rail-to-rail ramp with
      the other inputs at the supply (the output switches), the charge that its ideal source
      delivers metered, one transient to 1 ms (tests/independent_decks.py: :func:`cap_deck`,
      :func:`cap_results`).  Ramp and load: the smallest index_1 (times the derate) and the
      middle index_2 of the pin's table, the point of nadro's capacitance runs; the settled
      charge depends on neither (below).

The capacitance reading and its window (this deck's own rule, on its own waveforms)
    Section 6 reads the charge "over the edge and until it settles".  Where every node of the
    stack is driven (both edges of pin A, the rising edges of B and C) the charge settles with
    the output and then stays.  The falling edges of B and C leave a node of the NMOS stack
    floating (between the A and B devices; for C also the one between B and C); it charges
    through a device in subthreshold, and the charge creeps for microseconds, then stops.  Two
    physical ends:

    * (a) the switching is over: the first time after which the output stays within 0.01 % of
      the supply from its final rail;
    * (b) the charge has settled: the run's end, 1 ms, where it must have moved by less than
      0.01 % over the last decade of the window (else the test fails).

    At (b) the charge is the difference of two DC states: it depends on neither slew nor load,
    and rise and fall are the same charge on every pin (to 0.02 %: asserted, a check of the
    deck).  Any window from (a) to (b) is a reading "until it settles"; the reference of an
    entry is the range the reading spans over those windows (narrow where nothing floats, about
    1.2 % wide on the falling edges of B and C).  nadro's rule (nadro/char/capacitance.py: the
    output within 0.01 % of its rail and the first doubling that moves the charge by less than
    0.1 %) stops inside the creep on those falling edges, so its written fall_capacitance of B
    and C sits below the settled charge, inside the range; docs/independent-checks.md gives by
    how much, from the CI run's reports (build/reports/independent_liberty_*.txt).

Tolerances (tests/independent_decks.py, where the reasons are written)
    * timing: 0.25 ps, whichever the value (two decks each held to 0.1 ps by section 6, plus
      the crossing's interpolation).
    * capacitance: 0.05 % outside the range (the bound tests/test_independent_cap.py held
      before the independent reading chose its own window).
    Each test writes its comparisons, entry by entry, to build/reports/ (make test prints them).

What the tolerances catch, asserted on the independent numbers alone by
``test_the_tolerances_catch_swaps``
    * timing, at one of the two points at least, for every pin and entry type: a factor of 2, a
      swapped edge (cell_rise for cell_fall, rise_transition for fall_transition), a swapped
      table kind (cell_* for *_transition of the same edge) and a swapped pin (A/B, A/C, B/C),
      on both edges.
    * capacitance: a factor of 2; a swapped pin on the rising edge for every pair and on the
      falling edge where A is one of the two; a swapped rise and fall on B and C wherever the
      falling edge was read at a window at which its charge still lies outside the rising
      edge's acceptance (from (a) on, for the first microseconds of the creep: the least
      reading, at (a), must lie outside it, which the test asserts).
    * not caught, by physics: a swapped rise and fall on pin A (its ranges coincide: every stack
      node is driven); a swapped pin B/C on the falling edge (both creep over about the same
      range and overlap); a swapped rise and fall on any pin whose falling edge was read fully
      settled (rise and fall are then the same charge).

Cost: 12 ngspice runs (per kit and supply: a deck per timing point and one capacitance deck),
two at a time.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import pytest

import independent_decks as ind
from conftest import BUILD, write_report

KITS = ("hd", "hdll")
SUPPLIES = (1.80, 1.62)
CASES = [pytest.param(k, v, id=f"{k}-{v:.2f}") for k in KITS for v in SUPPLIES]
CELL = "nand3_4"
PINS = ("A", "B", "C")
FLOATING_FALL = ("B", "C")      # their falling edge leaves a stack node floating
POINTS = {"corner": (6, 0), "inner": (3, 1)}    # (index_1 position, index_2 position)
STEP = 0.2e-12          # s: fixed step of the delay decks
MARGIN = 0.5e-9         # s: the delay decks run this long after the slowest ramp's end
WORKERS = 2

EDGE_SWAP = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
KIND_SWAP = {"cell_rise": "rise_transition", "rise_transition": "cell_rise",
             "cell_fall": "fall_transition", "fall_transition": "cell_fall"}


def library_path(kit: str, supply: float) -> Path:
    return BUILD / "vdd" / (f"sky130_fd_sc_{kit}__tt_025C_" + f"{supply:.2f}".replace(".", "v")
                            + ".lib")


def full(kit: str) -> str:
    return f"sky130_fd_sc_{kit}__{CELL}"


@dataclass
class Case:
    kit: str
    supply: float
    written: ind.WrittenCell | None = None
    missing: str = ""
    # (related pin, kind, point name) -> ns, and -> (slew ns, load pF) of the point
    timing: dict[tuple[str, str, str], float] = field(default_factory=dict)
    points: dict[tuple[str, str, str], tuple[float, float]] = field(default_factory=dict)
    caps: dict[tuple[str, str], ind.CapReading] = field(default_factory=dict)  # (pin, edge)

    @property
    def name(self) -> str:
        return f"kit {self.kit}, supply {self.supply:.2f} V, cell {full(self.kit)}"


def _delay_instances(written: ind.WrittenCell, point: tuple[int, int]) -> list:
    out = []
    i, j = point
    for pin in PINS:
        t = written.tables[(pin, "cell_rise")]
        for rises in (True, False):
            out.append(ind.DelayInstance(pin, rises, t.index_1[i], t.index_2[j],
                                         f"{pin}_{'r' if rises else 'f'}_{i}{j}"))
    return out


@pytest.fixture(scope="module")
def cases(tmp_path_factory) -> dict[tuple[str, float], Case]:
    """Every deck of every kit and supply whose library is there, run once, two at a time."""
    root = tmp_path_factory.mktemp("independent_liberty")
    out: dict[tuple[str, float], Case] = {}
    decks: dict[str, tuple[Path, str]] = {}
    plans = {}
    for kit in KITS:
        kit_text = ind.kit_liberty_text(kit)
        hv = ind.header_values(kit_text)
        kit_cell = ind.read_written(Path(f"{kit} kit Liberty"), full(kit), kit_text)
        t = kit_cell.tables[("A", "cell_rise")]
        cap_slew, cap_load = min(t.index_1), sorted(t.index_2)[len(t.index_2) // 2]
        for v in SUPPLIES:
            case = out[(kit, v)] = Case(kit, v)
            path = library_path(kit, v)
            if not path.is_file():
                case.missing = ind.missing_library(path)
                continue
            try:
                case.written = w = ind.read_written(path, full(kit))
            except AssertionError as e:         # no such cell, a garbled table: this case fails
                case.missing = str(e)
                continue
            tag = f"{kit}_{v:.2f}".replace(".", "v")
            for name, point in POINTS.items():
                inst = _delay_instances(w, point)
                tstop = ind.T_EDGE + max(ind.ramp_full(x.slew, hv, x.input_rises)
                                         for x in inst) + MARGIN
                decks[f"{tag}_{name}"] = (root / f"{tag}_{name}", ind.delay_deck(
                    kit, CELL, v, hv, inst, STEP, tstop))
                plans[f"{tag}_{name}"] = (case, hv, inst, name)
            cinst = [ind.CapInstance(p, r, f"{p}_{'r' if r else 'f'}") for p in PINS
                     for r in (True, False)]
            decks[f"{tag}_cap"] = (root / f"{tag}_cap",
                                   ind.cap_deck(kit, CELL, v, hv, cap_slew, cap_load, cinst))
            plans[f"{tag}_cap"] = (case, hv, cinst, None)
    folders = ind.run_decks(decks, WORKERS)
    for key, (case, hv, inst, name) in plans.items():
        if name is not None:
            res = ind.delay_results(folders[key], case.supply, hv, inst)
            for x in inst:
                d, tr = res[x.label]
                edge = "rise" if x.output_rises else "fall"
                for kind, value in ((f"cell_{edge}", d), (f"{edge}_transition", tr)):
                    case.timing[(x.pin, kind, name)] = value
                    case.points[(x.pin, kind, name)] = (x.slew, x.load)
        else:
            res = ind.cap_results(folders[key], case.supply, inst)
            for x in inst:
                case.caps[(x.pin, "rise" if x.input_rises else "fall")] = res[x.label]
    return out


def _case(cases, kit: str, supply: float) -> Case:
    c = cases[(kit, supply)]
    assert not c.missing, c.missing
    return c


def _point_text(c: Case, pin: str, kind: str, name: str) -> str:
    i, j = POINTS[name]
    slew, load = c.points[(pin, kind, name)]
    return f"point {name} (index_1[{i}] = {slew:g} ns, index_2[{j}] = {load:g} pF)"


def _report_and_judge(c: Case, name: str, rows: list[str], bad: list[str]) -> None:
    """Keep the entry-by-entry comparison under build/reports/, then fail naming every miss."""
    write_report(name, "\n".join(rows))
    assert not bad, f"{c.written.path}:\n" + "\n".join(bad)


# --- the written header and axes, from which the decks take their points ----------------------
@pytest.mark.parametrize("kit, supply", CASES)
def test_written_header_and_axes_are_the_kits(kit, supply, cases):
    c = _case(cases, kit, supply)
    kit_text = ind.kit_liberty_text(kit)
    hv_kit = ind.header_values(kit_text)
    hv_written = ind.header_values(c.written.path.read_text())
    bad = [f"{n}: written {hv_written[n]}, kit {hv_kit[n]}" for n in ind.HEADER_NAMES
           if n != "nom_voltage" and hv_written[n] != hv_kit[n]]
    if abs(hv_written["nom_voltage"] - supply) > 1e-9:
        bad.append(f"nom_voltage: written {hv_written['nom_voltage']}, supply {supply}")
    kit_cell = ind.read_written(Path(f"{kit} kit Liberty"), full(kit), kit_text)
    for pin in PINS:
        for kind in ind.TIMING_KINDS:
            w = c.written.tables.get((pin, kind))
            k = kit_cell.tables[(pin, kind)]
            if w is None:
                bad.append(f"related_pin {pin} {kind}: no table")
            elif w.index_1 != k.index_1 or w.index_2 != k.index_2:
                bad.append(f"related_pin {pin} {kind}: axes differ from the kit's")
        if set(c.written.caps.get(pin, {})) != set(ind.CAP_KINDS):
            bad.append(f"pin {pin}: capacitances {sorted(c.written.caps.get(pin, {}))}")
    assert not bad, f"{c.written.path}: " + "; ".join(bad)


# --- the comparisons --------------------------------------------------------------------------
@pytest.mark.parametrize("kit, supply", CASES)
def test_written_timing_agrees_with_independent_deck(kit, supply, cases):
    c = _case(cases, kit, supply)
    assert len(c.timing) == len(PINS) * len(ind.TIMING_KINDS) * len(POINTS)
    bad = []
    rows = [f"{c.name}: written timing against the independent deck (tolerance "
            f"{ind.TIMING_ABS_NS * 1e3:.2f} ps)",
            f"  {'related_pin':<11} {'kind':<16} {'point':<6} {'written ps':>11} "
            f"{'deck ps':>11} {'diff ps':>8}"]
    for (pin, kind, name), ref in sorted(c.timing.items()):
        table = c.written.tables.get((pin, kind))
        assert table is not None, f"{c.written.path}: no {kind} for related_pin {pin}"
        got = float(table.values[POINTS[name]])
        rows.append(f"  {pin:<11} {kind:<16} {name:<6} {got * 1e3:11.4f} {ref * 1e3:11.4f} "
                    f"{(got - ref) * 1e3:+8.4f}")
        if abs(got - ref) > ind.TIMING_ABS_NS:
            bad.append(f"{c.name}, related_pin {pin}, {kind} at {_point_text(c, pin, kind, name)}"
                       f": written {got * 1e3:.4f} ps disagrees with the independent deck "
                       f"{ref * 1e3:.4f} ps ({(got - ref) * 1e3:+.4f} ps; tolerance "
                       f"{ind.TIMING_ABS_NS * 1e3:.2f} ps)")
    _report_and_judge(c, f"independent_liberty_timing_{kit}_{supply:.2f}", rows, bad)


@pytest.mark.parametrize("kit, supply", CASES)
def test_written_capacitance_agrees_with_independent_deck(kit, supply, cases):
    c = _case(cases, kit, supply)
    bad = []
    rows = [f"{c.name}: written pin capacitance against the independent deck (tolerance "
            f"{ind.CAP_REL * 100:.2f} % outside the range of admissible windows)",
            f"  {'pin':<4} {'kind':<17} {'written fF':>11} {'settled fF':>11} {'range fF':>19} "
            f"{'from settled':>12}"]
    for pin in PINS:
        for kind in ind.CAP_KINDS:
            got = c.written.caps.get(pin, {}).get(kind)
            assert got is not None, f"{c.written.path}: pin {pin} has no {kind}"
            ref = ind.cap_reference(c.caps, pin, kind)
            rows.append(f"  {pin:<4} {kind:<17} {got * 1e3:11.5f} {ref[0] * 1e3:11.5f} "
                        f"{ref[1] * 1e3:9.5f}..{ref[2] * 1e3:8.5f} "
                        f"{(got - ref[0]) / ref[0] * 100:+11.3f} %")
            if not ind.cap_accepts(ref, got):
                bad.append(f"{c.name}, pin {pin}, {kind} at the point of the capacitance runs: "
                           f"written {got * 1e3:.5f} fF disagrees with the independent deck: "
                           f"settled {ref[0] * 1e3:.5f} fF, {ref[1] * 1e3:.5f} to "
                           f"{ref[2] * 1e3:.5f} fF over the admissible windows "
                           f"({(got - ref[0]) / ref[0] * 100:+.3f} % from settled; tolerance "
                           f"{ind.CAP_REL * 100:.2f} % outside the range)")
    _report_and_judge(c, f"independent_liberty_capacitance_{kit}_{supply:.2f}", rows, bad)


# --- what the tolerances catch, on the independent numbers ------------------------------------
@pytest.mark.parametrize("kit, supply", CASES)
def test_the_tolerances_catch_swaps(kit, supply, cases):
    c = _case(cases, kit, supply)
    t = c.timing
    missed = []
    for pin in PINS:
        for kind in ind.TIMING_KINDS:
            swaps = {"factor 2": lambda n: 2 * t[(pin, kind, n)],
                     f"{EDGE_SWAP[kind]} for {kind}": lambda n: t[(pin, EDGE_SWAP[kind], n)],
                     f"{KIND_SWAP[kind]} for {kind}": lambda n: t[(pin, KIND_SWAP[kind], n)]}
            for q in PINS:
                if q != pin:
                    swaps[f"related_pin {q} for {pin}"] = lambda n, q=q: t[(q, kind, n)]
            for what, swapped in swaps.items():
                if not any(abs(swapped(n) - t[(pin, kind, n)]) > ind.TIMING_ABS_NS
                           for n in POINTS):
                    missed.append(f"{kind}, related_pin {pin}: {what}")
    text, widest = ind.cap_range_widths(c.caps)
    write_report(f"independent_liberty_cap_ranges_{kit}_{supply:.2f}", f"{c.name}\n" + text)
    assert widest < 1.5, f"{c.name}: an acceptance spans a ratio {widest:.4f}"
    missed += ind.cap_swaps_missed(c.caps, PINS, FLOATING_FALL)
    assert not missed, f"{c.name}: the tolerances miss:\n" + "\n".join(missed)


# --- a removed or garbled library fails, named ------------------------------------------------
def test_a_missing_or_garbled_library_fails(tmp_path):
    written = library_path("hd", 1.80)
    missing = tmp_path / written.name
    with pytest.raises(AssertionError, match=f"{missing}: the library that nadro char writes is missing"):
        ind.read_written(missing, full("hd"))
    text = written.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:text.index("cell_rise")] + text[text.index("cell_rise"):][:400])
    with pytest.raises(AssertionError, match="unbalanced braces|missing"):
        ind.read_written(cut, full("hd"))
    other = tmp_path / "other.lib"
    other.write_text(text.replace(full("hd"), "sky130_fd_sc_hd__nand3_2"))
    with pytest.raises(AssertionError, match=f"no cell {full('hd')}"):
        ind.read_written(other, full("hd"))
