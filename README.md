# Octick

Octick is a small library of true single-phase clock (TSPC) and timing cells for IHP
SG13G2, drawn to abut `sg13g2_stdcell`. It holds TSPC flip-flops and dividers, a pulse
shrinker and a synchronisation buffer, and the block they exist for, `oc_syncgen`, the
power-clock synchronisation generator of a four-phase adiabatic test block (the
adiabatic-logic monograph, Sect. 4.4.1, Table 4.2).

Each cell is a CDL schematic, written apart from the layout, and a parameter file. A Python
generator renders Magic Tcl templates into the cell's layout and LEF. We count a cell once
it is clean in the kit's DRC and LVS, works after extraction, abuts, routes in a real block
and is smaller than the kit's nearest cell.

## Cells

| cell | function | size | area | nearest kit cell |
|---|---|---|---|---|
| oc_tspc_dff_1 | positive-edge D flip-flop (D CLK Q), TSPC, 11 transistors | 10 sites, 4.80 x 3.78 um | 18.14 um2 | sg13g2_dfrbpq_1, 48.99 um2 (it has a reset) |
| oc_tspc_dffr_1 | the same with asynchronous active-low reset (D CLK RESET_B Q), 14 transistors | 10 sites, 4.80 x 3.78 um | 18.14 um2 | sg13g2_dfrbpq_1, 48.99 um2 |
| oc_tspc_div2_1 | divide-by-two (CLK Q), no reset, starts from QB = VDD | 10 sites, 4.80 x 3.78 um | 18.14 um2 | sg13g2_dfrbp_1 with QN fed back, 52.62 um2 |
| oc_pshrink_1 | pulse shrinker (A Y): one pulse of T_pw = 1.25 ns on each rising edge of A, Y = A AND NOT A_d with an rppd RC delay | 44 sites, 21.12 x 3.78 um | 79.83 um2 | 4 x sg13g2_dlygate4sd3_1 + sg13g2_nor2b_1, 74.4 um2 |

The cells are drawn in Metal1 and GatPoly only, with the kit's rails and well ties, and
pass signoff's drc, abutment, lvs, pex, lef, original and logic checks (the pulse shrinker's
logic check is stood in for by its bench). The pulse shrinker's delay resistor is rppd,
drawn as ten straight segments, and the generator adds the EXTBlock that Magic leaves out.
Its area misses the 32.7 um2 goal, and the delay study (`docs/studies/pshrink-delay.md`)
gives the reason. The benches on the extracted layout (`signoff run signoff/central.toml`,
2026-12-20, `build/signoff/central/spec/values.csv`) gave these figures:

- A held Q of oc_tspc_dff_1 leaves its rail by at most 0.016 / 0.013 / 0.021 V at tt / ss /
  ff, and of oc_tspc_dffr_1 by 0.016 / 0.013 / 0.020 V (limit 0.12 V).
- oc_tspc_dffr_1's Q follows its Verilog model at all 23 checkpoints of bench reset_dffr
  (reset asserted in either clock phase, released in either phase and 300 ps either side
  of a rising edge) at each corner.
- oc_tspc_div2_1 makes no wrong edge in 32 cycles at 400 MHz at each corner.
- With CLK at its max_transition of 0.3294 ns (bench slow_clk, each corner's process and
  supply at 25 and 125 C, `make test`, 2026-12-21), oc_tspc_div2_1 makes no wrong edge, and
  a held Q on 1 fF leaves its rail by at most 0.092 V for oc_tspc_dff_1 and 0.080 V for
  oc_tspc_dffr_1, both at ff, 1.32 V, 125 C (limit 0.12 V).
- The lowest working frequency is at most 4.26 / 5.92 / 0.891 MHz for oc_tspc_dff_1 /
  oc_tspc_dffr_1 / oc_tspc_div2_1, all at ff and 125 C (limit 40 MHz at every corner at 25 C
  and 125 C). A flip-flop parked with CLK high and D dropped loses a stored 1 first. The
  1 MHz stretch row of oc_tspc_dff_1 is missed at ff and 125 C.
- oc_tspc_div2_1 divides up to 4.8 / 2.4 / 5.6 GHz at tt / ss / ff (limit 1.2 GHz). 5.6 GHz
  is the top of the bench's list, and the 4.0 GHz stretch row is missed at ss. Q drives the
  CLK pin of one sg13g2_dfrbpq_1 there, and a clock counts as divided when Q rises through
  VDD/2 four times in eight cycles and swings below 10 % and above 90 % of VDD.
