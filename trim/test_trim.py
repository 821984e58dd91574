import ctypes.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL = 5.5e-3


def linear(ratio):
    return lambda code: NOMINAL * ratio * (0.81 + 0.032 * code)


def table(values):
    """Reader of a table of shares of nominal, one a code."""
    return lambda code: None if values[code] is None else NOMINAL * values[code] if isinstance(values[code], float) else values[code]


def run_search(read):
    lines = []
    code = trim.search(read, NOMINAL, lines.append)
    return code, lines


# SEARCH

def test_known_code():
    code, lines = run_search(linear(1.1))
    assert code == 3
    assert lines[-1] == "result code 3 residual -0.340 %"
    assert [int(line.split()[2]) for line in lines[:-1]] == [0, 15, 8, 4, 2, 3, 3, 4]


def test_upper_code_nearer():
    # I(7) = 97.5%, I(8) = 101%: the bit decisions stop at 7, and 8 is nearer
    code, lines = run_search(lambda code: NOMINAL * (0.975 + 0.035 * (code - 7)))
    assert code == 8
    assert lines[-1] == "result code 8 residual +1.000 %"


def test_lower_code_nearer():
    # I(7) = 99%, I(8) = 102.5%: 7 stays
    code, lines = run_search(lambda code: NOMINAL * (0.99 + 0.035 * (code - 7)))
    assert code == 7
    assert lines[-1] == "result code 7 residual -1.000 %"


def test_ratio_off_by_plus_23_percent():
    # code 15 reads about 159% of nominal and must still trim
    assert linear(1.23)(15) / NOMINAL == pytest.approx(1.5867)
    code, lines = run_search(linear(1.23))
    assert code == 0
    assert "residual -0.370 %" in lines[-1]


def test_ratio_off_by_minus_22_percent():
    code, lines = run_search(linear(0.78))
    assert code == 15
    assert [int(line.split()[2]) for line in lines[:-1]] == [0, 15, 8, 12, 14, 15, 14, 15]


def test_reading_at_nominal_sets_the_bit():
    code, lines = run_search(lambda code: NOMINAL * (1 + 0.03 * (code - 8)))
    assert code == 8
    assert [int(line.split()[2]) for line in lines[:-1]] == [0, 15, 8, 12, 10, 9, 8, 9]


def test_readings_near_the_limits_pass():
    values = [0.52 + (1.68 - 0.52) * code / 15 for code in range(16)]
    code, _ = run_search(table(values))
    assert code == 6


@pytest.mark.parametrize("missing_code", [0, 15, 8, 3])
def test_missing_reading_fails(missing_code):
    def read(code):
        return None if code == missing_code else linear(1.1)(code)
    lines = []
    with pytest.raises(trim.TrimError, match=f"no reading at code {missing_code}"):
        trim.search(read, NOMINAL, lines.append)
    assert not any(line.startswith("result") for line in lines)


@pytest.mark.parametrize("garbled", ["5.5e-3", "abc", b"0.0055", math.nan, math.inf, -math.inf, True, [5.5e-3]])
def test_garbled_reading_fails(garbled):
    def read(code):
        return garbled if code == 8 else linear(1.1)(code)
    with pytest.raises(trim.TrimError, match="code 8 is not"):
        trim.search(read, NOMINAL, lambda line: None)


@pytest.mark.parametrize("code, share", [(0, 0.45), (15, 1.75), (8, 0.45), (8, 1.75)])
def test_reading_out_of_range_fails(code, share):
    def read(asked):
        return NOMINAL * share if asked == code else linear(1.1)(asked)
    with pytest.raises(trim.TrimError, match=f"code {code} is {100 * share:.1f}% of nominal"):
        trim.search(read, NOMINAL, lambda line: None)


@pytest.mark.parametrize("ratio", [1.3, 0.75])
def test_no_bracket_fails(ratio):
    with pytest.raises(trim.TrimError, match="do not bracket"):
        trim.search(linear(ratio), NOMINAL, lambda line: None)


