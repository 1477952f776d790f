"""Wiring coupling between the top plate and each bit's bus in an extracted DAC array."""

import argparse
import re
import sys
from pathlib import Path

from brasar.netlist import NetlistError, one_subckt

BITS = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd"]
TOP = "top"
UNITS = 1024
MIM_FF = 5.445   # one 1.5 x 1.5 um unit at tt, as the dac_mismatch bench reads the schematic
MIM_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_m3_1$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read(text):
    """Returns ({bit: coupling to top in F}, {bit: MIM units}, (w, l) of the units)."""
    head, body, _ = one_subckt(text)
    ports = head.split()[2:]
    missing = [net for net in [TOP] + BITS if net not in ports]
    if missing:
        raise NetlistError(f"the subcircuit has no port {', '.join(missing)}")

    coupling = {bit: 0.0 for bit in BITS}
    units = {bit: 0 for bit in BITS}
    sizes = set()
    for number, line in body:
        where = f"line {number}"
        fields = line.split()
        letter = fields[0][0].lower()
        if letter == "c" and len(fields) == 4:
            farads = value(fields[3], where)
            nets = set(fields[1:3])
            if TOP in nets and len(nets) == 2:
                other = (nets - {TOP}).pop()
                if other in coupling:
                    coupling[other] += farads
        elif letter == "r" and len(fields) == 4:
            value(fields[3], where)
        elif letter == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            if len(plain) != 3 or not MIM_MODEL.match(plain[2]):
                raise NetlistError(f"{where}: cannot read '{line}'")
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            count = value(parameters.get("m", "1"), where)
            if count != int(count) or count < 1:
                raise NetlistError(f"{where}: m={parameters['m']} is not a count")
            if "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"{where}: a MIM unit without w or l")
            top, bottom = plain[:2]
            if top == TOP and bottom in units:
                units[bottom] += int(count)
                sizes.add((value(parameters["w"], where), value(parameters["l"], where)))
            elif TOP in (top, bottom):
                raise NetlistError(f"{where}: a unit from top to {bottom if top == TOP else top}, which is no bit")
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")

    empty = [bit for bit in BITS if not units[bit]]
    if empty:
        raise NetlistError(f"no MIM unit from top to {', '.join(empty)}")
    if sum(units.values()) != UNITS:
        raise NetlistError(f"{sum(units.values())} units on top, not {UNITS}")
    if len(sizes) != 1:
        raise NetlistError(f"units of more than one size: {sorted(sizes)}")
    return coupling, units, sizes.pop()


def measure(text, mim_ff=MIM_FF):
    """Per bit (coupling fF, fF per unit), the unit in fF and the midscale error in LSB."""
    coupling, units, _ = read(text)
    femto = {bit: farads * 1e15 for bit, farads in coupling.items()}
    unit = (UNITS * mim_ff + sum(femto.values())) / UNITS
    error = (femto["b9"] - sum(femto[bit] for bit in BITS[1:])) / unit
    rows = {bit: (femto[bit], femto[bit] / units[bit], units[bit]) for bit in BITS}
    return rows, unit, error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="extracted netlist of sar_dac_array")
    parser.add_argument("--mim-ff", type=float, default=MIM_FF, help="capacitance of one MIM unit (fF)")
    args = parser.parse_args(argv)
    try:
        rows, unit, error = measure(args.netlist.read_text(), args.mim_ff)
    except (OSError, NetlistError) as failure:
        print(f"array_coupling: {args.netlist}: {failure}", file=sys.stderr)
        return 1
    print(f"{'bit':<4} {'units':>5} {'coupling_fF':>12} {'per_unit_fF':>12}")
    for bit, (femto, per_unit, count) in rows.items():
        print(f"{bit:<4} {count:>5} {femto:>12.4f} {per_unit:>12.5f}")
    print(f"unit_ff = {unit:.4f}")
    print(f"midscale_error_lsb = {error:+.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
