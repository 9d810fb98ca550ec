"""nadro correlate end to end on the chains fixture: OpenSTA (multi-supply report_dcalc,
SDF-annotated STA, write_path_spice) and ngspice on the prepared decks.

The step libraries are stand-ins (tests/fixtures/sta/standin.py: the hd kit's own tables under
the step names), so STA numbers here say nothing about nadro's libraries; the test checks the
plumbing and the SPICE side, which does not depend on the libraries.
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

from nadro.errors import NadroError
from nadro.sta.correlate import run_correlate, run_ngspice

FIX = Path(__file__).resolve().parent / "fixtures"
DROOP = FIX / "droop"


@pytest.fixture(scope="module")
def libs(tmp_path_factory) -> Path:
    spec = importlib.util.spec_from_file_location("nadro_test_standin", FIX / "sta" / "standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    folder = tmp_path_factory.mktemp("vdd")
    mod.make_steps(folder, ["sky130_fd_sc_hd__nand3_4"], [1.80, 1.76, 1.72, 1.68, 1.64, 1.62])
    return folder


def test_correlate_chains(libs, tmp_path):
    r = run_correlate(DROOP / "chains.v", DROOP / "chains.sdc", DROOP / "chains_drops.csv", libs,
                      paths=2, run_dir=tmp_path / "run", workers=3)
    assert [(p.path.start, p.path.end) for p in r.paths] == [("in1", "out1"), ("in0", "out0")]
    spice = [p.spice for p in r.paths]
    # Reference: ngspice 45 on these decks (hd plain netlist, tt, 25 C, the drooped supplies of
    # chains_drops.csv) measured 0.2037 ns (in1 -> out1, 4 stages) and 0.1446 ns (in0 -> out0).
    assert 0.195e-9 < spice[0] < 0.212e-9
    assert 0.138e-9 < spice[1] < 0.151e-9
    for p in r.paths:
        assert p.step_check is not None and p.step_check <= 0.1e-12
        assert len(p.points) == len(p.path.points) // 2 - 1     # one per gate output
        assert p.judgement.error == pytest.approx((p.path.delay - p.spice) / p.spice)
    dcalc = r.dcalc_report.read_text()
    assert dcalc.count("=== nadro report_dcalc ") == 21        # 7 instances x 3 arcs
    assert "c1_s0 (sky130_fd_sc_hd__tt_025C_1v62/sky130_fd_sc_hd__nand3_4_1v62)" in dcalc
    assert "Library: sky130_fd_sc_hd__tt_025C_1v62" in dcalc
    table = r.report.read_text()
    assert table == r.table and "path 1: in1 -> out1" in table and table.rstrip().splitlines()[-1] \
        .startswith("gate: ")
    assert r.passed == all(p.judgement.passed for p in r.paths)


def test_failed_measurement_names_the_deck(tmp_path):
    folder = tmp_path / "path_3"
    folder.mkdir()
    deck = folder / "path_3.sp"
    # an RC that never reaches the target within the run: the measurement fails
    deck.write_text("* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 2n\n.control\n"
                    "run\necho \"@nadro begin path3\"\n"
                    "meas tran path_delay TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=5 RISE=1\n"
                    "echo \"@nadro end path3\"\necho \"@nadro done\"\n.endc\n.end\n")
    with pytest.raises(NadroError, match=r"correlate path 3 \(deck .*path_3\.sp\).*ngspice run failed"):
        run_ngspice(deck, ["path_delay"], "correlate path 3")


def test_bad_arguments(libs, tmp_path):
    with pytest.raises(NadroError, match="at least one path"):
        run_correlate(DROOP / "chains.v", DROOP / "chains.sdc", DROOP / "chains_drops.csv", libs,
                      paths=0, run_dir=tmp_path)
    with pytest.raises(NadroError, match="no such file"):
        run_correlate(DROOP / "chains.v", DROOP / "nosuch.sdc", DROOP / "chains_drops.csv", libs,
                      paths=1, run_dir=tmp_path)
