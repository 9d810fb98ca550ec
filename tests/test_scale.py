"""nadro scale: linear interpolation in supply between two libraries, pair choice, errors, and
the scaled-delay gate of the specification, section 9 (5 % or 2 ps), on planted libraries.

References here are closed-form: the libraries are written by the test with table values and
pin capacitances that are known functions of supply, load and slew (not linear in supply, every
table corner different), so the interpolated value is computed exactly in the test; the gate
cases move one entry of a reference written from that closed form.
"""
from __future__ import annotations

import re

import pytest

from nadro.errors import NadroError
from nadro.gates import Comparison, require_pass, run_gate
from nadro.liberty.parser import parse_text
from nadro.liberty.tables import Table
from nadro.limits import SCALE_ABS_NS, SCALE_REL
from nadro.scale import compare_tables, lerp, pair_for, scale_libraries

from conftest import TT_STEPS

I1 = [0.01, 0.05, 0.2]
I2 = [0.001, 0.01, 0.1]


def delay(v, s, c, kind):
    # A made-up delay model whose four table corners all differ and which depends on supply.
    base = {"cell_rise": 0.02, "cell_fall": 0.015, "rise_transition": 0.01, "fall_transition": 0.012}[kind]
    return base + 0.3 * s + 2.0 * c * (1.8 / v) ** 2 + 0.001 * s * c * 1000


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def cap(v: float, attr: str) -> float:
    """A made-up pin capacitance (pF), quadratic in supply, different for each attribute."""
    base = {"capacitance": 0.0080, "rise_capacitance": 0.0082, "fall_capacitance": 0.0078}[attr]
    return base + 0.0005 * (v - 1.62) + 0.002 * (v - 1.62) ** 2


def line(f, v1: float, v2: float, v: float) -> float:
    """Closed form: the straight line through (v1, f(v1)) and (v2, f(v2)), at v."""
    return f(v1) + (v - v1) / (v2 - v1) * (f(v2) - f(v1))


