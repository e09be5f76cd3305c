# Baseline: the conventional three-stage ladder

Since 2026-12-24 the steady figures of ccdd_conv3 come from the model_conv bench, into which conv_steady was
folded, and its steady and idle runs start from `benches/settled.txt` and run in blocks like the benches of the
product ("The product ladder"). The model_conv error is read with V_DN and V_DP at each node's extreme.

Since 2026-12-25 the pump arrays are drawn in rows, so that each drive line is one met3 sheet along the stage
row ("Extraction loss"). The table below is from the clean-clone `.ci/run` of commit 2251422 pinned to two
cores, the run of "Figures" in "The product ladder", beside the worst corner of the two-core run of commit
3e72cf7, before the sheets.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | before, worst |
|---|---|---|---|---|---|---|
| VCR | 3.902 | 3.543 | 3.854 | 3.937 | 3.765 | 3.364 at ss_cold |
| PCE (%) | 72.49 | 65.76 | 70.65 | 75.00 | 66.97 | 62.08 at ss_cold |
| ripple (mV) | 10.83 | 9.37 | 9.46 | 12.42 | 13.38 | 12.18 at ff_hot |
| V_DN (mV) | 83.24 | 65.35 | 98.81 | 64.80 | 96.48 | |
| V_DP (mV) | 160.68 | 255.79 | 167.89 | 154.35 | 144.27 | |
| droop a stage (mV) | 143.09 | 115.79 | 125.97 | 163.23 | 156.10 | |
| equation 7 (V) | 2.2682 | 2.0366 | 2.1999 | 2.3425 | 2.2778 | |
| simulated V_DCN (V) | 1.9510 | 1.7715 | 1.9272 | 1.9684 | 1.8824 | |
| model error (%) | 16.26 | 14.97 | 14.15 | 19.01 | 21.00 | 25.02 at ff_hot |
| rise to 90 % (us) | 4.30 | 7.14 | 4.78 | 4.10 | 3.18 | 7.54 at ss_cold |
| reverse leakage at 1.5 V (nA) | | | | | 68.76 | 68.51 |

The sheets raise the output at every corner, and the model_conv row now misses at ff_hot alone. The sections
below hold the figures of 2026-12-23.

ccdd_conv3 is the baseline against which the product is judged. Its steady figures and its hand-model error
are measured on the extracted netlist with R and C at every corner, at 0.5 V peak per side, 12.5 MHz and
50 kOhm, by the benches `conv_steady` and `model_conv`. The benches `conv_idle` (no load), `conv_startup` (from
zero charge) and `conv_leakage` (output held at 1.5 V after the drive stops) complete the set, and the steady,
idle and startup runs also give the device stress and the well bias. Every deck is typed out by
`benches/decks.sh` from the templates `benches/steady.sp.in`, `benches/startup.sp.in` and
`benches/leakage.sp.in`, which the benches of ccdd_aux3 share.

## Figures

Every extracted figure below is from `signoff run signoff/rectifier.toml --only spec` on 2026-12-23, whose runs
are `build/signoff/rectifier/spec/conv_steady/CORNER` and `build/signoff/rectifier/spec/model_conv/CORNER`. The
schematic column is from `signoff sim signoff/rectifier.toml conv_steady --corner tt --schematic` and the same for
`model_conv`, on the same date. Both benches gave the same VCR, PCE and ripple to every printed digit, because
they run the same ladder from the same start.

| figure | schematic, tt | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| VCR | 3.946 | 3.795 | 3.364 | 3.745 | 3.832 | 3.680 |
| PCE (%) | 73.08 | 70.47 | 62.12 | 68.75 | 72.68 | 65.52 |
| ripple (mV) | 9.65 | 9.74 | 8.91 | 8.52 | 11.26 | 12.16 |
| V_DN (mV) | 80.73 | 83.38 | 66.28 | 98.65 | 65.75 | 95.77 |
| V_DP (mV) | 160.23 | 156.39 | 265.69 | 163.60 | 151.06 | 137.25 |
| pump capacitance C_p (pF) | 10.91 | 10.91 | 12.24 | 12.24 | 9.65 | 9.65 |
| droop a stage (mV) | 144.69 | 139.17 | 109.92 | 122.40 | 158.87 | 152.59 |
| equation 7 (V) | 2.2771 | 2.2807 | 2.0041 | 2.2133 | 2.3496 | 2.3010 |
| simulated V_DCN (V) | 1.9729 | 1.8977 | 1.6818 | 1.8727 | 1.9159 | 1.8401 |
| model error (%) | 15.42 | 20.19 | 19.17 | 18.19 | 22.64 | 25.04 |

