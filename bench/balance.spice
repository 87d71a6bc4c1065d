floquad input stage transconductance balance testbench
.include circuit/floquad_input.spice
.param incm=0.95 vocm=0.9 afold={vdd-0.39}

vdd vdd 0 {vdd}

* tail reference, the bias circuit's IBIAS diode on 20 uA from the bench
vbench bench 0 1.8
ibias bench ntail 20u
rbias bench ntail 1meg
cbias bench ntail 1p
xrefupper ntail ntail refmid 0 sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xreflower refmid ntail 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* direct quad alone: pin 1 up and output 1 down leave tap 1 still
vd1 sd1 0 dc {incm} ac 1
vd2 sd2 0 dc {incm}
vd3 sd3 0 dc {incm}
vd4 sd4 0 dc {incm}
vdo1 sdo1 0 dc {vocm} ac 1 180
vdo2 sdo2 0 dc {vocm}
vdo3 sdo3 0 dc {vocm}
vdo4 sdo4 0 dc {vocm}
rd1 sd1 din1 50
rd2 sd2 din2 50
rd3 sd3 din3 50
rd4 sd4 din4 50
rdo1 sdo1 dout1 50
rdo2 sdo2 dout2 50
rdo3 sdo3 dout3 50
rdo4 sdo4 dout4 50
* fold nodes held 0.39 V below the supply, where the fold holds them in the macro
vda1 da1 0 {afold}
vda2 da2 0 {afold}
vda3 da3 0 {afold}
vda4 da4 0 {afold}
xd din1 din2 din3 din4 dout1 dout2 dout3 dout4 da1 da2 da3 da4 ntail vdd 0 floquad_input

* cross-coupled quad alone: output 1 up by two with pin 1 at rest moves tap 1 by one
vb1 sb1 0 dc {incm}
vb2 sb2 0 dc {incm}
vb3 sb3 0 dc {incm}
vb4 sb4 0 dc {incm}
vbo1 sbo1 0 dc {vocm} ac 2
vbo2 sbo2 0 dc {vocm}
vbo3 sbo3 0 dc {vocm}
vbo4 sbo4 0 dc {vocm}
rb1 sb1 bin1 50
rb2 sb2 bin2 50
rb3 sb3 bin3 50
rb4 sb4 bin4 50
rbo1 sbo1 bout1 50
rbo2 sbo2 bout2 50
rbo3 sbo3 bout3 50
rbo4 sbo4 bout4 50
vba1 ba1 0 {afold}
vba2 ba2 0 {afold}
vba3 ba3 0 {afold}
vba4 ba4 0 {afold}
xb bin1 bin2 bin3 bin4 bout1 bout2 bout3 bout4 ba1 ba2 ba3 ba4 ntail vdd 0 floquad_input

.control
set num_threads=1
option klu
save v(din1) v(bin1) v(xd.f1) v(xb.f1) vda1#branch vba1#branch
ac lin 1 1k 1k

* current into A1 is gd v(in1) + gb v(f1) in both, solved for gd and gb
* because the 50 ohm sources let the resting pin and tap move a little
let x1 = real(v(din1))
let y1 = real(v(xd.f1))
let i1 = -real(vda1#branch)
let x2 = real(v(bin1))
let y2 = real(v(xb.f1))
let i2 = -real(vba1#branch)
let det = x1*y2 - x2*y1
let gd = (i1*y2 - i2*y1)/det
let gb = (x1*i2 - x2*i1)/det
let gm_d = gd*1e6
let gm_b = -gb*1e6
let mismatch = 100*abs(gd/(-gb) - 1)
echo "tap_during_direct = $&y1"
echo "pin_during_cross = $&x2"
echo "gm_d_us = $&gm_d"
echo "gm_b_us = $&gm_b"
echo "mismatch_pct = $&mismatch"
.endc
.end
