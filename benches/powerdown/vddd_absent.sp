hantap power-up with VDDD absent

* VDDD, and so PD and the TRIM pins, held at 0 V while VDD ramps from zero in 10 us. The
* PD shifter powers up low, so the part runs, at code 8 from the TRIM shifters' skew. The
* wake-up is counted from the ramp's end to the last time Vref lies outside 1% of its
* value 60 us later. A part that stays down, or settles more than 5% (60 mV at Vdes, the
* startup_level bar) from Vdes, gets the whole 60 us.

.include ../../ip/hantap.spice
.include ../vdes.spice
.csparam vdes_c = {vdes}

VVDD vdd 0 PWL(0 0 10u {vdd})
VVDDD vddd 0 0
RPD 0 pd 1k
RTRIM3 0 trim3 1k
RTRIM2 0 trim2 1k
RTRIM1 0 trim1 1k
RTRIM0 0 trim0 1k

XDUT vdd vddd 0 trim3 trim2 trim1 trim0 pd vref hantap
XLOAD vref 0 cap_cmim w=57.7u l=57.7u     ; the 5 pF load of the specification

.control
set num_threads=1
* Largest step 200 ns, as in the powerdown bench, at the sign-off's reltol of 1e-4: at
* 1e-3 this run stopped with a too-small timestep at slow and fast.
tran 50n 70u 0 200n uic
meas tran vref_end find v(vref) at=70u
let final = vref_end
let after = time ge 10u
let w = vecmax(after * time * (abs(v(vref) - final) gt 0.01 * final)) - 10u
let w = (w gt 0) * w * 1e6
if abs(final - vdes_c) > 0.05 * vdes_c
  echo "no running level: Vref ends at $&final V"
  let w = 60
end
let error = (final - vdes_c) * 1e3
echo "vref_end_v = $&final"
echo "level_error_mv = $&error"
echo "wake_us = $&w"
.endc

.end
