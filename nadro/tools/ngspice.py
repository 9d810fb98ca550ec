"""One ngspice runner, and a pool of workers that each own a run folder.

A run writes ``<name>.sp`` into the runner's folder and runs ``ngspice -b <name>.sp`` there, with
stdout kept in ``<name>.out`` and stderr in ``<name>.log``.  Every run has one thread: the deck
sets ``set num_threads=1`` (the templates do) and the environment sets ``OMP_NUM_THREADS=1``.
The folder holds a copy of the kit's ``spinit`` (its text given by the caller:
:func:`nadro.spice.models.spinit_text`) as ``.spiceinit`` and is also the run's HOME, so that no
user setting leaks in.

A run fails with :class:`NadroError` when ngspice exits non-zero, prints an ``Error`` or
``error:`` line, reports a time step too small, or (checked by :mod:`nadro.spice.measures`) lacks
a measurement; the message names what the caller says the run is (cell, arc, supply) and the
point being simulated, found from the deck's ``@nadro begin <id>`` markers.

:class:`RunPool` runs jobs on N workers (threads driving ngspice subprocesses), one run folder per
worker (``<root>/w00``, ``w01`` ...), and prints progress as runs finish.

Interrupt (specification, section 2)
    The pool keeps every running ngspice process.  A KeyboardInterrupt in the main thread (SIGINT
    to nadro, Ctrl-C to its process group, or SIGTERM turned into an interrupt by
    :func:`sigterm_as_interrupt`) makes it start no new run, terminate the running ones (and kill
    any that is still there half a second later), and raise :class:`RunsInterrupted` with the
    number of runs finished of those planned.  An ngspice run stopped by a signal is an interrupt
    (:class:`RunStopped`), never a failed run.

Reuse (specification, section 2)
    A run that finished and passed its checks (the runner's and its job's, e.g. every measurement
    present) is kept in the pool's finished-runs folder (``<root>/done`` unless told otherwise) as
    ``<key>.sp``, ``<key>.log`` and ``<key>.out`` (each written atomically, the ``.out`` last).
    Run again, a deck whose key is stored is not run: its stored output is returned, and it counts
    neither as an ngspice run nor as ngspice seconds.  The key (:meth:`RunCache.key`) is the
    sha256 of the deck text exactly as run (kit, corner, supply, cell, arc, point, ``.temp``, the
    model file's path), the contents of every file that the deck ``.include``'s or ``.lib``'s
    (and of theirs), the kit's spinit text copied as ``.spiceinit``, and ``ngspice -v``.  A
    failed or interrupted run is never stored.
"""
from __future__ import annotations

import contextlib
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from collections import deque
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Any, Callable, Iterator, Mapping, Protocol, Sequence

from ..errors import NadroError
from ..fileio import atomic_write_text

# An ngspice error line.  ``[ \t]*``, not ``\s*``: the latter also takes the empty lines before
# the word, and the message read from the match's start was then empty (ngspice writes a failed
# measurement as "\nError: measure  path_delay  trig(TARG) : out of interval").
_ERROR = re.compile(r"^[ \t]*error\b|\berror:|timestep too small|time step too small",
                    re.I | re.M)
_BEGIN = re.compile(r"^@nadro begin (\S+)", re.M)
# .include FILE, .inc FILE, .lib FILE SECTION (a .lib with one word opens a section: no file)
_INCLUDE = re.compile(r"""^[ \t]*\.(?:include|inc|lib)[ \t]+(?:"([^"\n]+)"|'([^'\n]+)'|(\S+))"""
                      r"""([ \t]+\S+)?""", re.I | re.M)

STOP_GRACE_S = 0.5          # terminate, then kill what is still running after this
# an ngspice run ended by one of these signals was interrupted, not failed
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


class Interrupted(KeyboardInterrupt):
    """SIGTERM turned into an interrupt (:func:`sigterm_as_interrupt`)."""


