"""nadro unmet: every item of the specification not built yet, and every recorded miss.

What the main job built is read from what nadro char wrote.  The cases below plant a nadro char
output folder under tmp_path (a ``raw/char_run.json`` with the fields nadro.char.run writes, and
small Liberty files with one timing group per arc class) and point the reader at it through its
``folder`` argument.  What they plant is written out here (CHAR_WROTE: the issue's seven cells,
einvp_1 with its three-state arcs), not read from nadro.unmet."""
from __future__ import annotations

import argparse
import json
import subprocess
import sys

import pytest

from nadro import limits, unmet
from nadro.specdoc import plain, tables

from conftest import BUILD, REPO, TT_STEPS, require_env


def _items(rows):
    return [f"{r.kind} | {r.item} | {r.reason}" for r in rows]


# --- a planted nadro char output -----------------------------------------------------------------

TT = "tt_025C_1v80"
SIX = TT_STEPS                  # the tt steps of section 5 (conftest)
LIBRARY = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}
# What the main job's nadro char writes once issue 6 is done: cell -> arc classes of its timing groups.
CHAR_WROTE = {"a21oi_2": ("combinational",), "mux2i_1": ("combinational",),
              "xor2_1": ("combinational",), "o22ai_1": ("combinational",),
              "nand3_4": ("combinational",), "buf_8": ("combinational",),
              "einvp_1": ("combinational", "three-state")}
# One timing_type per arc class, as the kits write them (hdll's three-state types carry _rise);
# None leaves timing_type out (Liberty's default, combinational).
TIMING_TYPE = {("hd", "combinational"): None, ("hdll", "combinational"): "combinational",
               ("hd", "three-state"): "three_state_enable",
               ("hdll", "three-state"): "three_state_enable_rise",
               "clock-to-output": "rising_edge", "asynchronous": "clear",
               "constraint": "setup_rising", "pulse width": "min_pulse_width"}


def lib_name(kit, v, corner=TT):
    return f"{LIBRARY[kit]}__{corner[:-4]}{int(v)}v{round(v * 100) % 100:02d}"


def group_label(kit, cls):
    """The label (nadro.char.arcs.GroupId.label) of the timing group that _lib_text writes for
    an arc class: related_pin A, pin Y, Liberty's default timing_sense non_unate."""
    return f"A->Y {TIMING_TYPE.get((kit, cls), TIMING_TYPE.get(cls)) or 'combinational'} non_unate"


def _lib_text(kit, v, cells, left=frozenset()):
    out = [f"library ({lib_name(kit, v)}) {{"]
    for cell, classes in cells.items():
        out.append(f"  cell ({LIBRARY[kit]}__{cell}) {{\n    pin (Y) {{\n      direction : output;")
        for cls in classes:
            if (cell, cls) in left:
                continue
            tt = TIMING_TYPE.get((kit, cls), TIMING_TYPE.get(cls))
            out.append('      timing () { related_pin : "A";'
                       + (f" timing_type : {tt};" if tt else "") + " }")
        out.append("    }\n  }")
    out.append("}")
    return "\n".join(out) + "\n"


def plant(folder, cells=None, kits=("hd", "hdll"), verdicts=None, in_libs=None, classes=None,
          stray=None, resistor=100e3, edit=None, groups_out=None, groups_in_libs=None):
    """Write a nadro char output folder: ``cells`` (cell -> arc classes, default CHAR_WROTE)
    characterised in ``kits`` at tt and its six steps; ``verdicts`` (kit, cell) -> (ok, median)
    or None for no verdict (default passed, 12 %); ``in_libs`` (kit, cell) -> indices of SIX of
    the libraries that hold it (default all when passed, none when missed); ``classes`` (kit,
    cell) -> the arc classes written instead; ``stray`` kit -> {cell: classes} written in every
    library without being in the run; ``edit`` changes the run record before it is written.
    Each arc class is one timing group (:func:`group_label`), recorded in kit_agreement_groups
    as written; ``groups_out`` (kit, cell) -> arc classes whose group missed the kit agreement
    per timing group (recorded as not written, and left out of the libraries unless
    ``groups_in_libs`` (kit, cell) names them too)."""
    cells = dict(CHAR_WROTE if cells is None else cells)
    verdicts, in_libs, classes = verdicts or {}, in_libs or {}, classes or {}
    groups_out, groups_in_libs = groups_out or {}, groups_in_libs or {}
    folder.mkdir(parents=True, exist_ok=True)
    run = {"kits": list(kits), "cells": list(cells), "corner": TT,
           "supplies": {k: SIX for k in kits}, "workers": 8, "wall_seconds": 100.0,
           "kit_agreement": [], "kit_agreement_groups": []}
    if resistor is not None:
        run[unmet.RESISTOR_KEY] = resistor
    for k in kits:
        for c in cells:
            ok, median = verdicts.get((k, c), (True, 0.12)) or (None, None)
            if ok is not None:
                run["kit_agreement"].append({"kit": k, "cell": f"{LIBRARY[k]}__{c}", "corner": TT,
                                             "ok": ok, "median_abs": median, "problems": []})
                for cls in cells[c]:
                    out = cls in groups_out.get((k, c), ())
                    run["kit_agreement_groups"].append({
                        "kit": k, "cell": f"{LIBRARY[k]}__{c}", "corner": TT,
                        "group": group_label(k, cls), "ok": not out,
                        "timing_type": TIMING_TYPE.get((k, cls), TIMING_TYPE.get(cls))
                        or "combinational",
                        "median_abs": 0.40 if out else 0.12, "written": bool(ok) and not out})
        def missed(c):
            return (verdicts.get((k, c), (True,)) or (None,))[0] is False

        left = {(c, cls) for (kk, c), clss in groups_out.items() if kk == k for cls in clss
                if cls not in groups_in_libs.get((k, c), ())}
        for i, v in enumerate(SIX):
            held = {c: classes.get((k, c), cls) for c, cls in cells.items()
                    if i in in_libs.get((k, c), () if missed(c) else range(6))}
            held |= (stray or {}).get(k, {})
            if held:
                (folder / f"{lib_name(k, v)}.lib").write_text(_lib_text(k, v, held, left))
    if edit:
        edit(run)
    (folder / "raw").mkdir(parents=True, exist_ok=True)
    (folder / "raw" / "char_run.json").write_text(json.dumps(run, indent=1))
    return folder


