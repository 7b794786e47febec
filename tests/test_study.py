import json

import numpy as np
import pytest

from asnear import cells, corners, logic, study, study_tables
from asnear.deck import Condition
from asnear.montecarlo import Outcome
from asnear.paper import Row

from second import run_deck

CELL = "sky130_fd_sc_hd__xor2_1"


def quantile(ps, source="samples"):
    return {"ps": ps, "low_ps": 0.98 * ps, "high_ps": 1.03 * ps, "source": source}


def spread(mean, worst, count):
    """count sample delays of the given mean whose largest is worst."""
    rest = (count * mean - worst) / (count - 1)
    return [rest + 0.01 * mean * offset for offset in np.linspace(-1, 1, count - 1)] + [worst]


def record(vdd, temp, arcs=((("A->X", "rise"), 100.0, 120.0), (("A->X", "fall"), 60.0, 70.0)), status=study.SUMMARISED,
           cell=CELL, samples=10, failed=0, unsettled=0, nominal=None, delays=None):
    """A study record of sky130 xor2_1 whose arcs have the given (mean, max) in ps, or the given sample delays."""
    found = {"kit": "sky130", "cell": cell, "corner": corners.name_of("sky130", "tt", vdd, temp), "process": "tt",
             "vdd": vdd, "temp": float(temp), "samples": samples, "commit": "1234abc", "status": status,
             "logic": {"passed": status != study.NOT_FUNCTIONAL, "failure": "", "period_s": 2e-9, "levels": []}}
    if status == study.NOT_FUNCTIONAL:
        found["logic"]["failure"] = "wrong static level: X at vector 1"
        return found
    found |= {"settled": samples - failed - unsettled, "reruns": 0, "rerun_samples": 0,
              "functional_failures": {str(index): "X not at its level after step 3" for index in range(failed)},
              "unsettled": {str(failed + index): "step 3: the output settled too late" for index in range(unsettled)},
              "nominal": [{"arc": arc, "edge": edge, "delay_ps": mean if nominal is None else nominal, "slew_ps": 10.0,
                           "input_slew_ps": 30.0} for (arc, edge), mean, _ in arcs]}
    if status == study.SUMMARISED:
        found["arcs"] = []
        for number, ((arc, edge), mean, worst) in enumerate(arcs):
            values = np.array(spread(mean, worst, samples) if delays is None else delays[number])
            ratio = values.std(ddof=1) / values.mean()
            found["arcs"].append({"arc": arc, "edge": edge, "count": samples, "mean_ps": values.mean(),
                                  "mean_interval_ps": [0.99 * mean, 1.01 * mean], "max_ps": values.max(),
                                  "sigma_ps": values.std(ddof=1), "sigma_over_mean": ratio,
                                  "sigma_over_mean_interval": [0.9 * ratio, 1.1 * ratio],
                                  "low": quantile(0.9 * mean, "normal"), "median": quantile(mean),
                                  "high": quantile(1.1 * worst, "lognormal"), "input_slew_ps": 31.0,
                                  "delays_ps": values.tolist()})
    return found


def keyed(*found):
    return {("sky130", entry["cell"], round(entry["vdd"], 6), float(entry["temp"])): entry for entry in found}


