"""Jitter estimate at the corner: the ring's impulse sensitivity, .noise at frozen points of its cycle and of the driven edges."""

import math
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import measure, spice, usage  # noqa: E402
from pesclk.modelfiles import load  # noqa: E402

noise = load("noise")
fit = load("fit")

RING_CELLS = ["ring", "replica", "bias", "outbuf"]
PUMP_CELLS = ["cp", "bias"]
KIT_CELLS = ["INVx4_ASAP7_75t_R"]
EDGE_CELLS = ["divider", "outbuf", "pfd"]
EDGE_KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]
WORKERS = 2
USAGE_LINE = "rusage totiter accept rejected"

FREF = 250e6
NDIV = 16
CODE = 16                 # replica trim at mid code
NODES = {"a1": "xring.a1", "b1": "xring.b1", "a2": "xring.a2", "b2": "xring.b2", "outp": "outp", "outn": "outn"}
STAGE_OF = {"a1": "a1", "b1": "a1", "a2": "a2", "b2": "a2", "outp": "outp", "outn": "outp"}
KICKED = ("a1", "a2", "outp")  # one node of each stage; the first has head and foot devices the others lack
COLUMNS = ["v(outp)", "v(outn)", "v(xring.a1)", "v(xring.b1)", "v(xring.a2)", "v(xring.b2)",
           "v(vr)", "v(vb0)", "v(vddo)", "v(vctrl)", "@n.xreplica.n0[ids]"]

# RING RUNS
STARTUP = {"tt": 2.5e-9, "ss": 4.0e-9, "ff": 2.5e-9}
RING_STEP = {"tt": 3.7e-12, "ss": 3.7e-12, "ff": 2.33e-12}
SEARCH_BANDS = (8, 24)
SEGMENT = 2.0e-9          # the window holds three edges of band 8 at ss
SETTLE = 0.5e-9
LOCK_OFFSETS = (-0.05, 0.0, 0.05)
MARK = 0.20
KVCO_STEP = 0.010         # V on vctrl at the lock point
VR_STEP = 0.01            # of the tail current, into vr
LOCK_ATTEMPTS = 3

# IMPULSE SENSITIVITY
KICKS = 24               # a stage
KICK_SPACING = 5          # cycles between kicks
# At ss the amplitude takes three cycles to recover from a kick. Leaving out two moves a
# kick's step by up to 0.5% of the peak there, and three and a half by under 0.04%.
KICK_SETTLE = 3           # cycles left out after each kick
KICK_SHARE = 0.02         # of qmax
KICK_WIDTH = 0.01         # of the period
# At 100 steps a cycle in place of 200, Gamma_rms and Gamma_dc of the first stage rise by
# 0.16% and 0.58% at tt and by 0.10% and 0.43% at ss, from trap integration.
STEPS_PER_CYCLE = 100     # or the ring runs' own step where that is finer
ISF_ORDER = 6
ISF_RESIDUAL = 20e-15     # s, largest edge off the fitted kick steps
ISF_LINEARITY = 0.10      # of the peak, twice-charge kick off the fit

# FROZEN POINTS AND NOISE GRID
POINTS = 12
# Every frozen point of the ring and of the edges goes straight to source stepping.
# With nodes clamped away from their DC levels, Newton from zero and then both gmin
# methods failed at every ring point at tt and ff before source stepping converged,
# which took 11 to 15 times the CPU of source stepping alone for the same solution.
FROZEN_OPTIONS = "noopiter gminsteps=0"
NOISE_DECADES = (4, 8)    # 10 kHz to 100 MHz, one point a decade

# PUMP
PUMP_CODES = 8
RESET_PULSE = 80e-12      # the top of the pfd_reset_pulse row, so the on-time is not underrated

# DRIVEN EDGES
# The divider's first output edge sets dn before the first reference edge, which resets
# the detector, so the fb edge after it, the divider's second, starts from a reset
# detector. The count has settled by then.
EDGE_SETTLE = 4.5e-9      # first reference edge
EDGE_STEP = 2e-12
REF_EDGE = 25e-12
RING_EDGE = 20e-12
RESET_DONE = 0.15e-9      # after the reference edge, so the fb edge starts from a reset detector
LONGEST_STAGE = 150e-12
NOISE_EDGE_GRID = "dec 2 1e4 1e9"
EDGE_SHUNTS = (1e8, 1e9)  # ohm from every node to ground at the frozen edge points, in the order tried
SHUNT_SHARE = 0.01        # largest shunt noise against an edge's own white level
DIVIDER_CHAIN = ["xbuffer.gatep", "clk_div", "xdivider.clkb", "xdivider.clk0", "xdivider.eb0", "xdivider.e0",
                 "xdivider.outb", "fb", "xpfd.bdn", "xpfd.qdn", "xpfd.pdn", "dnb"]
REFERENCE_CHAIN = ["ref_pad", "xref_buffer.n_m0_s", "ref", "xpfd.bup", "xpfd.qup", "xpfd.mup", "up"]
BUFFER_NODES = ("ref_pad", "xref_buffer.n_m0_s", "ref")  # the 50 ohm source and the kit BUFx2
SOURCE_RESISTANCE = {"ref_pad": 50.0}  # ohm, nodes driven through a resistor
HELD = ["inp", "inn", "xbuffer.shiftn", "xbuffer.shiftp", "xbuffer.restp", "xbuffer.restn", "xbuffer.gaten",
        "clkp", "clkn", "xdivider.x0.ye", "xpfd.aup", "xpfd.adn", "xpfd.nand", "xpfd.both", "xpfd.dly",
        "xpfd.rst", "xpfd.pup", "xpfd.mdn", "upb", "dn"]

