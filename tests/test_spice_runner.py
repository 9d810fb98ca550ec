"""ngspice runner, measurement parsing and failed runs (nadro.tools.ngspice, nadro.spice.measures)."""
from __future__ import annotations

import re
import os
import signal
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

import nadro.char.run as charrun
from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.liberty.header import Header
from nadro.char.tables import Sweep
from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.spice.measures import parse_points
from nadro.spice.models import model_file, model_text, spinit_text
from nadro.spice.netlist import cell_netlist
from nadro.spice import deck as deckmod
from conftest import write_report
from nadro.tools.ngspice import (NgspiceRunner, RunCache, RunPool, RunsInterrupted,
                                 ngspice_binary)

CORNER = "tt_025C_1v80"
SPINIT = spinit_text()       # the kit's ngspice init file, given to every runner

GOOD = """@nadro begin p000
t_in                =  1.833333e-11
t_out               =  6.697512e-11
@nadro window p000 1.46667e-10 1
@nadro end p000
@nadro begin p001
t_in                =  2.000000e-11
t_out               =  7.000000e-11
@nadro end p001
@nadro done
"""


def test_parse_points_reads_every_value():
    got = parse_points(GOOD, {"p000": ("t_in", "t_out"), "p001": ("t_in", "t_out")}, "run X")
    assert got["p000"].values == {"t_in": 1.833333e-11, "t_out": 6.697512e-11}
    assert got["p000"].window == pytest.approx(1.46667e-10)
    assert got["p000"].tries == 1
    assert got["p001"].values["t_out"] == 7e-11


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("t_out               =  7.000000e-11\n", ""), ["p001", "t_out", "missing"]),
    (GOOD.replace("@nadro end p001\n", ""), ["p001", "no result"]),
    (GOOD.replace("@nadro done\n", ""), ["does not reach"]),
    (GOOD.replace("@nadro window p000 1.46667e-10 1\n", "@nadro nosettle p000\n"),
     ["p000", "did not settle"]),
])
def test_parse_points_refuses_missing_values(text, words):
    with pytest.raises(NadroError) as e:
        parse_points(text, {"p000": ("t_in", "t_out"), "p001": ("t_in", "t_out")}, "run X",
                     {"p001": "slew 0.01 [1ns], load 0.5 [1 pf]"})
    for w in words:
        assert w in str(e.value)


def _sweep(points, models=None):
    kit = get_kit("hdll")
    lib = kit_library(kit, CORNER, ["nand3_4"])
    cell = lib.cell(kit.cell("nand3_4"))
    net = cell_netlist(kit, "nand3_4")
    arc = cell_arcs(lib, cell.name)[0]
    return Sweep(kit, CORNER, Header.from_library(lib), cell, net, arc, arc.stimuli[0], 1.8, points,
                 models or model_file(CORNER, net.devices))


def test_failed_point_is_named(tmp_path):
    # A negative load makes the transient fail at the second point only.
    sweep = _sweep([(0.01, 0.0005), (0.01, -50.0)])
    with pytest.raises(NadroError) as e:
        sweep.run(NgspiceRunner(tmp_path / "w00", spinit=SPINIT))
    msg = str(e.value)
    for w in ["kit hdll", "cell sky130_fd_sc_hdll__nand3_4", "arc A->Y", "supply 1.8000 V",
              "point p001", "slew 0.01", "load -50", "ngspice run failed"]:
        assert w in msg, (w, msg)


def test_missing_model_is_named(tmp_path):
    bad = tmp_path / "nfet_only.spice"
    bad.write_text(model_text(CORNER, ["nfet_01v8"]))
    sweep = _sweep([(0.01, 0.0005)], models=bad)
    with pytest.raises(NadroError) as e:
        sweep.run(NgspiceRunner(tmp_path / "w00", spinit=SPINIT))
    msg = str(e.value)
    for w in ["cell sky130_fd_sc_hdll__nand3_4", "arc A->Y", "supply 1.8000 V",
              "before the first point", "unknown subckt"]:
        assert w in msg, (w, msg)


