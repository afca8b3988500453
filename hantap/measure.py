import math
import numbers
import re
from pathlib import Path

import numpy as np

CODES = 16
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = {"nan", "inf", "infinity"}
FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)(.*)$")


# PARSING

def parse_number(token, where):
    word = token.strip()
    if word.lstrip("+-").lower() in NON_FINITE:
        raise ValueError(f"{where}: non-finite value '{word}'")
    if not NUMBER.fullmatch(word):
        raise ValueError(f"{where}: '{word}' is not a number")
    return float(word)


def as_vector(values, name):
    if isinstance(values, (str, bytes)) or np.ndim(values) != 1:
        raise ValueError(f"{name}: expected a one-dimensional sequence of numbers")
    for index, item in enumerate(values):
        if isinstance(item, (bool, np.bool_)) or not isinstance(item, numbers.Real):
            raise ValueError(f"{name}[{index}]: {item!r} is not a number")
    vector = np.array(values, dtype=float)
    bad = np.flatnonzero(~np.isfinite(vector))
    if bad.size:
        raise ValueError(f"{name}[{bad[0]}]: non-finite value {vector[bad[0]]}")
    return vector


def paired(abscissa, values, abscissa_name, values_name, least):
    abscissa = as_vector(abscissa, abscissa_name)
    values = as_vector(values, values_name)
    if abscissa.size != values.size:
        raise ValueError(f"{abscissa.size} {abscissa_name} points against {values.size} {values_name} values")
    if abscissa.size < least:
        raise ValueError(f"{abscissa.size} {abscissa_name} points, need at least {least}")
    return abscissa, values


def as_number(value, name, kind=numbers.Real):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, kind):
        raise ValueError(f"{name}: {value!r} is not a number")
    if not np.isfinite(value):
        raise ValueError(f"{name}: non-finite value {value}")
    return value


# TABLES AND LOGS

def read_table(path, columns, least=2):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if isinstance(columns, str):
        columns = [columns]
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, words) for number, words in enumerate(lines, start=1) if words]
    if not lines:
        raise ValueError(f"{path}: empty file")

    (_, header), rows = lines[0], lines[1:]
    names = [name.lower() for name in header]
    index = {}
    for column in columns:
        hits = [i for i, name in enumerate(names) if name == column.lower()]
        if not hits:
            raise ValueError(f"{path}: no column '{column}' in header {' '.join(header)}")
        if len(hits) > 1:
            raise ValueError(f"{path}: column '{column}' appears {len(hits)} times in the header")
        index[column] = hits[0]

    if len(rows) < least:
        raise ValueError(f"{path}: {len(rows)} data row(s), need at least {least}")
    data = np.empty((len(rows), len(header)))
    for row, (number, words) in enumerate(rows):
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} values, header has {len(header)}")
        for column, word in enumerate(words):
            data[row, column] = parse_number(word, f"{path}:{number}")

    return {column: data[:, position].copy() for column, position in index.items()}


def read_figures(source, names):
    """Values of 'name = number' lines from ngspice print, echo or meas output.

    source is a Path, a file name, or the text itself (any string holding a
    newline or '=').  Names match without regard to case.
    """
    if isinstance(source, Path) or ("\n" not in source and "=" not in source):
        path = Path(source)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        text, where = path.read_text(), str(path)
    else:
        text, where = source, "figures"

    if isinstance(names, str):
        names = [names]
    wanted = {name.lower(): name for name in names}
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        # A failed measure keeps any earlier value, so its error line must win over a later echo.
        failure = re.match(r"\s*Error:\s*measure\s+(\S+)", line, re.IGNORECASE)
        if failure and failure.group(1).lower() in wanted:
            raise ValueError(f"{where}:{number}: measure '{failure.group(1)}' failed")

        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        key, token, rest = match.group(1).lower(), match.group(2), match.group(3).split()
        # meas may append its own fields (targ=, trig=, at=) after the value
        if rest and "=" not in rest[0]:
            raise ValueError(f"{where}:{number}: unexpected text after '{key} = {token}'")
        value = parse_number(token, f"{where}:{number}")
        # echo prints six digits and print eight, so a repeat only conflicts beyond that rounding
        if key in found and not math.isclose(found[key], value, rel_tol=1e-5, abs_tol=1e-15):
            raise ValueError(f"{where}:{number}: '{key}' given twice, {found[key]} and {value}")
        found[key] = value

    missing = [name for key, name in wanted.items() if key not in found]
    if missing:
        raise ValueError(f"{where}: no value for {', '.join(missing)}")
    return {name: found[key] for key, name in wanted.items()}


