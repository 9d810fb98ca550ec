"""nadro unmet: every item of the specification not built yet, and every recorded miss."""
from __future__ import annotations

import json
import subprocess
import sys

import pytest

from nadro import limits, unmet
from nadro.specdoc import plain, tables

from conftest import REPO


def _items(rows):
    return [f"{r.kind} | {r.item} | {r.reason}" for r in rows]


def test_every_spec_cell_kit_corner_not_built_is_listed():
    text = "\n".join(_items(unmet.static_rows()))
    for corner in unmet.SPEC_CORNERS:
        for kit in unmet.SPEC_KITS:
            for cell in unmet.SPEC_CELLS:
                listed = f"cell | {kit} {cell} {corner} |" in text
                assert listed == ((cell, kit, corner) not in unmet.BUILT_CELLS), (kit, cell, corner)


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


def test_every_arc_class_of_section4_is_accounted():
    classes = [plain(r["arc class"]) for r in tables(section=4)[0]]
    keys = " ".join(unmet.ARC_CLASSES).lower()
    for c in classes:
        assert c.split()[0].lower() in keys, c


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


def test_whole_list_is_not_measurable_while_cells_are_not_built(tmp_path, monkeypatch):
    (row,) = [r for r in rows_of(tmp_path, report()) if r.item.startswith("whole cell list")]
    assert "at most 10 min on 8 cores" in row.item
    assert row.reason.startswith("not measurable: 7 of the 8 cells are not built yet")
    monkeypatch.setattr(unmet, "BUILT_CELLS", {(c, k, "tt_025C_1v80") for c in unmet.SPEC_CELLS
                                               for k in unmet.SPEC_KITS})
    (row,) = [r for r in rows_of(tmp_path, report()) if r.item.startswith("whole cell list")]
    assert row.kind == "performance" and row.reason.startswith("not measured")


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


def _unmet(tmp_path, bench):
    # A results folder with one readable results file, so that only the report decides.
    results = tmp_path / "results"
    unmet.record("scale", [], results)
    return subprocess.run([sys.executable, "-m", "nadro.cli", "unmet", "--results", str(results),
                           "--bench", str(bench)], capture_output=True, text=True, cwd=tmp_path)


@pytest.mark.parametrize("case", ["missing", "not JSON", "no parse section", "OpenSTA wall zero"])
def test_unmet_exits_non_zero_on_a_missing_or_garbled_report(tmp_path, case):
    bench = tmp_path / "report.json"
    if case != "missing":
        bench.write_text(GARBLED[case])
    r = _unmet(tmp_path, bench)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "unreadable" in r.stdout and "section 12 benchmarks" in r.stdout


def test_unmet_exits_zero_on_a_readable_report(tmp_path):
    bench = tmp_path / "report.json"
    bench.write_text(json.dumps(report(ratio=3.0)))
    r = _unmet(tmp_path, bench)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "unreadable" not in r.stdout and "3.0000x" in r.stdout


def test_unmet_reads_the_repository_report_by_default(tmp_path):
    assert unmet.BENCH == REPO / "bench" / "report.json"
