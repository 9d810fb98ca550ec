"""NLDM tables as numbers: ``cell_rise ("del_1_7_7") { index_1(...); index_2(...); values(...); }``."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import NadroError
from .model import Complex, Group, Value

# Liberty entry types that hold an NLDM timing table, by the quantity they hold.
DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TIMING_TABLES = DELAY_TABLES + TRANSITION_TABLES + CONSTRAINT_TABLES


@dataclass
class Table:
    """One table: its template name, axes and values (rows follow index_1, columns index_2)."""
    kind: str                # cell_rise, fall_transition, ...
    template: str            # del_1_7_7
    index_1: np.ndarray
    index_2: np.ndarray | None
    values: np.ndarray       # shape (len(index_1), len(index_2)) or (len(index_1),); a
                             # "scalar" table: shape (), index_1 empty, index_2 None

    @classmethod
    def from_group(cls, g: Group) -> "Table":
        def axis(name: str) -> np.ndarray | None:
            c = g.complex(name)
            if c is None:
                return None
            return np.array(c.values[0].numbers(), dtype=float)

        i1, i2 = axis("index_1"), axis("index_2")
        vals = g.complex("values")
        if vals is None:
            raise NadroError(f"{g.where()}: table has no values")
        rows = [v.numbers() for v in vals.values]
        if i1 is None and i2 is None and g.name == "scalar":
            # Liberty's built-in one-value template: one number, no axes
            flat = [x for r in rows for x in r]
            if len(flat) != 1:
                raise NadroError(f"{g.where()}: a scalar table has {len(flat)} values, not 1")
            return cls(g.type, "scalar", np.array([], dtype=float), None,
                       np.array(flat[0], dtype=float))
        if i1 is None:
            raise NadroError(f"{g.where()}: table has no index_1 (template axes are not read)")
        arr = np.array(rows, dtype=float)
        if i2 is None:
            arr = arr.reshape(-1)
            if arr.shape != (len(i1),):
                raise NadroError(f"{g.where()}: {arr.size} values for {len(i1)} index_1 points")
        elif arr.shape != (len(i1), len(i2)):
            raise NadroError(f"{g.where()}: values shape {arr.shape} does not match axes "
                             f"{len(i1)}x{len(i2)}")
        return cls(g.type, g.name, i1, i2, arr)

    def to_group(self, digits: int = 10) -> Group:
        """A Liberty group for this table; numbers are written with ``digits`` decimals."""
        fmt = f"{{:.{digits}f}}"

        def row(xs) -> Value:
            return Value(", ".join(fmt.format(float(x)) for x in xs), True)

        if self.template == "scalar":
            return Group(self.kind, [Value("scalar", True)],
                         [Complex("values", [row([float(self.values)])])])
        items = [Complex("index_1", [row(self.index_1)])]
        if self.index_2 is not None:
            items.append(Complex("index_2", [row(self.index_2)]))
            items.append(Complex("values", [row(r) for r in self.values]))
        else:
            items.append(Complex("values", [row(self.values)]))
        return Group(self.kind, [Value(self.template, True)], items)


def timing_tables(timing: Group) -> dict[str, Table]:
    """The timing tables of one ``timing`` group, by kind."""
    return {g.type: Table.from_group(g) for g in timing.groups() if g.type in TIMING_TABLES}
