import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import bench, trip

CASES = Path(__file__).resolve().parent / "cases"


# A string of 100 Ohm at 10 mA from 1 V: 40 Ohm above tap 0, 31 segments of 1 Ohm, 20 Ohm
# below tap 31 and R_h of 9 Ohm, so tap 0 sits at 0.60 V, tap 31 at 0.29 V, the foot at 0.09 V.
def worked_divider():
    taps = 0.60 - 0.01 * np.arange(32)
    return trip.divider_from_op(1.0, 0.01, taps, 0.09)


def single_pole(frequency, pole):
    return 1 / np.sqrt(1 + (frequency / pole) ** 2)


# DIVIDER

def test_resistances_from_one_operating_point():
    divider = worked_divider()
    assert divider.top == pytest.approx(40)
    assert divider.segments == pytest.approx(np.ones(31))
    assert divider.bottom == pytest.approx(20)
    assert divider.hysteresis == pytest.approx(9)
    assert divider.total == pytest.approx(100)
    assert trip.hysteresis_fraction(divider) == pytest.approx(0.09)


def test_tap_ratio_with_r_h_in_the_string():
    divider = worked_divider()
    # k(0) = 60/100, k(31) = 29/100, k(16) = (15 + 20 + 9)/100
    assert trip.tap_ratio(divider, 0) == pytest.approx(0.60)
    assert trip.tap_ratio(divider, 31) == pytest.approx(0.29)
    assert trip.tap_ratio(divider, 16) == pytest.approx(0.44)
    with pytest.raises(ValueError):
        trip.tap_ratio(divider, 32)


def test_tap_ratio_with_r_h_shorted():
    divider = worked_divider()
    divider.switch = 1.0
    # foot 9 || 1 = 0.9, total 91.9, k(16) = (15 + 20 + 0.9)/91.9 = 0.390642
    assert trip.tap_ratio(divider, 16, shorted=True) == pytest.approx(35.9 / 91.9)


def test_switch_from_the_shorted_operating_point():
    divider = worked_divider()
    # 9 || 1 = 0.9 Ohm carries 1 V/91.9 Ohm, so the foot sits at 0.9/91.9 V
    assert trip.switch_from_op(divider, 1 / 91.9, 0.9 / 91.9) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        trip.switch_from_op(divider, 1 / 91.9, 0.5)


def test_thevenin_at_tap():
    # (56 || 44) = 56 * 44/100 = 24.64 Ohm
    assert trip.thevenin(worked_divider(), 16) == pytest.approx(24.64)


def test_garbled_divider_fails():
    taps = 0.60 - 0.01 * np.arange(32)
    with pytest.raises(ValueError):
        trip.divider_from_op(1.0, 0.01, taps[::-1], 0.09)
    with pytest.raises(ValueError):
        trip.divider_from_op(1.0, 0.01, taps[:31], 0.09)
    with pytest.raises(ValueError):
        trip.divider_from_op(1.0, 0.0, taps, 0.09)


# TRIPS

def test_falling_trip():
    # (0.9 + 1 mV)/0.5625 = 1.601778 V, and a negative offset moves it down by as much
    assert trip.falling_trip(0.9, 1e-3, 0.5625) == pytest.approx(1.6017778, abs=1e-7)
    assert trip.falling_trip(0.9, -1e-3, 0.5625) == pytest.approx(1.5982222, abs=1e-7)


def test_rising_trip_matches_the_exact_hysteresis():
    divider = worked_divider()
    divider.switch = 0.0
    # x = 0.09, k = 0.44: x(1 - k)/(k - x) = 0.0504/0.35 = 0.144, so 2 V falls and 2.288 V rises
    fall = 2.0
    offset = fall * 0.44 - 0.9
    assert trip.hysteresis_ideal(fall, 0.44, 0.09) == pytest.approx(0.288)
    rise = trip.rising_trip(0.9, offset, trip.tap_ratio(divider, 16, shorted=True))
    assert rise == pytest.approx(2.288)


# TRIM SEARCH

def test_search_keeps_a_bit_when_the_supply_is_above_the_trip():
    # trips 1.5535 V + 3 mV a code; 1.6 V lies between code 15 (1.5985 V) and 16 (1.6015 V)
    code, steps = trip.sar_search(lambda code: 1.5535 + 3e-3 * code)
    assert code == 15
    assert steps == [(16, False), (8, True), (12, True), (14, True), (15, True)]


def test_search_at_the_ends_of_the_range():
    assert trip.sar_search(lambda code: 1.0)[0] == 31
    assert trip.sar_search(lambda code: 2.0)[0] == 0


