Design review
=============

Before design work the plan went to reviewers who had no part in it and worked only from
the specification and the plan. A second review of the plan added four cases (R1 to R4). Each row
below gives the failing case as the review put it, the fix that the design carries, the run that
covers it and the result of that run. The results in this first table are from the schematic of the
first cut. The review of the first cut (C1 to C7) and the review of the plan change (P1 to P6) follow
in tables of their own, with results from the second cut.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 14 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - DR1
     - serious
     - A series coil resistance of 2 pi f0 L / 15 also acts at DC, so the replica misses an emitter drop of 18 to 24 mV and no code reaches nominal Iq.
     - Coils carry 1 ohm per nH at DC and their Q from a series R-L ladder. Each replica device has a 10 ohm rsil, ten times the 1 nH emitter coil.
     - trim bench, every corner
     - Nominal code 5 or 6 at every corner, trimmed Iq within 6.2% of nominal (ss_cold) over 100 samples.
   * - DR2
     - serious
     - A 3.5% LSB with two replica devices gives a step above 4% for a ratio error beyond +14%, and code 15 cannot reach parts 20% low.
     - Four replica and twenty pair devices, fixed part 81%, LSB 3.2% of nominal.
     - trim bench, 20 samples at every corner
     - Largest step 3.76% and least range margin 6.6% (ff_cold) over 100 samples. Untrimmed spread -6.6% to +15.7%.
   * - DR3
     - serious
     - Every reset returns the corner's temperature and supplies, so a search that sets 27 C once reads later codes at the corner.
     - The search sets ``option temp=27`` and the trim supply switch after every reset, clears old results before each reading, and logs temperature and both supplies.
     - trim bench log, deck tests of the in-deck search on a resistor ladder
     - The 20 samples at ss_hot and ss_cold (same process) read the same 27 C sweep and pick the same codes. The deck tests pick code 3 and code 8, and codes 9, 6 and 13 when the temperature or supply setting is removed.
   * - DR4
     - serious
     - Keeping the nearer of the last two codes tried can return a code a full LSB off, and a NaN reading ends at code 15.
     - After the bit decisions c and c + 1 are read and the nearer kept. Readings that are missing, not finite or outside 50% to 170% of nominal stop the search.
     - trim/test_trim.py
     - 83 tests pass.
   * - DR5
     - serious
     - With the DAC gates switched off by enable, the reference needs about 250 ns to recharge the gate line.
     - The gates stay biased, enable acts through an NMOS shunt and clamp diode at the replica node.
     - startup bench, every corner
     - Settles in 36 to 71 ns (ff_cold worst).
   * - DR6
     - serious
     - A 4 mA class-A driver side saturates near the 1.4 mW the output emitters need at ss_hot.
     - The driver runs at 2 x 8 mA, and the interstage current gain was lowered to 1.9 to keep the driver's collector swing inside 1.08 V.
     - drive bench compression at ss_hot
     - Compression 1.56 dB at ss_hot against 1.0 dB. Open, three attempts in doc/attempts.md.
   * - DR7
     - serious
     - Constant-current bias loses about 6 dB of gain from tt to ss_hot.
     - Gain was budgeted from ss_hot up.
     - sparam bench gain and mu at every corner
     - Gain 19.1 dB at ss_hot to 29.0 dB at ff_cold, mu at least 1.008.
   * - DR8
     - serious
     - An interstage that shows only a few ohms to the emitters lets clamping expand the gain.
     - A cap_cmim at each emitter turns the L-match into a tapped-capacitor match.
     - drive bench gain deviation and current ratio at every corner
     - Current ratio 56% to 57% at every corner. Gain deviation 0.67 dB at ss_hot and 0.51 dB at ss_cold, open (driver limit, not expansion).
   * - DR9
     - serious
     - Integration error in the transient reads as compression.
     - The drive bench fails when its small-signal step differs from AC gain by more than 0.05 dB.
     - drive bench step1_error_db
     - Step 1 within 0.03 dB of AC gain at every corner.
   * - DR10
     - medium
     - A base feed of 500 ohm or more drifts Iq by 7% to 18% over temperature.
     - 50 ohm feed per half, and 500 ohm in each replica base so that the replica copies the base-current drop.
     - trim bench at every corner
     - Trimmed Iq within 6.2% at every corner.
   * - DR11
     - medium
     - A staircase that stops at -2 dBm extrapolates, and a VCE maximum over the whole transient includes the step above 6 dBm.
     - The staircase is set from the AC gain to end 4 dB past 6 dBm output, the post script fails when 0 or 6 dBm is not bracketed, and peaks stop at the 6 dBm point.
     - tests/test_drive_post.tcl
     - 21 tests pass.
   * - DR12
     - medium
     - A differential mu cannot see a common-mode oscillation.
     - mu_min is the lesser of the differential and common-mode mu, the common mode terminated in 12.5 ohm as the two 25 ohm source halves terminate it.
     - sparam bench at every corner
     - mu at least 1.008, set by the lossless limit near 1 GHz.
   * - DR13
     - minor
     - Faults on trim rows would rerun 100 samples.
     - The planted fault aims at the sparam bench. One drive run was timed before the step length was fixed.
     - CI wall time
     - CI took 12 min 22 s on a clean clone. The drive run was timed at about 5 CPU minutes a corner with 6 ns steps. With the drawn core, the model, the logic and its flow, CI took 25 min 36 s on a clean clone of commit aff557c. The model fault aims at the fit bench (500 CPU seconds over five corners) and the logic fault at the logic bench, and the three faults of the whole amplifier took 257 s.
   * - DR14
     - minor
     - The class-A driver takes about half the DC power at 0 dBm, so PAE there is 3.5% to 4.2%.
     - None. The 4% row is a stretch row.
     - drive bench pae_0dbm_pct
     - 2.8% at tt, printed and not gating.
   * - DR15
     - minor
     - An input coil or rsil drawn to vss would short the driver's base bias.
     - The input coil runs across the bases, and its centre-tap damping is AC coupled.
     - driver operating point in the sparam bench log
     - Driver at VBE 0.86 V and VCE 1.15 V at tt.
   * - DR16
     - minor
     - A sinusoidal estimate put the clamp ratio at 60% to 63% for 3 mA a side.
     - Nominal Iq of 2.75 mA a side, set from the output-stage block run.
     - drive bench current_ratio_pct
     - 56.8% at tt with 2.96 mA a side.
   * - R1
     - serious
     - The L-match shows the emitters a low source impedance, so pure voltage drive of the junction would expand about 3 dB at 0 dBm.
     - A cap_cmim at each emitter. The source seen from the emitters rose from a few ohms to about 70 ohm at tt, five to seven times the pair's 13 ohm. The output stage alone with an ideal Norton drive showed no expansion at tt for any source from 10 ohm up, so the 3 dB did not appear at tt, and expansion does appear at the hot corners.
     - output-stage block study, drive bench
     - Output stage alone flat within 0.15 dB at tt. In the whole amplifier the fast hot corner expands by up to 0.29 dB, within the flatness row.
   * - R2
     - serious
     - Base-loop inductance of the pair is in no bench, so mu can pass while the silicon oscillates.
     - Each half has its own base net and bypass return pin on the core, returned to vss through an estimated 20 pH at the top level in every bench. It exposed a common-mode oscillation near 100 GHz, damped by a resistor in series with each bypass.
     - kicked transient at every corner, drive bench
     - No growing oscillation after a kick at any corner with 20 pH, nor at ff_cold with 40 pH. Collector peak at 6 dBm, ff_cold, 1.61 V.
   * - R3
     - serious
     - A reading window of 150% rejects good parts whose ratio is more than 16% high.
     - The window is 50% to 170% in trim.py and in the in-deck search.
     - trim/test_trim.py (ratio +23% trims)
     - The +23% part trims.
   * - R4
     - serious
     - A parallel loss resistor makes coil Q fall to 6.5 at 60 GHz and flatters mu.
     - Series R-L ladder, Q 15.0 at 24.125 GHz rising to 21.2 at 60 GHz, 1 ohm per nH at DC.
     - tests/cases/coil_q.sp
     - coil_failures = 0.


