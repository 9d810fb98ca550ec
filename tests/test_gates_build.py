"""The accuracy gates of the specification, section 9, over what the main job and the proof
runs wrote under build/ (the Makefile makes them before pytest runs):

- every supply library is there, with the kit's header (section 3) at its step's voltage;
- readers: OpenSTA and Yosys read every written library with no error and no warning;
- kit agreement: the 1.80 V libraries against the kits' shipped tt tables, median <= 25 %;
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

import pytest

from nadro import limits, supply
from nadro.char import agreement
from nadro.errors import NadroError
from nadro.fileio import read_cell_list
from nadro.gates import format_result, require_pass, run_gate
from nadro.kits import get_kit
from nadro.liberty.header import Header, read_header
from nadro.liberty.parser import parse_file
from nadro.liberty.roundtrip import check_readers
from nadro.scale import compare_tables, pair_for, scale_libraries

from conftest import BUILD, REPO, write_report

CORNER = "tt_025C_1v80"
KITS = ["hd", "hdll"]
STEPS = supply.steps(1.80, 0.040)
UNSEEN = supply.unseen(1.80, 0.040)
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
        assert sorted(get_kit(kit).base(c.name) for c in lib.cells()) == sorted(CELLS)


def _written():
    out = []
    for folder, vs in ((BUILD / "vdd", STEPS), (BUILD / "unseen", UNSEEN)):
        for kit in KITS:
            out += [lib_path(folder, kit, v) for v in vs]
    return out


def test_gate_readers_every_written_library(tmp_path):
    libs = _written()
    assert len(libs) == 2 * (len(STEPS) + len(UNSEEN))
    for p in libs:
        check_readers(p, tmp_path / p.stem)


@pytest.mark.parametrize("kit", KITS)
def test_gate_kit_agreement(kit, capsys):
    comps = agreement.compare_library(lib_path(BUILD / "vdd", kit, 1.80))
    verdicts = agreement.judge(comps)
    print(agreement.report(verdicts, comps))
    write_report(f"gate_kit_agreement_{kit}", agreement.report(verdicts, comps))
    assert verdicts, "nothing was judged"
    assert {v.cell for v in verdicts} == {get_kit(kit).cell(c) for c in CELLS}
    for v in verdicts:
        assert v.ok, v.line()
        assert v.median_abs <= limits.KIT_MEDIAN_REL


@pytest.mark.parametrize("kit", KITS)
def test_gate_scaled_delay_at_unseen_supplies(kit):
    comps = []
    for u in UNSEEN:
        hi, lo = pair_for(u, STEPS)
        assert (hi, lo) == (STEPS[UNSEEN.index(u)], STEPS[UNSEEN.index(u) + 1])
        scaled = scale_libraries(parse_file(lib_path(BUILD / "vdd", kit, hi)),
                                 parse_file(lib_path(BUILD / "vdd", kit, lo)), u)
        comps += compare_tables(scaled, parse_file(lib_path(BUILD / "unseen", kit, u)), f"{kit} ")
    # 4 table kinds x 3 arcs x 49 points x 5 supplies per cell
    assert len(comps) == 4 * 3 * 49 * len(UNSEEN) * len(CELLS)
    res = run_gate(f"scaled delay {kit}", comps, limits.SCALE_REL, limits.SCALE_ABS_NS)
    print(format_result(res, "5 % or 2 ps"))
    write_report(f"gate_scaled_delay_{kit}", format_result(res, "5 % or 2 ps"))
    require_pass(res)


def _correlation():
    path = BUILD / "correlate" / "correlate.json"
    assert path.is_file(), f"{path} is missing: run make test"
    return json.loads(path.read_text())


def test_gate_drooped_paths():
    from nadro.sta.correlate import judge_paths
    data = _correlation()
    rows = data["paths"]
    assert len(rows) == 5
    assert sorted(r["start"] for r in rows) == [f"in{i}" for i in range(5)]
    assert data["limit"] == limits.PATH_REL
    judged = judge_paths([(r["path"], r["sta"], r["spice"]) for r in rows], limits.PATH_REL)
    write_report("gate_drooped_paths", "drooped paths (SDF-annotated STA against ngspice, limit 10 %):\n"
                 + "".join(f"  {r['start']:>4} -> {r['end']:<5} STA {j.sta * 1e9:8.4f} ns  "
                           f"ngspice {j.spice * 1e9:8.4f} ns  error {j.error * 100:+6.2f} %  "
                           f"{'PASS' if j.passed else 'FAIL'}\n" for r, j in zip(rows, judged)))
    for j in judged:
        assert j.passed, f"{j.path}: STA {j.sta * 1e12:.2f} ps, ngspice {j.spice * 1e12:.2f} ps, error {j.error * 100:+.2f} %"
        assert abs(j.error) <= limits.PATH_REL
    # Longer chains are slower in both STA and ngspice (a swapped path would show here).
    by_start = {r["start"]: r for r in rows}
    spice = [by_start[f"in{i}"]["spice"] for i in range(5)]
    assert spice == sorted(spice)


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
    t.values[3, 4] *= 1.10
    idx = timing.items.index(timing.group("cell_fall"))
    timing.items[idx] = t.to_group()
    hi, lo = pair_for(u, STEPS)
    scaled = scale_libraries(parse_file(lib_path(BUILD / "vdd", "hd", hi)),
                             parse_file(lib_path(BUILD / "vdd", "hd", lo)), u)
    res = run_gate("scaled delay", compare_tables(scaled, ref), limits.SCALE_REL, limits.SCALE_ABS_NS)
    assert [c.item for c, _ in res.failures] == [
        "sky130_fd_sc_hd__nand3_4 A->Y cell_fall[3, 4] @1.74V"]


def test_kit_agreement_gate_fails_on_a_missing_table(tmp_path):
    lib = parse_file(lib_path(BUILD / "vdd", "hd", 1.80))
    timing = next(lib.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y").groups("timing"))
    timing.items.remove(timing.group("rise_transition"))
    from nadro.liberty.writer import write_file
    p = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    write_file(lib, p)
    verdicts = agreement.judge(agreement.compare_library(p))
    assert not verdicts[0].ok and "rise_transition" in " ".join(verdicts[0].problems)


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
