div2_400: oc_tspc_div2_1 at 400 MHz, wrong output edges in 32 clock cycles
* Clock: an ideal 400 MHz source (50 ps edges) drives a kit sg13g2_inv_1, whose output is
* the divider's CLK. Q is loaded by a kit sg13g2_dfrbpq_1's CLK pin. The divider has no reset:
* it runs 6 cycles to settle from whatever state ngspice's operating point gives, then
* Q's crossings of VDD/2 are counted over a window of exactly 32 clock periods. The window
* starts and ends in the middle of CLK's low phase (0.625 ns before a rising CLK edge), where a
* working divider's Q is settled, so its count is state-independent: 16 rising and 16 falling.
* errors = |rises - 16| + |falls - 16| counts missing and extra edges alike (a runt that
* crosses VDD/2 and comes back is two extra edges; one that stays short of VDD/2 is none).
* The counters are XSPICE digital toggle flip-flops behind an adc_bridge with its threshold
* at VDD/2, held at zero until the window opens and read at its end: exact counts, no
* analog integration. Each count is 8 bits (0..255), so a chattering Q still reads as errors.
* A failed measure voids the run: errors rests on both counts.
.param vdd=1.2
.param per=2.5n t0=0.5n tedge=50p
.param ws=14.8750n we=94.8750n
VDD vdd 0 {vdd}
VIN clkin 0 PULSE({vdd} 0 {t0} {tedge} {tedge} {per/2-tedge} {per})
XINV clk clkin vdd 0 sg13g2_inv_1
XDUT clk q vdd 0 oc_tspc_div2_1
XLOAD lq q vdd vdd vdd 0 sg13g2_dfrbpq_1
* window: counters held in reset until ws
VWIN win 0 PWL(0 {vdd} {ws-1e-11} {vdd} {ws} 0)
AADC [q win] [dq dwin] adc_half
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
AINV dq dqn dinv
.model dinv d_inverter(rise_delay=1p fall_delay=1p)
AONE one dhigh
.model dhigh d_pullup
.model dtff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac01 dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
* ripple counter of Q's rising crossings: bit 0 toggles on each, bit i on bit i-1 falling
AR0 one dq null dwin r0 r0n dtff
AR1 one r0n null dwin r1 r1n dtff
AR2 one r1n null dwin r2 r2n dtff
AR3 one r2n null dwin r3 r3n dtff
AR4 one r3n null dwin r4 r4n dtff
AR5 one r4n null dwin r5 r5n dtff
AR6 one r5n null dwin r6 r6n dtff
AR7 one r6n null dwin r7 r7n dtff
ARDAC [r0 r1 r2 r3 r4 r5 r6 r7] [vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7] dac01
BRSUM nrise 0 V = 1*v(vr0)+2*v(vr1)+4*v(vr2)+8*v(vr3)+16*v(vr4)+32*v(vr5)+64*v(vr6)+128*v(vr7)
* ripple counter of Q's falling crossings: bit 0 toggles on each, bit i on bit i-1 falling
AF0 one dqn null dwin f0 f0n dtff
AF1 one f0n null dwin f1 f1n dtff
AF2 one f1n null dwin f2 f2n dtff
AF3 one f2n null dwin f3 f3n dtff
AF4 one f3n null dwin f4 f4n dtff
AF5 one f4n null dwin f5 f5n dtff
AF6 one f5n null dwin f6 f6n dtff
AF7 one f6n null dwin f7 f7n dtff
AFDAC [f0 f1 f2 f3 f4 f5 f6 f7] [vf0 vf1 vf2 vf3 vf4 vf5 vf6 vf7] dac01
BFSUM nfall 0 V = 1*v(vf0)+2*v(vf1)+4*v(vf2)+8*v(vf3)+16*v(vf4)+32*v(vf5)+64*v(vf6)+128*v(vf7)
* TMAX 10 ps throughout: the clock switches all the time
.tran 1p 96.1250n 0 10p
.meas tran rises FIND v(nrise) AT={we}
.meas tran falls FIND v(nfall) AT={we}
.meas tran errors param='abs(rises-16)+abs(falls-16)'
.end
