"""The reference paper's supply and temperature tables from the study records, for each kit."""

import json
import math
import numbers

import numpy as np

from . import corners, montecarlo, stats, study
from .corners import STUDY
from .kits import kit
from .report import commit, interval_problem, interval_text, quantile_problem, quantile_text, ratio_text

NOMINAL_TEMP = 25.0
HOT_TEMP = 125.0
STUDY_PROCESS = "tt"
PENDING_PREFIX = "asnear:study:"

COMMON_FIELDS = ("kit", "cell", "corner", "process", "vdd", "temp", "samples", "commit", "logic", "status")
RUN_FIELDS = ("settled", "reruns", "rerun_samples", "functional_failures", "unsettled", "nominal")
ARC_FIELDS = ("arc", "edge", "count", "mean_ps", "mean_interval_ps", "max_ps", "sigma_ps", "sigma_over_mean",
              "sigma_over_mean_interval", "low", "median", "high", "input_slew_ps", "delays_ps")
QUANTILES = (("median", "median"), ("low", "0.135%"), ("high", "99.865%"))
SHARED = ("Its conditions share one set of draws, so the changes between them carry less draw error than the figures "
          "themselves.")


class StudyError(Exception):
    pass


def checked(found, source):
    """A record whose fields agree with its status; anything else is refused."""
    if not isinstance(found, dict):
        raise StudyError(f"{source} holds no study record")
    missing = [name for name in COMMON_FIELDS if name not in found]
    if missing:
        raise StudyError(f"{source} has no {', '.join(missing)}")
    status = found["status"]
    if status not in study.STATUSES:
        raise StudyError(f"{source}: unknown status {status!r}")
    if found["process"] != STUDY_PROCESS:
        raise StudyError(f"{source} is at process {found['process']!r}; the study runs the typical process only")
    if (status == study.NOT_FUNCTIONAL) != (found["logic"].get("passed") is False):
        raise StudyError(f"{source} is {status} but its logic check {'passed' if found['logic'].get('passed') else 'failed'}")
    if status == study.NOT_FUNCTIONAL:
        return found
    missing = [name for name in RUN_FIELDS if name not in found]
    if missing:
        raise StudyError(f"{source} has no {', '.join(missing)}")
    if not found["nominal"]:
        raise StudyError(f"{source} has no nominal delays")
    lost = len(found["functional_failures"]) + len(found["unsettled"])
    if found["settled"] + lost != found["samples"]:
        raise StudyError(f"{source}: {found['settled']} settled and {lost} lost do not add up to {found['samples']} samples")
    if status == study.NOT_SUMMARISED:
        if not lost:
            raise StudyError(f"{source} is not summarised although every sample settled")
        return found
    if lost:
        raise StudyError(f"{source} is summarised from {found['settled']} of {found['samples']} samples")
    arcs = found.get("arcs")
    if not arcs:
        raise StudyError(f"{source} is summarised but has no arcs")
    timed = {(row["arc"], row["edge"]) for row in found["nominal"]}
    if {(entry.get("arc"), entry.get("edge")) for entry in arcs} != timed or len(arcs) != len(timed):
        raise StudyError(f"{source}: its sample statistics and its nominal delays cover different arc edges")
    for entry in arcs:
        missing = [name for name in ARC_FIELDS if name not in entry]
        if missing:
            raise StudyError(f"{source}: an arc has no {', '.join(missing)}")
        if entry["count"] != found["samples"]:
            raise StudyError(f"{source}: {entry['arc']} {entry['edge']} has {entry['count']} of {found['samples']} samples")
        if not all(isinstance(entry[name], (int, float)) and math.isfinite(entry[name]) and entry[name] > 0
                   for name in ("mean_ps", "max_ps", "input_slew_ps")):
            raise StudyError(f"{source}: {entry['arc']} {entry['edge']} has a delay or slew that is not a positive number")
        for name, _ in QUANTILES:
            problem = quantile_problem(entry[name])
            if problem:
                raise StudyError(f"{source}: {entry['arc']} {entry['edge']}, {name}: {problem}")
        for name in ("mean_interval_ps", "sigma_over_mean_interval"):
            problem = interval_problem(entry[name])
            if problem:
                raise StudyError(f"{source}: {entry['arc']} {entry['edge']}, {name}: {problem}")
        delays = entry["delays_ps"]
        if not isinstance(delays, list) or len(delays) != entry["count"]:
            raise StudyError(f"{source}: {entry['arc']} {entry['edge']} has no list of {entry['count']} sample delays")
        if not all(isinstance(delay, numbers.Real) and not isinstance(delay, bool) and math.isfinite(delay) for delay in delays):
            raise StudyError(f"{source}: {entry['arc']} {entry['edge']} has a sample delay that is not a finite number")
    return found


