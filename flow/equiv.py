import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
WIRE_LOAD = "cparasitic"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*$")
BIT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]$")


class NetlistError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.cells = []  # (instance, cell, {pin: net})
        self.loads = []  # (instance, net, value)


# KIT VIEWS

def spice_pins(text):
    """Pin order of every .subckt in the kit's SPICE library."""
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def verilog_models(text):
    """Text and pin directions of every module in the kit's Verilog models, specify blocks removed.

    Yosys cannot parse the models' ifnone edge paths, and timing plays no part in the comparison.
    """
    models = {}
    for match in re.finditer(r"^module\s+(\w+)\s*\((.*?)\);(.*?)^endmodule", text, re.M | re.S):
        name, body = match.group(1), match.group(3)
        body = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", body, flags=re.M | re.S)
        directions = {}
        for kind, names in re.findall(r"^\s*(input|output)\s+([^;]+);", body, re.M):
            for pin in names.split(","):
                directions[pin.strip()] = kind
        models[name] = {
            "text": f"module {name} ({match.group(2)});{body}endmodule\n",
            "directions": directions,
        }
    return models


# SPICE SUBCIRCUIT

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def read_subcircuit(text, name, pins, directions):
    """Cell instances and wire loads of one subcircuit. Anything else fails."""
    found = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if found is None or found.name is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == name:
                found = Subcircuit(name, words[2:])
            continue
        if keyword == ".ends":
            return found
        if keyword[0] != "x":
            raise NetlistError(f"line {number}: not a cell instance: {line}")
        nets = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        if len(nets) < 2:
            raise NetlistError(f"line {number}: garbled instance: {line}")
        cell = nets.pop()
        if cell == WIRE_LOAD:
            values = [word.split("=", 1)[1] for word in parameters if word.lower().startswith("c=")]
            if len(nets) != 2 or len(values) != 1:
                raise NetlistError(f"line {number}: garbled wire load: {line}")
            found.loads.append((words[0], nets[0], values[0]))
            continue
        if cell not in pins or cell not in directions:
            raise NetlistError(f"line {number}: unknown cell {cell}")
        if parameters or len(nets) != len(pins[cell]):
            raise NetlistError(f"line {number}: {cell} takes {len(pins[cell])} nets and no parameters: {line}")
        connection = dict(zip(pins[cell], nets))
        for pin, net in SUPPLY_PINS.items():
            if connection.get(pin) != net:
                raise NetlistError(f"line {number}: {words[0]} has {pin} on {connection.get(pin)}, not {net}")
        found.cells.append((words[0], cell, connection))
    if found is None:
        raise NetlistError(f"no subcircuit {name}")
    raise NetlistError(f"subcircuit {name} has no .ends")


# STRUCTURAL VERILOG

def verilog_name(net, buses=()):
    bit = BIT.match(net)
    if bit and bit.group(1) in buses:
        return net
    return net if IDENTIFIER.match(net) else f"\\{net} "


