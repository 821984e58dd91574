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

## Diagnosis at the slow corners

Before the next attempts we split the chain's compression at 6 dBm output into shares with the driver
study (benches/study_driver.sp, schematic, runs of 2026-12-20 at ss_hot and ss_cold). The study runs
the whole chain from the 25 ohm source to the 50 ohm load, with the drive bench's staircase, and takes
the fundamental of each quantity over the last 24 periods of a step. Each share is the loss of one
ratio against the small-signal step, and the shares add up to the chain's compression.

| Share | Ratio |
|---|---|
| input and base | differential base voltage squared over available power |
| transconductance | driver collector current over base voltage |
| collector | power out of the driver collectors over collector current squared, the load the current sees |
| interstage | power into the output stage over power out of the driver collectors |
| output stage | output power over power into the output stage |

A second run at the same drive raises the load coils' supply by 0.4 V, which lifts the driver
collectors off their knee and leaves everything else alone. The difference between the runs is the
cost of the knee.

| Share at 6 dBm (dB) | ss_hot | ss_hot, 0.4 V more headroom | ss_cold | ss_cold, 0.4 V more headroom |
|---|---|---|---|---|
| input and base | 0.23 | -0.07 | 0.03 | -0.05 |
| transconductance | 1.19 | 0.70 | 0.52 | 0.39 |
| collector | 0.56 | 0.52 | 0.09 | 0.08 |
| interstage | -0.01 | -0.01 | 0.07 | 0.07 |
| output stage | -0.49 | -0.49 | 0.05 | 0.05 |
| chain | 1.48 | 0.64 | 0.75 | 0.54 |
| least driver VCE (V) | 0.55 | 0.94 | 0.62 | 1.01 |

The study feeds the driver mirror from an ideal 1.08 mA, so it hides the supply dependence of the
driver reference. The same study deck reads the quiescent point with the core's own reference in
place, and the drive bench gives the same figure as its vdd current at the small-signal step less the
master, the DAC and the reference (drive bench, schematic, 2026-12-20).

| Corner | Driver a side, ideal reference (mA) | Driver a side, own reference (mA) | Reference (mA) | Voltage across the reference PMOS (V) | Drive bench, own reference (mA) |
|---|---|---|---|---|---|
| ss_hot | 8.14 | 7.83 | 1.04 | 0.22 | 7.8 |
| ss_cold | 8.61 | 7.75 | 0.97 | 0.13 | 7.7 |

With its own reference the chain compresses by 1.56 dB at ss_hot and 0.88 dB at ss_cold in the drive
bench, against 1.48 and 0.75 dB in the study.

We read the split as follows.

- At ss_hot the knee costs 0.84 dB. Half of it shows as lost collector current and a third as base
  compression, because the forward-biased collector junction draws base current at the bottom of the
  swing. At ss_cold the knee costs only 0.22 dB.
- Without the knee the driver still compresses by 0.70 dB (ss_hot) and 0.39 dB (ss_cold) in its
  transconductance. At 6 dBm the collector current fundamental is 8.3 mA a side against 8.5 mA of DC
  at ss_hot, so the class-A stage uses nearly all of its current.
- The collector and output-stage shares cancel. As the pair clamps, its emitter resistance falls, the
  driver sees a lower load, and the common-base stage gains back the same amount.
- The interstage does not compress, but it costs a steady 0.8 dB. At 6 dBm the driver collectors
  deliver 3.30 mW at ss_hot for 2.74 mW into the output stage.
- The reference costs 4% of the driver current at ss_hot and 10% at ss_cold.

So the binding corner is limited by the driver's output capability, in swing and in current. The
levers that apply are a reference that holds at 1.08 V, less power demanded from the driver (a
higher collector load and a lower interstage loss), and a lower emitter density against the knee.
The transconductance share without the knee is large enough to qualify a DC current that rises with
drive, which is kept for last because it adds expansion at 3 dBm.

## Attempt 4: mirror collector held low by a follower

The driver reference now drains into the collector of the mirror device, and a PMOS follower from that
collector drives the base line, so the collector sits near 0.45 V and the reference PMOS keeps 0.5 V or
more at 1.08 V. The base currents come from a 1.5 kohm rppd pull-up with a PMOS switch for disable.
The reference went from 280 to 248 unit fingers, because the mirror device now sits at a lower VCE than
the pair and the pair ran 13% high at tt. Figures are from the drive, sparam and startup benches on the
schematic, 2026-12-20.

| Corner | compression | gain deviation | VCE peak (V) | current ratio (%) | gain (dB) | mu_min |
|---|---|---|---|---|---|---|
| tt | 0.28 | 0.15 | 1.43 | 56.8 | 24.72 | 1.010 |
| ss_hot | 1.78 | 0.70 | 1.24 | 57.3 | 19.16 | 1.013 |
| ss_cold | 0.82 | 0.48 | 1.29 | 55.9 | 23.27 | 1.008 |
| ff_cold | -0.14 | 0.10 | 1.61 | 56.1 | 29.07 | 1.008 |
| ff_hot | -0.30 | 0.24 | 1.55 | 57.4 | 24.86 | 1.013 |

PAE at tt is 8.68%, the quiescent supply at tt 25.31 mA and the start-up settles in 21 ns. The driver
runs at 8.62 mA a side at tt, 7.98 at ss_hot and 8.27 at ss_cold (operating point, own reference), so
ss_cold gained 7%. ss_hot got worse by 0.22 dB. The rppd pull-up gives only 87 uA at ss_hot against
85 uA of base current, so the follower is nearly off, the base line sags under drive and the driver's DC
current no longer rises with drive as it did from the stiff diode node. In the driver study with its own
reference it goes from 7.97 to 8.09 mA a side between the small-signal step and 5.6 dBm, where the first
cut rose from 8.14 to 8.49 mA with the ideal reference, and the transconductance share at 6 dBm is
1.60 dB against 1.19 dB. Not kept as it stands.

## Attempt 5: follower mirror with a pull-up from the master

Attempt 4 with the rppd pull-up replaced by 44 unit fingers (5 um by 1 um) mirrored off the master's
gate line, which the driver now takes as a port, and a PMOS switch for disable. The pull-up gives 145 to
171 uA at every corner, and the follower keeps 74 uA or more at ss_hot. The driver runs at 8.63 mA a
side at tt, 8.10 at ss_hot and 8.36 at ss_cold (operating point, own reference), and the reference itself
stays within 0.965 to 0.988 mA. In the driver study at ss_hot the base line now holds within 2 mV up to
5.7 dBm and the DC current rises from 8.10 to 8.53 mA a side, as in the first cut. Drive, sparam and
startup benches, schematic, 2026-12-20:

| Corner | compression | gain deviation | VCE peak (V) | current ratio (%) | gain (dB) | mu_min |
|---|---|---|---|---|---|---|
| tt | 0.28 | 0.14 | 1.43 | 56.8 | 24.72 | 1.010 |
| ss_hot | 1.51 | 0.65 | 1.24 | 57.1 | 19.18 | 1.013 |
| ss_cold | 0.81 | 0.48 | 1.29 | 55.9 | 23.29 | 1.008 |
| ff_cold | -0.14 | 0.10 | 1.61 | 56.1 | 29.05 | 1.008 |
| ff_hot | -0.30 | 0.24 | 1.55 | 57.4 | 24.83 | 1.013 |

PAE at tt is 8.67%, the quiescent supply at tt 25.51 mA and the start-up settles in 37 ns. The reference
now holds, but the pair still runs 6% lower at ss_hot than at tt. We read that as the mirror device
sitting at 0.45 V while the pair's VCE and self-heating follow the supply, which was not run apart. Kept, because every later
attempt needs a reference that holds at 1.08 V. The supply rose 0.46 mA at tt, which the larger
mirror ratio of a later attempt must pay back.

## Attempt 6: higher collector load

The secondary tuning went from 90 to 46 fF and the primary tuning from 71 to 82 fF a half, which raises
the load across the collectors from 58 to 64 ohm (output-match study at tt, 64.4 + j1.5 ohm) for 0.10 dB
more loss in the match (0.87 dB). The output pair then needs fewer emitter amperes for the same power,
so the driver has 0.5 dB less to deliver. Drive, sparam and startup benches, schematic, 2026-12-20:

