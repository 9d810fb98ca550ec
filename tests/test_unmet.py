"""nadro unmet: every item of the specification not built yet, and every recorded miss."""
from __future__ import annotations

import json
import subprocess
import sys

from nadro import unmet
from nadro.specdoc import plain, tables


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
    p.write_text(json.dumps({"parse": {"best": best}, "char": {"overhead": 1.05, "efficiency": 0.95}}))
    rows = unmet.bench_rows(p)
    assert any("8.0x" in r.reason for r in rows)
    assert not any("overhead" in r.item for r in rows)
    best["nadro"]["wall"] = 0.9
    p.write_text(json.dumps({"parse": {"best": best}, "char": {"overhead": 1.2, "efficiency": 0.85}}))
    rows = unmet.bench_rows(p)
    assert not any("2x OpenSTA" in r.item for r in rows)
    assert any("overhead" in r.item for r in rows) and any("efficiency" in r.item for r in rows)
