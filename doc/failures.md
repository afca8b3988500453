# Design failures

Each entry gives what failed, its cause and the fix that is in the design now.

## Operating point of the whole circuit

- **Seen:** `op` on the whole circuit failed at every corner. Newton iteration, gmin stepping and source stepping all gave up, and ngspice's transient operating point stopped with a too-small timestep. Once it even reported a solution with VDD at 0 V, because the supplies are PWL sources and the transient operating point took their value at time zero.
- **Cause:** the core has a zero-current state and a loop gain near 95 dB, so a cold Newton start is far from the working point. The kit's rppd and npn13G2 also add thermal and substrate nodes with almost no conductance.
- **Fix:** every bench that needs an operating point first ramps the supplies from zero in a transient and takes the settled node voltages as nodesets. Nodes inside kit devices are left out, because holding them made the rppd contact nodes singular. Every such bench prints the VDD of its solution and fails unless it equals the corner's supply. Where the first try still falls back to the transient operating point (two hot crossings outside the locked corners), the bench tries once more with node sets on every net of the power-up, and keeps that try only when its Vref matches the end of the power-up within 5 mV (Crossings, section Operating points at the hot crossings).

## DC sweep of the trim code

- **Seen:** a DC sweep of the code solved code 0 and then fell into the zero-current state at code 1 (Vref near 0 V at 27 C and -40 C).
- **Cause:** a code step flips level-shifter latches, which is a jump in a DC sweep, and Newton lands on the other stable state of the core.
- **Fix:** the code was first stepped through the pins in a transient, with 0.1 us edges through 1 kOhm, and Vref read at the end of each 20 us window. The walk bench still steps it that way through hantap_trim (see Co-simulation of the trim logic). The trim, drift and model benches now take each code as an operating point of its own (see Operating points of every code).

## Operating points of every code

Met while the static rows moved from the transient walk to operating points, in ngspice runs of the decks that `signoff sim signoff/hantap.toml trim --corner CORNER --samples 0` writes, on the extracted core.

- **Seen:** with node sets from the power-up at code 8 on every net but the decoder's, and the code sources altered for each code in turn, Newton, gmin stepping and source stepping failed at codes 0, 3, 6 and 13 at tt and 27 C, which fell back to the transient operating point, and the sixteen codes took 5 minutes.
- **Cause:** the decoder's nets started from zero, and Newton had to flip the shifters' latches from there while the analog nets were held.
- **Fix:** a run of the decoder alone gives its nets at each code, and each code is loaded with those node sets. All sixteen codes then converge by Newton in about 20 iterations each.

- **Seen:** a DC sweep along a Gray-code path through all sixteen codes, with each pin ramped between its levels, stopped at the step from code 5 to code 4 where TRIM0 stood at 0.6 V, half of VDDD. With the pins stepped at once instead, it stopped at the same step.
- **Cause:** not found. A pin at half of VDDD holds a shifter near its balance point, and the step from 5 to 4 is the only one of the path that failed in three tries.
- **Fix:** not used. Each code is loaded as a circuit of its own (above).

- **Seen:** one load of the circuit for all sixteen codes, with the TRIM sources altered for each code, converged at codes 2, 3, 6, 7 and 8 only at tt and 27 C, from node sets of code 8 or with none on the decoder's nets. Loaded once for each code, a code took 1.45 s, of which 1.2 s was the load. A deck of 130 MOS instances took 0.36 s to load beyond the models, and the decoder holds 192 of the circuit's MOS instances.
- **Cause:** as above, Newton cannot flip the shifters' latches.
- **Fix:** the decoder's outputs drive only gates in DC, so the static runs hold them by sources at the levels of the decoder-alone run at each code, and one load of that circuit serves every code, each set by alter. At tt the sixteen codes took 5.4 s against 23 s, and their Vref agreed with the per-code loads to 0.6 nV at 27 C, 0.4 nV at 125 C and 0.9 uV at -40 C (seed 3). A code that fails so is loaded again with the whole decoder.

- **Seen:** at 125 C, Newton from the power-up's node sets failed at every code at tt, slow and fast, even at code 8 and with node sets on every net, while at 27 C and -40 C it converged in about 20 iterations. More iterations (`itl1=400`), a larger gmin, KLU, `rshunt=1e10` and `nodedamping` did not help. Source stepping converged, in 3,500 iterations and about 10 s a code.
- **Cause:** not found. The nets that do not settle are joints of the long rppd strings of the output stack (next to N), which swing by up to a volt from one iteration to the next in ngspice's last-iteration dump.
- **Fix:** every code is solved at 27 C and carried to its temperature by a DC sweep of the temperature, whose points after the first start from the point before. Two equal steps reach -40 C and 125 C in 30 to 40 iterations a code.

- **Seen:** a DC sweep from 27 C to -40 C in one step of 67 C failed, and in four steps of 16.75 C its last point fell to ngspice's own operating-point fallback and then failed. An operating point at -40 C from node sets of 27 C settled in the zero-current state through the transient operating point.
- **Cause:** a point of a DC sweep that needs more than `itl2` iterations (50 by default) is started again from scratch.
- **Fix:** the static runs set `itl2=200` and switch every fallback off, so a point either follows from the one before or the run fails. The power-up that gives the node sets runs at 27 C, the temperature of the first point.