class RunStopped(KeyboardInterrupt):
    """An ngspice run was stopped (by the pool, or by a signal): no result, not a failure."""


class RunsInterrupted(KeyboardInterrupt):
    """The pool was interrupted: ``finished`` of ``planned`` runs finished, ``reused`` of them
    taken from the finished-runs folder."""

    def __init__(self, finished: int, planned: int, reused: int = 0):
        super().__init__(f"{finished} of {planned} ngspice runs finished")
        self.finished, self.planned, self.reused = finished, planned, reused


_last_progress: list[tuple[int, int, int]] = []


def last_progress() -> tuple[int, int, int] | None:
    """(finished, planned, reused) of the last :meth:`RunPool.map` of this process, or None."""
    return _last_progress[-1] if _last_progress else None


def interrupted_line(command: str, exc: BaseException | None = None) -> str:
    """The one line that an interrupted command prints."""
    counts = (exc.finished, exc.planned, exc.reused) if isinstance(exc, RunsInterrupted) \
        else last_progress()
    if counts is None:
        return f"nadro {command}: interrupted"
    finished, planned, reused = counts
    was = f" ({reused} of them reused)" if reused else ""
    return (f"nadro {command}: interrupted: {finished} of {planned} ngspice runs finished{was}; "
            "run the same command again to reuse them")


def _raise_interrupted(signum, frame):
    raise Interrupted(f"signal {signum}")


@contextlib.contextmanager
def sigterm_as_interrupt() -> Iterator[None]:
    """Within the block, SIGTERM raises :class:`Interrupted` (a KeyboardInterrupt) in the main
    thread, and SIGINT raises KeyboardInterrupt even when nadro was started with SIGINT ignored
    (a shell starts a background job, ``nadro ... &``, with SIGINT ignored, and Python then keeps
    it ignored); the earlier handlers are put back after.  Outside the main thread it does
    nothing (a handler can only be set there)."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    old_term = signal.signal(signal.SIGTERM, _raise_interrupted)
    old_int = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, old_term)
        signal.signal(signal.SIGINT, old_int)


def _ignore(signum, frame):
    pass


@contextlib.contextmanager
def signals_held() -> Iterator[None]:
    """Within the block, SIGINT and SIGTERM do nothing (a Python handler that returns, so that a
    signal already caught but not yet handled is dropped quietly); the earlier handlers are put
    back after.  Used while stopping runs and while printing the interrupted line."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    old = {s: signal.signal(s, _ignore) for s in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for s, h in old.items():
            signal.signal(s, h)


def stop_processes(procs: Sequence[subprocess.Popen], grace: float = STOP_GRACE_S) -> None:
    """Terminate ``procs``, and kill those still running after ``grace`` seconds."""
    for p in procs:
        with contextlib.suppress(ProcessLookupError, OSError):
            p.terminate()
    end = time.monotonic() + grace
    for p in procs:
        try:
            p.wait(max(0.0, end - time.monotonic()))
        except subprocess.TimeoutExpired:
            with contextlib.suppress(ProcessLookupError, OSError):
                p.kill()
            with contextlib.suppress(subprocess.TimeoutExpired):
                p.wait(5)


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


