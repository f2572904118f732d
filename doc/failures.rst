Design failures
===============

Each failure met while the circuits were built and revised is kept here with its cause and its fix. Every figure is from a schematic simulation. Figures of a single block come from the block benches used while it was designed, which are not kept in the project. Figures of the whole macro come from ``signoff sim`` or ``signoff run`` of ``signoff/chrono_warden.toml`` at the corner named, and from ``make late_fall`` for the late fall.

Bias
----

Bias current 25 % low
   The beta multiplier was sized for n Vt ln K / R and gave 38 nA instead of 50 nA. With the nmos bulks on vss the current is Vt ln K / R. The resistor was reduced to 0.93 MΩ and the outputs made 1:1 copies, for 39 nA in the loop and 40 nA on each output.

Outputs moved 10 % with the rail
   With nmos of L = 4 um and pmos of L = 20 um the outputs moved 9.7 % between 1.7 and 3.6 V. Doubling both lengths cut this to 4.5 %.

Bandgap
-------

Start-up lost to the amplifier
   The first start-up pulled ``pgate`` down directly. At release the wound-up amplifier drove ``pgate`` to vdd and the core fell back to zero with nothing to re-arm the start-up. The start-up now injects current into ``va``, so that the amplifier itself pulls ``pgate`` down, and it is sensed on ``vref``.

vref rose 23 mV over 0 to 70 C
   The planned R1 and R2 gave a PTAT slope, because the npn13G2 Vbe slope is only about −1.8 mV/K at these currents. R1 and R2 were retuned to 0.84 and 8.0 MΩ, which leaves 0.16 mV over the range at tt.

Reference amplifier
-------------------

Nulling resistor on the substrate
   Rz's 0.7 pF to the substrate held stage 1 to ground on a 10 ns rail step. The second stage cut off, ``pgate`` sagged and ``vref`` moved by 90 mV. Rz is now drawn over an nwell tied to vdd, with its bulk pin on vdd, which brought the step to 0.1 mV in the block bench.

Folding sinks smaller than the tail
   With 30 nA sinks under a 40 nA tail, a fully steered input left the excess current no path. The fold node rose to the tail, both cascodes cut off, stage 1 floated and the reference stayed at 40 mV with the bandgap start-up injecting 2.7 uA. Each sink now carries 54 nA, more than the whole tail.

Sink bias slow to settle
   ``nbias`` carries about 4.6 pF of long sink gates and was charged by a 10 nA feed, so the sinks stayed off for about 150 us while the tail pumped the fold nodes to 2.6 V. The reference settled about 200 us after the rail, which left no room for the release delay. A follower from vdd, kicked by the rising rail and clamped one threshold above the sink-diode level, now charges ``nbias``, and the tail is copied from ``nbias`` so it cannot run ahead of the sinks. The reference settles about 55 us after the rail at every corner.

Tail pumped by the bias start-up
   While the bias start-up overdrives ``ib_ref`` for about 20 us, a tail copied from ``ib`` ran at several times 40 nA and pulled ``vb`` negative through the pair's gate capacitance. Taking the tail from ``nbias`` fixed it.

Boost follower left on at the operating point
   The boost node has no DC level of its own, and a DC operating point left the follower on, ``nbias`` at 1.8 V and the amplifier at ten times its current. A bleed device copied from the sink diode now empties the node once ``nbias`` is up.

