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

* XSPICE models
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dbuf5 d_buffer(rise_delay=5p fall_delay=5p)
.model dxor d_xor(rise_delay=1p fall_delay=1p)
.model dand d_and(rise_delay=1p fall_delay=1p)
.model dinv d_inverter(rise_delay=1p fall_delay=1p)
.model dflag d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dtff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac01 dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
AZERO zero dlow
.model dlow d_pulldown
AONE one dhigh
.model dhigh d_pullup

* Cycle boundary, flag clear, resets, window
* Both counters stay in reset through the first boundary, which ends no judged cycle.
VBND bnda 0 PULSE(0 {vdd} {ws} 1p 1p 48p {per})
VCLR clra 0 PULSE(0 {vdd} {ws+100p} 1p 1p 48p {per})
VCRST crsta 0 PWL(0 {vdd} {ws+100p-1p} {vdd} {ws+100p} 0)
VZRST zrsta 0 PWL(0 {vdd} {ws+60p-1p} {vdd} {ws+60p} 0)
VWIN wina 0 PWL(0 {vdd} {we} {vdd} {we+1p} 0)
AADC [q bnda clra crsta zrsta wina] [dq bnd clr crst zrst win] adc_half

* Pulse on each VDD/2 crossing
AQD dq dqd dbuf5
AEDGE [dq dqd] edge dxor

* Silent cycle detect
AFLAG zero clr edge null flag flagn dflag
ASIL [bnd flagn] sil dand

* Crossing counter
* It has 13 bits, because wrapping it takes more than one crossing every 10 ps for all 80 ns.
AEW [edge win] edgew dand
AC0 one edgew null crst c0 c0n dtff
AC1 one c0n null crst c1 c1n dtff
AC2 one c1n null crst c2 c2n dtff
AC3 one c2n null crst c3 c3n dtff
AC4 one c3n null crst c4 c4n dtff
AC5 one c4n null crst c5 c5n dtff
AC6 one c5n null crst c6 c6n dtff
AC7 one c6n null crst c7 c7n dtff
AC8 one c7n null crst c8 c8n dtff
AC9 one c8n null crst c9 c9n dtff
AC10 one c9n null crst c10 c10n dtff
AC11 one c10n null crst c11 c11n dtff
AC12 one c11n null crst c12 c12n dtff
ACDAC [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12] [vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12] dac01
BCSUM ncross 0 V = v(vc0) + 2*v(vc1) + 4*v(vc2) + 8*v(vc3) + 16*v(vc4) + 32*v(vc5)
+ + 64*v(vc6) + 128*v(vc7) + 256*v(vc8) + 512*v(vc9) + 1024*v(vc10) + 2048*v(vc11)
+ + 4096*v(vc12)

* Silent-cycle counter
AZ0 one sil null zrst z0 z0n dtff
AZ1 one z0n null zrst z1 z1n dtff
AZ2 one z1n null zrst z2 z2n dtff
AZ3 one z2n null zrst z3 z3n dtff
AZ4 one z3n null zrst z4 z4n dtff
AZ5 one z4n null zrst z5 z5n dtff
AZDAC [z0 z1 z2 z3 z4 z5] [vz0 vz1 vz2 vz3 vz4 vz5] dac01
BZSUM nsilent 0 V = v(vz0) + 2*v(vz1) + 4*v(vz2) + 8*v(vz3) + 16*v(vz4) + 32*v(vz5)

* 10 ps TMAX throughout
.tran 1p 86.1250n 0 10p

* Counts after the last ripple
.meas tran crossings FIND v(ncross) AT={we+0.5n}
.meas tran silent FIND v(nsilent) AT={we+0.5n}
* errors is the sum over the cycles of |crossings in the cycle - 1|, computed as
* crossings - 32 + 2 * silent, so a missing edge is never offset by an extra one.
.meas tran errors param='crossings-32+2*silent'
.end
