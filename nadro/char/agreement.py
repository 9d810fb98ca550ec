"""Kit agreement (specification, section 9): nadro's tables at the kit corner's own voltage
against the tables the kit ships for that corner.

Every entry of every cell_rise, cell_fall, rise_transition and fall_transition table of every
arc is compared: error = (nadro - kit) / kit.  Timing groups are matched by what they are
(:class:`GroupId`: pin, related_pin, timing_type, timing_sense, when), never by their place in
the pin.  Three rows of section 9 judge them, each against :data:`nadro.limits.KIT_MEDIAN_REL`
(25 %):

- per cell (:func:`judge`): the median of the absolute errors of one cell, kit and corner.  A
  cell past it is left out of the written libraries and listed on the unmet list with its error.
  A table that one side has and the other lacks, or whose axes differ, fails its cell: nothing
  is judged on a partial set.
- per timing group (:func:`judge_groups`): the median of the absolute errors over one timing
  group's entries.  A group past it is left out of the written libraries and listed with its
  error, and so is its cell, unless the group is three_state_disable, which is left out alone
  and the cell kept (:class:`Decision`).
- per kit (:func:`judge_kits`): the median of the absolute errors of every entry of every cell
  characterised for that kit and corner, left-out cells and groups included.  It fails when
  past the limit, when nothing was judged, and when a table of one of its cells could not be
  compared (the median is then not over every entry).  A miss fails ``nadro char`` (exit 1) and
  CI.

:func:`decide` takes the numbers (a list of :class:`Comparison`) and returns every verdict, the
cells and groups kept and left out and the unmet rows, so that tests can feed it made-up cases;
:func:`compare_raw` builds the comparisons from a raw results file of ``nadro char`` and the kit
Liberty.  Error histograms are printed per arc class and per kit.  Run
``python -m nadro.char.agreement [--record] RAW.json ...`` to judge saved results again
(``--record`` writes the misses to the unmet list).
"""
from __future__ import annotations

import json
import math
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import numpy as np

from .. import gates
from ..errors import NadroError
from ..kits import get_kit
from ..liberty.tables import DELAY_TABLES, TRANSITION_TABLES, Table
from ..limits import KIT_MEDIAN_REL, rel_error
from .arcs import ARC_CLASSES, DISABLE_TYPES, GroupId
from .kitlib import kit_library

KINDS = DELAY_TABLES + TRANSITION_TABLES
# Histogram bin edges of the signed error, in percent.
BINS = (-math.inf, -50, -25, -10, -5, 0, 5, 10, 25, 50, math.inf)


@dataclass
class Comparison:
    """One table of one arc: nadro's values and the kit's (None when that side lacks it).
    ``written`` is False for a table taken from the raw results because the written library
    left its group (or cell) out."""
    kit: str
    corner: str
    cell: str
    arc: str              # the timing group's label (GroupId.label)
    timing_type: str
    kind: str
    nadro: np.ndarray | None
    reference: np.ndarray | None
    axes_match: bool = True
    written: bool = True

    @property
    def arc_class(self) -> str:
        return ARC_CLASSES.get(self.timing_type, "unknown")

    def errors(self) -> np.ndarray:
        a, b = np.asarray(self.nadro, float), np.asarray(self.reference, float)
        return np.array([rel_error(float(x), float(y)) for x, y in zip(a.ravel(), b.ravel())])


@dataclass
class Verdict:
    kit: str
    corner: str
    cell: str
    ok: bool
    median_abs: float               # nan when nothing could be judged
    entries: int
    by_kind: dict[str, float] = field(default_factory=dict)   # median |error| per table kind
    signed_by_kind: dict[str, float] = field(default_factory=dict)  # median signed error
    problems: list[str] = field(default_factory=list)
    limit: float = KIT_MEDIAN_REL

    def line(self) -> str:
        kinds = ", ".join(f"{k} {self.by_kind[k] * 100:.1f} % (signed {self.signed_by_kind[k] * 100:+.1f} %)"
                          for k in KINDS if k in self.by_kind)
        state = "pass" if self.ok else "FAIL"
        med = "n/a" if math.isnan(self.median_abs) else f"{self.median_abs * 100:.2f} %"
        probs = ("; " + "; ".join(self.problems)) if self.problems else ""
        return (f"{state}  {self.kit:5s} {self.corner} {self.cell}: median |error| {med} over "
                f"{self.entries} entries (limit {self.limit * 100:.0f} %); {kinds}{probs}")


