"""Independent SPICE decks for the tests (specification, sections 3 and 6): plain code written in
the test tree.  Nothing here imports nadro: no deck template, runner, measure or netlist of it.

What is here
    * the kit's files where they are installed (``$PDK_ROOT``): the shipped Liberty of a kit and
      corner (its header is read here by pattern matching), the hd cell cut from the kit's
      ngspice netlist, the hdll cell converted from the kit's CDL (section 3: sa, sb, sd, area,
      perim, topography and mult=1 are left out; w, l and m kept);
    * a reader of what ``nadro char`` wrote (pin capacitances and the timing tables of one cell),
      by brace matching and pattern matching on the Liberty text;
    * the two decks the independent tests run, written out in full as ngspice text: a delay deck
      (fixed-step transient, linear ramps, waveforms written with ``wrdata`` and measured here
      with numpy) and a pin-capacitance deck (a charge meter on each input source, a transient
      to 1 ms, the charge read here from the waveforms);
    * :func:`run_decks`, which runs decks with one ngspice thread each, at most ``workers`` at once;
    * for the other kinds of arc (tests/test_independent_kinds.py): an evaluator of Liberty
      Boolean strings (:func:`logic_value`: when, function, three_state), a reader of every
      timing group of a cell with its timing_type, timing_sense and when (:func:`read_groups`),
      and a delay deck of any cell (:func:`cell_delay_deck`, :func:`cell_delay_results`): side
      inputs at either rail, several supplies in one deck, and the three-state starts of
      section 6 (enable: ``.ic`` at the opposite rail; disable: a resistor to the rail the
      output moves toward, the delay ending at a 10 % move from the driven level).
"""
from __future__ import annotations

import gzip
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from conftest import require_env

CORNER = "tt_025C_1v80"
MODEL_SECTION = "tt"            # the model section of the corner's process (section 3)


# --- the kit, where it is installed -----------------------------------------------------------
def pdk() -> Path:
    return Path(require_env("PDK_ROOT"))


def model_library() -> Path:
    """The kit's full model library (not nadro's derived model file)."""
    p = pdk() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert p.is_file(), f"{p}: the kit's model library is missing"
    return p


def kit_liberty_text(kit: str, corner: str = CORNER) -> str:
    """The shipped Liberty of ``kit`` at ``corner`` (section 3's table)."""
    if kit == "hd":
        p = pdk() / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
        assert p.is_file(), f"{p}: the hd kit Liberty is missing"
        return p.read_text()
    p = pdk() / f"sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"
    assert p.is_file(), f"{p}: the hdll kit Liberty is missing"
    with gzip.open(p, "rt") as f:
        return f.read()


HEADER_NAMES = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output")
                     for edge in ("rise", "fall")) + tuple(
    f"slew_{side}_threshold_pct_{edge}" for side in ("lower", "upper")
    for edge in ("rise", "fall")) + ("slew_derate_from_library", "nom_temperature",
                                     "nom_voltage")


def header_values(text: str) -> dict[str, float]:
    """The thresholds, slew derate, nom_temperature and nom_voltage of a Liberty header (the text
    before its first cell), read by pattern matching; a missing one fails."""
    head = text[:text.index("cell (")]
    out = {}
    for name in HEADER_NAMES:
        m = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", head, re.M)
        assert m, f"the Liberty header has no {name}"
        out[name] = float(m.group(1))
    return out


def hd_subckt(cell: str) -> str:
    """The hd cell's ``.subckt`` block as the kit's ngspice netlist has it."""
    p = pdk() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends$", p.read_text(), re.M | re.S)
    assert m, f"{p}: no subckt {cell}"
    for line in m.group(0).splitlines()[1:-1]:
        words = line.split()
        assert words and words[0][0] in "xX" and len(words) >= 6 \
            and words[5].startswith("sky130_fd_pr__"), \
            f"{p}: {cell}: not a model-device line (not handled here): {line}"
    return m.group(0)


CDL_KEEP = ("w", "l", "m")
CDL_DROP = ("sa", "sb", "sd", "area", "perim", "topography")


def hdll_subckt(cell: str) -> str:
    """The hdll cell converted from the kit's CDL: each ``M`` device becomes an instance of the
    kit's model subcircuit ``sky130_fd_pr__<model>`` with its w, l (micrometres, scaled by
    ``.option scale=1e-6``) and m; sa/sb/sd, area, perim, topography and mult=1 are left out
    (section 3).  Anything else fails here."""
    p = pdk() / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"
    m = re.search(rf"^\.SUBCKT {re.escape(cell)} (.*?)$(.*?)^\.ENDS", p.read_text(),
                  re.M | re.S | re.I)
    assert m, f"{p}: no subckt {cell}"
    body = re.sub(r"\n\+", " ", m.group(2))
    lines = [f".subckt {cell} {m.group(1).strip()}"]
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        assert words[0][0] in "mM" and len(words) > 6, f"{cell}: not a MOSFET line: {line}"
        name, d, g, s, b, model = words[:6]
        params = dict(w.split("=", 1) for w in words[6:])
        assert params.pop("mult", "1") == "1", f"{cell}: {name}: mult other than 1"
        for k in CDL_DROP:
            params.pop(k, None)
        assert set(params) <= set(CDL_KEEP) and {"w", "l"} <= set(params), (cell, name, params)
        assert not (model == "nfet_01v8" and float(params["w"]) < 0.36), \
            f"{cell}: {name}: nfet_01v8 below the model's smallest bin (section 3): not handled"
        lines.append(f"x{name} {d} {g} {s} {b} sky130_fd_pr__{model} "
                     + " ".join(f"{k}={params[k]}" for k in CDL_KEEP if k in params))
    lines.append(".ends")
    return "\n".join(lines)


