"""Phase detector on the charge pump: dead zone on pumped charge, reset pulse and output skew."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pesclk import measure, spice, usage  # noqa: E402

CELLS = ["pfd", "cp", "lf", "bias"]
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]
DECK = ROOT / "benches" / "pfd.sp"
COLUMNS = ["ref", "fb", "up", "upb", "dn", "dnb", "up_gate", "down_gate", "meter"]

FREF = 250e6
PERIOD = 1 / FREF
TREF = 8e-9  # first reference edge, 6 ns after the preset lets go, and two periods after the start

# feedback phase of the first measured cycle, its change per cycle, and the measured
# cycle count; one cycle ahead of these settles the pump's nodes and is dropped
SWEEPS = {
    "fine": (-1e-12, 0.5e-12, 5),
    "wide": (-60e-12, 40e-12, 4),
}
BEFORE = 0.25e-9  # charge window opens this long before the reference edge
AFTER = 1.0e-9  # and closes this long after it
QUIET = 1.75e-9  # leakage read out to here on both sides, clear of the falling edges
SMALL = 2e-12  # local gain is read inside this phase error
LARGE = 15e-12  # large-signal gain is read beyond it
LOW_GAIN = 0.5  # share of the large-signal gain below which the output is dead
ZERO = 0.25e-12  # the zero-phase cycle must lie this close to zero
TAIL = 0.8  # periods from the last edge to the end of the run, just past that cycle's window


# PER-CYCLE FIGURES

def high_time(t, v, level, start, stop):
    """Time that v spends at or above level between start and stop."""
    time = np.asarray(t, dtype=float)
    value = np.asarray(v, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise ValueError("waveform is missing or its vectors differ in length")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start}..{stop} is empty or outside the record")
    edges = measure.crossings(time, value, level, "both")
    edges = edges[(edges > start) & (edges < stop)]
    bounds = np.concatenate([[start], edges, [stop]])
    spans = np.diff(bounds)
    high_at_start = np.interp(start, time, value) >= level
    return float(np.sum(spans[0::2] if high_at_start else spans[1::2]))


def cycle_windows(ref_edges, period):
    """One window per reference edge, from a quarter period before it to three quarters after."""
    edges = np.asarray(ref_edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no reference edges")
    return [(edge - period / 4, edge + 3 * period / 4) for edge in edges]


def cycle_figures(wave, level, period):
    """Phase error and the UP and DN times at the pump switches for every whole cycle."""
    time = wave["time"]
    ref_edges = measure.crossings(time, wave["ref"], level, "rise")
    fb_edges = measure.crossings(time, wave["fb"], level, "rise")
    ref_edges = ref_edges[(ref_edges - period / 4 >= time[0]) & (ref_edges + 3 * period / 4 <= time[-1])]
    if ref_edges.size == 0:
        raise ValueError("no whole reference cycle in the record")

    # start-up edges before the first whole cycle have no partner
    first, last = ref_edges[0] - period / 4, ref_edges[-1] + 3 * period / 4
    fb_edges = fb_edges[(fb_edges >= first) & (fb_edges <= last)]
    phase = measure.edge_offsets(ref_edges, fb_edges, period)
    up_on = -wave["up_gate"]  # the up switch is a PMOS, on while its gate is low
    up, dn = [], []
    for start, stop in cycle_windows(ref_edges, period):
        up.append(high_time(time, up_on, -level, start, stop))
        dn.append(high_time(time, wave["down_gate"], level, start, stop))
    return ref_edges, phase, np.array(up), np.array(dn)


# CHARGE

def integral(t, i, start, stop):
    """Integral of the linear interpolant of i from start to stop."""
    time = np.asarray(t, dtype=float)
    value = np.asarray(i, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise ValueError("current record is missing, garbled or of unequal length")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} is empty or outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * 0.5 * (samples[1:] + samples[:-1])))


def cycle_charges(t, i, ref_edges, before=BEFORE, after=AFTER, quiet=QUIET):
    """Net charge out of the pump around each reference edge, less the leakage.

    The leakage is read over quiet stretches on both sides of the window and drawn as
    a straight line through them, so a slow drift of the idle current does not read
    as phase gain.
    """
    if not 0 < before < quiet or not 0 < after < quiet:
        raise ValueError("the quiet stretches must lie outside the charge window")
    charges = []
    for edge in np.asarray(ref_edges, dtype=float):
        early = integral(t, i, edge - quiet, edge - before) / (quiet - before)
        late = integral(t, i, edge + after, edge + quiet) / (quiet - after)
        early_centre = edge - (quiet + before) / 2
        late_centre = edge + (quiet + after) / 2
        centre = edge + (after - before) / 2
        idle = early + (late - early) * (centre - early_centre) / (late_centre - early_centre)
        charges.append(integral(t, i, edge - before, edge + after) - idle * (before + after))
    if not charges:
        raise ValueError("no reference edges")
    return np.array(charges)


# DEAD ZONE

def large_signal_gain(phase, net, large):
    """Slope of net output against phase error over the cycles beyond large on both sides."""
    phase = np.asarray(phase, dtype=float)
    net = np.asarray(net, dtype=float)
    if phase.size != net.size:
        raise ValueError("phase and net output differ in length")
    wide = np.abs(phase) >= large
    if not (np.any(phase[wide] > 0) and np.any(phase[wide] < 0)):
        raise ValueError("the large-signal gain needs cycles beyond the limit on both sides")
    slope = np.polyfit(phase[wide], net[wide], 1)[0]
    if not slope > 0:
        raise ValueError(f"net output falls as the feedback lags (gain {slope})")
    return float(slope)


def dead_zone(phase, net, small, large, low_gain=LOW_GAIN):
    """Total width of the phase intervals inside small where the local gain is below low_gain
    of the large-signal gain.

    The local gain is the slope between neighbouring phases, so a flat or falling stretch of
    the net output counts with the width of the interval that holds it.
    """
    phase = np.asarray(phase, dtype=float)
    net = np.asarray(net, dtype=float)
    if phase.size != net.size or not np.all(np.isfinite(phase)) or not np.all(np.isfinite(net)):
        raise ValueError("phase and net output must be finite and of equal length")
    gain = large_signal_gain(phase, net, large)

    near = np.abs(phase) <= small
    order = np.argsort(phase[near])
    x, y = phase[near][order], net[near][order]
    if x.size < 3 or not (x[0] < 0 < x[-1]):
        raise ValueError("the sweep needs at least three phases around zero on both sides")
    width = np.diff(x)
    if np.any(width <= 0):
        raise ValueError("two cycles share one phase error")
    local = np.diff(y) / width
    return float(np.sum(width[local < low_gain * gain])), gain


def zero_cycle(phase, tolerance=ZERO):
    """Index of the cycle nearest zero phase error, which must lie within tolerance."""
    phase = np.asarray(phase, dtype=float)
    if phase.size == 0:
        raise ValueError("no cycles")
    index = int(np.argmin(np.abs(phase)))
    if abs(phase[index]) > tolerance:
        raise ValueError(f"no cycle within {tolerance} of zero phase (nearest {phase[index]})")
    return index


def turn_on_skew(wave, level, start, stop):
    """Turn-on of the up switch minus that of the down switch inside one window."""
    time = wave["time"]
    up_on = measure.crossings(time, wave["up_gate"], level, "fall")
    dn_on = measure.crossings(time, wave["down_gate"], level, "rise")
    up_on = up_on[(up_on > start) & (up_on < stop)]
    dn_on = dn_on[(dn_on > start) & (dn_on < stop)]
    if up_on.size != 1 or dn_on.size != 1:
        raise ValueError("each switch must turn on once in the zero-phase cycle")
    return float(up_on[0] - dn_on[0])


def complement_skew(wave, level, start, stop):
    """Worst time between the crossings of each output and its complement inside one window."""
    time = wave["time"]
    worst = []
    for true, bar in (("up", "upb"), ("dn", "dnb")):
        a = measure.crossings(time, wave[true], level, "both")
        b = measure.crossings(time, wave[bar], level, "both")
        a = a[(a > start) & (a < stop)]
        b = b[(b > start) & (b < stop)]
        if a.size != 2 or b.size != 2:
            raise ValueError(f"{true} and {bar} must each switch twice in the zero-phase cycle")
        worst.append(measure.worst(a - b))
    return float(measure.worst(worst))


# RUNS

def sweep_parameters(sweeps=SWEEPS):
    """Deck parameters of the two sweeps, the second after the first one's cycles."""
    if len(sweeps) != 2:
        raise ValueError(f"the deck runs two sweeps, not {len(sweeps)}")
    (first, step, measured), (later_first, later_step, later_measured) = sweeps.values()
    return {
        "fref": FREF, "tref": TREF,
        "offset": first - step, "step": step, "cycles": measured + 1,
        "later_offset": later_first - later_step, "later_step": later_step, "later_cycles": later_measured + 1,
        "tail": TAIL,
    }


