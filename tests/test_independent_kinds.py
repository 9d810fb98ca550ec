"""The new kinds of arc in the written Liberty against independent decks (specification, sections
4 and 6): a when-split arc, a non-unate arc, the worst case over side-input states of an arc
without when, and the three-state arcs.

What is compared
    The libraries that ``nadro char`` wrote (``build/vdd/``: hd and hdll, tt, at 1.80 V and
    1.62 V; a missing library, cell or timing group fails, named) are read by
    tests/independent_decks.py (brace and pattern matching on the Liberty text) and compared with
    decks written out in full there (:func:`independent_decks.cell_delay_deck`): the kit's full
    model library (sky130.lib.spice, section tt), the hd subckt cut from the kit netlist, the hdll
    subckt converted from the kit CDL, linear ramps, one fixed-step transient per deck, the
    waveforms written by ``wrdata`` and measured with numpy.  Thresholds and slew derate come
    from each kit Liberty's header; the cells' function, three_state and when strings from the
    kit Liberty, evaluated by the test tree's own evaluator
    (:func:`independent_decks.logic_value`).  Nothing of nadro is imported.

    * when-split (hdll a21oi_2, every timing group of B1->Y: when (!A1&!A2), (!A1&A2) and
      (A1&!A2)): the side inputs of each group are the one assignment of A1 and A2 that its when
      string makes true, found here by evaluating the string; each input edge gives the output
      edge that the function (!((A1&A2) | B1)) makes.  The first of them, A1=0 and A2=0, is
      what the Boolean difference alone gives first: the group (!A1&A2) measured with it (its
      pull-up then has two PMOS in parallel instead of one) is the "when ignored" bug
      (tests/planted/when_ignored_first_sensitising_assignment.patch).
    * worst case over states (hd a21oi_2 B1->Y, no when: A1 A2 = 00, 01 and 10 sensitise it;
      hd mux2i_1 A0->Y, no when: A1 = 0 and 1): every state that moves the output in the
      direction of timing_sense is run, and the reference of each entry is the greatest over
      them, delay and transition each on its own (section 6).  The report lists each state's
      value under the entry.
    * non-unate (xor2_1 A->X in both kits, its positive_unate and its negative_unate groups):
      cell_rise, cell_fall and both transitions of each, i.e. X rising made by A rising with
      B=0 and by A falling with B=1, and so on.  hdll's groups carry when (!B) and (B); hd's
      have none: B there is the value under which X moves with (positive_unate) or against
      (negative_unate) A, found by evaluating the function.
    * three-state (einvp_1, function (!A), three_state (TE')): hd's three_state_enable and
      three_state_disable groups (cell_rise and cell_fall each, the enable's transitions too),
      hdll's three_state_enable_rise/_fall and three_state_disable_rise/_fall (one edge each).
      Enable: TE makes the edge that ends the high impedance (it rises), A the value that drives
      Z to the edge's final rail (cell_rise: A=0), Z held at the opposite rail by ``.ic``
      during the operating point and released in the transient; delay and transition as for a
      combinational arc.  Disable: TE's edge into high impedance (it falls), A the value that
      drives Z to the rail the edge leaves (cell_rise, 0 -> Z: A=1); Z carries no load
      capacitor, only 100 kOhm to the rail it moves toward (the value that the written
      libraries' report.txt states: ``test_the_disable_resistor_is_the_reports``); the driven
      level is Z at time 0 (the operating point) and the delay ends when Z has moved 10 % of
      the supply from it (section 6).  No transition.  The written value at both points (load
      index 0 and 1) is compared with the one run of its input transition, and every written
      disable table must be one value per input transition across its load axis.

    Groups left out: a cell or timing group that the written libraries' report names as left
    out of them (section 9) is compared as its raw results hold it (build/vdd/raw/*.json, read
    with the json module), so that what nadro measured is compared whether it was written or
    not; everything else is read from the written library, and a group missing from it that
    the report does not name fails.

    Supplies: every arc above at 1.80 V; at 1.62 V einvp_1's arcs and hd mux2i_1's worst case
    (its .ic level, the rail of its resistor and its 10 % move are what follow the supply under
    test; the when and non-unate logic does not, and nand3_4's combinational arcs are compared
    at 1.62 V by tests/test_independent_liberty.py).  Points: (index_1[6], index_2[0]) and
    (index_1[3], index_2[1]) of each written table (the positions test_independent_liberty
    uses).  One deck per kit and point, holding the instances of both supplies (each on a
    supply node of its own; why one deck: docs/measurements.md, 'one deck per kit and point'):
    hd 26 instances, hdll 18; four ngspice runs, two at a time.

Tolerance
    0.25 ps (tests/independent_decks.py: TIMING_ABS_NS), the fixed step 0.2 ps of
    tests/test_independent_liberty.py, and reltol 1e-5 (independent_decks.CELL_DELAY_OPTIONS).
    (why this step and this reltol: docs/measurements.md, 'step and reltol of the kinds decks')

What the tolerance catches (``test_the_tolerance_catches_the_bugs``, on the independent numbers
alone, each by more than four times the tolerance)
    * at both points, every entry: a factor of 2; a swapped edge (cell_rise for cell_fall and
      rise_transition for fall_transition of the same arc; for hdll's one-edge three-state
      groups, the other group of the same kind: enable_rise for enable_fall); and on each
      einvp_1 delay, enable and disable swapped (the disable group's value of the same edge);
    * a wrong side input: each a21oi_2 B1->Y when group, and each xor2_1 timing_sense group,
      measured with another group's side inputs moves at least one of its entries (the largest
      move is in the report, with its entry and point);
    * the least for the greatest: each group measured in several states (hd a21oi_2 B1->Y, hd
      mux2i_1 A0->Y) written with the least over its states moves at least one of its entries
      (tests/planted/worst_case_least_for_greatest.patch plants it in nadro).

Cost: four ngspice runs, two at a time (the wall time of each is in the reports
build/reports/independent_kinds_<kit>_<supply>.txt).
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

import independent_decks as ind
from conftest import BUILD, write_report

LIBS = BUILD / "vdd"
KITS = ("hd", "hdll")
SUPPLIES = (1.80, 1.62)
CASES = [pytest.param(k, v, id=f"{k}-{v:.2f}") for k in KITS for v in SUPPLIES]
POINTS = {"corner": (6, 0), "inner": (3, 1)}    # (index_1 position, index_2 position)
STEP = 0.2e-12          # s: the decks' fixed step
MARGIN = 0.3e-9         # s: the decks run this long after the slowest ramp's end
WORKERS = 2

# hdll: a21oi_2's B1->Y groups are split by when; hd: one B1->Y group without when, which three
# states of A1 and A2 sensitise (worst case, section 6)
WHEN_CELL, WHEN_PIN = "a21oi_2", "B1"
XOR_CELL, XOR_PIN = "xor2_1", "A"
MUX_CELL, MUX_PIN = "mux2i_1", "A0"        # hd: no when, two states of A1 (worst case)
TRI_CELL = "einvp_1"
CELLS = {"hd": (WHEN_CELL, MUX_CELL, XOR_CELL, TRI_CELL), "hdll": (WHEN_CELL, XOR_CELL, TRI_CELL)}
MEASURED = {WHEN_CELL: WHEN_PIN, XOR_CELL: XOR_PIN, MUX_CELL: MUX_PIN}
# At 1.62 V the three-state cell (module docstring: the cost; and its .ic level, disable
# resistor rail and 10 % move are the quantities that follow the supply under test) and hd's
# mux2i_1 (a worst case over states at a second supply)
LOW_SUPPLY_CELLS = {"hd": (MUX_CELL, TRI_CELL), "hdll": (TRI_CELL,)}
REPORT = LIBS / "report.txt"


def cells_at(kit: str, supply: float) -> tuple[str, ...]:
    return CELLS[kit] if supply == SUPPLIES[0] else tuple(
        c for c in CELLS[kit] if c in LOW_SUPPLY_CELLS[kit])


ENABLE_TYPES = ("three_state_enable", "three_state_enable_rise", "three_state_enable_fall")
DISABLE_TYPES = ("three_state_disable", "three_state_disable_rise", "three_state_disable_fall")
DELAY = {True: "cell_rise", False: "cell_fall"}
TRANSITION = {True: "rise_transition", False: "fall_transition"}


def library_path(kit: str, supply: float) -> Path:
    return LIBS / (f"sky130_fd_sc_{kit}__tt_025C_" + f"{supply:.2f}".replace(".", "v") + ".lib")


def full(kit: str, cell: str) -> str:
    return f"sky130_fd_sc_{kit}__{cell}"


# --- the stimuli, from the kit's strings --------------------------------------------------------
@dataclass(frozen=True)
class Entry:
    """One compared entry: a cell, one of its timing groups (by its name), a table kind."""
    cell: str
    group: str
    kind: str


@dataclass
class Plan:
    """What one timing group is measured with: a :class:`independent_decks.Drive` per output
    edge that the group has tables of and per side-input state that sensitises it (without
    slew, load and label: set per point).  Where several states make one output edge, each entry
    of the reference is the greatest over them (section 6)."""
    cell: str
    group: ind.TimingGroup
    drives: list[dict] = field(default_factory=list)     # keyword arguments of Drive


def side_pins(kit_groups: ind.WrittenGroups, related: str, output: str) -> list[str]:
    return [p for p, a in kit_groups.pins.items()
            if a.get("direction") == "input" and p != related and p != output]


def assignments(pins: list[str]):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def combinational_plan(cell: str, kit_groups: ind.WrittenGroups, g: ind.TimingGroup) -> Plan:
    """Side inputs from the group's when (the one assignment that makes it true), or, without a
    when, every assignment under which the output follows (positive_unate) or opposes
    (negative_unate) the related pin; the output edge of each input edge from the function."""
    func = kit_groups.pins[g.pin]["function"]
    side = side_pins(kit_groups, g.related_pin, g.pin)
    moving = []
    for a in assignments(side):
        if g.when is not None and not ind.logic_value(g.when, a):
            continue
        lo, hi = (ind.logic_value(func, {**a, g.related_pin: v}) for v in (0, 1))
        if lo == hi:
            continue
        if g.when is None and (hi == 1) != (g.timing_sense == "positive_unate"):
            continue
        moving.append((a, hi))
    if g.when is not None:
        assert len(moving) == 1, f"{cell} {g.name()}: {len(moving)} side assignments satisfy " \
                                 f"the when and move the output: {moving}"
    assert moving, f"{cell} {g.name()}: no side assignment moves the output"
    plan = Plan(cell, g)
    for a, hi in moving:
        for rises in (True, False):
            out_rises = bool(hi) == rises
            plan.drives.append(dict(cell=cell, pin=g.related_pin, input_rises=rises,
                                    output=g.pin, output_rises=out_rises,
                                    side=tuple(sorted(a.items())), start=ind.SWITCH))
    return plan


def three_state_plan(cell: str, kit_groups: ind.WrittenGroups, g: ind.TimingGroup) -> Plan:
    """Per output edge the group has a delay table of: the related pin's edge that ends the high
    impedance (enable) or starts it (disable), and the side inputs that satisfy the when and
    make the driven value the edge's final value (enable) or its first (disable)."""
    attrs = kit_groups.pins[g.pin]
    func, tri = attrs["function"], attrs["three_state"]
    enable = g.timing_type in ENABLE_TYPES
    assert enable or g.timing_type in DISABLE_TYPES, g.timing_type
    plan = Plan(cell, g)
    for out_rises in (True, False):
        if DELAY[out_rises] not in g.tables:
            continue
        found = []
        for a in assignments(side_pins(kit_groups, g.related_pin, g.pin)):
            if g.when is not None and not ind.logic_value(g.when, a):
                continue
            z = {v: ind.logic_value(tri, {**a, g.related_pin: v}) for v in (0, 1)}
            if z[0] == z[1]:
                continue
            drive = 0 if z[1] else 1           # the related pin's value that drives the output
            driven = ind.logic_value(func, {**a, g.related_pin: drive})
            if driven != (out_rises if enable else not out_rises):
                continue
            found.append((a, drive == 1 if enable else drive == 0))
        assert len(found) == 1, f"{cell} {g.name()} {DELAY[out_rises]}: {found}"
        a, input_rises = found[0]
        plan.drives.append(dict(cell=cell, pin=g.related_pin, input_rises=input_rises,
                                output=g.pin, output_rises=out_rises,
                                side=tuple(sorted(a.items())),
                                start=ind.ENABLE if enable else ind.DISABLE))
    return plan


