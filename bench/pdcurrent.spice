floquad power-down current testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 {vdd}
vs1 s1 0 {incm}
vs2 s2 0 {incm}
vs3 s3 0 {incm}
vs4 s4 0 {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
option klu
save i(vdd) v(ibias)
tran 1n 1u
meas tran supply avg i(vdd) from=500n to=1u
meas tran ibias_v avg v(ibias) from=500n to=1u
* signed: a current that flows into VDD reads negative
let ipd = -supply*1e6
echo "ibias_v = $&ibias_v"
echo "vdd_current_ua = $&ipd"
echo "ipd_ua = $&ipd"
.endc
.end
