floquad input stage tails at the operating point
* block-level: floquad_input with its fold nodes held and the bias distributor's NTAIL; prints each
* quad's tail current and source voltage for pair (1,2), their ratio, and the small-signal gain that
* the tail ratio alone would give, 2 id/ib - 1
.include circuit/floquad.spice
.param incm=0.95 vocm=0.9

vdd vdd 0 {vdd}
vpd pd 0 0
vbench bench 0 1.8
ibias bench ibias 20u
rbias bench ibias 1meg
vin1 in1 0 {incm}
vin2 in2 0 {incm}
vin3 in3 0 {incm}
vin4 in4 0 {incm}
vout1 out1 0 {vocm}
vout2 out2 0 {vocm}
vout3 out3 0 {vocm}
vout4 out4 0 {vocm}
* the fold nodes sit about 0.3 to 0.4 V below VDD at every corner
va1 a1 0 {vdd-0.35}
va2 a2 0 {vdd-0.35}
va3 a3 0 {vdd-0.35}
va4 a4 0 {vdd-0.35}
xbias ibias pd ntail ncm nc pb pc abp abn pdb vdd 0 floquad_bias
xinput in1 in2 in3 in4 out1 out2 out3 out4 a1 a2 a3 a4 ntail vdd 0 floquad_input

.control
set num_threads=1
op
let sd = v(xinput.sd12)
let sb = v(xinput.sb12)
let id = (@m.xinput.xtd12a_top.msky130_fd_pr__nfet_01v8[id]+@m.xinput.xtd12b_top.msky130_fd_pr__nfet_01v8[id])*1e6
let ib = (@m.xinput.xtb12a_top.msky130_fd_pr__nfet_01v8[id]+@m.xinput.xtb12b_top.msky130_fd_pr__nfet_01v8[id])*1e6
let ratio_pct = (id/ib-1)*100
let gain_pct = 2*(id/ib-1)*100
echo "sd12 = $&sd"
echo "sb12 = $&sb"
echo "itail_d_ua = $&id"
echo "itail_b_ua = $&ib"
echo "tail_ratio_pct = $&ratio_pct"
echo "tail_gain_error_pct = $&gain_pct"
.endc
.end
