import math
import shutil
from pathlib import Path

import pytest

from brasar.linearity import RecordError, harmonic_bin, read_record, read_run, spectrum, table
from brasar.ngspice_log import LogError

CASES = Path(__file__).parent / "cases"
FRAMES = 8
CYCLES = 3


def place(folder, case):
    """A run folder as signoff sim leaves it, holding one case log."""
    run = folder / "spec" / "sampler_linearity" / "tt_fin_cycles_3.0"
    run.mkdir(parents=True)
    shutil.copy(CASES / case, run / "run.log")
    return folder


def test_harmonics_fold_about_nyquist():
    assert [harmonic_bin(harmonic, 29, 64) for harmonic in range(2, 10)] == [6, 23, 12, 17, 18, 11, 24, 5]


def test_made_up_record():
    samples = read_run(CASES / "linearity_run_0.log", FRAMES) + read_run(CASES / "linearity_run_1.log", FRAMES)
    figures = spectrum(samples, CYCLES)
    assert figures["fundamental_mv"] == pytest.approx(600, abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(-60, abs=0.05)
    assert figures["harmonics_dbc"][2] == pytest.approx(-70, abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.05)


@pytest.mark.parametrize("case, message", [
    ("linearity_missing.log", "no value for held_6"),
    ("linearity_garbled.log", "held_4"),
    ("linearity_late_edge.log", "outside clock 2"),
])
def test_bad_run_fails(case, message):
    with pytest.raises(LogError, match=message):
        read_run(CASES / case, FRAMES)


def test_run_of_another_length_fails():
    with pytest.raises(LogError, match="more than 7 frames"):
        read_run(CASES / "linearity_run_0.log", FRAMES - 1)


def test_missing_run_fails(tmp_path):
    folders = [place(tmp_path / "run_0", "linearity_run_0.log"), tmp_path / "run_1"]
    with pytest.raises(LogError, match="0 run logs"):
        read_record(folders, FRAMES)


def test_incoherent_record_fails():
    with pytest.raises(RecordError, match="coherent"):
        spectrum([math.sin(2 * math.pi * 4 * n / 16) for n in range(16)], 4)


def test_table_marks_a_failed_record(tmp_path):
    place(tmp_path / "tt" / "fin_3" / "run_0", "linearity_run_0.log")
    place(tmp_path / "tt" / "fin_3" / "run_1", "linearity_run_1.log")
    place(tmp_path / "ss_cold" / "fin_3" / "run_0", "linearity_run_0.log")
    place(tmp_path / "ss_cold" / "fin_3" / "run_1", "linearity_missing.log")
    failures = table(tmp_path, ["tt", "ss_cold"], [CYCLES], 2, FRAMES)
    assert len(failures) == 1 and failures[0].startswith("ss_cold")
    markdown = (tmp_path / "linearity.md").read_text()
    assert "| tt | 3/16 | 600.0 | -60.0 |" in markdown
    assert "failed" in markdown.splitlines()[-1]
    assert (tmp_path / "linearity.csv").read_text().count("\n") == 3
