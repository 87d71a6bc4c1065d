floquad start-up testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9

* supply ramps in 1 us from every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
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
set wr_singlescale
set wr_vecnames
save v(vdd) v(out1) v(out2) v(out3) v(out4) v(xdut.xloop.pb) v(xdut.xloop.cmc)
* the last tenth that the settling script holds flat starts 1.35 us after the supply reaches 90 %
tran 0.5n 2.5u uic
let supply = v(vdd)
let pb = v(xdut.xloop.pb)
let cmc = v(xdut.xloop.cmc)
linearize
wrdata startup.txt supply out1 out2 out3 out4 pb cmc
.endc
.end
