# Extraction loss

The drawn ccdd_aux3 loses much more to parasitic extraction than the baseline ccdd_conv3 does. At ss_cold its VCR falls from 3.683 on the schematic to 3.084 on the extracted netlist with R and C, and its PCE from 34.6 % to 27.5 %, under the 35 % row. Before the layout is changed, the loss has to be placed on the nets and device parameters that cause it. This study runs the steady bench of signoff on the extracted netlist edited one way at a time: the resistors of one net group shorted, all resistors shorted (C only), the junction parameters or the end dummies removed, and the parasitic capacitors between two net groups removed. It also estimates by hand the drive amplitude that the extracted drive mesh loses at the pump plates, and compares the estimate with what the short of that mesh recovers.

## Method

`signoff sim signoff/rectifier.toml steady --corner C --samples 0` is run once for each of tt and ss_cold, with and without `--schematic`. Signoff empties its folder on every call, so each run folder (`run.sp`, `cells.spice` and the waveforms) is copied away, with signoff's `.spiceinit`, before the next call. Every edit then runs in its own copy of the extracted run folder. `benches/study/netlist_edit.py` edits the copy's `cells.spice`, and `ngspice -b run.sp` runs the unchanged deck there, one thread a run. The deck starts from the table of settled values, runs in blocks of 20 periods until it has settled, up to 600 periods, and prints `periods`, `vcr`, `pce_pct` and `ripple_mv`. A run that exits non-zero or prints no vcr is listed as failed and gives no figure.

The editor works on the flat netlist that Magic writes. The base name of a net is its text before the first `__` (`x2_a__a_73481_n3002t54` is a piece of `x2_a`).

| group | nets by base name |
|---|---|
| drive | inp, inn |
| pumped | x\<k\>_a, x\<k\>_b |
| halves | h\<k\>a, h\<k\>b |
| out | out |
| gnd | gnd |
| wells | x\<k\>_nwa, x\<k\>_nwb, x\<k\>_dnw |
| all | every net |
| gates | not a net group: every resistor with an end on a node that is the gate terminal of some MOS |

| option | edit |
|---|---|
| `--scale-r GROUP=FACTOR` | multiplies every resistor of the group by FACTOR. A resistor in several given groups takes the product of their factors. FACTOR 0 drops the group's resistors and renames every piece of a group net to its base name, which carries the deck's `.ic`. For gates, FACTOR 0 joins the two ends of each gate resistor instead, under the base name where the joined nodes hold it. |
| `--drop-c A:B` | drops every parasitic capacitor (a C line) between a net of group A and a net of group B, in either order. A may equal B. |
| `--no-diffusion` | sets ad, as, pd and ps to 0 on every MOS |
| `--no-dummies` | drops every MOS whose drain, gate and source are on one base net |
| `--capacitance` | prints the parasitic capacitance by group pair and writes nothing |

A resistor left with both ends on one node by a short is dropped, and so is a capacitor. In ccdd_aux3 the short of gates drops 1495 resistors: the 720 with an end on a gate node, and 775 whose ends the joins put on one node. The editor refuses an unknown group, a factor that is not a finite number of at least 0, a group that matches no resistor (for `--scale-r`) or no net (for `--drop-c`), a pair with no capacitor between it, and an R or C line without two nodes and a number, or an X line without a model token. It names the file, the line or the group, exits with status 1 and leaves the output untouched. With scale 1 and no other option the output is the input, byte for byte. The tests are `tests/test_netlist_edit.py`, on the hand-written netlists in `tests/cases/netlist_edit/`.

The pairs of the capacitance edits are the ten largest of the C-only netlist, as the editor prints them. Two further edits remove every parasitic capacitor (`--drop-c all:all`), and every parasitic capacitor, the junction parameters and the dummies together (`c_only_bare`), to check that the C-only loss is fully accounted for.

| pair | capacitors | total (fF) |
|---|---|---|
| out:gnd | 4 | 3992.4 |
| drive:pumped | 48 | 2986.6 |
| drive:halves | 32 | 1107.4 |
| drive:gnd | 8 | 753.1 |
| gnd:wells | 24 | 212.8 |
| pumped:gnd | 24 | 161.5 |
| pumped:pumped | 12 | 139.1 |
| halves:gnd | 16 | 101.6 |
| halves:wells | 52 | 89.0 |
| pumped:halves | 64 | 86.9 |

