"""The header values that nadro reads from each kit's Liberty and carries into what it writes
(specification, section 3): thresholds, slew derate, units, nominal voltage and temperature."""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import NadroError
from .model import Group

_TIME = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
_CAP = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}


@dataclass(frozen=True)
class Header:
    library: str
    nom_voltage: float
    nom_temperature: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_pct_rise: float
    slew_lower_pct_fall: float
    slew_upper_pct_rise: float
    slew_upper_pct_fall: float
    slew_derate: float
    time_unit: str                 # "1ns"
    capacitive_load_unit: str      # "1 pf"
    time_scale: float              # seconds per time unit
    cap_scale: float               # farads per capacitance unit

    @classmethod
    def of(cls, lib: Group) -> "Header":
        def num(name: str) -> float:
            return lib.number(name)

        time_unit = lib.require("time_unit")
        if time_unit not in _TIME:
            raise NadroError(f"{lib.where()}: time_unit {time_unit!r} is not one nadro knows")
        clu = lib.complex("capacitive_load_unit")
        if clu is None or len(clu.values) != 2:
            raise NadroError(f"{lib.where()}: no capacitive_load_unit(value, unit)")
        cap_value, cap_unit = float(clu.values[0].text), clu.values[1].text.lower()
        if cap_unit not in _CAP:
            raise NadroError(f"{lib.where()}: capacitive_load_unit unit {cap_unit!r} is unknown")
        derate = lib.attr("slew_derate_from_library")
        return cls(
            library=lib.name,
            nom_voltage=num("nom_voltage"),
            nom_temperature=num("nom_temperature"),
            input_threshold_pct_rise=num("input_threshold_pct_rise"),
            input_threshold_pct_fall=num("input_threshold_pct_fall"),
            output_threshold_pct_rise=num("output_threshold_pct_rise"),
            output_threshold_pct_fall=num("output_threshold_pct_fall"),
            slew_lower_pct_rise=num("slew_lower_threshold_pct_rise"),
            slew_lower_pct_fall=num("slew_lower_threshold_pct_fall"),
            slew_upper_pct_rise=num("slew_upper_threshold_pct_rise"),
            slew_upper_pct_fall=num("slew_upper_threshold_pct_fall"),
            # Liberty's default is 1.0 when the attribute is absent.
            slew_derate=float(derate) if derate is not None else 1.0,
            time_unit=time_unit,
            capacitive_load_unit=f"{cap_value:g} {cap_unit}",
            time_scale=_TIME[time_unit],
            cap_scale=cap_value * _CAP[cap_unit],
        )


def read_header(kit, corner: str) -> Header:
    """The header of a kit's shipped Liberty at ``corner`` (parsing only the header)."""
    from .parser import parse_header_file
    return Header.of(parse_header_file(kit.liberty(corner)))
