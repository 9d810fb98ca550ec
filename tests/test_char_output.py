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


def nadro(cwd: Path, *args: str, timeout: int = 900) -> subprocess.CompletedProcess:
    assert NADRO.is_file(), f"{NADRO}: no nadro in the venv (run bash .ci/setup)"
    return subprocess.run([str(NADRO), *args], cwd=cwd, capture_output=True, text=True,
                          timeout=timeout)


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
    # A char output folder without results/ is a row saying so, never an empty (met) list part.
    (tmp_path / "mine" / "raw").mkdir(parents=True)
    (tmp_path / "mine" / "raw" / "char_run.json").write_text("{}")
    r = nadro(tmp_path, "unmet", "--results", "mine")
    assert "no results under" in r.stdout and "mine/results" in r.stdout
