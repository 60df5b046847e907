Design review
=============

The first plan of the LNA was reviewed for ordinary operation, for limits and mode changes, and for budgets. The table below holds each finding with the fix that the plan took and the test or run that is to hold the design to it. The column "today" says whether that test or run exists in this repository now. Most of them come with the parts they cover, which are not built yet, and every such part has its row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 24 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - today
   * - 1
     - L3 of 23 pH is below the smallest drawable one-turn octagon (about 33 pH before its feeds). With a drawable 43 pH the design misses S11 at fast_cold, and the halve_l3 fault cannot be built.
     - serious
     - The smallest drawable spiral is a hard bound of the sizing. halve_l3 puts a second identical L3 in parallel.
     - a Yucla test that refuses an inductance below the smallest spiral, and the halve_l3 fault
     - ``yucla size`` holds L3 at or above the smallest spiral (35.4 pH with its feeds), and ``bad-inductance`` (tests/size.test) and ``smallest-23ph`` (tests/spiral.test) refuse 23 pH with the bound in the message. The sized L3 is 44.0 pH. The fault comes with the netlist (``yucla:fault:halve_l3``).
   * - 2
     - 40 pH in the loop from Q2's base through the VB2 capacitor pulls mu to 0.968 at 100 GHz, and the capacitance-only extraction cannot see it.
     - serious
     - The VB2 cap_cmim sits against Q2 inside hbt_pair with its ground on Q1's emitter ground, and the loop stays under 10 pH. Yucla holds mu of at least 1.05 with twice its wiring estimates.
     - the drawn loop report of hbt_pair and its test; later the mu_wired check and a Yucla test with a 40 pH loop
     - the hbt_pair loop report and test ``loop-length``, ``size-drawn-loop`` (the drawn loop within the design file's 12 um) and ``size-loop`` (40 pH takes Yucla's mu to 0.986 against 1.070 with the doubled estimate). mu_wired comes with the extracted LNA.
   * - 3
     - The bottom plate of CIN (15 to 20 fF) and a pad 15 % above prediction take S11 to -9.4 dB at the extremes.
     - serious
     - Yucla predicts every fixed capacitance on the input and output nodes within 10 % of extraction and sizes for S11 of at most -11.5 dB with the cap corner applied. The Gamma agreement tolerance is 0.05.
     - the agreement check, the capacitance comparison with extraction, and the S11 row at each corner
     - ``yucla size`` predicts the port capacitance from the layer stack and sizes for -11.5 dB at all three corners with the cap corner applied, and ``make agree`` holds Gamma to 0.05. ``prediction-pads`` and ``prediction-plates`` (tests/extraction.test) hold the predicted pad and DC-block plates to within 10 % of the extraction (doc/layout.rst). The S11 row comes with the sp bench (``lna:spec:s11``).
   * - 4
     - Faults that break LVS also stop the extraction, so a full build of the fault copy fails and is no catch.
     - serious
     - emitter_length, swapped_rf_pins and no_q1_ring build only the GDS and the schematic views. ``make pex`` empties its output folder first.
     - the faults check of ``signoff run``
     - ``make pex`` empties its output folder first and its converter refuses a run whose LVS log does not say the netlists match. ``no_q1_ring`` builds only hbt_pair's GDS and is caught by ``make check-layout`` in ``signoff run``. The LVS faults come with the top cell (``yucla:fault:*``).
   * - 5
     - VB2 (1.77 to 2.04 V) lies above VDD12, so a 1.2 V device on that node would see up to 2 V.
     - serious
     - VB2 comes from an rppd divider on VCC gated by an hv device, in its own cell vb2_bias. No lv device sees a node above VDD12.
     - the enable bench at each corner and a bias test of the largest voltage across each lv device
     - ``yucla netlist`` writes the divider in rppd on VCC with an sg13_hv_nmos at its bottom gated by EN, and ``netlist-vb2-switch`` (tests/agree.test) holds it and finds no 1.2 V device in the core. The bias cell (doc/bias.rst) holds no node above VDD12 once settled and passes its own enable bench after extraction at every corner. Its stress bench (``benches/bias_stress.spice``, written from every lv device of the schematic) gives the largest voltage across each lv device during a supply ramp and EN edges of 100 ps and 1 ns, held to 1.32 V at any instant and 1.26 V once settled by the rows ``stress_peak`` and ``stress_settled``, and both hold after extraction at every corner in ``signoff run signoff/bias.toml``. The LNA's enable bench and a stress bench of the whole LNA are not written yet (``lna:spec:settle``).
   * - 6
     - The schematic holds no pads, so it cannot agree with a prediction that includes the 40 fF pad (Gamma moves by 0.13 to 0.21).
     - serious
     - The agreement benches add Yucla's predicted pad and wiring capacitance at the ports. The prediction is also compared with the extracted LNA.
     - the agreement check
     - ``make agree`` adds the predicted port capacitance as bench capacitors and holds the prediction to the .sp and .noise runs at every corner (doc/yucla.rst, section Agreement). The comparison with the extracted LNA comes with the extraction.
   * - 7
     - Q2 with Nx = 4 heats by 36 to 40 K and reaches 121 C at slow_hot, close to the model's 125 C.
     - minor
     - Q2 takes Nx = 6 (hbt_pair draws Nx = 6). Yucla reports the junction temperature rise from the model's thermal node.
     - a sizing test on the junction temperature, and the slow_hot corner
     - ``yucla characterise`` reports the rise (trise_k) in every table row, held to a hand calculation by test ``junction-rise-by-hand``. ``size-junction`` holds Q1 and Q2 of the sized LNA under 125 C at slow_hot (95.6 and 103.6 C in ``sized/lna.report``).
   * - 8
     - The plan said that RD sets mu at the low end, but L4 shorts RD there, and mu at 1 GHz is set by COUT and the loss of L4.
     - minor
     - The plan was corrected, and Yucla holds mu of at least 1.05.
     - the mu row and mu_wired
     - to come (``lna:spec:mu``)
   * - 9
     - Below the band mu stays at about 1/abs(S22), 1.0001, whatever the sizing, because the output is almost purely reactive through COUT.
     - serious
     - An rppd RSH of about 650 ohm from RFOUT to ground.
     - the mu row at each corner, and mu_wired
     - ``yucla size`` sizes RSH (426 ohm) with the load for mu of at least 1.05 from 1 to 100 GHz with the wiring doubled, and its report shows mu of 1.057 to 1.092 over the corners (``size-typical`` holds every target at tt). The mu row waits for the sp bench (``lna:spec:mu``).

