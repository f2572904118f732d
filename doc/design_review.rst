Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan and who worked concrete cases through it. The plan was fixed for each finding. Later changes to the plan went through the same kind of review, and their findings are in the later tables. Each row names the test or run that covers the finding. A row whose test is not built yet says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Cc tied ``pgate`` to a stage-1 node referenced to ground. The supply step's return edge then moved the mirror gate-source voltage by up to 190 mV and ``vref`` overshot the tap margin. The fall and the slow trip ramp made stage 1 recharge Cc, which cost up to 34 us of assertion time and up to 85 mV of threshold.
     - serious
     - Folded first stage with a pmos mirror load and a pmos common-source second stage, so Cc and Rz join two nodes referenced to vdd. Mirrors at about 0.5 V overdrive.
     - ``step_no_reset``, ``assert_time``, ``vfall`` and ``hysteresis`` at every corner, ``loop.psr_db``. The planted compensation fault ties Rz's body to vss (``rz_body_on_vss``, caught by ``step_no_reset``), and the loop with Rz shorted is run at every corner on the schematic (``make loop_bare``), where the phase margin is 55.5 deg at tt and the DC solve fails at ss_cold and ff_hot.
   * - 2
     - A ready flag at half of ``iref`` only proves ``vref`` above 0.3 V. On the 10 ms ramp the comparator then called a 2.0 V rail good for longer than the release delay.
     - serious
     - A rail qualifier on stacked sg13_hv thresholds, independent of ``vref``, holds the discharge until the rail passes 2.1 to 2.7 V. The ready flag stays as a guard against a bandgap that never started.
     - ``hold_slow`` at every corner, and the recorded dwells at 2.0, 2.2 and 2.4 V (``make dwell``).
   * - 3
     - One ``iref`` branch charged C_T and fed the ready flag. Once C_T neared vdd the source left saturation, ready fell and ``rst_n`` pulsed every 170 us.
     - serious
     - A separate 10 nA copy ``irdy`` feeds the ready flag.
     - ``step`` watches ``rst_n`` from the release to 1.2 ms, 550 us past the step, and ``iq`` runs to 1.9 ms.
   * - 4
     - A CMOS Schmitt trigger on C_T trips at a level that falls with the rail, so a fall late in the release delay released ``rst_n`` on the way down.
     - serious
     - C_T is compared with ``vref`` in a current-starved comparator, and the Schmitt trigger squares its decision.
     - The recorded late fall at every corner (``make late_fall``, ``runs/late_fall.txt``). It holds at tt and ss_cold and fails at ff_hot, where ``vref`` dips with the falling rail, and the miss is listed in ``signoff/pending``.
   * - 5
     - The refamp offset budget of 0.5 mV needed more area than planned. The kit's matching gave 1.26 mV at the input, 40 mV at the rail, and low-overdrive mirrors added up to 26 mV.
     - serious
     - Input pair of at least 400 um² each, folding and load devices at a quarter of the pair's gm, mirrors at 0.5 V overdrive and at least 150 um².
     - ``vfall_mismatch`` at every corner, ``handcalc`` at tt.
   * - 6
     - Ten fixed seeds leave less margin than the plan claimed, and the mismatch row failed for a quarter to over half of the seed sets.
     - serious
     - A mismatch budget of at most 26 mV of sigma, with Q1 of 16 and Q2 of 128 separate unit npn.
     - ``vfall_mismatch`` at every corner.
   * - 7
     - A rising threshold of 2.98 V left under 2 mV at the tap on a 3.0 V rail at ss_cold, so the macro might never release.
     - serious
     - 60 mV of static hysteresis puts the rising threshold near 2.96 V. The ``fall`` bench prints nothing unless ``rst_n`` was released first.
     - ``assert_time`` at ss_cold, whose rail is 3.0 V.
   * - 8
     - Comparator and tap lag on the 0.7 mV/us trip ramp added to the measured hysteresis and read ``vfall`` low.
     - serious
     - At most 10 us of lag per edge, inside the threshold budget.
     - ``hysteresis`` and ``vfall`` at every corner.
   * - 9
     - Extraction drops ``selft=0`` from each npn13G2, so the extracted core could stall at zero current in the cold.
     - serious
     - One extracted ``pwrup_fast`` run at ss_cold is timed before any bench's time limit is set, and the build adds ``selft=0`` if the stall appears.
     - Timed on the drawn core: with Magic's netlist as written the run did not finish in 22 minutes, because of floating resistor bodies, not self-heating. With the bodies folded it took 106 s without ``selft=0`` and 96 s with it, against 114 s on the schematic. ``layout/extracted.py`` puts ``selft=0`` back on every unit all the same, and ``tests/test_extracted.py`` fails when an npn13G2 carries another value (Layout of the reference core, Extraction).
   * - 10
     - The 3.6 V rail at ff_hot exceeds the kit's 3.3 V rating of the sg13_hv gate.
     - serious, fixed in part
     - Rated lengths on every device whose gate or drain swings with the rail. There is no higher-rated device in the kit, so no clamp is added.
     - The ``stress`` bench prints the largest voltage across each pair of terminals of any sg13_hv device through a power-up, a fall and the step (``signoff sim signoff/chrono_warden.toml stress --corner ff_hot``). The datasheet states the figures against the rating (Device voltages).
   * - 11
     - A plain Schmitt trigger on a slowly charging C_T conducts microamps for about 200 us around each release.
     - serious
     - The Schmitt trigger follows the C_T comparator and switches quickly, both current-starved, and ``iq`` is taken after C_T has settled.
     - ``supply_current`` at tt.
   * - 12
     - The divider's own RC delays the tap by 2 to 3.6 us on the 1 V/us fall, which the assertion budget left out.
     - minor
     - A 3 us divider line in the budget, a minimum-width rhigh string and a comparator held to 4 us.
     - ``assert_time`` at every corner.

