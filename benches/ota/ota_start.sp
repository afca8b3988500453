hantap_ota pull-up against a start-up pull-down on VG
* corner.inc is a copy of one of corner_tt.inc, corner_slow.inc, corner_fast.inc
.include corner.inc
.include hantap_ota.spice

* OTA WITH ITS BIAS COPY
XOTA vdd 0 inp inn vg ibias out1 vdd 0 hantap_ota
VDD vdd 0 {vsupply}
XMUB bias vg vdd vdd sg13_hv_pmos w=12u l=8u ng=3
VIBIAS bias ibias 0

* INPUTS
* INP sits 50 mV above INN, so the OTA pulls VG up as hard as it can.
VINN inn 0 {vcm}
VINP inp 0 {vcm + 0.05}

* VG FORCED BELOW VDD
VVG vg vdd 0

.control
set num_threads=1
option reltol=1e-4
save i(vvg) i(vibias) vg vdd
dc VVG -1.5 0 0.1
let pullup_ua = i(vvg) * 1e6
let ibias_ua = i(vibias) * 1e6
let below_vdd = v(vdd) - v(vg)
print below_vdd pullup_ua ibias_ua
.endc
.end
