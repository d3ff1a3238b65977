#!/usr/bin/env python3
"""Sizing study of the compact block: the first built schematic against the one in cells/iref."""
import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import line  # noqa: E402
from crossings import CrossingError, read_rows  # noqa: E402
from line import box, slope  # noqa: E402
from loop1 import CORNERS, CROSSINGS  # noqa: E402
from stage import drift, ngspice  # noqa: E402

JOBS = int(os.environ.get("JOBS", "2"))
DESIGNS = {"built": line.BUILT, "compact": ROOT / "cells" / "iref"}
PLACES = (*CORNERS, *CROSSINGS)
TEMPS = (-20, 27, 100)
SUPPLIES = (1.08, 1.2, 1.32)
SEEDS = range(1, 31)                 # the samples of the mismatch rows
INSTANCES = {"loop1": "xloop1", "loop2": "xloop2", "subtractor": "xsubtractor",
             "temperature_stage": "xstage", "output_mirror": "xoutput"}

# Budgets and targets of the plan for the compact block
CENTRE = 9.68                        # uA, geometric centre of the output-current window
LINE_TARGET = 1.0                    # %/V at every corner
SUPPLY_BUDGET = 45.0                 # uA at the worst corner
GATE_BUDGET = 700.0                  # um2 of schematic gate area
RPPD_BUDGET = 36                     # units of 0.5 x 10 um
HEADROOM = 0.05                      # V of Vds - Vdsat at 1.08 V
DETECTOR_RATIO = 4.0                 # least win of a start-up detector

# Start-up detectors: cell, detector PMOS, pull-down NMOS, and the diodes that the two copy
DETECTORS = [
    ("loop1", "XMS1", "XMS2", "XM4", "XM1"),
    ("loop2", "XMS1", "XMS2", "XM4", "XM1"),
    ("temperature_stage", "XMSB1", "XMSB2", "XMP0", "XMNC1"),
    ("temperature_stage", "XMS1", "XMS2", "XP1", "XMA"),
]
STARTUP = {"loop1": {"XMS1", "XMS2", "XMS3", "XMC"}, "loop2": {"XMS1", "XMS2", "XMS3", "XMC"},
           "temperature_stage": {"XMS1", "XMS2", "XMS3", "XMC", "XMSB1", "XMSB2", "XMSB3", "XMCB"}}


# SPECIFICATION
def limits():
    """Limits of the rows that this study reads, from the locked specification and the block's own rows"""
    wanted = ("output_current", "line_sensitivity", "drift", "supply_current", "startup_time",
              "output_current_pin_low", "output_current_pin_high", "line_sensitivity_mismatch", "drift_mismatch",
              "startup_leak")
    paths = (ROOT / "signoff" / "iref.limits.toml", ROOT / "signoff" / "iref.toml")
    try:
        return {row.name: (row.low, row.high) for row in read_rows(paths, wanted)}
    except CrossingError as error:
        sys.exit(str(error))


def judge(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


# DEVICES
def devices(texts):
    """Every MOS and rppd of the cells: cell, instance, kind, W, L (um)"""
    found = []
    for cell, text in texts.items():
        for entry in text.splitlines():
            model = re.match(r"(X\S+) .* (sg13_lv_nmos|sg13_lv_pmos|rppd)( |$)", entry)
            if not model:
                continue
            sizes = re.search(r" w=([\d.]+)u l=([\d.]+)u( |$)", entry)
            if not sizes:
                sys.exit(f"{cell}: no W and L in um in: {entry}")
            kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "rppd": "r"}[model.group(2)]
            found.append((cell, model.group(1), kind, float(sizes.group(1)), float(sizes.group(2))))
    if not found:
        sys.exit("no kit device in the cells")
    return found


def signal_devices(texts):
    return [device for device in devices(texts) if device[2] != "r" and device[1] not in STARTUP.get(device[0], ())]


def matched_groups(texts):
    """Each signal MOS alone and each resistor string whole, as the share runs vary them"""
    groups = {}
    for cell, instance, kind, width, length in devices(texts):
        if instance in STARTUP.get(cell, ()):
            continue
        member = re.match(r"XR(T|C|\d)", instance).group(0) if kind == "r" else instance
        name = f"{cell}.{member}"
        groups.setdefault(name, []).append((cell, instance, width * length))
    return groups


def only_mismatch(texts, keep):
    """The cells with the mismatch of every device but those in KEEP switched off"""
    edited = {}
    for cell, text in texts.items():
        lines = []
        for entry in text.splitlines():
            words = entry.split()
            if words and re.match(r"X\S+$", words[0]) and re.search(r" (sg13_lv_[np]mos|rppd) ", entry) \
                    and (cell, words[0]) not in keep:
                entry += " mm_ok=0"
            lines.append(entry)
        edited[cell] = "\n".join(lines)
    return edited


def budgets(texts):
    """Schematic gate area (um2), rppd units of 0.5 x 10 um by footprint"""
    found = devices(texts)
    gate = sum(width * length for _, _, kind, width, length in found if kind != "r")
    units = sum(width * length for _, _, kind, width, length in found if kind == "r") / 5.0
    return gate, units


