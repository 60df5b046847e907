Yucla
=====

Yucla sizes the LNA from a table of what npn13G2 does at each bias. The characterisation writes that table once for each corner, and the sizing reads it, chooses every value of the LNA and writes them to ``sized/lna.tcl``, from which the layout is drawn.

Characterisation
----------------

``bin/yucla characterise -corner tt`` simulates one npn13G2 at a time in ngspice, over emitter count and bias, and writes ``sized/npn13g2_tt.table``. The corners and their temperatures come from ``signoff/lna.limits.toml``, and each corner loads its section of the kit's ``cornerHBT.lib``:

.. list-table::
   :header-rows: 1

   * - corner
     - model section
     - temperature
   * - tt
     - hbt_typ
     - 27 C
   * - slow_hot
     - hbt_wcs
     - 85 C
   * - fast_cold
     - hbt_bcs
     - -40 C

The sweep covers Nx from 1 to 10, VCE of 1.0, 1.2 and 1.5 V, and VBE from 0.66 to 1.00 V in 10 mV steps. That is 1050 ngspice runs a corner and 3150 for all three (``make characterise``). Each run is one deck in batch mode with one thread, in the run folder of its worker under ``build/yucla/characterise``. ``make characterise`` rewrites the committed tables, and the test ``tables-fresh`` holds them equal to fresh ones.

The device is the five-terminal ``npn13G2_5t``, whose thermal node gives the junction temperature rise. We bias it through ideal bias tees (1 H and 1 F), so that the 50 ohm of the .sp port sources does not shift the operating point, and run ``sp lin 38 1G 38G 1``, which puts a point on every GHz from 1 to 38 and adds the noise parameters.

Figures
-------

Each row of the table holds one bias point.

.. list-table::
   :header-rows: 1

   * - column
     - what it is
   * - ic_ma, ib_ua
     - collector and base current at the operating point
   * - density_ma_um2
     - collector current over the emitter area, Nx times 0.07 x 0.9 um
   * - gm_ms
     - Re Y21 at 1 GHz. It includes the emitter resistance.
   * - cbe_ff, cbc_ff
     - (Im Y11 + Im Y12) / w and -Im Y12 / w at 1 GHz
   * - rb_ohm
     - Re (Z11 - Z12) at 30 GHz
   * - ft_ghz
     - abs(h21) at 20 GHz times 20 GHz
   * - ft_cap_ghz
     - gm / 2 pi (CBE + CBC)
   * - trise_k
     - rise of the thermal node above the ambient
   * - nfminF_db, rnF_ohm, zoptF_re, zoptF_im
     - NFmin, Rn and Zopt at F = 22, 30 and 38 GHz

We take fT from abs(h21) at 20 GHz and extrapolate at 20 dB per decade, because abs(h21) of this model falls more slowly than that above about 200 GHz, and its unity crossing reads about 20 % high. The extrapolation only holds where fT lies well above 20 GHz. At very low current ft_ghz reads far above ft_cap_ghz, and there ft_cap_ghz is the one to use.

ngspice puts the source of its noise figure at the circuit temperature. We refer NFmin to a 290 K source with F290 = 1 + (F - 1) T / 290, and Rn with Rn T / 290, so that every corner's figures mean the standard noise figure. Zopt does not depend on the reference.

Near zero current the model is a passive RC network, and its NFmin falls towards the thermal noise of the base resistance (0.45 dB at 0.0002 mA/um2 at fast_cold). Such a device has no gain, so a least NFmin is sought only among rows where ft_cap_ghz lies above the frequency.

For the sizing the junction must stay under the model's 125 C at 85 C ambient, so trise_k at slow_hot must stay under 40 K at the chosen point.

The tt table
------------

These rows come from ``sized/npn13g2_tt.table`` (``bin/yucla characterise -corner tt``) at Nx = 8 and VCE = 1.2 V, interpolated in density with ``yucla::table::at``.

.. list-table::
   :header-rows: 1

   * - density (mA/um2)
     - fT (GHz)
     - NFmin at 30 GHz (dB)
     - Zopt at 30 GHz (ohm)
     - junction rise (K)
   * - 1.0
     - 69
     - 1.10
     - 75.5 + j147.5
     - 1.1
   * - 2.0
     - 117
     - 0.95
     - 93.5 + j144.0
     - 2.1
   * - 4.3
     - 188
     - 0.90
     - 110.5 + j131.6
     - 4.5
   * - 8.0
     - 248
     - 0.95
     - 116.1 + j111.5
     - 8.5
   * - 15.0
     - 303
     - 1.10
     - 110.9 + j83.0
     - 15.9
   * - 25.0
     - 336
     - 1.32
     - 97.5 + j57.9
     - 26.4
   * - 44.0
     - 352
     - 1.75
     - 74.6 + j33.1
     - 46.6

fT peaks at 352 GHz at 43.9 mA/um2, and the least NFmin at 30 GHz is 0.90 dB at 4.3 mA/um2. The plan's point for Q1, about 15 mA/um2, gives up 0.2 dB of NFmin for 60 % more fT. At slow_hot the peak falls to 266 GHz at 40.5 mA/um2 and the least NFmin at 30 GHz rises to 1.45 dB at 3.5 mA/um2.

