"""Merge the parallel fingers of each device in Magic's extracted netlist back into one instance.

Magic writes every finger of a drawn MOS as its own instance, and each instance costs the
converter benches about as much as a whole device. Fingers that share gate, body, model, W and L
and join the same two diffusion nets (in either order) are one device, so they become one
instance with m and mult equal to their count, as the schematics write them. The kit's mismatch
then scales as 1/sqrt(mult), as it does for the schematic. Every other element, the MIM units,
the poly resistors and every extracted capacitance among them, is kept as it was written.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

from brasar.netlist import NetlistError, one_subckt

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
RESISTOR_MODEL = re.compile(r"^sky130_fd_pr__res_x?high_po(_\d+p\d+)?$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
TERMINAL_PAIRS = (("ad", "as"), ("pd", "ps"))


def number(text, where):
    if not NUMBER.match(text):
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(text)


def parse_mos(fields, where):
    """X d g s b model key=value ... -> (nets, model, parameters)."""
    nets, model, parameters = fields[1:5], fields[5], OrderedDict()
    for item in fields[6:]:
        match = PARAMETER.match(item)
        if not match:
            raise NetlistError(f"{where}: cannot read '{item}'")
        parameters[match.group(1)] = number(match.group(2), where)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: MOS without {key}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"{where}: an extracted finger already carries m or mult")
    return nets, model, parameters


def check_other(fields, where):
    """A MIM unit (two nets and its model), a poly resistor (two nets, body and model, then
    numbers only) or a two-terminal C or R with a value."""
    letter = fields[0][0].lower()
    if letter == "x":
        plain = [field for field in fields[1:] if "=" not in field]
        if len(plain) == 3 and MIM_MODEL.match(plain[2]):
            return
        if len(plain) == 4 and RESISTOR_MODEL.match(plain[3]) and fields[1:5] == plain:
            for item in fields[5:]:
                match = PARAMETER.match(item)
                if not match:
                    raise NetlistError(f"{where}: cannot read '{item}'")
                number(match.group(2), where)
            return
    elif letter in "cr" and len(fields) == 4:
        number(fields[3].rstrip("fF"), where)
        return
    raise NetlistError(f"{where}: cannot read '{' '.join(fields)}'")


def is_mos(fields):
    plain = [field for field in fields[1:] if "=" not in field]
    if fields[0][0] in "xX" and plain and MOS_MODEL.match(plain[-1]):
        if len(plain) != 5 or fields[5] != plain[-1]:
            raise NetlistError(f"cannot read '{' '.join(fields)}'")
        return True
    return False


def merge(text):
    """Returns (merged netlist text, fingers read, devices written)."""
    head, body, tail = one_subckt(text)

    devices = OrderedDict()  # key -> [name, d, s, fingers, sums]
    kept, fingers = [], 0
    for number_, line in body:
        where = f"line {number_}"
        fields = line.split()
        if is_mos(fields):
            (drain, gate, source, body), model, parameters = parse_mos(fields, where)
            key = (model, parameters["w"], parameters["l"], gate, body, frozenset((drain, source)))
            if key not in devices:
                devices[key] = [fields[0], drain, source, 0, OrderedDict((k, 0.0) for k in parameters)]
                kept.append(key)
            device = devices[key]
            if set(parameters) != set(device[4]):
                raise NetlistError(f"{where}: fingers of {device[0]} carry different parameters")
            swapped = drain != device[1]
            for name, value in parameters.items():
                if swapped:
                    for first, second in TERMINAL_PAIRS:
                        name = {first: second, second: first}.get(name, name)
                device[4][name] += value
            device[3] += 1
            fingers += 1
        else:
            check_other(fields, where)
            kept.append(line)

    out = [f"* {head.split()[1]}, extracted by Magic, parallel fingers merged by brasar.merge_fingers", head]
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model = item[0]
        name, drain, source, count, sums = devices[item]
        gate, body = item[3], item[4]
        values = " ".join(f"{key}={format(total / count, '.6g')}" for key, total in sums.items())
        multiple = f" m={count} mult={count}" if count > 1 else ""
        out.append(f"{name} {drain} {gate} {source} {body} {model} {values}{multiple}")
    out.append(tail)
    return "\n".join(out) + "\n", fingers, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's extracted netlist of one cell")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        merged, fingers, devices = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(merged)
    print(f"{args.netlist}: {fingers} MOS fingers merged into {devices} devices -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
