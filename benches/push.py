"""Supply pushing of ring and replica after the calibration's trim, over three mismatch seeds,
and at a held trim once temperature and supply have moved after the calibration."""

import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import measure, spice, usage  # noqa: E402

CELLS = ["ring", "replica", "inject", "bias"]
MISMATCHED = ("ring", "replica", "inject")
COLUMNS = ["v(outp)", "v(vr)", "v(vddo)", "@n.xrep.n0[gm]", "@n.xrep.n0[gds]"]
SEEDS = (1, 2, 3)
SIGMA = 0.015             # V, threshold offset of one fin
WORKERS = 2               # ngspice runs at once, beside signoff's own jobs
BITS = 5
TOP_CODE = 2 ** BITS - 1
START_CODE = 16           # trim code before calibration
BAND_TARGET = 4.0e9

# The deck starts every open band cap at its node's level, so the ring settles within
# 1.5 ns of the start at every corner.
START = 1.5e-9            # start-up before the first window
WINDOW = 3.0e-9           # counting window of a rail step
SETTLE = 1.0e-9           # from the ripple's start to the sine window
# A trial decides on a delta of 0.5 MHz or more, and a window this short carries some
# 15 kHz of ripple from the step grid.
TRIAL_WINDOW = 1.0e-9
# The injector's sink gate charges from its 10 uA diode and the rail takes about 3 ns
# to reach its step; the controller's windows are microseconds long, so the bench waits
# that out before counting. Switched off, the rail is back within 2.5 ns at ss.
INJECT_SETTLE = 3.5e-9    # after the injector switches on
RELEASE_SETTLE = 2.5e-9   # after the injector switches off
STEP_SETTLE = 2.0e-9      # after the rail step
STEP = 0.010              # V on the rail source
RIPPLE = 0.005            # V amplitude, 10 mVpp
RIPPLE_FREQUENCY = 20e6
RIPPLE_PERIODS = 2
# A band run is only compared with the target. From 1.0 ns on the ring reads within 0.003%
# of its settled frequency, while the bands just under the target sit 0.4% or more below it.
# The window holds two rising edges of band 16 at ss, which runs near 2.4 GHz.
BAND_START = 1.0e-9
BAND_WINDOW = 1.0e-9
TAIL = 13e-12             # keeps the last window inside the record
# Cycle frequencies sit at cycle midpoints, so a record of them ends half a cycle
# before the run does. A run read by its cycles goes on two cycles past its last window.
CYCLE_TAIL = 0.5e-9

# HELD TRIM
# The controller calibrates at start-up and keeps band and code through lock, ramps and
# standby, so the code picked at one temperature and supply runs at any other in the
# range. The calibration runs at each corner of -20 to 110 C and 0.665 to 0.735 V, on
# the corner's process without mismatch, and the kept band and code are read with a
# rising 10 mV step at each of the other three.
HELD_TEMPS = (-20.0, 110.0)
HELD_VDDS = (0.665, 0.735)

# STEP LIMIT
# Each run's step holds 50 steps a cycle of its own ring, taken from an earlier run of the
# seed at the same or a lower code, since a higher code slows the ring. The allowance
# covers the rail step, the sine and the injector, which move the ring off that reading.
CYCLE_STEPS = 50
RING_ALLOWANCE = 1.02
FIRST_STEP = 3.7e-12      # band runs and the code-0 run, before any ring of the seed is known
TOP_STEP = 1.0 / (CYCLE_STEPS * BAND_TARGET * RING_ALLOWANCE)   # a ring slower than the target


# CALIBRATION RULE