- At 400 MHz and typ a cycle takes 9.4 / 9.9 / 10.3 fJ for oc_tspc_dff_1 (D toggling every
  cycle) / oc_tspc_dffr_1 / oc_tspc_div2_1, and oc_pshrink_1 takes 49.3 fJ a 2.5 ns cycle
  with the block's input, each output into one sg13g2_inv_1 (bench energy_400).
- With A from a sg13g2_buf_1 and Y into a sg13g2_inv_2 (bench pshrink), oc_pshrink_1 gives
  T_pw = 1.181 / 1.321 / 1.135 ns at tt / ss / ff, 1.135 to 1.386 ns at
  -40 and 125 C on each corner's models, and 1.159 to 1.244 ns over 30 mismatch
  samples at tt (limits 0.972 to 1.528 ns). Its lead is at most 0.178 ns (limit 0.278 ns),
  with no missing or extra pulse. The lead grows with Y's load as the Liberty's arc from A
  to Y rising gives it. Since its bench runs at a TMAX of 20 ps (2026-12-21), each
  of these lies within 2 ps of the figure above (`docs/benches-speed.md`).

Signal pins are placed for the router's Via1 landing pads (0.29 x 0.21 um, either
orientation). Two pads centred anywhere on two different pins and on Metal2 tracks 0.42 um
apart must keep the 0.18 um Metal1 spacing (M1.b), because pin access checks each pad on
its own. The rule is stricter than the kit's cells keep (the A and Y pins of sg13g2_inv_1
break it), so the D and CLK pins of oc_tspc_dff_1 are staggered in y. A pad must also end
0.09 um (half of M1.b) inside the cell's left and right sides, because the flow places
fill and decap cells beside it after routing, where the router never sees their Metal1.
The generator refuses a cell that breaks either rule. The Q and RESET_B pins of
oc_tspc_dffr_1 and the Y pin of oc_pshrink_1 were redrawn for the second one.

## Timing views

The three TSPC cells are characterised with ngspice on the netlist that `signoff extract`
writes, at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (`octick/characterise`,
decks from `benches/char/`). From the results `octick/views` writes the Liberty
`lib/oc_central_CORNER.lib`, the Verilog models `verilog/oc_tspc_*.v` with specify delays
from the typical Liberty, and the area table `docs/area.md`. The definitions (thresholds,
input ramps, search criteria, leakage states) are in `docs/characterisation.md`. The pulse
shrinker is characterised on the same netlist. Its Liberty has two arcs from A rising, to
Y rising (the lead) and to Y falling (the lead plus the pulse), and Y has no function. Its
pulse width is judged by its bench, and its Verilog model is written by hand from that
bench's typical run.

The clock of a TSPC cell must be sharp. CLK has a max_transition of 0.3294 ns at every
corner, and its tables stop there, because a slower edge lets a held Q lift
(`docs/characterisation.md`). In oc_syncgen the clock tree drives the CLK pins with slews of
0.09 to 0.11 ns at slow_1p08V_125C (STA of the routed block, `make test`, 2026-12-21).

At typ, with a CLK transition of 0.0966 ns and a load of 0.0234 pF, oc_tspc_dff_1's
clk-to-Q is 226 / 244 ps (rise / fall) against 260 / 247 ps for sg13g2_dfrbpq_1 (the kit's
Liberty). At the sharpest edges its setup is 31 / 79 ps (D rising / falling) against the
kit cell's 112 / 112 ps, and its hold is 49 / -41 ps against -59 / -34 ps. The positive hold
limits the clock skew between two of our flip-flops in series. Leakage with the clock low is
40 to 301 pW against a mean of 511 pW for the kit cell (`make char`, 2026-12-21). signoff's
logic, liberty and arcs checks pass on these views at all three corners, except for the
leakage comparison, which is an open item. The arcs check does not simulate the shrinker,
because its bench stands in.

