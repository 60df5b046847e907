Layout of the LNA's leaf cells
==============================

Every leaf cell is drawn in Magic Tcl, one cell a file under ``layout/``, and reads its values from ``sized/lna.tcl``, so that the layout follows the sizing. ``make`` builds each GDS into ``build/gds/``. Its schematic is written by ``bin/yucla netlist`` in two views, ``netlist/CELL.spice`` for ngspice and signoff and ``netlist/CELL.klvs.spice`` for the kit's KLayout LVS.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - contents
     - area (um2)
   * - hbt_pair
     - C2 B1 E1 VB2 GND
     - Q1 and Q2 in contacted p-tap rings, the VB2 cap_cmim against Q2
     - 660
   * - spiral_l1 to spiral_l4
     - LA LB GND
     - one octagon each on TopMetal2, with a slotted Metal1 shield
     - 9957, 8209, 1279, 20939
   * - mim_c1, mim_cin, mim_cout
     - TANK GND, TANK RFIN, C2 RFOUT
     - one square cap_cmim each, top plate first
     - 39, 1866, 119
   * - mim_decouple
     - IB1 VCC GND
     - two MIMs of 57.68 um on IB1 and three of 66.61 um on VCC
     - 26231
   * - output_load
     - VCC C2 RFOUT GND
     - RD and RSH in rppd with their p-tap guard rings
     - 87
   * - vb2_bias
     - VCC VB2 EN GND
     - the rppd divider and its sg13_hv_nmos switch (ten fingers of 10 um)
     - 920
   * - pads
     - RFIN RFOUT VCC VDD12 EN GND
     - two GSG groups at 100 um pitch and four DC pads
     - 248000

The areas are the figures of ``signoff run signoff/lna.toml``.

Spirals
-------

``layout/spiral.tcl`` draws every spiral, and each ``spiral_lN.tcl`` calls it with that spiral's w, s, d and nr and the feed length. The octagon has the inner size d flat to flat, both leads leave through the bottom at a pitch of w + s and run 6 um inside the IND box to the IND pins. A second turn is reached by LB running up on TopMetal2 through a gap in the outer turn, while the outer turn crosses under it on TopMetal1 with a square TopVia2 array at each end. Magic writes the IND box from its ``inductor`` layer and the PWell block from ``pblock``, but it cannot write the IND pins (27/2), their LA and LB texts (27/25) or the text ``inductor2`` (63/0), so ``layout/spiral_marks.py`` adds them to the GDS.

The shield is Metal1 strips 2 um wide with 0.5 um slots across each side of the spiral, hung from edge bars that stay open at one corner, so no loop closes. A p-tap strip 1 um outside the IND box ties the shield and the inductor's substrate terminal to GND. The drawing has one or two turns only, so ``designs/lna.tcl`` limits the sizing to two.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - command
     - cells
   * - kit DRC, main and extra rules
     - ``signoff run`` (drc), and ``run_drc.py`` by hand
     - all
   * - signoff's LVS and extraction
     - ``signoff run signoff/lna.toml``
     - all but the pads (below)
   * - kit KLayout LVS with strict top-level ports
     - ``make klvs`` (its log must say the netlists match, because ``run_lvs.py`` exits 0 on a mismatch)
     - hbt_pair, the spirals, the six passive cells and the bias cell's mirror
   * - our own extraction
     - ``make pex`` (``layout/pex_prepare.py``, KLayout-PEX 0.6.12, 2.5D, devices black-boxed, then ``layout/pex_convert.py``)
     - the four spirals, and any cell by ``make build/pex/CELL.spice``
   * - our own layout check
     - ``make check-layout`` (``rules/layout_check.py --sized sized/lna.tcl --design designs/lna.tcl``)
     - hbt_pair and the spirals
   * - the pad cell's nets
     - ``make pads-nets`` (``layout/pads_nets.py``)
     - pads

The kit's LVS reads the spirals' w, s, d and nr_r back exactly as ``sized/lna.tcl`` gives them (``tests/spiral_layout.test``).

Magic shorts a spiral's LA to LB, so signoff takes the spirals, and later the top cell, from our own extraction. The converter writes KLayout-PEX's result in the schematic's port order with the spiral as an ``inductor2`` call, and it fails unless KLayout-PEX's own LVS log says that the netlists match. ``make pex`` empties each output folder first, so a run never reads an earlier log (design review, finding 4).

KLayout-PEX sees no capacitance inside an IND box, while signoff wants an extraction to hold at least half of the wiring capacitance that Magic finds, and it counts only capacitors whose value it can read as a plain number. So the converter writes the spiral's own capacitance as capacitors beside the call. The call gets ``caps=0``, which leaves CA, CB and CU out of the model, and the three capacitors take the model's values at cap_cpara = 1 with the element multiplier ``m={cap_cpara}`` for the cap corner. The converter gets these values by running ngspice on a small deck that loads ``models/inductor2.lib`` itself, so the capacitance expressions stay in the model file alone and the numbers are exactly those of a one-piece call. For spiral_l1 the netlist reads:

