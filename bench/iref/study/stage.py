#!/usr/bin/env python3
"""Temperature stage study: the attempts at I_REF = A I_OUT - I_T (+ B I_C) on the built loops and subtractor."""
import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
sys.path.insert(0, str(HERE))

from loop1 import CORNERS, CROSSINGS, loop  # noqa: E402

JOBS = int(os.environ.get("JOBS", "2"))
SUPPLIES = (1.08, 1.2, 1.32)
SIGMA = 0.084          # of I_OUT at tt, from the subtraction study
UNIT = 5340.0          # ohm, one rppd unit of 0.5 x 10 um with its heads
UNIT_AREA = 0.68 * 11.2

# Each attempt: R_T units, drop on R_T at tt, 27 C, 1.2 V, M16 W and L, and
# whether the falling correction current and which loop 2 take part
ATTEMPTS = {
    "1, stage alone": dict(units=14, drop=0.57, m16=(1, 8), correction=False, loop2="built"),
    "2, with correction current": dict(units=14, drop=0.57, m16=(1, 8), correction=True, loop2="built"),
    "3, loop slopes apart": dict(units=14, drop=0.57, m16=(1, 8), correction=False, loop2="apart"),
}
APART = (4, 2, 3, 3, 8, 4)   # loop 2 of the sizing study with the lowest I_OUT drift, N = 0.493


def correction_cell():
    # I_C = Vgs(MA) / R_C: MB holds MA's gate across R_C, and the PMOS mirror
    # feeds MA with I_C. The start-up is the loops' kind: MS1 copies 1/80 of
    # I_C into DET against MS2, 1/160 of MA, and MS3 feeds Y until DET rises.
    units = [f"XRC{u} {'X' if u == 0 else f'RC{u}'} {'VSS' if u == 12 else f'RC{u + 1}'} VSS rppd w=0.5u l=10u"
             for u in range(13)]
    return "\n".join([".subckt correction VDD VSS IC", "XMA Y X VSS VSS sg13_lv_nmos w=8u l=2u",
                      "XMB Z Y X VSS sg13_lv_nmos w=8u l=2u", *units,
                      "XP1 Z Z VDD VDD sg13_lv_pmos w=16u l=2u", "XP2 Y Z VDD VDD sg13_lv_pmos w=16u l=2u",
                      "XP3 IC Z VDD VDD sg13_lv_pmos w=16u l=2u",
                      "XMS1 DET Z VDD VDD sg13_lv_pmos w=1u l=10u", "XMS2 DET X VSS VSS sg13_lv_nmos w=0.3u l=12u",
                      "XMS3 Y DET VDD VDD sg13_lv_pmos w=0.3u l=10u", "XMC VSS DET VSS VSS sg13_lv_nmos w=1u l=2u",
                      ".ends correction"])


def circuit(attempt, sink_scale=1.0):
    """The loops and subtractor, M I_OUT through R_T by an exact copy, M16 with its drain held 0.3 V
    below VDD as its cascode holds it, and the correction current's copy held at its diode's drain;
    the exact copies and held drains stand for cascoded mirrors"""
    cells = "".join((HERE / "built" / f"{name}.spice").read_text() for name in ("loop1", "subtractor"))
    if attempt["loop2"] == "built":
        cells += (HERE / "built" / "loop2.spice").read_text()
        subtract = ["X2 vdd 0 i2 ng2 loop2", "X3 i2 out 0 sout subtractor", "Vo sout 0 0"]
    else:
        cells += loop(*APART, hold=(1, 2)).replace(".subckt loop ", ".subckt loop2 ").replace(".ends loop", ".ends loop2")
        # the study's loop 2 with an exact N, and a diode at the built density
        subtract = ["X2 vdd 0 i2 ng2 loop2", "Ei2 h2 0 out 0 1", "Vi2 h2 i2 0", "Fn 0 out Vi2 0.493",
                    "XMD out out sout 0 sg13_lv_nmos w=2.6u l=2u ng=2", "Vo sout 0 0"]
    units = attempt["units"]
    gain = attempt["drop"] / (1.23e-6 * units * UNIT) * sink_scale
    string = [f"XRT{u} {'vdd' if u == 0 else f'rt{u}'} {'t' if u == units - 1 else f'rt{u + 1}'} 0 rppd w=0.5u l=10u"
              for u in range(units)]
    w16, l16 = attempt["m16"]
    lines = [cells, "Vdd vdd 0 {vdd}", "X1 vdd 0 i1 ng1 loop1", "Vi1 i1 out 0", *subtract, *string,
             f"Fsink t 0 Vo {gain:.6g}", f"XM16 d16 t vdd vdd sg13_lv_pmos w={w16}u l={l16}u",
             "Bd16 h16 0 v = v(vdd) - 0.3", "Vd16 d16 h16 0"]
    if attempt["correction"]:
        lines += [correction_cell(), "Xc vdd 0 ic correction", "Bic hc 0 v = v(xc.z)", "Vic ic hc 0"]
    else:
        lines += ["Vic ic 0 0"]
    return "\n".join(lines)


