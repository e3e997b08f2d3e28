pshrink: oc_pshrink_1 pulse width, lead and pulse count for 8 input pulses of 2.5 ns every 10 ns
.param vdd=1.2
.param t0=1n per=10n tedge=50p
VDD vdd 0 {vdd}

* Input from a kit buffer, output into a kit inverter
VIN ain 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {2.5n-tedge} {per})
XBUF a ain vdd 0 sg13g2_buf_1
XDUT a y vdd 0 oc_pshrink_1
XLOAD ly y vdd 0 sg13g2_inv_2

* Rising crossings of Y at VDD/2, counted from 0.5 ns on
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dtff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac01 dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
AONE one dhigh
.model dhigh d_pullup
VCRST crsta 0 PWL(0 {vdd} 0.5n {vdd} 0.501n 0)
AADC [y crsta] [dy crst] adc_half
AC0 one dy null crst c0 c0n dtff
AC1 one c0n null crst c1 c1n dtff
AC2 one c1n null crst c2 c2n dtff
AC3 one c2n null crst c3 c3n dtff
AC4 one c3n null crst c4 c4n dtff
AC5 one c4n null crst c5 c5n dtff
ACDAC [c0 c1 c2 c3 c4 c5] [vc0 vc1 vc2 vc3 vc4 vc5] dac01
BCSUM ncross 0 V = v(vc0) + 2*v(vc1) + 4*v(vc2) + 8*v(vc3) + 16*v(vc4) + 32*v(vc5)

* TMAX is 20 ps, which keeps T_pw and the lead within 2 ps of a 10 ps run at every corner,
* temperature and mismatch sample in a little over half the time
.tran 1p 81.5n 0 20p

* PULSE WIDTH AND LEAD, PULSES 2 TO 8
.meas tran pw2 TRIG v(y) VAL={vdd/2} TD=10.5n RISE=1 TARG v(y) VAL={vdd/2} TD=10.5n FALL=1
.meas tran pw3 TRIG v(y) VAL={vdd/2} TD=20.5n RISE=1 TARG v(y) VAL={vdd/2} TD=20.5n FALL=1
.meas tran pw4 TRIG v(y) VAL={vdd/2} TD=30.5n RISE=1 TARG v(y) VAL={vdd/2} TD=30.5n FALL=1
.meas tran pw5 TRIG v(y) VAL={vdd/2} TD=40.5n RISE=1 TARG v(y) VAL={vdd/2} TD=40.5n FALL=1
.meas tran pw6 TRIG v(y) VAL={vdd/2} TD=50.5n RISE=1 TARG v(y) VAL={vdd/2} TD=50.5n FALL=1
.meas tran pw7 TRIG v(y) VAL={vdd/2} TD=60.5n RISE=1 TARG v(y) VAL={vdd/2} TD=60.5n FALL=1
.meas tran pw8 TRIG v(y) VAL={vdd/2} TD=70.5n RISE=1 TARG v(y) VAL={vdd/2} TD=70.5n FALL=1
.meas tran ld2 TRIG v(a) VAL={vdd/2} TD=10.5n RISE=1 TARG v(y) VAL={vdd/2} TD=10.5n RISE=1
.meas tran ld3 TRIG v(a) VAL={vdd/2} TD=20.5n RISE=1 TARG v(y) VAL={vdd/2} TD=20.5n RISE=1
.meas tran ld4 TRIG v(a) VAL={vdd/2} TD=30.5n RISE=1 TARG v(y) VAL={vdd/2} TD=30.5n RISE=1
.meas tran ld5 TRIG v(a) VAL={vdd/2} TD=40.5n RISE=1 TARG v(y) VAL={vdd/2} TD=40.5n RISE=1
.meas tran ld6 TRIG v(a) VAL={vdd/2} TD=50.5n RISE=1 TARG v(y) VAL={vdd/2} TD=50.5n RISE=1
.meas tran ld7 TRIG v(a) VAL={vdd/2} TD=60.5n RISE=1 TARG v(y) VAL={vdd/2} TD=60.5n RISE=1
.meas tran ld8 TRIG v(a) VAL={vdd/2} TD=70.5n RISE=1 TARG v(y) VAL={vdd/2} TD=70.5n RISE=1

