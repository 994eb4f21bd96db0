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

**Layout first runs.** The first DRC run of layout/vtc.py found off-grid capacitor placements (half
of 9.075 um is off the 5 nm grid), lone Metal3 and Metal4 pads under the minimum area, PMOS more than
20 um from a well tie inside a ten-finger mirror (LU.a) and TopMetal1 notches. LVS found the
decoupling capacitors unconnected, because the larger PCells start their TopMetal1 plate further in
than the 125 fF unit. Placements are now snapped to the grid, pads are at least 0.6 um long, a tie
goes in before any device that would lie over 15 um from one, and the TopMetal1 tabs reach 1 um into
the plate.

**Both arrays merged in LVS.** With the array's rows led into one channel between them, the stubs of
the row above and the row below landed at the same x and joined the two sides' plates. The plates led
up now leave 1.5 um off the middle of the unit, and the bottom-plate tabs 3 um.

**Extracted vtc slow and unbalanced.** The first layout, with every trunk at the block's left edge,
put 108 and 170 fF of wire on the two sides' VX. An uncommitted second version, with trunks near their
pins, still put about 62 fF on VX and 10 to 12 fF on det, and in vtc_block at tt on its extraction the
crossings came 15 ns late and the two sides tripped 24 mV apart, because the second side's detector
carried more wire. The causes were long tracks, a VX track running beside PHR for 80 um, the array's
channels under the plates of the row below, and the dummies' VSS tracks in every array channel. Nets
that stay inside a block are now wired in the block's own channel, so both copies are wired alike.
Each trunk is placed near its pins and the second side's trunks mirror the first's. The switches of
VX and the steering sit at the inner end of each side, the dummies are joined in rings tied to VSS
once, and VX, TP, TN, the bias lines and the source outputs get an empty track beside them. At layout
commit 5f13312 VX carries about 35 fF of wire and det 8 fF, and in vtc_block at tt the sides trip
3 mV apart. The crossings were then still about 6.5 ns later than on the schematic with estimated
loads at tt, mostly from the wire on det, which the 1 uA starve current charges (next entry).

**Detector slow on the extracted vtc.** At layout commit 5f13312 det carried 8.4 fF of wire against
the 1 fF estimate. The detector's NMOS row stood under the channel of the whole block, so det climbed
17 um of Metal2 across that channel to reach the detector's PMOS. The detector's NMOS row now sits
above the block's NMOS channel, directly under the detector's own channel, and the PMOS rows moved
up 4 um to make room. det carries 4.0 and 4.1 fF of wire on the two sides (layout commit 3f857c3),
and in vtc_block at tt the crossings come at 36.6 and 18.6 ns against 39.3 and 21.3 ns before. In
the whole channel's convert the latest crossing comes 38.0 ns after the clock at tt (40.7 ns before)
and 36.2 ns at ss_cold, with no bad code at either corner. The
rest of det's wire is the Metal2 from the PMOS drains, which leave at the top of the devices, over
the detector PMOS to the channel under them. Open: the crossings are still 3.7 ns later than on the
schematic. The trip, 0.303 V below VDD against 0.319 V, accounts for about 1.2 ns of it at the
slope of 13.85 mV/ns. VX still carries 32 to 34 fF of wire, mostly in the array and its trunk, and
its share of the rest was not separated.

**Sides tripping apart on the extracted vtc.** In vtc_block at tt the p side tripped 3.2 mV above
the n side (layout commit 5f13312). A copy of the bench with a second conversion whose inputs are
exchanged showed the p side higher whichever side fired first (3.6 and 4.8 mV), so the wiring and not
the order caused it. The two detectors were placed in one orientation, so TP ran 52 um to its side's
steering while TN ran 15 um, and TP carried 20.3 fF against 13.6 fF for TN, the p side's VX reached
its detector by a longer path, and TP coupled 1.0 fF into VX against 0.55 fF from TN. The second
detector now mirrors the first, TP and TN are joined inside their blocks and leave only by the
NMOS channel, and VX is joined inside its side and leaves only by the PMOS channel. TP and TN carry
18.3 and 18.0 fF, each couples 0.58 fF into its own VX, and the sides trip 1.6 mV apart (vtc_block,
tt, layout commit 3f857c3), 1.7 mV with the inputs exchanged. Open: the NMOS channel is not mirrored,
and TP couples 1.7 fF into the p side's bottom plate against 0.2 fF from TN into the n side's, which
would kick the p side's VX as TP rises. The sources row and the bias block are not mirrored either,
so the n side's VX carries 2 fF more wire than the p side's.

**TP kicked by RMP_B.** TP ran 45 um beside RMP_B (17 fF) to the steering at the far end of the side,
and overshot VDD by 0.2 V in vtc_block. The steering moved to the inner end, next to the detector,
and TP has an empty track beside it.

**Bias lines kicked through the wiring.** With the first extraction, vtc_bias at tt read a kick of
6.8 mV on IREF and 22 mV on vcas at the ramp start, against 68 uV and 0.87 mV on the schematic:
PHH_B ran beside vcas (15 fF) and RMP_B beside IREF (10 fF). With their own tracks the kick is
0.42 mV on IREF and 3.2 mV on vcas (layout commit 5f13312). TP then still coupled 1.1 fF into IREF,
where TP's track ran beside IREF's in the PMOS channel. TP and TN now leave their blocks only by the
NMOS channel, which IREF does not use, and the kick on IREF is 0.34 mV (vtc_bias, tt, layout commit
3f857c3). The kick on vcas is 3.3 mV. Open: what is left comes from crossings of switching nets with
the bias wiring, 0.2 to 0.8 fF each (PHH_B into IREF, the cascode drains, TN and the bottom plates
into vcas, the dummy nodes and rmp_late into vdumg), which no grounded track yet separates.

**Bow of the extracted vtc.** At tt, vtc_sweep reads a bow of 37 ps on the extracted block (layout
commit 5f13312) against 5.3 ps on the schematic with estimated loads, and an intermediate layout with
TP closer to IREF read 61 ps. The early side's switching nets reach the lines that the late side
still ramps from: TP couples 1.1 fF into IREF, each cascode drain 0.6 fF into vcas and each dummy
node 0.6 fF into vdumg. With TP off IREF, the sides mirrored and det lighter, vtc_sweep reads a bow
of 20.4, 27.8 and 16.4 ps and a step of 77, -17 and 107 ps at tt, ss_cold and ff_hot (layout commit
3f857c3), against 37.3 and 102 ps at tt before. Open: the bow is still about four times the
schematic's at tt, and the couplings into vcas and vdumg need shields or more distance.

**Timestep too small at the end of vtc_block.** On the extracted block at tt, vtc_block stopped with
'Timestep too small' at 180 ns, its last point, after all its measures, and the run was voided.
signoff/vtc.toml integrates with method=gear, which runs through. The channel configuration's
vtc_block at tt shows the same stop. Open for signoff/adc.toml.

**Operating point of the channel lost.** The first convert run on the extracted vtc failed its
operating point (gmin and source stepping) and the transient's own operating point. The run after
the bias and source tracks were separated converged by source stepping at tt. At ff_hot the convert
deck with the extracted vtc fails its operating point after gmin and source stepping and then the
transient's own operating point. It does so with layout commit 3f857c3 and, in a copy of the deck
that runs the operating point alone, with the extraction of layout commit e1aed00, so the whole
channel has not been converted at ff_hot on the extracted vtc. The wiring adds only capacitors, which do not enter the operating point, so
the cause is numerical and was not found. Open.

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
target. Superseded by the entries below.

**Starve devices acting as switches.** The 9/0.13 um headers and footers of the first cut set the
stage delay through their strength, so the period was 1.52, 2.23 and 1.15 ns at tt, ss_cold and
ff_hot. They are now 0.3 um long mirrors of IRING, 27 um and 6.75 um wide, in a stage subcircuit
placed six times. The period in gro_block is 1.12, 1.48 and 1.02 ns at tt, ss_cold and ff_hot.

**Enable shorted inside the stage.** The internal node en of the new stage subcircuit is the same
net as the port EN, because SPICE names are not case sensitive, so the NMOS enable had its drain on
its gate. The internal nodes are now top, ptop, nbot and bot.

