"""The spine design chain5 against the specification, section 11 (and the header units of section 3).

What is compared, and where the reference comes from:
  (a) flow/chain5/constraint.sdc, item by item, with the SDC table of section 11, read through
      nadro.specdoc (the comparison takes every value from the table);
  (b) flow/chain5/chain5.v with section 11's sentence on the design (chain count, lengths, cell,
      the pin each stage drives, the side pins and the port they are tied to, the port names);
  (c) the routed outputs of the OpenROAD flow, build/flow/chain5/out/chain5.v and chain5.spef, in
      test_routed_outputs_after_flow_run: that test needs `make -C flow chain5` to have run
      before pytest and FAILS when the outputs are missing;
  (d) the corner and RC rules the flow uses with section 11's "Corner and RC pairs" sentence.
Every parser here raises NadroError on a line it does not know, so nothing unparsed can pass.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from nadro import specdoc
from nadro.errors import NadroError
from nadro.kits import CORNERS, get_kit

REPO = Path(__file__).resolve().parents[1]
CHAIN5 = REPO / "flow" / "chain5"
NETLIST = CHAIN5 / "chain5.v"
SDC = CHAIN5 / "constraint.sdc"
CONFIG = CHAIN5 / "config.mk"
WORK = REPO / "build" / "flow" / "chain5"
OUT = WORK / "out"
FLOW_LOGS = WORK / "logs" / "sky130hd" / "chain5" / "base"
MAKE_HINT = "run `make -C flow chain5` before pytest (the flow writes build/flow/chain5/out/)"


# ----------------------------------------------------------------------------------------------
# Section 11 sentence on the design

_DESIGN_RE = re.compile(
    r"five chains of (?P<kit>\w+) (?P<cell>\w+), of (?P<lengths>[\d ,]+ and \d+) stages; "
    r"stage k drives pin (?P<drive>\w+) of stage k\+1; "
    r"every (?P<side1>\w+) and (?P<side2>\w+) pin is tied to the input port `(?P<tie>\w+)`; "
    r"chain i runs from input port `(?P<inp>\w+)<i>` to output port `(?P<outp>\w+)<i>`")
_WORD_NUMBERS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5, "six": 6, "seven": 7}


def design_from_spec() -> dict:
    text = " ".join(specdoc.section_text(11).split())
    m = _DESIGN_RE.search(text)
    if not m:
        raise NadroError(f"{specdoc.spec_path()}: section 11: the chain5 sentence is not in the form "
                         "this test reads")
    lengths = [int(x) for x in re.split(r",\s*|\s+and\s+", m["lengths"]) if x.strip()]
    count = _WORD_NUMBERS[re.search(r"(\w+) chains of", text)[1]]
    if count != len(lengths):
        raise NadroError(f"section 11: {count} chains but {len(lengths)} lengths")
    return {
        "cell": get_kit(m["kit"]).cell(m["cell"]),
        "lengths": lengths,
        "drive": m["drive"],
        "side": (m["side1"], m["side2"]),
        "tie": m["tie"],
        "in": m["inp"],
        "out": m["outp"],
    }


# ----------------------------------------------------------------------------------------------
# A small reader of flat structural Verilog (the source netlist and the flow's write_verilog)

_ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"
_NET = r"(?:\\\S+\s?|[A-Za-z_][\w$]*(?:\[\d+\])?)"


def parse_netlist(text: str, name: str) -> dict:
    """{'module', 'inputs', 'outputs', 'wires', 'instances': {inst: (cell, {pin: net})}}."""
    body = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    body = re.sub(r"//[^\n]*", " ", body)
    body = body.strip()
    if not body.endswith("endmodule"):
        raise NadroError(f"{name}: no endmodule at the end")
    body = body[: -len("endmodule")]
    out = {"module": None, "inputs": [], "outputs": [], "wires": [], "instances": {}}
    for raw in body.split(";"):
        st = " ".join(raw.split())
        if not st:
            continue
        if m := re.fullmatch(rf"module ({_ID}) \((.*)\)", st):
            if out["module"] is not None:
                raise NadroError(f"{name}: more than one module")
            out["module"] = m[1]
            out["ports"] = [p.strip() for p in m[2].split(",")]
        elif m := re.fullmatch(rf"(input|output|wire) ({_ID}(?: ?, ?{_ID})*)", st):
            key = {"input": "inputs", "output": "outputs", "wire": "wires"}[m[1]]
            out[key] += [p.strip() for p in m[2].split(",")]
        elif m := re.fullmatch(rf"({_ID}) ({_ID}) \((.*)\)", st):
            cell, inst, conns = m[1], m[2], m[3]
            pins: dict[str, str] = {}
            for c in conns.split(","):
                cm = re.fullmatch(rf"\s*\.({_ID}) ?\(\s*({_NET})\s*\)\s*", c)
                if not cm:
                    raise NadroError(f"{name}: instance {inst}: connection not read: {c.strip()!r}")
                if cm[1] in pins:
                    raise NadroError(f"{name}: instance {inst}: pin {cm[1]} connected twice")
                pins[cm[1]] = cm[2].strip()
            if inst in out["instances"]:
                raise NadroError(f"{name}: instance {inst} defined twice")
            out["instances"][inst] = (cell, pins)
        else:
            raise NadroError(f"{name}: statement not read: {st[:80]!r}")
    if out["module"] is None:
        raise NadroError(f"{name}: no module")
    return out


def net_pins(netlist: dict) -> dict[str, set[tuple[str, str]]]:
    """net -> {(instance, pin)} over all instances."""
    pins: dict[str, set[tuple[str, str]]] = {}
    for inst, (_cell, conns) in netlist["instances"].items():
        for pin, net in conns.items():
            pins.setdefault(net, set()).add((inst, pin))
    return pins


def check_chains(netlist: dict, spec: dict, name: str) -> list[list[str]]:
    """Raise NadroError unless ``netlist`` is exactly section 11's design; return the chains."""
    n = len(spec["lengths"])
    ins = [f"{spec['in']}{i}" for i in range(n)]
    outs = [f"{spec['out']}{i}" for i in range(n)]
    if netlist["module"] != "chain5":
        raise NadroError(f"{name}: module {netlist['module']}, not chain5")
    if sorted(netlist["inputs"]) != sorted([spec["tie"], *ins]):
        raise NadroError(f"{name}: inputs {netlist['inputs']}, expected {spec['tie']} and {ins}")
    if sorted(netlist["outputs"]) != sorted(outs):
        raise NadroError(f"{name}: outputs {netlist['outputs']}, expected {outs}")
    side = set(spec["side"])
    out_pin: dict[str, str] = {}
    for inst, (cell, conns) in netlist["instances"].items():
        if cell != spec["cell"]:
            raise NadroError(f"{name}: instance {inst} is a {cell}, not {spec['cell']}")
        rest = set(conns) - side - {spec["drive"]}
        if not side | {spec["drive"]} <= set(conns) or len(rest) != 1:
            raise NadroError(f"{name}: instance {inst}: pins {sorted(conns)}")
        for p in sorted(side):
            if conns[p] != spec["tie"]:
                raise NadroError(f"{name}: instance {inst} pin {p} on {conns[p]}, not {spec['tie']}")
        out_pin[inst] = rest.pop()
    pins = net_pins(netlist)
    chains: list[list[str]] = []
    seen: set[str] = set()
    for i in range(n):
        net, chain = ins[i], []
        while net != outs[i]:
            on_net = pins.get(net, set())
            loads = [(inst, p) for inst, p in on_net if p == spec["drive"]]
            others = on_net - set(loads) - {(c, out_pin[c]) for c in chain[-1:]}
            if len(loads) != 1 or others:
                raise NadroError(f"{name}: chain {i}: net {net} has pins {sorted(on_net)}; expected "
                                 f"one {spec['drive']} load and its driver")
            inst = loads[0][0]
            if inst in seen:
                raise NadroError(f"{name}: chain {i}: instance {inst} reached twice")
            seen.add(inst)
            chain.append(inst)
            if len(chain) > len(netlist["instances"]):
                raise NadroError(f"{name}: chain {i} does not end on {outs[i]}")
            net = netlist["instances"][inst][1][out_pin[inst]]
            if net in netlist["outputs"] and net != outs[i]:
                raise NadroError(f"{name}: chain {i} ends on {net}, not {outs[i]}")
        if pins.get(outs[i], set()) != {(chain[-1], out_pin[chain[-1]])}:
            raise NadroError(f"{name}: {outs[i]} has pins {sorted(pins.get(outs[i], set()))}")
        if len(chain) != spec["lengths"][i]:
            raise NadroError(f"{name}: chain {i} has {len(chain)} stages, section 11 says "
                             f"{spec['lengths'][i]}")
        chains.append(chain)
    if seen != set(netlist["instances"]):
        raise NadroError(f"{name}: instances outside the chains: {sorted(set(netlist['instances']) - seen)}")
    return chains


