import argparse
import csv
import json
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from hantap import measure, model

CORNERS = ("tt", "slow", "fast")
PARTS = 3000
SEED = 2026
DRIFT_TEMPS = np.linspace(-40.0, 125.0, 23)
DRIFT_LIMIT_PPM = 60.0          # drift after trim, every process and supply corner
DRIFT_STRETCH_PPM = 100.0       # stretch, per part
TRIM_ERROR_LIMIT_MV = 4.75      # Vref at the chosen code minus Vdes, per part
CONFIG = "signoff/hantap.toml"
BENCH = "model_spread"           # the model bench with its mismatch draws
SEED_RUN = "build/drift_seeds"
SEED_ROW = "drift_mismatch"
NOMINAL_ROW = "drift"
SEED_CORNER = "tt"
SEEDS = 20
MEDIAN_PLACES = (6, 15)         # sorted places, from 1, that hold the median of twenty seeds 96% of the time
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TERM_NAMES = {
    "delta_vbe": ("Q1 against Q2, delta VBE", "uV", 1e6),
    "vbe3": ("Q3, VBE", "uV", 1e6),
    "r2_rk": ("R2 against Rk at code 8", "%", 1e2),
    "rx_ry": ("Rx against Ry", "%", 1e2),
    "offset": ("OTA input offset", "uV", 1e6),
    "ratio_a": ("Mirror, I(A) against I(B)", "%", 1e2),
    "ratio_out": ("Mirror, I(VREF) against I(B)", "%", 1e2),
}


# MODEL RUNS

def parameters_file(folder):
    found = sorted(Path(folder).glob(f"spec/{BENCH}/*/parameters.json"))
    if len(found) != 1:
        raise RuntimeError(f"expected one parameters.json under {folder}/spec/{BENCH}, found {len(found)}")
    return found[0]


def load(path):
    record = json.loads(Path(path).read_text())
    for key in ("parameters", "spread", "vdes", "corner_temp"):
        if key not in record:
            raise RuntimeError(f"{path}: no '{key}'")
    return model.parameters_from(record["parameters"]), model.spread_from(record["spread"]), float(record["vdes"])


def sweep(parameters, spread, vdes, parts, seed):
    result = model.spread_figures(parameters, spread, vdes, parts, seed, temps=DRIFT_TEMPS)
    drift = result["drift_ppm"]
    error = np.abs(result["trim_error_mv"])
    good = (drift <= DRIFT_LIMIT_PPM) & (error <= TRIM_ERROR_LIMIT_MV)
    spread_mv = 1e3 * float(np.std(result["untrimmed_v"], ddof=1))
    low, high = trim_reach_mv(model.vref_codes(parameters, model.TRIM_TEMP), vdes)
    return {
        "parts": parts,
        "spread_mv": spread_mv,
        "reach_low_sigma": low / spread_mv,
        "reach_high_sigma": high / spread_mv,
        "code_low": int(result["codes"].min()),
        "code_high": int(result["codes"].max()),
        "edge_codes": int(np.sum((result["codes"] == 0) | (result["codes"] == 15))),
        "trim_error_worst_mv": float(error.max()),
        "trim_error_misses": int(np.sum(error > TRIM_ERROR_LIMIT_MV)),
        "drift_median_ppm": float(np.median(drift)),
        "drift_p99_ppm": float(np.percentile(drift, 99)),
        "drift_worst_ppm": float(drift.max()),
        "drift_misses": int(np.sum(drift > DRIFT_LIMIT_PPM)),
        "stretch_misses": int(np.sum(drift > DRIFT_STRETCH_PPM)),
        "yield_pct": 100.0 * float(np.mean(good)),
        "drift_nominal_ppm": float(model.trimmed(parameters, vdes, temps=DRIFT_TEMPS)[2]),
        "drift_ppm": drift,
    }


def trim_reach_mv(vref, vdes):
    """How far a part's Vref may sit below and above the nominal's and still trim to within half a step.

    A part that reads low needs the top codes, so its reach is code 15 less Vdes plus half a
    mean step, and one that reads high has Vdes less code 0 plus half a step.
    """
    vector = measure.code_vector(vref)
    half_step = (vector[-1] - vector[0]) / (measure.CODES - 1) / 2
    if half_step <= 0:
        raise ValueError("the codes span no trim range")
    return 1e3 * (vector[-1] + half_step - vdes), 1e3 * (vdes - vector[0] + half_step)


# TRANSISTOR SEEDS

