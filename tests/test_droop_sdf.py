"""nadro droop: per-instance SDF (specification, section 7), run through OpenSTA.

The step libraries here are stand-ins made at test time: cut-down copies of the hd kit's shipped
Liberty under the step's library name (tests/fixtures/sta/standin.py).  Three different kit
corners feed them so that a test can tell which library an instance took; they test the
mechanics of the SDF and are never results.
"""
from __future__ import annotations

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from nadro.droop import sdfio
from nadro.liberty import edit
from nadro.liberty.parser import parse_file, parse_text
from nadro.liberty.writer import to_text, write_file
from nadro.droop.sdf import check_annotation, compare_annotated, read_arc_dump, write_droop_sdf
from nadro.errors import NadroError

FIX = Path(__file__).resolve().parent / "fixtures"
DROOP = FIX / "droop"
CELLS = ["sky130_fd_sc_hd__" + c for c in
         "a21oi_2 mux2i_1 xor2_1 o22ai_1 nand3_4 buf_8 einvp_1 sdfrtp_1".split()]
STEPS = [1.80, 1.76, 1.72, 1.68, 1.64, 1.62]
# Which shipped kit corner each stand-in step copies: 1.62 V copies the slow cold corner so
# that its delays stand apart from the others.
SOURCES = {1.76: "tt_100C_1v80", 1.62: "ss_n40C_1v60"}


