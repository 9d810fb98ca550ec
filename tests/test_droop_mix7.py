"""nadro droop on flow/mix7 (specification, section 7; issue 6, part 5): every cell arc of the
seven hd cells annotated from the per-instance SDF, with nadro's own step libraries.

The libraries are the characterised supply libraries of build/vdd/ (made by ``make char``:
``nadro char`` on cells.txt).  When build/vdd/ is missing, or a step library lacks one of the
seven cells, or its timing groups are not the kit's, these tests fail saying so; none is skipped.
There is no layout for mix7, hence no SPEF: droop runs without --spef.

References.
* Cell arc count.  report_annotated_delay counts one "cell arc" per timing edge, i.e. per
  (related pin, output pin) of each delay timing group of the instance's cell.  The expected count
  is made here from the hd kit's shipped Liberty (tt_025C_1v80), read by brace matching in this
  file (never nadro's parser): section 6 asks for every timing group of the kit's Liberty, so the
  kit is the reference that neither nadro char nor nadro droop wrote.  Each step library of
  build/vdd/ is read the same way and must hold, per cell, the same timing groups (related pin,
  output pin, timing_type, timing_sense) as the kit: a cell that char wrote short fails there,
  named, rather than as a smaller count here.  Each timing group's cell_rise and cell_fall
  tables are its timing arcs; the arc-by-arc check looks at each for min and max.
* The step of each instance: STEP_OF below, labelled by reading each record of
  flow/mix7/drops.csv against the steps of tt_025C_1v80 (1.80 V down by 40 mV to 90 %, 1.62 V:
  section 5); test_drops_cover_every_step recomputes it from the file with the rule of
  section 7 (nearest step at or below the supply, the supply not rounded).
* Paths: flow/mix7/arc_paths.tcl asks OpenSTA for a path through each timing arc.
"""
from __future__ import annotations

import csv
import gzip
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from nadro.droop import sdfio
from nadro.droop.sdf import check_annotation, write_droop_sdf
from nadro.errors import NadroError

from independent_decks import kit_liberty_text
from conftest import TT_STEPS

REPO = Path(__file__).resolve().parents[1]
MIX7 = REPO / "flow" / "mix7"
NETLIST = MIX7 / "mix7.v"
SDC = MIX7 / "constraint.sdc"
DROPS = MIX7 / "drops.csv"
DROPS_BELOW = MIX7 / "drops_below.csv"
LIBS = REPO / "build" / "vdd"

KIT = "sky130_fd_sc_hd"
CELLS = [f"{KIT}__{c}" for c in
         "a21oi_2 mux2i_1 xor2_1 o22ai_1 nand3_4 buf_8 einvp_1".split()]
STEPS = TT_STEPS                # section 5's tt steps (conftest)
# Labelled by reading each record of drops.csv: supply (V) -> the step at or below it.
STEP_OF = {
    "ua_buf": 1.80,     # 1.8000, on the step
    "ua_xor": 1.80,     # 1.8120, above the highest step
    "ua_mux": 1.76,     # 1.7600, on the step
    "ua_a21oi": 1.72,   # 1.7599, 0.1 mV under 1.76
    "ua_o22ai": 1.72,   # 1.7200, on the step
    "ua_nand": 1.68,    # 1.6950, between steps
    "ua_einvp": 1.68,   # 1.6800, on the step
    "ub_nand": 1.64,    # 1.6400, on the step
    "ub_o22ai": 1.64,   # 1.6550, between steps
    "ub_a21oi": 1.62,   # 1.6200, on the lowest step
    "ub_mux": 1.62,     # 1.6399, 0.1 mV under 1.64
    "ub_xor": 1.76,     # 1.7850, between steps
    "ub_buf": 1.62,     # 1.6300, between steps
    "ub_einvp": 1.72,   # 1.7400, between steps
}
CELL_OF = {  # mix7.v, read from the file: instance -> cell
    "ua_buf": "buf_8", "ua_xor": "xor2_1", "ua_mux": "mux2i_1", "ua_a21oi": "a21oi_2",
    "ua_o22ai": "o22ai_1", "ua_nand": "nand3_4", "ua_einvp": "einvp_1",
    "ub_nand": "nand3_4", "ub_o22ai": "o22ai_1", "ub_a21oi": "a21oi_2", "ub_mux": "mux2i_1",
    "ub_xor": "xor2_1", "ub_buf": "buf_8", "ub_einvp": "einvp_1",
}
# Liberty timing types that are checks, not delays (they are not cell arcs).
CHECK_TYPES = re.compile(r"^(setup|hold|recovery|removal|skew|nochange|non_seq)_|"
                         r"^(min_pulse_width|minimum_period)$")