## Too-small timestep at -40 C

- **Seen:** transient runs at -40 C, and a few at 27 C on the fast corner, stopped with a too-small timestep, most often within 100 ns of a code edge and once during a power-up ramp. ngspice named Q1 or node A. At the failing time point every analog node was still to within a microvolt, and the same deck ran through when its print step or almost any option was changed. About one run in four of the mismatch seeds at -40 C stopped this way.
- **Cause:** not found. Changing the integration method, the Gear order, the Newton iteration limits, the pivot tolerances or the epitaxial charge of the npn13G2 model moved the failure to another time point without removing it, so we take it for a stall in the step control rather than an event in the circuit.
- **Fix:** the thermal nodes of the kit's rppd (146 of them, with a conductance near 1e-12 S) get `rshunt=1e12`, and `abstol` is 10 pA. A run that still stops with a too-small timestep is repeated with the next print step (50, 40, then 30 ns), and the walk bench's code walk that stops is started again by a power-up at the first code it did not reach. Any other simulator error fails the bench at once. With `rshunt=1e10` Vref moved by 5 mV through the Ry string, so the shunt stays at 1e12, where it leaks 1 pA per volt.

## OTA bias loop

- **Seen:** the first OTA had 3 to 5 dB of gain margin in the core loop.
- **Cause:** the OTA bias comes from the core current through IBIAS, so VG, IBIAS, the PMOS bias and the output-stage load formed a local loop around VG. The large sink gates put a pole near 265 kHz inside it.
- **Fix:** the folding sinks take their gate from a separate reference branch, and the devices on the IBIAS node are small, so the local loop has its poles in the megahertz range.

## Supply rejection and the OTA output stage

Met while the OTA was changed so that VG follows VDD, in ngspice runs of the whole circuit on the extracted core: the decks that `signoff sim signoff/hantap.toml BENCH --corner CORNER --samples 0` writes for psrr, loop and startup, and copies of them with one device or source changed.

### VG held from VSS above the dominant pole

- **Seen:** a 0.6 V supply step in 1 us lifted Vref by 25 to 30%, and supply ripple passed to Vref with a rejection of 23 to 27 dB at 10 kHz and near 0 dB around 350 kHz (design review R22 and R35).
- **Cause:** the output stage was an NMOS common-source device with its Miller capacitor to OUT1. Above the dominant pole the capacitor turns it into a diode to VSS, so VG stayed still against VSS while the gates of the core sources needed it to follow VDD.
- **Fix:** a PMOS common-source output stage, which the Miller capacitor makes a diode from VDD, with an NMOS load. OUT1 now sits one output VSG below VDD, so the PMOS mirror of the first stage is a low-voltage cascode with its own bias VBPC.

### Two trials that kept the NMOS output stage

- **Seen:** with the Miller capacitor returned to the source of the PMOS cascode (indirect compensation), the start-up transient oscillated between 2 and 22 uA of supply current. With a second capacitor from VDD into FOLDN, so that the mirror turns the supply's edges into the current that the Miller capacitor needs, the rejection at 10 kHz reached 52 dB at tt only near 0.78 times the Miller capacitor, fell by 5 dB for a 10% change of that ratio, stayed at 47 dB at slow, and the ripple gain near the crossover rose to +5 to +8 dB.
- **Cause:** indirect compensation closes a local loop through OUT1, whose capacitance is tens of femtofarads, and through the 0.3 uA cascode, whose 1/gm is about 185 kOhm, so that loop has almost no phase margin. The feedforward cancels the coupling only at one capacitor ratio, which moves with the corner.
- **Fix:** neither is used.

### Positive loop through the output-stage load

- **Seen:** with the NMOS load on IBIAS, the start-up ran away to 58 uA and then relaxed with a period near 20 us. With the load on the sink gate VBNS, the loop bench gave 40.8 degrees of phase margin against 51 with an ideal fixed load bias, with the Miller capacitor at 2.7 pF.
- **Cause:** the OTA bias is a copy of the core current, which rises as VG falls. A load biased from it pulls VG further down as VG falls, which is a positive loop around VG of about 8/(gm/ID of the output device) at mid-band.
- **Fix:** the load XMNL sits on VBNS behind a 100 kOhm degeneration resistor, which cuts its share of the bias change to about a quarter, and the Miller capacitor is 4 pF, which puts the crossover near 200 kHz. The loop bench gives 72 degrees at tt.

### Input pair wells on VDD

- **Seen:** with the PMOS output stage in place, the rejection at 10 kHz was 36 dB at tt. Splitting the supply of the OTA into separate sources showed the output stage and the core sources cancelling each other to within 0.5%, the tail and its bias likewise, and 15 mV per volt at Vref left from the supply of the input pair alone.
- **Cause:** the wells of the 880 um2 input devices were tied to VDD, so supply ripple reached the pair through the well and the gate-to-body capacitance, and differently on TAP and on A.
- **Fix:** the pair's wells are tied to TAIL. The rejection at 10 kHz rose to 57 dB at tt on that circuit, and is 53.9 to 55.2 dB over the corners on the final one. The tail then sits lower at the fast corner, so the fold nodes were moved down (XMNK at gm/ID 4) to keep the pair's drain room there.

