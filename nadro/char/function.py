"""Liberty function strings (``function``, ``when``): parse with the grammar in ``function.lark``,
evaluate, and find the side-input values that sensitise an arc (Boolean difference).

An expression is a small tree of tuples: ``("pin", name)``, ``("const", 0|1)``,
``("not", e)``, ``("and", a, b)``, ``("or", a, b)``, ``("xor", a, b)``.
"""
from __future__ import annotations

import itertools
from functools import lru_cache
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import LarkError, UnexpectedCharacters, UnexpectedInput

from ..errors import NadroError

GRAMMAR = Path(__file__).with_name("function.lark")

Expr = tuple


class _ToTuple(Transformer):
    def pin(self, c):
        return ("pin", str(c[0]))

    def const(self, c):
        return ("const", int(str(c[0])))

    def not_op(self, c):
        return ("not", c[0])

    def and_op(self, c):
        return ("and", c[0], c[1])

    def or_op(self, c):
        return ("or", c[0], c[1])

    def xor_op(self, c):
        return ("xor", c[0], c[1])


@lru_cache(maxsize=1)
def _parser() -> Lark:
    return Lark(GRAMMAR.read_text(), parser="lalr", transformer=_ToTuple())


@lru_cache(maxsize=4096)
def parse(text: str, where: str = "function") -> Expr:
    """Parse a Liberty Boolean expression; a malformed one is an error naming ``where``."""
    if not text or not text.strip():
        raise NadroError(f"{where}: empty Boolean expression")
    try:
        return _parser().parse(text)
    except UnexpectedCharacters as e:
        raise NadroError(f"{where}: {text!r}: unexpected character {text[e.pos_in_stream]!r} "
                         f"at column {e.column}") from None
    except UnexpectedInput as e:
        raise NadroError(f"{where}: {text!r}: not a Boolean expression "
                         f"(column {getattr(e, 'column', '?')})") from None
    except LarkError as e:  # pragma: no cover - other lark failures
        raise NadroError(f"{where}: {text!r}: {e.__class__.__name__}") from None


def pins(expr: Expr) -> set[str]:
    kind = expr[0]
    if kind == "pin":
        return {expr[1]}
    if kind == "const":
        return set()
    return set().union(*(pins(e) for e in expr[1:]))


def evaluate(expr: Expr, values: dict[str, int]) -> int:
    kind = expr[0]
    if kind == "pin":
        try:
            return 1 if values[expr[1]] else 0
        except KeyError:
            raise NadroError(f"no value for pin {expr[1]}") from None
    if kind == "const":
        return expr[1]
    if kind == "not":
        return 1 - evaluate(expr[1], values)
    a, b = evaluate(expr[1], values), evaluate(expr[2], values)
    if kind == "and":
        return a & b
    if kind == "or":
        return a | b
    if kind == "xor":
        return a ^ b
    raise NadroError(f"unknown expression node {kind!r}")  # pragma: no cover


def _parsed(function: str, when: str | None, three_state: str | None, related: str,
            inputs: list[str], where: str) -> tuple[Expr, Expr | None, Expr | None]:
    """The parsed function, when and three_state of an arc, checked against the cell's inputs:
    a pin that is not an input, a related pin that is not one, or a when that names the related
    pin is an error naming ``where``."""
    f = parse(function, where)
    w = parse(when, where + " when") if when else None
    z = parse(three_state, where + " three_state") if three_state else None
    unknown = (pins(f) | (pins(w) if w else set()) | (pins(z) if z else set())) - set(inputs)
    if unknown:
        raise NadroError(f"{where}: names pins that are not inputs of the cell: "
                         f"{', '.join(sorted(unknown))}")
    if related not in inputs:
        raise NadroError(f"{where}: related pin {related} is not an input of the cell")
    if w is not None and related in pins(w):
        raise NadroError(f"{where}: when {when!r} names the related pin {related}")
    return f, w, z


def sensitising(function: str, related: str, inputs: list[str], when: str | None = None,
                sense: str = "non_unate", where: str = "function",
                three_state: str | None = None) -> list[dict[str, int]]:
    """Every assignment of the side inputs (``inputs`` without ``related``) under which the
    output follows ``related`` (the Boolean difference df/d(related) is 1), that satisfies
    ``when`` if given, and whose direction matches ``sense`` (positive_unate: the output rises
    with the input; negative_unate: it falls; non_unate: either).  In the order of ``inputs``,
    0 before 1.  With ``three_state`` (the output pin's high-impedance condition) only
    assignments that keep the output driven for both values of ``related`` are kept."""
    f, w, z = _parsed(function, when, three_state, related, inputs, where)
    side = [p for p in inputs if p != related]
    out: list[dict[str, int]] = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        vals = dict(zip(side, bits))
        if w is not None and not evaluate(w, vals):
            continue
        if z is not None and (evaluate(z, {**vals, related: 0}) or evaluate(z, {**vals, related: 1})):
            continue
        lo = evaluate(f, {**vals, related: 0})
        hi = evaluate(f, {**vals, related: 1})
        if lo == hi:
            continue
        if sense == "positive_unate" and not hi:
            continue
        if sense == "negative_unate" and hi:
            continue
        out.append(vals)
    return out


def three_state_sides(function: str, three_state: str, related: str, inputs: list[str],
                      when: str | None, enable: bool, output_rises: bool,
                      where: str = "function") -> list[tuple[dict[str, int], bool]]:
    """The side-input assignments of a three-state arc and its input edge, in the order of
    ``inputs``, 0 before 1: assignments that satisfy ``when``, under which ``related`` toggles the
    output between high impedance (``three_state`` true) and driven, and under which the driven
    value is the one the output edge needs: for an enable (``enable``), the value the output
    reaches (1 for a rising output); for a disable, the value it leaves (0 for a rising output,
    0 -> Z).  Each comes with the input edge (True: rising) that enables or disables."""
    f, w, z = _parsed(function, when, three_state, related, inputs, where)
    if z is None:
        z = parse(three_state, where + " three_state")     # an empty three_state: the error
    side = [p for p in inputs if p != related]
    driven_value = output_rises if enable else not output_rises
    out: list[tuple[dict[str, int], bool]] = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        vals = dict(zip(side, bits))
        if w is not None and not evaluate(w, vals):
            continue
        z0, z1 = evaluate(z, {**vals, related: 0}), evaluate(z, {**vals, related: 1})
        if z0 == z1:
            continue
        driven = 0 if not z0 else 1            # the related pin's value that drives the output
        if evaluate(f, {**vals, related: driven}) != int(driven_value):
            continue
        # enable: the input ends at the driving value; disable: it starts there
        input_rises = bool(driven) if enable else not driven
        out.append((vals, input_rises))
    return out
