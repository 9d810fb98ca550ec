"""drops.csv reading, the step each instance takes, and the netlist reader (specification, sections 5 and 7)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from nadro.droop.drops import assign, assign_steps, read_drops, step_for
from nadro.droop.verilog import read_netlist
from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.supply import nominal_voltage
from nadro.supply import SupplyGrid

FIX = Path(__file__).resolve().parent / "fixtures" / "droop"
# Section 5's grid of hd at tt_025C_1v80: V0 read from the kit, the default step (40 mV):
# 1.80, 1.76, 1.72, 1.68, 1.64, 1.62 (test_tt_steps_are_the_specification_table)
TT_GRID = SupplyGrid.from_spec("hd", "tt_025C_1v80", nominal_voltage(get_kit("hd"), "tt_025C_1v80"))
TT_STEPS = list(TT_GRID.steps)


def write(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


# --- step choice --------------------------------------------------------------------------

def test_tt_steps_are_the_specification_table():
    assert TT_STEPS == [1.80, 1.76, 1.72, 1.68, 1.64, 1.62]
    assert TT_GRID.nominal == 1.80


@pytest.mark.parametrize("given", ["grid", "list"])
def test_assign_counts_supplies_above_the_highest_step(tmp_path, given):
    """Section 7: u1 (1.85 V) and u3 (1.8001 V) are above the highest step, take it and are
    counted; u2 on the step and u4 under it are not.  The grid or its steps as a list alike."""
    p = write(tmp_path, "drops.csv", "instance,vdd\nu1,1.85\nu2,1.80\nu3,1.8001\nu4,1.7999\n")
    got = assign(read_drops(p, 1.80), ["u1", "u2", "u3", "u4"],
                 TT_GRID if given == "grid" else TT_STEPS, p, "top.v")
    assert got.step == {"u1": 1.80, "u2": 1.80, "u3": 1.80, "u4": 1.76}
    assert got.above == ["u1", "u3"]


@pytest.mark.parametrize("vdd, step", [
    (1.80, 1.80), (1.85, 1.80),            # at and above the top step
    (1.7601, 1.76), (1.76, 1.76),          # just above and at a step
    (1.7599, 1.72),                        # just below a step: the next one down, never rounded up
    (1.7201, 1.72), (1.7199, 1.68),
    (1.6401, 1.64), (1.6399, 1.62),        # the 0.9*V0 step off the 40 mV grid
    (1.62, 1.62), (1.6201, 1.62),
])
def test_step_at_or_below(vdd, step):
    # both orders of the step list: the choice must not depend on it
    for order, steps_given in (("descending", TT_STEPS), ("ascending", TT_STEPS[::-1])):
        try:
            got = step_for(vdd, steps_given)
        except NadroError as exc:
            pytest.fail(f"{vdd} V must take the step at or below it, {step} V; got the error "
                        f"{exc} (steps listed {order})")
        assert got == pytest.approx(step, abs=1e-9), (
            f"{vdd} V must take the step at or below it, {step} V; got {got} V "
            f"(steps listed {order})")


@pytest.mark.parametrize("vdd", [1.6199, 1.0, 0.5])
def test_supply_below_lowest_step_is_an_error(vdd):
    # the message names the lowest step, whatever the order of the list
    for order, steps_given in (("descending", TT_STEPS), ("ascending", TT_STEPS[::-1])):
        try:
            got = step_for(vdd, steps_given)
        except NadroError as exc:
            assert re.search(r"below the lowest step 1\.6200 V", str(exc)), str(exc)
        else:
            pytest.fail(f"{vdd} V has no step at or below it: an error naming the lowest step "
                        f"was due, got {got} V (steps listed {order})")


def test_drop_of_exactly_one_step_takes_that_step(tmp_path):
    # 1.80 - 40 mV is 1.7599999999999998 in floating point; it must still take 1.76
    p = write(tmp_path, "drops.csv", "instance,drop_mV\nu1,40\nu2,40.1\nu3,180\nu4,180.1\n")
    drops = read_drops(p, 1.80)
    # u4 (1.6199 V) is below the lowest step: named with its line
    try:
        got = assign_steps(drops, ["u1", "u2", "u3", "u4"], TT_STEPS, p, "top.v")
    except NadroError as exc:
        assert re.search(r"drops\.csv:5: instance u4: supply 1\.6199 V is below", str(exc)), str(exc)
    else:
        pytest.fail(f"u4 (1.6199 V) has no step at or below it: an error was due, got {got}")
    got = assign_steps({k: v for k, v in drops.items() if k != "u4"}, ["u1", "u2", "u3"],
                       TT_STEPS, p, "top.v")
    assert got == {"u1": 1.76, "u2": 1.72, "u3": 1.62}, f"each takes the step at or below: {got}"


# --- drops.csv ----------------------------------------------------------------------------

def test_read_vdd_and_drop_columns(tmp_path):
    p = write(tmp_path, "drops.csv",
              "# local supplies\ninstance,vdd,drop_mV\nu1,1.75,\nu2,,30\n\n\\u3[0] ,1.7,\n")
    d = read_drops(p, 1.80)
    assert d["u1"].vdd == pytest.approx(1.75)
    assert d["u2"].vdd == pytest.approx(1.77)
    assert d["u3[0]"].vdd == pytest.approx(1.70)     # escaped Verilog name as OpenSTA names it
    assert (d["u1"].line, d["u2"].line, d["u3[0]"].line) == (3, 4, 6)


@pytest.mark.parametrize("text, where, what", [
    ("instance,vdd\nu1,1.7,9\n", ":2:", "3 fields"),
    ("instance,vdd\nu1,abc\n", ":2:", "not a number"),
    ("instance,vdd\nu1\n", ":2:", "1 fields"),
    ("instance,vdd,drop_mV\nu1,1.7,20\n", ":2:", "exactly one of vdd, drop_mV"),
    ("instance,vdd,drop_mV\nu1,,\n", ":2:", "exactly one of vdd, drop_mV"),
    ("instance,vdd\nu1,nan\n", ":2:", "not finite"),
    ("instance,vdd\nu1,-1\n", ":2:", "not positive"),
    ("instance,vdd\nu1,1.7\nu2,1.6\nu1,1.75\n", ":4:", "u1 listed twice .first at line 2"),
    ("inst,vdd\nu1,1.7\n", ":1:", "header"),
    ("instance,volts\nu1,1.7\n", ":1:", "header"),
    ("instance,vdd\n", "drops.csv:", "no instance rows"),
    ("", "drops.csv:", "empty"),
])
def test_malformed_drops_name_file_and_line(tmp_path, text, where, what):
    p = write(tmp_path, "drops.csv", text)
    with pytest.raises(NadroError, match=what) as exc:
        read_drops(p, 1.80)
    assert f"drops.csv{where}" in str(exc.value) or where == "drops.csv:"
    assert str(p) in str(exc.value)


def test_instance_not_in_netlist_is_named_with_its_line(tmp_path):
    p = write(tmp_path, "drops.csv", "instance,vdd\nu1,1.7\nghost,1.7\n")
    with pytest.raises(NadroError, match=r"drops\.csv:3: instance ghost is not in top\.v"):
        assign_steps(read_drops(p, 1.80), ["u1"], TT_STEPS, p, "top.v")


@pytest.mark.parametrize("order", ["file", "reversed"])
def test_first_stray_instance_by_line_is_named(tmp_path, order):
    """Two instances that top.v lacks: the message names the earlier line (the least line
    number), whatever order the rows reach assign_steps in."""
    p = write(tmp_path, "drops.csv", "instance,vdd\nu1,1.7\nghost_a,1.7\nu2,1.7\nghost_b,1.7\n")
    drops = read_drops(p, 1.80)
    if order == "reversed":
        drops = dict(reversed(list(drops.items())))
    with pytest.raises(NadroError, match=r"drops\.csv:3: instance ghost_a is not in top\.v"):
        assign_steps(drops, ["u1", "u2"], TT_STEPS, p, "top.v")


def test_instance_missing_from_drops_is_named(tmp_path):
    p = write(tmp_path, "drops.csv", "instance,vdd\nu1,1.7\n")
    with pytest.raises(NadroError, match=r"1 instance\(s\) of top\.v missing: u2"):
        assign_steps(read_drops(p, 1.80), ["u1", "u2"], TT_STEPS, p, "top.v")


def test_fixture_drops_take_the_expected_steps():
    # chains_drops.csv: supplies at, just below and just above steps (see the file)
    net = read_netlist(FIX / "chains.v")
    drops = read_drops(FIX / "chains_drops.csv", 1.80)
    got = assign_steps(drops, [i.name for i in net.instances], TT_STEPS,
                       FIX / "chains_drops.csv", FIX / "chains.v")
    assert got == {"c0_s0": 1.80, "c0_s1": 1.72, "c0_s2": 1.62, "c1_s0": 1.62,
                   "c1_s1": 1.76, "c1_s2": 1.72, "c1_s3[0]": 1.76}, \
        f"each instance takes the step at or below its supply: {got}"


# --- kits and netlists ----------------------------------------------------------------------

def test_unknown_kit_is_an_error():
    with pytest.raises(NadroError, match="unknown kit 'nokit'"):
        get_kit("nokit")


def test_cell_of_no_kit_names_the_instance(tmp_path):
    from nadro.droop.sdf import plan_droop
    v = write(tmp_path, "top.v", "module top (a, y);\n input a;\n output y;\n"
              "  nokit__nand3_4 u1 (.A(a), .B(a), .C(a), .Y(y));\nendmodule\n")
    d = write(tmp_path, "drops.csv", "instance,vdd\nu1,1.7\n")
    with pytest.raises(NadroError, match=r"top\.v:4: instance u1: cell 'nokit__nand3_4' belongs to no known kit"):
        plan_droop(v, d, tmp_path)


def test_netlist_reader_reads_escaped_names_and_comments():
    net = read_netlist(FIX / "chains.v")
    assert net.top == "chains"
    assert [i.name for i in net.instances] == ["c0_s0", "c0_s1", "c0_s2", "c1_s0", "c1_s1",
                                                "c1_s2", "c1_s3[0]"]
    assert {i.cell for i in net.instances} == {"sky130_fd_sc_hd__nand3_4"}
    assert net.instances[-1].line == 15


def test_netlist_reader_refuses_hierarchy(tmp_path):
    v = write(tmp_path, "top.v", "module sub (a); input a; endmodule\n"
              "module top (a); input a; sub s1 (.a(a)); endmodule\n")
    with pytest.raises(NadroError, match="hierarchical netlists are not supported"):
        read_netlist(v)


def test_netlist_reader_duplicate_instance(tmp_path):
    v = write(tmp_path, "top.v", "module top (a, y); input a; output y;\n"
              "sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(y));\nsky130_fd_sc_hd__buf_8 u1 (.A(a), .X(y));\n"
              "endmodule\n")
    with pytest.raises(NadroError, match=r"top\.v:3: instance u1 declared twice"):
        read_netlist(v)