def tag(v: float) -> str:
    return f"{int(v)}v{round(v * 100) % 100:02d}"


def lib_name(v: float) -> str:
    return f"{KIT}__tt_025C_{tag(v)}"


# ---------------------------------------------------------------------------------------------
# A Liberty reader for timing groups: brace matching on the text.

_HEAD = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")


def _group_at(text: str, m: re.Match) -> tuple[str, str, str, int]:
    """(kind, name, body, end) of the group whose header ``m`` matched."""
    depth, i = 0, m.end() - 1
    while True:
        depth += (text[i] == "{") - (text[i] == "}")
        i += 1
        if depth == 0:
            return m.group(1), m.group(2).strip().strip('"'), text[m.end():i - 1], i


def _groups(body: str) -> list[tuple[str, str, str]]:
    """(kind, name, body) of each group at the top level of ``body``."""
    out, pos = [], 0
    while (m := _HEAD.search(body, pos)) is not None:
        kind, name, inner, pos = _group_at(body, m)
        out.append((kind, name, inner))
    return out


def _attr(body: str, name: str) -> str | None:
    """A simple attribute of the group ``body`` itself (its subgroups cut out first)."""
    flat, pos = [], 0
    while (m := _HEAD.search(body, pos)) is not None:
        flat.append(body[pos:m.start()])
        pos = _group_at(body, m)[3]
    flat.append(body[pos:])
    m = re.search(rf'(?:^|[;\s]){name}\s*:\s*"?([^";]*?)"?\s*;', "".join(flat))
    return m.group(1).strip() if m else None


def timing_groups(text: str, source: str) -> dict[str, list[tuple[str, str, str, str, int]]]:
    """{cell: [(related pin, output pin, timing_type, timing_sense, delay tables)]} of the delay
    timing groups of every cell of the Liberty ``text``; one entry per related pin."""
    libs = _groups(text)
    assert len(libs) == 1 and libs[0][0] == "library", f"{source}: not one library group"
    out: dict[str, list] = {}
    for kind, cell, body in _groups(libs[0][2]):
        if kind != "cell":
            continue
        arcs = out.setdefault(cell, [])
        for pkind, pin, pbody in _groups(body):
            if pkind != "pin":
                continue
            for tkind, _, tbody in _groups(pbody):
                if tkind != "timing":
                    continue
                ttype = _attr(tbody, "timing_type") or "combinational"
                if CHECK_TYPES.search(ttype):
                    continue
                related = _attr(tbody, "related_pin")
                assert related, f"{source}: cell {cell} pin {pin}: timing group without related_pin"
                tables = sum(k in ("cell_rise", "cell_fall") for k, _, _ in _groups(tbody))
                for rp in related.split():
                    arcs.append((rp, pin, ttype, _attr(tbody, "timing_sense") or "", tables))
    return out


def read_liberty_text(path: Path) -> str:
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as f:
            return f.read()
    return path.read_text()


