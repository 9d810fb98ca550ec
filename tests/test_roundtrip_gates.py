"""Gates of the specification, section 9: round-trip tree, round-trip timing, readers.

The references are the kits' own files under $PDK_ROOT, read by nadro (tree) and by OpenSTA
(report_dcalc text).  Each gate also gets a case that must fail: a changed value, a removed
input, a library that a reader warns on, and one library of several that a reader warns on or
cannot read (the readers gate over many libraries must name that one and only that one).
"""
from __future__ import annotations

import re

import pytest

from nadro.errors import NadroError
from nadro.kits import get_kit
from nadro.liberty import roundtrip
from nadro.liberty.roundtrip import (compare_dcalc, check_readers, check_readers_all,
                                     map_small_design, timing_roundtrip, tree_roundtrip,
                                     tree_roundtrip_all)

from conftest import require_env

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module", autouse=True)
def _pdk():
    require_env("PDK_ROOT")


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_round_trip_tree_whole_kit_library(kit):
    # The whole shipped tt library: parse, write, parse gives an identical tree.
    r = tree_roundtrip(get_kit(kit).liberty(CORNER))
    assert r.identical, r.difference
    assert r.cells > 300  # hd 428 cells, hdll 324: the whole file was read


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_round_trip_timing_identical(kit, tmp_path):
    k = get_kit(kit)
    r = timing_roundtrip(k.liberty(CORNER), k.cell("conb_1"), tmp_path)
    assert r.identical, r.diff
    assert r.arcs > 100  # hd 154, hdll 296 arcs on this design (OpenSTA count of the kit run)


@pytest.fixture(scope="module")
def hd_mapped(tmp_path_factory):
    k = get_kit("hd")
    work = tmp_path_factory.mktemp("hd_mapped")
    return k, work, map_small_design(k.liberty(CORNER), k.cell("conb_1"), work)


@pytest.mark.parametrize("delta", [1e-6, -1e-6])
def test_round_trip_timing_sees_one_changed_value(hd_mapped, tmp_path, delta):
    # Plant the smallest change visible at print precision (-digits 6): 1e-6 up or down on every
    # entry of clkinv_1's first cell_rise table, a cell the mapped design uses.  The comparison
    # must see it.
    k, work, mapped = hd_mapped
    text = k.liberty(CORNER).read_text()
    start = text.index('cell ("sky130_fd_sc_hd__clkinv_1")')
    m = re.compile(r'cell_rise \("del_1_7_7"\) \{.*?(values\(.*?\);)', re.S).search(text, start)
    bumped = re.sub(r"[0-9]+\.[0-9]+", lambda x: f"{float(x.group(0)) + delta:.10f}", m.group(1))
    other = tmp_path / "changed.lib"
    other.write_text(text[:m.start(1)] + bumped + text[m.end(1):])
    r = compare_dcalc(k.liberty(CORNER), other, mapped, tmp_path)
    assert not r.identical
    assert "clkinv_1" in r.kit_report.read_text()


def test_round_trip_timing_missing_library_fails(hd_mapped, tmp_path):
    k, work, mapped = hd_mapped
    with pytest.raises(NadroError):
        compare_dcalc(k.liberty(CORNER), tmp_path / "absent.lib", mapped, tmp_path)


def test_round_trip_timing_missing_netlist_fails(hd_mapped, tmp_path):
    k, work, mapped = hd_mapped
    with pytest.raises(NadroError):
        compare_dcalc(k.liberty(CORNER), k.liberty(CORNER), tmp_path / "absent.v", tmp_path)


def test_round_trip_tree_garbled_input_fails(tmp_path):
    # The first 200 kB of the hd library: cut inside a group, so the parse must fail.
    text = get_kit("hd").liberty(CORNER).read_text()[:200_000]
    p = tmp_path / "cut.lib"
    p.write_text(text)
    with pytest.raises(NadroError, match="unterminated|unexpected"):
        tree_roundtrip(p)


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_readers_accept_the_kit_library(kit, tmp_path):
    check_readers(get_kit(kit).liberty(CORNER), tmp_path)


