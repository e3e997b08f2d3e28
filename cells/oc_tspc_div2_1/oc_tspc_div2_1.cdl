* oc_tspc_div2_1: divide-by-two, Q toggles on each rising CLK, no reset (signoff starts it
* from QB = vdd). Hand-written schematic (not generated, not extracted).
* It is oc_tspc_dff_1 with the n-latch output QB fed back as D: p-latch (PL), precharged
* n-stage (X), n-latch (QB, X's nmos at QB and CLK's at VSS), static output inverter QB -> Q.
* Sizes are oc_tspc_dff_1's (all L = 0.13 um), so both cells share one layout plan; see that
* file for why. Runs that showed it: signoff sim signoff/central.toml div2_400 --schematic
* gives 0 wrong edges at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. A scratch
* run of that deck's first form at other clocks (plain ngspice, kit corner libraries, not
* committed) divided at every frequency of 0.4, 0.8, 1.2, 2, 3, 4, 5 GHz at tt and ff and
* up to 4 GHz at ss (4.5 GHz passed, 5 GHz failed: QB no longer swings full rail); wider
* devices (0.42 um in all stages) did not divide at 5 GHz at ss either. The div2_fmax bench
* that will judge this is not written yet.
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
