floquad unpowered testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=1.2 vocm=0

* the macro's supply held at 0 V while the cable stays live; the bench's IBIAS supply stays on
vdd vdd 0 0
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
save i(vs1) i(vs2) i(vs3) i(vs4) i(vdd) v(out1) v(in1)
tran 1n 1u
meas tran pin1 avg i(vs1) from=500n to=1u
meas tran pin2 avg i(vs2) from=500n to=1u
meas tran pin3 avg i(vs3) from=500n to=1u
meas tran pin4 avg i(vs4) from=500n to=1u
meas tran supply avg i(vdd) from=500n to=1u
meas tran out1_v avg v(out1) from=500n to=1u
* source currents read negative while they drive the pins
let pin1_ua = -pin1*1e6
let pin2_ua = -pin2*1e6
let pin3_ua = -pin3*1e6
let pin4_ua = -pin4*1e6
let vdd_ua = supply*1e6
echo "pin1_ua = $&pin1_ua"
echo "pin2_ua = $&pin2_ua"
echo "pin3_ua = $&pin3_ua"
echo "pin4_ua = $&pin4_ua"
echo "vdd_ua = $&vdd_ua"
echo "out1_v = $&out1_v"
.endc
.end
