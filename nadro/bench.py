"""Benchmarks of the specification, section 12, run side by side in one run (``make bench``).

Not a test: figures are measured and written to a short report; a figure that misses its
target stands on ``nadro unmet`` (read from the committed report ``bench/report.txt``).

- parse: wall time and peak memory of parsing the hd tt library by nadro, by liberty-parser
  (a peer, for comparison only) and by OpenSTA's read_liberty, each in a fresh process, best of
  ``--repeat`` runs; the ratios to OpenSTA.
- characterisation: transients per second per core, the overhead against the ngspice time of
  its own decks, and the parallel efficiency from one worker to all cores.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import resource
import subprocess
import sys
import tempfile
import time
from datetime import datetime, timezone
from pathlib import Path

from .fileio import atomic_write_text
from .kits import get_kit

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


def _sta_parse(path: Path) -> dict:
    with tempfile.TemporaryDirectory() as tmp:
        script = Path(tmp) / "read.tcl"
        script.write_text(f"read_liberty {{{path}}}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
        empty = Path(tmp) / "empty.tcl"
        empty.write_text("puts ok\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
        t = time.perf_counter()
        out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                             check=True, capture_output=True, text=True)
        wall = time.perf_counter() - t
        t = time.perf_counter()
        subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(empty)], check=True,
                       capture_output=True, text=True)
        startup = time.perf_counter() - t
        rss = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    cells = int(out.stdout.split("cells", 1)[1].split()[0])
    return {"wall": wall, "startup": startup, "cells": cells,
            "maxrss_kib": rss if rss > before else None}


def bench_parse(repeat: int) -> dict:
    path = get_kit("hd").liberty("tt_025C_1v80")
    runs: dict[str, list[dict]] = {"nadro": [], "liberty-parser": [], "OpenSTA read_liberty": []}
    for _ in range(repeat):  # interleaved, so that each tool sees the same machine state
        runs["nadro"].append(_python_parse("nadro", path))
        runs["liberty-parser"].append(_python_parse("liberty-parser", path))
        runs["OpenSTA read_liberty"].append(_sta_parse(path))
    best = {k: min(v, key=lambda r: r["wall"]) for k, v in runs.items()}
    return {"file": str(path.relative_to(os.environ["PDK_ROOT"])),
            "bytes": path.stat().st_size, "repeat": repeat, "best": best}


def format_parse(res: dict) -> str:
    sta = res["best"]["OpenSTA read_liberty"]["wall"]
    lines = [f"parse: $PDK_ROOT/{res['file']} ({res['bytes'] / 1e6:.1f} MB), best of {res['repeat']}",
             f"  {'parser':<22} {'wall s':>8} {'x OpenSTA':>10} {'peak MiB':>9} {'cells':>6}"]
    for name, r in res["best"].items():
        rss = f"{r['maxrss_kib'] / 1024:.0f}" if r.get("maxrss_kib") else "n/a"
        lines.append(f"  {name:<22} {r['wall']:8.3f} {r['wall'] / sta:10.2f} {rss:>9} {r['cells']:6d}")
    st = res["best"]["OpenSTA read_liberty"]
    lines.append(f"  (OpenSTA's wall time includes its start-up, {st['startup']:.3f} s with no file)")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nadro.bench", description=__doc__)
    ap.add_argument("--out", default=str(REPO / "bench" / "report.txt"))
    ap.add_argument("--repeat", type=int, default=3)
    ap.add_argument("--skip-char", action="store_true", help="only the parse benchmark")
    a = ap.parse_args(argv)
    head = (f"nadro benchmark, {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, "
            f"{platform.node() or 'host'}: {os.cpu_count()} cores, python {platform.python_version()}\n"
            f"command: make bench\n\n")
    parse = bench_parse(a.repeat)
    text = head + format_parse(parse)
    data = {"parse": parse}
    if not a.skip_char:
        from .char.bench import bench_char, format_char
        char = bench_char()
        data["char"] = char
        text += "\n" + format_char(char)
    print(text, end="")
    atomic_write_text(a.out, text)
    atomic_write_text(Path(a.out).with_suffix(".json"), json.dumps(data, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
