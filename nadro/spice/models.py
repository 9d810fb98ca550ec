"""A derived model file per corner: the part of the sky130 model library that the cells use.

Loading ``sky130.lib.spice`` (section ``tt``, ``ss`` or ``ff``) takes ngspice about 8 s, because
it reads every device family of the kit.  The standard cells use only a few MOSFETs, so nadro
writes one self-contained file per corner and device set, built at run time under ``build/``
(never committed) from the corner's own ``.lib`` section:

kept
    the section's ``.param`` lines (MC_MM_SWITCH, MC_PR_SWITCH, corner_factor, ... exactly as the
    section sets them), the contents of its ``continuous/parameters_*.spice`` includes (FET corner
    parameters, resistor and capacitor parameters), ``continuous/models_global.spice``, and from
    ``continuous/models_fet.spice`` only the ``.subckt sky130_fd_pr__<device> ... .ends`` blocks of
    the devices asked for.
dropped
    every other include of the section: bipolar, diode, resistor and capacitor models and the
    legacy discrete models (``corners/...``, ``rescap/...``), which define no device that a
    standard-cell netlist names.

A device that ``models_fet.spice`` does not define is an error naming it.  The file name holds the
corner, the device set and a digest of the text, so a changed kit gives a new file.
"""
from __future__ import annotations

import hashlib
import re
from functools import lru_cache
from pathlib import Path
from typing import Iterable

from ..errors import NadroError
from ..fileio import atomic_write_text
from ..kits import CORNERS, check_corner, pdk_root

REPO = Path(__file__).resolve().parents[2]
DEFAULT_FOLDER = REPO / "build" / "models"
DEVICE_PREFIX = "sky130_fd_pr__"

_KEEP_INLINE = re.compile(r"continuous/(parameters_[a-z_]+|models_global)\.spice$")
_FET_FILE = "continuous/models_fet.spice"


def combined_dir() -> Path:
    path = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise NadroError(f"{path}/sky130.lib.spice: no such file (the sky130 model library)")
    return path


def spinit_text() -> str:
    """The kit's ngspice init file (``set ngbehavior=hsa``, ``set ng_nomodcheck``), copied into
    every run folder as ``.spiceinit`` so that runs do not depend on the user's HOME."""
    path = combined_dir() / "spinit"
    if not path.is_file():
        raise NadroError(f"{path}: no such file (the kit's ngspice init file)")
    return path.read_text()


def lib_section(section: str, lib_path: Path | None = None) -> list[tuple[int, str]]:
    """The lines of ``.lib <section>`` ... ``.endl`` of sky130.lib.spice, with line numbers."""
    lib_path = lib_path or combined_dir() / "sky130.lib.spice"
    lines = lib_path.read_text().splitlines()
    out: list[tuple[int, str]] = []
    inside = False
    for no, line in enumerate(lines, 1):
        words = line.split()
        if not inside:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
                inside = True
            continue
        if words and words[0].lower() == ".endl":
            return out
        out.append((no, line))
    raise NadroError(f"{lib_path}: no complete .lib {section} section")


def _subckt_blocks(fet_text: str, devices: list[str], source: Path) -> list[str]:
    blocks: dict[str, str] = {}
    lines = fet_text.splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in devices:
            name = words[1]
            j = i
            while j < len(lines):
                w = lines[j].split()
                if w and w[0].lower() == ".ends":
                    break
                j += 1
            if j == len(lines):
                raise NadroError(f"{source}:{i + 1}: .subckt {name} has no .ends")
            if name in blocks:
                raise NadroError(f"{source}:{i + 1}: .subckt {name} is defined twice")
            blocks[name] = "\n".join(lines[i:j + 1])
            i = j
        i += 1
    missing = [d for d in devices if d not in blocks]
    if missing:
        raise NadroError(f"{source}: no .subckt for device(s) {', '.join(missing)}")
    return [blocks[d] for d in devices]


@lru_cache(maxsize=None)
def modelled_devices() -> frozenset[str]:
    """The devices that a derived model file can carry: the ``.subckt`` names of the kit's
    ``continuous/models_fet.spice`` (the one file whose device blocks :func:`model_text` keeps)."""
    path = combined_dir() / _FET_FILE
    if not path.is_file():
        raise NadroError(f"{path}: no such file (the kit's FET models)")
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1])
    return frozenset(names)


def model_text(corner: str, devices: Iterable[str]) -> str:
    """The text of the derived model file for ``corner`` and ``devices`` (full sky130_fd_pr__
    names or bare names such as ``nfet_01v8``)."""
    check_corner(corner)
    section = CORNERS[corner]
    devs = sorted({d if d.startswith(DEVICE_PREFIX) else DEVICE_PREFIX + d for d in devices})
    if not devs:
        raise NadroError(f"derived models for {corner}: no device given")
    base = combined_dir()
    out = [f"* nadro derived model file: corner {corner}, model section {section}",
           f"* from sky130.lib.spice .lib {section}; devices: {' '.join(devs)}",
           "* kept: the section's .param lines, its parameters_* files, models_global.spice and",
           "* the listed device subckts of models_fet.spice; dropped: every other include"]
    fet_seen = False
    for no, line in lib_section(section):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".param":
            out.append(line.strip())
        elif key == ".include":
            rel = words[1].strip("\"'")
            path = base / rel
            if _KEEP_INLINE.search(rel):
                if not path.is_file():
                    raise NadroError(f"sky130.lib.spice:{no}: {path}: no such file")
                out.append(f"* ---- {rel}")
                out.append(path.read_text())
            elif rel == _FET_FILE:
                fet_seen = True
                out.append(f"* ---- {rel}: {' '.join(devs)}")
                out.extend(_subckt_blocks(path.read_text(), devs, path))
            else:
                out.append(f"* dropped: {rel}")
        else:
            raise NadroError(f"sky130.lib.spice:{no}: unexpected line in .lib {section}: "
                             f"{line.strip()[:60]!r}")
    if not fet_seen:
        raise NadroError(f"sky130.lib.spice: .lib {section} includes no {_FET_FILE}")
    return "\n".join(out) + "\n"


@lru_cache(maxsize=None)
def _build(corner: str, devs: tuple[str, ...], folder: str) -> Path:
    text = model_text(corner, devs)
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    short = "_".join(d[len(DEVICE_PREFIX):] for d in devs)
    path = Path(folder) / f"{corner}__{short}__{digest}.spice"
    if not path.is_file() or path.read_text() != text:
        atomic_write_text(path, text)
    return path


def model_file(corner: str, devices: Iterable[str], folder: str | Path | None = None) -> Path:
    """Build (once) and return the derived model file for ``corner`` and ``devices``."""
    devs = tuple(sorted({d if d.startswith(DEVICE_PREFIX) else DEVICE_PREFIX + d
                         for d in devices}))
    return _build(corner, devs, str(Path(folder) if folder else DEFAULT_FOLDER))