def plans_of(kit: str, cells: tuple[str, ...]) -> list[Plan]:
    """The measured timing groups of ``cells`` in the kit, from its own Liberty."""
    text = ind.kit_liberty_text(kit)
    out = []
    for cell in cells:
        kg = ind.read_groups(Path(f"{kit} kit Liberty"), full(kit, cell), text)
        for g in kg.groups:
            if cell == WHEN_CELL and g.related_pin == WHEN_PIN:
                assert bool(g.when) == (kit == "hdll"), \
                    f"{kit} {cell} {g.name()}: expected {'a' if kit == 'hdll' else 'no'} when"
                out.append(combinational_plan(cell, kg, g))
            elif cell in (XOR_CELL, MUX_CELL) and g.related_pin == MEASURED[cell]:
                out.append(combinational_plan(cell, kg, g))
            elif cell == TRI_CELL and g.timing_type != "combinational":
                out.append(three_state_plan(cell, kg, g))
    return out


# --- the runs -----------------------------------------------------------------------------------
@dataclass
class Case:
    kit: str
    supply: float
    missing: str = ""
    written: dict[str, ind.WrittenGroups] = field(default_factory=dict)    # cell -> groups
    # (cell, group name) -> kind -> table: the written library's, or for a cell or group that
    # the report names as left out, the raw results' (source says which)
    tables: dict[tuple[str, str], dict[str, ind.Table]] = field(default_factory=dict)
    source: dict[tuple[str, str], str] = field(default_factory=dict)
    # (entry, point name) -> ns (the greatest over the group's states), and the (slew ns,
    # load pF) of the point; (entry, point name) -> state -> ns
    ref: dict[tuple[Entry, str], float] = field(default_factory=dict)
    by_state: dict[tuple[Entry, str], dict[tuple, float]] = field(default_factory=dict)
    points: dict[tuple[Entry, str], tuple[float, float]] = field(default_factory=dict)
    plans: list[Plan] = field(default_factory=list)
    deck_seconds: dict[str, float] = field(default_factory=dict)     # deck -> ngspice s

    @property
    def name(self) -> str:
        return f"kit {self.kit}, supply {self.supply:.2f} V"

    def table(self, e: Entry) -> ind.Table | None:
        return self.tables.get((e.cell, e.group), {}).get(e.kind)


