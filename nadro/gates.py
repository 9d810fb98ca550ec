"""Judging many comparisons against one limit, and printing the result as plain text.

A gate passes only when it judged at least one comparison and every one passed.  Errors are
(nadro - reference) / reference (specification, section 9).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .errors import NadroError
from .limits import Verdict, judge


@dataclass(frozen=True)
class Comparison:
    item: str          # names kit, cell, arc, entry, point and supply (or path)
    nadro: float
    reference: float
    kit: str = ""      # the kit of the item, for the histograms per kit (section 9)
    kind: str = ""     # its arc class (timing gates) or quantity (capacitance), for the same


@dataclass
class GateResult:
    name: str
    rel: float
    abs_: float
    judged: list[tuple[Comparison, Verdict]] = field(default_factory=list)

    @property
    def failures(self) -> list[tuple[Comparison, Verdict]]:
        return [(c, v) for c, v in self.judged if not v.ok]

    @property
    def ok(self) -> bool:
        return bool(self.judged) and not self.failures

    def worst(self) -> tuple[Comparison, Verdict]:
        """The comparison with the greatest |nadro - reference| beyond its allowance."""
        if not self.judged:
            raise NadroError(f"gate {self.name}: nothing was judged")
        return max(self.judged, key=lambda cv: _excess(cv[0], self.rel, self.abs_))


def _excess(c: Comparison, rel: float, abs_: float) -> float:
    """|nadro - ref| minus what the limit allows: > 0 fails."""
    return abs(c.nadro - c.reference) - max(rel * abs(c.reference), abs_)


def run_gate(name: str, comparisons: list[Comparison], rel: float, abs_: float = 0.0) -> GateResult:
    """Judge each comparison: passes when |nadro - ref| <= max(rel*|ref|, abs_)."""
    res = GateResult(name, rel, abs_)
    for c in comparisons:
        if not (math.isfinite(c.nadro) and math.isfinite(c.reference)):
            raise NadroError(f"gate {name}: {c.item}: not a number (nadro {c.nadro}, "
                             f"reference {c.reference})")
        res.judged.append((c, judge(c.nadro, c.reference, rel, abs_)))
    return res


def require_pass(res: GateResult) -> None:
    """Raise NadroError naming every failing item (or the empty gate)."""
    if not res.judged:
        raise NadroError(f"gate {res.name}: nothing was judged: the check did not run")
    if res.failures:
        lines = [f"{c.item}: nadro {c.nadro:.6g}, reference {c.reference:.6g}, "
                 f"error {v.error * 100:+.2f} %" for c, v in res.failures[:20]]
        more = f" (and {len(res.failures) - 20} more)" if len(res.failures) > 20 else ""
        raise NadroError(f"gate {res.name}: {len(res.failures)} of {len(res.judged)} miss "
                         f"the limit: " + "; ".join(lines) + more)


def histogram(errors: list[float], edges: list[float] | None = None, width: int = 40) -> str:
    """A plain-text histogram of relative errors (as fractions), printed in percent."""
    if not errors:
        return "  (no values)\n"
    edges = edges or [-1.0, -0.5, -0.25, -0.1, -0.05, -0.02, 0.0, 0.02, 0.05, 0.1, 0.25, 0.5, 1.0]
    bins = [(-math.inf, edges[0])] + list(zip(edges, edges[1:])) + [(edges[-1], math.inf)]
    counts = [sum(1 for e in errors if lo <= e < hi) for lo, hi in bins]
    top = max(counts) or 1
    out = []
    for (lo, hi), n in zip(bins, counts):
        lo_s = "-inf" if lo == -math.inf else f"{lo * 100:+.0f}%"
        hi_s = "+inf" if hi == math.inf else f"{hi * 100:+.0f}%"
        bar = "#" * max(1 if n else 0, round(n / top * width))
        out.append(f"  [{lo_s:>6}, {hi_s:>6})  {n:6d}  {bar}")
    return "\n".join(out) + "\n"


def histograms(res: GateResult, kind_name: str = "arc class") -> str:
    """Error histograms of a gate's judged items per kit (every kind together) and per kind and
    kit (specification, section 9: "per arc class and per kit"); an item without a kit or kind
    is an error naming it, so that no item drops out of the histograms unseen."""
    by_kit: dict[str, list[float]] = {}
    by_kind: dict[tuple[str, str], list[float]] = {}
    for c, v in res.judged:
        if not c.kit or not c.kind:
            raise NadroError(f"gate {res.name}: {c.item}: no kit or {kind_name} for the histograms")
        by_kit.setdefault(c.kit, []).append(v.error)
        by_kind.setdefault((c.kind, c.kit), []).append(v.error)
    if not by_kit:
        raise NadroError(f"gate {res.name}: nothing was judged: no histogram")
    parts = [f"kit {k}, every {kind_name}, error (nadro - reference) / reference: "
             f"{len(e)} entries\n" + histogram(e) for k, e in sorted(by_kit.items())]
    parts += [f"{kind_name} {a}, kit {k}: {len(e)} entries\n" + histogram(e)
              for (a, k), e in sorted(by_kind.items())]
    return "\n".join(parts)


def format_result(res: GateResult, limit_text: str) -> str:
    n, f = len(res.judged), len(res.failures)
    lines = [f"{res.name}: {'PASS' if res.ok else 'FAIL'} ({n} judged, {f} miss; limit {limit_text})"]
    if res.judged:
        c, v = res.worst()
        lines.append(f"  worst: {c.item}: nadro {c.nadro:.6g}, reference {c.reference:.6g}, "
                     f"error {v.error * 100:+.2f} %")
    for c, v in res.failures[:20]:
        lines.append(f"  MISS {c.item}: nadro {c.nadro:.6g}, reference {c.reference:.6g}, "
                     f"error {v.error * 100:+.2f} %")
    return "\n".join(lines) + "\n"
