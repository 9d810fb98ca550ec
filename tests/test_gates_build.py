"""The accuracy gates of the specification, section 9, over what the main job and the proof
runs wrote under build/ (the Makefile makes them before pytest runs):

- every supply library is there, with the kit's header (section 3) at its step's voltage;
- readers: OpenSTA and Yosys read every written library with no error and no warning;
- kit agreement per cell: every cell of the 1.80 V libraries within its own median of 25 % of
  the kits' shipped tt tables, every cell left out of them past it and on the unmet list;
- kit agreement per timing group: every timing group of every characterised cell judged on its
  own median; every written group within 25 %, every group past it absent from the libraries
  (alone for three_state_disable, with its cell otherwise) and on the unmet list;
- kit agreement per kit: the median over every entry of every characterised cell (the written
  1.80 V library, and the raw results of build/vdd/raw/ for the cells left out of it) <= 25 %;
- scaled delay: nadro scale between adjacent steps at each unseen supply against nadro's own
  characterisation there, every entry within 5 % or 2 ps;
- drooped paths: the SDF-annotated STA path delay against ngspice, within 10 %, every path;
- the droop SDF annotates every cell arc of chain5.

A missing input fails these tests; none is skipped.  Each gate's judging also has tests with
planted numbers (tests/test_scale.py, tests/test_kit_agreement.py, tests/test_correlate_judge.py,
tests/test_gate_capacitance.py); the tests at the end of this file remove or garble the inputs.
"""
from __future__ import annotations

import json

import numpy as np
import pytest

from nadro import limits, supply
from nadro.char import agreement
from nadro.errors import NadroError
from nadro.fileio import read_cell_list
from nadro.gates import format_result, histograms, require_pass, run_gate
from nadro.kits import get_kit
from nadro.liberty.header import Header, read_header
from nadro.liberty.parser import parse_file
from nadro.liberty.roundtrip import check_readers_all
from nadro.scale import compare_tables, pair_for, scale_libraries

from conftest import BUILD, REPO, write_report

CORNER = "tt_025C_1v80"
KITS = ["hd", "hdll"]
# Section 5's grid of CORNER from the kit's V0 and the default step (the Makefile's 40mV)
STEPS = list(supply.SupplyGrid.from_kit("hd", CORNER).steps)
UNSEEN = supply.SupplyGrid.from_kit("hd", CORNER).unseen()
CELLS = read_cell_list(REPO / "cells.txt")


def lib_path(folder, kit, v):
    path = folder / f"{supply.library_name(get_kit(kit).library, CORNER, v)}.lib"
    assert path.is_file(), f"{path} is missing: run make test (the gates read what it writes)"
    return path


@pytest.mark.parametrize("kit", KITS)
def test_every_step_library_is_written_with_the_kit_header(kit):
    kh = read_header(get_kit(kit), CORNER)
    for v in STEPS:
        lib = parse_file(lib_path(BUILD / "vdd", kit, v))
        h = Header.from_library(lib)
        assert lib.name == supply.library_name(get_kit(kit).library, CORNER, v)
        assert h.nom_voltage == pytest.approx(v)
        for field in ("nom_temperature", "input_threshold_pct_rise", "input_threshold_pct_fall",
                      "output_threshold_pct_rise", "output_threshold_pct_fall",
                      "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                      "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                      "slew_derate_from_library", "time_unit", "capacitive_load_unit"):
            assert getattr(h, field) == getattr(kh, field), field
        oc = lib.group("operating_conditions")
        assert float(oc.attr("voltage")) == pytest.approx(v)
        assert oc.name == supply.corner_at(CORNER, v) == lib.attr("default_operating_conditions")
        vmap = {c.values[0].text: float(c.values[1].text) for c in lib.complexes("voltage_map")}
        assert vmap["VPWR"] == pytest.approx(v) and vmap["VPB"] == pytest.approx(v)
        assert vmap["VGND"] == 0.0
        # every listed cell but those left out for missing their own kit agreement (section 9)
        left = _left_out(kit)
        assert sorted(get_kit(kit).base(c.name) for c in lib.cells()) == sorted(
            c for c in CELLS if get_kit(kit).cell(c) not in left)


def _written():
    out = []
    for folder, vs in ((BUILD / "vdd", STEPS), (BUILD / "unseen", UNSEEN)):
        for kit in KITS:
            out += [lib_path(folder, kit, v) for v in vs]
    return out


