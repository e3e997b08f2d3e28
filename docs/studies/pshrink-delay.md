# Delay element of the pulse shrinker

oc_pshrink_1 gives Y = A AND NOT A_d, where A_d is a delayed, non-inverted copy of A made
inside the cell. The pulse width T_pw is the delay from A to A_d, so the delay element sets
the whole window: 0.972 to 1.528 ns at tt, ss and ff, at -40, 25 and 125 C on each corner's
resistor and capacitor models, and over 30 mismatch samples at typical.

We chose a resistor-dominated delay: a driver inverter on A (net A_b), ten rppd segments in
series to the node rc, gate capacitance on rc, and a squaring inverter that gives A_d. The
combining logic is an inverter on A (net A_n) and a NOR2 of A_n and A_d.

## Why a MOS delay cannot hold the window

The kit's sg13g2_dlygate4sd3_1 takes 0.345 / 0.538 / 0.240 ns at typ / slow / fast in its
Liberty, so its slow-to-fast ratio is 2.24. The window allows 1.528 / 0.972 = 1.57 over every
case. We ran the kit equivalent of equal T_pw (four sg13g2_dlygate4sd3_1 and a
sg13g2_nor2b_1, `docs/studies/pshrink-delay/mos_dly4.cdl`) through the same bench, and it
leaves the window at ss and at ff.

## Candidates

Both resistor candidates have the same topology and differ in the resistor and the length of
the capacitor gates.

| candidate | delay element | area |
|---|---|---|
| rppd (chosen) | 10 segments of 0.5 x 1.8 um, 10.54 kohm at tt, nmos 4.0 um and pmos 6.0 um of 0.95 um gates | 79.83 um2 drawn (44 sites) |
| rhigh | 2 segments of 0.5 x 1.8 um, 12.36 kohm at tt, the same capacitors with 0.81 um gates | about 23 sites (41.7 um2), a hand estimate from the spacing rules, not drawn |
| MOS only | 4 x sg13g2_dlygate4sd3_1 + sg13g2_nor2b_1 | 74.4 um2 (the kit's Liberty areas) |

A segment of rppd is 260 ohm/sq over 1.8 / 0.512 squares (the model widens the body by
12 nm) plus 70 ohm for each contact head, so 1054 ohm at tt and 25 C. The heads have no
process corner and a tc1 of -950 ppm/K, which dilutes the body's +-10 % spread. A scratch
.op run of one segment under each study run's own model and temperature lines agreed with
this hand figure within 0.03 % at all nine cases (1054 ohm at tt, 1145 to 1153 at wcs, 963
to 967 at bcs), which also showed that the runs take the corner's resistor model. rhigh's
sheet moves from 1020 to 1700 ohm/sq with the corner, and its tc1 of -2300 ppm/K cancels
that only on the spec's corners, where wcs is paired with 125 C and bcs with -40 C (design
review, "Rhigh corners cancel").

The pmos capacitor and the weak pmos of the squaring inverter are what hold the spread. The
pmos capacitor only turns on once rc has fallen by its threshold, which comes earlier at ff
and later at ss. The squaring inverter switches below VDD/2, and its threshold rises at ss
and cold, which shortens the pulse where the resistor lengthens it. With an nmos capacitor
alone and a squaring inverter of 0.5 / 0.75 um the spread was 1.46 in a sizing sweep run with
plain ngspice (a scratch harness, not committed). The chosen sizes give 1.16 on the schematic.

## Results on the schematic

Each figure is from `signoff sim docs/studies/pshrink-delay/study.toml pshrink --schematic
--corner C --samples 0 --at temp=-40,25,125 -j 2 -D schematic=FILE`, where FILE is the cell's
CDL for rppd and `docs/studies/pshrink-delay/{rhigh,mos_dly4}.cdl` for the others. The
mismatch figures are from `signoff sim docs/studies/pshrink-delay/study.toml pshrink
--schematic --corner typ_1p20V_25C --samples 30 -j 2 -D schematic=FILE` (seeds 1 to 30). All
runs were made on 2026-12-20 with the devices of the committed files.

