div2_fmax: highest clock of a fixed list up to which oc_tspc_div2_1 divides by two
.param vdd=1.2 t0=0.2n tedge=20p gap=0.2n
* clock periods, 1.2 to 5.6 GHz
.param per1=0.833333n per2=0.625n per3=0.5n per4=0.416667n per5=0.3125n per6=0.25n per7=0.208333n per8=0.178571n
* burst starts, slowest clock first
.param tb1={t0}
.param tb2={tb1+12*per1+gap}
.param tb3={tb2+12*per2+gap}
.param tb4={tb3+12*per3+gap}
.param tb5={tb4+12*per4+gap}
.param tb6={tb5+12*per5+gap}
.param tb7={tb6+12*per6+gap}
.param tb8={tb7+12*per7+gap}
.param tend={tb8+12*per8+gap}
VDD vdd 0 {vdd}

* XSPICE models
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dtff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac01 dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
AONE one dhigh
.model dhigh d_pullup

* ONE DIVIDER, CLOCKS IN TURN
* One divider takes the list's clocks one after the other in bursts of 12 cycles, because
* eight dividers side by side made every time step solve all eight netlists (81 s at tt
* against 9 s). Each source in the chain pulls the inverter's input low for its own burst.
VB clkin0 0 {vdd}
VIN1 clkin1 clkin0 PULSE(0 {-vdd} {tb1} {tedge} {tedge} {per1/2-tedge} {per1} 12)
VIN2 clkin2 clkin1 PULSE(0 {-vdd} {tb2} {tedge} {tedge} {per2/2-tedge} {per2} 12)
VIN3 clkin3 clkin2 PULSE(0 {-vdd} {tb3} {tedge} {tedge} {per3/2-tedge} {per3} 12)
VIN4 clkin4 clkin3 PULSE(0 {-vdd} {tb4} {tedge} {tedge} {per4/2-tedge} {per4} 12)
VIN5 clkin5 clkin4 PULSE(0 {-vdd} {tb5} {tedge} {tedge} {per5/2-tedge} {per5} 12)
VIN6 clkin6 clkin5 PULSE(0 {-vdd} {tb6} {tedge} {tedge} {per6/2-tedge} {per6} 12)
VIN7 clkin7 clkin6 PULSE(0 {-vdd} {tb7} {tedge} {tedge} {per7/2-tedge} {per7} 12)
VIN8 clkin8 clkin7 PULSE(0 {-vdd} {tb8} {tedge} {tedge} {per8/2-tedge} {per8} 12)
XINV clk clkin8 vdd 0 sg13g2_inv_1
XDUT clk q vdd 0 oc_tspc_div2_1
XLOAD lq q vdd vdd vdd 0 sg13g2_dfrbpq_1

