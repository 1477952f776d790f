"""Datasheet plots from recorded runs.

Each plot is drawn from the logs of one `signoff sim` output folder, or from
the edges that a model run writes, so a plot always names the run behind it.
"""

import argparse
import csv
import re
import statistics
from pathlib import Path

from .ngspice_log import read_file
from .servo import Edge, dnl, endpoint_inl

SIZE = (6.0, 3.4)
DPI = 100
CORNERS = ["tt", "ss_cold", "ff_hot"]


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def _runs(folder, bench):
    """{run name: run.log} of one bench in a signoff sim output folder."""
    runs = {path.parent.name: path for path in sorted((Path(folder) / "spec" / bench).glob("*/run.log"))}
    if not runs:
        raise FileNotFoundError(f"no run of {bench} under {folder}")
    return runs


def read_edges(path):
    """{code: Edge} from the edges.csv of a model run, with edges in LSB."""
    edges = {}
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            code = int(row["code"])
            edges[code] = Edge(code, float(row["edge_lsb"]), row["missing"] == "1")
    if not edges:
        raise ValueError(f"{path} holds no edge")
    return edges


def linearity(edges):
    """(codes, DNL, endpoint INL) in LSB, DNL over codes whose upper neighbour was converted too."""
    profile = endpoint_inl(edges)
    codes = sorted(code for code in edges if code + 1 in edges)
    return codes, [dnl(edges, code, 1.0) for code in codes], profile


# PLOTS
def plot_linearity(edges_file, png, label):
    pyplot = _pyplot()
    codes, widths, profile = linearity(read_edges(edges_file))
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    upper.plot(codes, widths, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(sorted(profile), [profile[code] for code in sorted(profile)], linewidth=0.6, color="tab:red")
    lower.set_ylabel("endpoint INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def plot_offset(folder, png, label):
    pyplot = _pyplot()
    runs = _runs(folder, "comparator_offset")
    samples = []
    for name, log in runs.items():
        match = re.search(r"sample_(\d+)$", name)
        if match:
            samples.append((int(match[1]), read_file(log, ["offset_mv"])["offset_mv"]))
    if len(samples) < 2:
        raise ValueError(f"fewer than two mismatch samples of comparator_offset under {folder}")
    samples.sort()
    seeds = [seed for seed, _ in samples]
    offsets = [offset for _, offset in samples]
    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)

    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.plot(seeds, offsets, "o", markersize=4)
    for level, style in ((mean, "-"), (mean + 3 * sigma, "--"), (mean - 3 * sigma, "--")):
        axis.axhline(level, color="gray", linestyle=style, linewidth=0.8)
    axis.set_xlabel("seed")
    axis.set_ylabel("input-referred offset (mV)")
    axis.set_title(f"{label}\nmean {mean:+.2f} mV, sigma {sigma:.2f} mV, dashed at 3 sigma (limit ±15 mV)", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def plot_current(folder, png, label):
    pyplot = _pyplot()
    runs = _runs(folder, "power")
    vdd, vref = [], []
    for corner in CORNERS:
        if corner not in runs:
            raise FileNotFoundError(f"no power run at {corner} under {folder}")
        values = read_file(runs[corner], ["vdd_ua", "vref_ua"])
        vdd.append(values["vdd_ua"])
        vref.append(values["vref_ua"])

    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.bar(CORNERS, vdd, label="vdd", width=0.5)
    axis.bar(CORNERS, vref, bottom=vdd, label="vref", width=0.5)
    for index, total in enumerate(a + b for a, b in zip(vdd, vref)):
        axis.text(index, total, f"{total:.1f}", ha="center", va="bottom", fontsize=8)
    axis.set_ylabel("average current at 1 MS/s (uA)")
    axis.set_title(label, fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--edges", help="edges.csv of a model run")
    parser.add_argument("--offset", help="signoff sim output folder of comparator_offset with samples")
    parser.add_argument("--power", help="signoff sim output folder of power at tt, ss_cold and ff_hot")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    if arguments.edges:
        plot_linearity(arguments.edges, out / "dnl_inl.png", "model at tt, nominal devices, servo at N = 10")
    if arguments.offset:
        plot_offset(arguments.offset, out / "comparator_offset.png", "extracted comparator at tt, 30 seeds")
    if arguments.power:
        plot_current(arguments.power, out / "current.png", "vcm and buffers schematic, other leaves extracted, power bench")


if __name__ == "__main__":
    main()
