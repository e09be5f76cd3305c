# The product ladder

ccdd_aux3 is the three-stage auxiliary-path ladder: a split first stage, a split upper stage and a plain last
stage with six pump units and three split units of 30 x 30 um a half, and the stacked output reservoir inside
(90,066 um2). Its benches run on the netlist that signoff extracts with R and C, at 0.5 V peak per side,
12.5 MHz and every corner of the specification. The conventional ccdd_conv3 beside it is the baseline.

## Figures

Every extracted figure below is from `signoff run signoff/rectifier.toml --only spec` on 2026-12-24 on six cores
(`taskset -c 2-7`, 821 s), run folders `build/signoff/rectifier/spec/BENCH/CORNER`, on the tree of commit 3445204.
The schematic column is the topology study's three reference stages at tt (`ref3`, "Topology study of the
split-capacitor and auxiliary-path stages"), which has no reservoir extraction and no junction devices. Repeated
extractions of the same layout settle up to 0.19 % apart in VCR (see "Runs in blocks" below), so a later run may
differ from these figures in the third decimal.

| figure | schematic, tt | tt | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|---|
| VCR | 4.631 | 4.307 | 3.088 | 4.329 | 4.224 | 4.006 | vcr (at least 3.0): met |
| PCE (%) | 47.4 | 43.47 | 27.58 | 42.08 | 44.79 | 37.15 | pce (at least 35 %): missed at ss_cold |
| ripple (mV) | 9.15 | 9.06 | 6.77 | 8.26 | 10.11 | 10.83 | ripple (at most 20 mV): met |
| periods run by steady | | 200 | 260 | 200 | 200 | 140 | |
| ccdd_conv3 VCR | 3.946 | 3.796 | 3.363 | 3.746 | 3.833 | 3.681 | conv_vcr (stretch, at least 3.0): met |
| ccdd_conv3 PCE (%) | 73.1 | 70.50 | 62.04 | 68.78 | 72.72 | 65.55 | conv_pce (stretch, at least 35 %): met |
| ccdd_conv3 ripple (mV) | | 9.76 | 8.41 | 8.52 | 11.27 | 12.18 | conv_ripple (stretch, at most 20 mV): met |
| V_DN (mV) | | 180.7 | 146.3 | 198.3 | 169.4 | 170.4 | |
| V_DP (mV) | | 339.0 | 660.1 | 345.5 | 354.0 | 256.5 | |
| equation 12 (V) | | 2.4410 | 1.5808 | 2.3684 | 2.4298 | 2.7195 | |
| simulated V_DCN (V) | 2.315 | 2.1522 | 1.5425 | 2.1635 | 2.1109 | 2.0029 | |
| model error (%) | | 13.42 | 2.48 | 9.47 | 15.11 | 35.78 | model_aux (at most 20 %): missed at ff_hot |
| pump droop a stage (mV) | | 157.8 | 100.8 | 141.4 | 175.0 | 166.1 | |
| split-half droop a split stage (mV) | | 631.3 | 403.3 | 565.6 | 700.2 | 664.3 | |
| ccdd_conv3 model error (%) | | 20.27 | 19.55 | 18.25 | 22.77 | 25.04 | model_conv (at most 20 %): missed at tt, ff_cold and ff_hot |
| VCR at 600 Ohm | | 0.0945 | 0.0769 | 0.0962 | 0.0897 | 0.1105 | |
| ccdd_conv3 VCR at 600 Ohm | | 0.1051 | 0.0781 | 0.1061 | 0.0998 | 0.1195 | |
| gain at 600 Ohm (%) | | -10.02 | -1.54 | -9.33 | -10.10 | -7.50 | vcr_gain_600 (stretch, at least 15 %): missed |
| unloaded output (V) | | 2.897 | 3.269 | 2.897 | 2.909 | 2.841 | |

