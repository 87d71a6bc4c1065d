floquad third-harmonic testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9 swing=0.2 frequency=10meg

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
* 0.8 Vpp between IN1 and IN2
vs1 s1 0 sin({incm} {swing} {frequency})
vs2 s2 0 sin({incm} {-swing} {frequency})
vs3 s3 0 {incm}
vs4 s4 0 {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4)
* two periods to settle, two measured
tran 0.1n 400n 200n
linearize
wrdata hd3.txt v(out1) v(out2) v(out3) v(out4)
.endc
.end
