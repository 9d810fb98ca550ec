"""The derived model file per corner (nadro.spice.models) against the kit's own model library:
its text per corner section, the special device that hd and hdll sdfrtp_1 use
(sky130_fd_pr__special_nfet_01v8, from the corner's legacy include), the error naming a cell whose
device the derived file cannot carry, and ngspice runs of nand3_4 and of sdfrtp_1 in both kits
with the derived file and with the full library."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from nadro.char import cellcheck
from nadro.errors import NadroError
from nadro.kits import CORNERS, get_kit
from nadro.spice.models import (combined_dir, model_file, model_text, modelled_devices,
                                spinit_text)
from nadro.spice.netlist import cell_netlist, convert_cdl_text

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


SPECIAL = "sky130_fd_pr__special_nfet_01v8"


def legacy_files(section: str, device: str) -> list[Path]:
    """The files of ``device`` that the section's legacy include corners/<section>.spice includes
    (read here on its own: the include lines of that file, resolved from its folder)."""
    corner = combined_dir() / "corners" / f"{section}.spice"
    assert f".include corners/{section}.spice" in section_lines(section)
    names = re.findall(r'^\.include\s+"([^"]+)"', corner.read_text(), re.M)
    return [(corner.parent / n).resolve() for n in names if Path(n).name.startswith(device + "__")]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_special_nfet_comes_from_the_corner_files(corner):
    section = CORNERS[corner]
    files = legacy_files(section, SPECIAL)
    # the corner's own model (tt, ss or ff) and the mismatch parameters that it names
    assert [f.name for f in files] == [f"{SPECIAL}__{section}.pm3.spice",
                                       f"{SPECIAL}__mismatch.corner.spice"]
    text = model_text(corner, DEVICES + ["special_nfet_01v8"])
    for f in files:
        assert f.read_text() in text
    # the other corners' models of the device are not in it
    for other in set(CORNERS.values()) - {section}:
        assert f"{SPECIAL}__{other}.pm3.spice" not in text
    subckts = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    assert subckts == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", SPECIAL]
    # self-contained: nothing is included from elsewhere
    assert not re.search(r"^\s*\.(include|inc|lib)\b", text, re.M | re.I)
    # every parameter that the model's expressions name is set in the file
    for name in re.findall(r"\b(sky130_fd_pr__special_nfet_01v8__[a-z0-9_]+_slope)\b",
                           files[0].read_text()):
        assert re.search(rf"^\.param\s+{name}\s*=", text, re.M), name
    assert SPECIAL in modelled_devices(corner)
    assert "sky130_fd_pr__nfet_01v8" in modelled_devices(corner)
    assert "sky130_fd_pr__nfet_nosuch" not in modelled_devices(corner)


def test_without_the_special_device_its_files_are_dropped():
    text = model_text("tt_025C_1v80", DEVICES)
    assert "special_nfet_01v8" not in text.replace("* dropped: corners/tt.spice", "")
    assert "* dropped: corners/tt.spice" in text


def test_a_cell_with_a_device_that_cannot_be_carried_is_named(monkeypatch):
    # A tiny netlist with a made-up device, given to the whole-list check in place of hd
    # nand3_4's netlist: the problem names the cell and the device.
    planted = convert_cdl_text(
        ".SUBCKT sky130_fd_sc_hd__nand3_4 A B C VGND VNB VPB VPWR Y\n"
        "MN0 Y A VGND VNB nfet_nosuch m=1 w=0.65 l=0.15 mult=1\n"
        "MP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1\n"
        ".ENDS\n", "sky130_fd_sc_hd__nand3_4", "planted.cdl")
    monkeypatch.setattr(cellcheck, "cell_netlist", lambda kit, cell: planted)
    ok, problems = cellcheck.cell_problems(get_kit("hd"), "tt_025C_1v80", ["nand3_4"], "char")
    assert ok == []
    assert len(problems) == 1
    assert "cell sky130_fd_sc_hd__nand3_4" in problems[0]
    assert "device sky130_fd_pr__nfet_nosuch" in problems[0]
    with pytest.raises(NadroError, match="nfet_nosuch"):
        model_text("tt_025C_1v80", planted.devices)


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_sdfrtp_1_device_is_not_a_problem_any_more(kit):
    # Its arcs may still be unbuilt; its devices are all carried (hd's netlist and the
    # converted hdll CDL both use the special nfet).
    assert SPECIAL in cell_netlist(get_kit(kit), "sdfrtp_1").devices
    _, problems = cellcheck.cell_problems(get_kit(kit), "tt_025C_1v80", ["sdfrtp_1"], "char")
    assert not [p for p in problems if "device" in p], problems


SDFRTP_MEASURES = ("clkq_rise", "clkq_fall", "clkq_rise2", "rst_fall", "q_rise_tr")


def _sdfrtp_run(folder: Path, kit: str, include: str, tag: str) -> dict[str, float]:
    """One transient of sdfrtp_1 (written here, not from nadro's templates): RESET_B low to
    1 ns then released, SCE=0 (D selected), SCD=0; D=1 clocked at 2 ns (Q rises), D=0 clocked at
    4 ns (Q falls), D=1 clocked at 6 ns (Q rises), RESET_B falls at 8 ns (Q falls).  Input edges
    are 100 ps linear ramps, Q drives 5 fF."""
    net = cell_netlist(get_kit(kit), "sdfrtp_1")
    deck = f"""* sdfrtp_1 ({kit}): derived models against the full library
.option scale=1e-6
{include}
{net.text}
.temp 25
vp vpwr 0 1.8
vg vgnd 0 0
vscd scd 0 0
vsce sce 0 0
vrst rst 0 pwl(0 0 1n 0 1.1n 1.8 8n 1.8 8.1n 0)
vd d 0 pwl(0 1.8 3.4n 1.8 3.5n 0 5.4n 0 5.5n 1.8)
vclk clk 0 pwl(0 0 2n 0 2.1n 1.8 3n 1.8 3.1n 0 4n 0 4.1n 1.8 5n 1.8 5.1n 0 6n 0 6.1n 1.8 7n 1.8 7.1n 0)
x1 clk d rst scd sce vgnd vgnd vpwr vpwr q sky130_fd_sc_{kit}__sdfrtp_1
c1 q 0 5f
.control
set num_threads=1
tran 1p 9.5n 0 2p
meas tran clkq_rise trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
meas tran clkq_fall trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1
meas tran clkq_rise2 trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 rise=2
meas tran rst_fall trig v(rst) val=0.9 fall=1 targ v(q) val=0.9 fall=2
meas tran q_rise_tr trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1
.endc
.end
"""
    run = folder / tag
    run.mkdir()
    (run / ".spiceinit").write_text(spinit_text())
    (run / "sdfrtp.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "sdfrtp.sp"], cwd=run, capture_output=True, text=True,
                       env=dict(os.environ, HOME=str(run), OMP_NUM_THREADS="1"))
    assert p.returncode == 0, p.stderr[-2000:]
    got = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+targ", p.stdout, re.M))
    assert set(got) == set(SDFRTP_MEASURES), p.stdout[-2000:]
    return {k: float(v) for k, v in got.items()}


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_sdfrtp_1_derived_models_give_the_full_library_result(tmp_path, kit):
    # Reference: the same deck loading the kit's sky130.lib.spice section tt (every device
    # family, the special nfet from corners/tt.spice).  ngspice's meas prints 7 significant
    # digits (%e with 6 decimals); one unit of the last digit is at most 1e-6 of the value, so
    # rel=1e-6 is "equal to the printed digits".  The derived file is built in tmp_path.
    devices = cell_netlist(get_kit(kit), "sdfrtp_1").devices
    assert SPECIAL in devices
    full = _sdfrtp_run(tmp_path, kit, f'.lib "{combined_dir() / "sky130.lib.spice"}" tt', "full")
    ours = _sdfrtp_run(tmp_path, kit, f'.include "{model_file("tt_025C_1v80", devices, tmp_path)}"',
                       "derived")
    # the deck did what it says: a flip-flop's clock-to-Q and reset-to-Q delays (at 1.8 V, 5 fF,
    # hd measured 215 ps and 161 ps, hdll 237 ps and 174 ps when this test was written)
    for name in ("clkq_rise", "clkq_fall", "clkq_rise2"):
        assert 100e-12 < full[name] < 400e-12, (name, full[name])
    assert 50e-12 < full["rst_fall"] < 300e-12
    assert 20e-12 < full["q_rise_tr"] < 200e-12
    for name in SDFRTP_MEASURES:
        assert ours[name] == pytest.approx(full[name], rel=1e-6), name
