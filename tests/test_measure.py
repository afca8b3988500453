import math
from pathlib import Path

import numpy as np
import pytest

from hantap.measure import (
    box_drift_ppm,
    injector_run,
    injector_worst,
    line_step,
    nearest_code,
    nearest_of,
    overshoot_pct,
    psrr_db,
    psrr_sweep,
    read_psrr,
    read_figures,
    read_table,
    settle_time,
    startup_run,
    startup_worst,
    tail_mean,
    trim_figures,
    up_to,
    value_at,
    window,
)

CASES = Path(__file__).resolve().parent / "cases"


def staircase(steps_mv, base=1.150):
    return list(base + np.concatenate(([0.0], np.cumsum(steps_mv))) * 1e-3)


def one_odd_step(position, size_mv, others_mv=6.0):
    steps = [others_mv] * 15
    steps[position] = size_mv
    return staircase(steps)


# TRIM FIGURES

@pytest.mark.parametrize("position", [0, 6, 14])
def test_doubled_step(position):
    figures = trim_figures(one_odd_step(position, 12.0))
    assert figures["span_mv"] == pytest.approx(96.0, abs=1e-9)
    assert figures["step_min_mv"] == pytest.approx(6.0, abs=1e-9)
    assert figures["step_max_mv"] == pytest.approx(12.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.875, abs=1e-9)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("position", [0, 14])