def load(folder):
    """{(kit, cell, vdd, temp): record} of every record under folder."""
    paths = sorted(folder.glob("*/*/*.json"))
    if not paths:
        raise StudyError(f"no study records under {folder}; asnear study writes them there")
    records = {}
    for path in paths:
        try:
            found = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise StudyError(f"{path} cannot be read ({error})") from None
        found = checked(found, path)
        key = (found["kit"], found["cell"], round(found["vdd"], 6), float(found["temp"]))
        if key in records:
            raise StudyError(f"{path} repeats {found['cell']} at {found['vdd']} V and {found['temp']} C")
        records[key] = found
    return records


def worst_ps(found):
    """Largest sample delay over every arc and edge; the paper's worst case."""
    return max(entry["max_ps"] for entry in found["arcs"])


def mean_ps(found):
    """Mean delay of the cell: the average over its arcs and edges of each one's sample mean."""
    return sum(entry["mean_ps"] for entry in found["arcs"]) / len(found["arcs"])


def delays(found):
    """Sample delays of every arc edge of a summarised record in ps, one row per sample."""
    return np.column_stack([entry["delays_ps"] for entry in found["arcs"]])


def cell_mean_of(drawn):
    return stats.mean_of(drawn).mean(axis=-1)


def largest_ratio_of(drawn):
    return stats.sigma_over_mean_of(drawn).max(axis=-1)


def cell_interval(found, statistic, figure):
    """Bootstrap interval of a figure of the whole cell, each resample taking whole samples across its arcs."""
    seed = montecarlo.seed_of(found["kit"], found["cell"], found["corner"], figure)
    (interval,) = stats.bootstrap(delays(found), (statistic,), seed)
    return list(interval)


def change_interval(cool, hot):
    """Bootstrap interval of the change of mean delay from cool to hot in %. Sample i carries the same drawn shifts at
    both conditions, so each resample takes the same samples at both."""
    cool_delays, hot_delays = delays(cool), delays(hot)
    if cool_delays.shape[0] != hot_delays.shape[0]:
        raise StudyError(f"{cool['cell']}: {cool['corner']} and {hot['corner']} hold different sample counts")
    width = cool_delays.shape[1]

    def statistic(drawn):
        means = stats.mean_of(drawn)
        return change(means[..., width:].mean(axis=-1), means[..., :width].mean(axis=-1))

    seed = montecarlo.seed_of(cool["kit"], cool["cell"], cool["corner"], hot["corner"], "change")
    (interval,) = stats.bootstrap(np.hstack([cool_delays, hot_delays]), (statistic,), seed)
    return list(interval)


def nominal_mean_ps(found):
    return sum(row["delay_ps"] for row in found["nominal"]) / len(found["nominal"])


def change(value, reference):
    return (value / reference - 1) * 100


def crossings(points):
    """Supplies at which a change of sign lies, from [(vdd, change or None)]. Between neighbours of opposite sign it is
    interpolated linearly; a run of exact zeros between opposite signs gives its middle, and one between equal signs
    none. Neighbours with a missing change give (upper, lower) pairs."""
    points = sorted(points, reverse=True)
    found, undecided = [], []
    for (upper, above), (lower, below) in zip(points, points[1:]):
        if above is None or below is None:
            undecided.append((upper, lower))
    last, zeros = None, []
    for vdd, value in points:
        if value is None:
            last, zeros = None, []
            continue
        if value == 0:
            zeros.append(vdd)
            continue
        if last is not None and last[1] * value < 0:
            if zeros:
                found.append((zeros[0] + zeros[-1]) / 2)
            else:
                found.append(last[0] + (vdd - last[0]) * last[1] / (last[1] - value))
        last, zeros = (vdd, value), []
    return found, undecided


