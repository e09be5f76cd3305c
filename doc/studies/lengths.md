# Channel-length study

The cross-coupled pairs are drawn at L = 0.5 um. At ff and 85 C a latched pair conducts in reverse once the drive stops, and the leakage row of the specification allows at most 200 nA from an output held at 1.5 V. A longer channel cuts that current but weakens the switches, most of all at ss and -40 C. This study runs the conventional three-stage ladder at L = 0.5, 0.75 and 1.0 um and gives the reverse leakage at ff_hot and the VCR, PCE and ripple at tt, ss_cold and ff_hot for each length.

It is a schematic estimate. The pump capacitors are the kit's MIM devices, but the interstage storage and the output reservoir are ideal capacitors because they are not drawn yet, and wells, deep n-wells, their junctions and every layout parasitic are left out. It is not a signed-off result.

## Circuit

The ladder is `benches/study/conv3_ladder.spice`, wired as the conventional stage of the plan and as in the chopped drive study. Stage k's vh is stage k+1's vl, and the first vl is gnd. Every NMOS body is tied to its stage's vl and every PMOS body to its stage's vh.

| element | value |
|---|---|
| mn1, mn2 | sky130_fd_pr__nfet_01v8_lvt, W = 20 um, nf = 8, L under study |
| mp1, mp2 | sky130_fd_pr__pfet_01v8_lvt, W = 40 um, nf = 16, L under study |
| Cpa (inp to a), Cpb (inn to b) | 6 instances each of sky130_fd_pr__cap_mim_m3_1, W = 30 um, L = 30 um, as drawn in pump_pair |
| interstage storage | 4 pF ideal from each interstage node to gnd, not drawn yet |
| output reservoir | 80 pF ideal, out to gnd, not drawn yet |
| load | 50 kOhm, out to gnd (steady runs only) |
| source | two sines of 0.5 V peak in antiphase at 12.5 MHz, each behind 25 Ohm |

The pump capacitors are repeated instances, so they follow the capacitor corner of the models. One unit gave 1.818 pF at tt in the device-form run of the same `make study` (see "Run").

| corner | models | temperature |
|---|---|---|
| tt | tt section of the kit's combined `sky130.lib.spice` | 27 C |
| ss_cold | ss devices, high R and C | -40 C |
| ff_hot | ff devices, low R and C | 85 C |

`benches/study/models.sh` writes the three model files under `build/study` from `$PDK_ROOT` at make time. The ss and ff files repeat the structure of a `.lib` section of the combined library, with the parameter, model, corner and rescap files of the high or low R and C corner. They are never committed.

## Method

### Steady

`benches/study/lengths_steady.sp` starts each point from `.ic` values on n1, n2 and out and runs 400 periods (32 us) with a maximum time step of T/400 (0.2 ns). The starting values are the settled means of draft runs of 2000 periods of the same deck from 0.65, 1.3 and 1.95 V, rounded to 1 mV. They are listed in `benches/study/lengths.sh`.

The figures are taken over the last 20 periods. VCR is the mean output over 0.5 V. PCE is the mean load power over the mean of v(inp) i(inp) + v(inn) i(inn), the power delivered into the pins after the 25 Ohm resistors. Ripple is the peak-to-peak output over the window. The deck compares the means of the last two windows of 20 periods and exits with status 1, which voids the point, if they differ by more than 0.2 % or 1 mV, whichever is larger.

### Leakage

`benches/study/lengths_leakage.sp` holds out at 1.5 V with a voltage source, starts n1 and n2 from `.ic` values of 0.5 V and 1.0 V, and drives the ladder for 50 whole periods (4 us). A PWL gate multiplies both B-source sines and takes them to zero at the end of the 50th period, where the sines cross zero, so the pairs are left latched as the drive leaves them. The run never starts from an operating point alone, because the cross-coupled pairs have a metastable point at which both devices of a half conduct.

The run then goes on for 600 us with both generators at zero and a maximum time step of T/80 (1 ns) throughout. The mean current drawn from the 1.5 V source is taken over six windows of 100 us. `reverse_na` is the magnitude of the mean over the last window. The current is settled when the means of the last two windows agree within 1 % of the last. Otherwise the deck exits with status 1 and the point is void.

The sense and the scale of the measurement are checked once with a 10 MOhm resistor from out to gnd in place of the ladder, at ff_hot with the same drive and windows. `lengths.sh` fails unless that run draws between 148.5 nA and 151.5 nA from the source, with a positive sign (current out of the source into out).

## Run

Every figure below comes from one run made on 2026-12-23 with ngspice-45, one thread a run (`set num_threads=1`), one folder a run and one run at a time. It was started from the root of a clean clone of the repository that held the study files of this change, by