def subckt(kit: str, cell: str) -> str:
    full = f"sky130_fd_sc_{kit}__{cell}"
    return hd_subckt(full) if kit == "hd" else hdll_subckt(full)


# --- what nadro char wrote --------------------------------------------------------------------
TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CAP_KINDS = ("rise_capacitance", "fall_capacitance", "capacitance")


def _block(text: str, start: int, where: str) -> str:
    """The body of the ``{ ... }`` group that opens at or after ``start``."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise AssertionError(f"{where}: unbalanced braces")


def _numbers(s: str) -> list[float]:
    return [float(x) for x in re.sub(r'[\\",]', " ", s).split()]


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: np.ndarray          # [index_1 position, index_2 position]


@dataclass
class WrittenCell:
    path: Path
    voltage: float              # the library's nom_voltage
    caps: dict[str, dict[str, float]] = field(default_factory=dict)     # pin -> kind -> value
    tables: dict[tuple[str, str], Table] = field(default_factory=dict)  # (related_pin, kind)


def _cell_body(path: Path, cell: str, text: str | None) -> tuple[str, float, str]:
    """(where, nom_voltage, the text inside ``cell``'s braces) of a Liberty file; ``text``: its
    text when it is already read.  A missing file, voltage or cell fails, named."""
    if text is None:
        assert path.is_file(), f"{path}: the library that nadro char writes is missing"
        text = path.read_text()
    where = f"{path}"
    v = re.search(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
    assert v, f"{where}: no nom_voltage"
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    assert m, f"{where}: no cell {cell}"
    body = _block(text, m.end(), f"{where}, cell {cell}")
    return where, float(v.group(1)), body


def missing_library(path: Path) -> str:
    """The message of a test case whose written library is missing."""
    return (f"{path}: the library is missing (nadro char --kit hd,hdll --cells cells.txt "
            "--corner tt_025C_1v80 writes it)")


def left_out_by_report(report: Path, kit: str) -> tuple[set[str], set[tuple[str, str]]]:
    """What the written libraries' report (nadro char's report.txt) says was left out of the
    libraries of ``kit``: (cells, (cell, timing group name)), base cell names.  Read from its
    lines ``  <library>.lib: written; cells ...; left out (kit agreement missed): a, b`` and,
    under ``timing groups left out of every written library ...``, ``  <kit> <cell> <group>:
    median |error| ...``.  A missing report, or one without the group section, fails."""
    assert report.is_file(), f"{report}: the report of nadro char is missing"
    text = report.read_text()
    cells: set[str] = set()
    for m in re.finditer(rf"^  sky130_fd_sc_{kit}__\S+\.lib: .*; left out \(kit agreement "
                         r"missed\): (.+)$", text, re.M):
        cells |= {c.strip() for c in m.group(1).split(",")}
    head = re.search(r"^timing groups left out of every written library[^\n]*:\n((?:  .*\n)*)",
                     text, re.M)
    assert head, f"{report}: no section of the timing groups left out"
    groups: set[tuple[str, str]] = set()
    for line in head.group(1).splitlines():
        if line.strip() == "none":
            continue
        m = re.match(r"^  (\w+) (\w+) (.+?): median \|error\|", line)
        assert m, f"{report}: unparsed line {line!r}"
        if m.group(1) == kit:
            groups.add((m.group(2), m.group(3)))
    return cells, groups


def raw_tables(raw: Path, cell: str, group: str) -> dict[str, "Table"]:
    """The tables that nadro char measured for one timing group (named as TimingGroup.name
    makes it) of ``cell`` (full name), read from its raw results file (JSON, read here with the
    json module), for a group or cell that the written library left out."""
    import json
    assert raw.is_file(), f"{raw}: the raw results of nadro char are missing"
    arcs = json.loads(raw.read_text())["cells"].get(cell)
    assert arcs is not None, f"{raw}: no cell {cell}"
    found = [a for a in arcs if a["label"] == group]
    assert len(found) == 1, f"{raw}: cell {cell} has {len(found)} arcs {group}"
    return {k: Table(list(t["index_1"]), list(t["index_2"]), np.array(t["values"], float))
            for k, t in found[0]["tables"].items()}


def read_written(path: Path, cell: str, text: str | None = None) -> WrittenCell:
    """Pin capacitances and combinational timing tables of ``cell`` in a Liberty file (``text``:
    its text when it is already read, e.g. a kit Liberty from its .gz)."""
    where, voltage, body = _cell_body(path, cell, text)
    out = WrittenCell(path, voltage)
    for pm in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', body):
        pin = pm.group(1)
        pw = f"{where}, cell {cell}, pin {pin}"
        pb = _block(body, pm.end(), pw)
        head = re.sub(r"\btiming\s*\(\s*\)\s*\{.*", "", pb, flags=re.S)
        caps = {k: float(x) for k, x in re.findall(
            r"^\s*(capacitance|rise_capacitance|fall_capacitance)\s*:\s*([-+0-9.eE]+)\s*;",
            head, re.M)}
        if caps:
            out.caps[pin] = caps
        for tm in re.finditer(r"\btiming\s*\(\s*\)", pb):
            tb = _block(pb, tm.end(), pw)
            rp = re.search(r'^\s*related_pin\s*:\s*"(\w+)"', tb, re.M)
            assert rp, f"{pw}: a timing group without related_pin"
            for km in re.finditer(rf'\b({"|".join(TIMING_KINDS)})\s*\(\s*"?[\w]*"?\s*\)', tb):
                tw = f"{pw}, related_pin {rp.group(1)}, {km.group(1)}"
                kb = _block(tb, km.end(), tw)
                i1 = re.search(r"\bindex_1\s*\(([^)]*)\)", kb)
                i2 = re.search(r"\bindex_2\s*\(([^)]*)\)", kb)
                vals = re.search(r"\bvalues\s*\(([^)]*)\)", kb, re.S)
                assert i1 and i2 and vals, f"{tw}: index_1, index_2 or values missing"
                a, b, c = _numbers(i1.group(1)), _numbers(i2.group(1)), _numbers(vals.group(1))
                assert len(c) == len(a) * len(b), f"{tw}: {len(c)} values for {len(a)}x{len(b)}"
                key = (rp.group(1), km.group(1))
                assert key not in out.tables, f"{tw}: twice"
                out.tables[key] = Table(a, b, np.array(c).reshape(len(a), len(b)))
    return out


# --- running decks ----------------------------------------------------------------------------
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def run_deck(folder: Path, text: str) -> Path:
    """Write ``deck.sp`` into ``folder`` and run ngspice there (one thread, the folder as HOME,
    the kit's spinit settings as .spiceinit; its wall time in ``ngspice_seconds.txt``); a failed
    run fails with its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    start = time.monotonic()
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    (folder / "ngspice_seconds.txt").write_text(f"{time.monotonic() - start:.3f}\n")
    (folder / "ngspice.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, f"ngspice failed on {folder / 'deck.sp'}:\n{p.stderr[-3000:]}"
    for line in (p.stdout + p.stderr).splitlines():
        assert not re.search(r"timestep too small|singular matrix|no convergence", line, re.I), \
            f"ngspice on {folder / 'deck.sp'}: {line}"
    return folder


def run_decks(decks: dict[str, tuple[Path, str]], workers: int = 2) -> dict[str, Path]:
    """Run several decks, at most ``workers`` at once; {name: folder}."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futures = {k: ex.submit(run_deck, folder, text) for k, (folder, text) in decks.items()}
        return {k: f.result() for k, f in futures.items()}


def read_wrdata(path: Path, ncols: int) -> tuple[np.ndarray, np.ndarray]:
    """ngspice ``wrdata`` of ``ncols`` vectors: (time, [sample, vector])."""
    assert path.is_file(), f"{path}: ngspice wrote no waveforms"
    data = np.loadtxt(path)
    assert data.ndim == 2 and data.shape[1] == 2 * ncols, f"{path}: shape {data.shape}"
    t = data[:, 0]
    assert all(np.array_equal(t, data[:, 2 * k]) for k in range(ncols)), f"{path}: time columns"
    return t, data[:, 1::2]


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, where: str) -> float:
    """The first time ``v`` crosses ``level`` in the given direction (linear interpolation)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    assert len(idx), f"{where}: never crosses {level:.4f} V {'rising' if rising else 'falling'}"
    i = idx[0]
    return float(t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i]))


