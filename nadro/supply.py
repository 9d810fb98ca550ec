"""Supply steps, unseen supplies and the names of supply libraries (specification, section 5)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import NadroError
from .kits import check_corner
from .liberty.header import read_header

# Voltages are kept to 0.1 mV; every comparison between supplies goes through this rounding.
_DIGITS = 4


def vround(v: float) -> float:
    return round(float(v), _DIGITS)


_VOLTAGE = re.compile(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(mV|V|mv|v)?\s*")


def _volts(text: str) -> tuple[float, str | None] | None:
    """``1.78`` -> (1.78, None), ``1.78V`` -> (1.78, 'V'), ``1780mV`` -> (1.78, 'mV')."""
    m = _VOLTAGE.fullmatch(text)
    if not m:
        return None
    unit = m.group(2)
    value = float(m.group(1))
    if unit in ("mV", "mv"):
        return value / 1000.0, "mV"
    return value, ("V" if unit else None)


def parse_step(text: str, option: str = "--vdd-steps") -> float:
    """Parse a step such as ``40mV`` or ``0.04V`` into volts.  The unit is required: a bare
    ``40`` could be 40 mV or 40 V, and is an error that says a unit is needed."""
    got = _volts(text)
    if got is None:
        raise NadroError(f"{option} {text!r}: not a supply step (e.g. 40mV or 0.04V)")
    value, unit = got
    if unit is None:
        raise NadroError(f"{option} {text.strip()}: a unit is needed: mV or V "
                         f"(e.g. {text.strip()}mV or 0.04V)")
    if not 0.0 < value < 1.0:
        raise NadroError(f"{option} {text!r}: the step must be above 0 V and below 1 V")
    return vround(value)


def parse_voltage(text: str, option: str = "--vdd") -> float:
    """Parse a supply given as ``1.78``, ``1.78V`` or ``1780mV`` (a bare number is in V)."""
    got = _volts(str(text))
    if got is None:
        raise NadroError(f"{option} {text!r}: not a supply (e.g. 1.78, 1.78V or 1780mV)")
    value, _ = got
    if not 0.0 < value < 5.0:
        raise NadroError(f"{option} {text!r}: {value:g} V is out of range (0 V, 5 V)")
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


def volts(v: float) -> str:
    """A supply as printed in reports: at least two decimals, 0.1 mV at most (1.80, 1.625)."""
    whole, frac = f"{vround(v):.4f}".split(".")
    frac = frac.rstrip("0").ljust(2, "0")
    return f"{whole}.{frac}"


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
    """Parse ``--supplies 1.78,1.74,...`` in the order given, each as :func:`parse_voltage`
    takes it (V when bare, or with V or mV); an error names the word."""
    out: list[float] = []
    for word in text.split(","):
        w = word.strip()
        if not w:
            continue
        got = _volts(w)
        if got is None:
            raise NadroError(f"--supplies {text!r}: {w!r} is not a supply (1.78, 1.78V or "
                             "1780mV)") from None
        v = got[0]
        if not 0.0 < v < 5.0:
            raise NadroError(f"--supplies {text!r}: {w} is out of range (0 V, 5 V)")
        if vround(v) in out:
            raise NadroError(f"--supplies {text!r}: {w} V is given twice")
        out.append(vround(v))
    if not out:
        raise NadroError(f"--supplies {text!r}: no voltage given")
    return out


# The supplies that nadro char and nadro cap run: from this fraction of the corner's nom_voltage
# V0 up to this fraction of it.  Below half of V0 the cells barely switch (a run at 0.4 V of
# the 1.80 V corner printed nothing for minutes); above 110 % the models leave their range of
# use.  A choice of nadro's (the specification names the steps and unseen supplies, all within).
SUPPLY_RANGE = (0.5, 1.1)


def check_supply_range(supplies: list[float], v0: float, where: str) -> None:
    """Every supply within :data:`SUPPLY_RANGE` of ``v0``; otherwise one error naming each."""
    lo, hi = SUPPLY_RANGE[0] * v0, SUPPLY_RANGE[1] * v0
    bad = [v for v in supplies if v < lo - 1e-9 or v > hi + 1e-9]
    if bad:
        raise NadroError(f"{where}: supply {', '.join(volts(v) for v in bad)} V outside "
                         f"{volts(lo)} .. {volts(hi)} V (half the corner's nom_voltage "
                         f"{volts(v0)} V up to 10 % above it)")


# ---------------------------------------------------------------------------------------------
# The supply grid: the steps of one kit and corner, from section 5 or read from the libraries.

# Section 5: the steps go down from V0 while at or above FLOOR_FRACTION * V0, by DEFAULT_STEP
# unless another step is given (`nadro char --vdd-steps`).
FLOOR_FRACTION = 0.9
DEFAULT_STEP = 0.040
SPEC_SOURCE = "section 5 from V0 and step"


def _units(v: float) -> int:
    """A voltage in units of 0.1 mV (the rounding of vround), for exact comparisons."""
    return int(round(float(v) * 10 ** _DIGITS))


def _mv(v: float) -> str:
    return f"{v * 1000:g} mV"


def step_and_above(v: float, available) -> tuple[float, bool]:
    """(step, above): the step at or below ``v`` (step_at_or_below), or the highest step when
    ``v`` is above it (section 7), and whether it was above.  Below the lowest: an error."""
    highest = max(available)
    if v > highest + 1e-9:          # the slack of step_at_or_below
        return highest, True
    return step_at_or_below(v, list(available)), False


@dataclass(frozen=True)
class Bracket:
    """The two steps around a local supply for the interpolation rule of section 7 (--interpolate):
    ``lower`` at or below it, ``upper`` the next step above, and ``weight`` the upper step's share,
    (v - lower) / (upper - lower).  On a step, or above the highest step (which it then takes), the
    two steps are the same and the weight is 0."""
    v: float
    lower: float
    upper: float
    weight: float
    above: bool = False

    def value(self, at_lower: float, at_upper: float) -> float:
        """The quantity at ``v``: its values with the lower and the upper step's library,
        interpolated linearly in supply (section 7)."""
        return at_lower + self.weight * (at_upper - at_lower)

    def steps(self) -> tuple[float, ...]:
        """The steps whose values it takes (one when on a step or above the highest)."""
        return (self.lower,) if self.weight == 0.0 else (self.lower, self.upper)


def bracket(v: float, available) -> Bracket:
    """The :class:`Bracket` of a local supply ``v`` among the steps ``available`` (any order).
    The local supply is not rounded (1.7599 V lies between 1.72 and 1.76 V, weight 0.9975); within
    1 nV of a step it is on it.  Below the lowest step: an error (step_at_or_below)."""
    steps = sorted({vround(s) for s in available})
    lower, above = step_and_above(v, steps)
    if above:
        return Bracket(v, lower, lower, 0.0, True)
    if abs(v - lower) <= 1e-9:
        return Bracket(v, lower, lower, 0.0)
    upper = min(s for s in steps if s > lower)
    return Bracket(v, lower, upper, (v - lower) / (upper - lower))


def nominal_voltage(kit, corner: str) -> float:
    """nom_voltage of the kit's own Liberty for ``corner`` (read, never assumed)."""
    check_corner(corner)
    return vround(read_header(kit, corner).nom_voltage)


