"""Block fits of the real-number model at one corner, from short ngspice runs of the blocks."""

import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pesclk import measure, spice, usage  # noqa: E402

# A stage of the fit takes two rounds of runs on eight workers, against three on four.
# The same ring deck took 11.4 and 11.7 CPU-s with 19 and 29 processes on the eight
# cores, so the extra workers cost no CPU, and the loop bench and the faults wait on the fit.
WORKERS = 8  # runs at once, longest first
FREF = 250e6
RANGE_ENDS = (-20.0, 110.0)  # degC, the specified temperature range
END = 0.15  # control range ends, from either rail
MARK = 0.20  # tuning marks
# The loop locks near vmid, where its gain must be right, and the table's
# interpolation only follows the curve's bend there with points either side.
NEAR = 0.05
SEGMENTS = 7  # of one ring run, as benches/model_ring.sp takes them
TABLE_BANDS = (0, 16, 31)
CHECK_BANDS = (4, 8, 12, 20, 24)
TRIM_CODES = (0, 8, 16, 24, 31)
MID_CODE = 16
BAND_TARGET = 4.0e9  # pushing and trim are read in the band nearest this at vmid, as on the push bench
RAIL_STEP = 0.010
PUMP_CODES = 8
PUMP_POINTS = 28  # vctrl intervals from 0 to vdd

# Loop values of the plan that the fits do not measure.
PLAN = {"vr_pole": 1e9, "vb0_pole": 4e9, "div_latency": 1e-9}
RAIL_R = 2.0  # ohm before rscale
RAIL_C = 100e-12  # F before cscale
CWIRE = 0.15e-15

# pump code aimed at 70 uA times 4.8 GHz/V
ICP_NOMINAL = 70e-6
KVCO_PLAN = 4.8e9

# RUN TIMING
# A run that ends on a whole number of maximum steps aborts on its last step, so
# run lengths are nudged off those multiples.
RING_STEP = 3.7e-12
# At ff the ring decks stop on a too-small step at 3.7 ps in some runs, and band 31 runs
# above 10 GHz, where 3.7 ps reads it 0.3% slow against 2.33 ps.
RING_STEPS = {"tt": RING_STEP, "ss": RING_STEP, "ff": 2.33e-12}
# Started from zero with the decoupling capacitor charged, the first window reads within
# 2e-4 of the settled ring from 2.0, 2.8 and 2.0 ns on at tt, ss and ff. The rails' rise
# from zero had left band 0 at 0.15 V still 0.7% fast at 2.5 ns at tt.
STARTUP = {"tt": 2.0e-9, "ss": 2.8e-9, "ff": 2.0e-9}
SETTLE_SMALL = 0.5e-9  # after a 50 mV move of vctrl
SETTLE_BAND = 1.2e-9  # after a band change; the bank's switched nodes settle slowly at ss
SETTLE_LARGE = 0.8e-9  # after a 150 mV move; the rail's own RC sets the tail
# After a 10 mV rail step with its kick the ring comes within 2e-5 of its new frequency,
# about its cycle-to-cycle scatter, in 1.0, 1.3 and 0.9 ns at tt, ss and ff.
SETTLE_RAIL = {"tt": 1.0e-9, "ss": 1.3e-9, "ff": 0.9e-9}
WINDOW_PERIODS = 2.5  # of the guessed period, so a window holds two rising edges
RETRY_STRETCH = 2.0
RETRY_STEP = 0.63  # a run that stops on a too-small step goes again once with a shorter one, as in the loop bench

# Periods measured at tt and 25 C, used only to size the windows, and how much
# slower each process runs at its slow end of the temperature range. A window that
# still holds too few edges is run again longer.
GUESS_VMID = (390e-12, 156e-12)  # band 0 and band 31 at vmid
GUESS_SHAPE = ((-0.20, 1.40), (-0.15, 1.33), (0.0, 1.0), (0.15, 0.82), (0.20, 0.79))  # vctrl - vmid, period over vmid
GUESS_TRIM = ((0, 0.88), (16, 1.0), (31, 1.19))  # trim code, period over trim 16
SLOWNESS = {"tt": 1.15, "ss": 1.4, "ff": 0.9}

DIVIDER_RATIO = 16  # the loop's ratio for the divider current
DIVIDER_SEARCH_RATIO = 9  # first cell swallows once a count, as at N = 17, whose top it matched at ff; a short count
DIVIDER_STEPS_PER_CYCLE = 50
DIVIDER_MAX_STEP = 4e-12  # counts and current agree with 2 ps at 4 GHz
# At ff the 4 GHz count stops on a too-small step at 4 ps and passes at its retry step.
DIVIDER_MAX_STEPS = {"tt": DIVIDER_MAX_STEP, "ss": DIVIDER_MAX_STEP, "ff": DIVIDER_MAX_STEP * 0.63}
DIVIDER_SEARCH_STEP = 2e-12  # the divider bench's limit above 4 GHz
DIVIDER_SWING = 0.45
DIVIDER_HEADROOM = 1.5  # first trial over the fastest ring frequency of the table
# A first trial that miscounts is searched between it and the fastest ring frequency of
# the table, near where the ring runs and where the answer lay at tt and ff. Trials up
# there are short, and two halvings of 1.5 leave the answer within 11%, where three from
# 4 GHz left 14 to 19%. Only a divider that miscounts at the fastest ring frequency
# itself is searched on down to the loop's 4 GHz.
DIVIDER_REFINEMENTS = 2
DIVIDER_FALLBACK_REFINEMENTS = 3

PFD_TREF = 0.4e-9
PFD_HIGH = 0.3e-9
PFD_QUIET = (0.2e-9, 0.35e-9)  # leakage before the edges
PFD_CYCLE = (0.35e-9, 1.1e-9)  # both edges and their aftermath
PFD_STEP = 2e-12

RING_CELLS = ["ring", "replica", "bias", "outbuf"]
PUMP_CELLS = ["cp", "bias", "inject"]
DIVIDER_CELLS = ["divider", "outbuf"]
PFD_CELLS = ["pfd", "cp", "lf", "bias"]

REQUIRED = (
    "vdd", "temp", "fref", "r_filter", "c1", "c2", "r_rail", "c_rail", "i_core", "i_inject",
    "preset_r", "pfd_reset", "vr_pole", "vb0_pole", "div_latency", "div_fmax",
    "pump_v", "pump_up", "pump_dn", "pump_code_scale",
    "ring_temps", "ring_bands", "ring_v", "ring_period", "ring_vddo",
    "trim_codes", "trim_ratio", "push_fall", "push_rise",
)
SCALARS = (
    "vdd", "temp", "fref", "r_filter", "c1", "c2", "r_rail", "c_rail", "i_core", "i_inject",
    "preset_r", "pfd_reset", "vr_pole", "vb0_pole", "div_latency", "div_fmax", "ring_vddo",
)
KEPT = ("kept_band", "kept_trim", "kept_v", "kept_period")  # optional, all or none
KEPT_POINTS = 7  # vctrl points of a kept row, one ring run of SEGMENTS at each table temperature
KEPT_GAP = 0.02  # V, least distance of a kept row's lock points from the tuning marks


