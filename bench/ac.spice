floquad closed-loop bandwidth testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
vs1 s1 0 dc {incm} ac 0
vs2 s2 0 dc {incm} ac 0
vs3 s3 0 dc {incm} ac 0
vs4 s4 0 dc {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4)

* drive on IN1, IN2, IN3 in turn
alter @vs1[acmag]=1
ac dec 40 100k 1g
alter @vs1[acmag]=0
alter @vs2[acmag]=1
ac dec 40 100k 1g
alter @vs2[acmag]=0
alter @vs3[acmag]=1
ac dec 40 100k 1g

* only the differences that the drive excites, each with its gain,
* gain error and -3 dB point
setplot ac1
let g12 = db(v(out1)-v(out2))
let g13 = db(v(out1)-v(out3))
let g14 = db(v(out1)-v(out4))
meas ac lf12 find g12 at=100k
meas ac lf13 find g13 at=100k
meas ac lf14 find g14 at=100k
let edge12 = lf12-3.0103
let edge13 = lf13-3.0103
let edge14 = lf14-3.0103
meas ac f12 when g12=edge12 fall=1
meas ac f13 when g13=edge13 fall=1
meas ac f14 when g14=edge14 fall=1
foreach pair 12 13 14
  let gain = 10^(lf{$pair}/20)
  let error = abs(gain-1)*100
  let bw = f{$pair}/1e6
  echo "gain$pair = $&gain"
  echo "gain_error_pct = $&error"
  echo "bw_mhz = $&bw"
end

* curve for the documents
let response = v(out1)-v(out2)
wrdata response.txt response

setplot ac2
let g21 = db(v(out2)-v(out1))
let g23 = db(v(out2)-v(out3))
let g24 = db(v(out2)-v(out4))
meas ac lf21 find g21 at=100k
meas ac lf23 find g23 at=100k
meas ac lf24 find g24 at=100k
let edge21 = lf21-3.0103
let edge23 = lf23-3.0103
let edge24 = lf24-3.0103
meas ac f21 when g21=edge21 fall=1
meas ac f23 when g23=edge23 fall=1
meas ac f24 when g24=edge24 fall=1
foreach pair 21 23 24
  let gain = 10^(lf{$pair}/20)
  let error = abs(gain-1)*100
  let bw = f{$pair}/1e6
  echo "gain$pair = $&gain"
  echo "gain_error_pct = $&error"
  echo "bw_mhz = $&bw"
end

setplot ac3
let g31 = db(v(out3)-v(out1))
let g32 = db(v(out3)-v(out2))
let g34 = db(v(out3)-v(out4))
meas ac lf31 find g31 at=100k
meas ac lf32 find g32 at=100k
meas ac lf34 find g34 at=100k
let edge31 = lf31-3.0103
let edge32 = lf32-3.0103
let edge34 = lf34-3.0103
meas ac f31 when g31=edge31 fall=1
meas ac f32 when g32=edge32 fall=1
meas ac f34 when g34=edge34 fall=1
foreach pair 31 32 34
  let gain = 10^(lf{$pair}/20)
  let error = abs(gain-1)*100
  let bw = f{$pair}/1e6
  echo "gain$pair = $&gain"
  echo "gain_error_pct = $&error"
  echo "bw_mhz = $&bw"
end

.endc
.end
