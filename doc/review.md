# Review findings

These tables track each finding of "Design review of the plan" and of its second, third and fourth reviews against the test or run that covers it. A finding counts as covered only where a test or run is named. Where none is named, nothing in the project checks the finding yet.

## Design review of the plan

| id | finding | what the plan does | covered by | status |
|---|---|---|---|---|
| R1 | Split stages forward-bias well junctions | Each split half gets its own well on its own net, every deep n-well is tied above both of its p-wells, the steady bench prints `junction_mv` and the topology study settles the ties | in part: every pair and stage description names the net of each well and ring, and the netlist and the layout both take it from there. Held by the tests `body_net_comes_from_the_description` and `stage_netlists_take_every_well_from_the_description`, by the refused descriptions `stage_ring_on_vl`, `stage_guard_on_vh`, `stage_body_without_well`, `stage_body_gnd_in_well` and `stage_pmos_well`, by signoff's drc and lvs of pmos_pair_well, nmos_pair_body, conv_stage_first and conv_stage_upper, and by `make guard-rings`, which finds the upper stage's ring on vh. The device-stress check (`checks/device_stress.py`) prints `junction_mv` for the conventional benches. The topology study ("Topology study of the split-capacitor and auxiliary-path stages", `make study-topology` at tt, ss_cold and ff_hot, schematic, 2026-12-24) ran six well ties on the chosen two-stage split ladder. One shared n-well reproduced the finding (779 mV forward on the source of mp2 in steady state, VCR 3.02 against 3.25). Own static wells kept every well junction reverse-biased in steady state and idle, and own wells held at the higher of their two nodes by selector PMOS left at most 52 mV, so the selector wells are the ones in `reference/split_stage.spice`. At start-up from zero charge no tie stayed within 200 mV at every corner (selector wells 255 mV at ss_cold, static wells 491 to 545 mV). The selector wells are drawn in split_stage_first, split_stage_upper and plain_stage_last ("Split stages"): each description names every well's net, and the refused descriptions `split_aux_body`, `split_mp_body_vha`, `split_nmos_body_vlb`, `split_ring_on_vha` and `split_selector_wrong_pair` hold them; signoff's drc and lvs pass the three cells, `make reference` matches them with `reference/split_stage.spice`, and `make guard-rings` finds each selector-held well on the common drain of its selector pair. On the extracted ccdd_aux3 the steady, idle and startup benches print `junction_mv` at every corner (clean-clone `.ci/run` of commit 3e72cf7 on two cores, 2026-12-24; "The product ladder", section "Device stress and well bias"): 54 to 85 mV in steady state and 98 to 130 mV idle, both met, and 180 to 289 mV at start-up, where stage 2's p-well on h1b rises over its deep n-well in the first period; junction_startup is pending with that figure | in part: met in steady state and idle, open at start-up |
| R2 | Hand model misses the pump-capacitor droop | V_DN and V_DP are node excursions beyond each rail, the droop is printed beside the model, and Cp is sized with the model rows in view | in part: the model_conv bench on the extracted ccdd_conv3 writes V_DN, V_DP (as excursions beyond each rail), V_DCN, I_L and C_p, and `hue-ladder model` prints the model error with the droop beside it (tests in `tests/model.rs`). `signoff run signoff/rectifier.toml --only spec` on 2026-12-23 gave 18.19 to 25.04 % over the corners, and the droop of 110 to 159 mV a stage accounts for the gap within 2.3 % ("Baseline: the conventional three-stage ladder"). In the two-core `.ci/run` of commit 2251422 (2026-12-25, "The product ladder", section "Figures") model_conv gave 14.15 to 21.00 % and model_aux 1.63 to 28.19 %, each missing at ff_hot alone, with the pump droop and the split-half droop printed beside them. C_p is not sized yet | open |
| R3 | Ripple met by a capacitor outside the cell | The reservoir is drawn inside every ladder and counted in its area, and the steady bench loads out with 50 kOhm alone | in part: ccdd_conv2 to ccdd_conv4 and ccdd_aux2 to ccdd_aux4 each draw 26 stacked units (94.5 pF at tt) between out and gnd inside the cell, held by the tests `ladder_chains_its_stages_and_draws_every_capacitor` and `aux_ladder_joins_each_stage_to_the_halves_below` and by signoff's lvs and `area_um2`. "Area budget" (`doc/area.md`) sets the drawn ccdd_aux3 (91,449 um2 with the drive straps, which meets the area row in the two-core `.ci/run` of commit 2251422 on 2026-12-25) and ccdd_conv3 against the plan's budget. The steady bench loads out with 50 kOhm alone, and the same run gave a ripple of 7.77 to 12.97 mV on ccdd_aux3 (ripple row met) and 9.37 to 13.38 mV on ccdd_conv3 | covered |
| R4 | Thin oxide over-stressed at the output | No thin-oxide MOS capacitor at out, and the steady bench prints `stress_v`, held by an own check at 1.8 V | in part: no ladder places a MOS capacitor (the storage and the reservoir are stacked MIM units, held by `ladder_chains_its_stages_and_draws_every_capacitor`). `checks/device_stress.py` (tests in `tests/test_device_stress.py`) prints `stress_v` over every transistor and `stress_mim_v` over every MIM capacitor after the steady, idle and startup runs of ccdd_conv3, and the binding rows stress_model_conv, stress_conv_idle and stress_conv_startup hold `stress_v` at 1.8 V at every corner: at most 0.959 V (`signoff run signoff/rectifier.toml --only spec`, 2026-12-23). For ccdd_aux3 the rows stress_steady, stress_idle and stress_startup hold it; in the two-core `.ci/run` of commit 2251422 stress_steady (at most 1.427 V) and stress_startup (1.426 V) are met and stress_idle (2.220 V at ss_cold) is pending. The datasheet's marking of sweep points is not built | in part |
| R5 | Faults on the design end in an LVS error | The schematic that signoff reads is the netlist that `make` writes into `build/netlists/`, and `[[rebuilt]]` keeps `netlists/` equal to it | `signoff/rectifier.toml` names `build/netlists/{cell}.spice` as each cell's schematic and compares `netlists/*.spice` with `build/netlists/*.spice` under `[[rebuilt]]`, judged by `signoff run signoff/rectifier.toml` | in place for all 21 cells, stages and ladders included; no fault on a description is planted yet (pump_cap_tenth and nmos_width_cut are pending) |
| R6 | CI past 60 minutes on two cores | Benches start from `.ic` near the settled state, faults have their own budget line and the smallest cell, and the budget is rewritten from the first extracted ladder | in part: "CI budget" (`doc/budget.md`) holds the first extracted ladder's cost, measured on 2026-12-23: `signoff extract` of ccdd_conv3 with R and C in 10.7 s (248 devices, 4,398 resistors, 239 capacitors), one 20 us transient of it in 276 s with KLU, and `.ci/run` in 109 s on two cores. stage_short is planted in ccdd_conv2, the smallest ladder, and stage_short_aux in ccdd_aux2, the smallest auxiliary-path ladder; signoff ran the six faults in 44 s in the clean-clone `.ci/run` of 2026-12-24 on eight cores. dnwell_no_ring and ring_on_gnd patch the generator, and the guard-ring check that catches them reads every cell in a few seconds (4.5 s for `make guard-rings` on eight cores). The benches of both ladders now start from the table of settled values or stop once settled, and `.ci/run` on a clean clone of commit 3e72cf7 pinned to two cores took 2,831 s (47.2 minutes) on 2026-12-24, the faults check 93 s of it ("CI budget", section "Start-up, leakage and the whole set"). The five-stage cells and two of the plan's faults are not built | in part: within 60 minutes for what is built |
| R7 | Units of work far beyond three hours | The order of work is cut into units of about three hours, each closed by its narrow flow | no test, answered by the order of work | answered in the plan |
| R8 | Sweep points void at low drive | The sweep sets its period count from `{vdd}` and settles to 0.2 % or 1 mV, whichever is larger | none yet (sweep not built) | open |
| R9 | Guard ring on the wrong net passes | The guard-ring check traces the ring's net without labels, its tests tie rings to gnd, vl and the next vh, and the ring_on_gnd fault is planted | `checks/guard_ring.py`, run on every built GDS by `make guard-rings`, with its tests in `tests/test_guard_ring.py` (rings tied to gnd, to the stage's vl, to a drain and to the next stage's vh, a floating ring and a floating ring with a vh label, each of which fails), and the faults dnwell_no_ring and ring_on_gnd in `signoff/rectifier.toml`, both caught by `signoff run signoff/rectifier.toml --only faults` on 2026-12-23. With ring_on_gnd applied, drc and lvs both passed in a scratch run, as the finding says. For the selector-held wells of the split stages the check resolves each ring and split n-well from the extracted devices ("Split stages"), and its tests tie a selector-held ring to one p-well net, to gnd, to out, to a pumped node and to the next stage's half, leave it floating, give a selector pair one source on the wrong net, and put a split n-well on its output half alone, each of which fails. The fault ring_on_vla ties the ring of split_stage_upper to vla and is held by the guard-ring check in `signoff run signoff/rectifier.toml`; signoff's lvs also failed it in a scratch run on 2026-12-24 | covered for the conventional stages, ccdd_conv2 to ccdd_conv4, split_stage_first, split_stage_upper and plain_stage_last |
| R10 | A met row can be listed again | An own CI step fails when `signoff/pending` holds a row that an earlier commit removed. Past commits are read for their keys only (a line's first whitespace-separated token), so a row garbled once and mended later never blocks the check; the current file is held in full | `checks/pending_history.py` with its tests `tests/test_pending_history.py` (among them a mended garbled row that passes, a removed garbled row listed again that fails, and a garbled current file that fails), run by `make check` | covered |
| R11 | nmos_width_cut misses or crashes | The cut removes fingers at a legal width, is chosen from a recorded sweep, and stays a listed miss if no legal cut fails PCE | nmos_width_cut cuts each NMOS of the sized ccdd_aux3 from four fingers of 2.5 um to two, the least cut in finger count that fails PCE in the sweep of "Sizing of the product ladder"; its extracted run gave 30.54 % at ff_hot (`signoff run --only faults`, tree 54f8236) | covered |

## Second review of the plan

| id | finding | rule | covered by | status |
|---|---|---|---|---|
| S1 | A clock driver on the 0.5 V harvester supply swings each pin from 0 to 0.5 V, which is 0.25 V peak per side, while every bench drives 0.5 V peak per side | The clock driver must give 0.5 V peak per side (1 V peak-to-peak on each pin) from the 0.5 V supply, so it is a boosted driver. A bench of driver and ladder at 50 kOhm is planned with it. | "Chopped drive study", run `ngspice -b ../../benches/study/chopped_drive.sp` in `build/study/` on 2026-12-23 at tt and 27 C (schematic, ideal capacitors). No driver or driver-and-ladder bench exists yet. | case held, rule open |
| S2 | Device stress and well bias are checked only in steady state at 50 kOhm. At start-up a split stage's deep n-well tied to out stays near 0 V while the drive lifts the interstage p-wells, and unloaded the droop vanishes and the main PMOS may see up to 2.0 V. | The device-stress check must also read `stress_v` and `junction_mv` from the startup bench and from an unloaded steady run at every corner, held to the same limits (1.8 V, 200 mV of forward bias). Well ties must be chosen so that they pass from zero charge. | for ccdd_conv3: the benches conv_steady, conv_idle and conv_startup print both figures at every corner through `checks/device_stress.py`, held by the binding rows stress_BENCH and junction_BENCH (`signoff run signoff/rectifier.toml --only spec`, 2026-12-23). The case held: the start from zero forward-biased stage 1's n-well by 276 mV at ss_cold, and junction_conv_startup is pending with that figure. For split stages the topology study (`make study-topology`, schematic, 2026-12-24) ran steady, idle and start-up at tt, ss_cold and ff_hot. The case held there too: the three-stage reference put 2.33 V from the gate of a stage-2 PMOS to its n-well at ss_cold when idle (1.96 V at tt), and the best well ties forward-biased a p-well by 255 mV at start-up at ss_cold. On the extracted ccdd_aux3 the idle and startup benches print both figures at every corner through `checks/device_stress.py`, held by the rows stress_idle, junction_idle, stress_startup and junction_startup (clean-clone `.ci/run` of commit 3e72cf7 on two cores, 2026-12-24). The case held on the drawn ladder too: idle put 1.97 to 2.25 V from the gate of a stage-2 main PMOS to its n-well, and the start from zero forward-biased stage 2's p-well by 289 mV at ss_cold; stress_idle and junction_startup are pending with those figures, and stress_startup (at most 1.38 V) and junction_idle (at most 130 mV) are met | case held on both ladders, rule in place, three rows pending |

## Third review of the plan

| id | finding | rule | covered by | status |
|---|---|---|---|---|
| T1 | Spec faults end as void runs: with the pump capacitors cut to one tenth, the steady run from the tt state settles only after about 360 periods | A steady, idle or model deck whose settling test fails runs on in blocks up to a cap of 600 periods before it voids, and the fault runs have a line in the CI budget | in part: the steady, idle, model and heavy decks run 60 periods and then blocks of 20 up to a cap of 600 before they void, and start from the corner's row of `benches/settled.txt` (`benches/settle.sh`). The block logic is held by `tests/test_decks.py` (a stand-in that settles at 180 periods, one at 240, one that voids at the cap, the 1 mV and 0.2 % limits on both sides, and the steady deck's wait for a drift under 0.2 % of the ripple at a corner, 3 % either side of it). A scratch copy of ccdd_aux3 with its pump units cut to 9.5 x 9.5 um (0.100 of the area), started from the tt row, settled after 380 periods at tt, out falling from 2.148 V to 0.661 V (`signoff sim` steady at tt, 2026-12-24, recorded in "The product ladder", section "Runs in blocks"); pump_cap_tenth and nmos_width_cut carry settled rows of their own faulted ladder and settle in 120 to 240 periods at every corner; "CI budget", section "Sizing and the spec faults", gives their cost on two cores | covered |
| T2 | The model_aux verdict depends on the reading of V_DN and V_DP on swinging rails (4.8 % against 69 %) | Each drop is read with both nodes at the instant of the pumped node's extreme, fixed before any auxiliary-path result, with a hand case of swinging rails among the model's tests | `hue-ladder model` reads each rail at the instant of its pumped node's least and greatest value off the waveforms that model_aux and model_conv write, with the swinging-rail hand case, the least and greatest in both orders and equation 12 term by term in `tests/model.rs`. `signoff run signoff/rectifier.toml --only spec`, 2026-12-24: model_aux 2.63 to 35.98 % over the corners ("The product ladder") | reading fixed, row open |
| T3 | The startup bench cannot fail the rise row, because the rise is taken against the final mean of the same run | The final value is the corner's settled value from the committed table, the tail must agree within 0.5 %, and a run that never reaches 90 % prints no figure | `benches/startup.sp.in`, typed into startup and conv_startup by `benches/decks.sh`: the final value is out in the corner's 50 kOhm row of `benches/settled.txt`, the run stops once out has crossed 90 % of it and the mean of the last 20 periods has settled within 0.5 % of it, and a run that has not crossed or whose tail is off the table at the cap of 120 us prints no figure. The tests in `tests/test_decks.py` (class `Startup`) run the typed decks on stand-in ladders, among them the review's case of a 25 us time constant, which crosses 90 % at 57.6 us and prints no figure. The clean-clone `.ci/run` of commit 3e72cf7 on two cores (2026-12-24) gave rise times of 4.18 to 9.62 us for ccdd_aux3 and 3.34 to 7.54 us for ccdd_conv3, read again off the waveforms by `benches/study/second_method.py --final` ("The product ladder", section "Start-up") | rule in place, tested, rise row met |
| T4 | The CI budget does not close on two cores with ccdd_aux3's bench set | The cost of each bench on the extracted ccdd_aux3 is measured as soon as the ladder exists, runs stop once settled, the leakage deck lifts the step limit after the drive stops, and no row, corner or sample is dropped; the fallback to C-only extraction of the baseline was withdrawn at the fifth review (F1) | in part: "CI budget" (`doc/budget.md`, section "ccdd_aux3 beside ccdd_conv3") holds one steady run of the extracted ccdd_aux3 at tt, run by `sh benches/study/cost_steady.sh` on 2026-12-24 (200 periods, KLU, T/200, one thread): 128 s, 8.0 s per us, 1.37 times the same run of ccdd_conv3, with 312 devices and 5,619 resistors against 248 and 4,398. At that rate the plan's 60 runs of ccdd_aux3 need 64 minutes on two cores, so the bench issues must first bring the set within the budget by the plan's rules. The steady, idle, model_aux and heavy benches of ccdd_aux3 now stop once settled, from the table of settled values: `.ci/run` on a clean clone pinned to two cores took 2,607 s (43.5 minutes) at commit 3445204, with each bench's two-core cost in "CI budget", section "On two cores". With the startup and leakage benches of ccdd_aux3 added, the startup runs stopping once settled and the leakage decks lifting the step after the drive stops by a second transient, `.ci/run` on a clean clone of commit 3e72cf7 pinned to two cores took 2,831 s (47.2 minutes) on 2026-12-24, with all 82 bench runs, five corners and 40 samples, and both ladders on R and C extraction ("CI budget", section "Start-up, leakage and the whole set"). Both ladders keep R and C extraction. The faults pump_cap_tenth and nmos_width_cut and the five-stage cells are not built, so their cost is not measured | met for the cells and benches built so far |
| T5 | The stress figure fails on capacitors by construction, because the reservoir and the last pumps carry out | `stress_v` covers MOS terminal pairs with the body, and MIM capacitors are printed apart as `stress_mim_v` | `checks/device_stress.py` prints `stress_v` over transistor terminal pairs with the body and `stress_mim_v` apart, for conv and aux ladders (tests in `tests/test_device_stress.py`). The rows stress_steady, junction_steady, stress_idle and junction_idle hold ccdd_aux3 (`signoff run signoff/rectifier.toml --only spec`, 2026-12-24): stress_idle misses at 2.246 V at ss_cold and is pending, the others are met | rule in place, one row pending |

