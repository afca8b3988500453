import math
import sys

import numpy as np

from hantap import measure
from hantap.benches import check_supply, emit, held_pins, inline_dut, replace_once
from hantap.spice import BENCHES, STEP, Session

STEP_NA = 50            # into VG, 2.5% of the 2 uA output stage
EDGE_US = 0.1
STEPS_US = (80, 100)    # up once the power-up has settled, then back to zero
STOP_US = 120
TAIL_US = 5
SETTLED = 0.01          # tail peak to peak, of the step
RIPPLE = 1e-3           # of the step (or of the swing when unsettled), below which a lobe is ignored
SMALLEST_STEP = 1e-6    # of the level, below which a step is rounding
TRACES = ["v(vg)", "v(vref)", "v(xdut.out1)", "v(xdut.tap)", "v(xdut.a)"]


# MEASUREMENT

def waveform(time, value, name):
    """Time and value as float vectors, time strictly rising."""
    time, value = measure.paired(time, value, "time", name, 5)
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time does not rise at every point")
    return time, value


def window_mean(time, value, start, stop, what):
    inside = (time >= start) & (time < stop)
    if not inside.any():
        raise ValueError(f"no {what} points between {start * 1e6:g} and {stop * 1e6:g} us")
    return float(value[inside].mean())


def lobes(time, deviation, ripple):
    """Extreme of each excursion of deviation to one side of zero, as (time, value) pairs.

    A lobe starts only when the deviation passes ripple on the other side, so numerical
    ripple around zero neither splits a lobe nor makes one. Each sampled extreme is
    refined by a parabola through it and its neighbours.
    """
    found = []
    current = None
    for index, point in enumerate(deviation):
        if abs(point) < ripple:
            continue
        if current is None or np.sign(point) != np.sign(deviation[current]):
            if current is not None:
                found.append(current)
            current = index
        elif abs(point) > abs(deviation[current]):
            current = index
    if current is not None:
        found.append(current)
    return [vertex(time, deviation, index) for index in found]


def vertex(time, value, index):
    if index == 0 or index == len(value) - 1:
        return float(time[index]), float(value[index])
    around = slice(index - 1, index + 2)
    centre = time[index]
    a, b, c = np.polyfit(time[around] - centre, value[around], 2)
    if a == 0 or not time[index - 1] <= centre - b / (2 * a) <= time[index + 1]:
        return float(time[index]), float(value[index])
    return float(centre - b / (2 * a)), float(c - b * b / (4 * a))


def damping_from_peaks(peaks):
    """Damping ratio from successive extremes of a ringing response, half a period apart.

    A second-order response loses exp(-pi*zeta/sqrt(1 - zeta**2)) of its deviation every
    half period. A growing sequence gives a negative damping.
    """
    peaks = measure.as_vector(peaks, "peaks")
    if peaks.size < 2:
        raise ValueError(f"{peaks.size} peak(s), need at least 2 to read a decay")
    if np.any(peaks == 0) or np.any(np.sign(peaks[1:]) == np.sign(peaks[:-1])):
        raise ValueError(f"peaks {peaks.tolist()} do not alternate about the final value")
    decrement = math.log(abs(peaks[0]) / abs(peaks[-1])) / (peaks.size - 1)
    return decrement / math.hypot(math.pi, decrement)


def damping_from_overshoot(overshoot):
    """Damping ratio of a second-order step response from its overshoot, as a fraction."""
    overshoot = float(measure.as_number(overshoot, "overshoot"))
    if overshoot <= 0:
        raise ValueError(f"overshoot {overshoot}: a response without overshoot does not ring")
    return damping_from_peaks([-1.0, overshoot])


def phase_margin_deg(damping):
    """Phase margin of the loop T(s) = wn^2 / (s (s + 2 zeta wn)) whose closed loop has this damping."""
    damping = float(measure.as_number(damping, "damping"))
    crossover = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan2(2 * damping, crossover))


