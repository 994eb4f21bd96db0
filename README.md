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

The figures below come from `signoff run signoff/adc.toml` in the work tree at commit 030362a, on
the schematic with estimated wire loads. The testmode deck at ff_hot and the power deck did not
converge in that run, so each now carries its own shunt option, and their figures come from
`signoff sim` of those decks afterwards (the power run took 37 minutes of wall time on a loaded
machine). No block is drawn yet, so no figure is from an extracted layout. Rows that are not met
stand in signoff/pending with their reason.

| Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|
| function_tt: bad codes, whole channel (transistors) | at most 0 | 0 codes | tt | 0 | 0 | met |
| function: bad codes, every corner (transistors) | at most 0 | 0 codes | tt | 0 | 0 | met |
| span: codes of the 17-level sweep | at least 256 | 324 codes | ss_cold | 324 | 384 | met |
| monotonic: steps that do not rise | at most 0 | 0 steps | tt | 0 | 0 | met |
| supply_step: code shift from a 20 mV step, share of span | at most 1.2 | 1.86 % | ss_cold | 0.53 | 1.86 | missed |
| noise: input-referred, estimate from .noise at 85 C | at most 0.8 | 0.664 mV | ff_hot | 0.564 | 0.664 | met |
| offset: sigma over 30 mismatch samples | at most 7.8 | 3.27 mV | tt | 3.27 | 3.27 | met |
| power at 10 MS/s, logic as transistors | at most 250 | 193 uW | tt | | | met (analog 136 uW, logic 57 uW) |
| test_mode: count against 12 x 50 ns over the ring period | at most 1 | 6.84 codes | ff_hot | 0.41 | 6.84 | missed |
| bow: unrounded crossing-time differences from their end-point line (project row) | at most 0.5 | 0.811 codes | ff_hot | 0.413 | 0.811 | missed |
| bias_peaking_iref, bias_peaking_vcas: peaking of the vtc bias lines (project rows) | at most 1.15 | 1.00 | tt | 1.00 | 1.00 | met |
| sndr, agreement (model) | | | | | | not built |
| logic_bench, logic_reset (RTL around the model) | | | | | | not built |
| flow rows (OpenROAD flow of the logic) | | | | | | not built |
| rtl_code_rules: failed code checks in Icarus (project row) | at most 0 | 0 | | | | met |
| rtl_reset: unknown output bits after reset in Icarus (project row) | at most 0 | 0 | | | | met |

At tt the convert bench gives the words 320, 415, 509, 515, 608 and 704 for -250, -125, -3.9, +3.9,
+125 and +250 mV. The earliest and latest crossings are 16.0 and 34.0 ns after the rising edge of
CLK at tt, 11.9 and 32.2 ns at ss_cold and 21.9 and 37.8 ns at ff_hot. The ring period in the
channel is 1.12 ns at tt, 1.50 ns at ss_cold and 1.00 ns at ff_hot (step bench). After the 20 mV
supply step it falls 2.1% at tt, 4.0% at ss_cold and 1.2% at ff_hot, which sets the supply_step
miss. The vtc alone bows 5, 8 and 13 ps at tt, ss_cold and ff_hot (vtc_sweep), against about 50 to 70 ps
in the channel.

Runs outside CI are recorded in doc/corner_runs.md: the block benches at the crossed corners, the
step bench with a step down, and SIGN against the crossing order over 30 mismatch samples at ff_hot.

## Layout

vtc and gro are drawn by layout/vtc.py and layout/gro.py, short gdstk scripts that take their
transistors, resistors and MIM capacitors from the kit's PCells. Each block is signed off on its own
by signoff/vtc.toml or signoff/gro.toml: DRC with the kit's KLayout deck, LVS against
cells/vtc.spice or cells/gro.spice, capacitance extraction, one row of the block alone and a planted
layout fault that LVS must catch.