Phase margin read at the transient operating point
   The loop bench took its AC operating point from ngspice's transient operating point and read 65.9 / 70.2 / 59.7 deg on the drawn core. The nodes agreed with a DC solution to within 0.1 mV, but the AC run that follows the transient gave the npn units the wrong small-signal conductance. The 512-unit diode behind R1 read 9.1 uS at tt, against the 2.6 uS of its current over the thermal voltage, so the diode nodes had the wrong impedances. In a small deck of four units behind a resistor the AC run after the transient read the diode node 2.6 % low, and a DC solve after the transient, with the fallback switched off, read it right. The bench now takes a plain DC solve from nodesets on the core's main nodes, which gave 56.6 / 61.5 / 50.8 deg (``runs/attempts/loop_plain_operating_point.txt``).

   The compensation had been sized against the high reading. At ff_hot the crossover lay at 11.2 kHz, and the load mirror's pole near 20 kHz, the mirrors' gate-drain transcapacitance and the drawn wiring on ``va``, ``vb`` and ``pgate`` took most of the phase there. Cc went from 2.0 to 2.5 pF, which lowers the crossover to 9.5 kHz at ff_hot, and Rz from 1.7 to 1.9 MΩ, which brings the zero at ff_hot from about 73 to 51 kHz by the hand figures. The drawn core now has 66.3 / 70.7 / 60.9 deg. Rz of 2.2 MΩ gave 63.1 deg at ff_hot, but after the 1 V/us fall there ``vref`` came back from its dip and then sank about 7 mV below its level at 2.7 V for some 10 us, level with the tap, and the assertion took 14.4 us against 10 us. A larger Cc slowed the release after a fast power-up at ss_cold (``runs/attempts/compensation.txt``). With the kept sizes the loop rings less on power-up. Every return below the final value fell, and every overshoot but three, which rose after the 30 us and 1 ms ramps at ss_cold (10.5 to 12.1 % and 13.3 to 14.1 %) and after the 100 us ramp at tt (6.1 to 8.1 %, within its 10 %). The release after 30 to 300 us ramps at ss_cold came about 4 % later, the supply rejection at 1 kHz moved by up to 0.2 dB and that at 10 kHz improved by about 1 dB.

   The hand prediction had agreed with the high reading, and against the DC reading it was 11.6 deg high at tt. It left out the mirrors' gate-drain transcapacitance, a right-half-plane zero near 180 kHz at tt. It loaded ``va`` and ``vb`` with half of each input gate to ground, where the gates and wells on the tail tie the two nodes together, and it left out the drawn wiring. It now models all three and reads the wiring from the simulated netlist.

Divider, comparator and timer
-----------------------------

Qualifier spread over corners
   Three weak-inversion pmos diodes and a weak-inversion sensor spread the qualifier's level from 2.00 to 2.77 V. One pmos diode and one sensing nmos in strong inversion give 2.41 to 2.68 V.

Comparator too slow at 20 mV
   A gain device of 1/50 um put about 150 fF on stage 1 and gave 10.7 and 22 us. A 0.3/6 um device brought the delay under 3 us.

Comparator input pair in triode
   Stage 1 swung up to the tail and drove the input device into triode. Diode clamps to the mirror node, off near balance, now stop it.

Divider lag at ss_cold
   A 0.39 pF wire-load estimate gave 4.0 us of tap lag, because the rhigh model already carries about 0.6 pF. The estimate was reduced to 28 loads of 3.5 fF.

Qualifier high at a low rail
   At power-up the qualifier output rose to about 1.2 V on a 1 to 3 V rail, because its starved pull-down waited for a slow bias node. The qualifier's Schmitt trigger now has an unstarved pull-down.

Ready threshold too high
   The ready flag needed 8.4 nA of ``irdy``, so a bandgap at 85 % of its current would not have flagged ready. The sink was halved, which gives 4.2 nA.

Release delay too long after a fast power-up
   With C_T at 3 pF the release came 376 us after the rail's rising crossing on the 10 us ramp at ss_cold, because the reference, the qualifier and the comparator take about 80 us to start there and the C_T comparator adds its own delay. C_T is now 2.0 pF, which keeps the slowest case under 320 us and the fastest trip release above 80 us.

Falling threshold low under mismatch
   The comparator's lag on the 1 ms ramp read the falling threshold about 12 mV below its static value, and three of the thirty mismatch samples fell under 2.80 V. Rs was cut to three quarters of a unit, which raises the falling threshold by 14 mV and leaves the rising threshold, bounded by the 3.0 V rail at ss_cold, where it was. The attempts are in ``runs/attempts/vfall_mismatch.txt``.

Runt release after a short request
   A request shorter than the release path's reset could let ``rst_n`` rise again for a moment before C_T was emptied. The latched discharge now gates the output stage as well as the request.

Release during a fall late in the delay
   The late fall at ff_hot starts the 1 V/us fall to 2.7 V 8 % of the delay before the release, and ``rst_n`` still rises 3 us into the fall, 4 us before the comparator drops ``ok``. ``vref`` is coupled to the rail through the gate-to-well capacitance of the comparator's input pair, whose n-well sits on vdd, so it dips by about a fifth of the rail's step, and C_T, close to ``vref`` by then, passes it. The same coupling moves ``vref`` by 41 mV on the 200 mV step. In the second revision the pair's well sits on its tail and the C_T comparator no longer kicks ``vref``, and the ``late_fall`` bench holds ``rst_n`` low at every corner.

Second revision
---------------

These failures were met while the second revision of every block was built (Architecture, Second revision).

