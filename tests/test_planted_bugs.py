"""Planted bugs: each patch under tests/planted/ is applied to a copy of the code (never to the
product), and it counts as caught only when the tests it names fail on the patched copy, each
with the phrase it names, and nothing else fails; and the same tests pass on an unpatched copy.

A bug that is not caught stays in: it is recorded among the measured results
(build/results/planted_<patch>.json) and stands on ``nadro unmet`` as a miss naming the patch
and what happened instead; it does not fail the run (the unmet list keeps a release from being
cut).  What keeps the harness from judging at all fails the run: a patch that no longer
applies, a header without a Must-fail line, a control copy that does not pass.

A patch's header (the lines before its first ``--- a/``) reads::

    Deliberate test bug.  <what the patch does, in plain words>
    Must fail: tests/test_x.py::test_y[p] -- <a phrase of its failure message>
    Must fail: ...
    Prepare: nadro char ... -o build/vdd/        (optional)
    Prepare refuses: <a phrase of its error>     (optional, with Prepare)

The harness runs every test module that a ``Must fail`` line names, whole, on the patched copy,
with a probe plugin that records each test's outcome per phase (collection, setup, call,
teardown) and its failure text.  Caught means: pytest exited 1; nothing failed to collect; no
setup or teardown failed (a fixture error is not a catch); the tests whose call failed are
exactly the named ones; and each failure text holds its phrase.  The control is an unpatched copy
running the same modules: it must pass whole, the named tests among them.

A copy's ``build/`` is a folder of its own whose entries link to the checkout's ``build/`` (what
the Makefile made before pytest), except ``reports``, ``runs`` and ``models``, which start
empty, and ``results`` (the measured misses), which is copied, so that a copy never writes into
the checkout's; and except the folder that a ``Prepare`` command writes: that command (a nadro
command, run with the copy's code) remakes it in the copy, so that a bug in what writes the
libraries reaches the libraries the tests read. The control copy runs the same ``Prepare``
command.

``Prepare refuses``: the bug makes the Prepare command itself stop with an error (nadro refuses
to write the library, naming what it cannot measure): that refusal is part of the catch.  The
patched Prepare must then exit with status 2 (nadro's status for an error it names), print the
phrase, and show no traceback (a crash is not a refusal); without that line a Prepare that fails on the patched copy is not a catch.
The tests named by ``Must fail`` are run as always.

The ngspice runs of a Prepare command: every copy lies at one path (one copy at a time, removed
before the next), so that its decks name the same model files as the control's; the control's
finished runs (``<-o folder>/runs/done``: each run kept under the sha256 of its deck, of every
file the deck includes, of the spinit and of ``ngspice -v``) are given to each patched copy
before its Prepare, which then reuses a run only where the patched code wrote the very same deck
and included files, and runs every other deck anew.  Only the unpatched control's runs are kept
for reuse; a patched copy's never are.
"""
from __future__ import annotations

import json
import os
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from nadro import unmet
from nadro.specdoc import spec_path

from conftest import REPO, write_report

PLANTED = REPO / "tests" / "planted"
FIRST_LINE = "deliberate test bug"
# build/ entries that a copy gets empty, and that it gets as a copy: never linked to the
# checkout's, so that a copy never writes into them
FRESH = ("reports", "runs", "models")
COPIED = ("results",)

PROBE = '''"""pytest plugin of tests/test_planted_bugs.py: one JSON line per test phase."""
import json
import os

_LOG = open(os.environ["NADRO_PLANTED_LOG"], "a", encoding="utf-8")


def _write(nodeid, when, outcome, text):
    _LOG.write(json.dumps({"nodeid": nodeid, "when": when, "outcome": outcome,
                           "text": text}) + "\\n")
    _LOG.flush()


def pytest_collectreport(report):
    if report.failed:
        _write(report.nodeid, "collect", "failed", report.longreprtext)


def pytest_runtest_logreport(report):
    _write(report.nodeid, report.when, report.outcome,
           report.longreprtext if report.failed else "")
'''


# --- the patch header -------------------------------------------------------------------------

