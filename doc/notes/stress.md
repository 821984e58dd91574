# Stress of the output pair and the driver

We hold both transistor pairs against the npn13G2 limits of the process specification, under one
current rule, and rate the available input power at which every stress row holds. Every figure
below simulates the drawn core as extracted (extracted core, capacitance only) and the other blocks
as schematics.

## The current rule

The limit is in the SG13G2 Process Specification, Rev. 1.2 (IHP, 2023-12-20), section 3 Bipolar
Parameters, section 3.1 npn13g2. Its table gives the limit for an emitter of 0.07 x 0.9 um2 in this
row, the empty cells empty in the document too.

| Parameter | Name | Unit | Min | Target | Max | Meas. Cond. | Comment |
|---|---|---|---|---|---|---|---|
| Max. Collector Current | NPN13G2_ICMAX | mA | | | 3.5 | | AE=0.07x0.9 µm² |

The only other sentence of section 3 is "Important Note: For process control monitoring minimum
devices are used." The measurement condition column is empty for ICMAX, and section 4, Attachment
A: Measurement Conditions, has no entry for it, while the collector current IC07 in the row above
refers to A.ai ("VBE=0.7V; VCB=0V"). Nowhere does the document say whether ICMAX bounds a DC,
average, RMS or peak current. The only current limits that it ties to a mechanism are the metal and
via current densities of section 2.15 Maximum Current Densities, which A.v derives from
electromigration measurements for less than 0.01% failures in 11 years at 105 C.

The document therefore leaves the kind of current unstated. We read a maximum that names no
averaging as holding at every instant, so every current row holds ICMAX on the peak, 3.5 mA for an
output instance of one emitter and 17.5 mA for a driver device of five. The averaged reading would
need words that the document does not have. The rows up to 6 dBm were on the peak already, and the
settle rows hold the rule at every instant of every event. The two function-drive rows moved from
the average to the peak, and the averages are still printed.

## Rows

| Row | Figure | Limit | Kind |
|---|---|---|---|
| emitter_current_peak | drive.ie_peak_ma | 3.5 mA | gates, unchanged |
| driver_vce_peak | drive.driver_vce_peak_v | 1.8 V | gates, new |
| driver_vcb_peak | drive.driver_vcb_peak_v | 3.8 V | gates, new |
| driver_current_peak | drive.driver_ic_peak_ma | 17.5 mA | gates, new |
| stress_driver_vce | top.driver_vce_peak_v | 1.8 V | stretch, new |
| stress_driver_vcb | top.driver_vcb_peak_v | 3.8 V | stretch, new |
| stress_output_current | top.output_instance_peak_ma | 3.5 mA | gates, was the average |
| stress_driver_current | top.driver_instance_peak_ma | 17.5 mA | gates, was the average |

The drive bench's figures are peaks up to 6 dBm output by the rule of the output pair's rows. The
driver's emitters sit on vss, so its VCE is the larger collector voltage and its VCB the larger
collector less its own base. Its current is the largest collector current of the four devices.
The top bench reads the output instance as the drive bench does, outside the core, on the larger
half.

## Figures of the sign-off run

Run V (`.ci/run` on a clean clone of d6a5b3b, extraction), least to greatest over the five corners,
with the corner of the worst value:

| Figure | Up to 6 dBm (drive) | At -2 dBm available (top) | Limit |
|---|---|---|---|
| Driver peak VCE | 1.41 to 1.67 V (ff_hot) | 1.65 to 2.32 V (ff_cold) | 1.8 V |
| Driver peak VCB | 0.54 to 0.97 V (ff_hot) | 1.12 to 1.84 V (ff_hot) | 3.8 V |
| Driver device peak current | 8.86 to 9.94 mA (ss_hot) | 16.1 to 32.1 mA (ff_cold) | 17.5 mA |
| Output pair peak VCE | 1.26 to 1.62 V (ff_cold) | 1.46 to 2.18 V (ff_cold) | 1.8 V |
| Output pair peak VCB | 0.59 to 1.01 V (ff_hot) | 1.05 to 1.97 V (ff_hot) | 3.8 V |
| Output instance peak current | 2.35 to 2.76 mA (ss_hot) | 4.89 to 9.57 mA (ff_cold) | 3.5 mA |
| Output instance average current | | 1.43 to 3.66 mA (ff_cold) | |
| Driver device average current | | 5.5 to 11.9 mA (ff_cold) | |

Up to 6 dBm every stress row holds at every corner. At the function drive both current rows fail at
every corner but the driver's at ss_hot, and the two VCE stretch rows miss at two and three corners,
so the current rows stand in signoff/pending.

## Rated input power

