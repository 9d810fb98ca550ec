"""Small file helpers: atomic writes (no half-written file under the output name) and list files.

Reading (:func:`read_text`, :func:`resolve_input`):

* a file whose data is gzip (it starts with the gzip magic bytes) is decompressed, whatever its
  name; a file named ``*.gz`` whose data is not gzip is an error naming it (a mislabelled .gz);
* when ``path`` does not exist but ``<path>.gz`` does (the hdll kit ships its Liberty only as
  ``.lib.gz``), ``<path>.gz`` is read instead and a note says so;
* every failure (missing file, a folder, no permission, a corrupt or truncated gzip stream) is a
  :class:`NadroError` naming the file.

Notes: library code never prints.  A note (such as "read X.lib.gz instead") goes to the
``note`` callback given to the call, or else to the handler installed with
:func:`set_note_handler`; with neither, it is dropped.  The command line installs a handler that
prints the note on stderr, so that stdout keeps only the command's output (pure JSON for
``nadro parse --json``).

Writing (:func:`atomic_write_text`): through a temporary file in the output's folder, renamed
over the output when complete; the file takes the user's umask (mode ``0o666 & ~umask``, as
``open()`` would give); every failure is a :class:`NadroError` naming the output path, and
leaves no partial file under the output name.
"""
from __future__ import annotations

import errno
import gzip
import os
import tempfile
import threading
import zlib
from pathlib import Path
from typing import Callable

from .errors import NadroError

GZIP_MAGIC = b"\x1f\x8b"

Note = Callable[[str], None]
_note_handler: Note | None = None


def set_note_handler(handler: Note | None) -> Note | None:
    """Install the handler that receives notes of the readers (None: drop them); returns the
    previous one, so that a caller can restore it."""
    global _note_handler
    previous, _note_handler = _note_handler, handler
    return previous


def _note(message: str, note: Note | None) -> None:
    handler = note if note is not None else _note_handler
    if handler is not None:
        handler(message)


# --- reading ----------------------------------------------------------------------------------

def resolve_input(path: str | os.PathLike, note: Note | None = None) -> Path:
    """The file to read for ``path``: ``path`` itself, or ``<path>.gz`` when only that exists
    (a note says so).  An error naming ``path`` when neither is a file."""
    path = Path(path)
    if path.is_file():
        return path
    if path.is_dir():
        raise NadroError(f"{path}: is a folder, not a file")
    gz = path.with_name(path.name + ".gz")
    if path.suffix != ".gz" and not path.exists() and gz.is_file():
        _note(f"{path}: no such file; read {gz} instead", note)
        return gz
    if path.exists() or path.is_symlink():
        raise NadroError(f"{path}: not a regular file" if path.exists()
                         else f"{path}: broken symbolic link")
    raise NadroError(f"{path}: no such file")


def _reason(e: BaseException) -> str:
    """An OSError's reason in lower case ("permission denied"), without the path."""
    if isinstance(e, OSError) and e.strerror:
        return e.strerror[:1].lower() + e.strerror[1:]
    return str(e) or e.__class__.__name__


def read_bytes(path: str | os.PathLike, note: Note | None = None) -> tuple[Path, bytes]:
    """(the file read, its data): gzip data decompressed, see the module's docstring."""
    real = resolve_input(path, note)
    try:
        raw = real.read_bytes()
    except OSError as e:
        raise NadroError(f"{real}: cannot read: {_reason(e)}") from None
    if raw[:2] == GZIP_MAGIC:
        try:
            return real, gzip.decompress(raw)
        except EOFError:
            raise NadroError(f"{real}: truncated gzip data (the stream ends before its end "
                             f"marker)") from None
        except (OSError, zlib.error) as e:  # gzip.BadGzipFile is an OSError
            raise NadroError(f"{real}: corrupt gzip data: {e}") from None
    if real.suffix == ".gz":
        if not raw:
            raise NadroError(f"{real}: empty file, not gzip data")
        raise NadroError(f"{real}: not gzip data although named .gz (it starts with "
                         f"{raw[:8]!r})")
    return real, raw


