"""nadro correlate: SDF-annotated STA of the drooped design against ngspice (sections 8 and 9).

``nadro correlate top.v top.sdc --libs DIR --paths N`` (with drops.csv and the SPEF).  Typed
as shown, right after ``nadro droop top.v drops.csv --libs DIR -o top.sdf``, it takes the local
supplies from the record that droop run left beside its SDF (``find_droop_record``: the
record whose netlist is this netlist, in the current folder or the netlist's; the newest when
there are several, and it says so) and writes under ``<netlist stem>.correlate/`` in the
current folder (``correlate_inputs``); ``--drops FILE`` and ``-o DIR`` override.  A run without
--spef says in its report that wire parasitics are left out (section 8).
(a) report_dcalc -digits 6 for every cell arc, each instance at the library of its step
    (the multi-supply session), saved as a report;
(b) the N worst setup paths of the SDF-annotated STA (original netlist, kit-named library,
    read_sdf of the droop SDF, same SDC and SPEF) written with write_path_spice, prepared for
    ngspice at the drooped supplies (nadro.sta.pathspice) and run, one thread and one run
    folder per deck, at most ``workers`` at a time;
(c) per path, error = (sta - spice) / spice, judged against the drooped-path limit of
    section 9 (|error| <= 10 %), and a plain-text table.
"""
from __future__ import annotations

import math
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..errors import NadroError
from ..fileio import atomic_write_text, check_output
from ..liberty.header import Header
from ..liberty.parser import parse_header_file
from ..limits import PATH_REL
from ..droop.sdf import DroopResult, make_folder, write_droop_sdf
from ..spice.measures import parse_points
from ..spice.models import model_file
from ..spice.models import spinit_text
from ..tools.ngspice import NgspiceRunner, RunPool
from ..droop.sdf import read_arc_dump
from .pathspice import (PreparedDeck, prepare_deck, unescape, write_cell_subckts,
                        write_path_spice_libraries)
from ..tools.opensta import run_sta
from .sensitise import Sensitiser, StageArc

# Section 9, "drooped path": whole-path delay of SDF-annotated STA against ngspice, 10 %.
DROOPED_PATH_LIMIT = PATH_REL  # section 9: drooped path, 10 %


# ---------------------------------------------------------------------------------------------
# Judging (plain functions: tests feed them numbers).

def path_error(sta: float, spice: float) -> float:
    """(sta - spice) / spice; an error when the reference is not a positive finite delay."""
    if not (math.isfinite(sta) and math.isfinite(spice)) or spice <= 0.0:
        raise NadroError(f"cannot judge STA {sta!r} against SPICE {spice!r}: the SPICE delay must "
                         "be a positive number")
    return (sta - spice) / spice


@dataclass(frozen=True)
class Judgement:
    path: str
    sta: float
    spice: float
    error: float
    passed: bool


def judge_paths(rows: Sequence[tuple[str, float, float]],
                limit: float = DROOPED_PATH_LIMIT) -> list[Judgement]:
    """Judge each (path, sta, spice): passes when |(sta - spice) / spice| <= limit."""
    if not rows:
        raise NadroError("no paths to judge")
    out = []
    for name, sta, spice in rows:
        err = path_error(sta, spice)
        out.append(Judgement(name, sta, spice, err, abs(err) <= limit))
    return out


def gate_passes(judgements: Sequence[Judgement]) -> bool:
    """The gate of section 9: every path within the limit (and at least one path judged)."""
    return bool(judgements) and all(j.passed for j in judgements)


def require_paths_pass(judgements: Sequence[Judgement], limit: float = DROOPED_PATH_LIMIT) -> None:
    """Raise NadroError naming every path past the limit (each with its delays and error), or
    the empty gate; return quietly only when :func:`gate_passes`."""
    if not judgements:
        raise NadroError("drooped path gate: no paths were judged: the check did not run")
    bad = [j for j in judgements if not j.passed]
    if bad:
        raise NadroError(
            f"drooped path gate: {len(bad)} of {len(judgements)} paths past {limit * 100:g} %: "
            + "; ".join(f"{j.path}: STA {j.sta * 1e9:.6g} ns, SPICE {j.spice * 1e9:.6g} ns, "
                        f"error {j.error * 100:+.2f} %" for j in bad))


# ---------------------------------------------------------------------------------------------
# ngspice (nadro.tools.ngspice: one thread a run, one run folder per worker).

def run_ngspice(deck: Path, labels: Sequence[str], what: str,
                runner: NgspiceRunner | None = None) -> dict[str, float]:
    """Run the prepared ``deck`` (in ``runner``'s folder; default: a runner in the deck's own
    folder); return the measurements ``labels`` (s).

    ``what`` names the run in errors (the path); a failed run or a missing measurement is an
    error naming it and the deck.
    """
    runner = runner or NgspiceRunner(deck.parent, spinit=spinit_text())
    point = re.search(r'^echo "@nadro begin (\S+)"', deck.read_text(encoding="utf-8"), re.M)
    if point is None:
        raise NadroError(f"{deck}: no '@nadro begin' marker in the deck")
    result = runner.run(deck.read_text(encoding="utf-8"), deck.stem, f"{what} (deck {deck})")
    values = parse_points(result.stdout, {point.group(1): list(labels)}, f"{what} (deck {deck})",
                          source=str(result.out))
    return {label: values[point.group(1)].values[label.lower()] for label in labels}


