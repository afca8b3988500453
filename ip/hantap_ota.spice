.subckt hantap_ota VDD VSS INP INN VG IBIAS OUT1 RUN PD

* BIAS INPUT
* IBIAS rises and falls with VG. Its nodes carry small gates only, so their poles sit in
* the megahertz range.
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=3.2u l=4u         ; 1 uA, gm/ID 10
XMNP VBP IBIAS VSS VSS sg13_hv_nmos w=1.6u l=4u           ; 0.5 uA into the PMOS diode
XMPB VBP VBP VDD VDD sg13_hv_pmos w=1u l=4u               ; gm/ID 5

* SINK REFERENCE
* Every NMOS sink is a stack of four L = 16 um devices, which acts as one device of
* L = 64 um. The sinks set most of the random offset, so they take area at a vdsat that the
* fold nodes allow.
XMPS VBNS VBP VDD VDD sg13_hv_pmos w=2u l=4u              ; 1 uA, charges the large sink gates quickly
XMNR1 VBNS VBNS nr1 VSS sg13_hv_nmos w=24u l=16u           ; sink density
XMNR2 nr1 VBNS nr2 VSS sg13_hv_nmos w=24u l=16u
XMNR3 nr2 VBNS nr3 VSS sg13_hv_nmos w=24u l=16u
XMNR4 nr3 VBNS VSS VSS sg13_hv_nmos w=24u l=16u
XMZV VBNS PD VSS VSS sg13_hv_nmos w=0.3u l=1u             ; power-down: the stack alone empties its gates slowly, and XMNL drew 85 nA 50 us later

* CASCODE BIAS
XMPK VBNC VBP VDD VDD sg13_hv_pmos w=0.5u l=4u            ; 0.25 uA
XMNK1 VBNC VBNC nk1 VSS sg13_hv_nmos w=0.55u l=8u         ; gm/ID 4, puts the fold nodes near 0.5 V
XMNK2 nk1 VBNC nk2 VSS sg13_hv_nmos w=0.55u l=8u
XMNK3 nk2 VBNC nk3 VSS sg13_hv_nmos w=0.55u l=8u
XMNK4 nk3 VBNC VSS VSS sg13_hv_nmos w=0.55u l=8u

* PMOS CASCODE BIAS
* A strong-inversion diode one cascode VSG plus 0.2 to 0.4 V below VDD, which leaves the
* mirror near the edge of saturation and OUT1 room up to one output VSG below VDD.
XMNQ1 VBPC VBNS nq1 VSS sg13_hv_nmos w=15.6u l=16u         ; 0.64 uA, a sink stack
XMNQ2 nq1 VBNS nq2 VSS sg13_hv_nmos w=15.6u l=16u
XMNQ3 nq2 VBNS nq3 VSS sg13_hv_nmos w=15.6u l=16u
XMNQ4 nq3 VBNS VSS VSS sg13_hv_nmos w=15.6u l=16u
XMPQ VBPC VBPC VDD VDD sg13_hv_pmos w=2u l=16u            ; gm/ID 3.5

* TAIL
* The tail follows the sink gates, so that the pair never outruns the sinks while the sink
* gates charge at start-up.
XMNT1 VBT VBNS nt1 VSS sg13_hv_nmos w=6.7u l=16u           ; 0.25 uA, a sink stack
XMNT2 nt1 VBNS nt2 VSS sg13_hv_nmos w=6.7u l=16u
XMNT3 nt2 VBNS nt3 VSS sg13_hv_nmos w=6.7u l=16u
XMNT4 nt3 VBNS VSS VSS sg13_hv_nmos w=6.7u l=16u
XMPTD VBT VBT VDD VDD sg13_hv_pmos w=1u l=4u
XMPT TAIL VBT VDD VDD sg13_hv_pmos w=4u l=4u              ; 1 uA

* INPUT PAIR
* Bulk at TAIL. With the wells on VDD, supply ripple reached the pair through its wells and
* held the rejection near 36 dB at 10 kHz.
XMP1 FOLDP INP TAIL TAIL sg13_hv_pmos w=110u l=8u ng=11   ; gm/ID 20 at 0.5 uA, 880 um2 for 0.2 mV sigma
XMP2 FOLDN INN TAIL TAIL sg13_hv_pmos w=110u l=8u ng=11

* FOLDING SINKS
XMNS11 FOLDP VBNS ns11 VSS sg13_hv_nmos w=19.2u l=16u      ; 0.8 uA, gm/ID 7.5
XMNS12 ns11 VBNS ns12 VSS sg13_hv_nmos w=19.2u l=16u
XMNS13 ns12 VBNS ns13 VSS sg13_hv_nmos w=19.2u l=16u
XMNS14 ns13 VBNS VSS VSS sg13_hv_nmos w=19.2u l=16u
XMNS21 FOLDN VBNS ns21 VSS sg13_hv_nmos w=19.2u l=16u
XMNS22 ns21 VBNS ns22 VSS sg13_hv_nmos w=19.2u l=16u
XMNS23 ns22 VBNS ns23 VSS sg13_hv_nmos w=19.2u l=16u
XMNS24 ns23 VBNS VSS VSS sg13_hv_nmos w=19.2u l=16u

* NMOS CASCODES
XMNC1 OUT1 VBNC FOLDP VSS sg13_hv_nmos w=8.8u l=4u        ; 0.3 uA, gm/ID 20
XMNC2 MIRROR VBNC FOLDN VSS sg13_hv_nmos w=8.8u l=4u

* PMOS MIRROR
* Low-voltage cascode: the mirror gates hang on the cascode drain and the cascodes on
* VBPC, so OUT1 can sit one output VSG below VDD.
XMPM11 pm11 MIRROR VDD VDD sg13_hv_pmos w=7u l=8u         ; 0.3 uA, gm/ID 8, two in series for area
XMPM12 pm12 MIRROR pm11 VDD sg13_hv_pmos w=7u l=8u
XMPM21 pm21 MIRROR VDD VDD sg13_hv_pmos w=7u l=8u
XMPM22 pm22 MIRROR pm21 VDD sg13_hv_pmos w=7u l=8u
XMPC1 OUT1 VBPC pm12 pm12 sg13_hv_pmos w=10u l=8u         ; gm/ID 12, own well
XMPC2 MIRROR VBPC pm22 pm22 sg13_hv_pmos w=10u l=8u

* OUTPUT STAGE
* A PMOS common-source stage, so that above the dominant pole the Miller capacitor makes
* it a diode from VDD and VG follows the supply, as the gates of the core sources need.
* The bias rises as VG falls, so a plain mirror load would close a positive loop around VG.
* XRL degenerates the load to a quarter of that, where the plain load cost 13 degrees of
* phase margin.
XMPW OUT1 RUN VG VDD sg13_hv_pmos w=1u l=1u               ; OUT1 on VG until RUN, so XMPO is a diode that sets VG at start-up
XMPO VG OUT1 VDD VDD sg13_hv_pmos w=5u l=1u               ; 2 uA, gm/ID 10
XMNL VG VBNS nl VSS sg13_hv_nmos w=26u l=4u               ; 2 uA load, gm/ID 16
XRL nl VSS VSS rppd w=0.5u l=192u                         ; 100 kOhm

* COMPENSATION
* Cc sets the loop crossover near 200 kHz, where the core's string adds about 25 degrees
* of lag.
XRZ OUT1 zero VSS rppd w=0.5u l=192u                      ; 100 kOhm, twice 1/gm of XMPO
XCC zero VG cap_cmim w=51.6u l=51.6u                      ; 4 pF

.ends