# FIGURES
def three_sigma(values):
    return statistics.mean(values) + 3 * statistics.stdev(values)


def centre(values):
    """Geometric centre of a set of currents, and the ratio of the largest to the least"""
    low, high = min(values), max(values)
    return (low * high) ** 0.5, high / low


def worst(cases, key=lambda case: case[0]):
    """The case with the largest figure, the first of equals"""
    return max(cases, key=key) if cases else None


# NETLISTS
def texts_of(design, edits=()):
    return line.cells(list(edits), DESIGNS[design])


def bench_text(texts, load=True):
    """The block with the sense sources of the line study, fed from {vdd}, with the pin load"""
    return line.bench([], load, texts=texts)


def deck(texts, name, params, temp):
    """A block bench of bench/iref with the schematic in place of the extracted block: its circuit, and
    its control section with the temperature set first"""
    text = (ROOT / "bench" / "iref" / f"{name}.spice").read_text()
    start, end = text.index("\n.control"), text.rindex("\n.endc")
    circuit = [line.assemble(texts), *(f".param {key}={value}" for key, value in params.items() if key != "vdd"),
               text[text.index("\n") + 1:start]]
    return "\n".join(circuit), f"option temp = {temp}\n" + text[start + len("\n.control"):end]


# RUNS
def op_currents(texts, corner, temp, vdd, seed=None):
    control = [f"option temp = {temp}", "op", "let idd = -i(vdd)", "print idd",
               *(f"let {name} = i({source})" for name, source in line.CURRENTS.items()),
               f"print {' '.join(line.CURRENTS)}"]
    columns, scalars = ngspice(corner, vdd, bench_text(texts), "\n".join(control), seed)
    values = {**scalars, **{name: values[0] for name, values in columns.items() if values}}
    missing = [name for name in ["idd", *line.CURRENTS] if name not in values]
    if missing:
        sys.exit(f"no {', '.join(missing)} at {corner}, {temp} C, {vdd} V")
    return {name: abs(value) * 1e6 for name, value in values.items()}


def supply_sweep(texts, corner, temp, seed=None):
    control = "\n".join([f"option temp = {temp}", "dc vdd 1.08 1.32 0.01", "let pin = i(vpin)",
                         "let idd = -i(vdd)", "print pin idd"])
    columns, _ = ngspice(corner, 1.2, bench_text(texts), control, seed)
    if len(columns.get("pin", [])) != 25 or len(columns.get("idd", [])) != 25:
        sys.exit(f"short supply sweep at {corner}, {temp} C")
    return [value * 1e6 for value in columns["pin"]], [value * 1e6 for value in columns["idd"]]


def temperature_sweep(texts, corner, vdd, seed=None):
    columns, _ = ngspice(corner, vdd, bench_text(texts), "dc temp -20 100 5\nlet pin = i(vpin)\nprint pin", seed)
    if len(columns.get("pin", [])) != 25:
        sys.exit(f"short temperature sweep at {corner}, {vdd} V")
    return [value * 1e6 for value in columns["pin"]]


def pin_ends(texts, corner, temp, vdd):
    control = [f"option temp = {temp}", "alter vpin dc = 0.4", "op", "let low = -i(vpin) * 1e6", "print low",
               f"alter vpin dc = {vdd}", "op", "let high = -i(vpin) * 1e6", "print high"]
    _, scalars = ngspice(corner, vdd, bench_text(texts, load=False), "\n".join(control))
    if "low" not in scalars or "high" not in scalars:
        sys.exit(f"no pin current at {corner}, {temp} C, {vdd} V")
    return scalars["low"], scalars["high"]


def block_bench(texts, name, corner, temp, params):
    """Figures that a block bench prints, run on the schematic; none where the run is void"""
    circuit, control = deck(texts, name, params, temp)
    try:
        _, scalars = ngspice(corner, params["vdd"], circuit, control)
    except (SystemExit, subprocess.TimeoutExpired):
        return {}
    return scalars


def headroom(texts, corner, temp, seed=None):
    """Vds - Vdsat (V) of every signal device at 1.08 V"""
    chosen = signal_devices(texts)
    control = [f"option temp = {temp}", "op"]
    for index, (cell, instance, kind, _, _) in enumerate(chosen):
        model = f"n.xdut.{INSTANCES[cell]}.{instance.lower()}.nsg13_lv_{kind}mos"
        control += [f"let room{index} = abs(@{model}[vds]) - abs(@{model}[vdss])", f"print room{index}"]
    _, scalars = ngspice(corner, 1.08, bench_text(texts), "\n".join(control), seed)
    if any(f"room{index}" not in scalars for index in range(len(chosen))):
        sys.exit(f"headroom not printed for every device at {corner}, {temp} C")
    return {(cell, instance): scalars[f"room{index}"] for index, (cell, instance, _, _, _) in enumerate(chosen)}