def test_short_step_is_the_worst(position):
    figures = trim_figures(one_odd_step(position, 1.0))
    assert figures["span_mv"] == pytest.approx(85.0, abs=1e-9)
    assert figures["step_min_mv"] == pytest.approx(1.0, abs=1e-9)
    assert figures["step_max_mv"] == pytest.approx(6.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(1 - 15 / 85, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize(
    "low, high, span, dnl",
    [
        (3.0, 10.0, 91.0, 10 / (91 / 15) - 1),  # long step is the worst
        (2.0, 8.0, 88.0, 1 - 2 / (88 / 15)),  # short step is the worst
    ],
)
def test_worst_step_in_both_orders(low, high, span, dnl, reverse):
    ends = [high, low] if reverse else [low, high]
    figures = trim_figures(staircase([ends[0]] + [6.0] * 13 + [ends[1]]))
    assert figures["span_mv"] == pytest.approx(span, abs=1e-9)
    assert figures["step_min_mv"] == pytest.approx(low, abs=1e-9)
    assert figures["step_max_mv"] == pytest.approx(high, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(dnl, abs=1e-9)


def test_zero_step_is_not_monotonic():
    figures = trim_figures(one_odd_step(9, 0.0))
    assert figures["monotonic"] == 0
    assert figures["step_min_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_negative_step_is_not_monotonic():
    figures = trim_figures(one_odd_step(15 - 1, -6.0))
    assert figures["monotonic"] == 0
    assert figures["span_mv"] == pytest.approx(78.0, abs=1e-9)
    assert figures["step_min_mv"] == pytest.approx(-6.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(6 / 5.2 + 1, abs=1e-9)


def test_small_steps_stay_monotonic():
    assert trim_figures(staircase([0.01] * 15))["monotonic"] == 1


def test_falling_staircase_has_no_lsb():
    figures = trim_figures(staircase([-6.0] * 15))
    assert figures["monotonic"] == 0
    assert figures["span_mv"] == pytest.approx(-90.0, abs=1e-9)
    assert figures["dnl_lsb"] == math.inf


def test_staircase_from_table():
    table = read_table(CASES / "trim_doubled_step.txt", ["code", "v(vref)"])
    assert list(table["code"]) == list(range(16))
    figures = trim_figures(table["v(vref)"])
    assert figures["span_mv"] == pytest.approx(96.0, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.875, abs=1e-6)


def test_fifteen_codes_from_table_fail():
    table = read_table(CASES / "trim_15_codes.txt", ["v(vref)"])
    with pytest.raises(ValueError, match="15 codes"):
        trim_figures(table["v(vref)"])


@pytest.mark.parametrize(
    "vref, reason",
    [
        (staircase([6.0] * 14)[:15], "15 codes"),
        (staircase([6.0] * 16), "17 codes"),
        (staircase([6.0] * 15)[:8] + [math.nan] + staircase([6.0] * 15)[9:], "non-finite"),
        (staircase([6.0] * 15)[:15] + ["1.246"], "not a number"),
        (staircase([6.0] * 15)[:15] + [None], "not a number"),
        ("1.2", "one-dimensional"),
    ],
)
def test_bad_staircase_fails(vref, reason):
    with pytest.raises(ValueError, match=reason):
        trim_figures(vref)


# NEAREST CODE

LADDER = staircase([6.0] * 15)  # code 8 at 1.198 V, code 9 at 1.204 V


@pytest.mark.parametrize(
    "vdes, code, error_mv",
    [
        (1.2000, 8, -2.0),  # nearest sits below
        (1.2025, 9, 1.5),  # nearest sits above
        (1.2010, 8, -3.0),  # tie between 8 and 9
        (1.1530, 0, -3.0),  # tie between 0 and 1
        (1.3000, 15, -60.0),  # above the top code
    ],
)
def test_nearest_code(vdes, code, error_mv):
    found, error = nearest_code(LADDER, vdes)
    assert found == code
    assert error == pytest.approx(error_mv, abs=1e-9)


def test_trim_error_is_a_magnitude():
    below = trim_figures(LADDER, vdes=1.2000)
    above = trim_figures(LADDER, vdes=1.2025)
    assert (below["trim_code"], below["trim_error_mv"]) == (8, pytest.approx(2.0, abs=1e-9))
    assert (above["trim_code"], above["trim_error_mv"]) == (9, pytest.approx(1.5, abs=1e-9))


def test_nearest_code_needs_sixteen():
    with pytest.raises(ValueError, match="15 codes"):
        nearest_code(LADDER[:15], 1.2)
    with pytest.raises(ValueError, match="non-finite"):
        nearest_code(LADDER, math.nan)


def test_nearest_of_visited_codes():
    visited = {8: LADDER[8], 9: LADDER[9], 10: LADDER[10]}
    assert nearest_of(visited, 1.2045) == 9
    assert nearest_of({10: LADDER[10], 9: LADDER[9], 8: LADDER[8]}, 1.2045) == 9
    assert nearest_of(visited, 1.100) == 8


def test_nearest_of_tie_takes_the_lower_code_in_both_orders():
    tie = (LADDER[8] + LADDER[9]) / 2
    assert nearest_of({8: LADDER[8], 9: LADDER[9]}, tie) == 8
    assert nearest_of({9: LADDER[9], 8: LADDER[8]}, tie) == 8
    assert nearest_of({8: LADDER[8], 9: LADDER[9]}, tie) == nearest_code(LADDER, tie)[0]


@pytest.mark.parametrize("vref, reason", [
    ({}, "at least one code"),
    ([1.2], "mapping"),
    ({16: 1.2}, "not a code"),
    ({True: 1.2}, "not a code"),
    ({8: math.nan}, "non-finite"),
    ({8: "1.2"}, "not a number"),
])
def test_bad_visited_codes_fail(vref, reason):
    with pytest.raises(ValueError, match=reason):
        nearest_of(vref, 1.2)


# BOX DRIFT

GRID = np.arange(-40.0, 125.0 + 0.25, 0.5)


def parabola(temperature, vertex, curvature=1e-6, peak=1.2):
    return peak - curvature * (temperature - vertex) ** 2


def orders(temperature, vref):
    shuffle = np.random.default_rng(7).permutation(temperature.size)
    yield temperature, vref
    yield temperature[::-1], vref[::-1]
    yield temperature[shuffle], vref[shuffle]


@pytest.mark.parametrize("order", range(3))
def test_parabola_centred_in_range(order):
    # max at 42.5 C, min at both ends, V(27) off the peak
    expected = 1e-6 * 82.5**2 / ((1.2 - 1e-6 * 15.5**2) * 165) * 1e6
    temperature, vref = list(orders(GRID, parabola(GRID, 42.5)))[order]
    assert box_drift_ppm(temperature, vref) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", range(3))
def test_parabola_peaking_at_reference(order):
    # min at 125 C only, the -40 C end is higher
    expected = 1e-6 * 98.0**2 / (1.2 * 165) * 1e6
    temperature, vref = list(orders(GRID, parabola(GRID, 27.0)))[order]
    assert box_drift_ppm(temperature, vref) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slope", [60e-6, -60e-6])
@pytest.mark.parametrize("order", range(3))
def test_linear_ramp(slope, order):
    # 27 C is not a sweep point, so V(27) comes from interpolation
    grid = np.array([-40.0, -20.0, 0.0, 20.0, 40.0, 60.0, 80.0, 100.0, 125.0])
    temperature, vref = list(orders(grid, 1.2 + slope * (grid - 27.0)))[order]
    assert box_drift_ppm(temperature, vref) == pytest.approx(50.0, rel=1e-12)


def test_reference_temperature_is_used():
    vref = 1.2 + 60e-6 * (GRID - 27.0)
    assert box_drift_ppm(GRID, vref, reference_temp=-40.0) == pytest.approx(
        60e-6 * 165 / ((1.2 - 60e-6 * 67) * 165) * 1e6, rel=1e-12)


@pytest.mark.parametrize(
    "temperature, vref, reason",
    [
        ([-40.0, 125.0], [1.2, 1.201], "at least 3"),
        ([-40.0, 27.0, 27.0, 125.0], [1.2, 1.201, 1.202, 1.2], "more than once"),
        ([-40.0, 27.0, 125.0], [1.2, math.nan, 1.2], "non-finite"),
        ([-40.0, math.nan, 125.0], [1.2, 1.201, 1.2], "non-finite"),
        ([-40.0, 0.0, 20.0], [1.2, 1.201, 1.2], "outside the sweep"),
        ([-40.0, 27.0, 125.0], [1.2, 1.201], "against"),
        ([-40.0, 27.0, 125.0], [1.2, "x", 1.2], "not a number"),
        ([-40.0, 27.0, 125.0], [-1.2, -1.201, -1.2], "must be positive"),
    ],
)
def test_bad_drift_input_fails(temperature, vref, reason):
    with pytest.raises(ValueError, match=reason):
        box_drift_ppm(temperature, vref)


# SETTLE TIME

TAU = 2e-6
START = 5e-6
TIME = np.arange(0.0, 60e-6 + 5e-9, 10e-9)


def first_order(initial, final):
    elapsed = np.clip(TIME - START, 0.0, None)
    return final + (initial - final) * np.exp(-elapsed / TAU)


def test_rising_exponential():
    assert settle_time(TIME, first_order(0.0, 1.2), START) == pytest.approx(TAU * math.log(100), rel=1e-4)


def test_falling_exponential():
    # band edge is 1.212 V from above, 2.1 V away at start
    assert settle_time(TIME, first_order(3.3, 1.2), START) == pytest.approx(TAU * math.log(175), rel=1e-4)


def test_tighter_tolerance():
    settle = settle_time(TIME, first_order(0.0, 1.2), START, tolerance=0.001)
    assert settle == pytest.approx(TAU * math.log(1000), rel=1e-4)


def test_explicit_final():
    # against 1.19 V the band is 1.1781 to 1.2019 V, entered when 1.2 exp(-t/tau) = 0.0219
    settle = settle_time(TIME, first_order(0.0, 1.2), START, final=1.19)
    assert settle == pytest.approx(TAU * math.log(1.2 / 0.0219), rel=1e-4)


def test_ringing_reports_last_entry():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [2.0, 1.005, 0.97, 1.0, 1.0]
    assert settle_time(time, v, 0.0) == pytest.approx(2.0 + 2 / 3, abs=1e-12)


def test_ringing_from_table():
    # enters near 19.7 us, overshoots to 1.22 V at 30 us, back inside at 34 us
    table = read_table(CASES / "settle_table.txt", ["time", "v(vref)"])
    assert settle_time(table["time"], table["v(vref)"], 0.0) == pytest.approx(34e-6, abs=1e-12)
    assert settle_time(table["time"], table["v(vref)"], 5e-6) == pytest.approx(29e-6, abs=1e-12)


def test_start_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.0, 1.0, 1.0]
    assert settle_time(time, v, 0.5) == pytest.approx(1.99 - 0.5, abs=1e-12)


def test_inside_from_start():
    time = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.004, 0.997, 1.0]
    assert settle_time(time, v, 1.0) == 0.0


@pytest.mark.parametrize(
    "time, v, start, final, reason",
    [
        ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.0, None, "not strictly increasing"),
        ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.0, None, "not strictly increasing"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, None, "against"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 2.0, None, "outside the record"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 5.0, None, "outside the record"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], -1.0, None, "outside the record"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 1.2, "outside the band"),
        ([0.0, 1.0, 2.0], [1.0, 0.0, 0.0], 0.0, None, "band above zero"),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.0, None, "non-finite"),
    ],
)
def test_bad_settle_input_fails(time, v, start, final, reason):
    with pytest.raises(ValueError, match=reason):
        settle_time(time, v, start, final=final)


