"""The list of unmet figures (specification, section 10).

Two parts: what the specification asks for that is not built yet (the registry below, kept by
hand in step with the code: each row says why), and every measured miss that a run recorded
under ``build/results/*.json``.  The list is empty only when both parts are.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .fileio import atomic_write_text

REPO = Path(__file__).resolve().parents[1]
RESULTS = REPO / "build" / "results"

SPEC_CELLS = ["a21oi_2", "mux2i_1", "xor2_1", "o22ai_1", "nand3_4", "buf_8", "einvp_1", "sdfrtp_1"]
SPEC_KITS = ["hd", "hdll"]
SPEC_CORNERS = ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"]

# What is built: (cell, kit, corner) triples characterised end to end.
BUILT_CELLS = {("nand3_4", "hd", "tt_025C_1v80"), ("nand3_4", "hdll", "tt_025C_1v80")}

# Arc classes of section 4 and whether they are built.
ARC_CLASSES = {
    "combinational (positive_unate, negative_unate)": "built for nand3_4 only (negative_unate)",
    "combinational non-unate split by when": None,
    "three-state (three_state_enable, three_state_disable)": None,
    "clock-to-output (rising_edge)": None,
    "asynchronous (clear)": None,
    "constraint (setup_rising, hold_rising, recovery_rising, removal_rising)": None,
    "pulse width (min_pulse_width)": None,
}

# Section 13, planned features.
FEATURES = [
    "layout-extracted cells (Magic, hd .mag and hdll GDS) with kit agreement at most 5 %",
    "nadro drops: analyze_power_grid voltage files to drops.csv",
    "iterated droop until no local supply moves by more than 1 mV",
    "gate-level simulation of the droop SDF in Icarus Verilog",
    "ECO script to supply-suffixed cells, multi-library STA agreeing with SDF-annotated STA",
    "synthesis on written libraries (Yosys abc and dfflibmap)",
    "distributed characterisation on Dask distributed",
]

# Rows for other parts not built yet: (item, reason).  Edited as parts land.
NOT_BUILT: list[tuple[str, str]] = [
    ("three_state_disable resistive load in the written library's report",
     "section 6: no three-state cell is built yet"),
]

BENCH = REPO / "bench" / "report.json"


def bench_rows(path: Path | None = None) -> list[Row]:
    """Section 12: each performance figure from the committed benchmark report, or why not."""
    path = Path(path) if path else BENCH
    rows: list[Row] = []
    if not path.is_file():
        return [Row("performance", "section 12 benchmarks",
                    f"no benchmark report at {path.relative_to(REPO) if path.is_relative_to(REPO) else path}: "
                    "run make bench")]
    try:
        data = json.loads(path.read_text())
        best = data["parse"]["best"]
        ratio = best["nadro"]["wall"] / best["OpenSTA read_liberty"]["wall"]
        rss = best["nadro"]["maxrss_kib"] / 1024 / 1024
    except (ValueError, KeyError, TypeError, ZeroDivisionError) as e:
        return [Row("unreadable", "section 12 benchmarks", f"unreadable {path.name}: {e}")]
    if ratio > 2.0:
        rows.append(Row("performance", "parse the hd tt library: at most 2x OpenSTA read_liberty",
                        f"measured {ratio:.1f}x ({best['nadro']['wall']:.2f} s against "
                        f"{best['OpenSTA read_liberty']['wall']:.2f} s, bench/report.txt)"))
    if rss > 1.0:
        rows.append(Row("performance", "parse peak memory at most 1 GiB", f"measured {rss:.2f} GiB"))
    char = data.get("char")
    if not char:
        rows.append(Row("performance", "characterisation overhead, parallel efficiency",
                        "not measured: bench/report.json has no char section"))
    else:
        if char.get("overhead") is None or char["overhead"] > 1.1:
            rows.append(Row("performance", "characterisation overhead at most 1.1x",
                            f"measured {char.get('overhead')}"))
        if char.get("efficiency") is None or char["efficiency"] < 0.9:
            rows.append(Row("performance", "parallel efficiency at least 90 %",
                            f"measured {char.get('efficiency')}"))
    rows.append(Row("performance", "whole cell list, both kits, tt, six steps in 10 min on 8 cores",
                    "not measurable: seven of the eight cells are not built yet"))
    return rows


@dataclass
class Row:
    kind: str
    item: str
    reason: str


def static_rows() -> list[Row]:
    rows: list[Row] = []
    for corner in SPEC_CORNERS:
        for kit in SPEC_KITS:
            for cell in SPEC_CELLS:
                if (cell, kit, corner) not in BUILT_CELLS:
                    rows.append(Row("cell", f"{kit} {cell} {corner}", "not characterised yet"))
    for corner in SPEC_CORNERS[1:]:
        rows.append(Row("corner", corner, "not built yet (both kits), nor its RC pair for chain5"))
    for arc, state in ARC_CLASSES.items():
        if state is None:
            rows.append(Row("arc class", arc, "not built yet"))
        elif state.startswith("built for"):
            rows.append(Row("arc class", arc, state + "; the other cells are not built yet"))
    for feature in FEATURES:
        rows.append(Row("feature", feature, "section 13: not built yet"))
    for item, reason in NOT_BUILT:
        rows.append(Row("part", item, reason))
    return rows


def record(name: str, rows: list[dict], results: Path | None = None) -> Path:
    """Write the measured misses of one check (``[{"item": ..., "reason": ...}, ...]``; an empty
    list records that the check ran and missed nothing)."""
    folder = Path(results) if results else RESULTS
    return atomic_write_text(folder / f"{name}.json",
                             json.dumps({"check": name, "misses": rows}, indent=1))


def measured_rows(results: Path | None = None) -> list[Row]:
    folder = Path(results) if results else RESULTS
    if not folder.is_dir() or not any(folder.glob("*.json")):
        shown = folder.relative_to(REPO) if folder.is_relative_to(REPO) else folder
        return [Row("measurement", "all measured checks",
                    f"no results under {shown}: the checks have not run in this checkout")]
    rows: list[Row] = []
    for path in sorted(folder.glob("*.json")):
        try:
            data = json.loads(path.read_text())
            misses = data["misses"]
            for m in misses:
                rows.append(Row(f"miss ({data['check']})", m["item"], m["reason"]))
        except (ValueError, KeyError, TypeError) as e:
            rows.append(Row("unreadable", path.name, f"unreadable results file: {e}"))
    return rows


def all_rows(results: Path | None = None) -> list[Row]:
    return static_rows() + bench_rows() + measured_rows(results)


def format_rows(rows: list[Row]) -> str:
    if not rows:
        return "nadro unmet: the list is empty\n"
    w1 = max(len(r.kind) for r in rows)
    w2 = max(len(r.item) for r in rows)
    lines = [f"nadro unmet: {len(rows)} rows", f"{'kind':<{w1}}  {'item':<{w2}}  reason",
             f"{'-' * w1}  {'-' * w2}  {'-' * 6}"]
    lines += [f"{r.kind:<{w1}}  {r.item:<{w2}}  {r.reason}" for r in rows]
    return "\n".join(lines) + "\n"


def unmet_command(args) -> int:
    """Print the list; exit 1 when a results or benchmark file could not be read (a check that
    cannot be read is never taken as met)."""
    results = Path(args.results) if getattr(args, "results", None) else None
    rows = all_rows(results)
    print(format_rows(rows), end="")
    return 1 if any(r.kind == "unreadable" for r in rows) else 0
