"""Minimal text-level Liberty renaming for multi-supply STA sessions (section 5).

Only two edits, on the text as written: the library group's name, and a suffix on every cell
group's name (``sky130_fd_sc_hd__nand3_4`` -> ``sky130_fd_sc_hd__nand3_4_1v76``).  Everything else
is left byte for byte.  This stands in for nadro.liberty.edit until the droop code moves onto it.
"""
from __future__ import annotations

import re

from ..errors import NadroError

# A cell group header: ``cell ("name") {`` / ``cell (name) {`` at the start of a line.  cell_rise,
# cell_fall, test_cell and the like do not match (the word must be exactly ``cell``).
_CELL = re.compile(r'^([ \t]*cell[ \t]*\([ \t]*"?)([A-Za-z0-9_]+)("?[ \t]*\))', re.M)
_LIBRARY = re.compile(r'^(\s*library\s*\(\s*"?)([A-Za-z0-9_.]+)("?\s*\))')


def library_name_of(text: str, source: str = "Liberty text") -> str:
    m = _LIBRARY.match(text)
    if not m:
        raise NadroError(f"{source}: no library group at the start")
    return m.group(2)


def cell_names(text: str) -> list[str]:
    return [m.group(2) for m in _CELL.finditer(text)]


def rename_library(text: str, name: str, source: str = "Liberty text") -> str:
    new, n = _LIBRARY.subn(lambda m: m.group(1) + name + m.group(3), text, count=1)
    if n != 1:
        raise NadroError(f"{source}: no library group at the start")
    return new


def suffix_cells(text: str, suffix: str, source: str = "Liberty text") -> str:
    """Append ``suffix`` to every cell group's name."""
    new, n = _CELL.subn(lambda m: m.group(1) + m.group(2) + suffix + m.group(3), text)
    if n == 0:
        raise NadroError(f"{source}: no cell groups found")
    return new
