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
