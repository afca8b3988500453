import os
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from hantap import plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"
RUN_DAY = 1767225600  # 2026-01-01 00:00 UTC


def make_run(runs, bench, corner, files, temps=(27,), netlist="cells_extracted.spice", logs=None):
    """A run folder as signoff sim leaves it, one ngspice folder per temperature."""
    logs = logs or {}
    base = runs / f"{bench}-{corner}" / "spec" / bench
    for temp in temps:
        name = corner if len(temps) == 1 else f"{corner}_temp_{temp}"
        title = corner if len(temps) == 1 else f"{corner} temp={temp}"
        folder = base / name
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f"* {title}\n.lib models.lib mos_tt\n.temp {temp}\n")
        (folder / "command.log.cmd").write_text(
            f"cd /project && bash -e -o pipefail -c 'python3 -m hantap.benches {bench}'\n")
        shutil.copy(CASES / netlist, folder / "cells.spice")
        for target, case in {**files, **logs.get(temp, {})}.items():
            shutil.copy(CASES / case, folder / target)
        os.utime(folder / "command.log", (RUN_DAY, RUN_DAY))
    return base


def make_deck_run(runs, bench, corner, temp, files, netlist="cells_extracted.spice", record="pd_run.txt"):
    """A plain deck's run folder as signoff sim leaves it, named after the corner."""
    folder = runs / f"{bench}-{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt, 3.3 V, {temp} C\n.temp {temp}\n.control\nwrdata {record} v(vref)\n.endc\n")
    shutil.copy(CASES / netlist, folder / "cells.spice")
    for target, case in files.items():
        shutil.copy(CASES / case, folder / target)
    os.utime(folder / "run.log", (RUN_DAY, RUN_DAY))
    return folder


def make_trim(runs, corner):
    cold = {"command.log": "trim_cold.log"}
    return make_run(runs, "trim", corner, {"command.log": f"trim_{corner}.log"}, temps=(-40, 27, 125),
                    logs={-40: cold, 125: cold})


# The drift bench's curves of the chosen code and of code 8, by the names that it writes
DRIFT_CODE9 = {"command.log": "drift_code9.log", "curve9_hot.txt": "trimmed_hot.txt",
               "curve9_cold.txt": "trimmed_cold.txt", "curve8_hot.txt": "untrimmed_hot.txt",
               "curve8_cold.txt": "untrimmed_cold.txt"}
DRIFT_CODE8 = {"command.log": "drift_code8.log", "curve8_hot.txt": "trimmed_hot.txt",
               "curve8_cold.txt": "trimmed_cold.txt"}
STARTUP = {"command.log": "startup.log", "together.txt": "together.txt"}
NOISE = {"command.log": "noise.log", "noise.txt": "noise.txt"}
PSRR = {"command.log": "psrr.log", "psrr.txt": "psrr.txt"}
POWERDOWN = {"run.log": "powerdown.log", "pd_run.txt": "pd_run.txt"}
PSRR_TEMPS = {"tt": 27, "slow": -40, "fast": 125}  # each corner at its own temperature
DIP_TEMPS = PSRR_TEMPS


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "plots"
    for corner in plots.TRIM_CORNERS:
        make_trim(folder, corner)
    make_run(folder, "drift", "tt", DRIFT_CODE9)
    make_run(folder, "startup", "tt", STARTUP)
    for corner in ("slow", "fast"):
        make_run(folder, "startup", corner, STARTUP, temps=(DIP_TEMPS[corner],))
    make_run(folder, "noise", "tt", NOISE)
    for corner, temp in PSRR_TEMPS.items():
        make_deck_run(folder, "powerdown", corner, temp, POWERDOWN)
    for corner, temp in PSRR_TEMPS.items():
        make_run(folder, "psrr", corner, PSRR, temps=(temp,))
    return folder


# READING

@pytest.mark.parametrize("corner, base, step", [("tt", 1.150, 0.006), ("slow", 1.158, 0.0059),
                                                ("fast", 1.146, 0.0061)])
def test_trim_reads_the_27_c_folder(runs, corner, base, step):
    vref = plots.trim_curve(plots.Run(runs, "trim", corner))
    assert vref == pytest.approx(base + step * np.arange(16), abs=1e-9)


def test_drift_with_a_chosen_code(runs):
    code, trimmed, untrimmed = plots.drift_curves(plots.Run(runs, "drift", "tt"))
    assert code == 9
    assert list(trimmed[0]) == [-40, -6.5, 27, 76, 125]
    assert list(trimmed[1]) == pytest.approx([1.1990, 1.2001, 1.2000, 1.2003, 1.1995], abs=1e-12)
    assert list(untrimmed[1]) == pytest.approx([1.1925, 1.1938, 1.1940, 1.1945, 1.1930], abs=1e-12)


