import numpy as np

T_REF = 20e-9
STEP_S = 200e-12
BAND_SHARE = 0.25   # settling band as a share of the step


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
        raise ValueError("the run ends outside the settling band")
    level = np.sign(errors[last]) * band
    e0, e1 = errors[last], errors[last + 1]
    t0, t1 = times[last], times[last + 1]
    return t0 + (level - e0) * (t1 - t0) / (e1 - e0)


def overshoot(errors, times=None, period=T_REF):
    """Largest excursion past zero, against the sign of the first error (0 when none)."""
    errors, _ = _sequence(errors, times, period)
    sign = np.sign(errors[0])
    return float(max(0.0, -np.min(sign * errors)))


# FOUR OFFSET RUNS

def step_figures(runs, step=STEP_S, period=T_REF):
    """Settling time and overshoot averaged over the runs; each run is errors or (times, errors)."""
    if len(runs) == 0:
        raise ValueError("no phase-step runs")
    settles, overshoots = [], []
    for run in runs:
        times, errors = (run if isinstance(run, tuple) else (None, run))
        settles.append(settling_time(errors, times, period, step))
        overshoots.append(overshoot(errors, times, period))
    return {"settle_s": float(np.mean(settles)), "overshoot_s": float(np.mean(overshoots)),
            "settle_each_s": settles, "overshoot_each_s": overshoots}


def relative_error_pct(model, transistor):
    """|model - transistor| / transistor in percent."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise ValueError(f"cannot compare {model} with a transistor figure of {transistor}")
    return 100.0 * abs(model - transistor) / transistor


def agreement(model_runs, transistor_runs, step=STEP_S, period=T_REF):
    """Settling and overshoot errors of the model against the transistor runs, in percent.

    Runs are paired in order (the same start offsets). Settling is taken on each run as it is.
    The overshoot of a pair is taken over the length of the shorter run, since the transistor
    runs stop once they have settled and an undershoot after that is not seen.
    """
    if len(model_runs) != len(transistor_runs) or not model_runs:
        raise ValueError("the model and the transistors need the same number of runs")
    model_runs = [run if isinstance(run, tuple) else (None, run) for run in model_runs]
    transistor_runs = [run if isinstance(run, tuple) else (None, run) for run in transistor_runs]
    settles = {"model": [], "transistor": []}
    overshoots = {"model": [], "transistor": []}
    for model, transistor in zip(model_runs, transistor_runs):
        length = min(len(model[1]), len(transistor[1]))
        for name, (times, errors) in (("model", model), ("transistor", transistor)):
            settles[name].append(settling_time(errors, times, period, step))
            cut = None if times is None else np.asarray(times)[:length]
            overshoots[name].append(overshoot(np.asarray(errors)[:length], cut, period))
    figures = {name: {"settle_s": float(np.mean(settles[name])), "overshoot_s": float(np.mean(overshoots[name]))}
               for name in settles}
    return {
        "settle_error_pct": relative_error_pct(figures["model"]["settle_s"], figures["transistor"]["settle_s"]),
        "overshoot_error_pct": relative_error_pct(figures["model"]["overshoot_s"], figures["transistor"]["overshoot_s"]),
        **figures,
    }


def compare_with_model(fit, setup, transistor_runs, cycles=200):
    """The loop bench's agreement figures: the model run from the settling run's presets and start
    offsets on the fit's band table, which is the settling run's DCO, measured with the same code as
    the transistor runs."""
    from model import timedomain, zdomain

    n, coarse, fine = int(setup["n"]), int(setup["coarse"]), int(setup["fine"])
    k_code = int(setup.get("k_code") or zdomain.k_register(setup["k"]))
    point = timedomain.operating_point(fit, n, coarse=coarse, fine=fine, k_code=k_code,
                                       fraction=int(setup.get("fraction", 0)))
    length = max(cycles, max(len(run) for run in transistor_runs))
    offsets = timedomain.STEP_OFFSETS[:len(transistor_runs)]
    model_runs = [run.errors_s for run in timedomain.phase_step(fit, point, length, offsets)]
    result = agreement(model_runs, [np.asarray(run, float) for run in transistor_runs])
    return {
        "settle_error_pct": result["settle_error_pct"],
        "overshoot_error_pct": result["overshoot_error_pct"],
        "model_settle_ns": result["model"]["settle_s"] * 1e9,
        "model_overshoot_ps": result["model"]["overshoot_s"] * 1e12,
        "transistor_settle_ns": result["transistor"]["settle_s"] * 1e9,
        "transistor_overshoot_ps": result["transistor"]["overshoot_s"] * 1e12,
    }


# SIDE BY SIDE

def side_by_side(model_runs, transistor_runs, labels=None):
    """Text table of the error per cycle (ps), model beside transistors, one column pair a run."""
    if len(model_runs) != len(transistor_runs) or not model_runs:
        raise ValueError("the model and the transistors need the same number of runs")
    model_runs = [np.asarray(run[1] if isinstance(run, tuple) else run, float) for run in model_runs]
    transistor_runs = [np.asarray(run[1] if isinstance(run, tuple) else run, float) for run in transistor_runs]
    labels = labels or [f"run {index}" for index in range(len(model_runs))]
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
