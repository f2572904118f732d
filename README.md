# chrono-warden

chrono-warden is a brown-out and power-on reset macro on IHP SG13G2 for the always-on 3.3 V rail of an optical-link transceiver. It asserts the active-low reset `rst_n` when the rail falls through 2.90 V, holds it through power-up from 1.2 V, and releases it 80 to 320 us after the rail rises through its threshold, on about 1 uA. The reference amplifier is compensated by Miller pole splitting with a nulling resistor in series with the Miller capacitor, which moves the right-half-plane zero into the left half-plane and keeps the reference from ringing on supply steps.

Every block is a hand-written SPICE subcircuit of sg13_hv transistors, the kit's rppd and rhigh resistors, cap_cmim capacitors and npn13G2 transistors. The design is described in `doc/architecture.rst` and its datasheet is `doc/datasheet.rst`. A Verilog-A behavioural model for OpenVAF, `model/chrono_warden.va`, stands in for the transistors in chip-level simulation, and `doc/model.rst` describes it.

```
              ib_ref   +-------------+ vref  +-------------+  ok   +--------------+
     +----------+----->| refcore     |------>| comparator  |------>| timer        |---> rst_n
     | bias     |      | bandgap,    |       | pmos pair,  |       | qualifier,   |
     | beta     |      | refamp,     |---+   | gain stage, |---+   | ready, NAND, |
     | multiplier      | Cc + Rz     |   |   | inverters   |   |   | latch, C_T,  |
     | + start  |      +-------------+   |   +-------------+   |   | Schmitt, out |
     +----------+                        |     ^ tap            |   +--------------+
       | ib_cmp, ib_tmr                  |     |                +--> rail_ok   |  ^
       +---------------------------------|-----|---------------------------------+  |
                                         +-----|--> iref, irdy, vref ---------------+
                       +-------------+         |                                    |
     vdd ------------->| divider     |---------+                                    |
                       | rhigh + Rs  |<--------------- hys (reset asserted) --------+
                       +-------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | Monitored always-on rail, 3.0 to 3.6 V in operation |
| `vss` | supply | Ground |
| `rst_n` | output | Active-low reset, rail-to-rail, for a 1 pF load |
| `rail_ok` | output | Buffered comparator decision, for a 100 fF load |

## Results

The figures come from three kinds of run of the same design. The drawn core column is the sign-off run, `signoff run signoff/chrono_warden.toml`, where the reference core is its extracted layout (Magic's capacitance, with each resistor body's capacitance split between the ends of its unit) and the other blocks are schematics with junction areas and estimated wire loads. The schematic column is `signoff sim signoff/chrono_warden.toml` of every bench with `--schematic`, so that the core is its schematic too. The model column is the Verilog-A model, fitted at each corner on the drawn core by the `model` bench of the sign-off run and run on the same 1 ms ramps. Each cell gives tt / ss_cold / ff_hot, where ss_cold is ss, 3.0 V, 0 C with worst-case passives and bipolars, and ff_hot is ff, 3.6 V, 70 C with best-case ones. The status is that of the drawn core.

| Figure | Limit | Schematic | Drawn core | Model | Status |
|---|---|---|---|---|---|
| Falling threshold, 1 ms ramp (`vfall`) | 2.80 to 3.00 V | 2.880 / 2.894 / 2.870 V | 2.885 / 2.899 / 2.874 V | 2.884 / 2.898 / 2.874 V | met |
| Falling threshold, ten seeds at each corner (`vfall_mismatch`) | 2.80 to 3.00 V | 2.845 to 2.929 V, sigma 19.9 to 21.9 mV | 2.851 to 2.927 V, sigma 14.5 to 16.4 mV | | met |
| Falling threshold within 50 mV, ten seeds (stretch) | 2.85 to 2.95 V | 1 of 30 outside | 0 of 30 outside | | met, stretch |
| Rising threshold, ten seeds at each corner (`vrise_mismatch`) | at most 3.00 V | 2.907 to 2.998 V | 2.908 to 2.989 V | 2.949 / 2.965 / 2.936 V without mismatch | met |
| Hysteresis at the rail, 1 ms ramps (`hysteresis`) | 50 to 110 mV | 65.2 / 68.1 / 62.2 mV | 60.3 / 62.4 / 58.2 mV | 64.5 / 67.0 / 61.7 mV | met |
| Hysteresis on 0.1 mV/us ramps (`hysteresis_slow`) | 50 to 110 mV | 55.5 / 56.6 / 54.4 mV | 54.9 / 55.8 / 53.9 mV | | met |
| Release delay after the rising crossing (`release`) | 80 to 320 us | 138 / 162 / 117 us | 142 / 167 / 120 us | 125 / 147 / 104 us | met |
| Release delay after a 10 us power-up (`release_fast`) | 80 to 320 us | 212 / 289 / 184 us | 220 / 296 / 182 us | | met |
| Release delay after a 1 ms power-up (`release_mid`) | 80 to 320 us | 140 / 191 / 114 us | 145 / 201 / 112 us | | met |
| Release delay after a 30 us power-up (`release_30us`) | 80 to 320 us | 246 / 397 / 211 us | 230 / 387 / 190 us | | not met at ss_cold, pending |
| Release delay after a 100 us power-up (`release_100us`) | 80 to 320 us | 322 / 494 / 276 us | 300 / 490 / 248 us | | not met at ss_cold, pending |
| Release delay after a 300 us power-up (`release_300us`) | 80 to 320 us | 313 / 489 / 266 us | 295 / 490 / 309 us | | not met at ss_cold, pending |
| Release delay after a 10 ms power-up (`release_slow`) | 80 to 320 us | 137 / 167 / 116 us | 141 / 172 / 119 us | | met |
| Reference loop phase margin (`phase_margin`) | at least 55 deg | 71.3 deg at tt; the DC solve fails at ss_cold and ff_hot | 66.3 / 70.7 / 60.9 deg | | met |
| Loop unity-gain frequency (`loop`) | | 8.3 kHz at tt | 8.2 / 7.0 / 9.5 kHz | | no row |
| Supply ripple at pgate, 1 MHz (`loop.psr_db`) | | −48.3 dB at tt | −33.0 / −32.8 / −33.4 dB | | no row |
| Lowest rst_n through the 200 mV step (`step_no_reset`) | at least 0.9 of the rail | 0.975 / 0.972 / 0.977 | 0.975 / 0.972 / 0.977 | | met |
| vref excursion through the step (`vref_step`) | at most 10 mV | 8.7 / 8.9 / 8.8 mV | 24.1 / 23.9 / 24.5 mV | | not met, pending |
| vref/vdd at 1 kHz, loop closed (`psrr_1k`) | at most −50 dB | −55.5 / −55.5 / −48.4 dB | −49.7 / −48.5 / −46.6 dB | | not met, pending |
| vref/vdd at 10 kHz, loop closed (`psrr_10k`) | at most −28 dB | −31.5 / −31.2 / −31.4 dB | −20.2 / −20.2 / −20.1 dB | | not met, pending |
| Lowest NAND input through the step, the qualifier (`step.qual_min_frac`) | | 0.943 of the rail at every corner | 0.943 of the rail at every corner | | no row |
| Assertion after 2.90 V on a 1 V/us fall (`assert_time`) | at most 10 us | 7.3 / 5.4 / 6.9 us | 8.4 / 5.9 / 9.0 us | | met |
| Highest rst_n, 10 us power-up from 1.2 V (`hold_fast`) | at most 0.1 of the rail | up to 4.0e-6 | up to 6.3e-6 | | met |
| Highest rst_n, 1 ms power-up from 1.2 V (`hold_mid`) | at most 0.1 of the rail | up to 8.2e-4 | up to 7.7e-4 | | met |
| Highest rst_n, 30, 100 and 300 us power-ups from 1.2 V (`hold_30us`, `hold_100us`, `hold_300us`) | at most 0.1 of the rail | up to 5.2e-6 | up to 5.2e-6 | | met |
| vref overshoot on power-up, from the rail's pass through 2.0 V (`overshoot_*`) | at most 10 % | 3.6 to 35.5 %; 10 ms ramp 0.2 to 0.4 % | 4.1 to 51.5 %; 10 ms ramp 0.1 to 0.3 % | | not met but on the 10 ms ramp, pending |
| vref return below its final value on power-up (`undershoot_*`) | at most 1 mV | 0.0 to 4.7 mV; 10 ms ramp 0.04 to 0.08 mV | 0.0 to 16.6 mV; 10 ms ramp 0.00 to 0.42 mV | | not met but on the 10 ms ramp, pending |
| Highest rst_n, 10 ms power-up from 1.2 V (`hold_slow`) | at most 0.1 of the rail | up to 4.7e-6 | up to 3.3e-6 | | met |
| Highest rst_n, fast power-up to 2.93 V (`hold_between`) | at most 0.1 of the rail | up to 9.9e-4 | up to 1.0e-3 | | met |
| Highest rst_n through a fall 8 % of the delay before the release (`late_fall_hold`) | at most 0.1 of the rail | up to 1.0e-3 | up to 1.0e-3 | | met |
| Shortest release after dips of 4 to 30 us (`dip_release`) | at least 80 us | 136 / 158 / 115 us | 142 / 164 / 119 us | | met |
| Release delay after a loss of the rail to 0 V for 20 us, 10 us edges (`cycle_zero_release`) | 80 to 320 us | 185 / 254 / 142 us | 222 / 284 / 188 us | | met |
| Release delay after a loss of the rail to 0.5 V for 20 us, 10 us edges (`cycle_half_release`) | 80 to 320 us | 157 / 255 / 153 us | 212 / 288 / 177 us | | met |
| Release delay after a loss of the rail to 0 V for 20 us, 100 us return (`cycle_slow_release`) | 80 to 320 us | 177 / 356 / 138 us | 259 / 353 / 207 us | | not met at ss_cold, pending |
| Release delay after a loss of the rail to 0 V for 20 us, 200 us return (`cycle_200us_release`) | 80 to 320 us | 138 / 319 / 114 us | 190 / 290 / 152 us | | met |
| Release delay after a loss of the rail to 0 V for 20 us, 1 us edges (`cycle_1us_release`) | 80 to 320 us | 175 / 314 / 139 us | 182 / 284 / 152 us | | met |
| Highest rst_n from 1.2 V on the return from the losses with 10 to 200 us returns (`cycle_*_hold`) | at most 0.1 of the rail | up to 2.8e-4 | up to 6.0e-4 | | met |
| Highest rst_n from 1.2 V on the return from the loss with 1 us edges (`cycle_1us_hold`) | at most 0.1 of the rail | 1.0e-4 / 0.47 / 4.4e-5 | 1.0e-4 / 0.47 / 4.4e-5 | | not met at ss_cold, pending |
| Bias current after 10 us and 10 ms power-up (`bias_start_*`) | at least 10 nA | 39 / 32 / 50 nA | 39 / 32 / 50 nA | | met |
| Bandgap branch current after 10 us and 10 ms power-up, through its copy (`ref_start_*`) | at least 10 nA | 149 / 139 / 159 nA | 145 / 135 / 155 nA | | met |
| Bias current at a DC operating point (`bias_start_dc`) | at least 10 nA | 39 / 32 / 50 nA | 39 / 32 / 50 nA | | met, but the bench cannot tell a missing start-up (pending) |
| Bandgap branch current at a DC operating point, through its copy (`ref_start_dc`) | at least 10 nA | 149 / 140 / 159 nA | 141 / 131 / 151 nA | | met |
| Supply current, 3.3 V, 27 C (`supply_current`) | at most 2.0 uA | 1.22 uA | 1.21 uA | | met |
| Supply current, ff, 3.6 V, 70 C (stretch) | at most 3.0 uA | 1.52 uA | 1.51 uA | | met, stretch |
| Hand-predicted phase margin against ngspice (`hand_pm`) | at most 5 deg | 1.3 deg | 2.4 deg | | met |
| Hand-predicted unity-gain frequency against ngspice (`hand_ugf`) | at most 25 % | 1.3 % | 2.5 % | | met |
| Model's falling threshold against the transistors (`model_agreement`) | at most 10 mV | 1.81 / 1.76 / 1.88 mV | 0.64 / 1.14 / 0.14 mV | | met |
| Model's falling threshold (`model_vfall`) | 2.80 to 3.00 V | not run | | 2.884 / 2.898 / 2.874 V | met |

The drawn core (Layout of the reference core) is 465.5 × 332.1 um, 0.155 mm², with 11.5 pF of extracted wiring capacitance, and `signoff run signoff/refcore.toml` finds it clean in the kit's DRC deck and matched by LVS. Its own row, `vref` of the core alone, is 0.595 to 0.601 V against 0.570 to 0.630 V. The project's own script finds no LU.b or wide-line spacing violation, with every N+ point within 16.8 um of a substrate tie.

![Layout of the reference core](doc/figures/refcore_layout.png)

One row of the earlier benches is missed on the drawn core and stands in `signoff/pending`. The step moves `vref` by 24 mV instead of 9 mV, because the extraction couples the amplifier's inputs `va` and `vb` unequally to the rail and to nets that follow it, and couples `vref` to the rail and to `vb` (Design failures, vref through the supply step on the drawn core). No reset fires, since `rst_n` stays at 0.97 of the rail. The highest rising threshold of the thirty seeds is 2.989 V at ss_cold, 11 mV under the bottom of the operating range, but the same seeds gave 3.003 V on the drawing before the compensation was resized, and the window between the 2.93 V of `hold_between` and 3.0 V is only 70 mV (Datasheet, Electrical characteristics). The loop bench reads the phase margin at a DC operating point, and the compensation is sized for it (Design failures, Phase margin read at the transient operating point). The phase margin falls by about 5 degrees on the drawn core, and the architecture gives the reason (Architecture, Drawn core).

The power-up benches of 30, 100 and 300 us, the settling rows on every power-up bench and the `psrr` bench were added after a review of the drawn core (Design review, Review of the drawn core). Their misses stand in `signoff/pending` too. After ramps of 30 to 300 us at ss_cold the reference starts late and the release comes 387 to 490 us after the crossing, because the amplifier's sink bias and tail lag the rail. `vref` overshoots by up to 52 % and rings back up to 16.6 mV below its final value, most at ff_hot, and only the 10 ms ramp meets both rows at every corner. The supply rejection in the loop's band is -46.6 to -49.7 dB at 1 kHz and -20.1 to -20.2 dB at 10 kHz. The changes tried against these rows and the reason each was not kept are in the architecture (Architecture, Start-up and supply rejection).

The benches `cycle_zero`, `cycle_half`, `cycle_slow`, `cycle_200us` and `cycle_1us` release the macro and then take the rail to 0 V or 0.5 V for 20 us and back, with returns of 1 to 200 us. The timer remembers the loss of the rail, holds the discharge and starts the ready flag and the qualifier from not good until the bias has restarted, and its latch holds C_T empty until the empty sense, biased again, reads it empty (Architecture, Loss of the rail), so each release after a loss takes the full delay. Two rows are missed and stand in `signoff/pending`. After the 100 us return at ss_cold the release comes 353 us after the crossing, because the reference settles late on that return as after power-up ramps of 30 to 300 us there. With 1 us edges at ss_cold `rst_n` stands at 0.47 of the rail for about 50 ns as the rail passes 1.2 V on its way back, because it keeps charge on its load through a loss faster than reset asserts.

The Verilog-A model (`doc/model.rst`) takes every parameter from block benches of the transistors at the corner, and its falling threshold on the 1 ms ramp lies within 1.1 mV of the drawn core's at every corner. On the record of falls from 10 us to 10 ms (`runs/model_ramps.txt`) it stays within 1.1 mV on falls of 1 ms and slower and reads 14 to 17 mV low on the 100 us fall, because it leaves out the movement of `vref` with the rail's slew (`runs/attempts/model_ramps.txt`). The `stress` bench, which no row uses, prints the largest voltages across the terminals of any sg13_hv device; at ff_hot the gate sees up to 3.65 V against the kit's 3.3 V rating, and the bias start-up's pull-up sees 4.41 V from drain to source for a few tens of nanoseconds when a fast rail edge pulls its drain below vss (Datasheet, Device voltages).

The benches read the bandgap branch current through its copy `iref`, as the current that the timer or the `op` bench's copy of the timer's clamp takes from it, times the drawn ratio of the branch to the copy. The branch's own devices lie inside the reference core and keep no names once it is extracted. The 0.5 um wide copy carries more than its drawn share, so this reading lies 11 to 16 % above the current in R3 on the schematic.

The planted faults are caught by the sign-off runs. `tests/faults/rz_body_on_vss.patch` wires the well tie under the nulling resistor to vss in the layout and the schematic, which pulls `rst_n` to 0 through the step and fails `step_no_reset` at every corner. `tests/faults/npn_ring_wired.patch` draws and wires the top row and right column of the npn array's dummy ring as Q2 units, which the LVS of `signoff/refcore.toml` finds as 561 Q2 emitters against 512. `tests/faults/divider_segment_misjoined.patch` joins one unit of the divider's top leg to the wrong node of the string, which leaves the top leg ten units short. It is planted twice. On the transistors it lowers the falling threshold to 2.743 V at tt and fails `function_tt`, and the model, whose divider ratios are fitted again from the faulted block, trips at 2.742 V and fails `model_vfall` (`signoff sim` of `trip` and `model` at tt on a patched copy).

The recorded long cases (`make recorded`) are in `runs/` and ran on the schematic before the core was drawn, and before the loop bench took a DC operating point and the compensation changed, so the phase margins in `runs/crossings.txt` were read at ngspice's transient operating point and lie about 9 deg high. The dwells of 1 ms at 2.0, 2.2 and 2.4 V on the way up (`runs/dwell.txt`) hold `rst_n` below a hundred-thousandth of the rail at every corner. The crossings of the specification's ranges (`runs/crossings.txt`, second revision) meet every row of their benches except three cases, which stand in `signoff/pending`: the assertion takes 10.57 us at ss MOS, 3.6 V and 0 C with worst-case passives, the trip run at ss MOS with best-case passives stops on a time step too small, and the DC solve of the `op` bench fails at two of the four crossings. The falling threshold's mismatch budget on 50 seeds at tt (`make mismatch_budget`, schematic) is in `runs/mismatch_budget.txt`. The whole gives a sigma of 20.0 mV, against 10.2 mV for the npn array alone, 7.0 mV for the bandgap mirrors, 6.8 mV for the amplifier's load mirror, 6.2 mV for the divider, 6.1 mV for the amplifier's input pair, 5.9 mV for its folding sinks, 4.7 mV for the comparator and 1.7 mV for the bandgap resistors. The curves in `doc/figures/` other than the layout are drawn by `tools/datasheet.py` from the sign-off run on the drawn core and from the recorded tables in `runs/` (`make model_ramps`, `make dip_depth`, `make loop_bare`), and each names its source and run in its title. The table of electrical characteristics in the datasheet, `doc/characteristics.rst`, is written by `tools/characteristics.py` from the same sign-off run.

## Sign-off

The project is signed off by `signoff`, a tool that must be installed on the machine (`signoff help`). It runs the benches of `signoff/chrono_warden.toml` at every corner and holds each figure to the specification's limits, which are copied unchanged into `signoff/chrono_warden.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on the items of `signoff/pending`, which lists every row, cell and fault that is not met or not built yet, each with its reason.