def detector_ratio(texts, corner, temp, vdd):
    """Current of each detector PMOS over that of its pull-down, both as replicas at the running state's
    gate voltages with their drains at half the supply. The replicas' gates are set after a first
    operating point, since gates driven from the block's inner nodes stall its solution."""
    replicas, settings, prints, used = [], [], [], []
    sizes = {(cell, instance): (width, length) for cell, instance, _, width, length in devices(texts)}
    for index, (cell, detector, pulldown, _, _) in enumerate(DETECTORS):
        if (cell, detector) not in sizes:
            continue
        used.append(index)
        path = f"xdut.{INSTANCES[cell]}"
        width, length = sizes[(cell, detector)]
        pull_width, pull_length = sizes[(cell, pulldown)]
        replicas += [f"Vd{index} gd{index} 0 {vdd}", f"Xd{index} half gd{index} vdd vdd sg13_lv_pmos w={width}u l={length}u",
                     f"Vp{index} gp{index} 0 0", f"Xp{index} half gp{index} 0 0 sg13_lv_nmos w={pull_width}u l={pull_length}u"]
        # Each replica's gate comes from its device's own Vgs, since a gate
        # net that is a port of the cell has no node of that name inside it
        detector_path = f"@n.{path}.{detector.lower()}.nsg13_lv_pmos[vgs]"
        pulldown_path = f"@n.{path}.{pulldown.lower()}.nsg13_lv_nmos[vgs]"
        # The model gives a PMOS its Vgs as a magnitude
        settings += [f"let gate{index} = {vdd} - abs({detector_path})", f"let pull{index} = {pulldown_path}",
                     f"print gate{index}", f"print pull{index}",
                     f"alter vd{index} dc = $&gate{index}", f"alter vp{index} dc = $&pull{index}"]
        prints += [f"let ratio{index} = abs(@n.xd{index}.nsg13_lv_pmos[ids]) / abs(@n.xp{index}.nsg13_lv_nmos[ids])",
                   f"print ratio{index}"]
    body = bench_text(texts) + "\n" + "\n".join(replicas) + f"\nVhalf half 0 {vdd / 2}"
    _, scalars = ngspice(corner, vdd, body, "\n".join([f"option temp = {temp}", "op", *settings, "op", *prints]))
    return detector_ratios(scalars, used, vdd, f"{corner}, {temp} C, {vdd} V")


def detector_ratios(scalars, used, vdd, where):
    """The ratios of the detectors USED (indices of DETECTORS) from their printed scalars, each with both
    replica gates set inside the supply; any other reading stops the study"""
    ratios = {}
    for index in used:
        names = (f"ratio{index}", f"gate{index}", f"pull{index}")
        if any(name not in scalars for name in names):
            sys.exit(f"detector {index} was not read at {where}")
        ratio, gate, pull = (scalars[name] for name in names)
        if not (0 < gate < vdd and 0 < pull < vdd):
            sys.exit(f"detector {index} has a replica gate outside the supply at {where}: {gate:.4g} and {pull:.4g} V")
        ratios[DETECTORS[index][:2]] = ratio
    return ratios


# STUDIES
def parallel(jobs):
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def rows(texts, places=PLACES, startup=True):
    """Every binding row at the corners and crossings, on the schematic"""
    bounds = limits()
    lines = [(corner, temp) for corner in places for temp in TEMPS]
    drifts = [(corner, vdd) for corner in places for vdd in SUPPLIES]
    pins = [(corner, temp, vdd) for corner in places for temp in TEMPS for vdd in SUPPLIES]
    starts = [(corner, temp, vdd, ramp) for corner in places for temp in (-20, 100) for vdd in (1.08, 1.32)
              for ramp in ("1u", "10u", "100u", "1m")] if startup else []
    leaks = [(corner, temp, vdd) for corner in places for temp in (-20, 100) for vdd in (1.08, 1.32)] if startup else []
    results = parallel([*(lambda w=where: supply_sweep(texts, *w) for where in lines),
                        *(lambda w=where: temperature_sweep(texts, *w) for where in drifts),
                        *(lambda w=where: pin_ends(texts, *w) for where in pins),
                        *(lambda w=where: block_bench(texts, "startup", w[0], w[1], {"vdd": w[2], "ramp": w[3]})
                          for where in starts),
                        *(lambda w=where: block_bench(texts, "startup_leak", w[0], w[1], {"vdd": w[2]})
                          for where in leaks)])
    sweeps = dict(zip(lines, results[:len(lines)]))
    results = results[len(lines):]
    temperature = dict(zip(drifts, results[:len(drifts)]))
    results = results[len(drifts):]
    ends = dict(zip(pins, results[:len(pins)]))
    results = results[len(pins):]
    startups = dict(zip(starts, results[:len(starts)]))
    leakage = dict(zip(leaks, results[len(starts):]))

    figures = {}
    figures["output_current"] = [(pin[index * 12], (corner, temp, vdd)) for (corner, temp), (pin, _) in sweeps.items()
                                 for index, vdd in enumerate(SUPPLIES)]
    figures["supply_current"] = [(idd[index * 12], (corner, temp, vdd)) for (corner, temp), (_, idd) in sweeps.items()
                                 for index, vdd in enumerate(SUPPLIES)]
    figures["line_sensitivity"] = [(box(pin), (corner, temp)) for (corner, temp), (pin, _) in sweeps.items()]
    figures["drift"] = [(drift(values), (corner, vdd)) for (corner, vdd), values in temperature.items()]
    figures["output_current_pin_low"] = [(low, where) for where, (low, _) in ends.items()]
    figures["output_current_pin_high"] = [(high, where) for where, (_, high) in ends.items()]
    figures["startup_time"] = [(values.get("startup_us", float("nan")), where) for where, values in startups.items()]
    figures["startup_leak"] = [(values.get("startup_leak_ua", float("nan")), where) for where, values in leakage.items()]
    return figures, bounds