def _judgeable(c: Comparison) -> str | None:
    """Why ``c`` cannot be judged, or None when both sides have the table on the same axes."""
    if c.nadro is None:
        return f"{c.arc} {c.kind}: nadro has no table"
    if c.reference is None:
        return f"{c.arc} {c.kind}: the kit has no table"
    if not c.axes_match or np.shape(c.nadro) != np.shape(c.reference):
        return f"{c.arc} {c.kind}: axes differ from the kit's"
    return None


def _errors_of(comps: list[Comparison]) -> tuple[list[float], dict[str, list[float]], list[str]]:
    """Every error of the judgeable tables of ``comps``, the same per table kind, and why the
    others could not be judged; "no entries to judge" when none could."""
    problems: list[str] = []
    errs: list[float] = []
    per_kind: dict[str, list[float]] = defaultdict(list)
    for c in comps:
        why = _judgeable(c)
        if why:
            problems.append(why)
            continue
        e = c.errors().tolist()
        errs.extend(e)
        per_kind[c.kind].extend(e)
    if not errs:
        problems.append("no entries to judge")
    return errs, per_kind, problems


def _median_abs(errs: list[float]) -> float:
    return float(np.median(np.abs(errs))) if errs else math.nan


def judge(comparisons: list[Comparison], limit: float = KIT_MEDIAN_REL,
          characterised: Iterable[tuple[str, str, str]] = ()) -> list[Verdict]:
    """One verdict per (cell, kit, corner): pass when every table is on both sides with the
    same axes and the median absolute error of all entries is at most ``limit``.

    ``characterised`` names (kit, corner, cell) triples that were characterised at the corner's
    own voltage: one of them without any comparison gets a failing verdict (nothing judged)."""
    groups: dict[tuple[str, str, str], list[Comparison]] = defaultdict(list)
    for key in characterised:
        groups[tuple(key)]
    for c in comparisons:
        groups[(c.kit, c.corner, c.cell)].append(c)
    verdicts = []
    for (kit, corner, cell), comps in sorted(groups.items()):
        errs, per_kind, problems = _errors_of(comps)
        med = _median_abs(errs)
        ok = not problems and med <= limit
        verdicts.append(Verdict(
            kit, corner, cell, ok, med, len(errs),
            {k: float(np.median(np.abs(v))) for k, v in per_kind.items()},
            {k: float(np.median(v)) for k, v in per_kind.items()}, problems, limit))
    return verdicts


@dataclass
class GroupVerdict:
    """The per-timing-group row of section 9: one timing group of one cell, kit and corner."""
    kit: str
    corner: str
    cell: str
    group: str                      # GroupId.label
    timing_type: str
    ok: bool
    median_abs: float               # nan when nothing could be judged
    entries: int
    by_kind: dict[str, float] = field(default_factory=dict)   # median |error| per table kind
    problems: list[str] = field(default_factory=list)
    limit: float = KIT_MEDIAN_REL
    written: bool = True            # False: its tables came from the raw results

    @property
    def alone(self) -> bool:
        """A group that is left out alone, its cell kept (three_state_disable, section 9)."""
        return self.timing_type in DISABLE_TYPES

    @property
    def arc_class(self) -> str:
        return ARC_CLASSES.get(self.timing_type, "unknown")

    def median_text(self) -> str:
        return "n/a" if math.isnan(self.median_abs) else f"{self.median_abs * 100:.2f} %"

    def line(self) -> str:
        state = "pass" if self.ok else "FAIL"
        kinds = ", ".join(f"{k} {self.by_kind[k] * 100:.1f} %" for k in KINDS if k in self.by_kind)
        probs = ("; " + "; ".join(self.problems)) if self.problems else ""
        base = self.cell.split("__", 1)[-1]
        return (f"{state}  {self.kit:5s} {base:9s} {self.group}: median |error| "
                f"{self.median_text()} over {self.entries} entries ({kinds}){probs}")