Signoff's extracted netlist holds the same resistor and capacitor values at both corners. Only the kit's device models change with the corner, so the parasitic R and C of the extracted netlist do not follow the high R and C of ss_cold.

## Run

Every figure below comes from one run on 2026-12-25 of the tree at commit e0900f9, started from the root of the worktree by

```
JOBS=5 sh benches/study/extraction_loss.sh
```

It builds with `make`, writes every run folder under `build/study/extraction_loss/`, the table to `build/study/extraction_loss/results.txt` and the hand calculation of each corner to `drive_drop.txt` beside it. The run exited with status 0, and each of the 50 ngspice runs settled and printed its figures. The base and schematic runs repeat signoff's own runs of the same folders to every printed digit. A run with R took 80 to 224 s of one core, a C-only run 46 to 98 s and a schematic run 10 s.

## Results

The figures are the deck's VCR and PCE (%) at 0.5 V peak per side, 12.5 MHz and 50 kOhm, with the change against the base (R and C as extracted). The last column gives the periods that the run took at tt and ss_cold.

| edit | VCR tt | change | PCE tt | change | VCR ss_cold | change | PCE ss_cold | change | periods |
|---|---|---|---|---|---|---|---|---|---|
| schematic | 4.6310 | +0.3303 | 47.44 | +4.07 | 3.6827 | +0.5990 | 34.65 | +7.12 | 220, 300 |
| base | 4.3008 | | 43.37 | | 3.0836 | | 27.52 | | 180, 240 |
| short drive | 4.5648 | +0.2640 | 47.04 | +3.67 | 3.4080 | +0.3244 | 31.35 | +3.82 | 240, 300 |
| short pumped | 4.3265 | +0.0257 | 43.73 | +0.35 | 3.1091 | +0.0254 | 27.84 | +0.31 | 220, 300 |
| short halves | 4.2873 | -0.0135 | 43.05 | -0.33 | 3.0732 | -0.0105 | 27.27 | -0.26 | 180, 200 |
| short out | 4.3079 | +0.0071 | 43.48 | +0.11 | 3.0881 | +0.0044 | 27.59 | +0.06 | 200, 260 |
| short gnd | 4.3030 | +0.0022 | 43.41 | +0.04 | 3.0819 | -0.0017 | 27.50 | -0.02 | 180, 180 |
| short wells | 4.3014 | +0.0006 | 43.38 | +0.01 | 3.0835 | -0.0002 | 27.52 | 0.00 | 180, 240 |
| short gates | 4.3004 | -0.0004 | 43.25 | -0.12 | 3.0843 | +0.0006 | 27.42 | -0.10 | 160, 260 |
| C only (all R shorted) | 4.5848 | +0.2840 | 47.44 | +4.07 | 3.4234 | +0.3397 | 31.58 | +4.05 | 240, 300 |
| C only, no diffusion | 4.5977 | +0.2969 | 47.52 | +4.15 | 3.4653 | +0.3817 | 32.11 | +4.58 | 240, 300 |
| C only, no dummies | 4.6046 | +0.3038 | 47.63 | +4.26 | 3.4852 | +0.4016 | 32.41 | +4.89 | 240, 300 |
| C only, no diffusion, no dummies | 4.6166 | +0.3159 | 47.70 | +4.33 | 3.5259 | +0.4423 | 32.93 | +5.41 | 240, 300 |
| C only, drop out:gnd | 4.5847 | +0.2840 | 47.44 | +4.07 | 3.4235 | +0.3398 | 31.58 | +4.05 | 240, 300 |
| C only, drop drive:pumped | 4.5747 | +0.2739 | 47.64 | +4.27 | 3.4037 | +0.3200 | 31.32 | +3.79 | 240, 300 |
| C only, drop drive:halves | 4.5464 | +0.2457 | 47.13 | +3.76 | 3.4143 | +0.3306 | 31.77 | +4.24 | 240, 300 |
| C only, drop drive:gnd | 4.5849 | +0.2841 | 47.44 | +4.07 | 3.4235 | +0.3399 | 31.58 | +4.05 | 240, 300 |
| C only, drop gnd:wells | 4.6003 | +0.2995 | 47.64 | +4.26 | 3.4678 | +0.3841 | 32.23 | +4.71 | 240, 300 |
| C only, drop pumped:gnd | 4.5947 | +0.2939 | 47.56 | +4.19 | 3.4397 | +0.3561 | 31.80 | +4.27 | 240, 300 |
| C only, drop pumped:pumped | 4.6187 | +0.3179 | 47.84 | +4.47 | 3.4779 | +0.3942 | 32.32 | +4.80 | 240, 300 |
| C only, drop halves:gnd | 4.5801 | +0.2794 | 47.20 | +3.82 | 3.4212 | +0.3376 | 31.39 | +3.87 | 240, 300 |
| C only, drop halves:wells | 4.5760 | +0.2752 | 47.18 | +3.81 | 3.4063 | +0.3226 | 31.21 | +3.68 | 240, 300 |
| C only, drop pumped:halves | 4.5863 | +0.2856 | 47.29 | +3.92 | 3.4303 | +0.3466 | 31.53 | +4.00 | 240, 300 |
| C only, drop every capacitor | 4.5953 | +0.2945 | 47.05 | +3.67 | 3.5589 | +0.4753 | 32.99 | +5.47 | 220, 300 |
| C only, no capacitor, diffusion or dummy | 4.6310 | +0.3303 | 47.44 | +4.07 | 3.6690 | +0.5854 | 34.46 | +6.93 | 220, 300 |

