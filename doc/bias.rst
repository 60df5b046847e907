Bias cell
=========

The bias cell ``mirror`` feeds the LNA's replica QR from the 1.2 V supply and switches the LNA off between bursts. QR and Q1 share VB1, so the current IB1 that the cell pushes into QR sets the collector current of Q1 (7.78 mA at IB1 = 771 uA in ``sized/lna.tcl``). The cell is built from sg13_lv_nmos, sg13_lv_pmos and rppd only, and no node inside it stays above VDD12 once settled (section Voltage stress).

Circuit
-------

The reference is an rppd resistor of about 22 kohm across the VGS of an NMOS, MREF (5 / 2 um). An NMOS follower feeds the resistor and a PMOS pair closes the loop, so the core current (19.6 uA) does not depend on the supply. MREF runs at a moderate current density, where its VGS hardly moves with temperature at tt, and its VGS moves with the ss and ff corners in the same direction as the rppd sheet resistance moves with wcs and bcs. The spread of the sheet resistance is thereby cancelled at the corners of the specification.

From the core a PMOS copy feeds an NMOS diode, an NMOS mirror of 1 to 4 with cascoded outputs copies it, and a PMOS mirror of 1 to 10 delivers it into IB1. The cascodes run at the follower's current density, so the outputs of the NMOS mirror sit at the diode's own drain voltage. Without them, DIBL of the lv NMOS moved the mirror ratio by 4 % over the corners.

A start-up device, MKICK, lifts the cascode gate while VREF is low and is cut off by MSENSE once the loop runs. With EN low, the PMOS gates are pulled to VDD12, the cascode gate and IB1 to GND, and the start-up is held off, so VB1 is pulled to ground and the LNA is off.

KICK is a weak node, pulled up by the long MSTART and down by MSENSE. When EN rises, the channel of MSTART forms as ENB falls and pulls KICK below ground, and without help the dip put up to 1.44 V across MKICK and MSTART (section Voltage stress). MKICKCAP, a PMOS of 2 / 1 um from KICK to VDD12, holds the dip to about 30 mV. It is a PMOS because it is inverted, at its full capacitance, while KICK is near ground. MSTART is 1 um long rather than 2 um, which halves the gate that couples ENB into KICK and gives it more current to charge MKICKCAP. MKICK is 0.5 um wide, which keeps KICK within 40 mV of VDD12 when the loop starts from zero current (section Start-up).

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VDD12
     - 1.2 V supply
   * - EN
     - enable, 1.2 V logic, high is on
   * - IB1
     - the current into QR, which sets VB1
   * - GND
     - ground

.. list-table:: Devices of ``netlist/mirror.spice``
   :header-rows: 1

   * - group
     - devices
     - size (w / l, fingers)
   * - reference resistor
     - four rppd in series, two dummies at the ends
     - 1 / 20.86 um
   * - NMOS unit row
     - MREF, MNDIODE, MNOUT1 to 4, two dummies
     - 5 / 2 um, 1
   * - cascodes
     - MREFCAS, MFOLLOW, MNCAS1 to 4
     - 20 / 1 um, 2
   * - core PMOS
     - MPDIODE, MPLOOP, MPCOPY, two dummies
     - 10 / 1 um, 1
   * - output PMOS
     - MODIODE and MOUT1 to 10, two dummies
     - 40 / 0.5 um, 4
   * - start-up
     - MSTART, MSENSE, MKICK, MSTARTOFF, MKICKCAP
     - 0.15 / 1, 2 / 1, 0.5 / 0.5, 0.15 / 0.13 and 2 / 1 um
   * - enable
     - an inverter and four power-down switches
     - 0.13 um long, 0.3 to 1 um wide

The mirror devices are sized for the mismatch budget of the design review (second review, case 1), 1.9 % sigma/mean a stage.

Figures
-------

The benches ``benches/bias_enable.spice`` and ``benches/bias_mc.spice`` load the cell with QR (npn13G2, Nx = 1) and the 10 pF of VB1 decoupling, as the LNA does. The enable bench steps EN high at 10 ns and measures settle_ns as the last time the current into QR leaves the band of 5 % around its final value (the mean from 900 ns to 1 us), from EN's 50 % point. Its pdown_ua is the VDD12 current with EN low. The cell has no VCC pin, so the power-down figure counts VDD12 alone, and the current into the EN input is not counted. Signoff runs every bench of this page on the netlist that it extracts from ``build/gds/mirror.gds``. ``make datasheet`` writes the tables below with ``doc/figures.tcl`` from the report and the figures of the last ``signoff run signoff/bias.toml``. IB1 at the corners is the enable bench's final value, and the figures under mismatch come from the 40 samples of the mc bench.

