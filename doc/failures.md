# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix that went in. Figures are from schematic runs at the corner named.

## Amplifier

- **Differential negative input resistance, 16 to 18 GHz (tt).** The neutralization capacitors were first sized from the junction capacitances (6 fF), which under-neutralizes. C_BC of a driver side reads 14.4 fF from Y12 at 24.125 GHz once the ohmic base and collector parts are counted, and 14.4 fF cancels it.
- **Common-mode negative input resistance of the driver, 7 to 19 GHz (tt).** The cross-coupled capacitors add the driver's C_BC in common mode instead of cancelling it, and the load coils gave the common mode no loss. A 4 ohm rsil now feeds the coils' centre tap. It costs about 50 mV of driver headroom, and a run with it shorted went unstable again at ff_cold and ff_hot (17 to 20 GHz).
- **Common-mode input reflection above 1, 3 to 20 GHz (tt, then ff_cold at 3.5 GHz).** The series input capacitors leave the bases almost open to the source's common mode, so the small negative resistance that remained showed at the port. The input coil is now two halves whose centre tap is damped by 25 ohm in series with 3 pF.
- **Common-mode oscillation near 100 GHz (ff_cold).** The base-loop inductance of each half and the emitter tap capacitors make the pair a Colpitts oscillator in common mode. The 1 to 60 GHz stability factors read above 1 while a kicked transient grew to 0.47 V peak to peak. A resistor in series with each half's bypass fixed the small-signal case at 4 ohm (stable at 40 pH, twice the estimated loop), and the drive bench then showed the mode locked to the fourth harmonic at ff_cold, with the collector reaching 2.07 V. It is now 8 ohm, and the collector peak at the same drive fell to 1.72 V.
- **Trim centred on code 9 instead of 6 (tt).** The top level used a 2.26 nH emitter coil while the replica emitter resistors copied 0.75 ohm, so the replica missed 1.5 ohm of the output path. The emitter coil is now 1 nH and each replica resistor 10 ohm, which puts the nominal code at 5 or 6.

## Bias and trim

- **Bit gates lagged the gate line by about 100 ns after enable (ss_cold).** The switch PMOS, with its body at vdd, sat at threshold when the gate line was at 0.55 V. Its well is now tied to its own bit gate, and the switches scale with the bit, which brought settling to 78 ns in the block run.
- **Iq drift of -7.1% at ss_cold with L = 0.5 um DAC devices.** Output conductance at 0.19 V across the DAC. L = 1 um gives -4.7%.
- **Gate line kicked at enable.** The replica node stepped from 0.05 to 0.85 V through the shunt. A diode-connected NMOS in series with the shunt now holds the replica node at 0.4 to 0.6 V while disabled.
- **92 uA through the pair while disabled (ss_hot).** The first clamp diode (100 um) held the replica node too high. It is 200 um wide and leaves 20 uA.

## Benches and measurements

- **Settling read -2 ns.** In an ngspice control block `>` inside `let` is output redirection, so the comparison wrote a file named 0.05. The startup bench uses `gt`.
- **Drive staircase ran with no input.** `ac_gain[0]` indexes a scalar, and `$pin_$index` does not expand, so every amplitude was left at zero. The deck keeps the levels in a list variable.
- **PAE read 2.46% instead of 10.98% in a known-answer test.** Tcl divided the integer 6 by 10 as integers in the post script. Fixed, and a test covers it.
- **Gain deviation without abs.** A case whose 0 dBm gain lies below the AC gain now covers it.
- **Coil test counted across plots.** `let failures = failures + 1` after a new analysis split the count. The count is carried in a `set` variable.
- **Step-length script found no summary of its long run.** `signoff sim` labels a run with a changed parameter as `drive tt tstep=24n:`, and the script looked only for `drive tt:`. The pattern now takes any condition after the corner.
- **Drive self-check failed in the sign-off run (tt, ss_hot, ss_cold).** The configuration set `method=gear` for every run, and gear's numerical damping put the small-signal step 0.05 to 0.09 dB below AC gain. The benches run with trapezoidal integration, which gives 0.03 dB or less, and the start-up and trim runs stayed clean without gear.

## Core layout