Each central cell has a datasheet, `docs/datasheets/NAME.md`, which `octick/sheets` writes
after the sign-off run from the characterisation, the LEF and the run's `values.csv`. It
gives the function and ports, the timing and power at the three corners, the lowest working
frequency at 25 C and 125 C with the worst marked, the energy per cycle at 400 MHz, the area
beside the kit's, a drawing of the layout and a waveform from its own ngspice run. `make
test` builds the pages, and a test holds the committed ones to them.

What is not yet met or built is listed in `signoff/pending`.

## The block oc_syncgen

`block/rtl/oc_syncgen.v` is the power-clock synchronisation generator of the adiabatic-logic
monograph (Sect. 4.4.1, Fig. 4.7, Table 4.2), built from the central cells.

| port | direction | function |
|---|---|---|
| clk | input | reference clock, f_ref = 400 MHz |
| rst_n | input | active low, asserted at once and released on a clock edge; while low, s0 to s3 stay low and s0n to s3n high |
| s0, s1, s2, s3 | output | synchronisation pulses for 0, 90, 180 and 270 degrees, T_pw each |
| s0n, s1n, s2n, s3n | output | their inverted copies |

The counter is oc_tspc_div2_1 (c0) and oc_tspc_dff_1 with a kit XOR (c1). Neither has a
reset, so the counter steps through Table 4.2 from its power-up state. rst_n passes through
a two-flop release synchroniser of oc_tspc_dffr_1, and four oc_tspc_dffr_1 register the
one-hot decode of the counter's next state, so each o_i is high in exactly its state and
cannot glitch. Four oc_pshrink_1 shrink the pulses, and synthesis adds the four inverters
of the inverted copies.

`make block` places and routes the block with OpenROAD-flow-scripts on the ihp-sg13g2
platform (`block/flow/`), with the committed LEF and Liberty of our cells. It marks every
instance and net but the clock and the supplies dont_touch before the floorplan, buffers no
port and repairs nothing but hold. After global routing, `block/flow/repair_hold.tcl` frees
each net that ends on a hold check short of 20 ps at any of the three corners, with the
instance of that check, and `repair_timing -hold` puts kit buffers on it (a kit delay cell
would take 0.6 ns of the release synchroniser's settling time at ss). The routed netlist is
therefore the synthesised one plus the clock tree, the hold cells and the platform's fill.
The platform's power grid wants a core of about 54 um, so the block has its own (Metal4 and
Metal5 ring, Metal4 straps). The CDL for LVS is written from the final database with
`write_cdl`. The page `docs/block/flow.md` gives the core size, the instances and the slack
at each corner.

`signoff/syncgen.toml` judges the routed GDS against that CDL (drc, lvs, pex), the block's
area and its bench on the extracted layout. `python3 -m octick.block area` synthesises the
RTL twice with Yosys onto the typical Liberty, once with our cells and once with
`block/kit_equivalents.v`, where each of our cells is a module of kit cells of the same
function. It also counts the devices of the extracted layout against those of our synthesis
plus the clock tree, hold cells and fill, so the figure belongs to the routed block. It
gives 542.5 um2 against 771.1 um2, a ratio of 0.704 (limit 0.80, stretch 0.60).

The bench `syncgen` (`benches/syncgen.sp`, judged by `benches/syncgen.py`) drives the
extracted block at 400 MHz through kit inverters, loads every output with a sg13g2_inv_4 and
releases rst_n near the synchroniser's clock edge. It runs 22 reference cycles, and from the
first pulse on it judges every reference cycle against Table 4.2 and counts every excursion
of an s_i above 10 % of VDD. The sign-off run of `make test` (2026-12-21) gave:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| cycles out of Table 4.2, missing or extra pulses | 0 | 0 | 0 | 0 |
| cycles judged | at least 16 | 18 | 18 | 17 |
| T_pw of s0 to s3 (ns) | 0.972 to 1.528 | 1.158 to 1.166 | 1.283 to 1.299 | 1.124 to 1.129 |
| phase spacing (ns) | 2.222 to 2.778 | 2.480 to 2.510 | 2.468 to 2.517 | 2.488 to 2.506 |
| largest skew of an inverted copy (ns) | 0.278 | 0.139 | 0.222 | 0.088 |
| energy per 10 ns period (fJ) | 375 (stretch) | 1764 | 1334 | 2428 |

At ss and -40 C the longest pulse is 1.363 ns. The energy misses the stretch row, which
compares the whole block with the monograph's state machine alone. The four shrinkers take
about 790 fJ of the 1764 fJ at tt (4 x 197 fJ in bench energy_400, each Y into one
sg13g2_inv_1). `tests/test_block_figures.py` holds the block's T_pw at tt
to the cell alone with the block's load and wire (1.160 to 1.162 ns) within 15 ps, and the
energy to a hand sum of its parts (1337 fJ at tt) within a factor of 1.5.

The bench runs at a TMAX of 20 ps. At each of its four cases T_pw, the phase spacing and
the complement skew agree with a 10 ps run of 24 cycles within 1.0 ps, against a bar of
2 ps, and each run takes half the core time (`docs/benches-speed.md`, on the layout before
the hold repair, 2026-12-21):

| case | TMAX | T_pw min / max (ns) | spacing min / max (ns) | skew (ns) | core time |
|---|---|---|---|---|---|
| tt | 10 ps | 1.15861 / 1.16745 | 2.48185 / 2.50857 | 0.13958 | 220 s |
| tt | 20 ps | 1.15798 / 1.16645 | 2.48205 / 2.50770 | 0.13942 | 108 s |
| ss | 10 ps | 1.28297 / 1.29908 | 2.47111 / 2.51382 | 0.22180 | 195 s |
| ss | 20 ps | 1.28303 / 1.29857 | 2.47159 / 2.51414 | 0.22177 | 98 s |
| ff | 10 ps | 1.12492 / 1.12991 | 2.48887 / 2.50479 | 0.08868 | 200 s |
| ff | 20 ps | 1.12393 / 1.12906 | 2.48844 / 2.50534 | 0.08837 | 101 s |
| ss, -40 C | 10 ps | 1.34849 / 1.36314 | 2.46987 / 2.51378 | 0.24242 | 249 s |
| ss, -40 C | 20 ps | 1.34822 / 1.36295 | 2.46976 / 2.51340 | 0.24238 | 126 s |

The release comes in the third reference cycle and the post script wants the first pulse
within 4 rising edges of it, so a run with no sequence error judges at least 16 cycles.
A larger TMAX costs more than it saves: at ff, 30 ps put the longest pulse 3.0 ps short and
50 ps 13 ps.

`tests/test_block_icarus.py` runs the testbench `block/tb/tb_oc_syncgen.v` in Icarus on the
synthesised and the routed netlist, with the kit's Verilog and ours, once from each of the four
counter states, which it deposits at time 0 because the counter has no reset. Each run
judges 6 cycles with rst_n low or just released and 32 after it against Table 4.2. The fault
swap_decoder_outputs swaps two decode terms in the RTL and must fail this test after the
flow's synthesis alone, and the sign-off run above caught it. Its release twin re-runs place
and route and must fail the bench's sequence row. `signoff run signoff/syncgen.toml
--release` (2026-12-21, on the routed block with its hold buffer and the bench of 22 cycles
at 20 ps) caught it with 18 to 20 cycles out of Table 4.2 at the three corners, and ended
SIGNOFF PASS.

The block's page, `docs/block/oc_syncgen.md`, is written by `python3 -m octick.block page`
after the sign-off run, with the figures of each corner, the two syntheses, the waveform of
the bench's typical run and a drawing of the routed layout.

## Build and test

From the repository's root, on a machine with the tools below:

    make          # installs requirements.txt, then builds every cell's layout and LEF
    make block    # places and routes oc_syncgen and writes its CDL and flow page
    make signoff  # builds what it reads, then signoff run signoff/central.toml and
                  # signoff/syncgen.toml, stopping at the first failure
    make test     # builds every cell, characterises it and writes its views, routes the
                  # block, runs both sign-offs, writes the datasheets and the block page,
                  # then pytest on every core, and prints the time of each step
    make steps    # the wall time of each step of the last make test
    make lef lib verilog area     # copy the built views over the committed ones
    make flow-report              # copy the block's flow page over the committed one
    make block-datasheet          # copy the block page that `make test` built after its sign-off run
    make datasheets               # copy the datasheets that `make test` built after its sign-off run

`make test` is what CI runs. It builds the layouts two at a time, then characterises the
cells beside the block's place and route, which reads the committed LEF and Liberty, and
writes the datasheets beside the block page after the sign-offs. `.ci/run` installs the
Debian packages that make and signoff need, runs `make test`, and prints `signoff/pending`
and the time of each step, each signoff group included.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`, a row each with its reason. `make test`
accepts PASS and OPEN and fails on anything else.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, which judges what the project builds. It is installed on the project's machines, and the project never edits it |
| magic | the layout generator runs it in batch, and signoff extracts with it |
| ngspice | signoff's benches and the characterisation |
| klayout | the kit's DRC deck, run by signoff. Its Python module `klayout.db` (the machine's own, not from PyPI) adds the pSD band to each generated GDS |
| netgen | LVS, run by signoff |
| OpenROAD-flow-scripts, openroad | the block's place and route (`$FLOW_HOME`, platform ihp-sg13g2), its CDL and its timing report |
| iverilog | pytests run the Verilog models and the block's Table 4.2 testbench in it |
| sta, yosys | pytests read every Liberty file with OpenSTA and Yosys; Yosys gives the block's two syntheses |
| python3 >= 3.11 | the generator, the characteriser, the view and datasheet writers and the tests (jinja2, liberty-parser, matplotlib, pytest and pytest-xdist from `requirements.txt`, klayout.db from the machine) |
| make, patch, git, rsync | make runs the build, signoff plants faults with patch in a copy listed by git, and rsync copies the locked limits. `.ci/run` installs those missing |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