def test_drift_at_code_8_has_one_curve(tmp_path):
    make_run(tmp_path, "drift", "tt", DRIFT_CODE8)
    code, trimmed, untrimmed = plots.drift_curves(plots.Run(tmp_path, "drift", "tt"))
    assert code == 8
    assert untrimmed is None
    assert len(trimmed[0]) == 5


def test_startup(runs):
    time, vdd, vref = plots.startup_curves(plots.Run(runs, "startup", "tt"))
    assert time[-1] == pytest.approx(100e-6)
    assert vdd[-1] == pytest.approx(3.3)
    assert vref[-1] == pytest.approx(1.1986)


def test_line_step_curves_from_each_step_start(runs):
    curves = plots.line_step_curves(plots.Run(runs, "startup", "tt"))
    assert list(curves) == [10, 1]
    slow_time, slow_vdd, slow_vref = curves[10]
    assert 1e6 * slow_time[0] == pytest.approx(-5.0)
    assert 1e6 * slow_time[-1] == pytest.approx(70.0)
    assert slow_vdd.min() == pytest.approx(3.0)
    assert slow_vref.min() == pytest.approx(1.1986 * 0.95)
    fast_time, fast_vdd, fast_vref = curves[1]
    assert 1e6 * fast_time[[0, -1]] == pytest.approx([-5.0, 52.0])
    assert fast_vref.max() == pytest.approx(1.1986 * 1.27)
    assert fast_vref.min() == pytest.approx(1.1986 * 0.69)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_dip_curves_from_the_start_of_the_first_dip(runs, corner):
    run = plots.Run(runs, "startup", corner, temp=None)
    assert run.temp == DIP_TEMPS[corner]
    time, vdd, vref = plots.dip_curves(run)
    assert 1e6 * time[[0, -1]] == pytest.approx([-5.0, 519.0])
    assert vdd.min() == pytest.approx(0.5)
    assert vdd[0] == vdd[-1] == pytest.approx(3.3)
    # Twice Vref after the return from 0.5 V in 1 us, at 416 us
    assert vref.max() == pytest.approx(2.4)
    assert 1e6 * time[np.argmax(vref)] == pytest.approx(114.0)


def test_dips_that_disagree_with_their_log(tmp_path):
    make_run(tmp_path, "startup", "tt", {**STARTUP, "command.log": "startup_wrong_dip.log"})
    with pytest.raises(ValueError, match="dip_0v5_1us_final_v is 1.25 in the log"):
        plots.dip_curves(plots.Run(tmp_path, "startup", "tt"))


def test_dips_from_a_record_that_ends_with_the_steps(tmp_path):
    make_run(tmp_path, "startup", "tt", {**STARTUP, "together.txt": "together_power_up.txt"})
    with pytest.raises(ValueError, match="outside the record"):
        plots.dip_curves(plots.Run(tmp_path, "startup", "tt"))


def test_dips_without_their_figures(tmp_path):
    make_run(tmp_path, "startup", "tt", {**STARTUP, "command.log": "startup_wrong_step.log"})
    with pytest.raises(ValueError, match="no value for dip_0v5_10us_final_v"):
        plots.dip_curves(plots.Run(tmp_path, "startup", "tt"))


def test_noise_at_1_khz_between_points(runs):
    frequency, density, at = plots.noise_curve(plots.Run(runs, "noise", "tt"))
    assert len(frequency) == 4
    assert at == pytest.approx(1.25e-6, rel=1e-12)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_psrr_at_the_temperature_of_each_corner(runs, corner):
    run = plots.Run(runs, "psrr", corner, temp=None)
    assert run.temp == PSRR_TEMPS[corner]
    frequency, rejection, least, least_hz = plots.psrr_curve(run)
    assert len(frequency) == 141
    assert rejection[0] == pytest.approx(60.0, abs=1e-9)
    # a dip to 20 dB at 316 kHz
    assert least == pytest.approx(20.0, abs=1e-9)
    assert least_hz == pytest.approx(10**5.5, rel=1e-9)


def test_every_plot_is_read(runs):
    read = plots.read_runs(runs)
    assert [entry[0] for entry in read] == ["vref_code.png", "vref_temp.png", "startup.png", "line_step.png",
                                            "dips.png", "wake.png", "noise.png", "psrr.png"]
    assert read[5][2] == "code 8, tt at 27 °C, slow at -40 °C, fast at 125 °C"
    assert list(read[0][4]) == ["tt", "slow", "fast"]
    assert list(read[4][4]) == ["tt", "slow", "fast"]
    assert [run.name for run in read[4][1]] == ["startup-tt", "startup-slow", "startup-fast"]
    assert read[4][2] == "code 8, tt at 27 °C, slow at -40 °C, fast at 125 °C"
    assert list(read[7][4]) == ["tt", "slow", "fast"]
    assert read[7][2] == "code 8, tt at 27 °C, slow at -40 °C, fast at 125 °C"