Mismatch budget read from ten seeds
   Ten seeds put the falling threshold's groups at 5 to 25 mV. On 50 seeds the same groups gave up to twice as much (npn array 23.5 mV, amplifier load 23.0 mV, folding sinks 19.8 mV, bandgap mirrors 12.7 mV, divider 7.9 mV, comparator 7.8 mV), and they add up to the whole, 44.9 mV (``runs/mismatch_budget_first.txt``). The budget is now taken on 50 seeds by ``make mismatch_budget``.

Width spread of narrow devices
   The kit draws each MOS width with a sigma of 3 nm and each rhigh width with 10 nm, whatever the device's area. Longer channels alone therefore left the 0.7 um amplifier load and the 1.35 um sinks far above their share. The load, the sinks and the bandgap mirrors were made wider as well as longer. A divider of 1 um rhigh units cut its term from 7.9 to 3.0 mV on 20 seeds, but the larger string capacitance made the assertion on the 1 V/us fall about 2 us slower (12.4 us at tt), so the divider keeps its 0.5 um units.

Bias start-up by a switch on pbias
   A DC start-up whose switch on ``pbias`` was driven to the rail put microamperes through the mirrors and stopped the simulator at ff_hot. The always-on pull-up's current now flows through a diode, and the start-up device mirrors ten times that current into ``pbias``, a few hundred nanoamperes, until the sense device on ``nbias`` takes the whole pull-up current. The pull-up's channel takes about a picocoulomb from its drain as the rail rises, which pulled the start-up node below vss, so a second diode keeps that drain off the node.

Bandgap start-up node left floating
   A bare current comparator between a mirror copy and a sink copy stalled the simulator at the hand-over on slow power-up ramps. A pmos diode now carries whatever the mirror copy cannot supply, and the injector mirrors it into ``va``, so the node stays low-impedance.

Comparator lag
   The first comparator rested its stage 1 about half a volt from the gain stage's trip point, and took 17 to 20 us to flip on the 1 ms ramp. Two clamps from the second stage back to stage 1 now hold it within a few tens of millivolts of the trip point, which cut the lag to about 4 us. Longer loads held the mirror node back for about 4 us after the large overdrive at 3.6 V, a wide third-stage load kicked ``ib`` and made the comparator oscillate near balance at ff_hot, and a weak sink gated by the tap on the output node kicked the tap at every flip and stopped the simulator. Each was undone.

C_T comparator kicking vref
   Once released, C_T charges to the rail and the C_T side of the C_T comparator's pair is off, so the ``vref`` side's output and the tail rose to the rail. Emptying C_T then swept the tail down by 1.6 V and pulled ``vref`` down by up to 100 mV through the ``vref`` device's channel, just as reset asserted. A long diode now holds that output near 0.7 V, so the tail stays one source-gate drop above ``vref``, and C_T is emptied over about 2 us instead of 100 ns.

Qualifier slow on a 1 ms ramp
   The qualifier's diode node, charged by 2.5 nA through an 800 um gate, lagged a 1 ms ramp, and at ff_hot its level rose to about 3.0 V, where the simulator stopped. Both devices now run at 10 nA on 200 um. Shortening only the sensing gate let the diode's own gate couple the node up on a fast rail, and the qualifier read a 2.0 V rail as good for about 120 us.

vref filter too large
   A 1 pF filter capacitor on ``vref`` held the step's excursion down, but ``vref`` recovers from a dip with the time constant R3 C, which added to the assertion time on the fall. The filter is 0.2 pF.

Falling threshold pushed out of the window
   Rs of one unit instead of three quarters lowered the falling threshold by about 14 mV, and with the first reference core's spread one of the thirty fixed-seed samples fell to 2.796 V at ff_hot. With the revised reference core the sigma fell to about 20 mV, and 161 units in the top leg put the lowest falling threshold at 2.845 V (ff_hot) and the highest rising one at 2.998 V (ss_cold). With 160 units the rising threshold at ff_hot fell below the 2.93 V at which ``hold_between`` stops the rail, and that part released there.

No DC operating point
   With the transient fallback switched off and the revised blocks in place, the DC solve of the whole macro fails at every corner. Its source stepping stops at a rail of about 1.14 V. The bias with the revised reference core alone converges, with the bandgap running, and so does the same circuit with the divider, but adding the comparator stops the source stepping at the same 1.14 V. The ``op`` bench therefore solves the bias, the reference core and the divider, with copies of the comparator's and the timer's bias diodes, and it finds both cores running at every corner. The loop bench's circuit needed the 1 Tohm shunt on every node to converge at DC and still failed at ss_cold, so the loop bench took its operating point from a 2 ms transient instead. Where the shunted solve converged, its phase margin was about 7 degrees below the transient operating point's. That difference was put down to the shunt's load on stage 1, but the transient operating point read high, and 1 Tohm moves the margin by only 0.24 degrees (Phase margin read at the transient operating point).

