# anaphase-ramp ADC channel

anaphase-ramp is a time-domain ADC channel of 8 bits at 10 MS/s for IHP SG13G2, made for the receive
path of a wearable ultrasound receiver. It runs from 1.2 V (1.08 to 1.32 V) over 0 to 85 C, takes a
differential input of 500 mVpp around 0.6 V and delivers a 10-bit word every 100 ns. Its supply is
shared with the beamforming logic.

While CLK is low, each input is tracked on a 500 fF MIM capacitor with bottom-plate sampling. When
CLK rises, the bottom plate is switched to VDD and a cascoded PMOS source of 7 uA charges the top
plate until a crossing detector fires at a fixed gate-source voltage below VDD. The two sides cross
at times whose difference follows the differential input. Because the sampled voltage, the ramp and
the trip point all move with VDD, a step on the supply leaves the crossing times in place.

A gated ring oscillator of six stages and 12 phases runs from the first crossing to the second. Its
stages are starved by long-channel mirrors of a 10 uA current taken from the same reference as the
ramps, so the time LSB follows the ramp slope over process. The logic combines two coarse counters,
the latched phase state and the order of the crossings into the signed count of the conversion.

## Block diagram

```
            CLK  TEST  RST_N                                   IREF
             |     |     |                                       |
          +--v-----v--+  | phases, WIN, LAT, DONE,   +-----------v-----------+
          |  clkgen   |--+ RING_RST, TEST_Q -------->|   vtc (both sides)    |
          +-----------+  |                           | sample, C_S, source,  |
 VINP, VINN -------------|-------------------------->| steering, detectors   |
                         |                           +---+-------+------+----+
                         |                            TP |    TN |      | IRING
                         |                    +----------v-------v-+  +-v-----+
                         |   WIN, TEST_Q ---->|  tdc_gate          |  |  gro  |
                         |                    |  EN, sign mutex    |->| 6 st. |
                         |                    +----------+---------+EN| 12 ph |
                         |                          SIGN |            +-+---+-+
                         |                               |       ph0, ph3|   | 6 pairs
                         |                               |               |  +v------------+
                         |                               |               |  | latch x 6   |<- LAT
                         v                               v               v  +-----+-------+
                       +---------------------------------------------------------v-------+
                       |  adc_logic (SystemVerilog): ring counters, phase encoder,       |
                       |  conversion control, output register       clocks: CLK, DONE  |
                       +---------------------------------+-------------------------------+
                                                         v
                                                     DOUT[9:0]
```

clkgen derives the switch phases, the conversion window WIN, the latch strobe LAT, the capture
clock DONE and the ring reset RING_RST from CLK. vtc holds both sampling sides, their ramp sources
and crossing detectors, and the bias of the ring (IRING). tdc_gate enables the ring between the two
crossings and decides which side crossed first (SIGN). The six latches capture the phase pairs of
the ring, and adc_logic turns them and the counts of PH0 and PH3 into the output word.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the beamforming logic |
| VINP, VINN | analog in | 0.6 V common mode, 500 mVpp differential full scale |
| IREF | analog in | 5 uA reference current sunk from the pin, which is a diode-connected PMOS to VDD |
| CLK | digital in | 10 MHz, 50% duty; low tracks, high converts |
| RST_N | digital in | asynchronous reset of the logic, active low |
| TEST | digital in | sampled at each rising edge of CLK; high selects test mode for the window that this edge opens |
| DOUT[9:0] | digital out | word of the previous conversion, updated at the rising edge of CLK |

## Timing

A conversion takes one period of CLK. The input is tracked while CLK is low and sampled when the
reset switch of the top plate opens after the rising edge. The ramps then run and both crossings
must fall inside WIN, which lasts the high time of CLK. After the falling edge the latches capture
the ring, DONE hands the result to the logic, and the ring is held in reset while the next sample
is tracked. The word of a conversion appears on DOUT at the next rising edge of CLK, so the latency
is one period.

The delays below are from `signoff sim signoff/adc.toml clkgen_block --corner tt` at commit
15c8509 (clkgen schematic with the gate loads of the bench, 1.2 V, 27 C). Every delay is measured
between the 50% points of CLK and of the signal.

| Event | Signal | Edge of CLK | Delay (ns) |
|---|---|---|---|
| TEST_Q follows TEST | TEST_Q rises | rising | 0.22 |
| reset switch opens, the sampling instant | PHR falls | rising | 0.60 |
| ring reset released | RING_RST falls | rising | 0.64 |
| window opens | WIN rises | rising | 0.84 |
| input switch opens | PHI falls | rising | 0.89 |
| bottom plate to VDD | PHH_B falls | rising | 1.23 |
| ramp starts | RMP rises | rising | 1.28 |
| window closes | WIN falls | falling | 0.84 |
| latch strobe | LAT rises | falling | 1.98 |
| capture by the logic | DONE rises | falling | 3.07 |
| reset switch closes | PHR rises | falling | 4.94 |
| latch strobe ends | LAT falls | falling | 5.08 |
| bottom plate released | PHH_B rises | falling | 5.08 |
| ramp stops | RMP falls | falling | 5.22 |
| input switch closes | PHI rises | falling | 5.43 |
| ring held | RING_RST rises | falling | 6.04 |

