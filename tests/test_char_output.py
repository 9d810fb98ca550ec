"""Results stay with their run (issue 7, item 4): ``nadro char -o DIR`` records its kit-agreement
verdicts under ``DIR/results/``, never in the repository's build/results, and ``nadro unmet
--results DIR`` reads them from there.

One real run, typed as a user types it from a folder other than the repository's root: hd buf_8
at the corner's own voltage (1.80 V, so that the kit agreement of section 9 is judged), on three
ngspice workers.
"""
from __future__ import annotations

import json
import subprocess
import time
from pathlib import Path

import pytest

from conftest import BUILD, REPO

NADRO = REPO / ".venv" / "bin" / "nadro"
TT = "tt_025C_1v80"


def nadro(cwd: Path, *args: str) -> subprocess.CompletedProcess:
    assert NADRO.is_file(), f"{NADRO}: no nadro in the venv (run bash .ci/setup)"
    return subprocess.run([str(NADRO), *args], cwd=cwd, capture_output=True, text=True)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    work = tmp_path_factory.mktemp("charout")
    (work / "cells.txt").write_text("buf_8\n")
    before = {p: p.stat().st_mtime for p in (BUILD / "results").glob("*.json")} \
        if (BUILD / "results").is_dir() else {}
    t0 = time.time()
    r = nadro(work, "char", "--kit", "hd", "--cells", "cells.txt", "--supplies", "1.80",
              "--jobs", "3", "-o", "mine/")
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    return work, before, t0


def test_verdicts_are_written_under_the_output_folder(run):
    work, before, t0 = run
    rec = work / "mine" / "results" / f"kit_agreement_hd_{TT}.json"
    assert rec.is_file(), f"{rec}: nadro char recorded no kit agreement under its -o folder"
    data = json.loads(rec.read_text())
    assert data["check"] == f"kit_agreement_hd_{TT}" and isinstance(data["misses"], list)
    # the repository's build/results is not written by this run
    after = {p: p.stat().st_mtime for p in (BUILD / "results").glob("*.json")} \
        if (BUILD / "results").is_dir() else {}
    changed = [p.name for p, m in after.items() if m >= t0 and before.get(p) != m]
    assert not [n for n in changed if n.startswith("kit_agreement_")], changed


def test_unmet_reads_them_from_there(run):
    work, _, _ = run
    rec = work / "mine" / "results" / f"kit_agreement_hd_{TT}.json"
    data = json.loads(rec.read_text())
    # A miss planted into the run's own record is what nadro unmet --results lists.
    planted = {"item": "hd buf_8 tt_025C_1v80 kit agreement", "reason": "planted: median 30 %"}
    rec.write_text(json.dumps({"check": data["check"], "misses": [planted]}))
    try:
        r = nadro(work, "unmet", "--results", "mine/")
        assert r.returncode in (0, 1), r.stderr
        line = [ln for ln in r.stdout.splitlines() if "planted: median 30 %" in ln]
        assert len(line) == 1 and line[0].startswith(f"miss (kit_agreement_hd_{TT})")
        # the results folder itself may be given as well
        r = nadro(work, "unmet", "--results", "mine/results")
        assert sum("planted: median 30 %" in ln for ln in r.stdout.splitlines()) == 1
    finally:
        rec.write_text(json.dumps(data))


def test_unmet_says_when_the_run_recorded_nothing(tmp_path):
    # A char output folder without results/ is an unreadable row and exit 1, never an empty
    # (met) list part.
    (tmp_path / "mine" / "raw").mkdir(parents=True)
    (tmp_path / "mine" / "raw" / "char_run.json").write_text("{}")
    r = nadro(tmp_path, "unmet", "--results", "mine")
    assert r.returncode == 1
    assert "no such folder" in r.stdout and "mine/results" in r.stdout


def test_a_folder_holds_the_libraries_of_one_run(tmp_path):
    # Issue 20, item 1: characterise into a folder at 1.80, 1.76 and 1.72 V, then again into the
    # same folder at 1.80 and 1.76 V: the 1.72 V library and its raw results of the first run
    # are gone, the second run says so, and nadro droop on that folder reads its two steps only.
    (tmp_path / "cells.txt").write_text("buf_8\n")
    first = nadro(tmp_path, "char", "--kit", "hd", "--cells", "cells.txt", "--supplies",
                  "1.80,1.76,1.72", "--jobs", "3", "-o", "out/")
    assert first.returncode == 0, first.stderr
    libs = sorted(p.name for p in (tmp_path / "out").glob("*.lib"))
    assert libs == [f"sky130_fd_sc_hd__tt_025C_{t}.lib" for t in ("1v72", "1v76", "1v80")]
    (tmp_path / "out" / "notes.txt").write_text("a file of the user's\n")
    second = nadro(tmp_path, "char", "--kit", "hd", "--cells", "cells.txt", "--supplies",
                   "1.80,1.76", "--jobs", "3", "-o", "out/")
    assert second.returncode == 0, second.stderr
    assert ("removed 2 file(s) of an earlier run that this run did not write: "
            "sky130_fd_sc_hd__tt_025C_1v72.lib, sky130_fd_sc_hd__tt_025C_1v72.json") in second.stdout
    assert sorted(p.name for p in (tmp_path / "out").glob("*.lib")) == [
        f"sky130_fd_sc_hd__tt_025C_{t}.lib" for t in ("1v76", "1v80")]
    assert not (tmp_path / "out" / "raw" / "sky130_fd_sc_hd__tt_025C_1v72.json").exists()
    assert (tmp_path / "out" / "notes.txt").is_file()          # not a library: kept
    (tmp_path / "top.v").write_text("module top (a, y);\n  input a;\n  output y;\n"
                                    "  sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(y));\nendmodule\n")
    (tmp_path / "drops.csv").write_text("instance,vdd\nu1,1.73\n")
    d = nadro(tmp_path, "droop", "top.v", "drops.csv", "--libs", "out/", "-o", "top.sdf")
    # 1.73 V lies below the lowest step the folder holds now (1.76 V): refused, naming both;
    # with the first run's 1.72 V library still there it would have taken that one
    assert d.returncode == 2 and "1.73" in d.stderr and "1.76" in d.stderr, d.stderr
