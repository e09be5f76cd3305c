# CI budget

The whole of CI must end within 60 minutes on a two-core machine. The plan set a first budget per step, and asked
for it to be rewritten from the first extracted ladder. ccdd_conv3 is that ladder. This page gives what CI costs
now, what one extraction and one transient of ccdd_conv3 cost, and the budget for the benches that follow from
them.

## Measured runs

All runs are from 2026-12-23 on one machine with 8 cores. Two-core figures were taken by pinning the whole run to
two cores with `taskset -c 0,1`. Every ngspice run used one thread and was pinned to a core of its own.

| run | what | wall time | size |
|---|---|---|---|
| `.ci/run` on a clean clone, empty HOME, two cores | all of `make check` | 109 s | 15 cells |
| the same run, cargo | release build of the compiler from nothing | 35 s | |
| the same run, cargo | test build and 20 tests | 3 s | |
| the same run, own tests | guard-ring, reference and pending-history tests | 13 s | 44 tests |
| the same run, signoff | drc, lvs, pex and faults, as signoff reports them (they overlap) | 12, 15, 22 and 31 s | 15 cells, 4 faults |
| `hue-ladder build`, eight cores | ccdd_conv2 to ccdd_conv4 | 0.1 s | |
| `signoff extract signoff/rectifier.toml ccdd_conv3`, eight cores | extraction with R and C | 10.7 s | 248 devices, 4,398 resistors, 239 capacitors |
| the same with `parasitics = "c"` (scratch configuration) | extraction with C only | 2.6 s | 248 devices, 60 capacitors |

One transient of the extracted ccdd_conv3 was run in a scratch deck outside CI. It drives inp and inn with sines of
0.5 V peak in antiphase at 12.5 MHz, each behind 25 Ohm, loads out with 50 kOhm, starts from `.ic` values of 1.9,
0.65 and 1.3 V on out, n1 and n2, and runs 20 us at tt with the models of `make study-models`. The maximum time
step is T/400 (0.2 ns) unless the table says otherwise.

| netlist | solver | maximum step | simulated | wall time | rate |
|---|---|---|---|---|---|
| R and C | ngspice's default | T/400 | 20 us | 720 s, while other runs shared the machine | |
| R and C | KLU (`.options klu`) | T/400 | 20 us | 276 s | 13.8 s per us |
| C only | ngspice's default | T/400 | 20 us | 136 s | 6.8 s per us |
| C only | KLU | T/400 | 20 us | 100 s | 5.0 s per us |
| R and C | KLU | T/400 | 2 us | 30.4 s | |
| R and C | KLU | T/200 | 2 us | 19.3 s | |

KLU and the default solver gave the same mean output, n1 and ripple to seven digits. The T/200 step moved the
mean output by 22 uV and the ripple by 0.1 % over the 2 us run, and took 0.64 of the time. The R and C netlist
is about 4.6 times slower than the 60 s for 20 us that the plan assumed for an RC stand-in of 1,000 nodes. Most
of its resistors sit on the nets with large via arrays: n1 (968), n2 (923), out (722) and gnd (542).

The runs also gave a first figure, which is not a bench result, because the deck checks no settling. Over the last
20 periods the mean output was 1.898 V on the R and C netlist and 1.958 V on the C-only netlist, with 9.8 and
9.1 mV of ripple.

### ccdd_aux3 beside ccdd_conv3

On 2026-12-24 both ladders were extracted again from the same tree on the same 8-core machine.

| run | what | wall time | size |
|---|---|---|---|
| `signoff extract signoff/rectifier.toml ccdd_aux3`, eight cores | extraction with R and C | 10.5 s | 312 devices, 5,619 resistors, 432 capacitors |
| `signoff extract signoff/rectifier.toml ccdd_conv3`, eight cores | extraction with R and C | 11.8 s | 248 devices, 4,398 resistors, 239 capacitors |

The devices are 212 transistor fingers and 100 MIM units in ccdd_aux3, against 156 and 92 in ccdd_conv3.

One steady transient of each extracted netlist was then run at the same time, each pinned to a core of its own.
The runs follow the rules of the bench plan: KLU, 200 periods (16 us), a maximum step of T/200 (0.4 ns), one
thread, and the tt models of `make study-models` at 27 C, with the drive and load given above. The deck and its
script are committed, and both runs are started by

    sh benches/study/cost_steady.sh build/cost-aux3 5 6

