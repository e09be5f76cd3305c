# Sizing of the product ladder

The drawn ccdd_aux3 of the extraction-loss unit met VCR, ripple, rise and leakage at every corner after R and C extraction, but its PCE was 31.67 % at ss_cold and its model_aux error 28.19 % at ff_hot. This study sizes the ladder for the targets of the first sizing unit, after R and C extraction at every corner: PCE at least 37 %, VCR at least 3.3, model_aux at most 18 % and ripple within its row. It also answers three questions that the sizing must settle first: how much of the ff_hot model error is split-half droop, which pump size and construction both ladders keep, and which direction the idle fix of the next unit takes.

The chosen sizes are four NMOS fingers of 2.5 um a device (W = 10 um, from 20 um) and eight auxiliary PMOS fingers a device (W = 20 um, from 10 um), in every stage of every auxiliary-path ladder and stage cell. Pumps, split halves, main PMOS, selectors, lengths and the layout are unchanged, so the area stays 91,449 um2. The second unit, under "Second unit: idle stress and start-up bias", gives every deep n-well twelve selector fingers of 2.5 um at L = 0.35 um, which takes the start-up bias from 283.8 to 198.5 mV at ss_cold and meets its row, and finds the stage-2 latch of the unloaded ladder out of reach while the model_aux row holds.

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

## Second unit: idle stress and start-up bias

The second sizing unit takes the two rows that the steady sizing left: the device stress of the unloaded ladder (stress_idle, at most 1.8 V, target 1.7 V) and the well bias in a start from zero charge (junction_startup, at most 200 mV, target 180 mV), at every corner after R and C extraction, without losing the pce, vcr, model_aux, rise and leakage rows. Its runs were made on 2026-12-25 on tree 3305721, with `benches/study/sizing.py` and the new `benches/study/latch.py` as committed with this section. `latch.py` reads the raw file of a signoff sim run and types tables of the stage-2 nets (window means, one period at eighths, the first nanoseconds of a start and the worst forward bias of each well junction), and its `rerun` runs a run folder's deck again for a fixed number of periods from its starting row, with `--unload` taking the load off out at t = 0. Those tables stand in for plots here; no waveform is committed.

### The stage-2 latch, on the extracted ladder

In the aligned reading each stage-2 switch has its gate and its source on the same drive line: mn1 has its gate on b (pumped by inn) and its source on h1a (which rides inn through the first stage's split half), and mp1 has its gate on b and its source on h2a (which rides inn too). Its drive is therefore the difference of two swings in phase plus a mean, and with no load the halves swing almost as far as the pumped nodes, so the mean is nearly all that is left. As the unloaded ladder climbs, the stage's voltage h2 - h1 rises, the mean drive of all four switches (about half of it) passes their threshold, and the cross-coupled pair becomes a latch with a loop gain over one: a and b part until mn1 and mp2 are on through the whole period, a sits on h1a and b on h2b, and the stage carries nothing.

The onset, from the 50 kOhm row of each corner with the load removed at t = 0 (`signoff sim signoff/rectifier.toml steady --samples 0 -j 4 --out build/study/cause_rc/steady`, then `latch.py rerun RUN --periods 600 --unload` and `latch.py windows`), extracted ladder, tree 3305721. The onset window is the first of five periods in which the means of x2.a and x2.b part by more than 0.2 V. The stress columns are `latch.py`'s, the larger of nwb - a and nwa - b, gate to body of a stage-2 main PMOS. signoff's `stress_v` takes every terminal pair of every device, and in the latched idle runs its worst pair is across the parted pumped nodes: mn1's drain to gate at tt (1.930 V in the idle run of `build/study/cause_rc/idle_tt`, against 1.880 V in `latch.py`'s column), and in the idle runs of the chosen selectors below mn1's drain to gate at tt, ss_cold and ss_hot, mp2's gate to body at ff_cold and mn2's drain to source at ff_hot.

