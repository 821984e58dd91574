# Trim and drive post-processing

## Trim search

The tester reads the output-stage current (the current into vcc_pa, `-i(vccpa)`) at zero drive, 27 C and 1.2 V on both supplies, and sets the 4-bit code. The same search runs in two places: trim/trim.py is the tester's flow and the trim bench, and benches/trim_search.inc runs it inside the control block of every whole-circuit bench.

1. Codes 0 and 15 are read, and nominal must lie strictly between them.
2. The bits are decided from the MSB. For bit 8, 4, 2 and 1 the code with that bit added is read, and the bit is kept when the reading is at or below nominal.
3. The result c and the code above it are read, and the nearer one to nominal is kept. The bit decisions alone leave c at the highest code at or below nominal, so a part with I(7) = 97.5% and I(8) = 101% would otherwise stay at 7.

Every reading must be a finite number between 50% and 170% of nominal. The upper limit is above 150% because a good part whose ratio is 23% high reads about 159% at code 15. A reading outside the window, a missing or garbled reading, or codes that do not bracket nominal stop the search with an error.

Both versions take every reading after `alterparam code`, `alterparam trimming = 1` and `reset`, then set `option temp=27`. The order matters, because reset returns the deck's own temperature and supplies. One process keeps one mismatch sample across resets. Old plots are destroyed before each `op`, so a failed analysis leaves nothing to read. Temperature, v(vdd), v(vcc_pa) and the current are logged for every reading, and a trim reading that was not taken at 27 C and 1.2 V (within 0.01 C and 1 mV) is an error.

## trim/trim.py

The command bench runs `python3 trim/trim.py --fixture FILE --untrimmed-code 6` from the repository root. It takes the nominal current from the fixture's `.csparam trim_nominal`, the same parameter that the in-deck search reads, unless `--nominal` gives one, and fails when neither does. It writes trim.sp (title, the two $SIGNOFF_HEADER and $SIGNOFF_NETLIST includes, the fixture, `.end`), trim.log and the ngspice transcript trim_ngspice.log into $SIGNOFF_DIR. The fixture must hold no control block and no analysis, because the instrument drives ngspice itself. ngspice runs as the shared library through ctypes in the same process, so the printed CPU time includes the simulations. The library reads .spiceinit only from its working folder and ignores SPICE_USERINIT_DIR, so it is started inside SPICE_USERINIT_DIR when that is set.

| Figure | Definition |
|---|---|
| range_margin_pct | min(I(15) - Inom, Inom - I(0)) / Inom x 100, trim condition |
| step_max_pct | largest abs(I(c+1) - I(c)) / Inom x 100, trim condition |
| spread_pct | (I(untrimmed code) - Inom) / Inom x 100, signed, trim condition |
| trim_code | result of the search, from its own readings |
| iq_error_pct | abs(I - Inom) / Inom x 100 with the trim code at the corner |
| iq_ma | I with the trim code at the corner |
| cpu_s | CPU time of the process |

The corner reading must match the .temp, vdd and vcc_pa of the header. Only these lines go to stdout. Any failure prints one line starting with `Error:` on stderr and exits with 1. An operating point that converged only through ngspice's transient fallback is noted in trim.log and not rejected.

## benches/trim_search.inc

A bench includes the file after its fixture and gives the nominal current as `.csparam trim_nominal = 5.5m`. The included control block runs before the bench's own, ends with `alterparam code = c`, `alterparam trimming = 0` and `reset`, prints `trim_code = c` and leaves `$trim_code` set. Every other variable it sets starts with `trim_`. On an error it prints a line starting with `Error:` and quits with exit code 1.

ngspice treats " $" in an included file as the start of a comment, even inside a control block. Every substitution in the file is therefore written as "$x", ($x) or name=$x, and a bench that copies code from it must keep that form.

## benches/drive_post.tcl