def _one_cell_library(tmp_path):
    from nadro.liberty.edit import subset
    from nadro.liberty.parser import parse_file
    lib = parse_file(get_kit("hd").liberty(CORNER))
    one = subset(lib, ["nand3_4"])["sky130_fd_sc_hd__nand3_4"]
    return one


def test_readers_fail_on_a_warning(tmp_path):
    # A timing table whose values have one column fewer than its index_2: OpenSTA must complain.
    from nadro.liberty.writer import write_file
    from nadro.liberty.model import Value
    one = _one_cell_library(tmp_path)
    timing = next(one.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y").groups("timing"))
    values = timing.group("cell_rise").complex("values")
    values.values[0] = Value(", ".join(values.values[0].text.split(", ")[:-1]), True)
    bad = tmp_path / "bad.lib"
    write_file(one, bad)
    with pytest.raises(NadroError):
        check_readers(bad, tmp_path / "read")


# --- one reader alone complains: each term of the verdict fails on its own ---------------------
def _short_row_library(tmp_path):
    """nand3_4 with one number fewer in its first cell_rise values row than index_2."""
    from nadro.liberty.writer import write_file
    from nadro.liberty.model import Value
    one = _one_cell_library(tmp_path)
    timing = next(one.cell("sky130_fd_sc_hd__nand3_4").group("pin", "Y").groups("timing"))
    values = timing.group("cell_rise").complex("values")
    values.values[0] = Value(", ".join(values.values[0].text.split(", ")[:-1]), True)
    bad = tmp_path / "short_row.lib"
    write_file(one, bad)
    return bad


def _good_library(tmp_path):
    from nadro.liberty.writer import write_file
    good = tmp_path / "good.lib"
    write_file(_one_cell_library(tmp_path), good)
    return good


def test_readers_fail_when_only_opensta_warns(tmp_path):
    # The short values row: Yosys's -lib reader does not read tables and takes it clean (shown
    # here, with Yosys alone), OpenSTA warns: the gate must fail on OpenSTA's term alone.
    from nadro.tools.yosys import run_yosys
    bad = _short_row_library(tmp_path)
    (tmp_path / "yosys_alone").mkdir()
    log = run_yosys("yosys_read.ys", {"liberty": bad}, tmp_path / "yosys_alone", "yosys_read")
    assert "warning" not in log.lower() and "Imported 1 cell types" in log, log[-2000:]
    with pytest.raises(NadroError, match="OpenSTA warned|Warning"):
        check_readers(bad, tmp_path / "read")


def test_readers_fail_when_only_yosys_refuses(tmp_path):
    # Pin A of nand3_4 without its direction: OpenSTA reads it without a word (shown here, with
    # OpenSTA alone and warnings as errors), Yosys stops ("Missing or invalid direction"): the
    # gate must fail on Yosys's exit status alone.
    from nadro.tools.opensta import run_sta
    good = _good_library(tmp_path).read_text()
    i = good.index('pin ("A")')
    j = good.index('direction : "input";', i)
    bad = tmp_path / "no_direction.lib"
    bad.write_text(good[:j] + good[j + len('direction : "input";'):])
    (tmp_path / "sta_alone").mkdir()
    run_sta("read_liberty", {"liberty": [bad]}, tmp_path / "sta_alone", warnings=False,
            name="sta_read")
    with pytest.raises(NadroError, match="yosys failed.*Missing or invalid direction for pin A"):
        check_readers(bad, tmp_path / "read")


def test_readers_fail_when_only_yosys_warns(tmp_path, monkeypatch):
    # A clean library that OpenSTA reads clean; a yosys first on PATH runs the real Yosys and
    # then adds one "Warning:" line to its log (no Liberty found here makes Yosys's -lib reader
    # warn rather than stop): the gate must fail on Yosys's warning term alone.
    import shutil as _sh
    real = _sh.which("yosys")
    assert real, "yosys is not on PATH"
    good = _good_library(tmp_path)
    check_readers(good, tmp_path / "clean")                 # as it is: both readers clean
    stub = tmp_path / "stub"
    stub.mkdir()
    (stub / "yosys").write_text(
        "#!/bin/sh\n"
        "# test stub: the real yosys, then one warning line added to its -l log\n"
        "log=\"\"; prev=\"\"\n"
        "for a in \"$@\"; do [ \"$prev\" = \"-l\" ] && log=\"$a\"; prev=\"$a\"; done\n"
        f"\"{real}\" \"$@\"; rc=$?\n"
        "[ -n \"$log\" ] && echo \"Warning: planted by the test stub\" >> \"$log\"\n"
        "exit $rc\n")
    (stub / "yosys").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}:{__import__('os').environ['PATH']}")
    with pytest.raises(NadroError, match="yosys read_liberty warned: Warning: planted"):
        check_readers(good, tmp_path / "read")


