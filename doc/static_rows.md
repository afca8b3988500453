# Static rows from operating points

The trim, drift and model benches read Vref at each of the sixteen codes. Until commit 0e74324 they stepped the code through the TRIM pins in one transient, 20 us a code after an 80 us power-up, and read Vref at the end of each window. That walk cost about 88 s a run, and with 69 trim runs and 23 drift runs it took about 9,400 of the 10,700 CPU-seconds of simulation in a CI run. The rows that it served are static, so the benches now take them from operating points.

## Method

- One power-up at code 8 and 27 C, a transient from zero of 40 us (80 us in the comparison below, see Run time), gives node sets for the circuit's own nets.
- The level shifters are latches, and Newton cannot flip one against node sets of another code. A short run of the decoder alone (the top with the mirror, OTA, start-up circuit and core taken out) finds the decoder's nets at each of the sixteen codes, and those replace the power-up's values on the decoder's nets.
- The decoder's outputs drive only gates in DC, so one ngspice run loads the circuit once with them held by sources, sets them by alter to the decoder-alone levels of each code in turn, and solves each code by Newton alone from the power-up's node sets. A code that fails there is loaded again with the whole decoder and its node sets, as before.
- Such a run solves by Newton alone. The operating point's fallbacks (gmin stepping, source stepping and ngspice's transient operating point) are switched off, so a code either converges near its node sets or fails, and a run can never settle in the core's zero-current state. A code that fails is tried once more with node sets on every net.
- Newton from node sets converges at 27 C and at -40 C, but not at 125 C, where joints of the long rppd strings of the output stack swing by up to a volt from one iteration to the next. Every code is therefore solved at 27 C and carried to the run's temperature by a DC sweep of the temperature in two equal steps, each point found by Newton from the one before. A single step of 67 C to -40 C failed. Since the start-up circuit has its own reference, the runs below 27 C power up at their own temperature and take each code as one point from its node sets, and above 27 C a code whose two-step sweep fails is swept again in steps of at most 6.7 C (Design failures, section Static points at -40 C lost with the new start-up circuit). The static power-up lasts 25 us, because the start-up circuit now settles within about 10 us of the ramp.
- These runs use reltol=1e-6. At the benches' own 1e-4, Newton stops up to about 0.1 mV from the solution, by an amount that depends on where it started, which is a large part of a 0.002 LSB DNL.
- The drift bench finds the code nearest Vdes at 27 C in this way, code by code from code 8 towards Vdes for as long as Vref comes no further from Vdes, as the trim procedure does, and then sweeps the temperature from 27 C to 125 C in steps of 7 C and to -40 C in steps of 6.7 C at that code and at code 8. Until commit cbaedb2 it solved all sixteen codes and swept in 1 C steps. On the 46 curves of the clean-clone CI run of cbaedb2, the coarser steps read the box at most 0.012 ppm/C lower, and at tt, slow and fast the drift bench then gave the same codes and drifts within 0.009 ppm/C in about a third of the time.

The walk, start-up and flip benches stay transients, because their rows are about the transient. The static benches stay command benches, because each operating point needs node sets from a run made before it, which a plain deck cannot carry.

## Comparison

We ran both methods once on the same circuit (the extracted core, schematic blocks) at the three corners, each at -40, 27 and 125 C without mismatch and with the first three fixed mismatch seeds:

- transient walk, commit 0e74324: `signoff sim signoff/hantap.toml trim drift --corner tt,slow,fast --samples 3 -j 4 --out build/compare/old`
- operating points, commit e3a2604: the same command with `--out build/compare/new`

`--samples 3` with three corners puts the seeds at every corner, where CI runs them at tt only.

The tables below are printed by `python3 -m hantap.compare_methods build/compare/old build/compare/new`. The tolerances are 0.05 mV on every step, the span and the trim error, 0.002 LSB on the DNL and 0.2 ppm/C on the drift, and the monotonic flag and the code nearest Vdes must be the same. Each bench prints Vref to six figures, so a step difference of 0.010 mV is the rounding of that print.

