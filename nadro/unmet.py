"""The list of unmet figures (specification, section 10).

Three parts: what the specification asks for that nadro cannot build yet (the registry below,
kept in step with the code: each row says why); what the main job's ``nadro char`` built, read
from what it wrote (``build/vdd/raw/char_run.json`` and the libraries ``build/vdd/*.lib``) and
compared with what the code declares it can build (:data:`DECLARED`); and every measured miss
that a run recorded: the gates of the tests under ``build/results/*.json`` and ``nadro char``'s
kit-agreement verdicts under its own output folder (``build/vdd/results/*.json``; ``nadro unmet
--results DIR`` reads another run's).  The list is empty only when all are.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import limits
from .fileio import atomic_write_text

REPO = Path(__file__).resolve().parents[1]
RESULTS = REPO / "build" / "results"
CHAR_OUTPUT = REPO / "build" / "vdd"          # the main job's nadro char output (make char)

SPEC_CELLS = ["a21oi_2", "mux2i_1", "xor2_1", "o22ai_1", "nand3_4", "buf_8", "einvp_1", "sdfrtp_1"]
SPEC_KITS = ["hd", "hdll"]
SPEC_CORNERS = ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"]
TT = SPEC_CORNERS[0]

# Section 4: each arc class (named as nadro.char.arcs.ARC_CLASSES names it), the specification's
# timing types of it and the cells of the list that have it.
SPEC_ARC_CLASSES: dict[str, tuple[str, tuple[str, ...]]] = {
    "combinational": ("combinational (positive_unate, negative_unate, non-unate split by when)",
                      tuple(c for c in SPEC_CELLS if c != "sdfrtp_1")),
    "three-state": ("three_state_enable, three_state_disable", ("einvp_1",)),
    "clock-to-output": ("rising_edge", ("sdfrtp_1",)),
    "asynchronous": ("clear", ("sdfrtp_1",)),
    "constraint": ("setup_rising, hold_rising, recovery_rising, removal_rising", ("sdfrtp_1",)),
    "pulse width": ("min_pulse_width", ("sdfrtp_1",)),
}

# What the code can build: (kit, corner, cell, arc class), kept in step with nadro.char.  What
# the main job built is read from what nadro char wrote (read_char_output) and compared with this
# set (compare_built): a cell declared here but not characterised there, characterised there but
# not declared here, or written with other arc classes is a ``disagreement`` row, and nadro unmet
# exits 1.  sdfrtp_1 and the ss and ff corners are not built.
DECLARED_CELL_CLASSES: dict[str, tuple[str, ...]] = {
    "a21oi_2": ("combinational",),
    "mux2i_1": ("combinational",),
    "xor2_1": ("combinational",),
    "o22ai_1": ("combinational",),
    "nand3_4": ("combinational",),
    "buf_8": ("combinational",),
    "einvp_1": ("combinational", "three-state"),
}
DECLARED: frozenset[tuple[str, str, str, str]] = frozenset(
    (kit, TT, cell, cls) for kit in SPEC_KITS for cell, classes in DECLARED_CELL_CLASSES.items()
    for cls in classes)

# The field of char_run.json that records the three_state_disable resistor (section 6: its value
# is part of the written library's report), in Ohm.
RESISTOR_KEY = "three_state_disable_resistor_ohm"
RESISTOR_ITEM = "three_state_disable resistive load in the written library's report"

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

# Section 14, the registered design reg8: one row per part, each until built.
REG8_PARTS = [
    "reg8 design: the structural Verilog of section 14 (two 8-bit sdfrtp_1 registers on one "
    "scan chain, the logic cones of xor2_1, a21oi_2, o22ai_1, nand3_4 and mux2i_1, the buf_8 "
    "select, the einvp_1 output drivers) and its SDC",
    "reg8 flow: layout, corners and RC pairs as for chain5 (section 11)",
    "reg8 drops: the drops of its instances",
    "reg8 correlation through flip-flops: drooped register-to-register paths against ngspice",
    "reg8 hdll twin: every cell swapped for its hdll twin, timed without layout (no SPEF)",
]

# Section 15, the droop report: one row per row of its table (the command as the table names it).
REPORT_PARTS = [
    "nadro report --libs build/vdd/ -o report/",
    "nadro report --libs build/vdd/ --kfactors -o report/",
    "nadro correlate (section 8): each path at the highest step, supplies.png, paths.png",
    "nadro correlate ... --kfactors LIB",
]

# Rows for other parts not built yet: (item, reason).  Edited as parts land.
NOT_BUILT: list[tuple[str, str]] = [
    # empty since issue 7 built the last of sections 2, 7 and 8's parts (correlate as typed,
    # interrupt and resume, the umask, the steps read from --libs, the no-SPEF sentence)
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
    gives a ``performance`` row that says the char figures were not measured.  The whole-list
    figure is judged by :func:`whole_list_rows`."""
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
    rows += whole_list_rows(data, where)
    return rows


