"""The kit-agreement gate of the specification, section 9 (nadro.char.agreement.judge).

The cases are made-up tables whose errors are set exactly: nadro = kit * (1 + e)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from nadro.char import agreement
from nadro.char.agreement import Comparison, judge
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


def test_limit_is_the_specification_value():
    assert KIT_MEDIAN_REL == 0.25


def test_median_just_past_the_limit_fails():
    (v,) = judge(cell_cases("hd", "nand3_4", [0.2501, -0.2502]))
    assert not v.ok
    assert v.median_abs == pytest.approx(0.25015, abs=1e-9)
    assert v.entries == 196


def test_median_just_under_the_limit_passes():
    (v,) = judge(cell_cases("hd", "nand3_4", [0.2499, -0.2498]))
    assert v.ok
    assert v.median_abs == pytest.approx(0.24985, abs=1e-9)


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
    assert "40.00 % > 25 %" in row["reason"]


@pytest.mark.parametrize("e,ok", [(0.2501, False), (0.2499, True), (-0.2501, False), (-0.2499, True)])
def test_each_side_of_the_limit(e, ok):
    # Every entry at the same signed error: the median |error| is |e|, on either side of 25 %.
    (v,) = judge(cell_cases("hdll", "nand3_4", [e]))
    assert v.ok is ok and v.median_abs == pytest.approx(abs(e), abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_one_cell_fails_while_another_passes_in_one_kit(order):
    cells = [cell_cases("hd", "nand3_4", [0.12]), cell_cases("hd", "buf_8", [0.31])]
    verdicts = {v.cell: v for v in judge(cells[order] + cells[1 - order])}
    assert verdicts["nand3_4"].ok and not verdicts["buf_8"].ok
