"""An independent check of nadro's delay and transition measurement (specification, section 6).

The deck below is written out in full here: the kit's full model library (sky130.lib.spice,
section tt, not nadro's derived file), the hd cell cut from the kit netlist by this file's own
code, the hdll cell written out below from the kit's CDL lines (sa/sb/sd in metres), its own
ramp sources, one fixed-step transient for all four instances, and the waveforms written with
``wrdata`` and measured here with numpy (first crossing, linear interpolation).  Thresholds and
slew derate are read from each kit Liberty's header by this file's own pattern matching.

The reference is this deck; nadro's value (nadro.char.tables.Sweep at the same point) must agree
within 1 % or 0.25 ps, whichever is larger (they agree to about 0.01 ps): tight enough to catch
a factor of 2, a swapped edge and a swapped pin, which the last test shows for these points.
"""
from __future__ import annotations

import gzip
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.liberty.header import Header
from nadro.char.tables import Sweep
from nadro.kits import get_kit
from nadro.spice.models import model_file
from nadro.spice.netlist import cell_netlist
from nadro.spice.runner import RunPool

PDK = Path(os.environ["PDK_ROOT"])  # unset: the module fails to load, so the check fails
CORNER = "tt_025C_1v80"
VDD = 1.8
REL, ABS_NS = 0.01, 0.25e-3

# The kit CDL's hdll nand3_4 written out: w, l and m as in the CDL; its placeholder sa/sb/sd are
# left out, as nadro does (nadro/spice/netlist.py says why).
HDLL_NAND3_4 = """.subckt sky130_fd_sc_hdll__nand3_4 A B C VGND VNB VPB VPWR Y
xp0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.18
xp1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.18
xp2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.18
xn0 Y A sndA VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15
xn1 sndA B sndB VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15
xn2 sndB C VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15
.ends
"""

# (kit, pin under test, slew index position, load index position)
POINTS = {"hd": ("A", 3, 3), "hdll": ("C", 2, 4)}


def liberty_text(kit: str) -> str:
    if kit == "hd":
        return (PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
                ).read_text()
    with gzip.open(PDK / "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz", "rt") as f:
        return f.read()


def header_value(text: str, name: str) -> float:
    head = text[:text.index("cell (")]
    m = re.search(rf"^\s*{name}\s*:\s*([-0-9.]+)\s*;", head, re.M)
    assert m, name
    return float(m.group(1))