@pytest.mark.parametrize("end", [0, 15])
def test_end_code_at_nominal_is_no_bracket(end):
    def read(code):
        return NOMINAL if code == end else linear(1.1)(code)
    with pytest.raises(trim.TrimError, match="do not bracket"):
        trim.search(read, NOMINAL, lambda line: None)


@pytest.mark.parametrize("nominal", [0, -5.5e-3, math.nan, "5.5e-3", None])
def test_bad_nominal_fails(nominal):
    with pytest.raises(trim.TrimError, match="nominal"):
        trim.search(linear(1.1), nominal, lambda line: None)


def test_rejected_reading_is_logged():
    lines = []
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: "garbage", NOMINAL, lines.append)
    assert lines == ["search code  0 current 'garbage'"]


# SWEEP FIGURES

def test_figures_known_answer():
    found = trim.figures([linear(1.1)(code) for code in range(16)], NOMINAL, 6)
    assert found["range_margin_pct"] == pytest.approx(100 * (1 - 1.1 * 0.81))
    assert found["step_max_pct"] == pytest.approx(3.52)
    assert found["spread_pct"] == pytest.approx(100 * (1.1 * 1.002 - 1))


@pytest.mark.parametrize("where", [0, 14])
def test_largest_step_found_anywhere(where):
    sweep = [NOMINAL * (0.81 + 0.03 * code) for code in range(16)]
    for code in range(where + 1, 16):
        sweep[code] += NOMINAL * 0.02
    assert trim.figures(sweep, NOMINAL, 6)["step_max_pct"] == pytest.approx(5.0)


def test_falling_step_counts():
    sweep = [NOMINAL * (0.81 + 0.03 * code) for code in range(16)]
    sweep[15] -= NOMINAL * 0.10
    assert trim.figures(sweep, NOMINAL, 6)["step_max_pct"] == pytest.approx(7.0)


@pytest.mark.parametrize("low, high, margin", [(0.95, 1.30, 5.0), (0.70, 1.02, 2.0), (1.01, 1.30, -1.0)])
def test_range_margin_takes_the_nearer_end(low, high, margin):
    sweep = [NOMINAL * (low + (high - low) * code / 15) for code in range(16)]
    assert trim.figures(sweep, NOMINAL, 6)["range_margin_pct"] == pytest.approx(margin)


@pytest.mark.parametrize("ratio, spread", [(0.9, -9.82), (1.1, 10.22)])
def test_spread_is_signed(ratio, spread):
    found = trim.figures([linear(ratio)(code) for code in range(16)], NOMINAL, 6)
    assert found["spread_pct"] == pytest.approx(spread)


def test_spread_uses_the_untrimmed_code():
    sweep = [linear(1.0)(code) for code in range(16)]
    assert trim.figures(sweep, NOMINAL, 0)["spread_pct"] == pytest.approx(-19.0)
    assert trim.figures(sweep, NOMINAL, 15)["spread_pct"] == pytest.approx(29.0)


@pytest.mark.parametrize("bad", [None, math.nan, "5.5e-3", math.inf])
def test_garbled_sweep_fails(bad):
    sweep = [linear(1.1)(code) for code in range(16)]
    sweep[5] = bad
    with pytest.raises(trim.TrimError, match="code 5"):
        trim.figures(sweep, NOMINAL, 6)


def test_short_sweep_fails():
    with pytest.raises(trim.TrimError, match="15 readings"):
        trim.figures([linear(1.1)(code) for code in range(15)], NOMINAL, 6)


# CONDITIONS

def reading(temp=27.0, vdd=1.2, vcc_pa=1.2):
    return trim.Reading(3, True, temp, vdd, vcc_pa, NOMINAL)


def test_trim_condition_passes():
    assert trim.check_condition(reading(), 27, 1.2, 1.2).current == NOMINAL


@pytest.mark.parametrize("wrong, word", [({"temp": 125.0}, "temperature 125"), ({"temp": -40.0}, "temperature -40"),
                                         ({"vdd": 1.08}, "vdd 1.08"), ({"vdd": 1.32}, "vdd 1.32"),
                                         ({"vcc_pa": 1.08}, "vcc_pa 1.08"), ({"vcc_pa": math.nan}, "vcc_pa nan")])
