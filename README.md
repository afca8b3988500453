# hantap

Hantap is a bandgap voltage reference macro for IHP SG13G2 with a 4-bit trim, made for the ADCs and regulators of a mixed-signal chip. It runs from one supply of 3.0 to 3.6 V over -40 to 125 C and drives Vref near 1.20 V into 5 pF.

The trim picks one of sixteen taps on the PTAT resistor string. The picked tap drives nothing but the OTA gate, so no switch carries branch current, and the steps stay even and monotonic at every corner.

## Block diagram

```
 VDD ──┬──────────┬──────────┬─────────────┬──────────────┐
     start-up    MP1        MP2         MP3 (x2)       MP4 ── OTA bias
       │ VG ─────┴──────────┴────────────┴──────────────┘
       │          A          B            VREF ── 5 pF
       └──────►   │          │             │
                  Q1 x8     string         R2
                            (taps 0..15)    │
                             │             N ── Rx ── base ── Ry ── VSS
                            Q2 x64          │        │
                                            Q3 collector, emitter to VSS
   A ──────────────────► OTA ◄───── TAP ◄── 16 transmission gates ◄── SEL/SELB
                          │                                             │
                          VG                 TRIM[3:0] ─► level shift ─► 4-to-16 decoder
                                             PD ───────► level shift ─► start-up and OTA (power-down)
```

Vref = m·VBE3 + 2I·R2 with m = 1 + Rx/Ry, and I = VT·ln 8 / Rk, where Rk is the string below the picked tap. Code 0 takes the top tap (lowest Vref), and code 8 is the untrimmed default. The design value Vdes is declared once in `benches/vdes.spice`.

## Results

The [datasheet](doc/datasheet.md) gives the pins, operating conditions, electrical table, offsets and drift before and after trim, supply rejection against frequency, the line-transient response, noise, start-up, power-down and the trim procedure, with plots.

The figures below come from `.ci/run` in a clean clone of commit 912582a with an empty HOME, which took 16.7 minutes on 8 cores, with SIGNOFF PASS for `signoff run signoff/hantap_core.toml` and `signoff run signoff/hantap.toml`. A clean clone of the same commit held to two cores (`taskset -c 0,1 bash .ci/run`) took 46.3 minutes, with SIGNOFF PASS for both and the same values.csv. After it, 09301a8 reads the largest VCE once in the start-up bench and corrects comments, and a clean clone of it held to two cores took 43.0 minutes, with SIGNOFF PASS for both and the same values.csv. The other commits after 912582a change documents and the plots. The note CI runs lists every run, with the runs held to two cores.

