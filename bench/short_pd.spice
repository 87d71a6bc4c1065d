floquad wake-up after a short power-down testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9 pd_ns=400

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
* enabled and settled, then power-down from 100 ns for pd_ns
vpd pddrv 0 pwl(0 0 100n 0 101n {vdd} {100n+pd_ns*1n} {vdd} {101n+pd_ns*1n} 0)
vs1 s1 0 {incm+0.03}
vs2 s2 0 {incm-0.01}
vs3 s3 0 {incm-0.03}
vs4 s4 0 {incm+0.01}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

* kept from 100 ns before the release to 900 ns after it, so the last tenth that the settling
* script holds flat starts 800 ns after the release; a 1 ns step moves the figure by under 1 ns
* against 0.2 ns and takes a quarter of the time
.tran 1n {1000n+pd_ns*1n} {pd_ns*1n}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(pd) v(xdut.xloop.pb) v(xdut.xloop.cmc) v(xdut.xloop.xcmfb.x)
run
let pb = v(xdut.xloop.pb)
let cmc = v(xdut.xloop.cmc)
let slow = v(xdut.xloop.xcmfb.x)
linearize
wrdata short_pd.txt out1 out2 out3 out4 pd pb cmc slow
.endc
.end
