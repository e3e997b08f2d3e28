.SUBCKT oc_tspc_dffr_1 D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B

* P-LATCH, CLOCKED NAND OF D AND RESET_B
* Reset holds PL high, so X discharges whenever CLK is high. A release while CLK is high then
* leaves X low until the next rising edge, and Q stays 0 as the model says.
* MN6 is placed at PL and MN0 at the rail, so that the D gates line up in the layout. Both
* are 0.30 um wide, and the stack pulls PL down as hard as oc_tspc_dff_1's 0.15 um MN0.
MP0 n1 D VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 PL CLK n1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 PL RESET_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 PL RESET_B n4 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN0 n4 D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* PRECHARGED STAGE X
MP2 X CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 X PL n2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 n2 CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* N-LATCH
* Device order and sizes as in oc_tspc_dff_1, for the same hold glitch. MP6 pulls QB high
* while CLK is low, when X is precharged and cannot.
MP3 QB X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB X n3 VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MN4 n3 CLK VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MP6 QB RESET_B VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1

* OUTPUT INVERTER
MP4 Q QB VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN5 Q QB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
