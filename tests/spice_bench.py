"""Run a bench deck the way signoff does, on stand-in cells, and read its figures."""
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:[\d.]+(?:e[-+]?\d+)?|nan|inf))\s*$", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(fatal\s+)?error\b|simulation\(s\) aborted|failed!?\s*$", re.IGNORECASE)
CORNERS = {"tt": ("tt", "typ"), "ss": ("ss", "wcs"), "ff": ("ff", "bcs"), "sf": ("sf", "typ"), "fs": ("fs", "typ")}


def build_deck(bench_text, corner="tt", temp=27, parameters=None):
    title, _, body = bench_text.partition("\n")
    process, resistor = CORNERS[corner]
    values = {"vdd": 1.2}
    values.update(parameters or {})
    header = [title, f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{resistor}",
              f".temp {temp}", ".param " + " ".join(f"{key}={value}" for key, value in values.items()),
              ".include standins.spice"]
    return "\n".join(header) + "\n" + body


def simulate(bench, case_name, corner="tt", temp=27, parameters=None, timeout=600):
    """Exit code, figures, error lines and log of one run on one stand-in file."""
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    with tempfile.TemporaryDirectory(prefix="bench_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as init:
            init.write("\nset num_threads=1\n")
        shutil.copy(CASES / case_name, folder / "standins.spice")
        (folder / "deck.spice").write_text(build_deck(Path(bench).read_text(), corner, temp, parameters))
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)

    log = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise AssertionError(f"{name} printed twice\n{log}")
            figures[name] = float(value)
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    return result.returncode, figures, errors, log


def check_environment(bench):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    if not Path(bench).is_file():
        raise RuntimeError(f"{bench} is missing")
