* oc_tspc_dff_1: positive-edge D flip-flop, true single-phase clock (TSPC), 11 transistors,
* no reset, no keeper. Hand-written schematic (not generated, not extracted).
* Stages: p-latch on D (PL), precharged n-stage (X), n-latch (QB), static output inverter QB -> Q.
* The n-latch's series nmos are swapped against the textbook order (X on top at QB, CLK at
* the rail): n3 is then precharged through the X device while CLK is low, so at the rising
* edge the X device starts source-degenerated and QB dips far less while X discharges.
* Largest held-Q excursion, bench glitch_dff on this schematic (`signoff sim
* signoff/central.toml glitch_dff --schematic --corner C`, tt / ss / ff): 0.017 / 0.015 /
* 0.018 V in this order, 0.027 / 0.023 / 0.033 V with the textbook order and the same
* sizes; the limit is 0.12 V. No keeper is needed.
* Sizes: all L = 0.13 um. X pull-down (0.30 + 0.30) is 1.5 times the n-latch pull-down
* (0.20 + 0.20) so X falls before QB can dip; the output inverter (0.74 / 0.50, switching
* point below VDD/2) filters the remaining dip on QB and drives a kit flip-flop's D pin.
* The rest is near minimum.
.SUBCKT oc_tspc_dff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP0 n1 D VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 PL CLK n1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN0 PL D VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP2 X CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 X PL n2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 n2 CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 QB X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB X n3 VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MN4 n3 CLK VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MP4 Q QB VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN5 Q QB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