def raw_path(kit: str, supply: float) -> Path:
    return LIBS / "raw" / (library_path(kit, supply).stem + ".json")


def _group_tables(case: Case, cell: str, g: ind.TimingGroup, left_cells: set[str],
                  left_groups: set[tuple[str, str]]) -> tuple[dict[str, ind.Table], str]:
    """The tables of ``g`` as nadro char wrote them; for a cell or group that the report names
    as left out (section 9), as its raw results hold them."""
    path = library_path(case.kit, case.supply)
    if cell in left_cells or (cell, g.name()) in left_groups:
        assert cell not in case.written or not [w for w in case.written[cell].groups
                                                if w.name() == g.name()], \
            f"{path}: cell {full(case.kit, cell)}, {g.name()} is written although the report names it left out"
        return (ind.raw_tables(raw_path(case.kit, case.supply), full(case.kit, cell), g.name()),
                "raw results (left out, named in report.txt)")
    assert cell in case.written, f"{path}: no cell {full(case.kit, cell)} and the report does not name it left out"
    same = [w for w in case.written[cell].groups if w.name() == g.name()]
    assert len(same) == 1, (f"{path}: cell {full(case.kit, cell)} has {len(same)} timing groups "
                            f"{g.name()} (the kit has one; the report names it not left out)")
    return same[0].tables, "written library"


