oc_tspc_dffr_1 at ff, 1.32 V and 125 C, CLK and RESET_B high and D low: leakage into PL and out of X
* DEVICES holds the cell's extracted devices at the top level, so that sources can hold PL
* at each level of the sweep and X at its stored 1. PL is swept from below 0, where D's fall
* leaves it.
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
dc VPL -0.3 0.66 0.005
let node = -i(vx)
let gate = i(vpl)
wrdata leak.txt node gate
echo "RESULT done 1"
.endc
.end
