"""The specification's normative values against what the code and the kits use.

Section 3: header values of each kit and corner (read from the kits' own Liberty headers, which
is where nadro reads them); section 5: the supply steps; section 9: the limits in nadro.limits;
section 6's constants and section 12's performance limits in nadro.limits (read from the text by
nadro.specdoc), and violation_delay_degrade_pct against the kits' own Liberty.
Section 11 (SDC, corner/RC pair) is compared in tests/test_flow_chain5.py.
"""
from __future__ import annotations

import re

import pytest

from nadro import limits, supply
from nadro.liberty.header import read_header
from nadro.errors import NadroError
from nadro.kits import CORNERS, get_kit
from nadro.specdoc import measurement_constants, performance_limits, spec_path, tables

from conftest import require_env


def _section3_rows():
    for t in tables(section=3):
        if t and "nom_voltage" in t[0]:
            return t
    raise AssertionError("section 3 has no header-values table")


def test_section3_header_values_match_the_kits():
    require_env("PDK_ROOT")
    rows = _section3_rows()
    assert len(rows) == 6
    for row in rows:
        kit, corner = get_kit(row["kit"]), row["corner"]
        assert corner in CORNERS
        h = read_header(kit, corner)
        assert h.nom_voltage == float(row["nom_voltage"])
        assert h.nom_temperature == float(row["nom_temperature"])
        inp, out = row["input/output threshold pct"].split("/")
        assert (h.input_threshold_pct_rise, h.input_threshold_pct_fall) == (float(inp), float(inp))
        assert (h.output_threshold_pct_rise, h.output_threshold_pct_fall) == (float(out), float(out))
        lo, hi = row["slew lower/upper pct"].split("/")
        assert (h.slew_lower_threshold_pct_rise, h.slew_lower_threshold_pct_fall) == (float(lo), float(lo))
        assert (h.slew_upper_threshold_pct_rise, h.slew_upper_threshold_pct_fall) == (float(hi), float(hi))
        assert h.slew_derate_from_library == float(row["slew_derate_from_library"])
        assert h.time_unit == row["time_unit"]
        assert h.capacitive_load_unit == row["capacitive_load_unit"]


def test_section5_steps_and_unseen_supplies():
    lines = spec_path().read_text().splitlines()
    text = "\n".join(s for s in lines if s.startswith(("- Steps", "- Unseen")))
    steps = [float(x) for x in re.search(r"For tt: ([0-9., ]+) V", text).group(1).split(",")]
    unseen = [float(x) for x in re.findall(r"For tt: ([0-9., ]+) V", text)[1].split(",")]
    assert supply.steps(1.80, supply.parse_step("40mV")) == steps
    assert supply.unseen(1.80, supply.parse_step("40mV")) == unseen


def _limit(check: str) -> str:
    for t in tables(section=9):
        for row in t:
            if row.get("check") == check:
                return row["limit"]
    raise AssertionError(f"section 9 has no row {check!r}")


def _pct(text: str) -> float:
    return float(re.search(r"([0-9.]+)\s*%", text).group(1)) / 100.0


def test_section9_limits_match_the_code():
    cap = _limit("capacitance")
    assert _pct(cap) == limits.CAP_REL
    assert float(re.search(r"or ([0-9.]+) fF", cap).group(1)) * 1e-3 == pytest.approx(limits.CAP_ABS_PF)
    scaled = _limit("scaled delay")
    assert _pct(scaled) == limits.SCALE_REL
    assert float(re.search(r"or ([0-9.]+) ps", scaled).group(1)) * 1e-3 == pytest.approx(limits.SCALE_ABS_NS)
    assert _pct(_limit("drooped path")) == limits.PATH_REL
    assert _pct(_limit("kit agreement")) == limits.KIT_MEDIAN_REL
    assert "median" in _limit("kit agreement")
    group = _limit("kit agreement per timing group")
    assert _pct(group) == limits.KIT_MEDIAN_REL and "median" in group
    # the one kind of group left out alone, its cell kept (nadro.char.agreement.GroupVerdict)
    assert "unless the group is three_state_disable" in group
    from nadro.char.arcs import DISABLE_TYPES
    assert DISABLE_TYPES[0] == "three_state_disable"
    per_kit = _limit("kit agreement per kit")
    assert _pct(per_kit) == limits.KIT_MEDIAN_REL and "nothing was judged" in per_kit


