"""The two kits of the specification, section 3: where their Liberty and netlists are installed.

Nothing of a kit is copied into the repository; paths are read under $PDK_ROOT.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from .errors import NadroError

# Corners in order of work, with the model section of each corner's process (section 3).
CORNERS: dict[str, str] = {
    "tt_025C_1v80": "tt",
    "ss_n40C_1v44": "ss",
    "ff_100C_1v95": "ff",
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NadroError("PDK_ROOT is not set: nadro reads the kits where they are installed")
    path = Path(root)
    if not path.is_dir():
        raise NadroError(f"PDK_ROOT={root}: no such folder")
    return path


@dataclass(frozen=True)
class Kit:
    name: str          # short name used on the command line: hd, hdll
    library: str       # the kit's library prefix: sky130_fd_sc_hd
    liberty_rel: str   # shipped Liberty, relative to $PDK_ROOT, with {corner}
    netlist_rel: str   # plain netlist, relative to $PDK_ROOT
    netlist_format: str  # "spice" (hd) or "cdl" (hdll)

    def liberty(self, corner: str) -> Path:
        check_corner(corner)
        return pdk_root() / self.liberty_rel.format(corner=corner)

    def netlist(self) -> Path:
        return pdk_root() / self.netlist_rel

    def cell(self, base: str) -> str:
        """Full kit cell name of a base name: nand3_4 -> sky130_fd_sc_hd__nand3_4."""
        return f"{self.library}__{base}"

    def base(self, cell: str) -> str:
        prefix = f"{self.library}__"
        if not cell.startswith(prefix):
            raise NadroError(f"cell {cell!r} is not a {self.name} cell (prefix {prefix})")
        return cell[len(prefix):]


KITS: dict[str, Kit] = {
    "hd": Kit(
        name="hd",
        library="sky130_fd_sc_hd",
        liberty_rel="sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        netlist_rel="sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        netlist_format="spice",
    ),
    "hdll": Kit(
        name="hdll",
        library="sky130_fd_sc_hdll",
        liberty_rel="sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
        netlist_rel="sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
        netlist_format="cdl",
    ),
}


def check_corner(corner: str) -> str:
    if corner not in CORNERS:
        raise NadroError(f"unknown corner {corner!r}: known corners are {', '.join(CORNERS)}")
    return corner


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise NadroError(f"unknown kit {name!r}: known kits are {', '.join(KITS)}") from None


def parse_kits(text: str) -> list[Kit]:
    """Parse a comma-separated kit list such as ``hd,hdll``; the order is kept."""
    names = [n.strip() for n in text.split(",") if n.strip()]
    if not names:
        raise NadroError("no kit given: use --kit hd,hdll")
    return [get_kit(n) for n in names]


def kit_of_cell(cell: str) -> Kit:
    """The kit a full cell name belongs to (longest prefix first: hdll before hd)."""
    for kit in sorted(KITS.values(), key=lambda k: -len(k.library)):
        if cell.startswith(kit.library + "__"):
            return kit
    raise NadroError(f"cell {cell!r} belongs to no known kit ({', '.join(KITS)})")
