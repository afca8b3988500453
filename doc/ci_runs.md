# CI runs

We time every landing's `.ci/run` in a clean clone with an empty HOME, once on all 8 cores of the development machine and once held to two cores (`taskset -c 0,1 bash .ci/run`), because a landing's CI may get only two. `.ci/run` checks the system packages and runs `make test`, so each run is also a run of `make test` alone in a fresh clone. The README names the latest run behind its table.

| Commit | 8 cores | Held to two cores | Verdicts | What changed |
|---|---|---|---|---|
| 3266343 | 26.4 min | | SIGNOFF PASS on both configurations | static rows still from transient walks |
| 0e74324 | | 96.1 min | SIGNOFF PASS on both configurations | as 3266343 |
| 7ebe29b | 12.2 min (9.8 of whole-circuit rows, 1.8 of planted faults) | 47.1 min (41.2 and 4.9) | SIGNOFF PASS on both configurations | static rows from operating points, the model's draws moved to model_spread |
| b5d9778 | 13.5 min | | SIGNOFF PASS on both configurations, identical values.csv | plot reader for the drift bench's curve files |
| 3eccff8 | | 48.7 min (42.6 and 5.0) | SIGNOFF PASS on both configurations | a function of the model bench renamed |
| cc56769 | 14.1 min | 49.3 min | SIGNOFF PASS on both configurations | documents only |
| cbaedb2 | 19.1 min (14.3 of whole-circuit rows, 3.9 of planted faults) | | SIGNOFF PASS on both configurations | the PMOS output stage of the OTA, the psrr sweep to 10 MHz and the supply steps of the startup bench, 7,414 CPU-seconds in all |
| fb79715 | 14.4 min (9.9 and 3.6) | 44.8 min (37.6 and 6.0), identical values.csv | SIGNOFF PASS on both configurations | the drift bench finds its code by search from code 8 and sweeps in 7 C steps, and the static power-ups print every 200 ns, 5,376 CPU-seconds in all |
| a55e5f3 | 14.7 min | | SIGNOFF PASS on both configurations, identical values.csv | documents and the sizing printout only |
| e216f29 | 16.5 min | | SIGNOFF PASS on both configurations, identical values.csv | two helpers of the measurement and startup code shared, with the same figures |
| d74e459 | 20.9 min (15.7 of whole-circuit rows, 4.0 of planted faults), 8,387 CPU-seconds | | SIGNOFF PASS on both configurations | the start-up circuit with its own reference and latches, the supply dips and the injector's rows; the trim bench's sweeps to -40 C tried again in 6.7 C steps. Trim runs of ours shared the machine in its last minutes |
| f11435f | 14.95 min (11.1 and 2.9), 5,870 CPU-seconds | 57.3 min (48.0 and 8.1), 6,672 CPU-seconds | SIGNOFF PASS on both configurations | the trim bench's runs below 27 C power up at their own temperature, and the static power-ups last 25 us |
| fc23014 | 24.3 min | | SIGNOFF FAIL for hantap: psrr, loop and noise found no operating point at fast | the power-down pin, the powerdown and vddd_absent decks, and the static codes on one load with the decoder's outputs held |
| 53de3dc | 19.9 min (11.2 of whole-circuit rows, 7.5 of planted faults), 4,923 CPU-seconds of rows |  | SIGNOFF PASS on both configurations | XMZH long and narrow, which the operating point at fast needs |
| f22b695 | | 45.9 min (38.1 and 6.2), 4,509 CPU-seconds of rows | SIGNOFF PASS on both configurations | documents, comments, plots and the plot reader after 53de3dc |
| 97c09bb | 20.9 min (11.9 and 7.8), 5,391 CPU-seconds of rows | | SIGNOFF PASS on both configurations | documents after f22b695 |
| 92e7690 | | 54.3 min (42.6 and 9.9) | SIGNOFF PASS on both configurations | one helper for the renamed copies of the top, and the held decoder levels read through the power-up reader, with the same trim figures at tt |
| 912582a | 16.7 min (10.1 of whole-circuit rows, 5.6 of planted faults), 4,270 CPU-seconds of rows | 46.3 min (39.0 and 5.7), 4,600 CPU-seconds of rows, identical values.csv | SIGNOFF PASS on both configurations | the cascode over the start-up reference's npn pair, the VCE rows over every npn13G2 with the new row pd_vce, and the powerdown deck at reltol 1e-4 |
| 2ea89f3 | 16.6 min (9.8 and 5.6) | | SIGNOFF PASS on both configurations, identical values.csv | documents, plots and one comment after 912582a |
| 09301a8 | | 43.0 min (35.8 and 5.5) | SIGNOFF PASS on both configurations, identical values.csv | the largest VCE read once in the startup bench (vce_worst), and comments on the pair's cascode; it ran alone |

Between 3266343 and 7ebe29b the trim, drift and model benches moved from transient walks to operating points at each code, and a comparison at the three corners and three seeds gave the same figures within 0.01 mV, 0.0002 LSB and 0.001 ppm/C (note Static rows from operating points). `make` alone, in a fresh clone of 7ebe29b with an empty HOME, built the venv, the layout and its extraction and ran the trim bench at typical in 49 s.