# PARAMETER FILE

def format_params(params, corner_name, title=None):
    """Text of a parameter file, one parameter a line, in the order given."""
    lines = [title or f"# generated by model/fit.py at corner {corner_name}"]
    for name, values in params.items():
        values = [float(value) for value in values]
        if not values:
            raise ValueError(f"{name} has no values")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{name} holds a value that is not finite")
        lines.append(" ".join([name, str(len(values))] + [f"{value:.10g}" for value in values]))
    return "\n".join(lines) + "\n"


def parse_params(text):
    """Parameters of a file's text as name: list of floats; any garbled line is an error."""
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name = words[0]
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise ValueError(f"line {number}: {name!r} is not a parameter name")
        if name in params:
            raise ValueError(f"line {number}: {name} is given twice")
        try:
            count = int(words[1])
        except (IndexError, ValueError):
            raise ValueError(f"line {number}: {name} has no count") from None
        if count < 1 or len(words) != count + 2:
            raise ValueError(f"line {number}: {name} declares {count} values and has {len(words) - 2}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise ValueError(f"line {number}: {name} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: {name} holds a value that is not finite")
        params[name] = values
    return params


def check_params(params):
    """Raise when a parameter set is incomplete or its tables disagree in size or order."""
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ValueError(f"missing parameters: {', '.join(missing)}")
    for name in SCALARS:
        if len(params[name]) != 1:
            raise ValueError(f"{name} needs one value, has {len(params[name])}")
    for name in ("pump_v", "ring_temps", "ring_bands", "ring_v", "trim_codes"):
        axis = np.asarray(params[name])
        if axis.size > 1 and np.any(np.diff(axis) <= 0):
            raise ValueError(f"{name} must rise")
    if not np.any(np.isclose(params["ring_temps"], params["temp"][0], rtol=0, atol=1e-9)):
        raise ValueError(f"ring_temps {params['ring_temps']} do not hold the corner's {params['temp'][0]:g} C")
    points = len(params["pump_v"])
    for name in ("pump_up", "pump_dn"):
        if len(params[name]) != points:
            raise ValueError(f"{name} has {len(params[name])} values for {points} points of pump_v")
    if len(params["pump_code_scale"]) != PUMP_CODES:
        raise ValueError(f"pump_code_scale needs {PUMP_CODES} values")
    cells = len(params["ring_temps"]) * len(params["ring_bands"]) * len(params["ring_v"])
    if len(params["ring_period"]) != cells:
        raise ValueError(f"ring_period has {len(params['ring_period'])} values for {cells} table points")
    if min(params["ring_period"]) <= 0:
        raise ValueError("ring_period holds a period that is not positive")
    codes = len(params["trim_codes"])
    for name in ("trim_ratio", "push_fall", "push_rise"):
        if len(params[name]) != codes:
            raise ValueError(f"{name} has {len(params[name])} values for {codes} trim codes")
    for name in ("r_filter", "c1", "c2", "r_rail", "c_rail", "preset_r", "pfd_reset", "div_fmax", "fref"):
        if params[name][0] <= 0:
            raise ValueError(f"{name} must be positive")
    given = [name for name in KEPT if name in params]
    if given:
        if len(given) != len(KEPT):
            raise ValueError(f"the kept rows need {', '.join(KEPT)}, has {', '.join(given)}")
        rows = len(params["kept_band"])
        if len(params["kept_trim"]) != rows:
            raise ValueError(f"kept_trim has {len(params['kept_trim'])} values for {rows} kept rows")
        pairs = list(zip(params["kept_band"], params["kept_trim"]))
        if len(set(pairs)) != rows:
            raise ValueError("a band and trim code are kept twice")
        for band, code in pairs:
            if band != int(band) or code != int(code) or not 0 <= band <= 31 or not 0 <= code <= 31:
                raise ValueError(f"kept band {band} or trim {code} is not a code")
        if len(params["kept_v"]) != rows * KEPT_POINTS:
            raise ValueError(f"kept_v has {len(params['kept_v'])} values for {rows} rows of {KEPT_POINTS}")
        for row in range(rows):
            axis = np.asarray(params["kept_v"][row * KEPT_POINTS:(row + 1) * KEPT_POINTS])
            if np.any(np.diff(axis) <= 0):
                raise ValueError(f"kept_v of row {row} must rise")
        cells = rows * len(params["ring_temps"]) * KEPT_POINTS
        if len(params["kept_period"]) != cells:
            raise ValueError(f"kept_period has {len(params['kept_period'])} values for {cells} points")
        if min(params["kept_period"]) <= 0:
            raise ValueError("kept_period holds a period that is not positive")


def read_params(path):
    params = parse_params(Path(path).read_text())
    check_params(params)
    return params


# RING TABLE
# The same interpolation as the model's ring: linear in temperature, band and trim
# code, monotone cubic in vctrl with harmonic-mean slopes.

def _linear(axis, x):
    axis = np.asarray(axis, dtype=float)
    if axis.size < 2:
        return 0, 0, 0.0
    k = int(np.clip(np.searchsorted(axis, x, side="left") - 1, 0, axis.size - 2))
    return k, k + 1, (x - axis[k]) / (axis[k + 1] - axis[k])


def period_curve(params, temperature, band):
    """Periods over ring_v at one temperature and band, trim code 16."""
    temps, bands, volts = (np.asarray(params[name], dtype=float) for name in ("ring_temps", "ring_bands", "ring_v"))
    table = np.asarray(params["ring_period"], dtype=float).reshape(temps.size, bands.size, volts.size)
    t0, t1, wt = _linear(temps, temperature)
    b0, b1, wb = _linear(bands, band)
    at = lambda t: (1 - wb) * table[t, b0] + wb * table[t, b1]  # noqa: E731
    return (1 - wt) * at(t0) + wt * at(t1)


def _slopes(volts, curve):
    delta = np.diff(curve) / np.diff(volts)
    slope = np.empty_like(curve)
    slope[0], slope[-1] = delta[0], delta[-1]
    for k in range(1, curve.size - 1):
        d0, d1 = delta[k - 1], delta[k]
        slope[k] = 0.0 if d0 * d1 <= 0 else 2 * d0 * d1 / (d0 + d1)
    return slope


def period_at(volts, curve, x):
    """Period and its slope at vctrl x; straight on past the ends."""
    volts = np.asarray(volts, dtype=float)
    curve = np.asarray(curve, dtype=float)
    slope = _slopes(volts, curve)
    if x <= volts[0]:
        return curve[0] + slope[0] * (x - volts[0]), slope[0]
    if x >= volts[-1]:
        return curve[-1] + slope[-1] * (x - volts[-1]), slope[-1]
    k = int(np.searchsorted(volts, x, side="left") - 1)
    h = volts[k + 1] - volts[k]
    s = (x - volts[k]) / h
    p = ((1 + 2 * s) * (1 - s) ** 2 * curve[k] + s * (1 - s) ** 2 * h * slope[k]
         + s * s * (3 - 2 * s) * curve[k + 1] + s * s * (s - 1) * h * slope[k + 1])
    dp = ((6 * s * s - 6 * s) / h * curve[k] + (3 * s * s - 4 * s + 1) * slope[k]
          + (6 * s - 6 * s * s) / h * curve[k + 1] + (3 * s * s - 2 * s) * slope[k + 1])
    return float(p), float(dp)


def trim_factor(params, code):
    k0, k1, w = _linear(params["trim_codes"], code)
    ratio = params["trim_ratio"]
    return ratio[k0] + w * (ratio[k1] - ratio[k0])


def table_frequency(params, temperature, band, vctrl, code=MID_CODE):
    """Frequency and gain of the table alone, at trim 16 times the trim code's ratio."""
    p, dp = period_at(params["ring_v"], period_curve(params, temperature, band), vctrl)
    ratio = trim_factor(params, code)
    return ratio / p, -ratio * dp / (p * p)


def kept_row(params, band, code):
    """Index of the kept row of a band and trim code, None when the table serves it."""
    if "kept_band" not in params:
        return None
    for row, (kept_band, kept_code) in enumerate(zip(params["kept_band"], params["kept_trim"])):
        if int(kept_band) == band and int(kept_code) == code:
            return row
    return None


def kept_curve(params, row, temperature):
    """vctrl axis and periods of a kept row at one temperature, linear between the table temperatures."""
    temps = np.asarray(params["ring_temps"], dtype=float)
    axis = np.asarray(params["kept_v"][row * KEPT_POINTS:(row + 1) * KEPT_POINTS], dtype=float)
    table = np.asarray(params["kept_period"], dtype=float).reshape(-1, temps.size, KEPT_POINTS)[row]
    t0, t1, wt = _linear(temps, temperature)
    return axis, (1 - wt) * table[t0] + wt * table[t1]


def ring_frequency(params, temperature, band, vctrl, code=MID_CODE):
    """Frequency and its gain in Hz/V at the table's rail level, as the model's ring gives them.

    A band and trim code with a kept row run on that row's curve, the table serves the rest.
    """
    row = kept_row(params, band, code)
    if row is None:
        return table_frequency(params, temperature, band, vctrl, code)
    axis, curve = kept_curve(params, row, temperature)
    p, dp = period_at(axis, curve, vctrl)
    return 1 / p, -dp / (p * p)


def kept_axis(vdd, lock):
    """vctrl points of a kept row: the tuning marks and ends, and the lock point with a point either side."""
    centre = min(max(lock, MARK + NEAR + KEPT_GAP), vdd - MARK - NEAR - KEPT_GAP)
    return [END, MARK, centre - NEAR, centre, centre + NEAR, vdd - MARK, vdd - END]


def at_table_rail(params, code, frequency, vddo):
    """A ring run's frequency moved from its own mean vddo to the table's rail level by the pushing at its trim code."""
    dv = vddo - params["ring_vddo"][0]
    pushing = np.interp(code, params["trim_codes"], params["push_fall" if dv < 0 else "push_rise"])
    return frequency - pushing * dv


def with_kept_rows(params, rows):
    """The parameters with kept rows added: rows is {(band, code): (axis, {temperature: [Hz]})}, from ring runs."""
    result = {key: list(value) for key, value in params.items()}
    for name in KEPT:
        result.setdefault(name, [])
    temps = [float(t) for t in params["ring_temps"]]
    for (band, code), (axis, runs) in sorted(rows.items()):
        if kept_row(params, band, code) is not None:
            raise ValueError(f"band {band}, trim {code} is already kept")
        if len(axis) != KEPT_POINTS or sorted(runs) != temps:
            raise ValueError(f"the kept row at band {band}, trim {code} needs {KEPT_POINTS} points at {temps} C")
        result["kept_band"].append(band)
        result["kept_trim"].append(code)
        result["kept_v"].extend(axis)
        for temperature in temps:
            frequencies = runs[temperature]
            if len(frequencies) != KEPT_POINTS or not all(f > 0 for f in frequencies):
                raise ValueError(f"the kept row at band {band}, trim {code} and {temperature:g} C is incomplete")
            result["kept_period"].extend(1 / f for f in frequencies)
    check_params(result)
    return result


def vctrl_for(params, temperature, band, target, code=MID_CODE):
    """Control voltage between the rails where the model's ring at band and trim code reaches target."""
    low, high = 0.0, params["vdd"][0]
    f_low = ring_frequency(params, temperature, band, low, code)[0]
    f_high = ring_frequency(params, temperature, band, high, code)[0]
    if not f_low < target < f_high:
        raise ValueError(f"band {band}, trim {code} does not reach {target / 1e9:.3f} GHz inside the rails at {temperature:g} C")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ring_frequency(params, temperature, band, middle, code)[0] < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def lock_point(params, ndiv=16, code=MID_CODE, temperature=None):
    """Band whose f(vmid) lies nearest ndiv*fref, the vctrl where it reaches it, and the gain there."""
    temperature = params["temp"][0] if temperature is None else temperature
    target = ndiv * params["fref"][0]
    vmid = params["vdd"][0] / 2
    bands = range(int(round(min(params["ring_bands"]))), int(round(max(params["ring_bands"]))) + 1)
    band = min(bands, key=lambda b: abs(ring_frequency(params, temperature, b, vmid, code)[0] - target))
    vlock = vctrl_for(params, temperature, band, target, code)
    return band, vlock, ring_frequency(params, temperature, band, vlock, code)[1]


def icp_code(params, ndiv=16, code=MID_CODE):
    """Pump code whose current times the ring gain at the lock point lies nearest 70 uA times 4.8 GHz/V."""
    _, vlock, kvco = lock_point(params, ndiv, code)
    if not (math.isfinite(kvco) and kvco > 0):
        raise ValueError(f"ring gain {kvco} Hz/V at the lock point is not positive")
    volts = params["pump_v"]
    current = 0.5 * (np.interp(vlock, volts, params["pump_up"]) + np.interp(vlock, volts, params["pump_dn"]))
    goal = ICP_NOMINAL * KVCO_PLAN
    scale = params["pump_code_scale"]
    return min(range(PUMP_CODES), key=lambda c: abs(current * scale[c] * kvco - goal))


def band_table(temps, volts, bands, periods, checked, vmid_index, temperature):
    """Ring table widened to the checked bands.

    periods is the measured table over temps, bands and volts (temp-major). A checked
    band, measured at vmid and the corner temperature only, gets the period that the
    table interpolates linearly in band, times the ratio of its measured period to the
    interpolated one there. The bank's period is slightly bowed in the band code, so a
    three-band table alone is off by a few tenths of a percent in between.
    """
    nt, nb, nv = len(temps), len(bands), len(volts)
    grid = np.asarray(periods, dtype=float)
    if grid.size != nt * nb * nv:
        raise ValueError(f"{grid.size} periods for a {nt} x {nb} x {nv} table")
    if temperature not in temps:
        raise ValueError(f"temperature {temperature} is not in the table")
    grid = grid.reshape(nt, nb, nv)
    home = list(temps).index(temperature)
    rows = {band: grid[:, index, :] for index, band in enumerate(bands)}
    for band, period in checked.items():
        if band in rows:
            raise ValueError(f"band {band} is already in the table")
        if not (min(bands) < band < max(bands)) or not period > 0:
            raise ValueError(f"checked band {band} with period {period} cannot widen the table")
        interpolated = np.array([[np.interp(band, bands, grid[t, :, k]) for k in range(nv)] for t in range(nt)])
        rows[band] = interpolated * (period / interpolated[home, vmid_index])
    widened = sorted(rows)
    return widened, [float(rows[band][t, k]) for t in range(nt) for band in widened for k in range(nv)]


def band_interpolation_error(params, temperature, vctrl, measured):
    """Worst relative error of the table's period against measured {band: period}, with its sign."""
    curve_error = []
    for band, period in measured.items():
        if not period > 0:
            raise ValueError(f"band {band} has period {period}")
        table = period_at(params["ring_v"], period_curve(params, temperature, band), vctrl)[0]
        curve_error.append(table / period - 1)
    if not curve_error:
        raise ValueError("no band to check")
    return float(measure.worst(curve_error))


# MEASUREMENTS

def window_frequency(time, wave, level, start, stop):
    """Mean frequency over the whole cycles between start and stop; two rising edges at least."""
    return measure.frequency(time, wave, level, start, stop)


def window_mean(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} is outside the record {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * 0.5 * (samples[1:] + samples[:-1])) / (stop - start))