The C-only edits read more easily against C only, whose loss to the schematic is 0.0462 in VCR and 0.00 points of PCE at tt, and 0.2593 and 3.07 points at ss_cold.

| edit on C only | VCR tt | PCE tt | VCR ss_cold | PCE ss_cold |
|---|---|---|---|---|
| no diffusion | +0.0129 | +0.07 | +0.0419 | +0.53 |
| no dummies | +0.0198 | +0.18 | +0.0618 | +0.83 |
| no diffusion, no dummies | +0.0319 | +0.26 | +0.1025 | +1.35 |
| drop pumped:pumped | +0.0339 | +0.40 | +0.0545 | +0.74 |
| drop gnd:wells | +0.0155 | +0.19 | +0.0444 | +0.66 |
| drop pumped:gnd | +0.0099 | +0.11 | +0.0163 | +0.22 |
| drop pumped:halves | +0.0015 | -0.16 | +0.0069 | -0.05 |
| drop out:gnd, drop drive:gnd | 0.0000 | 0.00 | +0.0001 | 0.00 |
| drop halves:gnd | -0.0047 | -0.25 | -0.0021 | -0.19 |
| drop halves:wells | -0.0088 | -0.26 | -0.0171 | -0.37 |
| drop drive:pumped | -0.0101 | +0.20 | -0.0197 | -0.26 |
| drop drive:halves | -0.0384 | -0.31 | -0.0091 | +0.19 |
| drop every capacitor | +0.0105 | -0.40 | +0.1355 | +1.42 |
| no capacitor, diffusion or dummy | +0.0462 | 0.00 | +0.2456 | +2.88 |

Every run at ss_cold with C only stopped at 300 periods, where the deck stops waiting for the drift to fall to 0.2 % of the ripple and the first settling test alone decides.

An earlier full run of the same command (2026-12-25, tree 71dc4a8 with a refusal message of the editor reworded, so without the last five edits of the C-only list) had its own extraction of the same layout. Its figures on C only and on the schematic agree with those above to every printed digit. Its runs with R are 0.005 to 0.007 higher in VCR (base 4.30754 and 3.08907, against 4.30077 and 3.08364), but the change of each edit against its own base agrees within 0.001. Magic names and orders the pieces of a net differently from one extraction to the next, so the absolute figures of a netlist with R carry that spread, and the differences between edits do not.

## Hand calculation of the drive drop