def built(tmp_path, **kw):
    folder = tmp_path / "vdd"
    folder.mkdir(exist_ok=True)
    return unmet.built_state(plant(folder, **kw))


def kinds(rows):
    return {r.kind for r in rows}


def by_item(rows):
    return {r.item: r for r in rows}


# --- declared and built agree ------------------------------------------------------------------

def test_the_declared_set_is_the_issues_seven_cells_in_both_kits_at_tt():
    want = {(k, TT, c, cls) for k in ("hd", "hdll") for c, classes in CHAR_WROTE.items()
            for cls in classes}
    assert set(unmet.DECLARED) == want


def test_declared_cells_are_the_main_jobs_cell_list():
    # cells.txt is what make char characterises: the declared cells and no other.
    from nadro.fileio import read_cell_list
    assert sorted(read_cell_list(REPO / "cells.txt")) == sorted(unmet.DECLARED_CELL_CLASSES)


def test_declared_classes_are_built_by_nadro_char():
    from nadro.char.run import BUILT_CLASSES
    assert {cls for *_, cls in unmet.DECLARED} <= set(BUILT_CLASSES)


def test_declared_classes_are_the_kits_timing_groups():
    # Reference: the timing groups of each kit's own tt Liberty, read with nadro's parser.
    require_env("PDK_ROOT")
    from nadro.char.arcs import ARC_CLASSES
    from nadro.char.kitlib import kit_library
    from nadro.kits import get_kit
    for kit in unmet.SPEC_KITS:
        lib = kit_library(get_kit(kit), TT, list(unmet.DECLARED_CELL_CLASSES))
        for cell, classes in unmet.DECLARED_CELL_CLASSES.items():
            found = {ARC_CLASSES.get(t.attr("timing_type") or "combinational", "unknown")
                     for t in lib.cell(get_kit(kit).cell(cell)).walk() if t.type == "timing"}
            assert found == set(classes), (kit, cell, found)


def test_a_run_that_wrote_the_declared_set_agrees(tmp_path):
    b = built(tmp_path)
    assert b.unreadable is None and b.disagreements == {} and b.left_out == {}
    assert b.cells == {(k, TT, c) for k in ("hd", "hdll") for c in CHAR_WROTE}
    assert b.classes == set(unmet.DECLARED)
    rows = unmet.static_rows(b)
    assert not kinds(rows) & {"disagreement", "unreadable"}
    items = by_item(rows)
    for k in ("hd", "hdll"):
        for c in CHAR_WROTE:
            assert f"{k} {c} {TT}" not in items
            for corner in unmet.SPEC_CORNERS[1:]:
                assert items[f"{k} {c} {corner}"].reason == "not characterised yet"
        assert items[f"{k} sdfrtp_1 {TT}"].reason == "not characterised yet"
    assert len([r for r in rows if r.kind == "cell"]) == 2 + 2 * 2 * 8
    arc_rows = [r.item for r in rows if r.kind == "arc class"]
    assert arc_rows == ["clock-to-output (rising_edge)", "asynchronous (clear)",
                        "constraint (setup_rising, hold_rising, recovery_rising, removal_rising)",
                        "pulse width (min_pulse_width)"]
    assert [r.item for r in rows if r.kind == "corner"] == unmet.SPEC_CORNERS[1:]
    assert unmet.RESISTOR_ITEM not in items          # the disable resistor is in the run record
    # the rows of sections 2, 7, 8 and 13 stay
    assert len([r for r in rows if r.kind == "feature"]) == len(unmet.FEATURES) == 7
    assert [r.item for r in rows if r.kind == "part"] == (unmet.REG8_PARTS + unmet.REPORT_PARTS
                                                         + [i for i, _ in unmet.NOT_BUILT])
    assert unmet.NOT_BUILT == []      # issue 7 built the last parts of sections 2, 7 and 8


def test_every_spec_cell_kit_corner_not_built_is_listed(tmp_path):
    b = built(tmp_path, cells={c: CHAR_WROTE[c] for c in ("nand3_4", "xor2_1")})
    text = "\n".join(_items(unmet.static_rows(b)))
    for corner in unmet.SPEC_CORNERS:
        for kit in unmet.SPEC_KITS:
            for cell in unmet.SPEC_CELLS:
                listed = f" | {kit} {cell} {corner} |" in text
                assert listed == ((kit, corner, cell) not in b.cells), (kit, cell, corner)
    assert b.cells == {(k, TT, c) for k in ("hd", "hdll") for c in ("nand3_4", "xor2_1")}


# --- each kind of disagreement ------------------------------------------------------------------

def _disagreement(b, key):
    row = b.disagreements[key]
    assert row.kind == "disagreement" and row.item == " ".join((key[0], key[2], key[1]))
    return row.reason


def test_declared_but_not_characterised(tmp_path):
    b = built(tmp_path, cells={c: v for c, v in CHAR_WROTE.items() if c != "xor2_1"})
    assert set(b.disagreements) == {("hd", TT, "xor2_1"), ("hdll", TT, "xor2_1")}
    reason = _disagreement(b, ("hdll", TT, "xor2_1"))
    assert reason.startswith("declared built (nadro.unmet.DECLARED) but not characterised")
    assert "cells a21oi_2, buf_8, einvp_1, mux2i_1, nand3_4, o22ai_1 at tt_025C_1v80" in reason
    rows = unmet.static_rows(b)
    assert by_item(rows)[f"hd xor2_1 {TT}"].kind == "disagreement"
    (comb,) = [r for r in rows if r.item.startswith("combinational")]
    assert comb.reason.endswith("only; not for hd xor2_1, hdll xor2_1")


