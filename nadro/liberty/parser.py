"""Liberty parser: the lark grammar in ``liberty.lark``, built once, and a Transformer whose
methods are named after the grammar's rules and build the :mod:`model` tree directly."""
from __future__ import annotations

import os
from functools import lru_cache
from pathlib import Path

from lark import Lark, Token, Transformer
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


def _unclosed_group_line(text: str) -> int | None:
    """Line of the innermost '{' left open at the end of ``text`` (strings and comments skipped)."""
    stack: list[int] = []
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
            stack.append(line)
        elif ch == "}" and stack:
            stack.pop()
        i += 1
    return stack[-1] if stack else None


def parse_text(text: str, source: str = "<string>") -> Group:
    """Parse Liberty text into a :class:`Group` (the library).  Errors name source and line."""
    parser = _parser()
    _TRANSFORMER.source = source
    try:
        lib = parser.parse(text)
    except UnexpectedEOF as e:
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
    line = _unclosed_group_line(text)
    last = text.count("\n") + 1
    if line is not None:
        return NadroError(f"{source}:{line}: unterminated group (opened at line {line}, "
                          f"still open at end of file, line {last})")
    return NadroError(f"{source}:{last}: unexpected end of file")


def parse_file(path: str | os.PathLike) -> Group:
    """Parse a Liberty file, plain or .gz."""
    return parse_text(read_text(path), str(path))
