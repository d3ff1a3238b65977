#!/usr/bin/env python3
"""Loop 2 and subtraction study on the kit's models: loop 2 sizes, shares of the mismatch, area scaling."""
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

from loop1 import CORNERS, loop  # noqa: E402

LOOP1 = (4, 2, 8, 6, 8, 2)

# Loop 2: M1 W and L, K2, R2 units, PMOS W and L, unit W and L of R2
CANDIDATES = [
    (4, 2, 4, 6, 8, 2, 0.5, 10),
    (4, 2, 3, 6, 8, 2, 0.5, 10),
    (4, 2, 2, 6, 8, 2, 0.5, 10),
    (4, 2, 3, 3, 8, 4, 0.5, 10),
    (4, 1, 3, 3, 8, 4, 0.5, 10),
    (2, 1, 4, 3, 8, 4, 0.5, 10),
    (8, 2, 3, 3, 8, 4, 0.5, 10),
    (8, 1, 3, 1, 8, 2, 0.5, 10),
    (8, 1, 3, 2, 8, 2, 0.5, 9.65),
    (8, 1, 3, 2, 8, 2, 0.5, 13.3),
]

SEEDS = range(1, 31)
JOBS = int(os.environ.get("JOBS", "2"))


def loop_cell(name, sizes):
    m1_w, m1_l, k, units, p_w, p_l, r_w, r_l = sizes
    text = loop(m1_w, m1_l, k, units, p_w, p_l, hold=(1, 2)).replace(".subckt loop ", f".subckt {name} ")
    text = text.replace(".ends loop", f".ends {name}")
    return text.replace("rppd w=0.5u l=10u", f"rppd w={r_w}u l={r_l}u")


def ngspice(deck):
    with tempfile.TemporaryDirectory(prefix="loop2_study_") as folder:
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        Path(folder, "deck.spice").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    if result.returncode or not figures:
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


# LOOP 2 SIZES
# Both loops' copies are held at their own mirror drains, and I_OUT is formed
# from them with an exact N, so the table shows the loops alone
def candidate(sizes, corner):
    process, resistor = CORNERS[corner]
    lines = []
    for name, temp in (("cold", -20), ("room", 27), ("hot", 100)):
        lines += [f"option temp = {temp}", "dc vdd 1.08 1.32 0.24", "let one = -i(va)", "let two = -i(vb)",
                  f"let d1_{name} = one[1] - one[0]", f"let d2_{name} = two[1] - two[0]",
                  f"print d1_{name} d2_{name}", "op", f"let i1_{name} = -i(va)", f"let i2_{name} = -i(vb)",
                  f"print i1_{name} i2_{name}"]
    deck = "\n".join([
        "loop 2 study", f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{resistor}", ".temp 27",
        ".param vdd=1.2", ".options reltol=1e-5", loop_cell("one", (*LOOP1, 0.5, 10)), loop_cell("two", sizes),
        "Vdd vdd 0 {vdd}", "Xa vdd 0 ia nga one", "Ea ha 0 nga 0 1", "Va ha ia 0",
        "Xb vdd 0 ib ngb two", "Eb hb 0 ngb 0 1", "Vb hb ib 0",
        ".control", "set num_threads=1", *lines, ".endc", ".end", ""])
    return ngspice(deck)


