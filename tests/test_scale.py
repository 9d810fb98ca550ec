"""nadro scale: linear interpolation in supply between two libraries, pair choice, errors.

References here are closed-form: the libraries are written by the test with table values that
are known functions of supply, load and slew, so the interpolated value is computed exactly.
"""
from __future__ import annotations

import pytest

from nadro.errors import NadroError
from nadro.gates import Comparison, require_pass, run_gate
from nadro.liberty.parser import parse_text
from nadro.liberty.tables import Table
from nadro.limits import SCALE_ABS_NS, SCALE_REL
from nadro.scale import compare_tables, lerp, pair_for, scale_libraries

I1 = [0.01, 0.05, 0.2]
I2 = [0.001, 0.01, 0.1]


def delay(v, s, c, kind):
    # A made-up delay model whose four table corners all differ and which depends on supply.
    base = {"cell_rise": 0.02, "cell_fall": 0.015, "rise_transition": 0.01, "fall_transition": 0.012}[kind]
    return base + 0.3 * s + 2.0 * c * (1.8 / v) ** 2 + 0.001 * s * c * 1000


def library(v: float, tag: str) -> str:
    def table(kind):
        rows = ", \\\n".join('"' + ", ".join(f"{delay(v, s, c, kind):.10f}" for c in I2) + '"' for s in I1)
        return (f'{kind} ("del_1_3_3") {{ index_1("{", ".join(map(str, I1))}"); '
                f'index_2("{", ".join(map(str, I2))}"); values({rows}); }}')
    tables = "\n".join(table(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    cap = 0.0080 + 0.0005 * (v - 1.62)
    return f"""library ("sky130_fd_sc_hd__tt_025C_{tag}") {{
  nom_voltage : {v:.10f};
  default_operating_conditions : "tt_025C_{tag}";
  operating_conditions ("tt_025C_{tag}") {{ voltage : {v:.10f}; temperature : 25.0; }}
  voltage_map("VPWR", {v:.10f});
  voltage_map("VGND", 0.0000000000);
  cell ("sky130_fd_sc_hd__nand3_4") {{
    pin ("A") {{ direction : "input"; capacitance : {cap:.10f}; rise_capacitance : {cap + 0.0002:.10f}; fall_capacitance : {cap - 0.0002:.10f}; }}
    pin ("Y") {{ direction : "output";
      timing () {{ related_pin : "A"; timing_sense : "negative_unate"; timing_type : "combinational";
        {tables}
      }}
    }}
  }}
}}
"""


@pytest.fixture
def libs():
    return parse_text(library(1.80, "1v80"), "a.lib"), parse_text(library(1.76, "1v76"), "b.lib")


def test_lerp_both_orders():
    assert lerp(1.80, 10.0, 1.76, 12.0, 1.78) == pytest.approx(11.0)
    assert lerp(1.76, 12.0, 1.80, 10.0, 1.78) == pytest.approx(11.0)
    assert lerp(1.80, 10.0, 1.76, 12.0, 1.77) == pytest.approx(11.5)
    with pytest.raises(NadroError):
        lerp(1.8, 1.0, 1.8, 2.0, 1.8)


def test_scaled_tables_are_the_linear_interpolation(libs):
    a, b = libs
    out = scale_libraries(a, b, 1.77)
    assert out.name == "sky130_fd_sc_hd__tt_025C_1v77"
    assert float(out.attr("nom_voltage")) == 1.77
    timing = out.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y").group("timing")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = Table.from_group(timing.group(kind))
        for i, s in enumerate(I1):
            for j, c in enumerate(I2):
                exact = delay(1.80, s, c, kind) + 0.75 * (delay(1.76, s, c, kind) - delay(1.80, s, c, kind))
                assert t.values[i, j] == pytest.approx(exact, abs=2e-10)
    pin = out.cell("sky130_fd_sc_hd__nand3_4").group("pin", "A")
    assert float(pin.attr("capacitance")) == pytest.approx(0.0080 + 0.0005 * 0.15, abs=1e-10)
    assert float(pin.attr("rise_capacitance")) > float(pin.attr("fall_capacitance"))


def test_scale_same_result_whichever_library_comes_first(libs):
    a, b = libs
    one = scale_libraries(a, b, 1.77).cell("sky130_fd_sc_hd__nand3_4")
    two = scale_libraries(b, a, 1.77).cell("sky130_fd_sc_hd__nand3_4")
    assert one == two


def test_scale_refuses_to_extrapolate(libs):
    a, b = libs
    with pytest.raises(NadroError, match="does not extrapolate"):
        scale_libraries(a, b, 1.81)
    with pytest.raises(NadroError, match="does not extrapolate"):
        scale_libraries(a, b, 1.75)


def test_scale_missing_cell_is_named(libs):
    a, _ = libs
    b = parse_text(library(1.76, "1v76").replace("nand3_4", "nand3_2"), "b.lib")
    with pytest.raises(NadroError, match="sky130_fd_sc_hd__nand3_4"):
        scale_libraries(a, b, 1.78)


def test_pair_for_unseen_supplies():
    steps = [1.80, 1.76, 1.72, 1.68, 1.64, 1.62]
    assert pair_for(1.78, steps) == (1.80, 1.76)
    assert pair_for(1.74, steps) == (1.76, 1.72)
    assert pair_for(1.63, steps) == (1.64, 1.62)
    assert pair_for(1.63, list(reversed(steps))) == (1.64, 1.62)
    with pytest.raises(NadroError):
        pair_for(1.61, steps)


def _comparisons(delta_rel=0.0, delta_abs=0.0, ref=0.100, n=5, bad=None):
    out = []
    for k in range(n):
        nadro = ref * (1 + delta_rel) + delta_abs if k == bad else ref
        out.append(Comparison(f"item{k}", nadro, ref))
    return out


@pytest.mark.parametrize("factor,ok", [(1.0501, False), (1.0499, True), (0.9499, False), (0.9501, True)])
def test_scale_gate_relative_term_each_side(factor, ok):
    # ref 100 ps: 5 % = 5 ps exceeds the 2 ps absolute term, so the relative term decides.
    res = run_gate("scale", [Comparison("x", 0.100 * factor, 0.100)], SCALE_REL, SCALE_ABS_NS)
    assert res.ok is ok


@pytest.mark.parametrize("delta,ok", [(0.002001, False), (0.001999, True), (-0.002001, False), (-0.001999, True)])
def test_scale_gate_absolute_term_each_side(delta, ok):
    # ref 10 ps: 5 % is 0.5 ps, so the 2 ps absolute term decides.
    res = run_gate("scale", [Comparison("x", 0.010 + delta, 0.010)], SCALE_REL, SCALE_ABS_NS)
    assert res.ok is ok


@pytest.mark.parametrize("bad", [0, 4])
@pytest.mark.parametrize("factor", [1.06, 0.94])
def test_scale_gate_one_item_fails_among_many(bad, factor):
    comps = _comparisons(delta_rel=factor - 1, bad=bad)
    res = run_gate("scale", comps, SCALE_REL, SCALE_ABS_NS)
    assert not res.ok and [c.item for c, _ in res.failures] == [f"item{bad}"]
    with pytest.raises(NadroError, match=f"item{bad}"):
        require_pass(res)


@pytest.mark.parametrize("bad", [0, 4])
@pytest.mark.parametrize("delta", [0.0021, -0.0021])
def test_scale_gate_one_item_fails_among_many_absolute_term(bad, delta):
    # ref 10 ps: the 2 ps absolute term decides; one item 2.1 ps off, the rest exact.
    comps = _comparisons(delta_abs=delta, ref=0.010, bad=bad)
    res = run_gate("scale", comps, SCALE_REL, SCALE_ABS_NS)
    assert not res.ok and [c.item for c, _ in res.failures] == [f"item{bad}"]


def test_scale_gate_with_nothing_judged_fails():
    with pytest.raises(NadroError, match="nothing was judged"):
        require_pass(run_gate("scale", [], SCALE_REL, SCALE_ABS_NS))


def test_gate_worst_is_the_greatest_excess_in_both_orders():
    a = Comparison("small", 0.101, 0.100)
    b = Comparison("large", 0.120, 0.100)
    for order in ([a, b], [b, a]):
        res = run_gate("g", order, SCALE_REL, SCALE_ABS_NS)
        assert res.worst()[0].item == "large"


def test_compare_tables_names_each_entry(libs):
    a, b = libs
    comps = compare_tables(scale_libraries(a, b, 1.78), b)
    assert len(comps) == 4 * 9
    assert any("cell_fall[2, 1]" in c.item and "@1.76V" in c.item for c in comps)