def response_figures(time, value, start, stop, tail=TAIL_US * 1e-6):
    """Figures of the response to a step at start, taken up to stop.

    The level before start is 0 and the mean over the last tail before stop is 1. A
    settled response gives its damping from the overshoot. One that does not settle
    within SETTLED of the step gives it from the decay of its own peaks.
    """
    time, value = waveform(time, value, "response")
    if not time[0] <= start - tail or not stop <= time[-1] or not start + tail < stop:
        raise ValueError(f"the step at {start * 1e6:g} us and its window to {stop * 1e6:g} us "
                         f"do not fit the data from {time[0] * 1e6:g} to {time[-1] * 1e6:g} us")
    base = window_mean(time, value, start - tail, start, "level before the step")
    level = window_mean(time, value, stop - tail, stop, "settled")
    inside = (time >= start) & (time <= stop)
    after, response = time[inside] - start, value[inside]
    tail_span = np.ptp(response[after >= stop - start - tail])
    height = level - base
    if not abs(height) > SMALLEST_STEP * max(abs(base), abs(level)):
        raise ValueError(f"the response ends where it began ({base} against {level}), so there is no step to read")
    settled = tail_span <= SETTLED * abs(height)

    if not settled:
        # The first and last lobes are left out because the window cuts them short. The
        # decay is read between lobes of one sign, which an uneven swing cannot bias.
        deviation = response - level
        peaks = [peak for _, peak in lobes(after, deviation, RIPPLE * np.ptp(deviation))][1:-1]
        if len(peaks) % 2 == 0:
            peaks = peaks[:-1]
        damping = damping_from_peaks(peaks)
        return {"settled": 0.0, "damping": damping, "pm_deg": phase_margin_deg(damping)}

    normalised = (response - base) / height
    extremes = lobes(after, normalised - 1, RIPPLE)
    if not extremes or extremes[0][1] >= 0:
        raise ValueError("the response starts beyond its final level, which is no step response")
    if len(extremes) < 2:
        raise ValueError("the response settles without overshoot, so it does not ring and "
                         "its damping cannot be read")
    peak_time, overshoot = extremes[1]
    undershoot = max(0.0, 1 - float(normalised[after >= peak_time].min()))
    damping = damping_from_overshoot(overshoot)
    return {"settled": 1.0, "damping": damping, "pm_deg": phase_margin_deg(damping),
            "overshoot_pct": 100 * overshoot, "undershoot_pct": 100 * undershoot,
            "second_order_undershoot_pct": 100 * overshoot ** 2, "peak_us": 1e6 * peak_time,
            "step_mv": 1e3 * height}


def worst_response(responses):
    if not responses:
        raise ValueError("no responses to compare")
    return min(responses, key=lambda figures: figures["pm_deg"])


# BENCH
# A current step into VG after a power-up from zero needs no operating point, and reaches
# corners where the loop bench finds none. OUT1 settles at the step over the gm of the
# output device and carries the closed loop's response.

def step_circuit():
    """The top with VG brought out to a bench current source, code 8 on the pins."""
    top = (BENCHES.parent / "ip" / "hantap.spice").read_text()
    top = replace_once(top, ".subckt hantap VDD VDDD VSS TRIM3 TRIM2 TRIM1 TRIM0 PD VREF\n",
                       ".subckt hantap_step VDD VDDD VSS TRIM3 TRIM2 TRIM1 TRIM0 PD VREF VG\n")
    top = replace_once(top, ".ends hantap", ".ends hantap_step")
    pins = replace_once(inline_dut(top, "hantap_step"), "vref hantap_step\n", "vref vg hantap_step\n")
    up, down = STEPS_US
    points = f"0 0 {up}u 0 {up + EDGE_US:g}u {STEP_NA}n {down}u {STEP_NA}n {down + EDGE_US:g}u 0"
    return f"{pins}{held_pins(8)}\nISTEP 0 vg PWL({points})"


def step_figures(table):
    time = table["time"]
    responses = []
    for start, stop in zip(STEPS_US, STEPS_US[1:] + (STOP_US,)):
        responses.append(response_figures(time, table["v(xdut.out1)"], start * 1e-6, stop * 1e-6))
    worst = worst_response(responses)

    first = STEPS_US[0] * 1e-6
    before = (time >= first - TAIL_US * 1e-6) & (time < first)
    if not before.any():
        raise ValueError(f"no points in the {TAIL_US} us before the step")
    during = (time >= first) & (time < STEPS_US[1] * 1e-6)
    figures = dict(worst)
    figures["pm_up_deg"], figures["pm_down_deg"] = (response["pm_deg"] for response in responses)
    figures["settled"] = min(response["settled"] for response in responses)
    figures["loop_error_mv"] = 1e3 * float(np.max(np.abs(table["v(xdut.tap)"][before] - table["v(xdut.a)"][before])))
    figures["vref_v"] = float(table["v(vref)"][before].mean())
    for name in ("vg", "vref"):
        trace = table[f"v({name})"]
        figures[f"{name}_swing_mv"] = 1e3 * float(np.max(np.abs(trace[during] - trace[before].mean())))
    return figures


def loop_step(session):
    control = f"""
set wr_vecnames
set wr_singlescale
tran {STEP} {STOP_US}u uic
meas tran vdd_check find v(vdd) at={STOP_US}u
wrdata loop_step.txt {' '.join(TRACES)}
"""
    log = session.transient("loop_step", session.deck("loop step", step_circuit(), control))
    check_supply(log)
    emit(step_figures(read_traces(session.folder / "loop_step.txt")))


def read_traces(path):
    return measure.read_table(path, ["time"] + TRACES)


def main():
    try:
        loop_step(Session())
    except (RuntimeError, ValueError) as error:
        sys.exit(f"loop_step: {error}")


if __name__ == "__main__":
    main()