@dataclass(frozen=True)
class SupplyGrid:
    """The supply steps of one kit and corner (sections 5 and 7), highest first.

    ``source`` says where the steps came from: ``SPEC_SOURCE`` (``from_spec``: V0 and the step
    of section 5) or the libraries of a --libs folder (``from_libraries``), in which case
    ``files`` holds the library of each step, in the order of ``steps``.

    The rules a grid read from libraries must meet (``from_libraries``):

    * the highest step is the kit corner's nom_voltage V0, read from the kit's own Liberty
      (:func:`nominal_voltage`): section 5's steps start at V0, and a folder whose
      highest library lies below V0 lacks the first step (a supply between it and V0 would
      silently take a library a whole step slower); one above V0 is not a step of section 5;
    * the step is the difference of the two highest steps, and every following difference
      equals it, except that the last may be smaller, and only when the lowest step is
      0.9*V0 (section 5's floor, added when it is off the grid).  A larger difference is a gap
      (an error naming the kit, corner, folder, the two voltages either side and the missing
      steps); a smaller one elsewhere is an error naming the two voltages;
    * the grid need not reach the floor: a supply below its lowest step is an error anyway;
    * a grid of one library (V0 alone) has no step.
    """
    kit: str
    corner: str
    nominal: float                      # V0: the kit corner's nom_voltage
    steps: tuple[float, ...]            # highest first
    source: str
    files: tuple[Path, ...] = ()        # from_libraries: the library of each step
    folder: Path | None = None          # from_libraries: the --libs folder

    # -- construction ---------------------------------------------------------------------
    @classmethod
    def from_spec(cls, kit, corner: str, v0: float, step: float = DEFAULT_STEP) -> "SupplyGrid":
        """Section 5's steps from ``v0`` down by ``step`` (the function ``steps``)."""
        return cls(kit=_kit_name(kit), corner=corner, nominal=vround(v0),
                   steps=tuple(steps(v0, step, FLOOR_FRACTION)), source=SPEC_SOURCE)

    @classmethod
    def from_kit(cls, kit, corner: str, step: float = DEFAULT_STEP) -> "SupplyGrid":
        """Section 5's steps from V0 = the kit corner's nom_voltage, read from the kit's own
        Liberty (:func:`nominal_voltage`), down by ``step``."""
        from .kits import get_kit
        kit = get_kit(kit) if isinstance(kit, str) else kit
        return cls.from_spec(kit, corner, nominal_voltage(kit, corner), step)

    @classmethod
    def from_libraries(cls, folder: str | Path, kit, corner: str) -> "SupplyGrid":
        """The steps of the libraries of ``kit`` and ``corner`` in ``folder``.

        A library is a file ``<kit library>__<corner prefix>_<tag>.lib`` or ``.lib.gz`` directly
        in ``folder`` (e.g. ``sky130_fd_sc_hd__tt_025C_1v76.lib``); its nom_voltage, read from
        its header, must be its name's voltage, and its library name its file's stem.  The
        grid must meet the rules of the class docstring; each break is an error naming it.
        """
        from .kits import get_kit
        from .liberty.parser import parse_header_file

        kit = get_kit(kit) if isinstance(kit, str) else kit
        folder = Path(folder)
        m = re.fullmatch(r"(.+)_(\d+v\d+)", corner)
        if not m:
            raise NadroError(f"corner {corner!r} does not end in a voltage tag")
        prefix = f"{kit.library}__{m.group(1)}_"
        what = f"kit {kit.name}, corner {corner}"
        if not folder.is_dir():
            raise NadroError(f"{folder}: no such folder (the --libs folder of supply libraries)")
        pattern = re.compile(re.escape(prefix) + r"(\d+v\d+)\.lib(?:\.gz)?")
        found: dict[float, Path] = {}
        for path in sorted(folder.iterdir()):
            hit = pattern.fullmatch(path.name)
            if not hit or not path.is_file():
                continue
            v = parse_tag(hit.group(1))
            if v in found:
                raise NadroError(f"{folder}: two libraries of {what} at {v:.4f} V: "
                                 f"{found[v].name} and {path.name}; keep one")
            found[v] = path
        if not found:
            raise NadroError(f"{folder}: no library of {what} (files named {prefix}<supply>.lib "
                             f"or .lib.gz, e.g. {library_name(kit.library, corner, 1.8)}.lib); "
                             "make them with nadro char")
        for v, path in found.items():
            lib = parse_header_file(path)
            stem = path.name[:-len(".lib.gz")] if path.name.endswith(".gz") else path.stem
            if lib.name != stem:
                raise NadroError(f"{path}: library is named {lib.name}, expected {stem} "
                                 "(the file's stem)")
            nom = lib.number("nom_voltage")
            if _units(nom) != _units(v):
                raise NadroError(f"{path}: nom_voltage {nom:g} V in the header, but the file's "
                                 f"name says {v:.4f} V ({tag(v)})")
        v0 = nominal_voltage(kit, corner)
        grid = sorted(found, reverse=True)
        where = f"{what}, libraries in {folder}"
        if _units(grid[0]) != _units(v0):
            side = "below" if grid[0] < v0 else "above"
            raise NadroError(
                f"{found[grid[0]]}: the highest library of {what} in {folder} is at "
                f"{grid[0]:.4f} V, {side} the corner's nom_voltage V0 = {v0:.4f} V (read from the "
                f"kit): the steps start at V0 (section 5)"
                + (f"; the library of V0, {library_name(kit.library, corner, v0)}.lib, is "
                   "missing" if side == "below" else "; a library above V0 is no step of "
                   "section 5: move it out of the folder"))
        check_grid(grid, v0, where)
        return cls(kit=kit.name, corner=corner, nominal=v0, steps=tuple(grid),
                   source=f"the libraries of {folder}", files=tuple(found[v] for v in grid),
                   folder=folder)

    # -- questions ------------------------------------------------------------------------
    @property
    def step(self) -> float | None:
        """The grid's step: the difference of the two highest steps (None for one step)."""
        return vround(self.steps[0] - self.steps[1]) if len(self.steps) > 1 else None

    @property
    def highest(self) -> float:
        return self.steps[0]

    @property
    def lowest(self) -> float:
        return self.steps[-1]

    def unseen(self) -> list[float]:
        """Midpoints of adjacent steps: supplies used only for proof (section 5)."""
        return [vround((a + b) / 2.0) for a, b in zip(self.steps, self.steps[1:])]

    def step_for(self, v: float) -> tuple[float, bool]:
        """(the step whose library a local supply ``v`` takes, whether ``v`` is above the
        highest step).  The nearest step at or below ``v`` (step_at_or_below, 1 nV of slack);
        above the highest step, the highest (section 7); below the lowest, an error."""
        try:
            return step_and_above(v, self.steps)
        except NadroError as exc:
            raise NadroError(f"{exc} ({self.describe()})") from None

    def bracket(self, v: float) -> Bracket:
        """The two steps around a local supply ``v`` and the upper one's weight (the
        interpolation rule of section 7, :func:`bracket`); below the lowest step, an error."""
        try:
            return bracket(v, self.steps)
        except NadroError as exc:
            raise NadroError(f"{exc} ({self.describe()})") from None

    def library(self, v: float) -> Path:
        """The library file of step ``v`` (grids read from libraries only)."""
        for s, path in zip(self.steps, self.files):
            if _units(s) == _units(v):
                return path
        if not self.files:
            raise NadroError(f"{self.describe()}: steps from {self.source} have no library files")
        raise NadroError(f"{v:.4f} V is not a step of {self.describe()}")

    def describe(self) -> str:
        return f"kit {self.kit}, corner {self.corner}, steps: {self.source}"


