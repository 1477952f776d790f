import argparse
import csv
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from . import model_servo
from .model_bench import block_parameters, signoff_environment
from .ngspice_log import LogError, read_file
from .servo import CODES, dnl, endpoint_inl, missing_codes, servo, worst
from .transistor_servo import CONTROLLER, LSB, ROOT, converter_lines, link_controller

# FRAME TIMING
# Rising edges of clk cross mid-supply at 38.96 ns and every period after, and
# the first frame after the reset release starts on the second of them.
PERIOD_NS = 76.923
FIRST_EDGE_NS = 38.96
CLOCKS = 13
STEP_DELAY_NS = 10
EDGE_NS = 1
COMMON_MODE = 0.75

# The first conversions after reset start from the reset state, not from a
# conversion of a neighbouring input. Each run converts its first input in two
# frames that are not read, so the first code read is the third conversion after
# reset, which the agreement bench takes as its steady state.
WARMUP_FRAMES = 2


class RunError(RuntimeError):
    """A range's ngspice run failed or its log does not hold every code."""


def clock_ns(frame, clock):
    """Rising edge of one clock of a frame, counted from the first frame after reset."""
    return FIRST_EDGE_NS + (1 + CLOCKS * frame + clock) * PERIOD_NS


def sampling_ns(frame):
    return clock_ns(frame, 1) + PERIOD_NS / 2


def split(codes, count):
    """count contiguous ranges of the sorted codes, in ascending order, whose sizes differ by one at most."""
    codes = sorted(set(codes))
    if count < 1:
        raise ValueError("the codes need at least one range")
    if count > len(codes):
        raise ValueError(f"{count} ranges for {len(codes)} codes: give each range one code at least")
    size, extra = divmod(len(codes), count)
    ranges = []
    start = 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        ranges.append(codes[start:end])
        start = end
    return ranges


def stimulus(levels):
    """(ns, volts) points of the differential input, one level a frame after the warm-up frames.

    The first level is held through the warm-up frames. Each later level is
    stepped in at clock 5 of the frame before its own, after that frame's
    sampling instant, so every frame tracks exactly one level.
    """
    if not levels:
        raise ValueError("a run needs at least one input")
    points = [(0.0, levels[0])]
    for frame, (old, new) in enumerate(zip(levels, levels[1:]), start=WARMUP_FRAMES):
        step = clock_ns(frame, 5) + STEP_DELAY_NS
        points += [(step, old), (step + EDGE_NS, new)]
    return points


def stop_ns(count):
    """End of the transient, past the valid of the last frame."""
    return clock_ns(WARMUP_FRAMES + count, 2)