The same run gives a WIN width within 6.9 ps of the CLK high time. The waveforms below keep the
order of the events but are not to scale.

### Conversion

```
              0                                   50 ns                   100 ns
               ___________________________________                         _______
CLK       ____|                                   |_______________________|
          _______                                              ___________________
PHR              |____________________________________________|
          ___________                                             ________________
PHI                  |___________________________________________|
          _____________                                         __________________
PHH_B                  |_______________________________________|
                         _______________________________________
RMP       ______________|                                       |_________________
                     ________________________________
WIN       __________|                                |____________________________
                                 _________
EN        ______________________|         |_______________________________________
                                                         ______
LAT       ______________________________________________|      |__________________
                                                            ________________
DONE      _________________________________________________|                |_____
          ________                                                   ________
RING_RST          |_________________________________________________|        |____
DOUT      == previous word ================================================X== new word ==
```

EN rises after the first crossing of TP and TN and falls after the second, with the same delay
from either side. It stays high a little less than half a stage delay longer than the interval, so
that the count of an interval is the interval over the stage delay, rounded, for either order of the
crossings and down to zero (row centre). In test mode the ramps stay off and EN follows WIN, so the
ring runs for the high time of CLK.

### Test mode

```
              0                                   50 ns                   100 ns
               ___________________________________                         _______
CLK       ____|                                   |_______________________|
            ______________________________________________________________________
TEST      _|
                 _________________________________________________________________
TEST_Q    ______|
RMP       ________________________________________________________________________
                     ________________________________
WIN       __________|                                |____________________________
                       ________________________________
EN        ____________|                                |__________________________
                                                         ______
LAT       ______________________________________________|      |__________________
                                                            ________________
DONE      _________________________________________________|                |_____
          ________                                                   ________
RING_RST          |_________________________________________________|        |____
DOUT      == previous word ================================================X== ring count ==
```

## Output coding

| Condition | DOUT |
|---|---|
| conversion | 512 plus the signed phase count, clipped to 0 and 1023 (offset binary) |
| test mode | phase count of the window, saturated at 1023 |
| captured phase state that is not a thermometer code with one boundary | 1023, in either mode |
| first word after RST_N | 0 |

A positive differential input (VINP above VINN) gives codes above 512. At the typical corner the
convert testbench gives 324 at -250 mV and 698 at +250 mV, from `signoff run signoff/adc.toml` at
commit 8ae93c6.

## Integration

The channel shares VDD (1.08 to 1.32 V) with the logic around it and needs no supply of its own.
IREF must sink 5 uA from the pin, where a diode-connected PMOS to VDD inside the channel sets the
pin voltage. The words of the first conversions after VDD and IREF come up are wrong until the bias
lines of the channel have settled, and must be discarded. CLK is a 10 MHz clock of 50% duty. Because WIN lasts the high time of CLK, the duty
sets both the time that the ramps have to cross and the window of test mode.

VINP and VINN are driven at a common mode of 0.6 V with a differential full scale of 500 mVpp. The
whole-channel testbenches drive each input through 500 ohm, load every DOUT bit with 10 fF and give
CLK edges of 100 ps.