| corner | onset (periods) | out at onset (V) | h2 - h1 at onset (V) | stress before onset (V) | x2.a / x2.b latched (V) | stress after 600 periods (V) |
|---|---|---|---|---|---|---|
| tt | 55 to 60 | 3.04 | 1.07 | 1.03 | 2.306 / 0.669 | 2.084 |
| ss_cold | 170 to 175 | 3.51 | 1.28 | 1.14 | 2.714 / 0.714 | 2.499 |
| ss_hot | 75 to 80 | 3.08 | 1.13 | 0.98 | 0.672 / 2.336 | 2.056 |
| ff_cold | 35 to 40 | 3.00 | 1.03 | 0.99 | 2.264 / 0.675 | 2.036 |
| ff_hot | 35 to 40 | 2.56 | 0.90 | 0.85 | 0.623 / 1.868 | 1.580 |

These are the runs of finding F3: at every corner the unloaded ladder latches within 200 periods of losing its load, on either side, and stays there. The stage voltage at the onset follows the threshold (0.90 V at ff_hot to 1.28 V at ss_cold), as the mechanism above says. Before the onset the idle stress is 0.85 to 1.14 V, so an idle ladder that did not latch would meet the 1.7 V target with room. Once latched, the stress creeps up by 35 to 72 mV over the rest of the 600 periods at every corner but ff_hot, where it eases by 15 mV, because the selector pairs pump each n-well up to the peak of its two nets and little pulls it down. At ss_cold this run reaches 2.50 V, 0.32 V over the idle row's 2.18 V, because the output climbed to 3.5 V before it latched: the idle row read from the table's latched row is not the worst latched state.

At ss_cold, in windows of ten periods: the pair is balanced up to period 160 (x2.a 1.825 V, x2.b 1.693 V, stress 1.14 V, out 3.52 V), parts in the next ten (2.318 and 1.125 V, 2.11 V) and is locked by period 200 (2.712 and 0.715 V, 2.42 V).

One period of the latched idle ladder at tt (`signoff sim signoff/rectifier.toml idle --corner tt`, extracted, the last period of the run, `latch.py period`), from t = 59 T in eighths:

| t | inp | x2.a | x2.b | h1a | h1b | h2a | h2b | v_gs mn1 | v_gs mn2 | v_sg mp1 | v_sg mp2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -0.018 | 0.703 | 2.226 | 0.563 | 1.038 | 1.873 | 2.324 | 1.663 | -0.335 | -0.353 | 1.621 |
| T/4 | 0.494 | 0.855 | 2.065 | 0.831 | 1.426 | 1.471 | 2.083 | 1.234 | -0.570 | -0.593 | 1.227 |
| T/2 | 0.016 | 0.625 | 2.266 | 0.763 | 0.919 | 1.962 | 2.166 | 1.503 | -0.294 | -0.305 | 1.541 |
| 5T/8 | -0.339 | 0.523 | 2.369 | 0.629 | 0.575 | 2.291 | 2.301 | 1.739 | -0.052 | -0.078 | 1.777 |
| 3T/4 | -0.491 | 0.502 | 2.402 | 0.525 | 0.612 | 2.244 | 2.390 | 1.876 | -0.110 | -0.158 | 1.888 |

mn1 and mp2 never drive less than 1.22 V, and mn2 and mp1 never more than -0.05 V, so in the latch a stays within 0.15 V of h1a and b within about 0.1 V of h2b all period. The two switches that are off see, in place of the drive, the antiphase swing of two halves (h1a - h1b for mn2, h2a - h2b for mp1) less the offset that the latch itself puts between those halves (0.33 V at tt), so the latch holds itself.

### Attempts on the idle stress