def build_cases(root: Path, step: float = STEP, kits=KITS, supplies=SUPPLIES,
                points=POINTS) -> dict[tuple[str, float], Case]:
    """Every instance of every kit and supply whose library is there: one deck per kit and
    point, holding the instances of every supply (each on a supply node of its own: the model
    library is read once per deck), WORKERS decks at a time."""
    out: dict[tuple[str, float], Case] = {}
    decks: dict[str, tuple[Path, str]] = {}
    runs: dict[str, tuple[dict, list]] = {}
    for kit in kits:
        hv = ind.header_values(ind.kit_liberty_text(kit))
        # per point: [(case, plan, drive)]
        members: dict[str, list[tuple[Case, Plan, ind.Drive]]] = {n: [] for n in points}
        for v in supplies:
            plans = plans_of(kit, cells_at(kit, v))
            case = out[(kit, v)] = Case(kit, v, plans=plans)
            path = library_path(kit, v)
            if not path.is_file():
                case.missing = ind.missing_library(path)
                continue
            try:
                text = path.read_text()
                left_cells, left_groups = ind.left_out_by_report(REPORT, kit)
                for cell in cells_at(kit, v):
                    if cell not in left_cells:
                        case.written[cell] = ind.read_groups(path, full(kit, cell), text)
                for p in plans:
                    key = (p.cell, p.group.name())
                    case.tables[key], case.source[key] = _group_tables(
                        case, p.cell, p.group, left_cells, left_groups)
            except AssertionError as e:          # no such cell or group, a garbled table
                case.missing = str(e)
                continue
            mine = {n: [] for n in points}
            for n, p in enumerate(plans):
                tabs = case.tables[(p.cell, p.group.name())]
                for d in p.drives:
                    t = tabs.get(DELAY[d["output_rises"]])
                    if t is None:
                        case.missing = (f"{path}: cell {full(kit, p.cell)}, {p.group.name()}: "
                                        f"no {DELAY[d['output_rises']]}")
                        break
                    state = "".join(f"{q}{x}" for q, x in d["side"])
                    for name, (i, j) in points.items():
                        label = (f"{p.cell}_{n}_{state}_{'r' if d['input_rises'] else 'f'}"
                                 f"{'r' if d['output_rises'] else 'f'}_"
                                 + f"{v:.2f}".replace(".", "v"))
                        # a disable instance has no load capacitor (section 6)
                        load = 0.0 if d["start"] == ind.DISABLE else t.index_2[j]
                        mine[name].append((case, p, ind.Drive(
                            slew=t.index_1[i], load=load, supply=v, label=label, **d)))
            if not case.missing:
                for name in points:
                    members[name] += mine[name]
        for name, mem in members.items():
            if not mem:
                continue
            inst = [x for _, _, x in mem]
            tstop = ind.T_EDGE + max(ind.ramp_full(x.slew, hv, x.input_rises)
                                     for x in inst) + MARGIN
            key = f"{kit}_{name}"
            decks[key] = (root / key, ind.cell_delay_deck(kit, hv, inst, step, tstop))
            runs[key] = (hv, mem)
    # the slow-ramp decks first (they take longest), hdll's (more instances) before hd's
    order = sorted(decks, key=lambda k: ("_corner" not in k, not k.startswith("hdll")))
    folders = ind.run_decks({k: decks[k] for k in order}, WORKERS)
    for key, folder in folders.items():
        hv, mem = runs[key]
        name = key.split("_", 1)[1]
        seconds = float((folder / "ngspice_seconds.txt").read_text())
        res = ind.cell_delay_results(folder, hv, [x for _, _, x in mem])
        for case, p, x in mem:
            case.deck_seconds[key] = seconds
            d, tr = res[x.label]
            i, j = points[name]
            t = case.tables[(p.cell, p.group.name())][DELAY[x.output_rises]]
            at = (x.slew, t.index_2[j])
            for kind, value in ((DELAY[x.output_rises], d), (TRANSITION[x.output_rises], tr)):
                if math.isnan(value):
                    continue
                e = Entry(p.cell, p.group.name(), kind)
                case.by_state.setdefault((e, name), {})[x.side] = value
                # the greatest over the states that make this output edge (section 6)
                case.ref[(e, name)] = max(case.by_state[(e, name)].values())
                case.points[(e, name)] = at
    return out


