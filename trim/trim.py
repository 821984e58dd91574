#!/usr/bin/env python3
import argparse
import ctypes
import ctypes.util
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

CODES = range(16)
LOWEST, HIGHEST = 0.5, 1.7  # readings outside these shares of nominal are rejected
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.2
TEMP_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 1e-3

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Undefined parameter|Unable to open|circuit not parsed|Could not find")


class TrimError(Exception):
    pass


# SEARCH

def checked(code, current, nominal):
    if current is None:
        raise TrimError(f"no reading at code {code}")
    if isinstance(current, bool) or not isinstance(current, (int, float)):
        raise TrimError(f"reading at code {code} is not a number: {current!r}")
    if not math.isfinite(current):
        raise TrimError(f"reading at code {code} is not finite: {current!r}")
    if not LOWEST * nominal <= current <= HIGHEST * nominal:
        raise TrimError(f"reading at code {code} is {100 * current / nominal:.1f}% of nominal, "
                        f"outside {100 * LOWEST:.0f}% to {100 * HIGHEST:.0f}%")
    return float(current)


def search(read, nominal, log):
    if isinstance(nominal, bool) or not isinstance(nominal, (int, float)) or not math.isfinite(nominal) or nominal <= 0:
        raise TrimError(f"nominal current {nominal!r} is not a positive number")

    def measure(code):
        current = read(code)
        log(f"search code {code:2d} current {current!r}")
        return checked(code, current, nominal)

    low, high = measure(0), measure(15)
    if not low < nominal < high:
        raise TrimError(f"codes 0 and 15 read {1e3 * low:.4g} and {1e3 * high:.4g} mA, "
                        f"which do not bracket nominal {1e3 * nominal:.4g} mA")

    code = 0
    for bit in (8, 4, 2, 1):
        if measure(code | bit) <= nominal:
            code |= bit

    # The bit decisions leave the highest code at or below nominal, and the code above can be nearer.
    current = measure(code)
    if code < 15:
        above = measure(code + 1)
        if abs(above - nominal) < abs(current - nominal):
            code, current = code + 1, above

    log(f"result code {code} residual {100 * (current - nominal) / nominal:+.3f} %")
    return code


def figures(sweep, nominal, untrimmed_code):
    """Range margin, largest step and untrimmed spread, in % of nominal, from the 16 trim readings."""
    if len(sweep) != len(CODES):
        raise TrimError(f"the sweep has {len(sweep)} readings, not {len(CODES)}")
    for code, current in enumerate(sweep):
        if current is None or isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
            raise TrimError(f"sweep reading at code {code} is not a number: {current!r}")
    if untrimmed_code not in CODES:
        raise TrimError(f"untrimmed code {untrimmed_code!r} is not 0 to 15")
    return {
        "range_margin_pct": 100 * min(sweep[15] - nominal, nominal - sweep[0]) / nominal,
        "step_max_pct": 100 * max(abs(after - before) for before, after in zip(sweep, sweep[1:])) / nominal,
        "spread_pct": 100 * (sweep[untrimmed_code] - nominal) / nominal,
    }


# INSTRUMENT

@dataclass
class Reading:
    code: int
    trimming: bool
    temp: float
    vdd: float
    vcc_pa: float
    current: float

    def __str__(self):
        kind = "trim" if self.trimming else "corner"
        return (f"{kind} code {self.code:2d} temp {self.temp:g} C vdd {self.vdd:.4f} V "
                f"vcc_pa {self.vcc_pa:.4f} V current {self.current:.10e} A")


