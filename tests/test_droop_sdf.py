"""nadro droop: per-instance SDF (specification, section 7), run through OpenSTA.

The step libraries here are stand-ins made at test time: cut-down copies of the hd kit's shipped
Liberty under the step's library name (tests/fixtures/sta/standin.py).  Three different kit
corners feed them so that a test can tell which library an instance took.

References.  Because each stand-in is a copy of a kit corner's own tables, the delay written for
an arc is the kit table of the corner that the instance's step copies, interpolated at the
instance's input slew and load: ``expected_chain`` does it with this file's own Liberty reading
(brace matching on the kit's .lib text, never nadro's parser) and its own bilinear interpolation,
the load being the driven A pin's rise_capacitance or fall_capacitance (by the output edge) in the
library the driven instance took, or the SDC's set_load at an output port; the input slew the
SDC's set_input_transition at a port, or the slew at the driving Y, which OpenSTA's delay
calculation merges over the arcs from A, B and C (the largest for max delays, the least for min
delays; B and C sit on the constant ``en`` and enter with its port transition), each the kit's
transition table interpolated the same way.  The kits' header values these tests rely on (20/80
slew thresholds, slew_derate_from_library 1.0, no k-factors) are checked in the kit files.
OpenSTA interpolates the same tables in single precision and the SDF prints 6 decimals of ns
(rounding by up to 0.5e-6 ns), so the bound is ``SDF_BOUND_NS`` = 1e-6 ns.

The (min::max) triple: tests/fixtures/droop/chains_minmax.sdc gives every input port a min
transition of 0.01 ns and a max of 0.2 ns, so every arc of the chains has min < max; the written
triples must carry the min chain's value first and the max chain's second.
"""
from __future__ import annotations

import bisect
import functools
import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from nadro.droop import sdfio
from nadro.liberty import edit
from nadro.liberty.parser import parse_file, parse_text
from nadro.liberty.writer import to_text, write_file
from nadro.droop.sdf import (DroopPlan, EdgeArcs, InstanceArcs, check_annotation,
                             compare_annotated, iopath_entries, read_arc_dump, write_droop_sdf)
from nadro.droop.libs import StepLibrary
from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.supply import SupplyGrid

from conftest import TT_STEPS, require_env

FIX = Path(__file__).resolve().parent / "fixtures"
DROOP = FIX / "droop"
CELLS = ["sky130_fd_sc_hd__" + c for c in
         "a21oi_2 mux2i_1 xor2_1 o22ai_1 nand3_4 buf_8 einvp_1 sdfrtp_1".split()]
STEPS = TT_STEPS                # section 5's tt steps (conftest)
# Which shipped kit corner each stand-in step copies: 1.62 V copies the slow cold corner so
# that its delays stand apart from the others.
SOURCES = {1.76: "tt_100C_1v80", 1.62: "ss_n40C_1v60"}
# chains.v: the two chains in order from in0 and in1 (A -> Y, B and C tied to en = 1), and the
# step each instance takes by section 7 (nearest step at or below its vdd in chains_drops.csv).
CHAINS = {"in0": ["c0_s0", "c0_s1", "c0_s2"], "in1": ["c1_s0", "c1_s1", "c1_s2", "c1_s3[0]"]}
STEP_OF = {"c0_s0": 1.80, "c0_s1": 1.72, "c0_s2": 1.62, "c1_s0": 1.62, "c1_s1": 1.76,
           "c1_s2": 1.72, "c1_s3[0]": 1.76}
SDF_BOUND_NS = 1e-6
NAND = "sky130_fd_sc_hd__nand3_4"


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


# ---------------------------------------------------------------------------------------------
# The reference: the kit's own tables, read and interpolated here.

def _group(text: str, head: str, start: int = 0) -> tuple[str, int] | None:
    """(body, end) of the first Liberty group whose header matches ``head`` (a regex ending
    before the '{') at or after ``start``."""
    m = re.compile(head + r"\s*\{").search(text, start)
    if m is None:
        return None
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        depth += (c == "{") - (c == "}")
        i += 1
        if depth == 0:
            return text[m.end():i - 1], i


def _numbers(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text)]


