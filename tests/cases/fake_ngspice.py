"""Stands in for ngspice -b on a servo range deck, as a static converter with the edges of FAKE_EDGES.

FAKE_FAIL (exit, drop, garble or extra_valid) spoils the run in the folder named by FAKE_FAIL_RUN.
"""

import csv
import os
import re
import sys
from pathlib import Path

PERIOD_NS = 76.923
FIRST_EDGE_NS = 38.96
LSB = 3.0 / 1024


def edge_table():
    edges = {code: float(code - 512) for code in range(1, 1024)}
    if os.environ.get("FAKE_EDGES"):
        with open(os.environ["FAKE_EDGES"]) as table:
            for row in csv.DictReader(table):
                edges[int(row["code"])] = float(row["edge_lsb"])
    return [edges[code] for code in range(1, 1024)]


def convert(volts, edges):
    level = volts / LSB
    return sum(1 for edge in edges if edge <= level)


def nanoseconds(text):
    return float(text[:-1]) if text.endswith("n") else float(text) * 1e9


def pwl(deck, name):
    match = re.search(rf"(?ms)^{name} \S+ 0 pwl\((.*?)\)", deck)
    tokens = match[1].replace("+", " ").split()
    return [(nanoseconds(time), float(value)) for time, value in zip(tokens[::2], tokens[1::2])]


def at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start) if end > start else high
    return points[-1][1]


def settings():
    local = Path(".spiceinit")
    path = local if local.is_file() else Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    text = path.read_text() if path.is_file() else ""
    found = {}
    for name in ("xtrtol", "num_threads"):
        match = re.search(rf"(?m)^set {name}=(\S+)", text)
        found[name] = match[1] if match else ""
    return found


def main():
    deck = Path(sys.argv[-1]).read_text()
    failure = os.environ.get("FAKE_FAIL", "") if Path.cwd().name == os.environ.get("FAKE_FAIL_RUN") else ""
    if failure == "exit":
        print("Error: fake failure")
        sys.exit(1)

    found = settings()
    print(f"simulator_xtrtol = {found['xtrtol']}")
    print(f"simulator_threads = {found['num_threads']}")
    print("  Measurements for Transient Analysis")

    edges = edge_table()
    positive, negative = pwl(deck, "vinp"), pwl(deck, "vinn")
    measures = re.findall(r"(?m)^\.meas tran (\w+) (find v\(code\) )?when v\(valid\)=\{vdd/2\} fall=(\d+)$", deck)
    for index, (name, find, fall) in enumerate(measures):
        frame = int(fall) - 1
        if find:
            if failure == "drop" and index == 1:
                continue
            sample = FIRST_EDGE_NS + (1 + 13 * frame + 1.5) * PERIOD_NS
            code = convert(at(positive, sample) - at(negative, sample), edges)
            value = "nan" if failure == "garble" and index == 1 else f"{code:.6e}"
        else:
            frames = frame if failure == "extra_valid" else frame + 1
            value = f"{(FIRST_EDGE_NS + (1 + 13 * frames) * PERIOD_NS + 0.4) * 1e-9:.6e}"
        print(f"{name:<20}=  {value}")


if __name__ == "__main__":
    main()