## CI time

CI must end within 60 minutes on whatever machine it gets, and a later one may have two
cores. The budget is therefore the wall time of `taskset -c 0,1 .ci/run`, which must stay
under 50 minutes ("Octick cells for IHP SG13G2: architecture", Sect. 6). We record it with
the commit it ran on.

| run | wall time | core time (user + sys) | commit |
|---|---|---|---|
| `taskset -c 0,1 .ci/run`, fresh clone, empty HOME, 2026-12-19 | 4 min 5 s | 5 min 29 s | 3e1fa91 |
| `taskset -c 0,1 .ci/run`, fresh clone, empty HOME, locked limits beside it, 2026-12-20 | 6 min 2 s | 7 min 41 s | 1df14d4 |
| `taskset -c 0,1 .ci/run`, fresh clone, empty HOME, locked limits beside it, 2026-12-20 | 10 min 12 s | 16 min 14 s | 731ae94 |
| `taskset -c 0,1 .ci/run`, fresh clone, empty HOME, locked limits beside it, 2026-12-20 | 36 min 51 s | 61 min 37 s | faa5a70 |
| `taskset -c 0,1 .ci/run`, fresh clone, empty HOME, locked limits beside it, 2026-12-20 | 42 min 32 s | 70 min 47 s | 515d9ab |
| `taskset -c 0,1 .ci/run`, fresh clone, empty HOME, locked limits beside it, 2026-12-20 | 49 min 22 s | 87 min 41 s | 399f54c |
| `taskset -c 0,1 .ci/run`, fresh clone, empty HOME, locked limits beside it, 2026-12-21 | 32 min 4 s | not recorded | 9bd44ed |
| `taskset -c 0,1 .ci/run`, fresh clone, empty HOME, locked limits beside it, 2026-12-21 | 26 min 53 s | 50 min 17 s | 47172a3 |

