# anaphase-ramp

anaphase-ramp is an 8-bit, 10 MS/s time-domain ADC channel for the receive path of a wearable
ultrasound receiver, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). It converts a 500 mVpp
differential input around 0.6 V into a 10-bit word every 100 ns and shares its supply with the
beamforming logic.

Each side samples its input onto a 500 fF MIM capacitor by bottom-plate sampling. After sampling the
bottom plate is switched to VDD and a cascoded PMOS current source of 7 uA charges the top plate
until a crossing detector, which trips a fixed gate-source voltage below VDD, fires. The capacitor,
the ramp and the threshold all move with VDD, so a step on the supply leaves the crossing times in
place. A six-stage gated ring oscillator with 12 phases runs between the two crossings. Its stages
are starved by long-L mirrors of a 10 uA current from the same reference as the ramps, so the time
LSB follows the ramp slope over process. SystemVerilog logic turns the phase state and two coarse
counters into the output word.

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

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the beamforming logic |
| VINP, VINN | analog in | 0.6 V common mode, 500 mVpp differential full scale |
| IREF | analog in | 5 uA reference current sunk from the pin, which is a diode-connected PMOS to VDD |
| CLK | digital in | 10 MHz, 50% duty; low tracks, high converts |
| RST_N | digital in | asynchronous reset of the logic, active low |
| TEST | digital in | sampled at each rising edge of CLK; high gates the ramps off and counts the ring over the CLK high time |
| DOUT[9:0] | digital out | word of the previous conversion, updated at the rising edge of CLK |

In conversion mode DOUT is offset binary, 512 plus the signed phase count, clipped to 0 and 1023. In
test mode DOUT is the phase count of the window, saturated at 1023. A captured phase state that is
not a thermometer code with one boundary gives 1023 in either mode. The first word after RST_N is 0.

## Results

The figures below come from `.ci/run` in a fresh clone of commit 0af90be with an empty HOME, which
ran `signoff run signoff/adc.toml` whole and ended SIGNOFF OPEN. Every figure is on the schematics
with estimated wire loads (Layout explains why). Rows that are not met stand in signoff/pending with
their reason.

| Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|
| function_tt: bad codes, whole channel (transistors) | at most 0 | 0 codes | tt | 0 | 0 | met |
| function: bad codes, every corner (transistors) | at most 0 | 0 codes | tt | 0 | 0 | met |
| span: codes of the 17-level sweep | at least 256 | 324 codes | ss_cold | 324 | 384 | met |
| monotonic: steps that do not rise | at most 0 | 0 steps | tt | 0 | 0 | met |
| supply_step: code shift from a 20 mV step, share of span | at most 1.2 | 1.86 % | ss_cold | 0.53 | 1.86 | missed |
| noise: input-referred, estimate from .noise at 85 C | at most 0.8 | 0.664 mV | ff_hot | 0.564 | 0.664 | met |
| offset: sigma over 30 mismatch samples | at most 7.8 | 3.27 mV | tt | 3.27 | 3.27 | met |
| power at 10 MS/s, logic as transistors | at most 250 | 195 uW | tt | | | met (analog 136 uW, logic 59 uW) |
| test_mode: count against 12 x 50 ns over the ring period | at most 1 | 0.69 codes | tt | 0.12 | 0.69 | met |
| bow: unrounded crossing-time differences from their end-point line (project row) | at most 0.5 | 0.811 codes | ff_hot | 0.413 | 0.811 | missed |
| bias_peaking_iref, bias_peaking_vcas: peaking of the vtc bias lines (project rows) | at most 1.15 | 1.00 | tt | 1.00 | 1.00 | met |
| gate_sign: SIGN against the crossing order, 20 ps and 3 ps apart (project row) | at most 0 | 0 | tt | 0 | 0 | met |
| sndr, agreement (model) | | | | | | not built |
| logic_bench, logic_reset (RTL around the model) | | | | | | not built |
| flow rows (OpenROAD flow of the logic) | | | | | | not built |
| rtl_code_rules: failed code checks in Icarus (project row) | at most 0 | 0 | | | | met |
| rtl_reset: unknown output bits after reset in Icarus (project row) | at most 0 | 0 | | | | met |

Both planted faults were caught: the logic fault fails rtl_code_rules, and the circuit fault (SIGN
read from the dummy half of the metastability filter) fails gate_sign.

