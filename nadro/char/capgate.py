"""The capacitance gate of the specification, section 9: capacitance, rise_capacitance,
fall_capacitance and the Miller part of every pin, interpolated between the two steps around
each unseen supply (:func:`nadro.scale.pair_for`, :func:`nadro.scale.lerp`), against nadro's own
runs at that supply; 5 % or 0.1 fF, whichever is larger."""
from __future__ import annotations

from ..errors import NadroError
from ..gates import Comparison, GateResult, run_gate
from ..limits import CAP_ABS_PF, CAP_REL
from ..scale import lerp, pair_for
from ..supply import vround
from .capdoc import QUANTITIES, check_doc, supply_key


def cap_comparisons(steps_doc: dict, unseen_doc: dict, steps_name: str = "steps",
                    unseen_name: str = "unseen") -> list[Comparison]:
    """Each quantity of each kit, cell and pin, interpolated between the steps around each
    unseen supply (nadro) against nadro's own run there (reference), in pF."""
    check_doc(steps_doc, steps_name)
    check_doc(unseen_doc, unseen_name)
    out: list[Comparison] = []
    for kn, ud in unseen_doc["kits"].items():
        if kn not in steps_doc["kits"]:
            raise NadroError(f"{steps_name}: no kit {kn} (it is in {unseen_name})")
        sd = steps_doc["kits"][kn]
        step_list = [vround(v) for v in sd["supplies"]]
        to_pf_s, to_pf_u = sd["cap_unit_f"] / 1e-12, ud["cap_unit_f"] / 1e-12
        for cn, upins in ud["cells"].items():
            if cn not in sd["cells"]:
                raise NadroError(f"{steps_name}: kit {kn} has no cell {cn} (it is in "
                                 f"{unseen_name})")
            spins = sd["cells"][cn]
            if set(spins) != set(upins):
                raise NadroError(f"kit {kn}, cell {cn}: pins differ: {steps_name} has "
                                 f"{sorted(spins)}, {unseen_name} has {sorted(upins)}")
            for pn in upins:
                for v in (vround(x) for x in ud["supplies"]):
                    if v in step_list:
                        raise NadroError(f"{unseen_name}: supply {v} V of kit {kn} is a step: "
                                         "the proof needs supplies that are not steps")
                    hi, lo = pair_for(v, step_list)
                    a, b = spins[pn][supply_key(hi)], spins[pn][supply_key(lo)]
                    m = upins[pn][supply_key(v)]
                    for qname, key in QUANTITIES:
                        item = f"{kn} {cn} pin {pn} {qname} at {v:.4f} V"
                        vals = (a[key], b[key], m[key])
                        if all(x is None for x in vals):
                            continue        # the pin cannot hold its output: no Miller part
                        if any(x is None for x in vals):
                            raise NadroError(f"{item}: a value is missing at one supply only "
                                             f"({hi} V, {lo} V, {v} V: {vals})")
                        interp = lerp(hi, a[key] * to_pf_s, lo, b[key] * to_pf_s, v)
                        out.append(Comparison(item, interp, m[key] * to_pf_u, kn, qname))
    return out


def cap_gate(steps_doc: dict, unseen_doc: dict) -> GateResult:
    """The capacitance gate: 5 % or 0.1 fF, whichever is larger."""
    return run_gate("capacitance", cap_comparisons(steps_doc, unseen_doc), CAP_REL, CAP_ABS_PF)
