# Characterisation of the central cells

We characterise oc_tspc_dff_1, oc_tspc_dffr_1, oc_tspc_div2_1 and the pulse shrinker
oc_pshrink_1 with ngspice on the netlist that `signoff extract signoff/central.toml` writes
(`build/extracted/NAME.spice`), at the three corners of `signoff/central.limits.toml`.

    make char      # python3 -m octick.characterise: every cell at every corner
    python3 -m octick.characterise oc_pshrink_1 --corner typ_1p20V_25C    # one cell, one corner
    make views     # python3 -m octick.views: Liberty, Verilog and the area table in build/
    make lib verilog area    # copy the built views over the committed ones

Each cell and corner is one ngspice session (`build/char/CORNER/NAME/session.sp`), run in
batch with one thread in a folder of its own, with the kit's `.spiceinit` beside it. The
session sources one circuit deck per measurement (`delay.sp`, `setup.sp` and so on, from
`benches/char/circuit.sp.j2`) and loops over its grid with `alterparam`. Every run starts
with `destroy all`, because ngspice otherwise keeps the vectors of every earlier run and
each run gets slower. A session whose log holds an error, a failed measure, a missing or
doubled result, or a search whose bracket does not hold or did not close stops the run,
and nothing is written for that cell and corner.

## Searches

Setup, hold, recovery, removal, pulse width and the minimum period are searched in
ngspice's control language. A search first runs the long end of its bracket, which must
work and gives the nominal clk-to-Q, then bisects until the bracket is narrower than 4 % of
the boundary or 1.9 ps, whichever is wider, and reports the working end. That is finer than
signoff's arcs check can tell apart (5 % or 2 ps), so the Liberty's constraint lies at most
one resolution on the safe side of the boundary. The short end is run only when no
bisection run failed, and it must fail. Each run's log line `PROBE ID SHIFT OK` gives the
path of the search.

Almost every time step of a search run is limited by its TMAX of 20 ps, so a run costs
its simulated time. Each run is therefore moved earlier by the quiet time before its first
input edge, so that the first edge starts where it does at the bracket's earliest end, and
its measurement times move with it. The minimum-period search ends each run at its eighth
period instead of at the eighth period of the bracket's long end. Three shortcuts were
tried and left out:

- A larger TMAX moves constraints. At 50 ps the setup of oc_tspc_dff_1 at typ moved by up
  to 13 ps.
- Copies of the cell side by side in one deck cost as much per candidate as separate runs.
  One run of oc_tspc_dff_1's setup deck took about 0.12 s with one copy, 0.33 to 0.40 s
  with four and 1.0 s with eight.
- Starting each search from the answer of its neighbouring grid point, with a window that
  widened until it held, took 441 runs for the 53 searches of oc_tspc_dff_1 at typ against
  498 without, but it moved two entries outside the arcs check's tolerance. The criterion
  is not monotonic everywhere (see below), so a search that starts elsewhere can end on
  another boundary.

Moving a whole run in time left every result of oc_tspc_dff_1's setup and hold searches at
typ unchanged to the last printed digit (a scratch run with every edge 7 ps later).

The same four cells at the same three corners, old (at 66575c5) and new side by side on two
cores of one machine, each with `python3 -m octick.characterise -j 2` pinned to those cores
and the same extracted netlists (one run each, 2026-12-21):

| characteriser | core time (user + sys) | wall time |
|---|---|---|
| at 66575c5 | 2539 s | 1426 s |
| now | 824 s | 460 s |

That is 3.08 times faster in core-seconds. The delay, transition, energy, capacitance and
leakage runs gave the same numbers as before, and a second run of the new characteriser gave
the same results again. In each of the 447 searches the old answer lies inside the new
search's last bracket, so every constraint, pulse width and minimum period moved by less than
its resolution, and always to the safe side.

A search finds one boundary of its criterion, and the criterion is not monotonic
everywhere. For a low CLK pulse of oc_tspc_div2_1 at ff with a 0.6408 ns transition, past
CLK's max_transition, single runs divide at 0.41 ns, leave Q wrong at 0.474, 0.50 and
0.55 ns and divide again from 0.575 ns. With the 0.3294 ns of the table's last column,
single runs from 0.25 to 0.60 ns all divide. No check looks for such a gap, and that is an
open item of `signoff/pending`.

## Conventions

