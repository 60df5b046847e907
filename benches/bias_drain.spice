* Bias cell drain match: the drain of the NMOS mirror's outputs (NTAIL) against its diode's (NGATE), enabled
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

* LNA side: replica QR
Vqr ib1 qr 0
XQR qr qr 0 0 npn13G2 Nx=1 le=0.9u we=0.07u

.control
op
let drain_mv = (v(xbias.ntail) - v(xbias.ngate)) * 1000
let ngate_v = v(xbias.ngate)
let ibias_ua = i(Vqr) * 1e6
print drain_mv ngate_v ibias_ua
.endc

.end