C_T at the rail coupling pgate
   With the revised core the 200 mV step still moved ``vref`` by 13.5 mV at ff_hot, and the largest excursion came about 3 us after each edge rather than at it. Released, C_T charges to the rail and puts the copy ``xmiref`` in its linear region, where half of its gate capacitance ties ``pgate`` to C_T, so ``pgate`` followed the rail's edge by only 96 %. Driving the two timer copies from an ideal copy of ``pgate`` in a trial brought the step to about 7 mV, and driving ``xmiref`` alone that way gave the same, so ``irdy`` adds little. A follower clamp now stops C_T below the rail (Architecture, Changes found while building the second revision), which gave 8.7 mV at ff_hot. The C_T comparator's wells on its tail gave 5.6 mV, but emptying C_T then moved its tail by 0.6 V and ``vref`` by about 11 mV just as reset asserted, so they stay on vdd.

Ready trigger flipping at the rail
   The ready trigger's upper threshold lay 0.12 to 0.13 V below the rail at every corner (3.17 V on a 3.3 V rail at tt), because its feedback device held the pull-down's inner node near 1.9 V. ``irdy`` reaches that level only as ``xmirdy`` leaves saturation, so the trigger flipped over microseconds about 70 us into a 10 us power-up, and three runs of a sign-off run of the candidate circuits stopped there on a time step too small. A 0.3/200 um feedback device and a 160 nA pull-down moved the threshold to 2.50 V (tt), 2.15 V (ss_cold) and 2.85 V (ff_hot), 0.75 to 0.85 V below the rail, in a block bench with a 1 ms triangle on ``irdy``.

Time step too small with the revised circuits
   With the revised core, bias, comparator and timer, about one run in twenty stopped on a time step too small, at a slow edge in the comparator's third stage, at the comparator's flip on the falling ramp, and most often at the ready trigger about 70 us into a 10 us power-up. Each stop was repeatable, and almost any change to the circuit or the options moved it to another run. The comparator alone, with ideal bias and inputs, ran 144 ramps of 20 us to 2 ms with step limits of 0.5 and 5 us at the three corners and eight seeds without a stop. Other options were tried on the 33 trip runs of one candidate (``runs/attempts/second_revision.txt``). None of trapezoidal integration, a looser ``abstol``, the default ``trtol`` or a 0.1 Pohm shunt on every node helped. A 1 Tohm shunt on every node stopped none of the runs, but it raised every threshold by 11 to 21 mV through the divider's nodes, so it stays out of the sign-off options. The ready trigger's change (below) took the stops in the first 110 us of power-up from 2 of 90 runs to none, and the sign-off run that followed had no stop.

Assertion slow at the slow crossing (open)
   At ss MOS, 3.6 V and 0 C with worst-case passives, one of the crossings of the specification's ranges, the assertion on the 1 V/us fall took 10.57 us on the schematic. The rhigh string needs about 7 us to carry the 0.9 V fall to the tap, and ``vref`` dips by 29 mV on the fall, which delays the crossing further. A lumped capacitor pair across the string in its ratio made it worse (11.9 us), because the string's inner nodes pulled the tap back up. A faster string costs supply current or matching, so the case stands in ``signoff/pending``.

Drawn core
----------

These failures were met while the reference core was drawn (Layout of the reference core). Their figures come from ``signoff extract`` and ``signoff sim`` on the drawn core.

Floating resistor bodies in the extraction
   Magic gave each rppd body a net of its own that no device touches, 496 of them in the first drawing. A 10 us power-up at ss_cold ran for 22 minutes of processor time without finishing. Its first 60 us had not finished after 9 minutes, against 15 s for the schematic, and took 19 s once every capacitor on an unlabelled inner net was dropped. The layout script now labels every body and every node between two units, and ``layout/extracted.py`` splits each body's capacitance between the ends of its own unit. The whole power-up then took 96 s.

