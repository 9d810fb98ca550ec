"""The kit Liberty of a kit and corner, cut to the cells asked for, and its header values.

Parsing a whole kit library takes 5 to 7 s; characterisation needs its header and a few cells.
:func:`kit_library` cuts the text to the header and the listed cell groups (found by name, their
extent by brace matching outside strings and comments), keeps every cell's line numbers by
padding with the newlines it skips, and parses that with :mod:`nadro.liberty.parser`.

The header values themselves are read by :class:`nadro.liberty.header.Header`.
"""
from __future__ import annotations

import re
from functools import lru_cache

from ..errors import NadroError
from ..fileio import read_text
from ..kits import Kit

from ..liberty.model import Group
from ..liberty.parser import parse_text



def _group_end(text: str, brace: int, source: str) -> int:
    """Index just past the ``}`` that closes the ``{`` at ``brace``."""
    depth = 0
    i, n = brace, len(text)
    while i < n:
        ch = text[i]
        if ch == '"':
            j = text.find('"', i + 1)
            while j > 0 and text[j - 1] == "\\":
                j = text.find('"', j + 1)
            if j < 0:
                break
            i = j
        elif ch == "/" and text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                break
            i = j + 1
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    line = text.count("\n", 0, brace) + 1
    raise NadroError(f"{source}:{line}: group is not closed")


def cut_text(text: str, cells: list[str], source: str) -> str:
    """Liberty text of the library header and the named cells only (line numbers kept)."""
    first = re.search(r"^[ \t]*cell[ \t]*\(", text, re.M)
    if not first:
        raise NadroError(f"{source}: no cell group")
    found: list[tuple[int, int, str]] = []
    for cell in cells:
        m = re.search(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)[ \t]*\{',
                      text, re.M)
        if not m:
            raise NadroError(f"{source}: cell {cell} is not in this library")
        found.append((m.start(), _group_end(text, m.end() - 1, source), cell))
    found.sort()
    parts = [text[:first.start()]]
    pos = first.start()
    for start, end, _ in found:
        parts.append("\n" * text.count("\n", pos, start))
        parts.append(text[start:end])
        pos = end
    parts.append("\n}\n")
    return "".join(parts)


@lru_cache(maxsize=8)
def _library(path: str, cells: tuple[str, ...]) -> Group:
    text = read_text(path)
    return parse_text(cut_text(text, list(cells), path), path)


def kit_library(kit: Kit, corner: str, cells: list[str]) -> Group:
    """The kit's Liberty for ``corner`` with its header and the listed cells (base or full
    names); a cell missing from the kit is an error naming kit, cell and file."""
    path = kit.liberty(corner)
    if not path.is_file():
        raise NadroError(f"{path}: no such file (kit {kit.name}, corner {corner})")
    full = tuple(c if c.startswith(kit.library + "__") else kit.cell(c) for c in cells)
    try:
        return _library(str(path), full)
    except NadroError as e:
        if "is not in this library" in str(e):
            raise NadroError(f"kit {kit.name}: {e}") from None
        raise
