import pytest

from brasar.ngspice_log import LogError
from brasar.sweep import figures, runs, spread, summary


def write_run(folder, bench, run, text):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_spread_of_known_values():
    mean, sigma = spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.160247, rel=1e-6)
    with pytest.raises(ValueError):
        spread([1.0])


def test_reads_every_printed_figure():
    text = "Doing analysis at TEMP = 27.000000\nerror_lsb = -1.000000e+00\nStack = 0 bytes.\nstep_p_units = 0.25\n"
    assert figures(text) == {"error_lsb": -1.0, "step_p_units": 0.25}


def test_samples_are_grouped_by_case_and_seed(tmp_path):
    write_run(tmp_path, "convert", "tt_vin_frac_0.3", "error_lsb = 0\n")
    write_run(tmp_path, "convert", "tt_vin_frac_0.3_sample_2", "error_lsb = 1\n")
    write_run(tmp_path, "convert", "tt_vin_frac_0.3_sample_1", "error_lsb = -1\n")
    found = {(case, seed): values["error_lsb"] for _, case, seed, values, _ in runs(tmp_path)}
    assert found == {("tt_vin_frac_0.3", None): 0.0, ("tt_vin_frac_0.3", 1): -1.0, ("tt_vin_frac_0.3", 2): 1.0}

    lines, failures = summary([tmp_path])
    assert failures == 0
    assert "  error_lsb: mean 0, sigma 1.414, from -1 to 1 (-1 1)" in lines


def test_failed_or_garbled_run_counts_as_a_failure(tmp_path):
    write_run(tmp_path, "convert", "tt_sample_1", "error_lsb = 2\n")
    write_run(tmp_path, "convert", "tt_sample_2", "Error: no such vector code\n")
    write_run(tmp_path, "convert", "tt_sample_3", "error_lsb = 2.0x\n")
    lines, failures = summary([tmp_path])
    assert failures == 2
    assert any(line.startswith("FAILED convert tt seed 3") for line in lines)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(LogError, match="no run logs"):
        summary([tmp_path])