Resistor ratios off by half a percent
   The first drawing cut every bandgap resistor into units of 128.83 um, which is R1 over 12 units. R2 came out 0.23 % short and R3 0.41 % long, which raises ``vref`` and both thresholds by about 0.5 %, some 15 mV at the rail, against 2.4 mV to spare on the rising threshold under mismatch. Units of each resistor's own length over its count were 0.8 um apart in height, and the taller unit's salicide block then came within 0.1 um of its neighbour's contacts (Sal.d and Sal.e), which a wider pitch only traded for implant notches (pSD.b, EXTB.b). Units of 96.61 um divide all four lengths to within 0.05 %, and the row grew from 229 to 306 um.

Time step too small on the drawn core
   The first sign-off run on the drawn core stopped on a time step too small in two of 40 runs: the trip run of one seed at ss_cold, 1.205 ms in at the comparator's flip on the falling ramp, and the slow trip run at ff_hot 80 us into its power-up. Both named a Q1 unit, as on the schematic. With KLU as ngspice's solver both runs reach their end, and the step run at tt gives the same figures to the digits printed (25.37 mV and 0.9751 of the rail). KLU in every bench then stopped the 10 ms power-up at tt at 3.6 ms, which the default solver runs through, so only the benches that stopped solve with KLU. Once the pmos stack's drain buses were reordered, the default solver also stopped the supply current run at ff_hot 68 us into its power-up, which KLU runs through, so the supply current bench solves with KLU too.

vref through the supply step on the drawn core (open)
   On the drawn core ``vref`` moves by 25 mV through the 200 mV step, against 8.8 mV on the schematic and the 10 mV of ``vref_step``. The step kicks ``va`` and ``vb`` together by about 30 mV instead of 4 mV, and by about 4 mV apart, because the extraction gives ``va`` about 26 fF to vdd and ``vb`` 13 fF, and unequal capacitance to nets that follow the rail. The loop amplifies that difference. ``vref`` adds its own 14 fF to vdd and 20 fF to ``vb``. Reordering the pmos stack's drain buses so that ``va`` and ``vb`` lie side by side left the figure at 25.4 mV, and so did reordering the channel's trunks to keep ``vref`` away from the amplifier's output. On copies of the extraction, removing every capacitor between two nets brought it to 15.3 mV, and keeping only the capacitors to ground 10.4 mV, so layout alone is unlikely to meet the row. ``step_no_reset`` holds at 0.97 of the rail. The row stays in ``signoff/pending`` (``runs/attempts/vref_step_extracted.txt``). A later drawing ordered the channel's trunks by the supply that each net follows and put a shield of that supply between any two trunks and beside the stacks' drain buses. It brought the step to 17.5 mV and ``vref``/vdd at 10 kHz from -19 to -26 dB at tt, but with it ngspice stopped on a time step too small in four runs of the sign-off run (one seed's trip at ss_cold, the 10 ms power-up at ss_cold and the supply current run at ff_hot, at npn13G2 units and at the bias's ``pbias``) and the ``op`` bench's DC solve failed at tt, which the unshielded core runs through, so it was not kept (``runs/attempts/supply_path.txt``).

Start-up on every power-up ramp
-------------------------------

These failures were met while the start-ups were reworked for power-up ramps between 10 us and 10 ms. Their figures come from ``signoff sim signoff/chrono_warden.toml`` of the power-up and ``op`` benches, with ``--schematic`` unless the drawn core is named, and from copies of those runs with more nodes saved. The attempts are in ``runs/attempts/startup.txt``. None of the changes below is in the design, which keeps its start-ups as they were, and the rows that they were to meet stand in ``signoff/pending``.

Rail-rise kick left on (open)
   Only ``xmsense``, with its gate on ``vref``, empties the bandgap's kick node, so ``xminj`` feeds ``va`` until ``vref`` is close to its final value, and the amplifier keeps pulling ``pgate`` down past its operating point. A copy of the mirror current that empties the node through a diode mirrored eight times into ``xmsense`` stops the kick while the core carries a small part of its current. On the 100 us ramp it took the overshoot from 10.8, 18.9 and 17.0 % to 2.0, 1.7 and 4.9 % at tt, ss_cold and ff_hot. The core then runs up on its own for longer, and at tt the release moved from 312 to 331 us after the 100 us ramp and from 303 to 322 us after the 300 us ramp, and to 326 us on the drawn core, outside the 320 us of the window, so the change was not kept. Without the kick the core was left to the 5 nA DC start-up, which took until 350 us on the 100 us ramp at ss_cold.