@pytest.fixture(scope="module")
def cases(tmp_path_factory) -> dict[tuple[str, float], Case]:
    return build_cases(tmp_path_factory.mktemp("independent_kinds"))


def _case(cases, kit: str, supply: float) -> Case:
    c = cases[(kit, supply)]
    assert not c.missing, c.missing
    return c


# --- the comparisons ----------------------------------------------------------------------------
@pytest.mark.parametrize("kit, supply", CASES)
def test_written_tables_agree_with_independent_decks(kit, supply, cases):
    c = _case(cases, kit, supply)
    path = library_path(kit, supply)
    rows = [f"{c.name}: {path.name} against the independent decks (tolerance "
            f"{ind.TIMING_ABS_NS * 1e3:.2f} ps); ngspice wall time of the decks that hold "
            "its instances (with those of the other supply): "
            + ", ".join(f"{n} {t:.1f} s" for n, t in c.deck_seconds.items()),
            f"  {'cell':<8} {'timing group':<52} {'kind':<16} {'point':<6} {'written ps':>11} "
            f"{'deck ps':>11} {'diff ps':>8}  (deck: the greatest over the states; per state "
            "below it where there are several)"]
    rows += [f"  tables of {cell} {group}: {src}" for (cell, group), src in sorted(c.source.items())
             if not src.startswith("written")]
    bad = []
    for (e, name), ref in sorted(c.ref.items(), key=lambda kv: (kv[0][0].cell, kv[0][0].group,
                                                                 kv[0][0].kind, kv[0][1])):
        t = c.table(e)
        i, j = POINTS[name]
        if t is None:
            bad.append(f"{c.name}, cell {full(kit, e.cell)}, {e.group}: no {e.kind} table")
            continue
        got = float(t.values[i, j])
        rows.append(f"  {e.cell:<8} {e.group:<52} {e.kind:<16} {name:<6} {got * 1e3:11.4f} "
                    f"{ref * 1e3:11.4f} {(got - ref) * 1e3:+8.4f}")
        states = c.by_state[(e, name)]
        if len(states) > 1:
            rows += [f"  {'':<8} {'  state ' + ' '.join(f'{q}={x}' for q, x in st):<52} "
                     f"{'':<16} {'':<6} {'':>11} {val * 1e3:11.4f}" for st, val in states.items()]
        if abs(got - ref) > ind.TIMING_ABS_NS:
            slew, load = c.points[(e, name)]
            bad.append(f"{c.name}, cell {full(kit, e.cell)}, {e.group}, {e.kind} at point {name} "
                       f"(index_1[{i}] = {slew:g} ns, index_2[{j}] = {load:g} pF): written "
                       f"{got * 1e3:.4f} ps disagrees with the independent deck "
                       f"{ref * 1e3:.4f} ps ({(got - ref) * 1e3:+.4f} ps; tolerance "
                       f"{ind.TIMING_ABS_NS * 1e3:.2f} ps)")
    # every entry this module measures must be there (a group without one is named above): one
    # per group and output edge at each point, whatever the number of states
    want = len({(p.cell, p.group.name(), d["output_rises"]) for p in c.plans
                for d in p.drives}) * len(POINTS)
    assert len([k for k in c.ref if k[0].kind.startswith("cell_")]) == want
    several = {(p.cell, p.group.name()) for p in c.plans
               if any(len({d["side"] for d in p.drives if d["output_rises"] == o}) > 1
                      for o in (True, False))}
    if kit == "hd":
        # the worst cases of section 6 are among what is compared: a21oi_2 B1 (three states)
        # at 1.80 V, mux2i_1 A0 (two) at both supplies
        assert {cell for cell, _ in several} == set(cells_at(kit, supply)) & {WHEN_CELL, MUX_CELL}
    write_report(f"independent_kinds_{kit}_{supply:.2f}", "\n".join(rows))
    assert not bad, f"{path}:\n" + "\n".join(bad)