def summarised(records, kit_name, cell, vdd, temp):
    found = records.get((kit_name, cell, round(vdd, 6), float(temp)))
    return found if found and found["status"] == study.SUMMARISED else None


def state(records, kit_name, cell, vdd, temp):
    found = records.get((kit_name, cell, round(vdd, 6), float(temp)))
    if found is None:
        return "not run"
    return found["status"]


def cells_of(records, kit_name):
    return sorted({cell for (name, cell, _, _) in records if name == kit_name})


def ns(ps):
    return f"{ps / 1e3:.4g}"


def percent(value):
    return f"{value:+.1f}"


def rst_table(headings, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def condition_rows(records, kit_name):
    rows = []
    for (name, cell, vdd, temp), found in sorted(records.items(), key=lambda item: (item[0][1], item[0][3], -item[0][2])):
        if name != kit_name:
            continue
        if found["status"] == study.NOT_FUNCTIONAL:
            rows.append([cell, found["corner"], "not functional", "", "", "", "", "", "", ""])
            continue
        figures = ["", "", ""]
        if found["status"] == study.SUMMARISED:
            largest = max(entry["sigma_over_mean"] for entry in found["arcs"])
            figures = [interval_text(mean_ps(found), cell_interval(found, cell_mean_of, "mean"), found["corner"], ns),
                       ns(worst_ps(found)),
                       interval_text(largest, cell_interval(found, largest_ratio_of, "largest sigma/mean"), found["corner"],
                                     ratio_text)]
        rows.append([cell, found["corner"], found["status"], f"{found['settled']} of {found['samples']}",
                     f"{found['reruns']} ({found['rerun_samples']})", len(found["functional_failures"]), len(found["unsettled"]),
                     *figures])
    return rows


def supply_rows(records, kit_name, temp):
    """The paper's table II: the worst delay at nominal supply and its change at plus and minus 10%."""
    nominal = kit(kit_name).nominal_vdd
    high, low = round(1.1 * nominal, 2), round(0.9 * nominal, 2)
    rows = []
    for cell in cells_of(records, kit_name):
        middle = summarised(records, kit_name, cell, nominal, temp)
        above, below = (summarised(records, kit_name, cell, vdd, temp) for vdd in (high, low))
        if middle is None:
            rows.append([cell, state(records, kit_name, cell, high, temp), f"{state(records, kit_name, cell, nominal, temp)}",
                         state(records, kit_name, cell, low, temp)])
            continue
        reference = worst_ps(middle)
        rows.append([cell, percent(change(worst_ps(above), reference)) if above else state(records, kit_name, cell, high, temp),
                     ns(reference), percent(change(worst_ps(below), reference)) if below else state(records, kit_name, cell, low, temp)])
    return [f"{high:.2f} V (%)", f"{nominal:.2f} V (ns)", f"{low:.2f} V (%)"], rows


def low_supply_rows(records, kit_name, temp):
    """The paper's table III carried down to the lowest study supply: the worst delay at each supply from 90% of
    nominal down, with its change from the supply above."""
    nominal = kit(kit_name).nominal_vdd
    supplies = [vdd for vdd in STUDY[kit_name]["supplies"] if vdd <= round(0.9 * nominal, 2) + 1e-9]
    rows = []
    for cell in cells_of(records, kit_name):
        row, before = [cell], None
        for vdd in supplies:
            found = summarised(records, kit_name, cell, vdd, temp)
            if found is None:
                row.append(state(records, kit_name, cell, vdd, temp))
                before = None
                continue
            worst = worst_ps(found)
            row.append(ns(worst) + (f" ({percent(change(worst, before))})" if before else ""))
            before = worst
        rows.append(row)
    return [f"{vdd:.2f} V" for vdd in supplies], rows


def temperature_rows(records, kit_name):
    """The paper's figure 8 at nominal supply: mean and worst delay at 25 C and 125 C."""
    nominal = kit(kit_name).nominal_vdd
    rows = []
    for cell in cells_of(records, kit_name):
        cool, hot = (summarised(records, kit_name, cell, nominal, temp) for temp in (NOMINAL_TEMP, HOT_TEMP))
        if cool is None or hot is None:
            rows.append([cell] + [state(records, kit_name, cell, nominal, temp) for temp in (NOMINAL_TEMP, HOT_TEMP)] + [""] * 4)
            continue
        rows.append([cell, interval_text(mean_ps(cool), cell_interval(cool, cell_mean_of, "mean"), cool["corner"], ns),
                     interval_text(mean_ps(hot), cell_interval(hot, cell_mean_of, "mean"), hot["corner"], ns),
                     interval_text(change(mean_ps(hot), mean_ps(cool)), change_interval(cool, hot), hot["corner"], percent),
                     ns(worst_ps(cool)), ns(worst_ps(hot)), percent(change(worst_ps(hot), worst_ps(cool)))])
    return rows


def temperature_changes(records, kit_name, cell, figure):
    """[(vdd, change of figure from 25 C to 125 C in %, or None where a condition is not summarised)]."""
    points = []
    for vdd in STUDY[kit_name]["supplies"]:
        cool, hot = (summarised(records, kit_name, cell, vdd, temp) for temp in (NOMINAL_TEMP, HOT_TEMP))
        points.append((vdd, change(figure(hot), figure(cool)) if cool and hot else None))
    return points


def arc_changes(records, kit_name, cell):
    """{(arc, edge): [(vdd, change of its sample mean from 25 C to 125 C in %, or None)]}."""
    supplies = STUDY[kit_name]["supplies"]
    means, keys = {}, set()
    for vdd in supplies:
        means[vdd] = {}
        for temp in (NOMINAL_TEMP, HOT_TEMP):
            found = summarised(records, kit_name, cell, vdd, temp)
            for entry in found["arcs"] if found else []:
                means[vdd].setdefault((entry["arc"], entry["edge"]), {})[temp] = entry["mean_ps"]
                keys.add((entry["arc"], entry["edge"]))
    changes = {}
    for key in sorted(keys):
        pairs = [(vdd, means[vdd].get(key, {})) for vdd in supplies]
        changes[key] = [(vdd, change(pair[HOT_TEMP], pair[NOMINAL_TEMP]) if len(pair) == 2 else None) for vdd, pair in pairs]
    return changes


def spans(pairs):
    """Neighbouring (upper, lower) supply pairs joined into runs."""
    joined = []
    for upper, lower in pairs:
        if joined and joined[-1][1] == upper:
            joined[-1] = (joined[-1][0], lower)
        else:
            joined.append((upper, lower))
    return joined


def crossing_text(points):
    found, undecided = crossings(points)
    parts = [f"{vdd:.3f} V" for vdd in found] or ["none"]
    if undecided:
        parts.append("undecided between " + ", ".join(f"{upper:.2f} and {lower:.2f} V" for upper, lower in spans(undecided)))
    return "; ".join(parts)


def sign_rows(records, kit_name):
    """Where the delay stops growing with temperature, per cell: from the Monte Carlo mean, from the nominal device,
    and the spread of the arcs' own crossings."""
    rows = []
    for cell in cells_of(records, kit_name):
        mean_points = temperature_changes(records, kit_name, cell, mean_ps)
        nominal_points = temperature_changes(records, kit_name, cell, nominal_mean_ps)
        arc_found, crossing, edges = [], 0, arc_changes(records, kit_name, cell)
        for points in edges.values():
            found = crossings(points)[0]
            arc_found += found
            crossing += bool(found)
        arcs = f"{crossing} of {len(edges)} edges"
        if arc_found:
            low, high = min(arc_found), max(arc_found)
            arcs += f", {low:.3f} V" if low == high else f", {low:.3f} to {high:.3f} V"
        rows.append([cell, crossing_text(mean_points), crossing_text(nominal_points), arcs])
    return rows


def change_rows(records, kit_name):
    """Change of mean delay from 25 C to 125 C per supply, or the state of the side that gives none."""
    rows = []
    for cell in cells_of(records, kit_name):
        row = [cell]
        for vdd, value in temperature_changes(records, kit_name, cell, mean_ps):
            if value is not None:
                row.append(percent(value))
                continue
            states = [state(records, kit_name, cell, vdd, temp) for temp in (NOMINAL_TEMP, HOT_TEMP)]
            row.append(next(found for found in states if found != study.SUMMARISED))
        rows.append(row)
    return [f"{vdd:.2f}" for vdd in STUDY[kit_name]["supplies"]], rows


def missing_conditions(records, wanted):
    """(cell, corner) of every study condition without a record, for each (kit, cell) in wanted."""
    missing = []
    for kit_name, cell in wanted:
        table = STUDY[kit_name]
        for temp in table["temps"]:
            for vdd in table["supplies"]:
                if (kit_name, cell, round(vdd, 6), float(temp)) not in records:
                    missing.append((cell, corners.name_of(kit_name, "tt", vdd, temp)))
    return missing


def pending_keys(text):
    keys = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def pending_key(found):
    """asnear:study:n200:CELL/CORNER. The sample count is part of the key, because a condition can lose a sample
    among 200 that the first 50 do not reach."""
    return f"{PENDING_PREFIX}n{found['samples']}:{found['cell']}/{found['corner']}"


def pending_problems(records, text):
    """Conditions left unsummarised that have no pending row, and rows of conditions that were summarised."""
    keys = {key for key in pending_keys(text) if key.startswith(PENDING_PREFIX)}
    problems = []
    for found in records.values():
        key = pending_key(found)
        if found["status"] != study.SUMMARISED and key not in keys:
            problems.append(f"{key} is {found['status']} and has no row in the pending list")
        if found["status"] == study.SUMMARISED and key in keys:
            problems.append(f"{key} stands in the pending list, but the condition was summarised")
    return problems


def pending_rows(records):
    rows = []
    for found in sorted(records.values(), key=lambda found: (found["kit"], found["cell"], found["corner"])):
        key = pending_key(found)
        if found["status"] == study.NOT_FUNCTIONAL:
            rows.append(f"{key}     not functional: {found['logic']['failure']}")
        elif found["status"] == study.NOT_SUMMARISED:
            rows.append(f"{key}     not summarised: {len(found['functional_failures'])} samples not functional and "
                        f"{len(found['unsettled'])} unsettled of {found['samples']}")
    return rows


def level_rows(records):
    rows = []
    for found in sorted(records.values(), key=lambda found: (found["kit"], found["cell"], found["corner"])):
        if found["status"] != study.NOT_FUNCTIONAL:
            continue
        for entry in found["logic"]["levels"]:
            vector = " ".join(f"{pin}={level}" for pin, level in entry["vector"].items())
            for pin, output in entry["outputs"].items():
                rows.append([found["cell"], found["corner"], vector, pin, output["expected"], f"{output['volts']:.4g}"])
    return rows


def provenance(records, command):
    samples = sorted({found["samples"] for found in records.values()})
    made = sorted({found["commit"] for found in records.values()})
    return [f".. Generated by asnear study-report at commit {commit()} from the study records; do not edit.", "",
            f"The records were made by ``{command}`` at commit {' and '.join(made)}, with {' and '.join(map(str, samples))} "
            "samples per condition."]


def heading(title, mark):
    return [title, mark * len(title), ""]


def write(records, command, path):
    kits = sorted({name for name, _, _, _ in records})
    *text, made = provenance(records, command)
    text += [made + " "
            "Delays are the paper bench's (driving inv_1 on each input, the kit's inv_4 as load), in ns. "
            "The worst delay is the largest sample delay over every arc and edge of the cell, and the mean delay "
            "the average over its arcs and edges of each one's sample mean. "
            "Sample i of a cell carries the same drawn Vth shifts at every supply and temperature, so the conditions of "
            "each table share one set of draws, and a change between two of them carries less draw error than either "
            "figure. Where a mean, a sigma/mean or a change of mean is given, its bootstrap 95% interval follows in "
            f"brackets, from {stats.RESAMPLES:,} resamples that take whole samples across the cell's arcs, and for a "
            "change the same samples at both conditions.", ""]
    for kit_name in kits:
        text += heading(f"{kit_name}: {kit(kit_name).library}", "-")
        text += [*heading("Conditions", "^"),
                 "Reruns count the doublings of the step that slow samples needed, with the number of samples in brackets. "
                 "A condition with a sample that failed its levels or stayed unsettled is not summarised.", "",
                 rst_table(["cell", "corner", "status", "settled", "reruns", "not functional", "unsettled", "mean ns",
                            "worst ns", "largest sigma/mean"], condition_rows(records, kit_name)), ""]
        for temp in (NOMINAL_TEMP, HOT_TEMP):
            headings, rows = supply_rows(records, kit_name, temp)
            text += [*heading(f"Supply at plus and minus 10%, {temp:.0f} C (table II)", "^"), SHARED, "",
                     rst_table(["cell", *headings], rows), ""]
        for temp in (NOMINAL_TEMP, HOT_TEMP):
            headings, rows = low_supply_rows(records, kit_name, temp)
            text += [*heading(f"Low supply, {temp:.0f} C (table III)", "^"),
                     f"Worst delay in ns, with its change from the supply above in brackets (%). {SHARED}", "",
                     rst_table(["cell", *headings], rows), ""]
        nominal = kit(kit_name).nominal_vdd
        text += [*heading(f"Temperature at {nominal:.2f} V (figure 8)", "^"), SHARED, "",
                 rst_table(["cell", "mean 25 C", "mean 125 C", "mean (%)", "worst 25 C", "worst 125 C", "worst (%)"],
                           temperature_rows(records, kit_name)), ""]
        headings, rows = change_rows(records, kit_name)
        text += [*heading("Change of mean delay from 25 C to 125 C", "^"), f"Per supply in V, in %. {SHARED}", "",
                 rst_table(["cell", *headings], rows), ""]
        text += [*heading("Supply of the temperature sign change", "^"),
                 "Interpolated linearly in supply between the study supplies whose changes of delay from 25 C to 125 C "
                 "differ in sign.", "",
                 rst_table(["cell", "Monte Carlo mean", "nominal device", "arc edges crossing"], sign_rows(records, kit_name)), ""]
    levels = level_rows(records)
    if levels:
        text += [*heading("Measured levels of cells that are not functional", "-"),
                 rst_table(["cell", "corner", "inputs", "output", "expected", "volts"], levels), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


def arc_rows(records):
    """Every arc and edge of every summarised condition: nominal delay, the sample statistics and the tails."""
    rows = []
    for found in sorted(records.values(), key=lambda found: (found["kit"], found["cell"], found["temp"], -found["vdd"])):
        if found["status"] != study.SUMMARISED:
            continue
        nominal = {(row["arc"], row["edge"]): row["delay_ps"] for row in found["nominal"]}
        for entry in found["arcs"]:
            tails = [quantile_text(entry[name], found["corner"], ns) for name, _ in QUANTILES]
            rows.append([found["cell"], found["corner"], entry["arc"], entry["edge"], ns(nominal[(entry["arc"], entry["edge"])]),
                         interval_text(entry["mean_ps"], entry["mean_interval_ps"], found["corner"], ns), ns(entry["max_ps"]),
                         interval_text(entry["sigma_over_mean"], entry["sigma_over_mean_interval"], found["corner"], ratio_text),
                         *tails, ns(entry["input_slew_ps"])])
    return rows


def write_arcs(records, command, path):
    text = provenance(records, command)
    text[-1] += (" Delays are in ns. The mean, sigma/mean and each quantile are given with their bootstrap 95% interval "
                 f"in brackets, all from the same {stats.RESAMPLES:,} resamples of the samples, and each quantile with its "
                 "source, the samples themselves or the better of a normal and a log-normal fit. The input slew is taken at "
                 "the cell's input pin, as its driving inv_1 shapes it, and is the mean over the samples.")
    text += ["", rst_table(["cell", "corner", "arc", "edge", "nominal", "mean", "max", "sigma/mean",
                            *[title for _, title in QUANTILES], "input slew"], arc_rows(records)), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path
