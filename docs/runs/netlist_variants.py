"""The kit agreement of nand3_4 at 1.80 V with the plain netlist as nadro converts it, and with
the netlist variants that docs/kit-agreement.md reports as tried and not adopted.

Run from the repository (the venv made by `bash .ci/setup`):

    .venv/bin/python docs/runs/netlist_variants.py VARIANT [--jobs N] [-o DIR]

VARIANT is one of:

plain                 the netlists as nadro converts them (specification, section 3)
hdll-sasbsd-metres    hdll: the CDL's sa, sb, sd kept, converted from micrometres to metres
hdll-sasbsd-unscaled  hdll: the CDL's sa, sb, sd kept as written (0.265 read as 0.265 m)
hd-geometry           hd: as = ad = w x 0.29 um, ps = pd = 2 (w + 0.29 um) on every device

The variant is made here, in this script's own process, by changing nadro.spice.netlist's lists
of kept and dropped CDL parameters or by editing the hd subcircuit text before it is used; the
product has no switch for it.  The run is `nadro char` of nand3_4 in one kit at 1.80 V only
(tt_025C_1v80), written under DIR (default: a new folder under /tmp), with nothing recorded on
the unmet list; it prints the kit-agreement line of the cell (median |error| over the 588
entries of cell_rise, cell_fall, rise_transition and fall_transition, and per table kind).
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
from pathlib import Path

from nadro.char.run import characterise
from nadro.kits import get_kit
from nadro.spice import netlist

VARIANTS = {"plain": "hd,hdll", "hdll-sasbsd-metres": "hdll", "hdll-sasbsd-unscaled": "hdll",
            "hd-geometry": "hd"}
DIFFUSION_UM = 0.29     # the diffusion length assumed by hd-geometry


def _hd_geometry(cell: netlist.CellNetlist) -> netlist.CellNetlist:
    lines = []
    for line in cell.text.splitlines():
        m = re.search(r"\bw=([0-9.eE+-]+)u\b", line)
        if line.startswith(("X", "x")) and m:
            w = float(m.group(1)) * 1e-6                   # um once .option scale=1e-6 applies
            area, perim = w * DIFFUSION_UM, 2 * (w + DIFFUSION_UM)
            line += f" as={area:.6g} ad={area:.6g} ps={perim:.6g} pd={perim:.6g}"
        lines.append(line)
    return netlist.CellNetlist(cell.name, cell.ports, "\n".join(lines) + "\n", cell.devices,
                               cell.source + " (hd-geometry variant)")


def apply(variant: str) -> None:
    if variant == "hdll-sasbsd-metres":
        netlist.CDL_KEEP_METRES = ("sa", "sb", "sd")
        netlist.CDL_DROP = tuple(p for p in netlist.CDL_DROP if p not in ("sa", "sb", "sd"))
    elif variant == "hdll-sasbsd-unscaled":
        netlist.CDL_KEEP = netlist.CDL_KEEP + ("sa", "sb", "sd")
        netlist.CDL_DROP = tuple(p for p in netlist.CDL_DROP if p not in ("sa", "sb", "sd"))
    elif variant == "hd-geometry":
        plain = netlist.extract_spice
        netlist.extract_spice = lambda path, cell: _hd_geometry(plain(path, cell))
    elif variant != "plain":
        raise SystemExit(f"unknown variant {variant!r}: one of {', '.join(VARIANTS)}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("variant", choices=sorted(VARIANTS))
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("-o", "--output", default=None)
    a = ap.parse_args(argv)
    apply(a.variant)
    out = Path(a.output or tempfile.mkdtemp(prefix=f"nadro-{a.variant}-"))
    kits = [get_kit(k) for k in VARIANTS[a.variant].split(",")]
    res = characterise(kits, ["nand3_4"], "tt_025C_1v80", out, a.jobs, supplies=[1.80],
                       echo=lambda s: None, record_unmet=False)
    print(f"variant {a.variant}, output {out}")
    for v in res.verdicts:
        print("  " + v.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
