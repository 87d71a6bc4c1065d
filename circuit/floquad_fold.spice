.subckt floquad_fold A HP HN PB PC NC CMC ABP ABN PDB VDD VSS

* fold source, 180 uA
* 468 um2 for offset, at the w/l whose saturation voltage just fits above HP at ff_hot
* more area slows PB at wake-up
xsource1 A PB VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=3 ad=22.62 as=22.62 pd=156.58 ps=156.58
xsource2 A PB VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=3 ad=22.62 as=22.62 pd=156.58 ps=156.58

* pmos cascode, 60 uA
* low threshold, because a standard pmos would need PC below ground at ss_cold
* l=1: in power-down HP is held at VDD and the tails pull on A, so this device's leakage at ff_hot
* is the macro's largest, 2.4 uA each at l=0.5
xcascodep HP PC A VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* class-ab control, 40 uA each, a third wider with the sinks for the supply into HP
* in its own n-well with the body on HP, as is its replica, because with the body at vdd
* the body effect leaves ABP too low at ss_cold for its sink to stay saturated
xfloatp FLOAT ABP HP HP sky130_fd_pr__pfet_01v8_lvt w=106.67 l=0.5 ad=30.93 as=30.93 pd=213.92 ps=213.92
* the floating pmos leaks about 2 uA at ff_hot with the full supply across it in power-down, so its drain is opened there
xswitch HN PDB FLOAT VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 80 mV saturation voltage for the 0.2 V between HP and HN at ss_cold
xfloatn HP ABN HN VSS sky130_fd_pr__nfet_01v8_lvt w=26.67 l=0.5 ad=7.73 as=7.73 pd=53.92 ps=53.92

* nmos cascode
* 0.1 V saturation voltage, so HN can sit 0.25 V above the sink
xcascoden HN NC SINK VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink, 80 uA
xsink1 SINK CMC VSS VSS sky130_fd_pr__nfet_01v8 w=13.33 l=2 ad=3.87 as=3.87 pd=27.24 ps=27.24
xsink2 SINK CMC VSS VSS sky130_fd_pr__nfet_01v8 w=13.33 l=2 ad=3.87 as=3.87 pd=27.24 ps=27.24

* supply into HP, 20 uA
* a slice of the fold source with its own cascode, so HP keeps a supply while A sits on the
* tails. Without it the operating-point search reached a state where only the solver's own
* conductance held HP, and ngspice fell back to its transient search.
xbleedsource BLEED PB VDD VDD sky130_fd_pr__pfet_01v8 w=17.33 l=3 ad=5.03 as=5.03 pd=35.24 ps=35.24
xbleedcascode HP PC BLEED VDD sky130_fd_pr__pfet_01v8_lvt w=26.67 l=1 ad=7.73 as=7.73 pd=53.92 ps=53.92

* wire loads
cwirea A VSS 10f
cwirehp HP VSS 10f
* n-well of the floating pmos
cwellhp HP VSS 60f
cwirehn HN VSS 10f
.ends floquad_fold
