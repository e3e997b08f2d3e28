div2_400: oc_tspc_div2_1 at 400 MHz, wrong output edges in 32 clock cycles
.param vdd=1.2
.param per=2.5n t0=0.5n tedge=50p
* 32 cycles after 2 to settle
.param ws=4.8750n we=84.8750n

* Clock, divider and load
VDD vdd 0 {vdd}
VIN clkin 0 PULSE({vdd} 0 {t0} {tedge} {tedge} {per/2-tedge} {per})
XINV clk clkin vdd 0 sg13g2_inv_1
XDUT clk q vdd 0 oc_tspc_div2_1
XLOAD lq q vdd vdd vdd 0 sg13g2_dfrbpq_1

* Crossing and silent-cycle counters
.include div2_count.inc

* 10 ps TMAX throughout
.tran 1p 86.1250n 0 10p

* errors is the sum over the cycles of |crossings in the cycle - 1|, computed as
* crossings - 32 + 2 * silent, so a missing edge is never offset by an extra one.
.meas tran errors param='floor(0.5+crossings)-32+2*floor(0.5+silent)'
.end
