# Sizing of the product ladder

The drawn ccdd_aux3 of the extraction-loss unit met VCR, ripple, rise and leakage at every corner after R and C extraction, but its PCE was 31.67 % at ss_cold and its model_aux error 28.19 % at ff_hot. This study sizes the ladder for the targets of the first sizing unit, after R and C extraction at every corner: PCE at least 37 %, VCR at least 3.3, model_aux at most 18 % and ripple within its row. It also answers three questions that the sizing must settle first: how much of the ff_hot model error is split-half droop, which pump size and construction both ladders keep, and which direction the idle fix of the next unit takes.

The chosen sizes are four NMOS fingers of 2.5 um a device (W = 10 um, from 20 um) and eight auxiliary PMOS fingers a device (W = 20 um, from 10 um), in every stage of every auxiliary-path ladder and stage cell. Pumps, split halves, main PMOS, selectors, lengths and the layout are unchanged, so the area stays 91,449 um2.

## Method

`benches/study/sizing.py` holds a table of points. Each point is a description of the project with a few keys changed (`designs/ccdd_aux3.toml` or `designs/ccdd_conv3.toml`), and optionally a netlist edit that the compiler cannot draw (cap_mim_m3_2 stacked over each pump or split unit, the stage-2 NMOS sources crossed, a resistor from out to gnd). The script builds the point with `hue-ladder build` into its own folder, and runs the project's benches through `signoff sim signoff/rectifier.toml -D built=FOLDER`, the entry of `[vars]` that the configuration's layout and schematic paths take, at the asked corners, one thread a run, on the schematic or (`--extracted`) on the R and C extraction of the point's layout. Every run starts from the committed table of settled values and runs in blocks until it has settled, up to 600 periods. The figures are read from the run's log and post script and written to `results.txt` in the study folder, with the tree and the command. A run that voids gives no figure.

    python3 benches/study/sizing.py --points base,nmos_4 --benches model_aux --corners tt,ss_cold,ff_hot --jobs 8
    python3 benches/study/sizing.py --points sized_a8 --benches model_aux --corners ss_cold,ff_hot --extracted --jobs 6 --out build/study/sizing_rc

The model_aux bench gives VCR, PCE and ripple as steady does, and equation 12 with V_DN, V_DP and the droops. The printed droops take the unit counts of the deck (six pump and three split units), so they are wrong for points that change a count, and the text below uses the equation's error only.

The schematic sweeps ran on the description of ab9063e (sweep 1) and 3752999 (sweeps 2 and 3, the same description), on 2026-12-25. A point changes the description of the tree that the script runs in, so on a later tree the same point changes the sized ladder instead. The extracted probes ran on the description of 9c3fdf0 with the NMOS cut to four fingers, which is b5fd5b2 without its auxiliary change.

## The levers on the schematic

One change at a time against the drawn ladder, schematic, model_aux bench:

| point | change | PCE tt | PCE ss_cold | PCE ff_hot | VCR ss_cold | model_aux tt | model_aux ss_cold | model_aux ff_hot |
|---|---|---|---|---|---|---|---|---|
| base | as drawn | 47.15 | 33.93 | 39.90 | 3.636 | 5.12 | 8.85 | 29.12 |
| nmos_4 | NMOS 8 to 4 fingers | 48.25 | 43.68 | 38.31 | 4.277 | 3.62 | 16.72 | 16.71 |
| nmos_x2 | NMOS 8 to 16 fingers | 43.99 | 28.48 | 39.82 | 3.268 | 12.08 | 0.89 | 38.75 |
| aux_x2 | auxiliary PMOS 4 to 8 fingers | 47.29 | 37.54 | 39.94 | 3.900 | 5.29 | 7.47 | 30.21 |
| aux_x3 | auxiliary PMOS 4 to 12 fingers | 47.40 | 38.58 | 40.00 | 3.981 | 5.78 | 7.12 | 30.80 |
| aux_l0_7 | auxiliary PMOS L 1 to 0.7 um | 47.13 | 35.61 | 39.88 | 3.750 | 5.10 | 7.82 | 29.50 |
| pmos_x1_5 | main PMOS 16 to 24 fingers | 48.19 | 45.08 | 38.07 | 4.467 | 10.88 | 5.69 | 39.05 |
| pmos_upper_x1_5 | main PMOS of stages 2 and 3 to 24 fingers | 48.62 | 43.06 | 39.02 | 4.325 | 8.38 | 6.97 | 34.33 |
| pmos_l0_7 | main PMOS L 1 to 0.7 um | 47.59 | 40.36 | 37.16 | 4.087 | 11.19 | 5.16 | 40.14 |
| split_1 | split halves of 1 unit | 34.32 | 39.44 | 28.35 | 3.445 | 112.4 | 51.76 | 181.0 |
| split_2 | split halves of 2 units | 43.88 | 36.51 | 36.13 | 3.496 | 23.28 | 1.32 | 69.56 |
| split_4 | split halves of 4 units | 45.96 | 30.49 | 39.47 | 3.723 | 0.29 | 12.58 | 16.42 |
| split_x10 | split halves of 30 units | 27.38 | 20.67 | 20.60 | 4.381 | 6.01 | 16.10 | 7.96 |
| pumps_5 | pumps of 5 units | 48.03 | 32.12 | 41.67 | 3.500 | 5.32 | 8.57 | 26.18 |
| pumps_8 | pumps of 8 units | 45.38 | 36.16 | 36.84 | 3.836 | 7.57 | 7.42 | 37.65 |
| pumps_stacked | cap_mim_m3_2 over every pump unit | 41.96 | 43.08 | 33.85 | 4.524 | 17.70 | 1.51 | 49.72 |

