# Design failures

Each entry gives what failed, its cause and its fix. Entries stay when the fix is in, so that the
same slip is not made twice. Open entries say so.

## vtc

**Ring bias current at half its value.** IRING came out at 4.5 uA instead of 10 uA. Above about
14 um per finger the kit's model gives less current per width, so a single wide finger in the
mirror was weak. The mirror devices are now split into 2.86 um fingers, which keeps the current per
width constant across the mirror.

**Crossings 6.5 ns late.** The detector's input PMOS (4/1 um) put its gate charge on VX. It was cut
to 1.4/0.7 um and the trip was set again through its length.

**Late side moved by the early side.** Both detectors shared one NMOS starve line. The early side's
first stage kicked it and moved the late side's crossing by up to 230 ps, about 2 LSB. Each detector
now has its own line, and the interaction is 23 ps.

**Memory into the next conversion.** The detector starve lines, decoupled by a MIM capacitor and
8 um2 of gate, recovered too slowly and left 0.1 ns of memory. The MIM was removed and the gates cut
to 4 um2. The memory is now 6 ps.

**Dummy node above the trip.** The steering dummy sat at 0.95 V, above the trip, and left the
cascode 0.1 V. Its follower was moved into its own well with a long diode on its gate line, and the
dummy now sits at 0.77 V.

**Input switch too slow.** A 6/12 um transmission gate gave a 3.0 ns track time constant at
mid-scale at ss_cold. It is now 30/60 um, for 0.93 ns.

**Resonance on the cascode line.** The impedance of the IREF pin peaked at 130 MHz with a Q of
about 60. The vcas decoupling was raised to 1 pF, which brings the Q to about 4. The cause is
still open.

**Noise share 25 times too large.** The noise bench read onoise_total as a power, but it is an rms
voltage in this setup. It is squared before the shares are added.

**Offset estimate too low.** Six seeds in plain ngspice with only the MOS mismatch section gave a
sigma of 1.9 mV, but the 30 samples of signoff give 6.86 mV at tt. Three of the 30 samples sit near
-17 mV with TP about 1.2 ns late. Open.

**Bias loop with a zero-current state.** The feed of the NMOS bias line was cascoded by vcas, which
is itself set by that line, so the bias had a stable state with no current. With the supply ramped
from zero in 5 ns the channel did not convert for the first 250 ns: the decoupling of IREF and vcas
to VDD held them near VDD, and only the 5 uA reference and a 1 uA sink pulled them down. The feed
cascode was removed, so the bias follows from IREF alone. The bias still takes about 100 ns to settle
after a fast supply ramp.

## gro

**Ring too slow with small input devices.** The starve NMOS stayed in triode at a VDS of 0.12 V. One
header and one footer are now shared by the two inverters of a stage, and the input and enable
devices are wider.

**Hold pair fighting the drive.** The cross-coupled pair took 18 uA from the starved inverters. It now
has its own tail devices, biased from the starve lines at about a tenth of their current.

**Held phases drifting.** After EN fell, the floating shared rails of a stage shared charge onto the
held phases, and the weak tails of the hold pair restored them slowly or not at all. The drift was
up to 260 mV and latch words came out at the wrong position. The tails are now switched fully on
while EN is low, and the drift is 0.4 mV.

**Supply sensitivity made worse by the resistor share.** The current-starved inverters are not
current limited, because the starve devices sit in triode behind the input and enable devices, so
the period falls with VDD at a fixed starve current. Adding the rppd share made it worse (about
-2.9% for 20 mV). The share is now taken off the PMOS line, which gives 2.4% at tt against the 1%
target. Open, together with the 2.9 ns period at ss_cold, which has the same cause.

## tdc_gate

**Name clash in the netlist.** The NOR2 named en and the EN driver both gave the device name xnenb.
The driver was renamed.

**EN late and uneven.** Four NOR2 stages with 2 um series PMOS give about 400 ps from TP or TN to EN
and a 15 ps mismatch between them, and the half-stage delay with the extra inverter extends EN by
100 to 125 ps instead of 50 ps. Open.

## clkgen

**LAT and DONE inverted.** Both were buffered through two inverters from their taps, so they rose
after the rising edge of CLK instead of after the falling edge. The latches captured a running ring
and the logic a cleared one, which gave words of 512 and 1023. Each now has three inverters.

**Window width wrong by 51 ps.** Measured with ngspice's default trapezoidal step control, the WIN
width differed from the CLK high time by 51 ps, against 4.5 ps with a 20 ps step limit. The first cut
then ran every simulation with method=gear and reltol=1e-4, which made a conversion cost 80 to 90 s.
The XSPICE bridges already cut trtol to 1 in every whole-channel deck, so the default trapezoidal
method with reltol=1e-3 and the 0.1 ns step limit of the benches keeps the window within 4 ps and
the crossing difference within 1 ps of the gear 1e-4 run.

**Switch drivers too weak.** The wide input switches of the vtc load PHI with about 140 fF and PHI_B
with about 280 fF. The drivers were enlarged, and PHI_B now has its own buffer.

**Delay chain a third of the channel.** The first cut took every event from a chain of 16
two-inverter steps with a dummy inverter on each node, 200 of the channel's 650 devices, and every
CLK edge ran through all of them. The events after the rising edge and the window now come from four
long-gate inverters, and the events after the falling edge from five inverters that each delay only
the falling CLK edge, through one long device, and pass the rising edge in a gate delay. clkgen has
74 devices and the test flop, against 244.