def _standin():
    spec = importlib.util.spec_from_file_location("nadro_test_standin", FIX / "sta" / "standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def libs(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("vdd")
    _standin().make_steps(folder, CELLS, STEPS, SOURCES)
    return folder


def droop(libs: Path, tmp_path: Path, design: str, **kw):
    return write_droop_sdf(DROOP / f"{design}.v", DROOP / f"{design}_drops.csv", libs,
                           tmp_path / f"{design}.sdf", sdc=DROOP / f"{design}.sdc",
                           run_dir=tmp_path / "run", **kw)


def iopath_lines(sdf_text: str, instance: str) -> list[str]:
    tree = sdfio.parse_sdf(sdf_text)
    for cell in sdfio.cells(tree):
        if sdfio.cell_instance(cell) == instance:
            return [sdfio.inline(n) if c is None else f"(COND {c} {sdfio.inline(n)})"
                    for c, n in sdfio.iopaths(cell)]
    raise AssertionError(f"no CELL for {instance}")


def triple(text: str) -> tuple[float, float]:
    a, b = text.strip("()").split("::")
    return float(a), float(b)


def test_chains_every_arc_annotated_each_instance_at_its_step(libs, tmp_path):
    r = droop(libs, tmp_path, "chains")
    # 7 nand3_4 instances x 3 arcs (A, B, C -> Y); each arc set has a rise and a fall arc,
    # looked at for min and max: 7 * 3 * 2 * 2
    assert (r.check.cell_arcs, r.check.annotated, r.check.arcs_checked) == (21, 21, 84)
    assert r.check.unannotated == []
    session = {i.name: i.lib_cell for i in read_arc_dump(r.run_dir / "arcs.tsv")}
    assert session["c0_s1"] == "sky130_fd_sc_hd__tt_025C_1v72/sky130_fd_sc_hd__nand3_4_1v72"
    assert session["c1_s0"] == "sky130_fd_sc_hd__tt_025C_1v62/sky130_fd_sc_hd__nand3_4_1v62"
    assert session["c1_s3[0]"] == "sky130_fd_sc_hd__tt_025C_1v76/sky130_fd_sc_hd__nand3_4_1v76"
    text = r.sdf.read_text()
    assert '(SDFVERSION "3.0")' in text and "(ABSOLUTE" in text and "INCREMENT" not in text
    assert set(re.findall(r'\(CELLTYPE "([^"]+)"\)', text)) == {"chains", "sky130_fd_sc_hd__nand3_4"}
    assert r"(INSTANCE c1_s3\[0\])" in text
    # c0_s0 (1.80 V, tt 25 C tables) and c1_s0 (1.62 V step, ss -40 C 1.60 V tables) both see the
    # input port's 0.05 ns ramp and one nand3_4 A pin: the slow tables give the slower arc.
    # Reference: this run printed rise A -> Y 0.0615 ns (c0_s0) and 0.1141 ns (c1_s0).
    fast = triple(re.search(r"\(IOPATH A Y (\S+)", iopath_lines(text, "c0_s0")[0]).group(1))
    slow = triple(re.search(r"\(IOPATH A Y (\S+)", iopath_lines(text, "c1_s0")[0]).group(1))
    assert 0.04 < fast[1] < 0.09
    assert 1.5 < slow[1] / fast[1] < 2.5


def test_non_unate_three_state_and_clock_arcs(libs, tmp_path):
    r = droop(libs, tmp_path, "cells8")
    # 24 timing edges with delays; every arc annotated with the value the session computed
    assert (r.check.cell_arcs, r.check.annotated) == (24, 24)
    text = r.sdf.read_text()
    xor = iopath_lines(text, "u_xor")
    assert [l.split()[1:4] for l in xor] == [["(posedge", "A)", "X"], ["(negedge", "A)", "X"],
                                             ["(posedge", "B)", "X"], ["(negedge", "B)", "X"]]
    assert not any(l.startswith("(IOPATH A X") for l in xor)
    mux = iopath_lines(text, "u_mux")
    assert sum(l.startswith("(IOPATH (posedge S) Y") for l in mux) == 1
    assert sum(l.startswith("(IOPATH (negedge S) Y") for l in mux) == 1
    assert sum(l.startswith("(IOPATH A0 Y") for l in mux) == 1      # unate: no edge needed
    einv = [l for l in iopath_lines(text, "u_einv") if l.startswith("(IOPATH TE Z")]
    # three-state: six triples 01 10 0Z Z1 1Z Z0, the first two empty
    assert len(einv) == 1 and einv[0].count("(") == 7 and "(IOPATH TE Z () () (" in einv[0]
    ff = iopath_lines(text, "u_ff")
    assert any(l.startswith("(IOPATH (posedge CLK) Q") for l in ff)
    assert any(l.startswith("(IOPATH (negedge RESET_B) Q ()") for l in ff)
    assert "(TIMINGCHECK" in text and "(SETUP (posedge D) (posedge CLK)" in text


def test_opensta_unqualified_non_unate_iopaths_read_back_wrong(libs, tmp_path):
    """OpenSTA's own write_sdf gives the two xor2_1 A -> X timing groups two unqualified
    IOPATHs; read back, both arcs get the second line's values.  The comparison catches it."""
    r = droop(libs, tmp_path, "cells8")
    raw = (r.run_dir / "opensta.sdf").read_text()
    unqualified = iopath_lines(raw, "u_xor")
    assert [l.split()[1] for l in unqualified] == ["A", "A", "B", "B"]
    text = r.sdf.read_text()
    ours = "\n".join("    " + l for l in iopath_lines(text, "u_xor"))
    assert ours in text
    bad = tmp_path / "unqualified.sdf"
    bad.write_text(text.replace(ours, "\n".join("    " + l for l in unqualified)))
    report = check_annotation(DROOP / "cells8.v", "cells8", bad, [libs / "sky130_fd_sc_hd__tt_025C_1v80.lib"],
                              tmp_path / "check_bad", sdc=DROOP / "cells8.sdc")
    assert report.unannotated == []          # every arc carries a value ...
    session = read_arc_dump(r.run_dir / "arcs.tsv")
    with pytest.raises(NadroError, match=r"instance u_xor arc [AB] (rise|fall) -> X"):
        compare_annotated(session, report.arcs, 1e-9, str(bad))   # ... but not its own


@pytest.mark.parametrize("design, instance, pattern", [
    ("cells8", "u_xor", r"\(IOPATH \(negedge A\) X [^\n]*\n"),
    ("chains", "c0_s1", r"(?<=\(INSTANCE c0_s1\)\n  \(DELAY\n   \(ABSOLUTE\n)(    \(IOPATH A Y [^\n]*\n)"),
    ("cells8", "u_einv", r"    \(IOPATH TE Z [^\n]*\n"),
    ("chains", "c0_s2", r"    \(INTERCONNECT c0_s1/Y c0_s2/A [^\n]*\n"),     # a net arc
])
def test_sdf_missing_an_arc_fails_the_check(libs, tmp_path, design, instance, pattern):
    r = droop(libs, tmp_path, design)
    text = r.sdf.read_text()
    cut, n = re.subn(pattern, "", text, count=1)
    assert n == 1
    bad = tmp_path / "cut.sdf"
    bad.write_text(cut)
    with pytest.raises(NadroError, match=rf"not annotated on instance\(s\) {re.escape(instance)}\b"):
        check_annotation(DROOP / f"{design}.v", design, bad,
                         [libs / "sky130_fd_sc_hd__tt_025C_1v80.lib"], tmp_path / "check",
                         sdc=DROOP / f"{design}.sdc")


def test_earlier_output_left_intact_on_bad_input(libs, tmp_path):
    out = tmp_path / "chains.sdf"
    out.write_text("earlier\n")
    bad = tmp_path / "drops.csv"
    bad.write_text((DROOP / "chains_drops.csv").read_text().replace("c1_s2,1.7201", "c1_s2,1.5"))
    with pytest.raises(NadroError, match=r"drops\.csv:10: instance c1_s2: supply 1\.5000 V is below"):
        write_droop_sdf(DROOP / "chains.v", bad, libs, out, sdc=DROOP / "chains.sdc",
                        run_dir=tmp_path / "run")
    assert out.read_text() == "earlier\n"
    assert [p.name for p in tmp_path.iterdir() if p.name.startswith(".chains.sdf")] == []


def test_missing_step_library_is_named(libs, tmp_path):
    partial = tmp_path / "vdd"
    partial.mkdir()
    for p in libs.iterdir():
        if "1v62" not in p.name:
            shutil.copy(p, partial / p.name)
    with pytest.raises(NadroError, match=r"sky130_fd_sc_hd__tt_025C_1v62\.lib: no such library"):
        write_droop_sdf(DROOP / "chains.v", DROOP / "chains_drops.csv", partial,
                        tmp_path / "x.sdf", run_dir=tmp_path / "run")


def test_library_name_must_match_file(libs, tmp_path):
    wrong = tmp_path / "vdd"
    shutil.copytree(libs, wrong)
    p = wrong / "sky130_fd_sc_hd__tt_025C_1v72.lib"
    write_file(edit.rename_library(parse_file(p), "sky130_fd_sc_hd__tt_025C_1v70"), p)
    with pytest.raises(NadroError, match=r"1v72\.lib: library is named sky130_fd_sc_hd__tt_025C_1v70"):
        write_droop_sdf(DROOP / "chains.v", DROOP / "chains_drops.csv", wrong,
                        tmp_path / "x.sdf", run_dir=tmp_path / "run")


def test_suffix_renames_cell_groups_only():
    text = ('library ("lib_a") {\n  cell ("sky130_fd_sc_hd__nand3_4") {\n'
            '    cell_footprint : "nand3";\n    pin ("Y") { timing () { cell_rise ("del") { } } }\n'
            '    test_cell () { }\n  }\n  cell (sky130_fd_sc_hd__buf_8) {\n  }\n}\n')
    out = to_text(edit.suffix_cells(parse_text(text), "_1v76"))
    tree = parse_text(out)
    assert [c.name for c in tree.cells()] == ["sky130_fd_sc_hd__nand3_4_1v76", "sky130_fd_sc_hd__buf_8_1v76"]
    assert 'cell_rise ("del")' in out and "test_cell ()" in out and 'cell_footprint : "nand3"' in out
    assert edit.rename_library(tree, "lib_b").name == "lib_b"


def test_sdf_missing_a_timing_check_fails(libs, tmp_path):
    r = droop(libs, tmp_path, "cells8")
    cut, n = re.subn(r"    \(SETUP \((?:posedge|negedge) D\) \(posedge CLK\) [^\n]*\n", "",
                     r.sdf.read_text())
    assert n == 2
    bad = tmp_path / "cut.sdf"
    bad.write_text(cut)
    with pytest.raises(NadroError, match=r"not annotated on instance\(s\) u_ff\b"):
        check_annotation(DROOP / "cells8.v", "cells8", bad,
                         [libs / "sky130_fd_sc_hd__tt_025C_1v80.lib"], tmp_path / "check",
                         sdc=DROOP / "cells8.sdc")
