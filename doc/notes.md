# Design notes

Failures met while the macro was built and its corners closed, each with its cause and its fix. Each figure names the run that made it and whether it comes from the schematic or the extracted input stage.

## Input stage

### Plain tails changed their current between the two quads

With a plain 20/4 device per tail unit, the direct tails' current differed from the cross-coupled tails' by up to 2.35 % at tt, and gm_D/gm_B by up to 2 %. At incm 0.7 V the direct tails sit at only 0.21 V, near the edge of saturation, and the two quads' tails see different drain voltages. Each unit is now a self-cascode, an 80/1 upper device over the 20/4 lower one at sixteen times its W/L, which brought the ratio to within -1.24 and +1.41 %.

### The body effect kept gm_D/gm_B off by about 1 %

With every bulk at VSS the two quads' sources sit up to 0.2 V apart, so their slope factors differ and the low-frequency gain spanned 0.973 to 1.031 over the (incm, vocm) box at every corner. The function row missed at ss_cold (0.7, 0.8) with 5.79 mV. Each pair now sits in its own p-well inside deep n-well with its body on its sources. The gain then spans 0.9895 to 1.0161 at tt and 0.9876 to 1.0178 at ss_cold (`signoff sim ... ac`, schematic), and the function row is met at every corner. The tie raises the slope factor, so gm1 falls by 5 to 7 %, which the bandwidth and offset budgets carry.

### The tails sit on their knee at incm 0.7 V

The rest of the gain error comes from the tails. At ss_cold and incm 0.7 V the direct tails' drains sit at 0.176 V, on the knee of any unit that mirrors NTAIL, so the direct tails carry up to 1.15 % less current than the cross-coupled ones. Ideal tails on the same schematic give 0.9955 to 1.0084. Three larger self-cascodes were tried at ss_cold (schematic, ac and loop): 160/2 over 19/4 gave 0.9905 to 1.0153 but 42.1 deg of common-mode margin at (0.7, 0.8), 320/4 over 18.4/4 gave 0.9935 to 1.0117 and 8 deg, and 40/0.5 over 23/4 gave up to 1.0303. A larger upper device follows its drain less but puts two to three times the channel capacitance on the pair's source node at the knee, which costs margin and brings back a lead in the closed-loop response. The landed 80/1 over 20/4 units are kept. The gain_error row (2 %) is met with 1.78 % at worst, and the 1 % aim needs a cascode bias line with more headroom than incm 0.7 V leaves.

### The closed-loop response was not the loop's

The response sat near 0.7 from 60 to 130 MHz, so its -3 dB point (77 to 95 MHz at tt, 155 to 192 MHz at ss_cold with the wells in) lay far above the 44 to 52 MHz of T/(1+T) from the loop bench. There were three causes. The direct quad saw the pins at once while the cross-coupled quad saw the taps through their pole, so each direct gate now sees its pin through a replica of the tap, four 2 kohm segments in parallel to a node G, which carries no DC current. The Miller nulling resistor put the loop's left-half-plane zero near 85 MHz (70 MHz at ss_cold), where it flattened T, so it is now 0.65 kohm and the zero sits near 180 MHz. The third cause remains: at the knee each direct pair's source node carries enough capacitance to add a lead term, and with ideal tails ss_cold agrees within 2 to 7 %. After the repair the -3 dB point lies within 6 % of T/(1+T) at tt and 19 % at ss_cold (0.7, 1.0), where it reads 59.0 MHz against 49.6 MHz (schematic). The smaller nulling resistor costs the common-mode loop about 4 deg at ss_cold (0.7, 0.8).

### Offset was set by the input pairs and the fold sources

Pair 2-3 read 8.38 mV at 3 sigma at ss_hot against 8 mV (offset, 30 samples, schematic). To find the contributors, each group's mismatch was run alone in a scratch copy, with `mult=1e6` on every device outside the group, which in the kit's models scales only the mismatch draw. Over the six pairs at ss_hot the input pairs gave 3.9 to 6.3 mV, the fold sources 3.4 to 4.5, the fold sinks and NMOS cascodes 2.0 to 3.0, the tails 0.7 to 0.8 and RF with RG 0.2, and the output stage, common-mode loop and bias less than 0.05. Three larger sizes were tried. Input devices at 90/2 with sources at 91/3.5 gave 6.82 mV, but the drawing failed DRC at that length and quad_balance read 1.135 %. Input devices at 180/1 with sources at 91/3.5 gave 6.45 mV, and input devices at 270/1 with sources at 78/3 gave 5.97 mV, but both missed the wakeup row at ss_cold (305.5 and 342.3 ns), because the input gate area itself slows wake-up at incm 1.2 V. The input devices are now 180/1 and the fold sources 78/3 at the same W/L as before, with the PB replicas copied. The row is then met at every corner, 5.88 mV at worst (pair 3-4, ff_hot, extracted). The wider input devices also lower the direct pairs' gate-source voltage, which gives their tails about 20 mV more headroom at incm 0.7 V.

## Layout of the input stage

### The deep n-well's VDD connection was invisible to LVS

With nothing in the block tied to VDD, netgen matched a drawing whose ring had no VDD contact at all, because the well junction is extracted as capacitance only. A 1 um2 p+ diode (diode_pd2nw_05v5) from VSS into the ring gives VDD a device terminal in both the schematic and the drawing, and the same trial then fails with the port lacking its diode cathode.

### Tail gradients reached the gain

