"""The list of unmet figures (specification, section 10).

Two parts: what the specification asks for that is not built yet (the registry below, kept by
hand in step with the code: each row says why), and every measured miss that a run recorded
under ``build/results/*.json``.  The list is empty only when both parts are.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import limits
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
    ("nadro correlate as typed after nadro droop (local supplies from what droop left beside "
     "its SDF)", "section 2: not built: --drops and -o are still required"),
    ("interrupted char or cap: its ngspice runs stopped; run again, unchanged finished runs "
     "reused and counted", "section 2: not built: every run is made anew"),
    ("written files take the user's umask",
     "section 2: not built: files are written through a temporary file created 0600"),
    ("droop steps from the libraries in --libs, a gap in the steps an error, instances above "
     "the highest step counted in the report",
     "section 7: not built: the steps are made from the kit's nom_voltage and --step"),
    ("a correlate run without SPEF says in its report that wire parasitics are left out",
     "section 8: not built: the report does not say it"),
]

BENCH = REPO / "bench" / "report.json"


def _shown(path: Path) -> str:
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def _number(data: dict, *keys: str) -> float:
    """A finite number at ``data[k0][k1]...``; KeyError, TypeError or ValueError otherwise."""
    value = data
    for k in keys:
        value = value[k]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{'.'.join(keys)} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"{'.'.join(keys)} is {value!r}")
    return float(value)


def _positive(data: dict, *keys: str) -> float:
    value = _number(data, *keys)
    if value <= 0:
        raise ValueError(f"{'.'.join(keys)} is {value!r}, not above zero")
    return value


def bench_rows(path: Path | None = None) -> list[Row]:
    """Section 12: each performance figure of the benchmark report judged against its limit in
    :mod:`nadro.limits`, or why it is not judged.

    A report that is missing, not JSON, or whose parse figures (the best wall times, the peak
    memory over the runs) or char section (overhead, efficiency, delay-table entries and their
    transients) cannot be read gives an ``unreadable`` row (``nadro unmet`` then exits 1: a check
    that cannot be read is never a pass).  A report made with ``--skip-char`` (no char section)
    gives a ``performance`` row that says the char figures were not measured."""
    path = Path(path) if path else BENCH
    where = _shown(path)
    if not path.is_file():
        return [Row("unreadable", "section 12 benchmarks",
                    f"no benchmark report at {where}: a missing report cannot be read (run make bench)")]
    try:
        data = json.loads(path.read_text())
        if not isinstance(data, dict):
            raise TypeError(f"the report is a {type(data).__name__}, not an object")
        nadro_wall = _positive(data, "parse", "best", "nadro", "wall")
        sta_wall = _positive(data, "parse", "best", "OpenSTA read_liberty", "wall")
        # Peak memory: the greatest over the repeats (parse.peak_kib, written by nadro.bench),
        # never the best-wall run's own (a report without it cannot be judged: unreadable).
        rss_gib = _positive(data, "parse", "peak_kib", "nadro") / 1024 / 1024
        char = data.get("char")
        if char is not None:
            overhead = _positive(data, "char", "overhead")
            efficiency = _positive(data, "char", "efficiency")
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as e:
        return [Row("unreadable", "section 12 benchmarks", f"unreadable {where}: {type(e).__name__}: {e}")]
    rows: list[Row] = []
    ratio = nadro_wall / sta_wall
    if ratio > limits.PARSE_WALL_RATIO:
        rows.append(Row("performance",
                        f"parse the hd tt library: at most {limits.PARSE_WALL_RATIO:g}x OpenSTA read_liberty",
                        f"measured {ratio:.4f}x ({nadro_wall:.2f} s against {sta_wall:.2f} s, {where})"))
    if rss_gib > limits.PARSE_PEAK_GIB:
        rows.append(Row("performance", f"parse peak memory at most {limits.PARSE_PEAK_GIB:g} GiB",
                        f"measured {rss_gib:.4f} GiB ({where})"))
    if char is None:
        rows.append(Row("performance",
                        "characterisation overhead, parallel efficiency, transients per delay-table entry",
                        f"not measured: {where} has no char section (made with --skip-char)"))
    else:
        if overhead > limits.CHAR_OVERHEAD:
            rows.append(Row("performance", f"characterisation overhead at most {limits.CHAR_OVERHEAD:g}x",
                            f"measured {overhead:.4f}x ({where})"))
        if efficiency < limits.PARALLEL_EFFICIENCY:
            rows.append(Row("performance",
                            f"parallel efficiency at least {limits.PARALLEL_EFFICIENCY * 100:g} %",
                            f"measured {efficiency * 100:.2f} % ({where})"))
        rows += _per_entry_rows(char, where)
    missing = [c for c in SPEC_CELLS if not any(b[0] == c for b in BUILT_CELLS)]
    if missing:
        rows.append(Row("performance",
                        f"whole cell list, both kits, tt, six steps in at most "
                        f"{limits.WHOLE_LIST_MINUTES:g} min on {limits.WHOLE_LIST_CORES} cores",
                        f"not measurable: {len(missing)} of the {len(SPEC_CELLS)} cells are not "
                        f"built yet ({', '.join(missing)})"))
    else:
        rows.append(Row("performance",
                        f"whole cell list, both kits, tt, six steps in at most "
                        f"{limits.WHOLE_LIST_MINUTES:g} min on {limits.WHOLE_LIST_CORES} cores",
                        "not measured: every cell is built but make bench does not yet run the "
                        "whole list"))
    return rows


PER_ENTRY_ITEM = f"transients per delay-table entry at most {limits.TRANSIENTS_PER_ENTRY:g} on average"


def _per_entry_rows(char: dict, where: str) -> list[Row]:
    """Transients per delay-table entry from the char section's counts (nadro.char.bench records
    ``delay_transients`` and ``delay_table_entries``); a count missing is unreadable."""
    try:
        entries = _positive(char, "delay_table_entries")
        transients = _positive(char, "delay_transients")
    except (KeyError, TypeError, ValueError) as e:
        return [Row("unreadable", PER_ENTRY_ITEM, f"unreadable {where}: {type(e).__name__}: {e}")]
    per = transients / entries
    if per > limits.TRANSIENTS_PER_ENTRY:
        return [Row("performance", PER_ENTRY_ITEM,
                    f"measured {per:.4f} ({transients:.0f} transients for {entries:.0f} "
                    f"delay-table entries, {where})")]
    return []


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


def all_rows(results: Path | None = None, bench: Path | None = None) -> list[Row]:
    return static_rows() + bench_rows(bench) + measured_rows(results)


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
    """Print the list; exit 1 when a results or benchmark file is missing or could not be read (a
    check that cannot be read is never taken as met)."""
    results = Path(args.results) if getattr(args, "results", None) else None
    bench = Path(args.bench) if getattr(args, "bench", None) else None
    rows = all_rows(results, bench)
    print(format_rows(rows), end="")
    return 1 if any(r.kind == "unreadable" for r in rows) else 0
