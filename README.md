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

Every figure below comes from the schematic (transistor level, with junction areas and estimated wire loads), from the `signoff run signoff/chrono_warden.toml` of `.ci/run` on a clean clone. The tt column is the typical corner (3.3 V, 27 C), and the corner column spans tt, ss_cold (ss, 3.0 V, 0 C, worst-case passives and bipolars) and ff_hot (ff, 3.6 V, 70 C, best-case passives and bipolars). Rows marked "no row" are printed by a bench and bound by no limit. The layout has not been drawn, so no figure comes from an extracted netlist, and the Verilog-A model has not been built.

| Figure | Limit | tt | Corners (tt, ss_cold, ff_hot) | Status |
|---|---|---|---|---|
| Falling threshold, 1 ms ramp (`vfall`) | 2.80 to 3.00 V | 2.899 V | 2.894 to 2.909 V | met |
| Falling threshold, ten seeds at each corner (`vfall_mismatch`) | 2.80 to 3.00 V |  | 2.804 to 2.968 V | met |
| Falling threshold within 50 mV, ten seeds (stretch) | 2.85 to 2.95 V |  | 2.804 to 2.968 V | missed, stretch |
| Rising threshold, 1 ms ramp (`trip.vrise`) |  | 2.970 V |  | no row |
| Hysteresis at the rail (`hysteresis`) | 50 to 110 mV | 71 mV | 60 to 78 mV | met |
| Release delay after the rising crossing (`release`) | 80 to 320 us | 142 us | 117 to 169 us | met |
| Release delay after a 10 us power-up (`release_fast`) | 80 to 320 us | 219 us | 173 to 305 us | met |
| Release delay after a 10 ms power-up (`release_slow`) | 80 to 320 us | 146 us | 119 to 182 us | met |
| Reference loop phase margin (`phase_margin`) | at least 55 deg | 79.3 deg | 77.7 to 82.1 deg | met |
| Loop unity-gain frequency and gain margin (`loop`) |  | 8.6 kHz, 22.4 dB |  | no row |
| Supply ripple at pgate, 1 MHz (`loop.psr_db`) |  | −53 dB |  | no row |
| Lowest rst_n through the 200 mV step (`step_no_reset`) | at least 0.9 of the rail | 0.975 | 0.972 to 0.976 | met |
| vref excursion through the step (`vref_step`) | at most 10 mV | 41.2 mV | 40.8 to 42.2 mV | not met, pending |
| Assertion after 2.90 V on a 1 V/us fall (`assert_time`) | at most 10 us | 8.1 us | 6.4 to 8.9 us | met |
| Highest rst_n, 10 us power-up from 1.2 V (`hold_fast`) | at most 0.1 of the rail | 3.4e-6 | up to 4.0e-6 | met |
| Highest rst_n, 10 ms power-up from 1.2 V (`hold_slow`) | at most 0.1 of the rail | 3.4e-9 | up to 1.3e-6 | met |
| Highest rst_n, fast power-up to 2.93 V (`hold_between`) | at most 0.1 of the rail | 5.2e-6 | up to 5.4e-6 | met |
| Shortest release after dips of 4 to 30 us (`dip_release`) | at least 80 us | 126 us | 126 to 148 us | met |
| Bias current after 10 us and 10 ms power-up (`bias_start_*`) | at least 10 nA | 39 nA | 32 to 50 nA | met |
| Bandgap branch current after 10 us and 10 ms power-up (`ref_start_*`) | at least 10 nA | 131 nA | 120 to 143 nA | met |
| Rising threshold, ten seeds at each corner (`vrise_mismatch`) | at most 3.00 V |  | 2.868 to 3.047 V, 9 of 30 above | not met, pending |
| Hysteresis on 0.1 mV/us ramps (`hysteresis_slow`) | 50 to 110 mV | 48.8 mV | 48.8 and 51.6 mV, no figure at ff_hot (time step too small) | not met, pending |
| Highest rst_n through a fall 8 % of the delay before the release (`late_fall_hold`) | at most 0.1 of the rail | 0.0013 | 0.0011 to 1.0 (ff_hot) | not met, pending |
| Highest rst_n, 1 ms power-up from 1.2 V (`hold_mid`) | at most 0.1 of the rail | 1.1e-6 | up to 1.1e-6 | met |
| Release delay after a 1 ms power-up (`release_mid`) | 80 to 320 us | 142 us | 131 to 166 us | met |
| Bias current at a DC operating point (`bias_start_dc`) | at least 10 nA | 39 nA | 32 to 50 nA | met |
| Bandgap branch current at a DC operating point (`ref_start_dc`) | at least 10 nA | 0.0004 nA | up to 0.017 nA | not met, pending |
| Supply current, 3.3 V, 27 C (`supply_current`) | at most 2.0 uA | 1.03 uA |  | met |
| Supply current, ff, 3.6 V, 70 C (stretch) | at most 3.0 uA |  | 1.26 uA | met, stretch |
| Hand-predicted phase margin against ngspice (`hand_pm`) | at most 5 deg | 0.8 deg (78.5 against 79.3) |  | met |
| Hand-predicted unity-gain frequency against ngspice (`hand_ugf`) | at most 25 % | 17.7 % (10.2 against 8.6 kHz) |  | met |
| Hand-predicted p1, p2 and zero (`handcalc`) |  | 0.0018 Hz, 100 kHz, 115 kHz (left half-plane) |  | no row |
| Model's falling threshold against the transistors (`model_agreement`) | at most 10 mV |  |  | not built yet |

