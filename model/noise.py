"""Phase-noise budget of the loop: each source's density, shaped by the fitted loop and integrated into jitter."""

import math

import numpy as np

BAND = (10e3, 100e6)  # integration band of the jitter row, Hz
BOLTZMANN = 1.380649e-23
GENERATORS = {"1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal", "shot"}


class NoiseError(ValueError):
    pass


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise NoiseError(f"{name} = {value} is not a positive number")
    return value


def _finite(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.size < minimum or not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds fewer than {minimum} values or a value that is not finite")
    return array


# INTEGRATION

def offset_grid(points=400):
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)


def jitter_seconds(offsets, ssb_dbc, f0, band=BAND):
    """RMS jitter from single-sideband phase noise L(f) in dBc/Hz over band.

    sigma = sqrt(2 * integral of L) / (2 pi f0); L is taken as a power law between points.
    """
    offsets = _finite("offsets", offsets, 2)
    level = 10 ** (_finite("phase noise", ssb_dbc, 2) / 10)
    f0 = _positive("f0", f0)
    if offsets.size != level.size or np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets must rise and match the phase noise in length")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"phase noise covers {offsets[0]:g} to {offsets[-1]:g} Hz, not the band")
    inside = (offsets >= band[0] * (1 - 1e-9)) & (offsets <= band[1] * (1 + 1e-9))
    f, s = offsets[inside], level[inside]
    area = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1) if s1 > 0 and s2 > 0 else None
        if slope is None:
            area += 0.5 * (s1 + s2) * (f2 - f1)
        elif abs(slope + 1) < 1e-9:
            area += s1 * f1 * math.log(f2 / f1)
        else:
            area += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * area) / (2 * math.pi * f0)


def rss(values):
    return math.sqrt(sum(float(v) ** 2 for v in values))


def to_dbc(phase_psd):
    """L(f) in dBc/Hz from the single-sided phase PSD in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float) / 2, 1e-300))


# LOOP

def loop_gain(frequencies, icp, kvco, ndiv, r, c1, c2, vr_pole, latency):
    """Open-loop gain of the type-II loop, the equations of the model's linear_loop."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    poles = 1 / (1 + s / (2 * np.pi * vr_pole))
    delay = np.exp(-s * latency)
    return icp * kvco * impedance * poles * delay / (ndiv * s)


def filter_transfer(frequencies, r, c1, c2):
    """vctrl over a noise voltage in series with the filter resistor, the pump open."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    z1 = r + 1 / (s * c1)
    z2 = 1 / (s * c2)
    return z2 / (z1 + z2)


def shaped(frequencies, open_loop, source):
    """|output phase over source|^2 for a source of kind vco (high-pass), input (low-pass, times N^2 later)."""
    gain = np.asarray(open_loop)
    if source == "vco":
        return np.abs(1 / (1 + gain)) ** 2
    if source == "input":
        return np.abs(gain / (1 + gain)) ** 2
    raise NoiseError(f"unknown source kind {source!r}")


# NOISE SPECTRA

def white_flicker(frequencies, density):
    """White level W and flicker coefficient K of S(f) = W + K/f, by least squares in relative error."""
    f = _finite("frequencies", frequencies, 2)
    s = _finite("density", density, 2)
    if f.size != s.size or np.any(f <= 0) or np.any(s < 0):
        raise NoiseError("noise density and frequencies differ in length or are negative")
    if not np.any(s > 0):
        return 0.0, 0.0
    weight = 1 / np.maximum(s, 1e-12 * s.max())
    design = np.column_stack([np.ones_like(f), 1 / f]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, s * weight, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def device_totals(names):
    """Indices of the per-device totals among ngspice's noise vectors (onoise_DEVICE, not its generators)."""
    present = set(names)
    picked = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name in ("onoise_spectrum",):
            continue
        base, _, suffix = name.rpartition("_")
        if suffix in GENERATORS and base in present:
            continue
        picked[name[len("onoise_"):]] = index
    if not picked:
        raise NoiseError("the noise record holds no device contributions")
    return picked


def named_columns(path):
    """Vector names and the finite columns of a wrdata file whose first line names them, frequency first."""
    with open(path) as handle:
        header = handle.readline().split()
    if header[:1] != ["frequency"]:
        raise NoiseError(f"{path}: no vector names in the first line")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise NoiseError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a density is not finite")
    return header, data


def read_noise_record(path):
    """Frequencies and each device's current density into the clamp (A^2/Hz) from a wrdata file with names."""
    header, data = named_columns(path)
    devices = {name: data[:, index] ** 2 for name, index in device_totals(header).items()}
    total = data[:, header.index("onoise_spectrum")] ** 2 if "onoise_spectrum" in header else None
    return data[:, 0], devices, total


# IMPULSE SENSITIVITY