def value_rows(path):
    """Line number, row, where, value and unit of each line of a signoff values.csv."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: expected the header {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        yield (number, *fields[:4])


def nominal_drift(folder):
    """The drift after trim of the run's part without mismatch, row drift at tt."""
    path = Path(folder) / "spec" / "values.csv"
    found = [measure.parse_number(value, f"{path}:{number}")
             for number, row, where, value, unit in value_rows(path)
             if row == NOMINAL_ROW and where == SEED_CORNER and unit == "ppm/C"]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} values of {NOMINAL_ROW} at {SEED_CORNER} in ppm/C, expected 1")
    return found[0]


def seed_command(folder):
    return f"signoff sim {CONFIG} drift --corner {SEED_CORNER} --samples {SEEDS} --out {folder}"


def seed_drifts(folder):
    """The per-seed drift after trim of a signoff drift run, sample by sample.

    values.csv holds every printed figure of a row, and each sample's own folder holds the
    log that printed it, so the two must agree.
    """
    path = Path(folder) / "spec" / "values.csv"
    values = {}
    for number, row, where, value, unit in value_rows(path):
        if row != SEED_ROW:
            continue
        found = re.fullmatch(r"(\S+) sample (\d+)", where)
        if not found:
            raise ValueError(f"{path}:{number}: {SEED_ROW} at '{where}', expected 'CORNER sample N'")
        if found.group(1) != SEED_CORNER:
            continue
        if unit != "ppm/C":
            raise ValueError(f"{path}:{number}: unit '{unit}', expected ppm/C")
        sample = int(found.group(2))
        if sample in values:
            raise ValueError(f"{path}:{number}: sample {sample} given twice")
        values[sample] = measure.parse_number(value, f"{path}:{number}")
    if len(values) != SEEDS:
        raise ValueError(f"{path}: {len(values)} values of {SEED_ROW} at {SEED_CORNER}, expected {SEEDS}")

    for sample, value in values.items():
        log = Path(folder) / "spec" / "drift" / f"{SEED_CORNER}_sample_{sample}" / "command.log"
        if not log.is_file():
            raise ValueError(f"{log}: no such file")
        printed = measure.read_figures(log, ["drift_ppm"])["drift_ppm"]
        if not abs(printed - value) <= 1e-5 * max(abs(value), 1e-9):
            raise ValueError(f"{log}: drift_ppm = {printed} against {value} in {path}")
    return values


def placement(model_drifts, seed_values):
    """The model's median against the band of the seeds' sorted places, and each seed's percentile."""
    drifts = np.sort(measure.as_vector(model_drifts, "model drift"))
    seeds = np.sort(measure.as_vector(seed_values, "seed drift"))
    if seeds.size != SEEDS:
        raise ValueError(f"{seeds.size} seed values, expected {SEEDS}")
    if drifts.size < 100:
        raise ValueError(f"{drifts.size} model parts, too few to place {SEEDS} seeds on")
    low, high = (float(seeds[place - 1]) for place in MEDIAN_PLACES)
    median = float(np.median(drifts))
    return {
        "median_ppm": median,
        "band_ppm": (low, high),
        "median_in_band": bool(low <= median <= high),
        "percentiles": 100.0 * np.searchsorted(drifts, seeds, side="right") / drifts.size,
        "seeds_ppm": seeds,
        "above_p99": int(np.sum(seeds > np.percentile(drifts, 99))),
        "below_p1": int(np.sum(seeds < np.percentile(drifts, 1))),
        "model_lowest_ppm": float(drifts[0]),
    }


# REPORT

def law_rows(spreads):
    corners = ", ".join(spreads)
    lines = [
        f"| Term | Unit | Sigma at 27 C ({corners}) | Law at -40 C ({corners}) | Law at 125 C ({corners}) |",
        "|---|---|---|---|---|",
    ]
    for name in model.TERMS:
        title, unit, scale = TERM_NAMES[name]
        middle = [spread.temps.index(model.TRIM_TEMP) for spread in spreads.values()]
        sigmas = ", ".join(f"{scale * spread.sigma(name)[index]:.3g}"
                           for spread, index in zip(spreads.values(), middle))
        cold = ", ".join(f"{spread.law(name)[0]:.3f}" for spread in spreads.values())
        hot = ", ".join(f"{spread.law(name)[-1]:.3f}" for spread in spreads.values())
        lines.append(f"| {title} | {unit} | {sigmas} | {cold} | {hot} |")
    cold, hot = (model.kelvin(temp) / model.T_NOMINAL for temp in (model.BLOCK_TEMPS[0], model.BLOCK_TEMPS[-1]))
    return lines, cold, hot


