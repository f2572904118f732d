Behavioural model
=================

``model/chrono_warden.va`` is a Verilog-A model of the macro for OpenVAF, which a chip-level simulation can use in place of the transistors. It has the macro's ports (``vdd vss rst_n rail_ok``) and no events. Each state is an internal node integrated with ``ddt``, and each decision is a smooth step, H(u) = (1 + tanh u) / 2 with u limited to ±40. The hysteresis comes from a continuous loop, as in the transistors: the comparator's state sets ``ok``, ``ok`` sets the reset state, and the reset state switches the divider's ratio, which moves the tap further the same way. The comparator's delay on a ramp has two parts, each modelled at its cause. The divider's tap trails the rail through the string's own RC, and the comparator's first stage integrates its overdrive into a node that must swing a fixed amount before the next stage flips.

Equations
---------

.. code-block:: text

   vref   = vref_nominal + vref_slope (V(vdd) - rail_nominal)
   divider_lag d(tap)/dt = V(vdd) (ratio_fall + (ratio_rise - ratio_fall) asserted) - tap
   integration_time dx/dt = tap - vref - offset - clamp(x)    ok = H(x / decision_width)
   clamp(x) = clamp_width (G((x - swing) / clamp_width) - G((-x - swing) / clamp_width))
   qualified = H((V(vdd) - qualifier_level) / qualifier_width)
   enable = ok qualified
   c_timer dct/dt = enable iref H((ct_limit - ct) / release_width) - (1 - enable) c_timer ct / empty_time
   reset_time d(asserted)/dt = 1 - enable H((ct - vref) / release_width) - asserted

G(u) is e^u, continued as a straight line above u = 20 so that Newton's steps stay finite. ``rst_n`` has a conductance of (1 - asserted) / output_resistance to ``vdd`` and asserted / output_resistance to ``vss``, and ``rail_ok`` the same with ``ok`` in place of 1 - asserted. Each output also carries output_capacitance, so ``rst_n`` moves with a time constant of 60 ns into its 1 pF load. Every internal node has a conductance of 1 pS to ``vss``, which keeps the DC solve and the power-up from 0 V defined.

The divider's ratio follows the reset state, because in the transistors the timer drives ``hys`` high while reset is asserted. A model whose hysteresis sits in the comparator trips about 61 mV lower on a fall within the release delay (Design review, Third review). Below the qualifier's level ``qualified`` is low and holds reset asserted, so ``rst_n`` stays at ``vss`` from 0 V upwards. C_T is emptied with a time constant of 0.5 us while ``enable`` is low, and charges from ``iref`` while it is high. The release comes when C_T reaches ``vref``, so the release delay is ``c_timer`` × ``vref`` / ``iref`` after ``ok`` rises.

Between ±``swing`` the clamp is negligible and x is the integral of the overdrive. Outside, the clamp grows by a factor of e for every ``clamp_width``, so while the overdrive holds its sign x rests about ``clamp_width`` × ln(\|overdrive\| / ``clamp_width``) beyond the clamp, under 7 mV at any overdrive the macro sees. When the overdrive changes sign, x leaves the clamp at once and ``ok`` flips as x passes zero. On a ramp that moves the static tap at a rate s, the tap trails its static value by ``divider_lag``, and x takes sqrt(2 ``swing`` ``integration_time`` / s) to travel from its clamp to zero. Each threshold therefore moves by the rail's slew times

.. code-block:: text

   delay = divider_lag + sqrt(2 swing integration_time / s)

so the comparator's part shrinks as one over the square root of the rate.

To use it, compile it with ``openvaf model/chrono_warden.va -o chrono_warden.osdi``, load it in ngspice with ``pre_osdi chrono_warden.osdi`` in a ``.control`` block placed before the circuit, and instantiate it as ``ndut vdd vss rst_n rail_ok warden`` with the corner's card. The ``model`` bench writes that card to ``model_card.spice`` and the parameters, one ``name = value`` a line, to ``model_parameters.txt`` in its run folder. The states can be read as ``ndut#x``, ``ndut#ct``, ``ndut#asserted``, ``ndut#tap`` and ``ndut#vref``, with x in volts between −``swing`` and ``swing``.

Parameters
----------