A grid of split units (3, 4, 5), auxiliary fingers (4, 8, 12) and main PMOS fingers (16, 20, 24) at all five corners is in the same results file. Five split units give 104,937 um2, over the area row, so only three and four units were drawn further. Transistor sizes do not change the area, because the devices sit under the arrays.

### Why fewer split units raise PCE at ss_cold and lower VCR at tt

The split halves act as pump capacitors in series with the chain. Each half couples the complementary drive into its output half, so the charge that the chain moves each period grows with the halves, and so does the input power. Whether that charge reaches the load depends on the main PMOS. The output power and input power of the schematic runs (P_out = V_out^2 / 50 kOhm, P_in = P_out / PCE) show it:

| split units | P_out tt (uW) | P_in tt (uW) | P_out ss_cold (uW) | P_in ss_cold (uW) |
|---|---|---|---|---|
| 1 | 41.6 | 121.3 | 59.3 | 150.5 |
| 2 | 83.1 | 189.3 | 61.1 | 167.4 |
| 3 | 106.4 | 225.7 | 66.1 | 194.8 |
| 4 | 116.4 | 253.2 | 69.3 | 227.3 |

At tt the second and third units deliver about 60 % of the added input power to the load (41.5 of 68.0 uW, then 23.3 of 36.4 uW), close to the ladder's own efficiency, so more units raise VCR. At ss_cold the main PMOS threshold is near 0.66 V and V_DP is about 600 mV. The same units add 17 to 32 uW of input power each, and only 1.8 to 3.2 uW of it reaches the load. The rest is charge that the halves push onto the pumped nodes and that the weak PMOS cannot pass on within the half period, so it returns to the drive through the pump and split capacitors and the channel resistance, as loss. Fewer units move less of that charge, so PCE at ss_cold rises while the output at tt falls.

### The NMOS

Halving the NMOS is the strongest single lever: PCE at ss_cold rises from 33.93 to 43.68 % and VCR from 3.636 to 4.277, while tt gains 1.1 points and ff_hot loses 1.6. Doubling it does the opposite. In stages 2 and 3 each NMOS takes its charge from the half below that rides on the same drive line as its gate (the aligned reading of "Circuit of the stages"), so its gate-to-source voltage carries no drive swing. It conducts on the difference between the levels of its gate node and its lower half, in both phases, and the charge that it passes back while its pumped node is being lifted is lost. A narrower device passes less of it. This reading follows from the wiring and from the sweep; the NMOS currents of each phase were not measured. At ss_cold the input power rose by 7 % (194.8 to 209.4 uW) while the output power rose by 38 % (66.1 to 91.5 uW).

### The main and auxiliary PMOS

A wider or shorter main PMOS raises PCE at ss_cold by 6 to 11 points, but it lowers PCE at ff_hot and raises the ff_hot model error by 5 to 11 points. At ff_hot the low threshold lets the wide PMOS conduct back from the output half during the part of the period when its pumped node is below the half. The drops that equation 12 reads fall (V_DP 265 to 229 mV for 24 fingers) while V_DCN falls too, so the error grows from both sides. The auxiliary PMOS conducts only while its pumped node is above its half, because it is diode-connected, so doubling it adds 3.6 points at ss_cold and costs 1.1 points of ff_hot model error.

## The three questions

### The ff_hot model error and the split halves (finding F5)

