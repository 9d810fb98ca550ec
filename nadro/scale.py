"""``nadro scale``: interpolate between two supply libraries of one kit and corner.

Every timing table entry and every pin capacitance is interpolated linearly in supply between
the two libraries; the result's header is that of a supply library at the target voltage
(specification, section 5).  The gate of section 9 compares scaled tables with nadro's own
characterisation at the unseen supplies (5 % or 2 ps) — see :func:`compare_tables`.
"""
from __future__ import annotations

import copy

from .char.arcs import ARC_CLASSES
from .errors import NadroError
from .gates import Comparison
from .liberty.edit import library_prefix, retarget_supply
from .liberty.model import Group
from .liberty.parser import parse_file
from .liberty.tables import TIMING_TABLES, Table
from .liberty.writer import write_file
from .supply import corner_at, library_name, parse_voltage, vround

CAPACITANCE_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")


def lerp(v1: float, a: float, v2: float, b: float, v: float) -> float:
    """The value at supply ``v`` on the line through (v1, a) and (v2, b)."""
    if v1 == v2:
        raise NadroError(f"cannot interpolate between two libraries at one supply ({v1} V)")
    t = (v - v1) / (v2 - v1)
    return a + t * (b - a)


def library_voltage(lib: Group) -> float:
    return vround(lib.number("nom_voltage"))


def library_corner(lib: Group) -> str:
    """sky130_fd_sc_hd__tt_025C_1v76 -> tt_025C_1v76."""
    return lib.name.split("__", 1)[1]


def pair_for(v: float, steps: list[float]) -> tuple[float, float]:
    """The two adjacent steps that bracket ``v`` (higher first); an error outside the steps."""
    s = sorted(steps, reverse=True)
    for hi, lo in zip(s, s[1:]):
        if lo <= v <= hi:
            return hi, lo
    raise NadroError(f"supply {v} V is not between two steps ({s[-1]} .. {s[0]} V)")


def timing_key(pin: Group, timing: Group) -> tuple:
    return (pin.name, timing.attr("related_pin"), timing.attr("timing_type", "combinational"),
            timing.attr("timing_sense"), timing.attr("when"))


def _timings(cell: Group) -> dict[tuple, Group]:
    out: dict[tuple, Group] = {}
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            key = timing_key(pin, t)
            if key in out:
                raise NadroError(f"{t.where()}: cell {cell.name} has two timing groups {key}")
            out[key] = t
    return out


def _fmt(x: float) -> str:
    return f"{x:.10f}"


def scale_libraries(lib1: Group, lib2: Group, v: float) -> Group:
    """A library at supply ``v`` interpolated between ``lib1`` and ``lib2``."""
    v1, v2 = library_voltage(lib1), library_voltage(lib2)
    lo, hi = min(v1, v2), max(v1, v2)
    if not lo <= vround(v) <= hi:
        raise NadroError(f"--vdd {v} V is outside the two libraries' supplies ({lo} .. {hi} V): "
                         "nadro scale interpolates, it does not extrapolate")
    if library_prefix(lib1) != library_prefix(lib2):
        raise NadroError(f"{lib1.name} and {lib2.name} are of different kits")
    c1, c2 = library_corner(lib1), library_corner(lib2)
    if c1.rsplit("_", 1)[0] != c2.rsplit("_", 1)[0]:
        raise NadroError(f"{lib1.name} and {lib2.name} are of different corners")
    out = copy.deepcopy(lib1)
    cells2 = {c.name: c for c in lib2.cells()}
    for cell in out.cells():
        other = cells2.get(cell.name)
        if other is None:
            raise NadroError(f"cell {cell.name} is in {lib1.name} but not in {lib2.name}")
        _scale_cell(cell, other, v1, v2, v)
    names1 = [c.name for c in lib1.cells()]
    extra = [n for n in cells2 if n not in names1]
    if extra:
        raise NadroError(f"cells {', '.join(extra)} are in {lib2.name} but not in {lib1.name}")
    corner = corner_at(c1, v)
    retarget_supply(out, v, library_name(library_prefix(lib1), c1, v), corner)
    return out


