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
               vdd (centre tap, 2 ohm across 0.1 nH)             vcc_pa (centre tap)
                    |                                                  |
 in_p --C--+--[driver CE pair]--+--C series--+--E[output pair, CB]C--+--[1:1 transformer]-- out
 in_n --C--+   neutralized      |            |   10 npn13G2 a side    |   64 ohm across       50 ohm
           |   2 x 7.3 mA       L_D          C tap    |  B  (8 ohm + 2 pF bypass,  the collectors
        input coil              1:10 follower mirror  |      15 pH loop to vss)
        (10 ohm + 3 pF at the centre tap)   L_E 1 nH  |
 iref --4k--[NMOS diode]--[cascoded sink x10]--[master, 500 uA]==gate line==[4-bit steered DAC]--[replica]--50 ohm feed
                                                        |--[driver reference, 164 units]--> driver mirror
 en --[bias_ctrl]--> replica shunt, driver shunt;  trim[3:0] --[bias_ctrl]--> DAC steering selects
```

The core (output pair, replica, base lines and bypass, reference input and master sink, master, trim DAC with
its steering switches and parked diodes, driver reference and the disable shunt) is the drawn block.
layout/core.tcl builds it in Magic from the kit's devices, with the master, DAC and driver reference as
one common-centroid array of 10 um by 2 um PMOS units with dummies. Its area is 72,952 um2. The coils, the transformer and the base-loop inductance stay lumped
models, because the kit has no inductor model and the extraction is capacitance only.

![Core layout](doc/plots/core.png)

doc/datasheet.md gives the pins, ratings, operating conditions and electrical characteristics over the
corners, the trim procedure and the main curves.

## Results

All figures are from `.ci/run` on a clean clone of commit 374286d on 2026-12-21 (run T), which ran
`signoff run` on both configurations in 45 min 55 s of wall time and 14,552 s of CPU on an 8-core
machine with nothing else running. Both signoff/core.toml and signoff/diabec.toml ended in SIGNOFF PASS, with
every row met (spec 44 of 44 on the whole amplifier) and all seven planted faults caught. `signoff run
--release` on both configurations, on the same clean clone, also ended in SIGNOFF PASS.
Every whole-circuit row simulates the drawn core as extracted (capacitance only, parallel MOS units
merged) and the other blocks as schematics, which is marked "extraction" below. Each row gives its
worst value over the five corners (trim and dac rows over 20 mismatch samples at each corner, kick
rows over 0.3 and 1 nH of supply inductance and 15 and 30 pH of base-loop inductance). The model rows
compare the Verilog-A model, fitted from block runs with the core extracted, against the whole
amplifier, and the logic rows judge the RTL and its routed gates.

| Row | Limit | Worst | Where | Range over corners | Source | Status |
|---|---|---|---|---|---|---|
| Output power from -2 dBm available, typical | >= 6 dBm | 13.6 dBm | tt |  | extraction | met |
| Output power from -2 dBm available, every corner | >= 6 dBm | 10.2 dBm | ss_hot | 10.2 to 15.2 | extraction | met |
| Small-signal gain at 24.125 GHz | >= 9 dB | 19.3 dB | ss_hot | 19.3 to 28.9 | extraction | met |
| Stability factor mu, 1 to 60 GHz, differential and common mode | >= 1 | 1.0077 | ff_cold | 1.0077 to 1.0129 | extraction | met |
| Input reflection, 24.0 to 24.25 GHz (stretch) | <= -10 dB | -9.75 dB | ff_cold | -18.1 to -9.75 | extraction | missed (stretch) |
| Compression at 6 dBm output | <= 1.0 dB | 0.994 dB | ss_hot | -0.537 to 0.994 | extraction | met |
| PAE at 6 dBm output | >= 8% | 8.89% | tt |  | extraction | met |
| PAE at 0 dBm output (stretch) | >= 4% | 2.85% | tt |  | extraction | missed (stretch) |
| Output-stage current at 0 dBm over 6 dBm | <= 65% | 58.0% | ff_hot | 56.5 to 58.0 | extraction | met |
| Gain at 0 and 3 dBm against small-signal gain | <= 0.5 dB | 0.44 dB | ss_hot | 0.03 to 0.44 | extraction | met |
| Peak VCE of the output pair up to 6 dBm | <= 1.8 V | 1.63 V | ff_cold | 1.27 to 1.63 | extraction | met |
| Peak VCB of the output pair up to 6 dBm | <= 3.8 V | 1.01 V | ff_hot | 0.60 to 1.01 | extraction | met |
| Quiescent supply current, typical | <= 26 mA | 24.96 mA | tt |  | extraction | met |
| Start-up, output-stage current within 5% after enable | <= 200 ns | 25.3 ns | ss_cold | 10.9 to 25.3 | extraction | met |
| Quiescent output-stage current after trim | <= 10% | 4.30% | ss_cold | 0.06 to 4.30 | extraction | met |
| Quiescent output-stage current before trim (stretch, printed) | none |  |  | -6.5 to 12.7 | extraction | printed (stretch) |
| Margin of codes 0 and 15 around nominal | >= 0% | 4.9% | ff_cold | 4.9 to 18.9 | extraction | met |
| Largest trim step | <= 4% | 2.95% | ff_cold | 2.46 to 2.95 | extraction | met |
| Largest DAC step, drawn core alone (core.toml) | <= 4% | 2.99% | ff_cold | 2.56 to 2.99 | extraction | met |
| Model against transistors on output-stage current at 0, 3 and 6 dBm | <= 10% | 0.82% | ff_cold | 0.22 to 0.82 | model against extraction | met |
| Small-signal gain of the fitted model (own row) | >= 9 dB | 19.2 dB | ss_hot | 19.2 to 29.0 | model from extraction | met |
| Logic bench failures, reset test included | 0 | 0 | tt |  | RTL in Icarus | met |
| Worst slack at the slow Liberty corner, 5% derate | >= 0 ns | 1.440 ns | tt |  | routed gates | met |
| Worst slack at the fast Liberty corner, 5% derate | >= 0 ns | 1.764 ns | tt |  | routed gates | met |
| Violations after detailed routing | 0 | 0 | tt |  | routed gates | met |
| Common-mode ringing after a kick, late over early (own row, ss_cold, ff_cold, ff_hot) | <= 1 | 5.7e-05 | ff_hot | 4.7e-06 to 5.7e-05 | extraction | met |
| Differential ringing after a kick, late over early (own row, ss_cold, ff_cold, ff_hot) | <= 1 | 1.0e-04 | ff_cold | 1.2e-05 to 1.0e-04 | extraction | met |
| Supply ringing after a kick, late over early (own row, ss_cold, ff_cold, ff_hot) | <= 0.05 | 0.0118 | ff_hot | 0.0004 to 0.0118 | extraction | met |
| Peak emitter current of an output instance up to 6 dBm (own row) | <= 3.5 mA | 2.81 mA | ss_hot | 2.32 to 2.81 | extraction | met |
| Peak VCE at the function drive (own row, stretch) | <= 1.8 V | 2.17 V | ff_hot | 1.43 to 2.17 | extraction | missed (stretch) |
| Peak VCB at the function drive (own row) | <= 3.8 V | 1.89 V | ff_hot | 1.02 to 1.89 | extraction | met |
| Output instance current at the function drive (own row) | <= 3.5 mA | 2.98 mA | ff_cold | 1.32 to 2.98 | extraction | met |
| Driver instance (Nx = 5) current at the function drive (own row) | <= 17.5 mA | 8.8 mA | ff_cold | 4.6 to 8.8 | extraction | met |
| Settle rows, output instance, driver instance and vdd current during every event (own rows) | see Bias settling | | | | extraction | met |
| Supply currents moving in the 5 ns before the top bench window (own row) | <= 1% | 0.41% | ss_hot | 0.12 to 0.41 | extraction | met |
| DRC (kit's KLayout deck) and LVS (netgen) of the core | 0 errors, match | 0, match | | | layout | met |

The driver's stress rows and the peak current rule came after run T, so the table above predates
them. The two function-drive current rows now read the peak, which at ff_cold is 7.54 mA an output
instance and 24.3 mA a driver device, and both fail there. doc/notes/stress.md gives these figures
from single-corner runs with the extracted core, and the rated input power.

The compression row is met by 0.006 dB at ss_hot, inside the drive bench's own 0.05 dB self-check, so
its margin is still nil (doc/attempts.md, attempts 4 to 10). The disabled supply current with en low is
2.73 to 2.80 mA over the corners (startup bench, run T). The ringing rows run at ss_cold, ff_cold and
ff_hot only, where the earlier runs read their worst, to pay for the new settle events. Seven planted
faults are caught in run T: the neutralization capacitors on the own base (stability row), the
interstage series capacitors drawn a tenth as wide (fitted model gain), the selects gated by en again
(logic bench), sel taken from selb through an inverter (trim sweep row) and a 10 pF capacitor from vdd
on the iref pin (vdd step row, unsettled at the window's end at 2 and 100 pF) in signoff/diabec.toml,
and the MSB steering switch's gate on the bit-2 select track (LVS of the core) and the master sink's
lower gate on the iref pin, in the schematic and the layout alike (DAC step of the drawn core), in
signoff/core.toml. The sink's gate on the pin stops every trim search of the whole amplifier, which
signoff does not count as a row that catches it, so it aims at the drawn core. A slip that keeps the
DC bias is seen at 100 pF only if it makes the pin follow vdd, because the tester charges the pin
before the part powers up; the capacitor to vdd does that.

### Reference pin

The bench current flows into iref, through 4 kohm into a self-cascode NMOS diode to vss, so the pin
sits at 0.72 to 0.92 V over the corners and moves by less than 0.1 uV from vdd = 1.08 to 1.32 V (the
study_reference bench of signoff/core.toml, extraction). A self-cascode sink at ten times the diode,
held by a common-gate device, sinks the master's 500 uA, and a comparator-driven PMOS pulls the gate
line down at power-up (doc/notes/bias.md). The tester sources the pin's current from its own supply,
and the settle bench's tester draws 50.00 uA at every corner. The settling figures below hold with
2 pF and with 100 pF on iref, the largest capacitance run.

### Bias settling

The settle bench disturbs the amplifier once a run with no drive, reads when the output-stage and
driver currents are back within 5% of their settled values, and prints the largest and least
currents against settled (doc/attempts.md, Reference pin). Run T, extraction, in ns:

| Disturbance | C on iref | Least | tt | Greatest | Row |
|---|---|---|---|---|---|
| en low for 5 ns, from its return | 2 pF | 12.2 | 14.0 | 18.7 | at most 50 |
| en low for 50 ns, from its return | 2 pF | 19.4 | 21.9 | 28.2 | at most 50 |
| power-up with en tied high, tester source on iref | 2 pF | 53.8 | 59.0 | 81.2 | at most 200 |
| the same | 100 pF | 36.4 | 36.4 | 69.0 | at most 200 |
| vdd from 1.32 to 1.08 V in 1 ns | 2 pF | 13.8 | 14.0 | 14.1 | at most 100 |
| the same | 100 pF | 12.9 | 13.2 | 13.2 | at most 100 |
| vdd from 1.08 to 1.32 V in 1 ns | 2 pF | 12.0 | 12.8 | 13.3 | at most 100 |
| the same | 100 pF | 11.2 | 12.0 | 12.7 | at most 100 |
| trim[3] at its other level for 2 ns, from the pulse end | 2 pF | 0.0 | 0.0 | 0.0 | at most 100 |
| vdd dips to 0.7 V for 20 ns, en held high, from the dip's end | 2 pF | 32.0 | 36.2 | 37.0 | at most 100 |
| trim code 7 to 8 and back, the later of the two edges | 2 pF | 7.2 | 7.8 | 9.0 | at most 100 |
| start-up from the disabled state, Iq alone (locked row) | 2 pF | 10.9 | 20.5 | 25.3 | at most 200 |
| trim[3] swept through mid-rail, Iq outside the codes (% of nominal) | 2 pF | 0.13 | 0.19 | 0.26 | at most 0.5 |
| top bench, supply currents moving in the 5 ns before the window (%) | 2 pF | 0.12 | 0.12 | 0.41 | at most 1 |

Largest and least currents during each event, over the five corners (run T, extraction). Iq and the
driver current are shares of their settled values, and vdd is the largest share from 10 ns after the
event starts:

| Event | C on iref | Iq least | Iq largest | Driver largest | vdd from 10 ns | Output instance (mA) | Driver instance (mA) |
|---|---|---|---|---|---|---|---|
| en low for 5 ns | 2 pF | below 0 | 1.04 | 1.58 | 1.51 | 0.31 | 6.6 |
| en low for 50 ns | 2 pF | below 0 | 1.04 | 1.60 | 1.53 | 0.31 | 6.5 |
| power-up | 2 pF | below 0 | 1.30 | 1.73 | 1.69 | 0.40 | 7.7 |
| power-up | 100 pF | below 0 | 1.25 | 1.69 | 1.65 | 0.38 | 7.5 |
| vdd down | 2 and 100 pF | 0.38 | 1.04 | 1.07 | 1.00 | 0.30 | 4.5 |
| vdd up | 2 and 100 pF | 0.96 | 1.65 | 1.33 | 1.06 | 0.50 | 5.9 |
| trim pulse | 2 pF | 0.98 | 1.01 | 1.00 | 1.00 | 0.31 | 4.5 |
| trim sweep | 2 pF | 1.00 | 1.22 | 1.00 | 1.01 | 0.37 | 4.5 |
| vdd dip | 2 pF | below 0 | 2.70 | 1.81 | 1.74 | 0.81 | 7.9 |
| code step | 2 pF | 0.80 | 1.15 | 1.02 | 1.06 | 0.37 | 4.5 |

The rows hold ICMAX (3.5 mA) on one output instance and five times ICMAX (17.5 mA) on a driver device
at every instant of every event, and the vdd current at twice its settled value from 10 ns after it.
The output instance is the pair's average, because the extracted core renumbers its devices, and its
10% mismatch lies far inside the rule. The vcc_pa current reads below zero for a short time when en
falls, during a power-up and in the vdd dip, down to -0.21 of its settled value at ff_cold, which was
not examined further. The power-up
event of the top bench (event 0) is run by no row. On the design before this change the same bench
read 79 to 131 ns after a power-up and 61 to 74 ns after a vdd step at 2 pF, and at 100 pF the vdd
step down had not settled after 1000 ns at any corner (doc/attempts.md, Reference pin, Before any
change). The driver's mirror collector is now clamped one VBE up while its base line slews, which
took the driver's peak after a 5 ns enable pulse from 1.6 to 2.5 times its current down to 1.2 to 1.6
times over the corners.

CPU time of the benches in run T, as ngspice reports its analysis time, or as the command prints it,
or (settle) the ngspice run's elapsed time with its trim search: drive 3148 s over 5 runs, top 3394 s
over 5 runs, settle 1045 s over 60 runs, kick 550 s over 12 runs, startup 414 s over 5 runs, sparam
15 s over 5 runs, the trim command 1336 s over 100 runs, the model command 1103 s over 5 runs, the fit
command 601 s over 5 runs, the flow 79 s. As ngspice's elapsed time a run, the new events took 11.4
to 20.2 s (dip), 16.3 to 22.4 s (code step) and 9.0 to 22.5 s (each of the three 100 pF runs) over
the corners. The whole run took 14,552 s of CPU (user 14,439 s, system 113 s) and 45 min 55 s of wall time,
against 23,952 s and 65 min in the run before (run S, commit b11509d). Every operating point used to fail ngspice's direct Newton iteration and go through gmin
stepping, and in the settle bench many fell further to a transient operating point or failed; guesses
on the driver's base line, thermal nodes and the DAC's nodes and a tester that keeps its current
cured that, so the sign-off's option itl1=500 is gone and a trim sample takes 13 s against 53 s. The
settle bench steps at most 200 ps in place of 50 ps (doc/attempts.md, CI time). The run is still
over the plan's 11,000 s: drive and top take 6,542 s between them, and this machine runs the
benches of the plan's own commit about 1.6 times slower than the run that the plan timed
(signoff/pending, ci_time).

The quiescent supply current at tt reads 24.96 mA against the 25 mA target (limit 26 mA), and Iq after
trim reads 4.30% at ss_cold against 5% (limit 10%). The DAC's least step is now eight units, 2.7% of
nominal, in place of ten, which takes the worst trim residual down by a fifth and parks 20 fewer
units at the nominal code (doc/attempts.md, Trim step and quiescent current). The master current
moves 0.14 to 0.41% over the supply range; the DAC's own drains still move Iq of the core alone by a
few % from vdd = 1.08 to 1.32 V (doc/notes/bias.md).

signoff/pending holds the CI time, the review findings that wait for the margin work (S1, S2 and S7
to S10) and the three stretch rows printed as missed, and `make test` prints it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in_p, in_n | input | RF input from a 50 ohm differential source, 24.0 to 24.25 GHz |
| out | output | RF output into 50 ohm, single-ended at the transformer secondary |
| vdd | supply | 1.08 to 1.32 V, driver, bias, DAC and logic |
| vcc_pa | supply | 1.08 to 1.32 V, output-stage collectors through the transformer centre tap |
| vss | ground | common ground and substrate |
| iref | input | bench reference, 50 uA into the pin, which sits 0.72 to 0.92 V above vss whatever vdd does |
| en | input | enable, active high, 1.2 V CMOS |
| trim[3:0] | input | trim code, binary, trim[3] is the MSB |

## Commands

| Command | What it does |
|---|---|
| `make` | builds the core's layout, then runs the whole amplifier at the typical corner (top, sparam, drive and startup benches) and prints its figures |
| `make test` | unit tests (trim procedure, drive, settle and rating post-processing, extraction merge, model fit and readers, flow report readers, equivalence converter, datasheet plot readers, deck tests), `make layout`, `make model`, then `signoff run` on signoff/core.toml and signoff/diabec.toml, then prints signoff/pending |
| `make layout` | draws the core in Magic (build/gds/core.gds), extracts it, merges its parallel MOS units into build/extracted/core.merged.spice and redraws doc/plots/core.png |
| `make model` | compiles model/diabec_pa.va with OpenVAF into build/model/diabec_pa.osdi |
| `make rtl` | runs the Icarus bench of bias_ctrl alone into build/rtl |
| `make flow` | runs bias_ctrl through the stock OpenROAD flow, its timing at both Liberty corners and the equivalence check, into build/flow |
| `make curves` | runs the model bench at every corner and draws doc/plots/gain_current.png |
| `make datasheet` | runs the sparam bench and the core's dac bench at every corner and draws the datasheet's other plots |
| `make corners` | runs the block studies, startup, sparam and kick benches at the crossed corners of studies/crossed_corners.toml, outside the sign-off |
| `make rating` | runs the rating bench at ff_cold and ff_hot, a staircase of available input power, and prints the highest level at which every stress row holds (doc/notes/stress.md) |

`.ci/run` installs what the tests use and calls `make test`. `make steplength` runs the drive bench at
tt with steps of 6 ns and 24 ns and compares them; it takes about 30 CPU minutes and is kept out of CI.
`make curves` takes about 17 CPU minutes and `make datasheet` a few and install matplotlib with pip
where it is missing. None of these four gates anything, and `make corners` exits with 1 because some rows miss at
the crossed corners (doc/notes/corners.md).

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off. signoff/core.toml, the drawn core alone, and signoff/diabec.toml, the
  whole amplifier, are run on every landing.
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
| benches/ | the benches top, sparam, drive (with drive_post.tcl), startup, settle (with settle_post.tcl, which also reads the top bench's settling), kick, dac, rating (with rating_post.tcl) and the trim fixture, the shared device-under-test and trim-search includes, and block studies |
| layout/ | core.tcl (the Magic script of the core), finish.py (EXTBlock over rppd), merge.py (parallel units of the extraction), plot.py (the PNG) |
| studies/ | crossed_corners.toml, a study configuration for `make corners` |
| trim/ | trim.py, the tester's trim procedure, and its tests |
| model/ | diabec_pa.va (the envelope model), characterise.py and fit.py (block runs, fit and comparison of the fit and model benches), and the block decks |
| rtl/ | bias_ctrl.sv, its Icarus bench bias_ctrl_tb.sv and logic.sh, the logic bench's command |
| flow/ | config.mk, bias_ctrl.sdc and flow.sh for the stock OpenROAD flow, reports.py (slack and violations) and equiv.py (the routed gates against circuits/bias_ctrl.sp) |
| signoff/ | diabec.toml (the whole amplifier), core.toml (the drawn core alone), the locked limits, and the pending list |
| tests/ | unit and deck tests, test inputs in cases/, and the planted faults in faults/ |
| doc/ | the datasheet, design review, design failures, attempts on unmet rows, block notes, and plots/ with their generators |
