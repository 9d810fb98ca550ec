"""ngspice runner, measurement parsing and failed runs (nadro.spice.runner, nadro.spice.measures)."""
from __future__ import annotations


import pytest

import nadro.char.run as charrun
from nadro.char.arcs import cell_arcs
from nadro.char.kitlib import kit_library
from nadro.liberty.header import Header
from nadro.char.tables import Sweep
from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.spice.measures import parse_points
from nadro.spice.models import model_file, model_text
from nadro.spice.netlist import cell_netlist
from nadro.spice.runner import NgspiceRunner, RunPool

CORNER = "tt_025C_1v80"

GOOD = """@nadro begin p000
t_in                =  1.833333e-11
t_out               =  6.697512e-11
@nadro window p000 1.46667e-10 1
@nadro end p000
@nadro begin p001
t_in                =  2.000000e-11
t_out               =  7.000000e-11
@nadro end p001
@nadro done
"""


def test_parse_points_reads_every_value():
    got = parse_points(GOOD, {"p000": ("t_in", "t_out"), "p001": ("t_in", "t_out")}, "run X")
    assert got["p000"].values == {"t_in": 1.833333e-11, "t_out": 6.697512e-11}
    assert got["p000"].window == pytest.approx(1.46667e-10)
    assert got["p000"].tries == 1
    assert got["p001"].values["t_out"] == 7e-11


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("t_out               =  7.000000e-11\n", ""), ["p001", "t_out", "missing"]),
    (GOOD.replace("@nadro end p001\n", ""), ["p001", "no result"]),
    (GOOD.replace("@nadro done\n", ""), ["does not reach"]),
    (GOOD.replace("@nadro window p000 1.46667e-10 1\n", "@nadro nosettle p000\n"),
     ["p000", "did not settle"]),
])
def test_parse_points_refuses_missing_values(text, words):
    with pytest.raises(NadroError) as e:
        parse_points(text, {"p000": ("t_in", "t_out"), "p001": ("t_in", "t_out")}, "run X",
                     {"p001": "slew 0.01 [1ns], load 0.5 [1 pf]"})
    for w in words:
        assert w in str(e.value)


def _sweep(points, models=None):
    kit = get_kit("hdll")
    lib = kit_library(kit, CORNER, ["nand3_4"])
    cell = lib.cell(kit.cell("nand3_4"))
    net = cell_netlist(kit, "nand3_4")
    arc = cell_arcs(lib, cell.name)[0]
    return Sweep(kit, CORNER, Header.from_library(lib), cell, net, arc, arc.stimuli[0], 1.8, points,
                 models or model_file(CORNER, net.devices))


def test_failed_point_is_named(tmp_path):
    # A negative load makes the transient fail at the second point only.
    sweep = _sweep([(0.01, 0.0005), (0.01, -50.0)])
    with pytest.raises(NadroError) as e:
        sweep.run(NgspiceRunner(tmp_path / "w00"))
    msg = str(e.value)
    for w in ["kit hdll", "cell sky130_fd_sc_hdll__nand3_4", "arc A->Y", "supply 1.8000 V",
              "point p001", "slew 0.01", "load -50", "ngspice run failed"]:
        assert w in msg, (w, msg)


def test_missing_model_is_named(tmp_path):
    bad = tmp_path / "nfet_only.spice"
    bad.write_text(model_text(CORNER, ["nfet_01v8"]))
    sweep = _sweep([(0.01, 0.0005)], models=bad)
    with pytest.raises(NadroError) as e:
        sweep.run(NgspiceRunner(tmp_path / "w00"))
    msg = str(e.value)
    for w in ["cell sky130_fd_sc_hdll__nand3_4", "arc A->Y", "supply 1.8000 V",
              "before the first point", "unknown subckt"]:
        assert w in msg, (w, msg)


def test_failed_char_leaves_earlier_library_intact(tmp_path, monkeypatch):
    # Every run fails (the model file lacks the pfet): nadro char raises, naming cell, arc and
    # supply, and writes no library; an earlier file under the library's name is untouched.
    bad = tmp_path / "nfet_only.spice"
    bad.write_text(model_text(CORNER, ["nfet_01v8"]))
    monkeypatch.setattr(charrun, "model_file", lambda corner, devices, folder=None: bad)
    out = tmp_path / "out"
    out.mkdir()
    earlier = out / "sky130_fd_sc_hdll__tt_025C_1v80.lib"
    earlier.write_text("earlier library\n")
    with pytest.raises(NadroError) as e:
        charrun.characterise([get_kit("hdll")], ["nand3_4"], CORNER, out, 2, [1.8],
                             echo=lambda s: None, record_unmet=False)
    msg = str(e.value)
    assert "ngspice runs failed" in msg
    assert "sky130_fd_sc_hdll__nand3_4" in msg and "supply 1.8000 V" in msg and "arc " in msg
    assert earlier.read_text() == "earlier library\n"
    assert sorted(p.name for p in out.glob("*.lib")) == [earlier.name]
    assert not list(out.glob("raw/*.json"))
    assert not list(out.rglob("*.part"))


def test_pool_gives_each_worker_its_folder(tmp_path):
    pool = RunPool(tmp_path / "runs", 3, echo=lambda s: None)
    folders = sorted(p.name for p in (tmp_path / "runs").iterdir())
    assert folders == ["w00", "w01", "w02"]
    for f in folders:
        init = (tmp_path / "runs" / f / ".spiceinit").read_text()
        assert "ngbehavior=hsa" in init
    with pytest.raises(NadroError, match="at least 1"):
        RunPool(tmp_path / "none", 0)
