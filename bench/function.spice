floquad function testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9 small=0.01 step=0.1

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
* IN1 alone: a small step and back, then the full step
vs1 s1 0 pwl(0 {incm} 200n {incm} 201n {incm+small} 350n {incm+small} 351n {incm} 500n {incm} 501n {incm+step})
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
save v(in1) v(in2) v(in3) v(in4) v(out1) v(out2) v(out3) v(out4) v(vocm) v(xdut.xloop.abp)
save @m.xdut.xloop.xoutput1.xdrivep.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xloop.xoutput1.xdriven.msky130_fd_pr__nfet_01v8_lvt[id]
* a 0.5 ns step limit moves the errors by less than 1 uV against 0.1 ns and takes a third of the time
tran 0.5n 800n

* errors of the six differences and of the mean, at rest and after the full step
let e12 = v(out1)-v(out2)-v(in1)+v(in2)
let e13 = v(out1)-v(out3)-v(in1)+v(in3)
let e14 = v(out1)-v(out4)-v(in1)+v(in4)
let e23 = v(out2)-v(out3)-v(in2)+v(in3)
let e24 = v(out2)-v(out4)-v(in2)+v(in4)
let e34 = v(out3)-v(out4)-v(in3)+v(in4)
let em = (v(out1)+v(out2)+v(out3)+v(out4))/4-v(vocm)
foreach time 195n 795n
  foreach error e12 e13 e14 e23 e24 e34 em
    meas tran error_v find {$error} at=$time
    let error_abs_mv = abs(error_v)*1000
    echo "error_mv = $&error_abs_mv"
  end
  echo "mean_mv = $&error_abs_mv"
end

* single-input ratio, own output against the others
meas tran o1a find v(out1) at=495n
meas tran o1b find v(out1) at=795n
meas tran o2a find v(out2) at=495n
meas tran o2b find v(out2) at=795n
let ratio = (o1b-o1a)/(o2a-o2b)
echo "ratio = $&ratio"

* 1 % settling of the output difference, small and full step
let response = v(out1)-v(out2)
meas tran small_start find response at=199n
meas tran small_final find response at=349n
let small_band = 0.01*abs(small_final-small_start)
let small_outside = abs(response-small_final)-small_band
meas tran small_last when small_outside=0 cross=last from=200n to=349n
let settle_small = (small_last-200n)*1e9
echo "settle_10mv_ns = $&settle_small"
meas tran full_start find response at=499n
meas tran full_final find response at=799n
let full_band = 0.01*abs(full_final-full_start)
let full_outside = abs(response-full_final)-full_band
meas tran full_last when full_outside=0 cross=last from=500n to=799n
let settle_full = (full_last-500n)*1e9
echo "settle_100mv_ns = $&settle_full"

* class-ab bias headroom and the idle current of channel 1, both output devices
meas tran abp_v find v(xdut.xloop.abp) at=195n
meas tran idle_p find @m.xdut.xloop.xoutput1.xdrivep.msky130_fd_pr__pfet_01v8_lvt[id] at=195n
meas tran idle_n find @m.xdut.xloop.xoutput1.xdriven.msky130_fd_pr__nfet_01v8_lvt[id] at=195n
let idle_p_ua = abs(idle_p)*1e6
let idle_n_ua = abs(idle_n)*1e6
echo "idle_ua = $&idle_p_ua"
echo "idle_ua = $&idle_n_ua"

* curves for the documents
let step_in = v(in1)-v(in2)
let step_out = v(out1)-v(out2)
wrdata step.txt step_in step_out
.endc
.end