# PSRR

@pytest.mark.parametrize(
    "dvref, dvdd, expected",
    [
        (1e-3, 1.0, 60.0),
        (-2e-3, 1.0, 20 * math.log10(500)),
        (1.0, 1e-3, -60.0),
        (3e-4 + 4e-4j, 1.0, 20 * math.log10(2000)),
    ],
)
def test_psrr(dvref, dvdd, expected):
    assert psrr_db(dvref, dvdd) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "dvref, dvdd, reason",
    [(0.0, 1.0, "zero"), (1e-3, 0.0, "zero"), (math.nan, 1.0, "non-finite"), ("1e-3", 1.0, "not a number")],
)
def test_bad_psrr_input_fails(dvref, dvdd, reason):
    with pytest.raises(ValueError, match=reason):
        psrr_db(dvref, dvdd)


# PSRR SWEEP

def decades(start, stop, per_decade):
    count = round((math.log10(stop) - math.log10(start)) * per_decade)
    return start * 10 ** (np.arange(count + 1) / per_decade)


def one_pole(frequency, dc_db=88.0, pole_hz=10.0):
    """Vref's gain from VDD in dB when the rejection falls 20 dB a decade above the pole."""
    return -dc_db + 10 * np.log10(1 + (frequency / pole_hz) ** 2)


def one_pole_rejection(hz):
    return 88.0 - 10 * math.log10(1 + (hz / 10.0) ** 2)


def test_one_pole_from_table():
    figures = psrr_sweep(*read_psrr(CASES / "psrr_one_pole.txt"))
    assert figures["psrr_db"] == pytest.approx(88.0 - 10 * math.log10(1.01), abs=1e-8)
    assert figures["psrr_10k"] == pytest.approx(28.0, abs=1e-4)
    assert figures["psrr_100k"] == pytest.approx(8.0, abs=1e-4)
    assert figures["psrr_1meg"] == pytest.approx(-12.0, abs=1e-4)
    # least at the top of the band
    assert figures["psrr_worst"] == pytest.approx(-32.0, abs=1e-4)
    assert figures["psrr_worst_hz"] == pytest.approx(1e7, rel=1e-9)


def test_one_pole_between_points():
    # 25 points a decade from 0.8 Hz leaves 1 Hz, 10 kHz and the band ends between points
    frequency = decades(0.8, 12.5e6, 25)
    figures = psrr_sweep(frequency, one_pole(frequency))
    assert figures["psrr_10k"] == pytest.approx(one_pole_rejection(1e4), abs=1e-5)
    assert figures["psrr_1meg"] == pytest.approx(-12.0, abs=1e-5)
    assert figures["psrr_worst"] == pytest.approx(one_pole_rejection(1e7), abs=1e-5)
    assert figures["psrr_worst_hz"] == pytest.approx(1e7, rel=1e-9)
    # the DC figure lies on the flat part, where the curve is not linear in log frequency
    assert figures["psrr_db"] == pytest.approx(one_pole_rejection(1.0), abs=1e-3)


def test_interpolation_is_in_log_frequency():
    figures = psrr_sweep([1.0, 1e7], [-80.0, -10.0], per_decade=1 / 7,
                         points={"psrr_10k": 1e4}, band=(1.0, 1e7))
    assert figures["psrr_10k"] == pytest.approx(40.0, abs=1e-9)


def dips(frequency, first_hz, first_db, second_hz, second_db, flat_db=60.0, width=0.1):
    """Gain of a flat rejection with two dips, each Gaussian in log frequency."""
    rejection = np.full(frequency.size, flat_db)
    for hz, least in ((first_hz, first_db), (second_hz, second_db)):
        rejection -= (flat_db - least) * np.exp(-(((np.log10(frequency) - math.log10(hz)) / width) ** 2))
    return -rejection


