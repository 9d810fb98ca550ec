"""Supply libraries in a --libs folder, and the renamed copies an OpenSTA session needs.

Characterised libraries are one file per kit, corner and step, named after the library
(section 5): ``<libs>/sky130_fd_sc_hd__tt_025C_1v76.lib`` (or ``.lib.gz``), cells under the kit's
own names.  The steps are those of the libraries found there (nadro.supply.SupplyGrid.
from_libraries, section 7), never assumed.  For a session that mixes supplies, each library is
copied into the run folder with its cells suffixed by the step (``sky130_fd_sc_hd__nand3_4_1v76``),
and one library is copied under the name ``nadro_link_<kit>`` to link the netlist, which uses the
kit's names.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import NadroError
from ..kits import Kit
from ..liberty import edit
from ..liberty.parser import parse_file
from ..liberty.writer import write_file
from ..supply import SupplyGrid, cell_suffix, library_name, nominal_voltage, vround


@dataclass(frozen=True)
class StepLibrary:
    kit: Kit
    corner: str
    v: float
    path: Path

    @property
    def name(self) -> str:
        return library_name(self.kit.library, self.corner, self.v)

    @property
    def suffix(self) -> str:
        return cell_suffix(self.v)

    def suffixed_cell(self, cell: str) -> str:
        return cell + self.suffix


def step_library(grid: SupplyGrid, kit: Kit, v: float) -> StepLibrary:
    """The library of step ``v`` of a grid read from a --libs folder (SupplyGrid.from_libraries)."""
    return StepLibrary(kit=kit, corner=grid.corner, v=vround(v), path=grid.library(v))


def write_suffixed(lib: StepLibrary, out_dir: Path) -> Path:
    """A copy of ``lib`` whose cells carry the step's suffix; its library name is kept."""
    tree = parse_file(lib.path)
    if tree.name != lib.name:
        raise NadroError(f"{lib.path}: library is named {tree.name}, expected {lib.name} (the file's stem)")
    out = out_dir / f"{lib.name}{lib.suffix}.lib"
    write_file(edit.suffix_cells(tree, lib.suffix), out)
    return out


def write_link(lib: StepLibrary, out_dir: Path) -> tuple[Path, str]:
    """A copy of ``lib`` under the library name ``nadro_link_<kit>``, cells under the kit's names."""
    name = f"nadro_link_{lib.kit.name}"
    out = out_dir / f"{name}.lib"
    write_file(edit.rename_library(parse_file(lib.path), name), out)
    return out, name
