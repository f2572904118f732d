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

Every figure below comes from the schematic (transistor level, with junction areas and estimated wire loads) at the typical corner (tt, 3.3 V, 27 C), from `signoff sim signoff/chrono_warden.toml BENCH --corner tt`. The other corners and the mismatch runs are in `signoff run`, whose table is written to `build/signoff/chrono_warden/spec/table.md`, and the rows that are not met yet are listed in `signoff/pending`.

RESULTS_TABLE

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
| `make recorded` | The long cases outside CI: dwells at 2.0, 2.2 and 2.4 V on the way up, and a fall late in the release delay, at every corner, written to `runs/` |
| `make characterise` | `make signoff` and `make recorded`, then the datasheet curves in `doc/figures/` |
| `make npn`, `make divider` | Regenerate the npn array and the divider string from their scripts |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | One subcircuit a block, and the scripts that type out the npn array and the divider |
| `benches/` | ngspice decks, their measurement code (`measure.py`) and the hand calculation of the loop (`handcalc.py`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `runs/` | The configuration and results of the recorded long cases |
| `tests/` | Tests of the measurement code |
| `doc/` | Architecture, design review, design failures and the datasheet |

The reference for the hand calculation is the worked solution Miller Compensation of a Two-Pole Op Amp (Advanced Electronics national examination, December 2018, Question 3), steps 3 to 7.
