"""Parameters of the real-number model from ngspice runs of its blocks at one corner and sample.

Each block run is a bench deck of benches/ with the run's models and cells
included after its title line, as signoff composes a deck, run in the
caller's folder. Every value is read strictly from that run's own log.
"""

import math
import re
import resource
import subprocess
from pathlib import Path

from .ngspice_log import LogError, read_file

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 76.923
BITS = [str(bit) for bit in range(9, -1, -1)] + ["d"]
CAPACITORS = [f"c{side}{bit}_ff" for side in "pn" for bit in BITS]

# Model parameters in the order of a parameter file.
NAMES = CAPACITORS + ["ctop_p_ff", "ctop_n_ff", "offset_mv", "kickback_mv", "noise_mv", "msb_tau_ns", "vref_v"]

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


def spice_number(text):
    """A SPICE value such as 10f or 2.5meg, in SI units."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * _SUFFIX.get(match[2], 1.0)


def core_capacitor(name, path=ROOT / "spice/brasar_core.spice"):
    """Value in fF of one capacitor written in the core's netlist."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)", Path(path).read_text())
    if len(found) != 1:
        raise LogError(f"{path} should hold capacitor {name} exactly once, found {len(found)}")
    return spice_number(found[0]) * 1e15


def compose(bench, header, netlist):
    """The bench deck with the run's models and cells after its title line."""
    text = Path(bench).read_text()
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


class BlockRuns:
    """Runs bench decks in one folder and keeps the CPU seconds of each."""

    def __init__(self, folder, header, netlist, benches=ROOT / "benches"):
        self.folder = Path(folder)
        self.benches = Path(benches)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.cpu_seconds = {}
        # Not every bench deck sets one thread itself, and ngspice reads this
        # file from the folder it runs in.
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    def run(self, name, names):
        bench = self.benches / f"{name}.sp"
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(compose(bench, self.header, self.netlist))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                  stdout=output, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if done.returncode:
            raise LogError(f"ngspice exited with {done.returncode} on {name}; see {log}")
        return read_file(log, names)

    def parameters(self, vref):
        """{name: value} of every model parameter, in the order of NAMES."""
        values = {}
        values.update(self.run("dac_mismatch", CAPACITORS))

        # Top-plate parasitic: the array, switches and comparator by AC, the
        # core's wire from its netlist.
        load = self.run("top_plate_load", ["ctop_p_load_ff", "ctop_n_load_ff"])
        values["ctop_p_ff"] = load["ctop_p_load_ff"] + core_capacitor("cwire_top_p")
        values["ctop_n_ff"] = load["ctop_n_load_ff"] + core_capacitor("cwire_top_n")

        values.update(self.run("comparator_offset_search", ["offset_mv"]))
        values.update(self.run("dac_kickback", ["kickback_mv"]))
        values.update(self.run("comparator_noise", ["noise_mv"]))
        values.update(self.run("dac_settling", ["msb_tau_ns"]))
        values["vref_v"] = float(vref)

        for name in CAPACITORS + ["ctop_p_ff", "ctop_n_ff", "msb_tau_ns"]:
            if not values[name] > 0:
                raise LogError(f"{name} = {values[name]} is not positive")
        if values["noise_mv"] < 0:
            raise LogError(f"noise_mv = {values['noise_mv']} is negative")
        return {name: values[name] for name in NAMES}


def residue(msb_tau_ns, period_ns=PERIOD_NS):
    """Unsettled fraction of the MSB step at its decision, half a clock after the drivers switch."""
    return math.exp(-(period_ns / 2) / msb_tau_ns)


def write_parameters(path, values):
    Path(path).write_text("".join(f"{name} = {values[name]:.10g}\n" for name in NAMES))
