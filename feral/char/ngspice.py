"""One ngspice deck in its own folder, on one thread, and the figures it printed."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^feral (\S+) =\s*(.*)$")
FAILURE = re.compile(r"^(error|fatal)|timestep too small|aborted|singular matrix|"
                     r"no such vector|not converg|convergence problem|gmin stepping failed",
                     re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def spiceinit(kit):
    """The kit's OSDI models and one thread, for a run folder."""
    osdi = Path(kit) / "libs.tech" / "ngspice" / "osdi"
    lines = ["* Written by feral.char for one ngspice run.", "set num_threads=1", "set ng_nomodcheck",
             "set numdgt=10"]
    lines += [f"osdi '{osdi / name}'" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi",
                                                    "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def parse(log, expected=(), source="ngspice"):
    """The figures of a run's output; raise on a failure line or a missing figure."""
    figures = {}
    for number, line in enumerate(log.splitlines(), 1):
        line = line.strip()
        if FAILURE.search(line):
            raise SimulationError(f"{source}:{number}: {line}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{source}:{number}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}:{number}: {name} is {text}")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise SimulationError(f"{source}: printed no measure {missing[0]}{more}")
    return figures


def run(deck, folder, kit, expected=(), usage=None):
    """Write deck into folder, run ngspice there, and return the figures it printed.

    A deck prints each figure as a line 'feral NAME = VALUE'. The run fails when ngspice exits
    non-zero, prints an error, stops on a too small timestep, or leaves out an expected figure.
    The core-seconds of the run (user plus system) are appended to usage, a list, when given.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=environment)
        # Reap the child here, so that its own resource usage is read
        _, status, resources = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage.append(resources.ru_utime + resources.ru_stime)
    text = (folder / "ngspice.log").read_text(errors="replace")
    source = str(folder / "ngspice.log")
    if process.returncode != 0:
        tail = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        raise SimulationError(f"{source}: ngspice exited with {process.returncode}: {tail[0]}")
    return parse(text, expected, source)
