"""``nadro char``: characterise the listed cells in each kit at each supply, and write one
Liberty per kit, corner and supply (specification, sections 2, 5 and 6).

Output folder layout::

    <output>/<library>.lib          one supply library per kit and supply, e.g.
                                    sky130_fd_sc_hd__tt_025C_1v76.lib (section 5 names)
    <output>/raw/<library>.json     the measured numbers of that library (tables per arc, the
                                    raw crossing times and window of every point)
    <output>/report.txt             the libraries' report: what was run, the cells of each
                                    library, the netlist variant, the three_state_disable
                                    resistor and the kit agreement (:func:`char_report`)
    <output>/results/kit_agreement_<kit>_<corner>.json
                                    the kit-agreement misses recorded for nadro unmet (an empty
                                    list when none), when the corner's own voltage was run
    <output>/raw/char_run.json      the run: kits, cells, supplies, workers, wall time, ngspice
                                    time, transients, and the kit-agreement verdicts
    <output>/runs/wNN/              one run folder per worker: the deck (.sp), ngspice output
                                    (.out) and log (.log) of every run that worker made
    <output>/runs/done/             every finished run that passed its checks, by its key
                                    (<key>.sp, .out, .log; nadro.tools.ngspice): run again,
                                    ``nadro char`` reuses each one whose definition is unchanged
                                    and says how many it reused

Nothing is written under a library's name until every run of that library has succeeded.
When the corner's own voltage is among the supplies, the kit agreement of section 9 is judged
(:func:`nadro.char.agreement.decide`): a cell that misses its own median is left out of every
written library of its kit and corner; the misses are recorded on the unmet list; and when the
per-kit median of a kit misses (or nothing of it was judged) ``nadro char`` exits 1 after writing
what it may write (:func:`exit_status`).
"""
from __future__ import annotations

import dataclasses
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import NadroError
from ..fileio import atomic_write_text, check_output, read_cell_list
from ..kits import Kit, check_corner, parse_kits
from ..liberty.writer import to_text
from ..supply import (SupplyGrid, check_supply_range, parse_supplies, library_name, parse_step,
                      vround)
from ..spice.models import model_file, spinit_text
from ..spice.netlist import cell_netlist
from ..tools.ngspice import RunPool, available_cores
from . import agreement, capacitance
from .cellcheck import BUILT_CLASSES, check_cell_list
from .arcs import DISABLE_TYPES, Arc, cell_arcs
from ..liberty.header import Header, read_header
from .kitlib import kit_library
from .library import ArcTables, supply_library
from .tables import (DELAY_KIND, DISABLE_LOAD, DISABLE_RESISTOR_OHM, TRANSITION_KIND, Sweep,
                     SweepResult)
from ..limits import DISABLE_MOVE_PCT



@dataclass
class KitPlan:
    kit: Kit
    lib: object                       # the cut kit Liberty
    header: Header
    cells: list[str]                  # full names
    arcs: dict[str, list[Arc]]
    supplies: list[float]


@dataclass
class CharResult:
    libraries: list[Path] = field(default_factory=list)
    raw: list[Path] = field(default_factory=list)
    removed: list[Path] = field(default_factory=list)   # an earlier run's files, removed
    verdicts: list = field(default_factory=list)        # per cell (agreement.Verdict)
    kit_verdicts: list = field(default_factory=list)    # per kit (agreement.KitVerdict)
    decision: agreement.Decision | None = None          # None when no kit agreement was judged
    stats: dict = field(default_factory=dict)