Each was run on the schematic of the sized ladder first, as a netlist edit of `sizing.py`, at tt, ss_cold and ff_hot: from the present latched idle rows (`--benches settle_aux3_idle`, up to 1,500 periods; a run that never settles voids and is read again with `latch.py rerun`), from the 50 kOhm rows with the load removed (`steady`, then `latch.py rerun --unload`), and at 50 kOhm (`steady`, `model_aux`). Results in `build/study/latch_sch`, `latch_f3`, `latch_rel`, `latch_eq`, `clamp`, `hcap`, `hcap1`, `hcap2` and `split1`.

| attempt | change | from the latched rows | from 50 kOhm, unloaded | at 50 kOhm |
|---|---|---|---|---|
| 1 | a 1 MOhm path between x2.a and x2.b, a resistor as the stand-in | at tt released after 700 periods and latched again 50 periods later, and so on: the output cycles between 2.44 and 3.01 V. A PMOS of W 0.42 um and L 2 um in a well of its own on the higher of a and b, gate on the deep n-well, cycles alike at tt; at L = 5 um no run settled and none was read again | not run | not run alone; with attempt 3 it took 0.2 point of PCE at tt (68.58 against 68.77 % with 10.8 pF a half) |
| 1b | the same at 100 and 300 kOhm | 100 kOhm holds a half-latch at tt (x2.a 1.0 to 1.1 V, x2.b 1.7 to 1.8 V, stress 1.70 to 1.73 V) and releases at ss_cold; 300 kOhm leaves ss_cold 0.36 V apart (1.506 and 1.868 V); no run at tt or ff_hot settled | not run | not run; at 100 kOhm the path's loss from a 0.9 V swing is about 4 uW, some 4 % of the output |
| 2 | a stack of two diode-connected PMOS (W 1 um, L 1 um; and W 0.42 um, L 4 um) from each upper half of stage 2 to the lower half on the same line, in the half's n-well | not run alone; with the 1 MOhm path it cycles as attempt 1 | latches at every corner tried (2.46 V at ss_cold); at tt and ff_hot the clamp then drains the latched ladder, and at ff_hot it cycles as in attempt 1 | PCE 48.47 %, 44.62 %, 38.00 % at tt, ss_cold, ff_hot (sized ladder 48.52, 44.58, 38.23) |
| 3 | 5.4 pF (three units of cap_mim_m3_1) from each of the four split halves to gnd | stays latched at tt and ss_cold | no latch at tt (stress 0.88 V) or ss_cold (0.91 V); latches at ff_hot (1.67 V). With 10.8 pF no latch at any of the three | PCE 66.4, 61.4, 57.5 % at tt, ss_cold, ff_hot; model_aux error 21.7, 17.3, 18.0, 26.0, 33.2 % at tt, ss_cold, ss_hot, ff_cold, ff_hot |
| 3 with 1 | attempts 3 and 1 together | released and settled balanced at all three corners (x2.a / x2.b 1.544 / 1.530 V at tt, 1.660 / 1.666 V at ss_cold, 1.343 / 1.440 V at ff_hot) | as attempt 3 | as attempt 3 |
| 4 | one or two split units in stage 1 only, or in stage 2 only (netlist edit; the compiler draws the split stages alike) | not run | latches at every corner tried | model_aux error at ff_hot 31.2 to 85.2 % |

The only change found that makes the latched state unstable is attempt 3 with attempt 1: capacitance from each split half to gnd, so that the half swings less than its pumped node and gives the stage-2 switches back part of the drive swing, which moves the onset past the idle operating point, and a high-value path between the stage-2 pumped nodes, which draws only while their means part and so takes the ladder out of an existing latch. It costs the model_aux row: equation 12 has no term for capacitance from a half to gnd, and its error rises to 21.7 % at tt and 33.2 % at ff_hot on the schematic. One unit (1.8 pF) on the lower halves alone, or on the upper halves alone, already takes the ff_hot error from 17.54 to 20.45 and 20.81 % on the schematic. The same change raises PCE by 10 to 19 points, the largest lever that these studies have found. It is not taken, because the model_aux row is met today and no row once met may be lost.