``benches/model.py`` fits every parameter at each corner from block benches of the transistors, on the drawn reference core. The values below are from the ``model`` bench of the sign-off run, ``signoff run signoff/chrono_warden.toml``, at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block bench
     - How it is read
     - tt / ss_cold / ff_hot
   * - ``vref_nominal``, ``rail_nominal``
     - ``model_reference.sp``: bias and reference core, 2 ms settled at 3.3 V, then at 2.9 V
     - ``vref`` at the end of the 2.9 V hold
     - 0.59787 / 0.60079 / 0.59558 V at 2.900 V
   * - ``vref_slope``
     - same
     - Slope between the two holds
     - −0.26 / −0.12 / −0.62 mV/V
   * - ``ratio_fall``, ``ratio_rise``
     - ``model_divider.sp``: divider at 2.9 V, ``hys`` low and then high through 10 kΩ
     - tap / ``vdd`` at the end of each half
     - 0.20690 and 0.20301 / 0.20690 and 0.20300 / 0.20690 and 0.20303
   * - ``offset``
     - ``model_comparator.sp``: comparator with its bias at 2.9 V, ``inn`` at ``vref_nominal`` behind 1 MΩ, ``inp`` from the divider whose top is swept down at 7 V/s
     - tap − ``inn`` when ``ok`` falls through half the rail
     - −0.112 / −0.093 / −0.149 mV
   * - ``divider_lag``
     - same, with the top swept down from 3.3 V at 0.7 V/ms, the trip ramp's rate
     - The tap's lag behind ``ratio_fall`` × top over the 20 us before the static tap passes ``vref`` + ``offset``, as the difference of the two over the static tap's rate
     - 3.573 / 4.641 / 2.476 us
   * - ``integration_time``
     - same
     - ``swing`` × ``integration_time`` = s d² / 2, with d the time from the static tap passing ``vref`` + ``offset`` to the flip, less ``divider_lag``, and s the static tap's rate
     - 0.7323 / 0.9114 / 0.5471 ns
   * - ``qualifier_level``
     - ``model_timer.sp``: timer with its bias, the reference core and the divider, ``ok`` pulled up through 100 kΩ, rail from 0 to 3.3 V in 10 ms
     - Rail at which the qualifier's output rises through half the rail
     - 2.524 / 2.564 / 2.513 V
   * - ``iref``
     - same
     - The clamp's current once C_T rests on it
     - 10.05 / 9.37 / 10.78 nA
   * - ``c_timer``
     - same
     - ``iref`` over C_T's slope from 0.1 to 0.4 V
     - 2.051 / 2.250 / 1.852 pF

The comparator's input comes from the divider itself, so one sweep gives both delays. The flip comes 6.75, 8.19 and 5.23 us after the static tap passes ``vref`` + ``offset``, of which the tap's lag takes 3.57, 4.64 and 2.48 us. The integrator is fitted at the trip ramp's rate, where the row ``model_agreement`` is read, so on that ramp the model's delay is the block bench's.

The bench checks the fit on a sweep ten times faster, 7 V/ms at the top, the rate of the 100 us fall. There the tap's lag is 3.66, 4.79 and 2.52 us, 2 to 3 % longer than on the slower sweep, but the flip comes 5.38, 6.64 and 4.07 us after the static tap's crossing, where the fitted model gives 4.58, 5.76 and 3.35 us. Less the tap's lag on each sweep, the comparator's own part falls only from 3.18 to 1.71 us at tt as the rate rises tenfold, against the factor of 3.2 of a pure integrator. At each corner it fits 1.0 to 1.3 us of fixed delay plus a part that goes as one over the square root of the rate, which suggests that the later stages, starved at 25 to 45 nA, add a delay of their own. The model leaves that fixed part out, so its delay is 0.7 to 0.9 us short on the faster sweep.

The other parameters set only how sharp and how fast the decisions are, and are not fitted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Role
   * - ``swing``
     - 1 V
     - The integrator's clamp. Only its product with ``integration_time`` sets the delay, so it is fixed, far above the simulator's voltage tolerance of 50 uV.
   * - ``decision_width``
     - 10 mV
     - Width of ``ok`` in x, 1 % of ``swing``, so that on a ramp ``ok`` moves from 2 to 98 % in 2 % of the comparator's own delay
   * - ``clamp_width``
     - 1 mV
     - Width of the clamp in x, 0.1 % of ``swing``
   * - ``qualifier_width``
     - 10 mV
     - Width of the qualifier in the rail
   * - ``release_width``
     - 1 mV
     - Width of the release and of C_T's clamp
   * - ``empty_time``
     - 0.5 us
     - Time constant of the discharge, so that C_T is empty about 2 us after ``enable`` falls, as in the transistors
   * - ``reset_time``
     - 10 ns
     - Time constant of the reset state
   * - ``ct_limit``
     - 1.2 V
     - Level at which C_T stops, as the timer's clamp stops it below the rail
   * - ``output_resistance``, ``output_capacitance``
     - 50 kΩ, 0.2 pF
     - Drive of ``rst_n`` and ``rail_ok``
   * - ``node_conductance``
     - 1 pS
     - Conductance of each internal node to ``vss``

Agreement with the transistors
------------------------------

The ``model`` bench runs the trip bench's ramps (3.3 to 2.6 V in 1 ms and back) on the model and on the transistors with the drawn reference core, and reads both with the trip bench's own measurement. The row ``model_agreement`` holds the difference of the falling thresholds to 10 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, tt / ss_cold / ff_hot
     - Transistors, tt / ss_cold / ff_hot
   * - Falling threshold
     - 2.8844 / 2.8976 / 2.8743 V
     - 2.8850 / 2.8987 / 2.8744 V
   * - Difference (``vfall_err_mv``)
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

