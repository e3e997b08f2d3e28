# Design review: what shows each finding handled

Findings of "Design review of the plan (one round)", DR1 to DR10, each with the test or
run that shows it handled in this project, and its state: built and passing, built and
failing, or not built yet. Sections cited are those of "Octick cells for IHP SG13G2:
architecture" unless another document is named. Every row not built yet stands in
`signoff/pending`.

| id | finding | test or run that shows it handled | state |
|---|---|---|---|
| DR1 | A MOS delay cannot hold the shrinker's T_pw from ss to ff (the kit's delay cell moves 2.24x, the window allows 1.57x), and an RC node fed 2.5 ns every 10 ns may not recover between pulses. | Spec rows pshrink_tpw at tt, ss and ff and pshrink_tpw_mismatch (30 samples at tt), with the block's own input waveform; the delay study in the shrinker's datasheet (Sect. 2). | not built yet |
| DR2 | A frequency sweep cannot find the loss of dynamic state, and 25 C alone misses the leakiest case (ff at 125 C). | Benches fmin_dff, fmin_dffr, fmin_div2 (clock parked once in each phase and value, fmin = 1/(2 t_hold)); spec rows dff_fmin, dffr_fmin, div2_fmin at 25 C and 125 C; a pytest holding t_hold to C dV / I_leak within a factor of 1.5. | not built yet |
| DR3 | CI overran its time on a 2-core machine: characterisation and signoff both use every core. | `taskset -c 0,1 .ci/run` timed at each review, the figure and its commit in the README, section "CI time", against 120 core-minutes (Sect. 6). | not yet measured |
| DR4 | A held Q of a 9-transistor TSPC flip-flop spikes at the rising edge, and neither signoff's logic check (settled levels) nor arcs (switching outputs) sees it. | Bench glitch_dff and spec row dff_hold_glitch (max 0.12 V at tt, ss, ff); later glitch_dffr and dffr_hold_glitch, and the rows of oc_xorcnt_1 and oc_div23_1. | not built yet: glitch_dff and dff_hold_glitch are being built in issue 2 |
| DR5 | Swapping the shrinker's gate pins after an inverter changes nothing, so the fault would not be caught. | Fault swap_pshrink_inputs, defined on the nets A and A_d ahead of any inverter, in template and schematic alike; must fail spec:pshrink_lead. | not built yet |
| DR6 | The block's schematic, written from the synthesised netlist, lacks the clock and port buffers the flow adds, so its LVS always fails. | CDL from the final database's netlist (write_cdl of 6_final.odb); a pytest holding 6_final.v to the synthesised netlist plus the listed clock buffers and fill; lvs of signoff/syncgen.toml. | not built yet |
| DR7 | An unregistered decoder sees a false state while c0 and c1 switch at different times, and a shrinker turns it into a false pulse. | Registered one-hot outputs (Sect. 5); the syncgen spec row on the Table 4.2 sequence, counting every pulse above 10 % of VDD. | not built yet |
| DR8 | One Liberty file per corner cannot serve two cell configurations, since signoff judges every cell of the libs it is given. | lib/oc_central_CORNER.lib and lib/oc_library_CORNER.lib; the models group (logic, liberty, arcs) of signoff/central.toml and signoff/library.toml. | not built yet |
| DR9 | A decoder swap planted in a netlist is invisible to the extracted bench, and block mismatch runs would overrun the budget. | Fault swap_decoder_outputs on the Icarus Table 4.2 test (command, says), and its release twin through place and route on spec:sequence; block benches at corners only. | not built yet |
| DR10 | Fault builds that re-run the whole chain cost about 190 CPU-minutes. | Faults cut_precharge_drawn (must fail lvs) and cut_precharge_design (must fail spec:div2_toggle_400), each built as one cell's layout; the faults' timings in signoff's report. | not built yet: both are being built in issue 2 |

## Cases of the second review (issue 7)

Issue 7, "Cases from a second review of the plan", found by reading the plan and the
specification; nothing was simulated for it. The figures column is filled when a run
exists.

| case | what it says | test or run that will show it handled | state | figures |
|---|---|---|---|---|
| 1 | rhigh's process and temperature errors cancel at the three corners (wcs with 125 C, bcs with -40 C), so a wcs die at -40 C (about 1.80 ns) or a bcs die at 125 C (about 0.72 ns) misses the T_pw window while every row passes. rppd moves about +-12 %. | Rule for the shrinker: rppd as the main delay resistor; own pshrink runs at wcs and -40 C and at bcs and 125 C, held to 0.972 to 1.528 ns. | not built yet (pulse shrinker) | none yet |
| 2 | The hold-glitch bench keeps D constant, so it misses a held Q = 0 whose D rose just after the edge: at the falling edge X floats up while the n-latch's clock transistor still conducts, and Q can stay off its rail. | glitch_dff also moves D to the opposite value after the hold time, through the falling edge, and back before setup, for both held values, at the slowest characterised clock slew; spec row dff_hold_glitch. | being built (glitch_dff, issue 2) | none yet |
| 3 | The retention bench never changes D after capture, so it misses the leakiest states (a floating p-latch node, a floating X) and reports an fmin that is too low. | fmin_dff and fmin_dffr also park CLK high with D inverted after the hold time, for each stored value; fmin from the shortest t_hold of all cases. | not built yet (fmin benches) | none yet |