`benches/study/drive_drop.py` reads the base run folder of a corner. It takes the resistors of inp (72) and of inn (72) from `cells.spice` and reduces each mesh to the transfer resistances between its capacitor nodes, with the port held at 0 V. The plates of stage k's pump are the drive-side terminals of the six sky130_fd_pr__cap_mim_m3_1 units whose other terminal is x\<k\>_a (on inp) or x\<k\>_b (on inn). The current of every capacitor on the line (24 MIM units and 76 parasitic capacitors) is rebuilt from the saved node voltages, as C times the derivative of the voltage across it, with the unit MIM capacitance of the corner's kit parameters (1.818 pF at tt, 2.040 pF at ss_cold). The mesh is solved as an RC network, harmonic by harmonic over the last 20 periods, because the plates lag the port and currents taken from the port voltage alone do not match the measured one. The rebuilt currents agree with the saved i(vmp) and i(vmn) within 3.4 % rms. The test of the reduction (series, parallel, tied plates, a balanced bridge, and one pump behind 1 kOhm against its closed form) is `tests/test_drive_drop.py`.

The drop at a stage's plates is taken as the in-phase fundamental of the mean plate voltage below the port. The estimate rests on the following assumptions.

- Each stage adds about twice the amplitude at its pump plates, so a loss dV at the plates of both lines costs 2 dV at that stage, and the stages add in series.
- The amplitude lost at the split halves' plates is left out, because the rule above counts the pumps only.
- The top of each capacitor is at the voltage of its base node, so the resistance of the pumped nets is left out.

| stage, ss_cold | effective resistance inp, inn (Ohm) | own in-phase current inp, inn (mA) | drop from its own current (mV) | drop with every load (mV) |
|---|---|---|---|---|
| 1 | 2.29, 5.19 | 0.058, 0.055 | 0.13, 0.29 | 6.25, 6.31 |
| 2 | 62.5, 65.4 | 0.077, 0.080 | 4.79, 5.25 | 21.66, 21.92 |
| 3 | 159.1, 164.2 | 0.079, 0.071 | 12.53, 11.73 | 31.23, 31.15 |

The effective resistance is that from the port to the stage's six plates tied together. Most of the drop at stage 3 comes from the currents of the other loads on the line, which share the path from the port.

| corner | output lost (mV) | VCR lost, estimate | VCR recovered by the drive short | ratio | from the plate waveform | with the halves' plates |
|---|---|---|---|---|---|---|
| tt | 143.7 | 0.288 | 0.264 | 1.09 | 0.296 (1.12) | 0.490 (1.86) |
| ss_cold | 118.5 | 0.237 | 0.324 | 0.73 | 0.274 (0.85) | 0.404 (1.25) |

The estimate agrees with the VCR that the short of the drive group recovers within a factor of 2 at both corners, at 1.09 and 0.73 of it. The estimate from the plate waveform (half the loss of its peak-to-peak swing) also agrees. The variant that counts the split halves' plates as a second pump of their stage lands above the recovered figure, at 1.86 and 1.25 of it, so the recovered figure lies between the two readings.

## Where the loss sits

The R loss (C only against base) is 0.284 in VCR at tt and 0.340 at ss_cold. The drive mesh holds 93 % and 95 % of it. The resistance of the pumped nets costs 0.026 at both corners, and out, gnd, the wells and the gate resistors cost nothing that the runs resolve. Shorting the halves' resistance lowers the VCR by 0.010 to 0.014 at both corners, in both extractions, and this was not explained. The drive mesh places the last stage's plates about 160 Ohm from the port, behind a path that the other stages' plates and the split halves' plates share. This accounts for 31 mV of the drive amplitude at ss_cold, and the hand calculation gives the lost VCR within a factor of 2.

The C-only loss (schematic against C only) is small at tt (0.046) and is 0.259 in VCR and 3.07 points of PCE at ss_cold. Removing every parasitic capacitor, the junction parameters and the end dummies together gives the schematic figures exactly at tt and 0.014 under them at ss_cold, so these three account for the C-only loss. At ss_cold the junction parameters and the 32 end dummies together cost 0.103 in VCR and 1.35 points, and the parasitic capacitors together 0.136 and 1.42 points. Most of the capacitors' cost lies on the pumped nodes and the wells: the 139 fF between the pumped nodes of each stage (0.055), the 213 fF from the wells to gnd (0.044) and the 162 fF from the pumped nodes to gnd (0.016). The edge capacitance of the MIM arrays, between the drive and the pumped nodes or the split halves, adds to the pumps, so removing it lowers the VCR. The 3.99 pF from out to gnd and the 753 fF from the drive to gnd cost nothing.

