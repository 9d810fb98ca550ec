"""Benchmarks of the specification, section 12, run side by side in one run (``make bench``).

Not a test: figures are measured and written to a short report; a figure that misses its
target stands on ``nadro unmet`` (read from the committed report ``bench/report.txt``).

- parse: wall time and peak memory of parsing the hd tt library by nadro, by liberty-parser
  (a peer, for comparison only) and by OpenSTA's read_liberty, each in a fresh process: the
  best (least) wall time of ``--repeat`` runs (:func:`best_run`) and the ratios to OpenSTA; the
  greatest peak memory over the runs (:func:`peak_of`).
- characterisation: transients per second per core, the overhead against the ngspice time of
  its own decks, and the parallel efficiency from one worker to all cores.
- the whole cell list: the wall time of ``nadro char`` on the main job's list (``--cells``,
  default cells.txt), hd and hdll, tt, six steps, on this machine's cores (the core count is
  written beside it; the time is not rescaled).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import platform
import subprocess
import sys
import tempfile
from datetime import datetime, timezone
from pathlib import Path
from typing import Sequence

from .errors import NadroError
from .fileio import atomic_write_text
from .kits import get_kit
from .tools.ngspice import available_cores

REPO = Path(__file__).resolve().parents[1]

_CHILD = r"""
import json, resource, sys, time
what, path = sys.argv[1], sys.argv[2]
t = time.perf_counter()
if what == "nadro":
    from nadro.liberty.parser import parse_file
    lib = parse_file(path)
    n = sum(1 for _ in lib.cells())
elif what == "liberty-parser":
    from liberty.parser import parse_liberty
    lib = parse_liberty(open(path).read())
    n = len(lib.get_groups("cell"))
wall = time.perf_counter() - t
print(json.dumps({"wall": wall, "cells": n,
                  "maxrss_kib": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss}))
"""


def _python_parse(what: str, path: Path) -> dict:
    out = subprocess.run([sys.executable, "-c", _CHILD, what, str(path)], check=True,
                         capture_output=True, text=True)
    return json.loads(out.stdout.strip().splitlines()[-1])


# OpenSTA run from a fresh Python process, so that RUSAGE_CHILDREN there holds OpenSTA alone (in
# this process it would also hold every earlier child, the Python parsers included).
_STA_CHILD = r"""
import json, resource, subprocess, sys, time
t = time.perf_counter()
out = subprocess.run(sys.argv[1:], check=True, capture_output=True, text=True)
wall = time.perf_counter() - t
print(json.dumps({"wall": wall, "stdout": out.stdout,
                  "maxrss_kib": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss}))