def _scale_cell(cell: Group, other: Group, v1: float, v2: float, v: float) -> None:
    pins2 = {p.name: p for p in other.groups("pin")}
    for pin in cell.groups("pin"):
        p2 = pins2.get(pin.name)
        if p2 is None:
            raise NadroError(f"cell {cell.name}: pin {pin.name} missing in the second library")
        for attr in CAPACITANCE_ATTRS:
            a, b = pin.attr(attr), p2.attr(attr)
            if (a is None) != (b is None):
                raise NadroError(f"cell {cell.name} pin {pin.name}: {attr} in one library only")
            if a is not None:
                pin.set_attr(attr, _fmt(lerp(v1, float(a), v2, float(b), v)))
    t2 = _timings(other)
    t1 = _timings(cell)
    if set(t1) != set(t2):
        raise NadroError(f"cell {cell.name}: the two libraries have different timing arcs "
                         f"({sorted(map(str, set(t1) ^ set(t2)))[:3]})")
    for key, t in t1.items():
        g2 = {g.type: g for g in t2[key].groups() if g.type in TIMING_TABLES}
        for i, g in enumerate(t.items):
            if not (isinstance(g, Group) and g.type in TIMING_TABLES):
                continue
            if g.type not in g2:
                raise NadroError(f"cell {cell.name} arc {key}: {g.type} in one library only")
            a, b = Table.from_group(g), Table.from_group(g2[g.type])
            if (a.index_1.tolist() != b.index_1.tolist()
                    or (a.index_2 is None) != (b.index_2 is None)
                    or (a.index_2 is not None and a.index_2.tolist() != b.index_2.tolist())):
                raise NadroError(f"cell {cell.name} arc {key}: {g.type} axes differ between "
                                 "the two libraries")
            a.values = lerp(v1, a.values, v2, b.values, v)
            t.items[i] = a.to_group()


def compare_tables(scaled: Group, reference: Group, label: str = "",
                   kit: str = "") -> list[Comparison]:
    """Every timing table entry of ``scaled`` against the same entry of ``reference``; each
    comparison carries ``kit`` and its timing group's arc class (for the histograms)."""
    out: list[Comparison] = []
    v = library_voltage(reference)
    refcells = {c.name: c for c in reference.cells()}
    for cell in scaled.cells():
        rc = refcells.get(cell.name)
        if rc is None:
            raise NadroError(f"cell {cell.name} is not in the reference library {reference.name}")
        rt = _timings(rc)
        for key, t in _timings(cell).items():
            if key not in rt:
                raise NadroError(f"cell {cell.name} arc {key} is not in {reference.name}")
            rtabs = {g.type: Table.from_group(g) for g in rt[key].groups() if g.type in TIMING_TABLES}
            for g in t.groups():
                if g.type not in TIMING_TABLES:
                    continue
                if g.type not in rtabs:
                    raise NadroError(f"cell {cell.name} arc {key}: no {g.type} in {reference.name}")
                a, b = Table.from_group(g), rtabs[g.type]
                if a.template == "scalar" and b.template == "scalar":
                    continue        # a three_state_disable transition: not measured, not judged
                where = f"cell {cell.name} arc {key} {g.type}"
                pos = _positions(a, b, where)
                for idx, x in _entries(b.values):
                    at = tuple(p[i] for p, i in zip(pos, idx))
                    out.append(Comparison(
                        f"{label}{cell.name} {key[1]}->{key[0]} {g.type}{list(at)} @{v:.4g}V",
                        float(a.values[at]), float(x), kit, ARC_CLASSES.get(key[2], "unknown")))
    return out


def _positions(scaled: Table, reference: Table, where: str) -> list[list[int]]:
    """For each axis, the position in ``scaled``'s axis of every value of ``reference``'s (a
    reference from a proof run may hold a subset of the positions: nadro char --table-indices);
    a value that is not on the scaled table's axis is an error naming the table."""
    if scaled.values.ndim != reference.values.ndim:
        raise NadroError(f"{where}: shapes differ ({scaled.values.shape} and "
                         f"{reference.values.shape})")
    out = []
    def axes(t: Table) -> list:
        return [t.index_1] + ([t.index_2] if t.index_2 is not None else [])
    for n, (sa, ra) in enumerate(zip(axes(scaled), axes(reference)), 1):
        pos = []
        for x in ra:
            hits = [i for i, y in enumerate(sa) if abs(y - x) <= 1e-9 * max(abs(x), 1e-30)]
            if len(hits) != 1:
                raise NadroError(f"{where}: index_{n} value {x:g} of the reference is not on the "
                                 f"scaled table's index_{n} {list(sa)}")
            pos.append(hits[0])
        out.append(pos)
    return out


def _entries(values):
    import numpy as np
    for idx in np.ndindex(values.shape):
        yield idx, values[idx]


def scale_command(args) -> int:
    vdd = parse_voltage(args.vdd, "--vdd")
    lib1, lib2 = parse_file(args.lib1), parse_file(args.lib2)
    out = scale_libraries(lib1, lib2, vdd)
    write_file(out, args.output)
    print(f"{args.output}: {out.name}, {sum(1 for _ in out.cells())} cells, "
          f"between {library_voltage(lib1)} V and {library_voltage(lib2)} V")
    return 0
