* LEVEL SHIFTERS

.subckt hantap_decoder_shifter_low VDD VDDD VSS IN OUT
XMIP INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u ; VDDD inverter, only drives two gates
XMIN INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; VDDD inverter, only drives two gates
XMDT OUTB IN VSS VSS sg13_hv_nmos w=2u l=0.45u ; wide, beats the latch PMOS with 1.08 V on its gate
XMDC OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u ; wide, beats the latch PMOS with 1.08 V on its gate
XMLT OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=8u ; long and narrow, under a tenth of the pull-down at 3.6 V
XMLC OUTB OUT VDD VDD sg13_hv_pmos w=0.3u l=8u ; long and narrow, under a tenth of the pull-down at 3.6 V
XMKT OUT OUTB VSS VSS sg13_hv_nmos w=0.3u l=1u ; keeper, holds the low side while VDDD is absent
XMKC OUTB OUT VSS VSS sg13_hv_nmos w=0.3u l=1u ; keeper, holds the low side while VDDD is absent

* Skew caps
* With VDDD absent both pull-downs are off. OUTB then rises with VDD while OUT is held at VSS, and the
* latch powers up with OUT low.
XCUP OUTB VDD cap_cmim w=4u l=4u ; 24 fF, over twice the gate load on the node
XCDN OUT VSS cap_cmim w=4u l=4u ; 24 fF, over twice the gate load on the node
.ends hantap_decoder_shifter_low

.subckt hantap_decoder_shifter_high VDD VDDD VSS IN OUT
XMIP INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u ; VDDD inverter, only drives two gates
XMIN INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; VDDD inverter, only drives two gates
XMDT OUTB IN VSS VSS sg13_hv_nmos w=2u l=0.45u ; wide, beats the latch PMOS with 1.08 V on its gate
XMDC OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u ; wide, beats the latch PMOS with 1.08 V on its gate
XMLT OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=8u ; long and narrow, under a tenth of the pull-down at 3.6 V
XMLC OUTB OUT VDD VDD sg13_hv_pmos w=0.3u l=8u ; long and narrow, under a tenth of the pull-down at 3.6 V
XMKT OUT OUTB VSS VSS sg13_hv_nmos w=0.3u l=1u ; keeper, holds the low side while VDDD is absent
XMKC OUTB OUT VSS VSS sg13_hv_nmos w=0.3u l=1u ; keeper, holds the low side while VDDD is absent

* Skew caps, mirrored, so the latch powers up with OUT high
XCUP OUT VDD cap_cmim w=4u l=4u ; 24 fF, over twice the gate load on the node
XCDN OUTB VSS cap_cmim w=4u l=4u ; 24 fF, over twice the gate load on the node
.ends hantap_decoder_shifter_high

* GATES

.subckt hantap_decoder_inv VDD VSS A Y
XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ; ns edges into 10 fF, twice the NMOS for hole mobility
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; ns edges into 10 fF, minimum length
.ends hantap_decoder_inv

.subckt hantap_decoder_nand2 VDD VSS A B Y
XMPA Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ; same pull-up as the inverter
XMPB Y B VDD VDD sg13_hv_pmos w=1u l=0.45u ; same pull-up as the inverter
XMNA Y A MID VSS sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack
XMNB MID B VSS VSS sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack
.ends hantap_decoder_nand2

* DECODER

.subckt hantap_decoder VDD VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PD PDH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15

* Shifters, powering up at code 8
XS0 VDD VDDD VSS TRIM0 T0 hantap_decoder_shifter_low
XS1 VDD VDDD VSS TRIM1 T1 hantap_decoder_shifter_low
XS2 VDD VDDD VSS TRIM2 T2 hantap_decoder_shifter_low
XS3 VDD VDDD VSS TRIM3 T3 hantap_decoder_shifter_high

* Power-down shifter, powering up low, so that a part with VDDD absent runs. PDH goes to
* the start-up circuit and the OTA.
XSPD VDD VDDD VSS PD PDH hantap_decoder_shifter_low

* Both polarities from one shifter node, so a bit can never reach the decoder as 0 and 1 at once
XB0N VDD VSS T0 B0N hantap_decoder_inv
XB0P VDD VSS B0N B0P hantap_decoder_inv
XB1N VDD VSS T1 B1N hantap_decoder_inv
XB1P VDD VSS B1N B1P hantap_decoder_inv
XB2N VDD VSS T2 B2N hantap_decoder_inv
XB2P VDD VSS B2N B2P hantap_decoder_inv
XB3N VDD VSS T3 B3N hantap_decoder_inv
XB3P VDD VSS B3N B3P hantap_decoder_inv

