# The product ladder

ccdd_aux3 is the three-stage auxiliary-path ladder: a split first stage, a split upper stage and a plain last
stage with six pump units and three split units of 30 x 30 um a half, and the stacked output reservoir inside
(90,066 um2). Its benches run on the netlist that signoff extracts with R and C, at 0.5 V peak per side,
12.5 MHz and every corner of the specification. The conventional ccdd_conv3 beside it is the baseline.

## Figures

Every extracted figure below is from the clean-clone `.ci/run` of commit 3e72cf7 on 2026-12-24, pinned to two
cores (`taskset -c 0,1`), whose spec check took 2,463 s; its run folders are
`build/signoff/rectifier/spec/BENCH/CORNER` of that clone. The schematic column is the topology study's three
reference stages at tt (`ref3`, "Topology study of the split-capacitor and auxiliary-path stages"), which has no
reservoir extraction and no junction devices. Repeated extractions of the same layout settle up to 0.19 % apart
in VCR (see "Runs in blocks" below), so a later run may differ from these figures in the third decimal.

| figure | schematic, tt | tt | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|---|
| VCR | 4.631 | 4.309 | 3.090 | 4.331 | 4.227 | 4.008 | vcr (at least 3.0): met |
| PCE (%) | 47.4 | 43.50 | 27.62 | 42.11 | 44.84 | 37.18 | pce (at least 35 %): missed at ss_cold |
| ripple (mV) | 9.15 | 9.06 | 6.78 | 8.27 | 10.12 | 10.79 | ripple (at most 20 mV): met |
| periods run by steady | | 200 | 280 | 200 | 200 | 140 | |
| rise time (us) | | 7.18 | 9.62 | 7.74 | 7.10 | 4.18 | rise (at most 50 us): met |
| periods run by startup | | 240 | 300 | 240 | 240 | 160 | |
| reverse leakage (nA) | | | | | | 111.2 | leakage (at most 200 nA, ff_hot only): met |
| ccdd_conv3 VCR | 3.946 | 3.797 | 3.364 | 3.747 | 3.834 | 3.682 | conv_vcr (stretch, at least 3.0): met |
| ccdd_conv3 PCE (%) | 73.1 | 70.53 | 62.08 | 68.81 | 72.76 | 65.58 | conv_pce (stretch, at least 35 %): met |
| ccdd_conv3 ripple (mV) | | 9.77 | 8.41 | 8.53 | 11.28 | 12.18 | conv_ripple (stretch, at most 20 mV): met |
| ccdd_conv3 rise time (us) | | 4.62 | 7.54 | 5.10 | 4.34 | 3.34 | conv_rise (stretch, at most 50 us): met |
| ccdd_conv3 reverse leakage (nA) | | | | | | 68.51 | conv_leakage (stretch, at most 200 nA): met |
| V_DN (mV) | | 180.5 | 146.0 | 197.2 | 168.1 | 169.3 | |
| V_DP (mV) | | 342.0 | 660.9 | 347.6 | 355.3 | 258.4 | |
| equation 12 (V) | | 2.4327 | 1.5795 | 2.3658 | 2.4296 | 2.7167 | |
| simulated V_DCN (V) | 2.315 | 2.1531 | 1.5433 | 2.1643 | 2.1119 | 2.0034 | |
| model error (%) | | 12.99 | 2.35 | 9.31 | 15.04 | 35.61 | model_aux (at most 20 %): missed at ff_hot |
| pump droop a stage (mV) | | 157.9 | 100.9 | 141.5 | 175.1 | 166.1 | |
| split-half droop a split stage (mV) | | 631.6 | 403.5 | 565.8 | 700.5 | 664.5 | |
| ccdd_conv3 model error (%) | | 20.25 | 19.52 | 18.24 | 22.75 | 25.02 | model_conv (at most 20 %): missed at tt, ff_cold and ff_hot |
| VCR at 600 Ohm | | 0.0947 | 0.0771 | 0.0963 | 0.0899 | 0.1106 | |
| ccdd_conv3 VCR at 600 Ohm | | 0.1051 | 0.0782 | 0.1062 | 0.0999 | 0.1195 | |
| gain at 600 Ohm (%) | | -9.97 | -1.46 | -9.28 | -10.05 | -7.46 | vcr_gain_600 (stretch, at least 15 %): missed |
| unloaded output (V) | | 2.896 | 3.269 | 2.897 | 2.909 | 2.840 | |

