# anaphase-ramp

anaphase-ramp is an 8-bit, 10 MS/s time-domain ADC channel for the receive path of a wearable
ultrasound receiver, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). It converts a 500 mVpp
differential input around 0.6 V into a 10-bit word every 100 ns and shares its supply with the
beamforming logic.

Each side samples its input onto a 500 fF MIM capacitor by bottom-plate sampling. After sampling the
bottom plate is switched to VDD and a cascoded PMOS current source of 7 uA charges the top plate
until a crossing detector, which trips a fixed gate-source voltage below VDD, fires. The capacitor,
the ramp and the threshold all move with VDD, so a step on the supply leaves the crossing times in
place. A six-stage gated ring oscillator with 12 phases runs between the two crossings, and
SystemVerilog logic turns its phase state and two coarse counters into the output word.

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

The figures below come from `signoff run signoff/adc.toml` in the CI run of commit d5f5b0a (its
spec/table.md), on the schematic with estimated wire loads. No block is drawn yet, so no figure is
from an extracted layout. Rows that are not met stand in signoff/pending with
their reason.

| Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|
| function_tt: bad codes, whole channel (transistors) | at most 0 | 0 codes | tt | 0 | 0 | met |
| function: bad codes, every corner (transistors) | at most 0 | 0 codes | tt | 0 | 0 | met |
| span: codes of the 17-level sweep | at least 256 | 202 codes | ss_cold | 202 | 337 | missed |
| monotonic: steps that do not rise | at most 0 | 0 steps | tt | 0 | 0 | met |
| supply_step: code shift from a 20 mV step, share of span | at most 1.2 | 1.98 % | ss_cold | 0.89 | 1.98 | missed |
| noise: input-referred, estimate from .noise at 85 C | at most 0.8 | 0.710 mV | ff_hot | 0.633 | 0.710 | met |
| offset: sigma over 30 mismatch samples | at most 7.8 | 6.04 mV | tt | 6.04 | 6.04 | met |
| power at 10 MS/s, logic as transistors | at most 250 | 161 uW | tt | | | met (analog 118 uW, logic 43 uW) |
| test_mode: count against 12 x 50 ns over the ring period | at most 1 | 1.32 codes | tt | 1.09 | 1.32 | missed |
| sndr, agreement (model) | | | | | | not built |
| logic_bench, logic_reset (RTL around the model) | | | | | | not built |
| flow rows (OpenROAD flow of the logic) | | | | | | not built |
| rtl_code_rules: failed code checks in Icarus (project row) | at most 0 | 0 | | | | met |
| rtl_reset: unknown output bits after reset in Icarus (project row) | at most 0 | 0 | | | | met |

At tt the convert bench gives the words 371, 441, 509, 514, 583 and 653 for -250, -125, -3.9,
+3.9, +125 and +250 mV, and the earliest and latest crossings are 11.0 and 28.8 ns after the rising
edge of CLK. The ring period in the channel is 1.52 ns at tt (2.23 ns at ss_cold, 1.15 ns at ff_hot),
and EN stays high 127 ps longer than CLK in test mode, against the half stage delay (about 64 ps) of
the plan. After the 20 mV supply step the ring period falls 2.5% at tt and 3.9% at ss_cold.

## Running

Everything is built from source by make. The channel at the typical corner, with its codes:

    make convert

The tests of the logic (Icarus) and of the measurement code (pytest), as CI runs them:

    make test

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
| benches/ | ngspice testbenches, one a row of the specification and one a block |
| rtl/ | the conversion logic in SystemVerilog |
| measure/ | Python measurement of words, span, reversals, step shift and test counts |
| scripts/ | gm/ID and delay tables, synthesis of the logic, gate netlist to SPICE |
| tests/ | pytest tests, Icarus tests of the logic, planted faults, test inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |

## Run times

CPU time of each ngspice run in `signoff run` in the CI run of commit d5f5b0a, one thread a run on a
machine with 8 cores. Block benches are not run by signoff, because no row uses them.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert | 641 s | 566 s | 666 s |
| sweep | 1554 s | 1380 s | 1633 s |
| step | 610 s | 500 s | 650 s |
| testmode | 831 s | 670 s | 1072 s |
| noise | 2 s | 2 s | 2 s |
| offset, 30 samples | 457 s | | |
| power | 1919 s | | |

`.ci/run` took 2697 s of wall time (45 minutes) in a fresh clone of that commit, over its 30-minute
aim. The power bench, with the logic as 3,054 transistors, starts after the other benches have taken
the cores and sets the wall time.