**Share in the wrong direction again.** With IRING at a fixed 20 uA and no rppd, the ring was 1.9%
faster for +20 mV (q trial deck, tt), so a share that grows with VDD must be subtracted. The rppd
current is mirrored off the IRING diode, which leaves about 5 uA in the diode at tt.

**Stage limited by its input devices at ss_cold.** During an edge at ss_cold the header keeps only
0.09 V across it and the footer 0.09 V, so the edge current is set by the input devices, whose
gates see little overdrive at 1.08 V, and not by the mirrors. The period moves only about 0.4 times
as much as the starve current (IRING 8 and 12 uA in the q trial deck, tt). The rppd share therefore
cannot cancel the VDD dependence, and the period changes by 3.4% after a 20 mV step at ss_cold
(gro_block) against 1%. Wider inputs (3/1.5 um) raised the exponent to only 0.54 at a higher
current, and a hold pair four times stronger made the ring slower with the same sensitivity. Wider
enable devices and headers, with the input PMOS in their own well on ptop, brought the period at
ss_cold from 1.82 to 1.59 ns at the same bias (q trial deck) but left the sensitivity. Open.

**Held phase drifting after a stop in mid-edge.** At ss_cold a stop caught a stage in mid-edge,
and the 0.15 um hold pair had not resolved it 2 ns later, so the drift read 458 mV (gro_block).
The hold switches are now twice as wide and the pair PMOS 0.3 um. A 0.6/0.3 um pair made the ring
15% slower at ss_cold, because the pair works against each edge until its midpoint. The later runs
did not stop in mid-edge, so the resolution time of the new pair is not yet measured.

**Running current twice the target.** The ring takes 235 uA at tt (gro_block) against about
100 uA. Each phase carries about 11 fF (3 fF of wire, a buffer input or its dummy, a latch input,
the next stage and the hold pair), which alone gives C VDD over the 93 ps stage delay, about
140 uA. The rest is crowbar current through the shared header and footer while an input crosses
mid-rail, and 15 uA of bias. Open.

**Ring fast for the first nanoseconds of a run.** At ff_hot the start of the ring kicks the IRING
line up by 27 mV through the footers, and the diode, which carries only about 3 uA there, takes
some 20 ns to pull it back. The period is 0.99 ns over the first three cycles and 1.08 ns after
20 ns (q trial deck), so a 50 ns test window counts 1.4 phases fewer than 12 x 50 ns over the
period measured in the same run (gate_count). Four times the current in the PMOS line did not
change it. The NMOS line needs a lower impedance, for example a mirror with gain between the
IRING diode and the footers. The line decoupling of test-mode attempt 1 fixed the drift but was taken out again. Open.

**Shared enable rails leak between stages.** One PMOS and one NMOS enable switch for all six
stages, with the headers and footers on the two switched rails, left the ring stuck at reset (trial
deck, ss_cold). With EN low the stage in transition drives its output through its own input device,
the floating rail and the footers of the other stages into their low outputs, and the hold pair cannot
win against a footer current. The rails must be cut inside each stage, or the starve gates switched.

**Stage delay set by the input devices at ss_cold.** With IRING fixed at 10 uA and no share (trial
deck, ss_cold), the header keeps 0.06 V and the enable 0.04 V during a rising edge, while the input
PMOS sits in saturation at a VSG of 0.92 V. The output starts to move only once its input has fallen
to about 0.3 V, and the current is set by the input device at nearly full gate drive, so it follows
VDD. The variants below were run in the same deck at ss_cold, each against supplies 20 mV up and down:

| Variant | Period | Up | Down | Running current |
|---|---|---|---|---|
| present stage | 1.38 ns | -4.0% | +4.4% | 177 uA |
| inputs 1.4/0.7 um with their wells on VDD, enables twice as wide | 1.51 ns | -4.3% | +4.7% | 146 uA |
| as above, header and footer half width | 1.81 ns | -3.9% | +4.3% | 124 uA |
| inputs 3/1.5 um, enables twice as wide, IRING 6 uA | 1.34 ns | -3.5% | +3.9% | 213 uA |
| inputs 4/2 um, enables twice as wide, IRING 4 uA | 1.60 ns | -3.2% | +3.3% | 200 uA |
| as above, header and footer twice as wide at IRING 2 uA | 1.29 ns | -3.8% | +4.2% | 232 uA |
| as above, enables four times as wide | 1.38 ns | -5.3% | +7.1% | 228 uA |
| mirrors at 0.13 um length, same W/L | 1.84 ns | -2.7% | +3.0% | 134 uA |
| mirrors at 0.13 um length, 1.5 times the W/L | 1.52 ns | -3.3% | +3.7% | 159 uA |
| as above, enables 5/2 um | 1.63 ns | -3.3% | +3.7% | 150 uA |

The figure follows the period and not the sizing: every stage near 1.4 ns at ss_cold moves by 3 to
4% for 20 mV, and wider enables or headers, which add capacitance on the nodes that idle at VDD and
dump their charge into the output at each edge, make it worse. The 4/2 um inputs also raised the
running current to 318 uA at tt and 463 uA at ff_hot.

**Clamped share too weak at ss_cold.** The rppd share is largest in relative terms at ff_hot,
where the ring needs none, and smallest at ss_cold. It was replaced in the trial deck by a PMOS with
its gate at a divider of VDD, in series with a clamp that mirrors the PMOS line, so the share follows
VDD where the PMOS is weak and is held at a multiple of the line current where it is strong. With the
present stage and IRING at 10 uA, against supplies 20 mV up and down:

| Share | ss_cold | tt | ff_hot |
|---|---|---|---|
| none | 1.38 ns, -4.0/+4.4% | not run | not run |
| rppd share of the present ring | not run | 1.12 ns, -1.4/+1.6% | 1.03 ns, 0.0/+0.1% |
| 1 um PMOS, gate at VDD/2, clamp of one line current | 1.42 ns, -3.6/+4.0% | 1.05 ns, -1.5/+1.7% | 0.92 ns, -0.7/+0.7% |
| 4 um PMOS, gate at VDD/2, clamp of one line current | 1.47 ns, -3.3/+3.7% | 1.12 ns, -1.5/+1.6% | 0.96 ns, -0.9/+1.0% |
| 4 um PMOS, gate at VDD/2, clamp of two line currents | 1.51 ns, -2.6/+3.1% | 1.31 ns, -0.5/+0.5% | 1.19 ns, -0.6/+0.6% |
| 16 um PMOS, gate at VDD/2, clamp of two | 1.61 ns, -2.3/+2.7% | not run | not run |
| 2 um PMOS, gate at 0.4 VDD, clamp of two | 1.60 ns, -2.3/+2.6% | not run | not run |
| 8 or 16 um PMOS, gate at 0.4 VDD, clamp of two | 1.71 ns, -2.6/+2.9% | not run | not run |
| 1.5 or 3 um PMOS, gate at 0.35 VDD, clamp of two | 1.64 to 1.70 ns, -2.3 to -2.5% | not run | not run |

A stronger share slows the ring at ss_cold more than it cancels the supply dependence, because the
period follows the line current with an exponent of about 0.4 there. The ring also drifted while
running with the clamped share, 1.15 ns early and 1.21 ns late in the window at ff_hot, because the
share loop moves the IRING line by 10 mV once the headers draw current.

**Clamped share in the ring: step met at tt, count lost.** The present stage with the clamped share
(4 um PMOS with its gate at VDD/2, clamp of two line currents) and the IRING diode narrowed to 1/27 of a footer gave
in gro_block (trial configuration without rshunt):

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Period | 1.49 ns | 1.31 ns | 1.18 ns |
| Period change after +20 mV / -20 mV | 2.66 / 3.15% | 0.21 / 0.23% | 0.51 / 0.52% |
| Running current | 157 uA | 206 uA | 263 uA |
| Hold drift | 1.9 mV | 0.4 mV | 0.3 mV |

The tt and ff_hot columns were run with the 1/25 diode, which gave 1.51 ns and 2.59 / 3.08% at
ss_cold. In gate_count, with the 1/27 diode, the count error was +1.60 codes at tt and +5.33 codes at
ff_hot, against -0.40 and -1.39 for the present ring. The share loop moves the IRING
line while the headers load the PMOS line after the start, and the line diode carries only about 3 uA
at ff_hot once the clamp holds, so the period drifts across the window. The present ring was kept.

