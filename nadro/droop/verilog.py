"""The instances of a flat gate-level Verilog netlist (top.v), enough to check drops.csv against it.

Only structural netlists as written by Yosys and OpenROAD are read: module headers, declarations,
``assign`` statements and cell instances with named or ordered connections.  Escaped identifiers
(``\\c1_s3[0] ``) are returned the way OpenSTA names them (``c1_s3[0]``).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import NadroError
from ..fileio import read_text

_DECLARATIONS = {
    "input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign",
    "parameter", "localparam", "defparam", "integer", "genvar", "wand", "wor", "tri0", "tri1",
}
_TOKEN = re.compile(
    r"""(?P<ws>\s+)
      | (?P<comment>//[^\n]*|/\*.*?\*/)
      | (?P<attr>\(\*.*?\*\))
      | (?P<escaped>\\\S+)
      | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+(?:\.\d+)?)
      | (?P<string>"(?:[^"\\]|\\.)*")
      | (?P<directive>`[^\n]*)
      | (?P<punct>[()\[\]{};,.#:=\-+*/~&|^!<>?@])
    """,
    re.X | re.S,
)


@dataclass(frozen=True)
class Instance:
    name: str      # as OpenSTA names it (escaped identifiers without the backslash)
    cell: str
    line: int


@dataclass(frozen=True)
class Netlist:
    path: Path
    top: str
    instances: tuple[Instance, ...]

    def cells(self) -> dict[str, str]:
        return {i.name: i.cell for i in self.instances}


def instance_name(text: str) -> str:
    """A Verilog identifier as OpenSTA names it: ``\\c1_s3[0]`` -> ``c1_s3[0]``."""
    text = text.strip()
    return text[1:] if text.startswith("\\") else text


def _tokens(text: str, path: Path):
    pos = 0
    line = 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise NadroError(f"{path}:{line}: cannot read Verilog near {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        value = m.group(kind)
        if kind not in ("ws", "comment", "attr", "directive"):
            yield kind, value, line
        line += value.count("\n")
        pos = m.end()


def read_netlist(path: str | Path, top: str | None = None) -> Netlist:
    """Read the cell instances of the top module of a flat netlist.

    The top module is ``top`` when given, else the one module that no other module instantiates.
    A netlist whose top instantiates another module of the file (a hierarchy) is refused.
    """
    path = Path(path)
    text = read_text(path)
    modules: dict[str, list[Instance]] = {}
    module_line: dict[str, int] = {}
    current: str | None = None
    stmt: list[tuple[str, str, int]] = []
    for kind, value, line in _tokens(text, path):
        if current is None:
            if kind == "ident" and value == "module":
                stmt = [(kind, value, line)]
                current = ""
            continue
        if current == "":
            stmt.append((kind, value, line))
            if len(stmt) == 2:
                name = instance_name(value)
                if name in modules:
                    raise NadroError(f"{path}:{line}: module {name} defined twice")
                modules[name] = []
                module_line[name] = line
                current = name
                stmt = [("ident", "module", line)]  # header runs to the first ';'
            continue
        if kind == "ident" and value == "endmodule" and not stmt:
            current = None
            continue
        if kind == "punct" and value == ";":
            _statement(stmt, modules[current], path)
            stmt = []
            continue
        stmt.append((kind, value, line))
    if current is not None:
        raise NadroError(f"{path}: module {current or '?'} has no endmodule")
    if not modules:
        raise NadroError(f"{path}: no module found")
    if top is None:
        used = {i.cell for insts in modules.values() for i in insts}
        tops = [m for m in modules if m not in used]
        if len(tops) != 1:
            raise NadroError(f"{path}: cannot tell the top module among {', '.join(tops or modules)}")
        top = tops[0]
    if top not in modules:
        raise NadroError(f"{path}: no module {top}")
    instances = modules[top]
    for inst in instances:
        if inst.cell in modules:
            raise NadroError(f"{path}:{inst.line}: instance {inst.name} of module {inst.cell}: "
                             "hierarchical netlists are not supported (flatten top.v first)")
    seen: dict[str, int] = {}
    for inst in instances:
        if inst.name in seen:
            raise NadroError(f"{path}:{inst.line}: instance {inst.name} declared twice "
                             f"(first at line {seen[inst.name]})")
        seen[inst.name] = inst.line
    return Netlist(path=path, top=top, instances=tuple(instances))


def _statement(stmt: list[tuple[str, str, int]], out: list[Instance], path: Path) -> None:
    if not stmt:
        return
    kind, value, line = stmt[0]
    if kind == "ident" and (value in _DECLARATIONS or value == "module"):
        return
    if kind not in ("ident", "escaped"):
        raise NadroError(f"{path}:{line}: cannot read Verilog statement starting {value!r}")
    cell = instance_name(value)
    i = 1
    if i < len(stmt) and stmt[i][1] == "#":
        # parameter override: skip the balanced parentheses
        i += 1
        depth = 0
        while i < len(stmt):
            if stmt[i][1] == "(":
                depth += 1
            elif stmt[i][1] == ")":
                depth -= 1
                if depth == 0:
                    i += 1
                    break
            i += 1
    if i >= len(stmt) or stmt[i][0] not in ("ident", "escaped"):
        raise NadroError(f"{path}:{line}: instance of {cell} has no name")
    name = instance_name(stmt[i][1])
    rest = [t[1] for t in stmt[i + 1:]]
    if not rest or rest[0] not in ("(", "["):
        raise NadroError(f"{path}:{line}: instance {name} of {cell}: no connection list")
    out.append(Instance(name=name, cell=cell, line=line))