def test_failed_char_leaves_earlier_library_intact(tmp_path, monkeypatch):
    # Every run fails (the model file lacks the pfet): nadro char raises, naming cell, arc and
    # supply, and writes no library; an earlier file under the library's name is untouched.
    bad = tmp_path / "nfet_only.spice"
    bad.write_text(model_text(CORNER, ["nfet_01v8"]))
    monkeypatch.setattr(charrun, "model_file", lambda corner, devices, folder=None: bad)
    out = tmp_path / "out"
    out.mkdir()
    earlier = out / "sky130_fd_sc_hdll__tt_025C_1v80.lib"
    earlier.write_text("earlier library\n")
    with pytest.raises(NadroError) as e:
        charrun.characterise([get_kit("hdll")], ["nand3_4"], CORNER, out, 2, [1.8],
                             echo=lambda s: None, record_unmet=False)
    msg = str(e.value)
    assert "ngspice runs failed" in msg
    assert "sky130_fd_sc_hdll__nand3_4" in msg and "supply 1.8000 V" in msg and "arc " in msg
    assert earlier.read_text() == "earlier library\n"
    assert sorted(p.name for p in out.glob("*.lib")) == [earlier.name]
    assert not list(out.glob("raw/*.json"))
    assert not list(out.rglob("*.part"))


def test_pool_gives_each_worker_its_folder(tmp_path):
    pool = RunPool(tmp_path / "runs", 3, echo=lambda s: None, spinit=SPINIT)
    folders = sorted(p.name for p in (tmp_path / "runs").iterdir())
    assert folders == ["w00", "w01", "w02"]
    for f in folders:
        init = (tmp_path / "runs" / f / ".spiceinit").read_text()
        assert "ngbehavior=hsa" in init
    with pytest.raises(NadroError, match="at least 1"):
        RunPool(tmp_path / "none", 0, spinit=SPINIT)


# --- finished runs kept and reused; interrupts (specification, section 2; issue 7 item 5) -------

# Issue 7, item 5: an interrupt stops the ngspice runs.  The proof is by count, never by the
# machine's speed (issue 21, item 4): a long run that was stopped wrote fewer than its
# LONG_REPEATS transients' markers, and no ngspice process of the pool is left once it returns;
# the time it took is written to the report only.
LONG_REPEATS = 400

TINY = """* tiny {tag}
r1 a 0 1k
c1 a 0 1p
v1 a 0 pulse(0 {v} 0 1n 1n 5n 10n)
.control
set num_threads=1
tran 10p 20n
meas tran vmax max v(a)
echo "@nadro done"
.endc
.end
"""
# A long run (LONG_REPEATS transients of 200k steps each; the memory stays small, each transient
# destroyed before the next), each transient leaving a marker line: only ever stopped.  Bounded,
# so that a stop that fails ends the test with a failure instead of hanging it.
LONG = TINY.replace("tran 10p 20n", f"repeat {LONG_REPEATS}\n  tran 1p 200n\n  destroy all\n"
                    "  echo \"@nadro step\"\nend")


def markers(folder: Path) -> dict[str, int]:
    """Transients that each long run of ``folder``'s worker folders finished (its markers)."""
    return {p.stem: p.read_text(errors="replace").count("@nadro step")
            for p in folder.glob("w*/long*.out")}


@dataclass
class DeckJob:
    """A job of one ngspice run of ``text`` (a :class:`nadro.tools.ngspice.Job`)."""
    label: str
    text: str
    fail_after: bool = False        # the run succeeds, then the job fails (a check of its own)

    def deck_text(self) -> str:
        return self.text

    def run(self, runner):
        r = runner.run(self.text, self.label, f"test run {self.label}")
        if self.fail_after:
            raise NadroError(f"test run {self.label}: a measurement is missing")
        return r.stdout


def _key(cache, text, folder, spinit="set ngbehavior=hsa\n"):
    return cache.key(text, folder, spinit, ngspice_binary())


