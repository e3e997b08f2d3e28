glitch_dff: largest excursion of oc_tspc_dff_1's held Q from its rail, 16 edges holding 0 and 16 holding 1
* Two copies of the flip-flop see the same D:
*   XSLOW's CLK is an ideal source with a slow edge, 150 ps 10-90 % (187.5 ps 0-100 %),
*   XFAST's CLK comes from a kit sg13g2_inv_1 driven by an ideal source with 50 ps edges.
* Each Q is loaded by a kit sg13g2_dfrbpq_1's D pin. CLK period 2.5 ns, first rising edge
* (cycle 0) at 1.0 ns; cycle k rises at 1.0 + 2.5 k ns and falls 1.25 ns later.
* D = 0 from the start: Q is 0 from cycle 0 on. Holding 0, window [5.4, 25.35] ns:
*   the rising and the falling edges of cycles 2..9, 8 + 8 = 16 edges (the rising edge of
*   cycle 10, also a held edge, is left out to keep 16). Cycles 2..5 with D steady at 0;
*   cycles 6..9 are the reviewer's case: D goes to 1 0.35 ns after the rising edge starts
*   (after the hold time), stays through the falling edge, and is back at 0 0.5 ns before
*   the next rising edge (before the setup time).
* D = 1 from 0.35 ns after cycle 10's rising edge: Q becomes 1 at cycle 11.
* Holding 1, window [30.4, 50.35] ns: the rising and falling edges of cycles 12..19,
*   16 edges; cycles 12..15 with D steady at 1, cycles 16..19 with D dropped to 0 in the
*   same way.
* Each window's excursion is |Q - rail| at its worst (above or below the rail); volts is the
* largest over both copies and both windows. Both windows end before the run does (50.35
* against 50.55 ns): ngspice 45 reads a MAX or MIN whose window lies past the end as 0, not
* as a failed measure. A flip-flop that fails to capture shows as an
* excursion near VDD.
.param vdd=1.2
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 1.0n 0.1875n 0.1875n 1.0625n 2.5n)
VCLKB clkb 0 PULSE({vdd} 0 1.06875n 50p 50p 1.2n 2.5n)
XINV clkf clkb vdd 0 sg13g2_inv_1
VD d 0 PWL(0 0 16.35n 0 16.4n {vdd} 18n {vdd} 18.05n 0
+ 18.85n 0 18.9n {vdd} 20.5n {vdd} 20.55n 0 21.35n 0 21.4n {vdd}
+ 23n {vdd} 23.05n 0 23.85n 0 23.9n {vdd} 25.5n {vdd} 25.55n 0
+ 26.35n 0 26.4n {vdd} 41.35n {vdd} 41.4n 0 43n 0 43.05n {vdd}
+ 43.85n {vdd} 43.9n 0 45.5n 0 45.55n {vdd} 46.35n {vdd} 46.4n 0
+ 48n 0 48.05n {vdd} 48.85n {vdd} 48.9n 0 50.5n 0 50.55n {vdd})
XSLOW d clk qs vdd 0 oc_tspc_dff_1
XFAST d clkf qf vdd 0 oc_tspc_dff_1
XLOADS lqs clk qs vdd vdd 0 sg13g2_dfrbpq_1
XLOADF lqf clkf qf vdd vdd 0 sg13g2_dfrbpq_1
* TMAX 10 ps throughout: the clock switches all the time
.tran 1p 50.55n 0 10p
.meas tran s0max MAX v(qs) from=5.4n to=25.35n
.meas tran s0min MIN v(qs) from=5.4n to=25.35n
.meas tran f0max MAX v(qf) from=5.4n to=25.35n
.meas tran f0min MIN v(qf) from=5.4n to=25.35n
.meas tran s1max MAX v(qs) from=30.4n to=50.35n
.meas tran s1min MIN v(qs) from=30.4n to=50.35n
.meas tran f1max MAX v(qf) from=30.4n to=50.35n
.meas tran f1min MIN v(qf) from=30.4n to=50.35n
.meas tran volts_hold0 param='max(max(s0max,-s0min),max(f0max,-f0min))'
.meas tran volts_hold1 param='max(max(vdd-s1min,s1max-vdd),max(vdd-f1min,f1max-vdd))'
.meas tran volts param='max(volts_hold0,volts_hold1)'
.end
