#!/usr/bin/env python3
"""Sweep nfet_01v8 and pfet_01v8 in ngspice and write gm/ID tables to build/gmid."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

WIDTH = 5.0  # um; tables are per um of width
LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]
VSB = [0.0, 0.2, 0.4, 0.6]
VGS_STEP = 0.01
VDS_STEP = 0.05
VMAX = 1.8
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]


def deck(device, corner):
    """Every length and source-body voltage of one device in one run, because loading the kit's
    library takes ten times as long as one sweep. The devices share gate and drain sources, and
    each source-body voltage has its own body source."""
    model = kit.DEVICES[device]
    sign = 1 if device == "nfet" else -1
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"gm/ID sweep {device} {corner}", kit.header(corner).rstrip()]
    saves = []
    for index, length in enumerate(LENGTHS):
        for body, vsb in enumerate(VSB):
            name = f"XM{index}{body}"
            lines.append(f"{name} d g 0 b{body} {model} W={WIDTH} L={length} ad={area:.4f} "
                         f"as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
            saves += [f"@m.{name.lower()}.m{model}[{q}]" for q in QUANTITIES]
    # PMOS is swept with negative gate and drain voltages and its bulk above the source
    lines += ["VD d 0 0", "VG g 0 0"]
    lines += [f"VB{body} b{body} 0 {-sign * vsb}" for body, vsb in enumerate(VSB)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"save {' '.join(saves)}",
              f"dc vg 0 {sign * VMAX} {sign * VGS_STEP} vd {sign * VDS_STEP} {sign * VMAX} "
              f"{sign * VDS_STEP}",
              f"wrdata sweep.txt {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(task):
    device, corner, out = task
    folder = out / "runs" / f"{device}_{corner}"
    kit.run_ngspice(deck(device, corner), folder)
    data = np.loadtxt(folder / "sweep.txt")
    nvgs = int(round(VMAX / VGS_STEP)) + 1
    nvds = int(round(VMAX / VDS_STEP))
    columns = len(LENGTHS) * len(VSB) * len(QUANTITIES)
    if data.shape != (nvgs * nvds, 1 + columns):
        raise RuntimeError(f"unexpected sweep shape {data.shape} in {folder}")
    # columns: length, vsb, quantity; rows: vds, vgs
    values = np.abs(data[:, 1:]).reshape(nvds, nvgs, len(LENGTHS), len(VSB), len(QUANTITIES))
    table = values.transpose(2, 3, 1, 0, 4)  # length, vsb, vgs, vds, quantity
    vgs = np.round(np.arange(0, VMAX + VGS_STEP / 2, VGS_STEP), 6)
    vds = np.round(np.arange(VDS_STEP, VMAX + VDS_STEP / 2, VDS_STEP), 6)
    arrays = {q: table[..., i] / (WIDTH if q in ("id", "gm", "gds", "cgg") else 1.0)
              for i, q in enumerate(QUANTITIES)}
    target = out / f"{device}_{corner}.npz"
    np.savez_compressed(target, length=np.array(LENGTHS), vsb=np.array(VSB), vgs=vgs, vds=vds,
                        width=np.array(WIDTH), **arrays)
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    out = Path(args.out)
    tasks = [(device, corner, out) for device in kit.DEVICES for corner in args.corners]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for target in pool.map(sweep, tasks):
            print(target)


if __name__ == "__main__":
    main()