def summary(figures, bounds):
    """Per row: the range, the worst case against the limit, and whether every case holds"""
    lines = []
    for name, cases in figures.items():
        if not cases:
            continue
        values = [value for value, _ in cases]
        void = [where for value, where in cases if value != value]
        low, high = bounds[name]
        valid = [case for case in cases if case[0] == case[0]]
        if high is not None and low is None:
            far = worst(valid)
        else:
            far = worst(valid, key=lambda case: max((low or 0) - case[0], case[0] - (high or float("inf"))))
        met = not void and all(judge(value, bounds[name]) for value in values)
        text = (f"{min(value for value, _ in valid):.4g} to {max(value for value, _ in valid):.4g}"
                if valid else "void")
        lines.append((name, text, far, len(void), met))
    return lines


def print_rows(title, figures, bounds):
    print(f"\n{title}\n")
    print("| row | limit | range | worst case | void runs | met |")
    print("|---|---|---|---|---|---|")
    for name, text, far, void, met in summary(figures, bounds):
        low, high = bounds[name]
        limit = " to ".join(f"{value:g}" for value in (low, high) if value is not None)
        where = ", ".join(str(part) for part in far[1]) if far else ""
        print(f"| {name} | {limit} | {text} | {far[0]:.4g} at {where} | {void} | {'yes' if met else '**no**'} |"
              if far else f"| {name} | {limit} | {text} | | {void} | **no** |")
    for name, cases in figures.items():
        void = [", ".join(map(str, where)) for value, where in cases if value != value]
        if void:
            print(f"\nVoid runs of {name}: {'; '.join(void)}")
    currents = [value for value, _ in figures["output_current"]]
    middle, spread = centre(currents)
    line_worst = worst(figures["line_sensitivity"])
    supply_worst = worst(figures["supply_current"])
    print(f"\nOutput current centred at {middle:.2f} uA (plan {CENTRE} uA), largest over least {spread:.3f} "
          f"(window 1.667); worst line {line_worst[0]:.2f} %/V against the plan's {LINE_TARGET} %/V; "
          f"worst supply {supply_worst[0]:.1f} uA against the plan's {SUPPLY_BUDGET} uA")


def mismatch_rows(texts):
    """line_sensitivity_mismatch and drift_mismatch at tt, mean + 3 sigma of the 30 samples"""
    lines = [(temp, seed) for temp in TEMPS for seed in SEEDS]
    drifts = [(vdd, seed) for vdd in SUPPLIES for seed in SEEDS]
    results = parallel([*(lambda t=temp, s=seed: supply_sweep(texts, "tt", t, s) for temp, seed in lines),
                        *(lambda v=vdd, s=seed: temperature_sweep(texts, "tt", v, s) for vdd, seed in drifts)])
    slopes = {}
    for (temp, seed), (pin, _) in zip(lines, results[:len(lines)]):
        slopes.setdefault(temp, []).append((box(pin), seed))
    drifting = {}
    for (vdd, seed), values in zip(drifts, results[len(lines):]):
        drifting.setdefault(vdd, []).append((drift(values), seed))
    return slopes, drifting


def shares(texts, figure="current"):
    """With each matched group's mismatch alone, and with all of it: sigma / mean of IREF (%) at tt, 27 C,
    1.2 V, or the sigma of IREF's signed line slope (%/V) at tt, 100 C, where the line row under mismatch
    is worst"""
    groups = matched_groups(texts)
    names = [*groups, "all"]
    jobs = []
    for name in names:
        keep = ({(cell, instance) for members in groups.values() for cell, instance, _ in members}
                if name == "all" else {(cell, instance) for cell, instance, _ in groups[name]})
        edited = only_mismatch(texts, keep)
        if figure == "current":
            jobs += [lambda e=edited, s=seed: op_currents(e, "tt", 27, 1.2, s)["pin"] for seed in SEEDS]
        else:
            jobs += [lambda e=edited, s=seed: slope(supply_sweep(e, "tt", 100, s)[0]) for seed in SEEDS]
    results = parallel(jobs)
    sigmas = {}
    for index, name in enumerate(names):
        values = results[index * len(SEEDS):(index + 1) * len(SEEDS)]
        spread = statistics.stdev(values)
        sigmas[name] = spread / statistics.mean(values) * 100 if figure == "current" else spread
    areas = {name: sum(area for _, _, area in members) for name, members in groups.items()}
    return sigmas, areas


