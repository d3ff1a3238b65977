#!/usr/bin/env python3
"""Line sensitivity study on the block's schematic: where the slope of IREF comes from, and the attempts at 2 %/V."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
sys.path.insert(0, str(HERE))

from loop1 import CORNERS  # noqa: E402
from stage import drift, ngspice  # noqa: E402

JOBS = int(os.environ.get("JOBS", "2"))
TEMPS = (-20, 27, 100)
SUPPLIES = (1.08, 1.2, 1.32)
CELLS = ("loop1", "loop2", "subtractor", "temperature_stage", "output_mirror")
STAGE = "temperature_stage"
MIRROR = "output_mirror"
INSTANCES = {STAGE: "xstage", MIRROR: "xoutput"}
LIMITS = {"line": 2.0, "low": 7.5, "high": 12.5, "supply": 60.0, "drift": 300.0}

# Sense sources: cell, instance, name, and whether the current leaves the
# device's drain into its net (PMOS) or enters it (NMOS)
SENSES = [
    (STAGE, "XMN1", "ncopy", "in"),
    (STAGE, "XMPAC", "ia", "out"),
    (STAGE, "XMIC", "it", "in"),
    (STAGE, "XMB", "ic", "in"),
    (STAGE, "XP3C", "ibc", "out"),
]

# ATTEMPTS
# VC1 follows VDD only while MB1 stays saturated, which the built 0.5 / 8 diode
# loses at fs and 100 C, where VC1 sits at 65 mV with 1.08 V. A 0.5 / 6 diode on
# half the current keeps it, and with cascoded diodes MP0 and P1 see the drain
# voltage of their copies whatever VC1 does.
MATCHED = [
    (STAGE, "XMB1 VC1 OUT VSS VSS sg13_lv_nmos w=2.6u l=2u ng=2", "XMB1 VC1 OUT VSS VSS sg13_lv_nmos w=1.3u l=2u ng=1"),
    (STAGE, "XMPC VC1 VC1 VDD VDD sg13_lv_pmos w=0.5u l=8u", "XMPC VC1 VC1 VDD VDD sg13_lv_pmos w=0.5u l=6u"),
    (STAGE, "XMP0 PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2",
     "XMP0 P0 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2\nXMP0C PB VC1 P0 VDD sg13_lv_pmos w=4u l=4u ng=2"),
    (STAGE, "XP1 Z Z VDD VDD sg13_lv_pmos w=32u l=4u ng=8",
     "XP1 P1 Z VDD VDD sg13_lv_pmos w=32u l=4u ng=8\nXP1C Z VC1 P1 VDD sg13_lv_pmos w=32u l=4u ng=8"),
]
LONGER_COPY = [
    (STAGE, "XMN1C PB VN2 N1 VSS sg13_lv_nmos w=2.6u l=4u", "XMN1C PB VN2 N1 VSS sg13_lv_nmos w=5.2u l=8u"),
]
LONGER_MIRROR = [
    (MIRROR, "XMCA REF VCNL XA VSS sg13_lv_nmos w=10.4u l=4u", "XMCA REF VCNL XA VSS sg13_lv_nmos w=20.8u l=8u"),
    (MIRROR, "XMCB IREF VCNL XB VSS sg13_lv_nmos w=41.6u l=4u", "XMCB IREF VCNL XB VSS sg13_lv_nmos w=83.2u l=8u"),
]
# MRO holds XB at its own Vgs, which equals MA's at MA's current density, so MA
# becomes a plain diode and MCA goes. MPO is a long copy of the PB current, about
# 1/30 of A I_OUT, so that its own line slope moves XB by well under a millivolt.
REGULATED = [
    (STAGE, ".subckt temperature_stage VDD VSS OUT REF VCNL", ".subckt temperature_stage VDD VSS OUT REF VCNL GO"),
    (STAGE, "XMPL PL PB VDD VDD", "XMPO GO PB VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1\nXMPL PL PB VDD VDD"),
    (MIRROR, ".subckt output_mirror REF IREF VCNL VSS", ".subckt output_mirror REF IREF VCNL VSS GO"),
    (MIRROR, "XMA XA REF VSS VSS", "XMA REF REF VSS VSS"),
    (MIRROR, "XMCA REF VCNL XA VSS sg13_lv_nmos w=10.4u l=4u ng=2\n", ""),
    (MIRROR, "XMCB IREF VCNL XB VSS", "XMRO GO XB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1\nXMCB IREF GO XB VSS"),
    ("iref", "Xstage VDD VSS OUT REF VCNL temperature_stage", "Xstage VDD VSS OUT REF VCNL GO temperature_stage"),
    ("iref", "Xoutput REF IREF VCNL VSS output_mirror", "Xoutput REF IREF VCNL VSS GO output_mirror"),
]
# The built mirror's ratio rises by 3 to 5 % from 27 to 100 C, as MCA leaves
# saturation, and the stage's trim leans on it. The regulated mirror keeps its
# ratio, so the hot end of I_REF needs half the I_T.
RETRIM = [
    (STAGE, "XMI XI ITD VSS VSS sg13_lv_nmos w=2u l=2u ng=4", "XMI XI ITD VSS VSS sg13_lv_nmos w=1u l=2u ng=4"),
    (STAGE, "XMIC REF VCNL XI VSS sg13_lv_nmos w=2u l=4u ng=4", "XMIC REF VCNL XI VSS sg13_lv_nmos w=1u l=4u ng=4"),
]
ATTEMPTS = {
    "built": [],
    "1, matched PMOS cascodes": MATCHED,
    "2, 1 and longer NMOS cascodes": MATCHED + LONGER_COPY + LONGER_MIRROR,
    "3, 1 and a regulated output cascode": MATCHED + LONGER_COPY + REGULATED,
    "4, 3 with I_T trimmed": MATCHED + LONGER_COPY + REGULATED + RETRIM,
}

# Stacked devices whose headroom is printed, where the design has them
STACKED = [
    (STAGE, "XMB1", "n"), (STAGE, "XMP0", "p"), (STAGE, "XMP0C", "p"), (STAGE, "XMPA", "p"), (STAGE, "XMPAC", "p"),
    (STAGE, "XMPN", "p"), (STAGE, "XMPNC", "p"), (STAGE, "XMPL", "p"), (STAGE, "XMPLC", "p"),
    (STAGE, "XM16", "p"), (STAGE, "XM16C", "p"), (STAGE, "XP1", "p"), (STAGE, "XP1C", "p"),
    (STAGE, "XP3", "p"), (STAGE, "XP3C", "p"), (STAGE, "XMN1", "n"), (STAGE, "XMN1C", "n"), (STAGE, "XMPO", "p"),
    (MIRROR, "XMA", "n"), (MIRROR, "XMCA", "n"), (MIRROR, "XMB", "n"), (MIRROR, "XMCB", "n"), (MIRROR, "XMRO", "n"),
]
BREAKDOWN_AT = (("fs", 100), ("tt", 27))
HEADROOM_AT = (("ss", -20), ("fs", 100))


# NETLISTS
def edit(text, old, new):
    if text.count(old) != 1:
        sys.exit(f"edit needs exactly one match of {old!r}")
    return text.replace(old, new)


def sense(text, instance, name, direction):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        sys.exit(f"no single instance {instance} to sense")
    words = lines[found[0]].split()
    net, words[1] = words[1], f"S{name.upper()}"
    ends = (words[1], net) if direction == "out" else (net, words[1])
    lines[found[0]:found[0] + 1] = [f"VS{name.upper()} {ends[0]} {ends[1]} 0", " ".join(words)]
    return "\n".join(lines)


BUILT = HERE / "built"


def cells(edits, folder=BUILT):
    texts = {name: (folder / f"{name}.spice").read_text() for name in CELLS}
    texts["iref"] = "\n".join(line for line in (folder / "iref.spice").read_text().splitlines()
                              if not line.startswith(".include"))
    for cell, old, new in edits:
        texts[cell] = edit(texts[cell], old, new)
    return texts


def assemble(texts):
    """The cells with the sense sources; I_OUT is read at the subtractor's SOUT and I_REF where it
    enters the output mirror"""
    texts = dict(texts)
    for cell, instance, name, direction in SENSES:
        texts[cell] = sense(texts[cell], instance, name, direction)
    texts["iref"] = edit(texts["iref"], "Xsubtractor I2 OUT VSS VSS", "VSOUT SOUT VSS 0\nXsubtractor I2 OUT VSS SOUT")
    texts["iref"] = edit(texts["iref"], "Xoutput REF IREF", "VSREF REF REFM 0\nXoutput REFM IREF")
    return "\n".join(texts.values())


def netlist(edits, folder=BUILT):
    return assemble(cells(edits, folder))


def bench(edits, load=True, folder=BUILT, texts=None):
    block = netlist(edits, folder) if texts is None else assemble(texts)
    lines = [block, "Vdd vdd 0 {vdd}", "Xdut vdd 0 iref_pin iref"]
    if load:
        # The diode load hangs from a copy of VDD, so Vdd carries the block's own current only
        lines += ["Eload supply 0 vdd 0 1", "Vpin load iref_pin 0", "Xload load load supply supply sg13_lv_pmos w=8u l=1u"]
    else:
        lines += ["Vpin iref_pin 0 0.4"]
    return "\n".join(lines)


def gate(edits):
    """Device count and gate area (um2) of the temperature stage and the output mirror"""
    count, area = 0, 0.0
    for cell in (STAGE, MIRROR):
        for line in cells(edits)[cell].splitlines():
            if re.match(r"X\S+ .* sg13_lv_[np]mos ", line):
                width = float(re.search(r" w=([\d.]+)u", line).group(1))
                length = float(re.search(r" l=([\d.]+)u", line).group(1))
                count, area = count + 1, area + width * length
    return count, area


# RUNS
CURRENTS = {"iout": "v.xdut.vsout", "iref": "v.xdut.vsref", "pin": "vpin",
            **{name: f"v.xdut.xstage.vs{name}" for _, _, name, _ in SENSES}}


def supply_sweep(edits, corner, temp, folder=BUILT, seed=None):
    control = "\n".join([f"option temp = {temp}", "dc vdd 1.08 1.32 0.01",
                         *(f"let {name} = i({source})" for name, source in CURRENTS.items()),
                         "let idd = -i(vdd)", f"print {' '.join(CURRENTS)} idd"])
    columns, _ = ngspice(corner, 1.2, bench(edits, folder=folder), control, seed)
    if any(len(columns.get(name, [])) != 25 for name in [*CURRENTS, "idd"]):
        sys.exit(f"short supply sweep at {corner}, {temp} C")
    return columns


def temperature_sweep(edits, corner, vdd, folder=BUILT, seed=None):
    columns, _ = ngspice(corner, vdd, bench(edits, folder=folder), "dc temp -20 100 5\nlet pin = i(vpin)\nprint pin", seed)
    if len(columns.get("pin", [])) != 25:
        sys.exit(f"short temperature sweep at {corner}, {vdd} V")
    return columns["pin"]


def compliance(edits, corner, temp, folder=BUILT):
    """Pin current with the pin forced to 0.4 V and to VDD, at each supply"""
    control = [f"option temp = {temp}"]
    for index, vdd in enumerate(SUPPLIES):
        control += [f"alter vdd dc = {vdd}", "alter vpin dc = 0.4", "op", f"let low{index} = -i(vpin) * 1e6",
                    f"print low{index}", f"alter vpin dc = {vdd}", "op", f"let high{index} = -i(vpin) * 1e6",
                    f"print high{index}"]
    _, scalars = ngspice(corner, 1.2, bench(edits, load=False, folder=folder), "\n".join(control))
    names = [f"{end}{index}" for end in ("low", "high") for index in range(len(SUPPLIES))]
    if any(name not in scalars for name in names):
        sys.exit(f"no pin current at {corner}, {temp} C")
    return [scalars[name] for name in names]


def headroom(edits, corner, temp):
    """Drain-source less saturation voltage of the stacked devices at 1.08 V"""
    texts = cells(edits)
    devices = [(cell, instance, kind) for cell, instance, kind in STACKED
               if re.search(rf"^{instance} ", texts[cell], re.M)]
    control = [f"option temp = {temp}", "op"]
    for index, (cell, instance, kind) in enumerate(devices):
        model = f"n.xdut.{INSTANCES[cell]}.{instance.lower()}.nsg13_lv_{kind}mos"
        control += [f"let room{index} = abs(@{model}[vds]) - abs(@{model}[vdss])", f"print room{index}"]
    _, scalars = ngspice(corner, 1.08, bench(edits), "\n".join(control))
    if any(f"room{index}" not in scalars for index in range(len(devices))):
        sys.exit("headroom not printed for every device")
    return {(cell, instance): scalars[f"room{index}"] for index, (cell, instance, _) in enumerate(devices)}


# FIGURES
def box(values):
    return (max(values) - min(values)) / values[12] / 0.24 * 100


def slope(values):
    return (values[-1] - values[0]) / values[12] / 0.24 * 100


def breakdown(columns):
    """Signed end-to-end slopes of each path, its own and its share of the slope of I_REF. A copy's
    share is what it adds to the share of its input, scaled to the copy's level."""
    reference = columns["iref"][12]
    share = lambda values, level: (values[-1] - values[0]) / values[12] * level / reference / 0.24 * 100
    a, c, bc, out, ncopy = (columns[name] for name in ("ia", "ic", "ibc", "iout", "ncopy"))
    level_a, level_c = a[12], bc[12]
    mirror = slope(columns["pin"]) - slope(columns["iref"])
    return [
        ("I_OUT", slope(out), share(out, level_a)),
        ("NMOS copy (MN1, MN1C)", slope(ncopy) - slope(out), share(ncopy, level_a) - share(out, level_a)),
        ("PMOS fold (MPA, MPAC)", slope(a) - slope(ncopy), share(a, level_a) - share(ncopy, level_a)),
        ("A I_OUT", slope(a), share(a, level_a)),
        ("I_T (MI, MIC)", slope(columns["it"]), -share(columns["it"], columns["it"][12])),
        ("I_C", slope(c), share(c, level_c)),
        ("P3 copy (P3, P3C)", slope(bc) - slope(c), share(bc, level_c) - share(c, level_c)),
        ("B I_C", slope(bc), share(bc, level_c)),
        ("I_REF", slope(columns["iref"]), slope(columns["iref"])),
        ("output mirror", mirror, mirror),
        ("IREF, signed", slope(columns["pin"]), slope(columns["pin"])),
        ("IREF, box", box(columns["pin"]), box(columns["pin"])),
    ]