@pytest.mark.parametrize("kit, supply", CASES)
def test_written_groups_are_the_kits(kit, supply, cases):
    """Every timing group of the kit's cell is written once, with the kit's related_pin,
    timing_type, timing_sense and when, but the groups that the report names as left out
    (section 9); a disable group carries no transition table, and its delay is one value per
    input transition, the same at every load (section 6: measured without a load capacitor)."""
    c = _case(cases, kit, supply)
    text = ind.kit_liberty_text(kit)
    left_cells, left_groups = ind.left_out_by_report(REPORT, kit)
    bad = []
    for cell in cells_at(kit, supply):
        if cell in left_cells:
            assert cell not in c.written
            continue
        kg = ind.read_groups(Path(f"{kit} kit Liberty"), full(kit, cell), text)
        got = [g.name() for g in c.written[cell].groups]
        want = [g.name() for g in kg.groups if (cell, g.name()) not in left_groups]
        if sorted(got) != sorted(want):
            bad.append(f"cell {full(kit, cell)}: timing groups {got}, the kit's but those left "
                       f"out {want}")
        for g in c.written[cell].groups:
            if g.timing_type in DISABLE_TYPES and set(g.tables) - {"cell_rise", "cell_fall"}:
                bad.append(f"cell {full(kit, cell)}, {g.name()}: a transition table is written "
                           f"for a disable arc ({sorted(g.tables)})")
            if g.timing_type in DISABLE_TYPES:
                for kind, t in g.tables.items():
                    spread = np.ptp(t.values, axis=1)
                    if len(t.index_2) < 2 or spread.max() != 0.0:
                        bad.append(f"cell {full(kit, cell)}, {g.name()}, {kind}: not one value "
                                   f"per input transition across the load axis {t.index_2} "
                                   f"(spread {spread.max():g} ns)")
    assert not bad, f"{library_path(kit, supply)}: " + "; ".join(bad)


