import argparse
import io
import math
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from hantap import measure
from hantap.benches import (STARTUP_ORDERS, STEP_EDGES_US, STEP_LEVEL_US, STEPPED_ORDER, TEMP_RANGE, dip_schedule,
                            supply_steps)

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hantap.toml"
GENERATOR = "hantap/plots.py"
EXTRACTED_CORE = "* hantap_core, extracted by the project"
NETLIST = "Schematic blocks with the extracted core, ngspice"
ROOM_TEMP = 27.0
UNTRIMMED_CODE = 8
TRIM_CORNERS = ("tt", "slow", "fast")
PSRR_CORNERS = ("tt", "slow", "fast")
DIP_CORNERS = ("tt", "slow", "fast")
WAKE_CORNERS = ("tt", "slow", "fast")
# Plain decks: the file that each writes, by which its run.sp is known, and its wake-up
DECK_RECORDS = {"powerdown": "pd_run.txt"}
WAKE_LEVEL_AT_US = 39.9     # the running level, before PD rises
WAKE_PD_FALLS_US = 100.05   # PD falls, the start of the wake-up
WAKE_WINDOW_END_US = 160.0  # the 1 us PD pulse begins
WAKE_LEAD_US = 10
TYPICAL = "tt"
STARTUP_ORDER = "together"
STEP_LEAD_US = 5        # record shown before each supply step and the first dip
DIP_LABELS = {"0v5": "to 0.5 V", "dropout": "below dropout", "rearm": "above re-arm"}
NOISE_AT_HZ = 1e3
FIGURE_INCHES = (6.4, 4.0)
DPI = 100


# RUN FOLDERS

class Run:
    """One folder that `signoff sim` left for a bench at a corner, and its ngspice folder at temp.

    With temp None the corner must have one ngspice folder, at the corner's own temperature.
    """

    def __init__(self, runs, bench, corner, temp=ROOM_TEMP):
        self.bench = bench
        self.corner = corner
        self.name = f"{bench}-{corner}"
        self.root = Path(runs) / self.name
        if bench in DECK_RECORDS:
            self.folder, self.temp = deck_folder(self.root, bench, corner)
            self.log = self.folder / "run.log"
        else:
            self.folder, self.temp = sim_folder(self.root, bench, corner, temp)
            self.log = self.folder / "command.log"

    def command(self):
        return sim_command(self.bench, self.corner, self.root)

    def date(self):
        stamp = self.log.stat().st_mtime
        return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d")

    def figures(self, names):
        return measure.read_figures(self.log, names)

    def table(self, name, columns):
        return measure.read_table(self.folder / name, columns)


def sim_command(bench, corner, out):
    return f"signoff sim {CONFIG} {bench} --corner {corner} --samples 0 -j 1 --out {out}"


def sim_folder(root, bench, corner, temp=ROOM_TEMP):
    """The folder of the bench's run at the corner and temp (any when None) and its temperature,
    checked to be the bench on the extracted core."""
    base = root / "spec" / bench
    if not root.is_dir():
        raise ValueError(f"{root}: no run folder")
    if not base.is_dir():
        raise ValueError(f"{root}: no folder spec/{bench}, so this is not a run of bench {bench}")

    found = []
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        name, folder_temp = read_header(folder / "header.spice")
        if name == corner and (temp is None or folder_temp == temp):
            found.append((folder, folder_temp))
    if len(found) != 1:
        at = "" if temp is None else f" and {temp:g} C"
        raise ValueError(f"{base}: {len(found)} runs at corner {corner}{at}, need exactly one")
    folder, temp = found[0]

    check_command(folder / "command.log.cmd", bench)
    check_netlist(folder / "cells.spice")
    if not (folder / "command.log").is_file():
        raise ValueError(f"{folder}: no command.log")
    return folder, temp


