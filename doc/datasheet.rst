chrono-warden datasheet
=======================

chrono-warden is a brown-out and power-on reset macro on IHP SG13G2 for the always-on 3.3 V rail of an optical-link transceiver. It holds the active-low reset ``rst_n`` low through power-up from 1.2 V, releases it 80 to 320 us after the rail rises through its threshold, and asserts it again within 10 us when the rail falls through 2.90 V. It draws about 1.2 uA from the rail it watches.

A sub-1 V current-mode bandgap on 64 and 512 npn13G2 units makes a 0.60 V reference. Its two-stage amplifier is compensated by a Miller capacitor of 2.5 pF in series with a nulling resistor of 1.9 MΩ. The resistor moves the amplifier's right-half-plane zero into the left half-plane, which keeps the reference from ringing when the supply steps. An rhigh divider scales the rail onto the reference, and a continuous-time comparator decides whether the rail is good. A current-starved timer charges a MIM capacitor from a copy of the bandgap current while the comparator, a coarse rail qualifier and the bandgap's ready flag all say so, and releases ``rst_n`` when the capacitor reaches the reference. While reset is asserted the divider switches to its rising ratio, which gives about 56 mV of static hysteresis at the rail. Every device runs from the monitored rail, and there is no standard-cell logic.

The reference core (bandgap, amplifier, Miller capacitor and nulling resistor) is drawn and extracted. Unless a figure says otherwise, it comes from the sign-off run ``signoff run signoff/chrono_warden.toml``, in which the reference core is its extracted layout and the other blocks are schematics with junction areas and estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - Monitored always-on rail, and the macro's only supply
   * - ``vss``
     - supply
     - Ground
   * - ``rst_n``
     - output
     - Active-low reset, rail to rail, for a load of up to 1 pF
   * - ``rail_ok``
     - output
     - Buffered decision of the comparator, high while the tap lies above the reference, for a load of up to 100 fF. It is not qualified by the power-up sequence (Known limits).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
     - Unit
   * - Rail in operation
     - 3.0
     - 3.6
     - V
   * - Rail over which ``rst_n`` is held low on power-up
     - 1.2
     - threshold
     - V
   * - Temperature
     - 0
     - 70
     - C
   * - Load on ``rst_n``
     -
     - 1
     - pF
   * - Load on ``rail_ok``
     -
     - 100
     - fF

The corners of the sign-off are tt (3.3 V, 27 C), ss_cold (ss MOS, 3.0 V, 0 C, worst-case resistors, capacitors and bipolars) and ff_hot (ff MOS, 3.6 V, 70 C, best-case ones). The mismatch rows run ten fixed seeds at each corner.

Operation
---------

On power-up the timer's discharge holds the timing capacitor C_T empty and ``rst_n`` low while the rail is below the qualifier's level of about 2.5 V, while the bandgap has not started, and while the rail is below the rising threshold. Once all three are good, C_T (2.0 pF) charges from a 10 nA copy of the bandgap current, and ``rst_n`` rises when C_T reaches ``vref``, about 120 us of charge after the start. After a 10 us power-up the start of the bias and the reference adds about 80 us more. The rising threshold lies about 60 mV above the falling threshold, near 2.95 V, so the macro releases on a 3.0 V rail.

When the rail falls through the falling threshold, the comparator drops its decision, the logic forces ``rst_n`` low within a few tens of nanoseconds and empties C_T, and the divider takes its rising ratio. The comparator's lag of 6 to 9 us sets the assertion time on the 1 V/us fall to 2.7 V. A fall that stops just below the threshold leaves the comparator little overdrive, and one to 2.8 V asserts after 14 us at tt and 20 us at ff_hot, as it did before the compensation was resized. These are runs of the drawn core outside the sign-off's benches (``runs/attempts/compensation.txt``). A dip that the comparator sees, however short, empties C_T, so every release after it takes the full delay.

A loss of the rail stops the bias that the timer's guards depend on. The timer keeps a memory of the rail, and when the rail returns quickly from below about half its value it holds C_T empty and ``rst_n`` low, and starts the qualifier and the ready flag from not good, until the bias has restarted. On slower returns, on which the bias restarts early, the discharge latch holds C_T empty until its own empty sense, biased and running, reads it empty. The release after a loss of the rail therefore also takes the full delay after the rising crossing. After the rail has been lost to 0 V or 0.5 V for 20 us it comes 177 to 288 us after the crossing on a 10 us return, 207 to 353 us on a 100 us return, where ss_cold starts as late as after a 100 us power-up, and 152 to 290 us on a 200 us return (Known limits).

