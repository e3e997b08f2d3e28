* Stand-ins with known boundaries for the characteriser's searches. An ideal line delays
* one input to Q by 1 ns (oc_case_delay_d) or 2.9 ns (oc_case_delay_clk).
.subckt oc_case_delay_d D CLK Q VDD VSS
T1 D VSS line VSS Z0=50 TD=1n
R1 line VSS 50
E1 Q VSS line VSS 1
R2 qb VSS 1k
C1 CLK VSS 1f
.ends

.subckt oc_case_delay_clk CLK Q VDD VSS
T1 CLK VSS line VSS Z0=50 TD=2.9n
R1 line VSS 50
E1 Q VSS line VSS 1
R2 qb VSS 1k
.ends

* An ideal master-slave flip-flop of switches and capacitors whose clock is delayed by
* 0.2 ns, so that its hold time is 0.2 ns plus the part of D's ramp within 10 % of VDD.
.subckt oc_case_flop D CLK Q VDD VSS
T1 CLK VSS late VSS Z0=50 TD=0.2n
R1 late VSS 50
E1 lateb VSS VDD late 1
S1 master D lateb VSS switch
C1 master VSS 10f
E2 masterb VSS VDD master 1
S2 qb masterb late VSS switch
C2 qb VSS 10f
E3 Q VSS VDD qb 1
.model switch sw vt=0.6 vh=0.001 ron=10 roff=1e15
.ends