def deck_folder(root, bench, corner):
    """The ngspice folder of a plain deck's run at the corner, which signoff names after the
    corner, and its temperature, checked to be that deck on the extracted core."""
    folder = root / "spec" / bench / corner
    if not root.is_dir():
        raise ValueError(f"{root}: no run folder")
    if not folder.is_dir():
        raise ValueError(f"{root}: no folder spec/{bench}/{corner}, so this is not a run of bench {bench} at {corner}")
    deck = folder / "run.sp"
    if not deck.is_file():
        raise ValueError(f"{deck}: no such file")
    text = deck.read_text()
    if f"wrdata {DECK_RECORDS[bench]}" not in text:
        raise ValueError(f"{deck}: not a run of bench {bench}")
    temps = [line.split() for line in text.splitlines() if line.lower().startswith(".temp")]
    if len(temps) != 1 or len(temps[0]) != 2:
        raise ValueError(f"{deck}: expected exactly one '.temp VALUE' line")
    check_netlist(folder / "cells.spice")
    if not (folder / "run.log").is_file():
        raise ValueError(f"{folder}: no run.log")
    return folder, measure.parse_number(temps[0][1], f"{deck}: .temp")


def read_header(path):
    """Corner name and temperature of a run from its header.spice."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    title = lines[0].split() if lines else []
    if len(title) < 2 or title[0] != "*":
        raise ValueError(f"{path}:1: expected '* CORNER' as the first line")
    temps = [line.split() for line in lines if line.lower().startswith(".temp")]
    if len(temps) != 1 or len(temps[0]) != 2:
        raise ValueError(f"{path}: expected exactly one '.temp VALUE' line")
    return title[1], measure.parse_number(temps[0][1], f"{path}: .temp")


def check_command(path, bench):
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    if not re.search(rf"-m hantap\.benches {re.escape(bench)}(?![\w-])", path.read_text()):
        raise ValueError(f"{path}: not a run of bench {bench}")


def check_netlist(path):
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    if EXTRACTED_CORE not in (line.strip() for line in path.read_text().splitlines()):
        raise ValueError(f"{path}: hantap_core is not the extracted core")


def agrees(value, logged, name, where):
    if not math.isclose(value, logged, rel_tol=1e-4, abs_tol=1e-9):
        raise ValueError(f"{where}: {name} is {logged} in the log, but the data give {value:.6g}")


# DATA

def trim_curve(run):
    """Vref at codes 0 to 15, in volts."""
    names = [f"vref_code{code}" for code in range(measure.CODES)]
    values = run.figures(names)
    return measure.code_vector([values[name] for name in names])


def temperature_curve(run, name):
    """Vref over temperature from the hot and cold sweeps that both start at 27 C."""
    sides = [run.table(f"{name}_{side}.txt", ["temp-sweep", "v(vref)"]) for side in ("hot", "cold")]
    for side, table in zip(("hot", "cold"), sides):
        if table["temp-sweep"][0] != ROOM_TEMP:
            raise ValueError(f"{run.folder / f'{name}_{side}.txt'}: the sweep starts at "
                             f"{table['temp-sweep'][0]} C, not {ROOM_TEMP:g} C")
    temps = np.concatenate([sides[1]["temp-sweep"][::-1], sides[0]["temp-sweep"][1:]])
    vref = np.concatenate([sides[1]["v(vref)"][::-1], sides[0]["v(vref)"][1:]])
    if np.any(np.diff(temps) <= 0):
        raise ValueError(f"{run.folder}: the {name} sweeps do not run outwards from {ROOM_TEMP:g} C")
    if not np.allclose([temps[0], temps[-1]], TEMP_RANGE, atol=1e-3):
        raise ValueError(f"{run.folder}: the {name} sweeps run from {temps[0]} to {temps[-1]} C, "
                         f"not {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    return temps, vref


def drift_curves(run):
    """Chosen code, and Vref over temperature after trim and at code 8 (None when code 8 is chosen)."""
    figures = run.figures(["trim_code", "drift_ppm", "drift_untrimmed_ppm"])
    code = figures["trim_code"]
    if code != int(code) or not 0 <= code < measure.CODES:
        raise ValueError(f"{run.folder}: trim_code {code} is not a code")
    code = int(code)

    # The drift bench writes curve<code>_hot.txt and curve<code>_cold.txt for the chosen code and code 8.
    kept = {f"curve{code}_hot.txt", f"curve{UNTRIMMED_CODE}_hot.txt"}
    others = sorted(path.name for path in run.folder.glob("curve*_hot.txt") if path.name not in kept)
    if others:
        raise ValueError(f"{run.folder}: code {code} was chosen, yet the folder holds {', '.join(others)}")
    trimmed = temperature_curve(run, f"curve{code}")
    agrees(measure.box_drift_ppm(*trimmed), figures["drift_ppm"], "drift_ppm", run.folder)
    if code == UNTRIMMED_CODE:
        untrimmed = None
        agrees(figures["drift_ppm"], figures["drift_untrimmed_ppm"], "drift_untrimmed_ppm", run.folder)
    else:
        untrimmed = temperature_curve(run, f"curve{UNTRIMMED_CODE}")
        agrees(measure.box_drift_ppm(*untrimmed), figures["drift_untrimmed_ppm"], "drift_untrimmed_ppm",
               run.folder)
    return code, trimmed, untrimmed


def startup_curves(run):
    """Time, VDD and VREF of the power-up order in which VDD and VDDD ramp together, up to the
    end of its power-up, where the supply steps begin."""
    table = run.table(f"{STARTUP_ORDER}.txt", ["time", "v(vdd)", "v(vref)"])
    table = measure.up_to(table, STARTUP_ORDERS[STARTUP_ORDER][1] * 1e-6)
    time, vdd = measure.record(table["time"], table["v(vdd)"])
    _, vref = measure.record(table["time"], table["v(vref)"])
    name = f"vref_final_{STARTUP_ORDER}_v"
    agrees(float(vref[-1]), run.figures([name])[name], name, run.folder)
    return time, vdd, vref


def line_step_curves(run):
    """Time from the start of each supply step, VDD and VREF, by the step's edge in us."""
    table = run.table(f"{STEPPED_ORDER}.txt", ["time", "v(vdd)", "v(vref)", "v(vdes)"])
    time, vdd = measure.record(table["time"], table["v(vdd)"])
    _, vref = measure.record(table["time"], table["v(vref)"])
    vdes = measure.value_at(time, table["v(vdes)"], time[-1])
    _, steps = supply_steps()
    logged = run.figures([f"{name}_pct" for name in steps])
    curves = {}
    for name, (start, *_, end) in steps.items():
        figures = measure.line_step(time, vref, start * 1e-6, end * 1e-6, vdes, before=STEP_LEVEL_US * 1e-6)
        agrees(figures["departure_pct"], logged[f"{name}_pct"], f"{name}_pct", run.folder)
        begin = (start - STEP_LEAD_US) * 1e-6
        grid, window_vdd = measure.between(time, vdd, begin, end * 1e-6)
        _, window_vref = measure.between(time, vref, begin, end * 1e-6)
        curves[STEP_EDGES_US[name]] = (grid - start * 1e-6, window_vdd, window_vref)
    return curves


