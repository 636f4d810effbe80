import shutil
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_timing(path, values):
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))


def static(folder, fall, untrimmed=None):
    values = {"fall_v": fall}
    if untrimmed is not None:
        values["untrimmed_v"] = untrimmed
    write_timing(folder / "static.txt", values)


def rise_ramp(folder, fall, rise, slope=50.0, points=18001):
    """Slow ramp from 5 mV below the falling trip, with CMP rising at the rising trip; the source
    sits 10 uV above VDD."""
    time = np.linspace(0, 1.8e-3, points)
    vdd = fall - 5e-3 + slope * np.maximum(time - 20e-6, 0.0)
    write_table(folder / "rise.txt", {"time": time, "v(cmp)": np.where(vdd > rise, vdd, 0.0),
                                      "v(vdd)": vdd, "v(sup)": vdd + 10e-6})


def piecewise(time, points):
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


# WAVEFORM ARITHMETIC

def test_crossings_interpolate_and_keep_direction():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 0.0, 2.0])
    assert list(measure.crossings(x, y, 0.5, "rise")) == pytest.approx([0.25, 2.25])
    assert list(measure.crossings(x, y, 0.5, "fall")) == pytest.approx([1.75])
    with pytest.raises(ValueError):
        measure.crossings(x, y, 0.5, "up")


def test_first_crossing_after_and_missing():
    x = np.linspace(0, 4, 401)
    y = np.sin(np.pi * x)
    assert measure.first_crossing(x, y, 0.0, "fall", after=0.5) == pytest.approx(1.0, abs=1e-3)
    assert measure.first_crossing(x, y, 0.0, "fall", after=1.5) == pytest.approx(3.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(x, y, 2.0, "rise")


# FILES

def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError, match="rise_garbled.txt:3"):
        measure.read_table(CASES / "rise_garbled.txt")


def test_missing_column_fails(tmp_path):
    shutil.copy(CASES / "rise_no_cmp.txt", tmp_path / "rise.txt")
    static(tmp_path, 1.601, 1.58)
    with pytest.raises(measure.MeasureError, match="v\\(cmp\\)"):
        measure.trip_figures(tmp_path)


