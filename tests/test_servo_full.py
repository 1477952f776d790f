import csv
import sys
from pathlib import Path

import pytest

from brasar.ngspice_log import LogError
from brasar.servo import Edge, servo, worst
from brasar.servo_full import (LSB, WARMUP_FRAMES, RunError, TransistorConverter, differences, init_xtrtol, linearity,
                               range_deck, read_range, sampling_ns, split, stimulus, summary, write_edges)

CASES = Path(__file__).parent / "cases"
FAKE = CASES / "fake_ngspice.py"
CODES = range(500, 521)


def known_edges():
    with open(CASES / "servo_full_edges.csv") as table:
        return {int(row["code"]): float(row["edge_lsb"]) for row in csv.DictReader(table)}


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A converter whose runs are the fake simulator with the known edges, under an init like signoff's."""
    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\nset xtrtol=7\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("FAKE_EDGES", str(CASES / "servo_full_edges.csv"))
    controller = tmp_path / "sar_ctrl_cosim.vvp"
    controller.write_text("")

    def make(ranges=3, **options):
        return TransistorConverter(tmp_path / "runs", tmp_path / "header.spice", tmp_path / "cells.spice", ranges,
                                   init_xtrtol(), command=[sys.executable, str(FAKE), "-b"], controller=controller,
                                   **options)

    return make


# RANGES

@pytest.mark.parametrize("count, ranges", [(21, 3), (21, 4), (21, 8), (8, 8), (1023, 8), (1023, 1)])
def test_ranges_cover_every_code_once_in_ascending_order(count, ranges):
    codes = list(range(1, count + 1))
    parts = split(reversed(codes), ranges)
    assert len(parts) == ranges
    assert [code for part in parts for code in part] == codes
    sizes = [len(part) for part in parts]
    assert max(sizes) - min(sizes) <= 1
    assert all(part == list(range(part[0], part[-1] + 1)) for part in parts)


def test_more_ranges_than_codes_fail():
    with pytest.raises(ValueError, match="8 ranges for 4 codes"):
        split(range(4), 8)
    with pytest.raises(ValueError):
        split(range(4), 0)


# INPUTS AND DECK

def level_at(points, ns):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= ns <= end:
            return low + (high - low) * (ns - start) / (end - start)
    return points[-1][1]


def test_each_frame_samples_its_own_level_after_the_warm_up():
    levels = [0.1, -0.2, 0.3, 0.05]
    points = stimulus(levels)
    sampled = [level_at(points, sampling_ns(frame)) for frame in range(WARMUP_FRAMES + len(levels))]
    assert sampled == pytest.approx([levels[0]] * WARMUP_FRAMES + levels)
    # Every step ends before the next sampling instant and starts after the last.
    for frame, (ns, _) in enumerate(points[1::2], start=WARMUP_FRAMES):
        assert sampling_ns(frame) < ns < sampling_ns(frame + 1) - 500


def test_deck_reads_codes_in_ascending_order_after_the_warm_up():
    deck = range_deck({510: 0.0, 508: -0.01, 509: -0.005}, Path("h.spice"), Path("c.spice"), Path("x.vvp"))
    measures = [line for line in deck.splitlines() if line.startswith(".meas")]
    assert measures[:3] == [f".meas tran code_{code} find v(code) when v(valid)={{vdd/2}} fall={fall}"
                            for code, fall in ((508, 3), (509, 4), (510, 5))]
    assert measures[3].endswith("fall=5")
    assert ".option reltol" not in deck
    assert ".save v(valid) v(code)\n" in deck


def test_deck_takes_a_reltol_after_the_fixture_and_extra_nodes():
    deck = range_deck({10: 0.0, 11: 0.1}, Path("h.spice"), Path("c.spice"), Path("x.vvp"), reltol=3e-5,
                      save=["v(xadc.xcore.top_p)", "v(xadc.xcore.top_n)"])
    lines = deck.splitlines()
    fixture = next(index for index, line in enumerate(lines) if line.endswith("benches/fixture.spice"))
    assert lines[fixture + 1] == ".option reltol=3e-05"
    assert ".save v(valid) v(code) v(xadc.xcore.top_p) v(xadc.xcore.top_n)" in lines


# KNOWN ANSWER

def test_known_edges_come_back_through_the_runs(fake):
    edges = servo(fake(), CODES, LSB, iterations=16)
    expected = known_edges()
    for code in CODES:
        if code != 514:
            assert edges[code].volts / LSB == pytest.approx(expected[code], abs=0.01), code
    assert [code for code in CODES if edges[code].missing] == [514]

    result = summary(edges)
    dnl_profile = {code: expected[code + 1] - expected[code] - 1 for code in CODES if code + 1 in expected}
    dnl_profile[514] = -1
    step = (expected[520] - expected[500]) / 20
    inl_profile = {code: (expected[code] - expected[500]) / step - (code - 500) for code in CODES if code != 514}
    assert result["dnl"] == (514, -1.0)
    assert result["inl"] == (515, pytest.approx(inl_profile[515], abs=0.01))
    assert result["missing"] == [514]

    measured_dnl, measured_inl = linearity(edges)
    assert measured_dnl == pytest.approx(dnl_profile, abs=0.01)
    assert measured_inl == pytest.approx(inl_profile, abs=0.01)
    assert measured_dnl[504] == pytest.approx(0.3, abs=0.01) and measured_dnl[509] == pytest.approx(-0.4, abs=0.01)
    assert measured_inl[510] == pytest.approx(9.6 / 1.02 - 10, abs=0.01)