Second review
-------------

These cases were found by reading the plan and the specification. The plan was changed for each, as described in the plan's changes (Architecture, Changes to the plan), and the changed plan was then reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - Early in power-up ``vref`` and C_T are both near 0 V, so the C_T comparator's offset alone decided ``rst_n``. A part with the wrong offset sign let ``rst_n`` follow the rail up, whatever ``ok``, the qualifier and the ready flag said.
     - serious
     - The NAND of ``ok``, qualifier and ready gates the output stage directly, so any low input holds ``rst_n`` low.
     - ``hold_fast`` and ``hold_slow`` at every corner.
   * - 14
     - A dip shorter than the discharge time left C_T part charged, so the next release came about 30 us after the rail returned instead of at least 80 us.
     - serious
     - The discharge request is latched until C_T is sensed near 0 V.
     - ``dip_release`` at every corner, with dips of 4 to 30 us after release and within the delay.
   * - 15
     - No row held the release delay after power-up, where the bias and reference start inside the delay.
     - serious
     - Rows ``release_fast`` and ``release_slow`` hold the delay after each power-up ramp to 80 to 320 us.
     - ``release_fast`` and ``release_slow`` at every corner.
   * - 16
     - On a fast power-up to 2.93 V the comparator saw the tap above a still-rising ``vref``, selected the falling ratio and released on a rail that never crossed the rising threshold.
     - serious
     - ``hys`` comes from the timer and is high while reset is asserted, so the rising ratio applies until release.
     - ``hold_between`` at every corner.

Third review
------------

