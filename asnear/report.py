"""Short report of a run: direct tables and paper-bench delays, from the results under build/results."""

import json
import math
import numbers
import subprocess
from pathlib import Path

from .direct import ARC_ERROR_PCT, ARC_ERROR_PS
from .paths import RESULTS
from .stats import RESAMPLES

ROOT = Path(__file__).resolve().parent.parent
# each unit holds values up to this many of it, then the next one takes over
UNIT_SPAN = 10_000
PS_UNITS = (("ps", 1.0), ("ns", 1e3), ("us", 1e6), ("ms", 1e9))
SOURCES = ("samples", "normal", "lognormal")


class ReportError(Exception):
    pass


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def ps_text(picoseconds):
    """A time in ps up to 10,000 ps, then in ns, us and ms, to four significant figures."""
    if not isinstance(picoseconds, numbers.Real) or isinstance(picoseconds, bool):
        raise ValueError(f"a time must be a number, not {picoseconds!r}")
    if not math.isfinite(picoseconds):
        raise ValueError(f"a time must be finite, not {picoseconds}")
    for unit, scale in PS_UNITS:
        value = picoseconds / scale
        if abs(value) <= UNIT_SPAN:
            break
    if value == 0:
        return f"0 {unit}"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f} {unit}"


def quantile_problem(point):
    """What is wrong with a quantile record, or ''."""
    if not isinstance(point, dict):
        return "the quantile is no record"
    missing = [name for name in ("ps", "low_ps", "high_ps", "source") if name not in point]
    if missing:
        return f"the quantile has no {', '.join(missing)}"
    for name in ("ps", "low_ps", "high_ps"):
        value = point[name]
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            return f"the quantile's {name} is {value!r}, not a finite number"
    if point["source"] not in SOURCES:
        return f"the quantile comes from {point['source']!r}, not one of {', '.join(SOURCES)}"
    return ""


def quantile_text(point, source, scale=ps_text):
    """A quantile as value [interval low, high] and the source that gave it."""
    problem = quantile_problem(point)
    if problem:
        raise ReportError(f"{source}: {problem}")
    return f"{scale(point['ps'])} [{scale(point['low_ps'])}, {scale(point['high_ps'])}] {point['source']}"


def interval_problem(interval):
    """What is wrong with a bootstrap interval [low, high], or ''."""
    if not isinstance(interval, (list, tuple)) or len(interval) != 2:
        return f"the interval {interval!r} is not a pair [low, high]"
    for value in interval:
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            return f"the interval's end {value!r} is not a finite number"
    if interval[0] > interval[1]:
        return f"the interval's low end {interval[0]} lies above its high end {interval[1]}"
    return ""


def interval_text(value, interval, source, scale=ps_text):
    """A figure with its bootstrap interval in brackets."""
    problem = interval_problem(interval)
    if problem:
        raise ReportError(f"{source}: {problem}")
    return f"{scale(value)} [{scale(interval[0])}, {scale(interval[1])}]"


def ratio_text(value):
    return f"{value:.4f}"


def commit():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        return "none (not a git checkout)"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def field(result, name, source, command="asnear direct"):
    if name not in result:
        raise ReportError(f"{source} has no {name!r}; run {command} again to write it")
    return result[name]


def direct_rows(results):
    rows = []
    for source, result in results:
        misses = " then ".join(f"{entry['worst']:.2f}" for entry in field(result, "refinement", source) if entry["kind"] == "measured")
        capacitance = ", ".join(f"{name} {farads * 1e15:.3g}" for name, farads in result["capacitance"].items())
        leakage = [watts for _, watts in result["leakage"]]
        decks = field(result, "decks", source)
        rows.append([result["cell"], field(result, "corner", source), f"{len(result['slews'])} x {len(result['loads'])}",
                     f"{result['slews'][0] * 1e12:.3g} to {result['slews'][-1] * 1e12:.4g}",
                     f"{result['loads'][0] * 1e15:.3g} to {result['loads'][-1] * 1e15:.4g}",
                     misses, capacitance, f"{min(leakage) * 1e12:.3g} to {max(leakage) * 1e12:.3g}",
                     decks["run"], decks["cached"], decks["rerun"], result["reruns"], result["non_monotonic"],
                     f"{result['history_splits']} (largest {result['history_worst']:.2f})"])
    return rows


def paper_rows(rows):
    return [[row["cell"], row["corner"], row["arc"], row["edge"], ps_text(row["delay_ps"]), ps_text(row["slew_ps"]),
             ps_text(field(row, "input_slew_ps", source, "asnear paper")), ps_text(row["source_slew_ps"]), row["load"]]
            for source, row in rows]


