* Bias cell voltage stress, written by benches/bias_stress.tcl from netlist/mirror.spice: largest voltage across each lv device
* kit models and the cell for a run by hand, which signoff replaces with its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../netlist/mirror.spice
.param vdd=1.2

* supply ramp of 1000ns with EN tied to it, then EN falls and rises with 1 ns and 100 ps edges
Vdd vdd12 0 pwl(0 0 1000n {vdd})
Ven en 0 pwl(0 0 1000n {vdd} 3000n {vdd} 3001n 0 4000n 0 4001n {vdd} 5000n {vdd} 5000.1n 0 6000n 0 6000.1n {vdd})
Xbias vdd12 en ib1 0 mirror

* LNA side: replica QR and the two VB1 decoupling capacitors
Vqr ib1 qr 0
XQR qr qr 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XCVB1_1 ib1 0 cap_cmim w=57.68u l=57.68u
XCVB1_2 ib1 0 cap_cmim w=57.68u l=57.68u

* Gear integration, because the trapezoidal rule rang past the supply after the 100 ps edges.
.option method=gear

.control
tran 0.1n 7000n 0 0.1n

* settled: from 200ns after the end of the ramp and after each EN edge, until the next event
let settled = ((time ge 1200n) and (time lt 3000n)) or ((time ge 3200n) and (time lt 4000n)) or ((time ge 4200n) and (time lt 5000n)) or ((time ge 5200n) and (time lt 6000n)) or ((time ge 6200n) and (time lt 7000n))

* each pair of nets that some lv device spans, its peak and its largest value once settled
let settled_v = 0
let span = abs(v(en) - v(xbias.enb))
let peak1 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.enb) - v(vdd12))
let peak2 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(en) - v(vdd12))
let peak3 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.enb))
let peak4 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(en))
let peak5 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.refd) - v(xbias.vref))
let peak6 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.refd))
let peak7 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.vref))
let peak8 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc) - v(xbias.refd))
let peak9 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc))
let peak10 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc) - v(xbias.pgate))
let peak11 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.pgate) - v(xbias.vref))
let peak12 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.pgate))
let peak13 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc) - v(xbias.vref))
let peak14 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.pgate) - v(vdd12))
let peak15 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc) - v(vdd12))
let peak16 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.ngate) - v(xbias.pgate))
let peak17 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.ngate) - v(vdd12))
let peak18 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.enb) - v(xbias.kick))
let peak19 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.kick) - v(vdd12))
let peak20 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.kick) - v(xbias.vref))
let peak21 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.kick))
let peak22 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(vdd12))
let peak23 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc) - v(xbias.kick))
let peak24 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.ngate))
let peak25 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.ngate) - v(xbias.ntail))
let peak26 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.ntail))
let peak27 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc) - v(xbias.ogate))
let peak28 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.ntail) - v(xbias.ogate))
let peak29 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.ogate))
let peak30 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc) - v(xbias.ntail))
let peak31 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.ogate) - v(vdd12))
let peak32 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(ib1) - v(xbias.ogate))
let peak33 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(ib1) - v(vdd12))
let peak34 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(en) - v(xbias.pgate))
let peak35 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.casc) - v(xbias.enb))
let peak36 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(en) - v(xbias.ogate))
let peak37 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(xbias.enb) - v(ib1))
let peak38 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end
let span = abs(v(ib1))
let peak39 = vecmax(span)
if vecmax(span * settled) > settled_v
let settled_v = vecmax(span * settled)
end