**Held phase not resolved after a stop in mid-edge.** With the 1/25 diode the stop at 23 ns in
gro_block caught a stage in mid-edge at ss_cold, and 2 to 5 ns later the phases still moved by
350 mV. The hold pair is the one of the present ring, with its tails fully on while EN is low, so the
present ring can show the same drift whenever a stop lands in an edge. Open.

**IRING pin level not checked against the source.** In the trial deck with the present ring the
IRING pin sits at 0.53, 0.64 and 0.40 V at tt, ss_cold and ff_hot, which leaves 0.67, 0.44 and 0.92 V
across the vtc's cascoded source. The pin level follows the footers' gate-source voltage, which is
highest at ss_cold. The source has not been simulated at these levels. Open.

**Start kick taken back through EN_B, hold lost.** A 1.6 by 1.6 um MIM capacitor (about 4 fF) from
IRING to EN_B takes back the charge that the footers put on the line at the start, and returns it at
the stop. gate_count (trial configuration without rshunt) gave count errors of -0.13, -0.07 and -0.31
codes at tt, ss_cold and ff_hot, against -0.40, +0.10 and -1.39 for the present ring. 2.2 fF left -0.34 at ff_hot and
-0.55 at tt, and 6.1 fF gave +0.58 at ff_hot. gate_block gives an EN extension of 0.41, 0.44 and
0.38 stages at tt, ss_cold and ff_hot. In gro_block the period change after the step was 1.50 / 1.68%,
3.56 / 3.93% and 0.34 / 0.39%, as without it, but the settled early period moved the stop at 23 ns
close to an edge at ss_cold, and the hold drift read 23.6 mV against 1.7 mV for the present ring in
the same bench at the same corner. The capacitor was therefore not kept. It can go in once the hold pair resolves a stop
in mid-edge quickly, because the line itself still has the impedance of a 3 to 5 uA diode.

**First draw of the ring off the rules.** The first GDS from layout/gro.py had eight DRC rule
groups failing in the kit's deck: bars that joined one terminal's strips ran 0.12 um from the ends of
the other terminal's strips (M1.b), gate contacts placed left of a device sat off its poly bar
(Cnt.g), the two merged input gate contacts formed a short contact bar (CntB.a1), single stacked vias
left too little Metal2 (M2.d), and the implants of neighbouring PMOS and of abutted substrate taps
left notches under 0.31 um (pSD.b). Bars now start 0.18 um past the active area, the poly bar
reaches every gate contact, the input pair has one contact, stacked vias get a taller Metal2 pad,
and one pSD shape covers each group of PMOS and each tap row. The ntap rows start 0.3 um inside
their well (NW.e), and every coordinate is snapped to the 5 nm grid.

**OUTA and OUTB shorted in the layout.** Moving the gate pads of the cross-coupled devices to the far
side of each device put the Metal2 drain stub of one device over the gate stub of the next, and LVS
reported PH0 to PH6 and the five other pairs shorted. The stubs are now placed so that stubs of
opposite phases that share a height are at least 0.51 um apart.

**Phase wire far above its estimate.** The starve current was sized with about 3 fF of wire on
each phase. The first draw gave 15.6 to 22.5 fF per phase in the extracted netlist, about 10 fF of
it between the two outputs of a stage, from the drain and gate stubs of the hold pair running side
by side over 7 um to tracks 7 um away. The ring then took about 3.2 ns for one cycle of PH0 (gro_block,
tt, commit e8ee9cb, extracted). The hold devices now sit beside the OUTA and OUTB tracks, each n device under
its p device with gate and drain joined in first metal, the stage is 13.2 um wide instead of 16.2,
and the phase channel has 0.2 um tracks at a 1.8 um pitch. Each phase now carries 8.4 to 10.1 fF,
PH0 to PH6 coupling 1.8 fF, which is still about three times the estimate. One cycle of PH0 takes
1.84, 2.39 and 1.73 ns at tt, ss_cold and ff_hot (gro_block, commit 4bf52e6, extracted) against
1.10, 1.48 and 0.98 ns on the schematic, so the period row of signoff/gro.toml is pending. In the
channel the convert bench at tt gives the words 395, 453, 510, 514, 571 and 629 for -250 to +250 mV
with the extracted ring, against 321, 415, 509, 515, 608 and 703 on the schematic (commit 4bf52e6),
which leaves 234 codes of span against 382. The starve current must be sized again for the drawn
wire, about 1.7 times the present current at the same stage delay, or the stage drawn tighter. At tt and ss_cold the ring is
now slow enough that the bench's ten-cycle period reaches past the 20 ns run window, and the
figure it prints (2.91 and 4.46 ns) is not a period.

**Phase wire still twice its estimate after the channel was dropped.** The hops now run on four
Metal4 tracks over the row, between the EN and EN_B tracks, from the far ends of the OUTA and OUTB
tracks of one stage to the input gates of the next. The hops out of plain stages never overlap one
another, nor do those out of mirrored stages, and a stage's two hops sit two pitches (3 um) apart.
The dummies sit just under the VSS rail and share it, each on an M2 riser down from the input it
loads. Each phase now carries 6.1 to 8.2 fF of extracted wire, 1.15 to 1.44 fF of it between a
stage's two outputs (`signoff extract signoff/gro.toml gro`, commit 8721c63), against 8.4 to 10.1 fF
before, and one cycle of PH0 took 1.62 ns at tt before the resize below (gro_block, commit 88f3541,
extracted). The rest lies inside the stage: the OUTA and OUTB tracks run side by side for about 9 um
at 0.97 um pitch, and the M2 riser of each dummy runs 7.6 um down through the stage. PH0 and PH3,
which have no dummy, carry 6.5 and 6.1 fF. Reaching 3 to 4 fF needs a narrower stage with the
dummies inside it.

**Metal3 area at the input via stacks.** The Via2 and Via3 stack on each input riser left a 0.3 by
0.3 um Metal3 pad, under the 0.144 um² minimum (M3.d). The pad is now 0.5 um tall.

**Footer not widened in the row.** An eleventh footer finger brings the footer's last drain strip
within 0.13 um of the source bar of the hold pair above it (M1.b), and ten fingers of 0.825 um put
the VBN poly bar within 0.13 um of the enable NMOS (Gat.b) and the drain bar too close to the source
strips (M1.b). The footer keeps its nine 0.75 um fingers, and its share of the starve current rises
through a narrower IRING diode (0.2 um against 0.27 um) instead. The header takes two more fingers,
which moves the VDD strap of the hold pair to the right of the header.

**Starve current raised by 1.35 and the period only by 1.1.** With the header at 33 um in eleven
fingers, the bias diodes at 0.2 um (n) and 0.98 um (p) and the hold tails scaled with them, the
nominal starve current is about 1.35 times the former one. One cycle of PH0 went from 1.62 to 1.47
ns at tt and takes 1.98 ns at ss_cold and 1.40 ns at ff_hot, and the running current rose only from
221 to 241 uA at tt (gro_block, commit 8721c63, extracted). During an edge the header and footer
stay out of saturation, so the input devices and the enable devices set most of the edge current,
and the period does not follow the starve current. The period change after a 20 mV step at ss_cold
is 3.8% upwards and 4.2% downwards in gro_block against 3.6% on the first drawn ring. In the channel
the convert bench gives spans of 293, 242 and 283 codes at tt, ss_cold and ff_hot, every word right
(words 366 to 659, 391 to 633 and 371 to 654 for -250 to +250 mV, commit 8721c63, extracted ring),
so the span at ss_cold is under the specification's 256 codes. The step bench at ss_cold moves the
code by 4, or 1.65% of the 242-code span, with the ring period 4.2% shorter after the step (commit
8721c63). Wider input PMOS cannot be placed without moving the row, because their ptop well already sits
at the minimum 1.8 um from the header well. The larger current was not kept: the ring is back at
its former sizes in cells/gro.spice and layout/gro.py, because the half-stage replica in tdc_gate
mirrors the former header and the test-mode rows were measured with it. The channel runs the
ring's schematic until the stage itself is redrawn for its wire (signoff/pending, gro-in-channel).