The gain follows each pair's own gm_D/gm_B, so it follows the currents of that pair's two tails, and the first drawing placed each tail under its own well, up to 243 um from its partner's. A threshold gradient of 1 mV/mm across the tails would then give about 0.5 % on that pair's share of the gain at ss_cold (hand estimate, tail gm/Id of 9.8 /V). The second tail row now holds, under every slot, the unit of the pair at the mirror slot, so each tail's two units sit at mirror slots and its centroid lies at the row's centre, like the wells'. The longer source tracks add 6 to 31 fF to each source node, mostly coupling between neighbouring tracks. The kit's models carry no gradient, so no run shows the case.

### Floating dummies

A 0.06 um gap in metal1 left one dummy gate unconnected, which LVS showed. The dummy resistor segments at the ends of the array first sat on a floating net, which pushed the balance bench into ngspice's transient fallback and moved its figure by about 0.2 %. Each dummy segment is now tapped to the substrate.

## Fold and output stage

### The PMOS cascode bias did not track the cascode

A plain PMOS diode for PC let A collapse onto HP at ss_hot. PC is now a resistor-shifted replica, a low-threshold PMOS diode below a res_high_po resistor from VDD, which holds A at VDD minus I times R at every corner.

### No headroom for a standard-threshold class-AB control

With pfet_01v8 the floating control needs two PMOS gate-source voltages below VDD, about 2 V at ss_cold. The output devices, the floating pair, the PMOS cascode and their bias replicas are low-threshold devices, so ABP sits about 0.52 V above VSS at tt. At ss_cold it was only 79 mV, where the ABP sink sat in triode and the output devices idled at 191 and 147 uA (function, ss_cold (0.7, 0.8)). The floating PMOS and its four replicas now each sit in their own n-well with the body on the source, so the body effect no longer adds to their gate-source voltage. ABP then sits at 188 mV with its sink saturated, and the output devices idle at 221 and 177 uA there. The rest of the gap to 250 uA comes from the floating PMOS, which sits at 0.23 V of source-drain voltage while its replica sits at 0.66 V at a length of 0.5 um.

### The floating PMOS leaked in power-down

In power-down HP is at VDD and HN at VSS, so the floating PMOS has the whole supply across it and leaked about 2 uA at ff_hot. An NMOS switch, gated by PDB, opens its drain there.

### The PMOS cascode leaked into the tails

The first whole-macro pdcurrent run read 10.9 uA at ff_hot against 10 uA. In power-down HP is held at VDD while NTAIL stays charged, so the tails pull on A, and the low-threshold cascode leaked 2.4 uA per channel with its gate and drain at VDD. At 1 um instead of 0.5 um long it leaks a fifth of that, and the macro draws 2.37 uA.

## Common-mode loop

### One high-gain path needed too much capacitance

A DC gain of 20 with a gain near 0.3 at crossover needed 5 to 18 pF in a single path, and that node would have slewed too slowly at wake-up. The block has a fast degenerated path and a slow integrating path that both drive the CMC diode.

### Slow wake-up of the first slow path

Large slow-path PMOS devices took 330 to 460 ns to settle the output mean in the block testbench. Smaller loads and drivers brought it to about 110 ns there.

### The slow path wound up after a wake-up at high input common mode

At incm 1.2 V the outputs start 0.2 to 0.4 V above VOCM and overshoot by up to 0.5 V while the bias lines settle. The fast path is cut off then, and the slow path's integrating node X was driven about 0.27 V past its balance, where its drivers had long turned off. Walking X back took about 150 ns with the average 43 mV low, so the macro woke in 377 ns at tt. A hold now senses the fast branch with a tenth-size copy of its load. When that branch falls below about a quarter of its idle current, the hold stops the load mirror from charging X, and an equalizer returns X to YS, the integrator's preset. Only the direction that winds X up is held, so the full scale for start-up is kept. Without the equalizer the operating point found a second stable state with the outputs 0.57 V high, and with a weaker equalizer it still latched at ff_hot. A 50 kohm resistor on the slow drivers' gates puts a pole near the 12 MHz crossover in the slow path alone, which raised the common-mode margin at ss_cold from 44 to 48 deg. The macro now wakes in at most 223 ns over every corner.

### The hold gave a second stable state and folded the operating-point search

The hold of the slow path was a comparator inside the loop. With every source scaled, its node G jumped from 0.13 to 1.27 V between 74.5 % and 75 % of the supplies (function, ss_cold (0.7, 0.8)), so the operating-point search folded there, and the hold had already given a second stable state with the outputs 0.57 V high. It is replaced by a clamp that cannot latch. A replica of the slow drivers, with its gate on the slow node X, drives a node TRIP into 250 kohm. When the drivers fall below about a tenth of their balance current, TRIP falls and a PMOS clamp pulls X back. Each step of the chain pulls X down as it rises, so the clamp has no positive feedback, and TRIP sits near VDD at balance, so the clamp leaks nothing. X remains free to fall, which keeps the full scale for start-up. The trip node first had a current sink, which swung it rail to rail and sent tt (1.2, 0.8) into the transient fallback in function, loop and ac. A resistor load, then a longer clamp and a halved resistor, took ss_cold (1.2, 0.8) out of it too.

### The slow path lacked gain and headroom at ss_cold

