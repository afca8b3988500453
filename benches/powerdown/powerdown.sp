hantap power-down, wake-up and supply sags while powered down

* Three transients from zero at code 8, each with its own supply and PD waveforms:
*   pd      power-up; PD high at 40 us for 60 us, then low; a 1 us PD pulse at 160 us
*   ramp    PD high through the supply ramp, released 20 us after its end
*   sag     power-up; PD high at 40 us; VDD down to 1.2 V at 50 us for 20 us and back in
*           10 us, with PD falling as the supply starts to recover; the same again from
*           131 us, back in 1 us
* Each wake-up is counted from PD falling to the last time in the next 60 us that Vref
* lies outside 1% of the level of the pd run before its PD, and its overshoot is Vref's
* peak in those 60 us above that level. The supply current is read 50 us after PD rises
* in the pd run and over the last 5 us before PD falls in the ramp run. Each run writes
* the collector and emitter nets of every npn13G2 to npn_RUN.txt, whose largest
* collector-emitter voltages the bench's post step prints. Power-up with VDDD absent is the
* bench vddd_absent.

.include ../../ip/hantap.spice
.include ../vdes.spice

* WAVEFORMS
* alterparam sets these for each run. Times past the run's end leave a segment unused.
.param pd_start = 0       ; 1: PD high from the start, ramping with VDDD
.param on1 = 40u          ; PD rises
.param off1 = 100u        ; PD falls
.param on2 = 160u         ; and again
.param off2 = 161u
.param sag1 = 1           ; VDD starts to fall, in 1 us
.param back1 = 1.1        ; VDD starts to recover
.param rise1 = 10u        ; in this time
.param sag2 = 2
.param back2 = 2.1
.param rise2 = 1u
.param v_sag = 1.2
.csparam vdes_c = {vdes}

VVDD vdd 0 PWL(0 0 10u {vdd} {sag1} {vdd} {sag1 + 1u} {v_sag} {back1} {v_sag} {back1 + rise1} {vdd}
+ {sag2} {vdd} {sag2 + 1u} {v_sag} {back2} {v_sag} {back2 + rise2} {vdd})
VVDDD vddd_pin 0 PWL(0 0 10u {vddd})
RVDDD vddd_pin vddd 50
VPD pd_src 0 PWL(0 0 10u {pd_start * vddd} {on1} {pd_start * vddd}
+ {on1 + 0.1u} {vddd} {off1} {vddd} {off1 + 0.1u} 0
+ {on2} 0 {on2 + 0.1u} {vddd} {off2} {vddd} {off2 + 0.1u} 0)
RPD pd_src pd 1k

* Code 8 through the pins, as in the other benches
VTRIM3 trim3_src 0 PWL(0 0 10u {vddd})
RTRIM3 trim3_src trim3 1k
RTRIM2 0 trim2 1k
RTRIM1 0 trim1 1k
RTRIM0 0 trim0 1k

XDUT vdd vddd 0 trim3 trim2 trim1 trim0 pd vref hantap
XLOAD vref 0 cap_cmim w=57.7u l=57.7u     ; the 5 pF load of the specification

.control
set num_threads=1
* Largest step 200 ns, as in the startup bench, at the sign-off's reltol of 1e-4: at 1e-3
* the runs stopped with a too-small timestep as PD fell at the crossings fast_hot_low and
* ff_wcs_hot.
let window = 60u
set wr_vecnames
set wr_singlescale
set npn = ( v(xdut.a) v(xdut.xcore.e2) v(xdut.xcore.n) v(xdut.xstart.ba) v(xdut.xstart.qc) v(xdut.xstart.re) )

* PD, then a 1 us pulse
tran 50n 221u 0 200n uic
wrdata pd_run.txt v(vref) v(pd) v(vdd)
wrdata npn_pd.txt $npn
meas tran vref_run find v(vref) at=39.9u
meas tran idd_pd avg i(vvdd) from=85u to=90u
meas tran vref_pd find v(vref) at=90u
set ref = "$&vref_run"
set current_pd = "$&idd_pd"
set down_pd = "$&vref_pd"
let ref = vref_run
let inw = (time ge 100.05u) * (time lt 160u)
let w = vecmax(inw * time * (abs(v(vref) - ref) gt 0.01 * ref)) - 100.05u
let p = vecmax(inw * v(vref))
set wake_pd = "$&w"
set peak_pd = "$&p"
let inw = (time ge 161.05u) * (time le 221u)
let w = vecmax(inw * time * (abs(v(vref) - ref) gt 0.01 * ref)) - 161.05u
let p = vecmax(inw * v(vref))
set wake_pulse = "$&w"
set peak_pulse = "$&p"