@dataclass
class Planted:
    path: Path
    what: str
    must_fail: dict[str, str]             # pytest node id -> phrase of its failure message
    prepare: tuple[str, ...] = ()         # a nadro command's arguments (after "nadro")
    refuses: str | None = None            # the phrase of the patched Prepare's refusal

    @property
    def modules(self) -> list[str]:
        return sorted({n.split("::", 1)[0] for n in self.must_fail})

    @property
    def prepare_output(self) -> str | None:
        """The build/ entry that the Prepare command writes (its -o folder)."""
        if not self.prepare:
            return None
        args = list(self.prepare)
        for flag in ("-o", "--output"):
            if flag in args and args.index(flag) + 1 < len(args):
                out = Path(args[args.index(flag) + 1])
                if out.parts[:1] != ("build",) or len(out.parts) != 2:
                    raise ValueError(f"Prepare writes {out}: it must be one folder under build/")
                return out.parts[1]
        raise ValueError("Prepare command has no -o folder")


def read_header(path: Path) -> Planted:
    """The patch's header; an error names the file and line of what it cannot read."""
    lines = path.read_text(encoding="utf-8").splitlines()
    if not lines or not lines[0].lower().startswith(FIRST_LINE):
        raise ValueError(f"{path.name}:1: the first line must say it is a deliberate test bug")
    what: list[str] = []
    must: dict[str, str] = {}
    prepare: tuple[str, ...] = ()
    refuses: str | None = None
    for no, line in enumerate(lines, 1):
        if line.startswith(("--- a/", "diff --git ")):
            break
        if line.startswith("Must fail:"):
            body = line[len("Must fail:"):].strip()
            node, sep, phrase = body.partition(" -- ")
            node, phrase = node.strip(), phrase.strip()
            if not sep or "::" not in node or not node.startswith("tests/") or not phrase:
                raise ValueError(f"{path.name}:{no}: 'Must fail: <node id> -- <phrase>' "
                                 f"expected, got {line!r}")
            if node in must:
                raise ValueError(f"{path.name}:{no}: {node} is named twice")
            must[node] = phrase
        elif line.startswith("Prepare refuses:"):
            refuses = line[len("Prepare refuses:"):].strip()
            if not refuses:
                raise ValueError(f"{path.name}:{no}: 'Prepare refuses: <phrase>' expected")
        elif line.startswith("Prepare:"):
            words = shlex.split(line[len("Prepare:"):])
            if not words or words[0] != "nadro":
                raise ValueError(f"{path.name}:{no}: Prepare must be a nadro command: {line!r}")
            prepare = tuple(words[1:])
        else:
            what.append(line)
    else:
        raise ValueError(f"{path.name}: no '--- a/' line: the header has no patch after it")
    if not must:
        raise ValueError(f"{path.name}: no 'Must fail:' line: the patch names no test")
    if refuses is not None and not prepare:
        raise ValueError(f"{path.name}: 'Prepare refuses' without a Prepare command")
    planted = Planted(path, " ".join(w.strip() for w in what if w.strip()), must, prepare,
                      refuses)
    planted.prepare_output          # raises on a Prepare without one build/ folder
    return planted


# --- the verdict ------------------------------------------------------------------------------

@dataclass
class Outcome:
    exit_code: int
    records: list[dict] = field(default_factory=list)
    log: str = ""


def phases(records: list[dict]) -> dict[str, dict[str, dict]]:
    """node id -> phase -> record (a phase recorded twice keeps its failure)."""
    out: dict[str, dict[str, dict]] = {}
    for r in records:
        mine = out.setdefault(r["nodeid"], {})
        if r["when"] not in mine or r["outcome"] == "failed":
            mine[r["when"]] = r
    return out


def patched_problems(o: Outcome, must_fail: dict[str, str]) -> list[str]:
    """Why a patched run is not a catch (an empty list: caught)."""
    problems = []
    by = phases(o.records)
    for node, ph in sorted(by.items()):
        if "collect" in ph:
            problems.append(f"collection error in {node or 'the session'}: "
                            f"{ph['collect']['text'][-300:]}")
        for when in ("setup", "teardown"):
            if ph.get(when, {}).get("outcome") == "failed":
                problems.append(f"{when} error (not a catch) in {node}: {ph[when]['text'][-300:]}")
    failed = {n for n, ph in by.items() if ph.get("call", {}).get("outcome") == "failed"}
    for node in sorted(failed - set(must_fail)):
        problems.append(f"{node} failed but is not named: {by[node]['call']['text'][-300:]}")
    for node, phrase in must_fail.items():
        call = by.get(node, {}).get("call")
        if call is None:
            problems.append(f"{node} did not run")
        elif call["outcome"] != "failed":
            problems.append(f"{node} {call['outcome']}: the bug was not caught there")
        elif phrase not in call["text"]:
            problems.append(f"{node} failed without the phrase {phrase!r}: {call['text'][-500:]}")
    if o.exit_code != 1:
        problems.append(f"pytest exit {o.exit_code} (1 is tests run and failed)")
    return problems


