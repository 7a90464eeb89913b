"""Closed loop at one corner: band and gain from ring runs, settling, then the whole loop on transistors."""

import math
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import flow, measure, spice, usage  # noqa: E402
from pesclk.modelfiles import load  # noqa: E402

FREF = 250e6
NDIV = 16
TARGET = NDIV * FREF
BANDS = 32
KVCO_SPAN = 0.05  # either side of vmid
END_SPAN = 0.03  # either side of the model's lock point at the ends of the temperature range
END_TRIES = 3  # spans, each moved to the last one's secant lock point

# One reference cycle of the whole transistor loop costs 18 to 22 s of CPU at tt
# with 3.3 ps steps, and settling from the preset error leaves a tail of some 25 cycles
# time constant, so the whole loop cannot settle within the run limit. The loop
# therefore runs in the two-run form.
FORM = 2

# The ring runs ramp their rails from zero like the whole loop, and read within 0.01%
# of the settled ring from 2 ns on at tt and 4 ns on at ss.
RING_SPAN = 6e-9
RING_WINDOW = (4e-9, 6e-9)
SETTLE_CYCLES = 120  # at the lowest pump code the tail of a quarter-period step still runs 50 ps at 80 cycles
START_PHASE = -0.25  # fb a quarter reference period late
FREE_STOP = 9.5e-9  # two regular fb edges after the rails rise
SILENT = 1e-6  # a reference start beyond the free run
WHOLE_CYCLES = 24.5  # 24 reference edges after release
LEAD = 40e-12  # fb starts this far ahead of its settled place
LAST = 20
SIGN_CYCLES = 1  # the loop removes most of the error within two cycles

# A run that ends on a whole number of maximum steps aborts on its last,
# rounding-sized step, so no step divides a run length. The reference buffer and
# the TSPC divider still abort on a too-small step at some settings, among them
# 3 ps for the whole loop at ff. The settling deck's guards hold its step to a
# fraction of the distance to the next edge (guard), so its maximum step only bounds
# the quiet part of each cycle. Its run stalled with guard at 0.2 at tt and 0.15 at
# ff, and a retry shortens both. The ring runs take the fit's ring step, since at
# ff three of four stopped on a too-small step at 3.7 ps and ran again at 2.33 ps.
STEPS = {
    "tt": {"ring": "3.7p", "settle": "97.3p", "guard": "0.15", "whole": "3.3p"},
    "ss": {"ring": "3.7p", "settle": "97.3p", "guard": "0.15", "whole": "3.3p"},
    "ff": {"ring": "2.33p", "settle": "61.3p", "guard": "0.095", "whole": "2.2p"},
}
RETRY_SCALE = 0.63

# The static phase row allows 30 ps of mean offset; 20 ps more covers the ripple
# of the last cycles. A slipped ring cycle moves an edge by about 250 ps.
LOCK_TOLERANCE = 50e-12

ICP_CODES = 8
SMALLEST_ERROR = 10e-12
SETTLED_EDGES = 10  # the last edges of either response give its settled offset

