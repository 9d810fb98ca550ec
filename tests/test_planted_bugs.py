"""Planted bugs: each patch under tests/planted/ is applied to a copy of the code (never to the
product) and the named tests, run on that copy, must fail; on an unpatched copy they pass.

The patches' first lines say that they are deliberate test bugs.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nadro.specdoc import spec_path

from conftest import REPO

PLANTED = REPO / "tests" / "planted"

# patch file -> the tests that must catch it
CASES = {
    "droop_step_above.patch": ["tests/test_supply.py"],
    "scale_wrong_pair.patch": ["tests/test_scale.py", "tests/test_gates_build.py::test_gate_scaled_delay_at_unseen_supplies"],
    "hdll_slew_derate_ignored.patch": ["tests/test_independent_delay.py"],
    "cap_rise_fall_swapped.patch": ["tests/test_independent_cap.py"],
}


def _copy(dest: Path) -> Path:
    ignore = shutil.ignore_patterns(".venv", "build", ".git", "__pycache__", "*.egg-info",
                                    ".pytest_cache")
    shutil.copytree(REPO, dest, ignore=ignore)
    (dest / "build").symlink_to(REPO / "build", target_is_directory=True)
    return dest


def _apply(copy: Path, patch: Path) -> None:
    text = patch.read_text()
    assert text.lstrip().lower().startswith("deliberate test bug"), \
        f"{patch.name}: its first line must say it is a deliberate test bug"
    r = subprocess.run(["git", "apply", "--unsafe-paths", "-p1", str(patch)], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} no longer applies: {r.stderr}"


def _pytest(copy: Path, tests: list[str]) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(copy), NADRO_SPEC=str(spec_path()),
               PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                           *tests], cwd=copy, env=env, capture_output=True, text=True)


def test_every_patch_has_a_case():
    assert sorted(p.name for p in PLANTED.glob("*.patch")) == sorted(CASES)


@pytest.mark.parametrize("patch", sorted(CASES))
def test_planted_bug_is_caught(patch, tmp_path):
    tests = CASES[patch]
    control = _pytest(_copy(tmp_path / "control"), tests)
    assert control.returncode == 0, f"unpatched copy fails already:\n{control.stdout[-2000:]}"
    copy = _copy(tmp_path / "patched")
    _apply(copy, PLANTED / patch)
    # The copy, not the installed package, is what runs: its patched file is imported.
    probe = subprocess.run([sys.executable, "-c", "import nadro; print(nadro.__file__)"],
                           env=dict(os.environ, PYTHONPATH=str(copy)), cwd=copy, capture_output=True,
                           text=True, check=True)
    assert probe.stdout.strip().startswith(str(copy))
    r = _pytest(copy, tests)
    # Exit 1: tests ran and failed.  (2-5 would be an interrupted run or a collection error,
    # which is not a catch.)
    assert r.returncode == 1, f"{patch} was not caught (exit {r.returncode}):\n{r.stdout[-2000:]}"
