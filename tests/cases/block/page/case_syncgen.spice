* stand-in for the extracted oc_syncgen: c0 follows clk, c1 and the outputs rest at their reset levels
.subckt oc_syncgen clk rst_n s0 s0n s1 s1n s2 s2n s3 s3n VDD VSS
R0 clk c0 1k
C0 c0 VSS 5f
R1 c1 VSS 10k
R2 rst_n VSS 100k
R3 s0 VSS 10k
R4 s1 VSS 10k
R5 s2 VSS 10k
R6 s3 VSS 10k
R7 s0n VDD 10k
R8 s1n VDD 10k
R9 s2n VDD 10k
R10 s3n VDD 10k
.ends