## Layout rules

The reference core's layout is held to two of the kit's rules by `layout/rules.py` as well as by the kit's own deck, since the specification reads them more strictly than the deck does. `make rules` runs it on `build/layout/refcore.gds`, with the Python of the EDA tools (`PYTHON_EXE`, or `/opt/eda/bin/python3` when it is unset), which has KLayout's `klayout` module.

| Rule | Layers | Limit |
|---|---|---|
| LU.b | N+ Activ outside NWell and PWell:block | Every part within 20 um (Euclidean) of a substrate tie, p+ Activ outside both |
| M1.e | Metal1 | At least 0.22 um beside lines wider than 0.3 um, over a run above 1 um |
| M2.e to M5.e | Metal2 to Metal5 | At least 0.24 um beside lines wider than 0.39 um, over a run above 1 um |
| M1.f to M5.f | Metal1 to Metal5 | At least 0.6 um beside lines wider than 10 um, over a run above 10 um |
| TM2.bR | TopMetal2 | At least 5 um beside lines wider than 5 um, over a run above 50 um |

The kit's deck passes a whole N+ shape that touches the reach of a tie, while here every part of it must lie within reach. The run is the length of the stretch where the space is below the limit, and it continues across a jog in either line. The kit's deck splits the run at each jog and misses the space inside the slot of a single line, and it checks TM2.bR only as a recommended rule.

