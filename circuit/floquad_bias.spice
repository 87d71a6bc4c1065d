* floquad bias distributor

.subckt floquad_bias IBIAS PD NTAIL NCM NC PB PC ABP ABN PDB VDD VSS

* power-down inverter
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias current input and tail reference
* one tail unit as a diode: upper 80/1 over lower 20/4. It conducts in power-down too,
* so the pin keeps its voltage and the tails stay charged.
xrefupper IBIAS IBIAS REFMID VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xreflower REFMID IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 50 kohm keeps NTAIL on the pin at dc and the tails' wake-up charge off the reference once the tie opens
xrtail IBIAS NTAIL VSS sky130_fd_pr__res_high_po w=0.35 l=19
* tied to the pin in power-down, because the tails entering triode pull NTAIL about 0.1 V down,
* which through 50 kohm alone takes over a microsecond to return, and a release before that
* starts every line from too little current
xntailtie NTAIL PD IBIAS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NTAIL driver
* a follower of the pin while enabled. The tails sit in triode in power-down, and as their
* sources rise at wake-up half their channel charge lands on NTAIL, about 70 mV that the
* 20 uA diode alone takes a microsecond to remove.
* 80 um2 pair for about 1 mV of offset, 3% of tail current
xdrvplus DRVMIRROR IBIAS DRVTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrvminus NTAIL NTAIL DRVTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 320 uA from a small diode of its own, off in power-down
xdrvtail1 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail2 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail3 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail4 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail5 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail6 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail7 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail8 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail9 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail10 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail11 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail12 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail13 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail14 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail15 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvtail16 DRVTAIL NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvdiode1 NDRV NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvdiode2 NDRV NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvsource1 NDRV PN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvsource2 NDRV PN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvoff NDRV PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvload1 DRVMIRROR DRVMIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrvload2 NTAIL DRVMIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrvclamp DRVMIRROR PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold source line
* two copies of a fold-source half at 90 uA each: 180 uA slews the 13 pF of PB in about 90 ns
xpbdiode1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=3 ad=22.62 as=22.62 pd=156.58 ps=156.58
xpbdiode2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=3 ad=22.62 as=22.62 pd=156.58 ps=156.58
* 180 uA leg, 9 tail units, cut in power-down
xpbupper1 PBLEG NTAIL PBMID1 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower1 PBMID1 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbupper2 PBLEG NTAIL PBMID2 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower2 PBMID2 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbupper3 PBLEG NTAIL PBMID3 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower3 PBMID3 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbupper4 PBLEG NTAIL PBMID4 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower4 PBMID4 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbupper5 PBLEG NTAIL PBMID5 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower5 PBMID5 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbupper6 PBLEG NTAIL PBMID6 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower6 PBMID6 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbupper7 PBLEG NTAIL PBMID7 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower7 PBMID7 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbupper8 PBLEG NTAIL PBMID8 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower8 PBMID8 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbupper9 PBLEG NTAIL PBMID9 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpblower9 PBMID9 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbswitch PB PDB PBLEG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbclamp PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cascode line
* four copies of the 10 uA replica, resistor and low-threshold diode, so A sits I*R below VDD
xpcres1 VDD PCTOP VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
xpcres2 VDD PCTOP VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
xpcres3 VDD PCTOP VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
xpcres4 VDD PCTOP VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
xpcdiode1 PC PC PCTOP VDD sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 ad=3.866 as=3.866 pd=27.24 ps=27.24
xpcdiode2 PC PC PCTOP VDD sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 ad=3.866 as=3.866 pd=27.24 ps=27.24
xpcdiode3 PC PC PCTOP VDD sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 ad=3.866 as=3.866 pd=27.24 ps=27.24
xpcdiode4 PC PC PCTOP VDD sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 ad=3.866 as=3.866 pd=27.24 ps=27.24
* 40 uA leg, 2 tail units, cut in power-down
xpcupper1 PCLEG NTAIL PCMID1 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpclower1 PCMID1 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcupper2 PCLEG NTAIL PCMID2 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpclower2 PCMID2 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcswitch PC PDB PCLEG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcclamp PC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-ab control, pmos side
* four copies of the stack of an output-pmos replica and a floating-pmos replica, 40 uA;
* the floating replicas share one n-well on ABPMID, like the floating pmos on HP
xabpout1 ABPMID ABPMID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xabpout2 ABPMID ABPMID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xabpout3 ABPMID ABPMID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xabpout4 ABPMID ABPMID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xabpfloat1 ABP ABP ABPMID ABPMID sky130_fd_pr__pfet_01v8_lvt w=26.67 l=0.5 ad=7.734 as=7.734 pd=53.92 ps=53.92
xabpfloat2 ABP ABP ABPMID ABPMID sky130_fd_pr__pfet_01v8_lvt w=26.67 l=0.5 ad=7.734 as=7.734 pd=53.92 ps=53.92
xabpfloat3 ABP ABP ABPMID ABPMID sky130_fd_pr__pfet_01v8_lvt w=26.67 l=0.5 ad=7.734 as=7.734 pd=53.92 ps=53.92
xabpfloat4 ABP ABP ABPMID ABPMID sky130_fd_pr__pfet_01v8_lvt w=26.67 l=0.5 ad=7.734 as=7.734 pd=53.92 ps=53.92
* 40 uA leg, 2 tail units, cut in power-down
xabpupper1 ABPLEG NTAIL ABPMID1 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xabplower1 ABPMID1 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xabpupper2 ABPLEG NTAIL ABPMID2 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xabplower2 ABPMID2 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xabpswitch ABP PDB ABPLEG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xabpclamp ABP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sourced currents of the nmos lines
* a small reference of their own, so that NC, ABN and NCM rise with PB at wake-up
* rather than after it; 2.5 uA/um keeps ABN's source saturated at ss_cold
xpndiode PN PN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 uA leg, 1 tail unit, cut in power-down
xpnupper1 PNLEG NTAIL PNMID1 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpnlower1 PNMID1 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnswitch PN PDB PNLEG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpnclamp PN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncsource1 NC PN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xabnsource1 ABN PN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncmsource1 NCM PN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncmsource2 NCM PN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos cascode line
* two copies of the 10 uA replica, diode on a resistor, so the sink keeps I*R of drain voltage
xncdiode1 NC NC NCBOTTOM VSS sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.966 as=0.966 pd=7.24 ps=7.24
xncdiode2 NC NC NCBOTTOM VSS sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.966 as=0.966 pd=7.24 ps=7.24
xncres1 NCBOTTOM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=31.3
xncres2 NCBOTTOM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=31.3
xncclamp NC PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-ab control, nmos side
* two copies of the stack of an output-nmos replica and a floating-nmos replica, 20 uA
xabnout1 ABNMID ABNMID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
xabnout2 ABNMID ABNMID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
xabnfloat1 ABN ABN ABNMID VSS sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.5 ad=1.934 as=1.934 pd=13.92 ps=13.92
xabnfloat2 ABN ABN ABNMID VSS sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.5 ad=1.934 as=1.934 pd=13.92 ps=13.92
xabnclamp ABN PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode loop tails
* two plain 20/4 units as the diode at 40 uA, its own line so that waking it does not pull on NTAIL
xncmdiode1 NCM NCM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xncmdiode2 NCM NCM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xncmclamp NCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwirepcm PCTOP VSS 10f
.ends floquad_bias
