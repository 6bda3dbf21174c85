import pytest

from thusar import rtlsum
from thusar.logfile import FigureError


def write(path, failures, unknowns, clocks):
    path.write_text(f"cal_ready_clocks = {clocks}\nreset_unknowns = {unknowns}\n"
                    f"failures = {failures}\n10 passed, {failures} failed\n")


def test_failures_of_both_runs_add_up(tmp_path):
    write(tmp_path / "i.log", 2, 0, 878)
    write(tmp_path / "v.log", 3, 0, 878)
    figures = rtlsum.summarise(tmp_path / "i.log", tmp_path / "v.log")
    assert figures == {"failures": 5, "reset_unknowns": 0, "cal_ready_clocks": 878}


def test_unknowns_come_from_icarus(tmp_path):
    write(tmp_path / "i.log", 0, 4, 878)
    write(tmp_path / "v.log", 0, 0, 878)
    assert rtlsum.summarise(tmp_path / "i.log", tmp_path / "v.log")["reset_unknowns"] == 4


def test_disagreeing_ready_clocks_fail(tmp_path):
    write(tmp_path / "i.log", 0, 0, 878)
    write(tmp_path / "v.log", 0, 0, 879)
    with pytest.raises(FigureError):
        rtlsum.summarise(tmp_path / "i.log", tmp_path / "v.log")


def test_missing_line_fails(tmp_path):
    (tmp_path / "i.log").write_text("failures = 0\n")
    write(tmp_path / "v.log", 0, 0, 878)
    assert rtlsum.main(["rtlsum", str(tmp_path / "i.log"), str(tmp_path / "v.log")]) == 1


def test_missing_file_fails(tmp_path):
    write(tmp_path / "i.log", 0, 0, 878)
    assert rtlsum.main(["rtlsum", str(tmp_path / "i.log"), str(tmp_path / "none.log")]) == 1