def three_window_delta(f_off1, f_on, f_off2):
    """Injector-on frequency less the mean of the two off windows, which cancels a linear drift."""
    for name, value in (("f_off1", f_off1), ("f_on", f_on), ("f_off2", f_off2)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is not a positive frequency: {value!r}")
    return f_on - 0.5 * (f_off1 + f_off2)


def calibrate(delta_at, bits=BITS):
    """Five-step sign search of the trim code; returns code, cal_fail and the trials.

    The injector lowers the rail. When f falls with it (delta < 0) G is too small and the
    bit is kept. A search ending at the top with its last decision pointing up fails; one
    ending at 0 counts code 0 once more and fails only if G is still too large there.
    """
    code, trials, kept = 0, [], False
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        delta = delta_at(trial)
        trials.append((trial, delta))
        kept = delta < 0
        if kept:
            code = trial
    top = 2 ** bits - 1
    cal_fail = int(code == top and kept)
    if code == 0:
        delta = delta_at(0)
        trials.append((0, delta))
        cal_fail = int(delta > 0)
    return code, cal_fail, trials


def code_step(codes, deltas, rail_steps):
    """Slope of the trials' pushing against code in GHz/V a code, from each trial's own rail step.

    The slope is negative when a higher code raises G, as it must.
    """
    codes = np.asarray(codes, dtype=float)
    deltas = np.asarray(deltas, dtype=float)
    rail_steps = np.asarray(rail_steps, dtype=float)
    if not codes.shape == deltas.shape == rail_steps.shape or codes.ndim != 1:
        raise ValueError("codes, deltas and rail steps must be equal-length lists")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(deltas)) and np.all(np.isfinite(rail_steps))):
        raise ValueError("a trial holds a non-finite value")
    if np.unique(codes).size < 2:
        raise ValueError("the trials cover fewer than two codes")
    if np.any(np.abs(rail_steps) < 1e-4):
        raise ValueError(f"the injector moved the rail by less than 0.1 mV in a trial: {rail_steps}")
    pushing = deltas / rail_steps
    return float(np.polyfit(codes, pushing, 1)[0]) / 1e9


def off_grid(stop, step):
    """stop moved later, by at most a step, to half way between two whole numbers of steps.

    A run that ends on a whole number of maximum steps aborts on its last, rounding-sized step.
    """
    if not (stop > 0 and step > 0):
        raise ValueError(f"stop {stop!r} and step {step!r} must be positive")
    steps = math.floor(stop / step)
    return (steps + (0.5 if steps + 0.5 >= stop / step else 1.5)) * step


def cycle_step(frequency, steps=CYCLE_STEPS, allowance=RING_ALLOWANCE, top=TOP_STEP):
    """Step limit that keeps steps a cycle on a ring up to allowance above frequency, at most top."""
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"ring frequency {frequency!r} is not a positive frequency")
    return min(top, 1.0 / (steps * frequency * allowance))


def ring_bound(known, code):
    """Known ring frequency at the highest code not above code, which no lower code outruns."""
    below = [known_code for known_code in known if known_code <= code]
    if not below:
        raise ValueError(f"no ring frequency is known at or below code {code}")
    return known[max(below)]


def needs_code_zero(known, code):
    """Whether only the code-0 ring, not yet known, can bound the step of a run at code."""
    return not any(0 < known_code <= code for known_code in known)


