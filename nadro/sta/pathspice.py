"""write_path_spice decks made ready for ngspice at the drooped supplies (section 8).

OpenSTA's write_path_spice writes, per path, ``<prefix>_<k>.sp`` and ``<prefix>_<k>.subckt``:
a ramp source at the start port, one subckt per stage (the gate with DC sources on its
power, ground and side-input pins at the default library's voltages, and the net's parasitics
from the SPEF, or a 0.1 mOhm short when the net has none), ``.tran`` and ``.print`` lines and,
for ngspice, no measurements.  nadro rewrites it: the model and cell includes, ``.temp``, every
instance's VPWR/VPB at its local supply, side inputs at 0 or the local supply, the input ramp
scaled to the supply of the gate it drives, the end port's load, node names ngspice reads
without escapes, and ``.meas`` statements at 50 % of the local supply at each end.

The kit's cell netlist is fed to write_path_spice as small wrappers (``.subckt CELL ...`` that
only calls ``CELL__core``); the cores, the kit's own subckts as nadro.spice.netlist gives them,
are included by the deck.  This
keeps write_path_spice's subckt scan away from the transistor lines: it takes the last token of
the line *after* an ``X`` statement for a subckt name (OpenSTA 3.1.0, WriteSpice::findCellSubckts),
which for the hd netlist is ``l=150000u`` and ``.ends``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template
from typing import TYPE_CHECKING, Mapping

from ..errors import NadroError
from ..kits import Kit
from ..spice.netlist import cell_netlist

if TYPE_CHECKING:
    from .sensitise import StageArc

DECK_TEMPLATE = Path(__file__).resolve().parent / "spice" / "path_deck.sp"
POWER_PINS = ("VPWR", "VPB")
# Resistors below this are written at this value.  write_path_spice shorts a net without
# parasitics with 0.1 mOhm; with that (5 fF at the output port) ngspice stops with "Timestep too
# small" (ngspice 45, path_1 of the chains fixture).  At 10 mOhm the path delay moved by
# 0.003 ps against 0.1 Ohm (measured on that deck); the RC it adds is femtoseconds.
R_MIN = 1e-2
GROUND_PINS = ("VGND", "VNB")

def write_cell_subckts(kit: Kit, cells: list[str], out_dir: Path) -> tuple[Path, Path, set[str]]:
    """(wrappers, cores, model devices) for ``cells``, from the kit's plain netlist as
    nadro.spice.netlist gives it (hd spice as it is, hdll CDL converted)."""
    wrappers = [f"* nadro: wrappers of {kit.name} cells for write_path_spice"]
    cores = [f"* nadro: {kit.name} cells (nadro.spice.netlist), each renamed <cell>__core"]
    devices: set[str] = set()
    for cell in cells:
        net = cell_netlist(kit, cell)
        ports = " ".join(net.ports)
        head = re.compile(rf"^\.subckt\s+{re.escape(cell)}(?=\s)", re.M | re.I)
        text, n = head.subn(f".subckt {cell}__core", net.text)
        if n != 1:
            raise NadroError(f"{net.source}: subckt {cell} not found once in its netlist text")
        wrappers += [f".subckt {cell} {ports}", f"Xcore {ports} {cell}__core", f"* {cell}",
                     ".ends", ""]
        cores.append(text.rstrip("\n"))
        devices |= set(net.devices)
    out_dir.mkdir(parents=True, exist_ok=True)
    w = out_dir / f"{kit.name}_wrappers.sp"
    c = out_dir / f"{kit.name}_cells.sp"
    w.write_text("\n".join(wrappers) + "\n", encoding="utf-8")
    c.write_text("\n".join(cores) + "\n", encoding="utf-8")
    return w, c, devices


def write_path_spice_libraries(libraries: list[Path], out_dir: Path) -> list[Path]:
    """Copies of ``libraries`` for write_path_spice alone, in which every output pin with a
    ``three_state`` condition has the function ``(<function>)&!(<three_state>)``.

    OpenSTA 3.1.0's write_path_spice chooses a stage's side inputs from the Boolean difference of
    the output's function with respect to the stage's input pin (WriteSpice::gatePortValues);
    on a three-state enable stage (einvp_1 TE -> Z) the input pin is not in the function
    (Z = !A), and the session ends in a segmentation fault, with no deck.  In the copies the
    enable takes part in the function, the deck is written, and nadro sets every side input
    itself (:func:`prepare_deck`'s ``stages``), so write_path_spice's own choice is not used.
    The copies change no timing group, hence no arc and no delay of the session: the path
    written is checked against the one chosen, point by point (nadro.sta.correlate)."""
    from ..liberty.parser import parse_file
    from ..liberty.writer import write_file
    out_dir.mkdir(parents=True, exist_ok=True)
    out = []
    for path in libraries:
        lib = parse_file(path)
        for cell in lib.cells():
            for pin in cell.groups("pin"):
                tri, func = pin.attr("three_state"), pin.attr("function")
                if tri and func:
                    pin.set_attr("function", f"({func})&!({tri})")
        dest = out_dir / Path(path).name
        write_file(lib, dest)
        out.append(dest)
    return out


def unescape(name: str) -> str:
    """An OpenSTA path name without its escapes: ``c1_s3\\[0\\]`` -> ``c1_s3[0]``."""
    return re.sub(r"\\(.)", r"\1", name)


class _Namer:
    """Node and element names that ngspice reads as written (letters, digits, '_')."""

    def __init__(self) -> None:
        self.safe: dict[str, str] = {"0": "0"}
        self.used: set[str] = {"0"}

    def __call__(self, name: str) -> str:
        if name in self.safe:
            return self.safe[name]
        base = re.sub(r"[^A-Za-z0-9_]", "_", unescape(name)) or "n"
        cand = base
        k = 1
        while cand.lower() in self.used:
            k += 1
            cand = f"{base}_{k}"
        self.safe[name] = cand
        self.used.add(cand.lower())
        return cand


@dataclass
class Stage:
    index: int
    instance: str = ""          # OpenSTA name, unescaped ('' for the input stage)
    cell: str = ""
    input_pin: str = ""         # deck node names as OpenSTA wrote them
    driver_pin: str = ""
    load_pin: str = ""
    has_parasitics: bool = True
    net: str = ""


@dataclass
class PreparedDeck:
    text: str
    start: str                   # pin names as OpenSTA names them
    start_edge: str              # '^' or 'v'
    end: str
    end_edge: str
    node: dict[str, str]         # OpenSTA node name -> deck node name
    stages: list[Stage] = field(default_factory=list)
    v_start: float = 0.0
    v_end: float = 0.0


_HEADER = re.compile(r"^\*\s*Path from (\S+) ([v^]) to (\S+) ([v^])\s*$")


def parse_header(deck: str, source: str) -> tuple[str, str, str, str]:
    first = deck.splitlines()[0] if deck else ""
    m = _HEADER.match(first)
    if not m:
        raise NadroError(f"{source}:1: not a write_path_spice header: {first!r}")
    return m.group(1), m.group(2), m.group(3), m.group(4)


def _number(text: str, source: str, lineno: int) -> float:
    try:
        return float(text)
    except ValueError:
        raise NadroError(f"{source}:{lineno}: not a number: {text!r}") from None


def prepare_deck(raw: str, source: str, *, index: int, supplies: Mapping[str, float],
                 subckts: Path, cells: Path, models: Path, corner: str, temperature: float,
                 end_load: float, tstep: float, tstop: float, tmax: float,
                 measure_nodes: list[tuple[str, str, str]], need_parasitics: bool,
                 thresholds: Mapping[str, float] | None = None,
                 stages: Mapping[str, "StageArc"] | None = None) -> PreparedDeck:
    """Rewrite a write_path_spice deck for ngspice at the drooped supplies.

    ``stages`` maps each gate instance of the path to its arc and side inputs
    (nadro.sta.sensitise.StageArc): every side-input source of the stage is set to the value it
    gives (1: the instance's local supply, 0: 0 V) instead of write_path_spice's own, a side input
    it names that has no source is an error, the deck says which arc and why in a comment, and a
    three_state_enable stage's output starts at the rail opposite to its final one (``.ic``).
    Without ``stages`` the sources keep write_path_spice's levels (0 or the local supply).

    ``supplies`` maps instance names (unescaped) to their local supply in V.  ``measure_nodes``
    lists (name, OpenSTA pin, edge) of the points to measure besides the path's end; each is
    measured at the output threshold of the local supply of the instance driving it, the start
    at the input threshold of the ramp's swing.  ``thresholds`` gives the library's
    input/output_threshold_pct_rise/fall as fractions (keys input_rise, input_fall, output_rise,
    output_fall); 50 % each when not given (section 8).  ``end_load`` (F) is put on the end node
    when positive.
    """
    th = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5}
    th.update(thresholds or {})
    start, start_edge, end, end_edge = parse_header(raw, source)
    name = _Namer()
    lines = raw.splitlines()
    body: list[str] = []
    stages_seen: dict[str, Stage] = {}
    held: dict[str, set[str]] = {}
    current: Stage | None = None
    source_lines: list[tuple[int, str]] = []
    in_source = False
    raised = 0
    k = 1
    while k < len(lines):
        lineno = k + 1
        line = lines[k].rstrip()
        k += 1
        s = line.strip()
        if in_source:
            source_lines.append((lineno, s))
            if s == "+)":
                in_source = False
            continue
        if not s:
            continue
        low = s.lower()
        if s.startswith("*"):
            m = re.match(r"\*\s*Gate (\S+) (\S+) -> (\S+)", s)
            if m and current is not None:
                current.instance = unescape(m.group(1))
            m = re.match(r"\*\s*Net (\S+)", s)
            if m and current is not None:
                current.net = m.group(1)
            if "Net has no parasitics" in s and current is not None:
                current.has_parasitics = False
            continue
        if low.startswith((".include", ".tran", ".print", ".end")) and not low.startswith(".ends"):
            continue
        tok = s.split()
        if low.startswith(".subckt"):
            if len(tok) < 3 or tok[1] not in stages_seen:
                raise NadroError(f"{source}:{lineno}: unexpected subckt {s!r}")
            current = stages_seen[tok[1]]
            body.append(" ".join([".subckt", tok[1]] + [name(t) for t in tok[2:]]))
            continue
        if low.startswith(".ends"):
            current = None
            body.append(".ends")
            continue
        kind = s[0].lower()
        if current is None:
            if kind == "v" and "pwl(" in low:
                source_lines = [(lineno, s)]
                in_source = True
                continue
            if kind == "x" and len(tok) >= 3 and re.fullmatch(r"stage\d+", tok[-1]):
                st = Stage(index=int(tok[-1][5:]))
                if len(tok) == 4:
                    st.driver_pin, st.load_pin = tok[1], tok[2]
                elif len(tok) == 5:
                    st.input_pin, st.driver_pin, st.load_pin = tok[1], tok[2], tok[3]
                else:
                    raise NadroError(f"{source}:{lineno}: unparsed stage line {s!r}")
                stages_seen[tok[-1]] = st
                body.append(" ".join([name(tok[0])] + [name(t) for t in tok[1:-1]] + [tok[-1]]))
                continue
            raise NadroError(f"{source}:{lineno}: unparsed deck line {s!r}")
        # inside a stage subckt
        if kind == "x":
            current.cell = tok[-1]
            if not current.instance:
                current.instance = unescape(tok[0][1:])
            body.append(" ".join([name(tok[0])] + [name(t) for t in tok[1:-1]] + [tok[-1]]))
        elif kind in "rc" and len(tok) == 4:
            value = _number(tok[3], source, lineno)
            if kind == "r" and value < R_MIN:
                if value <= 0.0:
                    raise NadroError(f"{source}:{lineno}: resistor of {value} Ohm")
                tok[3] = f"{R_MIN:g}"
                raised += 1
            body.append(" ".join([name(tok[0]), name(tok[1]), name(tok[2]), tok[3]]))
        elif kind == "v" and len(tok) == 4 and tok[2] == "0":
            node = tok[1]
            value = _number(tok[3], source, lineno)
            inst_part, _, pin = unescape(node).rpartition("/")
            if inst_part not in supplies:
                raise NadroError(f"{source}:{lineno}: source on {node}: instance {inst_part!r} has "
                                 "no local supply")
            vdd = supplies[inst_part]
            if pin in POWER_PINS:
                new = vdd
            elif pin in GROUND_PINS:
                new = 0.0
            elif stages is not None and inst_part in stages:
                # a gate of the path: the side inputs that sensitise its arc
                arc = stages[inst_part]
                if pin not in arc.side:
                    raise NadroError(f"{source}:{lineno}: side input {node} of instance "
                                     f"{inst_part}: no value chosen for it (the stage's arc: "
                                     f"{arc.text()})")
                new = vdd if arc.side[pin] else 0.0
                held.setdefault(inst_part, set()).add(pin)
            else:
                # a load of a path net (or no stages given): held high or low as written
                new = vdd if value > 0.0 else 0.0
            body.append(f"{name(tok[0])} {name(node)} 0 {new:.6f}")
        else:
            raise NadroError(f"{source}:{lineno}: unparsed deck line in a stage subckt {s!r}")
    ordered = sorted(stages_seen.values(), key=lambda st: st.index)
    if not ordered or not source_lines:
        raise NadroError(f"{source}: no stages or no input source")
    gates = [st for st in ordered if st.cell]
    if not gates:
        raise NadroError(f"{source}: the path has no gate stage")
    for st in gates:
        if st.instance not in supplies:
            raise NadroError(f"{source}: stage {st.index} instance {st.instance} has no local supply")
    notes: list[str] = []
    ics: list[str] = []
    if stages is not None:
        for st in gates:
            arc = stages.get(st.instance)
            if arc is None:
                raise NadroError(f"{source}: stage {st.index} instance {st.instance}: no arc "
                                 "chosen for it")
            unset = sorted(set(arc.side) - held.get(st.instance, set()))
            if unset:
                raise NadroError(f"{source}: stage {st.index} instance {st.instance}: "
                                 f"write_path_spice wrote no source for side input(s) "
                                 f"{', '.join(unset)}, which the arc needs ({arc.text()})")
            notes.append(f"* nadro: stage {st.index}: {arc.text()}")
            if arc.start_level is not None:
                v = supplies[st.instance] * arc.start_level
                ics.append(f".ic v({name(st.driver_pin)})={v:.6f}")
    if need_parasitics:
        bare = [st.net or f"stage{st.index}" for st in ordered if not st.has_parasitics]
        if bare:
            raise NadroError(f"{source}: write_path_spice wrote no parasitics for net(s) "
                             f"{', '.join(bare)} although a SPEF was read")
    v_start = supplies[gates[0].instance]
    v_end = supplies[gates[-1].instance]
    # The input ramp: OpenSTA's pwl between 0 and the default library's supply, scaled to v_start.
    head = source_lines[0][1].split()
    if len(head) < 3 or head[2] != "0":
        raise NadroError(f"{source}:{source_lines[0][0]}: unparsed input source {source_lines[0][1]!r}")
    points = []
    for lineno, s in source_lines[1:]:
        if s == "+)":
            break
        parts = s.lstrip("+").split()
        if len(parts) != 2:
            raise NadroError(f"{source}:{lineno}: unparsed pwl point {s!r}")
        points.append((_number(parts[0], source, lineno), _number(parts[1], source, lineno)))
    swing = max(v for _, v in points)
    if len(points) < 2 or swing <= 0.0 or min(v for _, v in points) != 0.0:
        raise NadroError(f"{source}: input source does not swing from 0 to the supply")
    pwl = [f"vnadro_in {name(head[1])} 0 pwl("]
    pwl += [f"+ {t:.6e} {v / swing * v_start:.6f}" for t, v in points]
    pwl.append("+ )")
    if raised:
        body.insert(0, f"* nadro: {raised} resistor(s) below {R_MIN:g} Ohm written at {R_MIN:g} Ohm")
    body = notes + body + ics
    load = ""
    if end_load > 0.0:
        load = f"cnadro_load {name(end)} 0 {end_load:.6e}"
    edge = {"^": "RISE", "v": "FALL"}
    rf = {"^": "rise", "v": "fall"}
    trig = (f"TRIG v({name(start)}) VAL={v_start * th['input_' + rf[start_edge]]:.6f} "
            f"{edge[start_edge]}=1")
    meas = [f"meas tran path_delay {trig} TARG v({name(end)}) "
            f"VAL={v_end * th['output_' + rf[end_edge]]:.6f} {edge[end_edge]}=1"]
    driver_of = {unescape(st.driver_pin): st for st in gates}
    for label, pin, e in measure_nodes:
        st = driver_of.get(unescape(pin))
        if st is None:
            raise NadroError(f"{source}: point {pin} is no stage driver of the deck")
        meas.append(f"meas tran {label} {trig} TARG v({name(st.driver_pin)}) "
                    f"VAL={supplies[st.instance] * th['output_' + rf[e]]:.6f} {edge[e]}=1")
    text = Template(DECK_TEMPLATE.read_text(encoding="utf-8")).substitute(
        title=lines[0].lstrip("* ").strip(), index=index, corner=corner, models=models,
        cells=cells, subckts=subckts, temperature=f"{temperature:g}",
        body="\n".join(pwl + [""] + body), load=load, tstep=f"{tstep:.3e}", tstop=f"{tstop:.4e}",
        tmax=f"{tmax:.3e}", measures="\n".join(meas), point=f"path{index}")
    return PreparedDeck(text=text, start=start, start_edge=start_edge, end=end, end_edge=end_edge,
                        node=dict(name.safe), stages=ordered, v_start=v_start, v_end=v_end)
