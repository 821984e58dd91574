# Output-stage bias

## Gate line and trim DAC

The master, the DAC, the driver reference and the driver's pull-up share one gate line (pbias) of
about 95 pF. The bench current flows into the iref pin, through 4 kohm of rppd into nref, and into a
self-cascode NMOS diode to vss. An NMOS self-cascode at ten times the diode sinks 500 uA from the
master, 130 units of 10 um by 2 um, through a common-gate device whose gate vcas comes from a 20 uA
copy of the pin current. The master runs at the unit's own density, so every mirror ratio is as
before.

| Block | Devices | Current at tt |
|---|---|---|
| Input resistor | rppd 1u/15u, iref to nref | 50 uA |
| Reference diode | self-cascode NMOS, 2.5u/1u under 2 x 10u/0.5u | 50 uA |
| Master sink | 10 x 2.5u/1u under 10 x 20u/0.5u, under a common-gate NMOS of 10 x 20u/1u | 500 uA |
| Cascode bias | NMOS copy 4u/4u, PMOS mirror 4 x 10u/2u, NMOS diode 2.5u/4u | 20 uA, twice |
| Power-up pull-down | sense of 4 master units, NMOS copy 1u/4u, PMOS 6 x 10u/0.13u from pbias to vss | 15 uA sense, off |
| Master | 130 units of 10u/2u, diode-connected on pbias | 500 uA |

The pin's voltage is the diode's VGS plus 0.2 V in the resistor, 0.72 to 0.92 V over the corners,
and it does not move with vdd: the core alone (study_reference bench of signoff/core.toml,
extraction) moves it by less than 0.1 uV from vdd = 1.08 to 1.32 V at every corner. Nothing on the
pin follows vdd, so a tester's force line or a long route on it is never charged by a supply step or
a power-up, which is what made the pilot of the earlier state slow (review E1). The diode alone sets
the sink's gates, and the resistor keeps the pin's capacitance off them.

The self-cascodes set the ratio, with the upper halves at sixteen times the lower half's W/L, and the
common-gate device holds the sink's drain still when the line moves with vdd. On the schematic core
alone the master current moves 0.14 to 0.41% from vdd = 1.08 to 1.32 V (0.55 to 0.72% with upper halves
at eight times and no common-gate device, doc/attempts.md, Reference pin). The output-stage current of
the core alone at code 6 still moves 1.6 to 3.6% over the same range (study_reference), because the
DAC's own drains follow vdd.

The DAC has a fixed copy of 260 units and bits of 8, 16, 32 and 64 units, so the least step is 2.7%
of nominal and codes 0 to 15 span 86 to 126% of it at tt, nominal sample (dac bench, D3 of the datasheet). The smaller step takes the
worst trim residual down by a fifth, which brings Iq after trim back within 5%, and parks 20 fewer
units at the nominal code (doc/attempts.md, Trim step and quiescent current, attempt T1).

At power-up the line follows vdd up. While a sense of four master units carries less than about a
third of its share, the comparator node sz stays low and a PMOS from pbias to vss pulls the line
down, with a drive that fades as the line falls. The 500 uA sink brings it the rest of the way.

Every DAC gate sits on pbias. Each bit's current is steered at its drain by a pair of PMOS switches
to the replica (selb low) or to two parked npn13G2 diodes built like the replica devices (sel low).
The switch pairs are sized for about 8 mV at ss_cold. bias_ctrl takes selb from a NOR and sel from
an AND, each with both inputs on the trim pin. The NOR switches low below the AND's threshold, so at
any mid-level both switches of a bit conduct and its drain cannot float up. Each switch gate has a
50 kohm rppd, which spreads a switch-over across about 15 ns, and each parked path drops about 0.1 V at its
bit's current in an rppd, so the parked side stays above the replica while both conduct. The parked
current (about 385 uA at the nominal code with the earlier bits of 10 to 80 units, about 310 uA with
the present ones) is the price of steering, and with the master sink it
took the quiescent supply current at tt from 24.06 to 24.97 mA (schematic, startup bench, with the
earlier pilot). The README gives the figure of the present core. The figures of each step are in doc/attempts.md, Bias settling.

en acts only through the replica shunt and the driver's shunts. While en is low the DAC keeps its
code and its current flows into the shunt, so the disabled current depends on the code.

## Earlier states

