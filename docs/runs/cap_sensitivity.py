"""How much the charge of nadro's pin-capacitance runs moves with the input slew and the output
load that nadro.char.capacitance chooses (docs/capacitance.md).

Run from the repository (the venv made by `bash .ci/setup`):

    .venv/bin/python docs/runs/cap_sensitivity.py [--kit hd] [--pin A] [--supply 1.80] [--jobs 3]

For one pin of nand3_4, output switching, rising and falling input, it runs nadro's own
capacitance deck (nadro.char.capacitance.CapRun) at the chosen point (the smallest slew of the
arc table's slew axis, the middle of its load axis) and with the slew, or the load, moved to
other values of the same axes, and prints each capacitance and its change from the chosen point.
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
import tempfile
from pathlib import Path

from nadro.char import capacitance as cap
from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.kits import get_kit

CORNER = "tt_025C_1v80"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--kit", default="hd")
    ap.add_argument("--pin", default="A")
    ap.add_argument("--supply", type=float, default=1.80)
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    kit = get_kit(a.kit)
    setup = next(s for s in cap.pin_setups(kit, "nand3_4", CORNER) if s.pin == a.pin)
    lib = kit_library(kit, CORNER, ["nand3_4"])
    arc = next(x for x in cell_arcs(lib, kit.cell("nand3_4")) if x.related_pin == a.pin)
    table = arc.table("cell_rise")
    slews, loads = list(table.index_1), list(table.index_2)
    points = [("chosen", setup.slew, setup.load)]
    points += [(f"slew {s:g}", s, setup.load) for s in slews if s != setup.slew][3:5]
    points += [(f"load {c:g}", setup.slew, c) for c in (loads[0], loads[-1])]
    jobs, names = [], []
    for name, slew, load in points:
        s = dataclasses.replace(setup, slew=slew, load=load)
        for rising in (True, False):
            jobs.append(cap.CapRun(s, a.supply, cap.SWITCHING, rising))
            names.append((name, "rise" if rising else "fall"))
    with tempfile.TemporaryDirectory(prefix="nadro-capsens-") as tmp:
        results, _ = cap.run_jobs(jobs, a.jobs, Path(tmp), echo=lambda s: None)
    base = {edge: r.capacitance for (name, edge), r in zip(names, results) if name == "chosen"}
    unit = setup.header.cap_unit_f
    print(f"{a.kit} nand3_4 pin {a.pin}, {a.supply:.2f} V, output switching, {CORNER}")
    print(f"  {'point':<14} {'edge':<5} {'fF':>8} {'change':>8}")
    for (name, edge), r in zip(names, results):
        c = r.capacitance
        print(f"  {name:<14} {edge:<5} {c * unit * 1e15:8.4f} {(c / base[edge] - 1) * 100:+7.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
