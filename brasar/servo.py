"""Code-edge extraction by the damped servo loop.

After the Target Servo-Loop Algorithm of "A Powerful Extension of Servo-Loop
Method for Simulation-based A/D Converter Testing" (Subrt, Martinek, Wegener),
Section II. Every code under test keeps its own integrator. One iteration
converts the integrators of all codes once, so N iterations cost N runs of
the converter.
"""

from dataclasses import dataclass

EPSILON = 2 / 3
MIDSCALE = 512
CODES = 1024


@dataclass(frozen=True)
class Edge:
    """Lower transition level of one code, in volts, and whether the code never appeared."""

    code: int
    volts: float
    missing: bool


def ideal_edge(code, lsb):
    """T(code): the differential input at which the ideal converter enters code."""
    return (code - MIDSCALE) * lsb


def ideal_code(volts, lsb):
    """floor(512 + Vd / LSB), clipped to the code range."""
    code = MIDSCALE + int((volts / lsb) // 1)
    return min(max(code, 0), CODES - 1)


def servo(convert, codes, lsb, iterations=10, epsilon=EPSILON):
    """Edges of the given codes.

    convert takes {code under test: input volts} and returns {code under test:
    output code}, converting every input of one iteration in one run.
    """
    codes = sorted(set(codes))
    if not codes:
        raise ValueError("no code to extract")
    if iterations < 1:
        raise ValueError("the servo needs at least one iteration")
    if not 0 < epsilon < 1:
        raise ValueError("the damping factor lies between 0 and 1")

    integrator = {code: ideal_edge(code, lsb) for code in codes}
    missing = dict.fromkeys(codes, True)
    step = lsb
    for _ in range(iterations):
        outputs = convert(dict(integrator))
        absent = [code for code in codes if code not in outputs]
        if absent:
            raise ValueError(f"the converter returned no code for {absent[:5]}")
        for code in codes:
            output = int(outputs[code])
            if output == code:
                missing[code] = False
                integrator[code] -= step
            else:
                integrator[code] += step * (code - output)
        step *= epsilon
    return {code: Edge(code, integrator[code], missing[code]) for code in codes}


def dnl(edges, code, lsb):
    """Width of code less one LSB, from the edges of code and code + 1.

    A missing code has the usual DNL of -1. The servo of a missing code
    settles on the transition that passes it by, so the code below it keeps
    its full width.
    """
    low, high = edges[code], edges[code + 1]
    if low.missing:
        return -1.0
    return (high.volts - low.volts) / lsb - 1


def missing_codes(edges):
    return sorted(code for code, edge in edges.items() if edge.missing)


def inl(edges, lsb):
    """(T(code) - T_ideal(code)) / LSB for every code that appeared."""
    return {code: (edge.volts - ideal_edge(code, lsb)) / lsb for code, edge in edges.items() if not edge.missing}


def endpoint_inl(edges):
    """INL of every code that appeared, against the line through the first and last edges.

    The line takes out offset and gain, and its own step is the LSB.
    """
    present = sorted(code for code, edge in edges.items() if not edge.missing)
    if len(present) < 2:
        raise ValueError("endpoint INL needs at least two codes that appeared")
    first, last = present[0], present[-1]
    step = (edges[last].volts - edges[first].volts) / (last - first)
    if not step > 0:
        raise ValueError(f"the edges of codes {first} and {last} do not rise")
    return {code: (edges[code].volts - edges[first].volts) / step - (code - first) for code in present}


def worst(profile):
    """(code, value) of the largest magnitude in {code: value}."""
    if not profile:
        raise ValueError("no value to pick from")
    code = max(profile, key=lambda key: abs(profile[key]))
    return code, profile[code]