The block study below was run on the first values of the core: a 0.75 ohm emitter return with 7.5 ohm
replica resistors, 14 master fingers (2.75 mA a side) and a 625 uA driver reference. The committed core
returns the emitters through a 1 nH coil with 10 ohm replica resistors, uses 13 master fingers (2.96 mA
a side, nominal 5.92 mA), a 1.08 mA driver reference and a 10 um by 2 um PMOS unit (see DAC unit
length). The study deck that made the figures below was removed once the settle bench covered
start-up, the trim sweep and the supply steps on the whole amplifier, so they have not been run again. The
whole-amplifier trim figures at every corner are in the trim bench, summarised in the README.

The output pair is twenty npn13G2 (Nx=1), ten a side, each a separate instance so that every device draws its own mismatch. Each half has its own base line, fed from the replica node through a 50 ohm rppd and bypassed by four 0.5 pF cap_cmim to that half's return pin. The feed and the bypass have an RC of 0.1 ns.

The replica is four diode-connected npn13G2 at the same current density as the pair (275 uA each at nominal). Each carries an rsil emitter resistor of 7.5 ohm, ten times the DC resistance of a 0.75 nH emitter coil, and a 500 ohm rppd in its base, ten times the feed, so that it also copies the base-current drop of the half it stands for.

The trim DAC, the master diode and the driver reference are PMOS built from one unit finger (5 um by 1 um, about 3.6 uA, 0.11 V overdrive). The master has 14 fingers for the 50 uA reference, the fixed part 250 (81.2% of the nominal 1.1 mA replica current), the bits 10, 20, 40 and 80 (LSB 3.25%) and the driver reference 175 (625 uA). Every current scales with 1/master_fingers, so 13 fingers give 2.96 mA a side and 15 give 2.57 mA.

The bits are switched at the gate. A transmission gate connects a bit gate to the gate line when sel[k] is high, and a PMOS pulls it to vdd when sel[k] is low. The switch PMOS sits in its own well tied to the bit gate. With its body at vdd it stays near threshold at ss_cold, where the gate line is at 0.55 V, and the bit gates then lag the gate line long after enable.

While en is low every bit is on and the shunt NMOS sinks the whole DAC current through a diode-connected NMOS. The diode holds the replica node at 0.42 to 0.61 V, well below the pair's VBE, so the DAC drains move by only about 0.3 V at enable and kick the gate line less.

bias_ctrl is built from kit cells at transistor level: sel[k] = trim[k] OR NOT en (or2_1), selb[k] = NOT sel[k] (nor2_1 of the same inputs), and shunt and drv_off each from their own inv_2 driven by en.

## Results

All figures are schematic, from the removed block study of the bias. The deck returns each emitter to vss through a 0.75 ohm resistor with tc1 = 3.9e-3 (the DC part of L_E), feeds the collectors from vcc_pa through 0.5 ohm, draws 50 uA from iref with a current source, and loads idrv with an npn13G2 (Nx=1) diode and an NMOS shunt on drv_off. It picks the code nearest 5.5 mA at 27 C and 1.2 V on both supplies with the corner's models, then measures at the corner's own temperature and supplies. Corners other than tt were run on copies with the four library sections, .temp and the supplies edited.

### Trim range at tt, 27 C, 1.2 V

| Code | 0 | 4 | 5 | 6 | 8 | 12 | 15 |
|---|---|---|---|---|---|---|---|
| Output-stage current (mA) | 4.507 | 5.235 | 5.417 | 5.599 | 5.964 | 6.693 | 7.240 |

Every step lies between 3.31% and 3.32% of nominal. Code 0 is 18.1% below nominal and code 15 is 31.6% above it. Code 5 is the nominal code at tt (-1.5%).

### Corners

| Corner | Code | At 27 C, 1.2 V (mA) | At the corner (mA) | Against nominal | Drift after trim | idrv (uA) |
|---|---|---|---|---|---|---|
| tt (27 C, 1.2 V) | 5 | 5.417 | 5.417 | -1.5% | 0.0% | 616 |
| ss_hot (125 C, 1.08 V) | 6 | 5.531 | 5.443 | -1.0% | -1.6% | 613 |
| ss_cold (-40 C, 1.08 V) | 6 | 5.531 | 5.272 | -4.1% | -4.7% | 580 |
| ff_cold (-40 C, 1.32 V) | 5 | 5.471 | 5.610 | +2.0% | +2.5% | 624 |
| ff_hot (125 C, 1.32 V) | 5 | 5.471 | 5.612 | +2.0% | +2.6% | 634 |

