import json

import pytest

from asnear import report


def paper_row():
    return {"kit": "sky130", "cell": "c", "corner": "tt_025C_1v80", "arc": "A->X", "edge": "rise", "delay_ps": 12.345,
            "slew_ps": 6.5, "source_slew_ps": 10.0, "load": "sky130_fd_sc_hd__inv_4"}


def direct_result(liberty):
    return {"cell": "c", "corner": "tt_025C_1v80", "kit": "sky130", "process": "tt", "vdd": 1.8, "temp": 25.0,
            "slews": [1e-11, 1.5e-9], "loads": [5e-16, 7e-14], "arcs": [], "capacitance": {"A/rise": 3.9e-15},
            "leakage": [["!A", 1e-12], ["A", 3e-12]],
            "refinement": [{"kind": "predicted", "round": 0, "centres": 0, "worst": 2.0, "added": [1, 1]},
                           {"kind": "measured", "round": 0, "centres": 9, "worst": 0.74, "added": [1, 0]},
                           {"kind": "measured", "round": 1, "centres": 3, "worst": 0.49, "added": [0, 0]}],
            "decks": {"run": 270, "cached": 4, "rerun": 1, "retried": 0}, "reruns": 0, "non_monotonic": 0,
            "history_splits": 2, "history_worst": 1.3, "liberty": str(liberty), "ngspice": "ngspice-45"}


def store(tmp_path, monkeypatch, result=None, rows=None):
    monkeypatch.setattr(report, "RESULTS", tmp_path / "results")
    if result is not None:
        folder = tmp_path / "results" / "direct" / "sky130" / "tt_025C_1v80"
        folder.mkdir(parents=True)
        (folder / "c.json").write_text(json.dumps(result))
    if rows is not None:
        folder = tmp_path / "results" / "paper" / "sky130" / "tt_025C_1v80"
        folder.mkdir(parents=True)
        (folder / "c.json").write_text(json.dumps(rows))


def test_report_of_nothing_fails(tmp_path, monkeypatch):
    store(tmp_path, monkeypatch)
    with pytest.raises(FileNotFoundError):
        report.write(tmp_path / "report.md")


def test_report_rows(tmp_path, monkeypatch):
    liberty = tmp_path / "c.lib"
    liberty.write_text("library (x) { }\n")
    store(tmp_path, monkeypatch, direct_result(liberty), [paper_row()])
    text = report.write(tmp_path / "report.md").read_text()
    assert "| c | tt_025C_1v80 | A->X | rise | 12.35 | 6.50 | 10 | sky130_fd_sc_hd__inv_4 |" in text
    assert f"| c | tt_025C_1v80 | {liberty} |" in text
    assert "| 0.74 then 0.49 |" in text and "| 270 | 4 | 1 | 0 | 0 | 2 (largest 1.30) |" in text
    assert "ngspice-45" in text and "5% of the value or 2 ps" in text
    # one spelling of the corner throughout
    assert "tt 1.8 V" not in text


def test_report_refuses_a_missing_liberty(tmp_path, monkeypatch):
    store(tmp_path, monkeypatch, direct_result(tmp_path / "gone.lib"))
    with pytest.raises(report.ReportError, match="does not exist"):
        report.write(tmp_path / "report.md")


@pytest.mark.parametrize("name", ["corner", "liberty", "ngspice", "decks"])
def test_report_refuses_a_result_without_a_field(tmp_path, monkeypatch, name):
    liberty = tmp_path / "c.lib"
    liberty.write_text("library (x) { }\n")
    result = direct_result(liberty)
    del result[name]
    store(tmp_path, monkeypatch, result)
    with pytest.raises(report.ReportError, match=name):
        report.write(tmp_path / "report.md")


def test_report_refuses_a_garbled_result(tmp_path, monkeypatch):
    store(tmp_path, monkeypatch, rows=[paper_row()])
    (tmp_path / "results" / "paper" / "sky130" / "tt_025C_1v80" / "c.json").write_text("[{")
    with pytest.raises(report.ReportError, match="cannot be read"):
        report.write(tmp_path / "report.md")