def test_the_disable_resistor_is_the_reports():
    """The written libraries' report names the resistor of the disable runs: the decks use it."""
    report = LIBS / "report.txt"
    assert report.is_file(), f"{report}: the report of nadro char is missing"
    m = re.search(r"three_state_disable.*?\(([0-9.eE+]+) ohm\) to\s+the opposite rail",
                  report.read_text(), re.S)
    assert m, f"{report}: no three_state_disable resistor stated"
    assert float(m.group(1)) == ind.DISABLE_RESISTOR_OHM, \
        f"{report}: the disable resistor is {m.group(1)} ohm, the decks use " \
        f"{ind.DISABLE_RESISTOR_OHM:g} ohm"


# --- what the tolerance catches, on the independent numbers -------------------------------------
EDGE_SWAP = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
CAUGHT = 4 * ind.TIMING_ABS_NS      # "far more than the tolerance": four times it


def entry_bugs(c: Case, e: Entry) -> dict[str, Entry | None]:
    """What a bug would write in ``e``'s place, entry by entry (None: twice e's own value)."""
    groups = {p.group.name(): p.group for p in c.plans if p.cell == e.cell}
    g = groups[e.group]
    measured = {k[0] for k in c.ref}
    out: dict[str, Entry | None] = {"factor 2": None}
    same = Entry(e.cell, e.group, EDGE_SWAP[e.kind])
    if same in measured:
        out["swapped edge"] = same
    for other in groups.values():
        if other is g or other.related_pin != g.related_pin or e.cell != TRI_CELL:
            continue
        enable = g.timing_type in ENABLE_TYPES
        if (other.timing_type in ENABLE_TYPES) == enable:
            # hdll's one-edge groups: the swapped edge is the other group of the same kind
            o = Entry(e.cell, other.name(), EDGE_SWAP[e.kind])
            if o in measured and "swapped edge" not in out:
                out["swapped edge"] = o
        elif Entry(e.cell, other.name(), e.kind) in measured:
            out["enable and disable swapped"] = Entry(e.cell, other.name(), e.kind)
    return out