def test_missing_static_figure_fails(tmp_path):
    static(tmp_path, 1.601)
    rise_ramp(tmp_path, 1.601, 1.646)
    with pytest.raises(measure.MeasureError, match="untrimmed_v"):
        measure.trip_figures(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.dip_figures(tmp_path)


def test_timing_rejects_a_name_given_twice(tmp_path):
    (tmp_path / "timing.txt").write_text("dip_t 1e-4\ndip_t 2e-4\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.read_timing(tmp_path / "timing.txt")


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    assert measure.main(["measure.py", "delay", str(tmp_path / "none")]) == 1
    assert measure.main(["measure.py", "nosuch", str(tmp_path)]) == 2


# TRIP AND TRIM

def test_trip_figures(tmp_path):
    static(tmp_path, 1.601, 1.58)
    rise_ramp(tmp_path, 1.601, 1.646)
    figures = measure.trip_figures(tmp_path)
    assert figures["fall_v"] == pytest.approx(1.601, abs=1e-9)
    assert figures["hyst_mv"] == pytest.approx(45.0, abs=0.1)
    assert figures["untrimmed_v"] == pytest.approx(1.58, abs=1e-9)


def test_hysteresis_sign(tmp_path):
    static(tmp_path, 1.646, 1.6)
    rise_ramp(tmp_path, 1.6, 1.601)
    assert measure.trip_figures(tmp_path)["hyst_mv"] == pytest.approx(-45.0, abs=0.1)


def test_rising_trip_is_read_at_the_source(tmp_path):
    # VDD dips by 0.4 mV as CMP crosses; the source does not
    time = np.linspace(0, 1e-3, 10001)
    supply = 1.62 + 40.0 * time
    dip = 0.4e-3 * np.exp(-(((time - 0.6e-3) / 2e-6) ** 2))
    cmp = np.where(time > 0.6e-3, supply, 0.0)
    write_table(tmp_path / "rise.txt", {"time": time, "v(cmp)": cmp, "v(vdd)": supply - dip,
                                        "v(sup)": supply})
    assert measure.rising_trip(tmp_path) == pytest.approx(1.62 + 40.0 * 0.6e-3, abs=5e-6)


def test_rising_trip_without_the_source_fails(tmp_path):
    time = np.linspace(0, 1e-3, 101)
    vdd = 1.62 + 40.0 * time
    write_table(tmp_path / "rise.txt", {"time": time, "v(cmp)": np.where(time > 0.6e-3, vdd, 0.0),
                                        "v(vdd)": vdd})
    with pytest.raises(measure.MeasureError, match="v\\(sup\\) is missing"):
        measure.rising_trip(tmp_path)


def test_trip_bench_refuses_a_coarse_rising_trip(tmp_path):
    # 181 points over 1.8 ms at 50 V/s: 0.5 mV of supply a step, so the crossing is not resolved
    static(tmp_path, 1.601, 1.58)
    rise_ramp(tmp_path, 1.601, 1.646, points=181)
    with pytest.raises(measure.MeasureError, match="spans 500.0 uV"):
        measure.trip_figures(tmp_path)
    assert measure.rising_trip(tmp_path) == pytest.approx(1.646, abs=1e-3)


def test_rising_trip_needs_a_rise(tmp_path):
    static(tmp_path, 1.601, 1.58)
    rise_ramp(tmp_path, 1.601, 1.9)
    with pytest.raises(measure.MeasureError, match="rising trip"):
        measure.trip_figures(tmp_path)


def test_rising_trip_skips_a_pulse_while_the_bias_starts(tmp_path):
    # power-up to 1.55 V in 20 us, then a climb at 53 mV/ms; CMP pulses near 1.2 V on the way up
    time = np.linspace(0, 2.0e-3, 20001)
    vdd = np.minimum(time / 20e-6, 1.0) * 1.55 + 53.0 * np.maximum(time - 20e-6, 0.0)
    cmp = np.where((vdd > 1.646) | ((vdd > 1.2) & (vdd < 1.25)), vdd, 0.0)
    write_table(tmp_path / "rise.txt", {"time": time, "v(cmp)": cmp, "v(vdd)": vdd, "v(sup)": vdd})
    assert measure.rising_trip(tmp_path) == pytest.approx(1.646, abs=1e-3)


def test_trim_range_and_widest_step(tmp_path):
    shutil.copy(CASES / "trips_one_wide_step.txt", tmp_path / "trips.txt")
    figures = measure.trim_figures(tmp_path)
    assert figures["range_mv"] == pytest.approx(93.5, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(3.5, abs=1e-3)


def test_trim_widest_step_in_both_orders(tmp_path):
    lines = (CASES / "trips_one_wide_step.txt").read_text().split()
    trips = [float(value) for value in lines[1::2]]
    reversed_trips = [trips[0] + trips[-1] - value for value in reversed(trips)]
    (tmp_path / "trips.txt").write_text("".join(f"{code} {value:.6f}\n"
                                                for code, value in enumerate(reversed_trips)))
    assert measure.trim_figures(tmp_path)["step_mv"] == pytest.approx(3.5, abs=1e-3)
    falling = [2 * trips[0] - value for value in trips]
    (tmp_path / "trips.txt").write_text("".join(f"{code} {value:.6f}\n"
                                                for code, value in enumerate(falling)))
    figures = measure.trim_figures(tmp_path)
    assert figures["step_mv"] == pytest.approx(3.5, abs=1e-3)
    assert figures["range_mv"] == pytest.approx(-93.5, abs=1e-3)


def test_trim_with_a_code_missing_fails(tmp_path):
    shutil.copy(CASES / "trips_code_missing.txt", tmp_path / "trips.txt")
    with pytest.raises(measure.MeasureError, match="0 to 31"):
        measure.trim_figures(tmp_path)


# TRANSIENT BENCHES

def released_monitor(tmp_path, vdd_points, rst_points, extra=None):
    time = np.linspace(0, 600e-6, 60001)
    vdd = piecewise(time, vdd_points)
    columns = {"time": time, "v(vdd)": vdd, "v(rst_n)": piecewise(time, rst_points)}
    if extra:
        columns.update(extra(time))
    write_table(tmp_path / "tran.txt", columns)
    return time


def test_delay_from_the_step(tmp_path):
    released_monitor(tmp_path, [(0, 1.8), (500e-6, 1.8), (500.1e-6, 1.5), (600e-6, 1.5)],
                     [(0, 1.8), (508e-6, 1.8), (509e-6, 0.0), (600e-6, 0.0)])
    write_timing(tmp_path / "timing.txt", {"step_t": 500e-6})
    # RST_N/VDD passes 0.1 at 1.5 V once RST_N is 0.15 V, 0.917 of the way down its edge
    assert measure.delay_figures(tmp_path)["trip_us"] == pytest.approx(8.917, abs=0.01)


def test_delay_needs_a_released_start(tmp_path):
    released_monitor(tmp_path, [(0, 1.8), (600e-6, 1.8)], [(0, 0.0), (600e-6, 0.0)])
    write_timing(tmp_path / "timing.txt", {"step_t": 500e-6})
    with pytest.raises(measure.MeasureError, match="not released"):
        measure.delay_figures(tmp_path)


def test_dip_lowest_ratio_in_both_orders(tmp_path):
    for first, second in ((1.2, 1.6), (1.6, 1.2)):
        released_monitor(tmp_path, [(0, 1.8), (600e-6, 1.8)],
                         [(0, 1.8), (460e-6, 1.8), (461e-6, first), (462e-6, 1.8),
                          (470e-6, 1.8), (471e-6, second), (472e-6, 1.8), (600e-6, 1.8)])
        write_timing(tmp_path / "timing.txt", {"dip_t": 450e-6, "end_t": 500e-6})
        assert measure.dip_figures(tmp_path)["rst_min"] == pytest.approx(1.2 / 1.8, abs=1e-6)


def test_idd_sign_and_average(tmp_path):
    released_monitor(tmp_path, [(0, 1.8), (600e-6, 1.8)], [(0, 1.8), (600e-6, 1.8)],
                     extra=lambda time: {"i(vsup)": np.where(time < 550e-6, -1e-6, -3e-6)})
    write_timing(tmp_path / "timing.txt", {"average_from": 500e-6, "average_to": 600e-6})
    assert measure.idd_figures(tmp_path)["ua"] == pytest.approx(2.0, abs=0.01)


def test_ramp_release_is_timed_from_the_static_rising_trip(tmp_path):
    time = np.linspace(0, 500e-6, 50001)
    vdd = piecewise(time, [(0, 0), (10e-6, 1.8), (500e-6, 1.8)])
    # the bench's comparator rises late, at 60 us; the release at 180 us counts from the trip
    rst = piecewise(time, [(0, 0), (180e-6, 0), (180.2e-6, 1.8), (500e-6, 1.8)])
    write_table(tmp_path / "tran.txt", {"time": time, "v(vdd)": vdd, "v(rst_n)": rst})
    static(tmp_path, 1.605)
    rise_ramp(tmp_path, 1.605, 1.65)
    figures = measure.ramp_figures(tmp_path)
    trip_time = 10e-6 * 1.65 / 1.8
    assert figures["release_us"] == pytest.approx((180.1e-6 - trip_time) * 1e6, abs=0.05)
    assert figures["release_vdd"] == pytest.approx(1.8)
    assert figures["assert_max"] == pytest.approx(0.0)


def test_ramp_early_high_reset_is_seen(tmp_path):
    time = np.linspace(0, 500e-6, 50001)
    vdd = piecewise(time, [(0, 0), (10e-6, 1.8), (500e-6, 1.8)])
    rst = piecewise(time, [(0, 0), (6e-6, 0), (6.5e-6, 0.5), (7e-6, 0), (150e-6, 0),
                           (150.2e-6, 1.8), (500e-6, 1.8)])
    write_table(tmp_path / "tran.txt", {"time": time, "v(vdd)": vdd, "v(rst_n)": rst})
    static(tmp_path, 1.605)
    rise_ramp(tmp_path, 1.605, 1.65)
    assert measure.ramp_figures(tmp_path)["assert_max"] == pytest.approx(0.5 / (0.65 * 1.8), rel=0.01)


# CYCLE

CYCLE_TIMING = {"brownout_t": 500e-6, "sag1_t": 1000e-6, "sag2_t": 1500e-6, "sag_hold": 100e-6,
                "down_t": 2000e-6, "up2_t": 3100e-6, "end_t": 3500e-6}


def cycle_case(tmp_path, reset_after_deep_sag=True, bounce_in_sag=False):
    """A monitor that behaves as specified, with trips of 1.600 V and 1.645 V."""
    supply = [(0, 0), (10e-6, 1.8), (400e-6, 1.8), (410e-6, 1.62), (500e-6, 1.62),
              (501e-6, 1.5), (512e-6, 1.5), (512.1e-6, 1.8),
              (1000e-6, 1.8), (1000.1e-6, 1.0), (1100e-6, 1.0), (1100.1e-6, 1.8),
              (1500e-6, 1.8), (1500.1e-6, 0.5), (1600e-6, 0.5), (1600.1e-6, 1.8),
              (2000e-6, 1.8), (3000e-6, 0.0), (3100e-6, 0.0), (3110e-6, 1.8), (3500e-6, 1.8)]
    low, high = 0.0, 1.0
    state = [(0, low), (110e-6, low), (110.2e-6, high), (510e-6, high), (510.2e-6, low),
             (612e-6, low), (612.2e-6, high), (1008e-6, high), (1008.2e-6, low),
             (1200e-6, low), (1200.2e-6, high), (1500e-6, high), (1500.1e-6, low),
             (1700e-6, low), (1700.2e-6, high), (2130e-6, high), (2130.2e-6, low),
             (3209e-6, low), (3209.2e-6, high), (3500e-6, high)]
    if bounce_in_sag:
        state = sorted(state + [(1050e-6, low), (1050.1e-6, 0.3), (1050.2e-6, low)])
    if not reset_after_deep_sag:
        state = [point if not 1500e-6 <= point[0] <= 1700.2e-6 else (point[0], high)
                 for point in state]
    time = np.linspace(0, 3500e-6, 350001)
    vdd = piecewise(time, supply)
    write_table(tmp_path / "tran.txt", {"time": time, "v(vdd)": vdd,
                                        "v(rst_n)": piecewise(time, state) * vdd})
    static(tmp_path, 1.600)
    rise_ramp(tmp_path, 1.600, 1.645)
    write_timing(tmp_path / "timing.txt", CYCLE_TIMING)


def test_cycle_without_errors(tmp_path):
    cycle_case(tmp_path)
    figures, errors = measure.cycle_figures(tmp_path)
    assert errors == []
    assert figures["errors"] == 0


def test_cycle_counts_a_missing_reset_after_a_deep_sag(tmp_path):
    cycle_case(tmp_path, reset_after_deep_sag=False)
    figures, errors = measure.cycle_figures(tmp_path)
    assert figures["errors"] >= 1
    assert any("sag to 0.5 V" in text for text in errors)


def test_cycle_counts_a_bounce_during_the_sag_to_1_v(tmp_path):
    cycle_case(tmp_path, bounce_in_sag=True)
    figures, errors = measure.cycle_figures(tmp_path)
    assert errors == ["sag to 1.0 V: reset not held asserted"]


# DROP INSIDE THE DOMAIN

DROP_SUPPLY = [(0, 1.98), (460e-6, 1.98), (460.1e-6, 1.62), (600e-6, 1.62)]
DROP_TIMING = {"drop_t": 460e-6, "end_t": 560e-6}


def test_drop_held_released(tmp_path):
    # RST_N follows the supply down, so RST_N/VDD stays 1
    released_monitor(tmp_path, DROP_SUPPLY, DROP_SUPPLY)
    write_timing(tmp_path / "timing.txt", DROP_TIMING)
    figures, errors = measure.drop_figures(tmp_path)
    assert errors == []
    assert figures["errors"] == 0


def test_drop_counts_a_false_reset(tmp_path):
    released_monitor(tmp_path, DROP_SUPPLY, [(0, 1.98), (460e-6, 1.98), (460.1e-6, 1.62), (463e-6, 1.62),
                                             (463.1e-6, 0.0), (540e-6, 0.0), (540.1e-6, 1.62), (600e-6, 1.62)])
    write_timing(tmp_path / "timing.txt", DROP_TIMING)
    figures, errors = measure.drop_figures(tmp_path)
    assert figures["errors"] == 1
    assert errors == ["drop to the bottom of the domain: reset not held released"]


def test_drop_counts_a_reset_after_the_hold_window_as_none(tmp_path):
    released_monitor(tmp_path, DROP_SUPPLY, [(0, 1.98), (460e-6, 1.98), (460.1e-6, 1.62), (570e-6, 1.62),
                                             (570.1e-6, 0.0), (600e-6, 0.0)])
    write_timing(tmp_path / "timing.txt", DROP_TIMING)
    assert measure.drop_figures(tmp_path)[0]["errors"] == 0


def test_drop_counts_a_monitor_not_released_before_it(tmp_path):
    released_monitor(tmp_path, DROP_SUPPLY, [(0, 0.0), (600e-6, 0.0)])
    write_timing(tmp_path / "timing.txt", DROP_TIMING)
    figures, errors = measure.drop_figures(tmp_path)
    assert figures["errors"] == 2
    assert errors[0] == "reset not released before the drop at 460.0 us"


def test_drop_without_its_timing_fails(tmp_path):
    released_monitor(tmp_path, DROP_SUPPLY, DROP_SUPPLY)
    write_timing(tmp_path / "timing.txt", {"drop_t": 460e-6})
    with pytest.raises(KeyError):
        measure.drop_figures(tmp_path)


# POWER-UP BETWEEN THE TRIPS

BETWEEN_FALL, BETWEEN_RISE = 1.5985, 1.6439
BETWEEN_TIMING = {"end_t": 410e-6, "level0": 1.62, "level1": 1.6335}


def between_case(folder, rst_points=(None, None), levels=(1.62, 1.6335)):
    """Two 10 us power-ups held to 410 us; RST_N stays at 0 V unless a case gives its own points."""
    static(folder, BETWEEN_FALL)
    rise_ramp(folder, BETWEEN_FALL, BETWEEN_RISE)
    time = np.linspace(0, 410e-6, 41001)
    for case, level in enumerate(levels):
        vdd = piecewise(time, [(0, 0.0), (10e-6, level), (410e-6, level)])
        points = rst_points[case] or [(0, 0.0), (410e-6, 0.0)]
        write_table(folder / f"tran{case}.txt", {"time": time, "v(vdd)": vdd,
                                                 "v(rst_n)": piecewise(time, points)})
    write_timing(folder / "timing.txt", dict(BETWEEN_TIMING, level0=levels[0], level1=levels[1]))


def test_between_held_asserted(tmp_path):
    between_case(tmp_path)
    figures, errors = measure.between_figures(tmp_path)
    assert errors == []
    assert figures["errors"] == 0
    assert figures["rise_v"] == pytest.approx(BETWEEN_RISE, abs=1e-4)


def test_between_counts_a_release(tmp_path):
    between_case(tmp_path, rst_points=(None, [(0, 0.0), (150e-6, 0.0), (150.1e-6, 1.6335),
                                              (410e-6, 1.6335)]))
    figures, errors = measure.between_figures(tmp_path)
    assert figures["errors"] == 1
    assert errors == ["power-up to the falling trip plus 35 mV (1.6335 V): reset not held asserted, "
                      "released at 150.0 us and 1.6335 V"]


def test_between_ignores_rst_n_below_1_v(tmp_path):
    # RST_N follows the supply up to 0.9 V, before reset must be asserted
    between_case(tmp_path, rst_points=([(0, 0.0), (5.5e-6, 0.9), (5.6e-6, 0.0), (410e-6, 0.0)], None))
    assert measure.between_figures(tmp_path)[0]["errors"] == 0


def test_between_level_past_the_rising_trip_voids_the_run(tmp_path):
    between_case(tmp_path, levels=(1.62, 1.65))
    with pytest.raises(measure.MeasureError, match="not below the rising trip"):
        measure.between_figures(tmp_path)


def test_between_without_its_second_power_up_fails(tmp_path):
    between_case(tmp_path)
    (tmp_path / "tran1.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.between_figures(tmp_path)


def test_between_without_its_timing_fails(tmp_path):
    between_case(tmp_path)
    write_timing(tmp_path / "timing.txt", {"end_t": 410e-6, "level0": 1.62})
    with pytest.raises(measure.MeasureError, match="lacks level1"):
        measure.between_figures(tmp_path)