Checks of the figures
---------------------

Each kind of figure in the table is held to a second calculation at one point, Nx = 8, VCE = 1.2 V and VBE = 0.87 V at tt (15.2 mA/um2), in ``tests/yucla.test``.

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - test
   * - fT
     - gm / 2 pi (CBE + CBC), within 5 % (304.4 against 303.9 GHz)
     - ft-two-ways
   * - gm, CBE, CBC, RB
     - an .ac run of the same point that drives base and collector in turn, within 1 %
     - ac-second-simulation
   * - NFmin, Rn, Zopt
     - F = Fmin + Rn / Gs abs(Ys - Yopt)^2 for a 50 ohm source against a .noise run, within 0.1 dB
     - noise-second-simulation
   * - referral to 290 K
     - a matched 6 dB attenuator at -40 and 85 C against 10 log (1 + 3 T / 290)
     - noise-290-attenuator
   * - current density
     - IC / (Nx 0.07 x 0.9 um)
     - density-by-hand
   * - junction rise
     - the dissipated power times the model's rth of 3.26 kK/W (4 / Nx)^0.9, within 5 %
     - junction-rise-by-hand

Sizing
------

``bin/yucla size designs/lna.tcl`` sizes the LNA the way we would by hand, following the dual-LC tank paper (Ultra-broadband 16-43 GHz SiGe LNA with dual-LC tank matching, sections II and III). It writes every value of the LNA to ``sized/lna.tcl`` and the steps behind them to ``sized/lna.report``, in a form that can be checked with a calculator. ``make size`` runs it, and the test ``size-fresh`` holds the committed pair equal to a fresh one. Only the benchmark seconds on the last line of the report are left out of that comparison, because they change from run to run.

The steps are these.

1. **Current density.** In the tt table, at the emitter count under study and the design's VCE of Q1, we look up the density of the least NFmin at the top of the band (38 GHz) and the density of the fT peak. Every table row in between is a candidate.
2. **Emitter count and L3.** For each emitter count and candidate density whose current spends 80 to 100 % of the design's current budget, L3 is chosen so that Re Zin of the degenerated stage is 50 ohm at the band centre fC = sqrt(22 x 38) = 28.9 GHz. L3 is never made smaller than the smallest drawable spiral. REQ then has to lie inside the S11 window. The candidates are ranked by the noise figure of the stage at 38 GHz with a conjugate match there, because noise matching at the top of the band matters most.
3. **Zin and Zopt of the degenerated stage.** The table's terminal gm and CBE are scaled back to the intrinsic hybrid-pi by 1 / (1 - gm RE), with RE read from the kit's VBIC card. Zin follows equation 6 of the paper with RB, RE and CBC kept, CBC multiplied as a Miller capacitance by the swing across the cascode's input. Zopt and NFmin follow from the table's NFmin, Rn and Zopt, moved into impedance form, where a lossless L3 adds jwL3 to every entry and no noise.
4. **The S11 window.** A real input resistance R keeps abs(S11) below a bound g for (1 - g) / (1 + g) Z0 < R < (1 + g) / (1 - g) Z0. At 50 ohm that is 25.97 to 96.25 ohm for -10 dB and 28.98 to 86.25 ohm for the sizing's -11.5 dB (``yucla window -z0 50 -s11 -11.5``).
5. **The crossings.** The stage's reactance over the band is fitted by a series L and C, which fixes L2 for resonance at fC and the series tank's Z2. The shunt tank's Z1 is then the one that gives the least worst reflection over the band, searched above REQ^2 / Z2 so that the network crosses the real axis three times.
6. **The load.** L4, RD, COUT and RSH are searched together (Nelder-Mead from tcllib) for the greatest least S21 over the band at tt, with mu held at the target plus 0.02 and the wiring estimates doubled. RSH is what holds mu below the band (design review, finding 9).
7. **Spirals and MIMs.** Each inductance becomes the spiral with the best Q at fC (section Spirals below), and each capacitance a square cap_cmim. The input network (L1, L2, C1 and L3) is then polished on the drawn spirals for the greatest least margin of the targets over the three corners, while the real network keeps its three crossings.
8. **Evaluation.** Q1 and Q2 are simulated once in ngspice at their operating points at each corner (the next section), and steps 6 and 7 are repeated on the devices as measured. The three sized candidates with the least noise are tried in turn, and the first that holds every target, or else the one with the greatest least margin, is kept.

Two ideal dual-LC networks can be checked with ``yucla crossings``. For fC = 30 GHz, Z1 = 60 ohm, Z2 = 80 ohm and REQ = 40 ohm the side crossings lie where (Z2 x)^2 = Z1 Z2 - REQ^2 with x = f / fC - fC / f. That is x = 0.7071, so fL = 15 sqrt 2 = 21.21 GHz and fH = 30 sqrt 2 = 42.43 GHz, both at R1 = Z1 Z2 / REQ = 120 ohm, and fL fH = fC^2.

The design file
---------------

