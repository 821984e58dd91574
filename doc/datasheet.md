# Diabec datasheet

Diabec is a 24 GHz differential power amplifier hard macro on IHP SG13G2 for industrial and automotive
radar transmitters. It delivers 6 dBm into 50 ohm at every corner of process, supply (1.08 to 1.32 V)
and temperature (-40 to 125 C), and its supply current falls as the output is backed off. A neutralized
common-emitter driver feeds a common-base npn13G2 output pair through a tapped-capacitor L-match. Each
output emitter returns to ground through a coil, so the base-emitter junction rectifies the drive and
the output stage's DC current follows the envelope (current clamping). A lumped 1:1 transformer of Q 15
turns the collector swing into a single-ended 50 ohm output. The output pair's bias comes from a
diode-connected replica fed by a 4-bit trim DAC, which is referenced to a bench current and trimmed once
in production at 27 C and 1.2 V. The bench current flows into an NMOS diode, so the reference pin holds
its voltage whatever vdd does, the mirrors' gate line is driven by a master at ten times the bench
current, and the DAC steers each bit at its drain. The bias recovers within tens of ns from power-up,
enable pulses, supply steps and dips, code steps and glitches or mid-levels on the trim pins, with up
to 100 pF on the reference pin.

The drawn core (output pair, replica, base lines and bypass, reference input and master sink, bias
master, trim DAC with its steering switches, driver reference and disable shunt) occupies 72,952 um2. The coils, the transformer and the base-loop inductance are lumped
models outside the drawn core, because the PDK has no inductor model, so the area of the whole macro is
not given here.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in_p, in_n | input | RF input from a 50 ohm differential source, 24.0 to 24.25 GHz |
| out | output | RF output into 50 ohm, single-ended at the transformer secondary |
| vdd | supply | driver, bias, DAC and logic |
| vcc_pa | supply | output-stage collectors through the transformer centre tap, separate so that the tester can read the output-stage current |
| vss | ground | common ground and substrate |
| iref | input | bench reference current into the pin, which sits 0.72 to 0.92 V above vss whatever vdd does |
| en | input | enable, active high, 1.2 V CMOS |
| trim[3:0] | input | trim code, binary, trim[3] is the MSB |

## Absolute maximum ratings

| Parameter | Rating | Conditions |
|---|---|---|
| Available input power | -18 dBm | 50 ohm differential source at 24.125 GHz, every stress row held (rating bench at ff_cold and ff_hot on d6a5b3b, extraction; see below) |

The rating is the highest level of a staircase of available input power at which both pairs keep
their peak VCE within 1.8 V and VCB within BVcbo (3.8 V least), and their peak currents within
ICMAX of the process specification (3.5 mA an emitter, 17.5 mA for a driver device of five
emitters). The process specification names no averaging for ICMAX, so the rule holds on the peak.
At ff_hot the rating bench gives -15 dBm (7.5 dBm out), where the next level, -12 dBm, breaks the
output instance's current and the driver's VCE. At ff_cold every level up to -18 dBm (8.4 dBm out)
settled within 0.38% and held every rule, and the next level, -17 dBm, breaks the output pair's VCE
(1.94 V); there the bench's post script stopped, because that level had not settled (1.15% against
1%), so the -18 dBm at ff_cold is read from the run's level table and not printed by the make target
(signoff/pending, rating_ff_cold). The sweep covers the fast corners, where the gain is highest, and
tt and the slow corners were not swept (doc/notes/stress.md).

The -2 dBm function drive of the sign-off is a test condition, 16 dB above the rating, where the
output lies 8 to 10 dB above 6 dBm at the fast corners. There an output instance peaks at up to
9.57 mA, a driver device at 32.1 mA, the output pair's VCE at 2.18 V and the driver's at 2.32 V
(ff_cold, run W), so continuous operation at that drive is not covered.

No rating above the recommended supply and temperature range has been characterised. With en low the
amplifier draws the disabled supply current of the electrical characteristics. The DAC keeps its code
while disabled and its current flows into the replica's shunt, so that current depends on the code.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd and vcc_pa | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference current into iref | | 50 | | uA |
| Capacitance on iref, for the settling figures | | 2 | 100 | pF |
| Frequency | 24.0 | 24.125 | 24.25 | GHz |
| Source impedance, differential | | 50 | | ohm |
| Load impedance | | 50 | | ohm |
| Output power | | | 6 | dBm |
| en, trim[3:0] high level | | vdd | | V |

The trim code is set once by the trim procedure below and held on trim[3:0].

## Electrical characteristics

