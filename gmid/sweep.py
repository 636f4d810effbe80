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


def deck(device, corner, length, vsb):
    model = kit.DEVICES[device]
    sign = 1 if device == "nfet" else -1
    probe = f"@m.xm.m{model}"
    saves = " ".join(f"{probe}[{q}]" for q in QUANTITIES)
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    # PMOS is swept with negative gate and drain voltages and its bulk above the source
    return f"""gm/ID sweep {device} {corner} L={length} VSB={vsb}
{kit.header(corner)}
XM d g 0 b {model} W={WIDTH} L={length} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}
VD d 0 0
VG g 0 0
VB b 0 {-sign * vsb}
.control
set num_threads=1
set wr_singlescale
save {saves}
dc vg 0 {sign * VMAX} {sign * VGS_STEP} vd {sign * VDS_STEP} {sign * VMAX} {sign * VDS_STEP}
wrdata sweep.txt {saves}
.endc
.end
"""


def run_point(args):
    device, corner, length, vsb, folder = args
    kit.run_ngspice(deck(device, corner, length, vsb), folder)
    data = np.loadtxt(Path(folder) / "sweep.txt")
    nvgs = int(round(VMAX / VGS_STEP)) + 1
    nvds = int(round(VMAX / VDS_STEP))
    if data.shape != (nvgs * nvds, 1 + len(QUANTITIES)):
        raise RuntimeError(f"unexpected sweep shape {data.shape} in {folder}")
    values = np.abs(data[:, 1:]).reshape(nvds, nvgs, len(QUANTITIES))
    return values.transpose(1, 0, 2)  # vgs, vds, quantity


def sweep(device, corner, out, jobs):
    vgs = np.round(np.arange(0, VMAX + VGS_STEP / 2, VGS_STEP), 6)
    vds = np.round(np.arange(VDS_STEP, VMAX + VDS_STEP / 2, VDS_STEP), 6)
    tasks = []
    for length in LENGTHS:
        for vsb in VSB:
            folder = out / "runs" / f"{device}_{corner}_L{length:g}_B{vsb:g}"
            tasks.append((device, corner, length, vsb, folder))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        blocks = list(pool.map(run_point, tasks))
    table = np.stack(blocks).reshape(len(LENGTHS), len(VSB), len(vgs), len(vds), len(QUANTITIES))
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
    for device in kit.DEVICES:
        for corner in args.corners:
            print(sweep(device, corner, out, args.jobs))


if __name__ == "__main__":
    main()