def test_key_follows_deck_includes_spinit(tmp_path):
    # The key changes with the deck text, with the contents of an included file (the deck text
    # unchanged), and with the spinit text; it is the same for the same inputs.
    cache = RunCache(tmp_path / "done")
    models = tmp_path / "m.spice"
    models.write_text("* models\n.param a=1\n")
    inner = tmp_path / "inner.spice"
    inner.write_text("* inner\n")
    models.write_text(f"* models\n.include '{inner.name}'\n.param a=1\n")
    text = f'* d\n.include "{models}"\n' + TINY.format(tag="a", v=1)
    k0 = _key(cache, text, tmp_path)
    assert k0 == _key(cache, text, tmp_path) and len(k0) == 64
    assert _key(cache, text.replace("pulse(0 1", "pulse(0 1.1"), tmp_path) != k0
    models.write_text(models.read_text().replace("a=1", "a=2"))
    k1 = _key(cache, text, tmp_path)
    assert k1 != k0
    inner.write_text("* inner, changed\n")          # a file the included file includes
    assert _key(cache, text, tmp_path) != k1
    assert _key(cache, text, tmp_path, "set ngbehavior=ps\n") != _key(cache, text, tmp_path)
    # a relative .lib FILE SECTION is read from the run folder
    lib = tmp_path / "w" / "corner.lib"
    lib.parent.mkdir()
    lib.write_text(".lib tt\n.param b=1\n.endl\n")
    text2 = '* d\n.lib "corner.lib" tt\n' + TINY.format(tag="b", v=1)
    k2 = _key(cache, text2, lib.parent)
    lib.write_text(".lib tt\n.param b=2\n.endl\n")
    assert _key(cache, text2, lib.parent) != k2


def _hd_sweep(corner, supply, models=None):
    kit = get_kit("hd")
    lib = kit_library(kit, corner, ["nand3_4"])
    cell = lib.cell(kit.cell("nand3_4"))
    net = cell_netlist(kit, "nand3_4")
    arc = cell_arcs(lib, cell.name)[0]
    return Sweep(kit, corner, Header.from_library(lib), cell, net, arc, arc.stimuli[0], supply,
                 [(0.01, 0.0005), (1.5, 0.1)], models or model_file(corner, net.devices))


def test_key_changes_with_supply_corner_template_and_model_file(tmp_path, monkeypatch):
    # The same run of hd nand3_4 A->Y, built as nadro char builds it: another supply, another
    # corner (ss_n40C_1v44: its model section, .temp and model file), another deck template or
    # another model file under the same name each give another key, so nothing is reused.
    cache = RunCache(tmp_path / "done")
    folder = tmp_path / "w00"
    base = _hd_sweep(CORNER, 1.78)
    k = _key(cache, base.deck_text(), folder)
    assert _key(cache, _hd_sweep(CORNER, 1.78).deck_text(), folder) == k
    assert _key(cache, _hd_sweep(CORNER, 1.74).deck_text(), folder) != k
    ss = _hd_sweep("ss_n40C_1v44", 1.78)
    assert ".temp -40" in ss.deck_text() and ".temp 25" in base.deck_text()
    assert ss.models != base.models
    assert _key(cache, ss.deck_text(), folder) != k
    # the deck template: a copy of the templates with one changed line in delay.sp
    decks = tmp_path / "decks"
    decks.mkdir()
    for f in deckmod.DECKS.glob("*.sp"):
        (decks / f.name).write_text(f.read_text())
    delay = decks / "delay.sp"
    assert ".temp ${temp}" in delay.read_text()
    delay.write_text(delay.read_text().replace(".temp ${temp}", ".temp ${temp}\n.option gmin=1e-12"))
    monkeypatch.setattr(deckmod, "DECKS", decks)
    deckmod.template.cache_clear()
    try:
        assert _key(cache, base.deck_text(), folder) != k
    finally:
        monkeypatch.undo()
        deckmod.template.cache_clear()
    assert _key(cache, base.deck_text(), folder) == k
    # the model file: the same path, other contents (the deck text is the same)
    copy = tmp_path / "models.spice"
    copy.write_text(Path(base.models).read_text())
    mine = _hd_sweep(CORNER, 1.78, copy)
    k_copy = _key(cache, mine.deck_text(), folder)
    copy.write_text(copy.read_text() + "* one more line\n")
    assert _hd_sweep(CORNER, 1.78, copy).deck_text() == mine.deck_text()
    assert _key(cache, mine.deck_text(), folder) != k_copy


