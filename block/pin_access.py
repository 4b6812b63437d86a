"""OpenROAD's pin access in the routed block, for feral/pinaccess.py --openroad.

    openroad -python -exit block/pin_access.py build/block/6_final.odb build/block/pin_access.txt

Writes a line CELL PIN WITHOUT PLACED for every signal pin of every cell placed in the block:
of PLACED instances, WITHOUT have no access point that the detailed router chose for the pin.
"""

import sys
from collections import Counter
from pathlib import Path

from openroad import Design, Tech

SUPPLY = ("POWER", "GROUND")


def main(odb, out):
    # Keep the Tech alive: a Design whose Tech was collected crashes in readDb
    tech = Tech()
    design = Design(tech)
    design.readDb(odb)
    placed = Counter()
    without = Counter()
    for instance in design.getBlock().getInsts():
        cell = instance.getMaster().getName()
        for term in instance.getITerms():
            if term.getSigType() in SUPPLY:
                continue
            pin = (cell, term.getMTerm().getName())
            placed[pin] += 1
            if not term.getPrefAccessPoints():
                without[pin] += 1
    if not placed:
        sys.exit(f"{odb}: no placed signal pin")
    lines = ["# Written by block/pin_access.py from " + Path(odb).name + ": CELL PIN WITHOUT PLACED"]
    lines += [f"{cell} {pin} {without[(cell, pin)]} {count}" for (cell, pin), count in sorted(placed.items())]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: openroad -python -exit block/pin_access.py ODB OUT")
    main(sys.argv[1], sys.argv[2])