def _cut_kit_cells(text: str) -> str:
    """The kit library text with only the seven cells (the reader need not walk 400 cells)."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    assert first, "hd kit Liberty: no cell group"
    parts = [text[:first.start()]]
    for cell in CELLS:
        m = re.compile(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)\s*\{{', re.M).search(text)
        assert m, f"hd kit Liberty: no cell {cell}"
        parts.append(f'cell ("{cell}") {{{_group_at(text, _HEAD.search(text, m.start()))[2]}}}\n')
    return "".join(parts) + "}\n"


@pytest.fixture(scope="module")
def kit_groups() -> dict[str, list]:
    groups = timing_groups(_cut_kit_cells(kit_liberty_text("hd")), "hd kit tt_025C_1v80")
    for cell in CELLS:
        assert groups.get(cell), f"hd kit Liberty: no timing groups read for {cell}"
    return groups


def step_library(v: float) -> Path:
    for p in (LIBS / f"{lib_name(v)}.lib", LIBS / f"{lib_name(v)}.lib.gz"):
        if p.is_file():
            return p
    pytest.fail(f"{LIBS / (lib_name(v) + '.lib')} is missing: the characterised hd step "
                f"libraries are made by `make char` (nadro char on cells.txt); mix7 cannot be "
                f"annotated without them")


def left_out_groups() -> set[tuple[str, tuple[str, str, str, str]]]:
    """(cell, (related pin, output pin, timing_type, timing_sense)) of every hd timing group that
    the written libraries' report names as left out (section 9: a three_state_disable group that
    missed the kit agreement per timing group, its cell kept)."""
    from independent_decks import left_out_by_report
    _, groups = left_out_by_report(LIBS / "report.txt", "hd")
    out = set()
    for cell, label in groups:
        arc, ttype, sense = label.split()[:3]
        rp, pin = arc.split("->")
        out.add((f"{KIT}__{cell}", (rp, pin, ttype, sense)))
    return out


@pytest.fixture(scope="module")
def vdd_libs(kit_groups) -> Path:
    """build/vdd/, every step library holding the seven cells with the kit's timing groups, but
    those that the report names as left out."""
    if not LIBS.is_dir():
        pytest.fail(f"{LIBS} is missing: the characterised step libraries are made by "
                    f"`make char` (nadro char on cells.txt)")
    problems = []
    left = left_out_groups()
    for v in STEPS:
        path = step_library(v)
        got = timing_groups(read_liberty_text(path), str(path))
        absent = [c for c in CELLS if c not in got]
        if absent:
            problems.append(f"{path.name}: no cell {', '.join(absent)}")
        for cell in CELLS:
            if cell not in got:
                continue
            want = Counter(g[:4] for g in kit_groups[cell] if (cell, g[:4]) not in left)
            have = Counter(g[:4] for g in got[cell])
            if want != have:
                problems.append(f"{path.name}: {cell} timing groups differ from the kit's: "
                                f"missing {sorted((want - have).elements())}, "
                                f"extra {sorted((have - want).elements())}")
    assert not problems, ("build/vdd/ does not hold the seven mix7 cells as the kit has them "
                          "(make char characterises cells.txt):\n  " + "\n  ".join(problems))
    return LIBS


@pytest.fixture(scope="module")
def expected(kit_groups) -> tuple[int, int]:
    """(timing edges, timing arcs) of mix7 from the kit's timing groups and mix7.v's cells, less
    the groups that the report names as left out of the libraries."""
    left = left_out_groups()
    keep = {c: [g for g in kit_groups[f"{KIT}__{c}"] if (f"{KIT}__{c}", g[:4]) not in left]
            for c in set(CELL_OF.values())}
    edges = sum(len(keep[c]) for c in CELL_OF.values())
    arcs = sum(g[4] for c in CELL_OF.values() for g in keep[c])
    return edges, arcs


@pytest.fixture(scope="module")
def droop(vdd_libs, tmp_path_factory):
    out = tmp_path_factory.mktemp("mix7") / "mix7.sdf"
    try:
        return write_droop_sdf(NETLIST, DROPS, vdd_libs, out, sdc=SDC,
                               run_dir=out.parent / "run")
    except NadroError as exc:
        pytest.fail(f"nadro droop on flow/mix7 with {vdd_libs}: {exc}")


def iopaths(sdf_text: str) -> dict[str, list[str]]:
    """{instance: [IOPATH entry on one line]} of an SDF."""
    out = {}
    for cell in sdfio.cells(sdfio.parse_sdf(sdf_text)):
        inst = sdfio.cell_instance(cell)
        if inst:
            out[inst] = [sdfio.inline(n) if c is None else f"(COND {c} {sdfio.inline(n)})"
                         for c, n in sdfio.iopaths(cell)]
    return out


TRIPLE = r"\((?:[-0-9.]+::[-0-9.]+)?\)"


# ---------------------------------------------------------------------------------------------

def test_netlist_and_drops_agree_with_the_tables_here():
    """CELL_OF against mix7.v and STEP_OF against drops.csv (the rule of section 7 recomputed)."""
    text = NETLIST.read_text()
    found = dict((inst, cell) for cell, inst in
                 re.findall(rf"^\s*{KIT}__(\w+)\s+(\w+)\s*\(", text, re.M))
    assert found == CELL_OF
    assert Counter(found.values()) == Counter({c.split("__")[1]: 2 for c in CELLS})
    rows = [l for l in DROPS.read_text().splitlines() if l.strip() and not l.startswith("#")]
    supply = {r["instance"]: float(r["vdd"]) for r in csv.DictReader(rows)}
    assert set(supply) == set(CELL_OF)
    for inst, vdd in supply.items():
        # supplies kept to 0.1 mV, compared unrounded against each step
        step = max(s for s in STEPS if round(s * 1e4) <= round(vdd * 1e4))
        assert step == STEP_OF[inst], (inst, vdd, step)


def test_drops_cover_every_step():
    rows = [l for l in DROPS.read_text().splitlines() if l.strip() and not l.startswith("#")]
    supply = {r["instance"]: float(r["vdd"]) for r in csv.DictReader(rows)}
    assert set(STEP_OF.values()) == set(STEPS)
    on = {round(v, 4) for v in supply.values()} & set(STEPS)
    assert on == set(STEPS), f"supplies exactly on a step: {sorted(on)}"
    assert any(v > 1.80 for v in supply.values())
    assert sum(round(v, 4) not in STEPS for v in supply.values()) >= 5


def test_every_arc_lies_on_a_path(vdd_libs, expected, tmp_path):
    """OpenSTA finds a constrained path through each timing arc of mix7; the same script with a
    case analysis on s0 must lose the mux2i_1 select arcs (the check is not blind)."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"

    def run(sdc: Path, name: str) -> str:
        script = tmp_path / f"{name}.tcl"
        script.write_text(
            f"set mix7_libs [list {{{step_library(1.80)}}}]\n"
            f"set mix7_netlist {{{NETLIST}}}\nset mix7_sdc {{{sdc}}}\n"
            f"source {{{MIX7 / 'arc_paths.tcl'}}}\n")
        p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                           capture_output=True, text=True)
        out = p.stdout + p.stderr
        assert p.returncode == 0 and not re.search(r"^Error", out, re.M), out
        return out

    out = run(SDC, "paths")
    m = re.search(r"^mix7: timing edges (\d+) timing arcs (\d+) arcs without a path (\d+)$",
                  out, re.M)
    assert m, out
    assert (int(m.group(1)), int(m.group(2))) == expected
    assert int(m.group(3)) == 0, out

    case = tmp_path / "case.sdc"
    case.write_text(SDC.read_text() + "\nset_case_analysis 1 [get_ports s0]\n")
    out = run(case, "case")
    lost = re.findall(r"^mix7: no path (\S+) (\S+) ", out, re.M)
    assert ("ua_mux", "S") in lost, out


