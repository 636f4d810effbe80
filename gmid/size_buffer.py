#!/usr/bin/env python3
"""Output buffer sizing from the gm/ID tables: RST_N edges into 1 pF and the hold at 1.0 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gmid.kit import CORNERS  # noqa: E402
from gmid.lookup import Table  # noqa: E402

# LOAD AND GOALS
LOAD = 1e-12 + 20e-15  # RST_N pin and the driver's own drain
EDGE_GOAL = 300e-9  # 10 to 90%, at the corner supply
HOLD_SUPPLY = 1.0  # reset must stay asserted from here up
HOLD_RATIO = 100.0  # NMOS on-current against the off PMOS

# DRIVER AS DRAWN
PMOS_WIDTH, PMOS_LENGTH = 1.0, 1.0
NMOS_WIDTH, NMOS_LENGTH = 1.0, 1.0


def edge_time(table, width, length, supply):
    """10 to 90% edge from the average of the drain current at half and full swing."""
    full = table.point(length, supply, supply)["id"]
    half = table.point(length, supply, supply / 2)["id"]
    low = table.point(length, supply, 0.1 * supply)["id"]
    current = width * (full + 2 * half + low) / 4
    return LOAD * 0.8 * supply / current


def main():
    failures = []
    print(f"{'corner':8s} {'rise ns':>8s} {'fall ns':>8s} {'hold ratio':>11s}")
    for corner, (_, _, supply) in CORNERS.items():
        nfet, pfet = Table("nfet", corner), Table("pfet", corner)
        # the tables end at 1.8 V, which reads the ff_hot edges slow
        supply = min(supply, nfet.axes["vgs"][-1])
        rise = edge_time(pfet, PMOS_WIDTH, PMOS_LENGTH, supply)
        fall = edge_time(nfet, NMOS_WIDTH, NMOS_LENGTH, supply)
        # RSTB at VDD holds the NMOS on while the PMOS sits at VSG = 0, both with RST_N near VSS
        on = NMOS_WIDTH * nfet.point(NMOS_LENGTH, HOLD_SUPPLY, 0.1)["id"]
        off = PMOS_WIDTH * pfet.point(PMOS_LENGTH, 0.0, HOLD_SUPPLY)["id"]
        ratio = on / off
        print(f"{corner:8s} {rise * 1e9:8.1f} {fall * 1e9:8.1f} {ratio:11.3g}")
        if max(rise, fall) > EDGE_GOAL:
            failures.append(f"{corner}: edge {max(rise, fall) * 1e9:.0f} ns")
        if ratio < HOLD_RATIO:
            failures.append(f"{corner}: hold ratio {ratio:.3g} at {HOLD_SUPPLY} V")
    for failure in failures:
        print(f"GOAL FAILED: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
