import dataclasses
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STANDINS = "standins.spice"

# Control lines appended to a start-up bench: its count of time points and
# its largest step after the ramp
TIME_POINTS = "\n".join([
    ".control",
    "let time_points = length(time)",
    "let final = time_points - 1",
    "let step = time[1,final] - time[0,final - 1]",
    "let step_after_ramp = vecmax(step * (time[0,final - 1] ge ramp))",
    "print time_points",
    "print step_after_ramp",
    ".endc"])

CORNERS = {"tt": ("tt", "typ"), "ss": ("ss", "wcs"), "ff": ("ff", "bcs"), "sf": ("sf", "typ"), "fs": ("fs", "typ")}

# LOG LINES
# A name is a vector of the deck or a device quantity such as @n.xdut.m1[ids]
FIGURE_LINE = re.compile(r"^\s*(@?[\w.]+(?:\[\w+\])?)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                         re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|meas\w*\s+\w+\s+(\w+)\b.*failed!)", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(fatal\s+)?error\b|simulation\(s\) aborted|failed!?\s*$|interrupted due to error|"
                        r"timestep too small|no such command|is not a valid|undefined parameter|unable to open|"
                        r"warning from checkvalid|too (few|many) parameters", re.IGNORECASE)


@dataclasses.dataclass
class Run:
    code: int
    figures: dict
    failed: list  # measures, by name
    errors: list
    log: str

    @property
    def clean(self):
        return self.code == 0 and not self.errors and not self.failed


# DECK
def build_deck(bench_text, corner="tt", temp=27, parameters=None, standin=STANDINS):
    title, _, body = bench_text.partition("\n")
    process, resistor = CORNERS[corner]
    values = {"vdd": 1.2}
    values.update(parameters or {})
    header = [title, f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{resistor}",
              f".lib cornerCAP.lib cap_{resistor}",
              f".temp {temp}", ".param " + " ".join(f"{key}={value}" for key, value in values.items()),
              f".include {standin}"]
    return "\n".join(header) + "\n" + body


def bench_faults(bench, parameters=("vdd",)):
    """Lines of a bench that build_deck supplies itself: models, temperature, parameters and cells."""
    lines = bench.read_text().splitlines()
    faults = [] if lines and lines[0].lstrip()[:1] not in (".", "*", "") else ["no title line"]
    for line in lines[1:]:
        words = line.lower().split()
        if not words:
            continue
        if words[0] in (".lib", ".include", ".subckt", ".temp"):
            faults.append(line)
        elif words[0] == ".param" and any(name in line.lower() for name in parameters):
            faults.append(line)
    return faults


# RUN
def read_log(log, names=()):
    """Figures, failed measures and error lines of a log.

    A line that starts with one of the names must read as a finite number."""
    figures, failed, errors = {}, [], []
    for line in log.splitlines():
        measure = FAILED_MEASURE.match(line)
        error = not measure and ERROR_LINE.search(line)
        if measure:
            name = (measure[1] or measure[2]).lower()
            failed += [name] * (name not in failed)
        elif error:
            errors.append(line)

        watched = not (measure or error) and any(re.match(rf"\s*{re.escape(name)}(?!\w)", line, re.IGNORECASE)
                                                  for name in names)
        match = FIGURE_LINE.match(line)
        value = math.nan
        if match:
            name = match[1].lower()
            try:
                value = float(match[2])
            except ValueError:
                raise AssertionError(f"unparsed figure line: {line!r}\n{log}") from None
            if name in figures:
                raise AssertionError(f"{name} printed twice\n{log}")
            figures[name] = value
        if watched and not math.isfinite(value):
            raise AssertionError(f"unparsed figure line: {line!r}\n{log}")
    return figures, failed, errors


def run_deck(deck_text, standins=(), standin=STANDINS, names=()):
    """Run one deck in its own folder on stand-in files, given as case names or paths."""
    if isinstance(standins, (str, Path)):
        standins = [standins]
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    with tempfile.TemporaryDirectory(prefix="bench_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as init:
            init.write("\nset num_threads=1\n")
        if standins:
            texts = [(CASES / item if isinstance(item, str) else item).read_text() for item in standins]
            (folder / standin).write_text("\n".join(texts))
        (folder / "deck.spice").write_text(deck_text)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True)

    log = result.stdout + result.stderr
    return Run(result.returncode, *read_log(log, names), log)


def simulate(bench, standins, corner="tt", temp=27, parameters=None, names=()):
    deck = build_deck(Path(bench).read_text(), corner, temp, parameters)
    return run_deck(deck, standins, names=names)


def check_environment(*paths):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    for path in paths:
        if not Path(path).is_file():
            raise RuntimeError(f"{path} is missing")


class BenchCase(unittest.TestCase):
    """Runs of one bench on stand-in cells; a subclass sets BENCH and FIGURES."""
    BENCH = None
    FIGURES = set()

    @classmethod
    def setUpClass(cls):
        check_environment(cls.BENCH)

    def run_case(self, case_name, **options):
        run = simulate(self.BENCH, case_name, names=self.FIGURES, **options)
        self.assertTrue(run.clean, run.log)
        self.assertEqual(set(run.figures), self.FIGURES, run.log)
        return run.figures

    def check_fails(self, case_name):
        run = simulate(self.BENCH, case_name, names=self.FIGURES)
        self.assertFalse(self.FIGURES <= set(run.figures), run.log)
        self.assertFalse(run.clean, run.log)

    def check_prints_nothing(self, case_name):
        """A run that must fail, and prints none of the figures."""
        run = simulate(self.BENCH, case_name, names=self.FIGURES)
        self.assertEqual(run.figures, {}, run.log)
        self.assertFalse(run.clean, run.log)
