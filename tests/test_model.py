import shutil
from pathlib import Path

import pytest

from brasar import model_servo
from brasar.block_runs import BlockRuns, core_capacitor, spice_number
from brasar.model_servo import LSB, ModelConverter, ModelError
from brasar.ngspice_log import LogError
from brasar.servo import dnl, ideal_code, ideal_edge, missing_codes, servo

CASES = Path(__file__).parent / "cases"
VREF = 1.5

pytestmark = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                reason="Icarus Verilog is needed")


def parameters(folder, name="model.params", **changes):
    """The ideal case file with some values replaced, written into folder."""
    lines = []
    for line in (CASES / "model_ideal.params").read_text().splitlines():
        key = line.split(" = ")[0]
        lines.append(f"{key} = {changes.pop(key)}" if key in changes else line)
    assert not changes, f"no such parameters: {list(changes)}"
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_edge(code, cap_p, cap_n, ctop_p=0.0, ctop_n=0.0, offset=0.0, kickback=0.0):
    """Lower edge of code in volts, by charge balance, input common mode at vref / 2.

    Code k is entered at the trial that sets its lowest set bit, where the
    side p plates of k's bits and the side n plates of the other bits are at
    vref. With a = C / (C + C_top) each side's gain:
      vd (a_p + a_n) / 2 = vref [a_p (P/C_p - 1/2) + a_n (N/C_n - 1/2)] + threshold
    and the threshold moves with the sides' shares of capacitance on vref:
      threshold = offset + kickback [(1 - N/C_n) - P/C_p]
    """
    total_p, total_n = sum(cap_p.values()), sum(cap_n.values())
    gain_p, gain_n = total_p / (total_p + ctop_p), total_n / (total_n + ctop_n)
    set_p = sum(cap_p[bit] for bit in range(10) if code >> bit & 1)
    set_n = sum(cap_n[bit] for bit in range(10) if code >> bit & 1)
    threshold = offset + kickback * ((1 - set_n / total_n) - set_p / total_p)
    balance = VREF * (gain_p * (set_p / total_p - 0.5) + gain_n * (set_n / total_n - 0.5)) + threshold
    return balance * 2 / (gain_p + gain_n)


def ideal_caps():
    caps = {bit: 2.0 ** bit for bit in range(10)}
    caps["d"] = 1.0
    return caps


def model_edges(folder, path, codes, iterations=14):
    edges, _ = model_servo.run(folder, path, codes, iterations)
    return edges


# IDEAL MODEL

@pytest.mark.parametrize("with_file", [False, True])
def test_ideal_model_converts_to_floor(tmp_path, with_file):
    path = parameters(tmp_path) if with_file else None
    volts = [0.0, -1e-6, 1e-6, 0.25 * LSB, 1.4, -1.4, 0.3333, -0.7777, 1.6, -1.6]
    converter = ModelConverter(tmp_path / "servo", path)
    codes = converter(dict(enumerate(volts)))
    assert [codes[index] for index in range(len(volts))] == [ideal_code(value, LSB) for value in volts]


# CAPACITORS

CAP_CASES = {
    # name: (side p changes, side n changes, top-plate parasitics)
    "bit 8 of side p one unit short": ({8: 255}, {}, (0, 0)),
    "bit 8 of side n one unit short": ({}, {8: 255}, (0, 0)),
    "bit 8 of side p one unit long": ({8: 257}, {}, (0, 0)),
    "bit 8 of both sides one unit short": ({8: 255}, {8: 255}, (0, 0)),
    "bit 8 of side p short, side p plate loaded": ({8: 255}, {}, (1024, 0)),
    "bit 8 of side n short, side p plate loaded": ({}, {8: 255}, (1024, 0)),
}


@pytest.mark.parametrize("case", CAP_CASES)
def test_known_capacitors_give_the_charge_balance_dnl(tmp_path, case):
    changes_p, changes_n, (ctop_p, ctop_n) = CAP_CASES[case]
    cap_p, cap_n = ideal_caps(), ideal_caps()
    cap_p.update(changes_p)
    cap_n.update(changes_n)
    path = parameters(tmp_path, ctop_p_ff=ctop_p, ctop_n_ff=ctop_n,
                      **{f"cp{bit}_ff": value for bit, value in changes_p.items()},
                      **{f"cn{bit}_ff": value for bit, value in changes_n.items()})
    edges = model_edges(tmp_path / "servo", path, [511, 512, 513])
    for code in (511, 512):
        expected = (expected_edge(code + 1, cap_p, cap_n, ctop_p, ctop_n)
                    - expected_edge(code, cap_p, cap_n, ctop_p, ctop_n)) / LSB - 1
        assert dnl(edges, code, LSB) == pytest.approx(expected, abs=0.01), code


def test_a_short_bit_8_widens_code_511_by_half_an_lsb_a_side(tmp_path):
    # Both sides add: side p's bits set in the code go to vref, side n's to vss.
    single = model_edges(tmp_path / "p", parameters(tmp_path, "p.params", cp8_ff=255), [511, 512])
    double = model_edges(tmp_path / "both", parameters(tmp_path, "both.params", cp8_ff=255, cn8_ff=255), [511, 512])
    assert dnl(single, 511, LSB) == pytest.approx(0.501, abs=0.01)
    assert dnl(double, 511, LSB) == pytest.approx(1.002, abs=0.01)
    long = model_edges(tmp_path / "long", parameters(tmp_path, "long.params", cp8_ff=257), [511, 512])
    assert dnl(long, 511, LSB) == pytest.approx(-0.499, abs=0.01)


