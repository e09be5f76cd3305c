# Topology study of the split-capacitor and auxiliary-path stages

The auxiliary-path ladder splits the interstage storage capacitor into two halves on opposite drive lines and adds diode-connected auxiliary PMOS to each stage ("A Design of Rectifier with High-Voltage Conversion Gain in 65 nm CMOS Technology for Indoor Light and RF Energy Harvesting", sections 2.4 and 2.5). The text copy of that paper has no figures, so the wiring has to be read from the text and equations 8 to 22, and in three places the text allows more than one reading. This study runs every reading in two-stage ladders, in the manner of the paper's Figure 7, to choose the wiring and the well ties of the stages before they are drawn. "Circuit of the stages" gives the chosen circuit and the reasons from the text.

It is a schematic estimate. Every device is a kit model (MOS, cap_mim_m3_1 and cap_mim_m3_2), but nothing is drawn, and the well, deep n-well and substrate junctions are not modelled as devices. Their bias is computed from the node voltages instead. It is not a signed-off result.

## Circuit

The cell library `benches/study/topology_cells.spice` is written by `benches/study/topology_cells.py`. Every ladder has two stages at the drawn sizes, with a 50 kOhm load unless a table says otherwise.

| element | value |
|---|---|
| mn1, mn2 | sky130_fd_pr__nfet_01v8_lvt, W = 20 um, nf = 8, L = 1 um |
| mp1, mp2 | sky130_fd_pr__pfet_01v8_lvt, W = 40 um, nf = 16, L = 1 um |
| Cpa, Cpb | 6 units each of sky130_fd_pr__cap_mim_m3_1, 30 x 30 um |
| conventional storage | one stacked unit (cap_mim_m3_1 under cap_mim_m3_2, 30 x 30 um) from n1 to gnd, as in ccdd_conv3 |
| split storage | 3 units of cap_mim_m3_1 per half, from ha to inn (Cs1b) and from hb to inp (Cs1a) |
| auxiliary PMOS | sky130_fd_pr__pfet_01v8_lvt, W = 10 um, nf = 4, L = 1 um, one per half in each stage |
| output reservoir | 13 x 2 stacked units, as in ccdd_conv3 |
| source | two sines of `vdd` peak in antiphase at 12.5 MHz, each behind 25 Ohm |

One 30 x 30 um unit is 1.818 pF at tt (device-form run of the channel-length study), so a split half is 5.45 pF against 10.9 pF for each pump capacitor.

| variant | storage | stage 2 NMOS take charge from | auxiliary PMOS |
|---|---|---|---|
| conv | conventional | n1 | none |
| aux_a, aux_b | conventional | n1 | reading A or B |
| split_al | split | the half on the same line as their gate (aligned) | none |
| split_cr | split | the other half (crossed) | none |
| both_al_a, both_al_b, both_cr_a, both_cr_b | split | aligned or crossed | reading A or B |

Reading A puts the auxiliary source on the output half and its gate and drain on the gate node of the main PMOS (equations 13 and 14). Reading B puts its source on the pumped node and its gate and drain on the output half (the text after equation 16). In the main runs every PMOS of stage 1 has its own n-well on its own half, every NMOS of stage 2 its own p-well on its own source, and the deep n-well is taken as out.

| corner | models | temperature |
|---|---|---|
| tt | tt section of the kit's combined `sky130.lib.spice` | 27 C |
| ss_cold | ss devices, high R and C | -40 C |
| ff_hot | ff devices, low R and C | 85 C |

## Method

Each point is two runs of ngspice, in two folders, driven by `benches/study/topology_point.sh`. The charge run (`topology_charge.sp`) starts every node at 0 V, with the drive at its full amplitude from t = 0, and runs 300/`vdd` periods with `vdd` in volts, at least 400 (3,000 periods at 0.1 V, 600 at 0.5 V). The means of out and of the storage nodes over its last 20 periods start the steady run (`topology_steady.sp`), which runs 200 periods. Both use a maximum step of T/200 (0.4 ns) and one thread.

The steady figures come from the last 20 periods. VCR is the mean output over `vdd`, PCE the mean load power over the mean of v(inp) i(inp) + v(inn) i(inn), and ripple the peak-to-peak output. The means of the last two windows of 20 periods must agree within 0.2 % or 1 mV, whichever is larger, or the point is void.