With the drive group shorted, the extracted ladder reaches 3.408 and 31.35 % at ss_cold and 4.565 and 47.04 % at tt, within 0.02 in VCR and 0.4 points of the C-only figures.

## Not run

Only tt and ss_cold were run. The ff corners, ss_hot and the mismatch samples were not. The capacitance pairs beyond the ten largest (drive:drive, halves:halves, pumped:wells, pumped:out, drive:wells, drive:out, halves:out, wells:wells, out:wells) were not removed one at a time, only all at once. No edit combined a short of R with a C-only edit, no R group was scaled by a factor other than 0, and no edit of ccdd_conv3 was run. The hand calculation was made at the base run of each corner only.

## Layout changes

The attribution put the loss in the drive mesh, so the drive was redrawn with every device size and capacitor unit
count held (commit 5530d78).

- The pump and split arrays of every stage and ladder are drawn in rows: the inp plates in the lower row and the
  inn plates in the upper row. Neighbouring plates of a row are joined across their gap in met3, so each row is one
  met3 sheet on its drive line ("Drive sheets" in "Central cells of the stage"). The checkerboard gave every row
  both drive lines, and each plate reached the line only through a 0.6 um met2 bus in the channel.
- The tilers join the sheets across the gap between the pump and the split array of a stage and across the gaps
  between stages, so each drive line is one sheet along the stage row.
- In ccdd_aux3 the drive enters on the right. An 8 um met3 strap runs under the stage row's inp sheet and drops
  onto the last stage's inp sheet, and a second one takes inn round the right end of both rows ("Drive sheets and
  straps" in "Ladders"). The ports stand on the two straps. The inn strap widens the cell by 9.34 um, to
  91,449 um2.
- In ccdd_conv3 the ports stand on the joins of the sheets nearest the middle of the stage row.