.. code-block:: text

   XL1 LA LB GND inductor2 w=8.5u s=2.1u d=47.835u nr_r=2 feed=6u caps=0
   CL1A LA GND 20.4518f m={cap_cpara}
   CL1B LB GND 20.4518f m={cap_cpara}
   CL1U LA LB 0.936726f m={cap_cpara}

A separate core subcircuit is not possible here, because signoff compares the model's name with the schematic's exactly: a call of ``inductor2_core`` was refused as not defined, and one of ``inductor`` as another device. The test ``pex-split-impedance`` (``tests/pex.test``) holds the split form to the one-piece ``inductor2`` within 1e-4 in Z at 30 and 38 GHz at the typ, wcs and bcs cap corners, for a two-turn and a one-turn spiral, and it tells apart a capacitor written 0.02 % high.

.. list-table::
   :header-rows: 1

   * - cell
     - our extraction (fF)
     - Magic (fF)
   * - spiral_l1
     - 43.25
     - 16.02
   * - spiral_l2
     - 36.75
     - 12.73
   * - spiral_l3
     - 6.92
     - 0.84
   * - spiral_l4
     - 51.26
     - 16.25

These are the wiring figures of ``signoff run signoff/lna.toml --only lvs,pex``, where all four spirals pass lvs and pex, and Magic's are those of its flat extraction in the same run (``build/signoff/lna/cells/CELL/flat.spice``). Before the capacitors were written beside the call, spiral_l1, l2 and l4 held only 1.41, 1.27 and 1.62 fF and failed.

KLayout-PEX exits 1 on every spiral, because its technology data maps no model to the inductor and it stops at its SPICE step. The capacitance table and the LVS files are written by then. ``make pex`` passes the exit status and the console log to the converter, which accepts a non-zero status only when the last thing in the log is that one error, for the inductor class alone, after the capacitance table. Any other error, a traceback or a log that goes on after the error fails, so a run that broke off midway is never taken as an extraction with less capacitance.

The pad cell holds no device, which signoff's LVS refuses and the kit's LVS cannot see, so ``make pads-nets`` stands in for both. It requires each port to label exactly one net, no net to carry two labels and every piece of metal to reach a label.

Our own layout check (``rules/layout_check.py``) holds four rules that the kit's decks do not check.

.. list-table::
   :header-rows: 1

   * - rule
     - requires
   * - ring
     - every npn13G2 in a closed p-tap ring of Activ with pSD, with a closed Metal1 loop on it, contacts within 1 um all round and a tie to GND
   * - shield
     - Metal1 tied to GND under at least half of each spiral, with no closed loop and no piece wider than 10 um both ways
   * - spiral
     - LA joined to LB inside each IND box, and w, s, d and the turns as ``sized/lna.tcl`` gives them for the cell, within 2.5 nm
   * - clearance
     - no metal or via from Metal1 to TopMetal2 within ``spiral_clearance_um`` (10 um, ``designs/lna.tcl``) of any IND box, but the shapes of the spiral cell that holds it and the straight continuation of its leads and its ground tie

Metal counts as tied to GND when a GND text on a metal text layer touches it, traced through the vias from Metal1 to TopMetal2. The shields lie under 64 to 77 % of the spirals' area.

The spiral rule asks that every spiral be whole and drawn as sized, because the kit's LVS builds the inductor from the IND box and its pins and never traces the metal inside. The IND pins (27/2) on the box's edge under the texts LA and LB (27/25) must lie on one net of TopMetal2, TopVia2 and TopMetal1 inside the box. The spiral's values come from the cell that holds the box: a box in ``spiral_l1`` is compared with ``l1_w``, ``l1_s``, ``l1_d`` and ``l1_nr`` of ``sized/lna.tcl``, and a box in any other cell fails. A top cell that places the spirals is therefore checked box by box, in any orientation. The check turns each box so that its pins lie on the bottom edge and cuts the TopMetal2 across the octagon's centre and across the feed below it.

.. list-table::
   :header-rows: 1

   * - value
     - measured as
     - sized as
   * - turns
     - traces crossed on each of the left, top and right sides, from the centre out
     - ``lN_nr``
   * - w
     - every trace crossed on those sides and both leads in the feed
     - ``lN_w``
   * - s
     - every space between those traces and between the two leads
     - ``lN_s``
   * - d
     - the clear span between the innermost traces on the left and on the right
     - ``lN_d``