def comparison_lines(comparison, folder, parts):
    if isinstance(comparison, str):
        return [
            f"The comparison was not made, because the 20-seed drift run could not be read: {comparison}. "
            f"It needs `{seed_command(folder)}` before `make yield`.",
        ]
    low, high = comparison["band_ppm"]
    verdict = "lies inside" if comparison["median_in_band"] else "lies outside"
    lines = [
        f"The model's median drift after trim at tt is {comparison['median_ppm']:.1f} ppm/C, against "
        f"{np.median(comparison['seeds_ppm']):.1f} ppm/C for the twenty seeds. The 6th and 15th of the sorted "
        f"seed values are {low:.1f} and {high:.1f} ppm/C, and the model's median {verdict} that band.",
        "",
        f"Each seed value is placed on the model's {parts} parts at tt below, as the share of parts that drift "
        "no more than it.",
        "",
        "| Place | Seed drift (ppm/C) | Model percentile |",
        "|---|---|---|",
    ]
    lines += [f"| {place} | {value:.2f} | {percentile:.1f} |" for place, (value, percentile)
              in enumerate(zip(comparison["seeds_ppm"], comparison["percentiles"]), start=1)]
    lines += [
        "",
        f"{comparison['above_p99']} of the twenty seeds lie above the model's 99th percentile and "
        f"{comparison['below_p1']} below its 1st. Were the two distributions the same, at least one of twenty "
        f"seeds would lie beyond each of them with a chance of {100 * (1 - 0.99 ** SEEDS):.0f}%.",
    ]
    if "nominal_ppm" in comparison:
        model_nominal, transistor_nominal = comparison["nominal_ppm"]
        lines += [
            "",
            f"The parts without mismatch drift {model_nominal:.1f} ppm/C after trim in the model (over its "
            f"{DRIFT_TEMPS.size} temperatures) and {transistor_nominal:.1f} ppm/C in the transistors (row "
            f"{NOMINAL_ROW} at {SEED_CORNER}, in steps of about 7 C). The model's lowest part drifts "
            f"{comparison['model_lowest_ppm']:.1f} ppm/C and the transistors' lowest seed "
            f"{comparison['seeds_ppm'][0]:.1f} ppm/C.",
        ]
    return lines