The model figures are those of model_aux, whose decks run 60 periods at the plan's settling test, so its V_DCN
sits 0.3 to 1.5 mV under the steady bench's. The stretch rows vcr_stretch (3.5) and pce_stretch (50 %) miss at
ss_cold and at every corner. The 40 mismatch samples of steady at tt gave VCR 4.298 to 4.311 and PCE 43.27 to
43.47 %, so vcr_mismatch and pce_mismatch are met. At 600 Ohm both ladders collapse to a VCR near 0.1, and the
product gives less than the baseline there.

PCE at ss_cold is the binding miss. It is the loss that the fourth review (finding E1) attributes to the drive
buses, and the unit on the extraction loss takes it first. The model_aux error follows the split-half droop,
which equation 12 leaves out. It is largest at ff_hot, where the unit capacitance is least.

## Device stress and well bias

From the same run.

| figure | bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| stress_v (V) | steady | 1.239 | 1.383 | 1.258 | 1.239 | 1.101 |
| stress_v (V) | idle | 1.973 | 2.247 | 1.983 | 1.984 | 1.990 |
| junction_mv (mV) | steady | 80.4 | 54.4 | 79.3 | 79.6 | 85.0 |
| junction_mv (mV) | idle | 120.4 | 97.5 | 120.1 | 117.2 | 129.6 |
| stress_mim_v (V) | idle | 2.919 | 3.276 | 2.916 | 2.927 | 2.908 |

stress_steady, junction_steady and junction_idle are met. stress_idle misses at every corner: the unloaded
ladder puts 1.97 to 2.25 V from the gate of a stage-2 main PMOS to its n-well, the latch that the topology study
found. The worst junction in steady state is a p-well of the last stage (vlb) over its deep n-well, 54 to
85 mV forward.

## Method

The steady, idle, model and heavy decks are typed by `benches/decks.sh` and start from the corner's row of
`benches/settled.txt`, the node voltages at the start of a drive period at the end of a long run of the
extracted ladder (`benches/settle.sh`, which runs the settle benches through `signoff sim`, 400 periods and a
settling test of 0.05 % or 0.25 mV). A deck finds its row from the kit's oxide corner and the temperature.

V_DN and V_DP are read by `hue-ladder model` off the waveforms that the model deck writes: for each half, the
rail at the instant of the pumped node's least and greatest value in the last window, averaged over both halves
of every stage.

### Runs in blocks

Every deck runs 60 periods, then blocks of 20 until the means of the last two windows of 20 periods agree within
0.2 % or 1 mV, up to 600 periods, and voids at the cap. The corner runs of steady and model_conv, whose ripple the
rows ripple and conv_ripple read, also wait until that drift is at most 0.2 % of the last window's peak-to-peak,
up to 300 periods; from there the first test alone decides, so that a slow run, such as a planted fault, is
never voided by the wait. The deck tells a corner run from a mismatch sample by the kit's `MC_MM_SWITCH`, and a
sample keeps the first test, since no ripple row reads it. In the run above, the steady corners ran 140 to 260 periods and model_conv
100 to 200. Every other run settled in its first block.

The wait was added because a run from the table starts a few mV off its own settled state, for two reasons
found in scratch runs through `signoff sim` and ngspice on 2026-12-24:

- The extracted netlist is not the same from one extraction to the next. Its device values, its resistor and
  capacitor values and the net of every device terminal agree between extractions, so the difference lies in
  how the pieces of each net's resistor mesh connect, which was not compared further. ngspice gives the same
  figures for one netlist twice and for its lines in two shuffled orders, but four extractions settled at tt at
  VCR 4.3008, 4.3027, 4.3067 and 4.3087 after 200 to 400 periods. With ngspice's `reltol` at 1e-4 two of them
  still settled at 4.3027 and 4.3067, and on one netlist 1e-4 and the default gave the same 4.3067.
- A start from the table sets only the named nets. The other pieces of each net come from the operating point at
  t = 0. So even the end state of a settled 400-period run, put back as the start of the same netlist, gave a
  first period whose mean was 3.3 mV under the settled mean. It recovered with a time constant of about 30
  periods; ss_cold recovers with about 49 (from the fall of the drift between windows).

