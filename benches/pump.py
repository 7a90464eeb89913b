"""Charge pump on the loop filter: currents, match, range, code ratio, preset and hold."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pesclk import measure, spice, usage  # noqa: E402

CELLS = ["cp", "lf", "bias"]
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]
DECK = ROOT / "benches" / "pump.sp"
HOLD_DECK = ROOT / "benches" / "pump_hold.sp"
SEEDS = (1, 2, 3)
SIGMA = 0.015  # threshold offset of one fin
WORKERS = 2

EDGE_IGNORE = 10e-9  # switching transient at the start of each ramp
TOLERANCE = 0.10  # current within 10% of its mid-range value
MARGIN = 0.15  # control range ends inside each rail
GRID_STEP = 2e-3
PRESET_SETTLE = 200e-9
PLATEAU_WINDOW = 6e-9  # end of each both-on step, two R*C2 after its start at ss
EDGE_GUARD = 1e-9  # stops short of the next edge
STEP_WINDOW = 8.192e-6  # one calibration window of 2048 reference cycles
# The seeds read nothing after the staircase, so their runs stop there. The stop is
# off the 2 ns step grid, since a run that ends on a whole number of steps can abort.
SEED_TAIL = 5.5e-9
# The seeds' staircases stop after 30 of the deck's 40 steps, past every compliance edge
# at tt, ss and ff. A seed whose curves end inside its edges or its match range runs
# again on all 40, as before. The nominal run keeps all 40, since its code ramps start
# where the staircase leaves vctrl, and at ss the code 7 ramp passes vdd/2 within 24 ns
# of its start, where 30 steps moved the code ratio by 2.5e-4.
SEED_STEPS = 30

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


# DECK AND NETLIST

def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (10n, 2.5u, 1meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def deck_parameters(text):
    """Numeric .param values of a deck; expressions in braces are left out."""
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[len(".param"):]):
            values[name.lower()] = spice_number(value)
    return values


def with_mismatch(netlist, cell, seed, sigma):
    """The netlist with a drawn delvtrand on every device of one subcircuit.

    sigma holds for one fin, so an n-fin device draws sigma/sqrt(n), as n one-fin
    devices in parallel would on average.
    """
    rng = np.random.default_rng(seed)
    lines = netlist.splitlines()
    inside, devices = False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            # the parameter goes on the device's last physical line
            last = index
            while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
                last += 1
            fins = spice.device_fins(lines[index:last + 1])
            code, mark, comment = lines[last].partition("$")
            offset = rng.normal(0.0, sigma / np.sqrt(fins))
            lines[last] = f"{code.rstrip()} delvtrand={offset:.6g}" + (f" {mark}{comment}" if mark else "")
            devices += 1
    if devices == 0:
        raise ValueError(f"no devices of {cell} found in the netlist")
    return "\n".join(lines) + "\n"


def block_netlist(corner):
    if corner.get("netlist"):
        return Path(corner["netlist"]).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)


# MEASUREMENTS

def step_means(time, *columns):
    """Midpoint of every time step and the mean of each column over it.

    Trap integration leaves the meter current ringing from one point to the next, at an
    amplitude and phase that follow the step grid. The mean over a step is the charge
    that the step moved, which the ringing does not reach.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if time.ndim != 1 or time.size < 2 or any(array.shape != time.shape for array in arrays):
        raise ValueError("the record is missing or its vectors differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("the record's time runs backwards")
    return [0.5 * (time[1:] + time[:-1])] + [0.5 * (array[1:] + array[:-1]) for array in arrays]


def ramp_curve(time, vctrl, current, start, stop, sign):
    """Current against vctrl over one ramp, sorted by vctrl; sign makes a sink current positive."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start + EDGE_IGNORE) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few samples in the ramp from {start} to {stop}")
    volts = np.asarray(vctrl, dtype=float)[inside]
    amps = sign * np.asarray(current, dtype=float)[inside]
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ValueError("ramp holds non-finite samples")
    order = np.argsort(volts, kind="stable")
    return volts[order], amps[order]


def current_at(volts, amps, level):
    """Current where the ramp passes level; the ramp must reach it."""
    volts = np.asarray(volts, dtype=float)
    if volts.size < 2 or not volts[0] <= level <= volts[-1]:
        raise ValueError(f"the ramp does not pass {level} V")
    return float(np.interp(level, volts, np.asarray(amps, dtype=float)))


def compliance(volts, amps, middle, tolerance):
    """Ends of the vctrl range around middle where the current stays within tolerance of its value there.

    An end the ramp never leaves is given as the ramp's own end.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    reference = current_at(volts, amps, middle)
    if reference <= 0:
        raise ValueError(f"current at {middle} V is {reference}, not positive")
    error = np.abs(amps / reference - 1.0) - tolerance

    def edge(indices):
        previous = None
        for k in indices:
            if error[k] > 0:
                if previous is None:
                    return volts[k]
                # interpolate onto the tolerance between the last good and first bad sample
                span = error[k] - error[previous]
                fraction = -error[previous] / span if span else 0.0
                return volts[previous] + fraction * (volts[k] - volts[previous])
            previous = k
        return volts[indices[-1]] if len(indices) else middle

    centre = int(np.searchsorted(volts, middle))
    low = edge(list(range(centre - 1, -1, -1)))
    high = edge(list(range(centre, volts.size)))
    return float(low), float(high)


def common_range(ranges):
    """The part of the vctrl range that every (low, high) pair shares."""
    ranges = list(ranges)
    if not ranges:
        raise ValueError("no ranges given")
    return max(low for low, _ in ranges), min(high for _, high in ranges)


def match_percent(difference, up, down, low, high, step=GRID_STEP):
    """Largest |Iup - Idn| over their mean from low to high in percent, and the share of that range the data reach.

    difference holds Iup - Idn measured with both currents on; up and down give the
    mean. A staircase that stalls leaves part of the range unmeasured, which the share
    reports, so a partial figure is never read as a whole one.
    """
    if high <= low:
        raise ValueError(f"empty range {low}..{high}")
    grid = np.linspace(low, high, int(np.ceil((high - low) / step)) + 1)
    reached = np.ones(grid.size, dtype=bool)
    for volts, _ in (difference, up, down):
        reached &= (grid >= volts[0]) & (grid <= volts[-1])
    if np.count_nonzero(reached) < 2:
        raise ValueError(f"the currents were not measured between {low:.3f} and {high:.3f} V")
    share = 100.0 * np.count_nonzero(reached) / grid.size
    grid = grid[reached]
    gap = np.interp(grid, *difference)
    mean = 0.5 * (np.interp(grid, *up) + np.interp(grid, *down))
    if np.any(mean <= 0):
        raise ValueError("mean current is not positive across the range")
    return float(100.0 * np.max(np.abs(gap) / mean)), float(share)


def window_mean(time, values, start, stop):
    """Time average of the linear interpolant between start and stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * 0.5 * (samples[1:] + samples[:-1])) / (stop - start))


def plateaus(time, vctrl, current, first, period, count, window):
    """Mean vctrl and meter current over a window at the end of each period.

    The staircase ends every step with both currents on, so each plateau gives the
    source minus the sink at the vctrl where it rests.
    """
    time = np.asarray(time, dtype=float)
    if count < 2 or not 0 < window < period - EDGE_GUARD:
        raise ValueError("a staircase needs two steps and a window inside one period")
    volts, amps = [], []
    for step in range(count):
        stop = first + (step + 1) * period - EDGE_GUARD
        start = stop - window
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"step {step} has too few samples between {start} and {stop}")
        volts.append(window_mean(time, vctrl, start, stop))
        amps.append(window_mean(time, current, start, stop))
    volts, amps = np.array(volts), np.array(amps)
    order = np.argsort(volts, kind="stable")
    return volts[order], amps[order]


def extend(curve, other, difference, sign):
    """A ramp's curve carried past its own end through the other current and the difference.

    For the source, sign is +1: Iup = Idn + (Iup - Idn). For the sink, -1.
    """
    volts, amps = curve
    other_volts, other_amps = other
    step_volts, step_amps = difference
    low = max(other_volts[0], step_volts[0])
    high = min(other_volts[-1], step_volts[-1])
    outside_volts = np.concatenate([other_volts[other_volts < volts[0]], other_volts[other_volts > volts[-1]]])
    outside_volts = outside_volts[(outside_volts >= low) & (outside_volts <= high)]
    outside_amps = np.interp(outside_volts, other_volts, other_amps) + sign * np.interp(outside_volts, step_volts, step_amps)
    merged_volts = np.concatenate([volts, outside_volts])
    merged_amps = np.concatenate([amps, outside_amps])
    order = np.argsort(merged_volts, kind="stable")
    return merged_volts[order], merged_amps[order]


def covers(curves, low, high):
    """True when every curve reaches past low and high.

    A curve that ends inside was never seen to leave its tolerance there, so the edge or
    the match would rest on the end of the record. The sink above its ramp and the source
    below theirs are carried by the staircase, which then needs more steps.
    """
    for volts, _ in curves:
        volts = np.asarray(volts, dtype=float)
        if volts.size == 0 or not (volts[0] < low and volts[-1] > high):
            return False
    return True


def value_at(time, values, moment):
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment} is outside the record {time[0]}..{time[-1]}")
    return float(np.interp(moment, time, np.asarray(values, dtype=float)))


def hold_moves(time, vctrl, start, step_time, window):
    """Drift of a held vctrl from start to the rail step, and its move over one window after the step.

    The move after the step has the drift of the window before it taken off, as the
    calibration's on-minus-off count does.
    """
    if not start < step_time - window:
        raise ValueError("the hold before the step is shorter than one window")
    before = value_at(time, vctrl, step_time - window)
    at_step = value_at(time, vctrl, step_time)
    after = value_at(time, vctrl, step_time + window)
    droop = at_step - value_at(time, vctrl, start)
    step = (after - at_step) - (at_step - before)
    return droop, step


def summarise(results, vdd):
    """Figures of the bench: currents and code ratio from the nominal run, the rest the worst of all runs.

    The code ratio is taken without mismatch only, since a seed can leave code 0 too
    weak to reach vdd/2 within its ramp.
    """
    if "nominal" not in results:
        raise ValueError("the nominal run is missing")
    nominal = results["nominal"]
    runs = list(results.values())
    low, high = common_range((run["low"], run["high"]) for run in runs)
    figures = {
        "icp_up_ua": nominal["up"] * 1e6,
        "icp_dn_ua": nominal["down"] * 1e6,
        "icp_code_ratio": nominal["ratio"],
        "match_pct": max(run["match"] for run in runs),
        "match_range_pct": min(run["share"] for run in runs),
        "compliance_low_v": low,
        "compliance_high_v": high,
        "compliance_headroom_v": vdd - high,
        "preset_error_mv": abs(measure.worst([run["preset"] for run in runs])) * 1e3,
        "hold_droop_mv": abs(measure.worst([run["droop"] for run in runs])) * 1e3,
        "hold_step_mv": abs(measure.worst([run["step"] for run in runs])) * 1e3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return figures


# RUNS

def simulate(corner, schedules, folder, netlist_text, ratio):
    """Hold run, then the ramps from the vctrl that the hold left."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "blocks.sp"
    netlist.write_text(netlist_text)
    local = dict(corner, netlist=str(netlist))
    hold_schedule, schedule = schedules

    deck = spice.compose(HOLD_DECK.read_text(), local, CELLS, ROOT, folder, kit_cells=KIT_CELLS)
    spice.run(deck, folder, name="pump_hold")
    hold = spice.read_wrdata(folder / "pump_hold.dat", ["vctrl", "current", "vddo"])
    result = analyse_hold(hold, hold_schedule, corner["vdd"])

    held = {"v_held": f"{held_level(hold, hold_schedule):.9g}"}
    counts = [int(schedule["sweep_steps"])] if ratio else [SEED_STEPS, int(schedule["sweep_steps"])]
    for steps in counts:
        params = dict(held)
        cut = schedule
        if not ratio:
            cut = seed_schedule(schedule, steps)
            params.update({key: f"{cut[key]:.6g}" for key in ("sweep_steps", "t_sweep_end", "t_stop")})
        deck = spice.compose(DECK.read_text(), local, CELLS, ROOT, folder, params=params, kit_cells=KIT_CELLS)
        spice.run(deck, folder, name="pump")
        data = spice.read_wrdata(folder / "pump.dat", ["vctrl", "current", "vddo"])
        ramps = analyse(data, cut, corner["vdd"], ratio)
        if ramps.pop("covered") or steps == counts[-1]:
            break
        print(f"pump: {folder.name}: {steps} steps end inside the edges, run again on {counts[-1]}", file=sys.stderr)
    result.update(ramps)
    return result


def seed_schedule(schedule, steps):
    """The ramps' schedule cut to a staircase of steps, with the run ending just after it."""
    if not 2 <= steps <= schedule["sweep_steps"]:
        raise ValueError(f"a seed staircase of {steps} steps is outside 2 to {schedule['sweep_steps']:g}")
    cut = dict(schedule, sweep_steps=steps)
    cut["t_sweep_end"] = schedule["t_sweep"] + steps * schedule["sweep_period"]
    cut["t_stop"] = cut["t_sweep_end"] + SEED_TAIL
    return cut


def held_level(data, schedule):
    """vctrl at the end of the hold run, which must reach the end of its schedule."""
    time = np.asarray(data["time"], dtype=float)
    if time.size < 2 or time[-1] < schedule["t_stop"] * (1 - 1e-9):
        raise ValueError(f"the hold run ends at {time[-1] if time.size else None}, short of {schedule['t_stop']}")
    level = float(np.asarray(data["vctrl"], dtype=float)[-1])
    if not np.isfinite(level):
        raise ValueError("the held vctrl is not finite")
    return level


def analyse_hold(data, schedule, vdd):
    """Preset error, then drift and rail step of the held vctrl."""
    time, vctrl = data["time"], data["vctrl"]
    s = schedule
    preset = value_at(time, vctrl, s["t_release"] + PRESET_SETTLE) - vdd / 2
    droop, step = hold_moves(time, vctrl, s["t_release"] + PRESET_SETTLE, s["t_step"], STEP_WINDOW)
    return {"preset": preset, "droop": droop, "step": step}


def analyse(data, schedule, vdd, ratio=True):
    """Currents, range and match from the ramps and the staircase, on the mean of each step."""
    time, vctrl, current = step_means(data["time"], data["vctrl"], data["current"])
    middle = vdd / 2
    s = schedule
    # the down ramp at code 7 only returns vctrl to the bottom
    ramps = {
        "up4": (s["t_up4"], s["t_down4"], 1),
        "down4": (s["t_down4"], s["t_sweep"], -1),
    }
    if ratio:
        ramps["up7"] = (s["t_up7"], s["t_down7"], 1)
        ramps["up0"] = (s["t_up0"], s["t_stop"], 1)
    curves = {name: ramp_curve(time, vctrl, current, *spec) for name, spec in ramps.items()}

    steps = int(round(s["sweep_steps"]))
    difference = plateaus(time, vctrl, current, s["t_sweep"], s["sweep_period"], steps, PLATEAU_WINDOW)
    up = extend(curves["up4"], curves["down4"], difference, 1)
    down = extend(curves["down4"], curves["up4"], difference, -1)
    low, high = common_range([compliance(*curve, middle, TOLERANCE) for curve in (up, down)])
    covered = covers((difference, up, down), min(low, MARGIN), max(high, vdd - MARGIN))
    match, share = match_percent(difference, up, down, MARGIN, vdd - MARGIN)

    result = {
        "up": current_at(*up, middle),
        "down": current_at(*down, middle),
        "low": low,
        "high": high,
        "match": match,
        "share": share,
        "covered": covered,
    }
    if ratio:
        result["ratio"] = current_at(*curves["up7"], middle) / current_at(*curves["up0"], middle)
    return result


def main():
    corner = spice.corner_from_env()
    base = Path(corner["dir"]) if corner.get("dir") else ROOT / "build" / "pump" / corner["name"]
    schedules = deck_parameters(HOLD_DECK.read_text()), deck_parameters(DECK.read_text())
    netlist = block_netlist(corner)

    runs = {"nominal": netlist}
    for seed in SEEDS:
        runs[f"seed{seed}"] = with_mismatch(netlist, "cp", seed, SIGMA)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {
            name: pool.submit(simulate, corner, schedules, base / name, text, name == "nominal")
            for name, text in runs.items()
        }
        results = {name: future.result() for name, future in futures.items()}

    for name, value in summarise(results, corner["vdd"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
    usage.report()
