"""Round-trip and reader gates of the specification, section 9.

- round-trip tree: parse -> write -> parse of a kit Liberty gives an identical tree;
- round-trip timing: OpenSTA ``report_dcalc -digits 6`` on every arc of a small Yosys-mapped
  design gives identical text with the kit library and with nadro's rewrite of it;
- readers: a written library is read by OpenSTA ``read_liberty`` and Yosys
  ``read_liberty -lib`` with no error and no warning (:func:`check_readers` for one library,
  :func:`check_readers_all` for every written library, naming each one that fails).
"""
from __future__ import annotations

import difflib
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

from ..errors import NadroError
from ..fileio import atomic_write_text, read_bytes
from ..tools.opensta import run_sta
from ..tools.yosys import run_yosys
from .model import Attribute, Complex, Group
from .parser import parse_file, parse_text
from .writer import to_text

HERE = Path(__file__).resolve().parent
SMALL_RTL = HERE.parents[1] / "tests" / "fixtures" / "roundtrip" / "small.v"
SMALL_SDC = HERE.parents[1] / "tests" / "fixtures" / "roundtrip" / "small.sdc"


def first_difference(a, b, path: str = "") -> str | None:
    """Where two trees first differ, as a readable path; None when they are identical."""
    if type(a) is not type(b):
        return f"{path}: {type(a).__name__} vs {type(b).__name__}"
    if isinstance(a, Group):
        here = f"{path}/{a.type}({','.join(v.text for v in a.args)})"
        if a.type != b.type or a.args != b.args:
            return f"{here}: group header differs from {b.type}({','.join(v.text for v in b.args)})"
        for i, (x, y) in enumerate(zip(a.items, b.items)):
            d = first_difference(x, y, f"{here}[{i}]")
            if d:
                return d
        if len(a.items) != len(b.items):
            return f"{here}: {len(a.items)} items vs {len(b.items)}"
        return None
    if isinstance(a, Attribute):
        return None if a == b else f"{path}: {a.name} : {a.value} vs {b.name} : {b.value}"
    if isinstance(a, Complex):
        return None if a == b else f"{path}: {a.name}(...) differs"
    return None if a == b else f"{path}: differs"


@dataclass
class TreeRoundTrip:
    source: str
    identical: bool
    difference: str | None
    cells: int


def tree_roundtrip(path: str | Path) -> TreeRoundTrip:
    first = parse_file(path)
    second = parse_text(to_text(first), f"{path} (rewritten)")
    diff = first_difference(first, second)
    return TreeRoundTrip(str(path), diff is None, diff, sum(1 for _ in first.cells()))


