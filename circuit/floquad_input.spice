* floquad input stage

.subckt floquad_input IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4 A1 A2 A3 A4 NTAIL VDD VSS

* direct quad, gates on G, the pins seen through a replica of the taps
* each pair sits in its own p-well in deep n-well (tied to VDD) with its body on its sources,
* so the two quads' different source voltages leave their transconductances equal
* 180 um2 for offset, w/l 180 for gm/id of 20 at 20 uA at ss_hot
* more area misses the wake-up time at ss_cold and incm 1.2 V
xd12a A1 G1 SD12 SD12 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd12b A2 G2 SD12 SD12 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd13a A1 G1 SD13 SD13 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd13b A3 G3 SD13 SD13 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd14a A1 G1 SD14 SD14 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd14b A4 G4 SD14 SD14 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd23a A2 G2 SD23 SD23 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd23b A3 G3 SD23 SD23 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd24a A2 G2 SD24 SD24 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd24b A4 G4 SD24 SD24 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd34a A3 G3 SD34 SD34 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xd34b A4 G4 SD34 SD34 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58

* cross-coupled quad, gates on the taps, drains swapped
* same size as the direct quad so that the two transconductances track
xb12a A2 F1 SB12 SB12 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb12b A1 F2 SB12 SB12 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb13a A3 F1 SB13 SB13 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb13b A1 F3 SB13 SB13 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb14a A4 F1 SB14 SB14 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb14b A1 F4 SB14 SB14 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb23a A3 F2 SB23 SB23 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb23b A2 F3 SB23 SB23 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb24a A4 F2 SB24 SB24 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb24b A2 F4 SB24 SB24 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb34a A4 F3 SB34 SB34 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xb34b A3 F4 SB34 SB34 sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58

* tails, two 20 uA units each
* each unit is a self-cascode on NTAIL because only about 0.2 V is left below the direct pairs
* at incm 0.7 V, and there a plain 20/4 device changes its current 2.5 times as much between
* the direct and cross-coupled source voltages
* lower 20/4 sets the current and holds the offset area, upper 80/1 at 16 times its w/l
* at ss_cold and incm 0.7 V the direct tails sit at 0.18 V, on the knee of any unit that mirrors
* NTAIL. A larger upper device follows its drain less there but puts more channel capacitance on
* the pair's source node, which left 42 deg (160/2) and 8 deg (320/4) of common-mode margin at
* ss_cold; a shorter one (40/0.5) let the gain reach 1.03.
xtd12a_top SD12 NTAIL MD12A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd12a_bottom MD12A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd12b_top SD12 NTAIL MD12B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd12b_bottom MD12B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd13a_top SD13 NTAIL MD13A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd13a_bottom MD13A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd13b_top SD13 NTAIL MD13B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd13b_bottom MD13B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd14a_top SD14 NTAIL MD14A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd14a_bottom MD14A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd14b_top SD14 NTAIL MD14B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd14b_bottom MD14B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd23a_top SD23 NTAIL MD23A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd23a_bottom MD23A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd23b_top SD23 NTAIL MD23B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd23b_bottom MD23B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd24a_top SD24 NTAIL MD24A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd24a_bottom MD24A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd24b_top SD24 NTAIL MD24B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd24b_bottom MD24B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd34a_top SD34 NTAIL MD34A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd34a_bottom MD34A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtd34b_top SD34 NTAIL MD34B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtd34b_bottom MD34B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb12a_top SB12 NTAIL MB12A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb12a_bottom MB12A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb12b_top SB12 NTAIL MB12B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb12b_bottom MB12B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb13a_top SB13 NTAIL MB13A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb13a_bottom MB13A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb13b_top SB13 NTAIL MB13B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb13b_bottom MB13B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb14a_top SB14 NTAIL MB14A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb14a_bottom MB14A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb14b_top SB14 NTAIL MB14B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb14b_bottom MB14B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb23a_top SB23 NTAIL MB23A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb23a_bottom MB23A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb23b_top SB23 NTAIL MB23B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb23b_bottom MB23B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb24a_top SB24 NTAIL MB24A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb24a_bottom MB24A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb24b_top SB24 NTAIL MB24B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb24b_bottom MB24B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb34a_top SB34 NTAIL MB34A VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb34a_bottom MB34A NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb34b_top SB34 NTAIL MB34B VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb34b_bottom MB34B NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* direct quad gate networks
* each direct gate sees its pin through four segments like the tap's, so G has the pole that F has
* and the direct quad no longer feeds the pins forward above the loop's crossover. Without them the
* closed-loop response held a shelf near 0.7 from 60 to 130 MHz. No DC current flows in them.
xrd1a IN1 G1 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd1b IN1 G1 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd1c IN1 G1 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd1d IN1 G1 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd2a IN2 G2 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd2b IN2 G2 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd2c IN2 G2 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd2d IN2 G2 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd3a IN3 G3 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd3b IN3 G3 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd3c IN3 G3 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd3d IN3 G3 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd4a IN4 G4 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd4b IN4 G4 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd4c IN4 G4 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrd4d IN4 G4 VSS sky130_fd_pr__res_high_po w=5.73 l=34

* feedback taps, rg from the pin and rf from the output
* two 2 kohm segments in parallel give 1 kohm with 390 um2 of body for the rg/rf ratio
xrg1a IN1 F1 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrg1b IN1 F1 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrf1a OUT1 F1 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrf1b OUT1 F1 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrg2a IN2 F2 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrg2b IN2 F2 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrf2a OUT2 F2 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrf2b OUT2 F2 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrg3a IN3 F3 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrg3b IN3 F3 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrf3a OUT3 F3 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrf3b OUT3 F3 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrg4a IN4 F4 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrg4b IN4 F4 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrf4a OUT4 F4 VSS sky130_fd_pr__res_high_po w=5.73 l=34
xrf4b OUT4 F4 VSS sky130_fd_pr__res_high_po w=5.73 l=34

* p+ diode from VSS into the n-well ring of the deep n-well, 1 um2
* without a device on it the ring's VDD connection would pass LVS unseen
xdwell VSS VDD sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4

.ends floquad_input