def test_a_missing_section_fails():
    with pytest.raises(NadroError):
        tables(section=99)


# --- sections 6 and 12: the constants and performance limits in nadro.limits ------------------

def test_section12_limits_match_the_code():
    # Read from the specification's text (section 12's table) by nadro.specdoc.
    got = performance_limits()
    assert got == {
        "PARSE_WALL_RATIO": limits.PARSE_WALL_RATIO, "PARSE_PEAK_GIB": limits.PARSE_PEAK_GIB,
        "CHAR_OVERHEAD": limits.CHAR_OVERHEAD, "PARALLEL_EFFICIENCY": limits.PARALLEL_EFFICIENCY,
        "WHOLE_LIST_MINUTES": limits.WHOLE_LIST_MINUTES, "WHOLE_LIST_CORES": limits.WHOLE_LIST_CORES,
        "TRANSIENTS_PER_ENTRY": limits.TRANSIENTS_PER_ENTRY}
    # and the numbers themselves, as the specification writes them today (2x, 1 GiB, 1.1x,
    # 90 %, 10 minutes on 8 cores, 1.5 per entry): a reading that returned the code's own
    # constants would pass the comparison above but not this one on a changed text (below).
    assert got == {"PARSE_WALL_RATIO": 2.0, "PARSE_PEAK_GIB": 1.0, "CHAR_OVERHEAD": 1.1,
                   "PARALLEL_EFFICIENCY": 0.90, "WHOLE_LIST_MINUTES": 10.0,
                   "WHOLE_LIST_CORES": 8, "TRANSIENTS_PER_ENTRY": 1.5}


def test_section6_constants_match_the_code():
    got = measurement_constants()
    assert got["TIMESTEP_DELAY_NS"] == pytest.approx(limits.TIMESTEP_DELAY_NS, rel=1e-12)
    assert got["BISECTION_NS"] == pytest.approx(limits.BISECTION_NS, rel=1e-12)
    assert got["VIOLATION_DELAY_DEGRADE_PCT"] == limits.VIOLATION_DELAY_DEGRADE_PCT
    assert got["DISABLE_MOVE_PCT"] == limits.DISABLE_MOVE_PCT
    assert (got["TIMESTEP_DELAY_NS"], got["BISECTION_NS"]) == pytest.approx((0.1e-3, 1e-3), rel=1e-12)
    assert (got["VIOLATION_DELAY_DEGRADE_PCT"], got["DISABLE_MOVE_PCT"]) == (10.0, 10.0)
    assert set(got) == {"TIMESTEP_DELAY_NS", "BISECTION_NS", "VIOLATION_DELAY_DEGRADE_PCT",
                        "DISABLE_MOVE_PCT"}


def test_independent_decks_keep_their_own_copy_of_section6():
    # tests/independent_decks.py imports nothing of nadro (a reference that read nadro's
    # constants would share their mistakes), so it types section 6's disable move itself; here
    # that copy is held to the specification's text and to nadro.limits.  Its timing tolerance
    # (TIMING_ABS_NS, 0.25 ps) is the independent checks' own, not a limit of section 9: it is
    # held to twice section 6's delay timestep plus the crossing's interpolation (its comment).
    import independent_decks as ind
    got = measurement_constants()
    assert ind.DISABLE_MOVE * 100 == pytest.approx(got["DISABLE_MOVE_PCT"], rel=1e-12)
    assert ind.DISABLE_MOVE * 100 == pytest.approx(limits.DISABLE_MOVE_PCT, rel=1e-12)
    assert 2 * got["TIMESTEP_DELAY_NS"] <= ind.TIMING_ABS_NS <= 3 * got["TIMESTEP_DELAY_NS"]