@lru_cache(maxsize=None)
def ngspice_version(binary: str) -> str:
    """What ``ngspice -v`` prints (part of every run's key)."""
    try:
        p = subprocess.run([binary, "-v"], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    except OSError as e:
        raise NadroError(f"{binary} -v: {e}") from None
    text = (p.stdout + p.stderr).strip()
    if p.returncode != 0 or "ngspice" not in text:
        raise NadroError(f"{binary} -v: exit status {p.returncode}, no version printed")
    return text


@dataclass
class RunResult:
    name: str
    deck: Path
    out: Path
    log: Path
    stdout: str
    stderr: str
    seconds: float
    reused: bool = False        # taken from the finished-runs folder, not run now


def _point_at(stdout: str, pos: int) -> str | None:
    last = None
    for m in _BEGIN.finditer(stdout, 0, pos if pos >= 0 else len(stdout)):
        last = m.group(1)
    return last


def included_files(text: str, folder: Path) -> list[Path]:
    """The files that ``.include``/``.inc``/``.lib FILE SECTION`` lines of ``text`` name,
    relative paths taken from ``folder``."""
    out = []
    for m in _INCLUDE.finditer(text):
        name = m.group(1) or m.group(2) or m.group(3)
        if m.group(0).lstrip()[:4].lower() == ".lib" and m.group(4) is None and \
                m.group(1) is None and m.group(2) is None:
            continue            # ".lib SECTION" opens a section of a library file
        p = Path(os.path.expanduser(name))
        out.append(p if p.is_absolute() else folder / p)
    return out


_digests: dict[tuple[str, int, int], tuple[str, tuple[Path, ...]]] = {}
_digests_lock = threading.Lock()


_RACY_S = 2.0       # a file changed this recently is hashed again each time (timestamps are coarse)


def _file_digest(path: Path) -> tuple[str, tuple[Path, ...]]:
    """(sha256 of the file's bytes, the files it includes), remembered by path, inode, size,
    mtime and ctime unless the file changed in the last :data:`_RACY_S` seconds (a rewrite
    within one timestamp tick could keep them all); ("missing", ()) when it cannot be read."""
    try:
        st = path.stat()
    except OSError:
        return "missing", ()
    memo = (str(path), st.st_ino, st.st_size, st.st_mtime_ns, st.st_ctime_ns)
    with _digests_lock:
        if memo in _digests:
            return _digests[memo]
    try:
        data = path.read_bytes()
    except OSError:
        return "missing", ()
    found = (hashlib.sha256(data).hexdigest(),
             tuple(included_files(data.decode("utf-8", "replace"), path.parent)))
    if time.time() - max(st.st_mtime, st.st_ctime) > _RACY_S:
        with _digests_lock:
            _digests[memo] = found
    return found


@dataclass
class StoredRun:
    deck: Path
    out: Path
    log: Path
    stdout: str
    stderr: str


class RunCache:
    """The finished-runs folder: ``<key>.sp``, ``<key>.log`` and ``<key>.out`` of every run that
    finished and passed its checks (module docstring)."""

    FORMAT = "nadro finished run 1"

    def __init__(self, folder: str | Path):
        self.folder = Path(folder)

    def key(self, deck: str, folder: Path, spinit: str, binary: str) -> str:
        """sha256 of the deck text, of every file it includes (recursively; relative paths from
        ``folder``, where ngspice runs), of the spinit text and of ``ngspice -v``."""
        h = hashlib.sha256()

        def field(name: str, data: str) -> None:
            b = data.encode("utf-8", "surrogateescape")
            h.update(f"{name} {len(b)}\n".encode())
            h.update(b)
            h.update(b"\n")

        field("format", self.FORMAT)
        field("ngspice", ngspice_version(binary))
        field("spiceinit", spinit)
        field("deck", deck)
        todo = deque(included_files(deck, folder))
        seen: set[str] = set()
        while todo:
            p = todo.popleft()
            name = os.path.normpath(str(p))
            if name in seen:
                continue
            seen.add(name)
            digest, more = _file_digest(Path(name))
            field(f"include {name}", digest)
            todo.extend(more)
        return h.hexdigest()

    def paths(self, key: str) -> tuple[Path, Path, Path]:
        return (self.folder / f"{key}.sp", self.folder / f"{key}.out", self.folder / f"{key}.log")

    def get(self, key: str) -> StoredRun | None:
        deck, out, log = self.paths(key)
        try:
            stdout = out.read_text(errors="replace")
            stderr = log.read_text(errors="replace")
        except OSError:
            return None
        return StoredRun(deck, out, log, stdout, stderr)

    def has(self, key: str) -> bool:
        deck, out, log = self.paths(key)
        return out.is_file() and log.is_file()

    def put(self, key: str, deck_text: str, stdout: str, stderr: str) -> None:
        deck, out, log = self.paths(key)
        try:
            atomic_write_text(deck, deck_text)
            atomic_write_text(log, stderr)
            atomic_write_text(out, stdout)          # last: its presence marks a stored run
        except OSError as e:
            raise NadroError(f"{self.folder}: cannot keep a finished run: {e}") from None


class _Control:
    """The running ngspice processes of a runner or pool, and whether it was interrupted."""

    def __init__(self) -> None:
        self.lock = threading.Lock()
        self.procs: set[subprocess.Popen] = set()
        self.interrupted = False

    def start(self, argv: list[str], what: str, **kw: Any) -> subprocess.Popen:
        with self.lock:
            if self.interrupted:
                raise RunStopped(f"{what}: not started (interrupted)")
            p = subprocess.Popen(argv, **kw)
            self.procs.add(p)
            return p

    def forget(self, p: subprocess.Popen) -> None:
        with self.lock:
            self.procs.discard(p)

    def interrupt(self) -> list[subprocess.Popen]:
        """Start no more processes; the running ones."""
        with self.lock:
            self.interrupted = True
            return list(self.procs)

    def reset(self) -> None:
        with self.lock:
            self.interrupted = False


class NgspiceRunner:
    """Runs decks in batch mode in one folder (one worker's folder)."""

    def __init__(self, folder: str | Path, binary: str | None = None,
                 cache: RunCache | None = None, control: _Control | None = None, *,
                 spinit: str):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.spinit = spinit
        (self.folder / ".spiceinit").write_text(self.spinit)
        self.binary = binary or ngspice_binary()
        self.env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(self.folder.resolve()))
        self.busy_seconds = 0.0
        self.runs = 0               # runs made (reused ones not counted)
        self.reused = 0             # runs taken from the cache
        self.cache = cache
        self.control = control or _Control()
        self.pending: list[tuple[str, str, str, str]] = []  # (key, deck, stdout, stderr)

    def key(self, deck: str) -> str | None:
        """The finished-run key of ``deck`` run in this folder (None without a cache)."""
        if self.cache is None:
            return None
        return self.cache.key(deck, self.folder.resolve(), self.spinit, self.binary)

    def run(self, deck: str, name: str, what: str,
            points: Mapping[str, str] | None = None) -> RunResult:
        """Run ``deck`` as ``<name>.sp``; ``what`` names the run (cell, arc, supply) and
        ``points`` maps the deck's point ids to their description (slew, load).  With a cache,
        a stored run of the same key is returned instead (``reused``), and a run made now is
        kept as pending until :meth:`commit`."""
        if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name):
            raise NadroError(f"run name {name!r}: letters, digits and _ . + - only")
        key = self.key(deck)
        if key is not None:
            stored = self.cache.get(key)
            if stored is not None:
                self.reused += 1
                result = RunResult(name, stored.deck, stored.out, stored.log, stored.stdout,
                                   stored.stderr, 0.0, reused=True)
                self._check(result, 0, what, points or {})
                return result
        deck_path = self.folder / f"{name}.sp"
        out_path = self.folder / f"{name}.out"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(deck)
        t0 = time.perf_counter()
        with open(out_path, "w") as out, open(log_path, "w") as log:
            proc = self.control.start([self.binary, "-b", deck_path.name], what, cwd=self.folder,
                                      env=self.env, stdout=out, stderr=log,
                                      stdin=subprocess.DEVNULL)
            try:
                code = proc.wait()
            except BaseException:           # an interrupt while waiting: stop the run
                stop_processes([proc])
                raise
            finally:
                self.control.forget(proc)
        seconds = time.perf_counter() - t0
        if self.control.interrupted or (code < 0 and -code in STOP_SIGNALS):
            raise RunStopped(f"{what}: ngspice stopped by signal {-code}" if code < 0 else
                             f"{what}: interrupted")
        self.busy_seconds += seconds
        self.runs += 1
        stdout = out_path.read_text(errors="replace")
        stderr = log_path.read_text(errors="replace")
        result = RunResult(name, deck_path, out_path, log_path, stdout, stderr, seconds)
        self._check(result, code, what, points or {})
        if key is not None:
            self.pending.append((key, deck, stdout, stderr))
        return result

    def commit(self) -> None:
        """Keep the pending runs (their job succeeded) in the cache."""
        for key, deck, stdout, stderr in self.pending:
            self.cache.put(key, deck, stdout, stderr)
        self.pending.clear()

    def _check(self, r: RunResult, code: int, what: str, points: Mapping[str, str]) -> None:
        problem = None
        pos = -1
        m = _ERROR.search(r.stdout)
        if m:
            problem, pos = _error_lines(r.stdout, m), m.start()
        else:
            m = _ERROR.search(r.stderr)
            if m:
                problem = _error_lines(r.stderr, m)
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