def side_bugs(c: Case) -> dict[tuple[str, str, str], list[Entry]]:
    """(cell, group, other group) -> the entries of ``group``: the group measured with the side
    inputs of ``other`` (another when of the same related pin, or xor's other timing_sense) would
    write ``other``'s values into every one of them."""
    out = {}
    for p in c.plans:
        if p.cell not in (WHEN_CELL, XOR_CELL):
            continue
        for q in c.plans:
            if q.cell == p.cell and q is not p and q.group.related_pin == p.group.related_pin:
                out[(p.cell, p.group.name(), q.group.name())] = sorted(
                    {k[0] for k in c.ref if k[0].cell == p.cell and k[0].group == p.group.name()},
                    key=lambda x: x.kind)
    return out


@pytest.mark.parametrize("kit, supply", CASES)
def test_the_tolerance_catches_the_bugs(kit, supply, cases):
    """On the independent values alone: every entry moves by more than four times the tolerance,
    at both points, under a factor of 2, a swapped edge and (einvp_1's delays) enable and disable
    swapped; every when group (and each xor2_1 timing_sense group) measured with another group's
    side inputs moves at least one of its entries by more than that."""
    c = _case(cases, kit, supply)
    missed = []
    rows = [f"{c.name}: what a bug would change (independent values, ps; smallest over both "
            f"points; caught above {CAUGHT * 1e3:.2f} ps)"]
    for e in sorted({k[0] for k in c.ref}, key=lambda x: (x.cell, x.group, x.kind)):
        bugs = entry_bugs(c, e)
        want = {"factor 2", "swapped edge"} | (
            {"enable and disable swapped"} if e.cell == TRI_CELL and e.kind.startswith("cell_")
            else set())
        if want - set(bugs):
            missed.append(f"{e.cell} {e.group} {e.kind}: no value for {sorted(want - set(bugs))}")
        for what, other in bugs.items():
            dist = min(abs((2 * c.ref[(e, n)] if other is None else c.ref[(other, n)])
                           - c.ref[(e, n)]) for n in POINTS)
            rows.append(f"  {e.cell:<8} {e.group:<52} {e.kind:<16} {what:<27} {dist * 1e3:9.3f}")
            if dist <= CAUGHT:
                missed.append(f"{e.cell} {e.group} {e.kind}: {what} moves it by only "
                              f"{dist * 1e3:.3f} ps at one point")
    rows.append(f"{c.name}: the least over the states written in place of the greatest "
                "(largest move over the group's entries and both points, ps)")
    for p in c.plans:
        moves = [(max(st.values()) - min(st.values()), e.kind, n)
                 for (e, n), st in c.by_state.items()
                 if (e.cell, e.group) == (p.cell, p.group.name()) and len(st) > 1]
        if not moves:
            continue
        big = max(moves)
        rows.append(f"  {p.cell:<8} {p.group.name():<52} least for greatest: "
                    f"{big[0] * 1e3:.3f} ({big[1]}, {big[2]})")
        if big[0] <= CAUGHT:
            missed.append(f"{p.cell} {p.group.name()}: the least over its states moves no entry "
                          f"by more than {big[0] * 1e3:.3f} ps")
    sides = side_bugs(c)
    if not sides and {WHEN_CELL, XOR_CELL} & set(cells_at(kit, supply)):
        missed.append("no wrong-side-input case")
    rows.append(f"{c.name}: a group measured with another group's side inputs (largest move "
                "over its entries and both points, ps; and the entry and point of it)")
    for (cell, group, other), entries in sides.items():
        moves = [(abs(c.ref[(Entry(cell, other, e.kind), n)] - c.ref[(e, n)]), e.kind, n)
                 for e in entries for n in POINTS]
        big = max(moves)
        rows.append(f"  {cell:<8} {group:<52} with the side inputs of {other}: "
                    f"{big[0] * 1e3:.3f} ({big[1]}, {big[2]})")
        if big[0] <= CAUGHT:
            missed.append(f"{cell} {group} measured with the side inputs of {other}: moves no "
                          f"entry by more than {big[0] * 1e3:.3f} ps")
    write_report(f"independent_kinds_power_{kit}_{supply:.2f}", "\n".join(rows))
    assert not missed, f"{c.name}: the tolerance would miss:\n" + "\n".join(missed)