Sink bias lagging on medium ramps (open)
   ``nbias`` carries about 15 pF and is fed by 25 nA into a strong-inversion diode, a time constant near 90 us, and the boost follower lifts it only while the rail rises fast. On a 100 us ramp at ss_cold it stands at 0.78 V at 100 us against 0.88 V settled, the amplifier's tail and output sink are starved, and the release comes 475 us after the rail's crossing. A copy of ``ib`` that held the follower's gate up until a bleed copy of the sink diode out-drew it brought that release to 285 us, but with it the DC solve of the ``op`` bench failed at ss_cold, at a 0.61 V rail in its source stepping, for every hold and bleed tried. Without the kick capacitor the hold, the follower and the bleed formed a loop that rang, with ``vref`` swinging between 0 and 2.5 V. A feed four times larger (100 nA, with a diode four times wider) brought the release after the 100 us ramp at ss_cold to 371 us and at tt to 296 us, but on the drawn core the 10 us ramp at ss_cold then released after 365 us, because the wider diode takes the boost's kick current at a lower level, and the plain DC solve of the ``op`` bench failed at tt. A boost scaled up with the feed kept the start clean but left the 10 us ramp at ss_cold late, at 331 to 334 us on the schematic, because the boost as designed starts the core on that ramp by overdriving the amplifier for as long as ``nbias`` takes to settle, and that overdrive is also what overshoots at ff_hot.

Tail level with the fold nodes (open)
   With ``nbias`` up early, the reference still waits about 100 us at ss_cold, because the tail sits at 0.4 to 0.7 V while ``vb`` is near 0.1 V, so the input pair carries nothing. The pair's gates and its wells put about 8 pF on the tail, which its own 40 nA charges at a few millivolts per microsecond. Followers that charged the tail, from the boost gate or from the bandgap's kick node, started the core early but added tail current while the core approached its operating point, which raised the overshoot to between 25 and 126 % and moved the release after the 100 us ramp at tt to 345 to 373 us.

Reference overshoot and ringing (open)
   ``vref`` overshoots its final value on most power-up benches, and at ff_hot it comes back several millivolts below it, against 10 % and 1 mV. As the core approaches its operating point the amplifier slews ``pgate`` at the full rate of its output sink while ``vb`` lags ``va``, so its input reverses only after ``pgate`` has passed its operating point by tens of millivolts, and the loop then rings at about 12 kHz. 1 mV of ``pgate`` is about 1.8 mV at ``vref``, so a return of 1 mV needs an approach with almost no ringing. The approach was cleanest when the amplifier ran below its final bias and worst when the boost ran it above. Once ``nbias`` nears its final level it still creeps up by tens of millivolts, and ``vref`` follows it by about 0.1 mV per millivolt, which alone can use the whole 1 mV.