With the first test alone, the drift left in the last window added about 0.6 mV to the ripple at 60 periods,
6 % of it (9.63 against 9.05 mV at tt in the run at commit 6cd790b). With the wait, the steady corners took
668 CPU-seconds in the run above against 164 in the run at commit 6cd790b, and model_conv 298 against 116.

A shortened run was compared with a run of 400 periods on the same extracted netlist: the run folder of a
`signoff sim signoff/rectifier.toml steady --samples 0` run on the benches of commit 3445204, copied and run again
by ngspice with its first block set to 400 periods. ss_cold is the corner that settles slowest: the drift between
windows fell by 0.66 every 20 periods, against 0.52 at tt and 0.32 at ff_hot, in 400-period runs of all five
corners (the steady deck of commit e05c65c with its first block set to 400, through `signoff sim`).

| corner | run | periods | VCR | PCE (%) | ripple (mV) |
|---|---|---|---|---|---|
| tt | steady | 180 | 4.30077 | 43.3719 | 9.039 |
| tt | the same netlist, 400 periods | 400 | 4.30079 | 43.3693 | 9.048 |
| | difference | | 0.0005 % | 0.006 % | 0.10 % |
| ss_cold | steady | 220 | 3.08222 | 27.5097 | 6.761 |
| ss_cold | the same netlist, 400 periods | 400 | 3.08253 | 27.5116 | 6.752 |
| | difference | | 0.010 % | 0.007 % | 0.13 % |

Both agree within the 0.2 % that the plan asks. A mismatch sample runs 60 periods at the first test. On one
netlist at tt (extraction 2350c2bf by the md5 of its `cells.spice`) that gave VCR 4.30446 and PCE 43.4026 %
against 4.30670 and 43.4647 % after 400 periods, 0.05 % and 0.14 %, also within 0.2 %. The ripple of that
60-period run was 7.6 % high (9.753 against 9.063 mV), which no row reads.

A scratch copy of the design with the six pump units of every stage cut from 30 x 30 um to 9.5 x 9.5 um (0.100
of the area, the split units unchanged) was built with `make` and its steady bench run at tt by `signoff sim`, on
2026-12-24 from commit e05c65c, with the first settling test only. From the tt row (out at 2.148 V) the output
fell to 0.661 V, and the run settled after 380 periods: the last two windows differed by 1.216 mV against
1.322 mV allowed. It printed VCR 1.322, PCE 18.34 % and a ripple of 3.94 mV. The windows' means fell by 388, 251,
170 and 118 mV over the first 100 periods and by 2.3, 1.7 and 1.2 mV over the last 60, so the cap of 600 periods
this case settles well before the cap of 600 periods. Run again with the steady deck that waits for the ripple
(up to 300 periods), it stopped at the same 380 periods with VCR 1.322, so the wait does not lengthen it. The
copy and its runs were not committed.

## Second method at tt

These figures are from the run at commit 6cd790b (eight cores). The heavy bench printed VCR 0.0944547 for
ccdd_aux3 and 0.105045 for ccdd_conv3, and 100 (0.0944547 - 0.105045) / 0.105045 = -10.082 %, the printed vcr_gain_pct (-10.0821). Equation 12 from the printed V_DN and V_DP gives
3 (1.5 - 0.18103 - 0.33943) - 0.5 = 2.4386 V, the printed model, and (2.4386 - 2.1515) / 2.1515 = 13.34 %
against the printed 13.348 % (rounded up from the unrounded drops). The idle stress at tt was read again by
loading `build/signoff/rectifier/spec/idle/tt/idle.raw` into ngspice without the stress script: the largest
|v(x2.a) - v(x2.nwb)|, the gate to body of x2.xmp2, is 1.96712 V at 63.61 ns, the printed stress_v and instant.