We split the drift on copies of the deck. The DAC current itself moves by -4.6% at ss_cold, +0.3% at ss_hot, +0.5% at ff_cold and +2.2% at ff_hot. It follows the DAC's drain voltage, which is vdd less the replica node and so falls with both a low supply and the cold. The ratio of pair current to DAC current moves by -1.9% at ss_hot and +2.0% at ff_cold and by less than 0.5% elsewhere. With self-heating turned off (selft=0) the drift was -1.0%, -3.7%, +1.1% and +1.7% (ss_hot, ss_cold, ff_cold, ff_hot), so self-heating contributes -1.0 to +1.4%. The pair runs at VCE = vcc_pa and the replica at VCE = VBE, and their difference changes with supply and temperature. Removing the replica base resistors changed the drift by 0.3% or less, because the feed is only 50 ohm. The coil and rsil temperature coefficients differ by 0.8e-3 per K on a 2 mV drop, which we estimate at about 0.5% at 125 C.

Going from L = 0.5 um to 1 um cut the ss_cold drift from -7.1% to -4.7%. A unit twice as wide at 1 um gave the same drift, so the loss follows the channel length (output conductance) and not the overdrive.

### DAC headroom at code 15

| Corner | VSD (V) | vdsat (V) | Margin (V) | gds/Id (1/V) |
|---|---|---|---|---|
| tt | 0.366 | 0.155 | 0.211 | 0.13 |
| ss_hot | 0.321 | 0.193 | 0.128 | 0.14 |
| ss_cold | 0.184 | 0.130 | 0.054 | 0.42 |
| ff_cold | 0.439 | 0.129 | 0.310 | 0.13 |
| ff_hot | 0.584 | 0.190 | 0.394 | 0.06 |

vdsat is the larger of the fixed part's and the MSB's, as the model reports it. At ss_cold the DAC is in saturation by 54 mV, but its output conductance is three times that at tt. Code 15 there gives 6.793 mA against 7.147 mA at 27 C and 1.2 V (-5.0%), close to the -4.7% of the nominal code, so the upper codes do not collapse.

### Start-up and disabled current

En rises through bias_ctrl with a 100 ps edge from a 50 ohm source, with supplies and reference present, and the output-stage current is taken as settled once it stays within 5% of its value at 550 to 600 ns.

| Corner | Settling (ns) | Disabled, both supplies (mA) | Disabled, vcc_pa (uA) | Replica node, disabled (V) |
|---|---|---|---|---|
| tt | 55.8 | 2.154 | 0.09 | 0.524 |
| ss_hot | 51.4 | 2.150 | 20.1 | 0.533 |
| ss_cold | 59.0 | 2.115 | 0.01 | 0.613 |
| ff_cold | 57.7 | 2.190 | 0.00 | 0.505 |
| ff_hot | 54.9 | 2.181 | 1.33 | 0.417 |

The final transient current agrees with the operating point within 0.001% at every corner. The settling is set by the gate line, whose 20 pF or so recovers through the master's transconductance at 50 uA (a time constant near 30 ns) after the drain step of the DAC and of the driver reference. In this deck the driver's shunt pulls idrv to vss, so the driver reference (875 um wide, its drain rising by about 0.9 V) gives the larger part of the kick. At ss_cold the settling was 78 ns without the clamp diode, and 108 ns with the switch PMOS body at vdd as well.

The disabled supply current is the whole DAC with every bit on, the master and the driver reference into the driver's shunt. Without the driver reference the bias, replica and DAC draw 1.11 mA at tt at the nominal code and 1.46 mA at code 15.

## DAC unit length

At ss_cold the replica node sits near 0.89 V, which leaves the DAC about 0.19 V, and with the first 5 um by 1 um unit the pair current at a held code fell about 5% from its 27 C, 1.2 V value. That drift set 6.2% Iq error after trim at ss_cold. We lengthened the unit of the master, the DAC and the driver reference at the same W/L and the same finger counts, so every mirror ratio holds, and ran the trim bench (schematic, 20 samples, 2026-12-20) on each unit.

| Unit | Area of the 693 fingers (um2) | iq_error_pct, ss_cold | iq_error_pct, ff_cold | step_max_pct, ff_cold |
|---|---|---|---|---|
| 5 um by 1 um | 3470 | 6.2 | | 3.76 |
| 10 um by 2 um | 13860 | 4.58 | 4.22 | 3.78 |
| 15 um by 3 um | 31190 | 3.99 | | |
| 20 um by 4 um | 55440 | 3.58 | 4.19 | 3.79 |

