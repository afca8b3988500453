.subckt hantap_ota VDD VSS INP INN VG IBIAS OUT1

* BIAS INPUT
* IBIAS rises and falls with VG, so IBIAS to VBP to the output load is a local loop
* around VG. Its nodes carry small gates only, so its poles sit in the megahertz range.
* The large sink gates hang on a node of their own, where the loop never reaches.
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=3.2u l=4u         ; 1 uA, gm/ID 10
XMNP VBP IBIAS VSS VSS sg13_hv_nmos w=1.6u l=4u           ; 0.5 uA into the PMOS diode
XMPB VBP VBP VDD VDD sg13_hv_pmos w=1u l=4u               ; gm/ID 5, low vdsat for the output load

* SINK REFERENCE
* Every NMOS sink is a stack of four L = 8 um devices, which acts as one device of
* L = 32 um. The area keeps the sink share of the random offset near 0.3 mV.
XMPS VBNS VBP VDD VDD sg13_hv_pmos w=1u l=4u              ; 0.5 uA
XMNR1 VBNS VBNS nr1 VSS sg13_hv_nmos w=6u l=8u            ; gm/ID 7.5, sink density
XMNR2 nr1 VBNS nr2 VSS sg13_hv_nmos w=6u l=8u
XMNR3 nr2 VBNS nr3 VSS sg13_hv_nmos w=6u l=8u
XMNR4 nr3 VBNS VSS VSS sg13_hv_nmos w=6u l=8u

* CASCODE BIAS
XMPK VBNC VBP VDD VDD sg13_hv_pmos w=0.5u l=4u            ; 0.25 uA
XMNK1 VBNC VBNC nk1 VSS sg13_hv_nmos w=0.33u l=8u         ; gm/ID 3, puts the fold nodes near 0.6 V
XMNK2 nk1 VBNC nk2 VSS sg13_hv_nmos w=0.33u l=8u
XMNK3 nk2 VBNC nk3 VSS sg13_hv_nmos w=0.33u l=8u
XMNK4 nk3 VBNC VSS VSS sg13_hv_nmos w=0.33u l=8u

* TAIL
* The tail copies VBP rather than VG, which keeps VG loaded by the core units only.
XMPT TAIL VBP VDD VDD sg13_hv_pmos w=2u l=4u              ; 1 uA

* INPUT PAIR
* Bulk at VDD. The body effect lifts the tail at the fast corner, so the pair keeps its
* drain room above the fold nodes.
XMP1 FOLDP INP TAIL VDD sg13_hv_pmos w=110u l=8u ng=11    ; gm/ID 20 at 0.5 uA, 880 um2 for 0.2 mV sigma
XMP2 FOLDN INN TAIL VDD sg13_hv_pmos w=110u l=8u ng=11

* FOLDING SINKS
XMNS11 FOLDP VBNS ns11 VSS sg13_hv_nmos w=9.6u l=8u       ; 0.8 uA, gm/ID 7.5
XMNS12 ns11 VBNS ns12 VSS sg13_hv_nmos w=9.6u l=8u
XMNS13 ns12 VBNS ns13 VSS sg13_hv_nmos w=9.6u l=8u
XMNS14 ns13 VBNS VSS VSS sg13_hv_nmos w=9.6u l=8u
XMNS21 FOLDN VBNS ns21 VSS sg13_hv_nmos w=9.6u l=8u
XMNS22 ns21 VBNS ns22 VSS sg13_hv_nmos w=9.6u l=8u
XMNS23 ns22 VBNS ns23 VSS sg13_hv_nmos w=9.6u l=8u
XMNS24 ns23 VBNS VSS VSS sg13_hv_nmos w=9.6u l=8u

* NMOS CASCODES
XMNC1 OUT1 VBNC FOLDP VSS sg13_hv_nmos w=8.8u l=4u        ; 0.3 uA, gm/ID 20
XMNC2 MIRROR VBNC FOLDN VSS sg13_hv_nmos w=8.8u l=4u

* PMOS MIRROR
* A plain cascode mirror, because the top has more than a volt to spare at every corner
* and its self-biased cascode follows the mirror over temperature.
XMPM11 pm11 pm22 VDD VDD sg13_hv_pmos w=7u l=8u           ; 0.3 uA, gm/ID 8, two in series for area
XMPM12 pm12 pm22 pm11 VDD sg13_hv_pmos w=7u l=8u
XMPM21 pm21 pm22 VDD VDD sg13_hv_pmos w=7u l=8u
XMPM22 pm22 pm22 pm21 VDD sg13_hv_pmos w=7u l=8u
XMPC1 OUT1 MIRROR pm12 pm12 sg13_hv_pmos w=20u l=4u ng=2  ; gm/ID 18, own well
XMPC2 MIRROR MIRROR pm22 pm22 sg13_hv_pmos w=20u l=4u ng=2

* OUTPUT STAGE
XMNO VG OUT1 VSS VSS sg13_hv_nmos w=0.63u l=4u            ; 2 uA, gm/ID 4 lifts OUT1 clear of the fold nodes
XMPO VG VBP VDD VDD sg13_hv_pmos w=4u l=4u                ; 2 uA

* COMPENSATION
XRZ OUT1 zero VSS rppd w=0.5u l=288u                      ; 150 kOhm
XCC zero VG cap_cmim w=30u l=30u                          ; 1.35 pF

.ends
