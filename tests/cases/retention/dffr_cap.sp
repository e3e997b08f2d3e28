oc_tspc_dffr_1 at ff, 1.32 V and 125 C, CLK and RESET_B high and D low: device capacitance at X and PL
* DEVICES holds the cell's extracted transistors alone, without the wiring capacitors.
* Each source in turn carries 1 V of AC at 100 MHz, and the charge it moves gives the
* capacitance to its node and the coupling into PL.
.lib cornerMOSlv.lib mos_ff
.temp 125
.param vdd=1.32
.include DEVICES

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 {vdd}
VD D 0 0
VRST RESET_B 0 {vdd}
VX x 0 {vdd}
VPL pl 0 0

.control
alter vx ac=1
ac lin 1 100meg 100meg
let c_node = -imag(i(vx))/(2*pi*frequency)
let c_gate_node = imag(i(vpl))/(2*pi*frequency)
echo "RESULT c_node $&c_node"
echo "RESULT c_gate_node $&c_gate_node"

alter vx ac=0
alter vpl ac=1
ac lin 1 100meg 100meg
let c_gate = -imag(i(vpl))/(2*pi*frequency)
echo "RESULT c_gate $&c_gate"

alter vpl ac=0
alter vd ac=1
ac lin 1 100meg 100meg
let c_gate_d = imag(i(vpl))/(2*pi*frequency)
echo "RESULT c_gate_d $&c_gate_d"
echo "RESULT done 1"
.endc
.end
