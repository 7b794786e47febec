import json

import pytest

from asnear import report


def paper_row():
    return {"kit": "sky130", "cell": "c", "corner": "tt_025C_1v80", "arc": "A->X", "edge": "rise", "delay_ps": 12.345,
            "slew_ps": 6.5, "input_slew_ps": 31.25, "source_slew_ps": 10.0, "load": "sky130_fd_sc_hd__inv_4"}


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
    assert "| c | tt_025C_1v80 | A->X | rise | 12.35 ps | 6.500 ps | 31.25 ps | 10.00 ps | sky130_fd_sc_hd__inv_4 |" in text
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


# times on the console and in the report
@pytest.mark.parametrize("picoseconds, text", [
    (9999, "9999 ps"),
    (10001, "10.00 ns"),
    (12.345, "12.35 ps"),
    (-12.345, "-12.35 ps"),
    (-10001, "-10.00 ns"),
    (229653.48, "229.7 ns"),
    (9_999_000, "9999 ns"),
    (10_001_000, "10.00 us"),
    (10_001_000_000, "10.00 ms"),
    (3.2e13, "32000 ms"),
    (0, "0 ps"),
    (0.5, "0.5000 ps"),
])
def test_time_text_by_scale(picoseconds, text):
    assert report.ps_text(picoseconds) == text


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), "12", None, True])
def test_time_text_refuses_what_is_no_finite_number(value):
    with pytest.raises(ValueError):
        report.ps_text(value)


def montecarlo_result():
    return {"kit": "sky130", "cell": "c", "corner": "tt_025C_0v60", "samples": 50, "reruns": 3, "functional_failures": {},
            "unsettled": {}, "mechanism": "instance shift", "arcs": [
                {"arc": "A->X", "edge": "rise", "count": 50, "mean_ps": 229653.48, "mean_interval_ps": [211000.0, 251000.0],
                 "max_ps": 401000.0, "sigma_over_mean": 0.31, "sigma_over_mean_interval": [0.262, 0.365],
                 "low": {"ps": 90000.0, "low_ps": 81000.0, "high_ps": 99000.0, "source": "lognormal"},
                 "median": {"ps": 210000.0, "low_ps": 200000.0, "high_ps": 220000.0, "source": "samples"},
                 "high": {"ps": 520000.0, "low_ps": 450000.0, "high_ps": 610000.0, "source": "normal"},
                 "input_slew_ps": 12345.0}]}


def store_montecarlo(tmp_path, monkeypatch, result):
    store(tmp_path, monkeypatch)
    folder = tmp_path / "results" / "montecarlo" / "sky130" / "tt_025C_0v60"
    folder.mkdir(parents=True)
    (folder / "c.json").write_text(json.dumps(result))


def test_montecarlo_table_gives_the_tails_in_order(tmp_path, monkeypatch):
    store_montecarlo(tmp_path, monkeypatch, montecarlo_result())
    text = report.write(tmp_path / "report.md").read_text()
    assert "| mean | max | sigma/mean | median | 0.135% | 99.865% | input slew |" in text
    assert ("| c | tt_025C_0v60 | A->X | rise | 50 of 50 | 229.7 ns [211.0 ns, 251.0 ns] | 401.0 ns | 0.3100 [0.2620, 0.3650] | "
            "210.0 ns [200.0 ns, 220.0 ns] samples | 90.00 ns [81.00 ns, 99.00 ns] lognormal | "
            "520.0 ns [450.0 ns, 610.0 ns] normal | 12.35 ns | 3 | 0 | 0 |") in text


@pytest.mark.parametrize("change, words", [
    (lambda arc: arc.pop("median"), "no 'median'"),
    (lambda arc: arc["low"].pop("high_ps"), "no high_ps"),
    (lambda arc: arc["high"].update(source="guess"), "'guess'"),
    (lambda arc: arc["high"].update(ps=float("inf")), "not a finite number"),
    (lambda arc: arc.pop("input_slew_ps"), "no 'input_slew_ps'; run asnear montecarlo"),
    (lambda arc: arc.pop("mean_interval_ps"), "no 'mean_interval_ps'; run asnear montecarlo"),
    (lambda arc: arc.pop("sigma_over_mean_interval"), "no 'sigma_over_mean_interval'; run asnear montecarlo"),
    (lambda arc: arc.update(mean_interval_ps=[251000.0, 211000.0]), "low end 251000.0 lies above its high end"),
    (lambda arc: arc.update(sigma_over_mean_interval=[0.262, "0.365"]), "'0.365' is not a finite number"),
    (lambda arc: arc.update(sigma_over_mean_interval=0.3), "not a pair"),
])
def test_montecarlo_table_refuses_a_missing_or_garbled_tail(tmp_path, monkeypatch, change, words):
    result = montecarlo_result()
    change(result["arcs"][0])
    store_montecarlo(tmp_path, monkeypatch, result)
    with pytest.raises(report.ReportError, match=words):
        report.write(tmp_path / "report.md")


def test_paper_row_without_its_input_slew_is_refused(tmp_path, monkeypatch):
    row = paper_row()
    del row["input_slew_ps"]
    store(tmp_path, monkeypatch, rows=[row])
    with pytest.raises(report.ReportError, match="no 'input_slew_ps'; run asnear paper"):
        report.write(tmp_path / "report.md")
