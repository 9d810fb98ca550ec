"""The benchmark's best of runs and peak memory (nadro/bench.py, specification section 12).

References: planted runs written here, with unequal wall times and peak memories; the expected
best (least wall time) and peak (greatest memory) are written into each test as constants read
off those numbers. Each pick is checked in every order of the runs, so that a min/max swap or
taking the first or last run fails. No benchmark is run here (section 12: figures come from
benchmarks, not tests).
"""
from __future__ import annotations

import itertools
import math

import pytest

from nadro import bench
from nadro.bench import best_run, format_parse, peak_of
from nadro.errors import NadroError

# wall s, peak KiB: the least wall time (4.38 s, run "b") is not the least memory, and the
# greatest memory (95 000 KiB, run "c") is not the greatest wall time (run "a").
RUNS = [{"name": "a", "wall": 5.20, "maxrss_kib": 91_000, "cells": 428},
        {"name": "b", "wall": 4.38, "maxrss_kib": 92_500, "cells": 428},
        {"name": "c", "wall": 4.91, "maxrss_kib": 95_000, "cells": 428}]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))),
                         ids=lambda o: "".join("abc"[k] for k in o))
def test_best_run_is_the_least_wall_time_in_every_order(order):
    runs = [RUNS[k] for k in order]
    assert best_run(runs)["name"] == "b"
    assert best_run(runs)["wall"] == 4.38


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))),
                         ids=lambda o: "".join("abc"[k] for k in o))
def test_peak_is_the_greatest_memory_in_every_order(order):
    runs = [RUNS[k] for k in order]
    assert peak_of(runs) == 95_000


@pytest.mark.parametrize("first,second", [(0.419, 0.437), (0.437, 0.419)])
def test_best_of_two_unequal_runs_both_orders(first, second):
    runs = [{"wall": first, "maxrss_kib": 50_180}, {"wall": second, "maxrss_kib": 50_256}]
    assert best_run(runs)["wall"] == 0.419
    assert peak_of(runs) == 50_256


def test_best_of_equal_runs_is_the_first():
    a, b = {"wall": 1.0, "k": 1}, {"wall": 1.0, "k": 2}
    assert best_run([a, b]) is a and best_run([b, a]) is b


def test_peak_unknown_in_one_run_is_unknown():
    # OpenSTA's memory not measured in one run: the peak is not the other runs' peak.
    runs = [{"wall": 0.4, "maxrss_kib": 50_000}, {"wall": 0.5, "maxrss_kib": None}]
    assert peak_of(runs) is None
    assert peak_of(list(reversed(runs))) is None


@pytest.mark.parametrize("bad", [None, "4.4", float("nan"), float("inf"), -1.0, True])
def test_best_run_refuses_a_run_without_a_time(bad):
    runs = [{"wall": 4.4}, {"wall": bad}]
    with pytest.raises(NadroError, match="benchmark run 2: wall is .*not a measurement"):
        best_run(runs)


def test_best_run_refuses_a_run_with_no_wall():
    with pytest.raises(NadroError, match="benchmark run 1: wall is None"):
        best_run([{"cells": 428}, {"wall": 4.4}])


@pytest.mark.parametrize("fn", [best_run, peak_of])
def test_no_runs_is_an_error(fn):
    with pytest.raises(NadroError, match="no runs"):
        fn([])


@pytest.mark.parametrize("reverse", [False, True], ids=["as planted", "reversed"])
def test_bench_parse_reports_the_least_wall_and_the_greatest_peak(tmp_path, monkeypatch, reverse):
    # bench_parse on planted runs (no parser is run): the report's best is the least wall time
    # per parser, its peak the greatest memory, its ratio the best nadro over the best OpenSTA.
    lib = tmp_path / "sky130A" / "hd.lib"
    lib.parent.mkdir()
    lib.write_text("library (x) { }\n")

    class Kit:
        def liberty(self, corner):
            return lib

    planted = {
        "nadro": [dict(r) for r in RUNS],
        "liberty-parser": [{"wall": 6.3, "maxrss_kib": 140_000, "cells": 428},
                           {"wall": 5.9, "maxrss_kib": 133_000, "cells": 428},
                           {"wall": 6.1, "maxrss_kib": 136_000, "cells": 428}],
        "OpenSTA read_liberty": [{"wall": 0.45, "startup": 0.05, "maxrss_kib": 50_000, "cells": 428},
                                 {"wall": 0.40, "startup": 0.06, "maxrss_kib": 49_000, "cells": 428},
                                 {"wall": 0.42, "startup": 0.05, "maxrss_kib": 51_200, "cells": 428}],
    }
    if reverse:
        planted = {k: list(reversed(v)) for k, v in planted.items()}
    queues = {k: list(v) for k, v in planted.items()}
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(bench, "get_kit", lambda name: Kit())
    monkeypatch.setattr(bench, "_python_parse", lambda what, path: queues[what].pop(0))
    monkeypatch.setattr(bench, "_sta_parse", lambda path: queues["OpenSTA read_liberty"].pop(0))
    res = bench.bench_parse(3)
    assert all(not q for q in queues.values())
    assert {k: r["wall"] for k, r in res["best"].items()} == {
        "nadro": 4.38, "liberty-parser": 5.9, "OpenSTA read_liberty": 0.40}
    assert res["peak_kib"] == {"nadro": 95_000, "liberty-parser": 140_000,
                               "OpenSTA read_liberty": 51_200}
    text = format_parse(res)
    row = next(ln for ln in text.splitlines() if ln.strip().startswith("nadro "))
    wall, ratio, mib = row.split()[1:4]
    assert float(wall) == 4.38
    assert math.isclose(float(ratio), 4.38 / 0.40, abs_tol=0.005)      # 10.95
    assert int(mib) == round(95_000 / 1024)                            # 93 MiB
    sta_row = next(ln for ln in text.splitlines() if ln.strip().startswith("OpenSTA"))
    assert sta_row.split()[4] == str(round(51_200 / 1024))            # 50 MiB
    assert "start-up, 0.060 s" in text                                 # the best run's own
