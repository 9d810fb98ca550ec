"""Delay and transition sweeps (specification, section 6).

One :class:`Sweep` is one ngspice run: one arc of one cell, one stimulus (input edge, output edge
and side inputs: :class:`nadro.char.arcs.Stimulus`), one supply, every (input slew, output load)
point that the arc's tables of that output edge need.  Per point:

* the input under test is a linear ramp from rail to rail whose time between the kit's slew
  thresholds (slew_lower/upper_threshold_pct_rise/fall) is the index value times
  slew_derate_from_library; it starts at :data:`T0`;
* the output carries the index_2 capacitance (in capacitive_load_unit);
* side inputs are held at the values of the stimulus; the power and well
  pins (pg_type primary_power, backup_power, nwell) at the supply under test, the ground pins
  (primary_ground, backup_ground, pwell) at 0;
* ``.temp`` is the kit header's nom_temperature; the models are those of the corner's section;
* the window is searched with coarse transients (window / :data:`COARSE_STEPS`, ngspice's own
  step control), doubling from 2 x (ramp end) + 20 ps until the output has passed halfway from
  its last slew threshold to the rail (at most :data:`MAX_TRIES` doublings); along a row of the
  table (one input slew, loads rising) the search starts at the doubling where the previous
  point settled, since a larger load settles no sooner.  The measured transient then runs to
  :data:`WINDOW_MARGIN` x the coarse run's settling time, with a maximum step of that window /
  :data:`WINDOW_STEPS`, at most ramp / :data:`RAMP_STEPS` and at most the coarse run's output
  slew span / :data:`SPAN_STEPS` (the last keeps a sharp output edge resolved when a slow input
  makes the window long: hd buf_8 at a 5 ns slew).  tests/test_char_timestep.py halves every
  maximum step for the first timing group of every listed cell and every three-state group of
  einvp_1, in both kits at 1.80 V, every stimulus, at the four corners and the middle point of
  the table, and requires that no delay or transition moves by more than 0.1 ps there; other
  timing groups, points and supplies are not run at the halved step;
* delay is the output crossing its output threshold minus the input crossing its input
  threshold (both in percent of the supply under test); transition is the time between the
  output's slew thresholds divided by slew_derate_from_library.

Three-state arcs (section 6):

* three_state_enable is measured as above from the enable's threshold, the output starting at
  high impedance held at the opposite rail (``.ic`` on the output node: the operating point
  holds it there, the transient releases it);
* three_state_disable: the disable delay belongs to the driver letting go, not to the net, so
  the output carries no load capacitor, only the resistor :data:`DISABLE_RESISTOR_OHM` to the
  opposite rail; one point per input transition (its load written 0: :data:`DISABLE_LOAD`), and
  its value stands for every load of the table's load axis (:func:`nadro.char.run.arc_tables`;
  the kit table's axes are kept).  The driven level is the operating point's output voltage
  (the driver against the resistor); the delay ends when the output has moved
  :data:`nadro.limits.DISABLE_MOVE_PCT` of the supply from that level.  The window doubles until
  the output has moved twice that.  No transition is measured: a released output has no
  driven edge, and the kit's scalar transition of a disable arc is not written (no kit table is
  copied).  (why 100 kOhm: docs/measurements.md, 'disable resistor')

Values are in the kit's time_unit.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import NadroError
from ..kits import Kit
from ..liberty.model import Group
from ..spice import deck
from ..spice.measures import parse_points
from ..spice.netlist import CellNetlist
from ..tools.ngspice import NgspiceRunner
from ..supply import tag
from .arcs import DISABLE, ENABLE, Arc, Stimulus
from ..liberty.header import Header
from ..limits import DISABLE_MOVE_PCT

T0 = 10e-12            # s: the ramp starts here
WINDOW_STEPS = 600     # maximum step = window / WINDOW_STEPS ...
WINDOW_MARGIN = 1.2    # measurement window = WINDOW_MARGIN x the coarse run's settling time
SPAN_STEPS = 25        # ... and at most the coarse run's output slew span / SPAN_STEPS
RAMP_STEPS = 20        # ... and at most ramp / RAMP_STEPS
COARSE_STEPS = 100     # window search: step = window / COARSE_STEPS
MAX_TRIES = 12         # window search: at most this many doublings (a count, not seconds)
MAX_STEPS = 200000     # a measured transient of more steps (window / maximum step) is not run:
                       # the point is an error naming the count (a bound by count, never time)
MEASURES = ("t_in", "t_out", "t_lo", "t_hi")
DISABLE_MEASURES = ("t_in", "t_out", "v_drv")
# why this value: docs/measurements.md, 'disable resistor'
DISABLE_RESISTOR_OHM = 100e3    # three_state_disable: the resistor to the opposite rail
DISABLE_LOAD = 0.0              # three_state_disable: no load capacitor (the point's load)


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
    stimulus: Stimulus
    supply: float
    points: list[tuple[float, float]]   # (slew in time_unit, load in cap unit)
    models: Path
    step_scale: float = 1.0

    # -- naming ----------------------------------------------------------------------------
    @property
    def input_rises(self) -> bool:
        return self.stimulus.input_rises

    @property
    def output_rises(self) -> bool:
        return self.stimulus.output_rises

    @property
    def disable(self) -> bool:
        return self.stimulus.kind == DISABLE

    @property
    def several_states(self) -> bool:
        """Whether the arc has other stimuli of this input and output edge (other side-input
        states, each measured: section 6)."""
        return sum(1 for s in self.arc.stimuli if s.input_rises == self.input_rises
                   and s.output_rises == self.output_rises) > 1

    @property
    def what(self) -> str:
        return (f"kit {self.kit.name}, cell {self.arc.cell}, arc {self.arc.label()}, "
                f"{self.stimulus.label()} (side inputs {self.stimulus.side_text()}), supply "
                f"{self.supply:.4f} V, corner {self.corner}")

    @property
    def label(self) -> str:
        state = f" ({self.stimulus.side_text()})" if self.several_states else ""
        return (f"{self.kit.name} {self.kit.base(self.arc.cell)} {self.arc.related_pin}->"
                f"{self.arc.pin}#{self.arc.position} {self.stimulus.label()}{state} "
                f"{self.supply:.4f} V")

    @property
    def name(self) -> str:
        i = "rise" if self.input_rises else "fall"
        o = "rise" if self.output_rises else "fall"
        state = ("__" + "_".join(f"{p}{v}" for p, v in self.stimulus.side)
                 if self.several_states else "")
        return (f"delay__{self.kit.name}__{self.kit.base(self.arc.cell)}__{self.arc.key()}__"
                f"in{i}_out{o}{state}__{tag(self.supply)}")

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
        move = DISABLE_MOVE_PCT / 100.0
        return dict(
            v_move=deck.number((move if out_rise else -move) * v),
            v_move_settle=deck.number((2 * move if out_rise else -2 * move) * v),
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
        lines = deck.cell_sources(self.netlist, self.cell, self.supply,
                                  dict(self.stimulus.side), self.arc.related_pin, self.what)
        if self.arc.pin not in self.netlist.ports:
            raise NadroError(f"{self.what}: pin {self.arc.pin} is not a port of the netlist "
                             f"{self.netlist.source}")
        # the output's start (section 6): at high impedance held at the opposite rail
        # (enable), or released toward it through the resistor (disable)
        if self.stimulus.kind == ENABLE:
            # enabled to the rail it rises (falls) to: it starts at the other one
            start = 0.0 if self.output_rises else self.supply
            lines.append(f".ic v({self.arc.pin})={deck.number(start)}")
        elif self.disable:
            # released from the driven level toward the rail it rises (falls) to: 0 -> Z is a
            # cell_rise, pulled up; 1 -> Z a cell_fall, pulled down
            toward = self.supply if self.output_rises else 0.0
            lines.append(f"v_pull pull 0 {deck.number(toward)}")
            lines.append(f"r_pull {self.arc.pin} pull {deck.number(DISABLE_RESISTOR_OHM)}")
        instance = f"xdut {' '.join(self.netlist.ports)} {self.netlist.name}"
        return lines, instance

    def load_element(self, load: float) -> str:
        """The output's load capacitor (altered per point), or for a disable run the line that
        says there is none (section 6)."""
        if self.disable:
            return ("* no load capacitor: three_state_disable is measured with the output "
                    "carrying only the resistor (section 6)")
        return f"cload {self.arc.pin} 0 {deck.number(load * self.header.cap_unit_f)}"

    def deck_text(self) -> str:
        h = self.header
        levels = self._levels()
        blocks = []
        ids = self.point_ids()
        if self.disable and any(load != DISABLE_LOAD for _, load in self.points):
            raise NadroError(f"{self.what}: a three_state_disable run has no load capacitor; "
                             f"its points must carry load {DISABLE_LOAD:g}, not "
                             f"{sorted({c for _, c in self.points})}")
        previous_slew = None
        for (pid, desc), (slew, load) in zip(ids.items(), self.points):
            row_start = 1 if slew != previous_slew else 0
            previous_slew = slew
            ramp = h.ramp_time(slew, self.input_rises)
            t1 = T0 + ramp
            blocks.append(deck.render(
                "delay_point_disable" if self.disable else "delay_point", id=pid, what=desc, load=deck.number(load * h.cap_unit_f),
                t0=deck.number(T0), t1=deck.number(t1), tstop0=deck.number(2 * t1 + 20e-12),
                coarse_steps=COARSE_STEPS, max_tries=MAX_TRIES, window_steps=WINDOW_STEPS,
                max_steps=MAX_STEPS,
                window_margin=deck.number(WINDOW_MARGIN), row_start=row_start,
                span_steps=SPAN_STEPS,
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
            load_element=self.load_element(load0), points="\n".join(blocks))

    # -- running -----------------------------------------------------------------------------
    def run(self, runner: NgspiceRunner) -> "SweepResult":
        ids = self.point_ids()
        name = self.name if self.step_scale == 1.0 else f"{self.name}__x{self.step_scale:g}"
        result = runner.run(self.deck_text(), name, self.what, ids)
        names = DISABLE_MEASURES if self.disable else MEASURES
        got = parse_points(result.stdout, {pid: names for pid in ids}, self.what, ids,
                           str(result.out))
        h = self.header
        out_rise = self.output_rises
        values: dict[tuple[float, float], Measured] = {}
        transients = 0
        for (pid, desc), pt in zip(ids.items(), self.points):
            r = got[pid]
            vals = r.values
            delay = (vals["t_out"] - vals["t_in"]) / h.time_unit_s
            if self.disable:
                # no transition: a released output has no driven edge (module docstring)
                values[pt] = Measured(delay, math.nan, dict(vals, window=r.window, tries=r.tries))
                transients += 1 + (r.tries or 0) + 1
                continue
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