def _attr(text: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
    assert m, f"no {name}"
    return float(m.group(1))


@functools.lru_cache(maxsize=None)
def kit_nand(corner: str) -> dict:
    """nand3_4 of the hd kit's shipped Liberty at ``corner``: the A, B, C pin capacitances and
    the tables of the timing groups into Y, {related pin: {kind: (index_1, index_2, rows)}}."""
    path = Path(require_env("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / \
        f"sky130_fd_sc_hd__{corner}.lib"
    text = path.read_text()
    head = text[:text.index("cell (")]
    # header values the reference relies on: slews compare across libraries unconverted
    for rf in ("rise", "fall"):
        assert (_attr(head, f"slew_lower_threshold_pct_{rf}"),
                _attr(head, f"slew_upper_threshold_pct_{rf}")) == (20.0, 80.0), path
    assert _attr(head, "slew_derate_from_library") == 1.0, path
    assert not re.search(r"^\s*k_\w+\s*:", head, re.M), f"{path}: k-factors"
    cell = _group(text, rf'cell \("{NAND}"\)')[0]
    pins = {}
    for pin in "ABC":
        body = _group(cell, rf'pin \("{pin}"\)')[0]
        pins[pin] = {k: _attr(body, k) for k in ("rise_capacitance", "fall_capacitance")}
    y = _group(cell, r'pin \("Y"\)')[0]
    pos, timing = 0, {}
    while (g := _group(y, r"timing \(\)", pos)) is not None:
        pos = g[1]
        related = re.search(r'related_pin\s*:\s*"(\w+)"\s*;', g[0]).group(1)
        assert related not in timing, f"{path}: two {related} -> Y timing groups"
        tables = timing[related] = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            m = re.search(rf'{kind} \("(\w+)"\)', g[0])
            template = _group(text, rf'lu_table_template \("{m.group(1)}"\)')[0]
            assert re.search(r'variable_1\s*:\s*"input_net_transition"', template)
            assert re.search(r'variable_2\s*:\s*"total_output_net_capacitance"', template)
            body = _group(g[0], rf'{kind} \("\w+"\)')[0]
            i1 = _numbers(re.search(r'index_1\s*\("([^"]*)"\)', body).group(1))
            i2 = _numbers(re.search(r'index_2\s*\("([^"]*)"\)', body).group(1))
            values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1)
            rows = [_numbers(r) for r in re.findall(r'"([^"]*)"', values)]
            assert len(rows) == len(i1) and all(len(r) == len(i2) for r in rows), f"{path}: {kind}"
            tables[kind] = (i1, i2, rows)
    assert sorted(timing) == ["A", "B", "C"], f"{path}: timing groups into Y: {sorted(timing)}"
    return {"pins": pins, "tables": timing}


def bilinear(table: tuple, x: float, y: float) -> float:
    """Bilinear interpolation on (index_1, index_2, rows), extrapolating from the end intervals."""
    i1, i2, rows = table

    def seg(axis: list[float], v: float) -> tuple[int, float]:
        i = min(max(bisect.bisect_right(axis, v) - 1, 0), len(axis) - 2)
        return i, (v - axis[i]) / (axis[i + 1] - axis[i])

    i, t = seg(i1, x)
    j, u = seg(i2, y)
    return (rows[i][j] * (1 - t) * (1 - u) + rows[i + 1][j] * t * (1 - u)
            + rows[i][j + 1] * (1 - t) * u + rows[i + 1][j + 1] * t * u)


def test_bilinear_off_grid_both_axes_and_last_interval():
    # corners all differ; f = 1 + 2x + 3y + 5xy is reproduced exactly by bilinear interpolation
    i1, i2 = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]
    rows = [[1 + 2 * a + 3 * b + 5 * a * b for b in i2] for a in i1]
    for x, y in ((0.4, 1.5), (2.5, 4.0), (2.9, 0.7), (3.5, 6.0), (-0.5, -1.0)):
        assert bilinear((i1, i2, rows), x, y) == pytest.approx(1 + 2 * x + 3 * y + 5 * x * y)
    # a term in x*x is not bilinear: between the grid points the chord lies above it
    rows = [[a * a for _ in i2] for a in i1]
    assert bilinear((i1, i2, rows), 2.0, 1.0) == pytest.approx(5.0)


def source_corner(instance: str) -> str:
    return SOURCES.get(STEP_OF[instance], "tt_025C_1v80")


def expected_chain(start: str, in_slew: float, port_load: float,
                   merge=max) -> dict[str, dict[str, float]]:
    """{instance: {'rise': A -> Y cell_rise, 'fall': A -> Y cell_fall}} in ns along the chain from
    port ``start``, every input port at transition ``in_slew`` (ns), ``port_load`` (pF) on the end
    port.  The slew at each Y is ``merge`` (max for the max delays, min for the min delays) over
    the arcs from A, B and C, as OpenSTA's delay calculation merges it: B and C sit on the
    constant ``en`` (set_case_analysis 1), whose port transition still enters that merge."""
    chain = CHAINS[start]
    slew = {"rise": in_slew, "fall": in_slew}          # at the A pin, by the A pin's edge
    out = {}
    for k, inst in enumerate(chain):
        lib = kit_nand(source_corner(inst))["tables"]
        nxt = chain[k + 1] if k + 1 < len(chain) else None
        delays, slews = {}, {}
        for y_edge, in_edge in (("rise", "fall"), ("fall", "rise")):      # negative unate
            load = (kit_nand(source_corner(nxt))["pins"]["A"][f"{y_edge}_capacitance"]
                    if nxt else port_load)
            delays[y_edge] = bilinear(lib["A"][f"cell_{y_edge}"], slew[in_edge], load)
            slews[y_edge] = merge(
                bilinear(lib[pin][f"{y_edge}_transition"], slew[in_edge] if pin == "A" else in_slew,
                         load) for pin in "ABC")
        out[inst] = delays
        slew = slews
    return out


def a_to_y_triples(sdf_text: str, instance: str) -> tuple[tuple[float, float], tuple[float, float]]:
    """The (rise, fall) triples of the instance's IOPATH A Y, each (min, max), ns."""
    lines = [l for l in iopath_lines(sdf_text, sdfio.sdf_name(instance))
             if l.startswith("(IOPATH A Y ")]
    assert len(lines) == 1, (instance, lines)
    m = re.fullmatch(r"\(IOPATH A Y (\(\S+\)) (\(\S+\))\)", lines[0])
    assert m, lines[0]
    return triple(m.group(1)), triple(m.group(2))


def check_min_max(sdf_text: str, in_slew: dict[str, float], port_load: float = 0.005) -> int:
    """Every A -> Y triple of both chains against ``expected_chain``: min first, max second.
    Returns the number of triples whose min and max references differ by more than the bound."""
    unequal = 0
    for start in CHAINS:
        want = {which: expected_chain(start, in_slew[which], port_load, merge)
                for which, merge in (("min", min), ("max", max))}
        for inst in CHAINS[start]:
            rise, fall = a_to_y_triples(sdf_text, inst)
            for edge, got in (("rise", rise), ("fall", fall)):
                ref = (want["min"][inst][edge], want["max"][inst][edge])
                unequal += abs(ref[1] - ref[0]) > 2 * SDF_BOUND_NS
                assert all(abs(g - r) <= SDF_BOUND_NS for g, r in zip(got, ref)), (
                    f"{inst} IOPATH A Y cell_{edge}: SDF (min::max) = ({got[0]:.6f}::{got[1]:.6f}) "
                    f"ns, kit table of {source_corner(inst)} ({ref[0]:.6f}::{ref[1]:.6f}) ns "
                    f"(bound {SDF_BOUND_NS} ns)")
    return unequal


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
    for inst, v in STEP_OF.items():
        tag = f"{int(v)}v{round(v * 100) % 100:02d}"
        assert session[inst] == f"sky130_fd_sc_hd__tt_025C_{tag}/{NAND}_{tag}", (
            f"{inst}: OpenSTA used {session[inst]}, not the library of the step at or below its "
            f"supply ({v:.2f} V)")
    # Every A -> Y arc of both chains against the kit tables of the corner its step copies
    # (reference and bound: the module docstring).  chains.sdc: 0.05 ns on every input,
    # 0.005 pF on every output, for min and max alike; min and max still differ from the second
    # stage on, by the min or max slew merge at Y.
    check_min_max(text, {"min": 0.05, "max": 0.05})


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
], ids=["cells8-u_xor-iopath", "chains-c0_s1-iopath", "cells8-u_einv-three_state",
        "chains-c0_s2-interconnect"])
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
    """A library missing from the middle of the grid is a gap, named; one missing from the
    bottom leaves a shorter grid, under which an instance's supply is an error naming it."""
    for missing, pattern in (
            ("1v72", r"a gap in the supply steps \(kit hd, corner tt_025C_1v80, libraries in "
                     r".*vdd_1v72\): between 1\.7600 V and 1\.6800 V the 40 mV step misses "
                     r"1\.7200 V"),
            ("1v62", r"chains_drops\.csv:\d+: instance c0_s2: supply 1\.6200 V is below the "
                     r"lowest step 1\.6400 V")):
        partial = tmp_path / f"vdd_{missing}"
        partial.mkdir()
        for p in libs.iterdir():
            if missing not in p.name:
                shutil.copy(p, partial / p.name)
        with pytest.raises(NadroError, match=pattern):
            write_droop_sdf(DROOP / "chains.v", DROOP / "chains_drops.csv", partial,
                            tmp_path / "x.sdf", run_dir=tmp_path / "run")
        assert not (tmp_path / "x.sdf").exists()