def test_pool_keeps_finished_runs_and_reuses_them(tmp_path):
    jobs = [DeckJob(f"t{i}", TINY.format(tag=i, v=1 + i / 10)) for i in range(3)]
    pool = RunPool(tmp_path / "runs", 2, echo=lambda s: None, spinit=SPINIT)
    first = pool.map(jobs)
    assert pool.stats.runs == 3 and pool.stats.reused == 0 and pool.stats.ngspice_seconds > 0
    assert len(list((tmp_path / "runs" / "done").glob("*.out"))) == 3
    assert pool.reusable(jobs) == 3
    lines = []
    again = RunPool(tmp_path / "runs", 2, echo=lines.append, spinit=SPINIT)
    second = again.map(jobs + [DeckJob("t9", TINY.format(tag=9, v=2))])
    assert second[:3] == first
    assert again.stats.reused == 3 and again.stats.runs == 1
    assert again.reused_jobs == [True, True, True, False]
    assert sum("reused" in s for s in lines) == 3
    # with reuse off nothing is looked up
    off = RunPool(tmp_path / "runs", 2, echo=lambda s: None, reuse=False, spinit=SPINIT)
    off.map(jobs[:1])
    assert off.stats.runs == 1 and off.stats.reused == 0


def test_failed_runs_are_never_kept(tmp_path):
    # An ngspice failure and a job that fails its own check after a good run: neither is kept.
    bad = DeckJob("bad", TINY.format(tag="bad", v=1).replace("r1 a 0 1k", "r1 a 0 -"))
    checked = DeckJob("checked", TINY.format(tag="chk", v=1), fail_after=True)
    pool = RunPool(tmp_path / "runs", 2, echo=lambda s: None, spinit=SPINIT)
    with pytest.raises(NadroError, match="2 of 2 ngspice runs failed"):
        pool.map([bad, checked])
    assert not list((tmp_path / "runs").rglob("done/*"))


def ngspice_under(folder: Path) -> list[int]:
    """ngspice processes whose working folder is under ``folder``."""
    found = []
    for proc in Path("/proc").iterdir():
        if not proc.name.isdigit():
            continue
        try:
            if (proc / "comm").read_text().strip() != "ngspice":
                continue
            cwd = os.readlink(proc / "cwd")
        except OSError:
            continue
        if cwd.startswith(str(folder)):
            found.append(int(proc.name))
    return found


@pytest.fixture
def sigint_raises():
    """SIGINT raises KeyboardInterrupt in this process while the test runs, also when pytest was
    started with SIGINT ignored (a background job of a shell): the test sends itself SIGINT."""
    old = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, old)


def test_interrupt_stops_the_running_ngspice(tmp_path, sigint_raises):
    # SIGINT to this process while two long runs are running: RunsInterrupted, the runs stopped
    # before the end (fewer markers than LONG_REPEATS) and no ngspice left when the pool returns,
    # nothing of them kept, no job started after.
    jobs = [DeckJob("quick", TINY.format(tag="q", v=1))] + \
        [DeckJob(f"long{i}", LONG.format(tag=i, v=1)) for i in range(4)]
    pool = RunPool(tmp_path / "runs", 2, echo=lambda s: None, spinit=SPINIT)
    sent = []

    def fire():
        while len(ngspice_under(tmp_path)) < 2:
            time.sleep(0.02)
        sent.append(time.monotonic())
        os.kill(os.getpid(), signal.SIGINT)

    t = threading.Thread(target=fire, daemon=True)
    t.start()
    with pytest.raises(RunsInterrupted) as e:
        pool.map(jobs)
    raised = time.monotonic() - sent[0]
    t.join(5)
    assert (e.value.finished, e.value.planned, e.value.reused) == (1, 5, 0)
    assert ngspice_under(tmp_path) == []
    done = markers(tmp_path / "runs")
    assert sorted(done) == ["long0", "long1"] and all(n < LONG_REPEATS for n in done.values()), done
    write_report("interrupt_pool", f"pool stopped {raised:.3f} s after SIGINT (not judged); "
                 f"transients the long runs had finished: {done} of {LONG_REPEATS} each")
    assert len(list((tmp_path / "runs" / "done").glob("*.out"))) == 1     # the quick run
    started = sorted(p.stem for p in (tmp_path / "runs").glob("w*/*.sp"))
    assert started == ["long0", "long1", "quick"]


