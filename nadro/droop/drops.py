"""drops.csv: each instance's local supply, and the supply step whose library it takes (section 7).

drops.csv has a header, then one row per instance: ``instance`` and either ``vdd`` (the local
supply VPWR - VGND, in V) or ``drop_mV`` (the drop from the corner's nominal supply, in mV).
Blank lines and lines starting with ``#`` are ignored.
"""
from __future__ import annotations

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping

from ..errors import NadroError
from ..fileio import read_text
from ..supply import step_at_or_below, vround
from .verilog import instance_name

COLUMNS = ("instance", "vdd", "drop_mV")


@dataclass(frozen=True)
class Drop:
    instance: str   # as OpenSTA names it
    vdd: float      # local supply in V
    line: int       # line of drops.csv


def read_drops(path: str | Path, nominal: float) -> dict[str, Drop]:
    """Read drops.csv; ``nominal`` (V) turns ``drop_mV`` into a local supply."""
    path = Path(path)
    text = read_text(path)
    rows = [(n, raw) for n, raw in enumerate(text.splitlines(), 1)
            if raw.strip() and not raw.lstrip().startswith("#")]
    if not rows:
        raise NadroError(f"{path}: empty, expected a header: instance,vdd or instance,drop_mV")
    head_line, head_raw = rows[0]
    header = [h.strip() for h in next(csv.reader([head_raw]))]
    unknown = [h for h in header if h not in COLUMNS]
    if unknown or "instance" not in header or not ({"vdd", "drop_mV"} & set(header)) \
            or len(set(header)) != len(header):
        raise NadroError(f"{path}:{head_line}: header {head_raw.strip()!r}: expected the columns "
                         "instance and vdd or drop_mV")
    col = {h: i for i, h in enumerate(header)}
    drops: dict[str, Drop] = {}
    for lineno, raw in rows[1:]:
        fields = [f.strip() for f in next(csv.reader(io.StringIO(raw)))]
        if len(fields) != len(header):
            raise NadroError(f"{path}:{lineno}: {len(fields)} fields where the header has "
                             f"{len(header)}: {raw.strip()!r}")
        name = instance_name(fields[col["instance"]])
        if not name or any(ch.isspace() for ch in name):
            raise NadroError(f"{path}:{lineno}: not an instance name: {fields[col['instance']]!r}")
        given = {k: fields[col[k]] for k in ("vdd", "drop_mV") if k in col and fields[col[k]]}
        if len(given) != 1:
            raise NadroError(f"{path}:{lineno}: instance {name}: give exactly one of vdd, drop_mV")
        (key, value), = given.items()
        try:
            number = float(value)
        except ValueError:
            raise NadroError(f"{path}:{lineno}: instance {name}: {key} {value!r} is not a number") \
                from None
        if not math.isfinite(number):
            raise NadroError(f"{path}:{lineno}: instance {name}: {key} {value!r} is not finite")
        vdd = number if key == "vdd" else nominal - number / 1000.0
        if vdd <= 0.0:
            raise NadroError(f"{path}:{lineno}: instance {name}: local supply {vdd:.4f} V is not positive")
        if name in drops:
            raise NadroError(f"{path}:{lineno}: instance {name} listed twice "
                             f"(first at line {drops[name].line})")
        drops[name] = Drop(instance=name, vdd=vdd, line=lineno)
    if not drops:
        raise NadroError(f"{path}: no instance rows after the header")
    return drops


def step_for(vdd: float, steps: list[float]) -> float:
    """The supply step whose library an instance at local supply ``vdd`` takes.

    The nearest step at or below ``vdd`` (section 7); the one place where that choice is made.
    """
    return step_at_or_below(vdd, steps)


def assign_steps(drops: Mapping[str, Drop], instances: Iterable[str], steps: list[float],
                 drops_path: str | Path, netlist_path: str | Path) -> dict[str, float]:
    """Each instance's step.  Every instance of the netlist must be in drops.csv and vice versa."""
    names = list(instances)
    known = set(names)
    for d in sorted(drops.values(), key=lambda d: d.line):
        if d.instance not in known:
            raise NadroError(f"{drops_path}:{d.line}: instance {d.instance} is not in {netlist_path}")
    missing = [n for n in names if n not in drops]
    if missing:
        shown = ", ".join(missing[:20]) + (f" and {len(missing) - 20} more" if len(missing) > 20 else "")
        raise NadroError(f"{drops_path}: {len(missing)} instance(s) of {netlist_path} missing: {shown}")
    out: dict[str, float] = {}
    for name in names:
        d = drops[name]
        try:
            out[name] = vround(step_for(d.vdd, steps))
        except NadroError as exc:
            raise NadroError(f"{drops_path}:{d.line}: instance {name}: {exc}") from None
    return out