| Run | Span, walk (mV) | Span, op (mV) | Largest step difference (mV) | DNL, walk (LSB) | DNL, op (LSB) | DNL difference (LSB) | Monotonic | Code nearest Vdes | Trim error difference (mV) | Within |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 | 69.807 | 69.807 | 0.010 | 0.0051 | 0.0051 | 0.0000 | 1 / 1 | 9 / 9 | 0.000 | yes |
| tt 125 | 120.271 | 120.271 | 0.000 | 0.0050 | 0.0050 | 0.0000 | 1 / 1 | 8 / 8 | 0.000 | yes |
| tt 27 | 90.013 | 90.013 | 0.000 | 0.0051 | 0.0050 | 0.0001 | 1 / 1 | 8 / 8 | 0.000 | yes |
| tt -40 seed 1 | 66.024 | 66.024 | 0.000 | 0.0067 | 0.0066 | 0.0001 | 1 / 1 | 14 / 14 | 0.000 | yes |
| tt 125 seed 1 | 114.303 | 114.303 | 0.000 | 0.0066 | 0.0066 | 0.0000 | 1 / 1 | 13 / 13 | 0.000 | yes |
| tt 27 seed 1 | 85.324 | 85.324 | 0.010 | 0.0069 | 0.0068 | 0.0001 | 1 / 1 | 13 / 13 | 0.001 | yes |
| tt -40 seed 2 | 69.171 | 69.171 | 0.000 | 0.0064 | 0.0062 | 0.0002 | 1 / 1 | 9 / 9 | 0.000 | yes |
| tt 125 seed 2 | 119.506 | 119.506 | 0.010 | 0.0064 | 0.0064 | 0.0000 | 1 / 1 | 9 / 9 | 0.000 | yes |
| tt 27 seed 2 | 89.302 | 89.301 | 0.010 | 0.0065 | 0.0064 | 0.0000 | 1 / 1 | 9 / 9 | 0.000 | yes |
| tt -40 seed 3 | 71.091 | 71.091 | 0.010 | 0.0065 | 0.0065 | 0.0001 | 1 / 1 | 7 / 7 | 0.000 | yes |
| tt 125 seed 3 | 121.888 | 121.888 | 0.010 | 0.0069 | 0.0069 | 0.0000 | 1 / 1 | 7 / 7 | 0.000 | yes |
| tt 27 seed 3 | 91.446 | 91.447 | 0.000 | 0.0067 | 0.0066 | 0.0000 | 1 / 1 | 7 / 7 | 0.000 | yes |
| slow -40 | 69.606 | 69.605 | 0.000 | 0.0055 | 0.0055 | 0.0001 | 1 / 1 | 7 / 7 | 0.000 | yes |
| slow 125 | 120.158 | 120.159 | 0.010 | 0.0058 | 0.0058 | 0.0001 | 1 / 1 | 7 / 7 | 0.001 | yes |
| slow 27 | 89.829 | 89.829 | 0.010 | 0.0053 | 0.0053 | 0.0000 | 1 / 1 | 7 / 7 | 0.000 | yes |
| slow -40 seed 1 | 65.841 | 65.842 | 0.000 | 0.0063 | 0.0065 | 0.0002 | 1 / 1 | 13 / 13 | 0.000 | yes |
| slow 125 seed 1 | 114.203 | 114.202 | 0.010 | 0.0062 | 0.0062 | 0.0000 | 1 / 1 | 12 / 12 | 0.000 | yes |
| slow 27 seed 1 | 85.157 | 85.157 | 0.010 | 0.0062 | 0.0062 | 0.0000 | 1 / 1 | 12 / 12 | 0.000 | yes |
| slow -40 seed 2 | 68.985 | 68.985 | 0.000 | 0.0061 | 0.0060 | 0.0001 | 1 / 1 | 8 / 8 | 0.000 | yes |
| slow 125 seed 2 | 119.404 | 119.404 | 0.000 | 0.0061 | 0.0060 | 0.0001 | 1 / 1 | 8 / 8 | 0.000 | yes |
| slow 27 seed 2 | 89.130 | 89.130 | 0.010 | 0.0061 | 0.0061 | 0.0000 | 1 / 1 | 8 / 8 | 0.000 | yes |
| slow -40 seed 3 | 70.885 | 70.885 | 0.010 | 0.0077 | 0.0076 | 0.0000 | 1 / 1 | 6 / 6 | 0.000 | yes |
| slow 125 seed 3 | 121.778 | 121.778 | 0.010 | 0.0079 | 0.0079 | 0.0001 | 1 / 1 | 6 / 6 | 0.000 | yes |
| slow 27 seed 3 | 91.261 | 91.261 | 0.010 | 0.0074 | 0.0074 | 0.0000 | 1 / 1 | 6 / 6 | 0.000 | yes |
| fast -40 | 70.090 | 70.090 | 0.010 | 0.0056 | 0.0055 | 0.0002 | 1 / 1 | 9 / 9 | 0.000 | yes |
| fast 125 | 120.580 | 120.580 | 0.000 | 0.0053 | 0.0052 | 0.0001 | 1 / 1 | 9 / 9 | 0.000 | yes |
| fast 27 | 90.320 | 90.320 | 0.000 | 0.0056 | 0.0056 | 0.0000 | 1 / 1 | 9 / 9 | 0.000 | yes |
| fast -40 seed 1 | 66.279 | 66.279 | 0.010 | 0.0074 | 0.0074 | 0.0000 | 1 / 1 | 15 / 15 | 0.000 | yes |
| fast 125 seed 1 | 114.587 | 114.587 | 0.010 | 0.0072 | 0.0073 | 0.0000 | 1 / 1 | 14 / 14 | 0.000 | yes |
| fast 27 seed 1 | 85.605 | 85.605 | 0.010 | 0.0075 | 0.0076 | 0.0000 | 1 / 1 | 14 / 14 | 0.000 | yes |
| fast -40 seed 2 | 69.432 | 69.432 | 0.010 | 0.0067 | 0.0066 | 0.0001 | 1 / 1 | 10 / 10 | 0.000 | yes |
| fast 125 seed 2 | 119.801 | 119.801 | 0.010 | 0.0068 | 0.0068 | 0.0000 | 1 / 1 | 10 / 10 | 0.000 | yes |
| fast 27 seed 2 | 89.590 | 89.590 | 0.000 | 0.0069 | 0.0069 | 0.0001 | 1 / 1 | 10 / 10 | 0.000 | yes |
| fast -40 seed 3 | 71.380 | 71.380 | 0.010 | 0.0081 | 0.0081 | 0.0001 | 1 / 1 | 8 / 8 | 0.000 | yes |
| fast 125 seed 3 | 122.199 | 122.199 | 0.010 | 0.0073 | 0.0073 | 0.0000 | 1 / 1 | 8 / 8 | 0.000 | yes |
| fast 27 seed 3 | 91.757 | 91.758 | 0.000 | 0.0082 | 0.0082 | 0.0000 | 1 / 1 | 8 / 8 | 0.000 | yes |