The script prints one line for each rule with its violations and their places, then these figures.

| Figure | Meaning |
|---|---|
| `lu_b_violations` | N+ areas with a part farther than 20 um from every tie |
| `lu_b_worst_um` | Largest distance of any N+ point from its nearest tie |
| `wide_space_violations` | Stretches beside wide lines narrower than their limit, over all the spacing rules |

It exits with 0 when both rules are met and 1 when either is broken. It exits with 2 when the file is missing or unreadable, has no such top cell, or has no Activ or no metal to judge.

## Set-up and use

On a fresh machine with the kit, ngspice and `signoff` installed, the main job (the macro's characterisation at every corner, the recorded long cases and the datasheet curves) is run by:

```
python3 -m pip install numpy pytest matplotlib && make characterise
```

The tests (the project's own tests of its measurement and layout code, the layout rules on the drawn core, then `signoff run` on every configuration in `signoff/`) are run by:

```
python3 -m pip install numpy pytest && make -j4 test
```

`.ci/run` installs what it uses, runs `make -j4 test` and prints `signoff/pending`. With `-j4` the tests, the layout rules and the two sign-off runs go side by side.

| Make target | What it does |
|---|---|
| `make check` | The project's own tests (pytest) |
| `make layout` | The drawn reference core, `build/layout/refcore.gds`, and its picture in `doc/figures/` |
| `make extracted` | Magic's extraction of the drawn core and the netlist that the benches simulate, `build/extracted/refcore_folded.spice` (Layout of the reference core, Extraction) |
| `make signoff` | `make layout` and `make extracted`, then `signoff run` on every configuration in `signoff/` |
| `make test` | `make check`, `make rules` and `make signoff` |
| `make recorded` | The long cases outside CI: dwells at 2.0, 2.2 and 2.4 V on the way up at every corner, and the crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, each process against the other extreme of the passives), written to `runs/` |
| `make mismatch_budget` | The falling threshold's sigma on 50 fixed seeds at tt, for the whole and for each group of devices alone, written to `runs/mismatch_budget.txt` |
| `make characterise` | `make signoff`, `make recorded` and `make loop_bare`, then the datasheet curves in `doc/figures/` and the table of electrical characteristics, `doc/characteristics.rst` |
| `make model_ramps` | The model's falling threshold on falls of 10 us to 10 ms at every corner, with the drawn core's at four of them, written to `runs/model_ramps.txt` |
| `make dip_depth` | The shortest dip that asserts reset against its depth at every corner on the drawn core, written to `runs/dip_depth.txt` |
| `make loop_bare` | The reference loop at every corner on the schematic, as designed and with Rz shorted, written to `runs/loop_bare.txt` |
| `make npn`, `make divider` | Regenerate the npn array and the divider string from their scripts |
| `make rules` | LU.b and the wide-line spacing rules on the drawn reference core (see Layout rules) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | One subcircuit a block, and the scripts that type out the npn array and the divider |
| `model/` | The Verilog-A behavioural model |
| `benches/` | ngspice decks, their measurement code (`measure.py`), the hand calculation of the loop (`handcalc.py`), the model's fit and comparison (`model.py`) and the device voltage bench (`stress.py`) |
| `layout/` | The KLayout script that draws the reference core, the extraction's configuration and the script that folds its resistor bodies, and the script that measures LU.b and the wide-line spacing rules on a drawn layout |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `runs/` | The configurations and results of the recorded long cases and of the mismatch budget |
| `tests/` | Tests of the measurement, budget, layout rule and extraction code, the planted faults in `tests/faults/`, and the test inputs in `tests/cases/` |
| `tools/` | The scripts of the recorded cases, the mismatch budget, the datasheet curves and the table of electrical characteristics |
| `doc/` | Datasheet, behavioural model, architecture, layout of the reference core, design review and design failures |

The reference for the hand calculation is the worked solution Miller Compensation of a Two-Pole Op Amp (Advanced Electronics national examination, December 2018, Question 3), steps 3 to 7.
