.subckt hantap_startup VDD VSS VG OUT1 IBIAS RUN PD

* POWER-DOWN
* PD (VDD level, high for power-down) sets the supply latch to holding, so VG and OUT1 are
* held at VDD as after a ramp, and turns off the detector stack, the reference with its
* trickles and cascode, the OTA's supply bias and its bias input. TRK is the supply of the
* parts that PD turns off.
XMDI PDB PD VDD VDD sg13_hv_pmos w=0.3u l=1u
XMDJ PDB PD VSS VSS sg13_hv_nmos w=0.3u l=1u
XMZ TRK PD VDD VDD sg13_hv_pmos w=4u l=2u              ; carries the held state's OTA bias and the trickles
XMZK TRK PD VSS VSS sg13_hv_nmos w=0.3u l=1u           ; TRK at VSS, so the trickles stop
XMZR RD PDB VDD VDD sg13_hv_pmos w=0.5u l=0.45u         ; every reference copy off
XMZB BA PD VSS VSS sg13_hv_nmos w=0.3u l=1u            ; and the npn pair and XMSB, which BA floating near 0.56 V would turn on
XMZQ QG PD VSS VSS sg13_hv_nmos w=0.3u l=1u            ; the pair's cascode off
XMZC QC PD VSS VSS sg13_hv_nmos w=0.3u l=1u            ; left floating, QC stalled the powerdown deck at fast as PD fell
XMZI IBIAS PD VSS VSS sg13_hv_nmos w=0.3u l=1u          ; the OTA's bias input off
* DLYB holds the latch for a few us after PD falls, while the reference and the OTA's
* supply bias come up, so that the release finds them running as after a ramp. Released
* at once, the OTA's empty sink gates let Vref peak 45% high at fast. DLY rides up with
* VDD in a ramp, so a power-up is not delayed.
XMYC DLY PD VSS VSS sg13_hv_nmos w=0.3u l=1u
XMYR DLY RD VDD VDD sg13_hv_pmos w=0.5u l=8u            ; a quarter of the reference, like XMRM
XCDL DLY VDD cap_cmim w=14u l=14u                       ; 0.3 pF: 2.1 us at fast
XMYI DLYB DLY VDD VDD sg13_hv_pmos w=0.3u l=1u
XMYJ DLYB DLY VSS VSS sg13_hv_nmos w=0.3u l=1u
XMZH HOLDB DLYB VSS VSS sg13_hv_nmos w=0.3u l=4u        ; five times XMPI's W/L, so the latch flips to holding
XMZS STACK DLYB VSS VSS sg13_hv_nmos w=0.3u l=1u        ; the stack's copies off while its supply is gone
XMZL LOW PDB VDD VDD sg13_hv_pmos w=0.3u l=1u           ; the comparators read a stopped core
XMZT STOP PDB VDD VDD sg13_hv_pmos w=0.3u l=1u

* REFERENCE
* A small copy of the core's PTAT law, one npn13G2 against eight with an rppd resistor, so
* that every threshold below follows the core current over corners and temperature (the
* reference carries 0.27 to 0.31 of the core current over the corners and crossings).
XMRD RD RD VDD VDD sg13_hv_pmos w=2u l=8u              ; 0.6 uA at 27 C
XMRA BA RD VDD VDD sg13_hv_pmos w=2u l=8u
XMPX BA HOLDB TRK VDD sg13_hv_pmos w=0.3u l=20u        ; trickle while held, so the reference runs before the hold lets go
XMPY BA VSS TRK VDD sg13_hv_pmos w=0.3u l=200u         ; a smaller one always, so the reference has no zero-current state
XQA BA BA VSS VSS npn13G2 Nx=1 selft=0
XQB0 QC BA RE VSS npn13G2 Nx=1 selft=0
XQB1 QC BA RE VSS npn13G2 Nx=1 selft=0
XQB2 QC BA RE VSS npn13G2 Nx=1 selft=0
XQB3 QC BA RE VSS npn13G2 Nx=1 selft=0
XQB4 QC BA RE VSS npn13G2 Nx=1 selft=0
XQB5 QC BA RE VSS npn13G2 Nx=1 selft=0
XQB6 QC BA RE VSS npn13G2 Nx=1 selft=0
XQB7 QC BA RE VSS npn13G2 Nx=1 selft=0
XRW RE VSS VSS rppd w=0.5u l=207u                       ; 108 kOhm, four times Rk at code 8

* PAIR CASCODE
* XMCP takes up the supply above the pair's collectors, which settle at 0.3 to 0.5 V, so
* QB see at most about 0.8 V and never the 1.5 V limit of npn13G2. Its gate is a long diode on a quarter of the reference.
* XMSB starts the reference while QG is still empty. It conducts only while the pair holds
* QC a threshold below BA, so it can never lift QC.
XMCP RD QG QC VSS sg13_hv_nmos w=10u l=1u                 ; weak inversion, so QC sits a VGS below QG
XMRC QG RD VDD VDD sg13_hv_pmos w=0.5u l=8u
XMDC QG QG VSS VSS sg13_hv_nmos w=0.3u l=16u              ; QG near 1.0 to 1.3 V
XMSB RD BA QC VSS sg13_hv_nmos w=5u l=1u

* SENSE COPY
XMS SENSE VG VDD VDD sg13_hv_pmos w=12u l=8u             ; half a core unit, 1 uA when the core runs
XMSD SENSE SENSE VSS VSS sg13_hv_nmos w=2u l=4u
XMRT SENSE RD VDD VDD sg13_hv_pmos w=0.3u l=16u            ; a trickle that holds SENSE near threshold, so the copies answer at once

