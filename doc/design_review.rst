Design review findings
======================

These tables hold every finding of "Design review of the plan" and of its second to fifth reviews, with the
test or run that covers each, and "Review findings" holds the long form of the first four reviews. A finding is
covered when a named test or run holds its fix, in part when it holds some of the fix, and open when nothing in
the project holds it yet.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 32 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - The n-well of one split half forward-biases the other half's PMOS source every half-cycle, and LVS cannot
       see it.
     - not graded
     - Each split half has its own well, held by a selector pair, and the benches print ``junction_mv``. The
       topology study chose the ties.
     - Tests ``body_net_comes_from_the_description`` and ``stage_netlists_take_every_well_from_the_description``,
       the refused descriptions, signoff's drc and lvs of the stages, ``make guard-rings`` and ``make reference``.
       "Sizing of the product ladder", section "The deep n-well at start-up", runs the start-up lag of the
       deep n-wells on the extracted ladder and sizes their selectors (twelve fingers at L = 0.35 um). The
       clean-clone ``.ci/run`` of fe719c8 (2026-12-25, six cores) meets ``junction_mv`` in steady state, idle and start-up at every
       corner (start-up 198.5 mV at ss_cold, from 283.8 mV).
     - covered
   * - R2
     - Equation 7 leaves out the pump droop I_L T / (2 Cp), about 0.16 V a stage, and missed by 28 %.
     - not graded
     - V_DN and V_DP are node excursions beyond each rail, the droop is printed beside the model, and Cp is
       sized with the model rows in view.
     - The model_conv bench and ``hue-ladder model`` (tests in ``tests/model.rs``).
       ``signoff run signoff/rectifier.toml --only spec`` (2026-12-23) gave 18.19 to 25.04 %, and the droop
       accounts for the gap within 2.3 %. Cp is not sized, and model_conv is pending.
     - in part
   * - R3
     - A 20 pF bench capacitor outside the cell met the ripple row without being in the layout or the area.
     - not graded
     - The reservoir is drawn inside every ladder and counted in its area, and the steady bench loads out with
       50 kOhm alone.
     - Tests ``ladder_chains_its_stages_and_draws_every_capacitor`` and
       ``aux_ladder_joins_each_stage_to_the_halves_below``, signoff's lvs and ``area_um2``. The steady bench of
       the extracted ccdd_aux3 met the ripple row at every corner, 6.78 to 10.79 mV (clean-clone ``.ci/run`` of
       3e72cf7, 2026-12-24).
     - covered
   * - R4
     - A thin-oxide MOS reservoir at out would see 1.9 to 2.2 V against its 1.8 V rating, and signoff checks no
       device voltage.
     - not graded
     - No MOS capacitor at out. ``stress_v`` is printed and held at 1.8 V, and the datasheet marks sweep points
       above the rating.
     - ``ladder_chains_its_stages_and_draws_every_capacitor``, ``checks/device_stress.py`` with
       ``tests/test_device_stress.py``, and the stress rows of ccdd_conv3, at most 0.959 V
       (``signoff run signoff/rectifier.toml --only spec``, 2026-12-23). On ccdd_aux3 stress_idle is pending.
       The datasheet is not written.
     - in part
   * - R5
     - A patch to a description rebuilds the GDS but not the committed netlist, so the fault ends in an LVS
       error rather than a catch.
     - not graded
     - signoff's schematic is the netlist that ``make`` writes into ``build/netlists/``, and ``[[rebuilt]]``
       keeps ``netlists/`` equal to it.
     - ``signoff run signoff/rectifier.toml``, whose configuration names ``build/netlists/{cell}.spice`` for
       every cell and compares the committed netlists under ``[[rebuilt]]``. No fault patches a description yet.
     - in part
   * - R6
     - Benches and faults were estimated at about 80 minutes on two cores, against 60.
     - not graded
     - Benches start near the settled state and stop once settled, faults have a budget line and the smallest
       cell, and the budget is rewritten from the first extracted ladder.
     - "CI budget", section "Start-up, leakage and the whole set" (clean-clone ``.ci/run`` of 3e72cf7 on two
       cores, 2026-12-24, 47.2 minutes, faults 93 s). stage_short and stage_short_aux sit on ccdd_conv2 and
       ccdd_aux2. The five-stage cells and two faults are not built.
     - in part
   * - R7
     - The first step of the order of work was far beyond a unit of three hours.
     - not graded
     - The order of work is cut into units of about three hours, each closed by its own narrow flow.
     - none yet (the plan's order of work answers it, and no test applies)
     - open
   * - R8
     - At 0.2 V and 0.1 V of drive the output still moves after 50 and 300 us, so a period count sized for
       0.5 V voids the low sweep points.
     - not graded
     - The sweep sets its period count from ``{vdd}`` and settles to 0.2 % or 1 mV, whichever is larger.
     - none yet (the sweep is not built and is pending)
     - open
   * - R9
     - A guard ring on gnd forward-biases its p-well, and LVS and the benches pass.
     - not graded
     - The guard-ring check traces each ring's net without labels and requires the net that the description
       names. A planted fault ties one ring to gnd.
     - ``checks/guard_ring.py`` by ``make guard-rings``, with ``tests/test_guard_ring.py``, and the faults
       dnwell_no_ring, ring_on_gnd and ring_on_vla in ``signoff run signoff/rectifier.toml``
       (``--only faults`` caught the first two on 2026-12-23).
     - covered
   * - R10
     - A row removed from the pending list can be listed again, and the run still ends OPEN with exit 0.
     - not graded
     - A CI step fails when the pending list holds a row that an earlier commit removed.
     - ``checks/pending_history.py`` with ``tests/test_pending_history.py``, run by ``make check``.
     - covered
   * - R11
     - PCE stays above 35 % down to about 1 um of NMOS width, and a finger under 0.42 um stops ngspice.
     - not graded
     - The cut removes fingers at a legal width, is chosen from a recorded sweep of the sized ladder, and stays a
       listed miss if no legal cut fails PCE.
     - nmos_width_cut cuts each NMOS of the sized ccdd_aux3 from four fingers of 2.5 um to two, the least cut in
       finger count of the sweep in "Sizing of the product ladder" that fails PCE (30.48 % at ff_hot on the
       schematic). The extracted fault run gave 30.54 % at ff_hot (``signoff run --only faults``, tree 54f8236),
       and the fault runs in every ``.ci/run``.
     - covered

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 32 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - A driver on the 0.5 V supply gives 0.25 V peak per side, and the conventional three-stage ladder then
       reached VCR 1.19 against 4.10 from the specification's sine.
     - not graded
     - The clock driver gives each pin 1 V peak-to-peak from the 0.5 V supply, and a bench of driver and ladder
       at 50 kOhm counts its losses.
     - "Chopped drive study" (``make study``, 2026-12-23, tt, schematic) holds the case. No driver or driver
       bench exists, and clock_driver is pending.
     - open
   * - S2
     - Stress and well bias were checked only in steady state at 50 kOhm, which hides the start-up well bias and
       the unloaded stress.
     - not graded
     - The startup bench and an unloaded run print ``stress_v`` and ``junction_mv`` at every corner, held at
       1.8 V and 200 mV, and the well ties must hold from zero charge.
     - ``checks/device_stress.py`` after the idle and startup benches of both ladders, held by the stress and
       junction rows (``signoff run signoff/rectifier.toml --only spec``, 2026-12-23, and the clean-clone
       ``.ci/run`` of 3e72cf7, 2026-12-24). The second sizing unit ran the unloaded ladder from each corner's
       50 kOhm row and the start from zero on the extracted ccdd_aux3 ("Sizing of the product ladder", section
       "Second unit", runs in ``build/study/cause_rc``), and junction_startup is met since its selectors.
       stress_idle (2.181 V) and junction_conv_startup are pending.
     - in part

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 32 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - T1
     - With the pumps cut to one tenth, the steady run from the tt state settles only after about 360 periods,
       so the spec faults would end void.
     - high
     - Steady, idle and model decks run on in blocks up to 600 periods before they void, and the fault runs
       have a line in the CI budget.
     - The block logic of the typed decks, held by ``tests/test_decks.py``. pump_cap_tenth and nmos_width_cut
       carry settled rows of their own faulted ladder and settled in 120 to 240 periods at every corner, and
       "CI budget", section "Sizing and the spec faults", gives their cost on two cores.
     - covered
   * - T2
     - Read at the node's extreme, V_DN and V_DP gave an equation 12 error of 4.8 %, and read at the rail's mean
       69 %.
     - high
     - Each drop is read with both nodes at the instant of the pumped node's extreme, fixed before any
       auxiliary-path result, with a hand case of swinging rails among the tests.
     - ``hue-ladder model`` with the swinging-rail hand case in ``tests/model.rs``. model_aux ran at every
       corner (``signoff run signoff/rectifier.toml --only spec``, 2026-12-24) and is pending.
     - covered
   * - T3
     - The rise is taken against the run's own final mean, so a ladder with a 25 us time constant passes the
       rise row.
     - medium
     - The final value comes from the committed table, the tail must agree within 0.5 %, and a run that never
       reaches 90 % prints no figure.
     - ``benches/startup.sp.in`` and class ``Startup`` in ``tests/test_decks.py``, the review's case among them.
       The clean-clone ``.ci/run`` of 3e72cf7 (2026-12-24) met the rise row, read again by
       ``benches/study/second_method.py --final``.
     - covered
   * - T4
     - ccdd_aux3's bench set takes CI to 61.4 minutes on two cores before the new cells and the fault runs.
     - medium
     - Each bench of ccdd_aux3 is costed once the ladder exists, runs stop once settled, and the leakage deck
       lifts its step after the drive stops. The C-only fallback was withdrawn at the fifth review.
     - "CI budget", sections "ccdd_aux3 beside ccdd_conv3" (``sh benches/study/cost_steady.sh``, 2026-12-24)
       and "Start-up, leakage and the whole set" (clean-clone ``.ci/run`` of 3e72cf7, 47.2 minutes). The two
       spec faults and the five-stage cells are not measured.
     - in part
   * - T5
     - The reservoir and the last pumps carry out, so a stress figure over every device fails 1.8 V by
       construction.
     - medium
     - ``stress_v`` covers MOS terminal pairs with the body, and the MIM capacitors are printed apart as
       ``stress_mim_v``.
     - ``checks/device_stress.py`` with ``tests/test_device_stress.py``, and the rows stress_steady,
       junction_steady, stress_idle and junction_idle (``signoff run signoff/rectifier.toml --only spec``,
       2026-12-24). stress_idle is pending.
     - covered

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 32 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - E1
     - With R and C extraction ccdd_aux3 falls at ss_cold from VCR 3.683 and PCE 34.7 % to 3.083 and 27.5 %,
       while ccdd_conv3 keeps 93 % of its VCR.
     - high
     - The loss is attributed by net group and device parameters and cut in the layout with sizes held, until
       the extracted ccdd_aux3 reaches its C-only figures.
     - "Extraction loss": ``benches/study/extraction_loss.sh`` and its netlist editor (tests
       ``tests/test_netlist_edit.py``, ``tests/test_drive_drop.py``) put 93 to 95 % of the R loss in the drive
       mesh. The arrays are drawn in rows with met3 drive sheets, held by
       ``drive_plates_of_a_ladder_share_one_met3_sheet_with_their_port``, and the schematic carries the
       diffusion. The two-core ``.ci/run`` of 2251422 (2026-12-25) gave VCR 3.440 and PCE 31.67 % at ss_cold,
       above the C-only targets. The pce row stays pending.
     - covered

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 32 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - pump_cap_tenth and nmos_width_cut at five corners add about 15 minutes to the 47.2 minutes of 3e72cf7,
       about 62 minutes in all.
     - high
     - The fault runs are measured before they join. If they do not fit, rules 6 and 7 apply, and the fallback
       to C-only extraction of the baseline is withdrawn.
     - "CI budget", section "Sizing and the spec faults": the fault runs measured in the two-core run of
       87945f2 (faults check 573 s, CI 50.7 minutes), with the second lever of rule 6 taken. Section "Second
       sizing unit": the two-core run of 0ea0014 took 67.1 minutes (faults check 873 s); with the product's
       rows settled again and the first lever taken for the mismatch samples, the two-core run of 99ac81d
       took 51.8 minutes (spec 1,970 s, faults 914 s), but the same set on the slower host of the run of
       4998009 took 66.5 minutes (faults 1,324 s), so by rule 7 the set does not fit and its costs go to the
       next review.
     - in part
   * - F2
     - Cutting the mismatch samples to 40 periods saves at most 4.7 minutes, less than two runs of one set
       differ by, and puts PCE near 0.28 % off.
     - high
     - Rule 6 admits a larger step, a fault patch with settled rows of its own, and the 40-period sample, in that
       order and each only within 0.2 %. Rule 7 asks for 5 minutes in hand on two cores.
     - "CI budget", section "Sizing and the spec faults": the first lever is not admitted for the spec faults,
       whose steady deck gives the ripple row, so the second is taken for them. The two-core run of 87945f2 took
       50.7 minutes, and the first lever, measured for the mismatch samples (T/50 within 0.07 %), was not taken
       then. Section "Second sizing unit": after the two-core run of 0ea0014 took 67.1 minutes, the first lever
       was measured again on its netlists (T/50 within 0.067 % in VCR and 0.046 % in PCE at tt, at ss_cold and
       in two samples) and taken for the mismatch samples in 99ac81d.
     - covered
   * - F3
     - Every idle row of the settled table is already in the stage-2 latch, so a load that only stops the latch
       forming still reads about 2 V.
     - high
     - Unit 10b shows that the latched state is not stable. The idle rows are settled again only from the
       present latched rows, and one unloaded run from each corner's 50 kOhm row is recorded outside CI.
     - in part: the unloaded runs from each corner's 50 kOhm row are recorded ("Sizing of the product ladder",
       section "The stage-2 latch", extracted, tree 3305721): the ladder latches at every corner within 200
       periods, with up to 2.50 V at ss_cold. No change that keeps the model_aux row releases the latch at
       every corner, so the idle rows were not settled again and stay latched. Capacitance from each split half
       to gnd with a 1 MOhm path between the stage-2 pumped nodes does release it on the schematic, at the
       cost of the model_aux row. stress_idle is pending at 2.181 V.
     - in part
   * - F4
     - model_conv at ff_hot needs pumps of about 12 pF, and larger pumps in the baseline alone would turn the
       600 Ohm comparison against the product.
     - high
     - Pump size and construction are chosen once in unit 10a for both ladders, and unit 10c changes the
       baseline's pumps only together with the product's.
     - "Sizing of the product ladder", section "Pump size and construction": six units of cap_mim_m3_1 a pump
       stay in both ladders, because eight or stacked units take the product's ff_hot PCE and model error the
       wrong way. The baseline is unchanged and model_conv stays pending at ff_hot.
     - covered
   * - F5
     - The model_aux error at ff_hot, 35.96 % in the CI run of 32ecd93, is far above the 14 % that the split-half
       droop predicts.
     - medium
     - Unit 10a separates the ff_hot error on the schematic before it chooses a lever, and the droop is named
       as its cause only if those runs show it.
     - "Sizing of the product ladder", section "The ff_hot model error and the split halves": halves ten times
       larger take ff_hot from 29.12 to 7.96 % on the schematic, more steeply than their droop. The lever taken
       is the NMOS width, and the extracted error at ff_hot is 17.56 % (tree 54f8236).
     - covered
   * - F6
     - A sink that stops the latch draws whenever the drive runs and takes PCE at ss_cold under the 35 % row.
     - medium
     - Unit 10a chooses the idle fix on the schematic before its layout and meets its targets with that fix's
       cost included.
     - "Sizing of the product ladder", section "Direction of the idle fix": crossed stage-2 sources raise the
       idle stress, and a sink of up to 3 uA cycles between latch and release at tt, so the direction is a
       stage-2 wiring change and the sizes carry no sink. PCE at ss_cold (39.80 %) leaves room for about 2 uA.
       The second unit tried that direction (section "Attempts on the idle stress": a path between the stage-2
       pumped nodes, a stage-2 clamp, split halves of one stage cut); none releases the latch at every corner
       with the model_aux row held, so no idle fix is drawn and stress_idle stays pending.
     - covered