def dip_curves(run):
    """Time from the start of the first supply dip, VDD and VREF over the dips of the stepped order."""
    table = run.table(f"{STEPPED_ORDER}.txt", ["time", "v(vdd)", "v(vref)"])
    time, vdd = measure.record(table["time"], table["v(vdd)"])
    _, vref = measure.record(table["time"], table["v(vref)"])
    dips = dip_schedule()
    logged = run.figures([f"{name}_final_v" for name in dips])
    for name, (*_, end) in dips.items():
        agrees(measure.value_at(time, vref, end * 1e-6), logged[f"{name}_final_v"], f"{name}_final_v", run.folder)
    first = min(start for start, *_ in dips.values())
    last = max(end for *_, end in dips.values())
    begin = (first - STEP_LEAD_US) * 1e-6
    grid, window_vdd = measure.between(time, vdd, begin, last * 1e-6)
    _, window_vref = measure.between(time, vref, begin, last * 1e-6)
    return grid - first * 1e-6, window_vdd, window_vref


def wake_curves(run):
    """Time from PD falling, PD and VREF around the wake-up after 60 us of power-down."""
    table = run.table(DECK_RECORDS["powerdown"], ["time", "v(vref)", "v(pd)"])
    time, vref = measure.record(table["time"], table["v(vref)"])
    _, pd = measure.record(table["time"], table["v(pd)"])
    level = measure.value_at(time, vref, WAKE_LEVEL_AT_US * 1e-6)
    start, end = WAKE_PD_FALLS_US * 1e-6, WAKE_WINDOW_END_US * 1e-6
    window = (time >= start) & (time < end)
    if not window.any():
        raise ValueError(f"{run.folder}: the record has no points after PD falls")
    outside = window & (np.abs(vref - level) > 0.01 * level)
    wake = max(float(time[outside].max()) - start, 0.0) if outside.any() else 0.0
    agrees(1e6 * wake, run.figures(["wake_pd_us"])["wake_pd_us"], "wake_pd_us", run.folder)
    grid, window_pd = measure.between(time, pd, start - WAKE_LEAD_US * 1e-6, end)
    _, window_vref = measure.between(time, vref, start - WAKE_LEAD_US * 1e-6, end)
    return grid - start, window_pd, window_vref, wake


