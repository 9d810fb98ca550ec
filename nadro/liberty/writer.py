"""Liberty writer: the :mod:`model` tree back to text, in the layout of the kits' own files."""
from __future__ import annotations

import io
import json
import os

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
    """The tree as plain JSON data: groups, attributes and complex attributes keep their order."""
    if isinstance(item, Group):
        return {"group": item.type,
                "args": [_jv(a) for a in item.args],
                "items": [to_jsonable(i) for i in item.items]}
    if isinstance(item, Attribute):
        return {"attribute": item.name, "value": _jv(item.value)}
    return {"complex": item.name, "values": [_jv(v) for v in item.values]}


def _jv(v: Value):
    return {"text": v.text, "quoted": True} if v.quoted else v.text


def to_json(lib: Group, indent: int | None = 1) -> str:
    return json.dumps(to_jsonable(lib), indent=indent)
