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
kept from the legacy include, for a device that ``models_fet.spice`` does not define
    The section's legacy include ``corners/<section>.spice`` itself includes, per special device,
    the corner's own model file ``sky130_fd_pr__<device>__<section>.pm3.spice`` (the device's
    ``.subckt`` with its ``.model`` bins, e.g. ``sky130_fd_pr__special_nfet_01v8``, which the hd
    netlist gives the flip-flops' narrow transmission-gate nfets) and its mismatch parameters
    ``sky130_fd_pr__<device>__mismatch.corner.spice`` (``.param ..._slope`` lines that the model's
    expressions name, multiplied by MC_MM_SWITCH=0).  For such a device asked for, the derived
    file carries the whole text of each of those files of that device, in the order the corner
    file includes them; each must hold nothing but comments, ``.param`` lines and (the pm3 file)
    the one ``.subckt`` of its device.  Such a file reaches no other file: the derived file stays
    self-contained.
dropped
    every other include of the section: bipolar, diode, resistor and capacitor models, the rest
    of the legacy discrete models (``corners/all.spice``, ``corners/<section>/...``, the other
    special devices' files, ``rescap/...``), which define no device that a standard-cell netlist
    names.

A device that neither ``models_fet.spice`` nor the corner's legacy include defines is an error
naming it (:func:`modelled_devices` gives the devices that can be carried; the whole-list check of
nadro/char/cellcheck.py names each cell that uses another one).  The file name holds the corner,
the device set and a digest of the text, so a changed kit gives a new file.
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
# The section's legacy include (corners/tt.spice ...) and, inside it, a device's corner model.
_LEGACY_FILE = re.compile(r"corners/[a-z]+\.spice$")
_LEGACY_MODEL = re.compile(r"^(sky130_fd_pr__[a-z0-9]+(?:_[a-z0-9]+)*)__[a-z0-9_]+\.pm3\.spice$")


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


def _full(device: str) -> str:
    return device if device.startswith(DEVICE_PREFIX) else DEVICE_PREFIX + device


@lru_cache(maxsize=None)
def fet_devices() -> frozenset[str]:
    """The ``.subckt`` names of the kit's ``continuous/models_fet.spice``."""
    path = combined_dir() / _FET_FILE
    if not path.is_file():
        raise NadroError(f"{path}: no such file (the kit's FET models)")
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1])
    return frozenset(names)


def _legacy_include(section: str) -> tuple[int, str]:
    """(line number in sky130.lib.spice, relative path) of the section's legacy include."""
    found = [(no, line.split()[1].strip("\"'")) for no, line in lib_section(section)
             if len(line.split()) >= 2 and line.split()[0].lower() == ".include"
             and _LEGACY_FILE.fullmatch(line.split()[1].strip("\"'"))]
    if len(found) != 1:
        raise NadroError(f"sky130.lib.spice: .lib {section} has {len(found)} corners/<name>.spice "
                         "includes, not one")
    return found[0]


def _check_model_file(path: Path, device: str, pm3: bool) -> str:
    """The text of one legacy file of ``device``: comments, ``.param`` lines and (``pm3``) the one
    ``.subckt device ... .ends`` block; anything else (an include, another subckt) is an error."""
    if not path.is_file():
        raise NadroError(f"{path}: no such file (legacy model of {device})")
    text = path.read_text()
    subckts: list[str] = []
    inside = False
    for no, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if inside:
            if key == ".ends":
                inside = False
            elif key in (".include", ".inc", ".lib", ".subckt"):
                raise NadroError(f"{path}:{no}: {words[0]} inside .subckt {device}")
            continue
        if key == ".subckt" and pm3 and len(words) >= 2:
            subckts.append(words[1])
            inside = True
        elif key == ".param" or key.startswith("+"):
            continue
        else:
            raise NadroError(f"{path}:{no}: unexpected line outside a .subckt for the derived "
                             f"model file: {line.strip()[:60]!r}")
    if inside:
        raise NadroError(f"{path}: .subckt {device} has no .ends")
    if pm3 and subckts != [device]:
        raise NadroError(f"{path}: defines .subckt {', '.join(subckts) or 'none'}, not just "
                         f"{device}")
    return text