@dataclass
class PathJob:
    """One deck of a path (or of its half-time-step check), a job of :class:`RunPool`."""
    path: "StaPath"
    variant: str
    deck: Path
    labels: list[str]

    @property
    def label(self) -> str:
        return (f"correlate path {self.path.index} ({self.path.start} -> {self.path.end})"
                + (", half time step" if self.variant else ""))

    def run(self, runner: NgspiceRunner) -> dict[str, float]:
        return run_ngspice(self.deck, self.labels, self.label, runner)


# ---------------------------------------------------------------------------------------------
# Paths listed by sta_paths.tcl.

@dataclass
class Point:
    pin: str
    edge: str
    arrival: float
    instance: str


@dataclass
class StaPath:
    index: int
    start: str
    end: str
    end_edge: str
    start_arrival: float
    end_arrival: float
    end_load: float           # F, or -1 when the path ends on no port
    start_edge: str = ""
    points: list[Point] = field(default_factory=list)
    # instance -> input pin -> its constant value ('0', '1' or 'X': OpenSTA's sim value)
    constants: dict[str, dict[str, str]] = field(default_factory=dict)

    @property
    def delay(self) -> float:
        return self.end_arrival - self.start_arrival

    def stages(self) -> list[tuple[Point, Point]]:
        """(input point, output point) of each gate of the path, in order."""
        out = []
        for k, pt in enumerate(self.points):
            if k and pt.instance and self.points[k - 1].instance == pt.instance:
                out.append((self.points[k - 1], pt))
        return out


def read_path_listing(path: Path) -> list[StaPath]:
    """The paths of a listing of sta_paths.tcl or path_spice.tcl: P, T and S lines."""
    out: list[StaPath] = []
    for lineno, raw in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        f = raw.split("\t")
        try:
            if f[0] == "P" and len(f) == 9:
                out.append(StaPath(int(f[1]), f[2], f[3], f[4], float(f[5]), float(f[6]),
                                   float(f[7]), f[8]))
            elif f[0] == "T" and len(f) == 5 and out:
                out[-1].points.append(Point(f[1], f[2], float(f[3]), f[4]))
            elif f[0] == "S" and len(f) == 4 and out and f[3] in ("0", "1", "X"):
                out[-1].constants.setdefault(f[1], {})[f[2]] = f[3]
            else:
                raise ValueError
        except ValueError:
            raise NadroError(f"{path}:{lineno}: unparsed path listing line {raw!r}") from None
    if not out:
        raise NadroError(f"{path}: no paths listed")
    return out


# Candidates listed for --paths N: every path to every endpoint, one per start pin and edge, at
# most this many (a count): enough for N worst paths of distinct start and end pins.
def candidates_for(paths: int) -> int:
    return max(100, 20 * paths)


def stage_arcs(sp: StaPath, sensitiser: Sensitiser) -> list[StageArc]:
    """The arc and side inputs of every stage of ``sp`` (nadro.sta.sensitise)."""
    out = []
    for a, b in sp.stages():
        out.append(sensitiser.stage(b.instance, unescape(a.pin).rsplit("/", 1)[-1], a.edge,
                                    unescape(b.pin).rsplit("/", 1)[-1], b.edge,
                                    sp.constants.get(b.instance, {})))
    return out


@dataclass
class Skipped:
    """A candidate path not run in ngspice, and why."""
    path: StaPath
    reason: str


def choose_paths(candidates: list[StaPath], paths: int, sensitiser: Sensitiser
                 ) -> tuple[list[tuple[StaPath, list[StageArc]]], list[Skipped]]:
    """The ``paths`` worst candidates (the listing's order, worst first) of distinct start and
    end pins, with their stages' arcs; and the candidates passed over because a stage cannot be
    correlated (a three_state_disable arc: the released output makes no driven edge), each
    with its reason, among those as bad as the last one chosen."""
    chosen: list[tuple[StaPath, list[StageArc]]] = []
    skipped: list[Skipped] = []
    pairs: set[tuple[str, str]] = set()
    for sp in candidates:
        if len(chosen) == paths:
            break
        if (sp.start, sp.end) in pairs:
            continue
        arcs = stage_arcs(sp, sensitiser)
        bad = [a for a in arcs if not a.correlatable]
        if bad:
            skipped.append(Skipped(sp, "through a three_state_disable arc, which makes no driven "
                                       "edge to measure: " + "; ".join(a.text() for a in bad)))
            continue
        pairs.add((sp.start, sp.end))
        chosen.append((sp, arcs))
    if not chosen:
        raise NadroError("no setup path of the design can be correlated: "
                         + "; ".join(f"{s.path.start} -> {s.path.end}: {s.reason}"
                                     for s in skipped[:5]))
    return chosen, skipped


# ---------------------------------------------------------------------------------------------
# The command.

@dataclass
class PathResult:
    path: StaPath
    deck: Path
    spice: float                              # s
    points: list[tuple[Point, float]]         # gate outputs: (STA point, SPICE arrival s)
    judgement: Judgement
    step_check: float | None = None           # |delay(tmax) - delay(tmax/2)| in s
    stages: list[StageArc] = field(default_factory=list)    # each stage's arc and side inputs
    interpolated: Judgement | None = None     # --interpolate: the same path, interpolated SDF


@dataclass
class CorrelationResult:
    paths: list[PathResult]
    passed: bool
    table: str
    dcalc_report: Path
    report: Path
    droop: DroopResult
    run_dir: Path
    skipped: list[Skipped] = field(default_factory=list)    # candidates not run, and why
    interpolated: DroopResult | None = None   # --interpolate: the interpolated SDF's run


