"""gm/ID table lookup for the sizing scripts."""

from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parent.parent / "build" / "gmid"
AXES = ("length", "vsb", "vgs", "vds")
QUANTITIES = ("id", "gm", "gds", "cgg", "vth")


def _bracket(axis, value):
    """Index and weight for linear interpolation on a sorted axis, refusing extrapolation."""
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise ValueError(f"{value} lies outside the table ({axis[0]} to {axis[-1]})")
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(weight, 0.0, 1.0))


class Table:
    """Per-um-width data of one device at one corner: id, gm, gds, cgg and vth on (L, VSB, VGS, VDS)."""

    def __init__(self, device, corner, folder=TABLE_DIR):
        path = Path(folder) / f"{device}_{corner}.npz"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run 'make tables'")
        with np.load(path) as data:
            missing = [key for key in AXES + QUANTITIES if key not in data]
            if missing:
                raise ValueError(f"{path} lacks {', '.join(missing)}")
            self.axes = {key: np.asarray(data[key], dtype=float) for key in AXES}
            self.data = {key: np.asarray(data[key], dtype=float) for key in QUANTITIES}
        shape = tuple(len(self.axes[key]) for key in AXES)
        for key, values in self.data.items():
            if values.shape != shape:
                raise ValueError(f"{path}: {key} has shape {values.shape}, expected {shape}")
        self.device = device
        self.corner = corner

    def _interpolate(self, quantity, length, vsb, vgs, vds):
        values = self.data[quantity]
        brackets = [_bracket(self.axes[key], value)
                    for key, value in zip(AXES, (length, vsb, vgs, vds))]
        result = 0.0
        for corner in range(16):
            weight = 1.0
            index = []
            for dim, (start, fraction) in enumerate(brackets):
                upper = (corner >> dim) & 1
                weight *= fraction if upper else 1.0 - fraction
                index.append(start + upper)
            if weight:
                result += weight * values[tuple(index)]
        return result

    def point(self, length, vgs, vds, vsb=0.0):
        """Every quantity at one bias; id, gm, gds and cgg are per um of width."""
        values = {q: self._interpolate(q, length, vsb, vgs, vds) for q in QUANTITIES}
        values["gm_id"] = values["gm"] / values["id"]
        values["gm_gds"] = values["gm"] / values["gds"]
        values["ft"] = values["gm"] / (2 * np.pi * values["cgg"])
        values["vgs"] = vgs
        return values

    def at_gm_id(self, gm_id, length, vds, vsb=0.0):
        """Bias of a device at a given gm/ID, on the side of the curve above its weak-inversion peak."""
        vgs_axis = self.axes["vgs"]
        curve = np.array([self._interpolate("gm", length, vsb, v, vds)
                          / max(self._interpolate("id", length, vsb, v, vds), 1e-30)
                          for v in vgs_axis])
        peak = int(np.argmax(curve))
        falling = curve[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise ValueError(f"gm/ID of {gm_id} is not reached at L={length} "
                             f"(range {falling[-1]:.1f} to {falling[0]:.1f})")
        # gm/ID falls monotonically above the peak, so interpolate VGS against it
        vgs = float(np.interp(gm_id, falling[::-1], vgs_axis[peak:][::-1]))
        return self.point(length, vgs, vds, vsb)

    def width(self, current, gm_id, length, vds, vsb=0.0):
        """Width in um that carries a drain current at a gm/ID, with its bias point."""
        bias = self.at_gm_id(gm_id, length, vds, vsb)
        return current / bias["id"], bias

    def vgs_for(self, current, width, length, vds, vsb=0.0):
        """Gate-source voltage that gives a drain current in a device of known size."""
        vgs_axis = self.axes["vgs"]
        density = np.array([self._interpolate("id", length, vsb, v, vds) for v in vgs_axis])
        target = current / width
        if not density[0] <= target <= density[-1]:
            raise ValueError(f"current density {target:.3g} A/um is outside the table")
        return float(np.interp(np.log(target), np.log(np.maximum(density, 1e-30)), vgs_axis))