def read_text_from(path: str | os.PathLike, note: Note | None = None) -> tuple[Path, str]:
    """(the file read, its text): like :func:`read_text`, and which file was read (``path`` or
    ``<path>.gz``), so that messages can name it.  Bytes that are not UTF-8 read as U+FFFD."""
    real, raw = read_bytes(path, note)
    text = raw.decode("utf-8", errors="replace")
    if "\r" in text:  # universal newlines, as open() in text mode gives
        text = text.replace("\r\n", "\n").replace("\r", "\n")
    return real, text


def read_text(path: str | os.PathLike, note: Note | None = None) -> str:
    """Read a text file, plain or gzip-compressed (see the module's docstring)."""
    return read_text_from(path, note)[1]


# --- writing ----------------------------------------------------------------------------------

_umask_lock = threading.Lock()


def current_umask() -> int:
    """The process's umask, read without changing it where the kernel tells it
    (/proc/self/status 'Umask:'), else by setting and restoring it under a lock."""
    try:
        with open("/proc/self/status", encoding="ascii", errors="replace") as fh:
            for line in fh:
                if line.startswith("Umask:"):
                    return int(line.split()[1], 8)
    except (OSError, ValueError, IndexError):
        pass
    with _umask_lock:
        mask = os.umask(0o022)
        os.umask(mask)
    return mask


def _parent_problem(path: Path) -> str | None:
    """Why the folder of ``path`` cannot hold it: a part of it that is a file, not a folder."""
    for parent in reversed(path.parents):
        if parent.exists() and not parent.is_dir():
            return f"{parent} is a file, not a folder"
    return None


def check_output(path: str | os.PathLike, folder: bool = False) -> Path:
    """Fail early, before any work, on an output path that cannot be written: a file output
    that is a folder (or a folder output that is a file), a part of its folder that is a file,
    or a folder the user may not write in.  The write itself still checks everything."""
    path = Path(path)
    if folder:
        if path.exists() and not path.is_dir():
            raise NadroError(f"{path}: is a file; the output must be a folder")
        target = path / "x"
    else:
        if path.is_dir():
            raise NadroError(f"{path}: is a folder; the output must be a file name")
        target = path
    problem = _parent_problem(target)
    if problem:
        raise NadroError(f"{path}: cannot write: {problem}")
    existing = next(p for p in target.parents if p.exists())
    if not os.access(existing, os.W_OK | os.X_OK):
        raise NadroError(f"{path}: cannot write in folder {existing}: permission denied")
    return path


def make_folder(path: str | os.PathLike) -> Path:
    """``mkdir -p path``; a failure (a part of it is a file, no permission) is a
    :class:`NadroError` naming ``path``."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise NadroError(f"{path}: is a file; a folder is needed here")
    problem = _parent_problem(path)
    if problem:
        raise NadroError(f"{path}: cannot make the folder: {problem}")
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise NadroError(f"{path}: cannot make the folder: {_reason(e)}") from None
    return path


def atomic_write_text(path: str | os.PathLike, text: str) -> Path:
    """Write ``text`` to ``path`` through a temporary file in the same folder, then rename.

    An earlier file under ``path`` stays intact until the new one is complete; a failure leaves
    no file under ``path`` and is a :class:`NadroError` naming it.  The file's mode is
    ``0o666 & ~umask``.
    """
    path = Path(path)
    if path.is_dir():
        raise NadroError(f"{path}: is a folder; the output must be a file name")
    problem = _parent_problem(path)
    if problem:
        raise NadroError(f"{path}: cannot write: {problem}")
    tmp: str | None = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".part", dir=path.parent)
        with os.fdopen(fd, "w", encoding="utf-8") as fh:
            fh.write(text)
            os.fchmod(fh.fileno(), 0o666 & ~current_umask())
        os.replace(tmp, path)
        tmp = None
    except OSError as e:
        folder = ""
        if e.errno in (errno.EACCES, errno.EPERM, errno.EROFS):
            folder = f" in folder {next(p for p in path.parents if p.exists())}"
        raise NadroError(f"{path}: cannot write{folder}: {_reason(e)}") from None
    finally:
        if tmp is not None:
            try:
                os.unlink(tmp)
            except OSError:
                pass
    return path


# --- list files -------------------------------------------------------------------------------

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