`make rating` runs the rating bench at ff_cold and ff_hot. After the trim search it drives 14 levels
of available input power at 24.125 GHz, 15 ns each, through the top bench's 25 ohm source halves.
Each level's figures come from its last 24 periods. The same run compares both supply currents over
the 24 periods that end 5 ns before that window with the window, as the top bench does, and its post
script fails when either moves more than 1%. The rated power is the highest level at which that
level and every level below it hold all six rules. They hold the VCE of both pairs at 1.8 V, their
VCB at 3.8 V, the output instance's peak current at 3.5 mA and the driver device's at 17.5 mA. The
levels lie 1 dB apart where the fast corners reach their limits, so each rating is good to 1 dB.

On the committed design (`signoff sim signoff/diabec.toml rating --corner ff_cold,ff_hot`, the make
target's command, on d6a5b3b, extracted core), peak voltages in V and currents in mA:

| Corner | Pin (dBm) | Pout (dBm) | VCE | Instance | Driver VCE | Driver device | Drift (%) | Holds |
|---|---|---|---|---|---|---|---|---|
| ff_cold | -20 | 6.40 | 1.633 | 2.46 | 1.629 | 9.1 | 0.09 | yes |
| ff_cold | -19 | 7.40 | 1.675 | 2.76 | 1.665 | 9.8 | 0.08 | yes |
| ff_cold | -18 | 8.38 | 1.721 | 3.10 | 1.704 | 10.6 | 0.08 | yes |
| ff_cold | -17 | 9.30 | 1.942 | 4.33 | 1.745 | 12.1 | 1.15 | no, and not settled |
| ff_hot | -16 | 6.52 | 1.584 | 2.58 | 1.687 | 9.5 | 0.07 | yes |
| ff_hot | -15 | 7.54 | 1.624 | 2.91 | 1.728 | 10.3 | 0.07 | yes |
| ff_hot | -12 | 10.55 | 1.772 | 4.11 | 1.871 | 13.6 | 0.14 | no |

At ff_hot the post script rates -15 dBm. At ff_cold it stopped on level -17 dBm, whose supply
currents moved 1.15% in the 5 ns before its window, so the make target gives no rating there. The
output stage changes state between -18 and -17 dBm at ff_cold (its VCE jumps by 0.22 V for 1 dB), and
the level above settles again. Every level up to -18 dBm settled within 0.38% and held every rule, so
the datasheet gives -18 dBm, read from this table, and signoff/pending keeps rating_ff_cold open. The
driver's VCE no longer breaks first, because the lower tap ratio halved the driver's load.

The earlier design, before the margin work, on commit c7f6e76, extracted core. Voltages are peaks in V, currents peaks in mA, and drift is
the larger of the two supply currents' moves in %.

| Corner | Pin (dBm) | Pout (dBm) | VCE | VCB | Instance | Driver VCE | Driver VCB | Driver device | Drift | Holds |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | -30 | -1.02 | 1.441 | 0.621 | 1.09 | 1.470 | 0.577 | 5.9 | 0.49 | yes |
| ff_cold | -25 | 4.12 | 1.560 | 0.775 | 1.86 | 1.621 | 0.736 | 7.2 | 0.38 | yes |
| ff_cold | -23 | 6.18 | 1.635 | 0.869 | 2.36 | 1.708 | 0.828 | 7.9 | 0.21 | yes |
| ff_cold | -22 | 7.21 | 1.680 | 0.925 | 2.66 | 1.758 | 0.881 | 8.4 | 0.11 | yes |
| ff_cold | -21 | 8.22 | 1.730 | 0.987 | 2.99 | 1.814 | 0.940 | 8.9 | 0.08 | no |
| ff_cold | -20 | 9.22 | 1.786 | 1.055 | 3.36 | 1.875 | 1.005 | 9.5 | 0.06 | no |
| ff_cold | -19 | 10.21 | 1.847 | 1.130 | 3.76 | 1.942 | 1.076 | 10.2 | 0.05 | no |
| ff_cold | -18 | 11.17 | 1.914 | 1.212 | 4.21 | 2.014 | 1.154 | 10.9 | 0.04 | no |
| ff_cold | -17 | 12.10 | 1.985 | 1.299 | 4.69 | 2.092 | 1.236 | 11.7 | 0.05 | no |
| ff_cold | -16 | 12.98 | 2.161 | 1.491 | 5.50 | 2.173 | 1.318 | 12.4 | 0.04 | no |
| ff_cold | -15 | 13.76 | 2.256 | 1.628 | 6.17 | 2.218 | 1.371 | 13.3 | 0.03 | no |
| ff_cold | -12 | 14.59 | 2.163 | 1.656 | 6.49 | 2.271 | 1.453 | 16.0 | 0.18 | no |
| ff_cold | -7 | 15.00 | 2.102 | 1.655 | 7.17 | 2.426 | 1.627 | 19.8 | 0.19 | no |
| ff_cold | -2 | 15.20 | 2.114 | 1.684 | 7.53 | 2.558 | 1.781 | 24.2 | 0.11 | no |
| ff_hot | -30 | -5.70 | 1.368 | 0.695 | 0.74 | 1.404 | 0.648 | 5.1 | 0.23 | yes |
| ff_hot | -25 | -0.55 | 1.417 | 0.781 | 1.22 | 1.507 | 0.760 | 5.9 | 0.29 | yes |
| ff_hot | -23 | 1.55 | 1.450 | 0.836 | 1.53 | 1.568 | 0.825 | 6.4 | 0.19 | yes |
| ff_hot | -22 | 2.60 | 1.472 | 0.869 | 1.73 | 1.603 | 0.864 | 6.7 | 0.12 | yes |
| ff_hot | -21 | 3.65 | 1.497 | 0.907 | 1.95 | 1.643 | 0.907 | 7.1 | 0.09 | yes |
| ff_hot | -20 | 4.71 | 1.526 | 0.950 | 2.21 | 1.687 | 0.954 | 7.5 | 0.08 | yes |
| ff_hot | -19 | 5.76 | 1.560 | 0.999 | 2.50 | 1.735 | 1.006 | 8.0 | 0.07 | yes |
| ff_hot | -18 | 6.80 | 1.599 | 1.055 | 2.83 | 1.788 | 1.064 | 8.5 | 0.07 | yes |
| ff_hot | -17 | 7.83 | 1.642 | 1.116 | 3.21 | 1.846 | 1.127 | 9.1 | 0.06 | no |
| ff_hot | -16 | 8.83 | 1.690 | 1.183 | 3.62 | 1.909 | 1.195 | 9.8 | 0.05 | no |
| ff_hot | -15 | 9.80 | 1.740 | 1.253 | 4.06 | 1.976 | 1.268 | 10.5 | 0.04 | no |
| ff_hot | -12 | 12.34 | 1.884 | 1.451 | 5.26 | 2.190 | 1.499 | 13.0 | 0.07 | no |
| ff_hot | -7 | 14.31 | 2.133 | 1.764 | 6.71 | 2.397 | 1.748 | 16.8 | 0.07 | no |
| ff_hot | -2 | 14.91 | 2.168 | 1.885 | 7.98 | 2.511 | 1.951 | 20.3 | 0.22 | no |

| Corner | Rated input power | Output there | First row to break, at the next level |
|---|---|---|---|
| ff_cold | -22 dBm available | 7.21 dBm | driver VCE 1.81 V at -21 dBm |
| ff_hot | -18 dBm available | 6.80 dBm | driver VCE 1.85 V at -17 dBm |

On that design every stress row held up to -22 dBm available over the two fast corners, 20 dB under the -2 dBm
function drive. The driver's VCE breaks first at both corners, then the output instance's peak
current and the output pair's VCE. VCB reaches at most 1.95 V, about half of BVcbo. The largest drift
at any level is 0.49%, at the first level of ff_cold, which starts from the operating point.

## Cross-checks

The last level is the top bench's function drive. At ff_cold it agrees with the top run above,
which reaches the same drive from power-up with 25 ns of tone:

| Figure | Rating, -2 dBm | Top, -2 dBm |
|---|---|---|
| Output power | 15.20 dBm | 15.19 dBm |
| Output pair VCE, VCB | 2.114, 1.684 V | 2.114, 1.684 V |
| Output instance peak current | 7.53 mA | 7.54 mA |
| Driver VCE, VCB | 2.558, 1.781 V | 2.561, 1.782 V |
| Driver device peak current | 24.19 mA | 24.26 mA |
| vcc_pa current over the window | 59.82 mA | 59.69 mA |

The level at -22 dBm also agrees with the drive bench's step at -21.9 dBm at ff_cold (7.30 dBm out,
driver VCE 1.766 V, output VCE 1.684 V, instance 2.69 mA), within the 0.1 dB between the two drives.

## What was run

- `signoff sim signoff/diabec.toml drive --corner ff_cold` and `--corner tt`, one run each, 500 and
  491 s of analysis time.
- `signoff sim signoff/diabec.toml top --corner ff_cold`, 648 s.
- `make rating`, 3835 s at ff_cold and 3404 s at ff_hot. The bench ran with a 90-minute limit,
  since raised to 120 minutes for slower machines.
- `tclsh tests/test_drive_post.tcl`, `tests/test_settle_post.tcl` and `tests/test_rating_post.tcl`,
  which pass, and `signoff validate signoff/diabec.toml`.

We did not run `signoff run`, nor the drive and top benches at ss_hot, ss_cold and ff_hot or top at
tt, so the new rows are unseen there, and the rating covers the fast corners alone.
