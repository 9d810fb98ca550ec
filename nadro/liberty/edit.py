"""Edits of a Liberty tree: subset, merge, cell suffix, library rename, attributes, supply.

Every function returns a new tree or edits the one it is given, and never writes files; the
CLI writes (atomically).
"""
from __future__ import annotations

import copy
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
    base name (nand3_4) or full name; a cell missing from the library is an error naming it."""
    by_name = {c.name: c for c in lib.cells()}
    out: dict[str, Group] = {}
    for cell in cells:
        full = full_cell_name(lib, cell)
        if full not in by_name:
            raise NadroError(f"{lib.source or lib.name}: cell {full} is not in library {lib.name}")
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


def set_attribute(group: Group, name: str, text: str) -> Group:
    """Set a simple attribute of ``group`` (quoted as it was, or by guess when new)."""
    existing = group.attr(name)
    if existing is None:
        quoted = not _is_number(text)
        group.set_attr(name, text, quoted)
    else:
        group.set_attr(name, text)
    return group


def _is_number(text: str) -> bool:
    try:
        float(text)
        return True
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