| quantity | definition |
|---|---|
| input waveform | a straight ramp from rail to rail, lasting transition / 0.6; each edge is a ramp of its own in series, so a pulse shorter than its ramps is a triangle |
| transition | 20 % to 80 % of VDD, rise and fall alike |
| delay | 50 % of the input to 50 % of the output |
| load | a capacitor from the output to VSS, 1 fF in the constraint searches |
| setup, recovery | the shortest lead of D (RESET_B rising) before the clock edge at which Q reaches the new level within 1.1 times the clk-to-Q of a long lead, and ends within 10 % of VDD of it |
| hold | the shortest lag of D after the clock edge at which Q keeps the old level within 10 % of VDD, or, from the other level, reaches it as a setup does; the longer of the two |
| removal | the shortest lag of RESET_B rising after the clock edge at which Q stays within 10 % of VDD of 0 |
| minimum pulse width | the shortest pulse, 50 % to 50 %, after which Q ends within 10 % of VDD of the right level, the longest over both stored values (RESET_B: over both clock levels) |
| minimum period | the shortest clock period, with 50 % duty and the sharpest transition, at which Q follows alternating data (oc_tspc_div2_1: divides) for eight edges |
| clear arc | the slowest of the four clock and data levels at each grid point |
| pin capacitance | charge drawn from the input's source over one edge of 0.0966 ns, divided by VDD, the mean over the side states |
| leakage | mean power from every source, 20 ns to 40 ns after the state is set, clock low |
| internal energy | energy from VDD over one event less leakage, and less the load's C * VDD * swing when Q rises |

The clock of a TSPC cell must be sharp. While a slow CLK edge rises, the n-latch pulls QB
down before the precharged node X has discharged, and a held 0 on Q lifts. CLK carries a
max_transition of 0.3294 ns at every corner, and its tables stop there. Bench slow_clk runs
the three cells with that edge at every process and at 25 and 125 C, and its worst held Q is
0.092 V (oc_tspc_dff_1 on 1 fF at ff, 1.32 V, 125 C, `make test`, 2026-12-21) against
0.12 V. At the next grid point, 0.6408 ns, the same Q rises to 0.99 V and the divider makes
32 wrong edges in 32 cycles (`signoff sim signoff/central.toml slow_clk --corner
fast_1p32V_m40C --at temp=125 --at tclk=0.6408n`, 2026-12-21).

Leakage is given with the clock low only. With the clock high, the precharged node X that
the rising edge lifted above VDD returns its charge to VDD for microseconds (1.35 V 5 ns
after the edge and 1.26 V after 2 us in oc_tspc_dff_1 at typ), so no static figure
describes those states. A clock edge that changes Q is charged to the Q arc's internal
power, and the clock pin's rise energy is 0 in those states, as in the kit's Liberty.

## The pulse shrinker

oc_pshrink_1 gives one pulse on Y at each rising edge of A, and Y is 0 in every static input
state. Both arcs of its view start at A rising. A combinational_rise arc (positive_unate)
gives the lead to Y rising, and a combinational_fall arc (negative_unate) gives the lead plus
the pulse to Y falling. A falling after the pulse moves nothing, so no arc starts there. Y
has no function, because OpenSTA takes an output whose function is 0 as a constant and times
nothing through it. The pulse width itself is judged by the bench `pshrink`, which also
stands in for signoff's arcs check on this cell.

Each grid point (5 A transitions up to 2.5074 ns by 7 loads up to 0.045 pF) is one transient
in which A rises once from its DC low, so the RC node starts recovered, and falls 3 ns after
its ramp ends. A point is refused when Y peaks below 90 % of VDD or stands above 10 % of VDD
from 0.1 ns before A falls. Above about 0.05 pF the pulse stops short of its rail (0.92 V of
1.08 V at 0.06 pF at ss), hence Y's max_capacitance of 0.045 pF. Leakage is taken from the
DC operating point with A low and with A high, and the cell has no internal_power. The three
corners take about one core-minute (59 s of core time for `taskset -c 5,6 python3 -m
octick.characterise oc_pshrink_1 -j 2`, 2026-12-20).

## Results

Each run writes `build/char/CORNER/NAME.json`, in ns, pF, pJ and pW, and keeps its decks and
log beside it in `build/char/CORNER/NAME/`.