The changed plan (Architecture, Changes to the plan) was reviewed against the specification before it was built, by working concrete cases through it. The changes to hysteresis, the hold at 2.93 V, a bandgap that never starts and a fall within the release delay held up.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - A request of a few hundred nanoseconds after release lets ``rst_n`` fall, rise again as soon as the request ends (the release path still says release), and fall once more when the C_T comparator catches up. The chip sees a runt reset and a release 0.1 us after the rail's return.
     - serious
     - The latched discharge gates the output stage as well as the request, so ``rst_n`` stays low until C_T has been emptied and charged again.
     - ``dip_release`` at every corner, with dips of 4 to 10 us across the width that the comparator starts to see. A runt release reads as a delay far below 80 us.
   * - 18
     - On the 10 us ramp at ss_cold the planned release delay is 240 us from C_T alone, and the reference's start-up adds 50 to 80 us more, which reaches the 320 us limit.
     - serious
     - The amplifier's sink bias is charged by a follower that the rising rail kicks, so the reference settles about 55 us after the rail, and C_T is 2.0 pF instead of 3 pF.
     - ``release_fast`` at every corner.
   * - 19
     - On the 10 ms ramp the release delay depends on the crossing it is counted from: 10 mV of threshold is 33 us of delay.
     - minor
     - The delay is counted from the rail's crossing of the static rising threshold in force, vref over the tap's share of the rail, read 1 us before the release, so the comparator's lag counts in the delay.
     - ``test_trip_release_counts_from_the_static_threshold`` in ``tests/test_measure.py``, and ``release``, ``release_fast`` and ``release_slow`` at every corner.
   * - 20
     - A dip the comparator cannot see cannot restart the delay, so a rule on the rail's return would fail a circuit that behaves as designed.
     - minor
     - The dip figure counts each release from the comparator's last return, so only dips that were seen are held to 80 us.
     - ``test_dips_take_the_shortest_release`` and ``dip_release``.
   * - 21
     - With the output gated by the request, a glitch of about 0.1 us on the qualifier or the ready flag becomes a full reset, where C_T used to absorb it.
     - minor
     - None, because no such glitch has been seen. The step bench prints the lowest of each NAND input as a share of the rail, and the lowest is the qualifier at 0.943 of the rail.
     - ``step_no_reset`` at every corner, and the step bench's ``ok_min_frac``, ``qual_min_frac`` and ``ready_min_frac``, given in the datasheet (NAND inputs through the step).
   * - 22
     - The ratio is now selected by the reset state, so a model whose hysteresis sits in the comparator trips 61 mV lower on a fall within the release delay.
     - minor
     - The model's divider ratio follows its reset state, which the timer's release sets, and not the comparator.
     - ``model_agreement`` and ``model_vfall`` at every corner, and the planted fault ``divider_segment_misjoined_model``, which moves the model's threshold with the transistors'.

Review of the first circuit
---------------------------

The first circuit met every row at the three corners on the schematic. It was then read as a netlist and run further, with the landed benches, more nodes saved, the fixed-seed mismatch run with one group of devices at a time, slower ramps and cases outside the benches. Each case below was shown by such a run, and the plan's second revision (Architecture, Second revision) answers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - The falling threshold's sigma was 45 to 50 mV at the rail with the ten seeds at each corner, against a budget of 26 mV, and the rising threshold reached 3.047 V on some seeds. Such a part never releases on a 3.0 V rail.
     - serious
     - A larger npn array, a wider and longer amplifier load and sinks, larger bandgap mirrors, and the thresholds centred last.
     - ``vfall_mismatch`` and ``vrise_mismatch`` at every corner, and the 50-seed budget (``make mismatch_budget``) in ``runs/``. Both are met, with a sigma of 19.7 to 21.8 mV on the ten seeds and the highest rising threshold at 2.998 V. The budget is recorded for the first circuit (44.9 mV) and for the second revision (``runs/mismatch_budget.txt``).
   * - 24
     - On 10 ms ramps the hysteresis was 41 to 48 mV. Only the comparator's lag on the 1 ms ramp, about 13 mV per edge, lifted it above 50 mV there.
     - serious
     - Static hysteresis of about 56 mV and a faster comparator.
     - ``hysteresis_slow`` (bench ``trip_slow``, 0.1 mV/us) and ``hysteresis`` at every corner. Both are met, ``hysteresis_slow`` with 54.4 to 56.6 mV.
   * - 25
     - ``vref`` dropped 41 mV within 20 ns of the 200 mV step, and ``tap`` 73 mV where its ratio gives 41 mV, through the n-wells of the pmos input pairs on vdd. The same coupling released ``rst_n`` for 4 us during a fall late in the release delay at ff_hot.
     - serious
     - The comparator's pair well on its tail and a filter capacitor on ``vref``.
     - ``vref_step`` (``step.vref_dev_mv`` at most 10 mV) and ``late_fall_hold`` at every corner. Both are met, ``vref_step`` with 8.7 to 9.0 mV once C_T was clamped below the rail (Fifth review, and Failures, C_T at the rail coupling pgate).
   * - 26
     - A DC operating point found the bias and the bandgap stopped at every corner, because both start-ups acted only on a rising rail.
     - serious
     - Start-ups that also act at DC and inject nothing once the loops run.
     - ``bias_start_dc`` and ``ref_start_dc`` (bench ``op``, transient fallback off) at every corner, and a plain operating point for the loop bench. Both rows are met on the bias, the reference core and the divider, without the comparator and the timer, whose presence stops the DC solve. ``bias_start_dc`` cannot fail (finding 37). The loop bench takes its operating point from a settled 2 ms transient, and the plain operating point stands in ``signoff/pending`` with three recorded attempts.
   * - 27
     - A 1 ms power-up stopped the simulator at ff_hot as the qualifier's output began to flip near 3.0 V, and a trip run whose step could reach 5 us stopped at every corner.
     - serious
     - The qualifier and the starved flips mended.
     - ``hold_mid`` and ``release_mid`` (bench ``pwrup_mid``) at every corner, met. The sign-off run of the second revision stops nowhere after the ready trigger's change, but one crossing's trip run still stops (``signoff/pending``).
   * - 28
     - With Rz shorted the phase margin was still 72.5 to 74.5 deg, so an Rz-shorted fault failed no row.
     - moderate
     - The second stage keeps its balance. The loop with and without Rz is recorded at every corner, and another compensation slip is planted.
     - The planted fault with Rz's body on vss, which moves ``vref`` by about 100 mV through the step and fails ``step_no_reset`` at every corner. The loop with and without Rz at every corner on the schematic (``make loop_bare``, ``runs/loop_bare.txt``), drawn in the datasheet.

