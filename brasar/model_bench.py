"""Model bench: block runs at the corner and sample, then the servo over the real-number model.

Run by signoff as a command bench. The block runs write params.txt in the
run's folder, and the servo converts every code under test once an
iteration on brasar_model with those parameters.
"""

import argparse
import os
import sys
from pathlib import Path

from . import model_servo
from .block_runs import NAMES, BlockRuns, residue, write_parameters
from .ngspice_log import LogError
from .servo import CODES, missing_codes


def signoff_environment(bench="the model bench"):
    """(folder, header, netlist, vref, seed) of the run that signoff gives a command bench."""
    try:
        # The seed is empty on nominal devices, whose header draws with seed 1.
        seed = int(os.environ["SIGNOFF_SEED"] or 1)
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VREF"]), seed)
    except KeyError as missing:
        sys.exit(f"{bench} runs under signoff, which sets {missing}")


def block_parameters(folder, header, netlist, vref):
    """Runs the blocks in folder, writes folder/params.txt and prints every parameter."""
    blocks = BlockRuns(folder, header, netlist)
    values = blocks.parameters(vref)
    path = Path(folder) / "params.txt"
    write_parameters(path, values)
    for name in NAMES:
        print(f"{name} = {values[name]:.10g}")
    print(f"residue = {residue(values['msb_tau_ns']):.6g}")
    for name, seconds in blocks.cpu_seconds.items():
        print(f"block run {name}: {seconds:.2f} s of CPU")
    return path


def write_edges(path, edges):
    """Every code's edge in LSB from the ideal midscale, for the datasheet's plots."""
    with open(path, "w") as table:
        table.write("code,edge_lsb,missing\n")
        for code in sorted(edges):
            table.write(f"{code},{edges[code].volts / model_servo.LSB:.6f},{int(edges[code].missing)}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--iterations", type=int, default=10)
    parser.add_argument("--first", type=int, default=1, help="lowest code under test")
    parser.add_argument("--last", type=int, default=CODES - 1, help="highest code under test")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.first <= 511 or not 513 <= arguments.last <= CODES - 1:
        sys.exit("the codes under test must hold 511 to 513")

    folder, header, netlist, vref, seed = signoff_environment()
    try:
        parameters = block_parameters(folder, header, netlist, vref)
        codes = range(arguments.first, arguments.last + 1)
        edges, converter = model_servo.run(folder / "servo", parameters, codes, arguments.iterations, seed)
        results = model_servo.figures(edges)
        write_edges(folder / "edges.csv", edges)
    except (LogError, model_servo.ModelError, ValueError) as error:
        sys.exit(f"model bench failed: {error}")

    for code in missing_codes(edges):
        print(f"missing code {code}")
    print(f"servo over the model: codes {arguments.first} to {arguments.last}, {arguments.iterations} iterations,"
          f" {converter.cpu_seconds:.2f} s of CPU")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