| Corner | compression | gain deviation | VCE peak (V) | current ratio (%) | gain (dB) | mu_min |
|---|---|---|---|---|---|---|
| tt | 0.26 | 0.13 | 1.46 | 57.3 | 25.09 | 1.010 |
| ss_hot | 1.32 | 0.59 | 1.28 | 57.7 | 19.61 | 1.013 |
| ss_cold | 0.74 | 0.45 | 1.32 | 56.4 | 23.74 | 1.008 |
| ff_cold | -0.14 | 0.10 | 1.63 | 56.5 | 29.30 | 1.008 |
| ff_hot | -0.30 | 0.24 | 1.58 | 57.7 | 25.07 | 1.013 |

PAE at tt is 8.85%, the quiescent supply 25.51 mA and the start-up settles in 37 ns. A first try at
67 ohm needed a 250 pH transformer, because 200 pH cannot reach past about 65 ohm with tuning alone.
It gave 1.21 dB of compression at ss_hot, but the peak VCE at ff_cold rose to 2.06 V against the 1.8 V
row (drive bench, ss_hot and ff_cold only), so the transformer stayed at 200 pH. Kept.

## Attempt 7: lower emitter density and a larger mirror ratio

Each driver side went from eight to twelve emitters (three npn13G2 of Nx=4) at the same current, so an
emitter carries 0.72 mA instead of 1.08 mA and the mirror ratio becomes 1:12. The reference drops from
248 to 167 unit fingers (0.64 mA), which pays back the supply of attempt 5. The neutralization went to
21.6 fF, where the differential reverse gain at tt is least, the input coil to 0.232 nH and the load coil
to 0.185 nH. The larger devices pushed the common-mode input reflection above 1 near 18 GHz at ff_cold
(mu_min -1.12, sparam bench), so the input coil's centre-tap damping went from 25 to 10 ohm, which
brings it back to 0.989 at most near 20 GHz, against 0.987 in attempt 5. Drive, sparam and startup benches, schematic,
2026-12-20:

| Corner | compression | gain deviation | VCE peak (V) | current ratio (%) | gain (dB) | mu_min |
|---|---|---|---|---|---|---|
| tt | -0.07 | 0.08 | 1.46 | 57.4 | 26.37 | 1.010 |
| ss_hot | 0.88 | 0.36 | 1.27 | 57.8 | 20.56 | 1.013 |
| ss_cold | 0.50 | 0.30 | 1.32 | 56.4 | 25.53 | 1.008 |
| ff_cold | -0.44 | 0.27 | 1.63 | 56.8 | 30.68 | 1.008 |
| ff_hot | -0.80 | 0.56 | 1.57 | 57.8 | 25.59 | 1.013 |

PAE at tt is 8.95%, the quiescent supply 25.04 mA and the start-up settles in 23 ns. The input
reflection's stretch row reads -8.4 dB at ff_cold. Against attempt 6 the slow corners gain 0.44 dB
at ss_hot and 0.24 dB at ss_cold, but ff_hot now expands by 0.56 dB at 3 dBm, past the 0.5 dB row.
Not kept.

The driver study at ff_hot (own reference, one run) shows where the expansion comes from. With this
design and with that of attempt 6 alike, the output stage's share is 0.74 dB of expansion at 6 dBm. With
eight emitters the driver's collector load falls by 0.32 dB under drive and cancels most of it, while
with twelve it falls by only 0.04 dB and the driver's transconductance expands by 0.12 dB on top. We have
not found out why the collector load stops following the emitters. Raising the interstage step-up from
2.2 to 2.4 (276 and 386 fF) moved the output stage's share by 0.03 dB only (study, ff_hot).

As a trial on top of this attempt, base feeds of 500 ohm instead of 1 kohm (diode base resistor 6 kohm)
let the driver's DC current rise further with drive. The drive bench gave 0.78 dB and 0.32 dB at ss_hot,
-0.41 dB and 0.26 dB at ff_cold, and -0.75 dB and 0.53 dB at ff_hot, so ff_hot still failed and the
trial was stopped before tt and ss_cold.

## Attempt 8: ten emitters a side

The middle way between attempts 6 and 7. Each side has ten emitters (two npn13G2 of Nx=5, 0.86 mA an
emitter), the mirror ratio is 1:10 with 200 reference fingers (0.77 mA), the neutralization 18 fF
(differential reverse gain least at tt, -66 dB), the input coil 0.252 nH and the load coil 0.200 nH. The
input coil's centre-tap damping stays at 10 ohm, which holds the common-mode input reflection to 0.976 at
most at ff_cold (near 20 GHz). Drive, sparam and startup benches, schematic, 2026-12-20:

| Corner | compression | gain deviation | VCE peak (V) | current ratio (%) | gain (dB) | mu_min |
|---|---|---|---|---|---|---|
| tt | 0.09 | 0.03 | 1.46 | 57.3 | 25.81 | 1.010 |
| ss_hot | 1.06 | 0.46 | 1.27 | 57.8 | 20.14 | 1.013 |
| ss_cold | 0.62 | 0.37 | 1.32 | 56.4 | 24.72 | 1.008 |
| ff_cold | -0.30 | 0.19 | 1.63 | 56.7 | 30.15 | 1.008 |
| ff_hot | -0.55 | 0.40 | 1.57 | 57.9 | 25.44 | 1.013 |

PAE at tt is 8.89%, the quiescent supply 25.30 mA and the start-up settles in 24 ns. The input
reflection's stretch row reads -10.05 dB at ff_cold. Every gain deviation is now within the 0.5 dB row,
and compression at ss_hot misses the 1.0 dB row by 0.06 dB. Kept as the base of the next attempt.

## Attempt 9: base feeds that let the DC current rise

Attempt 8 with base feeds of 500 ohm instead of 1 kohm and the mirror diode's base resistor at 5 kohm,
so that the driver's DC current rises further with drive (the plan's last lever). The driver study of the
first cut still had 0.70 dB of transconductance compression at ss_hot with the knee taken away, which
qualifies it. Drive, sparam and startup benches, schematic, 2026-12-20:

| Corner | compression | gain deviation | VCE peak (V) | current ratio (%) | gain (dB) | mu_min |
|---|---|---|---|---|---|---|
| tt | 0.07 | 0.02 | 1.46 | 57.3 | 25.00 | 1.010 |
| ss_hot | 0.95 | 0.42 | 1.27 | 57.8 | 19.56 | 1.013 |
| ss_cold | 0.57 | 0.35 | 1.32 | 56.3 | 24.00 | 1.008 |
| ff_cold | -0.27 | 0.18 | 1.63 | 56.7 | 29.19 | 1.008 |
| ff_hot | -0.52 | 0.38 | 1.57 | 57.9 | 24.54 | 1.013 |

PAE at tt is 8.78%, the quiescent supply 25.65 mA and the start-up settles in 32 ns. The input
reflection's stretch row reads -10.2 dB at ff_cold and -10.2 dB at ss_hot. The shorter rppd feeds do not
keep the 1:10 ratio of their resistance exactly, so the driver also runs 2% higher than in attempt 8
(8.81 mA a side at tt, 8.28 at ss_hot, 8.54 at ss_cold, operating point), which costs 0.35 mA at tt and
accounts for part of the gain at ss_hot. Compression at ss_hot meets its row by 0.05 dB only. Kept, as
the design that is committed.

The trim bench at tt (20 samples) then failed on one sample, whose operating point did not converge at
code 15 with the follower as the only path between the base line and the mirror collector. A 100 kohm
rppd between the two lines mends it for that sample. It adds 0.6% to the driver current, and the table
above was not run again with it. With the leak in place the trim bench at tt met its rows on all 20
samples (trimmed Iq within 1.72%, range margin 9.2% at least, largest step 3.71%), and the startup bench
at tt gives 25.74 mA and 23 ns (schematic, 2026-12-20).

## Attempt 10: driver reference count on the extracted core

The sign-off run of attempt 9 with the core extracted (merged Magic netlist, other blocks schematic,
2026-12-20) gave 1.002 dB of compression at ss_hot, 0.002 dB over the row, and gain deviation 0.44 dB at
ss_hot. We ran the drive bench at ss_hot (and tt for the last two) on copies with only the driver
reference's finger count changed, in circuits/core.sp and in the drawn core:

| Reference fingers | compression ss_hot | gain deviation ss_hot | PAE tt (%) |
|---|---|---|---|
| 208 | 1.007 | 0.442 | |
| 204 | 1.004 | 0.441 | |
| 200 | 1.002 | 0.440 | 8.79 |
| 192 | 0.9998 | 0.440 | 8.95 |
| 184 | 0.9998 | 0.441 | 9.10 |

