hantap_ota loop gain, gain and offset with a replica core load
* corner.inc is a copy of one of corner_tt.inc, corner_slow.inc, corner_fast.inc
.include corner.inc
.include hantap_ota.spice

* OTA
XOTA vdda 0 inp inn vg ibias out1 vdda 0 hantap_ota
VDDA vdda 0 {vsupply}

* REPLICA CORE UNITS
VDDL vddl 0 {vsupply}
XMU1 drain vg vddl vddl sg13_hv_pmos w=24u l=8u ng=3
XMU2 rest vg vddl vddl sg13_hv_pmos w=24u l=8u ng=3
XMU3 rest vg vddl vddl sg13_hv_pmos w=24u l=8u ng=3
XMU4 rest vg vddl vddl sg13_hv_pmos w=24u l=8u ng=3
XMU5 rest vg vddl vddl sg13_hv_pmos w=24u l=8u ng=3
XMU6 rest vg vddl vddl sg13_hv_pmos w=24u l=8u ng=3
VREST rest 0 0.7

* BIAS COPY INTO IBIAS
XMUB bias vg vddl vddl sg13_hv_pmos w=12u l=8u ng=3
VIBIAS bias ibias 0

* FEEDBACK RESISTOR AND INPUTS
* The resistor returns to a source below the common mode, so the unit runs at its
* corner current with INP at the common mode.
XRK inp bottom 0 rppd w=1u l=104u
VBOTTOM bottom 0 {vcm - iunit * 27k}
XRN inn common 0 rppd w=1u l=38.5u
VCM common 0 {vcm}

* LOOP BREAK
* Current injection at the drain of the unit, whose impedance is far above that of the
* resistor and the INP gate. A series voltage at INP reads wrong above 300 kHz, where
* the input pair gate draws a current comparable to the one in the resistor.
VBREAK drain inp dc 0
IINJ 0 inp dc 0 ac 1

.nodeset v(vg)={vsupply - 0.9} v(ibias)=0.8

.control
set num_threads=1
option reltol=1e-4
save vg inp inn ibias vdda i(vdda) i(vibias) i(vbreak) xota.out1 xota.foldp xota.foldn xota.tail xota.vbp xota.vbnc xota.vbns xota.mirror
op
let offset_mv = (v(inp) - v(inn)) * 1000
let iota_ua = -i(vdda) * 1e6
let ibias_ua = i(vibias) * 1e6
let vg_below_vdd = v(vdda) - v(vg)
echo "result offset_mv $&offset_mv iota_ua $&iota_ua ibias_ua $&ibias_ua vg_below_vdd $&vg_below_vdd"
print offset_mv iota_ua ibias_ua vg_below_vdd v(vg) v(inp) v(xota.out1) v(xota.foldp) v(xota.foldn) v(xota.tail) v(xota.vbp) v(xota.vbnc) v(xota.vbns) v(xota.mirror)

* HEADROOM OF THE CURRENT SOURCES
* A stack is checked on its top device, which takes the excess drain voltage.
foreach dev xmpt.nsg13_hv_pmos xmpo.nsg13_hv_pmos xmpm11.nsg13_hv_pmos xmpm12.nsg13_hv_pmos xmpm21.nsg13_hv_pmos xmpm22.nsg13_hv_pmos xmns11.nsg13_hv_nmos xmns21.nsg13_hv_nmos xmnc1.nsg13_hv_nmos xmnc2.nsg13_hv_nmos xmpc1.nsg13_hv_pmos xmpc2.nsg13_hv_pmos xmp1.nsg13_hv_pmos xmp2.nsg13_hv_pmos xmno.nsg13_hv_nmos xmpk.nsg13_hv_pmos xmps.nsg13_hv_pmos xmnp.nsg13_hv_nmos
  let vds = abs(@n.xota.{$dev}[vds])
  let vdss = abs(@n.xota.{$dev}[vdss])
  let margin = vds - vdss
  let id_ua = abs(@n.xota.{$dev}[ids]) * 1e6
  echo "headroom $dev vds $&vds vdsat $&vdss margin $&margin id_ua $&id_ua"
end

ac dec 40 1 1e9
let loop = -i(vbreak) / (i(vbreak) + 1)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let ota_db = db(v(vg) / (v(inp) - v(inn)))
meas ac dc_loop_db find loop_db at=1
meas ac ota_gain_db find ota_db at=1
meas ac crossover_hz when loop_db=0
meas ac phase_at_crossover find loop_phase when loop_db=0
meas ac f180_hz when loop_phase=-180
meas ac ota_10k find ota_db at=10e3
meas ac ota_ugf when ota_db=0
meas ac loop_10k find loop_db at=10e3
let beta_db = loop_db - ota_db
meas ac beta_1k find beta_db at=1e3
meas ac gain_margin_db find loop_db when loop_phase=-180
let pm_deg = 180 + phase_at_crossover
print pm_deg
echo "result ota_gain_db $&ota_gain_db crossover_hz $&crossover_hz pm_deg $&pm_deg dc_loop_db $&dc_loop_db gain_margin_db $&gain_margin_db f180_hz $&f180_hz"
.endc
.end