def test_wake_from_pd_falling(runs):
    time, pd, vref, wake = plots.wake_curves(plots.Run(runs, "powerdown", "slow"))
    assert wake == pytest.approx(2.95e-6, abs=1e-12)
    assert time[0] == pytest.approx(-plots.WAKE_LEAD_US * 1e-6) and time[-1] < 60e-6
    assert pd[0] == pytest.approx(1.2) and vref[-1] == pytest.approx(1.2)


def test_wake_that_disagrees_with_its_log(tmp_path):
    make_deck_run(tmp_path, "powerdown", "tt", 27, {"run.log": "powerdown_wrong_wake.log", "pd_run.txt": "pd_run.txt"})
    with pytest.raises(ValueError, match="wake_pd_us is 2.5 in the log"):
        plots.wake_curves(plots.Run(tmp_path, "powerdown", "tt"))


def test_deck_run_of_another_bench(tmp_path):
    make_deck_run(tmp_path, "powerdown", "tt", 27, POWERDOWN, record="other.txt")
    with pytest.raises(ValueError, match="not a run of bench powerdown"):
        plots.Run(tmp_path, "powerdown", "tt")


def test_deck_run_on_the_schematic_core(tmp_path):
    make_deck_run(tmp_path, "powerdown", "tt", 27, POWERDOWN, netlist="cells_schematic.spice")
    with pytest.raises(ValueError, match="not the extracted core"):
        plots.Run(tmp_path, "powerdown", "tt")


# FAILURES

def test_missing_run_folder(runs):
    shutil.rmtree(runs / "noise-tt")
    with pytest.raises(ValueError, match="no run folder"):
        plots.read_runs(runs)


def test_missing_table(runs):
    (runs / "noise-tt" / "spec" / "noise" / "tt" / "noise.txt").unlink()
    with pytest.raises(ValueError, match="noise.txt: no such file"):
        plots.noise_curve(plots.Run(runs, "noise", "tt"))


def test_missing_column(tmp_path):
    make_run(tmp_path, "startup", "tt", {"command.log": "startup.log", "together.txt": "together_no_vref.txt"})
    with pytest.raises(ValueError, match=r"no column 'v\(vref\)'"):
        plots.startup_curves(plots.Run(tmp_path, "startup", "tt"))


def test_garbled_figure(tmp_path):
    make_run(tmp_path, "trim", "tt", {"command.log": "trim_garbled.log"})
    with pytest.raises(ValueError, match="'1.1.8' is not a number"):
        plots.trim_curve(plots.Run(tmp_path, "trim", "tt"))


def test_garbled_table(tmp_path):
    make_run(tmp_path, "noise", "tt", {"command.log": "noise.log", "noise.txt": "noise_garbled.txt"})
    with pytest.raises(ValueError, match="is not a number"):
        plots.noise_curve(plots.Run(tmp_path, "noise", "tt"))


def test_missing_figure(tmp_path):
    make_run(tmp_path, "noise", "tt", {"command.log": "startup.log", "noise.txt": "noise.txt"})
    with pytest.raises(ValueError, match="no value for vn_1k_uv"):
        plots.noise_curve(plots.Run(tmp_path, "noise", "tt"))


def test_chosen_code_without_its_untrimmed_curve(tmp_path):
    files = {target: case for target, case in DRIFT_CODE9.items() if not target.startswith("curve8")}
    make_run(tmp_path, "drift", "tt", files)
    with pytest.raises(ValueError, match="curve8_hot.txt: no such file"):
        plots.drift_curves(plots.Run(tmp_path, "drift", "tt"))


def test_code_8_with_the_curve_of_another_code(tmp_path):
    make_run(tmp_path, "drift", "tt", {**DRIFT_CODE9, "command.log": "drift_code8.log"})
    with pytest.raises(ValueError, match="code 8 was chosen, yet the folder holds curve9_hot.txt"):
        plots.drift_curves(plots.Run(tmp_path, "drift", "tt"))


def test_drift_that_disagrees_with_its_log(tmp_path):
    make_run(tmp_path, "drift", "tt", {**DRIFT_CODE9, "command.log": "drift_wrong_ppm.log"})
    with pytest.raises(ValueError, match="drift_ppm is 7.5 in the log"):
        plots.drift_curves(plots.Run(tmp_path, "drift", "tt"))


def test_line_step_that_disagrees_with_its_log(tmp_path):
    make_run(tmp_path, "startup", "tt", {**STARTUP, "command.log": "startup_wrong_step.log"})
    with pytest.raises(ValueError, match="line_step_pct is 15.0 in the log"):
        plots.line_step_curves(plots.Run(tmp_path, "startup", "tt"))