def _edge_name(e: str) -> str:
    return {"^": "rise", "v": "fall", "rise": "rise", "fall": "fall"}.get(e, e)


# ---------------------------------------------------------------------------------------------
# What a run typed without --drops or -o uses: the droop record, the default output folder.

@dataclass
class CorrelateInputs:
    drops: Path                 # the drops file this run reads
    output: Path                # the run folder
    drops_line: str             # for the report: which drops file, and how it was chosen
    lines: list[str]            # printed before the run (drops, output folder, notes)
    record: Path | None = None  # the droop record used, if any


def _read_record(path: Path) -> dict | None:
    import json
    from ..droop.sdf import RECORD_FORMAT
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, ValueError):
        return None
    if not isinstance(data, dict) or data.get("format") != RECORD_FORMAT \
            or data.get("command") != "droop" or not isinstance(data.get("netlist"), str) \
            or not isinstance(data.get("written"), str):
        return None
    return data


def find_droop_record(netlist: str | Path, folders: Sequence[Path] | None = None
                      ) -> tuple[Path, dict, list[str]]:
    """The record (path, contents, messages) of the ``nadro droop`` run of ``netlist``.

    Looked for as ``droop.json`` in the run folders (``*/droop.json``) of the current folder
    and of the netlist's folder, and in those folders themselves; a record counts when its
    netlist is this netlist (resolved paths compared).  Of several, the newest (the time the
    record was written) is used and the messages say so and name the others: a later
    ``nadro droop`` of the same netlist is the one the user ran last.  None is an error telling
    the user to run nadro droop first or give --drops.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NadroError(f"{netlist}: no such file (the netlist)")
    from ..droop.sdf import RECORD_NAME
    want = str(netlist.resolve())
    if folders is None:
        folders = [Path.cwd(), netlist.resolve().parent]
    seen: set[Path] = set()
    found: list[tuple[str, Path, dict]] = []
    for folder in folders:
        for cand in [folder / RECORD_NAME] + sorted(folder.glob(f"*/{RECORD_NAME}")):
            key = cand.resolve()
            if key in seen or not cand.is_file():
                continue
            seen.add(key)
            data = _read_record(cand)
            if data is not None and data["netlist"] == want:
                found.append((data["written"], cand, data))
    if not found:
        where = " and ".join(dict.fromkeys(str(f) for f in folders))
        raise NadroError(
            f"{netlist}: no nadro droop run of this netlist found (no {RECORD_NAME} naming it in "
            f"the run folders of {where}): run `nadro droop {netlist} drops.csv --libs DIR "
            f"-o {netlist.stem}.sdf` first, or give --drops FILE")
    found.sort(key=lambda t: t[0], reverse=True)
    written, path, data = found[0]
    msgs = []
    if len(found) > 1:
        msgs.append(f"{len(found)} nadro droop runs of {netlist} found; using the newest, {path} "
                    f"(written {written}); not used: "
                    + ", ".join(f"{p} (written {w})" for w, p, _ in found[1:]))
    return path, data, msgs


def _show(p: str | Path) -> str:
    """A path as the user reads it best: relative when under the current folder."""
    p = Path(p)
    try:
        return str(p.resolve().relative_to(Path.cwd().resolve()))
    except (ValueError, OSError):
        return str(p)


def correlate_inputs(netlist: str | Path, drops: str | Path | None, output: str | Path | None,
                     *, libs: str | Path, corner: str, sdc: str | Path,
                     spef: str | Path | None) -> CorrelateInputs:
    """The drops file and run folder of ``nadro correlate``, and what to say about them.

    ``drops`` None: the drops file of the droop run of this netlist (find_droop_record): the
    copy that run kept beside its SDF, which is what its SDF was made from (if the original has
    changed since, the messages say so).  ``output`` None: ``<netlist stem>.correlate/`` in
    the current folder.
    """
    import hashlib
    from ..fileio import read_text

    netlist = Path(netlist)
    lines: list[str] = []
    record = None
    if drops is not None:
        used = Path(drops)
        drops_line = f"drops: {used} (--drops)"
        lines.append(drops_line)
    else:
        record, data, msgs = find_droop_record(netlist)
        lines += msgs
        original = Path(data.get("drops") or "")
        copy = Path(data.get("drops_copy") or "")
        if data.get("drops_copy") and copy.is_file():
            used = copy
            drops_line = (f"drops: {_show(used)} (the copy of {_show(original)} kept by the "
                          f"nadro droop run recorded in {_show(record)}, which wrote "
                          f"{_show(data.get('sdf') or '?')})")
        elif data.get("drops") and original.is_file():
            used = original
            drops_line = (f"drops: {_show(used)} (from the nadro droop run recorded in "
                          f"{_show(record)}; its copy {_show(copy)} is missing)")
        else:
            raise NadroError(f"{record}: the drops file of that nadro droop run is gone ({original}, "
                             f"copy {copy}): run nadro droop again or give --drops FILE")
        lines.append(drops_line)
        if used == copy and original.is_file() and data.get("drops_sha256"):
            now = hashlib.sha256(read_text(original).encode("utf-8")).hexdigest()
            if now != data["drops_sha256"]:
                lines.append(f"note: {original} has changed since that droop run; the copy it "
                             "kept is used, as its SDF was made from it (give --drops to use "
                             "the file as it is now)")
        for key, ours, what in (("libs", libs, "--libs"), ("sdc", sdc, "SDC")):
            theirs = data.get(key)
            if theirs and str(Path(ours).resolve()) != theirs:
                lines.append(f"note: that droop run used {what} {theirs}; this run uses {ours}")
        if data.get("corner") and data["corner"] != corner:
            lines.append(f"note: that droop run was at corner {data['corner']}; this run is at "
                         f"{corner}")
        if data.get("spef") and spef is None:
            lines.append(f"note: that droop run read the SPEF {data['spef']}; this run has no "
                         f"--spef and leaves wire parasitics out (give --spef {data['spef']})")
    if output is None:
        out = Path(f"{netlist.stem}.correlate")
        lines.append(f"output folder: {out}/ (named after the netlist; -o DIR to choose)")
    else:
        out = Path(output)
        lines.append(f"output folder: {out}/")
    return CorrelateInputs(drops=used, output=out, drops_line=drops_line, lines=lines,
                           record=record)


def parasitics_line(spef: str | Path | None) -> str:
    """The report's sentence on wire parasitics (section 8)."""
    if spef is None:
        return ("wire parasitics: left out. No SPEF was given (--spef), so the STA and the "
                "ngspice decks have no wire resistance or capacitance, only pin loads "
                "(specification, section 8)")
    return f"wire parasitics: from the SPEF {spef}"


