fmin_dffr: retention of oc_tspc_dffr_1 with RESET_B high and CLK parked low and high holding 0 and 1, and high with D inverted, fmin = 1/(2 t_hold)
.param vdd=1.2
.param tpark=6n tcheck=8n park=10m
VDD vdd 0 {vdd}

* CLOCKS
* Three rising edges store D. CKLO parks low from its falling edge at 6 ns and CKHI high
* from its rising edge at 6 ns.
VCKLO cklo 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0 3n 0 3.02n {vdd} 4n {vdd} 4.02n 0
+ 5n 0 5.02n {vdd} 6n {vdd} 6.02n 0)
VCKHI ckhi 0 PWL(0 0 2n 0 2.02n {vdd} 3n {vdd} 3.02n 0 4n 0 4.02n {vdd} 5n {vdd} 5.02n 0
+ 6n 0 6.02n {vdd})

* DATA
* D of the inverted copies moves 0.5 ns after the parking edge, past the hold time.
VD1 d1 0 {vdd}
VDF dfall 0 PWL(0 {vdd} 6.5n {vdd} 6.52n 0)
VDR drise 0 PWL(0 0 6.5n 0 6.52n {vdd})

* COPIES, RESET_B HIGH
XLO0 0 cklo vdd qlo0 vdd 0 oc_tspc_dffr_1
XLO1 d1 cklo vdd qlo1 vdd 0 oc_tspc_dffr_1
XHI0 0 ckhi vdd qhi0 vdd 0 oc_tspc_dffr_1
XHI1 d1 ckhi vdd qhi1 vdd 0 oc_tspc_dffr_1
XHI0D drise ckhi vdd qhi0d vdd 0 oc_tspc_dffr_1
XHI1D dfall ckhi vdd qhi1d vdd 0 oc_tspc_dffr_1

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
.meas tran start_hi0d FIND v(qhi0d) AT={tcheck}
.meas tran start_hi1d FIND v(qhi1d) AT={tcheck}

* HOLD TIMES
* The node that holds the value crosses VDD/2, and Q leaves its rail by 10 % of VDD. With
* CLK low it is QB. With CLK high it is PL while PL keeps X low, and X once X floats.
.meas tran hold_lo0_node TRIG AT={tpark} TARG v(xlo0.qb) VAL={vdd/2} TD={tpark} FALL=1
.meas tran hold_lo0_q TRIG AT={tpark} TARG v(qlo0) VAL={0.1*vdd} TD={tpark} RISE=1
.meas tran hold_lo1_node TRIG AT={tpark} TARG v(xlo1.qb) VAL={vdd/2} TD={tpark} RISE=1
.meas tran hold_lo1_q TRIG AT={tpark} TARG v(qlo1) VAL={0.9*vdd} TD={tpark} FALL=1
.meas tran hold_hi0_node TRIG AT={tpark} TARG v(xhi0.pl) VAL={vdd/2} TD={tpark} FALL=1
.meas tran hold_hi0_q TRIG AT={tpark} TARG v(qhi0) VAL={0.1*vdd} TD={tpark} RISE=1
.meas tran hold_hi1_node TRIG AT={tpark} TARG v(xhi1.x) VAL={vdd/2} TD={tpark} FALL=1
.meas tran hold_hi1_q TRIG AT={tpark} TARG v(qhi1) VAL={0.9*vdd} TD={tpark} FALL=1
.meas tran hold_hi0d_node TRIG AT={tpark} TARG v(xhi0d.x) VAL={vdd/2} TD={tpark} RISE=1
.meas tran hold_hi0d_q TRIG AT={tpark} TARG v(qhi0d) VAL={0.1*vdd} TD={tpark} RISE=1
.meas tran hold_hi1d_node TRIG AT={tpark} TARG v(xhi1d.x) VAL={vdd/2} TD={tpark} FALL=1
.meas tran hold_hi1d_q TRIG AT={tpark} TARG v(qhi1d) VAL={0.9*vdd} TD={tpark} FALL=1
.end