def test_line_step_from_a_record_without_steps(tmp_path):
    make_run(tmp_path, "startup", "tt", {**STARTUP, "together.txt": "together_power_up.txt"})
    assert plots.startup_curves(plots.Run(tmp_path, "startup", "tt"))[0][-1] == pytest.approx(100e-6)
    with pytest.raises(ValueError, match="outside the record"):
        plots.line_step_curves(plots.Run(tmp_path, "startup", "tt"))


def test_schematic_core(tmp_path):
    make_run(tmp_path, "noise", "tt", NOISE, netlist="cells_schematic.spice")
    with pytest.raises(ValueError, match="not the extracted core"):
        plots.Run(tmp_path, "noise", "tt")


def test_no_run_at_27_c(tmp_path):
    make_run(tmp_path, "trim", "tt", {"command.log": "trim_cold.log"}, temps=(-40, 125))
    with pytest.raises(ValueError, match="0 runs at corner tt and 27 C"):
        plots.Run(tmp_path, "trim", "tt")


def test_other_bench(tmp_path):
    base = make_run(tmp_path, "noise", "tt", NOISE)
    (base / "tt" / "command.log.cmd").write_text("python3 -m hantap.benches noise_fast\n")
    with pytest.raises(ValueError, match="not a run of bench noise"):
        plots.Run(tmp_path, "noise", "tt")


def test_psrr_at_room_temperature_only(runs):
    with pytest.raises(ValueError, match="0 runs at corner slow and 27 C"):
        plots.Run(runs, "psrr", "slow")


def test_psrr_with_two_temperatures(tmp_path):
    make_run(tmp_path, "psrr", "fast", PSRR, temps=(27, 125))
    with pytest.raises(ValueError, match="2 runs at corner fast, need exactly one"):
        plots.Run(tmp_path, "psrr", "fast", temp=None)


def test_psrr_sweep_that_stops_short(tmp_path):
    make_run(tmp_path, "psrr", "tt", {**PSRR, "psrr.txt": "psrr_short.txt"})
    with pytest.raises(ValueError, match=r"psrr.txt: band stop: 1e\+07 Hz outside the sweep"):
        plots.psrr_curve(plots.Run(tmp_path, "psrr", "tt", temp=None))


def test_psrr_that_disagrees_with_its_log(tmp_path):
    make_run(tmp_path, "psrr", "tt", {**PSRR, "command.log": "psrr_wrong_worst.log"})
    with pytest.raises(ValueError, match="psrr_worst is 25.0 in the log"):
        plots.psrr_curve(plots.Run(tmp_path, "psrr", "tt", temp=None))


def test_psrr_without_its_sweep(tmp_path):
    make_run(tmp_path, "psrr", "tt", {"command.log": "psrr.log"})
    with pytest.raises(ValueError, match="psrr.txt: no such file"):
        plots.psrr_curve(plots.Run(tmp_path, "psrr", "tt", temp=None))


def test_main_fails_without_drawing(runs, tmp_path):
    (runs / "startup-tt" / "spec" / "startup" / "tt" / "together.txt").unlink()
    out = tmp_path / "out"
    with pytest.raises(SystemExit, match="^plots: .*together.txt: no such file"):
        plots.main([str(runs), str(out)])
    assert not out.exists()


# RECORD

def test_footnote(runs):
    trim = [plots.Run(runs, "trim", corner) for corner in plots.TRIM_CORNERS]
    assert plots.footnote(trim, "27 °C") == (
        "Schematic blocks with the extracted core, ngspice, corners tt, slow and fast, 27 °C.\n"
        "Bench trim, run folders trim-tt, trim-slow, trim-fast.")
    assert plots.footnote([plots.Run(runs, "noise", "tt")], "27 °C, code 8") == (
        "Schematic blocks with the extracted core, ngspice, corner tt, 27 °C, code 8.\n"
        "Bench noise, run folder noise-tt.")


def test_runs_page(runs):
    page = plots.runs_page([("noise.png", [plots.Run(runs, "noise", "tt")])], "abc1234 + local changes")
    lines = page.splitlines()
    assert lines[0].startswith("Generated by hantap/plots.py ")
    assert lines[-1] == (f"| noise.png | `signoff sim signoff/hantap.toml noise --corner tt --samples 0 -j 1 "
                         f"--out {runs / 'noise-tt'}` | 2026-01-01 | abc1234 + local changes |")


# DRAWING
# Only this test needs matplotlib, which CI and the plot target install into the project's venv.

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_draws_every_plot(runs, tmp_path):
    out = tmp_path / "out"
    plots.main([str(runs), str(out)])
    for name in ("vref_code.png", "vref_temp.png", "startup.png", "line_step.png", "dips.png", "wake.png", "noise.png",
                 "psrr.png"):
        assert png_size(out / name) == (640, 400)
    assert (out / "runs.md").read_text().count("| 2026-01-01 |") == 16
