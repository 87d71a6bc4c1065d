floquad closed-loop response and operating point for the error model
.include model_setup.spice

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
vs1 s1 0 dc {incm} ac 1
vs2 s2 0 {incm}
vs3 s3 0 {incm}
vs4 s4 0 {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* no klu here: with it this operating point fails source stepping and ends in the transient
* fallback, which moves the transistors' bandwidth by 0.07 % at tt

* operating point that the block testbenches hold their ports at
op
let a1 = v(xdut.xloop.a1)
let a2 = v(xdut.xloop.a2)
let a3 = v(xdut.xloop.a3)
let a4 = v(xdut.xloop.a4)
let cmc = v(xdut.xloop.cmc)
wrdata operating.txt v(in1) v(in2) v(in3) v(in4) v(out1) v(out2) v(out3) v(out4) a1 a2 a3 a4 cmc

* the three differences that a drive on IN1 excites
ac dec 40 100k 1g
let d12 = v(out1)-v(out2)
let d13 = v(out1)-v(out3)
let d14 = v(out1)-v(out4)
wrdata closed_loop.txt d12 d13 d14
.endc
.end