which pins ccdd_aux3 to core 5 and ccdd_conv3 to core 6 with taskset. ccdd_aux3 starts from the means of the
schematic steady run of three reference stages at tt (`ref3` in the topology study, section "Three stages"),
which was run again here with `benches/study/topology_point.sh` as `make reference` runs it. These are 2.315 V
on out, 0.755 V on h1a and h1b, and 1.624 V on h2a and h2b. ccdd_conv3 starts from the values of its
conv_steady bench, which are 1.86, 0.62 and 1.24 V on out, n1 and n2.

The command was run twice, each time into a folder of its own. The first run shared the machine with 6 to 8
ngspice runs of other work, and the one-minute load rose from 6.9 to 9.9, so both runs lost part of their cores.
During the second, no other ngspice run was active after its first 10 s, and the load stayed between 3.0 and 5.6.

| netlist | machine | simulated | wall time | rate |
|---|---|---|---|---|
| ccdd_aux3, R and C | second run, quiet | 16 us | 127.8 s | 8.0 s per us |
| ccdd_conv3, R and C | second run, quiet | 16 us | 93.6 s | 5.9 s per us |
| ccdd_aux3, R and C | first run, shared | 16 us | 151.0 s | 9.4 s per us |
| ccdd_conv3, R and C | first run, shared | 16 us | 109.8 s | 6.9 s per us |

