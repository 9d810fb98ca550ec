"""Shared test helpers.  Paths come from this file's place, never from the working directory."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
FIXTURES = REPO / "tests" / "fixtures"
BUILD = REPO / "build"

# The supply steps and unseen supplies of tt_025C_1v80 (specification, section 5), made by the code
# that reads section 5 (nadro.supply.SupplyGrid from the kit's nom_voltage and the 40 mV step;
# tests/test_spec_values.py holds them to the section's text): every test takes them from here.
from nadro import supply as _supply  # noqa: E402

TT_GRID = _supply.SupplyGrid.from_kit("hd", "tt_025C_1v80")
TT_STEPS = list(TT_GRID.steps)          # 1.80 ... 1.62 V
TT_UNSEEN = list(TT_GRID.unseen())      # 1.78 ... 1.63 V


@pytest.fixture(scope="session")
def repo() -> Path:
    return REPO


@pytest.fixture(scope="session")
def fixtures() -> Path:
    return FIXTURES


def require_env(name: str) -> str:
    """An environment variable the check needs; its absence fails the test (never skips it)."""
    value = os.environ.get(name)
    assert value, f"{name} is not set: this check cannot run without it"
    return value


def write_report(name: str, text: str) -> None:
    """Keep a gate's plain-text report under build/reports/ (make test prints them after pytest)."""
    from nadro.fileio import atomic_write_text
    atomic_write_text(BUILD / "reports" / f"{name}.txt", text if text.endswith("\n") else text + "\n")