Analysis and these three attempts leave stress_idle out of reach in this unit with the model as it stands. It stays pending at 2.181 V at ss_cold in the CI run of fe719c8 (2.178 V in the study run of the chosen selectors below, from another extraction, and 2.180 V in the CI run of 87945f2). The idle rows of the table were not settled again, because no change releases the latch at every corner.

### The deep n-well at start-up, on the extracted ladder

From zero charge the first quarter period lifts h1b and h2b with inp through their split halves and pulls h1a and h2a down with inn. The p-well of mn2 in stage 2 sits on h1b, and the p-well of mn2 in stage 3 on h2b, so each rises over its deep n-well, which a selector pair holds at the higher of its two halves. A selector conducts only once the two halves are a threshold apart, and at ss_cold that takes most of the first eighth of a period. Until then the p-well diode itself charges the deep n-well. The first 16 ns at ss_cold (`signoff sim signoff/rectifier.toml startup --corner ss_cold`, extracted, tree 3305721, `latch.py start`):

| t (ns) | inp | h1a | h1b | x2.dnw | h1b - x2.dnw |
|---|---|---|---|---|---|
| 2 | 0.076 | -0.073 | 0.074 | 0.004 | 0.070 |
| 6 | 0.225 | -0.216 | 0.220 | 0.014 | 0.205 |
| 10 | 0.345 | -0.321 | 0.312 | 0.029 | 0.283 |
| 14 | 0.429 | -0.351 | 0.305 | 0.061 | 0.244 |
| 18 | 0.479 | -0.332 | 0.243 | 0.069 | 0.174 |

The selector pair barely lifts the deep n-well in the first quarter period (69 mV at 18 ns), and the bias peaks at 283.8 mV at 10.4 ns. Stage 3's deep n-well lags its p-well on h2b the same way (275.8 mV at 10.0 ns). The n-wells of the split halves are not the worst: the substrate rises at most 146 mV over them.

The deep n-well selectors are sized by `[upper.dnwell]` and `[last.dnwell]`, so each point below is a description the compiler draws, run extracted (`sizing.py --extracted --benches startup,model_aux`, tree 3305721; results in `build/study/startup_rc` and `build/study/startup_model`). Both deep n-wells take the same selectors unless the point says otherwise.

| point | deep n-well selectors a device | start-up bias ss_cold (mV) | other corners (mV) | model_aux ff_hot (%) |
|---|---|---|---|---|
| as sized | 1 finger, W 2.5 um, L 1 um | 283.8 | 224.9 tt, 223.9 ss_hot, 232.5 ff_cold, 168.4 ff_hot (CI run of 87945f2) | 17.45 (17.59 in CI) |
| dnw_f4 | 4 fingers, L 1 um | 271.6 | 213.8 ff_cold | |
| dnw_l0_35 | 1 finger, L 0.35 um | 234.8 | 156.3 ff_cold | 17.60 |
| dnw_l0_35_f2 | 2 fingers, L 0.35 um | 226.7 | 144.7 ff_cold | |
| dnw_l0_35_f4 | 4 fingers, L 0.35 um | 214.0 | 132.0 ff_cold | 18.09 |
| dnw_l0_35_f8 | 8 fingers, L 0.35 um | 204.0 | 114.6 tt | 18.31 |
| dnw_l0_35_f10 | 10 fingers, L 0.35 um | 201.0 | 166.4 ff_hot | 18.68 |
| dnw_l0_35_f12 | 12 fingers, L 0.35 um | 198.5 | 165.9 ff_hot | 19.56 |
| dnw_l0_35_f16 | 16 fingers, L 0.35 um | 195.8 | 112.4 tt, 115.8 ss_hot, 164.8 ff_hot | 20.13 |
| dnw_l0_35_f24 | 24 fingers, L 0.35 um | 192.7 | 113.5 ss_hot, 162.6 ff_hot | 21.69 |
| dnw_l0_5_f16 | 16 fingers, L 0.5 um | 229.1 | | 18.45 |
| dnw_l0_5_f24 | 24 fingers, L 0.5 um | | | 19.08 |
| dnw_upper16_last4 | 16 fingers in stage 2, 4 in stage 3, L 0.35 um | | 166.1 ff_hot | 19.30 |
| dnw_upper4_last16 | 4 fingers in stage 2, 16 in stage 3, L 0.35 um | | | 19.39 |

