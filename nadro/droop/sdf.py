"""nadro droop: per-instance SDF, each instance's delays from the library of its supply step.

Method (section 7):
1. drops.csv gives each instance's local supply; the steps are those of the libraries in --libs
   (nadro.supply.SupplyGrid.from_libraries, per kit); ``drops.assign`` picks the step at or
   below each supply, the highest step for a supply above it (counted, section 7).
2. One OpenSTA session loads every needed step library with its cells suffixed by the step
   (``sky130_fd_sc_hd__nand3_4_1v76``), links top.v with a kit-named copy, swaps each instance
   onto its step's suffixed cell (replace_cell), reads the SDC and SPEF, computes the delays,
   writes OpenSTA's own SDF and a dump of every cell arc's min/max delay.
3. The SDF is rebuilt from those: INTERCONNECT and TIMINGCHECK entries as OpenSTA wrote them,
   CELLTYPEs back to the kit's names, and IOPATHs written here from the arc dump, because
   OpenSTA's write_sdf (a) writes the two timing groups of a non-unate pin pair as two
   unqualified IOPATHs, which read_sdf then puts both on each arc (the last one wins),
   (b) leaves three_state_disable arcs out and gives three_state_enable arcs only the 01/10
   triples, which read_sdf does not map onto the Z1/Z0 arcs.  Here a pin pair whose rise or fall
   output is reached from both input edges gets one IOPATH per input edge ((posedge A) /
   (negedge A)); three-state pairs get the six triples 01 10 0Z Z1 1Z Z0.
4. Check: the result is read with read_sdf onto the original top.v linked to a kit-named library;
   report_annotated_delay and an arc-by-arc look must find every cell arc annotated.
5. The SDF is written atomically under the output name only after the check passed.
6. The kit's timing groups of the netlist's cells that the step libraries the instances take
   do not hold (left out by the kit agreement per timing group, section 9) are counted and named
   with their instances (``kit_arcs_missing``); they are not annotated, since no library holds
   them, and the command and the record say so.
Interpolation (section 7, ``--interpolate``): each instance's two steps around its local supply
and the upper one's weight (nadro.supply.Bracket).  One OpenSTA session per step in use, every
instance on that step's library (step 2 with one step), each writing its SDF and arc dump in
``steps/<tag>/`` of the run folder; each IOPATH delay of an instance is then its lower step's
value plus the weight times the difference to its upper step's, per arc, per edge and per
min::max term (:func:`interpolate_arcs`), and so is each TIMINGCHECK value of the instance and
each INTERCONNECT delay of a net, with the weights of the net's driver (of its load when a port
drives it) (:func:`interpolate_raw`).  An instance on a step or above the highest takes that
step's values.  The SDF's PROGRAM and the command's report name the rule.

7. The run folder (``<sdf stem>.droop/`` beside the SDF unless --run-dir) keeps a copy of
   drops.csv and the record ``droop.json`` (RECORD_NAME): the netlist, drops file, libs folder,
   corner, SDF, SDC and SPEF of the run, each resolved.  ``nadro correlate`` finds it from the
   netlist's name when no --drops is given (nadro.sta.correlate.find_droop_record).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import NadroError
from ..fileio import atomic_write_text, check_output, read_text
from ..kits import Kit, kit_of_cell
from ..tools.opensta import run_sta
from . import sdfio
from ..supply import Bracket, SupplyGrid, tag, volts
from .drops import Drop, assign, check_rows, read_drops
from ..liberty.parser import parse_file
from ..supply import nominal_voltage
from .libs import StepLibrary, step_library, write_link, write_suffixed
from .verilog import Netlist, read_netlist

IOPATH_ROLES = ("combinational", "tristate enable", "tristate disable", "Reg Clk to Q",
                "Reg Set/Clr", "Latch En to Q", "Latch D to Q")
# Roles whose input edge is part of the arc's meaning: always written edge-qualified.
EDGE_ROLES = ("Reg Clk to Q", "Reg Set/Clr", "Latch En to Q")
SDF_EDGE = {"rise": "posedge", "fall": "negedge"}
# The two rules of section 7, as the SDF's PROGRAM and the reports name them.
STEP_RULE = "step rule: each instance from the library of the step at or below its supply"
INTERPOLATE_RULE = ("interpolation rule (--interpolate): each instance linear in supply between "
                    "the libraries of the two steps around its supply")
TRIPLE_NAMES = ("01", "10", "0Z", "Z1", "1Z", "Z0")


# ---------------------------------------------------------------------------------------------
# The plan: which library each instance takes.

@dataclass
class DroopPlan:
    netlist: Netlist
    drops_path: Path
    drops: dict[str, Drop]
    corner: str
    nominal: float
    grids: dict[str, SupplyGrid]                # kit name -> its steps, read from --libs
    step: dict[str, float]                      # instance -> supply step (V)
    kit: dict[str, Kit]                         # instance -> kit
    above: list[str] = field(default_factory=list)  # instances above their highest step
    libraries: dict[tuple[str, float], StepLibrary] = field(default_factory=dict)
    brackets: dict[str, Bracket] = field(default_factory=dict)   # --interpolate only

    @property
    def interpolate(self) -> bool:
        return bool(self.brackets)

    @property
    def rule(self) -> str:
        return INTERPOLATE_RULE if self.interpolate else STEP_RULE

    def library(self, instance: str) -> StepLibrary:
        return self.libraries[(self.kit[instance].name, self.step[instance])]

    def libraries_of(self, instance: str) -> list[StepLibrary]:
        """Every library the instance takes values from: its step's, and with --interpolate
        those of its two steps."""
        kit = self.kit[instance].name
        steps = {self.step[instance]}
        if instance in self.brackets:
            steps |= set(self.brackets[instance].steps())
        return [self.libraries[(kit, v)] for v in sorted(steps, reverse=True)]

    def steps_in_use(self) -> list[float]:
        """The steps whose libraries the SDF's values come from, highest first."""
        if self.interpolate:
            return sorted({v for b in self.brackets.values() for v in b.steps()}, reverse=True)
        return sorted(set(self.step.values()), reverse=True)

    def top_libraries(self) -> list[StepLibrary]:
        """Per kit, the library of the highest step: kit cell names, to link top.v with."""
        best: dict[str, StepLibrary] = {}
        for (kit, v), lib in self.libraries.items():
            if kit not in best or v > best[kit].v:
                best[kit] = lib
        return [best[k] for k in sorted(best)]

    def grid_text(self) -> str:
        """One line per kit: its steps and where they came from."""
        return "; ".join(f"{k} {', '.join(volts(v) for v in g.steps)} V ({g.source})"
                         for k, g in sorted(self.grids.items()))