The model figures are those of model_aux, whose decks run 60 periods at the plan's settling test, so its V_DCN
sits 0.4 to 1.9 mV under the steady bench's. The stretch rows vcr_stretch (3.5) and pce_stretch (50 %) miss at
ss_cold and at every corner. The 40 mismatch samples of steady at tt gave VCR 4.299 to 4.312 and PCE 43.30 to
43.50 %, so vcr_mismatch and pce_mismatch are met (see "Mismatch" below). At 600 Ohm both ladders collapse to a
VCR near 0.1, and the product gives less than the baseline there.

PCE at ss_cold is the binding miss. It is the loss that the fourth review (finding E1) attributes to the drive
buses, and the unit on the extraction loss takes it first. The model_aux error follows the split-half droop,
which equation 12 leaves out. It is largest at ff_hot, where the unit capacitance is least.

## Device stress and well bias

From the same run.

| figure | bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| stress_v (V) | steady | 1.242 | 1.384 | 1.261 | 1.239 | 1.100 |
| stress_v (V) | idle | 1.970 | 2.248 | 1.979 | 1.982 | 1.991 |
| stress_v (V) | startup | 1.240 | 1.378 | 1.258 | 1.237 | 1.100 |
| junction_mv (mV) | steady | 80.2 | 54.1 | 79.0 | 79.3 | 84.9 |
| junction_mv (mV) | idle | 120.4 | 97.7 | 120.1 | 117.2 | 129.6 |
| junction_mv (mV) | startup | 237.7 | 289.3 | 237.4 | 244.4 | 180.4 |
| stress_mim_v (V) | idle | 2.917 | 3.276 | 2.913 | 2.926 | 2.907 |

stress_steady, stress_startup, junction_steady and junction_idle are met. stress_idle misses at every corner: the
unloaded ladder puts 1.97 to 2.25 V from the gate of a stage-2 main PMOS to its n-well, the latch that the
topology study found. The worst junction in steady state is a p-well of the last stage (vlb) over its deep
n-well, 54 to 85 mV forward.

junction_startup misses at four corners. At every corner the worst junction is stage 2's p-well on h1b over
stage 2's deep n-well, in the first period (6.8 to 10.4 ns after the start). The selector pair lifts that deep
n-well to the higher of h1a and h1b only once the drive has opened it, so the well lags while the split half
rises. The topology study saw the same at start-up (255 mV at ss_cold with the selector wells on the
schematic), and the third review's probes (stacked storage, selectors at L = 0.35 um) are the starting points
for the sizing unit.

## Start-up

The startup deck starts every node of ccdd_aux3 at 0 V, with the drive on from t = 0 and 50 kOhm on out. Its
final value is out in the corner's 50 kOhm row of `benches/settled.txt`, never the run's own tail. The deck runs
40 periods and then blocks of 20, and stops once out has crossed 90 % of the final value, the mean of the last
20 periods is within 0.5 % of it, and the last two windows of 20 periods agree by the steady bench's test
(0.2 % or 1 mV). Without the last test, a tail still rising would pass through a table value that is too low and
stop the run there. The cap is 1500 periods (120 us). A single time constant that crosses 90 % at 50 us needs
about 115 us to come within 0.5 %, so a cap just past 50 us would void a ladder that meets the row. A run that
has not crossed 90 %, or whose tail is off the table at the cap, prints no figure and is void, so the row
fails. conv_startup runs the same deck on ccdd_conv3.

The tests in `tests/test_decks.py` (class `Startup`) run the typed decks on stand-in ladders that charge in
closed form. They stop at the hand count, cases 0.45 % either side of the table stop and 0.55 % either side
print no figure, windows 2.197 and 2.248 mV apart (2.218 mV allowed) stop at 180 and 200 periods, a ladder
whose out never reaches 90 % prints no figure, and so does the third review's ladder with a 25 us time constant,
which crosses 90 % at 57.6 us and is still 0.85 % under the table at 120 us.

In the run above, the startup runs stopped after 160 to 300 periods, with their tails 0.03 to 0.23 % off the
table, and conv_startup after 140 to 260. The earlier deck of conv_startup ran 400 periods against its own
tail; it gave 4.62 and 7.58 us at tt and ss_cold, against 4.62 and 7.54 us here. The rise time was read again
from each corner's `startup.raw` and `conv_startup.raw` of the run above by
`benches/study/second_method.py --final`, which interpolates between the two samples of v(out) around 90 % of
the final value. It agreed with the printed figure to 0.00001 us at all ten runs, and its mean of the last 20
periods gave the printed distance from the table (0.197 % at tt).

## Leakage