The short channel is what helps: at L = 1 um four fingers gain 12 mV, at L = 0.35 um one finger gains 49 mV. Width then gains less each time it doubles, because the selector cannot conduct before the halves are a threshold apart, whatever its width: with 16 fingers it turns on at 7 ns and the bias still peaks at 6.4 ns (195.8 mV). Every corner but ss_cold falls well under 180 mV with four fingers or more.

The stronger selectors cost model error at ff_hot: the figure rises with the selectors' width and passes 20 % between 12 and 16 fingers, while the start-up bias first meets its row at ss_cold with 12. Splitting the widths between the two deep n-wells does not escape it. With the same selectors in both, the two junctions stand within 1 mV of each other from four fingers at L = 0.35 um up, so the narrower pair sets the bias (about 214 mV with four fingers), while 16 fingers in one deep n-well and 4 in the other already take the model error to 19.3 and 19.4 %. The start-up runs of those two points, and of dnw_l0_5_f24, were stopped before they ended and give no figure. Twelve fingers are the one width that meets both rows, and the sizing takes them, 2.5 um each at L = 0.35 um, in both deep n-wells of every auxiliary-path ladder and stage cell. The margins are thin: 1.5 mV under the start-up row at ss_cold and about half a point under the model row at ff_hot, where the first unit's 18 % target is given up. The start-up figure comes from the first 7 ns of a start from zero, and the f8 point gave 204.0 mV in two runs on two extractions, so it does not move with the settling of the extracted netlist. The model figure does, by up to 0.2 point: 19.56 % in the sweep above and 19.35 % in the run of every bench below. The 180 mV target is missed at ss_cold.

### Figures after the second unit

The chosen selectors, every bench of the product at every corner, extracted (`sizing.py --points dnw_l0_35_f12 --benches steady,model_aux,idle,startup --extracted --jobs 6 --out build/study/dnw_f12`, and leakage at ff_hot, on the tree of commit 03bb0d2 with the point's description, which the next commit draws). heavy was not run there, because the point's folder holds no ccdd_conv3 for the 600 Ohm comparison; "The product ladder" has it from CI. The eight-finger point, run the same way, gave 204.0 mV at ss_cold, 18.34 % at ff_hot and 108.0 nA of leakage.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | before (CI run of 87945f2), worst |
|---|---|---|---|---|---|---|
| VCR | 4.701 | 3.916 | 4.675 | 4.724 | 4.071 | 3.907 at ss_cold |
| PCE (%) | 50.00 | 40.31 | 47.94 | 53.16 | 38.77 | 38.35 at ff_hot |
| model_aux error (%) | 2.16 | 14.27 | 6.87 | 1.50 | 19.35 | 17.59 at ff_hot |
| idle stress (V) | 1.930 | 2.178 | 1.945 | 1.958 | 1.935 | 2.180 at ss_cold |
| start-up bias (mV) | 113.5 | 198.5 | 116.9 | 117.7 | 165.9 | 283.8 at ss_cold |
| rise time (us) | 6.42 | 9.54 | 7.14 | 6.18 | 5.10 | 9.58 at ss_cold |

Reverse leakage at ff_hot fell from 149.1 to 108.5 nA. PCE rose at every corner, by 0.42 to 1.03 points, and the steady well bias fell from 67 to 80 mV to 37 to 45 mV, because the deep n-wells now follow their halves through each period instead of lagging them. The idle stress moves by at most 4 mV, since the stage-2 latch does not involve the deep n-wells. junction_startup is met at every corner and leaves the pending list; stress_idle stays on it.
