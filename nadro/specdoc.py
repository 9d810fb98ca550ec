"""Read the specification (markdown) so that tests compare the code with its normative tables.

The file is ``$NADRO_SPEC`` when that is set, else ``<repo>/../shared/spec/nadro-specification.md``
found from this module's place.  Sections are the ``## N. Title`` headings; a table is a run of
``| ... |`` lines whose second line is the ``|---|`` separator.  Each table is returned as a list
of rows, each row a dict from header text to cell text (stripped, markdown left as written:
backticks stay, see :func:`plain`).

>>> rows = tables(section=11)[0]          # the SDC table of section 11
>>> {r["SDC item"]: r["value"] for r in rows}["load"]
'0.005 pF on all outputs'

Every failure (no file, no such section, no table, a malformed table) raises
:class:`nadro.errors.NadroError` naming the file, and the section and line where there is one.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import NadroError

SPEC_ENV = "NADRO_SPEC"
SPEC_NAME = "nadro-specification.md"

_HEADING = re.compile(r"^(#{1,6})\s+(.*?)\s*$")
_SECTION = re.compile(r"^##\s+(\d+)\.\s+(.*?)\s*$")
_SEPARATOR_CELL = re.compile(r"^:?-{3,}:?$")


def spec_path() -> Path:
    """The specification file: ``$NADRO_SPEC`` if set, else ``<repo>/../shared/spec/`` + name."""
    env = os.environ.get(SPEC_ENV, "").strip()
    if env:
        return Path(env)
    repo = Path(__file__).resolve().parent.parent
    return repo.parent / "shared" / "spec" / SPEC_NAME


def _read(path: str | os.PathLike | None) -> tuple[Path, list[str]]:
    p = Path(path) if path is not None else spec_path()
    if not p.is_file():
        how = f" (from ${SPEC_ENV})" if path is None and os.environ.get(SPEC_ENV, "").strip() else ""
        raise NadroError(f"{p}: specification file not found{how}")
    try:
        text = p.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise NadroError(f"{p}: cannot read the specification: {exc}") from exc
    return p, text.splitlines()


@dataclass(frozen=True)
class Section:
    """One ``## N. Title`` section: its number, title, first body line (1-based) and body lines."""

    path: Path
    number: int
    title: str
    first_line: int
    lines: tuple[str, ...]

    @property
    def text(self) -> str:
        return "\n".join(self.lines)


def get_section(number: int, path: str | os.PathLike | None = None) -> Section:
    """Section ``number`` of the specification (its lines up to the next heading of level 1 or 2)."""
    p, lines = _read(path)
    found: list[Section] = []
    i = 0
    while i < len(lines):
        m = _SECTION.match(lines[i])
        if m and int(m.group(1)) == number:
            start = i + 1
            j = start
            while j < len(lines):
                h = _HEADING.match(lines[j])
                if h and len(h.group(1)) <= 2:
                    break
                j += 1
            found.append(Section(p, number, m.group(2), start + 1, tuple(lines[start:j])))
            i = j
        else:
            i += 1
    if not found:
        raise NadroError(f"{p}: no section {number} (no heading '## {number}. ...')")
    if len(found) > 1:
        raise NadroError(f"{p}: section {number} appears {len(found)} times")
    return found[0]


def section_text(number: int, path: str | os.PathLike | None = None) -> str:
    """The body text of section ``number``, without its heading."""
    return get_section(number, path).text


def _split_row(line: str) -> list[str]:
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")) or len(body) < 2:
        return []
    body = body[1:-1]
    cells: list[str] = []
    cur: list[str] = []
    k = 0
    while k < len(body):
        ch = body[k]
        if ch == "\\" and k + 1 < len(body) and body[k + 1] == "|":
            cur.append("|")
            k += 2
            continue
        if ch == "|":
            cells.append("".join(cur).strip())
            cur = []
        else:
            cur.append(ch)
        k += 1
    cells.append("".join(cur).strip())
    return cells


def tables(section: int, path: str | os.PathLike | None = None) -> list[list[dict[str, str]]]:
    """Every table of section ``section``, in order; each a list of {header: cell} rows."""
    sec = get_section(section, path)
    where = f"{sec.path}: section {sec.number}"
    out: list[list[dict[str, str]]] = []
    lines = sec.lines
    i = 0
    while i < len(lines):
        if not lines[i].lstrip().startswith("|"):
            i += 1
            continue
        lineno = sec.first_line + i
        header = _split_row(lines[i])
        sep = _split_row(lines[i + 1]) if i + 1 < len(lines) else []
        if not header or not sep or not all(_SEPARATOR_CELL.match(c) for c in sep):
            raise NadroError(f"{where}, line {lineno}: table line without a header and '|---|' separator")
        if len(sep) != len(header):
            raise NadroError(
                f"{where}, line {lineno + 1}: separator has {len(sep)} cells, header has {len(header)}")
        if any(not h for h in header) or len(set(header)) != len(header):
            raise NadroError(f"{where}, line {lineno}: empty or repeated column header {header}")
        rows: list[dict[str, str]] = []
        j = i + 2
        while j < len(lines) and lines[j].lstrip().startswith("|"):
            cells = _split_row(lines[j])
            if len(cells) != len(header):
                raise NadroError(
                    f"{where}, line {sec.first_line + j}: row has {len(cells)} cells, "
                    f"header has {len(header)}: {lines[j].strip()}")
            rows.append(dict(zip(header, cells)))
            j += 1
        if not rows:
            raise NadroError(f"{where}, line {lineno}: table has a header but no rows")
        out.append(rows)
        i = j
    if not out:
        raise NadroError(f"{where} ({sec.title}): no table")
    return out