At tt the convert bench gives the words 320, 415, 509, 515, 608 and 704 for -250, -125, -3.9, +3.9,
+125 and +250 mV. The earliest and latest crossings are 16.0 and 34.0 ns after the rising edge of
CLK at tt, 11.9 and 32.2 ns at ss_cold and 21.9 and 37.8 ns at ff_hot. The ring period in the
channel is 1.12 ns at tt, 1.50 ns at ss_cold and 1.00 ns at ff_hot (step bench). After the 20 mV
supply step it falls 2.1% at tt, 4.0% at ss_cold and 1.2% at ff_hot, which sets the supply_step
miss (1.04%, 1.86% and 0.53% of the span). The test-mode count is 0.69, 0.35 and 0.12 codes from
12 x 50 ns over the mean period of the window, and that period drifts 2.4%, 1.1% and 6.4% across the
window at tt, ss_cold and ff_hot (signoff sim of the testmode deck). The vtc alone bows 5, 8 and
13 ps at tt, ss_cold and ff_hot (vtc_sweep), against about 50 to 70 ps in the channel.

Runs outside CI are recorded in doc/corner_runs.md: the block benches at the crossed corners, the
step bench with a step down, and SIGN against the crossing order over 30 mismatch samples at ff_hot.

## Layout

vtc and gro have been drawn by short gdstk scripts that take their transistors, resistors and MIM
capacitors from the kit's PCells, each with a configuration of kind analog that runs DRC with the
kit's KLayout deck, LVS against the block's schematic, capacitance extraction, one row of the block
alone and a planted layout fault. They are kept on the branch drawn-blocks and are not part of this
tree, because LVS needs the block schematics without their estimated wire loads, and without them the
whole channel loses its operating point (signoff/pending, operating-point). The channel's figures
above are therefore all on the schematics with estimated wire loads.

| Block | Area | Extracted wire | DRC, LVS | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| vtc | 32,228 um2 | 818 fF | pass | ramp_slope, 11 to 17 mV/ns | 13.85 | 12.27 | 15.69 |
| gro | 3,310 um2 | 230 fF, 6.1 to 8.2 fF a phase | pass | period, 1.0 to 1.5 ns | 1.62 | 2.12 | 1.54 |

These figures come from `signoff run signoff/vtc.toml` and `signoff run signoff/gro.toml` on that
branch. The drawn ring misses its period row at ss_cold, because its phases carry about twice the
3 fF of wire that the starve current was sized for. On the extracted vtc the channel converts every
word right at tt and ss_cold (convert, spans of 386 and 325 codes) and finds no operating point at
ff_hot.

## Running

Everything is built from source by make. The channel at the typical corner, with its codes:

    make convert

The tests of the logic (Icarus) and of the measurement code (pytest), as CI runs them:

    make test

Runs outside CI, each a make target: `make crossed` (block benches at the crossed corners, from
benches/crossed.toml), `make step-down` (the step bench with a 20 mV step down) and
`make sign-mismatch` (the offset bench over 30 mismatch samples at ff_hot).

Sign-off is `signoff run signoff/adc.toml` (or `make signoff`). It needs the signoff command, which
is a tool of this project's flow and is not part of the repository. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. `.ci/run` installs what it uses, builds everything, runs signoff
on every configuration in signoff/ and then `make test`.

The project needs ngspice 45 (with OSDI and d_cosim), Verilator 5 and g++ for the co-simulated logic,
Icarus Verilog 13 for the logic tests, Yosys with read_slang,
the IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy and pytest, and signoff.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (vtc, clkgen, tdc_gate, gro, latch), adc_front and adc_channel above them, and the co-simulation cell of the logic |
| benches/ | ngspice testbenches, one a row of the specification and one a block, the fixtures that the whole-channel benches and the vtc benches share, and the crossed-corner configuration |
| rtl/ | the conversion logic in SystemVerilog |
| measure/ | Python measurement of words, span, reversals, bow, step shift and test counts |
| scripts/ | gm/ID and delay tables, synthesis of the logic, gate netlist to SPICE |
| tests/ | pytest tests, Icarus tests of the logic, planted faults, test inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |

## Run times

Wall time of each ngspice run in `.ci/run` at commit 0af90be, one thread a run on 8 cores, taken
from the times of each run's deck and log. CPU time was not recorded apart; under load a run's wall
time exceeds its CPU time. Block benches are not run by signoff unless a row uses them.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert (7 conversions) | 354 s | 343 s | 346 s |
| sweep (18 conversions) | 840 s | 808 s | 828 s |
| step (5 conversions) | 327 s | 315 s | 329 s |
| testmode (4 windows) | 542 s | 419 s | 436 s |
| power (2 conversions, logic as transistors) | 938 s | | |
| gate_sign | 20 s | 21 s | 19 s |
| noise | 2 s | 2 s | 2 s |
| vtc_bias | 6 s | 6 s | 5 s |
| offset, 30 samples | 2007 s in all | | |

The runs add up to about 8,900 s, or 2.5 core-hours. `.ci/run` took 1822 s of wall time, 22 s over
its 30-minute aim, and the power bench, at 938 s, is 38 s over its 15-minute aim. The power bench
now averages one conversion after the unjudged one (it was two), which took it from 27 to 16 minutes.
