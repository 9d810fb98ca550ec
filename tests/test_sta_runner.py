"""nadro.tools.opensta: OpenSTA in batch mode on a package Tcl template."""
from __future__ import annotations

import pytest

from nadro.errors import NadroError
from nadro.tools.opensta import header, run_sta, template_path


def test_values_reach_tcl_literally(tmp_path):
    values = ["a b", "{x", "c1_s3[0]", "$y", 'q"t', "back\\slash", "semi;colon", ""]
    run = run_sta("echo", {"nadro_values": values, "nadro_provoke": ""}, tmp_path)
    got = [l[len("nadro value: <"):-1] for l in run.stdout.splitlines()
           if l.startswith("nadro value: <")]
    assert got == values
    assert run.script == tmp_path / "echo.tcl" and run.log.read_text() == run.stdout


def test_error_raises_with_the_message(tmp_path):
    with pytest.raises(NadroError, match=r"echo\.tcl: OpenSTA failed .*nadro_no_such_file\.lib"):
        run_sta("echo", {"nadro_values": [], "nadro_provoke": "error"}, tmp_path)


def test_warning_raises_only_when_forbidden(tmp_path):
    run = run_sta("echo", {"nadro_values": [], "nadro_provoke": "warning"}, tmp_path)
    assert len(run.warnings) == 1 and run.warnings[0].startswith("Warning 198:")
    with pytest.raises(NadroError, match=r"OpenSTA warned: Warning 198: .*nocell"):
        run_sta("echo", {"nadro_values": [], "nadro_provoke": "warning"}, tmp_path, warnings=False)
    run_sta("echo", {"nadro_values": [], "nadro_provoke": "warning"}, tmp_path, warnings=False,
            allowed_warnings=[198])


def test_unknown_template_and_bad_variable(tmp_path):
    with pytest.raises(NadroError, match="no such STA template"):
        template_path("nosuch")
    with pytest.raises(NadroError, match="not a Tcl variable name"):
        header({"bad name": 1})