def check_cycles(frequencies, step, steps=CYCLE_STEPS):
    """Refuse a run whose ring ran faster than its step limit allows."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("no finite ring frequency to check against the step limit")
    fastest = float(np.max(frequencies))
    if fastest * step * steps > 1.0:
        raise ValueError(f"ring at {fastest / 1e9:.4g} GHz has {1 / (fastest * step):.3g} steps a cycle, "
                         f"fewer than {steps}")


def band_search(frequency_at, target, bits=BITS):
    """Highest band whose frequency does not pass target, by successive approximation."""
    band = 0
    for bit in reversed(range(bits)):
        trial = band | (1 << bit)
        if frequency_at(trial) <= target:
            band = trial
    return band


def band_walk(frequency_at, target, start, bits=BITS):
    """Highest band whose frequency does not pass target, walking one band at a time from start.

    On a ring that speeds up with band it finds what band_search finds, and like it never
    runs band 0. From a neighbouring seed's answer it takes two or three runs in place of five.
    """
    top = 2 ** bits - 1
    if not (isinstance(start, int) and 0 <= start <= top):
        raise ValueError(f"start band {start!r} is not a band from 0 to {top}")
    band = max(start, 1)
    if frequency_at(band) <= target:
        while band < top and frequency_at(band + 1) <= target:
            band += 1
        return band
    while band > 1:
        band -= 1
        if frequency_at(band) <= target:
            return band
    return 0


# RESPONSES

def sine_response(t_freq, freq, t_rail, rail, frequency, start, stop):
    """Complex frequency response to the rail ripple in Hz/V, phase taken from the rail itself."""
    f_in, f_quad = measure.tone(t_freq, freq, frequency, start, stop)
    v_in, v_quad = measure.tone(t_rail, rail, frequency, start, stop)
    rail_phasor = complex(v_in, -v_quad)
    if abs(rail_phasor) < 1e-6:
        raise ValueError(f"rail ripple of {abs(rail_phasor)} V at the tone frequency is too small to read")
    return complex(f_in, -f_quad) / rail_phasor


def step_pushing(t_freq, freq, t_rail, rail, t_step, settle, window):
    """Settled frequency change over settled rail change, GHz/V."""
    delta_f = measure.step_response(t_freq, freq, t_step, settle, window)
    delta_v = measure.step_response(t_rail, rail, t_step, settle, window)
    if abs(delta_v) < 1e-4:
        raise ValueError(f"rail moved only {delta_v} V at the step")
    return measure.pushing_ghz_per_v(delta_f, delta_v)


# NETLIST WITH MISMATCH

def block_text(corner):
    if corner.get("netlist"):
        return Path(corner["netlist"]).read_text()
    return "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)


def with_mismatch(text, seed, sigma=SIGMA, blocks=MISMATCHED):
    """Block netlist with a delvtrand drawn for every device of the named blocks, in netlist order.

    sigma holds for one fin, so a device of n fins in all draws sigma/sqrt(n), as on the
    pump bench.
    """
    rng = np.random.default_rng(seed)
    out, inside, count = [], None, 0
    for line in text.splitlines():
        head = line.split()
        keyword = head[0].lower() if head else ""
        if keyword == ".subckt":
            inside = head[1].lower()
        elif keyword == ".ends":
            inside = None
        elif inside in blocks and keyword.startswith("n"):
            code = line.split("$")[0].rstrip()
            if "delvtrand" in code.lower():
                raise ValueError(f"device already carries a delvtrand: {line}")
            line = f"{code} delvtrand={rng.normal(0.0, sigma / math.sqrt(spice.device_fins(code))):.6g}"
            count += 1
        out.append(line)
    if count == 0:
        raise ValueError("no device of the mismatched blocks was found")
    return "\n".join(out) + "\n", count


# RUNS

# Every seed's runs share the workers, so a seed waiting on its next decision leaves its
# slot to another seed.
SLOTS = threading.BoundedSemaphore(WORKERS)


def held_tag(temp, vdd):
    """cold or hot, low or high: which end of the range each of temperature and supply is at."""
    if temp not in HELD_TEMPS or vdd not in HELD_VDDS:
        raise ValueError(f"{temp} C and {vdd} V is not a corner of the held-trim range")
    return f"{('cold', 'hot')[HELD_TEMPS.index(temp)]}_{('low', 'high')[HELD_VDDS.index(vdd)]}"


class Seed:
    """One netlist of the blocks at one temperature and supply: a mismatch seed, or the
    blocks as drawn (seed None) at a held-trim point."""

    def __init__(self, deck, corner, folder, seed, temp=None, vdd=None):
        self.seed = seed
        if seed is None:
            if temp is None or vdd is None:
                raise ValueError("a run without mismatch is a held-trim point and needs its temperature and supply")
            self.folder = (Path(folder) / held_tag(temp, vdd)).resolve()
            text = block_text(corner)
            deck = spice.with_temperature(deck, temp)
            corner = dict(corner, vdd=vdd, temp=temp)
        else:
            self.folder = (Path(folder) / f"seed{seed}").resolve()
            text, self.devices = with_mismatch(block_text(corner), seed)
        self.deck = deck
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist = self.folder / "blocks.sp"
        netlist.write_text(text)
        self.corner = dict(corner, netlist=str(netlist))
        self.vdd = corner["vdd"]
        self.band = None
        self.untrimmed = None     # code-0 step run, beside the calibration
        self.rail_steps = []
        self.band_frequencies = {}
        self.rings = {}           # code: ring frequency at the picked band, injector off
        self.steps = {}           # run: step limit

    def simulate(self, name, params, step):
        params = {key: f"{value:.6g}" if isinstance(value, float) else str(value) for key, value in params.items()}
        params["maxstep"] = f"{step:.6g}"
        where = self.folder / name
        text = spice.compose(self.deck, self.corner, CELLS, ROOT, where, params=params)
        with SLOTS:
            spice.run(text, where, name="push")
        self.steps[name] = step
        return spice.read_wrdata(where / "push.dat", COLUMNS)

    @staticmethod
    def frequency(data, start, stop):
        time = data["time"]
        inside = (time >= start) & (time <= stop)
        level = 0.5 * float(np.mean(data["v(vr)"][inside]))
        return measure.frequency(time, data["v(outp)"], level, start, stop)

    @staticmethod
    def cycles(data):
        time = data["time"]
        level = 0.5 * float(np.mean(data["v(vr)"][time > START]))
        return measure.cycle_frequency(time, data["v(outp)"], level)

    @staticmethod
    def mean(data, column, start, stop):
        inside = (data["time"] >= start) & (data["time"] <= stop)
        if not np.any(inside):
            raise ValueError(f"no samples of {column} between {start} and {stop}")
        return float(np.mean(data[column][inside]))

    @staticmethod
    def cycles_between(t_cycle, f_cycle, start, stop):
        inside = (t_cycle >= start) & (t_cycle <= stop)
        if not np.any(inside):
            raise ValueError(f"no whole cycle between {start} and {stop}")
        return f_cycle[inside]

    def short_ring(self, name, band, code):
        """Ring frequency from a short run at band and code, injector off."""
        stop = BAND_START + BAND_WINDOW
        data = self.simulate(name, {
            "band": band, "code": code, "tstop": off_grid(stop + TAIL, FIRST_STEP)}, FIRST_STEP)
        return self.frequency(data, BAND_START, stop)

    def band_frequency(self, band):
        frequency = self.short_ring(f"band{band:02d}", band, START_CODE)
        self.band_frequencies[band] = frequency
        return frequency

    def ring_at(self, code):
        """Ring frequency at the picked band and code, injector off, from a short run."""
        frequency = self.short_ring(f"ring{code:02d}", self.band, code)
        self.rings.setdefault(code, frequency)
        return frequency

    def delta(self, code):
        if needs_code_zero(dict(self.rings), code):
            self.untrimmed.result()
        step = cycle_step(ring_bound(dict(self.rings), code))
        on = START + TRIAL_WINDOW
        off = on + INJECT_SETTLE + TRIAL_WINDOW
        stop = off + RELEASE_SETTLE + TRIAL_WINDOW
        data = self.simulate(f"trim{code:02d}", {
            "band": self.band, "code": code, "ton": on, "toff": off, "tstop": off_grid(stop + TAIL, step)}, step)
        f_off1 = self.frequency(data, START, on)
        f_on = self.frequency(data, on + INJECT_SETTLE, off)
        f_off2 = self.frequency(data, off + RELEASE_SETTLE, stop)
        check_cycles([f_off1, f_on, f_off2], step)
        self.rings.setdefault(code, f_off1)
        self.rail_steps.append(three_window_delta(
            self.mean(data, "v(vddo)", START, on), self.mean(data, "v(vddo)", on + INJECT_SETTLE, off),
            self.mean(data, "v(vddo)", off + RELEASE_SETTLE, stop)))
        return three_window_delta(f_off1, f_on, f_off2)

    def step(self, code, tag, size=STEP, headroom=True):
        step = cycle_step(self.rings[code]) if code in self.rings else FIRST_STEP
        t_step = START + WINDOW
        inject_on = t_step + STEP_SETTLE + WINDOW
        # The injector switches on at the end of the step window in every run, since the
        # window's last cycles reach past it. A run that does not read the headroom stops
        # two cycles later.
        on_end = inject_on + INJECT_SETTLE + WINDOW / 3
        # a slow ring's two cycles take longer than CYCLE_TAIL
        tail = max(CYCLE_TAIL, 2.0 / self.rings[code]) if code in self.rings else CYCLE_TAIL
        stop = on_end + TAIL if headroom else inject_on + tail
        data = self.simulate(f"step{tag}", {
            "band": self.band, "code": code, "tstep": t_step, "dstep": size,
            "ton": inject_on, "toff": 1.0, "tstop": off_grid(stop, step)}, step)
        t_cycle, f_cycle = self.cycles(data)
        check_cycles(self.cycles_between(t_cycle, f_cycle, t_step - WINDOW, inject_on), step)
        self.rings.setdefault(code, self.frequency(data, t_step - WINDOW, t_step))
        pushing = step_pushing(t_cycle, f_cycle, data["time"], data["v(vddo)"], t_step, STEP_SETTLE, WINDOW)
        if not headroom:
            return pushing

        gm = self.mean(data, "@n.xrep.n0[gm]", START, t_step)
        gds = self.mean(data, "@n.xrep.n0[gds]", START, t_step)
        vsd_on = (self.mean(data, "v(vddo)", inject_on + INJECT_SETTLE, on_end)
                  - self.mean(data, "v(vr)", inject_on + INJECT_SETTLE, on_end))
        vr = self.mean(data, "v(vr)", START, t_step)
        return pushing, 1 + gds / gm, vsd_on, vr

    def sine(self, code):
        step = cycle_step(self.rings[code])
        start = START
        stop = start + RIPPLE_PERIODS / RIPPLE_FREQUENCY
        data = self.simulate("sine", {
            "band": self.band, "code": code, "ripple": RIPPLE, "fripple": RIPPLE_FREQUENCY,
            "tsine": start - SETTLE, "tstop": off_grid(stop + CYCLE_TAIL, step)}, step)
        t_cycle, f_cycle = self.cycles(data)
        check_cycles(self.cycles_between(t_cycle, f_cycle, start, stop), step)
        return sine_response(t_cycle, f_cycle, data["time"], data["v(vddo)"], RIPPLE_FREQUENCY, start, stop)

    def search_band(self, start=None):
        if start is None:
            self.band = band_search(self.band_frequency, BAND_TARGET)
        else:
            self.band = band_walk(self.band_frequency, BAND_TARGET, start)
        if self.band in self.band_frequencies:
            self.rings[START_CODE] = self.band_frequencies[self.band]

    def measure_all(self, start=None):
        if self.band is None:
            self.search_band(start)

        # The code-0 ring is the seed's fastest, so it bounds the step of every trial with
        # no other ring known at or below its code. The untrimmed run goes beside the
        # calibration, whose trials wait for it only when they need that bound.
        self.rail_steps = []
        with ThreadPoolExecutor(max_workers=1) as side:
            self.untrimmed = side.submit(self.step, 0, "untrimmed", headroom=False)
            code, cal_fail, trials = calibrate(self.delta)
            untrimmed = self.untrimmed.result()
        if len(self.rail_steps) != len(trials):
            raise ValueError(f"{len(self.rail_steps)} rail steps for {len(trials)} calibration trials")
        slope = code_step([trial for trial, _ in trials], [delta for _, delta in trials], self.rail_steps)

        # the calibration lowers the rail, so the rail is stepped both ways
        with ThreadPoolExecutor(max_workers=3) as runs:
            sine = runs.submit(self.sine, code)
            rising = runs.submit(self.step, code, "rising")
            falling = runs.submit(self.step, code, "falling", -STEP, headroom=False)
            response = sine.result()
            rising, gds_gm, vsd_on, vr = rising.result()
            falling = falling.result()
        step = measure.worst([rising, falling])
        return {
            "band": self.band, "code": code, "cal_fail": cal_fail, "trials": trials,
            "step_ghz_v": step, "step_rising_ghz_v": rising, "step_falling_ghz_v": falling,
            "untrimmed_ghz_v": untrimmed,
            "sine_ghz_v": abs(response) / 1e9, "sine_i_ghz_v": response.real / 1e9,
            "sine_q_ghz_v": response.imag / 1e9, "gds_gm_m0": gds_gm,
            "m0_vsd_inject_v": vsd_on, "vr_v": vr,
            "code_slope_ghz_v": slope, "inject_step_v": float(np.mean(self.rail_steps)),
            "sine_step_ps": self.steps["sine"] * 1e12,
        }


class HeldPoint:
    """The calibration at one corner of the temperature and supply range, on the blocks as drawn."""

    def __init__(self, deck, corner, folder, temp, vdd):
        self.deck, self.corner, self.folder = deck, corner, Path(folder)
        self.temp, self.vdd = temp, vdd
        self.cal = Seed(deck, corner, self.folder, None, temp, vdd)

    def calibrate(self, start):
        cal = self.cal
        cal.search_band(start)
        # the code-0 ring bounds the step of the low trials, as on a seed
        with ThreadPoolExecutor(max_workers=1) as side:
            cal.untrimmed = side.submit(cal.ring_at, 0)
            self.code, self.cal_fail, self.trials = calibrate(cal.delta)
            cal.untrimmed.result()
        return self

    def read(self, temp, vdd):
        """Rising-step pushing with this point's band and code, at another temperature and supply."""
        reader = Seed(self.deck, self.corner, self.folder / f"from_{held_tag(self.temp, self.vdd)}", None, temp, vdd)
        reader.band = self.band
        # the ring there bounds the step of the read
        reader.ring_at(self.code)
        return reader.step(self.code, "held", headroom=False)

    @property
    def band(self):
        return self.cal.band


