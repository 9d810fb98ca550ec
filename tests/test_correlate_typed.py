"""`nadro correlate top.v top.sdc --libs build/vdd/ --paths 5` as typed, right after
`nadro droop top.v drops.csv --libs build/vdd/ -o top.sdf` (specification, section 2): it takes the
local supplies from what that droop run left beside its SDF, says which file it used, writes
under ``top.correlate/``, and its report says that wire parasitics are left out (section 8).

Both commands run as a user types them: the venv's ``nadro`` script, in a tmp folder holding
top.v and top.sdc (tests/fixtures/droop/chains.v and chains.sdc: two chains of hd nand3_4, so two
setup paths, four short ngspice runs with at most three at a time, the default --jobs), drops.csv
(chains_drops.csv) and build/vdd/.  build/vdd/ holds copies of the hd step libraries that
``nadro char`` wrote under the repository's build/vdd/ (the main job's, made by ``make test``
before pytest; missing, the test fails): with them SDF-annotated STA and ngspice agree within the
drooped-path limit, so the run exits 0 (tests/test_correlate_run.py checks those numbers against
an independent deck).  The record-finding tests run droop on stand-ins
(tests/fixtures/sta/standin.py) and no ngspice.
"""
from __future__ import annotations

import importlib.util
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from nadro.droop.sdf import write_droop_sdf
from nadro.errors import NadroError
from nadro.sta.correlate import correlate_inputs, find_droop_record, parasitics_line

from conftest import BUILD, REPO, TT_STEPS

FIX = Path(__file__).resolve().parent / "fixtures"
DROOP = FIX / "droop"
NAND = "sky130_fd_sc_hd__nand3_4"
NO_SPEF = ("wire parasitics: left out. No SPEF was given (--spef), so the STA and the ngspice "
           "decks have no wire resistance or capacitance, only pin loads (specification, section 8)")


def typed(*args: str, cwd: Path) -> subprocess.CompletedProcess:
    exe = Path(sys.executable).parent / "nadro"
    assert exe.is_file(), f"{exe} is missing: the nadro command is installed by make setup"
    assert cwd.resolve() != REPO
    return subprocess.run([str(exe), *args], cwd=cwd, capture_output=True, text=True)


def design_folder(folder: Path, libs: list[Path]) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(DROOP / "chains.v", folder / "top.v")
    shutil.copy(DROOP / "chains.sdc", folder / "top.sdc")
    shutil.copy(DROOP / "chains_drops.csv", folder / "drops.csv")
    vdd = folder / "build" / "vdd"
    vdd.mkdir(parents=True)
    for p in libs:
        shutil.copy(p, vdd / p.name)
    return folder


@pytest.fixture(scope="module")
def nadro_hd_libs() -> list[Path]:
    folder = BUILD / "vdd"
    assert (folder / ".done").is_file(), (
        f"{folder}/.done is missing: nadro's step libraries are made by `make test` (nadro char) "
        "before pytest; this test cannot run without them")
    libs = sorted(folder.glob("sky130_fd_sc_hd__tt_025C_*.lib"))
    assert len(libs) >= 2, f"{folder}: no hd step libraries"
    return libs


@pytest.fixture(scope="module")
def standins(tmp_path_factory) -> list[Path]:
    spec = importlib.util.spec_from_file_location("nadro_test_standin", FIX / "sta" / "standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.make_steps(tmp_path_factory.mktemp("vdd"), [NAND],
                          TT_STEPS)


def test_droop_then_correlate_as_typed(tmp_path, nadro_hd_libs):
    work = design_folder(tmp_path / "work", nadro_hd_libs)
    d = typed("droop", "top.v", "drops.csv", "--libs", "build/vdd/", "-o", "top.sdf", cwd=work)
    assert d.returncode == 0, d.stderr
    assert "record for nadro correlate: top.droop/droop.json" in d.stdout, d.stdout

    c = typed("correlate", "top.v", "top.sdc", "--libs", "build/vdd/", "--paths", "5", cwd=work)
    assert c.returncode == 0, (c.stdout, c.stderr)
    assert "Traceback" not in c.stderr
    lines = c.stdout.splitlines()
    # the drops file it used, said before the run and in the report
    used = ("drops: top.droop/drops.csv (the copy of drops.csv kept by the nadro droop run "
            "recorded in top.droop/droop.json, which wrote top.sdf)")
    assert lines[0] == f"nadro correlate: {used}", c.stdout
    assert lines[1] == ("nadro correlate: output folder: top.correlate/ (named after the "
                        "netlist; -o DIR to choose)"), c.stdout
    report = (work / "top.correlate" / "correlate.txt").read_text()
    assert used in report.splitlines() and NO_SPEF in report.splitlines(), report
    assert NO_SPEF in lines, c.stdout
    assert "supplies above the highest step: 0 instance(s)" in report
    assert ("setup paths: the 2 worst of distinct start and end pins (5 requested; the design "
            "has no more)") in report
    assert report.rstrip().splitlines()[-1] == "gate: 2 of 2 paths within 10 %: PASS", report
    assert (work / "top.correlate" / "correlate.json").is_file()
    assert Path(json.loads((work / "top.droop" / "droop.json").read_text())["drops_copy"]) \
        .read_text() == (DROOP / "chains_drops.csv").read_text()