def judge_groups(comparisons: list[Comparison], limit: float = KIT_MEDIAN_REL) -> list[GroupVerdict]:
    """One verdict per timing group (kit, corner, cell, group): pass when every table of the
    group is on both sides with the same axes and the median absolute error over the group's
    entries is at most ``limit``.  A group none of whose tables could be compared fails
    (nothing judged)."""
    groups: dict[tuple[str, str, str, str], list[Comparison]] = defaultdict(list)
    for c in comparisons:
        groups[(c.kit, c.corner, c.cell, c.arc)].append(c)
    out = []
    for (kit, corner, cell, group), comps in sorted(groups.items()):
        errs, per_kind, problems = _errors_of(comps)
        med = _median_abs(errs)
        ttypes = {c.timing_type for c in comps}
        if len(ttypes) != 1:
            problems.append(f"tables of several timing types {sorted(ttypes)} under one label")
        ok = not problems and med <= limit
        out.append(GroupVerdict(kit, corner, cell, group, sorted(ttypes)[0], ok, med, len(errs),
                                {k: float(np.median(np.abs(v))) for k, v in per_kind.items()},
                                problems, limit, all(c.written for c in comps)))
    return out


@dataclass
class KitVerdict:
    """The per-kit row of section 9: every entry of every cell of one kit and corner."""
    kit: str
    corner: str
    ok: bool
    median_abs: float               # nan when nothing could be judged
    entries: int
    cells: list[str] = field(default_factory=list)      # every characterised cell, left out or not
    left_out: list[str] = field(default_factory=list)   # of those, the cells that missed their own
    problems: list[str] = field(default_factory=list)
    limit: float = KIT_MEDIAN_REL

    def median_text(self) -> str:
        return "n/a" if math.isnan(self.median_abs) else f"{self.median_abs * 100:.2f} %"

    def reason(self) -> str:
        """Why the gate missed: the median past the limit, or not judged in full; with the
        entries and cells it covers and its problems."""
        if not math.isnan(self.median_abs) and self.median_abs > self.limit:
            why = f"median |error| {self.median_text()} > {self.limit * 100:.0f} %"
        else:
            why = f"not judged in full (median |error| {self.median_text()})"
        why += (f" over {self.entries} entries of {len(self.cells)} cell(s), left-out cells and "
                "groups included"
                + (f" ({', '.join(self.left_out)} left out)" if self.left_out else ""))
        return why + ("; " + "; ".join(self.problems) if self.problems else "")

    def line(self) -> str:
        state = "pass" if self.ok else "FAIL"
        out = (f"{state}  per-kit kit agreement, kit {self.kit}, corner {self.corner}: median "
               f"|error| {self.median_text()} over {self.entries} entries of {len(self.cells)} "
               f"cell(s), {len(self.left_out)} of them left out (limit {self.limit * 100:.0f} %)")
        if self.problems:
            out += "; " + "; ".join(self.problems)
        return out


def judge_kits(comparisons: list[Comparison], limit: float = KIT_MEDIAN_REL,
               characterised: Iterable[tuple[str, str, str]] = (),
               left_out: Iterable[tuple[str, str, str]] | None = None) -> list[KitVerdict]:
    """One verdict per (kit, corner) of ``comparisons`` or ``characterised``: the median absolute
    error over every entry of every cell, whether its cell (or group) passed or not.  Fails
    when past ``limit``, when nothing was judged, or when a table could not be compared.
    ``left_out`` names the (kit, corner, cell) left out of the written libraries (the report's
    list); by default the cells that missed their own median."""
    groups: dict[tuple[str, str], list[Comparison]] = defaultdict(list)
    cells: dict[tuple[str, str], set[str]] = defaultdict(set)
    for kit, corner, cell in characterised:
        groups[(kit, corner)]
        cells[(kit, corner)].add(cell)
    for c in comparisons:
        groups[(c.kit, c.corner)].append(c)
        cells[(c.kit, c.corner)].add(c.cell)
    if left_out is None:
        left_out = {(v.kit, v.corner, v.cell) for v in judge(comparisons, limit, characterised)
                    if not v.ok}
    left_out = set(left_out)
    out = []
    for (kit, corner), comps in sorted(groups.items()):
        errs: list[float] = []
        problems: list[str] = []
        for c in comps:
            why = _judgeable(c)
            if why:
                problems.append(f"{c.cell} {why}")
                continue
            errs.extend(c.errors().tolist())
        if errs:
            med = float(np.median(np.abs(errs)))
        else:
            med = math.nan
            problems.append("nothing was judged")
        names = sorted(cells[(kit, corner)])
        left = [n for n in names if (kit, corner, n) in left_out]
        ok = not problems and med <= limit
        out.append(KitVerdict(kit, corner, ok, med, len(errs), names, left, problems, limit))
    return out