.. include:: bias_figures.rst

The same seeds gave an IB1 sigma/mean of 1.71 % before the start-up devices changed, with the mirror devices as they are now. On the schematic (``signoff sim signoff/bias.toml enable --schematic``) the cell settles in 42.7, 52.1 and 35.4 ns at tt, slow_hot and fast_cold, so the wiring of the layout adds 5.8 ns at slow_hot, where 100 ns is the limit. With the full-width tracks of the first layout (631.6 fF of wiring) it added 36 ns there.

The bench's settling measurement is held to a hand calculation in ``tests/settle.test``. An RC step of 10 ns reads 29.96 ns, tau ln 20, and a current that enters the band, leaves it and comes back reads the last return (50.25 ns), not the first entry.

Voltage stress
--------------

No lv device may see more than the highest VDD12, 1.26 V, between any two of its terminals once the cell has settled, nor more than 1.32 V at any instant. The stress bench ``benches/bias_stress.spice`` holds the cell to both as the rows ``stress_peak`` and ``stress_settled`` of ``signoff/bias.toml``. It ramps VDD12 from 0 in 1 us with EN tied to it, and then lets EN fall and rise with 1 ns edges at 3 and 4 us and with 100 ps edges at 5 and 6 us. The bench takes the largest of V(a) - V(b), as a magnitude, over every pair of terminals of every lv device, drain, gate, source and bulk, from the node voltages, because the extraction renumbers the devices. It prints that figure for each device (``mkick_v`` and so on), the peak over all of them (``peak_v``) and the same over the settled windows (``settled_v``). A settled window runs from 200 ns after the end of the ramp or after an EN edge until the next event. The settled figure is given to the millivolt, because a node that an edge has pulled to a rail takes microseconds to come back the last microvolts (CASC was still 2 uV below ground in a settled window at fast_cold).

``benches/bias_stress.tcl`` writes the bench from the lv devices of ``netlist/mirror.spice`` (``make benches/bias_stress.spice``), so a new device is covered once the bench is written again. ``tests/stress.test`` holds the committed bench to the generator, checks that every terminal pair of every lv device of the schematic is measured, and reads known waveforms through the bench: a KICK dip of 200 mV during an enable edge reads 1.4 V at 1.2 V supply, the greater of two peaks on different devices counts in either order, a step that ends 10 ns before a settled window stays out of it, and 1.2006 V reads 1.201 V once settled.

The stress figures after extraction are in the tables of the figures above. The peak lies across MKICK, MSTART and MKICKCAP at every corner. The table below gives the peak before the repair and the devices that saw it, from the same bench, written from the earlier schematic, on the earlier layout (``signoff sim signoff/bias.toml stress`` in a copy of commit bdebcc6). Once settled the largest voltage is VDD12 itself at every corner, before and after.

.. list-table::
   :header-rows: 1

   * - corner
     - peak before (V)
     - devices
   * - tt
     - 1.380
     - MKICK, MSTART
   * - slow_hot
     - 1.324
     - MINVN, MSTARTOFF, MOFFC
   * - fast_cold
     - 1.442
     - MKICK, MSTART

Before the repair, KICK fell about 180 mV below ground when EN rose, through 9.6 fF of wiring to ENB, and ENB rose up to 1.40 V when EN rose in 100 ps, through 15.0 fF of wiring to EN. Both pairs had full-width tracks side by side. Now no track of EN, ENB or KICK runs beside another of them, and the extraction gives 1.3 fF between KICK and ENB and 0.4 fF between EN and ENB. The earlier schematic alone, where the gate of MSTART is the only coupling, put 1.446 V across MKICK at fast_cold in the same bench (``signoff sim signoff/bias.toml stress --schematic`` in that copy), and that is the dip that MKICKCAP now holds. The present schematic gives a peak of 1.289 V there.

Start-up
--------

The start-up bench ``benches/bias_startup.spice`` holds VREF, REFD, CASC, NGATE, NTAIL and IB1 at 0 V and PGATE and OGATE at VDD12 with EN high, which is the state in which no current flows, and releases them at the start of a 20 us transient. KICK and ENB find their own level. It prints ``startup_pct``, the current into QR 100 ns after the release against its mean over the last microsecond, and ``start_us``, the time at which that current first reaches half its final value. A cell that has not started by the end reads 0 % and 20 us. The row ``startup`` asks for 95 % at every corner. ``tests/startup.test`` reads known currents through the bench: a current of 1 - exp(-t / 100 ns) reads 63.2 % and 70 ns against 63.2 % and 69.3 ns by hand, which also shows that the forced node was held at 0 V, and one of 1 - exp(-t / 34.5 ns) reads 94.6 % against 94.5 %.