### PMOS output against the injector

- **Seen:** the core never started. VG stayed within 2 mV of VDD with the injector fully on.
- **Cause:** the hold left OUT1 at VSS, and the unbiased first stage never pulled it up, so the PMOS output sourced the injector's whole current into VG.
- **Fix:** the hold sets OUT1 to VDD (XMPG).

### Start-up overshoot with larger sinks

- **Seen:** once the sinks were enlarged for the offset, Vref overshot by 23% at tt and 38% at slow on power-up. A copy of the injector current holding OUT1 at VDD while injecting made it worse (108% at four times the strength), and one at a quarter of the strength left 16%.
- **Cause:** the sink gates charge from the core's current, which is small while the injector runs. Until they did, the tail, which then came from the PMOS bias, outran the sinks, the fold nodes rose and the first stage gave no output, while its integrator wound up on a 40 mV input error. When the sinks caught up, the loop overshot.
- **Fix:** copies of the injector current feed the OTA's bias while the injector runs (XMPKB in the start-up circuit), and the tail is biased from the sink gates through a sink stack, so the pair never outruns the sinks. The overshoot is now under 1% at every corner (below).

### Static power-up ended on the plateau

- **Seen:** with two injector copies into the OTA bias and the final sinks, the model bench at slow found no operating point by Newton at any code. Its power-up at 27 C ended at 40 us with Vref at 0.67 V, and the same power-up run to 100 us settled only near 48 us. Eight copies settled it by 30 us but overshot by 7.2% at fast in the run from the zero-current state.
- **Cause:** the static benches take their node sets from a 40 us power-up at 27 C, and at ss MOS with wcs passives and 3.0 V the sink gates (about 5,000 um2) charged too slowly from two copies.
- **Fix:** seven copies. The power-up at ss MOS and 27 C settles by 33 us, and the run from the zero-current state at fast overshoots by 0.9%. With six copies the operating point of that run's zero-current state at slow was not found (a too-small timestep at the first time point, at every print step), and with five likewise, so the start-up sits near an edge that the next work on the start-up must move.

### Tail current from a single device

- **Seen:** the tail carried 0.72 uA instead of 1 uA, and the output noise at 1 kHz rose to 1.05 uV/rtHz at fast.
- **Cause:** the tail's reference was a single L = 8 um device at the density of the sink stacks, which does not carry the stack's current at the same gate voltage.
- **Fix:** the tail's and VBPC's references are sink stacks of their own, and the tail carries 1 uA.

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

## Start-up hand-over and supply dips

Met while the start-up circuit was rebuilt around a reference that follows the core current. Figures come from the whole circuit on the extracted core, in ngspice decks like those of the startup bench (a 10 us ramp, the zero-state run and supply dips), with one device or net changed, at the corners named.

### Plateau and hand-over dip

- **Seen:** on the circuit before this work (commit 6bb7c8f) at tt, after the hold let go near 7 us, the core current sat at 0.45 to 0.49 uA (23% of its 2.06 uA) from 10 to 17 us while Vref crept up to 0.77 V. Then VG rose to 2.66 V near 21 us, the core current fell to 0.085 uA, and only then did the loop take over, with Vref settled 15.3 us after the ramp. At ss MOS, 125 C, 3.0 V with bcs passives the core sat at 0.27 to 0.29 uA (9% of 3.03 uA) from 10 to 22 us, VG rose to 2.44 V at 26 us with the core at 0.15 uA, and Vref settled 24 us after the ramp. VG moved by about 0.1 V over several microseconds in both runs. The 1 us ringing of the review was seen on the NMOS output stage of commit 0e74324 and did not appear here.
- **Cause:** the injector was its reference minus four sense copies, so it faded where its pull balanced the OTA's output device, at 23% and 9% of the working current, and the core waited there. The OTA was biased from the starved core and seven injector copies. Its sink gate VBNS, on about 4,800 um2 of gate, charged from 0.09 to 0.7 V over 20 us at the hot crossing, so the first stage had no sink current and its fold nodes and tail sat near the inputs. As the sinks came up, the PMOS mirror gate fell from 2.9 to 1.6 V before the first stage was in its working state, OUT1 fell, and the output device pulled VG up, which is the dip.
- **Fix:** the start-up circuit of the entries below, with the OTA biased from the supply ramp on, a reference that follows the core current, and the OTA's output tied to VG until the latch RUN hands over.

### Injector released by a comparator

- **Seen:** with the injector switched off only by a latch that a comparator of the sense copy against the reference set, the core current at the release was 1.9 times its working value at tt.
- **Cause:** the comparator's node swung 1.5 V on a net current near 0.15 uA, about 0.3 us, while the OTA, biased by then, took the core from 0.1 to 2 uA in 0.2 us.
- **Fix:** the injector is the reference minus the sense copy again, so it fades as the sense copy passes its threshold with no swing to make, and the latch only ends it for good.

### OUT1 held through the injection

