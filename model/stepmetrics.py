import numpy as np

T_REF = 20e-9
STEP_S = 200e-12
BAND_SHARE = 0.25     # settling band as a share of the step
MARGIN_CYCLES = 20    # offset runs go on this long past the model's undershoot
MODEL_CYCLES = 200


class NotSettled(ValueError):
    """A phase-step run that ends outside the settling band."""


def _sequence(errors, times=None, period=T_REF):
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2:
        raise ValueError("a phase-step run needs a flat sequence of two errors or more")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the error sequence holds a value that is not finite")
    if times is None:
        if not period > 0:
            raise ValueError("the sample period must be positive")
        times = period * np.arange(errors.size)
    times = np.asarray(times, float)
    if times.shape != errors.shape or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("sample times must be finite, rising and one for each error")
    if errors[0] == 0:
        raise ValueError("the run does not start from a phase error")
    return errors, times - times[0]


def _pairs(runs):
    """Each run as (times or None, errors), from bare errors or (times, errors)."""
    return [run if isinstance(run, tuple) else (None, run) for run in runs]


# ONE RUN

def settling_time(errors, times=None, period=T_REF, step=STEP_S, share=BAND_SHARE):
    """Time from the first sample to the last entry into the band of +-share x step.

    The entry is placed between the last sample outside the band and the next one by linear
    interpolation, so a run is not rounded to whole cycles. A run that ends outside the band has
    not settled and raises.
    """
    errors, times = _sequence(errors, times, period)
    band = share * step
    if not band > 0:
        raise ValueError("the settling band must be positive")
    outside = np.nonzero(np.abs(errors) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == errors.size - 1:
        raise NotSettled("the run ends outside the settling band")
    level = np.sign(errors[last]) * band
    e0, e1 = errors[last], errors[last + 1]
    t0, t1 = times[last], times[last + 1]
    return t0 + (level - e0) * (t1 - t0) / (e1 - e0)


def overshoot(errors, times=None, period=T_REF):
    """Largest excursion past zero, against the sign of the first error (0 when none)."""
    errors, _ = _sequence(errors, times, period)
    sign = np.sign(errors[0])
    return float(max(0.0, -np.min(sign * errors)))


def undershoot_cycle(errors):
    """Cycle of the deepest excursion past zero after the first zero crossing."""
    errors, _ = _sequence(errors)
    sign = np.sign(errors[0])
    crossed = np.nonzero(sign * errors <= 0)[0]
    if crossed.size == 0:
        raise ValueError("the trace never crosses zero, so it has no undershoot")
    first = crossed[0]
    return int(first + np.argmin(sign * errors[first:]))


# FOUR OFFSET RUNS

def mean_trace(runs, length=None):
    """Mean error of the runs cycle by cycle, aligned on the reference cycle of the step.

    Every run must hold `length` cycles (by default the shortest run's), and all must start on the
    same side of zero.
    """
    traces = [_sequence(errors, times)[0] for times, errors in _pairs(runs)]
    if not traces:
        raise ValueError("no phase-step runs")
    if len({np.sign(trace[0]) for trace in traces}) != 1:
        raise ValueError("the runs start on both sides of zero")
    shortest = min(trace.size for trace in traces)
    length = shortest if length is None else int(length)
    if length < 2:
        raise ValueError("the mean trace needs two cycles or more")
    if length > shortest:
        raise ValueError(f"a run holds {shortest} cycles, {length} are compared")
    return np.mean([trace[:length] for trace in traces], axis=0)


def stop_cycle(model_runs, margin=MARGIN_CYCLES):
    """The last cycle that the comparison takes in: the model's undershoot plus a margin.

    The undershoot is flat within a picosecond for several cycles, while the modulator moves each
    edge by 8 to 12 ps, so a turn judged run by run falls anywhere along it. The count is fixed from
    the mean of the model's runs instead, and every run is compared over the same cycles.
    """
    return undershoot_cycle(mean_trace(model_runs)) + margin


def _window(runs, stop):
    """Cycles 0 to stop of every run; a run that stopped earlier raises."""
    cut = []
    for index, (times, errors) in enumerate(_pairs(runs)):
        errors = np.asarray(errors, float)
        if errors.ndim != 1 or errors.size < stop + 1:
            raise ValueError(f"run {index} holds {errors.size if errors.ndim == 1 else 'no'} cycles, "
                             f"the comparison needs {stop + 1}")
        cut.append((None if times is None else np.asarray(times, float)[:stop + 1], errors[:stop + 1]))
    return cut


def step_figures(runs, step=STEP_S, period=T_REF, stop=None):
    """Settling time averaged over the runs and overshoot of their mean trace, over cycles 0 to stop.

    Without a stop the runs' own undershoot plus the margin is taken, as for the model alone.
    """
    runs = _pairs(runs)
    if not runs:
        raise ValueError("no phase-step runs")
    if stop is None:
        stop = stop_cycle(runs)
    runs = _window(runs, stop)
    settles = [settling_time(errors, times, period, step) for times, errors in runs]
    mean = mean_trace(runs)
    return {"settle_s": float(np.mean(settles)), "overshoot_s": overshoot(mean),
            "settle_each_s": settles, "overshoot_each_s": [overshoot(errors) for _, errors in runs],
            "mean_s": mean, "stop": int(stop)}


def relative_error_pct(model, transistor):
    """|model - transistor| / transistor in percent."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise ValueError(f"cannot compare {model} with a transistor figure of {transistor}")
    return 100.0 * abs(model - transistor) / transistor


def agreement(model_runs, transistor_runs, stop, step=STEP_S, period=T_REF):
    """Settling and overshoot errors of the model against the transistor runs, in percent.

    Runs are paired in order (the same start offsets) and both sets are taken over cycles 0 to stop.
    """
    if len(model_runs) != len(transistor_runs) or not model_runs:
        raise ValueError("the model and the transistors need the same number of runs")
    figures = {"model": step_figures(model_runs, step, period, stop),
               "transistor": step_figures(transistor_runs, step, period, stop)}
    return {
        "settle_error_pct": relative_error_pct(figures["model"]["settle_s"], figures["transistor"]["settle_s"]),
        "overshoot_error_pct": relative_error_pct(figures["model"]["overshoot_s"], figures["transistor"]["overshoot_s"]),
        **figures,
    }


# MODEL FROM THE SETTLING RUNS' SETUP

def model_runs(fit, setup, cycles=MODEL_CYCLES):
    """The model's phase-step runs from the settling runs' presets, start error and offsets."""
    from model import timedomain, zdomain

    n, coarse, fine = int(setup["n"]), int(setup["coarse"]), int(setup["fine"])
    k_code = int(setup.get("k_code") or zdomain.k_register(setup["k"]))
    point = timedomain.operating_point(fit, n, coarse=coarse, fine=fine, k_code=k_code,
                                       fraction=int(setup.get("fraction", 0)))
    offsets = tuple(float(offset) for offset in setup["offsets_lsb"])
    start = float(setup.get("start_error_s", STEP_S))
    if "pipeline_sample" not in setup:
        raise ValueError("the settling runs' setup has no pipeline_sample (the sample that the logic's pipeline "
                         "held at their first edge); run the loop bench again")
    # the runs' deck loads the presets on a boot edge, one edge before the step's first sample
    load_sample = int(setup["pipeline_sample"])
    return [run.errors_s for run in timedomain.phase_step(fit, point, cycles, offsets, start, load_sample)]


def plan_stop(fit, setup):
    """The cycle up to which the offset runs are compared, fixed from the model before they run."""
    return stop_cycle(model_runs(fit, setup))


def compare_with_model(fit, setup, transistor_runs):
    """The loop bench's agreement figures: the model from the settling runs' setup on the fit's band
    table, which is the settling run's DCO, against the runs over the setup's stop cycle."""
    stop = int(setup["stop_cycle"])
    model = model_runs(fit, setup, max(MODEL_CYCLES, stop + 1))
    if stop_cycle(model) != stop:
        raise ValueError(f"the model now stops at cycle {stop_cycle(model)}, the runs were planned to {stop}")
    transistor = [np.asarray(run, float) for run in transistor_runs]
    result = agreement(model, transistor, stop)
    return {
        "figures": {
            "settle_error_pct": result["settle_error_pct"],
            "overshoot_error_pct": result["overshoot_error_pct"],
            "model_settle_ns": result["model"]["settle_s"] * 1e9,
            "model_overshoot_ps": result["model"]["overshoot_s"] * 1e12,
            "transistor_settle_ns": result["transistor"]["settle_s"] * 1e9,
            "transistor_overshoot_ps": result["transistor"]["overshoot_s"] * 1e12,
        },
        "model": model, "transistor": transistor, "result": result, "stop": stop,
    }


# SIDE BY SIDE

def side_by_side(model_runs, transistor_runs, labels=None, stop=None):
    """Text table of the error per cycle (ps), model beside transistors, one column pair a run and one
    for the mean traces when a stop cycle is given (the mean is taken over cycles 0 to stop)."""
    if len(model_runs) != len(transistor_runs) or not model_runs:
        raise ValueError("the model and the transistors need the same number of runs")
    model_runs = [np.asarray(run[1] if isinstance(run, tuple) else run, float) for run in model_runs]
    transistor_runs = [np.asarray(run[1] if isinstance(run, tuple) else run, float) for run in transistor_runs]
    labels = list(labels or [f"run {index}" for index in range(len(model_runs))])
    if stop is not None:
        model_runs = [run[:stop + 1] for run in model_runs] + [mean_trace(model_runs, stop + 1)]
        transistor_runs = [run[:stop + 1] for run in transistor_runs] + [mean_trace(transistor_runs, stop + 1)]
        labels.append("mean")
    head = "cycle" + "".join(f"  {label + ' model':>16} {label + ' tran':>16}" for label in labels)
    rows = [head]
    length = max(max(len(run) for run in model_runs), max(len(run) for run in transistor_runs))
    for cycle in range(length):
        cells = []
        for model, transistor in zip(model_runs, transistor_runs):
            cells.append(f"{model[cycle] * 1e12:16.1f}" if cycle < len(model) else " " * 16)
            cells.append(f"{transistor[cycle] * 1e12:16.1f}" if cycle < len(transistor) else " " * 16)
        rows.append(f"{cycle:5d}" + "".join(f"  {a} {b}" for a, b in zip(cells[::2], cells[1::2])))
    return "\n".join(rows)


def comparison_lines(comparison, offsets_lsb):
    """The table and figures that the loop bench and make model print, as 'name = value' lines for
    the figures and '#' lines for the table."""
    labels = [f"+{offset:g} LSB" for offset in offsets_lsb]
    stop = comparison["stop"]
    table = side_by_side(comparison["model"], comparison["transistor"], labels, stop)
    lines = [f"# phase-step error in ps, model beside the settling runs, cycles 0 to {stop} "
             f"(the model's undershoot at cycle {stop - MARGIN_CYCLES} plus {MARGIN_CYCLES})"]
    lines += [f"# {row}" for row in table.splitlines()]
    lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in comparison["figures"].items()]
    return lines
