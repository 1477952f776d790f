"""The servo over the real-number model in Icarus: one vvp run an iteration.

The harness is compiled from the project's sources in the run's own folder,
so a patched source is what runs.
"""

import resource
import subprocess
from pathlib import Path

from .servo import dnl, endpoint_inl, missing_codes, servo, worst

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/brasar_servo_tb.sv", ROOT / "model/brasar_model.sv", ROOT / "rtl/sar_ctrl.sv"]
VREF = 1.5
LSB = 2 * VREF / 1024


class ModelError(RuntimeError):
    """Icarus failed or wrote a code file that does not match its inputs."""


class ModelConverter:
    """Converts {code under test: volts} once each on brasar_model.

    Iteration k runs with noise seed 100 seed + k, so each iteration draws
    its own noise and a rerun with the same seed gives the same codes.
    """

    def __init__(self, folder, parameters=None, seed=1):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = Path(parameters).resolve() if parameters else None
        self.seed = seed
        self.iteration = 0
        self.cpu_seconds = 0.0
        self.image = self.folder / "brasar_servo.vvp"
        self._run(["iverilog", "-g2012", "-s", "brasar_servo_tb", "-o", self.image.name, *map(str, SOURCES)])

    def _run(self, command):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if done.returncode:
            raise ModelError(f"{command[0]} exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
        return done

    def __call__(self, inputs):
        self.iteration += 1
        codes = list(inputs)
        stem = f"iteration{self.iteration}"
        (self.folder / f"{stem}.inputs").write_text("".join(f"{inputs[code]:.12e}\n" for code in codes))
        command = ["vvp", "-n", self.image.name, f"+inputs={stem}.inputs", f"+codes={stem}.codes",
                   f"+seed={100 * self.seed + self.iteration}"]
        if self.parameters:
            command.append(f"+params={self.parameters}")
        self._run(command)
        try:
            lines = (self.folder / f"{stem}.codes").read_text().split()
            outputs = [int(line) for line in lines]
        except (OSError, ValueError) as error:
            raise ModelError(f"unreadable codes of {stem}: {error}") from None
        if len(outputs) != len(codes):
            raise ModelError(f"{stem} gave {len(outputs)} codes for {len(codes)} inputs")
        return dict(zip(codes, outputs))


def figures(edges):
    """DNL of codes 511 and 512, the worst endpoint INL and the missing codes."""
    code, value = worst(endpoint_inl(edges))
    return {
        "dnl_511_lsb": dnl(edges, 511, LSB),
        "dnl_512_lsb": dnl(edges, 512, LSB),
        "inl_lsb": abs(value),
        "inl_code": code,
        "missing_codes": len(missing_codes(edges)),
    }


def run(folder, parameters, codes, iterations, seed=1):
    """Edges of the codes by the servo over the model; returns (edges, converter)."""
    converter = ModelConverter(folder, parameters, seed)
    return servo(converter, codes, LSB, iterations=iterations), converter