RING_CELLS = ["ring", "replica", "bias", "outbuf"]
SETTLE_CELLS = ["pfd", "cp", "lf", "bias"]
ALL_CELLS = ["pfd", "cp", "lf", "ring", "replica", "inject", "divider", "bias", "outbuf"]
CORE = ROOT / "spice" / "pesclk_core.sp"
LOADS = ["BUFx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
RING_WORKERS = 3  # the three gain points at once, then the lock point
SIDE_WORKERS = 3  # the two model builds and the controller's power estimate
LOGIC_POWER_CORNERS = ("tt",)  # the power row's corner


# MEASUREMENTS

def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    return {f"band_bit{bit}": (band >> bit) & 1 for bit in range(5)}


def icp_bits(code):
    if not 0 <= code < ICP_CODES:
        raise ValueError(f"pump code {code} is outside 0..{ICP_CODES - 1}")
    return {f"icp_bit{bit}": (code >> bit) & 1 for bit in range(3)}


def counts_per_period(fb_edges, clock_edges):
    """Clock rising edges in each interval between successive fb rising edges."""
    feedback = np.asarray(fb_edges, dtype=float)
    clock = np.asarray(clock_edges, dtype=float)
    if feedback.size < 2:
        raise ValueError(f"{feedback.size} fb edges, needs at least 2")
    if clock.size == 0:
        raise ValueError("no clock edges")
    if np.any(np.diff(feedback) <= 0) or np.any(np.diff(clock) <= 0):
        raise ValueError("edges must be strictly increasing")
    return np.diff(np.searchsorted(clock, feedback))


def window_mean(t, values, start, stop):
    """Time average of a waveform over start..stop, trapezoidal, ends interpolated."""
    time_axis = np.asarray(t, dtype=float)
    samples = np.asarray(values, dtype=float)
    if time_axis.size != samples.size or time_axis.size < 2:
        raise ValueError("time and values differ in length or are too short")
    if not (time_axis[0] <= start < stop <= time_axis[-1]):
        raise ValueError(f"window {start}..{stop} is outside the record")
    inside = (time_axis > start) & (time_axis < stop)
    points = np.concatenate([[start], time_axis[inside], [stop]])
    levels = np.interp(points, time_axis, samples)
    return float(np.sum(np.diff(points) * 0.5 * (levels[1:] + levels[:-1])) / (stop - start))


def mean_power(t, current, vdd, start, stop):
    """Mean power drawn from a source of voltage vdd whose branch current is given (SPICE sign)."""
    return vdd * window_mean(t, -np.asarray(current, dtype=float), start, stop)


def correction_is_right(offsets, vctrl_before, settled, cycles, smallest):
    """True when the first cycles move vctrl against their mean phase error.

    offsets are fb-minus-reference per reference edge (positive when fb lags) and
    vctrl_before the control voltage half a period before each edge, while the pump
    is idle. A lagging fb must raise vctrl, a leading one lower it. The error is
    taken from the settled offset.
    """
    offsets = np.asarray(offsets, dtype=float)
    vctrl = np.asarray(vctrl_before, dtype=float)
    if offsets.size != vctrl.size or offsets.size <= cycles:
        raise ValueError("too few edges for the correction check")
    error = np.mean(offsets[:cycles]) - settled
    if abs(error) < smallest:
        raise ValueError(f"mean phase error {error} over the first cycles is too small to judge")
    moved = vctrl[cycles] - vctrl[0]
    return bool(moved * error > 0)


def pump_share(times, t_whole, v_whole, t_held, v_held):
    """vctrl of the live run less that of the held run at the given times.

    Both runs start from the same state and the held one never pumps, so the difference
    is what the pump has done, without the recovery from the rails' rise.
    """
    times = np.asarray(times, dtype=float)
    for name, axis in (("whole", t_whole), ("held", t_held)):
        axis = np.asarray(axis, dtype=float)
        if axis.size < 2 or times.size == 0 or times.min() < axis[0] or times.max() > axis[-1]:
            raise ValueError(f"times outside the {name} run")
    return np.interp(times, t_whole, v_whole) - np.interp(times, t_held, v_held)


def control_shift(period, fref, ndiv, kvco):
    """Control step that brings a held fb period to the reference period."""
    for name, value in (("period", period), ("fref", fref), ("kvco", kvco)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value} is not positive")
    if abs(period * fref - 1) > 0.05:
        raise ValueError(f"held fb period {period} is far from the reference period")
    return ndiv * (fref - 1 / period) / kvco


def held_dip(t, vctrl, start, stop, vstart):
    """Mean of vctrl less its start value over a held window.

    The rails rise from zero at the start of every whole-loop run, and the pump's
    switches pull vctrl down by several millivolts, which recovers through the filter
    over a few nanoseconds. A held fb period read during that recovery is slow by the
    oscillator gain times this mean, which the start correction must not carry.
    """
    return window_mean(t, vctrl, start, stop) - vstart


def step_error_pct(transistor, model, settled):
    """Largest difference of two phase-step responses, in percent of the transistors' step.

    Each response is taken from its own settled offset, the mean of its last `settled`
    edges, so the comparison is of the response to the step and not of the static
    phase, which the detector's and pump's small mismatches set.
    """
    first = np.asarray(transistor, dtype=float)
    second = np.asarray(model, dtype=float)
    if first.size != second.size:
        raise ValueError(f"{first.size} transistor offsets against {second.size} of the model")
    if not 0 < settled < first.size:
        raise ValueError(f"{settled} settled edges of {first.size}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("an offset is not finite")
    response = first - np.mean(first[-settled:])
    predicted = second - np.mean(second[-settled:])
    step = response[0]
    if abs(step) < SMALLEST_ERROR:
        raise ValueError(f"step {step} is too small to compare against")
    return float(100 * np.max(np.abs(response - predicted)) / abs(step))


def tuning_errors(fit, params, temperature, band, trim, points, lock):
    """The model's ring against ring runs at one temperature: frequency error at the lock point and gain error, in percent.

    points holds the ring runs as vctrl: Hz, the lock point among them; the gain is the
    secant from the lowest to the highest run.
    """
    if len(points) < 3 or lock not in points:
        raise ValueError("the ring runs need both ends of the gain span and the lock point")
    low, high = min(points), max(points)
    if not low < lock < high:
        raise ValueError(f"lock point {lock} lies outside the gain span {low}..{high}")
    if any(not points[v] > 0 for v in points):
        raise ValueError("a ring run has no positive frequency")
    model = {v: fit.ring_frequency(params, temperature, band, v, trim)[0] for v in (low, lock, high)}
    frequency_error = model[lock] / points[lock] - 1
    gain_error = (model[high] - model[low]) / (points[high] - points[low]) - 1
    return 100 * frequency_error, 100 * gain_error


def lock_error_mv(fit, params, temperature, band, trim, points, lock):
    """Control voltage by which the model's lock point lies off the ring runs', in mV.

    The model's frequency error at the runs' lock point over the runs' gain there: positive
    when the model reaches the frequency at a higher vctrl than the transistors.
    """
    low, high = min(points), max(points)
    gain = (points[high] - points[low]) / (high - low)
    if not gain > 0:
        raise ValueError(f"ring gain {gain} Hz/V is not positive")
    model = fit.ring_frequency(params, temperature, band, lock, trim)[0]
    return 1e3 * (points[lock] - model) / gain


def release_time(fb_edges, lag, fref):
    """First reference edge of the whole-loop run: lag after the first of the last two fb edges.

    The reference must follow an fb edge: an fb edge left unpaired before the first
    reference edge is then absorbed, where a lone early reference edge would leave
    the detector one cycle out of step.
    """
    feedback = np.asarray(fb_edges, dtype=float)
    if feedback.size < 2:
        raise ValueError(f"{feedback.size} fb edges in the free run, needs 2")
    period = feedback[-1] - feedback[-2]
    if abs(period * fref - 1) > 0.05:
        raise ValueError(f"free-running fb period {period} is far from the reference period")
    if lag <= 0:
        raise ValueError(f"the reference must follow fb, lag {lag}")
    return float(feedback[-2] + lag)


def held_run_stop(fb_edges, lag, fref, sign_cycles):
    """End of the second held run, 1 ns past the last vctrl that the correction check reads from it.

    The free run's fb edges place the release within a few ps of the held run's own.
    """
    return release_time(fb_edges, lag, fref) + (sign_cycles + 0.75) / fref


# RUNS

def simulate(deck, cells, corner, folder, name, params, vectors, stop, kit_cells, temperature=None):
    """Compose and run one deck and return its waveforms; shorten the step once on a too-small step.

    A temperature other than the corner's goes in as a .temp line after the deck's title,
    which comes after the corner's own.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches" / deck).read_text()
    if temperature is not None:
        body = spice.with_temperature(body, temperature)
    settings = dict(params)
    begun = time.time()
    for attempt in range(2):
        text = spice.compose(body, corner, cells, ROOT, folder, params=settings, kit_cells=kit_cells)
        if deck == "loop_transistor.sp":
            title, rest = text.split("\n", 1)
            text = f"{title}\n.include {CORE}\n{rest}"
        try:
            counts = spice.run_counts(spice.run(text, folder, name))
            break
        except spice.SimulationError as error:
            if attempt or not spice.too_small_step(error):
                raise
            settings["step"] = f"{float(settings['step'].rstrip('p')) * RETRY_SCALE:.2f}p"
            if "guard" in settings:
                settings["guard"] = f"{float(settings['guard']) * RETRY_SCALE:.3f}"
            log(f"{name}: step too small, again at {settings['step']}")
    data = spice.read_wrdata(folder / f"{Path(deck).stem}.dat", vectors)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name} ended at {data['time'][-1]}, before {stop}")
    log(
        f"{folder.name}: {counts['points']} time points, {counts['rejected']} rejected, "
        f"{counts['iterations']} Newton iterations, {time.time() - begun:.0f} s of wall time"
    )
    return data


def ring_frequency(corner, folder, band, trim, vtune, temperature=None):
    """Frequency of the ring run at one band, trim and control voltage, at the corner's temperature or another."""
    tag = "" if temperature is None else f"_{temperature:g}c"
    name = f"ring_b{band}_t{trim}_{vtune * 1000:.0f}mv{tag}"
    params = {"vtune": f"{vtune:.6f}", "span": RING_SPAN, "step": steps(corner)["ring"], "trim": trim,
              **band_bits(band)}
    data = simulate(
        "loop_ring.sp", RING_CELLS, corner, Path(folder) / name, "ring", params,
        ["clk_div", "vr"], RING_SPAN, ["INVx4_ASAP7_75t_R"], temperature,
    )
    level = corner["vdd"] / 2
    return measure.frequency(data["time"], data["clk_div"], level, *RING_WINDOW)


def oscillator_at(corner, folder, band, trim):
    """Gain of the ring at one band and trim code, and the line through its lock point.

    The settling run and the whole loop read band, f_vmid and f0 in Hz, kvco in
    Hz/V and vlock in V. points holds every ring run as vctrl: Hz.
    """
    vmid = corner["vdd"] / 2
    controls = (vmid, vmid - KVCO_SPAN, vmid + KVCO_SPAN)
    with ThreadPoolExecutor(max_workers=RING_WORKERS) as pool:
        jobs = [pool.submit(ring_frequency, corner, folder, band, trim, vtune) for vtune in controls]
        at_vmid, low, high = (job.result() for job in jobs)
    kvco = (high - low) / (2 * KVCO_SPAN)
    if not kvco > 0:
        raise ValueError(f"ring gain {kvco} Hz/V is not positive")
    lock = vmid + (TARGET - at_vmid) / kvco
    at_lock = ring_frequency(corner, folder, band, trim, lock)
    return {
        "band": band,
        "f_vmid": at_vmid,
        "kvco": kvco,
        "vlock": lock,
        "f0": at_lock + kvco * (vmid - lock),
        "points": {controls[1]: low, lock: at_lock, vmid: at_vmid, controls[2]: high},
    }


def oscillator_ends(corner, folder, band, trim, fit, params):
    """Ring runs at the loop's band and trim at each end of the temperature range but the corner's own.

    Two runs END_SPAN either side of the vctrl where the model reaches N fref there give
    the transistors' gain, and a third at the lock point of their secant gives their
    frequency there. A secant whose lock point falls outside its span moves the span there. Returns {temperature: (points, lock)} with points as vctrl: Hz.
    """
    vdd = corner["vdd"]
    result = {}
    for temperature in fit.RANGE_ENDS:
        if abs(temperature - corner["temp"]) < 1e-9:
            continue
        guess = fit.vctrl_for(params, temperature, band, TARGET, trim)
        for _ in range(END_TRIES):
            middle = min(max(guess, fit.END + END_SPAN), vdd - fit.END - END_SPAN)
            controls = (middle - END_SPAN, middle + END_SPAN)
            with ThreadPoolExecutor(max_workers=2) as pool:
                jobs = [pool.submit(ring_frequency, corner, folder, band, trim, v, temperature) for v in controls]
                low, high = (job.result() for job in jobs)
            gain = (high - low) / (2 * END_SPAN)
            if not gain > 0:
                raise ValueError(f"ring gain {gain} Hz/V at {temperature:g} C is not positive")
            lock = controls[0] + (TARGET - low) / gain
            if controls[0] < lock < controls[1]:
                break
            # the transistors reach N fref outside the span: the span moves to their secant's lock point
            guess = lock
        else:
            raise ValueError(f"at {temperature:g} C the ring at band {band}, trim {trim} reaches "
                             f"{TARGET / 1e9:g} GHz near {lock:.3f} V, outside the control range or "
                             f"{END_TRIES} spans of the ring runs")
        at_lock = ring_frequency(corner, folder, band, trim, lock, temperature)
        result[temperature] = ({controls[0]: low, lock: at_lock, controls[1]: high}, lock)
    return result


def steps(corner):
    return STEPS[corner["process"]]


def settle(corner, folder, oscillator, code):
    params = {
        "cycles": SETTLE_CYCLES,
        "step": steps(corner)["settle"],
        "guard": steps(corner)["guard"],
        **icp_bits(code),
        "f0": f"{oscillator['f0']:.6e}",
        "kvco": f"{oscillator['kvco']:.6e}",
        "ndiv": NDIV,
        "vstart": f"{oscillator['vlock']:.6f}",
        "phase_start": START_PHASE,
    }
    return simulate(
        "loop_behavioural.sp", SETTLE_CELLS, corner, Path(folder) / "settle", "settle", params,
        ["ref", "fb", "vctrl", "nz", "phase", "supply"], SETTLE_CYCLES / FREF, ["BUFx2_ASAP7_75t_R"],
    )


def whole_loop(corner, folder, oscillator, code, trim, vstart, nzstart, tref, release, stop, name):
    params = {
        "trim": trim,
        "stop": f"{stop:.6e}",
        "release": f"{release:.6e}",
        "tref": f"{tref:.6e}",
        "vstart": f"{vstart:.6f}",
        "nzstart": f"{nzstart:.6f}",
        "step": steps(corner)["whole"],
        **band_bits(oscillator["band"]),
        **icp_bits(code),
    }
    return simulate(
        "loop_transistor.sp", ALL_CELLS, corner, Path(folder) / name, name, params,
        ["ref", "fb", "vctrl", "clk_div", "up", "dn", "supply", "nz"], stop, LOADS,
    )


def edges(data, name, level):
    return measure.crossings(data["time"], data[name], level, "rise")


# MODEL

def model_choice(run, binary, params_path, params, folder):
    """Band, trim and pump codes that the controller picks in the model from a cold start at N = 16."""
    first = run.run(binary, params_path, Path(folder) / "icp", "coldstart", ndiv=NDIV, icp=4)
    if first.get("locked") != 1:
        raise ValueError("the model does not lock from a cold start at the reset pump code")
    code = run.icp_for(params, first["kvco_hz_v"])
    cold = run.run(binary, params_path, Path(folder) / "cold", "coldstart", ndiv=NDIV, icp=code)
    if cold.get("locked") != 1:
        raise ValueError(f"the model does not lock from a cold start at pump code {code}")
    return {"band": int(cold["band"]), "trim": int(cold["trim"]), "icp": code,
            "cold_start_us": cold["cold_start_us"]}


# SIDE JOBS
# Each runs in a worker process beside the chain of runs, so its CPU joins the
# bench's own when the pool is shut down, and no stage of the chain counts it.

def model_binary(kind, folder):
    """One Verilator build of model/run.py, build or build_analog, and its binary."""
    # The model's errors go back as RuntimeError, since a class of a module loaded
    # from its file cannot be pickled back to the bench.
    try:
        return getattr(load("run"), kind)(folder)
    except Exception as error:
        raise RuntimeError(f"model {kind}: {error}") from None


def controller_power(folder):
    """The controller's synthesised power in mW and the flow's log lines."""
    lines = []
    power = flow.synthesised_power_mw(folder, lines.append)
    return power, lines


def side_pool():
    return ProcessPoolExecutor(max_workers=SIDE_WORKERS, mp_context=multiprocessing.get_context("fork"))


# REPORT

LOG_LINES = []


def log(text):
    LOG_LINES.append(text)
    print(text, file=sys.stderr)


def main():
    corner = spice.corner_from_env()
    print(f"wire_rr_ff = {corner['cwire_rr'] * 1e15:.3g}")
    folder = Path(corner["dir"] or ROOT / "build" / "loop" / corner["name"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    with side_pool() as side:
        whole(corner, folder, corner["name"] in LOGIC_POWER_CORNERS, side)


def whole(corner, folder, with_logic, side):
    level = corner["vdd"] / 2
    log(f"corner {corner['name']}, form {FORM}: settling on the behavioural oscillator, then the whole loop")
    started = time.time()

    # builds and the controller's power beside the chain
    model_build = side.submit(model_binary, "build", folder / "model" / "build")
    analog_build = side.submit(model_binary, "build_analog", folder / "agreement" / "build")
    logic_job = side.submit(controller_power, folder / "flow") if with_logic else None

    # the model bench's model, fitted at the corner with its kept rows, picks the codes
    fit, run = load("fit"), load("run")
    params_path, params, binary = run.fitted(corner, folder / "model", log, binary=model_build.result())
    choice = model_choice(run, binary, params_path, params, folder / "model")
    if fit.kept_row(params, choice["band"], choice["trim"]) is None:
        raise ValueError(f"the model keeps band {choice['band']}, trim {choice['trim']}, which has no kept row")
    log(
        f"model: band {choice['band']}, trim {choice['trim']}, pump code {choice['icp']} "
        f"from a cold start at N = {NDIV} in {choice['cold_start_us']:.1f} us"
    )
    code, trim = choice["icp"], choice["trim"]

    oscillator = oscillator_at(corner, folder, choice["band"], trim)
    log(
        f"ring runs at band {oscillator['band']}, trim {trim}: f(vmid) {oscillator['f_vmid'] / 1e9:.4f} GHz, "
        f"Kvco {oscillator['kvco'] / 1e9:.3f} GHz/V, lock near {oscillator['vlock']:.4f} V"
    )

    # the model that signs the loop rows against the ring runs, at the corner's temperature
    # and at both ends of the range
    tuning_error, gain_error = tuning_errors(fit, params, corner["temp"], oscillator["band"], trim,
                                            oscillator["points"], oscillator["vlock"])
    ring_checks = {corner["temp"]: (tuning_error, gain_error, lock_error_mv(
        fit, params, corner["temp"], oscillator["band"], trim, oscillator["points"], oscillator["vlock"]))}
    for temperature, (points, lock) in oscillator_ends(corner, folder, oscillator["band"], trim, fit, params).items():
        ring_checks[temperature] = (*tuning_errors(fit, params, temperature, oscillator["band"], trim, points, lock),
                                    lock_error_mv(fit, params, temperature, oscillator["band"], trim, points, lock))
        log(f"ring runs at band {oscillator['band']}, trim {trim}, {temperature:g} C: "
            + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in sorted(points.items())))
    for temperature, (frequency_error, gain, vctrl_error) in sorted(ring_checks.items()):
        log(f"fitted model at band {oscillator['band']}, trim {trim}, {temperature:g} C: {frequency_error:+.3f}% off "
            f"the ring run at its lock point, so the lock lies {vctrl_error:+.2f} mV off; gain {gain:+.1f}% off")
    lock_miss = max((abs(value[2]), temperature) for temperature, value in ring_checks.items())
    gain_miss = max((abs(value[1]), temperature) for temperature, value in ring_checks.items())

    # settling run
    tick = usage.children_seconds()
    first = settle(corner, folder, oscillator, code)
    settle_cpu = usage.children_seconds() - tick
    ref, fb = edges(first, "ref", level), edges(first, "fb", level)
    settled = measure.is_locked(ref, fb, 1 / FREF, LAST, LOCK_TOLERANCE)
    settled_phase = measure.static_phase(ref, fb, 1 / FREF, LAST)
    vstart, nzstart = float(first["vctrl"][-1]), float(first["nz"][-1])
    log(f"settling run: locked {int(settled)}, static phase {settled_phase * 1e12:.2f} ps, vctrl {vstart:.4f} V")

    # whole loop held, twice
    # The transistor ring at the settled vctrl runs off the fitted line, which the
    # integral path would take some 100 cycles to absorb. The first held run measures
    # that error, taking off the dip that the rails' rise leaves on vctrl, and the
    # second starts from the corrected control voltage and gives the fb edges the
    # reference is placed on.
    cpu = {"settle": settle_cpu}
    tick = usage.children_seconds()
    free = whole_loop(corner, folder, oscillator, code, trim, vstart, nzstart, SILENT, SILENT, FREE_STOP, "free")
    cpu["free"] = usage.children_seconds() - tick
    free_fb = edges(free, "fb", level)
    if free_fb.size < 2:
        raise ValueError(f"{free_fb.size} fb edges in the held run, needs 2")
    free_error = (free_fb[-1] - free_fb[-2]) * FREF - 1
    dip = held_dip(free["time"], free["vctrl"], free_fb[-2], free_fb[-1], vstart)
    shift = control_shift(free_fb[-1] - free_fb[-2], FREF, NDIV, oscillator["kvco"]) + dip
    vstart, nzstart = vstart + shift, nzstart + shift
    log(
        f"held run: fb period {(free_fb[-1] - free_fb[-2]) * 1e12:.1f} ps, vctrl {dip * 1e3:+.2f} mV off its start "
        f"over it, start moved {shift * 1e3:+.2f} mV"
    )

    # this run goes on past the first live edges of the whole run, whose vctrl it is
    # taken from
    held_stop = held_run_stop(free_fb, LEAD - settled_phase, FREF, SIGN_CYCLES)
    tick = usage.children_seconds()
    held_again = whole_loop(corner, folder, oscillator, code, trim, vstart, nzstart, SILENT, SILENT, held_stop, "held")
    cpu["held"] = usage.children_seconds() - tick
    held_fb = edges(held_again, "fb", level)
    held_fb = held_fb[held_fb < FREE_STOP]
    tref = release_time(held_fb, LEAD - settled_phase, FREF)
    held_error = (held_fb[-1] - held_fb[-2]) * FREF - 1
    log(f"held again: fb period {(held_fb[-1] - held_fb[-2]) * 1e12:.1f} ps")

    # whole loop started in lock, fb leading, pump held over the first reference edge
    release = tref + 0.5 / FREF
    whole_stop = tref + WHOLE_CYCLES / FREF
    tick = usage.children_seconds()
    second = whole_loop(corner, folder, oscillator, code, trim, vstart, nzstart, tref, release, whole_stop, "whole")
    cpu["whole"] = usage.children_seconds() - tick
    whole_cost = cpu["whole"] / (whole_stop * FREF)
    t = second["time"]
    all_ref, all_fb = edges(second, "ref", level), edges(second, "fb", level)
    ref, fb = all_ref[all_ref > release], all_fb[all_fb > release - 0.5 / FREF]
    offsets = measure.edge_offsets(ref, fb, 1 / FREF)
    counts = counts_per_period(fb[fb > release], edges(second, "clk_div", level))
    right_count = bool(np.all(counts == NDIV))
    # The pump moves vctrl by about 0.1 mV in a cycle, while the dip that the rails'
    # rise leaves is still recovering by millivolts, so the held run's vctrl is taken off.
    vctrl_before = np.interp(ref - 0.5 / FREF, t, second["vctrl"])
    moments = ref[:SIGN_CYCLES + 1] - 0.5 / FREF
    pumped = pump_share(moments, t, second["vctrl"], held_again["time"], held_again["vctrl"])
    right_sign = correction_is_right(offsets[:SIGN_CYCLES + 1], pumped, settled_phase, SIGN_CYCLES, SMALLEST_ERROR)
    held = measure.is_locked(ref, fb, 1 / FREF, LAST, LOCK_TOLERANCE)
    log(
        f"whole loop: {counts.size} fb periods of {sorted(set(counts.tolist()))} ring cycles, "
        f"first offset {offsets[0] * 1e12:.2f} ps, last {offsets[-1] * 1e12:.2f} ps, "
        f"correction right {int(right_sign)}, held {int(held)}"
    )

    # model from the whole loop's start
    # The model starts a reference period before the fb edge that the first reference
    # edge follows, from the transistors' vctrl and filter state there, with the lead
    # that the transistors show.
    first_ref = all_ref[all_ref > tref - 0.25 / FREF][0]
    edge = all_fb[all_fb < first_ref][-1]
    begin = edge - 1 / FREF
    start = dict(
        band=oscillator["band"], icp=code, trim=trim, ndiv=NDIV,
        vctrl=float(np.interp(begin, t, second["vctrl"])), nz=float(np.interp(begin, t, second["nz"])),
        lead_s=float(first_ref - edge), cycles=offsets.size + 1,
    )
    analog = analog_build.result()
    log(
        f"model start: vctrl {start['vctrl']:.5f} V, nz {start['nz']:.5f} V at {begin * 1e9:.3f} ns, "
        f"lead {start['lead_s'] * 1e12:.2f} ps, from the whole loop"
    )
    model_offsets = run.step_response(params_path, folder / "agreement", binary=analog, **start)[:offsets.size]
    agreement = step_error_pct(offsets, model_offsets, SETTLED_EDGES)
    log(
        f"fitted model against transistors ({agreement:.2f}%), offsets in ps: "
        + ", ".join(f"{a * 1e12:.1f}/{b * 1e12:.1f}" for a, b in zip(offsets, model_offsets))
    )

    window = (ref[-LAST - 1], ref[-1])
    spur = measure.reference_spur_dbc(t, second["vctrl"], FREF, oscillator["kvco"], *window)
    power = mean_power(t, second["supply"], corner["vdd"], *window)
    static_phase = measure.static_phase(ref, fb, 1 / FREF, LAST)
    locked = settled and right_count and right_sign and held
    cycles = SETTLE_CYCLES + (FREE_STOP + held_stop + whole_stop) * FREF
    drift = vctrl_before[-1] - vctrl_before[-LAST]

    # side jobs joined, so that the bench's children count their CPU
    logic = None
    if logic_job:
        logic, lines = logic_job.result()
        logic *= 1e-3
        for line in lines:
            log(line)
    chain_cpu = usage.children_seconds()
    side.shutdown()
    log(
        "CPU of the runs: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items())
        + f"; {cpu['free'] / (FREE_STOP * FREF):.1f} s (held) and {whole_cost:.1f} s (locked) per reference "
        f"cycle of the whole loop; {chain_cpu:.0f} s of CPU in the chain of runs and "
        f"{usage.children_seconds() - chain_cpu:.0f} s in the builds and synthesis beside it, "
        f"{time.time() - started:.0f} s of wall time"
    )
    if logic is not None:
        log(
            f"power at {corner['name']}: analog blocks {power * 1e3:.3f} mW from the whole loop's rail in lock, "
            f"controller {logic * 1e3:.3f} mW, a synthesised estimate at typical Liberty"
        )
    (folder / "loop.log").write_text("\n".join(LOG_LINES) + "\n")

    print(f"form = {FORM}")
    print(f"locked = {int(locked)}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_analog_mw = {power * 1e3:.3f}")
    if logic is not None:
        print(f"power_logic_mw = {logic * 1e3:.3f}")
        print(f"power_mw = {(power + logic) * 1e3:.3f}")
    print(f"static_phase_ps = {static_phase * 1e12:.2f}")
    print(f"step_error_pct = {agreement:.2f}")
    print(f"step_error_fitted_pct = {agreement:.2f}")
    for temperature, (frequency_error, gain, vctrl_error) in sorted(ring_checks.items()):
        tag = f"{temperature:g}".replace("-", "m")
        print(f"model_tuning_error_pct_{tag}c = {frequency_error:.3f}")
        print(f"model_kvco_error_pct_{tag}c = {gain:.1f}")
        print(f"model_lock_error_mv_{tag}c = {vctrl_error:.2f}")
    print(f"model_lock_error_mv = {lock_miss[0]:.2f}")
    print(f"model_kvco_error_pct = {gain_miss[0]:.1f}")
    print(f"settle_static_phase_ps = {settled_phase * 1e12:.2f}")
    print(f"cycles = {cycles:.1f}")
    print(f"band = {oscillator['band']}")
    print(f"trim = {trim}")
    print(f"icp_code = {code}")
    print(f"kvco_ghz_v = {oscillator['kvco'] / 1e9:.3f}")
    print(f"f_vmid_ghz = {oscillator['f_vmid'] / 1e9:.4f}")
    print(f"vctrl_lock = {vstart:.4f}")
    print(f"free_fb_error_ppm = {free_error * 1e6:.0f}")
    print(f"held_dip_mv = {dip * 1e3:.3f}")
    print(f"start_shift_mv = {shift * 1e3:.3f}")
    print(f"held_fb_error_ppm = {held_error * 1e6:.0f}")
    print(f"vctrl_drift_mv = {drift * 1e3:.3f}")
    print(f"cpu_per_cycle_s = {whole_cost:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
    usage.report()