def test_every_cell_arc_annotated(droop, expected, kit_groups):
    r = droop
    edges, arcs = expected
    # 14 instances, two of each cell: a21oi_2 3, mux2i_1 4, xor2_1 4, o22ai_1 4, nand3_4 3,
    # buf_8 1, einvp_1 3 timing groups in the kit: 2 * 22 = 44 cell arcs; each group has a
    # cell_rise and a cell_fall table (2 timing arcs), looked at for min and max.
    assert (edges, arcs) == (44, 88)
    assert (r.check.cell_arcs, r.check.annotated) == (edges, edges), r.check.report
    assert r.check.arcs_checked == 2 * arcs
    assert r.check.unannotated == []
    m = re.search(r"^\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", r.check.report, re.M)
    assert m and tuple(map(int, m.groups())) == (edges, edges, 0), r.check.report

    text = r.sdf.read_text()
    paths = iopaths(text)
    assert set(paths) == set(CELL_OF)
    for inst, cell in CELL_OF.items():
        pairs = Counter((g[0], g[1]) for g in kit_groups[f"{KIT}__{cell}"])
        got = Counter()
        for line in paths[inst]:
            mm = re.fullmatch(r"\(IOPATH (\(\w+ \w+\)|\w+) (\w+) .*\)", line)
            assert mm, (inst, line)
            frm = mm.group(1).strip("()").split()[-1]
            got[(frm, mm.group(2))] += 1
        # non-unate pairs are written once per input edge, every other pair once
        assert set(got) == set(pairs), (inst, sorted(got), sorted(pairs))

    for inst in ("ua_xor", "ub_xor"):
        lines = paths[inst]
        for pin in "AB":
            for edge in ("posedge", "negedge"):
                assert sum(l.startswith(f"(IOPATH ({edge} {pin}) X ") for l in lines) == 1, \
                    (inst, pin, edge, lines)
            assert not any(l.startswith(f"(IOPATH {pin} X ") for l in lines), (inst, lines)
        assert len(lines) == 4, lines
    for inst in ("ua_mux", "ub_mux"):
        lines = paths[inst]
        assert sum(l.startswith("(IOPATH (posedge S) Y ") for l in lines) == 1, lines
        assert sum(l.startswith("(IOPATH (negedge S) Y ") for l in lines) == 1, lines
        assert not any(l.startswith("(IOPATH S Y ") for l in lines), lines
        assert sum(l.startswith("(IOPATH A0 Y ") for l in lines) == 1, lines
        assert sum(l.startswith("(IOPATH A1 Y ") for l in lines) == 1, lines
    for inst in ("ua_einvp", "ub_einvp"):
        te = [l for l in paths[inst] if l.startswith("(IOPATH TE Z ")]
        assert len(te) == 1, paths[inst]
        triples = re.findall(TRIPLE, te[0][len("(IOPATH TE Z "):])
        # 01 10 0Z Z1 1Z Z0: TE -> Z has no 01/10 delay; the other four are filled
        assert [t != "()" for t in triples] == [False, False, True, True, True, True], te[0]
        a = [l for l in paths[inst] if l.startswith("(IOPATH A Z ")]
        assert len(a) == 1 and len(re.findall(TRIPLE, a[0][len("(IOPATH A Z "):])) == 2, a

    # each instance took the library of the step at or below its supply: the library and
    # suffixed cell OpenSTA linked it to in the droop session (its arc dump)
    session = {}
    for line in (r.run_dir / "arcs.tsv").read_text().splitlines():
        f = line.split("\t")
        if f[0] == "I":
            session[f[1]] = f[2]
    assert set(session) == set(STEP_OF)
    for inst, v in STEP_OF.items():
        want = f"{lib_name(v)}/{KIT}__{CELL_OF[inst]}_{tag(v)}"
        assert session[inst] == want, (
            f"{inst}: OpenSTA used {session[inst]}, not {want} (the step at or below its supply)")
    assert sorted({v for v in r.plan.step.values()}) == sorted(STEPS)
    # the steps read from build/vdd/ are section 5's; ua_xor (1.8120 V) is the one supply above
    # the highest step: it takes that step and is counted (section 7)
    assert list(r.plan.grids["hd"].steps) == STEPS
    assert r.plan.above == ["ua_xor"]


