floquad two-wire range testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9 half=0.05

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
* two wires above the pin common mode and two below, 100 mV apart
vs1 s1 0 {incm+half}
vs2 s2 0 {incm+half}
vs3 s3 0 {incm-half}
vs4 s4 0 {incm-half}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
option klu
save v(in1) v(in2) v(in3) v(in4) v(out1) v(out2) v(out3) v(out4) v(vocm)
tran 0.5n 300n

* errors of the six differences and of the mean
let e12 = v(out1)-v(out2)-v(in1)+v(in2)
let e13 = v(out1)-v(out3)-v(in1)+v(in3)
let e14 = v(out1)-v(out4)-v(in1)+v(in4)
let e23 = v(out2)-v(out3)-v(in2)+v(in3)
let e24 = v(out2)-v(out4)-v(in2)+v(in4)
let e34 = v(out3)-v(out4)-v(in3)+v(in4)
let em = (v(out1)+v(out2)+v(out3)+v(out4))/4-v(vocm)
foreach error e12 e13 e14 e23 e24 e34 em
  meas tran error_v avg {$error} from=250n to=300n
  let error_abs_mv = abs(error_v)*1000
  echo "error_mv = $&error_abs_mv"
end
.endc
.end