**Period read after the ring stopped.** gro_block took its period from the 2nd and 12th rising edges
of PH0 wherever they fell, so once a cycle exceeded about 1.8 ns the 12th edge fell after EN went
low at 23 ns and the figure was no period. The bench now takes the last rising edge before EN falls,
counts whole cycles from the 2nd edge, and prints no period when fewer than five cycles fit.

**Stage redrawn for its wire.** The stage is now 9.6 um wide instead of 13.2 um and is stacked
from the footer up: the reset pulls sit under the outputs, then the input pair and the ptop well,
then the hold pair as two cross-coupled inverters over the outputs, each n device in the substrate
gap between the ptop well and the VDD well and each p device just inside the VDD well, with the hold
tails and their switches beside them, and the enable PMOS and the header on top. Each output is one
second-metal riser from its reset pull past its inverter to its hold inverter. The dummy load of a
phase sits beside the hold pair with its gate on the output, as its own cell placed with the
stage's transform, and is left out on PH0 and PH3. The hops run on six fourth-metal levels, and the
hops of PHk and PH(k+6), which cover the same two stages and switch against each other, sit at least
2.3 um apart. At the former device sizes each phase carries 4.65 to 5.92 fF of extracted wire
(`signoff extract signoff/gro.toml gro`, commit 17adb1d) against 6.1 to 8.2 fF before, 0.4 to 0.8 fF
of it to its complement. The 4 fF aimed at was not reached. Magic takes the fringe of a 0.2 um line
to the substrate at about 0.06 fF/um and the sidewall coupling out to 8 um, so a hop over two stages
(about 20 um) carries about 1.2 fF alone, and a riser to one of the upper hop levels adds up to
9 um of wire. A lower figure needs shorter hops than the interleaved order gives at this stage
width.

**First draw of the new stage off the rules.** The first GDS of the redrawn stage had five rule
groups failing: the poly that joins the n and p gates of each hold inverter was as wide as both
fingers, which are 0.03 um apart in the kit's two PCells, so it came within 0.08 um of a contact
(Cnt.f) and 0.07 um of an active area (Gat.d); the gate bar of the NMOS hold switch sat 0.13 um
from the end cap of the PMOS switch above it (Gat.b); and the via pads on the xn bar and on the
xn and xp lines left notches in first and second metal (M1.b, M2.b). The p devices are now placed
0.03 um to the right so that the fingers line up, the VDD well and the p row start 0.1 um higher,
and the bars and lines are as wide as the via pads. A via2 stacked 0.4 um under the via1 at the top
of each output riser left a second-metal notch (M2.b) and now abuts it.

**Whole stage scaled for the wire, corners spread apart.** Scaling every device of the stage by
1.5 for the drawn wire gave 1.39 ns at ss_cold and 0.88 ns at ff_hot, a ratio of 1.58 against the
1.5 that the period row allows. A larger header and footer speed ff_hot more than ss_cold, as
expected where the starve devices set the edge current at ff_hot and the input and enable devices
set it at ss_cold. The trials (gro_block, extracted, the layout of commit 17adb1d with the sizes changed) were:

| Starve devices and tails | Inputs and enables | ss_cold | ff_hot |
|---|---|---|---|
| 1.5 times | 1.5 times | 1.39 ns | 0.88 ns |
| 1.3 times | 1.8 times | 1.40 ns | 0.945 ns |
| 1.0 times | 1.8 times | 1.58 ns | 1.10 ns |
| 1.15 times | 1.8 times | 1.48 ns | 1.02 ns |

The last row was kept. The bias diodes and the rppd share keep their sizes, because IRING comes
from the vtc at a fixed 10 uA, and the starve current rises through the wider header and footer.
With 1.0 times the starve devices the hold drift read 389 mV at ss_cold, which was not looked into
further.

**Ring sized for the drawn wire.** With the inputs and enables at 1.8 times and the header, footer
and hold tails at 1.15 times their former sizes, each phase carries 5.12 to 6.82 fF of extracted
wire, because the taller devices lengthen the risers. gro_block on the extracted ring gives:

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Period | 1.479 ns | 1.170 ns | 1.019 ns |
| Running current | 238 uA | 341 uA | 425 uA |
| Hold drift | 7.7 mV | 1.1 mV | 0.6 mV |

The figures come from `signoff run signoff/gro.toml` with the sizes of commit 68d2789, which ended
SIGNOFF PASS. The period row is met with 1.4% to spare at ss_cold and 2% at ff_hot. The running
current at tt rose from 221 uA for the former drawn ring (commit 8721c63) to 341 uA. In the channel
with the extracted ring, the convert bench gives the words 328, 418, 509, 515, 606 and 697 at tt and
350, 430, 510, 514, 593 and 674 at ss_cold for -250 to +250 mV, spans of 369 and 324 codes (commit
68d2789). At ff_hot the convert bench found no operating point (ngspice: source stepping failed,
then 'Transient op failed, timestep too small'), the channel's failure recorded under Logic and
co-simulation. gate_count at tt gives a count error of 0.27 codes and an EN extension of 0.32
stages. The half-stage replica in tdc_gate has the same sizes as the ring's stage, but its load
is still the former estimate of half a phase.

**Start kick larger with the wider footers.** gate_count at ff_hot (commit 68d2789, extracted
ring) counts 540 phases against 541.7, an error of 1.73 codes against 1.39 for the former ring.
The IRING line rises by 33 mV at the start (19 mV at tt), and the period is 1.05 ns over the first
cycles and 1.13 ns at the end of the 50 ns window, a drift of 8.0%. The wider footers put more
charge on the line at the start, and the diode that takes it back is unchanged. Open, with the
entry on the ring being fast for the first nanoseconds of a run.

**Drawn ring stops at ff, 0 C, 1.32 V.** In `make crossed` at commit 8ae93c6 the extracted ring in
gro_block stops about 9 ns after EN rises (last rising edge of PH0 at 11.9 ns, EN high until 23 ns),
and gate_count finds too few edges at the same corner. It still does on the design of commit
7c411d5 (doc/corner_runs.md). Cause: the six pseudo-differential stages make one loop of twelve
inverters (PH0, PH7, PH2, PH9, PH4, PH11, PH6, PH1, PH8, PH3, PH10, PH5 and back to PH0). An even
loop has a static state beside the oscillation with two edges half a loop apart, and only the hold
pairs keep PHk and PH(k+6) complementary while the ring runs, on running tails of about 6 uA. In a
trial run of the ring_start deck at that corner the tail node xn of stage 0 rose cycle by cycle, the
PH0 period fell from 1.00 to 0.66 ns over ten cycles, and the loop fell into its static state with
PH0 and PH6 both high. Tail widths scaled in trial copies of the extracted netlist:

| Tails | At ff, 0 C, 1.32 V |
|---|---|
| 1.25 times | stops after about 16 cycles |
| 1.5 times | runs, but the period falls to 0.69 ns by 40 ns |
| 2 times | runs, period 1.04 ns rising to 1.19 ns |
| 3 times | runs, period 1.11 ns rising to 1.22 ns (drawn) |

Drawn with tails twice as wide (DRC and LVS pass), the ring ran at every crossed corner, its phase
spacing at ff_hot was 82 to 94 ps against 68 to 101 ps, and gro_block at ff, 0 C, 1.32 V gave a
period of 1.08 ns and a step change of 0.47%. But gro_block at ss_cold then read a hold drift of
47 mV, and 463 mV with tails three times as wide, against the 20 mV of the hold_drift row that the
present ring meets. The gro_block stop then falls where a stage is caught in mid-edge (next entry).
The wider tails are not kept until a held phase resolves at every stop. Open (signoff/pending,
crossed-corners).

The same stop is in the schematic ring at the locked corner ff_hot, where only the drawn wire keeps
the ring running: ring_start on the schematic (commit 0b93778) gives a PH0 period that falls from
933 ps in cycle 9 to 589 ps in cycle 20, after which the ring stops, and it stops after 8 cycles at
ff, 0 C, 1.32 V. There xn of stage 0 rises to 0.55 V by 8 ns and 0.75 V by 10 ns, while xp stays
within 0.1 V of VDD; at ss_cold xn stays under 0.07 V and at tt under 0.14 V over 20 ns. Trials on
copies of the schematic, with the PH0 period of cycles 2 to 12 and of cycles 20 to 24:

