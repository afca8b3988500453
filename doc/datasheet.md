# Hantap datasheet

Hantap is a bandgap voltage reference macro for IHP SG13G2 with a 4-bit trim, for the ADCs and regulators of a mixed-signal chip. It runs from one supply of 3.0 to 3.6 V over -40 to 125 C and drives Vref near 1.20 V into 5 pF. Its main figure is trim-step linearity: the trim picks one of sixteen taps on the PTAT resistor string through transmission gates that feed only the OTA's gate, so no switch carries branch current, and the steps stay even and monotonic at every corner.

The core is a self-biased loop. Q1 (8 units) and Q2 (64 units) of npn13G2 carry equal currents from a PMOS mirror, and the OTA holds the picked tap at the emitter voltage of Q1, so the branch current is I = ΔVBE / Rk, where Rk is the string below the tap. A third branch of 2I runs through R2 into the VBE multiplier of Q3, Rx and Ry, which gives

Vref = m · VBE3 + 2I · R2, with m = 1 + Rx / Ry.

Q3 carries 2I less the VBE3 / Ry that the divider takes, and its base current flows through Rx. A higher code picks a lower tap, so the current, Vref and the PTAT weight all rise together. Code 8 is the untrimmed default. The OTA's output stage is a PMOS common-source device, so above the loop's dominant pole VG follows VDD as the gates of the core sources need, which holds Vref still against supply ripple and steps. A start-up circuit holds the loop off while the supply ramps, injects current until a sense copy of the core current passes a reference that follows it, hands the loop to the OTA, and holds the loop off again when the supply dips or the core stops. The pin PD turns the macro off through the same hold, for the chip's sleep modes.

![Vref against code](plots/vref_code.png)

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V, ramped from zero in 10 us or slower | every analog device |
| VSS | ground | 0 V | substrate |
| VDDD | supply | 1.08 to 1.32 V | level of the TRIM pins, leakage only |
| TRIM3..TRIM0 | input | VDDD CMOS | trim code, from hantap_trim |
| PD | input | VDDD CMOS | high for power-down; the part runs while VDDD is absent |
| VREF | output | near Vdes | 5 pF load, gate loads only; at VSS in power-down |

The trim logic hantap_trim sits in the VDDD domain on the kit's 1.2 V standard cells and drives TRIM3..TRIM0.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | system clock, 50 MHz or slower |
| rst_n | input | 1 | reset, asserted low at once, released through two flops |
| fuse | input | 6 | fuse word {valid, parity, code} |
| test_en | input | 1 | test port enable |
| test_code | input | 4 | code applied while test_en is high |
| trim | output | 4 | registered code to TRIM3..TRIM0 |
| fuse_error | output | 1 | the fuse word was blank or failed parity |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDD ramp from zero | 10 | | | us |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Load on VREF | | 5 | | pF |
| Vdes, declared design value | 1.18 | 1.200 | 1.26 | V |

Vdes is declared once, in `benches/vdes.spice`, near the core's zero-TC point.

## Electrical characteristics

All figures in this section come from one run: `.ci/run` in a clean clone of commit 912582a with an empty HOME, which ended in SIGNOFF PASS for both configurations in 16.7 minutes on 8 cores (doc/ci_runs.md). The corners are typical (tt MOS, typical passives, 3.3 V, 27 C), slow (ss MOS, worst-case passives, 3.0 V, -40 C) and fast (ff MOS, best-case passives, 3.6 V, 125 C). Worst is the worst value over the corners, temperatures and mismatch seeds that the row covers. In the Source column, "extracted" means the whole circuit in ngspice with the core taken from the extraction of its layout and the other blocks from their schematics, and "model" means the Python model with its parameters from block benches of the same corner.

