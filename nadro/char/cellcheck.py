"""The whole-list check of ``nadro char`` and ``nadro cap`` before any ngspice run (section 2).

A list of cells is checked whole against what is built: every problem of every cell in every kit
is named in one message, before the first run:

- a full cell name of the other kit (``sky130_fd_sc_hd__nand3_4`` given to an hdll run);
- a cell that the kit's Liberty for the corner does not hold;
- a timing group whose arc class nadro does not characterise yet (:data:`BUILT_CLASSES`);
- a device of the cell's netlist that the derived model file cannot carry
  (:func:`nadro.spice.models.modelled_devices`).

``nadro cap`` adds, for the cells that pass, the pins it cannot sensitise
(:func:`nadro.char.capacitance.pin_setups`, checked by its caller).
"""
from __future__ import annotations

import re

from ..errors import NadroError
from ..fileio import read_text
from ..kits import KITS, Kit
from ..spice.models import modelled_devices
from ..spice.netlist import cell_netlist
from .arcs import cell_arcs
from .kitlib import kit_library

# The arc classes (section 4) that nadro char and nadro cap measure today.
BUILT_CLASSES = ("combinational", "three-state")


def kit_of_name(cell: str) -> Kit | None:
    """The kit whose prefix a full cell name carries (hdll before hd), or None for a base name."""
    for kit in sorted(KITS.values(), key=lambda k: -len(k.library)):
        if cell.startswith(kit.library + "__"):
            return kit
    return None


def full_name(kit: Kit, cell: str) -> str:
    """``nand3_4`` -> ``sky130_fd_sc_hd__nand3_4`` in kit hd; a full name of ``kit`` as given;
    a full name of another kit is an error that says so."""
    other = kit_of_name(cell)
    if other is None:
        return kit.cell(cell)
    if other.name != kit.name:
        raise NadroError(f"kit {kit.name}: cell {cell} is a cell of kit {other.name}, not of kit "
                         f"{kit.name} (list base names such as {other.base(cell)} to run a cell "
                         "in every kit)")
    return cell


def missing_cells(kit: Kit, corner: str, cells: list[str]) -> list[str]:
    """The full names of ``cells`` that the kit's Liberty for ``corner`` does not define."""
    path = kit.liberty(corner)
    if not path.is_file():
        raise NadroError(f"{path}: no such file (kit {kit.name}, corner {corner})")
    text = read_text(path)
    return [c for c in cells
            if not re.search(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(c) + r'"?[ \t]*\)',
                             text, re.M)]


def cell_problems(kit: Kit, corner: str, cells: list[str], command: str) -> tuple[list[str], list[str]]:
    """(the full names that pass, the problems) of ``cells`` in ``kit``."""
    problems: list[str] = []
    names: list[str] = []
    for c in cells:
        try:
            names.append(full_name(kit, c))
        except NadroError as e:
            problems.append(str(e))
    absent = set(missing_cells(kit, corner, names))
    for c in names:
        if c in absent:
            problems.append(f"kit {kit.name}: cell {c} is not in {kit.liberty(corner)}")
    present = [c for c in names if c not in absent]
    if not present:
        return [], problems
    lib = kit_library(kit, corner, present)
    modelled = modelled_devices(corner)
    ok: list[str] = []
    for c in present:
        mine: list[str] = []
        arcs = cell_arcs(lib, c, sensitise=False)
        if not arcs:
            mine.append(f"kit {kit.name}: cell {c} has no timing arcs")
        mine += [f"kit {kit.name}: cell {c}: arc {a.label()} ({a.arc_class})"
                 for a in arcs if a.arc_class not in BUILT_CLASSES]
        net = cell_netlist(kit, c)
        mine += [f"kit {kit.name}: cell {c}: device {d} has no model in the derived model file "
                 "(only the devices of the kit's continuous/models_fet.spice and of the "
                 "corner's own legacy model files)"
                 for d in sorted(net.devices) if d not in modelled]
        if mine:
            problems += mine
        else:
            ok.append(c)
    return ok, problems


def check_cell_list(kits: list[Kit], cells: list[str], corner: str, command: str,
                    extra=None) -> dict[str, list[str]]:
    """{kit name: full cell names} when every cell passes in every kit; otherwise one NadroError
    naming every problem.  ``extra(kit, full names)`` returns more problems of the cells that
    pass (``nadro cap``: the pins it cannot sensitise)."""
    problems: list[str] = []
    out: dict[str, list[str]] = {}
    for kit in kits:
        ok, found = cell_problems(kit, corner, cells, command)
        problems += found
        if extra is not None and ok:
            problems += extra(kit, ok)
        out[kit.name] = ok
    if problems:
        raise NadroError(f"not built yet in nadro {command} or not in the kit (the cell list is "
                         f"checked whole before any run; {len(problems)} problem(s)):\n  "
                         + "\n  ".join(problems))
    return out
