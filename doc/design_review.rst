=============
Design review
=============

This table holds the findings of the design review of the plan ("Design review of the
plan (one round)", DR1 to DR10), of the review of the block plan (BR1 to BR5), of the
review of the library plan (LR1 to LR5), the three
cases of a second review of the plan, the findings of the reviews of the cells and of the
first place-and-route trials, each with its severity, its fix and the test or run that
covers it. A second table holds what the
characterisation found. Sections cited are those of
"Octick cells for IHP SG13G2: architecture" unless another document is named.

The second review's cases were found by reading the plan and the specification. Each was
then run in the shortest simulation that shows it, and all three held. Those runs were
scratch runs and are not committed. Their figures are given below with the run that made
each.

We rate a finding high when a wrong chip or a false pulse could pass every check, medium
when a check is blind, blocked or over its time without a wrong result passing, and low
otherwise. The state is one of built and passing, built and failing, or not built yet.
Every item not built yet is an open item of ``signoff/pending``, so each sign-off run
prints it.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 18 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - DR1, MOS delay cannot hold T_pw
     - A MOS delay cannot hold the shrinker's T_pw from ss to ff. The kit's delay cell
       (sg13g2_dlygate4sd3_1) moves 2.24x between them and the window allows 1.57x. An
       RC node fed 2.5 ns every 10 ns may also not recover between pulses.
     - High, every s_i pulse misses its window at ff
     - ff is a central corner, and the shrinker's delay is resistor-dominated (Sect. 2).
     - Spec rows pshrink_tpw at tt, ss and ff and pshrink_tpw_mismatch (30 samples at
       tt), with the block's own input waveform (bench pshrink). The delay study,
       ``docs/studies/pshrink-delay.md``, which the datasheet will carry.
     - Built and passing. On the extracted layout T_pw is 1.181 / 1.321 / 1.135 ns at
       tt / ss / ff and 1.159 to 1.244 ns over the 30 samples (``signoff run
       signoff/central.toml``, 2026-12-20). On the schematic the kit-equivalent MOS chain
       gave 2.071 ns at ss and 0.905 ns at ff in the same bench. Node rc is at most 6.4 mV
       short of VDD before the next input edge.
   * - DR2, fmin sweep misses the state loss
     - A frequency sweep cannot find the loss of dynamic state, and 25 C alone misses the
       leakiest case (ff at 125 C).
     - High, a dynamic cell can lose its state while its row passes
     - The retention time is measured with the clock parked once in each phase and value,
       and fmin = 1/(2 t_hold) is printed as a continuous figure. Rows at 25 C and 125 C.
     - Benches fmin_dff, fmin_dffr and fmin_div2 with the post script ``benches/fmin.py``,
       and spec rows dff_fmin, dffr_fmin and div2_fmin at 25 C and 125 C at every corner.
       ``tests/test_retention_hand.py`` holds t_hold at ff and 125 C to C dV / I_leak
       within a factor of 1.5, from the extracted node capacitances and DC leakage sweeps.
     - Built and passing. At ff and 125 C, the leakiest case, fmin is 4.26 / 5.92 / 0.891
       MHz for oc_tspc_dff_1 / oc_tspc_dffr_1 / oc_tspc_div2_1 (t_hold 117 / 84.5 / 561
       ns), and at most 0.895 MHz at the other corners and temperatures (``signoff sim
       signoff/central.toml fmin_NAME --corner C --at temp=25,125``, extracted layout,
       2026-12-20, and the same figures from ``signoff run signoff/central.toml --only
       spec``). The hand calculation gives 139 / 97.0 / 455 ns. The park lasts 10 ms, and
       at ff and 125 C every hold time the benches measured agreed within 1.1 % with
       scratch runs of the same decks at a TMAX of 50 ps.
   * - DR3, CI time on two cores
     - CI overran its time on a 2-core machine because characterisation and signoff both
       use every core.
     - Medium, CI fails on time and no wrong result passes
     - A budget of 120 core-minutes in all (Sect. 6), with TMAX in every deck and small
       constraint grids.
     - ``taskset -c 0,1 .ci/run`` timed on a fresh clone with an empty HOME, against 120
       core-minutes (Sect. 6). The figure and its commit are in the README, section "CI
       time".
     - Built and passing for the four central cells: 36 min 51 s of wall time and 61 min
       37 s of core time at faa5a70, with the characterisation, the fmin, fmax and energy
       benches and the datasheets (README). The characterisation alone took 38 min 16 s of
       core time against its share of 40. The block is not built yet.
   * - DR4, TSPC hold glitch
     - A held Q of a 9-transistor TSPC flip-flop spikes at the rising edge. Neither
       signoff's logic check (settled levels) nor arcs (switching outputs) sees it.
     - High, a spike on a held counter bit fires a false s_i
     - An own hold-glitch bench on every cell that can hold its state, with a spec row of
       0.12 V at every corner. oc_tspc_dff_1 keeps the 11-transistor form with the
       n-latch's X device at QB and CLK at the rail.
     - Benches glitch_dff and glitch_dffr, spec rows dff_hold_glitch and
       dffr_hold_glitch (max 0.12 V at tt, ss and ff), run by signoff on the extracted
       layout. Later the rows of oc_xorcnt_1 and oc_div23_1.
     - Built and passing for oc_tspc_dff_1 at 0.016 / 0.013 / 0.021 V at tt / ss / ff
       (``signoff sim signoff/central.toml glitch_dff --corner C``, extracted layout,
       commit d1255ea). The textbook n-latch order with the same sizes gave 0.027 / 0.023
       / 0.033 V on the schematic. oc_tspc_dffr_1 keeps the same n-latch and gave 0.016 /
       0.013 / 0.020 V (``signoff run signoff/central.toml``, extracted layout,
       2026-12-20).
   * - DR5, shrinker swap fault changes nothing
     - Swapping the shrinker's gate pins after an inverter leaves Y as it was, so the
       fault would not be caught.
     - Medium, a fault that cannot fail hides a gap in the checks
     - The patch exchanges the nets A and A_d ahead of any inverter, in template and
       schematic alike.
     - Fault swap_pshrink_inputs, which must fail spec:pshrink_lead. It moves the two
       Metal1 stubs that join A and A_d to the combining logic's entry gates, and the
       same two nets in the schematic.
     - Built and passing, caught by ``signoff run signoff/central.toml``. On the patched
       layout a scratch run at tt gave lead 2.567 ns and 8 pulse errors with lvs
       passing, and the patched schematic gave 2.58 / 2.62 / 2.55 ns at tt / ss / ff.
   * - DR6, block schematic against its layout
     - The block's schematic, written from the synthesised netlist, lacks the clock and
       port buffers the flow adds, so its LVS always fails.
     - Medium, lvs fails on every run and nothing wrong passes
     - The CDL is written from the final database's netlist (write_cdl of 6_final.odb),
       with DONT_BUFFER_PORTS = 1 and SKIP_REPAIR_TIE_FANOUT = 1 (Sect. 5).
     - A pytest holding 6_final.v to the synthesised netlist plus the listed clock buffers
       and fill. lvs of signoff/syncgen.toml.
     - Built and passing. Every instance and net but the clock and the supplies is marked
       dont_touch before the floorplan (``block/flow/keep_netlist.tcl``). The only repair
       after clock-tree synthesis is the hold repair after global routing
       (``block/flow/repair_hold.tcl``), which frees the nets and instances of the short
       hold checks alone. ``tests/test_block_netlist.py`` holds 6_final.v to 1_synth.v plus
       four clock-tree buffers and the hold cells on data nets, and the CDL to 6_final.v
       plus fill. lvs of ``signoff run signoff/syncgen.toml`` passes.
   * - DR7, decoder inputs switch apart
     - An unregistered decoder sees a false state while c0 and c1 switch at different
       times, and a shrinker turns it into a false pulse.
     - High, a false synchronisation pulse reaches the adiabatic block
     - Registered one-hot outputs (Sect. 5).
     - The syncgen spec row on the Table 4.2 sequence, which counts every pulse above 10 %
       of VDD.
     - Built and passing. The bench syncgen on the extracted block counts no cycle out of
       Table 4.2 and no missing or extra pulse at tt, ss and ff (``signoff run
       signoff/syncgen.toml --release``, 2026-12-20).
   * - DR8, one Liberty file for two configurations
     - One Liberty file per corner cannot serve two cell configurations, since signoff
       judges every cell of the libs it is given.
     - Medium, a library cell's fault blocks the central sign-off
     - lib/oc_central_CORNER.lib and lib/oc_library_CORNER.lib.
     - The models group (logic, liberty, arcs) of signoff/central.toml and
       signoff/library.toml.
     - Built for the central cells: lib/oc_central_CORNER.lib holds oc_tspc_dff_1,
       oc_tspc_dffr_1 and oc_tspc_div2_1 only, and signoff/central.toml reads it. The
       library's file waits for its cells.
   * - DR9, decoder swap in a netlist only
     - A decoder swap planted in a netlist is invisible to the extracted bench, and block
       mismatch runs would overrun the budget.
     - Medium, a fault that cannot fail, and CI time
     - The gate is the Icarus Table 4.2 test of the patched routed netlist, and a release
       twin re-runs place and route. The block is judged at corners only, and mismatch
       stays at the cell.
     - Fault swap_decoder_outputs on the Icarus Table 4.2 test (command, says), and its
       release twin through place and route on spec:sequence. Block benches at corners
       only.
     - Built and passing. The gate is caught in 12 s by the flow's synthesis alone, and the
       release twin's routed block gives 18 to 20 sequence errors (``signoff run
       signoff/syncgen.toml --release``, 2026-12-20).
   * - DR10, fault builds re-run the chain
     - Fault builds that re-run the whole chain cost about 190 CPU-minutes.
     - Medium, CI overruns its budget
     - Each fault's build is the narrowest that shows it (one cell's layout and
       schematic).
     - Faults cut_precharge_drawn (must fail lvs) and cut_precharge_design (must fail
       spec:div2_toggle_400), each built as oc_tspc_div2_1's layout alone (``python3 -m
       octick.layout oc_tspc_div2_1``). The faults' timings in signoff's report.
     - Built and passing, both caught. The faults check took 31 s for both on 2 cores in
       the timed CI run (README).
   * - BR1, Icarus test stuck at x
     - oc_tspc_dff_1's model has no initial value, so c1 starts at x and every o_i stays
       x. The Table 4.2 test then fails on a clean netlist and the decoder fault can catch
       nothing.
     - Medium, a check that cannot pass hides the fault it is for
     - The testbench deposits each of the four counter states at time 0 through the
       instance names, runs 16 cycles from each and compares with ``!==``.
     - The Icarus Table 4.2 test (``tests/test_block_icarus.py``) and the fault
       swap_decoder_outputs.
     - Built and passing. From each of the four start states the synthesised and the
       routed netlists give no error in 6 reset cycles and 32 after the release, and the
       fault fails the test with "Table 4.2 wants".
   * - BR2, CI over 60 minutes on two cores
     - The central cells took 61.6 core-minutes in 36 min 51 s (84 % of two cores), so
       120 core-minutes would take about 71 minutes. The use-case-4 cells would take the
       characterisation about 2.2 times over its share.
     - Medium, CI fails on time and no wrong result passes
     - The budget is the wall time of ``taskset -c 0,1 .ci/run``, under 50 minutes, and the
       characterisation must get 2.5 times faster before the use-case-4 cells join.
     - ``taskset -c 0,1 .ci/run`` on a fresh clone, recorded in the README with its commit.
     - Built for the central cells and the block. With the block's bench, the Icarus test,
       the decoder fault and the block page, CI took 49 min 22 s at 399f54c (README,
       section "CI time"), 38 s inside the budget. The characterisation is now 3.08 times
       faster in core-seconds on the same cells and corners (``docs/characterisation.md``,
       2026-12-21), and the whole run's time is under LR2.
   * - BR3, the library's routed check
     - ``routed`` needs a block that uses every row cell of its configuration, and
       oc_syncgen holds none of the library cells.
     - Medium, a check that cannot pass
     - library.toml's ``[routed]`` points at the use-case-4 block.
     - library:routed
     - Not built yet (open item project:config:library.toml)
   * - BR4, energy per reference cycle
     - An energy figure per 2.5 ns reference cycle would read as under the 375 fJ row,
       which means per 10 ns synchronisation period.
     - Medium, a stretch row passes by a unit slip
     - One definition, per 10 ns synchronisation period, in the architecture and the
       locked row.
     - syncgen spec row energy_stretch and the bench's energy against a hand sum
       (``tests/test_block_figures.py``).
     - Built. The bench integrates the block's own supply over whole 10 ns periods: 1760 /
       1331 / 2422 fJ at tt / ss / ff, against a hand sum of 1337 fJ at tt. The stretch
       row is missed (open item project:stretch:energy_stretch).
   * - BR5, reset released near a clock edge
     - An asynchronous release of rst_n inside oc_tspc_dffr_1's recovery and removal
       window (47 ps at tt, 78 ps at ss) leaves a partial o_i on all four one-hot
       registers, and a runt first pulse.
     - High, a runt synchronisation pulse reaches the oscillator
     - rst_n passes through a two-flop release synchroniser of oc_tspc_dffr_1, asserted
       at once and released on a clock edge.
     - STA of the routed block (recovery and removal among its setup and hold checks,
       ``docs/block/flow.md``), and the block bench releasing rst_n next to a clock edge.
     - Built and passing. The recovery and removal checks of u_o0 to u_o3 pass at all three
       corners (``make block``). The bench syncgen releases rst_n 167 ps after the clock
       edge at the block's pin, about 10 ps before the synchroniser's clock edge at tt, and
       the first pulse is whole at every corner.
   * - LR1, toggle stage selects from a floating node
     - The counter toggle stage as first noted took Q or its complement from the n-latch
       node, which floats while CLK is low. With Q held at 0 and T rising 0.8 ns before the
       next edge, that node fell to 0.64 V and Q rose to 0.136 V (11 % of VDD) at tt.
     - High, a held counter bit moves and a shrinker can fire a false s_i
     - Both polarities come from static nodes (a static inverter on Q, or T folded into
       the first stage), and a second glitch figure pulses T in each clock phase.
     - Library spec row xorcnt_t_glitch (glitch_xorcnt.t_volts, at most 0.12 V), with
       logic and arcs.
     - Not built yet. oc_xorcnt_1 does not exist (open items project:cell:oc_xorcnt_1 and
       project:library:xorcnt_t_glitch).
   * - LR2, CI budget of the library
     - 49.4 minutes for the central cells and oc_syncgen plus about 40 for use case 4 is
       far over 50, and by the rate of 7.9 minutes a cell the six cells alone take 48.
     - Medium, CI fails on time and no wrong result passes
     - The existing run comes down to at most 25 minutes on two cores before a library
       cell joins. The characterisation frees each run's vectors and stops its searches at
       the arcs check's resolution, the benches run only what their rows judge, pytest
       reads what the build made, and the flow runs beside the characterisation.
     - ``taskset -c 0,1 .ci/run`` on a fresh clone, recorded in the README with a line for
       each step, and the side-by-side timing of the characterisation in
       ``docs/characterisation.md``.
     - Built. The characterisation is 3.08 times faster in core-seconds on the same cells
       and corners (``docs/characterisation.md``), and the timed run of this repair is in
       the README, section "CI time".
   * - LR3, strap change judged by nothing
     - The row sequence_after_switch alone had no cycle count, so a run that judged few
       cycles or none passed, and a mux left on the /3 path after div3 fell still kept
       Table 4.2's order at 600 MHz.
     - Medium, a strap change that does not take effect passes
     - Two runs at tt with clk_hs at 1.2 GHz, div3 falling and rising under reset, each
       with sequence, at least 16 cycles and the new spacing.
     - syncgen34 rows sequence, cycles, spacing_shortest and spacing_longest, after_fall
       and after_rise.
     - Not built yet. oc_syncgen34 does not exist (open items project:block:oc_syncgen34
       and project:syncgen34:\*_after_\*).
   * - LR4, T_pw where the resistor's drift meets the corner
     - The locked corners pair ss with 125 C and ff with -40 C, the resistor's mild cases.
       rhigh at ss and -40 C is about 1954 ohm/sq and at ff and 125 C about 785, so an
       R-dominated shrinker of 1.25 ns would give about 1.80 and 0.72 ns.
     - High, T_pw leaves its window on a die that passed every row
     - T_pw rows at -40 C and 125 C at every corner for both shrinkers, and the library
       block at ss and -40 C and at ff and 125 C.
     - Central spec row pshrink_tpw_temperature, library row pshrink_2_tpw_temperature,
       syncgen34 rows tpw_shortest_hot and tpw_longest_cold.
     - Built and passing for oc_pshrink_1. On the extracted layout it gives 1.152 /
       1.269 ns at -40 / 125 C on the typical models, 1.385 / 1.319 ns on the slow ones and
       1.133 / 1.279 ns on the fast ones (``signoff run signoff/central.toml --only spec``,
       bench pshrink at a TMAX of 20 ps, 2026-12-21). oc_pshrink_2 and oc_syncgen34 do not exist yet (open items
       project:library:pshrink_2_tpw_temperature, project:syncgen34:tpw_shortest_hot and
       tpw_longest_cold).
   * - LR5, no faults on the drive-2 cells
     - The precharge cut and the A and A_d swap were planted in the drive-1 templates
       only, while oc_tspc_div2_2 and oc_pshrink_2 have schematics of their own.
     - Medium, a wrong drive-2 cell could pass its rows unseen
     - Faults cut_precharge_div2_2 and swap_pshrink_2_inputs, each built as that one cell.
     - library faults cut_precharge_div2_2 (must fail spec:div2_2_toggle_800) and
       swap_pshrink_2_inputs (must fail spec:pshrink_2_lead).
     - Not built yet. Neither cell exists (open items project:fault:cut_precharge_div2_2
       and project:fault:swap_pshrink_2_inputs).
   * - Rhigh corners cancel
     - The spec's corners pair wcs resistors with 125 C and bcs with -40 C, where rhigh's
       process and temperature errors cancel. A slow-resistor die at room temperature
       then misses the T_pw window while every row passes.
     - High, silicon out of the T_pw window with every row passing
     - rppd as the main delay resistor, and own pshrink runs at wcs and -40 C, wcs and
       25 C, bcs and 125 C, and bcs and 25 C, held to 0.972 to 1.528 ns.
     - Plain ngspice, the kit's rhigh and rppd (w = 0.5 um, lengths 5 and 10 um, 0.1 V),
       res_bcs / res_typ / res_wcs at -40, 25 and 125 C. rhigh spans 811 to 1978 ohm/sq
       (2.44 times) and rppd 232 to 292 ohm/sq (1.26 times). A delay proportional to R,
       centred on 1.25 ns at typ 25 C, leaves the 0.972 to 1.528 ns window for rhigh at
       wcs 25 C (1.56 ns), wcs -40 C (1.81 ns), bcs 125 C (0.74 ns) and also bcs 25 C
       (0.94 ns), which the case did not name. rppd stays within 1.115 to 1.404 ns at all
       nine.
     - Built and passing. The locked spec row pshrink_tpw_temperature holds T_pw at -40
       and 125 C at each corner (it replaced the project's own row pshrink_tpw_temps,
       which also held 25 C), and pshrink_tpw holds each corner's own temperature. On the
       extracted layout it spans 1.135 to 1.386 ns. The rhigh candidate of the delay
       study misses at wcs and -40 C (1.555 ns) and bcs and 125 C (0.858 ns) on the
       schematic (``docs/studies/pshrink-delay.md``).
   * - Glitch with D moved after the hold time
     - A hold-glitch bench that keeps D constant misses a held Q = 0 whose D rose just
       after the edge. At the falling edge X floats up while the n-latch's clock device
       still conducts.
     - High, the false s_i of DR4 escapes the bench
     - glitch_dff moves D to the other value 0.35 ns after each of the last four rising
       edges of each window, keeps it through the falling edge and restores it 0.5 ns
       before the next rising edge, for both held values. One copy is clocked by a 150 ps
       (10-90 %) ramp and one by a kit inverter. The slew is 150 ps, not "the slowest
       characterised" one, because no characterisation exists yet.
     - Spec row dff_hold_glitch (bench glitch_dff), the run of DR4. On the extracted
       layout 0.016 / 0.013 / 0.021 V at tt / ss / ff. With the textbook n-latch order the
       same bench on the schematic gave 0.027 to 0.033 V, and a weaker sizing 0.13 V at
       tt.
     - Built and passing
   * - Retention with D inverted
     - A retention bench that never changes D after capture misses the leakiest states
       and reports an fmin that is too low.
     - Medium, fmin is optimistic but stays under the 40 MHz row in the scratch run
     - fmin_dff and fmin_dffr also park CLK high with D inverted after the hold time, for
       each stored value, and fmin comes from the shortest hold.
     - Benches fmin_dff and fmin_dffr, whose copies parked high with D inverted see D
       move 0.5 ns after the parking edge, and spec rows dff_fmin and dffr_fmin. Before
       them, plain ngspice on oc_tspc_dff_1's schematic, CLK parked high: with D unchanged
       neither stored value was lost within 1 s at tt 25 C or 1 ms at ff 1.32 V 125 C, and
       with D inverted after the hold time a stored 1 was lost after 22.2 us at tt 25 C
       and 71 ns at ff 125 C, a stored 0 after 119 us and 289 ns. CLK parked low lost a
       stored 1 after 0.517 us at ff 125 C.
     - Built and passing. On the extracted layout a stored 1 with CLK high and D dropped
       sets fmin of both flip-flops at every corner and temperature. At ff and 125 C
       oc_tspc_dff_1's Q leaves its rail after 117 ns (4.26 MHz), against 538 ns with CLK
       low holding 1 and 569 ns holding 0 with D raised, and with D unchanged neither value
       is lost within the 10 ms park (``signoff sim signoff/central.toml fmin_dff``,
       2026-12-20).
   * - Via1 pads of D and CLK
     - In a place-and-route trial the D and CLK pads of oc_tspc_dff_1 shared the band
       y 1.60 to 1.95 um with a 0.28 um gap. Two wide Via1 pads (0.29 x 0.21 um) on
       neighbouring Metal2 tracks (0.42 um) then leave 0.13 um against M1.b (0.18 um).
       The router mended it with narrow pads, but a denser block may be left with
       violations.
     - Medium, the trial routed clean, and a denser block can fail
     - CLK is moved up to y 2.29 to 2.55 um, 0.34 um above D. The generator refuses a cell
       whose signal pins let two pads of either orientation, centred anywhere on the pins
       and on Metal2 tracks 0.42 um apart, come closer than 0.18 um.
     - ``tests/test_layout_pins.py``, with each limit one grid step inside and past. The
       extracted dff's glitch_dff figures stayed at 0.016 / 0.013 / 0.021 V after the
       move (``signoff run signoff/central.toml``).
     - Built and passing. The routed oc_syncgen reaches every pin of its cells and passes
       the kit's DRC in ``central:routed`` (``make block``).
   * - Via1 pads at the cell's sides
     - In a place-and-route trial of the four central cells the kit's DRC found one M1.b at
       the right side of an oc_tspc_dffr_1. The router's Via1 pad on Q ended 35 nm inside
       the cell, 0.165 um from the Metal1 of a sg13g2_decap_4 placed after routing.
     - Medium, the router cannot see it, and only the kit's DRC of the block finds it
     - The generator refuses a cell where a pad centred anywhere on a signal pin's Metal1
       ends under 0.09 um inside the left or right side. oc_tspc_dffr_1 (Q, RESET_B) and
       oc_pshrink_1 (Y) are redrawn.
     - ``tests/test_layout_pins.py``, with each limit one grid step inside and past, and
       the routed check of signoff/central.toml on oc_syncgen with the platform's fill.
     - Built and passing. oc_syncgen, routed with 3 sg13g2_decap_4 and 32 sg13g2_decap_8
       among its fill, passes the kit's DRC in ``central:routed`` and in
       ``signoff run signoff/syncgen.toml``.
   * - Positive hold time of the flip-flop
     - A second simulation on the extracted oc_tspc_dff_1 gave a hold time of about
       +49 ps for D rising at tt, where the kit's sg13g2_dfrbpq_1 has about -47 ps. Two
       of our flip-flops in series then tolerate only about 90 ps of clock skew.
     - Medium, a block with more skew fails hold in silicon unless timing sees it
     - None in the cell. The characterisation measures hold, the Liberty carries it, and
       the datasheet states the skew it allows. In the block the flow repairs hold after
       global routing (``block/flow/repair_hold.tcl``), where ``repair_timing -hold`` puts
       kit buffers on each path short of a 20 ps margin at any corner and nothing else is
       freed.
     - The arcs check of signoff/central.toml on the Liberty, and the block's timing.
     - Built and passing. The hold of D rising at the sharpest CLK and D is 49 / 84 / 32
       ps at tt / ss / ff, and up to 448 ps at tt with slow D and CLK (``make char``,
       2026-12-21). The arcs check simulates each table at one grid point. In the routed
       oc_syncgen u_rst0 to u_rst1, a Q wired straight to a D, had 16 / 55 / -4 ps of
       slack at tt / ss / ff after the 50 ps clock uncertainty. The repair puts one
       sg13g2_buf_1 (hold1) between them, which gives the path 75 / 153 / 40 ps. The
       worst hold slack is now 75 / 153 / 33 ps, the last on the removal check of u_o0
       (``python3 -m octick.block flow`` and ``report``, 2026-12-21, in
       ``docs/block/flow.md``). ``tests/test_block_flow.py`` holds setup and hold at
       every corner to 0, and the bench syncgen on the extracted block follows Table 4.2
       at tt, ss and ff (``signoff run signoff/syncgen.toml``, 2026-12-21).

   * - Reset released near a clock edge
     - A scratch run on the extracted oc_tspc_dffr_1 released RESET_B 20 ps apart around
       a rising CLK edge. Q takes D cleanly when the release comes about 55 ps before the
       edge, and stays 0 cleanly from 48 / 65 / 30 ps after it at tt / ss / ff. Between
       those, X and QB stay between the rails for the rest of the high phase (QB 0.42 V
       and Q 1.07 V at ss, 24 ps after the edge).
     - Medium, a release inside the window that timing does not see can leave a false
       level
     - None in the cell. The characterisation measures recovery and removal of RESET_B,
       and the Liberty carries them to the block's timing.
     - The arcs check of signoff/central.toml, which simulates the cell at its recovery
       and removal times. Bench reset_dffr keeps its releases 300 ps from the edges.
     - Built. Recovery and removal of RESET_B at the sharpest edges are 37 / 62 / 26 ps
       and 10 / 16 / 7 ps at tt / ss / ff, and up to 489 ps and 162 ps over the grid
       (``make char``, 2026-12-20). Q is watched 2.5 ns after the release.
   * - Reset devices shorten retention
     - The reset pmos on QB and on PL of oc_tspc_dffr_1 add leakage to the dynamic nodes.
       A scratch run at ff and 125 C lost a held 1 after 314 ns with CLK low (508 ns for
       oc_tspc_dff_1) and after 69 ns with CLK high and D dropped (96 ns).
     - Low, 5.9 MHz against the 40 MHz row
     - None. The fmin benches park both clock phases.
     - Bench fmin_dffr and spec row dffr_fmin.
     - Built and passing. On the extracted layout at ff and 125 C, oc_tspc_dffr_1's Q
       leaves its rail after 334 ns with CLK low holding 1 (538 ns for oc_tspc_dff_1) and
       after 84.5 ns with CLK high and D dropped (117 ns), so fmin is 5.92 MHz (``signoff
       sim signoff/central.toml fmin_dffr``, 2026-12-20).

