"""Supply libraries (nadro.char.library) and a small end-to-end nadro char run (nadro.char.run)."""
from __future__ import annotations

import dataclasses
import json
import subprocess

import numpy as np
import pytest

import nadro.char.run as charrun
from nadro.char import agreement
from nadro.char.capacitance import supply_key
from nadro.liberty.header import Header
from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.char.library import ArcTables, supply_library
from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.liberty.parser import parse_file
from nadro.liberty.tables import timing_tables
from nadro.liberty.writer import to_text, write_file

CORNER = "tt_025C_1v80"


def made_up_tables(kit_name: str):
    """Each arc's tables filled with 1000 + 100*arc + 10*kind number + entry index / 100, so that
    every written number says where it came from."""
    kit = get_kit(kit_name)
    lib = kit_library(kit, CORNER, ["nand3_4"])
    name = kit.cell("nand3_4")
    arcs = cell_arcs(lib, name)
    tables = []
    for n, a in enumerate(arcs):
        vals = {}
        for k, t in enumerate(a.tables):
            shape = (len(t.index_1), len(t.index_2))
            vals[t.kind] = 1000 + 100 * n + 10 * k + np.arange(np.prod(shape)).reshape(shape) / 100
        tables.append(ArcTables(a, vals))
    return kit, lib, name, tables


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_supply_library_content(kit_name):
    kit, lib, name, tables = made_up_tables(kit_name)
    out = supply_library(lib, kit.library, CORNER, 1.76, {name: tables})
    assert out.name == f"{kit.library}__tt_025C_1v76"
    assert out.number("nom_voltage") == pytest.approx(1.76)
    oc = out.group("operating_conditions")
    assert oc.name == "tt_025C_1v76" and oc.number("voltage") == pytest.approx(1.76)
    vmap = {c.values[0].text: float(c.values[1].text) for c in out.complexes("voltage_map")}
    assert vmap["VPWR"] == pytest.approx(1.76) and vmap["VGND"] == 0.0
    # header values other than the supply are the kit's
    for attr in ("slew_derate_from_library", "nom_temperature", "time_unit",
                 "input_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        assert out.attr(attr) == lib.attr(attr)
    cell = out.cell(name)
    kcell = lib.cell(name)
    assert cell.attr("area") == kcell.attr("area")
    assert cell.attr("cell_footprint") == kcell.attr("cell_footprint")
    assert [g.name for g in cell.groups("pg_pin")] == [g.name for g in kcell.groups("pg_pin")]
    text = to_text(out)
    for gone in ("internal_power", "leakage_power", "cell_leakage_power", "rise_power",
                 "fall_power"):
        assert gone not in text.split("cell (", 1)[1], gone
    for pin in cell.groups("pin"):
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert pin.attr(attr) is None
        assert pin.attr("direction") == kcell.group("pin", pin.name).attr("direction")
    y = cell.group("pin", "Y")
    assert y.attr("function") == kcell.group("pin", "Y").attr("function")
    timings = list(y.groups("timing"))
    assert len(timings) == len(tables)
    for at, timing in zip(tables, timings):
        got = timing_tables(timing)
        assert set(got) == set(at.values)
        for kind, values in at.values.items():
            np.testing.assert_allclose(got[kind].values, values, rtol=0, atol=1e-9)
            assert tuple(got[kind].index_1) == pytest.approx(at.arc.table(kind).index_1)
        assert timing.attr("related_pin") == at.arc.related_pin
        assert timing.attr("when") == at.arc.when


def test_caps_are_written_when_given():
    kit, lib, name, tables = made_up_tables("hd")
    caps = {name: {"A": (0.0021, 0.0019), "B": (0.002, 0.002), "C": (0.003, 0.001)}}
    out = supply_library(lib, kit.library, CORNER, 1.8, {name: tables}, caps)
    a = out.cell(name).group("pin", "A")
    assert a.number("rise_capacitance") == pytest.approx(0.0021)
    assert a.number("fall_capacitance") == pytest.approx(0.0019)
    assert a.number("capacitance") == pytest.approx(0.002)
    with pytest.raises(NadroError, match="no capacitance for pin C"):
        supply_library(lib, kit.library, CORNER, 1.8, {name: tables},
                       {name: {"A": (1, 1), "B": (1, 1)}})


def test_an_arc_without_measurement_is_an_error():
    kit, lib, name, tables = made_up_tables("hd")
    with pytest.raises(NadroError, match="no measured tables"):
        supply_library(lib, kit.library, CORNER, 1.8, {name: tables[:2]})
    short = [ArcTables(tables[0].arc, {k: v for k, v in tables[0].values.items()
                                       if k != "rise_transition"})] + tables[1:]
    with pytest.raises(NadroError, match="rise_transition was not measured"):
        supply_library(lib, kit.library, CORNER, 1.8, {name: short})


def readers_quiet(path) -> None:
    script = path.parent / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not p.stdout.strip() and not p.stderr.strip(), p.stdout + p.stderr
    p = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    assert "warning" not in (p.stdout + p.stderr).lower()
    assert "error" not in (p.stdout + p.stderr).lower()


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_readers_accept_a_supply_library(tmp_path, kit_name):
    kit, lib, name, tables = made_up_tables(kit_name)
    path = tmp_path / f"{kit.library}__tt_025C_1v76.lib"
    write_file(supply_library(lib, kit.library, CORNER, 1.76, {name: tables}), path)
    readers_quiet(path)


def test_char_end_to_end_on_a_reduced_grid(tmp_path, monkeypatch):
    # The arcs' tables cut to their 2 x 2 corners so that the run is short; everything else is
    # the real flow: sweeps on 2 workers, library, raw results, kit agreement.
    real = charrun.cell_arcs

    def corners(lib, name, sensitise=True):
        out = []
        for a in real(lib, name, sensitise):
            specs = tuple(dataclasses.replace(t, index_1=(t.index_1[0], t.index_1[-1]),
                                              index_2=(t.index_2[0], t.index_2[-1]))
                          for t in a.tables)
            out.append(dataclasses.replace(a, tables=specs))
        return out

    monkeypatch.setattr(charrun, "cell_arcs", corners)
    out = tmp_path / "vdd"
    lines = []
    res = charrun.characterise([get_kit("hdll")], ["nand3_4"], CORNER, out, 2, [1.8, 1.7],
                               echo=lines.append, record_unmet=False)
    # The kit agreement ran at 1.80 V and refuses the reduced axes, so the cell misses it and
    # is left out of every written library of its kit and corner (section 10): none is written.
    assert len(res.verdicts) == 1 and not res.verdicts[0].ok
    assert "axes differ" in res.verdicts[0].problems[0]
    # Nothing of hdll could be judged, so its per-kit gate fails and nadro char would exit 1.
    (kv,) = res.kit_verdicts
    assert kv.kit == "hdll" and not kv.ok and kv.entries == 0 and "nothing was judged" in kv.problems
    assert charrun.exit_status(res.decision)[0] == 1
    assert sorted(p.name for p in out.glob("*.lib")) == []
    assert any("no library written" in l for l in lines)
    assert sorted(p.name for p in (out / "raw").glob("*.json")) == [
        "char_run.json", "sky130_fd_sc_hdll__tt_025C_1v70.json",
        "sky130_fd_sc_hdll__tt_025C_1v80.json"]
    assert sorted(p.name for p in (out / "runs").iterdir()) == ["done", "w00", "w01"]
    # progress per run: 12 delay sweeps and 12 capacitance runs (3 pins, rise and fall, 2 supplies)
    assert sum(1 for l in lines if l.startswith("[")) == 24
    raw80 = json.loads((out / "raw" / "sky130_fd_sc_hdll__tt_025C_1v80.json").read_text())
    raw70 = json.loads((out / "raw" / "sky130_fd_sc_hdll__tt_025C_1v70.json").read_text())
    arc = raw80["cells"]["sky130_fd_sc_hdll__nand3_4"][0]
    assert arc["side"] == {"B": 1, "C": 1} and arc["when"] == "(B&C)"
    # A lower supply is slower at every entry of the delay tables, and at the fastest input
    # slew for the transitions.  (At the slowest input slew the output transition can shorten
    # as the supply drops: 0.1431 ns at 1.80 V, 0.1412 ns at 1.70 V for hdll A->Y fall at the
    # smallest load in this run; the output then follows the input ramp, not the drive.)
    for a80, a70 in zip(raw80["cells"]["sky130_fd_sc_hdll__nand3_4"],
                        raw70["cells"]["sky130_fd_sc_hdll__nand3_4"]):
        for kind in a80["tables"]:
            slow = np.array(a70["tables"][kind]["values"])
            fast = np.array(a80["tables"][kind]["values"])
            if kind.startswith("cell_"):
                assert np.all(slow > fast), kind
            else:
                assert np.all(slow[0] > fast[0]), kind
    stats = json.loads((out / "raw" / "char_run.json").read_text())
    assert stats["delay_runs"] == 12 and stats["capacitance_runs"] == 12 and stats["points"] == 48
    assert stats["transients"] >= 2 * stats["points"]
    # Section 12's count: 3 arcs x (cell_rise + cell_fall) x 2 x 2 entries x 2 supplies = 48
    # delay-table entries; every entry costs at least its measured transient and one window try.
    assert stats["delay_table_entries"] == 48
    assert stats["delay_transients"] == stats["transients"] - stats["capacitance_runs"]
    assert stats["delay_transients"] >= 2 * 48
    assert stats["transients_per_entry"] == pytest.approx(stats["delay_transients"] / 48)
    assert stats["kit_agreement_per_kit"][0]["ok"] is False

    # Away from the corner's own voltage no agreement is judged: the library is written, its
    # tables are the raw results, and the readers take it quietly.
    out2 = tmp_path / "unseen"
    res2 = charrun.characterise([get_kit("hdll")], ["nand3_4"], CORNER, out2, 2, [1.76],
                                echo=lines.append, record_unmet=False)
    assert res2.verdicts == []
    assert sorted(p.name for p in out2.glob("*.lib")) == ["sky130_fd_sc_hdll__tt_025C_1v76.lib"]
    raw76 = json.loads((out2 / "raw" / "sky130_fd_sc_hdll__tt_025C_1v76.json").read_text())
    lib76 = parse_file(out2 / "sky130_fd_sc_hdll__tt_025C_1v76.lib")
    t76 = timing_tables(next(lib76.cell("sky130_fd_sc_hdll__nand3_4").group("pin", "Y")
                             .groups("timing")))
    np.testing.assert_allclose(
        t76["cell_fall"].values,
        raw76["cells"]["sky130_fd_sc_hdll__nand3_4"][0]["tables"]["cell_fall"]["values"],
        rtol=0, atol=1e-9)
    readers_quiet(out2 / "sky130_fd_sc_hdll__tt_025C_1v76.lib")
    # Pin capacitance from nadro's own charge runs, capacitance the mean of rise and fall.  Size
    # check against the kit's own tt values of the pin (its shipped Liberty, 1.80 V), within the
    # 25 % that section 9 allows a kit-agreement median: it catches a unit slip or a factor of 2.
    # (tests/test_independent_liberty.py compares the written values with an independent deck.)
    cell = lib76.cell("sky130_fd_sc_hdll__nand3_4")
    kit_cell = kit_library(get_kit("hdll"), "tt_025C_1v80", ["nand3_4"]).cell(
        "sky130_fd_sc_hdll__nand3_4")
    for pin in ("A", "B", "C"):
        p, k = cell.group("pin", pin), kit_cell.group("pin", pin)
        rise, fall, cap = (float(p.attr(a)) for a in ("rise_capacitance", "fall_capacitance",
                                                      "capacitance"))
        for attr, mine in (("rise_capacitance", rise), ("fall_capacitance", fall),
                           ("capacitance", cap)):
            ref = float(k.attr(attr))
            assert abs(mine - ref) <= 0.25 * ref, (pin, attr, mine, ref)
        assert cap == pytest.approx((rise + fall) / 2, abs=2e-10)


# --- section 9: what nadro char writes and how it exits, on made-up kit-agreement cases ---------
# The decision is nadro.char.agreement.decide on made-up comparisons (nadro = kit * (1 + e));
# the tables written are made up as in made_up_tables; the capacitances are made-up numbers.
# nadro.char.run.write_libraries and exit_status are the code characterise and char_command run.

TWO = ["nand3_4", "a21oi_2"]


def plan_of(kit_name: str, cells: list[str], supplies: list[float]):
    kit = get_kit(kit_name)
    lib = kit_library(kit, CORNER, cells)
    full = [kit.cell(c) for c in cells]
    arcs = {n: cell_arcs(lib, n) for n in full}
    plan = charrun.KitPlan(kit, lib, Header.from_library(lib), full, arcs, supplies)
    built, caps = [], {}
    for v in supplies:
        tables = {}
        for n in full:
            tables[n] = []
            for i, a in enumerate(arcs[n]):
                vals = {}
                for k, t in enumerate(a.tables):
                    if t.kind not in charrun.measured_kinds(a, t.kind in ("cell_rise",
                                                                         "rise_transition")):
                        continue        # a disable group's transition: not measured
                    shape = (len(t.index_1), len(t.index_2))
                    vals[t.kind] = (v + 10 * i + k) + np.arange(np.prod(shape)).reshape(shape) / 100
                tables[n].append(charrun.ArcTables(a, vals))
        built.append((plan, v, tables))
    for c in cells:
        pins = [p.name for p in lib.cell(kit.cell(c)).groups("pin") if p.attr("direction") == "input"]
        caps[c] = {p: {supply_key(v): {"rise": 0.002, "fall": 0.0021} for v in supplies} for p in pins}
    return plan, built, {kit.name: caps}


def made_up_comparisons(kit_name: str, errors: dict[str, float]):
    kit = get_kit(kit_name)
    ref = np.linspace(0.02, 1.2, 49).reshape(7, 7)
    return [agreement.Comparison(kit.name, CORNER, kit.cell(c), "A->Y#0", "combinational", kind,
                                 ref * (1 + e), ref)
            for c, e in errors.items()
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]


def written_cells(paths):
    return {p.name: sorted(c.name for c in parse_file(p).cells()) for p in paths}


@pytest.mark.parametrize("order", [0, 1])
def test_one_cell_of_two_past_the_limit_is_left_out_of_every_written_library(tmp_path, order):
    # (a) hd nand3_4 at 10 %, hd a21oi_2 at 31 %: a21oi_2 is left out of both supplies' libraries
    # and listed; nand3_4 is written; the kit passes (median 20.5 %), so char exits 0.
    cells = TWO if order == 0 else TWO[::-1]
    plan, built, caps = plan_of("hd", cells, [1.80, 1.70])
    d = agreement.decide(made_up_comparisons("hd", {"nand3_4": 0.10, "a21oi_2": 0.31}),
                         characterised=[("hd", CORNER, c) for c in plan.cells])
    lines = []
    paths = charrun.write_libraries(built, d, caps, CORNER, tmp_path, lines.append)
    assert written_cells(paths) == {
        "sky130_fd_sc_hd__tt_025C_1v80.lib": ["sky130_fd_sc_hd__nand3_4"],
        "sky130_fd_sc_hd__tt_025C_1v70.lib": ["sky130_fd_sc_hd__nand3_4"]}
    group, cell = d.rows()[("hd", CORNER)]
    assert group["item"] == "hd a21oi_2 tt_025C_1v80 timing group A->Y#0 kit agreement"
    assert cell["item"] == "hd a21oi_2 tt_025C_1v80 kit agreement" and "31.00 %" in cell["reason"]
    assert charrun.exit_status(d) == (0, [])
    # with no decision (no supply at the corner's own voltage) both cells are written
    again = charrun.write_libraries(built, None, caps, CORNER, tmp_path / "all", lines.append)
    assert {n: len(c) for n, c in written_cells(again).items()} == {
        "sky130_fd_sc_hd__tt_025C_1v80.lib": 2, "sky130_fd_sc_hd__tt_025C_1v70.lib": 2}


def test_a_kit_whose_cells_all_miss_writes_nothing_and_exits_non_zero(tmp_path):
    # (b) hdll nand3_4 at 30 % and a21oi_2 at -40 %; hd nand3_4 at 5 % in the same run.
    plan_l, built_l, caps_l = plan_of("hdll", TWO, [1.80])
    plan_d, built_d, caps_d = plan_of("hd", ["nand3_4"], [1.80])
    comps = (made_up_comparisons("hdll", {"nand3_4": 0.30, "a21oi_2": -0.40})
             + made_up_comparisons("hd", {"nand3_4": 0.05}))
    d = agreement.decide(comps, characterised=[("hdll", CORNER, c) for c in plan_l.cells]
                         + [("hd", CORNER, c) for c in plan_d.cells])
    lines = []
    paths = charrun.write_libraries(built_l + built_d, d, caps_l | caps_d, CORNER, tmp_path,
                                    lines.append)
    assert written_cells(paths) == {"sky130_fd_sc_hd__tt_025C_1v80.lib": ["sky130_fd_sc_hd__nand3_4"]}
    assert not (tmp_path / "sky130_fd_sc_hdll__tt_025C_1v80.lib").exists()
    assert any("sky130_fd_sc_hdll__tt_025C_1v80: every cell missed" in l for l in lines)
    rows = d.rows()
    assert "hdll tt_025C_1v80 per-kit kit agreement" in [r["item"] for r in rows[("hdll", CORNER)]]
    assert rows[("hd", CORNER)] == []
    code, msgs = charrun.exit_status(d)
    assert code == 1 and len(msgs) == 1
    assert "kit hdll, corner tt_025C_1v80" in msgs[0] and "35.00 %" in msgs[0]


def _fake_result(decision):
    stats = {"runs": 1, "points": 1, "transients": 1, "wall_seconds": 1.0, "workers": 1,
             "ngspice_seconds": 1.0, "transients_per_second_per_core": 1.0,
             "points_per_second_per_core": 1.0, "overhead": 1.0}
    return charrun.CharResult(verdicts=decision.verdicts if decision else [],
                              kit_verdicts=decision.kit_verdicts if decision else [],
                              decision=decision, stats=stats)


@pytest.mark.parametrize("failing", [True, False])
def test_char_command_exit_status_follows_the_per_kit_gate(tmp_path, monkeypatch, capsys, failing):
    # The command's own exit path, with the characterisation replaced by a made-up result.
    from nadro.cli import main
    errors = {"nand3_4": 0.30, "a21oi_2": 0.40} if failing else {"nand3_4": 0.10, "a21oi_2": 0.31}
    d = agreement.decide(made_up_comparisons("hd", errors))
    monkeypatch.setattr(charrun, "characterise", lambda *a, **k: _fake_result(d))
    cells = tmp_path / "cells.txt"
    cells.write_text("nand3_4\na21oi_2\n")
    code = main(["char", "--kit", "hd", "--cells", str(cells), "-o", str(tmp_path / "out")])
    err = capsys.readouterr().err
    if failing:
        assert code == 1
        assert "per-kit kit agreement missed: kit hd, corner tt_025C_1v80: median |error| 35.00 %" in err
    else:
        assert code == 0 and err == ""


# --- section 9, per timing group: a group that misses, in the written libraries ------------------
def group_comparisons(kit_name: str, cell: str, errors: dict[str, float]):
    """Made-up comparisons of every timing group of ``cell`` in the kit: the group labelled as
    nadro.char.arcs.GroupId.label makes it gets errors.get(label, 0.10) in every entry of each
    of its tables."""
    kit = get_kit(kit_name)
    lib = kit_library(kit, CORNER, [cell])
    out = []
    for a in cell_arcs(lib, kit.cell(cell)):
        label = a.group_id().label()
        for t in a.tables:
            if a.timing_type.startswith("three_state_disable") and t.kind.endswith("transition"):
                continue            # not measured, not judged (a scalar in the kit)
            ref = np.linspace(0.02, 1.2, 49).reshape(7, 7)
            out.append(agreement.Comparison(kit.name, CORNER, kit.cell(cell), label,
                                            a.timing_type, t.kind,
                                            ref * (1 + errors.get(label, 0.10)), ref))
    return out


def timing_labels(path, cell):
    from nadro.char.arcs import GroupId
    c = parse_file(path).cell(cell)
    return sorted(GroupId.of_timing(p.name, t).label() for p in c.groups("pin")
                  for t in p.groups("timing"))


@pytest.mark.parametrize("kit_name,disable", [
    ("hd", "TE->Z three_state_disable negative_unate"),
    ("hdll", "TE->Z three_state_disable_rise negative_unate when (A)")])
def test_a_disable_group_that_misses_is_left_out_alone_and_readers_stay_quiet(tmp_path, kit_name,
                                                                             disable):
    # einvp_1's disable group at 75 %, every other group at 10 %: the cell is kept in both
    # supplies' libraries without that group; OpenSTA and Yosys read them with no warning.
    plan, built, caps = plan_of(kit_name, ["einvp_1"], [1.80, 1.70])
    d = agreement.decide(group_comparisons(kit_name, "einvp_1", {disable: 0.75}),
                         characterised=[(kit_name, CORNER, c) for c in plan.cells])
    assert d.kept == {(kit_name, CORNER, plan.cells[0])}
    paths = charrun.write_libraries(built, d, caps, CORNER, tmp_path, lambda s: None)
    assert len(paths) == 2
    kit_labels = sorted(a.group_id().label() for a in plan.arcs[plan.cells[0]])
    for p in paths:
        assert timing_labels(p, plan.cells[0]) == [l for l in kit_labels if l != disable]
        readers_quiet(p)
    (row,) = d.rows()[(kit_name, CORNER)]
    assert disable in row["item"] and "alone, the cell kept" in row["reason"]


def test_a_combinational_group_that_misses_takes_its_cell_out(tmp_path):
    plan, built, caps = plan_of("hd", ["einvp_1", "nand3_4"], [1.80])
    comps = (group_comparisons("hd", "einvp_1", {"A->Z combinational negative_unate": 0.2501})
             + group_comparisons("hd", "nand3_4", {}))
    d = agreement.decide(comps, characterised=[("hd", CORNER, c) for c in plan.cells])
    paths = charrun.write_libraries(built, d, caps, CORNER, tmp_path, lambda s: None)
    assert written_cells(paths) == {"sky130_fd_sc_hd__tt_025C_1v80.lib": ["sky130_fd_sc_hd__nand3_4"]}
    items = [r["item"] for r in d.rows()[("hd", CORNER)]]
    assert items == ["hd einvp_1 tt_025C_1v80 timing group A->Z combinational negative_unate "
                     "kit agreement", "hd einvp_1 tt_025C_1v80 kit agreement"]
