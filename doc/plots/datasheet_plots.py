#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CURVE_COLUMNS = ["frequency", "sdd11_db", "sdd21_db", "s33_db", "scc11_db", "scc21_db", "mu_dd", "mu_cc"]
CODES = range(16)
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green", "ff_hot": "tab:orange"}

DAC_LINE = re.compile(r"dac reading code (\S+) temp (\S+) vdd (\S+) current (\S+)")
CORNER_LINE = re.compile(r"dac corner reading code (\S+) temp (\S+)")
DRIFT_LINE = re.compile(r"drift_pct = (\S+)")
NOMINAL_LINE = re.compile(r"(?im)^\.csparam\s+dac_nominal\s*=\s*(\S+?)(m?)\s*$")


class DataError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: '{text}' is not finite")
    return value


# S-PARAMETER CURVES

def read_curves(path):
    """Columns of a sparam_curves.txt, as a dict of lists keyed by CURVE_COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != CURVE_COLUMNS:
        raise DataError(f"{path}: header is not {' '.join(CURVE_COLUMNS)}")
    columns = {name: [] for name in CURVE_COLUMNS}
    for row, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(CURVE_COLUMNS):
            raise DataError(f"{path}, line {row}: {len(fields)} fields, {len(CURVE_COLUMNS)} expected")
        for name, text in zip(CURVE_COLUMNS, fields):
            columns[name].append(number(text, f"{path}, line {row}"))
    frequency = columns["frequency"]
    if len(frequency) < 2:
        raise DataError(f"{path}: fewer than two frequencies")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise DataError(f"{path}: frequency does not rise")
    if frequency[0] > 1.0e9 * 1.001 or frequency[-1] < 60e9 * 0.999:
        raise DataError(f"{path}: sweep does not span 1 to 60 GHz")
    return columns


def mu_minimum(columns):
    """Least of mu_dd and mu_cc over the sweep, with its frequency and mode."""
    best = None
    for mode in ("mu_dd", "mu_cc"):
        for frequency, mu in zip(columns["frequency"], columns[mode]):
            if best is None or mu < best[0]:
                best = (mu, frequency, mode)
    return best


def worst_corner(minima):
    """Corner whose mu minimum is least, from a dict of corner to mu_minimum()."""
    if not minima:
        raise DataError("no corners to compare")
    return min(minima, key=lambda corner: minima[corner][0])


# TRIM CODE READINGS

def read_nominal(deck):
    """The dac bench's .csparam dac_nominal in mA."""
    deck = Path(deck)
    if not deck.is_file():
        raise DataError(f"{deck}: missing")
    found = NOMINAL_LINE.findall(deck.read_text())
    if len(found) != 1:
        raise DataError(f"{deck}: no single .csparam dac_nominal")
    value, milli = found[0]
    value = number(value, deck) * (1 if milli else 1e3)
    if value <= 0:
        raise DataError(f"{deck}: dac_nominal is not positive")
    return value


