* npn13G2 Nx=8 VCE=1.2 VBE=0.870 at tt, Y parameters from .ac
.lib cornerHBT.lib hbt_typ
.temp 27
VB b 0 dc 0.870 ac @BASE@
VC c 0 dc 1.2 ac @COLLECTOR@
XQ c b 0 0 t npn13G2_5t Nx=8
.control
ac lin 38 1G 38G
let base = -i(VB)
let collector = -i(VC)
let yr_1 = real(base[0])
let yi_1 = imag(base[0])
let yr_30 = real(base[29])
let yi_30 = imag(base[29])
let yr_2_1 = real(collector[0])
let yi_2_1 = imag(collector[0])
let yr_2_30 = real(collector[29])
let yi_2_30 = imag(collector[29])
print yr_1 yi_1 yr_30 yi_30 yr_2_1 yi_2_1 yr_2_30 yi_2_30
.endc
.end