* PD high through the ramp
alterparam pd_start = 1
alterparam on1 = 15u
alterparam off1 = 30u
alterparam on2 = 1
alterparam off2 = 1.1
reset
tran 50n 90.05u 0 200n uic
wrdata npn_ramp.txt $npn
meas tran idd_ramp avg i(vvdd) from=25u to=30u
set current_ramp = "$&idd_ramp"
let ref = $ref
let inw = time ge 30.05u
let w = vecmax(inw * time * (abs(v(vref) - ref) gt 0.01 * ref)) - 30.05u
let p = vecmax(inw * v(vref))
set wake_ramp = "$&w"
set peak_ramp = "$&p"

* Sags to 1.2 V while powered down, back in 10 and in 1 us
alterparam pd_start = 0
alterparam on1 = 40u
alterparam off1 = 71u
alterparam sag1 = 50u
alterparam back1 = 71u
alterparam on2 = 131u
alterparam off2 = 162u
alterparam sag2 = 141u
alterparam back2 = 162u
reset
tran 50n 222.05u 0 200n uic
wrdata npn_sag.txt $npn
let ref = $ref
let inw = (time ge 71.05u) * (time lt 131u)
let w = vecmax(inw * time * (abs(v(vref) - ref) gt 0.01 * ref)) - 71.05u
let p = vecmax(inw * v(vref))
set wake_sag10 = "$&w"
set peak_sag10 = "$&p"
let inw = time ge 162.05u
let w = vecmax(inw * time * (abs(v(vref) - ref) gt 0.01 * ref)) - 162.05u
let p = vecmax(inw * v(vref))
set wake_sag1 = "$&w"
set peak_sag1 = "$&p"

* FIGURES
* compose would read "1 -2" as a difference, so each value is set alone
let wake = vector(5)
let peak = vector(5)
let current = vector(2)
let wake[0] = $wake_pd
let wake[1] = $wake_pulse
let wake[2] = $wake_ramp
let wake[3] = $wake_sag10
let wake[4] = $wake_sag1
let peak[0] = $peak_pd
let peak[1] = $peak_pulse
let peak[2] = $peak_ramp
let peak[3] = $peak_sag10
let peak[4] = $peak_sag1
let current[0] = $current_pd
let current[1] = $current_ramp
let ref = $ref
* A pd run that never ran, or settled more than 5% (60 mV at Vdes, the startup_level bar)
* from Vdes, gives no level to come back to, so every wake-up then fails.
if abs(ref - vdes_c) > 0.05 * vdes_c
  echo "no running level: Vref was $&ref V before PD rose"
  let wake = wake * 0 + window
end
let wake = (wake gt 0) * wake * 1e6
let over = (peak - ref) / ref * 100
let over = (over gt 0) * over
let current = -current * 1e6
let down = $down_pd * 1e3
echo "vref_run_v = $&ref"
echo "vref_pd_mv = $&down"
let x = current[0]
echo "idd_pd_ua = $&x"
let x = current[1]
echo "idd_pd_ramp_ua = $&x"
let x = wake[0]
echo "wake_pd_us = $&x"
let x = wake[1]
echo "wake_pulse_us = $&x"
let x = wake[2]
echo "wake_ramp_us = $&x"
let x = wake[3]
echo "wake_sag10_us = $&x"
let x = wake[4]
echo "wake_sag1_us = $&x"
let x = over[0]
echo "overshoot_pd_pct = $&x"
let x = over[1]
echo "overshoot_pulse_pct = $&x"
let x = over[2]
echo "overshoot_ramp_pct = $&x"
let x = over[3]
echo "overshoot_sag10_pct = $&x"
let x = over[4]
echo "overshoot_sag1_pct = $&x"
* The figures of the rows, the worst over the runs
let worst = vecmax(current)
echo "pd_current_ua = $&worst"
let worst = vecmax(wake)
echo "wake_us = $&worst"
let worst = vecmax(over)
echo "wake_overshoot_pct = $&worst"
.endc

.end