# NOISE

def test_thermal_density():
    # 4 * 1.380649e-23 * 300.15 K * 1 MOhm = 1.657607e-14 V^2/Hz, root 1.28748e-7
    assert trip.thermal_density(1e6, 27) == pytest.approx(1.28748e-7, rel=1e-5)


def test_trip_noise_of_a_white_density_through_one_pole():
    # 1 uV/rtHz through a 10 Hz pole from 0.1 Hz: 10 Hz * (pi/2 - atan(0.01)) = 15.608 Hz,
    # so 3.9507 uV at TAP and 7.9015 uV at the supply with k = 0.5
    frequency = np.logspace(-1, 8, 901)
    gain = 1e4 * single_pole(frequency, 10.0)
    white = np.full_like(frequency, 1e-6)
    none = np.zeros_like(frequency)
    assert trip.noise_bandwidth(frequency, gain) == pytest.approx(15.608, rel=1e-2)
    assert trip.trip_noise(frequency, white, none, gain, 0.5) == pytest.approx(7.9015e-6, rel=1e-2)


def test_trip_noise_adds_the_two_sources_in_power():
    frequency = np.logspace(-1, 8, 901)
    gain = single_pole(frequency, 10.0)
    comparator = np.full_like(frequency, 3e-6)
    tap = np.full_like(frequency, 4e-6)
    alone = trip.trip_noise(frequency, np.full_like(frequency, 1e-6), 0 * tap, gain, 1.0)
    assert trip.trip_noise(frequency, comparator, tap, gain, 1.0) == pytest.approx(5 * alone)


def test_trip_noise_needs_its_low_frequencies():
    frequency = np.logspace(0, 8, 81)
    ones = np.ones_like(frequency)
    with pytest.raises(ValueError):
        trip.trip_noise(frequency, ones, ones, ones, 0.5)
    with pytest.raises(ValueError):
        trip.trip_noise(frequency[::-1], ones, ones, ones, 0.5, start=1.0)


# NETLISTS

def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_both_netlists_hold_the_same_instances_in_the_same_order():
    order = ["XCMP", "XBIAS", "XDEC", "XDIV"]
    assert list(instances(bench.block_circuit("header", "cells"))) == order
    assert list(instances(bench.trip_circuit("header", "cells"))) == order


def test_trip_netlist_wires_the_blocks_directly():
    text = bench.trip_circuit("header", "cells")
    blocks = instances(text)
    # comparator: TAP VREF IBN BIAS_OK GOOD CMP VDD VSS; decoder: 5 trims, TEST, GOOD, 32 selects,
    # HS, VDD, VSS; divider: 32 selects, HS, TAP, VDD, VSS
    assert blocks["XCMP"][0] == blocks["XDIV"][33] == "TAP"
    assert blocks["XCMP"][4] == blocks["XDEC"][6] == "GOOD"
    assert blocks["XDEC"][39] == blocks["XDIV"][32] == "HS"
    assert blocks["XDEC"][7:39] == blocks["XDIV"][:32]
    assert blocks["XDIV"][34] == "VDD"
    others = [line.split() for line in text.splitlines() if line[:1] in "RBVCLEGFH" and line.strip()]
    assert others
    for fields in others:
        assert not {"TAP", "GOOD", "HS"} & set(fields[1:3]), fields


def test_search_is_one_transient_from_reset():
    control = bench.search_control()
    lines = control.splitlines()
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not [line for line in lines if line.split()[:1] in (["op"], ["dc"], ["reset"])]
    stops = [line for line in lines if line.startswith("stop when time >")]
    assert stops[0] == f"stop when time > {bench.step_end(0):.6e}"
    assert stops[1::2] == ["stop when time > $next"] * (trip.BITS + 1)
    assert stops[2::2] == [f"stop when time > {bench.step_end(step):.6e}"
                           for step in range(1, bench.RELEASE_STEP + 1)]
    assert lines.count("resume") == len(stops) - 1
    reset, *steps = control.split("\nstop when time > $next\n")
    before, first = reset.split("\ntran ")
    for line in ["option temp=27 noinit", "alter vltest dc = 1", "alter vl4 dc = 1",
                 "alter vl0 dc = 1", "alter vsup dc = 1.6"]:
        assert line in before
    for line in ["alter vl4 dc = 1", "alter vl3 dc = 0", "alter vl0 dc = 0"]:
        assert line in first
    # each later step drops the bit before on CMP low, then sets its own
    for bit, text in zip(reversed(range(trip.BITS - 1)), steps):
        assert f"alter vl{bit + 1} dc = 0" in text and f"alter vl{bit} dc = 1" in text
        assert "vltest" not in text
    assert "alter vltest dc = 0" in steps[-2] and f"alter vsup dc = {bench.RELEASE}" in steps[-2]


