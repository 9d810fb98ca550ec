"""The drooped-path gate of the specification, section 9: |(sta - spice) / spice| <= 10 % per path."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from nadro.errors import NadroError
from nadro.sta.correlate import DROOPED_PATH_LIMIT, gate_passes, judge_paths, path_error

# the specification beside the repository (docs/ARCHITECTURE.md: ../shared/spec/)
SPEC = Path(__file__).resolve().parents[2] / "shared" / "spec" / "nadro-specification.md"


def test_limit_is_the_specification_value():
    # the row "drooped path" of the limits table, section 9
    rows = [l for l in SPEC.read_text().splitlines() if l.startswith("| drooped path")]
    assert len(rows) == 1
    m = re.search(r"\|\s*(\d+(?:\.\d+)?)\s*%\s*\|\s*$", rows[0])
    assert m is not None
    assert DROOPED_PATH_LIMIT == pytest.approx(float(m.group(1)) / 100.0)


def test_error_sign_and_scale():
    assert path_error(1.1, 1.0) == pytest.approx(0.1)
    assert path_error(0.9, 1.0) == pytest.approx(-0.1)


@pytest.mark.parametrize("ratio, passed", [
    (1.1001, False), (0.8999, False),      # +10.01 %, -10.01 %
    (1.0999, True), (0.9001, True),        # +9.99 %, -9.99 %
    (1.0, True),
])
def test_just_past_the_limit_on_each_side(ratio, passed):
    spice = 0.4000e-9
    [j] = judge_paths([("p", spice * ratio, spice)])
    assert j.passed is passed
    assert j.error == pytest.approx(ratio - 1.0, abs=1e-12)
    assert gate_passes([j]) is passed


def test_one_path_of_five_fails():
    rows = [("p1", 0.210e-9, 0.200e-9), ("p2", 0.290e-9, 0.300e-9), ("p3", 0.4402e-9, 0.400e-9),
            ("p4", 0.505e-9, 0.500e-9), ("p5", 0.640e-9, 0.600e-9)]
    js = judge_paths(rows)
    assert [j.passed for j in js] == [True, True, False, True, True]
    assert js[2].error == pytest.approx(0.1005)
    assert gate_passes(js) is False
    assert gate_passes(js[:2] + js[3:]) is True


@pytest.mark.parametrize("sta, spice", [(1e-10, 0.0), (1e-10, -1e-10), (float("nan"), 1e-10),
                                        (1e-10, float("inf"))])
def test_undecidable_is_an_error(sta, spice):
    with pytest.raises(NadroError):
        judge_paths([("p", sta, spice)])


def test_no_paths_is_not_a_pass():
    with pytest.raises(NadroError, match="no paths"):
        judge_paths([])
    assert gate_passes([]) is False