@pytest.mark.parametrize("first_hz, first_db, second_hz, second_db, least_hz, least_db", [
    (1.2e3, 20.0, 1.5e6, 25.0, 1.2e3, 20.0),    # deepest dip first
    (1.2e3, 25.0, 1.5e6, 20.0, 1.5e6, 20.0),    # deepest dip second
    (3e2, -3.0, 3e5, -1.0, 3e2, -3.0),        # ripple passed with gain, first
    (3e2, -1.0, 3e5, -3.0, 3e5, -3.0),        # ripple passed with gain, second
])
def test_least_rejection_in_both_orders(first_hz, first_db, second_hz, second_db, least_hz, least_db):
    frequency = np.unique(np.concatenate((decades(1.0, 1e7, 20), [first_hz, second_hz])))
    figures = psrr_sweep(frequency, dips(frequency, first_hz, first_db, second_hz, second_db))
    assert figures["psrr_worst"] == pytest.approx(least_db, abs=1e-9)
    assert figures["psrr_worst_hz"] == pytest.approx(least_hz, rel=1e-9)


def test_least_outside_the_band_is_left_out():
    frequency = decades(0.1, 1e8, 20)
    figures = psrr_sweep(frequency, dips(frequency, 3e7, 5.0, 1e5, 40.0))
    assert figures["psrr_worst"] == pytest.approx(40.0, abs=1e-9)
    assert figures["psrr_worst_hz"] == pytest.approx(1e5, rel=1e-9)


FULL = decades(1.0, 1e7, 20)


@pytest.mark.parametrize("frequency, gain_db, reason", [
    (decades(1.0, 1e6, 20), one_pole(decades(1.0, 1e6, 20)), r"band stop: 1e\+07 Hz outside the sweep"),
    (decades(2.0, 1e7, 20), one_pole(decades(2.0, 1e7, 20)), "psrr_db: 1 Hz outside the sweep"),
    (FULL[::-1], one_pole(FULL[::-1]), "does not rise"),
    (np.concatenate((FULL[:50], FULL[49:])), one_pole(np.concatenate((FULL[:50], FULL[49:]))), "does not rise"),
    (FULL, np.where(FULL == FULL[70], math.nan, one_pole(FULL)), "non-finite"),
    (np.where(FULL == FULL[70], math.inf, FULL), one_pole(FULL), "non-finite"),
    (FULL, one_pole(FULL)[:-1], "against"),
    ([1.0], [-80.0], "1 frequency points, need at least 2"),
    (decades(1.0, 1e7, 10), one_pole(decades(1.0, 1e7, 10)), "too few points"),
    (np.delete(FULL, 80), one_pole(np.delete(FULL, 80)), "too few points"),
    (np.concatenate(([0.0], FULL)), one_pole(np.concatenate(([1.0], FULL))), "not positive"),
    (FULL, ["x"] * FULL.size, "not a number"),
])
def test_bad_psrr_sweep_fails(frequency, gain_db, reason):
    with pytest.raises(ValueError, match=reason):
        psrr_sweep(frequency, gain_db)


def test_psrr_sweep_without_its_gain_column_fails():
    with pytest.raises(ValueError, match="no column 'vdb\\(vref\\)'"):
        read_psrr(CASES / "psrr_no_gain.txt")
    with pytest.raises(ValueError, match="no such file"):
        read_psrr(CASES / "no_such_psrr.txt")


# TABLES

def test_read_table():
    table = read_table(CASES / "settle_table.txt", ["time", "V(VREF)"])
    assert sorted(table) == ["V(VREF)", "time"]
    assert table["time"] == pytest.approx([0.0, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6], abs=1e-15)
    assert table["V(VREF)"] == pytest.approx([0.0, 0.6, 1.205, 1.22, 1.2, 1.2], abs=1e-12)


@pytest.mark.parametrize(
    "name, reason",
    [
        ("table_text_token.txt", "not a number"),
        ("table_short_row.txt", "2 values, header has 3"),
        ("table_no_vref.txt", "no column 'v\\(vref\\)'"),
        ("table_no_header.txt", "no column 'time'"),
        ("table_empty.txt", "empty file"),
        ("table_nan.txt", "non-finite"),
        ("table_inf.txt", "non-finite"),
        ("table_one_row.txt", "1 data row"),
        ("no_such_table.txt", "no such file"),
    ],
)
def test_bad_table_fails(name, reason):
    with pytest.raises(ValueError, match=reason):
        read_table(CASES / name, ["time", "v(vref)"])


# FIGURES

def test_read_figures_from_log():
    figures = read_figures(CASES / "figures_log.txt", ["vref_code8", "t_settle", "span_mv"])
    assert figures == {
        "vref_code8": pytest.approx(1.198, abs=1e-12),
        "t_settle": pytest.approx(1.698156e-05, abs=1e-15),
        "span_mv": pytest.approx(96.0, abs=1e-12),
    }


def test_read_figures_from_text():
    assert read_figures("SPAN_MV = 90.5\ndnl_lsb = 0.04\n", ["span_mv", "dnl_lsb"]) == {
        "span_mv": 90.5,
        "dnl_lsb": 0.04,
    }


def test_unrequested_garble_is_ignored():
    assert read_figures(str(CASES / "figures_garbled.txt"), ["vref_code8"]) == {"vref_code8": 1.198}


