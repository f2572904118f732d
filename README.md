# chrono-warden

chrono-warden is a brown-out and power-on reset macro on IHP SG13G2 for the always-on 3.3 V rail of an optical-link transceiver. It asserts the active-low reset `rst_n` when the rail falls through 2.90 V, holds it through power-up from 1.2 V, and releases it 80 to 320 us after the rail rises through its threshold, on about 1 uA. The reference amplifier is compensated by Miller pole splitting with a nulling resistor in series with the Miller capacitor, which moves the right-half-plane zero into the left half-plane and keeps the reference from ringing on supply steps.

Every block is a hand-written SPICE subcircuit of sg13_hv transistors, the kit's rppd and rhigh resistors, cap_cmim capacitors and npn13G2 transistors. The design is described in `doc/architecture.rst`.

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

Every figure below comes from the schematic (transistor level, with junction areas and estimated wire loads), from `signoff run signoff/chrono_warden.toml` on the second revision of every block. The tt column is the typical corner (3.3 V, 27 C), and the corner column spans tt, ss_cold (ss, 3.0 V, 0 C, worst-case passives and bipolars) and ff_hot (ff, 3.6 V, 70 C, best-case passives and bipolars). Rows marked "no row" are printed by a bench and bound by no limit. The reference core is drawn (`doc/layout.rst`), but the macro's rows still run on its schematic with estimated wire loads, so no figure in this table comes from an extracted netlist, and the Verilog-A model has not been built.

| Figure | Limit | tt | Corners (tt, ss_cold, ff_hot) | Status |
|---|---|---|---|---|
| Falling threshold, 1 ms ramp (`vfall`) | 2.80 to 3.00 V | 2.880 V | 2.870 to 2.894 V | met |
| Falling threshold, ten seeds at each corner (`vfall_mismatch`) | 2.80 to 3.00 V |  | 2.845 to 2.929 V, sigma 19.7 to 21.8 mV | met |
| Falling threshold within 50 mV, ten seeds (stretch) | 2.85 to 2.95 V |  | 2.845 to 2.929 V, 1 of 30 below | missed, stretch |
| Rising threshold, ten seeds at each corner (`vrise_mismatch`) | at most 3.00 V | 2.946 V | 2.907 to 2.998 V | met |
| Hysteresis at the rail, 1 ms ramps (`hysteresis`) | 50 to 110 mV | 65 mV | 62 to 68 mV | met |
| Hysteresis on 0.1 mV/us ramps (`hysteresis_slow`) | 50 to 110 mV | 55.5 mV | 54.4 to 56.6 mV | met |
| Release delay after the rising crossing (`release`) | 80 to 320 us | 135 us | 114 to 158 us | met |
| Release delay after a 10 us power-up (`release_fast`) | 80 to 320 us | 220 us | 189 to 275 us | met |
| Release delay after a 1 ms power-up (`release_mid`) | 80 to 320 us | 138 us | 115 to 176 us | met |
| Release delay after a 10 ms power-up (`release_slow`) | 80 to 320 us | 135 us | 114 to 158 us | met |
| Reference loop phase margin (`phase_margin`) | at least 55 deg | 70.1 deg | 64.8 to 72.7 deg | met |
| Loop unity-gain frequency and gain margin (`loop`) |  | 8.2 kHz, 21.3 dB |  | no row |
| Supply ripple at pgate, 1 MHz (`loop.psr_db`) |  | −47 dB |  | no row |
| Lowest rst_n through the 200 mV step (`step_no_reset`) | at least 0.9 of the rail | 0.975 | 0.972 to 0.977 | met |
| vref excursion through the step (`vref_step`) | at most 10 mV | 8.8 mV | 8.7 to 9.0 mV | met |
| Assertion after 2.90 V on a 1 V/us fall (`assert_time`) | at most 10 us | 7.4 us | 5.4 to 7.4 us | met |
| Highest rst_n, 10 us power-up from 1.2 V (`hold_fast`) | at most 0.1 of the rail | 3.4e-6 | up to 4.0e-6 | met |
| Highest rst_n, 1 ms power-up from 1.2 V (`hold_mid`) | at most 0.1 of the rail | 8.1e-4 | up to 8.1e-4 | met |
| Highest rst_n, 10 ms power-up from 1.2 V (`hold_slow`) | at most 0.1 of the rail | 6.6e-8 | up to 4.8e-6 | met |
| Highest rst_n, fast power-up to 2.93 V (`hold_between`) | at most 0.1 of the rail | 8.7e-4 | up to 1.0e-3 | met |
| Highest rst_n through a fall 8 % of the delay before the release (`late_fall_hold`) | at most 0.1 of the rail | 9.0e-4 | up to 1.0e-3 | met |
| Shortest release after dips of 4 to 30 us (`dip_release`) | at least 80 us | 136 us | 115 to 158 us | met |
| Bias current after 10 us and 10 ms power-up (`bias_start_*`) | at least 10 nA | 39 nA | 32 to 50 nA | met |
| Bandgap branch current after 10 us and 10 ms power-up, through its copy (`ref_start_*`) | at least 10 nA | 149 nA | 139 to 159 nA | met |
| Bias current at a DC operating point (`bias_start_dc`) | at least 10 nA | 39 nA | 32 to 50 nA | met, but the bench cannot tell a missing start-up (pending) |
| Bandgap branch current at a DC operating point, through its copy (`ref_start_dc`) | at least 10 nA | 149 nA | 140 to 159 nA | met |
| Supply current, 3.3 V, 27 C (`supply_current`) | at most 2.0 uA | 1.22 uA |  | met |
| Supply current, ff, 3.6 V, 70 C (stretch) | at most 3.0 uA |  | 1.52 uA | met, stretch |
| Hand-predicted phase margin against ngspice (`hand_pm`) | at most 5 deg | 2.0 deg (68.1 against 70.1) |  | met |
| Hand-predicted unity-gain frequency against ngspice (`hand_ugf`) | at most 25 % | 19.9 % (9.9 against 8.2 kHz) |  | met |
| Hand-predicted p1, p2 and zero (`handcalc`) |  | 0.0012 Hz, 129 kHz, 59 kHz (left half-plane) |  | no row |
| Model's falling threshold against the transistors (`model_agreement`) | at most 10 mV |  |  | not built yet |