def pwl_lines(name, points, sign):
    pairs = [f"{ns:.4f}n {COMMON_MODE + sign * volts / 2:.12g}" for ns, volts in points]
    lines = [f"{name} {name}_bench 0 pwl({pairs[0]}"]
    for start in range(1, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    lines[-1] += ")"
    return lines


def range_deck(inputs, header, netlist, controller, reltol=None, save=()):
    """Deck of one range: {code under test: volts} converted in ascending order of code."""
    codes = sorted(inputs)
    levels = [inputs[code] for code in codes]
    frames = WARMUP_FRAMES + len(codes)
    lines = [f"* servo over codes {codes[0]} to {codes[-1]}", *converter_lines(header, netlist, controller)]
    if reltol is not None:
        lines.append(f".option reltol={reltol:g}")
    lines.append(f".include {ROOT / 'benches/servo_range.spice'}")
    points = stimulus(levels)
    lines += pwl_lines("vinp", points, 1) + pwl_lines("vinn", points, -1)
    lines.append(".save " + " ".join(["v(valid)", "v(code)", *save]))
    lines.append(f".tran 2n {stop_ns(len(codes)):.1f}n 0 10n")
    for frame, code in enumerate(codes, start=WARMUP_FRAMES):
        lines.append(f".meas tran code_{code} find v(code) when v(valid)={{vdd/2}} fall={frame + 1}")
    lines.append(f".meas tran last_valid when v(valid)={{vdd/2}} fall={frames}")
    lines += [".end", ""]
    return "\n".join(lines)


def read_range(log, codes, xtrtol):
    """{code under test: output code} from a range's log, read strictly."""
    codes = sorted(codes)
    names = [f"code_{code}" for code in codes] + ["last_valid", "simulator_xtrtol", "simulator_threads"]
    values = read_file(log, names)
    if values["simulator_threads"] != 1:
        raise LogError(f"the run used {values['simulator_threads']:g} threads, not one")
    if values["simulator_xtrtol"] != xtrtol:
        raise LogError(f"the run had xtrtol {values['simulator_xtrtol']:g}, not the {xtrtol:g} of signoff's init")

    # Every frame gives one valid, so the last one must fall as the frame after the last read frame starts.
    expected = clock_ns(WARMUP_FRAMES + len(codes), 0)
    if abs(values["last_valid"] * 1e9 - expected) > PERIOD_NS / 2:
        raise LogError(f"the last valid fell at {values['last_valid'] * 1e9:.1f} ns, not near {expected:.1f} ns")

    outputs = {}
    for code in codes:
        value = values[f"code_{code}"]
        output = round(value)
        if abs(value - output) > 0.01 or not 0 <= output < CODES:
            raise LogError(f"code_{code} = {value:g} is not an output code")
        outputs[code] = output
    return outputs


def init_xtrtol(environment=os.environ):
    """xtrtol of the .spiceinit that signoff gives its ngspice runs through SPICE_USERINIT_DIR."""
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder:
        raise RunError("SPICE_USERINIT_DIR is not set, so the runs would miss signoff's [spice] init")
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise RunError(f"no .spiceinit at {path}")
    found = re.findall(r"(?m)^\s*set\s+xtrtol\s*=\s*(\S+)", path.read_text())
    if len(found) != 1:
        raise RunError(f"{path} should set xtrtol exactly once, as signoff/brasar.toml's init does")
    return float(found[0])


class TransistorConverter:
    """Converts {code under test: volts} once each, one ngspice run a range of codes, the runs in parallel."""

    def __init__(self, folder, header, netlist, ranges, xtrtol, reltol=None, save=(),
                 command=("ngspice", "-b"), controller=CONTROLLER):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.ranges = ranges
        self.xtrtol = xtrtol
        self.reltol = reltol
        self.save = list(save)
        self.command = list(command)
        self.controller = Path(controller)
        self.iteration = 0
        self.cpu_seconds = 0.0
        self.wall_seconds = 0.0
        self.frames = 0
        self.conversions = 0

    def __call__(self, inputs):
        self.iteration += 1
        parts = split(inputs, self.ranges)
        folder = self.folder / f"iteration{self.iteration}"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()

        # START EVERY RANGE
        runs = []
        try:
            for index, codes in enumerate(parts, start=1):
                run_folder = folder / f"range{index}"
                run_folder.mkdir(parents=True, exist_ok=True)
                if (run_folder / ".spiceinit").exists():
                    raise RunError(f"{run_folder} holds a .spiceinit, which would hide signoff's init")
                controller = link_controller(run_folder, self.controller)
                deck = run_folder / "run.sp"
                deck.write_text(range_deck({code: inputs[code] for code in codes}, self.header, self.netlist,
                                           controller, self.reltol, self.save))
                log = run_folder / "run.log"
                with open(log, "w") as output:
                    process = subprocess.Popen([*self.command, deck.name], cwd=run_folder,
                                               stdout=output, stderr=subprocess.STDOUT)
                runs.append((index, codes, log, process))
            statuses = [process.wait() for _, _, _, process in runs]
        finally:
            # Runs already started are stopped if the harness fails or is stopped.
            for _, _, _, process in runs:
                if process.poll() is None:
                    process.kill()
                    process.wait()

        # READ EVERY RANGE
        failures = []
        outputs = {}
        for (index, codes, log, _), status in zip(runs, statuses):
            name = f"range {index} of iteration {self.iteration} (codes {codes[0]} to {codes[-1]}, {log})"
            if status:
                failures.append(f"{name}: ngspice exited with {status}")
                continue
            try:
                outputs.update(read_range(log, codes, self.xtrtol))
            except LogError as error:
                failures.append(f"{name}: {error}")
        if failures:
            raise RunError("; ".join(failures))

        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        wall = time.monotonic() - start
        self.cpu_seconds += cpu
        self.wall_seconds += wall
        self.conversions += len(inputs)
        self.frames += len(inputs) + WARMUP_FRAMES * len(parts)
        print(f"iteration {self.iteration}: {len(inputs)} codes in {len(parts)} runs,"
              f" {cpu:.1f} s of CPU, {wall:.1f} s of wall time", flush=True)
        return outputs


def linearity(edges):
    """DNL of every code whose upper edge is in edges, and the endpoint INL, both in LSB."""
    profile = {code: dnl(edges, code, LSB) for code in sorted(edges) if code + 1 in edges}
    return profile, endpoint_inl(edges)


def differences(transistor, model):
    """Model edge less transistor edge in LSB, at every code that appeared in both."""
    return {code: (model[code].volts - transistor[code].volts) / LSB for code in sorted(transistor)
            if code in model and not transistor[code].missing and not model[code].missing}


def csv_value(value):
    return "" if value is None else f"{value:.6f}"


def write_edges(path, edges, dnl_profile, inl_profile):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "edge_lsb", "missing", "dnl_lsb", "inl_lsb"])
        for code in sorted(edges):
            writer.writerow([code, f"{edges[code].volts / LSB:.6f}", int(edges[code].missing),
                             csv_value(dnl_profile.get(code)), csv_value(inl_profile.get(code))])


def write_comparison(path, transistor, model):
    transistor_dnl, transistor_inl = linearity(transistor)
    model_dnl, model_inl = linearity(model)
    difference = differences(transistor, model)
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "transistor_edge_lsb", "model_edge_lsb", "difference_lsb",
                         "transistor_missing", "model_missing", "transistor_dnl_lsb", "model_dnl_lsb",
                         "transistor_inl_lsb", "model_inl_lsb"])
        for code in sorted(transistor):
            writer.writerow([code, f"{transistor[code].volts / LSB:.6f}", f"{model[code].volts / LSB:.6f}",
                             csv_value(difference.get(code)), int(transistor[code].missing), int(model[code].missing),
                             csv_value(transistor_dnl.get(code)), csv_value(model_dnl.get(code)),
                             csv_value(transistor_inl.get(code)), csv_value(model_inl.get(code))])