@pytest.mark.parametrize(
    "source, name, reason",
    [
        ("figures_log.txt", "t_never", "measure 't_never' failed"),
        ("figures_log.txt", "dnl_lsb", "no value for dnl_lsb"),
        ("figures_garbled.txt", "span_mv", "not a number"),
        ("figures_garbled.txt", "dnl_lsb", "non-finite"),
        ("figures_garbled.txt", "step_min_mv", "unexpected text"),
        ("figures_conflict.txt", "vref_code8", "given twice"),
        ("no_such_log.txt", "vref_code8", "no such file"),
    ],
)
def test_bad_figures_fail(source, name, reason):
    with pytest.raises(ValueError, match=reason):
        read_figures(CASES / source, [name])


# START-UP

STARTUP_COLUMNS = ["time", "v(vref)", "v(xdut.a)", "v(xdut.xcore.e2)", "v(xdut.xcore.n)", "i(vvdd)"]


def startup_case(name, start=10e-6):
    table = read_table(CASES / name, STARTUP_COLUMNS)
    return startup_run(table["time"], table["v(vref)"], -table["i(vvdd)"], 1.2, start)


def test_running_core():
    figures = startup_case("startup_running.txt")
    assert figures["final_v"] == pytest.approx(1.2, abs=1e-12)
    assert figures["level_error_mv"] == pytest.approx(0.0, abs=1e-9)
    # leaves the 12 mV band for the last time between 14 us (1.23 V) and 20 us (1.205 V)
    assert figures["settle_us"] == pytest.approx(14 + 6 * 0.018 / 0.025 - 10, abs=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(5.0, abs=1e-9)
    # 15 uA at 55 us and 16 uA at 60 us
    assert figures["idd_ua"] == pytest.approx(15.5, abs=1e-9)


def test_dead_core():
    figures = startup_case("startup_dead.txt")
    assert figures["final_v"] == pytest.approx(0.002, abs=1e-12)
    assert figures["level_error_mv"] == pytest.approx(1198.0, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(60.0, abs=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(100 * (0.002 - 1.2) / 1.2, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(0.3, abs=1e-9)


def test_dead_core_from_the_ramp_end():
    assert startup_case("startup_dead.txt", start=0.0)["settle_us"] == pytest.approx(70.0, abs=1e-9)


def test_core_settled_off_its_level():
    time = [0.0, 10e-6, 20e-6, 30e-6]
    vref = [0.0, 1.0, 1.1, 1.1]
    figures = startup_run(time, vref, [0.0, 5e-6, 5e-6, 5e-6], 1.2, 10e-6)
    assert figures["level_error_mv"] == pytest.approx(100.0, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(20.0, abs=1e-9)


RUNNING = {"settle_us": 8.0, "level_error_mv": 1.0, "overshoot_pct": 5.0, "idd_ua": 15.0}
DEAD = {"settle_us": 60.0, "level_error_mv": 1198.0, "overshoot_pct": -99.8, "idd_ua": 0.3}


@pytest.mark.parametrize("runs", [[RUNNING, DEAD], [DEAD, RUNNING]])
def test_worst_run_in_both_orders(runs):
    assert startup_worst(runs) == {"settle_us": 60.0, "level_error_mv": 1198.0, "overshoot_pct": 5.0,
                                   "idd_settled_min_ua": 0.3}


def test_tail_mean_and_value_at():
    time = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 4.0, 4.0]
    assert tail_mean(time, v, 2.0) == pytest.approx(3.5, abs=1e-12)
    assert tail_mean(time, v, 0.5) == pytest.approx(4.0, abs=1e-12)
    assert value_at(time, v, 1.5) == pytest.approx(3.0, abs=1e-12)


def test_overshoot_in_both_directions():
    assert overshoot_pct([0.0, 1.32, 1.2], 1.2) == pytest.approx(10.0, abs=1e-9)
    assert overshoot_pct([0.0, 0.6], 1.2) == pytest.approx(-50.0, abs=1e-9)


def test_garbled_startup_table_fails():
    with pytest.raises(ValueError, match="5 values, header has 6"):
        read_table(CASES / "startup_garbled.txt", STARTUP_COLUMNS)
    with pytest.raises(ValueError, match="no such file"):
        read_table(CASES / "no_such_startup.txt", STARTUP_COLUMNS)


@pytest.mark.parametrize(
    "call, reason",
    [
        (lambda: startup_run([0.0, 1.0, 2.0], [0.0, 1.2], [0.0, 1.0, 1.0], 1.2, 0.5), "against"),
        (lambda: startup_run([0.0, 1.0, 2.0], [0.0, 1.2, 1.2], [0.0, 1.0], 1.2, 0.5), "against"),
        (lambda: startup_run([0.0, 1.0, 2.0], [0.0, 0.1, 0.1], [0.0, 1.0, 1.0], 1.2, 3.0), "outside the record"),
        (lambda: startup_run([0.0, 1.0, 2.0], [0.0, 1.2, math.nan], [0.0, 1.0, 1.0], 1.2, 0.5), "non-finite"),
        (lambda: startup_worst([]), "no start-up runs"),
        (lambda: startup_worst([{"settle_us": 1.0}]), "level_error_mv"),
        (lambda: tail_mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 3.0), "outside the record"),
        (lambda: value_at([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 2.5), "outside the record"),
        (lambda: overshoot_pct([0.0, 1.0], 0.0), "must be positive"),
    ],
)
def test_bad_startup_input_fails(call, reason):
    with pytest.raises((ValueError, KeyError), match=reason):
        call()


def test_one_row_table_where_one_point_is_asked_for():
    table = read_table(CASES / "table_one_row.txt", ["time", "v(vref)"], least=1)
    assert table["v(vref)"] == pytest.approx([0.0])
    with pytest.raises(ValueError, match="no column"):
        read_table(CASES / "table_one_row.txt", ["time", "v(vdes)"], least=1)


# LINE STEPS

STEP_TIMES = [0.0, 5e-6, 10e-6, 12e-6, 14e-6, 16e-6, 18e-6, 30e-6, 40e-6]


def step_response(first, second, level=1.2):
    """Vref at level, first above it at 12 us and second at 16 us, back at level from 18 us,
    and far off after the step's end at 30 us."""
    return [level, level, level, level + first, level, level + second, level, level, 2.0]


def step_case(first, second, level=1.2, vdes=1.2):
    return line_step(STEP_TIMES, step_response(first, second, level), 10e-6, 30e-6, vdes)


def test_line_step_with_a_known_peak():
    figures = step_case(0.06, 0.0)
    assert figures["level_v"] == pytest.approx(1.2, abs=1e-12)
    assert figures["peak_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["dip_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["departure_pct"] == pytest.approx(5.0, abs=1e-9)


def test_line_step_with_a_dip_alone():
    figures = step_case(-0.06, 0.0)
    assert figures["peak_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dip_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["departure_pct"] == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize(
    "first, second, peak, dip",
    [
        (-0.06, 0.03, 2.5, 5.0),    # larger dip first
        (0.03, -0.06, 2.5, 5.0),    # larger dip last
        (0.06, -0.03, 5.0, 2.5),    # larger peak first
        (-0.03, 0.06, 5.0, 2.5),    # larger peak last
    ],
)
def test_line_step_takes_the_larger_departure_in_both_orders(first, second, peak, dip):
    figures = step_case(first, second)
    assert figures["peak_pct"] == pytest.approx(peak, abs=1e-9)
    assert figures["dip_pct"] == pytest.approx(dip, abs=1e-9)
    assert figures["departure_pct"] == pytest.approx(max(peak, dip), abs=1e-9)


def test_line_step_level_is_the_mean_before_the_step():
    vref = step_response(0.06, 0.0, level=1.25)
    vref[1] = 1.24
    vref[2] = 1.26
    figures = line_step(STEP_TIMES, vref, 10e-6, 30e-6, 1.2)
    assert figures["level_v"] == pytest.approx(1.25, abs=1e-12)
    # the peak of 1.31 V against 1.25 V, never against Vdes or the value at the step's start
    assert figures["peak_pct"] == pytest.approx(100 * 0.06 / 1.25, abs=1e-9)
    assert figures["dip_pct"] == pytest.approx(0.0, abs=1e-9)


def test_line_step_of_a_dead_core_is_taken_against_vdes():
    figures = step_case(0.012, 0.0, level=0.002)
    assert figures["peak_pct"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize(
    "time, vref, start, end, reason",
    [
        (None, step_response(0.06, 0.0), 10e-6, 30e-6, "one-dimensional"),
        (STEP_TIMES, None, 10e-6, 30e-6, "one-dimensional"),
        ([], [], 10e-6, 30e-6, "need at least 2"),
        (STEP_TIMES, ["1.2"] * 9, 10e-6, 30e-6, "is not a number"),
        (STEP_TIMES, step_response(0.06, math.nan), 10e-6, 30e-6, "non-finite"),
        (STEP_TIMES, step_response(0.06, 0.0)[:8], 10e-6, 30e-6, "against"),
        (STEP_TIMES[:7], step_response(0.06, 0.0)[:7], 10e-6, 30e-6, "outside the record"),
        (STEP_TIMES, step_response(0.06, 0.0), 10e-6, 41e-6, "outside the record"),
        (STEP_TIMES, step_response(0.06, 0.0), 4e-6, 30e-6, "outside the record"),
        (STEP_TIMES, step_response(0.06, 0.0), 30e-6, 30e-6, "outside the record"),
        (STEP_TIMES[:3] + [11e-6, 10e-6] + STEP_TIMES[5:], step_response(0.06, 0.0), 10e-6, 30e-6,
         "not strictly increasing"),
    ],
)
def test_bad_line_step_input_fails(time, vref, start, end, reason):
    with pytest.raises(ValueError, match=reason):
        line_step(time, vref, start, end, 1.2)


def test_line_step_needs_a_span_before_and_a_positive_vdes():
    with pytest.raises(ValueError, match="must be positive"):
        line_step(STEP_TIMES, step_response(0.06, 0.0), 10e-6, 30e-6, 1.2, before=0.0)
    with pytest.raises(ValueError, match="vdes"):
        line_step(STEP_TIMES, step_response(0.06, 0.0), 10e-6, 30e-6, 0.0)


def test_record_cut_at_a_sample_and_between_samples():
    table = {"time": np.array([0.0, 1e-6, 2e-6, 3e-6]), "v": np.array([0.0, 2.0, 4.0, 8.0])}
    cut = up_to(table, 2e-6)
    assert list(cut["time"]) == pytest.approx([0.0, 1e-6, 2e-6], abs=1e-18)
    assert list(cut["v"]) == pytest.approx([0.0, 2.0, 4.0], abs=1e-12)
    cut = up_to(table, 2.5e-6)
    assert list(cut["v"]) == pytest.approx([0.0, 2.0, 4.0, 6.0], abs=1e-12)
    assert cut["time"][-1] == 2.5e-6


def test_record_cut_replaces_a_sample_just_before_its_end():
    table = {"time": np.array([0.0, 50e-6, 99.99999999999e-6, 120e-6]), "v": np.array([0.0, 1.0, 1.0, 3.0])}
    cut = up_to(table, 100e-6)
    assert list(cut["time"]) == [0.0, 50e-6, 100e-6]
    assert cut["v"][-1] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize(
    "table, end, reason",
    [
        ({"v": [0.0, 1.0]}, 0.5, "no column 'time'"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0]}, 0.5, "against"),
        ({"time": [0.0, 1.0, 1.0], "v": [0.0, 1.0, 2.0]}, 0.5, "not strictly increasing"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0, 2.0]}, 2.5, "outside the record"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0, 2.0]}, 0.0, "outside the record"),
    ],
)
def test_bad_record_cut_fails(table, end, reason):
    with pytest.raises(ValueError, match=reason):
        up_to(table, end)


