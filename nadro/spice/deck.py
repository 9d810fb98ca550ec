"""Deck templates: the package ``.sp`` files under ``nadro/spice/decks/``, filled with
:class:`string.Template` (``${name}`` placeholders).  A placeholder left without a value is an
error naming the template and the placeholder."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path
from string import Template

from ..errors import NadroError
from ..liberty.model import Group

DECKS = Path(__file__).resolve().parent / "decks"


@lru_cache(maxsize=None)
def template(name: str) -> Template:
    stem = name[:-3] if name.endswith(".sp") else name
    path = DECKS / f"{stem}.sp"
    if not path.is_file():
        raise NadroError(f"{path}: no such deck template")
    return Template(path.read_text())


def render(name: str, **values: object) -> str:
    try:
        return template(name).substitute({k: str(v) for k, v in values.items()})
    except KeyError as e:
        raise NadroError(f"deck template {name}: no value for placeholder {e.args[0]}") from None
    except ValueError as e:
        raise NadroError(f"deck template {name}: {e}") from None


def number(x: float) -> str:
    """A SPICE number in SI units, exact to the float (e.g. 1.5e-11)."""
    return repr(float(x))


POWER_TYPES = ("primary_power", "backup_power", "nwell")
GROUND_TYPES = ("primary_ground", "backup_ground", "pwell")


def pg_voltages(cell: Group, supply: float) -> dict[str, float]:
    """Voltage of each pg_pin of a kit cell at ``supply`` (by its pg_type)."""
    out: dict[str, float] = {}
    for pg in cell.groups("pg_pin"):
        kind = pg.attr("pg_type")
        if kind in POWER_TYPES:
            out[pg.name] = supply
        elif kind in GROUND_TYPES:
            out[pg.name] = 0.0
        else:
            raise NadroError(f"{pg.where()}: pg_type {kind!r} is not a power or ground type")
    if not out:
        raise NadroError(f"{cell.where()}: no pg_pin groups")
    return out


def cell_sources(netlist, cell, supply: float, side: dict[str, int], driven: str,
                 what: str) -> list[str]:
    """DC sources for a cell under test: every pg_pin at its voltage for ``supply`` and every
    side input at 0 or ``supply``; ``driven`` is the input that the stimulus drives.

    Every port of ``netlist`` must be one of those, ``driven`` or an output of ``cell``, and
    every one of those must be a port: otherwise an error naming ``what`` and the netlist.
    """
    pg = pg_voltages(cell, supply)
    lines = [f"v_{p} {p} 0 {number(x)}" for p, x in pg.items()]
    lines += [f"v_{p} {p} 0 {number(supply if x else 0.0)}" for p, x in side.items()]
    known = set(pg) | set(side) | {driven}
    outputs = {p.name for p in cell.groups("pin") if p.attr("direction") in ("output", "inout")}
    for port in netlist.ports:
        if port not in known and port not in outputs:
            raise NadroError(f"{what}: netlist port {port} ({netlist.source}) is neither a "
                             "pg_pin, a side input, the driven input nor an output")
    for pin in list(pg) + list(side) + [driven]:
        if pin not in netlist.ports:
            raise NadroError(f"{what}: pin {pin} is not a port of the netlist {netlist.source}")
    return lines
