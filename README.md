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

The figures below come from `.ci/run` in a fresh clone of commit 1b3fd19 with an empty HOME, whose
`signoff run signoff/adc.toml` ended SIGNOFF OPEN. Every whole-channel figure is on the extracted
vtc and gro (capacitance only) with clkgen, tdc_gate and the latches as schematics, and no node
carries a shunt. The model's figures come from block runs of the same corner on the same netlists.
Rows that are not met stand in signoff/pending with their reason. The datasheet, doc/datasheet.md,
gives the same rows with their margins, the timing and the integration of the channel. Its curves
(doc/transfer.png, doc/bow.png, doc/spectrum.png, doc/ring_period.png) were made by `make
datasheet-plots SIGNOFF_RUN=FOLDER` from the run folders of `.ci/run` at commit 4707908, before the
EN gate of b9b1e9c, and by `make ring-period`; they were not made again since.

| Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|
| function_tt: bad codes, whole channel | at most 0 | 0 codes | tt | 0 | 0 | met |
| function: bad codes, every corner | at most 0 | 0 codes | tt | 0 | 0 | met |
| span: codes of the 17-level sweep | at least 256 | 327 codes | ss_cold | 327 | 373 | met |
| monotonic: steps that do not rise | at most 0 | 0 steps | tt | 0 | 0 | met |
| supply_step: code shift from a 20 mV step 2 ns after the first crossing, share of span | at most 1.2 | 1.53 % | ss_cold | 0.82 | 1.53 | missed |
| noise: input-referred, estimate from .noise at 85 C | at most 0.8 | 0.656 mV | ff_hot | 0.553 | 0.656 | met |
| offset: sigma over 30 mismatch samples | at most 7.8 | 4.32 mV | tt | 4.32 | 4.32 | met |
| power at 10 MS/s, logic as transistors | at most 250 | 239 uW | tt | | | met (analog 181 uW, logic 58 uW) |
| test_mode: count against 12 x 50 ns over the ring period | at most 1 | 0.635 codes | ff_hot | 0.275 | 0.635 | met (0.332 codes at tt) |
| sndr: -1 dBFS sine near 1 MHz (model) | at least 43 | 41.6 dB | ff_hot | 41.6 | 47.1 | missed (45.5 dB at tt, 47.1 dB at ss_cold) |
| agreement: model against transistors on the 17-level sweep | at most 2 | 2 codes | ff_hot | 1 | 2 | met |
| sndr_stretch (model, stretch) | at least 46 | 41.6 dB | ff_hot | 41.6 | 47.1 | missed, gates nothing |
| ripple_sidebands: 20 mVpp at 1.1 MHz (model, stretch) | at most -45 | -42.2 dBc | ss_cold | -55.5 | -42.2 | missed, gates nothing (-50.5 dBc at tt) |
| logic_bench: failed checks of the logic around the model | at most 0 | 0 | | | | met (105 cases) |
| logic_reset: unknown output bits after reset | at most 0 | 0 | | | | met |
| flow_route: routing violations | at most 0 | 0 | | | | met |
| flow_setup_slow, flow_hold_slow: slack at the slow library corner, 5% derate | at least 0 | 0.247 ns, 0.307 ns | | | | met |
| flow_setup_fast, flow_hold_fast: slack at the fast library corner, 5% derate | at least 0 | 0.466 ns, 0.101 ns | | | | met |
| bow: unrounded crossing-time differences from their end-point line (project row) | at most 0.5 | 0.897 codes | ff_hot | 0.625 | 0.897 | missed |
| bias_peaking_iref, bias_peaking_vcas: peaking of the vtc bias lines (project rows) | at most 1.15 | 1.00 | tt | 1.00 | 1.00 | met |
| gate_sign: SIGN against the crossing order, 20 ps and 3 ps apart (project row) | at most 0 | 0 | tt | 0 | 0 | met |
| centre: count against the interval over the stage delay, 0 to 3 stages of both orders (project row) | at most 1 | 0.506 codes | ff_hot | 0.502 | 0.506 | met |