def whole_list_item() -> str:
    return (f"whole cell list, both kits, tt, six steps in at most {limits.WHOLE_LIST_MINUTES:g} "
            f"min on {limits.WHOLE_LIST_CORES} cores")


def _names(data: dict, key: str) -> list[str]:
    value = data[key]
    if not isinstance(value, list) or not value or not all(isinstance(x, str) and x for x in value):
        raise TypeError(f"{key} is {value!r}, not a list of names")
    return value


def whole_list_rows(data: dict, where: str) -> list[Row]:
    """Section 12, the whole cell list in both kits at tt and its six steps, from the report's
    ``whole_list`` section (written by :func:`nadro.char.bench.bench_whole_list`: the wall time
    of one ``nadro char`` run of the main job's cell list on the machine's cores).

    Judged against the limit only when the run held every cell of the list, both kits, tt and
    six steps, on :data:`nadro.limits.WHOLE_LIST_CORES` cores (the wall time is never rescaled
    to another core count); otherwise the row says what was measured and why it is not judged.
    A section that cannot be read is ``unreadable``; no section (a report made with
    ``--skip-char``) says not measured."""
    item = whole_list_item()
    not_built = [c for c in SPEC_CELLS
                 if any((k, TT, c) not in declared_cells() for k in SPEC_KITS)]
    whole = data.get("whole_list")
    if whole is None:
        why = (f"not measured: {where} has no whole_list section (made with --skip-char, or "
               f"before make bench ran the whole list)")
        if not_built:
            why += f"; {_listed(not_built)} {'is' if len(not_built) == 1 else 'are'} not built"
        return [Row("performance", item, why)]
    try:
        if not isinstance(whole, dict):
            raise TypeError(f"whole_list is a {type(whole).__name__}, not an object")
        if "error" in whole:
            return [Row("performance", item, f"not measured: the nadro char run of make bench "
                                              f"failed: {whole['error']} ({where})")]
        wall = _positive(whole, "wall_seconds")
        cores = _positive(whole, "cores")
        if cores != int(cores):
            raise ValueError(f"cores is {cores!r}, not a whole number")
        cells = _names(whole, "cells")
        kits = _names(whole, "kits")
        corner = whole["corner"]
        if not isinstance(corner, str):
            raise TypeError(f"corner is {corner!r}, not a name")
        supplies = whole["supplies"]
        if not isinstance(supplies, dict) or set(supplies) != set(kits):
            raise TypeError(f"supplies is {supplies!r}, not a list per kit")
        counts = set()
        for k in kits:
            vs = supplies[k]
            if not isinstance(vs, list) or not vs or any(
                    isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                    or v <= 0 for v in vs):
                raise TypeError(f"supplies.{k} is {vs!r}, not a list of supplies")
            counts.add(len(vs))
    except (KeyError, TypeError, ValueError) as e:
        return [Row("unreadable", item, f"unreadable {where}: whole_list: {type(e).__name__}: {e}")]
    steps = "/".join(str(n) for n in sorted(counts))
    measured = (f"{len(cells)} cells ({', '.join(cells)}), kits {', '.join(kits)}, {corner}, "
                f"{steps} steps: {wall:.1f} s wall ({wall / 60:.2f} min) on {int(cores)} cores "
                f"({where})")
    absent = [c for c in SPEC_CELLS if c not in cells]
    if absent:
        why = []
        gone = [c for c in absent if c in not_built]
        if gone:
            why.append(f"{_listed(gone)} {'is' if len(gone) == 1 else 'are'} not built")
        left = [c for c in absent if c not in not_built]
        if left:
            why.append(f"{_listed(left)} not in the measured run")
        return [Row("performance", item, f"not measurable for the whole list: {'; '.join(why)}; "
                                          f"measured without {'it' if len(absent) == 1 else 'them'}: "
                                          f"{measured}")]
    if sorted(kits) != sorted(SPEC_KITS) or corner != TT or counts != {6}:
        return [Row("performance", item, f"not judged: the measured run is not both kits at "
                                          f"{TT} with six steps: {measured}")]
    if int(cores) != limits.WHOLE_LIST_CORES:
        return [Row("performance", item, f"not judged: measured on {int(cores)} cores, the limit "
                                          f"is for {limits.WHOLE_LIST_CORES}: {measured}")]
    if wall > limits.WHOLE_LIST_MINUTES * 60:
        return [Row("performance", item, f"measured {wall / 60:.2f} min: {measured}")]
    return []


