oc_tspc_dff_1 leakage at typ_1p20V_25C, CLK D and Q low
* Written apart from the characteriser's templates: every input is a DC source, Q is set
* by .ic, and the supply current is averaged from 100 ns to 200 ns.
.lib cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.param vdd=1.2

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 0
VD d 0 0
XDUT d clk q vdd vss oc_tspc_dff_1
.ic v(xdut.qb)={vdd}

.tran 1p 200n 0 100p
.meas tran current avg i(vdd) from=100n to=200n
.end