def kick_shifts(edges, kicks, settle, width=0.0):
    """Edge delay (s) caused by each kick, the free-running period and its drift, by one least-squares fit.

    edges are the times of one node's rising crossings; kicks are the centres of
    kicks of the given width. Edges within settle after a kick are left out, since
    the amplitude is still recovering there. Positive delays mean later edges. The
    period may drift linearly over the record. It returns the delays, the period at
    the middle of the record, its change from the first edge to the last, and the
    largest residual.
    """
    edges = _finite("edges", edges, 8)
    kicks = _finite("kicks", kicks, 1)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kicks must rise")
    period0 = float(np.median(np.diff(edges)))
    count = np.round((edges - edges[0]) / period0)
    if np.any(np.diff(count) != 1):
        raise NoiseError("a ring edge is missing or doubled")
    # A kick starts half its width before its centre, so an edge inside the kick is
    # already moved by it and is left out with the recovering ones.
    keep = np.ones(edges.size, bool)
    for kick in kicks:
        keep &= ~((edges > kick - 0.5 * width) & (edges <= kick + settle))
    half = 0.5 * count[-1]
    x = (count - half) / half
    design = [np.ones(edges.size), x, x ** 2]
    for kick in kicks:
        design.append((edges > kick + settle).astype(float))
    design = np.column_stack(design)[keep]
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise NoiseError("kicks too close together or at the end of the record to be told apart")
    solution, *_ = np.linalg.lstsq(design, edges[keep], rcond=None)
    residual = edges[keep] - design @ solution
    period = float(solution[1]) / half
    drift = 4 * float(solution[2]) / half
    return solution[3:], period, drift, float(np.max(np.abs(residual)))


def kick_phases(edges, kicks, period):
    """Phase (rad, 0 to 2 pi) of each kick after the last rising edge of the kicked node before it."""
    edges = _finite("edges", edges, 2)
    phases = []
    for kick in np.atleast_1d(kicks):
        before = edges[edges <= kick]
        if before.size == 0:
            raise NoiseError(f"no edge before the kick at {kick:g} s")
        phases.append(2 * math.pi * (((kick - before[-1]) / period) % 1.0))
    return np.array(phases)


def isf_samples(shifts, period, charge):
    """Phase step per unit charge (rad/C) of each kick; a later edge is a phase loss."""
    return -2 * math.pi * np.asarray(shifts, dtype=float) / _positive("period", period) / _positive("charge", charge)


