"""Section 6: the time step is fine enough that halving it moves no delay by more than 0.1 ps.

nadro's sweeps (nadro.char.tables) are run twice on the corners and the middle of each kit's
nand3_4 table, input rising and falling: once with the step rule as it is, once with every
maximum step halved (step_scale 0.5).  Reference: the same run at half the step."""
from __future__ import annotations

import pytest

from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.liberty.header import Header
from nadro.char.tables import Sweep
from nadro.kits import get_kit
from nadro.limits import TIMESTEP_DELAY_NS
from nadro.spice.models import model_file
from nadro.spice.netlist import cell_netlist
from nadro.spice.runner import RunPool

CORNER = "tt_025C_1v80"


def sweeps(kit_name: str, scale: float) -> list[Sweep]:
    kit = get_kit(kit_name)
    lib = kit_library(kit, CORNER, ["nand3_4"])
    cell = lib.cell(kit.cell("nand3_4"))
    net = cell_netlist(kit, "nand3_4")
    arc = cell_arcs(lib, cell.name)[0]
    t = arc.table("cell_fall")
    s, c = t.index_1, t.index_2
    points = [(s[0], c[0]),        # fastest corner of the table
              (s[-1], c[-1]),      # slowest corner
              (s[0], c[-1]),       # sharp input, largest load
              (s[-1], c[0]),       # slowest input, smallest load
              (s[3], c[3])]
    h = Header.from_library(lib)
    models = model_file(CORNER, net.devices)
    return [Sweep(kit, CORNER, h, cell, net, arc, rises, 1.8, points, models, scale)
            for rises in (True, False)]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    jobs = []
    for kit in ("hd", "hdll"):
        jobs += sweeps(kit, 1.0) + sweeps(kit, 0.5)
    pool = RunPool(tmp_path_factory.mktemp("timestep") / "runs", 4, echo=lambda s: None)
    return pool.map(jobs)


def test_halving_the_step_moves_nothing_by_more_than_0p1_ps(results):
    assert TIMESTEP_DELAY_NS == pytest.approx(0.1e-3)
    pairs = [(r1, r2) for r1 in results for r2 in results
             if r1.sweep.step_scale == 1.0 and r2.sweep.step_scale == 0.5
             and r1.sweep.kit == r2.sweep.kit and r1.sweep.input_rises == r2.sweep.input_rises]
    assert len(pairs) == 4
    worst = 0.0
    for r1, r2 in pairs:
        assert list(r1.values) == list(r2.values)
        for pt, m1 in r1.values.items():
            m2 = r2.values[pt]
            assert m1.raw["window"] == m2.raw["window"]      # same window, finer step only
            for a, b in ((m1.delay, m2.delay), (m1.transition, m2.transition)):
                worst = max(worst, abs(a - b))
                assert abs(a - b) <= TIMESTEP_DELAY_NS, (r1.sweep.label, pt, a, b)
    assert worst > 0.0          # the two runs did differ: the step was changed


def test_values_are_physical(results):
    for r in results:
        for (slew, load), m in r.values.items():
            assert 0.001 < m.transition < 5.0              # ns
            assert -0.5 < m.delay < 5.0