In the study for case 1, the conventional three-stage ladder gave a mean output of 2.052 V (VCR 4.10, PCE 74.0 %) from the specification's 0.5 V sine. It gave 0.595 V (VCR 1.19 over 0.5 V, 2.38 over its own 0.25 V peak, PCE 40.3 %) when each pin was driven by a square wave from 0 to 0.5 V. A 0.25 V sine gave 0.251 V (VCR 0.50, PCE 17.7 %). The ladder therefore misses the VCR row of 3.0 by a wide margin when it is driven over the 0.5 V supply alone.

## Fourth review of the plan

| id | finding | rule | covered by | status |
|---|---|---|---|---|
| E1 | Extraction costs the product twice what it costs the baseline, and PCE at ss_cold falls under the limit | The loss is attributed by net group and device parameters and cut in the layout with sizes held, until the extracted ccdd_aux3 reaches its C-only figures | "Extraction loss" (`doc/studies/extraction_loss.md`): `benches/study/extraction_loss.sh` with the netlist editor `benches/study/netlist_edit.py` (tests `tests/test_netlist_edit.py`) placed 93 to 95 % of the R loss in the drive mesh and the C-only loss in the diffusion junctions, the end dummies and the parasitic capacitance of the pumped nodes and wells (run of tree e0900f9, 2026-12-25), and `benches/study/drive_drop.py` (tests `tests/test_drive_drop.py`) matched the drive loss by hand within a factor of 2. The arrays are now drawn in rows with met3 drive sheets and straps (the six plates of every pump at most 1.25 Ohm from the port at ss_cold, against up to 164 Ohm), held by `drive_plates_of_a_ladder_share_one_met3_sheet_with_their_port`, and the schematic carries ad, as, pd and ps. The two-core `.ci/run` of commit 2251422 gave VCR 3.440 and PCE 31.67 % at ss_cold and 4.577 and 47.04 % at tt, above the C-only targets (3.40 and 31 %, 4.55 and 47 %); ccdd_conv3 gave 3.543 and 65.76 % at ss_cold. PCE at ss_cold stays under 35 % and pending for the sizing unit | covered: the plan's fix is built and its targets met; the pce row stays open |
