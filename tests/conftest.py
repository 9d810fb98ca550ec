"""Shared test helpers.  Paths come from this file's place, never from the working directory."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
FIXTURES = REPO / "tests" / "fixtures"
BUILD = REPO / "build"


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
