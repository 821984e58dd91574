# Diabec

Diabec is a 24 GHz differential power amplifier hard macro on IHP SG13G2 for industrial and
automotive radar transmitters. A neutralized common-emitter driver feeds a common-base npn13G2
output pair through a tapped-capacitor L-match. Each output emitter returns to ground through a
coil, so the base-emitter junction rectifies the drive and the output stage's DC current follows
the envelope (current clamping). A lumped 1:1 transformer of Q 15 turns the collector swing into a
single-ended 50 ohm output. The output pair's bases are held by a diode-connected replica fed from
a 4-bit trim DAC referenced to a bench current, and the whole amplifier is trimmed at 27 C and 1.2 V.
The mirrors' gate line is driven by a master at ten times the bench current, and the DAC steers each
bit at its drain, so the bias comes back within 5% some tens of ns after power-up, an enable pulse, a
supply step or a glitch on a trim pin.

```
               vdd (centre tap, 2 ohm)                            vcc_pa (centre tap)
                    |                                                  |
 in_p --C--+--[driver CE pair]--+--C series--+--E[output pair, CB]C--+--[1:1 transformer]-- out
 in_n --C--+   neutralized      |            |   10 npn13G2 a side    |   64 ohm across       50 ohm
           |   2 x 8.8 mA       L_D          C tap    |  B  (8 ohm + 2 pF bypass,  the collectors
        input coil              1:10 follower mirror  |      15 pH loop to vss)
        (10 ohm + 3 pF at the centre tap)   L_E 1 nH  |
 iref --[pilot]--[NMOS reference x10]--[master, 500 uA]==gate line==[4-bit steered DAC]--[replica]--50 ohm feed
                                                        |--[driver reference, 184 units]--> driver mirror
 en --[bias_ctrl]--> replica shunt, driver shunt;  trim[3:0] --[bias_ctrl]--> DAC steering selects
```

The core (output pair, replica, base lines and bypass, pilot and NMOS reference, master, trim DAC with
its steering switches and parked diodes, driver reference and the disable shunt) is the drawn block.
layout/core.tcl builds it in Magic from the kit's devices, with the master, DAC and driver reference as
one common-centroid array of 10 um by 2 um PMOS units with dummies. Its area is 71,659 um2. The coils, the transformer and the base-loop inductance stay lumped
models, because the kit has no inductor model and the extraction is capacitance only.

![Core layout](doc/plots/core.png)

doc/datasheet.md gives the pins, ratings, operating conditions and electrical characteristics over the
corners, the trim procedure and the main curves.

## Results

All figures are from `.ci/run` on a clean clone of commit aff557c on 2026-12-20, which ran
`signoff run` on both configurations in 25 min 36 s of wall time on 8 cores. Both signoff/core.toml
and signoff/diabec.toml ended in SIGNOFF PASS, and `signoff run --release` on the same clone did too.
Every whole-circuit row simulates the drawn core as extracted (capacitance only, parallel MOS units merged) and the other blocks as schematics, which is
marked "extraction" below. Each row gives its worst value over the five corners (trim and dac rows over
20 mismatch samples at each corner, kick rows over 0.3 and 1 nH of supply inductance and 15 and 30 pH
of base-loop inductance). The model rows compare the Verilog-A model, fitted from block runs with the
core extracted, against the whole amplifier, and the logic rows judge the RTL and its routed gates.