# REFERENCE SOURCE
# The architecture's reference row takes the source's phase noise as -150 dBc/Hz;
# nothing here simulates the oscillator behind the 50 ohm source.
REFERENCE_DBC = -150.0

SOURCES = ("ring", "tail", "pump", "resistor", "divider_pfd", "reference_buffer", "reference")


def log(text):
    print(text, file=sys.stderr)


def corner_name(corner):
    return corner["process"] if corner["process"] in STARTUP else "tt"


# RUNS

def simulate(text, where, name):
    """Run one deck and log its time points, Newton iterations, CPU and wall time.

    Every run goes to a process of its own, the bench's main one or a pool worker, and
    each of those waits for one ngspice at a time, so the children's CPU over the run is
    the run's own.
    """
    begun = time.time()
    cpu = usage.children_seconds()
    log_text = spice.run(text, where, name=name)
    cpu = usage.children_seconds() - cpu
    counts = spice.run_counts(log_text, "totiter")
    points = f"{counts['points']} time points, {counts['rejected']} rejected, " if counts["points"] else ""
    log(f"noise: run {Path(where).name}/{name}: {points}{counts['iterations']} Newton iterations, {cpu:.1f} s CPU, "
        f"{time.time() - begun:.0f} s wall")
    return log_text


# DECKS