Fourth review
-------------

The second revision of the plan was reviewed against the specification before it was built, by working concrete cases through it with hand analysis and short runs of the first circuit. The larger npn array, the injector's leakage, the loop's stability with the larger pair, the doubled amplifier lengths, an Rs of one unit, the coupling fix and the run time held up.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - Longer channels alone could not bring the amplifier to 8 mV at the rail. The kit's width sigma of 3 nm is 0.43 % of the 0.7 um load and 0.22 % of the 1.35 um sinks at any length, and one load device 0.3 % wider moved ``vref`` by 1.35 mV (6.5 mV at the rail).
     - serious
     - The load and the sinks are widened, with their lengths scaled to keep the overdrive, and the width term is counted in the budget.
     - The refamp groups of ``make mismatch_budget``, ``vfall_mismatch``.
   * - 30
     - The bandgap mirrors were missing from the budget. One mirror device 0.3 % wider moved ``vref`` by 2.7 mV (13 mV at the rail), and their threshold, width and current-factor terms add to about 10 mV at the rail.
     - serious
     - Larger and wider mirrors at the same overdrive, with the loop and the power-up slew of ``pgate`` checked again.
     - The bandgap mirrors group of ``make mismatch_budget``, ``vfall_mismatch``, ``phase_margin`` and ``release_fast``.
   * - 31
     - Centred on tt, the thresholds leave no margin. The corners move the midpoint by +14 and -11 mV, so with 3.5 mV of lag per edge and 20 mV of sigma the worst falling threshold at ff_hot is 2.7995 V and the worst rising one at ss_cold 2.9995 V.
     - serious
     - Aim at 16 mV of sigma on 50 seeds and centre on the mean of the corner midpoints.
     - ``vfall_mismatch`` and ``vrise_mismatch`` at every corner, ``make mismatch_budget``.
   * - 32
     - The larger array lowers the core current from 119.9 to 118.1 nA at ss_cold, which drops ``vref`` by 9 mV (44 mV at the rail), and it steepens Vbe by 0.06 mV/K.
     - moderate
     - R1, R2 and R3 are retuned for level and a flat temperature coefficient before the divider is centred.
     - ``vfall`` at every corner.
   * - 33
     - A bias start-up pull-up of a few nanoamperes cannot be built. A 0.3/800 um pmos with its gate on vss carries 30 to 42 nA, and a 2/8 um sense device sinks only about 2 nA, so the start-up node would never fall.
     - moderate
     - A pull-up of about 40 nA, and a sense device of twice the loop device.
     - ``bias_start_dc`` at every corner, ``supply_current`` at tt.
   * - 34
     - With the C_T comparator's well on its tail, emptying C_T drops the tail about 0.6 V, and the ``vref``-side device pulls ``vref`` down 7 to 12 mV just as ``hys`` lowers the tap, so ``ok`` can come back high for a few us on a slow fall.
     - minor
     - That well stays on vdd. Its 18 fF moves ``vref`` by about 12 mV on the fall at ff_hot, well inside the 48 mV that C_T is below ``vref`` at 8 % of the delay.
     - ``late_fall_hold`` at every corner, and ``trip_slow``.