* Both widths are printed, and tpw_ns is whichever lies farther from 1.25 ns, so that one
* row with a min and a max judges the narrowest and the widest pulse alike.
.meas tran tpw_min_ns param='1e9*min(min(min(pw2,pw3),min(pw4,pw5)),min(min(pw6,pw7),pw8))'
.meas tran tpw_max_ns param='1e9*max(max(max(pw2,pw3),max(pw4,pw5)),max(max(pw6,pw7),pw8))'
.meas tran tpw_wide param='(tpw_max_ns-1.25)>(1.25-tpw_min_ns)'
.meas tran tpw_ns param='tpw_wide*tpw_max_ns+(1-tpw_wide)*tpw_min_ns'
.meas tran lead_ns param='1e9*max(max(max(ld2,ld3),max(ld4,ld5)),max(max(ld6,ld7),ld8))'

* PULSE COUNT, PULSES 1 TO 8
* A period is silent when Y never reaches VDD/2 in it. Quiet windows run from 2.2 ns after
* each input edge, shortly before the input falls, to 0.1 ns before the next edge, and a
* window counts once when Y passes 10 % of VDD in it. Every window ends before the run does,
* because ngspice 45 reads a MAX whose window lies past the end as 0 instead of failing.
.meas tran y1 MAX v(y) from=0.5n to=10.9n
.meas tran y2 MAX v(y) from=10.9n to=20.9n
.meas tran y3 MAX v(y) from=20.9n to=30.9n
.meas tran y4 MAX v(y) from=30.9n to=40.9n
.meas tran y5 MAX v(y) from=40.9n to=50.9n
.meas tran y6 MAX v(y) from=50.9n to=60.9n
.meas tran y7 MAX v(y) from=60.9n to=70.9n
.meas tran y8 MAX v(y) from=70.9n to=80.9n
.meas tran q0 MAX v(y) from=0.1n to=0.9n
.meas tran q1 MAX v(y) from=3.2n to=10.9n
.meas tran q2 MAX v(y) from=13.2n to=20.9n
.meas tran q3 MAX v(y) from=23.2n to=30.9n
.meas tran q4 MAX v(y) from=33.2n to=40.9n
.meas tran q5 MAX v(y) from=43.2n to=50.9n
.meas tran q6 MAX v(y) from=53.2n to=60.9n
.meas tran q7 MAX v(y) from=63.2n to=70.9n
.meas tran q8 MAX v(y) from=73.2n to=80.9n
.meas tran crossings FIND v(ncross) AT=81n
.meas tran silent param='(y1<vdd/2)+(y2<vdd/2)+(y3<vdd/2)+(y4<vdd/2)+(y5<vdd/2)+(y6<vdd/2)+(y7<vdd/2)+(y8<vdd/2)'
.meas tran stray param='(q0>0.1*vdd)+(q1>0.1*vdd)+(q2>0.1*vdd)+(q3>0.1*vdd)+(q4>0.1*vdd)+(q5>0.1*vdd)+(q6>0.1*vdd)+(q7>0.1*vdd)+(q8>0.1*vdd)'

* crossings - 8 + 2 * silent is the sum over the periods of |crossings in the period - 1|,
* so a missing pulse is never offset by an extra one.
.meas tran pulse_errors param='crossings-8+2*silent+stray'

* RC RECOVERY, JUST BEFORE EACH INPUT EDGE OF PULSES 2 TO 8
.meas tran rc2 FIND v(xdut.rc) AT=10.9n
.meas tran rc3 FIND v(xdut.rc) AT=20.9n
.meas tran rc4 FIND v(xdut.rc) AT=30.9n
.meas tran rc5 FIND v(xdut.rc) AT=40.9n
.meas tran rc6 FIND v(xdut.rc) AT=50.9n
.meas tran rc7 FIND v(xdut.rc) AT=60.9n
.meas tran rc8 FIND v(xdut.rc) AT=70.9n
.meas tran rc_pre_min param='min(min(min(rc2,rc3),min(rc4,rc5)),min(min(rc6,rc7),rc8))'
.meas tran rc_low_min MIN v(xdut.rc) from=10.9n to=80.9n
.meas tran rc_short_mv param='1000*(vdd-rc_pre_min)'
.end
