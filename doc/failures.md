# Design failures

Each entry gives what failed, its cause and the fix that is in the design now.

## Operating point of the whole circuit

- **Seen:** `op` on the whole circuit failed at every corner. Newton iteration, gmin stepping and source stepping all gave up, and ngspice's transient operating point stopped with a too-small timestep. Once it even reported a solution with VDD at 0 V, because the supplies are PWL sources and the transient operating point took their value at time zero.
- **Cause:** the core has a zero-current state and a loop gain near 95 dB, so a cold Newton start is far from the working point. The kit's rppd and npn13G2 also add thermal and substrate nodes with almost no conductance.
- **Fix:** every bench that needs an operating point first ramps the supplies from zero in a transient and takes the settled node voltages as nodesets. Nodes inside kit devices are left out, because holding them made the rppd contact nodes singular. Every such bench prints the VDD of its solution and fails unless it equals the corner's supply.

## DC sweep of the trim code

- **Seen:** a DC sweep of the code solved code 0 and then fell into the zero-current state at code 1 (Vref near 0 V at 27 C and -40 C).
- **Cause:** a code step flips level-shifter latches, which is a jump in a DC sweep, and Newton lands on the other stable state of the core.
- **Fix:** the trim, drift and walk benches step the code through the pins in a transient, with 0.1 us edges through 1 kOhm, and read Vref at the end of each 20 us window. The code sources are PWL sources per pin, because a behavioural source with floor() gave the integrator a true step and it stopped at a code edge.

## Too-small timestep at -40 C

- **Seen:** transient runs at -40 C, and a few at 27 C on the fast corner, stopped with a too-small timestep, most often within 100 ns of a code edge and once during a power-up ramp. ngspice named Q1 or node A. At the failing time point every analog node was still to within a microvolt, and the same deck ran through when its print step or almost any option was changed. About one run in four of the mismatch seeds at -40 C stopped this way.
- **Cause:** not found. Changing the integration method, the Gear order, the Newton iteration limits, the pivot tolerances or the epitaxial charge of the npn13G2 model moved the failure to another time point without removing it, so we take it for a stall in the step control rather than an event in the circuit.
- **Fix:** the thermal nodes of the kit's rppd (146 of them, with a conductance near 1e-12 S) get `rshunt=1e12`, and `abstol` is 10 pA. A run that still stops with a too-small timestep is repeated with the next print step (50, 40, then 30 ns), and a code walk that stops is started again by a power-up at the first code it did not reach. Any other simulator error fails the bench at once. With `rshunt=1e10` Vref moved by 5 mV through the Ry string, so the shunt stays at 1e12, where it leaks 1 pA per volt.

## OTA bias loop

- **Seen:** the first OTA had 3 to 5 dB of gain margin in the core loop.
- **Cause:** the OTA bias comes from the core current through IBIAS, so VG, IBIAS, the PMOS bias and the output-stage load formed a local loop around VG. The large sink gates put a pole near 265 kHz inside it.
- **Fix:** the folding sinks take their gate from a separate reference branch, and the devices on the IBIAS node are small, so the local loop has its poles in the megahertz range.

## Level shifter without VDDD

- **Seen:** with VDDD held at 0 V, one shifter output sat at 1.0 V and the VDD inverter reading it drew 49 uA.
- **Cause:** without VDDD both pull-downs are off, so the low node of the latch floats once the skew capacitors have set it.
- **Fix:** a small keeper NMOS on each latch node holds the low side. The idle current with VDDD absent is now 24 pA.

## Start-up

These were met while the supply detector, the hold and the zero-state run were added. Figures come from the schematic, in ngspice runs of the detector alone and in `signoff sim signoff/hantap.toml startup --corner CORNER --samples 0`.

### Supply detector released too early when hot

- **Seen:** a detector that compared a PMOS and NMOS diode stack with the current of a long PMOS whose gate sat at VSS released at 1.1 to 1.5 V on the fast corner at 125 C, and in one sizing at 0.6 V, while it released at 2.0 V at 27 C.
- **Cause:** at 125 C the stack conducts in weak inversion at a low supply, while the long pull-up carries only a few nA there. The comparison then happened at nA currents, where the threshold voltages move most with temperature.
- **Fix:** the detector is a latch that powers up holding, with a latch pull-up of about 1 uA that the stack must beat. The stack runs near 1 uA per 1/10 of W/L, where VSG barely moves with temperature. In a 10 us ramp it now releases at 2.3 V (tt), 2.7 V (slow) and 1.9 V (fast), from runs of the detector alone.

### Long PMOS sources pulled their drain below VSS during the ramp

- **Seen:** at the fast corner, a node fed by a 0.3/100 um PMOS with its gate at VSS, and loaded by an NMOS diode, went to -0.44 V during the 10 us ramp. A single 0.3/300 um device took its node to -0.69 V at 27 C.
- **Cause:** as VDD ramps, the long channel inverts and part of its charge is drawn through the drain. The NMOS diode cannot source that current, so the node falls until a junction clamps it.
- **Fix:** no long gate-at-VSS device feeds a node of the detector. The reference of the injector is still such a device, because a dip on KICK only keeps the injector off.

### Detector latch powered up released

- **Seen:** the cross-coupled detector latch came up released in a 10 us ramp at 27 C, so the hold never acted.
- **Cause:** the gate loads on HOLDB coupled it up with VDD faster than the pull-up charged HOLD.
- **Fix:** a weak PMOS and a strong NMOS in the HOLD to HOLDB inverter, and two 24 fF cap_cmim skew capacitors (HOLD to VDD, HOLDB to VSS). A 1 ms ramp also comes up holding at every corner.

### Zero-state run started with the OTA output high

- **Seen:** in the first run from the zero-current state (tt), Vref reached 3.1 V within 1 us.
- **Cause:** the operating point with VG held at VDD put OUT1 at 3.26 V, because the unbiased OTA leaves it to leakage. XMNO then pulled VG down as soon as the hold of the operating point ended.
- **Fix:** the zero-current state of the bench holds OUT1 at 0 V as well as VG at VDD, so every branch, the OTA output device included, is off. In a power-up the hold keeps OUT1 at VSS until release.

### Core parked at a low current after release

- **Seen:** at tt, Vref sat at 0.76 V from 15 to 32 us and settled 32.5 us after the ramp.
- **Cause:** the injector faded at about 30% of the core current, where it balanced the OTA pull-up XMPO. OUT1 started from VSS and climbed slowly, because the OTA ran at a quarter of its bias.
- **Fix:** the reference is one 0.3/100 um device (about 0.25 uA) and the injector twenty copies of its diode, so the injection stops near half the core current. Settling after the ramp is now 17.9 us (tt), 24.9 us (slow) and 21.5 us (fast), with no overshoot.