| Row | Limit | Worst | Where | Range over corners | Source | Status |
|---|---|---|---|---|---|---|
| Output power from -2 dBm available, typical | >= 6 dBm | 13.7 dBm | tt | | extraction | met |
| Output power from -2 dBm available, every corner | >= 6 dBm | 11.2 dBm | ss_hot | 11.2 to 15.0 | extraction | met |
| Small-signal gain at 24.125 GHz | >= 9 dB | 19.3 dB | ss_hot | 19.3 to 28.9 | extraction | met |
| Stability factor mu, 1 to 60 GHz, differential and common mode | >= 1 | 1.0077 | ff_cold | 1.0077 to 1.0129 | extraction | met |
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
| Quiescent output-stage current after trim | <= 10% | 4.53% | ss_cold | 0.03 to 4.53 | extraction | met |
| Quiescent output-stage current before trim (stretch, printed) | none | | | -15.8 to 10.0% | extraction | measured |
| Margin of codes 0 and 15 around nominal | >= 0% | 9.3% | ss_hot | 9.3 to 23.3 | extraction | met |
| Largest trim step | <= 4% | 3.58% | ff_cold | 2.80 to 3.58 | extraction | met |
| Largest DAC step, drawn core alone (core.toml) | <= 4% | 3.50% | ff_cold | 3.02 to 3.50 | extraction | met |
| Model against transistors on output-stage current at 0, 3 and 6 dBm | <= 10% | 0.84% | ff_cold | 0.21 to 0.84 | model against extraction | met |
| Small-signal gain of the fitted model (own row) | >= 9 dB | 19.2 dB | ss_hot | 19.2 to 29.0 | model from extraction | met |
| Logic bench failures, reset test included | 0 | 0 | | | RTL in Icarus | met |
| Worst slack at the slow Liberty corner, 5% derate | >= 0 ns | 1.159 ns | | | routed gates | met |
| Worst slack at the fast Liberty corner, 5% derate | >= 0 ns | 1.649 ns | | | routed gates | met |
| Violations after detailed routing | 0 | 0 | | | routed gates | met |
| Common-mode ringing after a kick, late over early (own row) | <= 1 | 1.1e-4 | ss_cold | 2.4e-6 to 1.1e-4 | extraction | met |
| Differential ringing after a kick, late over early (own row) | <= 1 | 1.2e-4 | ss_cold | 9.9e-6 to 1.2e-4 | extraction | met |
| Supply ringing after a kick, late over early (own row) | <= 0.05 | 0.0091 | ff_hot | 2.7e-4 to 0.0091 | extraction | met |
| Peak emitter current of an output instance up to 6 dBm (own row) | <= 3.5 mA | 2.81 mA | ss_hot | 2.32 to 2.81 | extraction | met |
| Peak VCE at the function drive (own row, stretch) | <= 1.8 V | 2.48 V | ff_cold | 1.49 to 2.48 | extraction | printed, above 1.8 V at three corners |
| Peak VCB at the function drive (own row) | <= 3.8 V | 1.83 V | ff_hot | 1.01 to 1.83 | extraction | met |
| Output instance current at the function drive (own row) | <= 3.5 mA | 2.73 mA | ff_cold | 1.59 to 2.73 | extraction | met |
| Driver instance (Nx = 5) current at the function drive (own row) | <= 17.5 mA | 11.1 mA | ff_cold | 6.1 to 11.1 | extraction | met |
| DRC (kit's KLayout deck) and LVS (netgen) of the core | 0 errors, match | 0, match | | | layout | met |

The compression row is met by 0.0002 dB at ss_hot, far inside the drive bench's own 0.05 dB
self-check, so it is met in name only (doc/attempts.md, attempts 4 to 10). The disabled supply current
with en low is 2.30 to 2.35 mA over the corners (startup bench, same run). All four planted faults were
caught: the neutralization capacitors on the own base (stability row), the MSB units' gates on the
bit-2 track (LVS of the core), the interstage series capacitors drawn a tenth as wide (fitted model
gain) and a selb that ignores en (logic bench).

Against the run before the load-coil centre-tap resistor became an array of sixteen (commit e41cac9),
the rows without mismatch are unchanged to the printed digits except three at the function drive at
ff_cold, where the centre tap carries about 35 mA: driver instance current 10.7 to 11.1 mA, output
instance current 2.72 to 2.73 mA and peak VCE 2.49 to 2.48 V. Their cause was not isolated. The
mismatch rows moved more, because sixteen more resistors now draw from the same fixed-seed stream, so
every sample is a different part.

CPU time of the benches in that run, as ngspice reports its analysis time, or as the command prints
it: drive 2029 s over five corners, top 1169 s, kick 1058 s over twenty runs, startup 341 s, sparam 10 s,
the trim command 2140 s over 100 samples, the model command 1033 s and the fit command 500 s over five
corners, and the flow 104 s. The three faults of diabec.toml took 257 s of wall time.

signoff/pending holds no row of signoff run. It names the three stretch rows printed as missed (input reflection, PAE at 0 dBm and peak VCE at the function drive), which gate nothing, and `make test` prints it.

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
| `make test` | unit tests (trim procedure, drive and settle post-processing, extraction merge, model fit and readers, flow report readers, equivalence converter, datasheet plot readers, deck tests), `make layout`, `make model`, then `signoff run` on signoff/core.toml and signoff/diabec.toml, then prints signoff/pending |
| `make layout` | draws the core in Magic (build/gds/core.gds), extracts it, merges its parallel MOS units into build/extracted/core.merged.spice and redraws doc/plots/core.png |
| `make model` | compiles model/diabec_pa.va with OpenVAF into build/model/diabec_pa.osdi |
| `make rtl` | runs the Icarus bench of bias_ctrl alone into build/rtl |
| `make flow` | runs bias_ctrl through the stock OpenROAD flow, its timing at both Liberty corners and the equivalence check, into build/flow |
| `make curves` | runs the model bench at every corner and draws doc/plots/gain_current.png |
| `make datasheet` | runs the sparam bench and the core's dac bench at every corner and draws the datasheet's other plots |
| `make corners` | runs the block studies, startup, sparam and kick benches at the crossed corners of studies/crossed_corners.toml, outside the sign-off |

`.ci/run` installs what the tests use and calls `make test`. `make steplength` runs the drive bench at
tt with steps of 6 ns and 24 ns and compares them; it takes about 30 CPU minutes and is kept out of CI.
`make curves` takes about 17 CPU minutes and `make datasheet` a few and install matplotlib with pip
where it is missing. None of these four gates anything, and `make corners` exits with 1 because some rows miss at
the crossed corners (doc/notes/corners.md).

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off. signoff/core.toml, the drawn core alone, and signoff/diabec.toml, the
  whole amplifier, both end in SIGNOFF PASS.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK at $PDK_ROOT/ihp-sg13g2, and libngspice for
  the trim procedure.
- Magic 8.3 with the kit's technology files, which draws and extracts the core, netgen for LVS and
  KLayout with the kit's DRC deck. Debian carries no Magic, so `.ci/run` stops with an error where the
  machine does not ship it.
- OpenVAF, which compiles the Verilog-A model for ngspice.
- Icarus Verilog 13 for the logic bench, Yosys for the equivalence check, and OpenROAD with the
  OpenROAD flow scripts at $FLOW_HOME (platform ihp-sg13g2) for the flow, timed with GNU time. Debian
  carries no OpenVAF or OpenROAD, so `.ci/run` stops with an error where the machine does not ship them.
- Python 3.11 with pytest and NumPy, Tcl 8.6 with tcltest, and matplotlib for the plot generators only.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, the top level diabec.sp, and lumped.sp with the coil, transformer and base-loop models |
| benches/ | the benches top, sparam, drive (with drive_post.tcl), startup, settle (with settle_post.tcl, which also reads the top bench's settling), kick, dac and the trim fixture, the shared device-under-test and trim-search includes, and block studies |
| layout/ | core.tcl (the Magic script of the core), finish.py (EXTBlock over rppd), merge.py (parallel units of the extraction), plot.py (the PNG) |
| studies/ | crossed_corners.toml, a study configuration for `make corners` |
| trim/ | trim.py, the tester's trim procedure, and its tests |
| model/ | diabec_pa.va (the envelope model), characterise.py and fit.py (block runs, fit and comparison of the fit and model benches), and the block decks |
| rtl/ | bias_ctrl.sv, its Icarus bench bias_ctrl_tb.sv and logic.sh, the logic bench's command |
| flow/ | config.mk, bias_ctrl.sdc and flow.sh for the stock OpenROAD flow, reports.py (slack and violations) and equiv.py (the routed gates against circuits/bias_ctrl.sp) |
| signoff/ | diabec.toml (the whole amplifier), core.toml (the drawn core alone), the locked limits, and the pending list |
| tests/ | unit and deck tests, test inputs in cases/, and the planted faults in faults/ |
| doc/ | the datasheet, design review, design failures, attempts on unmet rows, block notes, and plots/ with their generators |