def check_condition(reading, temp, vdd, vcc_pa):
    wrong = []
    if not abs(reading.temp - temp) <= TEMP_TOLERANCE:
        wrong.append(f"temperature {reading.temp:g} C, not {temp:g} C")
    if not abs(reading.vdd - vdd) <= SUPPLY_TOLERANCE:
        wrong.append(f"vdd {reading.vdd:.4g} V, not {vdd:g} V")
    if not abs(reading.vcc_pa - vcc_pa) <= SUPPLY_TOLERANCE:
        wrong.append(f"vcc_pa {reading.vcc_pa:.4g} V, not {vcc_pa:g} V")
    if wrong:
        kind = "trim" if reading.trimming else "corner"
        raise TrimError(f"{kind} reading at code {reading.code} was taken at " + " and ".join(wrong))
    return reading


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """The ngspice shared library: one process holds one circuit and so one mismatch sample."""

    def __init__(self, transcript):
        self.transcript = transcript
        self.lines = []
        self.stopped = None
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise TrimError("the ngspice shared library (libngspice.so) was not found")
        self.library = ctypes.CDLL(name)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.callbacks = (SEND_CHAR(self._output), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit),
                          THREAD_RUNNING(lambda *_: 0))

        # The library reads .spiceinit from the working folder only, never from SPICE_USERINIT_DIR
        # as batch ngspice does, so it is started there to get the same start-up file.
        here = os.getcwd()
        os.chdir(os.environ.get("SPICE_USERINIT_DIR") or here)
        try:
            status = self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                                               self.callbacks[3], None)
        finally:
            os.chdir(here)
        self._flush("init")
        if status != 0:
            raise TrimError(f"ngspice did not start (status {status})")
        self.command("set num_threads=1")

    def _output(self, text, ident, user):
        self.lines.append(text.decode(errors="replace").removeprefix("stdout ").removeprefix("stderr "))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.stopped = status
        return 0

    def _flush(self, command):
        lines, self.lines = self.lines, []
        self.transcript.write(f"> {command}\n" + "".join(f"  {line}\n" for line in lines))
        self.transcript.flush()
        return lines

    def command(self, text):
        if self.stopped is not None:
            raise TrimError(f"ngspice has stopped (status {self.stopped})")
        status = self.library.ngSpice_Command(text.encode())
        lines = self._flush(text)
        errors = [index for index, line in enumerate(lines) if ERROR_LINE.search(line)]
        if errors or status != 0 or self.stopped is not None:
            if errors:
                first = errors[0]
                reason = " ".join(line.strip() for line in lines[first:first + (3 if "Error on line" in lines[first] else 1)])
            else:
                reason = f"status {status}" if status else f"ngspice stopped with status {self.stopped}"
            raise TrimError(f"ngspice failed on '{text}': {reason}")
        return lines

    def plot(self):
        return (self.library.ngSpice_CurPlot() or b"").decode()

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length != 1:
            return None
        return info.contents.v_realdata[0]


class Instrument:
    """Output-stage current of the fixture deck, at the trim condition or at the deck's own corner."""

    def __init__(self, deck, log, transcript):
        self.log = log
        self.spice = Ngspice(transcript)
        self.spice.command(f"source {deck}")

    def read(self, code, trimming):
        if code not in CODES:
            raise TrimError(f"code {code!r} is not 0 to 15")
        try:
            self.spice.command(f"alterparam code = {code}")
            self.spice.command(f"alterparam trimming = {int(trimming)}")
            self.spice.command("reset")

            # Reset returns the deck's own temperature, so the trim temperature is set after it.
            if trimming:
                self.spice.command(f"option temp={TRIM_TEMP:g}")

            # Old plots go first, so a failed analysis leaves nothing to be read.
            self.spice.command("destroy all")
            output = self.spice.command("op")
        except TrimError as error:
            raise TrimError(f"reading at code {code}: {error}") from None
        if self.spice.plot() in ("", "const"):
            raise TrimError(f"the operating point at code {code} made no plot")
        temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", "\n".join(output))]
        if len(temps) != 1:
            raise TrimError(f"the operating point at code {code} did not report one temperature")
        if any("Transient op" in line for line in output):
            self.log(f"note: the operating point at code {code} converged only through transient op")

        values = {name: self.spice.vector(name) for name in ("vccpa#branch", "vdd", "vcc_pa")}
        for name, value in values.items():
            if value is None or not math.isfinite(value):
                raise TrimError(f"the operating point at code {code} gave no finite {name}: {value!r}")
        reading = Reading(code, trimming, temps[0], values["vdd"], values["vcc_pa"], -values["vccpa#branch"])
        self.log(str(reading))
        return reading

    def nominal(self):
        """The fixture's .csparam trim_nominal, which the in-deck search reads too."""
        value = self.spice.vector("const.trim_nominal")
        if value is None or not math.isfinite(value) or value <= 0:
            raise TrimError(f"the fixture gives no positive .csparam trim_nominal: {value!r}")
        return value

    def trim_current(self, code):
        return check_condition(self.read(code, True), TRIM_TEMP, TRIM_SUPPLY, TRIM_SUPPLY).current


