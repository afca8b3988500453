import math

import numpy as np
import pytest

from hantap import loop_step
from hantap.loop_step import (
    damping_from_overshoot,
    damping_from_peaks,
    phase_margin_deg,
    response_figures,
    step_figures,
    worst_response,
)

NATURAL_HZ = 400e3
START = 20e-6
STOP = 60e-6


def second_order(time, damping, natural_hz=NATURAL_HZ, start=START):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), stepped at start."""
    wn = 2 * math.pi * natural_hz
    after = np.clip(time - start, 0, None)
    if damping < 1:
        wd = wn * math.sqrt(1 - damping ** 2)
        ringing = np.cos(wd * after) + damping / math.sqrt(1 - damping ** 2) * np.sin(wd * after)
        return 1 - np.exp(-damping * wn * after) * ringing
    fast, slow = (wn * (damping + sign * math.sqrt(damping ** 2 - 1)) for sign in (1, -1))
    return 1 - (fast * np.exp(-slow * after) - slow * np.exp(-fast * after)) / (fast - slow)


def crossover_margin_deg(damping, natural_hz=NATURAL_HZ):
    """Phase margin of wn^2 / (s (s + 2 zeta wn)), found by bisection on |T| = 1."""
    wn = 2 * math.pi * natural_hz
    low, high = 1e-3 * wn, 1e3 * wn
    for _ in range(200):
        middle = math.sqrt(low * high)
        if wn ** 2 / (middle * math.hypot(middle, 2 * damping * wn)) > 1:
            low = middle
        else:
            high = middle
    return 90 - math.degrees(math.atan2(low, 2 * damping * wn))


def grid(step=10e-9):
    return np.arange(0, STOP + step / 2, step)


# KNOWN ANSWERS

@pytest.mark.parametrize("damping, margin", [(0.3, 33.27), (0.5, 51.83), (0.7, 65.16)])
def test_textbook_margins(damping, margin):
    assert phase_margin_deg(damping) == pytest.approx(margin, abs=0.01)
    assert phase_margin_deg(damping) == pytest.approx(crossover_margin_deg(damping), abs=1e-6)


@pytest.mark.parametrize("damping", [0.25, 0.45, 0.6, 0.75])
def test_second_order_step_gives_its_margin(damping):
    time = grid()
    figures = response_figures(time, 0.4 + 7e-3 * second_order(time, damping), START, STOP)
    assert figures["settled"] == 1
    assert figures["damping"] == pytest.approx(damping, abs=1e-4)
    assert figures["pm_deg"] == pytest.approx(crossover_margin_deg(damping), abs=0.02)
    overshoot = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot, rel=1e-4)
    assert figures["undershoot_pct"] == pytest.approx(figures["second_order_undershoot_pct"], rel=1e-3)
    peak = math.pi / (2 * math.pi * NATURAL_HZ * math.sqrt(1 - damping ** 2))
    assert figures["peak_us"] == pytest.approx(1e6 * peak, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(7.0, rel=1e-9)


def test_falling_step_reads_as_the_rising_one():
    time = grid()
    rising = response_figures(time, 1 + 5e-3 * second_order(time, 0.5), START, STOP)
    falling = response_figures(time, 1 - 5e-3 * second_order(time, 0.5), START, STOP)
    assert falling["pm_deg"] == pytest.approx(rising["pm_deg"], abs=1e-9)
    assert falling["step_mv"] == pytest.approx(-5.0, rel=1e-9)


def test_coarse_uneven_samples_keep_the_margin():
    # About 50 ns between points, as a transient with a 50 ns print step leaves them.
    rng = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(30e-9, 70e-9, 1500))))
    time = time[time <= STOP + 1e-6]
    figures = response_figures(time, second_order(time, 0.5), START, STOP)
    assert figures["pm_deg"] == pytest.approx(crossover_margin_deg(0.5), abs=0.3)


def test_half_the_damping_is_caught():
    time = grid()
    low = response_figures(time, second_order(time, 0.3), START, STOP)["pm_deg"]
    high = response_figures(time, second_order(time, 0.6), START, STOP)["pm_deg"]
    assert high - low > 20


# DECAY OF PEAKS

def test_decaying_peaks_in_both_orders():
    decaying = [1.0, -0.4, 0.16, -0.064]
    ratio = math.log(1 / 0.4)
    assert damping_from_peaks(decaying) == pytest.approx(ratio / math.hypot(math.pi, ratio), rel=1e-12)
    assert damping_from_peaks(decaying[::-1]) == pytest.approx(-damping_from_peaks(decaying), rel=1e-12)
    assert phase_margin_deg(damping_from_peaks(decaying[::-1])) < 0


def test_overshoot_is_the_first_decay():
    assert damping_from_overshoot(0.163) == pytest.approx(damping_from_peaks([-1.0, 0.163]), rel=1e-12)
    assert damping_from_overshoot(0.163) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_response_in_both_orders(first, second):
    responses = [{"pm_deg": 61.0, "tag": "up"}, {"pm_deg": 57.5, "tag": "down"}]
    assert worst_response([responses[first], responses[second]])["tag"] == "down"


def test_sustained_ringing_has_no_margin():
    time = grid()
    value = 1.0 + 0.3 * np.sin(2 * math.pi * 400e3 * time) + 1e-3 * (time > START)
    figures = response_figures(time, value, START, STOP)
    assert figures["settled"] == 0
    assert abs(figures["pm_deg"]) < 1


def test_growing_ringing_has_a_negative_margin():
    time = grid()
    value = 1.0 + 1e-3 * np.exp(time / 10e-6) * np.sin(2 * math.pi * 400e3 * time)
    assert response_figures(time, value, START, STOP)["pm_deg"] < -1


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("damping", [1.2, 2.0])
def test_response_without_ringing_fails(damping):
    time = grid()
    with pytest.raises(ValueError, match="does not ring"):
        response_figures(time, second_order(time, damping), START, STOP)


def test_first_order_response_fails():
    time = grid()
    value = 1 - np.exp(-np.clip(time - START, 0, None) / 1e-6)
    with pytest.raises(ValueError, match="does not ring"):
        response_figures(time, value, START, STOP)


def test_flat_response_fails():
    time = grid()
    with pytest.raises(ValueError, match="no step"):
        response_figures(time, np.full(time.size, 0.9), START, STOP)


def test_garbled_waveforms_fail():
    time = grid()
    value = second_order(time, 0.5)
    broken = value.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        response_figures(time, broken, START, STOP)
    with pytest.raises(ValueError, match="points against"):
        response_figures(time[:-1], value, START, STOP)
    backwards = time.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    with pytest.raises(ValueError, match="does not rise"):
        response_figures(backwards, value, START, STOP)
    with pytest.raises(ValueError, match="not a number"):
        response_figures(list(time), ["x"] * time.size, START, STOP)


def test_window_outside_the_data_fails():
    time = grid()
    value = second_order(time, 0.5)
    with pytest.raises(ValueError, match="do not fit"):
        response_figures(time, value, START, STOP + 1e-6)
    with pytest.raises(ValueError, match="do not fit"):
        response_figures(time[time > 18e-6], value[time > 18e-6], START, STOP)


@pytest.mark.parametrize("peaks, reason", [
    ([0.2], "need at least 2"),
    ([], "need at least 2"),
    ([0.3, 0.1], "do not alternate"),
    ([0.3, 0.0, 0.1], "do not alternate"),
    ([0.3, float("nan")], "non-finite"),
    ("0.3 -0.1", "one-dimensional"),
])
def test_bad_peaks_fail(peaks, reason):
    with pytest.raises(ValueError, match=reason):
        damping_from_peaks(peaks)


@pytest.mark.parametrize("overshoot", [0.0, -0.05, float("nan"), "0.1", None])
def test_bad_overshoot_fails(overshoot):
    with pytest.raises(ValueError):
        damping_from_overshoot(overshoot)


def test_bad_damping_fails():
    with pytest.raises(ValueError):
        phase_margin_deg(float("inf"))
    with pytest.raises(ValueError):
        worst_response([])


# BENCH TABLE

def bench_table(damping=0.5):
    time = grid(20e-9) * 2 + 40e-6
    up, down = (start * 1e-6 for start in loop_step.STEPS_US)
    out1 = 0.9 + 6e-3 * (second_order(time, damping, start=up) - second_order(time, damping, start=down))
    return {"time": time, "v(xdut.out1)": out1, "v(vg)": np.full(time.size, 2.1),
            "v(vref)": np.full(time.size, 1.2), "v(xdut.tap)": np.full(time.size, 0.7001),
            "v(xdut.a)": np.full(time.size, 0.7)}


def test_bench_figures_take_the_worst_step():
    figures = step_figures(bench_table())
    assert figures["pm_deg"] == pytest.approx(crossover_margin_deg(0.5), abs=0.05)
    assert figures["pm_up_deg"] == pytest.approx(figures["pm_down_deg"], abs=0.05)
    assert figures["settled"] == 1
    assert figures["loop_error_mv"] == pytest.approx(0.1, rel=1e-6)
    assert figures["vref_v"] == pytest.approx(1.2)
    assert all(np.isfinite(value) for value in figures.values())


def test_bench_table_without_the_first_step_fails():
    table = bench_table()
    late = table["time"] > 78e-6
    with pytest.raises(ValueError):
        step_figures({name: trace[late] for name, trace in table.items()})


def write_traces(path, table, skip=None):
    names = [name for name in ["time"] + loop_step.TRACES if name != skip]
    rows = [" ".join(names)] + [" ".join(f"{table[name][row]:.12e}" for name in names)
                                for row in range(table["time"].size)]
    path.write_text("\n".join(rows) + "\n")


def test_traces_read_back(tmp_path):
    write_traces(tmp_path / "loop_step.txt", bench_table())
    figures = step_figures(loop_step.read_traces(tmp_path / "loop_step.txt"))
    assert figures["pm_deg"] == pytest.approx(crossover_margin_deg(0.5), abs=0.05)


def test_missing_or_garbled_traces_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        loop_step.read_traces(tmp_path / "loop_step.txt")
    write_traces(tmp_path / "short.txt", bench_table(), skip="v(xdut.out1)")
    with pytest.raises(ValueError, match="no column"):
        loop_step.read_traces(tmp_path / "short.txt")
    write_traces(tmp_path / "garbled.txt", bench_table())
    text = (tmp_path / "garbled.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        loop_step.read_traces(tmp_path / "garbled.txt")


def test_step_circuit(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.32")
    text = loop_step.step_circuit()
    assert ".subckt hantap_step VDD VDDD VSS TRIM3 TRIM2 TRIM1 TRIM0 PD VREF VG\n" in text
    assert "XDUT vdd vddd 0 trim3 trim2 trim1 trim0 pd vref vg hantap_step\n" in text
    assert "ISTEP 0 vg PWL(0 0 80u 0 80.1u 50n 100u 50n 100.1u 0)" in text
    assert "VTRIM3 trim3_src 0 DC 1.32 PWL(0 0 10u 1.32)" in text
    assert "VTRIM0 trim0_src 0 DC 0 PWL(0 0 10u 0)" in text
