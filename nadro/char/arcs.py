"""The arcs of a cell, read from the kit Liberty (specification, section 4).

Each ``timing`` group of each output pin is one arc: its related_pin, timing_type,
timing_sense and when, and each of its tables with the table's kind and its own axes
(index_1/index_2 of the table, or of its lu_table_template when the table has none).  The side
inputs that sensitise the arc come from the output pin's ``function`` by Boolean difference
(:func:`nadro.char.function.sensitising`), keeping the assignments that satisfy the arc's
``when`` where it has one and whose direction matches timing_sense.  With a ``when`` that is one
state (the kits' when strings name every side input); without one there may be several
(hd a21oi_2 B1->Y: A1 A2 = 00, 01 and 10): every such state is measured and each table entry is
the greatest over them (the worst case, section 6), delay and transition each on its own
(:func:`nadro.char.run.arc_tables`).  ``Arc.states`` holds them in pin order, 0 before 1.

Each arc is measured by its :class:`Stimulus` list: one input edge, the output edge it makes,
the side inputs and how the output starts (section 6).  A combinational arc has two per state,
one per input edge, with that state's side inputs.  A three-state arc has one per output edge it has a table
for, each with its own side inputs (:func:`nadro.char.function.three_state_sides`): the related
pin's edge is the one that enables the output (three_state_enable: the output starts at high
impedance, held at the opposite rail) or disables it (three_state_disable: the output is released
toward the opposite rail through :data:`nadro.char.tables.DISABLE_RESISTOR_OHM`); the side inputs
set the driven value (after the edge for enable, before it for disable) and satisfy the ``when``.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import NadroError
from ..liberty.model import Group
from ..liberty.tables import TIMING_TABLES
from . import function

# Arc classes of the specification, section 4, by timing_type.
ARC_CLASSES = {
    "combinational": "combinational",
    "combinational_rise": "combinational",
    "combinational_fall": "combinational",
    "three_state_enable": "three-state",
    "three_state_disable": "three-state",
    "three_state_enable_rise": "three-state",
    "three_state_enable_fall": "three-state",
    "three_state_disable_rise": "three-state",
    "three_state_disable_fall": "three-state",
    "rising_edge": "clock-to-output",
    "falling_edge": "clock-to-output",
    "clear": "asynchronous",
    "preset": "asynchronous",
    "setup_rising": "constraint",
    "hold_rising": "constraint",
    "recovery_rising": "constraint",
    "removal_rising": "constraint",
    "setup_falling": "constraint",
    "hold_falling": "constraint",
    "recovery_falling": "constraint",
    "removal_falling": "constraint",
    "min_pulse_width": "pulse width",
}

SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)

ENABLE_TYPES = ("three_state_enable", "three_state_enable_rise", "three_state_enable_fall")
DISABLE_TYPES = ("three_state_disable", "three_state_disable_rise", "three_state_disable_fall")

# How the output starts in a :class:`Stimulus` (section 6).
SWITCH, ENABLE, DISABLE = "switch", "enable", "disable"


@dataclass(frozen=True)
class TableSpec:
    """One table of an arc: its kind, template and axes, and which axis is slew or load."""
    kind: str
    template: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None
    variable_1: str
    variable_2: str | None

    def points(self) -> list[tuple[float, float]]:
        """(input slew, output load) of every entry, row by row (index_1 outer)."""
        if self.template == "scalar" or self.index_2 is None or self.variable_2 is None:
            raise NadroError(f"{self.kind} ({self.template}): a delay table needs two axes")
        out = []
        for a in self.index_1:
            for b in self.index_2:
                out.append(self.slew_load(a, b))
        return out

    def subset(self, positions: tuple[int, ...], where: str) -> "TableSpec":
        """This table at ``positions`` of index_1 and of index_2 only (a proof run's tables)."""
        if self.index_2 is None:
            return self
        def pick(axis: tuple[float, ...], name: str) -> tuple[float, ...]:
            try:
                picked = sorted({range(len(axis))[i] for i in positions})
            except IndexError:
                raise NadroError(f"{where}: {self.kind} ({self.template}): {name} has "
                                 f"{len(axis)} values; positions {list(positions)} are not all "
                                 "in it") from None
            return tuple(axis[i] for i in picked)
        return TableSpec(self.kind, self.template, pick(self.index_1, "index_1"),
                         pick(self.index_2, "index_2"), self.variable_1, self.variable_2)

    def slew_load(self, a: float, b: float) -> tuple[float, float]:
        if self.variable_1 in SLEW_VARIABLES and self.variable_2 in LOAD_VARIABLES:
            return a, b
        if self.variable_1 in LOAD_VARIABLES and self.variable_2 in SLEW_VARIABLES:
            return b, a
        raise NadroError(f"{self.kind} ({self.template}): axes {self.variable_1}, "
                         f"{self.variable_2} are not input slew and output load")


@dataclass(frozen=True)
class GroupId:
    """What a timing group is: the pin it sits in and its related_pin, timing_type,
    timing_sense and when.  Groups of nadro's results, of a written library and of the kit are
    matched by it."""
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None = None

    def label(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type} {self.timing_sense}{when}"

    @classmethod
    def of_timing(cls, pin: str, timing) -> "GroupId":
        """The id of a ``timing`` group (nadro.liberty.model.Group) of ``pin``, with Liberty's
        defaults (combinational, non_unate)."""
        return cls(pin, timing.attr("related_pin") or "",
                   timing.attr("timing_type", "combinational"),
                   timing.attr("timing_sense", "non_unate"), timing.attr("when"))

    @classmethod
    def of_record(cls, arc: dict) -> "GroupId":
        """The id of an arc of a raw results file (:func:`nadro.char.run.raw_record`)."""
        return cls(arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"],
                   arc.get("when"))


def state_text(side: tuple[tuple[str, int], ...]) -> str:
    """``A1=0 A2=1`` (``none`` for no side input)."""
    return " ".join(f"{p}={v}" for p, v in side) or "none"


@dataclass(frozen=True)
class Stimulus:
    """One input edge of an arc, the output edge it makes, the side inputs and the output's start:
    SWITCH (driven before and after), ENABLE (from high impedance, held at the opposite rail) or
    DISABLE (driven, then released toward the opposite rail through the disable resistor)."""
    input_rises: bool
    output_rises: bool
    side: tuple[tuple[str, int], ...]
    kind: str = SWITCH

    def side_text(self) -> str:
        return state_text(self.side)

    def label(self) -> str:
        i = "rise" if self.input_rises else "fall"
        o = "rise" if self.output_rises else "fall"
        return f"in-{i} out-{o}"


@dataclass(frozen=True)
class Arc:
    cell: str                  # full kit cell name
    pin: str                   # output pin
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None
    position: int              # index of this timing group among the pin's timing groups
    tables: tuple[TableSpec, ...]
    side: tuple[tuple[str, int], ...] = field(default=())    # the first of ``states``
    output_rises_with_input: bool | None = None   # None until the side inputs are known
    stimuli: tuple[Stimulus, ...] = ()             # () until the side inputs are known
    # every side-input state that sensitises a combinational arc (one with a when; possibly
    # several without), each measured; () until the side inputs are known
    states: tuple[tuple[tuple[str, int], ...], ...] = ()

    @property
    def arc_class(self) -> str:
        return ARC_CLASSES.get(self.timing_type, "unknown")

    def label(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type} {self.timing_sense}{when}"

    def group_id(self) -> GroupId:
        """What this timing group is."""
        return GroupId(self.pin, self.related_pin, self.timing_type, self.timing_sense,
                       self.when)

    def key(self) -> str:
        """A name safe for files: A_Y_0 (related, pin, position)."""
        return f"{self.related_pin}_{self.pin}_{self.position}"

    def table(self, kind: str) -> TableSpec:
        for t in self.tables:
            if t.kind == kind:
                return t
        raise NadroError(f"{self.cell} arc {self.label()}: no {kind} table")


def _axis(group: Group, name: str) -> tuple[float, ...] | None:
    c = group.complex(name)
    if c is None:
        return None
    if len(c.values) != 1:
        raise NadroError(f"{group.where()}: {name} has {len(c.values)} strings, expected 1")
    return tuple(c.values[0].numbers())


def templates(lib: Group) -> dict[str, Group]:
    return {g.name: g for g in lib.groups("lu_table_template")}


def table_spec(table: Group, tmpl: dict[str, Group]) -> TableSpec:
    name = table.name
    if name == "scalar":
        # Liberty's built-in template of a one-value table.
        return TableSpec(table.type, name, (), None, "", None)
    t = tmpl.get(name)
    if t is None:
        raise NadroError(f"{table.where()}: no lu_table_template {name!r} in the library")
    i1 = _axis(table, "index_1") or _axis(t, "index_1")
    i2 = _axis(table, "index_2") or _axis(t, "index_2")
    if i1 is None:
        raise NadroError(f"{table.where()}: no index_1 in the table or template {name}")
    v1, v2 = t.attr("variable_1"), t.attr("variable_2")
    if v1 is None:
        raise NadroError(f"{t.where()}: no variable_1")
    if (i2 is None) != (v2 is None):
        raise NadroError(f"{table.where()}: index_2 and variable_2 of template {name} disagree")
    return TableSpec(table.type, name, i1, i2, v1, v2)


def input_pins(cell: Group) -> list[str]:
    return [p.name for p in cell.groups("pin") if p.attr("direction") == "input"]


def cell_arcs(lib: Group, cell_name: str, sensitise: bool = True) -> list[Arc]:
    """Every timing group of every pin of ``cell_name`` as an :class:`Arc`, with its side inputs
    when ``sensitise`` (an arc that no side-input assignment sensitises is an error)."""
    cell = lib.cell(cell_name)
    tmpl = templates(lib)
    inputs = input_pins(cell)
    arcs: list[Arc] = []
    for pin in cell.groups("pin"):
        # timing groups of output pins (delay arcs) and of input pins (constraints and
        # min_pulse_width of sequential cells, which are not sensitised here)
        for pos, timing in enumerate(pin.groups("timing")):
            where = f"{cell.name} pin {pin.name} timing #{pos} ({timing.where()})"
            related = timing.attr("related_pin")
            if related is None:
                raise NadroError(f"{where}: no related_pin")
            ttype = timing.attr("timing_type", "combinational")
            sense = timing.attr("timing_sense", "non_unate")
            when = timing.attr("when")
            specs = tuple(table_spec(g, tmpl) for g in timing.groups() if g.type in TIMING_TABLES)
            arc = Arc(cell.name, pin.name, related, ttype, sense, when, pos, specs)
            if sensitise and arc.arc_class == "combinational":
                arc = sensitised(arc, pin.attr("function"), inputs, where,
                                 pin.attr("three_state"))
            elif sensitise and arc.arc_class == "three-state":
                arc = three_state_sensitised(arc, pin.attr("function"), pin.attr("three_state"),
                                             inputs, where)
            arcs.append(arc)
    return arcs


def sensitised(arc: Arc, func: str | None, inputs: list[str], where: str,
               three_state: str | None = None) -> Arc:
    """``arc`` with its side inputs and output direction filled in."""
    if func is None:
        raise NadroError(f"{where}: output pin has no function")
    options = function.sensitising(func, arc.related_pin, inputs, arc.when, arc.timing_sense,
                                   where=f"{where}: function {func!r}", three_state=three_state)
    if not options:
        raise NadroError(f"{where}: no side-input values sensitise {arc.label()} "
                         f"(function {func!r})")
    expr = function.parse(func)
    states = tuple(tuple(side.items()) for side in options)
    stimuli = []
    for side in options:
        hi = bool(function.evaluate(expr, {**side, arc.related_pin: 1}))
        items = tuple(side.items())
        stimuli += [Stimulus(True, hi, items, SWITCH), Stimulus(False, not hi, items, SWITCH)]
    first_hi = stimuli[0].output_rises
    return Arc(arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when,
               arc.position, arc.tables, states[0], first_hi, tuple(stimuli), states)


def three_state_sensitised(arc: Arc, func: str | None, three_state: str | None,
                           inputs: list[str], where: str) -> Arc:
    """A three-state ``arc`` with one :class:`Stimulus` per output edge it has a table for."""
    if func is None or three_state is None:
        raise NadroError(f"{where}: a {arc.timing_type} arc needs the output pin's function and "
                         f"three_state (function {func!r}, three_state {three_state!r})")
    enable = arc.timing_type in ENABLE_TYPES
    kinds = {t.kind for t in arc.tables}
    stimuli = []
    for out_rise, kind in ((True, "cell_rise"), (False, "cell_fall")):
        if kind not in kinds:
            continue
        found = function.three_state_sides(func, three_state, arc.related_pin, inputs, arc.when,
                                           enable, out_rise, where=f"{where}: {arc.label()}")
        if not found:
            raise NadroError(f"{where}: no side-input values make {arc.label()} "
                             f"{'enable' if enable else 'disable'} the output for its {kind} "
                             f"(function {func!r}, three_state {three_state!r})")
        # every state that does it is measured; the written entry is the greatest (section 6)
        for side, input_rises in found:
            want = "positive_unate" if input_rises else "negative_unate"
            if arc.timing_sense != want:
                raise NadroError(f"{where}: {arc.label()}: the related pin's "
                                 f"{('rise' if input_rises else 'fall')} is what "
                                 f"{'enables' if enable else 'disables'} the output "
                                 f"(three_state {three_state!r}), but timing_sense is "
                                 f"{arc.timing_sense}")
            stimuli.append(Stimulus(input_rises, out_rise, tuple(side.items()),
                                    ENABLE if enable else DISABLE))
    if not stimuli:
        raise NadroError(f"{where}: {arc.label()} has neither a cell_rise nor a cell_fall table")
    states = tuple(dict.fromkeys(s.side for s in stimuli))
    return Arc(arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when,
               arc.position, arc.tables, (), None, tuple(stimuli), states)