def plan_kit(kit: Kit, corner: str, cells: list[str], supplies: list[float] | None,
             step: float, table_indices: tuple[int, ...] | None = None) -> KitPlan:
    lib = kit_library(kit, corner, cells)
    header = Header.from_library(lib)
    full = [kit.cell(c) if not c.startswith(kit.library + "__") else c for c in cells]
    arcs: dict[str, list[Arc]] = {}
    unbuilt = []
    for name in full:
        found = cell_arcs(lib, name, sensitise=False)
        if not found:
            raise NadroError(f"kit {kit.name}: cell {name} has no timing arcs")
        unbuilt += [f"kit {kit.name}: cell {name}: arc {a.label()} ({a.arc_class})"
                    for a in found if a.arc_class not in BUILT_CLASSES]
    if unbuilt:
        raise NadroError("not built yet in nadro char (the cell list is checked whole before "
                         "any run):\n  " + "\n  ".join(unbuilt))
    for name in full:
        found = cell_arcs(lib, name)
        if table_indices is not None:
            found = [dataclasses.replace(a, tables=tuple(
                t.subset(table_indices, f"kit {kit.name}: cell {name}: arc {a.label()}")
                for t in a.tables)) for a in found]
        arcs[name] = found
    vs = supplies if supplies is not None else \
        list(SupplyGrid.from_spec(kit, corner, header.nom_voltage, step).steps)
    if table_indices is not None and any(abs(v - header.nom_voltage) < 1e-9 for v in vs):
        raise NadroError(f"kit {kit.name}: --table-indices makes a proof run's partial tables; "
                         f"it cannot run at the corner's own voltage {header.nom_voltage:g} V, "
                         "whose libraries are written whole and judged against the kit")
    return KitPlan(kit, lib, header, full, arcs, vs)


def sweeps_for(plan: KitPlan, corner: str, models_folder: Path | None = None,
               step_scale: float = 1.0) -> list[Sweep]:
    out: list[Sweep] = []
    nets = {c: cell_netlist(plan.kit, c) for c in plan.cells}
    devices = set().union(*(n.devices for n in nets.values()))
    models = model_file(corner, devices, models_folder)
    for v in plan.supplies:
        for cname in plan.cells:
            cell = plan.lib.cell(cname)
            for arc in plan.arcs[cname]:
                for stim in arc.stimuli:
                    pts = stimulus_points(arc, stim.output_rises)
                    if pts:
                        out.append(Sweep(plan.kit, corner, plan.header, cell, nets[cname], arc,
                                         stim, v, pts, models, step_scale))
    return out


def measured_kinds(arc: Arc, output_rises: bool) -> tuple[str, ...]:
    """The table kinds that a stimulus of ``arc`` with that output edge measures: the delay and
    the transition, but no transition for a three_state_disable arc (nadro.char.tables)."""
    if arc.timing_type in DISABLE_TYPES:
        return (DELAY_KIND[output_rises],)
    return (DELAY_KIND[output_rises], TRANSITION_KIND[output_rises])


def stimulus_points(arc: Arc, output_rises: bool) -> list[tuple[float, float]]:
    """The (input slew, output load) points that a stimulus of ``arc`` with that output edge
    runs: every entry of the tables it measures, each once.  A three_state_disable arc runs
    one point per input slew with no load capacitor (load :data:`DISABLE_LOAD`, section 6)."""
    disable = arc.timing_type in DISABLE_TYPES
    pts: list[tuple[float, float]] = []
    for t in arc.tables:
        if t.kind in measured_kinds(arc, output_rises):
            for slew, load in t.points():
                p = (slew, DISABLE_LOAD) if disable else (slew, load)
                if p not in pts:
                    pts.append(p)
    return pts


def arc_tables(arc: Arc, results: list[SweepResult]) -> ArcTables:
    """The measured tables of ``arc`` from its sweeps: one per stimulus, i.e. per output edge
    and side-input state.  Where several states make an output edge (an arc without ``when``
    that several states sensitise), each entry is the greatest over them (section 6), delay and
    transition each on its own; ``ArcTables.states`` keeps every state's own table.  A
    three_state_disable arc's value of each input slew stands for every load of the table's
    load axis (its sweep ran one point per slew without a load capacitor, section 6)."""
    by_out: dict[bool, list[SweepResult]] = {}
    for r in results:
        by_out.setdefault(r.sweep.output_rises, []).append(r)
    disable = arc.timing_type in DISABLE_TYPES
    values: dict[str, np.ndarray] = {}
    states: dict[str, dict[str, np.ndarray]] = {}
    for t in arc.tables:
        out_rise = t.kind in ("cell_rise", "rise_transition")
        if t.kind not in measured_kinds(arc, out_rise):
            continue
        want = [st for st in arc.stimuli if st.output_rises == out_rise]
        got = by_out.get(out_rise, [])
        missing = [st for st in want if st not in {r.sweep.stimulus for r in got}]
        if not got or missing:
            raise NadroError(f"{arc.cell} {arc.label()}: no sweep for {t.kind}"
                             + (" with side inputs " + "; ".join(st.side_text() for st in missing)
                                if missing else ""))
        grids: dict[str, np.ndarray] = {}
        for r in got:
            grid = np.empty((len(t.index_1), len(t.index_2)))
            for i, a in enumerate(t.index_1):
                for j, b in enumerate(t.index_2):
                    slew, load = t.slew_load(a, b)
                    m = r.values[(slew, DISABLE_LOAD) if disable else (slew, load)]
                    grid[i, j] = m.delay if t.kind.startswith("cell_") else m.transition
            grids[r.sweep.stimulus.side_text()] = grid
        values[t.kind] = np.stack(list(grids.values())).max(axis=0)
        states[t.kind] = grids
    return ArcTables(arc, values, states)


