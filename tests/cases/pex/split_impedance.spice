* A spiral as the extraction writes it, against the one-piece inductor2, Y from .ac at 30 and 38 GHz
* split: the call with caps=0 and its capacitors beside it, as layout/pex_convert.py writes them
* whole: the same call with its own capacitors
* off: the split form with the capacitor at LA 0.02 % high, which the comparison must tell apart
.lib cornerCAP.lib @CORNER@
.include @LIBRARY@

.subckt split LA LB SUB
@SPLIT@
.ends split

.subckt whole LA LB SUB
@WHOLE@
.ends whole

.subckt off LA LB SUB
@OFF@
.ends off

* each form twice, driven at LA and at LB
VS1 split_a1 0 dc 0 ac 1
VS2 split_b1 0 dc 0 ac 0
XS1 split_a1 split_b1 0 split
VS3 split_a2 0 dc 0 ac 0
VS4 split_b2 0 dc 0 ac 1
XS2 split_a2 split_b2 0 split
VW1 whole_a1 0 dc 0 ac 1
VW2 whole_b1 0 dc 0 ac 0
XW1 whole_a1 whole_b1 0 whole
VW3 whole_a2 0 dc 0 ac 0
VW4 whole_b2 0 dc 0 ac 1
XW2 whole_a2 whole_b2 0 whole
VO1 off_a1 0 dc 0 ac 1
VO2 off_b1 0 dc 0 ac 0
XO1 off_a1 off_b1 0 off
VO3 off_a2 0 dc 0 ac 0
VO4 off_b2 0 dc 0 ac 1
XO2 off_a2 off_b2 0 off

.control
set width=1000
set numdgt=12
ac lin 9 30G 38G
let split_11r = real(-i(VS1))
let split_11i = imag(-i(VS1))
let split_21r = real(-i(VS2))
let split_21i = imag(-i(VS2))
let split_12r = real(-i(VS3))
let split_12i = imag(-i(VS3))
let split_22r = real(-i(VS4))
let split_22i = imag(-i(VS4))
let whole_11r = real(-i(VW1))
let whole_11i = imag(-i(VW1))
let whole_21r = real(-i(VW2))
let whole_21i = imag(-i(VW2))
let whole_12r = real(-i(VW3))
let whole_12i = imag(-i(VW3))
let whole_22r = real(-i(VW4))
let whole_22i = imag(-i(VW4))
let off_11r = real(-i(VO1))
let off_11i = imag(-i(VO1))
let off_21r = real(-i(VO2))
let off_21i = imag(-i(VO2))
let off_12r = real(-i(VO3))
let off_12i = imag(-i(VO3))
let off_22r = real(-i(VO4))
let off_22i = imag(-i(VO4))
print split_11r split_11i split_21r split_21i split_12r split_12i split_22r split_22i whole_11r whole_11i whole_21r whole_21i whole_12r whole_12i whole_22r whole_22i off_11r off_11i off_21r off_21i off_12r off_12i off_22r off_22i
.endc
.end
