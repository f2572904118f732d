Layout of the reference core
============================

The reference core ``refcore`` is drawn by ``layout/refcore.py`` from the kit's PCells (npn13G2, rppd, cmim, pmosHV, nmosHV, ptap1 and ntap1). The script places the devices, draws straight wires and straps, and writes ``build/layout/refcore.gds`` and the picture below (``make layout``). Every device size is the one in ``circuit/``, and the schematic is unchanged.

.. image:: figures/refcore_layout.png

Floor plan
----------

The core is 465.5 um wide and 332.1 um high. The row of bandgap resistors beside the npn array sets the width, and the long nmos devices, whose channels of 400 um lie along x, come close to it. Every block brings its nets out on Metal2 buses at its edge. One routing channel, 21.6 um high between the npn array and the pmos devices, holds a Metal3 trunk for each of the 25 nets, and Metal4 drops join every bus to its trunk, crossing the blocks between. Every port is labelled on its trunk.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Contents
   * - nbias stack, bottom
     - 409.9 × 37.7
     - Every nmos on ``nbias``: the folding sinks, the start-up sink, the sink diode, the tail copy, the boost bleed and the output sink
   * - Bandgap resistors
     - 305.5 × 104.8
     - R1, R2a, R2b and R3 in 435 interleaved units
   * - npn array
     - 153.7 × 162.0
     - Q1 and Q2 in 24 × 24 units inside a ring of dummies
   * - Small capacitors, above the resistors
     - 58.1 × 18.5
     - ``xboost_kick``, ``xfilter`` and ``xcs``
   * - pmos stack
     - 283.1 × 53.3
     - The mirrors and their copies, the load mirror, the bias, the cascode and sink feeds and the DC start-up
   * - Input pair
     - 103.8 × 55.0
     - ``xinput_plus`` and ``xinput_minus`` in four columns, in a well tied to ``tail``
   * - Top row
     - 344.8 × 45.8
     - Cc, the short nmos (cascodes, foot, boost, rail-rise injection and its sense), the second stage with the tail source, and Rz

Each MOS is drawn as one gate along x with its source at the left and its drain at the right, and devices are stacked upwards in a block. Every net of a stack has one vertical Metal2 bus, and a gate bus runs over the channels and drops on each gate from a contact strip above its device. Bands of substrate ties (ptap1) run along the nmos stacks and bands of well ties (ntap1, 1 um wide) along the pmos stacks, at the bottom, at the top and across the middle of the taller stacks.

Matching
--------

The npn array holds 26 × 26 units at a pitch of 5.8 × 6.21 um, whose substrate rings are shared and contacted on Metal1. The inner 24 × 24 units are split into 3 × 3 tiles, and each tile has a Q1 unit at its centre and eight Q2 units around it, so the 64 Q1 units lie symmetrically about the array's centre. Each unit joins collector and base on Metal1, its emitter goes to vss on a Metal2 strap tied to the substrate ring at every row, and the units of each row reach their net on Metal3 rows that meet a Metal4 bus at each side. The outer ring of 100 units has every terminal on vss, so the LVS drops them as shorted dummies.

The four bandgap resistors are rppd units of 0.5 × 96.61 um at a pitch of 0.7 um. That unit divides the four lengths to within 0.05 %, so the drawn ratios of R1, R2 and R3, which set ``vref``, are within 0.09 % of the schematic's. Each side of the row's centre takes half of each resistor's units in the order of a running share, the odd units of R2a, R3 and R2b stand at the centre, and the second half mirrors the first, so each resistor's centroid lies at the row's centre and R2a and R2b alternate. Each resistor's units are joined in series by Metal2 links along its own track at the top or the bottom. The first end of each resistor comes out at the top, and the last end of a resistor with an odd count of units comes out below the row.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Units
     - Drawn length
     - Schematic length
   * - R1
     - 16
     - 1545.76 um
     - 1546 um
   * - R2a, R2b
     - 163 each
     - 15747.43 um
     - 15754 um
   * - R3
     - 93
     - 8984.73 um
     - 8981 um
   * - Rz, 1 um wide
     - 170
     - 7446.00 um
     - 7446 um

