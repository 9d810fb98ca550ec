"""Liberty parser: the lark grammar in ``liberty.lark``, built once, and a Transformer whose
methods are named after the grammar's rules and build the :mod:`model` tree directly."""
from __future__ import annotations

import os
import re
from functools import lru_cache
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from ..errors import NadroError
from ..fileio import Note, read_text_from
from .model import Attribute, Complex, Group, Value

GRAMMAR = Path(__file__).with_name("liberty.lark")


class ToModel(Transformer):
    """Rule name -> model object.  Runs inside the LALR parser (no parse tree is built)."""

    def __init__(self, source: str = ""):
        super().__init__()
        self.source = source

    def quoted(self, children):
        tok = children[0]
        return Value(tok[1:-1], True)

    def bare(self, children):
        return Value(str(children[0]), False)

    def simple(self, children):
        name, value = children
        return Attribute(str(name), value, name.line)

    def complex(self, children):
        name = children[0]
        return Complex(str(name), [v for v in children[1:] if v is not None], name.line)

    def group(self, children):
        name = children[0]
        args: list[Value] = []
        items = []
        for ch in children[1:]:
            if ch is None:
                continue
            if isinstance(ch, Value):
                args.append(ch)
            else:
                items.append(ch)
        return Group(str(name), args, items, name.line, self.source)

    def start(self, children):
        return children[0]


_TRANSFORMER = ToModel()


@lru_cache(maxsize=1)
def _parser() -> Lark:
    """The one parser: LALR, basic lexer, the transformer applied while parsing."""
    return Lark(GRAMMAR.read_text(), parser="lalr", lexer="basic",
                maybe_placeholders=True, propagate_positions=False,
                transformer=_TRANSFORMER)


def _line_indent(text: str, pos: int) -> int:
    start = text.rfind("\n", 0, pos) + 1
    i = start
    while i < len(text) and text[i] in " \t":
        i += 1
    return i - start


def _line_head(text: str, pos: int) -> str:
    start = text.rfind("\n", 0, pos) + 1
    return text[start:pos].strip()


def _unclosed_group(text: str) -> tuple[int, str] | None:
    """Line and header of the group most likely left open at the end of ``text``.

    Braces are matched with strings and comments skipped.  When a ``}`` closes a group at a
    smaller indentation than the group's own line, that group is the likely culprit (its own
    ``}`` is missing and a later one was taken for it); otherwise the innermost open group.
    """
    stack: list[tuple[int, int, str]] = []
    suspect: tuple[int, str] | None = None
    line = 1
    i, n = 0, len(text)
    while i < n:
        ch = text[i]
        if ch == "\n":
            line += 1
        elif ch == '"':
            j = i + 1
            while j < n and text[j] != '"':
                if text[j] == "\\":
                    j += 1
                j += 1
            line += text.count("\n", i, j)
            i = j
        elif ch == "/" and text.startswith("/*", i):
            j = text.find("*/", i + 2)
            j = n if j < 0 else j + 1
            line += text.count("\n", i, j)
            i = j
        elif ch == "{":
            stack.append((line, _line_indent(text, i), _line_head(text, i)))
        elif ch == "}" and stack:
            opened, indent, head = stack.pop()
            if suspect is None and _line_indent(text, i) < indent:
                suspect = (opened, head)
        i += 1
    if not stack:
        return None
    if suspect is not None:
        return suspect
    opened, _, head = stack[-1]
    return opened, head


# Strings and comments as the lexer sees them, to find a string left open (see _open_string).
_SCAN = re.compile(r'/\*.*?(?:\*/|\Z)|//[^\n]*|"(?:\\.|[^"\\])*("?)', re.S)
_BARE_NEWLINE = re.compile(r'(?<!\\)\n')