def refusal_problems(code: int, text: str, phrase: str) -> list[str]:
    """Why a patched Prepare's exit is not the refusal its header names (empty: it is)."""
    problems = []
    if code != 2:
        problems.append(f"the Prepare command exited {code} (a refusal is exit status 2)")
    if "Traceback" in text:
        problems.append("the Prepare command crashed (a traceback is not a refusal)")
    if phrase not in text:
        problems.append(f"the Prepare command did not print {phrase!r}")
    return problems


def control_problems(o: Outcome, named: list[str]) -> list[str]:
    """Why an unpatched run does not stand as the control (an empty list: it passes)."""
    problems = []
    by = phases(o.records)
    for node, ph in sorted(by.items()):
        for when, r in ph.items():
            if r["outcome"] == "failed":
                problems.append(f"{node} {when} failed on the unpatched copy: {r['text'][-500:]}")
    for node in named:
        if by.get(node, {}).get("call", {}).get("outcome") != "passed":
            problems.append(f"{node} did not pass on the unpatched copy")
    if o.exit_code != 0:
        problems.append(f"pytest exit {o.exit_code} on the unpatched copy")
    return problems


# --- copies and runs --------------------------------------------------------------------------

def make_copy(dest: Path, rebuilt: str | None = None) -> Path:
    ignore = shutil.ignore_patterns(".venv", "build", ".git", "__pycache__", "*.egg-info",
                                    ".pytest_cache")
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(REPO, dest, ignore=ignore)
    build = dest / "build"
    build.mkdir()
    source = REPO / "build"
    assert source.is_dir(), f"{source} is missing: run make test (the planted runs read it)"
    for entry in sorted(source.iterdir()):
        if entry.name in COPIED and entry.is_dir():
            shutil.copytree(entry, build / entry.name)
        elif entry.name not in FRESH + COPIED and entry.name != rebuilt:
            (build / entry.name).symlink_to(entry, target_is_directory=entry.is_dir())
    for name in FRESH + COPIED:
        (build / name).mkdir(exist_ok=True)
    return dest


def apply_patch(copy: Path, patch: Path) -> None:
    r = subprocess.run(["git", "apply", "--unsafe-paths", "-p1", str(patch)], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} no longer applies: {r.stderr}"


def _env(copy: Path, *extra_path: Path) -> dict[str, str]:
    return dict(os.environ, PYTHONPATH=os.pathsep.join(str(p) for p in (copy, *extra_path)),
                NADRO_SPEC=str(spec_path()), PYTHONDONTWRITEBYTECODE="1")


def prepare(copy: Path, args: tuple[str, ...]) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "nadro.cli", *args], cwd=copy, env=_env(copy),
                          capture_output=True, text=True)


def run_modules(copy: Path, modules: list[str], work: Path) -> Outcome:
    work.mkdir(parents=True, exist_ok=True)
    (work / "planted_probe.py").write_text(PROBE)
    log = work / "records.jsonl"
    env = _env(copy, work)
    env["NADRO_PLANTED_LOG"] = str(log)
    # The copy, not the installed package, is what runs.
    probe = subprocess.run([sys.executable, "-c", "import nadro; print(nadro.__file__)"],
                           env=env, cwd=copy, capture_output=True, text=True, check=True)
    assert probe.stdout.strip().startswith(str(copy)), probe.stdout
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "-p", "planted_probe", *modules], cwd=copy, env=env,
                       capture_output=True, text=True)
    records = [json.loads(line) for line in log.read_text().splitlines()] if log.is_file() else []
    return Outcome(r.returncode, records, r.stdout[-3000:] + r.stderr[-2000:])