def noise_curve(run):
    """Frequency, output noise density and its value at 1 kHz."""
    table = run.table("noise.txt", ["frequency", "onoise_spectrum"])
    frequency, density = measure.record(table["frequency"], table["onoise_spectrum"])
    if frequency[0] <= 0 or np.any(density <= 0):
        raise ValueError(f"{run.folder / 'noise.txt'}: a frequency or a density is not positive")
    if not frequency[0] <= NOISE_AT_HZ <= frequency[-1]:
        raise ValueError(f"{run.folder / 'noise.txt'}: {NOISE_AT_HZ:g} Hz is outside the sweep")
    at = float(np.interp(np.log10(NOISE_AT_HZ), np.log10(frequency), density))
    agrees(1e6 * at, run.figures(["vn_1k_uv"])["vn_1k_uv"], "vn_1k_uv", run.folder)
    return frequency, density, at


def psrr_curve(run):
    """Frequency, supply rejection in dB, and the least rejection with its frequency."""
    frequency, gain_db = measure.read_psrr(run.folder / "psrr.txt")
    try:
        figures = measure.psrr_sweep(frequency, gain_db)
    except ValueError as error:
        raise ValueError(f"{run.folder / 'psrr.txt'}: {error}") from None
    logged = run.figures(["psrr_10k", "psrr_worst", "psrr_worst_hz"])
    for name, value in logged.items():
        agrees(figures[name], value, name, run.folder)
    return frequency, -gain_db, figures["psrr_worst"], figures["psrr_worst_hz"]


def read_runs(runs):
    """Every run and curve of the plots, all read before anything is drawn."""
    trim = {corner: Run(runs, "trim", corner) for corner in TRIM_CORNERS}
    drift = Run(runs, "drift", TYPICAL)
    startup = Run(runs, "startup", TYPICAL)
    noise = Run(runs, "noise", TYPICAL)
    psrr = {corner: Run(runs, "psrr", corner, temp=None) for corner in PSRR_CORNERS}
    dips = {corner: Run(runs, "startup", corner, temp=None) for corner in DIP_CORNERS}
    wake = {corner: Run(runs, "powerdown", corner) for corner in WAKE_CORNERS}
    sweep = f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} °C"
    psrr_temps = ", ".join(f"{corner} at {run.temp:g} °C" for corner, run in psrr.items())
    dip_temps = ", ".join(f"{corner} at {run.temp:g} °C" for corner, run in dips.items())
    wake_temps = ", ".join(f"{corner} at {run.temp:g} °C" for corner, run in wake.items())
    return [
        ("vref_code.png", list(trim.values()), "27 °C", draw_trim,
         {corner: trim_curve(run) for corner, run in trim.items()}),
        ("vref_temp.png", [drift], sweep, draw_drift, drift_curves(drift)),
        ("startup.png", [startup], f"27 °C, code 8, VDD and VDDD ramped {STARTUP_ORDER}", draw_startup,
         startup_curves(startup)),
        ("line_step.png", [startup], "27 °C, code 8, VDD from 3.6 to 3.0 V for 20 µs and back", draw_line_step,
         line_step_curves(startup)),
        ("dips.png", list(dips.values()), f"code 8, {dip_temps}", draw_dips,
         {corner: dip_curves(run) for corner, run in dips.items()}),
        ("wake.png", list(wake.values()), f"code 8, {wake_temps}", draw_wake,
         {corner: wake_curves(run) for corner, run in wake.items()}),
        ("noise.png", [noise], "27 °C, code 8", draw_noise, noise_curve(noise)),
        ("psrr.png", list(psrr.values()), f"code 8, {psrr_temps}", draw_psrr,
         {corner: psrr_curve(run) for corner, run in psrr.items()}),
    ]


def footnote(runs, conditions):
    corners = [run.corner for run in runs]
    where = f"corner {corners[-1]}"
    if len(corners) > 1:
        where = "corners " + ", ".join(corners[:-1]) + f" and {corners[-1]}"
    folders = ", ".join(run.name for run in runs)
    label = "run folder" if len(runs) == 1 else "run folders"
    return f"{NETLIST}, {where}, {conditions}.\nBench {runs[0].bench}, {label} {folders}."