With VOCM at 1.0 V at ss_cold the slow pair ran out of headroom and its gain fell to 24 to 38. Low-threshold loads (80/4) and drivers (two 8/1) give a slow-path gain of 114 to 116 at ss_cold and 53 to 72 at ff_hot (loop, schematic). The worst mean error of the outputs is 0.82 mV at ff_hot (1.2, 1.0) (function, schematic). The mean error of 1.42 mV that the review of the first landing read at ss_cold (0.7, 1.0) was the compose fault: the bench had printed the sum of the two mean errors, -0.627 and -0.605 mV.

### Wake-up at incm 1.2 V missed once the input and fold sizes grew

With the doubled input devices and the larger fold sources merged beside the new clamp, wakeup read 412 to 536 ns at incm 1.2 V at ss_hot and ss_cold (extracted). In power-down the tails hold A1 to A4 and the pairs' source nodes near 0 V, and after release the fold sources must charge them through the input devices, so from about 140 to 230 ns the PMOS cascodes pass nothing to HP while the sinks are already on. HP is pulled low and the output mean rises to 1.5 to 1.6 V, which no action of the common-mode loop can correct. Meanwhile the slow pair pushes its whole tail into the slow node X, and the clamp stops X only once the drivers are nearly off, 0.24 V past balance, from where the slow path walks back in about 500 ns. A tighter clamp gave 395 to 457 ns and a hold on a fixed RC timer after release gave 285 ns at ss_hot but 391 ns at tt. X is now tied to YS through a transmission gate while the fast path carries less than about 40 % of its balance current, sensed by a fifth-size copy of one fast driver into 500 kohm. The tie is open at balance and only pulls the outputs toward VOCM, so it has no second stable state, and it draws nothing in power-down. The slow loads are narrowed from 80 to 55 um so that the tie releases X near its balance at every corner. Wakeup then reads 291.7 ns at worst (ss_hot (1.2, 0.8)), but the output mean error at ff_hot (1.2, 1.0) rises from 0.64 to 1.26 mV, beyond the 1 mV aimed at (it is part of the function row, which holds). Loads of 65 and 70 um gave 0.97 and 0.85 mV but missed wakeup with 349 and 320 ns. The locked wakeup row is kept.

### The lag zero and wake-up pull against each other

The slow node's capacitor sets the slow path's lag zero. With 4.4 pF the zero sat at 1.41 MHz and the common-mode margin at ss_cold (0.7, 0.8) was 66.3 deg, but the slow node then settled in about 110 ns, and wakeup read 346 ns at tt (1.2, 0.8) and 319 ns at ss_hot and ff_hot (0.7, 0.8), where the slow drivers carry only about 3 uA. With 2 pF the zero sits at 2.95 MHz, the margin is 58.6 deg and wake-up holds. The wakeup row is kept and the 1.5 MHz aim is not met.

### Wake-up held only on the nominal die

The locked wakeup row runs without mismatch. With mismatch, ss_hot (1.2, 0.8) read up to 362 ns, because the tie releases X at YS, and X's balance moves from die to die. Over ten seeds at ss_hot (1.2, 0.8) the operating point puts X between 1.075 and 1.160 V, the slow drivers carrying 8.9 to 19.2 uA against 16.0 uA on the nominal die, because the four fast drivers' current spans 73.1 to 82.2 uA with the match of their short mirror. No replica can preset X to a balance that moves with that match. A replica of the slow drivers at their balance share, with a follower to put its drain near theirs, still read 298.3 ns at worst over ten seeds each at ss_hot (0.7, 0.8) and (1.2, 0.8), with a sigma of 28 and 33 ns. Boosting the slow pair's own tail fourfold moved YS, and X jumped 140 mV when the boost stopped. A second pair that integrates into X while it is on walks X to its balance within about 60 ns. Its first mirror tail kicked NCM, and with it the fast path's tails, when it stopped, which gave 458 ns; its tail is now a resistor. A window timed from the release alone ended 185 ns after it at ff_hot, before the bias lines settled, and ran 310 ns at ss_hot. The window's timer now restarts while the tie holds, so the boost lasts 140 to 240 ns past the tie's opening at every corner. The figures below predate the supply into HP of the section on the operating point, which also changes the hold. The boost is off in balance, so no small-signal figure moves: the common-mode margin at ss_cold (0.7, 0.8) reads 53.46 against 53.7 deg (loop, one run).

On the extracted input stage, `signoff sim signoff/floquad.toml wakeup recovery startup -j 4` gives 215.1 ns at worst for the locked row (ss_hot (1.2, 0.8), five corners and four points) against 292 ns before, 222.3 ns for `wakeup_mismatch` (20 runs, ss_hot (0.7, 0.8) sample 5), 434 ns for recovery against 531 ns and 434 ns for start-up against 496 ns.

## Bias distributor and wake-up

### The NMOS lines woke after PB

NC, ABN and NCM were first sourced from mirrors of PB, which only conduct once PB has fallen. HN then ran high before the NMOS cascode could sink, and at incm 0.7 V every output dived to VSS at wake-up. These lines now have a small PMOS reference of their own (PN, 20 uA), which rises within about 10 ns of release.

### The tails kick NTAIL at wake-up

In power-down the tails sit in triode with their drains at VSS. As the input pairs wake, their sources rise by up to 0.75 V, and half the tails' channel charge lands on NTAIL. NTAIL rose by about 60 to 110 mV, and the 20 uA IBIAS diode alone needed about a microsecond to pull back its 50 pF of gates. PB, PC and the output common mode followed it, and PC is the most sensitive because its replica sets A as VDD minus I times R. Smaller tail devices did not help, since the kick scales with the same area as the capacitance, and the shorter upper device cost the function row 2 mV. NTAIL now has a follower of the IBIAS pin while enabled, with a low-threshold pair and 320 uA, and a 50 kohm resistor keeps NTAIL on the pin in power-down. PB now settles in about 165 ns at tt.