def stored(tmp_path, *found):
    for entry in found:
        folder = tmp_path / entry["kit"] / entry["corner"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{entry['cell']}.json").write_text(json.dumps(entry))
    return tmp_path


# crossings of the temperature change
def test_crossing_interpolated_by_hand():
    found, undecided = study_tables.crossings([(1.0, 10.0), (0.8, -30.0)])
    # 1.0 - 0.2 * 10 / 40
    assert found == pytest.approx([0.95]) and undecided == []


def test_crossing_in_both_senses():
    assert study_tables.crossings([(1.0, -10.0), (0.8, 30.0)])[0] == pytest.approx([0.95])
    assert study_tables.crossings([(0.8, 30.0), (1.0, -10.0)])[0] == pytest.approx([0.95])


def test_no_crossing_just_short_of_zero():
    assert study_tables.crossings([(1.0, 1e-9), (0.9, 1e-12), (0.8, 5.0)]) == ([], [])
    assert study_tables.crossings([(1.0, 1e-9), (0.9, -1e-12)])[0] == pytest.approx([0.9], abs=1e-3)


def test_exact_zeros_between_opposite_signs_give_their_middle():
    assert study_tables.crossings([(1.0, 5.0), (0.9, 0.0), (0.8, -5.0)]) == ([0.9], [])
    assert study_tables.crossings([(1.0, 5.0), (0.9, 0.0), (0.8, 0.0), (0.7, -5.0)])[0] == pytest.approx([0.85])


def test_exact_zeros_between_equal_signs_are_no_crossing():
    assert study_tables.crossings([(1.0, 5.0), (0.9, 0.0), (0.8, 5.0)]) == ([], [])
    assert study_tables.crossings([(1.0, 5.0), (0.9, 0.0), (0.8, 0.0), (0.7, 5.0)]) == ([], [])
    assert study_tables.crossings([(1.0, 5.0), (0.9, 0.0)]) == ([], [])


def test_missing_change_is_undecided():
    found, undecided = study_tables.crossings([(1.0, 5.0), (0.9, None), (0.8, -5.0)])
    assert found == [] and undecided == [(1.0, 0.9), (0.9, 0.8)]


def test_two_crossings():
    found, _ = study_tables.crossings([(1.2, -4.0), (1.0, 4.0), (0.8, -4.0)])
    assert found == pytest.approx([1.1, 0.9])


# worst and mean delay of a cell
def test_worst_is_the_largest_sample_in_both_orders():
    first = record(1.8, 25, ((("A->X", "rise"), 100.0, 130.0), (("A->X", "fall"), 60.0, 140.0)))
    second = record(1.8, 25, ((("A->X", "rise"), 100.0, 140.0), (("A->X", "fall"), 60.0, 130.0)))
    assert study_tables.worst_ps(first) == study_tables.worst_ps(second) == 140.0
    assert study_tables.mean_ps(first) == 80.0


# the paper's tables, by hand
def test_supply_table_by_hand():
    records = keyed(record(1.98, 25, ((("A->X", "rise"), 80.0, 90.0),)), record(1.80, 25, ((("A->X", "rise"), 100.0, 120.0),)),
                    record(1.62, 25, ((("A->X", "rise"), 130.0, 150.0),)))
    headings, rows = study_tables.supply_rows(records, "sky130", 25)
    assert headings == ["1.98 V (%)", "1.80 V (ns)", "1.62 V (%)"]
    # 90 / 120 - 1 and 150 / 120 - 1
    assert rows == [[CELL, "-25.0", "0.12", "+25.0"]]


def test_supply_table_names_a_condition_left_unsummarised():
    records = keyed(record(1.98, 25, status=study.NOT_SUMMARISED, unsettled=1), record(1.80, 25), record(1.62, 25))
    _, rows = study_tables.supply_rows(records, "sky130", 25)
    assert rows[0][1] == study.NOT_SUMMARISED and rows[0][3] != study.NOT_SUMMARISED


def test_low_supply_table_by_hand():
    records = keyed(record(0.70, 25, ((("A->X", "rise"), 100.0, 200.0),)), record(0.60, 25, ((("A->X", "rise"), 300.0, 500.0),)))
    headings, rows = study_tables.low_supply_rows(records, "sky130", 25)
    assert headings[0] == "1.62 V" and headings[-1] == "0.60 V"
    assert rows[0][-2:] == ["0.2", "0.5 (+150.0)"]
    assert rows[0][1] == "not run"


def test_temperature_change_by_hand_and_its_sense():
    # delay grows with temperature at 1.80 V and falls at 0.60 V
    cool, hot = ((("A->X", "rise"), 100.0, 120.0),), ((("A->X", "rise"), 110.0, 150.0),)
    records = keyed(record(1.80, 25, cool), record(1.80, 125, hot), record(0.60, 25, hot), record(0.60, 125, cool))
    (row,) = study_tables.temperature_rows(records, "sky130")
    assert [row[0], *(figure.split()[0] for figure in row[1:])] == [CELL, "0.1", "0.11", "+10.0", "0.12", "0.15", "+25.0"]
    changes = dict(study_tables.temperature_changes(records, "sky130", CELL, study_tables.mean_ps))
    assert changes[1.80] == pytest.approx(10.0) and changes[0.60] == pytest.approx(100 / 110 * 100 - 100)
    assert changes[1.62] is None


def test_change_interval_takes_the_same_samples_at_both_conditions():
    # every sample 10% slower at 125 C: a paired resample gives +10% exactly, whatever the spread between samples
    cool = [100.0 + 7.0 * offset for offset in np.linspace(-1, 1, 10)]
    hot = [1.1 * delay for delay in cool]
    arc = ((("A->X", "rise"), 100.0, max(cool)),)
    records = keyed(record(1.80, 25, arc, delays=[cool]), record(1.80, 125, arc, delays=[hot]))
    (row,) = study_tables.temperature_rows(records, "sky130")
    assert row[3] == "+10.0 [+10.0, +10.0]"
    # each mean alone spreads by the draws
    low, high = study_tables.cell_interval(records[("sky130", CELL, 1.8, 25.0)], study_tables.cell_mean_of, "mean")
    assert high - low > 4.0
    # and the sense: 125 C faster
    records = keyed(record(1.80, 25, arc, delays=[hot]), record(1.80, 125, arc, delays=[cool]))
    assert study_tables.temperature_rows(records, "sky130")[0][3] == "-9.1 [-9.1, -9.1]"


def test_cell_intervals_by_hand():
    # two arcs; the cell mean is the mean of their means, the largest sigma/mean the larger of theirs, in both orders
    first = [100.0 + 10.0 * offset for offset in np.linspace(-1, 1, 10)]
    second = [50.0 + 1.0 * offset for offset in np.linspace(-1, 1, 10)]
    arcs = ((("A->X", "rise"), 100.0, max(first)), (("A->X", "fall"), 50.0, max(second)))
    for order in ((first, second), (second, first)):
        found = record(1.80, 25, arcs, delays=list(order))
        values = np.column_stack(order)
        picks = np.random.Generator(np.random.PCG64(study_tables.montecarlo.seed_of("sky130", CELL, "tt_025C_1v80", "mean"))
                                    ).integers(0, 10, size=(1000, 10))
        means = values[picks].mean(axis=1).mean(axis=1)
        assert study_tables.cell_interval(found, study_tables.cell_mean_of, "mean") == pytest.approx(
            np.percentile(means, [2.5, 97.5]), rel=1e-12)
        low, high = study_tables.cell_interval(found, study_tables.largest_ratio_of, "largest sigma/mean")
        # the wide arc's sigma/mean, about 0.064, not the narrow one's, about 0.013
        assert 0.03 < low < 0.064 < high < 0.1


def test_change_interval_refuses_unequal_sample_counts():
    arc = ((("A->X", "rise"), 100.0, 120.0),)
    cool, hot = record(1.80, 25, arc), record(1.80, 125, arc, samples=12)
    with pytest.raises(study_tables.StudyError, match="different sample counts"):
        study_tables.change_interval(cool, hot)


def test_sign_change_supply_from_records():
    records = keyed(record(0.80, 25, ((("A->X", "rise"), 100.0, 120.0),)), record(0.80, 125, ((("A->X", "rise"), 104.0, 125.0),)),
                    record(0.70, 25, ((("A->X", "rise"), 200.0, 220.0),)), record(0.70, 125, ((("A->X", "rise"), 188.0, 215.0),)))
    (row,) = study_tables.sign_rows(records, "sky130")
    # +4% at 0.80 V and -6% at 0.70 V: 0.80 - 0.10 * 4 / 10
    assert row[1] == "0.760 V; undecided between 1.98 and 0.80 V, 0.70 and 0.60 V"
    assert row[3] == "1 of 1 edges, 0.760 V"


# records refused
def test_load_of_nothing_fails(tmp_path):
    with pytest.raises(study_tables.StudyError, match="no study records"):
        study_tables.load(tmp_path)


def test_garbled_record_fails(tmp_path):
    folder = tmp_path / "sky130" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.json").write_text('{"kit": "sky130", "cell"')
    with pytest.raises(study_tables.StudyError, match="cannot be read"):
        study_tables.load(tmp_path)


@pytest.mark.parametrize("name", ["status", "vdd", "logic", "commit"])
def test_record_without_a_field_fails(tmp_path, name):
    found = record(1.8, 25)
    del found[name]
    with pytest.raises(study_tables.StudyError, match=f"has no {name}"):
        study_tables.load(stored(tmp_path, found))


def test_summary_from_settled_samples_only_is_refused(tmp_path):
    found = record(1.8, 25, failed=1)
    with pytest.raises(study_tables.StudyError, match="summarised from 9 of 10"):
        study_tables.load(stored(tmp_path, found))


def test_counts_that_do_not_add_up_are_refused(tmp_path):
    found = record(1.8, 25)
    found["settled"] = 3
    with pytest.raises(study_tables.StudyError, match="do not add up"):
        study_tables.load(stored(tmp_path, found))


def test_arc_short_of_samples_is_refused(tmp_path):
    found = record(1.8, 25)
    found["arcs"][0]["count"] = 9
    with pytest.raises(study_tables.StudyError, match="9 of 10 samples"):
        study_tables.load(stored(tmp_path, found))


def test_unknown_status_is_refused(tmp_path):
    found = record(1.8, 25)
    found["status"] = "fine"
    with pytest.raises(study_tables.StudyError, match="unknown status"):
        study_tables.load(stored(tmp_path, found))


def test_tables_are_written(tmp_path):
    folder = stored(tmp_path / "records", record(1.80, 25), record(1.80, 125), record(0.60, 25, status=study.NOT_FUNCTIONAL),
                    record(0.60, 125, status=study.NOT_SUMMARISED, unsettled=2))
    text = study_tables.write(study_tables.load(folder), "make all-study", tmp_path / "study.rst").read_text()
    assert text.startswith(".. Generated by asnear study-report")
    assert "``make all-study`` at commit 1234abc" in text and "not functional" in text and "8 of 10" in text
    assert "share one set of draws" in text
    # the paper's summary tables each say so
    for title in ("(table II)", "(table III)", "(figure 8)", "Change of mean delay"):
        after = text[text.index(title):]
        assert "Its conditions share one set of draws" in after[:after.index("=====")]
    arcs = study_tables.write_arcs(study_tables.load(folder), "make all-study", tmp_path / "arcs.rst").read_text()
    assert "``make all-study`` at commit 1234abc" in arcs and "tt_025C_0v60" not in arcs
    assert "A->X  rise  0.1      0.1 [0.099, 0.101]     0.12" in arcs


def test_arc_table_tails_by_hand(tmp_path):
    found = record(1.80, 25, ((("A->X", "rise"), 2000.0, 2600.0),), nominal=1900.0)
    arc = found["arcs"][0]
    arc["low"] = {"ps": 1700.0, "low_ps": 1650.0, "high_ps": 1760.0, "source": "lognormal"}
    arc["median"] = {"ps": 1980.0, "low_ps": 1950.0, "high_ps": 2010.0, "source": "samples"}
    arc["high"] = {"ps": 2500.0, "low_ps": 2400.0, "high_ps": 2700.0, "source": "normal"}
    arc["input_slew_ps"] = 45.6
    folder = stored(tmp_path / "records", found)
    text = study_tables.write_arcs(study_tables.load(folder), "asnear study", tmp_path / "arcs.rst").read_text()
    heading = next(line for line in text.splitlines() if line.startswith("cell"))
    assert heading.split()[-5:] == ["median", "0.135%", "99.865%", "input", "slew"]
    (row,) = study_tables.arc_rows(study_tables.load(folder))
    # ps to ns, then median, the low tail and the high tail in that order
    ratio = arc["sigma_over_mean"]
    assert row[4:] == ["1.9", "2 [1.98, 2.02]", "2.6", f"{ratio:.4f} [{0.9 * ratio:.4f}, {1.1 * ratio:.4f}]",
                       "1.98 [1.95, 2.01] samples", "1.7 [1.65, 1.76] lognormal", "2.5 [2.4, 2.7] normal", "0.0456"]
    assert "``asnear study`` at commit 1234abc" in text


@pytest.mark.parametrize("value", [None, 0.0, float("nan"), "31"])
def test_arc_without_a_good_input_slew_is_refused(tmp_path, value):
    found = record(1.80, 25)
    found["arcs"][0]["input_slew_ps"] = value
    with pytest.raises(study_tables.StudyError, match="not a positive number"):
        study_tables.load(stored(tmp_path, found))
    del found["arcs"][0]["input_slew_ps"]
    with pytest.raises(study_tables.StudyError, match="has no input_slew_ps"):
        study_tables.load(stored(tmp_path / "again", found))


@pytest.mark.parametrize("name, change, words", [
    ("low", lambda point: point.pop("low_ps"), "no low_ps"),
    ("median", lambda point: point.update(source="fit"), "'fit'"),
    ("high", lambda point: point.update(ps=float("nan")), "not a finite number"),
    ("high", lambda point: point.update(high_ps="2.7"), "not a finite number"),
])
def test_arc_with_a_missing_or_garbled_quantile_is_refused(tmp_path, name, change, words):
    found = record(1.80, 25)
    change(found["arcs"][0][name])
    with pytest.raises(study_tables.StudyError, match=words):
        study_tables.load(stored(tmp_path, found))
    del found["arcs"][0][name]
    with pytest.raises(study_tables.StudyError, match=f"has no {name}"):
        study_tables.load(stored(tmp_path / "again", found))


# the pending list against the records
def test_pending_rows_must_name_each_condition_left_unsummarised():
    records = keyed(record(1.80, 25), record(0.60, 25, status=study.NOT_FUNCTIONAL),
                    record(0.60, 125, status=study.NOT_SUMMARISED, unsettled=1))
    rows = study_tables.pending_rows(records)
    assert [row.split()[0] for row in rows] == [f"asnear:study:n10:{CELL}/tt_025C_0v60", f"asnear:study:n10:{CELL}/tt_125C_0v60"]
    assert study_tables.pending_problems(records, "\n".join(rows)) == []
    assert len(study_tables.pending_problems(records, rows[0])) == 1
    # a row of a condition that was summarised must go
    extra = "\n".join(rows + [f"asnear:study:n10:{CELL}/tt_025C_1v80     stale"])
    assert study_tables.pending_problems(records, extra) == [
        f"asnear:study:n10:{CELL}/tt_025C_1v80 stands in the pending list, but the condition was summarised"]
    # rows of conditions outside this run are left alone, those of another sample count among them
    outside = [f"asnear:study:n10:{CELL}/tt_025C_0v90  x", f"asnear:study:n200:{CELL}/tt_025C_1v80  lost a later sample"]
    assert study_tables.pending_problems(records, "\n".join(rows + outside)) == []


# the record of one condition
def test_not_functional_record_keeps_the_levels(monkeypatch):
    cell = cells.cell(CELL)
    verdict = logic.Verdict(CELL, "tt", Condition(0.3, 25), False, 8e-6, (({"A": 0, "B": 1}, {"X": (1, 0.12)}),),
                            "wrong static level: X at vector 1")
    monkeypatch.setattr(study.logic, "check", lambda *args: verdict)
    monkeypatch.setattr(study.montecarlo, "run", lambda *args: pytest.fail("timed a cell that is not functional"))
    found = study.record(cell, corners.parse("sky130", "tt_025C_0v60"), 4)
    assert found["status"] == study.NOT_FUNCTIONAL and "arcs" not in found
    assert found["logic"]["levels"] == [{"vector": {"A": 0, "B": 1}, "outputs": {"X": {"expected": 1, "volts": 0.12}}}]


def test_record_with_a_lost_sample_has_no_statistics(monkeypatch):
    cell = cells.cell(CELL)
    verdict = logic.Verdict(CELL, "tt", Condition(0.6, 25), True, 2e-9, ())
    rows = [Row("A->X when !B", "rise", 1e-9 * (1 + index / 10), 1e-10, 2e-11) for index in range(10)]
    outcome = Outcome({index: [rows[index]] for index in range(9)}, {index: int(index == 1) for index in range(9)}, {},
                      {9: "step 3: the output settled too late"}, 1e-8, 1e-11, (Row("A->X when !B", "rise", 1e-9, 1e-10, 2e-11),))
    monkeypatch.setattr(study.logic, "check", lambda *args: verdict)
    monkeypatch.setattr(study.montecarlo, "run", lambda *args: outcome)
    found = study.record(cell, corners.parse("sky130", "tt_025C_0v60"), 10)
    assert found["status"] == study.NOT_SUMMARISED and "arcs" not in found
    # the unsettled sample went through all three reruns
    assert (found["settled"], found["reruns"], found["rerun_samples"], list(found["unsettled"])) == (9, 4, 2, ["9"])
    study_tables.checked(found, "this record")

    # settled in a later rerun: its delay is stored in sample order all the same
    outcome.unsettled.clear()
    outcome.rows = {9: [rows[9]], **outcome.rows}
    found = study.record(cell, corners.parse("sky130", "tt_025C_0v60"), 10)
    assert found["status"] == study.SUMMARISED and found["arcs"][0]["count"] == 10
    assert found["arcs"][0]["max_ps"] == pytest.approx(1900.0)
    assert found["arcs"][0]["delays_ps"] == pytest.approx([1000.0 + 100.0 * index for index in range(10)])
    study_tables.checked(found, "this record")


@pytest.mark.parametrize("name, change, words", [
    ("mean_interval_ps", lambda entry: entry.update(mean_interval_ps=[110.0, 90.0]), "low end 110.0 lies above"),
    ("mean_interval_ps", lambda entry: entry.update(mean_interval_ps=[90.0]), "not a pair"),
    ("sigma_over_mean_interval", lambda entry: entry.update(sigma_over_mean_interval=[0.1, float("nan")]), "not a finite number"),
    ("delays_ps", lambda entry: entry["delays_ps"].pop(), "no list of 10 sample delays"),
    ("delays_ps", lambda entry: entry["delays_ps"].__setitem__(3, "1.2ns"), "not a finite number"),
])
def test_arc_with_a_missing_or_garbled_interval_or_delays_is_refused(tmp_path, name, change, words):
    found = record(1.80, 25)
    change(found["arcs"][0])
    with pytest.raises(study_tables.StudyError, match=words):
        study_tables.load(stored(tmp_path, found))
    del found["arcs"][0][name]
    with pytest.raises(study_tables.StudyError, match=f"has no {name}"):
        study_tables.load(stored(tmp_path / "again", found))


# a second simulation of the temperature change at 0.60 V
SECOND = """* A to X rise with B low: xor2_1 in the paper bench at {vdd} V and {temp} C
.lib {root}/libs.tech/combined/sky130.lib.spice tt
.include {spice}
.temp {temp}
vdd vdd 0 {vdd}
vsa sa 0 pwl(0 {vdd} {start:.6g} {vdd} {end:.6g} 0)
vsb sb 0 {vdd}
xia sa 0 0 vdd vdd a sky130_fd_sc_hd__inv_1
xib sb 0 0 vdd vdd b sky130_fd_sc_hd__inv_1
xdut a b 0 0 vdd vdd x sky130_fd_sc_hd__xor2_1
xload x 0 0 vdd vdd far sky130_fd_sc_hd__inv_4
.option method=gear reltol=1e-4
.tran {step:.6g} {stop:.6g}
.meas tran delay trig v(a) val={half} rise=1 targ v(x) val={half} rise=1
.end
"""


def test_temperature_change_at_low_supply_against_a_second_simulation(tmp_path):
    cell = cells.cell(CELL)
    found = {}
    for temp in (25, 125):
        rows, period, _, _, _ = study.montecarlo.paper.nominal(cell, "tt", Condition(0.6, temp), 1, tmp_path / "run", None)
        bench = next(row.delay for row in rows if row.arc == "A->X when !B" and row.edge == "rise")
        stop = 1e-9 + 10 * bench
        second = run_deck(tmp_path, SECOND, vdd=0.6, temp=temp, half=0.3, start=1e-9, end=1e-9 + 10e-12 / 0.6, step=stop / 5000,
                          stop=stop)["delay"]
        assert bench == pytest.approx(second, rel=0.03)
        found[temp] = bench
    # the subthreshold delay falls with temperature, by far more than the 3% above (about 30 times here)
    assert found[125] < 0.5 * found[25]


def test_missing_conditions_are_named():
    records = keyed(*(record(vdd, temp) for vdd in corners.STUDY["sky130"]["supplies"] for temp in (25, 125)))
    assert study_tables.missing_conditions(records, [("sky130", CELL)]) == []
    del records[("sky130", CELL, 0.6, 125.0)]
    assert study_tables.missing_conditions(records, [("sky130", CELL)]) == [(CELL, "tt_125C_0v60")]
    # a cell with no record at all misses every condition
    assert len(study_tables.missing_conditions(records, [("sky130", CELL), ("sky130", "sky130_fd_sc_hd__fa_1")])) == 1 + 20


# contradictions in a record
def test_summarised_record_whose_logic_check_failed_is_refused():
    found = record(1.80, 25)
    found["logic"]["passed"] = False
    with pytest.raises(study_tables.StudyError, match="summarised but its logic check failed"):
        study_tables.checked(found, "record")


def test_summarised_record_short_of_an_edge_is_refused():
    found = record(1.80, 25, ((("A->X", "rise"), 100.0, 120.0),))
    found["nominal"].append({"arc": "A->X", "edge": "fall", "delay_ps": 300.0, "slew_ps": 10.0})
    with pytest.raises(study_tables.StudyError, match="cover different arc edges"):
        study_tables.checked(found, "record")


def test_record_without_nominal_delays_is_refused():
    with pytest.raises(study_tables.StudyError, match="no nominal delays"):
        study_tables.checked({**record(1.80, 25), "nominal": []}, "record")


def test_record_of_another_process_is_refused():
    slow = {**record(1.80, 25), "process": "ss", "corner": "ss_025C_1v80"}
    with pytest.raises(study_tables.StudyError, match="typical process only"):
        study_tables.checked(slow, "record")


def test_change_table_names_the_side_without_statistics():
    records = keyed(record(1.80, 25), record(1.80, 125, status=study.NOT_FUNCTIONAL), record(0.60, 125))
    _, (row,) = study_tables.change_rows(records, "sky130")
    # 1.98 V not run at all, 1.80 V not functional at 125 C, 0.60 V not run at 25 C
    assert row[1] == "not run" and row[2] == study.NOT_FUNCTIONAL and row[-1] == "not run"

