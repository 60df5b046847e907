* npn13G2 Nx=8 VCE=1.2 VBE=0.870 at tt, noise for a 50 ohm source from .noise
.lib cornerHBT.lib hbt_typ
.temp 27
Vs source 0 dc 0 ac 1
Rs source input 50
CIN input b 1
VB base_bias 0 dc 0.870
LB base_bias b 1
VC collector_bias 0 dc 1.2
LC collector_bias c 1
COUT c output 1
RL output 0 50 noisy=0
XQ c b 0 0 t npn13G2_5t Nx=8
.control
noise v(output) Vs lin 38 1G 38G
setplot noise1
let inoise_30 = inoise_spectrum[29]
print inoise_30
.endc
.end
