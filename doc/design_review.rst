Design review
=============

The plan was reviewed twice before any circuit existed, each time by reading and hand
calculation against the specification and the kit's model files (R1 to R11 and S1). The
first landing was then measured and reviewed (L1 to L8), the repairs proposed for it were
reviewed (L9 to L13), and the changed, drawn input stage was reviewed once more by reading,
hand calculation and single runs (C1 to C5). Building the error model showed four more
cases (M1 to M5). Measuring the release showed four more (V1 to V4), and the review of
the gain-select plan noted the pins with the macro unpowered (P1). The table keeps every case that held, the fix
taken, the run that covers it and its result. "The release run" is ``signoff run signoff/floquad.toml --release`` at commit 944c291.
"The sign-off run" is ``make check`` on a
clean clone, which runs ``signoff run`` on both configurations and simulates the extracted
input stage in every testbench of the macro. "The schematic sweep" is ``signoff sim`` of
every testbench with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 15 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result so far
   * - R1
     - The direct and cross-coupled quads sit at different common modes, so their
       transconductances differ and the gain, 2 gm_D/gm_B - 1, is not one.
     - Blocks function
     - Weak-inversion input devices (gm/Id of 22 at tt) and self-cascode tails. The body
       effect alone still leaves gm_D/gm_B within -0.9 to +1.0 % over the (incm, vocm) box,
       because every NMOS bulk is at VSS, so the 0.5 % aim is not reached.
     - function at the four (incm, vocm) points; ac prints each difference's
       low-frequency gain
     - Closed by the isolated wells of L2. The sign-off run gives 1.10 mV at the typical
       point and 3.45 mV at worst (ss_cold (1.2, 0.8)), and gains of 0.984 to 1.016.
   * - R2
     - Every pair carries the full difference of its two wires and is fully steered at
       about 160 mV, so HD3 at 0.8 Vpp is far from -45 dBc.
     - Blocks the hd3 stretch row
     - None within this input stage. Degeneration would multiply tail mismatch into
       offset. The linear range of about 100 mV between any two wires is stated.
     - hd3 at tt
     - As expected, the sign-off run gives -17.9 dBc at tt with the output clipping
       (stretch row, printed). The run at 0.3 Vpp was not made.
   * - R3
     - The twelve tails were left out of the offset budget.
     - Blocks offset
     - Tails of 160 um2 (two 20/4 units each).
     - offset, 30 seeds
     - Closed with L8. The sign-off run gives 6.27 mV at 3 sigma at worst (pair 1-3,
       ss_hot).
   * - R4
     - The ac bench took -3 dB points of differences that its drive never excites.
     - Blocks bandwidth
     - A drive on IN1, IN2 and IN3 in turn, and for each only the three differences it
       excites, each against its own low-frequency value. A failed measure fails the run.
     - ac
     - Closed. Nine figures per run, each printed and judged. The lowest bandwidth in the
       sign-off run is 30.1 MHz at ss_hot.
   * - R5
     - The bias lines that the offset sizes load cannot wake within 300 ns.
     - Blocks wakeup
     - PB is driven by a 180 uA branch. NC, ABN and NCM have a small reference of their
       own so that they rise with PB. NTAIL stays charged in power-down and has a driver
       while enabled, because the tails give back about 70 mV of charge onto it at release.
       The common-mode loop's slow path is held from winding up while its fast path is cut off.
     - wakeup at the four (incm, vocm) points, PB and CMC settling printed beside it
     - Closed again after L9 and L8 moved it. The sign-off run gives 291.7 ns at worst
       (ss_hot (1.2, 0.8)), with PB, CMC and the slow node's settling printed beside it.
   * - R6
     - IBIAS had no legal power-down state.
     - Can falsify pd_current
     - The IBIAS diode conducts in power-down and only lines that carry VDD current are
       gated. The pdcurrent bench prints V(IBIAS) and the signed VDD current.
     - pdcurrent at ff_hot
     - Closed. 2.42 uA drawn from VDD at ff_hot in the sign-off run.
   * - R7
     - The common-mode loop has a stable state with every output at VSS.
     - Blocks startup and wakeup
     - The common-mode loop can drive each sink to between 424 and 702 uA, seven to twelve
       times nominal, in its block testbench.
     - startup and wakeup at the four (incm, vocm) points, every node from 0 V in startup
     - Closed. The slowest start-up in the sign-off run is 496 ns (ss_cold (1.2, 0.8)),
       and the forced start-up of L3 recovers in at most 531 ns.
   * - R8
     - A plain common-mode pair leaves the output average about 5.6 mV off VOCM.
     - Blocks function
     - A slow integrating path gives the common-mode loop a DC gain of 24 to 38 ahead of
       the CMC line, beside a fast path that sets the loop gain near crossover.
     - function, mean term printed apart
     - Closed with L10. The slow path's gain is 114 to 130 at ss_cold, and the mean term is
       at most 1.25 mV (ff_hot (1.2, 1.0)) in the sign-off run, within the function row.
   * - R9
     - The bandwidth formula ignored the output stage's low gain into RF and RG.
     - Costs margin on bandwidth and model agreement
     - Cc sized against Ceff. The output stage's gain into its load is about 11 with
       250 uA class-AB quiescent current, so Ceff is about 1.1 Cc.
     - ac, and later the model at every corner
     - Closed for the transistors. The lowest bandwidth in the sign-off run is 30.1 MHz
       (ss_hot) and 40.3 MHz at tt. The model is not built.
   * - R10
     - A crossover chosen at tt leaves 45 deg at ff_cold, and the fold-node pole was not
       budgeted.
     - Costs margin on phase margin
     - The Miller capacitors and nulling resistor were sized with the transconductance of
       ff_cold in the single-channel testbench, where the margin is 84 deg.
     - loop at the four (incm, vocm) points, every crossover printed
     - Closed. The lowest margin in the sign-off run is 53.7 deg (common mode, ss_cold
       (0.7, 0.8)); the differential loops keep 54.8 deg or more (ff_cold).
   * - R11
     - The power budget counted the tail current twice.
     - Cosmetic
     - Corrected in the budget.
     - power at tt
     - Closed. 4.44 mW at tt in the sign-off run.
   * - S1
     - With standard-threshold PMOS at ss_cold and 1.71 V, the floating class-AB control
       has no headroom. ABP must sit two PMOS gate-source voltages below VDD, and HP and
       HN need more than the supply.
     - Blocks bandwidth and phase margin at ss_cold
     - Low-threshold devices in the output stage, the floating control, the PMOS cascode
       and their bias replicas. The floating PMOS leaked 2 uA at ff_hot in power-down, so
       an NMOS switch opens its drain there. The PMOS cascode is 1 um long, because its
       leakage into the tails was the largest power-down current.
     - The project's own row class_ab_idle, the smaller output-device current at rest
       at every corner, at least 100 uA; pdcurrent at ff_hot
     - Closed with L4 and L5. class_ab_idle gives 186 uA at worst (ss_cold) in the
       sign-off run, and pd_current 2.42 uA.
   * - L1
     - ``compose`` over measured values reads a negative value as a minus sign, so function
       printed 4.91 mV where the largest error was 1.64 mV and ac printed gain_min 0.79
       where every gain was 0.974.
     - Falsifies function and gain figures
     - No worst is picked inside ngspice. function, range and ac print every error, gain
       error and -3 dB point under the row's figure name, and signoff judges each one. Each
       post script that picks a worst has a test with mixed signs in both orders.
     - function, ac, range; tests/test_harmonics.py and tests/test_loopgain.py
     - Closed. 35 tests pass. The mean error of 1.42 mV read at ss_cold (0.7, 1.0) was this
       fault, the sum of -0.627 and -0.605 mV.
   * - L2
     - The gain followed the common modes (0.973 to 1.031 over the box) because the quads'
       bodies sat at VSS while their sources sat up to 0.2 V apart; function missed at
       ss_cold.
     - Blocks function
     - Each pair in its own p-well in deep n-well with its body on its sources, and a VDD
       port on floquad_input for the well. Larger self-cascode tails were tried three times
       and cost common-mode margin at the knee of the tails (doc/notes.md), so the landed
       tails are kept.
     - The own row gain_error (at most 2 %), every corner and point; function
     - Closed at 2 %. The sign-off run gives 1.58 % at worst (ss_hot (1.2, 0.8)) and
       function 3.45 mV. The 1 % aim is not met and needs tails with more headroom than
       incm 0.7 V leaves.
   * - L3
     - The operating point needed gmin stepping, ``itl1=1000`` and in 73 of 355 runs the
       transient fallback; the hold had a second stable state with the outputs 0.57 V high.
     - Blocks start-up and trust in every figure
     - ``itl1`` removed. The hold replaced by a clamp that cannot latch, and later by a tie
       of the slow node while the fast path is cut off (L9). A testbench starts the macro
       with its outputs and the common-mode loop's nodes forced to either rail.
     - The own row recovery (at most 1000 ns), every corner and point
     - Closed for the second state: recovery is 531 ns at worst in the sign-off run. The
       fallback remains, see L11.
   * - L4, L5
     - At ss_cold (0.7, 0.8) ABP sat 79 mV above VSS with its sink in triode, the output
       devices idled at 145 to 189 uA, and the common-mode margin was 48.1 deg.
     - Costs margin on phase margin and class_ab_idle
     - The floating PMOS and its replicas each in their own n-well with the body on the
       source. The loop testbench prints the gain margin beside each phase margin.
     - function prints ABP; loop; class_ab_idle
     - Closed. ABP sits at 190 mV at ss_cold in the sign-off run, class_ab_idle is 186 uA,
       and the common-mode margin 53.7 deg with 14 dB of gain margin (55 deg aimed at on
       the schematic, 56.1 deg there).
   * - L6
     - The closed-loop response held a shelf near 0.7 from 60 to 130 MHz, so its -3 dB
       point was not the loop's.
     - Costs margin on model agreement
     - Each direct gate sees its pin through a replica of the tap (four 2 kohm segments to
       G). The nulling resistor went from 1.2 to 0.65 kohm, which moves the loop's zero
       from about 70 to 180 MHz at ss_cold. The larger Miller capacitors of C1 complete it.
     - ac against T/(1+T) from loop's return ratio at the same corner and point
     - Closed. In the sign-off run the -3 dB point lies within 7.5 % of T/(1+T) at every
       corner and point: tt (0.7, 0.8) 40.6 against 40.3 MHz, ss_cold (0.7, 1.0) 43.2
       against 40.2, ss_hot (0.7, 0.8) 30.2 against 29.4, ff_cold (1.2, 1.0) 53.8 against
       55.0, ff_hot (1.2, 1.0) 36.7 against 38.0 MHz. T/(1+T) was computed from each loop
       run's tables with bench/loopgain.py's return ratio, outside CI.
   * - L7
     - A 100 mV single-wire step settled three times slower than a small one.
     - Informative
     - None within this input stage. function prints the 1 % settling of a 10 mV and a 100
       mV step, and the README states them with the linear range.
     - function
     - Stated: at most 42 ns for 10 mV in the release run. A 100 mV step ends on a tail of
       a few percent of the step and takes more than 80 ns at ss_cold.
   * - L8
     - The six pairs' 3 sigma offset spread from 6.6 to 8.3 mV, worst at ss_hot.
     - Blocks offset
     - Contributors found group by group (doc/notes.md). Input devices doubled to 180/1 and
       fold sources enlarged to 78/3 at the same W/L; larger input devices missed wake-up.
     - offset, 30 seeds, every corner
     - Closed. 6.27 mV at worst in the sign-off run (pair 1-3, ss_hot).
   * - L9
     - Without the hold a finite-gain slow path rails as the integrator did and wakes in
       about 350 ns.
     - Blocks wakeup
     - A clamp of the slow node with no positive feedback, then a tie of the slow node to
       its mirror diode while the fast path carries less than about 40 % of its balance
       current, which is open at balance.
     - wakeup at every corner and point, the slow node's settling printed
     - Closed. 291.7 ns at worst in the sign-off run.
   * - L10
     - A slow-path gain of 20 leaves the output mean 1.7 to 2.7 mV off VOCM at ss_cold.
     - Costs margin on function
     - Low-threshold slow loads and drivers.
     - loop prints slow_gain; function prints mean_mv
     - Closed at ss_cold, with a gain of 114 to 130. The narrower slow loads of L9 leave
       the mean 1.25 mV off at ff_hot (1.2, 1.0) in the sign-off run, beyond the 1 mV aimed
       at and within the function row.
   * - L11
     - The transient fallbacks had another cause than the hold.
     - Trust in every figure
     - The cause was traced to a state the search passes, with HP and HN floating while A
       collapses and the sinks are off (doc/notes.md). Three repairs were tried on hand
       copies, and keepers on HP and HN cleared ss_cold and tt before the wake-up tie was
       added, but not after.
     - The sign-off run's notes
     - Open. 123 of 419 runs on the extraction and 7 of 419 on the schematic fall back.
   * - L12
     - The body tie lowers gm1 by 5 to 7 %.
     - Costs margin on offset and bandwidth
     - Carried in the offset sizes of L8 and the bandwidth budget.
     - offset; ac at ss_hot
     - Closed. Offset 6.27 mV and bandwidth 30.1 MHz at ss_hot in the sign-off run.
   * - L13
     - The common-mode margin needs a pole-by-pole budget.
     - Costs margin on phase margin
     - Budget at ss_cold (0.7, 0.8) on the schematic: fast path 6.4 deg, slow-path lag zero
       at 2.95 MHz 14.0 deg, CMC node 5.9 deg, output pole and fold about 5 deg. A lag zero
       at 1.41 MHz gave 66 deg but missed wake-up, so 2.95 MHz is kept.
     - loop at ss_cold with gain margin
     - Closed at 45 deg, 53.7 deg in the sign-off run; the 1.5 MHz lag zero aimed at is not
       met.
   * - C1
     - At the review's point the common-mode margin at ss_cold (0.7, 0.8) was 45.35 deg on
       the extraction, and 44.86 deg with the p-well junction at the model's 106 fF instead
       of Magic's 68 fF. The doubled input devices of L8 then took the differential margin
       at ff_cold to 41 deg.
     - Blocks phase margin
     - Miller capacitors from 21 to 25 um squares. Magic's p-well junction runs about 1.5
       times under the model at the operating bias, which the margin must carry.
     - loop at every corner and point
     - Closed. 53.7 deg (common mode, ss_cold) and 54.8 deg (differential, ff_cold) in the
       sign-off run.
   * - C2
     - At ss_cold (0.7, 0.8) with two wires 50 mV above and two below the pin common mode,
       one direct pair's tail left the knee and the error reached 5.73 mV.
     - Blocks function within the stated range
     - The doubled input devices of L8 lower the pairs' gate-source voltage and give the
       tails about 20 mV more headroom. A testbench and an own row cover the case.
     - The own row range (at most 5 mV), every corner and point
     - Closed. 2.99 mV at worst in the sign-off run (ss_cold (1.2, 0.8)).
   * - C3
     - The closed-loop -3 dB point lay 15.6 % above T/(1+T) at ss_cold (0.7, 1.0).
     - Costs margin on model agreement
     - The larger Miller capacitors of C1 moved the crossover below the tails' lead term;
       the netlist comment no longer claims more than the runs show.
     - ac against loop, as L6
     - Closed with L6, 7.5 % at worst.
   * - C4
     - The gain follows each pair's own tails, which sat under their own wells up to 243 um
       from their partners', so a gradient of 1 mV/mm gives about 0.5 % on a pair's gain
       share (hand estimate).
     - Costs margin on gain error
     - The second tail row holds, under each slot, the unit of the mirror slot's pair, so
       each tail's centroid is the row's centre.
     - The drawing; no run, as the models carry no gradient
     - Drawn. DRC, LVS and quad_balance (0.80 %) pass in the sign-off run.
   * - C5
     - The nulling resistor's comment claimed differential margin it costs; the README
       still described the shelf and the old ports.
     - Documentation
     - Comments and README corrected.
     - Reading
     - Closed.
   * - M1
     - The common-mode loop has a zero from its fast path between 1.3 and 2.7 MHz, so two
       poles cannot describe it (rms log error 0.39 at tt).
     - Model
     - The common-mode loop is fitted with two poles and that zero, near its crossover.
     - model_fit row, every corner
     - Met in the release run (0.0997, ff_hot); open in the sign-off run at commit cf58a2c
       (0.155, ff_hot), see V2.
   * - M2
     - The pins pull on the drains with less lag than the outputs do, through the devices'
       gate-drain capacitance, so the closed loop is not the gain times T/(1+T).
     - Model
     - Each pull has its own first-order section in the model.
     - model_agreement row, every corner
     - Met, 8.61 % at worst (ss_cold), the sign-off run at commit cf58a2c.
   * - M3
     - The drains' capacitance at the fold nodes lowers the bandwidth by about 10 % at
       ff_cold, which a fold testbench without the input stage misses.
     - Model
     - The forward testbench loads the fold nodes with a second input stage.
     - model_agreement row at ff_cold
     - Met in the sign-off run at commit cf58a2c.
   * - M4
     - A shorted nulling resistor moves the model's bandwidth error by only 8.6 % at tt, so
       the bandwidth agreement alone would not show it.
     - Model
     - The fit error is its own row, and the shorted resistor is a planted fault.
     - model_fit row, fault nulling_resistor_shorted
     - Caught in the release run's fault check (fit error 0.135 to 0.159).
   * - M5
     - Near 200 MHz the transistors' closed-loop phase falls by about 150 deg, a pole pair
       that the model's two poles and two sections do not hold.
     - Minor
     - None. It lies a factor of 5 above the -3 dB point, where the response is more
       than 20 dB down.
     - The response plot of ``make plots`` (model against transistors at tt)
     - Open, recorded in the notes.
   * - V1
     - Wake-up holds only on the nominal die. With mismatch, ss_hot (0.7, 0.8) woke in up to
       362 ns and (1.2, 0.8) in about 329 ns at 3 sigma, because the tie releases the slow
       node at YS and the slow node's balance moves from die to die with the fast mirror's
       match (1.075 to 1.160 V over ten seeds at ss_hot).
     - Blocks wake-up
     - A second pair integrates into the slow node after the tie opens, timed from the tie's
       opening, with a resistor tail and its mirror gate pulled up when it stops. A replica
       preset of the slow node was tried first and read 298.3 ns at worst over 20 runs.
     - wakeup and the project's own wakeup_mismatch row (10 seeds at ss_hot, (0.7, 0.8) and
       (1.2, 0.8)); 30 seeds at ss_hot and ss_cold and all four points in ``make sweep``
     - Met in the sign-off run at cf58a2c: wakeup 188 ns at worst (tt (1.2, 0.8)), wakeup_mismatch 287 ns
       (ss_hot (1.2, 0.8), seed 6). Over 30 seeds (``make sweep`` at 92108b6) at most 287 ns at
       ss_hot and 232 ns at ss_cold; one run's slow node was still moving at the record's end.
   * - V2
     - A third of the extracted runs (123 of 419) reach their operating point only through
       ngspice's transient fallback. On the way down in gmin, A collapses onto the tails and
       only the solver's own conductance holds HP.
     - Simulator cost
     - A 20 uA supply into HP from a slice of the fold source with its own cascode, the sinks
       and floating pair a third wider; the slow node's tie acts only in a wake window, so it
       sets no floor on the sinks in the search, and senses the excursion with an
       undegenerated pair of its own.
     - The run logs of every testbench in the sign-off run
     - Closed: none of the 384 run logs of the sign-off run holds a transient fallback. The
       wider sinks raise the common-mode crossover, so model_fit is open (0.155).
   * - V3
     - The error model's offsets carried minus the macro's own: the forward testbench held its
       drains at the macro's operating point, which holds the die's closed-loop offset, and
       the formula subtracted it again (slope -1.29, correlation -0.77, 8.4 mV at 3 sigma).
     - Model
     - The drains sit at the mean pins and outputs, the blocks stand in the macro's order, each
       servo works on its output's distance from the outputs' average and is referred to the
       pins through their pull, and the input testbench takes its bias from the fixture.
     - ``test_planted_offset_comes_back_with_its_sign``; ``make model`` and the offset
       testbench over seeds 1 to 20 at tt, compared by ``model/records.py --offsets``
     - Slope 0.975 and correlation above 0.9999 over seeds 1 to 20 at tt (commit 92108b6); 3
       sigma 4.96 against 5.08 mV.
   * - V4
     - A clean clone's ``.ci/run`` took 31 min 52 s on 8 cores and 214 minutes of CPU, beyond
       what a 2-core machine finishes in 120 minutes.
     - CI
     - The operating point of V2, KLU in every deck outside .noise, transient windows no longer
       than each figure needs, and the project's own rows at the worst points of a recorded
       sweep.
     - ``time bash .ci/run`` on a clean clone, recorded in the README
     - 11 min 55 s on 8 cores and 73 minutes of CPU (commit cf58a2c).
   * - P1
     - With VDD at 0 and a live cable, each pin feeds its output through RG and RF into the
       output PMOS's drain junction and so into VDD. No row covered it.
     - Datasheet
     - The datasheet states the pins' current with VDD at 0.
     - ``bench/unpowered.spice`` at tt, in the datasheet's section on the unpowered pins
     - 303 uA a pin at 1.2 V through 50 ohm, 1.21 mA into VDD (one run at tt, extracted input
       stage).
   * - W1
     - A release within 1 us of PD rising found the wake window shut (586.5 ns).
     - Blocks wake-up
     - Window and timer cleared, NTAIL tied to IBIAS, in power-down.
     - wakeup_after_short_pd, its mismatch row
     - Met in the sign-off run at cc0a854: 245 and 289 ns.
