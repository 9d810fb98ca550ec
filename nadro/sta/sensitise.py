"""The arc each stage of a drooped path takes, and the side inputs that sensitise it
(specification, section 8; the path decks of ``nadro correlate``).

OpenSTA's write_path_spice holds a gate's side inputs at values of its own choosing, which need
not sensitise the arc the STA path went through (einvp_1's enable left at 0 V, so the output never
switches; mux2i_1's select arcs).  nadro chooses them itself, for each stage of the path (an input
pin and edge of an instance, then its output pin and edge):

1. The timing groups of the instance's cell in its step library whose related_pin and pin are
   the stage's and which have a stimulus (nadro.char.arcs: the states of the side inputs that
   make the input edge give the output edge) for the stage's two edges.  Where the SDC (case
   analysis) or the netlist (a tie-off) holds a side input at a constant -- OpenSTA's
   ``pin_sim_logic_value`` of each input pin, listed with the path -- only the states that agree
   with it stay.
2. Of several such groups (hdll's when-split groups), the one whose delay the STA took: the
   greatest of their delays for the two edges at this instance (the droop run's arc dump, where
   each timing arc set carries its sdf_cond; the max path takes the greatest arc).
3. Of the group's states: its ``when`` gives one; a group without ``when`` that several states
   sensitise was written as the greatest over them (section 6), so the deck takes the state that
   is the greatest at most entries of that group's delay table for the output edge, read from
   the raw results of the libraries (``<libs>/raw/<library>.json``, written by ``nadro char``);
   without them, the first state, and the deck says so.
4. A three_state_enable stage starts its output at high impedance held at the rail opposite to
   its final one (an ``.ic``, as section 6 measures the arc); a three_state_disable stage cannot
   be correlated (a released output makes no driven edge): such a path is not run, and the
   report and ``nadro unmet`` say so.

Each choice is written out (:meth:`StageArc.text`) in the deck and the report.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

from ..char.arcs import DISABLE, ENABLE, Arc, cell_arcs, state_text
from ..errors import NadroError
from ..liberty.model import Group
from ..liberty.parser import parse_file

# OpenSTA's roles of the arc dump (nadro_dump_arcs) for each kind of stimulus.
ROLE = {"switch": "combinational", ENABLE: "tristate enable", DISABLE: "tristate disable"}
EDGE = {"^": "rise", "v": "fall", "rise": "rise", "fall": "fall"}


@dataclass
class StageArc:
    """The arc of one stage of a path and the side inputs that sensitise it."""
    instance: str
    cell: str                       # kit cell name
    library: str                    # the instance's step library
    input_pin: str
    input_edge: str                 # rise | fall
    output_pin: str
    output_edge: str
    group: str                      # the timing group (nadro.char.arcs.Arc.label)
    kind: str                       # switch | enable | disable (nadro.char.arcs)
    side: dict[str, int] = field(default_factory=dict)
    how: str = ""                   # why these side inputs
    start_level: int | None = None  # enable: the output's value at high impedance (held by .ic)

    @property
    def correlatable(self) -> bool:
        return self.kind != DISABLE

    def text(self) -> str:
        side = state_text(tuple(self.side.items()))
        return (f"{self.instance} ({self.cell}, {self.library}): {self.input_pin} "
                f"{self.input_edge} -> {self.output_pin} {self.output_edge}, timing group "
                f"{self.group}; side inputs {side} ({self.how})"
                + (f"; output starts at high impedance, held at "
                   f"{'the supply' if self.start_level else '0 V'}"
                   if self.start_level is not None else ""))


class Sensitiser:
    """Chooses each stage's arc and side inputs for one droop run (module docstring).

    ``libraries`` maps each instance to (its step library's name, path); ``arc_dump`` is the
    droop run's arc dump (nadro.droop.sdf.read_arc_dump); ``raw_folder`` holds the raw results
    of the libraries (None: not available)."""

    def __init__(self, cells: Mapping[str, str], libraries: Mapping[str, tuple[str, Path]],
                 arc_dump: list, raw_folder: Path | None):
        self.cells = dict(cells)
        self.libraries = dict(libraries)
        self.dump = {i.name: i for i in arc_dump}
        self.raw_folder = raw_folder
        self._libs: dict[Path, Group] = {}
        self._arcs: dict[tuple[Path, str], list[Arc]] = {}
        self._raw: dict[str, dict | None] = {}

    # -- the library and its arcs ---------------------------------------------------------
    def _lib(self, path: Path) -> Group:
        if path not in self._libs:
            self._libs[path] = parse_file(path)
        return self._libs[path]

    def arcs(self, instance: str) -> list[Arc]:
        name, path = self.libraries[instance]
        key = (path, self.cells[instance])
        if key not in self._arcs:
            try:
                self._arcs[key] = cell_arcs(self._lib(path), self.cells[instance])
            except NadroError as e:
                raise NadroError(f"instance {instance}: {e}") from None
        return self._arcs[key]

    def _sdf_cond(self, instance: str, arc: Arc) -> str:
        _, path = self.libraries[instance]
        cell = self._lib(path).cell(self.cells[instance])
        timing = [t for p in cell.groups("pin") if p.name == arc.pin
                  for t in p.groups("timing")][arc.position]
        return timing.attr("sdf_cond") or ""

    def _raw_record(self, library: str) -> dict | None:
        if library not in self._raw:
            rec = None
            if self.raw_folder is not None:
                path = self.raw_folder / f"{library}.json"
                if path.is_file():
                    try:
                        rec = json.loads(path.read_text(encoding="utf-8"))
                    except ValueError as e:
                        raise NadroError(f"{path}: not a raw results file: {e}") from None
            self._raw[library] = rec
        return self._raw[library]

    # -- the choice ---------------------------------------------------------------------------
    def stage(self, instance: str, input_pin: str, input_edge: str, output_pin: str,
              output_edge: str, constants: Mapping[str, str]) -> StageArc:
        """The arc and side inputs of one stage; ``constants`` maps the instance's input pins to
        their constant value ('0', '1' or 'X')."""
        ie, oe = EDGE[input_edge], EDGE[output_edge]
        where = (f"instance {instance} ({self.cells.get(instance, '?')}): {input_pin} {ie} -> "
                 f"{output_pin} {oe}")
        if instance not in self.cells or instance not in self.libraries:
            raise NadroError(f"{where}: not an instance of the droop run")
        fixed = {p: int(v) for p, v in constants.items() if v in ("0", "1")}
        candidates: list[tuple[Arc, list]] = []
        held_out: list[str] = []
        for a in self.arcs(instance):
            if a.related_pin != input_pin or a.pin != output_pin:
                continue
            stims = [s for s in a.stimuli if s.input_rises == (ie == "rise")
                     and s.output_rises == (oe == "rise")]
            if not stims:
                continue
            ok = [s for s in stims if all(dict(s.side).get(p, v) == v for p, v in fixed.items())]
            if not ok:
                held_out.append(f"{a.label()} (its states {', '.join(s.side_text() for s in stims)} "
                                "disagree with the constants)")
                continue
            candidates.append((a, ok, len(stims)))
        if not candidates:
            consts = ", ".join(f"{p}={v}" for p, v in sorted(fixed.items())) or "none"
            raise NadroError(f"{where}: no timing group of the library sensitises this stage "
                             f"(constant inputs: {consts}"
                             + (f"; {'; '.join(held_out)}" if held_out else "") + ")")
        arc, stims, before = candidates[0]
        how = []
        if len(candidates) > 1:
            arc, stims, before, delay = self._slowest(instance, candidates, ie, oe, where)
            how.append(f"of {len(candidates)} timing groups the one whose delay the STA took "
                       f"({delay * 1e9:.6f} ns, the greatest)")
        if len(stims) == 1:
            st = stims[0]
            how.append(f"its when {arc.when}" if arc.when else
                       "the only state that sensitises it" if before == 1 else
                       f"the one state of its {before} left by the constant inputs")
        else:
            st, why = self._worst_state(instance, arc, stims, oe)
            how.append(why)
        if fixed:
            how.append("constant inputs " + ", ".join(f"{p}={v}" for p, v in sorted(fixed.items())))
        start = None
        if st.kind == ENABLE:
            start = 0 if st.output_rises else 1
        name, _ = self.libraries[instance]
        return StageArc(instance, self.cells[instance], name, input_pin, ie, output_pin, oe,
                        arc.label(), st.kind, dict(st.side), "; ".join(how), start)

    def _slowest(self, instance: str, candidates, ie: str, oe: str, where: str):
        """The candidate whose arc at this instance has the greatest max delay for the edges."""
        inst = self.dump.get(instance)
        if inst is None:
            raise NadroError(f"{where}: the droop run's arc dump has no instance {instance}")
        best = None
        for arc, stims, before in candidates:
            cond = self._sdf_cond(instance, arc)
            role = ROLE[stims[0].kind]
            found = [d for e in inst.edges
                     if e.from_pin == arc.related_pin and e.to_pin == arc.pin and e.cond == cond
                     and e.role == role and e.sense == arc.timing_sense
                     for fe, te, _, d in e.arcs if fe == ie and te == oe]
            if len(found) != 1:
                raise NadroError(f"{where}: timing group {arc.label()} (sdf_cond {cond!r}) has "
                                 f"{len(found)} arcs in the droop run's arc dump, not one")
            if best is None or found[0] > best[3]:
                best = (arc, stims, before, found[0])
        return best

    def _worst_state(self, instance: str, arc: Arc, stims, oe: str):
        """The state that is the greatest at most entries of the group's delay table for the
        output edge (the raw results), else the first, with the reason."""
        name, _ = self.libraries[instance]
        kind = "cell_rise" if oe == "rise" else "cell_fall"
        rec = self._raw_record(name)
        counts = None
        if rec is not None:
            for a in rec.get("cells", {}).get(self.cells[instance], []):
                if a.get("label") == arc.label():
                    counts = a.get("greatest_from", {}).get(kind)
        if not counts:
            return stims[0], (f"the first of its {len(stims)} states: no raw results of "
                              f"{name} in {self.raw_folder} say which is the greatest")
        by_text = {s.side_text(): s for s in stims}
        best = max((n for n in counts if n in by_text), key=lambda n: counts[n], default=None)
        if best is None:
            raise NadroError(f"instance {instance}: the raw results of {name} name no state of "
                             f"{arc.label()} that sensitises this stage")
        total = sum(counts.values())
        return by_text[best], (f"of its {len(stims)} states the greatest at {counts[best]} of "
                               f"{total} entries of {kind} ({name} raw results)")