def summary(lines, drifts, pins, supply_base):
    worst_line = max((box(columns["pin"]), where) for where, columns in lines.items())
    ranges = []
    for index, vdd in enumerate(SUPPLIES):
        values = [columns["pin"][index * 12] * 1e6 for columns in lines.values()]
        ranges.append(f"{min(values):.2f} to {max(values):.2f}")
    supplies = [(columns["idd"][index * 12] * 1e6, (*where, vdd))
                for where, columns in lines.items() for index, vdd in enumerate(SUPPLIES)]
    worst_supply = max(supplies)
    worst_drift = max((drift(values), where) for where, values in drifts.items())
    low = [value for values in pins.values() for value in values[:len(SUPPLIES)]]
    high = [value for values in pins.values() for value in values[len(SUPPLIES):]]
    met = (worst_line[0] <= LIMITS["line"] and worst_supply[0] <= LIMITS["supply"]
           and worst_drift[0] <= LIMITS["drift"]
           and all(LIMITS["low"] <= columns["pin"][index * 12] * 1e6 <= LIMITS["high"]
                   for columns in lines.values() for index in range(len(SUPPLIES))))
    return (f"{worst_line[0]:.2f} ({worst_line[1][0]}, {worst_line[1][1]} C) | {' / '.join(ranges)} "
            f"| {worst_supply[0]:.2f} ({worst_supply[1][0]}, {worst_supply[1][1]} C, {worst_supply[1][2]} V) "
            f"| {worst_supply[0] - supply_base:+.2f} | {worst_drift[0]:.0f} ({worst_drift[1][0]}, {worst_drift[1][1]} V) "
            f"| {min(low):.2f} to {max(low):.2f} / {min(high):.2f} to {max(high):.2f} | {'yes' if met else 'no'}")