def test_a_kit_not_characterised(tmp_path):
    b = built(tmp_path, kits=("hd",))
    assert set(b.disagreements) == {("hdll", TT, c) for c in CHAR_WROTE}
    assert "holds kits hd, cells" in _disagreement(b, ("hdll", TT, "einvp_1"))


@pytest.mark.parametrize("extra", ["sdfrtp_1", "inv_1"])
def test_characterised_but_not_declared(tmp_path, extra):
    # sdfrtp_1 (a cell of the list, not built) and inv_1 (not of the list at all)
    cells = CHAR_WROTE | {extra: ("clock-to-output", "asynchronous") if extra == "sdfrtp_1"
                                 else ("combinational",)}
    b = built(tmp_path, cells=cells)
    assert set(b.disagreements) == {("hd", TT, extra), ("hdll", TT, extra)}
    reason = _disagreement(b, ("hd", TT, extra))
    assert reason == ("characterised by nadro char (" + unmet._shown(tmp_path / "vdd" / "raw" /
                      "char_run.json") + ") but not declared built in nadro.unmet.DECLARED")
    rows = unmet.static_rows(b)
    assert [r.item for r in rows if r.kind == "disagreement"] == [f"hd {extra} {TT}",
                                                                 f"hdll {extra} {TT}"]
    # what is characterised but not declared is not taken as built
    assert by_item(rows)["clock-to-output (rising_edge)"].reason == "not built yet"
    assert f"{extra} {TT}" not in {f"{c} {k}" for _, k, c in b.cells}


def test_written_with_other_arc_classes(tmp_path):
    b = built(tmp_path, classes={("hd", "einvp_1"): ("combinational",)})
    assert set(b.disagreements) == {("hd", TT, "einvp_1")}
    assert "written with arc classes combinational; declared combinational, three-state" in (
        _disagreement(b, ("hd", TT, "einvp_1")))
    rows = by_item(unmet.static_rows(b))
    assert rows["three-state (three_state_enable, three_state_disable)"].reason == (
        f"built at {TT} for hdll einvp_1 only; not for hd einvp_1")
    assert unmet.RESISTOR_ITEM not in rows     # a three-state arc is built (hdll) and recorded


def test_an_unknown_timing_type_is_a_disagreement(tmp_path):
    b = built(tmp_path, classes={("hdll", "buf_8"): ("combinational", "constraint")})
    assert "written with arc classes combinational, constraint; declared combinational" in (
        _disagreement(b, ("hdll", TT, "buf_8")))


def test_passed_but_absent_from_a_library(tmp_path):
    b = built(tmp_path, in_libs={("hd", "nand3_4"): [0, 1, 2, 3, 4]})
    assert _disagreement(b, ("hd", TT, "nand3_4")) == (
        "passed its kit agreement but is absent from the written libraries "
        "sky130_fd_sc_hd__tt_025C_1v62")


def test_missed_but_written(tmp_path):
    b = built(tmp_path, verdicts={("hdll", "mux2i_1"): (False, 0.31)},
              in_libs={("hdll", "mux2i_1"): [0]})
    assert _disagreement(b, ("hdll", TT, "mux2i_1")) == (
        "missed its kit agreement but is written in sky130_fd_sc_hdll__tt_025C_1v80")


def test_no_verdict(tmp_path):
    b = built(tmp_path, verdicts={("hd", "o22ai_1"): None})
    assert _disagreement(b, ("hd", TT, "o22ai_1")).startswith("no kit-agreement verdict in ")


def test_a_group_left_out_alone_is_no_disagreement(tmp_path):
    # hdll einvp_1's three-state group missed the kit agreement per timing group and was left
    # out alone: absent from every library, the cell kept with its other groups.
    b = built(tmp_path, groups_out={("hdll", "einvp_1"): ("three-state",)},
              classes={("hdll", "einvp_1"): ("combinational",)})
    assert b.disagreements == {} and ("hdll", TT, "einvp_1") in b.cells


def test_a_group_that_missed_but_is_written_is_a_disagreement(tmp_path):
    b = built(tmp_path, groups_out={("hdll", "einvp_1"): ("three-state",)},
              groups_in_libs={("hdll", "einvp_1"): ("three-state",)})
    label = group_label("hdll", "three-state")
    assert f"holds timing group(s) {label} that missed the kit agreement per timing group" in (
        _disagreement(b, ("hdll", TT, "einvp_1")))


def test_a_group_that_passed_but_is_absent_is_a_disagreement(tmp_path):
    # the library lacks the three-state group although the run record says it was written
    b = built(tmp_path, classes={("hd", "einvp_1"): ("combinational",)})
    reason = _disagreement(b, ("hd", TT, "einvp_1"))
    assert (f"lacks timing group(s) {group_label('hd', 'three-state')} that passed the kit "
            "agreement per timing group") in reason


def test_a_run_record_without_group_verdicts_is_unreadable(tmp_path):
    b = built(tmp_path, edit=lambda r: r.pop("kit_agreement_groups"))
    assert b.unreadable is not None and "kit_agreement_groups" in b.unreadable.reason


def test_written_but_not_characterised(tmp_path):
    b = built(tmp_path, stray={"hd": {"sdfrtp_1": ("clock-to-output",)}})
    reason = _disagreement(b, ("hd", TT, "sdfrtp_1"))
    assert reason.startswith("in the written libraries sky130_fd_sc_hd__tt_025C_1v62, ")
    assert reason.endswith("but not among the cells of "
                           + unmet._shown(tmp_path / "vdd" / "raw" / "char_run.json"))


def test_a_disagreement_fails_the_command(tmp_path, capsys):
    plant(tmp_path / "vdd", cells={c: v for c, v in CHAR_WROTE.items() if c != "buf_8"})
    code = _command(tmp_path, tmp_path / "vdd")
    out = capsys.readouterr().out
    assert code == 1 and "disagreement  hd buf_8 tt_025C_1v80" in out


# --- a cell left out for missing its kit agreement stays listed with its error -----------------

def _left_out(tmp_path):
    return built(tmp_path, verdicts={("hd", "a21oi_2"): (False, 0.3125)})


