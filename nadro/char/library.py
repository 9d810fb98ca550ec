"""Supply libraries written from the kit header and nadro's measured tables (specification,
sections 4 and 5).

A supply library is:

* the kit library's header (everything but its cells), made a supply library's header by
  :func:`nadro.liberty.edit.retarget_supply`: library name (``sky130_fd_sc_hd__tt_025C_1v76``),
  operating_conditions, default_operating_conditions, nom_voltage and the power nets of
  voltage_map at the step's voltage;
* each characterised cell under the kit's own name, keeping its non-table content (area,
  cell_footprint, pg_pin groups, pin direction, function, three_state, related_power_pin,
  max_transition, max_capacitance ...), with every timing table (cell_rise, cell_fall,
  rise_transition, fall_transition) replaced by nadro's measured values on the same axes
  (index_1 and index_2 written out);
* left out because nadro does not measure them, so that no kit table is copied:
  ``internal_power`` and ``leakage_power`` groups, ``cell_leakage_power``, and any other table
  group inside a timing group;
* a timing group that missed the kit agreement per timing group and is left out alone (a
  three_state_disable group, section 9: ``left_out``) is not written;
* the transitions of a three_state_disable arc (not measured: a released output makes no driven
  edge) as one scalar :data:`DISABLE_TRANSITION` (0), which Liberty readers need;
* pin capacitance (``capacitance``, ``rise_capacitance``, ``fall_capacitance``): written from
  the ``caps`` argument, ``{cell: {pin: (rise, fall)}}`` in capacitive_load_unit, which
  nadro.char.capacitance provides; without it these three attributes are left out.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass, field

import numpy as np

from ..errors import NadroError
from ..liberty import edit
from ..liberty.model import Attribute, Group, Value
from ..liberty.tables import TIMING_TABLES, Table
from ..supply import corner_at, library_name
from .arcs import DISABLE_TYPES, Arc, GroupId

CAP_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
DROPPED_GROUPS = ("internal_power", "leakage_power")
DROPPED_ATTRIBUTES = ("cell_leakage_power",)


@dataclass
class ArcTables:
    """nadro's measured tables of one arc: kind -> values (shape of the arc's own axes), the
    values written; and kind -> side-input state -> that state's own table (one state for most
    arcs; several where the written entry is the greatest over them, section 6)."""
    arc: Arc
    values: dict[str, np.ndarray]
    states: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)


# The transition written for a three_state_disable arc (time_unit): zero, the transition of an
# output that goes to high impedance and makes no driven edge.  A convention of nadro's for an
# entry that has nothing to measure, not a measured value and not read from the kit.
DISABLE_TRANSITION = 0.0


def disable_transition(kind: str) -> Group:
    """``rise_transition ("scalar") { values ("0.0000000000"); }`` (or fall_transition)."""
    return Table(kind, "scalar", np.array([]), None, np.array(DISABLE_TRANSITION)).to_group()


def _fmt(x: float) -> str:
    return f"{x:.10f}"


def _cell(kit_cell: Group, arcs: list[ArcTables], caps: dict[str, tuple[float, float]] | None,
          where: str, left_out: set | frozenset = frozenset()) -> Group:
    cell = copy.deepcopy(kit_cell)
    cell.items = [it for it in cell.items
                  if not (isinstance(it, Group) and it.type in DROPPED_GROUPS)
                  and not (isinstance(it, Attribute) and it.name in DROPPED_ATTRIBUTES)]
    by_pos = {(a.arc.pin, a.arc.position): a for a in arcs}
    used = set()
    for pin in cell.groups("pin"):
        pin.items = [it for it in pin.items
                     if not (isinstance(it, Group) and it.type in DROPPED_GROUPS)
                     and not (isinstance(it, Attribute) and it.name in CAP_ATTRIBUTES)]
        if caps is not None and pin.attr("direction") in ("input", "inout"):
            if pin.name not in caps:
                raise NadroError(f"{where}: no capacitance for pin {pin.name}")
            rise, fall = caps[pin.name]
            pin.items.append(Attribute("capacitance", Value(_fmt((rise + fall) / 2))))
            pin.items.append(Attribute("rise_capacitance", Value(_fmt(rise))))
            pin.items.append(Attribute("fall_capacitance", Value(_fmt(fall))))
        dropped = []
        for pos, timing in enumerate(pin.groups("timing")):
            key = (pin.name, pos)
            if GroupId.of_timing(pin.name, timing) in left_out:
                # missed the kit agreement per timing group and left out alone (section 9)
                dropped.append(timing)
                used.add(key)
                continue
            if key not in by_pos:
                raise NadroError(f"{where}: pin {pin.name} timing #{pos} "
                                 f"(related_pin {timing.attr('related_pin')}) has no measured "
                                 "tables; no kit table is copied")
            measured = by_pos[key]
            used.add(key)
            new_items = []
            for it in timing.items:
                if isinstance(it, Group):
                    if it.type in TIMING_TABLES:
                        if (it.type not in measured.values and it.type.endswith("_transition")
                                and measured.arc.timing_type in DISABLE_TYPES):
                            # a three_state_disable arc's transition is not measured: a released
                            # output has no driven edge (nadro.char.tables).  Liberty readers
                            # want one (OpenSTA warns "missing rise_transition"): written as
                            # DISABLE_TRANSITION, one scalar, whatever the kit's table holds
                            new_items.append(disable_transition(it.type))
                            continue
                        if it.type not in measured.values:
                            raise NadroError(f"{where}: {measured.arc.label()}: {it.type} was "
                                             "not measured")
                        spec = measured.arc.table(it.type)
                        vals = np.asarray(measured.values[it.type], dtype=float)
                        shape = (len(spec.index_1), len(spec.index_2 or ()))
                        if vals.shape != shape:
                            raise NadroError(f"{where}: {measured.arc.label()}: {it.type} has "
                                             f"shape {vals.shape}, the axes {shape}")
                        t = Table(it.type, spec.template, np.array(spec.index_1),
                                  np.array(spec.index_2), vals)
                        new_items.append(t.to_group())
                    # any other group inside timing is a kit table nadro does not measure
                    continue
                new_items.append(it)
            timing.items = new_items
        if dropped:
            pin.items = [it for it in pin.items if not any(it is d for d in dropped)]
    found = {GroupId.of_timing(p.name, t) for p in kit_cell.groups("pin") for t in p.groups("timing")}
    unknown = set(left_out) - found
    if unknown:
        raise NadroError(f"{where}: timing groups to leave out that the cell does not have: "
                         + "; ".join(sorted(g.label() for g in unknown)))
    extra = set(by_pos) - used
    if extra:
        raise NadroError(f"{where}: measured arcs not in the kit cell: {sorted(extra)}")
    return cell


def supply_library(kit_lib: Group, kit_library_prefix: str, corner: str, supply: float,
                   cells: dict[str, list[ArcTables]],
                   caps: dict[str, dict[str, tuple[float, float]]] | None = None,
                   left_out: dict[str, set] | None = None) -> Group:
    """The supply library of ``supply`` V: the kit header retargeted, and each cell of
    ``cells`` (full kit names, in that order) with nadro's tables.  ``caps`` maps cell -> pin
    -> (rise_capacitance, fall_capacitance); without it the pin capacitances are left out.
    ``left_out`` maps a cell to the timing groups (:class:`nadro.char.arcs.GroupId`) that
    are not written (a three_state_disable group that missed the kit agreement, section 9)."""
    name = library_name(kit_library_prefix, corner, supply)
    lib = Group(kit_lib.type, copy.deepcopy(kit_lib.args), copy.deepcopy(edit.header(kit_lib)),
                kit_lib.line, kit_lib.source)
    edit.retarget_supply(lib, supply, name, corner_at(corner, supply))
    for cell_name, arcs in cells.items():
        kit_cell = kit_lib.cell(cell_name)
        cell_caps = None
        if caps is not None:
            if cell_name not in caps:
                raise NadroError(f"library {name}: no pin capacitances for {cell_name}")
            cell_caps = caps[cell_name]
        lib.items.append(_cell(kit_cell, arcs, cell_caps, f"library {name}, cell {cell_name}",
                               (left_out or {}).get(cell_name, frozenset())))
    return lib