def report(results, spreads, runs, parts, seed, comparison, folder, sweeps):
    law, cold, hot = law_rows(spreads)
    samples = ", ".join(sorted({str(spread.samples) for spread in spreads.values()}))
    lines = [
        "<!-- Written by hantap/yield_sweep.py (make yield); do not edit by hand. -->",
        "",
        "# Trim yield on the model",
        "",
        f"We drew {parts} parts at each corner (seed {seed}) from the mismatch spread that the bench {BENCH} "
        f"measures, trimmed each one at 27 C to the code nearest Vdes, and judged it on the box drift "
        f"over {DRIFT_TEMPS.size} temperatures from -40 to 125 C (at most {DRIFT_LIMIT_PPM:g} ppm/C) and on its "
        f"trim error (at most {TRIM_ERROR_LIMIT_MV:g} mV). Every figure here comes from the model, with its "
        "parameters taken from the block benches of that corner (schematic blocks, extracted core).",
        "",
        "| Corner | Spread before trim, sigma (mV) | Trim reach, low and high (sigma) | Codes chosen "
        "| Parts at code 0 or 15 | Worst trim error (mV) | Trim error misses | Median drift (ppm/C) "
        "| 99th percentile drift (ppm/C) | Worst drift (ppm/C) | Drift misses | Over the 100 ppm/C stretch "
        "| Yield (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in results.items():
        lines.append(
            f"| {corner} | {figures['spread_mv']:.2f} | {figures['reach_low_sigma']:.2f} and "
            f"{figures['reach_high_sigma']:.2f} | {figures['code_low']} to {figures['code_high']} "
            f"| {figures['edge_codes']} | {figures['trim_error_worst_mv']:.2f} | {figures['trim_error_misses']} "
            f"| {figures['drift_median_ppm']:.1f} | {figures['drift_p99_ppm']:.1f} | {figures['drift_worst_ppm']:.1f} "
            f"| {figures['drift_misses']} | {figures['stretch_misses']} | {figures['yield_pct']:.2f} |")
    lines += [
        "",
        "The trim reach is how far the part's Vref at code 8 may lie below (low) or above (high) the nominal "
        "part's and still come within half a mean step of Vdes, in sigmas of the spread before trim. It is "
        "taken from the nominal part's codes at 27 C, while the column of parts at code 0 or 15 counts the "
        "drawn parts that needed an end code.",
        "",
        "## Mismatch and its temperature law",
        "",
        f"The bench {BENCH} draws each block that sets the spread {samples} times with fixed seeds (the npn13G2 "
        "pair, Q3, R2 against Rk, Rx against Ry, the OTA offset and the mirror ratios). Every draw is simulated "
        "at -40, 27 and 125 C with the same seed, so that the same mismatch is seen at the three temperatures "
        "(one ngspice run a temperature for the copies of the npn13G2 units and the resistors, and one run "
        "at the three temperatures for each draw of the OTA and mirror). The model keeps the covariance of "
        "each term's deviations over the three temperatures and draws its parts from it, and each part's term "
        "follows the quadratic through its three values.",
        "",
        "The table gives each term's sigma at 27 C and its law, the deviation at -40 and 125 C that goes with "
        f"a unit deviation at 27 C (by regression over the draws). A term in proportion to T reads {cold:.3f} "
        f"and {hot:.3f}, which the trim at 27 C takes out, and a constant term reads 1 at both ends, which "
        "leaves a slope after trim.",
        "",
    ]
    lines += law
    lines += [
        "",
        "## Against the transistors",
        "",
        f"The transistors' drift bench gives twenty per-seed values of the drift after trim at tt (the row "
        f"{SEED_ROW}, fixed seeds). A seed of the whole circuit is not the same part as any draw of the block "
        "benches, because the kit draws each instance in netlist order, so the two are compared as "
        "distributions. Twenty seeds bound the median only, between their 6th and 15th sorted values (which "
        "hold the median 96% of the time), and the model's tail (its 99th percentile and worst part) is not "
        "checked by the transistors.",
        "",
    ]
    lines += comparison_lines(comparison, folder, parts)
    sweeps_note = (", on the model bench runs above (`make yield` runs them first and then the sweeps)"
                   if "--reuse-benches" in sweeps.split() else ", as `make yield` runs it")
    lines += ["", "## Runs", ""]
    lines += [f"- {BENCH}, {corner}: `{command}`{written(command.split()[-1], f'spec/{BENCH}/*/parameters.json')}"
              for corner, command in runs.items()]
    lines += [
        f"- Sweeps: `{sweeps}`{sweeps_note}",
        f"- Transistor seeds: `{seed_command(folder)}`, read from {folder}/spec/values.csv"
        f"{written(folder, 'spec/values.csv')}",
        "",
        f"Made on {datetime.now(timezone.utc):%Y-%m-%d} from commit {commit()}.",
        "",
    ]
    return "\n".join(lines)


def written(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        return " (not found)"
    stamp = datetime.fromtimestamp(found[0].stat().st_mtime, timezone.utc)
    return f", {pattern.split('/')[-1]} written on {stamp:%Y-%m-%d %H:%M} UTC"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                           check=True).stdout.strip()
    return head + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim-yield sweeps on the model at each corner, and the model's "
                                                 "drift after trim against the transistors' seeds.")
    parser.add_argument("--out", default="build/yield")
    parser.add_argument("--report", default="doc/yield.md")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--seeds", default=SEED_RUN, help="folder of the 20-seed drift run at tt")
    parser.add_argument("--reuse-benches", action="store_true",
                        help="take the model bench runs already in --out, for a report with new seeds")
    args = parser.parse_args(argv)

    results, spreads, runs = {}, {}, {}
    for corner in CORNERS:
        folder = Path(args.out) / corner
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "--out", str(folder)]
        runs[corner] = " ".join(command)
        if not args.reuse_benches:
            done = subprocess.run(command, capture_output=True, text=True)
            (Path(args.out) / f"{corner}.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 and not list(folder.glob(f"spec/{BENCH}/*/parameters.json")):
                sys.exit(f"yield: the model bench failed at {corner}; see {args.out}/{corner}.log")
        parameters, spreads[corner], vdes = load(parameters_file(folder))
        results[corner] = sweep(parameters, spreads[corner], vdes, args.parts, SEED)
        print(corner, json.dumps({key: value for key, value in results[corner].items() if key != "drift_ppm"}))

    try:
        comparison = placement(results[SEED_CORNER]["drift_ppm"], list(seed_drifts(args.seeds).values()))
        comparison["nominal_ppm"] = (results[SEED_CORNER]["drift_nominal_ppm"], nominal_drift(args.seeds))
    except ValueError as error:
        comparison = str(error)
    sweeps = " ".join(["python3 -m hantap.yield_sweep"] + (argv if argv is not None else sys.argv[1:]))
    Path(args.report).write_text(report(results, spreads, runs, args.parts, SEED, comparison, args.seeds, sweeps))
    print(f"wrote {args.report}")
    if isinstance(comparison, str):
        sys.exit(f"yield: no comparison with the transistors: {comparison}")
    if not comparison["median_in_band"]:
        sys.exit("yield: the model's median drift after trim lies outside the band of the transistors' seeds")


if __name__ == "__main__":
    main()
