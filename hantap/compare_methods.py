import argparse
import sys
from pathlib import Path

import numpy as np

from hantap import measure

STEP_MV = 0.05
DNL_LSB = 0.002
DRIFT_PPM = 0.2
TRIM_FIGURES = ["span_mv", "dnl_lsb", "monotonic", "trim_code", "trim_error_mv"]
DRIFT_FIGURES = ["trim_code", "drift_ppm", "drift_untrimmed_ppm"]


def runs(folder, bench):
    """Figures of every run of a bench in a signoff output folder, by run name."""
    found = {}
    for log in sorted((Path(folder) / "spec" / bench).glob("*/command.log")):
        found[log.parent.name] = log
    if not found:
        raise ValueError(f"{folder}: no runs of bench {bench}")
    return found


def trim_run(log):
    names = [f"vref_code{code}" for code in range(measure.CODES)] + TRIM_FIGURES
    values = measure.read_figures(log, names)
    steps = 1e3 * np.diff([values[f"vref_code{code}"] for code in range(measure.CODES)])
    return {"steps": steps, **{name: values[name] for name in TRIM_FIGURES}}


def trim_row(name, old, new):
    step = float(np.max(np.abs(new["steps"] - old["steps"])))
    span = abs(new["span_mv"] - old["span_mv"])
    dnl = abs(new["dnl_lsb"] - old["dnl_lsb"])
    error = abs(new["trim_error_mv"] - old["trim_error_mv"])
    same = new["monotonic"] == old["monotonic"] and new["trim_code"] == old["trim_code"]
    within = step <= STEP_MV and span <= STEP_MV and error <= STEP_MV and dnl <= DNL_LSB and same
    return [name, f"{old['span_mv']:.3f}", f"{new['span_mv']:.3f}", f"{step:.3f}", f"{old['dnl_lsb']:.4f}",
            f"{new['dnl_lsb']:.4f}", f"{dnl:.4f}", f"{old['monotonic']:g} / {new['monotonic']:g}",
            f"{old['trim_code']:g} / {new['trim_code']:g}", f"{error:.3f}", "yes" if within else "no"]


def drift_row(name, old, new):
    trimmed = abs(new["drift_ppm"] - old["drift_ppm"])
    untrimmed = abs(new["drift_untrimmed_ppm"] - old["drift_untrimmed_ppm"])
    within = trimmed <= DRIFT_PPM and untrimmed <= DRIFT_PPM and new["trim_code"] == old["trim_code"]
    return [name, f"{old['trim_code']:g} / {new['trim_code']:g}", f"{old['drift_ppm']:.3f}",
            f"{new['drift_ppm']:.3f}", f"{trimmed:.3f}", f"{old['drift_untrimmed_ppm']:.3f}",
            f"{new['drift_untrimmed_ppm']:.3f}", f"{untrimmed:.3f}", "yes" if within else "no"]


def paired(old_folder, new_folder, bench):
    old, new = runs(old_folder, bench), runs(new_folder, bench)
    if set(old) != set(new):
        raise ValueError(f"bench {bench}: runs {sorted(set(old) ^ set(new))} are in one folder only")
    return [(name, old[name], new[name]) for name in sorted(old, key=run_order)]


def run_order(name):
    corner = name.split("_")[0]
    sample = int(name.rsplit("_", 1)[1]) if "_sample_" in name else 0
    temp = name.split("temp_")[1].split("_")[0] if "temp_" in name else ""
    return (["tt", "slow", "fast"].index(corner) if corner in ("tt", "slow", "fast") else 9, sample, temp)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def compare(old_folder, new_folder):
    trim_rows = [trim_row(label(name), trim_run(old), trim_run(new))
                 for name, old, new in paired(old_folder, new_folder, "trim")]
    drift_rows = [drift_row(label(name), measure.read_figures(old, DRIFT_FIGURES),
                            measure.read_figures(new, DRIFT_FIGURES))
                  for name, old, new in paired(old_folder, new_folder, "drift")]
    return trim_rows, drift_rows


def label(name):
    return name.replace("_temp_", " ").replace("_sample_", " seed ")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static figures of the transient walk against the operating points.")
    parser.add_argument("old", help="signoff output folder of the walk")
    parser.add_argument("new", help="signoff output folder of the operating points")
    args = parser.parse_args(argv)
    try:
        trim_rows, drift_rows = compare(args.old, args.new)
    except ValueError as error:
        sys.exit(f"compare: {error}")
    print(table(["Run", "Span, walk (mV)", "Span, op (mV)", "Largest step difference (mV)", "DNL, walk (LSB)",
                 "DNL, op (LSB)", "DNL difference (LSB)", "Monotonic", "Code nearest Vdes",
                 "Trim error difference (mV)", "Within"], trim_rows))
    print()
    print(table(["Run", "Trim code", "Drift, walk (ppm/C)", "Drift, op (ppm/C)", "Difference (ppm/C)",
                 "Untrimmed, walk (ppm/C)", "Untrimmed, op (ppm/C)", "Difference (ppm/C)", "Within"], drift_rows))
    misses = sum(row[-1] == "no" for row in trim_rows + drift_rows)
    print(f"\n{len(trim_rows) + len(drift_rows) - misses} of {len(trim_rows) + len(drift_rows)} runs within tolerance")


if __name__ == "__main__":
    main()