def test_library_name_must_match_file(libs, tmp_path):
    wrong = tmp_path / "vdd"
    shutil.copytree(libs, wrong)
    # the 1.80 V step: c0_s0 sits on it, so it is read whichever way the step choice goes
    p = wrong / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    write_file(edit.rename_library(parse_file(p), "sky130_fd_sc_hd__tt_025C_1v70"), p)
    with pytest.raises(NadroError, match=r"1v80\.lib: library is named sky130_fd_sc_hd__tt_025C_1v70"):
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


# ---------------------------------------------------------------------------------------------
# The (min::max) triple, and the other least / greatest values of nadro.droop, on unequal inputs
# in both orders.

def test_min_max_triples_through_opensta(libs, tmp_path):
    """chains_minmax.sdc: 0.01 ns min and 0.2 ns max transition on every input port, so every
    A -> Y triple has min < max.  Reference: the kit tables along each chain (``expected_chain``)
    from the min and from the max transition.  The written SDF must carry them as (min::max), and
    read_sdf must hand them back that way (write_droop_sdf's own comparison, compare_annotated);
    the same SDF with every triple turned round must fail that comparison."""
    sdc = DROOP / "chains_minmax.sdc"
    try:
        r = write_droop_sdf(DROOP / "chains.v", DROOP / "chains_drops.csv", libs,
                            tmp_path / "chains.sdf", sdc=sdc, run_dir=tmp_path / "run")
    except NadroError as exc:
        pytest.fail(f"nadro droop with unequal min and max transitions ({sdc.name}) refused its own "
                    f"SDF; its (min::max) triples are what this test checks: {exc}")
    text = r.sdf.read_text()
    unequal = check_min_max(text, {"min": 0.01, "max": 0.2})
    assert unequal == 14, f"{unequal} of 14 A -> Y triples have min and max apart: the test is blind"

    def turn(m: re.Match) -> str:
        return f"({m.group(2)}::{m.group(1)})"

    swapped, n = re.subn(r"\(([-0-9.]+)::([-0-9.]+)\)", turn, text)
    assert n >= 7 * 3 * 2
    bad = tmp_path / "swapped.sdf"
    bad.write_text(swapped)
    report = check_annotation(DROOP / "chains.v", "chains", bad,
                              [libs / "sky130_fd_sc_hd__tt_025C_1v80.lib"], tmp_path / "check",
                              sdc=sdc)
    session = read_arc_dump(r.run_dir / "arcs.tsv")
    with pytest.raises(NadroError, match=r"instance c\S+ arc [ABC] (rise|fall) -> Y .*\(min::max\)"):
        compare_annotated(session, report.arcs, 1e-9, str(bad))


