"""Pin capacitance from charge: ``nadro cap`` (specification, sections 2, 6 and 9).

What is measured
    For each input pin of a cell, at each supply V: the charge Q that the ideal input source
    delivers over a linear edge from rail to rail and until the cell settles, and Q / V.
    ``rise`` (rise_capacitance) comes from the rising input, ``fall`` (fall_capacitance) from the
    falling input, ``capacitance`` is their mean.  Values are in the kit's capacitive_load_unit.

Output switching and output held
    With the output switching, the side inputs take every state under which the pin's edge
    switches the output of the pin's first combinational arc in the kit Liberty: every
    assignment of the other inputs under which the output function's Boolean difference with
    respect to the pin is 1 and the output is driven (:func:`switching_states`; in pin order, 0
    before 1).  Where there are several (a21oi_2 B1: A1 A2 = 00, 01, 10; mux2i_1 A0, A1 and S;
    xor2_1 A and B; every pin of o22ai_1), each is run, and rise_capacitance and
    fall_capacitance are each the greatest over them (section 6); the results name the state
    each came from (``rise_state``, ``fall_state``) and keep every state's values (``by_state``).
    With the output held, the side inputs are chosen so that no output can move whatever the pin
    does: among the side-input assignments under which every output function gives the same
    value for both values of the pin, the one that differs from the first switching state in the
    fewest pins (ties: pins in Liberty order, 0 before 1).  For nand3 pin A (switching with B=1
    C=1) that is B=0 C=1, which holds Y at 1.  The Miller part is switching (the greatest over
    the states) minus held, per edge (``miller_rise``, ``miller_fall``) and for the mean
    (``miller``).  A pin for which no such assignment exists (an inverter or buffer input, every
    pin of xor2_1, einvp_1's A) reports ``held: "cannot hold"`` and no Miller number.

Three-state enable pins
    A pin with no combinational arc but a three_state_enable arc (einvp_1 TE) switches in every
    state of the other inputs under which its edge enables the output (einvp_1: A=0, so that Z
    rises when enabled, and A=1, Z falls), each state run and the greatest taken as above: on the
    enabling edge the output starts at high impedance held at the opposite rail (``.ic``, as the
    delay runs of section 6) and is driven to its value; on the other edge it is released and
    keeps its level.  Every edge of such a pin drives or releases the output, so it cannot hold
    it: no Miller part, and the table says so.

Input slew and output load of the capacitance runs (one place: :func:`choose_slew` and
:func:`choose_load`)
    The input slew is the smallest value of the input-slew axis of the pin's arc table in the kit
    Liberty (0.01 ns in both kits' nand3_4), and the output load is the middle value of the arc
    table's load axis (index 3 of 7: 0.0153244 pF in hd, 0.0129837 pF in hdll).  Why: the charge
    is integrated until the cell has settled, so it is the difference between two settled states
    and depends on slew and load only through how fast the cell gets there; the smallest slew
    keeps the edge short next to the cell's own response, so the window starts settling at once,
    and a middle load makes the output swing as it does in use, neither unloaded nor at the far
    end of the table.  How far another slew or load moves the charge is measured in
    docs/capacitance.md (with the command that repeats it).  The ramp's time between the slew
    thresholds is the slew times slew_derate_from_library (section 6), thresholds from the kit
    header.

Integration and settling
    ngspice integrates the source current (``meas tran q integ i(vin)``) from the start of the
    edge t0 to the checkpoints t0 + ramp * 2^k, k = 0 .. :data:`DOUBLINGS`, in one transient.  The
    settle window is the first checkpoint at which the output is within
    :data:`OUTPUT_SETTLED_REL` (0.01 % of the supply) of its final rail, so that the whole output
    swing and its Miller charge are in, and doubling the window changes the charge by less than
    :data:`SETTLE_REL` (0.1 %); the value reported is the charge at that checkpoint.  No such
    checkpoint is an error naming the run.  Once every node has settled the charge is a
    difference of two states, so the switching rise and fall of a pin whose stack nodes are all
    driven come out equal (nand3 pin A); they differ where an edge leaves a stack node floating
    (nand3 pins B and C falling: the node between the A and B devices).  Such an edge keeps a slow
    drift after the output has settled (the node charging through a device in subthreshold, for
    microseconds) at about the rate the rule stops at, 0.1 % per doubling, so where its window
    ends varies from supply to supply, and its value lies between the charge at the output's
    settling and the fully settled charge, below the latter by a few tenths of a percent.  Each
    window is kept in the results (``settle_ns``); docs/capacitance.md gives the measured values,
    windows and that spread, with the runs that made them.

Time step
    The source's pwl has a breakpoint every ramp / :data:`EDGE_POINTS` on the edge and, after it,
    on a geometric grid of ratio :data:`GROWTH`; ngspice lands on each breakpoint, so the step is
    at most a small fraction of the time since the edge.  tests/test_cap_timestep.py halves that
    grid at 1.62 V in both kits for nand3_4 pin A (switching, both edges; held, rising) and pin B
    (switching, falling), and requires that no charge moves by 0.1 % or more there; other pins,
    supplies and cells are not run at the halved grid.

Runs
    One ngspice run per kit, cell, pin, supply, mode (switching or held) and edge; one thread per
    run; :class:`nadro.tools.ngspice.RunPool` with one run folder per worker.  A failed run is an
    error naming kit, cell, pin, edge and supply.  Finished runs are kept in the run folder of
    :func:`runs_folder` (``<-o file>.runs/done``, or build/runs/cap/done without ``-o``); run
    again, ``nadro cap`` reuses each one whose deck, included model file, spinit and ngspice
    are unchanged, and says how many it reused.

This module measures; the results document (its layout, reading and table) is
:mod:`nadro.char.capdoc`, and the cap gate of section 9 (capacitance, rise_capacitance,
fall_capacitance and the Miller part interpolated between the two steps around each unseen
supply, against nadro's own runs there) is :mod:`nadro.char.capgate`.
"""
from __future__ import annotations