Review of the first cut
-----------------------

The first cut was read as netlists, benches and logs, and its sign-off run was repeated. Unless a row
says otherwise, each result below is from ``signoff run signoff/diabec.toml`` in ``.ci/run`` on a clean
clone of 2026-12-20 on the second cut, with the core simulated as extracted (merged Magic extraction) and every other block as
its schematic, or from ``signoff run signoff/core.toml`` for the drawn core alone.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 14 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - C1
     - serious
     - Compression 1.56 dB at ss_hot and gain deviation 0.67 dB, with a driver reference that had 0.13 V across it at ss_cold.
     - The compression at 6 dBm was split into input, transconductance, collector, interstage and output-stage shares before any change. A PMOS follower holds the driver mirror's collector near 0.4 V, so the reference keeps 0.6 V or more. The collector load went from 58 to 64 ohm, and each driver side has ten emitters (two npn13G2 of Nx=5) on a 1:10 mirror with 500 ohm base feeds.
     - driver study split at ss_hot and ss_cold, attempts 4 to 9 in doc/attempts.md, drive bench at every corner
     - Compression 0.9998 dB at ss_hot, met by 0.0002 dB, which is inside the bench's 0.05 dB self-check. Gain deviation 0.44 dB at ss_hot, met. The plan's targets of 0.8 and 0.4 dB were not reached.
   * - C2
     - serious
     - No bench reported the emitter current, VCE or VCB at the -2 dBm function drive, nor the peak emitter current up to 6 dBm.
     - The drive bench prints ie_peak_ma and the top bench vce_peak_v, vcb_peak_v, output_instance_ma and driver_instance_ma, each held in a row of the project's own against ICMAX (3.5 mA an emitter) and BVcbo (3.8 V).
     - drive and top benches, every corner
     - Peak emitter current 2.81 mA (ss_hot), VCB 1.83 V (ff_hot), output instance 2.72 mA and driver instance 10.7 mA of 17.5 (ff_cold). VCE at the function drive reaches 2.49 V at ff_cold, printed as a stretch row because the specification bounds VCE up to 6 dBm only.
   * - C3
     - medium
     - The common-mode kick figure was the 6.6 GHz ring of the bench's 0.3 nH supply wire against lossless decoupling.
     - Series rsil and cap_cmim beside each supply's decoupling (13.4 ohm and 8 pF on vdd, 19 ohm and 4 pF on vcc_pa).
     - kick bench at 0.3 and 1 nH of supply inductance, row ringing_supply
     - Supply ring 0.0091 late over early at most (ff_hot, 1 nH) against 0.05. Without the damping it read 0.63 to 0.71 at ff_cold (schematic).
   * - C4
     - medium
     - Thin margins that extraction would eat: PAE 8.7%, quiescent supply 25.1 mA, trim step 3.76%.
     - Targets on the schematic left room for extraction.
     - sign-off run with the extracted core
     - PAE 9.10% and quiescent supply 24.06 mA at tt, trim step 3.69%, all met, and the plan's targets of 9% and 25 mA are met too.
   * - C5
     - medium
     - The 8 ohm base damping was sized on an estimated 20 pH, and extraction moves the common-mode mode near 100 GHz.
     - The loop was estimated again from the drawn base line (60 um of Metal3 fed at its centre) and bypass bank at 15 pH (13 to 20 pH), and the kick rows run at 15 and 30 pH.
     - kick bench on the extracted core, both loop values and both supply inductances
     - Common-mode growth 1.1e-4 and differential growth 6.0e-5 at most.
   * - C6
     - minor
     - The plan's tables did not describe the built design.
     - The plan carries the fix.
     - none needed
     - None.
   * - C7
     - minor
     - The block studies copied the top level's coil and loop values.
     - The coil, loop and transformer values are global parameters of circuits/diabec.sp, which the studies include.
     - reading the decks
     - study_driver, study_output_stage and study_output_match take them from diabec.sp.

