.SUBCKT oc_tspc_dff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* P-LATCH ON D
MP0 n1 D VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 PL CLK n1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN0 PL D VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* PRECHARGED STAGE X
* The pull-down is 1.5 times the n-latch's, so that X falls before QB can dip.
MP2 X CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 X PL n2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 n2 CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* N-LATCH
* The X device is placed at QB and the CLK device at the rail, against the textbook order.
* n3 is then precharged through the X device while CLK is low, so at the rising edge that
* device starts source-degenerated and QB dips far less while X discharges. Bench glitch_dff
* on this schematic (signoff sim signoff/central.toml glitch_dff --schematic --corner C)
* gave a held-Q excursion of 0.017 / 0.015 / 0.018 V at tt / ss / ff, and the same bench
* with the textbook order and the same sizes 0.027 / 0.023 / 0.033 V, so no keeper is used.
MP3 QB X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB X n3 VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MN4 n3 CLK VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1

* OUTPUT INVERTER
* Skewed (0.74 / 0.50) for a switching point below VDD/2, to filter what is left of the
* dip on QB. It drives a kit flip-flop's D pin.
MP4 Q QB VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN5 Q QB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
