"""What a clean machine has: every outside tool that nadro or a test runs is installed or checked
by .ci/setup (a missing tool then stops the setup, naming it; a test never skips for it).

The tools are found in the code by reading it: ``shutil.which("<tool>")`` and argument lists that
start with a tool name (``["<tool>", ...`` or ``[<tool>, ...]`` with the literal name).  The
list in .ci/setup is its ``for tool in ...; do`` line."""
from __future__ import annotations

import re

import pytest

from conftest import REPO

SETUP = REPO / ".ci" / "setup"
# Names that are this project's own programs or Python, not outside tools.
OWN = {"nadro", "python", "python3", "sys.executable"}
WHICH = re.compile(r'which\(\s*"([A-Za-z0-9_.+-]+)"\s*\)')
ARGV = re.compile(r'\[\s*"([a-z][A-Za-z0-9_.+-]*)"\s*,')
KNOWN = {"bash", "git", "make", "gzip", "jq", "setpriv", "ngspice", "sta", "yosys", "openroad",
         "magic", "netgen", "klayout", "iverilog", "taskset"}


def setup_tools(path=SETUP) -> set[str]:
    m = re.search(r"^for tool in ([^;]+); do$", path.read_text(), re.M)
    assert m, f"{path}: no 'for tool in ...; do' line"
    return set(m.group(1).split())


def used_tools() -> dict[str, list[str]]:
    """tool -> the files that run it (nadro/, tests/, bench/)."""
    out: dict[str, list[str]] = {}
    for folder in ("nadro", "tests", "bench"):
        for path in sorted((REPO / folder).rglob("*.py")):
            text = path.read_text(encoding="utf-8")
            names = set(WHICH.findall(text)) | {n for n in ARGV.findall(text) if n in KNOWN}
            for name in names - OWN:
                out.setdefault(name, []).append(str(path.relative_to(REPO)))
    return out


def test_every_tool_the_code_runs_is_in_ci_setup():
    used = used_tools()
    # the reading finds what is known to be run (a check of the reading itself)
    assert {"jq", "setpriv", "ngspice", "sta", "yosys", "git"} <= set(used), sorted(used)
    missing = {t: files for t, files in used.items() if t not in setup_tools()}
    assert not missing, f".ci/setup neither installs nor checks: {missing}"


def test_a_tool_missing_from_the_list_is_named(tmp_path):
    # The check on a copy of .ci/setup without jq: jq is the one missing; and a copy without the
    # line cannot be read (a check that cannot run fails).
    text = SETUP.read_text()
    assert " jq setpriv" in text
    copy = tmp_path / "setup"
    copy.write_text(text.replace(" jq setpriv", " setpriv"))
    assert {t for t in used_tools() if t not in setup_tools(copy)} == {"jq"}
    copy.write_text(text.replace("for tool in", "for each in"))
    with pytest.raises(AssertionError, match="no 'for tool in"):
        setup_tools(copy)