def kit_unmet_rows(kit_verdicts: list[KitVerdict]) -> list[dict]:
    """The unmet row of each per-kit verdict that missed."""
    return [{"item": f"{k.kit} {k.corner} per-kit kit agreement", "reason": k.reason()}
            for k in kit_verdicts if not k.ok]


@dataclass
class Decision:
    """The rows of section 9 on one set of comparisons: what is written and what is listed.

    A cell is left out of the written libraries when it misses its own median or when one of
    its timing groups other than a three_state_disable one misses the group median; a
    three_state_disable group that misses is left out alone, its cell kept."""
    verdicts: list[Verdict]
    kit_verdicts: list[KitVerdict]
    group_verdicts: list[GroupVerdict] = field(default_factory=list)

    def groups_of(self, kit: str, corner: str, cell: str) -> list[GroupVerdict]:
        return [g for g in self.group_verdicts if (g.kit, g.corner, g.cell) == (kit, corner, cell)]

    def groups_missed(self, kit: str, corner: str, cell: str) -> list[GroupVerdict]:
        return [g for g in self.groups_of(kit, corner, cell) if not g.ok]

    def cell_missed_own(self, kit: str, corner: str, cell: str) -> bool:
        return any(not v.ok for v in self.verdicts if (v.kit, v.corner, v.cell) == (kit, corner, cell))

    @property
    def left_out(self) -> set[tuple[str, str, str]]:
        """(kit, corner, cell) of every cell that is not written: it missed its own median, or
        one of its groups that is not left out alone missed."""
        out = {(v.kit, v.corner, v.cell) for v in self.verdicts if not v.ok}
        out |= {(g.kit, g.corner, g.cell) for g in self.group_verdicts if not g.ok and not g.alone}
        return out

    @property
    def kept(self) -> set[tuple[str, str, str]]:
        """(kit, corner, cell) of every judged cell that is written."""
        return {(v.kit, v.corner, v.cell) for v in self.verdicts} - self.left_out

    @property
    def groups_left_out(self) -> list[GroupVerdict]:
        """Every group that missed: each is left out of the written libraries (with its cell
        unless it is left out alone)."""
        return [g for g in self.group_verdicts if not g.ok]

    def keeps(self, kit: str, corner: str, cell: str) -> bool:
        """Whether ``cell`` goes into the written libraries of ``kit`` and ``corner`` (a cell not
        judged here, e.g. of a run away from the corner's own voltage, is not left out by this
        decision)."""
        return (kit, corner, cell) not in self.left_out

    def keeps_group(self, kit: str, corner: str, cell: str, group: str) -> bool:
        """Whether the timing group labelled ``group`` (GroupId.label) of a kept cell is
        written."""
        return self.keeps(kit, corner, cell) and not any(
            g.group == group for g in self.groups_missed(kit, corner, cell))

    @property
    def ok(self) -> bool:
        """Every per-kit gate passed (vacuously true when no kit was judged)."""
        return all(k.ok for k in self.kit_verdicts)

    @property
    def missed_kits(self) -> list[KitVerdict]:
        return [k for k in self.kit_verdicts if not k.ok]

    def rows(self) -> dict[tuple[str, str], list[dict]]:
        """Unmet rows per (kit, corner): each group that missed with its error, each left-out
        cell with its error (and the groups that took it out), then the per-kit row when it
        missed; an empty list for a kit and corner that missed nothing."""
        out: dict[tuple[str, str], list[dict]] = {}
        keys = ({(v.kit, v.corner) for v in self.verdicts}
                | {(k.kit, k.corner) for k in self.kit_verdicts}
                | {(g.kit, g.corner) for g in self.group_verdicts})
        for key in sorted(keys):
            mine = [g for g in self.group_verdicts if (g.kit, g.corner) == key]
            rows = group_unmet_rows(mine, self.left_out)
            for v in self.verdicts:
                if (v.kit, v.corner) != key:
                    continue
                if not v.ok:
                    rows += unmet_rows([v])
                elif (v.kit, v.corner, v.cell) in self.left_out:
                    rows.append(cell_by_group_row(v, self.groups_missed(v.kit, v.corner, v.cell)))
            rows += kit_unmet_rows([k for k in self.kit_verdicts if (k.kit, k.corner) == key])
            out[key] = rows
        return out