**Window width with unequal chain loads.** In the new chain the long-gate inverters pulled up about
35% slower than they pulled down, and the first one-edge stage on a chain node slowed only its rising
edge through Miller coupling, so WIN came out 39 ps narrower than CLK. The chain pmos is now 3.3
times the nmos, the side loads hang on two tap inverters on neighbouring nodes, where their effects
cancel, and the WIN driver's nmos is wider. The error is 4.9, 2.6 and 0.3 ps at tt, ss_cold and
ff_hot (clkgen_block). The block bench sets trtol=1, as the bridges do in the whole-channel decks,
because with the default of 7 the error at ff_hot was 17 ps.

## Logic and co-simulation

**Counters counting twice.** With a threshold band on the input bridges, every edge passed through an
unknown state, which the logic simulator takes as two rising edges. Both thresholds are now at VDD/2.

**Reset never applied.** The co-simulation passes an input on only when it changes, so a RST_N low
from t=0 reset nothing and the first word was unknown. Every bench now takes RST_N low after t=0.

**Relative path to the logic image.** ngspice runs in the run folder, so a relative path failed. The
cell names the image through $ROOT.

**Deadlock of the Icarus bridge.** One run of about twenty stopped for good with no CPU time: the
main thread of ngspice and the threads of the Icarus bridge (ivlng) all waited on condition
variables. The race is in the bridge, not in the logic, and it struck at random (two copies of the
same deck ran through). The logic is now a Verilator library, which d_cosim calls without threads.
The Icarus tests of the RTL stay in Icarus.

**Operating point at the corners.** The operating point of the whole channel failed at ss_cold and
ff_hot after gmin and source stepping, and a 1 Tohm shunt on every node (rshunt=1e12) let it
converge by source stepping. The shunt is gone from every deck. Without it the channel converges at
tt by plain Newton and at ff_hot by gmin stepping, but not at ss_cold. At 0 C even the latches or
tdc_gate with the kit buffers alone need the transient operating point, the channel without the
co-simulated logic converges only with ten times the default gmin, and with the logic it fails
with any gmin and with the shunt. The present clkgen makes the difference, because the first-cut
clkgen with the shunt converges by gmin stepping in the same deck. At ff_hot the convert circuit
converges by gmin stepping for mismatch samples 1 to 3 and with a 400 mV over-range input. The
testmode deck at ff_hot and
the power deck at tt also fail without a shunt, so both keep their 10 Gohm shunt with gmin stepping
from the start. Open.

**Bridge levels fixed at the typical supply.** The output bridge drove DOUT to 1.2 V and the input
bridges switched at 0.6 V at every corner, so DOUT sat 120 mV above VDD at ss_cold. Both now take the
corner's supply, and DOUT is 1.08 V high at ss_cold (logic_cosim).

**First words gated on the wrong edge of RING_RST.** With RING_RST high during reset, the first judged
word would have been 0. The enabling flop now sets on the falling edge of RING_RST.

**Synthesis.** The kit has no flip-flop without a reset, so dfflibmap left such flops unmapped. They are
legalised to a flop with its reset tied inactive. A false undriven DOUT from check -assert went away
once the Liberty cells were read as black boxes.

## Benches

**Operating point of the power bench.** With the logic as sg13g2 transistors and the bias loop of the
vtc still in place, the operating point failed after gmin and source stepping. Without the loop it
converges by source stepping. Starting from zero (uic) is no way round it, because the decoupling
capacitors then start with no voltage across them and hold the bias lines at VDD for hundreds of ns.

**Second transient with the co-simulation.** After `reset` the co-simulated logic reloaded with no
ports, so the second run of the step bench had no logic. The step bench runs one transient, stops
after the reference conversions, places the step on VDD with alter and resumes.

**One fixture for the whole-channel benches.** convert, sweep, step, testmode and power repeated the
supply, IREF, the clock through 100 ohm, the reset after t=0 and the bus loads. They now include
benches/channel_fixture.spice and keep only their input levels, TEST and the dut. Its supply is a
PWL source at a constant level, so that the step bench can alter it. The testmode bench now also
drives its inputs through 500 ohm.

**CPU time of a conversion.** A conversion cost 80 to 90 s at tt with method=gear and reltol=1e-4.
Nearly all of it was device evaluation (about 88% of the analysis time, 7.7 ms an iteration), so the
cost follows the device count times the iterations. Over the first 160 ns of a +FS/2 deck at tt the
clkgen with 136 fewer devices took 66 s, and reltol=1e-3 took 41 s with the trapezoidal method and
45 s with gear, with the crossing difference within 2 ps and the EN and WIN widths within 4 ps of
the gear 1e-4 run. Raising the 0.1 ns step limit to 0.2 or 0.4 ns moved the crossing difference by
5 and 15 ps, and trtol=7 (xtrtol) moved the EN width by 22 ps and WIN by up to 18 ps, so both stay.

**Power bench stopped on a clkgen node.** With the trapezoidal method the power deck, which has no
XSPICE bridges and so keeps trtol at 7, stopped at 219 ns with a timestep too small on the first
node of the clkgen chain. The power deck runs with method=gear.

**Comparisons in .control.** In ngspice control lines `>` redirects output, so `let x = a > b` wrote
a file. Comparisons use gt and lt.

**Ring period measured past the window.** At ss_cold the ring period is 2.2 ns, so the 25 cycles of
the test-mode bench and the 10 cycles of the step bench ran past the end of the ring's run and
printed 4.2 ns and 10 ns. They now measure 18 and 5 cycles.

**Bench lengths.** The test-mode bench stopped at 430 ns, before the word of its third window, and the
first step bench before the word of its last conversion. Each bench now runs to 20 ns after the
edge that shows its last word.
