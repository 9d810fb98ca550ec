"""Supply steps, unseen supplies, names and the step an instance takes (sections 5 and 7)."""
from __future__ import annotations

import pytest

from nadro import supply
from nadro.errors import NadroError

TT = [1.80, 1.76, 1.72, 1.68, 1.64, 1.62]


def test_tt_steps_and_unseen():
    assert supply.steps(1.80, 0.040) == TT
    assert supply.unseen(1.80, 0.040) == [1.78, 1.74, 1.70, 1.66, 1.63]


def test_floor_added_only_when_off_grid():
    # 0.9 * 2.00 = 1.80 lies on the 40 mV grid from 2.00: not added twice.
    assert supply.steps(2.00, 0.040) == [2.0, 1.96, 1.92, 1.88, 1.84, 1.80]
    assert supply.steps(1.44, 0.040)[-1] == pytest.approx(1.296)


def test_names():
    assert supply.tag(1.76) == "1v76" and supply.tag(1.8) == "1v80" and supply.tag(1.625) == "1v625"
    assert supply.parse_tag("1v625") == 1.625
    assert supply.library_name("sky130_fd_sc_hdll", "tt_025C_1v80", 1.62) == "sky130_fd_sc_hdll__tt_025C_1v62"
    assert supply.cell_suffix(1.76) == "_1v76"
    assert supply.parse_step("40mV") == 0.04 and supply.parse_step("0.02V") == 0.02
    with pytest.raises(NadroError):
        supply.parse_step("forty")


@pytest.mark.parametrize("v,step", [
    (1.80, 1.80), (1.7999, 1.76), (1.7601, 1.76), (1.76, 1.76), (1.7599, 1.72),
    (1.6201, 1.62), (1.62, 1.62), (1.63, 1.62), (1.6401, 1.64), (1.85, 1.80),
    (1.8 - 0.040, 1.76),  # float noise: 1.7599999999999998 is the 1.76 V step
])
def test_step_at_or_below(v, step):
    """Section 7: the nearest step at or below the local supply.  Between two steps (1.7999,
    1.7599, 1.63 ...) the step at or above is the other one of the pair.  The order of the step
    list does not matter: both orders are asked."""
    for order, steps in (("descending", TT), ("ascending", list(reversed(TT)))):
        try:
            got = supply.step_at_or_below(v, steps)
        except NadroError as exc:
            pytest.fail(f"{v} V must take the step at or below it, {step} V; got the error {exc} "
                        f"(steps listed {order})")
        assert got == step, (f"{v} V must take the step at or below it, {step} V; got {got} V "
                             f"(steps listed {order})")


@pytest.mark.parametrize("order", ["descending", "ascending"])
def test_below_the_lowest_step_is_an_error(order):
    steps = TT if order == "descending" else list(reversed(TT))
    try:
        got = supply.step_at_or_below(1.6199, steps)
    except NadroError as exc:
        assert "1.6199 V is below the lowest step 1.6200 V" in str(exc), str(exc)
    else:
        pytest.fail(f"1.6199 V has no step at or below it: an error naming the lowest step was "
                    f"due, got {got} V (steps listed {order})")


# --- the supply grid type (nadro.supply.SupplyGrid; its step choice and the library reading:
# tests/test_supply_grid.py, so that the planted bug droop_step_above fails here only the tests
# it names) ----------------------------------------------------------------------------------
# Section 5's grids written out here: tt_025C_1v80 (V0 = 1.80 V, floor 0.9 * V0 = 1.62 V) at
# 20 mV (the floor on the grid) and at 50 mV (the floor off the grid, added).

TT_20MV = [1.80, 1.78, 1.76, 1.74, 1.72, 1.70, 1.68, 1.66, 1.64, 1.62]
TT_50MV = [1.80, 1.75, 1.70, 1.65, 1.62]


@pytest.mark.parametrize("step, want, unseen", [
    (0.020, TT_20MV, [1.79, 1.77, 1.75, 1.73, 1.71, 1.69, 1.67, 1.65, 1.63]),
    (0.050, TT_50MV, [1.775, 1.725, 1.675, 1.635]),
    (0.040, TT, [1.78, 1.74, 1.70, 1.66, 1.63]),
], ids=["20mV", "50mV", "40mV"])
def test_grid_from_spec(step, want, unseen):
    grid = supply.SupplyGrid.from_spec("hd", "tt_025C_1v80", 1.80, step)
    assert list(grid.steps) == want and grid.unseen() == unseen
    assert grid.step == pytest.approx(step, abs=1e-9) and grid.highest == 1.80 and grid.lowest == 1.62
    assert grid.source == supply.SPEC_SOURCE and grid.files == ()
    # the grid type and the functions it is built on agree
    assert list(grid.steps) == supply.steps(1.80, step) and grid.unseen() == supply.unseen(1.80, step)


def test_grid_default_step_is_section_5s():
    assert supply.DEFAULT_STEP == supply.parse_step("40mV")
    assert list(supply.SupplyGrid.from_spec("hdll", "tt_025C_1v80", 1.80).steps) == TT
