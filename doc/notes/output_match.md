# Output match

The output pair drives a lumped 1:1 transformer of 200 pH a winding. Its primary (pa to pb) sits across the collectors with the centre tap on vcc_pa, and its secondary drives the 50 ohm output from sa with sb on vss. The top level places it as `xout c_p vcc_pa c_n out vss transformer l=200p`. The output_match block holds only the tuning capacitors and the estimated wire load.

| Instance | Nodes | Size | Value (cap_typ) | Purpose |
|---|---|---|---|---|
| xcp, xcn | c_p to c_n, plates opposed | 6.82 x 6.82 um each | 142 fF together | tunes the primary with the pair and wire capacitance |
| xcs | out to vss | 7.7 x 7.7 um | 90 fF | sets the resistance across the collectors |
| xcwp, xcwn | c_p, c_n to vss | cparasitic | 15 fF each | collector bus |
| xcwo | out to vss | cparasitic | 10 fF | route to the pin |

We picked 200 pH from an analytic sweep of the two-winding model with Q 15 windings and k = 0.8. For about 58 ohm across the collectors it gave the least loss there (0.76 dB), against 0.82 dB at 150 pH and 0.85 dB at 300 pH.

The primary is tuned across the collectors rather than from each collector to vss. Common mode then sees only the pair and wire capacitance against the small common-mode inductance of the centre-tapped primary, and the capacitor area is a quarter of the single-ended one. On a copy of the study deck with 284 fF from each collector to vss, the common-mode impedance at each collector peaked at 47 ohm near 54 GHz, inside the 1 to 60 GHz stability range. With the chosen tuning the peak moves to 156 GHz.

## Lumped models

The kit has no inductor, so circuits/lumped.sp holds a coil and a transformer built from R, L and K elements. The coil has a DC resistance of 1 ohm per nH at 27 C with tc1 = 3.9e-3 per K, which we assume for thick aluminium or copper top metal. Its loss above DC comes from two rungs of R parallel L in series with the main inductance, so the series resistance rises with frequency as skin effect does. Every element scales with l, so Q does not depend on l.

| Frequency | 1 GHz | 5 GHz | 10 GHz | 20 GHz | 24.125 GHz | 40 GHz | 60 GHz |
|---|---|---|---|---|---|---|---|
| Q | 6.0 | 9.0 | 11.1 | 14.3 | 15.03 | 17.5 | 21.2 |
| Effective L / l | 1.166 | 1.085 | 1.037 | 1.007 | 1.000 | 0.980 | 0.966 |

The rungs have no temperature coefficient, so Q at 24.125 GHz falls to about 14.5 at 125 C and rises to about 15.4 at -40 C.

The primary is an interleaved two-turn centre-tapped winding whose halves couple at 0.6. Each half carries half of the coil's DC resistance and ladder, so the whole primary behaves as a coil of l. The ladder is not coupled, so the main inductors couple at 0.846 to the secondary, which gives an effective k, Im(Z21)/sqrt(Im(Z11) Im(Z22)), of 0.800 at 24.125 GHz. Both windings have Q 15.03 there. The deck test tests/cases/coil_q.sp checks these figures at l = 0.3 nH and 1 nH and prints coil_failures.

## Results

All figures are schematic, from benches/study_output_match.sp. The deck biases ten npn13G2 (Nx=1) a side in common base with the bases at 0.9 V and 2.75 mA into each side's emitters, both from ideal sources. A 1 A test current across the collectors gives the differential impedance, which includes the pair's own collector admittance. Zero-volt sources between the pair and the match measure the power delivered into the match, so the loss covers transformer and tuning only. vcc_pa is an ideal source, so the centre tap is taken as an AC short. The two extremes were run on copies of the deck with the four library sections, .temp and vcc_pa changed.

| Corner | Across the collectors (ohm) | Match alone (ohm) | Loss (dB) | Common mode at each collector (ohm) | Common mode at 60 GHz (ohm) |
|---|---|---|---|---|---|
| tt | 57.8 + j0.0 | 57.1 + j7.3 | 0.764 | 1.07 + j4.53 | 11.7 |
| ss_hot | 53.9 - j10.8 | 56.2 - j3.4 | 0.781 | 1.12 + j4.55 | 12.0 |
| ff_cold | 57.0 + j11.9 | 54.0 + j17.5 | 0.759 | 1.04 + j4.52 | 11.4 |

At tt the collectors see 28.9 ohm a side. Across the band the differential impedance moves from 57.9 + j1.1 ohm at 24.0 GHz to 57.7 - j1.0 ohm at 24.25 GHz. At the extremes the real part stays within 52 to 64 ohm, but the cap_cmim spread of 10% and the pair's collector capacitance leave about 11 ohm of reactance across the collectors, capacitive at ss_hot and inductive at ff_cold. Nothing trims the tuning.

The common-mode impedance is taken at one collector with both collectors driven alike. It is inductive (about 30 pH) and rises steadily from 0.31 ohm at 1 GHz through 2.2 ohm at 10 GHz and 7.5 ohm at 40 GHz to 11.7 ohm at 60 GHz at tt, with no resonance below 60 GHz. The supply pin's own inductance and bypass are left out, and the top-level stability run must include them.

The loss arithmetic was checked once on a copy where a 10 ohm series pad into the 50 ohm load and a 60 ohm resistor replaced the match. The deck read 3.802 dB against 3.802 dB expected.

The committed block also carries 2 pF of cap_cmim from vcc_pa to vss at the centre tap, so that the
pair's second-harmonic and common-mode currents return on chip and not through the supply pin.