def ring_deck(drives, analysis=None, columns=COLUMNS):
    """The ring deck with its drive lines, and with the analysis replaced when given."""
    text = (ROOT / "benches" / "noise_ring.sp").read_text()
    head, tran, tail = text.partition("\n.tran")
    if not tran:
        raise spice.SimulationError("benches/noise_ring.sp has no .tran line")
    tail = tran + tail
    if analysis is not None:
        tail = "\n" + analysis
    elif columns != COLUMNS:
        listed = " ".join(COLUMNS)
        if tail.count(listed) != 2:
            raise spice.SimulationError("benches/noise_ring.sp does not save and write the expected vectors")
        tail = tail.replace(listed, " ".join(columns))
    return head + "\n" + "\n".join(drives) + tail


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def steps(levels, start, segment, edge=10e-12):
    """PWL points that hold each level for one segment after start, the first from zero time."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        at = start + index * segment
        points += [(at, levels[index - 1]), (at + edge, levels[index])]
    return points


def ring_run(corner, folder, name, band, drives, stop, step, columns=COLUMNS):
    deck = ring_deck(drives, columns=columns)
    params = {"band": band, "code": CODE, "tstop": f"{fit.safe_stop(stop, step):.6g}", "step": f"{step:.6g}"}
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    text = spice.compose(deck, corner, RING_CELLS, ROOT, where, params=params, kit_cells=KIT_CELLS)
    simulate(text, where, "noise_ring")
    return spice.read_wrdata(where / "noise_ring.dat", columns)


def differential_rises(data):
    return measure.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, "rise")


def window_frequency(data, start, stop):
    rises = differential_rises(data)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise spice.SimulationError(f"{rises.size} ring edges between {start:.3g} and {stop:.3g} s")
    return (rises.size - 1) / (rises[-1] - rises[0])


def window_mean(data, column, start, stop):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if not np.any(inside):
        raise spice.SimulationError(f"no samples of {column} between {start:.3g} and {stop:.3g} s")
    return float(np.mean(data[column][inside]))


def segment_window(index, startup):
    start = startup + index * SEGMENT
    return start + SETTLE, start + SEGMENT


# LOCK POINT

def search_period(corner, folder, band):
    name = corner_name(corner)
    vmid = corner["vdd"] / 2
    data = ring_run(corner, folder, f"search_b{band:02d}", band, [f"Vctrl vctrl 0 {vmid:.6g}"],
                    STARTUP[name] + SEGMENT, RING_STEP[name])
    return 1 / window_frequency(data, *segment_window(0, STARTUP[name]))


def search_band(corner, folder, pool):
    """The band nearest N fref at vmid on the line through two bands' periods, and that line's band."""
    periods = list(pool.map(search_period, [corner] * len(SEARCH_BANDS), [folder] * len(SEARCH_BANDS),
                            SEARCH_BANDS))
    low, high = SEARCH_BANDS
    slope = (periods[1] - periods[0]) / (high - low)
    if slope >= 0:
        raise spice.SimulationError("the ring's period does not fall with the band code")
    target = 1 / (NDIV * FREF)
    estimate = low + (target - periods[0]) / slope
    band = int(np.clip(round(estimate), 0, 31))
    log(f"noise: ring period {periods[0] * 1e12:.1f} ps in band {low} and {periods[1] * 1e12:.1f} ps in band {high} "
        f"at vmid, band {band} taken for {1 / target / 1e9:.2f} GHz")
    return band, float(estimate)


def lock_run(corner, folder, band):
    """vctrl where the band runs at N fref, from three segments around vmid; None when outside the marks."""
    name = corner_name(corner)
    vmid = corner["vdd"] / 2
    levels = [vmid + offset for offset in LOCK_OFFSETS]
    start = STARTUP[name]
    drives = [f"Vctrl vctrl 0 {pwl(steps(levels, start, SEGMENT))}"]
    data = ring_run(corner, folder, f"lock_b{band:02d}", band, drives, start + len(levels) * SEGMENT, RING_STEP[name])
    freqs = [window_frequency(data, *segment_window(index, start)) for index in range(len(levels))]
    target = NDIV * FREF
    curve = np.polyfit(levels, freqs, 2)
    roots = [r.real for r in np.roots(curve - np.array([0, 0, target])) if abs(r.imag) < 1e-12]
    roots = [r for r in roots if np.polyval(np.polyder(curve), r) > 0]
    log(f"noise: band {band} runs at " + ", ".join(f"{f / 1e9:.3f}" for f in freqs)
        + " GHz at vctrl " + ", ".join(f"{v:.3f}" for v in levels) + " V")
    if not roots:
        return None, freqs
    vlock = min(roots, key=lambda r: abs(r - vmid))
    if not MARK <= vlock <= corner["vdd"] - MARK:
        return None, freqs
    return float(vlock), freqs


def lock_point(corner, folder, pool):
    """The band whose f at vmid lies nearest N fref, as the band search keeps it, and its vctrl at lock.

    The searched band and its neighbours towards the target run until two of them hold
    the target between them at vmid, and the nearer of those is kept.
    """
    target = NDIV * FREF
    middle = LOCK_OFFSETS.index(0.0)
    band, estimate = search_band(corner, folder, pool)

    # The neighbour on the search line's side of the band runs beside it on the second
    # worker, which the walk would otherwise leave idle. The walk below is unchanged and
    # reads that run only if it steps there.
    jobs = {band: pool.submit(lock_run, corner, folder, band)}
    beside = band + 1 if estimate >= band else band - 1
    if 0 <= beside <= 31:
        jobs[beside] = pool.submit(lock_run, corner, folder, beside)
    runs = {}
    for _ in range(LOCK_ATTEMPTS):
        if band not in jobs:
            jobs[band] = pool.submit(lock_run, corner, folder, band)
        runs[band] = jobs[band].result()
        following = band + 1 if runs[band][1][middle] < target else band - 1
        if following in runs or not 0 <= following <= 31:
            break
        band = following
    held = {candidate: (abs(freqs[middle] - target), vlock) for candidate, (vlock, freqs) in runs.items()
            if vlock is not None}
    if not held:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.2f} GHz between the marks")
    band = min(held, key=lambda candidate: held[candidate][0])
    unused = sorted(set(jobs) - set(runs))
    log(f"noise: band {band} kept, nearest {target / 1e9:.2f} GHz at vmid of bands "
        + ", ".join(str(candidate) for candidate in sorted(runs))
        + "".join(f"; band {candidate} ran beside and was not needed" for candidate in unused))
    return band, held[band][1]


# SENSITIVITIES AND FROZEN POINTS

def sensitivity_run(corner, folder, band, vlock, tail_guess):
    """Kvco at the lock point and df/dI into vr, and the baseline cycle for the frozen points."""
    name = corner_name(corner)
    start = STARTUP[name]
    step_current = VR_STEP * tail_guess
    vctrl = [vlock, vlock + KVCO_STEP, vlock, vlock]
    current = [0.0, 0.0, 0.0, step_current]
    drives = [f"Vctrl vctrl 0 {pwl(steps(vctrl, start, SEGMENT))}",
              f"Ivr 0 vr {pwl(steps(current, start, SEGMENT))}"]
    data = ring_run(corner, folder, "sensitivity", band, drives, start + 4 * SEGMENT, RING_STEP[name])
    freqs = [window_frequency(data, *segment_window(index, start)) for index in range(4)]
    kvco = (freqs[1] - freqs[0]) / KVCO_STEP
    kvr = (freqs[3] - freqs[2]) / step_current
    tail = -window_mean(data, "@n.xreplica.n0[ids]", *segment_window(0, start))
    return {"data": data, "f0": freqs[0], "kvco": kvco, "kvr": kvr, "tail": tail,
            "window": segment_window(0, start), "freqs": freqs}


def node_level(data, window):
    return 0.5 * window_mean(data, "v(vr)", *window)


def frozen_points(data, window, f0):
    """Node voltages at POINTS instants of one cycle, from the last whole cycle of the window."""
    level = node_level(data, window)
    rises = measure.crossings(data["time"], data[f"v({NODES['a2']})"], level, "rise")
    rises = rises[(rises >= window[0]) & (rises <= window[1] - 1.05 / f0)]
    if rises.size == 0:
        raise spice.SimulationError("no rising edge of the kicked node in the baseline window")
    first = rises[-1]
    instants = first + np.arange(POINTS) / POINTS / f0
    voltages = {node: np.interp(instants, data["time"], data[f"v({net})"]) for node, net in NODES.items()}
    voltages["vr"] = np.interp(instants, data["time"], data["v(vr)"])
    offsets = {}
    for node, net in NODES.items():
        node_rises = measure.crossings(data["time"], data[f"v({net})"], level, "rise")
        before = node_rises[node_rises <= first + 1e-15]
        if before.size == 0:
            raise spice.SimulationError(f"no rising edge of {node} before the frozen cycle")
        offsets[node] = ((first - before[-1]) * f0) % 1.0
    return instants - first, voltages, offsets


def ring_devices(corner):
    """Names of the noise vectors of the ring's own devices, from the netlist the run uses."""
    inside, names = False, []
    for line in fit.netlist_text(corner, ["ring"]).splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ring"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            names.append(f"onoise_n.xring.{keyword}")
    if not names:
        raise spice.SimulationError("the netlist holds no devices of the ring")
    return names