@pytest.mark.parametrize("instance, iopath", [
    ("ub_mux", "(IOPATH (negedge S) Y "),      # one input edge of a non-unate pair
    ("ua_xor", "(IOPATH (posedge B) X "),
    ("ua_einvp", "(IOPATH TE Z "),             # three-state enable and disable
    ("ub_einvp", "(IOPATH A Z "),
    ("ub_buf", "(IOPATH A X "),
    ("ua_o22ai", "(IOPATH B2 Y "),
], ids=lambda v: re.sub(r"\W+", "_", v).strip("_"))
def test_sdf_missing_one_arc_fails_the_check(droop, vdd_libs, tmp_path, instance, iopath):
    """The written SDF with one IOPATH line removed: read_sdf leaves that arc unannotated and the
    check names the instance."""
    pattern = r"    " + re.escape(iopath) + r"[^\n]*\n"
    text = droop.sdf.read_text()
    start = text.index(f"(INSTANCE {instance})")
    end = text.index("\n (CELL", start) if "\n (CELL" in text[start:] else len(text)
    cut_cell, n = re.subn(pattern, "", text[start:end], count=1)
    assert n == 1, f"no line {pattern} in the CELL of {instance}"
    bad = tmp_path / "cut.sdf"
    bad.write_text(text[:start] + cut_cell + text[end:])
    with pytest.raises(NadroError, match=rf"not annotated on instance\(s\) {instance}\b"):
        check_annotation(NETLIST, "mix7", bad, [step_library(1.80)], tmp_path / "check", sdc=SDC)