def ngspice(corner, vdd, body, control, seed=None):
    process, resistor = corner if isinstance(corner, tuple) else {**CORNERS, **CROSSINGS}[corner]
    suffix = "_mismatch" if seed else ""
    deck = "\n".join(["temperature stage study", f".lib cornerMOSlv.lib mos_{process}{suffix}",
                      f".lib cornerRES.lib res_{resistor}{suffix}", f".option seed={seed or 1}", ".temp 27",
                      f".param vdd={vdd}", ".options reltol=1e-5", body, ".control", "set num_threads=1", control,
                      ".endc", ".end", ""])
    with tempfile.TemporaryDirectory(prefix="stage_study_") as folder:
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        Path(folder, "deck.spice").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"), timeout=900)
    columns = {}
    header = None
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == "Index":
            header = words[2:]
        elif header and len(words) == len(header) + 2 and words[0].isdigit():
            for name, value in zip(header, words[2:]):
                columns.setdefault(name, []).append(float(value))
    scalars = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M)}
    if result.returncode or not (columns or scalars):
        sys.exit(f"ngspice failed at {corner}, {vdd} V:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return columns, scalars


def currents(attempt, corner, vdd, sweep, sink_scale=1.0, seed=None):
    """I_OUT, I_T and I_C over a sweep of temperature or of the supply at a temperature"""
    if sweep == "temp":
        control = "dc temp -20 100 5"
    else:
        control = f"option temp = {sweep}\ndc vdd 1.08 1.32 0.02"
    control += "\nlet io = i(vo)\nlet it = i(vd16)\nlet ic = i(vic)\nprint io it ic"
    columns, _ = ngspice(corner, vdd, circuit(attempt, sink_scale), control, seed)
    if len(columns.get("io", [])) not in (13, 25):
        sys.exit(f"short sweep at {corner}, {vdd} V")
    return columns["io"], columns["it"], columns["ic"]


def reference(weights, io, it, ic, scale=1.0):
    a, s, b = weights
    return [a * scale * x - s * y + b * z for x, y, z in zip(io, it, ic)]


def drift(values):
    return (max(values) - min(values)) / statistics.mean(values) / 120 * 1e6


def line(values):
    return (max(values) - min(values)) / values[6] / 0.24 * 100


def fit(io, it, ic, correction):
    """Weights of I_OUT, I_T and I_C with the least box drift, scaled to 2.5 uA at 27 C. The shares of
    I_T and I_C at 27 C are scanned; beside the correction current I_T keeps 5 to 30 %."""
    best = None
    shares = [k * 0.0025 for k in range(1, 241)] if not correction else [k * 0.0025 for k in range(20, 121)]
    corrections = [k * 0.02 for k in range(0, 151)] if correction else [0.0]
    for share in shares:
        for extra in corrections:
            if 1 - share + extra <= 0:
                continue
            weights = (1.0, share * io[9] / it[9], extra * io[9] / ic[9] if extra else 0.0)
            figure = drift(reference(weights, io, it, ic))
            if best is None or figure < best[0]:
                best = (figure, weights, share, extra)
    _, (a, s, b), share, extra = best
    level = 2.5e-6 / (io[9] * (1 - share + extra))
    return a * level, s * level, b * level


def headroom(attempt, corner, temp, vdd=1.08):
    control = f"option temp = {temp}\nop\nlet t = v(t)\nlet idd = -i(vdd)\nprint t idd"
    _, scalars = ngspice(corner, vdd, circuit(attempt), control)
    return scalars["t"], scalars["idd"]


def study(name, attempt):
    base = currents(attempt, "tt", 1.2, "temp")
    weights = fit(*base, attempt["correction"])
    jobs = [(corner, vdd) for corner in CORNERS for vdd in SUPPLIES]
    with ThreadPoolExecutor(JOBS) as pool:
        sweeps = list(pool.map(lambda job: currents(attempt, job[0], job[1], "temp"), jobs))
        lines = list(pool.map(lambda temp: currents(attempt, "tt", 1.2, temp), (-20, 27, 100)))
        shifted = {}
        for sign in (-1, 1):
            scale = 1 + sign * 3 * SIGMA
            drift_run = currents(attempt, "tt", 1.2, "temp", scale)
            line_runs = list(pool.map(lambda temp: currents(attempt, "tt", 1.2, temp, scale), (-20, 100)))
            shifted[sign] = (drift(reference(weights, *drift_run, scale)),
                             max(line(reference(weights, *run, scale)) for run in line_runs))
        samples = list(pool.map(lambda seed: currents(attempt, "tt", 1.2, "temp", seed=seed), range(1, 31)))
        sample_lines = list(pool.map(lambda seed: currents(attempt, "tt", 1.2, -20, seed=seed), range(1, 31)))
        rooms = list(pool.map(lambda job: headroom(attempt, *job)[0], (("ss", -20), ("ff", 100))))
        supply = headroom(attempt, "tt", 27, 1.2)[1]
        nudged = {sign: currents(attempt, "tt", 1.2, "temp", 1 + sign * 0.01) for sign in (-1, 1)}
    drifts = [(drift(reference(weights, *run)), job) for run, job in zip(sweeps, jobs)]
    worst = max(drifts)
    sample_drifts = [drift(reference(weights, *run)) for run in samples]
    sample_line = [line(reference(weights, *run)) for run in sample_lines]
    three = lambda values: statistics.mean(values) + 3 * statistics.stdev(values)
    a, s, b = weights
    io, it, ic = base
    gains = []
    for index in (0, 9, 24):
        up = reference(weights, *nudged[1], 1.01)[index]
        down = reference(weights, *nudged[-1], 0.99)[index]
        gains.append((up - down) / reference(weights, *base)[index] / 0.02)
    # What the stage adds: the signed slope of I_REF less the gain times that of I_OUT
    slope = lambda values: (values[-1] - values[0]) / values[6] / 0.24 * 100
    stage_line = max(abs(slope(reference(weights, *run)) - gain * slope(run[0])) for run, gain in zip(lines, gains))
    resistor = attempt["units"] * UNIT_AREA * (2 if attempt["correction"] else 1)
    print(f"| {name} | {a:.2f} / {s:.2f} / {b:.2f} | {s * it[9] / (a * io[9]):.2f} | {worst[0]:.0f} ({worst[1][0]}, {worst[1][1]} V) "
          f"| {shifted[-1][0]:.0f} / {shifted[1][0]:.0f} | {shifted[-1][1]:.2f} / {shifted[1][1]:.2f} "
          f"| {three(sample_drifts):.0f} | {three(sample_line):.2f} "
          f"| {max(line(reference(weights, *run)) for run in lines):.2f} | {rooms[0]:.2f} / {rooms[1]:.2f} "
          f"| {' / '.join(f'{g:+.2f}' for g in gains)} | {stage_line:.2f} | {supply * 1e6 + a * io[9] * 1e6:.1f} "
          f"| {resistor:.0f} |")


def attempts():
    print("| Attempt | A / M16 scale / B | I_T / A I_OUT | worst drift (ppm/C) | drift at I_OUT -/+ 3 sigma (ppm/C) "
          "| line at I_OUT -/+ 3 sigma (%/V) | drift, mean + 3 sigma (ppm/C) | line at -20 C, mean + 3 sigma (%/V) "
          "| worst line, tt (%/V) | V(T) at 1.08 V, ss -20 C / ff 100 C (V) | gain at -20 / 27 / 100 C "
          "| line the stage adds, worst (%/V) | supply current, tt (uA) | resistor area (um2) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for name, attempt in ATTEMPTS.items():
        study(name, attempt)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["attempts"])
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    {"attempts": attempts}[parser.parse_args().part]()
