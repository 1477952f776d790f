"""Distortion of the held sample over a coherent record, from the runs of the sampler linearity bench."""

import argparse
import cmath
import csv
import math
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

from .ngspice_log import LogError, read_file

CONFIG = "benches/linearity.toml"
BENCH = "sampler_linearity"
HARMONICS = range(2, 10)
SAMPLE_SPREAD_NS = 1.0   # the read-out instant's allowed wander from frame to frame


class RecordError(RuntimeError):
    """A record cannot be put together or analysed."""


# READING THE RUNS
def read_run(log, frames):
    """The held samples of one run, in volts, in frame order."""
    names = ["clock_period_ns"] + [f"held_{frame}" for frame in range(1, frames + 1)]
    names += [f"held_ns_{frame}" for frame in range(1, frames + 1)]
    values = read_file(log, names)

    # A run of another length, or one that read the wrong comparator edge, would join into a false record.
    text = Path(log).read_text(errors="replace")
    if f"held_{frames + 1} =" in text:
        raise LogError(f"{log} holds more than {frames} frames")
    period = values["clock_period_ns"]
    instants = [values[f"held_ns_{frame}"] for frame in range(1, frames + 1)]
    if not all(2 * period < instant < 3 * period for instant in instants):
        raise LogError(f"{log}: a sample was read outside clock 2 of its frame")
    if max(instants) - min(instants) > SAMPLE_SPREAD_NS:
        raise LogError(f"{log}: the read-out instants spread over {max(instants) - min(instants):.2f} ns")
    return [values[f"held_{frame}"] for frame in range(1, frames + 1)]


def run_log(folder):
    """The one ngspice log that a signoff sim run of the bench left in its folder."""
    logs = sorted(Path(folder).glob(f"spec/{BENCH}/*/run.log"))
    if len(logs) != 1:
        raise LogError(f"{folder} holds {len(logs)} run logs of {BENCH}, not one")
    return logs[0]


def read_record(folders, frames):
    samples = []
    for folder in folders:
        samples += read_run(run_log(folder), frames)
    return samples


# SPECTRUM
def harmonic_bin(harmonic, cycles, points):
    position = harmonic * cycles % points
    return min(position, points - position)