def decide(comparisons: list[Comparison], limit: float = KIT_MEDIAN_REL,
           characterised: Iterable[tuple[str, str, str]] = ()) -> Decision:
    """Judge ``comparisons`` per cell, per timing group and per kit (section 9).
    ``characterised`` names every (kit, corner, cell) characterised at the corner's own
    voltage, so that a kit or cell with no comparison at all is judged too (and fails: nothing
    was judged)."""
    characterised = list(characterised)
    verdicts = judge(comparisons, limit, characterised)
    groups = judge_groups(comparisons, limit)
    d = Decision(verdicts, [], groups)
    d.kit_verdicts = judge_kits(comparisons, limit, characterised, d.left_out)
    return d


def group_unmet_rows(groups: list[GroupVerdict], left_out: set[tuple[str, str, str]]) -> list[dict]:
    """The unmet row of each timing group that missed: kit, cell, corner, group, median."""
    rows = []
    for g in groups:
        if g.ok:
            continue
        base = g.cell.split("__", 1)[-1]
        if not math.isnan(g.median_abs) and g.median_abs > g.limit:
            reason = (f"kit agreement per timing group: median |error| {g.median_text()} > "
                      f"{g.limit * 100:.0f} % over {g.entries} entries")
        else:
            reason = f"kit agreement per timing group not judged (median |error| {g.median_text()})"
        if g.by_kind:
            reason += " (" + ", ".join(f"{k} {g.by_kind[k] * 100:.1f} %" for k in KINDS
                                       if k in g.by_kind) + ")"
        if g.problems:
            reason += "; " + "; ".join(g.problems)
        if g.alone and (g.kit, g.corner, g.cell) not in left_out:
            reason += "; left out of the written libraries alone, the cell kept (section 9)"
        else:
            reason += "; left out of the written libraries with its cell"
        rows.append({"item": f"{g.kit} {base} {g.corner} timing group {g.group} kit agreement",
                     "reason": reason})
    return rows


def cell_by_group_row(v: Verdict, missed: list[GroupVerdict]) -> dict:
    """The unmet row of a cell within its own median that is left out for a group that
    missed."""
    base = v.cell.split("__", 1)[-1]
    groups = "; ".join(f"{g.group} ({g.median_text()})" for g in missed if not g.alone)
    return {"item": f"{v.kit} {base} {v.corner} kit agreement",
            "reason": f"left out of the written libraries: its timing group(s) {groups} missed "
                      f"the kit agreement per timing group ({v.limit * 100:.0f} %, listed); the "
                      f"cell's own median |error| {v.median_abs * 100:.2f} % is within it"}


def histogram(errors: list[float], title: str, width: int = 40) -> str:
    """A plain-text histogram of signed relative errors (bins of :data:`BINS`, in percent)."""
    edges = [b / 100 for b in BINS[1:-1]]
    return f"{title}: {len(errors)} entries\n" + gates.histogram(errors, edges, width).rstrip("\n")


