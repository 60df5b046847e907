* LNA core at one corner, S-parameters and noise figure from 1 to 100 GHz, for the agreement with Yucla
.lib cornerHBT.lib {hbt}
.lib cornerCAP.lib {cap}
.lib cornerRES.lib {res}
.lib cornerMOShv.lib {mos}
.include {root}/models/inductor2.lib
.include {netlist}/hbt_pair.spice
.include {netlist}/lna_core.spice
.temp {temp}

* supplies, the bias cell's current into QR, and the enable
VCC vcc 0 dc {vdd}
VEN en 0 dc {vdd12}
IB1 0 ib1 dc {ib1}

* Yucla's predicted pad, feed and DC-block plate capacitance, which the schematic leaves out
XLNA rfin rfout vcc ib1 en 0 lna_core
CPADIN rfin 0 {rfin_f}
CPADOUT rfout 0 {rfout_f}

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let icc_ma = -i(VCC) * 1000
print icc_ma
sp lin 100 1G 100G 1
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s12r = real(S_1_2)
let s12i = imag(S_1_2)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
let nf = real(NF)
print s11r s11i s21r s21i
print s12r s12i s22r s22i
print nf
let Rbase = 50
wrs2p {s2p}
.endc
.end
