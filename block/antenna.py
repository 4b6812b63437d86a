"""OpenROAD's antenna check of a routed database, with the gate area of each signal net."""

import sys
from pathlib import Path

from openroad import Design, Tech

SUPPLY = ("POWER", "GROUND")


def gate_area(mterm):
    """An input pin's gate area as the checker takes it: the largest of its areas by layer."""
    if not mterm.hasDefaultAntennaModel():
        return 0.0
    return max((area for area, _ in mterm.getDefaultAntennaModel().getGateArea()), default=0.0)


def main(odb, out):
    out = Path(out)
    out.unlink(missing_ok=True)
    # Keep the Tech alive: a Design whose Tech was collected crashes in readDb
    tech = Tech()
    design = Design(tech)
    design.readDb(odb)
    nets = [net for net in design.getBlock().getNets() if net.getSigType() not in SUPPLY]
    if not nets:
        sys.exit(f"{odb}: no signal net")

    # check_antennas writes every net's detail to its own file only with -verbose
    detail = out.with_name(out.name + ".checker")
    detail.unlink(missing_ok=True)
    count = int(design.evalTclString(f"check_antennas -verbose -report_file {{{detail}}}"))
    text = detail.read_text()
    detail.unlink()

    lines = [f"# Written by block/antenna.py from {Path(odb).name}: gate area of each signal net's inputs (um^2), "
             "then check_antennas -verbose"]
    # Count input pins only, as the checker does: an output's own drain protects the gates behind it
    for net in nets:
        area = sum(gate_area(term.getMTerm()) for term in net.getITerms() if term.getIoType() == "INPUT")
        lines.append(f"Gate area: {net.getName()} {area:.6f}")
    out.write_text("\n".join(lines) + "\n" + text + f"check_antennas: {count} net violations\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: openroad -python -exit block/antenna.py ODB OUT")
    main(sys.argv[1], sys.argv[2])
