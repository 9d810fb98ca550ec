"""The results document of ``nadro cap``: its vocabulary, layout check, reading and the plain
text table that ``nadro cap`` prints (the measurement itself is :mod:`nadro.char.capacitance`)."""
from __future__ import annotations

import json
import math
import os
from pathlib import Path
from typing import Any

from ..errors import NadroError
from ..supply import vround

FORMAT = "nadro-cap-1"
CANNOT_HOLD = "cannot hold"
# (name in the gate, Liberty's where it has one; key in the results)
QUANTITIES = (("capacitance", "capacitance"), ("rise_capacitance", "rise"),
              ("fall_capacitance", "fall"), ("miller", "miller"))


def supply_key(v: float) -> str:
    """The key of a supply in the results: 1.8 -> '1.8000'."""
    return f"{vround(v):.4f}"


# --- the results document ---------------------------------------------------------------------
_NUMBERS = ("rise", "fall", "capacitance")
_OPTIONAL = ("miller", "miller_rise", "miller_fall", "held_rise", "held_fall")


def _finite(x: Any) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def check_doc(doc: Any, source: str = "results") -> dict:
    """Check the layout of a ``nadro cap`` document; an error names the file and the key::

        {"format": "nadro-cap-1", "corner": "tt_025C_1v80", "method": {...}, "runs": {...},
         "kits": {"hd": {"library": ..., "capacitive_load_unit": "1 pf", "cap_unit_f": 1e-12,
                         "time_unit": "1ns", "supplies": [1.8, ...],
                         "cells": {"nand3_4": {"A": {"1.8000": entry}}}}}}

    entry: rise, fall, capacitance (numbers, capacitive_load_unit; rise and fall each the
    greatest over the switching states); miller, miller_rise, miller_fall, held_rise, held_fall
    (numbers, or null when the pin cannot hold its output); held ("B=0 C=1" or "cannot hold"),
    switching (the states, "; "-separated), states, rise_state, fall_state, by_state, output,
    slew, load, settle_ns."""
    if not isinstance(doc, dict):
        raise NadroError(f"{source}: not a nadro cap document (top level is not an object)")
    if doc.get("format") != FORMAT:
        raise NadroError(f"{source}: format is {doc.get('format')!r}, not {FORMAT!r}")
    kits = doc.get("kits")
    if not isinstance(kits, dict) or not kits:
        raise NadroError(f"{source}: no kits")
    for kn, kd in kits.items():
        where = f"{source}: kit {kn}"
        if not isinstance(kd, dict):
            raise NadroError(f"{where}: not an object")
        for key in ("cap_unit_f", "supplies", "cells"):
            if key not in kd:
                raise NadroError(f"{where}: no {key}")
        if not _finite(kd["cap_unit_f"]) or kd["cap_unit_f"] <= 0:
            raise NadroError(f"{where}: cap_unit_f is not a positive number")
        sup = kd["supplies"]
        if not isinstance(sup, list) or not sup or not all(_finite(v) for v in sup):
            raise NadroError(f"{where}: supplies is not a list of numbers")
        if not isinstance(kd["cells"], dict) or not kd["cells"]:
            raise NadroError(f"{where}: no cells")
        for cn, pins in kd["cells"].items():
            if not isinstance(pins, dict) or not pins:
                raise NadroError(f"{where}, cell {cn}: no pins")
            for pn, by in pins.items():
                if not isinstance(by, dict):
                    raise NadroError(f"{where}, cell {cn}, pin {pn}: not an object")
                for v in sup:
                    if supply_key(v) not in by:
                        raise NadroError(f"{where}, cell {cn}, pin {pn}: no result at "
                                         f"{supply_key(v)} V")
                for vk, e in by.items():
                    w = f"{where}, cell {cn}, pin {pn}, supply {vk} V"
                    if not isinstance(e, dict):
                        raise NadroError(f"{w}: not an object")
                    for key in _NUMBERS:
                        if not _finite(e.get(key)):
                            raise NadroError(f"{w}: {key} is {e.get(key)!r}, not a number")
                    for key in _OPTIONAL:
                        if key not in e or not (e[key] is None or _finite(e[key])):
                            raise NadroError(f"{w}: {key} is missing or not a number or null")
                    if not isinstance(e.get("held"), str):
                        raise NadroError(f"{w}: held is missing")
    return doc


