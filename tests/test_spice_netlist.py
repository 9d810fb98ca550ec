"""Kit netlists as ngspice subckts: hd extraction, hdll CDL conversion (nadro.spice.netlist), the
hdll nfets narrower than nfet_01v8's smallest bin written as special_nfet_01v8 (section 3), and
ngspice's subcircuit multiplier m."""
from __future__ import annotations

import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from nadro.errors import NadroError
from nadro.kits import CORNERS, get_kit
from nadro.spice.models import combined_dir, model_file, smallest_bin_width, spinit_text
from nadro.spice.netlist import _blocks, cell_netlist, convert_cdl, convert_cdl_text

FIX = Path(__file__).resolve().parent / "fixtures" / "char"
_SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def _num(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def widths_by_gate(text: str) -> dict[tuple[str, str], tuple[int, float]]:
    """(gate net, device) -> (device count, total width in um), counting m as parallel devices.
    Works on ngspice subckt text whose X lines are ``X d g s b model k=v ...``."""
    out: dict[tuple[str, str], list] = defaultdict(lambda: [0, 0.0])
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=", 1) for w in words[6:])
        m = int(float(params.get("m", "1")))
        # with .option scale=1e-6 the SPICE value of w is micrometres in both kits (hd writes
        # 650000u, which is 0.65; hdll writes 0.65)
        w_um = _num(params["w"])
        key = (words[2], words[5].replace("sky130_fd_pr__", ""))
        out[key][0] += m
        out[key][1] += m * w_um
    return {k: (v[0], round(v[1], 6)) for k, v in out.items()}


def test_hdll_nand3_4_matches_hd_twin_device_for_device():
    # Expectation made without typing numbers: the hd kit's own netlist of the same cell (a
    # different source file, extracted from layout) has 4 pull-up and 4 pull-down devices per
    # input; the converted hdll CDL must give the same counts and total widths per gate net.
    hd = cell_netlist(get_kit("hd"), "nand3_4")
    hdll = cell_netlist(get_kit("hdll"), "nand3_4")
    assert hdll.ports == hd.ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert widths_by_gate(hdll.text) == widths_by_gate(hd.text)
    assert len(widths_by_gate(hd.text)) == 6
    assert hdll.devices == hd.devices == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


def test_hdll_conversion_keeps_and_drops():
    hdll = cell_netlist(get_kit("hdll"), "nand3_4")
    lines = [l for l in hdll.text.splitlines() if l.startswith("X")]
    assert len(lines) == 6
    for line in lines:
        assert "topography" not in line and "area=" not in line and "perim" not in line
        assert "mult=" not in line
        assert " m=4 " in line
        # sa, sb, sd: the CDL's one placeholder set is dropped (see nadro/spice/netlist.py)
        assert "sa=" not in line and "sb=" not in line and "sd=" not in line
    assert hdll.text.startswith(".subckt sky130_fd_sc_hdll__nand3_4 ")
    assert hdll.text.rstrip().endswith(".ends sky130_fd_sc_hdll__nand3_4")


def test_cdl_fixture_conversion():
    text = (FIX / "mini.cdl").read_text()
    n = convert_cdl_text(text, "mini_inv2", "mini.cdl")
    assert n.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    body = n.text.splitlines()
    assert body[1] == "XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18"
    assert body[2].startswith("XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15")
    assert widths_by_gate(n.text) == {("A", "pfet_01v8_hvt"): (2, 2.0),
                                      ("A", "nfet_01v8"): (2, 1.3)}


@pytest.mark.parametrize("cell, words", [
    ("mini_mult", ["mult=2", "mini.cdl:11"]),
    ("mini_unknown", ["unknown MOSFET parameter nrd", "mini.cdl:15"]),
    ("mini_diode", ["dI7", "not a MOSFET", "mini.cdl:19"]),
    ("no_such_cell", ["no_such_cell", "not in this netlist"]),
])
def test_cdl_conversion_errors(cell, words):
    text = (FIX / "mini.cdl").read_text()
    with pytest.raises(NadroError) as e:
        convert_cdl_text(text, cell, "mini.cdl")
    for w in words:
        assert w in str(e.value)


def test_hd_extraction_is_the_kit_block():
    kit = get_kit("hd")
    n = cell_netlist(kit, "nand3_4")
    lines = n.text.strip().splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__nand3_4 A B C VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends"
    assert len(lines) == 26                      # 24 devices between .subckt and .ends
    kit_text = kit.netlist().read_text()
    for line in lines[1:-1]:
        assert line in kit_text


def test_m_equals_parallel_devices(tmp_path):
    # One instance with m=4 against four instances side by side, each drawing current from its
    # own source: the ratio of drain currents must be 4 (to 1e-6).
    models = model_file("tt_025C_1v80", ["nfet_01v8", "pfet_01v8_hvt"])
    deck = f"""* m against parallel devices
.option scale=1e-6
.include "{models}"
vd1 d1 0 1.8
vd2 d2 0 1.8
vg g 0 1.8
x1 d1 g 0 0 sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15
x2a d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x2b d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x2c d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x2d d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vd3 d3 0 1.8
x3 d3 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.control
set numdgt=12
op
print i(vd1) i(vd2) i(vd3)
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(spinit_text())
    (tmp_path / "m.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "m.sp"], cwd=tmp_path, capture_output=True, text=True,
                       env={"HOME": str(tmp_path), "PATH": "/usr/bin:/bin:/usr/local/bin",
                            "OMP_NUM_THREADS": "1"})
    assert p.returncode == 0, p.stderr
    got = dict(re.findall(r"^i\((vd\d)\)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M))
    i1, i2, i3 = (float(got[k]) for k in ("vd1", "vd2", "vd3"))
    assert abs(i3) > 1e-5                          # one device conducts (about 0.3 mA)
    assert i1 == pytest.approx(i2, rel=1e-6)
    assert i1 == pytest.approx(4 * i3, rel=1e-6)


SPECIAL = "sky130_fd_pr__special_nfet_01v8"


def nfet_smallest_wmin() -> float:
    """The least wmin (m) of the .model bins of .subckt sky130_fd_pr__nfet_01v8 in the kit's
    continuous/models_fet.spice, read here on its own (a regex over the block's text)."""
    text = (combined_dir() / "continuous" / "models_fet.spice").read_text()
    m = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", text, re.M | re.S)
    assert m
    return min(float(v) for v in re.findall(r"[\s+]wmin\s*=\s*([0-9.eE+-]+)", m.group(0)))


def test_smallest_nfet_bin_is_read_from_the_kit():
    wmin, where = smallest_bin_width("nfet_01v8")
    assert wmin == nfet_smallest_wmin()
    assert wmin == pytest.approx(0.42e-6, rel=1e-9)  # the installed kit's value (read above)
    assert where.startswith("continuous/models_fet.spice:")


def test_narrow_hdll_nfets_are_written_as_special_nfet_over_the_whole_cdl():
    # Reference count made from the CDL text directly (each nfet_01v8 line whose w is below the
    # bin read above); the specification, section 3, gives 92 devices, all w = 0.36 um.
    kit = get_kit("hdll")
    path = kit.netlist()
    wmin_um = nfet_smallest_wmin() * 1e6
    raw = [(m.group(1), float(m.group(2))) for m in re.finditer(
        r"^(M\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+nfet_01v8\s.*?\bw=([0-9.]+)",
        path.read_text(), re.M)]
    narrow = [w for _, w in raw if w < wmin_um - 1e-9]
    assert len(narrow) == 92 and set(narrow) == {0.36}
    converted = 0
    not_mos = []
    for cell in _blocks(str(path)):
        try:
            n = convert_cdl(path, cell)
        except NadroError as e:           # a cell with a resistor or diode (conb, diode_*, probe)
            assert "is not a MOSFET" in str(e), str(e)
            not_mos.append(cell)
            continue
        lines = n.text.splitlines()
        converted += len(n.converted)
        for inst in n.converted:
            i = next(k for k, l in enumerate(lines) if l.startswith(inst + " "))
            assert f" {SPECIAL} " in lines[i] and " w=0.36 " in lines[i] + " "
            assert lines[i - 1].startswith(f"* nadro: {inst} nfet_01v8 w=0.36 um is narrower")
            assert SPECIAL in lines[i - 1]
        assert sum(f" {SPECIAL} " in l for l in lines) == len(n.converted)
    assert converted == 92
    assert len(not_mos) == 7


def test_hdll_sdfrtp_1_transmission_gates_match_hd():
    # hd's own netlist writes sdfrtp_1's four clocked transmission-gate nfets as the special
    # nfet, w=0.36 l=0.15; the converted hdll CDL gives the same four.
    hd = cell_netlist(get_kit("hd"), "sdfrtp_1")
    hdll = cell_netlist(get_kit("hdll"), "sdfrtp_1")
    assert hdll.converted == ("XMI42", "XMI4", "XMI655", "XMI649")

    def special(text: str) -> list[tuple[float, float]]:
        out = []
        for line in text.splitlines():
            words = line.split()
            if len(words) > 5 and words[0][0] in "Xx" and words[5] == SPECIAL:
                p = dict(w.split("=", 1) for w in words[6:])
                out.append((_num(p["w"]), _num(p["l"])))
        return sorted(out)

    assert special(hd.text) == special(hdll.text) == [(0.36, 0.15)] * 4
    assert hd.devices == hdll.devices


@pytest.mark.parametrize("corner", list(CORNERS))
def test_converted_devices_fit_a_special_nfet_bin(corner):
    # The corner's own special nfet model (libs.ref/sky130_fd_pr/spice/<device>__<section>.pm3.spice)
    # has a bin holding w=0.36, l=0.15 um.
    section = CORNERS[corner]
    pm3 = (combined_dir().parents[1] / "libs.ref" / "sky130_fd_pr" / "spice"
           / f"{SPECIAL}__{section}.pm3.spice")
    bins = [tuple(float(x) for x in m) for m in re.findall(
        r"lmin\s*=\s*([0-9.eE+-]+)\s+lmax\s*=\s*([0-9.eE+-]+)\s+wmin\s*=\s*([0-9.eE+-]+)"
        r"\s+wmax\s*=\s*([0-9.eE+-]+)", pm3.read_text())]
    assert bins
    w, l = 0.36e-6, 0.15e-6
    assert any(lmin <= l < lmax and wmin <= w < wmax for lmin, lmax, wmin, wmax in bins), bins


def test_narrow_rule_boundary_in_a_tiny_cdl():
    # Below the bin: written as the special nfet with its comment line; at the bin: kept;
    # pfets are never converted.
    text = (".SUBCKT tiny A Y VGND VNB VPB VPWR\n"
            "MN1 Y A n1 VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1\n"
            "MN2 n1 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1\n"
            "MP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.36 l=0.15 mult=1\n"
            ".ENDS\n")
    n = convert_cdl_text(text, "tiny", "tiny.cdl")
    body = n.text.splitlines()
    assert n.converted == ("XMN1",)
    assert body[1].startswith("* nadro: XMN1 nfet_01v8 w=0.36 um is narrower than the smallest "
                              "bin of sky130_fd_pr__nfet_01v8 (wmin=0.42 um, "
                              "continuous/models_fet.spice:")
    assert body[2] == f"XMN1 Y A n1 VNB {SPECIAL} m=1 w=0.36 l=0.15"
    assert body[3] == "XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15"
    assert body[4] == "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.36 l=0.15"
    assert n.devices == {SPECIAL, "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
