floquad common-mode rejection testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9 swing=0.1 frequency=1meg

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
* 200 mVpp of ground shift on every wire
vs1 s1 0 sin({incm} {swing} {frequency})
vs2 s2 0 sin({incm} {swing} {frequency})
vs3 s3 0 sin({incm} {swing} {frequency})
vs4 s4 0 sin({incm} {swing} {frequency})
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(in1) v(in2) v(in3) v(in4) v(out1) v(out2) v(out3) v(out4)
* half a period to settle, one measured
tran 1n 1.5u 0.5u
linearize
wrdata cmrr.txt v(in1) v(in2) v(in3) v(in4) v(out1) v(out2) v(out3) v(out4)
.endc
.end