def run_correlate(top_v: str | Path, sdc: str | Path, drops_csv: str | Path,
                  libs_dir: str | Path, *, paths: int, spef: str | Path | None = None,
                  corner: str = "tt_025C_1v80", top: str | None = None,
                  run_dir: str | Path, workers: int = 3, tmax: float = 1e-12,
                  step_check: bool = True, limit: float = DROOPED_PATH_LIMIT,
                  drops_line: str | None = None, interpolate: bool = False) -> CorrelationResult:
    """Run the correlation; the table and report are written under ``run_dir``.

    ``drops_line`` says in the report which drops file was used and how it was chosen
    (correlate_inputs); by default the file's name.

    ``interpolate`` (section 7, --interpolate): the same paths are also timed with the SDF of the
    interpolation rule, each pinned to the route and edges run in ngspice, and judged against
    the same ngspice delays; the limit holds for both rules.

    Raises NadroError on any failed run or missing measurement; a path beyond the limit is
    not an exception but ``passed=False`` with the failing rows marked in the table.
    """
    if paths < 1:
        raise NadroError(f"--paths {paths}: at least one path")
    if not 1 <= workers <= 8:
        raise NadroError(f"workers {workers}: between 1 and 8")
    run_dir = Path(run_dir)
    check_output(run_dir, folder=True)
    sdc = Path(sdc)
    if not sdc.is_file():
        raise NadroError(f"{sdc}: no such file")
    if spef is not None and not Path(spef).is_file():
        raise NadroError(f"{spef}: no such file")
    made = not run_dir.exists()
    try:
        return _run_correlate(top_v, sdc, drops_csv, libs_dir, paths=paths, spef=spef,
                              corner=corner, top=top, run_dir=run_dir, workers=workers,
                              tmax=tmax, step_check=step_check, limit=limit,
                              drops_line=drops_line, interpolate=interpolate)
    except BaseException:
        # a run that fails leaves no empty output folder (what it wrote stays, for the error's
        # deck and log)
        if made and run_dir.is_dir() and not any(p.is_file() for p in run_dir.rglob("*")):
            shutil.rmtree(run_dir, ignore_errors=True)
        raise


