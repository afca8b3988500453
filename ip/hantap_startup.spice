.subckt hantap_startup VDD VSS VG OUT1 IBIAS

* SUPPLY DETECTOR
* A latch that powers up holding, and a diode stack that releases it once VDD passes about
* 2.1 V at 27 C (1.5 to 2.5 V over the corners on a slow ramp, up to 2.8 V within a 10 us
* ramp). The stack is switched off with the hold, so the detector then draws only leakage,
* and a supply dip does not set the hold again unless VDD falls to near zero.
XMPL HOLD HOLDB VDD VDD sg13_hv_pmos w=0.3u l=10u        ; latch pull-up, about 1 uA that the stack must beat
XMNL HOLD HOLDB VSS VSS sg13_hv_nmos w=0.3u l=2u         ; keeps HOLD low once released
XMPI HOLDB HOLD VDD VDD sg13_hv_pmos w=0.3u l=20u        ; weak, so the latch powers up holding
XMNI HOLDB HOLD VSS VSS sg13_hv_nmos w=1u l=1u
XCUP HOLD VDD cap_cmim w=4u l=4u                         ; 24 fF, so the latch powers up holding at a fast ramp
XCDN HOLDB VSS cap_cmim w=4u l=4u                        ; 24 fF, so the latch powers up holding at a fast ramp
XMST TOP HOLDB VDD VDD sg13_hv_pmos w=1u l=1u            ; stack switch, open after release
XMDP STACK STACK TOP TOP sg13_hv_pmos w=0.3u l=15u       ; near 1 uA per 1/10, where VSG barely moves with temperature
XMDN STACK STACK VSS VSS sg13_hv_nmos w=0.3u l=8u
XMDM HOLD STACK VSS VSS sg13_hv_nmos w=2.4u l=8u         ; eight copies of the stack current against the latch

* HOLD
* VG and OUT1 are held at VDD, so the core sources and the OTA's PMOS output stay off
* through the ramp.
XMPH VG HOLDB VDD VDD sg13_hv_pmos w=1u l=1u             ; switch, tens of uA against the ramp current of VG
XMPG OUT1 HOLDB VDD VDD sg13_hv_pmos w=1u l=1u           ; switch, carries the Miller current of XCC

* SENSE COPY
XMS SENSE VG VDD VDD sg13_hv_pmos w=3u l=8u              ; an eighth of a core unit, 0.25 uA when the core runs
XMSD SENSE SENSE VSS VSS sg13_hv_nmos w=1u l=4u
XMSM KICK SENSE VSS VSS sg13_hv_nmos w=4u l=4u           ; four times the copy, so the injector stops near a quarter of the core current

* REFERENCE
XMPR KICK VSS VDD VDD sg13_hv_pmos w=0.3u l=100u         ; 0.2 to 0.4 uA over the corners
XMKH KICK HOLD VSS VSS sg13_hv_nmos w=0.3u l=1u          ; no injection while held

* INJECTOR
* A mirror of what is left of the reference after the sense copy, so the injector is
* limited to 4 to 8 uA and fades as the core comes up. It must stay stronger than the OTA's
* PMOS output until the OTA, biased below while the injector runs, holds the loop.
XMKD KICK KICK VSS VSS sg13_hv_nmos w=0.5u l=4u          ; moderate inversion at 0.25 uA
XMKI VG KICK VSS VSS sg13_hv_nmos w=10u l=4u             ; twenty copies

* OTA BIAS WHILE INJECTING
* A copy of the injector current biases the OTA until the core runs, so that the OTA holds
* the loop through the start rather than waking late with its integrator wound up.
XMKO KICKP KICK VSS VSS sg13_hv_nmos w=0.5u l=4u         ; one injector copy
XMPKD KICKP KICKP VDD VDD sg13_hv_pmos w=1u l=4u
XMPKB IBIAS KICKP VDD VDD sg13_hv_pmos w=7u l=4u          ; seven copies into the OTA bias

.ends hantap_startup
