#!/usr/bin/env python3
import itertools
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/crossings.toml"
SPECIFICATIONS = ("signoff/iref.limits.toml", "signoff/iref.toml")
OUTPUT = ROOT / "build" / "crossings"

CORNERS = ("ss_bcs", "ff_wcs")
SUPPLIES = ("1.08", "1.32")
TEMPERATURES = ("-20", "27", "100")
RAMPS = ("1u", "10u", "100u", "1m")

# Conditions of each bench, in the order of its --at options
BENCHES = {
    "op": {"vdd": SUPPLIES, "temp": TEMPERATURES},
    "line": {"temp": TEMPERATURES},
    "drift": {"vdd": SUPPLIES},
    "startup": {"ramp": RAMPS, "vdd": SUPPLIES, "temp": TEMPERATURES},
    "startup_leak": {"vdd": SUPPLIES, "temp": TEMPERATURES},
}
ROWS = ("output_current", "supply_current", "line_sensitivity", "drift", "startup_time", "startup_leak")

CASE_LINE = re.compile(r"^(\S+) (\S+)((?: [^\s=:,]+=[^\s=:,]+)*): (\S.*)$")
ROW_LINE = re.compile(r"^row (\S+), ([a-z ]+):")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str


@dataclass(frozen=True)
class Result:
    row: Row
    corner: str
    condition: tuple
    value: float | None
    printed: str
    met: bool
    excess: float


# LIMITS
def read_rows(paths, names=ROWS):
    specs = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise CrossingError(f"no such specification: {path}")
        try:
            specs += tomllib.loads(path.read_text()).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path}: {error}") from None
    rows = []
    for name in names:
        found = [spec for spec in specs if spec.get("name") == name]
        if len(found) != 1:
            raise CrossingError(f"row {name} is given {len(found)} times in {', '.join(map(str, paths))}")
        spec = found[0]
        bench, _, figure = spec.get("figure", "").partition(".")
        if not figure or ("min" not in spec and "max" not in spec):
            raise CrossingError(f"row {name} has no figure or no limit")
        rows.append(Row(name, bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return rows


# CASES
def canonical(value):
    try:
        return f"{float(value):g}"
    except ValueError:
        return value


def condition_key(pairs):
    return tuple(sorted((name, canonical(value)) for name, value in pairs))


def cases(conditions):
    names = list(conditions)
    return [condition_key(zip(names, values)) for values in itertools.product(*conditions.values())]


def command(bench, corner, conditions):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    for name, values in conditions.items():
        words += ["--at", f"{name}={','.join(values)}"]
    return words


# PARSING
def parse_figures(text, where):
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise CrossingError(f"{where}: cannot read the figure '{item}'")
        name, value = match.groups()
        if value == "none":
            figures[name] = None
            continue
        try:
            number = float(value)
        except ValueError:
            raise CrossingError(f"{where}: cannot read the figure '{item}'") from None
        figures[name] = number if math.isfinite(number) else None
    return figures


def parse(output, bench, corner, expected):
    """Figures of each expected case, by condition key; a figure the run
    did not give is None"""
    found = {}
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith(bench + " "):
            continue
        where = f"{bench} {corner}, line {number}"
        match = CASE_LINE.match(line)
        if not match or match[1] != bench:
            raise CrossingError(f"{where}: cannot read: {line}")
        if match[2] != corner:
            raise CrossingError(f"{where}: a case of corner {match[2]}: {line}")
        key = condition_key(pair.split("=", 1) for pair in match[3].split())
        if key not in expected:
            raise CrossingError(f"{where}: a case that was not asked for: {line}")
        if key in found:
            raise CrossingError(f"{where}: the case is printed twice: {line}")
        found[key] = parse_figures(match[4], where)
    missing = [key for key in expected if key not in found]
    if missing:
        raise CrossingError(f"{bench} {corner}: {len(missing)} of {len(expected)} cases not printed, "
                            f"the first at {describe(missing[0])}")
    return found


def row_verdicts(output):
    return {match[1]: match[2] for match in map(ROW_LINE.match, output.splitlines()) if match}


# JUDGING
def judge(row, corner, condition, value, printed=None):
    if value is None:
        return Result(row, corner, condition, None, "void", False, math.inf)
    excess = -math.inf
    if row.high is not None:
        excess = max(excess, value - row.high)
    if row.low is not None:
        excess = max(excess, row.low - value)
    met = excess <= 0
    # signoff fails a figure that meets a lone max only by being negative
    if row.low is None and value < 0:
        met = False
        excess = max(excess, -value)
    return Result(row, corner, condition, value, printed or f"{value:g}", met, excess)


def judge_run(rows, bench, corner, figures):
    results = []
    for row in rows:
        if row.bench != bench:
            continue
        for key, values in figures.items():
            value = values.get(row.figure)
            printed = None if value is None else f"{value:.5g}"
            results.append(judge(row, corner, key, value, printed))
    return results


def check_agreement(results, verdicts, code):
    """The run's exit code and its own row verdicts must agree with ours"""
    if code not in (0, 1):
        raise CrossingError(f"signoff sim exited with {code}")
    missed = {name for name, verdict in verdicts.items() if verdict != "met"}
    if (code == 1) != bool(missed):
        raise CrossingError(f"signoff sim exited with {code} with rows {sorted(missed) or 'all met'}")
    for name in {result.row.name for result in results}:
        ours = all(result.met for result in results if result.row.name == name)
        if name not in verdicts:
            raise CrossingError(f"signoff sim gave no verdict on row {name}")
        if ours != (verdicts[name] == "met"):
            raise CrossingError(f"row {name}: signoff sim says {verdicts[name]}, the limits read here say "
                                f"{'met' if ours else 'missed'}")


def worst(results):
    chosen = None
    for result in results:
        if chosen is None or result.excess > chosen.excess:
            chosen = result
    return chosen


# WORDING
def describe(condition):
    values = dict(condition)
    words = []
    if "vdd" in values:
        words.append(f"{values['vdd']} V")
    if "temp" in values:
        words.append(f"{values['temp']} C")
    if "ramp" in values:
        words.append(f"ramp {values['ramp']}")
    words += [f"{name}={value}" for name, value in condition if name not in ("vdd", "temp", "ramp")]
    return ", ".join(words)


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g} {row.unit}".strip()
    if row.high is not None:
        return f"at most {row.high:g} {row.unit}".strip()
    return f"at least {row.low:g} {row.unit}".strip()


def figure_text(result):
    if result.value is None:
        return "void"
    return f"{result.printed} {result.row.unit}".strip()


def groups(results):
    ordered = {}
    for result in results:
        ordered.setdefault((result.row.name, result.corner), []).append(result)
    return ordered


def miss_lines(results):
    lines = []
    for (name, corner), members in groups(results).items():
        failing = [result for result in members if not result.met]
        if not failing:
            continue
        chosen = worst(members)
        voids = sum(result.value is None for result in failing)
        line = (f"{name} {corner}: worst {figure_text(chosen)} at {describe(chosen.condition)}, "
                f"limit {limit_text(chosen.row)}; {len(failing)} of {len(members)} cases miss")
        if voids:
            line += f", {voids} of them void"
        lines.append(line)
    return lines


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ("Row", "Corner", "Condition", "Figure", "Limit", "Met")
    entries = [header] + [(result.row.name, result.corner, describe(result.condition), figure_text(result),
                           limit_text(result.row), "yes" if result.met else "no") for result in results]
    for entry in entries:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}" for cell in entry[1:]]
    return "\n".join(lines) + "\n"