| Change | ff_hot | ff, 0 C, 1.32 V | Period at ss_cold |
|---|---|---|---|
| none | stops after 20 cycles | stops after 8 cycles | 1286 ps |
| diode-connected 0.3 um NMOS from xn to VSS | period falls from 954 to 749 ps by cycle 23 | stops after 9 cycles | 1286 ps |
| NMOS tail twice as wide | runs, 921 to 990 ps | stops after 15 cycles | 1282 ps |
| NMOS tail three times as wide | runs, 920 to 988 ps | runs, 953 to 1027 ps | 1280 ps |
| both tails twice as wide | runs, 931 to 1002 ps | runs, 967 to 1043 ps | 1280 ps |
| both tails three times as wide | runs, 936 to 1007 ps | runs, 971 to 1048 ps | not run |

Drawn again with both tails twice as wide on commit 0b93778, `signoff run signoff/gro.toml` passes
DRC, LVS and extraction (3302 um2) and gives, against the present ring:

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Period | 1.481 ns (1.479) | 1.174 ns (1.170) | 1.040 ns (1.019) |
| Phase spacing | 118 to 126 ps (112 to 133) | 93 to 102 ps (88 to 104) | 82 to 94 ps (68 to 101) |
| Period change after +20 mV | 3.26% (3.27%) | 1.38% (1.42%) | 0.50% (0.94%) |
| Running current | 239 uA (238) | 344 uA (341) | 428 uA (425) |
| Hold drift | 47.0 mV (7.7) | 1.0 mV (1.1) | 2.7 mV (0.6) |

The period at ff_hot moves away from its 1.0 ns limit, the phase spacing evens out and the period
change at ff_hot halves; the period at ss_cold moves 2 ps nearer its 1.5 ns limit and the running
current rises by about 1%. The hold drift at ss_cold misses because the stop of gro_block moves into
the run-on window of the entry below, which holds 7 of 12 stops at ss_cold with either tail width. Open (signoff/pending, crossed-corners).

**Held phase unresolved after some stops.** gro_block judges the hold after one stop, at 23 ns. The
hold_sweep bench steps the stop in twelve steps of 11 ps, over 1.1 to 1.6 stage delays. On the present ring
(`make ring-trials`, doc/corner_runs.md) some stops leave a phase moving by hundreds of millivolts
2 to 4.9 ns after EN falls, most at ss_cold. A stage caught in mid-edge keeps its rising output tied
to ptop through its input PMOS and its falling output tied to nbot through its input NMOS, so the
hold pair, a 0.3 um PMOS and a 0.15 um NMOS near mid-rail at 1.08 V, must move ptop and nbot with
the outputs; in gro_block at ss_cold with the wider tails it took about 2 ns. Trials on copies of the extracted
netlist of the ring with tails twice as wide, at ss_cold and at ss, 85 C, 1.08 V: hold pairs 1.5
times as wide left 5 and 4 of the 12 stops over 20 mV (worst 479 and 451 mV), and twice as wide 3
and 2 (worst 512 and 492 mV), and a hold pair twice as wide slowed the ring by about 6% at tt. Weak
devices that pull ptop to VDD and nbot to VSS while EN is low left 6 stops over 20 mV at both
corners and raised the drift of the others to 8 to 16 mV. Open (signoff/pending, hold-resolution).

**Stage after the stop runs on.** Trace of the first stop of hold_sweep (8.000 ns) on the extracted
ring at ss_cold, commit 0b93778, 452 mV of drift: at the stop PH3 was rising through 0.62 V and PH9
falling through 0.53 V. Stage 3 finishes its edge within 100 ps on the charge of its own floating
ptop and nbot. Stage 4, whose inputs have now changed, starts its edge on the same kind of charge:
within 0.4 ns PH4 rises from 0 to 0.59 V while its ptop falls from 1.08 to 0.62 V, and PH10 falls
from 1.11 to 0.70 V while its nbot rises from 0 to 0.50 V. The floating ptop holds about as much
charge as a phase needs, so the stage that runs on stops near mid-rail, where the hold pair at
1.08 V resolves it slowly: PH4 is still at 0.28 V 3 ns after the stop. Every stop that leaves the
stage before it in mid-edge does this, and these span more than half of a stage delay at ss_cold.

Trials on copies of the schematic ring (ring_start and hold_sweep at ss_cold from
benches/ring_trials.toml with the schematic, commit 0b93778). The schematic ring leaves 3 of 12
stops over 20 mV and runs at 1286 ps (cycles 2 to 12):

| Change | Stops over 20 mV, of 12 | Period at ss_cold |
|---|---|---|
| tails twice as wide | 3 | 1280 ps |
| tails twice as wide, hold pair twice as wide | 2 | 1386 ps |
| tails twice as wide, hold NMOS four times as wide | 1 | 1398 ps |
| tails twice as wide, hold pair four times as wide | 1 (117 mV) | 1606 ps |
| ptop and nbot split between the two inverters, tails twice as wide | 2 | 1413 ps |
| EN switches between the input devices and the outputs, 7.2 and 2.7 um a side, tails twice as wide | 1 (80 mV) | 2428 ps |
| the same with switches as wide as the inputs, their shared diffusion small | 0 (0.2 mV) | 2102 ps |
| only the NMOS EN switches on the output side, 5.4 um a side | 2 (495 mV) | 1810 ps |
| the same, tails twice as wide | 2 (126 mV) | 1807 ps |

On copies of the extracted ring at ss_cold (7 of 12 as drawn): the wire capacitance of ptop taken
out left 3, that of ptop and nbot 6, the input PMOS wells on VDD 5, and with tails twice as wide 7,
5 and 6. EN switches on the output side of both pulls end the run-on, because the output keeps
its own charge when EN falls, but such switches slow the ring by 41 to 89% (at tt 1783 ps with both
sides moved and 1584 ps with the NMOS side alone, against 1011 ps): the channel of the switch and
the node between the two devices now swing with the output. The period row leaves 1.4% at ss_cold
(1.479 ns against 1.5 ns) and 2% at ff_hot. Most of the floating charge sits in the junctions of
the 14.4 um EN switch and of the input devices, so shorter wire alone does not end it. Open (signoff/pending, hold-resolution).

**First ring step later than one stage.** The ring makes its first step 1.27 to 1.34 stage delays
after EN rises (centre). Cause: after reset, stage 0 is the stage whose input has changed and whose
outputs have not. Its A inverter has its input low and its output held low, so the input PMOS drains
ptop to about 0.4 V during the hold, and its B inverter charges nbot to about 1.1 V. When EN rises,
ptop shares its charge with top and starts from about 0.85 V, so the first rising edge of PH0 has a
weak pull-up (trial run of the ring_start deck, extracted ring, ff, 0 C, 1.32 V). At tt the first
step comes 1.28 stages after EN (ring_start, `make ring-trials`). Trials on copies of the extracted
netlist at tt, in stage delays at the end of each 40 ns run: 50 fF and 200 fF from each top to VDD
brought the first step to 1.00 and 0.81 stages from 1.26, but the ring ran 5% and 9% faster, its starving weakened, and it stopped sooner at
ff, 0 C, 1.32 V; 100 fF on each bot left the first step at 124 ps and ran the ring 21% faster;
hold-pair tails 2 and 3 times as wide and switched fully on left it at 1.28 to 1.33 stages; a hold
pair twice as wide left it at 1.21 stages. The EN extension of tdc_gate, on the ring's own bias,
makes up the difference, so the count of short intervals rounds (row centre). Open (signoff/pending,
ring-first-step).

## tdc_gate

**Name clash in the netlist.** The NOR2 named en and the EN driver both gave the device name xnenb.
The driver was renamed.

**EN late and uneven.** Four NOR2 stages with 2 um series PMOS give about 400 ps from TP or TN to EN
and a 15 ps mismatch between them, and the half-stage delay with the extra inverter extends EN by
100 to 125 ps instead of 50 ps. The extension is fixed by the entries below.

**TP first 18 ps slower than TN first.** In the first-crossing NOR the node between the series PMOS
stayed on any_b when TP rose first and was cut off when TN rose first, so any_b had more charge to
lose in one case (gate_block, tt). The NOR now has two PMOS stacks in swapped order, and the
difference is 1.5 ps.

