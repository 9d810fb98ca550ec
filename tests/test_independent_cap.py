"""An independent check of nadro's pin capacitance: a deck written out in full here, with its own
stimulus (a plain two-corner ramp), its own integration (a charge meter: a current-controlled
current source copying i(vin) into a 1 pF capacitor, so that v(qm) * 1 pF is the charge) and its
own time step (fixed, ramp / 20), the kit's whole model library (``.lib sky130.lib.spice tt``,
not nadro's derived model file), and its own ngspice call.  Only the cell's subcircuit text comes
from nadro (nadro.spice.netlist, which has its own tests).

The point, per kit: nand3_4 at 1.80 V, tt, input slew 0.01 ns (the kit table's smallest
index_1), output load the table's middle index_2 (hd 0.0153244 pF, hdll 0.0129837 pF), ramp time
slew * slew_derate_from_library / 0.6 (20/80 thresholds; derate 1.0 in hd, 0.75 in hdll: the
specification, section 3).  Pins A and B, output switching (the other two inputs at 1.8 V),
rising and falling input.  The charge is read at nadro's own settle window (``settle_ns``) and at
twice that window.

What this must catch, and why pins A and B: the switching rise and fall of pin A are equal to
0.01 % (every node of the stack is driven, so the charge is a difference of two settled states),
so a rise/fall swap is invisible there.  Pin B's fall leaves the node between the A and B devices
floating, and its rise and fall differ by 0.8 % (hd 8.086 / 8.019 fF, hdll 8.750 / 8.674 fF).
Pins A and B differ by 1.7 % or more; pins B and C by 0.2 % on the rising edge and only 0.06 to
0.15 % on the falling one (the same devices in the two lower places of the stack).  The
independent deck agrees with nadro to 0.01 % at every one of these points (run of 2026-12-17:
largest difference +0.008 %, hdll pin B fall), so the bound is BOUND = 0.05 %: a factor of 2, a
swapped rise/fall (0.8 %), a swapped pin A/B (1.7 %) and a swapped pin B/C on the rising edge
(0.2 %) all miss it.  The test checks those separations on the numbers of this run first (the B/C
one against nadro's pin C, which this deck does not simulate).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nadro.char.capacitance import measure_kit
from nadro.kits import get_kit
from nadro.spice.netlist import cell_netlist

from conftest import require_env

CORNER = "tt_025C_1v80"
VDD = 1.80
BOUND = 0.0005          # 0.05 %
# kit: (input slew in ns, slew_derate_from_library, output load in pF)
POINT = {"hd": (0.01, 1.0, 0.0153244), "hdll": (0.01, 0.75, 0.0129837)}
T_START = 50e-12        # s: the edges start here

DECK = """* independent pin-capacitance deck (tests/test_independent_cap.py): {kit} nand3_4, {vdd} V
.lib "{models}" tt
.option scale=1e-6
{subckt}
.temp 25
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
* cell 1: pin A toggles, B and C high
vb1 b1 0 {vdd}
vc1 c1 0 {vdd}
vina a1 0 pwl(0 0 {t0} 0 {t1} {vdd})
x1 a1 b1 c1 vgnd vgnd vpwr vpwr y1 {cell}
cl1 y1 0 {load}
fqa 0 qa vina 1
cqa qa 0 1p
rqa qa 0 1e12
* cell 2: pin B toggles, A and C high
va2 a2 0 {vdd}
vc2 c2 0 {vdd}
vinb b2 0 pwl(0 0 {t0} 0 {t1} {vdd})
x2 a2 b2 c2 vgnd vgnd vpwr vpwr y2 {cell}
cl2 y2 0 {load}
fqb 0 qb vinb 1
cqb qb 0 1p
rqb qb 0 1e12
.control
set num_threads=1
tran {step} {stop_rise} 0 {step}
meas tran rise_a_0 find v(qa) at={t0}
meas tran rise_a_1 find v(qa) at={w_rise_a}
meas tran rise_a_2 find v(qa) at={w2_rise_a}
meas tran rise_b_0 find v(qb) at={t0}
meas tran rise_b_1 find v(qb) at={w_rise_b}
meas tran rise_b_2 find v(qb) at={w2_rise_b}
alter @vina[pwl] = [ 0 {vdd} {t0} {vdd} {t1} 0 ]
alter @vinb[pwl] = [ 0 {vdd} {t0} {vdd} {t1} 0 ]
tran {step} {stop_fall} 0 {step}
meas tran fall_a_0 find v(qa) at={t0}
meas tran fall_a_1 find v(qa) at={w_fall_a}
meas tran fall_a_2 find v(qa) at={w2_fall_a}
meas tran fall_b_0 find v(qb) at={t0}
meas tran fall_b_1 find v(qb) at={w_fall_b}
meas tran fall_b_2 find v(qb) at={w2_fall_b}
.endc
.end
"""


def independent(kit_name: str, windows: dict[str, float], work: Path) -> dict[str, tuple[float, float]]:
    """{'rise_a': (C at the window, C at twice the window), ...} in pF."""
    kit = get_kit(kit_name)
    pdk = Path(require_env("PDK_ROOT"))
    combined = pdk / "sky130A" / "libs.tech" / "combined"
    slew, derate, load = POINT[kit_name]
    ramp = slew * 1e-9 * derate / 0.6
    net = cell_netlist(kit, "nand3_4")
    assert net.ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")
    at = {k: T_START + w for k, w in windows.items()}
    at2 = {k: T_START + 2 * w for k, w in windows.items()}
    text = DECK.format(
        kit=kit_name, vdd=VDD, models=combined / "sky130.lib.spice", subckt=net.text,
        cell=net.name, t0=T_START, t1=T_START + ramp, load=load * 1e-12, step=ramp / 20,
        stop_rise=max(at2["rise_a"], at2["rise_b"]) * 1.01,
        stop_fall=max(at2["fall_a"], at2["fall_b"]) * 1.01,
        **{f"w_{k}": v for k, v in at.items()}, **{f"w2_{k}": v for k, v in at2.items()})
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(combined / "spinit", work / ".spiceinit")
    (work / "deck.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(work))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True,
                       text=True)
    assert r.returncode == 0, f"ngspice failed on {work / 'deck.sp'}:\n{r.stderr[-2000:]}"
    got = {m.group(1): float(m.group(2)) for m in
           re.finditer(r"^(\w+_[ab]_[012])\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    out = {}
    for key in ("rise_a", "rise_b", "fall_a", "fall_b"):
        names = [f"{key}_{i}" for i in range(3)]
        assert all(n in got for n in names), f"{key}: measurement missing in {work}"
        # v(qm) in V on 1 pF is the charge in pC; the source delivers charge on a rise
        # (i(vin) < 0) and takes it back on a fall.
        sign = -1.0 if key.startswith("rise") else 1.0
        q1 = sign * (got[names[1]] - got[names[0]])
        q2 = sign * (got[names[2]] - got[names[0]])
        out[key] = (q1 / VDD, q2 / VDD)
    return out


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_rise_and_fall_capacitance_agree_with_an_independent_deck(kit, tmp_path):
    mine = measure_kit(kit, ["nand3_4"], CORNER, [VDD], workers=2, root=tmp_path / "nadro",
                       miller=False)["nand3_4"]
    e = {p: mine[p]["1.8000"] for p in ("A", "B", "C")}
    slew, _, load = POINT[kit]
    for p in ("A", "B"):
        assert e[p]["slew"] == slew and e[p]["load"] == load, "nadro measured another point"
    windows = {f"{edge}_{p.lower()}": e[p]["settle_ns"][edge] * 1e-9
               for p in ("A", "B") for edge in ("rise", "fall")}
    ref = independent(kit, windows, tmp_path / "independent")
    c = {k: v[0] for k, v in ref.items()}

    # The check can see what it must catch: B's edges differ, and the pins differ, by well over
    # twice the bound on the independent numbers.
    assert abs(c["rise_b"] - c["fall_b"]) > 3 * BOUND * c["rise_b"], c
    for edge in ("rise", "fall"):
        assert abs(c[f"{edge}_a"] - c[f"{edge}_b"]) > 3 * BOUND * c[f"{edge}_a"], c
    assert abs(e["C"]["rise"] - c["rise_b"]) > 3 * BOUND * c["rise_b"], (e["C"]["rise"], c)
    # Plausible size: 7 to 10 fF for every pin and edge (the kits list 8.3 to 9.5 fF).
    for k, v in c.items():
        assert 0.007 < v < 0.010, f"{kit} {k}: {v * 1e3:.4f} fF"

    for p in ("A", "B"):
        for edge in ("rise", "fall"):
            got, want = e[p][edge], c[f"{edge}_{p.lower()}"]
            assert abs(got - want) <= BOUND * want, (
                f"{kit} nand3_4 pin {p} {edge}_capacitance: nadro {got * 1e3:.4f} fF, "
                f"independent deck {want * 1e3:.4f} fF ({(got - want) / want * 100:+.3f} %; "
                f"bound {BOUND * 100:.2f} %)")