def to_verilog(circuit, directions):
    """Structural Verilog of the subcircuit's logic, supplies left out."""
    drivers = Counter()
    for instance, cell, connection in circuit.cells:
        for pin, net in connection.items():
            if directions[cell].get(pin) == "output":
                drivers[net] += 1
    shorted = [net for net, count in drivers.items() if count > 1]
    if shorted:
        raise NetlistError(f"nets driven by more than one cell: {', '.join(sorted(shorted))}")

    ports = [port for port in circuit.ports if port not in SUPPLY_PINS.values()]
    buses = {}
    singles = []
    for port in ports:
        bit = BIT.match(port)
        if bit:
            buses.setdefault(bit.group(1), []).append(int(bit.group(2)))
        else:
            singles.append(port)
    declarations = []
    for port in singles:
        declarations.append(f"  {'output' if drivers[port] else 'input'} {verilog_name(port)};")
    for bus, bits in buses.items():
        kinds = {"output" if drivers[f"{bus}[{bit}]"] else "input" for bit in bits}
        if len(kinds) != 1 or len(set(bits)) != len(bits):
            raise NetlistError(f"bus {bus} mixes directions or repeats a bit")
        declarations.append(f"  {kinds.pop()} [{max(bits)}:{min(bits)}] {bus};")

    names = [verilog_name(port) for port in singles] + list(buses)
    internal = sorted({net for _, _, connection in circuit.cells for net in connection.values()}
                      - set(circuit.ports))
    lines = [f"module {circuit.name} ({', '.join(names)});"] + declarations
    lines += [f"  wire {verilog_name(net)};" for net in internal]
    for instance, cell, connection in circuit.cells:
        pins = ", ".join(f".{pin}({verilog_name(net, buses)})" for pin, net in connection.items()
                         if pin not in SUPPLY_PINS)
        lines.append(f"  {cell} {verilog_name(instance)} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# OUTPUTS WITH ONE FUNCTION

def interchangeable_outputs(circuit, directions):
    """Pairs of output ports that can be swapped without changing the cells or their connections."""
    def signature(rename):
        return Counter((cell, tuple(sorted((pin, rename.get(net, net)) for pin, net in connection.items())))
                       for _, cell, connection in circuit.cells)

    outputs = [port for port in circuit.ports
               if any(directions[cell].get(pin) == "output" and net == port
                      for _, cell, connection in circuit.cells for pin, net in connection.items())]
    plain = signature({})
    pairs = []
    for index, first in enumerate(outputs):
        for second in outputs[index + 1:]:
            if signature({first: second, second: first}) == plain:
                pairs.append((first, second))
    return pairs


# PROOF

def used_cells(verilog_text):
    return set(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", verilog_text, re.M))


def prove(gold_text, gate_text, top, models, work):
    """Proves every output of the gate netlist equal to the same-named output of the gold one."""
    cells = used_cells(gold_text) | used_cells(gate_text)
    unknown = sorted(cells - set(models))
    if unknown:
        raise NetlistError(f"no Verilog model for {', '.join(unknown)}")
    (work / "cells.v").write_text("".join(models[cell]["text"] for cell in sorted(cells)))
    (work / "gold.v").write_text(gold_text)
    (work / "gate.v").write_text(gate_text)

    build = (f"read_verilog cells.v; read_verilog gold.v; rename {top} gold; read_verilog gate.v; rename {top} gate; "
             "setattr -mod -unset top; hierarchy -check; miter -equiv -flatten -make_outputs gold gate miter; hierarchy -top miter; "
             "write_rtlil miter.il; tee -q -o outputs.txt select -list miter/o:gold_*")
    result = subprocess.run(["yosys", "-q", "-p", build], cwd=work, capture_output=True, text=True)
    (work / "miter.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NetlistError(f"the miter cannot be built: {(result.stdout + result.stderr).strip()[-400:]}")
    listed = (work / "outputs.txt").read_text().split()
    outputs = sorted(line.split("/", 1)[1][len("gold_"):] for line in listed if line.startswith("miter/gold_"))
    if not outputs:
        raise NetlistError("the miter has no outputs")

    differing = {}
    for output in outputs:
        check = f"read_rtlil miter.il; sat -verify -prove gold_{output} gate_{output} -show-inputs miter"
        result = subprocess.run(["yosys", "-p", check], cwd=work, capture_output=True, text=True)
        (work / f"sat_{output}.log").write_text(result.stdout + result.stderr)
        if result.returncode == 0 and "SUCCESS!" in result.stdout:
            continue
        if "proof did fail" not in result.stdout + result.stderr:
            raise NetlistError(f"the proof of {output} did not run, see sat_{output}.log")
        inputs = re.findall(r"^\s*\\in_(\S+)\s+\S+\s+\S+\s+([01xz]+)\s*$", result.stdout, re.M)
        differing[output] = " ".join(f"{name}={bits}" for name, bits in inputs)
    return outputs, differing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate netlist against the transistor-level subcircuit")
    parser.add_argument("spice", type=Path)
    parser.add_argument("gates", type=Path)
    parser.add_argument("--top", default="bias_ctrl")
    parser.add_argument("--work", type=Path)
    arguments = parser.parse_args(argv)

    try:
        pins = spice_pins((KIT_CELLS / "spice" / "sg13g2_stdcell.spice").read_text())
        models = verilog_models((KIT_CELLS / "verilog" / "sg13g2_stdcell.v").read_text())
        directions = {name: model["directions"] for name, model in models.items()}
        circuit = read_subcircuit(arguments.spice.read_text(), arguments.top, pins, directions)
        if not circuit.cells:
            raise NetlistError(f"{arguments.top} holds no cells")
        gold = to_verilog(circuit, directions)
        gate = arguments.gates.read_text()
        with tempfile.TemporaryDirectory() as scratch:
            work = arguments.work or Path(scratch)
            work.mkdir(parents=True, exist_ok=True)
            outputs, differing = prove(gold, gate, arguments.top, models, work.resolve())
    except (NetlistError, OSError) as error:
        print(f"equivalence: {error}", file=sys.stderr)
        return 2

    for first, second in interchangeable_outputs(circuit, directions):
        loads = {net: value for _, net, value in circuit.loads}
        print(f"interchangeable: {first} and {second} swap into the same cells and connections; "
              f"only their wire loads differ ({loads.get(first, 'none')} and {loads.get(second, 'none')})")
    for output in outputs:
        print(f"{output}: DIFFERS at {differing[output]}" if output in differing else f"{output}: equal")
    print(f"equivalence_differences = {len(differing)}")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main())
