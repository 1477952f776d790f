from pathlib import Path

import pytest

from brasar.ngspice_log import LogError, read_file, read_text

CASES = Path(__file__).parent / "cases"


def test_reads_the_printed_figures():
    values = read_file(CASES / "convert_tt.log", ["code_first", "code_steady"])
    assert values == {"code_first": 972.0, "code_steady": 972.0}


def test_garbled_value_fails():
    with pytest.raises(LogError, match="code_steady"):
        read_file(CASES / "convert_garbled.log", ["code_first", "code_steady"])


def test_failed_run_fails():
    with pytest.raises(LogError, match="failure"):
        read_file(CASES / "convert_failed.log", ["code_first"])


def test_missing_figure_fails():
    with pytest.raises(LogError, match="no value for wake_edges"):
        read_file(CASES / "convert_tt.log", ["wake_edges"])


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(LogError, match="no ngspice log"):
        read_file(tmp_path / "absent.log", ["code_first"])
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(LogError, match="empty"):
        read_file(tmp_path / "empty.log", ["code_first"])


def test_cut_line_fails():
    with pytest.raises(LogError, match="not a number"):
        read_text("code_steady = 9.7e+0x\n", ["code_steady"])
