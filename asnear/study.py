"""Supply and temperature study: at each condition the logic check, then the Monte Carlo of every arc in the paper bench."""

from . import engine, logic, montecarlo, vth
from .report import commit
from .deck import Condition
from .kits import kit
from .paths import RUN_FOLDER

SUMMARISED = "summarised"
NOT_FUNCTIONAL = "not functional"
NOT_SUMMARISED = "not summarised"
STATUSES = (SUMMARISED, NOT_FUNCTIONAL, NOT_SUMMARISED)


def levels_of(verdict):
    return [{"vector": dict(vector), "outputs": {pin: {"expected": expected, "volts": volts} for pin, (expected, volts) in outputs.items()}}
            for vector, outputs in verdict.rows]


def quantile_record(quantile):
    return {"ps": quantile.value * 1e12, "low_ps": quantile.low * 1e12, "high_ps": quantile.high * 1e12, "source": quantile.source}


def arc_records(cell, corner, outcome):
    records = []
    for entry in montecarlo.table(cell, corner, outcome):
        summary = entry["summary"]
        records.append({"arc": entry["arc"], "edge": entry["edge"], "count": summary.count, "mean_ps": summary.mean * 1e12,
                        "mean_interval_ps": [value * 1e12 for value in summary.mean_interval],
                        "max_ps": summary.max * 1e12, "sigma_ps": summary.sigma * 1e12,
                        "sigma_over_mean": summary.sigma_over_mean,
                        "sigma_over_mean_interval": list(summary.sigma_over_mean_interval), "fit": summary.fit.family,
                        "low": quantile_record(summary.low), "median": quantile_record(summary.median),
                        "high": quantile_record(summary.high), "input_slew_ps": entry["input_slew"] * 1e12,
                        "delays_ps": [delay * 1e12 for delay in entry["delays"]]})
    return records


def record(cell, corner, samples, cores=1, folder=RUN_FOLDER, cache=None):
    """One condition of one cell. A condition with a sample that failed its levels or stayed unsettled keeps its counts
    and gives no statistics, because the samples that did settle are the fast ones."""
    info = kit(cell.kit)
    condition = Condition(corner.vdd, corner.temp)
    verdict = logic.check(cell, corner.process, condition, info.header(), cores, folder, cache)
    found = {"kit": info.name, "cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
             "temp": corner.temp, "samples": samples, "commit": commit(),
             "logic": {"passed": verdict.passed, "failure": verdict.failure, "period_s": verdict.period, "levels": levels_of(verdict)}}
    if not verdict.passed:
        return found | {"status": NOT_FUNCTIONAL}

    outcome = montecarlo.run(cell, corner.process, condition, samples, cores, folder, cache)
    # a lost sample went through every rerun
    lost = len(outcome.failed) + len(outcome.unsettled)
    found |= {
        "settled": len(outcome.rows), "reruns": sum(outcome.reruns.values()) + montecarlo.RERUNS * lost,
        "rerun_samples": sum(count > 0 for count in outcome.reruns.values()) + lost,
        "functional_failures": {str(index): text for index, text in sorted(outcome.failed.items())},
        "unsettled": {str(index): text for index, text in sorted(outcome.unsettled.items())},
        "period_s": outcome.period, "dwell": list(outcome.dwell), "source_slew_ps": outcome.source_slew * 1e12, "load": info.cell_name(info.fanout),
        "mechanism": vth.mechanism(info), "ngspice": engine.ngspice_version(),
        "nominal": [{"arc": row.arc, "edge": row.edge, "delay_ps": row.delay * 1e12, "slew_ps": row.slew * 1e12,
                     "input_slew_ps": row.input_slew * 1e12}
                    for row in sorted(outcome.nominal, key=lambda row: (row.arc, row.edge))],
    }
    if outcome.failed or outcome.unsettled:
        return found | {"status": NOT_SUMMARISED}
    return found | {"status": SUMMARISED, "arcs": arc_records(cell, corner.name, outcome)}