### A release soon after power-down found the wake window shut

The common-mode loop's wake window (WAKE) and boost timer (TIMER) charge from PDB through 500 kohm, and once discharged back through the same resistor when PD rose, with a time constant of about 0.5 us. After a shorter power-down WAKE still stood above the inverters' threshold at release, so the tie of X to YS never closed, X wound up from VDD, where power-down leaves it, and the boost did not restart. The wakeup testbench starts in power-down, so its window always started from 0 V. `bench/short_pd.spice` (rows `wakeup_after_short_pd` and `wakeup_after_short_pd_mismatch`) releases PD after 50 to 700 ns from the settled, enabled state. On the circuit of commit b64d954 it read 281.5 to 586.5 ns at incm 0.7 and 1.2 V, vocm 0.8 V, worst at ss_hot (1.2, 0.8) after 150 ns, with only the 700 ns case near the settled figure (`signoff sim signoff/floquad.toml short_pd`, one corner at a time, extracted input stage). WAKE and TIMER now each have an NMOS to VSS on PD.

With only those two devices, 150 ns of power-down still woke about 80 ns later than a settled one (260.5 against 177.5 ns at ss_hot (1.2, 0.8)), and ten mismatch seeds at ff_hot (1.2, 0.8) reached 314.5 ns. As A falls after PD rises, the tails enter triode and pull NTAIL from 0.731 to 0.617 V within about 190 ns, and through the 50 kohm to the pin NTAIL was back only to 0.656 V after 700 ns. Every line then starts from a fraction of its current at release, PB falls late and the loop closes late. An ideal source holding NTAIL at its power-down value gave 194.5 ns in a scratch run. NTAIL is now tied to the IBIAS pin by an NMOS on PD, so the 20 uA of the IBIAS source returns it (0.718 V after 700 ns), and the same point wakes in 239.5 ns. Sourcing the NMOS lines' reference PN from the pin instead of NTAIL slowed the settled wake-up at ss_hot (1.2, 0.8) to 271.5 ns and was dropped.

## Operating point

### The operating-point search still folds on the extracted stage