def test_readers_fail_on_a_missing_file(tmp_path):
    with pytest.raises(NadroError):
        check_readers(tmp_path / "absent.lib", tmp_path / "read")


def test_readers_fail_without_the_tool(tmp_path, monkeypatch):
    one = _one_cell_library(tmp_path)
    from nadro.liberty.writer import write_file
    good = tmp_path / "good.lib"
    write_file(one, good)
    monkeypatch.setenv("PATH", str(tmp_path / "empty-path"))
    with pytest.raises(NadroError, match="not on PATH"):
        check_readers(good, tmp_path / "read")


# --- the readers gate over many libraries: one of several failing ------------------------------
MANY_CELLS = ["nand3_4", "inv_1", "buf_2", "nor2_1"]


@pytest.fixture(scope="module")
def one_cell_libraries(tmp_path_factory):
    """One-cell libraries cut from the hd tt kit library (its header, one cell each), written
    by nadro; and for each cell a bad twin whose first cell_rise values row has one number
    fewer than index_2 (OpenSTA warns on it, as in test_readers_fail_on_a_warning)."""
    from nadro.liberty.edit import subset
    from nadro.liberty.model import Value
    from nadro.liberty.parser import parse_file
    from nadro.liberty.writer import write_file
    folder = tmp_path_factory.mktemp("many")
    lib = parse_file(get_kit("hd").liberty(CORNER))
    good, bad = {}, {}
    for cell, one in zip(MANY_CELLS, subset(lib, MANY_CELLS).values()):
        good[cell] = folder / f"good_{cell}.lib"
        write_file(one, good[cell])
        out = next(p for p in next(one.cells()).groups("pin") if p.attr("direction") == "output")
        values = next(out.groups("timing")).group("cell_rise").complex("values")
        values.values[0] = Value(", ".join(values.values[0].text.split(", ")[:-1]), True)
        bad[cell] = folder / f"bad_{cell}.lib"
        write_file(one, bad[cell])
    return good, bad


def test_readers_gate_passes_on_every_good_library(one_cell_libraries, tmp_path):
    good, _ = one_cell_libraries
    libs = [good[c] for c in MANY_CELLS]
    assert check_readers_all(libs, tmp_path) == libs


@pytest.mark.parametrize("where", [0, 2, 3], ids=["first", "middle", "last"])
def test_readers_gate_names_only_the_one_failing_library(one_cell_libraries, tmp_path, where):
    # Four libraries; the one at ``where`` is the bad twin of its cell.  The gate reads all four
    # and names that one only.
    good, bad = one_cell_libraries
    libs = [bad[c] if k == where else good[c] for k, c in enumerate(MANY_CELLS)]
    with pytest.raises(NadroError) as e:
        check_readers_all(libs, tmp_path)
    msg = str(e.value)
    assert msg.startswith("readers gate: 1 of 4 libraries failed: "), msg
    assert f"[{libs[where]}]" in msg and "OpenSTA warned" in msg, msg
    assert "good_" not in msg, msg
    # every library was given to the readers, those after the bad one included: the good ones
    # as far as Yosys's log (OpenSTA reads first), the bad one as far as OpenSTA
    for k, p in enumerate(libs):
        log = tmp_path / f"{k:03d}_{p.name}" / "yosys_read.log"
        assert log.is_file() is (k != where), (p, sorted((tmp_path / f"{k:03d}_{p.name}").iterdir()))