| Parameter | Conditions | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| Vref at code 8 minus Vdes | tt, 27 C | within 25 mV | -1.40 mV | tt | extracted |
| Trim span, code 0 to 15 | 27 C, every corner | at least 70 mV | 89.83 mV | slow | extracted |
| Smallest step | -40 and 125 C, every corner | at least 3.5 mV | 4.62 mV | slow, -40 C | extracted |
| Largest step | -40 and 125 C, every corner | at most 9.5 mV | 8.08 mV | fast, 125 C | extracted |
| Step DNL, LSB = mean step | -40 and 125 C, every corner | at most 0.3 LSB | 0.0058 LSB | slow, 125 C | extracted |
| Step DNL per mismatch seed | 20 seeds, tt, -40 and 125 C | at most 0.3 LSB | 0.0147 LSB | seed 7, -40 C | extracted |
| Monotonic over 16 codes | every corner and seed, -40 and 125 C | every step rising | all rising | | extracted |
| Trim error, code nearest Vdes | 20 seeds, tt, 27 C | at most 4.75 mV | 3.01 mV | seed 7 | extracted |
| Drift after trim, box method | -40 to 125 C, every corner | at most 60 ppm/C | 10.24 ppm/C | slow | extracted |
| Drift after trim per seed (stretch) | 20 seeds, tt | at most 100 ppm/C | 21.65 ppm/C | seed 8 | extracted |
| Supply rejection at DC | code 8, every corner | at least 48 dB | 59.01 dB | fast | extracted |
| Supply rejection at 10 kHz | code 8, every corner | at least 50 dB | 53.88 dB | slow | extracted |
| Least supply rejection, 1 Hz to 10 MHz (stretch) | code 8, every corner | at least 30 dB | 28.30 dB, missed | fast, 363 kHz | extracted |
| Loop phase margin | code 8, every corner | at least 50 deg | 64.58 deg | fast | extracted |
| Start-up to within 1% | after a 10 us ramp from zero, from the zero state and after each dip's return | at most 50 us (own row 15 us) | 9.02 us | slow | extracted |
| Release fraction of the injector | every power-up and dip | 0.3 to 0.7 (own rows) | 0.386 to 0.527 | slow | extracted |
| Injector current at the end of a run | every power-up and dip | at most 10 nA (own row) | 0.005 nA | tt | extracted |
| Vref overshoot | power-ups, dips and VDD steps with 10 us edges | at most 10% | 2.82% | slow | extracted |
| Supply current with PD high | 50 us after PD rose, and after a ramp made with PD high | at most 1 uA (own row) | 0.022 uA | fast | extracted |
| Wake-up from PD to within 1% | every wake-up of the powerdown bench | at most 50 us (own row) | 14.5 us | slow, after a sag | extracted |
| Vref overshoot on wake-up | every wake-up of the powerdown bench | at most 10% (own row) | 3.56% | fast, after a 1 us PD pulse | extracted |
| Start-up with VDDD absent to within 1% | from the end of the ramp | at most 50 us (own row) | 5.26 us | slow | extracted |
| Largest VCE of any npn13G2 (Q1, Q2, Q3, XQA, XQB0..XQB7) | every run of the startup and powerdown benches | at most 1.5 V (own rows) | 0.858 V | slow, Q3 | extracted |
| Line step, 1 us edges (stretch) | VDD 3.6 to 3.0 V and back | at most 10% | 0.99% | fast | extracted |
| Supply current, VDD and VDDD | tt, settled | at most 30 uA | 19.66 uA | tt | extracted |
| Output noise at 1 kHz (stretch) | code 8, every corner | at most 1 uV/rtHz | 0.892 uV/rtHz | fast | extracted |
| Trim walk error, through hantap_trim | 27 C, every corner | at most 4.75 mV | 1.40 mV | tt | extracted, logic in Icarus |
| Model against transistors, 16 codes | every corner, at its temperature | at most 2 mV | 0.43 mV | slow | model and extracted |
| Trim logic testbench failures | | 0 | 0 | | RTL in Icarus |
| Unknown outputs after reset | | 0 | 0 | | RTL in Icarus |
| Setup slack, 50 MHz, 5% derate | slow and fast Liberty | at least 0 ns | 12.73 ns | | routed netlist, OpenROAD |
| Hold slack, 5% derate | slow and fast Liberty | at least 0 ns | 0.099 ns | | routed netlist, OpenROAD |
| Router violations | | 0 | 0 | | OpenROAD |

