Architecture
============

chrono-warden watches the always-on 3.3 V rail and drives an active-low reset, ``rst_n``. A sub-1 V current-mode bandgap makes a reference ``vref`` of 0.60 V. An rhigh divider scales the rail onto it, and a continuous-time comparator decides whether the rail is above its threshold. While the comparator, a coarse rail qualifier and the bandgap's ready flag all say the rail is good, a current-starved timer charges a MIM capacitor C_T. When C_T reaches ``vref``, a small comparator and a Schmitt trigger release ``rst_n``. Every block runs from the monitored rail in sg13_hv devices, and there is no logic from the kit's standard cells, which are 1.2 V cells.

Blocks
------

Each block is one hand-written SPICE subcircuit in ``circuit/``. Currents are at 3.3 V, 27 C, typical.

.. list-table::
   :header-rows: 1

   * - Cell
     - File
     - Ports
     - Contents
   * - ``bias``
     - ``bias.spice``
     - ``vdd vss ib_ref ib_cmp ib_tmr``
     - Beta multiplier in weak inversion, K = 4, on an rppd resistor of 0.93 MΩ, with a start-up that the rising rail arms. Three nmos outputs each sink 40 nA.
   * - ``refcore``
     - ``refcore.spice``
     - ``vdd vss ib ampout pgate vref iref irdy``
     - ``bandgap`` and ``refamp``. The amplifier output and the mirror gate are separate pins, joined one level up, so the loop can be broken at the core's pins.
   * - ``bandgap``
     - ``bandgap.spice``, ``npn_array.spice``
     - ``vdd vss pgate va vb vref iref irdy``
     - Banba core on 16 and 128 diode-connected npn13G2 units, each its own instance, with rppd resistors. Three pmos mirror branches of 130 nA and two 10 nA copies, ``iref`` and ``irdy``.
   * - ``refamp``
     - ``refamp.spice``
     - ``vdd vss ib inp inn out``
     - Folded first stage on a pmos pair of 400 um² per device, pmos common-source second stage with an 80 nA sink, and Cc of 2 pF in series with the nulling resistor Rz between the two nodes referenced to vdd.
   * - ``divider``
     - ``divider.spice``
     - ``vdd vss hys tap``
     - rhigh string of equal units. An nmos shorts a segment Rs of the bottom leg while ``hys`` is high, which raises the threshold by about 60 mV.
   * - ``comparator``
     - ``comparator.spice``
     - ``vdd vss ib inp inn out outb``
     - Pmos pair, second gain stage and inverters, with no positive feedback of its own.
   * - ``timer``
     - ``timer.spice``
     - ``vdd vss ib iref irdy vref ok rst_n hys``
     - Rail qualifier, ready flag, NAND, discharge latch, C_T, C_T comparator, Schmitt trigger and output stage. ``hys`` is high while reset is asserted.
   * - ``chrono_warden``
     - ``chrono_warden.spice``
     - ``vdd vss rst_n rail_ok``
     - Top level, with the ``rail_ok`` buffer and estimated wire loads.

Normal operation
----------------

C_T is 2.0 pF and ``iref`` 10 nA, so the charge from 0 V to ``vref`` takes about 120 us, and the start of the bias, the reference, the qualifier and the comparator adds about 60 us at tt and 80 us at ss_cold after a fast power-up.

At power-up C_T starts empty and the discharge holds it empty while any of ``ok``, the qualifier and the ready flag is low. The qualifier does not use ``vref``. It stays low until the rail passes a level between 2.1 and 2.7 V, which lies above the rail at which the bandgap has settled and below the lowest rising threshold. The ready flag catches a bandgap that never started. Once all three are high and the discharge latch has seen C_T near 0 V, ``iref`` charges C_T, and the release comes when C_T reaches ``vref``. This level does not move with the rail, so a fall that arrives late in the delay cannot trip the release on its way down.

While reset is asserted, ``hys`` is high and the divider uses its rising ratio. After the release it uses the falling ratio, so the rising threshold sits about 60 mV above the falling one. When the rail falls through the falling threshold, the comparator drops ``ok``, the NAND forces ``rst_n`` low and starts the discharge, and ``hys`` rises, which moves the tap further down.

Reference loop and compensation
-------------------------------

The loop runs from the amplifier inputs (``va`` and ``vb``) through ``refamp`` to ``pgate``, through the pmos mirrors into the two diode nodes, and back. It is loaded by the mirror gates, by the amplifier's large input gates and the rppd resistors' own capacitance on ``va`` and ``vb``, and by the comparator input on ``vref``. At these currents a bare Miller capacitor leaves the right-half-plane zero at gm2/(2π Cc), only a few times the crossover. Rz in series with Cc moves the zero to 1/(2π Cc (Rz − 1/gm2)) in the left half-plane. Rz is rppd at the same width as the bias resistor, so gm2 × Rz is a ratio of two rppd resistors and holds over process and temperature. Rz is drawn over an nwell tied to vdd, so that its capacitance to the substrate does not tie stage 1 to ground on a fast supply step.

The ``handcalc`` bench predicts p1, p2, the zero, the unity-gain frequency and the phase margin from the typical operating point by the two-node analysis of the worked solution (Miller Compensation of a Two-Pole Op Amp, steps 3 to 7), extended by Rz and by the diode nodes of the bandgap, and compares them with ngspice's loop gain.

Changes to the plan
-------------------

The plan was changed in five places after its second review. These changes were reviewed again against the specification before they were built, and the findings of that review are in the design review (Third review).

1. The NAND of ``ok``, the qualifier and the ready flag gates the output stage directly, so any low input holds ``rst_n`` low whatever the C_T comparator says.
2. A discharge request is latched until C_T is sensed near 0 V, so every discharge completes before charging restarts.
3. The release delay after each power-up ramp is held to 80 to 320 us by rows of the project's own, ``release_fast`` and ``release_slow``, with the start-up time inside it.
4. ``hys`` comes from the timer and is high while reset is asserted, instead of from the comparator.
5. The ``dip`` bench sweeps the width of short dips of the rail after release and within the release delay, and the row ``dip_release`` holds every release that follows to at least 80 us after the comparator's return.
