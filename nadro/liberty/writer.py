"""Liberty writer: the :mod:`model` tree back to text, in the layout of the kits' own files."""
from __future__ import annotations

import io
import json
import math
import os
import re

from ..errors import NadroError
from ..fileio import atomic_write_text
from .model import Attribute, Complex, Group, Value

INDENT = "    "


def _value(v: Value) -> str:
    return f'"{v.text}"' if v.quoted else v.text


def _write_group(g: Group, out: io.StringIO, depth: int) -> None:
    pad = INDENT * depth
    args = ", ".join(_value(a) for a in g.args)
    out.write(f"{pad}{g.type} ({args}) {{\n")
    inner = pad + INDENT
    for it in g.items:
        if isinstance(it, Attribute):
            out.write(f"{inner}{it.name} : {_value(it.value)};\n")
        elif isinstance(it, Complex):
            if len(it.values) > 1 and all(v.quoted for v in it.values) and it.name == "values":
                sep = ", \\\n" + inner + INDENT
                out.write(f"{inner}{it.name}({sep.join(_value(v) for v in it.values)});\n")
            else:
                out.write(f"{inner}{it.name}({', '.join(_value(v) for v in it.values)});\n")
        else:
            _write_group(it, out, depth + 1)
    out.write(f"{pad}}}\n")


def to_text(lib: Group) -> str:
    out = io.StringIO()
    _write_group(lib, out, 0)
    return out.getvalue()


def write_file(lib: Group, path: str | os.PathLike) -> None:
    """Write ``lib`` to ``path`` atomically (an earlier file stays intact until the new one is whole)."""
    atomic_write_text(path, to_text(lib))


def to_jsonable(item) -> dict:
    """The tree as plain JSON data: groups, attributes and complex attributes keep their order.

    * group: ``{"group": type, "args": [...], "items": [...]}``;
    * simple attribute: ``{"attribute": name, "value": v}``;
    * complex attribute: ``{"complex": name, "values": [...]}``.

    A value is its text, or ``{"text": ..., "quoted": true}`` when it was quoted, exactly as
    written (simple attributes stay text even when numeric: "-40.000000000", "1ns").  Tables
    are numbers: the ``values`` of a complex ``values`` are its rows, each a list of JSON
    numbers, always a list of rows (a one-row table is ``[[...]]``, a scalar ``values ("0")``
    is ``[[0.0]]``); the ``values`` of a complex ``index_1``, ``index_2``, ... (``index_N``) are
    one flat list of numbers.  A table whose text is not all finite numbers keeps the text form.
    """
    if isinstance(item, Group):
        return {"group": item.type,
                "args": [_jv(a) for a in item.args],
                "items": [to_jsonable(i) for i in item.items]}
    if isinstance(item, Attribute):
        return {"attribute": item.name, "value": _jv(item.value)}
    numbers = _table_numbers(item)
    if numbers is not None:
        return {"complex": item.name, "values": numbers}
    return {"complex": item.name, "values": [_jv(v) for v in item.values]}


_INDEX = re.compile(r"index_\d+")


def _table_numbers(c: Complex) -> list | None:
    """Rows of a ``values`` table, or the flat list of an ``index_N``; None if not numbers."""
    index = _INDEX.fullmatch(c.name) is not None
    if c.name != "values" and not index:
        return None
    try:
        rows = [v.numbers() for v in c.values]
    except NadroError:
        return None
    if not all(math.isfinite(x) for row in rows for x in row):
        return None
    if index:
        return [x for row in rows for x in row]
    return rows


def _jv(v: Value):
    return {"text": v.text, "quoted": True} if v.quoted else v.text


def to_json(lib: Group, indent: int | None = 1) -> str:
    """The tree as JSON text (see :func:`to_jsonable`)."""
    return json.dumps(to_jsonable(lib), indent=indent, allow_nan=False)