With the split halves ten times larger (30 units, netlist only), the model_aux error falls from 29.12 to 7.96 % at ff_hot and from 6.96 to 0.03 % at ff_cold. So about 21 of the 29 points at ff_hot go with the size of the halves, and about 8 points remain. The error is not proportional to the halves' droop I_L T / Cs: four units give 16.42 % and two units 69.56 %, a far steeper dependence than the droop, which scales as 1 / Cs. The halves are therefore the lever at ff_hot, through more than the droop term that equation 12 leaves out. Larger halves cost PCE at ss_cold (30.49 % with four units) and area (95,606 um2 with four), so the lever chosen for model_aux is the NMOS width, which brings ff_hot to 16.71 % on the schematic with no area.

At ff_hot the NMOS cut leaves V_DCN where it was (2.038 against 2.037 V) and lowers equation 12 from 2.632 to 2.377 V, because V_DN rises from 191 to 270 mV. The charge that the wide NMOS lost by conducting back, which equation 12 does not carry, becomes in part a larger forward drop, which it does carry. The ff_hot output itself is not raised by the cut.

### Pump size and construction (finding F4)

On the baseline, larger pumps bring model_conv at ff_hot under the row on the schematic:

| pumps | model_conv tt | model_conv ss_cold | model_conv ff_hot | model_conv ff_cold |
|---|---|---|---|---|
| 6 units, as drawn | 15.63 | 14.22 | 20.56 | 18.59 |
| 8 units | 11.89 | 10.81 | 15.46 | 14.13 |
| 9 units | 10.71 | 9.72 | 13.82 | 12.69 |
| 6 units, cap_mim_m3_2 stacked | 8.51 | 7.81 | 10.72 | 9.93 |

On the sized product the same change raises the ratio of pump to split capacitance, which acts like fewer split units, and it takes the product's PCE at tt and ff_hot and its ff_hot model error the wrong way (schematic, sized description, tree 04041fa):

| product | PCE tt | PCE ss_cold | PCE ff_hot | model_aux ss_cold | model_aux ff_hot |
|---|---|---|---|---|---|
| 6 units, as drawn | 48.34 | 44.32 | 38.33 | 16.37 | 17.46 |
| 8 units | 45.91 | 45.59 | 37.11 | 16.30 | 20.78 |
| 6 units stacked | 42.83 | 46.33 | 34.47 | 14.77 | 29.22 |
| pumps and split halves stacked | 45.63 | 44.14 | 34.25 | 22.61 | 2.97 |

Eight units would also take about 11,400 um2 more, which the area row does not have. The pumps therefore stay at six units of cap_mim_m3_1 a pump, 9.65 pF at the low-capacitance corner, in both ladders. The baseline's pumps are unchanged, so its figures stand as measured and model_conv stays pending at ff_hot. Stacking both the pumps and the split halves keeps the ratio and lifts VCR (5.339 at tt), but it takes ff_hot PCE under 35 % on the schematic, so it is not a way out for the third sizing unit either.

### Direction of the idle fix (finding F6)

Two directions were tried on the schematic of the drawn ladder.

| point | change | PCE tt | PCE ss_cold | idle stress tt (V) | idle stress ss_cold (V) |
|---|---|---|---|---|---|
| base | none | 47.15 | 33.93 | 1.955 | 2.277 |
| cross2 | stage-2 NMOS take source and p-well from the other half below | 42.50 | 42.75 | 1.985 | 2.433 |
| sink_1u | 2.3 MOhm from out to gnd | 46.29 | 33.09 | | |
| sink_2u | 1.15 MOhm | 45.46 | 32.19 | | |
| sink_3u | 770 kOhm | 44.66 | 31.44 | | |

Crossing the stage-2 sources gives the NMOS the drive swing, but the latch stays and the idle stress rises to 2.433 V at ss_cold, so that rewiring is not the fix. A resistive stand-in for the sink costs PCE as I_L / (I_L + I_sink) predicts (0.975, 0.949 and 0.927 of the ss_cold figure for 1, 2 and 3 uA). The idle bench cannot show whether the sink releases the latch, because with a sink the unloaded output decays over hundreds of periods and the settling test voids the run. The long settle deck on the sized ladder answers it below.

The settle deck of the idle rows (`settle_aux3_idle`, up to 1,500 periods, started from the latched idle rows) was run on the schematic of the sized ladder with the resistor in place, at tt, ss_cold and ff_hot (`sizing.py --benches settle_aux3_idle --out build/study/sizing_idle`, tree 04041fa). Without a sink the latch holds at every corner (x2.a 0.696 V and x2.b 2.213 V at tt). With 0.5 uA the output falls steadily through the whole run at all three corners (2.771 to 2.419 V at tt, in windows 100 periods apart), so the latched ladder delivers almost nothing. With 1, 2 and 3 uA the output cycles at tt and ff_hot, and with 1 and 2 uA at ss_cold too: it falls at about the rate that the sink sets, the pair releases, the ladder pumps the output back up within one block of 100 periods, and the pair latches again (2.398, 2.842, 2.703, 2.571, 2.447 and 2.874 V in successive windows at tt with 2 uA). None of these runs settled within its 1,500 periods. Only 3 uA at ss_cold released and settled (x2.a 1.789 V and x2.b 1.695 V after 600 periods). The same cycling was seen with the output clamp of the plan's probe.

