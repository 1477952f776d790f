"""Figures of a recorded sweep, read from the run folders that signoff sim leaves."""

import argparse
import math
import re
import sys
from pathlib import Path

from .ngspice_log import LogError, read_text

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*\S+\s*$")
_SAMPLE = re.compile(r"^(?P<case>.+)_sample_(?P<seed>\d+)$")


def figures(text):
    """Every figure that a run printed as 'name = number'."""
    names = []
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match[1].lower() not in names:
            names.append(match[1].lower())
    if not names:
        raise LogError("the log prints no figure")
    return read_text(text, names)


def runs(spec_folder):
    """(bench, case, seed, figures, error) for each run; seed is None for a nominal run."""
    folder = Path(spec_folder)
    logs = sorted(folder.glob("*/*/run.log"))
    if not logs:
        raise LogError(f"no run logs under {folder}")
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        match = _SAMPLE.match(run)
        case, seed = (match["case"], int(match["seed"])) if match else (run, None)
        try:
            yield bench, case, seed, figures(log.read_text(errors="replace")), None
        except LogError as error:
            yield bench, case, seed, None, str(error)


def spread(values):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise ValueError("a spread needs at least two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def summary(spec_folders):
    """Lines of text for each bench and case, and the number of runs that gave no figures."""
    groups, failures, lines = {}, 0, []
    for spec_folder in spec_folders:
        for bench, case, seed, values, error in runs(spec_folder):
            if error:
                failures += 1
                lines.append(f"FAILED {bench} {case}" + (f" seed {seed}" if seed else "") + f": {error}")
                continue
            groups.setdefault((bench, case, seed is not None), []).append((seed, values))

    for (bench, case, sampled), entries in sorted(groups.items()):
        if not sampled:
            for _, values in entries:
                lines.append(f"{bench} {case}: " + ", ".join(f"{name} = {value:.6g}" for name, value in values.items()))
            continue
        entries.sort(key=lambda entry: entry[0])
        seeds = [seed for seed, _ in entries]
        lines.append(f"{bench} {case}, seeds {seeds[0]} to {seeds[-1]} ({len(seeds)} runs):")
        names = [name for name in entries[0][1] if all(name in values for _, values in entries)]
        for name in names:
            column = [values[name] for _, values in entries]
            if len(column) == 1:
                lines.append(f"  {name}: {column[0]:.6g}, one run")
                continue
            mean, sigma = spread(column)
            line = f"  {name}: mean {mean:.6g}, sigma {sigma:.4g}, from {min(column):.6g} to {max(column):.6g}"
            if len(column) <= 10:
                line += " (" + " ".join(f"{value:.6g}" for value in column) + ")"
            lines.append(line)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folders", nargs="+", help="spec folders of signoff sim runs")
    arguments = parser.parse_args(argv)
    try:
        lines, failures = summary(arguments.spec_folders)
    except LogError as error:
        sys.exit(f"sweep: {error}")
    print("\n".join(lines))
    if failures:
        sys.exit(f"sweep: {failures} runs gave no figures")


if __name__ == "__main__":
    main()