Compression at ss_hot hardly moves with the driver current any more. At 200 fingers and below it sits on
a floor near 1.0 dB that the driver's current does not set, so less current costs nothing there and
returns supply current and PAE at tt. We kept 184 fingers (about 0.73 mA of reference). Its margin on
the compression row is 0.0002 dB, which is far inside the bench's own 0.05 dB self-check, so the row is
met in name only. The whole sign-off run on this design is in the README.

## What is left

Against the first cut the committed design (attempt 10) brings compression at ss_hot from 1.56 to
1.00 dB and the worst gain deviation from 0.67 to 0.44 dB, with the core extracted. Both rows are met
at every corner in the sign-off run that the README names, compression by 0.0002 dB only. The plan's
targets of 0.8 dB compression and 0.4 dB gain deviation are not reached. The next levers, in order:

- Find out why the driver's collector load stops following the emitters with more emitters (attempt 7).
  With that understood, twelve emitters gave 0.88 dB at ss_hot.
- The interstage loss (0.8 dB) is untouched. A lower loaded Q needs a larger load coil, which the larger
  driver's output capacitance works against.
- A cascode or class-AB driver, or a transformer interstage with a higher kQ than the L-match, which
  the plan must review first.

# Bias settling

The settle bench (benches/settle.sp) runs the whole amplifier with no drive through one disturbance
at a time, each from the state the part sits in when it comes, and reads the output-stage current
(vcc_pa) and the driver pair's collector current against their operating points after the event.
Settling is the last moment at which either lies outside 5%, counted from power-up, from en's
return, from the supply step or from the end of the trim pulse. The sweep takes trim[3] to its
other level over 400 ns and back and prints how far Iq leaves the range between its values at the
two codes, in percent of nominal.

| Event | Number | Row |
|---|---|---|
| Power-up as the top bench does it (supplies from zero in 2 ns, en at 3 ns) | 0 | none, printed |
| en low for 5 ns | 1 | 50 ns |
| en low for 50 ns | 2 | 50 ns |
| Power-up with en tied high and iref drawn by a transistor sink | 3 | 200 ns |
| vdd from 1.32 to 1.08 V in 1 ns | 4 | 100 ns |
| vdd from 1.08 to 1.32 V in 1 ns | 5 | 100 ns |
| trim[3] at its other level for 2 ns | 6 | 100 ns |
| trim[3] swept through mid-rail | 7 | see below |

## Before any change

The bench on the circuits of commit c1d7e07 with the core extracted (make layout), a 1 us window,
2026-12-20. Settling in ns, the sweep in percent of nominal.

| Event | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 399 | 424 | 428 | 356 | 311 |
| 1 | 276 | 247 | 222 | 277 | 306 |
| 2 | 288 | 304 | 262 | 263 | 296 |
| 3 | 560 | 646 | 585 | 478 | 550 |
| 4 | 180 | 185 | 187 | 177 | 178 |
| 5 | 174 | 179 | 171 | 173 | 175 |
| 6 | 194 | 145 | 145 | 219 | 221 |
| 7 (%) | 19.3 | 14.6 | 19.9 | 23.3 | 18.1 |

After power-up with no drive (event 0) the vdd current stood at 2 to 16% of its settled value at
20 ns and 54 to 82% at 100 ns, and the output-stage current at 61 to 82% at 100 ns. In the sweep Iq
fell to 4.64 to 5.05 mA between codes whose values lie near 5.9 and 7.4 mA. Every event waits for
the gate line of about 85 pF, which only the pin's 50 uA pulls down, and the gate-switched bits
dump their gate charge onto it.

## Attempt B1: master at ten times the pin current

A pilot PMOS on the pin copies its 50 uA into an NMOS diode, and an NMOS ten times that sinks
500 uA from a master of 130 units on the gate line, at the unit's own density. A PMOS pulled the
line down while a sense unit carried less than 70% of its share. The DAC bits stayed gate-switched
at first and then went to one PMOS switch in each bit's drain. Figures at tt (schematic):

| Event | 1 | 2 | 3 | 4 | 5 | 6 | 7 (%) |
|---|---|---|---|---|---|---|---|
| Settling (ns) | 16.1 | 31.5 | 78.4 | 121.5 | 105.9 | 2.4 | 12.3 |

The reference came out 5.6% high, because the NMOS diode's drain sat at 0.46 V and the sink's at
0.72 V, and capacitors that held the pilot near its operating point at power-up also held it
through a vdd step, so Iq stayed 30% low for 100 ns after it. With one drain switch a bit, an off
bit's drain floats to vdd and its charge lands in the replica when the switch closes, which lifted
Iq 12% above the higher code in the sweep. Rejected.

## Attempt B2: self-cascodes, pilot without capacitors

Every device of the pilot and the NMOS reference became a self-cascode (upper halves of 0.5 um at
first), and the pilot capacitors went. At tt events 1 to 6 read 15.9, 30.8, 36.9, 64.8, 57.9 and
2.4 ns, and the sweep still 12.3%. The trim bench at ss_cold later read 6.31% after trim (20 samples,
extracted core), against 4.53% before, because the master current rose 3.3% from 1.08 to 1.32 V. The
upper halves went to 1 um, with eight times the lower half's W/L in the NMOS reference, which brings
the rise to 1.5% (doc/notes/bias.md). Kept for the gate line.

## Attempt B3: steered bits

Each bit now has two PMOS switches in its drain, to the replica or to two parked npn13G2 diodes
built like the replica devices, so its drain no longer floats. sel was taken from selb through an
inverter. The trim pulse settled in 1 ns, but the sweep read 2.2% at tt: around the inverter's
threshold both switches were off for some ns, the drain floated up and dumped its charge when the
pair switched. Rejected.

## Attempt B4: overlapping selects and gate resistors

selb comes from a NOR and sel from an AND, both with their inputs on the trim pin, so in the input
range between their thresholds both switches conduct. Each switch gate has a 50 kohm rppd, which
spreads a switch-over across about 15 ns. A fast step had lifted Iq 1.1% above the higher code's
settled value for a few ns, because the replica's VBE follows its current only within its 5 ns
thermal time constant. The sweep read 0.52% at tt at code 4, then 2.67% at code 5 and 2.4 to
3.5% at the other corners: while both switches conduct, the replica feeds the parked diodes, which
carry less current a device and sit up to 60 mV lower. Rejected.

Two side trials: selects from a NAND and an OR (both switches off in between) read 12.0% at tt, and
6.1% with 200 kohm gate resistors. A common-gate NMOS between the pin and the pilot, meant to keep
the pin's 2 pF off the pilot, sat in triode at ss_cold and moved no settling time by more than a few
ns. Neither was kept.

## Attempt B5: a drop in each parked path

Each parked path drops 0.1 V at its bit's current in an rppd (330 ohm for the MSB, in proportion
for the others), so the parked side stays above the replica while both switches conduct. The sweep
reads 0.14 to 0.28% over the five corners (0.15 V gave 0.77% at ss_cold, where the parked drain
then sits close to vdd). Kept.

## Attempt B6: no power-up pull-down

At ff_hot the pull-down took Iq to twice and the driver current to 3.3 times their settled values
during power-up, because the pilot was still low and the sense's reference high. Without it the
NMOS reference alone, which sinks several times its 500 uA while the pilot comes up, brings the
line down as fast: event 0 in 46 to 63 ns against 56 to 81 ns with it, event 3 in 52 to 90 ns
(schematic, every corner). Kept.

## The design kept

The bench at every corner on the schematic core (2026-12-20), settling in ns:

| Event | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 40.8 | 54.4 | 56.7 | 51.4 | 58.6 |
| 1 | 17.1 | 13.9 | 14.2 | 24.7 | 14.1 |
| 2 | 33.8 | 35.3 | 43.8 | 30.0 | 18.2 |
| 3 | 58.8 | 77.8 | 71.2 | 44.3 | 46.9 |
| 4 | 59.1 | 64.5 | 54.8 | 55.6 | 64.5 |
| 5 | 51.5 | 56.8 | 46.8 | 48.5 | 57.3 |
| 6 | 0 | 0 | 0 | 0 | 0 |
| 7 (%) | 0.21 | 0.14 | 0.17 | 0.28 | 0.19 |

The trim pulse no longer moves either current by 5% (the largest excursion is 1.5% of Iq, at
ff_cold). While the pilot comes up after power-up its copy runs high, so the driver current
overshoots its settled value by 37 to 121% for some ns and Iq by up to 16% (both at ff_cold). The
worst is about 2 mA an emitter in the driver, below ICMAX. The startup bench on the same schematic gives a
quiescent supply current of 24.97 mA at tt, start-up in 15.9 to 43.6 ns and a disabled current of
2.73 to 3.00 mA. The figures on the extracted core are in the README.

