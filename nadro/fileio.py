"""Small file helpers: atomic writes (no half-written file under the output name) and list files."""
from __future__ import annotations

import gzip
import os
import tempfile
from pathlib import Path

from .errors import NadroError


def atomic_write_text(path: str | os.PathLike, text: str) -> Path:
    """Write ``text`` to ``path`` through a temporary file in the same folder, then rename.

    An earlier file under ``path`` stays intact until the new one is complete.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".part", dir=path.parent)
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise
    return path


def read_text(path: str | os.PathLike) -> str:
    """Read a text file, plain or gzip-compressed (by its .gz suffix)."""
    path = Path(path)
    if not path.is_file():
        raise NadroError(f"{path}: no such file")
    if path.suffix == ".gz":
        with gzip.open(path, "rt", encoding="utf-8", errors="replace") as fh:
            return fh.read()
    return path.read_text(encoding="utf-8", errors="replace")


def read_cell_list(path: str | os.PathLike) -> list[str]:
    """Read cells.txt: one cell base name per line (e.g. ``nand3_4``); '#' starts a comment."""
    cells: list[str] = []
    text = read_text(path)
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if len(line.split()) != 1 or not all(ch.isalnum() or ch == "_" for ch in line):
            raise NadroError(f"{path}:{lineno}: not a cell name: {raw.strip()!r}")
        cells.append(line)
    if not cells:
        raise NadroError(f"{path}: no cells listed")
    return cells
