# Runs outside CI

These runs are make targets that CI does not run. Each section names the target and the commit of
the design it ran on. Failures are kept.

## Crossed corners

`make crossed` runs the shortest bench of each block at the crossings of process, supply,
temperature and passives that the specification's ranges allow, from benches/crossed.toml. The
rows there carry the block targets of the plan. The run below is on the design of commit 50f349b.

| Corner | WIN width error (ps) | Ramp slope (mV/ns) | Ring period (ns) | Period change after +20 / -20 mV (%) | Ring current (uA) | Window count error (codes) | EN extension (stages) | Latch decision on 5 mV (ps) |
|---|---|---|---|---|---|---|---|---|
| ss, 85 C, 1.08 V | 4.9 | 12.65 | 1.483 | 3.15 / 3.44 | 156 | 0.44 | 0.43 | 3501 |
| ff, 0 C, 1.32 V | 5.2 | 15.54 | 1.047 | 0.34 / 0.39 | 284 | 1.28 | 0.32 | no decision |
| ff, 85 C, 1.08 V | 10.4 | 15.67 | 1.126 | 1.62 / 1.81 | 218 | 0.15 | 0.50 | 1113 |
| sf, 27 C, 1.2 V | 1.8 | 13.91 | 1.079 | 1.77 / 1.96 | 243 | 0.15 | 0.48 | 1691 |
| fs, 27 C, 1.2 V | 8.1 | 13.95 | 1.163 | 1.38 / 1.55 | 225 | 0.24 | 0.29 | 1180 |
| tt, wcs passives | 7.7 | 12.68 | 1.092 | 1.71 / 1.90 | 240 | 0.46 | 0.39 | 1373 |
| tt, bcs passives | 7.7 | 15.45 | 1.149 | 1.35 / 1.53 | 228 | 0.50 | 0.37 | 1373 |

The limits are 10 ps for the window, 11 to 17 mV/ns for the slope, 0.9 to 1.5 ns for the period,
1% for the period change, 0.6 code for the window count, 0.5 stage within 0.15 for the extension and
2 ns for the latch decision.

What failed:
- The ring's period change after a 20 mV step passes 1% at every crossed corner but ff at 0 C and
  1.32 V. This is the supply_step miss of the locked corners, and it stays in signoff/pending.
- The window count is 1.28 codes off at ff, 0 C, 1.32 V, as at ff_hot (1.39 codes in gate_count):
  the ring's start kicks the IRING line, and the period drifts across the window. It stays in
  signoff/pending under test_mode.
- The EN extension falls to 0.29 stage at fs and 0.32 stage at ff, 0 C, under the 0.35 stage of
  its window.
- The WIN width is 10.4 ps off at ff, 85 C, 1.08 V, just over its 10 ps target.
- The latch takes 3.5 ns to decide 5 mV at mid-supply at ss, 85 C, and decides nothing within its
  10 ns strobe at ff, 0 C, with a common mode of VDD/2. A held ring phase is at the rails once the
  hold pair has resolved it, so this matters only for a stop in mid-edge that is still unresolved at
  LAT; it is entered under latch in the design failures.

None of these is mended yet, so they are listed together, with their figures, under
crossed-corners in signoff/pending.

## Step down

`make step-down` runs the step bench with a 20 mV step down in place of the step up, on the design
of commit 50f349b.

| Corner | Code shift | Share of span | Ring period change |
|---|---|---|---|
| tt | 4 codes | 1.04% | +2.25% |
| ss_cold | 5 codes | 1.55% | +4.36% |
| ff_hot | 2 codes | 0.53% | +1.29% |

The step down misses the 1.2% of supply_step at ss_cold, as the step up does (1.86%), for the same
reason.

## SIGN over mismatch at ff_hot

`make sign-mismatch` runs the offset bench over its 30 fixed-seed mismatch samples at ff_hot, on the
design of commit 50f349b. Each sample converts -2, 0 and +2 mV of differential input (about 1.4 LSB
either side) through vtc and tdc_gate, and the bench counts the conversions whose SIGN disagrees
with the order of the crossings. No conversion disagreed in any sample (sign_errors 0 in all 30),
and the offset sigma at ff_hot is 3.66 mV.
