#!/usr/bin/env python3
"""Loop 1 sizing study on the kit's models: sizes, start-up states, hold capacitor."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = {  # process, resistors, supply, temperature as in the locked corners
    "tt": ("tt", "typ"), "ss": ("ss", "wcs"), "ff": ("ff", "bcs"), "sf": ("sf", "typ"), "fs": ("fs", "typ"),
}
CROSSINGS = {"ss_bcs": ("ss", "bcs"), "ff_wcs": ("ff", "wcs")}  # outside the locked corners

# M1 W and L, K1, R1 units of 0.5 x 10 um, PMOS W and L
SIZES = [
    (4, 2, 8, 4, 8, 2),
    (4, 2, 8, 7, 8, 2),
    (4, 2, 8, 7, 8, 4),
    (4, 4, 8, 7, 8, 4),
    (4, 2, 4, 4, 8, 4),
    (2, 2, 8, 7, 8, 4),
    (4, 2, 8, 6, 8, 2),
]

# injector L, pull-down L (detector copy 1/10 and injector W 0.3 um fixed)
STARTUPS = [(4, 12), (10, 12), (10, 24), (20, 12)]

# hold capacitor on DET, W and L of an NMOS with its channel on VSS; the
# last entry takes the injector out as well, to see the loop start alone
HOLDS = [None, (1, 2), (1, 4), (2, 4), (4, 4), "no injector"]


def loop(m1_w, m1_l, k, units, p_w, p_l, injector_l=10, pulldown_l=12, hold=None):
    resistors = []
    node = "S2"
    for unit in range(units):
        following = "VSS" if unit == units - 1 else f"R{unit}"
        resistors.append(f"XR{unit} {node} {following} VSS rppd w=0.5u l=10u")
        node = following
    return "\n".join([
        ".subckt loop VDD VSS I1 NG",
        f"XM4 PG PG VDD VDD sg13_lv_pmos w={p_w}u l={p_l}u ng=4",
        f"XM3 NG PG VDD VDD sg13_lv_pmos w={p_w}u l={p_l}u ng=4",
        f"XM5 I1 PG VDD VDD sg13_lv_pmos w={p_w}u l={p_l}u ng=4",
        f"XM1 NG NG VSS VSS sg13_lv_nmos w={m1_w}u l={m1_l}u ng=1",
        f"XM2 PG NG S2 VSS sg13_lv_nmos w={m1_w * k}u l={m1_l}u ng={k}",
        *resistors,
        "XMS1 DET PG VDD VDD sg13_lv_pmos w=1u l=10u ng=1",
        f"XMS2 DET NG VSS VSS sg13_lv_nmos w=0.3u l={pulldown_l}u ng=1",
        f"XMS3 NG DET VDD VDD sg13_lv_pmos w=0.3u l={injector_l}u ng=1" if injector_l else "",
        f"XMC VSS DET VSS VSS sg13_lv_nmos w={hold[0]}u l={hold[1]}u ng=1" if hold else "",
        ".ends loop",
    ])


def run(cell, corner, temp, control, extra="", supply="Vdd vdd 0 {vdd}"):
    process, resistor = CORNERS[corner]
    deck = "\n".join([
        "loop 1 study",
        f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{resistor}",
        f".temp {temp}", ".param vdd=1.2", cell,
        supply, "Xdut vdd 0 i1 ng loop", "Ehold hold 0 ng 0 1", "Vi1 hold i1 0", extra,
        ".control", "set num_threads=1", control, ".endc", ".end", ""])
    with tempfile.TemporaryDirectory(prefix="loop1_study_") as folder:
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        Path(folder, "deck.spice").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode or not figures:
        sys.exit(f"ngspice failed at {corner}, {temp} C:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


def sweeps():
    lines = []
    for name, temp in (("cold", -20), ("room", 27), ("hot", 100)):
        lines += [f"option temp = {temp}", "dc vdd 1.08 1.32 0.01", "let i = -i(vi1)",
                  f"let line_{name} = (vecmax(i) - vecmin(i)) / i[12] / 0.24 * 100",
                  f"let low_{name} = vecmin(i)", f"let high_{name} = vecmax(i)", f"let nominal_{name} = i[12]",
                  f"print line_{name} low_{name} high_{name} nominal_{name}"]
    for name, vdd in (("low", 1.08), ("high", 1.32)):
        lines += [f"alter vdd dc = {vdd}", "dc temp -20 100 5", "let i = -i(vi1)",
                  f"let drift_{name} = (vecmax(i) - vecmin(i)) / mean(i) / 120 * 1e6", f"print drift_{name}"]
    return "\n".join(lines)


def sizes():
    print("| M1 W/L | K1 | R1 units | PMOS W/L | corner | I1 at 27 C, 1.2 V (uA) | I1 range (uA) "
          "| line -20/27/100 C (%/V) | drift worst (ppm/C) |")
    print("|---|---|---|---|---|---|---|---|---|")
    jobs = [(size, corner) for size in SIZES for corner in CORNERS]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
        results = pool.map(lambda job: run(loop(*job[0]), job[1], 27, sweeps()), jobs)
        for (size, corner), figures in zip(jobs, results):
            m1_w, m1_l, k, units, p_w, p_l = size
            low = min(figures[f"low_{name}"] for name in ("cold", "room", "hot")) * 1e6
            high = max(figures[f"high_{name}"] for name in ("cold", "room", "hot")) * 1e6
            drift = max(figures["drift_low"], figures["drift_high"])
            print(f"| {m1_w}/{m1_l} | {k} | {units} | {p_w}/{p_l} | {corner} | {figures['nominal_room'] * 1e6:.2f} "
                  f"| {low:.2f} to {high:.2f} | {figures['line_cold']:.1f} / {figures['line_room']:.1f} / "
                  f"{figures['line_hot']:.1f} | {drift:.0f} |")


def startup():
    print("| injector L | pull-down L | operating points | held with the injector on |")
    print("|---|---|---|---|")
    conditions = [(corner, temp, vdd) for corner in CORNERS for temp in (-20, 27, 100) for vdd in (1.08, 1.2, 1.32)]
    jobs = [(condition, guess) for condition in conditions for guess in ("", ".nodeset v(xdut.det)=0")]

    def detector(cell, job):
        (corner, temp, vdd), guess = job
        control = f"alter vdd dc = {vdd}\nop\nlet det = v(xdut.det)\nprint det"
        return run(cell, corner, temp, control, guess)["det"]

    for injector_l, pulldown_l in STARTUPS:
        cell = loop(4, 2, 8, 6, 8, 2, injector_l, pulldown_l)
        with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
            results = list(pool.map(lambda job: detector(cell, job), jobs))
        held = sorted({job[0] for job, det in zip(jobs, results) if det < 0.5})
        names = ", ".join(f"{c} {t} C {v} V" for c, t, v in held) or "none"
        print(f"| {injector_l} | {pulldown_l} | {len(jobs)} | {names} |")


def hold():
    # Settling after a 1 us ramp, as the start-up bench measures it
    control = "\n".join([
        "op", "let iop = -i(vi1)", "set level = $&iop", "tran 5n 20u 0 20n", "let error = abs(-i(vi1) / $level - 1)",
        "meas tran settled when error = 0.01 cross=last", "let startup_us = (settled - 1u) * 1e6 * (settled gt 1u)",
        "print startup_us"])
    conditions = [(corner, temp, vdd) for corner in CORNERS for temp in (-20, 100) for vdd in (1.08, 1.32)]
    print("| hold capacitor W/L | worst start-up after a 1 us ramp (us) | at |")
    print("|---|---|---|")
    for size in HOLDS:
        if size == "no injector":
            cell = loop(4, 2, 8, 6, 8, 2, injector_l=None)
        else:
            cell = loop(4, 2, 8, 6, 8, 2, hold=size)

        def settle(condition):
            corner, temp, vdd = condition
            return run(cell, corner, temp, control, supply=f"Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})")["startup_us"]

        with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
            results = list(pool.map(settle, conditions))
        worst, where = max(zip(results, conditions))
        name = {None: "none", "no injector": "none, and no injector"}.get(size) or f"{size[0]}/{size[1]}"
        print(f"| {name} | {worst:.2f} | {where[0]} {where[1]} C {where[2]} V |")


def headroom():
    # Drain-source and saturation voltages of M2 and M3 at both ends of the stack
    quantities = "vds vdss vgs".split()
    lines = ["op", "let ng = v(ng)", "let pg = v(xdut.pg)", "print ng pg"]
    for device, model in (("xm2", "nsg13_lv_nmos"), ("xm3", "nsg13_lv_pmos"), ("xm4", "nsg13_lv_pmos")):
        for quantity in quantities:
            lines += [f"let {device}_{quantity} = @n.xdut.{device}.{model}[{quantity}]", f"print {device}_{quantity}"]
    print("| corner | T (C) | VDD (V) | NG (V) | PG (V) | M2 Vds / Vdsat (V) | M3 Vds / Vdsat (V) | M4 Vgs (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, temp, vdd in (("ss", -20, 1.08), ("ff", 100, 1.32), ("tt", 27, 1.2)):
        f = run(loop(4, 2, 8, 6, 8, 2, hold=(1, 2)), corner, temp, "\n".join(lines), supply=f"Vdd vdd 0 {vdd}")
        print(f"| {corner} | {temp} | {vdd} | {f['ng']:.3f} | {f['pg']:.3f} | {abs(f['xm2_vds']):.3f} / "
              f"{abs(f['xm2_vdss']):.3f} | {abs(f['xm3_vds']):.3f} / {abs(f['xm3_vdss']):.3f} | {abs(f['xm4_vgs']):.3f} |")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["sizes", "startup", "hold", "headroom"])
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    {"sizes": sizes, "startup": startup, "hold": hold, "headroom": headroom}[parser.parse_args().part]()
