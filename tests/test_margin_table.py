# Margin table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import margin_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_margin_known_answers():
    assert margin_table.margin_pct(-70.0, None, -35.0) == pytest.approx(100.0)
    assert margin_table.margin_pct(2.0, None, 5.0) == pytest.approx(60.0)
    assert margin_table.margin_pct(5.5, 5.0, None) == pytest.approx(10.0)
    assert margin_table.margin_pct(14.0, 7.0, 13.0) == pytest.approx(-100 / 13)


def test_zero_limit_gives_the_signed_distance():
    assert margin_table.margin_pct(0.08, 0.0, None) == pytest.approx(0.08)
    assert margin_table.margin_pct(-0.341, 0.0, None) == pytest.approx(-0.341)
    assert margin_table.margin_pct(3.0, None, 0.0) == pytest.approx(-3.0)
    assert margin_table.worst([0.08, -0.341], 0.0, None) == -0.341
    assert margin_table.worst([-0.341, 0.08], 0.0, None) == -0.341


def test_zero_limit_row_reads_met_or_missed(tmp_path):
    row = {"name": "setup_slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns"}
    assert margin_table.cell(row, tmp_path, {("setup_slack", "tt"): [0.08]}, "tt")[:2] == ("0.08", "met")
    assert margin_table.cell(row, tmp_path, {("setup_slack", "tt"): [-0.341]}, "tt")[:2] == ("-0.341", "missed")


def test_worst_in_both_orders():
    assert margin_table.worst([12.0, 7.7], 7.0, 13.0) == 12.0
    assert margin_table.worst([7.7, 12.0], 7.0, 13.0) == 12.0
    assert margin_table.worst([7.2, 12.0], 7.0, 13.0) == 7.2


def test_table_from_values_and_bench_log():
    text = margin_table.build(CASES / "margin_limits.toml", CASES / "margin_run")
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines()[2:]}
    assert "relock_stretch" not in lines
    spur = lines["spur"].split(" | ")
    assert spur[4:8] == ["-70", "100.0", "-40", "14.3"]
    assert "bench log" in spur[9]
    assert lines["bandwidth"].split(" | ")[4:6] == ["12", "7.7"]


def test_garbled_values_fail():
    with pytest.raises(margin_table.TableError):
        margin_table.build(CASES / "margin_limits.toml", CASES / "margin_garbled")


def test_missing_values_fail():
    with pytest.raises(FileNotFoundError):
        margin_table.build(CASES / "margin_limits.toml", CASES / "no_such_run")


def test_table_goes_between_the_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\n## Figures\n\n{margin_table.BEGIN}\nold table\n{margin_table.END}\n\n## Plots\n")
    assert margin_table.main([str(CASES / "margin_run"), "--label", "case run", "--config",
                              str(CASES / "margin_limits.toml"), "--into", str(document)]) == 0
    text = document.read_text()
    assert "old table" not in text and "case run" in text and "| spur |" in text
    assert text.startswith("# Sheet\n\n## Figures\n\n") and text.endswith(f"{margin_table.END}\n\n## Plots\n")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("# Sheet\n")
    assert margin_table.main([str(CASES / "margin_run"), "--label", "case run", "--config",
                              str(CASES / "margin_limits.toml"), "--into", str(document)]) == 1
    assert document.read_text() == "# Sheet\n"