```
make study
```

The `study-length` step runs `benches/study/lengths.sh build/study`, which writes the run folders below and runs each with `benches/study/run.sh`. The run exited with status 0, every point settled, and the resistor check drew 150.0 nA. The wall times are those of the ngspice process.

## Results

| L (um) | reverse leakage at ff_hot (nA) | VCR tt | VCR ss_cold | VCR ff_hot | PCE tt (%) | PCE ss_cold (%) | PCE ff_hot (%) | ripple tt (mV p-p) | ripple ss_cold (mV p-p) | ripple ff_hot (mV p-p) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 552.9 | 4.15 | 4.28 | 3.86 | 73.5 | 79.5 | 63.0 | 17.2 | 12.6 | 22.5 |
| 0.75 | 129.6 | 4.08 | 3.94 | 3.86 | 74.1 | 73.4 | 66.3 | 13.3 | 10.9 | 17.1 |
| 1.0 | 65.4 | 3.94 | 3.62 | 3.79 | 73.1 | 67.3 | 67.4 | 11.4 | 9.85 | 14.2 |

### Steady points

| run | mean of periods 361 to 380 (V) | mean of periods 381 to 400 (V) | difference (mV) | allowed (mV) | settled | wall (s) |
|---|---|---|---|---|---|---|
| length_l050_tt_steady | 2.076969 | 2.076968 | 0.001 | 4.15 | yes | 13.9 |
| length_l050_ss_cold_steady | 2.141446 | 2.141446 | under 0.001 | 4.28 | yes | 9.8 |
| length_l050_ff_hot_steady | 1.928087 | 1.928086 | 0.001 | 3.86 | yes | 10.7 |
| length_l075_tt_steady | 2.037802 | 2.037802 | under 0.001 | 4.08 | yes | 16.4 |
| length_l075_ss_cold_steady | 1.971496 | 1.971496 | under 0.001 | 3.94 | yes | 11.4 |
| length_l075_ff_hot_steady | 1.930196 | 1.930196 | under 0.001 | 3.86 | yes | 11.2 |
| length_l100_tt_steady | 1.972291 | 1.972290 | 0.001 | 3.94 | yes | 15.3 |
| length_l100_ss_cold_steady | 1.811918 | 1.811918 | under 0.001 | 3.62 | yes | 10.9 |
| length_l100_ff_hot_steady | 1.896183 | 1.896182 | 0.001 | 3.79 | yes | 10.4 |

### Leakage points

| run | 400 to 500 us after the drive (nA) | 500 to 600 us after the drive (nA) | change (%) | settled | wall (s) |
|---|---|---|---|---|---|
| length_check_ff_hot_leakage (10 MOhm) | 150.0 | 150.0 | 0 | yes | 3.2 |
| length_l050_ff_hot_leakage | 552.879 | 552.879 | under 0.001 | yes | 29.8 |
| length_l075_ff_hot_leakage | 129.542 | 129.612 | 0.054 | yes | 30.2 |
| length_l100_ff_hot_leakage | 65.342 | 65.373 | 0.047 | yes | 34.5 |

Every leakage current was drawn from the source, with the same sign as in the resistor check. At L = 0.75 um and 1.0 um the current was still rising slowly in the last windows, by less than 0.06 % per 100 us, which the 1 % test admits.

## Conclusion

L = 0.5 um does not meet the leakage row. It drew 552.9 nA at ff_hot, 2.8 times the 200 nA limit. L = 0.75 um drew 129.6 nA, which meets the row with 70 nA (35 %) of margin, and L = 1.0 um drew 65.4 nA, a margin of 135 nA (67 %).

The cost falls on ss_cold. The VCR there fell from 4.28 at L = 0.5 um to 3.94 at 0.75 um (0.34 lower) and to 3.62 at 1.0 um (0.66 lower), and the PCE fell from 79.5 % to 73.4 % and 67.3 %. Every point stays above the rows of VCR 3.0 and PCE 35 %. At L = 0.5 um the lowest VCR was at ff_hot (3.86), not at ss_cold, and there the ripple of 22.5 mV also exceeded the 20 mV row. The ripple at ff_hot fell to 17.1 mV at 0.75 um and 14.2 mV at 1.0 um.

In this estimate L = 0.75 um is the shortest length of the three that meets the leakage row, at a cost of 0.34 in VCR at ss_cold. The estimate leaves out the well and deep n-well junctions, which leak at 85 C, and every layout parasitic, so the margin has to be confirmed on the extracted ladder before a length is chosen on it.
