"""The arcs of a cell, read from the kit Liberty (specification, section 4).

Each ``timing`` group of each output pin is one arc: its related_pin, timing_type,
timing_sense and when, and each of its tables with the table's kind and its own axes
(index_1/index_2 of the table, or of its lu_table_template when the table has none).  The side
inputs that sensitise the arc come from the arc's ``when`` where it has one; otherwise from the
output pin's ``function`` by Boolean difference (:func:`nadro.char.function.sensitising`),
keeping the assignments whose direction matches timing_sense, the first in pin order with 0
before 1.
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

    def slew_load(self, a: float, b: float) -> tuple[float, float]:
        if self.variable_1 in SLEW_VARIABLES and self.variable_2 in LOAD_VARIABLES:
            return a, b
        if self.variable_1 in LOAD_VARIABLES and self.variable_2 in SLEW_VARIABLES:
            return b, a
        raise NadroError(f"{self.kind} ({self.template}): axes {self.variable_1}, "
                         f"{self.variable_2} are not input slew and output load")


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
    side: tuple[tuple[str, int], ...] = field(default=())
    output_rises_with_input: bool | None = None   # None until the side inputs are known

    @property
    def arc_class(self) -> str:
        return ARC_CLASSES.get(self.timing_type, "unknown")

    def label(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type} {self.timing_sense}{when}"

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
    """Every timing group of every output pin of ``cell_name`` as an :class:`Arc`, with its side
    inputs when ``sensitise`` (an arc that no side-input assignment sensitises is an error)."""
    cell = lib.cell(cell_name)
    tmpl = templates(lib)
    inputs = input_pins(cell)
    arcs: list[Arc] = []
    for pin in cell.groups("pin"):
        if pin.attr("direction") not in ("output", "inout"):
            continue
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
    side = options[0]
    hi = function.evaluate(function.parse(func), {**side, arc.related_pin: 1})
    return Arc(arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when,
               arc.position, arc.tables, tuple(side.items()), bool(hi))