def greatest_from(at: ArcTables) -> dict[str, dict[str, int]]:
    """Per table kind of an arc measured in several side-input states: how many entries of the
    written (greatest) table each state gave (ties go to the first state in pin order)."""
    out: dict[str, dict[str, int]] = {}
    for kind, grids in at.states.items():
        if len(grids) < 2:
            continue
        names = list(grids)
        winner = np.stack([grids[n] for n in names]).argmax(axis=0)
        out[kind] = {n: int((winner == k).sum()) for k, n in enumerate(names)}
    return out


def raw_record(plan: KitPlan, corner: str, supply: float, tables: dict[str, list[ArcTables]],
               results: list[SweepResult]) -> dict:
    cells: dict[str, list] = {}
    for cname, arcs in tables.items():
        cells[cname] = []
        for at in arcs:
            a = at.arc
            cells[cname].append({
                "pin": a.pin, "position": a.position, "related_pin": a.related_pin,
                "timing_type": a.timing_type, "timing_sense": a.timing_sense, "when": a.when,
                "side": dict(a.side), "label": a.label(),
                "states": [dict(st) for st in a.states],
                "greatest_from": greatest_from(at),
                "stimuli": [{"input_rises": st.input_rises, "output_rises": st.output_rises,
                             "side": dict(st.side), "kind": st.kind} for st in a.stimuli],
                "tables": {k: {"template": a.table(k).template,
                               "index_1": list(a.table(k).index_1),
                               "index_2": list(a.table(k).index_2 or ()),
                               "values": v.tolist()} for k, v in at.values.items()},
            })
    runs = []
    for r in results:
        runs.append({"name": r.sweep.name, "cell": r.sweep.arc.cell, "arc": r.sweep.arc.label(),
                     "input_rises": r.sweep.input_rises,
                     "output_rises": r.sweep.output_rises, "side": dict(r.sweep.stimulus.side),
                     "kind": r.sweep.stimulus.kind, "seconds": r.seconds,
                     "transients": r.transients,
                     "points": [{"slew": s, "load": c, "delay": m.delay,
                                 "transition": m.transition, **m.raw}
                                for (s, c), m in r.values.items()]})
    return {"kit": plan.kit.name, "corner": corner, "supply": supply,
            "library": library_name(plan.kit.library, corner, supply),
            "time_unit": plan.header.time_unit, "header": plan.header.as_dict(),
            "cells": cells, "runs": runs}


def write_libraries(built: list[tuple[KitPlan, float, dict[str, list[ArcTables]]]],
                    decision: agreement.Decision | None, caps_doc: dict, corner: str,
                    output: Path, echo) -> list[Path]:
    """Write one supply library per (plan, supply, tables) of ``built``, each with the cells that
    ``decision`` keeps (every cell when no kit agreement was judged); a library none of whose
    cells is kept is not written.  ``caps_doc`` is {kit: {cell base: {pin: {supply_key:
    {"rise": pF, "fall": pF}}}}} as :func:`nadro.char.capacitance.collect` makes it."""
    written: list[Path] = []
    for plan, v, tables in built:
        kept = {c: t for c, t in tables.items()
                if decision is None or decision.keeps(plan.kit.name, corner, c)}
        name = library_name(plan.kit.library, corner, v)
        if not kept:
            echo(f"nadro char: {name}: every cell missed the kit agreement; no library written")
            continue
        measured = caps_doc[plan.kit.name]
        key = capacitance.supply_key(v)
        caps = {c: {pin: (by[key]["rise"], by[key]["fall"])
                    for pin, by in measured[plan.kit.base(c)].items()} for c in kept}
        groups = {c: {a.group_id() for a in plan.arcs[c]
                      if not decision.keeps_group(plan.kit.name, corner, c, a.group_id().label())}
                  for c in kept} if decision is not None else None
        lib = supply_library(plan.lib, plan.kit.library, corner, v, kept, caps, groups)
        written.append(atomic_write_text(Path(output) / f"{name}.lib", to_text(lib)))
    return written


