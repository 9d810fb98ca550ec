"""Each stage of a drooped path: the arc it takes and the side inputs that sensitise it
(nadro.sta.sensitise; specification, section 8; issue 19).

The libraries are the main job's 1.80 V step libraries (build/vdd/, made by ``make char`` before
pytest) with their raw results; the expected side inputs are worked out here from each cell's
function and ``three_state`` as the kits' Liberty writes them (einvp_1: Z = !A, high impedance
when TE is 0; a21oi_2: Y = !((A1&A2) | B1); mux2i_1: Y = !(S ? A1 : A0)).  The arc dump of the
when-split case is made up here, with unequal delays given in both orders.
"""
from __future__ import annotations

import json

import pytest

from nadro.droop.sdf import EdgeArcs, InstanceArcs
from nadro.errors import NadroError
from nadro.sta.sensitise import Sensitiser

from conftest import BUILD

CORNER = "tt_025C_1v80"


def lib(kit: str):
    name = f"sky130_fd_sc_{kit}__{CORNER[:-4]}1v80"
    path = BUILD / "vdd" / f"{name}.lib"
    assert path.is_file(), f"{path} is missing: run make test (make char writes it)"
    return name, path


def sens(kit: str, cell: str, dump=(), raw=True) -> Sensitiser:
    full = f"sky130_fd_sc_{kit}__{cell}"
    return Sensitiser({"u1": full}, {"u1": lib(kit)}, list(dump),
                      BUILD / "vdd" / "raw" if raw else None)


def test_einvp_1_data_arc_holds_the_enable_on():
    a = sens("hd", "einvp_1").stage("u1", "A", "v", "Z", "^", {"TE": "X"})
    assert (a.kind, a.side, a.start_level) == ("switch", {"TE": 1}, None)
    assert a.group == "A->Z combinational negative_unate"
    assert "TE=1" in a.text()


@pytest.mark.parametrize("out_edge,side,start", [("^", {"A": 0}, 0), ("v", {"A": 1}, 1)])
def test_einvp_1_enable_arc_starts_at_high_impedance(out_edge, side, start):
    a = sens("hd", "einvp_1").stage("u1", "TE", "^", "Z", out_edge, {"A": "X"})
    assert (a.kind, a.side, a.start_level) == ("enable", side, start)
    assert a.correlatable and "high impedance" in a.text()


def test_einvp_1_disable_arc_cannot_be_correlated():
    a = sens("hd", "einvp_1").stage("u1", "TE", "v", "Z", "v", {"A": "X"})
    assert a.kind == "disable" and not a.correlatable


def test_a_constant_that_no_state_allows_is_an_error():
    with pytest.raises(NadroError, match=r"instance u1 \(sky130_fd_sc_hd__einvp_1\): A fall -> Z "
                                         r"rise: no timing group of the library sensitises this "
                                         r"stage \(constant inputs: TE=0"):
        sens("hd", "einvp_1").stage("u1", "A", "v", "Z", "^", {"TE": "0"})


def test_a_constant_picks_the_state():
    # hd a21oi_2 B1 has three states (A1 A2 = 00, 01, 10); with A2 tied to 1 only 01 is left
    a = sens("hd", "a21oi_2").stage("u1", "B1", "^", "Y", "v", {"A1": "X", "A2": "1"})
    assert a.side == {"A1": 0, "A2": 1} and "constant inputs A2=1" in a.how


def test_the_worst_state_from_the_raw_results():
    # The greatest of hd a21oi_2 B1->Y's states at most entries of cell_fall, read here from the
    # raw results file itself.
    name, _ = lib("hd")
    raw = json.loads((BUILD / "vdd" / "raw" / f"{name}.json").read_text())
    (arc,) = [a for a in raw["cells"]["sky130_fd_sc_hd__a21oi_2"] if a["related_pin"] == "B1"]
    counts = arc["greatest_from"]["cell_fall"]
    want = max(counts, key=counts.get)
    a = sens("hd", "a21oi_2").stage("u1", "B1", "^", "Y", "v", {"A1": "X", "A2": "X"})
    assert " ".join(f"{p}={v}" for p, v in a.side.items()) == want
    assert f"the greatest at {counts[want]} of {sum(counts.values())} entries of cell_fall" in a.how
    # without the raw results: the first state, and the text says why
    b = sens("hd", "a21oi_2", raw=False).stage("u1", "B1", "^", "Y", "v", {})
    assert b.side == {"A1": 0, "A2": 0} and "no raw results" in b.how


def test_mux2i_1_select_takes_the_group_of_its_edges():
    s = sens("hd", "mux2i_1")
    up = s.stage("u1", "S", "^", "Y", "^", {})
    down = s.stage("u1", "S", "^", "Y", "v", {})
    # Y rises with S when A0 = 1 and A1 = 0 (positive_unate); falls with A0 = 0, A1 = 1
    assert up.group.startswith("S->Y combinational positive_unate") and up.side == {"A0": 1, "A1": 0}
    assert down.group.startswith("S->Y combinational negative_unate") and down.side == {"A0": 0, "A1": 1}


def _dump(delays: dict[str, float]) -> InstanceArcs:
    """An arc dump of hdll a21oi_2 whose B1->Y groups (by sdf_cond) have these max delays for
    B1 rise -> Y fall."""
    edges = [EdgeArcs("B1", "Y", "combinational", "negative_unate", cond,
                      [("rise", "fall", d / 2, d), ("fall", "rise", 1e-10, 1e-10)])
             for cond, d in delays.items()]
    return InstanceArcs("u1", "lib/sky130_fd_sc_hdll__a21oi_2", edges)


def _conds():
    from nadro.liberty.parser import parse_file
    _, path = lib("hdll")
    cell = parse_file(path).cell("sky130_fd_sc_hdll__a21oi_2")
    return {t.attr("when"): t.attr("sdf_cond") for p in cell.groups("pin") for t in p.groups("timing")
            if t.attr("related_pin") == "B1"}


@pytest.mark.parametrize("order", [0, 1])
def test_of_when_split_groups_the_slowest_is_taken(order):
    conds = _conds()
    assert len(conds) == 3 and all(conds.values())
    delays = dict(zip(conds.values(), (60e-12, 95e-12, 70e-12)))
    if order:
        delays = dict(reversed(list(delays.items())))
    slowest_when = [w for w, c in conds.items() if delays[c] == 95e-12][0]
    a = sens("hdll", "a21oi_2", [_dump(delays)]).stage("u1", "B1", "^", "Y", "v", {})
    assert a.group.endswith(f"when {slowest_when}")
    assert "(0.095000 ns, the greatest)" in a.how
    # and the state is that when's
    from independent_decks import logic_value
    assert logic_value(slowest_when, a.side) == 1


def test_a_when_split_group_missing_from_the_dump_is_an_error():
    conds = list(_conds().values())
    with pytest.raises(NadroError, match=r"has 0 arcs in the droop run's arc dump"):
        sens("hdll", "a21oi_2", [_dump({conds[0]: 1e-10})]).stage("u1", "B1", "^", "Y", "v", {})