The five planted faults were caught in the same run: codes 4 and 5 exchanged at the decoder outputs (monotonic fails), the start-up sense copy with its gate on VSS (the injector never runs, so release_low has no figure), XMP3B at half width in the mirror (the model's Vref at code 8 falls 118 to 129 mV below Vdes), the PD shifter of the kind skewed to power up high (a part with VDDD absent stays down, so wake_absent reads the whole 60 us), and the fuse parity taken over three code bits (14309 testbench failures). The layout fault of the drawn core's configuration, the select labels exchanged, fails LVS.

Of the 19.66 uA at tt, the start-up circuit's reference, sense copy, comparators and detector carry about 3.5 uA by their sizes, and the gate diode of the npn pair's cascode about 0.13 uA. The OTA's cascode bias, four times stiffer than in the first cut, carries about 0.5 uA more than it did there.

## Trim, offset and drift

Before trim, Vref at code 8 lies within 6 mV of Vdes at every corner of the models, and mismatch spreads it further. The model's spread bench (model_spread) draws the blocks that set that spread (the Q1 and Q2 pair, Q3, R2 against Rk, Rx against Ry, the OTA offset and the mirror ratios) 50 times with the kit's mismatch sections and fixed seeds, takes every draw at -40, 27 and 125 C, and gives the model each term's measured temperature law. The npn13G2 terms grow with absolute temperature (a deviation at 125 C is 1.35 times that at 27 C, against 1.33 for a PTAT term), so the trim at 27 C takes them out. The OTA offset (382 uV sigma at tt) is constant over temperature to within 1% and leaves a slope after trim, and the mirror ratios spread less as the die heats (0.72 to 0.75 of their 27 C value at 125 C). The resistor ratios keep their deviation at every temperature. These laws come from that bench (run B below).

The model puts the sigma of Vref at code 8 and 27 C before trim at 9.2 to 9.3 mV at the three corners (run C). The trim reaches from about -48 to +42 mV around code 8 in steps of 6 mV, so a part can read 4.3 to 5.5 sigma low or 4.8 to 6.2 sigma high and still be trimmed to within half a step, depending on the corner (model, run C). After trim at 27 C, the error left is at most half a step plus the step's own error. The drift after trim is that of the chosen code, since the trim moves value and PTAT weight together.

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Vref at code 8, 27 C, minus Vdes | -1.40 mV | +5.68 mV | -5.95 mV | extracted, run A |
| Vref at code 8, 27 C, minus Vdes, magnitude | 1.13 mV | 5.96 mV | 5.66 mV | model, run B |
| Code nearest Vdes at 27 C | 8 | 7 | 9 | extracted, run A |
| Trim error at that code | 1.40 mV | 0.28 mV | 0.09 mV | extracted, run A |
| Drift at code 8 (before trim) | 8.28 ppm/C | 23.42 ppm/C | 19.66 ppm/C | extracted, run A |
| Drift at the chosen code (after trim) | 8.28 ppm/C | 10.24 ppm/C | 8.29 ppm/C | extracted, run A |
| Drift after trim, nominal part | 10.22 ppm/C | 13.75 ppm/C | 10.86 ppm/C | model, run B |
| Spread at code 8 before trim, sigma | 9.26 mV | 9.29 mV | 9.23 mV | model, 3000 parts, run C |
| Spread at code 8 before trim, sigma | 9.01 mV | | | extracted, 20 seeds, run A |

The runs are:

- Run A: `.ci/run` in a clean clone of commit 912582a, as for the electrical characteristics. The 20-seed spread comes from its trim runs at 27 C. Its seeds are not the same parts as those of earlier runs, because the kit draws each instance in netlist order and the start-up circuit, whose pair gained a cascode in this revision, comes before the core, so their spread (9.01 mV, against 10.06 mV on 53de3dc, 7.76 mV on f11435f and 6.66 mV on fb79715) and their worst drift (21.6 ppm/C, against 24.2, 22.1 and 17.7) are a new draw of twenty parts.
- Run B: the model bench with its mismatch draws at each corner, `signoff sim signoff/hantap.toml model_spread --corner CORNER --samples 0 --out build/yield/CORNER`, as `make yield` runs it, on commit a847f1e, whose circuit is that of fb79715. It was not repeated on the start-up circuit and OTA of f11435f, whose OTA differs in its cascode bias and output switch only.
- Run C: the trim-yield sweeps on the parameters of run B, `python3 -m hantap.yield_sweep --seeds build/drift_seeds`, as `make yield` runs it, on the same commit. Its report is [yield.md](yield.md).
- Run D: the drift bench at tt with twenty mismatch seeds, `signoff sim signoff/hantap.toml drift --corner tt --samples 20 --out build/drift_seeds`, as `make yield` runs it, on the same commit.

![Vref against temperature](plots/vref_temp.png)

The trim-yield sweeps draw 3000 parts a corner from the measured mismatch and its temperature laws, trim each at 27 C, and judge it on drift and trim error. Every figure in this table comes from the model (run C).

| Corner | Parts | Codes chosen | Parts at code 0 or 15 | Worst trim error | Trim error misses | Median drift | 99th percentile drift | Worst drift | Drift over 60 ppm/C | Yield |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3000 | 3 to 13 | 0 | 3.08 mV | 0 | 14.3 ppm/C | 33.1 ppm/C | 49.5 ppm/C | 0 | 100.00% |
| slow | 3000 | 2 to 12 | 0 | 3.09 mV | 0 | 14.9 ppm/C | 38.9 ppm/C | 55.3 ppm/C | 0 | 100.00% |
| fast | 3000 | 4 to 14 | 0 | 3.11 mV | 0 | 14.5 ppm/C | 30.9 ppm/C | 47.6 ppm/C | 0 | 100.00% |

The specification's drift limit of 60 ppm/C is written for the nominal part at each corner, which meets it with margin. Judged part by part, no drawn part misses it at any corner, and none comes near the stretch bar of 100 ppm/C or needs an end code.

The model's per-part drift is checked against the transistors as a distribution (run C against run D). The twenty seeds of the drift bench at tt bound the median only, so the model's tail is not checked by the transistors. This check now fails. The model's median drift after trim at tt is 14.3 ppm/C, against 10.6 ppm/C for the twenty seeds, and lies above the band of their 6th and 15th sorted values (9.4 and 12.3 ppm/C). No seed lies above the model's 99th percentile, but 6 of the 20 lie below its 1st. The parts without mismatch differ by 2.0 ppm/C (10.2 ppm/C in the model, 8.2 ppm/C in the transistors), which is the high reading of the model's nominal curve in design review R36. With the smaller OTA offset that reading now outweighs the spread between the seeds, so the model's yield figures above are pessimistic at the low end and R36 is still to be mended. `make yield` stops with an error on this check, and doc/yield.md records the run.

## Supply rejection and line transients

Above the loop's dominant pole near 10 Hz the loop gain falls, and the rejection then rests on VG following VDD. The OTA's PMOS output stage makes VG follow the supply there, and the input pair's wells sit on its tail, so supply ripple reaches neither the gates of the core sources nor the pair. The psrr bench sweeps a 1 V AC source on VDD from 1 Hz to 10 MHz at code 8. The figures below come from the CI run of 912582a, and the plot from its own runs (plots/runs.md). The least rejection misses the stretch bar of 30 dB by 0.7 dB at tt and 1.7 dB at fast. The least rejection lies near the loop's crossover at 300 to 400 kHz, and above it the 5 pF load and the core's output resistance of about 120 kOhm filter Vref.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Rejection at DC (1 Hz) | 84.4 dB | 81.8 dB | 59.0 dB | at least 48 dB | extracted |
| Rejection at 10 kHz | 55.2 dB | 53.9 dB | 54.8 dB | at least 50 dB | extracted |
| Rejection at 100 kHz | 35.3 dB | 34.3 dB | 36.7 dB | | extracted |
| Rejection at 1 MHz | 33.9 dB | 34.8 dB | 33.2 dB | | extracted |
| Least rejection, 1 Hz to 10 MHz (stretch) | 29.3 dB at 363 kHz | 30.3 dB at 316 kHz | 28.3 dB at 363 kHz | at least 30 dB | extracted |

![Supply rejection against frequency](plots/psrr.png)

The startup bench steps VDD after its first power-up, in the same transient: to 3.6 V, then from 3.6 to 3.0 V for 20 us and back, first with 10 us edges and then with 1 us edges. Vref moves by the figures below, in percent of its level before the step, the larger of its peak and its dip.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Step with 10 us edges | 0.17% | 0.19% | 0.16% | peak at most 10% (overshoot row) | extracted |
| Step with 1 us edges (stretch) | 0.91% | 0.85% | 0.99% | at most 10% | extracted |

![Line transient](plots/line_step.png)

## Noise

The output noise density at 1 kHz from ngspice's .noise is 0.804 uV/rtHz at the typical corner and at most 0.892 uV/rtHz at the fast corner (extracted, CI run of 912582a). In the model, most of it is the input noise of the OTA's pair (110/8 um, gm/ID near 20), which the loop carries to Vref with a gain near 9. The model's density, from the OTA's input noise and the resistors only, is 0.715 uV/rtHz at the typical corner in the same run. It leaves out the mirror's current noise, so it reads low.

![Output noise density](plots/noise.png)

## Start-up

While VDD ramps, the start-up circuit holds VG and OUT1 at VDD, so neither the core sources nor the OTA's PMOS output conduct, and it biases the OTA straight from the supply so that the OTA's large sink gates are charged by the time the hold lets go. An always-on supply detector releases the hold above 2.0 to 2.7 V and re-arms it below 1.25 to 1.62 V over the corners and crossings (levels bench, `make levels`). A current-limited injector then pulls VG down while the OTA's output stage is a diode (OUT1 tied to VG). The injector is a reference minus a sense copy of the core current, and the reference is a small PTAT cell of one npn13G2 against eight, so it follows the core current over corners and temperature. An NMOS cascode over the eight holds their collectors at 0.3 to 0.5 V, so no npn13G2 of the macro sees more than 1.5 V anywhere in the supply range. The injector fades as the core passes 40 to 50% of its current, and the latch RUN then ends it, releases OUT1 and hands the loop to the OTA. Once RUN is set, a core that falls below about 15% of its current sets the hold again, so every restart is a power-up from the held state.

These figures hold for a VDD ramp from zero of 10 us or slower. With a faster ramp, Vref overshoots by far more than 10% at the fast corner.

The startup bench runs three power-up orders of VDD and VDDD (VDDD with VDD, absent, 100 us late) and one start from the zero-current state at every corner. After its first power-up the run with VDDD alongside steps VDD inside its range and then dips it six times: each dip falls in 1 us, stays 20 us at 0.5 V, just below the core's dropout or just above the re-arm level, returns in 10 or 1 us, and is then watched for 60 us. The release fraction is the core current at which the injector lets go over its settled value, read from 0 V sources at the start-up circuit's VG pin and at the mirror's A pin.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Start-up to within 1%, worst of the ramps, the zero state and the dips' returns | 6.05 us | 9.02 us | 5.66 us | at most 50 us (own row at most 15 us) |
| Release fraction, least and largest | 0.389 to 0.466 | 0.386 to 0.527 | 0.394 to 0.514 | 0.3 to 0.7 (own rows) |
| Injector current at the end of each run | 0.005 nA | 0.004 nA | 0.003 nA | at most 10 nA (own row) |
| Vref overshoot, start-ups, dips and steps with 10 us edges | 2.73% | 2.82% | 0.28% | at most 10% |
| Largest VCE of any npn13G2 (Q1, Q2, Q3, XQA, XQB0..XQB7), start-ups, steps and dips | 0.749 V | 0.858 V | 0.582 V | at most 1.5 V (own row startup_vce) |
| Largest VCE of XQB0..XQB7 alone | 0.591 V | 0.740 V | 0.506 V | |
| Settled supply current, least over the runs | 19.7 uA | 14.0 uA | 28.5 uA | at most 30 uA at tt |
| Bottoms of the dips below the dropout and above the re-arm level | 1.42, 1.50 V | 1.54, 1.62 V | 1.37, 1.36 V | |

The figures are from the extracted core in the CI run of 912582a, worst over the power-up orders, the zero-state run and the dips. Q3 of the core sees the largest VCE at every corner.

## Power-down

PD, high for power-down, reaches the VDD level through a level shifter of the kind that the TRIM pins use, skewed to power up low, so that a part whose VDDD is absent runs. While PD is high the start-up circuit sets its supply latch to holding, so VG and OUT1 are held at VDD as during a ramp and every core source is off. It also turns off the detector stack, its reference with the reference's trickles and cascode, the OTA's supply bias, and the OTA's bias input and sink gates, and Vref falls to VSS through R2, Rx and Ry (0.6 to 2.3 mV 50 us after PD rose). The OTA's output stage is a PMOS device, so the hold puts OUT1 at VDD, where the architecture's first plan, with an NMOS output stage, put it at VSS.

When PD falls, the reference, its trickles and the OTA's supply bias come back at once, and a delay (DLYB: a quarter of the reference charging 0.3 pF, 2.1 us at fast) keeps the latch holding while they start. The stack then releases the latch only above the release level, and the injector starts the core as after a ramp. A part whose supply sagged while it was down therefore wakes with the hold in place.

The powerdown bench, a plain ngspice deck, runs three transients from zero at every corner: a power-up with PD high from 40 to 100 us and a 1 us PD pulse at 160 us; PD high through the supply ramp and released 20 us after it; and PD high through two sags of VDD to 1.2 V for 20 us, back in 10 us and then in 1 us, with PD falling as the supply starts to recover. Each wake-up is counted from PD falling to the last time in the next 60 us that Vref lies outside 1% of the part's running level, and its overshoot is Vref's peak in those 60 us above that level. The vddd_absent deck powers the part up with VDDD, and so PD and the TRIM pins, held at 0 V.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Supply current 50 us after PD rose | 3.3 nA | 2.9 nA | 20.5 nA | at most 1 uA (own row pd_current) |
| Supply current after a ramp made with PD high | 3.4 nA | 3.0 nA | 22.0 nA | at most 1 uA (own row pd_current) |
| Vref 50 us after PD rose | 0.61 mV | 2.27 mV | 1.61 mV | |
| Wake-up after 60 us of power-down | 6.71 us | 9.27 us | 8.31 us | at most 50 us (own row wake) |
| Wake-up after a 1 us PD pulse | 5.25 us | 8.24 us | 8.41 us | at most 50 us (own row wake) |
| Wake-up after a ramp made with PD high | 6.71 us | 9.33 us | 8.32 us | at most 50 us (own row wake) |
| Wake-up after a sag to 1.2 V, back in 10 us | 10.98 us | 14.49 us | 8.82 us | at most 50 us (own row wake) |
| Wake-up after a sag to 1.2 V, back in 1 us | 8.68 us | 10.96 us | 8.67 us | at most 50 us (own row wake) |
| Overshoot on wake-up, worst | 0.42% | 0.31% | 3.56% | at most 10% (own row wake_overshoot) |
| Start-up with VDDD absent, from the ramp's end | 2.12 us | 5.26 us | 1.53 us | at most 50 us (own row wake_absent) |
| Largest VCE of any npn13G2 (Q1, Q2, Q3, XQA, XQB0..XQB7), every run | 0.748 V | 0.857 V | 0.585 V | at most 1.5 V (own row pd_vce) |
| Largest VCE of XQB0..XQB7 alone | 0.364 V | 0.327 V | 0.438 V | |

The figures are from the extracted core in the CI run of 912582a. The wake-ups after a sag count from PD falling, 10 or 1 us before the supply is back. With PD high the pair's cascode is off and its collectors sit at VSS.

![Wake-up from power-down](plots/wake.png)

At the typical corner the hold lets go near 7.8 us of the 10 us ramp, the injector fades within 1 us, and Vref settles about 2 us after the ramp. The largest overshoot, 2.7% at tt and 2.8% at slow, comes about 1 us after the fast fall of a dip to just below the dropout or just above the re-arm level, with VDD at its bottom, not on a return. After the dip to 0.5 V with a 1 us return at slow, the stop detection re-arms the hold about 1 us after the return and the core starts again from the held state, which sets the worst start-up time there. These details are read off the records of the startup bench at tt and slow (`signoff sim signoff/hantap.toml startup --corner CORNER --samples 0`, commit 2988a7b, whose circuit is that of f11435f).

![Start-up](plots/startup.png)

![Supply dips](plots/dips.png)

## Trim procedure

The code is found once per part at 27 C through the test port, then burnt into the fuse word.

1. Power the part up at 27 C with hantap_trim out of reset. With a blank fuse word the code is 8 and fuse_error is high.
2. Set test_en high and test_code to 8, and measure Vref.
3. Step test_code through the codes near Vdes. One step is about 6 mV (the mean step of the part at 27 C), so the code nearest Vdes lies within two or three codes of 8 + (Vdes - Vref8) / 6 mV. Measure Vref at each, allowing 20 us after each code change.
4. Pick the code whose Vref is nearest Vdes. Where two codes are equally near, take the lower.
5. Burn the fuse word: valid = 1, parity = XOR of the four code bits, and the code.
6. Release test_en. After the next reset, hantap_trim loads the word on the third clock after the release, and the code reaches the TRIM pins one clock later. fuse_error stays low for a good word.

| Fuse bit | 5 | 4 | 3..0 |
|---|---|---|---|
| Content | valid | parity, XOR of code[3:0] | code |

A blank word (all zero) or a parity error keeps code 8 and raises fuse_error, so an unburnt or damaged part still gives its untrimmed Vref. The fuse word is read once after each reset, and later changes are ignored. test_en overrides the loaded code at the next clock for as long as it is high.

## Drawn core

![hantap_core layout](hantap_core_layout.png)

The core (the npn13G2 array in common centroid with dummies, the resistor string with its taps and switches, R2, Rx and Ry) measures 210.5 by 135.4 um. Every whole-circuit figure above is simulated with the core taken from the extraction of this layout (capacitance only). The mirror, OTA, start-up circuit and decoder are simulated from their schematics with estimated wire loads.

## Sources of the figures

| Source | Made by | Run |
|---|---|---|
| Electrical table, supply rejection and line-step tables, trim and drift tables, start-up, power-down, noise | `.ci/run` (`signoff run signoff/hantap.toml`) | clean clone of commit 912582a, 16.7 minutes on 8 cores |
| Yield table | `make yield` | see [yield.md](yield.md) |
| Plots | `make plots` | see [plots/runs.md](plots/runs.md) |
| Layout picture | `make layout-png` | the committed layout script |
