# Resistor current density

Every resistor of the amplifier is rsil or rppd. The kit's resistor model (r3_cmc) warns when a
current density exceeds its parameter jmax, and the sign-off runs print such warnings for the 2 ohm
centre-tap resistor of the load coils, both supply damping resistors, the input coil's centre-tap
damping and several rsil devices of the extracted core. We checked every resistor against the kit's
own rule instead.

## The kit's rule

The model files set no jmax, so r3_cmc keeps its default of 100 A per um of width, which no current in
this design comes near. The same runs also warn that V(i1,c) exceeds vmax, whose default is 9.9e9 V.
Both warnings can therefore come only from intermediate Newton iterates and not from a converged
solution. In a deck of a single rsil (6.2 um by 0.5 um, typical models, not kept in the project) 16 mA
DC, or 16 mA with 5 mA at 1 GHz on top in transient, gave no warning.

The rule is in the process specification (SG13G2 Process Specification, Rev. 1.2). Its limits hold
for less than 0.01% failures in 11 years at 105 C.

| Device | Rule | Section |
|---|---|---|
| rppd | 1.2 mA per um of width (IMRPPD) | 2.8 Rppd |
| rsil | limited by its contacts | 2.7 Rsil |
| Contact | 0.3 mA per contact (JMAXCNT) | 2.15 Maximum Current Densities |

The rsil section refers to section 2.9 for the contact limit, which is the Rhigh section. We take the
contact figure of section 2.15. The kit's generators, and Magic's as used for the core, place one row of
0.16 um contacts at 0.34 um pitch with 0.07 um of poly enclosure (SG13G2 Layout Rules, Rev. 0.4,
section 5.14 Cont), so an end has floor((w - 0.14 um + 0.18 um) / 0.34 um) contacts. The drawn core
agrees (4 contacts at 1.5 um, 6 at 2 um, 3 at 1 um and 11 at 4 um). An rppd takes the lower of its
width rule and its contact rule, which is the contact rule at every width used here.

The rule is an electromigration limit on the average current. The process specification gives no
limit on RMS current, so the RMS column below only shows where a resistor heats.

## Currents

The study_resistor_current bench runs the whole amplifier with every block as a schematic
(`signoff sim signoff/diabec.toml study_resistor_current --corner tt,ff_cold --schematic`, 2026-12-20),
because it reads each resistor's body current by its instance name. The extracted core holds the same
resistor sizes. The bench trims as every whole-circuit bench does, takes the quiescent current from the
operating point, and then drives two 6 ns steps of 24.125 GHz. The first aims at 6 dBm from the
small-signal gain and gave 5.91 dBm at tt and 6.28 dBm at ff_cold. The second is the -2 dBm available
of the function rows and gave 13.67 and 15.13 dBm. Averages and RMS values are taken over the last 24
periods of each step. The p and n resistors of a pair read alike, and so do the four replica
resistors, so one row stands for each group.

DC current in mA (absolute value):

| Resistor | Size (um) | Limit | Quiescent tt | Quiescent ff_cold | 6 dBm tt | 6 dBm ff_cold | Function drive tt | Function drive ff_cold |
|---|---|---|---|---|---|---|---|---|
| interstage xrcm, load-coil centre tap | rsil 6.2 x 0.5 | 5.4 | 16.1 | 17.7 | 17.3 | 18.6 | 27.5 | 34.8 |
| core xre0 to xre3, replica emitters | rsil 2 x 1.59 | 1.8 | 0.285 | 0.288 | 0.279 | 0.286 | 0.227 | 0.260 |
| core xrfp, xrfn, base feeds | rppd 4 x 0.5 | 3.3 | 0.004 | 0.001 | 0.016 | 0.005 | 0.116 | 0.056 |
| core xrdp, xrdn, base bypass | rsil 1.5 x 0.5 | 1.2 | 0 | 0 | 0.002 | 0.002 | 0.005 | 0.002 |
| core xrb0 to xrb3, replica bases | rppd 1 x 1.67 | 0.9 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| driver xrfp, xrfn, base feeds | rppd 0.5 x 0.77 | 0.3 | 0.013 | 0.004 | 0.014 | 0.004 | 0.069 | 0.018 |
| driver xrx, mirror diode base | rppd 0.5 x 9.61 | 0.3 | 0.001 | below 0.001 | 0.001 | below 0.001 | 0.001 | below 0.001 |
| driver xrl, mirror leak | rppd 0.5 x 196 | 0.3 | 0.005 | 0.005 | 0.005 | 0.005 | 0.004 | 0.005 |
| driver xrdd, vdd damping | rsil 2 x 2.56 | 1.8 | 0 | 0 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| input_match xrct, centre-tap damping | rsil 1.2 x 1.6 | 0.9 | 0 | 0 | below 0.001 | below 0.001 | 0.002 | below 0.001 |
| output_match xrdp, vcc_pa damping | rsil 2 x 4.16 | 1.8 | 0 | 0 | below 0.001 | below 0.001 | 0.001 | below 0.001 |

RMS current in mA, where it differs from the DC current:

| Resistor | 6 dBm tt | 6 dBm ff_cold | Function drive tt | Function drive ff_cold |
|---|---|---|---|---|
| core xrdp, xrdn, base bypass | 1.35 | 1.16 | 6.70 | 11.8 |
| core xrfp, xrfn, base feeds | 0.236 | 0.174 | 1.31 | 1.96 |
| input_match xrct | 0.066 | 0.084 | 0.802 | 0.928 |
| output_match xrdp | 0.558 | 0.794 | 1.21 | 1.09 |
| driver xrfp, xrfn | 0.068 | 0.047 | 0.315 | 0.263 |
| driver xrdd | 0.020 | 0.028 | 0.123 | 0.307 |

## Findings

- The load-coil centre-tap resistor (interstage xrcm), a single device until the array below, was over the rule. Its 18 contacts an end allow
  5.4 mA, and it carries both driver halves' DC current, 16.1 mA quiescent at tt and 18.6 mA near 6 dBm
  at ff_cold. That is 3.4 times the rule in normal operation and 6.4 times at the function drive.
- Every other resistor meets the rule with a wide margin. The replica emitter resistors come closest at
  0.29 mA against 1.8 mA.
- The damping resistors carry no DC, because each sits in series with a capacitor. Only RF current flows
  in them, and the largest is in the core's base bypass, 11.8 mA RMS at the function drive at ff_cold.
  From the model's thermal parameters (gtha and gthp, with self-heating switched off in the kit's
  subcircuit) that 8 ohm rsil of 1.5 um by 0.5 um has about 80 K/mW, so it would run some 75 K above
  its surroundings at the function drive at ff_cold, 30 K at tt, and about 1 K near 6 dBm. This is an
  estimate and was not simulated.
- The rule holds at 105 C. The process specification gives no derating for 125 C.

## The xrcm array

The interstage now has four parallel strings of four rsil of today's size (sixteen devices of w=6.2u l=0.5u, four
in series a string). The array has exactly the resistance of today's device at every corner and
temperature, and each string carries a quarter of the current, so its 18 contacts an end allow 21.6 mA
against the 18.6 mA near 6 dBm at ff_cold. The function drive at ff_cold (34.8 mA) would need seven
strings of seven. We size for output up to 6 dBm, because the rule is a lifetime limit and the
function drive is a test condition.

A single wider device does not keep the resistance at every corner. Its contacts carry a smaller share
of the 2 ohm, and the wcs corner moves only the sheet resistance, so the same typical resistance comes
out higher at ss_hot and the driver loses collector headroom. We ran both choices on a copy of the
project with only xrcm changed (2026-12-20, core extracted, other blocks schematic):

| xrcm | Resistance, tt | Limit | Compression ss_hot (dB) | Gain deviation ss_hot (dB) | Gain ss_hot (dB) |
|---|---|---|---|---|---|
| rsil w=6.2u l=0.5u (committed) | 2.014 ohm | 5.4 mA | 0.9998 | 0.441 | 19.300 |
| rsil w=24u l=5.62u | 2.013 ohm | 21.0 mA | 1.0128 | 0.446 | 19.292 |
| sixteen rsil w=6.2u l=0.5u, four strings of four | 2.014 ohm | 21.6 mA | 0.9998 | 0.441 | 19.300 |

The committed row is from the sign-off run of the README. The others are the drive and sparam benches
at ss_hot on the copy. The wide device misses the compression row by 0.013 dB, and the array leaves
every figure as it was. The sparam bench at every corner moved by at most 0.009 dB of gain with the
wide device and not at all with the array (ss_hot and ff_cold run). The kick bench with the array is
in the table below, worst over the five corners and the four settings of supply and base-loop
inductance:

| xrcm | Common-mode growth | Differential growth | Supply ringing |
|---|---|---|---|
| committed (sign-off run) | 1.1e-4 | 6.0e-5 | 0.0091 |
| rsil w=24u l=5.62u | 1.1e-4 | 9.7e-5 | 0.0092 |
| sixteen rsil, four strings of four | 1.1e-4 | 1.2e-4 | 0.0091 |

The growth figures differ only at a level where the late window reads a few nanovolts, against a limit
of 1.

Other effects of the array:

- Its capacitance to the substrate, from the model's ca and cp, is 18 fF in all against 1.1 fF, of which
  2.3 fF sits at the centre tap (ctd), 2.3 fF at vdd and the rest at the twelve inner nodes. Both ends
  are common-mode nodes, so the differential figures do not move.
- The sixteen devices take about 135 um2 with their heads, against 8 um2, in the interstage outside the
  drawn core.
- The wiring from the vdd pin to the centre tap carries the same 18.6 mA and must be sized for it.

The array is in circuits/interstage.sp. Every figure above this section is that of the single device
it replaced. With the array in place, the sparam bench at ss_hot and ff_cold (2026-12-20, core extracted,
other blocks schematic) gave the same gain, mu and S11 to the printed digits (19.300 and 28.874 dB,
1.0129 and 1.0077, -10.74 and -9.72 dB). The function drive at ff_cold (34.8 mA) is above the array's
21.6 mA, so the datasheet gives the function drive as a test condition and not for continuous use.
