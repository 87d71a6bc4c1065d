floquad enabled power testbench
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
save i(vdd) v(vdd)
tran 0.5n 300n
meas tran supply avg i(vdd) from=100n to=300n
meas tran supply_v avg v(vdd) from=100n to=300n
let idd_ua = -supply*1e6
let power = -supply*supply_v*1000
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power"
.endc
.end
