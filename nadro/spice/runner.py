"""One ngspice runner, and a pool of workers that each own a run folder.

A run writes ``<name>.sp`` into the runner's folder and runs ``ngspice -b <name>.sp`` there, with
stdout kept in ``<name>.out`` and stderr in ``<name>.log``.  Every run has one thread: the deck
sets ``set num_threads=1`` (the templates do) and the environment sets ``OMP_NUM_THREADS=1``.
The folder holds a copy of the kit's ``spinit`` as ``.spiceinit`` and is also the run's HOME, so
that no user setting leaks in.

A run fails with :class:`NadroError` when ngspice exits non-zero, prints an ``Error`` or
``error:`` line, reports a time step too small, or (checked by :mod:`nadro.spice.measures`) lacks
a measurement; the message names what the caller says the run is (cell, arc, supply) and the
point being simulated, found from the deck's ``@nadro begin <id>`` markers.

:class:`RunPool` runs jobs on N workers (threads driving ngspice subprocesses), one run folder per
worker (``<root>/w00``, ``w01`` ...), and prints progress as runs finish.
"""
from __future__ import annotations

import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable, Mapping, Protocol, Sequence

from ..errors import NadroError
from .models import spinit_text

_ERROR = re.compile(r"^\s*error\b|\berror:|timestep too small|time step too small", re.I | re.M)
_BEGIN = re.compile(r"^@nadro begin (\S+)", re.M)


def available_cores() -> int:
    """The cores this process may run on (its CPU affinity, as nproc counts them; under
    ``taskset -c 0,1`` that is 2 whatever the machine has)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def ngspice_binary() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise NadroError("ngspice is not on PATH")
    return path


@dataclass
class RunResult:
    name: str
    deck: Path
    out: Path
    log: Path
    stdout: str
    stderr: str
    seconds: float


def _point_at(stdout: str, pos: int) -> str | None:
    last = None
    for m in _BEGIN.finditer(stdout, 0, pos if pos >= 0 else len(stdout)):
        last = m.group(1)
    return last


class NgspiceRunner:
    """Runs decks in batch mode in one folder (one worker's folder)."""

    def __init__(self, folder: str | Path, binary: str | None = None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spinit_text())
        self.binary = binary or ngspice_binary()
        self.env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(self.folder.resolve()))
        self.busy_seconds = 0.0
        self.runs = 0

    def run(self, deck: str, name: str, what: str,
            points: Mapping[str, str] | None = None) -> RunResult:
        """Run ``deck`` as ``<name>.sp``; ``what`` names the run (cell, arc, supply) and
        ``points`` maps the deck's point ids to their description (slew, load)."""
        if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name):
            raise NadroError(f"run name {name!r}: letters, digits and _ . + - only")
        deck_path = self.folder / f"{name}.sp"
        out_path = self.folder / f"{name}.out"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(deck)
        t0 = time.perf_counter()
        with open(out_path, "w") as out, open(log_path, "w") as log:
            proc = subprocess.run([self.binary, "-b", deck_path.name], cwd=self.folder,
                                  env=self.env, stdout=out, stderr=log, stdin=subprocess.DEVNULL)
        seconds = time.perf_counter() - t0
        self.busy_seconds += seconds
        self.runs += 1
        stdout = out_path.read_text(errors="replace")
        stderr = log_path.read_text(errors="replace")
        result = RunResult(name, deck_path, out_path, log_path, stdout, stderr, seconds)
        self._check(result, proc.returncode, what, points or {})
        return result

    def _check(self, r: RunResult, code: int, what: str, points: Mapping[str, str]) -> None:
        problem = None
        pos = -1
        m = _ERROR.search(r.stdout)
        if m:
            problem, pos = r.stdout[m.start():r.stdout.find("\n", m.start())].strip(), m.start()
        else:
            m = _ERROR.search(r.stderr)
            if m:
                end = r.stderr.find("\n", m.start())
                problem = r.stderr[m.start():end if end >= 0 else None].strip()
        if problem is None and code != 0:
            tail = (r.stderr.strip() or r.stdout.strip()).splitlines()[-1:] or ["no output"]
            problem = f"ngspice exited with status {code}: {tail[0]}"
        if problem is None:
            return
        point = _point_at(r.stdout, pos)
        where = f"point {point} ({points[point]})" if point in points else (
            f"point {point}" if point else "before the first point (the circuit did not load)")
        raise NadroError(f"{what}, {where}: ngspice run failed: {problem} "
                         f"(deck {r.deck}, output {r.out}, log {r.log})")


class Job(Protocol):
    """A unit of work for :class:`RunPool`."""
    label: str

    def run(self, runner: NgspiceRunner) -> Any: ...


@dataclass
class PoolStats:
    workers: int
    wall_seconds: float
    ngspice_seconds: float
    runs: int


class RunPool:
    """N workers, each with its own :class:`NgspiceRunner` folder under ``root``."""

    def __init__(self, root: str | Path, workers: int, echo: Callable[[str], None] | None = None,
                 binary: str | None = None):
        if workers < 1:
            raise NadroError(f"workers must be at least 1, not {workers}")
        self.root = Path(root)
        self.workers = workers
        self.runners = [NgspiceRunner(self.root / f"w{i:02d}", binary) for i in range(workers)]
        self.echo = echo or (lambda s: print(s, file=sys.stderr, flush=True))
        self.stats = PoolStats(workers, 0.0, 0.0, 0)

    def map(self, jobs: Sequence[Job]) -> list[Any]:
        """Run every job; results in the order of ``jobs``.  At the first failure no new job
        starts, the running ones finish, and one NadroError lists every failure."""
        free: "queue.Queue[NgspiceRunner]" = queue.Queue()
        for r in self.runners:
            free.put(r)
        lock = threading.Lock()
        stop = threading.Event()
        done = [0]
        total = len(jobs)
        t_start = time.perf_counter()

        def work(job: Job) -> Any:
            if stop.is_set():
                return None
            runner = free.get()
            try:
                t0 = time.perf_counter()
                try:
                    result = job.run(runner)
                except BaseException:
                    stop.set()
                    raise
                with lock:
                    done[0] += 1
                    self.echo(f"[{done[0]:>{len(str(total))}}/{total}] "
                              f"{time.perf_counter() - t0:6.1f} s  {job.label}")
                return result
            finally:
                free.put(runner)

        with ThreadPoolExecutor(max_workers=self.workers) as ex:
            futures: list[Future] = [ex.submit(work, j) for j in jobs]
            wait(futures)
        self.stats = PoolStats(self.workers, time.perf_counter() - t_start,
                               sum(r.busy_seconds for r in self.runners),
                               sum(r.runs for r in self.runners))
        errors = [f.exception() for f in futures if f.exception() is not None]
        if errors:
            msgs = [str(e) if isinstance(e, NadroError) else f"{type(e).__name__}: {e}"
                    for e in errors]
            more = f" (and {len(msgs) - 5} more)" if len(msgs) > 5 else ""
            raise NadroError(f"{len(msgs)} of {total} ngspice runs failed{more}:\n  "
                             + "\n  ".join(msgs[:5]))
        return [f.result() for f in futures]