Four rows pass with less than a tenth of their window to spare, and the mismatch budget sits at its aim. The highest rising threshold of the thirty seeds is 2.998 V at ss_cold, while at ff_hot the rising threshold without mismatch is 2.933 V, 3 mV above the 2.93 V at which `hold_between` stops the rail. The corners spread the thresholds over about 24 mV and the seeds over about plus and minus 45 mV, which fills that 70 mV window. The slow hysteresis is 54.4 mV at ff_hot against 50 mV, `vref_step` is 9.0 mV at ss_cold against 10 mV, and the falling threshold's sigma on 50 seeds is at the 20 mV that the plan aims at.

The benches read the bandgap branch current through its copy `iref`, as the current that the timer or the `op` bench's copy of the timer's clamp takes from it, times the drawn ratio of the branch to the copy. The branch's own devices lie inside the reference core and keep no names once it is extracted. The 0.5 um wide copy carries more than its drawn share, so this reading lies 11 to 16 % above the current in R3 (131 nA at tt, 120 to 144 nA over the corners).

The planted fault `tests/faults/rz_body_on_vss.patch` ties the nulling resistor's body to vss, which moves `vref` by 166 to 182 mV through the step and fails `step_no_reset` at every corner, and the sign-off run's faults check catches it.

The recorded long cases (`make recorded`, schematic) are in `runs/`. The dwells of 1 ms at 2.0, 2.2 and 2.4 V on the way up (`runs/dwell.txt`) hold `rst_n` below a hundred-thousandth of the rail at every corner. The crossings of the specification's ranges (`runs/crossings.txt`, second revision) meet every row of their benches except three cases, which stand in `signoff/pending`: the assertion takes 10.57 us at ss MOS, 3.6 V and 0 C with worst-case passives, the trip run at ss MOS with best-case passives stops on a time step too small, and the DC solve of the `op` bench fails at two of the four crossings. The falling threshold's mismatch budget on 50 seeds at tt (`make mismatch_budget`) is in `runs/mismatch_budget.txt`, against `runs/mismatch_budget_first.txt` for the first circuit. The whole gives a sigma of 20.0 mV (44.9 mV for the first circuit), against 10.2 mV for the npn array alone, 7.0 mV for the bandgap mirrors, 6.8 mV for the amplifier's load mirror, 6.2 mV for the divider, 6.1 mV for the amplifier's input pair, 5.9 mV for its folding sinks, 4.7 mV for the comparator and 1.7 mV for the bandgap resistors. The curves of the typical corner in `doc/figures/` are drawn by `tools/datasheet.py` from the sign-off run of the second revision.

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
python3 -m pip install numpy pytest && make test
```

`.ci/run` installs what it uses, runs `make test` and prints `signoff/pending`.

| Make target | What it does |
|---|---|
| `make check` | The project's own tests (pytest) |
| `make layout` | The drawn reference core, `build/layout/refcore.gds`, and its picture in `doc/figures/` |
| `make extracted` | Magic's extraction of the drawn core and the netlist that the benches simulate, `build/extracted/refcore_folded.spice` (Layout of the reference core, Extraction) |
| `make signoff` | `make layout` and `make extracted`, then `signoff run` on every configuration in `signoff/` |
| `make test` | `make check`, `make rules` and `make signoff` |
| `make recorded` | The long cases outside CI: dwells at 2.0, 2.2 and 2.4 V on the way up at every corner, and the crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, each process against the other extreme of the passives), written to `runs/` |
| `make mismatch_budget` | The falling threshold's sigma on 50 fixed seeds at tt, for the whole and for each group of devices alone, written to `runs/mismatch_budget.txt` |
| `make characterise` | `make signoff` and `make recorded`, then the datasheet curves in `doc/figures/` |
| `make npn`, `make divider` | Regenerate the npn array and the divider string from their scripts |
| `make rules` | LU.b and the wide-line spacing rules on the drawn reference core (see Layout rules) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | One subcircuit a block, and the scripts that type out the npn array and the divider |
| `benches/` | ngspice decks, their measurement code (`measure.py`) and the hand calculation of the loop (`handcalc.py`) |
| `layout/` | The KLayout script that draws the reference core, the extraction's configuration and the script that folds its resistor bodies, and the script that measures LU.b and the wide-line spacing rules on a drawn layout |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `runs/` | The configurations and results of the recorded long cases and of the mismatch budget |
| `tests/` | Tests of the measurement, budget, layout rule and extraction code, the planted faults in `tests/faults/`, and the test inputs in `tests/cases/` |
| `tools/` | The scripts of the recorded cases, the mismatch budget and the datasheet curves |
| `doc/` | Architecture, layout of the reference core, design review, design failures and the datasheet curves |

The reference for the hand calculation is the worked solution Miller Compensation of a Two-Pole Op Amp (Advanced Electronics national examination, December 2018, Question 3), steps 3 to 7.