With the hold gone, the schematic macro finds every operating point through gmin stepping, but with the extracted input stage the function runs at ss_cold, and a few at tt and ff_cold, fail gmin and source stepping and finish through ngspice's transient fallback. The extraction is the same circuit: each tail unit in ten fingers carries 18.22 uA against 18.46 uA for the schematic unit, with the same curve from 0.1 to 1.2 V. Both netlists share one fold in the search. On the way down in gmin the solution passes a state with every output at 1.68 V, HP and HN near 0, the fold node A collapsed onto the tails, the PMOS cascode off, CMC at 0.6 V with the sinks off and the wind-up clamp on. There HP and HN keep no DC path but the solver's own conductance, and leaving the state is a jump. The extraction has 1,158 nodes against 292, three internal body nodes to every finger, and the gmin current into them (about 290 uA at 1 uS, 93 uA of it on the input fingers' bodies) keeps A collapsed to a lower gmin, where the jump fails. In source stepping the same state is real: at 0.7 of the supplies PB sits at 0.03 V, the standard-threshold fold sources cannot cover the tails, and regulation returns between 0.75 and 0.8 of the supplies. Three repairs were tried on hand copies at ss_cold (five points): a floor current into CMC of 3 to 30 uA left two to three points falling back, and 30 uA cost the loop its correction; removing the wind-up clamp left three; 20 to 50 uA more into each A left three to four. A DC path at HP and HN in every state of the common-mode loop, which keeps the fold's gain, is the subject of the next section. The rows are unaffected: a run that falls back reaches the same operating point (5.80095 against 5.80096 mV in the one run compared at the first landing).

### HP has no supply while A sits on the tails

Operating points solved with a fixed conductance from every node to ground (`option gshunt`) show the fold directly. In a hand copy of the offset run at ss_cold (sample 1, extracted input stage), the shunt current of the input stage holds A1 to A4 at 0.2 to 1.2 V down to 1.8e-7 S. The PMOS cascodes then pass at most 8 uA, the sinks take all of it at CMC 0.68 V, HP and HN sit at 0.08 to 0.17 V and every output at 1.69 V. At 1.6e-7 S the same circuit regulates with the outputs at 1.03 V. Between the two states only the shunt holds HP, so a fraction of a microampere from the cascode moves HP by 0.7 V, which gmin stepping cannot follow. The common-mode loop's hold and wind-up clamp are not the cause: with both removed the jump still falls between 2e-7 and 1.5e-7 S, with CMC at 0.58 V. A current into HP from a PMOS on PB (0.8 uA), a sink on NC at HN, and an NMOS follower that clamps HP from below each left all seven runs of a smaller set falling back. The sink on NC, 0.42 um wide, even made the transient search fail on a singular body node.

A supply into HP that does not pass through A removes the jump. A slice of the fold source with its own cascode on PC feeds HP, and the sinks and the floating pair are widened by the same fraction, so that CMC, the slow node and the class-AB idle keep their values. With 20 uA (17.33/3 and 26.67/1, sinks 13.33/2, floating devices 106.67/0.5 and 26.67/0.5) none of 29 runs that had fallen back did so (op only, hand copies: offset 5 seeds, cmrr 3 seeds, function, ac and loop at ss_cold, function at tt, range at ss_cold and ff_cold). Function at ss_hot, ff_cold and ff_hot also found all 15 points directly (`signoff sim signoff/floquad.toml function --corner ss_hot,ff_cold,ff_hot`). The rows held in hand copies of the signoff runs: the function error 3.444 mV against 3.448 mV and class_ab_idle 139.1 against 140.1 uA at ss_cold (1.2, 0.8), the phase margin at ss_cold (0.7, 0.8) 54.1 deg against 53.7 deg, the differential loop gain 0.1 dB lower, pd_current 2.43 uA and the offset at ss_hot 6.49 mV at 3 sigma over 10 seeds.

The supply costs wake-up on its own. While A charges after release the supply holds the output mean 0.24 to 0.32 V above VOCM instead of 0.45 to 0.56 V. The hold, which closed only below about 40 % of the fast path's balance current, then caught less of the excursion, and the slow node wound up by about 0.26 V. Wakeup at (1.2, 0.8) read 390 ns at ss_cold and 492 ns at ss_hot, against 271 and 292 ns. With 10 uA, sized the same way, the points at (1.2, 0.8) woke in 255 and 260 ns but ss_hot (0.7, 0.8) took 318 ns, and three of the 29 runs still fell back, and 15 uA left three of 25 function runs falling back. Sharing the source with A instead (160 uA into A, 20 uA into HP) left A 40 uA to charge with and woke in 432 and 531 ns. A hold that closes below about 70 % of the balance current (its sense resistor at 300 um instead of 540 um) brought wakeup back, but there the hold also set the sinks' floor during the search, which at ff_cold exceeds the 20 uA, and function, loop and range at ff_cold (1.2) fell back again. Sense resistors of 400 and 450 um kept every run off the fallback but missed wakeup with 358 and 368 ns.

The tie now acts only in a wake window of its own, about 390 ns at ss_hot and 230 ns at ff_hot from release, timed like the boost from PDB. In balance and in the search the window has ended, so the hold no longer sets a floor on the sinks there. With the 20 uA supply, the window and the hold's sense below, none of the 54 runs that had fallen back or lay near the fold did so (op-only hand copies: the 29 above and function at every corner and point).

### The degenerated fast pair hid the excursion from the hold

With the supply into HP the outputs stand only 0.2 to 0.55 V above VOCM while A charges, and the fast pair, degenerated by 5.8 kohm, still passes half its balance current at 0.3 V. A copy of its current into 280 kohm closed the hold at about 70 % of the balance current on the nominal die, but over 30 seeds at ss_cold (1.2, 0.8) the copy stayed above the buffer's threshold on several dies, the slow node wound up by 0.49 V and wakeup read up to 420 ns (26 of 240 runs over 300 ns in `make sweep-wakeup`, with the degeneration then at 9.6 kohm). An undegenerated pair of its own, 5 uA, now senses the excursion, and the hold closes with the output mean about 40 mV above VOCM. The same seeds then wake in at most 232 ns at ss_cold (see the recorded sweep).

### The wider sinks raise the common-mode loop's gain

The sinks a third wider raise the common-mode loop's gain by as much, and its crossover to 12.9 to 16.8 MHz over the corners. There the model's two poles and zero no longer follow the loop, and model_fit reads 0.153 at ff_hot against its 0.12 (`signoff sim signoff/floquad.toml model`). Three repairs were recorded. A fourth CMC diode with a fixed 30 uA into CMC restored the fit (0.101) but set a floor on the sinks again, and function, ac and loop at ss_cold and ff_cold (0.7, 0.8) fell back. The fast pair's degeneration at 9.6 instead of 5.8 kohm, with the slow node's capacitor at 2.7 instead of 2 pF, restored the fit (0.110) and kept every run off the fallback, but the phase margin fell to 50.3 deg and seed 6 at ss_hot woke in 322 ns at (1.2, 0.8) and 318 ns at (0.7, 0.8), and did not settle within the record at (1.2, 1.0), because the boost pair's own offset, larger on a die whose slow node sits far from the pair's mirror, held the outputs 5 to 13 mV off while the slower slow path waited to take over. The same degeneration with the capacitor at 2 pF gave 305 ns on that seed, and boost devices at l=2 gave 288 ns on it but 347 ns at ff_cold (0.7, 1.0). The loop keeps its 5.8 kohm and 2 pF, so wake-up over mismatch is met, and model_fit stays open in `signoff/pending` with its best figure.

## Corner crossings

The function testbench, which exercises every block, was run once outside CI at four crossings of the specification's ranges, with the extracted input stage, from a scratch configuration with these corners: fast devices at 105 C on 1.71 V with low R and C, slow devices at -40 C and at 105 C on 1.71 V with low R and C, and fast devices at -40 C on 1.89 V with high R and C. The worst error over the four (incm, vocm) points was 2.00, 3.36, 2.12 and 3.26 mV against 5 mV, and the smaller output-device current at rest was at least 186 uA (at the slow, cold, low-passive crossing). No block stopped working there. Four of the twenty runs took the transient fallback of the previous section.

### The doubled input devices cost differential margin at ff_cold

With the input devices at 180/1 the cross-coupled gates load the taps twice as much, and together with the smaller nulling resistor the differential margin at ff_cold fell to 41 deg (loop, extracted). The Miller capacitors went from 21 to 25 um squares, which brings the crossover there from about 38 to 30 MHz and the margin to 54.8 deg. A 26 um square gave 57.6 deg but left the tt bandwidth at 36.7 MHz, close to the 35 MHz stretch row.

## Error model

### Two poles missed the common-mode loop's fast path

The common-mode return ratio, opened at CMC in the model's forward testbench, turns its phase back up from -155 deg at 0.8 MHz to -104 deg at 10 MHz, because the fast path adds a zero between 1.3 and 2.7 MHz to the slow path's integrator. Two poles alone fitted it with an rms log error of 0.39. The model now fits two poles and that zero over the band where the return ratio falls from 30 to 0.3, which gives at most 0.0997 (ff_hot) at the five corners in the release run (`signoff run signoff/floquad.toml --release` at commit 944c291).

### The forward testbench without the drains overstated the bandwidth at ff_cold

The first forward testbench drove the fold nodes with no input stage on them, so the drains' capacitance and the coupling between the fold nodes (31 fF from A1 to A2 in the extraction) were missing. Even with the measured responses used point by point, the model read 57.8 MHz at ff_cold against 52.5 MHz for the transistors. A second instance of the input stage now loads the fold nodes, with its pins and outputs held at the operating point, and the error at ff_cold fell to 5.3 % (the release run).

### The outputs' pull lags the tap

A single pole for the tap (176 to 234 MHz) left the model at 34.0 MHz against 40.5 MHz at ss_cold (16.1 %). The outputs' pull on the drains carries about twice the tap's phase at 40 MHz (-25 against -12.5 deg at ss_cold), from the right-half-plane zero of the cross-coupled devices' gate-drain capacitance, and the pins' pull leads it through the direct devices' own feedthrough. Each pull now has a first-order section whose zero may lie in either half-plane, fitted up to 150 MHz.

### A shorted nulling resistor moves the bandwidth by less than the model row allows

With the nulling resistor shorted in every output stage, the model still followed the transistors within 8.6 % at tt, because the right-half-plane zero sits well above the differential crossover. The common-mode fit, whose crossover is near 10 MHz, failed with an rms log error of 0.135 to 0.159 at the five corners. The fit error is therefore a row of its own (`model_fit`, at most 0.12), and the shorted resistor is a planted fault that this row catches.

### The model's offsets carried the macro's own, negated

The forward testbench held the drains of its input stage at the macro's pins and outputs, which already carry the die's closed-loop offset, so the servo saw only what was left, and the formula then subtracted the die's offset once more. The blocks also stood in another order than in the macro, and because the kit draws mismatch in netlist order they took other devices' draws. Over 20 seeds at tt the model's pair offsets then fell against the offset testbench's with a slope of -1.29 and a correlation of -0.77, and reached 8.4 mV at 3 sigma (`make model`, extracted input stage). The drains now sit at the mean pins and outputs, the blocks stand in the macro's order with unpowered placeholders in the input testbench, and each channel's servo current is referred to the pins through the pins' pull.

### The forward testbench's servo fought the common-mode loop

Each servo pulled its output toward VOCM, while the common-mode loop holds the outputs' mean at its own offset from VOCM. On seed 12 at tt that offset is 3.2 mV, and the servos put about 80 uA into every fold node to pull the mean back, which moved the fold off the macro's operating point. The fitted loop gain spread from 51.3 to 71.8 dB over the 20 seeds, lowest where that offset is largest, and seed 12's offset of pair 1-2 read -1.61 mV against -0.64 mV in the offset testbench (`make model` and `signoff sim signoff/floquad.toml offset --corner tt --samples 20 -j 2`, extracted input stage). The servo now works on each output's distance from the four outputs' average and leaves the common mode to its own loop. The loop gain then spans 69.8 to 70.9 dB over the same seeds.

### The input testbench ran the tails 5 % below the macro's

The input testbench drove IBIAS with 20 uA alone, while every testbench of the macro adds the fixture's 1 Mohm shunt, which carries about 1.06 uA at tt. The quads' transconductances came out 4.7 % low (gm_D 0.4525 against 0.4740 mS at tt), and the pins' pull with them, so the model's offsets read 4.7 % high. The input testbench now takes its bias from the fixture. This also raises the model's loop gain and bandwidth. Over the five corners the model's bandwidth now lies 7.8 to 11.3 % above the transistors' (worst ss_cold, 45.1 against 40.5 MHz), against 3.1 to 5.7 % before, so the earlier agreement rested partly on the low bias, and the rest of the excess is not yet explained. The same runs give a largest fit error of 0.105 (ff_hot, against 0.0997), which comes from the servo's change (`signoff sim signoff/floquad.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, extracted input stage).

## Recorded sweep

The project's own rows that have testbenches of their own run in CI only at the points where a full sweep puts them worst. `make sweep JOBS=8` at commit 92108b6 (extracted input stage, the other blocks as schematics) ran recovery and range at the five corners and four (incm, vocm) points, and wakeup over 30 mismatch seeds at ss_hot and ss_cold and the four points.

Recovery is slowest at 513.5 ns at ss_cold (0.7, 0.8), 435.5 ns at ss_hot (1.2, 0.8), 416 ns at ss_hot (0.7, 0.8), so its row runs at ss_hot and ss_cold, incm 0.7 and 1.2, vocm 0.8. Range is largest at 2.985 mV at ss_cold (1.2, 0.8), 2.741 mV at ff_cold (1.2, 0.8), 2.39 mV at ss_cold (0.7, 0.8), so its row runs at ss_cold and ff_cold (1.2, 0.8).

Wake-up over mismatch, 30 seeds a point:

| Corner | incm | vocm | Nominal die (ns) | Mean (ns) | Sigma (ns) | Mean + 3 sigma (ns) | Worst seed (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.7 | 0.8 | 177.5 | 178.0 | 20.3 | 238.8 | 230.9 |
| ss_cold | 0.7 | 1.0 | 165.9 | 167.5 | 20.2 | 228.0 | 214.7 |
| ss_cold | 1.2 | 0.8 | 182.1 | 205.2 | 18.5 | 260.5 | 231.5 |
| ss_cold | 1.2 | 1.0 | 180.9 | 197.2 | 15.3 | 243.1 | 223.7 |
| ss_hot | 0.7 | 0.8 | 169.9 | 181.8 | 27.8 | 265.3 | 282.7 |
| ss_hot | 0.7 | 1.0 | 156.1 | 157.4 | 14.0 | 199.4 | 220.9 |
| ss_hot | 1.2 | 0.8 | 177.5 | 190.9 | 21.7 | 256.0 | 287.3 |
| ss_hot | 1.2 | 1.0 | 169.7 | 174.6 | 10.2 | 205.2 | 194.7 (29 seeds) |

Seed 6 at ss_hot (1.2, 1.0) gave no figure: its outputs were within 1 % from about 240 ns, but the slow node was still walking in the last tenth of the 700 ns record, which the settling script refuses. At ss_hot the slowest points are (1.2, 0.8) and (0.7, 0.8), where the wakeup_mismatch row runs over seeds 1 to 10. Seed 6 is the slowest at both (287.3 and 282.7 ns), above the 270 ns aimed at for a die outside the seeds, because the boost pair's own offset holds the outputs a few millivolts off until the slow path takes over.

The wake-up after a short power-down was swept by `make sweep-short-pd JOBS=8` at commit 38c38c0 (extracted input stage), at the five corners, the four (incm, vocm) points and 50, 150, 400 and 700 ns of power-down, and then over seeds 1 to 10 after 150 ns at every corner and incm 0.7 and 1.2 V with vocm 0.8 V. The nominal die's 80 runs read 145.5 to 246.5 ns. The slowest lengths are 150 and 50 ns at every corner, incm 1.2 V is slower than 0.7 V at every corner, and vocm moves no point by more than 23 ns and the slowest by 1 ns.

| Corner | incm | Nominal die after 50 / 150 / 400 / 700 ns, vocm 0.8 (ns) | Mean over 10 seeds after 150 ns (ns) | Sigma (ns) | Mean + 3 sigma (ns) | Worst seed (ns) |
|---|---|---|---|---|---|---|
| tt | 0.7 | 199.5 / 187.5 / 161.5 / 168.5 | 193.3 | 13.3 | 233.2 | 215.5 |
| tt | 1.2 | 219.5 / 239.5 / 206.5 / 193.5 | 237.1 | 13.9 | 278.7 | 268.5 |
| ss_cold | 0.7 | 218.5 / 212.5 / 188.5 / 180.5 | 206.6 | 13.2 | 246.1 | 219.5 |
| ss_cold | 1.2 | 222.5 / 229.5 / 196.5 / 198.5 | 239.4 | 20.3 | 300.3 | 276.5 |
| ss_hot | 0.7 | 192.5 / 184.5 / 183.5 / 174.5 | 192.0 | 19.9 | 251.8 | 242.5 |
| ss_hot | 1.2 | 231.5 / 239.5 / 203.5 / 185.5 | 239.7 | 8.5 | 265.3 | 253.5 |
| ff_cold | 0.7 | 206.5 / 191.5 / 166.5 / 177.5 | 188.0 | 19.2 | 245.7 | 233.5 |
| ff_cold | 1.2 | 229.5 / 229.5 / 196.5 / 186.5 | 231.7 | 9.4 | 260.0 | 250.5 |
| ff_hot | 0.7 | 204.5 / 194.5 / 167.5 / 154.5 | 192.5 | 3.4 | 202.8 | 197.5 |
| ff_hot | 1.2 | 240.5 / 245.5 / 209.5 / 192.5 | 246.0 | 18.1 | 300.2 | 291.5 |

CI therefore runs `wakeup_after_short_pd` at every corner after 50 and 150 ns at incm 0.7 and 1.2 V and vocm 0.8 V, and `wakeup_after_short_pd_mismatch` over seeds 1 to 10 at ff_hot and ss_cold (1.2, 0.8) after 150 ns.

The wakeup_mismatch row does not run at ff_hot. `signoff sim signoff/floquad.toml wakeup --corner ff_hot --at incm=0.7,1.2 --at vocm=0.8 --samples 30` at commit 200bf39 (extracted input stage, the wakeup testbench then at its 0.2 ns step) woke in at most 245.3 ns at (0.7, 0.8) and 247.5 ns at (1.2, 0.8), with a mean plus 3 sigma of 259.4 and 263.3 ns. The same seeds at (0.7, 0.8) on the circuit of commit b64d954 woke in at most 218.7 ns.

## CI time

The release's clean-clone `.ci/run` took 31 min 52 s on 8 cores and 214 minutes of CPU, and the sign-off run at commit cf58a2c took 11 min 55 s and 73 minutes. The sign-off run at commit cc0a854 took 16 min 50 s and 107 minutes of CPU (`time bash .ci/run`, eight 2.0 GHz cores, empty HOME, nothing beside the clone). The table gives each testbench's runs and the time of one run, from the run folders' file times (run.sp to run.log, eight runs at a time, the model from its folder's first to last file), against those at cf58a2c.

| Testbench | Runs, cf58a2c | Seconds a run, cf58a2c | Runs | Seconds a run | Minutes in all |
|---|---|---|---|---|---|
| cmrr | 100 | 9.9 | 100 | 16.5 | 27.6 |
| startup | 20 | 30.2 | 20 | 47.8 | 15.9 |
| offset | 150 | 3.3 | 150 | 5.4 | 13.5 |
| short_pd | | | 40 | 18.8 | 12.5 |
| wakeup | 40 | 25.6 | 40 | 10.8 | 7.2 |
| loop | 20 | 14.3 | 20 | 20.2 | 6.7 |
| function | 23 | 9.5 | 21 | 16.1 | 5.6 |
| model | 5 | 29 | 5 | 44 | 3.6 |
| recovery | 4 | 35.7 | 4 | 51.8 | 3.5 |
| ac | 21 | 5.2 | 21 | 8.2 | 2.9 |
| range | 2 | 6.7 | 2 | 10.1 | 0.3 |

The faults, hd3, power, pd_current and the drawn stage's DRC, LVS and extraction, the tests and the Python packages add about 7 minutes. The testbenches that did not change ran 1.4 to 1.7 times as long a run as at cf58a2c, so this machine is slower than that one. At commit 1977dd9 the same machine took 21 min 6 s and 139 minutes of CPU, of which the wakeup testbench took 26.6 minutes at its former 0.2 ns step and short_pd 18.1 minutes with every release at 800 ns. The 1 ns step of the wakeup testbench pays for the short power-down's rows.

A run at commit 29a2dfa on the same machine, with the shared folder beside the clone, took 19 min 23 s and 124 minutes of CPU and gave the same values as at cc0a854, so the time of one run varies by about a sixth between runs here.

## Open findings

All figures here come from the sign-off run (`make check` on a clean clone, extracted input stage) unless another run is named.

- The gain error is 1.49 % at worst (the sign-off run), so the 1 % aimed at for later work needs tails with more headroom at incm 0.7 V.
- model_fit misses with 0.155 at ff_hot (the sign-off run), because the wider fold sinks raise the common-mode loop's crossover; the repairs tried are in "The wider sinks raise the common-mode loop's gain". The planted shorted nulling resistor, which this row caught, is open with it.
- The error model's bandwidth lies 6.3 to 8.6 % above the transistors' (the sign-off run), against 3.1 to 5.7 % in the release, since its input testbench takes the fixture's bias; the rest of the excess is not explained.
- At commit 92108b6 seed 6 at ss_hot woke in 287 ns at (1.2, 0.8), above the 270 ns aimed at, and its slow node still moved at the end of the 700 ns record at (1.2, 1.0) (the recorded sweep). That sweep was not rerun after the devices added for the short power-down, which also move every seed's draws.
- After 50 or 150 ns of power-down the macro wakes 40 to 60 ns later than after a settled one, because only the 20 uA of the IBIAS source brings NTAIL back. Over 10 seeds at ff_hot and ss_cold (1.2, 0.8) the mean plus 3 sigma reaches 300 ns, while every seed holds (the recorded sweep).
- The schematic column of the README's results is the release's, because the schematic sweep was not rerun after these changes.
- In the release run the output mean sat 1.25 mV off VOCM at ff_hot (1.2, 1.0), beyond the 1 mV aimed at, because the slow loads were narrowed for wake-up.
- Magic extracts the p-well to deep n-well junction at about two thirds of the kit's diode model at the operating bias (68 against 106 fF for each well), which costs about 0.5 deg of common-mode margin at ss_cold when corrected by hand.
- The slow path's lag zero sits at 2.95 MHz rather than the 1.5 MHz aimed at, because a larger slow-node capacitor missed wake-up.
- The error model's channel offsets over 20 mismatch seeds at tt (`make model`) follow the offset testbench's on the same seeds (`signoff sim signoff/floquad.toml offset --corner tt --samples 20 -j 2`, compared by `python3 model/records.py --offsets`) with a slope of 0.976 and a correlation of 0.99998 over the six pairs pooled, and with slopes of 0.974 to 0.978 for each pair. At 3 sigma the model gives 4.89 mV against 5.01 mV pooled, and 5.33 against 5.46 mV for the worst pair (2-4), all with the extracted input stage. The model refers its offsets to equal pins, while the testbench drives the pins through the fixture's 50 ohm sources, which the taps load, so the pins follow the outputs by about 2.5 % of the offset. At the macro's own pin voltages the model agrees with a slope of 0.9999 and within 32 uV. The model carries no source impedance.
- Above 100 MHz the transistors' closed-loop phase drops by about 150 deg near 200 MHz, which no section of the model carries, so the model overstates the response there (doc/response_model.png). The -3 dB points are unaffected.
- One run of the sign-off run at commit cc0a854, short_pd at ss_cold (1.2, 0.8) seed 5, found its enabled operating point only through source stepping, after dynamic and true gmin stepping failed. No run took the transient fallback.
- The drawn tails' 10 um fingers give about 1.1 % less transconductance than the schematic's single devices, while the IBIAS reference is drawn in no layout, so the tails run slightly below their schematic current.
