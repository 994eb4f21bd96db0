Design review
=============

The plan of the channel was reviewed before design work started. Each fault below was shown with a
failing case and fixed in the plan, and the table gives the part of the design that carries the fix
and the run that covers it. Where the covering part is not built yet, the row of signoff/pending
that holds it is named instead. R13 was found in a second reading of the plan and is fixed in the
logic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In test mode the window rose 0.7 ns after CLK and fell with CLK, so the ring ran 49.3 ns and
       the count came out 5 to 8 codes short. Moving only the falling edge made LAT capture a
       running ring.
     - blocks test_mode
     - Both WIN edges come from one tap of the clkgen delay chain. LAT, DONE and the end of
       conversion follow WIN from later taps of the same chain. EN falls half a stage delay after
       WIN in test mode.
     - testmode bench (row test_mode, three windows, EN width printed); clkgen_block prints the
       window width error
   * - R2
     - A ring phase carried from one conversion to the next makes each code the difference of two
       truncated readings, which costs about 1.4 dB of SNDR.
     - costs sndr margin
     - RING_RST holds the ring in its start state and clears both counters from 55 ns until 0.3 ns
       after the next rising edge of CLK.
     - logic bench (row logic_bench) counts from cleared counters; the model bench gives rows sndr
       and sndr_stretch
   * - R3
     - After its crossing, the early side's source left saturation and kicked the gate line that it
       shares with the late side, bowing both ends of the transfer curve by 2 to 3 LSB.
     - can block agreement
     - In vtc each side's current is steered into a dummy node near the trip level after its own
       crossing, so both sources stay saturated until the ramp ends.
     - sweep bench prints endpoint_error_codes and compares the model's sweep (row agreement)
   * - R4
     - A StrongARM sign arbiter armed for tens of ns leaks enough to decide on its own mismatch.
     - can block function
     - The arbiter in tdc_gate is a cross-coupled NAND mutex with a metastability filter.
     - convert bench with the -2 and +2 LSB levels (rows function_tt and function); the ff_hot
       mismatch run of these levels is not built yet
   * - R5
     - Decoupling the ring's starve lines froze their supply-proportional share during a step, and
       the ring kept its uncompensated supply sensitivity for about 18 ns.
     - blocks supply_step at ss_cold
     - The starve lines in gro are not decoupled. A kit poly resistor across the supply sets a
       current that is taken off the PMOS starve line, because the first-cut stages speed up with
       VDD at a fixed starve current. The first cut still misses the 1% target.
     - step bench prints ring_period_change_pct beside shift_pct (row supply_step); gro_block prints
       step_period_change_pct
   * - R6
     - With the trip at 0.40 V the -FS input crossed 1.2 ns after the ramp start at ss_cold, and at
       0.30 V the source stack had no headroom at ff_hot.
     - costs noise and range margin
     - Trip 0.36 V below VDD at tt, sources in weak to moderate inversion, C_S 500 fF with a 7 uA
       ramp.
     - noise bench prints each share (row noise); convert bench prints the earliest and latest
       crossing times
   * - R7
     - The logic's power at the ring rate was budgeted at 30 uW, where the cell energies give about
       90 uW.
     - costs power margin
     - Logic budget 90 uW, total 179 uW.
     - power bench, with the logic as sg13g2 transistors, prints logic_power_uw (row power)
   * - R8
     - A write from the CLK domain into the ring domain is timed against the nearest ph0 edge and
       fails setup at both library corners.
     - blocks the flow rows
     - The only write into the ring domain is the RING_RST clear, released while the ring is held.
       CLK, DONE and RING_RST are asynchronous to PH0 and PH3.
     - flow bench, with RING_RST, CLK and DONE in one asynchronous group against the ring clocks
       and the reason beside each exception in flow/adc_logic.sdc (rows flow_*)
   * - R9
     - ph0 and ph6 freeze together, so one counter on ph0 and one on ph6 can both see a half edge.
     - costs sndr
     - Counter B counts ph3. The logic takes the counter whose edges are at least 1.5 positions
       from the captured phase.
     - logic bench stops the model's ring in mid-edge of PH0's and PH3's stages (row logic_bench)
   * - R10
     - TEST applied at the capture edge turned the window before a mode change into the wrong
       format, a full-scale spike in the receive data.
     - wrong word at each mode change
     - TEST is registered into TEST_Q by a kit flip-flop at the rising edge of CLK that opens the
       window, and the logic captures TEST_Q with the phase state at DONE.
     - logic bench toggles TEST between windows and checks every word against its own window
   * - R11
     - A ring in a three-wave mode counts about 1500 phases, which wrap to a plausible test word.
     - a bad part passes test
     - The counters are seven bits with a sticky overflow, the test word saturates at 1023, and a
       phase state that is not a thermometer code with one boundary gives 1023.
     - logic bench runs the model with a three-wave ring and with stuck latches (row logic_bench)
   * - R12
     - The power bench with the logic as transistors is the longest single run of CI.
     - costs CI time
     - Power is averaged over two conversions after one that is not judged.
     - CPU time of every bench and the wall time of CI are recorded in the README
   * - R13
     - The ring stops near position 6, where ph0 is falling. Its buffer has just crossed the
       threshold when the hold pair pulls ph0 back high, so counter A sees a second rising edge
       and the code is 12 high. The rule of R9 allowed counter A there because only its rising
       edge was considered.
     - costs sndr, about 1% of conversions
     - Both edges of a counted phase are avoided: counter A is used where the captured position F
       mod 6 is 2, 3 or 4, and counter B where it is 5, 0 or 1.
     - logic bench stops the model's ring in mid-edge on the rising and the falling edge of PH0 and
       PH3, with the counter catching a runt edge or not and the latch taking either side (row
       logic_bench); the rebounding phase in a transistor run is not built yet

