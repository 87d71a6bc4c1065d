floquad wake-up testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9 offset=0.05

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
* power-down released at 100 ns
vpd pddrv 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vs1 s1 0 {incm+offset}
vs2 s2 0 {incm}
vs3 s3 0 {incm}
vs4 s4 0 {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(xdut.xloop.pb) v(xdut.xloop.cmc) v(xdut.xloop.xcmfb.x)
* 700 ns after release, so the last tenth that the settling script holds flat starts 620 ns after it;
* a 1 ns step moves every figure by at most 1 ns against 0.2 ns and takes a quarter of the time
tran 1n 0.8u
let pb = v(xdut.xloop.pb)
let cmc = v(xdut.xloop.cmc)
let slow = v(xdut.xloop.xcmfb.x)
linearize
wrdata wakeup.txt out1 out2 out3 out4 pb cmc slow
.endc
.end