def held_points():
    return [(temp, vdd) for temp in HELD_TEMPS for vdd in HELD_VDDS]


def held_trim(deck, corner, folder, start):
    """Each point's calibration, then its band and code read at each of the other points."""
    points = [HeldPoint(deck, corner, Path(folder) / "held", temp, vdd) for temp, vdd in held_points()]
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        calibrated = list(pool.map(lambda point: point.calibrate(start), points))
        reads = [(point, (temp, vdd)) for point in calibrated for temp, vdd in held_points()
                 if (temp, vdd) != (point.temp, point.vdd)]
        pushing = list(pool.map(lambda read: read[0].read(*read[1]), reads))
    rows = []
    for (point, (temp, vdd)), value in zip(reads, pushing):
        rows.append({"cal": held_tag(point.temp, point.vdd), "run": held_tag(temp, vdd),
                     "band": point.band, "code": point.code, "cal_fail": point.cal_fail, "step_ghz_v": value})
    return rows


def held_summary(rows):
    """Worst held-trim pushing by size, with its sign, and any failed calibration among the points."""
    if len(rows) != len(held_points()) * (len(held_points()) - 1):
        raise ValueError(f"{len(rows)} held-trim reads, not one from each point to each other point")
    worst = max(rows, key=lambda row: abs(row["step_ghz_v"]))
    return {"held_step_ghz_v": abs(worst["step_ghz_v"]), "held_step_signed_ghz_v": worst["step_ghz_v"],
            "held_cal_fail": max(row["cal_fail"] for row in rows)}