Min and max are the extremes over the five corners (tt, ss_hot, ss_cold, ff_cold and ff_hot), and typ
is tt. Rows with mismatch give the range of the sign-off table over 20 samples at each corner. Output
power is the fundamental at 24.125 GHz into 50 ohm, and gain is transducer gain against the source's
available power. Every
figure is from a simulation with the drawn core extracted (capacitance only, parallel MOS units
merged) and the other blocks as schematics, which the basis column marks as "extraction". The run
column names the run.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Basis | Run |
|---|---|---|---|---|---|---|---|---|
| Small-signal gain | 24.125 GHz | 17.9 | 22.5 | 26.2 | dB | at least 9 | extraction | W |
| Stability factor mu | 1 to 60 GHz, differential and common mode, least | 1.0077 | 1.0098 | 1.0129 | | at least 1 | extraction | W |
| Input reflection, differential | 24.0 to 24.25 GHz, largest | -17.22 | -17.22 | -11.71 | dB | at most -10 (stretch) | extraction | W |
| Output power | -2 dBm available | 10.7 | 14.2 | 15.7 | dBm | at least 6 | extraction | W |
| Compression | 6 dBm output, 24.125 GHz | -0.44 | 0.17 | 0.82 | dB | at most 1.0 | extraction | W |
| Compression | 6 dBm output, 24.0 and 24.25 GHz, ss_hot, ss_cold and ff_hot | -0.47 | | 0.85 | dB | at most 1.0 (own row) | extraction | W |
| Gain against small-signal gain | 0 and 3 dBm output, larger, 24.125 GHz | 0.06 | 0.06 | 0.41 | dB | at most 0.5 | extraction | W |
| Gain against small-signal gain | the same, 24.0 and 24.25 GHz, ss_hot, ss_cold and ff_hot | 0.31 | | 0.43 | dB | at most 0.5 (own row) | extraction | W |
| PAE | 6 dBm output | | 8.97 | | % | at least 8, typical | extraction | W |
| PAE | 0 dBm output | | 2.99 | | % | at least 4 (stretch, missed) | extraction | W |
| Output-stage current ratio | at 0 dBm over at 6 dBm output | 56.5 | 57.3 | 57.8 | % | at most 65 | extraction | W |
| Peak VCE of the output pair | up to 6 dBm output | 1.26 | 1.45 | 1.62 | V | at most 1.8 | extraction | W |
| Peak VCB of the output pair | up to 6 dBm output | 0.59 | 0.79 | 1.01 | V | at most 3.8 | extraction | W |
| Peak emitter current of an output instance | up to 6 dBm output | 2.35 | 2.42 | 2.76 | mA | at most 3.5 | extraction | W |
| Peak VCE of the driver | up to 6 dBm output | 1.41 | 1.52 | 1.67 | V | at most 1.8 (own row) | extraction | W |
| Peak VCB of the driver | up to 6 dBm output | 0.54 | 0.72 | 0.97 | V | at most 3.8 (own row) | extraction | W |
| Peak collector current of a driver device (five emitters) | up to 6 dBm output | 8.86 | 9.13 | 9.94 | mA | at most 17.5 (own row) | extraction | W |
| Peak VCE of the output pair | function drive, -2 dBm available | 1.46 | | 2.18 | V | 1.8 (printed only) | extraction | W |
| Peak VCB of the output pair | function drive | 1.05 | | 1.97 | V | at most 3.8 | extraction | W |
| Peak VCE of the driver | function drive | 1.65 | | 2.32 | V | 1.8 (printed only) | extraction | W |
| Peak VCB of the driver | function drive | 1.12 | | 1.84 | V | 3.8 (printed only) | extraction | W |
| Peak emitter current of an output instance | function drive | 4.89 | 6.95 | 9.57 | mA | at most 3.5 (own row, missed) | extraction | W |
| Peak collector current of a driver device (five emitters) | function drive | 16.1 | 23.3 | 32.1 | mA | at most 17.5 (own row, missed) | extraction | W |
| Collector current of an output instance, average | function drive | 1.43 | 2.49 | 3.66 | mA | printed | extraction | W |
| Collector current of a driver device (five emitters), average | function drive | 5.5 | 9.0 | 11.9 | mA | printed | extraction | W |
| Quiescent supply current, vdd and vcc_pa | no drive, trimmed | | 23.18 | | mA | at most 26, typical | extraction | W |
| Disabled supply current, vdd and vcc_pa | en low | 2.66 | 2.69 | 2.72 | mA | | extraction | W |
| Start-up, output-stage current within 5% | from en rising | 10.6 | 20.6 | 25.4 | ns | at most 200 | extraction | W |
| Bias within 5%, output stage and driver | after en low for 5 ns | 12.0 | 14.3 | 18.8 | ns | at most 50 (own row) | extraction | W |
| Bias within 5%, output stage and driver | after en low for 50 ns | 19.4 | 22.0 | 28.2 | ns | at most 50 (own row) | extraction | W |
| Bias within 5%, output stage and driver | power-up, en tied high, tester source on iref, 2 pF | 53.0 | 59.6 | 80.9 | ns | at most 200 (own row) | extraction | W |
| Bias within 5%, output stage and driver | the same, 100 pF on iref | 36.3 | 36.3 | 67.3 | ns | at most 200 (own row) | extraction | W |
| Bias within 5%, output stage and driver | vdd 1.32 to 1.08 V in 1 ns, 2 pF | 13.7 | 13.9 | 14.0 | ns | at most 100 (own row) | extraction | W |
| Bias within 5%, output stage and driver | the same, 100 pF on iref | 12.8 | 13.1 | 13.1 | ns | at most 100 (own row) | extraction | W |
| Bias within 5%, output stage and driver | vdd 1.08 to 1.32 V in 1 ns, 2 pF | 11.9 | 12.5 | 13.1 | ns | at most 100 (own row) | extraction | W |
| Bias within 5%, output stage and driver | the same, 100 pF on iref | 10.9 | 11.9 | 12.5 | ns | at most 100 (own row) | extraction | W |
| Bias within 5%, output stage and driver | vdd dips to 0.7 V for 20 ns, from its end | 31.8 | 35.7 | 36.6 | ns | at most 100 (own row) | extraction | W |
| Bias within 5%, output stage and driver | trim code 7 to 8 and back, later edge | 7.1 | 8.0 | 9.1 | ns | at most 100 (own row) | extraction | W |
| Bias within 5%, output stage and driver | 2 ns pulse on trim[3] | 0 | 0 | 0 | ns | at most 100 (own row) | extraction | W |
| Output-stage current outside the range of two codes | trim[3] swept through mid-rail | 0.13 | | 0.26 | % of nominal | at most 0.5 (own row) | extraction | W |
| Largest current of an output instance | any instant of any settle event, 2 and 100 pF | | | 0.81 | mA | at most 3.5 (own row) | extraction | W |
| Largest collector current of a driver device | any instant of any settle event, 2 and 100 pF | | | 7.2 | mA | at most 17.5 (own row) | extraction | W |
| Largest vdd current from 10 ns after a settle event | over settled, 2 and 100 pF | | | 1.79 | | at most 2 (own row) | extraction | W |
| Quiescent output-stage current error after trim | 20 samples a corner | 0.016 | | 4.34 | % | at most 10 | extraction | W |
| Quiescent output-stage current before trim | code 6, 20 samples a corner | -4.6 | | 12.8 | % | printed | extraction | W |
| Margin of codes 0 and 15 around nominal | 27 C and 1.2 V | 4.9 | | 18.9 | % | at least 0 | extraction | W |
| Largest trim step, whole amplifier | 27 C and 1.2 V | 2.54 | | 2.96 | % of nominal | at most 4 | extraction | W |
| Largest trim step, drawn core alone | 27 C and 1.2 V | | | 2.97 | % of nominal | at most 4 | extraction | W |