# DRAWING
# matplotlib is imported here only, so that reading and its tests need numpy alone.

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 10, "axes.spines.top": False, "axes.spines.right": False,
                            "legend.frameon": False})
    fig, grid = pyplot.subplots(rows, 1, sharex=True, squeeze=False, figsize=FIGURE_INCHES, dpi=DPI)
    panels = list(grid[:, 0])
    for axes in panels:
        axes.grid(True, color="0.9", linewidth=0.6)
        axes.set_axisbelow(True)
    return fig, panels[0] if rows == 1 else panels


def finish(fig, note):
    from matplotlib import pyplot

    fig.text(0.01, 0.015, note, fontsize=6.5, color="0.35", ha="left", va="bottom", linespacing=1.3)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    pyplot.close(fig)
    return buffer.getvalue()


def plain_volts(axes, decimals):
    from matplotlib.ticker import FormatStrFormatter

    axes.yaxis.set_major_formatter(FormatStrFormatter(f"%.{decimals}f"))


def plain_decades(axis):
    from matplotlib.ticker import FuncFormatter

    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axis.set_major_formatter(plain)
    axis.set_minor_formatter(plain)


def draw_trim(curves, note):
    fig, axes = figure()
    codes = np.arange(measure.CODES)
    for corner, vref in curves.items():
        axes.plot(codes, vref, marker="o", markersize=3.5, linewidth=1.2, label=corner)
    axes.set_xticks(codes)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Vref (V)")
    plain_volts(axes, 3)
    axes.legend(title="27 °C", loc="upper left")
    return finish(fig, note)


def draw_drift(curves, note):
    code, trimmed, untrimmed = curves
    fig, axes = figure()
    if untrimmed is None:
        label = f"code {code}, before and after trim (trim at 27 °C chose code {code})"
        axes.plot(*trimmed, linewidth=1.5, label=label)
    else:
        axes.plot(*untrimmed, linewidth=1.5, label=f"code {UNTRIMMED_CODE}, before trim")
        axes.plot(*trimmed, linewidth=1.5, label=f"code {code}, after trim at 27 °C")
    axes.set_xlim(*TEMP_RANGE)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Vref (V)")
    plain_volts(axes, 4)
    axes.legend(loc="lower center")
    return finish(fig, note)


def draw_startup(curves, note):
    time, vdd, vref = curves
    fig, axes = figure()
    axes.plot(1e6 * time, vdd, linewidth=1.5, label="VDD")
    axes.plot(1e6 * time, vref, linewidth=1.5, label="VREF")
    axes.set_xlim(0, 1e6 * time[-1])
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(loc="center right")
    return finish(fig, note)


def label_panels(top, bottom, start_us, end_us, xlabel, top_label, vref_decimals):
    """Axes of a plot of one input above VREF against time."""
    bottom.set_xlim(start_us, end_us)
    bottom.set_xlabel(xlabel)
    top.set_ylabel(top_label)
    bottom.set_ylabel("VREF (V)")
    plain_volts(top, 1)
    plain_volts(bottom, vref_decimals)


def draw_line_step(curves, note):
    fig, (top, bottom) = figure(rows=2)
    for edge, (time, vdd, vref) in curves.items():
        label = f"{edge:g} µs edges"
        top.plot(1e6 * time, vdd, linewidth=1.2, label=label)
        bottom.plot(1e6 * time, vref, linewidth=1.2, label=label)
    label_panels(top, bottom, -STEP_LEAD_US, max(1e6 * time[-1] for time, _, _ in curves.values()),
                 "Time from the start of the step (µs)", "VDD (V)", 2)
    top.legend(loc="lower right")
    return finish(fig, note)


def draw_dips(curves, note):
    fig, (top, bottom) = figure(rows=2)
    for corner, (time, vdd, vref) in curves.items():
        top.plot(1e6 * time, vdd, linewidth=1.0, label=corner)
        bottom.plot(1e6 * time, vref, linewidth=1.0, label=corner)
    dips = dip_schedule()
    first = min(start for start, *_ in dips.values())
    # Each label stands in the window after its dip, where VDD is back up
    for name, (*_, back, _) in dips.items():
        kind, edge = name.split("_")[1:]
        top.annotate(f"{DIP_LABELS[kind]}\nback in {edge[:-2]} µs", (back - first + 2, 0.6), fontsize=6.5,
                     color="0.35", va="bottom")
    label_panels(top, bottom, -STEP_LEAD_US, max(1e6 * time[-1] for time, _, _ in curves.values()),
                 "Time from the start of the first dip (µs)", "VDD (V)", 1)
    bottom.legend(loc="lower center", ncol=len(curves))
    return finish(fig, note)