# COMMAND

def corner(header):
    """Temperature, vdd and vcc_pa that the header sets."""
    text = Path(header).read_text()
    found = {}
    temps = re.findall(r"(?im)^\.temp\s+(\S+)", text)
    if temps:
        found["temp"] = temps[-1]
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
            if name.lower() in ("vdd", "vcc_pa"):
                found[name.lower()] = value
    try:
        return {name: float(found[name]) for name in ("temp", "vdd", "vcc_pa")}
    except (KeyError, ValueError):
        raise TrimError(f"the header {header} does not set .temp, vdd and vcc_pa as numbers") from None


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TrimError(message)


def arguments(argv):
    parser = Parser(description="Trim the output-stage quiescent current of one sample.")
    parser.add_argument("--fixture", required=True, help="fixture deck with params code and trimming")
    parser.add_argument("--nominal", type=float, help="nominal current in amperes (default: the fixture's .csparam trim_nominal)")
    parser.add_argument("--untrimmed-code", required=True, type=int, help="code of an untrimmed part")
    found = parser.parse_args(argv)
    if found.nominal is not None and (not math.isfinite(found.nominal) or found.nominal <= 0):
        raise TrimError(f"--nominal {found.nominal} is not a positive current")
    if found.untrimmed_code not in CODES:
        raise TrimError(f"--untrimmed-code {found.untrimmed_code} is not 0 to 15")
    return found


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def run(argv):
    options = arguments(argv)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise TrimError(f"{' and '.join(missing)} not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    fixture, folder = Path(options.fixture).resolve(), Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist, fixture):
        if not path.is_file():
            raise TrimError(f"{path} is not a file")
    if any(re.search(r"\s", str(path)) for path in (header, netlist, fixture, folder)):
        raise TrimError("ngspice can't take a path with spaces")
    expected = corner(header)

    deck = folder / "trim.sp"
    deck.write_text(f"* trim readings of one sample\n.include {header}\n.include {netlist}\n.include {fixture}\n.end\n")
    with open(folder / "trim.log", "w") as log_file, open(folder / "trim_ngspice.log", "w") as transcript:
        def log(line):
            log_file.write(line + "\n")
            log_file.flush()

        instrument = Instrument(deck, log, transcript)
        nominal = options.nominal if options.nominal is not None else instrument.nominal()
        log(f"deck {deck}, nominal {nominal:g} A, corner {expected}")

        # DAC SWEEP
        sweep = [instrument.trim_current(code) for code in CODES]
        for name, value in figures(sweep, nominal, options.untrimmed_code).items():
            show(name, value)

        # SEARCH
        code = search(instrument.trim_current, nominal, log)
        show("trim_code", code)

        # CORNER
        reading = check_condition(instrument.read(code, False), expected["temp"], expected["vdd"], expected["vcc_pa"])
        show("iq_error_pct", 100 * abs(reading.current - nominal) / nominal)
        show("iq_ma", 1e3 * reading.current)

        cpu = time.process_time()
        log(f"cpu {cpu:.3f} s")
        show("cpu_s", cpu)


def main(argv=None):
    try:
        run(sys.argv[1:] if argv is None else argv)
    except TrimError as error:
        print(f"Error: {error}", file=sys.stderr, flush=True)
        return 1
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
