fmin_div2: retention of oc_tspc_div2_1 with CLK parked low and high holding Q = 0 and 1, fmin = 1/(2 t_hold)
.param vdd=1.2
.param tpark=6n tcheck=8n park=10m
VDD vdd 0 {vdd}

* CLOCKS
* Three rising edges toggle Q. CKLO parks low from its falling edge at 6 ns and CKHI high
* from its rising edge at 6 ns.
VCKLO cklo 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0 3n 0 3.02n {vdd} 4n {vdd} 4.02n 0
+ 5n 0 5.02n {vdd} 6n {vdd} 6.02n 0)
VCKHI ckhi 0 PWL(0 0 2n 0 2.02n {vdd} 3n {vdd} 3.02n 0 4n 0 4.02n {vdd} 5n {vdd} 5.02n 0
+ 6n 0 6.02n {vdd})

* COPIES
* Each starts from the value it does not hold at the park, so three toggles bring it there.
XLO0 cklo qlo0 vdd 0 oc_tspc_div2_1
XLO1 cklo qlo1 vdd 0 oc_tspc_div2_1
XHI0 ckhi qhi0 vdd 0 oc_tspc_div2_1
XHI1 ckhi qhi1 vdd 0 oc_tspc_div2_1
.ic v(xlo0.qb)=0 v(xlo1.qb)={vdd} v(xhi0.qb)=0 v(xhi1.qb)={vdd}

* STEPS
.include fmin_ladder.inc
.tran 10p {tpark+park} 0 {park/100}

* RUN
.meas tran vdd_volts FIND v(vdd) AT=1n
.meas tran park_ns param='park*1e9'

* Q TWO NANOSECONDS INTO THE PARK
.meas tran start_lo0 FIND v(qlo0) AT={tcheck}
.meas tran start_lo1 FIND v(qlo1) AT={tcheck}
.meas tran start_hi0 FIND v(qhi0) AT={tcheck}
.meas tran start_hi1 FIND v(qhi1) AT={tcheck}

* HOLD TIMES
* The node that holds the value crosses VDD/2, and Q leaves its rail by 10 % of VDD. With
* CLK low it is QB. With CLK high the new QB has turned the p-latch over, so X floats.
.meas tran hold_lo0_node TRIG AT={tpark} TARG v(xlo0.qb) VAL={vdd/2} TD={tpark} FALL=1
.meas tran hold_lo0_q TRIG AT={tpark} TARG v(qlo0) VAL={0.1*vdd} TD={tpark} RISE=1
.meas tran hold_lo1_node TRIG AT={tpark} TARG v(xlo1.qb) VAL={vdd/2} TD={tpark} RISE=1
.meas tran hold_lo1_q TRIG AT={tpark} TARG v(qlo1) VAL={0.9*vdd} TD={tpark} FALL=1
.meas tran hold_hi0_node TRIG AT={tpark} TARG v(xhi0.x) VAL={vdd/2} TD={tpark} RISE=1
.meas tran hold_hi0_q TRIG AT={tpark} TARG v(qhi0) VAL={0.1*vdd} TD={tpark} RISE=1
.meas tran hold_hi1_node TRIG AT={tpark} TARG v(xhi1.x) VAL={vdd/2} TD={tpark} FALL=1
.meas tran hold_hi1_q TRIG AT={tpark} TARG v(qhi1) VAL={0.9*vdd} TD={tpark} FALL=1
.end
