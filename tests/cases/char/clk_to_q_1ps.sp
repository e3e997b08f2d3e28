oc_tspc_dff_1 clk-to-Q at typ_1p20V_25C, 1 ps steps
* Written apart from the characteriser's templates: Q is set by a clock edge rather than
* by .ic, and every step is 1 ps. CLK transition 0.0966 ns, load 0.0234 pF.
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

.tran 1p 12n 0 1p
.meas tran cell_rise trig v(clk) val={vdd/2} td=4n rise=1 targ v(q) val={vdd/2} td=4n rise=1
.meas tran cell_fall trig v(clk) val={vdd/2} td=8n rise=1 targ v(q) val={vdd/2} td=8n fall=1
.end