def read_dac(path, nominal_ma):
    """Output-stage current in mA at codes 0 to 15 from the dac bench's log, and the trimmed
    code with its current at the corner's own temperature and supplies."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    currents = {}
    trimmed = drift = None
    for row, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}, line {row}"
        line = line.strip()
        if line.startswith("dac reading code"):
            match = DAC_LINE.fullmatch(line)
            if not match:
                raise DataError(f"{where}: garbled reading '{line}'")
            code, temp, vdd, current = match.groups()
            code = read_code(code, where)
            if code in currents:
                raise DataError(f"{where}: code {code} read twice")
            if abs(number(temp, where) - 27) > 0.01 or abs(number(vdd, where) - 1.2) > 1e-3:
                raise DataError(f"{where}: reading not at 27 C and 1.2 V")
            amperes = number(current, where)
            if amperes <= 0:
                raise DataError(f"{where}: current {amperes} is not positive")
            currents[code] = 1e3 * amperes
        elif line.startswith("dac corner reading"):
            match = CORNER_LINE.fullmatch(line)
            if not match or trimmed is not None:
                raise DataError(f"{where}: garbled or repeated corner reading '{line}'")
            trimmed = read_code(match.group(1), where)
        elif line.startswith("drift_pct"):
            match = DRIFT_LINE.fullmatch(line)
            if not match or drift is not None:
                raise DataError(f"{where}: garbled or repeated drift '{line}'")
            drift = number(match.group(1), where)
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise DataError(f"{path}: no reading at code {', '.join(map(str, missing))}")
    if trimmed is None or drift is None:
        raise DataError(f"{path}: no corner reading of the trimmed code")
    # The bench gives the drift in percent of nominal from the trimmed code's reading at 27 C and 1.2 V.
    at_corner = currents[trimmed] + drift / 100 * nominal_ma
    return [currents[code] for code in CODES], trimmed, at_corner


def read_code(text, where):
    if not text.isdigit() or int(text) not in CODES:
        raise DataError(f"{where}: code '{text}'")
    return int(text)


# PLOTS

def figure(plt):
    fig, axis = plt.subplots(figsize=(9, 5), dpi=100)
    axis.grid(True, color="0.85")
    return fig, axis


def save(fig, path):
    from PIL import Image, PngImagePlugin

    fig.tight_layout()
    fig.savefig(path)
    # A 256-colour palette keeps each file at a few tens of kB.
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    note = PngImagePlugin.PngInfo()
    note.add_text("Comment", "Generated by doc/plots/datasheet_plots.py (make datasheet)")
    small.save(path, optimize=True, pnginfo=note)


def draw(curves, trim, nominal_ma, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = figure(plt)
    for corner, columns in curves.items():
        ghz = [f / 1e9 for f in columns["frequency"]]
        axis.plot(ghz, columns["sdd21_db"], color=COLOURS[corner], label=f"Sdd21 {corner}")
        axis.plot(ghz, columns["sdd11_db"], color=COLOURS[corner], linestyle="--", label=f"Sdd11 {corner}")
    axis.axvspan(24.0, 24.25, color="0.8")
    axis.set_xlim(1, 60)
    axis.set_ylim(-40, 35)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("Mixed-mode S-parameters, trimmed, extracted core")
    axis.legend(ncol=2, fontsize=8, loc="lower right")
    save(fig, Path(out) / "sparam.png")
    plt.close(fig)

    fig, axis = figure(plt)
    for corner, columns in curves.items():
        ghz = [f / 1e9 for f in columns["frequency"]]
        axis.plot(ghz, columns["mu_dd"], color=COLOURS[corner], label=f"differential {corner}")
        axis.plot(ghz, columns["mu_cc"], color=COLOURS[corner], linestyle="--", label=f"common mode {corner}")
    axis.axhline(1, color="0.3", linewidth=0.8)
    axis.set_xlim(1, 60)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("mu")
    axis.set_title("Stability factor mu, extracted core")
    axis.legend(ncol=2, fontsize=8)
    save(fig, Path(out) / "mu.png")
    plt.close(fig)

    fig, axis = figure(plt)
    for corner, (currents, trimmed, at_corner) in trim.items():
        axis.plot(list(CODES), currents, marker="o", markersize=3, color=COLOURS[corner], label=f"{corner}, 27 C and 1.2 V")
        axis.plot([trimmed], [at_corner], marker="D", markersize=8, markerfacecolor="none",
                  markeredgecolor=COLOURS[corner], linestyle="none", label=f"{corner}, trimmed code at the corner")
    axis.axhline(nominal_ma, color="0.3", linewidth=0.8, linestyle=":")
    axis.set_xticks(list(CODES))
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Output-stage current (mA)")
    axis.set_title("Quiescent output-stage current against trim code, drawn core alone, nominal sample")
    axis.legend(ncol=2, fontsize=8)
    save(fig, Path(out) / "iq_trim.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/datasheet", help="folder with the sparam and dac runs")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    runs = Path(args.runs)
    try:
        curves = {c: read_curves(runs / "sparam/spec/sparam" / c / "sparam_curves.txt") for c in CORNERS}
        nominal = {c: read_nominal(runs / "dac/spec/dac" / c / "run.sp") for c in CORNERS}
        if len(set(nominal.values())) != 1:
            raise DataError(f"the dac runs disagree on the nominal current: {nominal}")
        nominal_ma = nominal["tt"]
        trim = {c: read_dac(runs / "dac/spec/dac" / c / "run.log", nominal_ma) for c in CORNERS}
        minima = {c: mu_minimum(columns) for c, columns in curves.items()}
        worst = worst_corner(minima)
        draw(curves, trim, nominal_ma, args.out)
    except DataError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for corner, (mu, frequency, mode) in minima.items():
        print(f"mu minimum {corner} {mu:.4f} at {frequency / 1e9:.2f} GHz ({mode})")
    print(f"least mu at {worst}")
    for corner, (currents, trimmed, at_corner) in trim.items():
        print(f"iq {corner} code 0 {currents[0]:.3f} mA, code 15 {currents[15]:.3f} mA, "
              f"code {trimmed} at the corner {at_corner:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