def _listed(names: list[str]) -> str:
    return ", ".join(names)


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


# --- what nadro char built (section 10: every cell, kit, arc type and corner not built) -------

class Unreadable(Exception):
    """What nadro char wrote cannot be read; the message says what and where."""


@dataclass
class CharOutput:
    """What one ``nadro char`` run wrote, read back by :func:`read_char_output`."""
    folder: Path
    corner: str
    kits: list[str]
    cells: dict[str, list[str]]                       # kit -> base names characterised
    verdicts: dict[tuple[str, str, str], dict]         # (kit, corner, cell) -> kit agreement
    libraries: dict[str, list[str]]                    # kit -> names of its supply libraries
    written: dict[tuple[str, str, str], dict[str, set[str]]]  # (kit, corner, cell) -> {library: arc classes}
    resistor_ohm: float | None
    # (kit, corner, cell) -> {timing group label: (written, timing_type)}: written True, or
    # False when left out; from the per-timing-group kit agreement of the run record
    groups: dict[tuple[str, str, str], dict[str, tuple[bool, str]]] = field(default_factory=dict)
    # (kit, corner, cell) -> {library: timing group labels written}
    written_groups: dict[tuple[str, str, str], dict[str, set[str]]] = field(default_factory=dict)

    @property
    def characterised(self) -> set[tuple[str, str, str]]:
        return {(k, self.corner, c) for k in self.kits for c in self.cells[k]}

    def run_json(self) -> str:
        return _shown(self.folder / "raw" / "char_run.json")

    def describe(self) -> str:
        cells = sorted({c for k in self.kits for c in self.cells[k]})
        return f"kits {', '.join(self.kits)}, cells {', '.join(cells)} at {self.corner}"


def _list_of_str(data: dict, key: str) -> list[str]:
    if key not in data:
        raise Unreadable(f"no {key}")
    value = data[key]
    if not isinstance(value, list) or not value or not all(isinstance(x, str) and x for x in value):
        raise Unreadable(f"{key} is {value!r}, not a list of names")
    return value