def axes(text: str, kit: str) -> tuple[list[float], list[float]]:
    cell = text[text.index(f'cell ("sky130_fd_sc_{kit}__nand3_4")'):]
    m = re.search(r'cell_fall \("del_1_7_7"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)',
                  cell)
    return [float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")]


def hd_subckt() -> str:
    text = (PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    m = re.search(r"^\.subckt sky130_fd_sc_hd__nand3_4 .*?^\.ends$", text, re.M | re.S)
    return m.group(0)


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> float:
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    assert len(idx), (level, rising)
    i = idx[0]
    return float(t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i]))


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """Independent values: {(kit, input_rises): (delay_ns, transition_ns, slew, load)}."""
    folder = tmp_path_factory.mktemp("independent")
    lines = ["* independent nand3_4 check, both kits, both input edges",
             ".option scale=1e-6",
             f'.lib "{PDK}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
             hd_subckt(), HDLL_NAND3_4]
    info = {}
    temps = set()
    for kit, (pin, i, j) in POINTS.items():
        text = liberty_text(kit)
        temps.add(header_value(text, "nom_temperature"))
        derate = header_value(text, "slew_derate_from_library")
        slews, loads = axes(text, kit)
        slew, load = slews[i], loads[j]
        for rises in (True, False):
            edge = "rise" if rises else "fall"
            lo = header_value(text, f"slew_lower_threshold_pct_{edge}") / 100
            hi = header_value(text, f"slew_upper_threshold_pct_{edge}") / 100
            full = slew * 1e-9 * derate / (hi - lo)         # 0..100 % time of the ramp
            tag = f"{kit}_{edge}"
            v0, v1 = (0.0, VDD) if rises else (VDD, 0.0)
            start = 50e-12
            lines.append(f"vin_{tag} in_{tag} 0 pwl(0 {v0} {start} {v0} {start + full} {v1})")
            conn = {p: f"hi_{tag}" for p in "ABC"}
            conn[pin] = f"in_{tag}"
            lines.append(f"vhi_{tag} hi_{tag} 0 {VDD}")
            lines.append(f"x_{tag} {conn['A']} {conn['B']} {conn['C']} 0 0 vdd vdd out_{tag} "
                         f"sky130_fd_sc_{kit}__nand3_4")
            lines.append(f"c_{tag} out_{tag} 0 {load * 1e-12}")
            out_edge = "fall" if rises else "rise"
            info[(kit, rises)] = dict(
                tag=tag, slew=slew, load=load, derate=derate,
                vin=header_value(text, f"input_threshold_pct_{edge}") / 100 * VDD,
                vout=header_value(text, f"output_threshold_pct_{out_edge}") / 100 * VDD,
                lo=header_value(text, f"slew_lower_threshold_pct_{out_edge}") / 100 * VDD,
                hi=header_value(text, f"slew_upper_threshold_pct_{out_edge}") / 100 * VDD)
    assert len(temps) == 1
    lines += [f".temp {temps.pop()}", f"vdd vdd 0 {VDD}", ".control", "set num_threads=1",
              "tran 0.1p 1.5n 0 0.1p",
              "wrdata wave.txt " + " ".join(f"v(in_{d['tag']}) v(out_{d['tag']})"
                                            for d in info.values()),
              ".endc", ".end"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "ind.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "ind.sp"], cwd=folder, capture_output=True, text=True,
                       env=dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1"))
    assert p.returncode == 0, p.stderr[-3000:]
    data = np.loadtxt(folder / "wave.txt")
    out = {}
    for k, (key, d) in enumerate(info.items()):
        t, vin, vout = data[:, 4 * k], data[:, 4 * k + 1], data[:, 4 * k + 3]
        rises = key[1]
        t_in = crossing(t, vin, d["vin"], rises)
        t_out = crossing(t, vout, d["vout"], not rises)
        t_lo = crossing(t, vout, d["lo"], not rises)
        t_hi = crossing(t, vout, d["hi"], not rises)
        assert vout[-1] < 0.05 * VDD if rises else vout[-1] > 0.95 * VDD   # settled in window
        out[key] = ((t_out - t_in) * 1e9, abs(t_lo - t_hi) / d["derate"] * 1e9,
                    d["slew"], d["load"])
    return out


def nadro_values(pins: dict[str, str], reference) -> dict:
    jobs = []
    for kit_name, pin in pins.items():
        kit = get_kit(kit_name)
        lib = kit_library(kit, CORNER, ["nand3_4"])
        cell = lib.cell(kit.cell("nand3_4"))
        net = cell_netlist(kit, "nand3_4")
        arc = [a for a in cell_arcs(lib, cell.name) if a.related_pin == pin][0]
        for rises in (True, False):
            _, _, slew, load = reference[(kit_name, rises)]
            jobs.append(Sweep(kit, CORNER, Header.from_library(lib), cell, net, arc, rises, VDD,
                              [(slew, load)], model_file(CORNER, net.devices)))
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        results = RunPool(Path(d), 4, echo=lambda s: None).map(jobs)
    return {(r.sweep.kit.name, r.sweep.input_rises): next(iter(r.values.values()))
            for r in results}


@pytest.fixture(scope="module")
def ours(reference):
    return nadro_values({k: v[0] for k, v in POINTS.items()}, reference)


def close(a: float, b: float) -> bool:
    return abs(a - b) <= max(REL * abs(b), ABS_NS)


@pytest.mark.parametrize("kit", ["hd", "hdll"])
@pytest.mark.parametrize("rises, delay_kind, trans_kind",
                         [(True, "cell_fall", "fall_transition"),
                          (False, "cell_rise", "rise_transition")])
def test_nadro_agrees_with_the_independent_deck(kit, rises, delay_kind, trans_kind, reference,
                                                ours):
    ref_delay, ref_trans, slew, load = reference[(kit, rises)]
    m = ours[(kit, rises)]
    assert 0.01 < ref_delay < 1.0 and 0.01 < ref_trans < 1.0       # ns, a real switching
    assert close(m.delay, ref_delay), (kit, delay_kind, m.delay, ref_delay)
    assert close(m.transition, ref_trans), (kit, trans_kind, m.transition, ref_trans)


def test_the_check_catches_swaps(reference, ours):
    # A swapped edge, a factor of 2 and a swapped pin would each fall outside the tolerance.
    for kit in POINTS:
        d_r, t_r = reference[(kit, True)][:2]
        d_f, t_f = reference[(kit, False)][:2]
        assert not close(d_f, d_r) and not close(t_f, t_r)          # edges swapped
        assert not close(2 * d_r, d_r) and not close(2 * t_r, t_r)
    other = nadro_values({"hd": "C", "hdll": "A"}, reference)
    for key, (d, t, _, _) in reference.items():
        assert not (close(other[key].delay, d) and close(other[key].transition, t)), key
