"""The benchmark's best of runs and peak memory (nadro/bench.py, specification section 12), and
its whole-list run (nadro/char/bench.py).

References: planted runs written here, with unequal wall times and peak memories; the expected
best (least wall time) and peak (greatest memory) are written into each test as constants read
off those numbers. Each pick is checked in every order of the runs, so that a min/max swap or
taking the first or last run fails. No benchmark is run here (section 12: figures come from
benchmarks, not tests).
"""
from __future__ import annotations

import itertools
import json
import math
from types import SimpleNamespace

import pytest

from nadro import bench, unmet
from nadro.bench import best_run, format_parse, peak_of
from nadro.char import bench as char_bench
from nadro.errors import NadroError

from conftest import TT_STEPS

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


# --- the whole cell list (section 12): one nadro char run of cells.txt, both kits, six steps ------
# No ngspice is run: nadro.char.bench.characterise is replaced by a stand-in that records how it
# was called and returns made-up run figures (the wall time 312.4 s is made up).

SIX = TT_STEPS                  # the tt steps of section 5 (conftest)
SEVEN = ["a21oi_2", "mux2i_1", "xor2_1", "o22ai_1", "nand3_4", "buf_8", "einvp_1"]


def fake_characterise(calls, wall=312.4, left_out=()):
    def run(kits, cells, corner, output, workers, supplies=None, step=0.040, echo=None,
            record_unmet=True, models_folder=None):
        calls.append({"kits": [k.name for k in kits], "cells": cells, "corner": corner,
                      "workers": workers, "supplies": supplies, "step": step,
                      "record_unmet": record_unmet, "output": output})
        stats = {"supplies": {k.name: SIX for k in kits}, "wall_seconds": wall,
                 "ngspice_seconds": wall * workers * 0.98, "runs": 1260, "transients": 81000,
                 "overhead": 1.02, "delay_runs": 816, "capacitance_runs": 444,
                 "delay_transients": 80556, "delay_table_entries": 39984,
                 "transients_per_entry": 80556 / 39984,
                 "runs_per_cell": {k.name: {c: {"delay": 48, "capacitance": 36,
                                                "transients": 4739} for c in cells}
                                   for k in kits}}
        decision = SimpleNamespace(
            left_out={(k.name, corner, f"sky130_fd_sc_{k.name}__{c}") for k in kits
                      for c in cells if (k.name, c) in left_out},
            groups_left_out=[])
        return SimpleNamespace(stats=stats, decision=decision)
    return run


def cells_file(tmp_path, cells=SEVEN):
    p = tmp_path / "cells.txt"
    p.write_text("# the main job's list\n" + "\n".join(cells) + "\n")
    return p


