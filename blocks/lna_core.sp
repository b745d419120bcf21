.include "lna_stage.sp"
.include "cap_bank.sp"
.include "env_detector.sp"
.include "strongarm.sp"

.subckt lna_core rf s d out vb vbd b0 b1 b2 b3 b4 smp det_en swap cmp_en q vdd vss
Xstage rf s d out vb vdd vss lna_stage
Xbank d b0 b1 b2 b3 b4 vdd vss cap_bank
Xdet d env hold smp det_en vbd vdd vss env_detector
Xcmp env hold swap cmp_en det_en q vdd vss strongarm
.ends
