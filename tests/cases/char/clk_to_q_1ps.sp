oc_tspc_dff_1 clk-to-Q at typ_1p20V_25C, 1 ps steps at each measured edge
* Written apart from the characteriser's templates: Q is set by a clock edge rather than
* by .ic, and every step within 0.7 ns of a measured clock edge is 1 ps. CLK transition
* 0.0966 ns, load 0.0234 pF.
.lib cornerMOSlv.lib mos_tt
.include ../../../build/extracted/oc_tspc_dff_1.spice
.temp 25
.param vdd=1.2 ramp={0.0966n/0.6}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 1n {ramp} {ramp} 2n 4n)
VD d 0 PWL(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0)
XDUT d clk q vdd vss oc_tspc_dff_1
CLOAD q 0 0.0234p

* The ramps of VSTEP1 and VSTEP2 put a breakpoint every 1 ps from 0.1 ns before each
* measured edge, and steps are at most 20 ps elsewhere.
VSTEP1 step1 0 PULSE(0 1 4.9n 1p 1p 0 2p 350)
RSTEP1 step1 0 1k
VSTEP2 step2 0 PULSE(0 1 8.9n 1p 1p 0 2p 350)
RSTEP2 step2 0 1k

.tran 1p 12n 0 20p
.meas tran cell_rise trig v(clk) val={vdd/2} td=4n rise=1 targ v(q) val={vdd/2} td=4n rise=1
.meas tran cell_fall trig v(clk) val={vdd/2} td=8n rise=1 targ v(q) val={vdd/2} td=8n fall=1
.end
