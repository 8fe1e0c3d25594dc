import re
import shutil
import subprocess

import pytest

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(\w+) = (\S+)$", flags=re.M)


def run_ngspice(directory, text):
    """Run a deck in batch as signoff would, and return its printed figures, whether it failed, and its log."""
    executable = shutil.which("ngspice")
    if not executable:
        pytest.fail("ngspice is not on PATH")
    (directory / "run.sp").write_text(text)
    (directory / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run([executable, "-b", "run.sp"], cwd=directory, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    failed = result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines())
    return {name: float(value) for name, value in FIGURE.findall(log)}, failed, log


def set_params(text, **values):
    """The deck with each named .param value replaced once."""
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", text, count=1)
        assert count == 1, name
    return text
