"""The limits of the specification, section 9, and the one rule that judges against them.

Error is (nadro - reference) / reference.  "X or Y, whichever is larger" passes when
|nadro - reference| <= max(X * |reference|, Y).  tests/test_spec_values.py compares these
numbers with the specification's table.
"""
from __future__ import annotations

from dataclasses import dataclass

# Units: times in ns and capacitances in pF, as in the kits' headers (time_unit 1ns,
# capacitive_load_unit 1 pf); the absolute terms are given here in those units.
CAP_REL = 0.05            # capacitance at unseen supplies: 5 %
CAP_ABS_PF = 0.1e-3       # ... or 0.1 fF
SCALE_REL = 0.05          # scaled delay at unseen supplies: 5 %
SCALE_ABS_NS = 2e-3       # ... or 2 ps
PATH_REL = 0.10           # drooped path: 10 %
KIT_MEDIAN_REL = 0.25     # kit agreement: median absolute error at most 25 %
LAYOUT_KIT_MEDIAN_REL = 0.05  # section 13: layout-extracted cells, at most 5 % median

# Section 6: time step fine enough that halving it moves no delay by more than 0.1 ps.
TIMESTEP_DELAY_NS = 0.1e-3
# Section 6: constraint bisection to within 1 ps.
BISECTION_NS = 1e-3


@dataclass(frozen=True)
class Verdict:
    ok: bool
    error: float       # relative error (nadro - ref) / ref; inf when ref is 0 and nadro is not
    abs_error: float   # nadro - ref


def rel_error(nadro: float, ref: float) -> float:
    if ref == 0.0:
        return 0.0 if nadro == 0.0 else float("inf")
    return (nadro - ref) / ref


def judge(nadro: float, ref: float, rel: float, abs_: float = 0.0) -> Verdict:
    """Pass when |nadro - ref| <= max(rel * |ref|, abs_)."""
    diff = nadro - ref
    ok = abs(diff) <= max(rel * abs(ref), abs_)
    return Verdict(ok, rel_error(nadro, ref), diff)
