* floquad common-mode loop

.subckt floquad_cmfb OUT1 OUT2 OUT3 OUT4 VOCM CMC NCM PD PDB VDD VSS

* output average
* 20k each, 120 um2 for ratio matching
xravg1 OUT1 AVG VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
xravg2 OUT2 AVG VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
xravg3 OUT3 AVG VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
xravg4 OUT4 AVG VSS sky130_fd_pr__res_high_po w=1.41 l=85.6

* fast path
* the fast path sets the loop gain near crossover and its offset is divided by the
* slow path's dc gain, so the pair is degenerated with split tails and no headroom cost
* wide and short for low vgs at vocm 0.8 and a small load on avg
xmfast1 VDD AVG SF1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfast2 YF VOCM SF2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 5.8k, sets the gain near crossover to about 0.3
xrdeg SF1 SF2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.0
* one 20 uA unit per side
xmtailf1 SF1 NCM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtailf2 SF2 NCM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* short mirror keeps the yf pole above 150 MHz, 4 x 19 uA into the diode
xmloadf YF YF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdrvf1 CMC YF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdrvf2 CMC YF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdrvf3 CMC YF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdrvf4 CMC YF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* slow path
* l=4 for output resistance at x, 40 um2 for offset
xmslow1 YS AVG SS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmslow2 X VOCM SS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtails SS NCM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* low threshold, so the pair keeps its drain headroom at ss_cold and vocm 1.0; l=4 for a gain
* of about 120 at x. w=55 puts ys amid the corners' balance values of x (about 50 mV apart
* at each end), because the wake-up hold below releases x from ys.
xmloads1 YS YS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=55 l=4 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmloads2 X YS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=55 l=4 ad=15.95 as=15.95 pd=110.58 ps=110.58
* 2 pF puts the slow path under the fast one above about 3 MHz at ss_cold. It sits between x and
* ys rather than on a supply because both are pulled to vdd in power-down, so it wakes
* with the zero volts it holds in balance. More capacitance buys phase margin but slows
* the slow node's settling after wake-up.
xcint X YS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 50 kohm on the driver gates puts a pole near the 12 MHz crossover in the slow path alone,
* which takes most of its phase lag out of the loop there
xrslow X XG VSS sky130_fd_pr__res_high_po w=0.35 l=54
* with x pulled low these carry several hundred uA, the full scale of the sink line
xmdrvs1 CMC XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdrvs2 CMC XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wind-up limit
* with the outputs far above vocm the fast path is cut off, and x rises until the drivers are
* off, which after a wake-up at high input common mode takes long to walk back. A replica of
* the drivers, its gate on x, holds trip high while the drivers carry more than a small part
* of their balance current. Once x rises past that level, trip falls and the clamp
* sinks the load current from x. Every step of that path pulls x down as it rises, so the
* limit has no second stable state, and with trip near vdd the clamp leaks nothing into x.
* x still falls freely, which keeps the full scale for start-up.
xmreplica TRIP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 250 kohm rather than a current sink, so trip follows the replica with a gain near 10
* instead of swinging rail to rail; with a sink the operating point search failed at some
* corners. The clamp then trips at about a tenth of the drivers' balance current.
xrtrip TRIP TRIPLOW VSS sky130_fd_pr__res_high_po w=0.35 l=270
xmtripon TRIPLOW PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks the 20 uA of the slow tail with trip near vss; l=1 rather than 0.5, because the
* stronger clamp sent the operating point search at ss_cold into the transient fallback
xmclampx VSS TRIP X VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wind-up hold
* after a release from power-down at high input common mode the fold nodes take about 150 ns
* to charge, and the outputs sit 0.2 to 0.55 V above vocm meanwhile. While the output mean sits
* more than about 40 mV above vocm in the wake window, x is tied to ys, so the slow drivers
* keep sourcing about their balance share into cmc instead of turning off, and the slow path
* cannot wind up on a saturated plant. The tie holds x at a fixed level and feeds none of the
* outputs' error back, so it has no second stable state, and in balance it is open.
* a transmission gate, because at ss_cold a lone pmos does not conduct with x and ys near 0.9 V
xmhold X HOLD YS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmholdpass X HOLDON YS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* an undegenerated pair of its own senses the excursion, because the fast pair's degeneration
* left a copy of its current at 50 % with the outputs 0.3 V high, which mismatch moved across
* the hold's threshold. Its vocm side's current into 560 kohm falls past the buffer's threshold
* at about a quarter of the tail.
xmsense1 VDD AVG SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsense2 SENSEY VOCM SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsensetail SENSE NCM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsenseload SENSEY SENSEY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsensecopy SENSED SENSEY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsense SENSED VSS VSS sky130_fd_pr__res_high_po w=0.35 l=605
xmbufp ABOVE SENSED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufn ABOVE SENSED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the tie acts only in the wake window; in the operating-point search its floor on the sinks
* would outweigh the supply into HP
xmholdp1 HOLD ABOVE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdp2 HOLD WAKING VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdn1 HOLD ABOVE HOLDMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmholdn2 HOLDMID WAKING VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmholdonp HOLDON HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdonn HOLDON HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake window
* about 390 ns at ss_hot and 230 ns at ff_hot from release; 500 kohm from pdb draws nothing in
* power-down
xrwake PDB WAKE VSS sky130_fd_pr__res_high_po w=0.35 l=540
xcwake WAKE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* cleared in power-down, because back through 500 kohm the window took about a microsecond to
* reset, and a release before that found it shut and the slow node untied
xmwakeclear WAKE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwake1n WAKE1 WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwake1p WAKE1 WAKE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwake2n WAKE2 WAKE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwake2p WAKE2 WAKE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwake3n WAKING WAKE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwake3p WAKING WAKE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake-up boost
* the balance of x moves with the fast mirror's match, about 20 mV at one sigma, and the slow
* path alone walked x there too slowly after the tie opened. For a while after the tie opens a
* second pair integrates into x as well. It is off while the tie holds, and its mirror gate is
* pulled up when it stops, so that it leaves no charge on x.
xmboost1 BY AVG BS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmboost2 X VOCM BS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmboostload1 BY BY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmboostload2 X BY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* a resistor tail, about 35 uA at vocm 0.8, because a switched mirror tail kicked ncm and with it
* the fast path's tails when it stopped
xrboost BS BT VSS sky130_fd_pr__res_high_po w=1.41 l=41.4
xmboostsw BT BOOST BH VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmboosthold BH HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmboostoff BY BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboostoffhold BY HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost timer
* restarts while the tie holds, so the boost lasts 140 to 240 ns past the tie's opening and
* covers the bias lines' last settling at ff_hot, which a timer from the release alone could not
* do without running long at ss_hot
* 500 kohm from pdb, so it draws nothing in power-down
xrtimer PDB TIMER VSS sky130_fd_pr__res_high_po w=0.35 l=540
xctimer TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xmtimerreset TIMER HOLDON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cleared in power-down for the same reason
xmtimerclear TIMER PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtimer1n TIMERB TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtimer1p TIMERB TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtimer2n TIMERD TIMERB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtimer2p TIMERD TIMERB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtimer3n BOOST TIMERD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtimer3p BOOST TIMERD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink line diode
* copies of the fold sinks at 30 uA, 0.82 mS puts the cmc pole near 90 MHz
xmdiode1 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdiode2 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdiode3 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down
xmclamp CMC PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff1 YF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff2 YS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff3 X PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff4 TRIP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwcmc CMC VSS 100f
cwavg AVG VSS 30f
.ends floquad_cmfb
