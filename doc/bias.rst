Bias cell
=========

The bias cell ``mirror`` feeds the LNA's replica QR from the 1.2 V supply and switches the LNA off between bursts. QR and Q1 share VB1, so the current IB1 that the cell pushes into QR sets the collector current of Q1 (7.78 mA at IB1 = 771 uA in ``sized/lna.tcl``). The cell is built from sg13_lv_nmos, sg13_lv_pmos and rppd only, and no node inside it rises above VDD12.

Circuit
-------

The reference is an rppd resistor of about 22 kohm across the VGS of an NMOS, MREF (5 / 2 um). An NMOS follower feeds the resistor and a PMOS pair closes the loop, so the core current (19.6 uA) does not depend on the supply. MREF runs at a moderate current density, where its VGS hardly moves with temperature at tt, and its VGS moves with the ss and ff corners in the same direction as the rppd sheet resistance moves with wcs and bcs. The spread of the sheet resistance is thereby cancelled at the corners of the specification.

From the core a PMOS copy feeds an NMOS diode, an NMOS mirror of 1 to 4 with cascoded outputs copies it, and a PMOS mirror of 1 to 10 delivers it into IB1. The cascodes run at the follower's current density, so the outputs of the NMOS mirror sit at the diode's own drain voltage. Without them, DIBL of the lv NMOS moved the mirror ratio by 4 % over the corners.

A start-up device, MKICK, lifts the cascode gate while VREF is low and is cut off by MSENSE once the loop runs. With EN low, the PMOS gates are pulled to VDD12, the cascode gate and IB1 to GND, and the start-up is held off, so VB1 is pulled to ground and the LNA is off.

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
     - MSTART, MSENSE, MKICK, MSTARTOFF
     - 0.15 / 2, 2 / 1, 1 / 0.5 and 0.15 / 0.13 um
   * - enable
     - an inverter and four power-down switches
     - 0.13 um long, 0.3 to 1 um wide

The mirror devices are sized for the mismatch budget of the design review (second review, case 1), 1.9 % sigma/mean a stage.

Figures
-------

The benches ``benches/bias_enable.spice`` and ``benches/bias_mc.spice`` load the cell with QR (npn13G2, Nx = 1) and the 10 pF of VB1 decoupling, as the LNA does. The enable bench steps EN high at 10 ns and measures settle_ns as the last time the current into QR leaves the band of 5 % around its final value (the mean from 900 ns to 1 us), from EN's 50 % point. Its pdown_ua is the VDD12 current with EN low. The cell has no VCC pin, so the power-down figure counts VDD12 alone, and the current into the EN input is not counted. Signoff runs both benches on the netlist that it extracts from ``build/gds/mirror.gds``. ``make datasheet`` writes the tables below with ``doc/figures.tcl`` from the report and the figures of the last ``signoff run signoff/bias.toml``. IB1 at the corners is the enable bench's final value, and the figures under mismatch come from the 40 samples of the mc bench.

.. include:: bias_figures.rst

On the schematic (``signoff sim signoff/bias.toml enable --schematic``) the cell settles in 39.7, 47.5 and 33.5 ns at tt, slow_hot and fast_cold, so the rest of the settling time in the table comes from the wiring of the layout.

The bench's settling measurement is held to a hand calculation in ``tests/settle.test``. An RC step of 10 ns reads 29.96 ns, tau ln 20, and a current that enters the band, leaves it and comes back reads the last return (50.25 ns), not the first entry.

Special cases
-------------

The output PMOS keeps working with the drain at VBE of QR, about 0.94 V at -40 C, so with VDD12 at 1.14 V it has 0.2 V of headroom. There IB1 falls 5.3 % against its value at 0.34 V, and the output device is still saturated. At the corner crossings, which CI does not run, runs of the schematic made while the cell was designed, outside the repository, moved IB1 by -5.7 % (ss, wcs, -40 C, 1.14 V), +0.1 % (ff, bcs, 85 C, 1.14 V), +21.8 % (ss transistors with bcs passives) and -17.7 % (ff transistors with wcs passives). The last two lie outside the 12 % budget of the plan, because the cancellation rests on the rppd corner pairing with the transistor corner, so they are listed as ``yucla:miss:bias_crossings`` in ``signoff/pending``.

Layout
------

``layout/mirror.tcl`` draws the cell in rows, from the bottom: the resistors, each in a contacted p-tap ring, the NMOS mirror, the NMOS cascodes, the NMOS and PMOS logic, the PMOS loop and the PMOS output, 73.3 x 129.3 um in all. The 1 to 4 NMOS, the 1 to 1 PMOS and the 1 to 10 PMOS mirrors are common-centroid along their rows with the diode in the middle and a dummy at each end, one generator instance a schematic device. Every row has a contacted tap strip, p-tap to GND under the NMOS and n-tap to VDD12 in the one NWell of the PMOS rows. The nets run up on Metal2 stubs to Metal3 tracks and join on Metal4 spines, where the ports are labelled. The cell is clean in the kit's DRC and matches in signoff's LVS (48 devices) and in the kit's KLayout LVS (``make klvs-mirror``). The IB1 tracks are 0.4 um of Metal3 and carry 0.8 mA, and no electromigration check has been run on them.