def test_a_left_out_cell_is_no_disagreement_and_no_cell_row(tmp_path):
    b = _left_out(tmp_path)
    assert b.disagreements == {} and set(b.left_out) == {("hd", TT, "a21oi_2")}
    assert ("hd", TT, "a21oi_2") not in b.cells
    assert f"hd a21oi_2 {TT}" not in by_item(unmet.static_rows(b))
    (comb,) = [r for r in unmet.static_rows(b) if r.item.startswith("combinational")]
    assert comb.reason.endswith("only; not for hd a21oi_2")


def test_a_left_out_cell_is_listed_through_record_misses(tmp_path):
    # The miss recorded as nadro char records it (agreement.record_misses), read back by all_rows.
    from nadro.char import agreement
    plant(tmp_path / "vdd", verdicts={("hd", "a21oi_2"): (False, 0.3125)})
    v = agreement.Verdict("hd", TT, "sky130_fd_sc_hd__a21oi_2", False, 0.3125, 196,
                          {"cell_rise": 0.3125})
    agreement.record_misses([v], results=tmp_path / "results")
    bench = tmp_path / "report.json"
    bench.write_text(json.dumps(report()))
    rows = unmet.all_rows(tmp_path / "results", bench, tmp_path / "vdd")
    (row,) = [r for r in rows if r.item == f"hd a21oi_2 {TT} kit agreement"]
    assert row.kind == f"miss (kit_agreement_hd_{TT})" and "median |error| 31.25 % > 25 %" in row.reason


def test_a_left_out_cell_without_its_recorded_miss_is_listed_from_the_run(tmp_path):
    plant(tmp_path / "vdd", verdicts={("hd", "a21oi_2"): (False, 0.3125)})
    results = tmp_path / "results"
    unmet.record("scale", [], results)
    bench = tmp_path / "report.json"
    bench.write_text(json.dumps(report()))
    rows = unmet.all_rows(results, bench, tmp_path / "vdd")
    (row,) = [r for r in rows if r.item == f"hd a21oi_2 {TT} kit agreement"]
    assert row.kind == "miss (char_run)" and "median |error| 31.25 %" in row.reason


# --- what nadro char wrote cannot be read -------------------------------------------------------

def _command(tmp_path, built_folder, bench=None):
    results = tmp_path / "results"
    if not results.is_dir():
        unmet.record("scale", [], results)
    if bench is None:
        bench = tmp_path / "report.json"
        bench.write_text(json.dumps(report()))
    return unmet.unmet_command(argparse.Namespace(results=str(results), bench=str(bench),
                                                  built=str(built_folder)))


def test_a_missing_run_record_still_prints_the_list_and_fails(tmp_path, capsys):
    code = _command(tmp_path, tmp_path / "absent")
    out = capsys.readouterr().out
    assert code == 1
    first = out.splitlines()[3]
    assert first.startswith("unreadable") and "what nadro char built" in first
    assert "raw/char_run.json: what nadro char built cannot be read (run make char)" in first
    rows = unmet.static_rows(unmet.built_state(tmp_path / "absent"))
    items = by_item(rows)
    for k in ("hd", "hdll"):
        for c in CHAR_WROTE:
            assert items[f"{k} {c} {TT}"].reason.startswith(
                "declared buildable, but what nadro char built could not be read")
        assert items[f"{k} sdfrtp_1 {TT}"].reason == "not characterised yet"
    assert items[unmet.RESISTOR_ITEM].reason.endswith("could not be read")
    assert [r.kind for r in rows].count("cell") == 48 and "feature" in kinds(rows)
    assert "whole cell list" in out and "layout-extracted cells" in out


GARBLED_RUN = {
    "not JSON": lambda f: (f / "raw" / "char_run.json").write_text('{"kits": ['),
    "empty file": lambda f: (f / "raw" / "char_run.json").write_text(""),
    "a list": lambda f: (f / "raw" / "char_run.json").write_text("[1, 2]"),
    "no kits": lambda f: _edit(f, lambda r: r.pop("kits")),
    "kit nokit": lambda f: _edit(f, lambda r: r.update(kits=["hd", "nokit"])),
    "cells not a list": lambda f: _edit(f, lambda r: r.update(cells="nand3_4")),
    "unknown corner": lambda f: _edit(f, lambda r: r.update(corner="tt_nokit")),
    "no supplies": lambda f: _edit(f, lambda r: r.pop("supplies")),
    "supplies of hdll missing": lambda f: _edit(f, lambda r: r["supplies"].pop("hdll")),
    "a supply not a number": lambda f: _edit(f, lambda r: r["supplies"]["hd"].__setitem__(2, "1v72")),
    "no kit agreement": lambda f: _edit(f, lambda r: r.pop("kit_agreement")),
    "verdict ok not a bool": lambda f: _edit(f, lambda r: r["kit_agreement"][0].update(ok="yes")),
    "verdict of another kit's cell": lambda f: _edit(
        f, lambda r: r["kit_agreement"][0].update(cell="sky130_fd_sc_hdll__a21oi_2")),
    "verdict at another corner": lambda f: _edit(
        f, lambda r: r["kit_agreement"][0].update(corner="ss_n40C_1v44")),
    "resistor negative": lambda f: _edit(f, lambda r: r.update({unmet.RESISTOR_KEY: -1.0})),
    "library does not parse": lambda f: (f / "sky130_fd_sc_hd__tt_025C_1v72.lib").write_text(
        "library (x) {\n  cell (\n"),
}


# The words of each case's unreadable row.
GARBLED_SAYS = {
    'not JSON': 'JSONDecodeError',
    'empty file': 'JSONDecodeError',
    'a list': 'the run record is a list',
    'no kits': 'char_run.json: no kits',
    'kit nokit': "unknown kit 'nokit'",
    'cells not a list': "cells is 'nand3_4', not a list of names",
    'unknown corner': "unknown corner 'tt_nokit'",
    'no supplies': 'supplies is None',
    'supplies of hdll missing': 'supplies of kit hdll is None',
    'a supply not a number': 'supplies of kit hd is',
    'no kit agreement': 'no kit_agreement',
    'verdict ok not a bool': "'ok': 'yes'",
    "verdict of another kit's cell": 'is not a hd cell',
    'verdict at another corner': "'corner': 'ss_n40C_1v44'",
    'resistor negative': 'is -1.0, not a resistance',
    'library does not parse': 'sky130_fd_sc_hd__tt_025C_1v72.lib:1: unterminated group',
}


