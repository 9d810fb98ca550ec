"""The time step and the settle window of the capacitance runs (nadro.char.capacitance).

Time step: the source's breakpoint grid (EDGE_POINTS on the edge, ratio GROWTH after it) is
halved (twice the edge points, the square root of the ratio) and every reported charge must
move by less than 0.1 %.  Settle window: doubling it changes the reported charge by less than
0.1 % (the rule of the module).  Points: hd and hdll nand3_4 at 1.62 V (the lowest step, the
slowest settling), pin A output switching (all stack nodes driven), pin B output switching on the
falling input (a floating stack node: a slow drift), pin A output held on the rising input (the
longest window, microseconds).
"""
from __future__ import annotations

import math

import pytest

from nadro.char import capacitance as cap
from nadro.kits import get_kit

CORNER = "tt_025C_1v80"
V = 1.62
# (pin, mode, rising)
POINTS = [("A", cap.SWITCHING, True), ("A", cap.SWITCHING, False), ("B", cap.SWITCHING, False),
          ("A", cap.HELD, True)]


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_halving_the_time_grid_moves_no_charge_by_more_than_0_1_percent(kit, tmp_path):
    setups = {s.pin: s for s in cap.pin_setups(get_kit(kit), "nand3_4", CORNER)}
    jobs = []
    for pin, mode, rising in POINTS:
        jobs.append(cap.CapRun(setups[pin], V, mode, rising))
        jobs.append(cap.CapRun(setups[pin], V, mode, rising, edge_points=2 * cap.EDGE_POINTS,
                               growth=math.sqrt(cap.GROWTH)))
    results, _ = cap.run_jobs(jobs, 3, tmp_path, echo=lambda s: None)
    for i in range(0, len(jobs), 2):
        job, base, fine = jobs[i], results[i], results[i + 1]
        k = base.checkpoint
        # The reported charge against the same checkpoint on the halved grid.
        moved = abs(fine.charges[k] - base.charges[k]) / base.charges[k]
        assert moved < 1e-3, f"{job.what}: halving the grid moves the charge {moved * 100:.3f} %"
        # The settle rule held: doubling the window moves the charge by less than 0.1 %.
        ext = abs(base.charges[k + 1] - base.charges[k]) / base.charges[k]
        assert ext < cap.SETTLE_REL, f"{job.what}: doubling the window moves {ext * 100:.3f} %"
        # 5 to 10 fF: every pin and mode of nand3_4 in both kits (nadro runs of 2026-12-17:
        # 5.4 fF held A rise in hd to 8.9 fF switching A in hdll).
        assert 0.005 < base.capacitance < 0.010, (job.what, base.capacitance)