def read_char_output(folder: Path | None = None) -> CharOutput:
    """Read what ``nadro char`` wrote to ``folder`` (default ``build/vdd``): the kits, cells,
    corner, supplies and per-cell kit-agreement verdicts of ``raw/char_run.json``, and the cells
    and arc classes (timing_type through :data:`nadro.char.arcs.ARC_CLASSES`) of each written
    library of those kits and supplies.  Raises :class:`Unreadable` when any of it cannot be
    read: a missing or garbled run record, or a library that does not parse."""
    from .errors import NadroError
    from .kits import check_corner, get_kit
    from .supply import library_name

    folder = Path(folder) if folder else CHAR_OUTPUT
    path = folder / "raw" / "char_run.json"
    where = _shown(path)
    if not path.is_file():
        raise Unreadable(f"no {where}: what nadro char built cannot be read (run make char)")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as e:
        raise Unreadable(f"unreadable {where}: {type(e).__name__}: {e}") from None
    try:
        if not isinstance(data, dict):
            raise Unreadable(f"the run record is a {type(data).__name__}, not an object")
        kit_names = _list_of_str(data, "kits")
        kits = {}
        for name in kit_names:
            try:
                kits[name] = get_kit(name)
            except NadroError as e:
                raise Unreadable(str(e)) from None
        corner = data.get("corner")
        try:
            check_corner(corner if isinstance(corner, str) else repr(corner))
        except NadroError as e:
            raise Unreadable(f"corner: {e}") from None
        listed = _list_of_str(data, "cells")
        cells = {n: [c[len(k.library) + 2:] if c.startswith(k.library + "__") else c for c in listed]
                 for n, k in kits.items()}
        supplies = data.get("supplies")
        if not isinstance(supplies, dict):
            raise Unreadable(f"supplies is {supplies!r}, not a list per kit")
        libraries: dict[str, list[str]] = {}
        for n, k in kits.items():
            vs = supplies.get(n)
            if (not isinstance(vs, list) or not vs or any(
                    isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                    or v <= 0 for v in vs)):
                raise Unreadable(f"supplies of kit {n} is {vs!r}, not a list of supplies")
            libraries[n] = [library_name(k.library, corner, v) for v in vs]
        if "kit_agreement" not in data:
            raise Unreadable("no kit_agreement: the run did not judge the kit agreement (the "
                             "corner's own voltage was not among its supplies)")
        verdicts: dict[tuple[str, str, str], dict] = {}
        if not isinstance(data["kit_agreement"], list):
            raise Unreadable(f"kit_agreement is {data['kit_agreement']!r}, not a list")
        for v in data["kit_agreement"]:
            if (not isinstance(v, dict) or v.get("kit") not in kits or v.get("corner") != corner
                    or not isinstance(v.get("cell"), str) or not isinstance(v.get("ok"), bool)
                    or isinstance(v.get("median_abs"), bool)
                    or not isinstance(v.get("median_abs"), (int, float))):
                raise Unreadable(f"kit_agreement entry {v!r} is not a verdict of this run's kits "
                                 f"at {corner}")
            try:
                base = kits[v["kit"]].base(v["cell"])
            except NadroError as e:
                raise Unreadable(f"kit_agreement: {e}") from None
            verdicts[(v["kit"], corner, base)] = v
        groups: dict[tuple[str, str, str], dict[str, tuple[bool, str]]] = {}
        if not isinstance(data.get("kit_agreement_groups"), list):
            raise Unreadable(f"kit_agreement_groups is {data.get('kit_agreement_groups')!r}, not "
                             "a list: the run did not judge the kit agreement per timing group")
        for g in data["kit_agreement_groups"]:
            if (not isinstance(g, dict) or g.get("kit") not in kits or g.get("corner") != corner
                    or not isinstance(g.get("cell"), str) or not isinstance(g.get("group"), str)
                    or not isinstance(g.get("written"), bool)
                    or not isinstance(g.get("timing_type"), str)):
                raise Unreadable(f"kit_agreement_groups entry {g!r} is not a group verdict of "
                                 f"this run's kits at {corner}")
            try:
                base = kits[g["kit"]].base(g["cell"])
            except NadroError as e:
                raise Unreadable(f"kit_agreement_groups: {e}") from None
            groups.setdefault((g["kit"], corner, base), {})[g["group"]] = (g["written"],
                                                                           g["timing_type"])
        resistor = data.get(RESISTOR_KEY)
        if resistor is not None and (isinstance(resistor, bool) or not isinstance(
                resistor, (int, float)) or not math.isfinite(resistor) or resistor <= 0):
            raise Unreadable(f"{RESISTOR_KEY} is {resistor!r}, not a resistance")
    except Unreadable as e:
        raise Unreadable(f"unreadable {where}: {e}") from None
    written, written_groups = _read_libraries(folder, kits, corner, libraries)
    return CharOutput(folder, corner, kit_names, cells, verdicts, libraries, written,
                      float(resistor) if resistor is not None else None, groups, written_groups)