def load_doc(path: str | os.PathLike) -> dict:
    """Read and check a ``nadro cap`` JSON file; garbled, truncated or incomplete is an error."""
    p = Path(path)
    if not p.is_file():
        raise NadroError(f"{p}: no such file (nadro cap results)")
    text = p.read_text(encoding="utf-8", errors="replace")
    try:
        doc = json.loads(text)
    except json.JSONDecodeError as e:
        raise NadroError(f"{p}:{e.lineno}: not valid JSON ({e.msg}, column {e.colno}): "
                         "garbled or truncated") from None
    return check_doc(doc, str(p))


def format_table(doc: dict) -> str:
    """Per cell, pin and supply: each kit's rise, fall, capacitance and Miller part in fF, the
    kits side by side in the document's order."""
    kits = list(doc["kits"])
    cells: list[str] = []
    for kd in doc["kits"].values():
        cells += [c for c in kd["cells"] if c not in cells]

    def ff(kd: dict, x: float | None) -> str:
        return f"{'no hold':>7}" if x is None else f"{x * kd['cap_unit_f'] * 1e15:7.3f}"

    head = f"{'cell':<10} {'pin':<4} {'supply':>7} " + " ".join(
        f"| {k + ':':<6}{'rise':>7} {'fall':>7} {'cap':>7} {'miller':>7}" for k in kits)
    lines = [f"nadro cap, corner {doc['corner']}: pin capacitance in fF from charge "
             "(rise_capacitance, fall_capacitance, capacitance = their mean, Miller = output "
             "switching minus output held)", head, "-" * len(head)]
    for cn in cells:
        pins: list[str] = []
        for kd in doc["kits"].values():
            pins += [p for p in kd["cells"].get(cn, {}) if p not in pins]
        for pn in pins:
            supplies: list[float] = []
            for kd in doc["kits"].values():
                supplies += [v for v in kd["supplies"] if v not in supplies]
            for v in sorted(supplies, reverse=True):
                row = f"{cn:<10} {pn:<4} {v:7.4f} "
                for kn in kits:
                    kd = doc["kits"][kn]
                    e = kd["cells"].get(cn, {}).get(pn, {}).get(supply_key(v))
                    if e is None:
                        row += f"| {'':<6}{'(none)':>31} "
                    else:
                        row += (f"| {'':<6}{ff(kd, e['rise'])} {ff(kd, e['fall'])} "
                                f"{ff(kd, e['capacitance'])} {ff(kd, e['miller'])} ")
                lines.append(row.rstrip())
    lines.append("")
    for kn in kits:
        kd = doc["kits"][kn]
        for cn, pins_d in kd["cells"].items():
            for pn, by in pins_d.items():
                e = next(iter(by.values()))
                held = (f"held with {e['held']}" if e["held"] != CANNOT_HOLD else
                        f"cannot hold {e['output']} (no side-input values keep it still and "
                        "driven while the pin toggles): no Miller part ('no hold')")
                enable = f" ({e['enable']})" if e.get("enable") else ""
                states = e.get("states") or [e["switching"]]
                if len(states) > 1:
                    switching = (f"switching in {len(states)} side-input states "
                                 f"({'; '.join(states)}), each the greatest over them: "
                                 f"rise_capacitance from {e['rise_state']}, fall_capacitance "
                                 f"from {e['fall_state']} (at {next(iter(by))} V)")
                else:
                    switching = f"switching with {e['switching'] or 'no side input'}"
                lines.append(f"{kn} {cn} {pn}: {switching}"
                             f"{enable}, {held}; output {e['output']}, input slew "
                             f"{e['slew']:g} ({kd.get('time_unit', '')}), load {e['load']:g} "
                             f"({kd.get('capacitive_load_unit', '')})")
    return "\n".join(lines) + "\n"