ccdd_aux3 took 1.37 times as long as ccdd_conv3 in both runs, for 1.26 times the devices and 1.28 times the
resistors. The quiet run of ccdd_conv3 is within 6 % of the 99 s a run that the spec check gave (see "Measured
again with the first benches").

Both runs gave the same figures to every printed digit. These are not bench results. Over the last 20 periods
the mean output was 2.151 V for ccdd_aux3 and 1.898 V for ccdd_conv3, with 9.2 and 9.7 mV of ripple, and the
last two windows of 20 periods differed by 0.22 and 0.004 mV. The extracted ccdd_aux3 settles 164 mV (7.1 %)
below the schematic's 2.315 V, against 3.8 % for ccdd_conv3 below its schematic's 1.973 V in the same study. Its
run therefore started further from its settled state than the 2 % that the bench load below assumes.

## Bench load

The bench set of the plan, counted for ccdd_aux3 and for the baseline benches of ccdd_conv3, is about 87 runs.

| runs | benches |
|---|---|
| 60 | ccdd_aux3 steady, model_aux, heavy and idle at five corners, and 40 mismatch samples of steady at tt |
| 15 | ccdd_conv3 steady, model_conv and idle at five corners |
| 10 | startup of both ladders at five corners |
| 2 | leakage of both ladders at ff_hot |

A bench that starts near its settled state needs about 100 periods (8 us). By a hand estimate the output sees
about 24 kOhm of source resistance (3/(f Cp) for three stages with 10 pF pumps) in parallel with the 50 kOhm load,
so its time constant with the 94.5 pF reservoir is about 1.5 us. That leaves room to settle from a 2 % error
before two windows of 20 periods. A startup run needs up to 30 us, and a leakage run
about 10 us. The set then simulates about 920 us.

| netlist and solver | rate | CPU time for 920 us | on two cores |
|---|---|---|---|
| R and C, KLU, T/400 | 13.8 s per us | 212 min | 106 min |
| R and C, KLU, T/200 | 8.8 s per us (scaled from the 2 us runs) | 134 min | 67 min |
| C only, KLU, T/400 | 5.0 s per us | 77 min | 38 min |

ccdd_aux3 carries more devices than ccdd_conv3 and will be slower than these rates.

The steady run of ccdd_aux3 at tt (see "ccdd_aux3 beside ccdd_conv3") costs 128 s for 200 periods, 8.0 s per us.
If each of the about 60 runs of ccdd_aux3 in the table costs as much, they need 128 CPU-minutes, 64 minutes on
two cores. After the benches of ccdd_conv3 the bench line has about 19 minutes left (see "Measured again with
the first benches"), which hold about 18 such runs. The 20 runs at five corners need 21 minutes on two cores by
themselves, and the 40 mismatch samples need 43 minutes. The benches of ccdd_aux3 therefore cannot join CI at
the plan's count of runs on the R and C netlist, and their count must be measured against these figures before
they join, as rule 4 under "Budget" requires. Only tt was run, and the other corners may cost more or less.

## Budget

| step | plan | measured now | budget |
|---|---|---|---|
| cargo build and tests | 5 min | 38 s | 2 min |
| layout of every cell | 1 min | under 1 s | 1 min |
| DRC, LVS and extraction of every cell | 12 min | 12, 15 and 22 s for drc, lvs and pex of 15 cells | 8 min, for about 12 ladders |
| benches on extracted netlists, 5 corners and 40 samples | 25 min | none yet | 40 min |
| planted faults | 10 min | 31 s for 4 faults | 5 min |
| own checks | 2 min | 13 s | 2 min |
| margin | | | 2 min |
| total | 60 min | 109 s | 60 min |

The bench line takes the time that the other lines leave, 40 minutes on two cores, which is 80 CPU-minutes. Even
at that, the measured rates do not fit the plan's bench set on the R and C netlist. 80 CPU-minutes hold about
350 us of simulation at 13.8 s per us and about 550 us at 8.8 s per us, against the 920 us above. The bench
issues must therefore close this gap, and every bench must take these rules from the start.

1. Every deck sets `.options klu`, which halved the time here with no change in the result.
2. Every deck takes its length from a count of periods, and a steady deck runs no longer than its settling test
   needs. The count is measured on the first bench and written here.
3. The maximum step is chosen per bench from a comparison like the one above, and T/200 is the first candidate.
4. The count of runs on the R and C netlist is measured against these figures before a bench joins CI. The 40
   mismatch samples are the largest item.

Both benched ladders keep R and C extraction, since a lighter extraction would ease their rows (the plan's
fifth review, F1, withdrew the fallback to C-only extraction of the baseline). No row, corner or sample count is
dropped to save time. If a measured set does not fit, the plan's levers are taken in their order, each only
where its comparison holds: a larger maximum step than T/200 where every figure that the run's rows read agrees
with the T/200 run within 0.2 % at tt and ss_cold, then settled rows of its own in a spec fault's patch, then a
mismatch sample stopped at 40 periods where it agrees with a 400-period run within 0.2 %. A unit lands with at
least 5 minutes in hand on two cores, and what still does not fit goes to the next review. The first sizing
unit took the second lever for the two spec faults, for which the first is not admitted, and no other (section
"Sizing and the spec faults" below).

## Measured again with the first benches

The benches conv_steady and model_conv of ccdd_conv3 follow rules 1 to 3: KLU, 200 periods (16 us) and a largest
step of T/200. Each runs at the five corners on the R and C netlist.

| run | what | wall time |
|---|---|---|
| `signoff run signoff/rectifier.toml --only spec`, eight cores, 2026-12-23 | 10 bench runs | 197 s, 16.5 CPU-minutes, about 99 s a run |
| `.ci/run` on a clean clone, empty HOME, two cores, 2026-12-23 | all of `make check` | 601 s |
| the same run, signoff's spec check | the 10 bench runs | 502 s |
| the same run, signoff's faults check | 4 faults | 36 s |

A run of 16 us costs about 99 s, 6.2 s per simulated us, which matches the T/200 rate above. The 40 minutes of the
bench line hold about 48 such runs on two cores.

The startup, idle and leakage benches of ccdd_conv3 then joined: conv_idle at five corners (200 periods),
conv_startup at five corners (400 periods) and conv_leakage at ff_hot (50 periods of drive and 50 us after it,
with a current tolerance of 0.1 nA).

| run | what | wall time |
|---|---|---|
| `signoff run signoff/rectifier.toml --only spec`, eight cores, 2026-12-23 | 21 bench runs | 408 s, 44.7 CPU-minutes |
| `.ci/run` on a clean clone, empty HOME, two cores, 2026-12-24 | all of `make check` | 1,385 s |
| the same run, signoff's spec check | the 21 bench runs | 1,283 s |
| the same run, signoff's faults check | 4 faults | 44 s |

CI now takes 23 minutes on two cores, of which the benches of ccdd_conv3 are 21.4. That leaves about 19 minutes of
the bench line for the benches of ccdd_aux3, its 40 mismatch samples among them, which at the rates above hold
about 23 runs of 16 us. The gap named under "Budget" is therefore still open, and the mismatch samples must be
measured against it before they join.

`make reference` then gained a steady run of three stages of `reference/split_stage.spice` at tt, one ngspice
process of 600 periods from zero charge and 200 periods after it.

| run | what | wall time |
|---|---|---|
| `.ci/run` on a clean clone, empty HOME, two cores, 2026-12-24 | all of `make check` | 1,259 s |
| the same run, `make reference` | the charge and steady runs of the three reference stages | 22.9 s and 10.5 s |
| the same run, signoff's spec check | the 21 bench runs | 1,132 s |
| the same run, signoff's faults check | 4 faults | 31 s |

The own checks now take about 47 s of their 2 minutes. The spec check took 151 s less than in the run before on the
same bench set, which is the spread between runs on this machine and not a saving.

## The benches of ccdd_aux3

The steady, idle, model_aux and heavy benches of ccdd_aux3 joined, with the 40 mismatch samples of steady at tt
that the pending rows vcr_mismatch and pce_mismatch run. conv_steady was folded into model_conv. Every steady,
idle, model and heavy deck now starts from its row of `benches/settled.txt` and runs 60 periods, then blocks of
20 up to 600, and every run of the day settled in its first block.

| run | what | wall time |
|---|---|---|
| `signoff run signoff/rectifier.toml --only spec`, eight cores, 2026-12-24 | 76 bench runs | 449 s, 52.5 CPU-minutes |
| `benches/settle.sh`, eight cores, 2026-12-24 | 30 settle runs of 400 periods, all at once | not timed |

The 52.5 CPU-minutes of benches come to about 26 minutes on two cores if both cores stay busy, against 22 CPU-minutes
a core pair before.

### On two cores

`.ci/run` was then run on clean clones pinned to two cores (`taskset -c 0,1`), with an empty HOME,
RUSTUP_HOME=/root/.rustup and CI=true, on 2026-12-24. Other runs used cores 2 to 7 of the machine at the same
time, so these walls include whatever the shared memory cost them. The cost of a bench is the sum of the wall
times of its runs, each from the time of its run folder's `run.log.cmd` to the last write of its `run.log` or
`post.log`; signoff ran two runs at a time, one a core, so the sum is close to the CPU time of the bench.

| run | `make check` | signoff's spec check | faults check |
|---|---|---|---|
| commit e05c65c: steady, model_aux and model_conv at the first settling test | 2,454 s (40.9 min) | 2,140 s | 101 s |
| commit 3445204: the corner runs of steady and model_conv wait for the ripple | 2,607 s (43.5 min) | 2,315 s | 85 s |

| bench | runs | cost at e05c65c | cost at 3445204 |
|---|---|---|---|
| steady, five corners | 5 | 239 s | 634 s |
| steady, 40 mismatch samples at tt | 40 | 1,630 s | 1,597 s |
| model_aux | 5 | 243 s | 191 s |
| heavy (ccdd_aux3 and ccdd_conv3) | 5 | 539 s | 502 s |
| idle | 5 | 198 s | 178 s |
| model_conv | 5 | 151 s | 308 s |
| conv_idle | 5 | 150 s | 145 s |
| conv_startup | 5 | 997 s | 974 s |
| conv_leakage | 1 | 11 s | 7 s |
| all benches | 76 | 4,158 s (69.3 CPU-minutes) | 4,536 s (75.6 CPU-minutes) |

A run on two cores takes about 1.5 times as long as the same run on eight: the steady corners took 239 s here
against 164 s in the eight-core run above. The wait for the ripple (see "The product ladder", section "Runs in
blocks") added 395 s to the steady corners and 157 s to model_conv, about 4.6 minutes of wall on two cores. The
mismatch samples are the largest single item, 35 % of the bench cost, at 60 periods each.

Commit 8428a6b ends the wait at 300 periods; no corner run of 3445204 needed more than 260, so its benches cost
the same, and it was not measured on two cores. `.ci/run` on a clean clone of 8428a6b pinned to six cores
(`taskset -c 2-7`) took 1,091 s. CI therefore ends within 60 minutes on two cores with 16 minutes to spare. What
the issue "Start-up, leakage and 40 mismatch samples of ccdd_aux3 within the CI budget" adds (startup on
ccdd_aux3 at five corners, up to a cap past 50 us, and leakage at ff_hot) has to fit in those 16 minutes, about
32 CPU-minutes at the two-core rate.

### Start-up, leakage and the whole set

The startup and leakage benches of ccdd_aux3 then joined, and conv_startup and conv_leakage took the same decks
(see "The product ladder", sections "Start-up" and "Leakage"). The plan's rules were taken in their order. Every
run stops once settled: the startup runs stop after 160 to 300 periods, and conv_startup, which ran 400 periods
before, after 140 to 260. The merged benches stay as they were (heavy runs both ladders, and model_conv gives the
steady figures of ccdd_conv3), since the rows name startup and conv_startup apart on their own cells. The
leakage decks lift the step after the drive stops, by a second transient. The set then fits on two cores, so
the baseline keeps R and C extraction and no C-only run was made.

`.ci/run` on a clean clone of commit 3e72cf7 pinned to two cores (`taskset -c 0,1`), with an empty HOME,
RUSTUP_HOME=/root/.rustup and CI=true, on 2026-12-24, took 2,831 s (47.2 minutes), of which `make check` took
2,830 s, signoff's spec check 2,463 s and its faults check 93 s. Cores 5 to 7 ran two single-core ngspice
comparisons during its first 15 minutes and were idle after that.

| bench | runs | cost at 3445204 | cost at 3e72cf7 |
|---|---|---|---|
| steady, five corners | 5 | 634 s | 641 s |
| steady, 40 mismatch samples at tt | 40 | 1,597 s | 1,705 s |
| startup | 5 | | 773 s |
| leakage | 1 | | 39 s |
| model_aux | 5 | 191 s | 196 s |
| heavy (ccdd_aux3 and ccdd_conv3) | 5 | 502 s | 351 s |
| idle | 5 | 178 s | 191 s |
| model_conv | 5 | 308 s | 302 s |
| conv_idle | 5 | 145 s | 139 s |
| conv_startup | 5 | 974 s | 457 s |
| conv_leakage | 1 | 7 s | 26 s |
| all benches | 82 | 4,536 s (75.6 CPU-minutes) | 4,820 s (80.3 CPU-minutes) |

The costs are taken from the run folders as in the table above. The startup runs of ccdd_aux3 add 773 s, and
the stop once settled takes 517 s off conv_startup. The leakage decks cost more than the one transient of
conv_leakage before (26 against 7 s), because the 50 driven periods now run at T/200. heavy took 151 s less on
the same deck, which is the spread between runs. CI ends 12.8 minutes inside its 60 minutes on two cores. The
faults pump_cap_tenth and nmos_width_cut, the five-stage ladders and the other cells of the plan are not built,
and each must be measured against the 12.8 minutes when it joins.


### Drive sheets

The extraction-loss unit redrew the drive lines as met3 sheets, wrote the diffusion of every transistor into the
schematic and settled the table of node voltages again. It added no bench. `.ci/run` on a clean clone of commit
2251422 pinned to two cores (`taskset -c 0,1`), with ../shared copied beside it, an empty HOME,
RUSTUP_HOME=/root/.rustup and CI=true, on 2026-12-25, took 2,723 s (45.4 minutes), of which signoff's spec check
took 2,352 s and its faults check 94 s. Cores 2 to 7 ran the study of "Extraction loss" (five single-core ngspice
runs at a time) during its first 19 minutes.

| bench | runs | cost at 3e72cf7 | cost at 2251422 |
|---|---|---|---|
| steady, five corners | 5 | 641 s | 687 s |
| steady, 40 mismatch samples at tt | 40 | 1,705 s | 1,490 s |
| startup | 5 | 773 s | 776 s |
| leakage | 1 | 39 s | 39 s |
| model_aux | 5 | 196 s | 185 s |
| heavy (ccdd_aux3 and ccdd_conv3) | 5 | 351 s | 362 s |
| idle | 5 | 191 s | 175 s |
| model_conv | 5 | 302 s | 270 s |
| conv_idle | 5 | 139 s | 140 s |
| conv_startup | 5 | 457 s | 445 s |
| conv_leakage | 1 | 26 s | 25 s |
| all benches | 82 | 4,820 s (80.3 CPU-minutes) | 4,594 s (76.6 CPU-minutes) |

The costs are taken from the run folders as in "On two cores". The steady corners ran 140 to 220 periods against
140 to 280, and the bench set costs 226 s less. CI ends 14.6 minutes inside its 60 minutes on two cores. The
faults pump_cap_tenth and nmos_width_cut and the five-stage ladders are still not built.

## Sizing and the spec faults

The first sizing unit planted pump_cap_tenth and nmos_width_cut. Each fault's run is steady at five corners on
its own patched, extracted ladder, one core a fault. The cost of each bench and fault was read as in "On two
cores", a fault's from its `patch.log.cmd` to the last file written in its folder.

Without rows of their own, the fault runs would start from the table's rows of the sized ladder. pump_cap_tenth
needed about 380 periods from the tt row (finding T1), which is about 1,400 s of one core at five corners at the
0.74 s a period of the sized ladder's steady tt run, and the fifth review put the whole addition at about 15
minutes on two cores. The first lever of rule 6 is not admitted for these runs: their deck is the steady deck,
whose corner runs the ripple row reads, and the ripple moved by 1.1 % at T/50 (below). The second lever is
therefore taken. Each fault's patch carries the rows of the table of settled values for its own faulted ladder at
50 kOhm, written by `sh benches/settle.sh settle_aux3` on a patched copy outside CI, and the decks typed out from
them. Its corner runs then stopped after 120 to 240 periods.

`.ci/run` on a clean clone of commit 87945f2 pinned to two cores (`taskset -c 0,1`), with ../shared copied beside
it, an empty HOME, RUSTUP_HOME=/root/.rustup and CI=true, on 2026-12-25, took 3,042 s (50.7 minutes), of which
signoff's spec check took 2,220 s and its faults check 573 s. Another two-core CI run used cores 2 and 3 for its
last 28 minutes. CI therefore ends 9.3 minutes inside its 60 minutes on two cores, more than the 5 that rule 7
asks, and the third lever is not needed. The steady tt run cost 103 s for 140 periods, 0.74 s a period, against
the 0.63 s a period of ccdd_aux3 over the benches of 3e72cf7, so this host is not the faster one and the run is
not scaled.

| item | runs | cost at 2251422 | cost at 87945f2 |
|---|---|---|---|
| steady, five corners | 5 | 687 s | 527 s |
| steady, 40 mismatch samples at tt | 40 | 1,490 s | 1,537 s |
| startup | 5 | 776 s | 811 s |
| leakage | 1 | 39 s | 37 s |
| model_aux | 5 | 185 s | 179 s |
| heavy (ccdd_aux3 and ccdd_conv3) | 5 | 362 s | 329 s |
| idle | 5 | 175 s | 169 s |
| model_conv | 5 | 270 s | 230 s |
| conv_idle | 5 | 140 s | 117 s |
| conv_startup | 5 | 445 s | 377 s |
| conv_leakage | 1 | 25 s | 21 s |
| all benches | 82 | 4,594 s | 4,335 s |
| pump_cap_tenth: patch, build, extraction and steady at five corners | | | 500 s |
| nmos_width_cut: the same | | | 493 s |
| the other six faults | | | 94 s |

A fault's corner runs go two at a time, so its wall is about half of the 981 s and 984 s that the corner runs of
the two spec faults cost in the six-core run of the same commit.

The first lever was measured again for the mismatch samples, which no ripple row reads, on the extracted
netlists of the six-core run of 87945f2 (copies of its run folders with signoff's `.spiceinit`, the deck's
largest step changed, one ngspice thread a run, cores 2 to 7, 2026-12-25):

| run | step | periods | VCR | PCE (%) | ripple (mV) | wall |
|---|---|---|---|---|---|---|
| tt | T/200 | 140 | 4.68728 | 49.0746 | 11.558 | 102 s in the CI run |
| tt | T/100 | 140 | 4.68790 | 49.0792 | 11.561 | 44.8 s |
| tt | T/50 | 140 | 4.68985 | 49.0814 | 11.538 | 23.5 s |
| ss_cold | T/200 | 220 | 3.90739 | 39.8031 | 9.475 | 158 s in the CI run |
| ss_cold | T/100 | 220 | 3.90792 | 39.8021 | 9.464 | 75.1 s |
| ss_cold | T/50 | 240 | 3.91002 | 39.8022 | 9.369 | 41.6 s |
| sample 1 at tt | T/200 | 60 | 4.68737 | 49.0866 | 11.826 | 38 s in the CI run |
| sample 1 at tt | T/100 | 60 | 4.68787 | 49.0833 | 11.833 | 21.2 s |
| sample 1 at tt | T/50 | 60 | 4.68956 | 49.0727 | 11.917 | 11.9 s |

At T/50, VCR moved by at most 0.067 % (ss_cold) and PCE by at most 0.028 % (sample 1), inside the 0.2 % that the
lever admits, while the ripple moved by 1.1 % at ss_cold. The CI walls of T/200 ran beside other runs and are
not comparable with the walls of the scratch runs. A sample at T/50 would cost about a third of one at T/200,
about 8 minutes less on two cores. The lever is not taken while the set fits. Commit ac3a961 took it for a
measurement, and 74006d8 undid it.

`.ci/run` on a clean clone of ac3a961, with the lever, pinned to cores 2 and 3 in the same way (its first 21
minutes beside the run of 87945f2), took 39.0 minutes, `make check` 2,338 s. Its 40 samples cost 415 s against
1,537 s and gave VCR 4.683 to 4.692 and PCE 48.94 to 49.13 %, against 4.681 to 4.690 and 48.95 to 49.13 % at
T/200 in the six-core run. The lever stands ready for a later unit whose set does not fit.

## Second sizing unit

The deep n-well selectors of the second sizing unit (twelve fingers at L = 0.35 um, commit fe719c8) change the
steady state of every auxiliary-path ladder a little. The table of settled values was at first not written
again for the product, whose rows of the steady, idle and heavy decks served as starting values. The steady
corners of ccdd_aux3 then ran 180, 280, 200, 180 and 140 periods against 140, 220, 160, 140 and 120 before, and the
mismatch samples still 60 each.

The two spec faults carry their own rows, and those cost more. In the clean-clone `.ci/run` of fe719c8 on six
cores (cores 2 to 7, beside a two-core run of the same commit on cores 0 and 1, 2026-12-25), every steady run
of pump_cap_tenth took 300 periods against 120 to 240 before, and the faults check took 1,514 s. `make check`
took 3,140 s there, and its spec check 1,349 s against 834 s in the six-core run of 87945f2, which had no
second run beside it. The two-core run was stopped at 55 minutes, in its last spec benches, because its faults
check would have run from the same stale rows.

The rows of both spec faults were therefore written again on the faulted ladders with the new selectors (`sh
benches/settle.sh settle_aux3` on a patched copy of fe719c8 for each fault), and both patches carry them.

`.ci/run` on a clean clone of commit 0ea0014 pinned to two cores (`taskset -c 0,1`), with ../shared copied
beside it, an empty HOME, RUSTUP_HOME=/root/.rustup and CI=true, on 2026-12-25, took 4,025 s (67.1 minutes),
of which signoff's spec check took 2,895 s and its faults check 873 s. A six-core run of the same commit on
cores 2 to 7 ran beside it for its first 36 minutes (2,155 s, spec 1,116 s, faults 806 s). The set no longer
fits. The costs, read from the run folders of the two-core run as in "On two cores":

| item | runs | cost at 87945f2 | cost at 0ea0014 |
|---|---|---|---|
| steady, five corners | 5 | 527 s | 1,062 s |
| steady, 40 mismatch samples at tt | 40 | 1,537 s | 1,881 s |
| startup | 5 | 811 s | 1,043 s |
| leakage | 1 | 37 s | 49 s |
| model_aux | 5 | 179 s | 241 s |
| heavy (ccdd_aux3 and ccdd_conv3) | 5 | 329 s | 401 s |
| idle | 5 | 169 s | 267 s |
| model_conv | 5 | 230 s | 237 s |
| conv_idle | 5 | 117 s | 118 s |
| conv_startup | 5 | 377 s | 371 s |
| conv_leakage | 1 | 21 s | 19 s |
| all benches | 82 | 4,335 s | 5,689 s |

The steady tt run took 1.05 s a period against 0.74 s at 87945f2. That is mostly the host, not the ladder: the
deep n-well selectors are the only change to the ladder between the two commits, and the two-core run of 99ac81d
below, on the same ladder, took 0.73 s a period. The six-core run beside it for its first 36 minutes is one
cause that is known; the rest was not separated. The steady corners also ran 180, 280, 200, 180 and 140 periods
from the stale rows. Two levers were taken.

The second lever's rows were written again for the product itself: `sh benches/settle.sh settle_aux3` on a
clean clone of 0ea0014, cores 2 to 7, took 8 minutes, and wrote the five 50 kOhm rows of ccdd_aux3 (out 2.34725 V
at tt against 2.34035 V before, 1.95553 V at ss_cold against 1.95132 V). The idle and heavy rows were not
written again: the idle rows are latched ("Sizing of the product ladder", section "Second unit") and both decks
already stop at their first 60 periods. Both spec-fault patches carry the new rows as their context.

The first lever was measured again on the extracted netlists of the six-core run of 0ea0014 (copies of its run
folders with signoff's `.spiceinit`, the deck's largest step changed, one ngspice thread a run, cores 2 to 5,
2026-12-25, while nothing else ran on those cores):

| run | step | periods | VCR | PCE (%) | ripple (mV) | wall |
|---|---|---|---|---|---|---|
| tt | T/200 | 180 | 4.70117 | 50.0019 | 11.610 | 164 s |
| tt | T/50 | 180 | 4.70368 | 50.0059 | 11.589 | 49.2 s |
| ss_cold | T/200 | 280 | 3.91580 | 40.3156 | 9.548 | 232 s |
| ss_cold | T/50 | 280 | 3.91841 | 40.3145 | 9.444 | 68.4 s |
| sample 1 at tt | T/200 | 60 | 4.69736 | 49.8767 | 12.527 | 46.0 s |
| sample 1 at tt | T/50 | 60 | 4.69952 | 49.8612 | 12.657 | 15.5 s |
| sample 7 at tt | T/200 | 60 | 4.70302 | 49.9855 | 12.851 | 46.4 s |
| sample 7 at tt | T/50 | 60 | 4.70499 | 49.9624 | 12.918 | 15.1 s |

The T/200 runs gave the CI run's figures to the last digit. At T/50, VCR moved by at most 0.067 % (ss_cold) and
PCE by at most 0.046 % (sample 7), inside the 0.2 % that the lever admits, while the ripple moved by 1.1 % at
ss_cold, so the lever serves the mismatch samples, which no ripple row reads, and not the corner runs. A sample
costs about a third of its T/200 cost. Commit 99ac81d takes it again, as ac3a961 did.

`.ci/run` on a clean clone of commit 99ac81d, which holds both levers, pinned to two cores in the same way, on
2026-12-25, with no other run on the machine, took 3,106 s (51.8 minutes), of
which signoff's spec check took 1,970 s and its faults check 914 s, 8.2 minutes inside its 60 minutes on two
cores. The same run on a clean clone of commit 4998009, which changes only this document, the product's
document and the review table, pinned and alone on the machine in the same way, took 3,988 s (66.5 minutes),
spec 2,439 s and faults 1,324 s, and its exit status was 0. Its steady tt run cost 1.08 s a period against
0.73 s in the run of 99ac81d, so the host ran at about 0.68 of the speed in that run. No other process ran on
the machine (ps and the steal counter of /proc/stat were read during the run), and the cause was not found.

| item | runs | cost at 0ea0014 | cost at 99ac81d | cost at 4998009 |
|---|---|---|---|---|
| steady, five corners | 5 | 1,062 s | 639 s | 785 s |
| steady, 40 mismatch samples at tt | 40 | 1,881 s | 495 s | 627 s |
| startup | 5 | 1,043 s | 983 s | 1,193 s |
| leakage | 1 | 49 s | 39 s | 42 s |
| model_aux | 5 | 241 s | 219 s | 500 s |
| heavy (ccdd_aux3 and ccdd_conv3) | 5 | 401 s | 416 s | 459 s |
| idle | 5 | 267 s | 246 s | 301 s |
| model_conv | 5 | 237 s | 223 s | 317 s |
| conv_idle | 5 | 118 s | 146 s | 146 s |
| conv_startup | 5 | 371 s | 392 s | 388 s |
| conv_leakage | 1 | 19 s | 25 s | 23 s |
| all benches | 82 | 5,689 s | 3,823 s | 4,781 s |
| corner runs of pump_cap_tenth | 5 | | 1,163 s | 1,733 s |
| corner runs of nmos_width_cut | 5 | | 1,134 s | 1,642 s |

Rule 7 scales a run to the slowest host met. The run of 4998009 is that host now, and on it the set ends 6.5
minutes past its 60 minutes, so with the first two levers taken the set does not fit. The third lever, a
40-period mismatch sample, would save at most a third of 627 s and is unlikely to hold its 0.2 % (fifth review,
F2). The measured costs therefore go to the next review. The largest items are the steady corner runs of the
two spec faults (3,375 s of one core in the run of 4998009), the startup corners and the steady corners. The
plan's own note to rule 6 names the lever that reaches them: a settling phase at a larger step before a last
window at T/200, whose comparison with the T/200 run has not been made.

The steady corners ran 140, 220, 160, 140 and 140 periods from the new rows, as before the selectors changed.
The startup runs still ran 220, 300, 220, 200 and 180 periods: they start from zero charge and stop on the
settling of their own tail, so the new rows did not shorten them. The 40 samples at T/50 gave VCR 4.6966 to
4.7069 and PCE 49.83 to 50.05 %, against 4.693 to 4.703 and 49.79 to 50.01 % at T/200 in the six-core run of
fe719c8, so vcr_mismatch and pce_mismatch are met as before. The corner figures of the steady bench agree with
the six-core run of 0ea0014 within 0.0002 in VCR and 0.002 points of PCE.