def pushing(low, nominal, high):
    """Falling and rising pushing in Hz/V from (vddo, f) at the low, nominal and high rail."""
    (v_low, f_low), (v_nom, f_nom), (v_high, f_high) = low, nominal, high
    for value in (v_low, f_low, v_nom, f_nom, v_high, f_high):
        if not math.isfinite(value):
            raise ValueError("a rail level or frequency is not finite")
    if not v_low < v_nom < v_high:
        raise ValueError(f"rail levels {v_low}, {v_nom}, {v_high} do not rise")
    if min(f_low, f_nom, f_high) <= 0:
        raise ValueError("a frequency is not positive")
    return (f_nom - f_low) / (v_nom - v_low), (f_high - f_nom) / (v_high - v_nom)


def linearity_error(bands, periods):
    """Largest distance of a period from the straight line through the end bands, relative."""
    bands = np.asarray(bands, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if bands.size < 3 or bands.size != periods.size:
        raise ValueError("linearity needs three bands or more, one period each")
    if np.any(periods <= 0):
        raise ValueError("a period is not positive")
    order = np.argsort(bands)
    bands, periods = bands[order], periods[order]
    line = periods[0] + (periods[-1] - periods[0]) * (bands - bands[0]) / (bands[-1] - bands[0])
    return float(measure.worst(periods / line - 1))


def pump_tables(tune, codes, vdd):
    """Source and sink at code 4 over vctrl, code scale at vdd/2, idle and injector currents.

    tune and codes hold the meter currents of the two sweeps in SPICE sign: the source
    meter reads positive and the sink meter negative.
    """
    volts = np.asarray(tune["sweep"], dtype=float)
    if volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise ValueError("the vctrl sweep must rise through three points or more")
    if not volts[0] <= vdd / 2 <= volts[-1]:
        raise ValueError("the vctrl sweep does not pass vdd/2")
    up = np.asarray(tune["source"], dtype=float)
    down = -np.asarray(tune["sink"], dtype=float)
    if np.interp(vdd / 2, volts, up) <= 0 or np.interp(vdd / 2, volts, down) <= 0:
        raise ValueError("a pump current at vdd/2 is not positive; meter signs swapped")

    steps = np.asarray(codes["sweep"], dtype=float)
    whole = []
    for code in range(PUMP_CODES):
        found = np.flatnonzero(np.isclose(steps, code, atol=1e-6))
        if found.size == 0:
            raise ValueError(f"the code sweep misses code {code}")
        whole.append(int(found[0]))
    code_up = np.asarray(codes["source"], dtype=float)[whole]
    code_down = -np.asarray(codes["sink"], dtype=float)[whole]
    if np.any(code_up <= 0) or np.any(code_down <= 0):
        raise ValueError("a pump current of the code sweep is not positive")
    scale_up, scale_down = code_up / code_up[4], code_down / code_down[4]
    return {
        "pump_v": volts,
        "pump_up": up,
        "pump_dn": down,
        "pump_code_scale": 0.5 * (scale_up + scale_down),
        "scale_up": scale_up,
        "scale_down": scale_down,
        "idle": float(np.interp(vdd / 2, volts, tune["idle"])),
        "inject": float(np.interp(vdd / 2, volts, tune["inject"])),
    }


def switch_on_time(time, gate, level, around, active_high):
    """Time a switch's gate stays on across the edge at around (PMOS on while low)."""
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    on = "rise" if active_high else "fall"
    off = "fall" if active_high else "rise"
    starts = measure.crossings(time, gate, level, on)
    stops = measure.crossings(time, gate, level, off)
    starts = starts[starts >= around - 0.2e-9]
    if starts.size == 0:
        raise ValueError("the switch never turns on at the edge")
    stops = stops[stops > starts[0]]
    if stops.size == 0:
        raise ValueError("the switch never turns off after the edge")
    return float(stops[0] - starts[0])


def cycle_current(time, current, quiet, cycle, fref):
    """Mean current over a reference cycle from the charge of one rising and falling edge pair."""
    idle = window_mean(time, current, *quiet)
    charge = (window_mean(time, current, *cycle) - idle) * (cycle[1] - cycle[0])
    return idle + charge * fref


def buffer_follows(time, clock, level, window, frequency):
    """True when clock rises once for every ring cycle of the window, within one edge."""
    start, stop = window
    rises = measure.crossings(time, clock, level, "rise")
    seen = np.count_nonzero((rises >= start) & (rises <= stop))
    return abs(seen - frequency * (stop - start)) <= 1.0


def divider_counts(input_rises, output_rises, ratio, periods):
    """True when each of the last output periods spans exactly ratio input rises."""
    inputs = np.asarray(input_rises, dtype=float)
    outputs = np.asarray(output_rises, dtype=float)
    if outputs.size < periods + 1:
        return False
    last = outputs[-(periods + 1):]
    counts = np.diff(np.searchsorted(inputs, last, side="right"))
    return bool(np.all(counts == ratio))


class LowEndFails(ValueError):
    """A search whose low end does not pass either."""


def search_top(passes, low, high, refinements):
    """Highest frequency that passes, by halving the ratio between low and a failing high.

    Wherever low passes, the answer and the trials above low are those of
    measure.search_top. The top trial goes first, and low, which only bounds the search,
    is tried only when no trial above it passed. Returns the frequency and whether high
    failed.
    """
    if not 0 < low < high:
        raise ValueError(f"high {high:g} is not above low {low:g}")
    if passes(high):
        return high, False
    floor, passed = low, False
    for _ in range(refinements):
        middle = math.sqrt(floor * high)
        if passes(middle):
            floor, passed = middle, True
        else:
            high = middle
    if not passed and not passes(low):
        raise LowEndFails(f"fails at the low end {low:g}")
    return floor, True


def ratio_bits(ratio):
    if 8 <= ratio <= 15:
        code, ext = ratio - 8, 1
    elif 16 <= ratio <= 31:
        code, ext = ratio - 16, 0
    else:
        raise ValueError(f"ratio {ratio} is outside 8 to 31")
    return {"ext": ext, "p3": code >> 3 & 1, "p2": code >> 2 & 1, "p1": code >> 1 & 1, "p0": code & 1}


# NETLIST VALUES

def element_value(netlist, subckt, element, scales):
    """Value of a resistor or capacitor of a subcircuit, written as a number or {number*scale}."""
    inside = False
    for line in netlist.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == element.lower():
            if len(words) < 4:
                raise ValueError(f"{element} of {subckt} has no value")
            return _value(words[3], scales)
    raise ValueError(f"{element} is not in subcircuit {subckt}")


def _value(text, scales):
    match = re.fullmatch(r"\{\s*([^*{}\s]+)\s*(?:\*\s*(\w+)\s*)?\}|([^{}\s]+)", text)
    if not match:
        raise ValueError(f"value {text!r} is neither a number nor number*scale")
    number = match.group(1) or match.group(3)
    if number in scales:
        value = scales[number]
    else:
        value = _number(number)
    if match.group(2):
        if match.group(2) not in scales:
            raise ValueError(f"value {text!r} names an unknown scale")
        value *= scales[match.group(2)]
    return value


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def netlist_text(corner, cells):
    if corner.get("netlist"):
        return Path(corner["netlist"]).read_text()
    return "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


def element_scales(corner):
    """Parameters that the netlist's ideal resistors and capacitors are written in, at the corner."""
    return {"rscale": corner["rscale"], "cscale": corner["cscale"], "cwire": CWIRE, "cwire_rr": corner["cwire_rr"]}


def filter_elements(netlist, scales):
    """Filter resistor, series and shunt capacitance of the loop filter at the corner, in ohm and farad."""
    r_filter = element_value(netlist, "lf", "R1", scales)
    c1 = element_value(netlist, "lf", "C1", scales) + element_value(netlist, "lf", "Cw1", scales)
    # the core adds one more wire load on vctrl
    c2 = element_value(netlist, "lf", "C2", scales) + element_value(netlist, "lf", "Cw2", scales) + CWIRE
    return r_filter, c1, c2


# SCHEDULES

def guessed_period(process, band, vctrl, vdd, code=MID_CODE):
    shape = np.interp(vctrl - vdd / 2, [offset for offset, _ in GUESS_SHAPE], [ratio for _, ratio in GUESS_SHAPE])
    trim = np.interp(code, [step for step, _ in GUESS_TRIM], [ratio for _, ratio in GUESS_TRIM])
    vmid = GUESS_VMID[0] + (GUESS_VMID[1] - GUESS_VMID[0]) * band / 31
    return vmid * shape * trim * SLOWNESS.get(process, max(SLOWNESS.values()))


def safe_stop(stop, step):
    while not 0.3 <= (stop / step) % 1 <= 0.7:
        stop += 0.1 * step
    return stop


def schedule_params(segments, step=RING_STEP, stop_tail=10e-12):
    """Deck parameters and measurement windows for up to SEGMENTS segments.

    Each segment is a dict of vctrl, band, code and rail with its settle and window
    times. Missing segments repeat the last one after the run has ended.
    """
    if not 1 <= len(segments) <= SEGMENTS:
        raise ValueError(f"a run has one to {SEGMENTS} segments")
    params, windows, now = {}, [], 0.0
    for index, segment in enumerate(segments, start=1):
        now += segment["settle"] + segment["window"]
        windows.append((now - segment["window"], now))
        if index < SEGMENTS:
            params[f"t{index}"] = now
    stop = safe_stop(now + stop_tail, step)
    for index in range(len(segments) + 1, SEGMENTS):
        params[f"t{index}"] = stop + (index - len(segments)) * 1e-9
    params["tstop"] = stop
    for index in range(1, SEGMENTS + 1):
        segment = segments[min(index, len(segments)) - 1]
        params[f"vc{index}"] = segment["vctrl"]
        params[f"band{index}"] = segment["band"]
        params[f"code{index}"] = segment["code"]
        params[f"rail{index}"] = segment["rail"]
    return params, windows


def tuning_points(vdd):
    return [END, MARK, vdd / 2 - NEAR, vdd / 2, vdd / 2 + NEAR, vdd - MARK, vdd - END]


def sweep_segments(process, vdd, band, code, controls):
    """Segments of one ring run over controls in the order given, each settling for its move from the last."""
    segments = []
    for index, vctrl in enumerate(controls):
        if index == 0:
            settle = STARTUP[process]
        else:
            settle = SETTLE_LARGE if abs(vctrl - controls[index - 1]) > 0.1 else SETTLE_SMALL
        window = WINDOW_PERIODS * guessed_period(process, band, vctrl, vdd, code)
        segments.append({"vctrl": vctrl, "band": band, "code": code, "rail": vdd,
                         "settle": settle, "window": window})
    return segments


def ring_segments(process, vdd, band):
    return sweep_segments(process, vdd, band, MID_CODE, tuning_points(vdd))


def check_segments(process, vdd, bands):
    segments = []
    for index, band in enumerate(bands):
        window = WINDOW_PERIODS * guessed_period(process, band, vdd / 2, vdd)
        segments.append({"vctrl": vdd / 2, "band": band, "code": MID_CODE, "rail": vdd,
                         "settle": STARTUP[process] if index == 0 else SETTLE_BAND, "window": window})
    return segments


def push_segments(process, vdd, band, code):
    # the rail rises in two 10 mV steps, low, nominal, high
    # A settled ring holds its period within about 3e-5 from cycle to cycle, which puts
    # a window of two cycles within 0.01 GHz/V of a longer one in pushing.
    window = WINDOW_PERIODS * guessed_period(process, band, vdd / 2, vdd, code)
    return [
        {"vctrl": vdd / 2, "band": band, "code": code, "rail": vdd + offset,
         "settle": STARTUP[process] if index == 0 else SETTLE_RAIL[process], "window": window}
        for index, offset in enumerate((-RAIL_STEP, 0.0, RAIL_STEP))
    ]


# A kept row's run visits its lock point first, up to the top and then down from below
# the lock point. The first window reads within 2e-4 of the settled ring, where a window
# 0.5 ns after a 50 mV move still read 0.4% slow at ss, behind the slow vr pole there.
KEPT_ORDER = (3, 4, 5, 6, 2, 1, 0)


def kept_segments(process, vdd, band, code, axis):
    """Segments of a kept row's run in KEPT_ORDER over its axis points."""
    return sweep_segments(process, vdd, band, code, [axis[index] for index in KEPT_ORDER])


def in_axis_order(values):
    """A kept row run's values, given in KEPT_ORDER, in the order of its axis."""
    result = [None] * len(KEPT_ORDER)
    for index, value in zip(KEPT_ORDER, values):
        result[index] = value
    return result


# RUNS

class Fit:
    def __init__(self, corner, folder, log):
        self.corner = dict(corner)
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = log
        self.vdd = self.corner["vdd"]
        self.process = self.corner["process"]
        self.lock = threading.Lock()
        self.runs = []
        self.silent = []

    def simulate(self, deck, cells, name, params, columns, data_file, temperature=None, kit_cells=None):
        """Compose and run one deck; return its waveforms or sweep."""
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        text = (ROOT / "benches" / deck).read_text()
        if temperature is not None and abs(temperature - self.corner["temp"]) > 1e-9:
            text = spice.with_temperature(text, temperature)
        values = {key: (f"{value:.9g}" if isinstance(value, float) else str(value)) for key, value in params.items()}
        composed = spice.compose(text, self.corner, cells, ROOT, where, params=values, kit_cells=kit_cells)
        started = time.time()
        spice.run(composed, where, name=Path(deck).stem)
        elapsed = time.time() - started
        with self.lock:
            self.runs.append((name, elapsed))
        self.log(f"run {name}: {elapsed:.1f} s")
        return spice.read_wrdata(where / data_file, columns)

    # RING

    def ring_run(self, name, segments, temperature):
        """Ring frequency and mean vddo in each window of one run.

        The frequency is read on the ring's own outputs (outp - outn rising through
        zero). Windows where the buffer's clk_div does not follow are kept in
        self.silent, because the loop's divider would then miss edges there.
        """
        first = RING_STEPS.get(self.process, RING_STEP)
        stretch, step = 1.0, first
        while True:
            runs = [dict(segment, window=segment["window"] * stretch) for segment in segments]
            params, windows = schedule_params(runs, step)
            params["step"] = step
            try:
                data = self.simulate("model_ring.sp", RING_CELLS, name, params,
                                     ["outp", "outn", "clk_div", "vddo", "vctrl"],
                                     "model_ring.dat", temperature, ["INVx4_ASAP7_75t_R"])
            except spice.SimulationError as error:
                if step != first or not spice.too_small_step(error):
                    raise
                step *= RETRY_STEP
                self.log(f"{name}: step too small, again with at most {step * 1e12:.2f} ps")
                continue
            if data["time"][-1] < params["tstop"] * (1 - 1e-6):
                raise spice.SimulationError(f"{name} stopped at {data['time'][-1]}")
            difference = data["outp"] - data["outn"]
            try:
                frequencies = [window_frequency(data["time"], difference, 0.0, *window) for window in windows]
            except ValueError as error:
                if stretch != 1.0 or "rising crossings" not in str(error):
                    raise
                stretch = RETRY_STRETCH
                self.log(f"{name}: {error}; again with windows {RETRY_STRETCH:g} times as long")
                continue
            rails = [window_mean(data["time"], data["vddo"], *window) for window in windows]
            controls = [window_mean(data["time"], data["vctrl"], *window) for window in windows]
            for segment, control in zip(runs, controls):
                if abs(control - segment["vctrl"]) > 1e-4:
                    raise ValueError(f"{name}: vctrl {control} in a window set to {segment['vctrl']}")
            for segment, window, frequency in zip(runs, windows, frequencies):
                if not buffer_follows(data["time"], data["clk_div"], self.vdd / 2, window, frequency):
                    with self.lock:
                        self.silent.append((temperature, segment["band"], segment["vctrl"], segment["code"]))
                    self.log(f"{name}: clk_div does not follow the ring at band {segment['band']}, "
                             f"vctrl {segment['vctrl']:.3f} V, {temperature:g} C")
            return frequencies, rails

    def band_check(self):
        segments = check_segments(self.process, self.vdd, CHECK_BANDS)
        frequencies, _ = self.ring_run("ring_band_check", segments, self.corner["temp"])
        return dict(zip(CHECK_BANDS, frequencies))

    def push_run(self, band, code):
        segments = push_segments(self.process, self.vdd, band, code)
        frequencies, rails = self.ring_run(f"push_b{band}_c{code}", segments, self.corner["temp"])
        return list(zip(rails, frequencies))

    # PUMP AND INJECTOR

    def pump(self, rail):
        where = self.folder / "pump"
        where.mkdir(parents=True, exist_ok=True)
        columns = ["source", "sink", "idle", "inject", "vddo"]
        params = {"vrail": rail, "points": PUMP_POINTS}
        tune = self.simulate("model_pump.sp", PUMP_CELLS, "pump", params, columns, "model_pump_tune.dat")
        codes = spice.read_wrdata(where / "model_pump_code.dat", columns)
        # the sweep variable stands in the time column
        tune["sweep"], codes["sweep"] = tune.pop("time"), codes.pop("time")
        return pump_tables(tune, codes, self.vdd), float(np.interp(self.vdd / 2, tune["sweep"], tune["vddo"]))

    # DETECTOR

    def detector(self):
        params = {"tref": PFD_TREF, "high": PFD_HIGH, "stop": safe_stop(PFD_CYCLE[1] + 10e-12, PFD_STEP),
                  "maxstep": PFD_STEP}
        data = self.simulate("model_pfd.sp", PFD_CELLS, "pfd", params, ["up_gate", "down_gate", "current"],
                             "model_pfd.dat", kit_cells=["BUFx2_ASAP7_75t_R"])
        level = self.vdd / 2
        up = switch_on_time(data["time"], data["up_gate"], level, PFD_TREF, active_high=False)
        down = switch_on_time(data["time"], data["down_gate"], level, PFD_TREF, active_high=True)
        current = cycle_current(data["time"], data["current"], PFD_QUIET, PFD_CYCLE, FREF)
        return min(up, down), up, down, current

    # DIVIDER

    def divider(self, frequency, ratio, periods, max_step):
        cycles = ratio * (periods + 1) + 2
        step = min(max_step, 1 / (DIVIDER_STEPS_PER_CYCLE * frequency))
        name = f"divider_n{ratio}_{frequency / 1e9:.3f}ghz"
        for attempt in range(2):
            stop = safe_stop(cycles / frequency, step)
            params = {"freq": frequency, "swing": DIVIDER_SWING, "edge": min(20e-12, 0.3 / frequency),
                      "cycles": stop * frequency, "step": step, **ratio_bits(ratio)}
            try:
                data = self.simulate("model_divider.sp", DIVIDER_CELLS, name, params, ["clk_div", "out", "current"],
                                     "model_divider.dat", kit_cells=["INVx1_ASAP7_75t_R", "INVx4_ASAP7_75t_R"])
                break
            except spice.SimulationError as error:
                if attempt or not spice.too_small_step(error):
                    raise
                step *= RETRY_STEP
                self.log(f"{name}: step too small, again with at most {step * 1e12:.2f} ps")
        level = self.vdd / 2
        inputs = measure.crossings(data["time"], data["clk_div"], level, "rise")
        outputs = measure.crossings(data["time"], data["out"], level, "rise")
        right = divider_counts(inputs, outputs, ratio, periods)
        current = None
        if right:
            current = window_mean(data["time"], data["current"], outputs[-periods - 1], outputs[-1])
        self.log(f"{name}: counts {'right' if right else 'wrong'}")
        return right, current

    def divider_current(self):
        step = DIVIDER_MAX_STEPS.get(self.process, DIVIDER_MAX_STEP)
        right, current = self.divider(BAND_TARGET, DIVIDER_RATIO, 1, step)
        if not right:
            raise ValueError(f"the divider miscounts at ratio {DIVIDER_RATIO} and {BAND_TARGET / 1e9:g} GHz")
        return current

    def divider_top(self, fastest):
        tried = {}

        def passes(frequency):
            if frequency not in tried:
                tried[frequency] = self.divider(frequency, DIVIDER_SEARCH_RATIO, 2, DIVIDER_SEARCH_STEP)[0]
            return tried[frequency]

        try:
            return search_top(passes, fastest, DIVIDER_HEADROOM * fastest, DIVIDER_REFINEMENTS)
        except LowEndFails:
            return search_top(passes, BAND_TARGET, fastest, DIVIDER_FALLBACK_REFINEMENTS)


# FIT

def gather(pool, futures):
    """Results of the futures in their order; a failure cancels the jobs not yet started."""
    try:
        return [future.result() for future in futures]
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise


def table_temperatures(temp, temperatures=None):
    """Rising temperatures of the ring table: the corner's and both range ends unless given."""
    chosen = {temp, *RANGE_ENDS} if temperatures is None else {float(t) for t in temperatures}
    if temp not in chosen:
        raise ValueError(f"the ring table at {sorted(chosen)} C leaves out the corner's {temp:g} C")
    return sorted(chosen)


def run_length(segments):
    """Simulated time of a ring run, the measure by which runs are ordered."""
    return schedule_params(segments)[0]["tstop"]


def run_longest_first(jobs, workers=WORKERS):
    """Results of {key: (length, function, *arguments)} as {key: result}, the longest submitted first.

    Jobs of equal length keep their order, and a failure cancels the jobs not yet started.
    """
    order = sorted(jobs, key=lambda key: -jobs[key][0])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(jobs[key][1], *jobs[key][2:]) for key in order]
        return dict(zip(order, gather(pool, futures)))