def library(v: float, tag: str, value=None) -> str:
    """A one-cell library at supply ``v``; table entries are ``value(kind, i, j)`` (default: the
    delay model at ``v``), written with 10 decimals."""
    value = value or (lambda kind, i, j: delay(v, I1[i], I2[j], kind))

    def table(kind):
        rows = ", \\\n".join('"' + ", ".join(f"{value(kind, i, j):.10f}" for j in range(len(I2))) + '"'
                              for i in range(len(I1)))
        return (f'{kind} ("del_1_3_3") {{ index_1("{", ".join(map(str, I1))}"); '
                f'index_2("{", ".join(map(str, I2))}"); values({rows}); }}')
    tables = "\n".join(table(k) for k in KINDS)
    caps = "; ".join(f"{a} : {cap(v, a):.10f}" for a in ("capacitance", "rise_capacitance", "fall_capacitance"))
    return f"""library ("sky130_fd_sc_hd__tt_025C_{tag}") {{
  nom_voltage : {v:.10f};
  default_operating_conditions : "tt_025C_{tag}";
  operating_conditions ("tt_025C_{tag}") {{ voltage : {v:.10f}; temperature : 25.0; }}
  voltage_map("VPWR", {v:.10f});
  voltage_map("VGND", 0.0000000000);
  cell ("sky130_fd_sc_hd__nand3_4") {{
    pin ("A") {{ direction : "input"; {caps}; }}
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
    # Reference: the closed-form line through the delay model (and the capacitance model) at
    # 1.80 and 1.76 V, at 1.77 V (three quarters of the way); tables written with 10 decimals.
    a, b = libs
    out = scale_libraries(a, b, 1.77)
    assert out.name == "sky130_fd_sc_hd__tt_025C_1v77"
    assert float(out.attr("nom_voltage")) == 1.77
    timing = out.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y").group("timing")
    for kind in KINDS:
        t = Table.from_group(timing.group(kind))
        for i, s in enumerate(I1):
            for j, c in enumerate(I2):
                exact = delay(1.80, s, c, kind) + 0.75 * (delay(1.76, s, c, kind) - delay(1.80, s, c, kind))
                assert t.values[i, j] == pytest.approx(exact, abs=2e-10), (
                    f"{kind}[{i}, {j}] at 1.77 V: {float(t.values[i, j])!r} is not the linear "
                    f"interpolation {exact!r} between 1.80 V and 1.76 V")
    pin = out.cell("sky130_fd_sc_hd__nand3_4").group("pin", "A")
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        exact = line(lambda v: cap(v, attr), 1.80, 1.76, 1.77)
        assert float(pin.attr(attr)) == pytest.approx(exact, abs=2e-10), (
            f"{attr} at 1.77 V: {pin.attr(attr)} is not the linear interpolation {exact!r}")


def test_scale_same_result_whichever_library_comes_first(libs):
    a, b = libs
    one = scale_libraries(a, b, 1.77).cell("sky130_fd_sc_hd__nand3_4")
    two = scale_libraries(b, a, 1.77).cell("sky130_fd_sc_hd__nand3_4")
    assert one == two


def _libs_at(v1: float, v2: float):
    from nadro.supply import tag
    return (parse_text(library(v1, tag(v1)), f"{tag(v1)}.lib"),
            parse_text(library(v2, tag(v2)), f"{tag(v2)}.lib"))


# (lower, higher) library supplies: the first pair of steps and the last, unequal one
PAIRS = [(1.76, 1.80), (1.62, 1.64)]


@pytest.mark.parametrize("lower,higher", PAIRS)
@pytest.mark.parametrize("order", ["higher first", "lower first"])
@pytest.mark.parametrize("where", ["above the higher", "below the lower"])
def test_scale_refuses_to_extrapolate(lower, higher, order, where):
    # 0.1 mV past either library's supply (the resolution of nadro.supply.vround) is refused,
    # whichever library is given first.
    lo_lib, hi_lib = _libs_at(lower, higher)
    first, second = (hi_lib, lo_lib) if order == "higher first" else (lo_lib, hi_lib)
    v = round(higher + 0.0001, 4) if where == "above the higher" else round(lower - 0.0001, 4)
    with pytest.raises(NadroError, match=rf"--vdd {v} V is outside the two libraries' supplies "
                                         rf"\({lower} \.\. {higher} V\).*does not extrapolate"):
        scale_libraries(first, second, v)


@pytest.mark.parametrize("lower,higher", PAIRS)
@pytest.mark.parametrize("order", ["higher first", "lower first"])
def test_scale_accepts_every_supply_between_in_both_orders(lower, higher, order):
    # Both ends and a point off the midpoint are accepted whichever library comes first (a
    # min/max swap, or taking the first library as the higher, refuses one of them); the result
    # is at the asked supply.  Reference: the closed-form line through the delay model.
    lo_lib, hi_lib = _libs_at(lower, higher)
    first, second = (hi_lib, lo_lib) if order == "higher first" else (lo_lib, hi_lib)
    for v in (higher, lower, round(lower + 0.25 * (higher - lower), 4)):
        out = scale_libraries(first, second, v)
        assert float(out.attr("nom_voltage")) == pytest.approx(v, abs=1e-9)
        t = Table.from_group(out.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y")
                             .group("timing").group("cell_rise"))
        exact = line(lambda x: delay(x, I1[2], I2[2], "cell_rise"), higher, lower, v)
        assert t.values[2, 2] == pytest.approx(exact, abs=2e-10), (
            f"cell_rise[2, 2] at {v} V ({order}): {float(t.values[2, 2])!r} is not the linear "
            f"interpolation {exact!r} between {higher} V and {lower} V")


def test_scale_missing_cell_is_named(libs):
    a, _ = libs
    b = parse_text(library(1.76, "1v76").replace("nand3_4", "nand3_2"), "b.lib")
    with pytest.raises(NadroError, match="sky130_fd_sc_hd__nand3_4"):
        scale_libraries(a, b, 1.78)


def test_pair_for_unseen_supplies():
    steps = TT_STEPS                # section 5's tt steps (conftest)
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


def test_model_tables_have_every_corner_different():
    # The planted tables of every kind and supply used here: no two entries equal, within a table
    # or across the four kinds, and no entry linear in supply (the line through two steps misses
    # the model at a third supply).
    for v in (1.80, 1.76, 1.64, 1.625, 1.62):
        vals = [delay(v, s, c, k) for k in KINDS for s in I1 for c in I2]
        assert len({round(x, 10) for x in vals}) == len(vals) == 4 * 9
    for k in KINDS:
        for s in I1:
            for c in I2:
                f = lambda x: delay(x, s, c, k)  # noqa: E731
                assert abs(line(f, 1.64, 1.62, 1.625) - f(1.625)) > 1e-9
    assert abs(line(lambda x: cap(x, "capacitance"), 1.64, 1.62, 1.625) - cap(1.625, "capacitance")) > 1e-10


@pytest.mark.parametrize("order", ["1.64 first", "1.62 first"])
def test_scale_off_the_grid_in_the_last_interval(order):
    # 1.625 V: in the last, 20 mV interval (1.64 .. 1.62 V), off both the steps and the unseen
    # midpoint 1.63 V (t = 0.75 from 1.64 V).  Reference: the closed-form line through the delay
    # and capacitance models at 1.64 and 1.62 V, entry by entry, in both library orders.
    l164, l162 = _libs_at(1.64, 1.62)
    first, second = (l164, l162) if order == "1.64 first" else (l162, l164)
    out = scale_libraries(first, second, 1.625)
    assert out.name == "sky130_fd_sc_hd__tt_025C_1v625"
    assert float(out.attr("nom_voltage")) == pytest.approx(1.625, abs=1e-12)
    cell = out.cell("sky130_fd_sc_hd__nand3_4")
    timing = cell.group("pin", "Y").group("timing")
    for kind in KINDS:
        t = Table.from_group(timing.group(kind))
        for i, s in enumerate(I1):
            for j, c in enumerate(I2):
                exact = line(lambda x: delay(x, s, c, kind), 1.64, 1.62, 1.625)
                assert t.values[i, j] == pytest.approx(exact, abs=2e-10), (
                    f"{kind}[{i}, {j}] at 1.625 V: {float(t.values[i, j])!r} is not the linear "
                    f"interpolation {exact!r} between 1.64 V and 1.62 V")
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        exact = line(lambda x: cap(x, attr), 1.64, 1.62, 1.625)
        assert float(cell.group("pin", "A").attr(attr)) == pytest.approx(exact, abs=2e-10)


# --- the scaled-delay gate at 1.63 V, the last and unequal interval ----------------------------
def _reference_163(moved=None):
    """The reference library at 1.63 V: every entry the closed-form line through the delay model
    at 1.64 and 1.62 V (what a right scale gives), except ``moved = (kind, i, j, value)``."""
    def value(kind, i, j):
        if moved and (kind, i, j) == moved[:3]:
            return moved[3]
        return line(lambda x: delay(x, I1[i], I2[j], kind), 1.64, 1.62, 1.63)
    return parse_text(library(1.63, "1v63", value), "ref_1v63.lib")


# Relative term: entries over 40 ps (5 % of them exceeds 2 ps); absolute term: entries under 40 ps.
GATE_163 = [("relative", "cell_rise", 2, 2), ("relative", "cell_fall", 2, 1),
            ("absolute", "rise_transition", 0, 0), ("absolute", "fall_transition", 1, 0)]


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("side", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("term,kind,i,j", GATE_163)
def test_scaled_delay_gate_at_1v63_one_entry(term, kind, i, j, side, past):
    # nadro scale of the 1.64 and 1.62 V libraries at 1.63 V against a reference whose one entry
    # is set so that the scaled value is off by just past (5.01 %, 2.001 ps: fails) or just inside
    # (4.99 %, 1.999 ps: passes) the limit; the other 35 entries are the closed-form line.
    l164, l162 = _libs_at(1.64, 1.62)
    interp = line(lambda x: delay(x, I1[i], I2[j], kind), 1.64, 1.62, 1.63)
    if term == "relative":
        ref = interp / (1 + side * (0.0501 if past else 0.0499))
        assert SCALE_REL * ref > SCALE_ABS_NS
    else:
        ref = interp - side * (0.002001 if past else 0.001999)
        assert SCALE_REL * ref < SCALE_ABS_NS
    comps = compare_tables(scale_libraries(l164, l162, 1.63), _reference_163((kind, i, j, ref)))
    assert len(comps) == 4 * 9
    res = run_gate("scaled delay", comps, SCALE_REL, SCALE_ABS_NS)
    item = f"sky130_fd_sc_hd__nand3_4 A->Y {kind}[{i}, {j}] @1.63V"
    if not past:
        assert res.ok, [c.item for c, _ in res.failures]
        return
    assert [c.item for c, _ in res.failures] == [item]
    [(c, v)] = res.failures
    assert c.nadro == pytest.approx(interp, abs=2e-10)
    if term == "relative":
        assert v.error == pytest.approx(side * 0.0501, abs=1e-8)
    else:
        assert v.abs_error == pytest.approx(side * 0.002001, abs=2e-10)
    with pytest.raises(NadroError, match=rf"1 of 36 miss the limit: {re.escape(item)}: ") as e:
        require_pass(res)
    assert str(e.value).count("@1.63V") == 1


def test_scaled_delay_gate_at_1v63_passes_as_built():
    # The reference is the closed-form line itself: every entry within rounding (10 decimals).
    l164, l162 = _libs_at(1.64, 1.62)
    res = run_gate("scaled delay", compare_tables(scale_libraries(l162, l164, 1.63), _reference_163()),
                   SCALE_REL, SCALE_ABS_NS)
    assert res.ok and len(res.judged) == 36
    assert max(abs(c.nadro - c.reference) for c, _ in res.judged) < 2e-10


def _subset_library(v: float, tag: str, rows: list[int], cols: list[int],
                    index_1=None) -> object:
    """The model library at ``v`` cut to positions ``rows`` of index_1 and ``cols`` of index_2
    (what nadro char --table-indices writes); ``index_1`` overrides the written index_1."""
    text = library(v, tag)
    lib = parse_text(text, f"{tag}.lib")
    from nadro.liberty.tables import TIMING_TABLES
    import numpy as np
    timing = next(lib.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y").groups("timing"))
    for n, g in enumerate(list(timing.items)):
        if getattr(g, "type", None) in TIMING_TABLES:
            t = Table.from_group(g)
            cut = Table(t.kind, t.template,
                        np.array(index_1 if index_1 is not None else t.index_1[rows]),
                        t.index_2[cols], t.values[np.ix_(rows, cols)])
            timing.items[n] = cut.to_group()
    return lib


def test_compare_tables_on_a_proof_runs_subset_of_the_axes(libs):
    # A reference of positions (0, 2) x (1, 2) (a proof run with --table-indices 0,-1 on index_1
    # and 1,-1 on index_2): each of its entries is compared with the scaled entry at the same
    # index values, and named by the position in the whole table.  Reference: the delay model
    # at 1.76 V; the scaled library is the 1.80 V / 1.76 V pair at 1.76 V, so every pair is equal
    # and a wrong position shows as a different value (every corner of the model differs).
    a, b = libs
    ref = _subset_library(1.76, "1v76", [0, 2], [1, 2])
    comps = compare_tables(scale_libraries(a, b, 1.76), ref)
    assert len(comps) == 4 * 4
    for c in comps:
        assert c.nadro == pytest.approx(c.reference, abs=1e-9), (
            f"{c.item}: scaled {c.nadro!r} is not the reference's entry at the same index "
            f"values {c.reference!r}")
    items = sorted(c.item for c in comps if " cell_rise" in c.item)
    assert [re.search(r"\[(\d), (\d)\]", i).groups() for i in items] == [
        ("0", "1"), ("0", "2"), ("2", "1"), ("2", "2")]


def test_compare_tables_refuses_a_reference_off_the_axes(libs):
    a, b = libs
    ref = _subset_library(1.76, "1v76", [0, 2], [1, 2], index_1=[0.01, 0.3])
    with pytest.raises(NadroError, match=r"index_1 value 0.3 of the reference is not on the "
                                         r"scaled table's index_1"):
        compare_tables(scale_libraries(a, b, 1.76), ref)


# --- histograms per arc class and per kit (section 9) -------------------------------------------
def test_histograms_count_each_item_once_per_kit_and_class():
    # Six items of two kits and two classes with errors +1 %, +3 %, -30 %, +0.5 %, +7 %, -1 %:
    # each kit's histogram holds its three, each (class, kit) its own, each in its own bin.
    from nadro.gates import histograms
    items = [("hd", "combinational", 1.01), ("hd", "combinational", 1.03),
             ("hd", "three-state", 0.70), ("hdll", "combinational", 1.005),
             ("hdll", "three-state", 1.07), ("hdll", "three-state", 0.99)]
    res = run_gate("g", [Comparison(f"i{k}", x, 1.0, kit, cls)
                         for k, (kit, cls, x) in enumerate(items)], 0.05, 0.0)
    text = histograms(res)
    blocks = {b.splitlines()[0]: b for b in text.split("\n\n")}
    assert sorted(blocks) == sorted([
        "arc class combinational, kit hd: 2 entries", "arc class combinational, kit hdll: 1 entries",
        "arc class three-state, kit hd: 1 entries", "arc class three-state, kit hdll: 2 entries",
        "kit hd, every arc class, error (nadro - reference) / reference: 3 entries",
        "kit hdll, every arc class, error (nadro - reference) / reference: 3 entries"])

    def counts(block):
        return {m.group(1): int(m.group(2)) for m in
                re.finditer(r"\[\s*(\S+),\s*\S+\)\s+(\d+)", block) if int(m.group(2))}
    hd = blocks["kit hd, every arc class, error (nadro - reference) / reference: 3 entries"]
    assert counts(hd) == {"+0%": 1, "+2%": 1, "-50%": 1}
    assert counts(blocks["arc class three-state, kit hdll: 2 entries"]) == {"+5%": 1, "-2%": 1}


def test_histograms_refuse_an_item_without_kit_or_class():
    from nadro.gates import histograms
    res = run_gate("g", [Comparison("a", 1.0, 1.0, "hd", "combinational"),
                         Comparison("b", 1.0, 1.0)], 0.05)
    with pytest.raises(NadroError, match="gate g: b: no kit or arc class"):
        histograms(res)
    with pytest.raises(NadroError, match="nothing was judged"):
        histograms(run_gate("g", [], 0.05))
