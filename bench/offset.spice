floquad offset testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
vs1 s1 0 {incm}
vs2 s2 0 {incm}
vs3 s3 0 {incm}
vs4 s4 0 {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
option klu
save v(out1) v(out2) v(out3) v(out4)
op

* inputs are equal, so each output difference is the input-referred offset at a gain of one
let vos12 = (v(out1)-v(out2))*1000
let vos13 = (v(out1)-v(out3))*1000
let vos14 = (v(out1)-v(out4))*1000
let vos23 = (v(out2)-v(out3))*1000
let vos24 = (v(out2)-v(out4))*1000
let vos34 = (v(out3)-v(out4))*1000
echo "vos12_mv = $&vos12"
echo "vos13_mv = $&vos13"
echo "vos14_mv = $&vos14"
echo "vos23_mv = $&vos23"
echo "vos24_mv = $&vos24"
echo "vos34_mv = $&vos34"
.endc
.end
