Yucla
=====

Yucla sizes the LNA from a table of what npn13G2 does at each bias. This page describes the first step, the characterisation that writes that table. The sizing steps read it later.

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

Errors
------

A kit that is not under PDK_ROOT, an unknown corner, a missing or failing ngspice, and an output line that does not parse each stop the command with a message and a non-zero exit. The table is written beside its target and renamed at the end, so a failed run leaves nothing half-written. A density outside the characterised range of a series is refused by ``yucla::table::at``.