# ----------------------------------------------------------------------------------------------
# SDC: a reader of the commands section 11 asks for, and the item-by-item comparison

def _sdc_commands(text: str, name: str) -> list[tuple[int, list[str]]]:
    out = []
    joined = re.sub(r"\\\n", " ", text)
    for lineno, line in enumerate(joined.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        toks = re.findall(r"\[[^\]]*\]|\{[^}]*\}|\"[^\"]*\"|\S+", s)
        if any(t.count("[") != t.count("]") or t.count("{") != t.count("}") for t in toks):
            raise NadroError(f"{name}:{lineno}: unbalanced brackets: {s!r}")
        out.append((lineno, toks))
    return out


def _objects(tok: str, ports: dict[str, set[str]], where: str) -> frozenset[str]:
    if m := re.fullmatch(r"\[\s*get_ports\s+(\{[^}]*\}|\S+)\s*\]", tok):
        names = m[1].strip("{}").split()
        unknown = [p for p in names if p not in ports["all"]]
        if unknown or not names:
            raise NadroError(f"{where}: no such port {unknown or names}")
        return frozenset(names)
    if re.fullmatch(r"\[\s*all_inputs\s*\]", tok):
        return frozenset(ports["inputs"])
    if re.fullmatch(r"\[\s*all_outputs\s*\]", tok):
        return frozenset(ports["outputs"])
    raise NadroError(f"{where}: object list not read: {tok!r}")


def _number(tok: str, where: str) -> float:
    try:
        return float(tok)
    except ValueError:
        raise NadroError(f"{where}: not a number: {tok!r}") from None


def read_sdc(text: str, name: str, ports: dict[str, set[str]]) -> dict[str, object]:
    """The SDC as section 11's items: {'clock': (name, period), 'input delay': (value, ports,
    clock), ..., 'timing derate': [factors]}.  Unknown commands and repeated items raise."""
    items: dict[str, object] = {"timing derate": []}

    def put(key: str, value: object, where: str) -> None:
        if key in items:
            raise NadroError(f"{where}: {key} given twice")
        items[key] = value

    for lineno, toks in _sdc_commands(text, name):
        where, cmd, args = f"{name}:{lineno}", toks[0], toks[1:]
        if cmd == "create_clock":
            opts = dict(zip(args[0::2], args[1::2])) if len(args) % 2 == 0 else None
            if opts is None or set(opts) != {"-name", "-period"}:
                raise NadroError(f"{where}: create_clock with a source or other options: {args}")
            put("clock", (opts["-name"], _number(opts["-period"], where)), where)
        elif cmd in ("set_input_delay", "set_output_delay"):
            if len(args) != 4 or args[1] != "-clock":
                raise NadroError(f"{where}: {cmd} form not read: {args}")
            key = "input delay" if cmd == "set_input_delay" else "output delay"
            put(key, (_number(args[0], where), _objects(args[3], ports, where), args[2]), where)
        elif cmd in ("set_input_transition", "set_load"):
            if len(args) != 2:
                raise NadroError(f"{where}: {cmd} form not read: {args}")
            key = "input transition" if cmd == "set_input_transition" else "load"
            put(key, (_number(args[0], where), _objects(args[1], ports, where)), where)
        elif cmd == "set_case_analysis":
            if len(args) != 2:
                raise NadroError(f"{where}: set_case_analysis form not read: {args}")
            put("case analysis", (_objects(args[1], ports, where), args[0]), where)
        elif cmd == "set_timing_derate":
            items["timing derate"].append(_number(args[-1], where))
        else:
            raise NadroError(f"{where}: command not expected in chain5's SDC: {cmd}")
    return items


def _port_range(text: str, where: str) -> frozenset[str]:
    m = re.fullmatch(r"([A-Za-z_]+)(\d+)\.\.\1(\d+)", text)
    if not m or int(m[2]) > int(m[3]):
        raise NadroError(f"{where}: port range not read: {text!r}")
    return frozenset(f"{m[1]}{k}" for k in range(int(m[2]), int(m[3]) + 1))


def expected_sdc(rows: list[dict[str, str]], ports: dict[str, set[str]]) -> dict[str, object]:
    """Section 11's SDC table as the same items read_sdc returns."""
    where = f"{specdoc.spec_path()}: section 11 SDC table"
    table = {specdoc.plain(r["SDC item"]): specdoc.plain(r["value"]) for r in rows}
    need = ["clock", "input delay", "output delay", "input transition", "load", "case analysis",
            "timing derate"]
    missing = [k for k in need if k not in table]
    if missing or len(table) != len(need):
        raise NadroError(f"{where}: items {sorted(table)}; this test knows {need}")
    exp: dict[str, object] = {}
    m = re.fullmatch(r"virtual clock (\w+), period ([\d.]+) ns", table["clock"])
    if not m:
        raise NadroError(f"{where}: clock not read: {table['clock']!r}")
    exp["clock"] = (m[1], float(m[2]))
    for key in ("input delay", "output delay"):
        m = re.fullmatch(r"([\d.]+) ns on (\S+) relative to (\w+)", table[key])
        if not m:
            raise NadroError(f"{where}: {key} not read: {table[key]!r}")
        exp[key] = (float(m[1]), _port_range(m[2], where), m[3])
    for key, unit, group in (("input transition", "ns", "inputs"), ("load", "pF", "outputs")):
        m = re.fullmatch(rf"([\d.]+) {unit} on all {group}", table[key])
        if not m:
            raise NadroError(f"{where}: {key} not read: {table[key]!r}")
        exp[key] = (float(m[1]), frozenset(ports[group]))
    m = re.fullmatch(r"(\w+) = (\S+)", table["case analysis"])
    if not m:
        raise NadroError(f"{where}: case analysis not read: {table['case analysis']!r}")
    exp["case analysis"] = (frozenset([m[1]]), m[2])
    m = re.fullmatch(r"none \(([\d.]+)\)", table["timing derate"])
    if not m:
        raise NadroError(f"{where}: timing derate not read: {table['timing derate']!r}")
    exp["timing derate"] = float(m[1])
    return exp


def compare_sdc(sdc_text: str, name: str, rows: list[dict[str, str]],
                ports: dict[str, set[str]]) -> None:
    """Raise NadroError naming the first SDC item that differs from section 11's table."""
    exp = expected_sdc(rows, ports)
    got = read_sdc(sdc_text, name, ports)
    for key in ("clock", "input delay", "output delay", "input transition", "load", "case analysis"):
        if key not in got:
            raise NadroError(f"{name}: no {key} (section 11: {exp[key]})")
        if got[key] != exp[key]:
            raise NadroError(f"{name}: {key} is {got[key]}, section 11 says {exp[key]}")
    bad = [f for f in got["timing derate"] if f != exp["timing derate"]]
    if bad:
        raise NadroError(f"{name}: timing derate {bad}, section 11 says none ({exp['timing derate']})")


def units_from_section3() -> tuple[str, str]:
    """time_unit and capacitive_load_unit of hd at its tt corner (section 3's header table)."""
    rows = specdoc.table(3, ["kit", "corner", "time_unit", "capacitive_load_unit"])
    hits = [r for r in rows if r["kit"] == "hd" and CORNERS.get(r["corner"]) == "tt"]
    if len(hits) != 1:
        raise NadroError(f"{specdoc.spec_path()}: section 3: {len(hits)} rows for hd at tt")
    return hits[0]["time_unit"], hits[0]["capacitive_load_unit"]


@pytest.fixture(scope="module")
def spec():
    return design_from_spec()


@pytest.fixture(scope="module")
def source():
    return parse_netlist(NETLIST.read_text(), str(NETLIST))


@pytest.fixture(scope="module")
def ports(source):
    ins, outs = set(source["inputs"]), set(source["outputs"])
    return {"inputs": ins, "outputs": outs, "all": ins | outs}


# ----------------------------------------------------------------------------------------------
# nadro.specdoc, the reader (a)-(d) stand on

def test_specdoc_reads_tables_and_names_what_is_missing(tmp_path, monkeypatch):
    # The real file: section 11 holds one table of 7 SDC items; section 3 two tables.
    rows = specdoc.tables(section=11)[0]
    assert [r["SDC item"] for r in rows] == ["clock", "input delay", "output delay",
                                            "input transition", "load", "case analysis",
                                            "timing derate"]
    assert len(specdoc.tables(3)) == 2
    assert specdoc.plain(specdoc.table(11)[0]["value"]) == "virtual clock vclk, period 2.0 ns"

    doc = tmp_path / "spec.md"
    doc.write_text("# t\n\n## 1. One\ntext only\n\n## 2. Two\n| a | b |\n|---|---|\n| 1 | 2 |\n"
                   "\n## 3. Three\n| a | b |\n|---|---|\n| 1 |\n")
    monkeypatch.setenv(specdoc.SPEC_ENV, str(doc))
    assert specdoc.spec_path() == doc
    assert specdoc.tables(2) == [[{"a": "1", "b": "2"}]]
    with pytest.raises(NadroError, match=r"spec\.md: section 1 \(One\): no table"):
        specdoc.tables(1)
    with pytest.raises(NadroError, match=r"spec\.md: no section 4"):
        specdoc.tables(4)
    with pytest.raises(NadroError, match=r"spec\.md: section 3, line 14: row has 1 cells"):
        specdoc.tables(3)
    with pytest.raises(NadroError, match=r"no table with columns \['c'\]"):
        specdoc.table(2, ["c"])
    monkeypatch.setenv(specdoc.SPEC_ENV, str(tmp_path / "absent.md"))
    with pytest.raises(NadroError, match=r"absent\.md: specification file not found"):
        specdoc.tables(11)


# ----------------------------------------------------------------------------------------------
# (a) the SDC

def test_sdc_matches_section_11_table(ports):
    # The SDC numbers are in the library's units; section 11 writes ns and pF, which is what
    # section 3 gives as hd's time_unit and capacitive_load_unit.
    assert units_from_section3() == ("1ns", "1 pf")
    compare_sdc(SDC.read_text(), str(SDC), specdoc.tables(section=11)[0], ports)


def test_sdc_comparison_rejects_wrong_files(ports):
    rows = specdoc.tables(section=11)[0]
    good = SDC.read_text()
    assert re.search(r"^set_load ", good, flags=re.M)
    cases = {
        "no load": (re.sub(r"^set_load .*$", "", good, flags=re.M), "load"),
        "period": (good.replace("-period 2.0", "-period 2.5"), "clock"),
        "clock on a port": (good.replace("-period 2.0", "-period 2.0 [get_ports en]"), "create_clock"),
        "input delay ports": (good.replace("{in0 in1 in2 in3 in4}", "{in0 in1 in2 in3}"), "input delay"),
        "output delay value": (re.sub(r"set_output_delay 0\.0", "set_output_delay 0.1", good), "output delay"),
        "transition": (good.replace("set_input_transition 0.05", "set_input_transition 0.5"), "input transition"),
        "case value": (good.replace("set_case_analysis 1", "set_case_analysis 0"), "case analysis"),
        "derate": (good + "\nset_timing_derate -late 1.05\n", "timing derate"),
        "unknown command": (good + "\nset_max_delay 1.0 -to [get_ports out0]\n", "set_max_delay"),
        "no such port": (good.replace("[get_ports en]", "[get_ports enable]"), "enable"),
        "twice": (good + "\nset_load 0.005 [all_outputs]\n", "load given twice"),
    }
    for label, (text, word) in cases.items():
        with pytest.raises(NadroError, match=re.escape(word)):
            compare_sdc(text, f"garbled-{label}.sdc", rows, ports)
    # a table that lacks a row is refused as well
    with pytest.raises(NadroError, match="items"):
        compare_sdc(good, "constraint.sdc", [r for r in rows if r["SDC item"] != "load"], ports)


# ----------------------------------------------------------------------------------------------
# (b) the source netlist

def test_netlist_matches_section_11(spec, source):
    chains = check_chains(source, spec, str(NETLIST))
    assert [len(c) for c in chains] == spec["lengths"] == [3, 4, 5, 6, 7]
    assert len(source["instances"]) == sum(spec["lengths"]) == 25
    # readable names: stage k of chain i is c<i>_s<k>
    assert chains == [[f"c{i}_s{k}" for k in range(1, n + 1)] for i, n in enumerate(spec["lengths"])]


def test_netlist_check_rejects_wrong_designs(spec, source):
    text = NETLIST.read_text()
    cases = {
        "A and B swapped": (text.replace(".A(c2_n2), .B(en)", ".A(en), .B(c2_n2)"), "pin"),
        "buffer in a chain": (text.replace(
            "  sky130_fd_sc_hd__nand3_4 c1_s2 (.A(c1_n1),",
            "  sky130_fd_sc_hd__buf_1 b0 (.A(c1_n1), .X(c1_b));\n"
            "  sky130_fd_sc_hd__nand3_4 c1_s2 (.A(c1_b),"), "buf_1"),
        "short chain": (text.replace("(.A(c4_n5), .B(en), .C(en), .Y(c4_n6))",
                                     "(.A(c4_n4), .B(en), .C(en), .Y(c4_n6))"), "chain 4"),
        "other cell": (text.replace("sky130_fd_sc_hd__nand3_4 c3_s3", "sky130_fd_sc_hd__nand3_2 c3_s3"),
                       "nand3_2"),
        "unread statement": (text.replace("endmodule", "assign x = y;\nendmodule"), "not read"),
    }
    for label, (garbled, word) in cases.items():
        assert garbled != text, label
        with pytest.raises(NadroError, match=re.escape(word)):
            check_chains(parse_netlist(garbled, f"garbled-{label}.v"), spec, f"garbled-{label}.v")


# ----------------------------------------------------------------------------------------------
# (c) the routed outputs: needs `make -C flow chain5` first; fails when they are missing

def _read_spef(path: Path) -> dict:
    """{'header': {key: value}, 'nets': {net: (total_cap, {conn}, n_res)}} with names mapped."""
    text = path.read_text()
    header = dict(re.findall(r"^\*(DESIGN|T_UNIT|C_UNIT|R_UNIT|PROGRAM|VENDOR) (.+)$", text, flags=re.M))
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text.split("*PORTS")[0], flags=re.M))
    nets: dict[str, tuple[float, set, int]] = {}

    def name(tok: str) -> str:
        if tok in names:
            return names[tok]
        if ":" in tok:
            inst, pin = tok.rsplit(":", 1)
            return f"{names.get(inst, inst)}:{pin}"
        return tok

    for m in re.finditer(r"^\*D_NET (\S+) (\S+)\n(.*?)^\*END$", text, flags=re.M | re.S):
        body = m[3]
        conn_part = body.split("*CAP")[0]
        conns = set()
        for cm in re.finditer(r"^\*([IP]) (\S+) ", conn_part, flags=re.M):
            conns.add(name(cm[2]))
        res = body.split("*RES")[1] if "*RES" in body else ""
        n_res = len([ln for ln in res.splitlines() if re.match(r"^\d+ ", ln)])
        net = name(m[1])
        if net in nets:
            raise NadroError(f"{path}: D_NET {net} twice")
        nets[net] = (float(m[2]), conns, n_res)
    if not nets:
        raise NadroError(f"{path}: no D_NET read")
    return {"header": header, "nets": nets}