def montecarlo_rows(results):
    rows = []
    for source, result in results:
        for arc in field(result, "arcs", source):
            tails = [quantile_text(field(arc, name, source, "asnear montecarlo"), source)
                     for name in ("median", "low", "high")]
            mean = interval_text(arc["mean_ps"], field(arc, "mean_interval_ps", source, "asnear montecarlo"), source)
            ratio = interval_text(arc["sigma_over_mean"], field(arc, "sigma_over_mean_interval", source, "asnear montecarlo"),
                                  source, ratio_text)
            rows.append([result["cell"], result["corner"], arc["arc"], arc["edge"], f"{arc['count']} of {result['samples']}",
                         mean, ps_text(arc["max_ps"]), ratio, *tails,
                         ps_text(field(arc, "input_slew_ps", source, "asnear montecarlo")),
                         result["reruns"], len(result["functional_failures"]), len(result["unsettled"])])
    return rows


def liberty_rows(results):
    rows = []
    for source, result in results:
        path = Path(field(result, "liberty", source))
        if not path.is_file():
            raise ReportError(f"{source} names the Liberty file {path}, which does not exist")
        rows.append([result["cell"], field(result, "corner", source), str(path)])
    return rows


def read(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} cannot be read ({error})") from None


def write(path):
    direct = [(found, read(found)) for found in sorted((RESULTS / "direct").glob("*/*/*.json"))]
    paper = [(found, row) for found in sorted((RESULTS / "paper").glob("*/*/*.json")) for row in read(found)]
    samples = [(found, read(found)) for found in sorted((RESULTS / "montecarlo").glob("*/*/*.json"))]
    if not direct and not paper and not samples:
        raise FileNotFoundError(f"no results under {RESULTS}")
    versions = sorted({field(result, "ngspice", source) for source, result in direct})
    text = ["# asnear run report", "",
            f"Commit {commit()}, {', '.join(versions) or 'no direct run'}. The arc bound is {ARC_ERROR_PCT}% of the value or "
            f"{ARC_ERROR_PS} ps, whichever is larger.", ""]
    if direct:
        text += ["## Liberty files", "", table(["cell", "corner", "file"], liberty_rows(direct)), ""]
        text += ["## Direct NLDM tables", "",
                 "The worst centre miss is bilinear interpolation against a run at each cell centre, as a share of the arc bound, "
                 "per round of simulated centres. Decks are counted as run by ngspice, served from the cache and rerun for a bad "
                 "cache record; reruns for settling count table points whose step was doubled. History splits count the table "
                 "entries whose histories differ by more than the arc bound, with the largest spread as a share of it.", "",
                 table(["cell", "corner", "grid", "slew ps", "load fF", "worst centre miss", "pin capacitance fF", "leakage pW",
                        "decks run", "decks cached", "decks rerun", "reruns for settling", "non-monotonic edges", "history splits"],
                       direct_rows(direct)), ""]
    if paper:
        text += ["## Paper bench, nominal", "",
                 "Each input is driven by the kit's inv_1 from an ideal ramp of the source slew, and the output drives the load cell. "
                 "The input slew is taken at the cell's input pin, as its driver shapes it, between the kit's slew thresholds "
                 "and with its derate.", "",
                 table(["cell", "corner", "arc", "output edge", "delay", "slew", "input slew", "source slew", "load"],
                       paper_rows(paper)), ""]
    if samples:
        mechanisms = sorted({f"{result['kit']}: {field(result, 'mechanism', source)}" for source, result in samples})
        text += ["## Monte Carlo, paper bench", "",
                 "Every transistor of the cell takes its own Gaussian Vth shift, 3 sigma being 10% of its nominal Vth. "
                 "Delays are taken over the settled samples; a sample whose static level stayed wrong is a functional failure, "
                 "and one still unsettled after its reruns is counted apart. The mean, sigma/mean and each quantile are "
                 f"given with their bootstrap 95% interval in brackets, all from the same {RESAMPLES:,} resamples of the samples, "
                 "and each quantile with its source, the samples themselves or the better of a normal and a "
                 "log-normal fit. The input slew at the cell's pin is the mean over the samples.", "",
                 *[f"- {line}" for line in mechanisms], "",
                 table(["cell", "corner", "arc", "output edge", "samples", "mean", "max", "sigma/mean", "median", "0.135%",
                        "99.865%", "input slew", "reruns", "functional failures", "unsettled"], montecarlo_rows(samples)), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path