def test_window_between_samples_and_at_samples():
    table = {"time": np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6]), "v": np.array([0.0, 2.0, 4.0, 6.0, 8.0])}
    cut = window(table, 1.5e-6, 3.5e-6)
    assert list(cut["time"]) == pytest.approx([1.5e-6, 2e-6, 3e-6, 3.5e-6], abs=1e-18)
    assert list(cut["v"]) == pytest.approx([3.0, 4.0, 6.0, 7.0], abs=1e-12)
    cut = window(table, 1e-6, 3e-6)
    assert list(cut["time"]) == pytest.approx([1e-6, 2e-6, 3e-6], abs=1e-18)
    assert list(cut["v"]) == pytest.approx([2.0, 4.0, 6.0], abs=1e-12)


def test_window_replaces_samples_just_inside_its_ends():
    table = {"time": np.array([0.0, 9.9999999999e-06, 15e-6, 20.00000000001e-6, 30e-6]),
             "v": np.array([0.0, 1.0, 2.0, 3.0, 4.0])}
    cut = window(table, 10e-6, 20e-6)
    assert list(cut["time"]) == [10e-6, 15e-6, 20e-6]


@pytest.mark.parametrize(
    "table, begin, end, reason",
    [
        ({"v": [0.0, 1.0]}, 0.0, 0.5, "no column 'time'"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0]}, 0.0, 0.5, "against"),
        ({"time": [0.0, 1.0, 1.0], "v": [0.0, 1.0, 2.0]}, 0.0, 0.5, "not strictly increasing"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, "1", 2.0]}, 0.0, 0.5, "is not a number"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0, 2.0]}, -0.5, 1.5, "outside the record"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0, 2.0]}, 0.5, 2.5, "outside the record"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0, 2.0]}, 1.5, 0.5, "outside the record"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0, 2.0]}, 1.0, 1.0, "outside the record"),
        ({"time": [0.0, 1.0, 2.0], "v": [0.0, 1.0, 2.0]}, math.nan, 1.0, "non-finite"),
    ],
)
def test_bad_window_fails(table, begin, end, reason):
    with pytest.raises(ValueError, match=reason):
        window(table, begin, end)