def _arcs(edges: list[EdgeArcs], reverse: bool) -> InstanceArcs:
    if reverse:
        edges = [EdgeArcs(e.from_pin, e.to_pin, e.role, e.sense, e.cond, e.arcs[::-1])
                 for e in edges[::-1]]
    return InstanceArcs("u1", "lib/cell", edges)


@pytest.mark.parametrize("reverse", [False, True], ids=["as_dumped", "reversed"])
def test_iopath_triples_carry_min_then_max(reverse):
    """Arcs written in the test, min != max on every arc (values in s, timescale 1 ns): each triple
    must read (min::max).  The same arcs in the reverse order give the same lines."""
    edges = [
        EdgeArcs("A", "Y", "combinational", "negative_unate", "",
                 [("fall", "rise", 0.011e-9, 0.031e-9), ("rise", "fall", 0.022e-9, 0.052e-9)]),
        EdgeArcs("A", "X", "combinational", "positive_unate", "B",
                 [("rise", "rise", 0.013e-9, 0.033e-9), ("fall", "fall", 0.014e-9, 0.044e-9)]),
        EdgeArcs("A", "X", "combinational", "negative_unate", "B",
                 [("fall", "rise", 0.015e-9, 0.035e-9), ("rise", "fall", 0.016e-9, 0.046e-9)]),
        EdgeArcs("TE", "Z", "tristate enable", "positive_unate", "",
                 [("rise", "rise", 0.017e-9, 0.037e-9), ("rise", "fall", 0.018e-9, 0.048e-9)]),
        EdgeArcs("CLK", "Q", "Reg Clk to Q", "non_unate", "",
                 [("rise", "rise", 0.101e-9, 0.301e-9), ("rise", "fall", 0.102e-9, 0.402e-9)]),
    ]
    got = sorted(iopath_entries(_arcs(edges, reverse), 1e-9))
    want = sorted([
        "(IOPATH A Y (0.011000::0.031000) (0.022000::0.052000))",
        "(COND B (IOPATH (posedge A) X (0.013000::0.033000) (0.016000::0.046000)))",
        "(COND B (IOPATH (negedge A) X (0.015000::0.035000) (0.014000::0.044000)))",
        "(IOPATH TE Z () () () (0.017000::0.037000) () (0.018000::0.048000))",
        "(IOPATH (posedge CLK) Q (0.101000::0.301000) (0.102000::0.402000))",
    ])
    assert got == want, ("each SDF triple must be (min::max), min first:\n  got  "
                         + "\n       ".join(got) + "\n  want " + "\n       ".join(want))