def _read_libraries(folder: Path, kits: dict, corner: str, libraries: dict[str, list[str]]):
    """(kit, corner, cell) -> {library: arc classes}, and -> {library: timing group labels}."""
    from .char.arcs import ARC_CLASSES, GroupId
    from .errors import NadroError
    from .liberty.parser import parse_file

    written: dict[tuple[str, str, str], dict[str, set[str]]] = {}
    labels: dict[tuple[str, str, str], dict[str, set[str]]] = {}
    for n, names in libraries.items():
        prefix = kits[n].library + "__"
        for name in names:
            lib_path = folder / f"{name}.lib"
            if not lib_path.is_file():
                continue          # a library none of whose cells is kept is not written
            try:
                lib = parse_file(lib_path)
            except (NadroError, OSError, UnicodeDecodeError, ValueError) as e:
                raise Unreadable(f"unreadable {_shown(lib_path)}: {type(e).__name__}: {e}") from None
            for cell in lib.cells():
                base = cell.name[len(prefix):] if cell.name.startswith(prefix) else cell.name
                classes = {ARC_CLASSES.get(t.attr("timing_type") or "combinational", "unknown")
                           for t in cell.walk() if t.type == "timing"}
                written.setdefault((n, corner, base), {})[name] = classes
                labels.setdefault((n, corner, base), {})[name] = {
                    GroupId.of_timing(p.name, t).label() for p in cell.groups("pin")
                    for t in p.groups("timing")}
    return written, labels


def declared_cells(declared: frozenset | None = None) -> set[tuple[str, str, str]]:
    """(kit, corner, cell) of every cell declared buildable."""
    return {(k, c, cell) for k, c, cell, _ in (DECLARED if declared is None else declared)}


@dataclass
class Built:
    """What the main job built: the declared set checked against what nadro char wrote."""
    cells: set[tuple[str, str, str]] = field(default_factory=set)       # (kit, corner, cell)
    classes: set[tuple[str, str, str, str]] = field(default_factory=set)  # (kit, corner, cell, class)
    left_out: dict[tuple[str, str, str], dict] = field(default_factory=dict)  # missed kit agreement
    disagreements: dict[tuple[str, str, str], Row] = field(default_factory=dict)
    unreadable: Row | None = None
    resistor_ohm: float | None = None
    run_json: str = ""


