# The product ladder

ccdd_aux3 is the three-stage auxiliary-path ladder: a split first stage, a split upper stage and a plain last
stage with six pump units and three split units of 30 x 30 um a half, and the stacked output reservoir inside
(91,449 um2). Each NMOS is four fingers of 2.5 um (W = 10 um), each main PMOS sixteen and each auxiliary PMOS
eight, all at L = 1 um, and each deep n-well selector twelve fingers of 2.5 um at L = 0.35 um, the sizes chosen in
"Sizing of the product ladder". Its benches run on the netlist that
signoff extracts with R and C, at 0.5 V peak per side, 12.5 MHz and every corner of the specification. The
conventional ccdd_conv3 beside it is the baseline.

## Figures

Every extracted figure below is from the clean-clone `.ci/run` of commit fe719c8 on 2026-12-25, pinned to six
cores (`taskset -c 2-7`) beside the two-core run of the same commit on cores 0 and 1, whose spec check took
1,349 s; its run folders are
`build/signoff/rectifier/spec/BENCH/CORNER` of that clone. The column "worst before" gives the worst figure of
the two-core run of commit 2251422, the drawn ladder before the sizing (NMOS of eight fingers, auxiliary PMOS of
four). Repeated extractions of the same layout settle up to 0.19 % apart in VCR (see "Runs in blocks" below), so
a later run may differ from these figures in the third decimal.

| figure | worst before | tt | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|---|
| VCR | 3.440 | 4.701 | 3.916 | 4.675 | 4.724 | 4.071 | vcr (at least 3.0): met |
| PCE (%) | 31.67 | 50.00 | 40.32 | 47.94 | 53.16 | 38.77 | pce (at least 35 %): met |
| ripple (mV) | 12.97 | 11.61 | 9.55 | 10.78 | 12.62 | 14.33 | ripple (at most 20 mV): met |
| periods run by steady | | 180 | 280 | 200 | 180 | 140 | |
| rise time (us) | 9.58 | 6.42 | 9.54 | 7.14 | 6.18 | 5.10 | rise (at most 50 us): met |
| periods run by startup | | 220 | 300 | 220 | 200 | 180 | |
| reverse leakage (nA) | 112.9 | | | | | 108.5 | leakage (at most 200 nA, ff_hot only): met |
| ccdd_conv3 VCR | 3.543 | 3.902 | 3.543 | 3.854 | 3.937 | 3.765 | conv_vcr (stretch, at least 3.0): met |
| ccdd_conv3 PCE (%) | 65.76 | 72.49 | 65.76 | 70.65 | 75.00 | 66.97 | conv_pce (stretch, at least 35 %): met |
| ccdd_conv3 ripple (mV) | 13.38 | 10.83 | 9.37 | 9.46 | 12.42 | 13.38 | conv_ripple (stretch, at most 20 mV): met |
| ccdd_conv3 rise time (us) | 7.14 | 4.30 | 7.14 | 4.78 | 4.10 | 3.18 | conv_rise (stretch, at most 50 us): met |
| ccdd_conv3 reverse leakage (nA) | 68.76 | | | | | 68.75 | conv_leakage (stretch, at most 200 nA): met |
| V_DN (mV) | | 254.1 | 206.7 | 285.5 | 223.9 | 258.6 | |
| V_DP (mV) | | 313.1 | 568.2 | 323.1 | 310.9 | 264.9 | |
| equation 12 (V) | | 2.2984 | 1.6752 | 2.1743 | 2.3955 | 2.4294 | |
| simulated V_DCN (V) | | 2.3493 | 1.9560 | 2.3361 | 2.3606 | 2.0356 | |
| model error (%) | 28.19 | 2.16 | 14.36 | 6.93 | 1.48 | 19.35 | model_aux (at most 20 %): met |
| pump droop a stage (mV) | | 172.3 | 127.8 | 152.7 | 195.8 | 168.8 | |
| split-half droop a split stage (mV) | | 689.1 | 511.4 | 610.8 | 783.0 | 675.2 | |
| ccdd_conv3 model error (%) | 21.00 | 16.27 | 14.98 | 14.16 | 19.02 | 21.02 | model_conv (at most 20 %): missed at ff_hot |
| VCR at 600 Ohm | | 0.1021 | 0.0857 | 0.1044 | 0.0968 | 0.1121 | |
| ccdd_conv3 VCR at 600 Ohm | | 0.1146 | 0.0865 | 0.1166 | 0.1080 | 0.1286 | |
| gain at 600 Ohm (%) | -10.05 | -10.87 | -0.85 | -10.43 | -10.38 | -12.84 | vcr_gain_600 (stretch, at least 15 %): missed |
| unloaded output (V) | | 2.912 | 3.277 | 2.914 | 2.923 | 2.833 | |