def test_each_iteration_runs_every_range_in_its_own_folder(fake, tmp_path):
    converter = fake(ranges=4)
    servo(converter, CODES, LSB, iterations=2)
    folders = sorted(path.parent.relative_to(tmp_path / "runs").as_posix()
                     for path in (tmp_path / "runs").glob("*/*/run.log"))
    assert folders == [f"iteration{iteration}/range{index}" for iteration in (1, 2) for index in range(1, 5)]
    assert converter.conversions == 2 * len(CODES)
    assert converter.frames == 2 * (len(CODES) + 4 * WARMUP_FRAMES)
    assert (tmp_path / "runs/iteration1/range1/sar_ctrl_cosim.vvp").is_symlink()


def test_edges_table_holds_every_code(fake, tmp_path):
    edges = servo(fake(), CODES, LSB, iterations=16)
    write_edges(tmp_path / "edges.csv", edges, *linearity(edges))
    with open(tmp_path / "edges.csv") as table:
        rows = list(csv.DictReader(table))
    assert [int(row["code"]) for row in rows] == list(CODES)
    assert rows[-1]["dnl_lsb"] == "" and rows[14]["missing"] == "1" and rows[14]["inl_lsb"] == ""
    assert float(rows[4]["dnl_lsb"]) == pytest.approx(0.3, abs=0.01)


# FAILURES

@pytest.mark.parametrize("failure, message", [
    ("exit", "exited with 1"),
    ("drop", "no value for code_"),
    ("garble", "is nan"),
    ("extra_valid", "last valid fell"),
])
def test_a_spoilt_run_fails_and_is_named(fake, monkeypatch, failure, message):
    monkeypatch.setenv("FAKE_FAIL", failure)
    monkeypatch.setenv("FAKE_FAIL_RUN", "range2")
    with pytest.raises(RunError, match=rf"range 2 of iteration 1 \(codes 507 to 513.*{message}"):
        servo(fake(), CODES, LSB, iterations=2)


def test_a_run_without_signoff_init_fails(fake, monkeypatch, tmp_path):
    converter = fake()
    (tmp_path / "spice/.spiceinit").write_text("set num_threads=1\nset xtrtol=1\n")
    with pytest.raises(RunError, match="xtrtol 1, not the 7"):
        servo(converter, CODES, LSB, iterations=1)
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(RunError, match="SPICE_USERINIT_DIR"):
        init_xtrtol()


@pytest.mark.parametrize("case, message", [
    ("servo_range_good.log", None),
    ("servo_range_missing.log", "no value for code_509"),
    ("servo_range_garbled.log", "code_509 = .* is not a number"),
    ("servo_range_half_code.log", "not an output code"),
    ("servo_range_failed.log", "failure"),
])
def test_range_log_is_read_strictly(case, message):
    if message is None:
        assert read_range(CASES / case, [508, 509, 510], 7) == {508: 508, 509: 509, 510: 511}
    else:
        with pytest.raises(LogError, match=message):
            read_range(CASES / case, [508, 509, 510], 7)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogError, match="no ngspice log"):
        read_range(tmp_path / "run.log", [508], 7)


# WORST VALUES

def ideal(codes, shifts=None):
    shifts = shifts or {}
    return {code: Edge(code, (code - 512 + shifts.get(code, 0)) * LSB, False) for code in codes}


def widened(widths):
    """Edges of codes 500 to 510, each code one LSB wide plus its entry in widths."""
    edges, volts = {}, -12 * LSB
    for code in range(500, 511):
        edges[code] = Edge(code, volts, False)
        volts += (1 + widths.get(code, 0)) * LSB
    return edges


@pytest.mark.parametrize("widths, dnl, inl", [
    ({503: 0.3, 506: -0.4}, (506, -0.4), (506, 6.3 / 0.99 - 6)),
    ({503: -0.3, 506: 0.4}, (506, 0.4), (506, 5.7 / 1.01 - 6)),
    ({503: 0.4, 506: -0.3}, (503, 0.4), (504, 4.4 / 1.01 - 4)),
    ({503: -0.4, 506: 0.3}, (503, -0.4), (504, 3.6 / 0.99 - 4)),
])
def test_worst_dnl_and_inl_are_the_largest_magnitudes(widths, dnl, inl):
    result = summary(widened(widths))
    assert result["dnl"] == (dnl[0], pytest.approx(dnl[1]))
    assert result["inl"] == (inl[0], pytest.approx(inl[1]))
    assert result["missing"] == []


@pytest.mark.parametrize("shifts, code, value", [
    ({503: 0.2, 506: -0.35}, 506, -0.35),
    ({503: -0.2, 506: 0.35}, 506, 0.35),
    ({503: 0.35, 506: -0.2}, 503, 0.35),
    ({503: -0.35, 506: 0.2}, 503, -0.35),
])
def test_edge_difference_is_model_less_transistors(shifts, code, value):
    transistor = ideal(range(500, 511))
    model = ideal(range(500, 511), shifts)
    assert worst(differences(transistor, model)) == (code, pytest.approx(value))


def test_edge_difference_leaves_out_missing_codes():
    transistor = ideal(range(500, 505), {502: 0.5})
    model = ideal(range(500, 505))
    transistor[502] = Edge(502, transistor[502].volts, True)
    assert 502 not in differences(transistor, model)
    assert differences(transistor, model)[503] == pytest.approx(0)