def _open_string(text: str, stop: int) -> NadroError | None:
    """The error for a quote left open before ``stop`` (where the parse failed), or None.

    A string in the kits' libraries never holds a newline that is not escaped; when a closing
    quote is missing, the lexer takes the text up to the next quote for the string and fails
    further on.  The first string opened before ``stop`` that runs over a bare newline (or to
    the end of the file) is the one left open: the error names the line where it starts.
    """
    for m in _SCAN.finditer(text):
        if m.start() >= stop:
            return None
        if not m.group(0).startswith('"'):
            continue
        closed = m.group(1) == '"'
        if closed and not _BARE_NEWLINE.search(m.group(0)):
            continue
        line = text.count("\n", 0, m.start()) + 1
        if closed:
            end = text.count("\n", 0, m.end()) + 1
            how = f"the quote opened here is closed only on line {end}"
        else:
            how = "the quote opened here is never closed"
        return NadroError(f"{line}: unterminated string: {how} "
                          f"(the parse stopped at line {text.count(chr(10), 0, stop) + 1})")
    return None


def parse_text(text: str, source: str = "<string>") -> Group:
    """Parse Liberty text into a :class:`Group` (the library).  Errors name source and line."""
    parser = _parser()
    _TRANSFORMER.source = source
    try:
        lib = parser.parse(text)
    except UnexpectedInput as e:
        raise _syntax_error(e, text, source) from None
    return lib


def _syntax_error(e: UnexpectedInput, text: str, source: str) -> NadroError:
    stop = getattr(e, "pos_in_stream", None)
    if stop is None or stop < 0:
        stop = len(text)
    opened = _open_string(text, stop + 1)
    if opened is not None:
        return NadroError(f"{source}:{opened}")
    if isinstance(e, UnexpectedEOF) or (isinstance(e, UnexpectedToken) and e.token.type == "$END"):
        return _eof_error(text, source)
    if isinstance(e, UnexpectedToken):
        return NadroError(f"{source}:{e.line}: unexpected {e.token!s:.40} "
                          f"(expected one of {', '.join(sorted(e.expected))})")
    if isinstance(e, UnexpectedCharacters):
        return NadroError(f"{source}:{e.line}:{e.column}: unexpected character "
                          f"{text[e.pos_in_stream]!r}")
    return NadroError(f"{source}:{getattr(e, 'line', '?')}: {e.__class__.__name__}")  # pragma: no cover


def _eof_error(text: str, source: str) -> NadroError:
    found = _unclosed_group(text)
    last = text.count("\n") + 1
    if found is not None:
        line, head = found
        return NadroError(f"{source}:{line}: unterminated group {head} (still open at the end "
                          f"of the file, line {last})")
    return NadroError(f"{source}:{last}: unexpected end of file")


def _text_not_binary(text: str, source: str) -> str:
    """Liberty is text: NUL bytes or many bytes that are not UTF-8 near the start mean that the
    file (or what its gzip stream held) is binary data."""
    head = text[:65536]
    if "\x00" in head or head.count("\ufffd") > 16:
        raise NadroError(f"{source}: binary data, not a Liberty text file")
    return text


def _library(tree: Group, source: str) -> Group:
    if tree.type != "library":
        raise NadroError(f"{source}:{tree.line}: not a Liberty library: the top group is "
                         f"{tree.type}, not library")
    return tree


def parse_file(path: str | os.PathLike, note: Note | None = None) -> Group:
    """Parse a Liberty file, plain or .gz (or ``<path>.gz`` when only that exists; ``note``
    or the handler of :func:`nadro.fileio.set_note_handler` is told so).  Messages and the
    tree's ``source`` name the file read."""
    real, text = read_text_from(path, note)
    return _library(parse_text(_text_not_binary(text, str(real)), str(real)), str(real))


def parse_header_file(path: str | os.PathLike, note: Note | None = None) -> Group:
    """Parse only the library header: the text before the first ``cell`` group, closed.

    For reading thresholds, units and operating conditions without parsing every cell.
    """
    real, text = read_text_from(path, note)
    _text_not_binary(text, str(real))
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: m.start()] if m else text
    if m:
        head += "\n}\n"
    return _library(parse_text(head, f"{real} (header)"), f"{real} (header)")