def test_gate_readers_every_written_library(tmp_path):
    # Every library is read, and every one that fails is named (no stop at the first).
    libs = _written()
    assert len(libs) == 2 * (len(STEPS) + len(UNSEEN))
    assert check_readers_all(libs, tmp_path) == libs


def test_round_trip_tree_every_written_library():
    # Section 9's round-trip tree, on what nadro wrote as well as on the kit files
    # (tests/test_roundtrip_gates.py): parse, write, parse of every supply library gives the
    # identical tree, every characterised cell in it.
    # Every library is judged, and every one that differs is named (no stop at the first).
    from nadro.liberty.roundtrip import tree_roundtrip_all
    libs = _written()
    assert len(libs) == 2 * (len(STEPS) + len(UNSEEN))
    results = tree_roundtrip_all(libs)
    assert [r.source for r in results] == [str(p) for p in libs]


def _raw_path(kit):
    path = BUILD / "vdd" / "raw" / f"{supply.library_name(get_kit(kit).library, CORNER, 1.80)}.json"
    assert path.is_file(), f"{path} is missing: run make test (the gates read what it writes)"
    return path


def _kit_agreement_inputs(kit):
    """Comparisons of every cell characterised for ``kit`` at 1.80 V with the kit's tt tables:
    the written library's tables for the cells and timing groups it holds, and the raw results
    (which hold every characterised cell and group) for those left out of it
    (agreement.compare_written).  Returns (comparisons, written cells, characterised cells)."""
    lib = lib_path(BUILD / "vdd", kit, 1.80)
    raw_path = _raw_path(kit)
    raw = agreement.load_raw(raw_path)
    written = {c.name for c in parse_file(lib).cells()}
    characterised = set(raw["cells"])
    assert written <= characterised, f"{lib}: cells {sorted(written - characterised)} not characterised"
    comps = agreement.compare_written(lib, raw, str(raw_path))
    return comps, written, characterised


def _left_out(kit):
    comps, written, characterised = _kit_agreement_inputs(kit)
    return characterised - written


@pytest.mark.parametrize("kit", KITS)
def test_gate_kit_agreement(kit, capsys):
    # Per cell: every written cell within its own median; every cell left out of the written
    # library past it (from the raw results) and on the unmet list of the main job's run.
    comps, written, characterised = _kit_agreement_inputs(kit)
    d = agreement.decide(comps, characterised=[(kit, CORNER, c) for c in characterised])
    verdicts = d.verdicts
    text = agreement.report(verdicts, comps, group_verdicts=d.group_verdicts)
    print(text)
    write_report(f"gate_kit_agreement_{kit}", text)
    assert verdicts, "nothing was judged"
    assert characterised == {get_kit(kit).cell(c) for c in CELLS}
    assert {v.cell for v in verdicts} == characterised
    listed_items = _listed(kit)
    for v in verdicts:
        if v.cell in written:
            assert v.ok, f"written although it misses its kit agreement: {v.line()}"
            assert v.median_abs <= limits.KIT_MEDIAN_REL
            assert d.keeps(kit, CORNER, v.cell), (
                f"{v.cell} written although a timing group of it missed: "
                + "; ".join(g.line() for g in d.groups_missed(kit, CORNER, v.cell)))
        else:
            assert not d.keeps(kit, CORNER, v.cell), (
                f"left out although it and its groups pass the kit agreement: {v.line()}")
            item = f"{kit} {get_kit(kit).base(v.cell)} {CORNER} kit agreement"
            assert item in listed_items, f"{v.cell} left out but not on the unmet list"


def _listed(kit):
    """The items that the main job's nadro char recorded on the unmet list for ``kit``."""
    path = BUILD / "vdd" / "results" / f"kit_agreement_{kit}_{CORNER}.json"
    assert path.is_file(), f"{path} is missing: run make test (nadro char records it)"
    return [m["item"] for m in json.loads(path.read_text())["misses"]]


def _kit_groups(kit, cells):
    """The labels (GroupId) of every timing group of ``cells`` in the kit's tt Liberty."""
    from nadro.char.arcs import GroupId
    from nadro.char.kitlib import kit_library
    lib = kit_library(get_kit(kit), CORNER, sorted(cells))
    return {(c, GroupId.of_timing(p.name, t).label()) for c in cells
            for p in lib.cell(c).groups("pin") for t in p.groups("timing")}


