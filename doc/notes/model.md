# Envelope model

model/diabec_pa.va is a quasi-static envelope model of the amplifier at 24.125 GHz. Every node
carries an amplitude or a DC value and nothing in it depends on time, so a DC sweep in ngspice gives
the datasheet's gain and current curves. OpenVAF compiles it to build/model/diabec_pa.osdi
(`make model`, which `make test` runs before the sign-off).

| Port | Meaning |
|---|---|
| drive | source EMF amplitude a side of the 50 ohm differential source, in V |
| response | output voltage amplitude across the 50 ohm load, in V |
| supply | draws the output stage's DC current (the vcc_pa current) to common |
| common | reference node |

Both amplitudes carry power in 100 ohm (P = A^2 / 100 ohm), so the gain squared is the transducer
gain. The model is

    A_out = G A_in / (1 + (G A_in / A_sat)^(2p))^(1/(2p))
    I     = (Iq^n + (k A_out)^n)^(1/n)

| Parameter | Symbol | Unit |
|---|---|---|
| small_signal_gain | G | V/V |
| saturation_amplitude | A_sat | V |
| compression_order | p | |
| quiescent_current | Iq | A, both halves |
| current_slope | k | A/V |
| current_order | n | |

## Block runs

model/characterise.py is a command bench. It writes its own decks into the run folder, each with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is the extracted one and the other blocks are
schematics. Every block deck trims the output-stage current first with benches/trim_search.inc at
27 C and 1.2 V, then runs at the corner with that code.

- The driver block (model/driver.inc) is the 25 ohm source a side, the input match and its coils,
  and the driver, with a zero-volt ammeter in each collector lead. Its load is everything that
  follows in the amplifier (load coils, interstage, core, emitter coils, base loops) with the
  output match and transformer left out, so the pair's collectors sit at vcc_pa. The core also
  supplies the driver reference, as in the amplifier.
- The output-stage block (model/output_stage.inc) is the load coils, interstage, core, emitter
  coils, base loops, output match and transformer into 50 ohm. A Norton stand-in for the driver
  drives it at the driver collectors.

The stand-in takes the driver's own output admittance at the corner, which the driver block measures
with probe currents and its source off: differential at 24.125 GHz and common mode at 48.25 GHz. The
driver's common mode is far lossier (about 0.047 S against 0.002 S differential at ff_cold), which
resistors and capacitors a side cannot give, so each mode's voltage drives its own resistor and
capacitor through controlled sources in the bench. The driver block hands over the Norton current
I_N = I_port + Y V_port of each step, with the same differential admittance Y, so the output stage
sees the drive that the driver made.

The steps run in this order:

1. Driver block, small signal: output admittance and transconductance (Norton current a side per
   volt of EMF a side).
2. Output-stage block, small signal: output amplitude per ampere of Norton current a side.
3. Driver block, one transient of six 2 ns steps aimed at -20, -6, -1, 2, 5 and 8.5 dBm output
   through both small-signal gains. These stay clear of the comparison points. A chain whose gain is
   so low that the top step would need more than the -2 dBm function drive has the whole staircase
   scaled down to it.
4. Output-stage block, one transient driven with the six Norton currents of step 3.

The composed curve is the driver's EMF against the output stage's output amplitude, step by step.
With the first stand-in, 2 ns steps read the output-stage current within 0.5% of 4 ns steps at tt.

## Fit

- Gain: least squares of log amplitude. A grid over A_sat and p, with G found by golden section at
  each point, starts a Levenberg-Marquardt search in log parameters, held to A_sat from 1.0001 to 100
  times the largest output and p from 0.25 to 20. Where the chain does not compress (ff_cold, ff_hot)
  A_sat and p are not determined. The fit then stops on the grid's largest order (12) and the curve
  is straight over the fitted range.
- Current: at a fixed n, I^n = Iq^n + k^n A^n is linear in Iq^n and k^n, so weighted least squares
  gives both. n comes from a scan of 200 values from 0.5 to 12 and a golden-section search.

Both fits refuse fewer than four points and any point that is missing, not finite or not positive.

## Benches

| Bench | Runs | Figures |
|---|---|---|
| fit | the four block runs and the fit | gain_db, saturation_v, compression_order, quiescent_ma, current_slope_ma_per_v, current_order, clamp_ratio_pct, gain_fit_rms_db, current_fit_rms_pct, trim codes, cpu_s |
| model | its own block runs and fit, the whole amplifier, the compiled model | the fit bench's figures, dc_error_pct, dc_error_at_drive_pct, gain_error_db, whole_ac_gain_db, model and transistor current at 0, 3 and 6 dBm |

clamp_ratio_pct is the fitted current law at 0 dBm over its value at 6 dBm. The two benches share no
results. The planted fault aims at a row of the fit bench, so a fault reruns only that bench.