def _edit(folder, change):
    path = folder / "raw" / "char_run.json"
    run = json.loads(path.read_text())
    change(run)
    path.write_text(json.dumps(run))


@pytest.mark.parametrize("case", list(GARBLED_RUN))
def test_a_garbled_char_output_is_unreadable(tmp_path, case, capsys):
    folder = plant(tmp_path / "vdd")
    GARBLED_RUN[case](folder)
    b = unmet.built_state(folder)
    assert b.unreadable is not None and b.unreadable.kind == "unreadable", case
    assert b.unreadable.reason.startswith("unreadable "), b.unreadable.reason
    assert GARBLED_SAYS[case] in b.unreadable.reason, b.unreadable.reason
    assert b.cells == set() and b.classes == set() and b.disagreements == {}
    assert _command(tmp_path, folder) == 1
    assert "what nadro char built" in capsys.readouterr().out


def test_a_missing_resistor_keeps_its_row(tmp_path):
    b = built(tmp_path, resistor=None)
    (row,) = [r for r in unmet.static_rows(b) if r.item == unmet.RESISTOR_ITEM]
    assert row.reason.startswith("section 6: three-state arcs are built (hd einvp_1, hdll einvp_1)")
    assert unmet.RESISTOR_KEY in row.reason


def test_the_command_exits_zero_when_declared_and_built_agree(tmp_path, capsys):
    plant(tmp_path / "vdd")
    assert _command(tmp_path, tmp_path / "vdd") == 0
    out = capsys.readouterr().out
    assert "unreadable" not in out and "disagreement" not in out


# --- the main job's own output ------------------------------------------------------------------

def test_the_main_jobs_char_output_agrees_with_the_declared_set():
    # build/vdd as make char wrote it (make test runs it first); missing, it cannot be read: fails.
    b = unmet.built_state(BUILD / "vdd")
    assert b.unreadable is None, b.unreadable.reason
    assert b.disagreements == {}, "\n".join(f"{r.item}: {r.reason}" for r in b.disagreements.values())
    assert unmet.CHAR_OUTPUT == BUILD / "vdd"