Electrical characteristics
--------------------------

The table gives the least, nominal and greatest value of each figure over the three corners and, for the threshold rows, the ten fixed seeds at each corner. The typical column is the tt corner without mismatch, and it is empty where the sign-off runs a figure only with mismatch. The limits are the specification's, or the project's own where the specification gives none.

.. include:: characteristics.rst

The rising threshold is met on the thirty seeds with little to spare. At ss_cold the ten samples lie between 2.941 and 2.989 V, with a mean of 2.960 V and a sigma of 14.6 mV, 2.7 sigma below the 3.0 V bottom of the operating range. The same seeds on the drawing of the core before its compensation was resized gave 3.003 V, so the margin rests on the draw, and a small fraction of parts at ss_cold may not release on a rail held at exactly 3.0 V. The falling threshold of every seed lies within the stretch window of ±50 mV, the lowest at 2.851 V.

Further figures of the reference loop from the same run, which have no limit:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Unity-gain frequency of the reference loop
     - 8.2 kHz
     - 7.0 kHz
     - 9.5 kHz
   * - Gain margin of the reference loop
     - 19.9 dB
     - 20.8 dB
     - 18.7 dB
   * - Supply ripple at ``pgate``, (vdd − pgate)/vdd at 1 MHz
     - −33.0 dB
     - −32.8 dB
     - −33.4 dB

Curves
------

Power-up
   The rail rises from 0 V in 10 us, 1 ms and 10 ms. ``rst_n`` stays low from the moment the rail passes 1.2 V until the release.

   .. image:: figures/powerup.png

Release against the power-up ramp
   The release delay after the rising crossing against the duration of the power-up from 0 V to the corner's rail, from the ``pwrup_fast``, ``pwrup_30us``, ``pwrup_100us``, ``pwrup_300us``, ``pwrup_mid`` and ``pwrup_slow`` benches of the sign-off run. The release holds its 80 to 320 us after ramps of 10 us and of 1 ms and slower at every corner. After ramps of 30 to 300 us at ss_cold the reference starts late and the release comes 387 to 490 us after the crossing, outside the window (Known limits).

   .. image:: figures/release_ramp.png

Trip point against the ramp
   The falling threshold against the duration of a fall from 3.3 V to 2.6 V, from 10 us to 10 ms, from the behavioural model at each corner, with the drawn core's figure at four of the ramps (``make model_ramps``, ``runs/model_ramps.txt``). On fast falls the tap's and the comparator's lag lower the rail at which ``rst_n`` falls, and on the 10 us fall the transistors assert only after the rail has reached 2.6 V. The model follows the transistors to within 1.1 mV on falls of 1 ms and slower, reads 14 to 17 mV low on the 100 us fall, and asserts during the 10 us fall at tt and ff_hot (Behavioural model).

   .. image:: figures/trip_ramp.png

Reference loop with and without Rz
   Loop gain and phase at tt on the schematic, with Rz as designed and with Rz shorted (``make loop_bare``, ``runs/loop_bare.txt``), and the drawn core's loop at tt from the sign-off run. At ss_cold and ff_hot ngspice's DC solve of the schematic's loop circuit fails, so those curves are not drawn. At tt Rz buys 15.8 degrees of phase margin on the schematic, and without it the margin is 55.5 degrees. The drawn core's margin is 66.3 / 70.7 / 60.9 degrees at tt / ss_cold / ff_hot.

   .. image:: figures/loop.png

Supply rejection
   ``vref``/vdd from 10 Hz to 10 MHz with the reference loop closed at its operating point, at each corner, from the ``psrr`` bench of the sign-off run, with the two limits in the loop's band. At 1 kHz it is -49.7, -48.5 and -46.6 dB at tt, ss_cold and ff_hot and at 10 kHz -20.1 to -20.2 dB, against -50 and -28 dB, and it peaks near -18 dB at about 20 kHz, just above the loop's crossover. Above the crossover ``vref``/vdd is set by what couples into ``vref`` against its 0.2 pF filter and rises towards -14 dB at 10 MHz (Known limits).

   .. image:: figures/psrr.png

