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
 in_n --C--+   neutralized      |            |   10 npn13G2 a side    |   64 ohm across       50 ohm
           |   2 x 8.8 mA       L_D          C tap    |  B  (8 ohm + 2 pF bypass,  the collectors
        input coil              1:10 follower mirror  |      15 pH loop to vss)
        (10 ohm + 3 pF at the centre tap)   L_E 1 nH  |
 iref --[master PMOS]--[4-bit DAC, 81% + 3.25% LSB]--[replica, 4 x npn13G2 + 10 ohm]--50 ohm feed
          |--[driver reference, 200 units]--> driver mirror
 en, trim[3:0] --[bias_ctrl]--> DAC selects, replica shunt, driver shunt
```

The core (output pair, replica, base lines and bypass, master, trim DAC, driver reference and the
disable shunt) is the drawn block. layout/core.tcl builds it in Magic from the kit's devices, with the
master, DAC and driver reference as one common-centroid array of 10 um by 2 um PMOS units with
dummies. Its area is 67,229 um2. The coils, the transformer and the base-loop inductance stay lumped
models, because the kit has no inductor model and the extraction is capacitance only.

![Core layout](doc/plots/core.png)

## Results

All figures are from `.ci/run` on a clean clone of commit e41cac9 on 2026-12-20, which ran
`signoff run` on both configurations in 16 min 21 s of wall time on 8 cores. signoff/core.toml ended
in SIGNOFF PASS and signoff/diabec.toml in SIGNOFF OPEN. Every whole-circuit row simulates the drawn
core as extracted (capacitance only, parallel MOS units merged) and the other blocks as schematics,
which is marked "extraction" below. Each row gives its worst value over the five corners (trim and dac
rows over 20 mismatch samples at each corner, kick rows over 0.3 and 1 nH of supply inductance and 15
and 30 pH of base-loop inductance).

| Row | Limit | Worst | Where | Range over corners | Source | Status |
|---|---|---|---|---|---|---|
| Output power from -2 dBm available, typical | >= 6 dBm | 13.7 dBm | tt | | extraction | met |
| Output power from -2 dBm available, every corner | >= 6 dBm | 11.2 dBm | ss_hot | 11.2 to 15.0 | extraction | met |
| Small-signal gain at 24.125 GHz | >= 9 dB | 19.3 dB | ss_hot | 19.3 to 28.9 | extraction | met |
| Stability factor mu, 1 to 60 GHz, differential and common mode | >= 1 | 1.008 | ff_cold | 1.008 to 1.013 | extraction | met |
| Input reflection, 24.0 to 24.25 GHz (stretch) | <= -10 dB | -9.7 dB | ff_cold | -18.1 to -9.7 | extraction | missed |
| Compression at 6 dBm output | <= 1.0 dB | 0.9998 dB | ss_hot | -0.55 to 1.00 | extraction | met, by 0.0002 dB |
| PAE at 6 dBm output | >= 8% | 9.10% | tt | | extraction | met |
| PAE at 0 dBm output (stretch) | >= 4% | 2.94% | tt | | extraction | missed |
| Output-stage current at 0 dBm over 6 dBm | <= 65% | 57.9% | ff_hot | 56.5 to 57.9 | extraction | met |
| Gain at 0 and 3 dBm against small-signal gain | <= 0.5 dB | 0.44 dB | ss_hot | 0.03 to 0.44 | extraction | met |
| Peak VCE of the output pair up to 6 dBm | <= 1.8 V | 1.63 V | ff_cold | 1.27 to 1.63 | extraction | met |
| Peak VCB of the output pair up to 6 dBm | <= 3.8 V | 1.01 V | ff_hot | 0.60 to 1.01 | extraction | met |
| Quiescent supply current, typical | <= 26 mA | 24.06 mA | tt | | extraction | met |
| Start-up, output-stage current within 5% after enable | <= 200 ns | 28.9 ns | ss_cold | 17.6 to 28.9 | extraction | met |
| Quiescent output-stage current after trim | <= 10% | 4.51% | ss_cold | 0.01 to 4.51 | extraction | met |
| Quiescent output-stage current before trim (stretch, printed) | none | | | -8.7 to 12.2% | extraction | measured |
| Margin of codes 0 and 15 around nominal | >= 0% | 9.6% | ff_cold | 9.6 to 23.3 | extraction | met |
| Largest trim step | <= 4% | 3.69% | ff_hot | 3.03 to 3.69 | extraction | met |
| Largest DAC step, drawn core alone (core.toml) | <= 4% | 3.50% | ff_hot | 3.02 to 3.50 | extraction | met |
| Common-mode ringing after a kick, late over early (own row) | <= 1 | 1.1e-4 | ss_cold | 2.4e-6 to 1.1e-4 | extraction | met |
| Differential ringing after a kick, late over early (own row) | <= 1 | 6.0e-5 | tt | 1.0e-5 to 6.0e-5 | extraction | met |
| Supply ringing after a kick, late over early (own row) | <= 0.05 | 0.0091 | ff_hot | 2.7e-4 to 0.0091 | extraction | met |
| Peak emitter current of an output instance up to 6 dBm (own row) | <= 3.5 mA | 2.81 mA | ss_hot | 2.32 to 2.81 | extraction | met |
| Peak VCE at the function drive (own row, stretch) | <= 1.8 V | 2.49 V | ff_cold | 1.49 to 2.49 | extraction | printed, above 1.8 V at three corners |
| Peak VCB at the function drive (own row) | <= 3.8 V | 1.83 V | ff_hot | 1.01 to 1.83 | extraction | met |
| Output instance current at the function drive (own row) | <= 3.5 mA | 2.72 mA | ff_cold | 1.59 to 2.72 | extraction | met |
| Driver instance (Nx = 5) current at the function drive (own row) | <= 17.5 mA | 10.7 mA | ff_cold | 6.1 to 10.7 | extraction | met |
| DRC (kit's KLayout deck) and LVS (netgen) of the core | 0 errors, match | 0, match | | | layout | met |
| Model against transistors on output-stage current | <= 10% | | | | | not built, pending |
| Logic bench failures | 0 | | | | | not built, pending |
| Flow slack at the slow and fast corners, route violations | >= 0 ns, 0 | | | | | not built, pending |

The compression row is met by 0.0002 dB at ss_hot, far inside the drive bench's own 0.05 dB
self-check, so it is met in name only (doc/attempts.md, attempts 4 to 10). The disabled
supply current with en low is 2.30 to 2.35 mA over the corners (startup bench, same run). The planted
faults (neutralization capacitors on the own base, caught by the stability row, and the MSB units' gates
moved to the bit-2 track, caught by LVS) were both caught.

CPU time of the benches in that run, as ngspice reports its analysis time: drive 1927 s over five
corners, top 1138 s, kick 647 s over twenty runs, startup 299 s, sparam 11 s, and the trim command
2027 s over 100 samples. One extracted drive run at tt took 291 s against 273 s on the schematic
(one thread, attempt 9 of the driver).

The whole list of open items is signoff/pending, which `make test` prints.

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
| `make` | builds the core's layout, then runs the whole amplifier at the typical corner (top, sparam, drive and startup benches) and prints its figures |
| `make test` | unit tests (trim procedure, drive post-processing, extraction merge, deck tests), `make layout`, then `signoff run` on signoff/core.toml and signoff/diabec.toml, then prints signoff/pending |
| `make layout` | draws the core in Magic (build/gds/core.gds), extracts it, merges its parallel MOS units into build/extracted/core.merged.spice and redraws doc/plots/core.png |
| `make corners` | runs the block studies, startup, sparam and kick benches at the crossed corners of studies/crossed_corners.toml, outside the sign-off |

`.ci/run` installs what the tests use and calls `make test`. `make steplength` runs the drive bench at
tt with steps of 6 ns and 24 ns and compares them; it takes about 30 CPU minutes and is kept out of CI.
Neither it nor `make corners` gates anything, and `make corners` exits with 1 because some rows miss at
the crossed corners (doc/notes/corners.md).

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off. signoff/core.toml, the drawn core alone, ends in SIGNOFF PASS, and
  signoff/diabec.toml in SIGNOFF OPEN, with every part not yet built on signoff/pending.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK at $PDK_ROOT/ihp-sg13g2, and libngspice for
  the trim procedure.
- Magic 8.3 with the kit's technology files, which draws and extracts the core, netgen for LVS and
  KLayout with the kit's DRC deck. Debian carries no Magic, so `.ci/run` stops with an error where the
  machine does not ship it.
- Python 3.11 with pytest, and Tcl 8.6 with tcltest.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, the top level diabec.sp, and lumped.sp with the coil, transformer and base-loop models |
| benches/ | the benches top, sparam, drive (with drive_post.tcl), startup, kick, dac and the trim fixture, the shared device-under-test and trim-search includes, and block studies |
| layout/ | core.tcl (the Magic script of the core), finish.py (EXTBlock over rppd), merge.py (parallel units of the extraction), plot.py (the PNG) |
| studies/ | crossed_corners.toml, a study configuration for `make corners` |
| trim/ | trim.py, the tester's trim procedure, and its tests |
| signoff/ | diabec.toml (the whole amplifier), core.toml (the drawn core alone), the locked limits, and the pending list |
| tests/ | deck tests, merge tests, test inputs in cases/, and the planted faults in faults/ |
| doc/ | design review, design failures, attempts on unmet rows, block notes, and plots/ |