def compare_built(out: CharOutput, declared: frozenset | None = None) -> Built:
    """Compare the declared set with what nadro char wrote, cell by cell (kit, corner, cell):

    - built: declared, characterised, passed its kit agreement and written in every supply
      library of its kit with exactly its declared arc classes;
    - left out: declared, characterised, missed its kit agreement and written in none of them
      (the miss stands on the list through the recorded results: agreement.record_misses);
    - otherwise a ``disagreement`` row: declared but not characterised, characterised but not
      declared, written with other arc classes, written although it missed (or has no) kit
      agreement, absent from a library although it passed, or written but not characterised;
      and for a kept cell, a timing group written although it missed the kit agreement per
      timing group, or absent although it passed (a class whose every group was left out alone
      is not expected).  The arc classes counted built are those written."""
    from .char.arcs import ARC_CLASSES

    declared = DECLARED if declared is None else declared
    want: dict[tuple[str, str, str], set[str]] = {}
    for k, c, cell, cls in declared:
        want.setdefault((k, c, cell), set()).add(cls)
    built = Built(resistor_ohm=out.resistor_ohm, run_json=out.run_json())
    characterised = out.characterised
    for key in sorted(set(want) | characterised | set(out.written)):
        kit, corner, cell = key
        problems: list[str] = []
        libs = out.written.get(key, {})
        if key not in characterised:
            if key in want:
                problems.append(f"declared built (nadro.unmet.DECLARED) but not characterised by "
                                f"nadro char: {out.run_json()} holds {out.describe()}")
            if libs:
                problems.append(f"in the written libraries {', '.join(sorted(libs))} but not among "
                                f"the cells of {out.run_json()}")
        else:
            if key not in want:
                problems.append(f"characterised by nadro char ({out.run_json()}) but not declared "
                                f"built in nadro.unmet.DECLARED")
            v = out.verdicts.get(key)
            if v is None:
                problems.append(f"no kit-agreement verdict in {out.run_json()}")
            elif v["ok"]:
                missing = [n for n in out.libraries[kit] if n not in libs]
                if missing:
                    problems.append(f"passed its kit agreement but is absent from the written "
                                    f"libraries {', '.join(missing)}")
            elif libs:
                problems.append(f"missed its kit agreement but is written in {', '.join(sorted(libs))}")
            groups = out.groups.get(key, {})
            if not groups:
                problems.append(f"no kit agreement per timing group in {out.run_json()}")
            if v is not None and v["ok"]:
                # a kept cell: every group left out (section 9) absent, every other one there
                for lib_name, labels in sorted(out.written_groups.get(key, {}).items()):
                    left = sorted(g for g, (w, _) in groups.items() if not w and g in labels)
                    absent = sorted(g for g, (w, _) in groups.items() if w and g not in labels)
                    if left:
                        problems.append(f"{lib_name} holds timing group(s) {'; '.join(left)} "
                                        "that missed the kit agreement per timing group")
                    if absent:
                        problems.append(f"{lib_name} lacks timing group(s) {'; '.join(absent)} "
                                        "that passed the kit agreement per timing group")
            classes = set().union(*libs.values()) if libs else set()
            # a class whose every timing group was left out alone is not written
            gone = ({ARC_CLASSES.get(t, "unknown") for w, t in groups.values()}
                    - {ARC_CLASSES.get(t, "unknown") for w, t in groups.values() if w}
                    if v is not None and v["ok"] else set())
            if libs and key in want and classes != want[key] - gone:
                problems.append(f"written with arc classes {', '.join(sorted(classes))}; declared "
                                f"{', '.join(sorted(want[key]))}"
                                + (f" (less {', '.join(sorted(gone))}, whose every timing group "
                                   "was left out)" if gone else ""))
        if problems:
            built.disagreements[key] = Row("disagreement", f"{kit} {cell} {corner}",
                                           "; ".join(problems))
        elif out.verdicts[key]["ok"]:
            built.cells.add(key)
            written = set().union(*out.written.get(key, {}).values())
            built.classes |= {(kit, corner, cell, cls) for cls in want[key] & written}
        else:
            built.left_out[key] = out.verdicts[key]
    return built


def built_state(folder: Path | None = None, declared: frozenset | None = None) -> Built:
    """What the main job built (:func:`compare_built` on :func:`read_char_output` of ``folder``,
    default ``build/vdd``); nothing when that cannot be read, with an ``unreadable`` row."""
    try:
        return compare_built(read_char_output(folder), declared)
    except Unreadable as e:
        return Built(unreadable=Row("unreadable", "what nadro char built", str(e)))