The model bench runs the whole amplifier as the drive bench does (benches/dut.inc with its trim
search, the drive bench's source and load): AC gain, then one transient of four 3 ns steps aimed at
-1.5, 1.5, 4.5 and 8 dBm. Its source amplitude, output amplitude and vcc_pa current at 0, 3 and
6 dBm are interpolated linearly in output amplitude between the bracketing steps. With an earlier
top step at 7.5 dBm, 3 ns steps read the current within 0.4% of 6 ns steps at tt and 0.6% at
ff_cold, and the row allows 10%.

The compiled model then runs in ngspice (pre_osdi in the deck). Three instances get the drive at
which the model's own output equals the transistors' output amplitude, found by inverting the Rapp
curve, because the row compares current at equal output power. dc_error_pct is the largest
|I_model - I_transistors| / I_transistors over the three points. Three more instances get the
transistors' own drive, which gives dc_error_at_drive_pct and the model's gain error. A 400-point DC
sweep goes to model_sweep.txt for the curves.

## Results

Fit bench at every corner, 2026-12-20, core extracted and the other blocks schematic. The fitted
parameters are the model's.

| Corner | G (dB) | A_sat (V) | p | Iq (mA) | k (mA/V) | n | Clamp ratio (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 24.69 | 1.80 | 1.60 | 5.870 | 25.57 | 2.23 | 57.3 | 95 |
| ss_hot | 19.23 | 1.29 | 1.05 | 5.906 | 25.87 | 2.16 | 57.5 | 89 |
| ss_cold | 23.72 | 3.10 | 0.71 | 5.843 | 26.44 | 2.38 | 56.3 | 90 |
| ff_cold | 29.00 | 3.62 | 12 | 6.074 | 27.09 | 2.43 | 56.3 | 102 |
| ff_hot | 24.46 | 3.74 | 12 | 5.986 | 25.84 | 2.13 | 57.8 | 102 |

Model bench at every corner (`make curves`), 2026-12-20. The transistor currents are from the
whole amplifier with the core extracted, and the model currents from the compiled model. The CPU
time of one bench at one corner varied by up to a quarter between runs on the shared machine, and
an earlier run of the same bench took 133 to 217 s a corner.

| Corner | I at 0 dBm, model / transistors (mA) | I at 3 dBm (mA) | I at 6 dBm (mA) | dc_error_pct | At the transistors' drive (%) | Gain error (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 9.670 / 9.698 | 12.519 / 12.551 | 16.873 / 16.873 | 0.30 | 0.27 | 0.01 | 150 |
| ss_hot | 9.861 / 9.883 | 12.748 / 12.769 | 17.148 / 17.127 | 0.22 | 0.54 | 0.04 | 136 |
| ss_cold | 9.709 / 9.734 | 12.696 / 12.714 | 17.248 / 17.207 | 0.25 | 0.28 | 0.02 | 142 |
| ff_cold | 9.938 / 9.968 | 12.989 / 12.960 | 17.650 / 17.500 | 0.86 | 0.57 | -0.13 | 181 |
| ff_hot | 9.931 / 9.970 | 12.801 / 12.854 | 17.181 / 17.231 | 0.41 | 2.64 | -0.23 | 173 |

At ff_hot the amplifier expands, which the Rapp curve cannot follow, so the model's gain reads low
there and its current at the transistors' drive is 2.6% off. At equal output power the current law
holds within 0.5%.

![Gain and output-stage current](../plots/gain_current.png)

doc/plots/gain_current.png is drawn by doc/plots/curves.py from the runs of `make curves`. The lines
are the compiled model's sweep and the dots the whole amplifier's steps.

## Attempts at ff_cold

The first versions missed the row at ff_cold. Each attempt is one model bench run at that corner on
2026-12-20, with the core extracted.

| Attempt | Driver stand-in | dc_error_pct at ff_cold |
|---|---|---|
| 1 | 3.9 kohm and 26 fF a side, the output-stage study's values | 11.0 |
| 2 | the driver's differential output admittance at the corner, on both modes (500 ohm and 39 fF at ff_cold) | 8.65 |
| 3 | differential at 24.125 GHz and common mode at 48.25 GHz, each from the driver | 0.29 |

After attempt 2 the output-stage block still drew 2.5% more current at 5 dBm with 4 ns steps than
with 2 ns steps, while the whole amplifier moved 0.6% between 3 and 6 ns. A spectrum of both runs
showed a common-mode tone at 109 to 110 GHz at the collectors in the block, 33 dB above the whole
amplifier's. The pair's base-loop mode rang because the stand-in left the common mode almost
undamped, while the real driver loads it with some 20 to 50 ohm (0.020 S at 24 GHz and 0.053 S at
110 GHz, from AC probes of the driver block at ff_cold). Attempt 3 ran with B-source ddt()
capacitors, which AC analysis drops, so only the aim of its staircase was off. The committed stand-in
uses real capacitors, and its figures are the tables above (0.86% at ff_cold).

## Driver block at the cold corners

The driver study (benches/study_driver.sp) feeds the driver's mirror from an ideal 1.08 mA source,
and its operating point stops with "timestep too small" at ss_cold (run of 2026-12-20). An operating
point of the same deck converges with own_reference = 1, where the core's own reference feeds the
mirror (idrv at 0.37 V). The driver block takes its reference from the core as the amplifier does, and its operating
point and transient converged at all five corners.

## Model gain row

The fitted small-signal gain is held to the specification's 9 dB at every corner (row model_gain on
fit.gain_db), and the clean design reads 19.2 dB at ss_hot. The planted fault
tests/faults/interstage_series_width.patch draws both interstage series capacitors 1.41 um wide
instead of 14.1 um, and at tt the fit bench then reads 5.61 dB. The fault was run at tt only.