The planted faults of the channel are a logic fault (counter A read at a ring stopped in mid-fall of
PH0), which fails logic_bench, the circuit fault of SIGN read from the dummy half of the
metastability filter, which fails gate_sign, and a circuit fault in tdc_gate (the PMOS of the EN
output gate that switches at the first crossing drawn 1.3 um long), aimed at sndr. The first two are
caught. The third cannot show its catch while sndr already misses at ff_hot without it, and stands in
signoff/pending. The planted layout faults of
vtc and gro are caught by LVS in their own configurations.

At tt the convert bench gives the words 325, 416, 508, 514, 605 and 697 for -250, -125, -3.9, +3.9,
+125 and +250 mV, at ss_cold 348, 429, 509, 514, 593 and 675, and at ff_hot 328, 416, 507, 513, 604
and 694. The crossings fall between 15.7 and 42.6 ns after the rising edge of CLK. After the 20 mV
supply step, 2 ns after the first crossing, the code moves by 4, 5 and 3 codes at tt, ss_cold and
ff_hot, while the ring's period changes by -2.1%, -3.8% and -1.4%. The test-mode words are 506, 398
and 550, their count errors 0.332, 0.275 and 0.635 codes, and the ring period drifts 2.2%, 0.8% and
8.0% across the window at tt, ss_cold and ff_hot. At ss_cold the count rounds: 0.29, 0.38 and 0.037
codes at 1.0805, 1.081 and 1.0815 V, and 0.044 codes at 1.08 V with a 5 ps step limit, whose words
are the same (doc/corner_runs.md, design of 4f5770c).

The centre bench drives tdc_gate and the extracted ring with crossings 0 to 3 stage delays apart in
both orders. Every count lies within 0.50, 0.50 and 0.51 code of the interval over the stage delay at
tt, ss_cold and ff_hot, and the ring makes its first step 1.33, 1.28 and 1.25 stage delays after EN
rises. The first step is late because during the hold the input PMOS of stage 0 drains its ptop
into its held-low output, so the first rising edge of PH0 starts with a weak pull-up (design
failures, gro); the EN extension makes up the difference.

The model's sweep lies within 1, 1 and 2 codes of the transistors' at tt, ss_cold and ff_hot. Its
SNDR is 45.5, 47.1 and 41.6 dB. At ff_hot the ring starts at 0.964 ns and settles to 1.124 ns with a
time constant of 10.2 ns (front_block), because the start of the ring kicks its bias lines, so small
counts come out high.

The whole-channel benches give the ring's twelve phases their reset state as the initial condition
of the operating point (benches/channel_fixture.spice), which is released at t=0 and held by
RING_RST from there. Design failures, Logic and co-simulation, explains why.

Runs outside CI are recorded in doc/corner_runs.md: the block benches at the crossed corners, the
step bench with a step down and with a step while the ramps run, the testmode bench at ss_cold just
above 1.08 V, SIGN against the crossing order over 30 mismatch samples at ff_hot, and the ring's
start and its hold over stops stepped across more than one stage delay at the locked and crossed corners. At
the ff process, 0 C and 1.32 V, inside the supply and temperature ranges, the drawn ring stops about
9 ns after EN rises, so the test-mode count and the count of any longer interval are wrong there; no
conversion was run there. It is the gravest of the open items (signoff/pending, crossed-corners).

## Model

model/adc_front_model.sv is a real-number model of the analog front (sampling, both ramps and
detectors, EN, SIGN, the gated ring and the latches) that drives the same RTL as the transistors.
model/adc_model_top.sv runs it with adc_logic on a list of levels or on a coherent sine, with
supply ripple if asked, and writes one word a conversion. The model reads its parameters from a
file of `name = value` lines, which `python3 -m measure.blocks` writes from block benches of one
corner through the netlists that signoff gives (extracted vtc and gro). The sweep and model benches
make their own block runs, and the bench model_blocks runs them alone.