For the well ties every node is saved, and `benches/study/topology_wells.py` reads the library and the raw file. It prints the largest voltage across any terminal pair of any transistor (`stress_v`), the worst forward bias of any junction between wells or between a well and the substrate (`well_mv`), and the worst forward bias of a source or drain diffusion to its body (`diffusion_mv`). The whole charge run counts as the start-up from zero charge. A steady run counts over its last 40 periods, the windows of the settling test, because the nodes without a starting value take a few periods to settle. Its tests, `tests/test_topology_wells.py`, check each figure against values worked out by hand on a small ladder, in both orders where it picks a worst, and refuse a missing or garbled input.

## Run

Every figure below comes from one run on 2026-12-24 with ngspice-45, started from the root of a clean clone of the repository at commit 1c4af97, which holds the study's scripts and the reference as they are committed with this page, by

```
JOBS=7 make study-topology
```

which runs `benches/study/topology.sh build/study` over all seven parts (sweep, corners, sizes, heavy, ties, reference, reftie), seven points side by side. It started at 02:41 UTC, took 11 minutes, and exited with status 0. Every one of its 199 points passed the settling test, so none is void.

## Results

### Amplitude

Mean output (V) of each variant at tt against the drive amplitude per side.

| amplitude (V) | conv | aux_a | aux_b | split_al | split_cr | both_al_a | both_al_b | both_cr_a | both_cr_b |
|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 |
| 0.2 | 0.032 | 0.031 | 0.032 | 0.055 | 0.033 | 0.055 | 0.055 | 0.033 | 0.033 |
| 0.3 | 0.503 | 0.496 | 0.503 | 0.675 | 0.492 | 0.672 | 0.675 | 0.486 | 0.492 |
| 0.4 | 1.075 | 1.040 | 1.075 | 1.328 | 1.021 | 1.317 | 1.327 | 0.988 | 1.021 |
| 0.5 | 1.419 | 1.345 | 1.419 | 1.627 | 1.351 | 1.609 | 1.627 | 1.281 | 1.351 |
| 0.6 | 1.673 | 1.566 | 1.673 | 1.832 | 1.602 | 1.817 | 1.832 | 1.493 | 1.602 |
| 0.7 | 1.882 | 1.745 | 1.882 | 1.995 | 1.812 | 1.991 | 1.995 | 1.664 | 1.812 |
| 0.8 | 2.062 | 1.898 | 2.062 | 2.131 | 1.995 | 2.144 | 2.131 | 1.808 | 1.995 |
| 0.9 | 2.222 | 2.032 | 2.222 | 2.251 | 2.160 | 2.285 | 2.251 | 1.935 | 2.160 |
| 1.0 | 2.368 | 2.154 | 2.368 | 2.358 | 2.313 | 2.415 | 2.358 | 2.049 | 2.313 |

PCE (%) at tt.

| amplitude (V) | conv | aux_a | aux_b | split_al | split_cr | both_al_a | both_al_b | both_cr_a | both_cr_b |
|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 0.5 | 0.4 | 0.5 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| 0.2 | 4.8 | 4.5 | 4.8 | 5.1 | 4.4 | 5.0 | 5.1 | 4.1 | 4.4 |
| 0.3 | 45.9 | 44.7 | 45.8 | 40.4 | 40.8 | 40.1 | 40.4 | 39.6 | 40.8 |
| 0.4 | 73.2 | 62.7 | 73.2 | 51.1 | 46.5 | 49.7 | 51.1 | 41.8 | 46.6 |
| 0.5 | 72.4 | 51.1 | 72.4 | 47.4 | 37.7 | 44.0 | 47.4 | 30.5 | 37.7 |
| 0.6 | 65.0 | 39.8 | 65.0 | 43.8 | 31.4 | 38.5 | 43.8 | 23.3 | 31.5 |
| 0.7 | 57.5 | 32.1 | 57.5 | 40.4 | 27.1 | 33.6 | 40.4 | 18.8 | 27.1 |
| 0.8 | 51.2 | 26.7 | 51.2 | 37.3 | 24.0 | 29.6 | 37.4 | 15.8 | 24.0 |
| 0.9 | 46.2 | 22.9 | 46.2 | 34.6 | 21.5 | 26.2 | 34.7 | 13.6 | 21.6 |
| 1.0 | 42.1 | 20.1 | 42.1 | 32.3 | 19.7 | 23.4 | 32.3 | 12.1 | 19.7 |