def fourier_fit(phases, values, order=6):
    """Coefficients of a Fourier series through the samples: [a0, a1, b1, a2, b2, ...]."""
    x = _finite("phases", phases, 2 * order + 2)
    y = _finite("values", values, 2 * order + 2)
    columns = [np.ones_like(x)]
    for n in range(1, order + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
    return coefficients


def fourier_eval(coefficients, x):
    x = np.asarray(x, dtype=float)
    value = np.full_like(x, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * n - 1] * np.cos(n * x) + coefficients[2 * n] * np.sin(n * x)
    return value


def isf_figures(coefficients, qmax):
    """Gamma_rms and Gamma_dc of the fitted sensitivity (rad/C) normalised to qmax."""
    grid = np.linspace(0, 2 * math.pi, 2048, endpoint=False)
    gamma = fourier_eval(coefficients, grid) * _positive("qmax", qmax)
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# SOURCES

def ring_node_psd(offsets, sensitivity, devices):
    """Phase PSD (rad^2/Hz) of one node: the cyclostationary rule per independent device.

    sensitivity holds the node's phase step per charge (rad/C) at each frozen point of
    the cycle. devices maps a device to its (white, flicker) pair of arrays over those
    points, in A^2/Hz and A^2. White noise takes the mean of sensitivity^2 times the
    white level, flicker the square of the mean of sensitivity times its amplitude.
    """
    h = _finite("sensitivity", sensitivity, 2)
    white_sum, flicker_sum = 0.0, 0.0
    for name, (white, flicker) in devices.items():
        white, flicker = np.asarray(white, float), np.asarray(flicker, float)
        if white.shape != h.shape or flicker.shape != h.shape:
            raise NoiseError(f"{name} has {white.size} points for {h.size} sensitivities")
        white_sum += float(np.mean(h ** 2 * white))
        flicker_sum += float(np.mean(h * np.sqrt(flicker))) ** 2
    f = np.asarray(offsets, float)
    return (white_sum + flicker_sum / f) / (2 * math.pi * f) ** 2, white_sum, flicker_sum


def frequency_noise_psd(offsets, gain, frequencies, current_psd):
    """Phase PSD of a frequency modulated by a noise current: gain (Hz/A), current PSD (A^2/Hz) on a grid."""
    f = np.asarray(offsets, float)
    current = np.exp(np.interp(np.log(f), np.log(frequencies), np.log(np.maximum(current_psd, 1e-300))))
    return gain ** 2 * current / f ** 2


def pump_input_psd(current_psd, icp):
    """Input-referred phase PSD (rad^2/Hz) of the pump's output noise current."""
    return np.asarray(current_psd, float) * (2 * math.pi / _positive("icp", icp)) ** 2


def shunt_noise(resistance, temperature_c):
    """Current density (A^2/Hz) of a resistor's thermal noise."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / _positive("resistance", resistance)


def resistor_psd(offsets, r, c1, c2, kvco, temperature_c):
    """Open-loop VCO phase PSD from 4kTR through the filter, rad^2/Hz."""
    f = np.asarray(offsets, float)
    voltage = 4 * BOLTZMANN * (temperature_c + 273.15) * r
    return voltage * np.abs(filter_transfer(f, r, c1, c2)) ** 2 * (kvco / f) ** 2



# EDGES OF DRIVEN STAGES

def crossings(time, wave, level):
    """Times and directions (+1 rising, -1 falling) of the crossings of level, interpolated."""
    t = _finite("time", time, 2)
    v = _finite("wave", wave, 2)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise NoiseError("time must rise and match the wave in length")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, np.where(above[index + 1], 1, -1)


def chain_edges(time, waves, chain, anchor, after, longest):
    """Crossing time and direction of every node of a causal chain of stages.

    waves maps each node to its voltage. The anchor node's first rising crossing
    after the given time fixes the edge. A later node takes its first crossing after
    the node before it, an earlier one its last crossing before the node after it,
    and no step may take longer than longest seconds.
    """
    if anchor not in chain:
        raise NoiseError(f"the anchor {anchor} is not in the chain")
    found = {}
    for node in chain:
        wave = np.asarray(waves[node], float)
        low, high = float(np.min(wave)), float(np.max(wave))
        if high - low <= 0:
            raise NoiseError(f"{node} does not move")
        found[node] = crossings(time, wave, 0.5 * (low + high))
    times, directions = found[anchor]
    rising = np.nonzero((times > after) & (directions > 0))[0]
    if rising.size == 0:
        raise NoiseError(f"{anchor} has no rising edge after {after:g} s")
    edges = {anchor: (float(times[rising[0]]), 1)}
    position = chain.index(anchor)
    for previous, node in zip(chain[position:], chain[position + 1:]):
        times, directions = found[node]
        later = np.nonzero(times > edges[previous][0])[0]
        if later.size == 0:
            raise NoiseError(f"{node} does not switch after {previous}")
        edges[node] = (float(times[later[0]]), int(directions[later[0]]))
    for following, node in zip(chain[position::-1], chain[position - 1::-1] if position else []):
        times, directions = found[node]
        earlier = np.nonzero(times < edges[following][0])[0]
        if earlier.size == 0:
            raise NoiseError(f"{node} does not switch before {following}")
        edges[node] = (float(times[earlier[-1]]), int(directions[earlier[-1]]))
    ordered = [edges[node][0] for node in chain]
    steps = np.diff(ordered)
    if np.any(steps <= 0) or np.any(steps > longest):
        raise NoiseError("the chain's edges are out of order or too far apart: "
                         + ", ".join(f"{node} {edges[node][0] * 1e12:.1f} ps" for node in chain))
    return edges


def edge_window(time, wave, at, direction, share=0.1):
    """Time (s) from the last pass of a node through share of its swing to its crossing at the given time."""
    t = np.asarray(time, float)
    v = np.asarray(wave, float)
    low, high = float(np.min(v)), float(np.max(v))
    level = low + share * (high - low) if direction > 0 else high - share * (high - low)
    times, directions = crossings(t, v, level)
    before = times[(times < at) & (directions == direction)]
    if before.size == 0:
        raise NoiseError(f"no start of the edge before {at:g} s")
    return float(at - before[-1])


def edge_slope(time, wave, at):
    """dV/dt (V/s) of the wave at the given time, from the samples around it."""
    t = np.asarray(time, float)
    v = np.asarray(wave, float)
    index = int(np.searchsorted(t, at))
    if not 0 < index < t.size:
        raise NoiseError(f"{at:g} s is outside the record")
    return float((v[index] - v[index - 1]) / (t[index] - t[index - 1]))


def edge_timing_psd(offsets, fref, white, flicker, window, current, memory=None):
    """Timing PSD (s^2/Hz) of one switching node, sampled once a reference cycle.

    The noise current of the devices on the node, white W (A^2/Hz) plus K/f, builds
    a charge over the edge's window that moves the crossing by that charge over the
    drive current. The white part is independent from edge to edge, so its variance
    W window / 2 spreads over 0 to fref/2, and the flicker part moves every edge alike.
    A node driven through a resistor keeps its white charge only for memory (R C / 2)
    when that is shorter than the window.
    """
    f = np.asarray(offsets, float)
    window = _positive("window", window)
    white_window = window if memory is None else min(window, _positive("memory", memory))
    current = _positive("current", abs(current))
    fref = _positive("fref", fref)
    return (white * white_window / fref + window ** 2 * flicker / f) / current ** 2


def read_total_record(path):
    """Frequencies and the total current density into the clamp (A^2/Hz) from a wrdata file with names."""
    header, data = named_columns(path)
    if "onoise_spectrum" not in header:
        raise NoiseError(f"{path}: no onoise_spectrum in the first line")
    return data[:, 0], data[:, header.index("onoise_spectrum")] ** 2


def timing_to_input_phase(timing_psd, fref):
    """Phase PSD (rad^2/Hz) at the reference input of a timing PSD at the detector."""
    return np.asarray(timing_psd, float) * (2 * math.pi * _positive("fref", fref)) ** 2