def split_sweeps(wave, sweeps=SWEEPS, tref=TREF, period=PERIOD):
    """Each sweep's stretch of the shared record, from half a period before its first edge.

    The start leaves the previous sweep's last cycle without a whole window, so it is
    not read again, and keeps the quiet stretch ahead of the first edge. The last sweep
    ends where the run does, just past the window of its last cycle.
    """
    time = wave["time"]
    slack = 0.01 * period  # the first sample falls one step after the record's start
    stretches, begin = {}, tref
    for index, (name, (_, _, measured)) in enumerate(sweeps.items()):
        cycles = measured + 1
        start = tref - 2 * period if index == 0 else begin - period / 2
        last = index == len(sweeps) - 1
        stop = begin + (cycles - 1 + TAIL if last else cycles + 0.5) * period
        if time[0] > start + slack or time[-1] < stop - slack:
            raise spice.SimulationError(f"{name}: the record {time[0]}..{time[-1]} misses {start}..{stop}")
        inside = (time >= start) & (time <= stop)
        stretches[name] = {column: values[inside] for column, values in wave.items()}
        begin += cycles * period
    return stretches


def run_sweeps(corner, folder):
    work = Path(folder) / "sweeps"
    work.mkdir(parents=True, exist_ok=True)
    text = spice.compose(DECK.read_text(), corner, CELLS, ROOT, work, sweep_parameters(), KIT_CELLS)
    spice.run(text, work, name="pfd")
    return split_sweeps(spice.read_wrdata(work / "pfd.dat", COLUMNS))