Review of the plan change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 14 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - P1
     - serious
     - The core's PMOS array extracts as hundreds of separate devices, which would make one extracted drive run last more than 30 minutes.
     - layout/merge.py merges parallel MOS units of Magic's extraction into one instance with m, and signoff simulates that netlist through its extracted key. The npn13G2 devices stay separate for their mismatch.
     - one drive run at tt, extracted against schematic, one thread
     - 291 s extracted against 273 s schematic (1.07 times). The unmerged netlist had 908 PMOS instances and took 13 minutes for 20 dac samples on two cores, against 150 to 190 s for 100 merged. The fitted parameters are printed by the fit bench, whose model gain row catches the interstage fault, and the model bench took 1033 CPU seconds over five corners.
   * - P2
     - serious
     - A DC current that rises with drive cannot close compression alone.
     - Taken last, after the split showed 0.70 dB of transconductance compression at ss_hot with the collector knee removed. Expansion at 3 dBm was watched at every corner.
     - driver study split, drive bench gain_deviation_db
     - Attempt 9 (500 ohm feeds) gained 0.11 dB at ss_hot on the schematic. Gain deviation at most 0.44 dB (ss_hot).
   * - P3
     - medium
     - With 0.19 V across the DAC at ss_cold, Iq after trim was 6.2%.
     - The PMOS unit of master, DAC and driver reference went from 5 um by 1 um to 10 um by 2 um at the same W/L.
     - trim bench at every corner, 20 samples
     - Iq after trim 4.51% at most (ss_cold), step 3.69% at most (ff_hot). 20 um by 4 um gave 3.58% at ss_cold but 4.19% at ff_cold (schematic), for four times the area.
   * - P4
     - medium
     - A driver instance whose current rises with drive may reach ICMAX at the function drive.
     - The top bench reads one driver instance, held against ICMAX times Nx.
     - top bench, every corner
     - 10.7 mA at ff_cold against 17.5 mA for Nx = 5.
   * - P5
     - minor
     - A 3.6% step target needs about a 3.0% LSB.
     - Target 3.8%, LSB left at 3.25%.
     - trim and dac benches
     - Trim step 3.69% (ff_hot), dac step 3.50% on the drawn core alone.
   * - P6
     - minor
     - The disabled supply current was taken from an early study.
     - The startup bench prints disabled_ma with en low.
     - startup bench, every corner
     - 2.30 to 2.35 mA.

