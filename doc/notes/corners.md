# Crossed corners

The five locked corners pair slow transistors with slow passives and the low supply, and fast with
fast and the high supply. The ranges of the specification also allow the crossings below. We run them
once on each block's shortest bench, outside the sign-off run, with `make corners`. The configuration
studies/crossed_corners.toml includes the sign-off configuration and adds the six corners, so the
locked corners and `signoff run` are untouched.

| Corner | MOS | HBT | R and C | vdd, vcc_pa | Temp |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | wcs | 1.32 V | -40 C |
| ff_hot_low | ff | bcs | bcs | 1.08 V | 125 C |
| ss_bcs_cold | ss | wcs | bcs | 1.08 V | -40 C |
| ss_bcs_hot | ss | wcs | bcs | 1.08 V | 125 C |
| ff_wcs_cold | ff | bcs | wcs | 1.32 V | -40 C |
| ff_wcs_hot | ff | bcs | wcs | 1.32 V | 125 C |

The target runs study_output_stage, study_driver, startup, sparam and kick at every crossed corner,
the kick bench at its four settings of package and base-loop inductance. Every figure below is from
the schematic, in the run of `make corners` of 2026-12-20 (22 CPU minutes, 11 minutes on two cores),
with the 10 um by 2 um DAC unit, the supply damping and the 15 pH base loop in place. The target exits
with 1 because signoff sim reports the rows that miss at these corners, among them the quiescent
supply row, which the specification sets at typical only.

## Results

Nothing stopped working. The trim search found a code at every corner, the amplifier started and
every kicked mode decayed.

| Corner | Gain (dB) | mu_min | S11 (dB) | Startup (ns) | Quiescent supply (mA) | Disabled (mA) |
|---|---|---|---|---|---|---|
| ss_cold_high | 23.76 | 1.0077 | -12.5 | 4.2 | 25.83 | 2.71 |
| ff_hot_low | 24.38 | 1.0129 | -16.1 | 6.8 | 25.50 | 2.71 |
| ss_bcs_cold | 22.59 | 1.0077 | -10.7 | 5.1 | 23.93 | 2.67 |
| ss_bcs_hot | 18.79 | 1.0129 | -7.2 | 11.1 | 23.92 | 2.79 |
| ff_wcs_cold | 30.75 | 1.0077 | -1.3 | 3.1 | 27.39 | 2.73 |
| ff_wcs_hot | 26.09 | 1.0129 | -6.1 | 6.5 | 26.70 | 2.73 |

The kick bench read at most 5.4e-5 for common-mode growth (ff_wcs_cold, 1 nH), 2.0e-5 for
differential growth (ff_hot_low, 1 nH) and 0.022 for supply ringing (ff_wcs_hot, 1 nH and 30 pH),
against 1, 1 and 0.05.

The output-stage study drives the pair through the interstage with a Norton current of 0.3 to 7 mA a
side. At 7 mA the output was 5.3 (ff_wcs_hot) to 7.3 dBm (ss_bcs_cold), against 6.5 dBm at tt in the
block study. The driver study drives 16 ohm emitter stand-ins. At -10 dBm available the two emitters
took 3.6 mW at ss_bcs_hot with the collectors at 0.42 V least, close to the 3.7 mW of ss_hot, and
6.3 mW at ff_hot_low with the collectors down to 0.24 V.

## Findings

- The input match detunes with the wcs capacitors against fast transistors. S11 was -1.3 dB at
  ff_wcs_cold and -6.1 dB at ff_wcs_hot, and -7.2 dB at ss_bcs_hot. Its row is a stretch row, so
  nothing gates on it, but at ff_wcs_cold the gain also rises to 30.7 dB, 1.7 dB above ff_cold.
- mu_min takes the same value in differential and common mode, and it follows only the temperature
  (1.0077 cold, 1.0129 hot) at every corner, locked or crossed. We suspect a band edge where the
  output transformer alone sets mu, which would say little about the margin near the active
  frequencies. We have not checked where the minimum lies.
- The quiescent supply reaches 27.4 mA at ff_wcs_cold. The row holds at typical only, where the
  operating point gives 25.44 mA.
- At ff_hot_low the driver collectors swing down to 0.24 V at -10 dBm available, the deepest of any
  corner, although the gain there is 5 dB above ss_hot.

Not run here: the drive, top and trim benches, which are too long for a single study, and mismatch.

These runs were made on the schematic core before the driver's attempts 7 to 10 (doc/attempts.md),
with the first-cut driver of eight emitters a side, and before the core was drawn.

## Committed design

We ran the same benches again on the committed design (driver attempt 10, the core extracted and the
other blocks as schematics), with `signoff sim studies/crossed_corners.toml` on eight cores on
2026-12-20, on commit 92b1073, whose circuits are those of the README's sign-off run.

| Corner | Gain (dB) | mu_min | S11 (dB) | Startup (ns) | Quiescent supply (mA) | Disabled (mA) | Output stage at 7 mA drive (dBm) |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 24.32 | 1.0077 | -17.7 | 27.1 | 24.71 | 2.33 | 6.42 |
| ff_hot_low | 23.72 | 1.0129 | -11.1 | 18.3 | 23.64 | 2.33 | 7.91 |
| ss_bcs_cold | 22.35 | 1.0077 | -7.0 | 25.0 | 23.57 | 2.30 | 8.06 |
| ss_bcs_hot | 18.31 | 1.0129 | -5.4 | 20.4 | 23.13 | 2.34 | 6.97 |
| ff_wcs_cold | 31.21 | 1.0077 | -1.7 | 26.2 | 25.84 | 2.35 | 6.88 |
| ff_wcs_hot | 25.82 | 1.0129 | -7.3 | 20.6 | 24.67 | 2.35 | 6.31 |

The kick bench read at most 1.4e-4 for common-mode and differential growth (ss_cold_high, 1 nH and
30 pH) and 0.0098 for supply ringing (ff_hot_low, 1 nH), against 1, 1 and 0.05.

- The input match still detunes with the wcs capacitors against fast transistors and with the bcs
  capacitors against slow ones. S11 misses its stretch row at four of the six crossings, worst -1.7 dB
  at ff_wcs_cold, where the gain also reaches 31.2 dB.
- The driver block study stopped with "timestep too small" at its operating point at ss_cold_high and
  ss_bcs_cold, and ran at the other four crossings. The whole amplifier converged at both (sparam,
  startup and kick above). The study stops the same way at the locked ss_cold corner (run of
  2026-12-20), while the whole amplifier converges there in every sign-off bench, so the cold operating
  point of the study deck is at fault rather than the crossing. It is not mended yet.
- The kit's resistor models warn that the current density exceeds jmax in several rsil devices: the
  2 ohm centre-tap resistor of the load coils (about 16 mA of DC), the input coil's centre-tap damping,
  both supply damping resistors, and rsil devices of the extracted core. The same warnings appear in the
  sign-off run at the locked corners. They come from intermediate Newton iterates and not from the
  solution, and the resistor current density note checks every resistor against the kit's own rule at
  tt and ff_cold. The centre-tap resistor was over that rule, and it is now an array of sixteen that
  meets it up to 6 dBm. The crossed corners were not run again after that change.
