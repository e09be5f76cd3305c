# Chopped drive study

The node drives the ladder from a 0.5 V harvester output that is chopped into the 12.5 MHz differential drive. A clock driver on that supply moves each pin between 0 and 0.5 V, which is 0.25 V peak per side, while every bench of the specification drives 0.5 V peak per side. This study asks whether the conventional three-stage ladder still works when it is driven the way the real driver would drive it. It is a schematic estimate with ideal capacitors at tt and 27 C. It is not a signed-off result and says nothing about the extracted ladder or the other corners.

## Circuit

The deck `benches/study/chopped_drive.sp` holds a conventional three-stage CCDD ladder wired as in the plan's conventional stage. Stage k's vh is stage k+1's vl, and the first vl is gnd. Every NMOS body is tied to its stage's vl and every PMOS body to its stage's vh. Wells, deep n-wells and their junctions are not modelled.

| element | value |
|---|---|
| mn1, mn2 | sky130_fd_pr__nfet_01v8_lvt, W = 20 um, nf = 8, L = 0.5 um |
| mp1, mp2 | sky130_fd_pr__pfet_01v8_lvt, W = 40 um, nf = 16, L = 0.5 um |
| Cpa (inp to a), Cpb (inn to b) | 10 pF each, ideal |
| interstage storage | 4 pF ideal from each interstage node to gnd, the sum of the two 2 pF halves that the area budget carries for each interstage node of the auxiliary-path ladder |
| output reservoir | 80 pF ideal, out to gnd |
| load | 50 kOhm, out to gnd |
| source | one generator per pin, each behind 25 Ohm |
| models | tt section of the kit's combined `sky130.lib.spice` under `$PDK_ROOT`, 27 C |

Three drives were run, each in antiphase on inp and inn.

| case | drive on each pin | peak per side |
|---|---|---|
| sine500 | sine, 0.5 V peak (the specification's bench source) | 0.5 V |
| square500 | square wave from 0 to 0.5 V with 1 ns edges (the chopped 0.5 V supply) | 0.25 V |
| sine250 | sine, 0.25 V peak | 0.25 V |

The two square-wave pins switch at the same instant, so no non-overlap time is modelled. The driver is an ideal source behind 25 Ohm, so its own losses are outside the PCE below.

## Method

Every case starts from `.ic` values on the interstage nodes and out and then runs a fixed 400 periods (32 us) with a maximum time step of T/400 (0.2 ns). The starting values were taken from an earlier 1000-period run of a draft of this deck that started out at 1.98 V for sine500 and at 1.2 V for the other two cases. The figures are taken over the last 20 periods. The deck compares the means of the last two windows of 20 periods and exits with status 1 if any case differs by more than 0.2 % or 1 mV, whichever is larger.

VCR is the mean output over 0.5 V, and is also given over the case's own peak per side. PCE is the mean load power over the mean of v(inp) i(inp) + v(inn) i(inn), which is the power delivered into the rectifier input pins after the 25 Ohm resistors. Ripple is the peak-to-peak output over the window.

## Run

The run was made on 2026-12-23 at tt and 27 C with ngspice-45 on one thread (`set num_threads=1`). It was started from the root of a clean clone of the repository that held the study files of this change, by

```
make study
```

The `study-models` step of that target writes `build/study/models_tt.spice`, which names the tt section of the kit under `$PDK_ROOT`, and a `.spiceinit` that sets `ngbehavior=hsa` (the kit needs it for `nf`) and `ng_nomodcheck`. The `study-decks` step then runs this deck in its own folder, `build/study/chopped_drive`, where it reads the models as `../models_tt.spice`.

```
sh benches/study/run.sh build/study/chopped_drive benches/study/chopped_drive.sp
```

The run exited with status 0 in 36.4 s of wall time. The transient analyses took 11.5 s (sine500), 9.0 s (square500) and 10.7 s (sine250). Every figure below is equal, to the digits given, to that of the earlier run of this deck, which named the models by a fixed path.

## Results

| case | pin swing at inp (V p-p) | mean output (V) | VCR over 0.5 V | VCR over own peak | input power (uW) | load power (uW) | PCE (%) | ripple (mV p-p) |
|---|---|---|---|---|---|---|---|---|
| sine500 | 0.986 | 2.0516 | 4.10 | 4.10 | 113.7 | 84.2 | 74.0 | 16.6 |
| square500 | 0.499 | 0.5953 | 1.19 | 2.38 | 17.59 | 7.09 | 40.3 | 1.25 |
| sine250 | 0.497 | 0.2507 | 0.50 | 1.00 | 7.10 | 1.26 | 17.7 | 1.57 |

Every case met the settling test.

| case | mean of periods 361 to 380 (V) | mean of periods 381 to 400 (V) | difference (mV) | allowed (mV) |
|---|---|---|---|---|
| sine500 | 2.051607 | 2.051607 | under 0.001 | 4.10 |
| square500 | 0.595327 | 0.595320 | 0.007 | 1.19 |
| sine250 | 0.250706 | 0.250679 | 0.026 | 1.00 |

## Conclusion

With the specification's source the ladder gives a VCR of 4.10 and a PCE of 74.0 %. When each pin is driven from 0 to 0.5 V, as a driver on the 0.5 V supply would drive it, the mean output falls from 2.05 V to 0.60 V and the VCR over 0.5 V falls to 1.19, far below the row of 3.0. Measured against its own 0.25 V peak the VCR is 2.38, which is still below 3.0. The PCE falls to 40.3 %. A sine of 0.25 V peak does worse again (0.25 V out, PCE 17.7 %). The square wave does better than a sine of the same peak, most likely because it holds its full swing for the whole half-period, but it does not come near the 0.5 V bench. The case therefore holds. A ladder sized for a 0.5 V peak per side does not work from a clock driver that swings each pin only over the 0.5 V supply.

Note that the 80 pF ideal reservoir gave 16.6 mV of ripple at the specification's drive, inside the 20 mV row at this corner. No boosted drive (each pin swinging 1 V peak-to-peak), no other corner and no extracted netlist was run in this study.