The model figures are those of model_aux, whose decks run 60 periods at the plan's settling test, so its V_DCN
sits up to 0.6 mV under the steady bench's. The stretch row vcr_stretch (3.5) is met at every corner now, and
pce_stretch (50 %) is met at tt and ff_cold. The 40 mismatch samples of steady at tt gave VCR 4.693 to 4.703 and
PCE 49.79 to 50.01 %, so vcr_mismatch and pce_mismatch are met. At 600 Ohm both ladders collapse to a VCR near 0.1,
and the product is behind the baseline at every corner.

The sizing took the figures at every corner as follows. The "before" figures are from the two-core run of
2251422, the "after" figures from the run of this section.

| figure | | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| VCR | before | 4.577 | 3.440 | 4.619 | 4.516 | 4.130 |
| | after | 4.687 | 3.907 | 4.665 | 4.707 | 4.083 |
| PCE (%) | before | 47.04 | 31.67 | 45.03 | 49.61 | 40.03 |
| | after | 49.07 | 39.80 | 47.13 | 52.13 | 38.35 |
| ripple (mV) | before | 10.30 | 7.77 | 9.51 | 11.42 | 12.97 |
| | after | 11.56 | 9.48 | 10.74 | 12.55 | 14.32 |
| model_aux error (%) | before | 5.81 | 6.84 | 1.63 | 7.65 | 28.19 |
| | after | 2.75 | 14.87 | 7.74 | 0.87 | 17.59 |

Halving the NMOS raised PCE at ss_cold by 6.5 points and the auxiliary PMOS added 1.7 more, while ff_hot lost
1.7 points of PCE. The model_aux error at ff_hot fell because the narrower NMOS shows a larger forward drop,
which equation 12 carries, while the output at ff_hot stayed near 2.04 V. The larger halves of the study's runs
lower that error too, more steeply than their droop I_L T / Cs would, so the droop alone does not explain it
("Sizing of the product ladder"). The targets of the sizing unit (PCE at least 37 %, VCR at least 3.3 and
model_aux at most 18 % at every corner) are met, with model_aux 0.41 points inside its target at ff_hot.

## Device stress and well bias

From the same run.

| figure | bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| stress_v (V) | steady | 1.336 | 1.463 | 1.351 | 1.332 | 1.179 |
| stress_v (V) | idle | 1.929 | 2.181 | 1.943 | 1.958 | 1.931 |
| stress_v (V) | startup | 1.336 | 1.462 | 1.350 | 1.331 | 1.177 |
| junction_mv (mV) | steady | 42.5 | 44.8 | 44.2 | 41.6 | 36.9 |
| junction_mv (mV) | idle | 116.5 | 58.8 | 122.2 | 108.8 | 77.4 |
| junction_mv (mV) | startup | 113.5 | 198.5 | 116.9 | 117.7 | 165.9 |
| stress_mim_v (V) | idle | 2.917 | 3.279 | 2.918 | 2.927 | 2.852 |

stress_steady, stress_startup, junction_steady and junction_idle are met. stress_idle misses at every corner. The
unloaded ladder sits in the stage-2 latch, and the worst pair is across its parted pumped nodes (mn1's drain to gate
at tt and ss_cold). "Sizing of the product ladder", section "Second unit", shows the latch forming on the extracted
ladder within 200 periods of losing the load at every corner, and finds no change that releases it at every
corner while model_aux holds. The idle rows of the table stay latched.

junction_startup is met at every corner. The worst junction is stage 2's p-well on h1b over stage 2's deep n-well
in the first eighth of the first period at ss_cold, with stage 3's p-well on h2b within 1 mV of it: a selector
pair lifts its deep n-well only once the two halves are a threshold apart, and until then the p-well diode charges
the well. The second sizing unit gave both deep n-wells selectors of twelve fingers at L = 0.35 um (one finger at
L = 1 um before), which took the worst figure from 283.8 to 198.5 mV at ss_cold and every other corner under
170 mV. The margin is 1.5 mV, and the 180 mV target is missed at ss_cold. Wider selectors take model_aux at
ff_hot past its row.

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

In the run of "Figures", the startup runs stopped after 180 to 300 periods, with their tails 0.03 to 0.28 % off
the table, and conv_startup after 140 to 240. In the two-core run of 2251422, before the sizing, they stopped
after 140 to 300 periods, with their tails 0.01 to 0.44 % off the table. In the two-core run of 3e72cf7 they stopped after 160 to 300
periods, with their tails 0.03 to 0.23 % off the table, and conv_startup after 140 to 260. The earlier deck of conv_startup ran 400 periods against its own
tail; it gave 4.62 and 7.58 us at tt and ss_cold, against 4.62 and 7.54 us here. The rise time was read again
from each corner's `startup.raw` and `conv_startup.raw` of the run of 3e72cf7 by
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