Runs:

- W: the sign-off run of the README's results table (`.ci/run` on a clean clone of commit 1ec9a20,
  2026-12-24).
- D1: the sparam bench at every corner, from `make datasheet` on commit 80d2b8b (2026-12-21), whose
  driver had 370 ohm base feeds in place of the present 500 ohm.
- D3: the dac bench of signoff/core.toml at every corner, nominal sample, from `make datasheet` on
  commit 80d2b8b (2026-12-21). It reads the trimmed code at each corner's own temperature and supplies.

Typ is the tt value of run W. The curves of gain and output-stage current against output power are
from `make curves` on 80d2b8b, with the 370 ohm feeds. Typ is left empty for the mismatch rows, whose
tt values are twenty samples, and for the band-edge rows, which do not run at tt. The settling figures
hold with 2 pF and with 100 pF on iref, the largest capacitance run, and the pin sits at 0.72 to 0.92 V
whatever vdd does (study_reference bench of signoff/core.toml, extraction).

Compression at ss_hot reads 0.852 dB at 24.25 GHz against the 1.0 dB limit, 0.15 dB of margin, three
times the drive bench's own 0.05 dB agreement between its first step and AC gain.

## Trim procedure

The output-stage current is trimmed once at 27 C with vdd and vcc_pa at 1.2 V, en high, 50 uA into
iref and no RF drive. The tester reads the current into vcc_pa at each code that it applies to
trim[3:0]. trim/trim.py is the tester's flow, and the same search runs inside every whole-circuit
testbench.

