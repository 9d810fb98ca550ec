"""Reading and writing SDF text as nested lists (an s-expression tree).

A node is a Python list whose first item is its keyword (``["IOPATH", "A", "Y", [...], [...]]``);
atoms are strings kept as written (quoted strings keep their quotes, escapes stay in identifiers).
"""
from __future__ import annotations

from ..errors import NadroError

Node = list


def _tokens(text: str, source: str):
    i = 0
    line = 1
    n = len(text)
    while i < n:
        ch = text[i]
        if ch == "\n":
            line += 1
            i += 1
        elif ch.isspace():
            i += 1
        elif ch in "()":
            yield ch, line
            i += 1
        elif ch == '"':
            j = i + 1
            while j < n and text[j] != '"':
                if text[j] == "\\":
                    j += 1
                j += 1
            if j >= n:
                raise NadroError(f"{source}:{line}: unterminated string")
            yield text[i:j + 1], line
            line += text.count("\n", i, j)
            i = j + 1
        elif text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in "()":
                if text[j] == "\\":
                    j += 1
                j += 1
            yield text[i:j], line
            i = j


def parse_sdf(text: str, source: str = "SDF") -> Node:
    """The DELAYFILE node of an SDF text."""
    stack: list[Node] = [[]]
    lines: list[int] = []
    for tok, line in _tokens(text, source):
        if tok == "(":
            stack.append([])
            lines.append(line)
        elif tok == ")":
            if len(stack) == 1:
                raise NadroError(f"{source}:{line}: unbalanced ')'")
            node = stack.pop()
            lines.pop()
            stack[-1].append(node)
        else:
            stack[-1].append(tok)
    if len(stack) != 1:
        raise NadroError(f"{source}:{lines[-1]}: '(' not closed")
    top = stack[0]
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise NadroError(f"{source}: not an SDF file (no single DELAYFILE)")
    return top[0]


def inline(node) -> str:
    """A node on one line."""
    if isinstance(node, str):
        return node
    return "(" + " ".join(inline(c) for c in node) + ")"


def children(node: Node, keyword: str) -> list[Node]:
    return [c for c in node[1:] if isinstance(c, list) and c and c[0] == keyword]


def child(node: Node, keyword: str) -> Node | None:
    found = children(node, keyword)
    return found[0] if found else None


def cells(delayfile: Node) -> list[Node]:
    return children(delayfile, "CELL")


def cell_instance(cell: Node) -> str:
    """The INSTANCE of a CELL ('' for the design's own cell)."""
    inst = child(cell, "INSTANCE")
    if inst is None:
        raise NadroError(f"SDF CELL without INSTANCE: {inline(cell)[:80]}")
    return inst[1] if len(inst) > 1 else ""


def iopaths(cell: Node) -> list[tuple[str | None, Node]]:
    """(COND expression or None, IOPATH node) of every IOPATH of a CELL's DELAY blocks."""
    out = []
    for delay in children(cell, "DELAY"):
        for block in delay[1:]:
            if not isinstance(block, list):
                continue
            for entry in block[1:]:
                if not isinstance(entry, list) or not entry:
                    continue
                if entry[0] == "IOPATH":
                    out.append((None, entry))
                elif entry[0] == "COND":
                    inner = entry[-1]
                    if isinstance(inner, list) and inner and inner[0] == "IOPATH":
                        out.append((" ".join(x for x in entry[1:-1] if isinstance(x, str)), inner))
    return out


def sdf_name(name: str) -> str:
    """An instance name as OpenSTA's write_sdf spells it: every character other than a letter,
    digit or '_' escaped with a backslash (OpenSTA's own escapes dropped first)."""
    out = []
    for ch in name:
        if ch == "\\":
            continue
        out.append(ch if (ch.isalnum() or ch == "_") else "\\" + ch)
    return "".join(out)
