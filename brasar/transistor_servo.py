"""Servo on the transistor-level converter: one ngspice run an iteration.

Run by signoff as a command bench. Every iteration converts the servo's
input once on the schematic with the controller in the loop, at the corner
that signoff names, and the code is read from that run's log. The same code's
edge is then found by the servo over the real-number model, with parameters
from the model bench's block runs at the same corner, and the two edges are
compared.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import model_servo
from .model_bench import block_parameters, signoff_environment
from .ngspice_log import LogError, read_file
from .servo import servo

ROOT = Path(__file__).resolve().parents[1]
VREF = 1.5
LSB = 2 * VREF / 1024
CONTROLLER = ROOT / "build/rtl/sar_ctrl_cosim.vvp"


def converter_lines(header, netlist, controller):
    """Models and cells from signoff, the converter with the controller image in the run's folder, and the fixture."""
    top = (ROOT / "benches/brasar_top.spice").read_text()
    top, count = re.subn(r'sim_args=\["[^"]*"\]', f'sim_args=["{controller.name}"]', top)
    if count != 1:
        raise RuntimeError("benches/brasar_top.spice should hold exactly one d_cosim model")
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/brasar_core.spice'}",
        top,
        f".include {ROOT / 'benches/fixture.spice'}",
    ]


def link_controller(folder, built=CONTROLLER):
    """Links the built controller image into folder, where d_cosim looks for it."""
    built = Path(built)
    if not built.is_file():
        raise FileNotFoundError(f"no controller image at {built}: run make rtl first")
    controller = Path(folder) / built.name
    controller.unlink(missing_ok=True)
    controller.symlink_to(built.resolve())
    return controller


def deck_text(volts, header, netlist, controller):
    """The run's deck: models and cells from signoff, the converter, and the steady-state input."""
    return "\n".join([
        f"* servo iteration at vd = {volts:.9f} V",
        *converter_lines(header, netlist, controller),
        f".include {ROOT / 'benches/agreement_steady.spice'}",
        f".param vd={volts:.12g}",
        ".end",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--code", type=int, default=512)
    parser.add_argument("--iterations", type=int, default=6)
    parser.add_argument("--model-iterations", type=int, default=10)
    arguments = parser.parse_args(argv)

    folder, header, netlist, vref, _ = signoff_environment("transistor_servo")
    try:
        controller = link_controller(folder)
    except FileNotFoundError as error:
        sys.exit(str(error))

    runs = []

    def convert(inputs):
        (code, volts), = inputs.items()
        index = len(runs) + 1
        deck = folder / f"servo{index}.sp"
        log = folder / f"servo{index}.log"
        deck.write_text(deck_text(volts, header, netlist, controller))
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        if done.returncode:
            raise LogError(f"ngspice exited with {done.returncode}; see {log}")
        output_code = round(read_file(log, ["code_steady"])["code_steady"])
        runs.append((volts, output_code))
        print(f"iteration {index}: vd = {volts * 1e3:.4f} mV gave code {output_code}", flush=True)
        return {code: output_code}

    try:
        edge = servo(convert, [arguments.code], LSB, iterations=arguments.iterations)[arguments.code]
    except (LogError, ValueError) as error:
        sys.exit(f"servo failed: {error}")
    if edge.missing:
        sys.exit(f"code {arguments.code} never appeared in {arguments.iterations} iterations")
    print(f"midscale_transistor_mv = {edge.volts * 1e3:.6f}")
    print(f"midscale_transistor_lsb = {edge.volts / LSB:.6f}")

    # MODEL HALF
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    try:
        parameters = block_parameters(model_folder, header, netlist, vref)
        model_edges, _ = model_servo.run(model_folder / "servo", parameters, [arguments.code],
                                         arguments.model_iterations)
    except (LogError, model_servo.ModelError, ValueError) as error:
        sys.exit(f"model servo failed: {error}")
    model_edge = model_edges[arguments.code]
    if model_edge.missing:
        sys.exit(f"code {arguments.code} never appeared on the model in {arguments.model_iterations} iterations")
    print(f"midscale_model_lsb = {model_edge.volts / LSB:.6f}")
    print(f"midscale_delta_lsb = {(model_edge.volts - edge.volts) / LSB:.6f}")


if __name__ == "__main__":
    main()