**Half-stage delay that does not track the ring.** The fixed long-L inverters gave 127 ps of
extension at tt. The delay is now tdc_half, a starved inverter with the ring's header and footer
on the ring's own IRING and VBP lines, placed once on the second crossing and once on WIN.

**Test-mode extension of 1.2 stages.** The first replica on WIN was driven through an inverter, fell
through its footer and then rose win_x_b through two series PMOS, so EN stayed 121 ps past the
window at tt (gate_block). WIN now drives the replica directly, and the window half of en_int is an
AND-OR-invert gate, so the late edge in either mode is a rising replica output into an NMOS stack.
The conversion extension then moved by 60 ps between a 0.5 um and a 1 um pull-down of en_int from
run_b, because that edge is the slowest of the fall path, and it is set at 0.7 um.

**SIGN slow to resolve at ss_cold.** With TN 20 ps ahead of TP, SIGN still read 0 at 0.45 ns after
the crossings at ss_cold and 1 at 18 ns (gate_block), while tt resolved in time. DONE captures it
about 20 ns later, so the word is right, but the resolution time of the mutex and its filter at
ss_cold has not been measured. Open.

**Ring drifting across the test window (test-mode attempt 1).** When EN rises, the footer drains of
the ring leave VSS and its header drains leave VDD, and the changed gate charge kicks the bias lines.
In the gate_count deck at commit 1925559, with the lines and a stage's rails saved, IRING rose 11 mV
at tt and 23 mV at ff_hot in the first nanosecond and VBP fell 15 and 20 mV. The footer drains sit
at 47 mV on average while the ring runs at tt and at 130 mV at ff_hot, so the kick is nearly three
times larger there. The 3 to 5 uA line diodes bring IRING back in about 10 ns and VBP only after some
30 ns, so the ring period over the first four cycles of the window was 2.3% (tt) and 7.0% (ff_hot)
shorter than over the last four. The test-mode LSB then differs from the LSB of a conversion, which
runs in the first 20 ns after the start. Each line now carries a 2 pF MIM capacitor to its own rail
through a 500 ohm rppd. The testmode bench at commit 6f3169b gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Count error | 0.07 codes | 0.87 codes | 0.36 codes |
| Period drift, last five cycles against first five | 0.29% | 0.54% | 0.14% |
| IRING at the start, from idle | +1.2 mV | +0.5 mV | +2.7 mV |
| VBP at the start, from idle | -3.2 mV | -1.7 mV | -5.4 mV |
| EN past the window | 25 to 27 ps | 21 to 23 ps | 25 to 26 ps |
| Half a stage | 47 ps | 63 ps | 44 ps |

Before the change, with the same bench at commit 1925559, the drift was 2.4% at tt and 6.4% at
ff_hot (ss_cold not run). gate_count at commit 6f3169b gives count errors of 0.00, -0.51 and -0.30
codes and drifts of 0.35%, 0.15% and 0.66% at tt, ss_cold and ff_hot. The convert bench at tt still
gives every word right (322, 417, 509, 515, 607 and 702), and the step bench gives 1.86%, 1.06% and
0.55% at ss_cold, tt and ff_hot, the same shifts of 6, 4 and 2 codes as before over spans that fell
by a few codes (384 to about 380 at tt), because the ring no longer runs fast at the start of a
conversion. The sweep bench gives spans of 380, 323 and 366 codes at tt, ss_cold and ff_hot, no
reversal, and a bow of 0.55, 0.42 and 0.80 codes, the same as before the change.

A bare MIM capacitor on either line left the whole-channel operating point without a solution at tt
and ff_hot (testmode deck), and the series rppd lets it converge at all three corners. Two other fixes
were tried in gate_count. MIM capacitors of 4 fF from IRING to EN_B and 10 fF from VBP to EN, which
return the kick charge at the start, left a drift of 0.7% at ff_hot but -2.1% at tt, because the
returned charge follows VDD while the kick follows the footer drain level. MOS capacitors of 160 um2
on the lines drew enough gate current to move IRING by 15 mV at ff_hot and took little of the kick
there, so the drift was 7.3%. The ss_cold count error of 0.87 codes leaves little margin and comes from the
short EN extension (next entry). The decoupling was taken out again: with it the power deck (logic as
transistors) found no operating point at tt, after gmin stepping, source stepping and a transient
operating point, with a shunt of 1 Gohm, 10 Gohm, 100 Gohm or 1 Tohm (op-only copies of the power
deck). Without it the testmode bench gives 0.69, 0.35 and 0.12 codes at tt, ss_cold and ff_hot with
drifts of 2.4%, 1.1% and 6.4% (signoff sim of the testmode deck, commit of this entry). The drift
stays open (signoff/pending, test-mode-extension).

**Test-mode count short at ss_cold (test-mode attempt 2).** In test mode only xpena pulls en_int up
when WIN rises, because win_late_b falls half a stage later, and the window replica carries less load
than a ring phase. EN therefore stays only 21 to 27 ps past the window against half stages of 44 to
63 ps. xpena was widened from 2 to 4 um and one more buffer input was placed on win_late_b. On top of
commit 6f3169b the testmode bench gave an extension of 49 to 52 ps at tt (half a stage 47 ps) and
53 to 54 ps at ss_cold (63 ps), but the words stayed at 527 and 396, so the count errors were 0.13 and
0.88 codes. At ss_cold the count stays 0.79 codes under 12 x 50 ns over the period even with the
longer EN, so the ring loses more than a fifth of a stage at its start, and the extension alone does
not round the count. The operating point of the testmode deck at ff_hot then failed again. The change
was not kept. Open.

**Counts lost near zero.** Intervals of up to 1.75 stages at tt, 2.25 at ss_cold and 1.25 at ff_hot
read 0, in either order of the crossings (centre bench at commit c6a4202, extracted ring). The ring
made its first step 1.76, 2.11 and 1.43 stage delays after EN rose, and a short EN came out as a runt
or as a pulse narrower than the interval. The cause was the gate, not the ring. With EN and EN_B
driven by sources of 30 ps edges through 20 ohm, the same extracted ring stepped 1.17 to 1.25 stages
after EN and counted a pulse of 0.8 to 1.1 stages as one step, as a long pulse does. The old gate
drove about 80 fF of ring enables from a 2 um and 4 um inverter, so EN took about 150 ps from 10% to
90% at tt. Its pulse was formed in conv and then passed run_b, en_int and two driver stages, and for
intervals of up to 100 ps at tt and 150 ps at ss_cold EN never reached mid-rail. Four variants were
simulated before the fix, each with the extracted ring and its channel loads:

| Variant | Result |
|---|---|
| drivers three times wider | first step 159 ps after EN at tt against 170 ps, but a larger load on en_int and more pulses lost at tt and ss_cold |
| one NOR3 forming the pulse, a transmission-gate mode select and tapered drivers | pulses still lost in the drivers; sized up, the extension grew to about 1.5 stages at tt |
| start and stop as levels through chains of their own, the stop through one gate more than the start | no pulse lost, extension 0.64 to 0.94 stage, count errors up to 1.19 codes at ss_cold |
| as above, a NOR2 with one input held low on the start | extension about -0.1 stage at tt, short pulses lost again |

The gate now carries start and stop as levels through chains of their own, in both polarities, and
they meet only in the output gates, a NOR2 for EN and a NAND2 for EN_B of 24 um and 12 um devices.
The stop passes a NOR2 of both and the window's end, and the start passes an always-on transmission
gate of similar delay. In test mode WIN starts the ring through the first-crossing gate, and its
half-stage copy, cleared at once by WIN, gives the stop. On the extracted ring the count of every
interval from 0 to 3 stages then lies within 0.50, 0.50 and 0.51 code of the interval at tt, ss_cold
and ff_hot, and the ring steps 1.34, 1.29 and 1.27 stage delays after EN rises (centre bench at the
commit of this entry).