@pytest.mark.parametrize("kit", KITS)
def test_gate_kit_agreement_per_group(kit):
    # Section 9, "kit agreement per timing group": every timing group of every characterised
    # cell is judged on its own median over its entries; a group written in the 1.80 V library
    # passed it; a group that missed is absent from the library (alone, its cell kept, for a
    # three_state_disable group; with its cell otherwise) and stands on the unmet list.
    comps, written, characterised = _kit_agreement_inputs(kit)
    d = agreement.decide(comps, characterised=[(kit, CORNER, c) for c in characterised])
    groups = {(g.cell, g.group): g for g in d.group_verdicts}
    assert set(groups) == _kit_groups(kit, characterised), (
        f"judged groups {sorted(set(groups) ^ _kit_groups(kit, characterised))} differ from the kit's")
    lib = parse_file(lib_path(BUILD / "vdd", kit, 1.80))
    from nadro.char.arcs import GroupId
    in_lib = {(c.name, GroupId.of_timing(p.name, t).label()) for c in lib.cells()
              for p in c.groups("pin") for t in p.groups("timing")}
    listed = _listed(kit)
    text = agreement.report([], comps, group_verdicts=d.group_verdicts)
    write_report(f"gate_kit_agreement_groups_{kit}", text)
    bad = []
    for key, g in groups.items():
        cell = get_kit(kit).base(g.cell)
        if key in in_lib and not g.ok:
            bad.append(f"written although it missed: {g.line()}")
        if not g.ok:
            item = f"{kit} {cell} {CORNER} timing group {g.group} kit agreement"
            if item not in listed:
                bad.append(f"left out but not on the unmet list: {g.line()}")
            if g.alone and g.cell in written and key in in_lib:
                bad.append(f"a disable group that missed is still in the library: {g.line()}")
        elif g.cell in written and key not in in_lib:
            bad.append(f"passed but absent from the written library of its kept cell: {g.line()}")
    assert not bad, "\n".join(bad)


def _kit_entries(kit, cells):
    """The number of entries of the kit's own cell_rise, cell_fall, rise_transition and
    fall_transition tables of ``cells`` (read from the kit's shipped Liberty), but its scalar
    tables: the transitions of three_state_disable groups, which nadro does not measure (it
    writes a scalar 0: nadro/char/library.py) and the gate does not judge."""
    from nadro.char.kitlib import kit_library
    from nadro.liberty.tables import Table
    k = get_kit(kit)
    lib = kit_library(k, CORNER, sorted(cells))
    n = 0
    for cell in cells:
        for pin in lib.cell(cell).groups("pin"):
            for timing in pin.groups("timing"):
                n += sum(Table.from_group(g).values.size for g in timing.groups()
                         if g.type in agreement.KINDS and g.name != "scalar")
    return n


@pytest.mark.parametrize("kit", KITS)
def test_gate_kit_agreement_per_kit(kit):
    # Section 9, "kit agreement per kit": the median |error| over every entry of every cell
    # characterised for the kit at tt, cells left out included, at most 25 %; nothing judged
    # fails.  The entries are counted from the kit's own tables and the median is computed here
    # from the compared tables, so that a gate that skips cells or entries shows.
    name = f"per-kit kit agreement {kit} {CORNER}"
    comps, written, characterised = _kit_agreement_inputs(kit)
    assert characterised == {get_kit(kit).cell(c) for c in CELLS}, (
        f"{name}: characterised {sorted(characterised)}, cells.txt {CELLS}")
    verdicts = agreement.decide(comps, characterised=[(kit, CORNER, c)
                                                      for c in characterised]).kit_verdicts
    assert [(v.kit, v.corner) for v in verdicts] == [(kit, CORNER)], f"{name}: {verdicts}"
    (kv,) = verdicts
    write_report(f"gate_kit_agreement_per_kit_{kit}",
                 agreement.report(agreement.judge(comps), comps, [kv]))
    errors = []
    for c in comps:
        assert c.nadro is not None and c.reference is not None and c.axes_match, (
            f"{name}: {c.cell} {c.arc} {c.kind} could not be compared")
        n, r = np.asarray(c.nadro, float), np.asarray(c.reference, float)
        assert n.shape == r.shape, f"{name}: {c.cell} {c.arc} {c.kind}: shapes {n.shape} {r.shape}"
        errors += list(((n - r) / r).ravel())
    expected = _kit_entries(kit, characterised)
    assert expected > 0 and len(errors) == expected, f"{name}: {len(errors)} of {expected} entries compared"
    median = float(np.median(np.abs(errors)))
    assert kv.entries == expected, f"{name}: the gate judged {kv.entries} of {expected} entries: {kv.line()}"
    assert kv.cells == sorted(characterised), f"{name}: the gate judged cells {kv.cells}"
    assert kv.median_abs == pytest.approx(median, rel=1e-12, abs=0), (
        f"{name}: the gate's median {kv.median_abs!r} is not the median of every entry {median!r}")
    assert kv.ok, f"{name}: {kv.line()}"
    assert kv.median_abs <= limits.KIT_MEDIAN_REL, f"{name}: {kv.line()}"
    assert median <= limits.KIT_MEDIAN_REL, f"{name}: median {median * 100:.2f} % > 25 %"