# LEVERS
# Each lever is a set of edits of the block's schematic (the candidate of the
# first step, with finger counts as drawn); the weights of A I_OUT and B I_C are then searched on
# its currents, with every copy as simulated and the output mirror at its simulated gain
def resize(cell, instance, old, new):
    """An edit of one device's W, L and fingers, written as they stand in the block's schematic"""
    return (cell, f"{instance} {old}", f"{instance} {new}")


N = "sg13_lv_nmos"
LOOP1 = ("XM1 NG NG VSS VSS", "XM2 PG NG S2 VSS")
LEVERS = {
    "candidate": [],
    "1, loop 1 as built (I_OUT's slope, B I_C's share)": [
        resize("loop1", LOOP1[0], f"{N} w=7u l=2u ng=1", f"{N} w=4u l=2u ng=1"),
        resize("loop1", LOOP1[1], f"{N} w=56u l=2u ng=8", f"{N} w=32u l=2u ng=8")],
    "2, MA at 4 / 2": [resize("temperature_stage", "XMA Y X VSS VSS", f"{N} w=8u l=2u ng=2", f"{N} w=4u l=2u ng=2")],
    "2, MA at 2 / 2": [resize("temperature_stage", "XMA Y X VSS VSS", f"{N} w=8u l=2u ng=2", f"{N} w=2u l=2u ng=1")],
    "3, loop 1 at 8 / 2 and 64 / 2": [
        resize("loop1", LOOP1[0], f"{N} w=7u l=2u ng=1", f"{N} w=8u l=2u ng=2"),
        resize("loop1", LOOP1[1], f"{N} w=56u l=2u ng=8", f"{N} w=64u l=2u ng=16")],
    "3, loop 1 at 7 / 1 and 56 / 1": [
        resize("loop1", LOOP1[0], f"{N} w=7u l=2u ng=1", f"{N} w=7u l=1u ng=2"),
        resize("loop1", LOOP1[1], f"{N} w=56u l=2u ng=8", f"{N} w=56u l=1u ng=14")],
    "4, loop 2 at L = 0.5": [
        resize("loop2", "XM1 NG NG VSS VSS", f"{N} w=8u l=1u ng=2", f"{N} w=4u l=0.5u ng=2"),
        resize("loop2", "XM2 PG NG S2 VSS", f"{N} w=24u l=1u ng=6", f"{N} w=12u l=0.5u ng=6")],
    "4, N at 0.397, balanced at tt": [
        resize("subtractor", "XMB OUT I2 VSS VSS", f"{N} w=4u l=2u ng=2", f"{N} w=3.175u l=2u ng=1")],
    "4, loop 2 at L = 0.5 with N at 0.325, balanced at tt": [
        resize("loop2", "XM1 NG NG VSS VSS", f"{N} w=8u l=1u ng=2", f"{N} w=4u l=0.5u ng=2"),
        resize("loop2", "XM2 PG NG S2 VSS", f"{N} w=24u l=1u ng=6", f"{N} w=12u l=0.5u ng=6"),
        resize("subtractor", "XMB OUT I2 VSS VSS", f"{N} w=4u l=2u ng=2", f"{N} w=2.6u l=2u ng=1")],
    "5, N mirror at four times the area": [
        resize("subtractor", "XMA I2 I2 VSS VSS", f"{N} w=8u l=2u ng=4", f"{N} w=16u l=4u ng=8"),
        resize("subtractor", "XMB OUT I2 VSS VSS", f"{N} w=4u l=2u ng=2", f"{N} w=8u l=4u ng=4")],
    "5, N mirror at twice the W": [
        resize("subtractor", "XMA I2 I2 VSS VSS", f"{N} w=8u l=2u ng=4", f"{N} w=16u l=2u ng=8"),
        resize("subtractor", "XMB OUT I2 VSS VSS", f"{N} w=4u l=2u ng=2", f"{N} w=8u l=2u ng=4")],
    "5, I_OUT copies and N mirror at four times the area": [
        resize("subtractor", "XMA I2 I2 VSS VSS", f"{N} w=8u l=2u ng=4", f"{N} w=16u l=4u ng=8"),
        resize("subtractor", "XMB OUT I2 VSS VSS", f"{N} w=4u l=2u ng=2", f"{N} w=8u l=4u ng=4"),
        resize("subtractor", "XMD OUT OUT SOUT VSS", f"{N} w=2.6u l=2u ng=1", f"{N} w=5.2u l=4u ng=4"),
        resize("temperature_stage", "XMN1 N1 OUT VSS VSS", f"{N} w=2.6u l=2u ng=1", f"{N} w=5.2u l=4u ng=4"),
        resize("temperature_stage", "XMB1 VC1 OUT VSS VSS", f"{N} w=2.6u l=2u ng=1", f"{N} w=5.2u l=4u ng=4")],
}
CORRECTIONS = [0.2 + step * 0.02 for step in range(116)]    # B I_C against the candidate's
SUBTRACTIONS = [0.5 + step * 0.05 for step in range(51)]    # I_T against the candidate's, kept in the stage
DRIFT_AIM = 250.0                    # ppm/C, margin under the limit for the weight search
NAMES = ("ia", "it", "ibc", "iref", "pin", "idd")


