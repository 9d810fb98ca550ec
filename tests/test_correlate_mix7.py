"""mix7's drooped paths in ngspice (issue 19): the decks that ``make correlate-mix7`` ran
(build/correlate-mix7/, ``nadro correlate flow/mix7/mix7.v ... --paths 20``) hold each gate's side
inputs at the values that sensitise its arc, say which, and fail, naming the deck, the
measurement and ngspice's own message, when one side input is set to a wrong value.

The wrong values are worked out here from the cells' functions as the kit's Liberty writes them:
einvp_1's output is at high impedance when TE is 0 (three_state "(TE')"), so a data path through
A cannot move Z; mux2i_1 passes A0 when S is 0 (Y = !(S ? A1 : A0)), so with S at 1 a path
through A0 cannot move Y.  Each modified deck is run by nadro's own runner (the same call
correlate makes), and must fail; the deck as written must run and give the delay correlate
recorded (to 0.01 ps: the same deck and ngspice).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from nadro.errors import NadroError
from nadro.sta.correlate import run_ngspice

from conftest import BUILD

RUN = BUILD / "correlate-mix7"


def _data():
    path = RUN / "correlate.json"
    assert path.is_file(), f"{path} is missing: run make test (make correlate-mix7)"
    return json.loads(path.read_text())


def _path_with(stage_test):
    for row in _data()["paths"]:
        for s in row["stages"]:
            if stage_test(s):
                return row, s
    raise AssertionError(f"no mix7 path has the stage asked for in {RUN / 'correlate.json'}")


def _labels(deck: Path) -> list[str]:
    return re.findall(r"^meas tran (\S+) ", deck.read_text(), re.M)


def test_every_deck_says_each_stages_arc_and_side_inputs():
    for row in _data()["paths"]:
        text = Path(row["deck"]).read_text()
        notes = re.findall(r"^\* nadro: stage \d+: (\S+) \(.*side inputs (.*) \((.+)\)", text, re.M)
        assert [n[0] for n in notes] == [s["instance"] for s in row["stages"]], row["deck"]
        for (inst, side, how), s in zip(notes, row["stages"]):
            want = " ".join(f"{p}={v}" for p, v in s["side"].items()) or "none"
            assert side.startswith(want), (row["deck"], inst, side, want)


def _flip(deck: Path, instance: str, pin: str, high: bool, dest: Path) -> Path:
    """A copy of ``deck`` with ``instance``'s ``pin`` at 0 V, or (``high``) at the instance's
    own VPWR level."""
    text = deck.read_text()
    vpwr = re.search(rf"^v\d+ {instance}_VPWR 0 (\S+)$", text, re.M)
    assert vpwr, f"{deck}: no VPWR source of {instance}"
    value = float(vpwr.group(1)) if high else 0.0
    pat = re.compile(rf"^(v\d+ {instance}_{pin} 0) \S+$", re.M)
    assert len(pat.findall(text)) == 1, f"{deck}: no single source on {instance}/{pin}"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(pat.sub(rf"\g<1> {value:.6f}", text))
    return dest


@pytest.mark.parametrize("case", ["einvp_1 TE at 0 on a data path", "mux2i_1 S at 1 on an A0 path"])
def test_a_wrong_side_input_fails_naming_the_deck_and_the_measurement(case, tmp_path):
    if case.startswith("einvp_1"):
        row, s = _path_with(lambda s: s["cell"].endswith("einvp_1") and s["input_pin"] == "A")
        pin, high = "TE", False
    else:
        row, s = _path_with(lambda s: s["cell"].endswith("mux2i_1") and s["input_pin"] == "A0")
        pin, high = "S", True
    assert s["side"][pin] == (1 if case.startswith("einvp_1") else 0)
    deck = Path(row["deck"])
    labels = _labels(deck)
    # as written: it runs and gives the delay correlate recorded
    good = run_ngspice(deck, labels, f"mix7 {row['path']}")
    assert good["path_delay"] == pytest.approx(row["spice"], abs=0.01e-12)
    bad = _flip(deck, s["instance"], pin, high, tmp_path / "bad" / deck.name)
    with pytest.raises(NadroError) as e:
        run_ngspice(bad, labels, f"mix7 {row['path']} with {s['instance']}/{pin} wrong")
    text = str(e.value)
    assert str(bad) in text and "measure" in text and "path_delay" in text, text
    assert "out of interval" in text, text           # ngspice's own message
