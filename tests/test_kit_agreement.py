"""The kit-agreement gate of the specification, section 9 (nadro.char.agreement.judge).

The cases are made-up tables whose errors are set exactly: nadro = kit * (1 + e)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from nadro.char import agreement
from nadro.char.agreement import Comparison, judge
from nadro.char.run import exit_status
from nadro.limits import KIT_MEDIAN_REL

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def cell_cases(kit: str, cell: str, errors: list[float], drop: str | None = None,
               drop_side: str = "kit") -> list[Comparison]:
    """One arc of four 7x7 tables; the 196 entries carry ``errors`` in turn."""
    ref = np.linspace(0.01, 1.5, 49).reshape(7, 7)
    out = []
    k = 0
    for kind in KINDS:
        e = np.array([errors[(k + i) % len(errors)] for i in range(49)]).reshape(7, 7)
        k += 49
        nadro = ref * (1 + e)
        c = Comparison(kit, "tt_025C_1v80", cell, "A->Y#0", "combinational", kind, nadro, ref)
        if kind == drop:
            if drop_side == "kit":
                c.reference = None
            else:
                c.nadro = None
        out.append(c)
    return out


# The limit is nadro.limits.KIT_MEDIAN_REL, which tests/test_spec_values.py compares with the
# specification's section 9; every case below is set from it: just past (PAST) and just under
# (UNDER) by 0.01 %, and the reasons' text from it (LIMIT_TEXT).
L = KIT_MEDIAN_REL
PAST, UNDER = L + 1e-4, L - 1e-4
LIMIT_TEXT = f"{L * 100:.0f} %"


def test_limit_cases_straddle_the_limit():
    assert UNDER < L < PAST and PAST - UNDER < 1e-3


def test_median_just_past_the_limit_fails():
    (v,) = judge(cell_cases("hd", "nand3_4", [PAST, -(L + 2e-4)]))
    assert not v.ok
    assert v.median_abs == pytest.approx((L + 1.5e-4), abs=1e-9)
    assert v.entries == 196


def test_median_just_under_the_limit_passes():
    (v,) = judge(cell_cases("hd", "nand3_4", [UNDER, -(L - 2e-4)]))
    assert v.ok
    assert v.median_abs == pytest.approx((L - 1.5e-4), abs=1e-9)


def test_median_not_mean():
    # 99 of 196 entries far off (+300 %) and 97 at 1 %: the median is 300 % -> fail; with 97
    # far off and 99 at 1 % it is 1 % -> pass, although the mean is about 150 % either way.
    bad = judge(cell_cases("hd", "x", [3.0] * 99 + [0.01] * 97))[0]
    good = judge(cell_cases("hd", "x", [3.0] * 97 + [0.01] * 99))[0]
    assert not bad.ok and bad.median_abs == pytest.approx(3.0)
    assert good.ok and good.median_abs == pytest.approx(0.01)


def test_per_kit_one_fails_the_other_passes():
    cases = cell_cases("hd", "nand3_4", [0.10]) + cell_cases("hdll", "nand3_4", [-0.40])
    verdicts = {v.kit: v for v in judge(cases)}
    assert verdicts["hd"].ok and verdicts["hd"].median_abs == pytest.approx(0.10)
    assert not verdicts["hdll"].ok and verdicts["hdll"].median_abs == pytest.approx(0.40)
    rows = agreement.unmet_rows(list(verdicts.values()))
    assert len(rows) == 1
    assert rows[0]["item"] == "hdll nand3_4 tt_025C_1v80 kit agreement"
    assert "40.00 %" in rows[0]["reason"]


@pytest.mark.parametrize("side", ["kit", "nadro"])
def test_removed_table_fails(side):
    (v,) = judge(cell_cases("hd", "nand3_4", [0.01], drop="rise_transition", drop_side=side))
    assert not v.ok
    assert any("rise_transition" in p for p in v.problems)
    assert v.entries == 147                      # the other three tables are still compared


def test_axes_mismatch_fails():
    cases = cell_cases("hd", "nand3_4", [0.01])
    cases[0].axes_match = False
    (v,) = judge(cases)
    assert not v.ok and "axes differ" in v.problems[0]


def test_nothing_to_judge_fails():
    cases = cell_cases("hd", "nand3_4", [0.01])
    for c in cases:
        c.reference = None
    (v,) = judge(cases)
    assert not v.ok and math.isnan(v.median_abs)


def test_histograms_count_every_entry():
    cases = cell_cases("hd", "nand3_4", [-0.6, -0.3, -0.07, 0.02, 0.3])
    text = agreement.histograms(cases)
    assert "kit hd" in text and "arc class combinational" in text
    counts = [int(line.split()[-2]) if line.split()[-1].startswith("#") else int(line.split()[-1])
              for line in text.splitlines()[1:11]]
    assert sum(counts) == 196


def test_misses_are_recorded_per_kit(tmp_path):
    import json
    verdicts = judge(cell_cases("hd", "sky130_fd_sc_hd__nand3_4", [0.10])
                     + cell_cases("hdll", "sky130_fd_sc_hdll__nand3_4", [-0.40]))
    paths = agreement.record_misses(verdicts, tmp_path)
    got = {p.name: json.loads(p.read_text())["misses"] for p in paths}
    assert got["kit_agreement_hd_tt_025C_1v80.json"] == []
    (row,) = got["kit_agreement_hdll_tt_025C_1v80.json"]
    assert row["item"] == "hdll nand3_4 tt_025C_1v80 kit agreement"
    assert f"40.00 % > {LIMIT_TEXT}" in row["reason"]


@pytest.mark.parametrize("e,ok", [(PAST, False), (UNDER, True), (-PAST, False), (-UNDER, True)])
def test_each_side_of_the_limit(e, ok):
    # Every entry at the same signed error: the median |error| is |e|, on either side of the limit.
    (v,) = judge(cell_cases("hdll", "nand3_4", [e]))
    assert v.ok is ok and v.median_abs == pytest.approx(abs(e), abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_one_cell_fails_while_another_passes_in_one_kit(order):
    cells = [cell_cases("hd", "nand3_4", [0.12]), cell_cases("hd", "buf_8", [0.31])]
    verdicts = {v.cell: v for v in judge(cells[order] + cells[1 - order])}
    assert verdicts["nand3_4"].ok and not verdicts["buf_8"].ok


# --- both rows of section 9: per cell (left out and listed) and per kit (a gate) ----------------
# nadro.char.agreement.decide takes the comparisons and returns the per-cell verdicts, the cells
# kept and left out, the per-kit verdicts and the unmet rows; nadro.char.run.exit_status turns
# the decision into nadro char's exit status; nadro.char.run.write_libraries writes the kept
# cells.  The errors are made up and set exactly: nadro = kit * (1 + e).


CORNER = "tt_025C_1v80"


def entries(kit: str, cell: str, errors: list[float], kind: str = "cell_rise",
            arc: str = "A->Y#0") -> Comparison:
    """One table of 1 x len(errors) entries whose errors are ``errors``, in that order."""
    ref = np.linspace(0.05, 0.9, len(errors)).reshape(1, -1)
    return Comparison(kit, CORNER, cell, arc, "combinational", kind,
                      ref * (1 + np.array(errors).reshape(1, -1)), ref)


def kit_verdict(d, kit):
    (k,) = [k for k in d.kit_verdicts if k.kit == kit]
    return k


def independent_median(comps, kit):
    """The per-kit median computed here from the tables, not by nadro."""
    errs = []
    for c in comps:
        if c.kit == kit:
            errs += list(((np.asarray(c.nadro) - c.reference) / c.reference).ravel())
    return float(np.median(np.abs(errs)))


@pytest.mark.parametrize("order", [0, 1])
def test_planted_one_cell_of_two_past_the_limit(order):
    # (a) hd nand3_4 at 10 % (kept) and hd a21oi_2 at 31 % (left out and listed); the kit's
    # median over both cells' 392 entries is (0.10 + 0.31) / 2 = 20.5 %: the kit passes.
    cells = [cell_cases("hd", "nand3_4", [0.10]), cell_cases("hd", "a21oi_2", [0.31])]
    comps = cells[order] + cells[1 - order]
    d = agreement.decide(comps)
    assert d.kept == {("hd", CORNER, "nand3_4")}
    assert d.left_out == {("hd", CORNER, "a21oi_2")}
    assert d.keeps("hd", CORNER, "nand3_4") and not d.keeps("hd", CORNER, "a21oi_2")
    rows = d.rows()[("hd", CORNER)]
    # its one timing group missed too: listed with it (section 9, per timing group)
    assert [r["item"] for r in rows] == ["hd a21oi_2 tt_025C_1v80 timing group A->Y#0 kit agreement",
                                         "hd a21oi_2 tt_025C_1v80 kit agreement"]
    assert all(f"31.00 % > {LIMIT_TEXT}" in r["reason"] for r in rows)
    k = kit_verdict(d, "hd")
    assert k.ok and k.entries == 392 and k.cells == ["a21oi_2", "nand3_4"], k.line()
    assert k.left_out == ["a21oi_2"]
    assert k.median_abs == pytest.approx(0.205, abs=1e-9)
    assert k.median_abs == pytest.approx(independent_median(comps, "hd"), abs=1e-12)
    assert d.ok and exit_status(d) == (0, [])


def test_planted_a_kit_whose_cells_all_miss():
    # (b) both cells of hdll miss (30 % and 40 %): none is kept, both are listed, the per-kit
    # row fails at 35 %, and nadro char's exit status is 1 with a message naming kit, corner
    # and median.
    comps = cell_cases("hdll", "nand3_4", [0.30]) + cell_cases("hdll", "a21oi_2", [-0.40])
    d = agreement.decide(comps)
    assert d.kept == set()
    assert d.left_out == {("hdll", CORNER, "nand3_4"), ("hdll", CORNER, "a21oi_2")}
    k = kit_verdict(d, "hdll")
    assert not k.ok and k.median_abs == pytest.approx(0.35, abs=1e-9), k.line()
    rows = d.rows()[("hdll", CORNER)]
    assert sorted(r["item"] for r in rows) == [
        "hdll a21oi_2 tt_025C_1v80 kit agreement",
        "hdll a21oi_2 tt_025C_1v80 timing group A->Y#0 kit agreement",
        "hdll nand3_4 tt_025C_1v80 kit agreement",
        "hdll nand3_4 tt_025C_1v80 timing group A->Y#0 kit agreement",
        "hdll tt_025C_1v80 per-kit kit agreement"]
    per_kit = [r for r in rows if "per-kit" in r["item"]][0]
    assert f"35.00 % > {LIMIT_TEXT}" in per_kit["reason"] and "392 entries of 2 cell(s)" in per_kit["reason"]
    code, msgs = exit_status(d)
    assert code == 1 and len(msgs) == 1
    assert "kit hdll" in msgs[0] and "corner tt_025C_1v80" in msgs[0] and "35.00 %" in msgs[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_per_kit_just_past_the_limit_fails_with_the_left_out_cell(sign):
    # Kept cell nand3_4: |errors| 0.10, 0.10, PAST -> its median 10 % passes.  Left-out cell
    # a21oi_2: PAST, PAST, 0.40 -> PAST, out.  The kit: six entries, median of the 3rd and 4th
    # = PAST: fails.  Without the left-out cell the kit would pass at 10 %.
    s = sign
    comps = [entries("hd", "nand3_4", [s * 0.10, s * 0.10, s * PAST]),
             entries("hd", "a21oi_2", [s * PAST, s * PAST, s * 0.40])]
    d = agreement.decide(comps)
    assert d.left_out == {("hd", CORNER, "a21oi_2")}
    k = kit_verdict(d, "hd")
    assert not k.ok and k.median_abs == pytest.approx(PAST, abs=1e-9) and k.entries == 6, k.line()
    assert exit_status(d)[0] == 1
    alone = kit_verdict(agreement.decide(comps[:1]), "hd")
    assert alone.ok, alone.line()


@pytest.mark.parametrize("sign", [1, -1])
def test_per_kit_just_under_the_limit_passes_with_the_left_out_cell(sign):
    # Kept nand3_4: 0.10, UNDER x 3 -> UNDER; left-out a21oi_2: UNDER, 0.30, 0.30 -> 30 %.
    # The kit: seven entries, the 4th is UNDER: passes, with one cell left out.
    s = sign
    comps = [entries("hd", "nand3_4", [s * 0.10, s * UNDER, s * UNDER, s * UNDER]),
             entries("hd", "a21oi_2", [s * UNDER, s * 0.30, s * 0.30])]
    d = agreement.decide(comps)
    assert d.left_out == {("hd", CORNER, "a21oi_2")}
    k = kit_verdict(d, "hd")
    assert k.ok and k.median_abs == pytest.approx(UNDER, abs=1e-9) and k.entries == 7, k.line()
    assert exit_status(d) == (0, [])


@pytest.mark.parametrize("e,ok", [(PAST, False), (UNDER, True), (-PAST, False), (-UNDER, True)])
def test_per_kit_each_side_of_the_limit_on_one_cell(e, ok):
    d = agreement.decide(cell_cases("hdll", "nand3_4", [e]))
    k = kit_verdict(d, "hdll")
    assert k.ok is ok and k.median_abs == pytest.approx(abs(e), abs=1e-9), k.line()
    assert exit_status(d)[0] == (0 if ok else 1)


def test_per_kit_nothing_judged_fails():
    # Every table lacks the kit's side: nothing is judged, the cell is left out, the kit fails.
    comps = cell_cases("hd", "nand3_4", [0.01])
    for c in comps:
        c.reference = None
    d = agreement.decide(comps)
    k = kit_verdict(d, "hd")
    assert not k.ok and math.isnan(k.median_abs) and k.entries == 0, k.line()
    assert "nothing was judged" in k.problems
    code, msgs = exit_status(d)
    assert code == 1 and "kit hd" in msgs[0] and "not judged" in msgs[0]
    (row,) = [r for r in d.rows()[("hd", CORNER)] if "per-kit" in r["item"]]
    assert "not judged" in row["reason"]


def test_per_kit_a_characterised_kit_without_comparisons_fails():
    # hdll was characterised at its own voltage but gave no comparison at all: the kit is judged
    # (and fails), its cell too; hd passes.
    d = agreement.decide(cell_cases("hd", "nand3_4", [0.05]),
                         characterised=[("hd", CORNER, "nand3_4"), ("hdll", CORNER, "nand3_4")])
    assert kit_verdict(d, "hd").ok, kit_verdict(d, "hd").line()
    k = kit_verdict(d, "hdll")
    assert not k.ok and k.entries == 0 and k.cells == ["nand3_4"], k.line()
    assert d.left_out == {("hdll", CORNER, "nand3_4")}
    code, msgs = exit_status(d)
    assert code == 1 and len(msgs) == 1 and "kit hdll" in msgs[0]


def test_per_kit_a_table_not_compared_fails_the_kit():
    # One table without the kit's side: the kit's median would be over part of its entries.
    d = agreement.decide(cell_cases("hd", "nand3_4", [0.01], drop="cell_fall"))
    k = kit_verdict(d, "hd")
    assert not k.ok and k.entries == 147 and any("cell_fall" in p for p in k.problems), k.line()


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("failing", ["hd", "hdll"])
def test_per_kit_one_kit_fails_while_the_other_passes(order, failing):
    passing = "hdll" if failing == "hd" else "hd"
    kits = [cell_cases(failing, "nand3_4", [0.12]) + cell_cases(failing, "a21oi_2", [-0.45]),
            cell_cases(passing, "nand3_4", [0.12]) + cell_cases(passing, "a21oi_2", [0.20])]
    d = agreement.decide(kits[order] + kits[1 - order])
    bad, good = kit_verdict(d, failing), kit_verdict(d, passing)
    assert not bad.ok and bad.median_abs == pytest.approx((0.12 + 0.45) / 2, abs=1e-9), bad.line()
    assert good.ok and good.median_abs == pytest.approx(0.16, abs=1e-9), good.line()
    assert d.left_out == {(failing, CORNER, "a21oi_2")}
    code, msgs = exit_status(d)
    assert code == 1 and len(msgs) == 1
    assert f"kit {failing}," in msgs[0] and f"kit {passing}," not in msgs[0]
    assert "28.50 %" in msgs[0]
    rows = d.rows()
    assert [r["item"] for r in rows[(passing, CORNER)]] == []
    assert f"{failing} tt_025C_1v80 per-kit kit agreement" in [r["item"] for r in rows[(failing, CORNER)]]


def test_per_kit_row_is_recorded_with_the_cells(tmp_path):
    import json
    d = agreement.decide(cell_cases("hd", "nand3_4", [0.10])
                         + cell_cases("hdll", "nand3_4", [-0.40]))
    paths = agreement.record_misses(d.verdicts, tmp_path, kit_verdicts=d.kit_verdicts)
    got = {p.name: json.loads(p.read_text())["misses"] for p in paths}
    assert got["kit_agreement_hd_tt_025C_1v80.json"] == []
    assert [r["item"] for r in got["kit_agreement_hdll_tt_025C_1v80.json"]] == [
        "hdll nand3_4 tt_025C_1v80 kit agreement", "hdll tt_025C_1v80 per-kit kit agreement"]
    from nadro import unmet
    listed = [(r.kind, r.item) for r in unmet.measured_rows(tmp_path)]
    assert ("miss (kit_agreement_hdll_tt_025C_1v80)", "hdll tt_025C_1v80 per-kit kit agreement") in listed


def test_no_supply_at_the_corner_voltage_exits_zero():
    # nadro char away from the corner's own voltage (the unseen supplies) judges no agreement.
    assert exit_status(None) == (0, [])


# --- section 9, kit agreement per timing group -----------------------------------------------
# Made-up cells of several timing groups (arc labels as nadro.char.arcs.GroupId.label makes
# them), each group of four 7 x 7 tables whose errors are set exactly: nadro = kit * (1 + e).

GROUP_KINDS = {"combinational": KINDS, "three_state_disable": ("cell_rise", "cell_fall"),
               "three_state_enable": KINDS}


def group_cases(kit: str, cell: str, groups: list[tuple[str, str, float]]) -> list[Comparison]:
    """``groups``: (label, timing_type, error) per timing group, every entry of it at that error."""
    ref = np.linspace(0.01, 1.5, 49).reshape(7, 7)
    return [Comparison(kit, CORNER, cell, label, ttype, kind, ref * (1 + e), ref)
            for label, ttype, e in groups for kind in GROUP_KINDS[ttype]]


def groups_of(d, cell):
    return {g.group: g for g in d.group_verdicts if g.cell == cell}


MANY = [("A1->Y combinational negative_unate", "combinational", 0.08),
        ("A2->Y combinational negative_unate", "combinational", 0.09),
        ("B1->Y combinational negative_unate", "combinational", 0.11),
        ("B2->Y combinational negative_unate", "combinational", 0.07)]


@pytest.mark.parametrize("e,ok", [(PAST, False), (UNDER, True), (-PAST, False), (-UNDER, True)])
def test_group_each_side_of_the_limit(e, ok):
    # One group at |e| just past or just under the limit, the other at 10 %: the cell's own median,
    # (0.10 + |e|) / 2, passes either way, so the group alone decides whether the cell is kept.
    label = "B1->Y combinational negative_unate"
    d = agreement.decide(group_cases("hd", "a21oi_2", [
        ("A1->Y combinational negative_unate", "combinational", 0.10),
        (label, "combinational", e)]))
    (v,) = d.verdicts
    assert v.ok and v.median_abs == pytest.approx((0.10 + abs(e)) / 2, abs=1e-9)
    g = groups_of(d, "a21oi_2")[label]
    assert g.ok is ok and g.median_abs == pytest.approx(abs(e), abs=1e-9) and g.entries == 196
    assert d.keeps("hd", CORNER, "a21oi_2") is ok
    items = [r["item"] for r in d.rows()[("hd", CORNER)]]
    if ok:
        assert items == []
    else:
        assert items == [f"hd a21oi_2 {CORNER} timing group {label} kit agreement",
                         f"hd a21oi_2 {CORNER} kit agreement"]
        rows = d.rows()[("hd", CORNER)]
        assert f"{PAST * 100:.2f} % > {LIMIT_TEXT}" in rows[0]["reason"] and "with its cell" in rows[0]["reason"]
        assert "its timing group(s) " + label in rows[1]["reason"]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_combinational_group_of_many_fails_and_takes_its_cell_out(order, sign):
    groups = MANY + [("A1->Y combinational negative_unate when (B1)", "combinational", sign * 0.40)]
    groups = groups if order == 0 else groups[::-1]
    d = agreement.decide(group_cases("hd", "o22ai_1", groups)
                         + group_cases("hd", "nand3_4", MANY[:1]))
    g = groups_of(d, "o22ai_1")
    assert [x.group for x in g.values() if not x.ok] == ["A1->Y combinational negative_unate when (B1)"]
    assert sum(x.ok for x in g.values()) == 4
    (v,) = [v for v in d.verdicts if v.cell == "o22ai_1"]
    assert v.ok                                 # its own median (over 5 groups) is 9 %
    assert d.left_out == {("hd", CORNER, "o22ai_1")} and d.keeps("hd", CORNER, "nand3_4")
    assert not d.keeps_group("hd", CORNER, "o22ai_1", MANY[0][0])   # with its cell


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("e", [PAST, -0.75])
def test_one_disable_group_of_many_fails_alone_and_the_cell_is_kept(order, e):
    disable = "TE->Z three_state_disable negative_unate"
    groups = [("A->Z combinational negative_unate", "combinational", 0.10),
              ("TE->Z three_state_enable positive_unate", "three_state_enable", 0.05),
              (disable, "three_state_disable", e)]
    groups = groups if order == 0 else groups[::-1]
    d = agreement.decide(group_cases("hdll", "einvp_1", groups))
    assert d.keeps("hdll", CORNER, "einvp_1") and d.left_out == set()
    assert not d.keeps_group("hdll", CORNER, "einvp_1", disable)
    assert d.keeps_group("hdll", CORNER, "einvp_1", groups[1][0])
    assert [g.group for g in d.groups_left_out] == [disable]
    (row,) = d.rows()[("hdll", CORNER)]
    assert row["item"] == f"hdll einvp_1 {CORNER} timing group {disable} kit agreement"
    assert f"{abs(e) * 100:.2f} % > {LIMIT_TEXT}" in row["reason"]
    assert "left out of the written libraries alone, the cell kept" in row["reason"]
    # the per-kit median counts the left-out group's entries (196 + 196 + 98 entries)
    (k,) = d.kit_verdicts
    assert k.entries == 490 and k.left_out == []


def test_a_disable_group_just_under_the_limit_stays():
    d = agreement.decide(group_cases("hd", "einvp_1", [
        ("A->Z combinational negative_unate", "combinational", 0.10),
        ("TE->Z three_state_disable negative_unate", "three_state_disable", -UNDER)]))
    assert d.groups_left_out == [] and d.rows()[("hd", CORNER)] == []


def test_a_disable_group_in_a_cell_that_misses_goes_out_with_it():
    d = agreement.decide(group_cases("hd", "einvp_1", [
        ("A->Z combinational negative_unate", "combinational", 0.40),
        ("TE->Z three_state_disable negative_unate", "three_state_disable", 0.50)]))
    assert d.left_out == {("hd", CORNER, "einvp_1")}
    rows = d.rows()[("hd", CORNER)]
    assert all("with its cell" in r["reason"] for r in rows if "timing group" in r["item"])


def test_no_group_judged_fails():
    comps = group_cases("hd", "a21oi_2", MANY)
    for c in comps:
        if c.arc == MANY[2][0]:
            c.reference = None
    d = agreement.decide(comps)
    g = groups_of(d, "a21oi_2")[MANY[2][0]]
    assert not g.ok and math.isnan(g.median_abs) and "no entries to judge" in g.problems
    assert d.left_out == {("hd", CORNER, "a21oi_2")}
    (row,) = [r for r in d.rows()[("hd", CORNER)] if "timing group" in r["item"]]
    assert "not judged" in row["reason"]


@pytest.mark.parametrize("garble", ["axes", "nan", "nadro side missing"])
def test_a_garbled_group_input_fails(garble):
    comps = group_cases("hd", "a21oi_2", MANY)
    bad = [c for c in comps if c.arc == MANY[1][0]]
    if garble == "axes":
        bad[0].axes_match = False
    elif garble == "nan":
        bad[0].nadro = bad[0].nadro.copy()
        bad[0].nadro[2, 3] = float("nan")
    else:
        bad[0].nadro = None
    d = agreement.decide(comps)
    g = groups_of(d, "a21oi_2")
    assert not g[MANY[1][0]].ok and all(g[l].ok for l, _, _ in MANY if l != MANY[1][0])
    assert d.left_out == {("hd", CORNER, "a21oi_2")}


def test_a_garbled_raw_results_file_fails_naming_it():
    from nadro.errors import NadroError
    raw = {"kit": "hd", "corner": CORNER, "supply": 1.8,
           "cells": {"sky130_fd_sc_hd__nand3_4": [{"pin": "Y", "related_pin": "A",
                                                   "timing_type": "combinational",
                                                   "tables": {}}]}}
    with pytest.raises(NadroError, match="garbled.json: cell sky130_fd_sc_hd__nand3_4: an arc "
                                         "without 'timing_sense'"):
        agreement.compare_raw(raw, "garbled.json")


@pytest.mark.parametrize("order", [0, 1])
def test_the_report_sorts_groups_worst_first(order):
    groups = [("A1->Y combinational negative_unate", "combinational", 0.05),
              ("B1->Y combinational negative_unate", "combinational", -0.30),
              ("A2->Y combinational negative_unate", "combinational", 0.12)]
    groups = groups if order == 0 else groups[::-1]
    d = agreement.decide(group_cases("hd", "a21oi_2", groups))
    text = agreement.report(d.verdicts, group_cases("hd", "a21oi_2", groups), d.kit_verdicts,
                            d.group_verdicts)
    lines = [l for l in text.splitlines() if "a21oi_2   " in l and "->Y" in l]
    assert [l.split()[3] for l in lines] == ["B1->Y", "A2->Y", "A1->Y"], lines
    assert "30.00 %" in lines[0] and "5.00 %" in lines[-1]
    assert [g.group.split()[0] for g in agreement.worst_first(d.group_verdicts)] == [
        "B1->Y", "A2->Y", "A1->Y"]
    assert "per-group median |error|, arc class combinational, kit hd: 3 groups" in text


def test_group_misses_are_recorded(tmp_path):
    import json
    disable = "TE->Z three_state_disable_rise negative_unate when (A)"
    d = agreement.decide(group_cases("hdll", "sky130_fd_sc_hdll__einvp_1", [
        ("A->Z combinational negative_unate when (TE)", "combinational", 0.10),
        (disable, "three_state_disable", 0.75)]))
    (path,) = agreement.record_misses(d, tmp_path)
    (row,) = json.loads(path.read_text())["misses"]
    assert row["item"] == f"hdll einvp_1 {CORNER} timing group {disable} kit agreement"
    from nadro import unmet
    assert (f"miss (kit_agreement_hdll_{CORNER})", row["item"]) in [
        (r.kind, r.item) for r in unmet.measured_rows(tmp_path)]