The 200 mV supply step
   The rail steps from 3.3 V to 3.1 V and back with 10 ns edges. ``rst_n`` does not move, and ``vref`` moves by 24 mV on the drawn core (Known limits).

   .. image:: figures/step.png

Shortest dip that asserts reset
   The shortest dip of the rail below the falling threshold that asserts reset, against the dip's depth, at each corner on the drawn core (``make dip_depth``, ``runs/dip_depth.txt``). Shallow dips must last longer, because the comparator's overdrive is smaller, and the curve moves with the corner. At ff_hot every dip of 100 mV or more asserts reset already at 0.5 us, the shortest dip that the record runs, so those points are upper bounds. In a run of the 400 mV dip with more nodes saved, the 10 ns edge kicked ``vref`` down by about 70 mV and the comparator fell 0.25 us into the dip.

   .. image:: figures/dip_depth.png

Trip ramp
   The ``trip`` bench at tt, 1 ms ramps between 3.3 V and 2.6 V.

   .. image:: figures/trip.png

Device voltages
---------------

The kit rates the sg13_hv gate for 3.3 V, and the rail reaches 3.6 V at ff_hot. Every device whose gate or drain swings with the rail has at least the rated length, and the kit has no device rated higher. The ``stress`` bench runs the whole macro through a 10 us power-up, a 1 V/us fall to 2.7 V and back, and the 200 mV step, and prints the largest voltage across each pair of terminals of any sg13_hv device (``signoff sim signoff/chrono_warden.toml stress --corner ff_hot`` and ``--corner tt``, drawn core).

.. list-table::
   :header-rows: 1

   * - Voltage
     - ff_hot
     - Device at ff_hot
     - tt
   * - Gate to source
     - 3.65 V
     - ``xtimer.xoutn2``
     - 3.34 V
   * - Gate to drain
     - 3.66 V
     - ``xtimer.xbufp``
     - 3.35 V
   * - Drain to source
     - 4.41 V
     - ``xbias.xpullup``
     - 4.17 V
   * - Bulk to source
     - 3.56 V
     - ``xtimer.xrelsp2``
     - 3.26 V

NAND inputs through the step
----------------------------

A glitch on any input of the timer's discharge NAND becomes a full reset, because the request gates the output stage directly. The ``step`` bench prints the lowest of each input as a share of the rail from the release to the end of the run.

.. list-table::
   :header-rows: 1

   * - Input
     - tt
     - ss_cold
     - ff_hot
   * - Comparator decision ``ok``
     - 0.999
     - 0.999
     - 0.999
   * - Rail qualifier
     - 0.943
     - 0.943
     - 0.944
   * - Ready flag
     - 0.993
     - 0.993
     - 0.993

Behavioural model
-----------------

``model/chrono_warden.va`` is a Verilog-A model of the macro for OpenVAF, with the macro's ports, for chip-level simulation in place of the transistors. It uses no events. Each state is an internal node integrated in time and each decision a steep but smooth function, so ngspice and other simulators that load OSDI run it with ordinary time steps. The reference follows the rail through its measured supply sensitivity, the tap trails the rail through the string's own delay, the comparator integrates its overdrive, C_T integrates ``iref``, and the reset state switches the divider's ratio. The hysteresis is therefore the loop from the comparator through the reset state to the divider and back, as in the transistors. The equations, the parameters and the block benches that fit them are given in Behavioural model.

The ``model`` bench fits every parameter at each corner from block benches of the transistors on the drawn core, runs the ``trip`` ramp on the model and on the whole macro, and reads both with the trip bench's measurement. Its figures in the sign-off run are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, tt / ss_cold / ff_hot
     - Drawn core, tt / ss_cold / ff_hot
   * - Falling threshold
     - 2.8844 / 2.8976 / 2.8743 V
     - 2.8850 / 2.8987 / 2.8744 V
   * - Difference (``model_agreement``)
     - 0.60 / 1.09 / 0.11 mV
     -
   * - Rising threshold
     - 2.9490 / 2.9646 / 2.9361 V
     - 2.9454 / 2.9612 / 2.9327 V
   * - Hysteresis
     - 64.5 / 67.0 / 61.7 mV
     - 60.4 / 62.5 / 58.3 mV
   * - Release delay
     - 124.8 / 147.5 / 104.4 us
     - 142.4 / 167.4 / 120.0 us