# --- the tests --------------------------------------------------------------------------------

PATCHES = sorted(PLANTED.glob("*.patch"))


def test_there_are_planted_bugs_and_each_header_reads():
    assert PATCHES, f"no patches under {PLANTED}"
    for p in PATCHES:
        planted = read_header(p)
        assert planted.what, f"{p.name}: the header says nothing about the bug"


_CONTROLS: dict[tuple[str, ...], tuple[Outcome, list[str], str]] = {}
_CONTROL_RUNS: dict[tuple[str, ...], Path] = {}      # Prepare args -> the control's runs/done


def copy_path(tmp_path_factory) -> Path:
    """The one path of every copy (see the module's docstring: the runs of a Prepare)."""
    return tmp_path_factory.getbasetemp() / "planted_copy"


def keep_control_runs(copy: Path, planted: Planted, store: Path) -> None:
    done = copy / "build" / planted.prepare_output / "runs" / "done"
    if done.is_dir():
        shutil.copytree(done, store)
        _CONTROL_RUNS[planted.prepare] = store


def give_control_runs(copy: Path, planted: Planted) -> None:
    store = _CONTROL_RUNS.get(planted.prepare)
    if store is not None:
        shutil.copytree(store, copy / "build" / planted.prepare_output / "runs" / "done")


def run_control(group: list[Planted], base: Path,
                copy_at: Path | None = None) -> tuple[Outcome, list[str], str]:
    """The unpatched copy of a group of patches that share one Prepare command: the Prepare,
    then the modules of every patch of the group (so that the control is run once, not once per
    patch)."""
    prepare_args = group[0].prepare
    modules = sorted({m for g in group for m in g.modules})
    named = sorted({n for g in group for n in g.must_fail})
    copy = make_copy(copy_at or base / "copy", group[0].prepare_output)
    note = ""
    if prepare_args:
        r = prepare(copy, prepare_args)
        if r.returncode != 0:
            return (Outcome(r.returncode, [], r.stderr[-3000:]), named,
                    "Prepare failed on the unpatched copy")
        keep_control_runs(copy, group[0], base / "control_runs")
        note = f"Prepare: {shlex.join(prepare_args)}"
    return run_modules(copy, modules, base / "run"), named, note


def control_for(prepare_args: tuple[str, ...], base: Path,
                copy_at: Path | None = None) -> tuple[Outcome, list[str], str]:
    """The control of the patches under tests/planted/ that share ``prepare_args`` (once)."""
    if prepare_args not in _CONTROLS:
        group = [g for g in (read_header(p) for p in PATCHES) if g.prepare == prepare_args]
        _CONTROLS[prepare_args] = run_control(group, base, copy_at)
    return _CONTROLS[prepare_args]


def not_caught(planted: Planted, copy_at: Path, work: Path) -> list[str]:
    """Apply the patch to a copy at ``copy_at``, run its Prepare and its modules: why the bug is
    not caught (an empty list: caught).  What keeps the harness from judging at all (a patch that
    no longer applies) raises AssertionError."""
    copy = make_copy(copy_at, planted.prepare_output)
    apply_patch(copy, planted.path)
    if planted.prepare:
        give_control_runs(copy, planted)
        r = prepare(copy, planted.prepare)
        if planted.refuses is None and r.returncode != 0:
            return ["its Prepare command failed on the patched copy (a crash is not a catch): "
                    + (r.stderr.strip().splitlines() or ["no message"])[-1][:500]]
        if planted.refuses is not None:
            problems = refusal_problems(r.returncode, r.stdout + r.stderr, planted.refuses)
            if problems:
                return problems
    outcome = run_modules(copy, planted.modules, work / "run")
    return patched_problems(outcome, planted.must_fail)


def record_verdict(planted: Planted, problems: list[str], results: Path | None = None) -> Path:
    """The patch's verdict among the measured results that nadro unmet lists: no row when it was
    caught, else one miss naming the patch and what failed instead (section 10; it does not fail
    CI, and the unmet list keeps a release from being cut)."""
    rows = [] if not problems else [{
        "item": f"planted bug {planted.path.name}",
        "reason": "not caught: " + "; ".join(p.replace("\n", " ")[:300] for p in problems)}]
    return unmet.record(f"planted_{planted.path.stem}", rows, results)