def remove_stale(output: Path, libraries: list[Path], raw: list[Path]) -> list[Path]:
    """Remove from ``output`` the supply libraries (``<kit library>__<corner>.lib`` of any kit)
    and their raw results (``raw/<library>.json``) that this run did not write; every other
    file stays.  Returns what was removed."""
    from ..kits import KITS
    keep = {Path(p).resolve() for p in list(libraries) + list(raw)}
    prefixes = tuple(f"{k.library}__" for k in KITS.values())
    removed = []
    for folder, suffix in ((Path(output), ".lib"), (Path(output) / "raw", ".json")):
        if not folder.is_dir():
            continue
        for p in sorted(folder.iterdir()):
            if (p.is_file() and p.name.startswith(prefixes) and p.name.endswith(suffix)
                    and p.resolve() not in keep):
                p.unlink()
                removed.append(p)
    return removed


def characterise(kits: list[Kit], cells: list[str], corner: str, output: Path,
                 workers: int, supplies: list[float] | None = None, step: float = 0.040,
                 echo=None, record_unmet: bool = True,
                 models_folder: Path | None = None,
                 table_indices: tuple[int, ...] | None = None,
                 reuse: bool = True) -> CharResult:
    """Characterise ``cells`` in ``kits``; write libraries and raw results under ``output``.

    With ``reuse`` (the default) every finished ngspice run kept under ``<output>/runs/done``
    whose definition is unchanged is taken from there instead of being run again
    (:class:`nadro.tools.ngspice.RunPool`); the speed figures count only the runs made now.

    The pin capacitance runs of :mod:`nadro.char.capacitance` (output switching, rise and fall)
    share the worker pool with the delay sweeps; each library carries capacitance,
    rise_capacitance and fall_capacitance from them."""
    check_corner(corner)
    echo = echo or (lambda s: print(s, flush=True))
    output = Path(output)
    # Section 2: the list is checked whole (every cell, arc and device of every kit) before any run.
    check_cell_list(kits, cells, corner, "char")
    plans, problems = [], []
    for k in kits:
        try:
            plans.append(plan_kit(k, corner, cells, supplies, step, table_indices))
        except NadroError as e:
            problems.append(str(e))
    if problems:
        raise NadroError("\n".join(problems))
    sweeps: list[Sweep] = []
    for p in plans:
        sweeps += sweeps_for(p, corner, models_folder)
    cap_runs = []
    for p in plans:
        setups = [s for c in p.cells for s in capacitance.pin_setups(p.kit, c, corner)]
        cap_runs += capacitance.cap_jobs(setups, p.supplies, miller=False)
    npoints = sum(len(s.points) for s in sweeps)
    pool = RunPool(output / "runs", workers, echo=echo, reuse=reuse, spinit=spinit_text())
    jobs = list(sweeps) + cap_runs
    stored = pool.reusable(jobs)
    echo(f"nadro char: {len(kits)} kit(s), {len(cells)} cell(s), corner {corner}, "
         f"{len(sweeps)} delay runs ({npoints} points) and {len(cap_runs)} capacitance runs, "
         f"{workers} worker(s); "
         + (f"reused {stored} of {len(jobs)} runs (finished before, unchanged, in "
            f"{pool.cache.folder})" if reuse else "no finished run reused (reuse off)"))
    t0 = time.perf_counter()
    done = pool.map(jobs)
    wall = time.perf_counter() - t0
    results: list[SweepResult] = done[:len(sweeps)]
    reused_names = {r.sweep.name for r, f in zip(results, pool.reused_jobs) if f}
    caps_doc = capacitance.collect(cap_runs, done[len(sweeps):], miller=False)

    out = CharResult()
    comparisons: list[agreement.Comparison] = []
    at_nominal: list[tuple[str, str, str]] = []      # (kit, corner, cell) characterised at V0
    built: list[tuple[KitPlan, float, dict[str, list[ArcTables]], dict]] = []
    for plan in plans:
        for v in plan.supplies:
            tables: dict[str, list[ArcTables]] = {}
            mine = [r for r in results if r.sweep.kit == plan.kit and r.sweep.supply == v]
            for cname in plan.cells:
                tables[cname] = [arc_tables(a, [r for r in mine if r.sweep.arc is a])
                                 for a in plan.arcs[cname]]
            raw = raw_record(plan, corner, v, tables, mine)
            for run in raw["runs"]:     # taken from runs/done (its seconds are then 0)
                run["reused"] = run["name"] in reused_names
            name = library_name(plan.kit.library, corner, v)
            out.raw.append(atomic_write_text(output / "raw" / f"{name}.json",
                                             json.dumps(raw, indent=1)))
            if abs(v - plan.header.nom_voltage) < 1e-9:
                comparisons += agreement.compare_raw(raw, str(out.raw[-1]))
                at_nominal += [(plan.kit.name, corner, c) for c in plan.cells]
            built.append((plan, v, tables, raw))
    # Section 9 and 10: a cell whose own model misses the kit agreement is left out of every
    # written library of its kit and corner, and stands on the unmet list with its measured
    # error; the per-kit median over every characterised cell (left-out ones included) is a gate.
    decision = agreement.decide(comparisons, characterised=at_nominal) if at_nominal else None
    out.libraries = write_libraries([(p, v, t) for p, v, t, _ in built], decision, caps_doc,
                                    corner, output, echo)
    # A folder holds the libraries of one run: those of an earlier run that this one did not
    # write (another step, kit or corner) go, so that droop and correlate, which read every
    # library of the folder, read this run's only.
    out.removed = remove_stale(output, out.libraries, out.raw)
    if out.removed:
        echo(f"nadro char: removed {len(out.removed)} file(s) of an earlier run that this run did "
             f"not write: {', '.join(p.name for p in out.removed)}")
    # Reused runs (finished in an earlier invocation) take no ngspice time now: the speed figures
    # of section 12 count only the runs made now; the transients per entry count every delay run.
    flags = pool.reused_jobs
    reused_runs = sum(flags)
    new_sweeps = [r for r, f in zip(results, flags) if not f]
    new_caps = sum(1 for f in flags[len(sweeps):] if not f)
    delay_transients = sum(r.transients for r in new_sweeps)
    reused_delay_transients = sum(r.transients for r, f in zip(results, flags) if f)
    transients = delay_transients + new_caps
    new_points = sum(len(r.sweep.points) for r in new_sweeps)
    # Section 12: delay-table entries are the entries of the cell_rise and cell_fall tables of
    # every arc at every supply (one transient measures an entry and its transition).
    entries = sum(len(t.points())
                  for p in plans for _ in p.supplies for c in p.cells for a in p.arcs[c]
                  for t in a.tables if t.kind in DELAY_KIND.values())
    st = pool.stats
    per_cell: dict[str, dict[str, dict[str, int]]] = {}
    for r in results:
        c = per_cell.setdefault(r.sweep.kit.name, {}).setdefault(
            r.sweep.kit.base(r.sweep.arc.cell), {"delay": 0, "capacitance": 0, "transients": 0})
        c["delay"] += 1
        c["transients"] += r.transients
    for j in cap_runs:
        c = per_cell.setdefault(j.setup.kit.name, {}).setdefault(
            j.setup.base, {"delay": 0, "capacitance": 0, "transients": 0})
        c["capacitance"] += 1
    out.stats = {
        "kits": [k.name for k in kits], "cells": cells, "corner": corner,
        "supplies": {p.kit.name: p.supplies for p in plans}, "workers": workers,
        "runs": len(done), "delay_runs": len(results), "capacitance_runs": len(cap_runs),
        # per kit and cell: ngspice runs (delay, capacitance) and the delay runs' transients,
        # reused runs included (the cost of the side-input states, section 6)
        "runs_per_cell": per_cell,
        "points": npoints, "transients": transients,
        "delay_transients": delay_transients, "delay_table_entries": entries,
        "transients_per_entry": ((delay_transients + reused_delay_transients) / entries
                                 if entries else None),
        "reuse": reuse, "reused_runs": reused_runs, "new_runs": len(done) - reused_runs,
        "new_points": new_points, "reused_transients": reused_delay_transients + (
            len(cap_runs) - new_caps),
        "wall_seconds": wall, "ngspice_seconds": st.ngspice_seconds,
        "points_per_second_per_core": (new_points / wall / workers
                                       if wall > 0 and new_points else None),
        "transients_per_second_per_core": (transients / wall / workers
                                           if wall > 0 and transients else None),
        "overhead": wall / (st.ngspice_seconds / workers) if st.ngspice_seconds > 0 else None,
        "three_state_disable_resistor_ohm": DISABLE_RESISTOR_OHM,
        "table_indices": list(table_indices) if table_indices is not None else None,
    }
    if decision is not None:
        out.decision = decision
        out.verdicts = decision.verdicts
        out.kit_verdicts = decision.kit_verdicts
        echo(agreement.report(decision.verdicts, comparisons, decision.kit_verdicts,
                              decision.group_verdicts).rstrip())
        # "ok": the cell is written (its own median and every group not left out alone passed)
        out.stats["kit_agreement"] = [
            {"kit": v.kit, "cell": v.cell, "corner": v.corner,
             "ok": decision.keeps(v.kit, v.corner, v.cell), "median_ok": v.ok,
             "median_abs": v.median_abs, "by_kind": v.by_kind,
             "signed_by_kind": v.signed_by_kind, "problems": v.problems,
             "groups_missed": [g.group for g in decision.groups_missed(v.kit, v.corner, v.cell)]}
            for v in decision.verdicts]
        out.stats["kit_agreement_groups"] = [
            {"kit": g.kit, "cell": g.cell, "corner": g.corner, "group": g.group,
             "timing_type": g.timing_type, "ok": g.ok, "median_abs": g.median_abs,
             "entries": g.entries, "by_kind": g.by_kind, "problems": g.problems,
             "written": decision.keeps_group(g.kit, g.corner, g.cell, g.group)}
            for g in decision.group_verdicts]
        out.stats["kit_agreement_per_kit"] = [
            {"kit": k.kit, "corner": k.corner, "ok": k.ok, "median_abs": k.median_abs,
             "entries": k.entries, "cells": k.cells, "left_out": k.left_out,
             "problems": k.problems} for k in decision.kit_verdicts]
        if record_unmet:
            # Section 10: the verdicts stay with their run, under <output>/results/, where
            # nadro unmet reads them (nadro unmet --results <output>).
            agreement.record_misses(decision, results=output / "results")
    atomic_write_text(output / "raw" / "char_run.json", json.dumps(out.stats, indent=1))
    agreement_text = (agreement.report(decision.verdicts, comparisons, decision.kit_verdicts,
                                       decision.group_verdicts)
                      if decision is not None else "")
    atomic_write_text(output / "report.txt",
                      char_report(plans, corner, out, agreement_text, output,
                                  states_text(built, caps_doc)))
    return out


