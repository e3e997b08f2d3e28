energy_400: energy per 2.5 ns cycle at 400 MHz of each central cell, drawn from its own supply
.param vdd=1.2 per=2.5n t0=0.5n tedge=50p
* 4 cycles to settle, then one period of the shrinker's input
.param ws={t0+4*per} we={t0+8*per}

* Drivers and loads on VDD, each cell on a supply of its own
VDD vdd 0 {vdd}
VDDF vddf 0 {vdd}
VDDR vddr 0 {vdd}
VDDD vddd 0 {vdd}
VDDP vddp 0 {vdd}

* Clock, and D toggling once per cycle halfway through the low phase, so that Q toggles on
* every rising edge
VCLK clk 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {per/2-tedge} {per})
VD d 0 PULSE(0 {vdd} {t0+0.75*per} {tedge} {tedge} {per-tedge} {2*per})

* The pulse shrinker's input as in the block, 2.5 ns high every 10 ns
VA a 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {per-tedge} {4*per})

* Cells, each output into a kit inverter
XDFF d clk qf vddf 0 oc_tspc_dff_1
XDFFR d clk vdd qr vddr 0 oc_tspc_dffr_1
XDIV clk qd vddd 0 oc_tspc_div2_1
XPS a y vddp 0 oc_pshrink_1
XLF lf qf vdd 0 sg13g2_inv_1
XLR lr qr vdd 0 sg13g2_inv_1
XLD ld qd vdd 0 sg13g2_inv_1
XLP lp y vdd 0 sg13g2_inv_1

* 10 ps TMAX throughout
.tran 1p {we+0.1n} 0 10p

* Charge from each supply over the 4 cycles, and energy per cycle in fJ
.meas tran charge_dff INTEG i(vddf) from={ws} to={we}
.meas tran charge_dffr INTEG i(vddr) from={ws} to={we}
.meas tran charge_div2 INTEG i(vddd) from={ws} to={we}
.meas tran charge_pshrink INTEG i(vddp) from={ws} to={we}
.meas tran dff_fj param='-vdd*charge_dff/4/1f'
.meas tran dffr_fj param='-vdd*charge_dffr/4/1f'
.meas tran div2_fj param='-vdd*charge_div2/4/1f'
.meas tran pshrink_fj param='-vdd*charge_pshrink/4/1f'
.end