def summary(results):
    """Worst figures over the seeds; code is that of the seed with the worst trimmed step."""
    if not results:
        raise ValueError("no seed gave results")
    figures = {}
    for name in ("step_ghz_v", "sine_ghz_v", "sine_i_ghz_v", "sine_q_ghz_v", "untrimmed_ghz_v"):
        figures[name] = measure.worst([result[name] for result in results])

    # the rows bound the size of the pushing, whichever its sign
    figures["step_signed_ghz_v"] = figures["step_ghz_v"]
    figures["untrimmed_signed_ghz_v"] = figures["untrimmed_ghz_v"]
    figures["step_ghz_v"] = abs(figures["step_ghz_v"])
    figures["untrimmed_ghz_v"] = abs(figures["untrimmed_ghz_v"])
    figures["gds_gm_m0"] = max(result["gds_gm_m0"] for result in results)
    figures["m0_vsd_inject_v"] = min(result["m0_vsd_inject_v"] for result in results)
    figures["code_step_ghz_v"] = max(abs(result["code_slope_ghz_v"]) for result in results)
    worst_seed = max(results, key=lambda result: abs(result["step_ghz_v"]))
    figures["code"] = worst_seed["code"]
    figures["cal_fail"] = max(result["cal_fail"] for result in results)
    return figures


