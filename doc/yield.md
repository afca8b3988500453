<!-- Written by hantap/yield_sweep.py (make yield); do not edit by hand. -->

# Trim yield on the model

We drew 3000 parts at each corner (seed 2026) from the mismatch spread that the bench model_spread measures, trimmed each one at 27 C to the code nearest Vdes, and judged it on the box drift over 23 temperatures from -40 to 125 C (at most 60 ppm/C) and on its trim error (at most 4.75 mV). Every figure here comes from the model, with its parameters taken from the block benches of that corner (schematic blocks, extracted core).

| Corner | Spread before trim, sigma (mV) | Trim reach, low and high (sigma) | Codes chosen | Parts at code 0 or 15 | Worst trim error (mV) | Trim error misses | Median drift (ppm/C) | 99th percentile drift (ppm/C) | Worst drift (ppm/C) | Drift misses | Over the 100 ppm/C stretch | Yield (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.26 | 4.74 and 5.63 | 3 to 13 | 0 | 3.08 | 0 | 14.3 | 33.1 | 49.5 | 0 | 0 | 100.00 |
| slow | 9.29 | 5.48 and 4.84 | 2 to 12 | 0 | 3.09 | 0 | 14.9 | 38.9 | 55.3 | 0 | 0 | 100.00 |
| fast | 9.23 | 4.28 and 6.15 | 4 to 14 | 0 | 3.11 | 0 | 14.5 | 30.9 | 47.6 | 0 | 0 | 100.00 |

The trim reach is how far the part's Vref at code 8 may lie below (low) or above (high) the nominal part's and still come within half a mean step of Vdes, in sigmas of the spread before trim. It is taken from the nominal part's codes at 27 C, while the column of parts at code 0 or 15 counts the drawn parts that needed an end code.

## Mismatch and its temperature law

The bench model_spread draws each block that sets the spread 50 times with fixed seeds (the npn13G2 pair, Q3, R2 against Rk, Rx against Ry, the OTA offset and the mirror ratios). Every draw is simulated at -40, 27 and 125 C with the same seed, so that the same mismatch is seen at the three temperatures (one ngspice run a temperature for the copies of the npn13G2 units and the resistors, and one run at the three temperatures for each draw of the OTA and mirror). The model keeps the covariance of each term's deviations over the three temperatures and draws its parts from it, and each part's term follows the quadratic through its three values.

The table gives each term's sigma at 27 C and its law, the deviation at -40 and 125 C that goes with a unit deviation at 27 C (by regression over the draws). A term in proportion to T reads 0.777 and 1.327, which the trim at 27 C takes out, and a constant term reads 1 at both ends, which leaves a slope after trim.

| Term | Unit | Sigma at 27 C (tt, slow, fast) | Law at -40 C (tt, slow, fast) | Law at 125 C (tt, slow, fast) |
|---|---|---|---|---|
| Q1 against Q2, delta VBE | uV | 960, 960, 960 | 0.768, 0.768, 0.768 | 1.349, 1.349, 1.349 |
| Q3, VBE | uV | 858, 858, 858 | 0.768, 0.768, 0.768 | 1.349, 1.349, 1.349 |
| R2 against Rk at code 8 | % | 0.167, 0.167, 0.167 | 0.999, 0.999, 0.999 | 1.001, 1.001, 1.001 |
| Rx against Ry | % | 0.0746, 0.0747, 0.0745 | 0.999, 1.000, 0.999 | 1.001, 1.001, 1.001 |
| OTA input offset | uV | 382, 384, 379 | 0.993, 0.990, 0.993 | 1.001, 0.999, 1.001 |
| Mirror, I(A) against I(B) | % | 0.376, 0.383, 0.369 | 1.277, 1.277, 1.276 | 0.748, 0.748, 0.749 |
| Mirror, I(VREF) against I(B) | % | 0.278, 0.283, 0.272 | 1.306, 1.306, 1.306 | 0.721, 0.721, 0.721 |

## Against the transistors

The transistors' drift bench gives twenty per-seed values of the drift after trim at tt (the row drift_mismatch, fixed seeds). A seed of the whole circuit is not the same part as any draw of the block benches, because the kit draws each instance in netlist order, so the two are compared as distributions. Twenty seeds bound the median only, between their 6th and 15th sorted values (which hold the median 96% of the time), and the model's tail (its 99th percentile and worst part) is not checked by the transistors.

The model's median drift after trim at tt is 14.3 ppm/C, against 10.6 ppm/C for the twenty seeds. The 6th and 15th of the sorted seed values are 9.4 and 12.3 ppm/C, and the model's median lies outside that band.

Each seed value is placed on the model's 3000 parts at tt below, as the share of parts that drift no more than it.

| Place | Seed drift (ppm/C) | Model percentile |
|---|---|---|
| 1 | 7.87 | 0.0 |
| 2 | 7.95 | 0.0 |
| 3 | 8.65 | 0.0 |
| 4 | 8.94 | 0.0 |
| 5 | 9.19 | 0.0 |
| 6 | 9.38 | 0.1 |
| 7 | 9.79 | 2.0 |
| 8 | 10.07 | 5.3 |
| 9 | 10.08 | 5.4 |
| 10 | 10.18 | 6.2 |
| 11 | 10.98 | 15.8 |
| 12 | 11.23 | 19.1 |
| 13 | 11.36 | 20.6 |
| 14 | 12.17 | 30.1 |
| 15 | 12.26 | 31.1 |
| 16 | 13.04 | 38.6 |
| 17 | 15.63 | 60.6 |
| 18 | 16.32 | 65.4 |
| 19 | 16.68 | 67.5 |
| 20 | 17.74 | 73.9 |

0 of the twenty seeds lie above the model's 99th percentile and 6 below its 1st. Were the two distributions the same, at least one of twenty seeds would lie beyond each of them with a chance of 18%.

The parts without mismatch drift 10.2 ppm/C after trim in the model (over its 23 temperatures) and 8.2 ppm/C in the transistors (row drift at tt, in steps of about 7 C). The model's lowest part drifts 9.2 ppm/C and the transistors' lowest seed 7.9 ppm/C.

## Runs

- model_spread, tt: `signoff sim signoff/hantap.toml model_spread --corner tt --samples 0 --out build/yield/tt`, parameters.json written on 2026-12-26 15:33 UTC
- model_spread, slow: `signoff sim signoff/hantap.toml model_spread --corner slow --samples 0 --out build/yield/slow`, parameters.json written on 2026-12-26 15:42 UTC
- model_spread, fast: `signoff sim signoff/hantap.toml model_spread --corner fast --samples 0 --out build/yield/fast`, parameters.json written on 2026-12-26 15:50 UTC
- Sweeps: `python3 -m hantap.yield_sweep --seeds build/drift_seeds`, as `make yield` runs it
- Transistor seeds: `signoff sim signoff/hantap.toml drift --corner tt --samples 20 --out build/drift_seeds`, read from build/drift_seeds/spec/values.csv, values.csv written on 2026-12-26 15:29 UTC

Made on 2026-12-26 from commit a847f1e with local changes.
