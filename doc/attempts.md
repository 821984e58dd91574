# Attempts on unmet rows

The drive bench missed three rows at the slow corners in the first cut: compression at ss_hot, and
gain flatness at ss_hot and ss_cold. Each attempt below was run with the drive bench deck
(benches/drive.sp with its post script) on a copy of the circuits, at all five corners, on the
schematic. Figures are in dB unless marked.

## Why the slow corners compress

At 6 dBm each output emitter carries about 13 mA of fundamental into about 16 ohm at ss_hot, so
each driver side must deliver about 1.8 mW through the interstage. A class-A side of 8 mA with its
collector fed from vdd = 1.08 V runs out of both current and swing near that level. The node
diagnostics at ss_hot showed the driver collector swinging down to 0.53 V, with the driver's own
transfer compressed by about 1.8 dB at 5 dBm output, while the output stage stayed within 0.5 dB.

## Baseline (first cut)

Driver 2 x 6.5 mA, interstage current gain 2.3, Iq 2.75 mA a side, 4 ohm base damping.

| Corner | compression | gain deviation | VCE peak (V) |
|---|---|---|---|
| tt | 0.26 | 0.10 | 1.44 |
| ss_hot | 2.68 | 0.96 | 1.26 |
| ss_cold | 1.21 | 0.66 | 1.30 |
| ff_cold | -0.40 | 0.25 | 1.99 |
| ff_hot | -0.67 | 0.52 | 1.55 |

## Attempt 1: lower interstage step-up, more driver current

The interstage current gain was lowered from 2.3 to 1.9 (series 297 fF, tap 352 fF), which cuts the
driver's collector swing for a given emitter current, and the driver went to 2 x 8 mA to supply the
extra current. The base damping went from 4 to 8 ohm because the common-mode mode near 100 GHz
locked to the fourth harmonic at ff_cold.

| Corner | compression | gain deviation | VCE peak (V) |
|---|---|---|---|
| tt | 0.30 | 0.14 | 1.43 |
| ss_hot | 1.82 | 0.74 | 1.24 |
| ss_cold | 0.95 | 0.54 | 1.29 |
| ff_cold | -0.19 | 0.15 | 1.61 |
| ff_hot | -0.33 | 0.29 | 1.55 |

## Attempt 2: more output-stage current, less common-mode drop

Iq rose to 2.96 mA a side (master_fingers 13, nominal 5.92 mA), which lowers the emitter resistance
and so the power each emitter needs, and the driver's common-mode resistor went from 4 to 2 ohm,
which returns 32 mV of collector headroom and stays stable at every corner.

| Corner | compression | gain deviation | VCE peak (V) |
|---|---|---|---|
| tt | 0.29 | 0.15 | 1.43 |
| ss_hot | 1.56 | 0.67 | 1.24 |
| ss_cold | 0.88 | 0.51 | 1.29 |
| ff_cold | -0.15 | 0.11 | 1.61 |
| ff_hot | -0.29 | 0.23 | 1.55 |

This is the design that is committed.

## Attempt 3: driver emitter degeneration

A 3 ohm emitter resistor on each driver side (24 ohm on the mirror diode) was tried against the
gradual compression of the class-A stage. It lowered the gain by 1.5 to 3 dB and changed little at the
slow corners, because the limit there is the driver's output power and not its input nonlinearity.

| Corner | compression | gain deviation | VCE peak (V) |
|---|---|---|---|
| tt | 0.32 | 0.16 | 1.43 |
| ss_hot | 1.69 | 0.69 | 1.24 |
| ss_cold | 0.92 | 0.52 | 1.29 |
| ff_cold | -0.07 | 0.06 | 1.61 |
| ff_hot | -0.19 | 0.17 | 1.55 |

It was not kept.

## What is left

The three rows stay on the pending list. The remaining levers all need a change that the plan
should review first: a driver whose bias rises with temperature (the quiescent-current row binds
only at typical, where 25 mA of the 26 mA limit is already used), a cascode or class-AB driver, or a
transformer interstage with a higher kQ than the L-match.