| Run | Trim code | Drift, walk (ppm/C) | Drift, op (ppm/C) | Difference (ppm/C) | Untrimmed, walk (ppm/C) | Untrimmed, op (ppm/C) | Difference (ppm/C) | Within |
|---|---|---|---|---|---|---|---|---|
| tt | 8 / 8 | 8.105 | 8.105 | 0.000 | 8.105 | 8.105 | 0.000 | yes |
| tt seed 1 | 13 / 13 | 19.863 | 19.863 | 0.000 | 63.126 | 63.126 | 0.000 | yes |
| tt seed 2 | 9 / 9 | 12.332 | 12.332 | 0.000 | 10.558 | 10.558 | 0.000 | yes |
| tt seed 3 | 7 / 7 | 14.507 | 14.507 | 0.000 | 10.852 | 10.852 | 0.000 | yes |
| slow | 7 / 7 | 10.251 | 10.251 | 0.000 | 23.545 | 23.545 | 0.000 | yes |
| slow seed 1 | 12 / 12 | 28.154 | 28.154 | 0.000 | 37.832 | 37.832 | 0.000 | yes |
| slow seed 2 | 8 / 8 | 18.201 | 18.201 | 0.000 | 18.201 | 18.201 | 0.000 | yes |
| slow seed 3 | 6 / 6 | 8.975 | 8.975 | 0.000 | 30.798 | 30.798 | 0.000 | yes |
| fast | 9 / 9 | 8.123 | 8.123 | 0.000 | 19.501 | 19.501 | 0.000 | yes |
| fast seed 1 | 14 / 14 | 20.331 | 20.331 | 0.000 | 79.737 | 79.737 | 0.000 | yes |
| fast seed 2 | 10 / 10 | 13.610 | 13.610 | 0.000 | 23.281 | 23.281 | 0.000 | yes |
| fast seed 3 | 8 / 8 | 14.379 | 14.379 | 0.000 | 14.379 | 14.379 | 0.000 | yes |

48 of 48 runs within tolerance

All 48 runs agree within the tolerances. The drift figures are the same to 0.001 ppm/C, because the temperature sweeps were DC sweeps from an operating point at 27 C in both methods, and both found the same code.

In the same runs, four at a time on eight cores that other work shared, the mean trim run took 32 s against 88 s and the mean drift run 65 s against 151 s.

## Run time

Two more changes came after the comparison, on commits b32304f and 9bd2c43:

- The power-up that gives the node sets runs 40 us instead of 80 us. At tt it then leaves Vref within 0.7 mV of its value at 80 us and the start-up circuit's slow nets within 80 mV, and in the clean-clone run of commit 7ebe29b held to two cores, and in the trim runs at the crossings below, Newton converged from these node sets at every code without the second try on every net. It takes 6.7 s instead of 10.4 s. A whole-circuit run with this change gave every figure of the run before it within 4e-5 of its value (the DNL within 2e-7 LSB), and the trim bench at the seven crossings (Crossings, section Results) converged at every code.
- The model bench spent two thirds of its run on mismatch draws that no row reads. They now run in the bench model_spread, which `make yield` runs, and the bench model keeps the block benches and the transistors' Vref at each code. In the CI run, signoff starts the model runs last, because it starts runs in the order of the rows that they serve, and the planted fault in the mirror runs the model bench at three corners on two cores.

In a trial of `signoff run signoff/hantap.toml` with both changes, in a scratch clone on eight cores with nothing else running, the whole-circuit rows took 612 s and the planted faults 101 s, against 786 s and 336 s in the clean-clone run of commit 360b6f6 before them. The README gives the times of `.ci/run` in clean clones.