def main():
    corner = spice.corner_from_env()
    print(f"wire_rr_ff = {corner['cwire_rr'] * 1e15:.3g}")
    folder = Path(corner["dir"] or ROOT / "build" / "push" / corner["name"])
    deck = (ROOT / "benches" / "push.sp").read_text()
    seeds = [Seed(deck, corner, folder, seed) for seed in SEEDS]

    # The other seeds walk from the first seed's band, since mismatch moves it by a band or two,
    # and so do the held-trim points.
    seeds[0].search_band()
    with ThreadPoolExecutor(max_workers=1) as side:
        held = side.submit(held_trim, deck, corner, folder, seeds[0].band)
        with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
            results = list(pool.map(lambda seed: seed.measure_all(seeds[0].band), seeds))
        held = held.result()

    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")
    for name, value in held_summary(held).items():
        print(f"{name} = {value:.6g}")
    for row in held:
        print(f"held_{row['cal']}_to_{row['run']}_band = {row['band']}")
        print(f"held_{row['cal']}_to_{row['run']}_code = {row['code']}")
        print(f"held_{row['cal']}_to_{row['run']}_ghz_v = {row['step_ghz_v']:.6g}")
    for seed, result in zip(SEEDS, results):
        for name in ("band", "code", "cal_fail", "step_rising_ghz_v", "step_falling_ghz_v", "untrimmed_ghz_v", "sine_ghz_v",
                     "sine_i_ghz_v", "sine_q_ghz_v", "gds_gm_m0", "m0_vsd_inject_v", "vr_v", "code_slope_ghz_v",
                     "inject_step_v", "sine_step_ps"):
            print(f"{name}_seed{seed} = {result[name]:.6g}")
        for trial, delta in result["trials"]:
            print(f"trial_seed{seed}_code{trial:02d}_delta_mhz = {delta / 1e6:.6g}")
    usage.report()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"push: {error}", file=sys.stderr)
        sys.exit(1)