In the vtc the sampling capacitors are four 125 fF units a side in a common-centroid array (ABBA
over BAAB) inside a ring of 16 dummy units, and both ramp sources and the master share one
common-centroid row with dummies at both ends. One side is drawn once and placed twice, mirrored,
and so is the detector. The ring is one stage cell placed six times in the order 0, 5, 1, 4, 2, 3,
every other cell mirrored, with the bias and the resistor share at one end.

| Block | Area | Extracted wire | DRC, LVS | Own row | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| vtc | 32,228 um2 | 818 fF | pass | ramp_slope, 11 to 17 mV/ns | 13.85 | 12.27 | 15.69 | met |
| gro | 3,310 um2 | 230 fF, 6.1 to 8.2 fF a phase | pass | period, 1.0 to 1.5 ns | 1.62 | 2.12 | 1.54 | missed |
| gro | | | | hold_drift, at most 20 mV | 0.97 | 1.42 | 0.30 | met |

The figures come from `signoff run signoff/vtc.toml` and `signoff run signoff/gro.toml` at the merge
of the drawn blocks. The ring's phases carry about twice the 3 fF of wire that its starve current was
sized for, so the drawn ring is slow, and a starve current raised 1.35 times shortened the period by
only 10%. On the extracted vtc the channel converts every word right at tt and ss_cold (spans of
386 and 325 codes, convert), but finds no operating point at ff_hot. The benches of the channel
therefore still simulate the schematics of both blocks, which no longer hold the estimated wire
inside the blocks, and both items stand in signoff/pending.

![vtc layout](doc/vtc_layout.png)

![gro layout](doc/gro_layout.png)

## Running

Everything is built from source by make. The channel at the typical corner, with its codes:

    make convert

The tests of the logic (Icarus) and of the measurement code (pytest), as CI runs them:

    make test

The drawn blocks are written by `make layout` into build/layout, by short gdstk scripts in layout/
that take their transistors and resistors from the kit's PCells. They run under $PYTHON_EXE, the
Python that holds KLayout's module, with gdstk installed there from requirements.txt.
`make doc/vtc_layout.png doc/gro_layout.png` plots them with KLayout's module, and
`signoff run signoff/vtc.toml` and `signoff run signoff/gro.toml` sign each drawn block off on its own.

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
the IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy, pytest and gdstk, KLayout's Python module in
$PYTHON_EXE, and signoff.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (vtc, clkgen, tdc_gate, gro, latch), adc_front and adc_channel above them, and the co-simulation cell of the logic |
| benches/ | ngspice testbenches, one a row of the specification and one a block, the fixtures that the whole-channel benches and the vtc benches share, and the crossed-corner configuration |
| rtl/ | the conversion logic in SystemVerilog |
| measure/ | Python measurement of words, span, reversals, bow, step shift and test counts |
| layout/ | layout scripts of the drawn blocks and the plot script |
| scripts/ | gm/ID and delay tables, synthesis of the logic, gate netlist to SPICE |
| tests/ | pytest tests, Icarus tests of the logic, planted faults, test inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |

## Run times

Wall time of each ngspice run in the `signoff run` at commit 030362a, one thread a run, with the
block benches of `make crossed` sharing the 8 cores, so the CPU time of a run is lower. Block
benches are not run by signoff unless a row uses them.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert (7 conversions) | 434 s | 423 s | 414 s |
| sweep (18 conversions) | 1057 s | 1033 s | 1061 s |
| step (5 conversions) | 416 s | 387 s | 459 s |
| testmode (4 windows) | 588 s | 450 s | |
| noise | 2 s | 4 s | 2 s |
| vtc_bias | 4 s | 4 s | 4 s |
| offset, 30 samples | 2500 s in all | | |

The whole run took 1588 s of wall time and 127 minutes of CPU. The power bench did not converge in
that run and is not in the table.

`.ci/run` took 2744 s of wall time (46 minutes) in a fresh clone of commit 652df9f with an empty
HOME, over its 30-minute aim, and ended SIGNOFF OPEN with the planted logic fault caught. Its figures
equal those above, power (193 uW) and test_mode included. The power bench, with the logic as
transistors, started 19 minutes into the run, after the sweep and offset runs, and then ran for
27 minutes, so it sets the wall time.
