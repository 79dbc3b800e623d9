# CPU summary of a sign-off run

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ci_cpu  # noqa: E402


def write_log(folder, relative, text):
    path = folder / relative / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def run_folder(tmp_path):
    write_log(tmp_path, "spec/loop/tt", "loop: running closed\nlocked = 1\ncpu_s = 700.5\n")
    write_log(tmp_path, "spec/loop/ss_wire_2.0", "cpu_s = 650\n")
    write_log(tmp_path, "spec/flow", "flow: FAILED: once\ncpu_s = 10.0\nflow: again\ncpu_s = 1000.0\n")
    write_log(tmp_path, "faults/ripple_cap_pf/spec/model/tt", "jitter_cpu_s = 99\ncpu_s = 250\n")
    return tmp_path


# Known runs

def test_sum_and_phases(run_folder):
    runs = ci_cpu.collect(run_folder)
    assert sorted(runs) == sorted([("spec", "loop", "tt", 700.5), ("spec", "loop", "ss_wire_2.0", 650.0),
                                   ("spec", "flow", "-", 1000.0), ("fault ripple_cap_pf", "model", "tt", 250.0)])
    assert sum(run[3] for run in runs) == pytest.approx(2600.5)


def test_table_gives_least_and_most_in_either_order(tmp_path):
    write_log(tmp_path, "spec/osc/a", "cpu_s = 90\n")
    write_log(tmp_path, "spec/osc/b", "cpu_s = 40\n")
    write_log(tmp_path, "spec/osc/c", "cpu_s = 70\n")
    lines = ci_cpu.table(ci_cpu.collect(tmp_path))
    assert "| spec | osc | 3 | 40 to 90 | 200 |" in lines


def test_main_prints_the_sum(run_folder, capsys):
    assert ci_cpu.main([str(run_folder)]) == 0
    out = capsys.readouterr().out
    assert "cpu_sum_s = 2600" in out
    assert "longest run flow" in out


# Missing and garbled input

def test_other_cpu_names_are_not_read():
    assert ci_cpu.run_cpu("jitter_cpu_s = 5\ncpu_s = 7\n") == 7.0
    with pytest.raises(ci_cpu.SummaryError):
        ci_cpu.run_cpu("jitter_cpu_s = 5\n")


def test_garbled_time_is_named_not_counted(tmp_path, capsys):
    write_log(tmp_path, "spec/pfd/tt", "cpu_s = 120\n")
    write_log(tmp_path, "spec/pfd/ss", "cpu_s = fast\n")
    write_log(tmp_path, "spec/pfd/ff", "Traceback\n")
    assert ci_cpu.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "cpu_sum_s = 120" in out
    assert "spec pfd ss: unreadable cpu_s 'fast'" in out
    assert "spec pfd ff: no cpu_s line" in out
    assert "2 of 3 runs printed no CPU time" in out


def test_negative_time_fails():
    with pytest.raises(ci_cpu.SummaryError):
        ci_cpu.run_cpu("cpu_s = -3\n")


def test_missing_or_empty_folder_fails(tmp_path):
    assert ci_cpu.main([str(tmp_path / "none")]) == 1
    assert ci_cpu.main([str(tmp_path)]) == 1


def test_log_outside_the_layout_fails(tmp_path):
    write_log(tmp_path, "spec/loop/tt/extra/deeper", "cpu_s = 1\n")
    with pytest.raises(ci_cpu.SummaryError):
        ci_cpu.collect(tmp_path)
