floquad loop-gain testbench
.include circuit/floquad.spice
.include bench/fixture.spice
.param incm=0.95 vocm=0.9

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
vs1 s1 0 {incm}
vs2 s2 0 {incm}
vs3 s3 0 {incm}
vs4 s4 0 {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 drv1 drv2 drv3 drv4 vocm ibias pd vdd 0 floquad_loop

* injection between each output-stage drain and its output
vinj1 out1 drv1 dc 0 ac 0
vinj2 out2 drv2 dc 0 ac 0
vinj3 out3 drv3 dc 0 ac 0
vinj4 out4 drv4 dc 0 ac 0
iinj1 0 drv1 dc 0 ac 0
iinj2 0 drv2 dc 0 ac 0
iinj3 0 drv3 dc 0 ac 0
iinj4 0 drv4 dc 0 ac 0

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(drv1) v(drv2) v(drv3) v(drv4) v(out1) v(out2) v(out3) v(out4) i(vinj1) i(vinj2) i(vinj3) i(vinj4)
save v(xdut.xcmfb.x) v(xdut.xcmfb.avg)

* channel phases of the common-mode pattern and the three differential ones
compose phase1 values 0 0 0 0
compose phase2 values 0 180 0 180
compose phase3 values 0 0 180 180
compose phase4 values 0 180 180 0

let pattern = 0
foreach name cm d1 d2 d3
  let p1 = phase1[pattern]
  let p2 = phase2[pattern]
  let p3 = phase3[pattern]
  let p4 = phase4[pattern]
  let s1 = cos(p1*pi/180)
  let s2 = cos(p2*pi/180)
  let s3 = cos(p3*pi/180)
  let s4 = cos(p4*pi/180)

  * voltage injection
  alter @iinj1[acmag]=0
  alter @iinj2[acmag]=0
  alter @iinj3[acmag]=0
  alter @iinj4[acmag]=0
  alter @vinj1[acmag]=1
  alter @vinj2[acmag]=1
  alter @vinj3[acmag]=1
  alter @vinj4[acmag]=1
  alter @vinj1[acphase]=$&p1
  alter @vinj2[acphase]=$&p2
  alter @vinj3[acphase]=$&p3
  alter @vinj4[acphase]=$&p4
  ac dec 40 10k 10g
  let vx = (s1*v(drv1)+s2*v(drv2)+s3*v(drv3)+s4*v(drv4))/4
  let vy = (s1*v(out1)+s2*v(out2)+s3*v(out3)+s4*v(out4))/4
  set voltage_plot = $curplot

  * dc gain of the common-mode loop's slow path, from the output average to its node
  if pattern = 0
    let slow_gain = abs(v(xdut.xcmfb.x)[0]/v(xdut.xcmfb.avg)[0])
    echo "slow_gain = $&slow_gain"
  end

  * current injection at the drains
  alter @vinj1[acmag]=0
  alter @vinj2[acmag]=0
  alter @vinj3[acmag]=0
  alter @vinj4[acmag]=0
  alter @iinj1[acmag]=1
  alter @iinj2[acmag]=1
  alter @iinj3[acmag]=1
  alter @iinj4[acmag]=1
  alter @iinj1[acphase]=$&p1
  alter @iinj2[acphase]=$&p2
  alter @iinj3[acphase]=$&p3
  alter @iinj4[acphase]=$&p4
  ac dec 40 10k 10g
  let il = -(s1*i(vinj1)+s2*i(vinj2)+s3*i(vinj3)+s4*i(vinj4))/4

  wrdata loop_{$name}.txt {$voltage_plot}.vx {$voltage_plot}.vy il
  setplot const
  let pattern = pattern + 1
end
.endc
.end
