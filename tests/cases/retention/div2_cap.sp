oc_tspc_div2_1 at ff, 1.32 V and 125 C, CLK high: device capacitance at X held at 0
* DEVICES holds the cell's extracted transistors alone, without the wiring capacitors. The
* source on X carries 1 V of AC at 100 MHz, and the charge it moves gives the capacitance.
.lib cornerMOSlv.lib mos_ff
.temp 125
.param vdd=1.32
.include DEVICES

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 {vdd}
VX x 0 0 AC 1

.control
ac lin 1 100meg 100meg
let c_node = -imag(i(vx))/(2*pi*frequency)
echo "RESULT c_node $&c_node"
echo "RESULT done 1"
.endc
.end