def test_whole_list_runs_nadro_char_on_the_cell_list_both_kits_six_steps(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(char_bench, "characterise", fake_characterise(calls, left_out={("hdll", "xor2_1")}))
    monkeypatch.setattr(char_bench, "available_cores", lambda: 6)
    w = char_bench.bench_whole_list(cells_file(tmp_path))
    (call,) = calls
    # both kits, tt, the default step (six steps from nom_voltage), one worker per core, nothing
    # recorded on the unmet list
    assert call["kits"] == ["hd", "hdll"] and call["cells"] == SEVEN
    assert call["corner"] == "tt_025C_1v80" and call["supplies"] is None and call["step"] == 0.040
    assert call["workers"] == 6 and call["record_unmet"] is False
    assert not call["output"].exists()            # a temporary folder, removed after the run
    assert w["cores"] == 6 and w["workers"] == 6 and w["cells"] == SEVEN
    assert w["wall_seconds"] == 312.4 and w["supplies"] == {"hd": SIX, "hdll": SIX}
    assert w["kit_agreement_left_out"] == ["hdll sky130_fd_sc_hdll__xor2_1"]
    assert "error" not in w


def test_whole_list_text_names_the_core_count_and_does_not_rescale(tmp_path, monkeypatch):
    monkeypatch.setattr(char_bench, "characterise", fake_characterise([]))
    text = char_bench.format_whole_list(char_bench.bench_whole_list(cells_file(tmp_path), cores=4))
    assert "7 cells of " in text
    assert "(a21oi_2, mux2i_1, xor2_1, o22ai_1, nand3_4, buf_8, einvp_1)" in text
    assert "kits hd,hdll, tt_025C_1v80, 6 steps" in text
    assert ("4 workers on this machine's 4 cores:    312.4 s wall "
            "(5.21 min; limit 10 min on 8 cores, not rescaled)") in text
    # the cost of the side-input states (section 6): transients per entry and runs per cell
    assert "80556 transients of the delay runs for 39984 delay-table entries: 2.015 per entry" in text
    assert "    hd    a21oi_2       48    36       4739" in text


@pytest.mark.parametrize("case", ["bad cell list", "char fails"])
def test_whole_list_run_that_fails_is_recorded_with_its_error(tmp_path, monkeypatch, case):
    def fails(*a, **k):
        raise NadroError("kit hd: cell sky130_fd_sc_hd__nokit_1 not in the kit")
    monkeypatch.setattr(char_bench, "characterise", fails)
    path = tmp_path / "cells.txt"
    path.write_text("nand3_4 xor2_1\n" if case == "bad cell list" else "nokit_1\n")
    w = char_bench.bench_whole_list(path, cores=8)
    assert "wall_seconds" not in w
    assert ("not a cell name" if case == "bad cell list" else "not in the kit") in w["error"]
    assert "not measured: the run failed" in char_bench.format_whole_list(w)


def _main(tmp_path, monkeypatch, whole):
    parse = {"best": {"nadro": {"wall": 0.6, "maxrss_kib": 9}, "OpenSTA read_liberty": {"wall": 0.4}},
             "peak_kib": {"nadro": 90_000}}
    char = {"overhead": 1.01, "efficiency": 0.95, "delay_table_entries": 100, "delay_transients": 120}
    monkeypatch.setattr(bench, "bench_parse", lambda repeat: parse)
    monkeypatch.setattr(bench, "format_parse", lambda res: "parse: planted\n")
    monkeypatch.setattr(char_bench, "bench_char", lambda: char)
    monkeypatch.setattr(char_bench, "format_char", lambda c: "characterisation: planted\n")
    seen = []
    monkeypatch.setattr(char_bench, "bench_whole_list", lambda path: seen.append(path) or whole)
    out = tmp_path / "report.txt"
    code = bench.main(["--out", str(out), "--cells", str(tmp_path / "my_cells.txt")])
    assert seen == [tmp_path / "my_cells.txt"]
    return code, out


def test_make_bench_writes_the_whole_list_into_both_reports(tmp_path, monkeypatch):
    monkeypatch.setattr(char_bench, "characterise", fake_characterise([]))
    whole = char_bench.bench_whole_list(cells_file(tmp_path), cores=8)
    code, out = _main(tmp_path, monkeypatch, whole)
    assert code == 0
    data = json.loads(out.with_suffix(".json").read_text())
    assert data["whole_list"] == whole
    assert char_bench.format_whole_list(whole) in out.read_text()
    # nadro unmet reads it back: the row gives the seven-cell time and says sdfrtp_1 is not built
    (row,) = [r for r in unmet.bench_rows(out.with_suffix(".json"))
              if r.item.startswith("whole cell list")]
    assert row.reason.startswith("not measurable for the whole list: sdfrtp_1 is not built")
    assert "6 steps: 312.4 s wall (5.21 min) on 8 cores" in row.reason


def test_make_bench_fails_after_writing_a_whole_list_run_that_failed(tmp_path, monkeypatch):
    whole = {"cells_file": "cells.txt", "kits": ["hd", "hdll"], "corner": "tt_025C_1v80",
             "cores": 8, "workers": 8, "error": "planted failure"}
    code, out = _main(tmp_path, monkeypatch, whole)
    assert code == 1
    assert json.loads(out.with_suffix(".json").read_text())["whole_list"]["error"] == "planted failure"
    assert "not measured: the run failed: planted failure" in out.read_text()


def test_the_whole_list_reads_the_repositorys_cell_list_by_default():
    assert char_bench.CELLS == char_bench.REPO / "cells.txt"
    assert (char_bench.REPO / "nadro" / "char" / "bench.py").is_file()
