# Crossings

The sign-off corners pair slow MOS with cold, low supply and wcs passives, and fast MOS with hot, high supply and bcs passives. The specification's ranges allow the other pairings as well, so we ran each block's shortest bench once at the crossings below. These runs sit outside CI and are made by `make crossings` from the configuration in `benches/crossings/crossings.toml`.

Every run below was made on the circuit before the power-down pin (commit f11435f and earlier, as each section says), except those of the section npn13G2 collector-emitter voltage, where the startup bench and the powerdown deck ran on commit 912582a. The power-down devices of the start-up circuit and OTA are off while PD is low, and the other benches were not run again with them.

## Crossings

| Crossing | MOS | VDD | VDDD | Temperature | res, cap, hbt |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow_cold_high | ss | 3.6 V | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 3.0 V | 1.32 V | 125 C | bcs |
| ss_bcs_cold | ss | 3.0 V | 1.32 V | -40 C | bcs |
| ss_bcs_hot | ss | 3.0 V | 1.32 V | 125 C | bcs |
| ff_wcs_cold | ff | 3.6 V | 1.08 V | -40 C | wcs |
| ff_wcs_hot | ff | 3.6 V | 1.08 V | 125 C | wcs |

The passive crossings keep the supply that their MOS corner has in the sign-off run, so only the passives change. VDDD sits at the other end of its range from VDD, because a level shifter flips hardest with a low VDDD under a high VDD.

## Benches

| Block | Bench | Figures |
|---|---|---|
| Core and mirror | vref8, trim | Vref at code 8, span at 27 C, smallest and largest step, DNL and monotonic at the crossing's temperature |
| OTA and loop | loop, loop_step | phase margin and loop gain at DC; phase margin estimated from a current step into VG (section Loop stability from a step response) |
| Level shifters and decoder | flip | codes 8, 7 and 8 through the pins |
| Start-up | startup | settling, final level, settled current, overshoot and largest VCE over three power-up orders, a run from the zero-current state and six supply dips, with the supply steps after the first power-up; the injector's release fraction and its current at the end of each run |
| Power-down | powerdown | supply current with PD high, wake-up time and overshoot, and largest VCE, over the three runs of the deck |
| Supply rejection | psrr | rejection at DC, at 10 kHz and its least from 1 Hz to 10 MHz |

The trim bench walks all sixteen codes through the TRIM pins, so it exercises the decoder too. It runs twice at each crossing, at 27 C for the span and at the crossing's temperature for the steps. The startup bench also runs with eight mismatch seeds at ss_bcs_hot, and no other run has mismatch samples.

## Results

The figures come from `make crossings` on commits 2988a7b and 1d82be4, which differ only in the startup bench's largest time step (50 and 200 ns, the comment in `hantap/benches.py`), 49 runs and the eight seeds, two to four at a time beside other work, and from the three cold trim runs made again later (below). The runs that began before 1d82be4 (every bench at tt and slow_cold_high) used 50 ns. The crossings configuration simulates every block from its schematic, the core included, with the estimated wire loads of the top cell, and no figure comes from an extracted layout. Each run keeps its decks and logs in `build/crossings/<crossing>-<bench>`. "n/m" marks a figure that was not measured, and the paragraphs below give the reasons.

