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

All figures are from `.ci/run` on a clean clone of commit 1ec9a20 on 2026-12-24 (run W), which ran
`signoff run` on both configurations in 25 min 32 s of wall time and 8,582 s of CPU (user 8,509 s,
system 73 s) on an otherwise idle 8-core machine. signoff/core.toml ended in SIGNOFF PASS.
signoff/diabec.toml met 47 of its 49 rows and caught all five of its planted faults; the two rows that
it missed are the function-drive peak current rows, which stand in signoff/pending, so its verdict is
SIGNOFF OPEN, which is not a sign-off. Every whole-circuit row simulates the drawn core as extracted (capacitance only,
parallel MOS units merged) and the other blocks as schematics, which is marked "extraction" below.
Each row gives its worst value over the five corners (trim and dac rows over 20 mismatch samples at
each corner, kick rows over 0.3 and 1 nH of supply inductance and 15 and 30 pH of base-loop
inductance, band-edge rows over 24.0 and 24.25 GHz). The model rows compare the Verilog-A model,
fitted from block runs with the core extracted, against the whole amplifier, and the logic rows judge
the RTL and its routed gates.

| Row | Limit | Worst | Where | Range over corners | Source | Status |
|---|---|---|---|---|---|---|
| Output power from -2 dBm available, typical | >= 6 dBm | 14.25 dBm | tt |  | extraction | met |
| Output power from -2 dBm available, every corner | >= 6 dBm | 10.72 dBm | ss_hot | 10.72 to 15.67 | extraction | met |
| Small-signal gain at 24.125 GHz | >= 9 dB | 17.93 dB | ss_hot | 17.93 to 26.23 | extraction | met |
| Stability factor mu, 1 to 60 GHz, differential and common mode | >= 1 | 1.008  | ff_cold | 1.008 to 1.013 | extraction | met |
| Input reflection, 24.0 to 24.25 GHz (stretch) | <= -10 dB | -11.71 dB | ss_cold | -17.22 to -11.71 | extraction | met |
| Compression at 6 dBm output, 24.125 GHz | <= 1 dB | 0.8211 dB | ss_hot | -0.4426 to 0.8211 | extraction | met |
| Compression at 6 dBm output, 24.0 and 24.25 GHz (own row, ss_hot, ss_cold, ff_hot) | <= 1 dB | 0.8524 dB | ss_hot f0=24.25e9 | -0.4672 to 0.8524 | extraction | met |
| PAE at 6 dBm output | >= 8 % | 8.971 % | tt |  | extraction | met |
| PAE at 0 dBm output (stretch) | >= 4% | 2.99% | tt |  | extraction | missed (stretch) |
| Output-stage current at 0 dBm over 6 dBm | <= 65 % | 57.76 % | ff_hot | 56.52 to 57.76 | extraction | met |
| Gain at 0 and 3 dBm against small-signal gain, 24.125 GHz | <= 0.5 dB | 0.4078 dB | ss_hot | 0.06058 to 0.4078 | extraction | met |
| Gain at 0 and 3 dBm against small-signal gain, 24.0 and 24.25 GHz (own row, ss_hot, ss_cold, ff_hot) | <= 0.5 dB | 0.4271 dB | ss_hot f0=24.25e9 | 0.3146 to 0.4271 | extraction | met |
| Peak VCE of the output pair up to 6 dBm | <= 1.8 V | 1.619 V | ff_cold | 1.264 to 1.619 | extraction | met |
| Peak VCB of the output pair up to 6 dBm | <= 3.8 V | 1.008 V | ff_hot | 0.592 to 1.008 | extraction | met |
| Peak emitter current of an output instance up to 6 dBm (own row) | <= 3.5 mA | 2.756 mA | ss_hot | 2.35 to 2.756 | extraction | met |
| Peak VCE of the driver up to 6 dBm (own row) | <= 1.8 V | 1.671 V | ff_hot | 1.406 to 1.671 | extraction | met |
| Peak VCB of the driver up to 6 dBm (own row) | <= 3.8 V | 0.9657 V | ff_hot | 0.5419 to 0.9657 | extraction | met |
| Peak collector current of a driver device (Nx = 5) up to 6 dBm (own row) | <= 17.5 mA | 9.939 mA | ss_hot | 8.86 to 9.939 | extraction | met |
| Quiescent supply current, typical | <= 26 mA | 23.18 mA | tt |  | extraction | met |
| Start-up, output-stage current within 5% after enable | <= 200 ns | 25.4 ns | ss_cold | 10.59 to 25.4 | extraction | met |
| Quiescent output-stage current after trim | <= 10 % | 4.339 % | ss_cold sample 6 | 0.01629 to 4.339 | extraction | met |
| Quiescent output-stage current before trim (stretch, printed) | none |  |  | -4.64 to 12.76 | extraction | printed (stretch) |
| Margin of codes 0 and 15 around nominal | >= 0 % | 4.888 % | ff_cold sample 11 | 4.888 to 18.95 | extraction | met |
| Largest trim step | <= 4 % | 2.964 % | ff_cold sample 11 | 2.539 to 2.964 | extraction | met |
| Model against transistors on output-stage current at 0, 3 and 6 dBm | <= 10 % | 9.419 % | ff_cold | 0.3592 to 9.419 | model against extraction | met |
| Small-signal gain of the fitted model (own row) | >= 9 dB | 17.84 dB | ss_hot | 17.84 to 26.25 | model from extraction | met |
| Logic bench failures, reset test included | <= 0 | 0  | tt |  | RTL in Icarus | met |
| Worst slack at the slow Liberty corner, 5% derate | >= 0 ns | 1.44 ns | tt |  | routed gates | met |
| Worst slack at the fast Liberty corner, 5% derate | >= 0 ns | 1.764 ns | tt |  | routed gates | met |
| Violations after detailed routing | <= 0 | 0  | tt |  | routed gates | met |
| Common-mode ringing after a kick, late over early (own row, ss_cold, ff_cold, ff_hot) | <= 1 | 5.7e-05  | ff_hot loop_inductance=15p supply_inductance=0.3n | 7.8e-06 to 5.7e-05 | extraction | met |
| Differential ringing after a kick, late over early (own row, ss_cold, ff_cold, ff_hot) | <= 1 | 0.00111  | ff_hot loop_inductance=30p supply_inductance=1n | 2.5e-04 to 0.00111 | extraction | met |
| Supply ringing after a kick, late over early (own row, ss_cold, ff_cold, ff_hot) | <= 0.05 | 0.01061  | ff_hot loop_inductance=30p supply_inductance=1n | 3.7e-04 to 0.01061 | extraction | met |
| Peak VCE of the output pair at the function drive (own row, stretch) | <= 1.8 V | 2.18 V | ff_cold | 1.46 to 2.18 | extraction | missed (stretch) |
| Peak VCB of the output pair at the function drive (own row) | <= 3.8 V | 1.966 V | ff_hot | 1.05 to 1.966 | extraction | met |
| Peak VCE of the driver at the function drive (own row, stretch) | <= 1.8 V | 2.32 V | ff_cold | 1.65 to 2.32 | extraction | missed (stretch) |
| Peak VCB of the driver at the function drive (own row, stretch) | <= 3.8 V | 1.84 V | ff_hot | 1.12 to 1.84 | extraction | met |
| Peak emitter current of an output instance at the function drive (own row) | <= 3.5 mA | 9.574 mA | ff_cold | 4.89 to 9.574 | extraction | missed, pending |
| Peak collector current of a driver device at the function drive (own row) | <= 17.5 mA | 32.07 mA | ff_cold | 16.13 to 32.07 | extraction | missed, pending |
| Supply currents moving in the 5 ns before the top bench window (own row) | <= 1 % | 0.3796 % | ss_hot | 0.05768 to 0.3796 | extraction | met |
| Settle rows, settling and the output instance, driver device and vdd current during every event (own rows) | see Bias settling | | | | extraction | met |
| DRC (kit's KLayout deck) and LVS (netgen) of the core, and the DAC step of the drawn core alone (core.toml) | 0 errors, match, <= 4% | 0, match, 2.97% | ff_cold | | layout, extraction | met |
| Parts of N+ Activ farther than 20 um from a substrate tie in the core (kit's rule LU.b taken part by part, layout/latchup.py in `make gds`) | 0 | 0 | | | layout | met |

Compression at ss_hot reads 0.821 dB at 24.125 GHz and 0.852 dB at 24.25 GHz, 0.15 dB inside the
1.0 dB row at the upper band edge, where it read 1.040 dB before the margin work; gain deviation
reads 0.408 and 0.427 dB there against the 0.5 dB row (doc/attempts.md, Margin across the band and
the corners). The plan's targets of 0.8 and 0.4 dB are missed at ss_hot by up to 0.052 and 0.027 dB
(ss_cold reads 0.729 and 0.400 dB at 24.25 GHz), because the 370 ohm base feeds that met them made
the driver overshoot after a supply dip and went back to 500 ohm (signoff/pending,
target_compression). Input reflection meets the stretch row at every corner, -11.71 dB at ss_cold,
against -9.75 dB before. The quiescent supply at tt reads 23.18 mA against the 25 mA target, with the
driver reference cut from 184 to 164 fingers, and PAE at 6 dBm 8.97% against the 9.5% target. The
model's agreement on output-stage current reads 9.42% at ff_cold against the 10% row (9.76% in run V
on d6a5b3b, before the reference row's tap columns, and 0.82% before the interstage changed), so that
row has little margin; this was not examined further. The disabled supply current with en low is 2.66
to 2.72 mA over the corners (startup bench, run W).

The stress rows hold ICMAX on the peak (the process specification names no averaging,
doc/notes/stress.md). Up to 6 dBm the driver reads at most 1.67 V of VCE, 0.97 V of VCB and 9.9 mA a
device, and the output pair 1.62 V, 1.01 V and 2.76 mA an instance. At the -2 dBm function drive the
peaks are two to three times ICMAX at the fast corners (9.57 mA an output instance, 32.1 mA a driver
device at ff_cold), so the two function-drive current rows stand in signoff/pending, and the
datasheet's absolute maximum input power comes from the rating sweep of `make rating` instead.

Planted faults: the neutralization capacitors on the own base (stability row), the interstage
series capacitors drawn a tenth as wide (fitted model gain), the selects gated by en again (logic
bench), sel taken from selb through an inverter (trim sweep row) and a 10 pF capacitor from vdd on the
iref pin (vdd step row) in signoff/diabec.toml, and the MSB steering switch's gate on the bit-2 select
track (LVS of the core) and the master sink's lower gate on the iref pin (DAC step of the drawn core)
in signoff/core.toml. In run W all seven were caught. The sink's gate on the pin stops every trim search of the whole amplifier,
which signoff does not count as a row that catches it, so it aims at the drawn core.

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
currents against settled (doc/attempts.md, Reference pin). Run W, extraction, in ns:

| Disturbance | C on iref | Least | tt | Greatest | Row |
|---|---|---|---|---|---|
| en low for 5 ns, from its return | 2 pF | 12.0 | 14.3 | 18.8 | at most 50 |
| en low for 50 ns, from its return | 2 pF | 19.4 | 22.0 | 28.2 | at most 50 |
| power-up with en tied high, tester source on iref | 2 pF | 53.0 | 59.6 | 80.9 | at most 200 |
| the same | 100 pF | 36.3 | 36.3 | 67.3 | at most 200 |
| vdd from 1.32 to 1.08 V in 1 ns | 2 pF | 13.7 | 13.9 | 14.0 | at most 100 |
| the same | 100 pF | 12.8 | 13.1 | 13.1 | at most 100 |
| vdd from 1.08 to 1.32 V in 1 ns | 2 pF | 11.9 | 12.5 | 13.1 | at most 100 |
| the same | 100 pF | 10.9 | 11.9 | 12.5 | at most 100 |
| trim[3] at its other level for 2 ns, from the pulse end | 2 pF | 0.0 | 0.0 | 0.0 | at most 100 |
| vdd dips to 0.7 V for 20 ns, en held high, from the dip's end | 2 pF | 31.8 | 35.7 | 36.6 | at most 100 |
| trim code 7 to 8 and back, the later of the two edges | 2 pF | 7.1 | 8.0 | 9.1 | at most 100 |
| start-up from the disabled state, Iq alone (locked row) | 2 pF | 10.6 | 20.6 | 25.4 | at most 200 |
| trim[3] swept through mid-rail, Iq outside the codes (% of nominal) | 2 pF | 0.13 | | 0.26 | at most 0.5 |
| top bench, supply currents moving in the 5 ns before the window (%) | 2 pF | 0.06 | 0.06 | 0.38 | at most 1 |

Largest and least currents during each event, over the five corners (run W, extraction). Iq and the
driver current are shares of their settled values, and vdd is the largest share from 10 ns after the
event starts:

| Event | C on iref | Iq least | Iq largest | Driver largest | vdd from 10 ns | Output instance (mA) | Driver instance (mA) |
|---|---|---|---|---|---|---|---|
| en low for 5 ns | 2 pF | below 0 | 1.04 | 1.64 | 1.56 | 0.31 | 6.0 |
| en low for 50 ns | 2 pF | below 0 | 1.04 | 1.66 | 1.57 | 0.31 | 6.0 |
| power-up | 2 pF | below 0 | 1.30 | 1.76 | 1.72 | 0.39 | 7.0 |
| power-up | 100 pF | below 0 | 1.24 | 1.73 | 1.68 | 0.38 | 6.9 |
| vdd down | 2 and 100 pF | 0.37 | 1.05 | 1.07 | 1.00 | 0.31 | 4.0 |
| vdd up | 2 and 100 pF | 0.96 | 1.66 | 1.34 | 1.06 | 0.50 | 5.3 |
| trim pulse | 2 pF | 0.98 | 1.01 | 1.00 | 1.00 | 0.31 | 4.0 |
| trim sweep | 2 pF | 1.00 | 1.22 | 1.00 | 1.01 | 0.37 | 4.0 |
| vdd dip | 2 pF | below 0 | 2.71 | 1.88 | 1.79 | 0.81 | 7.2 |
| code step | 2 pF | 0.80 | 1.15 | 1.02 | 1.07 | 0.37 | 4.0 |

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

CPU time of the benches in run W, as ngspice reports its analysis time, or as the command prints it:
drive 2,933 s over 11 runs (five at 24.125 GHz and six at the band edges), top 1,412 s over 5 runs,
settle 287 s over 60 runs, kick 314 s over 12 runs, startup 159 s over 5 runs, sparam 10 s over 5
runs, the trim command 704 s over 100 runs, the model command 614 s over 5 runs and the fit command
302 s over 5 runs. The whole run took 8,582 s of CPU and 25 min 32 s of wall time, within the plan's
11,000 s. Run V, on d6a5b3b, ran the same benches on the core before the reference row's tap columns
and took 17,867 s of CPU and 53 min 22 s on the machine of that day, with two rating runs alongside;
its benches' CPU times were 1.8 to 3.5 times run W's (drive 8,084 s, top 3,816 s, settle 833 s,
kick 1,012 s, trim 1,288 s), which points to machines that differ that much in speed; on the slower one the run
is over the budget (signoff/pending, ci_time). The landing run of 05132af took 3,155 s of wall time.

The quiescent supply current at tt reads 23.18 mA against the 25 mA target (limit 26 mA), and Iq after
trim reads 4.34% at ss_cold against 5% (limit 10%). The master current moves 0.14 to 0.41% over the
supply range; the DAC's own drains still move Iq of the core alone by a few % from vdd = 1.08 to
1.32 V (doc/notes/bias.md).

signoff/pending holds the CI time, the two function-drive current rows, the stretch rows printed as
missed and the margin targets that are not reached, and `make test` prints it.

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
| `make test` | unit tests (trim procedure, drive, settle and rating post-processing, latch-up check, extraction merge, model fit and readers, flow report readers, equivalence converter, datasheet plot readers, deck tests), `make layout`, `make model`, then `signoff run` on signoff/core.toml and signoff/diabec.toml, then prints signoff/pending |
| `make layout` | draws the core in Magic (build/gds/core.gds), checks that every part of its N+ Activ lies within 20 um of a substrate tie, extracts it, merges its parallel MOS units into build/extracted/core.merged.spice and redraws doc/plots/core.png |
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
  KLayout with the kit's DRC deck. The deck passes a region of N+ Activ under the latch-up rule LU.b
  once any part of it lies within 20 um of a substrate tie, so layout/latchup.py, run by `make gds`,
  takes the rule part by part and stops the build on a part out of reach. Debian carries no Magic, so `.ci/run` stops with an error where the
  machine does not ship it.
- OpenVAF, which compiles the Verilog-A model for ngspice.
- Icarus Verilog 13 for the logic bench, Yosys for the equivalence check, and OpenROAD with the
  OpenROAD flow scripts at $FLOW_HOME (platform ihp-sg13g2) for the flow, timed with GNU time. Debian
  carries no OpenVAF or OpenROAD, so `.ci/run` stops with an error where the machine does not ship them.
- Python 3.11 with pytest, NumPy and KLayout's module (the latch-up check's tests), Tcl 8.6 with tcltest, and matplotlib for the plot generators only.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, the top level diabec.sp, and lumped.sp with the coil, transformer and base-loop models |
| benches/ | the benches top, sparam, drive (with drive_post.tcl), startup, settle (with settle_post.tcl, which also reads the top bench's settling), kick, dac, rating (with rating_post.tcl) and the trim fixture, the shared device-under-test and trim-search includes, and block studies |
| layout/ | core.tcl (the Magic script of the core), finish.py (EXTBlock over rppd), latchup.py (the substrate ties' reach, rule LU.b part by part), merge.py (parallel units of the extraction), plot.py (the PNG) |
| studies/ | crossed_corners.toml, a study configuration for `make corners`, and capacitor_corner.toml, the hot corners with the capacitor corner moved alone |
| trim/ | trim.py, the tester's trim procedure, and its tests |
| model/ | diabec_pa.va (the envelope model), characterise.py and fit.py (block runs, fit and comparison of the fit and model benches), and the block decks |
| rtl/ | bias_ctrl.sv, its Icarus bench bias_ctrl_tb.sv and logic.sh, the logic bench's command |
| flow/ | config.mk, bias_ctrl.sdc and flow.sh for the stock OpenROAD flow, reports.py (slack and violations) and equiv.py (the routed gates against circuits/bias_ctrl.sp) |
| signoff/ | diabec.toml (the whole amplifier), core.toml (the drawn core alone), the locked limits, and the pending list |
| tests/ | unit and deck tests, test inputs in cases/, and the planted faults in faults/ |
| doc/ | the datasheet, design review, design failures, attempts on unmet rows, block notes, and plots/ with their generators |
