import dataclasses
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "iref" / "startup.spice"
CASES = ROOT / "tests" / "cases"

FIGURES = ("startup_us", "startup_leak_ua")
RAMPS = ("10u", "1m")
ALL_RAMPS = ("1u", "10u", "100u", "1m")
SETTLE_TOLERANCE = 0.05  # of the hand value
INJECTOR_TOLERANCE = 0.01
MAX_TIME_POINTS = 4000
MAX_STEP_AFTER_RAMP = 60e-9  # seconds

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|meas\w*\s+tran\s+(\w+)\b.*failed!)", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*((fatal\s+)?error\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|is not a valid|undefined parameter|unable to open|"
                        r"warning from checkvalid|too (few|many) parameters", re.IGNORECASE)
DEVICE_LINE = re.compile(rf"^\s*@n\.xdut\.xinj\.nsg13_lv_pmos\[(\w+)\]\s*=\s*({NUMBER})\s*$", re.IGNORECASE)


@dataclasses.dataclass
class Run:
    code: int
    figures: dict
    failed: list
    errors: list
    log: str

    @property
    def valid(self):
        return self.code == 0 and not self.errors and not self.failed and set(FIGURES) <= set(self.figures)

    @property
    def void(self):
        return (self.code == 0 and not self.errors and self.failed == ["startup_us"]
                and "startup_us" not in self.figures)


def bench_parameters():
    """The bench's own .param lines, which the stand-ins refer to."""
    return [line for line in BENCH.read_text().splitlines() if line.lower().startswith(".param")]


def build_deck(bench_text, ramp):
    title, _, body = bench_text.partition("\n")
    header = [title, ".lib cornerMOSlv.lib mos_tt", f".param vdd=1.2 ramp={ramp}", ".include standin.spice"]
    return "\n".join(header) + "\n" + body