def spectrum(samples, cycles):
    """Fundamental amplitude and distortion of a coherent record, by DFT with no window."""
    points = len(samples)
    if points < 8 or points % 2:
        raise RecordError(f"a record of {points} points cannot be analysed")
    if not 0 < cycles < points / 2 or math.gcd(cycles, points) != 1:
        raise RecordError(f"{cycles} cycles in {points} points is not a coherent record with distinct phases")

    power = []
    for index in range(points // 2 + 1):
        total = sum(sample * cmath.exp(-2j * math.pi * index * position / points) for position, sample in enumerate(samples))
        share = 1 if index in (0, points // 2) else 2
        power.append(share * (abs(total) / points) ** 2)

    bins = {harmonic: harmonic_bin(harmonic, cycles, points) for harmonic in HARMONICS}
    if any(place in (0, cycles) for place in bins.values()):
        raise RecordError(f"a harmonic of {cycles} cycles in {points} points falls on DC or the fundamental")
    fundamental = power[cycles]
    if fundamental <= 0:
        raise RecordError("the record holds no fundamental")

    def dbc(value):
        return 10 * math.log10(value / fundamental) if value > 0 else -math.inf

    distortion = sum(power[place] for place in set(bins.values()))
    spur = max(value for index, value in enumerate(power) if index not in (0, cycles))
    return {
        "fundamental_mv": 1e3 * math.sqrt(2 * fundamental),
        "h3_dbc": dbc(power[bins[3]]),
        "thd_dbc": dbc(distortion),
        "sfdr_db": -dbc(spur),
        "harmonics_dbc": {harmonic: dbc(power[place]) for harmonic, place in bins.items()},
    }


# RUNS THROUGH SIGNOFF
def run_folder(out, corner, cycles, index):
    return Path(out) / corner / f"fin_{cycles}" / f"run_{index}"


def command(corner, cycles, index, frames, points, folder):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", str(folder),
            "--at", f"fin_cycles={cycles}", "--at", f"record_frames={points}",
            "--at", f"run_frames={frames}", "--at", f"run_index={index}"]


def simulate(jobs, out, parallel, points):
    """Runs every (corner, cycles, index, command) with at most parallel at once. Returns the failed jobs."""
    pending, failed, lock = list(jobs), [], threading.Lock()
    start, done = time.monotonic(), [0]
    timing = Path(out) / "timing.csv"
    timing.parent.mkdir(parents=True, exist_ok=True)
    with open(timing, "w", newline="") as file:
        csv.writer(file).writerow(["corner", "fin_cycles", "run", "cpu_s", "wall_s", "status"])

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                corner, cycles, index, argv = pending.pop(0)
            folder = Path(argv[argv.index("--out") + 1])
            folder.parent.mkdir(parents=True, exist_ok=True)
            began = time.monotonic()
            with open(folder.parent / f"{folder.name}.log", "w") as log:
                process = subprocess.Popen(argv, stdout=log, stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            wall = time.monotonic() - began
            cpu = usage.ru_utime + usage.ru_stime
            with lock:
                done[0] += 1
                state = "ok" if process.returncode == 0 else f"exit {process.returncode}"
                if process.returncode:
                    failed.append((corner, cycles, index))
                print(f"[{done[0]}/{len(jobs)}] {corner} fin {cycles}/{points} run {index}: "
                      f"{cpu:.1f} s CPU, {wall:.1f} s wall, {state} ({time.monotonic() - start:.0f} s since start)", flush=True)
                with open(timing, "a", newline="") as file:
                    csv.writer(file).writerow([corner, cycles, index, f"{cpu:.1f}", f"{wall:.1f}", state])

    threads = [threading.Thread(target=worker) for _ in range(max(1, parallel))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return failed


# TABLE
COLUMNS = ["corner", "fin_mhz", "fundamental_mv", "h3_dbc", "thd_dbc", "sfdr_db"]


def table(out, corners, records, runs, frames):
    """Writes linearity.csv and linearity.md in out. Returns the records that could not be read."""
    points = runs * frames
    rows, failures = [], []
    for corner in corners:
        for cycles in records:
            folders = [run_folder(out, corner, cycles, index) for index in range(runs)]
            try:
                figures = spectrum(read_record(folders, frames), cycles)
            except (LogError, RecordError) as error:
                failures.append(f"{corner} fin {cycles}/{points}: {error}")
                rows.append({"corner": corner, "fin_mhz": f"{cycles}/{points}", "error": str(error)})
                continue
            rows.append({"corner": corner, "fin_mhz": f"{cycles}/{points}"} | figures)

    Path(out).mkdir(parents=True, exist_ok=True)
    with open(Path(out) / "linearity.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(COLUMNS + [f"h{harmonic}_dbc" for harmonic in HARMONICS] + ["error"])
        for row in rows:
            if "error" in row:
                writer.writerow([row["corner"], row["fin_mhz"]] + [""] * (len(COLUMNS) - 2 + len(HARMONICS)) + [row["error"]])
                continue
            writer.writerow([row["corner"], row["fin_mhz"]] + [f"{row[name]:.2f}" for name in COLUMNS[2:]]
                            + [f"{row['harmonics_dbc'][harmonic]:.2f}" for harmonic in HARMONICS] + [""])

    lines = ["| corner | fin (MHz) | fundamental (mV) | H3 (dBc) | THD (dBc) | SFDR (dB) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        if "error" in row:
            lines.append(f"| {row['corner']} | {row['fin_mhz']} | failed: {row['error']} | | | |")
        else:
            lines.append(f"| {row['corner']} | {row['fin_mhz']} | {row['fundamental_mv']:.1f} | {row['h3_dbc']:.1f} "
                         f"| {row['thd_dbc']:.1f} | {row['sfdr_db']:.1f} |")
    (Path(out) / "linearity.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "table"], help="run the records and tabulate, or tabulate runs already made")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--records", default="29,3", help="sine periods in each record, one record each")
    parser.add_argument("--runs", type=int, default=4, help="ngspice runs a record")
    parser.add_argument("--frames", type=int, default=16, help="frames a run, besides its warm-up frame")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default="build/linearity")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    records = [int(cycles) for cycles in args.records.split(",") if cycles]
    points = args.runs * args.frames
    status = 0
    if args.action == "run":
        jobs = [(corner, cycles, index, command(corner, cycles, index, args.frames, points, run_folder(args.out, corner, cycles, index)))
                for cycles in records for corner in corners for index in range(args.runs)]
        failed = simulate(jobs, args.out, args.jobs, points)
        for corner, cycles, index in failed:
            print(f"FAILED {corner} fin {cycles}/{points} run {index}: see {run_folder(args.out, corner, cycles, index)}.log")
        status = 1 if failed else 0
    failures = table(args.out, corners, records, args.runs, args.frames)
    for failure in failures:
        print(f"FAILED {failure}")
    return 1 if failures else status


if __name__ == "__main__":
    sys.exit(main())
