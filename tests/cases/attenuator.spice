* Matched 6 dB pi attenuator between two 50 ohm ports at @TEMP@ C
.temp @TEMP@
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
V2 port2 0 dc 0 ac 0 portnum 2 z0 50
R1 port1 0 150
R2 port1 port2 37.5
R3 port2 0 150
.control
sp lin 38 1G 38G 1
let nf_30 = real(NF[29])
print nf_30
.endc
.end