Review of the second cut
------------------------

The second cut was read as netlists, benches and logs, its sign-off run was repeated, and the
amplifier was run outside the locked conditions. Its ten findings are S1 to S10. The four on the
bias (S3 to S6) are answered below, each with the sign-off run on the extracted core named in the
README of their time (``.ci/run`` on a clean clone of da9504a). S1, S2 and S7 to S10 are answered
with run V (``.ci/run`` on a clean clone of d6a5b3b,
extraction) and the runs named in doc/attempts.md, Margin across the band and the corners.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 14 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - S3
     - serious
     - The gate line of about 85 pF was moved only by the pin's 50 uA, so Iq took 276 and 288 ns to come back within 5% after en was low for 5 and 50 ns (tt), and 560 to 646 ns after a power-up with en tied high and iref drawn by a transistor sink.
     - The pin current sets a small pilot line, which is copied into an NMOS reference, and the master sinks ten times the pin current at the unit's density, so every mirror ratio holds. All pilot and reference devices are self-cascodes. The same 500 uA sink (several times that while the pilot comes up) brings the line down from vdd at power-up. The DAC bits are switched by trim alone, and en acts through the replica and driver shunts only.
     - settle bench, events 1, 2 and 3, every corner, own rows settle_enable_short, settle_enable_long and settle_powerup
     - 14.2 to 21.8 ns (en, 5 ns), 18.8 to 42.3 ns (en, 50 ns) and 55.0 to 95.9 ns (power-up) over the corners. Before the change the bench read 222 to 306, 262 to 304 and 478 to 646 ns (doc/attempts.md).
   * - S4
     - serious
     - A 2 ns pulse on trim[3] left Iq 17% low for 197 ns, and trim[3] at 0.60 V took Iq from 6.05 to 1.80 mA, because a bit's pull-up and its transmission gate conducted together and the 13 pF MSB gate dumped onto the line.
     - Every DAC gate stays on the gate line. Each bit's current is steered at the drain, to the replica or to two parked npn13G2 diodes, by a pair of PMOS switches whose selects come from an AND and a NOR on the trim pin, so they overlap at any mid-level. 50 kohm gate resistors spread a switch-over across about 15 ns, and 0.1 V in each parked path keeps the replica from feeding the parked side while both switches conduct.
     - settle bench, events 6 and 7, every corner, own rows settle_trim_pulse and trim_sweep; planted fault sel_from_selb
     - The trim pulse leaves both currents within 5% throughout (0 ns at every corner). The sweep leaves the range between the two codes by 0.12 to 0.25% of nominal. Before the change the pulse settled in 145 to 221 ns and the sweep fell 14.6 to 23.3% below the range. The planted fault sel_from_selb is caught.
   * - S5
     - medium
     - A vdd step from 1.32 to 1.08 V in 1 ns at ff_cold left Iq 19% low and within 5% only after 200 ns.
     - As S3.
     - settle bench, events 4 and 5, every corner, own rows settle_supply_down and settle_supply_up
     - Within 5% after 61.5 to 73.9 ns (down) and 53.4 to 66.5 ns (up), against 177 to 187 and 171 to 179 ns before. Iq still dips about 30% at the step, because the gate line is coupled to nodes other than vdd and the pin's capacitance holds the pilot.
   * - S6
     - serious
     - The top bench took its figures 17 ns after enable, on a bias at two to three times its settled value.
     - The top bench runs long enough for the bias to settle under the drive and reads its figures over the last 24 periods. Its post script compares both supply currents over the 24 periods that end 5 ns earlier with the window, and the own row top_settled holds the change at 1%.
     - top bench, every corner, own row top_settled
     - The tone now comes on at 55 ns and the window ends at 80 ns. The row reads 0.10 to 0.34% at four corners and 1.12% at ss_hot, where both supply currents keep rising under the drive after the bias has settled, so it stands in signoff/pending after three attempts (doc/attempts.md, Top bench). The settle bench's power-up as the top bench does it, with no drive, reads 41 to 59 ns on the schematic against 311 to 428 ns before.
   * - S1
     - serious
     - Compression at 6 dBm read 1.048 dB at ss_hot at 24.25 GHz, and gain deviation 0.463 dB, so the row failed at the upper band edge.
     - The damping's DC runs through a 0.1 nH coil (S9), the interstage has a lower tap ratio with 0.195 nH load coils (S8), the input match is retuned, and the driver reference has 164 fingers, which returns quiescent current and PAE (attempts 11 to 17). Shorter base feeds met the 0.8 and 0.4 dB targets but made the driver overshoot after a supply dip, and went back.
     - drive bench at 24.0, 24.125 and 24.25 GHz, own rows compression_band_edges and gain_flatness_band_edges at ss_hot, ss_cold and ff_hot
     - Compression reads 0.790, 0.821 and 0.852 dB at ss_hot at 24.0, 24.125 and 24.25 GHz, and gain deviation 0.388, 0.408 and 0.427 dB; ss_cold reads 0.729 and 0.400 dB at 24.25 GHz and ff_hot -0.467 and 0.349 dB at 24.0 GHz (run V). Every row holds with 0.15 dB of compression to spare, and the targets are missed at ss_hot by up to 0.052 and 0.027 dB (signoff/pending).
   * - S2
     - serious
     - Nothing bounded the driver, whose collectors swing above vdd on an inductive load.
     - The drive bench prints the driver's peak VCE, VCB and device current a step, and the top bench at the function drive. Own rows hold VCE at 1.8 V, VCB at BVcbo (3.8 V) and the device current at 17.5 mA up to 6 dBm, and the function-drive VCE and VCB are stretch rows.
     - drive and top benches at every corner, own rows driver_vce_peak, driver_vcb_peak, driver_current_peak, stress_driver_vce and stress_driver_vcb
     - Up to 6 dBm the driver reads 1.41 to 1.67 V of VCE, 0.54 to 0.97 V of VCB and 8.9 to 9.9 mA a device. At the function drive it reads 1.65 to 2.32 V of VCE and 1.12 to 1.84 V of VCB (run V).
   * - S7
     - medium
     - ICMAX was held on the peak up to 6 dBm and on the average at the function drive.
     - The process specification (SG13G2 Process Specification, Rev. 1.2, section 3.1 npn13g2) gives ICMAX as a maximum collector current with no measurement condition and no averaging, so every current row holds it on the peak. The rating bench gives the highest available input power at which every stress row holds.
     - top bench, own rows stress_output_current and stress_driver_current; make rating at ff_cold and ff_hot
     - At -2 dBm an output instance peaks at 4.89 to 9.57 mA and a driver device at 16.1 to 32.1 mA (run V), so both rows fail and stand in signoff/pending. The rated input power is in the datasheet and doc/notes/stress.md.
   * - S8
     - serious
     - With only the capacitor corner moved, compression at ss_hot read 0.656 dB with bcs capacitors, 0.725 dB with typical and 1.000 dB with wcs. The interstage and input tuning tipped over at +10% capacitance, as at the upper band edge.
     - The driver's tank sits at a lower loaded Q, with a tap of 258 fF against a series arm of 429 fF and 0.195 nH load coils, so the driver sees 62 to 88 ohm differential over the corners against 105 to 155 ohm, and its reactance varies by 24 ohm over the corners against 66 (AC, 23.75 to 24.5 GHz). The tuning is set between ss_hot with wcs capacitors and ff_hot with bcs capacitors, which pull it in opposite directions (doc/attempts.md, attempts 11 and 13).
     - drive bench at both band edges, own rows compression_band_edges and gain_flatness_band_edges; studies/capacitor_corner.toml
     - On the design of attempt 16 (370 ohm feeds) at 24.25 GHz, ss_hot reads 0.394, 0.517 and 0.728 dB with bcs, typical and wcs capacitors, and at 24.0 GHz ff_hot reads a gain deviation of 0.356, 0.318 and 0.259 dB with bcs, typical and wcs capacitors. The capacitor corner still moves compression at ss_hot by 0.33 dB, so wcs capacitors at 24.25 GHz stay worse off than bcs ones, but every crossing of the two meets the 0.8 and 0.4 dB targets.
   * - S9
     - medium
     - The 2 ohm common-mode damping array sat in the driver's DC path and dropped 42 mV at ss_hot.
     - A 0.1 nH coil from the load coils' centre tap to vdd carries the DC, and from a few GHz up the array alone loads the common mode.
     - drive, sparam and kick benches at every corner
     - The centre tap sits 2 mV under vdd at ss_hot (operating point). The coil alone was worth 0.14 dB of compression at ss_hot at 24.25 GHz (screening, doc/attempts.md, attempt 12). The stability factors do not move and the common-mode input reflection moves by at most 0.006 from 5 to 55 GHz, and the kick rows stay at least twice under their bounds (README).
   * - S10
     - minor
     - The driver study fed the mirror an ideal 1.08 mA, 51% above the core's own reference.
     - benches/study_driver.sp feeds the driver from the core's own reference unless own_reference=0 asks for the ideal one.
     - driver study at ss_hot and ff_hot, 24.125 and 24.25 GHz, and with the capacitor corner moved alone
     - The split is in doc/attempts.md, Margin across the band and the corners, Diagnosis, with the driver at 7.60 mA a side at ss_hot and 8.32 mA at ff_hot on its own reference (0.713 and 0.726 mA).