def _kit_table_count(kit: str, cells, left_groups=frozenset()) -> int:
    """Two-axis timing tables of ``cells`` in the kit's tt Liberty (the scalar transitions of
    three_state_disable groups are not written: nadro/char/tables.py), but those of the timing
    groups ``left_groups`` ((base cell, group label))."""
    from nadro.char.arcs import GroupId
    from nadro.char.kitlib import kit_library
    from nadro.liberty.tables import TIMING_TABLES
    k = get_kit(kit)
    lib = kit_library(k, CORNER, list(cells))
    n = 0
    for c in cells:
        for pin in lib.cell(k.cell(c)).groups("pin"):
            for t in pin.groups("timing"):
                if (c, GroupId.of_timing(pin.name, t).label()) in left_groups:
                    continue
                n += sum(1 for g in t.groups() if g.type in TIMING_TABLES and g.name != "scalar")
    return n


UNSEEN_POSITIONS = 3        # the Makefile's UNSEEN_INDICES 0,3,-1: 3 x 3 entries of each table


@pytest.mark.parametrize("kit", KITS)
def test_gate_scaled_delay_at_unseen_supplies(kit):
    comps = []
    left = {get_kit(kit).base(c) for c in _left_out(kit)}
    kept = [c for c in CELLS if c not in left]
    # the timing groups left out alone (their cells kept) are not in the step libraries
    import independent_decks as ind
    _, left_groups = ind.left_out_by_report(BUILD / "vdd" / "report.txt", kit)
    for u in UNSEEN:
        hi, lo = pair_for(u, STEPS)
        assert (hi, lo) == (STEPS[UNSEEN.index(u)], STEPS[UNSEEN.index(u) + 1])
        scaled = scale_libraries(parse_file(lib_path(BUILD / "vdd", kit, hi)),
                                 parse_file(lib_path(BUILD / "vdd", kit, lo)), u)
        unseen = parse_file(lib_path(BUILD / "unseen", kit, u))
        # every cell of the step libraries is judged; the unseen run characterised every listed
        # cell, those left out of the step libraries (kit agreement missed) included
        assert sorted(get_kit(kit).base(c.name) for c in scaled.cells()) == sorted(kept)
        assert sorted(get_kit(kit).base(c.name) for c in unseen.cells()) == sorted(CELLS)
        comps += compare_tables(scaled, unseen, f"{kit} ", kit)
    # every two-axis table of every timing group of every kept cell (the kit's count, less the
    # groups that the report names as left out), at the 3 x 3 positions of the proof run, at
    # each of the five unseen supplies
    assert len(comps) == (_kit_table_count(kit, kept, left_groups) * UNSEEN_POSITIONS ** 2
                          * len(UNSEEN))
    res = run_gate(f"scaled delay {kit}", comps, limits.SCALE_REL, limits.SCALE_ABS_NS)
    text = format_result(res, "5 % or 2 ps") + (
        f"  judged at positions 0, 3, 6 of each table's index_1 and index_2 (9 of 49 entries: "
        f"nadro char --table-indices 0,3,-1), every table of every timing group of "
        f"{len(kept)} cell(s), five unseen supplies\n")
    text += "\n" + histograms(res)
    # every arc class of the kept cells has its histogram (section 9)
    for cls in sorted({c.kind for c, _ in res.judged}):
        assert f"arc class {cls}, kit {kit}: " in text, cls
    print(text)
    write_report(f"gate_scaled_delay_{kit}", text)
    require_pass(res)


def _correlation():
    path = BUILD / "correlate" / "correlate.json"
    assert path.is_file(), f"{path} is missing: run make test"
    return json.loads(path.read_text())