def static_rows(built: Built | None = None, declared: frozenset | None = None) -> list[Row]:
    """The rows of what is not built: every cell, kit and corner of the list, arc class of
    section 4, feature of section 13 and other part; ``built`` is what the main job built
    (default: :func:`built_state` of ``build/vdd``)."""
    built = built_state(declared=declared) if built is None else built
    mine = declared_cells(declared)
    rows: list[Row] = []
    if built.unreadable is not None:
        rows.append(built.unreadable)
    for corner in SPEC_CORNERS:
        for kit in SPEC_KITS:
            for cell in SPEC_CELLS:
                key = (kit, corner, cell)
                if key in built.cells or key in built.left_out:
                    continue
                if key in built.disagreements:
                    rows.append(built.disagreements[key])
                elif built.unreadable is not None and key in mine:
                    rows.append(Row("cell", f"{kit} {cell} {corner}",
                                    "declared buildable, but what nadro char built could not be "
                                    "read (see the unreadable row)"))
                else:
                    rows.append(Row("cell", f"{kit} {cell} {corner}", "not characterised yet"))
    spec = {(k, c, cell) for c in SPEC_CORNERS for k in SPEC_KITS for cell in SPEC_CELLS}
    rows += [r for key, r in sorted(built.disagreements.items()) if key not in spec]
    for corner in SPEC_CORNERS[1:]:
        rows.append(Row("corner", corner, "not built yet (both kits), nor its RC pair for chain5"))
    for cls, (types, cells) in SPEC_ARC_CLASSES.items():
        have = [(k, cell) for cell in cells for k in SPEC_KITS if (k, TT, cell, cls) in built.classes]
        lack = [(k, cell) for cell in cells for k in SPEC_KITS if (k, TT, cell, cls) not in built.classes]
        if not lack:
            continue
        item = f"{cls} ({types})" if types != cls and not types.startswith(cls) else types
        if not have:
            rows.append(Row("arc class", item, "not built yet"))
        else:
            rows.append(Row("arc class", item,
                            f"built at {TT} for {', '.join(f'{k} {c}' for k, c in have)} only; "
                            f"not for {', '.join(f'{k} {c}' for k, c in lack)}"))
    rows += _resistor_rows(built)
    for feature in FEATURES:
        rows.append(Row("feature", feature, "section 13: not built yet"))
    for part in REG8_PARTS:
        rows.append(Row("part", part, "section 14: not built yet"))
    for part in REPORT_PARTS:
        rows.append(Row("part", part, "section 15: not built yet"))
    for item, reason in NOT_BUILT:
        rows.append(Row("part", item, reason))
    return rows


def _resistor_rows(built: Built) -> list[Row]:
    """Section 6: the three_state_disable resistor in the run's report, once a three-state arc
    is built."""
    if built.unreadable is not None:
        return [Row("part", RESISTOR_ITEM, "section 6: what nadro char built could not be read")]
    three = sorted({f"{k} {cell}" for k, _, cell, cls in built.classes if cls == "three-state"})
    if not three:
        return [Row("part", RESISTOR_ITEM, "section 6: no three-state cell is built yet")]
    if built.resistor_ohm is None:
        return [Row("part", RESISTOR_ITEM,
                    f"section 6: three-state arcs are built ({', '.join(three)}) but "
                    f"{built.run_json} does not record the disable resistor ({RESISTOR_KEY})")]
    return []


def left_out_rows(built: Built, measured: list[Row]) -> list[Row]:
    """A cell that missed its kit agreement stands on the list with its measured error through
    the recorded results (agreement.record_misses); when they do not hold it, the run record's
    own verdict is listed instead, so that it is never dropped silently."""
    items = {r.item for r in measured}
    rows = []
    for (kit, corner, cell), v in sorted(built.left_out.items()):
        item = f"{kit} {cell} {corner} kit agreement"
        if item in items:
            continue
        med = v["median_abs"]
        med_text = "n/a" if not math.isfinite(med) else f"{med * 100:.2f} %"
        rows.append(Row("miss (char_run)", item,
                        f"left out of the written libraries: kit agreement median |error| "
                        f"{med_text} ({built.run_json}); not among the recorded results"))
    return rows


def record(name: str, rows: list[dict], results: Path | None = None) -> Path:
    """Write the measured misses of one check (``[{"item": ..., "reason": ...}, ...]``; an empty
    list records that the check ran and missed nothing)."""
    folder = Path(results) if results else RESULTS
    return atomic_write_text(folder / f"{name}.json",
                             json.dumps({"check": name, "misses": rows}, indent=1))