Review of the bias work
-----------------------

The bias work was read as netlists, benches and logs, and the extracted core was run at the pins' real
conditions: supply sequences, the reference pin's capacitance, supply dips and code steps. Its five
findings are E1 to E5. Each is answered below with the sign-off run named in the README of their time (``.ci/run``
on a clean clone of 374286d, run T, extracted core), and doc/attempts.md, Reference pin, holds the same
events measured on the earlier design before any change.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 14 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - E1
     - serious
     - With 20 pF on iref a power-up at ff_cold took a driver instance to 23.9 mA against the 17.5 mA rule and settled after 179 ns. A vdd step from 1.32 to 1.08 V settled after 229 ns at 20 pF, and with 100 pF Iq was still 47% low after 400 ns. The pilot held the pin at vdd less its VSG, so every vdd move carried the pin's charge.
     - The bench current flows into the pin, through 4 kohm into a self-cascode NMOS diode to vss, so the pin sits at 0.72 to 0.92 V whatever vdd does. The x10 sink is a self-cascode under a common-gate device biased from a copy of the pin current, and a comparator-driven PMOS pulls the line down at power-up. The power-up and both vdd steps run with 100 pF on iref as well as 2 pF.
     - settle bench, events 3, 4 and 5 at 2 and 100 pF, every corner, own rows settle_powerup, settle_supply_down, settle_supply_up and the _100p peak rows; study_reference bench of signoff/core.toml
     - Within 5% after 53.8 to 81.2 ns (power-up), 13.8 to 14.1 ns (vdd down) and 12.0 to 13.3 ns (vdd up) at 2 pF, and 36.4 to 69.0, 12.9 to 13.2 and 11.2 to 12.7 ns at 100 pF. The same bench on the earlier design read 79 to 131, 61 to 74 and 53 to 67 ns at 2 pF, and at 100 pF the step down had not settled after 1000 ns at any corner. A driver device peaks at 7.7 mA in a power-up (7.5 mA at 100 pF), against up to 15.0 mA at 2 pF and 17.2 mA at 100 pF before. The pin moves by less than 0.1 uV from vdd = 1.08 to 1.32 V. A planted 10 pF capacitor from vdd to the pin, which makes it follow vdd again, leaves the vdd steps unsettled at the window's end at 2 and 100 pF, and the vdd step row catches it.
   * - E2
     - medium
     - vdd dipping to 0.7 V for 20 ns with en held high ended in a burst, Iq 1.93 times settled at tt and the driver 2.09 times at ff_cold, settled 52 to 57 ns after vdd returned.
     - A dip event with its row, and the design of E1.
     - settle bench, event 8, every corner, own row settle_dip and the peak rows
     - Within 5% 32.0 to 37.0 ns after the dip ends. During the dip Iq reaches 2.70 times its settled value (ff_hot), a driver device 7.9 mA (ff_cold), and the vdd current 1.74 times settled from 10 ns after the dip starts.
   * - E3
     - medium
     - The settle rows read only the time back within 5%, so the driver's overshoot after en returned (up to 2.47 times) and Iq's swing after a vdd step went unseen, and the 2 ns trim pulse never passed the gate filter while a code step from 7 to 8 took Iq 21% low for 5 ns.
     - Every event prints its largest and least currents against settled. Rows hold the current rule at every instant of every event and the vdd current to twice its settled value from 10 ns after the event. A code step from 7 to 8 and back is an event with its row. The driver's mirror collector is clamped one VBE up, so it no longer winds up while the base line slews.
     - settle bench, every event and corner, own rows event_output_current, event_driver_current, event_supply_current (and _100p) and settle_code_step
     - Every event's peaks are in the README, Bias settling. Over every event at 2 and 100 pF an output instance reaches at most 0.81 mA, a driver device 7.9 mA, and the vdd current 1.74 times settled from 10 ns after the event. After a 5 ns enable pulse the driver peaks at 1.24 to 1.58 times its current, against 1.57 to 2.52 without the clamp. The code step settles 7.2 to 9.0 ns after each edge, with Iq at 0.80 to 0.84 of code 8's value on the step up.
   * - E4
     - medium
     - top_settled read 1.12% at ss_hot because the bias was still coming up after the tone started at 55 ns.
     - The faster power-up of E1 and the driver clamp of E3. The bench keeps its tone at 55 ns and its window at 80 ns.
     - top bench, every corner, own row top_settled
     - 0.12 to 0.41% at every corner, against 1.12% at ss_hot before. A window ending at 70 ns read 4.34% at ss_cold, so the window stays at 80 ns.
   * - E5
     - minor
     - The settle bench's transistor sink drew more than 50 uA, so event 3 trimmed to other codes than the other events.
     - The tester now sources the pin's 50 uA from a 3.3 V supply through a cascode mirror of thick-oxide PMOS, which holds it within 0.01% for the pin anywhere from 0.3 to 1.5 V.
     - settle bench, event 3, the source_ua line of its log
     - The tester draws 50.00 uA at every corner, and event 3 trims to the same code as every other event (5 at tt, ff_cold and ff_hot, 6 at ss_hot and ss_cold). Outside event 3 its current now flows into a 0.8 V dump, because its mirror left without current made the bench's operating points fail.