def plan_droop(top_v: str | Path, drops_csv: str | Path, libs_dir: str | Path,
               corner: str = "tt_025C_1v80", top: str | None = None,
               interpolate: bool = False) -> DroopPlan:
    """Read top.v and drops.csv and pick each instance's library in ``libs_dir``.

    The steps are those of the libraries of each kit in ``libs_dir`` (SupplyGrid.
    from_libraries: their names and nom_voltage, section 7), never rebuilt from a default.
    The netlist and drops.csv are checked first, so that an error in them is named before
    one in the libraries.
    """
    netlist = read_netlist(top_v, top)
    if not netlist.instances:
        raise NadroError(f"{top_v}: module {netlist.top} has no instances")
    kit: dict[str, Kit] = {}
    for inst in netlist.instances:
        try:
            kit[inst.name] = kit_of_cell(inst.cell)
        except NadroError as exc:
            raise NadroError(f"{top_v}:{inst.line}: instance {inst.name}: {exc}") from None
    kits = {k.name: k for k in kit.values()}
    nominals = {name: nominal_voltage(k, corner) for name, k in kits.items()}
    if len(set(nominals.values())) != 1:
        raise NadroError(f"kits {', '.join(nominals)} have different nominal supplies at {corner}: "
                         f"{nominals}; drop_mV would be ambiguous")
    nominal = next(iter(nominals.values()))
    drops = read_drops(drops_csv, nominal)
    names = [i.name for i in netlist.instances]
    # every row names an instance of top.v and every instance has a row (no grid needed yet)
    check_rows(drops, names, drops_csv, top_v)
    grids = {name: SupplyGrid.from_libraries(libs_dir, k, corner) for name, k in sorted(kits.items())}
    chosen = assign(drops, names, {n: grids[kit[n].name] for n in names}, drops_csv, top_v)
    plan = DroopPlan(netlist=netlist, drops_path=Path(drops_csv), drops=drops, corner=corner,
                     nominal=nominal, grids=grids, step=chosen.step, kit=kit, above=chosen.above)
    if interpolate:
        plan.brackets = {n: grids[kit[n].name].bracket(drops[n].vdd) for n in names}
    for name in names:
        k = kit[name]
        wanted = {chosen.step[name]} | (set(plan.brackets[name].steps()) if interpolate else set())
        for v in wanted:
            if (k.name, v) not in plan.libraries:
                plan.libraries[(k.name, v)] = step_library(grids[k.name], k, v)
    check_cells(plan, top_v)
    return plan


_CELL_HEAD = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)


def library_cells(path: Path) -> set[str]:
    """The cell names of a Liberty file (plain or .gz), read from its ``cell (...)`` heads."""
    return set(_CELL_HEAD.findall(read_text(path)))


def check_cells(plan: DroopPlan, top_v: str | Path) -> None:
    """Every instance's cell is in the step library it takes; otherwise one error naming each
    instance (netlist file, line, instance, cell and library), before any tool runs."""
    cells: dict[Path, set[str]] = {}
    bad = []
    for inst in plan.netlist.instances:
        for lib in plan.libraries_of(inst.name):
            if lib.path not in cells:
                cells[lib.path] = library_cells(lib.path)
            if inst.cell not in cells[lib.path]:
                bad.append(f"{top_v}:{inst.line}: instance {inst.name}: cell {inst.cell} is not "
                           f"in {lib.path} (the library of its step, {lib.v:.2f} V)")
    if bad:
        raise NadroError(f"{len(bad)} instance(s) of cells that the libraries do not hold:\n  "
                         + "\n  ".join(bad))