@pytest.mark.parametrize("patch", [p.name for p in PATCHES])
def test_planted_bug_is_caught(patch, tmp_path_factory):
    # A bug that the named tests do not catch is a listed miss (nadro unmet), not a failure; a
    # control copy that does not pass, a patch that does not apply or a header that cannot be
    # read keeps the harness from judging at all, and fails.
    planted = read_header(PLANTED / patch)
    control, named, note = control_for(planted.prepare, tmp_path_factory.mktemp("control"),
                                       copy_path(tmp_path_factory))
    problems = control_problems(control, named)
    assert not problems, (f"{patch}: the unpatched control copy does not pass ({note}):\n"
                          + "\n".join(problems) + "\n" + control.log)
    work = tmp_path_factory.mktemp(Path(patch).stem)
    problems = not_caught(planted, copy_path(tmp_path_factory), work)
    record_verdict(planted, problems)
    write_report(f"planted_{planted.path.stem}",
                 f"{patch}: " + ("caught" if not problems else "NOT CAUGHT (listed on nadro "
                                 "unmet):\n" + "\n".join(problems)))


# --- the harness on made-up patches: an uncaught one is a listed miss, a broken one fails -------
MADE_UP_TEST = "tests/test_kit_agreement.py::test_limit_cases_straddle_the_limit"


def _made_up(tmp_path: Path, old: str, new: str) -> Planted:
    """A made-up patch of nadro/limits.py (``old`` line to ``new``, as ``diff -u`` writes it)
    naming one fast test."""
    import difflib
    src = (REPO / "nadro" / "limits.py").read_text().splitlines(keepends=True)
    dst = [new + "\n" if line.rstrip("\n") == old else line for line in src]
    if old not in (line.rstrip("\n") for line in src):      # a patch that cannot apply
        src, dst = [old + "\n"] + src, [new + "\n"] + src
    body = "".join(difflib.unified_diff(src, dst, "a/nadro/limits.py", "b/nadro/limits.py"))
    path = tmp_path / "made_up.patch"
    path.write_text("Deliberate test bug.  A made-up patch of the harness's own tests: it changes "
                    "only a docstring line, so the test it names cannot fail.\n"
                    f"Must fail: {MADE_UP_TEST} -- straddle\n\n" + body)
    return read_header(path)


def test_an_uncaught_made_up_patch_is_a_listed_miss(tmp_path):
    first = (REPO / "nadro" / "limits.py").read_text().splitlines()[0]
    planted = _made_up(tmp_path, first, first + " [made-up]")
    control, named, _ = run_control([planted], tmp_path / "control")
    assert control_problems(control, named) == []
    problems = not_caught(planted, tmp_path / "copy", tmp_path / "work")
    assert problems == [f"{MADE_UP_TEST} passed: the bug was not caught there",
                        "pytest exit 0 (1 is tests run and failed)"], problems
    results = tmp_path / "results"
    record_verdict(planted, problems, results)
    rows = unmet.measured_rows(results)
    assert [(r.kind, r.item) for r in rows] == [("miss (planted_made_up)",
                                                 "planted bug made_up.patch")], rows
    assert "not caught: " in rows[0].reason and "passed" in rows[0].reason
    # caught: the record holds no row
    record_verdict(planted, [], results)
    assert unmet.measured_rows(results) == []


def test_a_made_up_patch_that_does_not_apply_fails(tmp_path):
    planted = _made_up(tmp_path, "a line that nadro/limits.py does not have", "x")
    with pytest.raises(AssertionError, match="no longer applies"):
        not_caught(planted, tmp_path / "copy", tmp_path / "work")


# --- the verdict's own cases (made-up records) ------------------------------------------------

def _rec(node, when, outcome, text=""):
    return {"nodeid": node, "when": when, "outcome": outcome, "text": text}


def _passed(node):
    return [_rec(node, w, "passed") for w in ("setup", "call", "teardown")]


def _failed(node, text):
    return [_rec(node, "setup", "passed"), _rec(node, "call", "failed", text),
            _rec(node, "teardown", "passed")]


A, B, C = "tests/test_a.py::test_a", "tests/test_a.py::test_b[x]", "tests/test_a.py::test_c"
MUST = {A: "wrong pair", B: "disagrees"}