The drain buses of the pmos stack run from ``ib``, ``start``, the load mirror and stage 1 through the bias nets to ``iref``, ``va``, ``vb`` and ``vref``, so that the amplifier's two inputs lie side by side between quiet nets. The mirror devices ``xma``, ``xmb`` and ``xmc`` are each split into two units 1.5 um wide and stacked as A B C, the two copies, then C B A, all centred on one x, so every branch and both copies share the stack's centroid. The load mirror is stacked A B B A in units 1.25 um wide, and the folding sinks are stacked A B B A in units 2.65 um wide. The input pair is split into eight units 10 um wide for each device, in four columns stacked A B B A, B A A B, B A A B and A B B A, which is a common centroid in both directions.

Rz is a serpentine of 170 units over an n-well tied to vdd by its own ntap1 band, as its body pin in the schematic is vdd. Cc (40.8 × 40.8 um) stands in the top row beside the short nmos of the amplifier. Each cap_cmim has its top plate, the first pin in the schematic, on TopMetal1 led out to one side, and its bottom plate on Metal5.

Rules
-----

The kit's KLayout deck finds no error in the layout, and the match finds every device and port. The project's own script ``layout/rules.py`` measures LU.b and the wide-line spacing rules again as the specification words them, since the kit's deck passes an N+ area of which only a part lies near a tie. Three rules shaped the drawing.

- Every N+ active area outside a well lies within 20 um of a substrate tie (LU.b). The npn units sit in contacted substrate rings, and the nmos stacks have tie bands along their full length at their bottom and top, which are less than 40 um apart. The pmos stack and the input pair, whose P+ areas must lie as close to a well tie (LU.a), have a third band across their middle.
- Metal1 lines wider than 0.3 um keep at least 0.22 um to other nets. These are the npn substrate rings, 0.9 um from the unit leads, the source and drain straps of the stacks, 0.6 um wide and more than 1 um apart, and the heads of the resistor units, 0.24 um apart for the 0.5 um units and 0.34 um for Rz.
- The npn emitter straps are 1.85 um wide on Metal2 and keep 0.275 um to the unit leads beside them, above the 0.24 um of wide lines. Every other line from Metal2 to Metal4 is 0.3 um wide, and the capacitor plates on Metal5 keep 1.59 um to the top-plate pads.

Extraction
----------

``make extracted`` runs the match and Magic's extraction of capacitance (``signoff extract layout/extraction.toml refcore``) and then ``layout/extracted.py``, which writes ``build/extracted/refcore_folded.spice``. Both configurations name that netlist as the core's ``extracted``, so every row simulates it.

Magic gives each rppd body a node of its own that no device touches, so the body's capacitance to the substrate, the well and its neighbours hangs on 605 nets with no path to any other. With those nets a 10 us power-up at ss_cold ran for more than 22 minutes of processor time without finishing, against 114 s for the schematic. The layout script therefore labels every body and every node between two units of a resistor, and ``layout/extracted.py`` splits each body's capacitors equally between the two ends of its own unit, as the kit's model card places a resistor's own capacitance at its ends. Only the part of a body's capacitance that would land between an end and itself is dropped, under 1 % of the total.

Extraction also drops ``selft=0`` from every npn13G2, and the script puts it back on all 676 units, dummies included. With the folded netlist the same power-up took 96 s with ``selft=0`` and 106 s without it, so the self-heating stall did not appear there. It is put back all the same, so that the extracted core runs the same npn model as the schematic. The script fails when a net is left that only capacitors touch, when a body's unit cannot be found, when an npn13G2 carries another ``selft``, or when any unit is left without ``selft=0``.

Results
-------

From ``signoff run signoff/refcore.toml``, the core alone with ``ampout`` joined to ``pgate``, on the folded extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area (``refcore.area_um2``)
     - 154,588 um²
   * - Wiring capacitance (``refcore.wiring_fF``)
     - 11,539 fF
   * - ``vref`` at tt, ss_cold and ff_hot (``core_vref``, 0.570 to 0.630 V)
     - 0.5947 to 0.6008 V
   * - LU.b and wide-line spacing (``make rules``)
     - no violation, every N+ point within 16.82 um of a substrate tie

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - ``vdd``, ``vss``
     - Metal3, on the supply trunks
   * - ``ib``
     - Metal3, bias input of the amplifier
   * - ``ampout``, ``pgate``
     - Metal3, amplifier output and mirror gate, joined one level up
   * - ``vref``
     - Metal3, the reference
   * - ``iref``, ``irdy``
     - Metal3, the 10 nA copies for the timer