def histograms(comparisons: list[Comparison]) -> str:
    """Histograms per kit, and per arc class and kit (specification, section 9)."""
    by_kit: dict[str, list[float]] = defaultdict(list)
    by_class: dict[tuple[str, str], list[float]] = defaultdict(list)
    for c in comparisons:
        if c.nadro is None or c.reference is None or not c.axes_match \
                or np.shape(c.nadro) != np.shape(c.reference):
            continue
        e = c.errors().tolist()
        by_kit[c.kit].extend(e)
        by_class[(c.arc_class, c.kit)].extend(e)
    parts = [histogram(v, f"kit {k}, every arc class, error (nadro - kit) / kit")
             for k, v in sorted(by_kit.items())]
    parts += [histogram(v, f"arc class {a}, kit {k}") for (a, k), v in sorted(by_class.items())]
    return "\n".join(parts)


# Histogram bin edges of the per-group median |error|, in percent.
GROUP_BINS = (5, 10, 25, 50, 100)


def worst_first(groups: list[GroupVerdict]) -> list[GroupVerdict]:
    """The group verdicts by median |error|, greatest first (a group not judged, nan, first of
    all), then kit, cell and group."""
    def key(g: GroupVerdict):
        med = math.inf if math.isnan(g.median_abs) else g.median_abs
        return (-med, g.kit, g.cell, g.group)
    return sorted(groups, key=key)


def group_histograms(groups: list[GroupVerdict]) -> str:
    """Histograms of the per-group medians |error|, per arc class and kit."""
    by: dict[tuple[str, str], list[float]] = defaultdict(list)
    for g in groups:
        if not math.isnan(g.median_abs):
            by[(g.arc_class, g.kit)].append(g.median_abs)
    edges = [b / 100 for b in GROUP_BINS]
    return "\n".join(f"per-group median |error|, arc class {a}, kit {k}: {len(v)} groups\n"
                     + gates.histogram(v, edges).rstrip("\n") for (a, k), v in sorted(by.items()))


def report(verdicts: list[Verdict], comparisons: list[Comparison],
           kit_verdicts: list[KitVerdict] = (),
           group_verdicts: list[GroupVerdict] | None = None) -> str:
    """The kit-agreement report: per cell, per kit, per timing group sorted worst first, and
    histograms of the errors per kit and per arc class and kit, and of the group medians per
    arc class and kit.  ``group_verdicts`` default: :func:`judge_groups` of ``comparisons``."""
    groups = judge_groups(comparisons) if group_verdicts is None else group_verdicts
    lines = ["kit agreement (specification, section 9): median |(nadro - kit) / kit| per cell, "
             "kit and corner, over every entry of cell_rise, cell_fall, rise_transition, "
             "fall_transition of all arcs"]
    lines += ["  " + v.line() for v in verdicts]
    lines += ["  " + k.line() for k in kit_verdicts]
    lines.append(f"kit agreement per timing group (section 9): median |error| over each group's "
                 f"entries, {len(groups)} groups, worst first (limit {KIT_MEDIAN_REL * 100:.0f} %; "
                 "a group past it is left out, with its cell unless it is three_state_disable)")
    lines += ["  " + g.line() for g in worst_first(groups)]
    lines.append(histograms(comparisons))
    if groups:
        lines.append(group_histograms(groups))
    return "\n".join(lines) + "\n"


def unmet_rows(verdicts: list[Verdict]) -> list[dict]:
    rows = []
    for v in verdicts:
        if v.ok:
            continue
        med = "n/a" if math.isnan(v.median_abs) else f"{v.median_abs * 100:.2f} %"
        reason = (f"kit agreement median |error| {med} > {v.limit * 100:.0f} % "
                  if not math.isnan(v.median_abs) and v.median_abs > v.limit else
                  "kit agreement not judged ")
        reason += "(" + ", ".join(f"{k} {m * 100:.1f} %" for k, m in v.by_kind.items()) + ")"
        if v.problems:
            reason += "; " + "; ".join(v.problems)
        base = v.cell.split("__", 1)[-1]
        rows.append({"item": f"{v.kit} {base} {v.corner} kit agreement", "reason": reason})
    return rows