def test_wrong_condition_fails(wrong, word):
    with pytest.raises(trim.TrimError, match=word):
        trim.check_condition(reading(**wrong), 27, 1.2, 1.2)


def test_header_corner(tmp_path):
    assert trim.corner(CASES / "trim_ladder_header.sp") == {"temp": 125.0, "vdd": 1.08, "vcc_pa": 1.08}
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3\n.temp -40\n.param vdd=1.32\n.param vcc_pa=1.32\n")
    assert trim.corner(header) == {"temp": -40.0, "vdd": 1.32, "vcc_pa": 1.32}
    header.write_text(".temp -40\n.param vdd=1.32\n")
    with pytest.raises(trim.TrimError, match="does not set"):
        trim.corner(header)


# INSTRUMENT WITH NGSPICE

def command(tmp_path, fixture, *, patch=None, environment=None, nominal="5.5e-3"):
    """Runs the command as the sign-off tool does, from the repository root."""
    assert ctypes.util.find_library("ngspice"), "the ngspice shared library is missing"
    keep = {name: value for name, value in os.environ.items() if not name.startswith(("SIGNOFF_", "SPICE_"))}
    env = keep | {"SIGNOFF_HEADER": str(CASES / "trim_ladder_header.sp"),
                  "SIGNOFF_NETLIST": str(CASES / "trim_ladder_cells.sp"), "SIGNOFF_DIR": str(tmp_path)}
    env |= environment or {}
    arguments = ["--fixture", str(fixture), *(["--nominal", nominal] if nominal else []), "--untrimmed-code", "6"]
    if patch:
        script = ("import sys\nsys.path.insert(0, 'trim')\nimport trim\n" + patch +
                  "\nsys.exit(trim.main(sys.argv[1:]))\n")
        argv = [sys.executable, "-c", script, *arguments]
    else:
        argv = [sys.executable, "trim/trim.py", *arguments]
    return subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def printed(done):
    lines = done.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), lines
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def logged_readings(folder):
    found = []
    for line in (folder / "trim.log").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("trim", "corner"):
            found.append((words[0], int(words[2]), float(words[4]), float(words[7]), float(words[10]), float(words[13])))
    return found


def test_instrument_trims_the_ladder(tmp_path):
    done = command(tmp_path, CASES / "trim_ladder_fixture.sp")
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert list(figures) == ["range_margin_pct", "step_max_pct", "spread_pct", "trim_code", "iq_error_pct",
                             "iq_ma", "cpu_s"]
    assert figures["trim_code"] == 3

    # expected values without mismatch; its draw moves them by well under 1%
    assert figures["range_margin_pct"] == pytest.approx(100 * (1 - 1.1 * 0.81), abs=0.5)
    assert figures["step_max_pct"] == pytest.approx(3.52, abs=0.01)
    assert figures["spread_pct"] == pytest.approx(100 * (1.1 * 1.002 - 1), abs=0.5)
    corner_ma = 1.08 * 5.5 * 1.1 / 1.2 * (0.81 + 0.032 * 3) / (1 + 2e-3 * 98)
    assert figures["iq_ma"] == pytest.approx(corner_ma, rel=0.01)
    assert figures["iq_error_pct"] == pytest.approx(100 * abs(figures["iq_ma"] - 5.5) / 5.5, abs=1e-4)
    assert figures["cpu_s"] > 0

    readings = logged_readings(tmp_path)
    trims = [entry for entry in readings if entry[0] == "trim"]
    assert len(trims) == 16 + 8
    assert all(entry[2:5] == (27.0, 1.2, 1.2) for entry in trims)
    assert [entry[:5] for entry in readings if entry[0] == "corner"] == [("corner", 3, 125.0, 1.08, 1.08)]

    # one mismatch sample: a code read again after resets gives the same current
    by_code = {}
    for entry in trims:
        by_code.setdefault(entry[1], []).append(entry[5])
    assert len(by_code[3]) == 3
    for currents in by_code.values():
        assert max(currents) - min(currents) <= 1e-9 * max(currents)
    assert abs(by_code[3][0] / (NOMINAL * 1.1 * 0.906) - 1) > 1e-4, "the mismatch term drew nothing"
    assert (tmp_path / "trim.sp").read_text().splitlines()[1:] == [
        f".include {CASES / 'trim_ladder_header.sp'}", f".include {CASES / 'trim_ladder_cells.sp'}",
        f".include {CASES / 'trim_ladder_fixture.sp'}", ".end"]