- **Seen:** with OUT1 held at VDD until RUN, Vref overshot 33.7% at tt.
- **Cause:** with the output device off, the OTA's load kept pulling VG down while the first stage slewed OUT1 down by 0.8 V against the 4 pF Miller capacitor.
- **Fix:** OUT1 is held at VDD only with the hold, and tied to VG until RUN (the entry on the zero-state start).

### Cascode gates lifted by their sources

- **Seen:** at tt, soon after the release, VG rose while TAP sat 30 mV below A, and the core current fell to near zero for 1.5 us. VBPC went to 2.7 V with VDD at 3.1 V.
- **Cause:** VBPC came from a 0.16 uA diode, near 0.5 MOhm, and the gate-source capacitance of the two 10/8 um cascodes pulled it up with their sources when the mirror turned on hard. With VBPC near VDD the cascodes cut the mirror, OUT1 fell and the output device lifted VG.
- **Fix:** XMNQ is four times wider and XMPQ is 2/16 um, so VBPC carries 0.64 uA. A 2 pF capacitor from VBPC to VDD held the cascodes off through the ramp (the core stayed at zero for 5 us). One to VSS made the start clean, but a supply fall from 3.6 to 2.0 V in 1 us at fast left VBPC above VDD and Vref overshot 37% on the recovery.

### Zero-state operating point lost

- **Seen:** ngspice found no operating point of the zero-current state and fell back to a transient operating point, which started from the running core.
- **Cause:** the two latches and the reference each have more than one state there, and Newton wandered between them.
- **Fix:** the zero-state run also holds RUN and HOLD at 0 V during the operating point. RUN alone was not enough at slow.

### Zero-state start with OUT1 at VDD

- **Seen:** at fast, Vref overshot 27% in the zero-state run.
- **Cause:** OUT1 started at VDD, so the output device was off while the OTA's load, biased by then, pulled VG down. The core current reached 160% before the first stage brought OUT1 down through the Miller capacitor.
- **Fix:** XMPW in the OTA ties OUT1 to VG until RUN, so the output device is a diode that follows VG, and OUT1 sits near its working point when RUN lets go. A 0.3/4 um switch in its place let the first stage drive OUT1, but cut its gain through the switch to about 3, and the core stayed at 54% at ff MOS, -40 C, 3.6 V with wcs passives.

### Gap between the injector's fade and RUN

- **Seen:** at ff MOS, -40 C, 3.6 V with wcs passives, the zero-state run stayed at 40% of the core current, with the injector faded and RUN clear.
- **Cause:** RUN had its own comparator at about half the core current, above the point where the injector fades, and with OUT1 on VG nothing else moved the core.
- **Fix:** RUN is set once FADED, a copy of the injector's own gate device, shows the injector off and LOW shows the core alive, so no gap is left between the two.

### Hand-over during the ramp at cold and 3.6 V

- **Seen:** at ff and at ss MOS, -40 C and 3.6 V, the core current fell after RUN from 37% to under 5% while VDD was still ramping, the stop detection re-armed the hold, and the start took a second try.
- **Cause:** the input pair's tail had to rise by about 0.7 V with the input common mode, through several picofarads of gate-to-body and well capacitance, and for about 1 us the pair carried no current, so the first stage could not follow the ramp.
- **Fix:** while held, the OTA takes a bias straight from the supply (XMPBH, from about 1.2 V of the ramp), so its sinks, tail and cascode bias are charged when the hold lets go.

### Release fraction spread by the sense node

- **Seen:** over the corners and crossings the release fraction ran from 0.33 to 0.79, while the static threshold was 0.23 to 0.26.
- **Cause:** the sense diode started from 0 V and charged its 0.3 pF of mirror gates to threshold from the sense current itself, which took up to 0.7 us at cold while the core rose.
- **Fix:** a trickle of about 45 nA from the reference (XMRT) holds SENSE near threshold. The spread fell to 0.19 to 0.33 at the same threshold, and the threshold was then raised to give 0.36 to 0.55.

### Deep dips left the latches released

- **Seen:** at slow, after a dip to 0.5 V with a 1 us return, the core restarted at 5% of its current and took 31 us to settle, with the hold not re-armed and RUN still set.
- **Cause:** below 1 V both latches keep their states, and STOP, then set at about 5% of the core current, did not reach a logic level with the core at 5 to 7%.
- **Fix:** STOP at about 15%, so the stop detection re-arms the hold and the return is a power-up from the held state (6.7 us). A weaker pull-up on HOLDB instead let the hold switches conduct on the fast edge of a dip to 1.37 V at fast, and Vref overshot 51%.

### Injector spike at the re-arm

- **Seen:** the release fraction of the 1 us return from 0.5 V at slow read 0.07.
- **Cause:** the re-arm switched VG within about a nanosecond, and the current through the injector's probe spiked to 755 nA just before the hold's 43 uA. The bench took the spike as the injection's peak and its fall as the release.
- **Fix:** the bench takes as peak the highest level that the current keeps for 100 ns, and as release the time from which it stays under 10% of that for 100 ns. That dip then reads 0.37.

### Static points at -40 C lost with the new start-up circuit