def test_gate_drooped_paths():
    from nadro.sta.correlate import judge_paths, require_paths_pass
    data = _correlation()
    rows = data["paths"]
    assert len(rows) == 5
    assert sorted(r["start"] for r in rows) == [f"in{i}" for i in range(5)]
    assert data["limit"] == limits.PATH_REL
    judged = judge_paths([(r["path"], r["sta"], r["spice"]) for r in rows], limits.PATH_REL)
    # The interpolation rule (section 7, --interpolate) on the same paths and ngspice runs: each
    # path judged under both rules (the main job runs correlate with --interpolate).
    judged_i = _interpolated(rows)
    write_report("gate_drooped_paths", "drooped paths (SDF-annotated STA against ngspice, limit "
                 "10 %), step rule | interpolation rule:\n"
                 + "".join(f"  {r['start']:>4} -> {r['end']:<5} ngspice {j.spice * 1e9:8.4f} ns  "
                           f"step {j.sta * 1e9:8.4f} ns {j.error * 100:+6.2f} % "
                           f"{'PASS' if j.passed else 'FAIL'} | interpolated "
                           f"{ji.sta * 1e9:8.4f} ns {ji.error * 100:+6.2f} % "
                           f"{'PASS' if ji.passed else 'FAIL'}\n"
                           for r, j, ji in zip(rows, judged, judged_i)))
    # Every path past the limit is named (no stop at the first), under each rule.
    require_paths_pass(judged, limits.PATH_REL)
    require_paths_pass(judged_i, limits.PATH_REL)
    # Longer chains are slower in both STA and ngspice (a swapped path would show here).
    by_start = {r["start"]: r for r in rows}
    spice = [by_start[f"in{i}"]["spice"] for i in range(5)]
    assert spice == sorted(spice)


def _interpolated(rows):
    """The interpolation rule's judgement of every path (each must carry one)."""
    from nadro.sta.correlate import judge_paths
    missing = [r["path"] for r in rows if not r.get("interpolated")]
    assert not missing, f"paths without the interpolation rule's delay: {missing}"
    return judge_paths([(r["path"] + " (interpolation rule)", r["interpolated"]["sta"],
                         r["spice"]) for r in rows], limits.PATH_REL)


def test_droop_sdf_annotates_every_cell_arc(tmp_path):
    from nadro.droop.sdf import check_annotation
    sdf = BUILD / "droop" / "chain5.sdf"
    assert sdf.is_file(), f"{sdf} is missing: run make test"
    top = lib_path(BUILD / "vdd", "hd", 1.80)
    rep = check_annotation(BUILD / "flow" / "chain5" / "out" / "chain5.v", "chain5", sdf, [top],
                           tmp_path, sdc=REPO / "flow" / "chain5" / "constraint.sdc",
                           spef=BUILD / "flow" / "chain5" / "out" / "chain5.spef")
    assert rep.cell_arcs == 75 and rep.annotated == 75 and not rep.unannotated


# --- removed or garbled inputs must fail ------------------------------------------------------

