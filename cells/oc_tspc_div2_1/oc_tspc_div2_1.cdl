* oc_tspc_div2_1: divide-by-two, Q toggles on each rising CLK, no reset (start state from
* signoff's start = QB). Hand-written schematic (not generated, not extracted).
* It is oc_tspc_dff_1 with the n-latch output QB fed back as D: p-latch (PL), precharged
* n-stage (X), n-latch (QB) with X on top of the series nmos, static output inverter QB -> Q.
* Sizes are oc_tspc_dff_1's, all L = 0.13 um, so both cells share one layout template; see
* that file for the glitch reasoning. Speed run (schematic, plain ngspice, kit corner
* libraries, CLK from a kit sg13g2_inv_1, Q loaded by a kit sg13g2_dfrbpq_1 CLK pin,
* 32 cycles counted): divides with 0 wrong edges at 0.4 / 1.2 / 4 GHz at tt, ss and ff,
* and at 4.5 GHz at ss; at 5 GHz the ss corner fails (QB no longer swings full rail).
* Larger devices (all stages 0.42 um) did not raise the ss limit above 4.5 GHz.
.SUBCKT oc_tspc_div2_1 CLK Q VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
MP0 n1 QB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 PL CLK n1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN0 PL QB VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP2 X CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 X PL n2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 n2 CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 QB X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB X n3 VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MN4 n3 CLK VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MP4 Q QB VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN5 Q QB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
