# Bench speed

The benches spend their time on what their rows judge. div2_fmax clocks one divider through
its eight frequencies in turn, div2_400 and energy_400 settle and measure for fewer cycles,
the block bench syncgen runs 22 reference cycles at a TMAX of 20 ps, and so does the cell
bench pshrink. The other cell decks keep a TMAX of 10 ps while they switch ("Octick cells
for IHP SG13G2: architecture", Sect. 4). A bench runs at a larger TMAX only where its
figures stay within 2 ps of a 10 ps run.

Every figure below comes from runs of 2026-12-21 on the extracted netlists of commit
7db6658, pinned with `taskset -c 4,5` while other work used the machine's other six cores.
Core time is user plus sys of ngspice alone, rerun by hand on the deck and netlist that
signoff wrote. It moved by up to 70 % between sessions, so each old and new pair was
measured in one session. For the cell benches we also give ngspice's count of time points
(`.option acct`), which does not move.

## Where the time goes

ngspice time of each bench over the spec group of `signoff run signoff/central.toml`, with
two runs at a time, on the old decks and on the new ones:

| bench | runs | old decks | new decks |
|---|---|---|---|
| pshrink | 39 | 328 s | 382 s |
| div2_fmax | 3 | 232 s | 27 s |
| glitch_dff, glitch_dffr | 6 | 86 s | 87 s |
| fmin_dff, fmin_dffr, fmin_div2 | 18 | 49 s | 54 s |
| div2_400 | 3 | 47 s | 33 s |
| energy_400 | 3 | 26 s | 18 s |
| reset_dffr | 3 | 20 s | 25 s |
| all | 75 | 787 s | 627 s |

pshrink, glitch, fmin and reset_dffr did not change, and their spread is the machine's.
The block bench syncgen runs four cases (tt, ss, ff and ss at -40 C), which took 195 to 249
core-seconds each on the old deck.

## Block bench syncgen

The next paragraph and its table are meant for the README.

The bench syncgen runs 22 reference cycles at a TMAX of 20 ps, where it ran 24 at 10 ps. At
each case T_pw, the phase spacing and the complement skew stay within 1.0 ps of the 10 ps
run, against a bar of 2 ps, and each run takes half the core time. The release comes in the
third reference cycle and 19 whole cycles follow it. The post script accepts a first pulse
up to 4 rising edges after the release, so at least 16 cycles are judged whenever it counts
no sequence error, and `tests/test_bench_syncgen.py` holds the deck's length to that. The
energy per period, a stretch row, moved by at most 0.11 %.

| case | run | cycles judged | T_pw min / max (ns) | spacing min / max (ns) | skew (ns) | energy (fJ) | core time |
|---|---|---|---|---|---|---|---|
| tt | 10 ps, 24 cycles | 20 | 1.15861 / 1.16745 | 2.48185 / 2.50857 | 0.13958 | 1760.1 | 220 s |
| tt | 20 ps, 22 cycles | 18 | 1.15798 / 1.16645 | 2.48205 / 2.50770 | 0.13942 | 1761.7 | 108 s |
| ss | 10 ps, 24 cycles | 20 | 1.28297 / 1.29908 | 2.47111 / 2.51382 | 0.22180 | 1331.2 | 195 s |
| ss | 20 ps, 22 cycles | 18 | 1.28303 / 1.29857 | 2.47159 / 2.51414 | 0.22177 | 1331.7 | 98 s |
| ff | 10 ps, 24 cycles | 19 | 1.12492 / 1.12991 | 2.48887 / 2.50479 | 0.08868 | 2422.1 | 200 s |
| ff | 20 ps, 22 cycles | 17 | 1.12393 / 1.12906 | 2.48844 / 2.50534 | 0.08837 | 2424.8 | 101 s |
| ss, -40 C | 10 ps, 24 cycles | 20 | 1.34849 / 1.36314 | 2.46987 / 2.51378 | 0.24242 | 1269.6 | 249 s |
| ss, -40 C | 20 ps, 22 cycles | 18 | 1.34822 / 1.36295 | 2.46976 / 2.51340 | 0.24238 | 1269.6 | 126 s |

The largest changes are 1.00 ps in the longest pulse at tt, 0.99 ps in the shortest pulse at
ff and 0.31 ps in the skew at ff. The eight runs went two at a time, and the 10 ps run at tt
took 160 s in an earlier session with less load. A 20 ps run of 24 cycles gave the same
figures and energies as the one of 22 cycles, so the shorter run changes only the count.

Larger steps lose more accuracy than they save time. At ff the longest pulse came out 3.0
ps short at 30 ps and 13 ps short at 50 ps, and at tt a run at 50 ps took as long as one at
100 ps, whose skew was 12 ps off.

| case | TMAX | largest change in T_pw, spacing or skew | core time |
|---|---|---|---|
| tt | 25 ps | 1.41 ps (skew) | 86 s |
| tt | 50 ps | 1.16 ps (shortest spacing) | 51 s |
| tt | 100 ps | 12.3 ps (skew) | 52 s |
| ss | 50 ps | 3.55 ps (shortest pulse) | 51 s |
| ss, -40 C | 50 ps | 3.13 ps (shortest spacing) | 61 s |
| ff | 30 ps | 2.96 ps (longest pulse) | 58 s |
| ff | 40 ps | 4.81 ps (longest pulse) | 46 s |
| ff | 50 ps | 13.08 ps (longest pulse) | 50 s |
| ff | 50 ps with trtol = 1 | 1.67 ps (longest spacing) | 64 s |

## Cell benches

Each changed bench was run on its old and new deck with the same netlist, at tt for the core
time (the smaller of two runs) and at all three corners for the figures, in the two full
sign-off runs below.

| bench | change | core time at tt | time points at tt |
|---|---|---|---|
| div2_fmax | one divider takes the eight clocks in turn, 12 cycles each, where eight dividers ran side by side | 80.7 s, now 8.9 s | 5969, now 5715 |
| div2_400 | 2 cycles to settle ahead of the 32 judged, where there were 6 | 13.0 s, now 11.8 s | 11404, now 10398 |
| energy_400 | 4 cycles measured after 4 to settle (one period of the shrinker's input), where 8 were measured | 7.0 s, now 4.7 s | 3281, now 2213 |

| bench | figure | tt, old / new | ss, old / new | ff, old / new |
|---|---|---|---|---|
| div2_fmax | ghz | 4.8 / 4.8 | 2.4 / 2.4 | 5.6 / 5.6 |
| div2_400 | errors | 0 / 0 | 0 / 0 | 0 / 0 |
| div2_400 | crossings | 32 / 32 | 32 / 32 | 32 / 32 |
| energy_400 | dff_fj | 9.4390 / 9.4429 | 7.6552 / 7.6579 | 11.579 / 11.586 |
| energy_400 | dffr_fj | 9.9251 / 9.9287 | 8.0304 / 8.0329 | 12.163 / 12.168 |
| energy_400 | div2_fj | 10.2513 / 10.2542 | 8.3263 / 8.3287 | 12.481 / 12.485 |
| energy_400 | pshrink_fj | 49.328 / 49.333 | 34.814 / 34.818 | 76.092 / 76.098 |

div2_fmax steps through its list in 0.4 to 0.8 GHz, and its figure is the same at each
corner. Every clock passes or fails as before. In the passing windows Q's highest and lowest
levels agree within 2.5 mV, where the closest of them lies 38 mV inside its bar (Q's lowest
level at tt and 4.8 GHz, 0.079 V and 0.082 V against 0.12 V). The burst at 1.2 GHz gives the
same numbers as the divider simulated alone. A failing clock starts from the state that the
one before left, so the details above the figure differ. At ss Q now rises twice at 4.0 GHz
where it rose once, and at tt it rises 4 times at 5.6 GHz where it rose 3 times, while its
lowest level of 0.51 V still misses the 10 % bar. Side by side, the eight dividers took
about as many time steps as one divider through all eight clocks, but each step solved
eight netlists.

div2_400's counts are equal. energy_400's figures are means over the measured cycles, which
differ from each other by a few thousandths of a femtojoule. The largest change is 0.007 fJ
(0.06 %) at ff, below the 0.1 fJ that the README quotes, but the datasheets print four
digits and moved in the last one (9.439 fJ, now 9.443 fJ, for oc_tspc_dff_1 at tt).

## Cell bench pshrink

pshrink takes the largest share of the central spec group with its 39 runs. Its 8 pulses
every 10 ns are what the row pshrink_count counts, so it keeps its length and now runs at a
TMAX of 20 ps. `signoff sim signoff/central.toml pshrink` on the same extracted netlist
with each deck (layout of 9bd44ed, 2026-12-21, three cores each) gave these largest changes
from the 10 ps run:

| row | cases | largest change | where |
|---|---|---|---|
| pshrink_tpw | 3 corners | 1.30 ps (1.13428 to 1.13298 ns) | ff |
| pshrink_tpw_temperature | 6 | 1.30 ps | ff at -40 C |
| pshrink_tpw_mismatch | 30 samples | 1.33 ps | sample 14 at tt |
| pshrink_lead | 3 corners | 1.90 ps (72.18 to 74.08 ps) | ff |
| pshrink_count | 3 corners | none | |

The 39 runs took 221 s of core time against 381 s. At 50 ps a run at tt put T_pw 3.0 ps
short.

## Benches left as they were

- glitch_dff and glitch_dffr judge 16 edges holding 0 and 16 holding 1 in 20 cycles. The
  first cycle and the capture could lose one cycle each, about 10 % of 87 core-seconds, with
  the D moves at the setup and hold times of cycles 6 to 9 and 16 to 19 shifted to match.
- fmin_dff, fmin_dffr and fmin_div2 already park at a TMAX of 100 us with their ladder of
  breakpoints. A run takes about 2 s, and half of that is ngspice starting.
- reset_dffr places its 23 checkpoints in 46.5 ns and takes about 5 s a corner.

## Sign-off runs

| run | verdict | wall time | core time | spec group | logic group |
|---|---|---|---|---|---|
| `signoff run signoff/central.toml`, old decks | SIGNOFF OPEN on arcs and goals | 9 min 40 s | 17 min 55 s | 491 s | 467 s |
| the same, new decks | SIGNOFF OPEN on arcs and goals | 8 min 20 s | 15 min 17 s | 399 s | 377 s |
| the same, new decks, second run | SIGNOFF OPEN on arcs and goals | 8 min 53 s | 16 min 17 s | 432 s | 412 s |
| `signoff run signoff/syncgen.toml`, old decks | SIGNOFF PASS | 7 min 26 s | 13 min 11 s | 434 s | |
| the same, new decks | SIGNOFF PASS | 4 min 43 s | 8 min 28 s | 268 s | |
| the same, new decks, second run | SIGNOFF PASS | 4 min 27 s | 7 min 53 s | 253 s | |

Both open items of the central runs stand in `signoff/pending`. signoff runs the logic and
spec groups side by side, and each reports the time of both. The other groups of the
central runs did not change but moved by up to 60 % between runs (arcs 329 s, 203 s and 208
s, abutment 166 s, 72 s and 72 s), which is the machine's noise. The two runs on the new
decks gave the same values.csv.
