.subckt floquad_output HP HN DRV PD PDB VDD VSS

* class-ab drivers, 250 uA quiescent
* l=1 holds the power-down leakage near 0.3 uA at ff_hot and HP low enough for the fold there
xdrivep DRV HP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
* 0.64 V gate drive at ss_cold leaves room for the class-ab control
xdriven DRV HN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* miller compensation
* 25 um squares, about 1.25 pF each, set the differential crossover near 30 MHz at ff_cold, where the
* doubled input devices load the taps; 21 um squares left 41 deg of margin there
* 0.65 kohm puts the loop's left-half-plane zero, 1/(2 pi Cc (Rz - 1/gm2)), near 180 MHz. At 1.2 kohm
* it sat near 70 MHz at ss_cold, where the loop gain flattened and the closed-loop response held a
* shelf near 0.7 up to 100 MHz. The lower zero costs about 8 deg of differential and 4 deg of
* common-mode margin.
xnull DRV MILLER VSS sky130_fd_pr__res_high_po w=1.41 l=1.6
xmillerp MILLER HP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmillern MILLER HN sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* power-down clamps
xclampp HP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampn HN PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwiredrv DRV VSS 20f
.ends floquad_output