def components(texts, corner, sweep, value):
    """The terms into REF, I_REF, the pin current and the supply current over temperature at a supply,
    or over the supply at a temperature"""
    control = ["dc temp -20 100 5"] if sweep == "temp" else [f"option temp = {value}", "dc vdd 1.08 1.32 0.01"]
    control += [*(f"let {name} = i({line.CURRENTS[name]})" for name in NAMES[:-1]), "let idd = -i(vdd)",
                f"print {' '.join(NAMES)}"]
    columns, _ = ngspice(corner, value if sweep == "temp" else 1.2, bench_text(texts), "\n".join(control))
    if any(len(columns.get(name, [])) != 25 for name in NAMES):
        sys.exit(f"short sweep at {corner}, {sweep} {value}")
    return {name: [abs(entry) * 1e6 for entry in columns[name]] for name in NAMES}


def loop_slopes(texts, temp=27):
    """Each loop's relative slope over the supply at tt (%/V), the N that balances their absolute slopes,
    I1 / I_OUT at 1.2 V and I_OUT's own slope (%/V)"""
    probes = {"i1": "@n.xdut.xloop1.xm4.nsg13_lv_pmos[ids]", "i2": "@n.xdut.xloop2.xm4.nsg13_lv_pmos[ids]"}
    control = [f"option temp = {temp}", f"save all {' '.join(probes.values())}", "dc vdd 1.08 1.32 0.01",
               *(f"let {name} = abs({probe})" for name, probe in probes.items()),
               f"let iout = abs(i({line.CURRENTS['iout']}))", "print i1 i2 iout"]
    columns, _ = ngspice("tt", 1.2, bench_text(texts), "\n".join(control))
    if any(len(columns.get(name, [])) != 25 for name in ("i1", "i2", "iout")):
        sys.exit("short sweep of the loops' currents")
    i1, i2, iout = columns["i1"], columns["i2"], columns["iout"]
    return (slope(i1), slope(i2), (i1[-1] - i1[0]) / (i2[-1] - i2[0]), i1[12] / iout[12], slope(iout))


def weighed(found, b, t):
    """Pin current of every sweep with B I_C scaled by B and I_T by T, through the mirror's own gain"""
    result = {}
    for where, values in found.items():
        reference = [ia - t * it + b * ibc for ia, it, ibc in zip(values["ia"], values["it"], values["ibc"])]
        result[where] = [pin / old * new for pin, old, new in zip(values["pin"], values["iref"], reference)]
    return result


def judge_weights(found, b, t):
    pins = weighed(found, b, t)
    drifts = [drift(values) for (corner, sweep, value), values in pins.items() if sweep == "temp"]
    lines = [box(values) for (corner, sweep, value), values in pins.items() if sweep == "vdd"]
    everything = [value for values in pins.values() for value in values]
    supplies = [idd + (b - 1) * ibc for values in found.values() for idd, ibc in zip(values["idd"], values["ibc"])]
    return max(drifts), max(lines), max(everything) / min(everything), centre(everything)[0], max(supplies)


def search(found):
    """Weights with the least spread of the pin current whose worst drift stays under DRIFT_AIM, or with
    the least worst drift where none does"""
    best, coolest = None, None
    for b in CORRECTIONS:
        for t in SUBTRACTIONS:
            figures = judge_weights(found, b, t)
            if figures[0] <= DRIFT_AIM and (best is None or figures[2] < best[1][2]):
                best = ((b, t), figures)
            if coolest is None or figures[0] < coolest[1][0]:
                coolest = ((b, t), figures)
    return best or coolest