The model's rising threshold lies 3.4 to 3.6 mV above the transistors', because its delays are fitted on the falling edge, and because the transistors' ``vref`` sits about 0.25 mV below its settled value on the rising 1 ms ramp and about 0.4 mV above it on the falling one (trip bench at tt). The model's ``vref`` does not move with the rail's slew.

The model's release comes 15.6 to 19.9 us early. The transistors' C_T comparator, starved at 5 nA, takes about 11.5 us after C_T has reached ``vref`` (timer block bench at tt), which the model leaves out. The trip bench's measurement takes the static rising threshold as ``vref`` over the tap's share of the rail 1 us before the release, and on the model that share carries the tap's lag, which shortens the model's reading by a few microseconds more. Read against ``ratio_rise`` instead, the release at tt is 128.3 us on the model.

Run alone on ngspice with the fitted cards, the model holds ``rst_n`` below 2e-11 of the rail from 1.2 V until 3 us before the release on power-up from 0 V in 10 us and in 10 ms at every corner. After the 10 us power-up it releases 136, 161 and 114 us after the start of the ramp, well before the transistors (``release_fast``), since the model has no start-up time. It asserts reset 4.4, 5.4 and 3.2 us after the rail passes 2.90 V on the 1 V/us fall, against 8.2, 5.8 and 8.0 us for the transistors on the drawn core (``assert_time``). On that fall the model's delay is mostly the tap's lag, and it leaves out the fixed part of the comparator's delay.

Trip point against the ramp
---------------------------

``make model_ramps`` fits the model at each corner and runs it on falls of the rail from 3.3 to 2.6 V lasting 10 us to 10 ms, and runs the transistors with the drawn core on four of them (``runs/model.toml``). It writes ``runs/model_ramps.txt``, from which the table below is taken. The record of the first model, with a first-order lag in place of the tap's lag and the integrator, is kept beside its analysis in ``runs/attempts/model_ramps.txt``.

.. list-table::
   :header-rows: 1

   * - Fall
     - Model, tt / ss_cold / ff_hot
     - Transistors, tt / ss_cold / ff_hot
   * - 10 us
     - 2.6318 / 2.6000 / 2.6878 V
     - 2.5991 / 2.5992 / 2.5990 V
   * - 20 us
     - 2.7484 / 2.7267 / 2.7764 V
     -
   * - 50 us
     - 2.8286 / 2.8267 / 2.8342 V
     -
   * - 100 us
     - 2.8568 / 2.8627 / 2.8543 V
     - 2.8734 / 2.8771 / 2.8711 V
   * - 200 us
     - 2.8716 / 2.8814 / 2.8649 V
     -
   * - 500 us
     - 2.8810 / 2.8933 / 2.8718 V
     -
   * - 1 ms
     - 2.8844 / 2.8976 / 2.8743 V
     - 2.8850 / 2.8987 / 2.8744 V
   * - 2 ms
     - 2.8864 / 2.9000 / 2.8758 V
     -
   * - 5 ms
     - 2.8877 / 2.9016 / 2.8768 V
     -
   * - 10 ms
     - 2.8882 / 2.9022 / 2.8772 V
     - 2.8874 / 2.9016 / 2.8762 V

On falls of 1 ms and slower the model lies within 1.1 mV of the transistors at every corner. On the 100 us fall it reads 14 to 17 mV low. There the comparator and the tap together are slower on the transistors than on the model, and the remaining difference is the transistors' ``vref``, which moves with the rail's slew while the model's does not. On the 100 us fall at tt the transistors' ``vref`` dips by 4.5 mV 19 us into the fall and stands 4.8 mV above its settled value when the comparator flips, 4.7 mV of which is the slew's, which lifts the falling threshold by about 23 mV at the rail. The tap trails its static value by 3.5 to 3.9 us through the fall, and the comparator flips 1.8 us after the tap has passed ``vref`` + ``offset``, close to the 1.71 us of the comparator's faster sweep. These figures come from the ramp bench's 100 us fall at tt on the transistors with the drawn core, run with ``tap``, ``vref`` and ``ok`` saved.

On the 10 us fall the transistors do not assert reset before the rail has reached 2.6 V, so they read the bottom of the ramp, and so does the model at ss_cold. At tt and ff_hot the model asserts during the fall, at 2.632 and 2.688 V. On this fall the fixed part of the comparator's delay that the model leaves out is worth 70 to 90 mV at the rail.

Left out
--------

The model leaves out the bandgap's ready flag, the discharge latch (a dip that ends before C_T is empty leaves the rest of its charge), the start-up of the bias and the reference (``vref`` is present from 0 V), the movement of ``vref`` with the rail's slew, the fixed part of the comparator's delay and the supply current.
