"""Delay and transition sweeps (specification, section 6).

One :class:`Sweep` is one ngspice run: one arc of one cell, one input edge, one supply, every
(input slew, output load) point that the arc's tables of that output edge need.  Per point:

* the input under test is a linear ramp from rail to rail whose time between the kit's slew
  thresholds (slew_lower/upper_threshold_pct_rise/fall) is the index value times
  slew_derate_from_library; it starts at :data:`T0`;
* the output carries the index_2 capacitance (in capacitive_load_unit);
* side inputs are held at the values of :attr:`nadro.char.arcs.Arc.side`; the power and well
  pins (pg_type primary_power, backup_power, nwell) at the supply under test, the ground pins
  (primary_ground, backup_ground, pwell) at 0;
* ``.temp`` is the kit header's nom_temperature; the models are those of the corner's section;
* the window is found with ngspice's own step control, doubling from :func:`first_window`
  until the output has passed halfway from its last slew threshold to the rail; then the
  measured transient runs with a maximum step of window / :data:`WINDOW_STEPS`, and at most
  ramp / :data:`RAMP_STEPS` (tests/test_char_timestep.py halves it for nand3_4 A->Y in both kits
  at 1.80 V, both input edges, at the four corners and the middle point of the table, and
  requires that no delay or transition moves by more than 0.1 ps there; other arcs, cells and
  supplies are not run at the halved step);
* delay is the output crossing its output threshold minus the input crossing its input
  threshold (both in percent of the supply under test); transition is the time between the
  output's slew thresholds divided by slew_derate_from_library.

Values are in the kit's time_unit.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import NadroError
from ..kits import Kit
from ..liberty.model import Group
from ..spice import deck
from ..spice.measures import parse_points
from ..spice.netlist import CellNetlist
from ..spice.runner import NgspiceRunner
from ..supply import tag
from .arcs import Arc
from ..liberty.header import Header

T0 = 10e-12            # s: the ramp starts here
WINDOW_STEPS = 1000    # maximum step = window / WINDOW_STEPS ...
RAMP_STEPS = 20        # ... and at most ramp / RAMP_STEPS
COARSE_STEPS = 100     # window search: step = window / COARSE_STEPS
MAX_TRIES = 12         # window search: at most this many doublings (a count, not seconds)
MEASURES = ("t_in", "t_out", "t_lo", "t_hi")


DELAY_KIND = {True: "cell_rise", False: "cell_fall"}
TRANSITION_KIND = {True: "rise_transition", False: "fall_transition"}


@dataclass(frozen=True)
class Measured:
    """One point: delay and transition in time_unit, and the raw crossing times in s."""
    delay: float
    transition: float
    raw: dict = field(default_factory=dict, compare=False)


@dataclass
class Sweep:
    kit: Kit
    corner: str
    header: Header
    cell: Group                 # the kit Liberty cell
    netlist: CellNetlist
    arc: Arc
    input_rises: bool
    supply: float
    points: list[tuple[float, float]]   # (slew in time_unit, load in cap unit)
    models: Path
    step_scale: float = 1.0

    # -- naming ----------------------------------------------------------------------------
    @property
    def output_rises(self) -> bool:
        if self.arc.output_rises_with_input is None:
            raise NadroError(f"{self.what}: the arc's side inputs are not known")
        return self.input_rises == self.arc.output_rises_with_input

    @property
    def what(self) -> str:
        edge = "rise" if self.input_rises else "fall"
        return (f"kit {self.kit.name}, cell {self.arc.cell}, arc {self.arc.label()}, "
                f"input {edge}, supply {self.supply:.4f} V, corner {self.corner}")

    @property
    def label(self) -> str:
        edge = "rise" if self.input_rises else "fall"
        return (f"{self.kit.name} {self.kit.base(self.arc.cell)} {self.arc.related_pin}->"
                f"{self.arc.pin}#{self.arc.position} in-{edge} {self.supply:.4f} V")

    @property
    def name(self) -> str:
        edge = "rise" if self.input_rises else "fall"
        return (f"delay__{self.kit.name}__{self.kit.base(self.arc.cell)}__{self.arc.key()}__"
                f"in{edge}__{tag(self.supply)}")

    def point_ids(self) -> dict[str, str]:
        unit = self.header.time_unit
        cap = self.header.capacitive_load_unit
        return {f"p{i:03d}": f"slew {s:g} [{unit}], load {c:g} [{cap}]"
                for i, (s, c) in enumerate(self.points)}

    # -- the deck ----------------------------------------------------------------------------
    def _levels(self) -> dict[str, object]:
        h, v = self.header, self.supply
        out_rise = self.output_rises
        lo, hi = h.slew_thresholds(out_rise)
        settle = (lo / 2) if not out_rise else (1 - (1 - hi) / 2)
        return dict(
            v_start=deck.number(0.0 if self.input_rises else v),
            v_end=deck.number(v if self.input_rises else 0.0),
            v_in=deck.number(h.input_threshold(self.input_rises) * v),
            v_out=deck.number(h.output_threshold(out_rise) * v),
            v_lo=deck.number(lo * v),
            v_hi=deck.number(hi * v),
            in_edge="rise" if self.input_rises else "fall",
            out_edge="rise" if out_rise else "fall",
            settle_op="gt" if out_rise else "lt",
            v_settle=deck.number(settle * v),
        )

    def circuit_nets(self) -> tuple[list[str], str]:
        """Source lines and the instance line of the cell under test."""
        lines = deck.cell_sources(self.netlist, self.cell, self.supply, dict(self.arc.side),
                                  self.arc.related_pin, self.what)
        if self.arc.pin not in self.netlist.ports:
            raise NadroError(f"{self.what}: pin {self.arc.pin} is not a port of the netlist "
                             f"{self.netlist.source}")
        instance = f"xdut {' '.join(self.netlist.ports)} {self.netlist.name}"
        return lines, instance

    def deck_text(self) -> str:
        h = self.header
        levels = self._levels()
        blocks = []
        ids = self.point_ids()
        for (pid, desc), (slew, load) in zip(ids.items(), self.points):
            ramp = h.ramp_time(slew, self.input_rises)
            t1 = T0 + ramp
            blocks.append(deck.render(
                "delay_point", id=pid, what=desc, load=deck.number(load * h.cap_unit_f),
                t0=deck.number(T0), t1=deck.number(t1), tstop0=deck.number(2 * t1 + 20e-12),
                coarse_steps=COARSE_STEPS, max_tries=MAX_TRIES, window_steps=WINDOW_STEPS,
                ramp_steps=RAMP_STEPS, tmax_ramp=deck.number(ramp / RAMP_STEPS),
                step_scale=deck.number(self.step_scale), rel_net=self.arc.related_pin,
                out_net=self.arc.pin, **levels))
        sources, instance = self.circuit_nets()
        slew0, load0 = self.points[0]
        return deck.render(
            "delay", title=self.what, models=self.models, netlist=self.netlist.text.rstrip(),
            temp=deck.number(h.nom_temperature), sources="\n".join(sources),
            rel_net=self.arc.related_pin, out_net=self.arc.pin,
            t0=deck.number(T0), t1=deck.number(T0 + h.ramp_time(slew0, self.input_rises)),
            v_start=levels["v_start"], v_end=levels["v_end"], instance=instance,
            load=deck.number(load0 * h.cap_unit_f), points="\n".join(blocks))

    # -- running -----------------------------------------------------------------------------
    def run(self, runner: NgspiceRunner) -> "SweepResult":
        ids = self.point_ids()
        name = self.name if self.step_scale == 1.0 else f"{self.name}__x{self.step_scale:g}"
        result = runner.run(self.deck_text(), name, self.what, ids)
        got = parse_points(result.stdout, {pid: MEASURES for pid in ids}, self.what, ids,
                           str(result.out))
        h = self.header
        out_rise = self.output_rises
        values: dict[tuple[float, float], Measured] = {}
        transients = 0
        for (pid, desc), pt in zip(ids.items(), self.points):
            r = got[pid]
            vals = r.values
            delay = (vals["t_out"] - vals["t_in"]) / h.time_unit_s
            span = (vals["t_hi"] - vals["t_lo"]) if out_rise else (vals["t_lo"] - vals["t_hi"])
            if span <= 0:
                raise NadroError(f"{self.what}, point {pid} ({desc}): the output crosses its "
                                 f"slew thresholds in the wrong order ({result.out})")
            transition = span / h.slew_derate_from_library / h.time_unit_s
            values[pt] = Measured(delay, transition, dict(vals, window=r.window, tries=r.tries))
            transients += 1 + (r.tries or 0) + 1
        return SweepResult(self, values, result.seconds, transients)


@dataclass
class SweepResult:
    sweep: Sweep
    values: dict[tuple[float, float], Measured]
    seconds: float
    transients: int     # every tran command of the run (window search and measurement)
