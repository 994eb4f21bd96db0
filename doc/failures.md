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

**Resonance on the bias lines.** The impedance of the IREF pin peaked at 130 MHz with a Q of about
60, and 4 after 1 pF more on vcas. The master was cascoded by vcas, and vcas comes from nbias, which
the master's own gate sets, so the three lines formed a loop. The master is now a plain diode,
5% narrower per unit because it sees about 0.4 V more drain voltage than the cascoded mirrors. The
lines are now fed forward only, and vtc_bias shows no peaking on IREF, vcas or nbias at tt, ss_cold
and ff_hot.

**Noise share 25 times too large.** The noise bench read onoise_total as a power, but it is an rms
voltage in this setup. It is squared before the shares are added.

**Offset estimate too low.** Six seeds in plain ngspice with only the MOS mismatch section gave a
sigma of 1.9 mV, but the 30 samples of signoff give 6 to 7 mV at tt. The kit also draws absolute
width and length errors, which the six seeds left out.

**Offset gain folded by the late side.** Over 30 samples the fitted gain of the offset bench ran from
59 to 90 ps/mV, and the samples with the largest skew read largest. The detector's edge left the
vtc about 1 ns long, and tdc_gate's input kick, when the other side had fired, stalled the late
side's first stage by up to 90 ps. A vtc loaded by capacitors alone showed 3 ps. Two inverters now
buffer each detector output, and the late side moves by at most 10 ps.

**Offset set by the starve lines.** With the folding gone the sigma read 7.8 mV. Runs with mismatch
on one group at a time put 4 mV on the detector load and its starve line (1u/4u NMOS at gm/id about
10, one 1 uA feed unit), 2 mV on the detector PMOS and 1.5 mV on the inverters. The load and the
starve diode are now 1u/12u, the feed has four units of area for one of current, and the detector
PMOS is 2.8u/0.7u.

**Bow at ss_cold from the ramp start.** The 17-level sweep of vtc_sweep bowed 530 ps at ss_cold and
4 ps at tt. At -FS the early side started only 50 mV under the trip, inside the range where the
detector's first stage already moves, and the jump of VX at the ramp start had kicked det above VDD.
The detector PMOS was widened, which moves the trip about 45 mV towards VDD, and det is held at VDD
until 300 ps after the ramp start. The bow is 8 ps at ss_cold. The latest crossing at ff_hot is now
36.9 ns against 30 ns, and the ramp's cascode is close to triode near the trip at ff_hot, because
the trip moves 160 mV between ss_cold and ff_hot. Open.

**Cascode drain tied to TP.** In the side subcircuit the cascode drain was named out, which SPICE
reads as the port OUT, so the ramp ran into the detector output and never crossed. Internal nodes
of a subcircuit must not share a name with a port in any case.

**Bias kick at the ramp start.** The cascode drains jump from the dummy level to VX at the ramp
start, and through the sources' gate-drain capacitance this moves IREF by 69 uV at tt and 110 uV at
ss_cold. The lines settle without ringing, but IREF stays outside 50 uV (0.1% of ramp current) for
5.3 ns at tt and 8.5 ns at ss_cold against 5 ns. Open.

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
width differed from the CLK high time by 51 ps, against 4.5 ps with a 20 ps step limit. Every
simulation now runs with method=gear and reltol=1e-4 (6 ps).

**Switch drivers too weak.** The wide input switches of the vtc load PHI with about 140 fF and PHI_B
with about 280 fF. The drivers were enlarged, and PHI_B now has its own buffer.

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
ff_hot after gmin and source stepping. With a 1 Tohm shunt on every node (rshunt=1e12, 1 pA at 1 V)
it converges by source stepping.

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

**Comparisons in .control.** In ngspice control lines `>` redirects output, so `let x = a > b` wrote
a file. Comparisons use gt and lt.

**Ring period measured past the window.** At ss_cold the ring period is 2.2 ns, so the 25 cycles of
the test-mode bench and the 10 cycles of the step bench ran past the end of the ring's run and
printed 4.2 ns and 10 ns. They now measure 18 and 5 cycles.

**Bench lengths.** The test-mode bench stopped at 430 ns, before the word of its third window, and the
first step bench before the word of its last conversion. Each bench now runs to 20 ns after the
edge that shows its last word.
