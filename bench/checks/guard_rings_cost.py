# Time of the guard ring check on N x N arrays of ringed NMOS cells, and
# the ratio of the largest array's time to the smallest's

import os
import subprocess
import sys
import tempfile
import time

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..", "..")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import guard_ring_layouts as layouts  # noqa: E402

SIDES = (20, 40, 80)
PITCH = 5.0     # um, cell to cell
LIMIT = 20.0    # time of 6400 devices over the time of 400


def array(path, side):
    layout, top = layouts.new_layout()
    unit = layout.create_cell("UNIT")
    activ = layouts.mosfet(unit, 0, 0)
    layouts.ring(unit, layouts.grow(activ, 0.6), "p+", "VSS")
    step = int(round(PITCH / layout.dbu))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(), db.Vector(step, 0), db.Vector(0, step),
                                side, side))
    layouts.write(layout, path)


def main():
    times = {}
    with tempfile.TemporaryDirectory() as folder:
        for side in SIDES:
            path = os.path.join(folder, f"array_{side}.gds")
            array(path, side)
            start = time.perf_counter()
            result = subprocess.run([sys.executable, os.path.join(ROOT, "checks", "guard_rings.py"), path],
                                    capture_output=True, text=True)
            elapsed = time.perf_counter() - start
            expected = f"guard_rings: {side * side} devices, 0 outside a ring"
            if result.returncode != 0 or expected not in result.stdout:
                print(f"guard_rings_cost: the check failed on {side * side} devices:\n"
                      f"{result.stdout}{result.stderr}", file=sys.stderr)
                return 2
            times[side] = elapsed
            print(f"{side * side:6d} devices  {elapsed:8.2f} s")
    ratio = times[SIDES[-1]] / times[SIDES[0]]
    print(f"ratio {SIDES[-1] ** 2} / {SIDES[0] ** 2} devices: {ratio:.1f} (limit {LIMIT:.0f})")
    return 0 if ratio <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