def freeze_deck(vlock, voltages, devices):
    """The ring deck held at each frozen point, with .noise into each ring node and vr."""
    clamps = [f"Vctrl vctrl 0 {vlock:.6g} ac 1"]
    nets = dict(NODES, vr="vr")
    for node, net in nets.items():
        clamps.append(f"Vclamp_{node} {net} 0 {voltages[node][0]:.6g}")
        clamps.append(f"Hsense_{node} sense_{node} 0 Vclamp_{node} 1")
    # Each noise run leaves its spectrum and its summary as the last two plots, and
    # the plots are destroyed between runs, so the spectrum is always the previous one.
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    low, high = NOISE_DECADES
    for point in range(POINTS):
        for node in nets:
            control.append(f"alter vclamp_{node} dc = {voltages[node][point]:.6g}")
        for node in nets:
            control += [f"noise v(sense_{node}) vctrl dec 1 1e{low} 1e{high} 1", "setplot previous",
                        f"wrdata point{point:02d}_{node}.dat onoise_spectrum {' '.join(devices)}", "destroy all"]
    control += ["echo frozen_points_done = 1", USAGE_LINE, ".endc", ".end"]
    text = ring_deck(clamps, "\n".join(control))
    # a frozen point starts from the rails' final level, and KLU breaks .noise
    text = replaced(text, "PWL(0 0 100p {vdd})", "{vdd}", 3)
    return replaced(text, ".option method=trap klu rshunt=1e12", f".option sparse {FROZEN_OPTIONS}")


def replaced(text, old, new, count=1):
    """text with old replaced by new; a deck that no longer holds old count times fails."""
    if text.count(old) != count:
        raise spice.SimulationError(f"the deck holds {old!r} {text.count(old)} times, not {count}")
    return text.replace(old, new)


def freeze_run(corner, folder, vlock, band, voltages):
    where = Path(folder) / "frozen"
    where.mkdir(parents=True, exist_ok=True)
    text = spice.compose(freeze_deck(vlock, voltages, ring_devices(corner)), corner, RING_CELLS, ROOT, where,
                         params={"band": band, "code": CODE}, kit_cells=KIT_CELLS)
    log_text = simulate(text, where, "frozen")
    spice.measures(log_text, ["frozen_points_done"])
    records = {}
    for node in list(NODES) + ["vr"]:
        per_point = []
        for point in range(POINTS):
            per_point.append(noise.read_noise_record(where / f"point{point:02d}_{node}.dat"))
        records[node] = per_point
    return records


# IMPULSE SENSITIVITY RUN

def isf_run(corner, folder, band, vlock, f0, qmax, node):
    period = 1 / f0
    start = STARTUP[corner_name(corner)] + SEGMENT
    charge = KICK_SHARE * qmax
    width = KICK_WIDTH * period
    edge = 0.1 * width
    times = [start + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)]
    charges = [charge] * KICKS
    # the linearity kick, at twice the charge
    times.append(times[-1] + (KICK_SPACING + 0.25) * period)
    charges.append(2 * charge)
    points = [(0.0, 0.0)]
    for at, q in zip(times, charges):
        amplitude = q / (width - edge)
        points += [(at, 0.0), (at + edge, amplitude), (at + width - edge, amplitude), (at + width, 0.0)]
    drives = [f"Vctrl vctrl 0 {vlock:.6g}", f"Ikick 0 {NODES[node]} {pwl(points)}"]
    stop = times[-1] + (KICK_SETTLE + 3) * period
    columns = [f"v({NODES[node]})", "v(vr)"]
    step = min(period / STEPS_PER_CYCLE, RING_STEP[corner_name(corner)])
    data = ring_run(corner, folder, f"isf_{node}", band, drives, stop, step, columns)
    # the record is read once; only the fitted sensitivity is kept
    (Path(folder) / f"isf_{node}" / "noise_ring.dat").unlink()
    centres = np.array(times) + 0.5 * width
    return data, centres, np.array(charges), period


def isf_fit(data, centres, charges, period, qmax, node):
    level = 0.5 * float(np.mean(data["v(vr)"][data["time"] > centres[0] - 2 * period]))
    edges = measure.crossings(data["time"], data[f"v({NODES[node]})"], level, "rise")
    edges = edges[edges > centres[0] - 4 * period]
    # At ss the free-running period falls by about 30 fs over the 30 ns record, which a
    # fixed period puts into the kick steps (10% of them), so the fit takes a drift.
    shifts, period_fit, drift, residual = noise.kick_shifts(edges, centres, KICK_SETTLE * period,
                                                            KICK_WIDTH * period)
    if not residual <= ISF_RESIDUAL:
        raise noise.NoiseError(f"the kicks on {node} leave edges {residual * 1e15:.0f} fs off their fit, "
                               f"over {ISF_RESIDUAL * 1e15:.0f} fs")
    phases = noise.kick_phases(edges, centres, period_fit)
    sensitivity = noise.isf_samples(shifts, period_fit, 1.0) / charges
    coefficients = noise.fourier_fit(phases[:-1], sensitivity[:-1], ISF_ORDER)
    fitted = noise.fourier_eval(coefficients, phases[-1:])[0]
    peak = float(np.max(np.abs(noise.fourier_eval(coefficients, np.linspace(0, 2 * math.pi, 512)))))
    linearity = abs(sensitivity[-1] - fitted) / peak
    if not linearity <= ISF_LINEARITY:
        raise noise.NoiseError(f"the twice-charge kick on {node} lies {linearity * 100:.1f}% of the peak off the "
                               f"fitted sensitivity, over {ISF_LINEARITY * 100:.0f}%")
    gamma_rms, gamma_dc = noise.isf_figures(coefficients, qmax)
    return {"coefficients": coefficients, "phases": phases, "samples": sensitivity, "period": period_fit,
            "residual": residual, "drift": drift, "linearity": linearity, "gamma_rms": gamma_rms,
            "gamma_dc": gamma_dc}


# PUMP