def tree_roundtrip_all(paths: Iterable[str | Path]) -> list[TreeRoundTrip]:
    """The round-trip tree gate over many libraries (section 9): :func:`tree_roundtrip` on every
    one, with no stop at the first that differs or cannot be read.

    Returns the results when every second parse is identical to the first and holds a cell.
    Raises NadroError when no library was given, or naming every library that differs (with
    where), holds no cell, or cannot be read (with the parser's error)."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise NadroError("round-trip tree gate: no library was given: the check did not run")
    results, failed = [], []
    for path in paths:
        try:
            r = tree_roundtrip(path)
        except (NadroError, OSError) as exc:
            failed.append(f"[{path}] {exc}")
            continue
        if not r.identical:
            failed.append(f"[{path}] the second parse differs: {r.difference}")
        elif r.cells < 1:
            failed.append(f"[{path}] holds no cell")
        results.append(r)
    if failed:
        raise NadroError(f"round-trip tree gate: {len(failed)} of {len(paths)} libraries "
                         "failed: " + "; ".join(failed))
    return results


def _plain_copy(path: Path, folder: Path) -> Path:
    """A plain (uncompressed) copy of a Liberty file for tools that want one, under ``folder``."""
    if path.suffix != ".gz":
        return path
    out = folder / path.name[:-3]
    out.write_bytes(read_bytes(path)[1])  # a corrupt or truncated .gz: an error naming it
    return out


def map_small_design(liberty: Path, tiecell: str, workdir: Path) -> Path:
    workdir.mkdir(parents=True, exist_ok=True)
    lib = _plain_copy(liberty, workdir)
    mapped = workdir / "small_mapped.v"
    run_yosys("yosys_map.ys", {"rtl": SMALL_RTL, "top": "small", "liberty": lib,
                               "mapped": mapped, "tiecell": tiecell}, workdir, "map")
    if not mapped.is_file():
        raise NadroError(f"{workdir}: yosys wrote no mapped netlist")
    return mapped


@dataclass
class TimingRoundTrip:
    kit_report: Path
    rewrite_report: Path
    arcs: int
    identical: bool
    diff: str


def dcalc_report(liberty: Path, netlist: Path, workdir: Path, name: str) -> tuple[Path, int]:
    report = workdir / f"{name}.dcalc.txt"
    run = run_sta("dcalc_every_arc", {"liberty": [liberty], "netlist": netlist, "top": "small",
                                      "sdc": SMALL_SDC, "report": report}, workdir / name,
                  name="dcalc")
    text = run.stdout
    marker = "nadro: dcalc arcs "
    if marker not in text or not report.is_file():
        raise NadroError(f"{workdir / name}: OpenSTA printed no arc count or wrote no report")
    arcs = int(text.split(marker, 1)[1].split()[0])
    if arcs == 0:
        raise NadroError(f"{workdir / name}: no arcs reported")
    return report, arcs


def timing_roundtrip(liberty: Path, tiecell: str, workdir: Path) -> TimingRoundTrip:
    """Kit library against nadro's rewrite of it, on every arc of the small mapped design."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    mapped = map_small_design(liberty, tiecell, workdir)
    kit_plain = _plain_copy(Path(liberty), workdir)
    rewrite = workdir / "rewrite" / kit_plain.name
    atomic_write_text(rewrite, to_text(parse_file(liberty)))
    return compare_dcalc(kit_plain, rewrite, mapped, workdir)


def compare_dcalc(reference: Path, other: Path, mapped: Path, workdir: Path) -> TimingRoundTrip:
    """report_dcalc -digits 6 on every arc of ``mapped`` with each library; identical text?"""
    kit_report, n1 = dcalc_report(reference, mapped, workdir, "kit")
    new_report, n2 = dcalc_report(other, mapped, workdir, "rewrite")
    a = kit_report.read_text().splitlines()
    b = new_report.read_text().splitlines()
    diff = "\n".join(difflib.unified_diff(a, b, "kit", "rewrite", n=1, lineterm=""))
    return TimingRoundTrip(kit_report, new_report, n1, n1 == n2 and a == b, diff[:4000])


def check_readers(liberty: Path, workdir: Path) -> None:
    """OpenSTA read_liberty and Yosys read_liberty -lib: no error and no warning, else an error."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    plain = _plain_copy(Path(liberty), workdir)
    run_sta("read_liberty", {"liberty": [plain]}, workdir, warnings=False, name="sta_read")
    log = run_yosys("yosys_read.ys", {"liberty": plain}, workdir, "yosys_read")
    warnings = [ln for ln in log.splitlines() if "warning" in ln.lower()]
    if warnings:
        raise NadroError(f"{liberty}: yosys read_liberty warned: {'; '.join(warnings[:5])}")


def check_readers_all(liberties: Iterable[str | Path], workdir: str | Path) -> list[Path]:
    """The readers gate over many libraries: :func:`check_readers` on every one (no stop at the
    first failure), each in its own folder ``workdir/NNN_<file name>``.

    Returns the libraries read when every one passed.  Raises NadroError when none was given, or
    naming every library that failed, each with its reader's error or warning."""
    paths = [Path(p) for p in liberties]
    if not paths:
        raise NadroError("readers gate: no library was given: the check did not run")
    workdir = Path(workdir)
    failed: list[tuple[Path, str]] = []
    for k, path in enumerate(paths):
        try:
            check_readers(path, workdir / f"{k:03d}_{path.name}")
        except (NadroError, OSError) as exc:
            failed.append((path, str(exc)))
    if failed:
        raise NadroError(f"readers gate: {len(failed)} of {len(paths)} libraries failed: "
                         + "; ".join(f"[{p}] {msg}" for p, msg in failed))
    return paths