``designs/lna.tcl`` holds what the designer chooses: the band, the port impedances, the supplies, the current budget, the spread of the bias current that the bias cell must hold (0.88 at slow_hot and 1.12 at fast_cold), the sizing's own targets, VCE of Q1, the emitter count of Q2, the geometry behind the fixed capacitance of the ports and the spiral limits. Each line is ``set key value`` with a number in decimal notation. An unknown, missing, repeated or non-numeric key stops Yucla with its name and line. Every value is read as a real number, so 50 and 50.0 are the same, except the counts (q2_nx, qr_nx, vb2_switch_ng, spiral_turns_max, pad_shield_metal and feed_metal), which must be written as whole numbers. The sized design, the tables and the numbers on the command line are read the same way, and ``-jobs`` and ``-nx`` take whole numbers only.

The targets are the sizing's margins, and the specification's limits stay in ``signoff/``.

.. list-table::
   :header-rows: 1

   * - target
     - sizing
     - specification
   * - S11, worst over 22 to 38 GHz
     - -11.5 dB with the cap corner applied
     - -10 dB
   * - S21, least over the band
     - 11 dB
     - 10 dB
   * - NF for a 290 K source
     - 4.0 dB
     - 4.5 dB
   * - mu, 1 to 100 GHz
     - 1.05 with the wiring estimates doubled
     - 1
   * - supply current
     - 11.5 mA
     - 12 mA
   * - junction temperature
     - 125 C
     - (the model's limit)

The network model
-----------------

Yucla evaluates the whole LNA by nodal analysis at each frequency (``yucla/network.tcl``). Resistive elements carry their thermal noise at the corner temperature, and each transistor is stamped as a three-terminal element from its common-emitter Y and noise current correlation. The correlation comes from NFmin, Rn and Yopt in the chain form of Hillbrand and Russer. S-parameters follow from the port impedances with both 50 ohm terminations in place, and the noise factor from the transfer of every noise current to the output, with the source at 290 K. mu is the Edwards-Sinsky factor.

During the search the transistors are the hybrid-pi of their table rows, with the table's noise parameters drawn through 22, 30 and 38 GHz. For the final evaluation Yucla writes one ngspice deck for each of Q1 and Q2 at each corner. It holds the whole bias chain (IB1 into QR, the DC resistance of L1 and L2 to Q1's base, the VB2 divider and L4), so that the operating point includes self-heating, and isolates the device under test with 1 H and 1 F for an ``sp lin 100 1G 100G 1`` run. IB1 is first trimmed at tt in two ngspice operating-point runs so that Q1 carries its design current, and the corners scale it by the bias spread. That is 8 ngspice runs in all.

