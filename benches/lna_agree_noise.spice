* LNA core at one corner, noise from 22 to 38 GHz for a 50 ohm source, for the agreement with Yucla
.lib cornerHBT.lib {hbt}
.lib cornerCAP.lib {cap}
.lib cornerRES.lib {res}
.lib cornerMOShv.lib {mos}
.include {root}/models/inductor2.lib
.include {netlist}/hbt_pair.spice
.include {netlist}/lna_core.spice
.temp {temp}

VCC vcc 0 dc {vdd}
VEN en 0 dc {vdd12}
IB1 0 ib1 dc {ib1}

XLNA rfin rfout vcc ib1 en 0 lna_core
CPADIN rfin 0 {rfin_f}
CPADOUT rfout 0 {rfout_f}

* the source resistor is noisy at the circuit temperature and the load is kept out
VS source 0 dc 0 ac 1
RS source rfin 50
RL rfout 0 50 noisy=0

.control
noise v(rfout) VS lin 17 22G 38G
setplot noise1
let nf = 10 * log10(inoise_spectrum ^ 2 / (4 * 1.380649e-23 * {kelvin} * 50))
print nf
.endc
.end
