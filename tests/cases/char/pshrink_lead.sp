oc_pshrink_1 lead, pulse end and A's rising charge at typ_1p20V_25C, 1 ps steps at the pulse
* Written apart from the characteriser's templates: A starts high and is low for 12 ns
* before its rising edge, so the RC node recovers in the run rather than starting from its
* DC level, and every step from A's rising edge to after the pulse is 1 ps. A transition
* 0.0966 ns, load 0.0234 pF.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include NETLIST
.temp 25
.param vdd=1.2 ramp={0.0966n/0.6}

VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 PWL(0 {vdd} 1n {vdd} {1n+ramp} 0 13n 0 {13n+ramp} {vdd})
XDUT a y vdd vss oc_pshrink_1
CLOAD y 0 0.0234p

* The ramps of VSTEP put a breakpoint every 1 ps from 12.95 ns to 14.75 ns, and steps are
* at most 20 ps elsewhere.
VSTEP step 0 PULSE(0 1 12.95n 1p 1p 0 2p 900)
RSTEP step 0 1k

.tran 1p 16n 0 20p
.meas tran lead trig v(a) val={vdd/2} td=12n rise=1 targ v(y) val={vdd/2} td=12n rise=1
.meas tran pulse_end trig v(a) val={vdd/2} td=12n rise=1 targ v(y) val={vdd/2} td=12n fall=1
.meas tran rise_charge integ i(va) from=12.995n to={13n+ramp+0.2n}
.end