Supply rejection at ff_hot (open)
   At ff_hot ``vref``/vdd at 1 kHz is -48.4 dB on the schematic, against -50 dB for ``psrr_1k`` (-47.7 dB from 10 Hz up to 1 kHz as read at ngspice's transient operating point before the compensation was resized), and the loss is static. A DC solve from the settled transient puts the amplifier's input error at 0.174 mV at 3.6 V and 0.134 mV at 3.5 V, and the core raises that change about elevenfold at ``vref``. At that corner the load mirror's output device and the folding sinks both stand near the edge of saturation, which costs the first stage its gain. A load mirror twice as wide and a longer foot diode together reached -50.2 dB but took 3 deg of phase margin at ff_hot, as read at ngspice's transient operating point (``runs/attempts/supply_path.txt``).

Loss of the rail
----------------

These failures were met while the timer was made to restart after a loss of the rail (Architecture, Loss of the rail). Their figures come from ``signoff sim signoff/chrono_warden.toml`` of the ``cycle_*``, ``dip``, ``iq``, ``trip_slow``, ``pwrup_slow`` and ``model`` benches on the drawn core, and from runs of the same decks with the timer's nodes saved or the loss of the rail changed (``runs/attempts/rail_loss.txt``).

Release on the return from a loss of the rail
   With the rail taken to 0 V for 20 us after a release and brought back in 10 us, ``rst_n`` rose 0.9 us after the rail's rising crossing at tt, and with the rail taken to 0.5 V it rose 0.3 to 0.4 us after it at every corner. On a 100 us return at ff_hot it rose at a 1.75 V rail, 33 us before the crossing. Each early release was a pulse of 2 to 6 us, after which the macro asserted again and released about 200 us later. C_T still held 0.7 V with the rail at 0 V, ``irdy`` and the qualifier's diode node stayed charged, and the bias had stopped, so the sinks that refresh them were off. On the return the ready flag read ready from a 0.9 V rail, and at ff_hot the qualifier read good from 0.75 V. The latch let go of the discharge with C_T at 0.23 V, because its empty sense reads empty until its 1 nA pull-up from the bias has recharged it, and the C_T comparator then saw C_T above a ``vref`` of 0.17 V that had not restarted. The timer now keeps a memory of the rail that sets the latch and clears ``irdy`` and ``qualify`` until the bias has restarted, and the latch's empty sense reads C_T as not empty until its own bias runs (Architecture, Loss of the rail).

Memory read against the rail
   The first memory read ``armed`` with a pmos from vdd against a 5 nA sink from the bias, so it acted whenever the rail rose more than a pmos threshold above ``armed``. That met the three losses of the rail at tt, but ``armed`` follows the rail down through its charging copy, and on the ``dip`` bench at ff_hot every dip to 2.6 V, 1 V below the rail, set the latch on its return. The shortest release after a dip moved from 119.4 to 137.2 us there, and dips that the comparator does not see became resets. An inverter on ``armed`` trips at about 0.4 of the rail instead, so only a rail that has fallen below about half its value acts.

Latch opened by an unbiased empty sense
   With the rail brought back over 200 us instead of 10 us, the bias restarts from about 1 V of rail and ``armed`` follows the rail up, so ``clear`` does not act. At ff_hot the latch then let go with C_T at 0.39 V, because the empty sense's pull-up came from the bias and ``notempty`` stayed low, and ``rst_n`` was high for 3 us at a 1.25 V rail. The timer without the memory released there too, 94 us before the crossing. On the 100 us return at ff_hot ``clear`` acted only from 0.9 to 1.2 V of rail, and the latch let go with C_T at 0.23 V before the ready flag fell. The pull-up now carries 5 nA, an eighth of the bias diode, so ``notempty`` recovers as the bias restarts and reads not empty until the sense pulls it down. On the 200 us return at ff_hot the latch now lets go with C_T at 0 V, the release comes 150 us after the crossing and ``rst_n`` stays below 1e-4 of the rail. A pull-up that needs no bias, a 0.3/800 um pmos with its gate on vss, did the same but moved the simulator's stops (below).

Time step too small with the memory in place
   Each version of the memory moved the sign-off's time-step stops to other runs, always at an npn13G2 unit of the reference core or at ``pbias``, which names only the first device that failed to converge. The first latch set added a pmos driven by ``clear`` in series with the latch's pull-up as well as the nmos. With it ngspice stopped in the ``dip`` bench at ff_hot at the fall of its seventh dip, in the supply current run at ff_hot, in the 10 ms power-up at ss_cold and in the ``model`` bench's timer run at tt. The ``dip`` bench stopped at the same instant with 48 or 96 fF on ``armed``, with a resistor ahead of it and with a weaker charging copy, and ran through once the series pmos and its inner node were removed, so ``clear`` now sets the latch with the nmos alone, which outdrives the pull-up's two pmos in series several times. That version stopped the 10 ms power-up at tt and the ``model`` bench's timer run at tt and ff_hot, which ran through with 50 fF on ``clear`` instead of 20 fF, in line with the other slow nodes that feed a latch. With a 0.3/800 um pmos with its gate on vss as the empty sense's pull-up, the supply current run and the slow trip run at ff_hot stopped 68 and 80 us into their power-up, at the comparator's flip while ``vref`` settles onto the tap. With two such devices in series, whose inner node floats, those runs, the 10 ms power-up at ss_cold, the ``model`` bench's timer run at tt and the returns of ``cycle_zero`` at ff_hot and of ``cycle_1us`` at tt and ff_hot stopped. The pull-up is now a short copy of the bias diode. Last, the ``model`` bench's timer run, a 10 ms power-up with KLU, stopped at the qualifier's flip near 2.5 V at ss_cold on the copy with the planted divider fault, so the planted fault went uncaught there. With steps of at most 1 us instead of 2 us it runs through at every corner with and without the fault, and without KLU it stopped at that flip at tt and ff_hot as well.

Behavioural model and measurements
----------------------------------

These figures come from ``signoff sim signoff/chrono_warden.toml`` of the ``model``, ``trip`` and ``dip_depth`` benches on the drawn core, and from ``make model_ramps`` and ``make loop_bare``.

Model's threshold low on fast falls (open in part)
   The first model delayed the comparator by a first-order lag of 5 to 8 us fitted on the 1 ms ramp, and on a fall of 100 us it read 30 to 32 mV below the transistors. The transistors' delay shrinks with the ramp's rate, about as one over its square root, because the comparator's first stage integrates its overdrive. The model now carries the tap's own lag behind the rail and an integrating comparator, which halves the error to 14 to 17 mV. The rest is ``vref``, which moves with the rail's slew in the transistors, and it waits for the reference core's supply path to be mended. The integrator left out the comparator's fixed delay of about 1 us, so the model asserts 3.2 to 5.4 us after the rail passes 2.90 V on the 1 V/us fall, where the transistors take 5.8 to 8.2 us (``runs/attempts/model_ramps.txt``).

Agreement read as a missing prefix
   At ff_hot the model and the transistors agreed to 0.075 mV, and the sign-off took a figure that small for one printed without its prefix and left ``model_agreement`` unmeasured. The ``model`` bench now names ``vfall_err_mv`` in ``as_printed``.

Release counted from a dip of the rail
   When the comparator flips at the end of the trip ramp, ``rail_ok``'s buffer dips the rail by about 4 mV through the bench's 10 Ω source. The rail then recrossed the static rising threshold at the flip, and the delay was counted from that recrossing, so ``release_us`` left out the comparator's lag and read about 7 us short at tt. The crossing is now the first one after the rail was last 10 mV below the threshold.

vref lifted by the approach to a dip
   The first dip bench moved the rail down at 7 mV/us to 2.93 V before each train of dips. ``vref`` then rose 9 mV above its settled value as the reference loop recovered, and reset asserted at 2.928 V before any dip. The bench now approaches at 2 mV/us to 2.95 V and holds 50 us before the ramp that finds the threshold.

Rz's worth understated
   The architecture gave the loop without Rz from a copy with Rz removed, which also removed its body's capacitance on stage 1, and said that a bare Miller capacitor would still meet the phase margin by 2.5 degrees at ff_hot. With Rz shorted in place the margin at ff_hot was 54.1 degrees on the schematic, as read at ngspice's transient operating point, so the bare capacitor would miss the 55 degree limit. At the DC operating point and with the present compensation the schematic has 55.5 degrees at tt without Rz against 71.3 degrees with it, and its DC solve fails at the other two corners (``runs/loop_bare.txt``).

Simulation
----------

Timestep too small at the timer's logic
   Whole-macro transients stopped at the flips of the timer's starved Schmitt triggers and gates, always reported at the first npn13G2 instance, which names only the first device that failed its convergence test as the solution wandered, not the cause. Three causes were found and fixed. The inner nodes of series stacks of 200 um devices floated to ±7 V, so each stack is now one 800 um device. Schmitt triggers whose inner nodes carried only their junctions flipped with no capacitance to limit the regeneration, so the logic nodes now carry an estimated 20 fF (5 fF inside the NAND stack) and the triggers' inner nodes 50 fF. The remaining stops came when an ``rst_n`` edge pulled a current spike through the bench's 10 Ω source into a rail with no capacitance at all, and they were fixed by the rail's own estimated capacitance (2 pF, mostly the nwell under Rz), by the sign-off options ``method=gear reltol=1e-4 abstol=1e-11 vntol=5e-5 trtol=1``, and by a 0.3 us step limit in the dip bench and 1 us in the dwell bench.

Solver stops with the resized compensation
   Each resizing of the compensation moved ngspice's stops to runs that had gone through before. With Rz of 2.2 MΩ the sign-off run stopped on a time step too small in ``pwrup_slow`` and ``cycle_200us`` at tt, and the ``op`` bench's DC solve stalled at ss_cold. With 1.9 MΩ in units 43.59 um long the DC solve still stalled in source stepping at a rail of 1.16 V at ss_cold, and it ran with units of 42.5, 43.2, 43.8 and 44.0 um, so they are drawn 43.8 um long. In the sign-off run of that drawing the ``dip`` bench stopped on a time step too small at the 10 ns fall of its seventh dip at ff_hot, with steps of at most 0.2, 0.25 or 0.3 us, with KLU and with trapezoidal integration, and ran through with 1 Pohm on every node, which it now carries. The ``model`` bench's timer run stopped at ss_cold with steps of at most 1 us and runs with 0.5 us.

Loop operating point at zero current
   The bias and the core also balance at zero current, and their start-ups act only on a rising rail, so a DC operating point found the stopped state and the loop gain was near zero. The loop bench then took its operating point from a 400 us and later a 2 ms transient from 0 V (ngspice's ``optran``), and now from a DC solve started at nodesets on the running core (Phase margin read at the transient operating point). The timer stopped that transient, so the loop bench carries a copy of the timer's load on ``vref`` instead of the timer.