def summary(edges):
    """Worst DNL and worst endpoint INL as (code, value), and the missing codes."""
    dnl_profile, inl_profile = linearity(edges)
    return {"dnl": worst(dnl_profile) if dnl_profile else None, "inl": worst(inl_profile),
            "missing": missing_codes(edges)}


def print_summary(prefix, edges):
    result = summary(edges)
    if result["dnl"]:
        print(f"{prefix}_dnl_worst_lsb = {result['dnl'][1]:.6f}")
        print(f"{prefix}_dnl_worst_code = {result['dnl'][0]}")
    print(f"{prefix}_inl_worst_lsb = {result['inl'][1]:.6f}")
    print(f"{prefix}_inl_worst_code = {result['inl'][0]}")
    print(f"{prefix}_missing_codes = {len(result['missing'])}")
    for code in result["missing"]:
        print(f"{prefix} missing code {code}")
    return result


def print_comparison(transistor, model):
    difference = differences(transistor, model)
    if difference:
        code, value = worst(difference)
        print(f"edge_difference_worst_lsb = {value:.6f}")
        print(f"edge_difference_worst_code = {code}")
    ours, theirs = summary(transistor), summary(model)
    print(f"{'':24}{'transistors':>22}{'model':>22}")
    for label, key in (("worst DNL (LSB, code)", "dnl"), ("worst INL (LSB, code)", "inl")):
        pair = [f"{value[1]:+.3f} at {value[0]}" if value else "none" for value in (ours[key], theirs[key])]
        print(f"{label:24}{pair[0]:>22}{pair[1]:>22}")
    missing = [" ".join(map(str, result["missing"])) or "none" for result in (ours, theirs)]
    print(f"{'missing codes':24}{missing[0]:>22}{missing[1]:>22}")


def optional_number(text):
    return float(text) if text.strip() else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Servo over a range of codes on the transistors, then on the model")
    parser.add_argument("--first", type=int, default=1, help="lowest code under test")
    parser.add_argument("--last", type=int, default=CODES - 1, help="highest code under test")
    parser.add_argument("--iterations", type=int, default=6)
    parser.add_argument("--ranges", type=int, default=8, help="ngspice runs an iteration, run in parallel")
    parser.add_argument("--model-iterations", type=int, default=10)
    parser.add_argument("--reltol", type=optional_number, default=None, help="empty keeps the fixture's")
    parser.add_argument("--save", default="", help="nodes to save beyond the code read-out, with spaces between them")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.first < arguments.last <= CODES - 1:
        sys.exit(f"the codes under test lie from 1 to {CODES - 1}, at least two of them, first to last")

    folder, header, netlist, vref, _ = signoff_environment("servo_full")
    codes = range(arguments.first, arguments.last + 1)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # TRANSISTORS
    try:
        converter = TransistorConverter(folder / "transistors", header, netlist, arguments.ranges, init_xtrtol(),
                                        arguments.reltol, arguments.save.split())
        print(f"servo at N = {arguments.iterations} over codes {arguments.first} to {arguments.last}"
              f" in {arguments.ranges} ranges, xtrtol {converter.xtrtol:g},"
              f" reltol {'of the fixture' if arguments.reltol is None else f'{arguments.reltol:g}'}", flush=True)
        edges = servo(converter, codes, LSB, iterations=arguments.iterations)
        dnl_profile, inl_profile = linearity(edges)
        write_edges(folder / "edges.csv", edges, dnl_profile, inl_profile)
        print_summary("transistor", edges)
    except (RunError, LogError, ValueError, FileNotFoundError) as error:
        sys.exit(f"servo-full failed: {error}")
    print(f"transistor_cpu_s = {converter.cpu_seconds:.1f}")
    print(f"transistor_wall_s = {converter.wall_seconds:.1f}")
    print(f"transistor_conversions = {converter.conversions}")
    print(f"transistor_frames = {converter.frames}")
    print(f"cpu_per_conversion_s = {converter.cpu_seconds / converter.conversions:.2f}")
    print(f"cpu_per_frame_s = {converter.cpu_seconds / converter.frames:.2f}", flush=True)

    # MODEL
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    try:
        parameters = block_parameters(model_folder, header, netlist, vref)
        model_edges, model_converter = model_servo.run(model_folder / "servo", parameters, codes,
                                                       arguments.model_iterations)
        write_comparison(folder / "comparison.csv", edges, model_edges)
        print_summary("model", model_edges)
        print(f"model_servo_cpu_s = {model_converter.cpu_seconds:.1f}")
        print_comparison(edges, model_edges)
    except (LogError, model_servo.ModelError, ValueError) as error:
        sys.exit(f"model servo failed: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"total_cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")
    print(f"total_wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