The bottom side holds the leads and the underpass, so the feed stands in for it, and the diagonal legs are not measured. Each value must equal the sized one within 2.5 nm, half of the kit's 5 nm grid. ``layout/spiral.tcl`` draws every length on that grid and refuses a sized value off it, so a drawn spiral that follows ``sized/lna.tcl`` matches it exactly. The check names the value furthest from the sized one of each kind, and the side where it lies.

The clearance rule keeps other metal away from every spiral, so that the spiral's field ends on its own shield and not on its neighbours, and no wide metal or closed loop near it carries eddy current. Around each IND box, out to the clearance, the check takes all metal and vias from Metal1 to TopMetal2, fill included. It removes the shapes of the cell instance that holds the box, and what is left must be at least the clearance from the box, measured straight from its edges and corners. The shapes of another instance count as other metal, even those of another spiral, so two spirals pass side by side only if each keeps the clearance to the other's shapes. A cell's wiring may leave its box in three places.

.. list-table::
   :header-rows: 1

   * - exit
     - starts at
     - may continue as
   * - LA and LB
     - the IND pin on the box's edge
     - the lead's metal where it meets the pin (TopMetal2 in our spirals), no wider than the lead there, straight out from that edge
   * - ground tie
     - the cell's pin under a text GND outside the box (the p-tap strip 1 um above it)
     - Metal1 no wider than the pin along the edge it faces, straight out from that edge

A continuation must touch the cell's own metal of its exit. A via, another layer or a wider piece in the band fails, and so does a piece in an exit's way that does not touch the lead. The check names, for each box and layer, the number of pieces inside the clearance and the nearest of them, for example ``IND box spiral_l1: 1 piece of TopMetal2 within 10 um of it, the nearest 9.995 um away around (39.00, 0.00) um, at (0.00, -0.50) um``.

The clearance is 10 um. It counts from the IND box, which lies 6 um outside the octagon, so other metal stays at least 16 um from the outer turn. That is 1.6 times the 9.77 um between the bottom of TopMetal2 (11.23 um) and the top of the Metal1 shield (1.46 um). A trace at height h over a plane induces charge in proportion to h/(h² + x²) at a lateral offset x, so at 1.6 h the field that could reach a neighbour is down to 27 % of that under the trace, and it ends mostly on the shield that reaches 2 um past the octagon. The magnetic coupling falls off much more slowly. By the formula for parallel filaments (Grover, Inductance Calculations, 1946), the 35.6 um outer flat of L1 has a mutual inductance of 6.4 pH with a wire 16 um away and still 3.3 pH with one 36 um away, so a wider band would buy little there, while wide planes and loops are kept out at any width. The band cannot be much wider either, because every RF lead crosses it and the RF wiring outside an IND box is kept under 20 um. At 10 um a lead uses half of that budget, about 8 pH at the sizing's 0.8 pH/um, which Yucla's wiring estimates must count.

The faults ``no_q1_ring``, ``no_spiral_shield`` and ``open_spiral`` of ``signoff/lna.toml`` remove the ring around Q1, the shield under L1 and the TopVia2 array at the inner end of L1's underpass, and the check catches all three in ``signoff run``.

Extraction of a whole cell
--------------------------

The same flow extracts a cell with transistors, resistors, MIMs and several spirals, as the top cell will need. ``make build/pex/CELL.spice`` runs it on any cell with ``build/gds/CELL.gds``, ``netlist/CELL.spice`` and ``netlist/CELL.klvs.spice``, and ``make pex`` on the cells in ``PEX_CELLS`` of ``layout/pex.mk``. The top cell joins with one line there, ``PEX_CELLS += lna``. Three things stand between KLayout-PEX and such a cell, and ``layout/pex_prepare.py`` writes its two inputs into ``build/pex/CELL/input`` to get around them.

* KLayout-PEX runs the kit's LVS deck without combining devices, so a MOS that the schematic writes with ng fingers must stand as ng devices. The prepared schematic is the LVS view with each MOS split into fingers ``NAME#1`` to ``NAME#ng`` of w/ng each, with ng taken from the call in ``netlist/*.spice``. A trial run on the bias cell with KLayout-PEX's LVS parameter ``combine_devices`` patched to true matched too, but moved the capacitances (OGATE to VDD12 from 36 to 57 fF), so the fingers are split in the schematic instead.
* KLayout-PEX's copy of the deck extracts no cap_cmim whose bottom plate lies partly in the MIM's own cell and partly in its parent, as in hbt_pair, where its LVS then fails. The prepared layout is flattened.
* The deck names a spiral's nets after the IND texts LA and LB, so two flat spirals would give two nets those names and make each a top-level port. The spiral cells (every cell that holds an IND box) therefore stay instances in the prepared layout, and the schematic must hold each as a subcircuit of the same name, so that the LVS pairs the two. Every other cell is flattened and loses its net texts, so that only the top cell's labels name nets.