def pump_run(corner, folder, vlock):
    vdd = corner["vdd"]
    states = {"up": (vdd, 0, 0, vdd), "down": (0, vdd, vdd, 0), "on": (vdd, 0, vdd, 0), "off": (0, vdd, 0, vdd)}
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    for code in range(PUMP_CODES):
        bits = [(code >> 2) & 1, (code >> 1) & 1, code & 1]
        for name, bit in zip(("vicp2", "vicp1", "vicp0"), bits):
            control.append(f"alter {name} dc = {vdd * bit:.6g}")
        for state, (up, upb, dn, dnb) in states.items():
            control += [f"alter vup dc = {up:.6g}", f"alter vupb dc = {upb:.6g}",
                        f"alter vdn dc = {dn:.6g}", f"alter vdnb dc = {dnb:.6g}"]
            if state in ("up", "down"):
                control += ["op", "let current = i(vhold_line)", f"echo i_{state}_c{code} = $&current", "destroy all"]
            else:
                control += [f"noise v(sense) vhold_line dec 1 1e{NOISE_DECADES[0]} 1e{NOISE_DECADES[1]}",
                            "setplot previous", f"wrdata pump_c{code}_{state}.dat onoise_spectrum", "destroy all"]
    control += [USAGE_LINE, ".endc", ".end"]
    deck = (ROOT / "benches" / "noise_pump.sp").read_text().rstrip()
    if deck.lower().endswith(".end"):
        deck = deck[:-4]
    where = Path(folder) / "pump"
    where.mkdir(parents=True, exist_ok=True)
    text = spice.compose(deck + "\n" + "\n".join(control), corner, PUMP_CELLS, ROOT, where,
                         params={"vlock": f"{vlock:.6g}"})
    log_text = simulate(text, where, "noise_pump")
    names = [f"i_{state}_c{code}" for code in range(PUMP_CODES) for state in ("up", "down")]
    values = spice.measures(log_text, names)
    currents = np.array([0.5 * (abs(values[f"i_up_c{code}"]) + abs(values[f"i_down_c{code}"]))
                         for code in range(PUMP_CODES)])
    spectra = {}
    for code in range(PUMP_CODES):
        for state in ("on", "off"):
            table = np.loadtxt(where / f"pump_c{code}_{state}.dat", skiprows=1, ndmin=2)
            if table.shape[1] != 2 or not np.all(np.isfinite(table)):
                raise spice.SimulationError(f"pump noise record of code {code}, {state}, is garbled")
            spectra[(code, state)] = (table[:, 0], table[:, 1] ** 2)
    return currents, spectra


def pump_code(currents, kvco):
    """Code whose current times Kvco lies nearest 70 uA times 4.8 GHz/V, as the fit picks it."""
    return int(np.argmin(np.abs(currents * kvco - fit.ICP_NOMINAL * fit.KVCO_PLAN)))


# BUDGET

def ring_psd(offsets, isfs, f0, frozen, offsets_of_nodes, records):
    """Phase PSD of every ring node, summed, and the white and flicker totals.

    Each node takes the sensitivity of its own stage. Whatever reaches a node's clamp
    from outside the ring (the output buffer's gates) is one more source of that node.
    """
    total = np.zeros_like(offsets)
    white_total, flicker_total = 0.0, 0.0
    for node in NODES:
        phase = 2 * math.pi * ((np.asarray(frozen) * f0 + offsets_of_nodes[node]) % 1.0)
        sensitivity = noise.fourier_eval(isfs[STAGE_OF[node]]["coefficients"], phase)
        devices = {}
        for point, (frequencies, contributions, spectrum) in enumerate(records[node]):
            contributions = dict(contributions, outside=outside_ring(contributions, spectrum))
            for device, density in contributions.items():
                white, flicker = noise.white_flicker(frequencies, density)
                pair = devices.setdefault(device, (np.zeros(POINTS), np.zeros(POINTS)))
                pair[0][point], pair[1][point] = white, flicker
        psd, white, flicker = noise.ring_node_psd(offsets, sensitivity, devices)
        total += psd
        white_total += white
        flicker_total += flicker
    return total, white_total, flicker_total


def outside_ring(contributions, spectrum):
    """Current density into a clamp from every device outside the ring: the total less the ring's own."""
    if spectrum is None:
        raise noise.NoiseError("a frozen-point record holds no onoise_spectrum")
    ring = sum(contributions.values())
    if np.any(ring > spectrum * (1 + 1e-3) + 1e-40):  # wrdata keeps about seven digits
        raise noise.NoiseError("the ring's devices exceed the total noise of a frozen point")
    return np.maximum(spectrum - ring, 0.0)


def tail_current_psd(records):
    """Mean over the frozen points of the noise current into vr from every device outside the ring."""
    frequencies = records[0][0]
    total = np.zeros_like(frequencies)
    for point_frequencies, contributions, spectrum in records:
        if not np.allclose(point_frequencies, frequencies):
            raise noise.NoiseError("the frozen points differ in their noise frequencies")
        total += outside_ring(contributions, spectrum)
    return frequencies, total / len(records)


# DRIVEN EDGES

def edge_deck(drives, analysis):
    text = (ROOT / "benches" / "noise_edges.sp").read_text()
    body, marker, _ = text.partition("\n* ANALYSIS")
    if not marker:
        raise spice.SimulationError("benches/noise_edges.sp has no analysis section")
    return body + "\n" + "\n".join(drives) + "\n" + analysis + "\n.end\n"


def clamp_name(index):
    return f"vclamp{index}"