| Parameter | Meaning | Block run |
|---|---|---|
| tp_mid_ns, tn_mid_ns | crossing time of each side after the rising edge of CLK, input at 0.6 V | vtc_block at +FS and -FS, and clkgen_block for the ramp start |
| tp_gain_ns_v, tn_gain_ns_v | crossing time per volt of that side's input | vtc_block |
| tp_vdd_ns_v, tn_vdd_ns_v | crossing time per volt of VDD | vtc_block at VDD and VDD + 20 mV |
| period_ns, period_start_ns, period_settle_ns | settled ring period, period at EN rise and time constant of the settling | front_block (vtc, tdc_gate, gro and latch loads, one +FS conversion) |
| period_vdd_ns_v | ring period per volt of VDD | front_block, a ring copy 20 mV higher on the same current |
| start_latency_ns, en_extension_ns | first ring step after the first crossing, and the end of EN after the second that gives the ring's count | front_block |
| noise_mv | input-referred rms noise | noise |
| ramp_start_ns, win_rise_ns, win_fall_ns, lat_ns, done_ns, ring_rst_ns, ring_release_ns, sample_ns | event times of the clock generator | clkgen_block |
| vdd_v, temp_c, vcm_v | the corner and the input common mode | the corner |

The latch's offset spread and the counter buffers' trip and runt band, which decide a stop in
mid-edge, are constants of the model and no block run measures them.

## Layout

vtc and gro are drawn by short gdstk scripts (layout/vtc.py, layout/gro.py) that take their
transistors, resistors and MIM capacitors from the kit's PCells, and every bench of the channel runs
on their extracted netlists (capacitance only). Each block has a configuration of kind analog that
runs DRC with the kit's KLayout deck, LVS against the block's schematic, capacitance extraction, one
row of the block alone and a planted layout fault. Estimated wire loads of the nets between blocks
are in adc_front, and clkgen, tdc_gate and the latches are schematics with their own estimates.

| Block | Area | Extracted wire | DRC, LVS | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| vtc | 32,228 um2 | 815 fF | pass | ramp_slope, 11 to 17 mV/ns | 13.77 | 12.20 | 15.58 |
| gro | 3,156 um2 | 242 fF, 5.1 to 6.8 fF a phase | pass | period, 1.0 to 1.5 ns | 1.170 | 1.480 | 1.020 |

The figures come from `signoff run signoff/vtc.toml` at commit e780fe9 and `signoff run
signoff/gro.toml` at commit 9d10051, each SIGNOFF PASS with its planted fault caught by LVS. A
KLayout space check of Metal1 with a projection of more than 1.0 um, run once outside CI on the vtc
and gro GDS of commit 9d10051, finds no space under the 0.22 um of the kit's rule M1.e (beside a
line wider than 0.3 um), which the kit deck in these runs does not flag. The vtc's sampling
capacitors are four units a side in a common-centroid array inside a ring of dummies, and both ramp
sources and the master share one common-centroid row. The ring places one stage cell in the order 0,
5, 1, 4, 2, 3 with every other cell mirrored, each phase's dummy load inside its stage, and the hops
on Metal4.

![vtc layout](doc/vtc_layout.png)

![gro layout](doc/gro_layout.png)

The logic goes through the kit's OpenROAD flow for sg13g2_stdcell by flow/run.sh (`make flow`),
which runs the stock flow into build/flow with the slow and fast Liberty corners and a 5% derate,
and then times the routed design with OpenSTA at one library corner at a time. The constraints in
flow/adc_logic.sdc have CLK, DONE, RING_RST, PH0 and PH3 as clocks, a divided clock on every stage
of the two ripple counters once the clock tree is built, and the ring clocks in an asynchronous
group against the others, with the reason beside each exception.

![logic layout](doc/logic_layout.png)

## Running

Everything is built from source by make. The channel at the typical corner, with its codes:

    make convert

The tests of the logic (the logic bench around the model and the reset test, in Icarus) and of the
measurement code (pytest), as CI runs them:

    make test

The model's parameters of one corner come from the block benches of that corner:

    signoff sim signoff/adc.toml model_blocks --corner tt

The bench writes model_params.txt in its run folder, and the model (built by `make model`) runs on it
with `vvp -n build/model/adc_model_top.vvp +params=FILE +out=WORDS` and either `+levels=FILE` (one
differential level in mV a line) or `+sine=N +cycles=M +amplitude_mv=A`, with `+ripple_mv=R
+ripple_hz=F` for supply ripple. `make flow` runs the logic through the OpenROAD flow.

