syncgen: oc_syncgen, routed and extracted, at 400 MHz from reset: Table 4.2 sequence, T_pw, phase spacing, complement skew and energy per 10 ns period
.param vdd=1.2
.param per=2.5n t0=1n tedge=50p

* rst_n is released 2 reference cycles in, 165 ps after the clock's edge at the source.
* Both pass the same two inverters, and the clock tree reaches the release synchroniser's
* CLK pins 177 / 280 / 114 ps after the block's clk pin at tt / ss / ff (a scratch probe of
* this netlist). The release then comes about 10 ps before that edge at tt, inside the
* recovery window, and 115 ps before it at ss and 50 ps after it at ff.
.param trel={t0+2*per+165p}

* SUPPLIES
* VDD feeds the block alone, so its charge is the block's energy. The drivers and loads
* have their own.
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}

* CLOCK AND RESET THROUGH KIT INVERTERS
VCK ck0 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {per/2-tedge} {per})
XCK1 ck1 ck0 vddx 0 sg13g2_inv_2
XCK2 clk ck1 vddx 0 sg13g2_inv_4
VRS rs0 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
XRS1 rs1 rs0 vddx 0 sg13g2_inv_2
XRS2 rst_n rs1 vddx 0 sg13g2_inv_4

XDUT clk rst_n s0 s0n s1 s1n s2 s2n s3 s3n vdd 0 oc_syncgen

* LOADS
* Each output drives the first stage of the oscillator's driver, a sg13g2_inv_4.
XL0 l0 s0 vddx 0 sg13g2_inv_4
XL1 l1 s1 vddx 0 sg13g2_inv_4
XL2 l2 s2 vddx 0 sg13g2_inv_4
XL3 l3 s3 vddx 0 sg13g2_inv_4
XL0N l0n s0n vddx 0 sg13g2_inv_4
XL1N l1n s1n vddx 0 sg13g2_inv_4
XL2N l2n s2n vddx 0 sg13g2_inv_4
XL3N l3n s3n vddx 0 sg13g2_inv_4

* RUN
* 22 reference cycles leave 19 after the release. The first pulse may come up to 4 rising
* edges after it, so at least 16 cycles are judged. TMAX is 20 ps, which keeps T_pw, spacing
* and skew within 1 ps of a 10 ps run at each corner in half the time. benches/syncgen.py
* judges the waveforms that wrdata writes beside the deck. The analysis runs from the
* control block, because wrdata needs its vectors and batch mode would otherwise run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 10p 56.5n 0 20p
wrdata syncgen.dat v(vdd) v(clk) v(rst_n) v(xdut.c0) v(xdut.c1) v(s0) v(s1) v(s2) v(s3) v(s0n) v(s1n) v(s2n) v(s3n) i(vdd)
.endc
.end