def _run_correlate(top_v, sdc: Path, drops_csv, libs_dir, *, paths: int, spef, corner: str,
                   top, run_dir: Path, workers: int, tmax: float, step_check: bool,
                   limit: float, drops_line, interpolate: bool = False) -> CorrelationResult:
    make_folder(run_dir, "the output folder")
    droop = write_droop_sdf(top_v, drops_csv, libs_dir, run_dir / "droop" / "droop.sdf", sdc=sdc,
                            spef=spef, corner=corner, top=top, run_dir=run_dir / "droop",
                            record=False)
    interp = None
    if interpolate:
        interp = write_droop_sdf(top_v, drops_csv, libs_dir,
                                 run_dir / "droop_interpolate" / "droop.sdf", sdc=sdc, spef=spef,
                                 corner=corner, top=top, run_dir=run_dir / "droop_interpolate",
                                 record=False, interpolate=True)
    plan = droop.plan
    session = {
        "nadro_link_libs": [p.resolve() for p in droop.link_libs],
        "nadro_step_libs": [p.resolve() for p in droop.step_libs],
        "nadro_netlist": plan.netlist.path.resolve(),
        "nadro_top": plan.netlist.top,
        "nadro_assign": droop.assign.resolve(),
        "nadro_sdc": sdc.resolve(),
        "nadro_spef": Path(spef).resolve() if spef else "",
    }

    # (a) report_dcalc at each instance's library.
    raw_dcalc = run_dir / "dcalc" / "report_dcalc.raw"
    raw_dcalc.unlink(missing_ok=True)
    run = run_sta("dcalc", dict(session, nadro_report=raw_dcalc.resolve()), run_dir / "dcalc",
                  warnings=False)
    m = re.search(r"^nadro: report_dcalc pin pairs: (\d+)$", run.stdout, re.M)
    if not m or int(m.group(1)) == 0 or not raw_dcalc.is_file():
        raise NadroError(f"{run.log}: report_dcalc wrote nothing")
    _check_dcalc(raw_dcalc, droop)
    dcalc = atomic_write_text(run_dir / "report_dcalc.txt", raw_dcalc.read_text(encoding="utf-8"))

    # (b) SDF-annotated STA, the N worst setup paths, write_path_spice.
    spice_dir = run_dir / "spice"
    spice_dir.mkdir(parents=True, exist_ok=True)
    cells_by_kit: dict[str, tuple] = {}
    for inst in plan.netlist.instances:
        kit = plan.kit[inst.name]
        cells_by_kit.setdefault(kit.name, (kit, set()))[1].add(inst.cell)
    wrappers, cores, devices = [], [], set()
    for kit, cells in cells_by_kit.values():
        w, c, devs = write_cell_subckts(kit, sorted(cells), spice_dir / "cells")
        wrappers.append(w.read_text(encoding="utf-8"))
        cores.append(c.read_text(encoding="utf-8"))
        devices |= devs
    lib_subckts = spice_dir / "cells" / "wrappers.sp"
    lib_subckts.write_text("\n".join(wrappers), encoding="utf-8")
    cell_file = spice_dir / "cells" / "cells.sp"
    cell_file.write_text("\n".join(cores), encoding="utf-8")
    placeholder = spice_dir / "cells" / "models_by_nadro.sp"
    placeholder.write_text("* replaced by nadro when the deck is prepared\n", encoding="utf-8")
    listing = spice_dir / "paths.tsv"
    raw_dir = spice_dir / "opensta"
    if raw_dir.exists():
        shutil.rmtree(raw_dir)
    raw_dir.mkdir(parents=True)
    listing.unlink(missing_ok=True)
    sta_vars = {
        "nadro_libs": [lib.path.resolve() for lib in plan.top_libraries()],
        "nadro_netlist": plan.netlist.path.resolve(),
        "nadro_top": plan.netlist.top,
        "nadro_sdc": sdc.resolve(),
        "nadro_spef": Path(spef).resolve() if spef else "",
        "nadro_sdf": droop.sdf.resolve(),
    }
    run = run_sta("sta_paths", dict(sta_vars, nadro_candidates=candidates_for(paths),
                                     nadro_paths_out=listing.resolve()),
                  spice_dir, warnings=False)
    if "nadro: setup paths listed:" not in run.stdout:
        raise NadroError(f"{run.log}: the setup paths were not listed")
    candidates = read_path_listing(listing)
    sensitiser = Sensitiser(
        plan.netlist.cells(),
        {i: (plan.library(i).name, plan.library(i).path) for i in plan.netlist.cells()},
        read_arc_dump(droop.run_dir / "arcs.tsv"), Path(libs_dir) / "raw")
    chosen, skipped = choose_paths(candidates, paths, sensitiser)

    # write_path_spice of each chosen path: the worst from its start pin and edge to its end
    # pin and edge, listed again and checked against the candidate chosen
    written = spice_dir / "paths_written.tsv"
    written.unlink(missing_ok=True)
    wps_libs = write_path_spice_libraries([lib.path for lib in plan.top_libraries()],
                                          spice_dir / "write_path_spice_libs")
    run = run_sta("path_spice", dict(
        sta_vars,
        nadro_libs=[p.resolve() for p in wps_libs],
        nadro_chosen=[[k, sp.start, _edge_name(sp.start_edge), sp.end, _edge_name(sp.end_edge)]
                      for k, (sp, _) in enumerate(chosen, 1)],
        nadro_paths_out=written.resolve(),
        nadro_spice_prefix=(raw_dir / "path").resolve(),
        nadro_lib_subckts=lib_subckts.resolve(),
        nadro_model_file=placeholder.resolve(),
        nadro_power="VPWR", nadro_ground="VGND"), spice_dir, warnings=False)
    if "nadro: write_path_spice done" not in run.stdout:
        raise NadroError(f"{run.log}: write_path_spice did not finish")
    sta_paths = read_path_listing(written)
    if len(sta_paths) != len(chosen):
        raise NadroError(f"{written}: {len(sta_paths)} paths written, {len(chosen)} chosen")
    for sp, (cand, _) in zip(sta_paths, chosen):
        got = [(pt.pin, pt.edge) for pt in sp.points]
        want = [(pt.pin, pt.edge) for pt in cand.points]
        if got != want:
            raise NadroError(f"{written}: path {sp.index} ({sp.start} -> {sp.end}) is not the "
                             f"path chosen: {got} against {want}")
        sp.end_load = cand.end_load

    models = model_file(corner, devices)
    top_lib = plan.top_libraries()[0].path
    header = Header.from_library(parse_header_file(top_lib))
    temperature = header.nom_temperature
    # Measurement thresholds from the library header (section 8 asks for 50 %; hd says 50).
    thresholds = {f"{io}_{rf}": getattr(header, f"{io}_threshold_pct_{rf}") / 100.0
                  for io in ("input", "output") for rf in ("rise", "fall")}
    supplies = {name: d.vdd for name, d in plan.drops.items()}

    jobs = []
    arcs_of: dict[int, list[StageArc]] = {}
    for sp, (_, stage_arcs) in zip(sta_paths, chosen):
        arcs_of[sp.index] = stage_arcs
        raw_deck = raw_dir / f"path_{sp.index}_1.sp"
        raw_subckt = raw_dir / f"path_{sp.index}_1.subckt"
        if not raw_deck.is_file() or not raw_subckt.is_file():
            raise NadroError(f"{raw_deck}: write_path_spice wrote no deck for path {sp.index} "
                             f"({sp.start} -> {sp.end})")
        if sp.delay <= 0.0:
            raise NadroError(f"path {sp.index} ({sp.start} -> {sp.end}): STA delay {sp.delay} s")
        gates = [pt for pt in sp.points if pt.instance and _is_output(pt, sp)]
        measure = [(f"arr{k}", pt.pin, pt.edge) for k, pt in enumerate(gates, 1)]
        text = raw_deck.read_text(encoding="utf-8")
        for variant, t in (("", tmax),) + ((("_half", tmax / 2),) if step_check else ()):
            folder = spice_dir / f"path_{sp.index}{variant}"
            folder.mkdir(parents=True, exist_ok=True)
            prepared = prepare_deck(
                text, str(raw_deck), index=sp.index, supplies=supplies,
                subckts=raw_subckt.resolve(), cells=cell_file.resolve(), models=models,
                corner=corner, temperature=temperature, end_load=max(sp.end_load, 0.0),
                tstep=1e-12, tstop=_tstop(text, sp.delay), tmax=t, measure_nodes=measure,
                need_parasitics=spef is not None, thresholds=thresholds,
                stages={a.instance: a for a in stage_arcs})
            _check_deck_matches(prepared, sp, raw_deck)
            deck = folder / f"path_{sp.index}.sp"
            deck.write_text(prepared.text, encoding="utf-8")
            jobs.append((sp, variant, deck, ["path_delay"] + [m[0] for m in measure], gates))

    # One RunPool (nadro.tools.ngspice): at most ``workers`` ngspice runs at a time, one run
    # folder per worker (spice/runs/wNN), and an interrupt stops the running ones (section 2).
    # Every deck is run anew (no reuse across correlate runs).
    pool = RunPool(spice_dir / "runs", min(workers, len(jobs)), reuse=False,
                   spinit=spinit_text())
    measured = pool.map([PathJob(*job[:4]) for job in jobs])

    results: list[PathResult] = []
    by_path: dict[int, dict[str, tuple]] = {}
    for job, meas in zip(jobs, measured):
        by_path.setdefault(job[0].index, {})[job[1]] = (job, meas)
    rows = []
    for sp in sta_paths:
        (job, meas) = by_path[sp.index][""]
        spice = meas["path_delay"]
        rows.append((f"path {sp.index}", sp.delay, spice))
    judgements = judge_paths(rows, limit)
    interp_judgements: list[Judgement | None] = [None] * len(sta_paths)
    if interp is not None:
        again = interpolated_delays(sta_paths, dict(sta_vars, nadro_sdf=interp.sdf.resolve()),
                                    spice_dir / "interpolated")
        interp_judgements = judge_paths([(name, again[sp.index], spice)
                                         for (name, _, spice), sp in zip(rows, sta_paths)], limit)
    for sp, j in zip(sta_paths, judgements):
        (job, meas) = by_path[sp.index][""]
        points = [(pt, meas[f"arr{k}"]) for k, pt in enumerate(job[4], 1)]
        diff = None
        if step_check:
            half = by_path[sp.index]["_half"][1]["path_delay"]
            diff = abs(half - meas["path_delay"])
            if diff > 0.1e-12:
                raise NadroError(f"{job[2]}: halving the time step moved the path delay by "
                                 f"{diff * 1e12:.3f} ps (more than 0.1 ps, section 6)")
        results.append(PathResult(sp, job[2], meas["path_delay"], points, j, diff,
                                  arcs_of[sp.index], interp_judgements[len(results)]))
    passed = gate_passes(judgements) and (interp is None or gate_passes(interp_judgements))
    inputs = [drops_line or f"drops: {drops_csv}", parasitics_line(spef), above_line(plan),
              f"steps: {plan.grid_text()}",
              "rules: " + (f"{droop.plan.rule}; and {interp.plan.rule} (both judged)"
                           if interp is not None else droop.plan.rule)]
    table = format_table(results, plan, limit, requested=paths, inputs=inputs, skipped=skipped)
    report = run_dir / "correlate.txt"
    atomic_write_text(report, table)
    record_misses(plan.netlist.top, results, skipped, limit, run_dir / "results")
    return CorrelationResult(results, passed, table, dcalc, report, droop, run_dir, skipped,
                             interp)


