oc_tspc_div2_1 at ff, 1.32 V and 125 C, CLK high: leakage into X from its stored 0 to VDD/2
* DEVICES holds the cell's extracted devices at the top level, so that a source can hold X
* at each level of the sweep.
.lib cornerMOSlv.lib mos_ff
.temp 125
.param vdd=1.32
.include DEVICES

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 {vdd}
VX x 0 0

.control
dc VX 0 0.66 0.005
let node = i(vx)
wrdata leak.txt node
echo "RESULT done 1"
.endc
.end
