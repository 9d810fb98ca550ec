"""Edits of a Liberty tree: subset, merge, cell suffix, library rename, attributes, supply.

Every function returns a new tree or edits the one it is given, and never writes files; the
CLI writes (atomically).
"""
from __future__ import annotations

import copy
import math
import re

from ..errors import NadroError
from .model import Group, Value

# Supply nets whose voltage_map follows the supply under test; the others (grounds) stay.
POWER_NETS = ("VPWR", "VPB", "KAPWR", "LOWLVPWR", "VPWRIN")


def header(lib: Group) -> list:
    """Everything of the library except its cells (order kept)."""
    return [it for it in lib.items if not (isinstance(it, Group) and it.type == "cell")]


def library_prefix(lib: Group) -> str:
    """sky130_fd_sc_hd__tt_025C_1v80 -> sky130_fd_sc_hd (the kit's cell prefix)."""
    name = lib.name
    if "__" not in name:
        raise NadroError(f"{lib.where()}: library name {name!r} has no kit prefix (kit__corner)")
    return name.split("__", 1)[0]


def full_cell_name(lib: Group, cell: str) -> str:
    prefix = library_prefix(lib) + "__"
    return cell if cell.startswith(prefix) else prefix + cell


def subset(lib: Group, cells: list[str]) -> dict[str, Group]:
    """One library per listed cell, each with the full library header.  Cells may be given by
    base name (nand3_4) or full name; cells missing from the library are one error naming every
    one of them."""
    by_name = {c.name: c for c in lib.cells()}
    missing = [full_cell_name(lib, c) for c in cells if full_cell_name(lib, c) not in by_name]
    if missing:
        raise NadroError(f"{lib.source or lib.name}: {len(missing)} of the {len(cells)} listed "
                         f"cell(s) not in library {lib.name}: {', '.join(missing)}")
    out: dict[str, Group] = {}
    for cell in cells:
        full = full_cell_name(lib, cell)
        one = Group(lib.type, copy.deepcopy(lib.args), copy.deepcopy(header(lib)), lib.line,
                    lib.source)
        one.items.append(copy.deepcopy(by_name[full]))
        out[full] = one
    return out


def merge(libs: list[Group]) -> Group:
    """Merge one-cell (or few-cell) libraries that share one header into one library."""
    if not libs:
        raise NadroError("merge: no libraries given")
    first = libs[0]
    merged = Group(first.type, copy.deepcopy(first.args), copy.deepcopy(header(first)))
    seen: dict[str, str] = {}
    for lib in libs:
        if lib.args != first.args or header(lib) != header(first):
            raise NadroError(f"{lib.source or lib.name}: its library header differs from that of "
                             f"{first.source or first.name}; only libraries of one header merge")
        for cell in lib.cells():
            if cell.name in seen:
                raise NadroError(f"{lib.source}: cell {cell.name} is also in {seen[cell.name]}")
            seen[cell.name] = lib.source or lib.name
            merged.items.append(copy.deepcopy(cell))
    return merged


def suffix_cells(lib: Group, suffix: str) -> Group:
    """Append ``suffix`` to every cell name (e.g. ``_1v76``); edits ``lib`` in place."""
    if not re.fullmatch(r"[A-Za-z0-9_]+", suffix):
        raise NadroError(f"cell suffix {suffix!r}: letters, digits and '_' only")
    for cell in lib.cells():
        cell.args[0] = Value(cell.args[0].text + suffix, cell.args[0].quoted)
    return lib


def rename_cell(lib: Group, old: str, new: str) -> Group:
    cell = lib.cell(old)
    cell.args[0] = Value(new, cell.args[0].quoted)
    return lib


def rename_library(lib: Group, name: str) -> Group:
    lib.args = [Value(name, True)]
    return lib


# Simple attributes of a library header whose value is a number (Liberty's library group).
NUMERIC_ATTRIBUTES = frozenset({
    "nom_voltage", "nom_temperature", "nom_process", "slew_derate_from_library",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "default_cell_leakage_power",
    "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_output_pin_cap", "default_leakage_power_density", "default_max_transition",
    "default_max_capacitance", "default_max_fanout", "default_wire_load_area",
    "default_wire_load_capacitance", "default_wire_load_resistance"})
# Characters that end or open a Liberty statement: a value holding one would not parse back.
_PUNCTUATION = re.compile(r'[;{}"\\\n\r]')


def set_attribute(group: Group, name: str, text: str) -> Group:
    """Set a simple attribute of ``group`` (quoted as it was, or by guess when new).  A name that
    is not a Liberty identifier, a value holding Liberty punctuation (; { } " \\ or a line
    break), and a value that is not a number for a numeric attribute (:data:`NUMERIC_ATTRIBUTES`,
    or one whose present value is an unquoted number) are errors naming them."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise NadroError(f"--set {name}={text}: {name!r} is not a Liberty attribute name")
    if _PUNCTUATION.search(text) or not text.strip():
        raise NadroError(f"--set {name}={text!r}: the value is empty or holds Liberty punctuation "
                         "(; { } \" \\ or a line break), which would end the statement")
    existing = group.attr(name)
    numeric = name in NUMERIC_ATTRIBUTES or (
        existing is not None and _is_number(existing) and not _quoted(group, name))
    if numeric and not _is_number(text):
        raise NadroError(f"--set {name}={text}: {name} takes a number, not {text!r}")
    if existing is None:
        quoted = not _is_number(text)
        group.set_attr(name, text, quoted)
    else:
        group.set_attr(name, text)
    return group


def _quoted(group: Group, name: str) -> bool:
    from .model import Attribute
    for it in group.items:
        if isinstance(it, Attribute) and it.name == name:
            return it.value.quoted
    return False


def _is_number(text: str) -> bool:
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def _fmt(v: float) -> str:
    return f"{v:.10f}"


def retarget_supply(lib: Group, v: float, library_name: str, corner_name: str) -> Group:
    """Make ``lib``'s header that of a supply library: library name, operating_conditions
    (name and voltage), default_operating_conditions, nom_voltage and the power nets of
    voltage_map carry the step's voltage ``v`` (specification, section 5).  In place."""
    rename_library(lib, library_name)
    oc = [g for g in lib.groups("operating_conditions")]
    if len(oc) != 1:
        raise NadroError(f"{lib.where()}: expected one operating_conditions group, found {len(oc)}")
    oc[0].args = [Value(corner_name, True)]
    oc[0].set_attr("voltage", _fmt(v))
    lib.set_attr("default_operating_conditions", corner_name, True)
    lib.set_attr("nom_voltage", _fmt(v))
    found = False
    for c in lib.complexes("voltage_map"):
        if c.values and c.values[0].text in POWER_NETS:
            c.values[1] = Value(_fmt(v), False)
            found = True
    if not found:
        raise NadroError(f"{lib.where()}: no voltage_map for a power net ({', '.join(POWER_NETS)})")
    return lib