signoff's drc (both decks), lvs and pex pass on every cell (`signoff run signoff/rectifier.toml --only
drc,lvs,pex`, 2026-12-25, tree 5530d78), and the compiler test
`drive_plates_of_a_ladder_share_one_met3_sheet_with_their_port` holds every plate of each drive line on one met3
sheet with its port.

The effective resistance from the port to the six plates of each pump, from `drive_drop.py` at ss_cold, fell as
follows (before: the run above, tree e0900f9; after: the run below, tree 2251422).

| stage | inp before (Ohm) | inp after (Ohm) | inn before (Ohm) | inn after (Ohm) |
|---|---|---|---|---|
| 1 | 2.29 | 0.85 | 5.19 | 1.25 |
| 2 | 62.5 | 0.39 | 65.4 | 0.79 |
| 3 | 159.1 | 0.04 | 164.2 | 0.44 |

In ccdd_conv3 a single drive plate was up to 117 Ohm from the inp port before and is at most 0.6 Ohm from either
port after, in the `signoff extract` netlists of commits 32ecd93 and 5530d78 reduced by a scratch script that was
not committed.

### Diffusion in the schematic

The junction parameters cost 0.042 in VCR and 0.53 points of PCE at ss_cold, a sixth of the C-only loss, so the
netlister now writes ad, as, pd and ps of every transistor from its drawn fingers (commit 8bc9759). A finger takes
half of a 0.28 um column between two gates (0.35 um2 and 2.78 um for a 2.5 um finger) and the whole of a 0.29 um
end column (0.725 um2 and 5.58 um), as Magic's extraction assigns them, and the fingers of a device are summed.
Over the 212 fingers of ccdd_aux3 the schematic's ad plus as is 130.5 um2 and pd plus ps is 1034.4 um, equal to the
sums over the non-dummy devices of the extracted netlist of 2026-12-25 (Magic names drain and source by its own
rule, so the two sides are not compared apart). signoff's lvs passes, since the kit's netgen set-up drops these
parameters. The schematic figures fall from 4.6310 and 47.44 % to 4.6172 and 47.30 % at tt, and from 3.6827 and
34.65 % to 3.6449 and 34.16 % at ss_cold, so the schematic now predicts that part of the layout.

### After the change

The same command was run again on the tree of commit 2251422, which holds the drive sheets, the diffusion
parameters and the table of settled values of the new layout, on 2026-12-25 (`JOBS=5 sh
benches/study/extraction_loss.sh build/study/extraction_loss_after`, pinned to six cores beside a two-core CI
run). All 50 runs settled. Selected edits:

| edit | VCR tt | PCE tt | VCR ss_cold | PCE ss_cold |
|---|---|---|---|---|
| schematic, with diffusion | 4.6172 | 47.30 | 3.6449 | 34.16 |
| base (R and C as extracted) | 4.5775 | 47.04 | 3.4397 | 31.67 |
| short drive | 4.5791 | 47.07 | 3.4431 | 31.71 |
| short pumped | 4.6022 | 47.54 | 3.4693 | 32.15 |
| C only | 4.5990 | 47.48 | 3.4577 | 31.94 |
| C only, no diffusion | 4.6116 | 47.55 | 3.4995 | 32.46 |
| C only, no dummies | 4.6182 | 47.66 | 3.5194 | 32.77 |
| C only, drop pumped:pumped | 4.6223 | 47.75 | 3.4953 | 32.45 |
| C only, drop gnd:wells | 4.6140 | 47.66 | 3.5021 | 32.59 |
| C only, drop every capacitor | 4.5952 | 47.05 | 3.5593 | 33.00 |
| C only, no capacitor, diffusion or dummy | 4.6310 | 47.44 | 3.6691 | 34.46 |

The base now stands above the targets of this unit, the C-only figures before the change (VCR 3.40 and PCE 31 %
at ss_cold, 4.55 and 47 % at tt), and above the C-only figures of the run above (3.4234 and 31.58 %, 4.5848 and
47.44 %). The drive short recovers 0.0016 in VCR at tt and 0.0033 at ss_cold, against 0.264 and 0.324 before.
`drive_drop.py` gives 0.0023 and 0.0019 for the same (1.42 and 0.56 of the recovered figures), a drop of about
1 mV at the plates. The R loss left (base against C only) is 0.021 and 0.018 in VCR, and the short of the pumped
nets alone recovers 0.025 and 0.030.

The C-only loss to the schematic with diffusion is 0.018 in VCR at tt and 0.187 at ss_cold, with 2.22 points of
PCE. The ladder still misses the pce row at ss_cold (at least 35 %).

At all five corners, the two-core `.ci/run` of commit 2251422 on 2026-12-25 gave VCR 3.440 to 4.619 and PCE
31.67 to 49.61 % on ccdd_aux3, against 3.090 to 4.331 and 27.62 to 44.84 % in the two-core run of 3e72cf7, and
VCR 3.543 to 3.937 and PCE 65.76 to 75.00 % on ccdd_conv3, against 3.364 to 3.834 and 62.08 to 72.76 % ("The
product ladder", section "Figures"). The conventional ladders take the same rows placement and sheets, and only
ccdd_conv3 is benched.

### Next levers

For the loss that remains at ss_cold, in order of what each edit recovers from C only:

| lever | what the edit recovers at ss_cold | change in the layout |
|---|---|---|
| end dummies | 0.062 in VCR, 0.83 points | each array's dummies have gate, drain and source on its rail, which is a split half for 16 of the 32 (the main PMOS of the split stages and the NMOS above them) and a pumped node for 12 (the auxiliary PMOS); a dummy gate on the well, or no dummies on those arrays, takes that gate capacitance off the swinging nets, and a dummy whose gate is on another net is a device that the schematic must then carry |
| wells to gnd | 0.044, 0.65 points | 213 fF from the selector-held n-wells and deep n-wells to the substrate, which the selectors must charge every period; smaller wells or stronger selectors |
| between the pumped nodes of a stage | 0.038, 0.51 points | 139 fF between a and b of each stage, the straps of the cross-coupled pairs running side by side; more spacing between the a and b straps and risers |
| resistance of the pumped nets | 0.030, 0.48 points (from the base) | wider straps and more vias from the switch rows to the top-plate buses |

Their gains, 2.47 points if they added, stay short of the 3.33 points of PCE that the pce row needs at ss_cold, so the sizing unit
(first sizing unit, "Sizing of ccdd_aux3 for PCE and the hand model") starts from this layout.