def test_falling_trip_runs_in_normal_use_at_the_found_code():
    windows = [bench.window_around(1.6 - 0.003 * (code - 15)) for code in range(trip.CODES)]
    control = bench.trip_control(27.0, windows)
    fall = control[control.index("FALLING TRIP"):]
    assert "vltest" not in fall and "alter vl" not in fall
    assert control.index("alter vltest dc = 0") < control.index("dc temp")
    assert fall.count("dc temp 27.0 27.0 1") == bench.WINDOW_STEPS + bench.WIDE[2]
    lows = next(line for line in fall.splitlines() if line.startswith("compose lows"))
    assert lows.split()[3:] == [str(low) for low, _ in windows]
    assert "let low = lows[code]" in fall


def between_blocks(circuit):
    """Nets on the ports of two or more instances, supplies aside."""
    seen = {}
    for ports in instances(circuit).values():
        for net in set(ports[:-1]):
            seen[net] = seen.get(net, 0) + 1
    return {net.lower() for net, count in seen.items() if count > 1} - {"vdd", "0"}


def test_no_source_or_element_drives_a_net_between_blocks():
    circuit = bench.trip_circuit("header", "cells")
    nets = between_blocks(circuit)
    assert {"tap", "good", "hs", "ibn_cmp", "bias_ok", "sel_n0"} <= nets
    loop = bench.read_table(CASES / "model_tt" / "released_loop.txt")
    text = bench.deck("trip", circuit, bench.trip_control(27.0, [(148000, 148250)] * trip.CODES),
                      bench.table_nodesets(loop, bench.loop_state))
    netlist, control = text.split(".control")
    assert ".nodeset v(good)=" in text and ".ic" not in text.lower()
    for line in netlist.splitlines():
        fields = line.lower().split()
        if not fields or fields[0][0] in "*.x":
            continue
        assert not nets & set(fields[1:3]), line
    altered = {line.split()[1] for line in control.splitlines() if line.startswith("alter")}
    assert altered <= {"vsup", "vltest", "vl4", "vl3", "vl2", "vl1", "vl0"}, altered


def test_guesses_leave_the_hysteresis_loop_free():
    assert bench.analog("xcmp.vs") and bench.analog("xbias.nr") and bench.analog("ibn_cmp")
    for name in ["good", "cmp", "xcmp.out", "xcmp.n1", "xcmp.n3", "xdiv.t05", "xdec.sel_n3",
                 "hs", "tap"]:
        assert not bench.analog(name), name


def test_block_guesses_leave_out_the_divider():
    for name in ["xcmp.vs", "xbias.nr", "xdec.a0", "sel_n3", "tapc", "good", "servo"]:
        assert bench.block_guess(name), name
    for name in ["xdiv.t05", "xdiv.hys", "xdiv.x12.x0.rb"]:
        assert not bench.block_guess(name), name


def test_a_pause_after_gmin_stepping_is_no_failure():
    stale = ["1 : condition met: stop  when time > 1e-05",
             "doAnalyses: Too many iterations without convergence", "tran simulation interrupted"]
    assert bench.failures(stale) == []
    failed = ["doAnalyses: Too many iterations without convergence", " tran simulation(s) aborted"]
    assert bench.failures(failed) == failed
    assert bench.failures(["Error: no such vector v(cmp)"])


# SIMULATION OUTPUTS
# tests/cases/model_tt holds the tables of one run of the model bench at tt, sample 1
# (signoff sim signoff/wadrail.toml model --corner tt --samples 5), without its decks, logs
# and nodes.txt.

