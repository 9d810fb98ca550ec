"""Arcs from the kit Liberty, side inputs from when or by Boolean difference, and the Liberty
function-string parser (nadro.char.arcs, nadro.char.function)."""
from __future__ import annotations

import itertools
from pathlib import Path

import pytest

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
