# Diabec

Diabec is a 24 GHz differential power amplifier hard macro on IHP SG13G2 for industrial and
automotive radar transmitters. A neutralized common-emitter driver feeds a common-base npn13G2
output pair through a tapped-capacitor L-match. Each output emitter returns to ground through a
coil, so the base-emitter junction rectifies the drive and the output stage's DC current follows
the envelope (current clamping). A lumped 1:1 transformer of Q 15 turns the collector swing into a
single-ended 50 ohm output. The output pair's bases are held by a diode-connected replica fed from
a 4-bit trim DAC referenced to a bench current, and the whole amplifier is trimmed at 27 C and 1.2 V.

```
               vdd (centre tap, 2 ohm)                            vcc_pa (centre tap)
                    |                                                  |
 in_p --C--+--[driver CE pair]--+--C series--+--E[output pair, CB]C--+--[1:1 transformer]-- out
 in_n --C--+   neutralized      |            |   10 npn13G2 a side    |   cap_cmim tuning     50 ohm
           |   2 x 8.6 mA       L_D          C tap    |  B  (8 ohm + 2 pF bypass,
        input coil                           L_E 1 nH |      20 pH loop to vss)
        (25 ohm + 3 pF at the centre tap)             |
 iref --[master PMOS]--[4-bit DAC, 81% + 3.2% LSB]--[replica, 4 x npn13G2 + 10 ohm]--50 ohm feed
 en, trim[3:0] --[bias_ctrl]--> DAC selects, replica shunt, driver shunt
```

## Results

All figures are from the schematic (no layout is drawn yet), in the `signoff run signoff/diabec.toml`
of `.ci/run` on a clean clone on 2026-12-20, which ended in SIGNOFF OPEN after 12 min 22 s. Each
row gives its worst value over the five corners (trim rows over 20 mismatch samples at each corner).

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Output power from -2 dBm available, typical | >= 6 dBm | 13.5 dBm | tt | | met |
| Output power from -2 dBm available, every corner | >= 6 dBm | 10.7 dBm | ss_hot | 10.7 to 14.5 | met |
| Small-signal gain at 24.125 GHz | >= 9 dB | 19.1 dB | ss_hot | 19.1 to 29.0 | met |
| Stability factor mu, 1 to 60 GHz, differential and common mode | >= 1 | 1.008 | ff_cold | 1.008 to 1.013 | met |
| Input reflection, 24.0 to 24.25 GHz (stretch) | <= -10 dB | -10.5 dB | ff_cold | -22.5 to -10.5 | met |
| Compression at 6 dBm output | <= 1.0 dB | 1.56 dB | ss_hot | -0.29 to 1.56 | missed, pending |
| PAE at 6 dBm output | >= 8% | 8.7% | tt | | met |
| PAE at 0 dBm output (stretch) | >= 4% | 2.8% | tt | | missed |
| Output-stage current at 0 dBm over 6 dBm | <= 65% | 57.4% | ff_hot | 56.0 to 57.4 | met |
| Gain at 0 and 3 dBm against small-signal gain | <= 0.5 dB | 0.67 dB | ss_hot | 0.10 to 0.67 | missed, pending |
| Peak VCE of the output pair up to 6 dBm | <= 1.8 V | 1.61 V | ff_cold | 1.24 to 1.61 | met |
| Peak VCB of the output pair up to 6 dBm | <= 3.8 V | 1.00 V | ff_hot | 0.58 to 1.00 | met |
| Quiescent supply current, typical | <= 26 mA | 25.1 mA | tt | | met |
| Start-up, output-stage current within 5% after enable | <= 200 ns | 70.5 ns | ff_cold | 36.1 to 70.5 | met |
| Quiescent output-stage current after trim | <= 10% | 6.2% | ss_cold | 0.04 to 6.2 | met |
| Quiescent output-stage current before trim (stretch, printed) | none | | tt | -6.6 to 15.7 | measured |
| Margin of codes 0 and 15 around nominal | >= 0% | 6.6% | ff_cold | 6.6 to 23.2 | met |
| Largest trim step | <= 4% | 3.76% | ff_cold | 3.09 to 3.76 | met |
| Common-mode ringing after a kick, late over early (own row) | <= 1 | 0.81 | ff_cold | 0.41 to 0.81 | met |
| Differential ringing after a kick, late over early (own row) | <= 1 | 1.2e-4 | ff_hot | 1.5e-5 to 1.2e-4 | met |
| Model against transistors on output-stage current | <= 10% | | | | not built, pending |
| Logic bench failures | 0 | | | | not built, pending |
| Flow slack at the slow and fast corners, route violations | >= 0 ns, 0 | | | | not built, pending |

The two missed binding rows come from the class-A driver, which runs out of swing and current at
1.08 V. Three attempts are recorded in doc/attempts.md. The whole list of open items is
signoff/pending, which `make test` prints.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in_p, in_n | input | RF input from a 50 ohm differential source, 24.0 to 24.25 GHz |
| out | output | RF output into 50 ohm, single-ended at the transformer secondary |
| vdd | supply | 1.08 to 1.32 V, driver, bias, DAC and logic |
| vcc_pa | supply | 1.08 to 1.32 V, output-stage collectors through the transformer centre tap |
| vss | ground | common ground and substrate |
| iref | input | bench reference, 50 uA drawn out of the pin |
| en | input | enable, active high, 1.2 V CMOS |
| trim[3:0] | input | trim code, binary, trim[3] is the MSB |

## Commands

| Command | What it does |
|---|---|
| `make` | runs the whole amplifier at the typical corner (top, sparam, drive and startup benches) and prints its figures |
| `make test` | unit tests (trim procedure, drive post-processing, deck tests), then `signoff run signoff/diabec.toml`, then prints signoff/pending |

`.ci/run` installs what the tests use and calls `make test`. `make steplength` runs the drive bench at
tt with steps of 6 ns and 24 ns and compares them; it takes about 30 CPU minutes and is kept out of CI.

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off. The project now ends in SIGNOFF OPEN, with every unmet row and every
  part not yet built on signoff/pending.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK at $PDK_ROOT/ihp-sg13g2, and libngspice for
  the trim procedure.
- Python 3.11 with pytest, and Tcl 8.6 with tcltest.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, the top level diabec.sp, and lumped.sp with the coil, transformer and base-loop models |
| benches/ | the benches top, sparam, drive (with drive_post.tcl), startup and the trim fixture, the shared device-under-test and trim-search includes, and block studies |
| trim/ | trim.py, the tester's trim procedure, and its tests |
| signoff/ | diabec.toml, the locked limits, and the pending list |
| tests/ | deck tests, test inputs in cases/, and the planted fault in faults/ |
| doc/ | design review, design failures, attempts on unmet rows, and block notes |
