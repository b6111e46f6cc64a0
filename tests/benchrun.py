import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_deck(deck, netlists, folder, names):
    """Runs a plain ngspice deck in folder and returns its named figures; netlists is one path or a list."""
    for netlist in [netlists] if isinstance(netlists, Path) else netlists:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing, run `signoff extract signoff/surhlatch.toml` from {ROOT}")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"{spiceinit} is missing")

    # ngspice reads .spiceinit from the working folder, and the kit's one loads the osdi models
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}, log in {log}")
    return parse_figures(result.stdout, names, log)


def parse_figures(text, names, log="the ngspice output"):
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            pytest.fail(f"expected one line for {name} in the ngspice output, found {len(found)}, log in {log}")
        if not re.fullmatch(NUMBER, found[0]):
            pytest.fail(f"{name} = {found[0]} is not a number, log in {log}")
        figures[name] = float(found[0])
    return figures


def mismatches(bench, liberty, names, tolerance):
    """The figures that a bench and the Liberty give further apart than tolerance(name, liberty value)."""
    found = []
    for name in names:
        allowed = tolerance(name, liberty[name])
        if abs(bench[name] - liberty[name]) > allowed:
            found.append(f"{name}: bench {bench[name]:.4g}, Liberty {liberty[name]:.4g}, tolerance {allowed:.3g}")
    return found