# --- the delay deck ---------------------------------------------------------------------------
@dataclass(frozen=True)
class DelayInstance:
    """One instance of the delay deck: ``pin`` toggles, the other inputs sit at the supply."""
    pin: str
    input_rises: bool
    slew: float                 # ns: the index_1 value (time between the slew thresholds,
                                # before the derate)
    load: float                 # pF: the index_2 value
    label: str                  # a node-name-safe tag

    @property
    def output_rises(self) -> bool:        # nand: the output moves against the input
        return not self.input_rises


T_EDGE = 50e-12                 # s: every ramp of the delay deck starts here


def ramp_full(slew_ns: float, hv: dict[str, float], rising: bool) -> float:
    """The 0-100 % time (s) of a linear ramp whose time between the slew thresholds is the
    index value times slew_derate_from_library (section 6)."""
    edge = "rise" if rising else "fall"
    band = (hv[f"slew_upper_threshold_pct_{edge}"] - hv[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew_ns * 1e-9 * hv["slew_derate_from_library"] / band


def driven_instance(kit: str, cell: str, vdd: float, hv: dict[str, float], label: str, pin: str,
                    rises: bool, slew: float, load: float, t_edge: float) -> list[str]:
    """One instance of the cell: ``pin`` driven by a rail-to-rail linear ramp from ``t_edge``
    (``slew`` ns between the slew thresholds, times the derate), every other input and the
    power and well pins at ``vdd`` (ground pins at 0), ``load`` pF on Y; nodes in_<label> and
    out_<label>."""
    ports = "A B C VGND VNB VPB VPWR Y".split()
    v0, v1 = (0.0, vdd) if rises else (vdd, 0.0)
    full = ramp_full(slew, hv, rises)
    conn = {p: "vdd" for p in ports}
    conn.update(VGND="0", VNB="0", Y=f"out_{label}")
    conn[pin] = f"in_{label}"
    return [f"vin_{label} in_{label} 0 pwl(0 {v0} {t_edge:.6g} {v0} {t_edge + full:.10g} {v1})",
            f"x_{label} " + " ".join(conn[p] for p in ports) + f" sky130_fd_sc_{kit}__{cell}",
            f"cl_{label} out_{label} 0 {load * 1e-12:.10g}"]


def delay_deck(kit: str, cell: str, vdd: float, hv: dict[str, float],
               instances: list[DelayInstance], step: float, tstop: float) -> str:
    lines = [f"* independent delay deck: {kit} {cell} at {vdd} V, {len(instances)} instances",
             ".option scale=1e-6",
             f'.lib "{model_library()}" {MODEL_SECTION}', subckt(kit, cell),
             f".temp {hv['nom_temperature']}", f"vdd vdd 0 {vdd}"]
    for x in instances:
        lines += driven_instance(kit, cell, vdd, hv, x.label, x.pin, x.input_rises, x.slew,
                                 x.load, T_EDGE)
    lines += [".control", "set num_threads=1", "set wr_vecnames=0",
              f"tran {step:.6g} {tstop:.6g} 0 {step:.6g}",
              "wrdata wave.txt " + " ".join(f"v(in_{x.label}) v(out_{x.label})"
                                            for x in instances),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_results(folder: Path, vdd: float, hv: dict[str, float],
                  instances: list[DelayInstance]) -> dict[str, tuple[float, float]]:
    """{label: (delay ns, transition ns)} from the deck's waveforms: delay from the input's
    crossing of its input threshold to the output's crossing of its output threshold;
    transition from the output's slew thresholds, divided by slew_derate_from_library; every
    threshold in percent of the supply under test (section 6)."""
    t, w = read_wrdata(folder / "wave.txt", 2 * len(instances))
    out = {}
    for k, x in enumerate(instances):
        vin, vout = w[:, 2 * k], w[:, 2 * k + 1]
        ie = "rise" if x.input_rises else "fall"
        oe = "rise" if x.output_rises else "fall"
        where = f"{folder / 'deck.sp'}, instance {x.label}"
        final = vdd if x.output_rises else 0.0
        assert abs(vout[-1] - final) < 0.02 * vdd, f"{where}: the output has not settled"
        t_in = crossing(t, vin, hv[f"input_threshold_pct_{ie}"] / 100 * vdd, x.input_rises, where)
        t_out = crossing(t, vout, hv[f"output_threshold_pct_{oe}"] / 100 * vdd, x.output_rises,
                         where)
        t_lo = crossing(t, vout, hv[f"slew_lower_threshold_pct_{oe}"] / 100 * vdd,
                        x.output_rises, where)
        t_hi = crossing(t, vout, hv[f"slew_upper_threshold_pct_{oe}"] / 100 * vdd,
                        x.output_rises, where)
        out[x.label] = ((t_out - t_in) * 1e9,
                        abs(t_hi - t_lo) / hv["slew_derate_from_library"] * 1e9)
    return out


# --- the pin-capacitance deck -----------------------------------------------------------------
T_CAP = 10e-12                  # s: every edge of the capacitance deck starts here
CAP_TSTOP = 1e-3                # s: the run's end, past the slowest settling (tens of us)
CAP_TMAX = 1e-5                 # s: ngspice's largest step
CAP_METER = 10e-15              # F: the charge meter's capacitor (v(q) * CAP_METER is charge)
CAP_OPTIONS = ".option method=gear reltol=1e-4"


@dataclass(frozen=True)
class CapInstance:
    """One driven input of the capacitance deck.  ``side`` empty: nand3's way, every other input
    at the supply; otherwise every other input at 0 or the supply as ``side`` gives it, and
    ``output`` the pin that carries the load."""
    pin: str
    input_rises: bool
    label: str
    side: tuple[tuple[str, int], ...] = ()
    output: str = "Y"
    output_final: int | None = None     # the output's value after the edge (None: nand's, the
                                        # opposite of the input's)


def connections(kit: str, cell: str, ports: list[str], pin: str, output: str,
                side: dict[str, int], node: str, label: str) -> dict[str, str]:
    """The node of each port of one instance: ``pin`` on in_<label>, ``output`` on
    out_<label>, each side input at ``node`` (1) or 0, power and well pins at ``node``, ground
    pins at 0; a port with none of these fails, named."""
    conn = {}
    for p in ports:
        if p == pin:
            conn[p] = f"in_{label}"
        elif p == output:
            conn[p] = f"out_{label}"
        elif p in side:
            conn[p] = node if side[p] else "0"
        elif p in POWER_PORTS:
            conn[p] = node
        elif p in GROUND_PORTS:
            conn[p] = "0"
        else:
            raise AssertionError(f"{kit} {cell}: port {p} has no value in {label}")
    return conn


def side_instance(kit: str, cell: str, vdd: float, hv: dict[str, float], x: CapInstance,
                  slew: float, load: float, t_edge: float) -> list[str]:
    """One instance of any cell: ``x.pin`` driven by a rail-to-rail linear ramp from ``t_edge``,
    the other inputs at ``x.side``, power and well pins at ``vdd`` (nodes ``vdd``), ground pins
    at 0, ``load`` pF on ``x.output``; nodes in_<label> and out_<label>."""
    ports = subckt_ports(kit, cell)
    v0, v1 = (0.0, vdd) if x.input_rises else (vdd, 0.0)
    full = ramp_full(slew, hv, x.input_rises)
    conn = connections(kit, cell, ports, x.pin, x.output, dict(x.side), "vdd", x.label)
    return [f"vin_{x.label} in_{x.label} 0 pwl(0 {v0} {t_edge:.6g} {v0} "
            f"{t_edge + full:.10g} {v1})",
            f"x_{x.label} " + " ".join(conn[p] for p in ports) + f" sky130_fd_sc_{kit}__{cell}",
            f"cl_{x.label} out_{x.label} 0 {load * 1e-12:.10g}"]


def cap_deck(kit: str, cell: str, vdd: float, hv: dict[str, float], slew: float, load: float,
             instances: list[CapInstance], tstop: float = CAP_TSTOP) -> str:
    """Each instance: ``pin`` driven by an ideal linear ramp (rail to rail, the slew of the
    capacitance runs times the derate), the other inputs at the supply (the output switches),
    ``load`` pF on the output, and a charge meter: a current-controlled current source copying
    the input source's current into a capacitor, so that v(q) times that capacitor is the charge
    the source has delivered (the resistor across it, 1e18 ohm, only gives the node a DC path:
    its time constant is 1e4 s)."""
    lines = [f"* independent pin-capacitance deck: {kit} {cell} at {vdd} V",
             ".option scale=1e-6", CAP_OPTIONS,
             f'.lib "{model_library()}" {MODEL_SECTION}', subckt(kit, cell),
             f".temp {hv['nom_temperature']}", f"vdd vdd 0 {vdd}"]
    for x in instances:
        if x.side:
            lines += side_instance(kit, cell, vdd, hv, x, slew, load, T_CAP)
        else:
            lines += driven_instance(kit, cell, vdd, hv, x.label, x.pin, x.input_rises, slew,
                                     load, T_CAP)
        lines.append(f"f_{x.label} 0 q_{x.label} vin_{x.label} 1")
        lines.append(f"cq_{x.label} q_{x.label} 0 {CAP_METER:.6g}")
        lines.append(f"rq_{x.label} q_{x.label} 0 1e18")
    step = ramp_full(slew, hv, True) / 20
    lines += [".control", "set num_threads=1", "set wr_vecnames=0",
              f"tran {step:.6g} {tstop:.6g} 0 {CAP_TMAX * tstop / CAP_TSTOP:.6g}",
              "wrdata charge.txt " + " ".join(f"v(q_{x.label}) v(out_{x.label})"
                                              for x in instances),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


OUT_SETTLED = 1e-4              # the output within 0.01 % of the supply from its final rail
CHARGE_SETTLED = 1e-4           # the charge moves by less than 0.01 % over the last decade


@dataclass
class CapReading:
    """One edge of one pin: the capacitance (pF) over the admissible windows."""
    settled: float              # at the end of the run (the charge has settled)
    low: float                  # least over the admissible windows
    high: float                 # greatest over the admissible windows
    t_out_ns: float             # window at which the output has settled


def cap_results(folder: Path, vdd: float, instances: list[CapInstance],
                tstop: float = CAP_TSTOP) -> dict[str, CapReading]:
    """The capacitance of each instance from its own waveforms.  The admissible windows run from
    the edge's start to any time between (a) the first time after which the output stays within
    OUT_SETTLED of the supply from its final rail (the switching is over) and (b) the end of the
    run, where the charge must have settled: it moves by less than CHARGE_SETTLED over the last
    decade of the window.  The reading is the charge over the window divided by the supply;
    ``settled`` is its value at (b), ``low``/``high`` its extremes over (a) .. (b)."""
    t, w = read_wrdata(folder / "charge.txt", 2 * len(instances))
    out = {}
    for k, x in enumerate(instances):
        where = f"{folder / 'deck.sp'}, instance {x.label}"
        q = w[:, 2 * k] * CAP_METER * (-1.0 if x.input_rises else 1.0)
        c = q / vdd * 1e12                   # pF
        vout = w[:, 2 * k + 1]
        final = ((0.0 if x.input_rises else vdd) if x.output_final is None
                 else vdd * x.output_final)
        off = np.nonzero(np.abs(vout - final) > OUT_SETTLED * vdd)[0]
        assert len(off) and off[-1] + 1 < len(t), f"{where}: the output never settles"
        a = off[-1] + 1
        end = t[-1] - T_CAP
        assert end >= tstop * 0.99 - T_CAP, f"{where}: the run stopped at {t[-1]} s"
        c_decade = float(np.interp(T_CAP + end / 10, t, c))
        assert abs(c[-1] - c_decade) < CHARGE_SETTLED * abs(c[-1]), (
            f"{where}: the charge has not settled: {c_decade * 1e3:.5f} fF at {end / 10:.3g} s, "
            f"{c[-1] * 1e3:.5f} fF at {end:.3g} s")
        assert c[-1] > 0, f"{where}: the source delivered no charge"
        out[x.label] = CapReading(float(c[-1]), float(c[a:].min()), float(c[a:].max()),
                                  (t[a] - T_CAP) * 1e9)
    return out


# --- the tolerances of the independent checks, and the capacitance reference -------------------
# Timing: 0.25 ps, whichever the value.  Both sides are ngspice on the same models, each held by
# section 6 to 0.1 ps against halving its step: two decks may differ by 0.2 ps; 0.25 ps adds the
# crossing's linear interpolation.
TIMING_ABS_NS = 0.25e-3
# Capacitance: 0.05 % outside the reference range of :func:`cap_reference` (the bound that
# tests/test_independent_cap.py held before this deck chose its own window).  (This deck's own
# accuracy against it: docs/measurements.md, 'accuracy of the capacitance deck'.)
CAP_REL = 5e-4


def cap_reference(readings: dict[tuple[str, str], CapReading], pin: str,
                  kind: str) -> tuple[float, float, float]:
    """(settled, least, greatest) of rise_capacitance, fall_capacitance or capacitance (the mean
    of the two) of ``pin`` over the admissible windows, pF; ``readings`` by (pin, 'rise'|'fall')."""
    r, f = readings[(pin, "rise")], readings[(pin, "fall")]
    if kind == "rise_capacitance":
        return r.settled, r.low, r.high
    if kind == "fall_capacitance":
        return f.settled, f.low, f.high
    assert kind == "capacitance", kind
    return (r.settled + f.settled) / 2, (r.low + f.low) / 2, (r.high + f.high) / 2


def cap_accepts(ref: tuple[float, float, float], value: float, rel: float = CAP_REL) -> bool:
    """``value`` lies in the reference range, widened by ``rel`` on each side."""
    _, lo, hi = ref
    return lo * (1 - rel) <= value <= hi * (1 + rel)


def cap_range_widths(readings: dict[tuple[str, str], CapReading]) -> tuple[str, float]:
    """A plain table of every reference range's width ((greatest - least) / settled, %) and the
    acceptance it gives (the range widened by CAP_REL each side), per pin and edge; and the
    widest acceptance as a ratio greatest / least (a factor of 2 needs it under 2)."""
    rows = [f"{'pin':4s} {'edge':5s} {'settled fF':>11s} {'least fF':>9s} {'greatest fF':>11s} "
            f"{'width %':>8s} {'accepts fF':>19s}"]
    widest = 1.0
    for (pin, edge), r in sorted(readings.items()):
        lo, hi = r.low * (1 - CAP_REL), r.high * (1 + CAP_REL)
        widest = max(widest, hi / lo)
        rows.append(f"{pin:4s} {edge:5s} {r.settled * 1e3:11.5f} {r.low * 1e3:9.5f} "
                    f"{r.high * 1e3:11.5f} {(r.high - r.low) / r.settled * 100:8.3f} "
                    f"{lo * 1e3:9.5f}..{hi * 1e3:9.5f}")
    rows.append(f"widest acceptance: greatest/least = {widest:.5f} (a factor of 2 is 2; the "
                f"tolerance adds {CAP_REL * 100:.2f} % each side)")
    return "\n".join(rows) + "\n", widest


def cap_swaps_missed(readings: dict[tuple[str, str], CapReading], pins: tuple[str, ...],
                     floating_fall: tuple[str, ...], rel: float = CAP_REL) -> list[str]:
    """What the capacitance tolerance would fail to catch, on the independent numbers alone:

    * a factor of 2 on any entry;
    * a swapped pin: the other pin's whole range must lie outside this pin's acceptance, on the
      rising edge for every pair, on the falling edge for every pair but two pins of
      ``floating_fall`` (their falling edges leave a stack node floating: both creep over about
      the same range, and overlap);
    * settled rise and fall must be the same charge on every pin (two DC states: a check of
      the reference itself), so a swapped rise and fall shows only where the falling edge is
      read before the floating node settles: on each pin of ``floating_fall`` the falling
      edge's least reading (at the output's settling) must lie outside the rising edge's
      acceptance.  (On any other pin
      rise and fall coincide: a swap there is invisible.)"""
    kinds = ("rise_capacitance", "fall_capacitance", "capacitance")
    ref = {(p, k): cap_reference(readings, p, k) for p in pins for k in kinds}
    missed = []
    for (p, k), r in ref.items():
        if cap_accepts(r, 2 * r[0], rel) or cap_accepts(r, r[0] / 2, rel):
            missed.append(f"{k} pin {p}: factor 2")
    for k in ("rise_capacitance", "fall_capacitance"):
        for p in pins:
            for q in pins:
                if q == p or (k == "fall_capacitance" and p in floating_fall
                              and q in floating_fall):
                    continue
                _, lo, hi = ref[(q, k)]
                if cap_accepts(ref[(p, k)], lo, rel) or cap_accepts(ref[(p, k)], hi, rel):
                    missed.append(f"{k} pin {p}: pin {q}'s range overlaps its acceptance")
    for p in pins:
        r, f = readings[(p, "rise")], readings[(p, "fall")]
        if abs(r.settled - f.settled) > 2e-4 * r.settled:
            missed.append(f"pin {p}: settled rise {r.settled * 1e3:.5f} fF and fall "
                          f"{f.settled * 1e3:.5f} fF differ by more than 0.02 % (two DC "
                          "states: they must not)")
    for p in floating_fall:
        if cap_accepts(ref[(p, "rise_capacitance")], readings[(p, "fall")].low, rel):
            missed.append(f"pin {p}: the falling edge's least reading (at the output's "
                          "settling; the creep only adds) is inside the rising edge's acceptance")
    return missed


# --- Boolean strings of the Liberty (when, function, three_state): a tiny evaluator ------------
# Liberty's operators, tightest first: ! (prefix) and ' (postfix) NOT; ^ XOR; & * and a space
# AND; | + OR; parentheses; the constants 0 and 1.
_LOGIC_TOKEN = re.compile(r"[A-Za-z_]\w*|[01]|[!'&*|+^()]")


def logic_pins(text: str) -> set[str]:
    """The pin names of a Liberty Boolean string."""
    return {t for t in _LOGIC_TOKEN.findall(text) if re.match(r"[A-Za-z_]", t)}


def logic_value(text: str, values: dict[str, int]) -> int:
    """The value (0 or 1) of a Liberty Boolean string for the pin ``values``; a pin without a
    value, an unknown character or a garbled string fails naming the string."""
    stripped = re.sub(r"\s+", " ", text).strip()
    assert stripped and not re.sub(r"[A-Za-z_]\w*|[01]|[!'&*|+^() ]", "", stripped), \
        f"{text!r}: not a Liberty Boolean string"
    tokens = _LOGIC_TOKEN.findall(text)
    pos = 0

    def peek() -> str | None:
        return tokens[pos] if pos < len(tokens) else None

    def take(expected: str | None = None) -> str:
        nonlocal pos
        tok = peek()
        assert tok is not None and (expected is None or tok == expected), \
            f"{text!r}: expected {expected or 'more'} at token {pos}"
        pos += 1
        return tok

    def atom() -> int:
        tok = take()
        if tok == "(":
            v = either()
            take(")")
        elif tok in ("0", "1"):
            v = int(tok)
        else:
            assert re.match(r"[A-Za-z_]", tok), f"{text!r}: unexpected {tok!r}"
            assert tok in values, f"{text!r}: no value for pin {tok}"
            v = 1 if values[tok] else 0
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def unary() -> int:
        if peek() == "!":
            take()
            return 1 - unary()
        return atom()

    def xor() -> int:
        v = unary()
        while peek() == "^":
            take()
            v ^= unary()
        return v

    def both() -> int:
        v = xor()
        while peek() is not None and peek() not in ("|", "+", ")", "^", "'"):
            if peek() in ("&", "*"):
                take()
            v &= xor()              # a space (two operands side by side) is AND too
        return v

    def either() -> int:
        v = both()
        while peek() in ("|", "+"):
            take()
            v |= both()
        return v

    out = either()
    assert pos == len(tokens), f"{text!r}: left over from token {pos}"
    return out


# --- any cell of the list: its ports, and its timing groups as nadro char wrote them ----------
POWER_PORTS = ("VPWR", "VPB")           # at the supply under test
GROUND_PORTS = ("VGND", "VNB")          # at 0


def subckt_ports(kit: str, cell: str) -> list[str]:
    """The ports of the kit cell ``cell`` (base name), in the order of its subckt line."""
    return subckt(kit, cell).splitlines()[0].split()[2:]


@dataclass
class TimingGroup:
    """One ``timing`` group of an output pin: its attributes, and its two-axis tables by kind
    (a table without index_1 and index_2, e.g. a scalar, is listed in ``scalars``)."""
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None
    tables: dict[str, Table] = field(default_factory=dict)
    scalars: tuple[str, ...] = ()

    def name(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type} {self.timing_sense}{when}"


@dataclass
class WrittenGroups:
    path: Path
    voltage: float                                  # the library's nom_voltage
    pins: dict[str, dict[str, str]]                 # pin -> its simple attributes (direction,
                                                    # function, three_state)
    groups: list[TimingGroup]


def _attr(body: str, name: str) -> str | None:
    m = re.search(rf'^\s*{name}\s*:\s*"?([^";\n]*)"?\s*;', body, re.M)
    return m.group(1).strip() if m else None


def read_groups(path: Path, cell: str, text: str | None = None) -> WrittenGroups:
    """Every timing group of every pin of ``cell`` in a Liberty file, with its timing_type
    (combinational where it has none), timing_sense, when and tables."""
    where, voltage, body = _cell_body(path, cell, text)
    out = WrittenGroups(path, voltage, {}, [])
    for pm in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', body):
        pin = pm.group(1)
        pw = f"{where}, cell {cell}, pin {pin}"
        pb = _block(body, pm.end(), pw)
        # the pin's own attributes: its body with every inner group taken out
        own, depth = [], 0
        for ch in pb:
            depth += ch == "{"
            if depth == 0:
                own.append(ch)
            depth -= ch == "}"
        own_text = "".join(own)
        out.pins[pin] = {k: a for k in ("direction", "function", "three_state")
                         if (a := _attr(own_text, k)) is not None}
        for tm in re.finditer(r"\btiming\s*\(\s*\)", pb):
            tb = _block(pb, tm.end(), pw)
            flat, depth = [], 0
            for ch in tb:
                depth += ch == "{"
                if depth == 0:
                    flat.append(ch)
                depth -= ch == "}"
            attrs = "".join(flat)
            rp = _attr(attrs, "related_pin")
            assert rp, f"{pw}: a timing group without related_pin"
            g = TimingGroup(pin, rp, _attr(attrs, "timing_type") or "combinational",
                            _attr(attrs, "timing_sense") or "non_unate", _attr(attrs, "when"))
            scalars = []
            for km in re.finditer(rf'\b({"|".join(TIMING_KINDS)})\s*\(\s*"?[\w]*"?\s*\)', tb):
                tw = f"{pw}, {g.name()}, {km.group(1)}"
                kb = _block(tb, km.end(), tw)
                i1 = re.search(r"\bindex_1\s*\(([^)]*)\)", kb)
                i2 = re.search(r"\bindex_2\s*\(([^)]*)\)", kb)
                vals = re.search(r"\bvalues\s*\(([^)]*)\)", kb, re.S)
                assert vals, f"{tw}: no values"
                if not i1 and not i2:
                    scalars.append(km.group(1))
                    continue
                assert i1 and i2, f"{tw}: index_1 or index_2 missing"
                a, b, c = _numbers(i1.group(1)), _numbers(i2.group(1)), _numbers(vals.group(1))
                assert len(c) == len(a) * len(b), f"{tw}: {len(c)} values for {len(a)}x{len(b)}"
                assert km.group(1) not in g.tables, f"{tw}: twice"
                g.tables[km.group(1)] = Table(a, b, np.array(c).reshape(len(a), len(b)))
            g.scalars = tuple(scalars)
            out.groups.append(g)
    return out


# --- the delay deck of any cell: side inputs, enable and disable ------------------------------
SWITCH, ENABLE, DISABLE = "switch", "enable", "disable"
# three_state_disable (specification, section 6): the delay ends "when the output, released
# toward the opposite rail through a resistive load, has moved 10 % of the supply from its driven
# level", measured "with no load capacitor on the output", the value of each input transition
# standing for every load of the table's load axis.  The resistor is nadro's choice, stated in
# the written libraries' report.txt; the independent test reads that statement and requires
# this value.
DISABLE_MOVE = 0.10
DISABLE_RESISTOR_OHM = 100e3


@dataclass(frozen=True)
class Drive:
    """One instance of :func:`cell_delay_deck`: ``pin`` of ``cell`` (base name) ramps, the
    ``side`` inputs sit at 0 or the supply, ``load`` pF on ``output``, every power pin at
    ``supply`` (a deck may hold instances of several supplies, each on a node of its own).
    ``start``: SWITCH (the output driven before and after), ENABLE (the output at high impedance
    before the edge, held at the rail opposite to its final one by ``.ic`` during the operating
    point, then released) or DISABLE (driven before the edge; a resistor of
    DISABLE_RESISTOR_OHM to the rail it moves toward, and no load capacitor: ``load`` 0)."""
    cell: str
    pin: str
    input_rises: bool
    output: str
    output_rises: bool
    side: tuple[tuple[str, int], ...]
    slew: float                 # ns: the index_1 value
    load: float                 # pF: the index_2 value
    supply: float               # V
    label: str
    start: str = SWITCH


def supply_node(supply: float) -> str:
    return "vdd_" + f"{supply:.4f}".replace(".", "v")


def drive_lines(kit: str, hv: dict[str, float], x: Drive) -> list[str]:
    ports = subckt_ports(kit, x.cell)
    vdd, node = x.supply, supply_node(x.supply)
    v0, v1 = (0.0, vdd) if x.input_rises else (vdd, 0.0)
    full = ramp_full(x.slew, hv, x.input_rises)
    side = dict(x.side)
    conn = connections(kit, x.cell, ports, x.pin, x.output, side, node, x.label)
    assert set(side) | {x.pin, x.output} <= set(ports), (kit, x.cell, x)
    lines = [f"vin_{x.label} in_{x.label} 0 pwl(0 {v0} {T_EDGE:.6g} {v0} "
             f"{T_EDGE + full:.10g} {v1})",
             f"x_{x.label} " + " ".join(conn[p] for p in ports) + f" sky130_fd_sc_{kit}__{x.cell}"]
    if x.start == DISABLE:
        # section 6: the disable delay is the driver letting go; no load capacitor
        assert x.load == 0.0, f"{x.label}: a disable instance carries no load ({x.load} pF)"
    else:
        lines.append(f"cl_{x.label} out_{x.label} 0 {x.load * 1e-12:.10g}")
    if x.start == ENABLE:
        lines.append(f".ic v(out_{x.label})={0.0 if x.output_rises else vdd}")
    elif x.start == DISABLE:
        lines.append(f"rpull_{x.label} out_{x.label} {node if x.output_rises else '0'} "
                     f"{DISABLE_RESISTOR_OHM:.6g}")
    else:
        assert x.start == SWITCH, x.start
    return lines


# The Newton tolerance of :func:`cell_delay_deck` (why 1e-5, not ngspice's default 1e-3:
# docs/measurements.md, 'reltol of the delay decks').
CELL_DELAY_OPTIONS = ".option reltol=1e-5"


def cell_delay_deck(kit: str, hv: dict[str, float], instances: list[Drive], step: float,
                    tstop: float) -> str:
    """One fixed-step transient (step ``step``, ngspice's largest step equal to it) of every
    instance, each supply on a node of its own."""
    cells = sorted({x.cell for x in instances})
    supplies = sorted({x.supply for x in instances}, reverse=True)
    lines = [f"* independent delay deck: {kit} {', '.join(cells)} at "
             f"{', '.join(f'{v:g}' for v in supplies)} V, {len(instances)} instances",
             ".option scale=1e-6", CELL_DELAY_OPTIONS,
             f'.lib "{model_library()}" {MODEL_SECTION}']
    lines += [subckt(kit, c) for c in cells]
    lines += [f".temp {hv['nom_temperature']}"]
    lines += [f"v{supply_node(v)} {supply_node(v)} 0 {v}" for v in supplies]
    for x in instances:
        lines += drive_lines(kit, hv, x)
    lines += [".control", "set num_threads=1", "set wr_vecnames=0",
              f"tran {step:.6g} {tstop:.6g} 0 {step:.6g}",
              "wrdata wave.txt " + " ".join(f"v(in_{x.label}) v(out_{x.label})"
                                            for x in instances),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_delay_results(folder: Path, hv: dict[str, float],
                       instances: list[Drive]) -> dict[str, tuple[float, float]]:
    """{label: (delay ns, transition ns)}, every threshold in percent of the instance's supply.
    SWITCH and ENABLE: as :func:`delay_results` (an ENABLE output must start within 1 % of the
    supply from the opposite rail).  DISABLE: the driven level is the output's voltage at time
    0 (the operating point), which must lie within 15 % of the supply from the rail it leaves;
    the delay ends at the output's first crossing of that level moved by DISABLE_MOVE of the
    supply toward the other rail; no transition (nan)."""
    t, w = read_wrdata(folder / "wave.txt", 2 * len(instances))
    out = {}
    for k, x in enumerate(instances):
        vdd = x.supply
        vin, vout = w[:, 2 * k], w[:, 2 * k + 1]
        ie = "rise" if x.input_rises else "fall"
        oe = "rise" if x.output_rises else "fall"
        where = f"{folder / 'deck.sp'}, instance {x.label}"
        t_in = crossing(t, vin, hv[f"input_threshold_pct_{ie}"] / 100 * vdd, x.input_rises, where)
        if x.start == DISABLE:
            v_drv = float(vout[0])
            leaves = 0.0 if x.output_rises else vdd
            assert abs(v_drv - leaves) < 0.15 * vdd, \
                f"{where}: driven level {v_drv:.4f} V is not near the rail it leaves"
            target = v_drv + (DISABLE_MOVE if x.output_rises else -DISABLE_MOVE) * vdd
            t_out = crossing(t, vout, target, x.output_rises, where)
            out[x.label] = ((t_out - t_in) * 1e9, float("nan"))
            continue
        if x.start == ENABLE:
            opposite = 0.0 if x.output_rises else vdd
            assert abs(vout[0] - opposite) < 0.01 * vdd, \
                f"{where}: the output starts at {vout[0]:.4f} V, not at the opposite rail"
        final = vdd if x.output_rises else 0.0
        assert abs(vout[-1] - final) < 0.02 * vdd, f"{where}: the output has not settled"
        t_out = crossing(t, vout, hv[f"output_threshold_pct_{oe}"] / 100 * vdd, x.output_rises,
                         where)
        t_lo = crossing(t, vout, hv[f"slew_lower_threshold_pct_{oe}"] / 100 * vdd,
                        x.output_rises, where)
        t_hi = crossing(t, vout, hv[f"slew_upper_threshold_pct_{oe}"] / 100 * vdd,
                        x.output_rises, where)
        out[x.label] = ((t_out - t_in) * 1e9,
                        abs(t_hi - t_lo) / hv["slew_derate_from_library"] * 1e9)
    return out