The steady figures meet the specification's limits at every corner (VCR at least 3.0, PCE at least 35 %, ripple at
most 20 mV), which the project holds on ccdd_conv3 by its stretch rows conv_vcr, conv_pce and conv_ripple. The
worst corner for VCR and PCE is ss_cold, and for ripple ff_hot. Extraction costs 0.15 in VCR and 2.6 points of
PCE at tt.

The model_conv row (at most 20 %) is met at ss_cold and ss_hot and missed at tt, ff_cold and ff_hot, so it stays
pending.

## Start-up, leakage and the unloaded ladder

These figures are from `signoff run signoff/rectifier.toml --only spec` on 2026-12-23 (the second such run of the
day, with all five benches), runs under `build/signoff/rectifier/spec/BENCH/CORNER`.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rise to 90 % from zero charge (us) | 4.62 | 7.58 | 5.14 | 4.38 | 3.38 |
| final output of the start-up run (V) | 1.898 | 1.681 | 1.873 | 1.916 | 1.840 |
| unloaded output (V) | 2.386 | 2.547 | 2.392 | 2.389 | 2.226 |
| unloaded ripple (mV) | 6.78 | 5.41 | 5.79 | 7.81 | 10.20 |
| reverse leakage at 1.5 V (nA) | | | | | 68.5 |

The rise row (at most 50 us) and the leakage row (at most 200 nA, ff_hot only) are met, held by the stretch rows
conv_rise and conv_leakage. The leakage sits beside the channel-length study. Its schematic estimate gave
552.9 nA at L = 0.5 um, the length of the central pairs, which would miss the row, and 65.4 nA at L = 1.0 um, the
length at which the stages are drawn. The schematic of the drawn ladder gives 65.3 nA at ff_hot
(`signoff sim signoff/rectifier.toml conv_leakage --corner ff_hot --schematic`, same date), and extraction adds
3.2 nA, so the drawn ladder meets the row with 66 % of margin.

The sense and scale of the leakage deck were checked once with a 10 MOhm resistor in place of the ladder, in a
copy of the deck run by hand with ngspice outside signoff (`build/leak_check`, same date). It drew 150 nA from the
1.5 V source with a positive sign, which is 1.5 V over 10 MOhm, in the same sense as the ladder's reverse current.

From commit 3e72cf7 both decks are those of ccdd_aux3 ("The product ladder", sections "Start-up" and
"Leakage"). conv_startup takes its final value from the table and stops once settled, and conv_leakage runs
the time after the stop as a second transient. In the clean-clone `.ci/run` of that commit on two cores
(2026-12-24) the rise times were 4.62, 7.54, 5.10, 4.34 and 3.34 us against final values of 1.895, 1.679,
1.871, 1.913 and 1.836 V, after 160, 260, 180, 160 and 140 periods, and the leakage was 68.51 nA.

## Device stress and well bias

`checks/device_stress.py` runs after every steady, idle and startup run. It flattens the netlist that `make`
writes, maps every device terminal to a saved node voltage, and prints the largest voltage across any terminal
pair of any transistor (`stress_v`), the largest voltage across any MIM capacitor (`stress_mim_v`), and the worst
forward bias of any well or deep n-well junction (`junction_mv`), counting a reverse bias as 0. The junctions are
those that the description names: each stage's n-well (on vh) over the substrate, and in every stage but the
first the isolated p-well (on vl) over its deep n-well (on vh) and the deep n-well over the substrate. The figures
cover the whole run, the start from `.ic` included. The project's own binding rows stress_BENCH (at most 1.8 V)
and junction_BENCH (at most 200 mV) hold them at every corner of the three benches.

| figure | bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| stress_v (V) | conv_steady | 0.887 | 0.911 | 0.908 | 0.864 | 0.862 |
| stress_v (V) | conv_idle | 0.927 | 0.938 | 0.935 | 0.913 | 0.959 |
| stress_v (V) | conv_startup | 0.885 | 0.932 | 0.901 | 0.864 | 0.857 |
| junction_mv (mV) | conv_steady | 0 | 0 | 0 | 0 | 0 |
| junction_mv (mV) | conv_idle | 0 | 0 | 0 | 0 | 0 |
| junction_mv (mV) | conv_startup | 142.9 | 276.0 | 124.0 | 170.3 | 37.9 |
| stress_mim_v (V) | conv_idle | 2.407 | 2.549 | 2.406 | 2.408 | 2.408 |

Every transistor stays below 1 V between any two of its terminals, because each stage spans about 2 V_in. No
junction was forward-biased in any steady or unloaded run. The MIM capacitors see up to
2.55 V, at out in the unloaded ladder at ss_cold. They are not thin-oxide devices, and the plan places them at out
because out reaches 2 V and more, so the 1.8 V rows do not hold them.