def interpolated_delays(paths: Sequence[StaPath], sta_vars: dict, folder: Path) -> dict[int, float]:
    """Each path's STA delay with another SDF (``sta_vars['nadro_sdf']``), the path pinned to
    its own route and edges (path_delays.tcl); a path that comes back on another route or with
    other edges is an error naming it."""
    make_folder(folder, "the folder of the interpolated STA")
    listing = folder / "paths.tsv"
    listing.unlink(missing_ok=True)
    chosen = []
    for sp in paths:
        through = [[pt.pin, _edge_name(pt.edge)] for pt in sp.points[1:-1]]
        chosen.append([sp.index, sp.start, _edge_name(sp.start_edge), sp.end,
                       _edge_name(sp.end_edge), through])
    run = run_sta("path_delays", dict(sta_vars, nadro_chosen=chosen,
                                      nadro_paths_out=listing.resolve()), folder, warnings=False)
    if "nadro: path delays listed" not in run.stdout:
        raise NadroError(f"{run.log}: the interpolated path delays were not listed")
    again = {p.index: p for p in read_path_listing(listing)}
    out = {}
    for sp in paths:
        got = again.get(sp.index)
        if got is None:
            raise NadroError(f"{listing}: path {sp.index} ({sp.start} -> {sp.end}) not listed")
        if [(pt.pin, pt.edge) for pt in got.points] != [(pt.pin, pt.edge) for pt in sp.points]:
            raise NadroError(f"{listing}: path {sp.index} ({sp.start} -> {sp.end}) came back on "
                             "another route or with other edges under the interpolated SDF")
        out[sp.index] = got.delay
    return out