1. Codes 0 and 15 are read, and the nominal 5.92 mA must lie strictly between them.
2. The bits are decided from the MSB down. For each bit the code with that bit added is read, and the
   bit is kept when the reading is at or below nominal.
3. The resulting code and the code above it are read, and the one nearer nominal is kept.

A reading that is missing, not a number, or outside 50% to 170% of nominal stops the procedure with an
error, and so do codes 0 and 15 that do not bracket nominal. After trim the current holds within
4.30% of nominal over every corner and mismatch sample (row above).

The procedure writes one log a part. Its lines, in order:

| Line | Example | Meaning |
|---|---|---|
| deck | `deck .../trim.sp, nominal 0.00592 A, corner {'temp': 27.0, 'vdd': 1.2, 'vcc_pa': 1.2}` | nominal current and the condition of the final reading |
| trim | `trim code  5 temp 27 C vdd 1.1996 V vcc_pa 1.1999 V current 5.8762956917e-03 A` | one reading at the trim condition |
| search | `search code  5 current 0.005876295691741973` | the reading that the search used |
| note | `note: the operating point at code 5 converged only through transient op` | simulation only, not an error |
| result | `result code 5 residual -0.738 %` | chosen code, and its reading against nominal |
| corner | `corner code  5 temp 27 C vdd 1.1996 V vcc_pa 1.1999 V current 5.8762956917e-03 A` | the chosen code read at the part's own condition |
| cpu | `cpu 16.104 s` | processor time |

The examples are from the trim bench at tt, nominal sample (`signoff sim signoff/diabec.toml trim
--corner tt --samples 0`, 2026-12-20, extraction), except the note line, which that run did not print. A failure prints one line starting with `Error:` and
the procedure exits with 1. The figures range_margin_pct, step_max_pct, spread_pct, trim_code,
iq_error_pct, iq_ma and cpu_s go to the standard output as `name = value`.

## Plots

### S-parameters

Differential gain (Sdd21, to the single-ended output) and differential input reflection (Sdd11) of the
trimmed amplifier at every corner, with the band shaded (sparam bench, D1, extraction).

![Mixed-mode S-parameters](plots/sparam.png)

### Stability factor

mu of the differential and the common-mode input against the output, at every corner (D1, extraction).
The least value lies at the 1 GHz end of the sweep at every corner and is the same in both modes. There
the input's series capacitors reflect almost everything, and mu reduces to 1/|S33|, which the loss of
the output transformer sets. The two agree to four decimals at every corner (1.0098 at tt). At 24.0 and
24.25 GHz mu is 1.23 or more.

![Stability factor](plots/mu.png)

### Quiescent current against trim code

Lines give the output-stage current at 27 C and 1.2 V, the trim condition, with each corner's models.
The readings do not depend on the corner's temperature and supplies, so ss_hot lies under ss_cold and
ff_cold under ff_hot. The open markers give the trimmed code read at each corner's own temperature and
supplies. Drawn core alone, nominal sample (dac bench, D3, extraction).

![Quiescent output-stage current against trim code](plots/iq_trim.png)

### Gain and output-stage current against output power

Lines are the Verilog-A envelope model (model/diabec_pa.va) swept in ngspice with the parameters
fitted at each corner from the driver and output-stage block runs, and dots are the whole amplifier's
transient steps at the same corner (`make curves` on 80d2b8b, with the 370 ohm base feeds, model bench
at every corner, block runs and whole amplifier with the core extracted). The model's current at 0, 3
and 6 dBm lies within 9.3% of the transistors' at ff_cold in that run and within 1.2% at the other
corners, and within 9.42% at ff_cold in run W (model_agreement row, limit 10%; 9.76% in run V on
d6a5b3b, before the reference row's tap columns), against 0.82% before the interstage changed. At the fast corners the model's gain is flat where the transistors expand
slightly.

![Gain and output-stage current against output power](plots/gain_current.png)

### Core layout

The drawn core as built by `make layout`. It passes the kit's KLayout DRC deck and matches its
schematic in netgen (run W), and every part of its N+ Activ in the p-well lies within 20 um of a
substrate tie, the latch-up rule LU.b taken part by part by layout/latchup.py (0 parts out of reach,
`make gds` in run W). The NMOS of the small-device rows wider than 10 um have a substrate tap column
beside them for this.

![Core layout](plots/core.png)