The 5 um by 1 um figures are from the earlier sign-off run. We chose 10 um by 2 um. It meets the 5% target at every corner run, and the worst corner of the longer units is ff_cold, which the unit length does not move, so the longer units buy little for four times the area. With 10 um by 2 um the trim bench gave iq_error_pct up to 1.46% at tt, 3.44% at ss_hot and 3.25% at ff_hot, and the largest step at any corner was 3.78% (ff_cold and ff_hot). The runs at the four outer corners came before the supply damping and the gate-line capacitor below went in, which carry no DC. The bit gates are four times larger (about 13 pF for the MSB) and the bit switches were left as they were.

The longer unit slowed the start-up. At enable the DAC drains rise by about 0.3 V and the driver reference's drain by about 0.95 V, and their gate-drain overlap lifts the gate line. Only the 50 uA reference pulls it back, and the line now has four times the gate capacitance, so we estimate its recovery time constant at about 90 ns from the master's transconductance. The startup bench first took its final value as the average from 140 to 150 ns, which was itself still on the tail, and read 50 ns at ss_cold. We changed the bench to settle against the operating point with en high and to run to 300 ns. It then read 168 ns at tt and 187 ns at ff_cold against the 200 ns row, and 73 ns at tt with the old unit.

A cap_cmim from the shunt line to the gate line returns the kick charge, because the shunt line falls by vdd at the same moment. The startup bench (schematic, 2026-12-20) gave these settling times:

| Capacitor | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none | 168 | 43 | 165 | 187 | 141 |
| 0.72 pF | 4.9 | | | 37.9 | |
| 0.85 pF | 5.3 | 13.7 | 6.0 | 14.7 | 5.6 |
| 1.0 pF | 5.8 | 71.9 | 6.9 | 3.3 | 6.2 |
| 1.42 pF | 84 | | | 4.3 | |

All times are in ns. These runs had a 280-finger driver reference on the schematic core, and we kept 0.85 pF for it. By an estimate from overlap width and drain step, about three quarters of the kick came from the driver reference. Too large a capacitor pulls the line low, and the recovery from below is just as slow.

The same runs give the disabled supply current (en low, both supplies) as 2.70 mA at tt, 2.79 mA at ss_hot, 2.67 mA at ss_cold, 2.73 mA at ff_cold and 2.73 mA at ff_hot. It is the DAC at full scale, the master and the driver reference into the driver's shunt. The quiescent supply current, now taken from the same operating point, is 25.44 mA at tt.

### Start-up on the extracted core

Extraction adds about 400 fF from the drains to the gate line, and with the 280-finger reference and 0.85 pF the startup bench took 152 ns at tt on the extracted core. The driver reference now has 248 fingers and drains into the follower mirror, which holds its drain near 0.43 V. We ran the startup bench on the extracted core (make layout, 2026-12-20) at every corner with 0.85 pF and then with 0.8 pF, which we kept. The other rows were run on copies of the bench's deck with only the capacitor's size edited in the extracted netlist.

| Capacitor | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none | 159.5 | 52.3 | | | |
| 0.67 pF | 26.9 | 26.0 | 32.6 | 34.6 | 20.2 |
| 0.74 pF | 26.2 | 25.4 | 32.2 | 28.9 | 19.8 |
| 0.8 pF | 25.8 | 24.9 | 31.8 | 25.9 | 19.6 |
| 0.85 pF | 25.3 | 24.4 | 31.3 | 25.0 | 19.3 |
| 0.91 pF | 25.0 | 24.1 | 31.0 | 24.6 | 19.1 |
| 1.0 pF | 24.6 | 62.6 | 30.3 | 24.0 | 18.7 |

All times are in ns, from the extracted core with the other blocks as schematics. The capacitor values are at the kit's typical capacitance, which the slow corners raise by 10% and the fast corners lower by 10%. The rows at 0.67 and 0.91 pF are 0.8 pF less and more 15%, and those at 0.74 and 1.0 pF are 0.85 pF less and more 15%. The 20 to 30 ns that remain are not the gate line. For about 20 ns after enable the driver's mirror collector sits at vdd while the pull-up charges the driver's base line, and the output-stage current stays 20 to 30% low until that loop has come up.

The gate line still leaves a slow tail inside the 5% band, and its sign changes with corner. While disabled the driver's shunt holds the reference drain at 0.15 V at tt but at 0.38 V at ss_hot, so the reference kicks the line much less at ss_hot and the capacitor overcorrects there. The largest error after 40 ns, in percent of the operating point with en high, was:

| Capacitor | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none | -11.6 | -6.0 | | | |
| 0.67 pF | -3.3 | +1.9 | -3.0 | -4.7 | -1.8 |
| 0.74 pF | -2.5 | +2.5 | -2.4 | -3.8 | -1.1 |
| 0.85 pF | -0.9 | +3.7 | | | |
| 0.91 pF | -0.3 | +4.2 | -0.9 | -1.4 | +1.0 |
| 1.0 pF | +1.1 | +5.0 | +1.3 | +0.3 | +1.9 |

