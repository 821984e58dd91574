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

All figures are from `.ci/run` on a clean clone of commit da9504a on 2026-12-20, which ran `signoff run`
on both configurations in 37 min 49 s of wall time on 8 cores. signoff/core.toml ended in SIGNOFF PASS and
signoff/diabec.toml in SIGNOFF OPEN, because the own row top_settled stands in signoff/pending (below).
Every whole-circuit row simulates the drawn core as extracted (capacitance only, parallel MOS units
merged) and the other blocks as schematics, which is marked "extraction" below. Each row gives its
worst value over the five corners (trim and dac rows over 20 mismatch samples at each corner, kick
rows over 0.3 and 1 nH of supply inductance and 15 and 30 pH of base-loop inductance). The model rows
compare the Verilog-A model, fitted from block runs with the core extracted, against the whole
amplifier, and the logic rows judge the RTL and its routed gates.

| Row | Limit | Worst | Where | Range over corners | Source | Status |
|---|---|---|---|---|---|---|
| Output power from -2 dBm available, typical | >= 6 dBm | 13.6 dBm | tt |  | extraction | met |
| Output power from -2 dBm available, every corner | >= 6 dBm | 10.0 dBm | ss_hot | 10.0 to 15.2 | extraction | met |
| Small-signal gain at 24.125 GHz | >= 9 dB | 19.3 dB | ss_hot | 19.3 to 29.0 | extraction | met |
| Stability factor mu, 1 to 60 GHz, differential and common mode | >= 1 | 1.0077 | ff_cold | 1.0077 to 1.0129 | extraction | met |
| Input reflection, 24.0 to 24.25 GHz (stretch) | <= -10 dB | -9.8 dB | ff_cold | -18.1 to -9.8 | extraction | missed (stretch) |
| Compression at 6 dBm output | <= 1.0 dB | 0.993 dB | ss_hot | -0.516 to 0.993 | extraction | met |
| PAE at 6 dBm output | >= 8% | 8.86% | tt |  | extraction | met |
| PAE at 0 dBm output (stretch) | >= 4% | 2.84% | tt |  | extraction | missed (stretch) |
| Output-stage current at 0 dBm over 6 dBm | <= 65% | 58.2% | ff_hot | 56.4 to 58.2 | extraction | met |
| Gain at 0 and 3 dBm against small-signal gain | <= 0.5 dB | 0.44 dB | ss_hot | 0.03 to 0.44 | extraction | met |
| Peak VCE of the output pair up to 6 dBm | <= 1.8 V | 1.63 V | ff_cold | 1.27 to 1.63 | extraction | met |
| Peak VCB of the output pair up to 6 dBm | <= 3.8 V | 1.01 V | ff_hot | 0.60 to 1.01 | extraction | met |
| Quiescent supply current, typical | <= 26 mA | 25.08 mA | tt |  | extraction | met |
| Start-up, output-stage current within 5% after enable | <= 200 ns | 42.4 ns | ss_cold | 17.5 to 42.4 | extraction | met |
| Quiescent output-stage current after trim | <= 10% | 6.32% | ss_cold | 0.07 to 6.32 | extraction | met |
| Quiescent output-stage current before trim (stretch, printed) | none |  |  | -6.2 to 11.8 | extraction | measured on the schematic (stretch) |
| Margin of codes 0 and 15 around nominal | >= 0% | 10.0% | ff_cold | 10.0 to 23.1 | extraction | met |
| Largest trim step | <= 4% | 3.63% | ff_cold | 3.10 to 3.63 | extraction | met |
| Largest DAC step, drawn core alone (core.toml) | <= 4% | 3.74% | ff_cold | 2.99 to 3.74 | extraction | met |
| Model against transistors on output-stage current at 0, 3 and 6 dBm | <= 10% | 0.80% | ff_cold | 0.22 to 0.80 | model against extraction | met |
| Small-signal gain of the fitted model (own row) | >= 9 dB | 19.2 dB | ss_hot | 19.2 to 29.1 | model from extraction | met |
| Logic bench failures, reset test included | 0 | 0 | tt |  | RTL in Icarus | met |
| Worst slack at the slow Liberty corner, 5% derate | >= 0 ns | 1.440 ns | tt |  | routed gates | met |
| Worst slack at the fast Liberty corner, 5% derate | >= 0 ns | 1.764 ns | tt |  | routed gates | met |
| Violations after detailed routing | 0 | 0 | tt |  | routed gates | met |
| Common-mode ringing after a kick, late over early (own row) | <= 1 | 5.5e-05 | ff_hot | 2.9e-06 to 5.5e-05 | extraction | met |
| Differential ringing after a kick, late over early (own row) | <= 1 | 1.6e-04 | ss_cold | 1.0e-05 to 1.6e-04 | extraction | met |
| Supply ringing after a kick, late over early (own row) | <= 0.05 | 0.0112 | ff_hot | 0.0004 to 0.0112 | extraction | met |
| Peak emitter current of an output instance up to 6 dBm (own row) | <= 3.5 mA | 2.81 mA | ss_hot | 2.32 to 2.81 | extraction | met |
| Peak VCE at the function drive (own row, stretch) | <= 1.8 V | 2.17 V | ff_hot | 1.42 to 2.17 | extraction | missed (stretch) |
| Peak VCB at the function drive (own row) | <= 3.8 V | 1.89 V | ff_hot | 1.01 to 1.89 | extraction | met |
| Output instance current at the function drive (own row) | <= 3.5 mA | 2.99 mA | ff_cold | 1.28 to 2.99 | extraction | met |
| Driver instance (Nx = 5) current at the function drive (own row) | <= 17.5 mA | 8.8 mA | ff_cold | 4.4 to 8.8 | extraction | met |
| Iq and driver current within 5% after en returns from 5 ns low (own row) | <= 50 ns | 21.8 ns | ff_cold | 14.2 to 21.8 | extraction | met |
| Iq and driver current within 5% after en returns from 50 ns low (own row) | <= 50 ns | 42.3 ns | ss_cold | 18.8 to 42.3 | extraction | met |
| Iq and driver current within 5% after power-up, en tied high, transistor sink on iref (own row) | <= 200 ns | 95.9 ns | ss_hot | 55.0 to 95.9 | extraction | met |
| Iq and driver current within 5% after vdd falls 1.32 to 1.08 V in 1 ns (own row) | <= 100 ns | 73.9 ns | ss_hot | 61.5 to 73.9 | extraction | met |
| Iq and driver current within 5% after vdd rises 1.08 to 1.32 V in 1 ns (own row) | <= 100 ns | 66.5 ns | ff_hot | 53.5 to 66.5 | extraction | met |
| Iq and driver current within 5% after a 2 ns pulse on trim[3] (own row) | <= 100 ns | 0.0 ns | tt | 0.0 to 0.0 | extraction | met |
| Iq outside the range of the two codes, trim[3] swept through mid-rail (own row) | <= 0.5% of nominal | 0.25% | ff_cold | 0.12 to 0.25 | extraction | met |
| Supply currents moving in the 5 ns before the top bench window (own row) | <= 1% | 1.12% | ss_hot | 0.10 to 1.12 | extraction | missed |
| DRC (kit's KLayout deck) and LVS (netgen) of the core | 0 errors, match | 0, match | | | layout | met |

The compression row is met by 0.007 dB at ss_hot, inside the drive bench's own 0.05 dB self-check, so
its margin is still nil (doc/attempts.md, attempts 4 to 10). The disabled supply current with en low is
2.79 to 2.94 mA over the corners (startup bench, same run), above the 2.30 to 2.35 mA before, because the
DAC now keeps its code while disabled and the master sinks 500 uA. All five planted faults were caught:
the neutralization capacitors on the own base (stability row), the MSB steering switch's gate on the
bit-2 select track (LVS of the core), the interstage series capacitors drawn a tenth as wide (fitted
model gain), the selects gated by en again (logic bench), and sel taken from selb through an inverter
(trim sweep row).

### Bias settling

The settle bench disturbs the amplifier once a run with no drive and reads when the output-stage and
driver currents are back within 5% of their settled values (doc/attempts.md, Bias settling). Same run,
extraction, in ns:

| Disturbance | Least | tt | Greatest | Row |
|---|---|---|---|---|
| en low for 5 ns, from its return | 14.2 | 16.5 | 21.8 | at most 50 |
| en low for 50 ns, from its return | 18.8 | 31.6 | 42.3 | at most 50 |
| power-up with en tied high, transistor sink on iref | 55.0 | 73.6 | 95.9 | at most 200 |
| vdd from 1.32 to 1.08 V in 1 ns | 61.5 | 66.8 | 73.9 | at most 100 |
| vdd from 1.08 to 1.32 V in 1 ns | 53.4 | 59.2 | 66.5 | at most 100 |
| trim[3] at its other level for 2 ns, from the pulse end | 0.0 | 0.0 | 0.0 | at most 100 |
| start-up from the disabled state, Iq alone (locked row) | 17.5 | 31.5 | 42.4 | at most 200 |
| trim[3] swept through mid-rail, Iq outside the codes (% of nominal) | 0.12 | 0.19 | 0.25 | at most 0.5 |
| top bench, supply currents moving in the 5 ns before the window (%) | 0.10 | 0.10 | 1.12 | at most 1, missed at ss_hot |

The trim sweep row holds how far Iq leaves the range between the two codes while trim[3] is swept
through mid-rail, and the top bench's row holds how far both supply currents move in the 5 ns before
its window. Before the change the same bench read 222 to 306 ns after a 5 ns enable pulse, 478 to
646 ns after a power-up with en tied high, and a sweep that fell 15 to 23% of nominal below the lower
code. top_settled is missed at ss_hot, where the supply currents under the -2 dBm drive still rise by
about 2% in 15 ns after the bias itself has settled. Three attempts are recorded in doc/attempts.md, Top
bench, and the row stands in signoff/pending with 1.12%.

CPU time of the benches in that run, as ngspice reports its analysis time, or as the command prints it:
drive 2280 s over 5 runs, top 2732 s over 5 runs, settle 1577 s over 35 runs, kick 1125 s over 20 runs, startup 306 s over 5 runs, sparam 13 s over 5 runs, the trim command 2319 s over 100 runs, the model command 1298 s over 5 runs, the fit command 652 s over 5 runs. The flow took 92 s of CPU and the four faults of diabec.toml 378 s of
wall time.

Two targets of the plan are missed while their limits hold. The quiescent supply current at tt reads
25.08 mA against 25 mA (limit 26 mA), because the master sink, the pilot copy and the parked DAC
current add about 1 mA, and PAE at 6 dBm fell from 9.10 to 8.86% with it. Iq after trim reads 6.32% at
ss_cold and 5.55% at ff_cold against 5% (limit 10%), against 4.53% before: the master current now
follows vdd by 1.5% over the supply range (doc/notes/bias.md).

signoff/pending holds top_settled, the two targets above, the review findings that wait for the margin work (S1, S2 and S7 to S10), and the three
stretch rows printed as missed, and `make test` prints it.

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