- **Generated devices lost their contacts.** A helper procedure of layout/core.tcl was named `port`, which hid Magic's own `port` command that the kit's device generators call. The procedures were renamed.
- **Three pull-up PMOS were missing.** `magic::gencell` returns no new cell when the parameters repeat. The script keeps a cache of generated cells keyed by their parameters.
- **Every sel and selb track was shorted.** `lsearch` took `sel[0]` as a glob pattern. The script uses `lsearch -exact`.
- **Bit switches placed 0.5 um low, with a Metal2 notch.** Tcl divided an integer width by 2 as integers. The script divides by 2.0.
- **npn13G2 collectors and resistor ends open in LVS.** Magic's extraction dropped a Via1 stacked on an npn13G2 collector contact or a resistor head. Each now leaves on a Metal1 tab to a Via1 of its own, and the resistors are generated with `vias 0`.
- **Cnt.c at the ends of taps.** Magic places contacts on a fixed 0.34 um grid anywhere inside a contact area. Diffusion and Metal1 are drawn 0.1 um beyond the contact area.
- **M1.b, M2.b, TM1.b and TV1.d.** Gate contacts of the multi-finger NMOS were joined (`conn_gates 1`), the small MOS got their own Via1 (`viagate 0`), and the TopMetal1 pads grew to 3 um.
- **The dac bench was refused.** `signoff run` requires a deck to take its supply from `{vdd}`. The supplies are written `{trimming ? 1.2 : vdd}` as in the trim search.
- **Extracted netlist too slow.** The netlist that signoff extracts keeps 908 separate PMOS units, and the dac bench took 13 minutes for 20 samples on two cores. layout/merge.py merges parallel MOS units into one instance with m, and signoff simulates that netlist through `extracted` (100 dac runs in 150 to 190 s on two cores). The npn13G2 devices stay separate, so each keeps its own mismatch draw.
- **M2.d at the steering switches' gates.** The 10 um switches are the tallest devices of their row, so their gate tracks sit 0.75 um above them and the Metal2 from each gate's Via1 up to its track fell under the minimum area. The Metal2 now starts 0.35 um above the device.
- **LU.b at the master sink's stack.** The reference row's only substrate tie was the strip under its tracks, 8.2 um below the devices, so the upper 8.2 um of its two 20 um NMOS (the sink's upper half and its common-gate device) lay up to 28.2 um from a tie. The kit's deck did not report it, because it passes a region of N+ Activ once any part of it is in reach. Each NMOS wider than 10 um now has a tap column to vss at its left, as each PMOS has its well tap, and layout/latchup.py checks every part of N+ Activ when `make gds` draws the core.

## Second cut

- **Start-up read against an unsettled value.** The startup bench took its final current as the average from 140 to 150 ns, which was still on the tail, and read 50 ns at ss_cold where the current settled at 165 ns. Its quiescent supply figure was low for the same reason (25.05 mA at tt against 25.27 mA at the operating point). The bench now settles against the operating point with en high, runs to 300 ns and takes the supply current from that operating point.
- **The 10 um by 2 um PMOS unit slowed start-up to 187 ns at ff_cold (schematic).** At enable the DAC and driver reference drains rise and lift the gate line through their overlap capacitance, and only the 50 uA reference pulls it back. A cap_cmim from the shunt line, which falls by vdd at the same moment, returns the charge.
- **The common-mode kick figure was the supply wire.** The 0.3 nH bench wire rang against lossless decoupling near 6.6 GHz. Each supply now has a series rsil and cap_cmim beside its decoupling (13.4 ohm and 8 pF on vdd, 19 ohm and 4 pF on vcc_pa), and the vcc_pa ring at ff_cold fell from 0.63 to 0.71 late over early to at most 0.017.
- **Follower mirror starved at ss_hot (driver attempt 4).** An rppd pull-up for the driver's base line gave 87 uA at ss_hot against 85 uA of base current, so the follower turned off, the base line sagged and the DC current stopped rising with drive. The pull-up is now mirrored off the master's gate line.
- **Driver overshoot at enable.** The base line overshot when enabled, and the driver reached 34 mA a side at ff_cold in a bias run. The mirror collector and the base line are both held low while disabled.
- **Common-mode input reflection above 1 near 18 GHz with the larger driver (ff_cold).** mu_cc read -1.12. The input coil's centre-tap damping went from 25 to 10 ohm, which holds the common-mode reflection at 0.976 at most with ten emitters a side.
- **One trim reading failed to converge (tt, sample 19, code 15).** The driver pair stopped the operating point with "timestep too small" while the follower was the only path between the base line and the mirror collector. A 100 kohm rppd between them gives the solver a path, for 0.6% more driver current.
- **The gate-line capacitor was sized for the wrong reference.** It was tuned on the schematic with a 280-finger driver reference whose drain stepped by 0.95 V at enable, and on the extracted core start-up took 152 ns at tt. With the follower mirror the reference drain moves about 0.28 V, and the capacitor was tuned again on the extracted core to 0.8 pF.

## Logic, flow and resistors

- **Floorplan stopped with PDN-0185.** The stock grid's TopMetal straps refused a core 16.4 um wide, and then one 52.9 um wide. The flow now gives the die and core areas, with a 61 um core.
- **One routing violation that would not clear.** With a 17.5 um margin between die and core, the detailed router kept a Metal3 spacing violation between VDD and the selb[3] pin where the outer ring ends 1 um from the die edge. A 20 um margin routes clean.
- **Yosys could not read the kit's cell models.** Both read_verilog and read_slang refuse their `ifnone` edge-sensitive paths. The equivalence check writes a run-time copy of the cells it uses without their specify blocks.
- **Yosys dropped the circuit's netlist in the comparison.** `flatten` after reading both netlists removed the one without a top attribute. The check clears the attribute and lets the miter flatten.
- **Bus bits as escaped names.** The SPICE-to-Verilog converter first wrote `sel[0]` as an escaped identifier, which Yosys took as an undeclared wire. It now writes bus bits.
- **Load-coil centre-tap resistor over the contact current rule.** The single 6.2 um by 0.5 um rsil carried 16 to 19 mA against 5.4 mA for its 18 contacts an end. One 24 um wide device of the same typical resistance read higher at ss_hot and put compression at 1.013 dB. Four strings of four of the original device keep the resistance at every corner and allow 21.6 mA.
- **Study deck could not read resistor currents.** `@n.xdut.$name.nr1[ibody]` took `.nr1[ibody]` into the variable's name. The deck writes `{$name}`.
- **Plot colours merged in the legends.** A 64-colour palette turned red into orange and green into grey. The plots use a 256-colour palette.
- **Reset test with the selects on trim alone.** The bench held en low with unknown trim inputs and expected every select known, which cannot hold once the selects follow trim. It now checks only the outputs that the driven pins fix, through power-up and every mix of 0, 1, x and z on the pins.

## Model

- **Model missed 10% at ff_cold (11.0%).** The output-stage block's driver stand-in (3.9 kohm and 26 fF a side) left the common mode almost undamped, and the pair's base-loop mode rang near 110 GHz, 33 dB above the whole amplifier's. The stand-in now takes the driver's own output admittance from the driver block, differential at 24.125 GHz and common mode at 48.25 GHz, and the worst error is 0.86%.
- **Stand-in capacitance lost in AC.** A B-source written with ddt() is dropped by ngspice's AC analysis, so the output stage's small-signal transimpedance missed the stand-in's capacitance. The stand-in drives real capacitors on auxiliary nodes.
- **Hand-over check failed on a fault copy.** ngspice echoes six digits, and a relative tolerance of 1e-6 with NumPy's default absolute tolerance both refused good values and hid small errors. The check uses 1e-5 relative and no absolute tolerance.
- **OpenVAF refused the port names output and ground,** which are keywords. The ports are response and common.
- **A measure window past the end of the transient read 0 without an error.** The bench now fails on an empty window.
- **Block decks could not resolve l_load.** The coil and loop values are parameters of circuits/diabec.sp, which every block deck now includes.

## Bias settling

Figures are from the settle bench on the schematic core at the corner named.

- **Gate line moved only by the pin's 50 uA.** After en was low for 5 ns Iq took 276 ns to come back within 5% (tt), and after a power-up with en tied high 560 ns. The master now sinks 500 uA from an NMOS reference that copies the pin current, and en recovery takes 17 ns.
- **NMOS reference 5.6% high (tt).** The reference diode's drain sat at 0.46 V and the master sink's at 0.72 V, and a simple NMOS pair at L = 2 um gave 534 uA for 506 uA. The pilot and the NMOS reference are self-cascodes, which hold the copies within 1%.
- **Pilot held by capacitors to vss.** They were meant to start the pilot near its operating point, but a vdd step then left it 0.14 V off and Iq 30% low for 100 ns. They were removed.
- **Bit drain dumped its charge into the replica.** With one drain switch a bit, the drain of an off bit floats to vdd, and a slow sweep of trim[3] lifted Iq 12% above the higher code when the switch closed. Each bit is now steered between the replica and parked diodes.
- **Both switches off at mid-level.** sel taken from selb through an inverter left both switches of a bit off for a few ns, and the sweep read 2.2% outside the codes. sel and selb come from an AND and a NOR on the trim pin, which overlap.
- **Replica fed the parked diodes.** While both switches conducted, the parked diodes, up to 60 mV below the replica, drew current out of it, and the sweep read 2.4 to 3.5% below the lower code. Each parked path drops 0.1 V in a resistor, and the sweep reads 0.14 to 0.28%.
- **Replica self-heating on a fast code step.** A bit switched over in 2 ns lifted Iq 1.1% above the higher code's settled value for some ns. 50 kohm gate resistors spread the switch-over across about 15 ns.
- **Top bench too long for CI at 80 ns.** Read from power-up with the tone on, the bias needs about 75 ns at ff_hot to move less than 1% in 5 ns, and at 80 ns the runs at ff_cold, ff_hot and ss_cold passed the bench's 20 minutes on a loaded machine. A tone that came on at 50 ns, with the solver's own steps before it, took as long (1014 to 1079 CPU s), because the solver then took steps well under 2 ps. The bench ends at 75 ns with 2 ps steps and a 40-minute limit.
- **Power-up pull-down overshot.** A PMOS that pulled the gate line down while a sense unit carried less than 70% of its share took Iq to twice and the driver to 3.3 times their settled values at ff_hot, because the pilot was still low and its reference high. Without it the line comes down as fast, on the NMOS reference alone.
- **Pin behind a common-gate NMOS.** It was meant to keep the pin's 2 pF off the pilot, but it sat in triode at ss_cold and changed no settling time by more than a few ns. It was removed.
- **Sweep bench indexed a scalar.** `band_low[0]` failed on a scalar in ngspice's control language, and every sweep run stopped. The bench uses the scalars.
- **signoff refused the window parameter.** A deck must use a parameter set by `--at` as `{name}` itself, and the settle bench used `window` only inside an expression. It is copied to `span` first.

## Reference pin

- **Pin kicked by the sink's gate charge.** With the pin on the sink's self-cascode, the gate line's swing at power-up reached the pin through the upper half's gate and lifted it from 0.61 to 0.90 V at 2 pF. At 100 pF the pin took hundreds of ns to return, and Iq stood 2.1% high 500 ns after power-up (tt, schematic). A common-gate device now holds the self-cascode's drain, and the pin feeds nref through 4 kohm.
- **Cascode gate too slow to charge.** A 5 uA copy of the pin current charged the 800 um2 gate of the first common-gate device, so the sink stayed off and Iq was at 82% 200 ns after power-up. The copy now runs at 20 uA into a 200 um by 1 um device.
- **Capacitor on nref.** 5 pF meant to soak up the sink's gate charge slowed the power-up from 70 to 85 ns at tt. It was removed.
- **Capacitor from vdd to vcas.** It sped the power-up by 15 ns but made each vdd step pull vcas with it, and the step down took 22 ns against 13 ns. It was removed before the layout took it.
- **Settled values from ngspice's fallback.** At ss_cold and ff_cold the settle bench's own operating point failed to converge, and ngspice silently fell back to a transient operating point from the sources' values at time zero. For a supply step that is the starting supply, so the run compared its end with the wrong state and read 200 ns, and for a power-up it is zero supply, so the shares read in the millions. The bench now holds every source at its final value from time zero while it takes its operating points, and stops with an error unless vdd there equals the final supply.
- **Driver overshoot at enable.** The mirror collector wound up to vdd while the base line slewed, and the driver reached 2.2 to 2.5 times its current, taking the vdd current past twice its settled value. An NMOS clamp cut it but took 2.7% of the driver's current, and an npn13G2 diode from idrv to vss now holds the collector one VBE up.
- **Operating point lost with the clamp.** The clamp made ngspice's operating point fail at some trim codes at tt and ff_cold, even with node guesses on the base line. The sign-off's ngspice options then allowed 500 iterations for an operating point (itl1), which took a trim sample at tt from 29 to 46-50 CPU s, a cure at the wrong depth. Two causes were found on a single operating point at code 8 (tt) and code 3 (ff_cold), read as ngspice's notes on gmin stepping: the settle bench's tester mirror sat without current outside event 3, and with those nodes nearly floating Newton, gmin and source stepping all failed and the run fell back to a transient operating point, or failed; and even without the tester, direct Newton failed at every operating point of every bench from the old guesses and each one went through gmin stepping. Newton converged directly from the full solution, and a search that dropped guesses while it still converged left the driver's base line, the driver devices' thermal nodes, pbias and a DAC node. The tester now carries its 50 uA into a 0.8 V dump when it is off the pin, dut.inc guesses the driver's and the core's bias nodes, the driver's thermal nodes and the DAC's nodes from the code's bits, and itl1 is back at its default. A trim sample now takes 8 to 15 CPU s over the corners (`signoff sim` of the trim bench, four samples a corner, extraction, on 9bbe80b), and no operating point of the settle bench fails at any corner (events 0, 3, 8 and 9, extraction, same commit); at ss_hot and ss_cold they still go through dynamic gmin stepping, which completes.
- **Settle rows ran twice.** Rows that named c_iref and rows that did not asked for the same event under two keys, and the first full run simulated 15 runs twice. Every settle row now names c_iref.
- **Power-up window at the row's limit.** A power-up read over the 200 ns row in a 200 ns window would have read exactly 200 ns and passed. Power-up runs now go 100 ns past the window.
- **Planted fault that no row saw.** The 4 kohm with its W and L swapped, and the common-gate device's gate on the pin, both still met every 100 pF row. The planted fault takes the sink's lower gate from the pin in the schematic and the layout. In the whole amplifier the trim search cannot trim it and every run stops with an error, which signoff does not count as catching, so it is aimed at the drawn core's DAC step row, which reads 6.1 to 6.2% with it. A slip that keeps the DC bias can only be seen at 100 pF if it makes the pin follow vdd, because the tester charges the pin before the part powers up. A second planted fault therefore puts a 10 pF capacitor from vdd on the pin, as for a pin referred to vdd: the vdd step rows then read 150 ns, unsettled at the window's end, at 2 and 100 pF (settle bench at tt and ss_cold on 75c91db with the patch applied, extraction).
- **Top bench window moved to 70 ns.** To save CPU time the top bench was run with its window ending at 70 ns, 15 ns of tone in place of 25. At ss_cold the vdd current was still falling under the drive, 29.92 mA in the periods before the window against 28.68 mA in it, and top_settled read 4.34% against 1% (`signoff sim signoff/diabec.toml top --at stop=70n` at the five corners on 75c91db, extraction). The window stays at 80 ns.


## Margin at the band edges

Figures are from the drive bench with the core extracted, on the runs named in doc/attempts.md.

- **Compression over the row at the upper band edge.** At ss_hot at 24.25 GHz compression read 1.040 dB and gain deviation 0.458 dB, while the locked row at 24.125 GHz read 0.994 dB. The driver's collector tank resonated below the band with wcs capacitors, and the output pair's charge under drive pulled it lower still. The tap ratio of the interstage was lowered, the damping coil returned 42 mV to the collectors and the base feeds were shortened (attempts 12 to 16), and rows at both band edges hold the limits at the slow corners and ff_hot.
- **Load coil tuning alone.** A load coil of 0.19 nH in place of 0.2 nH brought ss_hot to 0.92 dB at 24.25 GHz, but ff_hot then expanded to a gain deviation of 0.52 dB at 24.0 GHz, over the 0.5 dB row. The tank's tuning moves the two hot corners in opposite directions, so it was kept only together with a lower loaded Q.
- **Drive bench at 1 ps steps.** To halve the drive bench's time, its fixed step was raised from 0.5 to 1 ps. The small-signal step then read 0.071 dB under the AC gain at ss_hot, past the bench's own 0.05 dB self-check, and the run stopped. The step stays at 0.5 ps.
- **Emitter source overstated.** The interstage's comment gave the emitters a source of five to seven times their resistance. An AC run that drives the emitters and separates the core's own current read 1.9 to 4.6 times over the corners, differential, 23.75 to 24.5 GHz. With the lower tap ratio it reads 3.0 to 9.0 times, least at ff_hot, and the comment gives that.
- **Driver overshoot after a supply dip with shorter feeds.** With 370 ohm base feeds (attempt 14) the whole sign-off run of 761d864 failed one row: after vdd dipped to 0.7 V for 20 ns the driver reached 2.16 times its current (8.6 mA a device) and the vdd current 2.08 times its settled value at ff_cold, against the own row's 2. The feeds deliver the base line's charge faster as vdd returns, and the 164-finger reference lowers the settled current that the peak is read against. A larger mirror capacitor (2 x 0.75 pF) made it 2.20 and a smaller one (2 x 0.3 pF) 1.98, and 430 ohm feeds read 1.95 (settle bench, event 8, ff_cold, extraction). The feeds went back to 500 ohm, which reads 1.77.
