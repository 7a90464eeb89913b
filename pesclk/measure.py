"""Figures from simulated waveforms: edges, frequency, duty, phase, tones and steps."""

import math
import numbers
import operator

import numpy as np

DIRECTIONS = ("rise", "fall", "both")
SAMPLES_PER_PERIOD = 8  # fewest raw samples per period that tone() accepts
GRID_PER_PERIOD = 64
RESOLUTION = 1e-12  # relative floor below which a fitted tone is rounding
ROUNDING = 1e-9  # relative slack on window bounds at the record's ends


# INPUT CHECKS

def _scalar(name, value, positive=False, nonnegative=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    if nonnegative and number < 0:
        raise ValueError(f"{name} must not be negative, got {number}")
    return number


def _count(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a whole number, got {value!r}") from None
    if number < 1:
        raise ValueError(f"{name} must be at least 1, got {number}")
    return number


def _array(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a numeric sequence") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _waveform(t, v):
    time = _array("t", t, minimum=2)
    value = _array("v", v, minimum=2)
    if time.size != value.size:
        raise ValueError(f"t has {time.size} points but v has {value.size}")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("t must rise through the record")
    return time, value


def _edges(name, edges):
    array = _array(name, edges)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def _window(time, start, stop):
    start = time[0] if start is None else _scalar("start", start)
    stop = time[-1] if stop is None else _scalar("stop", stop)
    if stop <= start:
        raise ValueError(f"stop {stop} is not after start {start}")
    return _inside(time, start, stop)


def _inside(time, start, stop):
    # a bound computed from the stop time may miss the last sample by rounding
    slack = ROUNDING * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start}..{stop} is outside the record {time[0]}..{time[-1]}")
    return max(start, time[0]), min(stop, time[-1])


# EDGES AND CYCLES

def crossings(t, v, level, direction="rise"):
    """Linearly interpolated times where v crosses level; an empty array when it never does."""
    time, value = _waveform(t, v)
    level = _scalar("level", level)
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")

    # a sample exactly at level counts as high, so an edge through it is found once
    high = value >= level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if direction == "rise":
        index = rising
    elif direction == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def _rises(t, v, level, needed):
    rises = crossings(t, v, level, "rise")
    if rises.size < needed:
        raise ValueError(f"{rises.size} rising crossings of {level}, needs at least {needed}")
    return rises


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency over the whole cycles between start and stop."""
    time, value = _waveform(t, v)
    start, stop = _window(time, start, stop)
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings between {start} and {stop}, needs 2")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def cycle_frequency(t, v, level):
    """Frequency of each cycle between successive rises, placed at the cycle's midpoint."""
    rises = _rises(t, v, level, 2)
    return 0.5 * (rises[:-1] + rises[1:]), 1.0 / np.diff(rises)


def duty_cycle(t, v, level):
    """High time over period across the whole cycles of the record."""
    time, value = _waveform(t, v)
    rises = _rises(time, value, level, 2)
    falls = crossings(time, value, level, "fall")

    # one fall inside each whole cycle
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    cycle = np.searchsorted(rises, falls, side="right") - 1
    counts = np.bincount(cycle, minlength=rises.size - 1)
    if falls.size == 0 or np.any(counts != 1):
        raise ValueError("each whole cycle needs exactly one falling crossing")

    # a runt pulse splits a cycle, which would pass the one-fall check
    periods = np.diff(rises)
    middle = np.median(periods)
    if np.any(periods < 0.5 * middle) or np.any(periods > 1.5 * middle):
        raise ValueError("cycles differ from their median by more than half; runt or missing edge")

    high = falls - rises[:-1]
    return float(np.sum(high) / (rises[-1] - rises[0]))


# PHASE AND LOCK

def _pair(reference, fb_edges, period):
    """Count and offset of the fb edges nearest each reference edge within half a period."""
    index = np.searchsorted(reference, fb_edges)
    lower = np.clip(index - 1, 0, reference.size - 1)
    upper = np.clip(index, 0, reference.size - 1)
    nearest = np.where(
        np.abs(fb_edges - reference[lower]) <= np.abs(fb_edges - reference[upper]), lower, upper
    )
    offset = fb_edges - reference[nearest]
    kept = np.abs(offset) < 0.5 * period

    counts = np.bincount(nearest[kept], minlength=reference.size)
    offsets = np.zeros(reference.size)
    offsets[nearest[kept]] = offset[kept]
    return counts, offsets


def _phase_inputs(ref_edges, fb_edges, period):
    reference = _edges("ref_edges", ref_edges)
    feedback = _edges("fb_edges", fb_edges)
    period = _scalar("period", period, positive=True)
    return reference, feedback, period


def edge_offsets(ref_edges, fb_edges, period):
    """fb edge minus reference edge for each reference edge; positive when feedback lags."""
    reference, feedback, period = _phase_inputs(ref_edges, fb_edges, period)
    counts, offsets = _pair(reference, feedback, period)
    bad = np.flatnonzero(counts != 1)
    if bad.size:
        first = bad[0]
        raise ValueError(
            f"reference edge {first} at {reference[first]} has {counts[first]} fb edges "
            f"within half a period ({bad.size} such edges)"
        )
    return offsets


def static_phase(ref_edges, fb_edges, period, last):
    """Mean fb-minus-reference offset over the last reference edges, in seconds."""
    reference = _edges("ref_edges", ref_edges)
    last = _count("last", last)
    if reference.size < last:
        raise ValueError(f"{reference.size} reference edges, needs at least {last}")
    return float(np.mean(edge_offsets(reference[-last:], fb_edges, period)))


def is_locked(ref_edges, fb_edges, period, last, tolerance):
    """True when each of the last reference edges has one fb edge, all within tolerance."""
    reference, feedback, period = _phase_inputs(ref_edges, fb_edges, period)
    last = _count("last", last)
    tolerance = _scalar("tolerance", tolerance, nonnegative=True)
    if reference.size < last:
        raise ValueError(f"{reference.size} reference edges, needs at least {last}")
    counts, offsets = _pair(reference[-last:], feedback, period)
    return bool(np.all(counts == 1) and np.all(np.abs(offsets) <= tolerance))


# TONES AND SPURS

def tone(t, x, f0, start, stop):
    """In-phase and quadrature amplitude of x at f0 over whole periods from start."""
    time, value = _waveform(t, x)
    f0 = _scalar("f0", f0, positive=True)
    start, stop = _window(time, _scalar("start", start), _scalar("stop", stop))

    # whole periods only; the small allowance keeps an exact fit from losing its last period
    periods = math.floor((stop - start) * f0 * (1 + 1e-9))
    if periods < 1:
        raise ValueError(f"no whole period of {f0} Hz between {start} and {stop}")
    end = start + periods / f0
    inside = np.count_nonzero((time >= start) & (time <= end))
    if inside < SAMPLES_PER_PERIOD * periods:
        raise ValueError(f"{inside} samples over {periods} periods of {f0} Hz is too sparse")

    # uniform midpoint grid, fine enough to follow the raw samples
    points = max(GRID_PER_PERIOD * periods, inside)
    phase = (np.arange(points) + 0.5) / points
    grid = start + phase * (end - start)
    sample = np.interp(grid, time, value)

    angle = 2 * np.pi * periods * phase
    basis = np.column_stack([np.ones(points), phase, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return float(solution[2]), float(solution[3])


def reference_spur_dbc(t, vctrl, fref, kvco_hz_per_v, start, stop):
    """Reference sideband in dBc from the control-line ripple at fref, narrow-band FM."""
    kvco = _scalar("kvco_hz_per_v", kvco_hz_per_v, positive=True)
    fref = _scalar("fref", fref, positive=True)
    in_phase, quadrature = tone(t, vctrl, fref, start, stop)
    amplitude = math.hypot(in_phase, quadrature)

    # a flat line still fits a rounding-level tone, which is no spur
    if amplitude <= RESOLUTION * np.max(np.abs(np.asarray(vctrl, dtype=float))):
        raise ValueError("no ripple at fref above rounding; the spur level is undefined")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


# STEPS AND PUSHING

def _mean_over(time, value, start, stop):
    """Time-weighted mean of the linear interpolant over [start, stop]."""
    start, stop = _inside(time, start, stop)
    if stop <= start:
        raise ValueError(f"window {start}..{stop} is empty")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, value)
    area = np.sum(np.diff(points) * 0.5 * (samples[1:] + samples[:-1]))
    return area / (stop - start)


def step_response(t, x, t_step, settle, window):
    """Mean of x after the step has settled minus its mean just before the step."""
    time, value = _waveform(t, x)
    t_step = _scalar("t_step", t_step)
    settle = _scalar("settle", settle, nonnegative=True)
    window = _scalar("window", window, positive=True)
    before = _mean_over(time, value, t_step - window, t_step)
    after = _mean_over(time, value, t_step + settle, t_step + settle + window)
    return float(after - before)


def pushing_ghz_per_v(delta_f_hz, delta_v):
    """Frequency change per supply change in GHz/V, positive when f rises with the rail."""
    delta_f = _scalar("delta_f_hz", delta_f_hz)
    delta_v = _scalar("delta_v", delta_v)
    if delta_v == 0:
        raise ValueError("delta_v is zero")
    return delta_f / delta_v / 1e9


# SELECTION

def worst(values, key=abs):
    """The value with the largest key; the first such value on a tie."""
    if values is None:
        raise ValueError("values is missing")
    items = list(values)
    if not items:
        raise ValueError("values is empty")
    best, best_key = None, None
    for item in items:
        if isinstance(item, numbers.Real) and not math.isfinite(item):
            raise ValueError(f"value {item} is not finite")
        try:
            rank = key(item)
        except (TypeError, ValueError):
            raise ValueError(f"value {item!r} has no key") from None
        if isinstance(rank, numbers.Real) and not math.isfinite(rank):
            raise ValueError(f"key of {item!r} is not finite")
        if best_key is None or rank > best_key:
            best, best_key = item, rank
    return best


# SEARCHES

def search_top(passes, low, high, refinements):
    """Highest frequency that passes, by halving the ratio between a passing low and a failing high.

    Returns that frequency and whether high failed; when high passes it is returned unbounded.
    """
    low = _scalar("low", low, positive=True)
    high = _scalar("high", high, positive=True)
    refinements = _count("refinements", refinements)
    if high <= low:
        raise ValueError(f"high {high:g} is not above low {low:g}")
    if not passes(low):
        raise ValueError(f"fails at the low end {low:g}")
    if passes(high):
        return high, False

    for _ in range(refinements):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, True


# SIMULATION
