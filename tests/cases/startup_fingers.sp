Fingers of a transistor one by one and merged, at an operating point and at 2.44 GHz

.include "fingers.inc"
Vg g 0 dc 0.5 ac 1
Vd d 0 dc 0.6
X1 d g 0 0 fingers

.control
op
print i(vd) > op.txt
ac lin 1 2.44e9 2.44e9
let gate_b = imag(i(vg))
let drain_g = real(i(vd))
print gate_b drain_g > ac.txt
.endc
.end
