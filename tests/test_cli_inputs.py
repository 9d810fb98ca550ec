"""Commands as a user types them: a Liberty path that exists only as .gz, bad input files, bad
output paths, the mode of written files, and the JSON of `nadro parse` read with jq and pandas
(issue 7, items 1, 6 and 7; the specification, section 2).

Every case runs the exact command line through .venv/bin/nadro as a subprocess, in a temporary
folder (never the repository root).  A bad input or output gives exit code 2, a message naming
the file, no traceback, and leaves nothing under the output name (an earlier output stays as it
was, and no temporary file stays beside it).

Inputs are made here: stand-in step libraries of the hd kit's nand3_4 (tests/fixtures/sta/
standin.py cuts the kit's shipped Liberty and gives each copy a step's header; they test how
files are read and written, they are no results), the droop fixture chains.v / chains_drops.csv
/ chains.sdc (seven nand3_4), and broken gzip files made from them.  A folder without write
permission does not stop root, so as root the command runs as the user nobody (setpriv).
"""
from __future__ import annotations

import gzip
import importlib.util
import json
import os
import re
import shutil
import stat
import subprocess
import tempfile
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
NADRO = REPO / ".venv" / "bin" / "nadro"
FIX = REPO / "tests" / "fixtures"
DROOP = FIX / "droop"
README = REPO / "README.md"
NAND = "sky130_fd_sc_hd__nand3_4"
LIB80 = "sky130_fd_sc_hd__tt_025C_1v80.lib"
LIB76 = "sky130_fd_sc_hd__tt_025C_1v76.lib"
LIB72 = "sky130_fd_sc_hd__tt_025C_1v72.lib"
HDLL = "sky130_fd_sc_hdll__tt_025C_1v80.lib"
NOBODY = 65534


# --- running nadro as typed ----------------------------------------------------------------------

def nadro(line: str, cwd: Path, umask: int | None = None,
          as_nobody: bool = False) -> subprocess.CompletedProcess:
    """Run ``nadro <line>`` (split on blanks, as a shell would here) in ``cwd``."""
    argv = [str(NADRO), *line.split()]
    if as_nobody:
        setpriv = shutil.which("setpriv")
        assert setpriv, "setpriv is not on PATH: the unwritable-folder check cannot run as root"
        argv = [setpriv, f"--reuid={NOBODY}", f"--regid={NOBODY}", "--clear-groups", *argv]
    kw = {} if umask is None else {"umask": umask}
    return subprocess.run(argv, cwd=cwd, capture_output=True, text=True, **kw)


def assert_refused(out: subprocess.CompletedProcess, names: str) -> None:
    """Exit 2, one message naming ``names``, no traceback."""
    both = out.stdout + out.stderr
    assert "Traceback" not in both, both
    assert out.returncode == 2, (out.returncode, both)
    assert names in out.stderr, (names, out.stderr)


def assert_left_intact(before: dict, after: dict, output: str) -> None:
    """Every earlier entry unchanged; nothing new at or under the output name, and no
    temporary file anywhere.  (Other new entries, such as a run folder, are allowed.)"""
    changed = [k for k, v in before.items() if after.get(k, "gone") != v]
    assert not changed, changed
    new = [k for k in set(after) - set(before)
           if k == output or k.startswith(output.rstrip("/") + "/") or ".part" in k]
    assert not new, new


def listing(folder: Path) -> dict[str, bytes | None]:
    """Every entry under ``folder`` with its bytes (None for a folder)."""
    return {str(p.relative_to(folder)): (None if p.is_dir() else p.read_bytes())
            for p in sorted(folder.rglob("*"))}