def _error_lines(text: str, first: re.Match, most: int = 3) -> str:
    """ngspice's own message: the line of ``first`` and the next error lines, at most ``most``,
    joined by ' | '."""
    lines = []
    for m in _ERROR.finditer(text, first.start()):
        start = text.rfind("\n", 0, m.start()) + 1
        end = text.find("\n", m.start())
        line = text[start:end if end >= 0 else None].strip()
        if line and line not in lines:
            lines.append(line)
        if len(lines) == most:
            break
    return " | ".join(lines) or "(an empty error line)"


class Job(Protocol):
    """A unit of work for :class:`RunPool`."""
    label: str

    def run(self, runner: NgspiceRunner) -> Any: ...


@dataclass
class PoolStats:
    workers: int
    wall_seconds: float
    ngspice_seconds: float      # of the runs made now (reused runs take none)
    runs: int                   # ngspice runs made now
    reused: int = 0             # jobs whose every run was taken from the finished-runs folder


class RunPool:
    """N workers, each with its own :class:`NgspiceRunner` folder under ``root``; finished runs
    kept in and reused from ``done`` (default ``<root>/done``; ``reuse=False``: none)."""

    def __init__(self, root: str | Path, workers: int, echo: Callable[[str], None] | None = None,
                 binary: str | None = None, reuse: bool = True, done: str | Path | None = None,
                 *, spinit: str):
        if workers < 1:
            raise NadroError(f"workers must be at least 1, not {workers}")
        self.root = Path(root)
        self.workers = workers
        self.cache = RunCache(Path(done) if done is not None else self.root / "done") \
            if reuse else None
        self.control = _Control()
        try:
            self.runners = [NgspiceRunner(self.root / f"w{i:02d}", binary, self.cache,
                                          self.control, spinit=spinit) for i in range(workers)]
        except OSError as e:
            raise NadroError(f"{self.root}: cannot make the run folders: {e}") from None
        self.echo = echo or (lambda s: print(s, file=sys.stderr, flush=True))
        self.stats = PoolStats(workers, 0.0, 0.0, 0)
        self.reused_jobs: list[bool] = []   # per job of the last map: taken from the cache

    def reusable(self, jobs: Sequence[Job]) -> int:
        """How many of ``jobs`` are stored finished runs (jobs that write their deck with
        ``deck_text()``; others are not counted)."""
        if self.cache is None or not self.cache.folder.is_dir():
            return 0
        n = 0
        for job in jobs:
            text = getattr(job, "deck_text", None)
            if text is None:
                continue
            try:
                key = self.runners[0].key(text())
            except NadroError:
                continue
            n += self.cache.has(key)
        return n

    def map(self, jobs: Sequence[Job]) -> list[Any]:
        """Run every job; results in the order of ``jobs``.  At the first failure no new job
        starts, the running ones finish, and one NadroError lists every failure.  On an
        interrupt (module docstring) the running ngspice processes are stopped and
        :class:`RunsInterrupted` is raised."""
        total = len(jobs)
        todo = deque(enumerate(jobs))
        results: list[Any] = [None] * total
        errors: dict[int, BaseException] = {}
        reused = [False] * total
        lock = threading.Lock()
        failed = threading.Event()
        done = [0, 0]                       # finished, reused
        width = len(str(total))
        self.control.reset()
        t_start = time.perf_counter()
        base = [(r.runs, r.reused, r.busy_seconds) for r in self.runners]

        def work(runner: NgspiceRunner) -> None:
            while True:
                with lock:
                    if failed.is_set() or self.control.interrupted or not todo:
                        return
                    i, job = todo.popleft()
                runs0, reused0 = runner.runs, runner.reused
                runner.pending.clear()
                t0 = time.perf_counter()
                try:
                    result = job.run(runner)
                    runner.commit()
                except BaseException as e:
                    runner.pending.clear()
                    with lock:
                        errors[i] = e
                    failed.set()
                    if isinstance(e, KeyboardInterrupt):
                        # a run stopped by a signal: stop the others too (an interrupt)
                        stop_processes(self.control.interrupt())
                    return
                was_reused = runner.runs == runs0 and runner.reused > reused0
                with lock:
                    results[i] = result
                    reused[i] = was_reused
                    done[0] += 1
                    done[1] += was_reused
                    took = f"{'reused':>8}" if was_reused else \
                        f"{time.perf_counter() - t0:6.1f} s"
                    self.echo(f"[{done[0]:>{width}}/{total}] {took}  {job.label}")

        threads = [threading.Thread(target=work, args=(r,), name=f"nadro-{r.folder.name}",
                                    daemon=True) for r in self.runners]
        try:
            for t in threads:
                t.start()
            for t in threads:
                while t.is_alive():
                    t.join(0.1)
        except KeyboardInterrupt:
            self._halt(threads)
            self._finish(t_start, base, reused, done)
            raise RunsInterrupted(done[0], total, done[1]) from None
        self._finish(t_start, base, reused, done)
        if any(isinstance(e, KeyboardInterrupt) for e in errors.values()):
            # an ngspice run stopped by a signal from outside (Ctrl-C to the group reaches
            # ngspice too): an interrupt, not a failure; stop the others as well
            raise RunsInterrupted(done[0], total, done[1])
        if errors:
            msgs = [str(e) if isinstance(e, NadroError) else f"{type(e).__name__}: {e}"
                    for _, e in sorted(errors.items())]
            more = f" (and {len(msgs) - 5} more)" if len(msgs) > 5 else ""
            raise NadroError(f"{len(msgs)} of {total} ngspice runs failed{more}:\n  "
                             + "\n  ".join(msgs[:5]))
        return results

    def _halt(self, threads: list[threading.Thread]) -> None:
        """Start no new run, stop the running ngspice processes, let the workers return."""
        with signals_held():
            stop_processes(self.control.interrupt())
            end = time.monotonic() + 2.0
            for t in threads:
                if t.ident is not None:         # started
                    t.join(max(0.0, end - time.monotonic()))
            stop_processes(self.control.interrupt(), 0.1)

    def _finish(self, t_start: float, base: list[tuple[int, int, float]], reused: list[bool],
                done: list[int]) -> None:
        self.reused_jobs = reused
        self.stats = PoolStats(self.workers, time.perf_counter() - t_start,
                               sum(r.busy_seconds - b[2] for r, b in zip(self.runners, base)),
                               sum(r.runs - b[0] for r, b in zip(self.runners, base)),
                               sum(reused))
        _last_progress.append((done[0], len(reused), done[1]))
        del _last_progress[:-1]