# INJECTOR

INJECTOR_TIMES = [1e-6 * at for at in range(11)]
# 4 uA at 3 us, falling through 0.4 uA between 5 us (1 uA) and 6 us (0.2 uA), at 5.75 us
INJECTION = [0.0, 0.0, 2e-6, 4e-6, 3e-6, 1e-6, 0.2e-6, 0.1e-6, 0.05e-6, 0.05e-6, 0.05e-6]
# 1.1 uA at 5.75 us, 2 uA over the last 2 us
CORE_RAMP = [0.0, 0.0, 0.0, 0.0, 0.4e-6, 0.8e-6, 1.2e-6, 1.6e-6, 2e-6, 2e-6, 2e-6]


def injector_case(injector, core=CORE_RAMP, **options):
    return injector_run(INJECTOR_TIMES, injector, core, tail=2e-6, **options)


def test_injector_with_a_known_release():
    figures = injector_case(INJECTION)
    assert figures["injected"] == 1
    assert figures["peak_na"] == pytest.approx(4000.0, abs=1e-9)
    assert figures["end_na"] == pytest.approx(50.0, abs=1e-9)
    assert figures["release_fraction"] == pytest.approx(1.1 / 2.0, abs=1e-9)


def test_injector_lets_go_at_its_fall_after_the_peak_not_at_its_rise():
    # A second pulse after the release and a slow rise to the peak leave the release where it was
    injector = INJECTION[:8] + [3e-6, 0.05e-6, 0.05e-6]
    assert injector_case(injector)["release_fraction"] == pytest.approx(0.55, abs=1e-9)
    # At 30% the injector lets go between 4 us (3 uA) and 5 us (1 uA), at 4.9 us
    figures = injector_case(INJECTION, let_go=0.3)
    assert figures["release_fraction"] == pytest.approx((0.4 + 0.9 * 0.4) / 2.0, abs=1e-9)