For simulation at the top level, the real-number model model/adc_front_model.sv stands in for the
analog blocks and runs with the RTL of the logic (rtl/*.sv). model/adc_model_top.sv is the top that
connects them. The model reads a parameter file of `name = value` lines for one corner, which the
bench model_blocks writes by running `python3 -m measure.blocks` under signoff on the block
testbenches of that corner. A parameter file belongs to its corner and must not be used at another.

The model's equations follow the circuit. Each side crosses at its intercept plus its gain times its
input's distance from 0.6 V, plus its supply sensitivity times the supply's distance from the
corner's. EN rises at the first crossing (at WIN rise in test mode) and falls the extension after
the second crossing or after WIN falls. The ring makes its first step the start latency after EN
rises, and its stage delay is a twelfth of its period at EN rise, which follows VDD and grows with
the time since EN rose by the drift that front_block measures. Each side's sample carries Gaussian
noise from a seeded generator, sized by the noise testbench. A stop in mid-edge is decided by three
constants of the model itself (the latch's offset spread, and the trip and runt band of the counter
buffers), which no block run measures.

## Production test mode

With TEST high at a rising edge of CLK, the channel counts the ring over the window that this edge
opens and delivers the count on DOUT at the next rising edge. The count is 12 times 50 ns over the
ring period. At tt, ss_cold and ff_hot the period row of the gro configuration keeps the ring period
between 1.0 and 1.5 ns, and the testmode bench gives counts of 506, 398 and 550 (CI of 1b3fd19), so
at those corners the count lies between about 400 and 600. At the ff process, 0 C and 1.32 V, a
crossing of the supply and temperature ranges, the drawn ring stops about 9 ns after EN rises, inside
the window, so the count there is far below 400 and wrong; this is an open item. Because the time LSB of a conversion is the
ring period over 12, it equals 50 ns divided by the test-mode count. The test_mode row bounds the
count against the ring period of the same transient.

The ring period drifts across the 50 ns window by 2.2%, 0.8% and 8.0% at tt, ss_cold and ff_hot,
because the start of the ring kicks its bias lines (CI of 1b3fd19). The LSB that test mode reports
can therefore differ from the LSB of a conversion, which runs the ring for a shorter time.

The mean ring period of a +FS conversion at the typical process is given below over the supply and
temperature range. It comes from `make ring-period` at commit 4707908, which runs front_block (the
extracted vtc and gro with tdc_gate and the latch loads as schematics, the ring on the vtc's own
IRING) with the clock generator's timing at tt. At 1.2 V and 27 C the mean period of 1.166 ns gives
a time LSB of about 97 ps. Within each run the ring starts faster than this mean and slows as the
kick of its start on IRING settles.

| VDD (V) | 0 C (ns) | 27 C (ns) | 85 C (ns) |
|---|---|---|---|
| 1.08 | 1.314 | 1.301 | 1.272 |
| 1.20 | 1.176 | 1.166 | 1.144 |
| 1.32 | 1.109 | 1.099 | 1.077 |

## Specification and results

The worst figures, their corners and margins come from `.ci/run` in a fresh clone of commit 1b3fd19
(CI of 1b3fd19 below), whose `signoff run signoff/adc.toml` ended SIGNOFF OPEN with supply_step,
sndr and bow missed. Every row must hold at tt, ss_cold and ff_hot unless its limit names a condition.
The source is the view of the block that a row judges, where extracted layout means vtc and gro
extracted (capacitance only) with clkgen, tdc_gate and the latches as schematics.

| Corner | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | 0 | wcs |
| ff_hot | ff | 1.32 | 85 | bcs |

| Row | Limit | Worst | Corner of the worst | Margin | Source | Run |
|---|---|---|---|---|---|---|
| function_tt, bad codes of back-to-back conversions | at most 0 codes, tt only | 0 codes | tt | 0 | extracted layout | CI of 1b3fd19 |
| function, bad codes of back-to-back conversions | at most 0 codes | 0 codes | all | 0 | extracted layout | CI of 1b3fd19 |
| span, codes covered by the 17-level sweep over 500 mVpp | at least 256 codes | 327 codes | ss_cold | 71 codes | extracted layout | CI of 1b3fd19 |
| monotonic, steps of the sweep whose code does not rise | at most 0 steps | 0 steps | all | 0 | extracted layout | CI of 1b3fd19 |
| supply_step, code shift from a 20 mV VDD step 2 ns after the first crossing of a full-scale conversion, share of span | at most 1.2% | 1.53% | ss_cold | missed by 0.33% | extracted layout | CI of 1b3fd19 |
| noise, input-referred rms from .noise | at most 0.8 mV, at 85 C | 0.656 mV | ff_hot | 0.144 mV | extracted layout | CI of 1b3fd19 |
| offset, untrimmed input-referred | sigma at most 7.8 mV over 30 samples | 4.32 mV | tt, 30 samples | 3.48 mV | extracted layout | CI of 1b3fd19 |
| power at 10 MS/s, logic included | at most 250 uW, tt only | 239 uW | tt | 11 uW | extracted layout | CI of 1b3fd19 |
| test_mode, count against 12 x 50 ns over the ring period | at most 1 code | 0.635 codes | ff_hot | 0.365 codes | extracted layout | CI of 1b3fd19 |
| sndr, -1 dBFS sine near 1 MHz | at least 43 dB | 41.6 dB | ff_hot | missed by 1.4 dB | model | CI of 1b3fd19 |
| agreement, model against transistors on the 17-level sweep | at most 2 codes | 2 codes | ff_hot | 0 | model and extracted layout | CI of 1b3fd19 |
| sndr_stretch, -1 dBFS sine near 1 MHz | at least 46 dB, stretch | 41.6 dB | ff_hot | missed by 4.4 dB | model | CI of 1b3fd19 |
| ripple_sidebands, 20 mVpp supply ripple at 1.1 MHz | at most -45 dBc, stretch | -42.2 dBc | ss_cold | missed by 2.8 dB | model | CI of 1b3fd19 |
| logic_bench, failed checks of the logic around the model | at most 0 checks, tt only | 0 checks | - | 0 | model | CI of 1b3fd19 |
| logic_reset, output bits unknown after reset | at most 0 bits, tt only | 0 bits | - | 0 | RTL | CI of 1b3fd19 |
| flow_route, routing violations of the logic | at most 0 violations | 0 | - | 0 | routed logic | CI of 1b3fd19 |
| flow_setup_slow, setup slack at the slow library corner, 5% derate | at least 0 ns | 0.247 ns | slow | 0.247 ns | routed logic | CI of 1b3fd19 |
| flow_hold_slow, hold slack at the slow library corner, 5% derate | at least 0 ns | 0.307 ns | slow | 0.307 ns | routed logic | CI of 1b3fd19 |
| flow_setup_fast, setup slack at the fast library corner, 5% derate | at least 0 ns | 0.466 ns | fast | 0.466 ns | routed logic | CI of 1b3fd19 |
| flow_hold_fast, hold slack at the fast library corner, 5% derate | at least 0 ns | 0.101 ns | fast | 0.101 ns | routed logic | CI of 1b3fd19 |
| bow, crossing-time differences of the sweep from their end-point line, over the ring LSB | at most 0.5 codes | 0.897 codes | ff_hot | missed by 0.40 | extracted layout | CI of 1b3fd19 |
| bias_peaking_iref, impedance of the IREF line over its value at 1 kHz | at most 1.15 | 1.00 | all | 0.15 | extracted layout | CI of 1b3fd19 |
| bias_peaking_vcas, response of the vcas line to a current at IREF over its value at 1 kHz | at most 1.15 | 1.00 | all | 0.15 | extracted layout | CI of 1b3fd19 |
| gate_sign, SIGN against the crossing order 20 ps and 3 ps apart | at most 0 readings | 0 readings | all | 0 | schematic | CI of 1b3fd19 |
| centre, count of intervals of 0 to 3 stage delays in both orders against the interval over the stage delay | at most 1 code | 0.506 codes | ff_hot | 0.494 codes | extracted ring, schematic tdc_gate | CI of 1b3fd19 |

Stretch rows are printed and gate nothing. The flow rows come from the OpenROAD flow of the logic,
which times its own library corners. The last five rows are the project's own.

## Power

The power bench at the typical corner and 10 MS/s, with the logic as transistors, gives the split
below, filled in from the same sign-off run.

| Part | Power (uW) | Run |
|---|---|---|
| analog (clkgen, vtc, tdc_gate, gro, latches, buffers) | 181 | CI of 1b3fd19 |
| logic | 58 | CI of 1b3fd19 |
| total | 239 | CI of 1b3fd19 |

## Open items

Three rows are not met on the present design, and signoff/pending holds each with its reason. The
code moves by 1.53% of span after a 20 mV supply step 2 ns after the first crossing at ss_cold
against 1.2%, because the ring's period still follows VDD there. The moment matters: a step 10 ns
after the rising edge of CLK, while the ramps run, moves the code by 1.84% of span at ss_cold and
0.81% at tt (doc/corner_runs.md), so at ss_cold a step while the ramps run moves the code more. The
model's SNDR at ff_hot is 41.6 dB against 43 dB, because the ring starts about 14% fast and settles
over about 10 ns after the kick of its start on its bias lines. The crossing-time differences bow by
up to 0.90 code against the project's 0.5. At the ff process, 0 C and 1.32 V the drawn ring stops
about 9 ns after EN rises (gro_block and ring_start, doc/corner_runs.md), so the test-mode count
there is wrong, and so is the count of any interval longer than that; no conversion was run there.
Some stops of the ring leave a held phase unresolved for more than 2 ns, most at ss_cold (hold
sweep, doc/corner_runs.md). The other misses at crossed corners are listed in doc/corner_runs.md.

## Figures

The curves below were made by `make datasheet-plots` from the run folders of `.ci/run` at commit
4707908, before the EN gate of b9b1e9c, and by `make ring-period`. They were not made again
since.

![Transfer curve](transfer.png)

DOUT over the 17-level sweep at the three corners, with the model's codes as open circles.

![Bow](bow.png)

Distance of the unrounded crossing-time differences from their end-point line, in codes.

![Spectrum](spectrum.png)

Spectrum of the model for a -1 dBFS sine near 1 MHz at the corner of the lowest SNDR.

![Ring period](ring_period.png)

Mean ring period of a +FS conversion at the typical process against VDD at 0, 27 and 85 C, from
`make ring-period`.

![vtc layout](vtc_layout.png)

Layout of vtc, both sampling sides, ramp sources and detectors.

![gro layout](gro_layout.png)

Layout of the gated ring oscillator.

![logic layout](logic_layout.png)

Layout of adc_logic from the OpenROAD flow.
