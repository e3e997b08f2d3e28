reset_dffr: oc_tspc_dffr_1 through asynchronous reset cases, checkpoints where Q is not within 10 % of VDD of the Verilog model
.param vdd=1.2
VDD vdd 0 {vdd}

* Rising CLK edges at 1 ns + k * 4 ns, falling ones 2 ns later
VCLKB clkb 0 PULSE({vdd} 0 1n 50p 50p 1.95n 4n)
XCLK clk clkb vdd 0 sg13g2_inv_1

* Reset asserted while CLK is low at 3.8 ns, held through two rising and two falling edges,
* and released while CLK is high at 9.8 ns. Then asserted while CLK is high at 13.8 ns and
* released while CLK is low at 15.8 ns. Asserted again at 19.5 ns and 23.5 ns, and released
* 300 ps before the rising edge at 21 ns and 300 ps after the one at 25 ns. Last, a 400 ps
* pulse while CLK is high and one while it is low. Q is 1 before each assertion.
VRST rst 0 PWL(0 0 3.8n 0 3.85n {vdd} 9.8n {vdd} 9.85n 0
+ 13.8n 0 13.85n {vdd} 15.8n {vdd} 15.85n 0
+ 19.5n 0 19.55n {vdd} 20.7n {vdd} 20.75n 0
+ 23.5n 0 23.55n {vdd} 25.3n {vdd} 25.35n 0
+ 38.4n 0 38.45n {vdd} 38.8n {vdd} 38.85n 0
+ 43.5n 0 43.55n {vdd} 43.9n {vdd} 43.95n 0)
XRST rstb rst vdd 0 sg13g2_inv_1

* D is 1 but for the capture of a 0 at 33 ns
VD d 0 PWL(0 {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd})

XDUT d clk rstb q vdd 0 oc_tspc_dffr_1
XLOAD lq clk q vdd vdd 0 sg13g2_dfrbpq_1

* 10 ps TMAX throughout
.tran 1p 46.5n 0 10p

* CHECKPOINTS
.meas tran q_capture_1 FIND v(q) AT=2.5n
.meas tran q_assert_clk_low FIND v(q) AT=4.6n
.meas tran q_held_clk_high FIND v(q) AT=6n
.meas tran q_held_after_fall FIND v(q) AT=8n
.meas tran q_release_clk_high FIND v(q) AT=10.6n
.meas tran q_release_clk_high_fall FIND v(q) AT=12n
.meas tran q_capture_2 FIND v(q) AT=13.6n
.meas tran q_assert_clk_high FIND v(q) AT=14.6n
.meas tran q_release_clk_low FIND v(q) AT=16.8n
.meas tran q_capture_3 FIND v(q) AT=18n
.meas tran q_assert_before_early FIND v(q) AT=20.5n
.meas tran q_release_early FIND v(q) AT=22.5n
.meas tran q_assert_before_late FIND v(q) AT=24.6n
.meas tran q_release_late_high FIND v(q) AT=26.5n
.meas tran q_release_late_low FIND v(q) AT=28n
.meas tran q_capture_4 FIND v(q) AT=30.5n
.meas tran q_capture_0 FIND v(q) AT=34.5n
.meas tran q_capture_5 FIND v(q) AT=38.2n
.meas tran q_pulse_clk_high FIND v(q) AT=38.95n
.meas tran q_pulse_clk_high_fall FIND v(q) AT=40.5n
.meas tran q_capture_6 FIND v(q) AT=42n
.meas tran q_pulse_clk_low FIND v(q) AT=44.5n
.meas tran q_capture_7 FIND v(q) AT=46n

* Each term is 1 where Q misses the model's level by more than 10 % of VDD
.meas tran errors_high param='(q_capture_1<0.9*vdd)+(q_capture_2<0.9*vdd)+(q_capture_3<0.9*vdd)
+ +(q_release_early<0.9*vdd)+(q_capture_4<0.9*vdd)+(q_capture_5<0.9*vdd)+(q_capture_6<0.9*vdd)
+ +(q_capture_7<0.9*vdd)'
.meas tran errors_low param='(q_assert_clk_low>0.1*vdd)+(q_held_clk_high>0.1*vdd)
+ +(q_held_after_fall>0.1*vdd)+(q_release_clk_high>0.1*vdd)+(q_release_clk_high_fall>0.1*vdd)
+ +(q_assert_clk_high>0.1*vdd)+(q_release_clk_low>0.1*vdd)+(q_assert_before_early>0.1*vdd)
+ +(q_assert_before_late>0.1*vdd)+(q_release_late_high>0.1*vdd)+(q_release_late_low>0.1*vdd)
+ +(q_capture_0>0.1*vdd)+(q_pulse_clk_high>0.1*vdd)+(q_pulse_clk_high_fall>0.1*vdd)
+ +(q_pulse_clk_low>0.1*vdd)'
.meas tran errors param='errors_high+errors_low'

* RESET_B falling to Q falling, while CLK is low and while it is high
.meas tran reset_delay_clk_low TRIG v(rstb) VAL={vdd/2} TD=3n FALL=1 TARG v(q) VAL={vdd/2} TD=3n FALL=1
.meas tran reset_delay_clk_high TRIG v(rstb) VAL={vdd/2} TD=13n FALL=1 TARG v(q) VAL={vdd/2} TD=13n FALL=1
.end
