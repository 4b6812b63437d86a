"""fe_cfgbit's sizing study: benches/cfgbit.sp on the schematic with other device sizes."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from feral.char.ngspice import FAILURE, spiceinit  # noqa: E402

FIGURES = ("write_ns", "write_errors", "disturb_errors")

CORNERS = {"typ": ("mos_tt", 1.2, 25), "slow": ("mos_ss", 1.08, 125),
           "fast": ("mos_ff", 1.32, -40), "fs": ("mos_fs", 1.32, -40), "sf": ("mos_sf", 1.08, 125)}
SIZE = re.compile(r"(XM\w+)\.([wl])=(\d*\.?\d+)$")


def schematic(sizes):
    text = (ROOT / "cells" / "fe_cfgbit.spice").read_text()
    for (device, key), value in sizes.items():
        text, count = re.subn(rf"^({device}\b.*?\b{key}=)\S+", rf"\g<1>{value}u", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"cfgbit_sizes: no device {device} in cells/fe_cfgbit.spice")
    return text


def deck(corner, sizes, seed, kit):
    section, vdd, temp = CORNERS[corner]
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    title, body = (ROOT / "benches" / "cfgbit.sp").read_text().split("\n", 1)
    head = [title, f".lib {models} {section}{'_mismatch' if seed else ''}", f".include {cells}",
            f".temp {temp}", f".param vdd={vdd}"]
    if seed:
        head.append(f".option seed={seed}")
    return "\n".join(head) + "\n" + schematic(sizes) + body


def simulate(text, folder, kit):
    """The bench's three figures from one ngspice run in its own folder, on one thread."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    failures = [line for line in log.splitlines() if FAILURE.search(line.strip())]
    if done.returncode or failures:
        raise SystemExit(f"cfgbit_sizes: ngspice failed in {folder}: {failures[:1] or done.returncode}")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise SystemExit(f"cfgbit_sizes: ngspice printed no {name} in {folder}")
        figures[name] = float(match[1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=CORNERS, required=True)
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples, each with its own ngspice seed from 1")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("sizes", nargs="*", help="DEVICE.w=UM or DEVICE.l=UM, such as XMPF.l=0.4")
    args = parser.parse_args(argv)
    sizes = {}
    for text in args.sizes:
        match = SIZE.match(text)
        if not match:
            parser.error(f"'{text}' is not DEVICE.w=UM or DEVICE.l=UM")
        sizes[(match[1], match[2])] = match[3]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    seeds = range(1, args.samples + 1) if args.samples else [0]
    with tempfile.TemporaryDirectory() as folder:
        def one(seed):
            return simulate(deck(args.corner, sizes, seed, kit), Path(folder) / str(seed), kit)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(one, seeds))
    failed = sum(1 for figures in results if figures["write_errors"] > 0)
    flipped = sum(1 for figures in results if figures["disturb_errors"] > 0)
    slowest = max(figures["write_ns"] for figures in results)
    print(f"{args.corner} {' '.join(args.sizes) or 'as drawn'}: {len(results)} runs, "
          f"{failed} with a failed write, {flipped} with a flip, slowest write {slowest:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