The converter flattens the result into one subcircuit. It names every net and device as the schematic does, through the cross-reference in KLayout-PEX's LVS database, where a name inside an instance becomes the two joined by ``_``, as in Magic's extraction. The fingers of a MOS come together again as one call with its schematic name, the widths added and ng counted, and they must agree in model, length and nets. A MOS and a resistor keep the drain and the first end that the schematic gives them. On the bias cell the devices come out line for line as ``netlist/mirror.spice`` writes them. On the small top cell of ``tests/cases/pex/top_cell.py`` (hbt_pair, L1 from the port A to B1, L3 from E1 to GND) they read:

.. code-block:: text

   XP_XCVB2 GND VB2 cap_cmim w=16u l=16u
   XP_XQ1 XP_collector1 B1 E1 GND npn13G2 Nx=10 le=0.9u we=0.07u
   XP_XQ2 C2 VB2 XP_collector1 GND npn13G2 Nx=6 le=0.9u we=0.07u
   XS1_XL1 A B1 GND inductor2 w=8.5u s=2.1u d=47.835u nr_r=2 feed=6u caps=0
   XS3_XL3 E1 GND GND inductor2 w=2u s=2.1u d=18.04u nr_r=1 feed=6u caps=0

A label on an inner net of the top cell, such as E1 in that cell, makes a port of KLayout-PEX's layout netlist. The converter takes it as the inner net that the cross-reference pairs it with, and fails on one that pairs with no inner net of the schematic. Every port of the schematic must be a port of the layout.

KLayout-PEX puts the substrate on a net of its own, which the converter joins to the net of the devices' substrate terminals. That net must be a port, normally GND, which the p-taps tie to the substrate. A cell whose devices reach no substrate, such as mim_decouple, has its substrate capacitance put on the bench's ground 0, as Magic's extraction does, and says so in a comment. A spiral capacitor whose two ends fall on one net, such as L3's LB to the substrate, is left out. Metal that reaches no device gets 1e15 ohm to 0, so that ngspice has a DC path from it.

.. list-table::
   :header-rows: 1

   * - cell
     - our extraction (fF)
     - Magic (fF)
     - Magic's on rppd bodies (fF)
     - share
     - signoff
   * - mirror
     - 267.75
     - 409.69
     - 29.72
     - 0.65
     - lvs and pex pass
   * - mim_decouple
     - 227.83
     - 229.33
     - 0
     - 0.99
     - lvs and pex pass
   * - hbt_pair
     - 23.66
     - 25.14
     - 0
     - 0.94
     - lvs and pex pass
   * - vb2_bias
     - 28.36
     - 54.95
     - 15.71
     - 0.52
     - lvs and pex pass
   * - output_load
     - 2.83
     - 5.84
     - 3.36
     - 0.48
     - lvs passes, pex fails under half

Our figures are the sums of the capacitors in ``build/pex/CELL.spice`` from ``make build/pex/CELL.spice``, and Magic's those of ``build/extracted/CELL.spice`` from ``signoff extract signoff/lna.toml CELL`` (``signoff/bias.toml`` for mirror). The last column is ``signoff run --only lvs,pex`` on a configuration in ``build/`` that named each ``build/pex/CELL.spice`` as the cell's ``extracted``. It was not committed, since these cells are signed off on Magic's extraction. Magic takes the body of each rppd as a node of its own and counts its capacitance as wiring, while the kit's rppd model already holds it (its area and perimeter terms ``a1``, ``p1``). KLayout-PEX leaves the body inside its black box, which is why output_load falls short of half, and the resistors are a small part of the top cell. The other nets of mirror and vb2_bias also hold about a third less than Magic gives them, which we have not traced.

KLayout-PEX took 15 to 18 s on mirror, the largest cell here, 4 to 6 s on mim_decouple, hbt_pair and a spiral, and 6 to 7.5 s on the small top cell, with one thread. ``make build/pex/CELL.spice`` took 16.3 s for mirror and 5 to 6.6 s for the others.

Fixed capacitance of the ports
------------------------------

Yucla predicts the capacitance of the ports from the layer stack (doc/yucla.rst), and the extraction of signoff's run holds it to within 10 % (``tests/extraction.test``).

.. list-table::
   :header-rows: 1

   * - part
     - Yucla
     - extracted
     - parallel-plate area term
   * - signal pad over its Metal1 shield
     - 17.11 fF
     - 16.45 fF
     - 9.29 fF
   * - Metal5 plate of CIN to the substrate
     - 17.12 fF
     - 16.93 fF
     - 12.13 fF
   * - Metal5 plate of COUT to the substrate
     - 1.69 fF
     - 1.81 fF
     -

The area term is the hand calculation that each extracted figure must exceed without reaching twice it. The feed wiring is drawn with the top cell and is not yet compared.