- **Seen:** the trim bench at slow (-40 C) and at the three cold crossings found no operating point by Newton at any code, in its DC sweep from 27 C to -40 C in two steps of 33.5 C. On the slow deck five steps of 13.4 C failed as well, at the last point, while ten steps of 6.7 C converged. The circuit before this work converged in two steps on that deck and failed in five.
- **Cause:** not found. Whether Newton reaches -40 C from the point before depends on the path and changes with small changes of the circuit. On the deck of ss MOS, -40 C and bcs passives, the two-step sweep converged when the copies of the start-up reference came from an ideal current, or without the OTA's start-up bias from the reference, but on the slow deck neither helped.
- **Fix:** the trim bench's runs below 27 C power up at their own temperature, as Newton from node sets allowed there on the earlier circuit too, and take each code as one point. Above 27 C a code whose two-step sweep fails is swept again in steps of at most 6.7 C, before the try with node sets on every net. Steps of 6.7 C from 27 C had reached -40 C at every code in the 18 runs at -40 C of a trim run with 20 seeds at tt, stopped early, where the two-step sweep failed in all 18, but cost 0.12 s a point.

## Power-down

Met while PD was added, in `signoff sim signoff/hantap.toml powerdown --corner CORNER` and in ngspice runs of copies of its decks (schematic blocks, extracted core).

### Supply current held by floating nodes

- **Seen:** with PD setting the latch to holding and cutting the supply of the detector stack, the trickles and the OTA's supply bias (XMZ), the part drew 230 nA at tt 50 us after PD rose, and 120 nA once the npn pair's base was pulled down. Per block, 98 nA ran in the start-up circuit and 20 nA in the OTA. XMPH and XMPG, which hold VG and OUT1 at VDD, carried 60 and 31 nA into the OTA's XMNL (87 nA), and the eight QB of the start-up reference carried 110 nA from RD, which XMZR holds at VDD.
- **Cause:** charge left on nodes that PD had cut off. TRK, the switched supply, stayed near 1.1 V and fed IBIAS through XMPBH. The OTA's sink gates (VBNS, about 5 pF of gates on a stack of four L = 16 um diodes) empty only through that stack, whose current falls as 1/t, and XMNL mirrors it seventeen times. The base of the npn pair (BA) floated at 0.56 V once the trickles stopped, and the eight QB copied its current.
- **Fix:** in power-down TRK is pulled to VSS (XMZK), BA (XMZB) and IBIAS (XMZI) are pulled to VSS, and the OTA has a PD pin that empties VBNS at once (XMZV). The part then draws 3.4 nA at tt, 3.0 nA at slow and 22.6 nA at fast.

### Static power-ups at -40 C stopped at the npn pair

- **Seen:** with XMZB on BA, the trim bench's power-up at tt, -40 C and mismatch seed 7 stopped with a too-small timestep at each of its three print steps, naming XQA, the start-up reference's diode.
- **Cause:** the stall of the step control at -40 C (Too-small timestep at -40 C), here at the npn13G2 near zero current. Over the twenty seeds at -40 C with XMZB and XMZK both in place, 18 ran at the first print step, one at the second and two at the third.
- **Fix:** the static power-ups take a fourth print step (200, 160, 120, then 100 ns).

### Wake-up without the OTA's bias