def _standin():
    spec = importlib.util.spec_from_file_location("nadro_inputs_standin", FIX / "sta" / "standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def step_libs(tmp_path_factory) -> Path:
    """Stand-in hd step libraries (nand3_4 only) at the steps of nadro's supply grid."""
    from nadro.supply import SupplyGrid
    folder = tmp_path_factory.mktemp("vdd")
    steps = list(SupplyGrid.from_kit("hd", "tt_025C_1v80").steps)
    _standin().make_steps(folder, [NAND], steps)
    return folder


@pytest.fixture
def work(step_libs):
    """A folder that the user nobody can enter and read (for the unwritable-folder cases), with
    the inputs of every command: vdd/ (the step libraries), top.v, drops.csv, top.sdc and
    cells.txt."""
    folder = Path(tempfile.mkdtemp(prefix="nadro-inputs-"))
    folder.chmod(0o755)
    shutil.copytree(step_libs, folder / "vdd")
    shutil.copy(DROOP / "chains.v", folder / "top.v")
    shutil.copy(DROOP / "chains_drops.csv", folder / "drops.csv")
    shutil.copy(DROOP / "chains.sdc", folder / "top.sdc")
    (folder / "cells.txt").write_text("nand3_4\n")
    for p in folder.rglob("*"):
        p.chmod(0o755 if p.is_dir() else 0o644)
    yield folder
    for p in folder.rglob("*"):
        if p.is_dir():
            p.chmod(0o755)
    shutil.rmtree(folder)


# --- item 1: a Liberty path that exists only as .gz; item 7: the README's jq and pandas lines ---

def readme_json_lines() -> list[str]:
    """The indented command lines of README.md's "Reading the JSON" paragraph."""
    text = README.read_text(encoding="utf-8")
    m = re.search(r"^### Reading the JSON\n(.*?)(?=^#)", text, re.S | re.M)
    assert m, "README.md has no 'Reading the JSON' paragraph"
    lines = [ln[4:] for ln in m.group(1).splitlines() if ln.startswith("    ")]
    assert [ln.split()[0] for ln in lines] == ["nadro", "jq", "python3"], lines
    return lines


@pytest.fixture(scope="module")
def hdll_json(tmp_path_factory):
    """The README's first line, typed as written in a fresh folder, with the venv active (its
    bin first on PATH, as `source .venv/bin/activate` makes it)."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit's hdll Liberty cannot be found"
    kit_gz = Path(pdk) / "sky130_fd_sc_hdll" / "nldm" / f"{HDLL}.gz"
    assert kit_gz.is_file(), f"{kit_gz}: no such file"
    folder = tmp_path_factory.mktemp("hdll")
    line = readme_json_lines()[0]
    assert line == f'nadro parse "$PDK_ROOT"/sky130_fd_sc_hdll/nldm/{HDLL} --json > hdll.json'
    env = dict(os.environ, PATH=f"{NADRO.parent}{os.pathsep}{os.environ['PATH']}",
               VIRTUAL_ENV=str(NADRO.parent.parent))
    out = subprocess.run(["bash", "-c", line], cwd=folder, capture_output=True, text=True,
                         env=env)
    return folder, out, env


def test_parse_of_a_kit_library_shipped_only_as_gz(hdll_json):
    folder, out, _ = hdll_json
    assert out.returncode == 0, out.stderr
    # One note on stderr naming the file read; stdout (hdll.json) is pure JSON.
    lib = Path(os.environ["PDK_ROOT"]) / "sky130_fd_sc_hdll" / "nldm" / HDLL
    assert out.stderr == f"nadro parse: note: {lib}: no such file; read {lib}.gz instead\n"
    data = json.loads((folder / "hdll.json").read_text())
    assert data["group"] == "library" and data["args"][0]["text"] == HDLL[:-4]
    assert sum(1 for i in data["items"] if i.get("group") == "cell") > 300


def _kit_table():
    """Reference: the hdll kit's cell_rise of nand3_4, pin Y from A, read from the kit's text
    cut to that cell (nadro.char.kitlib) and nadro.liberty.tables -- no JSON involved."""
    from nadro.char.kitlib import kit_library
    from nadro.kits import get_kit
    from nadro.liberty.tables import Table
    lib = kit_library(get_kit("hdll"), "tt_025C_1v80", ["nand3_4"])
    pin = lib.cell("sky130_fd_sc_hdll__nand3_4").group("pin", "Y")
    timing = [t for t in pin.groups("timing") if t.attr("related_pin") == "A"]
    assert len(timing) == 1
    t = Table.from_group(timing[0].group("cell_rise"))
    return t.index_1.tolist(), t.index_2.tolist(), t.values.tolist()


def test_readme_jq_line_reads_one_table(hdll_json):
    folder, out, env = hdll_json
    assert out.returncode == 0, out.stderr
    assert shutil.which("jq"), "jq is not on PATH: the README's jq line cannot be checked"
    line = readme_json_lines()[1]
    run = subprocess.run(["bash", "-c", line], cwd=folder, capture_output=True, text=True,
                         env=env)
    assert run.returncode == 0, run.stderr
    got = json.loads(run.stdout)
    index_1, index_2, values = _kit_table()
    assert got == {"index_1": index_1, "index_2": index_2, "values": values}
    assert len(values) == 7 and all(len(row) == 7 for row in values)


def test_readme_pandas_line_reads_one_table(hdll_json):
    # The README's line as written, with the venv's pandas (a test dependency, pyproject.toml):
    # the DataFrame it prints holds the kit's table, rows index_1 and columns index_2, each
    # number as pandas prints it (six decimals: within half of 1e-6 of the kit's value, a
    # further 1e-12 for a half that binary floating point rounds up).
    folder, out, env = hdll_json
    assert out.returncode == 0, out.stderr
    line = readme_json_lines()[2]
    run = subprocess.run(["bash", "-c", line], cwd=folder, capture_output=True, text=True,
                         env=env)
    assert run.returncode == 0, run.stderr
    index_1, index_2, values = _kit_table()
    rows = [r.split() for r in run.stdout.strip().splitlines()]
    assert len(rows) == 1 + len(index_1), run.stdout
    assert [float(x) for x in rows[0]] == pytest.approx(index_2, abs=0.5e-6 + 1e-12)
    for row, i1, want in zip(rows[1:], index_1, values):
        assert float(row[0]) == pytest.approx(i1, abs=0.5e-6 + 1e-12)
        assert [float(x) for x in row[1:]] == pytest.approx(want, abs=0.5e-6 + 1e-12)


def test_parse_missing_path_without_gz_names_it(tmp_path):
    out = nadro(f"parse {HDLL} --json", tmp_path)
    assert_refused(out, f"{HDLL}: no such file")
    assert out.stdout == ""


# --- item 6: corrupt, truncated, mislabelled .gz in every command that reads a Liberty ----------

def bad_gz(kind: str, good: bytes) -> bytes:
    data = gzip.compress(good)
    if kind == "mislabelled":            # plain text under a .gz name
        return good
    if kind == "truncated":              # the stream cut in the middle
        return data[: len(data) // 2]
    if kind == "corrupt":                # the first deflate block's header spoilt
        return data[:10] + b"\xff" + data[11:]
    if kind == "crc":                    # the trailer's CRC spoilt
        return data[:-8] + bytes(b ^ 0xFF for b in data[-8:-4]) + data[-4:]
    if kind == "binary":                 # gzip of binary data
        return gzip.compress(bytes(range(256)) * 64)
    if kind == "junk":                   # gzip of text that is not Liberty
        return gzip.compress(b"module top (a, y);\n  input a;\nendmodule\n")
    raise AssertionError(kind)


GZ_MESSAGES = {
    "mislabelled": "not gzip data although named .gz",
    "truncated": "truncated gzip data",
    "corrupt": "corrupt gzip data",
    "crc": "corrupt gzip data: CRC check failed",
    "binary": "binary data, not a Liberty text file",
    "junk": ":1: unexpected",
}

# The command as typed, with BAD standing for the broken .lib.gz, and its output name.
GZ_COMMANDS = {
    "parse": ("parse BAD --json", None),
    "subset": ("subset cells.txt BAD -o out/", "out"),
    "merge": (f"merge vdd/{LIB80} BAD -o merged.lib", "merged.lib"),
    "edit": ("edit BAD --suffix _1v76 -o edited.lib", "edited.lib"),
    "scale": (f"scale BAD vdd/{LIB76} --vdd 1.78 -o vt.lib", "vt.lib"),
    "droop": ("droop top.v drops.csv --libs vdd/ -o top.sdf", "top.sdf"),
    "droop --interpolate": ("droop top.v drops.csv --libs vdd/ --interpolate -o top.sdf",
                            "top.sdf"),
}


@pytest.mark.parametrize("kind", sorted(GZ_MESSAGES))
@pytest.mark.parametrize("command", list(GZ_COMMANDS))
def test_bad_gz_input_is_named(work, command, kind):
    line, output = GZ_COMMANDS[command]
    if command.startswith("droop"):
        # the 1.72 V step of --libs is the broken one
        bad = work / "vdd" / f"{LIB72}.gz"
        bad.write_bytes(bad_gz(kind, (work / "vdd" / LIB72).read_bytes()))
        (work / "vdd" / LIB72).unlink()
        name = f"vdd/{LIB72}.gz"
    else:
        bad = work / f"{LIB80}.gz"
        bad.write_bytes(bad_gz(kind, (work / "vdd" / LIB80).read_bytes()))
        name = f"{LIB80}.gz"
        line = line.replace("BAD", name)
    if output == "out":              # subset's folder, with an earlier output in it
        (work / "out").mkdir()
        (work / "out" / f"{NAND}.lib").write_text("earlier\n")
    elif output:
        (work / output).write_text("earlier\n")
    before = listing(work)
    out = nadro(line, work)
    assert_refused(out, name)
    assert GZ_MESSAGES[kind] in out.stderr, out.stderr
    if output:
        assert_left_intact(before, listing(work), output)
    else:
        assert out.stdout == ""


# --- item 6: an output that is a folder, lies under a file, or is in a folder without write
#     permission -------------------------------------------------------------------------------

# The command as typed, with OUT standing for the output; whether -o names a file or a folder.
OUT_COMMANDS = {
    "subset": ("subset cells.txt vdd/{lib80} -o OUT", "folder"),
    "merge": ("merge vdd/{lib80} -o OUT", "file"),
    "edit": ("edit vdd/{lib80} --suffix _1v76 -o OUT", "file"),
    "scale": ("scale vdd/{lib80} vdd/{lib76} --vdd 1.78 -o OUT", "file"),
    "droop": ("droop top.v drops.csv --libs vdd/ -o OUT", "file"),
    "cap": ("cap --kit hd --cells cells.txt --supplies 1.80 --jobs 1 -o OUT", "file"),
    "char": ("char --kit hd --cells cells.txt --supplies 1.70 --table-indices 0 --jobs 1 -o OUT",
             "folder"),
    "correlate": ("correlate top.v top.sdc --libs vdd/ --drops drops.csv --paths 1 --jobs 1 "
                  "-o OUT", "folder"),
}


# cap, char and correlate also read and write the repository's build/ (model files, cap's run
# folders), which the user nobody may not; as root, their unwritable folder is /sys (creating a
# file or folder there is refused to root too).
NGSPICE_COMMANDS = ("cap", "char", "correlate")


def _out_case(work: Path, case: str, wants: str, command: str) -> tuple[str, str]:
    """Make the bad output of ``case``; return (the -o text, the name the message must hold)."""
    if case == "wrong_kind":
        if wants == "file":          # -o names an existing folder
            (work / "result").mkdir()
            (work / "result" / "keep.txt").write_text("earlier\n")
        else:                        # -o names an existing regular file
            (work / "result").write_text("earlier\n")
        return "result", "result"
    if case == "under_file":         # a part of the path is a regular file
        (work / "notes.txt").write_text("earlier\n")
        out = "notes.txt/result" + ("" if wants == "folder" else ".out")
        return out, out
    if case == "read_only" and command in NGSPICE_COMMANDS and os.geteuid() == 0:
        out = "/sys/nadro-result" + ("" if wants == "folder" else ".out")
        return out, out
    if case == "read_only":          # a folder without write permission
        ro = work / "ro"
        ro.mkdir()
        (ro / "keep.txt").write_text("earlier\n")
        ro.chmod(0o555)
        out = "ro/result" + ("" if wants == "folder" else ".out")
        return out, out
    raise AssertionError(case)


@pytest.mark.parametrize("case", ["wrong_kind", "under_file", "read_only"])
@pytest.mark.parametrize("command", list(OUT_COMMANDS))
def test_bad_output_path_is_named(work, command, case):
    template, wants = OUT_COMMANDS[command]
    out_text, name = _out_case(work, case, wants, command)
    line = template.format(lib80=LIB80, lib76=LIB76).replace("OUT", out_text)
    before = listing(work)
    as_nobody = (case == "read_only" and os.geteuid() == 0 and command not in NGSPICE_COMMANDS)
    out = nadro(line, work, as_nobody=as_nobody)
    assert_refused(out, name)
    after = listing(work)
    assert_left_intact(before, after, out_text)
    if case == "read_only" and (work / "ro").exists():
        assert sorted(k for k in after if k.startswith("ro/")) == ["ro/keep.txt"]


# --- written files take the user's umask --------------------------------------------------------

WRITERS = {
    "subset": ("subset cells.txt vdd/{lib80} -o out/", f"out/{NAND}.lib"),
    "merge": ("merge vdd/{lib80} -o merged.lib", "merged.lib"),
    "edit": ("edit vdd/{lib80} --suffix _1v76 -o edited.lib", "edited.lib"),
    "scale": ("scale vdd/{lib80} vdd/{lib76} --vdd 1.78 -o vt.lib", "vt.lib"),
    "droop": ("droop top.v drops.csv --libs vdd/ -o top.sdf", "top.sdf"),
    "droop --interpolate": ("droop top.v drops.csv --libs vdd/ --interpolate -o top.sdf",
                            "top.sdf"),
}


@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o027, 0o640)])
@pytest.mark.parametrize("command", list(WRITERS))
def test_written_files_take_the_umask(work, command, umask, mode):
    template, written = WRITERS[command]
    out = nadro(template.format(lib80=LIB80, lib76=LIB76), work, umask=umask)
    assert out.returncode == 0, out.stderr
    assert stat.S_IMODE((work / written).stat().st_mode) == mode
    # the earlier output is replaced by a new file of the same mode
    out = nadro(template.format(lib80=LIB80, lib76=LIB76), work, umask=umask)
    assert out.returncode == 0, out.stderr
    assert stat.S_IMODE((work / written).stat().st_mode) == mode


# The commands that run ngspice write folders of results and runs; every file and folder they
# make under their output (and cap's run folder beside its -o file) takes the umask.
NGSPICE_WRITERS = {
    "char": ("char --kit hd --cells cells.txt --supplies 1.70 --table-indices 0 --jobs 1 -o out/",
             ["out"]),
    "cap": ("cap --kit hd --cells cells.txt --supplies 1.80 --jobs 1 -o cap.json",
            ["cap.json", "cap.json.runs"]),
    "correlate": ("correlate top.v top.sdc --libs vdd/ --drops drops.csv --paths 1 --jobs 1 "
                  "-o corr/", ["corr"]),
}


def modes_off(work: Path, names: list[str], umask: int) -> list[str]:
    """Every file and folder at or under ``names`` whose mode is not what ``umask`` gives (files
    0o666, folders 0o777, less the umask), with its mode; a missing name is listed too."""
    off = []
    for name in names:
        top = work / name
        if not top.exists():
            off.append(f"{name}: not written")
            continue
        for q in [top, *top.rglob("*")]:
            want = (0o777 if q.is_dir() else 0o666) & ~umask
            got = stat.S_IMODE(q.lstat().st_mode)
            if not q.is_symlink() and got != want:
                off.append(f"{q.relative_to(work)}: {oct(got)}, not {oct(want)}")
    return off


def _finished(command: str, out: subprocess.CompletedProcess) -> None:
    # correlate here reads stand-in libraries (made-up tables): its path misses the 10 % limit
    # against ngspice and it exits 1 with its results written; any other failure fails the test
    if command == "correlate" and out.returncode == 1:
        assert "a drooped path misses the 10 % limit" in out.stderr, out.stderr[-3000:]
        return
    assert out.returncode == 0, out.stderr[-3000:]


@pytest.mark.parametrize("umask", [0o022, 0o077])
@pytest.mark.parametrize("command", list(NGSPICE_WRITERS))
def test_ngspice_commands_write_with_the_umask(work, command, umask):
    line, names = NGSPICE_WRITERS[command]
    out = nadro(line, work, umask=umask)
    _finished(command, out)
    counted = sum(1 for n in names for q in (work / n).rglob("*") if q.is_file())
    assert counted >= 3, f"{command}: only {counted} files written"
    off = modes_off(work, names, umask)
    assert not off, f"{command} under umask {oct(umask)}:\n" + "\n".join(off[:30])
    # run again over its earlier output (finished runs reused): still the umask's modes
    out = nadro(line, work, umask=umask)
    _finished(command, out)
    off = modes_off(work, names, umask)
    assert not off, f"{command} (again) under umask {oct(umask)}:\n" + "\n".join(off[:30])


def test_modes_off_sees_one_wrong_file(tmp_path):
    # The check itself: one file of 0o644 among files of 0o600 under umask 077 is named alone.
    (tmp_path / "o" / "raw").mkdir(parents=True)
    for q in (tmp_path / "o", tmp_path / "o" / "raw"):
        q.chmod(0o700)
    for n in ("a.lib", "raw/b.json", "raw/c.json"):
        (tmp_path / "o" / n).write_text("x")
        (tmp_path / "o" / n).chmod(0o600)
    assert modes_off(tmp_path, ["o"], 0o077) == []
    (tmp_path / "o" / "raw" / "b.json").chmod(0o644)
    assert modes_off(tmp_path, ["o"], 0o077) == ["o/raw/b.json: 0o644, not 0o600"]
    assert modes_off(tmp_path, ["o", "gone"], 0o077)[-1] == "gone: not written"


def test_atomic_write_mode_follows_umask_in_process(tmp_path):
    from nadro.fileio import atomic_write_text, current_umask
    old = os.umask(0o077)
    try:
        assert current_umask() == 0o077
        p = atomic_write_text(tmp_path / "a.txt", "x\n")
        assert stat.S_IMODE(p.stat().st_mode) == 0o600
        os.umask(0o002)
        p = atomic_write_text(tmp_path / "a.txt", "y\n")
        assert stat.S_IMODE(p.stat().st_mode) == 0o664 and p.read_text() == "y\n"
    finally:
        os.umask(old)


# --- item 6: an unterminated string in the middle of a file -------------------------------------

def test_unterminated_string_in_a_library_names_its_line(work):
    # The 1.80 V stand-in with the closing quote of one `related_pin : "A";` removed: the error
    # must name that line (where the string starts), not where the lexer failed further on.
    lib = (work / "vdd" / LIB80).read_text()
    lines = lib.splitlines(keepends=True)
    at = next(i for i, ln in enumerate(lines) if 'related_pin : "A";' in ln)
    lines[at] = lines[at].replace('"A";', '"A;')
    (work / "broken.lib").write_text("".join(lines))
    for line in ("parse broken.lib --json", "edit broken.lib --suffix _1v76 -o edited.lib"):
        out = nadro(line, work)
        assert_refused(out, f"broken.lib:{at + 1}: unterminated string")
        assert not (work / "edited.lib").exists()


# --- item 1 in the other commands that read a Liberty: the .gz beside a missing path -----------

@pytest.mark.parametrize("line, written", [
    (f"subset cells.txt {LIB80} -o out/", f"out/{NAND}.lib"),
    (f"merge {LIB80} -o merged.lib", "merged.lib"),
    (f"edit {LIB80} --suffix _1v80 -o edited.lib", "edited.lib"),
])
def test_missing_path_reads_the_gz_in_every_liberty_command(work, line, written):
    (work / f"{LIB80}.gz").write_bytes(gzip.compress((work / "vdd" / LIB80).read_bytes()))
    out = nadro(line, work)
    assert out.returncode == 0, out.stderr
    command = line.split()[0]
    assert out.stderr == f"nadro {command}: note: {LIB80}: no such file; read {LIB80}.gz instead\n"
    assert NAND in (work / written).read_text()


# --- issue 20, item 2: an instance of a cell that the libraries do not hold ------------------------

@pytest.mark.parametrize("command", ["droop", "correlate"])
def test_an_unknown_cell_is_named_before_any_tool_runs(work, command):
    # two instances turned into cells the step libraries lack (nand3_9, a made-up size, and
    # nor2_1, which nadro did not characterise): both named with the netlist's file and line
    text = (work / "top.v").read_text().splitlines()
    hits = [k for k, line in enumerate(text) if "sky130_fd_sc_hd__nand3_4" in line
            and "c1_s1" in line or "sky130_fd_sc_hd__nand3_4" in line and "c0_s0" in line]
    assert len(hits) == 2, hits
    text[hits[0]] = text[hits[0]].replace("nand3_4", "nand3_9")
    text[hits[1]] = text[hits[1]].replace("nand3_4", "nor2_1")
    (work / "top.v").write_text("\n".join(text) + "\n")
    before = listing(work)
    line = ("droop top.v drops.csv --libs vdd/ -o top.sdf" if command == "droop" else
            "correlate top.v top.sdc --libs vdd/ --drops drops.csv --paths 1 -o out/")
    out = nadro(line, work)
    assert_refused(out, "2 instance(s) of cells that the libraries do not hold")
    for k, cell in ((hits[0], "sky130_fd_sc_hd__nand3_9"), (hits[1], "sky130_fd_sc_hd__nor2_1")):
        assert f"top.v:{k + 1}: instance " in out.stderr and f"cell {cell} is not in" in out.stderr
    # nothing ran: no run folder, no output folder (correlate leaves none behind)
    assert listing(work) == before, sorted(set(listing(work)) - set(before))


# --- issue 20, item 6: supplies outside half to 110 % of the corner's nom_voltage ----------------

@pytest.mark.parametrize("command", ["char --kit hd,hdll --cells cells.txt -o out/",
                                     "cap --kit hd --cells cells.txt"])
def test_supplies_far_from_the_corner_are_refused(work, command):
    # tt's nom_voltage is 1.80 V (read from each kit): 0.90 to 1.98 V are run, 0.4 and 2.1 V
    # are refused, both named, before any run
    before = listing(work)
    out = nadro(f"{command} --supplies 0.4,1.62,2.1", work)
    assert_refused(out, "supply 0.40, 2.10 V outside 0.90 .. 1.98 V")
    assert listing(work) == before
