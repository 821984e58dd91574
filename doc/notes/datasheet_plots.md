# Datasheet plots

`make datasheet` runs the sparam bench at the five corners and the dac bench of signoff/core.toml at
the five corners with the nominal sample (`--samples 0`), both into build/datasheet, and then
doc/plots/datasheet_plots.py draws sparam.png, mu.png and iq_trim.png into doc/plots. The target
installs matplotlib if it is missing and needs the extracted core of `make layout`. It takes about a
minute on two cores and gates nothing.

The sparam bench writes sparam_curves.txt into its run folder with wrdata: frequency, Sdd11, Sdd21
and S33 in dB, Scc11 and Scc21 in dB, and mu_dd and mu_cc, over its 237 points from 1 to 60 GHz. Its
printed figures are the same as before the file was added (tt, 2026-12-20). The dac bench's log gives
the 16 readings at 27 C and 1.2 V, the trimmed code and its drift at the corner, and its deck gives
`.csparam dac_nominal`.

The script stops with `Error:` and exit code 1 when a curve file is missing, has another header, a
short row or a field that is not a finite number, when its frequency does not rise or does not span 1
to 60 GHz, when a dac log lacks a code, repeats one, holds a garbled reading or one not taken at 27 C
and 1.2 V, or lacks the corner reading or the drift, and when the five dac decks disagree on the
nominal current. It prints the least mu of each corner with its frequency and mode, the corner with
the least mu, and the trim currents.

| Test (tests/test_datasheet_plots.py) | Checks |
|---|---|
| test_curves_known | the columns of sheet_curves_known.txt read back exactly |
| test_mu_minimum_known, test_mu_minimum_in_either_mode | the least mu (1.01 at 30 GHz) in the differential column, and in the common-mode column with the two swapped |
| test_worst_corner_both_orders | the least of two unequal corners in both orders, and with the values exchanged |
| test_bad_curves_fail, test_falling_frequency_fails | a garbled number, a sweep that stops at 45 GHz, a missing column, a missing file, a falling frequency |
| test_dac_known | codes 0, 7 and 15 in mA, the trimmed code, and its current at the corner from a drift of -2.5% |
| test_bad_dac_fails | a missing code, a repeated code, a garbled current, a reading at 1.08 V, a missing file, no corner reading, a garbled drift |
| test_nominal_known, test_bad_nominal_fails | dac_nominal in mA and in A, and a missing, garbled, repeated or negative one |
| test_command_fails_without_runs | the command on an empty folder prints `Error:` and returns 1 |

The drawing itself is not tested, because the unit tests run without matplotlib.