The aligned split ladders (split_al, both_al_b) lead in output from 0.2 V to 0.9 V and fall 10 mV below the conventional ladder at 1.0 V. The crossed ones stay within 1 mV of it at 0.1 and 0.2 V and below it from 0.3 V up. The split capacitors cost PCE at every amplitude from 0.3 V up. Every variant loses VCR above 0.5 V. The cause of that fall was not studied here. At 0.2 V the points pass the settling test with 0.53 to 0.79 mV of drift between the last two windows against the 1 mV allowed, so they were still rising slowly and are low. At 0.1 V no variant gives more than 1 mV. Device stress was not computed for the sweep points.

### Corners at 0.5 V

| variant | tt out (V) | tt VCR | tt PCE (%) | tt ripple (mV) | ss_cold out (V) | ss_cold VCR | ss_cold PCE (%) | ss_cold ripple (mV) | ff_hot out (V) | ff_hot VCR | ff_hot PCE (%) | ff_hot ripple (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| conv | 1.419 | 2.84 | 72.4 | 8.7 | 1.389 | 2.78 | 73.9 | 6.0 | 1.347 | 2.69 | 63.1 | 13.2 |
| aux_a | 1.345 | 2.69 | 51.1 | 8.0 | 1.366 | 2.73 | 69.4 | 5.9 | 1.236 | 2.47 | 35.7 | 11.4 |
| aux_b | 1.419 | 2.84 | 72.4 | 8.6 | 1.388 | 2.78 | 73.9 | 6.0 | 1.347 | 2.69 | 63.1 | 13.2 |
| split_al | 1.627 | 3.25 | 47.4 | 7.6 | 1.599 | 3.20 | 46.1 | 6.3 | 1.437 | 2.87 | 39.2 | 11.3 |
| split_cr | 1.351 | 2.70 | 37.7 | 8.8 | 1.365 | 2.73 | 56.5 | 6.0 | 1.260 | 2.52 | 28.6 | 13.4 |
| both_al_a | 1.609 | 3.22 | 44.0 | 7.5 | 1.593 | 3.19 | 45.7 | 6.3 | 1.420 | 2.84 | 33.3 | 10.6 |
| both_al_b | 1.627 | 3.25 | 47.4 | 7.6 | 1.599 | 3.20 | 46.1 | 6.3 | 1.437 | 2.87 | 39.3 | 11.4 |
| both_cr_a | 1.281 | 2.56 | 30.5 | 7.9 | 1.340 | 2.68 | 53.5 | 5.8 | 1.153 | 2.31 | 20.2 | 11.2 |
| both_cr_b | 1.351 | 2.70 | 37.7 | 8.8 | 1.365 | 2.73 | 56.6 | 6.0 | 1.260 | 2.52 | 28.6 | 13.4 |

At 0.5 V the aligned split ladder gives VCR 3.25 against 2.84 for the conventional one at tt, a gain of 14.7 %, and keeps a gain of 15.1 % at ss_cold and 6.7 % at ff_hot. The paper reports 3.94 against 2.92 for three stages at 65 nm. Its PCE falls from 72.4 % to 47.4 % at tt.

### Sizes

| point | out (V) | VCR | PCE (%) |
|---|---|---|---|
| split_al_cs1 | 1.269 | 2.54 | 45.8 |
| split_cr_cs1 | 1.395 | 2.79 | 55.4 |
| both_al_b_cs1 | 1.270 | 2.54 | 46.0 |
| split_al_cs2 | 1.522 | 3.04 | 48.9 |
| split_cr_cs2 | 1.369 | 2.74 | 44.1 |
| both_al_b_cs2 | 1.522 | 3.04 | 49.0 |
| split_al_cs6 | 1.730 | 3.46 | 35.8 |
| split_cr_cs6 | 1.327 | 2.65 | 29.8 |
| both_al_b_cs6 | 1.730 | 3.46 | 35.8 |
| both_al_a1_aux4 | 1.625 | 3.25 | 46.0 |
| both_al_b1_aux4 | 1.627 | 3.25 | 47.4 |
| aux_a_aux1 | 1.398 | 2.80 | 64.7 |
| aux_b_aux1 | 1.419 | 2.84 | 72.4 |
| both_al_a_aux1 | 1.622 | 3.24 | 46.4 |
| both_al_b_aux1 | 1.627 | 3.25 | 47.4 |
| aux_a_aux12 | 1.251 | 2.50 | 36.6 |
| aux_b_aux12 | 1.418 | 2.84 | 72.4 |
| both_al_a_aux12 | 1.578 | 3.16 | 39.5 |
| both_al_b_aux12 | 1.627 | 3.25 | 47.5 |

The split halves act as pump capacitors in series with the chain (see "Circuit of the stages"), so the gain grows with their size. With one unit per half (1.82 pF) the aligned ladder is below the conventional one. The crossed reading loses more as the halves grow. Reading A loses more PCE the larger its device, and reading B changes nothing at any size at 50 kOhm. Placing the auxiliary pair of reading B in stage 1 only (`both_al_b1`) gives the same figures as a pair in each stage. For reading A it loses less (`both_al_a1`, 46.0 % against 44.0 %).

### 600 Ohm

| point | out (V) | VCR | PCE (%) | ripple (mV) |
|---|---|---|---|---|
| conv | 0.0582 | 0.116 | 3.96 | 17.0 |
| aux_a | 0.0580 | 0.116 | 3.95 | 17.0 |
| aux_b | 0.0592 | 0.118 | 4.05 | 17.4 |
| split_al | 0.0609 | 0.122 | 2.88 | 16.2 |
| both_al_a | 0.0610 | 0.122 | 2.89 | 16.5 |
| both_al_b | 0.0631 | 0.126 | 3.07 | 17.1 |

At 600 Ohm no variant gives more than 64 mV, because a 10.9 pF pump at 12.5 MHz moves far less charge than the 1.7 mA that 1 V into 600 Ohm needs. Reading B adds 3.6 % of output to the aligned split ladder there, the only load at which it shows any effect.

### Three stages

| ladder | corner | out (V) | VCR | PCE (%) | ripple (mV) |
|---|---|---|---|---|---|
| ref2 | tt | 1.618 | 3.24 | 47.1 | 7.6 |
| ref2 | ss_cold | 1.576 | 3.15 | 45.0 | 6.2 |
| ref2 | ff_hot | 1.435 | 2.87 | 39.3 | 11.3 |
| ref3 | tt | 2.315 | 4.63 | 47.4 | 9.1 |
| ref3 | ss_cold | 1.841 | 3.68 | 34.6 | 7.4 |
| ref3 | ff_hot | 2.038 | 4.08 | 39.9 | 12.2 |
| aux3_own | tt | 2.345 | 4.69 | 48.4 | 9.3 |
| aux3_own | ss_cold | 2.163 | 4.33 | 43.3 | 8.3 |
| aux3_own | ff_hot | 2.039 | 4.08 | 39.9 | 12.3 |
| conv3 | tt | 1.973 | 3.95 | 73.1 | 9.6 |
| conv3 | ss_cold | 1.811 | 3.62 | 67.2 | 7.5 |
| conv3 | ff_hot | 1.897 | 3.79 | 67.5 | 13.6 |

In three stages the chosen circuit (`ref3`) gives VCR 4.63 against 3.95 for the conventional ladder at tt, a gain of 17.4 %, and 7.4 % at ff_hot, but only 1.6 % at ss_cold, where the selector wells cost it (see "Open points"). With static ties (`aux3_own`) the gain is 18.9 % at tt and 19.4 % at ss_cold. PCE falls from 73.1 % to 47.4 % at tt.

`ref3` is the three stages of `reference/split_stage.spice` (split first stage, upper split stage, plain last stage, with the selector wells). `aux3_own` is the same circuit from the library cells with the static ties. `ref2` is the two-stage reference. It gives the same figures as `both_al_b` with the selector wells (tie `dyn` in the ties table) to every printed digit (VCR 3.23602 and PCE 47.0688 % at tt), so the reference and the library wire the same circuit. `conv3` is the conventional three-stage ladder at the same sizes.

### Well ties

The ties were run on `both_al_b` at 0.5 V, with the 50 kOhm load and with none (idle). Start-up is the charge run with the load.

| tie | wells |
|---|---|
| conv | the conventional ladder: n-wells on n1 and out, stage 2 p-well on n1 in a deep n-well on out |
| own | each PMOS of stage 1 in its own n-well on its own half, each NMOS of stage 2 in its own p-well on its own source, deep n-well on out |
| shared | both PMOS of stage 1 in one n-well on ha, both NMOS of stage 2 in one p-well on ha (finding R1's failing case) |
| nwout | as own, with both n-wells of stage 1 on out |
| sub | as own, with both NMOS of stage 2 on the substrate and no deep n-well |
| dyn | as own, with each n-well of stage 1 at the higher of its pumped node and its half, and the deep n-well at the higher of ha and hb, each through a selector pair of one-finger PMOS |

`well_mv` is given for the steady run with load, the idle steady run and the start-up. `stress_v` is the largest of all four runs (both charge runs and both steady runs), and `diffusion_mv` is given for the steady runs with load and idle.

| tie | corner | VCR | PCE (%) | well_mv load | well_mv idle | well_mv start-up | stress_v (V) | diffusion_mv load / idle |
|---|---|---|---|---|---|---|---|---|
| conv | tt | 2.84 | 72.4 | 0 | 0 | 182 | 0.93 | 139 / 83 |
| conv | ss_cold | 2.78 | 73.9 | 0 | 0 | 217 | 0.95 | 186 / 70 |
| conv | ff_hot | 2.69 | 63.1 | 0 | 0 | 68 | 0.90 | 129 / 90 |
| own | tt | 3.25 | 47.4 | 0 | 0 | 545 | 1.33 | 290 / 195 |
| own | ss_cold | 3.20 | 46.1 | 0 | 0 | 498 | 1.50 | 379 / 164 |
| own | ff_hot | 2.87 | 39.3 | 0 | 0 | 491 | 1.18 | 297 / 224 |
| shared | tt | 3.02 | 38.4 | 0 | 0 | 474 | 1.43 | 779 / 703 |
| shared | ss_cold | 2.80 | 35.5 | 0 | 0 | 444 | 1.52 | 638 / 630 |
| shared | ff_hot | 2.73 | 33.5 | 0 | 0 | 464 | 1.25 | 713 / 630 |
| nwout | tt | 3.15 | 44.5 | 0 | 0 | 408 | 2.03 | 276 / 179 |
| nwout | ss_cold | 2.27 | 27.0 | 0 | 0 | 315 | 2.18 | 253 / 197 |
| nwout | ff_hot | 2.99 | 41.2 | 0 | 0 | 455 | 1.82 | 258 / 165 |
| sub | tt | 3.40 | 48.4 | 0 | 0 | 505 | 2.06 | 311 / 207 |
| sub | ss_cold | 3.61 | 60.1 | 0 | 0 | 472 | 2.32 | 324 / 166 |
| sub | ff_hot | 2.94 | 37.6 | 0 | 0 | 454 | 1.80 | 318 / 238 |
| dyn | tt | 3.24 | 47.1 | 45 | 44 | 185 | 1.33 | 250 / 162 |
| dyn | ss_cold | 3.15 | 45.0 | 33 | 30 | 255 | 1.50 | 373 / 163 |
| dyn | ff_hot | 2.87 | 39.3 | 52 | 52 | 196 | 1.18 | 245 / 166 |

| ladder | corner | well_mv load | well_mv idle | well_mv start-up | stress_v load (V) | stress_v idle (V) |
|---|---|---|---|---|---|---|
| ref3 | tt | 44 | 32 | 185 | 1.30 | 1.96 |
| ref3 | ss_cold | 33 | 21 | 254 | 1.42 | 2.33 |
| ref3 | ff_hot | 50 | 28 | 195 | 1.22 | 1.62 |
| aux3_own | tt | 0 | 0 | 543 | 1.28 | 1.87 |
| aux3_own | ss_cold | 0 | 0 | 516 | 1.41 | 2.23 |
| aux3_own | ff_hot | 0 | 0 | 502 | 1.21 | 1.58 |
| conv3 | tt | 0 | 0 | 176 | 0.90 | 0.93 |
| conv3 | ss_cold | 0 | 0 | 211 | 0.91 | 0.95 |
| conv3 | ff_hot | 0 | 0 | 63 | 0.87 | 0.90 |

## Choice

The chosen circuit is the aligned split ladder with the auxiliary PMOS of reading B in every stage and the selector wells (`both_al_b`, tie `dyn`).

- **Aligned.** Only the aligned reading gives the gain of equation 11. The crossed reading returns each half at its trough and falls below the conventional ladder at every amplitude from 0.3 V up.
- **Reading B.** Reading A costs PCE in every variant and corner (51.1 % against 72.4 % alone at tt, 44.0 % against 47.4 % with the split capacitors). Its source is on the output half and its drain on the gate node of the main PMOS, which is low while that PMOS conducts, so it is expected to pass current from the output into that node then. No run probed that current. Reading B costs nothing and adds output only at 600 Ohm. It is kept because the plan places the pair in every stage, and because the count of the pair made no difference.
- **Selector wells.** No tie keeps every junction within 200 mV in all three conditions at every corner. Static ties (own) hold every well junction reverse-biased in steady state and idle, but forward-bias the n-well of a half to the substrate by 491 to 545 mV at start-up, because the halves swing 0.5 V either side of gnd before anything has charged. With the selector wells no well junction passes 185 mV at tt or 196 mV at ff_hot, but a p-well reaches 255 mV over its deep n-well at ss_cold. They leave at most 52 mV in steady state. The shared tie reproduces finding R1 (779 mV on the source of mp2 in steady state, VCR 3.02). The nwout and sub ties put up to 2.18 V and 2.32 V across a device when idle (nwout above 1.8 V at every corner, sub at tt and ss_cold), and forward-bias wells at start-up as much as the static ties.
- **Size of the split halves.** Three units per half were taken. One and two units gave VCR 2.54 and 3.04, and six gave VCR 3.46 but PCE 35.8 % at tt, which leaves no room for the other corners (not run with six units). Three units per half are 12 units for the four halves of a three-stage ladder, about 11,400 um2 on the 30.84 um pitch, against the 8 units (7,600 um2) of the plan's area budget.

## Open points

These are findings for the drawn stages and are not yet held by any row, because the auxiliary-path ladders and their benches are not built.

- **Start-up well bias.** With the selector wells the start from zero forward-biases the p-well on hb under its deep n-well by 255 mV at ss_cold in two stages, and by 254 mV in three. With the static ties it is about 500 mV at every corner. The conventional ladder shows the same mechanism on n1 at 68 to 217 mV (`conv` in the ties table).
- **Idle stress in three stages.** Unloaded, the three-stage reference puts up to 1.96 V at tt and 2.33 V at ss_cold from the gate of a stage-2 PMOS to its n-well, above the 1.8 V rating, as the second review's case 2 expected. The static ties give 1.87 V and 2.23 V. Two stages stay within 1.50 V.
- **Selector wells at ss_cold.** In three stages the selector wells give VCR 3.68 and PCE 34.6 % at ss_cold against 4.33 and 43.3 % with the static ties. A likely cause, not checked by any run, is that a conducting PMOS on a static tie has its source junction forward-biased by its drop, which lowers its threshold, and the selector well takes that away where the threshold is highest. A draft run on 2026-12-24 of `ref3` at ss_cold, with the selectors of a scratch copy of the reference patched to 4 fingers and not committed, did worse (VCR 3.56, PCE 32.9 %).
- **Equation 12.** The hand model of the plan (equation 12) and the charge-chain figure of "Circuit of the stages" differ by Vin per split stage. The hand model for the model_aux row is therefore expected to need a droop term for the split halves, as the conventional model needs one for the pumps.

## What was not run

Wells, deep n-wells and the substrate hold no junction devices here, so a forward-biased well draws no current in these runs, and the well capacitances are missing. Nothing was extracted or drawn. The ss_hot and ff_cold corners and mismatch were not run, and the sweep ran at tt only. The same-line reading of the split capacitors was not run, because equation 9 rules it out.