# TRIM

def code_vector(vref):
    vector = as_vector(vref, "vref")
    if vector.size != CODES:
        raise ValueError(f"vref: {vector.size} codes, need {CODES}")
    return vector


def nearest_code(vref, vdes):
    """Code whose Vref is nearest vdes, and its error in mV (positive when above vdes)."""
    vector = code_vector(vref)
    vdes = float(as_number(vdes, "vdes"))
    distance = np.abs(vector - vdes)

    # Count anything within 1 nV as a tie, so that floating-point rounding cannot turn a tie into the upper code.
    code = int(np.flatnonzero(distance <= distance.min() + 1e-9)[0])
    return code, float((vector[code] - vdes) * 1e3)


def nearest_of(vref, vdes):
    """Code nearest vdes among the codes of vref, a mapping of code to Vref, with a tie to the
    lower code as nearest_code gives it."""
    if not isinstance(vref, dict) or not vref:
        raise ValueError("vref: expected a mapping of code to Vref with at least one code")
    vdes = float(as_number(vdes, "vdes"))
    for code, value in vref.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"vref: {code!r} is not a code")
        as_number(value, f"vref[{code}]")
    distance = {code: abs(value - vdes) for code, value in vref.items()}
    least = min(distance.values())
    return min(code for code, value in distance.items() if value <= least + 1e-9)


def trim_figures(vref, vdes=None):
    """Trim bench figures from Vref at codes 0 to 15, in volts.

    One LSB is the mean step.  A span of zero or less leaves no LSB, and
    dnl_lsb is then infinite so that it fails any limit.
    """
    vector = code_vector(vref)
    steps = np.diff(vector) * 1e3
    span = (vector[-1] - vector[0]) * 1e3
    lsb = span / (CODES - 1)

    figures = {
        "span_mv": float(span),
        "step_min_mv": float(steps.min()),
        "step_max_mv": float(steps.max()),
        "dnl_lsb": float(np.max(np.abs(steps / lsb - 1))) if lsb > 0 else math.inf,
        "monotonic": int(np.all(steps > 0)),
    }
    if vdes is not None:
        code, error = nearest_code(vector, vdes)
        figures["trim_code"] = code
        figures["trim_error_mv"] = abs(error)
    return figures


# DRIFT

def box_drift_ppm(temperature, vref, reference_temp=27.0):
    """Box-method drift in ppm/C, normalised to Vref interpolated at reference_temp."""
    temperature, vref = paired(temperature, vref, "temperature", "vref", 3)
    reference_temp = float(as_number(reference_temp, "reference_temp"))

    order = np.argsort(temperature, kind="stable")
    temperature, vref = temperature[order], vref[order]
    repeated = temperature[1:][np.diff(temperature) == 0]
    if repeated.size:
        raise ValueError(f"temperature {repeated[0]} appears more than once")
    if not temperature[0] <= reference_temp <= temperature[-1]:
        raise ValueError(
            f"reference {reference_temp} C outside the sweep {temperature[0]} to {temperature[-1]} C")

    reference = float(np.interp(reference_temp, temperature, vref))
    if reference <= 0:
        raise ValueError(f"Vref at {reference_temp} C is {reference}, must be positive")
    return (vref.max() - vref.min()) / (reference * (temperature[-1] - temperature[0])) * 1e6


# SETTLING AND SUPPLY REJECTION