The planted fault `tests/faults/rz_body_on_vss.patch` ties the nulling resistor's body to vss, which moves `vref` by about 100 mV through the step and fails `step_no_reset` at every corner, and the sign-off run's faults check catches it.

The recorded long cases (`make recorded`, schematic) are in `runs/`. The dwells of 1 ms at 2.0, 2.2 and 2.4 V on the way up hold `rst_n` below a millionth of the rail at every corner. The crossings have not been run yet. The falling threshold's mismatch budget of the schematic on 50 seeds at tt (`make mismatch_budget`, `runs/mismatch_budget_first.txt`) gives a sigma of 44.9 mV for the whole, against 23.5 mV for the npn array alone, 23.0 mV for the amplifier's load mirror, 19.8 mV for its folding sinks, 14.1 mV for its input pair, 12.7 mV for the bandgap mirrors, 7.9 mV for the divider and 7.8 mV for the comparator. The curves of the typical corner in `doc/figures/` are drawn by `tools/datasheet.py` from the sign-off run of the first circuits.

A second revision of every block, which answers the review of the first circuits (`doc/design_review.rst`), has been built and run but is not yet in the design, because some of its runs stop on a time step too small. It is described in `doc/architecture.rst` (Second revision), and the rows it is for stand in `signoff/pending`.

## Sign-off

The project is signed off by `signoff`, a tool that must be installed on the machine (`signoff help`). It runs the benches of `signoff/chrono_warden.toml` at every corner and holds each figure to the specification's limits, which are copied unchanged into `signoff/chrono_warden.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on the items of `signoff/pending`, which lists every row, cell and fault that is not met or not built yet, each with its reason.

## Set-up and use

On a fresh machine with the kit, ngspice and `signoff` installed, the main job (the macro's characterisation at every corner, the recorded long cases and the datasheet curves) is run by:

```
python3 -m pip install numpy pytest matplotlib && make characterise
```

The tests (the project's own tests of its measurement code, then `signoff run` on every configuration in `signoff/`) are run by:

```
python3 -m pip install numpy pytest && make test
```

`.ci/run` installs what it uses, runs `make test` and prints `signoff/pending`.

| Make target | What it does |
|---|---|
| `make check` | The project's own tests (pytest) |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make test` | Both of the above |
| `make recorded` | The long cases outside CI: dwells at 2.0, 2.2 and 2.4 V on the way up at every corner, and the crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, each process against the other extreme of the passives), written to `runs/` |
| `make mismatch_budget` | The falling threshold's sigma on 50 fixed seeds at tt, for the whole and for each group of devices alone, written to `runs/mismatch_budget.txt` |
| `make characterise` | `make signoff` and `make recorded`, then the datasheet curves in `doc/figures/` |
| `make npn`, `make divider` | Regenerate the npn array and the divider string from their scripts |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | One subcircuit a block, and the scripts that type out the npn array and the divider |
| `benches/` | ngspice decks, their measurement code (`measure.py`) and the hand calculation of the loop (`handcalc.py`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `runs/` | The configurations and results of the recorded long cases and of the mismatch budget |
| `tests/` | Tests of the measurement and budget code, and the planted faults in `tests/faults/` |
| `tools/` | The scripts of the recorded cases, the mismatch budget and the datasheet curves |
| `doc/` | Architecture, design review, design failures and the datasheet curves |

The reference for the hand calculation is the worked solution Miller Compensation of a Two-Pole Op Amp (Advanced Electronics national examination, December 2018, Question 3), steps 3 to 7.