def ngspice(deck_text, case_name):
    """Run one deck in its own folder, return (exit code, log)."""
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    with tempfile.TemporaryDirectory(prefix="startup_bench_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as init:
            init.write("\nset num_threads=1\n")
        shutil.copy(CASES / case_name, folder / "standin.spice")
        (folder / "deck.spice").write_text(deck_text)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def simulate(case_name, ramp, appended=""):
    text = build_deck(BENCH.read_text(), ramp)
    if appended:
        text = text.replace("\n.end\n", "\n" + appended + "\n.end\n")
    code, log = ngspice(text, case_name)

    figures, failed, errors = {}, [], []
    for line in log.splitlines():
        measure = FAILED_MEASURE.match(line)
        if measure:
            name = (measure[1] or measure[2]).lower()
            failed += [name] * (name not in failed)
            continue
        if ERROR_LINE.search(line):
            errors.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if match:
            name = match[1].lower()
            if name in figures:
                raise AssertionError(f"{name} printed twice\n{log}")
            figures[name] = float(match[2])
        elif any(re.match(rf"\s*{name}\b", line, re.IGNORECASE) for name in FIGURES):
            raise AssertionError(f"unparsed figure line: {line!r}\n{log}")
    return Run(code, figures, failed, errors, log)


def kit_injector_current(case_name):
    """Drain and channel current of the stand-in's own injector at the operating point, in uA."""
    text = "\n".join([
        "Injector of the stand-in at its operating point",
        ".lib cornerMOSlv.lib mos_tt",
        ".param vdd=1.2 ramp=10u",
        *bench_parameters(),
        ".include standin.spice",
        "Vdd vdd 0 {vdd}",
        "Xdut vdd 0 i1 ng loop1",
        "Vhold i1 0 0.4",
        ".control",
        "op",
        "print @n.xdut.xinj.nsg13_lv_pmos[ide]",
        "print @n.xdut.xinj.nsg13_lv_pmos[ids]",
        ".endc",
        ".end",
        ""])
    code, log = ngspice(text, case_name)
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    currents = {match[1].lower(): float(match[2]) * 1e6 for match in map(DEVICE_LINE.match, log.splitlines()) if match}
    if code != 0 or errors or set(currents) != {"ide", "ids"}:
        raise AssertionError(f"the kit injector was not read\n{log}")
    return currents


class StartupBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH")
        if "PDK_ROOT" not in os.environ:
            raise RuntimeError("PDK_ROOT is not set")
        if not BENCH.is_file():
            raise RuntimeError(f"{BENCH} is missing")

    # BENCH TEXT
    def test_bench_leaves_models_supply_ramp_and_cells_to_signoff(self):
        lines = BENCH.read_text().splitlines()
        self.assertFalse(lines[0].lstrip().startswith("."), "the first line must be a title")
        for line in lines[1:]:
            words = line.lower().split()
            if not words:
                continue
            self.assertNotIn(words[0], (".lib", ".include", ".subckt", ".temp"), line)
            if words[0] == ".param":
                self.assertNotRegex(line.lower(), r"\b(vdd|ramp)\s*=", line)

    # SETTLING TIME
    def check_settles(self, case_name, hand, ramps=RAMPS):
        for ramp in ramps:
            with self.subTest(case=case_name, ramp=ramp):
                run = simulate(case_name, ramp)
                self.assertTrue(run.valid, run.log)
                if hand == 0:
                    self.assertEqual(run.figures["startup_us"], 0.0, run.log)
                else:
                    self.assertAlmostEqual(run.figures["startup_us"], hand, delta=SETTLE_TOLERANCE * hand,
                                           msg=f"{case_name} at ramp {ramp}: hand value {hand} us")

    def test_settles_3us_after_every_ramp(self):
        self.check_settles("startup_settle_after.spice", 3.0, ALL_RAMPS)

    def test_settles_during_ramp_reads_zero(self):
        self.check_settles("startup_settle_during.spice", 0)

    def test_in_band_from_the_start_reads_zero(self):
        self.check_settles("startup_injector_on.spice", 0)

    def test_later_exit_sets_the_figure(self):
        self.check_settles("startup_above_then_below.spice", 5.0)
        self.check_settles("startup_below_then_above.spice", 5.0)

    def test_end_half_a_percent_off_settles(self):
        self.check_settles("startup_end_high_valid.spice", 3.0)
        self.check_settles("startup_end_low_valid.spice", 3.0)

    def test_operating_point_just_inside_range_settles(self):
        self.check_settles("startup_above_ilo_valid.spice", 3.0)
        self.check_settles("startup_below_ihi_valid.spice", 3.0)

    # VOID RUNS
    def check_void(self, case_name):
        for ramp in RAMPS:
            with self.subTest(case=case_name, ramp=ramp):
                run = simulate(case_name, ramp)
                self.assertTrue(run.void, run.log)

    def test_loop_stuck_in_transient_is_void(self):
        self.check_void("startup_stuck.spice")

    def test_loop_stuck_everywhere_is_void(self):
        self.check_void("startup_stuck_everywhere.spice")

    def test_end_one_and_a_half_percent_off_is_void(self):
        self.check_void("startup_end_high_void.spice")
        self.check_void("startup_end_low_void.spice")

    def test_operating_point_just_outside_range_is_void(self):
        self.check_void("startup_below_ilo_void.spice")
        self.check_void("startup_above_ihi_void.spice")

    # RUNS THAT MUST FAIL
    def check_fails(self, case_name):
        for ramp in RAMPS:
            with self.subTest(case=case_name, ramp=ramp):
                run = simulate(case_name, ramp)
                self.assertNotIn("startup_us", run.figures, run.log)
                self.assertTrue(run.code != 0 or run.errors, run.log)

    def test_missing_cell_fails(self):
        self.check_fails("startup_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("startup_garbled.spice")

    # INJECTOR REPLICA
    def test_replica_reads_the_kit_injector(self):
        leaks = {}
        for state in ("on", "off"):
            case_name = f"startup_injector_{state}.spice"
            with self.subTest(state=state):
                run = simulate(case_name, "10u")
                self.assertTrue(run.valid, run.log)
                kit = kit_injector_current(case_name)
                leaks[state] = run.figures["startup_leak_ua"]
                self.assertAlmostEqual(leaks[state], kit["ide"], delta=INJECTOR_TOLERANCE * kit["ide"], msg=f"{kit}")
                if state == "on":
                    self.assertAlmostEqual(leaks[state], kit["ids"], delta=INJECTOR_TOLERANCE * kit["ids"], msg=f"{kit}")
        self.assertGreater(leaks["on"], 1000 * leaks["off"], leaks)

    # TIME POINTS
    def test_time_points_bounded_and_fine_after_ramp(self):
        appended = "\n".join([
            ".control",
            "let time_points = length(time)",
            "let final = time_points - 1",
            "let step = time[1,final] - time[0,final - 1]",
            "let step_after_ramp = vecmax(step * (time[0,final - 1] ge ramp))",
            "print time_points",
            "print step_after_ramp",
            ".endc"])
        for ramp in ALL_RAMPS:
            with self.subTest(ramp=ramp):
                run = simulate("startup_settle_after.spice", ramp, appended)
                self.assertTrue(run.valid, run.log)
                self.assertLessEqual(run.figures["time_points"], MAX_TIME_POINTS, run.log)
                self.assertLessEqual(run.figures["step_after_ramp"], MAX_STEP_AFTER_RAMP, run.log)


if __name__ == "__main__":
    unittest.main()