* RISE COUNTERS
* Q's rising crossings of VDD/2 are counted in cycles 5 to 12 of each burst, which gives 4
* for a divider. The window enables the counter's first stage instead of gating Q, to avoid
* counting a Q that is already high as the window opens.
VWIN1 win1a 0 PWL(0 0 {tb1+4*per1} 0 {tb1+4*per1+1p} {vdd} {tb1+12*per1} {vdd} {tb1+12*per1+1p} 0)
VWIN2 win2a 0 PWL(0 0 {tb2+4*per2} 0 {tb2+4*per2+1p} {vdd} {tb2+12*per2} {vdd} {tb2+12*per2+1p} 0)
VWIN3 win3a 0 PWL(0 0 {tb3+4*per3} 0 {tb3+4*per3+1p} {vdd} {tb3+12*per3} {vdd} {tb3+12*per3+1p} 0)
VWIN4 win4a 0 PWL(0 0 {tb4+4*per4} 0 {tb4+4*per4+1p} {vdd} {tb4+12*per4} {vdd} {tb4+12*per4+1p} 0)
VWIN5 win5a 0 PWL(0 0 {tb5+4*per5} 0 {tb5+4*per5+1p} {vdd} {tb5+12*per5} {vdd} {tb5+12*per5+1p} 0)
VWIN6 win6a 0 PWL(0 0 {tb6+4*per6} 0 {tb6+4*per6+1p} {vdd} {tb6+12*per6} {vdd} {tb6+12*per6+1p} 0)
VWIN7 win7a 0 PWL(0 0 {tb7+4*per7} 0 {tb7+4*per7+1p} {vdd} {tb7+12*per7} {vdd} {tb7+12*per7+1p} 0)
VWIN8 win8a 0 PWL(0 0 {tb8+4*per8} 0 {tb8+4*per8+1p} {vdd} {tb8+12*per8} {vdd} {tb8+12*per8+1p} 0)
AADC [q win1a win2a win3a win4a win5a win6a win7a win8a] [dq win1 win2 win3 win4 win5 win6 win7 win8] adc_half
AC1_0 win1 dq null null c1_0 c1_0n dtff
AC1_1 one c1_0n null null c1_1 c1_1n dtff
AC1_2 one c1_1n null null c1_2 c1_2n dtff
AC1_3 one c1_2n null null c1_3 c1_3n dtff
ACDAC1 [c1_0 c1_1 c1_2 c1_3] [v1_0 v1_1 v1_2 v1_3] dac01
BSUM1 n1 0 V = v(v1_0) + 2*v(v1_1) + 4*v(v1_2) + 8*v(v1_3)
AC2_0 win2 dq null null c2_0 c2_0n dtff
AC2_1 one c2_0n null null c2_1 c2_1n dtff
AC2_2 one c2_1n null null c2_2 c2_2n dtff
AC2_3 one c2_2n null null c2_3 c2_3n dtff
ACDAC2 [c2_0 c2_1 c2_2 c2_3] [v2_0 v2_1 v2_2 v2_3] dac01
BSUM2 n2 0 V = v(v2_0) + 2*v(v2_1) + 4*v(v2_2) + 8*v(v2_3)
AC3_0 win3 dq null null c3_0 c3_0n dtff
AC3_1 one c3_0n null null c3_1 c3_1n dtff
AC3_2 one c3_1n null null c3_2 c3_2n dtff
AC3_3 one c3_2n null null c3_3 c3_3n dtff
ACDAC3 [c3_0 c3_1 c3_2 c3_3] [v3_0 v3_1 v3_2 v3_3] dac01
BSUM3 n3 0 V = v(v3_0) + 2*v(v3_1) + 4*v(v3_2) + 8*v(v3_3)
AC4_0 win4 dq null null c4_0 c4_0n dtff
AC4_1 one c4_0n null null c4_1 c4_1n dtff
AC4_2 one c4_1n null null c4_2 c4_2n dtff
AC4_3 one c4_2n null null c4_3 c4_3n dtff
ACDAC4 [c4_0 c4_1 c4_2 c4_3] [v4_0 v4_1 v4_2 v4_3] dac01
BSUM4 n4 0 V = v(v4_0) + 2*v(v4_1) + 4*v(v4_2) + 8*v(v4_3)
AC5_0 win5 dq null null c5_0 c5_0n dtff
AC5_1 one c5_0n null null c5_1 c5_1n dtff
AC5_2 one c5_1n null null c5_2 c5_2n dtff
AC5_3 one c5_2n null null c5_3 c5_3n dtff
ACDAC5 [c5_0 c5_1 c5_2 c5_3] [v5_0 v5_1 v5_2 v5_3] dac01
BSUM5 n5 0 V = v(v5_0) + 2*v(v5_1) + 4*v(v5_2) + 8*v(v5_3)
AC6_0 win6 dq null null c6_0 c6_0n dtff
AC6_1 one c6_0n null null c6_1 c6_1n dtff
AC6_2 one c6_1n null null c6_2 c6_2n dtff
AC6_3 one c6_2n null null c6_3 c6_3n dtff
ACDAC6 [c6_0 c6_1 c6_2 c6_3] [v6_0 v6_1 v6_2 v6_3] dac01
BSUM6 n6 0 V = v(v6_0) + 2*v(v6_1) + 4*v(v6_2) + 8*v(v6_3)
AC7_0 win7 dq null null c7_0 c7_0n dtff
AC7_1 one c7_0n null null c7_1 c7_1n dtff
AC7_2 one c7_1n null null c7_2 c7_2n dtff
AC7_3 one c7_2n null null c7_3 c7_3n dtff
ACDAC7 [c7_0 c7_1 c7_2 c7_3] [v7_0 v7_1 v7_2 v7_3] dac01
BSUM7 n7 0 V = v(v7_0) + 2*v(v7_1) + 4*v(v7_2) + 8*v(v7_3)
AC8_0 win8 dq null null c8_0 c8_0n dtff
AC8_1 one c8_0n null null c8_1 c8_1n dtff
AC8_2 one c8_1n null null c8_2 c8_2n dtff
AC8_3 one c8_2n null null c8_3 c8_3n dtff
ACDAC8 [c8_0 c8_1 c8_2 c8_3] [v8_0 v8_1 v8_2 v8_3] dac01
BSUM8 n8 0 V = v(v8_0) + 2*v(v8_1) + 4*v(v8_2) + 8*v(v8_3)