def command_levers(designs):
    places = [(corner, "temp", vdd) for corner in PLACES for vdd in SUPPLIES] + \
             [(corner, "vdd", temp) for corner in PLACES for temp in TEMPS]
    bounds = limits()
    print(f"\nLevers on the compact schematic, each an edit of the candidate. As drawn: I_OUT's temperature slope "
          f"and B I_C's share of I_REF at tt, 27 C, 1.2 V, and the worst drift, line, largest over least IREF "
          f"and supply over the five corners and both crossings, -20 to 100 C, 1.08 to 1.32 V; then the weights "
          f"of B I_C and I_T (against the edit's, A I_OUT kept, I_T at least half) with the least spread whose "
          f"worst drift stays under {DRIFT_AIM:g} ppm/C, or else with the least worst drift, and the figures "
          f"they give; last the mismatch rows as drawn (tt, seeds 1 to 30, the worst condition's mean + 3 sigma)\n")
    print("| lever | I_OUT slope (ppm/C) | B I_C share | drift, line, spread, centre, supply as drawn "
          "| weights B, T | worst drift (ppm/C) | worst line (%/V) | largest over least | centre (uA) "
          "| worst supply (uA) | gate area (um2) | line / drift under mismatch |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for name, edits in LEVERS.items():
        texts = texts_of("compact", edits)
        results = parallel([lambda w=where: components(texts, *w) for where in places])
        found = dict(zip(places, results))
        warm = found[("tt", "temp", 1.2)]["ia"]
        slope = (warm[-1] - warm[0]) / warm[9] / 120 * 1e6
        supply = found[("tt", "vdd", 27)]
        share = supply["ibc"][12] / supply["iref"][12]
        drawn = judge_weights(found, 1.0, 1.0)
        best = search(found)
        gate, _ = budgets(texts)
        slopes, drifting = mismatch_rows(texts)
        line_figure = max(three_sigma([value for value, _ in cases]) for cases in slopes.values())
        drift_figure = max(three_sigma([value for value, _ in cases]) for cases in drifting.values())
        as_drawn = f"{drawn[0]:.0f}, {drawn[1]:.2f}, {drawn[2]:.3f}, {drawn[3]:.2f}, {drawn[4]:.1f}"
        (b, t), (worst_drift, worst_line, spread, middle, supply_worst) = best
        print(f"| {name} | {slope:.0f} | {share * 100:.0f} % | {as_drawn} | {b:.2f}, {t:.2f} | {worst_drift:.0f} "
              f"| {worst_line:.2f} | {spread:.3f} | {middle:.2f} | {supply_worst:.1f} | {gate:.0f} "
              f"| {line_figure:.2f} / {drift_figure:.0f} |")
    print("\nLoops at tt, 27 C: relative slope over the supply, the N that balances their slopes, I1 / I_OUT "
          "and I_OUT's slope\n")
    print("| lever | loop 1 (%/V) | loop 2 (%/V) | N balanced | I1 / I_OUT | I_OUT (%/V) |")
    print("|---|---|---|---|---|---|")
    for name, edits in LEVERS.items():
        first, second, balance, ratio, out = loop_slopes(texts_of("compact", edits))
        print(f"| {name} | {first:.1f} | {second:.1f} | {balance:.3f} | {ratio:.2f} | {out:+.1f} |")
    print(f"\nLimits: line {bounds['line_sensitivity'][1]:g} %/V, drift {bounds['drift'][1]:g} ppm/C, IREF "
          f"{bounds['output_current'][0]:g} to {bounds['output_current'][1]:g} uA (largest over least 1.667), "
          f"supply {bounds['supply_current'][1]:g} uA (plan {SUPPLY_BUDGET:g}), gate area plan {GATE_BUDGET:g} um2, "
          f"mismatch {bounds['line_sensitivity_mismatch'][1]:g} %/V and {bounds['drift_mismatch'][1]:g} ppm/C.")


# COMMANDS
def command_rows(designs):
    for design in designs:
        figures, bounds = rows(texts_of(design))
        print_rows(f"Binding rows of the {design} schematic at the five corners and both crossings", figures, bounds)


def command_mismatch(designs):
    bounds = limits()
    for design in designs:
        slopes, drifting = mismatch_rows(texts_of(design))
        print(f"\nMismatch rows of the {design} schematic at tt, 30 samples, seeds 1 to 30\n")
        print("| row | condition | mean + 3 sigma | limit | worst sample |")
        print("|---|---|---|---|---|")
        for temp, cases in slopes.items():
            figure = three_sigma([value for value, _ in cases])
            top = worst(cases)
            print(f"| line_sensitivity_mismatch | {temp} C | {figure:.2f} %/V | {bounds['line_sensitivity_mismatch'][1]:g} "
                  f"| seed {top[1]}, {top[0]:.2f} %/V |")
        for vdd, cases in drifting.items():
            figure = three_sigma([value for value, _ in cases])
            top = worst(cases)
            print(f"| drift_mismatch | {vdd} V | {figure:.0f} ppm/C | {bounds['drift_mismatch'][1]:g} "
                  f"| seed {top[1]}, {top[0]:.0f} ppm/C |")


def command_shares(designs, figure="current"):
    title, unit = (("sigma(IREF), tt, 27 C, 1.2 V", "%") if figure == "current" else
                   ("the sigma of IREF's line slope, tt, 100 C", "%/V"))
    for design in designs:
        texts = texts_of(design)
        sigmas, areas = shares(texts, figure)
        total = sigmas.pop("all")
        variance = sum(value ** 2 for value in sigmas.values())
        print(f"\nShare of {title} of the {design} schematic, seeds 1 to 30; "
              f"all devices {total:.2f} {unit}, root sum of squares {variance ** 0.5:.2f} {unit}\n")
        print(f"| device | gate or body area (um2) | sigma alone ({unit}) | share of the variance (%) |")
        print("|---|---|---|---|")
        for name, sigma in sorted(sigmas.items(), key=lambda item: -item[1]):
            print(f"| {name} | {areas[name]:.1f} | {sigma:.2f} | {sigma ** 2 / variance * 100:.1f} |")


def command_headroom(designs):
    places = [(corner, temp) for corner in PLACES for temp in (-20, 100)]
    for design in designs:
        texts = texts_of(design)
        results = parallel([lambda w=where: headroom(texts, *w) for where in places])
        rooms = dict(zip(places, results))
        lines = [(temp, seed) for temp in TEMPS for seed in SEEDS]
        sweeps = parallel([lambda t=temp, s=seed: supply_sweep(texts, "tt", t, s) for temp, seed in lines])
        slope, (temp, seed) = worst([(box(pin), where) for where, (pin, _) in zip(lines, sweeps)])
        rooms[("tt", temp, f"seed {seed}")] = headroom(texts, "tt", temp, seed)
        print(f"\nVds - Vdsat at 1.08 V of the {design} schematic, least over the five corners and both "
              f"crossings at -20 and 100 C\n")
        print("| device | least (mV) | where | under 50 mV at |")
        print("|---|---|---|---|")
        for cell, instance, _, _, _ in signal_devices(texts):
            cases = [(room[(cell, instance)], where) for where, room in rooms.items()]
            least = min(cases)
            under = [" ".join(map(str, where)) for value, where in cases if value < HEADROOM]
            print(f"| {cell}.{instance} | {least[0] * 1000:.0f} | {', '.join(map(str, least[1]))} "
                  f"| {', '.join(under) or 'none'} |")
        print(f"\nThe worst sample of the line row is seed {seed} at tt, {temp} C, {slope:.2f} %/V.")


def command_terms(designs):
    places = [(process, resistor) for process in ("tt", "ss", "ff", "sf", "fs") for resistor in ("typ", "wcs", "bcs")]
    for design in designs:
        texts = texts_of(design)
        results = parallel([lambda w=where: op_currents(texts, w, 27, 1.2) for where in places])
        found = dict(zip(places, results))
        print(f"\nTerms of I_REF of the {design} schematic at 27 C, 1.2 V (uA, share of I_REF)\n")
        print("| MOS, resistors | A I_OUT | I_T | B I_C | I_REF | IREF |")
        print("|---|---|---|---|---|---|")
        for (process, resistor), values in found.items():
            reference = values["iref"]
            print(f"| {process}, {resistor} | " + " | ".join(
                f"{values[name]:.3f} ({values[name] / reference * 100:.0f} %)" for name in ("ia", "it", "ibc"))
                + f" | {reference:.3f} | {values['pin']:.2f} |")
        base = found[("tt", "typ")]
        print("\nShift of each term against tt with typical resistors (%)\n")
        print("| term | ss | ff | wcs | bcs |")
        print("|---|---|---|---|---|")
        for name, label in (("ia", "A I_OUT"), ("it", "I_T"), ("ibc", "B I_C"), ("iref", "I_REF"), ("pin", "IREF")):
            shifts = [found[where][name] / base[name] * 100 - 100
                      for where in (("ss", "typ"), ("ff", "typ"), ("tt", "wcs"), ("tt", "bcs"))]
            print(f"| {label} | " + " | ".join(f"{value:+.1f}" for value in shifts) + " |")


def sized_ratio(texts, cell, detector, pulldown, diode, pull_diode):
    """The detector's copy fraction of its diode over the pull-down's of its own, by W / L"""
    sizes = {(where, instance): width / length for where, instance, _, width, length in devices(texts)}
    return (sizes[(cell, detector)] / sizes[(cell, diode)]) / (sizes[(cell, pulldown)] / sizes[(cell, pull_diode)])


def command_detectors(designs):
    places = [(corner, temp, vdd) for corner in PLACES for temp in (-20, 100) for vdd in (1.08, 1.32)]
    for design in designs:
        texts = texts_of(design)
        results = parallel([lambda w=where: detector_ratio(texts, *w) for where in places])
        print(f"\nStart-up detectors of the {design} schematic: detector over pull-down current at the "
              f"running state, least over the corners and crossings at -20 and 100 C, 1.08 and 1.32 V\n")
        print("| start-up | by W / L | least measured | where | both at least 4 |")
        print("|---|---|---|---|---|")
        for cell, detector, pulldown, diode, pull_diode in DETECTORS:
            cases = [(ratios[(cell, detector)], where) for where, ratios in zip(places, results)
                     if (cell, detector) in ratios]
            if len(cases) != len(places):
                sys.exit(f"no ratio of {cell}.{detector} at every place")
            least = min(cases)
            sized = sized_ratio(texts, cell, detector, pulldown, diode, pull_diode)
            held = least[0] >= DETECTOR_RATIO and sized >= DETECTOR_RATIO
            print(f"| {cell}.{detector} over {pulldown} | {sized:.1f} | {least[0]:.2f} | {', '.join(map(str, least[1]))} "
                  f"| {'yes' if held else '**no**'} |")


def command_budgets(designs):
    print("\nBudgets of the plan on the schematic\n")
    print("| design | gate area (um2) | budget | rppd units of 0.5 x 10 um | budget |")
    print("|---|---|---|---|---|")
    for design in designs:
        gate, units = budgets(texts_of(design))
        print(f"| {design} | {gate:.0f} | {GATE_BUDGET:g} | {units:.1f} | {RPPD_BUDGET} |")


COMMANDS = {"spec": command_rows, "mismatch": command_mismatch, "shares": command_shares,
            "headroom": command_headroom, "terms": command_terms, "detectors": command_detectors,
            "budgets": command_budgets, "levers": command_levers,
            "lineshares": lambda designs: command_shares(designs, "line")}

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=COMMANDS)
    parser.add_argument("designs", nargs="*", default=list(DESIGNS))
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    COMMANDS[arguments.study](arguments.designs)
