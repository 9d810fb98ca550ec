"""write_path_spice decks prepared for ngspice at drooped supplies (specification, section 8).

Fixtures: decks written by OpenSTA 3.1.0 write_path_spice during nadro correlate runs, with the
two include lines cut to file names: chains_path_1.sp (tests/fixtures/droop/chains.v, no SPEF,
an escaped instance name) and chain5_path_5.sp (the routed chain5 with its SPEF, path in0 -> out0).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.sta.pathspice import R_MIN, parse_header, prepare_deck, write_cell_subckts

FIX = Path(__file__).resolve().parent / "fixtures" / "sta"
CHAIN5 = {"c0_s1": 1.7750, "c0_s2": 1.7600, "c0_s3": 1.7450}
CHAINS = {"c1_s0": 1.625, "c1_s1": 1.76, "c1_s2": 1.7201, "c1_s3[0]": 1.79}


def prep(name: str, supplies: dict, **kw):
    args = dict(index=1, supplies=supplies, subckts=Path("p.subckt"), cells=Path("cells.sp"),
                models=Path("models.spice"), corner="tt_025C_1v80", temperature=25.0, end_load=5e-15,
                tstep=1e-12, tstop=2e-9, tmax=1e-12, measure_nodes=[], need_parasitics=False)
    args.update(kw)
    return prepare_deck((FIX / name).read_text(), name, **args)


def test_header():
    assert parse_header((FIX / "chain5_path_5.sp").read_text(), "x") == ("in0", "v", "out0", "^")


def test_supplies_side_inputs_ramp_and_measures():
    d = prep("chain5_path_5.sp", CHAIN5, need_parasitics=True,
             measure_nodes=[("arr1", "c0_s1/Y", "^"), ("arr3", "c0_s3/Y", "^")])
    t = d.text
    for inst, v in CHAIN5.items():
        for pin in ("VPWR", "VPB", "B", "C"):            # B and C: side inputs tied high (en = 1)
            assert re.search(rf"^v\d+ {inst}_{pin} 0 {v:.6f}$", t, re.M), (inst, pin)
        for pin in ("VGND", "VNB"):
            assert re.search(rf"^v\d+ {inst}_{pin} 0 0\.000000$", t, re.M), (inst, pin)
    assert "1.800" not in t                              # no default-library supply left
    # the ramp swings to the supply of the gate it drives (c0_s1) and falls (path starts 'v')
    assert re.search(r"^\+ 0\.000000e\+00 1\.775000$", t, re.M)
    assert re.search(r"^\+ 8\.333000e-11 0\.000000$", t, re.M)
    assert "\nmeas tran path_delay TRIG v(in0) VAL=0.887500 FALL=1 TARG v(out0) VAL=0.872500 RISE=1" in t
    assert "\nmeas tran arr3 TRIG v(in0) VAL=0.887500 FALL=1 TARG v(c0_s3_Y) VAL=0.872500 RISE=1" in t
    assert '\nset num_threads=1\nrun\necho "@nadro begin path1"\n' in t
    assert "cnadro_load out0 0 5.000000e-15" in t
    assert ".temp 25" in t and '.include "models.spice"' in t and ".option scale=1e-6" in t
    assert ".tran 1.000e-12 2.0000e-09 0 1.000e-12" in t
    # the SPEF's RC of each path net is kept (chain5 net c0_n1: 35.04 Ohm)
    assert re.search(r"^R1 c0_s1_Y c0_s2_A 3\.504e\+01$", t, re.M)
    assert (d.v_start, d.v_end) == (1.775, 1.745)
    assert [s.instance for s in d.stages if s.cell] == ["c0_s1", "c0_s2", "c0_s3"]


def test_escaped_names_and_shorts():
    d = prep("chains_path_1.sp", CHAINS)
    t = d.text
    assert "\\" not in t and "/" not in t.split(".include")[-1].split("\n", 1)[1]
    assert re.search(r"^xc1_s3_0_ c1_s3_0__A .* sky130_fd_sc_hd__nand3_4$", t, re.M)
    assert re.search(rf"^R1 c1_s0_Y c1_s1_A {R_MIN:g}$", t, re.M)
    assert "resistor(s) below" in t


def test_missing_supply_is_named():
    partial = {k: v for k, v in CHAINS.items() if k != "c1_s2"}
    with pytest.raises(NadroError, match=r"instance 'c1_s2' has no local supply"):
        prep("chains_path_1.sp", partial)


def test_missing_parasitics_with_spef_is_an_error():
    with pytest.raises(NadroError, match="wrote no parasitics for net"):
        prep("chains_path_1.sp", CHAINS, need_parasitics=True)


def test_unparsed_line_is_an_error():
    bad = (FIX / "chains_path_1.sp").read_text().replace("R1 c1_s0/Y", "L1 c1_s0/Y", 1)
    with pytest.raises(NadroError, match="unparsed deck line"):
        prepare_deck(bad, "bad.sp", index=1, supplies=CHAINS, subckts=Path("p"), cells=Path("c"),
                     models=Path("m"), corner="tt_025C_1v80", temperature=25.0, end_load=0.0, tstep=1e-12,
                     tstop=1e-9, tmax=1e-12, measure_nodes=[], need_parasitics=False)


def test_cell_subckts_wrap_the_kit_netlist(tmp_path):
    w, c, devices = write_cell_subckts(get_kit("hd"), ["sky130_fd_sc_hd__nand3_4"], tmp_path)
    assert devices == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    wrappers = w.read_text()
    # the line after the X call ends in the wrapper's own name (OpenSTA 3.1.0 reads the last
    # token of the line after an X statement as a subckt it needs)
    assert ("Xcore A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_4__core\n"
            "* sky130_fd_sc_hd__nand3_4\n.ends") in wrappers
    cores = c.read_text()
    # nand3_4 in the hd netlist: 24 transistors, 12 of each type
    assert cores.count(" sky130_fd_pr__nfet_01v8 ") == 12
    assert cores.count(" sky130_fd_pr__pfet_01v8_hvt ") == 12
    assert ".subckt sky130_fd_sc_hd__nand3_4__core A B C VGND VNB VPB VPWR Y" in cores
    with pytest.raises(NadroError, match="sky130_fd_sc_hd__nocell"):
        write_cell_subckts(get_kit("hd"), ["sky130_fd_sc_hd__nocell"], tmp_path)


def test_thresholds_come_from_the_caller():
    # e.g. a library with input_threshold_pct_fall 40 and output_threshold_pct_rise 60
    d = prep("chain5_path_5.sp", CHAIN5, thresholds={"input_fall": 0.40, "output_rise": 0.60})
    assert ("TRIG v(in0) VAL=0.710000 FALL=1 TARG v(out0) VAL=1.047000 RISE=1") in d.text


# --- side inputs chosen by nadro (nadro.sta.sensitise; issue 19) -------------------------------
def _stage(inst, side, kind="switch", start=None):
    from nadro.sta.sensitise import StageArc
    return StageArc(inst, "sky130_fd_sc_hd__nand3_4", "lib", "A", "fall", "Y", "rise",
                    "A->Y combinational negative_unate", kind, dict(side), "made up here", start)


def test_side_inputs_take_the_chosen_values_and_the_deck_says_which():
    # B at 0 and C at 1 on c0_s2 (values a nand3 arc would not take, set here only to show that
    # the chosen values, not write_path_spice's, are written), the others B = C = 1.
    stages = {i: _stage(i, {"B": 1, "C": 1}) for i in CHAIN5}
    stages["c0_s2"] = _stage("c0_s2", {"B": 0, "C": 1})
    t = prep("chain5_path_5.sp", CHAIN5, stages=stages).text
    assert re.search(r"^v\d+ c0_s2_B 0 0\.000000$", t, re.M), \
        "c0_s2 B: the chosen side input value 0 is not in the deck"
    assert re.search(rf"^v\d+ c0_s2_C 0 {CHAIN5['c0_s2']:.6f}$", t, re.M)
    assert re.search(rf"^v\d+ c0_s1_B 0 {CHAIN5['c0_s1']:.6f}$", t, re.M)
    assert re.search(r"^\* nadro: stage \d+: c0_s2 \(sky130_fd_sc_hd__nand3_4, lib\): A fall -> "
                     r"Y rise", t, re.M)
    assert "side inputs B=0 C=1 (made up here)" in t


def test_a_side_input_without_a_chosen_value_is_named():
    stages = {i: _stage(i, {"B": 1, "C": 1}) for i in CHAIN5}
    stages["c0_s3"] = _stage("c0_s3", {"B": 1})
    with pytest.raises(NadroError, match=r"side input c0_s3/C of instance c0_s3: no value chosen"):
        prep("chain5_path_5.sp", CHAIN5, stages=stages)


def test_a_gate_without_a_chosen_arc_is_named():
    stages = {i: _stage(i, {"B": 1, "C": 1}) for i in CHAIN5 if i != "c0_s2"}
    with pytest.raises(NadroError, match=r"instance c0_s2: no arc chosen for it"):
        prep("chain5_path_5.sp", CHAIN5, stages=stages)


def test_a_chosen_side_input_without_a_source_is_named():
    stages = {i: _stage(i, {"B": 1, "C": 1}) for i in CHAIN5}
    stages["c0_s1"] = _stage("c0_s1", {"B": 1, "C": 1, "D": 0})
    with pytest.raises(NadroError, match=r"c0_s1: write_path_spice wrote no source for side "
                                         r"input\(s\) D"):
        prep("chain5_path_5.sp", CHAIN5, stages=stages)


def test_an_enabled_output_starts_at_the_opposite_rail():
    stages = {i: _stage(i, {"B": 1, "C": 1}) for i in CHAIN5}
    stages["c0_s2"] = _stage("c0_s2", {"B": 1, "C": 1}, "enable", 1)
    t = prep("chain5_path_5.sp", CHAIN5, stages=stages).text
    assert f".ic v(c0_s2_Y)={CHAIN5['c0_s2']:.6f}" in t
    assert t.count(".ic ") == 1
