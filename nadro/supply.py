"""Supply steps, unseen supplies and the names of supply libraries (specification, section 5)."""
from __future__ import annotations

import re

from .errors import NadroError

# Voltages are kept to 0.1 mV; every comparison between supplies goes through this rounding.
_DIGITS = 4


def vround(v: float) -> float:
    return round(float(v), _DIGITS)


def parse_step(text: str) -> float:
    """Parse a step such as ``40mV``, ``0.04V`` or ``0.04`` into volts."""
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(mV|V|mv|v)?\s*", text)
    if not m:
        raise NadroError(f"not a supply step: {text!r} (e.g. 40mV)")
    value = float(m.group(1))
    if m.group(2) in ("mV", "mv"):
        value /= 1000.0
    if not 0.0 < value < 1.0:
        raise NadroError(f"supply step {text!r} is out of range (0 V, 1 V)")
    return vround(value)


def steps(v0: float, step: float = 0.040, floor_fraction: float = 0.9) -> list[float]:
    """Steps from ``v0`` down by ``step`` while at or above ``floor_fraction * v0``.

    ``floor_fraction * v0`` itself is added when it is not on the grid.  For tt (1.80 V,
    40 mV): 1.80, 1.76, 1.72, 1.68, 1.64, 1.62.  Highest first.
    """
    floor = vround(floor_fraction * v0)
    out: list[float] = []
    k = 0
    while True:
        v = vround(v0 - k * step)
        if v < floor:
            break
        out.append(v)
        k += 1
    if out[-1] != floor:
        out.append(floor)
    return out


def unseen(v0: float, step: float = 0.040, floor_fraction: float = 0.9) -> list[float]:
    """Midpoints of adjacent steps: supplies used only for proof.  For tt: 1.78 ... 1.63."""
    s = steps(v0, step, floor_fraction)
    return [vround((a + b) / 2.0) for a, b in zip(s, s[1:])]


def tag(v: float) -> str:
    """Voltage tag in the kits' own style: 1.76 -> '1v76', 1.625 -> '1v625'."""
    text = f"{vround(v):.4f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    whole, frac = text.split(".")
    if len(frac) < 2:
        frac = frac.ljust(2, "0")
    return f"{whole}v{frac}"


def parse_tag(text: str) -> float:
    m = re.fullmatch(r"(\d+)v(\d+)", text)
    if not m:
        raise NadroError(f"not a voltage tag: {text!r} (e.g. 1v76)")
    return vround(float(f"{m.group(1)}.{m.group(2)}"))


def corner_at(corner: str, v: float) -> str:
    """tt_025C_1v80 at 1.76 V -> tt_025C_1v76."""
    m = re.fullmatch(r"(.+_)(\d+v\d+)", corner)
    if not m:
        raise NadroError(f"corner {corner!r} does not end in a voltage tag")
    return m.group(1) + tag(v)


def library_name(kit_library: str, corner: str, v: float) -> str:
    """sky130_fd_sc_hd, tt_025C_1v80, 1.76 -> sky130_fd_sc_hd__tt_025C_1v76."""
    return f"{kit_library}__{corner_at(corner, v)}"


def cell_suffix(v: float) -> str:
    """Suffix that cell names take when several supplies meet in one STA run: '_1v76'."""
    return "_" + tag(v)


def step_at_or_below(v: float, available: list[float]) -> float:
    """The nearest step at or below ``v``; an error when ``v`` is below the lowest step.

    The local supply is not rounded: 1.7599 V takes the 1.72 V step, never 1.76 V.
    """
    # 1 nV of slack absorbs float noise such as 1.8 - 0.040 = 1.7599999999999998.
    below = [s for s in available if s <= v + 1e-9]
    if not below:
        raise NadroError(
            f"supply {v:.4f} V is below the lowest step {min(available):.4f} V")
    return max(below)


def parse_supplies(text: str) -> list[float]:
    """Parse ``--supplies 1.78,1.74,...`` (volts) in the order given; an error names the word."""
    out: list[float] = []
    for word in text.split(","):
        w = word.strip()
        if not w:
            continue
        try:
            v = float(w)
        except ValueError:
            raise NadroError(f"--supplies {text!r}: {w!r} is not a supply in V") from None
        if not 0.0 < v < 5.0:
            raise NadroError(f"--supplies {text!r}: {w} V is out of range")
        if vround(v) in out:
            raise NadroError(f"--supplies {text!r}: {w} V is given twice")
        out.append(vround(v))
    if not out:
        raise NadroError(f"--supplies {text!r}: no voltage given")
    return out
