"""The derived model file per corner (nadro.spice.models) against the kit's own model library."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from nadro.errors import NadroError
from nadro.kits import CORNERS, get_kit
from nadro.spice.models import combined_dir, model_file, model_text, spinit_text
from nadro.spice.netlist import cell_netlist

DEVICES = ["nfet_01v8", "pfet_01v8_hvt"]


def section_lines(section: str) -> list[str]:
    """The non-comment lines of ``.lib <section>`` of sky130.lib.spice (read here on its own)."""
    text = (combined_dir() / "sky130.lib.spice").read_text()
    m = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", text, re.M | re.S)
    assert m, section
    return [l.strip() for l in m.group(1).splitlines() if l.strip() and not l.startswith("*")]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_model_text_follows_the_corner_section(corner):
    section = CORNERS[corner]
    text = model_text(corner, DEVICES)
    lines = section_lines(section)
    params = [l for l in lines if l.lower().startswith(".param")]
    assert len(params) == 5
    for p in params:
        assert p in text.splitlines()
    includes = [l.split()[1] for l in lines if l.lower().startswith(".include")]
    assert f"continuous/parameters_fet_{section}.spice" in includes
    for inc in includes:
        assert inc in text                       # every include is either inlined or named dropped
    fet_params = (combined_dir() / f"continuous/parameters_fet_{section}.spice").read_text()
    assert fet_params in text
    subckts = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
    assert subckts == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def test_unknown_device_is_named():
    with pytest.raises(NadroError, match="nfet_nosuch"):
        model_text("tt_025C_1v80", ["nfet_01v8", "nfet_nosuch"])


def test_unknown_corner():
    with pytest.raises(NadroError, match="unknown corner"):
        model_text("xx_025C_1v80", DEVICES)


def _delay(tmp_path: Path, include: str, tag: str) -> float:
    net = cell_netlist(get_kit("hd"), "nand3_4")
    deck = f"""* derived models against the full library
.option scale=1e-6
{include}
{net.text}
.temp 25
vp vpwr 0 1.8
vg vgnd 0 0
vs side 0 1.8
vin in 0 pwl(0 0 10p 0 110p 1.8)
x1 in side side vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__nand3_4
c1 out 0 10f
.control
set num_threads=1
tran 0.5p 600p 0 0.5p
meas tran d trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(spinit_text())
    (tmp_path / f"{tag}.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=tmp_path, capture_output=True,
                       text=True, env=dict(os.environ, HOME=str(tmp_path), OMP_NUM_THREADS="1"))
    assert p.returncode == 0, p.stderr[-2000:]
    m = re.search(r"^d\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
    assert m, p.stdout[-2000:]
    return float(m.group(1))


def test_derived_models_give_the_full_library_result(tmp_path):
    # Reference: the same deck loading the kit's sky130.lib.spice section tt (every device
    # family); the derived file must give the same delay to the printed digits.
    full = combined_dir() / "sky130.lib.spice"
    d_full = _delay(tmp_path, f'.lib "{full}" tt', "full")
    d_ours = _delay(tmp_path, f'.include "{model_file("tt_025C_1v80", DEVICES)}"', "derived")
    assert 20e-12 < d_full < 200e-12
    assert d_ours == pytest.approx(d_full, rel=1e-6)
