# Deliberate test bug: deletes the guard ring from a copy of a built test
# cell, so that the guard ring check must report the unguarded devices.
# Run only by the guard_ring_deleted fault, in a copy of the build.
import sys

import klayout.db as db

# A ring cell may be named, for a ring deep in a block; by default every
# ring placed in the top cell goes
path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/nmirror_1_4_w1.gds"
named = sys.argv[2] if len(sys.argv) > 2 else None
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
if named:
    rings = [cell.cell_index() for cell in layout.each_cell() if cell.name == named]
else:
    rings = sorted({instance.cell_index for instance in top.each_inst() if instance.cell.name.endswith("_ring")})
if not rings:
    sys.exit(f"no guard ring instance in {path}")
for index in rings:
    layout.delete_cell(index)
layout.write(path)
print(f"deleted {len(rings)} guard ring from {path}")
