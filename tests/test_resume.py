"""Interrupt and resume of ``nadro char`` and ``nadro cap`` as a user types them (specification,
section 2; issue 7, item 5).

Every command runs as a subprocess (``.venv/bin/nadro``) in its own session, its working folder a
tmp folder (never the repository's root).  The char run is hd nand3_4 at 1.78 V, an unseen supply
(so ``--table-indices 0,-1`` may be used), on 2 workers: 6 delay runs and 6 capacitance runs of
about a second each.  The test waits until the progress shows at least :data:`K_MIN` finished runs,
then interrupts in one of three ways: SIGINT to the nadro process alone, SIGTERM to it alone, or
SIGINT to its process group (Ctrl-C at a terminal, which reaches ngspice too).  It requires exit
status 130, one line saying how many runs finished, no traceback, every ngspice process of the run
gone once nadro has exited, fewer runs finished than planned (the proof that the interrupt
stopped the command: by count, never by the machine's speed; the seconds are reported only), and
no library under the output name.  Run again, the
command must say that it reused exactly the runs that the interrupted line counted, and write a
library byte-identical to that of an uninterrupted run in another folder.  The raw JSON of the two
holds wall and ngspice seconds (and which runs were reused), which differ from run to run: it is
compared apart from those timing fields, every measured value and raw crossing time included.

A change of supply or corner reuses nothing: the same folder run again at another supply and at
ss_n40C_1v44 says "reused 0".  tests/test_spice_runner.py tests the key itself (supply, corner,
deck template, model file, spinit) and the pool's interrupt.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

import pytest

from conftest import write_report
from test_spice_runner import ngspice_under

REPO = Path(__file__).resolve().parents[1]
NADRO = REPO / ".venv" / "bin" / "nadro"
CHAR = "char --kit hd --cells cells.txt --supplies 1.78 --table-indices 0,-1 --jobs 2 -o out/"
LIB = "sky130_fd_sc_hd__tt_025C_1v78.lib"
RAW = "raw/sky130_fd_sc_hd__tt_025C_1v78.json"
PLANNED = 12            # 6 delay runs (3 arcs x 2 edges) and 6 capacitance runs (3 pins x 2 edges)
CAP = "cap --kit hd --cells cells.txt --supplies 1.78,1.74 --jobs 2 -o cap.json"
CAP_PLANNED = 24        # 3 pins x 2 supplies x (switching, held) x 2 edges
K_MIN = 3               # interrupt once the progress shows at least this many finished runs
PROGRESS = re.compile(r"^\[\s*(\d+)/(\d+)\]", re.M)
TIMING = {"seconds", "reused"}          # per run in raw/<library>.json


def _work(tmp_path: Path, name: str) -> Path:
    work = tmp_path / name
    work.mkdir()
    (work / "cells.txt").write_text("nand3_4\n")
    return work


def _run(work: Path, line: str) -> subprocess.CompletedProcess:
    r = subprocess.run([str(NADRO)] + line.split(), cwd=work, capture_output=True, text=True)
    assert "Traceback" not in r.stdout + r.stderr, r.stderr[-3000:]
    assert r.returncode == 0, r.stderr[-3000:]
    return r


def _reused(text: str, planned: int) -> list[int]:
    """Every "reused N of <planned> runs" of the output (the plan line and the last line)."""
    return [int(n) for n in re.findall(rf"reused (\d+) of {planned} runs", text)]


def _interrupt(work: Path, line: str, how: str) -> tuple[int, str, float, float]:
    """Run ``line`` in ``work``, interrupt it (``how``) once K_MIN runs finished; return
    (finished runs seen before the signal, stdout + stderr, seconds until no ngspice of the run
    was left, seconds until nadro exited)."""
    p = subprocess.Popen([str(NADRO)] + line.split(), cwd=work, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, start_new_session=True)
    seen = threading.Event()
    got: dict[str, list[str]] = {"out": [], "err": []}
    finished = [0]

    def read(stream, into):
        for text in stream:
            into.append(text)
            m = PROGRESS.match(text)
            if m:
                finished[0] = max(finished[0], int(m.group(1)))
                if finished[0] >= K_MIN:
                    seen.set()

    readers = [threading.Thread(target=read, args=(p.stdout, got["out"]), daemon=True),
               threading.Thread(target=read, args=(p.stderr, got["err"]), daemon=True)]
    for t in readers:
        t.start()
    try:
        # wait for the K_MIN-th finished run (a count); a command that ends first fails here
        while not seen.wait(0.05):
            assert p.poll() is None, "the command ended before K_MIN runs were seen finished"
        assert p.poll() is None, "the command ended before it was interrupted"
        k = finished[0]
        t0 = time.monotonic()
        if how == "SIGINT to the group":
            os.killpg(p.pid, signal.SIGINT)
        else:
            p.send_signal(signal.SIGINT if how == "SIGINT" else signal.SIGTERM)
        while ngspice_under(work) and p.poll() is None:
            time.sleep(0.005)
        stopped = time.monotonic() - t0
        code = p.wait()
        exited = time.monotonic() - t0
    finally:
        if p.poll() is None:            # a failed check: leave no process of the run behind
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
    for t in readers:
        t.join(5)
    assert code == 130, "".join(got["err"])[-3000:]
    return k, "".join(got["out"]) + "".join(got["err"]), stopped, exited


def _measured(raw: dict) -> dict:
    """A raw library record without its timing fields."""
    raw = json.loads(json.dumps(raw))
    for run in raw["runs"]:
        for k in TIMING:
            run.pop(k, None)
    return raw


@pytest.fixture(scope="module")
def reference(tmp_path_factory) -> Path:
    """An uninterrupted run of the char command, in a folder of its own."""
    work = _work(tmp_path_factory.mktemp("resume"), "reference")
    r = _run(work, CHAR)
    assert _reused(r.stdout, PLANNED) == [0, 0]
    return work


@pytest.mark.parametrize("how", ["SIGINT", "SIGTERM", "SIGINT to the group"])
def test_char_interrupted_then_resumed(tmp_path, reference, how):
    work = _work(tmp_path, "work")
    k, text, stopped, exited = _interrupt(work, CHAR, how)
    write_report(f"interrupt_char_{how.replace(' ', '_')}",
                 f"{how}: {k} runs seen finished; ngspice gone after {stopped:.3f} s, nadro "
                 f"exited after {exited:.3f} s (reported, not judged)")
    assert "Traceback" not in text
    lines = [s for s in text.splitlines() if "interrupted" in s]
    assert len(lines) == 1, text
    m = re.fullmatch(rf"nadro char: interrupted: (\d+) of {PLANNED} ngspice runs finished; run "
                     r"the same command again to reuse them", lines[0])
    assert m, lines[0]
    finished = int(m.group(1))
    assert K_MIN <= k <= finished < PLANNED
    assert ngspice_under(work) == [], f"ngspice runs still there after nadro exited ({how})"
    out = work / "out"
    assert not list(out.glob("*.lib")), "a library under the output name"
    assert not (out / "raw").exists() and not (out / "report.txt").exists()
    assert not [p for p in work.rglob("*") if ".part" in p.name]
    assert len(list((out / "runs" / "done").glob("*.out"))) == finished

    # run again, as typed: the finished runs are reused, the result is that of one whole run
    r = _run(work, CHAR)
    assert _reused(r.stdout, PLANNED) == [finished, finished], r.stdout
    assert (out / LIB).read_bytes() == (reference / "out" / LIB).read_bytes()
    mine, ref = (json.loads((f / "out" / RAW).read_text()) for f in (work, reference))
    assert _measured(mine) == _measured(ref)
    assert sum(run["reused"] for run in mine["runs"]) <= finished
    stats, ref_stats = (json.loads((f / "out" / "raw" / "char_run.json").read_text())
                        for f in (work, reference))
    assert stats["reused_runs"] == finished and stats["new_runs"] == PLANNED - finished
    assert ref_stats["reused_runs"] == 0
    # the reused runs' transients are not counted as made now; the per-entry figure counts all
    assert stats["transients"] + stats["reused_transients"] == ref_stats["transients"]
    assert stats["transients_per_entry"] == ref_stats["transients_per_entry"]
    assert stats["transients"] < ref_stats["transients"]
    assert f"{finished} of them reused" in (out / "report.txt").read_text()


@pytest.mark.parametrize("change", ["--supplies 1.74", "--corner ss_n40C_1v44 --supplies 1.40"])
def test_another_supply_or_corner_reuses_nothing(tmp_path, reference, change):
    # The reference's folder, its 12 finished runs kept in out/runs/done, run again at another
    # supply or corner: nothing is reused.
    work = tmp_path / "work"
    shutil.copytree(reference, work)
    done = work / "out" / "runs" / "done"
    assert len(list(done.glob("*.out"))) == PLANNED
    line = CHAR.replace("--supplies 1.78", change)
    r = _run(work, line)
    assert _reused(r.stdout, PLANNED) == [0, 0], r.stdout
    assert len(list(done.glob("*.out"))) == 2 * PLANNED
    # and the first command again reuses every one of its runs
    r = _run(work, CHAR)
    assert _reused(r.stdout, PLANNED) == [PLANNED, PLANNED]
    assert (work / "out" / LIB).read_bytes() == (reference / "out" / LIB).read_bytes()


def test_cap_interrupted_then_resumed(tmp_path):
    whole = _work(tmp_path, "whole")
    r = _run(whole, CAP)
    assert _reused(r.stdout + r.stderr, CAP_PLANNED) == [0, 0]
    work = _work(tmp_path, "work")
    k, text, stopped, exited = _interrupt(work, CAP, "SIGINT")
    write_report("interrupt_cap", f"cap: {k} runs seen finished; ngspice gone after "
                 f"{stopped:.3f} s, nadro exited after {exited:.3f} s (reported, not judged)")
    lines = [s for s in text.splitlines() if "interrupted" in s]
    assert len(lines) == 1 and "Traceback" not in text, text
    m = re.fullmatch(rf"nadro cap: interrupted: (\d+) of {CAP_PLANNED} ngspice runs finished; "
                     r"run the same command again to reuse them", lines[0])
    assert m, lines[0]
    finished = int(m.group(1))
    assert K_MIN <= k <= finished < CAP_PLANNED
    assert ngspice_under(work) == []
    assert not (work / "cap.json").exists()
    runs = work / "cap.json.runs"
    assert sorted(p.name for p in runs.iterdir()) == ["done"]     # the worker folders removed
    r = _run(work, CAP)
    assert _reused(r.stdout + r.stderr, CAP_PLANNED) == [finished, finished]
    mine, ref = (json.loads((f / "cap.json").read_text()) for f in (work, whole))
    assert mine["runs"]["reused"] == finished and mine["runs"]["made"] == CAP_PLANNED - finished
    assert ref["runs"]["reused"] == 0 and ref["runs"]["made"] == CAP_PLANNED
    # every measured value the same (the "runs" entry holds wall and ngspice seconds)
    assert {k: v for k, v in mine.items() if k != "runs"} == \
        {k: v for k, v in ref.items() if k != "runs"}