The run at 47172a3 added bench slow_clk, six runs in the central spec group, and CLK's
index of four clock slews. The step times (`make steps`) were 5 s of installs, 3 s of
layouts, 5 s of extraction, 589 s of characterisation with the views beside 218 s of place
and route, 427 s for `signoff run signoff/central.toml` (drc 63 s, abutment 76 s, routed
113 s, arcs 162 s, faults 82 s, and the logic and spec groups 286 and 343 s side by side),
257 s for `signoff run signoff/syncgen.toml` (spec 244 s), 9 s of datasheets beside 4 s of
block page, and 312 s of pytest for 847 tests on two workers. The slowest tests were
test_block_pulse_width_against_the_cell (58.5 s), the two second runs of the pulse
shrinker's leakage (41.0 and 33.4 s), the dff's leakage second run (23.9 s), the second runs
of the shrinker's pulse and the dff's clk-to-Q at 1 ps (19.6 and 15.7 s) and four stand-in
runs of the div2_400 and glitch_dff decks (12 to 17 s each). The machine's other six cores
had light work meanwhile. The run is 1 min 53 s over the 25 minutes that architecture Sect. 6
wants before a library cell joins, and `signoff/pending` holds that. The run at 9bd44ed,
before the pulse shrinker's bench went to a TMAX of 20 ps, took 32 min 4 s, and its core time
was not recorded.