"""


def _sta_run(script: Path) -> dict:
    out = subprocess.run([sys.executable, "-c", _STA_CHILD, "sta", "-no_init", "-no_splash",
                          "-exit", str(script)], check=True, capture_output=True, text=True)
    return json.loads(out.stdout.strip().splitlines()[-1])


def _sta_parse(path: Path) -> dict:
    with tempfile.TemporaryDirectory() as tmp:
        script = Path(tmp) / "read.tcl"
        script.write_text(f"read_liberty {{{path}}}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
        empty = Path(tmp) / "empty.tcl"
        empty.write_text("puts ok\n")
        run = _sta_run(script)
        startup = _sta_run(empty)["wall"]
    cells = int(run["stdout"].split("cells", 1)[1].split()[0])
    return {"wall": run["wall"], "startup": startup, "cells": cells,
            "maxrss_kib": run["maxrss_kib"]}


def _number(run: dict, key: str, k: int) -> float:
    x = run.get(key) if isinstance(run, dict) else None
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x < 0:
        raise NadroError(f"benchmark run {k + 1}: {key} is {x!r}, not a measurement")
    return x


def best_run(runs: Sequence[dict], key: str = "wall") -> dict:
    """The best of the repeats: the run with the least ``key`` (wall time in s); of equal
    runs, the first.  An error when there is no run, or a run without a number there."""
    if not runs:
        raise NadroError("benchmark: no runs to take the best of")
    values = [_number(r, key, k) for k, r in enumerate(runs)]
    return runs[values.index(min(values))]


def peak_of(runs: Sequence[dict], key: str = "maxrss_kib") -> float | None:
    """The greatest peak memory (KiB) over the repeats, the figure judged against 1 GiB; None
    when a run has no measure (never the peak of the other runs only)."""
    if not runs:
        raise NadroError("benchmark: no runs to take the peak memory of")
    if any(isinstance(r, dict) and r.get(key) is None for r in runs):
        return None
    return max(_number(r, key, k) for k, r in enumerate(runs))


def bench_parse(repeat: int) -> dict:
    path = get_kit("hd").liberty("tt_025C_1v80")
    runs: dict[str, list[dict]] = {"nadro": [], "liberty-parser": [], "OpenSTA read_liberty": []}
    for _ in range(repeat):  # interleaved, so that each tool sees the same machine state
        runs["nadro"].append(_python_parse("nadro", path))
        runs["liberty-parser"].append(_python_parse("liberty-parser", path))
        runs["OpenSTA read_liberty"].append(_sta_parse(path))
    best = {k: best_run(v) for k, v in runs.items()}
    peak = {k: peak_of(v) for k, v in runs.items()}
    return {"file": str(path.relative_to(os.environ["PDK_ROOT"])),
            "bytes": path.stat().st_size, "repeat": repeat, "best": best, "peak_kib": peak}


def format_parse(res: dict) -> str:
    sta = res["best"]["OpenSTA read_liberty"]["wall"]
    lines = [f"parse: $PDK_ROOT/{res['file']} ({res['bytes'] / 1e6:.1f} MB), best of {res['repeat']}"
             " (least wall time; peak memory the greatest of the runs)",
             f"  {'parser':<22} {'wall s':>8} {'x OpenSTA':>10} {'peak MiB':>9} {'cells':>6}"]
    for name, r in res["best"].items():
        peak = res["peak_kib"][name]
        rss = f"{peak / 1024:.0f}" if peak is not None else "n/a"
        lines.append(f"  {name:<22} {r['wall']:8.3f} {r['wall'] / sta:10.2f} {rss:>9} {r['cells']:6d}")
    st = res["best"]["OpenSTA read_liberty"]
    lines.append(f"  (OpenSTA's wall time includes its start-up, {st['startup']:.3f} s with no file)")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nadro.bench", description=__doc__)
    ap.add_argument("--out", default=str(REPO / "bench" / "report.txt"))
    ap.add_argument("--repeat", type=int, default=3)
    ap.add_argument("--skip-char", action="store_true",
                    help="only the parse benchmark (no characterisation, no whole list)")
    ap.add_argument("--cells", default=str(REPO / "cells.txt"),
                    help="cell list of the whole-list run (default: cells.txt)")
    a = ap.parse_args(argv)
    head = (f"nadro benchmark, {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, "
            f"{platform.node() or 'host'}: {available_cores()} cores, python {platform.python_version()}\n"
            f"command: make bench\n\n")
    parse = bench_parse(a.repeat)
    text = head + format_parse(parse)
    data = {"parse": parse}
    if not a.skip_char:
        from .char.bench import bench_char, bench_whole_list, format_char, format_whole_list
        char = bench_char()
        data["char"] = char
        text += "\n" + format_char(char)
        whole = bench_whole_list(Path(a.cells))
        data["whole_list"] = whole
        text += "\n" + format_whole_list(whole)
    print(text, end="")
    atomic_write_text(a.out, text)
    atomic_write_text(Path(a.out).with_suffix(".json"), json.dumps(data, indent=1))
    # a whole-list run that failed is written into the report, and make bench fails
    return 1 if "error" in data.get("whole_list", {}) else 0


if __name__ == "__main__":
    sys.exit(main())