On cbaedb2 the whole-circuit rows took about 6,650 CPU-seconds, of which the trim bench took 2,720 in 69 runs, the drift bench 2,140 in 23, the walk 540, the startup bench 460 and every other bench under 200. On fb79715 they took about 4,660: trim 2,680, drift 550, walk 430, startup 360, and every other bench under 140. The run held to two cores of fb79715 ran while `make crossings`, `make plots` and `make yield` used the other six cores, each held to them with `taskset -c 2-7`, so it shared the memory bandwidth of the machine with them.

The three 8-core runs of the same circuit and benches (fb79715, a55e5f3, e216f29) took 14.4, 14.7 and 16.5 minutes with nothing else of ours running, so the 15-minute aim on 8 cores holds only about two runs in three. No run held to two cores was made after fb79715.

On d74e459 the trim bench took 4,750 CPU-seconds in its 69 runs, against 2,720 before the new start-up circuit, because every run at -40 C failed its two-step sweep and took the sweep again in 6.7 C steps, and each code's netlist (about 1.8 s to load) and point took longer with the larger start-up circuit. On f11435f the runs at -40 C power up at -40 C and solve each code as one point, and the whole-circuit rows took about 5,060 CPU-seconds: trim 2,995 in 69 runs, drift 652 in 23, walk 484, startup 327, model 141, and every other bench under 110. These are the spans of each run folder, from its command to its newest file, one ngspice process at a time. The planted faults took 171 s on 8 cores, with the startup bench run clean and patched at three corners for the sense-gate fault.

The run of f11435f held to two cores shared the machine in its first seven minutes with `make plots` and three trim runs of `make crossings`, held to the other six cores with `taskset -c 2-7`, and ran alone after that. It stayed within the hour by 2.7 minutes, and the 8-core run within 15 minutes by 3 seconds, so the next bench added needs room made first. Most of the trim bench's time is the netlist that ngspice loads again for each of the 16 codes (about 1.8 s of the 2 to 3 s a code takes).

From fc23014 on, the machine ran slower than in the runs above. One ngspice deck, the sixteen per-code loads of one trim run at tt and 27 C (the method before fc23014), took 23.2 s at 22:40 UTC before fc23014 was made, 32.2 s at the end of fc23014's run, 36.9 s before 53de3dc's run and 36.2 s after it, each with at most one other ngspice process of ours running. The run of 53de3dc thus ran about 1.56 times slower than the machine ran that evening, and at the evening's speed it would have taken about 12.8 minutes on 8 cores; that figure is scaled, not measured. Its planted faults took 451 s, of which 446 s was the sense-gate fault, whose startup bench runs at tt, slow and fast one after the other (169, 146 and 131 s), and the PD shifter's fault took 35 s.

On 53de3dc the whole-circuit rows took about 4,920 CPU-seconds (run-folder spans, with the slower machine): trim 1,726 in 69 runs, walk 770, startup 563, drift 562, powerdown 424, flip 180, loop 151, psrr 140, noise 131, model 110, flow 72, vddd_absent 61, vref8 32 and logic 1. The trim bench took 2,995 CPU-seconds on f11435f on the faster machine: its runs now load the circuit once for all sixteen codes with the decoder's outputs held (note Static rows), and a run takes about 25 s, of which the power-up takes 7 to 10 s, the decoder alone 4 to 6 s and the codes 5 to 18 s.

The run of f22b695 held to two cores ran alone on the machine, with one probe of the deck above on another core just before it (35.3 s) and one just after it (38.8 s). Its whole-circuit rows took about 4,510 CPU-seconds: trim 1,633 in 69 runs, drift 594, walk 588, startup 540, powerdown 312, loop 162, flip 147, psrr 144, noise 110, flow 105, model 91, vddd_absent 46, vref8 37 and logic 1. The planted faults took 369 s.

The 8-core run of 97c09bb followed at once, with the probe deck at 41.2 s just after it, so the machine was still about 1.7 times slower than at 22:40. On the 8-core runs the aim of 15 minutes was missed as measured (19.9 and 20.9 minutes). The planted faults took 7.8 minutes of the second, most of it the sense-gate fault's three startup runs one after the other.

The 8-core run of 912582a ran alone. Its whole-circuit rows took about 4,270 CPU-seconds (run-folder spans, from the first file to the newest): trim 1,460 in 69 runs, walk 590, drift 513, startup 459, powerdown 390, noise 202, psrr 185, flip 129, loop 104, model 102, flow 65, vddd_absent 40, vref8 30 and logic 1. Its run held to two cores shared the machine with the startup and powerdown benches at the seven crossings, `make plots` and two timing runs of the powerdown deck, all held to the other six cores with `taskset -c 2-7` or to single cores among them. Its rows took about 4,600 CPU-seconds: trim 1,679, walk 549, drift 539, startup 530, powerdown 367, psrr 223, noise 199, flip 144, loop 120, model 97, flow 87, vddd_absent 42, vref8 27 and logic 1. The powerdown deck now runs at reltol 1e-4, which took about 1.24 times the CPU time of 1e-3 side by side at tt and fast (design failures, section Powerdown deck stopped as PD fell). No probe of the machine's speed was made in these runs, so they are not scaled to the earlier ones.