def edge_run(corner, folder, f0, swing):
    """One short transient of the divider, the reference buffer and the detector, then .noise at every edge.

    At each node's crossing, every node of both chains and of HELD is clamped at its
    level of that instant, and the noise current into the crossing node's clamp is
    taken over the whole frequency grid.
    """
    vdd = corner["vdd"]
    where = Path(folder) / "edges"
    where.mkdir(parents=True, exist_ok=True)
    nodes = DIVIDER_CHAIN + REFERENCE_CHAIN + HELD
    params = {"freq": f"{f0:.6g}", "swing": f"{swing:.6g}", "edge": f"{RING_EDGE:.6g}", "step": f"{EDGE_STEP:.6g}"}

    # transient
    period = 1 / FREF
    stop = fit.safe_stop(2 * NDIV / f0 + 0.3e-9, EDGE_STEP)
    source = (f"Vref ref_source 0 PULSE(0 {vdd:.6g} {EDGE_SETTLE - REF_EDGE / 2:.6g} {REF_EDGE:.6g} {REF_EDGE:.6g} "
              f"{0.5 * period - REF_EDGE:.6g} {period:.6g})")
    vectors = ["v(ref_source)"] + [f"v({node})" for node in nodes]
    analysis = "\n".join([
        ".ic v(vddo)={vdd}",
        f".tran {{step}} {stop:.6g} {EDGE_SETTLE - 1e-9:.6g} {{step}} uic",
        ".control", "save " + " ".join(vectors), "run", "wrdata edges.dat " + " ".join(vectors), USAGE_LINE,
        ".endc"])
    text = spice.compose(edge_deck([source], analysis), corner, EDGE_CELLS, ROOT, where,
                         params=dict(params, tstop=f"{stop:.6g}"), kit_cells=EDGE_KIT_CELLS)
    simulate(text, where, "edges")
    data = spice.read_wrdata(where / "edges.dat", vectors)
    (where / "edges.dat").unlink()
    waves = {node: data[f"v({node})"] for node in nodes}
    divider = noise.chain_edges(data["time"], waves, DIVIDER_CHAIN, "fb", EDGE_SETTLE + RESET_DONE, LONGEST_STAGE)
    reference = noise.chain_edges(data["time"], waves, REFERENCE_CHAIN, "ref_pad", EDGE_SETTLE - 0.2e-9,
                                  LONGEST_STAGE)
    crossing = {**divider, **reference}

    # frozen points, one at each crossing
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    chain = DIVIDER_CHAIN + REFERENCE_CHAIN
    for target, node in enumerate(chain):
        at = crossing[node][0]
        for index, other in enumerate(nodes):
            control.append(f"alter {clamp_name(index)} dc = {np.interp(at, data['time'], waves[other]):.6g}")
        control += [f"alter vref dc = {np.interp(at, data['time'], data['v(ref_source)']):.6g}",
                    "op", f"let current = i({clamp_name(target)})", f"echo edge_current_{target} = $&current",
                    "destroy all", f"noise v(sense{target}) vsupply {NOISE_EDGE_GRID}", "setplot previous",
                    f"wrdata edge{target:02d}.dat onoise_spectrum", "destroy all"]
    control += ["echo edges_done = 1", USAGE_LINE, ".endc"]
    clamps = [f"Vref ref_source 0 0"]
    for index, node in enumerate(nodes):
        clamps.append(f"{clamp_name(index)} {node} 0 0")
        if index < len(chain):
            clamps.append(f"Hsense{index} sense{index} 0 {clamp_name(index)} 1")
    # KLU breaks .noise. The dynamic nodes of the divider and detector float at a frozen
    # point and hang on the shunt to ground. Newton and gmin stepping from zero ended in
    # NaN at some points with either shunt, so the points go straight to source stepping.
    # There 100 Mohm converges in half the CPU of 1 Gohm, and at tt it moves no edge's
    # noise by more than 3e-5 and no drive current by more than 0.4%. The whole deck runs
    # again with 1 Gohm only if a point fails, and the shunt's own noise is checked below.
    for shunt in EDGE_SHUNTS:
        deck = replaced(edge_deck(clamps, "\n".join(control)), ".option method=trap klu rshunt=1e12",
                        f".option sparse rshunt={shunt:g} gmin=1e-12 {FROZEN_OPTIONS}")
        text = spice.compose(deck, corner, EDGE_CELLS, ROOT, where, params=params, kit_cells=EDGE_KIT_CELLS)
        try:
            log_text = simulate(text, where, f"edges_frozen_{shunt:.0e}")
            break
        except spice.SimulationError as error:
            if shunt == EDGE_SHUNTS[-1]:
                raise
            log(f"noise: frozen edge points with a {shunt:g} ohm shunt failed ({error}), again with "
                f"{EDGE_SHUNTS[-1]:g} ohm")
    values = spice.measures(log_text, ["edges_done"] + [f"edge_current_{index}" for index in range(len(chain))])

    edges = {}
    for index, node in enumerate(chain):
        at, direction = crossing[node]
        frequencies, density = noise.read_total_record(where / f"edge{index:02d}.dat")
        white, flicker = noise.white_flicker(frequencies, density)
        check_shunt(node, white, corner["temp"], shunt)
        window = noise.edge_window(data["time"], waves[node], at, direction)
        slope = noise.edge_slope(data["time"], waves[node], at)
        current = values[f"edge_current_{index}"]
        memory = None
        if node in SOURCE_RESISTANCE:
            memory = SOURCE_RESISTANCE[node] * abs(current / slope) / 2
        edges[node] = {"at": at, "direction": direction, "white": white, "flicker": flicker,
                       "window": window, "slope": slope, "current": current, "memory": memory}
    return edges


def check_shunt(node, white, temperature, resistance):
    """Fail when the edge deck's shunt adds more than SHUNT_SHARE of a node's white noise."""
    shunt = noise.shunt_noise(resistance, temperature)
    if not shunt < SHUNT_SHARE * white:
        raise noise.NoiseError(f"the {resistance:g} ohm shunt's {shunt:.3g} A^2/Hz is over "
                               f"{SHUNT_SHARE * 100:g}% of the white noise at {node}, {white:.3g} A^2/Hz")