Fifth review
------------

The C_T clamp was reviewed before it was built into the candidate circuits, by working concrete cases through it with hand analysis and short schematic runs without mismatch. The review also met a change that put the C_T comparator's wells on their tail, and that change was taken back (finding 35). The release delay with the clamp's leakage, a dip while C_T is part-charged, the empty sense at ss_cold and the step with the 0.2 pF filter held up.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 35
     - With the C_T comparator's wells on their tail, emptying C_T still moves the tail by about 0.6 V, because it settles one source-gate drop above whichever of C_T and ``vref`` is higher. On a slow fall ``vref`` then dropped 11.7 mV at ff_hot and 10.5 mV at ss_cold, about the tap's hysteresis step, and the tap stood 0.5 mV above ``vref`` for about 1 us after reset asserted at ff_hot.
     - moderate
     - The wells stay on vdd, as finding 34 decided. The clamp alone brings the step to 8.7 mV at ff_hot.
     - ``vref_step``, ``late_fall_hold`` and ``trip_slow`` at every corner.
   * - 36
     - The plan gave the clamp's level as about 1.5 V. It takes the 10 nA at 0.97 V at ff_hot, 1.18 V at tt and 1.34 V at ss_cold, and at ff_hot it already carries 0.38 nA at 0.8 V. Its leakage at ``vref`` is 5.4 pA at ff_hot, which moves the release by under 0.1 us.
     - minor
     - The plan gives the level at each corner.
     - ``release_fast``, ``release_mid`` and ``release_slow`` at every corner.
   * - 37
     - ``bias_start_dc`` cannot fail. With the bias start-up's only path to ``pbias`` and its rail-rise kick removed, the ``op`` bench still found the bias running at 39.16 nA at tt, even from the stopped state, because the 1 Tohm shunt and the weak-inversion loop start it. ``ref_start_dc`` does tell a stopped bandgap (0.0005 nA without its injectors).
     - moderate
     - Show the bias start-up as a transient at a steady rail from a forced stopped state, and plant the missing start-up device as a fault that this bench catches. Not built yet.
     - ``bias_start_dc`` on the new bench. Listed in ``signoff/pending`` as ``bias_start_dc_discrimination``.
   * - 38
     - ``xmirdy`` still runs in its linear region, with ``irdy`` 0.1 V below the rail, by the same mechanism as C_T. ``irdy`` follows a rail step by 192 mV, which puts about 3 to 4 fC on ``pgate``, about 1 mV on ``vref`` (hand estimate).
     - minor
     - None. A clamp cannot be used, because the ready trigger needs ``irdy`` to swing past its trip point.
     - ``vref_step`` and ``step_no_reset`` at every corner.
   * - 39
     - For about 10 us after each discharge ``vref`` stays up to 10 mV low, about 48 mV at the rail, so a rail that settles just below the falling threshold sees almost all of the hysteresis eaten.
     - minor
     - As finding 35.
     - ``trip_slow``.

Review of the drawn core
------------------------