## Top bench

The top bench read its figures 17 ns after enable, on a bias still at two to three times its settled
value. It now fails its own row top_settled when either supply current, averaged over 24 periods,
moves by more than 1% between the 24 periods that end 5 ns before its window and the window. Three
attempts on the extracted core (2026-12-20):

| Attempt | Tone | Window ends | top_settled, worst | Where | CPU a corner (s) |
|---|---|---|---|---|---|
| 1 | from the start, 2 ps steps | 75 ns | 1.18% | ss_hot | 970 to 2016 |
| 2 | from 55 ns, the solver's own steps | 80 ns | 1.12% | ss_hot | 394 at ss_hot |
| 3 | from 60 ns, the solver's own steps | 90 ns | 1.14% | ss_hot | 648 at ss_hot |

Every other corner stays within 0.5%. At ss_hot the bias itself has settled before the tone comes on,
but under the -2 dBm drive both supply currents keep rising by about 2% in 15 ns after 25 to 30 ns
of drive, so a longer window would not have met the row at an affordable cost. The row stands in
signoff/pending with attempt 2, which the bench keeps. With the solver's own steps the tone's
figures agree with 2 ps steps within 0.01 dB of output power and 0.3% of the stress figures (tt and
ff_hot).

# Reference pin

The settle bench takes the capacitance on iref as a parameter, c_iref (2 pF by default, so that
`--at c_iref=100p` reaches it), and has two more events. Both start at 20 ns.

| Event | Number | Settling counted from |
|---|---|---|
| vdd dips from its corner value to 0.7 V for 20 ns with 1 ns edges, en held high | 8 | vdd back at its value |
| trim code forced to 7, stepped to 8 (all four pins, 100 ps edges through the 100 ohm pin resistors) and back 150 ns later | 9 | each edge, against its own code's operating point, the larger of the two |

Every event now prints its peaks as well as settle_ns. The post script reads them from the samples
after the event's start, which is the supply ramp for a power-up and 20 ns for every other event.

- iq_max_ratio and iq_min_ratio are the largest and least vcc_pa current over its settled value.
- driver_max_ratio and driver_min_ratio are the same for the four driver devices' collector currents, summed.
- vdd_max_ratio and vdd_min_ratio are the same for the vdd current.
- vdd_late_max_ratio is the largest vdd current over its settled value from 10 ns after the event's start.
- output_instance_peak_ma is the largest vcc_pa current over 20. The extracted core renumbers its
  devices, so this is the pair's average instance.
- driver_instance_peak_ma is the largest collector current of one of the four driver devices (Nx = 5).

For the code step each stretch reads against its own code, code 8 from the first edge to the second
and code 7 after it. The deck also prints step_settle_ns and return_settle_ns for the two edges.

The tester's sink on iref (event 3) was a plain NMOS mirror, whose diode sat near 0.4 V while the
pin sits at 0.45 to 0.83 V, so it drew more than 50 uA and event 3 trimmed to other codes than the
other events (review E5). A sweep of that mirror alone on the kit's MOS corners, at the pilot's pin
voltage of each corner, read 50.5 uA at ss_cold to 57 uA at ff_cold (the sink alone, not kept). It is now a wide-swing
cascode mirror from the same 1.2 V tester supply, with 2.5 kohm between the cascode gates and the
mirror's gate line, and it is left off the pin in the other events because it leaks 0.18 uA there
at ff_hot. The deck prints its current at the
operating point as sink_ua. Event 3 now trims to the same code as the other events at every corner
(5 at tt, ff_cold and ff_hot, 6 at ss_hot and ss_cold).

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sink_ua (extraction) | 50.08 | 49.95 | 49.97 | 50.15 | 50.47 |

## Before any change

We ran the circuits of commit 8510d99 with the settle bench of commit 40a92f9, the core extracted by
signoff from the GDS of make layout and the other blocks as schematics, on 2026-12-21. Each event
ran at tt, ss_hot, ss_cold, ff_cold and ff_hot, one sample with no mismatch, three runs at a time
(`signoff sim signoff/diabec.toml settle --corner ... -j 3`).

- Events 3, 4, 5 and 8 with c_iref = 2p, in the default window of 300 ns after the reference time.
- Event 9 with c_iref = 2p, 300 ns after the step back.
- Events 3, 4, 5 and 8 with c_iref = 100p and window=1000n. A run that has not settled reads the
  window end, 1000 ns.

We did not run event 9 at 100 pF, events 0, 1, 2, 6 and 7 at either capacitance, mismatch samples
or the schematic core.

Settling in ns (extraction):

| Event | C on iref | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 3 | 2 pF | 91.0 | 130.8 | 88.3 | 79.3 | 106.1 |
| 4 | 2 pF | 66.6 | 73.6 | 61.3 | 62.1 | 74.1 |
| 5 | 2 pF | 59.1 | 65.9 | 53.3 | 55.2 | 66.8 |
| 8 | 2 pF | 61.3 | 64.6 | 55.5 | 58.4 | 69.6 |
| 9 | 2 pF | 8.1 | 9.0 | 10.3 | 7.3 | 7.8 |
| 3 | 100 pF | 930.8 | not settled | 796.2 | did not finish | not settled |
| 4 | 100 pF | not settled | not settled | not settled | not settled | not settled |
| 5 | 100 pF | 803.4 | 919.9 | 718.6 | 727.3 | 910.7 |
| 8 | 100 pF | 164.7 | 122.9 | 168.6 | 183.3 | 155.0 |

At 100 pF event 3 at ff_cold did not finish within signoff's 30 minutes and gave no figures. The
runs that read "not settled" were still outside 5% at the window end. Iq stood at 0.90 to 0.95 of
its settled value 1000 ns after the vdd step down, and 1.06 and 1.07 times it 1000 ns after
power-up at ss_hot and ff_hot.

Peaks at 2 pF (extraction), as shares of the settled values and in mA an instance:

| Event | Corner | Iq max | Iq min | Driver max | Driver min | vdd max | vdd min | vdd from 10 ns, max | Output instance (mA) | Driver instance (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| 3 | tt | 1.52 | -0.06 | 2.80 | 0.00 | 2.64 | -0.10 | 2.64 | 0.45 | 11.3 |
| 3 | ss_hot | 1.27 | 0.00 | 1.83 | 0.00 | 1.75 | -0.05 | 1.75 | 0.37 | 6.9 |
| 3 | ss_cold | 1.34 | -0.08 | 2.18 | 0.00 | 2.06 | -0.12 | 2.06 | 0.38 | 8.5 |
| 3 | ff_cold | 1.78 | -0.16 | 3.32 | 0.00 | 3.19 | -0.13 | 3.19 | 0.55 | 15.0 |
| 3 | ff_hot | 1.73 | -0.01 | 3.17 | 0.00 | 3.01 | -0.06 | 3.01 | 0.53 | 13.5 |
| 4 | tt | 1.04 | 0.41 | 1.06 | 0.71 | 1.06 | 0.52 | 1.00 | 0.30 | 4.2 |
| 4 | ss_hot | 1.03 | 0.46 | 1.05 | 0.76 | 1.04 | 0.56 | 1.00 | 0.30 | 3.9 |
| 4 | ss_cold | 1.05 | 0.39 | 1.06 | 0.68 | 1.06 | 0.51 | 1.00 | 0.30 | 4.1 |
| 4 | ff_cold | 1.05 | 0.39 | 1.09 | 0.67 | 1.08 | 0.50 | 1.00 | 0.31 | 4.5 |
| 4 | ff_hot | 1.03 | 0.46 | 1.06 | 0.71 | 1.06 | 0.54 | 1.00 | 0.30 | 4.2 |
| 5 | tt | 1.61 | 0.96 | 1.34 | 0.94 | 1.47 | 0.95 | 1.34 | 0.48 | 5.6 |
| 5 | ss_hot | 1.59 | 0.97 | 1.28 | 0.96 | 1.44 | 0.96 | 1.28 | 0.48 | 5.0 |
| 5 | ss_cold | 1.63 | 0.95 | 1.40 | 0.94 | 1.48 | 0.94 | 1.40 | 0.49 | 5.8 |
| 5 | ff_cold | 1.60 | 0.95 | 1.40 | 0.92 | 1.48 | 0.92 | 1.40 | 0.49 | 6.3 |
| 5 | ff_hot | 1.57 | 0.97 | 1.29 | 0.94 | 1.46 | 0.95 | 1.29 | 0.48 | 5.5 |
| 8 | tt | 2.06 | 0.00 | 1.96 | 0.00 | 1.87 | -0.18 | 1.87 | 0.61 | 7.9 |
| 8 | ss_hot | 1.90 | 0.03 | 1.44 | 0.11 | 1.39 | 0.08 | 1.39 | 0.55 | 5.4 |
| 8 | ss_cold | 1.45 | 0.00 | 2.07 | 0.00 | 1.98 | -0.11 | 1.98 | 0.42 | 8.1 |
| 8 | ff_cold | 2.07 | 0.00 | 2.32 | 0.00 | 2.23 | -0.37 | 2.23 | 0.64 | 10.4 |
| 8 | ff_hot | 2.26 | 0.01 | 1.57 | 0.15 | 1.48 | -0.21 | 1.48 | 0.69 | 6.6 |
| 9 | tt | 1.15 | 0.79 | 1.01 | 0.98 | 1.05 | 0.98 | 1.05 | 0.36 | 4.1 |
| 9 | ss_hot | 1.06 | 0.80 | 1.01 | 0.96 | 1.04 | 0.97 | 1.04 | 0.32 | 3.8 |
| 9 | ss_cold | 1.05 | 0.75 | 1.01 | 0.94 | 1.04 | 0.94 | 1.04 | 0.32 | 3.9 |
| 9 | ff_cold | 1.18 | 0.77 | 1.02 | 0.98 | 1.06 | 0.98 | 1.06 | 0.39 | 4.6 |
| 9 | ff_hot | 1.17 | 0.79 | 1.02 | 0.98 | 1.06 | 0.98 | 1.06 | 0.38 | 4.3 |

Peaks at 100 pF (extraction):

| Event | Corner | Iq max | Iq min | Driver max | Driver min | vdd max | vdd min | vdd from 10 ns, max | Output instance (mA) | Driver instance (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| 3 | tt | 4.08 | -0.06 | 3.98 | 0.00 | 3.93 | -0.06 | 3.93 | 1.20 | 16.1 |
| 3 | ss_hot | 2.10 | 0.00 | 2.22 | 0.00 | 2.17 | -0.03 | 2.17 | 0.61 | 8.3 |
| 3 | ss_cold | 3.08 | -0.08 | 3.09 | 0.00 | 3.07 | -0.10 | 3.07 | 0.88 | 12.0 |
| 3 | ff_cold | did not finish | | | | | | | | |
| 3 | ff_hot | 4.09 | -0.01 | 4.05 | 0.00 | 4.05 | -0.02 | 4.05 | 1.26 | 17.2 |
| 4 | tt | 1.04 | 0.10 | 1.06 | 0.10 | 1.06 | 0.10 | 0.93 | 0.30 | 4.2 |
| 4 | ss_hot | 1.03 | 0.17 | 1.05 | 0.16 | 1.04 | 0.16 | 0.90 | 0.30 | 3.9 |
| 4 | ss_cold | 1.05 | 0.06 | 1.06 | 0.06 | 1.06 | 0.06 | 0.95 | 0.30 | 4.1 |
| 4 | ff_cold | 1.05 | 0.06 | 1.09 | 0.06 | 1.08 | 0.06 | 0.95 | 0.31 | 4.5 |
| 4 | ff_hot | 1.03 | 0.16 | 1.06 | 0.15 | 1.06 | 0.15 | 0.91 | 0.30 | 4.2 |
| 5 | tt | 3.29 | 0.96 | 3.18 | 0.94 | 3.19 | 0.95 | 3.19 | 0.98 | 13.3 |
| 5 | ss_hot | 2.63 | 0.97 | 2.53 | 0.96 | 2.55 | 0.96 | 2.55 | 0.79 | 10.0 |
| 5 | ss_cold | 3.73 | 0.95 | 3.73 | 0.94 | 3.71 | 0.94 | 3.71 | 1.13 | 15.4 |
| 5 | ff_cold | 3.77 | 0.95 | 3.76 | 0.92 | 3.74 | 0.92 | 3.74 | 1.16 | 16.9 |
| 5 | ff_hot | 2.85 | 0.97 | 2.84 | 0.94 | 2.84 | 0.95 | 2.84 | 0.87 | 12.0 |
| 8 | tt | 2.04 | 0.00 | 1.57 | 0.00 | 1.46 | -0.19 | 1.46 | 0.60 | 6.4 |
| 8 | ss_hot | 1.84 | 0.03 | 1.16 | 0.11 | 1.09 | 0.08 | 1.09 | 0.54 | 4.4 |
| 8 | ss_cold | 1.38 | 0.00 | 1.51 | 0.00 | 1.42 | -0.11 | 1.42 | 0.40 | 5.9 |
| 8 | ff_cold | 2.08 | 0.00 | 1.81 | 0.00 | 1.69 | -0.38 | 1.69 | 0.64 | 8.2 |
| 8 | ff_hot | 2.26 | 0.01 | 1.56 | 0.15 | 1.44 | -0.21 | 1.44 | 0.69 | 6.6 |

What these runs show, all on the extracted core:

- At 2 pF every event settles, the power-up in 79 to 131 ns and the others in 53 to 74 ns. With the
  plain mirror the README gave 55 to 96 ns for the power-up, so the sink that draws 50 uA makes
  event 3 slower, and its driver reaches 3.32 times its settled current (15.0 mA an instance) at
  ff_cold.
- The code step settles in 7.3 to 10.3 ns, but Iq falls to 0.75 to 0.80 of code 8's value on the
  step up, as the review found.
- The dip takes Iq to 1.45 to 2.26 times its settled value and the driver to 2.32 times
  (10.4 mA an instance, ff_cold), and settles 55 to 70 ns after vdd is back.
- The vdd current from 10 ns after the event exceeds twice its settled value in the power-up at
  every corner but ss_hot (2.06 to 3.19) and in the dip at ff_cold (2.23).
- At 100 pF the vdd step down settles at no corner within 1000 ns, and Iq falls to 0.06 to 0.17 of
  its settled value. The step up settles in 719 to 920 ns with Iq at 2.63 to 3.77 times and a
  driver instance at up to 16.9 mA (ff_cold). The power-up reaches 17.2 mA a driver instance at
  ff_hot, against the rule of 17.5 mA, and vdd at 4.05 times. The dip settles in 123 to 183 ns.
- The output instance, the pair's average, stays at or below 1.26 mA in every run, far inside the
  3.5 mA rule. The four driver devices carry equal currents here, since no run draws mismatch.

CPU seconds a run, the whole ngspice run with its trim search as ngspice's `rusage totalcputime`
prints it (one thread, three runs at a time on a shared machine):

| Event | C on iref | Window (ns) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 3 | 2 pF | 300 | 47 | 54 | 51 | 57 | 64 |
| 4 | 2 pF | 300 | 45 | 55 | 54 | 49 | 71 |
| 5 | 2 pF | 300 | 48 | 48 | 54 | 55 | 52 |
| 8 | 2 pF | 300 | 46 | 53 | 58 | 60 | 68 |
| 9 | 2 pF | 300 | 67 | 67 | 71 | 66 | 76 |
| 3 | 100 pF | 1000 | 168 | 191 | 198 | stopped at 30 minutes | 177 |
| 4 | 100 pF | 1000 | 150 | 190 | 185 | 179 | 172 |
| 5 | 100 pF | 1000 | 166 | 187 | 210 | 222 | 180 |
| 8 | 100 pF | 1000 | 157 | 152 | 183 | 154 | 161 |

The 25 runs at 2 pF took 1440 s together and the 19 finished runs at 100 pF 3383 s, with the
stopped run another 1800 s of wall time.

## Attempt R1: the pin on an NMOS diode

The pilot went, and the bench current flows into the pin and a self-cascode NMOS diode to vss, whose
gate drives the x10 sink directly. Every bench's iref source turned round with it. The pin then sits
at 0.54 to 0.70 V over the corners whatever vdd does. A DC sweep of the core alone (schematic, vdd
1.08 to 1.32 V) read the master current 0.55 to 0.72% higher at 1.32 V with the upper halves at
eight times the lower half's W/L, and 0.29 to 0.41% at sixteen times.

At tt (settle bench, schematic core) the vdd steps settled in 21 ns at 2 and 100 pF. The power-up
did not: the line's swing reached the pin through the sink's upper half, whose gate is the pin, and
kicked it from 0.61 to 0.90 V at 2 pF. At 100 pF the kick was small but the pin took hundreds of ns
to return, so Iq stood 5.6% high 100 ns after power-up and 2.1% high after 500 ns. Rejected.

## Attempt R2: a cascode sink with its own gate bias

The sink became a plain lower device on the pin under a common-gate device, whose gate vcas came
from a 5 uA copy of the pin current (an NMOS copy into a PMOS diode, a PMOS copy into an NMOS diode).
The pin then held within 2 mV through a power-up, at 2 and 100 pF alike. The master current moved
0.35 to 0.87% with vdd, because vcas itself moved 10 to 23 mV with the copies' drains. The 5 uA took
over 100 ns to charge the 800 um2 gate of the common-gate device, and the sink stayed off meanwhile:
Iq stood at 82% of its settled value 200 ns after power-up (tt, schematic). Rejected.

## Attempt R3: a self-cascode under a common-gate device, behind 4 kohm

The sink is the self-cascode of R1 at sixteen times (upper half 0.5 um long), under a 200 um by 1 um
common-gate device whose gate vcas comes from a 20 uA copy of the pin current. The self-cascode sets
the ratio and the common-gate device holds its drain, so vcas's own drift no longer matters. The pin
feeds the NMOS diode through 4 kohm of rppd, which keeps the pin's capacitance off nref. A PMOS from
the line to vss, gated by a current comparator between a sense of master units and a copy of the
pin current, pulls the line down at power-up. The master current moves 0.14 to 0.41% from vdd =
1.08 to 1.32 V over the corners (schematic core alone). At tt on the extracted core every settle
event was met at 2 and 100 pF, the power-up in 73 and 59 ns and the vdd steps in 12 to 14 ns. Kept.

Side trials on the same bench at tt, none kept:
- 5 pF of MIM on nref, meant to soak up the sink's gate charge, slowed the power-up from 70 to 85 ns.
- 1 pF from vdd to vcas lifted vcas with the supply and took the power-up from 70 to 55 ns, but a
  vdd step pulled vcas down with it and the step down took 22 ns against 13. With 3 pF it took 38 ns.
- The W/L of the 4 kohm swapped, which leaves the pin on nref, and the common-gate device's gate on
  the pin in place of vcas: both still met every power-up and supply-step row at 100 pF (tt and
  ss_hot), so neither could serve as the planted fault.

## The driver at enable and power-up

With the reference settled, the vdd current from 10 ns after en returned read 2.05 to 2.27 times its
settled value at tt, against the row's 2. The driver's mirror collector (idrv) winds up to vdd while
the base line slews from its disabled level on the 157 uA pull-up, so the mirror diode turns on only
after the driver has passed its current, and the driver reaches 2.2 to 2.5 times its current before
idrv comes back down. Trials at tt after en was low for 5 ns (settle bench, event 1), driver peak
over settled (schematic driver, extracted core of R3):

| Change | Driver peak | Driver current at the operating point |
|---|---|---|
| none | 2.19 | 16.19 mA |
| 0.5 pF in place of 1 pF on idrv | 2.08 | unchanged |
| 3 pF more on the base line | 2.09 | unchanged |
| 2 kohm in series with the idrv capacitors | 2.03 | unchanged |
| pull-up halved | 1.85, and 10 ns later | 16.05 mA |
| NMOS diode 4u/0.5u from idrv to vss | 1.29, read at 2 ns spacing | 15.65 mA, 2.7% lower |
| thick-oxide NMOS diode 4u/0.5u or 10u/0.5u | 1.88 and 1.93, read at 2 ns spacing | unchanged |
| npn13G2 diode, Nx = 2, from idrv to vss | 1.49 | unchanged |

The npn diode holds idrv one VBE up while the base line slews and draws nothing at idrv's 0.4 V, so
it is kept. With it the event's driver peak reads 1.24 to 1.59 over the corners (extraction). It made
ngspice's operating point fail at some trim codes at ff_cold and tt, which the sign-off's option
itl1=500 cured at twice the CPU time of a trim sample. Operating-point guesses on the driver's base
line and thermal nodes and a tester that keeps its current later replaced the option (doc/failures.md).

## The reference input kept

R3 with the npn clamp in the driver, the power-up pull-down widened to a sense of four master units
and a PMOS of 6 x 10u/0.13u (which took the power-up at ss_cold from 70 to 60 ns on the schematic
core), and the settle bench's operating points taken with every source at its final value. The
clean-clone run of b11509d (run S of the README) met every settle, peak and top_settled row at every
corner at 2 and 100 pF. Its figures are in the README, Bias settling, and in doc/design_review.rst,
E1 to E5. top_settled reads 0.12 to 0.46%, so its three earlier attempts (Top bench, above) are no
longer needed; the tone still starts at 55 ns.

# Trim step and quiescent current

After the reference input, two targets of the plan were still missed by a little while their
limits held (run S, extracted core): Iq after trim 5.03% at ss_cold against 5%, and the quiescent
supply 25.04 mA at tt against 25 mA. The ss_cold sample that set the first was trimmed at 27 C and
1.2 V to a residual of -1.58% (the search takes the nearer of two codes 3.3% apart) and then moved
another -3.5% at -40 C and 1.08 V. The parked DAC current, about 100 of the DAC's 150 fingers at the
nominal code, 3.85 uA each, is part of the second.

## Attempt T1: a least step of eight fingers

The fixed copy goes from 250 to 260 fingers and the bits from 10, 20, 40 and 80 to 8, 16, 32 and 64
fingers, so code 5 still gives the same 300 fingers into the replica. The least step falls from 3.3
to 2.7% of nominal, which takes the worst trim residual from about 1.65 to 1.35%, and 20 fewer
fingers are parked at the nominal code, about 77 uA less from vdd. The parked-path resistors grow by
a quarter in length, so that each path still drops about 0.1 V at its bit's smaller current. The
range that codes 0 to 15 span falls from 50 to 40% of nominal.

| Figure (extracted core unless marked) | Before (run S) | T1 |
|---|---|---|
| Iq after trim, worst of 100 samples | 5.03% (ss_cold) | 4.30% (ss_cold) |
| Iq after trim, schematic core | | 4.29% (ss_cold) |
| Trim range margin, least | 9.15% (ff_cold) | 4.87% (ff_cold) |
| Largest trim step | 3.68% (ff_cold) | 2.95% (ff_cold) |
| Core's DAC step row | 3.74% | 2.99% |
| Quiescent supply at tt | 25.04 mA | 24.96 mA |

T1 runs: `signoff sim signoff/diabec.toml trim startup` at the five corners with 20 samples (trim)
on commit 75c91db, and `signoff run signoff/core.toml` on the same tree (SIGNOFF PASS, DRC clean, LVS
match, both planted faults caught, core area unchanged at 72,952 um2 because the array's dummies
take the freed slots). T1 is kept; both targets are met, so no further attempt was made. The
clean-clone sign-off run of 374286d (run T of the README) read the same figures.

# CI time

Run S took 23,952 CPU s against the plan's 11,000 s. The same commit 8510d99 whose run the plan
timed at 38 s a corner for the startup bench takes 62.6 s of ngspice analysis time for it at tt on
this machine with nothing else running, so this machine runs the benches about 1.6 times slower than
the plan's, before any change of the design. Each attempt below was timed on this machine.

## Attempt C1: operating points without itl1

ngspice's notes showed that every operating point of every bench failed direct Newton iteration and
went through gmin stepping, and that in the settle bench many fell further to source stepping and a
transient operating point, or failed, because the tester's mirror sat without current outside event
3 (doc/failures.md, Operating point lost with the clamp). The tester now always carries its 50 uA,
into a 0.8 V dump when it is off the pin; dut.inc guesses the driver's base line and devices' thermal
nodes, the core's bias nodes and the DAC's nodes from the code's bits; and itl1 is back at its
default. Newton now converges directly at tt, ff_cold and ff_hot for nearly every reading, and
through dynamic gmin stepping at the slow corners, with the same currents to six digits.

| Figure (extraction) | Before | C1 |
|---|---|---|
| Trim sample at tt, CPU s (two samples) | 48 | 8.0 and 9.6 |
| Trim sample over the five corners, CPU s (four samples each) | | 9.4 to 15.6, mean 13.3 |
| Settle run, events 0, 3, 8 and 9 at every corner, elapsed s | 43 to 125, six runs failed without itl1 | 37 to 64, none failed |

C1 is kept.

## Attempt C2: settle steps of 200 ps

The settle bench limited its steps to 50 ps, which its slowest motion (the package's LC ring near 3.6
GHz) does not need once the solver's own error control is on. At 200 ps, events 3, 4, 8 and 9 at tt
and ff_hot read settling within 0.2 ns and peaks within 0.2% of the 50 ps run, in 15 to 21 s of
elapsed time against 32 to 51 s. C2 is kept.

## Attempt C3: top bench window at 70 ns

The tone's 25 ns cost about 29 CPU s a ns at tt, and the power-up before it only 8 s in all. With the window
ending at 70 ns, top_settled read 4.34% at ss_cold, where the vdd current was still falling under the
drive (doc/failures.md). C3 is not kept; the window stays at 80 ns.

## Attempt C4: drive bench at 1 ps steps

The drive bench takes a fixed 0.5 ps step over its 48 ns, and the band-edge rows add four to six of
its runs. At 1 ps the small-signal step read 0.071 dB under the AC gain at ss_hot at 24.25 GHz, past
the bench's own 0.05 dB self-check (0.021 dB at 0.5 ps), so the post script stopped the run (five-level
screening staircase on the committed design of attempt 10, extraction). C4 is not kept.

## Result

Run T, `.ci/run` on a clean clone of 374286d with C1 and C2, took 14,552 CPU s (user 14,439, system
113) and 45 min 55 s of wall time on 8 cores with nothing else running, against 23,952 s and 65 min
in run S. Benches: drive 3148 s, top 3394, model 1103, fit 601, trim 1336, settle 1045 over 60 runs,
kick 550, startup 414, sparam 15, flow 79. The other 2,867 s went to the core's configuration, the
planted faults' runs, the layout build and the unit tests, which were not timed one by one. The run is still over 11,000 s, and drive and top are now the largest part
(signoff/pending, ci_time).

Run V, `.ci/run` on a clean clone of d6a5b3b, took 17,867 CPU s (user 17,744, system 123) and 53 min
22 s of wall time on 8 cores, with the two rating runs of `make rating` alongside, whose CPU time is
not in the figure. The band-edge rows added six drive runs (drive 8,084 s over 11 runs), and top took
3,816 s. The other benches: settle 833 s, kick 1,012, startup 550, sparam 21, trim 1,288, model
1,492 and fit 799.

# Margin across the band and the corners

Compression at 6 dBm and gain deviation bind at ss_hot at the upper band edge, and ff_hot expands
most at the lower one. The drive bench takes the tone frequency as the parameter f0, and the driver
study (benches/study_driver.sp) feeds the driver from the core's own reference unless it is told to
use the old ideal 1.08 mA. The runs below are on the committed design of attempt 10 with the core
extracted and the other blocks as schematics, at 7b7a11f.

## Diagnosis

Drive bench, 24.0 and 24.25 GHz at every corner; the 24.125 GHz figures at the two hot corners are
run T's.

| Corner | compression 24.0 | 24.125 | 24.25 | gain deviation 24.0 | 24.125 | 24.25 |
|---|---|---|---|---|---|---|
| tt | 0.059 | | 0.114 | 0.015 | | 0.048 |
| ss_hot | 0.952 | 0.994 | 1.040 | 0.414 | 0.436 | 0.458 |
| ss_cold | 0.600 | | 0.662 | 0.366 | | 0.404 |
| ff_cold | -0.285 | | -0.249 | 0.187 | | 0.165 |
| ff_hot | -0.573 | -0.537 | -0.502 | 0.414 | | 0.366 |

So the locked row holds at 24.125 GHz and fails at 24.25 GHz by 0.04 dB at ss_hot, and the gain
deviation's 0.4 dB target is missed at ss_hot at every frequency, at ss_cold at 24.25 GHz and at
ff_hot at 24.0 GHz.

The driver study splits the chain's compression at 6 dBm into the shares described under Diagnosis
at the slow corners. Run 2 lifts the load coils' supply by 0.4 V. studies/capacitor_corner.toml
moves the capacitor corner alone at ss_hot (typical and bcs capacitors, transistors and resistors
still wcs).

| Share at 6 dBm (dB) | ss_hot 24.125 | ss_hot 24.25 | ss_hot 24.125, +0.4 V | ss_hot, typical C | ss_hot, bcs C | ff_hot 24.125 | ff_hot 24.25 |
|---|---|---|---|---|---|---|---|
| input and base | 0.266 | 0.268 | -0.008 | 0.272 | 0.470 | 0.025 | 0.028 |
| transconductance | 0.681 | 0.712 | 0.366 | 0.504 | 0.423 | -0.048 | -0.051 |
| collector | 0.474 | 0.491 | 0.446 | 0.299 | 0.057 | 0.209 | 0.245 |
| interstage | -0.013 | -0.014 | -0.013 | 0.007 | 0.033 | 0.051 | 0.048 |
| output stage | -0.454 | -0.461 | -0.454 | -0.400 | -0.369 | -0.743 | -0.743 |
| chain | 0.954 | 0.996 | 0.337 | 0.682 | 0.614 | -0.506 | -0.474 |
| least driver VCE (V) | 0.562 | 0.560 | 0.956 | 0.568 | 0.550 | 0.827 | 0.830 |

The driver runs at 7.60 mA a side at ss_hot and 8.32 mA at ff_hot with its own reference (0.713 and
0.726 mA). We read the split as follows.

- At ss_hot the knee still costs about 0.6 dB, and the transconductance share without it is 0.37 dB.
  At 6 dBm the collector current's fundamental is 8.1 mA a side against 8.5 mA of DC, so the class-A
  stage has no current to spare either.
- The capacitor corner alone is worth 0.27 dB at ss_hot (wcs against typical). With typical or bcs
  capacitors the collector share falls from 0.47 to 0.30 and 0.06 dB, so the driver's load holds
  better under drive. With wcs capacitors the driver's collector tank resonates below the band.
  Small-signal, its load is 18 to 36 ohm capacitive (differential, 23.75 to 24.5 GHz) at ss_hot, near
  resonance with typical capacitors and inductive with bcs capacitors. The output pair's charge rises
  with its current under drive and pulls the tank lower still.
- At ff_hot the driver does not compress, and the output stage's expansion (0.74 dB) is only partly
  cancelled by the collector share (0.21 dB). There the tank resonates near 24.4 GHz and the drive
  pulls it towards the band, so the two hot corners want the tank tuned in opposite directions.
- The 2 ohm common-mode array drops 42 mV at ss_hot. The study's 0.4 V run is worth 1.6 dB a volt at
  ss_hot, so the array's drop costs about 0.07 dB on that slope.

## Screening runs

Attempts 11 to 14 were screened at the two points that bind, ss_hot at 24.25 GHz and ff_hot at
24.0 GHz, with the drive deck cut to five levels (-15, 0, 3, 5.5 and 7.5 dBm targets, 6 ns each, the
same 0.5 ps step and post script), run on copies of the netlists with the core extracted. On the
committed design this staircase reads 1.061 dB of compression at ss_hot at 24.25 GHz against the full
bench's 1.040 dB, so it reads about 0.02 dB high there. They were not run at every corner and
frequency. Attempt 15 is the combination that is kept, run on the full bench everywhere.

## Attempt 11: load coil tuned up

Only the driver's load coils changed, which raises the tank's resonance.

| Load coil (nH) | ss_hot 24.25 compression | gain deviation | ff_hot 24.0 compression | gain deviation |
|---|---|---|---|---|
| 0.200 | 1.061 | 0.477 | -0.565 | 0.408 |
| 0.190 | 0.924 | 0.387 | -0.729 | 0.518 |
| 0.185 | 0.846 | 0.336 | -0.810 | 0.572 |
| 0.175 | 0.672 | 0.222 | -0.958 | 0.665 |

The two deviations add up to about 0.88 dB at every value, so tuning alone only trades one hot corner
against the other, and at 0.19 nH ff_hot already misses the 0.5 dB row. Not kept on its own. The
load coil of attempt 15 is 0.195 nH.

## Attempt 12: common-mode damping out of the DC path

A 0.1 nH coil from the load coils' centre tap to vdd, across the 2 ohm array, carries the driver's DC
(0.1 ohm), and from a few GHz up the array alone sets the common-mode load. Load coils 0.19 nH.

| Damping | ss_hot 24.25 compression | gain deviation | ff_hot 24.0 compression | gain deviation |
|---|---|---|---|---|
| 2 ohm array alone | 0.924 | 0.387 | -0.729 | 0.518 |
| with the 0.1 nH coil | 0.784 | 0.330 | -0.768 | 0.539 |

The 42 mV returned is worth 0.14 dB at ss_hot, twice the slope of the study's 0.4 V run, and
ff_hot expands 0.04 dB more. On the sparam bench at every corner the stability factors do not move,
and the common-mode input reflection's magnitude moves by at most 0.006 between 5 and 55 GHz. Kept.

## Attempt 13: lower loaded Q of the tapped-capacitor match

The ratio of emitter tap to series arm was lowered with the series combination held near 161 fF, so
the driver sees a lower resistance and the match's loaded Q falls. With the damping coil of attempt 12.

| Series arm / tap (fF) | Load coil (nH) | ss_hot 24.25 compression | gain deviation | ff_hot 24.0 compression | gain deviation |
|---|---|---|---|---|---|
| 297 / 352 | 0.19 | 0.784 | 0.330 | -0.768 | 0.539 |
| 340 / 306 | 0.19 | 0.727 | 0.326 | -0.666 | 0.473 |
| 340 / 306 | 0.20 | 0.856 | 0.411 | -0.525 | 0.377 |
| 376 / 282 | 0.19 | 0.729 | 0.337 | -0.594 | 0.428 |
| 376 / 282 | 0.20 | 0.852 | 0.418 | -0.465 | 0.340 |

A lower tap ratio helps ff_hot at the same compression at ss_hot, so the sum of the two deviations
falls from 0.87 to 0.76 dB. Kept, and taken one step further in attempt 14.

## Attempt 14: base feeds

With the 340 / 306 fF match and 0.19 nH, the driver's base feeds were changed with the mirror diode's
base resistor at ten times the feed.

| Feed (ohm) | ss_hot 24.25 compression | gain deviation | ff_hot 24.0 compression | gain deviation |
|---|---|---|---|---|
| 500 | 0.727 | 0.326 | -0.666 | 0.473 |
| 750 | 0.855 | 0.363 | -0.801 | 0.557 |
| 350 | 0.659 | 0.295 | -0.654 | 0.465 |

A feed that lets the DC current rise further helps both corners. With 350 ohm feeds:

| Series arm / tap (fF) | Load coil (nH) | ss_hot 24.25 compression | gain deviation | ff_hot 24.0 compression | gain deviation |
|---|---|---|---|---|---|
| 376 / 282 | 0.19 | 0.653 | 0.302 | -0.590 | 0.424 |
| 376 / 282 | 0.195 | 0.712 | 0.342 | -0.526 | 0.380 |
| 429 / 258 | 0.19 | 0.669 | 0.318 | -0.515 | 0.376 |
| 429 / 258 | 0.195 | 0.723 | 0.355 | -0.458 | 0.337 |

The last line meets both targets at both points with the deviations balanced, and is the base of
attempt 15. The feeds are 370 ohm (rppd 1 by 1.16 um) and the mirror diode's base resistor 3.5 kohm.

## Attempt 15: the combination on the full bench

The damping coil of attempt 12, the 429 / 258 fF match of attempt 13 with 0.195 nH load coils, the
370 ohm feeds of attempt 14, and the input match retuned for the new driver: 119 fF series
capacitors (8.9 um) and 0.228 nH input coils, picked from a grid of series capacitor, input coil and
an optional shunt resistor across the bases by the worst reflection over the corners and the band
(AC runs, extraction). The shunt resistor was not needed. Drive bench at every corner and frequency,
and sparam and kick benches, `signoff sim` on ed745d1 (branch of 7b7a11f), extraction.

| Corner | compression 24.0 | 24.125 | 24.25 | gain deviation 24.0 | 24.125 | 24.25 |
|---|---|---|---|---|---|---|
| tt | 0.092 | 0.110 | 0.128 | 0.023 | 0.036 | 0.048 |
| ss_hot | 0.637 | 0.666 | 0.695 | 0.309 | 0.327 | 0.344 |
| ss_cold | 0.549 | 0.573 | 0.597 | 0.308 | 0.323 | 0.337 |
| ff_cold | -0.177 | -0.163 | -0.150 | 0.139 | 0.129 | 0.120 |
| ff_hot | -0.444 | -0.420 | -0.398 | 0.328 | 0.311 | 0.295 |

Every corner and band edge meets the 0.8 and 0.4 dB targets, with 0.105 dB left on compression
(ss_hot, 24.25 GHz) and 0.056 dB on gain deviation (ss_hot, 24.25 GHz). Input reflection reads -13.1
dB at worst (ss_hot) against -9.75 dB before, the small-signal gain 17.9 (ss_hot) to 26.0 dB
(ff_cold), mu_min 1.0077 at 1 GHz as before, and the kick rows at most 9.0e-5 (common mode), 0.0020
(differential) and 0.023 (supply, against 0.05). PAE at tt falls from 8.89 to 8.57% and PAE at 0 dBm
from 2.85 to 2.79%, because the shorter feeds let the driver's DC current rise further with drive.
The driver sees 62 to 88 ohm differential over the corners (AC, 23.75 to 24.5 GHz) against 105 to
155 ohm before, and its reactance varies by 24 ohm over the corners against 66. Kept.

## Attempt 16: driver reference of 164 fingers

Attempt 15 has margin at ss_hot to spend on efficiency, so the driver reference in the drawn core
was cut from 184 to 164 fingers (0.65 mA, 7.3 mA a side at tt, operating point), and the core was
drawn again (DRC and LVS clean). Drive bench, `signoff sim` on a branch of ed745d1, extraction:

| Figure | Attempt 15 | Attempt 16 |
|---|---|---|
| Compression, ss_hot 24.25 GHz | 0.695 | 0.728 |
| Gain deviation, ss_hot 24.25 GHz | 0.344 | 0.369 |
| PAE at 6 dBm, tt 24.25 GHz (%) | 8.56 | 8.90 |
| PAE at 0 dBm, tt 24.25 GHz (%) | 2.79 | 2.97 |
| Quiescent supply, tt (mA, operating point) | 25.20 | 23.31 |

Kept. The sign-off run in the README holds the whole design at every corner.

## What is left

The plan's fourth lever, fifteen emitters a side, was not needed and was not tried. PAE at 6 dBm at
tt stays under its 9.5% target after three attempts that moved it: the driver reference count
(attempt 10, 9.10% at 184 fingers on the earlier match), the combination of attempt 15 (8.57%) and
the driver reference cut to 164 fingers (attempt 16, 8.90%). The class-A driver draws its current at
every drive, and PAE at 0 dBm moves with it (2.97% in attempt 16 against the 4% stretch row). A
driver whose current follows the drive, as the output stage's does, would be the next step, and it
changes the architecture.

## Attempt 17: base feeds back at 500 ohm

The sign-off run of attempt 16 (761d864) failed the own row on the vdd current after a supply dip:
2.08 times its settled value at ff_cold against 2 (doc/failures.md). The feeds went back to 500 ohm
and the mirror diode's base resistor to 5 kohm, which read 1.77 there. The drive bench of run V
(`.ci/run` on a clean clone of d6a5b3b, extraction):

| Corner | compression 24.0 | 24.125 | 24.25 | gain deviation 24.0 | 24.125 | 24.25 |
|---|---|---|---|---|---|---|
| tt | | 0.167 | | | 0.061 | |
| ss_hot | 0.790 | 0.821 | 0.852 | 0.388 | 0.408 | 0.427 |
| ss_cold | 0.674 | 0.702 | 0.729 | 0.367 | 0.383 | 0.400 |
| ff_cold | | -0.162 | | | 0.134 | |
| ff_hot | -0.467 | -0.443 | -0.419 | 0.349 | 0.331 | 0.315 |

The 500 ohm feeds cost 0.12 dB of compression and 0.06 dB of gain deviation at ss_hot against
attempt 16, more than the screening of attempt 14 read, so ss_hot misses the 0.8 and 0.4 dB targets
again by up to 0.052 and 0.027 dB, while every row holds with 0.15 dB of compression and 0.07 dB of
gain deviation to spare. PAE at tt reads 8.97% and PAE at 0 dBm 2.99%. The band edges at tt and
ff_cold were not run, since the rows do not ask for them. Kept, with the targets in signoff/pending.
The shorter feeds would need a driver that does not overshoot after a dip; 430 ohm feeds (1.95) and
2 x 0.3 pF on the mirror collector (1.98) each read under the row's 2 on the dip at ff_cold, and
neither was run on the drive bench.