The netlist of the model is that of the plan. The pad, the feed and the bottom plate of CIN load RFIN, CIN couples it to the tank node, L1 returns to VB1 (decoupled, with QR's diode conductance and shot noise), L2 feeds Q1's base and L3 with the emitter ground wiring takes Q1's emitter to ground. Q2's base reaches VB2 through the wiring loop, and VB2 has its cap_cmim and the divider's Thevenin resistance. L4 and RD load Q2's collector, and COUT couples it to RFOUT, which carries RSH, the pad, the feed and the COUT plate. VCC is an AC ground. The MIMs take the corner's area factor (cap_carea), the spirals and the fixed capacitance take cap_cpara, and the rppd resistors take the corner's sheet resistance and their temperature coefficient. The loop at Q2's base and Q1's emitter ground enter with 0.8 pH/um of their drawn length, doubled for mu (design review, finding 2).

The fixed capacitance of the ports is a plate estimate from the kit's layer stack, the area term plus half of the Sakurai and Tamaru fringe at each edge. A 50 um TopMetal2 pad over a Metal1 shield is 17.1 fF, the 2.4 pF CIN's Metal5 plate 17.1 fF and the 20 um feed 2.4 fF, 36.6 fF on RFIN in all. These figures are to be held to the extraction within 10 % (design review, finding 3).

Spirals
-------

Every inductor of the LNA is our own octagonal spiral on TopMetal2 over a slotted Metal1 shield. It is described by its inner size ``d`` (flat to flat), trace width ``w``, space ``s`` and number of whole turns ``nr``, all in um. Both leads leave through one side and run ``feed`` um inside the IND box, side by side at a pitch of w + s. A spiral of two or more turns brings its inner end out on a TopMetal1 underpass, which crosses the nr - 1 outer turns and lands on a TopVia2 array at each end. The outer size is d + 2 nr w + 2 (nr - 1) s.

No field solver is installed here, so the spiral's model is a lumped pi model that we derive from the geometry. ``yucla::spiral::model w s d nr ?cpara? ?temp? ?feed?`` computes it, and ``models/inductor2.lib`` holds the same equations as the ngspice subcircuit ``inductor2``, so the sizing and every simulation use one model.

.. list-table::
   :header-rows: 1

   * - element
     - between
     - value
   * - R1
     - LA and an inner node
     - r1, the DC resistance
   * - R2 in parallel with LX
     - the inner nodes
     - r2 and lx, which add the skin effect
   * - LS
     - inner node and LB
     - ls
   * - CA, CB
     - LA to SUB, LB to SUB
     - c_ox / 2 each
   * - CU
     - LA and LB
     - c_under, zero for one turn

The series inductance is the modified Wheeler expression for octagons (Mohan et al., Simple accurate expressions for planar spiral inductances, 1999) with K1 = 2.25 and K2 = 3.55, plus the loop inductance of the two feed leads. For the leads we take twice the difference between the partial self inductance of one bar and the mutual inductance of the pair. The trace length is the mean octagon perimeter, 8 tan(22.5 deg) times the centre-line size, summed over the turns, plus both feeds.

The resistance comes from the sheet resistance of TopMetal2 (11 mohm/sq), of the TopMetal1 underpass (18 mohm/sq, nr (w + s) long) and 1.1 ohm a via. The via arrays are square and as large as a w by w landing allows, so at w = 2 um each end has one via and the vias alone add 2.2 ohm to a multi-turn spiral. Above DC the current is taken to flow in one skin depth along the whole perimeter of each bar. The ladder R1 + (R2 || LX) + LS is fitted in closed form so that its real part equals this skin-effect resistance at exactly 10 and 60 GHz, and LS is set so that Im Z / w equals l_h at 30 GHz.

c_ox is the capacitance of the whole trace and the underpass to the Metal1 shield, 9.73 um below TopMetal2 and 4.93 um below TopMetal1. The extraction sees nothing inside an IND box, so c_ox must hold the fringe as well as the plate term, and for a 2 um trace the fringe is by far the larger part. We take the expression of Sakurai and Tamaru for a line over a plane (Simple formulas for two- and three-dimensional capacitances, 1983), C/l = eps (1.15 w/h + 2.80 (t/h)^0.222), with h the height over the shield and t the metal thickness. Each edge carries half of the second term. Adjacent turns shield each other's facing edges, so an edge that faces the next turn, or the other feed, across the space s keeps only s / (s + h) of its fringe (18 % at s = 2.1 um). The innermost and the outermost edge of the winding are free, and together they are twice the mean turn length. The underpass counts as a lone TopMetal1 line. A lone TopMetal2 line gets 86.9 aF/um at w = 2 um and 121.2 aF/um at w = 10 um, against 7.5 and 37.3 aF/um for the plate term alone. A two-turn spiral of w 8.5 um, s 2.1 um and d 47.265 um with 6 um feeds gets 40.6 fF (``yucla::spiral::model 8.5 2.1 47.265 2 1.0 27 6``), where the plate term alone gave 15.7 fF.

c_under is the overlap of the underpass with the turns it crosses, across 2.8 um of oxide. Both capacitances scale with the kit's ``cap_cpara`` (1.0 at typ, 0.9 at bcs, 1.1 at wcs). The stack is that of the kit's typical ITF. The ITF gives no temperature coefficient for TopMetal1 or TopMetal2, so the resistance is the same at every corner and ``temp`` has no effect.

Choosing a spiral
-----------------

``yucla::spiral::choose L limits f`` turns an inductance into a spiral. The limits are width_min, width_max, space_min, outer_max, turns_max and feed (um), which the design file gives as the ``spiral_*`` keys. We search w from width_min to width_max in 0.5 um steps and nr from 1 to turns_max at s = space_min, solve the Wheeler expression for d, keep the candidates whose d meets the one-turn bound d >= (2 w + s)(1 + sqrt 2) and whose outer size lies within outer_max, and return the one with the best Q at f. The Q is Im Zin / Re Zin of the whole pi model with LB grounded. d is rounded to the kit's 0.005 um grid, to the nearest point or up to the bound, which keeps L within 0.1 % of the request.

The smallest drawable spiral is one turn at width_min and space_min with d on the bound. At 2 um and 2.1 um that is d = 14.73 um and 33.2 pH, or 35.4 pH with the 6 um feeds of ``designs/lna.tcl``. A request below it is refused with the bound in the message, and a request that no candidate fits is refused naming outer_max:

.. code-block:: text

   yucla: 23 pH lies below the smallest drawable spiral, 35.4 pH (one turn, w 2 um, s 2.1 um, d 14.73 um, feeds 6 um)

``yucla spiral -l 352e-12`` prints the chosen spiral and its model, one value a line, at the band centre (28.9 GHz) unless ``-f`` is given. With ``designs/lna.tcl`` it gives w = 8 um, nr = 2, d = 44.61 um, an outer size of 80.81 um, r_dc = 0.771 ohm, c_ox = 37.4 fF and Q = 29.

In a netlist the spiral is written as ``XL1 a b sub inductor2 w=2u s=2.1u d=15.48u nr_r=1 feed=6u``, in metres. The turn count is called ``nr_r`` as in the kit's KLayout LVS deck and its xschem symbol, because signoff's own LVS reads it under that name and drops an ``nr``. ``feed`` defaults to 0, so a netlist must give it to match Yucla's l_h. The model reads ``cap_cpara``, so every deck must load the kit's ``cornerCAP.lib``. ``caps=0`` leaves CA, CB and CU out, for our extraction, which writes them beside the call as plain capacitors (doc/layout.rst). ``caps`` defaults to 1, which every schematic uses.

Checks of the spiral model
--------------------------

Every figure below comes from ``tests/spiral.test``.

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - test
   * - L of the kit's default inductor2 (one turn, w 2 um, s 2.1 um, d 15.48 um)
     - 35.15 pH against the PCell's lEstim of 33.303 pH, within 10 %
     - lestim-inductor2
   * - L of the kit's default inductor3 (two turns, d 25.84 um)
     - 215.28 pH against the PCell's lEstim of 221.5 pH, within 10 %
     - lestim-inductor3
   * - smallest spiral
     - d = (2 w + s)(1 + sqrt 2) by hand, 23 pH refused, 0.05 % above the bound drawn and 0.05 % below refused
     - smallest-by-hand, smallest-23ph, smallest-just-above, smallest-just-below
   * - DC resistance
     - sheet resistance times length over width by hand, 0.3186 ohm for one turn and 3.548 ohm for two turns with feeds, underpass and vias, within 1 %
     - dc-one-turn, dc-two-turns
   * - ladder
     - equal to the skin-effect resistance at 10 and 60 GHz and to l_h at 30 GHz, and within 15 % of the skin-effect resistance from 20 to 40 GHz
     - ladder-fit, ladder-midband
   * - cap corner
     - c_ox and c_under at cpara 1.1 are 1.1 times those at 1.0
     - cap-corner
   * - c_ox of a lone TopMetal2 line (one turn, no feeds)
     - the Sakurai and Tamaru expression by hand, 86.86 aF/um at w 2 um and 121.19 aF/um at w 10 um, within 1 %
     - cox-line
   * - layer stack
     - the heights, thicknesses and sheet resistances read again from the kit's ITF
     - stack-from-itf
   * - rounding of d
     - on the 0.005 um grid with L within 0.1 % of the request, from 40 pH to 1 nH
     - choose-rounding
   * - best-Q pick and outer_max
     - the greater Q in either order, and outer_max 0.01 um under the least outer size refused
     - best-order, choose-best-q, choose-outer-just-small
   * - c_ox + c_under of the four drawn spirals
     - KLayout-PEX on copies of the layouts without the IND box (``tests/fixtures/spiral_no_ind``), within 10 %: 41.8 against 44.4 fF for spiral_l1, 35.5 against 37.9 fF for spiral_l2, 6.4 against 6.2 fF for spiral_l3 and 49.6 against 50.7 fF for spiral_l4
     - cap-no-ind, cap-no-ind-current
   * - models/inductor2.lib
     - Y11 and Y21 of an ngspice .ac run at 10, 30 and 60 GHz against yucla::spiral within 1 %, two turns at cap_typ and one turn at cap_wcs
     - spice-agreement

Without its IND box KLayout-PEX takes the spiral as wiring, so LA and LB become one net and its capacitance to the shield and the substrate is a second calculation of c_ox. Its figure also holds the 1.2 to 1.4 fF of the leads outside the box and leaves out c_under, which lies within the one net. ``cap-no-ind-current`` fails when the committed netlists no longer hold the spirals of the fixture, which must then be made again as its README says.

Note that the PCell's lEstim is not computed from the geometry. The kit's KLayout PCell code gives it as the default of its lEstim parameter (33.303pH for inductor2 and 221.5pH for inductor3), so only the default geometries can be compared, and we compare them without feeds. The ladder is exact only at its fit points. For the four geometries of ladder-midband it reads up to 11 % low on a narrow single turn and up to 14 % high on a 10 um single turn.

Limits of the model
-------------------

The layout (doc/layout.rst) brings the second turn out differently from what the model assumes. Its TopMetal1 crossing is (1 + sqrt 2)(w + s) long and overlaps the other node's TopMetal2 over about 1.3 times the w^2 of the model, so c_under reads about 0.3 fF low for L1 and L2. A second turn also needs room on the bottom flat for the crossing's landing, (d + 3 w + s)(sqrt 2 - 1) >= 3 w + 2 s, which the sizing does not check. L1 and L2 clear it by 1.5 and 1.2 um.

The modified Wheeler expression has no term for the metal's thickness, and its constants were fitted to spirals of several turns. On a single narrow turn of the 3 um thick TopMetal2 the thickness sets the loop's geometric mean distance, and the expression reads high. For the turn of L3 alone (w 2 um, d 18.04 um) it gives 41.8 pH. The loop formula of a ring of the same perimeter and cross-section, mu0 R (ln(8 R / g) - 2) with R = 10.57 um from the mean perimeter of 66.41 um and g = 0.2235 (w + t) = 1.12 um, gives 30.9 pH by hand, and a ring encloses a little more area than an octagon of the same perimeter. L3 and the S11 margin at slow_hot (section The sized LNA) are therefore optimistic. The check against lEstim cannot show this, because lEstim is the PCell's fixed default and not computed from the geometry.

The Sakurai and Tamaru expression assumes oxide all around the line, but TopMetal2 is covered by 0.4 um of nitride and then air. The nitride and air have a lower permittivity than oxide, so c_ox is likely to read high. The shielding rule between turns is our own and has not been held to a field solve here, since no field solver is installed. The resistance leaves out the proximity effect between turns and any loss in the shield. Both make the model's Q optimistic, and the Q of wide traces most of all, so the search tends to pick the widest trace that fits.

The sized LNA
-------------

The values below come from ``sized/lna.tcl`` and ``sized/lna.report`` as written by ``make size`` (``bin/yucla size designs/lna.tcl``).

.. list-table::
   :header-rows: 1

   * - part
     - value
     - drawn as
   * - Q1
     - npn13G2, Nx = 10, 7.78 mA at 12.35 mA/um2
     - ten emitters of 0.07 x 0.9 um
   * - Q2
     - npn13G2, Nx = 6
     -
   * - QR and IB1
     - npn13G2, Nx = 1, 771 uA
     -
   * - L1
     - 378 pH
     - w 8.5 um, 2 turns, d 47.835 um
   * - L2
     - 337 pH
     - w 7.5 um, 2 turns, d 42.655 um
   * - L3
     - 44.0 pH, which the model reads high (section Limits of the model)
     - w 2 um, 1 turn, d 18.04 um
   * - L4
     - 266 pH
     - w 10 um, 1 turn, d 110.95 um
   * - C1, CIN, COUT
     - 17.6 fF, 2411 fF, 94.6 fF
     - square MIMs of 3.37, 40.04 and 7.89 um
   * - RD, RSH
     - 817 ohm, 426 ohm
     - rppd, 2 um wide, 6.05 and 3.03 um long
   * - VB2 divider
     - 998 ohm over 5217 ohm for 2.09 V, gated by an sg13_hv_nmos of 100 um
     - rppd, 2 um wide
   * - VB2, VB1 and VCC decoupling
     - 387 fF, 10 pF and 20 pF
     - a 16 um MIM, two 57.68 um MIMs and three 66.61 um MIMs

Q1 came out at Nx = 10 and 12.35 mA/um2 rather than the plan's Nx = 8 at 15 mA/um2, because Re Zopt of ten emitters sits closer to the match at 38 GHz and the lower fT lets L3 stay near the smallest spiral for REQ of 50 ohm. L1, L2 and L4 lie within 50 pH of the plan's feasibility point.

The crossings of the real network at tt lie at 18.82, 30.84 and 39.46 GHz, at 77.9, 40.5 and 67.0 ohm, all inside the -11.5 dB window. The analytic start of step 5 had put the ideal crossings at 21.71, 28.91 and 38.51 GHz with REQ of 58.6 ohm and R1 of 75.5 ohm.

The band figures are the worse of two cases, the wiring estimates once and no wiring at all. Silicon has the wiring, and the extraction that sign-off judges has none, so the design must hold its targets in both.

.. list-table:: Yucla's evaluation with the devices at their operating points
   :header-rows: 1

   * - corner
     - S11 max (dB)
     - S21 min (dB)
     - NF max (dB)
     - mu min
     - supply (mA)
     - Q1, Q2 junction (C)
   * - tt
     - -14.39
     - 14.54
     - 1.92
     - 1.070
     - 8.18
     - 40.4, 49.8
   * - slow_hot
     - -11.47
     - 12.25
     - 2.89
     - 1.057
     - 6.94
     - 95.6, 103.6
   * - fast_cold
     - -12.27
     - 15.43
     - 1.13
     - 1.092
     - 9.48
     - -23.6, -12.6

Every target of the sizing is held at every corner but one. S11 at slow_hot reaches -11.47 dB at 38 GHz against the sizing's -11.5 dB, so it is listed in ``signoff/pending`` as ``yucla:miss:size_s11_slow_hot``. The specification's -10 dB holds there with 1.47 dB to spare in Yucla's model, a margin that section Limits of the model shows to be optimistic. Three attempts were recorded, each a whole ``bin/yucla size`` run:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - S11 at slow_hot
   * - 1 (committed)
     - as ``designs/lna.tcl`` stands, two Nelder-Mead passes of the input network
     - -11.470 dB
   * - 2
     - three passes instead of two
     - -11.471 dB
   * - 3
     - a 45 um pad instead of 50 um, which takes 2.4 fF off RFIN
     - -11.326 dB

The second pass leaves the polish where the first left it, and the smaller pad moved the search to a poorer optimum. Before the band figures were held without the wiring too, the same design space met -11.72 dB with the wiring once, but the schematic without wiring then reached only -10.3 dB at slow_hot, which is why the sizing now holds both. The NF is optimistic where the spiral model is, because its Q of 14 to 31 leaves out the proximity effect and the shield's loss (section Limits of the model).

The benchmark line of the committed report gives 24 ngspice runs and 137.8 s for one sizing from the committed tables (the run of ``bin/yucla size designs/lna.tcl`` that wrote it, with the default two ngspice runs at a time), since all three candidates were tried when none held every target. The seconds change from run to run. The aim was at most 50 runs and 30 s, so the runs are within it and the time is not. Most of the time goes into the Nelder-Mead searches of steps 6 to 8, which evaluate the network at three corners for every trial.

The Smith chart below shows Zin of the degenerated stage, its conjugate, Zopt and the source impedance Zs that the matching network presents to Q1's base, from 22 to 38 GHz at tt. ``make`` draws it into ``build/doc/lna_smith.png`` with ``doc/smith_chart.py`` from the block "Impedances at tt" of ``sized/lna.report``, and ``doc/lna_smith.png`` is a copy of that drawing. Zs follows Zin* over the band in a tight loop, which is the dual-LC tank at work, while Zopt lies above it and meets it only towards 38 GHz.

.. image:: lna_smith.png
   :width: 600

The netlist
-----------

``bin/yucla netlist sized/lna.tcl`` writes the schematic of the LNA core, ``netlist/lna_core.spice``, with the ports RFIN, RFOUT, VCC, IB1, EN and GND. IB1 is the current that the bias cell feeds into QR, whose node is VB1. Q1 and Q2 come in through the hbt_pair cell, the spirals are calls of ``inductor2`` from ``models/inductor2.lib`` with w, s, d, nr and feed, the capacitors are cap_cmim with the top plate first and the bottom plate of CIN and COUT on the pad side, and RD, RSH and the VB2 divider are rppd. The divider is gated at its bottom by an sg13_hv_nmos whose gate is EN, because VB2 lies at about 2.1 V, above VDD12 (design review, finding 5). The decoupling arrays are repeated instances, never ``m``. The same command writes ``netlist/lna_core.klvs.spice``, the view that the kit's KLayout LVS reads. That deck takes devices only from element lines (``L``, ``C``, ``R``, ``M``, ``Q``) and treats an ``X`` call of a kit device as an unknown subcircuit, which it drops. So the view writes each spiral as ``L1 TANK IB1 GND inductor w=... s=... d=... nr_r=2``, each MIM as a ``C`` line with the top plate first, and carries its own hbt_pair, since the deck pairs a ``.subckt`` with the layout cell of the same name. Beside the core the command writes both views of every leaf cell, ``netlist/CELL.spice`` and ``netlist/CELL.klvs.spice``. hbt_pair is one of them, with Q1 and Q2 at the sized q1_nx and q2_nx and the VB2 MIM at vb2_cap_w by vb2_cap_l, and the core's LVS view holds the same lines, so the schematic follows the emitter count that the layout draws. We found these forms by running ``run_lvs.py`` on PCell test cells, where it also reported a mismatch with exit status 0, so its log is what must be read. The command also writes Yucla's prediction of the core at each corner, ``sized/lna_core_CORNER.prediction``. ``make`` runs it whenever ``sized/lna.tcl`` or a file of ``yucla/`` changes, and the test ``netlist-fresh`` holds the committed files equal to fresh ones. The options ``-out``, ``-klvs`` and ``-predictions`` send the files elsewhere, with the leaf cells beside ``-out``.

The prediction is made for the netlist as the agreement benches run it. Q1 and Q2 are simulated at the sized IB1 in the bias chain, the predicted pad, feed and DC-block plate capacitance sits on RFIN and RFOUT, and there is no wiring inductance, since the schematic holds none.

Agreement
---------

``make agree`` runs two benches of the netlist at each corner, ``benches/lna_agree_sp.spice`` (``sp`` from 1 to 100 GHz, with the noise figure, and a Touchstone file from ``wrs2p``) and ``benches/lna_agree_noise.spice`` (``.noise`` from 22 to 38 GHz with a 50 ohm source resistor and a noiseless load). The benches feed the core from the corner's supplies, drive IB1 from a bench current source at the sized value and add Yucla's predicted port capacitance as bench capacitors (design review, finding 6). Both noise figures are taken with the source at the circuit temperature and referred to 290 K by F290 = 1 + (F - 1) T / 290.

At every GHz from 22 to 38 GHz ``bin/yucla agree`` holds the prediction to the benches:

.. list-table::
   :header-rows: 1

   * - figure
     - against
     - tolerance
   * - input reflection Gamma
     - the .sp run
     - 0.05 in the complex plane
   * - NF
     - the .sp run and the .noise run
     - 0.3 dB
   * - S11 and S21 in dB, Zin and mu
     - what scikit-rf (``yucla/touchstone.py``) reads from the Touchstone file, against ngspice's own figures of the same run
     - 0.01 dB, and 0.001 relative for Zin and absolute for mu

The worst points of ``make agree`` on the committed design are these.

.. list-table:: Worst differences of ``make agree`` on the committed design
   :header-rows: 1

   * - corner
     - Gamma
     - NF against .sp
     - NF against .noise
     - scikit-rf S11, S21 (dB)
     - scikit-rf Zin, mu
   * - tt
     - 0.0189 at 31 GHz
     - 0.018 dB at 38 GHz
     - 0.018 dB at 38 GHz
     - 2.4e-5, 3.0e-5
     - 1.2e-6, 1.4e-6
   * - slow_hot
     - 0.0188 at 30 GHz
     - 0.025 dB at 38 GHz
     - 0.025 dB at 38 GHz
     - 2.3e-5, 2.8e-5
     - 2.3e-6, 1.6e-6
   * - fast_cold
     - 0.0185 at 35 GHz
     - 0.012 dB at 38 GHz
     - 0.012 dB at 38 GHz
     - 2.5e-5, 3.4e-5
     - 7.4e-6, 1.2e-6

The prediction holds the input reflection to within 0.019 and the NF to within 0.03 dB of both runs, so the agreement rows ``yucla:agreement:zin`` and ``yucla:agreement:nf`` have left ``signoff/pending``. A likely source of the small residue in Gamma is the devices' substrate terminal, which Yucla's device data carries with the emitter while the netlist ties it to ground. scikit-rf and ngspice differ only in the last printed digit.

The plot below shows the prediction (lines) against the .sp points and the .noise crosses. ``make agree`` draws it into ``build/doc/lna_agree.png`` with ``doc/agree_plot.py`` from ``build/agree/*.points``, and ``doc/lna_agree.png`` is a copy of that drawing.

.. image:: lna_agree.png
   :width: 700

``bin/yucla agree`` reads ``netlist/lna_core.spice``, ``netlist/hbt_pair.spice`` and ``sized/lna_core_CORNER.prediction`` unless ``-netlist`` and ``-predictions`` name other folders, and it writes its runs and points into ``build/agree`` or the folder given with ``-out``. ``tests/hbt_count.test`` uses them on ``tests/cases/hbt_count/sized.tcl``, which ``bin/yucla size`` sized from ``tests/cases/hbt_count/design.tcl`` (the committed design on a 7.0 mA budget) to Q1 at Nx = 8. That design misses its own S11 target at fast_cold (-8.0 dB at 22 GHz), which does not matter to the agreement. The test builds hbt_pair from it with the project's make rules in ``build/tests/hbt_count/tree``, requires the kit's LVS to extract Nx = 8 and 6 and match the generated view, and requires ``yucla agree`` to hold at every corner. With Q1 of the same core put back to Nx = 10 in hbt_pair's schematic, as a schematic kept apart from the sizing would leave it, the agreement must fail on Gamma. The tests print both tables, and in ``tclsh tests/run.tcl -file hbt_count.test`` the worst Gamma was 0.144 at tt, 0.170 at slow_hot and 0.109 at fast_cold with Nx = 10 (``count-agree-old-pair``), against 0.017 or less with Nx = 8 (``count-agree``).

The check fails on any point outside its tolerance, on a missing, cut or garbled ngspice output or Touchstone file, and on a corner with no prediction (``tests/agree.test`` and ``tests/touchstone.test``). Its two figures that signoff does not simulate again have a second calculation each. The 290 K referral of the noise bench gives 1 + (L - 1) T / 290 for a matched 6 dB attenuator at -40 and 85 C within 0.01 dB (``referral-attenuator``), and the reader's mu equals the formula worked by hand for two entered points (``figures-by-hand``, 1.458333 and 1.704604).

Checks of the sizing
--------------------

``tests/size.test`` holds the figures of the sizing to second calculations and the pickers to cases in both orders.

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - test
   * - Zin of the degenerated stage
     - an ngspice .sp run of npn13G2 (Nx 8, VBE 0.87 V, VCE 1.2 V, tt) with 40 pH in the emitter, 1/Y11 at 30 GHz: 68.85 - j92.34 ohm against Yucla's 68.44 - j90.47 ohm, within 5 %
     - stage-ngspice
   * - equation 6
     - the same stage solved as a network, exact with the collector shorted and within 1 % with the cascode's load
     - stage-closed-network, stage-miller
   * - Zopt and NFmin of the stage
     - without L3 the table's own figures come back, and with L3 NFmin stays and Zopt turns towards Zin*
     - stage-noise-lossless, stage-noise-degenerated
   * - S11 window
     - 25.97 to 96.25 ohm at 50 ohm and -10 dB, a resistance 0.1 % past each edge, and 75 ohm
     - window-50, window-edges, window-z0
   * - crossings
     - the hand calculation above, fL fH = fC^2 within 0.1 %, and Im Zin = 0 at each crossing
     - crossings-hand, crossings-product, crossings-real
   * - noise figure of the network
     - a series 50 ohm (3.01 dB) and a matched 6 dB attenuator at -40 and 85 C against 1 + (L - 1) T / 290
     - network-series, network-attenuator
   * - mu
     - the formula by hand for entered S-parameters, 1.4583
     - network-mu
   * - rppd resistance
     - the kit's rppd of 2 x 20 um in ngspice at the three corners, within 0.1 %
     - rppd-kit, rppd-length
   * - RE from the model card
     - 7.13 ohm x 4 / Nx at tt, and the wcs factor with the temperature exponent at 85 C
     - emitter-resistance
   * - wiring loop at Q2's base
     - 40 pH takes mu to 0.986, below the 1.05 target, where the doubled estimate gives 1.070
     - size-loop
   * - junction temperature
     - Q1 and Q2 under 125 C at slow_hot
     - size-junction
   * - drawn loop
     - the loop of ``build/reports/hbt_pair_loop.txt`` within the design file's 12 um
     - size-drawn-loop

The time-out of every ngspice run (120 s, ``yucla::spice::timeout``) is tested with a stand-in ngspice that never returns (``timeout-hanging`` in ``tests/yucla.test``).

Errors
------

A kit that is not under PDK_ROOT, an unknown corner, a missing, failing or hung ngspice, and an output line that does not parse each stop the command with a message and a non-zero exit. So do a band outside the table's noise frequencies (22 to 38 GHz), a density outside the characterised range of a series, an inductance below the smallest drawable spiral and a design whose targets cannot be met. The last is caught early when the quietest candidate's matched noise at the top of the band already exceeds the NF target, and otherwise when the sized design misses a target at tt. The message names the target and the best figure reached. A design that holds every target at tt but misses one at another corner is written, and the report names the miss with its best figure. Tables, sized designs and reports are written beside their targets and renamed at the end, so a failed run leaves nothing half-written.