def states_text(built: list, caps_doc: dict) -> str:
    """The side-input states of the report (section 6): per kit, every timing group measured in
    several states, with how many entries of each written table each state gave; and every pin
    whose capacitance was measured in several states, with the state of each written value.
    Read at each kit's highest supply."""
    lines = ["side-input states (section 6): a timing group without when that several states "
             "sensitise is measured in each, and each entry written is the greatest over them "
             "(delay and transition each on its own); entries of each table per state, at the "
             "highest supply:"]
    top: dict[str, tuple] = {}
    for plan, v, tables, raw in built:
        if plan.kit.name not in top or v > top[plan.kit.name][1]:
            top[plan.kit.name] = (plan, v, raw)
    any_group = False
    for kit, (plan, v, raw) in sorted(top.items()):
        for cell, arcs in raw["cells"].items():
            for arc in arcs:
                if not arc.get("greatest_from"):
                    continue        # one state per output edge
                any_group = True
                states = "; ".join(" ".join(f"{p}={x}" for p, x in st.items())
                                   for st in arc["states"])
                per = ", ".join(f"{kind}: " + ", ".join(f"{n} {c}" for n, c in by.items())
                                for kind, by in sorted(arc["greatest_from"].items()))
                lines.append(f"  {kit} {plan.kit.base(cell)} {arc['label']}: states {states}; "
                             f"greatest from {per} (at {v:.2f} V)")
    if not any_group:
        lines.append("  (no timing group has several)")
    lines.append("pin capacitance (section 6): rise_capacitance and fall_capacitance each the "
                 "greatest over the states in which the pin's edge switches the output:")
    any_pin = False
    for kit, (plan, v, raw) in sorted(top.items()):
        for cell, pins in caps_doc.get(kit, {}).items():
            for pin, by in pins.items():
                e = by.get(capacitance.supply_key(v))
                if e is None or len(e.get("states", [])) < 2:
                    continue
                any_pin = True
                lines.append(f"  {kit} {cell} {pin}: states {'; '.join(e['states'])}; "
                             f"rise_capacitance from {e['rise_state']}, fall_capacitance from "
                             f"{e['fall_state']} (at {v:.2f} V)")
    if not any_pin:
        lines.append("  (no pin has several)")
    return "\n".join(lines)