def test_nominal_from_the_fixture(tmp_path):
    (tmp_path / "given").mkdir()
    (tmp_path / "read").mkdir()
    given = printed(command(tmp_path / "given", CASES / "trim_ladder_fixture.sp"))
    done = command(tmp_path / "read", CASES / "trim_ladder_fixture_nominal.sp", nominal=None)
    assert done.returncode == 0, done.stderr
    read = printed(done)
    assert read["trim_code"] == 3
    for name in ("range_margin_pct", "step_max_pct", "spread_pct", "iq_error_pct"):
        assert read[name] == pytest.approx(given[name], abs=1e-6)


def test_nominal_missing_from_the_fixture(tmp_path):
    done = command(tmp_path, CASES / "trim_ladder_fixture.sp", nominal=None)
    assert done.returncode == 1
    assert "trim_nominal" in done.stderr and "trim_code" not in done.stdout


@pytest.mark.parametrize("fixture, reason", [
    ("trim_ladder_fixture_low.sp", "do not bracket nominal"),
    ("trim_ladder_fixture_fixed_vdd.sp", "taken at vdd 1.08 V, not 1.2 V"),
    ("trim_ladder_fixture_broken.sp", "reading at code 13: ngspice failed"),
    ("trim_ladder_missing.sp", "is not a file"),
])
def test_instrument_failures(tmp_path, fixture, reason):
    done = command(tmp_path, CASES / fixture)
    assert done.returncode == 1
    assert re.fullmatch(r"Error: .*\n", done.stderr) and reason in done.stderr, done.stderr
    assert "trim_code" not in done.stdout


@pytest.mark.parametrize("patch, reason", [
    # no trim temperature after the reset
    ("original = trim.Ngspice.command\n"
     "trim.Ngspice.command = lambda self, text: [] if text.startswith('option temp') else original(self, text)",
     "temperature 125 C, not 27 C"),
    # supplies left at the corner
    ("original = trim.Ngspice.command\n"
     "trim.Ngspice.command = lambda self, text: original(self, text.replace('trimming = 1', 'trimming = 0'))",
     "vdd 1.08 V, not 1.2 V and vcc_pa 1.08 V, not 1.2 V"),
    # a failure that ngspice reports in no error line
    ("import re\ntrim.ERROR_LINE = re.compile('(?!)')", "the operating point at code 13 made no plot"),
])
def test_instrument_catches_a_wrong_flow(tmp_path, patch, reason):
    fixture = "trim_ladder_fixture_broken.sp" if "ERROR_LINE" in patch else "trim_ladder_fixture.sp"
    done = command(tmp_path, CASES / fixture, patch=patch)
    assert done.returncode == 1
    assert reason in done.stderr, done.stderr


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_instrument_needs_its_environment(tmp_path, unset):
    done = command(tmp_path, CASES / "trim_ladder_fixture.sp", environment={unset: ""})
    assert done.returncode == 1
    assert done.stderr.startswith("Error: ") and unset in done.stderr


@pytest.mark.parametrize("nominal", ["0", "abc", "nan"])
def test_instrument_rejects_a_bad_nominal(tmp_path, nominal):
    done = command(tmp_path, CASES / "trim_ladder_fixture.sp", nominal=nominal)
    assert done.returncode == 1
    assert done.stderr.startswith("Error: ") and done.stdout == ""


# SEARCH INSIDE A DECK