def assignment_text(plan: DroopPlan, step: float | None = None) -> str:
    """instance <tab> library <tab> suffixed cell, for the Tcl session: each instance on its own
    step's library, or with ``step`` every instance on that step's library of its kit."""
    cells = plan.netlist.cells()
    lines = []
    for name in cells:
        lib = plan.library(name) if step is None else plan.libraries[(plan.kit[name].name, step)]
        lines.append(f"{name}\t{lib.name}\t{lib.suffixed_cell(cells[name])}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# The arc dump written by nadro_dump_arcs (tcl/common.tcl).

@dataclass
class EdgeArcs:
    from_pin: str
    to_pin: str
    role: str
    sense: str
    cond: str                                    # the timing group's sdf_cond ('' when none)
    arcs: list[tuple[str, str, float, float]]    # (from edge, to edge, min s, max s)


@dataclass
class InstanceArcs:
    name: str
    lib_cell: str                                # library/cell as OpenSTA names it
    edges: list[EdgeArcs]


def read_arc_dump(path: str | Path) -> list[InstanceArcs]:
    path = Path(path)
    out: list[InstanceArcs] = []
    for lineno, raw in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if not raw:
            continue
        f = raw.split("\t")
        try:
            if f[0] == "I" and len(f) == 3:
                out.append(InstanceArcs(f[1], f[2], []))
            elif f[0] == "E" and len(f) == 6:
                out[-1].edges.append(EdgeArcs(f[1], f[2], f[3], f[4], f[5], []))
            elif f[0] == "A" and len(f) == 5:
                out[-1].edges[-1].arcs.append((f[1], f[2], float(f[3]), float(f[4])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise NadroError(f"{path}:{lineno}: unparsed arc dump line {raw!r}") from None
    return out


# ---------------------------------------------------------------------------------------------
# IOPATH entries from arcs.

def triple_index(role: str, to_edge: str) -> int:
    """SDF delay triple index (01 10 0Z Z1 1Z Z0) of an arc's output transition."""
    if to_edge not in ("rise", "fall"):
        raise NadroError(f"unknown output edge {to_edge!r} of a {role} arc")
    rise = to_edge == "rise"
    if role == "tristate enable":
        return 3 if rise else 5       # Z1, Z0
    if role == "tristate disable":
        return 2 if rise else 4       # 0Z, 1Z
    return 0 if rise else 1           # 01, 10


def _fmt(v: float) -> str:
    text = f"{v:.6f}"
    return "0.000000" if text == "-0.000000" else text


def iopath_entries(inst: InstanceArcs, timescale: float) -> list[str]:
    """The IOPATH lines (COND-wrapped where the timing group has an sdf_cond) of one instance."""
    groups: dict[tuple[str, str, str], list[EdgeArcs]] = {}
    for e in inst.edges:
        if e.role in IOPATH_ROLES:
            groups.setdefault((e.from_pin, e.to_pin, e.cond), []).append(e)
    lines: list[str] = []
    for (frm, to, cond), edges in groups.items():
        table: dict[tuple[str, int], tuple[float, float]] = {}
        roles = {e.role for e in edges}
        for e in edges:
            for fe, te, dmin, dmax in e.arcs:
                if fe not in SDF_EDGE:
                    raise NadroError(f"instance {inst.name}: arc {frm} {fe} -> {to} {te}: "
                                     "unknown input edge")
                key = (fe, triple_index(e.role, te))
                if key in table:
                    raise NadroError(
                        f"instance {inst.name} ({inst.lib_cell}): two timing groups give arc "
                        f"{frm} {fe} -> {to} {TRIPLE_NAMES[key[1]]}"
                        + (f" under COND {cond}" if cond else "")
                        + "; SDF cannot tell them apart (an sdf_cond is missing)")
                table[key] = (dmin / timescale, dmax / timescale)
        by_index: dict[int, set[str]] = {}
        for fe, idx in table:
            by_index.setdefault(idx, set()).add(fe)
        non_unate = any(len(fes) > 1 for fes in by_index.values())
        qualify = non_unate or bool(roles & set(EDGE_ROLES))
        width = 2 if max(by_index) < 2 else 6
        if qualify:
            variants = [(fe, f"({SDF_EDGE[fe]} {frm})") for fe in ("rise", "fall")
                        if any(k[0] == fe for k in table)]
        else:
            variants = [(None, frm)]
        for fe, port in variants:
            triples = []
            for idx in range(width):
                vals = [v for (e_, i), v in table.items() if i == idx and (fe is None or e_ == fe)]
                triples.append(f"({_fmt(vals[0][0])}::{_fmt(vals[0][1])})" if vals else "()")
            entry = f"(IOPATH {port} {to} {' '.join(triples)})"
            lines.append(f"(COND {cond} {entry})" if cond else entry)
    return lines


# ---------------------------------------------------------------------------------------------
# The SDF file.

_TIMESCALE = re.compile(r"^(1|10|100)(?:\.0*)?\s*(us|ns|ps)$")
_UNIT = {"us": 1e-6, "ns": 1e-9, "ps": 1e-12}


def timescale_of(delayfile: sdfio.Node, source: str) -> float:
    node = sdfio.child(delayfile, "TIMESCALE")
    if node is None:
        raise NadroError(f"{source}: no TIMESCALE")
    m = _TIMESCALE.match("".join(node[1:]))
    if not m:
        raise NadroError(f"{source}: TIMESCALE {' '.join(node[1:])} not understood")
    return float(m.group(1)) * _UNIT[m.group(2)]


def build_sdf(raw_text: str, arcs: list[InstanceArcs], kit_cell: dict[str, str],
              source: str = "write_sdf output", program: str = "nadro droop") -> str:
    """The droop SDF from OpenSTA's write_sdf text and the arc dump.

    ``kit_cell`` maps each instance (OpenSTA name) to its kit cell name (the CELLTYPE written).
    """
    raw = sdfio.parse_sdf(raw_text, source)
    timescale = timescale_of(raw, source)
    design = sdfio.child(raw, "DESIGN")
    if design is None:
        raise NadroError(f"{source}: no DESIGN")
    raw_cells = sdfio.cells(raw)
    top_cells = [c for c in raw_cells if sdfio.cell_instance(c) == ""]
    if len(top_cells) != 1:
        raise NadroError(f"{source}: expected one design-level CELL (interconnect), "
                         f"found {len(top_cells)}")
    inst_cells = {sdfio.cell_instance(c): c for c in raw_cells if sdfio.cell_instance(c) != ""}
    by_sdf_name = {sdfio.sdf_name(i.name): i for i in arcs}
    stray = [n for n in inst_cells if n not in by_sdf_name]
    if stray:
        raise NadroError(f"{source}: CELL INSTANCE {stray[0]} matches no instance of the arc dump")

    out = ["(DELAYFILE", ' (SDFVERSION "3.0")', f" (DESIGN {design[1]})",
           ' (VENDOR "nadro")', f' (PROGRAM "{program}")']
    divider = sdfio.child(raw, "DIVIDER")
    out.append(f" (DIVIDER {divider[1] if divider else '/'})")
    for key in ("PROCESS", "TEMPERATURE"):
        node = sdfio.child(raw, key)
        if node is not None:
            out.append(" " + sdfio.inline(node))
    out.append(" " + sdfio.inline(sdfio.child(raw, "TIMESCALE")))
    # Design-level CELL: interconnect delays as OpenSTA computed them.
    top = top_cells[0]
    out += [" (CELL", "  " + sdfio.inline(sdfio.child(top, "CELLTYPE")), "  (INSTANCE)"]
    for delay in sdfio.children(top, "DELAY"):
        out.append("  (DELAY")
        for block in delay[1:]:
            out.append(f"   ({block[0]}")
            out += ["    " + sdfio.inline(e) for e in block[1:]]
            out.append("   )")
        out.append("  )")
    out.append(" )")
    for inst in arcs:
        if inst.name not in kit_cell:
            raise NadroError(f"instance {inst.name} of the arc dump has no kit cell")
        entries = iopath_entries(inst, timescale)
        raw_cell = inst_cells.get(sdfio.sdf_name(inst.name))
        checks = sdfio.children(raw_cell, "TIMINGCHECK") if raw_cell is not None else []
        if not entries and not checks:
            continue
        out += [" (CELL", f'  (CELLTYPE "{kit_cell[inst.name]}")',
                f"  (INSTANCE {sdfio.sdf_name(inst.name)})"]
        if entries:
            out += ["  (DELAY", "   (ABSOLUTE"] + ["    " + e for e in entries] + ["   )", "  )"]
        for tc in checks:
            out.append("  (TIMINGCHECK")
            out += ["    " + sdfio.inline(e) for e in tc[1:]]
            out.append("  )")
        out.append(" )")
    out.append(")")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# Interpolation between the sessions of two steps (section 7, --interpolate).

def interpolate_arcs(plan: DroopPlan, by_step: dict[float, list[InstanceArcs]]
                     ) -> list[InstanceArcs]:
    """Each instance's arcs from the sessions of its two steps (``by_step``: step -> the arc dump
    of the session in which every instance took that step's library), each min and max delay
    interpolated with the instance's weight.  The two sessions must give the instance the same
    timing edges and arcs in the same order; anything else is an error naming the instance."""
    index = {v: {i.name: i for i in arcs} for v, arcs in by_step.items()}
    first = by_step[max(by_step)]
    out: list[InstanceArcs] = []
    for inst in first:
        b = plan.brackets[inst.name]
        lo, hi = index[b.lower].get(inst.name), index[b.upper].get(inst.name)
        if lo is None or hi is None:
            raise NadroError(f"instance {inst.name}: missing from the session of step "
                             f"{b.lower if lo is None else b.upper:.2f} V")
        if len(lo.edges) != len(hi.edges):
            raise NadroError(f"instance {inst.name}: {len(lo.edges)} timing edges at "
                             f"{b.lower:.2f} V, {len(hi.edges)} at {b.upper:.2f} V")
        edges = []
        for el, eh in zip(lo.edges, hi.edges):
            head = (el.from_pin, el.to_pin, el.role, el.sense, el.cond)
            if head != (eh.from_pin, eh.to_pin, eh.role, eh.sense, eh.cond) or \
                    [a[:2] for a in el.arcs] != [a[:2] for a in eh.arcs]:
                raise NadroError(f"instance {inst.name}: timing edge {el.from_pin} -> {el.to_pin} "
                                 f"({el.role}) differs between the sessions of {b.lower:.2f} V "
                                 f"and {b.upper:.2f} V")
            arcs = [(fe, te, b.value(mn_l, mn_h), b.value(mx_l, mx_h))
                    for (fe, te, mn_l, mx_l), (_, _, mn_h, mx_h) in zip(el.arcs, eh.arcs)]
            edges.append(EdgeArcs(*head, arcs))
        out.append(InstanceArcs(inst.name, lo.lib_cell, edges))
    return out


_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def _interp_atom(a: str, b: str, br: Bracket, where: str) -> str:
    """One SDF atom of the two sessions: equal text stays; a value (``v``, ``min::max`` or
    ``a:b:c``) is interpolated part by part; anything else differing is an error."""
    if a == b:
        return a
    pa, pb = a.split(":"), b.split(":")
    if len(pa) == len(pb) and all((x == "" and y == "") or (_NUMBER.match(x) and _NUMBER.match(y))
                                  for x, y in zip(pa, pb)):
        return ":".join("" if x == "" else _fmt(br.value(float(x), float(y)))
                        for x, y in zip(pa, pb))
    raise NadroError(f"{where}: {a!r} and {b!r} differ between the sessions of "
                     f"{br.lower:.2f} V and {br.upper:.2f} V")


def _interp_node(a, b, br: Bracket, where: str):
    if isinstance(a, str) or isinstance(b, str):
        if not (isinstance(a, str) and isinstance(b, str)):
            raise NadroError(f"{where}: {sdfio.inline(a)} and {sdfio.inline(b)} differ in shape")
        return _interp_atom(a, b, br, where)
    if len(a) != len(b):
        raise NadroError(f"{where}: {sdfio.inline(a)[:80]} and {sdfio.inline(b)[:80]} differ in "
                         "length between the sessions")
    return [_interp_node(x, y, br, where) for x, y in zip(a, b)]


def interpolate_raw(plan: DroopPlan, by_step: dict[float, str]) -> str:
    """OpenSTA's SDF of the sessions of each step (``by_step``: step -> write_sdf text) made into
    one: every TIMINGCHECK value of an instance interpolated with its weights, every
    INTERCONNECT delay with those of the net's driver instance (of its load instance when a port
    drives the net), and the rest as the sessions wrote it (it must be the same in each)."""
    trees = {v: sdfio.parse_sdf(text, f"OpenSTA's SDF of the session at {v:.2f} V")
             for v, text in by_step.items()}
    names = {sdfio.sdf_name(n): n for n in plan.brackets}
    base_v = max(trees)
    base = trees[base_v]

    def cells_of(v: float) -> dict[str, sdfio.Node]:
        return {sdfio.cell_instance(c): c for c in sdfio.cells(trees[v])}

    by_v = {v: cells_of(v) for v in trees}
    divider = (sdfio.child(base, "DIVIDER") or ["DIVIDER", "/"])[1]

    def instance_of_pin(pin: str) -> str | None:
        return names.get(pin.rsplit(divider, 1)[0]) if divider in pin else None

    out = []
    for item in base:
        if not (isinstance(item, list) and item and item[0] == "CELL"):
            out.append(item)
            continue
        inst = sdfio.cell_instance(item)
        if inst not in names and inst != "":
            raise NadroError(f"OpenSTA's SDF: CELL INSTANCE {inst} is no instance of the netlist")
        if inst == "":
            # design-level cell: each INTERCONNECT with its driver's (or load's) weights
            delays = {v: [c for c in by_v[v][""] if isinstance(c, list) and c and c[0] == "DELAY"]
                      for v in trees}
            new_cell, di = [], 0
            for part in item:
                if not (isinstance(part, list) and part and part[0] == "DELAY"):
                    new_cell.append(part)
                    continue
                new_delay = [part[0]]
                for bi, block in enumerate(part[1:], 1):
                    new_block = [block[0]]
                    for ei, entry in enumerate(block[1:], 1):
                        owner = None
                        if isinstance(entry, list) and len(entry) > 2:
                            owner = instance_of_pin(entry[1]) or instance_of_pin(entry[2])
                        if owner is None:
                            raise NadroError(f"OpenSTA's SDF: {sdfio.inline(entry)[:80]}: no "
                                             "instance drives or loads this net")
                        br = plan.brackets[owner]
                        lo_e = delays[br.lower][di][bi][ei]
                        hi_e = delays[br.upper][di][bi][ei]
                        new_block.append(_interp_node(lo_e, hi_e, br,
                                                      f"INTERCONNECT {entry[1]} {entry[2]}"))
                    new_delay.append(new_block)
                new_cell.append(new_delay)
                di += 1
            out.append(new_cell)
            continue
        br = plan.brackets[names[inst]]
        lo, hi = by_v[br.lower].get(inst), by_v[br.upper].get(inst)
        if lo is None or hi is None:
            raise NadroError(f"OpenSTA's SDF: instance {names[inst]} missing from a session")
        # its TIMINGCHECKs interpolated (the IOPATHs come from the arc dumps, the CELLTYPE from
        # the netlist: build_sdf)
        checks_lo, checks_hi = sdfio.children(lo, "TIMINGCHECK"), sdfio.children(hi, "TIMINGCHECK")
        if len(checks_lo) != len(checks_hi):
            raise NadroError(f"OpenSTA's SDF: instance {names[inst]}: TIMINGCHECK blocks differ "
                             f"between the sessions of {br.lower:.2f} V and {br.upper:.2f} V")
        cell = [c for c in lo if not (isinstance(c, list) and c and c[0] == "TIMINGCHECK")]
        cell += [_interp_node(a, b, br, f"instance {names[inst]} TIMINGCHECK")
                 for a, b in zip(checks_lo, checks_hi)]
        out.append(cell)
    return _write_tree(out)


def _write_tree(node) -> str:
    """An SDF tree as text, one CELL (and the header items) per line."""
    lines = ["(" + node[0]]
    lines += [" " + sdfio.inline(c) for c in node[1:]]
    return "\n".join(lines) + "\n)\n"


# ---------------------------------------------------------------------------------------------
# Arcs of the kit that nadro's libraries do not hold.

@dataclass
class MissingArc:
    """A timing group that a cell of the netlist has in the kit's Liberty but not in the
    libraries of --libs (left out by the kit agreement per timing group, section 9)."""
    cell: str                   # kit cell name
    group: str                  # GroupId.label
    libraries: list[str]        # the step libraries that lack it
    instances: list[str]


def kit_arcs_missing(plan: DroopPlan) -> list[MissingArc]:
    """Every timing group of a cell used in the netlist that the kit has and one of the step
    libraries the instances use does not, with the instances of that cell.  Nothing is copied:
    the kit's groups are only counted, and no delay of theirs enters the SDF."""
    from ..char.arcs import GroupId
    from ..char.kitlib import kit_library

    cells = plan.netlist.cells()
    users: dict[str, list[str]] = {}
    for inst, cell in cells.items():
        users.setdefault(cell, []).append(inst)
    out: dict[tuple[str, str], MissingArc] = {}
    trees: dict[Path, object] = {}
    refs: dict[str, object] = {}
    for cell in sorted(users):
        kit = plan.kit[users[cell][0]]
        if kit.name not in refs:
            refs[kit.name] = kit_library(kit, plan.corner, sorted(
                kit.base(c) for c in users if plan.kit[users[c][0]].name == kit.name))
        ref = refs[kit.name]
        # the step libraries that the instances of this cell take
        libs = sorted({plan.library(i).path: plan.library(i) for i in users[cell]}.values(),
                      key=lambda lib: -lib.v)
        for lib in libs:
            tree = trees.setdefault(lib.path, parse_file(lib.path))
            have = {GroupId.of_timing(p.name, t) for c in tree.cells() if c.name == cell
                    for p in c.groups("pin") for t in p.groups("timing")}
            for p in ref.cell(cell).groups("pin"):
                for t in p.groups("timing"):
                    gid = GroupId.of_timing(p.name, t)
                    if gid in have:
                        continue
                    m = out.setdefault((cell, gid.label()), MissingArc(
                        cell, gid.label(), [], sorted(users[cell])))
                    m.libraries.append(lib.name)
    return [out[k] for k in sorted(out)]


def missing_arcs_text(missing: list[MissingArc]) -> str:
    """The droop report's line on the kit's arcs that the libraries do not hold."""
    if not missing:
        return ("arcs of the netlist's cells in the kit but not in nadro's libraries: 0 (every "
                "timing group of the kit is in the libraries)")
    cells = {m.cell for m in missing}
    insts = {i for m in missing for i in m.instances}
    parts = [f"{m.cell} {m.group} (instances {', '.join(m.instances)}; not in "
             f"{len(m.libraries)} step librar{'y' if len(m.libraries) == 1 else 'ies'})"
             for m in missing]
    return (f"arcs of the netlist's cells in the kit but not in nadro's libraries (left out by "
            f"the kit agreement; not annotated): {len(missing)} timing group(s) of {len(cells)} "
            f"cell(s), used by {len(insts)} instance(s): " + "; ".join(parts))


# ---------------------------------------------------------------------------------------------
# Annotation check.

@dataclass
class AnnotationReport:
    cell_arcs: int          # timing edges counted by report_annotated_delay
    annotated: int
    arcs_checked: int       # arcs looked at one by one (min and max each)
    unannotated: list[str]  # "instance from -> to (role, from edge -> to edge, min|max)"
    report: str
    arcs: list[InstanceArcs]  # every cell arc with the delay read_sdf put on it


_ROW = re.compile(r"^([a-z][a-z/ ]*?[a-z])\s+(?:(\d+)\s+)?(\d+)\s+(\d+)$")


def parse_annotation_report(stdout: str, source: str, command: str = "report_annotated_delay"
                            ) -> tuple[int, int, int, list[str]]:
    """(arcs counted, annotated, arcs of any row not annotated, unannotated arc lines) of
    ``report_annotated_delay`` / ``report_annotated_check`` with -constant_arcs
    -report_unannotated, printed between nadro's begin/end markers.  For report_annotated_delay
    the first two count cell arcs only."""
    m = re.search(rf"nadro: {command} begin\n(.*?)nadro: {command} end", stdout, re.S)
    if not m:
        raise NadroError(f"{source}: {command} output missing")
    total = annotated = 0
    rows = 0
    missing = 0
    unannotated: list[str] = []
    in_list = False
    for line in m.group(1).splitlines():
        s = line.strip()
        if not s or set(s) <= set("-") or s == "Not" or s.startswith(("Delay type", "Check type")):
            continue
        if s == "Unannotated Arcs":
            in_list = True
            continue
        if in_list:
            if "->" not in s.split():
                raise NadroError(f"{source}: unparsed {command} line {line!r}")
            unannotated.append(" ".join(s.split()))
            continue
        r = _ROW.match(s)
        if r and (r.group(2) is not None) == (r.group(1) != "constant arcs"):
            missing += int(r.group(4))
            counts = command == "report_annotated_check" or r.group(1) == "cell arcs"
            if r.group(2) is not None and counts:
                total += int(r.group(2))
                annotated += int(r.group(3))
                rows += 1
            continue
        if re.fullmatch(r"\d+\s+\d+\s+\d+", s):
            continue  # the totals row
        raise NadroError(f"{source}: unparsed {command} line {line!r}")
    if command == "report_annotated_delay" and rows != 1:
        raise NadroError(f"{source}: {command} printed no 'cell arcs' row")
    return total, annotated, missing, unannotated


def check_annotation(netlist: str | Path, top: str, sdf: str | Path, libraries: list[Path],
                     run_dir: str | Path, sdc: str | Path | None = None,
                     spef: str | Path | None = None) -> AnnotationReport:
    """read_sdf ``sdf`` onto ``netlist`` (linked to kit-named ``libraries``); every cell arc must be
    annotated, else NadroError naming the instances."""
    run_dir = Path(run_dir)
    listing = run_dir / "unannotated.txt"
    dump = run_dir / "annotated_arcs.tsv"
    for stale in (listing, dump):
        stale.unlink(missing_ok=True)
    run = run_sta("sdf_check", {
        "nadro_libs": [Path(p).resolve() for p in libraries],
        "nadro_netlist": Path(netlist).resolve(),
        "nadro_top": top,
        "nadro_sdc": Path(sdc).resolve() if sdc else "",
        "nadro_spef": Path(spef).resolve() if spef else "",
        "nadro_sdf": Path(sdf).resolve(),
        "nadro_unannotated": listing.resolve(),
        "nadro_arcs": dump.resolve(),
    }, run_dir, warnings=False)
    total, annotated, missing, pins = parse_annotation_report(run.stdout, str(run.log))
    _, _, check_missing, check_pins = parse_annotation_report(run.stdout, str(run.log),
                                                              "report_annotated_check")
    missing += check_missing
    pins += check_pins
    m = re.search(r"^nadro: delay arcs checked: (\d+)$", run.stdout, re.M)
    if not m or not listing.is_file() or not dump.is_file():
        raise NadroError(f"{run.log}: the arc-by-arc annotation check did not finish")
    checked = int(m.group(1))
    if total == 0 or checked == 0:
        raise NadroError(f"{sdf}: the design has no cell arcs to annotate ({run.log})")
    arcs = []
    for raw in listing.read_text(encoding="utf-8").splitlines():
        f = raw.split("\t")
        if len(f) != 7:
            raise NadroError(f"{listing}: unparsed line {raw!r}")
        arcs.append(f"{f[0]} {f[1]} {f[4]} -> {f[2]} {f[5]} ({f[3]}, {f[6]})")
    report = AnnotationReport(total, annotated, checked, arcs, run.stdout, read_arc_dump(dump))
    if missing or pins or arcs:
        insts = sorted({a.split()[0] for a in arcs}
                       | {_instance_of(p) for p in pins})
        detail = "; ".join(arcs[:12] or pins[:12])
        raise NadroError(f"{sdf}: arcs not annotated on instance(s) {', '.join(insts)}: "
                         f"{detail} (log {run.log})")
    return report


def compare_annotated(session: list[InstanceArcs], annotated: list[InstanceArcs],
                      timescale: float, source: str) -> int:
    """Every delay arc read back from the SDF must carry the delay the droop session computed,
    to the SDF's print precision (1e-6 of the time unit, half of it for rounding plus float
    noise).  Returns the number of arcs compared."""
    tol = 0.75e-6 * timescale
    ann = {i.name: i for i in annotated}
    n = 0
    for inst in session:
        other = ann.get(inst.name)
        if other is None:
            raise NadroError(f"{source}: instance {inst.name} missing after read_sdf")
        theirs: dict[tuple, tuple[float, float]] = {}
        for e in other.edges:
            if e.role in IOPATH_ROLES:
                for fe, te, dmin, dmax in e.arcs:
                    theirs[(e.from_pin, e.to_pin, e.role, e.cond, fe, te)] = (dmin, dmax)
        for e in inst.edges:
            if e.role not in IOPATH_ROLES:
                continue
            for fe, te, dmin, dmax in e.arcs:
                key = (e.from_pin, e.to_pin, e.role, e.cond, fe, te)
                got = theirs.get(key)
                if got is None:
                    raise NadroError(f"{source}: instance {inst.name} arc {e.from_pin} {fe} -> "
                                     f"{e.to_pin} {te} ({e.role}) missing after read_sdf")
                if abs(got[0] - dmin) > tol or abs(got[1] - dmax) > tol:
                    raise NadroError(
                        f"{source}: instance {inst.name} arc {e.from_pin} {fe} -> {e.to_pin} {te} "
                        f"({e.role}): read back ({got[0] / timescale:.6f}::{got[1] / timescale:.6f}), "
                        f"computed ({dmin / timescale:.6f}::{dmax / timescale:.6f}) (min::max)")
                n += 1
    if n == 0:
        raise NadroError(f"{source}: no delay arcs compared")
    return n


def _instance_of(line: str) -> str:
    """The instance (or port) an unannotated-arc line of report_annotated_delay is about:
    'delay u1/A -> u1/Y' -> u1, 'primary input net a -> u1/A' -> u1."""
    parts = line.split()
    pins = [parts[i] for i in range(len(parts)) if i + 1 < len(parts) and parts[i + 1] == "->"]
    pins += [parts[i + 1] for i in range(len(parts) - 1) if parts[i] == "->"]
    for pin in reversed(pins):
        if "/" in pin:
            return pin.rsplit("/", 1)[0]
    return pins[-1] if pins else line


# ---------------------------------------------------------------------------------------------
# The command.

def make_folder(folder: Path, what: str) -> Path:
    """mkdir -p ``folder``; a failure is a NadroError naming it."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        raise NadroError(f"{folder}: cannot make {what}: {exc.strerror or exc}") from None
    return folder


RECORD_NAME = "droop.json"
RECORD_FORMAT = "nadro droop record 1"
DROPS_COPY = "drops.csv"


@dataclass
class DroopResult:
    sdf: Path
    plan: DroopPlan
    check: AnnotationReport
    run_dir: Path
    link_libs: list[Path]       # the session's libraries, for later runs in the same setup
    step_libs: list[Path]
    assign: Path
    record: Path | None = None  # droop.json in run_dir (None when not asked for)
    missing: list[MissingArc] = field(default_factory=list)   # kit arcs the libraries lack


def _resolved(p: str | Path | None) -> str | None:
    return str(Path(p).resolve()) if p else None


def write_record(result: "DroopResult", libs_dir: str | Path, sdc: str | Path | None,
                 spef: str | Path | None) -> Path:
    """The run's record and a copy of its drops file, in the run folder (atomic writes)."""
    import datetime
    import hashlib
    import json

    plan = result.plan
    text = read_text(plan.drops_path)
    copy = atomic_write_text(result.run_dir / DROPS_COPY, text)
    record = {
        "format": RECORD_FORMAT,
        "command": "droop",
        "written": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="microseconds"),
        "netlist": _resolved(plan.netlist.path),
        "top": plan.netlist.top,
        "drops": _resolved(plan.drops_path),
        "drops_copy": _resolved(copy),
        "drops_sha256": hashlib.sha256(text.encode("utf-8")).hexdigest(),
        "libs": _resolved(libs_dir),
        "corner": plan.corner,
        "rule": "interpolate" if plan.interpolate else "step",
        "sdf": _resolved(result.sdf),
        "sdc": _resolved(sdc),
        "spef": _resolved(spef),
        "steps": {k: list(g.steps) for k, g in sorted(plan.grids.items())},
        "above_highest_step": plan.above,
        "kit_arcs_not_in_libraries": [
            {"cell": m.cell, "group": m.group, "libraries": m.libraries,
             "instances": m.instances} for m in result.missing],
    }
    return atomic_write_text(result.run_dir / RECORD_NAME, json.dumps(record, indent=1) + "\n")


def _session(plan: DroopPlan, run_dir: Path, sdc: str | Path | None, spef: str | Path | None,
             step: float | None = None
             ) -> tuple[str, list[InstanceArcs], list[Path], list[Path], Path]:
    """One OpenSTA session in ``run_dir``: every instance on its step's library (``step`` None)
    or on ``step``'s library of its kit; returns (write_sdf text, arc dump, step libraries,
    link libraries, assignment file)."""
    make_folder(run_dir, "the STA session folder")
    lib_dir = run_dir / "libs"
    wanted = ({(plan.kit[n].name, plan.step[n]) for n in plan.step} if step is None
              else {(plan.kit[n].name, step) for n in plan.step})
    step_libs = [write_suffixed(plan.libraries[key], lib_dir) for key in sorted(wanted)]
    link_libs = [write_link(lib, lib_dir)[0] for lib in plan.top_libraries()]
    assign_file = run_dir / "assign.tsv"
    assign_file.write_text(assignment_text(plan, step), encoding="utf-8")
    raw = run_dir / "opensta.sdf"
    dump = run_dir / "arcs.tsv"
    for stale in (raw, dump):
        stale.unlink(missing_ok=True)
    run_sta("droop_sdf", {
        "nadro_link_libs": [p.resolve() for p in link_libs],
        "nadro_step_libs": [p.resolve() for p in step_libs],
        "nadro_netlist": plan.netlist.path.resolve(),
        "nadro_top": plan.netlist.top,
        "nadro_assign": assign_file.resolve(),
        "nadro_sdc": Path(sdc).resolve() if sdc else "",
        "nadro_spef": Path(spef).resolve() if spef else "",
        "nadro_sdf_raw": raw.resolve(),
        "nadro_arcs": dump.resolve(),
    }, run_dir, warnings=False)
    if not raw.is_file() or not dump.is_file():
        raise NadroError(f"{run_dir}: OpenSTA wrote no SDF or arc dump")
    arcs = read_arc_dump(dump)
    cells = plan.netlist.cells()
    for inst in arcs:
        want = (plan.library(inst.name) if step is None
                else plan.libraries[(plan.kit[inst.name].name, step)])
        expected = f"{want.name}/{want.suffixed_cell(cells[inst.name])}"
        if inst.lib_cell != expected:
            raise NadroError(f"instance {inst.name}: OpenSTA used {inst.lib_cell}, not {expected}")
    if {i.name for i in arcs} != set(cells):
        raise NadroError(f"{dump}: the arc dump does not cover the instances of "
                         f"{plan.netlist.path}")
    return raw.read_text(encoding="utf-8"), arcs, step_libs, link_libs, assign_file


def write_droop_sdf(top_v: str | Path, drops_csv: str | Path, libs_dir: str | Path,
                    out: str | Path, *, sdc: str | Path | None = None,
                    spef: str | Path | None = None, corner: str = "tt_025C_1v80",
                    top: str | None = None, run_dir: str | Path | None = None,
                    record: bool = True, interpolate: bool = False) -> DroopResult:
    """``nadro droop top.v drops.csv --libs DIR -o top.sdf [--interpolate]``: write the checked
    droop SDF, by the step rule or (``interpolate``) the interpolation rule of section 7.

    With ``record`` (the command's own run), the run folder also gets droop.json and a copy of
    drops.csv, written after the SDF, for ``nadro correlate`` to find.
    """
    out = Path(out)
    for given, what in ((sdc, "SDC"), (spef, "SPEF")):
        if given is not None and not Path(given).is_file():
            raise NadroError(f"{given}: no such file (the {what} of the design)")
    check_output(out)
    run_dir = Path(run_dir) if run_dir else out.parent / f"{out.stem}.droop"
    check_output(run_dir, folder=True)
    plan = plan_droop(top_v, drops_csv, libs_dir, corner, top, interpolate=interpolate)
    make_folder(run_dir, "the run folder")
    if not interpolate:
        raw_text, arcs, step_libs, link_libs, assign_file = _session(plan, run_dir, sdc, spef)
        program = "nadro droop, step rule (section 7)"
    else:
        raws: dict[float, str] = {}
        dumps: dict[float, list[InstanceArcs]] = {}
        step_libs = []
        for v in plan.steps_in_use():
            raws[v], dumps[v], libs, link_libs, assign_file = _session(
                plan, run_dir / "steps" / tag(v), sdc, spef, v)
            step_libs += libs
        arcs = interpolate_arcs(plan, dumps)
        raw_text = interpolate_raw(plan, raws)
        program = "nadro droop --interpolate, interpolation rule (section 7)"
    cells = plan.netlist.cells()
    text = build_sdf(raw_text, arcs, cells, "OpenSTA's SDF", program=program)
    candidate = run_dir / out.name
    candidate.write_text(text, encoding="utf-8")
    report = check_annotation(plan.netlist.path, plan.netlist.top, candidate,
                              [lib.path for lib in plan.top_libraries()], run_dir / "check",
                              sdc=sdc, spef=spef)
    compare_annotated(arcs, report.arcs, timescale_of(sdfio.parse_sdf(text, str(candidate)),
                                                       str(candidate)), str(candidate))
    atomic_write_text(out, text)
    result = DroopResult(sdf=out, plan=plan, check=report, run_dir=run_dir, link_libs=link_libs,
                         step_libs=step_libs, assign=assign_file, missing=kit_arcs_missing(plan))
    if record:
        result.record = write_record(result, libs_dir, sdc, spef)
    return result
