# Characterisation of the central cells

We characterise oc_tspc_dff_1, oc_tspc_dffr_1 and oc_tspc_div2_1 with ngspice on the
netlist that `signoff extract signoff/central.toml` writes (`build/extracted/NAME.spice`),
at the three corners of `signoff/central.limits.toml`. The pulse shrinker oc_pshrink_1 is
left out of Liberty. Its output is 0 in every static input state, and its one timing figure,
the pulse width, is judged by the bench `pshrink` at every corner and over mismatch.

    make char      # python3 -m octick.characterise: every cell at every corner
    make views     # python3 -m octick.views: Liberty, Verilog and the area table in build/
    make lib verilog area    # copy the built views over the committed ones

Each cell and corner is one ngspice session (`build/char/CORNER/NAME/session.sp`), run in
batch with one thread in a folder of its own, with the kit's `.spiceinit` beside it. The
session sources one circuit deck per measurement (`delay.sp`, `setup.sp` and so on, from
`benches/char/circuit.sp.j2`) and loops over its grid with `alterparam`. Searches bisect in
ngspice's control language to 1 ps. A session whose log holds an error, a failed measure,
a missing or doubled result, or a search whose bracket does not hold stops the run, and
nothing is written for that cell and corner.

## Conventions

| quantity | definition |
|---|---|
| input waveform | a straight ramp from rail to rail, lasting transition / 0.6; each edge is a ramp of its own in series, so a pulse shorter than its ramps is a triangle |
| transition | 20 % to 80 % of VDD, rise and fall alike |
| delay | 50 % of the input to 50 % of the output |
| load | a capacitor from the output to VSS; 4 fF in the constraint searches |
| setup, recovery | the shortest lead of D (RESET_B rising) before the clock edge at which Q reaches the new level within 1.1 times the clk-to-Q of a long lead, and ends within 10 % of VDD of it |
| hold | the shortest lag of D after the clock edge at which Q keeps the old level within 10 % of VDD, or, from the other level, reaches it as a setup does; the longer of the two |
| removal | the shortest lag of RESET_B rising after the clock edge at which Q stays within 10 % of VDD of 0 |
| minimum pulse width | the shortest pulse, 50 % to 50 %, after which Q ends within 10 % of VDD of the right level, the longest over both stored values (RESET_B: over both clock levels) |
| minimum period | the shortest clock period, with 50 % duty and the sharpest transition, at which Q follows alternating data (oc_tspc_div2_1: divides) for eight edges |
| clear arc | the slowest of the four clock and data levels at each grid point |
| pin capacitance | charge drawn from the input's source over one edge of 0.0966 ns, divided by VDD, the mean over the side states |
| leakage | mean power from every source, 20 ns to 40 ns after the state is set, clock low |
| internal energy | energy from VDD over one event less leakage, and less the load's C * VDD * swing when Q rises |

The clock of a TSPC cell must be sharp. With a clock transition of 0.9 ns at the fast corner,
oc_tspc_dff_1's held Q moved by 0.33 V, so CLK carries a max_transition of 0.6408 ns and its
tables stop there.

Leakage is given with the clock low only. With the clock high, the precharged node X that
the rising edge lifted above VDD returns its charge to VDD for microseconds (1.35 V 5 ns
after the edge and 1.26 V after 2 us in oc_tspc_dff_1 at typ), so no static figure
describes those states. A clock edge that changes Q is charged to the Q arc's internal
power, and the clock pin's rise energy is 0 in those states, as in the kit's Liberty.

## Results

Each run writes `build/char/CORNER/NAME.json`, in ns, pF, pJ and pW, and keeps its decks and
log beside it in `build/char/CORNER/NAME/`.

| key | holds |
|---|---|
| cell, corner | the cell's name; the corner's name, process, vdd and temp |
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
