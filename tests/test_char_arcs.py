"""Arcs from the kit Liberty, side inputs from when or by Boolean difference, and the Liberty
function-string parser (nadro.char.arcs, nadro.char.function)."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import pytest

import independent_decks as ind
from conftest import REPO
from nadro.char import function
from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.liberty.parser import parse_file

FIX = Path(__file__).resolve().parent / "fixtures" / "char"
CORNER = "tt_025C_1v80"


def arcs_of(kit_name: str, cell: str):
    kit = get_kit(kit_name)
    lib = kit_library(kit, CORNER, [cell])
    return cell_arcs(lib, kit.cell(cell))


# -- function strings ---------------------------------------------------------------------

def truth(expr_text: str, pins: list[str]) -> list[int]:
    e = function.parse(expr_text)
    return [function.evaluate(e, dict(zip(pins, bits)))
            for bits in itertools.product((0, 1), repeat=len(pins))]


@pytest.mark.parametrize("text, same_as", [
    ("(!A) | (!B) | (!C)", "!(A&B&C)"),
    ("A B + C", "(A&B)|C"),            # side by side is AND, below OR
    ("A*B+C'", "(A&B)|!C"),            # postfix ' is NOT
    ("A^B&C", "(A^B)&C"),              # ^ binds tighter than &
    ("A|B^C", "A|(B^C)"),
    ("!A'", "A"),
    ("A & 1 | 0", "A"),
    ("(A&!B) | (!A&B)", "A^B"),
])
def test_function_operators(text, same_as):
    pins = ["A", "B", "C"]
    assert truth(text, pins) == truth(same_as, pins)


@pytest.mark.parametrize("bad", ["A &", "(A|B", "A $ B", "", "!", "A | | B", "A)"])
def test_garbled_function_fails(bad):
    with pytest.raises(NadroError) as e:
        function.parse(bad, where="cell X pin Y function")
    assert "cell X pin Y function" in str(e.value)


def test_function_naming_unknown_pin_fails():
    with pytest.raises(NadroError, match="not inputs of the cell: D"):
        function.sensitising("A&D", "A", ["A", "B"])


# -- arcs -----------------------------------------------------------------------------------

def test_nand3_4_hd_arcs_by_boolean_difference():
    arcs = arcs_of("hd", "nand3_4")
    assert [(a.related_pin, a.pin, a.timing_type, a.timing_sense, a.when) for a in arcs] == [
        ("A", "Y", "combinational", "negative_unate", None),
        ("B", "Y", "combinational", "negative_unate", None),
        ("C", "Y", "combinational", "negative_unate", None)]
    assert [dict(a.side) for a in arcs] == [{"B": 1, "C": 1}, {"A": 1, "C": 1}, {"A": 1, "B": 1}]
    for a in arcs:
        assert a.output_rises_with_input is False
        assert sorted(t.kind for t in a.tables) == ["cell_fall", "cell_rise", "fall_transition",
                                                    "rise_transition"]
        t = a.table("cell_rise")
        assert (len(t.index_1), len(t.index_2)) == (7, 7)
        assert t.index_1[0] == 0.01 and t.index_2[-1] == pytest.approx(0.469675)


def test_nand3_4_hdll_arcs_take_when():
    arcs = arcs_of("hdll", "nand3_4")
    assert [a.when for a in arcs] == ["(B&C)", "(A&C)", "(A&B)"]
    assert [dict(a.side) for a in arcs] == [{"B": 1, "C": 1}, {"A": 1, "C": 1}, {"A": 1, "B": 1}]
    # hdll's load axis is its own, not hd's
    assert arcs[0].table("cell_fall").index_2[-1] == pytest.approx(0.337153)


def test_mux2i_1_hdll_when_sets_the_side_inputs():
    arcs = arcs_of("hdll", "mux2i_1")
    got = [(a.related_pin, a.when, dict(a.side), a.output_rises_with_input) for a in arcs]
    assert got == [
        ("A0", "(!A1&!S)", {"A1": 0, "S": 0}, False),
        ("A0", "(A1&!S)", {"A1": 1, "S": 0}, False),
        ("A1", "(!A0&S)", {"A0": 0, "S": 1}, False),
        ("A1", "(A0&S)", {"A0": 1, "S": 1}, False),
        ("S", "(!A0&A1)", {"A0": 0, "A1": 1}, False),
        ("S", "(A0&!A1)", {"A0": 1, "A1": 0}, True)]


def test_xor2_1_hd_split_without_when_uses_timing_sense():
    # hd's xor2_1 has no when: its positive and negative timing groups of one pin are told apart
    # by timing_sense, so the Boolean difference keeps the assignment of that direction.
    arcs = arcs_of("hd", "xor2_1")
    got = [(a.related_pin, a.timing_sense, a.when, dict(a.side)) for a in arcs]
    assert got == [("A", "positive_unate", None, {"B": 0}),
                   ("A", "negative_unate", None, {"B": 1}),
                   ("B", "positive_unate", None, {"A": 0}),
                   ("B", "negative_unate", None, {"A": 1})]


def test_einvp_1_hd_side_input_keeps_the_output_driven():
    arcs = arcs_of("hd", "einvp_1")
    comb = [a for a in arcs if a.timing_type == "combinational"]
    assert len(comb) == 1 and dict(comb[0].side) == {"TE": 1}
    assert {a.arc_class for a in arcs} == {"combinational", "three-state"}


def test_table_axes_fall_back_to_the_template():
    lib = parse_file(FIX / "template_axes.lib")
    (arc,) = cell_arcs(lib, "mini_nand2")
    fall = arc.table("cell_fall")
    assert fall.index_1 == (0.01, 0.1) and fall.index_2 == (0.001, 0.01)   # from del_1_2_2
    rise = arc.table("cell_rise")
    assert rise.index_1 == (0.005, 0.05)                                   # the table's own
    assert rise.index_2 == (0.03, 0.3)                                     # from the template
    # load_slew_2_2 has the load on index_1: points are still (slew, load)
    assert rise.points()[1] == (0.3, 0.005)
    assert dict(arc.side) == {"B": 1}


def test_cell_missing_from_kit_is_named():
    with pytest.raises(NadroError) as e:
        kit_library(get_kit("hdll"), CORNER, ["nand3_4", "nosuchcell_1"])
    assert "sky130_fd_sc_hdll__nosuchcell_1" in str(e.value) and "kit hdll" in str(e.value)


# -- the stimuli of every listed cell against the kit's own strings -----------------------------
# The Boolean strings (when, function, three_state) are evaluated here by the test tree's own
# evaluator (tests/independent_decks.py: logic_value), not by nadro.char.function.


def listed_cells() -> list[str]:
    """The cells of the repository's cells.txt (base names)."""
    lines = (REPO / "cells.txt").read_text().splitlines()
    cells = [ln.split("#", 1)[0].strip() for ln in lines]
    return [c for c in cells if c]


