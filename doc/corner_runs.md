# Runs outside CI

These runs are make targets that CI does not run. Each section names the target and the commit of
the design it ran on. Failures are kept.

## Crossed corners

`make crossed` runs the shortest bench of each block at the crossings of process, supply,
temperature and passives that the specification's ranges allow, from benches/crossed.toml. The
rows there carry the block targets of the plan. The run below is on the design of commit 7c411d5,
with vtc and gro extracted from their layouts and no shunt on any node (gro_block in a second
`signoff sim` of the same configuration).

| Corner | WIN width error (ps) | Ramp slope (mV/ns) | Ring period (ns) | Period change after +20 / -20 mV (%) | Ring current (uA) | Hold drift (mV) | Window count error (codes) | EN extension (stages) | Latch decision on 5 mV (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 85 C, 1.08 V | 5.3 | 12.53 | 1.474 | 2.92 / 3.20 | 240 | 251 | 1.38 | 0.82 | 3501 |
| ff, 0 C, 1.32 V | 6.8 | 15.33 | 0.966, then stops | not measured | 227 | 33 | not measured | not measured | no decision |
| ff, 85 C, 1.08 V | 11.3 | 15.48 | 1.161 | 1.44 / 1.58 | 319 | 1.2 | 0.27 | 0.72 | 1113 |
| sf, 27 C, 1.2 V | 1.1 | 13.74 | 1.117 | 1.57 / 1.72 | 357 | 5.7 | 0.10 | 0.74 | 1691 |
| fs, 27 C, 1.2 V | 7.8 | 13.79 | 1.239 | 1.31 / 1.41 | 323 | 2.5 | 1.14 | 0.75 | 1180 |
| tt, wcs passives | 6.9 | 12.54 | 1.140 | 1.51 / 1.65 | 350 | 1.3 | 0.08 | 0.80 | 1373 |
| tt, bcs passives | 6.9 | 15.26 | 1.215 | 1.25 / 1.36 | 329 | 504 | 0.24 | 0.78 | 1373 |

The limits are 10 ps for the window, 11 to 17 mV/ns for the slope, 0.9 to 1.5 ns for the period,
1% for the period change, 20 mV for the hold drift, 0.6 code for the window count and 2 ns for the
latch decision. The EN extension is printed without a limit; since the window's stop got a clear of
its own (commit 4f5770c) it is the test-mode extension, 0.57 to 0.79 stage at the locked corners.

What failed:
- The drawn ring stops at ff, 0 C, 1.32 V. Its last rising edge of PH0 in gro_block comes at 11.9 ns
  while EN stays high until 23 ns, so the period after a step and the window count found too few
  edges. The twelve inverters of the ring make one even loop, which has a static state, and the
  ring's running hold-pair tails are too weak there to keep it out of it (design failures, gro). The
  ring_start bench below shows the same stop. A stalled ring gives a wrong word, so this is the
  gravest miss of the list.
- The held phase drifts by 251 mV at ss, 85 C, 1.08 V, 504 mV with bcs passives at tt and 33 mV at
  ff, 0 C, against 20 mV: the stop at 23 ns catches a stage in mid-edge, which is not resolved
  within 2 ns there. The hold sweep below shows such stops at most corners.
- The ring's period change after a 20 mV step passes 1% at every crossed corner that measured it.
  This is the supply_step miss of the locked corners.
- The window count is 1.38 codes off at ss, 85 C, 1.08 V and 1.14 codes at fs, against 0.6 code
  here and the 1 code of the test_mode row. The run does not separate the ring's drift across the
  window from the test-mode extension.
- The WIN width is 11.3 ps off at ff, 85 C, 1.08 V, over its 10 ps target.
- The latch takes 3.5 ns to decide 5 mV at mid-supply at ss, 85 C, and at ff, 0 C its Q does not
  fall for -5 mV, with a common mode of VDD/2: there it read +5 mV at every strobe (mended, below).
  A held ring phase is at the rails once the hold pair has resolved it, so this matters only for a
  stop in mid-edge that is still unresolved at LAT; it is entered under latch in the design
  failures.

Against the run on commit 8ae93c6, the window count moved from 0.34, 0.16, 0.27, 0.95 and 0.74 codes
to 1.38, 0.10, 1.14, 0.08 and 0.24 codes at ss, 85 C, sf, fs and tt with wcs and bcs passives (0.26
to 0.27 at ff, 85 C, 1.08 V), with
the EN extension of the later gates; every other figure is the same. None of the misses is mended
yet, so they are listed together, with their figures, under crossed-corners in signoff/pending.

The latch_block of the same configuration, rerun at every crossed corner on the latch of commit
7079f22, with an inverter on each regeneration node ahead of a NOR SR latch, decides at ff, 0 C,
1.32 V, where before it read +5 mV at every strobe, and still takes 3.5 ns at ss, 85 C, 1.08 V
against 2 ns; its times at each corner are in the design failures under latch (signoff/pending,
latch-mid-supply).

## Ring start and hold sweep

`make ring-trials` runs two ring benches from benches/ring_trials.toml at the locked and the crossed
corners, on the extracted ring with its channel loads. ring_start holds EN high from 3 ns to the end
of a 40 ns run and prints the PH0 period and high time of every cycle; the first step is taken over
the stage delay of cycles 2 to 12, as in the centre bench. hold_sweep stops the ring at twelve
moments 11 ps apart (132 ps, 1.1 to 1.6 stage delays) and reads the drift of the held phases from 2
to 4.9 ns after each stop, as gro_block does after its one stop. The run below is on the design of
commit 7c411d5.

| Corner | PH0 period, cycles 2 to 12 (ps) | PH0 period, cycles 20 to 24 (ps) | First step after EN (stages) |
|---|---|---|---|
| tt | 1166 | 1187 | 1.28 |
| ss_cold | 1479 | 1489 | 1.26 |
| ff_hot | 1060 | 1123 | 1.16 |
| ss, 85 C, 1.08 V | 1473 | 1482 | 1.19 |
| ff, 0 C, 1.32 V | 1000 in cycle 1, 661 in cycle 10, then stops | none | none |
| ff, 85 C, 1.08 V | 1154 | 1175 | 1.21 |
| sf, 27 C, 1.2 V | 1111 | 1132 | 1.24 |
| fs, 27 C, 1.2 V | 1233 | 1255 | 1.32 |
| tt, wcs passives | 1135 | 1153 | 1.28 |
| tt, bcs passives | 1209 | 1232 | 1.28 |

The period grows by 0.7 to 5.9% from the early to the late cycles, most at ff_hot, because the start
of the ring kicks IRING and VBP (signoff/pending, test-mode-extension). The first step comes 1.16 to
1.32 stage delays after EN at every corner where the ring runs (signoff/pending, ring-first-step). At
ff, 0 C, 1.32 V the period falls cycle by cycle and the ring stops after ten cycles, so the run
fails there.

| Corner | Stops with a drift over 20 mV, of 12 | Largest drift (mV) |
|---|---|---|
| tt | 1 | 95 |
| ss_cold | 7 | 459 |
| ff_hot | 0 | 5.6 |
| ss, 85 C, 1.08 V | 6 | 451 |
| ff, 0 C, 1.32 V | 0 | 1.3 |
| ff, 85 C, 1.08 V | 2 | 527 |
| sf, 27 C, 1.2 V | 1 | 26 |
| fs, 27 C, 1.2 V | 1 | 360 |
| tt, wcs passives | 2 | 66 |
| tt, bcs passives | 1 | 55 |

The stops at ff, 0 C, 1.32 V come 5 ns after EN, before the ring stops there. At ss_cold seven of
the twelve stops leave a phase moving by more than 20 mV, while the one stop of gro_block at the
same corner meets the hold_drift row, so that row judges the hold at one place of the cycle only.
A stage caught in mid-edge keeps its outputs tied to ptop and nbot, and the hold pair resolves it
slowly at the low supply (design failures, gro; signoff/pending, hold-resolution). The StrongARM
latches still read such a stage as one side or the other, a count one phase apart.

## Step down

`make step-down` runs the step bench with a 20 mV step down in place of the step up, on the design
of commit e780fe9 (extracted vtc, no shunt).

| Corner | Code shift | Share of span | Ring period change |
|---|---|---|---|
| tt | 4 codes | 1.04% | +2.29% |
| ss_cold | 6 codes | 1.84% | +4.38% |
| ff_hot | 3 codes | 0.80% | +1.28% |

The step down misses the 1.2% of supply_step at ss_cold, as the step up does (1.84%), for the same
reason.

## Supply step while the ramps run

The step bench places its 20 mV step 2 ns after the first crossing. It was run once with the step
10 ns after the rising edge of CLK instead, before either crossing, from a copy of the design of
commit 4f5770c whose step deck had the line `let t_ref = t_clk + 10n` in place of `let t_ref =
t_clk + t_first + 2n` (`signoff sim signoff/adc.toml step --corner ss_cold,tt`, extracted vtc and
gro). The first crossing came 15.9 ns and 20.1 ns after the rising edge of CLK.

| Corner | Step 10 ns after CLK rises | Step 2 ns after the first crossing (CI of b9b1e9c) |
|---|---|---|
| tt | 3 codes, 0.81% of span | 4 codes, 1.08% |
| ss_cold | 6 codes, 1.84% of span | 5 codes, 1.53% |

ff_hot was not run with the moved step.

## Test mode just above the low supply end

`make testmode-low-supply` runs the testmode bench at ss_cold with VDD at 1.0805 and 1.081 V. The
count error is a sawtooth of the ring period against the fixed window, so 1.08 V alone can pass by
chance. The same bench was also run at 1.08 and 1.0815 V with `signoff sim signoff/adc.toml
testmode --corner ss_cold --at vdd=1.08,1.0815`. All four runs are on the design of commit 4f5770c
(extracted gro, 10 ps step limit).

| VDD (V) | Words of the three windows | Ring period (ns) | 12 x 50 ns over the period | Count error (codes) |
|---|---|---|---|---|
| 1.0800 | 398, 398, 398 | 1.5077 | 397.96 | 0.075 |
| 1.0805 | 398, 398, 398 | 1.5064 | 398.30 | 0.290 |
| 1.0810 | 399, 399, 399 | 1.5051 | 398.64 | 0.382 |
| 1.0815 | 399, 399, 399 | 1.5038 | 398.99 | 0.037 |

The word steps up between 12 x 50 ns over the period reaching 0.30 and 0.64 above an integer, so the
count rounds. The error column is the largest of the three windows; the middle column is from the
period of the last.

The 1.08 V run was also made once with a 5 ps step limit in place of 10 ps, from a copy of its run
folder. The words stay at 398, 398 and 398, and the count error reads 0.044 codes.

On the design of commit b9b1e9c, before the window stop had its own clear, the same four supplies
gave 0.933, 0.279, 0.623 and 0.971 codes, and 1.034 codes at 1.08 V with a 5 ps step limit: the
count truncated there.

## SIGN over mismatch at ff_hot

`make sign-mismatch` runs the offset bench over its 30 fixed-seed mismatch samples at ff_hot. Each
sample converts -2, 0 and +2 mV of differential input (about 1.4 LSB either side) through vtc and
tdc_gate, and the bench counts the conversions whose SIGN disagrees with the order of the crossings.
On the design of commit 49954b4 (extracted vtc, no shunt) no conversion disagreed in any sample
(sign_errors 0 in all 30), and the offset sigma at ff_hot is 4.76 mV.

Sample 17 reads 20.7 mV, with TN crossing 1.33 ns after TP at zero input, against -3.7 to 8.8 mV in
the other 29 samples, whose sigma is 3.39 mV. It lies 5.5 sigma of the others from their mean, so the
outlier of the offset review is back at ff_hot on the extracted vtc. Its cause is not found yet, and
it is listed in signoff/pending (offset-outlier).

The first run on the extracted vtc read SIGN at a fixed 44 ns, where the crossings at ff_hot now
fall, and counted 22 wrong readings in 16 samples; in sample 17 the late crossing of the -2 mV case
fell past the 45 ns run, so that sample gave no value. The bench now runs 60 ns and reads SIGN 3 ns
after the later crossing.
