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

from test_cap_command import kit_agreement_limit, kit_pin_caps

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
    kit_caps, limit = kit_pin_caps(kit), kit_agreement_limit()
    for i in range(0, len(jobs), 2):
        job, base, fine = jobs[i], results[i], results[i + 1]
        k = base.checkpoint
        # The reported charge against the same checkpoint on the halved grid.
        moved = abs(fine.charges[k] - base.charges[k]) / base.charges[k]
        assert moved < 1e-3, f"{job.what}: halving the grid moves the charge {moved * 100:.3f} %"
        # The settle rule held: doubling the window moves the charge by less than 0.1 %.
        ext = abs(base.charges[k + 1] - base.charges[k]) / base.charges[k]
        assert ext < cap.SETTLE_REL, f"{job.what}: doubling the window moves {ext * 100:.3f} %"
        # The charges are real pin capacitances, not noise that happens to be stable: a
        # switching run within the kit agreement limit of section 9 (25 %) of the kit's own tt
        # Liberty value of that pin and edge (listed at 1.80 V only: a check of size that
        # catches a unit slip or a factor of 2, not the kit agreement of section 9); the held
        # run positive and below the switching run of the same pin and edge (the Miller part is
        # positive).
        if job.mode == cap.SWITCHING:
            want = kit_caps[job.setup.pin][f"{job.edge}_capacitance"]
            assert abs(base.capacitance - want) <= limit * want, (
                f"{job.what}: {base.capacitance * 1e3:.4f} fF, kit tt Liberty {want * 1e3:.4f} fF")
        else:
            switching = next(r for j, r in zip(jobs[::2], results[::2])
                             if (j.setup.pin, j.mode, j.rising)
                             == (job.setup.pin, cap.SWITCHING, job.rising))
            assert 0.0 < base.capacitance < switching.capacitance, (
                f"{job.what}: held {base.capacitance * 1e3:.4f} fF, switching "
                f"{switching.capacitance * 1e3:.4f} fF")