def main():
    corner = spice.corner_from_env()
    folder = Path(corner["dir"] or ROOT / "build" / "pfd" / corner["name"]).resolve()
    level = corner["vdd"] / 2
    waves = run_sweeps(corner, folder)

    phase, charge, cycles = [], [], {}
    for name, wave in waves.items():
        ref_edges, cycle_phase, cycle_up, cycle_dn = cycle_figures(wave, level, PERIOD)
        expected = SWEEPS[name][2] + 1
        if cycle_phase.size != expected:
            raise ValueError(f"{name}: {cycle_phase.size} cycles, expected {expected}")
        cycle_charge = cycle_charges(wave["time"], wave["meter"], ref_edges)
        cycles[name] = (ref_edges[1:], cycle_phase[1:], cycle_up[1:], cycle_dn[1:])
        phase.append(cycle_phase[1:])
        charge.append(cycle_charge[1:])
        for p, q, u, d in zip(cycle_phase[1:], cycle_charge[1:], cycle_up[1:], cycle_dn[1:]):
            print(f"# phase {p * 1e12:8.2f} ps  charge {q * 1e15:8.4f} fC  up {u * 1e12:7.2f} ps  dn {d * 1e12:7.2f} ps",
                  file=sys.stderr)
    phase, charge = np.concatenate(phase), np.concatenate(charge)

    zone, gain = dead_zone(phase, charge, SMALL, LARGE)

    fine = waves["fine"]
    ref_edges, fine_phase, fine_up, fine_dn = cycles["fine"]
    index = zero_cycle(fine_phase)
    start, stop = cycle_windows(ref_edges, PERIOD)[index]

    print(f"dead_zone_ps = {zone * 1e12:.3f}")
    print(f"charge_gain_ua = {gain * 1e6:.2f}")
    print(f"reset_pulse_ps = {min(fine_up[index], fine_dn[index]) * 1e12:.2f}")
    print(f"up_dn_skew_ps = {turn_on_skew(fine, level, start, stop) * 1e12:.2f}")
    print(f"complement_skew_ps = {complement_skew(fine, level, start, stop) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
    usage.report()
