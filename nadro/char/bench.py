"""Characterisation benchmark (specification, section 12), run by ``make bench``.

One fixed job, nand3_4 in hd and hdll at the six tt steps, run twice: with one worker and with
one worker per core.  Figures: transients per second per core, the overhead (wall time against
the ngspice time of the job's own decks divided by the workers), the parallel efficiency
(one-worker wall time / (cores x all-core wall time)) and the transients per delay-table entry
(every tran command of the delay runs, window search included, over the entries of the
cell_rise and cell_fall tables of every arc at every supply).  The limits are those of
:mod:`nadro.limits`; :func:`nadro.unmet.bench_rows` judges the report.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from .. import limits
from ..kits import parse_kits
from ..spice.runner import available_cores
from .run import characterise

JOB = {"kits": "hd,hdll", "cells": ["nand3_4"], "corner": "tt_025C_1v80"}


def _run(workers: int) -> dict:
    with tempfile.TemporaryDirectory(prefix="nadro-bench-") as tmp:
        res = characterise(parse_kits(JOB["kits"]), JOB["cells"], JOB["corner"], Path(tmp),
                           workers, echo=lambda s: None, record_unmet=False)
    return res.stats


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
