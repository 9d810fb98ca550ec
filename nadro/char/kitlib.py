"""The kit Liberty of a kit and corner, cut to the cells asked for, and its header values.

Parsing a whole kit library takes 5 to 7 s; characterisation needs its header and a few cells.
:func:`kit_library` cuts the text to the header and the listed cell groups (found by name, their
extent by brace matching outside strings and comments), keeps every cell's line numbers by
padding with the newlines it skips, and parses that with :mod:`nadro.liberty.parser`.

:class:`Header` holds the values of the specification, section 3, that nadro reads from each
kit's header and never assumes: thresholds, slew derate, units, nom_voltage, nom_temperature.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import NadroError
from ..fileio import read_text
from ..kits import Kit
from ..liberty.model import Group
from ..liberty.parser import parse_text

_TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "10ns": 1e-8,
               "100ns": 1e-7, "1us": 1e-6}
_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


def _group_end(text: str, brace: int, source: str) -> int:
    """Index just past the ``}`` that closes the ``{`` at ``brace``."""
    depth = 0
    i, n = brace, len(text)
    while i < n:
        ch = text[i]
        if ch == '"':
            j = text.find('"', i + 1)
            while j > 0 and text[j - 1] == "\\":
                j = text.find('"', j + 1)
            if j < 0:
                break
            i = j
        elif ch == "/" and text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                break
            i = j + 1
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    line = text.count("\n", 0, brace) + 1
    raise NadroError(f"{source}:{line}: group is not closed")


def cut_text(text: str, cells: list[str], source: str) -> str:
    """Liberty text of the library header and the named cells only (line numbers kept)."""
    first = re.search(r"^[ \t]*cell[ \t]*\(", text, re.M)
    if not first:
        raise NadroError(f"{source}: no cell group")
    found: list[tuple[int, int, str]] = []
    for cell in cells:
        m = re.search(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)[ \t]*\{',
                      text, re.M)
        if not m:
            raise NadroError(f"{source}: cell {cell} is not in this library")
        found.append((m.start(), _group_end(text, m.end() - 1, source), cell))
    found.sort()
    parts = [text[:first.start()]]
    pos = first.start()
    for start, end, _ in found:
        parts.append("\n" * text.count("\n", pos, start))
        parts.append(text[start:end])
        pos = end
    parts.append("\n}\n")
    return "".join(parts)


@lru_cache(maxsize=8)
def _library(path: str, cells: tuple[str, ...]) -> Group:
    text = read_text(path)
    return parse_text(cut_text(text, list(cells), path), path)


def kit_library(kit: Kit, corner: str, cells: list[str]) -> Group:
    """The kit's Liberty for ``corner`` with its header and the listed cells (base or full
    names); a cell missing from the kit is an error naming kit, cell and file."""
    path = kit.liberty(corner)
    if not path.is_file():
        raise NadroError(f"{path}: no such file (kit {kit.name}, corner {corner})")
    full = tuple(c if c.startswith(kit.library + "__") else kit.cell(c) for c in cells)
    try:
        return _library(str(path), full)
    except NadroError as e:
        if "is not in this library" in str(e):
            raise NadroError(f"kit {kit.name}: {e}") from None
        raise


@dataclass(frozen=True)
class Header:
    """Header values of one kit library (specification, section 3)."""
    library: str
    nom_voltage: float
    nom_temperature: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    time_unit_s: float
    capacitive_load_unit: str
    cap_unit_f: float

    @classmethod
    def from_library(cls, lib: Group) -> "Header":
        time_unit = lib.require("time_unit")
        if time_unit not in _TIME_UNITS:
            raise NadroError(f"{lib.where()}: time_unit {time_unit!r} is not understood")
        cap = lib.complex("capacitive_load_unit")
        if cap is None or len(cap.values) != 2:
            raise NadroError(f"{lib.where()}: no capacitive_load_unit(value, unit)")
        cap_scale = cap.values[0].number()
        cap_name = cap.values[1].text.lower()
        if cap_name not in _CAP_UNITS:
            raise NadroError(f"{lib.where()}: capacitive_load_unit unit {cap_name!r} is not "
                             "understood")
        derate = lib.attr("slew_derate_from_library")
        if derate is None:
            raise NadroError(f"{lib.where()}: no slew_derate_from_library in the header")

        def n(name: str) -> float:
            return lib.number(name)

        return cls(
            library=lib.name,
            nom_voltage=n("nom_voltage"),
            nom_temperature=n("nom_temperature"),
            input_threshold_pct_rise=n("input_threshold_pct_rise"),
            input_threshold_pct_fall=n("input_threshold_pct_fall"),
            output_threshold_pct_rise=n("output_threshold_pct_rise"),
            output_threshold_pct_fall=n("output_threshold_pct_fall"),
            slew_lower_threshold_pct_rise=n("slew_lower_threshold_pct_rise"),
            slew_lower_threshold_pct_fall=n("slew_lower_threshold_pct_fall"),
            slew_upper_threshold_pct_rise=n("slew_upper_threshold_pct_rise"),
            slew_upper_threshold_pct_fall=n("slew_upper_threshold_pct_fall"),
            slew_derate_from_library=n("slew_derate_from_library"),
            time_unit=time_unit,
            time_unit_s=_TIME_UNITS[time_unit],
            capacitive_load_unit=f"{cap_scale:g} {cap.values[1].text}",
            cap_unit_f=cap_scale * _CAP_UNITS[cap_name],
        )

    # -- per edge -----------------------------------------------------------------------
    def input_threshold(self, rising: bool) -> float:
        """Input threshold as a fraction of the supply."""
        return (self.input_threshold_pct_rise if rising else self.input_threshold_pct_fall) / 100

    def output_threshold(self, rising: bool) -> float:
        return (self.output_threshold_pct_rise if rising else self.output_threshold_pct_fall) / 100

    def slew_thresholds(self, rising: bool) -> tuple[float, float]:
        """(lower, upper) slew thresholds as fractions of the supply."""
        if rising:
            lo, hi = self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise
        else:
            lo, hi = self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall
        if not 0 <= lo < hi <= 100:
            raise NadroError(f"library {self.library}: slew thresholds {lo}/{hi} are not "
                             "0 <= lower < upper <= 100")
        return lo / 100, hi / 100

    def ramp_time(self, slew: float, rising: bool) -> float:
        """Full 0-100 % time (s) of the linear input ramp whose time between the slew
        thresholds is ``slew`` (in time_unit) times slew_derate_from_library (section 6)."""
        lo, hi = self.slew_thresholds(rising)
        return slew * self.time_unit_s * self.slew_derate_from_library / (hi - lo)

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def header_of(kit: Kit, corner: str) -> Header:
    """The header values of a kit and corner (reads only the header part of the file)."""
    return Header.from_library(_header_only(str(kit.liberty(corner))))


@lru_cache(maxsize=8)
def _header_only(path: str) -> Group:
    if not Path(path).is_file():
        raise NadroError(f"{path}: no such file")
    text = read_text(path)
    first = re.search(r"^[ \t]*cell[ \t]*\(", text, re.M)
    head = text[:first.start()] if first else text
    return parse_text(head + "\n}\n", path)
