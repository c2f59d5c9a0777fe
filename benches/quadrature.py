import numpy as np


class MeasurementError(ValueError):
    pass


# EDGES

def _edge_times(name, times):
    times = np.asarray(times, float)
    if times.ndim != 1:
        raise MeasurementError(f"{name}: edge times must be a flat list")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name}: edge times must be finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name}: edge times must rise strictly")
    return times


def crossings(time, voltage, level, rising=True):
    """Times where the waveform crosses the level in one direction, by linear interpolation."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching flat time and voltage arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.isfinite(level)):
        raise MeasurementError("a waveform and its level must be finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform time must rise strictly")
    above = voltage >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(rises, falls, minimum=2):
    """Complete high pulses as (rise, fall, next rise), one row a period.

    Each rising edge is paired with the first falling edge after it; a pulse counts only
    when the next rising edge follows that fall, so a window that cuts a pulse drops it.
    """
    rises = _edge_times("rising edges", rises)
    falls = _edge_times("falling edges", falls)
    rows = []
    for start, next_start in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < next_start)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges between the rising edges at {start:.4g} and {next_start:.4g} s")
        rows.append((start, inside[0], next_start))
    if len(rows) < minimum:
        raise MeasurementError(f"only {len(rows)} complete periods, {minimum} needed")
    return np.array(rows)


def waveform_pulses(time, voltage, level, minimum=2):
    return pulses(crossings(time, voltage, level, True), crossings(time, voltage, level, False), minimum)


def wrong_periods(rises, falls, input_period, start, stop, tolerance):
    """Output periods from start to stop that are not two input periods.

    A period runs from one edge to the next in the same direction, the last edge before start
    included, and is wrong when it is off two input periods by more than the tolerance (a share of
    that). Two edges in a row in the same direction count once, and an output that stops counts
    every whole period missing before stop.
    """
    rises = _edge_times("rising edges", rises)
    falls = _edge_times("falling edges", falls)
    if not (np.isfinite(input_period) and input_period > 0):
        raise MeasurementError("the input period must be positive")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasurementError("the window must end after it starts")
    if not 0 < tolerance < 0.5:
        raise MeasurementError("the tolerance must lie between 0 and one half")
    expected = 2 * input_period
    wrong = 0
    chains = []
    for edges in (rises, falls):
        chain = np.concatenate([edges[edges < start][-1:], edges[(edges >= start) & (edges <= stop)]])
        chains.append(chain)
        if chain.size == 0:
            wrong += max(1, int((stop - start) / expected - tolerance))
            continue
        wrong += int(np.count_nonzero(np.abs(np.diff(chain) / expected - 1) > tolerance))
        if chain[0] > start + expected * (1 + tolerance):
            wrong += 1
        if stop - chain[-1] > expected * (1 + tolerance):
            wrong += max(1, int((stop - chain[-1]) / expected - tolerance))

    # alternation, from the later of the two first edges so that the lead-in pairs up
    first = max(chain[0] for chain in chains if chain.size) if all(chain.size for chain in chains) else stop
    order = sorted([(time, 1) for time in chains[0] if time >= first] + [(time, 0) for time in chains[1] if time >= first])
    wrong += sum(1 for (_, a), (_, b) in zip(order[:-1], order[1:]) if a == b)
    return wrong


# DUTY CYCLE AND QUADRATURE

def duty_cycles(rows):
    """High time over period of each complete pulse, as a fraction."""
    rows = np.asarray(rows, float)
    return (rows[:, 1] - rows[:, 0]) / (rows[:, 2] - rows[:, 0])


def quadrature_errors(i_rows, q_rows):
    """Quadrature error in degrees for each complete I pulse that a Q pulse centre follows within one period.

    The error is the spacing of the pulse centres (the phase of the fundamentals) less a quarter
    of the local I period. It is positive when Q lags I by more than a quarter period and wraps
    into [-180, 180), so Q leading I by a quarter period reads -180.
    """
    i_rows, q_rows = np.asarray(i_rows, float), np.asarray(q_rows, float)
    i_centres = 0.5 * (i_rows[:, 0] + i_rows[:, 1])
    q_centres = 0.5 * (q_rows[:, 0] + q_rows[:, 1])
    errors = []
    for centre, next_centre in zip(i_centres[:-1], i_centres[1:]):
        period = next_centre - centre
        following = q_centres[(q_centres >= centre) & (q_centres < next_centre)]
        if following.size == 1:
            turn = (following[0] - centre) / period - 0.25
            errors.append(360.0 * ((turn + 0.5) % 1.0 - 0.5))
    if not errors:
        raise MeasurementError("no I period holds exactly one Q pulse centre")
    return np.array(errors)


def spacing(first_rises, second_rises):
    """Delay from each rising edge of the first signal to the next of the second, as a share of the first's period."""
    first = _edge_times("first signal", first_rises)
    second = _edge_times("second signal", second_rises)
    shares = []
    for start, next_start in zip(first[:-1], first[1:]):
        following = second[(second >= start) & (second < next_start)]
        if following.size == 1:
            shares.append((following[0] - start) / (next_start - start))
    if len(shares) < 2:
        raise MeasurementError(f"only {len(shares)} periods hold one edge of the second signal, 2 needed")
    return np.array(shares)


def edge_delays(inputs, outputs, period):
    """Delay from each input edge to the first output edge after it, where that comes within half a period."""
    inputs = _edge_times("input edges", inputs)
    outputs = _edge_times("output edges", outputs)
    if not (np.isfinite(period) and period > 0):
        raise MeasurementError("the period must be positive")
    delays = []
    for start in inputs:
        after = outputs[(outputs > start) & (outputs < start + 0.5 * period)]
        if after.size:
            delays.append(after[0] - start)
    if len(delays) < 2:
        raise MeasurementError(f"only {len(delays)} input edges reach an output edge within half a period, 2 needed")
    return np.array(delays)


def worst(values, reference=0.0):
    """The value furthest from the reference."""
    values = np.concatenate([np.atleast_1d(np.asarray(part, float)) for part in values]) if isinstance(values, (list, tuple)) else np.asarray(values, float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("a worst value needs finite values")
    return float(values[np.argmax(np.abs(values - reference))])
