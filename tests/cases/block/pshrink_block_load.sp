oc_pshrink_1 pulse width with the block's load at typ_1p20V_25C
* Written apart from the block bench: each copy drives a sg13g2_inv_1 (the inverted copy),
* a sg13g2_inv_4 (the oscillator's driver) and the routed wire of its s_i from the block's
* SPEF. A is 2.5 ns high every 10 ns, from a kit buffer of its own.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include NETLIST
.include KIT
.temp 25
.param vdd=1.2 tedge=50p

VDD vdd 0 {vdd}
VA ain 0 PULSE(0 {vdd} 1n {tedge} {tedge} {2.5n-tedge} 10n)

XB0 a0 ain vdd 0 sg13g2_buf_1
XS0 a0 y0 vdd 0 oc_pshrink_1
XC0 n0 y0 vdd 0 sg13g2_inv_1
XL0 l0 y0 vdd 0 sg13g2_inv_4
CW0 y0 0 WIRE0
XB1 a1 ain vdd 0 sg13g2_buf_1
XS1 a1 y1 vdd 0 oc_pshrink_1
XC1 n1 y1 vdd 0 sg13g2_inv_1
XL1 l1 y1 vdd 0 sg13g2_inv_4
CW1 y1 0 WIRE1
XB2 a2 ain vdd 0 sg13g2_buf_1
XS2 a2 y2 vdd 0 oc_pshrink_1
XC2 n2 y2 vdd 0 sg13g2_inv_1
XL2 l2 y2 vdd 0 sg13g2_inv_4
CW2 y2 0 WIRE2
XB3 a3 ain vdd 0 sg13g2_buf_1
XS3 a3 y3 vdd 0 oc_pshrink_1
XC3 n3 y3 vdd 0 sg13g2_inv_1
XL3 l3 y3 vdd 0 sg13g2_inv_4
CW3 y3 0 WIRE3

* the second pulse, after the RC node has recovered once as in the block; it ends by 12.6 ns
.tran 10p 13.5n 0 10p
.meas tran tpw0 trig v(y0) val={vdd/2} td=10.5n rise=1 targ v(y0) val={vdd/2} td=10.5n fall=1
.meas tran tpw1 trig v(y1) val={vdd/2} td=10.5n rise=1 targ v(y1) val={vdd/2} td=10.5n fall=1
.meas tran tpw2 trig v(y2) val={vdd/2} td=10.5n rise=1 targ v(y2) val={vdd/2} td=10.5n fall=1
.meas tran tpw3 trig v(y3) val={vdd/2} td=10.5n rise=1 targ v(y3) val={vdd/2} td=10.5n fall=1
.end