def record_misses(design: str, results: Sequence[PathResult], skipped: Sequence[Skipped],
                  limit: float, folder: Path) -> Path:
    """The run's measured misses for ``nadro unmet`` (section 10), under ``folder``
    (``<output>/results/correlate_<design>.json``, an empty list when none): each path past the
    limit with its error, and each candidate path not run, with the cells and arcs that kept it
    out."""
    from ..unmet import record
    rows = [{"item": f"{design} drooped path {r.path.start} -> {r.path.end}",
             "reason": f"STA {r.judgement.sta * 1e9:.4f} ns against ngspice "
                       f"{r.judgement.spice * 1e9:.4f} ns: error {r.judgement.error * 100:+.2f} % "
                       f"past {limit * 100:g} %"}
            for r in results if not r.judgement.passed]
    rows += [{"item": f"{design} drooped path {r.path.start} -> {r.path.end} (interpolation "
                      "rule)",
              "reason": f"STA {r.interpolated.sta * 1e9:.4f} ns against ngspice "
                        f"{r.interpolated.spice * 1e9:.4f} ns: error "
                        f"{r.interpolated.error * 100:+.2f} % past {limit * 100:g} %"}
             for r in results if r.interpolated is not None and not r.interpolated.passed]
    rows += [{"item": f"{design} path {s.path.start} {_edge_name(s.path.start_edge)} -> "
                      f"{s.path.end} not correlated",
              "reason": s.reason} for s in skipped]
    return record(f"correlate_{design}", rows, folder)


def _is_output(pt: Point, sp: StaPath) -> bool:
    """A gate output point of the path (an input pin point is followed by its gate's output)."""
    idx = sp.points.index(pt)
    return idx > 0 and sp.points[idx - 1].instance == pt.instance


# The transient's end is a whole number of these (s): ngspice 45 can stop a path deck with
# "Timestep too small" at an end time that is not a whole number of its step (docs/results.md,
# "Correlation decks", gives the deck and run where it was seen).
TSTOP_GRID = 10e-12


def _tstop(deck: str, sta_delay: float) -> float:
    """Long enough for the ramp and five times the STA path delay, plus 0.5 ns, rounded up to a
    whole number of :data:`TSTOP_GRID`."""
    ramp_end = 0.0
    for m in re.finditer(r"^\+\s*([-+0-9.eE]+)\s+[-+0-9.eE]+\s*$", deck, re.M):
        ramp_end = max(ramp_end, float(m.group(1)))
    return math.ceil((ramp_end + 5.0 * sta_delay + 0.5e-9) / TSTOP_GRID - 1e-9) * TSTOP_GRID


def _check_deck_matches(deck: PreparedDeck, sp: StaPath, source: Path) -> None:
    if unescape(deck.start) != unescape(sp.start) or unescape(deck.end) != unescape(sp.end) \
            or deck.end_edge != sp.end_edge:
        raise NadroError(f"{source}: deck path {deck.start} -> {deck.end} {deck.end_edge} is not "
                         f"path {sp.index} of the STA listing ({sp.start} -> {sp.end} {sp.end_edge})")


def _check_dcalc(report: Path, droop: DroopResult) -> None:
    """Every section of the report names the instance's step library and has a delay."""
    text = report.read_text(encoding="utf-8")
    sections = text.split("=== nadro report_dcalc ")[1:]
    if not sections:
        raise NadroError(f"{report}: no report_dcalc sections")
    plan = droop.plan
    for sec in sections:
        head = sec.splitlines()[0]
        m = re.match(r"(\S+) \((\S+)/(\S+)\) (\S+) -> (\S+)", head)
        if not m:
            raise NadroError(f"{report}: unparsed section header {head!r}")
        inst = m.group(1)
        lib = plan.library(inst)
        if m.group(2) != lib.name:
            raise NadroError(f"{report}: instance {inst} reported at {m.group(2)}, not {lib.name}")
        if f"Library: {lib.name}" not in sec:
            raise NadroError(f"{report}: instance {inst} {m.group(4)} -> {m.group(5)}: report_dcalc "
                             f"printed no arc of library {lib.name}")


def above_line(plan) -> str:
    """The count of instances above their highest step (section 7), for the reports."""
    n = len(plan.above)
    names = ", ".join(plan.above[:10]) + (f" and {n - 10} more" if n > 10 else "")
    return (f"supplies above the highest step: {n} instance(s)"
            + (f" ({names}), each at its kit's highest step (section 7)" if n else ""))


