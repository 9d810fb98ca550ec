"""One runner for Yosys in batch mode: a package script template (``nadro/liberty/<name>.ys``,
the Liberty layer's files, or an absolute path), its ``$variables`` substituted, run with
``yosys -q -l <name>.log -s <name>.ys`` in the caller's folder.  A non-zero exit raises
NadroError naming the script; the log is returned for the caller's own checks (warnings)."""
from __future__ import annotations

import subprocess
import shutil
from pathlib import Path
from string import Template

from ..errors import NadroError

LIBERTY_DIR = Path(__file__).resolve().parents[1] / "liberty"


def run_yosys(script_template: str, values: dict, workdir: Path, name: str) -> str:
    """Run a Yosys script template in ``workdir``: an error when Yosys fails; its log returned
    (the caller judges its warnings)."""
    exe = shutil.which("yosys")
    if exe is None:
        raise NadroError("yosys is not on PATH")
    path = Path(script_template)
    path = path if path.is_absolute() else LIBERTY_DIR / script_template
    text = Template(path.read_text()).substitute({k: str(v) for k, v in values.items()})
    script = workdir / f"{name}.ys"
    script.write_text(text)
    proc = subprocess.run([exe, "-q", "-l", f"{name}.log", "-s", script.name], cwd=workdir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace", stdin=subprocess.DEVNULL,
                          env=_yosys_env())
    log_path = workdir / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if proc.returncode != 0:
        raise NadroError(f"{script}: yosys failed (exit {proc.returncode}): "
                         f"{proc.stdout.strip()[-400:] or log.strip()[-400:]}")
    return log


def _yosys_env() -> dict:
    import os
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"  # yosys-abc hangs with a long TMPDIR
    return env
