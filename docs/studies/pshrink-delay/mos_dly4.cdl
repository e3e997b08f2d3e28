.SUBCKT oc_pshrink_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* MOS-ONLY DELAY, THE KIT EQUIVALENT
* The third gate's output is named rc so that the bench's recovery probes find a node.
X1 d1 A VDD VSS sg13g2_dlygate4sd3_1
X2 d2 d1 VDD VSS sg13g2_dlygate4sd3_1
X3 rc d2 VDD VSS sg13g2_dlygate4sd3_1
X4 A_d rc VDD VSS sg13g2_dlygate4sd3_1
X5 Y A_d A VDD VSS sg13g2_nor2b_1
.ENDS