def test_ngspice_stopped_by_a_signal_is_an_interrupt(tmp_path, sigint_raises):
    # Ctrl-C to the process group reaches ngspice too: a run ended by SIGINT is an interrupt,
    # never a failed run; the pool stops the other run as well.  (With a Python handler for
    # SIGINT in this process, as nadro's command line sets one, ngspice starts with SIGINT at its
    # default: a signal ignored here would stay ignored in it.)
    jobs = [DeckJob(f"long{i}", LONG.format(tag=i, v=1)) for i in range(3)]
    pool = RunPool(tmp_path / "runs", 2, echo=lambda s: None, spinit=SPINIT)

    def fire():
        while len(ngspice_under(tmp_path)) < 2:
            time.sleep(0.02)
        os.kill(ngspice_under(tmp_path)[0], signal.SIGINT)

    t = threading.Thread(target=fire, daemon=True)
    t.start()
    with pytest.raises(RunsInterrupted) as e:
        pool.map(jobs)
    t.join(5)
    assert (e.value.finished, e.value.planned) == (0, 3)
    assert ngspice_under(tmp_path) == []
    done = markers(tmp_path / "runs")
    assert all(n < LONG_REPEATS for n in done.values()), done
    assert not (tmp_path / "runs" / "done").exists()


@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_an_error_after_empty_lines_is_reported_with_its_text(tmp_path, stream):
    # ngspice writes a failed measurement as "\nError: measure  path_delay  trig(TARG) : out of
    # interval"; the message once came out empty because the error pattern took the empty line
    # before the word (docs/results.md, "Correlation decks").
    from nadro.tools.ngspice import NgspiceRunner, RunResult
    text = ("\nError: measure  path_delay  trig(TARG) : out of interval\n\n"
            "Error: measure  arr5  trig(TARG) : out of interval\n")
    r = RunResult("x", tmp_path / "x.sp", tmp_path / "x.out", tmp_path / "x.log",
                  text if stream == "stdout" else "", text if stream == "stderr" else "", 0.0)
    runner = NgspiceRunner(tmp_path / "w", spinit=SPINIT)
    with pytest.raises(NadroError) as e:
        runner._check(r, 0, "path 5 (s0 -> out1)", {})
    msg = str(e.value)
    assert ("ngspice run failed: Error: measure  path_delay  trig(TARG) : out of interval | "
            "Error: measure  arr5  trig(TARG) : out of interval") in msg
    assert str(tmp_path / "x.sp") in msg and "path 5 (s0 -> out1)" in msg


def test_a_measurement_past_the_step_bound_is_a_named_error(tmp_path, monkeypatch):
    # Issue 20, item 6: every ngspice run is bounded by count.  With the bound lowered to 10
    # steps (the measured transient of this point takes some hundreds: its window over its
    # maximum step), the point is not run and the error names it and the count; a point within
    # the bound runs as before.
    from nadro.char import tables
    ok = _sweep([(0.01, 0.0005)]).run(NgspiceRunner(tmp_path / "ok", spinit=SPINIT))
    assert ok.values[(0.01, 0.0005)].delay > 0
    monkeypatch.setattr(tables, "MAX_STEPS", 10)
    with pytest.raises(NadroError) as e:
        _sweep([(0.01, 0.0005)]).run(NgspiceRunner(tmp_path / "w00", spinit=SPINIT))
    msg = str(e.value)
    assert "point p000 (slew 0.01 [1ns], load 0.0005 [1 pf])" in msg, msg
    assert "time steps, more than the bound of the deck (a count)" in msg, msg
    assert int(float(re.search(r"would take ([0-9.e+]+) time steps", msg).group(1))) > 10
