include = "signoff/central.limits.toml"

[vars]
standin = ""                    # the stand-in CDL, given with -D standin=FILE

[library]
cells = ["oc_tspc_div2_1", "oc_tspc_dff_1", "oc_tspc_dffr_1", "oc_pshrink_1"]
layout = ""
schematic = "$standin"

[[cell]]
name = "oc_tspc_div2_1"
ports = "CLK Q VDD VSS"

[[cell]]
name = "oc_tspc_dff_1"
ports = "D CLK Q VDD VSS"

[[cell]]
name = "oc_tspc_dffr_1"
ports = "D CLK RESET_B Q VDD VSS"

[[cell]]
name = "oc_pshrink_1"
ports = "A Y VDD VSS"
bench = "pshrink"
reason = "a stand-in with no logic"

[[bench]]
name = "div2_400"
deck = "benches/div2_400.sp"

[[bench]]
name = "glitch_dff"
deck = "benches/glitch_dff.sp"

[[bench]]
name = "slow_clk"
deck = "benches/slow_clk.sp"

[[bench]]
name = "reset_dffr"
deck = "benches/reset_dffr.sp"

[[bench]]
name = "pshrink"
deck = "benches/pshrink.sp"

[[bench]]
name = "div2_fmax"
deck = "benches/div2_fmax.sp"

[[bench]]
name = "energy_400"
deck = "benches/energy_400.sp"

# READOUTS
# These rows only copy partial figures into values.csv for the tests. Every figure a run can
# give meets their bounds.
[[spec]]
name = "standin_crossings"
figure = "div2_400.crossings"
min = 0
unit = "crossings"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_silent"
figure = "div2_400.silent"
min = 0
unit = "silent cycles"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_volts_hold0"
figure = "glitch_dff.volts_hold0"
min = -10
unit = "V"
cell = "oc_tspc_dff_1"

[[spec]]
name = "standin_volts_hold1"
figure = "glitch_dff.volts_hold1"
min = -10
unit = "V"
cell = "oc_tspc_dff_1"

[[spec]]
name = "standin_s0min"
figure = "glitch_dff.s0min"
min = -10
unit = "V"
cell = "oc_tspc_dff_1"

[[spec]]
name = "standin_f1max"
figure = "glitch_dff.f1max"
min = -10
unit = "V"
cell = "oc_tspc_dff_1"

[[spec]]
name = "standin_tpw_min"
figure = "pshrink.tpw_min_ns"
min = -10
unit = "ns"
cell = "oc_pshrink_1"

[[spec]]
name = "standin_tpw_max"
figure = "pshrink.tpw_max_ns"
min = -10
unit = "ns"
cell = "oc_pshrink_1"

[[spec]]
name = "standin_pshrink_crossings"
figure = "pshrink.crossings"
min = -10
unit = "count"
cell = "oc_pshrink_1"

[[spec]]
name = "standin_pshrink_stray"
figure = "pshrink.stray"
min = -10
unit = "count"
cell = "oc_pshrink_1"

[[spec]]
name = "standin_slow_div2_errors"
figure = "slow_clk.div2_errors"
min = -10
unit = "wrong edges"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_slow_dff_hold0"
figure = "slow_clk.dff_volts_hold0"
min = -10
unit = "V"
cell = "oc_tspc_dff_1"

[[spec]]
name = "standin_slow_dff_hold1"
figure = "slow_clk.dff_volts_hold1"
min = -10
unit = "V"
cell = "oc_tspc_dff_1"

[[spec]]
name = "standin_slow_dff_volts"
figure = "slow_clk.dff_volts"
min = -10
unit = "V"
cell = "oc_tspc_dff_1"

[[spec]]
name = "standin_slow_dffr_hold0"
figure = "slow_clk.dffr_volts_hold0"
min = -10
unit = "V"
cell = "oc_tspc_dffr_1"

[[spec]]
name = "standin_slow_dffr_hold1"
figure = "slow_clk.dffr_volts_hold1"
min = -10
unit = "V"
cell = "oc_tspc_dffr_1"

[[spec]]
name = "standin_slow_dffr_volts"
figure = "slow_clk.dffr_volts"
min = -10
unit = "V"
cell = "oc_tspc_dffr_1"

[[spec]]
name = "standin_reset_errors"
figure = "reset_dffr.errors"
min = -10
unit = "checkpoints"
cell = "oc_tspc_dffr_1"

[[spec]]
name = "standin_reset_errors_high"
figure = "reset_dffr.errors_high"
min = -10
unit = "checkpoints"
cell = "oc_tspc_dffr_1"

[[spec]]
name = "standin_reset_errors_low"
figure = "reset_dffr.errors_low"
min = -10
unit = "checkpoints"
cell = "oc_tspc_dffr_1"

[[spec]]
name = "standin_fmax_ok5"
figure = "div2_fmax.ok5"
min = -10
unit = "flag"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_fmax_rises5"
figure = "div2_fmax.rises5"
min = -10
unit = "count"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_fmax_ok4"
figure = "div2_fmax.ok4"
min = -10
unit = "flag"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_fmax_rises4"
figure = "div2_fmax.rises4"
min = -10
unit = "count"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_fmax_qmax5"
figure = "div2_fmax.qmax5"
min = -10
unit = "V"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_fmax_ok8"
figure = "div2_fmax.ok8"
min = -10
unit = "flag"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_energy_dff"
figure = "energy_400.dff_fj"
min = -1000
unit = "fJ"
cell = "oc_tspc_dff_1"

[[spec]]
name = "standin_energy_dffr"
figure = "energy_400.dffr_fj"
min = -1000
unit = "fJ"
cell = "oc_tspc_dffr_1"

[[spec]]
name = "standin_energy_div2"
figure = "energy_400.div2_fj"
min = -1000
unit = "fJ"
cell = "oc_tspc_div2_1"

[[spec]]
name = "standin_energy_pshrink"
figure = "energy_400.pshrink_fj"
min = -1000
unit = "fJ"
cell = "oc_pshrink_1"
