"""A neutral Liberty tree: groups, simple attributes, complex attributes and values.

Values keep their text exactly as written (numbers are not converted) and whether they were
quoted, so that parse -> write -> parse gives an identical tree.  Helpers read numbers where a
caller needs them (``Value.number``, :mod:`nadro.liberty.tables`).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Iterator, Union

from ..errors import NadroError


@dataclass(eq=True)
class Value:
    text: str
    quoted: bool = False

    def number(self) -> float:
        try:
            return float(self.text)
        except ValueError:
            raise NadroError(f"not a number: {self.text!r}") from None

    def numbers(self) -> list[float]:
        """A quoted list such as "0.01, 0.02" as floats."""
        try:
            return [float(x) for x in self.text.replace("\\\n", " ").split(",") if x.strip()]
        except ValueError:
            raise NadroError(f"not a list of numbers: {self.text[:60]!r}") from None


@dataclass(eq=True)
class Attribute:
    """Simple attribute: ``name : value ;``."""
    name: str
    value: Value
    line: int = field(default=0, compare=False, repr=False)


@dataclass(eq=True)
class Complex:
    """Complex attribute: ``name ( v1, v2, ... ) ;`` (also ``define(...)``, ``index_1(...)``)."""
    name: str
    values: list[Value]
    line: int = field(default=0, compare=False, repr=False)


Item = Union["Group", Attribute, Complex]


@dataclass(eq=True)
class Group:
    """Group: ``type ( args ) { items }`` such as ``cell ("sky130_fd_sc_hd__nand3_4") { ... }``."""
    type: str
    args: list[Value]
    items: list[Item] = field(default_factory=list)
    line: int = field(default=0, compare=False, repr=False)
    source: str = field(default="", compare=False, repr=False)

    # --- naming ---------------------------------------------------------------
    @property
    def name(self) -> str:
        return self.args[0].text if self.args else ""

    def where(self) -> str:
        loc = f"{self.source}:{self.line}" if self.source else f"line {self.line}"
        return f"{loc}: {self.type}({self.name})"

    # --- children -------------------------------------------------------------
    def groups(self, type: str | None = None) -> Iterator["Group"]:
        for it in self.items:
            if isinstance(it, Group) and (type is None or it.type == type):
                yield it

    def group(self, type: str, name: str | None = None) -> "Group":
        """The one child group of ``type`` (and ``name``); an error when absent."""
        for g in self.groups(type):
            if name is None or g.name == name:
                return g
        what = f"{type}({name})" if name is not None else type
        raise NadroError(f"{self.where()}: no {what} group")

    def find_group(self, type: str, name: str | None = None) -> "Group | None":
        for g in self.groups(type):
            if name is None or g.name == name:
                return g
        return None

    def attributes(self) -> Iterator[Attribute]:
        for it in self.items:
            if isinstance(it, Attribute):
                yield it

    def complexes(self, name: str | None = None) -> Iterator[Complex]:
        for it in self.items:
            if isinstance(it, Complex) and (name is None or it.name == name):
                yield it

    def attr(self, name: str, default: str | None = None) -> str | None:
        """Text of the simple attribute ``name`` (the last one when repeated), or ``default``."""
        found = default
        for it in self.items:
            if isinstance(it, Attribute) and it.name == name:
                found = it.value.text
        return found

    def require(self, name: str) -> str:
        value = self.attr(name)
        if value is None:
            raise NadroError(f"{self.where()}: no attribute {name}")
        return value

    def number(self, name: str) -> float:
        text = self.require(name)
        try:
            return float(text)
        except ValueError:
            raise NadroError(f"{self.where()}: {name} is not a number: {text!r}") from None

    def set_attr(self, name: str, text: str, quoted: bool | None = None) -> None:
        """Set a simple attribute in place (keeping its position), or append it."""
        for it in self.items:
            if isinstance(it, Attribute) and it.name == name:
                q = it.value.quoted if quoted is None else quoted
                it.value = Value(text, q)
                return
        self.items.append(Attribute(name, Value(text, bool(quoted))))

    def complex(self, name: str) -> Complex | None:
        for it in self.items:
            if isinstance(it, Complex) and it.name == name:
                return it
        return None

    def walk(self) -> Iterator["Group"]:
        """This group and every group below it, depth first."""
        yield self
        for g in self.groups():
            yield from g.walk()

    # --- library conveniences -------------------------------------------------
    def cells(self) -> Iterator["Group"]:
        return self.groups("cell")

    def cell(self, name: str) -> "Group":
        return self.group("cell", name)


Library = Group