def format_table(results: Sequence[PathResult], plan, limit: float = DROOPED_PATH_LIMIT,
                 requested: int | None = None, inputs: Sequence[str] = (),
                 skipped: Sequence[Skipped] = ()) -> str:
    """The plain-text table: the run's inputs (``inputs``: drops file, wire parasitics, ...),
    then per path its stages (instance, cell, local supply, step, STA and SPICE arrival), each
    stage's arc (related pin, edges, timing group) and side inputs, and the path's STA and SPICE
    delay, error and verdict; and the candidate paths not run (``skipped``), with why."""
    out = ["nadro correlate: SDF-annotated STA against ngspice at the drooped supplies",
           f"error = (sta - spice) / spice; limit |error| <= {limit * 100:.0f} % per path "
           "(specification, section 9)"]
    out += list(inputs)
    if requested is not None:
        out.append(f"setup paths: the {len(results)} worst of distinct start and end pins "
                   f"({requested} requested"
                   + (")" if len(results) == requested else "; the design has no more)"))
    for sk in skipped:
        out.append(f"not run: {sk.path.start} {_edge_name(sk.path.start_edge)} -> {sk.path.end} "
                   f"{_edge_name(sk.path.end_edge)} (STA {sk.path.delay * 1e9:.4f} ns): "
                   f"{sk.reason}")
    out.append("")
    for r in results:
        sp = r.path
        out.append(f"path {sp.index}: {sp.start} -> {sp.end} ({_edge_name(sp.end_edge)} at end), "
                   f"deck {r.deck}")
        out.append(f"  {'point':<24} {'instance':<16} {'cell':<28} {'vdd V':>7} {'step V':>7} "
                   f"{'STA ns':>9} {'SPICE ns':>9} {'error':>8}")
        for pt, t in r.points:
            d = plan.drops[pt.instance]
            sta_t = pt.arrival - sp.start_arrival
            err = (sta_t - t) / t * 100 if t > 0 else float("nan")
            cell = plan.netlist.cells()[pt.instance]
            out.append(f"  {pt.pin:<24} {pt.instance:<16} {cell:<28} {d.vdd:7.4f} "
                       f"{plan.step[pt.instance]:7.2f} {sta_t * 1e9:9.4f} {t * 1e9:9.4f} "
                       f"{err:+7.2f}%")
        for k, a in enumerate(r.stages, 1):
            out.append(f"  stage {k}: {a.text()}")
        j = r.judgement
        out.append(f"  {'path ' + sp.end:<24} {'':<16} {'':<28} {'':>7} {'':>7} "
                   f"{j.sta * 1e9:9.4f} {j.spice * 1e9:9.4f} {j.error * 100:+7.2f}%  "
                   f"{'PASS' if j.passed else 'FAIL'}")
        if r.interpolated is not None:
            ji = r.interpolated
            out.append(f"  {'path, interpolated SDF':<24} {'':<16} {'':<28} {'':>7} {'':>7} "
                       f"{ji.sta * 1e9:9.4f} {ji.spice * 1e9:9.4f} {ji.error * 100:+7.2f}%  "
                       f"{'PASS' if ji.passed else 'FAIL'}")
        if r.step_check is not None:
            out.append(f"  time step check: halving the maximum step moved the path delay by "
                       f"{r.step_check * 1e12:.4f} ps")
        out.append("")
    interpolated = [r.interpolated for r in results if r.interpolated is not None]
    if interpolated:
        out.append("both rules, per path (error = (sta - spice) / spice):")
        out.append(f"  {'path':<8} {'SPICE ns':>9} {'step ns':>9} {'step err':>9} "
                   f"{'interp ns':>9} {'interp err':>10}")
        for r in results:
            j, ji = r.judgement, r.interpolated
            out.append(f"  {j.path:<8} {j.spice * 1e9:9.4f} {j.sta * 1e9:9.4f} "
                       f"{j.error * 100:+8.2f}% {ji.sta * 1e9:9.4f} {ji.error * 100:+9.2f}%")
        out.append("")
    n_pass = sum(r.judgement.passed for r in results)
    out.append(f"gate: {n_pass} of {len(results)} paths within {limit * 100:.0f} %: "
               f"{'PASS' if n_pass == len(results) and results else 'FAIL'}"
               + (" (step rule)" if interpolated else ""))
    if interpolated:
        n_i = sum(j.passed for j in interpolated)
        out.append(f"gate: {n_i} of {len(results)} paths within {limit * 100:.0f} %: "
                   f"{'PASS' if n_i == len(results) == len(interpolated) else 'FAIL'} "
                   "(interpolation rule)")
    return "\n".join(out) + "\n"


def write_json(result: CorrelationResult, path: str | Path) -> Path:
    """The judged paths as JSON (for the drooped-path gate test): delays in seconds."""
    import json
    rows = [{"path": r.judgement.path, "start": r.path.start, "end": r.path.end,
             "start_edge": _edge_name(r.path.start_edge), "end_edge": _edge_name(r.path.end_edge),
             "sta": r.judgement.sta, "spice": r.judgement.spice, "error": r.judgement.error,
             "passed": r.judgement.passed, "deck": str(r.deck), "step_check": r.step_check,
             "interpolated": None if r.interpolated is None else {
                 "sta": r.interpolated.sta, "error": r.interpolated.error,
                 "passed": r.interpolated.passed},
             "stages": [{"instance": a.instance, "cell": a.cell, "library": a.library,
                         "input_pin": a.input_pin, "input_edge": a.input_edge,
                         "output_pin": a.output_pin, "output_edge": a.output_edge,
                         "group": a.group, "kind": a.kind, "side": a.side, "how": a.how}
                        for a in r.stages]}
            for r in result.paths]
    skipped = [{"start": s.path.start, "end": s.path.end, "reason": s.reason}
               for s in result.skipped]
    return atomic_write_text(path, json.dumps({"limit": DROOPED_PATH_LIMIT, "passed": result.passed,
                                               "paths": rows, "skipped": skipped}, indent=1))