def study():
    conditions = [(corner, temp) for corner in CORNERS for temp in TEMPS]
    supplies = [(corner, vdd) for corner in CORNERS for vdd in SUPPLIES]
    jobs = []
    for name, edits in ATTEMPTS.items():
        jobs += [(name, "line", where, lambda e=edits, w=where: supply_sweep(e, *w)) for where in conditions]
        jobs += [(name, "drift", where, lambda e=edits, w=where: temperature_sweep(e, *w)) for where in supplies]
        jobs += [(name, "pin", where, lambda e=edits, w=where: compliance(e, *w)) for where in conditions]
        jobs += [(name, "headroom", where, lambda e=edits, w=where: headroom(e, *w)) for where in HEADROOM_AT]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda job: job[3](), jobs))
    found = {}
    for (name, kind, where, _), result in zip(jobs, results):
        found.setdefault(name, {}).setdefault(kind, {})[where] = result

    # BREAKDOWN
    for name in ATTEMPTS:
        lines = found[name]["line"]
        worst = max(lines, key=lambda where: box(lines[where]["pin"]))
        places = list(dict.fromkeys([*BREAKDOWN_AT, worst]))
        print(f"\nSlopes over 1.08 to 1.32 V, {name} (%/V, own / share of I_REF)\n")
        print("| path | " + " | ".join(f"{corner}, {temp} C" for corner, temp in places) + " |")
        print("|---|" + "---|" * len(places))
        rows = [breakdown(lines[where]) for where in places]
        for index, (path, _, _) in enumerate(rows[0]):
            print(f"| {path} | " + " | ".join(f"{row[index][1]:+.2f} / {row[index][2]:+.2f}" for row in rows) + " |")

    # ATTEMPTS
    supply_base = max(columns["idd"][index * 12] * 1e6 for columns in found["built"]["line"].values()
                      for index in range(len(SUPPLIES)))
    count_base, area_base = gate([])
    print("\nFive corners, -20, 27 and 100 C, schematic with the PMOS diode load\n")
    print("| design | worst line (%/V) | IREF at 1.08 / 1.2 / 1.32 V (uA) | worst supply current (uA) "
          "| supply against built (uA) | worst drift (ppm/C) | pin at 0.4 V / at VDD (uA) | all four rows met "
          "| devices, stage and mirror | gate area, stage and mirror (um2) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for name, edits in ATTEMPTS.items():
        count, area = gate(edits)
        print(f"| {name} | {summary(found[name]['line'], found[name]['drift'], found[name]['pin'], supply_base)} "
              f"| {count} ({count - count_base:+d}) | {area:.0f} ({area - area_base:+.0f}) |")

    # HEADROOM
    places = " / ".join(f"{corner}, {temp} C" for corner, temp in HEADROOM_AT)
    print(f"\nVds less Vdsat at 1.08 V, {places} (V)\n")
    print("| device | " + " | ".join(ATTEMPTS) + " |")
    print("|---|" + "---|" * len(ATTEMPTS))
    for cell, instance, _ in STACKED:
        rooms = [[found[name]["headroom"][where].get((cell, instance)) for where in HEADROOM_AT] for name in ATTEMPTS]
        print(f"| {instance[1:]} ({cell}) | " + " | ".join(
            "" if None in room else " / ".join(f"{value:.3f}" for value in room) for room in rooms) + " |")


if __name__ == "__main__":
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    study()