def char_report(plans: list[KitPlan], corner: str, res: CharResult, agreement_text: str,
                output: Path, states: str = "") -> str:
    """The written libraries' report (``<output>/report.txt``): what was run, what each library
    holds (and the timing groups left out), the netlist variant, the three_state_disable
    resistor, the side-input states, the kit agreement."""
    s = res.stats
    lines = [f"nadro char report: {output}",
             f"corner {corner}; kits {', '.join(p.kit.name for p in plans)}; "
             f"cells {', '.join(s['cells'])}",
             ("tables: whole, on the kit tables' own axes" if s.get("table_indices") is None else
              f"tables: a proof run, each table at positions {s['table_indices']} of its "
              "index_1 and index_2 only"),
             "netlist variant: plain (the kit netlists of the specification, section 3; "
             "the extracted variant of section 13 is not built)",
             f"three_state_disable (section 6): the output carries no load capacitor, only a "
             f"{DISABLE_RESISTOR_OHM / 1e3:g} kOhm resistor ({DISABLE_RESISTOR_OHM:g} ohm) to "
             f"the opposite rail; the delay ends when it has moved {DISABLE_MOVE_PCT:g} % of the "
             "supply from its driven level; one run point per input transition, its value "
             "written for every load of the kit table's load axis; its transitions are not "
             "measured (a released output makes no driven edge) and are written as one scalar 0",
             f"runs: {s['runs']} ngspice runs ({s['delay_runs']} delay, {s['capacitance_runs']} "
             f"capacitance), {s['reused_runs']} of them reused (finished in an earlier run of "
             f"the same definition), {s['transients']} transients made now, "
             f"{s['wall_seconds']:.1f} s wall on {s['workers']} worker(s), ngspice "
             f"{s['ngspice_seconds']:.1f} s (the reused runs take none)",
             "libraries:"]
    written = {p.stem for p in res.libraries}
    for plan in plans:
        for v in plan.supplies:
            name = library_name(plan.kit.library, corner, v)
            kept = [plan.kit.base(c) for c in plan.cells
                    if res.decision is None or res.decision.keeps(plan.kit.name, corner, c)]
            left = [plan.kit.base(c) for c in plan.cells if plan.kit.base(c) not in kept]
            lines.append(f"  {name}.lib: {'written' if name in written else 'not written'}; "
                         f"cells {', '.join(kept) or 'none'}"
                         + (f"; left out (kit agreement missed): {', '.join(left)}" if left else ""))
    d = res.decision
    if d is not None:
        lines.append("timing groups left out of every written library of their kit (kit "
                     "agreement per timing group, section 9):")
        for g in d.groups_left_out:
            alone = g.alone and (g.kit, g.corner, g.cell) not in d.left_out
            lines.append(f"  {g.kit} {g.cell.split('__', 1)[-1]} {g.group}: median |error| "
                         f"{g.median_text()}; "
                         + ("left out alone, the cell kept" if alone else
                            "left out with its cell"))
        if not d.groups_left_out:
            lines.append("  none")
    if states:
        lines.append(states)
    if agreement_text:
        lines.append(agreement_text.rstrip())
    else:
        lines.append("kit agreement: not judged (no supply was the corner's own voltage)")
    return "\n".join(lines) + "\n"