Findings of the characterisation
================================

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 18 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - Slow clock edges lift a held Q
     - At ff, 1.32 V, 125 C a 0.6408 ns CLK edge lifted a held Q to 0.99 V.
     - High
     - CLK max_transition 0.3294 ns.
     - Bench slow_clk at 25 and 125 C.
     - Built, worst 0.092 V.
   * - A latch near its balance point flips back late
     - After an edge close to a hold boundary the n-latch can sit between the rails and
       flip back more than 1 ns later. With Q watched 0.5 ns, the hold of D falling at tt
       read -119 ps, and signoff's arcs check found the cell failing at -113 ps.
     - Medium, a hold table too short lets a block with skew store a wrong bit
     - Q is watched 2.5 ns after the last input edge in every search, and a hold is
       searched from a Q that held the other level, which gave the longer hold at all 108
       grid points of the flip-flops (``make char``, 2026-12-20).
     - The arcs check of signoff/central.toml, which simulates each constraint 5 % inside
       its table and 30 % outside it. tests/test_characterise.py bisects an ideal
       flip-flop of known hold time.
     - Built. The hold of D falling at tt now reads -110 ps.
   * - Leakage of a dynamic cell
     - signoff's leakage check takes the DC operating point, where the floating nodes of a
       TSPC cell settle between the rails and draw crossover current: 22.3 nW for
       oc_tspc_div2_1 with CLK and Q low at typ, against 65 pW 20 to 40 ns after the
       state is clocked in.
     - Low, power only
     - None in the cells. The Liberty gives the clocked figure with the clock low; with
       the clock high a node lifted above VDD by the edge returns charge to VDD for
       microseconds, so those states are left out.
     - tests/test_characterise.py holds one state to a second run with DC inputs and a
       window 100 ns to 200 ns after it.
     - Open item central:arcs:\*/leakage/\*, a tool row.

Not taken up
============

The first review proposed separate T_pw bands for corners (+-12 %), mismatch (+-7 %) and
buffers (+-3 %). The specification keeps one band for the total, and the split stays
design guidance (Sect. 1).
