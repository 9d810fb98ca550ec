"""The specification's normative values against what the code and the kits use.

Section 3: header values of each kit and corner (read from the kits' own Liberty headers, which
is where nadro reads them); section 5: the supply steps; section 9: the limits in nadro.limits.
Section 11 (SDC, corner/RC pair) is compared in tests/test_flow_chain5.py.
"""
from __future__ import annotations

import re

import pytest

from nadro import limits, supply
from nadro.liberty.header import read_header
from nadro.errors import NadroError
from nadro.kits import CORNERS, get_kit
from nadro.specdoc import spec_path, tables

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


def test_a_missing_section_fails():
    with pytest.raises(NadroError):
        tables(section=99)
