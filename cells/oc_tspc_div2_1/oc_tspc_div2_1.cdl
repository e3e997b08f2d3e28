.SUBCKT oc_tspc_div2_1 CLK Q VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B

* DEVICES
* These are oc_tspc_dff_1's stages, sizes and n-latch order with QB fed back as D, so that
* both cells share one layout plan. Bench div2_400 on this schematic (signoff sim
* signoff/central.toml div2_400 --schematic) made no wrong edge at tt, ss and ff.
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