def test_correlate_without_a_droop_run_fails(tmp_path, standins):
    work = design_folder(tmp_path / "work", standins)
    c = typed("correlate", "top.v", "top.sdc", "--libs", "build/vdd/", "--paths", "5", cwd=work)
    assert c.returncode == 2, (c.stdout, c.stderr)
    assert c.stderr.strip() == (
        f"nadro correlate: error: top.v: no nadro droop run of this netlist found (no droop.json "
        f"naming it in the run folders of {work}): run `nadro droop top.v drops.csv --libs DIR "
        f"-o top.sdf` first, or give --drops FILE"), c.stderr
    assert not (work / "top.correlate").exists()


def test_record_of_another_netlist_is_not_taken(tmp_path, standins):
    work = design_folder(tmp_path / "work", standins)
    write_droop_sdf(work / "top.v", work / "drops.csv", work / "build" / "vdd", work / "top.sdf")
    shutil.copy(work / "top.v", work / "other.v")
    with pytest.raises(NadroError, match=r"other\.v: no nadro droop run of this netlist found"):
        find_droop_record(work / "other.v", [work])


def test_newest_of_several_droop_runs_is_used_and_said(tmp_path, standins):
    """Two droop runs of one netlist (a.sdf, then b.sdf with another drops file): the newest
    record is used and the messages name both; drops.csv changed after the run: the copy the
    run kept is used and the messages say so."""
    work = design_folder(tmp_path / "work", standins)
    libs = work / "build" / "vdd"
    write_droop_sdf(work / "top.v", work / "drops.csv", libs, work / "a.sdf")
    time.sleep(0.01)
    second = work / "drops2.csv"
    second.write_text((work / "drops.csv").read_text().replace("c0_s0,1.80", "c0_s0,1.78"))
    write_droop_sdf(work / "top.v", second, libs, work / "b.sdf")
    for order in ([work, work / "x"], [work / "x", work]):
        path, data, msgs = find_droop_record(work / "top.v", order)
        assert path == work / "b.droop" / "droop.json" and data["sdf"] == str(work / "b.sdf")
        assert len(msgs) == 1 and msgs[0].startswith(
            f"2 nadro droop runs of {work / 'top.v'} found; using the newest, {path}"), msgs
        assert str(work / "a.droop" / "droop.json") in msgs[0]
    second.write_text(second.read_text().replace("c0_s1,1.7599", "c0_s1,1.70"))
    got = correlate_inputs(work / "top.v", None, None, libs=libs, corner="tt_025C_1v80",
                           sdc=work / "top.sdc", spef=None)
    assert got.drops == work / "b.droop" / "drops.csv"
    assert "c0_s1,1.7599" in got.drops.read_text() and "c0_s0,1.78" in got.drops.read_text()
    assert any(l.startswith(f"note: {second} has changed since that droop run") for l in got.lines)
    assert got.output == Path("top.correlate")


def test_drops_and_output_given(tmp_path, standins):
    work = design_folder(tmp_path / "work", standins)
    got = correlate_inputs(work / "top.v", work / "drops.csv", work / "out", libs=work / "build",
                           corner="tt_025C_1v80", sdc=work / "top.sdc", spef=None)
    assert got.drops == work / "drops.csv" and got.output == work / "out" and got.record is None
    assert got.lines == [f"drops: {work / 'drops.csv'} (--drops)", f"output folder: {work / 'out'}/"]


def test_parasitics_sentence():
    assert parasitics_line(None) == NO_SPEF
    assert parasitics_line("out/chain5.spef") == "wire parasitics: from the SPEF out/chain5.spef"