* largest voltage across each device
let peak_v = 0
let minvp_v = 0
if peak1 > minvp_v
let minvp_v = peak1
end
if peak2 > minvp_v
let minvp_v = peak2
end
if peak3 > minvp_v
let minvp_v = peak3
end
if minvp_v > peak_v
let peak_v = minvp_v
end
print minvp_v
let minvn_v = 0
if peak1 > minvn_v
let minvn_v = peak1
end
if peak4 > minvn_v
let minvn_v = peak4
end
if peak5 > minvn_v
let minvn_v = peak5
end
if minvn_v > peak_v
let peak_v = minvn_v
end
print minvn_v
let mref_v = 0
if peak6 > mref_v
let mref_v = peak6
end
if peak7 > mref_v
let mref_v = peak7
end
if peak8 > mref_v
let mref_v = peak8
end
if mref_v > peak_v
let peak_v = mref_v
end
print mref_v
let mrefcas_v = 0
if peak9 > mrefcas_v
let mrefcas_v = peak9
end
if peak10 > mrefcas_v
let mrefcas_v = peak10
end
if peak7 > mrefcas_v
let mrefcas_v = peak7
end
if mrefcas_v > peak_v
let peak_v = mrefcas_v
end
print mrefcas_v
let mfollow_v = 0
if peak11 > mfollow_v
let mfollow_v = peak11
end
if peak12 > mfollow_v
let mfollow_v = peak12
end
if peak13 > mfollow_v
let mfollow_v = peak13
end
if peak14 > mfollow_v
let mfollow_v = peak14
end
if peak10 > mfollow_v
let mfollow_v = peak10
end
if peak8 > mfollow_v
let mfollow_v = peak8
end
if mfollow_v > peak_v
let peak_v = mfollow_v
end
print mfollow_v
let mpdiode_v = 0
if peak15 > mpdiode_v
let mpdiode_v = peak15
end
if mpdiode_v > peak_v
let peak_v = mpdiode_v
end
print mpdiode_v
let mploop_v = 0
if peak11 > mploop_v
let mploop_v = peak11
end
if peak16 > mploop_v
let mploop_v = peak16
end
if peak15 > mploop_v
let mploop_v = peak15
end
if mploop_v > peak_v
let peak_v = mploop_v
end
print mploop_v
let mpcopy_v = 0
if peak17 > mpcopy_v
let mpcopy_v = peak17
end
if peak18 > mpcopy_v
let mpcopy_v = peak18
end
if peak15 > mpcopy_v
let mpcopy_v = peak15
end
if mpcopy_v > peak_v
let peak_v = mpcopy_v
end
print mpcopy_v
let mpdum1_v = 0
if mpdum1_v > peak_v
let peak_v = mpdum1_v
end
print mpdum1_v
let mpdum2_v = 0
if mpdum2_v > peak_v
let peak_v = mpdum2_v
end
print mpdum2_v
let mstart_v = 0
if peak19 > mstart_v
let mstart_v = peak19
end
if peak20 > mstart_v
let mstart_v = peak20
end
if peak2 > mstart_v
let mstart_v = peak2
end
if mstart_v > peak_v
let peak_v = mstart_v
end
print mstart_v
let msense_v = 0
if peak21 > msense_v
let msense_v = peak21
end
if peak22 > msense_v
let msense_v = peak22
end
if peak8 > msense_v
let msense_v = peak8
end
if msense_v > peak_v
let peak_v = msense_v
end
print msense_v
let mkick_v = 0
if peak20 > mkick_v
let mkick_v = peak20
end
if peak16 > mkick_v
let mkick_v = peak16
end
if peak23 > mkick_v
let mkick_v = peak23
end
if peak24 > mkick_v
let mkick_v = peak24
end
if peak22 > mkick_v
let mkick_v = peak22
end
if peak10 > mkick_v
let mkick_v = peak10
end
if mkick_v > peak_v
let peak_v = mkick_v
end
print mkick_v
let mstartoff_v = 0
if peak19 > mstartoff_v
let mstartoff_v = peak19
end
if peak22 > mstartoff_v
let mstartoff_v = peak22
end
if peak4 > mstartoff_v
let mstartoff_v = peak4
end
if mstartoff_v > peak_v
let peak_v = mstartoff_v
end
print mstartoff_v
let mkickcap_v = 0
if peak20 > mkickcap_v
let mkickcap_v = peak20
end
if mkickcap_v > peak_v
let peak_v = mkickcap_v
end
print mkickcap_v
let mndiode_v = 0
if peak25 > mndiode_v
let mndiode_v = peak25
end
if mndiode_v > peak_v
let peak_v = mndiode_v
end
print mndiode_v
let mnout1_v = 0
if peak26 > mnout1_v
let mnout1_v = peak26
end
if peak27 > mnout1_v
let mnout1_v = peak27
end
if peak25 > mnout1_v
let mnout1_v = peak25
end
if mnout1_v > peak_v
let peak_v = mnout1_v
end
print mnout1_v
let mnout2_v = 0
if peak26 > mnout2_v
let mnout2_v = peak26
end
if peak27 > mnout2_v
let mnout2_v = peak27
end
if peak25 > mnout2_v
let mnout2_v = peak25
end
if mnout2_v > peak_v
let peak_v = mnout2_v
end
print mnout2_v
let mnout3_v = 0
if peak26 > mnout3_v
let mnout3_v = peak26
end
if peak27 > mnout3_v
let mnout3_v = peak27
end
if peak25 > mnout3_v
let mnout3_v = peak25
end
if mnout3_v > peak_v
let peak_v = mnout3_v
end
print mnout3_v
let mnout4_v = 0
if peak26 > mnout4_v
let mnout4_v = peak26
end
if peak27 > mnout4_v
let mnout4_v = peak27
end
if peak25 > mnout4_v
let mnout4_v = peak25
end
if mnout4_v > peak_v
let peak_v = mnout4_v
end
print mnout4_v
let mndum1_v = 0
if mndum1_v > peak_v
let peak_v = mndum1_v
end
print mndum1_v
let mndum2_v = 0
if mndum2_v > peak_v
let peak_v = mndum2_v
end
print mndum2_v
let mncas1_v = 0
if peak28 > mncas1_v
let mncas1_v = peak28
end
if peak29 > mncas1_v
let mncas1_v = peak29
end
if peak30 > mncas1_v
let mncas1_v = peak30
end
if peak31 > mncas1_v
let mncas1_v = peak31
end
if peak10 > mncas1_v
let mncas1_v = peak10
end
if peak27 > mncas1_v
let mncas1_v = peak27
end
if mncas1_v > peak_v
let peak_v = mncas1_v
end
print mncas1_v
let mncas2_v = 0
if peak28 > mncas2_v
let mncas2_v = peak28
end
if peak29 > mncas2_v
let mncas2_v = peak29
end
if peak30 > mncas2_v
let mncas2_v = peak30
end
if peak31 > mncas2_v
let mncas2_v = peak31
end
if peak10 > mncas2_v
let mncas2_v = peak10
end
if peak27 > mncas2_v
let mncas2_v = peak27
end
if mncas2_v > peak_v
let peak_v = mncas2_v
end
print mncas2_v
let mncas3_v = 0
if peak28 > mncas3_v
let mncas3_v = peak28
end
if peak29 > mncas3_v
let mncas3_v = peak29
end
if peak30 > mncas3_v
let mncas3_v = peak30
end
if peak31 > mncas3_v
let mncas3_v = peak31
end
if peak10 > mncas3_v
let mncas3_v = peak10
end
if peak27 > mncas3_v
let mncas3_v = peak27
end
if mncas3_v > peak_v
let peak_v = mncas3_v
end
print mncas3_v
let mncas4_v = 0
if peak28 > mncas4_v
let mncas4_v = peak28
end
if peak29 > mncas4_v
let mncas4_v = peak29
end
if peak30 > mncas4_v
let mncas4_v = peak30
end
if peak31 > mncas4_v
let mncas4_v = peak31
end
if peak10 > mncas4_v
let mncas4_v = peak10
end
if peak27 > mncas4_v
let mncas4_v = peak27
end
if mncas4_v > peak_v
let peak_v = mncas4_v
end
print mncas4_v
let modiode_v = 0
if peak32 > modiode_v
let modiode_v = peak32
end
if modiode_v > peak_v
let peak_v = modiode_v
end
print modiode_v
let mout1_v = 0
if peak33 > mout1_v
let mout1_v = peak33
end
if peak34 > mout1_v
let mout1_v = peak34
end
if peak32 > mout1_v
let mout1_v = peak32
end
if mout1_v > peak_v
let peak_v = mout1_v
end
print mout1_v
let mout2_v = 0
if peak33 > mout2_v
let mout2_v = peak33
end
if peak34 > mout2_v
let mout2_v = peak34
end
if peak32 > mout2_v
let mout2_v = peak32
end
if mout2_v > peak_v
let peak_v = mout2_v
end
print mout2_v
let mout3_v = 0
if peak33 > mout3_v
let mout3_v = peak33
end
if peak34 > mout3_v
let mout3_v = peak34
end
if peak32 > mout3_v
let mout3_v = peak32
end
if mout3_v > peak_v
let peak_v = mout3_v
end
print mout3_v
let mout4_v = 0
if peak33 > mout4_v
let mout4_v = peak33
end
if peak34 > mout4_v
let mout4_v = peak34
end
if peak32 > mout4_v
let mout4_v = peak32
end
if mout4_v > peak_v
let peak_v = mout4_v
end
print mout4_v
let mout5_v = 0
if peak33 > mout5_v
let mout5_v = peak33
end
if peak34 > mout5_v
let mout5_v = peak34
end
if peak32 > mout5_v
let mout5_v = peak32
end
if mout5_v > peak_v
let peak_v = mout5_v
end
print mout5_v
let mout6_v = 0
if peak33 > mout6_v
let mout6_v = peak33
end
if peak34 > mout6_v
let mout6_v = peak34
end
if peak32 > mout6_v
let mout6_v = peak32
end
if mout6_v > peak_v
let peak_v = mout6_v
end
print mout6_v
let mout7_v = 0
if peak33 > mout7_v
let mout7_v = peak33
end
if peak34 > mout7_v
let mout7_v = peak34
end
if peak32 > mout7_v
let mout7_v = peak32
end
if mout7_v > peak_v
let peak_v = mout7_v
end
print mout7_v
let mout8_v = 0
if peak33 > mout8_v
let mout8_v = peak33
end
if peak34 > mout8_v
let mout8_v = peak34
end
if peak32 > mout8_v
let mout8_v = peak32
end
if mout8_v > peak_v
let peak_v = mout8_v
end
print mout8_v
let mout9_v = 0
if peak33 > mout9_v
let mout9_v = peak33
end
if peak34 > mout9_v
let mout9_v = peak34
end
if peak32 > mout9_v
let mout9_v = peak32
end
if mout9_v > peak_v
let peak_v = mout9_v
end
print mout9_v
let mout10_v = 0
if peak33 > mout10_v
let mout10_v = peak33
end
if peak34 > mout10_v
let mout10_v = peak34
end
if peak32 > mout10_v
let mout10_v = peak32
end
if mout10_v > peak_v
let peak_v = mout10_v
end
print mout10_v
let modum1_v = 0
if modum1_v > peak_v
let peak_v = modum1_v
end
print modum1_v
let modum2_v = 0
if modum2_v > peak_v
let peak_v = modum2_v
end
print modum2_v
let moffp_v = 0
if peak35 > moffp_v
let moffp_v = peak35
end
if peak15 > moffp_v
let moffp_v = peak15
end
if peak3 > moffp_v
let moffp_v = peak3
end
if moffp_v > peak_v
let peak_v = moffp_v
end
print moffp_v
let moffc_v = 0
if peak36 > moffc_v
let moffc_v = peak36
end
if peak10 > moffc_v
let moffc_v = peak10
end
if peak4 > moffc_v
let moffc_v = peak4
end
if moffc_v > peak_v
let peak_v = moffc_v
end
print moffc_v
let moffo_v = 0
if peak37 > moffo_v
let moffo_v = peak37
end
if peak32 > moffo_v
let moffo_v = peak32
end
if peak3 > moffo_v
let moffo_v = peak3
end
if moffo_v > peak_v
let peak_v = moffo_v
end
print moffo_v
let moffb_v = 0
if peak38 > moffb_v
let moffb_v = peak38
end
if peak39 > moffb_v
let moffb_v = peak39
end
if peak4 > moffb_v
let moffb_v = peak4
end
if moffb_v > peak_v
let peak_v = moffb_v
end
print moffb_v

* A node that EN pulled to a rail creeps back over microseconds, so the settled figure is given
* to the millivolt.
let settled_v = floor(settled_v * 1000 + 0.5) / 1000
print peak_v settled_v
.endc

.end
