"""Paths and corner headers for ngspice runs on the SKY130 kit."""

import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
LIBRARY = COMBINED / "sky130.lib.spice"
CAP_PARAMETERS = COMBINED / "continuous"

# name: (process section, temperature in C, supply in V), as in signoff/corners.limits.toml
CORNERS = {
    "tt": ("tt", 27.0, 1.8),
    "ss_cold": ("ss", -40.0, 1.62),
    "ff_hot": ("ff", 85.0, 1.98),
}

# The sign-off pairs each process with its resistor and capacitor corner, which .lib does not.
RESCAP = {"tt": ("nom", "typical"), "ss_cold": ("high", "high"), "ff_hot": ("low", "low")}

DIFFUSION = 0.29  # source and drain length of a single-finger device, um

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}


def header(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    process, temp, _ = CORNERS[corner]
    if not LIBRARY.is_file():
        raise FileNotFoundError(f"kit library not found: {LIBRARY}")
    return f".lib {LIBRARY} {process}\n.temp {temp:g}\n"


def corner_header(corner, mismatch=False, seed=1):
    """The corner's files as the sign-off reads them, with the kit's mismatch draws when asked."""
    process, temp, _ = CORNERS[corner]
    res, rescap = RESCAP[corner]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{res}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    # vth0 draws per instance, as in the sign-off's samples
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in files]
    lines += [f".option seed={seed} method=gear", f".temp {temp:g}"]
    return "\n".join(lines)


def junctions(width):
    """Drain or source area and perimeter of a single-finger device."""
    return round(width * DIFFUSION, 4), round(2 * (width + DIFFUSION), 4)


def run_ngspice(deck_text, folder):
    """Run one batch deck in its own folder, one thread, and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode})")
    return log


def printed(log):
    """Every "name = value" line of an ngspice log, as a dictionary."""
    return {key: float(value) for key, value in re.findall(r"^(\S+)\s+=\s+([-+0-9.e]+)\s*$", log, re.M)}


def mim_parameters(corner):
    """Area density and edge growth of cap_mim_m3_1 at the corner's cap section."""
    section = {"tt": "nom", "ss_cold": "high", "ff_hot": "low"}[corner]
    text = (CAP_PARAMETERS / f"parameters_cap_{section}.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"{name}\s*=\s*\{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text)
        if not match:
            raise ValueError(f"{name} not found in the cap parameters of {corner}")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_cap(side, corner):
    density, growth = mim_parameters(corner)
    return density * (side + growth) ** 2
