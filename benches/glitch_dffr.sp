glitch_dffr: largest excursion of oc_tspc_dffr_1's held Q from its rail with RESET_B high, 16 edges holding 0 and 16 holding 1
.param vdd=1.2
VDD vdd 0 {vdd}

* Slow ideal clock, inverter-driven clock
VCLK clk 0 PULSE(0 {vdd} 1.0n 0.1875n 0.1875n 1.0625n 2.5n)
VCLKB clkb 0 PULSE({vdd} 0 1.06875n 50p 50p 1.2n 2.5n)
XINV clkf clkb vdd 0 sg13g2_inv_1

* D is also raised after the hold time and dropped before the setup time in cycles 6 to 9,
* and the reverse in cycles 16 to 19, so that some held edges see D move.
VD d 0 PWL(0 0 16.35n 0 16.4n {vdd} 18n {vdd} 18.05n 0
+ 18.85n 0 18.9n {vdd} 20.5n {vdd} 20.55n 0 21.35n 0 21.4n {vdd}
+ 23n {vdd} 23.05n 0 23.85n 0 23.9n {vdd} 25.5n {vdd} 25.55n 0
+ 26.35n 0 26.4n {vdd} 41.35n {vdd} 41.4n 0 43n 0 43.05n {vdd}
+ 43.85n {vdd} 43.9n 0 45.5n 0 45.55n {vdd} 46.35n {vdd} 46.4n 0
+ 48n 0 48.05n {vdd} 48.85n {vdd} 48.9n 0 50.5n 0 50.55n {vdd})

* One copy per clock, RESET_B tied high, loaded
XSLOW d clk vdd qs vdd 0 oc_tspc_dffr_1
XFAST d clkf vdd qf vdd 0 oc_tspc_dffr_1
XLOADS lqs clk qs vdd vdd 0 sg13g2_dfrbpq_1
XLOADF lqf clkf qf vdd vdd 0 sg13g2_dfrbpq_1

* 10 ps TMAX throughout
.tran 1p 50.55n 0 10p

* Holding 0, cycles 2 to 9
* Both windows end before the run does, because ngspice 45 reads a MAX or MIN whose window
* lies past the end as 0 instead of failing the measure.
.meas tran s0max MAX v(qs) from=5.4n to=25.35n
.meas tran s0min MIN v(qs) from=5.4n to=25.35n
.meas tran f0max MAX v(qf) from=5.4n to=25.35n
.meas tran f0min MIN v(qf) from=5.4n to=25.35n

* Holding 1, cycles 12 to 19
.meas tran s1max MAX v(qs) from=30.4n to=50.35n
.meas tran s1min MIN v(qs) from=30.4n to=50.35n
.meas tran f1max MAX v(qf) from=30.4n to=50.35n
.meas tran f1min MIN v(qf) from=30.4n to=50.35n

* Worst excursion from either rail
.meas tran volts_hold0 param='max(max(s0max,-s0min),max(f0max,-f0min))'
.meas tran volts_hold1 param='max(max(vdd-s1min,s1max-vdd),max(vdd-f1min,f1max-vdd))'
.meas tran volts param='max(volts_hold0,volts_hold1)'
.end