* COMPARATORS
* LOW is high while the core runs below about 12% of its working current, STOP below
* about 15%.
XMRH LOW RD VDD VDD sg13_hv_pmos w=1u l=8u
XMSH LOW SENSE VSS VSS sg13_hv_nmos w=3.6u l=4u
XMRL STOP RD VDD VDD sg13_hv_pmos w=0.5u l=8u
XMSL STOP SENSE VSS VSS sg13_hv_nmos w=1.55u l=4u

XMPO1 ALIVE LOW VDD VDD sg13_hv_pmos w=0.3u l=2u
XMNO1 ALIVE LOW VSS VSS sg13_hv_nmos w=0.3u l=2u

* SUPPLY DETECTOR
* The stack runs always, except in power-down. It holds HOLD low above the release level,
* 2.4 V at 27 C (2.0 to 2.7 V over the corners and crossings), and lets the arming current
* pull HOLD up again below the re-arm level, 1.5 V at 27 C (1.3 to 1.6 V). The latch's own
* pull-up adds to the arming current while holding, which gives the hysteresis.
XMDP STACK STACK TRK VDD sg13_hv_pmos w=0.3u l=15u
XMDN STACK STACK VSS VSS sg13_hv_nmos w=0.3u l=8u
XMDM HOLD STACK VSS VSS sg13_hv_nmos w=2.4u l=8u           ; eight copies of the stack current
XMRM HOLD RD VDD VDD sg13_hv_pmos w=0.5u l=8u              ; arming current, a quarter of the reference
XMPL HOLD HOLDB VDD VDD sg13_hv_pmos w=0.3u l=10u          ; about 1 uA while holding
XMPI HOLDB HOLD VDD VDD sg13_hv_pmos w=0.3u l=20u
XMNI HOLDB HOLD VSS VSS sg13_hv_nmos w=1u l=1u
XCUP HOLD VDD cap_cmim w=4u l=4u                           ; 24 fF, so HOLD rises with a fast supply edge
XCDN HOLDB VSS cap_cmim w=4u l=4u

* RUN LATCH
* Set once the injector has faded out with the core alive, cleared by the hold. While it
* is clear the OTA takes the start-up bias and its output stage is a diode.
XMPR1 RUN RUNB VDD VDD sg13_hv_pmos w=0.3u l=4u
XMNR1 RUN RUNB VSS VSS sg13_hv_nmos w=0.3u l=4u
XMPR2 RUNB RUN VDD VDD sg13_hv_pmos w=0.3u l=4u
XMNR2 RUNB RUN VSS VSS sg13_hv_nmos w=0.3u l=4u
XMNS1 RUNB ALIVE rs1 VSS sg13_hv_nmos w=1u l=1u
XMNS2 rs1 FADED rs2 VSS sg13_hv_nmos w=1u l=1u
XMNS3 rs2 HOLDB VSS VSS sg13_hv_nmos w=1u l=1u
XMNC RUN HOLD VSS VSS sg13_hv_nmos w=1u l=1u               ; clear
XCRUN RUN VSS cap_cmim w=4u l=4u                           ; powers up clear
XCRUNB RUNB VDD cap_cmim w=4u l=4u

* RE-ARM
* A core that stops after it ran sets the hold again, which clears RUN, so every restart
* is a power-up from the held state.
XMPN1 NSTOP RUN VDD VDD sg13_hv_pmos w=0.3u l=2u
XMPN2 NSTOP STOP VDD VDD sg13_hv_pmos w=0.3u l=2u
XMNN1 NSTOP RUN nn VSS sg13_hv_nmos w=0.3u l=2u
XMNN2 nn STOP VSS VSS sg13_hv_nmos w=0.3u l=2u
XMPSET HOLD NSTOP VDD VDD sg13_hv_pmos w=2u l=1u           ; outweighs the stack at 3.6 V

* HOLD
* VG and OUT1 are held at VDD, so the core sources and the OTA's PMOS output stay off.
XMPH VG HOLDB VDD VDD sg13_hv_pmos w=1u l=1u               ; tens of uA against the OTA's load
XMPG OUT1 HOLDB VDD VDD sg13_hv_pmos w=1u l=1u             ; carries the Miller current of XCC

* INJECTOR
* What is left of a reference copy after the sense copy, mirrored three times onto VG. It
* fades out as the core passes about half its current. FADED rises once KICK can no longer
* drive the injector, and RUN or the hold then shut it off for good.
XMRI KICK RD VDD VDD sg13_hv_pmos w=2.2u l=8u
XMSK KICK SENSE VSS VSS sg13_hv_nmos w=2.2u l=4u
XMKD KICK KICK VSS VSS sg13_hv_nmos w=0.5u l=2u
XMKI VG KICK VSS VSS sg13_hv_nmos w=1.5u l=2u
XMKH KICK HOLD VSS VSS sg13_hv_nmos w=0.3u l=1u
XMKR KICK RUN VSS VSS sg13_hv_nmos w=0.3u l=1u
XMKS FADED KICK VSS VSS sg13_hv_nmos w=0.5u l=2u          ; a copy of the injector's own gate
XMRF FADED RD VDD VDD sg13_hv_pmos w=0.5u l=8u              ; against a small pull-up

* OTA BIAS
* The OTA is biased from the supply while held, from about 1.2 V of the ramp, so that its
* large sink gates are charged when the hold lets go. Four reference copies keep it biased
* until RUN.
XMPBH IBIAS HOLDB TRK VDD sg13_hv_pmos w=0.3u l=8u
XMRB boost RD VDD VDD sg13_hv_pmos w=8u l=8u
XMPB IBIAS RUN boost VDD sg13_hv_pmos w=2u l=1u

.ends hantap_startup