def draw_wake(curves, note):
    fig, (top, bottom) = figure(rows=2)
    for corner, (time, pd, vref, wake) in curves.items():
        top.plot(1e6 * time, pd, linewidth=1.0, label=corner)
        bottom.plot(1e6 * time, vref, linewidth=1.0, label=f"{corner}, within 1% in {1e6 * wake:.1f} µs")
    label_panels(top, bottom, -WAKE_LEAD_US, max(1e6 * time[-1] for time, *_ in curves.values()),
                 "Time from PD falling after 60 µs high (µs)", "PD (V)", 1)
    bottom.legend(loc="lower right")
    return finish(fig, note)


def draw_noise(curves, note):
    frequency, density, at = curves
    fig, axes = figure()
    axes.loglog(frequency, 1e6 * density, linewidth=1.5)
    axes.plot([NOISE_AT_HZ], [1e6 * at], marker="o", markersize=4, color="black")
    axes.annotate(f"{1e6 * at:.2f} µV/√Hz at 1 kHz", (NOISE_AT_HZ, 1e6 * at), xytext=(8, 8),
                  textcoords="offset points")
    axes.grid(True, which="minor", color="0.95", linewidth=0.4)
    plain_decades(axes.yaxis)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VREF noise density (µV/√Hz)")
    return finish(fig, note)


def draw_psrr(curves, note):
    fig, axes = figure()
    for corner, (frequency, rejection, least, least_hz) in curves.items():
        line, = axes.semilogx(frequency, rejection, linewidth=1.5,
                              label=f"{corner}, least {least:.1f} dB at {engineering_hz(least_hz)}")
        axes.plot([least_hz], [least], marker="o", markersize=4, color=line.get_color())
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.grid(True, which="minor", axis="x", color="0.95", linewidth=0.4)
    first = min(curve[0][0] for curve in curves.values())
    last = max(curve[0][-1] for curve in curves.values())
    axes.set_xlim(first, last)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.legend(loc="lower left")
    return finish(fig, note)


def engineering_hz(hz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hz >= scale:
            return f"{hz / scale:.3g} {unit}"
    return f"{hz:.3g} Hz"


# RECORD

def git_state(root=ROOT):
    """Short commit of the tree, with '+ local changes' when a tracked file differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise RuntimeError(f"git could not name the commit: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip() + (" + local changes" if status.stdout.strip() else "")


def runs_page(rows, commit):
    """runs.md from (plot, runs) rows."""
    lines = [f"Generated by {GENERATOR} from the `signoff sim` runs below; edit the script, not this file.",
             "",
             "# Datasheet plots",
             "",
             "Every plot was simulated in ngspice on the schematic blocks with the extracted core. "
             "The commit is that of the tree when the plots were drawn, and the date is that of the run.",
             "",
             "| Plot | Command | Run date (UTC) | Commit |",
             "|---|---|---|---|"]
    for plot, runs in rows:
        for run in runs:
            lines.append(f"| {plot} | `{run.command()}` | {run.date()} | {commit} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the runs of `signoff sim`.")
    parser.add_argument("runs", type=Path, help="folder holding BENCH-CORNER run folders")
    parser.add_argument("out", type=Path, help="folder for the PNG files and runs.md")
    args = parser.parse_args(argv)
    try:
        plots = read_runs(args.runs)
        commit = git_state()
        images = {name: draw(curves, footnote(runs, where)) for name, runs, where, draw, curves in plots}
        args.out.mkdir(parents=True, exist_ok=True)
        for name, image in images.items():
            (args.out / name).write_bytes(image)
        (args.out / "runs.md").write_text(runs_page([(name, runs) for name, runs, *_ in plots], commit))
    except (ValueError, RuntimeError, OSError, ImportError) as error:
        sys.exit(f"plots: {error}")
    for name in images:
        print(f"wrote {args.out / name}")
    print(f"wrote {args.out / 'runs.md'}")



if __name__ == "__main__":
    main()