# -- from raw results ---------------------------------------------------------------------------

def load_raw(path: str | Path) -> dict:
    p = Path(path)
    try:
        return json.loads(p.read_text())
    except FileNotFoundError:
        raise NadroError(f"{p}: no such raw results file") from None
    except ValueError as e:
        raise NadroError(f"{p}: not a raw results file: {e}") from None


def _same_axis(a, b) -> bool:
    a, b = np.asarray(a, float), np.asarray(b, float)
    return a.shape == b.shape and bool(np.allclose(a, b, rtol=1e-6, atol=0))


def kit_groups(cell, where: str) -> dict[GroupId, tuple[int, dict[str, Table]]]:
    """Every timing group of a Liberty cell by its :class:`GroupId`: its place among its pin's
    groups and its tables of :data:`KINDS` (scalar tables left out: a disable group's transition,
    which neither side measures).  Two groups with one id are an error naming the cell."""
    out: dict[GroupId, tuple[int, dict[str, Table]]] = {}
    for pin in cell.groups("pin"):
        for pos, timing in enumerate(pin.groups("timing")):
            gid = GroupId.of_timing(pin.name, timing)
            if gid in out:
                raise NadroError(f"{where}: cell {cell.name}: two timing groups {gid.label()}: "
                                 "they cannot be told apart")
            out[gid] = (pos, {g.type: Table.from_group(g) for g in timing.groups()
                              if g.type in KINDS and g.complex("index_1") is not None})
    return out


def compare_raw(raw: dict, source: str = "raw results",
                written: bool = True) -> list[Comparison]:
    """Comparisons of one raw results file (one kit, corner and supply) with the kit's tables
    of that corner, group by group (:class:`GroupId`).  The supply must be the corner's own
    nom_voltage.  A group of the kit that the file lacks gives comparisons without nadro's side
    (they fail their cell); ``written`` is stored in each comparison."""
    try:
        kit = get_kit(raw["kit"])
        corner = raw["corner"]
        supply = float(raw["supply"])
        cells = raw["cells"]
    except (KeyError, TypeError, ValueError) as e:
        raise NadroError(f"{source}: not a raw results file of nadro char ({e})") from None
    lib = kit_library(kit, corner, list(cells))
    nom = lib.number("nom_voltage")
    if abs(nom - supply) > 1e-9:
        raise NadroError(f"{source}: supply {supply} V is not the corner's own voltage {nom} V")
    out: list[Comparison] = []
    for cell_name, arcs in cells.items():
        kit_by = kit_groups(lib.cell(cell_name), f"kit {kit.name} Liberty")
        seen = set()
        for arc in arcs:
            try:
                gid = GroupId.of_record(arc)
            except (KeyError, TypeError) as e:
                raise NadroError(f"{source}: cell {cell_name}: an arc without {e}") from None
            if gid in seen:
                raise NadroError(f"{source}: cell {cell_name}: two arcs {gid.label()}")
            seen.add(gid)
            ktabs = kit_by.get(gid, (None, {}))[1]
            for kind in sorted(set(arc["tables"]) | set(ktabs)):
                if kind not in KINDS:
                    continue
                mine = arc["tables"].get(kind)
                ref = ktabs.get(kind)
                nv = np.array(mine["values"], float) if mine else None
                axes = True
                if mine and ref is not None:
                    axes = (_same_axis(mine["index_1"], ref.index_1)
                            and ref.index_2 is not None
                            and _same_axis(mine["index_2"], ref.index_2))
                out.append(Comparison(kit.name, corner, cell_name, gid.label(),
                                      gid.timing_type, kind, nv,
                                      None if ref is None else ref.values, axes, written))
        for gid in sorted(set(kit_by) - seen, key=lambda g: kit_by[g][0]):
            for kind, ref in kit_by[gid][1].items():
                out.append(Comparison(kit.name, corner, cell_name, gid.label(), gid.timing_type,
                                      kind, None, ref.values, True, written))
    return out