- **Seen:** at fast, with PD held high through the supply ramp and released 20 us after it, Vref peaked 44.6% above its level. The hold let go 0.2 us after PD fell, RUN was set at 33 us with VBNS at 0.64 V against 0.76 V settled, and OUT1 then fell to 2.90 V and VG to 2.69 V. At tt and slow the same wake-up peaked less than 0.6% above its level.
- **Cause:** PD clears the OTA's sink gates, and the stack, back at once, released the latch before the OTA's supply bias had charged them. After a ramp that bias has the whole ramp above 1.2 V to do so.
- **Fix:** DLYB holds the latch after PD falls until a quarter of the start-up reference has charged 0.3 pF (XMYR, XCDL), 2.1 us at fast (1.6 us before the pair's cascode), while the reference and the OTA's supply bias run. The capacitor ties DLY to VDD, so a ramp carries DLY up with it and a power-up is not delayed. The same wake-up then peaked 2.6% high at fast, and with the pair's cascode it peaks 2.8% high.

### Operating point at fast lost with the latch's PD pull-down

- **Seen:** in the clean-clone CI run of commit fc23014, psrr, loop and noise found no operating point at fast on the extracted core, from the power-up's node sets or from node sets on every net, and fell back to ngspice's transient operating point, which the benches refuse. In a copy of the psrr deck, the start-up circuit of f11435f converged, and the new one converged once XMZH, the NMOS that pulls HOLDB low in power-down (1 by 0.45 um), was left out. Leaving out any other new device (the delay, XMZV, XMZB and XMZI, TRK, XMZR, XMZK, XMZS, XMZL and XMZT) did not help, nor did XMZH at 0.5 by 2 um.
- **Cause:** not found. HOLDB is held high only by XMPI (0.3 by 20 um), and in the power-up's state XMZH is off with its gate at VSS.
- **Fix:** XMZH is 0.3 by 4 um, still five times XMPI's W/L. psrr, loop and noise then converge at tt, slow and fast, with the figures of f11435f to the digits that the datasheet prints.

### Power-up with VDDD absent stopped at the npn pair

- **Seen:** the vddd_absent deck at a reltol of 1e-3, then the powerdown deck's, stopped with a too-small timestep at slow and fast near the end of the ramp, naming XQA.
- **Fix:** the deck runs at the sign-off's reltol of 1e-4, at which it runs through at every corner. A plain deck cannot repeat a run with another print step, because signoff voids a run on any ngspice error.

### Control language of the powerdown deck

- **Seen:** the first cut of the deck printed empty figures at every corner. `$&ton[$&k]` in an alterparam line was not expanded, `compose` of the values "-2.3e-07 -1.1e-07" gave one value, their difference, and the vectors set inside the loop were gone after `destroy all`.
- **Fix:** the deck runs its three transients one after the other without a loop, keeps each figure in a control variable with `set`, and builds the worst-case vectors element by element.

## npn13G2 collector-emitter voltage

Met while the VCE rows were made to read every npn13G2 with its emitter subtracted. Figures come from `signoff sim signoff/hantap.toml startup|powerdown --corner CORNER`, from the same benches at the crossings (`benches/crossings/crossings.toml`) and from ngspice runs of copies of their decks, all with schematic blocks and the extracted core.

### Start-up reference pair above 1.5 V

- **Seen:** on the circuit of commit a4d5a1c, XQB0..XQB7 of the start-up reference reached 2.46, 2.45 and 2.51 V (tt, slow, fast) in the startup bench, where VDD steps to 3.6 V at every corner, and 3.64, 3.41 and 3.83 V in the powerdown deck, at the edge where PD rises and kicks RE below VSS. At the crossings fast_hot_low and ff_wcs_hot the powerdown deck read 3.23 and 3.85 V. Every other npn13G2 stayed below 0.86 V. The row startup_vce had passed at 0.858 V.
- **Cause:** the pair's collectors hung on RD, the diode node of XMRD, so VCE = VDD - VSG(XMRD) - V(RE), and in power-down XMZR put VDD on them. startup_vce read only Q1, Q2 and Q3, whose emitters are on VSS, and the powerdown deck read no VCE.
- **Fix:** the NMOS cascode XMCP between RD and the collectors (QC), with its gate on a long diode fed by a quarter of the reference, holds QC at 0.3 to 0.5 V. In power-down XMZQ and XMZC hold its gate and QC at VSS. The startup bench and the powerdown deck now read every npn13G2, in the own rows startup_vce and pd_vce.

### Cascode gate moved by a long trickle

- **Seen:** the first cut started the cascode from the zero-current state with a 0.3 by 200 um PMOS from TRK into its gate QG, like XMPY. As PD rose, QG went to 2.27 V and the pair saw 1.47 V at tt and 1.68 V at fast. Through the supply ramp at fast QG sat at -0.28 V from 2 to 5 us, the reference started only as the hold let go, and the least release fraction fell from 0.42 to 0.33.
- **Cause:** the channel charge of the long device. As TRK falls with PD it leaves through the drain into QG, and as VDD ramps the channel draws it from QG (section Long PMOS sources pulled their drain below VSS during the ramp).
- **Fix:** no trickle on QG. XMSB, an NMOS from RD to QC with its gate on BA, conducts while the pair holds QC a threshold below BA, which starts the reference, and it can never lift QC. Read each microsecond of the ramp at fast, the reference ran at 2.2 V but not at 1.8 V with XMSB at 1 by 1 um, at 1.8 V but not at 1.5 V with it at 5 by 1 um, and at 1.45 V but not at 1.1 V on the old circuit.

### Release fraction lower at fast

- **Seen:** with the cascode the least release fraction at fast fell from 0.422 to 0.317, and at tt from 0.385 to 0.368.
- **Cause:** at 125 C and 1 to 2.4 V of collector-emitter voltage the old pair drew breakdown and Early current. A DC sweep of the reference alone at fast and 3.6 V gave 2.05 uA of supply current on the old circuit against 1.80 uA with the cascode, so the injector's reference copy is now smaller during the ramp.
- **Fix:** XMRI, that copy, is 2.2 um wide instead of 2 um. With the long trickle on QG, where the reference started late, that width let Vref overshoot 16.7% at fast. With XMSB the release fraction is 0.39 to 0.53 at tt, slow and fast, and the start-up overshoot lies within 0.07 points of its value on the old circuit at each corner.

### Powerdown deck stopped as PD fell

- **Seen:** with QC floating in power-down, the powerdown deck stopped with a too-small timestep at fast at 100.04 us, as PD fell, naming KICK. In a copy of the deck the same run went through with XMSB at 1 by 1 um and stopped at 2 by 1 um and without XMZQ.
- **Cause:** not found. While PD is high QC had no path but junction leakage, and every copy with QC held ran through.
- **Fix:** XMZC holds QC at VSS in power-down. The deck then ran at tt, slow and fast, but at the crossings fast_hot_low and ff_wcs_hot it still stopped at a too-small timestep as PD fell. On the old circuit it stopped too, at ff_wcs_cold at 76 us with PD high. At the sign-off's reltol of 1e-4, in place of the deck's 1e-3, it runs through at every corner and crossing. A run at tt took 150 CPU-seconds at 1e-4 against 122 at 1e-3, and one at fast 141 against 113, side by side on the same machine.

### Repeated time in a start-up record

- **Seen:** the startup bench at the crossing slow_cold_high stopped with "time is not strictly increasing". Its record held two time points about 2e-17 s apart near 329.75 us, which printed alike at 10 digits.
- **Fix:** the command benches print 15 digits.

## Drawn core

### E2 shorted to VSS

- **Seen:** the first extraction of the drawn core found Q2 and the foot of the string on VSS, and LVS reported E2 missing.
- **Cause:** the lower ptap rail of the gate rows met the VSS join through a Via1 and Via2 stack whose Metal2 pad sat on the E2 track of an npn row.
- **Fix:** each rail runs to the VSS join in Metal1 and meets it between two npn rows, clear of their tracks.

### Via1 spacing on the npn13G2 emitters

- **Seen:** KLayout reported 1452 V1.b errors over the npn array.
- **Cause:** the kit's npn13G2 cell carries its own Via1 on the emitter (with a Metal2 pin but no Metal2), and the vias we added beside them were 0.015 um away.
- **Fix:** no vias of our own on the emitter. The VSS track of each row is 1.6 um wide and covers the kit's vias in Metal2.

### Well ties and ptap ends

- **Seen:** NW.e1 (6 errors) on the ntap strips and pSD.c1 (4 errors) at the ends of the ptap strips.
- **Cause:** inside ThickGateOx the NWell must enclose an ntap by 0.62 um, and we had drawn 0.5 um. The ptap strips ended flush with their pSD.
- **Fix:** the NWell strips enclose the ntap by 0.7 um, and the pSD of the ptap strips extends 0.1 um past the active area.

### Core bench without an operating point

- **Seen:** a core bench that closed a behavioural loop on TAP and A lost its operating point at -40 C (tt) and at 125 C (slow), with ngspice naming a Q2 unit. No set of node sets that we tried served both temperatures at every corner. A power-up transient from zero stopped with a too-small timestep at -40 C and took 7 minutes a corner.
- **Cause:** not found. The same loop failed on copies of the extracted netlist with the npn13G2 self-heating turned off (selft=0) and with the dummies' collectors open.
- **Fix:** the core bench has no loop. It sweeps the equal branch currents from 1 to 4 uA at each code and takes the current where TAP meets A from the crossing. Every point of that sweep is a plain diode and resistor network fed by currents, and the whole bench runs in about 10 s a temperature.

### Whole circuit without an operating point on the extracted core

- **Seen:** with the extracted core in the whole circuit, the psrr bench at tt lost its operating point (DC, gmin and source stepping failed, and the model's temperature limiter reported NaN) although its power-up had reached Vref = 1.1986 V. The trim walk, which needs no operating point, ran through.
- **Cause:** the 41 npn13G2 dummies, drawn with base, emitter and collector on VSS. With them taken out of a copy of the extracted netlist the same deck converged in 2 s, with self-heating on or off. A copy with each dummy's collector or emitter left open converged as well, but a copy with the collectors on A did not.
- **Fix:** each dummy ties its base to its emitter on VSS and leaves its collector open, and the schematic lists the 41 dummies the same way. A floating collector must not get a node set, because one held near 0 V by the power-up's node sets stopped the operating point again.

### Whole circuit at the fast corner on the extracted core

- **Seen:** with the open collectors left without node sets, the psrr bench still lost its operating point at the fast corner (ff, 125 C, 3.6 V). Newton, gmin stepping, source stepping and the transient operating point all failed, with NaN on every node. A longer power-up, node sets on every device node, vntol, gmin, itl1 and srcsteps options did not help.
- **Cause:** Magic's extraction carries no instance parameters, so each extracted npn13G2 ran with the kit's default self-heating, which the schematic turns off with selft=0. With selft=0 put back on every npn13G2 of the same extracted netlist the deck converged (61.6 dB), and with it on the dummies only or on the active units only it did not.
- **Fix:** `make extracted` writes our own copy of signoff's extraction with selft=0 on each npn13G2 (`layout/selft.py`), and the whole circuit is signed off on it through the `extracted` key of the core. That netlist differs from the one that passes LVS in the core's own configuration only by the added selft=0. The core's own configuration still simulates Magic's netlist as it is, where the core bench has no operating point to lose. With that netlist the loop bench at the fast corner still converged to a dead state when the power-up's node sets held the 300 unlabelled nets inside the core, so the benches now set no node inside the core and let Newton settle it from the nodes around it. vref8, psrr, loop and noise then converged at tt, slow and fast.

## Crossings

### Injector left on at cold and high supply

- **Seen:** at -40 C and 3.6 V with wcs passives, the start-up injector stayed on after the core had started. With ff MOS it sank 1.48 uA from VG, OUT1 sat at 0.15 V, Vref stayed 35 mV high whatever the code, and the loop gain was -15 dB. With ss MOS it sank 0.94 uA, the loop gain fell to 65 dB, settling took 55.5 us and the trim walk read steps from -0.18 to 13.1 mV.
- **Cause:** the injector stops only while twice the sense copy exceeds the reference XMPR. The reference rises with VDD and at cold, and the sense copy follows the PTAT core current, which is lowest at cold with wcs resistors. There twice the sense copy is 0.84 (ff) and 0.88 (ss) of the reference, against 1.77 at tt.
- **Fix:** the sense mirror XMSM is four copies of the sense diode instead of two, so the sense side is 1.7 times the reference or more at both crossings and the injection stops near a quarter of the core current at tt. With it, Vref at code 8 at ff MOS, -40 C, 3.6 V and wcs is 1.2025 V, and start-up at ss MOS at that crossing settles in 29.2 us. Start-up at the sign-off corners now settles in 25.7 us (tt), 32.0 us (slow) and 30.1 us (fast), against 17.9 to 24.9 us before.

### Operating point at the hot crossings

- **Seen:** at ff MOS, 125 C, 3.6 V with wcs passives and at ss MOS, 125 C, 3.0 V with bcs passives, vref8, loop and psrr lost their operating point (singular matrix, or Newton, gmin and source stepping failing), on the circuits of commits 277507d, 31a5205 and 00f756c. Once, at ss_bcs_hot, ngspice's transient fallback settled in another state and psrr printed 42.0 dB.
- **Cause:** not found. Copies of the decks with vntol=1e-5 or reltol=1e-3 did not converge either at 00f756c's ss_bcs_hot. The transient benches show the circuit in regulation at both crossings.
- **Fix:** the benches now fail a run in which ngspice falls back to its transient operating point, so no figure comes from another state. A second try with node sets on every net converges at ff_wcs_hot, and for psrr and vref8 at ss_bcs_hot. The loop bench at ss_bcs_hot still finds no operating point, so the loop's stability there is shown by a current step into VG (Crossings, section Loop stability from a step response).

### Power-up overshoot at the crossings

- **Seen:** on the start-up circuit of commit 277507d, Vref overshot to between 2.06 and 2.79 V near the end of the 10 us ramp at every crossing, worst at ss MOS, -40 C and 3.6 V with wcs passives.
- **Cause:** the one of design review R13. VG lags VDD while the OTA, biased from the core, has no current yet.
- **Fix:** VG and OUT1 are held through the ramp. On commit 31a5205 the largest overshoot over the crossings is 2.26%, at ff MOS and -40 C, where the injector stays on.

### Operating point at the hot crossings lost again

- **Seen:** with the rebuilt start-up circuit, vref8, loop and psrr found no operating point at ff MOS, 125 C, 3.6 V with wcs passives and at ss MOS, 125 C, 3.0 V with bcs passives, either from the power-up's node sets or from node sets on every net, on commits 2988a7b and 1d82be4. The PMOS output stage had made them converge there on the first try.
- **Cause:** not found. A copy of the vref8 deck at ss_bcs_hot converged with the earlier start-up circuit, with none, and with only the new one's reference, and did not with its comparators, latches and detector in place. It did not converge with ten times the iteration limit either.
- **Fix:** none yet. The three benches are not measured at those crossings, and the startup and loop_step transients there settle (Crossings). The sign-off corners converge for every bench.

## Model bench

Met while the model's block benches were written, in `signoff sim signoff/hantap.toml model --corner tt --samples 0`.

### OTA offset by a servo loop

- **Seen:** the first OTA bench held the mirror current at its target with a behavioural servo on the OTA input. The operating point fell back to ngspice's transient operating point at 27 C for one mismatch draw in four, and for the nominal OTA once the mirror fault was applied.
- **Cause:** the servo closed a loop around the OTA's DC gain near 1e5, and Newton from a cold start could not find the working point of both stages together.
- **Fix:** the OTA output is held at the gate level that the mirror bench finds for the branch current, and the input difference is swept from -5 to 5 mV. The offset is where the output current into that level changes sign, and the gain comes from a second sweep 20 mV higher. No loop is left to solve.

### Mismatch draws in one deck

- **Seen:** fifty OTA copies in one deck with one input sweep had not finished after 10 minutes, where one copy takes about half a second.
- **Fix:** each OTA draw is a run of its own with its own seed. The npn and resistor draws, which need only an operating point, stay as fifty copies in one deck.

### Transistor Vref by operating point

- **Seen:** an operating point for each code, started from the state of code 8 with the code sources altered, ran for 9 minutes without finishing the first code.
- **Cause:** a new code flips level-shifter latches in the decoder, which Newton has to find from the old state.
- **Fix:** the model bench first walked the codes through the pins in a transient, as the trim bench did. It now takes them as operating points in the same way as the trim bench (see Operating points of every code).

## Co-simulation of the trim logic

- **Seen:** the first walk with hantap_trim in d_cosim stopped with `Error: time reversal` from the Icarus shim at 22 us.
- **Cause:** ngspice cut back a time step that Icarus had already run past, and Icarus cannot go back.
- **Fix:** d_cosim delays the logic outputs by 100 ns, more than the longest time step of any walk (the print step, at most 50 ns). Each code then lands 100 ns after its clock edge, which the 20 us windows do not notice. ngspice also lowers trtol from 7 to 1 when XSPICE devices are present, so the walk sets `xtrtol=7` to step the analog part as the other benches do.