def settle_time(time, v, start, tolerance=0.01, final=None):
    """Time from start until v enters tolerance*|final| of final for the last time.

    final defaults to the last sample.  The entry is interpolated linearly
    between samples, and 0 is returned when v is inside the band from start.
    """
    time, v = paired(time, v, "time", "v", 2)
    start = float(as_number(start, "start"))
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} outside the record {time[0]} to {time[-1]}")

    final = v[-1] if final is None else float(as_number(final, "final"))
    band = float(as_number(tolerance, "tolerance")) * abs(final)
    if band <= 0:
        raise ValueError("tolerance and final must give a band above zero")

    # RECORD FROM START
    first = np.interp(start, time, v)
    after = time > start
    time = np.concatenate(([start], time[after]))
    v = np.concatenate(([first], v[after]))

    outside = np.flatnonzero(np.abs(v - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == v.size - 1:
        raise ValueError(f"v ends {v[-1] - final:+.4g} from final, outside the band of {band:.4g}")

    edge = final + band if v[last] > final else final - band
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def psrr_db(dvref, dvdd):
    """Supply rejection in dB from the Vref and supply changes (real or complex)."""
    dvref = as_number(dvref, "dvref", numbers.Complex)
    dvdd = as_number(dvdd, "dvdd", numbers.Complex)
    if dvref == 0 or dvdd == 0:
        raise ValueError(f"zero change, dvref={dvref} dvdd={dvdd}")
    return 20 * math.log10(abs(dvdd / dvref))


PSRR_COLUMNS = ("frequency", "vdb(vref)")
PSRR_POINTS = {"psrr_db": 1.0, "psrr_10k": 1e4, "psrr_100k": 1e5, "psrr_1meg": 1e6}
PSRR_BAND = (1.0, 1e7)
PSRR_LEAST_PER_DECADE = 20
# ngspice writes ten digits, so a sweep end may sit a few parts in 1e10 off its nominal frequency.
END_DECADES = 1e-6


def psrr_sweep(frequency, gain_db, points=PSRR_POINTS, band=PSRR_BAND, per_decade=PSRR_LEAST_PER_DECADE):
    """Supply rejection figures from the gain of Vref from VDD, in dB, over an AC sweep.

    points maps each figure to its frequency, where the rejection is interpolated in log
    frequency. psrr_worst is the least rejection over band, at psrr_worst_hz. The sweep must
    cover every point and the band with at least per_decade points a decade.
    """
    frequency, gain_db = paired(frequency, gain_db, "frequency", "gain_db", 2)
    if frequency[0] <= 0:
        raise ValueError(f"frequency {frequency[0]} is not positive")
    decades = np.log10(frequency)
    steps = np.diff(decades)
    if np.any(steps <= 0):
        raise ValueError(f"frequency does not rise after {frequency[np.flatnonzero(steps <= 0)[0]]} Hz")
    widest = int(np.argmax(steps))
    if steps[widest] > (1 + 1e-6) / per_decade:
        raise ValueError(f"too few points: {1 / steps[widest]:.3g} a decade above {frequency[widest]:.4g} Hz, "
                         f"need {per_decade}")

    def inside(hz, name):
        hz = float(as_number(hz, name))
        if hz <= 0:
            raise ValueError(f"{name}: frequency {hz} is not positive")
        at = math.log10(hz)
        if not decades[0] - END_DECADES <= at <= decades[-1] + END_DECADES:
            raise ValueError(f"{name}: {hz:g} Hz outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
        return min(max(at, decades[0]), decades[-1])

    figures = {name: -float(np.interp(inside(hz, name), decades, gain_db)) for name, hz in points.items()}

    # BAND, WITH ITS ENDS INTERPOLATED
    low, high = inside(band[0], "band start"), inside(band[1], "band stop")
    if low >= high:
        raise ValueError(f"band {band[0]:g} to {band[1]:g} Hz is empty")
    within = (decades > low) & (decades < high)
    grid = np.concatenate(([low], decades[within], [high]))
    gain = np.interp(grid, decades, gain_db)
    worst = int(np.argmax(gain))
    figures["psrr_worst"] = -float(gain[worst])
    figures["psrr_worst_hz"] = float(10 ** grid[worst])
    return figures


def read_psrr(path):
    """Frequency and Vref's gain from VDD in dB from a psrr sweep file."""
    table = read_table(path, PSRR_COLUMNS)
    return table["frequency"], table["vdb(vref)"]


# START-UP

def record(time, v):
    time, v = paired(time, v, "time", "v", 2)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, v


def value_at(time, v, at):
    """v interpolated at time at, which must lie in the record."""
    time, v = record(time, v)
    at = float(as_number(at, "at"))
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"time {at} outside the record {time[0]} to {time[-1]}")
    return float(np.interp(at, time, v))


def tail_mean(time, v, span):
    """Mean of v over the last span of the record."""
    time, v = record(time, v)
    span = float(as_number(span, "span"))
    if not 0 < span <= time[-1] - time[0]:
        raise ValueError(f"span {span} outside the record of {time[-1] - time[0]}")
    return mean_of(*between(time, v, time[-1] - span, time[-1]))


def between(time, v, begin, end):
    """Points of a checked record from begin to end, with v interpolated at both ends."""
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    return grid, np.interp(grid, time, v)


def mean_of(grid, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / (2 * (grid[-1] - grid[0])))


def overshoot_pct(v, level):
    """Peak of v above level, in percent of level."""
    v = as_vector(v, "v")
    level = float(as_number(level, "level"))
    if v.size == 0:
        raise ValueError("v is empty")
    if level <= 0:
        raise ValueError(f"level {level} must be positive")
    return float(100 * (v.max() - level) / level)


def startup_run(time, vref, supply_current, vdes, start, tail=5e-6, working_mv=60.0):
    """Figures of one power-up from Vref and the supply current drawn, both sampled at time.

    A run that ends more than working_mv from vdes has not started. Its settling time is
    then the length of the record after start, and its peak is judged against vdes.
    """
    time, vref = record(time, vref)
    vdes = float(as_number(vdes, "vdes"))
    current = tail_mean(time, supply_current, tail)

    final = float(vref[-1])
    error_mv = 1e3 * (final - vdes)
    if abs(error_mv) <= working_mv:
        settle = settle_time(time, vref, start)
        overshoot = overshoot_pct(vref, final)
    else:
        if not time[0] <= start < time[-1]:
            raise ValueError(f"start {start} outside the record {time[0]} to {time[-1]}")
        settle = time[-1] - start
        overshoot = overshoot_pct(vref, vdes)
    return {"final_v": final, "level_error_mv": abs(error_mv), "settle_us": 1e6 * settle,
            "overshoot_pct": overshoot, "idd_ua": 1e6 * current}


def startup_worst(runs):
    """Worst of each start-up figure over the runs: the largest, and the least current."""
    runs = list(runs)
    if not runs:
        raise ValueError("no start-up runs")
    worst = {name: max(run[name] for run in runs)
             for name in ("settle_us", "level_error_mv", "overshoot_pct")}
    worst["idd_settled_min_ua"] = min(run["idd_ua"] for run in runs)
    return worst


def up_to(table, end, margin=1e-12):
    """The columns of a wrdata table cut at time end (s), each interpolated there.

    A sample within margin of end gives way to the interpolated point, so that a time
    printed as 9.9999999999e-05 does not stand beside 1e-4.
    """
    return window(table, None, end, margin)


def window(table, begin, end, margin=1e-12):
    """The columns of a wrdata table from time begin to end (s), each interpolated at both,
    as up_to cuts its end. With begin None the window starts with the record."""
    if "time" not in table:
        raise ValueError("the table has no column 'time'")
    columns = {name: record(table["time"], column)[1] for name, column in table.items()}
    time = columns["time"]
    begin = time[0] if begin is None else float(as_number(begin, "begin"))
    end = float(as_number(end, "end"))
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin} to {end} outside the record {time[0]} to {time[-1]}")
    keep = (time > begin + margin) & (time < end - margin)
    return {name: np.concatenate(([np.interp(begin, time, column)], column[keep], [np.interp(end, time, column)]))
            for name, column in columns.items()}


# INJECTOR

def injector_run(time, injector, core, tail=5e-6, least=100e-9, let_go=0.1, hold=0.0):
    """Figures of the start-up injector over one power-up, from the current that the start-up
    circuit sinks from VG (injector) and the core current of one branch (core), in A.

    The injector lets go where it first falls below let_go times its peak after that peak.
    release_fraction is the core current at that moment over the core current's mean over
    the last tail. A record whose injector peaks below least had no injection and has no
    fraction (None). An injector that never lets go, or a core that ends without current,
    gives an infinite fraction, which fails any upper bar.

    With hold (s) above zero, the peak is the highest level that the current keeps for hold,
    and the injector lets go where it stays below let_go times that peak for hold, so that a
    switching edge of a few nanoseconds neither makes a peak nor ends one.
    """
    time, injector = record(time, injector)
    _, core = paired(time, core, "time", "core", 2)
    least = float(as_number(least, "least"))
    let_go = float(as_number(let_go, "let_go"))
    hold = float(as_number(hold, "hold"))
    if not least > 0 or not 0 < let_go < 1:
        raise ValueError(f"least {least} must be positive and let_go {let_go} between 0 and 1")
    if not 0 <= hold < time[-1] - time[0]:
        raise ValueError(f"hold {hold} must be at least 0 and shorter than the record")
    end = tail_mean(time, injector, tail)
    core_end = tail_mean(time, core, tail)

    if hold > 0:
        starts, kept_above, kept_below = held_levels(time, injector, hold)
        peak_index = int(np.argmax(kept_above))
        peak = float(kept_above[peak_index])
    else:
        peak_index = int(np.argmax(injector))
        peak = float(injector[peak_index])
    figures = {"injected": 0, "peak_na": 1e9 * peak, "end_na": 1e9 * end, "release_fraction": None}
    if peak < least:
        return figures

    below = np.flatnonzero((kept_below if hold > 0 else injector)[peak_index:] < let_go * peak)
    if below.size == 0 or core_end <= 0:
        return {**figures, "injected": 1, "release_fraction": math.inf}
    after = peak_index + int(below[0])
    if hold > 0:
        released = float(starts[after])
    else:
        share = (let_go * peak - injector[after - 1]) / (injector[after] - injector[after - 1])
        released = time[after - 1] + share * (time[after] - time[after - 1])
    return {**figures, "injected": 1, "release_fraction": float(np.interp(released, time, core)) / core_end}


HELD_POINTS = 10        # grid points per hold


def held_levels(time, values, hold):
    """Start times of the stretches of length hold on a grid of hold / HELD_POINTS over the
    record, with the lowest and the highest value of the record in each."""
    step = hold / HELD_POINTS
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step)) + 1)
    sampled = np.interp(grid, time, values)
    stretches = np.lib.stride_tricks.sliding_window_view(sampled, HELD_POINTS + 1)
    return grid[:len(stretches)], stretches.min(axis=1), stretches.max(axis=1)