@lru_cache(maxsize=None)
def legacy_devices(section: str) -> dict[str, tuple[tuple[str, Path], ...]]:
    """{device: ((relative name, path), ...)}: the devices whose corner model the section's
    legacy include ``corners/<section>.spice`` includes (a ``sky130_fd_pr__<device>__*.pm3.spice``
    file), each with every file of that device that the corner file includes, in its order (the
    pm3 file and its ``__mismatch.corner.spice``)."""
    _, rel = _legacy_include(section)
    corner_file = combined_dir() / rel
    if not corner_file.is_file():
        raise NadroError(f"{corner_file}: no such file (the legacy include of .lib {section})")
    includes: list[tuple[str, Path]] = []
    for line in corner_file.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            name = words[1].strip("\"'")
            includes.append((name, (corner_file.parent / name).resolve()))
    out: dict[str, tuple[tuple[str, Path], ...]] = {}
    for name, path in includes:
        m = _LEGACY_MODEL.match(path.name)
        if m:
            device = m.group(1)
            files = tuple((n, p) for n, p in includes if p.name.startswith(device + "__"))
            out[device] = files
    return out


@lru_cache(maxsize=None)
def modelled_devices(corner: str) -> frozenset[str]:
    """The devices that the derived model file of ``corner`` can carry: the ``.subckt`` names of
    the kit's ``continuous/models_fet.spice`` and the devices whose corner model the section's
    legacy include ``corners/<section>.spice`` includes (sky130_fd_pr__special_nfet_01v8 ...)."""
    check_corner(corner)
    return fet_devices() | frozenset(legacy_devices(CORNERS[corner]))


@lru_cache(maxsize=None)
def smallest_bin_width(device: str) -> tuple[float, str]:
    """(the smallest ``wmin`` in metres of the ``.model`` bins of ``device``'s ``.subckt`` in
    ``continuous/models_fet.spice``, where: that file's name in the kit's combined folder and
    the line of the subckt)."""
    device = _full(device)
    path = combined_dir() / _FET_FILE
    if not path.is_file():
        raise NadroError(f"{path}: no such file (the kit's FET models)")
    lines = path.read_text().splitlines()
    start = next((i for i, line in enumerate(lines)
                  if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"
                  and line.split()[1] == device), None)
    if start is None:
        raise NadroError(f"{path}: no .subckt {device}")
    statements: list[str] = []           # the block's lines, + continuations joined
    for line in lines[start + 1:]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if statements:
                statements[-1] += " " + text[1:]
            continue
        if text.split()[0].lower() == ".ends":
            break
        statements.append(text)
    widths = [float(v) for st in statements if st.split()[0].lower() == ".model"
              for v in re.findall(r"(?<![a-z0-9_])wmin\s*=\s*([-+0-9.eE]+)", st, re.I)]
    if not widths:
        raise NadroError(f"{path}:{start + 1}: .subckt {device} has no .model with wmin")
    return min(widths), f"{_FET_FILE}:{start + 1}"


def model_text(corner: str, devices: Iterable[str]) -> str:
    """The text of the derived model file for ``corner`` and ``devices`` (full sky130_fd_pr__
    names or bare names such as ``nfet_01v8``)."""
    check_corner(corner)
    section = CORNERS[corner]
    devs = sorted({_full(d) for d in devices})
    if not devs:
        raise NadroError(f"derived models for {corner}: no device given")
    fet_all = fet_devices()
    legacy_all = legacy_devices(section)
    fet = [d for d in devs if d in fet_all]
    legacy = [d for d in devs if d not in fet_all and d in legacy_all]
    missing = [d for d in devs if d not in fet_all and d not in legacy_all]
    _, legacy_rel = _legacy_include(section)
    if missing:
        raise NadroError(f"derived models for {corner}: no model for device(s) "
                         f"{', '.join(missing)} (neither {_FET_FILE} nor the legacy include "
                         f"{legacy_rel} of .lib {section} defines it)")
    base = combined_dir()
    out = [f"* nadro derived model file: corner {corner}, model section {section}",
           f"* from sky130.lib.spice .lib {section}; devices: {' '.join(devs)}",
           "* kept: the section's .param lines, its parameters_* files, models_global.spice,",
           "* the listed device subckts of models_fet.spice and, for a listed device that",
           f"* models_fet.spice lacks, its model files included by {legacy_rel};",
           "* dropped: every other include"]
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
                out.append(f"* ---- {rel}: {' '.join(fet) or 'no device'}")
                out.extend(_subckt_blocks(path.read_text(), fet, path) if fet else [])
            elif rel == legacy_rel and legacy:
                out.append(f"* ---- {rel}: {' '.join(legacy)} (the rest of it dropped)")
                for dev in legacy:
                    for name, file in legacy_all[dev]:
                        out.append(f"* ---- {rel}: {name}")
                        out.append(_check_model_file(file, dev, file.name.endswith(".pm3.spice")))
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
    devs = tuple(sorted({_full(d) for d in devices}))
    return _build(corner, devs, str(Path(folder) if folder else DEFAULT_FOLDER))
