"""nadro droop takes its steps from the libraries of --libs (specification, section 7): stand-in
libraries at 20 mV and at 50 mV steps, a supply above the highest step, and the command as a user
types it with the record it leaves for nadro correlate.

The stand-ins are those of tests/test_droop_sdf.py (tests/fixtures/sta/standin.py: cut-down copies
of the hd kit's shipped tt Liberty under each step's library name and voltage), here with
nand3_4 only, the cell of tests/fixtures/droop/chains.v.  Which library an instance took is read
from the droop session's arc dump (library/cell as OpenSTA used it).  Kept apart from
tests/test_droop_sdf.py, which the planted bug sdf_min_for_max runs whole.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nadro.droop.sdf import read_arc_dump, write_droop_sdf
from nadro.supply import tag

import test_droop_sdf as base

DROOP = base.DROOP
NAND = base.NAND


# ---------------------------------------------------------------------------------------------
# The steps come from the libraries of --libs (section 7): stand-ins at 20 mV and at 50 mV.
# The step each chains.v instance takes, labelled by reading each record of chains_drops.csv
# against the grid written beside it (the nearest step at or below the supply, unrounded).

TT_20MV = [1.80, 1.78, 1.76, 1.74, 1.72, 1.70, 1.68, 1.66, 1.64, 1.62]
TT_50MV = [1.80, 1.75, 1.70, 1.65, 1.62]
STEP_OF_GRID = {
    "20mV": {"c0_s0": 1.80,       # 1.80, on the step
             "c0_s1": 1.74,       # 1.7599, 0.1 mV under 1.76
             "c0_s2": 1.62,       # 1.62, the lowest step
             "c1_s0": 1.62,       # 1.625
             "c1_s1": 1.76,       # 1.76, on the step
             "c1_s2": 1.72,       # 1.7201
             "c1_s3[0]": 1.78},   # 1.79
    "50mV": {"c0_s0": 1.80, "c0_s1": 1.75, "c0_s2": 1.62, "c1_s0": 1.62,
             "c1_s1": 1.75,       # 1.76
             "c1_s2": 1.70,       # 1.7201
             "c1_s3[0]": 1.75},   # 1.79
}
GRIDS = {"20mV": TT_20MV, "50mV": TT_50MV}


@pytest.fixture(scope="module")
def grid_libs(tmp_path_factory) -> dict[str, Path]:
    out = {}
    for name, steps in GRIDS.items():
        folder = tmp_path_factory.mktemp(f"vdd_{name}")
        base._standin().make_steps(folder, [NAND], steps)
        out[name] = folder
    return out


def session_libraries(r) -> dict[str, str]:
    return {i.name: i.lib_cell for i in read_arc_dump(r.run_dir / "arcs.tsv")}


@pytest.mark.parametrize("grid", ["20mV", "50mV"])
def test_droop_takes_the_steps_of_the_libraries(grid_libs, tmp_path, grid):
    """20 mV and 50 mV libraries: each instance takes the library of its step on that grid
    (a 50 mV folder failed with "no such library" when the steps were rebuilt at 40 mV)."""
    r = base.droop(grid_libs[grid], tmp_path, "chains")
    assert list(r.plan.grids["hd"].steps) == GRIDS[grid]
    assert r.plan.grids["hd"].folder == grid_libs[grid]
    assert r.plan.step == STEP_OF_GRID[grid] and r.plan.above == []
    got = session_libraries(r)
    for inst, v in STEP_OF_GRID[grid].items():
        assert got[inst] == f"sky130_fd_sc_hd__tt_025C_{tag(v)}/{NAND}_{tag(v)}", (
            f"{inst}: OpenSTA used {got[inst]}, not the {grid} library of {v:.2f} V")
    assert (r.check.cell_arcs, r.check.annotated) == (21, 21)


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_supplies_above_the_highest_step_take_it_and_are_counted(grid_libs, tmp_path, order):
    """c0_s0 at 1.85 V and c1_s3[0] at 1.8001 V are above the highest step (1.80 V): both take
    it and the plan counts two; c1_s1 on the step (1.80 V) is not counted.  The rows in both
    orders give the same."""
    rows = ["c0_s0,1.85", "c0_s1,1.7599", "c0_s2,1.62", "c1_s0,1.625", "c1_s1,1.80",
            "c1_s2,1.7201", "\\c1_s3[0],1.8001"]
    if order == "reversed":
        rows = rows[::-1]
    drops = tmp_path / "drops.csv"
    drops.write_text("instance,vdd\n" + "\n".join(rows) + "\n")
    r = write_droop_sdf(DROOP / "chains.v", drops, grid_libs["50mV"], tmp_path / "chains.sdf",
                        sdc=DROOP / "chains.sdc", run_dir=tmp_path / "run")
    assert sorted(r.plan.above) == ["c0_s0", "c1_s3[0]"]
    assert {i: r.plan.step[i] for i in ("c0_s0", "c1_s1", "c1_s3[0]")} == \
        {"c0_s0": 1.80, "c1_s1": 1.80, "c1_s3[0]": 1.80}
    got = session_libraries(r)
    assert got["c0_s0"] == got["c1_s3[0]"] == f"sky130_fd_sc_hd__tt_025C_1v80/{NAND}_1v80"


def test_droop_as_typed_with_50mV_libraries(grid_libs, tmp_path):
    """`nadro droop top.v drops.csv --libs build/vdd/ -o top.sdf` in a folder holding them, the
    libraries at 50 mV: exit 0, the count of supplies above the highest step in the output
    line, the steps read, and the record for nadro correlate with a copy of drops.csv."""
    (tmp_path / "build").mkdir()
    shutil.copytree(grid_libs["50mV"], tmp_path / "build" / "vdd")
    shutil.copy(DROOP / "chains.v", tmp_path / "top.v")
    text = (DROOP / "chains_drops.csv").read_text().replace("c0_s0,1.80", "c0_s0,1.83")
    (tmp_path / "drops.csv").write_text(text)
    exe = Path(sys.executable).parent / "nadro"
    p = subprocess.run([str(exe), "droop", "top.v", "drops.csv", "--libs", "build/vdd/", "-o",
                        "top.sdf"], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "no such library" not in p.stdout + p.stderr
    assert p.stdout.splitlines()[0] == (
        "top.sdf: 7 instances, every cell arc annotated; steps used: 1.80, 1.75, 1.70, 1.62 V; "
        "above the highest step (each took it): 1 instance(s)"), p.stdout
    assert "supply steps read: hd 1.80, 1.75, 1.70, 1.65, 1.62 V (the libraries of build/vdd)" \
        in p.stdout, p.stdout
    record = json.loads((tmp_path / "top.droop" / "droop.json").read_text())
    assert record["netlist"] == str((tmp_path / "top.v").resolve())
    assert record["drops"] == str((tmp_path / "drops.csv").resolve())
    assert Path(record["drops_copy"]).read_text() == text
    assert record["libs"] == str((tmp_path / "build" / "vdd").resolve())
    assert record["sdf"] == str((tmp_path / "top.sdf").resolve())
    assert record["above_highest_step"] == ["c0_s0"]
    assert record["steps"] == {"hd": TT_50MV} and record["spef"] is None