* Predecode TRIM1 and TRIM0
XNL0 VDD VSS B1N B0N LN0 hantap_decoder_nand2
XNL1 VDD VSS B1N B0P LN1 hantap_decoder_nand2
XNL2 VDD VSS B1P B0N LN2 hantap_decoder_nand2
XNL3 VDD VSS B1P B0P LN3 hantap_decoder_nand2
XIL0 VDD VSS LN0 L0 hantap_decoder_inv
XIL1 VDD VSS LN1 L1 hantap_decoder_inv
XIL2 VDD VSS LN2 L2 hantap_decoder_inv
XIL3 VDD VSS LN3 L3 hantap_decoder_inv

* Predecode TRIM3 and TRIM2
XNH0 VDD VSS B3N B2N HN0 hantap_decoder_nand2
XNH1 VDD VSS B3N B2P HN1 hantap_decoder_nand2
XNH2 VDD VSS B3P B2N HN2 hantap_decoder_nand2
XNH3 VDD VSS B3P B2P HN3 hantap_decoder_nand2
XIH0 VDD VSS HN0 H0 hantap_decoder_inv
XIH1 VDD VSS HN1 H1 hantap_decoder_inv
XIH2 VDD VSS HN2 H2 hantap_decoder_inv
XIH3 VDD VSS HN3 H3 hantap_decoder_inv

* Output gates, code k = 4*(TRIM3 TRIM2) + (TRIM1 TRIM0)
XN0 VDD VSS H0 L0 SELB0 hantap_decoder_nand2
XN1 VDD VSS H0 L1 SELB1 hantap_decoder_nand2
XN2 VDD VSS H0 L2 SELB2 hantap_decoder_nand2
XN3 VDD VSS H0 L3 SELB3 hantap_decoder_nand2
XN4 VDD VSS H1 L0 SELB4 hantap_decoder_nand2
XN5 VDD VSS H1 L1 SELB5 hantap_decoder_nand2
XN6 VDD VSS H1 L2 SELB6 hantap_decoder_nand2
XN7 VDD VSS H1 L3 SELB7 hantap_decoder_nand2
XN8 VDD VSS H2 L0 SELB8 hantap_decoder_nand2
XN9 VDD VSS H2 L1 SELB9 hantap_decoder_nand2
XN10 VDD VSS H2 L2 SELB10 hantap_decoder_nand2
XN11 VDD VSS H2 L3 SELB11 hantap_decoder_nand2
XN12 VDD VSS H3 L0 SELB12 hantap_decoder_nand2
XN13 VDD VSS H3 L1 SELB13 hantap_decoder_nand2
XN14 VDD VSS H3 L2 SELB14 hantap_decoder_nand2
XN15 VDD VSS H3 L3 SELB15 hantap_decoder_nand2
XI0 VDD VSS SELB0 SEL0 hantap_decoder_inv
XI1 VDD VSS SELB1 SEL1 hantap_decoder_inv
XI2 VDD VSS SELB2 SEL2 hantap_decoder_inv
XI3 VDD VSS SELB3 SEL3 hantap_decoder_inv
XI4 VDD VSS SELB4 SEL4 hantap_decoder_inv
XI5 VDD VSS SELB5 SEL5 hantap_decoder_inv
XI6 VDD VSS SELB6 SEL6 hantap_decoder_inv
XI7 VDD VSS SELB7 SEL7 hantap_decoder_inv
XI8 VDD VSS SELB8 SEL8 hantap_decoder_inv
XI9 VDD VSS SELB9 SEL9 hantap_decoder_inv
XI10 VDD VSS SELB10 SEL10 hantap_decoder_inv
XI11 VDD VSS SELB11 SEL11 hantap_decoder_inv
XI12 VDD VSS SELB12 SEL12 hantap_decoder_inv
XI13 VDD VSS SELB13 SEL13 hantap_decoder_inv
XI14 VDD VSS SELB14 SEL14 hantap_decoder_inv
XI15 VDD VSS SELB15 SEL15 hantap_decoder_inv
.ends hantap_decoder