**Test-mode count at its limit at ss_cold.** With the gate above, EN outlasted the test window by
0.22, 0.13 and 0.17 stage at tt, ss_cold and ff_hot against 0.37, 0.32 and 0.29 stage in a conversion
(gate_block, commit 1edfcde), and at ss_cold the count truncated: 0.933 codes at 1.08 V in CI, 0.971
codes at 1.0815 V and 1.034 codes at 1.08 V with a 5 ps step limit. Cause: in test mode the start
comes from WIN through the first-crossing gate while the same edge clears the window's half-stage
copy, and the copy's 1 um clear device was the slower of the two, so EN rose late and the window's
stop did not move with it. More load on the copy (dummy gates of 1/2, 2/4 and 3/6 um) gave 0.24 to
0.40 stage only, because the heavier copy cleared later still. An earlier sizing, with 1 um nmos in
the stop gate, gave 0.58 to 0.68 stage in test mode but 0.57 to 0.66 stage in a conversion, too long
for the centre row. Fix: a 2 um nmos driven by WIN clears win_late_b beside the copy's own device, so
the stop is released before the start arrives. gate_block at commit 4f5770c gives 0.77, 0.79 and 0.57
stage in test mode and the same conversion extension as before, and the testmode bench gives 0.075,
0.29, 0.38 and 0.037 codes at ss_cold for 1.08, 1.0805, 1.081 and 1.0815 V (doc/corner_runs.md).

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

## latch

**Last decision kept at ff_hot.** latch_block strobes a pair 5 mV apart around VDD/2, first -5 mV,
then +5 mV, then -5 mV. With the NAND SR latch driven straight from the regeneration nodes outn and
outp, Q stayed high through all three strobes at ff_hot and at ff, 0 C, 1.32 V (latch_block at
commit 0b93778, `make crossed` for the crossed corner); the waveforms at ff, 0 C, 1.32 V show outn
low after every strobe, that is +5 mV each time. Cause: each regeneration node carried two gates of the SR latch, whose load
depends on the state that the SR latch holds. With Q high and QB low, the NMOS on outp has its
stack on and its channel at 0 V, so outp carries its whole gate capacitance while outn carries
less, and the last decision tips the next one by more than 5 mV. Fix: a small inverter on each
regeneration node ahead of a NOR SR latch, so that both nodes carry the same load whatever Q
holds (commit 7079f22). latch_block gives, for +5 mV and -5 mV, the time from LAT to Q:

| Corner | Before | After |
|---|---|---|
| tt | 1373 and 1537 ps | 1329 and 1220 ps |
| ff_hot | Q stays high | 572 and 502 ps |
| ss_cold | Q stays high | Q stays high (next entry) |
| ff, 0 C, 1.32 V | Q stays high | 628 and 560 ps |
| ff, 85 C, 1.08 V | 1113 and 1257 ps | 1031 and 929 ps |
| ss, 85 C, 1.08 V | 3501 and 3863 ps | 3466 and 3266 ps |
| sf | 1691 and 1882 ps | 1656 and 1553 ps |
| fs | 1180 and 1322 ps | 1103 and 986 ps |
| tt, wcs or bcs passives | 1373 and 1537 ps | 1329 and 1220 ps |

The input capacitance is unchanged (0.47 to 0.60 fF). The locked corners come from
`signoff sim signoff/adc.toml latch_block` and the crossed ones from the latch_block of
benches/crossed.toml, both on the schematic latch.

**No decision on 5 mV at mid-supply at ss_cold.** At ss_cold the latch does not decide 5 mV around
0.54 V within the 4.9 ns of the strobe, with either SR latch: the input pair is barely on at 0 C,
so outp and outn droop together to 0.60 and 0.68 V, where neither cross-coupled pair has the
gain to regenerate (latch_block with the NOR SR latch). At ss, 85 C, 1.08 V it takes 3.3 to 3.5 ns.
A held ring phase sits at the rails once the hold pair has resolved it, so the case only arises
when a stop in mid-edge is still unresolved at LAT (gro entries above). Open (signoff/pending,
latch-mid-supply).

**Latch state at the operating point.** With LAT high while CLK is low, the StrongARM was evaluating
at the operating point with the off side's node floating, and the SR latch had no state of its own.
LAT is now a pulse from 2 to 5 ns after the falling edge of CLK, and RING_RST clears Q through a
0.5 um NMOS while the latch is precharged. latch_block checks that the reset clears Q.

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
converge by source stepping. Without any shunt the redesigned channel converges at tt by plain
Newton and at ff_hot by gmin stepping, but not at ss_cold. Probe decks of parts of the channel
(build-only trials, the op alone) showed that every block converges on its own at every corner,
and that the vtc, gro, tdc_gate and latches together converge at every corner once LAT is low and
the control lines are fixed. Three nodes without a state of their own were found and given one:
the StrongARM latches were evaluating at the operating point with one side's node floating, so
LAT is now a pulse that ends before RING_RST rises; the SR latches then rested at Q = QB = 0.59 V,
so RING_RST now clears them; the TEST_Q flop and the logic's capture registers held no state with
RST_N high, so the benches hold RST_N low at t=0 and the capture registers have a reset. With the
clkgen driving the control lines the channel still failed at one corner or another, with or
without a 1 Tohm or 10 Gohm shunt, a tenfold gmin, more gmin and source steps, a bench reference
with finite compliance or a nodeset of the control lines, with "trouble with node" pointing at
quiet nodes such as the reference mirror. A 1 Gohm shunt with gmin stepping from the start
(rshunt=1e9 noopiter) converges the convert deck at all three corners, so it stands in
signoff/adc.toml until the cause is found. Open.