def sizes():
    print("| M1 W/L | K2 | R2 | PMOS W/L | N | I_OUT (uA) | I1 / I_OUT | residual at tt, -20 / 27 / 100 C (%/V) "
          "| worst residual (%/V) | I_OUT drift at tt (ppm/C) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    jobs = [(size, corner) for size in CANDIDATES for corner in CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: candidate(*job), jobs)))
    for size in CANDIDATES:
        tt = results[(size, "tt")]
        n = tt["d1_room"] / tt["d2_room"]

        def residual(f, name):
            out = f[f"i1_{name}"] - n * f[f"i2_{name}"]
            return (f[f"d1_{name}"] - n * f[f"d2_{name}"]) / out / 0.24 * 100

        worst = max(((residual(results[(size, c)], t), c, t) for c in CORNERS for t in ("cold", "room", "hot")),
                    key=lambda entry: abs(entry[0]))
        out = {t: tt[f"i1_{t}"] - n * tt[f"i2_{t}"] for t in ("cold", "room", "hot")}
        drift = (out["hot"] - out["cold"]) / out["room"] / 120 * 1e6
        m1_w, m1_l, k, units, p_w, p_l, r_w, r_l = size
        temps = {"cold": "-20 C", "room": "27 C", "hot": "100 C"}
        print(f"| {m1_w}/{m1_l:g} | {k} | {units} x {r_w}/{r_l:g} | {p_w}/{p_l} | {n:.3f} | {out['room'] * 1e6:.2f} "
              f"| {tt['i1_room'] / out['room']:.2f} | {residual(tt, 'cold'):.2f} / {residual(tt, 'room'):.2f} / "
              f"{residual(tt, 'hot'):.2f} | {worst[0]:.2f} ({worst[1]}, {temps[worst[2]]}) | {drift:.0f} |")


# MISMATCH OF THE BUILT CELLS
# Each group's share comes from samples in which only that group draws its
# mismatch; every other instance takes mm_ok=0
GROUPS = {
    "loop 1, M1": {("loop1", "XM1")},
    "loop 1, M2": {("loop1", "XM2")},
    "loop 1, M3 and M4": {("loop1", "XM3"), ("loop1", "XM4")},
    "loop 1, M5 (the I1 copy)": {("loop1", "XM5")},
    "loop 1, R1": {("loop1", f"XR1{unit}") for unit in "ABCDEF"},
    "loop 2, M1": {("loop2", "XM1")},
    "loop 2, M2": {("loop2", "XM2")},
    "loop 2, M3 and M4": {("loop2", "XM3"), ("loop2", "XM4")},
    "loop 2, M5 (the I2 copy)": {("loop2", "XM5")},
    "loop 2, R2": {("loop2", "XR2A"), ("loop2", "XR2B")},
    "N mirror": {("subtractor", "XMA"), ("subtractor", "XMB")},
    "every device": {("loop1", "*"), ("loop2", "*"), ("subtractor", "*")},
}


def cells(drawing, scale=1.0):
    text = ""
    for cell in ("loop1", "loop2", "subtractor"):
        for line in (HERE / "built" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].startswith("X"):
                matched = words[0].startswith("XM") and not words[0].startswith(("XMS", "XMC "))
                if matched and scale != 1.0:
                    line = re.sub(r"\b([wl])=([\d.]+)u", lambda m: f"{m.group(1)}={float(m.group(2)) * scale:g}u", line)
                if (cell, words[0]) not in drawing and (cell, "*") not in drawing:
                    line += " mm_ok=0"
            text += line + "\n"
    return text


def sample(drawing, seed, scale=1.0):
    deck = "\n".join([
        "subtraction mismatch", ".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
        f".option seed={seed}", ".temp 27", ".param vdd=1.2", cells(drawing, scale), "Vdd vdd 0 {vdd}",
        "X1 vdd 0 i1 ng1 loop1", "Vi1 i1 out 0", "X2 vdd 0 i2 ng2 loop2", "Vi2 i2 i2n 0",
        "X3 i2n out 0 sout subtractor", "Vout sout 0 0",
        ".control", "set num_threads=1", "op", "let one = i(vi1)", "let two = i(vi2)", "let diff = i(vout)",
        "print one two diff", ".endc", ".end", ""])
    figures = ngspice(deck)
    return figures["one"], figures["two"], figures["diff"]


def spread(values):
    return statistics.stdev(values) / statistics.mean(values) * 100


def shares():
    print("| devices with mismatch | sigma of I1 (%) | sigma of I2 (%) | sigma of I_OUT (%) |")
    print("|---|---|---|---|")
    with ThreadPoolExecutor(JOBS) as pool:
        for name, drawing in GROUPS.items():
            one, two, diff = zip(*pool.map(lambda seed: sample(drawing, seed), SEEDS))
            print(f"| {name} | {spread(one):.2f} | {spread(two):.2f} | {spread(diff):.2f} |")


def scale():
    print("| W and L of every matched device | I_OUT (uA) | sigma of I1 (%) | sigma of I2 (%) | sigma of I_OUT (%) |")
    print("|---|---|---|---|---|")
    with ThreadPoolExecutor(JOBS) as pool:
        for factor in (1.0, 2.0):
            one, two, diff = zip(*pool.map(lambda seed: sample(GROUPS["every device"], seed, factor), SEEDS))
            print(f"| x {factor:g} | {statistics.mean(diff) * 1e6:.2f} | {spread(one):.2f} | {spread(two):.2f} "
                  f"| {spread(diff):.2f} |")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["sizes", "shares", "scale"])
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    {"sizes": sizes, "shares": shares, "scale": scale}[parser.parse_args().part]()