The first whole-channel cut was reviewed once it converted at every corner, with its netlists, its
figures from CI and a few runs on its decks. The faults below were found there. The table gives
the fix that is in the design now and the run that shows it; where the fix does not yet meet its
target, the row of signoff/pending that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The ring's headers and footers were minimum-length switches, so the stage delay followed
       device strength and VDD. The period was 1.52, 2.23 and 1.15 ns at tt, ss_cold and ff_hot,
       and a 20 mV step moved it by 3.9% at ss_cold.
     - blocks span and supply_step
     - gro is one stage subcircuit placed six times, with long-L header and footer mirrors of
       IRING and a kit poly resistor share. At ss_cold the header and footer still keep only about
       0.09 V during an edge, so the period follows VDD through the input devices.
     - gro_block prints the period and the period change after a step up and a step down; rows
       span and supply_step; supply_step is in signoff/pending
   * - R15
     - EN stayed high 127 ps past the window against half a stage delay of about 64 ps, and the
       test-mode count was 1.09 to 1.32 codes off.
     - blocks test_mode
     - The half-stage delay in tdc_gate is a starved inverter on the ring's own IRING and VBP
       lines, placed on the second crossing and on WIN. The start of the ring kicks both lines, so
       the period drifts by up to 6.4% across the window; the bench takes the period as the mean
       over the window. A 2 pF decoupling of each line fixed the drift but cost the power deck its
       operating point and was taken out. EN extends 21 to 27 ps against half stages of 44 to 63 ps.
     - gate_block prints the extension in stage delays, gate_count the count and the drift of a
       50 ns window, and the testmode bench half_stage_ps beside en_extra_max_ps; row test_mode;
       the drift and the short extension are listed in signoff/pending
   * - R16
     - Three of 30 offset samples sat near -17 mV with TP 1.2 ns late.
     - costs offset margin
     - The slow detector edge let tdc_gate's input kick stall the late side's detector. Each
       detector is now buffered by two inverters, and the starve lines and the detector PMOS were
       enlarged for matching.
     - row offset over 30 samples, each sample's figure in its run folder
   * - R17
     - The 17-level sweep was 1.1 codes from its end-point line at tt and 3.3 at ss_cold.
     - blocks agreement
     - The early side started inside the detector's active range and the VX jump at the ramp
       start kicked the detector. The trip sits closer to VDD and the detector output is held at
       VDD for 300 ps after the ramp start.
     - vtc_sweep prints the bow in ps; the sweep bench prints bow_codes (row bow, at most 0.5 code)
   * - R18
     - The IREF line peaked with a Q of 60 at 130 MHz through the loop IREF, nbias, vcas and the
       master's cascode.
     - latent, ringing inside the crossing window
     - The master is a plain diode, so the loop is open.
     - vtc_bias (rows bias_peaking_iref and bias_peaking_vcas, at most 1.15, a Q of 1); it also
       prints the settling of IREF after the ramp start, which is 5 to 9 ns against 5 ns
   * - R19
     - The operating point needed a shunt on every node and still failed at ff_hot.
     - blocks runs at corners and samples
     - The latches are precharged and cleared by RING_RST while CLK is low, LAT is a pulse, the
       benches hold RST_N low at t=0 and the capture registers of the logic have a reset. The
       stacks of the vtc NOR and of two clkgen gates have the device that conducts at rest next to
       the rail, and TEST_Q comes from a flop of the clkgen's own whose nodes are all driven during
       reset. The six hold latches of the ring are bistable until RING_RST overpowers them, and gmin
       and source stepping failed at that fold, so the whole-channel fixture gives the twelve phases
       their reset state as the initial condition. No node carries a shunt. nbot of ring stage 0
       keeps a state set by leakage, because a reset device on it pulls against the hold pair.
     - every bench of signoff/adc.toml at the three corners and the 30 offset samples at each,
       without a shunt; failures entry
   * - R20
     - A conversion cost 80 to 90 s of CPU and CI took 45 minutes.
     - blocks landing later
     - clkgen has 108 devices in place of 244, and the decks run the trapezoidal method at a
       relative tolerance of 1e-3, which moves crossings by under 1 ps and the window by 4 ps. A
       step limit above 0.1 ns halves the time of a conversion but moves the bow by 0.13 code, so
       the limit stays. On the extracted core a conversion still takes 60 to 70 s, and CI is over
       its 30 minutes (signoff/pending, ci-budget).
     - CPU time of every bench and CI's wall time in the README
   * - R21
     - The logic's output bridge drove DOUT to 1.2 V at every corner.
     - wrong load current at corners
     - The bridge levels are set from the corner's supply.
     - logic_cosim at ss_cold
   * - R22
     - A ring on its own rail leaves its source in triode at ss_cold or costs too much power.
     - blocks power or supply_step
     - The ring runs from VDD with a poly resistor share.
     - gro_block at the three corners; rows power, span and supply_step
   * - R23
     - Six stages in ring order give a long wrap-around wire and about 4 fF on each phase.
     - can block span extracted
     - The drawn ring places one stage cell in the order 0, 5, 1, 4, 2, 3 with every other cell
       mirrored and each phase's dummy inside its stage. Its phases still carry 5.1 to 6.8 fF of
       extracted wire, so the inputs and enables are 1.8 times and the starve devices 1.15 times
       their former width, which puts the drawn ring's period at 1.02 to 1.48 ns.
     - gro_block on the extracted ring (row period of signoff/gro.toml); span on the extracted core
   * - R24
     - At 40 s a conversion the benches alone passed the CI budget.
     - blocks the CI budget
     - As R20.
     - CPU table in the README
   * - R25
     - The end-point line of integer codes carries up to 1 code of rounding.
     - the own row would not guard agreement
     - The bow is taken from the unrounded crossing-time differences over the ring LSB of the
       same run; the integer distance is printed without a limit.
     - sweep bench, row bow
   * - R26
     - Wire estimates of nets between blocks sat inside the blocks and would be lost with a drawn
       block's estimates.
     - hides a span failure
     - The estimates of PH0 to PH11, EN, EN_B, IRING and VBP are in adc_front. The drawn vtc and
       gro carry only their extracted wire, and their schematics have no estimates of their own.
     - span and test_mode on the extracted core
   * - R27
     - Intervals under 1.25 to 2.25 stages read 0, and the test-mode count truncated at ss_cold.
     - missing codes at zero
     - Start and stop meet only in the EN and EN_B output gates; WIN clears the window's stop by
       itself.
     - rows centre and test_mode
   * - R28
     - The test-mode count range failed at ff, 0 C, 1.32 V; the supply step had no moment; start-up
       settling was unstated.
     - misleads test and integration
     - Range names its corners, step its moment; Integration says to discard the first words.
     - datasheet
   * - R29
     - The ring's twelve inverters form one even loop, which falls into its static state at ff, 0 C,
       1.32 V; some stops stay unresolved for over 2 ns.
     - wrong words at a crossed corner
     - Open: wider running tails run the ring but wait for a hold that resolves every stop.
     - ring_start and hold_sweep (make ring-trials); pending crossed-corners and hold-resolution
   * - R30
     - The SR latch loaded the latch's regeneration nodes according to the state it held, so at
       ff_hot and at ff, 0 C, 1.32 V the latch repeated its last decision on 5 mV.
     - misreads a phase held near mid-rail
     - An inverter on each regeneration node ahead of a NOR SR latch.
     - latch_block at the locked and the crossed corners; pending latch-mid-supply
