.SUBCKT oc_pshrink_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* DELAY DRIVER
* Only the pull-down is sized for speed, because the recovery between pulses goes through
* the resistor anyway and a small pmos keeps A's load down.
MN0 A_b A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP0 A_b A VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1

* RESISTOR
* Two rhigh segments of the cell's size, 12.4 kohm at tt and 25 C. The fingers are those of
* an earlier drawing of the cell, as this candidate was run.
XR1 A_b r1 VDD rhigh w=0.5u l=1.8u m=1
XR2 r1 rc VDD rhigh w=0.5u l=1.8u m=1

* CAPACITOR
* Gate capacitance on rc, nmos to VSS and pmos to VDD. The pmos part only turns on once rc
* has fallen by its threshold, which happens earlier at ff and later at ss, so it offsets
* part of the resistor's process spread. The gates are shorter than the cell's, for about
* the same T_pw at tt.
MC0 VSS rc VSS VSS sg13_lv_nmos m=1 w=4.00u l=810.00n ng=4
MC1 VDD rc VDD VDD sg13_lv_pmos m=1 w=6.00u l=810.00n ng=5

* SQUARING INVERTER
* The weak pmos sets the threshold below VDD/2. It rises at ss and cold, where the pmos has
* little overdrive left, and so shortens the pulse where the resistor lengthens it.
MN1 A_d rc VSS VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=4
MP1 A_d rc VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1

* COMBINING LOGIC, Y = A AND NOT A_d
MN2 A_n A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 A_n A VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN3 Y A_n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y A_d VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 n1 A_d VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y A_n n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
