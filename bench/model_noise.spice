floquad closed-loop noise for the error model
.include model_setup.spice

vdd vdd 0 {vdd}
vvocm vocm 0 {vocm}
vpd pddrv 0 0
* noise stops at its input source unless that source has an ac value
vs1 s1 0 dc {incm} ac 1
vs2 s2 0 dc {incm}
vs3 s3 0 dc {incm}
vs4 s4 0 dc {incm}
xfixture s1 s2 s3 s4 in1 in2 in3 in4 out1 out2 out3 out4 ibias pddrv pd 0 fixture
xdut in1 in2 in3 in4 out1 out2 out3 out4 vocm ibias pd vdd 0 floquad

.control
set num_threads=1
set filetype=ascii

* noise runs on the sparse solver, not klu
option sparse

* referred to vs1, whose gain to out1-out2 is 3/4 + 1/4
noise v(out1,out2) vs1 dec 10 1k 1g
setplot noise1
write noise.raw frequency onoise_spectrum inoise_spectrum
.endc
.end