* 10 ps TMAX throughout
.tran 1p {tend} 0 10p

* Rises counted, and Q's swing within each window
.meas tran rises1 FIND v(n1) AT={tb1+12*per1+0.1n}
.meas tran qmax1 MAX v(q) from={tb1+4*per1} to={tb1+12*per1}
.meas tran qmin1 MIN v(q) from={tb1+4*per1} to={tb1+12*per1}
.meas tran ok1 param='(abs(rises1-4) < 0.5) * (qmax1 > 0.9*vdd) * (qmin1 < 0.1*vdd)'
.meas tran rises2 FIND v(n2) AT={tb2+12*per2+0.1n}
.meas tran qmax2 MAX v(q) from={tb2+4*per2} to={tb2+12*per2}
.meas tran qmin2 MIN v(q) from={tb2+4*per2} to={tb2+12*per2}
.meas tran ok2 param='(abs(rises2-4) < 0.5) * (qmax2 > 0.9*vdd) * (qmin2 < 0.1*vdd)'
.meas tran rises3 FIND v(n3) AT={tb3+12*per3+0.1n}
.meas tran qmax3 MAX v(q) from={tb3+4*per3} to={tb3+12*per3}
.meas tran qmin3 MIN v(q) from={tb3+4*per3} to={tb3+12*per3}
.meas tran ok3 param='(abs(rises3-4) < 0.5) * (qmax3 > 0.9*vdd) * (qmin3 < 0.1*vdd)'
.meas tran rises4 FIND v(n4) AT={tb4+12*per4+0.1n}
.meas tran qmax4 MAX v(q) from={tb4+4*per4} to={tb4+12*per4}
.meas tran qmin4 MIN v(q) from={tb4+4*per4} to={tb4+12*per4}
.meas tran ok4 param='(abs(rises4-4) < 0.5) * (qmax4 > 0.9*vdd) * (qmin4 < 0.1*vdd)'
.meas tran rises5 FIND v(n5) AT={tb5+12*per5+0.1n}
.meas tran qmax5 MAX v(q) from={tb5+4*per5} to={tb5+12*per5}
.meas tran qmin5 MIN v(q) from={tb5+4*per5} to={tb5+12*per5}
.meas tran ok5 param='(abs(rises5-4) < 0.5) * (qmax5 > 0.9*vdd) * (qmin5 < 0.1*vdd)'
.meas tran rises6 FIND v(n6) AT={tb6+12*per6+0.1n}
.meas tran qmax6 MAX v(q) from={tb6+4*per6} to={tb6+12*per6}
.meas tran qmin6 MIN v(q) from={tb6+4*per6} to={tb6+12*per6}
.meas tran ok6 param='(abs(rises6-4) < 0.5) * (qmax6 > 0.9*vdd) * (qmin6 < 0.1*vdd)'
.meas tran rises7 FIND v(n7) AT={tb7+12*per7+0.1n}
.meas tran qmax7 MAX v(q) from={tb7+4*per7} to={tb7+12*per7}
.meas tran qmin7 MIN v(q) from={tb7+4*per7} to={tb7+12*per7}
.meas tran ok7 param='(abs(rises7-4) < 0.5) * (qmax7 > 0.9*vdd) * (qmin7 < 0.1*vdd)'
.meas tran rises8 FIND v(n8) AT={tb8+12*per8+0.1n}
.meas tran qmax8 MAX v(q) from={tb8+4*per8} to={tb8+12*per8}
.meas tran qmin8 MIN v(q) from={tb8+4*per8} to={tb8+12*per8}
.meas tran ok8 param='(abs(rises8-4) < 0.5) * (qmax8 > 0.9*vdd) * (qmin8 < 0.1*vdd)'

* The highest clock up to which every clock of the list divides (0 if 1.2 GHz fails)
.meas tran all1 param='ok1'
.meas tran all2 param='all1*ok2'
.meas tran all3 param='all2*ok3'
.meas tran all4 param='all3*ok4'
.meas tran all5 param='all4*ok5'
.meas tran all6 param='all5*ok6'
.meas tran all7 param='all6*ok7'
.meas tran all8 param='all7*ok8'
.meas tran ghz param='1.2*all1 + 0.4*all2 + 0.4*all3 + 0.4*all4 + 0.8*all5 + 0.8*all6 + 0.8*all7 + 0.8*all8'
.end