def table(section: int, columns: tuple[str, ...] | list[str] | None = None, *,
          path: str | os.PathLike | None = None) -> list[dict[str, str]]:
    """The one table of ``section`` whose headers include all of ``columns``.

    With no ``columns`` the section must hold exactly one table.
    """
    all_tables = tables(section, path)
    where = f"{spec_path() if path is None else Path(path)}: section {section}"
    if not columns:
        if len(all_tables) != 1:
            raise NadroError(f"{where}: {len(all_tables)} tables; name the columns of the one wanted")
        return all_tables[0]
    wanted = list(columns)
    hits = [t for t in all_tables if all(c in t[0] for c in wanted)]
    if not hits:
        raise NadroError(f"{where}: no table with columns {wanted}")
    if len(hits) > 1:
        raise NadroError(f"{where}: {len(hits)} tables with columns {wanted}")
    return hits[0]


def plain(cell: str) -> str:
    """Cell text without markdown code marks: ``"`vclk`"`` -> ``"vclk"``."""
    return cell.replace("`", "").strip()


# -- the limits written in the specification's text (sections 6 and 12) -------------------------
#
# nadro.limits holds these numbers for the code; tests/test_spec_values.py compares them with
# what these functions read, so that a change of the specification's text shows as a failing
# test.  Each reading names the row or line it came from when it cannot be read.

_NUM = r"([0-9]+(?:\.[0-9]+)?)"
_TIME_NS = {"ps": 1e-3, "ns": 1.0}
_MEMORY_GIB = {"GiB": 1.0, "MiB": 1.0 / 1024}


def _find(pattern: str, text: str, where: str) -> re.Match:
    m = re.search(pattern, text)
    if not m:
        raise NadroError(f"{where}: cannot read the limit (no match for {pattern!r}) in: {text}")
    return m


def _row(rows: list[dict[str, str]], column: str, starts: str, where: str) -> str:
    hits = [r for r in rows if plain(r[column]).lower().startswith(starts)]
    if len(hits) != 1:
        raise NadroError(f"{where}: {len(hits)} rows whose {column} starts with {starts!r} "
                         "(expected one)")
    return plain(hits[0]["figure"])


def performance_limits(path: str | os.PathLike | None = None) -> dict[str, float]:
    """The figures of section 12's table, under the names of :mod:`nadro.limits`.

    Ratios as plain numbers (2x -> 2.0, 90 % -> 0.90), memory in GiB, time in minutes."""
    p = spec_path() if path is None else Path(path)
    rows = table(12, ("benchmark", "figure"), path=path)
    where = f"{p}: section 12"
    out: dict[str, float] = {}
    parse = _row(rows, "benchmark", "parse the hd tt library", where)
    out["PARSE_WALL_RATIO"] = float(_find(r"wall time at most " + _NUM + r"\s*[×x]\s*OpenSTA",
                                          parse, where).group(1))
    m = _find(r"peak memory at most " + _NUM + r"\s*(GiB|MiB)\b", parse, where)
    out["PARSE_PEAK_GIB"] = float(m.group(1)) * _MEMORY_GIB[m.group(2)]
    over = _row(rows, "benchmark", "characterisation overhead", where)
    out["CHAR_OVERHEAD"] = float(_find(r"at most " + _NUM + r"\s*[×x]", over, where).group(1))
    eff = _row(rows, "benchmark", "parallel efficiency", where)
    out["PARALLEL_EFFICIENCY"] = float(_find(r"at least " + _NUM + r"\s*%", eff, where).group(1)) / 100
    whole = _row(rows, "benchmark", "the whole cell list", where)
    m = _find(r"at most " + _NUM + r"\s*minutes on ([0-9]+) cores", whole, where)
    out["WHOLE_LIST_MINUTES"] = float(m.group(1))
    out["WHOLE_LIST_CORES"] = int(m.group(2))
    per = _row(rows, "benchmark", "transients per delay-table entry", where)
    out["TRANSIENTS_PER_ENTRY"] = float(_find(r"at most " + _NUM + r" on average", per, where).group(1))
    return out


def measurement_constants(path: str | os.PathLike | None = None) -> dict[str, float]:
    """Section 6's constants under the names of :mod:`nadro.limits`: the time-step bound and the
    bisection resolution in ns, violation_delay_degrade_pct and the three_state_disable move in
    percent."""
    sec = get_section(6, path)
    where = f"{sec.path}: section 6"
    text = " ".join(sec.lines)
    out: dict[str, float] = {}
    m = _find(r"halving it moves no delay by more than " + _NUM + r"\s*(ps|ns)\b", text, where)
    out["TIMESTEP_DELAY_NS"] = float(m.group(1)) * _TIME_NS[m.group(2)]
    m = _find(r"bisection to within " + _NUM + r"\s*(ps|ns)\b", text, where)
    out["BISECTION_NS"] = float(m.group(1)) * _TIME_NS[m.group(2)]
    m = _find(r"violation_delay_degrade_pct \(" + _NUM + r" in both kits\)", text, where)
    out["VIOLATION_DELAY_DEGRADE_PCT"] = float(m.group(1))
    m = _find(r"has moved " + _NUM + r" % of the supply from its driven level", text, where)
    out["DISABLE_MOVE_PCT"] = float(m.group(1))
    return out
