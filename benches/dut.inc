.include ../ip/hantap.spice
.include vdes.spice

* PINS
* A bench drives trim<k>_src with its code at the VDDD level. The supplies ramp in a
* transient and hold their DC value elsewhere.
VVDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})
VVDDD vddd_pin 0 DC {vddd} PWL(0 0 10u {vddd})
RVDDD vddd_pin vddd 50
RTRIM3 trim3_src trim3 1k
RTRIM2 trim2_src trim2 1k
RTRIM1 trim1_src trim1 1k
RTRIM0 trim0_src trim0 1k
VPD pd_src 0 0
RPD pd_src pd 1k
VVDES vdes 0 {vdes}

XDUT vdd vddd 0 trim3 trim2 trim1 trim0 pd vref hantap
XLOAD vref 0 cap_cmim w=57.7u l=57.7u
