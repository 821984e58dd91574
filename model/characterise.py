#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
from fit import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F0 = 24.125e9

# Output targets of the block staircases in dBm. They stay clear of the comparison points, and the
# last one reaches past 6 dBm with the compression of the slow corners.
BLOCK_TARGETS = (-20, -6, -1, 2, 5, 8.5)
COMPARISON_DBM = (0, 3, 6)
ECHO_TOLERANCE = 1e-5  # ngspice echoes six significant digits
FUNCTION_DRIVE_DBM = -2  # available power of the function rows, the hardest that a block is driven
SWEEP_POINTS = 400

# The blocks settle within 0.5% of 4 ns steps after 2 ns (output stage, tt), and the whole amplifier
# within 0.4% of 6 ns steps after 3 ns, far inside the 10% that the comparison needs.
BLOCK_STEP = "2n"
WHOLE_STEP = "3n"

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Undefined parameter|Unable to open|circuit not parsed|Could not find|"
                        r"measure .*failed|failed!|is not available|no such vector", re.I)
WINDOW = re.compile(r"^\s*(\w+)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)")


# SIMULATION

def spice(folder, name, title, lines):
    """Writes and runs one deck in its own folder and returns the folder. Any error in the log fails."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {title}", *lines, ".end"]) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line) and "OSDI(debug)" not in line]

    # A measure whose window runs past the end of the transient is cut short without an error.
    for line in text.splitlines():
        window = WINDOW.match(line)
        if window and not float(window[2]) < float(window[3]):
            errors.append(f"measure {window[1]} has an empty window: {line.strip()}")
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise ModelError(f"the {name} run failed ({reason}); see {folder / name}.log")
    return folder


def trim_code(folder, name):
    found = re.findall(r"^trim_code = (\d+)$", (Path(folder) / f"{name}.log").read_text(), re.M)
    if len(found) != 1:
        raise ModelError(f"the {name} run reports no trim code")
    return int(found[0])


def circuit(header, netlist, block, trim=True):
    lines = [f".include {header}", f".include {netlist}"]
    if trim:
        lines.append(f".include {ROOT / 'benches' / 'trim_search.inc'}")
    return lines + [f".include {ROOT / 'model' / block}"]


def parameters(prefix, values):
    return ".param " + " ".join(f"{prefix}{index}={value:.10g}" for index, value in enumerate(values, 1))


# BLOCK RUNS AND FIT

def stand_in(values):
    """The output-stage block's stand-in for the driver, from the driver's own output admittance:
    differential at f0 and common mode at 2 f0."""
    parts = {"differential": (values["conductance"], values["susceptance"], F0),
             "common": (values["common_conductance"], values["common_susceptance"], 2 * F0)}
    cards = []
    for mode, (conductance, susceptance, frequency) in parts.items():
        if conductance <= 0 or susceptance <= 0:
            raise ModelError(f"the driver's {mode} output admittance ({conductance:.4g} + j{susceptance:.4g} S) "
                             "is not a conductance and a capacitance")
        cards.append(f"{mode}_conductance={conductance:.10g} {mode}_capacitance={susceptance / (2 * np.pi * frequency):.10g}")
    return [".param " + " ".join(cards)]


def characterise(header, netlist, folder, log):
    # driver, small signal and output admittance
    names = ["transconductance", "conductance", "susceptance", "common_conductance", "common_susceptance"]
    run = spice(folder, "driver_ac", "driver block, trim and small signal", circuit(header, netlist, "driver.inc"))
    driver = fit.read_table(run / "driver.txt", names, [])[0]
    norton = stand_in(driver)

    # output stage, small signal
    run = spice(folder, "output_stage_ac", "output-stage block, trim and small signal",
                circuit(header, netlist, "output_stage.inc") + norton)
    transimpedance = fit.read_table(run / "output_stage.txt", ["transimpedance"], [])[0]["transimpedance"]
    log(f"driver {driver}, stand-in {norton[0]}, output-stage transimpedance {transimpedance:.6g} ohm")

    # driver staircase, aimed at the output targets through both small-signal gains
    emf = fit.amplitude(BLOCK_TARGETS) / (driver["transconductance"] * transimpedance)

    # A chain with far too little gain would ask for absurd drive, so the staircase is scaled down
    # as a whole until its top step is the function drive, and the fit reports the low gain.
    if emf.max() > fit.amplitude(FUNCTION_DRIVE_DBM):
        log(f"staircase scaled by {fit.amplitude(FUNCTION_DRIVE_DBM) / emf.max():.4g} to stay within the function drive")
        emf *= fit.amplitude(FUNCTION_DRIVE_DBM) / emf.max()
    run = spice(folder, "driver", "driver block, trim, small signal and staircase",
                circuit(header, netlist, "driver.inc") + [f".param tstep={BLOCK_STEP}", parameters("emf", emf)])
    values, rows = fit.read_table(run / "driver.txt", names,
                                  ["step", "emf_v", "current_cos", "current_sin", "voltage_cos", "voltage_sin"])
    if stand_in(values) != norton:
        raise ModelError("the driver's output admittance differs between its two runs")
    if len(rows) != len(BLOCK_TARGETS):
        raise ModelError(f"the driver run has {len(rows)} steps, not {len(BLOCK_TARGETS)}")
    driver_emf, = fit.columns(rows, "emf_v")
    handed = fit.norton_currents(rows, values["conductance"], values["susceptance"])
    driver_code = trim_code(run, "driver")

    # output stage driven with the driver's own Norton currents
    run = spice(folder, "output_stage", "output-stage block, trim and staircase",
                circuit(header, netlist, "output_stage.inc") + norton
                + [f".param tstep={BLOCK_STEP}", parameters("drive", handed)])
    rows = fit.read_table(run / "output_stage.txt", ["transimpedance"], ["step", "drive_a", "output_v", "current_a"])[1]
    stage_drive, stage_output, stage_current = fit.columns(rows, "drive_a", "output_v", "current_a")
    if len(rows) != len(handed) or not np.allclose(stage_drive, handed, rtol=ECHO_TOLERANCE, atol=0):
        raise ModelError("the output-stage run was not driven with the driver's Norton currents")
    stage_code = trim_code(run, "output_stage")

    # fits
    gain = fit.fit_gain(driver_emf, stage_output)
    current = fit.fit_current(stage_output, stage_current)
    for index in range(len(rows)):
        log(f"block step {index + 1}: emf {driver_emf[index]:.6g} V, Norton {1e3 * handed[index]:.6g} mA, "
            f"output {stage_output[index]:.6g} V ({float(fit.dbm(stage_output[index])):.3f} dBm), "
            f"current {1e3 * stage_current[index]:.6g} mA")
    log(f"fit gain {gain}")
    log(f"fit current {current}")
    return gain, current, {"trim_code_driver": driver_code, "trim_code_output_stage": stage_code}


def figures(gain, current):
    at = fit.current_law(fit.amplitude([0, 6]), current["quiescent"], current["slope"], current["order"])
    return {
        "gain_db": 20 * np.log10(gain["gain"]),
        "saturation_v": gain["saturation"],
        "compression_order": gain["order"],
        "gain_fit_rms_db": gain["rms_db"],
        "quiescent_ma": 1e3 * current["quiescent"],
        "current_slope_ma_per_v": 1e3 * current["slope"],
        "current_order": current["order"],
        "current_fit_rms_pct": current["rms_pct"],
        "clamp_ratio_pct": 100 * at[0] / at[1],
    }


# MODEL AGAINST TRANSISTORS

def model_card(gain, current):
    return (f".model pa diabec_pa small_signal_gain={gain['gain']:.12g} saturation_amplitude={gain['saturation']:.12g} "
            f"compression_order={gain['order']:.12g} quiescent_current={current['quiescent']:.12g} "
            f"current_slope={current['slope']:.12g} current_order={current['order']:.12g}")


def compare(header, netlist, folder, osdi, gain, current, log):
    run = spice(folder, "whole", "whole amplifier, trim, small signal and staircase",
                circuit(header, netlist, "whole.inc") + [f".param tstep={WHOLE_STEP}"])
    values, rows = fit.read_table(run / "whole.txt", ["ac_gain_db"], ["step", "emf_v", "output_v", "current_a"])
    emf, output, measured = fit.columns(rows, "emf_v", "output_v", "current_a")
    points = fit.at_powers(output, [emf, measured], COMPARISON_DBM)
    target, transistor_emf, transistor_current = (np.array(column) for column in zip(*points))

    # The model is given the drive at which its own output equals the transistors' output amplitude,
    # because the row compares current at 0, 3 and 6 dBm output. Given the transistors' drive, it would
    # carry the composed gain's error into the current as well. That error is printed on its own, from
    # a second set of instances that get the transistors' drive.
    model_emf = fit.rapp_drive(target, gain["gain"], gain["saturation"], gain["order"])
    drives = list(model_emf) + list(transistor_emf)
    sweep_top = 1.2 * max(drives + list(emf))
    lines = [model_card(gain, current)]
    for index, drive in enumerate(drives, 1):
        lines += [f"vdrive{index} drive{index} 0 {drive:.12g}", f"n{index} drive{index} response{index} supply{index} 0 pa",
                  f"vsupply{index} supply{index} 0 1.2"]
    lines += ["vsweep drive_sweep 0 0", "nsweep drive_sweep response_sweep supply_sweep 0 pa", "vsupply_sweep supply_sweep 0 1.2",
              ".control", f"pre_osdi {osdi}", "op", "echo \"point drive_v response_v current_a\" > model.txt"]
    for index in range(1, len(drives) + 1):
        lines += [f"let drive = v(drive{index})", f"let response = v(response{index})", f"let current = -i(vsupply{index})",
                  f"echo \"{index} $&drive $&response $&current\" >> model.txt"]
    lines += [f"dc vsweep 0 {sweep_top:.6g} {sweep_top / SWEEP_POINTS:.6g}", "let current = -i(vsupply_sweep)",
              "set wr_singlescale", "set wr_vecnames", "wrdata model_sweep.txt v(response_sweep) current", ".endc"]
    run = spice(folder, "model", "Diabec envelope model at the comparison points and a fine sweep", lines)
    model = fit.read_points(run / "model.txt", len(drives))
    fit.read_sweep(run / "model_sweep.txt")

    at_output, at_drive = model[:len(target)], model[len(target):]
    if not np.allclose(at_output[:, 1], target, rtol=ECHO_TOLERANCE, atol=0):
        raise ModelError("the compiled model does not give the transistors' output amplitude at the inverted drive")
    error, worst = fit.worst_error(at_output[:, 2], transistor_current)
    error_at_drive, _ = fit.worst_error(at_drive[:, 2], transistor_current)
    gain_error = 20 * np.log10(at_drive[:, 1] / target)
    shown = {"dc_error_pct": error, "dc_error_at_drive_pct": error_at_drive,
             "gain_error_db": float(gain_error[np.argmax(np.abs(gain_error))]), "whole_ac_gain_db": values["ac_gain_db"]}
    for index, power in enumerate(COMPARISON_DBM):
        shown[f"model_current_{power}dbm_ma"] = 1e3 * at_output[index, 2]
        shown[f"transistor_current_{power}dbm_ma"] = 1e3 * transistor_current[index]
    log(f"comparison worst at {COMPARISON_DBM[worst]} dBm")
    return shown


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Diabec envelope model from block runs at the signoff corner.")
    parser.add_argument("--compare", action="store_true", help="also compare the compiled model with the whole amplifier")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "diabec_pa.osdi"), help="compiled model")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{' and '.join(missing)} not set")
        header, netlist = (Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        osdi = Path(options.osdi).resolve()
        for path in [header, netlist] + ([osdi] if options.compare else []):
            if not path.is_file():
                raise ModelError(f"{path} is not a file")
        if any(re.search(r"\s", str(path)) for path in (header, netlist, folder, ROOT, osdi)):
            raise ModelError("ngspice can't take a path with spaces")

        with open(folder / "characterise.log", "w") as log_file:
            def log(line):
                log_file.write(line + "\n")
                log_file.flush()

            gain, current, codes = characterise(header, netlist, folder, log)
            shown = figures(gain, current) | codes
            if options.compare:
                shown |= compare(header, netlist, folder, osdi, gain, current, log)
            own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
            shown["cpu_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
            for name, value in shown.items():
                value = value if isinstance(value, int) else float(value)
                log(f"{name} = {value!r}")
                print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    except ModelError as error:
        print(f"Error: {error}", file=sys.stderr, flush=True)
        return 1
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