def edit_row(path, row, **values):
    """Set columns of one data row of a wrdata table, named as in its header."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    fields = lines[row + 1].split()
    for name, value in values.items():
        fields[names.index(name)] = f"{value:.10e}"
    lines[row + 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def row_of_step(path, step):
    time = bench.read_table(path)["time"]
    return int(np.flatnonzero(time > bench.step_end(step))[0])


def test_recorded_blocks_predict_the_recorded_transistor_trip(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "model_tt", folder)
    model, steps = bench.model_figures(folder, 27.0)
    transistors, transistor_steps = bench.transistor_figures(folder)
    assert model["code"] == transistors["transistor_code"] == 15
    assert steps == transistor_steps == [(16, False), (8, True), (12, True), (14, True),
                                         (15, True)]
    assert model["fall_v"] == pytest.approx(transistors["transistor_fall_v"], abs=1e-4)
    assert 40 < model["hyst_mv"] < 50
    assert (folder / "model_trip_temperature.txt").is_file()
    assert (folder / "model_noise_density.txt").is_file()


def test_each_search_step_is_read_at_its_end_in_one_transient():
    path = CASES / "model_tt" / "search.txt"
    time = bench.read_table(path)["time"]
    assert np.all(np.diff(time) > 0)
    rows = bench.search_rows(path)
    codes = [sum(bench.level(row, f"trim{bit}") << bit for bit in range(trip.BITS)) for row in rows]
    assert codes == [31, 16, 8, 12, 14, 15, 15]
    assert [bench.level(row, "test") for row in rows] == [1] * 6 + [0]
    for step, row in enumerate(rows):
        assert bench.step_end(step) < row["time"][0] < bench.step_end(step) + bench.MAX_STEP


@pytest.mark.parametrize("name", ["blocks_trim.txt", "noise_tap.txt", "shorted_corner.txt"])
def test_missing_block_output_fails(tmp_path, name):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "model_tt", folder)
    (folder / name).unlink()
    with pytest.raises(bench.BenchError, match="missing"):
        bench.model_figures(folder, 27.0)


def test_divider_without_thermal_noise_fails():
    folder = CASES / "model_tt"
    divider = bench.divider_at(bench.read_table(folder / "blocks_corner.txt"))
    frequency, comparator, tap, gain = bench.noise_tables(folder)
    bench.check_thermal(frequency, tap, divider, 27.0)
    with pytest.raises(bench.BenchError, match="thermal"):
        bench.check_thermal(frequency, 0 * tap, divider, 27.0)
    with pytest.raises(bench.BenchError, match="thermal"):
        bench.check_thermal(frequency, 2 * tap, divider, 27.0)


def test_garbled_table_fails():
    with pytest.raises(bench.BenchError, match="could not convert"):
        bench.read_table(CASES / "model_blocks_garbled.txt")
    with pytest.raises(bench.BenchError, match="fields"):
        bench.read_table(CASES / "model_blocks_short_row.txt")


def test_table_without_a_tap_fails():
    table = bench.read_table(CASES / "model_blocks_no_tap.txt")
    with pytest.raises(bench.BenchError, match="v\\(xdiv.t31\\) is missing"):
        bench.divider_at(table)


def recorded_search(tmp_path):
    """A copy of the recorded run, and its search table."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "model_tt", folder)
    return folder, folder / "search.txt"


@pytest.mark.parametrize("step, column, value, message", [
    (3, "trim2", 0.0, "step 3, ran with TEST and TRIM4 to TRIM0"),
    (0, "good", 1.6, "reset, has GOOD high"),
    (bench.RELEASE_STEP, "good", 0.0, "release, has GOOD low"),
    (2, "cmp", 0.8, "cmp sits at 0.50 of VDD"),
])
def test_search_with_a_wrong_state_fails(tmp_path, step, column, value, message):
    # a step at the wrong code, a start that is already released, a release that stays in
    # reset, and a step whose comparator has not settled
    folder, path = recorded_search(tmp_path)
    edit_row(path, row_of_step(path, step), **{column: value})
    with pytest.raises(bench.BenchError, match=message):
        bench.transistor_figures(folder)


def test_missing_search_fails(tmp_path):
    folder, path = recorded_search(tmp_path)
    path.unlink()
    with pytest.raises(bench.BenchError, match="missing"):
        bench.transistor_figures(folder)


def test_search_that_stops_early_fails(tmp_path):
    folder, path = recorded_search(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:row_of_step(path, 4) + 1]) + "\n")
    with pytest.raises(bench.BenchError, match="before step 4 ends"):
        bench.transistor_figures(folder)


def test_unfinished_bisection_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "model_tt", folder)
    (folder / "fall.txt").write_text("window 0 low 125000 high 175000\n")
    with pytest.raises(bench.BenchError, match="wide"):
        bench.transistor_figures(folder)


def test_window_follows_the_model():
    low, high = bench.window_around(1.600)
    assert (low, high) == (149875, 150125)
    assert (high - low) / 2 ** bench.WINDOW_STEPS < 20
    assert bench.window_around(1.449) == (0, 250)
    assert bench.window_around(1.751) == (299750, 300000)
    assert math.isclose(1.45 + (low + high) * 0.5e-6, 1.600)
