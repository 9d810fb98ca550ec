"""Kit cell netlists as ngspice subcircuits (specification, section 3, "plain netlist").

hd (``sky130_fd_sc_hd.spice``, ngspice syntax already)
    The cell's ``.subckt ... .ends`` block is taken as it is (``+`` continuation lines joined),
    together with any kit subcircuit it instantiates.  Its device sizes are written in metres
    times 1e6 (``w=650000u`` is 0.65 um once ``.option scale=1e-6`` applies), so every deck that
    includes it sets that option (the derived model file sets it too).

hdll (``sky130_fd_sc_hdll.cdl``, CDL)
    Converted line by line:

    * ``.SUBCKT`` / ``.ENDS`` become ``.subckt`` / ``.ends``; ``*.PININFO`` and other comments are
      dropped; ``+`` continuation lines are joined.
    * Each MOSFET line ``M<name> d g s b <model> k=v ...`` becomes the instance
      ``XM<name> d g s b sky130_fd_pr__<model> ...`` of the kit's model subcircuit, keeping
      ``w``, ``l`` (micrometres, scaled by ``.option scale=1e-6`` as in hd), ``m`` (ngspice's
      subcircuit multiplier: m=4 is four devices in parallel, tests/test_spice_netlist.py shows
      it) and ``nf``.
    * Dropped: ``topography``, ``area``, ``perim`` (layout annotations that the model subckt
      does not take), ``mult=1`` (any other ``mult`` is an error, as is any unknown parameter),
      and the length-of-diffusion parameters ``sa``, ``sb``, ``sd``. The CDL gives every one of
      its devices the same set (sa=0.265, sb=0.265, sd=0.28 um; docs/kit-agreement.md counts
      them): a placeholder, not each device's layout; the hd netlist gives none. Both kits'
      plain netlists are therefore simulated with the model subckt's own default sa=sb=sd=0,
      which leaves the BSIM4 stress effect off (the specification, section 3, states this rule).
      Kept in metres instead (their physical unit; ngspice's ``scale`` does not reach them), the
      placeholder turns the stress effect on for every device; docs/kit-agreement.md gives what
      that does to the devices' drive and to the kit agreement, with the commands that repeat
      those runs. Layout effects belong to the layout-extracted variant of the specification,
      section 13.
    * Narrow nfets (the specification, section 3): an ``nfet_01v8`` device narrower than the
      smallest bin of that model has no model bin, and ngspice cannot simulate it ("could not
      find a valid modelname"). The smallest bin is the least ``wmin`` of the ``.model`` bins of
      ``.subckt sky130_fd_pr__nfet_01v8`` in the kit's ``continuous/models_fet.spice``, read
      there (0.42 um in the installed kit); the CDL gives no nf, so w is the device's one
      finger. The CDL has 92 such devices, all w=0.36 um, among them the flip-flops' clocked
      transmission gates (sdfrtp_1: MI42, MI4, MI655, MI649). hd's own netlist writes the same
      devices of the same cells as ``sky130_fd_pr__special_nfet_01v8`` (w=0.36 um), whose corner
      model has bins from 0.36 um; the conversion writes them as that device too, each after a
      comment line (``* nadro: ...``) naming the device, its width and the bin, and lists them
      in :attr:`CellNetlist.converted`.
    * Any other element (diode, resistor, subcircuit call) is an error naming its line: the
      conversion keeps only MOSFETs.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..errors import NadroError
from ..kits import Kit
from .models import DEVICE_PREFIX, smallest_bin_width

# CDL MOSFET parameters: kept as they are, kept in metres, dropped.
CDL_KEEP = ("w", "l", "m", "nf")
CDL_KEEP_METRES: tuple[str, ...] = ()
CDL_DROP = ("topography", "area", "perim", "sa", "sb", "sd")
# A CDL model whose devices narrower than its smallest bin are written as another kit device
# (section 3): nfet_01v8 -> special_nfet_01v8, as hd's netlist writes them.
CDL_NARROW = {"nfet_01v8": "special_nfet_01v8"}


@dataclass(frozen=True)
class CellNetlist:
    """One cell as ngspice text: its own subckt (last) and any subckt it instantiates."""
    name: str
    ports: tuple[str, ...]
    text: str
    devices: frozenset[str] = field(default_factory=frozenset)
    source: str = ""
    # CDL devices written as another model because they are narrower than their model's
    # smallest bin (instance names as written, e.g. XMI42)
    converted: tuple[str, ...] = ()


@dataclass(frozen=True)
class _Line:
    no: int
    text: str


def _logical_lines(text: str) -> list[_Line]:
    """Physical lines joined at ``+`` continuations, each with the number of its first line."""
    out: list[_Line] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise NadroError(f"line {no}: continuation line with nothing before it")
            prev = out[-1]
            out[-1] = _Line(prev.no, prev.text + " " + line[1:].strip())
        else:
            out.append(_Line(no, line))
    return out


@lru_cache(maxsize=4)
def _blocks(path: str) -> dict[str, list[_Line]]:
    """Every ``.subckt`` block of a netlist file by cell name (case kept)."""
    p = Path(path)
    if not p.is_file():
        raise NadroError(f"{p}: no such netlist file")
    blocks: dict[str, list[_Line]] = {}
    current: list[_Line] | None = None
    for ln in _logical_lines(p.read_text(errors="replace")):
        words = ln.text.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NadroError(f"{p}:{ln.no}: .subckt inside .subckt")
            if len(words) < 2:
                raise NadroError(f"{p}:{ln.no}: .subckt without a name")
            current = [ln]
            blocks[words[1]] = current
        elif key == ".ends":
            if current is None:
                raise NadroError(f"{p}:{ln.no}: .ends without .subckt")
            current.append(ln)
            current = None
        elif current is not None:
            current.append(ln)
    if current is not None:
        raise NadroError(f"{p}:{current[0].no}: .subckt {current[0].text.split()[1]} has no .ends")
    return blocks


def _block(path: Path, cell: str) -> list[_Line]:
    blocks = _blocks(str(path))
    if cell not in blocks:
        raise NadroError(f"{path}: cell {cell} is not in this netlist")
    return blocks[cell]


def _params_start(words: list[str]) -> int:
    for i, w in enumerate(words):
        if "=" in w:
            return i
    return len(words)


def extract_spice(path: Path, cell: str) -> CellNetlist:
    """The ngspice subckt of ``cell`` from an ngspice netlist (hd), with the kit subckts it
    instantiates placed before it."""
    order: list[str] = []
    devices: set[str] = set()

    def visit(name: str, chain: tuple[str, ...]) -> None:
        if name in order:
            return
        if name in chain:
            raise NadroError(f"{path}: subckt {name} instantiates itself")
        for ln in _block(path, name)[1:-1]:
            words = ln.text.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Xx":
                k = _params_start(words)
                model = words[k - 1]
                if model.startswith(DEVICE_PREFIX):
                    devices.add(model)
                else:
                    visit(model, chain + (name,))
            elif words[0][0] in "Cc":
                continue
            else:
                raise NadroError(f"{path}:{ln.no}: {name}: element {words[0]} is not supported "
                                 "(X device instances and capacitors only)")
        order.append(name)

    visit(cell, ())
    texts = []
    for name in order:
        lines = _block(path, name)
        texts.append("\n".join(ln.text for ln in lines if not ln.text.lstrip().startswith("*")))
    head = _block(path, cell)[0]
    ports = tuple(head.text.split()[2:])
    return CellNetlist(cell, ports, "\n".join(texts) + "\n", frozenset(devices),
                       f"{path}:{head.no}")


def _metres(value: str, where: str) -> str:
    try:
        return repr(float(value) * 1e-6)
    except ValueError:
        raise NadroError(f"{where}: not a number: {value!r}") from None


def convert_cdl_lines(lines: list[_Line], source: str) -> CellNetlist:
    """Convert one CDL ``.SUBCKT`` block (logical lines) into an ngspice subckt (see the module
    docstring for what is kept and dropped)."""
    head = lines[0].text.split()
    name = head[1]
    ports = tuple(head[2:])
    out = [".subckt " + " ".join(head[1:])]
    devices: set[str] = set()
    converted: list[str] = []
    for ln in lines[1:-1]:
        where = f"{source}:{ln.no}"
        words = ln.text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] not in "Mm":
            raise NadroError(f"{where}: {name}: element {words[0]} is not a MOSFET; the CDL "
                             "conversion keeps MOSFETs only")
        k = _params_start(words)
        if k != 6:
            raise NadroError(f"{where}: {name}: MOSFET line needs name, 4 nodes and a model "
                             f"before its parameters: {ln.text.strip()[:80]!r}")
        inst, d, g, s, b, model = words[:6]
        kept: list[str] = []
        for kv in words[6:]:
            key, sep, value = kv.partition("=")
            key_l = key.lower()
            if not sep or not value:
                raise NadroError(f"{where}: {name}: not a parameter: {kv!r}")
            if key_l in CDL_KEEP:
                kept.append(f"{key_l}={value}")
            elif key_l in CDL_KEEP_METRES:
                kept.append(f"{key_l}={_metres(value, where)}")
            elif key_l in CDL_DROP:
                continue
            elif key_l == "mult":
                if value not in ("1", "1.0"):
                    raise NadroError(f"{where}: {name}: mult={value} is not supported (only "
                                     "mult=1; the multiplier is m)")
            else:
                raise NadroError(f"{where}: {name}: unknown MOSFET parameter {key}")
        full = model if model.startswith(DEVICE_PREFIX) else DEVICE_PREFIX + model
        bare = full[len(DEVICE_PREFIX):]
        if bare in CDL_NARROW:
            params = dict(kv.split("=", 1) for kv in kept)
            if "w" not in params:
                raise NadroError(f"{where}: {name}: {inst} ({model}) has no w")
            try:
                w_um = float(params["w"])
            except ValueError:
                raise NadroError(f"{where}: {name}: {inst}: w is not a number of micrometres: "
                                 f"{params['w']!r}") from None
            wmin, at = smallest_bin_width(full)
            if w_um * 1e-6 < wmin * (1 - 1e-9):
                new = DEVICE_PREFIX + CDL_NARROW[bare]
                out.append(f"* nadro: X{inst} {model} w={params['w']} um is narrower than the "
                           f"smallest bin of {full} (wmin={wmin * 1e6:g} um, {at}): written as "
                           f"{new}, as hd's netlist writes the same devices (specification, "
                           "section 3)")
                converted.append(f"X{inst}")
                full = new
        devices.add(full)
        out.append(f"X{inst} {d} {g} {s} {b} {full} " + " ".join(kept))
    tail = lines[-1].text.split()
    if tail[0].lower() != ".ends":
        raise NadroError(f"{source}:{lines[-1].no}: {name}: block does not end in .ends")
    out.append(".ends " + name)
    return CellNetlist(name, ports, "\n".join(out) + "\n", frozenset(devices),
                       f"{source}:{lines[0].no}", tuple(converted))


def convert_cdl_text(text: str, cell: str, source: str = "<cdl>") -> CellNetlist:
    """Convert ``cell`` of a CDL text (used by tests on small inputs)."""
    blocks: dict[str, list[_Line]] = {}
    current: list[_Line] | None = None
    for ln in _logical_lines(text):
        words = ln.text.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = [ln]
            blocks[words[1]] = current
        elif current is not None:
            current.append(ln)
            if words[0].lower() == ".ends":
                current = None
    if cell not in blocks:
        raise NadroError(f"{source}: cell {cell} is not in this netlist")
    return convert_cdl_lines(blocks[cell], source)


def convert_cdl(path: Path, cell: str) -> CellNetlist:
    """The ngspice subckt of ``cell`` converted from a CDL netlist (hdll)."""
    return convert_cdl_lines(_block(path, cell), str(path))


def cell_netlist(kit: Kit, cell: str) -> CellNetlist:
    """The ngspice subckt of a kit cell (full name or base name such as ``nand3_4``)."""
    full = cell if cell.startswith(kit.library + "__") else kit.cell(cell)
    path = kit.netlist()
    if kit.netlist_format == "spice":
        return extract_spice(path, full)
    if kit.netlist_format == "cdl":
        return convert_cdl(path, full)
    raise NadroError(f"kit {kit.name}: unknown netlist format {kit.netlist_format!r}")
