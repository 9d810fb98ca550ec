"""The supply grid read from the libraries of a --libs folder (nadro.supply.SupplyGrid.
from_libraries; specification, sections 5 and 7).

The libraries here are header-only Liberty files written by this file (a library group with its
name and nom_voltage; from_libraries reads nothing else).  The expected grids are section 5's
steps written out in this file: at 20 mV, tt_025C_1v80 goes 1.80 ... 1.62 by 20 mV (0.9 * 1.80
= 1.62 lies on that grid); at 50 mV, 1.80, 1.75, 1.70, 1.65 and the floor 1.62 (off the grid,
added).  V0 = 1.80 V is the hd and hdll kits' own nom_voltage at tt_025C_1v80 (section 3's
table; tests/test_spec_values.py compares nadro's reading of it with the specification).
"""
from __future__ import annotations

import gzip
import re
from pathlib import Path

import pytest

from nadro.droop.drops import Drop, assign
from nadro.errors import NadroError
from nadro.supply import SupplyGrid, tag

CORNER = "tt_025C_1v80"
TT_20MV = [1.80, 1.78, 1.76, 1.74, 1.72, 1.70, 1.68, 1.66, 1.64, 1.62]
TT_50MV = [1.80, 1.75, 1.70, 1.65, 1.62]
TT_40MV = [1.80, 1.76, 1.72, 1.68, 1.64, 1.62]
PREFIX = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}


def write_lib(folder: Path, kit: str, v: float, nom: float | None = None, *, gz: bool = False,
              name: str | None = None, corner_prefix: str = "tt_025C") -> Path:
    """A header-only library of ``kit`` at supply ``v`` (nom_voltage ``nom``, default ``v``)."""
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{PREFIX[kit]}__{corner_prefix}_{tag(v)}"
    text = (f'library ("{name or stem}") {{\n  delay_model : table_lookup;\n'
            f"  nom_voltage : {nom if nom is not None else v};\n}}\n")
    path = folder / f"{stem}.lib{'.gz' if gz else ''}"
    if gz:
        with gzip.open(path, "wt", encoding="utf-8") as fh:
            fh.write(text)
    else:
        path.write_text(text)
    return path


def write_grid(folder: Path, kit: str, steps: list[float], order: str = "descending") -> Path:
    for v in (steps if order == "descending" else steps[::-1]):
        write_lib(folder, kit, v)
    return folder


@pytest.mark.parametrize("order", ["descending", "ascending"])
@pytest.mark.parametrize("step_mv, want", [(20, TT_20MV), (50, TT_50MV), (40, TT_40MV)],
                         ids=["20mV", "50mV", "40mV"])
def test_grid_read_from_the_libraries(tmp_path, step_mv, want, order):
    """The grid is the libraries' supplies, highest first, whatever order they were written in,
    and equals section 5's grid from V0 and the step (from_spec)."""
    folder = write_grid(tmp_path / "vdd", "hd", want, order)
    grid = SupplyGrid.from_libraries(folder, "hd", CORNER)
    assert list(grid.steps) == want
    assert grid.step == pytest.approx(step_mv / 1000, abs=1e-9)
    assert grid.nominal == 1.80 and grid.kit == "hd" and grid.corner == CORNER
    assert [p.name for p in grid.files] == [f"sky130_fd_sc_hd__tt_025C_{tag(v)}.lib" for v in want]
    assert str(folder) in grid.source
    spec = SupplyGrid.from_spec("hd", CORNER, 1.80, step_mv / 1000)
    assert spec.steps == grid.steps and spec.files == ()
    assert grid.unseen() == [round((a + b) / 2, 4) for a, b in zip(want, want[1:])]
    assert grid.library(1.62) == folder / "sky130_fd_sc_hd__tt_025C_1v62.lib"


def test_gz_libraries_count(tmp_path):
    folder = tmp_path / "vdd"
    for k, v in enumerate(TT_50MV):
        write_lib(folder, "hdll", v, gz=k % 2 == 1)
    grid = SupplyGrid.from_libraries(folder, "hdll", CORNER)
    assert list(grid.steps) == TT_50MV
    assert grid.files[1].name == "sky130_fd_sc_hdll__tt_025C_1v75.lib.gz"


