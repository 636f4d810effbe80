#!/usr/bin/env python3
"""Datasheet curves from the run folders of `signoff run signoff/wadrail.toml`."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

OUT = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class Runs:
    """The spec folder of one sign-off run, and the commit that it ran."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise SystemExit(f"{self.folder} is missing; run 'make signoff' first")
        result = subprocess.run(["git", "-C", str(self.folder), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True)
        commit = result.stdout.strip() if result.returncode == 0 else "an unknown commit"
        self.note = f"doc/plots.py, signoff run of {commit}"

    def one(self, bench, name):
        folder = self.folder / bench / name
        if not folder.is_dir():
            raise SystemExit(f"no run {name} of bench {bench} under {self.folder}")
        return folder

    def matching(self, bench, pattern):
        found = sorted(path for path in (self.folder / bench).glob("*")
                       if path.is_dir() and re.fullmatch(pattern, path.name))
        if not found:
            raise SystemExit(f"no run of bench {bench} matches {pattern} under {self.folder}")
        return found

    def finish(self, figure, name):
        figure.text(0.99, 0.01, self.note, fontsize=5, ha="right", color="0.5")
        figure.tight_layout()
        figure.savefig(OUT / name, dpi=110)
        plt.close(figure)


def post_figures(folder):
    """Figures that a bench's post script printed into post.log."""
    path = folder / "post.log"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# CURVES

def trim_curve(runs):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        timing = measure.read_timing(runs.one("trim", f"{corner}_temp_27") / "trips.txt")
        codes = sorted(int(code) for code in timing)
        axis.plot(codes, [timing[str(code)] for code in codes], "o-", markersize=2,
                  color=COLOURS[corner], label=corner)
    axis.axhspan(1.585, 1.615, color="0.9", label="trimmed trip window")
    axis.set_xlabel("trim code")
    axis.set_ylabel("falling trip (V)")
    axis.set_title("Falling trip against trim code at 27 C (trim bench)", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    runs.finish(figure, "trim.png")


def release_delay(runs):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    positions = []
    labels = []
    for index, corner in enumerate(CORNERS):
        for offset, vdd in enumerate(["1.7", "1.98"]):
            x = index * 3 + offset
            positions.append(x)
            labels.append(f"{corner}\n{vdd} V")
            for ramp, marker in (("1e-05", "o"), ("0.001", "s")):
                folders = runs.matching("ramp", rf"{corner}_tramp_{ramp}_vdd_{vdd}(_sample_\d+)?")
                values = [post_figures(folder)["release_us"] for folder in folders]
                axis.plot([x + (0.12 if marker == "s" else -0.12)] * len(values), values, marker,
                          markersize=3, color=COLOURS[corner], fillstyle="none" if marker == "s" else "full")
    axis.axhspan(50, 200, color="0.93")
    axis.set_xticks(positions, labels, fontsize=7)
    axis.set_ylabel("release delay (us)")
    axis.set_ylim(0, 220)
    axis.set_title("Release delay after the rising trip, 10 us (dots) and 1 ms (squares) ramps",
                   fontsize=8)
    runs.finish(figure, "release_delay.png")


def low_supply(runs):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.0), sharey=True)
    for corner in CORNERS:
        table = measure.read_table(runs.one("ramp", f"{corner}_tramp_0.001_vdd_1.7") / "tran.txt")
        vdd = measure.column(table, "v(vdd)")
        rising = vdd < vdd.max() - 1e-3  # the ramp, before the supply settles
        for axis, name in zip(axes, ("v(cmp)", "v(rst_n)")):
            axis.plot(vdd[rising], measure.column(table, name)[rising], color=COLOURS[corner], label=corner)
    for axis, name in zip(axes, ("CMP", "RST_N")):
        axis.plot([0, 1.7], [0, 1.7], ":", color="0.6", linewidth=0.8)
        axis.set_xlabel("VDD (V)")
        axis.set_title(f"{name} on a 1 ms ramp to 1.7 V (ramp bench)", fontsize=8)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper left")
    runs.finish(figure, "low_supply.png")


def model_runs(runs, corner):
    return runs.matching("model", rf"{corner}(_sample_\d+)?")


def trip_temperature(runs):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        for index, folder in enumerate(model_runs(runs, corner)):
            table = measure.read_table(folder / "model_trip_temperature.txt")
            axis.plot(measure.column(table, "temp_c"), measure.column(table, "fall_v"), "-",
                      color=COLOURS[corner], linewidth=0.8, label=corner if index == 0 else None)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("falling trip (V), limits 1.585 to 1.615")
    axis.set_title("Trimmed falling trip against temperature, trimmed at 27 C (model)", fontsize=8)
    axis.legend(fontsize=7, loc="upper left")
    runs.finish(figure, "trip_temperature.png")


def noise(runs):
    table = measure.read_table(model_runs(runs, "tt")[0] / "model_noise_density.txt")
    frequency = measure.column(table, "frequency_hz")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for name, label in (("comparator_v_rthz", "comparator, at its input"), ("tap_v_rthz", "divider, at TAP"),
                        ("supply_v_rthz", "trip, referred to VDD")):
        axis.loglog(frequency, measure.column(table, name) * 1e9, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_title("Noise densities at the balance point, tt (model bench)", fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    runs.finish(figure, "noise.png")


def waveform(runs, bench, name, title, scale=1e6, unit="us"):
    table = measure.read_table(runs.one(*bench) / "tran.txt")
    time = measure.column(table, "time") * scale
    figure, axis = plt.subplots(figsize=(6, 3.0))
    axis.plot(time, measure.column(table, "v(vdd)"), label="VDD")
    axis.plot(time, measure.column(table, "v(rst_n)"), label="RST_N")
    axis.set_xlabel(f"time ({unit})")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    runs.finish(figure, name)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "signoff" / "wadrail" / "spec"),
                        help="spec folder of a signoff run of signoff/wadrail.toml")
    runs = Runs(parser.parse_args().runs)
    trim_curve(runs)
    release_delay(runs)
    low_supply(runs)
    trip_temperature(runs)
    noise(runs)
    waveform(runs, ("ramp", "tt_tramp_1e-05_vdd_1.7"), "ramp_tt.png",
             "Power-up on a 10 us ramp to 1.7 V, tt (ramp bench)")
    waveform(runs, ("cycle", "tt"), "cycle_tt.png",
             "Brown-out, sags, power-down and power-up, tt (cycle bench)", scale=1e3, unit="ms")


if __name__ == "__main__":
    main()