The drive bench runs `tclsh benches/drive_post.tcl`, which reads $SIGNOFF_DIR/drive_steps.txt (or a file given as the one argument). Gain is pout_dbm - pin_dbm for each step. Values at 0, 3 and 6 dBm output are interpolated linearly on the pout axis between the two bracketing steps, with gain and pin in dB, ios in mA and Pdc in mW.

| Figure | Definition |
|---|---|
| step1_error_db | gain of step 1 - ac_gain_db |
| compression_db | ac_gain_db - gain at 6 dBm |
| gain_deviation_db | larger of abs(gain - ac_gain_db) at 0 and at 3 dBm |
| pae_pct | (Pout - Pin) / Pdc x 100 at 6 dBm, Pin the available input power |
| pae_0dbm_pct | the same at 0 dBm |
| current_ratio_pct | ios at 0 dBm / ios at 6 dBm x 100 |
| vce_peak_v, vcb_peak_v | largest of the steps with pout at most 6 dBm and of the value interpolated at 6 dBm |
| ie_peak_ma | the same for the peak emitter current of one output-pair instance |

The drive bench reads the emitter current of a half outside the core, as the current that the ten emitters send into the emitter coil, the tap capacitor and the interstage wire load less the current of the series capacitor, and takes a tenth of it for one instance. The core's own 5 fF wire load at the emitters is left out, and the reading needs no device name inside the core, so it holds once the core is extracted with merged devices. In a top bench run at tt (schematic, 2026-12-20) the reading peaked at 7.03 mA against 7.05 mA from the device's own emitter current, with equal averages (2.135 mA).

The script exits with 1 and an `Error:` line when the file is missing, has no ac_gain_db, lacks a column, holds a line that does not parse or a number that is not finite, has steps out of sequence or fewer than two, when pout does not rise strictly, when 0 or 6 dBm lies outside the staircase, and when abs(step1_error_db) exceeds 0.05 dB.

## Tests

Both suites run from the repository root and need nothing outside the clone except Python 3.11 with pytest, Tcl 8.6 and ngspice 45 (binary and shared library). A missing ngspice fails the tests that need it.

```
HOME=$(mktemp -d) PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -p no:cacheprovider trim/test_trim.py
HOME=$(mktemp -d) tclsh tests/test_drive_post.tcl
```

The Tcl script exits with 1 when any test fails or none ran.

The stand-in for the amplifier is a resistor ladder (tests/cases/trim_ladder_cells.sp). At 27 C and 1.2 V its vcc_pa current is ratio x 5.5 mA x (0.81 + 0.032 code), every resistor has tc1 = 2m, a resistor ties vcc_pa to vdd, and one resistor carries an agauss mismatch term. With ratio 1.1 and the header's `.option seed=7` it trims to code 3. Read at 125 C it would give 9, at 1.08 V 6 and at both 13, and test_ladder_picks_another_code_at_the_wrong_condition checks this in simulation.