def ngspice(deck):
    assert shutil.which("ngspice"), "ngspice is missing"
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=120)


def deck_readings(text):
    pattern = r"(?m)^trim reading code (\d+) temp (\S+) vdd (\S+) vcc_pa (\S+) current (\S+)$"
    return [(int(code), float(temp), float(vdd), float(vcc), float(current))
            for code, temp, vdd, vcc, current in re.findall(pattern, text)]


@pytest.mark.parametrize("deck, code, order", [
    ("trim_search_ladder.sp", 3, [0, 15, 8, 4, 2, 3, 3, 4]),
    ("trim_search_ladder_next.sp", 8, [0, 15, 8, 4, 6, 7, 7, 8]),
])
def test_deck_search(deck, code, order):
    done = ngspice(CASES / deck)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?mi)^\s*error", done.stdout + done.stderr)
    assert re.findall(r"(?m)^trim_code = (\d+)$", done.stdout) == [str(code)]
    assert re.findall(r"(?m)^trim_search_failures = (\S+)$", done.stdout) == ["0"]
    readings = deck_readings(done.stdout)
    assert [entry[0] for entry in readings] == order
    assert all(entry[1:4] == (27.0, 1.2, 1.2) for entry in readings)
    assert readings[5][4] == readings[6][4]


@pytest.mark.parametrize("deck, reason", [
    ("trim_search_no_bracket.sp", "Error: codes 0 and 15 do not bracket the nominal current"),
    ("trim_search_no_nominal.sp", "Error: trim search needs .csparam trim_nominal in the deck"),
    ("trim_search_fixed_vdd.sp", "Error: trim reading at code 0 was not taken at 27 C"),
    ("trim_search_broken.sp", "Error: trim reading at code 8 failed"),
    ("trim_search_too_high.sp", "Error: trim reading at code 15 is outside 50% to 170% of nominal"),
    ("trim_search_too_low.sp", "Error: trim reading at code 0 is outside 50% to 170% of nominal"),
])
def test_deck_search_failures(deck, reason):
    done = ngspice(CASES / deck)
    assert done.returncode != 0
    assert reason in done.stdout
    assert "trim_code" not in done.stdout and "trim_search_failures" not in done.stdout


def mutated_deck(tmp_path, removed):
    search = (ROOT / "benches" / "trim_search.inc").read_text()
    for line in removed:
        assert line in search
        search = search.replace(line, "")
    (tmp_path / "search.inc").write_text(search)
    deck = (CASES / "trim_search_ladder.sp").read_text()
    deck = deck.replace(".include trim_ladder_cells.sp", f".include {CASES / 'trim_ladder_cells.sp'}")
    deck = deck.replace(".include ../../benches/trim_search.inc", f".include {tmp_path / 'search.inc'}")
    (tmp_path / "deck.sp").write_text(deck)
    return tmp_path / "deck.sp"


@pytest.mark.parametrize("removed", ["    option temp=27\n", "    alterparam trimming=1\n"])
def test_deck_search_catches_a_wrong_condition(tmp_path, removed):
    done = ngspice(mutated_deck(tmp_path, [removed]))
    assert done.returncode != 0
    assert "Error: trim reading at code 0 was not taken at 27 C" in done.stdout


CONDITION_CHECK = "      echo \"Error: trim reading at code $trim_ct was not taken at 27 C with vdd and vcc_pa at 1.2 V\"\n      quit 1\n"


@pytest.mark.parametrize("removed, code", [(["    option temp=27\n"], "9"), (["    alterparam trimming=1\n"], "6"),
                                           (["    option temp=27\n", "    alterparam trimming=1\n"], "13")])
def test_ladder_picks_another_code_at_the_wrong_condition(tmp_path, removed, code):
    done = ngspice(mutated_deck(tmp_path, removed + [CONDITION_CHECK]))
    assert re.findall(r"(?m)^trim_code = (\d+)$", done.stdout) == [code]
    assert [float(value) >= 1 for value in re.findall(r"(?m)^trim_search_failures = (\S+)$", done.stdout)] == [True]
