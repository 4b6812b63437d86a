"""Sizing studies: a cell's bench on its schematic with other device sizes."""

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

# Each bench's cell and the figures it prints; the schematics of other cells it holds, as drawn
BENCHES = {
    "cfgbit": ("fe_cfgbit", ("write_ns", "write_errors", "disturb_errors"), ("fe_xpt",)),
    "xpt": ("fe_xpt", ("errors", "fall_11_ns", "lowest_10", "lowest_01", "lowest_00")),
    "pterm_sizing": ("fe_pterm", ("switching_v", "share_margin_mv", "d1_ps", "keeper_x1_v"),
                     ("fe_xpt",)),
}

CORNERS = {"typ": ("mos_tt", 1.2, 25), "slow": ("mos_ss", 1.08, 125),
           "fast": ("mos_ff", 1.32, -40), "fs": ("mos_fs", 1.32, -40), "sf": ("mos_sf", 1.08, 125)}
SIZE = re.compile(r"(XM\w+)\.([wl])=(\d*\.?\d+)$")
FIGURE = re.compile(r"\w+\s*=\s*\S+$")


def schematic(cell, sizes):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    for (device, key), value in sizes.items():
        text, count = re.subn(rf"^({device}\b.*?\b{key}=)\S+", rf"\g<1>{value}u", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"sizes: no device {device} in cells/{cell}.spice")
    return text


def deck(bench, corner, sizes, seed, kit, vdd=None, temp=None):
    section, corner_vdd, corner_temp = CORNERS[corner]
    vdd = corner_vdd if vdd is None else vdd
    temp = corner_temp if temp is None else temp
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    head = [title, f".lib {models} {section}{'_mismatch' if seed else ''}", f".include {cells}",
            f".temp {temp}", f".param vdd={vdd}"]
    if seed:
        head.append(f".option seed={seed}")
    cell, _, *others = BENCHES[bench]
    others = "".join((ROOT / "cells" / f"{other}.spice").read_text()
                     for other in (others[0] if others else ()))
    return "\n".join(head) + "\n" + schematic(cell, sizes) + others + body


def simulate(text, names, folder, kit):
    """The bench's figures from one ngspice run in its own folder, on one thread."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    # A figure such as "errors = 0" is no failure line
    failures = [line for line in log.splitlines()
                if FAILURE.search(line.strip()) and not FIGURE.match(line.strip())]
    if done.returncode or failures:
        raise SystemExit(f"sizes: ngspice failed in {folder}: {failures[:1] or done.returncode}")
    figures = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise SystemExit(f"sizes: ngspice printed no {name} in {folder}")
        figures[name] = float(match[1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--corner", choices=CORNERS, required=True)
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples, each with its own ngspice seed from 1")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("sizes", nargs="*", help="DEVICE.w=UM or DEVICE.l=UM, such as XMPF.l=0.4")
    args = parser.parse_intermixed_args(argv)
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
            return simulate(deck(args.bench, args.corner, sizes, seed, kit, args.vdd, args.temp),
                            BENCHES[args.bench][1], Path(folder) / str(seed), kit)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(one, seeds))
    where = "".join(f" {value:g} {unit}" for value, unit in ((args.vdd, "V"), (args.temp, "C"))
                    if value is not None)
    print(f"{args.bench} {args.corner}{where} {' '.join(args.sizes) or 'as drawn'}: "
          f"{len(results)} runs, "
          f"{SUMMARIES[args.bench](results)}")
    return 0


def cfgbit_summary(results):
    failed = sum(1 for figures in results if figures["write_errors"] > 0)
    flipped = sum(1 for figures in results if figures["disturb_errors"] > 0)
    slowest = max(figures["write_ns"] for figures in results)
    return f"{failed} with a failed write, {flipped} with a flip, slowest write {slowest:.3f} ns"


def xpt_summary(results):
    failed = sum(1 for figures in results if figures["errors"] > 0)
    slowest = max(figures["fall_11_ns"] for figures in results)
    lowest = min(figures[name] for figures in results for name in ("lowest_10", "lowest_01", "lowest_00"))
    return (f"{failed} with a failed case, slowest fall {slowest:.3f} ns, "
            f"lowest held line {lowest:.4f} of VDD")


def pterm_summary(results):
    least = min(figures["share_margin_mv"] for figures in results)
    latest = max(figures["d1_ps"] for figures in results)
    keeper = max(figures["keeper_x1_v"] for figures in results)
    switching = min(figures["switching_v"] for figures in results)
    return (f"least share margin {least:.0f} mV, switching point {switching:.3f} V, "
            f"D1 delay {latest:.0f} ps, X1 against the keeper {keeper:.3f} V")


SUMMARIES = {"cfgbit": cfgbit_summary, "xpt": xpt_summary, "pterm_sizing": pterm_summary}


if __name__ == "__main__":
    sys.exit(main())
