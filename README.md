# hue-ladder

hue-ladder compiles multi-stage cross-coupled differential-drive (CCDD) rectifiers for sky130A and signs them
off. A Rust compiler reads one TOML description per cell in `designs/` and writes its GDS and its SPICE netlist
from the same data. The ladders are built from drawn primitives: cross-coupled NMOS and PMOS pairs and
matched pairs of MIM pump capacitors.

## Set-up

On a machine with the tools below, two commands do all of it:

    make          # builds every cell in designs/ into build/gds and build/netlists
    make check    # Rust tests, own checks, the reference comparison, and the whole signoff run

`.ci/run` runs `make check` as CI does, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.
`make study` runs the schematic studies under `benches/study/`, outside CI. It takes the models from
`$PDK_ROOT` and writes every run into `build/study/`.

## Tools

| tool | use |
|---|---|
| Rust (cargo 1.95) | the compiler, `hue-ladder` |
| signoff | the sign-off of the project: DRC, LVS, extraction, benches, faults |
| Magic, Netgen, KLayout, ngspice | run by signoff; Netgen also by `make reference` |
| sky130A in `$PDK_ROOT` | devices, models and rule decks |
| Python 3 with the klayout module (`$PYTHON_EXE`, else `python3`) | the project's own checks in `checks/` |
| GNU make, patch, git | the build, the planted faults, the pending-history check |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/rectifier.toml` is signed off. SIGNOFF OPEN means
that every failing item is on `signoff/pending`, which lists what is not built or not met yet.

The GDS writer is the gds21 crate that the plan names. TOML is read with the toml crate.

## Cells

| cell | description | ports |
|---|---|---|
| nmos_pair | mn1 and mn2 of the conventional stage, 2 x 8 fingers of 2.5/0.5 um | a, b, vl |
| pmos_pair | mp1 and mp2 of the conventional stage, 2 x 16 fingers of 2.5/0.5 um | a, b, vh |
| pump_pair | Cpa (inp to a) and Cpb (inn to b), 2 x 6 units of 30 x 30 um cap_mim_m3_1 | inp, inn, a, b |
| nmos_pair_short, pmos_pair_short | the pairs at L = 0.35 um with 1 um fingers | as above |
| pump_pair_small | 2 x 2 units with edge dummies | inp, inn, a, b |
| stage_switches | the two pairs at L = 1.0 um side by side, drains joined on a and b | a, b, vl, vh |
| conv_stage_first | first conventional stage: NMOS on the substrate, pump pair above the switches | inp, inn, vh, gnd |
| conv_stage_upper | upper conventional stage: NMOS in its own deep n-well with its ring on vh | inp, inn, vl, vh, gnd |
| pmos_pair_well | pmos_pair with its n-well on its own net | a, b, vh, vw |
| nmos_pair_body | the least NMOS pair with its body taps on their own net | a, b, vl, vb |
| reservoir_test | stacked reservoir test array, 2 x 2 units of 30 x 30 um cap_mim_m3_2 over cap_mim_m3_1 | out, gnd |
| split_stage_first | first split stage of the auxiliary-path ladder: NMOS pair on the substrate, each split half in its own selector-held n-well | inp, inn, vha, vhb, gnd |
| split_stage_upper | upper split stage: each NMOS in its own p-well inside one deep n-well held by a selector pair | inp, inn, vla, vlb, vha, vhb, gnd |
| plain_stage_last | plain last stage: NMOS as in split_stage_upper, both PMOS and auxiliary PMOS on out | inp, inn, vla, vlb, out, gnd |
| ccdd_conv2, ccdd_conv3, ccdd_conv4 | conventional ladders of 2, 3 and 4 stages with storage and output reservoir inside | inp, inn, out, gnd |
| ccdd_aux2, ccdd_aux3, ccdd_aux4 | auxiliary-path ladders of 2, 3 and 4 split and plain stages with the output reservoir inside; ccdd_aux3 is the product | inp, inn, out, gnd |

The pump and split arrays of the stages and ladders are drawn in rows, so that each row of plates is one met3
sheet on its drive line, and the netlister writes ad, as, pd and ps of every transistor from its drawn fingers.

The pairs, the pump pair and the stacked reservoir array are described in "Central cells of the stage"
(`doc/cells.md`), the stages, their rings and the guard-ring check in "Conventional stages" (`doc/stages.md`), the
stages of the auxiliary-path ladder in "Split stages" (`doc/split_stages.md`), and both tilers in "Ladders"
(`doc/ladders.md`). "Area budget" (`doc/area.md`) holds the drawn ccdd_aux3 and ccdd_conv3 against the plan's
budget, and "CI budget" (`doc/budget.md`) the measured cost of CI. "Design review findings" (`doc/design_review.rst`) holds every
finding of the plan's reviews in a short table with the test or run that covers it, and "Review findings"
(`doc/review.md`) the long form of the first four reviews.

`hue-ladder model RUN_FILE` evaluates the hand model (equations 7 and 12 of the reference) from the run file
that a model bench writes. It reads V_DN and V_DP off the saved waveforms, each rail at the instant of its
pumped node's extreme, and prints the model's error against the simulation with the pump droop (and for the
auxiliary-path ladder the split-half droop) beside it. The bench decks in `benches/` are typed out by
`benches/decks.sh` from the templates beside them and from the table of settled node voltages
`benches/settled.txt` (`make decks`), and `make test` checks that the committed decks equal what it types. The
benches of ccdd_aux3 are steady, idle, startup, leakage, model_aux and heavy (which also runs ccdd_conv3), and
those of ccdd_conv3 are model_conv, conv_idle, conv_startup and conv_leakage. The steady, idle, model and heavy
decks start from the corner's row of the table and run in blocks until they settle, up to 600 periods; the corner
runs of steady and model_conv also wait until the drift is under 0.2 % of the ripple. The startup decks start
uncharged and run until out has crossed 90 % of the table's out for the corner and the tail has settled within
0.5 % of it, up to 1500 periods (120 us). The leakage decks drive 50 periods and then run a second transient
with the drive at zero and a larger step until two windows of 10 us agree. `make settle` writes the table
again from long runs of the extracted ladders at every corner (`benches/settle.sh`, outside CI);
`sh benches/settle.sh settle_aux3` runs only the settle benches that it names and replaces only their rows,
keeping the other rows and, in the table's header, the date and commit of the run that they come from.
`benches/study/mismatch.py` gives the spread of the mismatch samples of a spec run and runs one of them again
on its own, and `benches/study/second_method.py` reads a steady or start-up run's figures off its waveforms by a
second route. `benches/study/extraction_loss.sh` runs the steady deck at tt and ss_cold on copies of the extracted
ccdd_aux3, each edited by `benches/study/netlist_edit.py` (one net group's resistors shorted, one group pair's
parasitic capacitors dropped, the diffusion parameters or the end dummies removed), and
`benches/study/drive_drop.py` estimates the drive amplitude that the extracted drive mesh loses at the pump
plates. "Extraction loss" (`doc/studies/extraction_loss.md`) gives the figures and the layout changes that
followed from them. `benches/study/sizing.py` builds variants of the three-stage descriptions from its table of
points and runs the project's benches on each through `signoff sim`, on the schematic or on the point's own
extraction. "Sizing of the product ladder" (`doc/studies/sizing.md`) gives the sweeps, the attempts and the
sizes chosen from them. `benches/study/latch.py` types tables of the stage-2 latch and of the start-up well bias
from the raw file of a run, and runs a run's deck again for a fixed length, with the load taken off if asked. The spec faults pump_cap_tenth and nmos_width_cut carry rows of the table for their own
faulted ladder, so any change that settles the table again must write their patches again (see that study).
`checks/device_stress.py` runs after the steady, idle and startup runs and prints the largest voltage across any
transistor and the worst forward bias of any well junction. The figures of the product are in "The product
ladder" (`doc/product.md`), and those of ccdd_conv3 in "Baseline: the conventional three-stage ladder"
(`doc/baseline.md`).

`make guard-rings` runs the project's guard-ring check on every built GDS, and `make reference` compares the
committed stage netlists with `reference/conv_stage.spice` and `reference/split_stage.spice` through netgen. It also runs three stages
of `reference/split_stage.spice`, the split and plain stages of the auxiliary-path ladder, in ngspice at tt, and
fails unless that run settles. Both are part of `make check`. "Circuit of the stages" (`doc/circuit.md`)
explains the stages as the project reads them from the paper, and "Topology study of the split-capacitor and
auxiliary-path stages" (`doc/studies/topology.md`) gives the schematic study that chose the wiring and the
well ties (`make study-topology`, outside CI).

`make netlists` copies the netlists that `make` writes into `netlists/`, where signoff's `[[rebuilt]]` keeps
them equal to the build.
