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

Between 3266343 and 7ebe29b the trim, drift and model benches moved from transient walks to operating points at each code, and a comparison at the three corners and three seeds gave the same figures within 0.01 mV, 0.0002 LSB and 0.001 ppm/C (note Static rows from operating points). `make` alone, in a fresh clone of 7ebe29b with an empty HOME, built the venv, the layout and its extraction and ran the trim bench at typical in 49 s.
