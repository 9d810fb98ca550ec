"""Liberty parser: the lark grammar in ``liberty.lark``, built once, and a Transformer whose
methods are named after the grammar's rules and build the :mod:`model` tree directly."""
from __future__ import annotations

import os
from functools import lru_cache
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from ..errors import NadroError
from ..fileio import read_text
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


def parse_text(text: str, source: str = "<string>") -> Group:
    """Parse Liberty text into a :class:`Group` (the library).  Errors name source and line."""
    parser = _parser()
    _TRANSFORMER.source = source
    try:
        lib = parser.parse(text)
    except UnexpectedEOF:
        raise _eof_error(text, source) from None
    except UnexpectedToken as e:
        if e.token.type == "$END":
            raise _eof_error(text, source) from None
        raise NadroError(f"{source}:{e.line}: unexpected {e.token!s:.40} "
                         f"(expected one of {', '.join(sorted(e.expected))})") from None
    except UnexpectedCharacters as e:
        if text[e.pos_in_stream] == '"':
            raise NadroError(f"{source}:{e.line}: unterminated string") from None
        raise NadroError(f"{source}:{e.line}:{e.column}: unexpected character "
                         f"{text[e.pos_in_stream]!r}") from None
    except UnexpectedInput as e:  # pragma: no cover - lark's other input errors
        raise NadroError(f"{source}:{getattr(e, 'line', '?')}: {e.__class__.__name__}") from None
    return lib


def _eof_error(text: str, source: str) -> NadroError:
    found = _unclosed_group(text)
    last = text.count("\n") + 1
    if found is not None:
        line, head = found
        return NadroError(f"{source}:{line}: unterminated group {head} (still open at the end "
                          f"of the file, line {last})")
    return NadroError(f"{source}:{last}: unexpected end of file")


def parse_file(path: str | os.PathLike) -> Group:
    """Parse a Liberty file, plain or .gz."""
    return parse_text(read_text(path), str(path))


def parse_header_file(path: str | os.PathLike) -> Group:
    """Parse only the library header: the text before the first ``cell`` group, closed.

    For reading thresholds, units and operating conditions without parsing every cell.
    """
    import re

    text = read_text(path)
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: m.start()] if m else text
    if m:
        head += "\n}\n"
    return parse_text(head, f"{path} (header)")