| key | holds |
|---|---|
| cell, corner | the cell's name; the corner's name, process, vdd and temp |
| kind | "pulse" for the pulse shrinker, which then has no clock and no ff, outputs with no function, the two arcs above and empty constraints, pulse_width and min_period; absent for the clocked cells |
| netlist | the extracted netlist that was simulated |
| inputs, clock, outputs, ff | the cell's pins and its Liberty function |
| capacitance | per input pin: rise and fall, in pF |
| max_transition, max_capacitance | per pin, in ns and pF |
| tables | one entry per arc: pin, related_pin, timing_type, timing_sense, index_1 (ns), index_2 (pF), and any of cell_rise, cell_fall, rise_transition, fall_transition (ns), rise_energy, fall_energy (pJ) as lists of rows |
| constraints | one entry per check: pin, related_pin, timing_type, index_1 (the pin's transition), index_2 (the clock's), rise_constraint and fall_constraint (ns) |
| pulse_width | one entry per pin: pin, index_1, high and low (ns) where measured |
| min_period | per clock pin, in ns |
| leakage | one entry per state: when, power (pW) |
| pin_energy | one entry per input pin and state: pin, when, index_1, rise and fall (pJ) |
| decks, session | every circuit deck by block name, and the session deck |

Every entry names the block whose deck made it under `deck`.

## Comparing two Liberty files

A faster characterisation must give a Liberty that matches the one it replaces within the
tolerance of signoff's arcs check. `python3 -m octick.views compare` reads each pair of
files with liberty-parser and compares every number in them, the new file against the old:

    python3 -m octick.views compare lib/oc_central_typ_1p20V_25C.lib build/lib/oc_central_typ_1p20V_25C.lib \
        lib/oc_central_slow_1p08V_125C.lib build/lib/oc_central_slow_1p08V_125C.lib \
        lib/oc_central_fast_1p32V_m40C.lib build/lib/oc_central_fast_1p32V_m40C.lib

Groups are paired by their name, pin, related pin, timing_type, timing_sense and when, not
by their place in the file. Numbers are compared as the decimal text of the file, so an entry
that lies exactly at its tolerance passes. Each number belongs to one kind:

| kind | numbers | passes where |
|---|---|---|
| cell delay | cell_rise, cell_fall | abs(new - old) <= max(2 ps, 5 % of abs(old)) |
| transition | rise_transition, fall_transition | as cell delay |
| setup_rising, hold_rising, recovery_rising, removal_rising | rise_constraint and fall_constraint of that timing_type | as cell delay |
| min_pulse_width | rise_constraint (high pulse) and fall_constraint (low pulse) | as cell delay |
| minimum_period | min_period of each clock pin | as cell delay |
| internal power | rise_power and fall_power | abs(new - old) <= 5 % of abs(old), two zeros being equal |
| pin capacitance | capacitance, rise_capacitance and fall_capacitance | as internal power |
| leakage | each leakage_power value and cell_leakage_power | as internal power |
| other numbers | area, max_transition, min_capacitance, max_capacitance, the library's thresholds, nominal values and operating conditions | equal |

For each pair the command prints a line per kind with the largest difference (in ps for the
time kinds, in % of the old value for the others), where it lies (cell, pin, arc or when
condition, index pair and index values), both values and PASS or FAIL, and a kind that
neither file holds is printed as absent. Because 5 % of a large value allows more than 2 ps
on a small one, a kind can fail while its largest difference passes, and a second line then
names the entry furthest past its own tolerance. The last line gives the verdict over every
pair. The command exits with 0 when every kind passes, with 1 when an entry lies outside its
tolerance, and with 2 for a file that is missing, cannot be parsed, holds a number that is
not finite or has a time_unit other than 1ns. It also exits with 2 when the two files differ
in structure: a cell, pin, arc, table, attribute or when condition in one file only, or an
index vector, table template or text attribute (function, timing_sense, a unit) that
differs. Each such difference is printed on a line of its own. Comments are not read, so the
notes at the head of a Liberty file are not compared.

The Liberty of the faster characterisation against the one at 66575c5 passes at all three
corners (`docs/liberty-compare.txt`, 2026-12-21). Delays, transitions, internal power, pin
capacitance and leakage are equal. The largest moves are 15.2 ps of setup (2.3 % of
0.656 ns), 11.8 ps of hold, 5.7 ps of recovery, 3.6 ps of removal, 68.8 ps of a 2.1 ns reset
pulse width (3.3 %) and 6.6 ps of minimum period.
