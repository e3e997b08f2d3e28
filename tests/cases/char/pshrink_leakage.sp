oc_pshrink_1 leakage at typ_1p20V_25C, A held at LEVEL
* Written apart from the characteriser's templates: A is a DC source, and the currents are
* averaged from 100 ns to 200 ns.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include NETLIST
.temp 25
.param vdd=1.2

VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 {LEVEL*vdd}
XDUT a y vdd vss oc_pshrink_1

.tran 1p 200n 0 100p
.meas tran supply avg i(vdd) from=100n to=200n
.meas tran input avg i(va) from=100n to=200n
.end
