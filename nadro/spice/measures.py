"""Read the measurements of a run from ngspice's output.

The deck templates bracket each point with ``echo "@nadro begin <id>"`` and
``echo "@nadro end <id>"``; between them ngspice's ``meas`` commands print ``<name> = <value>``
(7 significant digits).  A template may also print ``@nadro window <id> <tstop> <tries>`` and
``@nadro nosettle <id>``.  Every expected point must be present with every expected measurement
and a finite value; anything missing is an error naming the run and the point.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Mapping, Sequence

from ..errors import NadroError

_MARK = re.compile(r"^@nadro (begin|end|window|nosettle|toolong|done)\b\s*(.*)$")
_MEAS = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*(?:targ=.*)?$")


@dataclass
class PointResult:
    values: dict[str, float] = field(default_factory=dict)
    window: float | None = None
    tries: int | None = None


def parse_points(stdout: str, expected: Mapping[str, Sequence[str]], what: str,
                 points: Mapping[str, str] | None = None, source: str = "") -> dict[str, PointResult]:
    """Measurements per point id.  ``expected`` maps each point id to the names it must have;
    ``points`` describes each id for messages; ``source`` names the output file."""
    points = points or {}
    out: dict[str, PointResult] = {}
    current: str | None = None
    closed: set[str] = set()
    done = False
    for lineno, line in enumerate(stdout.splitlines(), 1):
        m = _MARK.match(line)
        if m:
            kind, rest = m.group(1), m.group(2).split()
            if kind == "done":
                done = True
                continue
            pid = rest[0] if rest else ""
            if kind == "begin":
                current = pid
                out[pid] = PointResult()
            elif kind == "end":
                if current != pid:
                    raise NadroError(f"{what}: {source}:{lineno}: point {pid} ends inside "
                                     f"point {current}")
                closed.add(pid)
                current = None
            elif kind == "window":
                try:
                    out.setdefault(pid, PointResult()).window = float(rest[1])
                    out[pid].tries = int(float(rest[2]))
                except (IndexError, ValueError):
                    raise NadroError(f"{what}: {source}:{lineno}: unreadable line "
                                     f"{line.strip()!r}") from None
            elif kind == "toolong":
                desc = f" ({points[pid]})" if pid in points else ""
                n = rest[1] if len(rest) > 1 else "?"
                raise NadroError(f"{what}, point {pid}{desc}: the measurement would take {n} "
                                 f"time steps, more than the bound of the deck (a count): the "
                                 f"output is too slow for its window at this supply "
                                 f"({source}:{lineno})")
            elif kind == "nosettle":
                desc = f" ({points[pid]})" if pid in points else ""
                raise NadroError(f"{what}, point {pid}{desc}: the output did not settle within "
                                 f"the largest simulation window ({source}:{lineno})")
            continue
        if current is not None:
            mm = _MEAS.match(line)
            if mm:
                out[current].values[mm.group(1).lower()] = float(mm.group(2))
    for pid, names in expected.items():
        desc = f" ({points[pid]})" if pid in points else ""
        if pid not in out or pid not in closed:
            raise NadroError(f"{what}, point {pid}{desc}: no result in the ngspice output "
                             f"{source}")
        for name in names:
            v = out[pid].values.get(name.lower())
            if v is None:
                raise NadroError(f"{what}, point {pid}{desc}: measurement {name} missing in "
                                 f"{source}")
            if not math.isfinite(v):
                raise NadroError(f"{what}, point {pid}{desc}: measurement {name} is {v}")
    if not done:
        raise NadroError(f"{what}: ngspice output {source} does not reach the deck's end")
    return out
