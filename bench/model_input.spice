floquad input stage transconductances for the error model
.include model_setup.spice
.include operating.spice

vdd vdd 0 {vdd}
vpd pddrv 0 0

* the fixture for its bias current, whose 1 Mohm shunt adds about 1 uA to the macro's tails; its
* sources and loads sit on held nodes
xfixture in1 in2 in3 in4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture

* pins, outputs and fold nodes held at the macro's operating point
vin1 in1 0 dc {in1} ac 0
vin2 in2 0 {in2}
vin3 in3 0 {in3}
vin4 in4 0 {in4}
vout1 out1 0 dc {out1} ac 0
vout2 out2 0 {out2}
vout3 out3 0 {out3}
vout4 out4 0 {out4}
va1 a1 0 dc {a1} ac 0
va2 a2 0 {a2}
va3 a3 0 {a3}
va4 a4 0 {a4}

xinput in1 in2 in3 in4 out1 out2 out3 out4 a1 a2 a3 a4 ntail vdd 0 floquad_input

* unpowered placeholders for the macro's folds, output stages and common-mode loop. The kit
* draws mismatch in netlist order, so they take those blocks' draws and leave the bias its own.
xspare1 0 0 0 0 0 0 0 0 0 0 0 0 floquad_fold
xspare2 0 0 0 0 0 0 0 0 0 0 0 0 floquad_fold
xspare3 0 0 0 0 0 0 0 0 0 0 0 0 floquad_fold
xspare4 0 0 0 0 0 0 0 0 0 0 0 0 floquad_fold
xspare5 0 0 0 0 0 0 0 floquad_output
xspare6 0 0 0 0 0 0 0 floquad_output
xspare7 0 0 0 0 0 0 0 floquad_output
xspare8 0 0 0 0 0 0 0 floquad_output
xspare9 0 0 0 0 0 0 0 0 0 0 0 floquad_cmfb
xbias ibias pd ntail ncm nc pb pc abp abn pdb vdd 0 floquad_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu

op
wrdata fold_currents.txt i(va1) i(va2) i(va3) i(va4) v(xinput.f1) v(xinput.f2) v(xinput.f3) v(xinput.f4)

* one pin, then one output, then one fold node
alter @vin1[acmag]=1
ac dec 40 100k 1g
wrdata from_pin.txt i(va1) i(va2) i(va3) i(va4) v(xinput.f1) v(xinput.f2)
alter @vin1[acmag]=0
alter @vout1[acmag]=1
ac dec 40 100k 1g
wrdata from_output.txt i(va1) i(va2) i(va3) i(va4) i(vout1) v(xinput.f1)
.endc
.end