def test_supply_below_lowest_step_is_refused(tmp_path):
    """drops_below.csv puts ub_einvp at 1.6150 V, under the lowest step (1.62 V): nadro droop
    exits non-zero naming the instance and its line, and leaves an earlier output intact."""
    out = tmp_path / "mix7.sdf"
    out.write_text("earlier\n")
    p = subprocess.run([sys.executable, "-m", "nadro.cli", "droop", str(NETLIST),
                        str(DROPS_BELOW), "--libs", str(LIBS), "--sdc", str(SDC), "-o", str(out)],
                       cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert re.search(r"drops_below\.csv:\d+: instance ub_einvp: supply 1\.6150 V is below the "
                     r"lowest step 1\.6200 V", p.stderr), p.stderr
    assert out.read_text() == "earlier\n"
    assert sorted(x.name for x in tmp_path.iterdir()) == ["mix7.sdf"]
    with pytest.raises(NadroError, match=r"instance ub_einvp: supply 1\.6150 V is below"):
        write_droop_sdf(NETLIST, DROPS_BELOW, LIBS, out, sdc=SDC, run_dir=tmp_path / "run")
    assert out.read_text() == "earlier\n"


# ---------------------------------------------------------------------------------------------
# A timing group left out of the libraries (section 9): droop annotates what the libraries hold
# and names what the kit has beyond it.

DISABLE = ("TE", "Z", "three_state_disable", "negative_unate")


def _without_disable(src: Path, dest: Path) -> Path:
    """A copy of the hd step libraries of ``src`` with einvp_1's three_state_disable group cut
    out (brace matching on the text), as nadro char writes them when that group misses the kit
    agreement per timing group."""
    dest.mkdir(parents=True, exist_ok=True)
    for v in STEPS:
        text = read_liberty_text(step_library(v))
        m = re.search(rf'cell\s*\(\s*"?{KIT}__einvp_1"?\s*\)\s*\{{', text)
        assert m, f"{lib_name(v)}: no einvp_1"
        body_start = m.end()
        end = _group_at(text, _HEAD.search(text, m.start()))[3]
        body = text[body_start:end]
        cut = None
        for t in _HEAD.finditer(body):
            if t.group(1) != "timing":
                continue
            _, _, tbody, tend = _group_at(body, t)
            if _attr(tbody, "timing_type") == "three_state_disable":
                cut = (t.start(), tend)
        assert cut, f"{lib_name(v)}: einvp_1 has no three_state_disable group to cut"
        body = body[:cut[0]] + body[cut[1]:]
        (dest / f"{lib_name(v)}.lib").write_text(text[:body_start] + body + text[end:])
    return dest


def test_droop_names_the_kit_arcs_the_libraries_lack(vdd_libs, expected, tmp_path, capsys):
    # (when the main job's libraries already left the group out, they are used as they are)
    left = {g for _, g in left_out_groups()}
    libs = vdd_libs if DISABLE in left else _without_disable(vdd_libs, tmp_path / "libs")
    out = tmp_path / "mix7.sdf"
    r = write_droop_sdf(NETLIST, DROPS, libs, out, sdc=SDC, run_dir=tmp_path / "run")
    # every arc the libraries hold is annotated: the kit's count less one group per einvp_1
    edges, _ = expected
    lacking = sum(1 for c in CELL_OF.values() if c == "einvp_1")
    assert r.check.cell_arcs == edges - (0 if DISABLE in left else lacking)
    assert r.check.annotated == r.check.cell_arcs and not r.check.unannotated
    (m,) = r.missing
    assert (m.cell, m.group) == (f"{KIT}__einvp_1", "TE->Z three_state_disable negative_unate")
    assert m.instances == ["ua_einvp", "ub_einvp"]
    # the libraries of the steps the two instances take (1.68 V and 1.72 V, STEP_OF)
    assert sorted(m.libraries) == sorted({lib_name(STEP_OF[i]) for i in m.instances})
    from nadro.droop.sdf import missing_arcs_text
    text = missing_arcs_text(r.missing)
    assert "1 timing group(s) of 1 cell(s), used by 2 instance(s)" in text
    assert "sky130_fd_sc_hd__einvp_1 TE->Z three_state_disable negative_unate" in text
    # and the command prints it
    from nadro.cli import main
    code = main(["droop", str(NETLIST), str(DROPS), "--libs", str(libs), "--sdc", str(SDC),
                 "-o", str(tmp_path / "cli.sdf")])
    assert code == 0 and text in capsys.readouterr().out


def test_droop_says_when_the_libraries_lack_nothing(droop):
    from nadro.droop.sdf import missing_arcs_text
    if left_out_groups():
        assert droop.missing, "the report names groups left out, droop names none"
    else:
        assert droop.missing == []
        assert missing_arcs_text(droop.missing).endswith(": 0 (every timing group of the kit is "
                                                         "in the libraries)")