# RUNS
def run_bench(rows, bench, corner):
    conditions = BENCHES[bench]
    words = command(bench, corner, conditions)
    try:
        process = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"{bench} {corner}: {error}") from None
    output = process.stdout + process.stderr
    (OUTPUT / f"{bench}.{corner}.out").write_text(" ".join(words) + "\n" + output)
    figures = parse(output, bench, corner, cases(conditions))
    results = judge_run(rows, bench, corner, figures)
    try:
        check_agreement(results, row_verdicts(output), process.returncode)
    except CrossingError as error:
        raise CrossingError(f"{bench} {corner}: {error}") from None
    return results


def order(results):
    position = {name: index for index, name in enumerate(ROWS)}
    return sorted(results, key=lambda result: (position[result.row.name], CORNERS.index(result.corner)))


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name in ("table.rst", "misses.txt"):
        (OUTPUT / name).unlink(missing_ok=True)

    try:
        rows = read_rows([ROOT / path for path in SPECIFICATIONS])
    except CrossingError as error:
        print(f"crossings: {error}")
        return 1

    start = time.monotonic()
    results = []
    errors = []
    for bench in BENCHES:
        for corner in CORNERS:
            began = time.monotonic()
            try:
                results += run_bench(rows, bench, corner)
            except CrossingError as error:
                errors.append(str(error))
                print(f"{bench} {corner}: failed")
                continue
            print(f"{bench} {corner}: {time.monotonic() - began:.0f} s")

    if errors:
        for error in errors:
            print(f"crossings: {error}")
        print(f"crossings: {len(errors)} runs failed; no table written")
        return 1

    results = order(results)
    misses = miss_lines(results)
    (OUTPUT / "table.rst").write_text(table(results))
    (OUTPUT / "misses.txt").write_text("".join(line + "\n" for line in misses))

    failing = sum(not result.met for result in results)
    print(f"crossings: {len(results)} cases judged in {time.monotonic() - start:.0f} s, {failing} miss")
    for line in misses:
        print(f"  {line}")
    print(f"table in {OUTPUT / 'table.rst'}, misses in {OUTPUT / 'misses.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