The leakage deck holds out at 1.5 V at ff_hot. A first transient drives 50 periods at a largest step of T/200,
from starting values that share the 1.5 V evenly between the stages: each output rail at its share, each pumped
node halfway between its rails, each split n-well on its half and each deep n-well on the rail below. The run
ends at a zero crossing of both generators, with the cross-coupled pairs latched as the drive leaves them.
ngspice keeps one largest step for the whole of a transient, so the run after the stop is a second transient.
Every named net of the ladder is set by `.ic` to its voltage at the stop, the drive amplitude is set to zero,
and the step may grow to 0.5 us, a twentieth of the 10 us window. A dummy PWL source has a corner at each
window's end, so that a time point lies there, because ngspice's `meas avg` is off by up to a step where no
point lies at a window's end (the mean of a ramp over 4.5 us came out 11 % low in a scratch deck). The current
drawn from the hold source is read once two windows agree within 1 %, up to 10 windows.

In the run above the current settled after four windows at 111.2 nA (0.60 % between the last two), so the
leakage row is met. conv_leakage read 68.51 nA after three windows, against 68.50 nA from the earlier deck,
which ran one transient with a largest step of T/4 throughout.

The restart was compared with one transient at a largest step of T/200 throughout, its drive gated off after
50 periods. It ran on the netlist of a `signoff sim signoff/rectifier.toml leakage --samples 0` run on
2026-12-24, with signoff's `.spiceinit`, and took 278 s against 43 s.

| window after the stop | two transients (nA) | one transient at T/200 (nA) |
|---|---|---|
| 0 to 10 us | 189.6 | 163.4 |
| 10 to 20 us | 104.1 | 105.5 |
| 20 to 30 us | 110.3 | 111.0 |
| 30 to 40 us | 111.07 | 111.44 |

The read window agrees within 0.33 %. The first window differs, because the second transient starts from an
operating point with the named nets held, in which the other pieces of each net take their DC values.

Once the drive stops, vla equals vlb in each split stage, so both selector pairs of each deep n-well are off
and the well floats. The deck prints its voltage at the end of the run: 0.576 V for stage 2 and 1.136 V for
stage 3 in the run above (0.581 and 1.129 V in the single transient). The kit's extraction holds no well
diodes. The extracted ccdd_aux3 has 58 nfet and 154 pfet fingers and 100 MIM units, and no junction between a
deep n-well and its p-wells or the substrate, so the bench cannot show what a floating well draws. reverse_na
holds the channel and diffusion currents of the MOS devices only.

## Mismatch

The rows vcr_mismatch and pce_mismatch run 40 fixed-seed samples of steady at tt, each from the tt row of the
table, with the kit's `MC_MM_SWITCH` at 1 and signoff's seed equal to the sample's number. All 40 run on the
same extracted netlist as the nominal run. `benches/study/mismatch.py` reads the spread from the run's
`values.csv` and runs one sample again on its own, from a copy of its run folder with signoff's `.spiceinit`.
On the run above, with sample 1:

| figure | nominal tt | samples: least | greatest | mean | sigma | sample 1 in the run | sample 1 alone |
|---|---|---|---|---|---|---|---|
| VCR | 4.3087 | 4.29932 | 4.3122 | 4.30582 | 0.00325 | 4.30591 | 4.30591 |
| PCE (%) | 43.502 | 43.2984 | 43.4966 | 43.4147 | 0.0471 | 43.4171 | 43.4171 |

The samples spread by 0.30 % in VCR on one netlist, so mismatch is applied, and the sample alone gives the same
figures. Their mean sits 0.07 % under the nominal run because a sample stops at 60 periods on the plan's test,
while the corner run waited for the ripple (see "Runs in blocks"). The copy needs signoff's `.spiceinit`
(`ngbehavior=hsa` among its lines): without it, sample 7 of an earlier run gave VCR 4.30147 against 4.31053, while
nominal runs moved by at most 0.01 % (below).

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
sample keeps the first test, since no ripple row reads it. In the run of "Figures", the steady corners ran 140
to 280 periods and model_conv 100 to 200, and every idle, model_aux and heavy run settled in its first block.

The wait was added because a run from the table starts a few mV off its own settled state, for two reasons
found in scratch runs through `signoff sim` and ngspice on 2026-12-24:

- The extracted netlist is not the same from one extraction to the next. Its device values, its resistor and
  capacitor values and the net of every device terminal agree between extractions, so the difference lies in
  how the pieces of each net's resistor mesh connect, which was not compared further. ngspice gave the same
  figures for one netlist twice and for its lines in two shuffled orders (copies of a run folder, run without
  signoff's `.spiceinit`), but four extractions settled at tt at
  VCR 4.3008, 4.3027, 4.3067 and 4.3087 after 200 to 400 periods. With ngspice's `reltol` at 1e-4 two of them
  still settled at 4.3027 and 4.3067, and on one netlist 1e-4 and the default gave the same 4.3067.
- A start from the table sets only the named nets. The other pieces of each net come from the operating point at
  t = 0. So even the end state of a settled 400-period run, put back as the start of the same netlist, gave a
  first period whose mean was 3.3 mV under the settled mean. It recovered with a time constant of about 30
  periods; ss_cold recovers with about 49 (from the fall of the drift between windows).

With the first test alone, the drift left in the last window added about 0.6 mV to the ripple at 60 periods,
6 % of it (9.63 against 9.05 mV at tt in the run at commit 6cd790b). With the wait, the steady corners took
668 CPU-seconds in the six-core run at commit 3445204 against 164 in the run at commit 6cd790b, and model_conv
298 against 116.

A shortened run was compared with a run of 400 periods on the same extracted netlist: the run folder of a
`signoff sim signoff/rectifier.toml steady --samples 0` run on the benches of commit 3445204, copied and run again
by ngspice with its first block set to 400 periods. The copies were first run without the `.spiceinit` that
signoff gives ngspice (`ngbehavior=hsa` among its lines), and then again with it, which the table gives. With it,
tt gave the same figures to every printed digit, and ss_cold 3.08227, 27.5088 % and 6.749 mV against 3.08253,
27.5116 % and 6.752 mV without it. ss_cold is the corner that settles slowest: the drift between
windows fell by 0.66 every 20 periods, against 0.52 at tt and 0.32 at ff_hot, in 400-period runs of all five
corners (the steady deck of commit e05c65c with its first block set to 400, through `signoff sim`).

| corner | run | periods | VCR | PCE (%) | ripple (mV) |
|---|---|---|---|---|---|
| tt | steady | 180 | 4.30077 | 43.3719 | 9.039 |
| tt | the same netlist, 400 periods | 400 | 4.30079 | 43.3693 | 9.048 |
| | difference | | 0.0005 % | 0.006 % | 0.10 % |
| ss_cold | steady | 220 | 3.08222 | 27.5097 | 6.761 |
| ss_cold | the same netlist, 400 periods | 400 | 3.08227 | 27.5088 | 6.749 |
| | difference | | 0.002 % | 0.003 % | 0.18 % |

Both agree within the 0.2 % that the plan asks. A mismatch sample runs 60 periods at the first test. On one
netlist at tt (extraction 2350c2bf by the md5 of its `cells.spice`) that gave VCR 4.30446 and PCE 43.4026 %
against 4.30670 and 43.4647 % after 400 periods, 0.05 % and 0.14 %, also within 0.2 %, the same figures with
and without signoff's `.spiceinit`. The ripple of that
60-period run was 7.6 % high (9.753 against 9.063 mV), which no row reads.

A scratch copy of the design with the six pump units of every stage cut from 30 x 30 um to 9.5 x 9.5 um (0.100
of the area, the split units unchanged) was built with `make` and its steady bench run at tt by `signoff sim`, on
2026-12-24 from commit e05c65c, with the first settling test only. From the tt row (out at 2.148 V) the output
fell to 0.661 V, and the run settled after 380 periods: the last two windows differed by 1.216 mV against
1.322 mV allowed. It printed VCR 1.322, PCE 18.34 % and a ripple of 3.94 mV. The windows' means fell by 388, 251,
170 and 118 mV over the first 100 periods and by 2.3, 1.7 and 1.2 mV over the last 60, so this case settles well
before the cap of 600 periods. Run again with the steady deck that waits for the ripple
(up to 300 periods), it stopped at the same 380 periods with VCR 1.322, so the wait does not lengthen it. The
copy and its runs were not committed.

## Second method at tt

These figures are from the run at commit 6cd790b (eight cores). The heavy bench printed VCR 0.0944547 for
ccdd_aux3 and 0.105045 for ccdd_conv3, and 100 (0.0944547 - 0.105045) / 0.105045 = -10.082 %, the printed vcr_gain_pct (-10.0821). Equation 12 from the printed V_DN and V_DP gives
3 (1.5 - 0.18103 - 0.33943) - 0.5 = 2.4386 V, the printed model, and (2.4386 - 2.1515) / 2.1515 = 13.34 %
against the printed 13.348 % (rounded up from the unrounded drops). The idle stress at tt was read again by
loading `build/signoff/rectifier/spec/idle/tt/idle.raw` into ngspice without the stress script: the largest
|v(x2.a) - v(x2.nwb)|, the gate to body of x2.xmp2, is 1.96712 V at 63.61 ns, the printed stress_v and instant.