def test_folder_with_hd_and_hdll(tmp_path):
    """hd at 40 mV and hdll at 20 mV in one folder, with a library of another corner
    (tt_100C) beside them: each kit and corner has its own grid."""
    folder = write_grid(tmp_path / "vdd", "hd", TT_40MV)
    write_grid(folder, "hdll", TT_20MV)
    write_lib(folder, "hd", 1.70, corner_prefix="tt_100C")
    hd = SupplyGrid.from_libraries(folder, "hd", CORNER)
    hdll = SupplyGrid.from_libraries(folder, "hdll", CORNER)
    assert list(hd.steps) == TT_40MV and list(hdll.steps) == TT_20MV
    assert all(p.name.startswith("sky130_fd_sc_hd__tt_025C_") for p in hd.files)
    assert all(p.name.startswith("sky130_fd_sc_hdll__tt_025C_") for p in hdll.files)
    # the same supply takes a different step in each kit
    assert hd.step_for(1.70) == (1.68, False) and hdll.step_for(1.70) == (1.70, False)


@pytest.mark.parametrize("steps, hi, lo, missing, step_mv", [
    ([1.80, 1.76, 1.68, 1.64, 1.62], "1.7600", "1.6800", ["1.7200"], 40),
    ([1.80, 1.75, 1.70, 1.62], "1.7000", "1.6200", ["1.6500"], 50),
    ([1.80, 1.78, 1.76, 1.74, 1.68, 1.66, 1.64, 1.62], "1.7400", "1.6800", ["1.7200", "1.7000"], 20),
    ([1.80, 1.72, 1.68, 1.64, 1.62], "1.8000", "1.7200", ["1.7600"], 40),
], ids=["40mV-middle", "50mV-above-floor", "20mV-two-missing", "40mV-under-the-top"])
def test_a_gap_is_an_error_that_names_it(tmp_path, steps, hi, lo, missing, step_mv):
    folder = write_grid(tmp_path / "vdd", "hd", steps)
    with pytest.raises(NadroError) as exc:
        SupplyGrid.from_libraries(folder, "hd", CORNER)
    msg = str(exc.value)
    assert "a gap in the supply steps" in msg, msg
    assert "kit hd" in msg and CORNER in msg and str(folder) in msg, msg
    assert f"between {hi} V and {lo} V" in msg and f"{step_mv} mV step" in msg, msg
    assert re.search(r"misses " + ", ".join(m.replace(".", r"\.") + " V" for m in missing), msg), msg


def test_uneven_steps_are_an_error(tmp_path):
    # a stray library 10 mV under a step of a 40 mV grid; and a last step closer than the
    # step that is not 0.9 * V0
    folder = write_grid(tmp_path / "a", "hd", [1.80, 1.76, 1.75, 1.72])
    with pytest.raises(NadroError, match=r"1\.7600 V and 1\.7500 V are 10 mV apart .* 40 mV"):
        SupplyGrid.from_libraries(folder, "hd", CORNER)
    folder = write_grid(tmp_path / "b", "hd", [1.80, 1.76, 1.72, 1.70])
    with pytest.raises(NadroError, match=r"1\.7200 V and 1\.7000 V are 20 mV apart .*"
                                         r"0\.9\*V0 = 1\.6200 V"):
        SupplyGrid.from_libraries(folder, "hd", CORNER)


def test_grid_need_not_reach_the_floor(tmp_path):
    folder = write_grid(tmp_path / "vdd", "hd", [1.80, 1.76, 1.72])
    grid = SupplyGrid.from_libraries(folder, "hd", CORNER)
    assert list(grid.steps) == [1.80, 1.76, 1.72]
    with pytest.raises(NadroError, match=r"1\.7100 V is below the lowest step 1\.7200 V"):
        grid.step_for(1.71)


@pytest.mark.parametrize("top", [1.76, 1.84])
def test_highest_step_must_be_the_kits_nom_voltage(tmp_path, top):
    folder = write_grid(tmp_path / "vdd", "hd",
                        [1.76, 1.72, 1.68] if top < 1.80 else [1.84, 1.80, 1.76])
    side = "below" if top < 1.80 else "above"
    with pytest.raises(NadroError, match=rf"{tag(top)}\.lib: the highest library of kit hd, "
                                         rf"corner {CORNER} .* {side} the corner's nom_voltage "
                                         r"V0 = 1\.8000 V"):
        SupplyGrid.from_libraries(folder, "hd", CORNER)


def test_mislabelled_nom_voltage_names_the_file(tmp_path):
    folder = write_grid(tmp_path / "vdd", "hd", [1.80, 1.76, 1.68, 1.64, 1.62])
    bad = write_lib(folder, "hd", 1.72, nom=1.70)
    with pytest.raises(NadroError) as exc:
        SupplyGrid.from_libraries(folder, "hd", CORNER)
    assert str(bad) in str(exc.value) and "nom_voltage 1.7 V" in str(exc.value) \
        and "1.7200 V" in str(exc.value), str(exc.value)


