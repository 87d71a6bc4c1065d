floquad fold and output stages, open loop, for the error model
.include model_setup.spice
.include operating.spice

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
xfixture in1 in2 in3 in4 pin1 pin2 pin3 pin4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
vs1 in1 0 {in1}
vs2 in2 0 {in2}
vs3 in3 0 {in3}
vs4 in4 0 {in4}

* the input stage whose drains load the fold nodes, then the four channels, the common-mode
* loop and the bias, in the macro's own order. The kit draws mismatch in netlist order, so
* only this order gives each seed's devices the macro's own draws.
xdrains din1 din2 din3 din4 dout1 dout2 dout3 dout4 af1 af2 af3 af4 ntail vdd 0 floquad_input
xfold1 af1 hp1 hn1 pb pc nc cmcf abp abn pdb vdd 0 floquad_fold
xfold2 af2 hp2 hn2 pb pc nc cmcf abp abn pdb vdd 0 floquad_fold
xfold3 af3 hp3 hn3 pb pc nc cmcf abp abn pdb vdd 0 floquad_fold
xfold4 af4 hp4 hn4 pb pc nc cmcf abp abn pdb vdd 0 floquad_fold
xoutput1 hp1 hn1 out1 pd pdb vdd 0 floquad_output
xoutput2 hp2 hn2 out2 pd pdb vdd 0 floquad_output
xoutput3 hp3 hn3 out3 pd pdb vdd 0 floquad_output
xoutput4 hp4 hn4 out4 pd pdb vdd 0 floquad_output
xcmfb out1 out2 out3 out4 vocm cmc ncm pd pdb vdd 0 floquad_cmfb
xbias ibias pd ntail ncm nc pb pc abp abn pdb vdd 0 floquad_bias

* the drains' pins and outputs held at their means: the macro's own values already carry
* the die's closed-loop offset, which the servo would then cancel
vdin1 din1 0 {pin_mean}
vdin2 din2 0 {pin_mean}
vdin3 din3 0 {pin_mean}
vdin4 din4 0 {pin_mean}
vdout1 dout1 0 {output_mean}
vdout2 dout2 0 {output_mean}
vdout3 dout3 0 {output_mean}
vdout4 dout4 0 {output_mean}

* a second input stage as the outputs' load, with its fold nodes held at the operating point
xload pin1 pin2 pin3 pin4 out1 out2 out3 out4 la1 la2 la3 la4 ntail vdd 0 floquad_input
vla1 la1 0 {a1}
vla2 la2 0 {a2}
vla3 la3 0 {a3}
vla4 la4 0 {a4}

* loops opened above 1 mHz: each output's average trims its fold current at dc, and the
* common-mode line follows its own driver at dc, so the operating point is the closed loop's
rlow1 out1 low1 1g
rlow2 out2 low2 1g
rlow3 out3 low3 1g
rlow4 out4 low4 1g
rlowcmc cmc lowcmc 1g
clow1 low1 0 1
clow2 low2 0 1
clow3 low3 0 1
clow4 low4 0 1
clowcmc lowcmc 0 1

* the servo works on each output's distance from the outputs' average and leaves the common
* mode to its own loop. Against VOCM it fought that loop's offset, which put up to 80 uA into
* every fold node on one seed at tt and moved the fold's operating point.
baverage average 0 v=(v(low1)+v(low2)+v(low3)+v(low4))/4
gservo1 0 af1 low1 average 1
gservo2 0 af2 low2 average 1
gservo3 0 af3 low3 average 1
gservo4 0 af4 low4 average 1
ecmc cmcdrive 0 lowcmc 0 1
vcmc cmcf cmcdrive dc 0 ac 0

* drive currents into the fold nodes
iac1 0 af1 dc 0 ac 0
iac2 0 af2 dc 0 ac 0
iac3 0 af3 dc 0 ac 0
iac4 0 af4 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu

op
wrdata forward_operating.txt v(out1) v(out2) v(out3) v(out4) v(cmc) v(af1)

* differential drive (+ - + -)
alter @iac1[acmag]=1
alter @iac2[acmag]=1
alter @iac2[acphase]=180
alter @iac3[acmag]=1
alter @iac4[acmag]=1
alter @iac4[acphase]=180
ac dec 40 100k 1g
wrdata forward_differential.txt v(out1) v(out2) v(out3) v(out4)

* common-mode line driven, loop open at CMC
alter @iac1[acmag]=0
alter @iac2[acmag]=0
alter @iac3[acmag]=0
alter @iac4[acmag]=0
alter @vcmc[acmag]=1
ac dec 40 100k 1g
wrdata forward_common.txt v(cmc) v(out1)
.endc
.end
