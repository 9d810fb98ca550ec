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
from typing import Iterable, Mapping, Sequence

from ..errors import NadroError
from ..fileio import read_text
from ..supply import SupplyGrid, step_and_above, vround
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


def step_for(vdd: float, steps: "SupplyGrid | Sequence[float]") -> float:
    """The supply step whose library an instance at local supply ``vdd`` takes.

    The nearest step at or below ``vdd``, the highest step above it (section 7): the one place
    where that choice is made (SupplyGrid.step_for).
    """
    return _choose(vdd, steps)[0]


def _choose(vdd: float, steps: "SupplyGrid | Sequence[float]") -> tuple[float, bool]:
    if isinstance(steps, SupplyGrid):
        return steps.step_for(vdd)
    return step_and_above(vdd, steps)


def check_rows(drops: Mapping[str, Drop], names: list[str], drops_path: str | Path,
               netlist_path: str | Path) -> None:
    """Every row of drops.csv names an instance of the netlist, and every instance has a row."""
    known = set(names)
    for d in sorted(drops.values(), key=lambda d: d.line):
        if d.instance not in known:
            raise NadroError(f"{drops_path}:{d.line}: instance {d.instance} is not in {netlist_path}")
    missing = [n for n in names if n not in drops]
    if missing:
        shown = ", ".join(missing[:20]) + (f" and {len(missing) - 20} more" if len(missing) > 20 else "")
        raise NadroError(f"{drops_path}: {len(missing)} instance(s) of {netlist_path} missing: {shown}")


@dataclass(frozen=True)
class Assignment:
    step: dict[str, float]      # instance -> the step whose library it takes (V)
    above: list[str]            # instances whose supply is above their highest step (section 7)


def assign(drops: Mapping[str, Drop], instances: Iterable[str],
           grids: "SupplyGrid | Sequence[float] | Mapping[str, SupplyGrid]",
           drops_path: str | Path, netlist_path: str | Path) -> Assignment:
    """Each instance's step, and the instances above the highest step of their grid.

    ``grids`` is one grid (or list of steps) for every instance, or a grid per instance (each
    instance's kit has its own).  Every instance of the netlist must be in drops.csv and vice
    versa; a supply below the lowest step is an error naming the row.
    """
    names = list(instances)
    check_rows(drops, names, drops_path, netlist_path)
    per_instance = isinstance(grids, Mapping)
    out: dict[str, float] = {}
    above: list[str] = []
    for name in names:
        d = drops[name]
        try:
            v, high = _choose(d.vdd, grids[name] if per_instance else grids)
        except NadroError as exc:
            raise NadroError(f"{drops_path}:{d.line}: instance {name}: {exc}") from None
        out[name] = vround(v)
        if high:
            above.append(name)
    return Assignment(out, above)


def assign_steps(drops: Mapping[str, Drop], instances: Iterable[str],
                 steps: "SupplyGrid | Sequence[float] | Mapping[str, SupplyGrid]",
                 drops_path: str | Path, netlist_path: str | Path) -> dict[str, float]:
    """Each instance's step (``assign`` without the count of supplies above the highest)."""
    return assign(drops, instances, steps, drops_path, netlist_path).step
