import random

import pytest

from brasar.servo import CODES, Edge, dnl, endpoint_inl, ideal_code, ideal_edge, inl, missing_codes, servo, worst

LSB = 3.0 / 1024
ALL_CODES = range(1, CODES)


def converter(gain_error=0.0, offset_lsb=0.0, removed=(), log=None):
    """A static converter: code = floor(512 + (1 + g) Vd / LSB + offset), with some codes merged into their neighbour below."""

    def convert(inputs):
        if log is not None:
            log.append(list(inputs))
        outputs = {}
        for code, volts in inputs.items():
            output = ideal_code((1 + gain_error) * volts + offset_lsb * LSB, LSB)
            while output in removed:
                output -= 1
            outputs[code] = output
        return outputs

    return convert


def test_ideal_converter_leaves_residual_under_three_hundredths():
    edges = servo(converter(), ALL_CODES, LSB, iterations=10)
    residual = max(abs(edge.volts - ideal_edge(code, LSB)) / LSB for code, edge in edges.items())
    assert residual <= 0.03
    assert not any(edge.missing for edge in edges.values())


def test_residual_follows_damping():
    coarse = servo(converter(), [512, 300], LSB, iterations=4)
    fine = servo(converter(), [512, 300], LSB, iterations=12)
    for code in (512, 300):
        assert abs(fine[code].volts - ideal_edge(code, LSB)) < abs(coarse[code].volts - ideal_edge(code, LSB))
        assert abs(fine[code].volts - ideal_edge(code, LSB)) / LSB <= (2 / 3) ** 11


def test_positive_gain_error_gives_falling_inl_through_midscale():
    gain = 0.004
    edges = servo(converter(gain_error=gain), ALL_CODES, LSB, iterations=12)
    profile = inl(edges, LSB)
    # A larger gain moves every edge towards midscale, by g (c - 512) LSB.
    for code in (100, 300, 700, 1000):
        expected = -gain * (code - 512) / (1 + gain)
        assert profile[code] == pytest.approx(expected, abs=0.02)
    assert profile[1000] < -1.5 and profile[100] > 1.5
    assert abs(profile[512]) < 0.02


def test_gain_error_of_twice_the_size_doubles_the_inl():
    single = inl(servo(converter(gain_error=0.002), [900], LSB, iterations=14), LSB)[900]
    double = inl(servo(converter(gain_error=0.004), [900], LSB, iterations=14), LSB)[900]
    assert double / single == pytest.approx(2, rel=0.03)


def test_offset_moves_every_edge_alike():
    edges = servo(converter(offset_lsb=0.4), [10, 512, 1000], LSB, iterations=12)
    for code, edge in edges.items():
        assert (edge.volts - ideal_edge(code, LSB)) / LSB == pytest.approx(-0.4, abs=0.01)


def test_removed_code_is_reported_missing_with_a_dnl_of_minus_one():
    # Inputs of code 700 convert to 699, so 699 is two LSB wide.
    edges = servo(converter(removed={700}), [699, 700, 701], LSB, iterations=10)
    assert edges[700].missing
    assert not edges[699].missing and not edges[701].missing
    assert missing_codes(edges) == [700]
    assert dnl(edges, 700, LSB) == -1
    assert dnl(edges, 699, LSB) == pytest.approx(1, abs=0.03)


def test_edges_do_not_depend_on_the_order_of_codes():
    codes = list(range(480, 545))
    shuffled = codes[:]
    random.Random(7).shuffle(shuffled)
    forward = servo(converter(gain_error=0.003, offset_lsb=0.2), codes, LSB)
    backward = servo(converter(gain_error=0.003, offset_lsb=0.2), reversed(codes), LSB)
    mixed = servo(converter(gain_error=0.003, offset_lsb=0.2), shuffled, LSB)
    assert forward == backward == mixed


def test_each_iteration_converts_every_code_in_one_run():
    runs = []
    servo(converter(log=runs), [1, 511, 512, 1023], LSB, iterations=6)
    assert len(runs) == 6
    assert all(sorted(run) == [1, 511, 512, 1023] for run in runs)


def test_dnl_of_a_wide_code_is_positive():
    def wide(inputs):
        # Code 511 is 1.5 LSB wide: every input from its upper half stays in 511.
        outputs = {}
        for code, volts in inputs.items():
            output = ideal_code(volts, LSB)
            if output == 512 and volts < 0.5 * LSB:
                output = 511
            outputs[code] = output
        return outputs

    edges = servo(wide, [511, 512, 513], LSB, iterations=12)
    assert dnl(edges, 511, LSB) == pytest.approx(0.5, abs=0.02)
    assert dnl(edges, 512, LSB) == pytest.approx(-0.5, abs=0.02)


def test_converter_that_drops_a_code_fails():
    with pytest.raises(ValueError, match="no code"):
        servo(lambda inputs: {}, [512], LSB)


def test_endpoint_inl_takes_out_offset_and_gain():
    edges = servo(converter(gain_error=0.004, offset_lsb=0.3), [1, 300, 512, 700, 1023], LSB, iterations=12)
    profile = endpoint_inl(edges)
    assert profile[1] == pytest.approx(0, abs=1e-12) and profile[1023] == pytest.approx(0, abs=1e-12)
    assert max(abs(value) for value in profile.values()) < 0.03


def test_endpoint_inl_of_a_bowed_converter():
    # Edges of codes 1, 512 and 1023 only, with the middle one half an LSB high.
    edges = servo(converter(), [1, 512, 1023], LSB, iterations=12)
    edges[512] = Edge(512, edges[512].volts + 0.5 * LSB, False)
    assert endpoint_inl(edges)[512] == pytest.approx(0.5, abs=0.03)


def test_endpoint_inl_leaves_out_missing_codes():
    edges = servo(converter(removed={700}), [1, 699, 700, 701, 1023], LSB, iterations=12)
    assert 700 not in endpoint_inl(edges)


def test_worst_picks_the_largest_magnitude_with_its_sign():
    assert worst({10: 0.6, 20: -0.8}) == (20, -0.8)
    assert worst({10: -0.6, 20: 0.8}) == (20, 0.8)
    assert worst({20: -0.8, 10: 0.6}) == (20, -0.8)
    assert worst({20: 0.8, 10: -0.6}) == (20, 0.8)
    with pytest.raises(ValueError):
        worst({})
