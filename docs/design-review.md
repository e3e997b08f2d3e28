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
| DR3 | CI overran its time on a 2-core machine: characterisation and signoff both use every core. | `taskset -c 0,1 .ci/run` timed on a fresh clone with an empty HOME, the figure and its commit in the README, section "CI time", against 120 core-minutes (Sect. 6). | measured for the two cells of the first central-cells issue (README); no characterisation or block exists yet, so the budget is not yet tested where it is tight |
| DR4 | A held Q of a 9-transistor TSPC flip-flop spikes at the rising edge, and neither signoff's logic check (settled levels) nor arcs (switching outputs) sees it. | Bench glitch_dff and spec row dff_hold_glitch (max 0.12 V at tt, ss, ff), run by signoff on the extracted layout; later glitch_dffr and dffr_hold_glitch, and the rows of oc_xorcnt_1 and oc_div23_1. | built and passing for oc_tspc_dff_1: 0.016 / 0.013 / 0.021 V at tt / ss / ff (`signoff sim signoff/central.toml glitch_dff --corner C`, extracted layout, commit d1255ea). The cell keeps the 11-transistor form with the n-latch's X device at QB and CLK at the rail (0.027 / 0.023 / 0.033 V on the schematic with the textbook order, same sizes). glitch_dffr not built yet |
| DR5 | Swapping the shrinker's gate pins after an inverter changes nothing, so the fault would not be caught. | Fault swap_pshrink_inputs, defined on the nets A and A_d ahead of any inverter, in template and schematic alike; must fail spec:pshrink_lead. | not built yet |
| DR6 | The block's schematic, written from the synthesised netlist, lacks the clock and port buffers the flow adds, so its LVS always fails. | CDL from the final database's netlist (write_cdl of 6_final.odb); a pytest holding 6_final.v to the synthesised netlist plus the listed clock buffers and fill; lvs of signoff/syncgen.toml. | not built yet |
| DR7 | An unregistered decoder sees a false state while c0 and c1 switch at different times, and a shrinker turns it into a false pulse. | Registered one-hot outputs (Sect. 5); the syncgen spec row on the Table 4.2 sequence, counting every pulse above 10 % of VDD. | not built yet |
| DR8 | One Liberty file per corner cannot serve two cell configurations, since signoff judges every cell of the libs it is given. | lib/oc_central_CORNER.lib and lib/oc_library_CORNER.lib; the models group (logic, liberty, arcs) of signoff/central.toml and signoff/library.toml. | not built yet |
| DR9 | A decoder swap planted in a netlist is invisible to the extracted bench, and block mismatch runs would overrun the budget. | Fault swap_decoder_outputs on the Icarus Table 4.2 test (command, says), and its release twin through place and route on spec:sequence; block benches at corners only. | not built yet |
| DR10 | Fault builds that re-run the whole chain cost about 190 CPU-minutes. | Faults cut_precharge_drawn (must fail lvs) and cut_precharge_design (must fail spec:div2_toggle_400), each built as oc_tspc_div2_1's layout alone (`python3 -m octick.layout oc_tspc_div2_1`); the faults' timings in signoff's report. | built and passing: both caught; the faults check took 31 s for both on 2 cores in the timed CI run (README) |

## Cases of the second review (issue 7)

Issue 7, "Cases from a second review of the plan", was found by reading the plan and the
specification. Each case was then run in the shortest simulation that shows it; all three
held for the plan. The runs were scratch runs, not committed; their figures are below.

| case | what it says | run that showed it, and its figures | state |
|---|---|---|---|
| 1 | The spec's corners pair wcs resistors with 125 C and bcs with -40 C, where rhigh's process and temperature errors cancel; a slow-resistor die at room temperature misses the T_pw window while every row passes. | Plain ngspice, the kit's rhigh and rppd (w = 0.5 um, lengths 5 and 10 um, 0.1 V), res_bcs / res_typ / res_wcs at -40, 25 and 125 C: rhigh spans 811 to 1978 ohm/sq (2.44 times), rppd 232 to 292 ohm/sq (1.26 times). A delay proportional to R centred on 1.25 ns at typ 25 C leaves the 0.972 to 1.528 ns window for rhigh at wcs 25 C (1.56 ns), wcs -40 C (1.81 ns), bcs 125 C (0.74 ns) and also bcs 25 C (0.94 ns), which the case did not name; rppd stays within 1.115 to 1.404 ns at all nine. | holds; not built yet (pulse shrinker). The rule stands in `signoff/pending`: rppd as the main delay resistor, and own pshrink runs at wcs and -40 C and at bcs and 125 C held to the same window. |
| 2 | The hold-glitch bench keeps D constant, so it misses a held Q = 0 whose D rose just after the edge: at the falling edge X floats up while the n-latch's clock device still conducts. | glitch_dff now moves D to the other value 0.35 ns after each of the last four rising edges of each window, keeps it through the falling edge and restores it 0.5 ns before the next rising edge, for both held values, with one copy clocked by a 150 ps (10-90 %) ramp and one by a kit inverter. On the extracted layout: 0.016 / 0.013 / 0.021 V at tt / ss / ff. With the textbook n-latch order the same bench on the schematic gave 0.027 to 0.033 V, and a weaker sizing 0.13 V at tt. | fixed: part of spec row dff_hold_glitch. The slew is 150 ps, not "the slowest characterised" one: no characterisation exists yet. |
| 3 | The retention bench never changes D after capture, so it misses the leakiest states and reports an fmin that is too low. | Plain ngspice on oc_tspc_dff_1's schematic, CLK parked high: with D unchanged neither stored value is lost within 1 s at tt 25 C or 1 ms at ff 1.32 V 125 C; with D inverted after the hold time, a stored 1 is lost after 22.2 us at tt 25 C and 71 ns at ff 125 C (fmin about 7 MHz), a stored 0 after 119 us and 289 ns. CLK parked low loses a stored 1 after 0.517 us at ff 125 C. | holds; not built yet (fmin benches). The rule stands in `signoff/pending`: park CLK high with D unchanged and inverted, for each stored value, fmin from the shortest hold. |

Issue 7 asked for these entries in a file doc/design_review.rst; the project's review table
is this file, so they are here.