def fit(corner, folder, log=None, figures=None, temperatures=None):
    """Run the block decks at the corner, fit the model's parameters and write them.

    Returns the parameter file's path and the parameters as name: list of floats.
    A figures dict, when given, receives the checks of the fit and its cost. The ring
    table spans the corner's temperature and both range ends, or the temperatures given.
    """
    log = log or (lambda text: print(text, file=sys.stderr))
    job = Fit(corner, folder, log)
    vdd, temp, name = job.vdd, float(corner["temp"]), corner["name"]
    temperatures = table_temperatures(temp, temperatures)
    cpu_start = usage.children_seconds()
    wall_start = time.time()
    log(f"fit at corner {name}: {corner['process']}, {vdd:g} V, {temp:g} C, "
        f"rscale {corner['rscale']:g}, cscale {corner['cscale']:g}; every value is from the schematic")

    # RING TABLE, BAND CHECK AND DETECTOR
    first = {}
    for temperature in temperatures:
        for band in TABLE_BANDS:
            segments = ring_segments(job.process, vdd, band)
            first[(temperature, band)] = (run_length(segments),
                                          job.ring_run, f"ring_t{temperature:g}_b{band}", segments, temperature)
    first["check"] = (run_length(check_segments(job.process, vdd, CHECK_BANDS)), job.band_check)
    first["detector"] = (0.0, job.detector)
    results = run_longest_first(first)
    rows = {key: results[key] for key in first if key not in ("check", "detector")}
    checked = results["check"]
    pulse, pulse_up, pulse_down, i_detector = results["detector"]

    volts = tuning_points(vdd)
    periods = [1 / rows[(t, band)][0][k] for t in temperatures for band in TABLE_BANDS for k in range(len(volts))]
    ring_rails = [rail for row in rows.values() for rail in row[1]]
    ring_vddo = float(np.mean(ring_rails))
    raw = {"ring_temps": temperatures, "ring_bands": list(TABLE_BANDS), "ring_v": volts, "ring_period": periods}
    bands, widened = band_table(temperatures, volts, TABLE_BANDS, periods,
                                {band: 1 / f for band, f in checked.items()}, volts.index(vdd / 2), temp)
    table = {
        "ring_temps": temperatures,
        "ring_bands": bands,
        "ring_v": volts,
        "ring_period": widened,
        "ring_vddo": [ring_vddo],
    }
    provisional = dict(table, vdd=[vdd], temp=[temp], fref=[FREF], trim_codes=[MID_CODE], trim_ratio=[1.0])

    # band for pushing and trim
    vmid = vdd / 2
    push_band = min(range(32), key=lambda b: abs(ring_frequency(provisional, temp, b, vmid)[0] - BAND_TARGET))
    fastest = max(1 / p for p in periods)

    # PUSHING, PUMP AND DIVIDER
    # The divider's search runs its trials one after another, and its 4 GHz count is as
    # long as a push run, so both go first.
    second = {code: (run_length(push_segments(job.process, vdd, push_band, code)), job.push_run, push_band, code)
              for code in TRIM_CODES}
    second["search"] = (math.inf, job.divider_top, fastest)
    second["divider"] = (math.inf, job.divider_current)
    second["pump"] = (0.0, job.pump, ring_vddo)
    results = run_longest_first(second)
    pushes = {code: results[code] for code in TRIM_CODES}
    pump, pump_rail = results["pump"]
    div_fmax, bounded = results["search"]
    i_divider = results["divider"]

    push_fall, push_rise, nominal = [], [], {}
    for code in TRIM_CODES:
        low, middle, high = pushes[code]
        fall, rise = pushing(low, middle, high)
        push_fall.append(fall)
        push_rise.append(rise)
        nominal[code] = middle[1]
    trim_ratio = [nominal[code] / nominal[MID_CODE] for code in TRIM_CODES]

    # FILTER, RAIL AND PRESET
    scales = element_scales(corner)
    netlist = netlist_text(corner, ["lf", "cp"])
    r_filter, c1, c2 = filter_elements(netlist, scales)
    preset_top = element_value(netlist, "cp", "Rpreset_top", scales)
    preset_bottom = element_value(netlist, "cp", "Rpreset_bottom", scales)
    preset_r = preset_top * preset_bottom / (preset_top + preset_bottom)

    i_core = pump["idle"] + i_detector + i_divider
    params = {
        "vdd": [vdd],
        "temp": [temp],
        "fref": [FREF],
        "r_filter": [r_filter],
        "c1": [c1],
        "c2": [c2],
        "r_rail": [RAIL_R * corner["rscale"]],
        "c_rail": [RAIL_C * corner["cscale"]],
        "i_core": [i_core],
        "i_inject": [pump["inject"]],
        "preset_r": [preset_r],
        "pfd_reset": [pulse],
        "vr_pole": [PLAN["vr_pole"]],
        "vb0_pole": [PLAN["vb0_pole"]],
        "div_latency": [PLAN["div_latency"]],
        "div_fmax": [div_fmax],
        "pump_v": list(pump["pump_v"]),
        "pump_up": list(pump["pump_up"]),
        "pump_dn": list(pump["pump_dn"]),
        "pump_code_scale": list(pump["pump_code_scale"]),
        **table,
        "trim_codes": list(TRIM_CODES),
        "trim_ratio": trim_ratio,
        "push_fall": push_fall,
        "push_rise": push_rise,
    }
    check_params(params)
    path = Path(folder).resolve() / f"model_{name}.params"
    path.write_text(format_params(params, name))

    # LOG
    cpu = usage.children_seconds() - cpu_start
    check_error = band_interpolation_error(raw, temp, vmid, {band: 1 / f for band, f in checked.items()})
    mid = [1 / rows[(temp, band)][0][volts.index(vdd / 2)] for band in TABLE_BANDS]
    straight = linearity_error(list(TABLE_BANDS) + list(CHECK_BANDS), mid + [1 / f for f in checked.values()])
    table_push = ring_frequency(params, temp, push_band, vmid)[0]
    log(f"ring table at {', '.join(f'{t:g}' for t in temperatures)} C, bands {TABLE_BANDS}, vctrl "
        f"{', '.join(f'{v:.3f}' for v in volts)} V, trim {MID_CODE}")
    for t in temperatures:
        for band in TABLE_BANDS:
            values = ", ".join(f"{f / 1e9:.4f}" for f in rows[(t, band)][0])
            log(f"  {t:g} C band {band}: {values} GHz")
    log(f"ring_vddo {ring_vddo:.5f} V (windows from {min(ring_rails):.5f} to {max(ring_rails):.5f} V)")
    log(f"bands {CHECK_BANDS} at vmid: {', '.join(f'{f / 1e9:.4f}' for f in checked.values())} GHz; "
        f"three-band table off by {100 * check_error:+.3f}% there before they widen it, "
        f"period off the straight line from band 0 to 31 by {100 * straight:+.3f}%")
    log(f"pushing band {push_band}: {nominal[MID_CODE] / 1e9:.4f} GHz at vmid and trim {MID_CODE}, "
        f"table {table_push / 1e9:.4f} GHz")
    for code, ratio, fall, rise in zip(TRIM_CODES, trim_ratio, push_fall, push_rise):
        log(f"  trim {code:2d}: ratio {ratio:.4f}, push_fall {fall / 1e9:+.3f} GHz/V, push_rise {rise / 1e9:+.3f} GHz/V")
    log(f"pump at vdd/2, code 4: up {np.interp(vmid, pump['pump_v'], pump['pump_up']) * 1e6:.2f} uA, "
        f"down {np.interp(vmid, pump['pump_v'], pump['pump_dn']) * 1e6:.2f} uA, rail {pump_rail:.4f} V")
    log("pump code scale (up, down): " + ", ".join(
        f"{c}: {u:.3f}/{d:.3f}" for c, (u, d) in enumerate(zip(pump["scale_up"], pump["scale_down"]))))
    log(f"i_core {i_core * 1e6:.1f} uA: pump idle {pump['idle'] * 1e6:.1f}, detector {i_detector * 1e6:.2f}, "
        f"divider at {BAND_TARGET / 1e9:g} GHz and ratio {DIVIDER_RATIO} {i_divider * 1e6:.1f}")
    log(f"i_inject {pump['inject'] * 1e3:.3f} mA")
    log(f"pfd_reset {pulse * 1e12:.1f} ps (up {pulse_up * 1e12:.1f}, down {pulse_down * 1e12:.1f})")
    log(f"div_fmax {div_fmax / 1e9:.3f} GHz at ratio {DIVIDER_SEARCH_RATIO}"
        + ("" if bounded else f", counted right at the first trial, {DIVIDER_HEADROOM:g} times the fastest "
           "ring frequency of the table, and not searched above"))
    log(f"r_filter {r_filter:.1f} ohm, c1 {c1 * 1e12:.4f} pF, c2 {c2 * 1e12:.4f} pF, preset_r {preset_r:.1f} ohm, "
        f"r_rail {params['r_rail'][0]:.3f} ohm, c_rail {params['c_rail'][0] * 1e12:.1f} pF")
    log(f"vr_pole, vb0_pole and div_latency are the plan's {PLAN['vr_pole'] / 1e9:g} GHz, "
        f"{PLAN['vb0_pole'] / 1e9:g} GHz and {PLAN['div_latency'] * 1e9:g} ns")
    silent = sorted(job.silent)
    if silent:
        log(f"clk_div misses ring edges in {len(silent)} windows (temperature, band, vctrl): "
            + ", ".join(f"({t:g} C, {b}, {v:.3f} V)" for t, b, v, _ in silent))
    log(f"fit: {len(job.runs)} ngspice runs, {cpu:.0f} s of CPU, {time.time() - wall_start:.0f} s of wall time")
    if figures is not None:
        figures.update({
            "fit_cpu_s": cpu,
            "fit_runs": len(job.runs),
            "fit_band_interpolation_pct": 100 * check_error,
            "fit_band_linearity_pct": 100 * straight,
            "fit_buffer_silent_windows": len(silent),
        })
    log(f"parameters written to {path}")
    return path, params


