"""Characterisation benchmark (specification, section 12), run by ``make bench``.

One fixed job, nand3_4 in hd and hdll at the six tt steps, run twice: with one worker and with
one worker per core.  Figures: transients per second per core, the overhead (wall time against
the ngspice time of the job's own decks divided by the workers), the parallel efficiency
(one-worker wall time / (cores x all-core wall time)) and the transients per delay-table entry
(every tran command of the delay runs, window search included, over the entries of the
cell_rise and cell_fall tables of every arc at every supply).  The limits are those of
:mod:`nadro.limits`; :func:`nadro.unmet.bench_rows` judges the report.

The whole cell list (section 12, "the whole cell list, both kits, tt, six steps: at most 10
minutes on 8 cores"): one ``nadro char`` run of the main job's list (``cells.txt``) in hd and
hdll at the six tt steps, with one worker per core of this machine (:func:`bench_whole_list`).
Its wall time is recorded with the core count it ran on and never rescaled to another;
:func:`nadro.unmet.whole_list_rows` judges it only when the run held the whole list on 8 cores.

No benchmark figure comes from a reused run: every ``nadro char`` run of a benchmark starts in a
new, empty temporary output folder, so that its ``runs/done`` holds no finished run to reuse; it
keeps its finished runs there as ``nadro char`` always does (that cost is part of the measured
wall time), and :func:`_fresh` refuses a result that reused a run all the same.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from .. import limits
from ..errors import NadroError
from ..fileio import read_cell_list
from ..kits import parse_kits
from ..tools.ngspice import available_cores
from .run import characterise

JOB = {"kits": "hd,hdll", "cells": ["nand3_4"], "corner": "tt_025C_1v80"}
REPO = Path(__file__).resolve().parents[2]
CELLS = REPO / "cells.txt"          # the main job's cell list (make char)
WHOLE_LIST = {"kits": "hd,hdll", "corner": "tt_025C_1v80"}


def _fresh(stats: dict) -> dict:
    """``stats`` of a benchmark run, which must have made every one of its runs now."""
    if stats.get("reused_runs", 0):
        raise NadroError("a benchmark run reused finished runs: its figures would not be "
                         "measured")
    return stats


def _run(workers: int) -> dict:
    with tempfile.TemporaryDirectory(prefix="nadro-bench-") as tmp:
        res = characterise(parse_kits(JOB["kits"]), JOB["cells"], JOB["corner"], Path(tmp),
                           workers, echo=lambda s: None, record_unmet=False)
    return _fresh(res.stats)


def bench_char(cores: int | None = None) -> dict:
    cores = cores or available_cores()
    one = _run(1)
    many = _run(cores)
    eff = one["wall_seconds"] / (cores * many["wall_seconds"])
    return {"job": f"nand3_4, kits {JOB['kits']}, {JOB['corner']}, six steps", "cores": cores,
            "runs": many["runs"], "transients": many["transients"],
            "one_worker_wall": one["wall_seconds"], "all_cores_wall": many["wall_seconds"],
            "one_worker_ngspice": one["ngspice_seconds"], "all_cores_ngspice": many["ngspice_seconds"],
            "transients_per_second_per_core": many["transients_per_second_per_core"],
            "overhead": many["overhead"], "overhead_one_worker": one["overhead"],
            "efficiency": eff,
            "delay_table_entries": many["delay_table_entries"],
            "delay_transients": many["delay_transients"],
            "delay_transients_one_worker": one["delay_transients"],
            "transients_per_entry": many["delay_transients"] / many["delay_table_entries"]}


def format_char(c: dict) -> str:
    return (f"characterisation: {c['job']}: {c['runs']} ngspice runs, {c['transients']} transients\n"
            f"  one worker       {c['one_worker_wall']:8.1f} s wall, overhead {c['overhead_one_worker']:.3f}\n"
            f"  {c['cores']} workers        {c['all_cores_wall']:8.1f} s wall, overhead {c['overhead']:.3f} "
            f"(limit {limits.CHAR_OVERHEAD:g})\n"
            + (f"  ngspice time of the decks: {c['one_worker_ngspice']:.1f} s with one worker, "
               f"{c['all_cores_ngspice']:.1f} s with {c['cores']}\n" if "one_worker_ngspice" in c else "")
            + f"  {c['transients_per_second_per_core']:.2f} transients/s/core; parallel efficiency "
            f"{c['efficiency'] * 100:.1f} % (limit {limits.PARALLEL_EFFICIENCY * 100:g} %)\n"
            + f"  {c['delay_transients']} transients of the delay runs for {c['delay_table_entries']} "
            f"delay-table entries: {c['transients_per_entry']:.3f} per entry "
            f"(limit {limits.TRANSIENTS_PER_ENTRY:g})\n")


def bench_whole_list(cells_file: Path | None = None, cores: int | None = None) -> dict:
    """Wall time of one ``nadro char`` run of the cells of ``cells_file`` (default cells.txt) in
    hd and hdll at the six tt steps, with ``cores`` workers (default: this machine's cores,
    :func:`nadro.tools.ngspice.available_cores`), in a temporary folder (nothing is recorded on
    the unmet list).  A run that fails is recorded with its error, not a time."""
    cells_file = Path(cells_file) if cells_file else CELLS
    cores = cores or available_cores()
    head = {"cells_file": str(cells_file.relative_to(REPO)) if cells_file.is_relative_to(REPO)
            else str(cells_file), "kits": WHOLE_LIST["kits"].split(","),
            "corner": WHOLE_LIST["corner"], "cores": cores, "workers": cores}
    try:
        cells = read_cell_list(cells_file)
        head["cells"] = cells
        with tempfile.TemporaryDirectory(prefix="nadro-bench-whole-") as tmp:
            res = characterise(parse_kits(WHOLE_LIST["kits"]), cells, WHOLE_LIST["corner"],
                               Path(tmp), cores, echo=lambda s: None, record_unmet=False)
        st = _fresh(res.stats)
    except NadroError as e:
        return head | {"error": str(e)}
    d = res.decision
    left_out = sorted(f"{k} {c}" for k, _, c in d.left_out) if d is not None else []
    groups_out = ([f"{g.kit} {g.cell} {g.group}" for g in d.groups_left_out
                   if (g.kit, g.corner, g.cell) not in d.left_out] if d is not None else [])
    return head | {"supplies": st["supplies"], "wall_seconds": st["wall_seconds"],
                   "ngspice_seconds": st["ngspice_seconds"], "runs": st["runs"],
                   "delay_runs": st["delay_runs"], "capacitance_runs": st["capacitance_runs"],
                   "transients": st["transients"], "overhead": st["overhead"],
                   "delay_transients": st["delay_transients"],
                   "delay_table_entries": st["delay_table_entries"],
                   "transients_per_entry": st["transients_per_entry"],
                   "runs_per_cell": st["runs_per_cell"],
                   "kit_agreement_left_out": left_out,
                   "kit_agreement_groups_left_out": groups_out}


def format_whole_list(w: dict) -> str:
    """The whole-list lines of the report: the cells, kits and steps run, the wall time and the
    core count of this machine (the limit is for 8 cores; no rescaling)."""
    cells = w.get("cells")
    what = (f"{len(cells)} cells of {w['cells_file']} ({', '.join(cells)})" if cells
            else w["cells_file"])
    head = f"whole cell list: nadro char of {what}, kits {','.join(w['kits'])}, {w['corner']}"
    if "error" in w:
        return f"{head}\n  not measured: the run failed: {w['error']}\n"
    steps = "/".join(str(n) for n in sorted({len(v) for v in w["supplies"].values()}))
    wall = w["wall_seconds"]
    lines = [f"{head}, {steps} steps",
             f"  {w['cores']} workers on this machine's {w['cores']} cores: {wall:8.1f} s wall "
             f"({wall / 60:.2f} min; limit {limits.WHOLE_LIST_MINUTES:g} min on "
             f"{limits.WHOLE_LIST_CORES} cores, not rescaled)",
             f"  {w['runs']} ngspice runs, {w['transients']} transients, ngspice time "
             f"{w['ngspice_seconds']:.1f} s, overhead {w['overhead']:.3f}"]
    if "transients_per_entry" in w:
        lines.append(f"  {w['delay_transients']} transients of the delay runs for "
                     f"{w['delay_table_entries']} delay-table entries: "
                     f"{w['transients_per_entry']:.3f} per entry (limit "
                     f"{limits.TRANSIENTS_PER_ENTRY:g})")
    if w.get("runs_per_cell"):
        lines.append("  runs per cell (delay runs, one per arc, output edge, side-input state "
                     "and step; capacitance runs; transients of the delay runs):")
        lines.append(f"    {'kit':<5} {'cell':<9} {'delay':>6} {'cap':>5} {'transients':>10}")
        for kit, cells in sorted(w["runs_per_cell"].items()):
            for cell, n in sorted(cells.items()):
                lines.append(f"    {kit:<5} {cell:<9} {n['delay']:6d} {n['capacitance']:5d} "
                             f"{n['transients']:10d}")
    if w.get("kit_agreement_left_out"):
        lines.append("  left out for missing their kit agreement: "
                     + ", ".join(w["kit_agreement_left_out"]))
    if w.get("kit_agreement_groups_left_out"):
        lines.append("  timing groups left out alone (kit agreement per timing group): "
                     + "; ".join(w["kit_agreement_groups_left_out"]))
    return "\n".join(lines) + "\n"
