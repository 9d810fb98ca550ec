"""Supply libraries in a --libs folder, and the renamed copies an OpenSTA session needs.

Characterised libraries are one file per kit, corner and step, named after the library
(section 5): ``<libs>/sky130_fd_sc_hd__tt_025C_1v76.lib`` (or ``.lib.gz``), cells under the kit's
own names.  For a session that mixes supplies, each library is copied into the run folder with
its cells suffixed by the step (``sky130_fd_sc_hd__nand3_4_1v76``), and one library is copied
under the name ``nadro_link_<kit>`` to link the netlist, which uses the kit's names.
"""
from __future__ import annotations

import gzip
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import NadroError
from ..fileio import read_text
from ..kits import Kit, check_corner
from ..supply import cell_suffix, library_name, steps, vround
from . import libtext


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


def _header_text(path: Path, limit: int = 400_000) -> str:
    """The library header (up to the first cell group) of a plain or gzipped Liberty file."""
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rt", encoding="utf-8", errors="replace") as fh:
            head = fh.read(limit)
    except OSError as exc:
        raise NadroError(f"{path}: cannot read: {exc}") from None
    m = re.search(r"^\s*cell\s*\(", head, re.M)
    return head[: m.start()] if m else head


def header_number(path: Path, attribute: str) -> float:
    """A simple numeric attribute of a Liberty header, e.g. nom_voltage."""
    head = _header_text(path)
    m = re.search(rf"^\s*{attribute}\s*:\s*([-+0-9.eE]+)\s*;", head, re.M)
    if not m:
        raise NadroError(f"{path}: no {attribute} in the library header")
    return float(m.group(1))


def nominal_voltage(kit: Kit, corner: str) -> float:
    """nom_voltage of the kit's own Liberty for ``corner`` (read, never assumed)."""
    check_corner(corner)
    return vround(header_number(kit.liberty(corner), "nom_voltage"))


def corner_steps(kit: Kit, corner: str, step: float = 0.040) -> list[float]:
    return steps(nominal_voltage(kit, corner), step)


def find_step_library(libs_dir: str | Path, kit: Kit, corner: str, v: float) -> StepLibrary:
    libs_dir = Path(libs_dir)
    name = library_name(kit.library, corner, v)
    for candidate in (libs_dir / f"{name}.lib", libs_dir / f"{name}.lib.gz"):
        if candidate.is_file():
            return StepLibrary(kit=kit, corner=corner, v=vround(v), path=candidate)
    raise NadroError(f"{libs_dir / (name + '.lib')}: no such library "
                     f"(kit {kit.name}, corner {corner}, step {v:.4f} V)")


def write_suffixed(lib: StepLibrary, out_dir: Path) -> Path:
    """A copy of ``lib`` whose cells carry the step's suffix; its library name is kept."""
    text = read_text(lib.path)
    found = libtext.library_name_of(text, str(lib.path))
    if found != lib.name:
        raise NadroError(f"{lib.path}: library is named {found}, expected {lib.name} (the file's stem)")
    out = out_dir / f"{lib.name}{lib.suffix}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(libtext.suffix_cells(text, lib.suffix, str(lib.path)), encoding="utf-8")
    return out


def write_link(lib: StepLibrary, out_dir: Path) -> tuple[Path, str]:
    """A copy of ``lib`` under the library name ``nadro_link_<kit>``, cells under the kit's names."""
    text = read_text(lib.path)
    name = f"nadro_link_{lib.kit.name}"
    out = out_dir / f"{name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(libtext.rename_library(text, name, str(lib.path)), encoding="utf-8")
    return out, name