In every whole-circuit row the core is simulated from the extraction of its drawn layout (capacitance only, with the schematic's selft=0 on each npn13G2), and the mirror, OTA, start-up circuit and decoder from their schematics with estimated wire loads between the blocks. The walk drives the TRIM pins from hantap_trim in Icarus through d_cosim. The logic rows run the RTL in Icarus, and the flow rows come from the OpenROAD flow at the slow and fast Liberty corners. Worst is the worst value over the corners, temperatures and mismatch seeds that the row covers, and Where names that run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Declared design value Vdes | at least 1.18, at most 1.26 V | 1.2 | tt | met, core extracted |
| Vref at code 8 minus Vdes, typical, 27 C | at least -25, at most 25 mV | -1.4 | tt | met, core extracted |
| Trim span, code 0 to code 15, at 27 C | at least 70 mV | 89.829 | slow temp=27 | met, core extracted |
| Smallest step, at -40 and 125 C | at least 3.5 mV | 4.6152 | slow temp=-40 | met, core extracted |
| Largest step, at -40 and 125 C | at most 9.5 mV | 8.0781 | fast temp=125 | met, core extracted |
| Largest step DNL magnitude, LSB = mean step, at -40 and 125 C | at most 0.3 LSB | 0.0057741 | slow temp=125 | met, core extracted |
| All 15 steps rise (1) or not (0), at -40 and 125 C | at least 1 | 1 | tt temp=-40 | met, core extracted |
| Step DNL magnitude per mismatch seed, at -40 and 125 C | at most 0.3 LSB | 0.014659 | tt temp=-40 sample 7 | met, core extracted |
| Monotonic per mismatch seed, at -40 and 125 C | at least 1 | 1 | tt temp=-40 sample 1 | met, core extracted |
| Vref at the code nearest Vdes minus Vdes, magnitude, per mismatch seed, 27 C | at most 4.75 mV | 3.012 | tt temp=27 sample 7 | met, core extracted |
| Box-method drift after trim at 27 C, -40 to 125 C | at most 60 ppm/C | 10.243 | slow | met, core extracted |
| Box-method drift after trim, per mismatch seed | at most 100 ppm/C | 21.646 | tt sample 8 | met, core extracted (stretch) |
| Supply rejection at DC | at least 48 dB | 59.005 | fast | met, core extracted |
| Core loop phase margin | at least 50 deg | 64.583 | fast | met, core extracted |
| End of a 10 us supply ramp from zero to Vref within 1% of its final value | at most 50 us | 9.0209 | slow | met, core extracted |
| Supply current, VDD and VDDD together, settled | at most 30 uA | 19.659 | tt | met, core extracted |
| Output noise density at 1 kHz, from .noise | at most 1 uV/rtHz | 0.89231 | fast | met, core extracted (stretch) |
| Transient trim walk through the TRIM pins, Vref at the chosen code minus Vdes, magnitude, typical | at most 4.75 mV | 1.403 | tt temp=27 | met, core extracted |
| Transient trim walk through the TRIM pins, Vref at the chosen code minus Vdes, magnitude | at most 4.75 mV | 1.403 | tt temp=27 | met, core extracted |
| Largest model error against the transistors' Vref over the 16 codes | at most 2 mV | 0.4312 | slow | met, model against core extracted |
| Self-checking bench failures of the trim logic | at most 0 | 0 | tt | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | tt | met |
| Worst setup slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 ns | 12.729 | tt | met |
| Worst hold slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 ns | 0.0991 | tt | met |
| Router violations of the routed trim logic | at most 0 | 0 | tt | met |
| Supply rejection at 10 kHz | at least 50 dB | 53.877 | slow | met, core extracted |
| Least supply rejection over the sweep from 1 Hz to 10 MHz | at least 30 dB | 28.297 | fast | missed, core extracted (stretch) |
| Codes 8, 7, 8 through the pins, every shifter flipping against its power-up skew, at VDD 3.6 V and VDDD 1.08 V | at least 1 | 1 | tt vdd=3.6 vddd=1.08 | met, core extracted |
| Worst TAP minus A at the end of each power-up order, which shows the loop in regulation at its working point | at most 1 mV | 0.013715 | fast | met, core extracted |
| Worst Vref at the end of each power-up order, of the run from the zero-current state and of the 60 us after each VDD dip, minus Vdes, magnitude | at most 60 mV | 9.587 | fast | met, core extracted |
| Least settled supply current over the power-up orders, the zero-state run and the 60 us after each VDD dip, which a dead core fails | at least 5 uA | 13.965 | slow | met, core extracted |
| Worst Vref peak above its final value over the power-up orders, the zero-state run and each VDD dip for 20 us to 0.5 V, below the dropout and above the re-arm level, back in 10 or 1 us, and above its level before a VDD step from 3.6 to 3.0 V for 20 us and back with 10 us edges | at most 10 % | 2.817 | slow | met, core extracted |
| Largest collector-emitter voltage of any npn13G2 (Q1, Q2 and Q3 of the core, XQA and XQB0..XQB7 of the start-up reference) over the power-up orders, the zero-state run, the supply steps and the supply dips | at most 1.5 V | 0.85821 | slow | met, core extracted |
| Worst time to Vref within 1% of its final value, from the end of the supply ramp of each power-up order, the start of the zero-state run and the end of each dip's return | at most 15 us | 9.0209 | slow | met, core extracted |
| Least core current at the injector's release, as a fraction of the settled core current, over the power-up orders, the zero-state run and the dips in which the injector runs | at least 0.3 | 0.38581 | slow | met, core extracted |
| Largest core current at the injector's release, as a fraction of the settled core current, over the power-up orders, the zero-state run and the dips in which the injector runs | at most 0.7 | 0.52667 | slow | met, core extracted |
| Largest current that the start-up circuit sinks from or sources into VG over the last 5 us of each power-up order, of the zero-state run and of the window after each dip, magnitude | at most 10 nA | 0.0048629 | tt | met, core extracted |
| Largest departure of Vref from its level before a VDD step from 3.6 to 3.0 V for 20 us and back with 1 us edges, either way | at most 10 % | 0.98899 | fast | met, core extracted (stretch) |
| Largest supply current with PD high, 50 us after PD rose on a running part and 20 us after a supply ramp made with PD high | at most 1 uA | 0.022029 | fast | met, core extracted |
| Largest collector-emitter voltage of any npn13G2 (Q1, Q2, Q3, XQA and XQB0..XQB7) over the powerdown deck's three runs, running, with PD high and through each wake-up and sag | at most 1.5 V | 0.85652 | slow | met, core extracted |
| Worst time from PD falling to Vref within 1% of its running level: after 60 us of power-down, after a 1 us PD pulse, after a ramp made with PD high and after sags to 1.2 V for 20 us while down, back in 10 or 1 us with PD falling at the recovery | at most 50 us | 14.49 | slow | met, core extracted |
| Worst Vref peak above its running level in the 60 us after PD falls, over the same wake-ups | at most 10 % | 3.5601 | fast | met, core extracted |
| Time from the end of the supply ramp to Vref within 1% of its final value and within 60 mV of Vdes, with VDDD and so PD held at 0 V | at most 50 us | 5.2577 | slow | met, core extracted |
| The chosen code, loaded from its fuse word by hantap_trim, read back from the TRIM pins: 1 when it differs | at most 0 | 0 | tt temp=27 | met, core extracted |
| Search windows of the walk whose TRIM pins did not show the code set through the test port | at most 0 | 0 | tt temp=27 | met, core extracted |
| hantap_trim's error flag after loading the good fuse word of the chosen code | at most 0 | 0 | tt temp=27 | met, core extracted |
| hantap_trim's error flag raised by the blank fuse word in every search window | at least 1 | 1 | tt temp=27 | met, core extracted |
| The model's Vref at code 8 and 27 C minus Vdes, magnitude, from the block benches of each corner | at most 25 mV | 5.9559 | slow | met, model from block benches |

The last twenty-three rows are our own. The supply-rejection rows read the psrr bench's sweep from 1 Hz to 10 MHz at 10 kHz and at its least. The start-up rows run four power-ups at every corner: VDDD with VDD, VDDD absent, VDDD 100 us late, and a start from the zero-current state (VDD up, VG and OUT1 at VDD, the start-up latches released), which only the start-up circuit can leave. After its first power-up the run with VDDD alongside steps VDD from 3.6 to 3.0 V for 20 us and back, with 10 us edges, which count in the overshoot row, and with 1 us edges, which the stretch row line_step holds. It then dips VDD six times in the same transient, to 0.5 V, to just below the core's dropout and to just above the hold's re-arm level at that corner, each for 20 us and back in 10 us and in 1 us, and every dip counts as one more power-up in the start-up rows. The power-down rows run three transients from zero at every corner in the powerdown deck: PD high for 60 us on a running part and then a 1 us PD pulse, PD high through the supply ramp and released 20 us after it, and PD high through two sags of VDD to 1.2 V for 20 us, back in 10 and in 1 us, with PD falling as the supply starts to recover. pd_current reads the supply current 50 us after PD rose and at the end of the ramp made with PD high, wake the time from PD falling to Vref within 1% of its running level, and wake_overshoot the peak above that level. wake_absent powers the part up with VDDD, and so PD, held at 0 V. The two VCE rows read the collector-emitter voltage of every npn13G2 with its emitter subtracted (Q1, Q2 and Q3 of the core, XQA and XQB0..XQB7 of the start-up reference) over every run of the startup bench and of the powerdown deck. The 41 dummies of the core's array have their collectors open and are not read. The release rows take the core current at which the start-up injector lets go, over its settled value, from 0 V sources at the start-up circuit's VG pin and at the mirror's A pin, and injector_off holds the injector's current at the end of every run. The walk rows check that hantap_trim puts each code of the search on the pins, flags the blank fuse word, and loads the good word of the chosen code. The model row holds the model's own Vref at code 8 to the same 25 mV as the transistors' row at typical, at every corner.

Five planted faults were caught in that run: codes 4 and 5 exchanged at the decoder's outputs fail the monotonic row, the start-up sense copy with its gate on VSS leaves the injector idle in every power-up so that release_low has no figure and fails, XMP3B at half width in the mirror moves the model's Vref at code 8 118 to 129 mV below Vdes, the PD shifter of the kind skewed to power up high keeps a part with VDDD absent down so that wake_absent reads the whole 60 us, and the fuse parity taken over three code bits gives 14309 testbench failures. `signoff/pending` is empty. The stretch row psrr_worst is missed by 1.7 dB at fast and 0.7 dB at tt (28.3 and 29.3 dB against 30 dB), where the least rejection lies near the loop's crossover, and stretch rows gate nothing. The crossings and eight mismatch seeds of the start-up at the hot crossing are in the note Crossings, where the startup bench and the powerdown deck were run again at every crossing on 912582a and the other benches were not.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V, ramped from zero in 10 us or slower | every MOS runs from it |
| VSS | ground | 0 V | substrate |
| VDDD | supply | 1.08 to 1.32 V | level of the TRIM pins, leakage only |
| TRIM3..TRIM0 | input | VDDD CMOS | trim code, 8 is untrimmed |
| PD | input | VDDD CMOS | high for power-down; the part runs while VDDD is absent |
| VREF | output | near Vdes | 5 pF, gate loads only; at VSS in power-down |

## Drawn core

![hantap_core layout](doc/hantap_core_layout.png)

The core is drawn by `layout/hantap_core.py` with gdstk. The 8 units of Q1 and 64 of Q2 share one 11 by 11 common-centroid array of the kit's npn13G2 cell, with the 8 units of Q3 around the centre and a ring of dummies. The tap segments stand in one row at their common 4 um width with a dummy at each end, each transmission gate beside its tap, and the 1 um units of R2, Rx, Ry and the string foot are interleaved in one row so that each resistor spans it. The core measures 210.5 by 135.4 um (28,497 um2).

In the same clean-clone run, `signoff run signoff/hantap_core.toml` found no DRC error in the kit's KLayout deck, an LVS match of 298 devices and 38 ports, and 1478 fF of extracted wiring. Its own row judges the drawn core alone: equal currents into A and B are swept at each code to the point where TAP meets A, and the step DNL of that current over the 16 codes is at most 0.0127 LSB (limit 0.3 LSB, fast corner at -40 C) on the extracted netlist. The planted layout fault, the select labels of every gate exchanged in the script, fails LVS.

The specification's rules LU.b and the wide-metal spacing rules are checked by the kit's deck in that DRC, so the project has no script of its own for them (design review, "Layout rules").

## Layout of the project

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit a block and the top `hantap`; `sizing/core.py` writes the core netlist, and the others are written by hand |
| rtl/ | hantap_trim, the trim logic in SystemVerilog |
| flow/ | the OpenROAD flow settings and constraints of hantap_trim |
| layout/ | the gdstk script of the drawn core, the selft=0 step for its extraction and the layout picture |
| benches/ | the pins and load of the whole circuit, the power-down and VDDD-absent decks, block benches of the OTA and decoder, the drawn core's DNL deck, the crossings configuration, the testbenches of hantap_trim and its d_cosim wrapper |
| hantap/ | the measurement code, the whole-circuit benches, the loop's step response, the model and its bench, the logic and flow benches, the yield sweep, the plots, and the comparison of the code walk with the operating points |
| sizing/ | gm/ID tables, the tap grading and the sizes of each block |
| signoff/ | the sign-off configurations of the whole circuit and of the drawn core, their locked limits and the pending list |
| doc/ | datasheet, design review, design failures, the crossings, the static rows, the trim yield, the CI runs, the plots and the layout picture |
| tests/ | unit tests, their cases and the planted faults |

## Tools and commands

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog (also inside ngspice through d_cosim), OpenROAD-flow-scripts under `$FLOW_HOME`, the klayout Python module for the layout picture, and `signoff`, the sign-off command installed on the machine. signoff runs the benches at the typical, slow and fast corners with a fixed-seed mismatch run, and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

The Makefile builds the project's own Python (NumPy, pytest, gdstk and matplotlib, pinned in `requirements.txt`) into `build/venv` before the first target that needs it, and puts its `bin` first on the PATH that the benches see, so `make` and `make test` each work alone in a fresh clone.

| Command | What it does |
|---|---|
| `make` | simulates the whole circuit at typical and prints Vref at every code, at 27 C and at both temperature ends |
| `make test` | runs the unit tests, draws and extracts the core, then `signoff run` on both configurations |
| `make gds` | draws the core into `build/gds/hantap_core.gds` |
| `make extracted` | extracts the drawn core and writes the netlist that the whole circuit simulates |
| `make layout-png` | writes `doc/hantap_core_layout.png` |
| `make crossings` | runs each block's shortest bench and the powerdown deck at the crossings of the ranges, and the startup bench with eight mismatch seeds at ss MOS, 125 C, 3.0 V with bcs passives, as the note Crossings records |
| `make levels` | prints the dropout, re-arm and release levels of VDD at every corner and crossing, which set the bottoms of the startup bench's dips |
| `make corners` | every bench at every corner without mismatch, one run folder each |
| `make sizes` | builds the gm/ID tables and prints the OTA and decoder sizes |
| `make core` | regrades the string taps and rewrites `ip/hantap_core.spice` |
| `make flow` | runs hantap_trim through the OpenROAD flow and prints its slack and routing violations |
| `make yield` | runs the 20-seed drift bench at tt once, the model bench with its mismatch draws (model_spread) at each corner and the trim-yield sweeps, and rewrites `doc/yield.md`. It then stops with an error when the model's median drift lies outside the band of the seeds, which it does on the present circuit (datasheet, section Trim, offset and drift) |
| `make plots` | simulates the datasheet's curves and rewrites `doc/plots/` |

CI runs `.ci/run`, which installs the system packages that it uses and then runs `make test`.