| Test (trim/test_trim.py) | Checks |
|---|---|
| test_known_code | I(c) = Inom x 1.1 x (0.81 + 0.032 c) gives code 3, residual -0.340%, and the order of the readings |
| test_upper_code_nearer, test_lower_code_nearer | I(7) = 97.5%, I(8) = 101% gives 8, and I(7) = 99%, I(8) = 102.5% gives 7 |
| test_reading_at_nominal_sets_the_bit | a reading equal to nominal keeps its bit |
| test_ratio_off_by_plus_23_percent, test_ratio_off_by_minus_22_percent | both ends of the trim range trim (codes 0 and 15) |
| test_readings_near_the_limits_pass | readings from 52% to 168% are accepted |
| test_missing_reading_fails, test_garbled_reading_fails | None, strings, bytes, NaN, infinity, bool and a list fail at several codes |
| test_reading_out_of_range_fails | 45% and 175% fail, at the bracket codes and in the bit decisions |
| test_no_bracket_fails, test_end_code_at_nominal_is_no_bracket | all readings above or all below nominal, and an end code exactly at nominal |
| test_bad_nominal_fails, test_rejected_reading_is_logged | a bad nominal fails, and a rejected reading is still logged |
| test_figures_known_answer and the other figure tests | the three sweep figures against known values, the largest step at either end and falling, the range margin set by either end, the spread with both signs, a garbled or short sweep |
| test_trim_condition_passes, test_wrong_condition_fails | the 27 C and 1.2 V check, with each quantity wrong in both directions |
| test_header_corner | the corner is read from a header, and a header without vcc_pa fails |
| test_nominal_from_the_fixture, test_nominal_missing_from_the_fixture | the nominal read from the fixture gives the same figures as the one given on the command line, and a fixture without it fails |
| test_instrument_trims_the_ladder | the command on the ladder: code 3, every figure against its expected value, every trim reading at 27 C and 1.2 V and the corner reading at 125 C and 1.08 V, equal readings of one code after resets, and a mismatch draw that is not zero |
| test_instrument_failures | no bracket, vdd left at the corner, a reading that fails to parse at code 13, a missing fixture |
| test_instrument_catches_a_wrong_flow | copies of the flow with `option temp` left out, with trimming left at 0, and with ngspice error lines ignored (the empty plot must still stop the run) |
| test_instrument_needs_its_environment, test_instrument_rejects_a_bad_nominal | a missing SIGNOFF_ variable or a bad nominal fails with `Error:` and prints no figure |
| test_deck_search | trim_search_ladder.sp gives code 3 and trim_search_ladder_next.sp gives 8 through the last comparison, both with trim_search_failures = 0, the expected reading order and every reading at 27 C and 1.2 V |
| test_deck_search_failures | the decks without a bracket, without trim_nominal, with vdd left at the corner, with a reading that fails at code 8, and with code 15 above 170% or code 0 below 50% stop with their `Error:` line |
| test_deck_search_catches_a_wrong_condition | copies of trim_search.inc without `option temp=27` or without `alterparam trimming=1` stop with an error |
| test_ladder_picks_another_code_at_the_wrong_condition | the same copies with the condition check removed give codes 9, 6 and 13, and the ladder deck reports failures |

| Test (tests/test_drive_post.tcl) | Checks |
|---|---|
| known-1, known-2 | drive_known.txt against hand-computed figures (step1_error_db -0.03, compression_db 1.23, gain_deviation_db 0.53, pae_pct 10.9801, pae_0dbm_pct 3.14096, current_ratio_pct 46.4286, vce_peak_v 1.575, vcb_peak_v 0.725, ie_peak_ma 2.25), from an argument and from $SIGNOFF_DIR |
| known-3, known-4 | gain deviation set by 0 dBm, once above and once below AC gain |
| known-5 | a first step 0.04 dB off passes |
| peak-1, peak-2 | the largest peak found in an early step and in the last step below 6 dBm, for all three peak columns, with a larger value in the step above 6 dBm ignored |
| fail-1, fail-2 | a staircase that stops below 6 dBm or starts above 0 dBm |
| fail-3, fail-4, fail-12 | a missing file, a garbled number, an empty file |
| fail-5, fail-6 | a first step 0.1 dB below and 0.1 dB above AC gain |
| fail-7 to fail-11, fail-13, fail-15 | no ac_gain_db, a missing column (ie_peak_ma), nan, inf and 1e400, a short row, pout not rising, steps out of sequence, a garbled emitter current |
| fail-14 | no file and no SIGNOFF_DIR |

## Listed misses

- An operating point that converged only through ngspice's transient fallback is noted in trim.log but not rejected, and benches/trim_search.inc cannot see it at all. No reading of the amplifier has needed the fallback so far.
- No deck test separates `<=` from `<` in the in-deck bit decision, because that needs a reading exactly at nominal. The Python search has such a test.
