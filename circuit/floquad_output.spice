.subckt floquad_output HP HN DRV PD PDB VDD VSS

* class-ab drivers, 250 uA quiescent
* l=1 holds the power-down leakage near 0.3 uA at ff_hot and HP low enough for the fold there
xdrivep DRV HP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
* 0.64 V gate drive at ss_cold leaves room for the class-ab control
xdriven DRV HN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* miller compensation
* the nulling resistor sets the loop's left-half-plane zero, 1/(2 pi Cc (Rz - 1/gm2)) with Cc about
* 1.8 pF and 1/gm2 about 160 ohm at tt: at 1.2 kohm it sat near 85 MHz (70 MHz at ss_cold), within
* three times the 30 MHz crossover, so the loop gain flattened there and T/(1+T) held about 0.5 at
* 100 MHz. 0.65 kohm (0.71 at ss_cold, 0.55 at ff_cold) puts it near 180 MHz (150 to 240 over corners)
* for 60 deg of differential margin at ff_cold
xnull DRV MILLER VSS sky130_fd_pr__res_high_po w=1.41 l=1.6
xmillerp MILLER HP sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xmillern MILLER HN sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* power-down clamps
xclampp HP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampn HN PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwiredrv DRV VSS 20f
.ends floquad_output