Runs outside CI, each a make target: `make crossed` (block benches at the crossed corners, from
benches/crossed.toml), `make step-down` (the step bench with a 20 mV step down),
`make testmode-low-supply` (the testmode bench at ss_cold with VDD at 1.0805 and 1.081 V),
`make sign-mismatch` (the offset bench over 30 mismatch samples at ff_hot), `make ring-trials` (the
ring_start and hold_sweep benches at the locked and crossed corners, from benches/ring_trials.toml),
`make ring-period` (the ring period at tt over supply and temperature), `make datasheet-plots` (the
curves of the datasheet from a signoff run folder) and `make layout-plots` (doc/vtc_layout.png and
doc/gro_layout.png from the built layouts, drawn by KLayout with the kit's layer colours).

Sign-off is `signoff run signoff/adc.toml` (or `make signoff`). It needs the signoff command, which
is a tool of this project's flow and is not part of the repository. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. `.ci/run` installs what it uses, builds everything, runs signoff
on every configuration in signoff/ and then `make test`.

The project needs ngspice 45 (with OSDI and d_cosim), Verilator 5 and g++ for the co-simulated logic,
Icarus Verilog 13 for the model and the logic tests, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME for the flow of the logic, the IHP SG13G2 kit under $PDK_ROOT,
Python 3 with NumPy, pytest and Matplotlib, and signoff.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (vtc, clkgen, tdc_gate, gro, latch), adc_front and adc_channel above them, and the co-simulation cell of the logic |
| benches/ | ngspice testbenches, one a row of the specification and one a block, the fixtures that the whole-channel benches and the vtc benches share, and the crossed-corner configuration |
| rtl/ | the conversion logic in SystemVerilog |
| model/ | the real-number model of the analog front and the top that runs it with the logic |
| flow/ | the OpenROAD flow of the logic: configuration, constraints and timing script |
| measure/ | Python measurement of words, span, reversals, bow, step shift, test counts and spectra, and the command benches that run block benches and the model |
| scripts/ | gm/ID and delay tables, synthesis of the logic, gate netlist to SPICE, datasheet plots, ring period table |
| tests/ | pytest tests, the logic bench and reset test in Icarus, planted faults, test inputs |
| layout/ | the gdstk scripts of vtc and gro and the plot of a layout |
| signoff/ | the sign-off configurations of the channel, vtc and gro, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures and the runs outside CI |

## Run times

Wall time of each run of `.ci/run` at commit 98be663, in a fresh clone with an empty HOME, one
thread a run on 8 cores of an otherwise idle machine, taken from the times of the first and last
file of each run's folder. The whole script took 1682 s of wall time and 159 minutes of user CPU
time. signoff starts at most one run a core, and the CPU time of each run is not recorded apart.
Block benches are not run by signoff unless a row uses them.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert (7 conversions) | 187 s | 179 s | 180 s |
| sweep (18 conversions, then the model's block runs and sweep) | 599 s | 566 s | 587 s |
| model (block runs, then 2 x 8192 conversions in Icarus) | 159 s | 157 s | 158 s |
| step (5 conversions) | 174 s | 163 s | 160 s |
| testmode (4 windows, 10 ps step limit) | 551 s | 550 s | 557 s |
| centre (gate and ring, 26 intervals) | 317 s | 321 s | 312 s |
| power (2 conversions, logic as transistors) | 457 s | | |
| gate_sign | 14 s | 14 s | 14 s |
| noise | 2 s | 2 s | 2 s |
| vtc_bias | 5 s | 5 s | 5 s |
| offset, 30 samples at tt | 59 to 62 s each, 1823 s in all | | |
| logic (logic bench and reset test in Icarus) | 14 s | | |
| flow (OpenROAD flow and timing at two corners) | 108 s | | |
| faults of signoff/adc.toml (logic_bench, gate_sign and sndr) | 275 s of wall time | | |
| gro_block in signoff/gro.toml | 211 s | 214 s | 206 s |
| vtc_block in signoff/vtc.toml | 17 s | 17 s | 17 s |

The sweep and the model benches each make their own block runs of the model. `.ci/run` took 1682 s
of wall time, within the aim of 30 minutes, and 159 minutes of user CPU time (about 2.7
core-hours), over the aim of 2.5 core-hours, which stands under ci-budget in signoff/pending.