| Crossing | Vref code 8 (V) | Span at 27 C (mV) | Smallest step (mV) | Largest step (mV) | DNL (LSB) | Monotonic | Phase margin (deg) | Loop gain (dB) | PSRR at DC (dB) | PSRR at 10 kHz (dB) | Least PSRR (dB) | Flip |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | at least 70 | at least 3.5 | at most 9.5 | at most 0.3 | 1 | at least 50 | | at least 48 | | | 1 |
| tt | 1.1986 | 90.011 | 5.971 | 6.029 | 0.0050 | 1 | 72.1 | 84.9 | 84.2 | 55.7 | 29.5 | 1 |
| slow_cold_high | 1.2024 | 89.848 | 4.616 | 4.662 | 0.0054 | 1 | 75.8 | 83.2 | 69.0 | 54.9 | 30.8 | 1 |
| fast_hot_low | 1.1905 | 90.293 | 7.993 | 8.074 | 0.0051 | 1 | 64.8 | 86.3 | 91.7 | 56.3 | 28.0 | 1 |
| ss_bcs_cold | 1.1939 | 90.293 | 4.648 | 4.697 | 0.0055 | 1 | 71.0 | 85.5 | 81.3 | 55.9 | 28.9 | 1 |
| ss_bcs_hot | n/m | 90.293 | 7.993 | 8.074 | 0.0051 | 1 | n/m | n/m | n/m | n/m | n/m | 1 |
| ff_wcs_cold | 1.2024 | 89.842 | 4.615 | 4.662 | 0.0054 | 1 | 75.1 | 83.8 | 66.5 | 55.2 | 30.7 | 1 |
| ff_wcs_hot | n/m | 89.842 | 7.967 | 8.049 | 0.0057 | 1 | n/m | n/m | n/m | n/m | n/m | 1 |

| Crossing | Settling (us) | Level error (mV) | Least settled current (uA) | Overshoot (%) | Largest VCE (V) | TAP minus A (mV) | Line step, 1 us edges (%) | Step estimate of the phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| Limit | at most 50 | at most 60 | at least 5 | at most 10 | at most 1.5 | at most 1 | | |
| tt | 5.95 | 1.40 | 19.53 | 2.58 | 0.749 | 0.0022 | 0.87 | 29.9 |
| slow_cold_high | 8.32 | 2.42 | 14.52 | 3.80 | 0.859 | 0.0060 | 0.81 | 31.4 |
| fast_hot_low | 5.66 | 9.45 | 27.87 | 0.19 | 0.582 | 0.0065 | 0.95 | 27.3 |
| ss_bcs_cold | 7.10 | 6.06 | 16.76 | 2.04 | 0.849 | 0.0005 | 0.92 | 31.5 |
| ss_bcs_hot | 5.05 | 9.35 | 27.72 | 2.82 | 0.584 | 0.0049 | 0.94 | 28.6 |
| ff_wcs_cold | 7.34 | 2.37 | 14.85 | 4.10 | 0.859 | 0.0098 | 0.83 | 30.5 |
| ff_wcs_hot | 6.47 | 6.66 | 23.71 | 0.22 | 0.598 | 0.0154 | 0.84 | 27.4 |

The largest VCE in the table above is that of Q1, Q2 and Q3 only, which was all that the row then read (section npn13G2 collector-emitter voltage for every npn13G2).

The start-up rows of this work, with the dips of the startup bench at each crossing's own bottoms:

| Crossing | Start-up after ramp, zero state and dips (us) | Release fraction, least | Release fraction, largest | Injector at the end (nA) |
|---|---|---|---|---|
| Limit | at most 25 | at least 0.3 | at most 0.7 | at most 10 |
| tt | 5.95 | 0.382 | 0.436 | 0.0049 |
| slow_cold_high | 8.32 | 0.388 | 0.486 | 0.0053 |
| fast_hot_low | 5.66 | 0.363 | 0.492 | 0.0014 |
| ss_bcs_cold | 7.10 | 0.372 | 0.522 | 0.0041 |
| ss_bcs_hot | 5.05 | 0.366 | 0.519 | 0.0019 |
| ff_wcs_cold | 7.34 | 0.350 | 0.460 | 0.0055 |
| ff_wcs_hot | 6.47 | 0.379 | 0.495 | 0.0029 |

The startup bench with eight mismatch seeds at ss_bcs_hot (`make build/crossings/ss_bcs_hot-startup-seeds`), beside the run without mismatch:

| Seed | Start-up (us) | Overshoot (%) | Release fraction, least | Release fraction, largest | Vref (V) |
|---|---|---|---|---|---|
| none | 5.07 | 2.80 | 0.366 | 0.520 | 1.1906 |
| 1 | 7.58 | 2.83 | 0.368 | 0.538 | 1.1920 |
| 2 | 5.08 | 2.84 | 0.367 | 0.520 | 1.1800 |
| 3 | 4.92 | 2.88 | 0.339 | 0.503 | 1.2031 |
| 4 | 5.01 | 2.82 | 0.360 | 0.519 | 1.1882 |
| 5 | 8.13 | 2.76 | 0.339 | 0.473 | 1.2086 |
| 6 | 10.42 | 2.81 | 0.348 | 0.506 | 1.1944 |
| 7 | 5.08 | 2.79 | 0.372 | 0.526 | 1.1976 |
| 8 | 7.46 | 2.80 | 0.352 | 0.502 | 1.2074 |

Every start-up row is met at every crossing and seed. The start ends within 10.4 us of the ramp, the zero-state start or a dip's return (seed 6 at ss_bcs_hot), against 24.1 us on the start-up circuit before this work and 40 to 45 us in the design review's runs of commit 0e74324. The release fraction lies between 0.339 and 0.538 over the crossings and seeds. Over the eight seeds at ss_bcs_hot the least fraction has a mean of 0.356 and a spread of 0.015 (1 sigma), and the largest a mean of 0.511 and a spread of 0.020, so a part three sigma out would still let go between 0.31 and 0.57 there. Eight seeds estimate that spread only roughly.

The trim bench first found no operating point at -40 C at the three cold crossings. That is the failure of Design failures, section Static points at -40 C lost with the new start-up circuit, and its three runs were made again after its fix (`make build/crossings/<crossing>-trim` on commit cfc044c, whose benches are those of f11435f), which the first table shows. vref8, loop and psrr found no operating point at the two hot crossings, so their figures are not measured there. At the hot crossings ngspice found no operating point from the node sets of the power-up, nor from node sets on every net, and its transient fallback, which the benches refuse, settled in another state. Copies of the vref8 deck at ss_bcs_hot converged with the start-up circuit before this work, with no start-up circuit, and with only its reference, but not with the comparators, latches and detector in place. The cause is not found, and loop stability at the hot crossings is shown here only by the start-up and loop_step transients, which settle. The sign-off corners converge for every bench (README).

The step estimate of the phase margin (bench loop_step) reads as on the earlier OTA and stays a listed miss (next section but one).

## npn13G2 collector-emitter voltage

The startup bench and the powerdown deck ran at every crossing on commit 912582a, whose start-up reference has the cascode over its npn pair (`make build/crossings/<crossing>-startup build/crossings/<crossing>-powerdown`, six at a time on six cores held with `taskset -c 2-7`, beside a CI run held to the other two). Both read the collector-emitter voltage of every npn13G2 (Q1, Q2 and Q3 of the core, XQA and XQB0..XQB7 of the start-up reference) with its emitter subtracted. Every row of both benches is met at every crossing.

