"""The drooped-path gate of the specification, section 9: |(sta - spice) / spice| <= 10 % per path.

References: the limit is read from the specification's section 9 table (through nadro.specdoc,
as the other tests find it); the judged delays are planted here, so each error is the closed
form (sta - spice) / spice of the planted ratio.
"""
from __future__ import annotations

import re

import pytest

from nadro.errors import NadroError
from nadro.specdoc import spec_path, tables
from nadro.sta.correlate import (DROOPED_PATH_LIMIT, gate_passes, judge_paths, path_error,
                                 require_paths_pass)


def test_limit_is_the_specification_value():
    # the row "drooped path" of the limits table, section 9 (nadro.specdoc.spec_path())
    rows = [r for t in tables(section=9) for r in t if r.get("check") == "drooped path"]
    assert len(rows) == 1, f"{spec_path()}: section 9 has {len(rows)} rows 'drooped path'"
    m = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*%\s*", rows[0]["limit"])
    assert m is not None, f"{spec_path()}: section 9, drooped path: limit {rows[0]['limit']!r}"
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


# Five paths of different SPICE delays; the four that pass sit just inside the limit on both
# sides (+9.99 %, -9.99 %) and well inside (+4 %, -2.5 %), the one that fails just past it.
INSIDE = [1.0999, 0.9001, 1.04, 0.975]
SPICE = [0.200e-9, 0.300e-9, 0.400e-9, 0.500e-9, 0.600e-9]


@pytest.mark.parametrize("bad", [0, 2, 4], ids=["first", "middle", "last"])
@pytest.mark.parametrize("ratio", [0.8999, 1.1001], ids=["-10.01%", "+10.01%"])
def test_one_path_of_five_fails_just_past_each_side(ratio, bad):
    ratios = INSIDE[:bad] + [ratio] + INSIDE[bad:]
    rows = [(f"path {k}", spice * r, spice) for k, (spice, r) in enumerate(zip(SPICE, ratios))]
    js = judge_paths(rows)
    assert [j.path for j in js if not j.passed] == [f"path {bad}"]
    assert js[bad].error == pytest.approx(ratio - 1.0, abs=1e-12)
    assert all(abs(j.error) <= DROOPED_PATH_LIMIT for k, j in enumerate(js) if k != bad)
    assert gate_passes(js) is False
    assert gate_passes(js[:bad] + js[bad + 1:]) is True
    with pytest.raises(NadroError, match=rf"1 of 5 paths past 10 %: path {bad}: .*"
                                         + re.escape(f"error {(ratio - 1) * 100:+.2f} %") + "$") as e:
        require_paths_pass(js)
    assert str(e.value).count("path ") == 2      # "paths past" and the one path named
    require_paths_pass(js[:bad] + js[bad + 1:])


def test_every_failing_path_is_named():
    rows = [(f"path {k}", spice * r, spice)
            for k, (spice, r) in enumerate(zip(SPICE, [0.8999, 1.0, 1.1001, 1.05, 0.85]))]
    with pytest.raises(NadroError, match=r"3 of 5 paths past 10 %: path 0: .*; path 2: .*; path 4: "):
        require_paths_pass(judge_paths(rows))


@pytest.mark.parametrize("sta, spice", [(1e-10, 0.0), (1e-10, -1e-10), (float("nan"), 1e-10),
                                        (1e-10, float("inf"))])
def test_undecidable_is_an_error(sta, spice):
    with pytest.raises(NadroError):
        judge_paths([("p", sta, spice)])


def test_no_paths_is_not_a_pass():
    with pytest.raises(NadroError, match="no paths"):
        judge_paths([])
    assert gate_passes([]) is False
    with pytest.raises(NadroError, match="no paths were judged"):
        require_paths_pass([])