def check_grid(grid: list[float], v0: float, where: str) -> None:
    """The spacing rules of SupplyGrid on ``grid`` (highest first); an error names the break."""
    if len(grid) < 2:
        return
    u = [_units(v) for v in grid]
    step = u[0] - u[1]
    floor = _units(vround(FLOOR_FRACTION * v0))
    for i in range(1, len(u) - 1):
        hi, lo = u[i], u[i + 1]
        diff = hi - lo
        last = i + 1 == len(u) - 1
        if diff == step or (last and diff < step and lo == floor):
            continue
        if diff > step:
            missing = [hi - k * step for k in range(1, diff // step + 1) if hi - k * step > lo]
            off = (diff % step != 0) and not (last and lo == floor)
            raise NadroError(
                f"a gap in the supply steps ({where}): between {grid[i]:.4f} V and "
                f"{grid[i + 1]:.4f} V the {_mv(step / 1e4)} step misses "
                + ", ".join(f"{m / 1e4:.4f} V" for m in missing)
                + (f", and {grid[i + 1]:.4f} V is off the {_mv(step / 1e4)} grid" if off else "")
                + " (make the missing libraries with nadro char, or remove the stray ones)")
        rest = [a - b for a, b in zip(u[i:], u[i + 1:])]
        even_below = all(d == diff for d in rest[:-1]) and (
            rest[-1] == diff or (rest[-1] < diff and u[-1] == floor))
        if i == 1 and step % diff == 0 and even_below:
            # the rest of the grid is finer than its top pair: the gap is under the highest step
            missing = [u[0] - k * diff for k in range(1, step // diff)]
            raise NadroError(
                f"a gap in the supply steps ({where}): between {grid[0]:.4f} V and "
                f"{grid[1]:.4f} V the {_mv(diff / 1e4)} step of the lower libraries misses "
                + ", ".join(f"{m / 1e4:.4f} V" for m in missing)
                + " (make the missing libraries with nadro char, or remove the stray ones)")
        raise NadroError(
            f"uneven supply steps ({where}): {grid[i]:.4f} V and {grid[i + 1]:.4f} V are "
            f"{_mv(diff / 1e4)} apart where the step (the two highest, {grid[0]:.4f} V and "
            f"{grid[1]:.4f} V) is {_mv(step / 1e4)}; only the lowest step may be closer, and only "
            f"when it is 0.9*V0 = {floor / 1e4:.4f} V (section 5)")


def _kit_name(kit) -> str:
    return kit if isinstance(kit, str) else kit.name