def exit_status(decision: agreement.Decision | None) -> tuple[int, list[str]]:
    """The exit status of ``nadro char`` and its messages for standard error: 1 when a per-kit
    kit agreement gate missed (section 9), naming the kit, corner and median; 0 otherwise (also
    when no kit agreement was judged: no supply was the corner's own voltage)."""
    if decision is None or decision.ok:
        return 0, []
    return 1, [f"nadro char: per-kit kit agreement missed: kit {k.kit}, corner {k.corner}: "
               f"{k.reason()}" for k in decision.missed_kits]


def parse_table_indices(text: str) -> tuple[int, ...]:
    """``0,3,-1`` -> (0, 3, -1); anything else is an error naming the option."""
    try:
        out = tuple(int(x) for x in text.split(","))
    except ValueError:
        raise NadroError(f"--table-indices {text!r}: not a comma-separated list of integers "
                         "(e.g. 0,3,-1)") from None
    if not out:
        raise NadroError("--table-indices: no position given")
    return out


def char_command(args) -> int:
    check_output(args.output, folder=True)     # before any run: a bad -o fails first (section 2)
    kits = parse_kits(args.kit)
    cells = read_cell_list(args.cells)
    corner = check_corner(args.corner)
    step = parse_step(args.vdd_steps)
    supplies = parse_supplies(args.supplies) if getattr(args, "supplies", None) else None
    if supplies is not None:
        for kit in kits:
            check_supply_range(supplies, read_header(kit, corner).nom_voltage,
                               f"--supplies {args.supplies} (kit {kit.name}, corner {corner})")
    workers = args.jobs if args.jobs and args.jobs > 0 else available_cores()
    indices = parse_table_indices(args.table_indices) \
        if getattr(args, "table_indices", None) else None
    res = characterise(kits, cells, corner, Path(args.output), workers, supplies, step,
                       echo=lambda s: print(s, flush=True), table_indices=indices)
    s = res.stats
    print(f"nadro char: wrote {len(res.libraries)} libraries to {args.output}")
    for p in res.libraries:
        print(f"  {p}")
    def fig(x, f: str) -> str:
        return "-" if x is None else format(x, f)
    reused = s.get("reused_runs", 0)
    print(f"nadro char: {s['runs']} ngspice runs, reused {reused} of {s['runs']} runs; "
          f"{s['points']} points, {s['transients']} transients made now "
          f"in {s['wall_seconds']:.1f} s wall on {s['workers']} worker(s); "
          f"ngspice {s['ngspice_seconds']:.1f} s; "
          f"{fig(s['transients_per_second_per_core'], '.2f')} transients/s/core "
          f"({fig(s['points_per_second_per_core'], '.2f')} points/s/core); overhead "
          f"{fig(s['overhead'], '.3f')} x ngspice time / workers"
          + (" (speed figures of the runs made now only)" if reused else ""))
    d = res.decision
    if d is not None and d.left_out:
        missed = ", ".join(f"{k} {c}" for k, _, c in sorted(d.left_out))
        print(f"nadro char: kit agreement missed by {missed}: left out of the written "
              "libraries and recorded on the unmet list")
    alone = [g for g in (d.groups_left_out if d is not None else [])
             if (g.kit, g.corner, g.cell) not in d.left_out]
    if alone:
        print("nadro char: timing groups left out alone, their cells kept (kit agreement per "
              "timing group): " + "; ".join(f"{g.kit} {g.cell} {g.group} ({g.median_text()})"
                                            for g in alone))
    code, msgs = exit_status(res.decision)
    for m in msgs:
        print(m, file=sys.stderr)
    return code
