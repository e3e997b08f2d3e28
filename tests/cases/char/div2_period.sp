oc_tspc_div2_1 at typ_1p20V_25C, clock period given by -D
* Written apart from the characteriser's templates: a PULSE clock with 50 % duty, Q set by
* .ic, Q sampled just before each of eight rising edges after the first.
.lib cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.param vdd=1.2 period=PERIOD ramp={0.0186n/0.6}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 0.1n {ramp} {ramp} {period/2-ramp} {period})
XDUT clk q vdd vss oc_tspc_div2_1
CLOAD q 0 4f
.ic v(xdut.qb)={vdd}

.tran 1p {0.1n+9.5*period} 0 5p
.meas tran q1 find v(q) at={0.1n+1.95*period}
.meas tran q2 find v(q) at={0.1n+2.95*period}
.meas tran q3 find v(q) at={0.1n+3.95*period}
.meas tran q4 find v(q) at={0.1n+4.95*period}
.meas tran q5 find v(q) at={0.1n+5.95*period}
.meas tran q6 find v(q) at={0.1n+6.95*period}
.meas tran q7 find v(q) at={0.1n+7.95*period}
.meas tran q8 find v(q) at={0.1n+8.95*period}
.end