T_pw in ns. Each corner keeps its process, supply and resistor and capacitor models, and
only the temperature changes.

| corner, temperature | rppd | rhigh | MOS only |
|---|---|---|---|
| tt, 25 C | 1.125 | 1.120 | 1.312 |
| tt, -40 C | 1.094 | 1.235 | 1.163 |
| tt, 125 C | 1.220 | 0.984 | 1.548 |
| ss, 125 C (wcs) | 1.234 | 1.109 | 2.071 |
| ss, -40 C (wcs) | 1.273 | 1.555 | 1.624 |
| ss, 25 C (wcs) | 1.226 | 1.335 | 1.806 |
| ff, -40 C (bcs) | 1.102 | 1.068 | 0.905 |
| ff, 125 C (bcs) | 1.248 | 0.858 | 1.244 |
| ff, 25 C (bcs) | 1.148 | 0.976 | 1.032 |
| widest over narrowest | 1.16 | 1.81 | 2.29 |
| mismatch, 30 samples at tt | 1.102 to 1.166, sigma 0.017 | 1.094 to 1.245, sigma 0.040 | 1.294 to 1.331, sigma 0.007 |

- rppd holds every case, with 13 % margin below and 17 % above.
- rhigh holds the three spec corners (1.07 to 1.12 ns) and misses at wcs and -40 C and at
  bcs and 125 C. Its mismatch sigma is 3.4 %, against 1.5 % for rppd.
- The MOS-only chain misses at tt and 125 C, at every ss case and at ff and -40 C. At ss and
  125 C its 2.07 ns pulse also runs into the bench's quiet window (8 pulse errors).
- lead_ns is 0.107 / 0.168 / 0.071 ns at tt / ss / ff for rppd, under the 0.278 ns limit.

Node recovery is the drop of rc below VDD just before the next rising edge of A (the input is
2.5 ns high every 10 ns). For rppd it is 2.3 mV at tt 25 C and at most 4.9 mV (ss, 125 C) in
the nine cases, and rc falls to no less than 0.12 V while A is high (rc_low_min in the run
logs). The rhigh runs were made before the bench printed this figure, and the MOS chain has
no RC node.

## Results on the extracted layout

From `signoff run signoff/central.toml` (spec rows pshrink_tpw, pshrink_tpw_temps,
pshrink_tpw_mismatch, pshrink_lead and pshrink_count, `spec/values.csv`, and the run logs
under `spec/pshrink/` for the recovery figures), on the layout of this change:

| corner | T_pw at -40 / 25 / 125 C (ns) | lead (ns) | pulse errors | rc short of VDD before an edge |
|---|---|---|---|---|
| tt | 1.154 / 1.181 / 1.270 | 0.111 | 0 | 2.8 mV |
| ss (wcs) | 1.386 / 1.333 / 1.321 | 0.178 | 0 | 6.4 mV |
| ff (bcs) | 1.135 / 1.182 / 1.280 | 0.072 | 0 | 1.4 mV |

The 30 mismatch samples at tt give 1.159 to 1.244 ns (mean 1.195, sigma 0.018). Wiring adds
about 5 % to T_pw at tt and up to 9 % at ss and -40 C, where the narrowest margin is now, 9 %
below 1.528 ns. The lead stays under 0.18 ns.

## Choice

We use rppd. It is the only candidate that holds every case, with less than half of rhigh's
mismatch. It costs area: the ten segments take 7.42 um of the cell's 21.12 um, with 0.40 um
of clearance to diffusion and unrelated poly, and the squaring inverter with the rc gate
capacitance 9.5 um. The cell is 79.83 um2, 2.4 times the 32.7 um2 goal and 7 % over the
MOS-only kit equivalent.
The goal stays open in `signoff/pending`.

Open points:
- The capacitor channels (0.95 um gates) are simulated quasi-statically, so their series
  resistance is not in any figure.
- The A_d wire runs on Metal1 over all ten resistor bodies, and its coupling is in the
  extracted figures only as capacitance ("c" parasitics).
- The bench loads Y with a kit sg13g2_inv_2 and measures pulses 2 to 8. The first pulse,
  from a node at rest, is counted but not measured.