The drawn core was run again after it met every row of the specification at the three corners, with more nodes saved, an AC run of the supply path from the loop bench's operating point, and power-up ramps between those of the benches. The findings below keep that review's numbers, and only those that the benches added after it answer are listed. The rows they name are run by ``signoff run signoff/chrono_warden.toml`` on the drawn core, and the attempts that did not meet a row are recorded in ``runs/attempts/``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The drawn core rejects the supply 10 to 20 dB worse than its schematic. At tt ``vref``/vdd is -47 dB at 1 kHz (schematic -56 dB) and -19 dB at 10 kHz (-31 dB), and the 200 mV step moves ``vref`` by 25 mV (8.8 mV), because the channel's trunks and the stacks' buses run the amplifier's inputs and bias lines beside nets that follow the rail, and the amplifier's gain falls at ff_hot.
     - serious
     - Not met. Ordering the channel's trunks by the supply that each net follows, with a shield of that supply between any two trunks and beside the stacks' drain buses, took back about half of the loss (-56.2 dB at 1 kHz and -26.5 dB at 10 kHz at tt, 17.5 mV through the step), but with it ngspice stopped on a time step too small in four runs of the sign-off and the DC solve of the ``op`` bench failed at tt, so the shields were not drawn into the design. What is left comes through ``vref``'s own couplings and, at ff_hot, through the amplifier's gain, which falls at that corner on the schematic too (Design failures, Supply rejection at ff_hot).
     - ``psrr_1k`` and ``psrr_10k`` on the ``psrr`` bench and ``vref_step`` on ``step``, at every corner. ``runs/attempts/supply_path.txt``.
   * - D3
     - On a 10 us power-up to 2.93 V at tt ``vref`` overshoots to 0.94 V and comes back to 0.586 V, 12 mV below its final value, which opens windows in which the comparator calls the rail good below its threshold.
     - moderate
     - Not met. The kick node emptied by a copy of the mirror current cuts the overshoot on the 30 us to 300 us ramps, but it moves the release after the 100 us ramp at tt outside its window, so it is not kept (Design failures, Start-up on every power-up ramp).
     - ``overshoot_*`` and ``undershoot_*`` on every power-up bench at every corner, read from the rail's pass through 2.0 V. Listed in ``signoff/pending``. ``runs/attempts/startup.txt``.
   * - D8
     - After a 100 us power-up at ss_cold ``vref`` stays near 0 V for 200 us and ``rst_n`` rises 473 us after the rail crossed 2.90 V, outside the 80 to 320 us window, because the amplifier's sink bias and tail lag and the DC start-up's 5 nA is slow.
     - serious
     - Not met. Every fix tried that started the core in time either broke the DC operating point, slowed the 10 us ramp at ss_cold or overshot (Design failures, Start-up on every power-up ramp).
     - ``hold_30us``, ``release_30us``, ``hold_100us``, ``release_100us``, ``hold_300us`` and ``release_300us`` beside the 10 us, 1 ms and 10 ms benches, at every corner, and the release against the ramp in the datasheet. The release rows that are missed are listed in ``signoff/pending``.
   * - D9
     - The loop bench read the phase margin 9 deg high at ngspice's transient operating point. At a DC operating point ff_hot had 50.8 deg.
     - serious
     - DC operating point, Cc 2.5 pF, Rz 1.9 MΩ.
     - ``phase_margin``, ``hand_pm``.

Review of the rail memory
-------------------------

The timer's memory of the rail (Architecture, Loss of the rail) was reviewed before it was built, against the specification and the changed plan, with runs of the changed timer on the drawn core at losses of the rail between those of its benches. The first row is the fault that the change answers. The fixes were built and run, and the rows they name run in ``signoff run signoff/chrono_warden.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - After a release, a loss of the rail to 0 V or 0.5 V for 20 us released ``rst_n`` within a microsecond of the return, because the guards kept their charge while the bias that refreshes them had stopped.
     - serious
     - The timer's memory of the rail sets the discharge latch and clears ``irdy`` and ``qualify`` until the bias has restarted.
     - ``cycle_zero``, ``cycle_half`` and ``cycle_slow``, release and hold rows at every corner.
   * - L2
     - At ff_hot, with the rail lost to 0 V for 20 us and brought back over 200 us, the bias restarts from about 1 V and ``armed`` follows the rail up, so ``clear`` never acts. The latch lets go with C_T at 0.39 V, because its empty sense reads empty while unbiased, and ``rst_n`` is high for 3 us at a 1.25 V rail, 90 us before the crossing. The timer without the memory released 94 us before the crossing in the same case.
     - serious
     - The empty sense's pull-up carries 5 nA instead of 1 nA, so it recharges ``notempty`` as the bias restarts and C_T reads as not empty until the sense reads it empty. The latch then holds the discharge until C_T is empty whatever the ready flag and the qualifier say. The latch now lets go with C_T at 0 V on the 100 and 200 us returns at ff_hot.
     - ``cycle_200us``, a 200 us return, release and hold rows at every corner.
   * - L3
     - At ff_hot on the 100 us return ``clear`` is high only from 0.9 to 1.2 V of rail, and the latch let go with C_T at 0.23 V against a ``vref`` of 0.02 V. The ready flag fell before the C_T comparator could release.
     - minor
     - The same pull-up as L2 holds the discharge until C_T is empty.
     - ``cycle_slow``, release and hold rows at every corner.
   * - L4
     - At tt on the 200 us return the first changed timer stopped ngspice on a time step too small, which KLU runs through.
     - minor
     - The timer as built runs ``cycle_200us`` through with the default solver at every corner.
     - ``cycle_200us`` at tt.