def test_library_name_must_be_the_files_stem(tmp_path):
    folder = write_grid(tmp_path / "vdd", "hd", [1.80, 1.76])
    write_lib(folder, "hd", 1.72, name="sky130_fd_sc_hd__tt_025C_1v70")
    with pytest.raises(NadroError, match=r"1v72\.lib: library is named "
                                         r"sky130_fd_sc_hd__tt_025C_1v70, expected "
                                         r"sky130_fd_sc_hd__tt_025C_1v72"):
        SupplyGrid.from_libraries(folder, "hd", CORNER)


def test_no_library_of_kit_and_corner(tmp_path):
    folder = write_grid(tmp_path / "vdd", "hd", TT_40MV)
    with pytest.raises(NadroError) as exc:
        SupplyGrid.from_libraries(folder, "hdll", CORNER)
    msg = str(exc.value)
    assert str(folder) in msg and "no library of kit hdll, corner tt_025C_1v80" in msg, msg
    with pytest.raises(NadroError, match="no such folder"):
        SupplyGrid.from_libraries(tmp_path / "nosuch", "hd", CORNER)


def test_one_step_twice(tmp_path):
    folder = write_grid(tmp_path / "vdd", "hd", TT_40MV)
    write_lib(folder, "hd", 1.76, gz=True)
    with pytest.raises(NadroError, match=r"two libraries of kit hd, corner tt_025C_1v80 at "
                                         r"1\.7600 V: .*1v76\.lib and .*1v76\.lib\.gz"):
        SupplyGrid.from_libraries(folder, "hd", CORNER)


# --- above the highest step (section 7) ---------------------------------------------------

@pytest.mark.parametrize("steps", [TT_20MV, TT_50MV], ids=["20mV", "50mV"])
@pytest.mark.parametrize("v, want, above", [
    (1.90, 1.80, True), (1.8001, 1.80, True), (1.80, 1.80, False),
    (1.62, 1.62, False), (1.6201, 1.62, False),
])
def test_grid_step_for_above_the_highest(steps, v, want, above):
    """Section 7: a supply above the highest step takes the highest and says so; at or below
    it, the step at or below (step_at_or_below)."""
    grid = SupplyGrid.from_spec("hd", "tt_025C_1v80", 1.80, steps[0] - steps[1])
    assert grid.step_for(v) == (want, above)


@pytest.mark.parametrize("steps", [TT_20MV, TT_50MV], ids=["20mV", "50mV"])
def test_grid_step_for_between_steps(steps):
    grid = SupplyGrid.from_spec("hd", "tt_025C_1v80", 1.80, steps[0] - steps[1])
    for hi, lo in zip(steps, steps[1:]):
        assert grid.step_for(hi - 0.0001) == (lo, False)
        assert grid.step_for(lo + 0.0001) == (lo, False)
    with pytest.raises(NadroError, match=r"1\.6199 V is below the lowest step 1\.6200 V"):
        grid.step_for(1.6199)



@pytest.mark.parametrize("step_mv, steps", [(20, TT_20MV), (50, TT_50MV)], ids=["20mV", "50mV"])
def test_step_for_above_at_and_below(tmp_path, step_mv, steps):
    grid = SupplyGrid.from_libraries(write_grid(tmp_path / "vdd", "hd", steps), "hd", CORNER)
    assert grid.step_for(1.85) == (1.80, True)
    assert grid.step_for(1.8000000005) == (1.80, False)     # within the 1 nV slack
    assert grid.step_for(1.80) == (1.80, False)
    assert grid.step_for(1.7999) == (steps[1], False)       # just under: the next step down
    assert grid.step_for(1.62) == (1.62, False)
    with pytest.raises(NadroError, match=r"1\.6199 V is below the lowest step 1\.6200 V"):
        grid.step_for(1.6199)


@pytest.mark.parametrize("order", ["as_written", "reversed"])
@pytest.mark.parametrize("supplies, above", [
    ({"u1": 1.85, "u2": 1.81, "u3": 1.79}, ["u1", "u2"]),
    ({"u1": 1.79, "u2": 1.90, "u3": 1.80}, ["u2"]),
], ids=["two-above", "one-above"])
def test_instances_above_the_highest_step_are_counted(supplies, above, order):
    """Unequal supplies above the highest step take it and are counted, whatever the order of
    the rows and of the netlist's instances; one on the step or under it is not counted."""
    grid = SupplyGrid.from_spec("hd", CORNER, 1.80, 0.050)
    drops = {n: Drop(n, v, k + 2) for k, (n, v) in enumerate(supplies.items())}
    names = list(supplies)
    if order == "reversed":
        drops = dict(reversed(list(drops.items())))
        names = names[::-1]
    got = assign(drops, names, grid, "drops.csv", "top.v")
    assert sorted(got.above) == above
    assert got.step == {n: (1.80 if v >= 1.80 else 1.75) for n, v in supplies.items()}
