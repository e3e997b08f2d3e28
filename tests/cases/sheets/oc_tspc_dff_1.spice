* A stand-in for oc_tspc_dff_1: an ideal master-slave flip-flop of switches and capacitors
* whose clock is delayed by 0.2 ns. QB is a node of its own, as in the cell.
.subckt oc_tspc_dff_1 D CLK Q VDD VSS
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
