import re
import sys
from collections import OrderedDict

AREAS = ("as", "ad", "ps", "pd")
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = match[2].lower()
    if suffix not in scale:
        raise ValueError(f"cannot read the unit of {text}")
    return float(match[1]) * scale[suffix]


def merged(lines):
    """The lines with each group of parallel MOS units written once. Source and drain may be swapped."""
    out, groups, seen_subckt = [], OrderedDict(), False
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith(".subckt"):
            seen_subckt = True
        if not words or not words[0][0] in "Xx" or len(words) < 6 or not MOS.match(words[5]):
            out.append(line)
            continue
        name, drain, gate, source, body, model, *values = words
        pairs = [value.split("=", 1) for value in values]
        if any(len(pair) != 2 for pair in pairs):
            raise ValueError(f"cannot read the parameters of {name}")
        parameters = {key.lower(): value for key, value in pairs}
        if "m" in parameters:
            raise ValueError(f"{name} already has m")
        fixed = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS))
        key = (model, *sorted((drain, source)), gate, body, fixed)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, drain, gate, source, body, model, parameters))
    if not seen_subckt:
        raise ValueError("no .subckt in the netlist")

    text = []
    for line in out:
        if isinstance(line, str):
            text.append(line)
            continue
        units = groups[line]
        name, drain, gate, source, body, model, parameters = units[0]
        fields = [f"{key}={value}" for key, value in parameters.items() if key not in AREAS]
        fields += [f"{key}={sum(number(unit[6][key]) for unit in units) / len(units):.6g}" for key in AREAS if key in parameters]
        text.append(" ".join([name, drain, gate, source, body, model, *fields, f"m={len(units)}"]))
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    with open(sys.argv[1]) as source:
        lines = source.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        sys.exit(f"{sys.argv[1]} is no extracted netlist")
    try:
        text = merged(lines)
    except ValueError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
    text[0] = re.sub(r"extracted by .*", "extracted by Magic, parallel MOS units merged", text[0])
    with open(sys.argv[2], "w") as target:
        target.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
