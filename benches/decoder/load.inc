* DECODER WITH GATE LOADS

.include ../../ip/hantap_decoder.spice

.subckt loaded_decoder VDD VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
XDUT VDD VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PD PDH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ hantap_decoder

* PD held low, as the top's pin is in these cases, and PDH loaded as by the start-up
* circuit's inverter and switches
RPD PD VSS 1k
CPDH PDH VSS 10f

* One transmission gate on each output
CS0 SEL0 VSS 10f
CS1 SEL1 VSS 10f
CS2 SEL2 VSS 10f
CS3 SEL3 VSS 10f
CS4 SEL4 VSS 10f
CS5 SEL5 VSS 10f
CS6 SEL6 VSS 10f
CS7 SEL7 VSS 10f
CS8 SEL8 VSS 10f
CS9 SEL9 VSS 10f
CS10 SEL10 VSS 10f
CS11 SEL11 VSS 10f
CS12 SEL12 VSS 10f
CS13 SEL13 VSS 10f
CS14 SEL14 VSS 10f
CS15 SEL15 VSS 10f
CB0 SELB0 VSS 10f
CB1 SELB1 VSS 10f
CB2 SELB2 VSS 10f
CB3 SELB3 VSS 10f
CB4 SELB4 VSS 10f
CB5 SELB5 VSS 10f
CB6 SELB6 VSS 10f
CB7 SELB7 VSS 10f
CB8 SELB8 VSS 10f
CB9 SELB9 VSS 10f
CB10 SELB10 VSS 10f
CB11 SELB11 VSS 10f
CB12 SELB12 VSS 10f
CB13 SELB13 VSS 10f
CB14 SELB14 VSS 10f
CB15 SELB15 VSS 10f
.ends loaded_decoder