def raw_of_library(lib) -> dict:
    """A written supply library in the layout of a raw results file, for :func:`compare_raw`:
    the gate then judges exactly what was written."""
    from ..kits import kit_of_cell
    prefix, _, corner = lib.name.partition("__")
    kits = {kit_of_cell(c.name).name for c in lib.cells()}
    if len(kits) != 1:
        raise NadroError(f"{lib.where()}: cells of {len(kits)} kits (expected one)")
    cells: dict[str, list] = {}
    for cell in lib.cells():
        arcs = []
        for gid, (pos, tables) in kit_groups(cell, lib.where()).items():
            arcs.append({"pin": gid.pin, "position": pos, "related_pin": gid.related_pin,
                         "timing_type": gid.timing_type, "timing_sense": gid.timing_sense,
                         "when": gid.when, "label": gid.label(),
                         "tables": {k: {"index_1": t.index_1.tolist(),
                                        "index_2": [] if t.index_2 is None else t.index_2.tolist(),
                                        "values": t.values.tolist()}
                                    for k, t in tables.items()}})
        cells[cell.name] = arcs
    return {"kit": kits.pop(), "corner": corner, "supply": lib.number("nom_voltage"),
            "cells": cells}


def compare_library(path: str | Path) -> list[Comparison]:
    """Comparisons of a written library at the corner's own voltage with the kit's tables."""
    from ..liberty.parser import parse_file
    lib = parse_file(path)
    return compare_raw(raw_of_library(lib), str(path))


def compare_written(path: str | Path, raw: dict, raw_source: str = "raw results"
                    ) -> list[Comparison]:
    """What the kit agreement judges of one kit and corner after writing: the written library's
    tables (``path``, at the corner's own voltage) for every group it holds, and the raw
    results' tables (``raw``, the same run) for every cell and group it left out, marked
    ``written=False``.  A characterised cell or group in neither is compared without nadro's
    side (and fails)."""
    written = compare_library(path)
    have = {(c.cell, c.arc) for c in written if c.nadro is not None}
    missing = {(c.cell, c.arc) for c in written if c.nadro is None}
    from ..liberty.parser import parse_file
    cells_written = {c.name for c in parse_file(path).cells()}
    left_cells = [c for c in raw.get("cells", {}) if c not in cells_written]
    from_raw = compare_raw(raw, raw_source, written=False)
    out = [c for c in written if (c.cell, c.arc) not in missing]
    for c in from_raw:
        if c.cell in left_cells or (c.cell, c.arc) in missing:
            out.append(c)
        elif (c.cell, c.arc) not in have:
            out.append(c)       # a group neither written nor in the kit's cell: judged as found
    return out


def record_misses(verdicts: "list[Verdict] | Decision", results: Path | None = None,
                  kit_verdicts: list[KitVerdict] = (),
                  group_verdicts: list[GroupVerdict] = ()) -> list[Path]:
    """Record each kit's and corner's misses on the unmet list (an empty list when it passed):
    the groups and cells left out with their errors and, when given and missed, the per-kit
    row.  ``verdicts`` may be a whole :class:`Decision`."""
    from ..unmet import record
    d = verdicts if isinstance(verdicts, Decision) else Decision(
        list(verdicts), list(kit_verdicts), list(group_verdicts))
    out = []
    for (kit, corner), mine in d.rows().items():
        out.append(record(f"kit_agreement_{kit}_{corner}", mine, results))
    return out


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    record = "--record" in argv
    argv = [a for a in argv if a != "--record"]
    if not argv:
        print("usage: python -m nadro.char.agreement [--record] RAW.json ...", file=sys.stderr)
        return 2
    comps: list[Comparison] = []
    try:
        for path in argv:
            comps += compare_raw(load_raw(path), path)
    except NadroError as e:
        print(f"nadro agreement: error: {e}", file=sys.stderr)
        return 2
    d = decide(comps)
    print(report(d.verdicts, comps, d.kit_verdicts, d.group_verdicts), end="")
    if record:
        for path in record_misses(d):
            print(f"recorded {path}")
    return 0 if d.ok and not d.left_out and not d.groups_left_out else 1


if __name__ == "__main__":
    sys.exit(main())
