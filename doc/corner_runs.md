# Runs outside CI

These runs are make targets that CI does not run. Each section names the target and the commit of
the design it ran on. Failures are kept.

## Crossed corners

`make crossed` runs the shortest bench of each block at the crossings of process, supply,
temperature and passives that the specification's ranges allow, from benches/crossed.toml. The
rows there carry the block targets of the plan. The run below is on the design of commit e780fe9,
without a shunt on any node, with vtc and gro as the schematics that their layouts are checked
against (their own wire estimates taken out).

| Corner | WIN width error (ps) | Ramp slope (mV/ns) | Ring period (ns) | Period change after +20 / -20 mV (%) | Ring current (uA) | Window count error (codes) | EN extension (stages) | Latch decision on 5 mV (ps) |
|---|---|---|---|---|---|---|---|---|
| ss, 85 C, 1.08 V | 5.3 | 12.65 | 1.485 | 3.14 / 3.43 | 156 | 0.20 | 0.43 | 3501 |
| ff, 0 C, 1.32 V | 6.8 | 15.54 | 1.020 | 0.18 / 0.25 | 280 | 0.30 | 0.32 | no decision |
| ff, 85 C, 1.08 V | 11.3 | 15.67 | 1.135 | 1.57 / 1.76 | 216 | 0.23 | 0.50 | 1113 |
| sf, 27 C, 1.2 V | 1.1 | 13.91 | 1.088 | 1.74 / 1.93 | 242 | 0.05 | 0.48 | 1691 |
| fs, 27 C, 1.2 V | 7.8 | 13.95 | 1.173 | 1.32 / 1.49 | 224 | 0.51 | 0.29 | 1180 |
| tt, wcs passives | 6.9 | 12.68 | 1.101 | 1.67 / 1.85 | 238 | 0.58 | 0.39 | 1373 |
| tt, bcs passives | 6.9 | 15.45 | 1.160 | 1.31 / 1.49 | 227 | 0.16 | 0.37 | 1373 |

The limits are 10 ps for the window, 11 to 17 mV/ns for the slope, 0.9 to 1.5 ns for the period,
1% for the period change, 0.6 code for the window count, 0.5 stage within 0.15 for the extension and
2 ns for the latch decision.

What failed:
- The ring's period change after a 20 mV step passes 1% at every crossed corner but ff at 0 C and
  1.32 V. This is the supply_step miss of the locked corners, and it stays in signoff/pending.
- The WIN width is 11.3 ps off at ff, 85 C, 1.08 V, over its 10 ps target.
- The EN extension falls to 0.29 stage at fs and 0.32 stage at ff, 0 C, under the 0.35 stage of
  its window.
- The latch takes 3.5 ns to decide 5 mV at mid-supply at ss, 85 C, and decides nothing within its
  10 ns strobe at ff, 0 C, with a common mode of VDD/2. A held ring phase is at the rails once the
  hold pair has resolved it, so this matters only for a stop in mid-edge that is still unresolved at
  LAT; it is entered under latch in the design failures.

The window count, which was 1.28 codes off at ff, 0 C, 1.32 V in the run on commit 50f349b, is now
within 0.6 code at every crossed corner. The other misses are not mended yet, so they are listed
together, with their figures, under crossed-corners in signoff/pending.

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

## SIGN over mismatch at ff_hot

`make sign-mismatch` runs the offset bench over its 30 fixed-seed mismatch samples at ff_hot, on the
design of commit 50f349b. Each sample converts -2, 0 and +2 mV of differential input (about 1.4 LSB
either side) through vtc and tdc_gate, and the bench counts the conversions whose SIGN disagrees
with the order of the crossings. No conversion disagreed in any sample (sign_errors 0 in all 30),
and the offset sigma at ff_hot is 3.66 mV.