def injector_worst(runs):
    """The least and largest release fraction over the runs that injected, and the injector's
    largest current at the end of any run, in magnitude (nA)."""
    runs = list(runs)
    if not runs:
        raise ValueError("no injector runs")
    fractions = [run["release_fraction"] for run in runs if run["injected"]]
    if not fractions:
        raise ValueError("no run injected, so there is no release fraction")
    return {"release_fraction_min": min(fractions), "release_fraction_max": max(fractions),
            "injector_end_na": max(abs(run["end_na"]) for run in runs)}


def line_step(time, vref, start, end, vdes, before=5e-6, working_mv=60.0):
    """Vref's response to a supply step from start to end (s), both edges and their
    settling, against the mean level of Vref over the span before start.

    peak_pct and dip_pct are the largest departures above and below that level, and
    departure_pct the larger of the two, all in percent of the level. A level more than
    working_mv from vdes is no running core, and the departures are then taken in percent
    of vdes.
    """
    time, vref = record(time, vref)
    start = float(as_number(start, "start"))
    end = float(as_number(end, "end"))
    vdes = float(as_number(vdes, "vdes"))
    before = float(as_number(before, "before"))
    if not before > 0:
        raise ValueError(f"before {before} must be positive")
    if not (time[0] <= start - before and start < end <= time[-1]):
        raise ValueError(f"step from {start} to {end}, with {before} before it, outside the record "
                         f"{time[0]} to {time[-1]}")
    if vdes <= 0:
        raise ValueError(f"vdes {vdes} must be positive")

    level = mean_of(*between(time, vref, start - before, start))
    _, response = between(time, vref, start, end)
    reference = level if 1e3 * abs(level - vdes) <= working_mv else vdes
    peak = float(100 * (response.max() - level) / reference)
    dip = float(100 * (level - response.min()) / reference)
    return {"level_v": level, "peak_pct": peak, "dip_pct": dip, "departure_pct": max(peak, dip)}
