.subckt hantap VDD VDDD VSS TRIM3 TRIM2 TRIM1 TRIM0 PD VREF

XMIRROR VDD VG A B VREF IBIAS hantap_mirror
XOTA VDD VSS TAP A VG IBIAS OUT1 RUN PDH hantap_ota
XSTART VDD VSS VG OUT1 IBIAS RUN PDH hantap_startup
XCORE VDD VSS A B TAP VREF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ hantap_core
XDECODER VDD VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PD PDH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ hantap_decoder

* WIRE LOADS
* The core's own wiring comes with its extraction. These are the routes between the
* blocks, which sit beside the 210 by 135 um core, at about 0.1 fF/um.
XCWVG VG VSS cparasitic c=30f
XCWA A VSS cparasitic c=10f
XCWB B VSS cparasitic c=10f
XCWTAP TAP VSS cparasitic c=10f
XCWVREF VREF VSS cparasitic c=20f
XCWBIAS IBIAS VSS cparasitic c=15f
XCWOUT1 OUT1 VSS cparasitic c=5f
XCWPDH PDH VSS cparasitic c=10f
* Each select pair runs about 60 um from the decoder to the core.
XCWSEL0 SEL0 VSS cparasitic c=6f
XCWSELB0 SELB0 VSS cparasitic c=6f
XCWSEL1 SEL1 VSS cparasitic c=6f
XCWSELB1 SELB1 VSS cparasitic c=6f
XCWSEL2 SEL2 VSS cparasitic c=6f
XCWSELB2 SELB2 VSS cparasitic c=6f
XCWSEL3 SEL3 VSS cparasitic c=6f
XCWSELB3 SELB3 VSS cparasitic c=6f
XCWSEL4 SEL4 VSS cparasitic c=6f
XCWSELB4 SELB4 VSS cparasitic c=6f
XCWSEL5 SEL5 VSS cparasitic c=6f
XCWSELB5 SELB5 VSS cparasitic c=6f
XCWSEL6 SEL6 VSS cparasitic c=6f
XCWSELB6 SELB6 VSS cparasitic c=6f
XCWSEL7 SEL7 VSS cparasitic c=6f
XCWSELB7 SELB7 VSS cparasitic c=6f
XCWSEL8 SEL8 VSS cparasitic c=6f
XCWSELB8 SELB8 VSS cparasitic c=6f
XCWSEL9 SEL9 VSS cparasitic c=6f
XCWSELB9 SELB9 VSS cparasitic c=6f
XCWSEL10 SEL10 VSS cparasitic c=6f
XCWSELB10 SELB10 VSS cparasitic c=6f
XCWSEL11 SEL11 VSS cparasitic c=6f
XCWSELB11 SELB11 VSS cparasitic c=6f
XCWSEL12 SEL12 VSS cparasitic c=6f
XCWSELB12 SELB12 VSS cparasitic c=6f
XCWSEL13 SEL13 VSS cparasitic c=6f
XCWSELB13 SELB13 VSS cparasitic c=6f
XCWSEL14 SEL14 VSS cparasitic c=6f
XCWSELB14 SELB14 VSS cparasitic c=6f
XCWSEL15 SEL15 VSS cparasitic c=6f
XCWSELB15 SELB15 VSS cparasitic c=6f

.ends hantap
