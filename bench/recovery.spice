floquad forced start-up testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9 high=0

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
vs1 s1 0 {incm}
vs2 s2 0 {incm}
vs3 s3 0 {incm}
vs4 s4 0 {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

* outputs and common-mode loop nodes held at one rail for the operating point, released at 0
.ic v(out1)={high*vdd} v(out2)={high*vdd} v(out3)={high*vdd} v(out4)={high*vdd}
.ic v(xdut.xloop.cmc)={high*vdd} v(xdut.xloop.xcmfb.x)={high*vdd} v(xdut.xloop.xcmfb.xg)={high*vdd}
.ic v(xdut.xloop.xcmfb.ys)={high*vdd} v(xdut.xloop.xcmfb.yf)={high*vdd} v(xdut.xloop.xcmfb.trip)={high*vdd}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(xdut.xloop.cmc) v(xdut.xloop.xcmfb.x)

* each record is 1.5 us, so the last tenth that the settling script holds flat starts 1.35 us after release

* from vss
tran 0.5n 1.5u
linearize
let out1_low = v(out1)
let out2_low = v(out2)
let out3_low = v(out3)
let out4_low = v(out4)
let cmc_low = v(xdut.xloop.cmc)
let slow_low = v(xdut.xloop.xcmfb.x)
set low_plot = $curplot

* from vdd
alterparam high=1
reset
tran 0.5n 1.5u
linearize
let out1_high = v(out1)
let out2_high = v(out2)
let out3_high = v(out3)
let out4_high = v(out4)
let cmc_high = v(xdut.xloop.cmc)
let slow_high = v(xdut.xloop.xcmfb.x)

* both runs in one table on the same time steps
foreach name out1_low out2_low out3_low out4_low cmc_low slow_low
  let {$name} = {$low_plot}.{$name}
end
wrdata recovery.txt out1_low out2_low out3_low out4_low cmc_low slow_low out1_high out2_high out3_high out4_high cmc_high slow_high
.endc
.end