The run at 399f54c added the block's bench on its extracted layout at three corners and at
ss and -40 C, the Icarus Table 4.2 test, the decoder fault and the block page. signoff
reported 321 s for arcs, 560 s for the logic and spec groups and 88 s for the faults of the
central cells, and 407 s for the block's spec group. pytest took 369 s for 683 tests in two
processes. No other work ran on the machine. After it, the block page takes its waveform
from the bench's typical run instead of simulating the block again: `make block-page` took 1
min 57 s with its own run and 5 s without it, each by hand on two cores.

The run at 515d9ab added oc_pshrink_1's characterisation, the block's place and route and
`signoff run signoff/syncgen.toml` with its area bench only. signoff reported 315 s for arcs,
497 s for the logic and spec groups, 161 s for abutment, 105 s for the routed check and 93 s
for four faults of the central cells, and about 60 s for the block. pytest took 346 s for
577 tests in one process. Other work, a release run of the block and two helpers' runs, used
the machine's other six cores meanwhile.

The run at faa5a70 built and characterised the four central cells, wrote their views, ran
`signoff run signoff/central.toml` with the fmin, fmax and energy benches, wrote the
datasheets and ran pytest. signoff reported 275 s for arcs, 465 s for its logic and spec
groups, which run together, and 79 s for four faults. pytest took 356 s for 373 tests. A
second CI run on the other six cores went on at the same time.

The characterisation alone, `taskset -c 0,1 python3 -m octick.characterise` (nine ngspice
sessions, 2026-12-20, on the code of the commit that adds it), took 22 min 0 s of wall time
and 38 min 16 s of core time, against its share of 40 core-minutes. Other work ran on the
machine's other six cores meanwhile. The results were equal, number for number, to those of
a run on six cores.

The run at 731ae94 built the four central cells and ran `signoff run signoff/central.toml`.
Its logic and spec groups, which signoff runs together, reported 331 s. The spec group now
holds the pulse shrinker's bench at 9 temperature cases and 30 mismatch samples. The faults
check reported 36 s for three faults, and the lock check passed against the copy beside the
clone. pytest took 231 s for 127 tests, of which 29 run a stand-in through `signoff sim`. No
characterisation or block existed then.

## Repository layout

Entries marked **now** exist, and those marked **later** are planned.

```
README.md Makefile pyproject.toml requirements.txt .gitignore .ci/run    now
cells/NAME/{NAME.cdl, NAME.toml}    schematic and generator parameters    now: the four central cells
layout/templates/*.tcl.j2           Magic Tcl templates                   now
octick/layout/                      the layout generator                  now
octick/characterise/                the ngspice characteriser             now
octick/views/                       Liberty, Verilog and area writers, Liberty comparison   now
octick/sheets/                      the datasheet writer                  now
octick/block/                       the block's flow, area figure, pages and netlist checks   now
benches/*.sp                        signoff's benches                     now: div2_400, div2_fmax, fmin_dff, fmin_dffr, fmin_div2, glitch_dff, glitch_dffr, slow_clk, reset_dffr, pshrink, energy_400, syncgen
benches/char/, benches/sheets/      characterisation and datasheet deck templates   now
lef/                                committed LEF, copied from build/lef/ by `make lef`; signoff holds it to the built one   now
verilog/                            Verilog models                        now (the TSPC cells' are generated; oc_pshrink_1's one-shot takes its run's figures)
lib/                                Liberty                               now: oc_central_CORNER.lib; oc_library_CORNER.lib later
doc/design_review.rst               review findings with their tests      now
docs/studies/                       design studies, with their inputs      now: pshrink-delay
docs/characterisation.md, docs/area.md   how the cells are characterised; the area table (generated)   now
docs/datasheets/                    datasheets, generated after the sign-off run   now
block/{rtl, kit_equivalents.v, flow/}   the block oc_syncgen              now
block/tb/                           the block's Icarus testbench          now
docs/block/                         the block's flow page and its page with figures (generated)   now
signoff/central.toml, central.limits.toml (locked), pending              now
signoff/syncgen.toml, syncgen.limits.toml (locked)                       now
signoff/library.toml and its limits                                      later
tests/, tests/cases/, tests/faults/  pytest, its inputs, planted faults   now
tests/fixtures/                     files from elsewhere                  later
```

Built files go to `build/` and are never committed (`make clean` removes it).
