"""The header values that nadro reads from each kit's Liberty and carries into what it writes
(specification, section 3): thresholds, slew derate, units, nominal voltage and temperature.

They are read, never assumed: an attribute missing from the header is an error naming it.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import NadroError
from .model import Group

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "10ns": 1e-8,
              "100ns": 1e-7, "1us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


@dataclass(frozen=True)
class Header:
    """Header values of one library, under Liberty's own names."""
    library: str
    nom_voltage: float
    nom_temperature: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str                 # "1ns"
    time_unit_s: float             # seconds per time unit
    capacitive_load_unit: str      # "1 pf"
    cap_unit_f: float              # farads per capacitance unit

    @classmethod
    def from_library(cls, lib: Group) -> "Header":
        time_unit = lib.require("time_unit")
        if time_unit not in TIME_UNITS:
            raise NadroError(f"{lib.where()}: time_unit {time_unit!r} is not understood")
        cap = lib.complex("capacitive_load_unit")
        if cap is None or len(cap.values) != 2:
            raise NadroError(f"{lib.where()}: no capacitive_load_unit(value, unit)")
        cap_scale = cap.values[0].number()
        cap_name = cap.values[1].text.lower()
        if cap_name not in CAP_UNITS:
            raise NadroError(f"{lib.where()}: capacitive_load_unit unit {cap_name!r} is not "
                             "understood")
        if lib.attr("slew_derate_from_library") is None:
            raise NadroError(f"{lib.where()}: no slew_derate_from_library in the header")

        def n(name: str) -> float:
            return lib.number(name)

        return cls(
            library=lib.name,
            nom_voltage=n("nom_voltage"),
            nom_temperature=n("nom_temperature"),
            input_threshold_pct_rise=n("input_threshold_pct_rise"),
            input_threshold_pct_fall=n("input_threshold_pct_fall"),
            output_threshold_pct_rise=n("output_threshold_pct_rise"),
            output_threshold_pct_fall=n("output_threshold_pct_fall"),
            slew_lower_threshold_pct_rise=n("slew_lower_threshold_pct_rise"),
            slew_lower_threshold_pct_fall=n("slew_lower_threshold_pct_fall"),
            slew_upper_threshold_pct_rise=n("slew_upper_threshold_pct_rise"),
            slew_upper_threshold_pct_fall=n("slew_upper_threshold_pct_fall"),
            slew_derate_from_library=n("slew_derate_from_library"),
            time_unit=time_unit,
            time_unit_s=TIME_UNITS[time_unit],
            capacitive_load_unit=f"{cap_scale:g} {cap.values[1].text}",
            cap_unit_f=cap_scale * CAP_UNITS[cap_name],
        )

    # -- per edge -----------------------------------------------------------------------
    def input_threshold(self, rising: bool) -> float:
        """Input threshold as a fraction of the supply."""
        return (self.input_threshold_pct_rise if rising else self.input_threshold_pct_fall) / 100

    def output_threshold(self, rising: bool) -> float:
        return (self.output_threshold_pct_rise if rising else self.output_threshold_pct_fall) / 100

    def slew_thresholds(self, rising: bool) -> tuple[float, float]:
        """(lower, upper) slew thresholds as fractions of the supply."""
        if rising:
            lo, hi = self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise
        else:
            lo, hi = self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall
        if not 0 <= lo < hi <= 100:
            raise NadroError(f"library {self.library}: slew thresholds {lo}/{hi} are not "
                             "0 <= lower < upper <= 100")
        return lo / 100, hi / 100

    def ramp_time(self, slew: float, rising: bool) -> float:
        """Full 0-100 % time (s) of the linear input ramp whose time between the slew
        thresholds is ``slew`` (in time_unit) times slew_derate_from_library (section 6)."""
        lo, hi = self.slew_thresholds(rising)
        return slew * self.time_unit_s * self.slew_derate_from_library / (hi - lo)

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def read_header(kit, corner: str) -> Header:
    """The header of a kit's shipped Liberty at ``corner`` (parsing only the header)."""
    from .parser import parse_header_file
    return Header.from_library(parse_header_file(kit.liberty(corner)))