def add_kept_rows(corner, folder, params, locks, log=None, figures=None):
    """Ring runs at each band and trim code of locks {(band, code): vctrl}, added to the parameters as kept rows.

    Each row takes one run at every table temperature over the tuning marks and ends and
    the given lock point with a point either side, each window's frequency moved to the
    table's rail level. The parameter file is written again. Returns its path and the
    parameters.
    """
    log = log or (lambda text: print(text, file=sys.stderr))
    job = Fit(corner, folder, log)
    cpu_start = usage.children_seconds()
    jobs, axes = {}, {}
    for (band, code), lock in locks.items():
        axes[(band, code)] = kept_axis(job.vdd, lock)
        segments = kept_segments(job.process, job.vdd, band, code, axes[(band, code)])
        for temperature in params["ring_temps"]:
            jobs[(band, code, temperature)] = (run_length(segments), job.ring_run,
                                               f"kept_t{temperature:g}_b{band}_c{code}", segments, temperature)
    results = run_longest_first(jobs)
    rows = {}
    for (band, code), axis in axes.items():
        runs = {}
        for temperature in params["ring_temps"]:
            frequencies, rails = (in_axis_order(values) for values in results[(band, code, temperature)])
            runs[float(temperature)] = [at_table_rail(params, code, f, v) for f, v in zip(frequencies, rails)]
            log(f"kept row band {band}, trim {code}, {temperature:g} C: "
                + ", ".join(f"{v:.4f} V {f / 1e9:.4f}" for v, f in zip(axis, runs[float(temperature)])) + " GHz")
        rows[(band, code)] = (axis, runs)
    result = with_kept_rows(params, rows)
    path = Path(folder).resolve() / f"model_{corner['name']}.params"
    path.write_text(format_params(result, corner["name"]))
    cpu = usage.children_seconds() - cpu_start
    log(f"kept rows: {len(job.runs)} ngspice runs, {cpu:.0f} s of CPU; parameters written to {path}")
    if figures is not None:
        figures["fit_cpu_s"] = figures.get("fit_cpu_s", 0.0) + cpu
        figures["fit_runs"] = figures.get("fit_runs", 0) + len(job.runs)
        figures["fit_kept_rows"] = len(result["kept_band"])
    return path, result


def main():
    corner = spice.corner_from_env()
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else corner["dir"] or ROOT / "build" / "fit" / corner["name"])
    path, params = fit(corner, folder)
    print(f"params = {path}")
    print(f"icp_code = {icp_code(params)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