def test_readers_gate_does_not_stop_at_the_first_failure(one_cell_libraries, tmp_path):
    # The first and the last of four fail (a warning and a missing file): both are named.
    good, bad = one_cell_libraries
    libs = [bad["nand3_4"], good["inv_1"], good["buf_2"], tmp_path / "absent_nor2_1.lib"]
    with pytest.raises(NadroError, match=r"readers gate: 2 of 4 libraries failed: ") as e:
        check_readers_all(libs, tmp_path / "read")
    msg = str(e.value)
    assert f"[{libs[0]}]" in msg and f"[{libs[3]}]" in msg
    assert "good_" not in msg


def test_readers_gate_on_no_library_fails(tmp_path):
    with pytest.raises(NadroError, match="no library was given"):
        check_readers_all([], tmp_path)


# --- the round-trip tree gate over many libraries: one of 22 differing --------------------------
N_WRITTEN = 22          # what nadro writes: 2 kits x (6 steps + 5 unseen supplies), section 5


@pytest.fixture(scope="module")
def many_written(tmp_path_factory):
    """22 one-cell libraries (hd nand3_4 cut from the kit library, written by nadro), each under
    its own name, standing for the 22 written supply libraries."""
    from nadro.liberty.edit import subset
    from nadro.liberty.parser import parse_file
    from nadro.liberty.writer import write_file
    folder = tmp_path_factory.mktemp("written22")
    one = subset(parse_file(get_kit("hd").liberty(CORNER)), ["nand3_4"])["sky130_fd_sc_hd__nand3_4"]
    paths = []
    for k in range(N_WRITTEN):
        paths.append(folder / f"lib{k:02d}.lib")
        write_file(one, paths[-1])
    return paths


def _second_parse_differs_for(monkeypatch, names):
    """The second parse of the libraries named ``names`` reads one changed value (cell_rise's
    first number of nand3_4's first timing group plus 1 ps), as a writer or parser bug would
    give; every other library's second parse is left alone."""
    real = roundtrip.parse_text

    def parse_text(text, where):
        if any(f"{n} (rewritten)" in where for n in names):
            i = text.index("cell_rise")
            j = text.index("values", i)
            k = text.index('"', j) + 1
            m = k + text[k:].index(",")
            text = text[:k] + repr(float(text[k:m]) + 0.001) + text[m:]
        return real(text, where)
    monkeypatch.setattr(roundtrip, "parse_text", parse_text)


def test_round_trip_tree_gate_passes_on_every_library(many_written):
    assert [r.source for r in tree_roundtrip_all(many_written)] == [str(p) for p in many_written]


@pytest.mark.parametrize("where", [0, 11, 21], ids=["first", "middle", "last"])
def test_round_trip_tree_gate_names_only_the_one_that_differs(many_written, monkeypatch, where):
    bad = many_written[where]
    _second_parse_differs_for(monkeypatch, [bad.name])
    with pytest.raises(NadroError) as e:
        tree_roundtrip_all(many_written)
    msg = str(e.value)
    assert msg.startswith(f"round-trip tree gate: 1 of {N_WRITTEN} libraries failed: "), msg
    assert f"[{bad}] the second parse differs: " in msg and "cell_rise" in msg, msg
    assert [p for p in many_written if f"[{p}]" in msg] == [bad], msg


def test_round_trip_tree_gate_names_every_failure(many_written, tmp_path, monkeypatch):
    # The first differs on its second parse, the last is garbled: both named, none between.
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(many_written[-1].read_text()[:-40])
    libs = many_written[:-1] + [garbled]
    _second_parse_differs_for(monkeypatch, [libs[0].name])
    with pytest.raises(NadroError, match=f"2 of {N_WRITTEN} libraries failed") as e:
        tree_roundtrip_all(libs)
    msg = str(e.value)
    assert f"[{libs[0]}] the second parse differs" in msg and f"[{garbled}]" in msg
    assert [p for p in libs if f"[{p}]" in msg] == [libs[0], garbled], msg


def test_round_trip_tree_gate_on_no_library_fails():
    with pytest.raises(NadroError, match="no library was given"):
        tree_roundtrip_all([])