The loop of finding 2 is reported by the layout script in ``build/reports/hbt_pair_loop.txt``. It counts each via stack by its height in the kit's layer stack and each lateral leg by its drawn centre line. The present drawing gives 11.93 um, or 6.0 to 9.5 pH at 0.5 to 0.8 pH/um (``make``, layout/hbt_pair.tcl), and the test ``loop-length`` holds the figure to a hand calculation from the placement.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20 16

   * - #
     - case
     - rule
     - covered by
     - today
   * - 1
     - Mismatch has no budget. At fast_cold the plan expects 10.75 mA against the 12 mA supply limit, a margin of 11.6 %. Three sigma of mirror mismatch (about 15 % at 5 % sigma) would take the supply to about 12.4 mA, and the same spread downwards at slow_hot costs S21 and NF.
     - The bias current of Q1 has a three-sigma mismatch budget of 10 % about its mean, shared by the NMOS and PMOS mirrors and the QR to Q1 ratio, which leaves 1.6 % of the fast_cold supply margin for the rest. Shared by root sum of squares, each of the three stages may spread by at most 5.8 % in three sigma (a sigma/mean of 1.9 %), which sets the area and overdrive of its devices.
     - the rows s11_mismatch, s21_mismatch, nf_mismatch and supply_mismatch of ``signoff/lna.toml``, 40 fixed seeds at slow_hot and fast_cold against the locked limits
     - The rows are written and open until the benches of the extracted LNA exist (``lna:spec:*_mismatch``). The kit's HBT mismatch model gives every npn13G2 an area factor of 10 % sigma whatever its Nx, so the QR to Q1 ratio alone spreads by about 14 % sigma by root sum of squares against the 3.3 % sigma of the whole budget. The built cells already fail s11_mismatch at fast_cold under the kit's mismatch models.