def test_scale_gate_fails_without_an_unseen_library(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        lib_path(tmp_path, "hd", 1.78)


def test_scale_gate_fails_on_a_garbled_unseen_library(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(lib_path(BUILD / "unseen", "hd", 1.78).read_text()[:5000])
    with pytest.raises(NadroError):
        parse_file(bad)


def test_scale_gate_fails_when_one_entry_is_off(tmp_path):
    # Plant a 10 % error on one entry of one unseen library: the gate must name that entry.
    u = 1.74
    ref = parse_file(lib_path(BUILD / "unseen", "hd", u))
    timing = next(ref.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y").groups("timing"))
    from nadro.liberty.tables import Table
    t = Table.from_group(timing.group("cell_fall"))
    t.values[1, 2] *= 1.10          # index_1 position 3, index_2 position 6 of the full table
    idx = timing.items.index(timing.group("cell_fall"))
    timing.items[idx] = t.to_group()
    hi, lo = pair_for(u, STEPS)
    scaled = scale_libraries(parse_file(lib_path(BUILD / "vdd", "hd", hi)),
                             parse_file(lib_path(BUILD / "vdd", "hd", lo)), u)
    res = run_gate("scaled delay", compare_tables(scaled, ref), limits.SCALE_REL, limits.SCALE_ABS_NS)
    assert [c.item for c, _ in res.failures] == [
        "sky130_fd_sc_hd__nand3_4 A->Y cell_fall[3, 6] @1.74V"]


def test_kit_agreement_gate_fails_on_a_missing_table(tmp_path):
    lib = parse_file(lib_path(BUILD / "vdd", "hd", 1.80))
    timing = next(lib.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y").groups("timing"))
    timing.items.remove(timing.group("rise_transition"))
    from nadro.liberty.writer import write_file
    p = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    write_file(lib, p)
    verdicts = {v.cell: v for v in agreement.judge(agreement.compare_library(p))}
    nand = verdicts.pop("sky130_fd_sc_hd__nand3_4")
    assert not nand.ok and "rise_transition" in " ".join(nand.problems)
    # the one cell with the missing table fails; the other six cells of the library pass
    assert len(verdicts) == len(CELLS) - 1 and all(v.ok for v in verdicts.values())


def test_kit_agreement_gate_fails_on_a_missing_library(tmp_path):
    with pytest.raises(NadroError):
        agreement.compare_library(tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_path_gate_fails_on_garbled_or_missing_results(tmp_path, monkeypatch):
    import conftest
    monkeypatch.setattr(conftest, "BUILD", tmp_path)
    (tmp_path / "correlate").mkdir()
    (tmp_path / "correlate" / "correlate.json").write_text('{"paths": [')
    import test_gates_build as me
    monkeypatch.setattr(me, "BUILD", tmp_path)
    with pytest.raises(json.JSONDecodeError):
        me._correlation()
    (tmp_path / "correlate" / "correlate.json").unlink()
    with pytest.raises(AssertionError, match="is missing"):
        me._correlation()


def _plant_left_out_cell(tmp_path, monkeypatch, listed: bool):
    """A build folder under tmp_path: the main job's hd 1.80 V library and raw results, plus a
    left-out cell a21oi_2 in the raw results only, whose tables are the kit's own times 1.5
    (error +50 % at every entry, so past its own median); ``listed`` puts it on the unmet list."""
    import conftest
    import test_gates_build as me
    from nadro.char.kitlib import kit_library
    kit = get_kit("hd")
    name = supply.library_name(kit.library, CORNER, 1.80)
    from nadro.liberty.model import Group
    from nadro.liberty.writer import write_file
    (tmp_path / "vdd" / "raw").mkdir(parents=True)
    # the main job's library and raw results cut to nand3_4 (the kept cell)
    lib = parse_file(lib_path(BUILD / "vdd", "hd", 1.80))
    lib.items = [it for it in lib.items if not (isinstance(it, Group) and it.type == "cell"
                                                and it.name != kit.cell("nand3_4"))]
    write_file(lib, tmp_path / "vdd" / f"{name}.lib")
    raw = agreement.load_raw(_raw_path("hd"))
    raw["cells"] = {kit.cell("nand3_4"): raw["cells"][kit.cell("nand3_4")]}
    extra = agreement.raw_of_library(kit_library(kit, CORNER, [kit.cell("a21oi_2")]))
    for arc in extra["cells"][kit.cell("a21oi_2")]:
        for t in arc["tables"].values():
            t["values"] = (np.asarray(t["values"]) * 1.5).tolist()
    raw["cells"][kit.cell("a21oi_2")] = extra["cells"][kit.cell("a21oi_2")]
    (tmp_path / "vdd" / "raw" / f"{name}.json").write_text(json.dumps(raw))
    rows = [{"item": f"hd a21oi_2 {CORNER} kit agreement", "reason": "median 50 %"}] if listed else []
    (tmp_path / "vdd" / "results").mkdir()
    (tmp_path / "vdd" / "results" / f"kit_agreement_hd_{CORNER}.json").write_text(
        json.dumps({"misses": rows}))
    monkeypatch.setattr(conftest, "BUILD", tmp_path)
    monkeypatch.setattr(me, "BUILD", tmp_path)
    monkeypatch.setattr(me, "CELLS", ["nand3_4", "a21oi_2"])
    return me


def test_per_kit_gate_counts_a_left_out_cell(tmp_path, monkeypatch):
    # The kept nand3_4 alone passes (its median is that of test_gate_kit_agreement_per_kit); with
    # the left-out a21oi_2 at +50 % the kit's 1176 entries have their median at 50 %: it fails.
    import re
    me = _plant_left_out_cell(tmp_path, monkeypatch, listed=True)
    try:
        me.test_gate_kit_agreement_per_kit("hd")
    except AssertionError as e:
        assert re.search(r"per-kit kit agreement hd .*FAIL .*median \|error\| 50\.00 % over 1176 "
                         r"entries of 2 cell\(s\), 1 of them left out", str(e)), (
            f"per-kit kit agreement hd: failed, but not on the kit's median with the left-out "
            f"cell: {e}")
    else:
        pytest.fail("per-kit kit agreement hd: the gate passed although the left-out cell "
                    "a21oi_2 (+50 % at every entry) puts the kit's median at 50 %")
    # the per-cell gate takes it: a21oi_2 is left out, missing, and listed
    me.test_gate_kit_agreement("hd", None)


def test_per_cell_gate_fails_when_a_left_out_cell_is_not_listed(tmp_path, monkeypatch):
    me = _plant_left_out_cell(tmp_path, monkeypatch, listed=False)
    with pytest.raises(AssertionError, match="left out but not on the unmet list"):
        me.test_gate_kit_agreement("hd", None)


def test_per_kit_gate_fails_without_or_with_garbled_raw_results(tmp_path, monkeypatch):
    # The per-kit gate reads the raw results of build/vdd/raw/ (every characterised cell): a
    # missing file fails, a truncated one is an error naming it.
    import test_gates_build as me
    raw = _raw_path("hd")
    monkeypatch.setattr(me, "BUILD", tmp_path)
    with pytest.raises(AssertionError, match="is missing"):
        me._raw_path("hd")
    bad = tmp_path / raw.name
    bad.write_text(raw.read_text()[:3000])
    with pytest.raises(NadroError, match=f"{bad.name}: not a raw results file"):
        agreement.load_raw(bad)


def _plant_group_case(tmp_path, monkeypatch, mode: str):
    """A build folder under tmp_path with the main job's hd 1.80 V library, raw results, report
    and recorded misses, cut to nand3_4, with one change to its B->Y timing group: ``absent``
    removes it from the library (the report not naming it left out); ``off`` multiplies its
    tables by 1.5 in both the library and the raw results (error +50 % at every entry: past the
    group's limit; the group is still written).  The recorded misses are empty."""
    import conftest
    import test_gates_build as me
    from nadro.char.arcs import GroupId
    from nadro.liberty.model import Group
    from nadro.liberty.tables import TIMING_TABLES, Table
    from nadro.liberty.writer import write_file
    kit = get_kit("hd")
    cell = kit.cell("nand3_4")
    name = supply.library_name(kit.library, CORNER, 1.80)
    (tmp_path / "vdd" / "raw").mkdir(parents=True)
    (tmp_path / "vdd" / "results").mkdir()
    lib = parse_file(lib_path(BUILD / "vdd", "hd", 1.80))
    lib.items = [it for it in lib.items if not (isinstance(it, Group) and it.type == "cell"
                                                and it.name != cell)]
    pin = lib.cell(cell).group("pin", "Y")
    target = [t for t in pin.groups("timing") if t.attr("related_pin") == "B"][0]
    label = GroupId.of_timing("Y", target).label()
    raw = agreement.load_raw(_raw_path("hd"))
    raw["cells"] = {cell: raw["cells"][cell]}
    if mode == "absent":
        pin.items.remove(target)
    else:
        for g in target.groups():
            if g.type in TIMING_TABLES and g.name != "scalar":
                t = Table.from_group(g)
                t.values = t.values * 1.5
                target.items[target.items.index(g)] = t.to_group()
        for arc in raw["cells"][cell]:
            if arc["label"] == label:
                for t in arc["tables"].values():
                    t["values"] = (np.asarray(t["values"]) * 1.5).tolist()
    write_file(lib, tmp_path / "vdd" / f"{name}.lib")
    (tmp_path / "vdd" / "raw" / f"{name}.json").write_text(json.dumps(raw))
    (tmp_path / "vdd" / "report.txt").write_text((BUILD / "vdd" / "report.txt").read_text())
    (tmp_path / "vdd" / "results" / f"kit_agreement_hd_{CORNER}.json").write_text(
        json.dumps({"misses": []}))
    monkeypatch.setattr(conftest, "BUILD", tmp_path)
    monkeypatch.setattr(me, "BUILD", tmp_path)
    monkeypatch.setattr(me, "CELLS", ["nand3_4"])
    return me, label


def test_group_gate_fails_on_a_group_removed_from_the_library(tmp_path, monkeypatch):
    me, label = _plant_group_case(tmp_path, monkeypatch, "absent")
    with pytest.raises(AssertionError, match=r"passed but absent from the written library of its "
                                             r"kept cell: .*nand3_4 +B->Y"):
        me.test_gate_kit_agreement_per_group("hd")


def test_group_gate_fails_on_one_group_off_while_the_rest_pass(tmp_path, monkeypatch):
    # nand3_4's B->Y at +50 % (past 25 %) while A->Y and C->Y stay as measured: the one group
    # fails, written although it missed and not listed; nothing else is named.
    me, label = _plant_group_case(tmp_path, monkeypatch, "off")
    with pytest.raises(AssertionError) as e:
        me.test_gate_kit_agreement_per_group("hd")
    text = str(e.value)
    assert "written although it missed" in text and "B->Y" in text
    assert "A->Y" not in text and "C->Y" not in text


# --- drooped paths through every built cell: mix7 (issue 19) -------------------------------------
MIX7_CELLS = {"a21oi_2", "mux2i_1", "xor2_1", "o22ai_1", "nand3_4", "buf_8", "einvp_1"}


def _mix7():
    path = BUILD / "correlate-mix7" / "correlate.json"
    assert path.is_file(), f"{path} is missing: run make test (make correlate-mix7)"
    return json.loads(path.read_text())


def test_gate_drooped_paths_mix7():
    # Section 9, "drooped path", every path of mix7 that `make correlate-mix7` ran: SDF-annotated
    # STA against ngspice within 10 %, each path judged (none dropped).  The paths go through
    # every one of the seven cells; among them a three_state_enable path of einvp_1 and a select
    # path of mux2i_1; each stage's side inputs are those that sensitise its arc.
    from nadro.sta.correlate import judge_paths, require_paths_pass
    data = _mix7()
    rows = data["paths"]
    assert data["limit"] == limits.PATH_REL
    assert len(rows) == 20, [(r["start"], r["end"]) for r in rows]
    assert len({(r["start"], r["end"]) for r in rows}) == len(rows)
    judged = judge_paths([(r["path"], r["sta"], r["spice"]) for r in rows], limits.PATH_REL)
    judged_i = _interpolated(rows)
    lines = ["drooped paths of mix7 (SDF-annotated STA against ngspice, limit 10 %), step rule "
             "| interpolation rule:"]
    for r, j, ji in zip(rows, judged, judged_i):
        cells = " ".join(s["cell"].split("__")[-1] + ":" + s["input_pin"] for s in r["stages"])
        lines.append(f"  {r['start']:>4} {r['start_edge']:<4} -> {r['end']:<5} ngspice "
                     f"{j.spice * 1e9:8.4f} ns  step {j.sta * 1e9:8.4f} ns {j.error * 100:+6.2f} % "
                     f"{'PASS' if j.passed else 'FAIL'} | interpolated {ji.sta * 1e9:8.4f} ns "
                     f"{ji.error * 100:+6.2f} % {'PASS' if ji.passed else 'FAIL'}  {cells}")
    for s in data["skipped"]:
        lines.append(f"  not run: {s['start']} -> {s['end']}: {s['reason']}")
    write_report("gate_drooped_paths_mix7", "\n".join(lines))
    stages = [s for r in rows for s in r["stages"]]
    assert {s["cell"].split("__")[-1] for s in stages} == MIX7_CELLS
    assert any(s["kind"] == "enable" for s in stages), "no three_state_enable stage"
    assert any(s["cell"].endswith("mux2i_1") and s["input_pin"] == "S" for s in stages), \
        "no mux2i_1 select stage"
    for s in stages:
        assert s["side"] is not None and s["how"], s
    require_paths_pass(judged, limits.PATH_REL)
    require_paths_pass(judged_i, limits.PATH_REL)


def test_mix7_paths_not_correlated_stand_on_the_unmet_list():
    # A candidate path of mix7 that is not run (through einvp_1's three_state_disable arc) is
    # recorded by nadro correlate as a miss, so that nadro unmet lists it with the cell and arc.
    from nadro import unmet
    data = _mix7()
    path = BUILD / "correlate-mix7" / "results" / "correlate_mix7.json"
    assert path.is_file(), f"{path} is missing: nadro correlate records its misses there"
    listed = {m["item"]: m["reason"] for m in json.loads(path.read_text())["misses"]}
    assert len(listed) == len(data["skipped"]) + sum(not r["passed"] for r in data["paths"]) \
        + sum(not r["interpolated"]["passed"] for r in data["paths"])
    for s in data["skipped"]:
        assert "three_state_disable" in s["reason"] and "einvp_1" in s["reason"], s
        assert any(s["start"] in item and s["end"] in item for item in listed), s
    rows = {(r.kind, r.item) for r in unmet.measured_rows()}
    for item in listed:
        assert ("miss (correlate_mix7)", item) in rows, item