def test_the_cli_passes_the_char_output_folder(tmp_path):
    plant(tmp_path / "vdd")
    results = tmp_path / "results"
    unmet.record("scale", [], results)
    bench = tmp_path / "report.json"
    bench.write_text(json.dumps(report()))
    r = subprocess.run([sys.executable, "-m", "nadro.cli", "unmet", "--results", str(results),
                        "--bench", str(bench), "--built", str(tmp_path / "vdd")],
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr


def test_spec_cells_are_the_specifications():
    from nadro.specdoc import section_text
    body = section_text(4)
    for cell in unmet.SPEC_CELLS:
        assert cell in body
    assert len(unmet.SPEC_CELLS) == 8


def test_every_section13_feature_is_listed():
    rows = tables(section=13)[0]
    listed = " ".join(unmet.FEATURES).lower()
    for row in rows:
        key = plain(row["feature"]).lower()
        words = [w for w in key.replace("-", " ").split() if len(w) > 3]
        assert any(w in listed for w in words), row["feature"]
    assert len(unmet.FEATURES) == len(rows)


def test_every_section14_part_is_listed(tmp_path):
    # Section 14's parts, from its text: the design (its bullets name the registers, the scan
    # chain, the cones, the select buffer and the output drivers) and its SDC table; the flow
    # ("Layout, corners and RC pairs as for chain5"); the hdll twin.  The drops and the
    # correlation through flip-flops are what reg8 is for (section 14 with sections 7 and 8).
    from nadro.specdoc import section_text
    text = " ".join(section_text(14).split())
    listed = {p.split(":")[0] for p in unmet.REG8_PARTS}
    assert listed == {"reg8 design", "reg8 flow", "reg8 drops", "reg8 correlation through "
                      "flip-flops", "reg8 hdll twin"}, listed
    for phrase in ("sdfrtp_1", "scan chain", "buf_8", "einvp_1", "mux2i_1",
                   "Layout, corners and RC pairs as for chain5", "hdll twin"):
        assert phrase in text, phrase
        assert any(phrase.split(",")[0].lower() in p.lower() for p in unmet.REG8_PARTS), phrase
    sdc = [plain(r["SDC item"]) for r in tables(section=14)[0]]
    assert sdc == ["clock", "input delay", "output delay", "input transition", "load",
                   "case analysis", "timing derate"], sdc
    rows = [r for r in unmet.static_rows(built(tmp_path)) if "section 14" in r.reason]
    assert [r.item for r in rows] == unmet.REG8_PARTS


def test_every_section15_row_is_listed(tmp_path):
    # One part per row of section 15's table, named by its command (as typed there).
    commands = [plain(r["command"]) for r in tables(section=15)[0]]
    assert len(commands) == len(unmet.REPORT_PARTS) == 4
    for command, part in zip(commands, unmet.REPORT_PARTS):
        head = command.split(" (")[0]
        assert part.startswith(head), (command, part)
    rows = [r for r in unmet.static_rows(built(tmp_path)) if "section 15" in r.reason]
    assert [r.item for r in rows] == unmet.REPORT_PARTS


def test_arc_classes_are_section4s():
    # Each class of the specification's table, its timing types and its cells.
    rows = tables(section=4)[0]
    assert [plain(r["arc class"]) for r in rows] == list(unmet.SPEC_ARC_CLASSES)
    for r in rows:
        types, cells = unmet.SPEC_ARC_CLASSES[plain(r["arc class"])]
        assert plain(r["timing_type"]) == types
        named = plain(r["cells"])
        want = ([c for c in unmet.SPEC_CELLS if c != "sdfrtp_1"] if named == "all but sdfrtp_1"
                else [named])
        assert list(cells) == want


def test_recorded_misses_are_listed(tmp_path):
    unmet.record("kit_agreement", [{"item": "hd nand3_4 tt_025C_1v80", "reason": "median 31.2 %"}],
                 tmp_path)
    unmet.record("scale", [], tmp_path)
    rows = unmet.measured_rows(tmp_path)
    assert [(r.item, r.reason) for r in rows] == [("hd nand3_4 tt_025C_1v80", "median 31.2 %")]


def test_no_results_is_a_row_not_a_silent_pass(tmp_path):
    rows = unmet.measured_rows(tmp_path / "absent")
    assert len(rows) == 1 and "have not run" in rows[0].reason


def test_garbled_results_file_fails_the_command(tmp_path):
    (tmp_path / "scale.json").write_text('{"check": "scale", "misses": [')
    r = subprocess.run([sys.executable, "-m", "nadro.cli", "unmet", "--results", str(tmp_path)],
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 1 and "unreadable" in r.stdout


def test_bench_rows_from_a_report(tmp_path):
    p = tmp_path / "report.json"
    best = {"nadro": {"wall": 4.0, "maxrss_kib": 90 * 1024}, "OpenSTA read_liberty": {"wall": 0.5}}
    counts = {"delay_table_entries": 100, "delay_transients": 120}
    p.write_text(json.dumps({"parse": {"best": best, "peak_kib": {"nadro": 95 * 1024}},
                             "char": {"overhead": 1.05, "efficiency": 0.95, **counts}}))
    rows = unmet.bench_rows(p)
    assert any("8.0000x" in r.reason for r in rows)
    assert not any("overhead" in r.item for r in rows)
    best["nadro"]["wall"] = 0.9
    p.write_text(json.dumps({"parse": {"best": best, "peak_kib": {"nadro": 95 * 1024}},
                             "char": {"overhead": 1.2, "efficiency": 0.85, **counts}}))
    rows = unmet.bench_rows(p)
    assert not any("2x OpenSTA" in r.item for r in rows)
    assert any("overhead" in r.item for r in rows) and any("efficiency" in r.item for r in rows)


# --- section 12: each benchmark figure just past its limit, on each side ------------------------
# The report is made up: the figures are set so that each lands 0.01 % to 0.1 % from its limit.
# The limits are nadro.limits' (tests/test_spec_values.py compares them with the specification).

GIB_KIB = 1024 * 1024


def report(ratio=1.5, gib=0.5, overhead=1.05, efficiency=0.95, per_entry=1.2, entries=1000):
    sta = 0.4
    # the best-wall run's own memory is a tenth of the peak over the runs: only the peak is judged
    return {"parse": {"best": {"nadro": {"wall": ratio * sta, "maxrss_kib": gib * GIB_KIB / 10},
                               "OpenSTA read_liberty": {"wall": sta}},
                      "peak_kib": {"nadro": gib * GIB_KIB}},
            "char": {"overhead": overhead, "efficiency": efficiency,
                     "delay_table_entries": entries,
                     "delay_transients": round(per_entry * entries)}}


def rows_of(tmp_path, data):
    p = tmp_path / "report.json"
    p.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return unmet.bench_rows(p)


def judged(rows):
    """The performance rows other than the whole-list row (which is never measured yet)."""
    return [r for r in rows if not r.item.startswith("whole cell list")]


FIGURES = {   # keyword of report(), value just past (fails), value just inside (passes), item
    "ratio": (2.001, 1.999, "2x OpenSTA"),
    "gib": (1.0001, 0.9999, "peak memory at most 1 GiB"),
    "overhead": (1.1001, 1.0999, "overhead at most 1.1x"),
    "efficiency": (0.8999, 0.9001, "efficiency at least 90 %"),
    "per_entry": (1.501, 1.499, "transients per delay-table entry at most 1.5"),
}


def test_figures_are_the_limits_of_nadro_limits():
    assert (limits.PARSE_WALL_RATIO, limits.PARSE_PEAK_GIB, limits.CHAR_OVERHEAD,
            limits.PARALLEL_EFFICIENCY, limits.TRANSIENTS_PER_ENTRY) == (2.0, 1.0, 1.1, 0.9, 1.5)


def test_a_report_within_every_limit_has_no_performance_row(tmp_path):
    assert judged(rows_of(tmp_path, report())) == []


@pytest.mark.parametrize("figure", list(FIGURES))
def test_each_figure_just_past_its_limit_fails_alone(tmp_path, figure):
    # Every other figure is just inside its own limit; only this one is just past.
    past, inside, item = FIGURES[figure]
    data = report(**{f: v[1] for f, v in FIGURES.items()}, entries=10000)
    assert judged(rows_of(tmp_path, data)) == []
    data = report(**{f: v[1] for f, v in FIGURES.items() if f != figure}, **{figure: past},
                  entries=10000)
    (row,) = judged(rows_of(tmp_path, data))
    assert row.kind == "performance" and item in row.item, row


@pytest.mark.parametrize("figure", list(FIGURES))
def test_each_figure_just_inside_its_limit_passes(tmp_path, figure):
    past, inside, item = FIGURES[figure]
    assert judged(rows_of(tmp_path, report(**{figure: inside}, entries=10000))) == []


@pytest.mark.parametrize("figure", list(FIGURES))
def test_a_row_names_the_measured_value(tmp_path, figure):
    past, _, _ = FIGURES[figure]
    (row,) = judged(rows_of(tmp_path, report(**{figure: past}, entries=10000)))
    shown = {"ratio": "2.0010x", "gib": "1.0001 GiB", "overhead": "1.1001x",
             "efficiency": "89.99 %", "per_entry": "1.5010 (15010 transients for 10000"}[figure]
    assert shown in row.reason, row.reason


def test_limits_are_read_from_nadro_limits(tmp_path, monkeypatch):
    # bench_rows judges against nadro.limits, not numbers of its own: with the limits moved,
    # the same report is judged the other way.
    data = report(ratio=2.5, gib=1.5, overhead=1.2, efficiency=0.85, per_entry=1.6)
    assert len(judged(rows_of(tmp_path, data))) == 5
    monkeypatch.setattr(limits, "PARSE_WALL_RATIO", 3.0)
    monkeypatch.setattr(limits, "PARSE_PEAK_GIB", 2.0)
    monkeypatch.setattr(limits, "CHAR_OVERHEAD", 1.3)
    monkeypatch.setattr(limits, "PARALLEL_EFFICIENCY", 0.8)
    monkeypatch.setattr(limits, "TRANSIENTS_PER_ENTRY", 1.7)
    assert judged(rows_of(tmp_path, data)) == []


def test_peak_memory_is_the_greatest_of_the_runs(tmp_path):
    # parse.peak_kib (the greatest over the repeats) is judged, not the best-wall run's memory,
    # in both orders of the two figures.
    data = report(gib=0.5)
    data["parse"]["peak_kib"] = {"nadro": 1.0001 * GIB_KIB}
    (row,) = judged(rows_of(tmp_path, data))
    assert "peak memory" in row.item and "1.0001 GiB" in row.reason
    data = report(gib=0.5)
    data["parse"]["best"]["nadro"]["maxrss_kib"] = 1.0001 * GIB_KIB
    data["parse"]["peak_kib"] = {"nadro": 0.9999 * GIB_KIB}
    assert judged(rows_of(tmp_path, data)) == []
    data["parse"]["peak_kib"] = {"nadro": None}
    assert [r.kind for r in rows_of(tmp_path, data)] == ["unreadable"]
    del data["parse"]["peak_kib"]
    assert [r.kind for r in rows_of(tmp_path, data)] == ["unreadable"]


def test_a_report_without_entry_counts_is_unreadable(tmp_path):
    # A char section without its delay-table entries and their transients cannot be judged.
    data = report()
    del data["char"]["delay_table_entries"], data["char"]["delay_transients"]
    rows = rows_of(tmp_path, data)
    assert [r.kind for r in rows if "transients per delay-table entry" in r.item] == ["unreadable"]


def test_a_report_without_char_section_says_not_measured(tmp_path):
    data = report()
    del data["char"]
    (row,) = judged(rows_of(tmp_path, data))
    assert row.kind == "performance" and row.reason.startswith("not measured")
    assert "overhead" in row.item and "efficiency" in row.item and "transients per" in row.item


# The whole-list section as nadro.char.bench.bench_whole_list writes it; the wall time is made up.
SEVEN = list(CHAR_WROTE)


def whole(cells=SEVEN, wall=312.4, cores=8, kits=("hd", "hdll"), steps=6):
    return {"cells_file": "cells.txt", "cells": list(cells), "kits": list(kits), "corner": TT,
            "cores": cores, "workers": cores, "supplies": {k: SIX[:steps] for k in kits},
            "wall_seconds": wall, "ngspice_seconds": wall * cores * 0.98, "runs": 900,
            "transients": 60000, "overhead": 1.02, "kit_agreement_left_out": []}


def whole_row(tmp_path, data):
    (row,) = [r for r in rows_of(tmp_path, data) if r.item.startswith("whole cell list")]
    return row


def test_whole_list_row_gives_the_seven_cell_time_and_says_sdfrtp_1_is_not_built(tmp_path):
    row = whole_row(tmp_path, report() | {"whole_list": whole()})
    assert row.kind == "performance" and "at most 10 min on 8 cores" in row.item
    assert row.reason.startswith("not measurable for the whole list: sdfrtp_1 is not built; ")
    assert ("measured without it: 7 cells (a21oi_2, mux2i_1, xor2_1, o22ai_1, nand3_4, buf_8, "
            "einvp_1), kits hd, hdll, tt_025C_1v80, 6 steps: 312.4 s wall (5.21 min) on 8 cores"
            in row.reason)


def test_whole_list_row_names_the_core_count_it_ran_on(tmp_path):
    row = whole_row(tmp_path, report() | {"whole_list": whole(cores=4, wall=700.0)})
    assert "700.0 s wall (11.67 min) on 4 cores" in row.reason


def test_whole_list_without_its_section_is_not_measured(tmp_path):
    row = whole_row(tmp_path, report())
    assert row.kind == "performance" and row.reason.startswith("not measured: ")
    assert row.reason.endswith("sdfrtp_1 is not built")


def test_whole_list_run_that_failed_is_not_measured(tmp_path):
    data = report() | {"whole_list": {"cells_file": "cells.txt", "kits": ["hd", "hdll"],
                                      "corner": TT, "cores": 8, "error": "kit hd: no such cell"}}
    row = whole_row(tmp_path, data)
    assert row.kind == "performance" and "failed: kit hd: no such cell" in row.reason


EVERY_CELL = frozenset((k, TT, c, "combinational") for k in ("hd", "hdll") for c in unmet.SPEC_CELLS)


@pytest.mark.parametrize("wall,rows", [(599.9, 0), (600.1, 1)])
def test_whole_list_judged_when_every_cell_runs_on_8_cores(tmp_path, monkeypatch, wall, rows):
    # With every cell of the list declared built and in the run, on 8 cores: 10 min is the limit.
    monkeypatch.setattr(unmet, "DECLARED", EVERY_CELL)
    found = [r for r in rows_of(tmp_path, report() | {"whole_list": whole(unmet.SPEC_CELLS, wall)})
             if r.item.startswith("whole cell list")]
    assert len(found) == rows
    if rows:
        assert found[0].reason.startswith("measured 10.00 min: 8 cells")


def test_whole_list_on_other_core_counts_is_not_judged(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "DECLARED", EVERY_CELL)
    for cores in (4, 16):
        row = whole_row(tmp_path, report() | {"whole_list": whole(unmet.SPEC_CELLS, 300.0, cores)})
        assert row.reason.startswith(f"not judged: measured on {cores} cores, the limit is for 8")


def test_whole_list_of_one_kit_or_fewer_steps_is_not_judged(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "DECLARED", EVERY_CELL)
    for w in (whole(unmet.SPEC_CELLS, kits=("hd",)), whole(unmet.SPEC_CELLS, steps=5)):
        row = whole_row(tmp_path, report() | {"whole_list": w})
        assert row.reason.startswith("not judged: the measured run is not both kits")


def test_whole_list_cell_declared_but_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "DECLARED", EVERY_CELL)
    row = whole_row(tmp_path, report() | {"whole_list": whole(SEVEN)})
    assert row.reason.startswith("not measurable for the whole list: sdfrtp_1 not in the measured run")


GARBLED_WHOLE = {
    "a list": [1],
    "no wall": {k: v for k, v in whole().items() if k != "wall_seconds"},
    "wall zero": whole(wall=0.0),
    "cores not whole": whole(cores=7.5),
    "cells empty": whole(cells=[]),
    "supplies not per kit": whole() | {"supplies": {"hd": SIX}},
    "a supply a string": whole() | {"supplies": {"hd": SIX, "hdll": SIX[:5] + ["1.62"]}},
}


@pytest.mark.parametrize("case", list(GARBLED_WHOLE))
def test_a_garbled_whole_list_section_is_unreadable(tmp_path, case):
    row = whole_row(tmp_path, report() | {"whole_list": GARBLED_WHOLE[case]})
    assert row.kind == "unreadable" and "whole_list" in row.reason, row


GARBLED = {
    "not JSON": '{"parse": {"best": ',
    "empty file": "",
    "a list": "[1, 2]",
    "no parse section": json.dumps({"char": report()["char"]}),
    "no OpenSTA figure": json.dumps({"parse": {"best": {"nadro": {"wall": 1.0, "maxrss_kib": 9}}}}),
    "wall not a number": json.dumps(report() | {"parse": {"best": {
        "nadro": {"wall": "fast", "maxrss_kib": 9}, "OpenSTA read_liberty": {"wall": 0.4}}}}),
    "OpenSTA wall zero": json.dumps(report() | {"parse": {"best": {
        "nadro": {"wall": 0.5, "maxrss_kib": 9}, "OpenSTA read_liberty": {"wall": 0.0}}}}),
    "peak memory null": json.dumps(report() | {"parse": {"best": {
        "nadro": {"wall": 0.5, "maxrss_kib": 9}, "OpenSTA read_liberty": {"wall": 0.4}},
        "peak_kib": {"nadro": None}}}),
    "no peak memory": json.dumps(report() | {"parse": {"best": {
        "nadro": {"wall": 0.5, "maxrss_kib": 9}, "OpenSTA read_liberty": {"wall": 0.4}}}}),
    "overhead missing": json.dumps(report() | {"char": {"efficiency": 0.95}}),
    "efficiency NaN": '{"parse": {"best": {"nadro": {"wall": 0.5, "maxrss_kib": 9}, '
                      '"OpenSTA read_liberty": {"wall": 0.4}}}, '
                      '"char": {"overhead": 1.0, "efficiency": NaN}}',
    "entries without transients": json.dumps(report() | {"char": {
        "overhead": 1.0, "efficiency": 0.95, "delay_table_entries": 100}}),
    "zero entries": json.dumps(report() | {"char": {
        "overhead": 1.0, "efficiency": 0.95, "delay_table_entries": 0, "delay_transients": 5}}),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_a_garbled_report_is_an_unreadable_row(tmp_path, case):
    rows = rows_of(tmp_path, GARBLED[case])
    assert any(r.kind == "unreadable" for r in rows), rows


def test_a_missing_report_is_an_unreadable_row(tmp_path):
    rows = unmet.bench_rows(tmp_path / "absent.json")
    assert [r.kind for r in rows] == ["unreadable"]
    assert "no benchmark report" in rows[0].reason and "cannot be read" in rows[0].reason


class _Ran:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


def _unmet(tmp_path, bench, capsys):
    # A results folder with one readable results file and a char output that agrees with the
    # declared set, so that only the report decides.
    plant(tmp_path / "vdd")
    code = _command(tmp_path, tmp_path / "vdd", bench)
    return _Ran(code, capsys.readouterr().out)


@pytest.mark.parametrize("case", ["missing", "not JSON", "no parse section", "OpenSTA wall zero"])
def test_unmet_exits_non_zero_on_a_missing_or_garbled_report(tmp_path, case, capsys):
    bench = tmp_path / "report.json"
    if case != "missing":
        bench.write_text(GARBLED[case])
    r = _unmet(tmp_path, bench, capsys)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "unreadable" in r.stdout and "section 12 benchmarks" in r.stdout


def test_unmet_exits_zero_on_a_readable_report(tmp_path, capsys):
    bench = tmp_path / "report.json"
    bench.write_text(json.dumps(report(ratio=3.0)))
    r = _unmet(tmp_path, bench, capsys)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "unreadable" not in r.stdout and "3.0000x" in r.stdout


def test_unmet_reads_the_repository_report_and_char_output_by_default(tmp_path):
    assert unmet.BENCH == REPO / "bench" / "report.json"
    assert unmet.CHAR_OUTPUT == REPO / "build" / "vdd"


@pytest.mark.parametrize("case", ["no such folder", "empty folder"])
def test_a_given_results_folder_without_results_fails(tmp_path, case, capsys):
    # nadro unmet --results DIR: a folder that does not exist or holds no results file is an
    # unreadable row and exit 1 (it once exited 0 and dropped every measured row).
    folder = tmp_path / "nosuch"
    if case == "empty folder":
        folder.mkdir()
    plant(tmp_path / "vdd")
    bench = tmp_path / "report.json"
    bench.write_text(json.dumps(report()))
    code = unmet.unmet_command(argparse.Namespace(results=str(folder), bench=str(bench),
                                                  built=str(tmp_path / "vdd")))
    out = capsys.readouterr().out
    assert code == 1
    assert ("no such folder" if case == "no such folder" else "holds no results file") in out
    assert "unreadable" in out