To use the model, compile it with ``openvaf model/chrono_warden.va``, load the result in ngspice with ``pre_osdi`` (or ``osdi`` in the start-up file), instantiate it as ``N<name> vdd vss rst_n rail_ok <card>`` and give its ``.model`` card the parameters of the corner, which the ``model`` bench writes to ``model_card.spice`` in its run folder. The model holds ``rst_n`` low below the qualifier's level and through the release delay, as the transistors do. On falls of 1 ms and slower its falling threshold lies within 1.1 mV of the transistors' at every corner, and on a 100 us fall it reads 14 to 17 mV low (Curves, Trip point against the ramp). It leaves out the movement of ``vref`` with the rail's slew, the start-up time of the bias and the reference, the ready flag, the discharge latch and the supply current, so it asserts reset 3.2 to 5.4 us after the rail passes 2.90 V on a 1 V/us fall where the transistors take 5.8 to 8.2 us, releases 16 to 20 us early on the trip ramp, and cannot stand in for the ``step`` bench.

Layout
------

The reference core is 465.5 × 332.1 um, 0.155 mm², and ``signoff run signoff/refcore.toml`` finds it clean in the kit's DRC deck and matched by LVS. The blocks outside it are schematics, so the macro's area is not known yet.

.. image:: figures/refcore_layout.png

Known limits
------------

These are open and stand in ``signoff/pending`` with their reasons.

- The 200 mV step moves ``vref`` by 23.9 to 24.5 mV on the drawn core, against 10 mV of the project's own limit and 8.7 to 8.9 mV on the schematic. The extraction couples the amplifier's inputs unequally to the rail. No reset fires, since ``rst_n`` stays at 0.97 of the rail or more.
- When the rail is lost to 0 V and returns with 1 us edges, ``rst_n`` stands at 0.47 of the rail at ss_cold for about 50 ns as the rail passes 1.2 V on its way back. The rail falls faster than reset asserts, so ``rst_n`` keeps about 0.3 V on its load through the loss, and the output's pull-up conducts before its pull-down on a 3 V/us rise. The release that follows takes the full delay.
- The rail reaches 3.6 V at ff_hot, above the kit's 3.3 V rating of the sg13_hv gate (Device voltages).
- ``rail_ok`` can be high during power-up while ``rst_n`` is held low, for example from 9 to 57 us into a 10 us power-up at tt, because it follows the comparator before the reference has settled. Use ``rst_n`` as the power-good signal.
- A DC operating point of the whole macro does not converge at every corner, so a chip-level simulation with the transistors should start from a power-up transient. The model has no such limit.
- After power-up ramps of 30 to 300 us at ss_cold the reference starts late and ``rst_n`` rises 387 to 490 us after the rail crosses its rising threshold, outside the 80 to 320 us of the release delay, because the amplifier's sink bias and tail lag the rail. When the rail returns in 100 us from a loss to 0 V at ss_cold the release comes 353 us after the crossing, because the reference settles late on that return as after those ramps.
- ``vref`` overshoots its final value by up to 52 % on power-up and comes back up to 16.6 mV below it, against 10 % and 1 mV, most at ff_hot. The 10 ms ramp meets both at every corner, and at tt the overshoot is met on the 30 us to 1 ms ramps. While it is below its final value the comparator's threshold at the rail is about 4.9 mV lower for each millivolt.
- ``vref``/vdd in the loop's band is -46.6 to -49.7 dB at 1 kHz and -20.1 to -20.2 dB at 10 kHz on the drawn core, against -50 and -28 dB.
- Runs of the drawn core outside the sign-off's benches found two more. Supply edges of 1 ns and power-up ramps of 100 ms stop ngspice on a time step too small at every corner. Neither case is a bench of the sign-off yet.
- At ss MOS, 3.6 V and 0 C with worst-case passives, outside the sign-off corners, the assertion on the 1 V/us fall takes 10.57 us on the schematic (``runs/crossings.txt``).
