import json

import pytest

from asnear import report


def test_report_of_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path / "results")
    with pytest.raises(FileNotFoundError):
        report.write(tmp_path / "report.md")


def test_report_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    folder = tmp_path / "paper" / "sky130" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    row = {"kit": "sky130", "cell": "c", "corner": "tt_025C_1v80", "arc": "A->X", "edge": "rise", "delay_ps": 12.345, "slew_ps": 6.5}
    (folder / "c.json").write_text(json.dumps([row]))
    text = report.write(tmp_path / "report.md").read_text()
    assert "| c | tt_025C_1v80 | A->X | rise | 12.35 | 6.50 |" in text