def results_folders(results: Path | None = None, built: Path | None = None) -> list[Path]:
    """Where the recorded results are read.  ``results`` given: that folder, or, when it is a
    ``nadro char`` output folder (it holds raw/char_run.json), its ``results/`` subfolder, where
    nadro char records its kit-agreement verdicts.  Not given: the repository's build/results
    (the gates of the tests), the ``results/`` of the main job's char output (``built``,
    default build/vdd) and the ``results/`` of the main job's correlation runs
    (build/correlate*/results: the paths that missed or could not be correlated)."""
    if results is not None:
        folder = Path(results)
        if (folder / "raw" / "char_run.json").is_file():
            folder = folder / "results"
        return [folder]
    return ([RESULTS, (Path(built) if built else CHAR_OUTPUT) / "results"]
            + sorted(RESULTS.parent.glob("correlate*/results")))


def measured_rows(results: Path | list[Path] | None = None) -> list[Row]:
    folders = results_folders() if results is None else (
        [Path(f) for f in results] if isinstance(results, (list, tuple)) else results_folders(results))
    paths = sorted(p for f in folders if f.is_dir() for p in f.glob("*.json"))
    if not paths:
        shown = " or ".join(_shown(f) for f in folders)
        return [Row("measurement", "all measured checks",
                    f"no results under {shown}: the checks have not run in this checkout")]
    rows: list[Row] = []
    for path in paths:
        try:
            data = json.loads(path.read_text())
            misses = data["misses"]
            for m in misses:
                rows.append(Row(f"miss ({data['check']})", m["item"], m["reason"]))
        except (ValueError, KeyError, TypeError) as e:
            rows.append(Row("unreadable", path.name, f"unreadable results file: {e}"))
    return rows


def given_results_rows(results: Path) -> list[Row]:
    """The rows of a results folder the user named (``nadro unmet --results DIR``): a folder
    that does not exist, or holds no results file, is ``unreadable`` (a check that cannot be
    read is never taken as met); otherwise its recorded misses."""
    folders = results_folders(results)
    shown = " or ".join(_shown(f) for f in folders)
    missing = [f for f in folders if not f.is_dir()]
    if missing:
        return [Row("unreadable", "all measured checks",
                    f"--results {results}: no such folder ({shown})")]
    if not any(p for f in folders for p in f.glob("*.json")):
        return [Row("unreadable", "all measured checks",
                    f"--results {results}: {shown} holds no results file (*.json): nothing "
                    "was recorded there")]
    return measured_rows(folders)


def all_rows(results: Path | None = None, bench: Path | None = None,
             built: Path | None = None) -> list[Row]:
    """Every row: ``results`` the results folder (default build/results), ``bench`` the
    benchmark report (default bench/report.json), ``built`` the main job's nadro char output
    (default build/vdd)."""
    state = built_state(built)
    measured = (given_results_rows(results) if results is not None
                else measured_rows(results_folders(None, built)))
    return static_rows(state) + bench_rows(bench) + left_out_rows(state, measured) + measured


def format_rows(rows: list[Row]) -> str:
    if not rows:
        return "nadro unmet: the list is empty\n"
    w1 = max(len(r.kind) for r in rows)
    w2 = max(len(r.item) for r in rows)
    lines = [f"nadro unmet: {len(rows)} rows", f"{'kind':<{w1}}  {'item':<{w2}}  reason",
             f"{'-' * w1}  {'-' * w2}  {'-' * 6}"]
    lines += [f"{r.kind:<{w1}}  {r.item:<{w2}}  {r.reason}" for r in rows]
    return "\n".join(lines) + "\n"


FAILING_KINDS = ("unreadable", "disagreement")


def unmet_command(args) -> int:
    """Print the list; exit 1 when a results or benchmark file or what nadro char wrote is
    missing or could not be read (a check that cannot be read is never taken as met), or when
    what the code declares built and what nadro char wrote disagree."""
    results = Path(args.results) if getattr(args, "results", None) else None
    bench = Path(args.bench) if getattr(args, "bench", None) else None
    built = Path(args.built) if getattr(args, "built", None) else None
    rows = all_rows(results, bench, built)
    print(format_rows(rows), end="")
    return 1 if any(r.kind in FAILING_KINDS for r in rows) else 0