Without MKICK the zero-current state does not hold for good, because leakage starts the loop, but it holds for microseconds. The fault ``no_kick`` (``tests/faults/no_kick.patch``) removes MKICK from the schematic and the layout, and ``signoff run signoff/bias.toml`` catches it on the row ``startup``. The figures with MKICK are in the tables of the figures above. The table below comes from the copy with the fault in that run.

.. list-table::
   :header-rows: 1

   * - corner
     - without MKICK, at 100 ns
     - without MKICK, half current
   * - tt
     - 0.0 %
     - 2.9 us
   * - slow_hot
     - 0.0 %
     - 1.2 us
   * - fast_cold
     - 0.0 %
     - 16.3 us

MKICK stays. Without it the start rests on leakage, which no part of the design sets, and even at these corners it takes up to 160 times the 100 ns that the enable is allowed. After the release KICK rises as the source of MKICK pulls its gate up. Its highest value (``kick_peak_v``, in the tables above) stays under the 1.32 V of the stress rows, although this case is not one of their events, and no row holds it.

Drain match
-----------

The cascodes hold the drains of MNOUT1 to 4 (NTAIL) at the drain of MNDIODE (NGATE), so that DIBL does not move the mirror's ratio. Without them it moved the ratio by 4 % over the corners. The drain bench ``benches/bias_drain.spice`` prints ``drain_mv``, V(NTAIL) - V(NGATE) at the operating point with EN high, and the row ``drain`` holds it within 12 mV at every corner.

The bound gives the drain difference a tenth of what DIBL cost without cascodes, 0.4 % of the ratio, which is also about a fifth of the 1.9 % mismatch sigma of a stage. At the operating point of the schematic gds/Id of MNOUT1 is 0.267, 0.231 and 0.315 per volt at tt, slow_hot and fast_cold, and 0.4 % over the largest gives 12.7 mV, taken down to 12 mV. The test ``drain-bound`` of ``tests/drain.test`` repeats that operating point and fails if the bound no longer lies between 12 and 13 mV, and the other tests read known drain voltages of both signs through the bench.

The figures after extraction are in the tables above. The fault ``narrow_follower`` narrows MFOLLOW from 20 to 18 um in the schematic and the layout, which takes the difference to 13.0 mV at slow_hot, just past the bound, and the row catches it. A MFOLLOW of half its width, as one random fault once drew, gave 48.8 mV at tt in an operating point of the schematic run by hand.

Special cases
-------------

The output PMOS keeps working with the drain at VBE of QR, about 0.94 V at -40 C, so with VDD12 at 1.14 V it has 0.2 V of headroom. There IB1 falls 5.3 % against its value at 0.34 V, and the output device is still saturated. At the corner crossings, which CI does not run, runs of the schematic made while the cell was designed, outside the repository, moved IB1 by -5.7 % (ss, wcs, -40 C, 1.14 V) and +0.1 % (ff, bcs, 85 C, 1.14 V). The cancellation rests on the rppd corner pairing with the transistor corner, so ss transistors with bcs passives and ff transistors with wcs passives move IB1 outside the 12 % budget of the plan. Runs outside the repository showed both crossings beyond the budget, at a temperature, supply and HBT corner that were not recorded and are not the worst of the range, and with ss transistors and bcs passives at 1.14 V the drain row fails as well. No run of the repository measures them yet (``yucla:study:crossings``). Both are listed as ``yucla:miss:bias_crossings`` in ``signoff/pending``.

Layout
------

``layout/mirror.tcl`` draws the cell in rows, from the bottom: the resistors, each in a contacted p-tap ring, the NMOS mirror, the NMOS cascodes, the NMOS and PMOS logic, the PMOS loop and the PMOS output, 64.3 x 133.5 um in all. The 1 to 4 NMOS, the 1 to 1 PMOS and the 1 to 10 PMOS mirrors are common-centroid along their rows with the diode in the middle and a dummy at each end, one generator instance a schematic device. Every row has a contacted tap strip, p-tap to GND under the NMOS and n-tap to VDD12 in the one NWell of the PMOS rows. The nets run on Metal2 stubs to Metal3 tracks, and a track reaches only from its first stub to its net's Metal4 spine. A net inside the cell has its spine in the first free column beside its last stub, and the four ports have theirs at the right edge, where they are labelled. The logic rows are ordered so that the tracks of EN, ENB and KICK seldom meet, and where two of them would lie side by side in a channel a VDD12 or GND track is put between them. The cell is clean in the kit's DRC and matches in signoff's LVS (49 devices) and in the kit's KLayout LVS (``make klvs-mirror``). The IB1 tracks are 0.4 um of Metal3 and carry 0.8 mA, and no electromigration check has been run on them.