def edge_psd(offsets, edges, nodes):
    """Timing PSD (s^2/Hz) at the detector of the given switching nodes, each independent."""
    total = np.zeros_like(offsets)
    for node in nodes:
        edge = edges[node]
        total += noise.edge_timing_psd(offsets, FREF, edge["white"], edge["flicker"], edge["window"], edge["current"],
                                       edge["memory"])
    return total


def log_edges(log, edges):
    for node, edge in edges.items():
        held = edge["window"] if edge["memory"] is None else min(edge["window"], edge["memory"])
        per_edge = math.sqrt(edge["white"] * held / 2) / abs(edge["current"])
        log(f"  {node}: {'rise' if edge['direction'] > 0 else 'fall'} at {edge['at'] * 1e9:.4f} ns, "
            f"window {edge['window'] * 1e12:.1f} ps, drive {abs(edge['current']) * 1e6:.1f} uA, "
            f"slope {abs(edge['slope']) * 1e-9:.1f} mV/ps, node {abs(edge['current'] / edge['slope']) * 1e15:.2f} fF, "
            f"white {edge['white']:.3g} A^2/Hz ({per_edge * 1e15:.2f} fs an edge), flicker {edge['flicker']:.3g} A^2")


# BUDGET

def budget(corner, folder, log):
    """Jitter of the loop at the corner, by source, and the spectra in folder/phase_noise.csv.

    The bench finds its own lock point from ring runs and reads the filter from the netlist.
    """
    started = time.time()
    cpu_start = usage.children_seconds()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    view = spice.view_name(corner["cwire_rr"])
    log(f"noise budget at corner {corner['name']} ({spice.VIEW_TITLE[view]}): the jitter is an estimate from the "
        f"ring's simulated impulse sensitivity, .noise device noise at frozen points of its cycle and at the "
        f"crossings of the divider, detector and reference buffer; ngspice has no periodic noise analysis, and no "
        f"noiseless transient is read as random jitter")

    # Worker processes rather than threads, so that the children's CPU over a run is that
    # run's alone.
    pool = ProcessPoolExecutor(max_workers=WORKERS, mp_context=multiprocessing.get_context("fork"))
    with pool:
        try:
            # LOCK POINT
            band, vlock = lock_point(corner, folder, pool)

            # RUNS
            guess = 2e-3  # tail current, sizes the vr step only
            pump_job = pool.submit(pump_run, corner, folder, vlock)
            sense = sensitivity_run(corner, folder, band, vlock, guess)
            f0 = sense["f0"]
            qmax = sense["tail"] / f0 / len(NODES)
            swing = window_mean(sense["data"], "v(vr)", *sense["window"])
            frozen, voltages, node_offsets = frozen_points(sense["data"], sense["window"], f0)

            # The edge runs go between the kick runs, which take half as long again, to
            # balance the two workers.
            isf_jobs = {node: pool.submit(isf_run, corner, folder, band, vlock, f0, qmax, node)
                        for node in KICKED[:2]}
            edge_job = pool.submit(edge_run, corner, folder, f0, swing)
            isf_jobs.update({node: pool.submit(isf_run, corner, folder, band, vlock, f0, qmax, node)
                             for node in KICKED[2:]})
            freeze_job = pool.submit(freeze_run, corner, folder, vlock, band, voltages)
            isfs = {node: isf_fit(*job.result(), qmax, node) for node, job in isf_jobs.items()}
            currents, pump_spectra = pump_job.result()
            edges = edge_job.result()
            records = freeze_job.result()
        except BaseException:
            # a failed run stops the queued ones rather than paying for them
            pool.shutdown(cancel_futures=True)
            raise

    # LOOP
    kvco, kvr = sense["kvco"], sense["kvr"]
    code = pump_code(currents, kvco)
    icp = float(currents[code])
    r, c1, c2 = fit.filter_elements(fit.netlist_text(corner, ["lf"]), fit.element_scales(corner))
    offsets = noise.offset_grid()
    poles = (fit.PLAN["vr_pole"], fit.PLAN["div_latency"])
    gain = noise.loop_gain(offsets, icp, kvco, NDIV, r, c1, c2, *poles)
    high_pass = noise.shaped(offsets, gain, "vco")
    low_pass = noise.shaped(offsets, gain, "input") * NDIV ** 2
    fine = noise.offset_grid(1500)
    response = noise.shaped(fine, noise.loop_gain(fine, icp, kvco, NDIV, r, c1, c2, *poles), "input")
    bandwidth, peaking = load("run").bandwidth_and_peaking(fine, np.sqrt(response))

    # SOURCES
    ring, white, flicker = ring_psd(offsets, isfs, f0, frozen, node_offsets, records)
    tail_frequencies, tail_current = tail_current_psd(records["vr"])
    tail = noise.frequency_noise_psd(offsets, kvr, tail_frequencies, tail_current)
    duty = RESET_PULSE * FREF
    pump_frequencies = pump_spectra[(code, "on")][0]
    pump_current = duty * pump_spectra[(code, "on")][1] + (1 - duty) * pump_spectra[(code, "off")][1]
    pump_current = np.exp(np.interp(np.log(offsets), np.log(pump_frequencies), np.log(pump_current)))
    pump = noise.pump_input_psd(pump_current, icp)
    resistor = noise.resistor_psd(offsets, r, c1, c2, kvco, corner["temp"])
    divider_nodes = [node for node in DIVIDER_CHAIN + REFERENCE_CHAIN if node not in BUFFER_NODES]
    divider = noise.timing_to_input_phase(edge_psd(offsets, edges, divider_nodes), FREF)
    buffer = noise.timing_to_input_phase(edge_psd(offsets, edges, BUFFER_NODES), FREF)
    reference = np.full_like(offsets, 2 * 10 ** (REFERENCE_DBC / 10))

    output = {
        "ring": ring * high_pass,
        "tail": tail * high_pass,
        "pump": pump * low_pass,
        "resistor": resistor * high_pass,
        "divider_pfd": divider * low_pass,
        "reference_buffer": buffer * low_pass,
        "reference": reference * low_pass,
    }
    jitter = {name: noise.jitter_seconds(offsets, noise.to_dbc(psd), f0) for name, psd in output.items()}
    total = noise.rss(jitter.values())

    with open(folder / "phase_noise.csv", "w") as handle:
        handle.write(f"# benches/noise.py, corner {corner['name']}, {spice.VIEW_TITLE[view]}, "
                     f"single-sideband phase noise at the output in dBc/Hz, estimate\n")
        handle.write("offset_hz," + ",".join(output) + ",total\n")
        summed = sum(output.values())
        for index, offset in enumerate(offsets):
            values = [noise.to_dbc(psd[index]) for psd in output.values()] + [noise.to_dbc(summed[index])]
            handle.write(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in values) + "\n")

    # LOG
    log(f"noise: lock point band {band}, trim {CODE}, vctrl {vlock:.4f} V, f0 {f0 / 1e9:.4f} GHz; "
        f"Kvco {kvco / 1e9:.3f} GHz/V, df/dI into vr {kvr / 1e9:.3f} MHz/mA, tail {sense['tail'] * 1e3:.3f} mA")
    log(f"noise: pump code {code}, Icp {icp * 1e6:.1f} uA; pump noise taken as both currents on for "
        f"{RESET_PULSE * 1e12:.0f} ps a reference cycle (duty {duty * 100:.1f}%), both off otherwise")
    log(f"noise: filter R {r:.1f} ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF from the netlist; s-domain loop "
        f"bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB")
    for node, isf in isfs.items():
        log(f"noise: ISF of node {node} from {KICKS} kicks of {KICK_SHARE * 100:.0f}% of qmax ({qmax * 1e15:.1f} fC, "
            f"the tail charge a cycle over six nodes): Gamma_rms {isf['gamma_rms']:.3f}, Gamma_dc "
            f"{isf['gamma_dc']:.4f}, fit residual {isf['residual'] * 1e15:.1f} fs, free-running period drift "
            f"{isf['drift'] * 1e15:.1f} fs over the record, twice-charge kick off the fit by "
            f"{isf['linearity'] * 100:.1f}% of the peak")
    log(f"noise: ring white {white:.3e} rad^2/s, flicker {flicker:.3e} rad^2/s^2 (node sums, cyclostationary, "
        f"each node with its own stage's ISF)")
    log(f"noise: driven edges from a {RING_EDGE * 1e12:.0f} ps-edge ring stand-in at {swing:.3f} V through the "
        f"output buffer, the divider at {NDIV}, and a {REF_EDGE * 1e12:.0f} ps reference pulse through 50 ohm and "
        f"the kit BUFx2; each edge moves by the noise charge over its window (10% of the swing to the crossing) "
        f"over the drive current at the crossing")
    log_edges(log, edges)
    log(f"noise: the reference source is the architecture's {REFERENCE_DBC:.0f} dBc/Hz, not simulated; the 50 ohm "
        f"source resistor is in reference_buffer")
    for name, value in jitter.items():
        log(f"noise: {name} {value * 1e12:.3f} ps rms, {100 * value ** 2 / total ** 2:.1f}% of the total variance")

    figures = {"jitter_ps": total * 1e12}
    figures.update({f"jitter_{name}_ps": value * 1e12 for name, value in jitter.items()})
    figures.update({"lock_band": band, "lock_vctrl_v": vlock, "lock_f0_ghz": f0 / 1e9, "kvco_ghz_v": kvco / 1e9,
                    "kvr_mhz_ma": kvr / 1e9, "icp_code": code, "icp_ua": icp * 1e6,
                    "loop_bandwidth_mhz": bandwidth / 1e6})
    for node, isf in isfs.items():
        figures.update({f"gamma_rms_{node}": isf["gamma_rms"], f"gamma_dc_{node}": isf["gamma_dc"],
                        f"isf_linearity_{node}_pct": isf["linearity"] * 100,
                        f"isf_drift_{node}_fs": isf["drift"] * 1e15})
    cpu_seconds = usage.children_seconds() - cpu_start
    log(f"noise: {time.time() - started:.0f} s wall, {cpu_seconds:.0f} s CPU of its ngspice runs")
    return figures


def printed_lines(figures):
    """The bench's figure lines; a source without its jitter, or a figure that is not a number, fails."""
    wanted = ["jitter_ps"] + [f"jitter_{source}_ps" for source in SOURCES]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise noise.NoiseError(f"the budget gave no {', '.join(missing)}")
    lines = []
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise noise.NoiseError(f"{name} is {value}")
        lines.append(f"{name} = {float(value):.6g}")
    return lines


def main():
    corner = spice.corner_from_env()
    print(f"wire_rr_ff = {corner['cwire_rr'] * 1e15:.3g}")
    folder = Path(corner["dir"] or ROOT / "build" / "noise" / corner["name"])
    lines = printed_lines(budget(corner, folder, log))
    log("noise: jitter_ps and jitter_*_ps are model estimates from the ring's simulated impulse sensitivity and "
        ".noise device noise at frozen points, shaped by the loop at the bench's own lock point, not a measured "
        "jitter")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (spice.SimulationError, noise.NoiseError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
    usage.report()
    sys.exit(code)
