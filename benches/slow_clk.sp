slow_clk: oc_tspc_div2_1 at 400 MHz and the held Q of oc_tspc_dff_1 and oc_tspc_dffr_1, CLK at its max_transition
.param vdd=1.2
* tclk is CLK's max_transition in the Liberty (20 % to 80 %), a ramp of tclk/0.6 rail to rail
.param tclk=0.3294n
.param per=2.5n t0=0.5n ramp={tclk/0.6}
* Divider: 32 cycles after 2 to settle, cut a quarter period ahead of each rising 50 % point
.param ws={t0+ramp/2+2*per-per/4} we={ws+32*per}

* Ideal clock, 50 % duty at VDD/2
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {t0} {ramp} {ramp} {per/2-ramp} {per})

* D is 0 for edges 0 to 16 and 1 from the middle of the high phase after edge 16, so that
* Q holds 0 through edges 1 to 16 and 1 through edges 18 to 33.
.param dflip={t0+16*per+ramp/2+per/4}
VD d 0 PWL(0 0 {dflip} 0 {dflip+50p} {vdd})

* Divider on an inverter, flip-flops on the smallest load of their Liberty
XDIV clk q vdd 0 oc_tspc_div2_1
XLDIV q qb vdd 0 sg13g2_inv_1
XDFF d clk qd vdd 0 oc_tspc_dff_1
CDFF qd 0 1f
XDFFR d clk vdd qr vdd 0 oc_tspc_dffr_1
CDFFR qr 0 1f

* Crossing and silent-cycle counters
.include div2_count.inc

* 10 ps TMAX throughout
.tran 1p {t0+34.5*per} 0 10p

* Wrong divider edges, as in bench div2_400
.meas tran div2_errors param='floor(0.5+crossings)-32+2*floor(0.5+silent)'

* Held Q, from the start of each window's first edge to the start of the edge after its last
.meas tran d0max MAX v(qd) from={t0+per} to={t0+17*per}
.meas tran d0min MIN v(qd) from={t0+per} to={t0+17*per}
.meas tran d1max MAX v(qd) from={t0+18*per} to={t0+34*per}
.meas tran d1min MIN v(qd) from={t0+18*per} to={t0+34*per}
.meas tran r0max MAX v(qr) from={t0+per} to={t0+17*per}
.meas tran r0min MIN v(qr) from={t0+per} to={t0+17*per}
.meas tran r1max MAX v(qr) from={t0+18*per} to={t0+34*per}
.meas tran r1min MIN v(qr) from={t0+18*per} to={t0+34*per}

* Worst excursion from either rail
.meas tran dff_volts_hold0 param='max(d0max,-d0min)'
.meas tran dff_volts_hold1 param='max(vdd-d1min,d1max-vdd)'
.meas tran dff_volts param='max(dff_volts_hold0,dff_volts_hold1)'
.meas tran dffr_volts_hold0 param='max(r0max,-r0min)'
.meas tran dffr_volts_hold1 param='max(vdd-r1min,r1max-vdd)'
.meas tran dffr_volts param='max(dffr_volts_hold0,dffr_volts_hold1)'
.end