def test_the_loaded_side_is_told_apart(tmp_path):
    # With side p's plate loaded by its own capacitance, an error on side p
    # counts for a third and one on side n for two thirds.
    short_p = model_edges(tmp_path / "p", parameters(tmp_path, "p.params", cp8_ff=255, ctop_p_ff=1024), [511, 512])
    short_n = model_edges(tmp_path / "n", parameters(tmp_path, "n.params", cn8_ff=255, ctop_p_ff=1024), [511, 512])
    assert dnl(short_p, 511, LSB) == pytest.approx(0.334, abs=0.01)
    assert dnl(short_n, 511, LSB) == pytest.approx(0.668, abs=0.01)


# COMPARATOR

def test_offset_moves_every_edge_alike(tmp_path):
    # The comparator flips at inp - inn = offset, with inp on top_n, so a
    # positive offset needs a larger input.
    edges = model_edges(tmp_path / "servo", parameters(tmp_path, offset_mv=1), [100, 512, 900])
    for code, edge in edges.items():
        assert (edge.volts - ideal_edge(code, LSB)) / LSB == pytest.approx(1e-3 / LSB, abs=0.005), code


def test_kickback_is_a_gain_about_midscale(tmp_path):
    # Trials of 128 and 896 put three quarters of each side on opposite rails,
    # so a 1 mV kickback moves their edges by 0.75 mV towards midscale, code
    # 384 by 0.25 mV and the midscale trial not at all.
    codes = [128, 384, 512, 896]
    edges = model_edges(tmp_path / "servo", parameters(tmp_path, kickback_mv=1), codes)
    shifts = {code: (edges[code].volts - ideal_edge(code, LSB)) / LSB for code in codes}
    expected = {128: 0.75e-3 / LSB, 384: 0.25e-3 / LSB, 512: 0.0, 896: -0.75e-3 / LSB}
    assert shifts == pytest.approx(expected, abs=0.005)


def test_kickback_with_unequal_sides_follows_charge_balance(tmp_path):
    cap_p, cap_n = ideal_caps(), ideal_caps()
    cap_p[7], cap_n[9] = 130, 508
    path = parameters(tmp_path, kickback_mv=-2, offset_mv=0.5, ctop_p_ff=300, cp7_ff=130, cn9_ff=508)
    codes = [128, 640, 896]
    edges = model_edges(tmp_path / "servo", path, codes)
    for code in codes:
        expected = expected_edge(code, cap_p, cap_n, ctop_p=300, offset=0.5e-3, kickback=-2e-3)
        assert (edges[code].volts - expected) / LSB == pytest.approx(0, abs=0.005), code


def test_same_seed_gives_the_same_codes(tmp_path):
    path = parameters(tmp_path, noise_mv=1)
    inputs = {code: ideal_edge(code, LSB) for code in range(500, 530)}
    first = ModelConverter(tmp_path / "first", path, seed=3)(inputs)
    again = ModelConverter(tmp_path / "again", path, seed=3)(inputs)
    other = ModelConverter(tmp_path / "other", path, seed=4)(inputs)
    assert first == again
    assert first != other


# MISSING CODES

def test_missing_code_has_dnl_of_minus_one_and_is_flagged(tmp_path):
    # Bit 9 one unit short on both sides puts the edge of 512 on that of 511.
    path = parameters(tmp_path, cp9_ff=511, cn9_ff=511)
    edges = model_edges(tmp_path / "servo", path, [510, 511, 512, 513], iterations=10)
    assert missing_codes(edges) == [511]
    assert dnl(edges, 511, LSB) == -1
    assert dnl(edges, 510, LSB) == pytest.approx(0.001, abs=0.03)
    figures = model_servo.figures(edges)
    assert figures["dnl_511_lsb"] == -1 and figures["missing_codes"] == 1


# PARAMETER FILE

@pytest.mark.parametrize("line, replacement", [
    ("vref_v = 1.5", "vref_v = abc"),
    ("vref_v = 1.5", "vref_v = 1.5 V"),
    ("vref_v = 1.5", "vref_v 1.5"),
    ("vref_v = 1.5", "vref_v = 1.5\nsupply_v = 1.8"),
    ("vref_v = 1.5", ""),
    ("vref_v = 1.5", "vref_v = 1.5\nvref_v = 1.5"),
    ("cp3_ff = 8", "cp3_ff = -8"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, line, replacement):
    text = (CASES / "model_ideal.params").read_text()
    assert line in text
    path = tmp_path / "bad.params"
    path.write_text(text.replace(line, replacement))
    with pytest.raises(ModelError):
        ModelConverter(tmp_path / "servo", path)({512: 0.0})


def test_missing_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        ModelConverter(tmp_path / "servo", tmp_path / "absent.params")({512: 0.0})


# BLOCK RUNS

@pytest.fixture
def blocks(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    return BlockRuns(tmp_path, header, netlist, benches=CASES)


def test_block_run_reads_its_value(blocks):
    assert blocks.run("model_block_good", ["offset_mv"]) == {"offset_mv": pytest.approx(1.8)}


@pytest.mark.parametrize("deck, message", [
    ("model_block_missing", "no value for offset_mv"),
    ("model_block_garbled", "not a number"),
    ("model_block_error", "ngspice"),
])
def test_failed_block_run_raises(blocks, deck, message):
    with pytest.raises(LogError, match=message):
        blocks.run(deck, ["offset_mv"])


def test_spice_numbers_and_the_core_wire():
    assert spice_number("10f") == pytest.approx(1e-14)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        spice_number("ten")
    wires = CASES / "core_wires.spice"
    assert core_capacitor("cwire_top_p", wires) == pytest.approx(10)
    assert core_capacitor("cwire_top_n", wires) == pytest.approx(7.5)
    with pytest.raises(LogError):
        core_capacitor("cwire_absent", wires)
    assert core_capacitor("cwire_top_p") == core_capacitor("cwire_top_n")
