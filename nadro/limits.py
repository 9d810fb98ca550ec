"""The limits of the specification (sections 6, 9 and 12), in one place, and the one rule that
judges against the limits of section 9.

Error is (nadro - reference) / reference.  "X or Y, whichever is larger" passes when
|nadro - reference| <= max(X * |reference|, Y).  tests/test_spec_values.py compares every number
here with the specification's text, read through :mod:`nadro.specdoc`
(:func:`nadro.specdoc.performance_limits`, :func:`nadro.specdoc.measurement_constants`).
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
# Section 6: three_state_disable ends when the released output has moved 10 % of the supply
# from its driven level.
DISABLE_MOVE_PCT = 10.0
# Section 6: constraint bisection to within 1 ps.
BISECTION_NS = 1e-3
# Section 6: a constraint is where the clock-to-output delay has degraded by the timing group's
# own violation_delay_degrade_pct, 10 in both kits (tests/test_spec_values.py reads it from every
# timing group of the kits' Liberty that carries it).
VIOLATION_DELAY_DEGRADE_PCT = 10.0

# Section 12, performance (measured by ``make bench``; judged by nadro.unmet.bench_rows).
PARSE_WALL_RATIO = 2.0          # parse the hd tt library: wall time at most 2x OpenSTA's
PARSE_PEAK_GIB = 1.0            # ... and peak memory at most 1 GiB
CHAR_OVERHEAD = 1.1             # characterisation wall time at most 1.1x ngspice time / workers
PARALLEL_EFFICIENCY = 0.90      # at least 90 % from one worker to the machine's cores
WHOLE_LIST_MINUTES = 10.0       # the whole cell list, both kits, tt, six steps: at most 10 min
WHOLE_LIST_CORES = 8            # ... on 8 cores
TRANSIENTS_PER_ENTRY = 1.5      # transients per delay-table entry, at most 1.5 on average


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
