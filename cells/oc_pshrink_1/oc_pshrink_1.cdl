.SUBCKT oc_pshrink_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* DELAY DRIVER
* Only the pull-down is sized for speed, because the recovery between pulses goes through
* the resistor anyway and a small pmos keeps A's load down.
MN0 A_b A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MP0 A_b A VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1

* RESISTOR
* Ten straight rppd segments in series, each 0.5 um wide with a 1.8 um body between its
* two contact heads. The kit's model adds 70 ohm a head, so a segment is 1054 ohm at tt and
* 25 C and the string 10.5 kohm. The bodies cross the NWell edge, so the bulk is VDD.
* Fingers are as drawn, because the model takes ng.
XR1 A_b r1 VDD rppd w=0.5u l=1.8u m=1
XR2 r1 r2 VDD rppd w=0.5u l=1.8u m=1
XR3 r2 r3 VDD rppd w=0.5u l=1.8u m=1
XR4 r3 r4 VDD rppd w=0.5u l=1.8u m=1
XR5 r4 r5 VDD rppd w=0.5u l=1.8u m=1
XR6 r5 r6 VDD rppd w=0.5u l=1.8u m=1
XR7 r6 r7 VDD rppd w=0.5u l=1.8u m=1
XR8 r7 r8 VDD rppd w=0.5u l=1.8u m=1
XR9 r8 r9 VDD rppd w=0.5u l=1.8u m=1
XR10 r9 rc VDD rppd w=0.5u l=1.8u m=1

* CAPACITOR
* Gate capacitance on rc, nmos to VSS and pmos to VDD. The pmos part only turns on once rc
* has fallen by its threshold, which happens earlier at ff and later at ss, so it offsets
* part of the resistor's process spread. The gate length trims T_pw.
MC0 VSS rc VSS VSS sg13_lv_nmos m=1 w=4.00u l=950.00n ng=5
MC1 VDD rc VDD VDD sg13_lv_pmos m=1 w=6.00u l=950.00n ng=5

* SQUARING INVERTER
* The weak pmos sets the threshold below VDD/2. It rises at ss and cold, where the pmos has
* little overdrive left, and so shortens the pulse where the resistor lengthens it.
MN1 A_d rc VSS VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=5
MP1 A_d rc VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1

* COMBINING LOGIC, Y = A AND NOT A_d
MN2 A_n A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 A_n A VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN3 Y A_n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y A_d VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 n1 A_d VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y A_n n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