A further set of probe decks (op alone, no shunt, tt) narrowed it down. clkgen alone, the vtc with
clkgen, and the vtc with the ring under ideal control lines each converge; clkgen, vtc and gro
together fail. Solving that deck with a 1 Gohm and with a 1 Tohm shunt and comparing the node
voltages shows ten nodes that move by 17 mV to 0.9 V between the two, so their state is set by
leakage alone: five stack nodes inside the TEST_Q flop (sg13g2_dfrbp_1, with RESET_B and D low the
series NMOS on both sides of each are off), the mid node of the PMOS stack in each vtc side's NOR
(a PMOS passing a low), the stack mid nodes of the clkgen gates xrmp and xlat1, and nbot of ring
stage 0 (an NMOS passing a high with EN low). A nodeset of all ten lets the same deck converge
without a shunt; a nodeset of the flop's five alone, or of the other five alone, does not. Each
needs a state in the circuit (stack order with the input that is on at rest next to the rail, a
flop of the project's own without stacked reset devices, or a reset device), which for the NOR and
the ring stage also changes the drawn vtc and gro. Not done yet, so the shunt stays.

**Operating point at the fold of the ring's hold latches.** Nine of the ten leakage-set nodes were
given a state in the circuit. The PMOS stack of each vtc NOR and the stacks of the clkgen gates xrmp
and xlat1 now have the device that conducts at rest next to the rail, and the TEST_Q flop is a
transmission-gate flop of the clkgen's own (clkgen_flop) whose reset devices overpower long-gate
keepers, so every one of its nodes is driven while RST_N is low. The channel still found no
operating point. Probe decks at tt without a shunt then showed that clkgen with gro fails, while gro
with an ideal RING_RST, the same deck without the cross-coupled devices of the hold pairs, or without
the ring's input devices, converges. With a shunt of 1 Gohm or 1 Tohm on every node the clkgen and
gro deck failed too. While gmin and source stepping move RING_RST up from an unresolved level, each
of the six hold latches must leave the branch it was following when the reset device overpowers it,
and the stepping fails at that fold. The phases are therefore given their reset state (PH0 to PH5
low, PH6 to PH11 at VDD) as the initial condition of every whole-channel bench, in the fixture. The
condition is released at t=0, where RING_RST is high and holds the same state, so it only selects
the branch that the reset defines. The power bench places the front and the logic in one
subcircuit under the fixture's instance name, so the same condition applies. With no shunt on any
node, every bench of signoff/adc.toml converges at tt, ss_cold and ff_hot by gmin stepping, and so
do all 30 mismatch samples of the offset bench at each corner (short copies of every deck, commit
e780fe9, with the schematic and with the extracted vtc). The power bench converges at tt and ss_cold
by gmin stepping and at ff_hot by source stepping, because the logic's capture flops with their
reset tied inactive are bistable there; its row is judged at tt only. The nbot node of ring stage 0
still has its state from leakage (an NMOS passing a high while EN is low), because every reset
device on it pulls OUTB of that stage against the hold pair. A device of 0.15/2 um gated by RING_RST
took 9 uA and pulled OUTB down by 75 mV, and with 0.15/8 um the clkgen and gro deck failed again.

**Drawn vtc and gro landed.** vtc and gro were drawn (gdstk scripts with the kit's PCells) and pass DRC and
LVS on their own, but LVS needs the schematics without their ideal wire-load capacitors. With those
capacitors taken out and the 1 Gohm shunt in place, `signoff run signoff/adc.toml` found no
operating point for convert, sweep and step at ff_hot and for power and testmode at tt, and op-only
copies of the convert deck converged once the capacitors were put back, although capacitors carry
no current at DC. That was the fold of the entry above. With the ring's initial condition and no
shunt, the channel on the extracted vtc converges at every corner, so the vtc's layout key is set in
signoff/adc.toml and every bench of the channel runs on its extraction. The redrawn ring (section
gro) followed, and `signoff run signoff/adc.toml` at commit 8ae93c6, on the extracted vtc and gro
without a shunt, found the operating point of every bench at every corner, the convert bench at
ff_hot that had failed on the redrawn ring with the shunt included.

**Bridge levels fixed at the typical supply.** The output bridge drove DOUT to 1.2 V and the input
bridges switched at 0.6 V at every corner, so DOUT sat 120 mV above VDD at ss_cold. Both now take the
corner's supply, and DOUT is 1.08 V high at ss_cold (logic_cosim).

**First words gated on the wrong edge of RING_RST.** With RING_RST high during reset, the first judged
word would have been 0. The enabling flop now sets on the falling edge of RING_RST.

**Synthesis.** The kit has no flip-flop without a reset, so dfflibmap left such flops unmapped. They are
legalised to a flop with its reset tied inactive. A false undriven DOUT from check -assert went away
once the Liberty cells were read as black boxes.

**Tree builder on the ripple counters.** With the divide-by-two clocks of the counter stages in the
constraints from the start, the flow's clock-inverter repair and then the tree builder stopped with a
segmentation fault. The generated clocks are now created only once the tree is built, when the
constraints are read again after the tree.

**Arming flop untimed.** The flop that arms the first word is clocked by the falling edge of RING_RST,
so OpenSTA reported it as unclocked. RING_RST is a clock of its own (high from 55 ns to 100.3 ns) in
the group of CLK and DONE, against the ring clocks.

**Recovery of RST_N against RING_RST.** RST_N releases the arming flop asynchronously, and its
recovery against the fall of RING_RST 0.3 ns after CLK failed. RST_N is released while the ring is
held and the channel is idle, so it is a false path with its reason beside it.

## Model

**SNDR at ff_hot (open).** The model gives 39.7 dB at ff_hot for a -1 dBFS sine, against 43.9 dB at
tt and 46.6 dB at ss_cold (8192 conversions each, parameters from the block runs of each corner at
commit e79e3fb). At ff_hot the ring starts at 0.960 ns and settles to 1.121 ns with a time constant
of 9.8 ns, because the start of the ring kicks IRING and VBP, so small counts come out high against
the line through the end codes. The transistor sweep at ff_hot shows the same shape (its words lie
up to 2.8 codes from their end-point line, and the model's sweep is within 2 codes of them). With
the start period set to the settled one, the model gives 46.2 dB at ff_hot. The fix belongs to the
bias lines of the ring (a lower impedance at the ring's start) and is not made yet.

**Extension on the latch's boundary.** The first parameter run took EN's effective extension from
the ring's count as if the ring stopped half way between the last counted transition and the next.
The model's latch already takes the edge in flight once it is half way, so the interval of that run
sat exactly on the model's decision between two counts. The extension is now the one that puts the
run's interval in the middle of its count's step.

**Model sweep 3 codes from the transistors.** With the ring's parameters from a run of tdc_gate and
the ring alone (gate_ring, since replaced), where an ideal source of the vtc's measured IRING (9.96
uA at tt) feeds the ring, the model's 17-level sweep at tt read 326 to 696 against 324 to 698 on
transistors (`signoff sim signoff/adc.toml sweep --corner tt` at commit 5f7edc4, words of the model
computed afterwards from the same corner's block runs), 3 codes apart at -156, -94 and +156 mV. The
crossing-time differences of the vtc alone agree with the channel's within 0.6%, and a run of the
vtc, tdc_gate and the ring together gave the same crossings within 17 ps. The same run gave a mean
period of 1.1647 ns against 1.1756 ns with the ideal source, and counts of 186 and 188 at +FS and
-FS, which are the channel's. The ring runs 1% faster on the vtc's cascoded mirror than on an ideal
source of the same current, because the start of the ring kicks IRING differently. The model now
takes the ring's period, start and extension from front_block, which runs the vtc, tdc_gate and the
ring together for one +FS conversion.

**Model sweep bowed against the transistors.** With a constant period from front_block, the model's
sweep at tt met the transistors' end codes but sat 1 to 2 codes nearer to zero at small inputs,
because the ring runs fastest just after EN rises and slows as the kick of its start on IRING
settles. A count is then not proportional to its interval. That shows in the words' distance from
their end-point line (2.8 codes at ff_hot), but not in the bow row, which is taken from crossing
times. A period that grows linearly with the time since EN rose, fitted to the first and the last
four cycles of the run (0.37% a ns at tt, 0.71% a ns at ff_hot), brought the sweep at tt within 2
codes, but it bent the model's transfer too far at ff_hot, where the model's SNDR fell to 41.6 dB
(`signoff sim signoff/adc.toml model --corner ff_hot` at commit e12a2fd). The periods over the first
four cycles, the middle and the last four cycles slow less and less (1.009, 1.055 and 1.083 ns at
ff_hot), so the settling is exponential. The model's stage delay now settles from a start period to
a settled period with a time constant, all three fitted to those three windows by front_block.

**Cycle count of the ring copies.** The ring run counted the cycles of each ring copy by dividing the run
by its first period. The ring slows by about 3% over a 20 ns run at tt (the start kicks IRING), so
the copy on the higher supply was counted one cycle long and read a period change of -4.05 ns/V
against -0.63. The rises are now counted on the saved points.

**Step limit of the ring runs.** With a 20 ps step limit, the ring run gave a period 0.5% longer than with
5 ps. With 10 ps and the header's reltol of 1e-3 it is within 0.14% of the 5 ps run and takes 138 s
against 239 s at tt.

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

**SIGN read too early on the extracted vtc.** The offset bench read SIGN at a fixed 44 ns. On the
extracted vtc the crossings at ff_hot fall near 44 ns, so `make sign-mismatch` counted 22 readings
against the crossing order in 16 of 30 samples, and in sample 17 the late crossing of the -2 mV case
fell past the 45 ns run. The bench now runs 60 ns and reads SIGN 3 ns after the later crossing, and
no reading disagrees in any sample (commit 49954b4).

**Step limit and the bow.** On the extracted vtc a conversion costs about 60 s of wall time in the
convert bench (423 s for seven at tt, `signoff run` at commit e780fe9, eight runs at a time). The
0.1 ns step limit of the decks sets most of the 11,836 timepoints of that run. With a 0.4 ns limit
the convert deck at tt took 240 s with 6,645 timepoints and gave the same words but one (507
against 508 at -3.9 mV), and the sweep at tt took 517 s against 1,035 s, but its bow rose from 0.70
to 0.83 code. With a 0.05 ns limit the sweep gives a bow of 0.72 code at tt and 0.94 at ff_hot
against 0.70 and 0.92 with 0.1 ns, and a 1 ns limit stopped the convert deck with a timestep too
small. The 0.1 ns limit therefore stays, and the bow of the channel is not a step-size effect.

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

**Test-mode period taken at the start of the window.** The testmode bench took the ring period over
18 cycles from 3 ns after CLK rose, where the ring ran up to 7% fast, so the count was judged against
a period that did not hold over the window (6.84 codes at ff_hot and 2.11 at tt at commit 652df9f).
The bench now takes the period as the mean over the whole cycles inside each window, and prints the
period over the first and the last five of them, the drift between them and the movement of IRING and
VBP. With this bench alone (commit 1925559) the error was 0.69 codes at tt and 0.12 at ff_hot; the
drift itself is open (test-mode attempt 1).
