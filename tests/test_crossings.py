import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "crossings")
sys.path.insert(0, os.path.join(HERE, "..", "bench", "iref"))

import crossings  # noqa: E402
from crossings import CrossingError, Row  # noqa: E402

RANGE = Row("output_current", "op", "iref_ua", 7.5, 12.5, "uA")
CEILING = Row("supply_current", "op", "idd_ua", None, 60, "uA")
FLOOR = Row("floor", "op", "iref_ua", 7.5, None, "uA")
STARTUP = Row("startup_time", "startup", "startup_us", None, 10, "us")
AT = crossings.condition_key([("vdd", "1.2"), ("temp", "27")])


def read(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def op_cases():
    return crossings.cases(crossings.BENCHES["op"])


def met(row, value):
    return crossings.judge(row, "ss_bcs", AT, value).met


class Limits(unittest.TestCase):

    def test_rows_of_the_specification(self):
        paths = [crossings.ROOT / path for path in crossings.SPECIFICATIONS]
        rows = {row.name: row for row in crossings.read_rows(paths)}
        self.assertEqual(list(rows), list(crossings.ROWS))
        self.assertEqual((rows["output_current"].low, rows["output_current"].high), (7.5, 12.5))
        self.assertEqual(rows["startup_leak"].bench, "startup_leak")
        self.assertEqual(rows["drift"].figure, "drift_ppm_per_c")

    def test_missing_row(self):
        with self.assertRaisesRegex(CrossingError, "row drift is given 0 times"):
            crossings.read_rows([os.path.join(CASES, "limits_without_drift.toml")], ("output_current", "drift"))

    def test_missing_file(self):
        with self.assertRaisesRegex(CrossingError, "no such specification"):
            crossings.read_rows([os.path.join(CASES, "absent.toml")])


class Judge(unittest.TestCase):

    def test_max(self):
        self.assertTrue(met(CEILING, 59.99))
        self.assertFalse(met(CEILING, 60.01))

    def test_min(self):
        self.assertTrue(met(FLOOR, 7.51))
        self.assertFalse(met(FLOOR, 7.49))

    def test_range(self):
        self.assertTrue(met(RANGE, 7.51))
        self.assertFalse(met(RANGE, 7.49))
        self.assertTrue(met(RANGE, 12.49))
        self.assertFalse(met(RANGE, 12.51))

    def test_negative_against_a_lone_max(self):
        self.assertFalse(met(STARTUP, -0.5))

    def test_void_misses(self):
        result = crossings.judge(STARTUP, "ff_wcs", AT, None)
        self.assertFalse(result.met)
        self.assertEqual(crossings.figure_text(result), "void")


class Worst(unittest.TestCase):

    def pick(self, row, values):
        results = [crossings.judge(row, "ss_bcs", AT, value) for value in values]
        return crossings.worst(results).value

    def test_max_both_orders(self):
        self.assertEqual(self.pick(CEILING, [58.2, 62.0]), 62.0)
        self.assertEqual(self.pick(CEILING, [62.0, 58.2]), 62.0)

    def test_range_both_orders(self):
        # 6.9 is 0.6 below the range, 13.0 is 0.5 above it
        self.assertEqual(self.pick(RANGE, [6.9, 13.0]), 6.9)
        self.assertEqual(self.pick(RANGE, [13.0, 6.9]), 6.9)

    def test_void_is_worst_both_orders(self):
        self.assertIsNone(self.pick(STARTUP, [45.0, None]))
        self.assertIsNone(self.pick(STARTUP, [None, 45.0]))


class Parse(unittest.TestCase):

    def test_op_run(self):
        figures = crossings.parse(read("op_ss_bcs.out"), "op", "ss_bcs", op_cases())
        self.assertEqual(len(figures), 6)
        key = crossings.condition_key([("vdd", "1.32"), ("temp", "100")])
        self.assertEqual(figures[key], {"iref_ua": 14.161, "idd_ua": 62.011})

    def test_op_judged(self):
        output = read("op_ss_bcs.out")
        figures = crossings.parse(output, "op", "ss_bcs", op_cases())
        results = crossings.judge_run([RANGE, CEILING], "op", "ss_bcs", figures)
        crossings.check_agreement(results, crossings.row_verdicts(output), 1)
        self.assertEqual(crossings.miss_lines(results), [
            "output_current ss_bcs: worst 14.161 uA at 1.32 V, 100 C, limit 7.5 to 12.5 uA; 6 of 6 cases miss",
            "supply_current ss_bcs: worst 62.011 uA at 1.32 V, 100 C, limit at most 60 uA; 1 of 6 cases miss",
        ])

    def test_void_run(self):
        conditions = {"ramp": ("1u",), "vdd": ("1.32",), "temp": ("27", "100")}
        output = read("startup_void.out")
        figures = crossings.parse(output, "startup", "ss_bcs", crossings.cases(conditions))
        results = crossings.judge_run([STARTUP], "startup", "ss_bcs", figures)
        crossings.check_agreement(results, crossings.row_verdicts(output), 1)
        self.assertEqual([result.met for result in results], [True, False])
        self.assertEqual(results[1].excess, math.inf)
        self.assertEqual(crossings.miss_lines(results), [
            "startup_time ss_bcs: worst void at 1.32 V, 100 C, ramp 1u, limit at most 10 us; "
            "1 of 2 cases miss, 1 of them void"])

    def test_garbled_line(self):
        with self.assertRaisesRegex(CrossingError, "cannot read: op ss_bcs temp=27 vdd=1.08 iref_ua"):
            crossings.parse(read("op_garbled_line.out"), "op", "ss_bcs", op_cases())

    def test_garbled_figure(self):
        with self.assertRaisesRegex(CrossingError, "cannot read the figure 'idd_ua=49.0l1'"):
            crossings.parse(read("op_garbled_figure.out"), "op", "ss_bcs", op_cases())

    def test_missing_case(self):
        with self.assertRaisesRegex(CrossingError, "1 of 6 cases not printed, the first at 1.32 V, 100 C"):
            crossings.parse(read("op_case_missing.out"), "op", "ss_bcs", op_cases())

    def test_missing_bench_output(self):
        with self.assertRaisesRegex(CrossingError, "6 of 6 cases not printed"):
            crossings.parse(read("op_no_output.out"), "op", "ss_bcs", op_cases())

    def test_other_corner(self):
        output = read("op_ss_bcs.out").replace("op ss_bcs temp=27 vdd=1.08", "op ff_wcs temp=27 vdd=1.08")
        with self.assertRaisesRegex(CrossingError, "a case of corner ff_wcs"):
            crossings.parse(output, "op", "ss_bcs", op_cases())


class Agreement(unittest.TestCase):

    def results(self):
        output = read("op_ss_bcs.out")
        figures = crossings.parse(output, "op", "ss_bcs", op_cases())
        return crossings.judge_run([RANGE, CEILING], "op", "ss_bcs", figures)

    def test_failed_run(self):
        with self.assertRaisesRegex(CrossingError, "exited with 2"):
            crossings.check_agreement(self.results(), {}, 2)

    def test_exit_without_a_miss(self):
        verdicts = {"output_current": "met", "supply_current": "met"}
        with self.assertRaisesRegex(CrossingError, "exited with 1"):
            crossings.check_agreement(self.results(), verdicts, 1)

    def test_verdict_differs(self):
        verdicts = {"output_current": "missed", "supply_current": "met"}
        with self.assertRaisesRegex(CrossingError, "row supply_current: signoff sim says met"):
            crossings.check_agreement(self.results(), verdicts, 1)

    def test_verdict_absent(self):
        with self.assertRaisesRegex(CrossingError, "no verdict on row supply_current"):
            crossings.check_agreement(self.results(), {"output_current": "missed"}, 1)


class Main(unittest.TestCase):

    def test_failed_run_fails_the_script(self):
        def run(words, **options):
            return subprocess.CompletedProcess(words, 2, read("op_no_output.out"), "")

        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(crossings, "OUTPUT", Path(folder)), \
                    mock.patch.object(crossings.subprocess, "run", run), \
                    mock.patch("sys.stdout"):
                self.assertEqual(crossings.main(), 1)
            self.assertFalse((Path(folder) / "table.rst").exists())
            self.assertFalse((Path(folder) / "misses.txt").exists())


if __name__ == "__main__":
    unittest.main()