def _changed_spec(tmp_path, old: str, new: str):
    text = spec_path().read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "spec.md"
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old, new, key, value", [
    ("wall time at most 2× OpenSTA", "wall time at most 3× OpenSTA", "PARSE_WALL_RATIO", 3.0),
    ("peak memory at most 1 GiB", "peak memory at most 512 MiB", "PARSE_PEAK_GIB", 0.5),
    ("at most 1.1× the ngspice", "at most 1.25× the ngspice", "CHAR_OVERHEAD", 1.25),
    ("at least 90 %", "at least 85 %", "PARALLEL_EFFICIENCY", 0.85),
    ("at most 10 minutes on 8 cores", "at most 12 minutes on 16 cores", "WHOLE_LIST_MINUTES", 12.0),
    ("at most 1.5 on average", "at most 1.2 on average", "TRANSIENTS_PER_ENTRY", 1.2),
])
def test_section12_is_read_from_the_text(tmp_path, old, new, key, value):
    # A changed specification gives a changed reading (so the comparison above is not vacuous).
    got = performance_limits(_changed_spec(tmp_path, old, new))
    assert got[key] == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("old, new, key, value", [
    ("by more than 0.1 ps", "by more than 0.05 ps", "TIMESTEP_DELAY_NS", 0.05e-3),
    ("bisection to within 1 ps", "bisection to within 2 ps", "BISECTION_NS", 2e-3),
    ("violation_delay_degrade_pct (10 in both kits)", "violation_delay_degrade_pct (20 in both kits)",
     "VIOLATION_DELAY_DEGRADE_PCT", 20.0),
    ("has moved 10 % of the supply from its driven level",
     "has moved 20 % of the supply from its driven level", "DISABLE_MOVE_PCT", 20.0),
])
def test_section6_is_read_from_the_text(tmp_path, old, new, key, value):
    assert measurement_constants(_changed_spec(tmp_path, old, new))[key] == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("old, new, what", [
    ("peak memory at most 1 GiB", "peak memory small", "peak memory"),
    ("at least 90 %", "at least ninety percent", "at least"),
    ("| transients per delay-table entry |", "| transients per run |", "transients per delay-table entry"),
    ("at most 1.5 on average", "at most one and a half", "on average"),
])
def test_an_unreadable_section12_limit_fails(tmp_path, old, new, what):
    with pytest.raises(NadroError, match="section 12") as e:
        performance_limits(_changed_spec(tmp_path, old, new))
    assert what in str(e.value)


@pytest.mark.parametrize("old, new", [
    ("by more than 0.1 ps", "by more than a little"),
    ("bisection to within 1 ps", "bisection"),
    ("violation_delay_degrade_pct (10 in both kits)", "violation_delay_degrade_pct"),
    ("has moved 10 % of the supply from its driven level", "has moved from its driven level"),
])
def test_an_unreadable_section6_constant_fails(tmp_path, old, new):
    with pytest.raises(NadroError, match="section 6"):
        measurement_constants(_changed_spec(tmp_path, old, new))


@pytest.mark.parametrize("kit", ["hd", "hdll"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_violation_delay_degrade_pct_in_the_kits_liberty(kit, corner):
    # Section 6: "the timing group's own violation_delay_degrade_pct (10 in both kits)".  Every
    # occurrence in the kit's shipped Liberty (parsed whole by nadro's parser) is in a timing
    # group and carries the value of nadro.limits (read from the specification above).
    require_env("PDK_ROOT")
    from nadro.liberty.parser import parse_file
    lib = parse_file(get_kit(kit).liberty(corner))
    carriers = []
    for g in lib.walk():
        for a in g.attributes():
            if a.name == "violation_delay_degrade_pct":
                carriers.append((g.type, g.attr("timing_type"), a.value.number()))
    assert carriers, f"{kit} {corner}: no timing group carries violation_delay_degrade_pct"
    assert {t for t, _, _ in carriers} == {"timing"}
    assert {v for _, _, v in carriers} == {limits.VIOLATION_DELAY_DEGRADE_PCT}
    # the constraint and pulse-width groups of section 6 are among the carriers
    types = {tt for _, tt, _ in carriers}
    assert {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
            "min_pulse_width"} <= types, types