| Crossing | Start-up (us) | Release fraction | Overshoot (%) | Largest VCE, startup (V) | Of XQB0..XQB7 (V) | Largest VCE, powerdown (V) | Of XQB0..XQB7 (V) | Wake-up (us) | Wake-up overshoot (%) | Supply current with PD high (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | at most 25 | 0.3 to 0.7 | at most 10 | at most 1.5 | | at most 1.5 | | at most 50 | at most 10 | at most 1000 |
| tt | 5.98 | 0.387 to 0.471 | 2.62 | 0.749 | 0.590 | 0.749 | 0.364 | 10.78 | 0.42 | 3.5 |
| slow_cold_high | 8.43 | 0.398 to 0.507 | 3.90 | 0.859 | 0.756 | 0.857 | 0.430 | 12.57 | 0.28 | 4.1 |
| fast_hot_low | 5.75 | 0.371 to 0.523 | 0.27 | 0.582 | 0.488 | 0.583 | 0.422 | 9.10 | 0.24 | 17.4 |
| ss_bcs_cold | 7.11 | 0.388 to 0.561 | 2.05 | 0.849 | 0.722 | 0.849 | 0.351 | 12.42 | 0.42 | 2.9 |
| ss_bcs_hot | 9.89 | 0.380 to 0.559 | 2.93 | 0.584 | 0.440 | 0.584 | 0.434 | 11.92 | 0.41 | 7.5 |
| ff_wcs_cold | 7.58 | 0.361 to 0.480 | 4.08 | 0.859 | 0.745 | 0.857 | 0.428 | 11.39 | 0.16 | 3.8 |
| ff_wcs_hot | 6.51 | 0.381 to 0.480 | 0.26 | 0.598 | 0.501 | 0.599 | 0.401 | 10.60 | 0.19 | 22.5 |

The largest VCE is that of Q3 at every crossing, and the pair stays below 0.76 V. Before the cascode, the powerdown deck read 3.23 V on the pair at fast_hot_low and 3.85 V at ff_wcs_hot, and at ff_wcs_cold it stopped with a too-small timestep (design failures, section npn13G2 collector-emitter voltage). The mismatch seeds at ss_bcs_hot were not run again.

## Results before the start-up rebuild

The figures come from `make crossings CROSSING_JOBS=3` on commit fb79715, 49 runs held to six cores (`taskset -c 2-7`) while the two-core CI run of the same commit used the other two. The crossings configuration simulates every block from its schematic, the core included, with the estimated wire loads of the top cell, and no figure comes from an extracted layout. Each run keeps its decks and logs in `build/crossings/<crossing>-<bench>`. The OTA has a PMOS output stage since commit e34bb35 (Design failures, section Supply rejection and the OTA output stage), and the sections after this one were written for the OTA before it.

| Crossing | Vref code 8 (V) | Span at 27 C (mV) | Smallest step (mV) | Largest step (mV) | DNL (LSB) | Monotonic | Phase margin (deg) | Loop gain (dB) | PSRR at DC (dB) | PSRR at 10 kHz (dB) | Least PSRR (dB) | Flip |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | at least 70 | at least 3.5 | at most 9.5 | at most 0.3 | 1 | at least 50 | | at least 48 | | | 1 |
| tt | 1.1986 | 90.012 | 5.971 | 6.029 | 0.0050 | 1 | 72.4 | 84.9 | 84.2 | 55.7 | 29.3 | 1 |
| slow_cold_high | 1.2024 | 89.849 | 4.615 | 4.662 | 0.0055 | 1 | 75.8 | 83.2 | 69.0 | 54.9 | 30.6 | 1 |
| fast_hot_low | 1.1906 | 90.294 | 7.993 | 8.074 | 0.0051 | 1 | 65.3 | 86.3 | 91.8 | 56.3 | 27.8 | 1 |
| ss_bcs_cold | 1.1939 | 90.294 | 4.648 | 4.697 | 0.0054 | 1 | 71.2 | 85.5 | 81.3 | 55.9 | 28.7 | 1 |
| ss_bcs_hot | 1.1907 | 90.294 | 7.993 | 8.074 | 0.0051 | 1 | 68.3 | 85.7 | 74.6 | 56.0 | 28.4 | 1 |
| ff_wcs_cold | 1.2024 | 89.843 | 4.615 | 4.662 | 0.0055 | 1 | 75.4 | 83.8 | 66.5 | 55.2 | 30.5 | 1 |
| ff_wcs_hot | 1.2067 | 89.843 | 7.967 | 8.049 | 0.0057 | 1 | 71.7 | 84.0 | 56.4 | 53.1 | 29.9 | 1 |

| Crossing | Settling (us) | Level error (mV) | Least settled current (uA) | Overshoot (%) | Largest VCE (V) | TAP minus A (mV) | Line step, 1 us edges (%) | Step estimate of the phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| Limit | at most 50 | at most 60 | at least 5 | at most 10 | at most 1.5 | at most 1 | | |
| tt | 15.32 | 1.40 | 15.25 | 0.16 | 0.748 | 0.0022 | 0.88 | 29.2 |
| slow_cold_high | 13.90 | 2.42 | 11.01 | 0.18 | 0.856 | 0.0061 | 0.81 | 30.6 |
| fast_hot_low | 18.68 | 9.44 | 22.15 | 0.41 | 0.582 | 0.0056 | 0.96 | 27.9 |
| ss_bcs_cold | 18.59 | 6.06 | 13.20 | 0.15 | 0.848 | 0.0005 | 0.93 | 30.7 |
| ss_bcs_hot | 24.06 | 9.34 | 22.16 | 0.84 | 0.582 | 0.0035 | 0.93 | 29.7 |
| ff_wcs_cold | 11.23 | 2.37 | 11.05 | 0.18 | 0.856 | 0.0098 | 0.82 | 29.7 |
| ff_wcs_hot | 14.89 | 6.67 | 18.26 | 0.24 | 0.598 | 0.0144 | 0.83 | 28.1 |

Every row meets its limit at every crossing, and with the PMOS output stage the loop bench finds its operating point at every crossing, both hot ones included, on the first try. The start-up now takes at most 24.1 us after the ramp (ss_bcs_hot), against 41.0 us on the earlier OTA. Vref at code 8 and the trim figures are those of the earlier OTA to within 0.1 mV on Vref and 0.01 mV on the span and steps.

The step estimate of the phase margin (bench loop_step, section Loop stability from a step response) reads 27.9 to 30.7 deg at every crossing, where the loop bench gives 65.3 to 75.8 deg. The estimate reads the closed loop's response at OUT1, the gate of the output device, and was calibrated on the NMOS output stage, whose OUT1 settles at the step current over its gm. OUT1 is now the gate of the PMOS output device, tied to VG by the 4 pF Miller capacitor, and its response to a current step into VG is no longer a second-order closed-loop response, so the estimate no longer applies. Its row phase_margin_step stays in the crossings configuration and fails there, and it is listed here as a miss. The loop bench, which now converges at every crossing, gives the margin instead. The stretch row psrr_worst is not part of this configuration, and its figure is printed in the first table.

## Results on the NMOS output stage

These figures are those of the OTA with its NMOS output stage.


The figures come from `make crossings CROSSING_JOBS=4` on commit 00f756c, 42 runs in about 12 minutes, four at a time. The crossings configuration simulates every block from its schematic, the core included, with the estimated wire loads of the top cell, and no figure comes from an extracted layout. Each run keeps its decks and logs in `build/crossings/<crossing>-<bench>`. After that run the benches were changed to refuse an operating point that ngspice finds only by its transient fallback, and the psrr run at ss_bcs_hot was repeated with that change (`make build/crossings/ss_bcs_hot-psrr`). "n/m" marks a figure that was not measured, and the next section gives the reason.

| Crossing | Vref code 8 (V) | Span at 27 C (mV) | Smallest step (mV) | Largest step (mV) | DNL (LSB) | Monotonic | Phase margin (deg) | Loop gain (dB) | PSRR (dB) | Flip |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | at least 70 | at least 3.5 | at most 9.5 | at most 0.3 | 1 | at least 50 | | at least 48 | 1 |
| tt | 1.1986 | 90.013 | 5.971 | 6.029 | 0.0050 | 1 | 80.7 | 94.7 | 88.2 | 1 |
| slow_cold_high | 1.2025 | 89.855 | 4.616 | 4.663 | 0.0055 | 1 | 88.5 | 93.1 | 76.8 | 1 |
| fast_hot_low | 1.1906 | 90.294 | 7.995 | 8.076 | 0.0051 | 1 | 72.6 | 96.0 | 84.8 | 1 |
| ss_bcs_cold | 1.1940 | 90.292 | 4.648 | 4.698 | 0.0057 | 1 | 77.3 | 95.3 | 78.8 | 1 |
| ss_bcs_hot | 1.1907 | 90.292 | 7.995 | 8.076 | 0.0051 | 1 | n/m | n/m | n/m | 1 |
| ff_wcs_cold | 1.2025 | 89.855 | 4.615 | 4.663 | 0.0057 | 1 | 84.2 | 93.7 | 75.8 | 1 |
| ff_wcs_hot | 1.2068 (trim) | 89.855 | 7.969 | 8.051 | 0.0056 | 1 | n/m | n/m | n/m | 1 |

The trim bench now takes each code as an operating point (Static rows from operating points). We ran it once more at every crossing on commit eae9806, with `signoff sim benches/crossings/crossings.toml trim --corner tt,slow_cold_high,fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings_trim`. Every code converged at every crossing, the two hot ones included, and every trim figure above came out again within 0.001 mV and 0.0003 LSB. The same command with `-j 6`, on commit b32304f, where the power-up that gives the node sets runs 40 us instead of 80 us, gave the same result.

| Crossing | Settling (us) | Level error (mV) | Least settled current (uA) | Overshoot (%) | Largest VCE (V) | TAP minus A (mV) |
|---|---|---|---|---|---|---|
| Limit | at most 50 | at most 60 | at least 5 | at most 10 | at most 1.5 | at most 1 |
| tt | 25.75 | 1.37 | 14.83 | 0.0 | 0.747 | 0.0015 |
| slow_cold_high | 29.16 | 2.49 | 10.69 | 0.0 | 0.856 | 0.0019 |
| fast_hot_low | 36.23 | 9.39 | 21.52 | 0.0 | 0.582 | 0.0001 |
| ss_bcs_cold | 28.58 | 6.05 | 12.72 | 0.0 | 0.847 | 0.0006 |
| ss_bcs_hot | 40.96 | 9.30 | 21.46 | 0.0 | 0.582 | 0.0004 |
| ff_wcs_cold | 27.60 | 2.48 | 10.77 | 0.0 | 0.856 | 0.0025 |
| ff_wcs_hot | 33.93 | 6.81 | 17.86 | 0.0 | 0.598 | 0.0009 |

Vref at code 8 is printed at the crossing's temperature and has no limit there, since the specification holds it at the typical corner. The steps, DNL and monotonic columns are taken at the crossing's temperature, and the span at 27 C. At -40 C the span is 69.6 to 70.1 mV, which the PTAT step gives, and the specification holds the span at 27 C only. Every figure that was measured meets its limit at every crossing.

The trim walk, the start-up runs and the flip run are transients and ran at every crossing. Together they show the core, mirror, OTA, start-up circuit, level shifters and decoder working at both hot crossings as well, where Vref settles at the working level and steps evenly through all sixteen codes.

## Operating points at the hot crossings

At ff MOS, 125 C, 3.6 V with wcs passives, and at ss MOS, 125 C, 3.0 V with bcs passives, the benches that need an operating point first did not get one. Newton from the power-up's node sets ran into NaN, and gmin and source stepping then failed, either at the first operating point (vref8 and loop at ff_wcs_hot, and loop at ss_bcs_hot) or at the second one that the AC analysis makes (psrr at both). In the first run at ss_bcs_hot, ngspice's transient fallback settled in another state and gave 42.0 dB, which the benches now refuse. The transient benches at both crossings show the loop in regulation, so we read this as a convergence failure of the operating point and not of the circuit.

The benches now try once more with node sets on every net of the power-up, the core's and the devices' inner nodes too, and keep that try only when its Vref matches the end of the power-up within 5 mV. These runs were made with `make crossings CROSSINGS="ff_wcs_hot ss_bcs_hot" BENCHES="vref8 loop psrr" CROSSING_JOBS=3` (schematic core, as this configuration has no layout key):

| Crossing | vref8 error | Phase margin | PSRR at DC |
|---|---|---|---|
| ff_wcs_hot | 6.81 mV | 83.6 deg | 58.98 dB |
| ss_bcs_hot | -9.30 mV | not converged | 73.58 dB |

The loop bench at ss_bcs_hot is still open. Its circuit differs from vref8's only by the 0 V probe and the zero current source at VG, yet every try fell back to the transient operating point with VDD at 0 V. We tried node sets on the circuit's nets, on every net, on every net but the devices' inner nodes, and on every net but the core's, and then with every net set, `itl1=3000`, gmin stepping alone (`gminsteps=20`, no source stepping), and `gmin=1e-14`. None converged. The phase margin at the neighbouring hot corners is 72.6 deg (fast_hot_low) and 83.6 deg (ff_wcs_hot). A rerun of the loop bench at ss_bcs_hot with `signoff sim benches/crossings/crossings.toml loop --corner ss_bcs_hot --samples 0 -j 1` failed the same way in its second try. The next section shows the loop's stability there from a transient instead.

## Loop stability from a step response

The bench loop_step (`python3 -m hantap.loop_step`) needs no operating point. It ramps VDD and VDDD from zero in 10 us with code 8 on the TRIM pins, as the start-up bench does. At 80 us, once the power-up has settled, a bench current source steps 50 nA into VG with a 0.1 us edge, and at 100 us it steps back to zero with the same edge. The run ends at 120 us. VG is brought out of a copy of the top as one more pin for the source, and the circuit is otherwise the one that the other benches simulate.

The step is 2.5% of the 2 uA in the OTA's output stage. VG moves by 2.1 to 2.4 mV, Vref by 5.0 to 5.6 mV and TAP against A by about 1 mV, so the loop stays linear. The step up and the step down give margins within 0.9 deg of each other. In scratch runs at tt with a 20 ns time step, a 25 nA step moved the estimate by 0.1 deg and a 0.3 us edge by 0.3 deg.

### Method

We read the response at OUT1, the gate of the output device XMNO. The loop brings VG back to its level, so OUT1 settles at the step current over the gm of XMNO (6.3 to 7.1 mV) and carries the closed loop's response. Each response is set to 0 before its step and to 1 at its mean over the last 5 us of its window. The overshoot OS then gives the damping of a second-order step response, and the damping gives the phase margin of the two-pole loop T(s) = wn^2 / (s (s + 2 zeta wn)) whose closed loop has that damping:

```
zeta = -ln(OS) / sqrt(pi^2 + ln(OS)^2)
PM   = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
```

The bench prints the lower margin of the two steps as `pm_deg`. A response that does not settle within 1% of its step by the end of its window takes its damping from the decay of its own successive peaks, so a loop that keeps ringing gives a margin near zero, and a growing one a negative margin. A response without overshoot stops the run with an error, because its damping cannot be read.

The response is not a clean second-order one, and the estimate is therefore calibrated against the loop bench rather than taken as the margin:

- OUT1 jumps to about 27% of its step within 0.2 us, through the Miller capacitor, before the loop acts.
- The first undershoot is 4.8 to 7.3%, where a second-order response with the same overshoot would undershoot by its square (0.2 to 2.0%). At slow the undershoot is larger than the overshoot, so the decay of successive peaks cannot give the damping there, and the bench uses the overshoot.
- The loop gain has a resonant pole-zero pair near its crossover. In the loop bench's AC sweep at tt, written out point by point, the phase falls to -104.5 deg at 316 kHz and recovers to -81 deg at 790 kHz, and the crossover at 431 kHz lies between.

### Comparison with the loop bench

The step runs were made with `signoff sim benches/crossings/crossings.toml loop_step --corner <corner> --samples 0 -j 1`, and the AC figures with the same command for the bench loop (Tian's two injections at VG). The crossings configuration now also holds the sign-off corners slow and fast as the locked limits give them, and simulates every block from its schematic. For the extracted core, the bench loop_step was added to a scratch copy of `signoff/hantap.toml` outside the repository, and both benches were run through that copy in the same way. Its core is the extraction of the drawn layout.

| Corner | Netlist | Step estimate (deg) | Loop bench (deg) | Difference (deg) |
|---|---|---|---|---|
| tt | schematic | 59.7 | 80.7 | -21.0 |
| slow | schematic | 65.2 | 88.2 | -23.0 |
| fast | schematic | 54.1 | 72.7 | -18.5 |
| tt | core extracted | 59.4 | 80.4 | -20.9 |
| slow | core extracted | 64.9 | 87.9 | -22.9 |
| fast | core extracted | 53.8 | 72.2 | -18.4 |
| ff_wcs_hot | schematic | 61.3 | 83.6 | -22.3 |

At the three sign-off corners the step estimate reads 18.5 to 23.0 deg below the loop bench on the schematic, 20.8 deg on average, and 18.4 to 22.9 deg below it on the extracted core. We take 20.8 deg as its systematic error near this design's margins, with a spread of 2.3 deg either way. At ff_wcs_hot, where the loop bench converges in its second try, that correction gives 82.1 deg against the bench's 83.6 deg. The error shrinks as the margin falls (3.4 deg on the copy with half the Miller capacitor, below), and in every run of a stable loop the step estimate lay below the loop bench.

### At ss_bcs_hot

| Figure | ss_bcs_hot |
|---|---|
| Step estimate, lower of the two steps | 57.6 deg |
| Step up, step down | 58.0 deg, 57.6 deg |
| Overshoot, first undershoot | 10.9%, 6.3% |
| Estimate with the 20.8 deg correction | 78.5 deg (76.1 to 80.6) |
| TAP minus A before the step | 0.4 uV |
| Vref before the step | 1.1907 V |

The figures come from `signoff sim benches/crossings/crossings.toml loop_step --corner ss_bcs_hot --samples 0 -j 1`, on the schematic. Both responses settled, and the uncorrected estimate already meets the specification's 50 deg. VG, Vref, OUT1 and TAP against A at ss_bcs_hot lie between those at tt and fast, and their ringing has died within 6 us. We read this as a stable loop at ss_bcs_hot with a phase margin near 78 deg. The loop bench's own operating point there is still not found.

### Broken copies

To see that the estimate can fail, the bench was run at tt on three copies of the OTA, kept outside the repository and simulated from their schematics through a copy of the crossings configuration that points hantap_ota at them.

| OTA copy | Step estimate | Loop bench |
|---|---|---|
| XCC removed | -0.01 deg, oscillating (VG swings by up to 317 mV, Vref by 505 mV) | not run |
| XCC at a quarter of its area (15 by 15 um) | -0.02 deg, oscillating (VG swings by up to 120 mV, Vref by 202 mV) | -18.5 deg |
| XCC at half its area (21.2 by 21.2 um) | 31.3 deg | 34.6 deg |

Where the loop oscillates, both rows of the bench fail, because the estimate is near zero and TAP against A is 46 to 276 mV. The broken copies were run at tt only.

## Earlier run

On the start-up circuit of commit 31a5205, the injector stayed on at -40 C and 3.6 V with wcs passives, because the reference outgrew twice the sense copy there. At ff MOS, Vref stayed 35 mV high whatever the code and the loop gain fell to -15 dB. At ss MOS, settling took 55.5 us and the trim walk read steps from -0.18 to 13.1 mV. Four sense copies instead of two mended it (Design failures, section Crossings), and the run above shows both crossings meeting every limit.
