* Bias cell start-up: the loop and the output mirror held at zero current with EN high, then released
* kit models and the cell for a run by hand, which signoff replaces with its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../netlist/mirror.spice
.param vdd=1.2

* supply and enable
Vdd vdd12 0 {vdd}
Ven en 0 {vdd}
Xbias vdd12 en ib1 0 mirror

* LNA side: replica QR and the two VB1 decoupling capacitors
Vqr ib1 qr 0
XQR qr qr 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XCVB1_1 ib1 0 cap_cmim w=57.68u l=57.68u
XCVB1_2 ib1 0 cap_cmim w=57.68u l=57.68u

* The transient's operating point holds these nodes where no current flows, and the transient
* releases them at 0. The start-up nodes KICK and ENB are left to find their own level.
.ic v(xbias.vref)=0 v(xbias.refd)=0 v(xbias.casc)=0 v(xbias.pgate)={vdd}
+ v(xbias.ngate)=0 v(xbias.ntail)=0 v(xbias.ogate)={vdd} v(ib1)=0

.control
tran 1n 20u 0 10n

* The final current is the mean over the last microsecond. A cell that has not started by then
* reads 0 % and 20 us, because its final current is only leakage.
meas tran ifinal avg i(Vqr) from=19u to=20u
meas tran i100n find i(Vqr) at=100n
meas tran i1u find i(Vqr) at=1u
meas tran i10u find i(Vqr) at=10u
let startup_pct = 0
let start_us = 20
if ifinal > 1e-6
let startup_pct = 100 * i100n / ifinal

* first time at which the current reaches half its final value
let halfway = time + 20u * (i(Vqr) lt 0.5 * ifinal)
let start_us = vecmin(halfway) * 1e6
end
let ifinal_ua = ifinal * 1e6
let i100n_ua = i100n * 1e6
let i1u_ua = i1u * 1e6
let i10u_ua = i10u * 1e6
meas tran kick_peak_v max v(xbias.kick) from=0 to=1u
print startup_pct start_us ifinal_ua i100n_ua i1u_ua i10u_ua
.endc

.end