def test_injector_current_that_the_start_up_circuit_sources_is_negative():
    hold = [-5e-6] * 3 + INJECTION[3:8] + [-20e-9] * 3
    figures = injector_case(hold)
    assert figures["end_na"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["release_fraction"] == pytest.approx(0.55, abs=1e-9)


def test_window_without_injection():
    figures = injector_case([0.0, 20e-9, 90e-9, 60e-9, 30e-9, 10e-9, 5e-9, 5e-9, 5e-9, 5e-9, 5e-9])
    assert figures["injected"] == 0
    assert figures["release_fraction"] is None
    assert figures["peak_na"] == pytest.approx(90.0, abs=1e-9)
    assert figures["end_na"] == pytest.approx(5.0, abs=1e-9)


def test_injector_that_never_lets_go():
    figures = injector_case([0.0, 1e-6, 2e-6, 4e-6, 3e-6, 2e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6])
    assert figures["injected"] == 1
    assert figures["release_fraction"] == math.inf
    assert figures["end_na"] == pytest.approx(1000.0, abs=1e-9)


def test_injector_with_a_dead_core_has_no_finite_fraction():
    assert injector_case(INJECTION, core=[0.0] * 11)["release_fraction"] == math.inf


@pytest.mark.parametrize(
    "time, injector, core, options, reason",
    [
        (INJECTOR_TIMES, INJECTION[:10], CORE_RAMP, {}, "against"),
        (INJECTOR_TIMES, INJECTION, CORE_RAMP[:10], {}, "against"),
        (INJECTOR_TIMES, INJECTION[:5] + [math.nan] + INJECTION[6:], CORE_RAMP, {}, "non-finite"),
        (INJECTOR_TIMES, INJECTION, CORE_RAMP[:5] + ["1e-6"] + CORE_RAMP[6:], {}, "is not a number"),
        (INJECTOR_TIMES[:3] + INJECTOR_TIMES[2:10], INJECTION, CORE_RAMP, {}, "not strictly increasing"),
        (INJECTOR_TIMES, INJECTION, CORE_RAMP, {"tail": 20e-6}, "outside the record"),
        (INJECTOR_TIMES, INJECTION, CORE_RAMP, {"least": 0.0}, "must be positive"),
        (INJECTOR_TIMES, INJECTION, CORE_RAMP, {"let_go": 1.0}, "between 0 and 1"),
        ([], [], [], {}, "need at least 2"),
    ],
)
def test_bad_injector_input_fails(time, injector, core, options, reason):
    with pytest.raises(ValueError, match=reason):
        injector_run(time, injector, core, **{"tail": 2e-6, **options})


EARLY = {"injected": 1, "release_fraction": 0.25, "end_na": 3.0}
LATE = {"injected": 1, "release_fraction": 0.75, "end_na": -12.0}
IDLE = {"injected": 0, "release_fraction": None, "end_na": 8.0}


@pytest.mark.parametrize("runs", [[EARLY, LATE, IDLE], [IDLE, LATE, EARLY], [LATE, IDLE, EARLY]])
def test_injector_worst_in_every_order(runs):
    assert injector_worst(runs) == {"release_fraction_min": 0.25, "release_fraction_max": 0.75,
                                    "injector_end_na": 12.0}


def test_injector_worst_takes_the_end_of_a_run_without_injection():
    assert injector_worst([EARLY, {**IDLE, "end_na": -40.0}])["injector_end_na"] == 40.0


def test_injector_worst_keeps_an_injector_that_never_let_go():
    assert injector_worst([EARLY, {**LATE, "release_fraction": math.inf}])["release_fraction_max"] == math.inf


@pytest.mark.parametrize(
    "runs, reason",
    [
        ([], "no injector runs"),
        ([IDLE, IDLE], "no run injected"),
        ([EARLY, {"injected": 1, "end_na": 1.0}], "release_fraction"),
        ([EARLY, {"injected": 1, "release_fraction": 0.5}], "end_na"),
    ],
)
def test_bad_injector_runs_fail(runs, reason):
    with pytest.raises((ValueError, KeyError), match=reason):
        injector_worst(runs)


# INJECTOR WITH A HOLD
# The same injection sampled every 10 ns, with a spike of a few nanoseconds

FINE_TIMES = np.arange(0, 10.001e-6, 10e-9)


def fine(values):
    return np.interp(FINE_TIMES, INJECTOR_TIMES, values)


def with_spike(values, at, height):
    spiked = np.array(values)
    spiked[int(round(at / 10e-9))] = height
    return spiked


def test_a_held_injector_gives_the_known_release():
    figures = injector_run(FINE_TIMES, fine(INJECTION), fine(CORE_RAMP), tail=2e-6, hold=100e-9)
    # The best 100 ns stretch starts at 2.97 us, 2 uA/us up and 1 uA/us down from 4 uA
    assert figures["peak_na"] == pytest.approx(3930.0, abs=1.0)
    # The current stays below 0.39 uA from about 5.76 us
    assert figures["release_fraction"] == pytest.approx(1.1 / 2.0, abs=0.01)


def test_a_spike_before_the_injection_is_no_peak():
    spiked = with_spike(fine(INJECTION), 1.0e-6, 20e-6)
    figures = injector_run(FINE_TIMES, spiked, fine(CORE_RAMP), tail=2e-6, hold=100e-9)
    assert figures["peak_na"] == pytest.approx(3930.0, abs=1.0)
    assert figures["release_fraction"] == pytest.approx(0.55, abs=0.01)
    # Without the hold the spike is the peak, and the injector lets go at once
    bare = injector_run(FINE_TIMES, spiked, fine(CORE_RAMP), tail=2e-6)
    assert bare["peak_na"] == pytest.approx(20000.0, abs=1.0)
    assert bare["release_fraction"] < 0.1


def test_a_notch_in_the_injection_does_not_let_it_go():
    notched = with_spike(fine(INJECTION), 3.5e-6, 0.0)
    figures = injector_run(FINE_TIMES, notched, fine(CORE_RAMP), tail=2e-6, hold=100e-9)
    assert figures["release_fraction"] == pytest.approx(0.55, abs=0.01)


@pytest.mark.parametrize("hold", [-1e-9, 20e-6])
def test_a_hold_outside_the_record_fails(hold):
    with pytest.raises(ValueError, match="hold"):
        injector_run(FINE_TIMES, fine(INJECTION), fine(CORE_RAMP), tail=2e-6, hold=hold)
