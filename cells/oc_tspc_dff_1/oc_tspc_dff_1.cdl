* oc_tspc_dff_1: positive-edge D flip-flop, true single-phase clock (TSPC), 11 transistors,
* no reset, no keeper. Hand-written schematic (not generated, not extracted).
* Stages: p-latch on D (PL), precharged n-stage (X), n-latch (QB), static output inverter QB -> Q.
* The n-latch's two series nmos are swapped against the textbook order: X's device sits at QB
* and CLK's at VSS, so n3 is charged through the X device while CLK is low and, at the rising
* edge, the X device starts source-degenerated: QB dips less while X discharges.
* Sizes (all L = 0.13 um): X's pull-down (0.30 + 0.30) is 1.5 times the n-latch pull-down
* (0.20 + 0.20), so X falls before QB can dip far; the output inverter (0.74 / 0.50, switching
* point below VDD/2) filters the rest and drives a kit flip-flop's D pin; the p-latch and the
* pull-ups are near minimum. A weak keeper on QB was not needed.
* Run that showed it: signoff sim signoff/central.toml glitch_dff --schematic, at
* typ_1p20V_25C / slow_1p08V_125C / fast_1p32V_m40C: largest held-Q excursion 0.0171 /
* 0.0154 / 0.0182 V (spec 0.12) over 16 edges holding 0 and 16 holding 1, the reviewer's
* D-toggle case included, clock slews 150 ps and a kit inverter's. The textbook order with
* the same sizes gave 0.0273 / 0.0234 / 0.0327 V; larger n-latch nmos (0.30) with the textbook
* order and a 0.45 / 0.30 output inverter gave 0.13 V at tt (plain ngspice sweep, /tmp).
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