The start from zero charge forward-biases a well junction at every corner. In the first period the NMOS of stage
k+1 clamps its switching nodes to its vl, and the pump charge that this draws pulls the interstage node under
gnd before the ladder has charged: n1 fell to -275.95 mV at 61.98 ns at ss_cold, which forward-biases stage 1's
n-well over the substrate by 276 mV, against the 200 mV row. junction_conv_startup therefore misses at ss_cold and
stays pending with its figure. A scratch run on the schematic at ss_cold, with one, two and three stacked storage
units on each interstage node, gave 211, 189 and 168 mV (the drawn ladder has one, and its extraction adds 65 mV).
More storage, or a start-up that holds the interstage nodes, is the mend. That is sizing work for a later unit,
and this is its first recorded attempt.

Both figures were read once from the waveforms without the script. In the tt steady run the largest difference
between a stage's two switching nodes was 0.886574 V, in stage 1 at 55.31 ns, which is mn1's drain to gate and
the printed stress_v. In the ss_cold startup run the lowest n1 was -275.954 mV at 61.98 ns, the printed
junction_mv.

## Droop analysis

Equation 7 leaves out the droop of the pump capacitors while they pass the load current, I_L T / (2 C_p) a
stage (design review finding R2). At tt, I_L is 37.95 uA (1.8977 V over 50 kOhm), T is 80 ns and C_p is 10.91 pF,
so the droop is 37.95e-6 x 80e-9 / (2 x 10.91e-12) = 139.2 mV a stage, 0.418 V over three stages, which is the
figure the post script printed. Equation 7 gives 3 (1.0 - 0.0834 - 0.1564) = 2.2807 V, 0.383 V above the
simulation. Less the droop it gives 1.863 V, 1.8 % under the simulated 1.8977 V. The same subtraction lands within
2.3 % at every corner (1.8432 V against 1.8401 V at ff_hot, 0.2 % over, and 1.8730 V against 1.9159 V at
ff_cold, 2.2 % under). The model error therefore follows the
droop. It is largest at the ff corners, where C_p is smallest.

The error falls under 20 % only where the droop is small against the output. C_p is the plan's 10 pF (six units
of 30 x 30 um a half). Halving the droop needs twice the pump capacitance, which at the same area means stacked
pump units, as in the reservoir. That is sizing work for a later unit, and this measurement is the first recorded
attempt on the row.

## Second method at tt

The tt run of model_conv saved its waveforms. `benches/study/second_method.py` read them again
(`build/signoff/rectifier/spec/model_conv/tt/model_conv.raw`, 2026-12-23). It integrates v i of each drive pin
on its own and v^2 / R of the load by the trapezoid rule over the same last 20 periods, and reads stage 2's V_DN
and V_DP off node x2.a at its own minimum and maximum, with n1 and n2 at the same instants.

| figure | bench (ngspice meas) | second method | difference |
|---|---|---|---|
| VCR | 3.79533 | 3.79533 | 0 |
| PCE (%) | 70.466 | 70.471 | 0.007 % |
| input power (uW) | 102.209 | 102.202 (51.064 at inp, 51.138 at inn) | 0.007 % |
| load power (uW) | 72.023 | 72.023 | 0 |
| V_DN of x2.a (mV) | 82.24 | 81.89 | 0.4 % |
| V_DP of x2.a (mV) | 161.72 | 161.40 | 0.2 % |

The bench takes V_DN as the largest value of vl minus the node, and the second method takes vl at the node's own
minimum, so the two differ by the ripple of vl over the trough. Every figure agrees within 2 %.

## Method

The benches drive inp and inn with two sines of `{vdd}` peak in antiphase at 12.5 MHz, each behind 25 Ohm, and
load out with 50 kOhm alone. They start from `.ic` values on n1, n2 and out from equation 7 with V_DN + V_DP =
0.24 V and a droop of 0.14 V a stage (the tt figures above), run 200 periods with a largest step of T/200 and
the KLU solver, and measure over the last 20 periods. A run whose last two windows of 20 periods differ by more
than 0.2 % or 1 mV, whichever is larger, prints no figure and exits with an error, which voids it. A post script
that stops also voids the run: with the post pointed at a missing run file in a scratch configuration,
`signoff sim` reported the model_conv row as not measured. The largest
difference was 0.70 mV at ss_cold, against 3.36 mV allowed.

V_DN is the mean, over both halves of all three stages, of the largest amount by which the switching node falls
below its stage's vl in the window. V_DP is the same above vh. The model deck writes them, the simulated V_DCN,
the load current, the period and C_p to `model_conv.txt` in its run folder, and `hue-ladder model` reads that
file and prints the model, its error and the droop. C_p is measured in the same run, from the current of one
30 x 30 um cap_mim_m3_1 unit alone under a 1 V sine at the corner's models, times six. That unit is the one
kit device of the deck outside the ladder.
