Level of the compiled detector model with every control high and a steady tone

Vsup vdd 0 1.2
Vb0 b0 0 1.2
Vb1 b1 0 1.2
Vb2 b2 0 1.2
Vb3 b3 0 1.2
Vb4 b4 0 1.2
Vden det_en 0 1.2
Vsmp smp 0 1.2
Ndet b0 b1 b2 b3 b4 det_en smp env hold vdd detector
.model detector osarel_detector a31=0.4 k=0.5 nut=0.04 vq=0.6 itail=100e-6 eps=1e-3

.control
op
print v(env) v(hold) > detector_level.txt
.endc
.end