@pytest.mark.parametrize("reverse", [False, True], ids=["as_dumped", "reversed"])
def test_iopath_width_from_the_greatest_triple_index(reverse):
    """One pin pair with a combinational arc (triples 01, 10) and a three-state enable arc
    (Z1, Z0): the IOPATH is as wide as its greatest triple index needs (six triples); taking the
    least index would write two and drop the Z1/Z0 delays."""
    edges = [EdgeArcs("A", "Z", "combinational", "negative_unate", "",
                      [("fall", "rise", 0.01e-9, 0.02e-9), ("rise", "fall", 0.03e-9, 0.04e-9)]),
             EdgeArcs("A", "Z", "tristate enable", "negative_unate", "",
                      [("fall", "rise", 0.05e-9, 0.06e-9), ("fall", "fall", 0.07e-9, 0.08e-9)])]
    got = iopath_entries(_arcs(edges, reverse), 1e-9)
    assert len(got) == 1 and got[0].startswith("(IOPATH A Z "), got
    triples = re.findall(r"\((?:[-0-9.]+::[-0-9.]+)?\)", got[0])
    assert [t != "()" for t in triples] == [True, True, False, True, False, True], (
        f"width from the greatest triple index: six triples, 01 10 Z1 Z0 filled: {got[0]}")


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_top_libraries_take_the_highest_step_per_kit(order, tmp_path):
    """DroopPlan.top_libraries: per kit the library of the highest step (the kit-named library
    that links top.v), whatever order the libraries were found in."""
    found = [("hd", 1.62), ("hdll", 1.64), ("hd", 1.72), ("hdll", 1.76), ("hd", 1.80)]
    if order == "descending":
        found = found[::-1]
    libraries = {(k, v): StepLibrary(get_kit(k), "tt_025C_1v80", v, tmp_path / f"{k}_{v}.lib")
                 for k, v in found}
    plan = DroopPlan(netlist=None, drops_path=tmp_path / "drops.csv", drops={},
                     corner="tt_025C_1v80", nominal=1.80,
                     grids={k: SupplyGrid.from_spec(k, "tt_025C_1v80", 1.80) for k in ("hd", "hdll")},
                     step={}, kit={}, libraries=libraries)
    got = [(lib.kit.name, lib.v) for lib in plan.top_libraries()]
    assert got == [("hd", 1.80), ("hdll", 1.76)], (
        f"top_libraries must take the highest (max) step of each kit, not the lowest: {got}")