In the run of "Figures" the current read 108.5 nA, so the leakage row is met; the window count and drift that
this run printed are not at hand. The two-core run of 2251422, before the sizing, settled after four windows at
112.9 nA (0.06 % between the last two), and the two-core run of 3e72cf7, before the drive sheets, after four
windows at 111.2 nA (0.60 %). conv_leakage read 68.75 nA in the run of "Figures". In the run of 3e72cf7 it read
68.51 nA after three windows, against 68.50 nA in the run of 2026-12-23 recorded with 22865c8 ("Baseline: the
conventional three-stage ladder", section "Start-up, leakage and the unloaded ladder"), whose earlier deck ran one
transient with a largest step of T/4 throughout.

The restart was compared with one transient at a largest step of T/200 throughout, its drive gated off after
50 periods. It ran on the netlist of a `signoff sim signoff/rectifier.toml leakage --samples 0` run of the ladder
of 3e72cf7 on 2026-12-24, with signoff's `.spiceinit`, and took 278 s against 43 s.

| window after the stop | two transients (nA) | one transient at T/200 (nA) |
|---|---|---|
| 0 to 10 us | 189.6 | 163.4 |
| 10 to 20 us | 104.1 | 105.5 |
| 20 to 30 us | 110.3 | 111.0 |
| 30 to 40 us | 111.07 | 111.44 |

The read window agrees within 0.33 %. The first window differs, because the second transient starts from an
operating point with the named nets held, in which the other pieces of each net take their DC values.

Once the drive stops, vla equals vlb in each split stage, so both selector pairs of each deep n-well are off
and the well floats. The deck prints its voltage at the end of the run. What the run of "Figures" printed is not
at hand. The six-core run of 87945f2, whose selectors were one finger at L = 1 um, printed 0.427 V for stage 2 and
1.023 V for stage 3, the run of 2251422 0.553 and 1.100 V, and the run of 3e72cf7 0.576 and 1.136 V (0.581 and
1.129 V in the single transient). The kit's extraction holds no well diodes. The
extracted ccdd_aux3 of 2251422 had 58 nfet and 154 pfet fingers and 100 MIM units, and no junction between a deep
n-well and its p-wells or the substrate, so the bench cannot show what a floating well draws. reverse_na holds
the channel and diffusion currents of the MOS devices only.

## Mismatch

The rows vcr_mismatch and pce_mismatch run 40 fixed-seed samples of steady at tt, each from the tt row of the
table, with the kit's `MC_MM_SWITCH` at 1 and signoff's seed equal to the sample's number. All 40 run on the
same extracted netlist as the nominal run. `benches/study/mismatch.py` reads the spread from the run's
`values.csv` and runs one sample again on its own, from a copy of its run folder with signoff's `.spiceinit`.
On the run of "Figures" (sample 1 run again alone on 2026-12-25), on the two-core run of 2251422, before the
sizing, and on the two-core run of 3e72cf7, before the drive sheets, with sample 1:

| run | figure | nominal tt | samples: least | greatest | mean | sigma | sample 1 in the run | sample 1 alone |
|---|---|---|---|---|---|---|---|---|
| 87945f2 | VCR | 4.68728 | 4.68088 | 4.69012 | 4.68604 | 0.00198 | 4.68737 | 4.68737 |
| 87945f2 | PCE (%) | 49.0746 | 48.9549 | 49.1321 | 49.0379 | 0.0459 | 49.0866 | 49.0866 |
| 2251422 | VCR | 4.57748 | 4.57101 | 4.58041 | 4.57631 | 0.00251 | 4.57622 | 4.57622 |
| 2251422 | PCE (%) | 47.040 | 46.9168 | 47.0701 | 47.0025 | 0.0368 | 47.0021 | 47.0021 |
| 3e72cf7 | VCR | 4.3087 | 4.29932 | 4.3122 | 4.30582 | 0.00325 | 4.30591 | 4.30591 |
| 3e72cf7 | PCE (%) | 43.502 | 43.2984 | 43.4966 | 43.4147 | 0.0471 | 43.4171 | 43.4171 |

The samples spread by 0.20 % in VCR on one netlist (0.21 % before the sizing and 0.30 % before the drive sheets),
so mismatch is applied, and the sample alone gives the same figures. Their mean sits 0.03 % under the nominal run
(0.03 % before the sizing and 0.07 % before the drive sheets) because a sample stops at 60 periods on the plan's test,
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
sample keeps the first test, since no ripple row reads it. From commit 99ac81d a sample also steps at T/50
instead of T/200, the first lever of "CI budget" (section "Second sizing unit"), which moved VCR and PCE by at
most 0.07 % against T/200 on the netlists of 0ea0014. In the run of "Figures", from the rows settled before the
deep n-well selectors changed, the steady corners ran 140 to 280 periods and model_conv 100 to 160 (140 to 280
and 100 to 200 in the run of 3e72cf7); from the rows settled again, the steady corners ran 140 to 220 periods
in the two-core run of 99ac81d. Every idle, model_aux and heavy run settled in its first block.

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