def test_verdict_exactly_the_named_tests_fail_with_their_phrases():
    o = Outcome(1, _failed(A, "AssertionError: wrong pair at 1.63 V")
                + _failed(B, "x disagrees with y") + _passed(C))
    assert patched_problems(o, MUST) == []


@pytest.mark.parametrize("case, records, code, expect", [
    ("a named test passes", _failed(A, "wrong pair") + _passed(B) + _passed(C), 1,
     "test_b[x] passed"),
    ("a phrase is missing", _failed(A, "ZeroDivisionError") + _failed(B, "disagrees"), 1,
     "without the phrase 'wrong pair'"),
    ("another test fails too", _failed(A, "wrong pair") + _failed(B, "disagrees")
     + _failed(C, "boom"), 1, "test_c failed but is not named"),
    ("a fixture error", [_rec(A, "setup", "failed", "fixture 'x' not found")]
     + _failed(B, "disagrees"), 1, "setup error (not a catch)"),
    ("a teardown error", _failed(A, "wrong pair") + _failed(B, "disagrees")[:2]
     + [_rec(B, "teardown", "failed", "boom")], 1, "teardown error"),
    ("a collection error", [_rec("tests/test_a.py", "collect", "failed", "SyntaxError")], 2,
     "collection error"),
    ("a named test did not run", _failed(A, "wrong pair"), 1, "test_b[x] did not run"),
    ("an interrupted run", _failed(A, "wrong pair") + _failed(B, "disagrees"), 2, "pytest exit 2"),
])
def test_verdict_not_caught(case, records, code, expect):
    problems = patched_problems(Outcome(code, records), MUST)
    assert any(expect in p for p in problems), (case, problems)


@pytest.mark.parametrize("code, text, expect", [
    (2, "nadro char: error: x: a three_state_disable run has no load capacitor", None),
    (0, "a three_state_disable run has no load capacitor", "exited 0"),
    (1, "a three_state_disable run has no load capacitor", "exited 1"),
    (2, "Traceback (most recent call last):\n a three_state_disable run has no load capacitor",
     "crashed"),
    (2, "nadro char: error: something else", "did not print"),
])
def test_verdict_of_a_refusing_prepare(code, text, expect):
    problems = refusal_problems(code, text, "a three_state_disable run has no load capacitor")
    if expect is None:
        assert problems == []
    else:
        assert any(expect in p for p in problems), problems


def test_control_must_pass_whole():
    assert control_problems(Outcome(0, _passed(A) + _passed(B) + _passed(C)), [A, B]) == []
    assert control_problems(Outcome(1, _passed(A) + _passed(B) + _failed(C, "x")), [A, B])
    assert control_problems(Outcome(0, _passed(A)), [A, B])        # B never ran
    assert control_problems(Outcome(0, [_rec(A, "setup", "failed", "e")] + _passed(B)), [A, B])


@pytest.mark.parametrize("header, error", [
    ("A test bug.\nMust fail: tests/test_a.py::test_a -- x\n", "first line"),
    ("Deliberate test bug.\nMust fail: tests/test_a.py::test_a\n", "Must fail: <node id>"),
    ("Deliberate test bug.\nMust fail: test_a -- x\n", "Must fail: <node id>"),
    ("Deliberate test bug.\nno test named\n", "names no test"),
    ("Deliberate test bug.\nMust fail: tests/test_a.py::t -- x\nPrepare: make char\n",
     "Prepare must be a nadro command"),
    ("Deliberate test bug.\nMust fail: tests/test_a.py::t -- x\nPrepare: nadro char -o out/\n",
     "one folder under build/"),
    ("Deliberate test bug.\nMust fail: tests/test_a.py::t -- x\nPrepare refuses: no load\n",
     "without a Prepare command"),
    ("Deliberate test bug.\nMust fail: tests/test_a.py::t -- x\n"
     "Prepare: nadro char -o build/x/\nPrepare refuses:\n", "Prepare refuses: <phrase>"),
])
def test_header_errors_name_the_line(tmp_path, header, error):
    p = tmp_path / "x.patch"
    p.write_text(header + "--- a/nadro/x.py\n+++ b/nadro/x.py\n")
    with pytest.raises(ValueError, match=error):
        read_header(p)