At 1.0 pF the ss_hot tail just crosses the band and the settling jumps to 62.6 ns. We moved from 0.85 to 0.8 pF, which puts ss_hot and ff_cold about equally far from the band, so 15% either way keeps every corner near 35 ns or less. The tail decays with a time constant of 150 to 190 ns, so a tail a little above 5% costs some tens of ns rather than failing the 200 ns row outright. At any one capacitor the tail spreads by about 6% over the corners, which is as much as a fixed capacitor can cancel inside a 5% band. Removing the cause needs the driver reference's drain at the same voltage disabled and enabled. On copies of the deck without the capacitor, an NMOS diode (80 fingers of 5 um) in series with the driver's disable shunt held that drain at 0.55 to 0.81 V while disabled, and the tail still ran from -8.3% at ff_cold to -1.7% at ss_hot, no narrower a spread, because the diode's own voltage moves with corner and the DAC drains still step. A cascode on the reference was not tried.

The startup bench reads the disabled supply current as 2.58 mA at tt, 2.58 mA at ss_hot, 2.55 mA at ss_cold, 2.61 mA at ff_cold and 2.60 mA at ff_hot, and the quiescent supply current at tt as 25.27 mA (extracted core, 0.8 pF).

The driver reference then went to 200 and then 184 fingers (driver attempts 9 and 10 in doc/attempts.md), with the capacitor left at 0.8 pF. With 200 fingers the startup bench on the extracted core settled in 18.0 to 29.7 ns over the five corners (sign-off run of 2026-12-20). The margin work cut it to 164 fingers (attempt 16 in doc/attempts.md), and the figures of the committed design are in the README.

### Driver pull-up

The driver's pull-up mirrors the gate line with 44 fingers of 5 um by 1 um, while the master uses the 10 um by 2 um unit. From the operating point of the startup deck with en high (extracted core, trimmed code) it gives 157 uA at tt and 137 uA at ss_cold, against 169 uA for an exact copy of the master. At ss_cold it has only 0.10 V across it and sits below its saturation voltage. The follower still carries 127 uA at tt and 110 uA at ss_cold, so the base line stays stiff. With the master's unit (44 fingers of 10 um by 2 um) the figures were 166 uA and 149 uA, but that puts four times the gate area and twice the overlap width on the gate line, whose recovery sets the start-up. We kept the 5 um by 1 um unit. The switch in series drops 27 mV at tt and 22 mV at ss_cold.

## Logic test

The truth-table deck, the logic bench and the equivalence check of bias_ctrl are in doc/notes/logic.md.
Before the selects followed trim alone, tests/cases/bias_ctrl_truth.sp read 16 with sel[0] and sel[1]
swapped, 64 with sel[2] and selb[2] swapped, 128 with en not inverted, 32 with shunt not inverted and
16 with drv_off left open on copies of the old bias_ctrl, and 0 with shunt and drv_off swapped.

## Open points

- The top level returns the emitters through 2.26 nH, which is 2.26 ohm, while the replica rsil copies 0.75 ohm. On a copy with 2.26 ohm emitter resistors the nominal code at tt moves to 9 and code 15 reaches only 16% above nominal. With the rsil at w=2u l=5.2u (22.5 ohm) the nominal code returns to 6 and the range to -18% and +31%.
- idrv falls to 580 uA at ss_cold because the Nx=1 stand-in diode sits at 0.91 V and leaves the branch 0.17 V.
- No mismatch run was made here.
- Code 15 takes the bias, replica and DAC above the 1.4 mA budget (1.46 mA), although the nominal code stays well inside it.

## Listed misses

- tests/cases/bias_ctrl_truth.sp cannot tell shunt from drv_off, because both are NOT en from identical inv_2 cells. Swapping the two outputs leaves bias_ctrl_failures at 0. The other swaps and inversions tried on a copy (sel[0] with sel[1], sel[2] with selb[2], en not inverted, shunt not inverted, drv_off open) gave counts from 16 to 128. The equivalence check of the logic closes this miss (Bias control logic, shunt and drv_off). It shows that swapping shunt and drv_off gives the same cells and connections, so the swapped circuit differs only in instance names and in which estimated wire load (5 fF or 10 fF) sits on which output. No test of function can tell the two apart, and a unit test fails if they stop being interchangeable. The circuit was not changed.
