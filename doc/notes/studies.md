# Block studies

Three studies were run before the top level was closed. The output-stage and driver decks are kept
as benches that no row uses (`signoff sim signoff/diabec.toml NAME --corner CORNER`). Every figure below is from the
schematic, in the runs of 2026-12-20 named with each table.

## Output stage with the real interstage (study_output_stage, tt)

The pair, the tapped-capacitor L-match, the 1 nH emitter coils and the output match are driven by a
Norton current at the driver collectors behind 3.9 kohm and 26 fF a side. The driver's own output is
far lower than that (445 to 564 ohm with 39 to 57 fF differential over the corners, and much lossier
in common mode, from the driver block run of the model bench), so this study's drive is lightly
damped, and the model's output-stage block takes the driver's measured admittance instead. Code 6 sets
6.06 mA of quiescent current in the pair.

| Drive a side (mA) | Output (dBm) | Gain against 1 mA (dB) | Output-stage current (mA) |
|---|---|---|---|
| 0.3 | -21.02 | -10.56 | 6.06 |
| 2.5 | -2.60 | -10.56 | 8.42 |
| 3.5 | 0.35 | -10.53 | 10.41 |
| 4.5 | 2.56 | -10.50 | 12.67 |
| 5.5 | 4.34 | -10.47 | 15.07 |
| 7.0 | 6.48 | -10.42 | 18.76 |

The stage expands by 0.06 dB at 3 dBm and 0.14 dB at 6.5 dBm, and its current at 0 dBm is about 57%
of its current at 6 dBm. That fixed the nominal quiescent current at 2.96 mA a side, inside the
plan's 2.5 to 3.0 mA. An earlier run of the pair alone, driven through an ideal Norton source at the
emitters (tt, 2.9 mA a side), showed no expansion for any source resistance from 10 ohm up, only
0.1 dB of compression at 6 dBm.

## Driver into its real load (study_driver, ss_hot and ss_cold)

The first version of this study loaded the driver and interstage with 16 ohm stand-ins for the pair's
emitters. At ss_hot it showed the driver chain compressed by about 1.4 dB where both emitters take
2.5 mW, with the driver collectors swinging down to 0.5 V from a 1.08 V supply.

The study now runs the whole chain from the 25 ohm source to the 50 ohm load with the drive bench's
staircase, an ideal 1.08 mA driver reference and code 6. For every step it prints the base voltage,
the collector current and the powers out of the driver collectors and into the output stage, and it
splits the compression into the shares of the input, the transconductance, the collector load, the
interstage and the output stage. A second run raises the load coils' supply by 0.4 V to price the
collector knee, and a last operating point puts the core's own reference back in. The split of the
first cut is recorded in the attempts on unmet rows (Diagnosis at the slow corners). One corner takes
about 5 minutes.

With the real pair as its load the driver sees the pair's falling emitter resistance under drive, which
the 16 ohm stand-ins could not show. The collector share and the output stage's share then cancel
within 0.1 dB at ss_hot. At ff_hot the output stage expands by 0.74 dB at 6 dBm, and how much of that
reaches the output depends on the driver, as the attempts on unmet rows record (Attempt 7).

The deck names the driver's transistors to read their collector currents, so it must follow the CE pair
when its instances change.

## Ringing after a kick (kick, every corner)

Current kicks of 2 mA for 5 ps at a collector, an emitter, a driver collector and a driver base,
with the estimated 20 pH base loop. The figure is the peak-to-peak common-mode collector voltage from
2.5 to 3 ns over that from 1 to 1.5 ns, so a growing mode reads above 1.

| Corner | Common-mode growth | Differential growth |
|---|---|---|
| tt | 0.62 | 1e-4 |
| ss_hot | 0.65 | 2e-5 |
| ss_cold | 0.41 | 3e-5 |
| ff_cold | 0.81 | 6e-5 |
| ff_hot | 0.78 | 1e-4 |

The kick deck became a bench of its own, with rows on both figures at every corner. That table is
from the first cut, with a 3 ns run whose windows could not separate the slow remainder, the 6.6 GHz
ring of the bench's 0.3 nH supply wire against lossless decoupling. The second cut damps each supply
with a series RC, adds kicks at vdd and vcc_pa, runs 6 ns with windows 4 ns apart, and runs every row
at 0.3 and 1 nH of supply inductance and at 15 and 30 pH of base-loop inductance (the README gives the
figures). Before the damping resistor went in, the same kick grew into a 0.47 V common-mode
oscillation near 100 GHz at ff_cold.

## Timed drive run

One drive run at tt, with 6 ns steps, took 311 s of CPU before the step length was fixed, and the
small-signal step agreed with AC gain within 0.02 dB. A run with 0.8 ns steps read 3 dB low at
step 1, so the steps cannot be much shorter. `make steplength` compares 6 ns steps with 24 ns steps
at tt. Its 24 ns run took 1405 s of analysis time, and its own parsing of that run's summary line
failed, which is mended but not run again. The figures against the 6 ns run of the sign-off run on a
clean clone (tt):

| Figure | 6 ns steps | 24 ns steps | Difference |
|---|---|---|---|
| step1_error_db | -0.014 | -0.013 | 0.001 dB |
| compression_db | 0.290 | 0.277 | 0.013 dB |
| gain_deviation_db | 0.148 | 0.134 | 0.014 dB |
| pae_pct | 8.711 | 8.705 | 0.07% |
| current_ratio_pct | 56.78 | 57.01 | 0.4% |

Every figure agrees within 0.05 dB and 1%, so 6 ns steps stand.