def test_routed_outputs_after_flow_run(spec, source):
    routed_v, spef = OUT / "chain5.v", OUT / "chain5.spef"
    missing = [str(p) for p in (routed_v, spef) if not p.is_file()]
    assert not missing, f"missing {missing}: {MAKE_HINT}"

    # Same 25 instances, names, cell types and connections as the source: nothing resized,
    # buffered, cloned or pin-swapped.  (write_verilog leaves out the physical-only tap and
    # fill cells, so any other instance would be a cell the flow added to the logic.)
    routed = parse_netlist(routed_v.read_text(), str(routed_v))
    check_chains(routed, spec, str(routed_v))
    assert routed["instances"] == source["instances"]
    assert sorted(routed["wires"]) == sorted(source["wires"])
    assert not [c for c, _ in routed["instances"].values() if "buf" in c]

    # The SPEF names every net of the design, each with the same pins as the netlist.
    got = _read_spef(spef)
    assert got["header"].get("DESIGN") == '"chain5"'
    assert got["header"].get("T_UNIT") == "1 NS" and got["header"].get("C_UNIT") == "1 PF"
    pins = net_pins(source)
    all_nets = set(source["wires"]) | set(source["inputs"]) | set(source["outputs"])
    assert set(got["nets"]) == all_nets
    for net in sorted(all_nets):
        cap, conns, n_res = got["nets"][net]
        want = {f"{i}:{p}" for i, p in pins.get(net, set())}
        if net in source["inputs"] or net in source["outputs"]:
            want.add(net)
        assert conns == want, f"{spef}: net {net}: {sorted(conns)} != {sorted(want)}"
        # Bounds of the total net capacitance: above zero (an extracted routed net), below 50 fF:
        # the die is 60 um square and the platform's setRC.tcl puts met1..met5 at 0.14..0.21 fF/um,
        # so 50 fF would need over 200 um of wire on one net.
        assert 0.0 < cap < 0.05, f"{spef}: net {net}: total capacitance {cap} pF"
        assert n_res >= 1, f"{spef}: net {net}: no resistor"

    # Supplies and physical cells, from the final database (supply_pins.tcl, run by the Makefile):
    # each nand3_4 has VPWR/VPB on one POWER net and VGND/VNB on one GROUND net and kept its
    # dont_touch mark; every other instance is a tap, fill or decap cell (no diode, no buffer).
    sp = OUT / "chain5.supply_pins.txt"
    assert sp.is_file(), f"missing {sp}: {MAKE_HINT}"
    supply: dict[str, dict[str, tuple[str, str, str]]] = {}
    masters: dict[str, str] = {}
    for lineno, line in enumerate(sp.read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        f = line.split()
        assert len(f) == 6, f"{sp}:{lineno}: not read: {line!r}"
        masters[f[0]] = f[1]
        supply.setdefault(f[0], {})[f[2]] = (f[3], f[4], f[5])
    for inst, (cell, _conns) in source["instances"].items():
        assert masters.get(inst) == cell, f"{sp}: {inst} is {masters.get(inst)}"
        s = supply[inst]
        assert set(s) == {"VPWR", "VPB", "VGND", "VNB"}, f"{sp}: {inst}: {s}"
        assert s["VPWR"][:2] == s["VPB"][:2] and s["VPWR"][1] == "POWER", f"{sp}: {inst}: {s}"
        assert s["VGND"][:2] == s["VNB"][:2] and s["VGND"][1] == "GROUND", f"{sp}: {inst}: {s}"
        assert {v[2] for v in s.values()} == {"1"}, f"{sp}: {inst} lost its dont_touch mark"
    physical = {i: m for i, m in masters.items() if i not in source["instances"]}
    odd = sorted({m for m in physical.values()
                  if not re.fullmatch(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap)_\d+", m)})
    assert not odd, f"{sp}: cells other than tap/fill/decap added by the flow: {odd}"

    # The SPEF is OpenRCX's, with the platform's rules file and model index 0 (see (d)).
    log = FLOW_LOGS / "6_report.log"
    assert log.is_file(), f"missing {log}: {MAKE_HINT}"
    text = log.read_text()
    assert "Defined process_corner X with ext_model_index 0" in text
    m = re.search(r"Reading extraction model file (\S+) \.\.\.", text)
    assert m and Path(m[1]).name == "rcx_patterns.rules", "no OpenRCX rules file in 6_report.log"


# ----------------------------------------------------------------------------------------------
# (d) the corner and RC pair in use

def _mk_assignments(path: Path) -> dict[str, str]:
    """VAR -> value of `[export] VAR [?:]= value` lines (continuations joined, comments dropped)."""
    text = re.sub(r"\\\n", " ", path.read_text())
    out: dict[str, str] = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if m := re.fullmatch(r"(?:export\s+)?([A-Z_][A-Z0-9_]*)\s*[:?+]?=\s*(.*)", line):
            out[m[1]] = (out.get(m[1], "") + " " + m[2]).strip() if "+=" in line else m[2].strip()
    return out


def test_corner_rc_pair_matches_section_11():
    # Section 11: "Corner and RC pairs: tt with the platform's nominal RC extraction rules".
    text = " ".join(specdoc.section_text(11).split())
    m = re.search(r"Corner and RC pairs: (\w+) with the platform's (\w+) RC extraction rules", text)
    assert m, "section 11: no 'Corner and RC pairs' sentence"
    corner, rules = m[1], m[2]
    assert (corner, rules) == ("tt", "nominal")

    # chain5's own configuration picks the platform and overrides neither Liberty nor RC rules.
    ours = _mk_assignments(CONFIG)
    assert ours["PLATFORM"] == "sky130hd"
    for var in ("LIB_FILES", "RCX_RULES", "SET_RC_TCL", "LAYER_PARASITICS_FILE", "CORNER"):
        assert var not in ours, f"{CONFIG}: sets {var}"

    flow_home = os.environ.get("FLOW_HOME", "")
    assert flow_home, "FLOW_HOME is not set: the OpenROAD flow's platform files cannot be read"
    platform = Path(flow_home) / "platforms" / ours["PLATFORM"]
    plat = _mk_assignments(platform / "config.mk")

    # Corner: the platform's Liberty is hd at the corner whose model section is tt.
    libs = [Path(p).name for p in plat["LIB_FILES"].split() if p.endswith(".lib")]
    tt_names = [c for c, section in CORNERS.items() if section == corner]
    assert libs == [f"{get_kit('hd').library}__{tt_names[0]}.lib"] and len(tt_names) == 1

    # RC: the platform's RCX_RULES is its only rules file and holds one model, index 0, which
    # final_report.tcl selects (define_process_corner -ext_model_index 0) before
    # extract_parasitics -ext_model_file $RCX_RULES: that one model is what "nominal" means here.
    assert plat["RCX_RULES"] == "$(PLATFORM_DIR)/rcx_patterns.rules"
    rules_files = sorted(p.name for p in platform.glob("*.rules"))
    assert rules_files == ["rcx_patterns.rules"]
    models = re.findall(r"^DensityModel (\d+)$", (platform / "rcx_patterns.rules").read_text(), flags=re.M)
    assert models == ["0"]
    final = (Path(flow_home) / "scripts" / "final_report.tcl").read_text()
    assert "define_process_corner -ext_model_index 0" in final
    assert "extract_parasitics -ext_model_file $::env(RCX_RULES)" in final


def test_flow_adds_no_timing_derate():
    # Section 11: timing derate none (1.0).  constraint.sdc has no set_timing_derate (test (a));
    # the flow's only other source of one is $PLATFORM_DIR/derate.tcl, which load.tcl sources
    # when it exists: the sky130hd platform must not ship it.
    flow_home = os.environ.get("FLOW_HOME", "")
    assert flow_home, "FLOW_HOME is not set: the OpenROAD flow's platform files cannot be read"
    load = (Path(flow_home) / "scripts" / "load.tcl").read_text()
    assert "$::env(PLATFORM_DIR)/derate.tcl" in load
    platform = Path(flow_home) / "platforms" / _mk_assignments(CONFIG)["PLATFORM"]
    assert platform.is_dir()
    assert not (platform / "derate.tcl").exists()
    assert not [t for _, t in _sdc_commands(SDC.read_text(), str(SDC)) if t[0] == "set_timing_derate"]