import itertools
import json
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable, Iterable

from ..errors import NadroError
from ..fileio import atomic_write_text, check_output, read_cell_list
from ..kits import Kit, check_corner, get_kit, parse_kits
from ..liberty.header import Header, read_header
from ..liberty.model import Group
from ..spice import deck
from ..spice.measures import parse_points
from ..spice.models import model_file, spinit_text
from ..spice.netlist import CellNetlist, cell_netlist
from ..tools.ngspice import NgspiceRunner, RunPool, available_cores
from ..supply import SupplyGrid, check_supply_range, parse_supplies, parse_step, tag, vround
from . import function
from .arcs import ENABLE_TYPES, LOAD_VARIABLES, SLEW_VARIABLES, TableSpec, cell_arcs, input_pins
from .cellcheck import check_cell_list
from .capdoc import CANNOT_HOLD, FORMAT, QUANTITIES, format_table, supply_key
from .kitlib import kit_library

REPO = Path(__file__).resolve().parents[2]
RUNS = REPO / "build" / "runs"

# --- the one place where the slew and load of the capacitance runs are chosen ---------------
def choose_slew(slews: Iterable[float]) -> float:
    """The input slew of the capacitance runs: the smallest of the arc table's slew axis."""
    return min(slews)


def choose_load(loads: Iterable[float]) -> float:
    """The output load of the capacitance runs: the middle of the arc table's load axis
    (index len // 2 of the sorted axis: the 4th of 7)."""
    s = sorted(loads)
    return s[len(s) // 2]


T0 = 10e-12             # s: the edge starts here
EDGE_POINTS = 40        # breakpoints on the edge
GROWTH = 1.1            # ratio of the breakpoint grid after the edge
DOUBLINGS = 32          # checkpoints t0 + ramp * 2^k, k = 0 .. DOUBLINGS (a count; 2^32 ramps is
                        # some 50 ms: past the slowest leakage settling seen, 0.14 ms)
SETTLE_REL = 1e-3       # doubling the window changes the charge by less than 0.1 %
OUTPUT_SETTLED_REL = 1e-4   # the output within 0.01 % of the supply from its final rail
TMAX_DIVISIONS = 50     # ngspice's largest step, window / 50: the breakpoints set the step

SWITCHING, HELD = "switching", "held"


def _assignment_text(values: Iterable[tuple[str, int]]) -> str:
    return " ".join(f"{p}={v}" for p, v in values)


# --- which side inputs, which slew and load ---------------------------------------------------
def held_assignment(functions: dict[str, str], pin: str, inputs: list[str],
                    switching: dict[str, int], three_state: dict[str, str] | None = None,
                    where: str = "") -> dict[str, int] | None:
    """Side-input values under which no output can move when ``pin`` toggles, nearest to the
    ``switching`` values (fewest pins changed; ties in ``inputs`` order, 0 before 1), or None
    when the pin cannot hold the output.  ``functions`` maps each output to its Liberty function;
    ``three_state`` maps outputs to their high-impedance condition, which must stay off."""
    side = [p for p in inputs if p != pin]
    exprs = {o: function.parse(f, f"{where} pin {o} function") for o, f in functions.items()}
    zs = {o: function.parse(z, f"{where} pin {o} three_state")
          for o, z in (three_state or {}).items() if z}
    best: tuple[int, dict[str, int]] | None = None
    for bits in itertools.product((0, 1), repeat=len(side)):
        vals = dict(zip(side, bits))
        lo, hi = {**vals, pin: 0}, {**vals, pin: 1}
        if any(function.evaluate(e, lo) != function.evaluate(e, hi) for e in exprs.values()):
            continue
        if any(function.evaluate(z, lo) or function.evaluate(z, hi) for z in zs.values()):
            continue
        distance = sum(1 for p in side if vals[p] != switching.get(p))
        if best is None or distance < best[0]:
            best = (distance, vals)
    return None if best is None else best[1]


def _slew_load(spec: TableSpec, where: str) -> tuple[float, float]:
    """(slew, load) of the capacitance runs from one table of the pin's arc."""
    if spec.index_2 is None or spec.variable_2 is None:
        raise NadroError(f"{where}: {spec.kind} ({spec.template}) has one axis; the slew and "
                         "load of the capacitance runs come from a table of two")
    if spec.variable_1 in SLEW_VARIABLES and spec.variable_2 in LOAD_VARIABLES:
        slews, loads = spec.index_1, spec.index_2
    elif spec.variable_1 in LOAD_VARIABLES and spec.variable_2 in SLEW_VARIABLES:
        slews, loads = spec.index_2, spec.index_1
    else:
        raise NadroError(f"{where}: {spec.kind} ({spec.template}): axes {spec.variable_1}, "
                         f"{spec.variable_2} are not input slew and output load")
    return choose_slew(slews), choose_load(loads)


@dataclass
class PinSetup:
    """One input pin of one kit cell: how it is driven in both modes, and the circuit."""
    kit: Kit
    corner: str
    cell: str                       # full kit cell name
    pin: str
    output: str                     # the output pin of the sensitised arc (carries the load)
    switching: tuple[tuple[str, int], ...]
    held: tuple[tuple[str, int], ...] | None
    outputs_switching: dict[str, tuple[int, int]]   # output -> (value before, after) on a rise
    outputs_held: dict[str, int]
    slew: float                     # in time_unit
    load: float                     # in capacitive_load_unit
    header: Header
    group: Group                    # the kit Liberty cell
    netlist: CellNetlist
    models: Path
    # a three-state enable pin: (the enabling edge rises, the output's value at high impedance
    # before that edge, held by .ic); None for a pin of a combinational arc
    enable_ic: tuple[bool, int] | None = None
    # the pin's switching states (section 6): this setup is state ``state_index`` of
    # ``state_count``; held runs belong to the first only
    state_index: int = 0
    state_count: int = 1

    @property
    def base(self) -> str:
        return self.kit.base(self.cell)

    @property
    def several_states(self) -> bool:
        return self.state_count > 1


def pin_setups(kit: Kit, cell: str, corner: str) -> list[PinSetup]:
    """Every input pin of ``cell`` (base or full name) in ``kit`` at ``corner``."""
    full = cell if cell.startswith(kit.library + "__") else kit.cell(cell)
    header = read_header(kit, corner)
    lib = kit_library(kit, corner, [full])
    group = lib.cell(full)
    inputs = input_pins(group)
    outs = {p.name: p for p in group.groups("pin") if p.attr("direction") in ("output", "inout")}
    functions = {name: p.attr("function") for name, p in outs.items() if p.attr("function")}
    three = {name: p.attr("three_state") for name, p in outs.items() if p.attr("three_state")}
    if not functions:
        raise NadroError(f"kit {kit.name}, cell {full}: no output pin with a function")
    all_arcs = cell_arcs(lib, full)
    arcs = [a for a in all_arcs if a.arc_class == "combinational"]
    enables = [a for a in all_arcs if a.timing_type in ENABLE_TYPES]
    net = cell_netlist(kit, full)
    models = model_file(corner, net.devices)
    setups = []
    exprs = {o: function.parse(f) for o, f in functions.items()}
    for pin in inputs:
        where = f"kit {kit.name}, cell {full}, pin {pin}"
        arc = next((a for a in arcs if a.related_pin == pin), None)
        if arc is None:
            # A three-state enable pin (einvp_1 TE): the output enabled from high impedance held
            # at the opposite rail on the enabling edge, and released (keeping its level) on
            # the other edge.
            arc = next((a for a in enables if a.related_pin == pin), None)
            if arc is None:
                raise NadroError(f"{where}: no combinational or three_state_enable arc in the kit "
                                 "Liberty to sensitise the pin")
        states = switching_states(arc, functions[arc.pin], three.get(arc.pin), inputs, where)
        held = held_assignment(functions, pin, inputs, dict(states[0][0]), three, where)
        o_held = {} if held is None else {o: function.evaluate(e, {**held, pin: 0})
                                          for o, e in exprs.items()}
        kinds = [t.kind for t in arc.tables]
        if not kinds:
            raise NadroError(f"{where}: arc {arc.label()} has no table to take slew and load from")
        slew, load = _slew_load(arc.table("cell_rise" if "cell_rise" in kinds else kinds[0]),
                                f"{where}, arc {arc.label()}")
        for k, (side, enable_ic) in enumerate(states):
            sw = dict(side)
            o_sw = {o: (function.evaluate(e, {**sw, pin: 0}), function.evaluate(e, {**sw, pin: 1}))
                    for o, e in exprs.items()}
            setups.append(PinSetup(kit, corner, full, pin, arc.pin, side,
                                   None if held is None else tuple(held.items()), o_sw, o_held,
                                   slew, load, header, group, net, models, enable_ic,
                                   k, len(states)))
    return setups


def switching_states(arc, func: str, three_state: str | None, inputs: list[str], where: str
                     ) -> list[tuple[tuple[tuple[str, int], ...], tuple[bool, int] | None]]:
    """Every side-input state under which an edge of ``arc``'s related pin switches its output
    (section 6), in pin order, 0 before 1, each with its enable set-up (None for a
    combinational arc; for a three_state_enable arc: the enabling edge rises, and the output's
    value at high impedance before it).  A combinational arc: every assignment whose Boolean
    difference is 1 with the output driven (no ``when``, either direction).  A
    three_state_enable arc: every assignment under which the pin's edge enables the output."""
    pin = arc.related_pin
    if arc.timing_type in ENABLE_TYPES:
        out = []
        for rises in (True, False):
            for side, input_rises in function.three_state_sides(
                    func, three_state, pin, inputs, None, True, rises, where=where):
                out.append((tuple(side.items()), (input_rises, 0 if rises else 1)))
        out.sort(key=lambda s: tuple(v for _, v in s[0]))
    else:
        out = [(tuple(side.items()), None) for side in function.sensitising(
            func, pin, inputs, None, "non_unate", where=where, three_state=three_state)]
    if not out:
        raise NadroError(f"{where}: no side-input state makes the pin's edge switch output "
                         f"{arc.pin} (function {func!r})")
    return out


# --- one edge: the deck and its run ---------------------------------------------------------
def pwl_points(v_start: float, v_end: float, ramp: float, tstop: float,
               edge_points: int = EDGE_POINTS, growth: float = GROWTH) -> list[tuple[float, float]]:
    """The source's (time, voltage) points: flat until T0, the ramp in ``edge_points`` steps,
    then flat with breakpoints at t1 + (ramp / edge_points) * growth^k up to past ``tstop``."""
    if edge_points < 1 or growth <= 1.0:
        raise NadroError(f"pwl grid: edge_points {edge_points} and growth {growth} must be "
                         "at least 1 and above 1")
    pts = [(0.0, v_start), (T0, v_start)]
    for k in range(1, edge_points + 1):
        pts.append((T0 + ramp * k / edge_points, v_start + (v_end - v_start) * k / edge_points))
    t1 = T0 + ramp
    first = ramp / edge_points
    k = 0
    while True:
        t = t1 + first * growth ** k
        pts.append((t, v_end))
        if t > tstop:
            return pts
        k += 1


def _pwl_text(pts: list[tuple[float, float]], per_line: int = 4) -> str:
    words = [f"{t:.10g} {v:.10g}" for t, v in pts]
    lines = [" ".join(words[i:i + per_line]) for i in range(0, len(words), per_line)]
    return "\n+ ".join(lines)


def settle_index(charges: list[float], output_settled: list[bool],
                 rel: float = SETTLE_REL) -> int | None:
    """The first checkpoint k whose output has settled and at which doubling the window
    (checkpoint k + 1) changes the charge by less than ``rel``; None when there is none."""
    if len(charges) != len(output_settled):
        raise NadroError("settle_index: charges and output flags differ in length")
    for k in range(len(charges) - 1):
        q, q2 = charges[k], charges[k + 1]
        if output_settled[k] and q != 0.0 and abs(q2 - q) < rel * abs(q):
            return k
    return None


@dataclass
class EdgeResult:
    capacitance: float      # in capacitive_load_unit
    charge: float           # C delivered by the source (positive)
    settle_s: float         # the settle window after the edge's start, s
    checkpoint: int
    charges: tuple[float, ...] = ()     # C delivered at every checkpoint


@dataclass
class CapRun:
    """One ngspice run: one pin, supply, mode and edge (a :class:`nadro.tools.ngspice.Job`)."""
    setup: PinSetup
    supply: float
    mode: str               # SWITCHING or HELD
    rising: bool
    edge_points: int = EDGE_POINTS
    growth: float = GROWTH

    @property
    def edge(self) -> str:
        return "rise" if self.rising else "fall"

    @property
    def what(self) -> str:
        s = self.setup
        return (f"kit {s.kit.name}, cell {s.cell}, pin {s.pin}, input {self.edge}, output "
                f"{self.mode} ({_assignment_text(self.side)}), supply {self.supply:.4f} V, "
                f"corner {s.corner}")

    @property
    def label(self) -> str:
        s = self.setup
        state = (f" ({_assignment_text(self.side)})"
                 if s.several_states and self.mode == SWITCHING else "")
        return (f"cap {s.kit.name} {s.base} {s.pin} {self.mode}{state} in-{self.edge} "
                f"{self.supply:.4f} V")

    @property
    def name(self) -> str:
        s = self.setup
        extra = "" if (self.edge_points, self.growth) == (EDGE_POINTS, GROWTH) else \
            f"__n{self.edge_points}g{self.growth:g}"
        state = ("_" + "_".join(f"{p}{v}" for p, v in self.side)
                 if s.several_states and self.mode == SWITCHING else "")
        return (f"cap__{s.kit.name}__{s.base}__{s.pin}__{self.mode}{state}__in{self.edge}__"
                f"{tag(self.supply)}{extra}")

    @property
    def side(self) -> tuple[tuple[str, int], ...]:
        if self.mode == SWITCHING:
            return self.setup.switching
        if self.setup.held is None:
            raise NadroError(f"kit {self.setup.kit.name}, cell {self.setup.cell}, pin "
                             f"{self.setup.pin}: {CANNOT_HOLD} the output")
        return self.setup.held

    def ramp(self) -> float:
        return self.setup.header.ramp_time(self.setup.slew, self.rising)

    def output_final(self) -> int:
        s = self.setup
        if self.mode == SWITCHING:
            before, after = s.outputs_switching[s.output]
            return after if self.rising else before
        return s.outputs_held[s.output]

    def deck_text(self) -> str:
        s, h, v = self.setup, self.setup.header, self.supply
        ramp = self.ramp()
        tstop = T0 + ramp * 2 ** DOUBLINGS * 1.001
        v_start, v_end = (0.0, v) if self.rising else (v, 0.0)
        sources = deck.cell_sources(s.netlist, s.group, v, dict(self.side), s.pin, self.what)
        if s.output not in s.netlist.ports:
            raise NadroError(f"{self.what}: pin {s.output} is not a port of the netlist "
                             f"{s.netlist.source}")
        mode = ("switching" if self.mode == SWITCHING else "held") + \
            f", output {s.output} settles at {self.output_final()}"
        if s.enable_ic is not None and s.enable_ic[0] == self.rising:
            # the enabling edge: the output starts at high impedance, held at the opposite rail
            sources.append(f".ic v({s.output})={deck.number(v * s.enable_ic[1])}")
            mode += f" (enabled from high impedance at {v * s.enable_ic[1]:g} V)"
        elif s.enable_ic is not None:
            mode += " (released to high impedance, keeping its level)"
        return deck.render(
            "cap", title=self.what, t0=deck.number(T0), doublings=DOUBLINGS, mode=mode,
            models=s.models, netlist=s.netlist.text.rstrip(), temp=deck.number(h.nom_temperature),
            side=_assignment_text(self.side) or "none", sources="\n".join(sources),
            v_start=deck.number(v_start), v_end=deck.number(v_end), ramp=deck.number(ramp),
            edge_points=self.edge_points, growth=deck.number(self.growth), pin=s.pin,
            pwl=_pwl_text(pwl_points(v_start, v_end, ramp, tstop, self.edge_points, self.growth)),
            instance=f"xdut {' '.join(s.netlist.ports)} {s.netlist.name}", out_net=s.output,
            load=deck.number(s.load * h.cap_unit_f), tstep=deck.number(ramp / self.edge_points),
            tstop=deck.number(tstop), tmax=deck.number(tstop / TMAX_DIVISIONS))

    def checkpoint_ids(self) -> dict[str, str]:
        ramp = self.ramp()
        return {f"c{k}": f"window {ramp * 2 ** k * 1e9:.4g} ns after the edge's start"
                for k in range(DOUBLINGS + 1)}

    def run(self, runner: NgspiceRunner) -> EdgeResult:
        ids = self.checkpoint_ids()
        result = runner.run(self.deck_text(), self.name, self.what, ids)
        got = parse_points(result.stdout, {c: ("q", "vout") for c in ids}, self.what, ids,
                           str(result.out))
        return self.evaluate([got[c].values["q"] for c in ids],
                             [got[c].values["vout"] for c in ids], str(result.out))

    def evaluate(self, q: list[float], vout: list[float], source: str = "") -> EdgeResult:
        """Charges (ngspice's sign: negative when the source delivers charge) and output
        voltages at the checkpoints -> the settled capacitance."""
        h, v = self.setup.header, self.supply
        delivered = [-x if self.rising else x for x in q]
        final = self.output_final()
        if final:
            ok = [x >= (1 - OUTPUT_SETTLED_REL) * v for x in vout]
        else:
            ok = [x <= OUTPUT_SETTLED_REL * v for x in vout]
        k = settle_index(delivered, ok)
        if k is None:
            raise NadroError(f"{self.what}: the charge did not settle (doubling the window "
                             f"changed it by {SETTLE_REL * 100:g} % or more, or the output did "
                             f"not come within {OUTPUT_SETTLED_REL * 100:g} % of its rail) within "
                             f"{DOUBLINGS} doublings ({source})")
        if delivered[k] <= 0.0:
            raise NadroError(f"{self.what}: the source delivered {delivered[k]:.4g} C: a "
                             f"pin capacitance must be positive ({source})")
        return EdgeResult(delivered[k] / v / h.cap_unit_f, delivered[k], self.ramp() * 2 ** k, k,
                          tuple(delivered))


# --- many pins and supplies -------------------------------------------------------------------
def cap_jobs(setups: list[PinSetup], supplies: list[float], miller: bool = True) -> list[CapRun]:
    """Every run for these pins at these supplies: switching rise and fall, and with ``miller``
    held rise and fall where the pin can hold its output."""
    jobs = []
    for s in setups:
        for v in supplies:
            held = miller and s.held is not None and s.state_index == 0
            modes = [SWITCHING] + ([HELD] if held else [])
            for mode in modes:
                for rising in (True, False):
                    jobs.append(CapRun(s, vround(v), mode, rising))
    return jobs


def collect(jobs: list[CapRun], results: list[EdgeResult],
            miller: bool = True) -> dict[str, dict[str, dict[str, dict[str, dict]]]]:
    """{kit: {cell: {pin: {supply_key: entry}}}} from the runs of :func:`cap_jobs`: per pin
    and supply, rise and fall are each the greatest over the pin's switching states."""
    by: dict[tuple, EdgeResult] = {}
    setups: dict[tuple, list[PinSetup]] = {}
    for j, r in zip(jobs, results):
        key = (j.setup.kit.name, j.setup.base, j.setup.pin, supply_key(j.supply))
        state = j.setup.state_index if j.mode == SWITCHING else 0
        by[key + (j.mode, state, j.edge)] = r
        mine = setups.setdefault(key, [])
        if not any(x is j.setup for x in mine):
            mine.append(j.setup)
    out: dict[str, dict] = {}
    for key, ss in setups.items():
        kit, cell, pin, vk = key
        ss = sorted(ss, key=lambda s: s.state_index)
        if [s.state_index for s in ss] != list(range(ss[0].state_count)):
            raise NadroError(f"kit {kit}, cell {cell}, pin {pin}, supply {vk} V: runs of "
                             f"{len(ss)} of its {ss[0].state_count} switching states")
        switching = []
        for s in ss:
            try:
                switching.append((s, by[key + (SWITCHING, s.state_index, "rise")],
                                  by[key + (SWITCHING, s.state_index, "fall")]))
            except KeyError:
                raise NadroError(f"kit {kit}, cell {cell}, pin {pin}, supply {vk} V: no "
                                 f"switching run with {_assignment_text(s.switching)}") from None
        entry = entry_from(switching, by.get(key + (HELD, 0, "rise")),
                           by.get(key + (HELD, 0, "fall")), miller)
        out.setdefault(kit, {}).setdefault(cell, {}).setdefault(pin, {})[vk] = entry
    return out


def greatest(values: list[tuple[str, float]]) -> tuple[str, float]:
    """(state, value) of the greatest value; ties go to the first state given."""
    if not values:
        raise NadroError("greatest: no values")
    best = values[0]
    for v in values[1:]:
        if v[1] > best[1]:
            best = v
    return best


def entry_from(switching: list[tuple[PinSetup, EdgeResult, EdgeResult]],
               held_rise: EdgeResult | None, held_fall: EdgeResult | None,
               miller: bool = True) -> dict:
    """One JSON-able result entry of one pin at one supply: ``switching`` holds each switching
    state's setup and its rise and fall runs; rise and fall are each the greatest over them
    (section 6), with the state each came from."""
    s = switching[0][0]
    names = [_assignment_text(st.switching) or "none" for st, _, _ in switching]
    rise_state, rise_c = greatest([(n, r.capacitance) for n, (_, r, _) in zip(names, switching)])
    fall_state, fall_c = greatest([(n, f.capacitance) for n, (_, _, f) in zip(names, switching)])
    rise = dict(zip(names, (r for _, r, _ in switching)))[rise_state]
    fall = dict(zip(names, (f for _, _, f in switching)))[fall_state]
    cap = (rise_c + fall_c) / 2.0
    e: dict[str, Any] = {
        "rise": rise_c, "fall": fall_c, "capacitance": cap,
        "miller": None, "miller_rise": None, "miller_fall": None,
        "held_rise": None, "held_fall": None,
        "switching": "; ".join(names),
        "states": names, "rise_state": rise_state, "fall_state": fall_state,
        "by_state": {n: {"rise": r.capacitance, "fall": f.capacitance}
                     for n, (_, r, f) in zip(names, switching)},
        "held": CANNOT_HOLD if s.held is None else _assignment_text(s.held),
        "output": s.output, "slew": s.slew, "load": s.load,
        "settle_ns": {"rise": rise.settle_s * 1e9, "fall": fall.settle_s * 1e9},
    }
    enables = []
    for st, _, _ in switching:
        if st.enable_ic is not None:
            edge, start = ("rising", "falling") if st.enable_ic[0] else ("falling", "rising")
            enables.append(f"with {_assignment_text(st.switching) or 'no side input'} the {edge} "
                           f"edge enables {st.output} from high impedance (held at the "
                           f"{'low' if st.enable_ic[1] == 0 else 'high'} rail), the {start} "
                           "edge releases it")
    if enables:
        e["enable"] = "; ".join(enables)
    if s.held is not None and miller:
        if held_rise is None or held_fall is None:
            raise NadroError(f"kit {s.kit.name}, cell {s.cell}, pin {s.pin}: a held run is "
                             "missing")
        e.update(held_rise=held_rise.capacitance, held_fall=held_fall.capacitance,
                 miller_rise=rise.capacitance - held_rise.capacitance,
                 miller_fall=fall.capacitance - held_fall.capacitance,
                 miller=cap - (held_rise.capacitance + held_fall.capacitance) / 2.0)
        e["settle_ns"].update(held_rise=held_rise.settle_s * 1e9,
                              held_fall=held_fall.settle_s * 1e9)
    elif s.held is not None:
        e["held"] = f"{_assignment_text(s.held)} (not run)"
    return e


def runs_folder(output: str | Path | None) -> Path:
    """The run folder of ``nadro cap``: ``<output>.runs`` beside its ``-o`` file (e.g.
    build/cap/steps.json.runs), and without ``-o`` the repository's build/runs/cap, beside the
    derived model files of build/models.  It holds ``done/``, the finished runs that a later
    ``nadro cap`` reuses (:class:`nadro.tools.ngspice.RunPool`), and while it runs one
    ``cap-*`` folder of worker folders, removed when every run succeeded or the run was
    interrupted (kept when a run failed, for its deck and log)."""
    if output:
        out = Path(output)
        return out.parent / f"{out.name}.runs"
    return RUNS / "cap"


def _pool(jobs: int, root: Path | None, echo: Callable[[str], None] | None,
          runs: Path | None = None) -> tuple[RunPool, Path, bool]:
    workers = jobs if jobs and jobs > 0 else available_cores()
    made = root is None
    if root is None:
        runs = Path(runs) if runs is not None else runs_folder(None)
        try:
            runs.mkdir(parents=True, exist_ok=True)
            root = Path(tempfile.mkdtemp(prefix="cap-", dir=runs))
        except OSError as e:
            raise NadroError(f"{runs}: cannot make the run folder of nadro cap: {e}") from None
        return RunPool(root, workers, echo, done=runs / "done", spinit=spinit_text()), root, made
    return RunPool(root, workers, echo, spinit=spinit_text()), root, made


def run_jobs(jobs: list[CapRun], workers: int = 1, root: Path | None = None,
             echo: Callable[[str], None] | None = None,
             runs: Path | None = None) -> tuple[list[EdgeResult], RunPool]:
    """Run the jobs on ``workers`` ngspice workers (0: one per core) under ``root`` (its finished
    runs kept in ``root/done``), or by default in a new folder under the run folder ``runs``
    (default :func:`runs_folder`), removed when every run succeeded or was interrupted, the
    finished runs kept in ``runs/done``.  A finished run of an unchanged definition found there
    is reused, not run again; the first line says how many."""
    pool, root, made = _pool(workers, root, echo, runs)
    try:
        stored = pool.reusable(jobs)
        pool.echo(f"nadro cap: {len(jobs)} ngspice runs planned on {pool.workers} worker(s); "
                  f"reused {stored} of {len(jobs)} runs (finished before, unchanged, in "
                  f"{pool.cache.folder})")
        results = pool.map(jobs)
    except KeyboardInterrupt:
        if made:
            shutil.rmtree(root, ignore_errors=True)
        raise
    if made:
        shutil.rmtree(root, ignore_errors=True)
    return results, pool


def measure(kits: list[Kit], cells: list[str], corner: str,
            supplies: dict[str, list[float]], workers: int = 1, root: Path | None = None,
            echo: Callable[[str], None] | None = None, miller: bool = True,
            runs: Path | None = None) -> dict:
    """Measure every pin of ``cells`` in each kit at that kit's supplies; the JSON-able document
    of :func:`cap_command` (see :func:`check_doc` for its layout)."""
    check_corner(corner)
    setups: dict[str, list[PinSetup]] = {}
    jobs: list[CapRun] = []

    def pins(kit: Kit, full: list[str]) -> list[str]:
        setups[kit.name] = []
        problems = []
        for c in full:
            try:
                setups[kit.name] += pin_setups(kit, c, corner)
            except NadroError as e:
                problems.append(str(e))
        return problems

    # The cell list is checked whole before any run (section 2): every cell, arc, device and pin
    # of every kit named in one message.
    check_cell_list(kits, cells, corner, "cap", extra=pins)
    for kit in kits:
        jobs += cap_jobs(setups[kit.name], supplies[kit.name], miller)
    t0 = time.perf_counter()
    results, pool = run_jobs(jobs, workers, root, echo, runs)
    values = collect(jobs, results, miller)
    doc: dict[str, Any] = {
        "format": FORMAT, "corner": corner,
        "method": {"slew": "smallest value of the arc table's input-slew axis",
                   "load": "middle value of the arc table's load axis",
                   "settle_rel": SETTLE_REL, "output_settled_rel": OUTPUT_SETTLED_REL,
                   "doublings": DOUBLINGS,
                   "edge_points": EDGE_POINTS, "growth": GROWTH},
        # count: every run of the results; made: run now; reused: taken from the finished runs
        # of an earlier nadro cap (no ngspice time now)
        "runs": {"count": len(jobs), "made": pool.stats.runs, "reused": pool.stats.reused,
                 "workers": pool.stats.workers,
                 "wall_s": round(time.perf_counter() - t0, 2),
                 "ngspice_s": round(pool.stats.ngspice_seconds, 2)},
        "kits": {},
    }
    for kit in kits:
        h = read_header(kit, corner)
        doc["kits"][kit.name] = {
            "library": kit.library, "capacitive_load_unit": h.capacitive_load_unit,
            "cap_unit_f": h.cap_unit_f, "time_unit": h.time_unit,
            "supplies": [vround(v) for v in supplies[kit.name]],
            "cells": values.get(kit.name, {}),
        }
    return doc


def measure_kit(kit: Kit | str, cells: list[str], corner: str, supplies: list[float],
                workers: int = 1, root: Path | None = None, miller: bool = True) -> dict:
    """{cell: {pin: {supply_key: entry}}} of one kit (see :func:`entry_from`)."""
    kit = get_kit(kit) if isinstance(kit, str) else kit
    doc = measure([kit], cells, corner, {kit.name: supplies}, workers, root, miller=miller)
    return doc["kits"][kit.name]["cells"]


# --- the command ----------------------------------------------------------------------------
def cap_command(args) -> int:
    if getattr(args, "output", None):
        check_output(args.output)       # before any run: a bad -o fails first (section 2)
    kits = parse_kits(args.kit)
    cells = read_cell_list(args.cells)
    corner = check_corner(args.corner)
    supplies: dict[str, list[float]] = {}
    for kit in kits:
        if getattr(args, "supplies", None):
            supplies[kit.name] = parse_supplies(args.supplies)
            check_supply_range(supplies[kit.name], read_header(kit, corner).nom_voltage,
                               f"--supplies {args.supplies} (kit {kit.name}, corner {corner})")
        else:
            v0 = read_header(kit, corner).nom_voltage
            supplies[kit.name] = list(SupplyGrid.from_spec(
                kit, corner, v0, parse_step(args.vdd_steps or "40mV")).steps)
    doc = measure(kits, cells, corner, supplies, args.jobs or 0,
                  runs=runs_folder(getattr(args, "output", None)))
    sys.stdout.write(format_table(doc))
    r = doc["runs"]
    print(f"{r['count']} ngspice runs on {r['workers']} workers, reused {r['reused']} of "
          f"{r['count']} runs: {r['wall_s']:.1f} s wall, {r['ngspice_s']:.1f} s of ngspice")
    if getattr(args, "output", None):
        atomic_write_text(args.output, json.dumps(doc, indent=1) + "\n")
        print(args.output)
    return 0


__all__ = ["cap_command", "measure", "measure_kit", "held_assignment", "settle_index",
           "pin_setups", "cap_jobs", "collect", "run_jobs", "CapRun", "supply_key",
           "CANNOT_HOLD", "FORMAT", "QUANTITIES"]