A sink of up to 3 uA therefore does not make the latched state unstable at tt, and it already costs 7 % of PCE at ss_cold. The direction chosen for the next unit is a change of the stage-2 wiring other than the crossed sources tried here, which draws nothing in the 50 kOhm runs. The sizes carry no sink. If the next unit has to fall back on a sink, the PCE of 39.4 % at ss_cold (attempt 2 below) leaves room for about 2 uA (0.949 of it, 37.4 %) and not for 3 uA.

## Attempts on the extracted ladder

Each attempt is one design change, run through `signoff sim` on its own R and C extraction.

| attempt | change | PCE ss_cold | PCE ff_hot | VCR ss_cold | model_aux ss_cold | model_aux ff_hot | ripple ff_hot (mV) | split droop ss_cold / ff_hot (mV) | idle stress ss_cold (V) | start-up bias ss_cold (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| before | as drawn (two-core CI run of 2251422) | 31.67 | 40.03 | 3.440 | 6.84 | 28.19 | 12.97 | 449.5 / 684.7 | 2.220 | 275 |
| 1 | NMOS 8 to 4 fingers | 38.13 | 38.32 | 3.788 | 15.65 | 16.88 | 14.33 | 493.2 / 678.3 | 2.215 | not run |
| 2 | and auxiliary PMOS 4 to 8 fingers | 39.43 | 38.44 | 3.892 | 15.13 | 17.54 | 15.70 | 508.8 / 677.7 | 2.180 | 283.8 |

The pump droop a stage moved with the output only (123.3 and 169.6 mV at ss_cold and ff_hot in attempt 1, 127.2 and 169.4 mV in attempt 2), because the pumps did not change.

Attempt 1 ran every bench of the product but start-up and leakage at all five corners (`signoff sim signoff/rectifier.toml steady model_aux idle --samples 0 -j 8`). Its worst figures were VCR 3.788 and PCE 38.13 % at ss_cold, ripple 14.3 mV and model_aux 16.88 % at ff_hot, and idle stress 2.215 V at ss_cold. Attempt 2 ran model_aux at ss_cold and ff_hot first, before its layout joined the table of settled values, and its idle stress and start-up bias in the table are from the run of every bench below. The probes not taken, on the extraction of attempt 1:

| probe | change | PCE ss_cold | PCE ff_hot | model_aux ss_cold | model_aux ff_hot |
|---|---|---|---|---|---|
| sized_a12 | auxiliary PMOS 4 to 12 fingers | 40.11 | 38.48 | 15.15 | 18.05 |
| sized_a8_s4 | auxiliary PMOS to 8 fingers and split halves of 4 units | 38.07 | 37.43 | 18.37 | 8.18 |
| sized_p20_upper | main PMOS of stages 2 and 3 to 20 fingers | 41.24 | 37.72 | 15.08 | 19.29 |
| sized_p20 | main PMOS to 20 fingers | 43.12 | 36.55 | 14.22 | 21.86 |

Each of these passes the ss_cold PCE target but takes the ff_hot model error or PCE past its target. The extraction costs the narrower NMOS more at ss_cold than it cost the drawn ladder: 5.6 points of PCE (43.68 to 38.13 %) against 2.3.

With both changes drawn and the table of settled values written again (`sh benches/settle.sh settle_aux3 settle_aux3_idle settle_aux3_heavy`, 11 minutes on eight cores, the idle rows settled from the latched rows as before), the product's benches at every corner gave the following (`signoff sim signoff/rectifier.toml steady model_aux idle startup leakage heavy --samples 0 -j 6`, tree 54f8236, 2026-12-25). "The product ladder" gives the figures of the CI run.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | target |
|---|---|---|---|---|---|---|
| VCR | 4.687 | 3.907 | 4.665 | 4.707 | 4.083 | at least 3.3 |
| PCE (%) | 49.07 | 39.80 | 47.13 | 52.13 | 38.35 | at least 37 |
| ripple (mV) | 11.56 | 9.48 | 10.74 | 12.55 | 14.32 | at most 20 |
| model_aux error (%) | 2.79 | 14.93 | 7.78 | 0.83 | 17.56 | at most 18 |
| rise time (us) | 6.46 | 9.58 | 7.18 | 6.22 | 5.06 | |
| idle stress (V) | 1.930 | 2.180 | 1.945 | 1.956 | 1.939 | |
| start-up bias (mV) | 224.9 | 283.8 | 223.9 | 232.5 | 168.4 | |

Reverse leakage at ff_hot rose from 112.9 to 149.1 nA, under the 200 nA row. The doubled auxiliary PMOS, which stand at zero gate drive across the reverse voltage, are the likely source; the current of each device was not measured. The idle stress fell by 40 mV at ss_cold and the start-up bias rose by 9 mV there. Both stay pending for the second sizing unit.

## Layout

The sizes are drawn by the generator in ccdd_aux2, ccdd_aux3 and ccdd_aux4 and in the three stage cells, and `reference/split_stage.spice` and the bad references of `tests/cases/reference/` carry them, so the netgen comparison still holds. The NMOS and auxiliary PMOS sit under the capacitor arrays as before, and no cell changed its outline. In the clean-clone run of 87945f2 signoff's drc, lvs and pex passed on all 21 cells, ccdd_aux3 is 91,449 um2 against the 100,000 um2 of the area row, and the 40 mismatch samples at tt gave VCR 4.681 to 4.690 and PCE 48.95 to 49.13 %.

## The NMOS cut of nmos_width_cut

The fault cuts the cross-coupled NMOS of ccdd_aux3 to fewer fingers, each of legal width, and must fail the pce row. Common centroid needs four fingers a device, so under four the first stage's pair is interleaved, and the pair takes two fingers a device at least. The compiler refuses a finger under 1.0 um, where the contacts no longer fit.

The sweep ran on the schematic of the sized ladder at all five corners (`sizing.py --points cut_f2_w2.5,...,base --benches model_aux --out build/study/sizing_cut_final`, tree 54f8236 with the study script changed):

| NMOS a device | W (um) | PCE tt | PCE ss_cold | PCE ss_hot | PCE ff_cold | PCE ff_hot | VCR ff_hot |
|---|---|---|---|---|---|---|---|
| 4 x 2.5 um, as sized | 10 | 48.38 | 44.27 | 46.14 | 51.71 | 38.27 | 4.068 |
| 4 x 2.0 um | 8 | 48.16 | 46.47 | 45.72 | 51.62 | 36.60 | 3.973 |
| 4 x 1.5 um | 6 | 45.66 | 48.82 | 42.46 | 50.36 | 33.14 | 3.749 |
| 4 x 1.0 um | 4 | 37.63 | 46.34 | 33.56 | 43.93 | 26.06 | 3.253 |
| 2 x 2.5 um | 5 | 43.58 | 49.07 | 40.11 | 48.86 | 30.48 | 3.568 |
| 2 x 2.0 um | 4 | 39.08 | 47.83 | 35.14 | 45.15 | 26.59 | 3.291 |
| 2 x 1.5 um | 3 | 32.44 | 43.88 | 28.90 | 38.92 | 21.71 | 2.924 |
| 2 x 1.0 um | 2 | 23.56 | 34.76 | 22.93 | 29.48 | 16.51 | 2.497 |

PCE at ss_cold rises as the NMOS narrows, down to 3 um, for the reason given under "The NMOS". At the other corners, and most at ff_hot, the narrower NMOS cannot return the pumped node to its lower half within the half period, and PCE falls. The fault takes the least cut in finger count, two fingers of 2.5 um a device (W = 5 um, half the sized width), which gives 30.48 % at ff_hot on the schematic, 4.5 points under the row. The same sweep on the ladder before the auxiliary change gave 30.60 % for that cut (tree 9c3fdf0, `build/study/sizing_cut`).

Both spec faults carry rows of the table for their own faulted ladder at 50 kOhm, written by `sh benches/settle.sh settle_aux3` on a patched copy (8.7 and 7.7 minutes on eight cores). In the faults check of the clean-clone run of 87945f2 (six cores) both were caught, and the faulted ladders, extracted, gave:

| fault | tt | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|
| pump_cap_tenth, VCR | 1.366 | 1.194 | 1.524 | 1.173 | 1.139 | vcr fails at every corner |
| nmos_width_cut, PCE (%) | 44.11 | 44.44 | 40.60 | 49.37 | 30.54 | pce fails at ff_hot |

The steady runs of the faults took 120 to 240 periods from their own rows. Without those rows pump_cap_tenth took about 380 periods from the tt row (finding T1).