def kit_cells(kit_name: str):
    """(base name, kit Liberty cell, its arcs) of every listed cell."""
    kit = get_kit(kit_name)
    cells = listed_cells()
    lib = kit_library(kit, CORNER, cells)
    return [(c, lib.cell(kit.cell(c)), cell_arcs(lib, kit.cell(c))) for c in cells]


def pin_attr(cell, pin: str, name: str) -> str | None:
    for p in cell.groups("pin"):
        if p.name == pin:
            return p.attr(name)
    raise AssertionError(f"{cell.name}: no pin {pin}")


def side_text(side) -> str:
    return " ".join(f"{p}={v}" for p, v in side) or "none"


def test_side_inputs_satisfy_each_groups_when():
    """hdll: every timing group with a when, of every listed cell, is measured with side inputs
    that make its when true; the groups of one related pin with different whens get different
    side inputs."""
    bad, seen = [], 0
    for base, _, arcs in kit_cells("hdll"):
        by_related: dict[tuple[str, str], dict[str, tuple]] = {}
        for a in arcs:
            if not a.when:
                continue
            seen += 1
            name = f"hdll {base} {a.label()}"
            if not a.stimuli:
                bad.append(f"{name}: no stimulus")
            for s in a.stimuli:
                if not ind.logic_value(a.when, dict(s.side)):
                    bad.append(f"{name}, {s.label()}: side inputs {side_text(s.side)} do not "
                               f"satisfy the when {a.when}")
            if a.arc_class == "combinational":
                sides = {s.side for s in a.stimuli}
                by_related.setdefault((a.related_pin, a.timing_sense), {})[a.when] = \
                    next(iter(sides))
        for (rel, sense), whens in by_related.items():
            if len(set(whens.values())) != len(whens):
                bad.append(f"hdll {base}: the {sense} groups of related pin {rel} with whens "
                           f"{sorted(whens)} share side inputs: "
                           + "; ".join(f"{w}: {side_text(s)}" for w, s in whens.items()))
    assert seen >= 30, f"only {seen} hdll timing groups with a when (the listed cells have more)"
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_combinational_stimuli_move_the_output_as_the_function_says(kit_name):
    """Every combinational arc of every listed cell: under its side inputs the related pin's edge
    moves the output to the value the function gives, in the direction of timing_sense, with
    the output driven (three_state false) throughout; and the arc is measured in every state
    of the side inputs that does so and satisfies its when (section 6: without a when there may
    be several, each measured), both input edges in each."""
    bad = []
    for base, cell, arcs in kit_cells(kit_name):
        for a in arcs:
            if a.arc_class != "combinational":
                continue
            name = f"{kit_name} {base} {a.label()}"
            func = pin_attr(cell, a.pin, "function")
            tri = pin_attr(cell, a.pin, "three_state")
            sides = [p.name for p in cell.groups("pin")
                     if p.attr("direction") == "input" and p.name != a.related_pin]
            want = []
            for bits in itertools.product((0, 1), repeat=len(sides)):
                v = dict(zip(sides, bits))
                if a.when and not ind.logic_value(a.when, v):
                    continue
                lo, hi = (ind.logic_value(func, {**v, a.related_pin: x}) for x in (0, 1))
                if lo == hi or (tri and any(ind.logic_value(tri, {**v, a.related_pin: x})
                                            for x in (0, 1))):
                    continue
                if a.timing_sense != "non_unate" and (hi == 1) != (a.timing_sense == "positive_unate"):
                    continue
                want.append(tuple(sorted(v.items())))
            got = sorted({tuple(sorted(s.side)) for s in a.stimuli})
            if got != sorted(want):
                bad.append(f"{name}: measured in states {got}, the function gives {sorted(want)}")
            for st in got:
                edges = sorted(s.input_rises for s in a.stimuli if tuple(sorted(s.side)) == st)
                if edges != [False, True]:
                    bad.append(f"{name}: state {st}: input edges {edges}")
            for s in a.stimuli:
                v = dict(s.side)
                before = ind.logic_value(func, {**v, a.related_pin: int(not s.input_rises)})
                after = ind.logic_value(func, {**v, a.related_pin: int(s.input_rises)})
                if (before, after) != (int(not s.output_rises), int(s.output_rises)):
                    bad.append(f"{name}, {s.label()}, side inputs {side_text(s.side)}: the "
                               f"function {func} goes {before} -> {after}")
                if (s.output_rises == s.input_rises) != (a.timing_sense == "positive_unate") \
                        and a.timing_sense != "non_unate":
                    bad.append(f"{name}, {s.label()}: against its timing_sense")
                if tri and any(ind.logic_value(tri, {**v, a.related_pin: x}) for x in (0, 1)):
                    bad.append(f"{name}, {s.label()}: the output is not driven under side "
                               f"inputs {side_text(s.side)} (three_state {tri})")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_three_state_stimuli_enable_on_the_enabling_edge(kit_name):
    """Every three-state arc of every listed cell (einvp_1): an enable group is measured on the
    related pin's edge that ends the high impedance, with the side inputs that drive the output
    to the edge's final value (cell_rise: to 1); a disable group on the edge that starts it,
    with the side inputs that drive the output to the value it leaves (cell_rise, 0 -> Z: 0)."""
    bad, seen = [], 0
    for base, cell, arcs in kit_cells(kit_name):
        for a in arcs:
            if a.arc_class != "three-state":
                continue
            seen += 1
            name = f"{kit_name} {base} {a.label()}"
            enable = a.timing_type.startswith("three_state_enable")
            func = pin_attr(cell, a.pin, "function")
            tri = pin_attr(cell, a.pin, "three_state")
            edges = {t.kind for t in a.tables} & {"cell_rise", "cell_fall"}
            got = {"cell_rise" if s.output_rises else "cell_fall" for s in a.stimuli}
            if got != edges:
                bad.append(f"{name}: stimuli for {sorted(got)}, tables {sorted(edges)}")
            for s in a.stimuli:
                v = dict(s.side)
                where = f"{name}, {s.label()}, side inputs {side_text(s.side)}"
                if s.kind != ("enable" if enable else "disable"):
                    bad.append(f"{where}: measured as {s.kind}")
                start, end = int(not s.input_rises), int(s.input_rises)
                z_start = ind.logic_value(tri, {**v, a.related_pin: start})
                z_end = ind.logic_value(tri, {**v, a.related_pin: end})
                if (z_start, z_end) != ((1, 0) if enable else (0, 1)):
                    bad.append(f"{where}: {a.related_pin} "
                               f"{'rises' if s.input_rises else 'falls'}, the output goes "
                               f"{'Z' if z_start else 'driven'} -> {'Z' if z_end else 'driven'}; "
                               f"an {'enable' if enable else 'disable'} goes "
                               f"{'Z -> driven' if enable else 'driven -> Z'}")
                    continue
                driven = ind.logic_value(func, {**v, a.related_pin: end if enable else start})
                want = int(s.output_rises) if enable else int(not s.output_rises)
                if driven != want:
                    bad.append(f"{where}: the driven value is {driven}, the "
                               f"{'cell_rise' if s.output_rises else 'cell_fall'} of an "
                               f"{'enable' if enable else 'disable'} needs {want}")
                if a.when and not ind.logic_value(a.when, v):
                    bad.append(f"{where}: does not satisfy the when {a.when}")
    assert seen, f"{kit_name}: no three-state arc among the listed cells"
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_three_state_decks_start_the_output_as_section_6_says(kit_name, tmp_path):
    """nadro's deck text (no ngspice run) of every einvp_1 three-state stimulus at 1.62 V (not the
    nominal supply: the levels must follow the supply under test).  Enable: the output held by
    ``.ic`` at the rail opposite to its final one (cell_rise: 0), no pull resistor, the delay
    and slew measures of a combinational arc.  Disable: no ``.ic``; a resistor from the output to
    a source at the rail it moves toward (cell_rise: the supply); the driven level read at time 0
    and the end level 10 % of the supply from it (section 6); no slew measure and no load
    capacitor (section 6: the disable delay belongs to the driver letting go); a disable point
    that carries a load is refused."""
    from nadro.char.tables import Sweep
    from nadro.liberty.header import Header
    from nadro.spice.netlist import cell_netlist

    supply = 1.62
    kit = get_kit(kit_name)
    lib = kit_library(kit, CORNER, ["einvp_1"])
    cell = lib.cell(kit.cell("einvp_1"))
    net = cell_netlist(kit, "einvp_1")
    header = Header.from_library(lib)
    bad, seen = [], 0

    def number(pattern: str, text: str) -> float | None:
        m = re.search(pattern, text, re.M)
        return float(m.group(1)) if m else None

    for a in cell_arcs(lib, cell.name):
        if a.arc_class != "three-state":
            continue
        enable = a.timing_type.startswith("three_state_enable")
        for s in a.stimuli:
            seen += 1
            t = a.table("cell_rise" if s.output_rises else "cell_fall")
            # a disable run has no load capacitor (section 6): its point's load is 0
            sweep = Sweep(kit, CORNER, header, cell, net, a, s, supply,
                          [(t.index_1[3], t.index_2[1] if enable else 0.0)],
                          tmp_path / "models.lib")
            text = sweep.deck_text()
            cload = re.search(rf"^cload {a.pin} 0 ", text, re.M) is not None
            where = f"{kit_name} einvp_1 {a.label()}, {s.label()}"
            ic = number(rf"^\.ic v\({a.pin}\)=([-+0-9.eE]+)", text)
            pull = re.search(rf"^r_pull {a.pin} (\w+) ([-+0-9.eE]+)", text, re.M)
            slew_measured = re.search(rf"meas tran t_lo when v\({a.pin}\)", text) is not None
            if enable:
                opposite = 0.0 if s.output_rises else supply
                if ic is None or abs(ic - opposite) > 1e-9:
                    bad.append(f"{where}: enable: .ic v({a.pin}) is {ic}, the opposite rail "
                               f"{opposite}")
                if pull or not slew_measured or not cload:
                    bad.append(f"{where}: enable: a pull resistor ({bool(pull)}), no slew "
                               f"measure ({not slew_measured}) or no load capacitor "
                               f"({not cload})")
            else:
                toward = supply if s.output_rises else 0.0
                src = pull and number(rf"^v\w* {pull.group(1)} 0 ([-+0-9.eE]+)", text)
                move = number(r"let v_target = v_drv \+ ([-+0-9.eE]+)", text)
                want = (0.1 if s.output_rises else -0.1) * supply
                if ic is not None or slew_measured or cload:
                    bad.append(f"{where}: disable: .ic ({ic}), a slew measure "
                               f"({slew_measured}) or a load capacitor ({cload})")
                if not pull or src is None or abs(src - toward) > 1e-9:
                    bad.append(f"{where}: disable: the output's resistor goes to "
                               f"{src if pull else 'nothing'}, not to {toward} V")
                if move is None or abs(move - want) > 1e-9:
                    bad.append(f"{where}: disable: the end level is the driven level + "
                               f"{move} V, not {want:+.3f} V (10 % of the supply)")
    # two kinds of group (enable, disable), one stimulus per output edge
    assert seen == 4, f"{kit_name}: {seen} three-state stimuli of einvp_1, 4 expected"
    assert not bad, "\n".join(bad)
    disable = [(a, s) for a in cell_arcs(lib, cell.name) for s in a.stimuli
               if a.timing_type.startswith("three_state_disable")]
    a, s = disable[0]
    t = a.table("cell_rise" if s.output_rises else "cell_fall")
    with pytest.raises(NadroError, match="a three_state_disable run has no load capacitor"):
        Sweep(kit, CORNER, header, cell, net, a, s, supply, [(t.index_1[3], t.index_2[1])],
              tmp_path / "models.lib").deck_text()
