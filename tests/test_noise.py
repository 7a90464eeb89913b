import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pesclk.modelfiles import load, load_bench

noise = load("noise")


# INTEGRATION

def test_flat_phase_noise_gives_the_closed_form_jitter():
    offsets = noise.offset_grid()
    level = -120.0
    f0 = 4e9
    bandwidth = noise.BAND[1] - noise.BAND[0]
    expected = math.sqrt(2 * 10 ** (level / 10) * bandwidth) / (2 * math.pi * f0)
    got = noise.jitter_seconds(offsets, np.full(offsets.size, level), f0)
    assert got == pytest.approx(expected, rel=1e-6)


def test_falling_phase_noise_integrates_as_a_power_law():
    offsets = noise.offset_grid(50)
    corner = 1e6
    ssb = -100 - 20 * np.log10(offsets / corner)  # 1/f^2 through -100 dBc/Hz at 1 MHz
    f0 = 4e9
    area = 1e-10 * corner ** 2 * (1 / noise.BAND[0] - 1 / noise.BAND[1])
    assert noise.jitter_seconds(offsets, ssb, f0) == pytest.approx(math.sqrt(2 * area) / (2 * math.pi * f0), rel=1e-6)


def test_integration_refuses_a_short_or_garbled_spectrum():
    offsets = np.logspace(5, 8, 20)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(offsets, np.full(20, -120.0), 4e9)
    offsets = noise.offset_grid(20)
    ssb = np.full(20, -120.0)
    ssb[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(offsets, ssb, 4e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(offsets[::-1], np.full(20, -120.0), 4e9)


def test_sources_add_as_root_sum_square():
    assert noise.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.rss([4.0, 3.0]) == pytest.approx(5.0)


# IMPULSE SENSITIVITY

def synthetic_record(gamma, charge, period=250e-12, kicks=24, spacing=5, start=1e-9):
    """Rising edges of a node that takes a phase step gamma(x) * charge from each kick."""
    times = [start + k * (spacing + 1 / kicks) * period for k in range(kicks)]
    count = int((times[-1] + 8 * period) / period)
    edges = np.arange(count) * period
    for kick in times:
        last = edges[edges <= kick][-1]
        x = 2 * math.pi * ((kick - last) / period)
        edges[edges > kick] += -gamma(x) * charge * period / (2 * math.pi)
    return edges, np.array(times), period


def test_isf_of_a_synthetic_record_is_recovered_with_its_sign_and_size():
    gamma = lambda x: 1e12 * (0.2 + 0.8 * np.sin(x) - 0.3 * np.cos(2 * x))  # noqa: E731
    charge = 3e-15
    edges, kicks, period = synthetic_record(gamma, charge)
    shifts, period_fit, drift, residual = noise.kick_shifts(edges, kicks, 3 * period)
    assert period_fit == pytest.approx(period, rel=1e-9)
    assert residual < 1e-18
    phases = noise.kick_phases(edges, kicks, period_fit)
    samples = noise.isf_samples(shifts, period_fit, charge)
    assert samples == pytest.approx(gamma(phases), rel=1e-6, abs=1e3)
    coefficients = noise.fourier_fit(phases, samples, 4)
    rms, dc = noise.isf_figures(coefficients, 1e-12)
    assert dc == pytest.approx(0.2, rel=1e-3)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.8 ** 2 / 2 + 0.3 ** 2 / 2), rel=1e-3)


def test_a_drifting_period_is_kept_out_of_the_kick_steps():
    period, change, shift = 250e-12, 30e-15, -400e-15
    count = np.arange(140)  # the period rises or falls by change over the record
    kicks = 1.07e-9 + np.arange(24) * (5 + 1 / 24) * period
    for sign in (1, -1):
        moved = count * period + sign * 0.5 * change * count ** 2 / count[-1]
        for kick in kicks:
            moved[moved > kick] += shift
        shifts, period_fit, drift, residual = noise.kick_shifts(moved, kicks, 3 * period)
        assert residual < 1e-18
        assert drift == pytest.approx(sign * change, rel=1e-6)
        assert period_fit == pytest.approx(period + sign * 0.5 * change, rel=1e-9)
        assert shifts == pytest.approx(np.full(24, shift), rel=1e-6)


def test_a_later_edge_is_a_negative_sensitivity():
    edges, kicks, period = synthetic_record(lambda x: -1e12 * np.ones_like(x), 1e-15)
    shifts, _, _, _ = noise.kick_shifts(edges, kicks, 3 * period)
    assert np.all(shifts > 0)
    assert np.all(noise.isf_samples(shifts, period, 1e-15) < 0)


def test_a_missing_edge_fails():
    edges, kicks, period = synthetic_record(lambda x: 1e12 * np.sin(x), 1e-15)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(np.delete(edges, 40), kicks, 3 * period)


# CYCLOSTATIONARY RULE

def test_white_node_noise_follows_the_mean_square_sensitivity():
    offsets = np.array([1e5, 1e6])
    sensitivity = np.array([2e12, 0.0, -2e12, 0.0])
    white = np.array([1e-22, 1e-22, 1e-22, 1e-22])
    psd, w, f = noise.ring_node_psd(offsets, sensitivity, {"n1": (white, np.zeros(4))})
    assert w == pytest.approx(2e24 * 1e-22)
    assert f == 0
    assert psd == pytest.approx(2e24 * 1e-22 / (2 * np.pi * offsets) ** 2)


def test_flicker_takes_the_mean_sensitivity_so_an_odd_one_cancels():
    offsets = np.array([1e5])
    flicker = np.full(4, 1e-16)
    _, _, odd = noise.ring_node_psd(offsets, np.array([1e12, 1e12, -1e12, -1e12]), {"n": (np.zeros(4), flicker)})
    _, _, even = noise.ring_node_psd(offsets, np.array([1e12, 1e12, 1e12, 1e12]), {"n": (np.zeros(4), flicker)})
    assert odd == pytest.approx(0, abs=1e-30)
    assert even == pytest.approx(1e24 * 1e-16)


def test_white_and_flicker_parts_are_read_from_a_spectrum():
    f = np.logspace(4, 8, 5)
    white, flicker = noise.white_flicker(f, 1e-22 + 1e-16 / f)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-16, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.white_flicker(f, np.array([1.0, 2.0]))


# LOOP SHAPING

def test_ring_noise_is_high_passed_and_reference_noise_low_passed():
    f = np.array([1e4, 1e9])
    gain = noise.loop_gain(f, 70e-6, 4.8e9, 16, 2.2e3, 52e-12, 1.2e-12, 1e9, 1e-9)
    vco = noise.shaped(f, gain, "vco")
    reference = noise.shaped(f, gain, "input")
    assert vco[0] < 1e-3 and vco[1] == pytest.approx(1, abs=0.05)
    assert reference[0] == pytest.approx(1, abs=1e-3) and reference[1] < 1e-2
    with pytest.raises(noise.NoiseError):
        noise.shaped(f, gain, "output")


def test_pump_noise_is_referred_by_two_pi_over_icp():
    assert noise.pump_input_psd(1e-22, 70e-6)[()] == pytest.approx(1e-22 * (2 * math.pi / 70e-6) ** 2)


# NOISE RECORDS

def write_record(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_record_takes_device_totals_and_leaves_their_generators(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xring.nsa1_4", "onoise_n.xring.nsa1_4_id",
             "onoise_n.xring.nsa1_4_1overf", "onoise_r1", "onoise_r1_thermal", "onoise_spectrum"]
    rows = [[1e4, 1, 2e-12, 1e-12, 1.7e-12, 1e-12, 1e-12, 3e-12], [1e5, 1, 1e-12, 1e-12, 0, 1e-12, 1e-12, 2e-12]]
    path = tmp_path / "point.dat"
    write_record(path, names, rows)
    frequencies, devices, total = noise.read_noise_record(path)
    assert sorted(devices) == ["n.xring.nsa1_4", "r1"]
    assert devices["n.xring.nsa1_4"] == pytest.approx([4e-24, 1e-24])
    assert frequencies == pytest.approx([1e4, 1e5])


def test_garbled_or_missing_record_fails(tmp_path):
    path = tmp_path / "point.dat"
    write_record(path, ["frequency", "onoise_spectrum"], [[1e4, 1e-12], [1e5]])
    with pytest.raises((noise.NoiseError, ValueError)):
        noise.read_noise_record(path)
    path.write_text("1e4 1e-12\n1e5 1e-12\n")
    with pytest.raises(noise.NoiseError):
        noise.read_noise_record(path)
    with pytest.raises(OSError):
        noise.read_noise_record(tmp_path / "absent.dat")


# PLOT INPUT

def test_plot_refuses_a_garbled_table(tmp_path):
    plot = load_bench("plot_noise", "plot_noise")
    good = tmp_path / "good.csv"
    good.write_text("# run\noffset_hz,ring,total\n1e4,-80,-79\n1e5,-100,-99\n")
    title, names, table = plot.read_spectra(good)
    assert names == ["ring", "total"] and table.shape == (2, 3)
    bad = tmp_path / "bad.csv"
    bad.write_text("# run\noffset_hz,ring,total\n1e4,-80\n1e5,-100,-99\n")
    with pytest.raises(ValueError):
        plot.read_spectra(bad)


# DRIVEN EDGES

def ramp_chain(delays, rise=10e-12, start=100e-12, stop=600e-12):
    """Waves of a chain of alternating stages, each crossing mid-rail its delay after the one before."""
    time = np.linspace(0, stop, 6001)
    waves, at, direction = {}, start, 1
    for index, delay in enumerate(delays):
        at += delay
        level = np.clip((time - at) / rise + 0.5, 0, 1) * 0.7
        waves[f"n{index}"] = level if direction > 0 else 0.7 - level
        direction = -direction
    return time, waves


def test_crossings_tell_a_rise_from_a_fall():
    time = np.linspace(0, 1e-9, 1001)
    times, directions = noise.crossings(time, np.sin(2 * math.pi * 2e9 * time + 0.1), 0.0)
    assert times[0] == pytest.approx((math.pi - 0.1) / (2 * math.pi * 2e9), rel=1e-4)
    assert list(directions[:3]) == [-1, 1, -1]


def test_chain_edges_follow_the_stages_from_the_anchor_both_ways():
    time, waves = ramp_chain([0, 20e-12, 35e-12, 15e-12])
    edges = noise.chain_edges(time, waves, ["n0", "n1", "n2", "n3"], "n2", 50e-12, 100e-12)
    assert edges["n0"][0] == pytest.approx(100e-12, abs=0.2e-12)
    assert edges["n1"][0] == pytest.approx(120e-12, abs=0.2e-12)
    assert edges["n3"][0] == pytest.approx(170e-12, abs=0.2e-12)
    assert [edges[node][1] for node in ("n0", "n1", "n2", "n3")] == [1, -1, 1, -1]


def test_a_stage_that_does_not_switch_or_lags_too_long_fails():
    time, waves = ramp_chain([0, 20e-12, 35e-12])
    with pytest.raises(noise.NoiseError):
        noise.chain_edges(time, waves, ["n0", "n1", "n2"], "n0", 50e-12, 30e-12)
    waves["n1"] = np.full_like(time, 0.7)
    with pytest.raises(noise.NoiseError):
        noise.chain_edges(time, waves, ["n0", "n1", "n2"], "n0", 50e-12, 100e-12)


def test_edge_window_and_slope_of_a_ramp():
    time, waves = ramp_chain([0], rise=20e-12)
    assert noise.edge_window(time, waves["n0"], 100e-12, 1) == pytest.approx(8e-12, rel=1e-3)
    assert noise.edge_slope(time, waves["n0"], 100e-12) == pytest.approx(0.7 / 20e-12, rel=1e-6)
    falling = 0.7 - waves["n0"]
    assert noise.edge_slope(time, falling, 100e-12) == pytest.approx(-0.7 / 20e-12, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.edge_window(time, waves["n0"], 100e-12, -1)


def test_edge_timing_follows_the_noise_charge_over_the_drive():
    offsets = np.array([1e5, 1e7])
    white, window, current, fref = 4e-24, 5e-12, 40e-6, 250e6
    psd = noise.edge_timing_psd(offsets, fref, white, 0.0, window, current)
    assert psd == pytest.approx(np.full(2, white * window / fref / current ** 2))
    assert noise.edge_timing_psd(offsets, fref, white, 0.0, window, -current) == pytest.approx(psd)
    flicker = noise.edge_timing_psd(offsets, fref, 0.0, 1e-17, window, current)
    assert flicker == pytest.approx(window ** 2 * 1e-17 / offsets / current ** 2)
    short = noise.edge_timing_psd(offsets, fref, white, 0.0, window, current, memory=window / 4)
    assert short == pytest.approx(psd / 4)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing_psd(offsets, fref, white, 0.0, window, 0.0)


def test_timing_is_referred_to_the_reference_phase():
    assert noise.timing_to_input_phase(1e-30, 250e6)[()] == pytest.approx(1e-30 * (2 * math.pi * 250e6) ** 2)


def test_total_record_is_read_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "edge.dat"
    write_record(path, ["frequency", "onoise_spectrum"], [[1e4, 2e-12], [1e5, 1e-12]])
    frequencies, density = noise.read_total_record(path)
    assert density == pytest.approx([4e-24, 1e-24])
    write_record(path, ["frequency", "inoise_spectrum"], [[1e4, 2e-12], [1e5, 1e-12]])
    with pytest.raises(noise.NoiseError):
        noise.read_total_record(path)
    path.write_text("frequency onoise_spectrum\n1e4 2e-12\n1e5 nan\n")
    with pytest.raises(noise.NoiseError):
        noise.read_total_record(path)
    with pytest.raises(OSError):
        noise.read_total_record(tmp_path / "absent.dat")


def bench_module():
    return load_bench("noise", "noise_bench")


def test_noise_outside_the_ring_is_the_total_less_the_ring():
    bench = bench_module()
    ring = {"n.xring.na": np.array([1e-24, 2e-24]), "n.xring.nb": np.array([1e-24, 1e-24])}
    assert bench.outside_ring(ring, np.array([5e-24, 3e-24])) == pytest.approx([3e-24, 0.0])
    with pytest.raises(bench.noise.NoiseError):
        bench.outside_ring(ring, np.array([1e-24, 3e-24]))
    with pytest.raises(bench.noise.NoiseError):
        bench.outside_ring(ring, None)


# BENCH CHECKS

def test_an_edge_inside_a_kick_is_left_out():
    period, width, shift = 250e-12, 2.5e-12, 300e-15
    moved = np.arange(140) * period
    kicks = 1e-9 + np.arange(24) * (5 + 1 / 24) * period
    for index in range(kicks.size):
        if index == 10:  # centred just after an edge, which its first half moves
            kicks[index] = moved[np.searchsorted(moved, kicks[index])] + 0.2 * width
        inside = (moved <= kicks[index]) & (moved > kicks[index] - 0.5 * width)
        moved[moved > kicks[index]] += shift
        moved[inside] += 0.5 * shift
    _, _, _, residual = noise.kick_shifts(moved, kicks, 3 * period)
    assert residual > 50e-15
    shifts, period_fit, _, residual = noise.kick_shifts(moved, kicks, 3 * period, width)
    assert residual < 1e-18
    assert period_fit == pytest.approx(period, rel=1e-9)
    assert shifts == pytest.approx(np.full(24, shift), rel=1e-6)


def test_shunt_noise_is_four_kt_over_r_and_is_checked_against_the_edge():
    assert noise.shunt_noise(1e8, 25.0) == pytest.approx(4 * 1.380649e-23 * 298.15 / 1e8, rel=1e-9)
    bench = bench_module()
    bench.check_shunt("fb", 5e-24, 110.0, 1e8)
    with pytest.raises(bench.noise.NoiseError):
        bench.check_shunt("fb", 1e-26, 110.0, 1e8)
    with pytest.raises(bench.noise.NoiseError):
        bench.check_shunt("fb", float("nan"), 110.0, 1e8)


def kicked_node(gamma, charge, bend=1.0):
    """A ring node's record with the bench's kick plan; the twice-charge kick moves bend times its linear step."""
    bench = bench_module()
    period, level = 250e-12, 0.18
    width = bench.KICK_WIDTH * period
    times = [1e-9 + k * (bench.KICK_SPACING + 1 / bench.KICKS) * period for k in range(bench.KICKS)]
    times.append(times[-1] + (bench.KICK_SPACING + 0.25) * period)
    centres = np.array(times) + 0.5 * width
    charges = np.array([charge] * bench.KICKS + [2 * charge])
    edges = np.arange(int((times[-1] + 12 * period) / period)) * period
    for index, (kick, q) in enumerate(zip(centres, charges)):
        last = edges[edges <= kick][-1]
        x = 2 * math.pi * (kick - last) / period
        step = -gamma(x) * q * period / (2 * math.pi)
        edges[edges > kick] += step * (bend if index == len(centres) - 1 else 1.0)
    time = np.arange(edges[0], edges[-1], 0.25e-12)
    wave = level * (1 + 0.8 * np.sin(2 * math.pi * np.interp(time, edges, np.arange(edges.size))))
    data = {"time": time, "v(xring.a1)": wave, "v(vr)": np.full(time.size, 2 * level)}
    return bench, data, centres, charges, period


def test_isf_fit_takes_a_linear_record_and_refuses_a_bent_twice_charge_kick():
    gamma = lambda x: 6e12 * (0.3 + np.sin(x) - 0.2 * np.cos(2 * x))  # noqa: E731
    bench, data, centres, charges, period = kicked_node(gamma, 2e-15)
    isf = bench.isf_fit(data, centres, charges, period, 1e-13, "a1")
    assert isf["residual"] < 2e-15
    assert isf["linearity"] < 0.01
    assert isf["gamma_dc"] == pytest.approx(0.6 * 0.3, rel=0.02)
    bench, data, centres, charges, period = kicked_node(gamma, 2e-15, bend=1.5)
    with pytest.raises(bench.noise.NoiseError):
        bench.isf_fit(data, centres, charges, period, 1e-13, "a1")


def test_kick_run_takes_the_finer_step_and_keeps_two_edges_between_kicks(tmp_path):
    bench = bench_module()
    runs = []

    def ring_run(corner, folder, name, band, drives, stop, step, columns):
        runs.append((stop, step))
        (Path(folder) / name).mkdir(parents=True, exist_ok=True)
        (Path(folder) / name / "noise_ring.dat").write_text("")
        return {}

    bench.ring_run = ring_run
    period = 250e-12
    for process in ("tt", "ff"):
        _, centres, charges, _ = bench.isf_run({"process": process}, tmp_path, 20, 0.35, 1 / period, 1e-13, "a1")
        stop, step = runs[-1]
        assert step == pytest.approx(min(period / bench.STEPS_PER_CYCLE, bench.RING_STEP[process]))
        assert stop > centres[-1] + (bench.KICK_SETTLE + 2) * period
    assert runs[0][1] == pytest.approx(2.5e-12) and runs[1][1] == pytest.approx(2.33e-12)
    spacing = np.diff(centres[:-1]) / period
    assert spacing == pytest.approx(np.full(bench.KICKS - 1, bench.KICK_SPACING + 1 / bench.KICKS))
    assert np.floor(spacing[0] - bench.KICK_SETTLE) >= 2
    phases = (np.arange(bench.KICKS) * spacing[0]) % 1.0
    assert np.unique(np.round(phases * bench.KICKS)).size == bench.KICKS
    assert charges[-1] == pytest.approx(2 * charges[0])


def test_edge_run_takes_the_reference_after_the_first_fb_edge_and_stops_after_the_second(monkeypatch, tmp_path):
    bench = bench_module()
    decks = []

    def run(text, folder, name="run", timeout=3600):
        decks.append(text)
        raise bench.spice.SimulationError("stopped by the test")

    monkeypatch.setattr(bench.spice, "compose", lambda deck, *args, **kwargs: deck)
    monkeypatch.setattr(bench.spice, "run", run)
    f0 = 4e9
    with pytest.raises(bench.spice.SimulationError):
        bench.edge_run({"vdd": 0.7}, tmp_path, f0, 0.37)
    pulse = re.search(r"Vref ref_source 0 PULSE\(0 0.7 (\S+) (\S+) \S+ \S+ (\S+)\)", decks[0])
    tran = re.search(r"\.tran \{step\} (\S+) (\S+) \{step\} uic", decks[0])
    delay, edge, period = (float(value) for value in pulse.groups())
    stop, start = (float(value) for value in tran.groups())
    assert period == pytest.approx(1 / bench.FREF)
    assert delay + edge / 2 == pytest.approx(bench.EDGE_SETTLE)
    output = bench.NDIV / f0
    assert output < bench.EDGE_SETTLE and 0 < start < bench.EDGE_SETTLE - 0.2e-9
    assert bench.EDGE_SETTLE + bench.RESET_DONE < 2 * output < stop < 2 * output + 0.5e-9
    assert stop < bench.EDGE_SETTLE + period


# LOCK POINT

def lock_bench(search, vmid_ghz, marks=None, estimate=None):
    """The bench with its ring runs replaced by a table of f at vmid for each band."""
    bench = bench_module()
    ran = []

    def lock_run(corner, folder, band):
        ran.append(band)
        f = vmid_ghz[band] * 1e9
        vlock = None if marks is not None and band not in marks else 0.35 + (4e9 - f) / 5e9
        return vlock, [f - 0.25e9, f, f + 0.25e9]

    bench.search_band = lambda corner, folder, pool: (search, search if estimate is None else estimate)
    bench.lock_run = lock_run
    return bench, ran


def lock_point(bench):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return bench.lock_point({}, None, pool)


def test_lock_keeps_the_band_nearest_the_target_at_vmid_from_either_side():
    table = {18: 3.80, 19: 3.90, 20: 3.96, 21: 4.06, 22: 4.16}
    bench, ran = lock_bench(19, table)
    band, _ = lock_point(bench)
    assert band == 20 and sorted(ran) == [19, 20, 21]
    bench, ran = lock_bench(21, {**table, 21: 4.03}, estimate=20.6)
    band, _ = lock_point(bench)
    assert band == 21 and sorted(ran) == [20, 21]


def test_a_neighbour_run_beside_the_band_is_read_only_if_the_walk_gets_there():
    # band 22 lies nearest the target but past the pair that holds it, as in a walk of one band at a time
    table = {19: 3.90, 20: 3.96, 21: 4.03, 22: 4.001}
    bench, ran = lock_bench(21, table, estimate=21.3)
    band, _ = lock_point(bench)
    assert band == 21 and sorted(ran) == [20, 21, 22]
    bench, ran = lock_bench(20, table, estimate=19.8)
    band, _ = lock_point(bench)
    assert band == 21 and sorted(ran) == [19, 20, 21]


def test_lock_passes_over_a_band_outside_the_marks_and_fails_without_one():
    table = {19: 3.91, 20: 3.97, 21: 4.02}
    bench, _ = lock_bench(20, table, marks={20})
    assert lock_point(bench)[0] == 20
    bench, _ = lock_bench(20, table, marks=set())
    with pytest.raises(bench.spice.SimulationError):
        lock_point(bench)


# RUN COUNTS

USAGE = "Total iterations = 49804\nAccepted timepoints = 15057\nRejected timepoints = 3\n"


def test_run_counts_are_read_from_the_rusage_lines():
    bench = bench_module()
    assert bench.spice.run_counts("No. of Data Rows : 15057\n" + USAGE, "totiter") == {
        "iterations": 49804, "points": 15057, "rejected": 3}
    assert bench.spice.run_counts(USAGE.replace("15057", "0"), "totiter")["points"] == 0


def test_missing_doubled_or_garbled_run_counts_fail():
    bench = bench_module()
    for text in (USAGE.replace("Total iterations = 49804\n", ""), USAGE + "Total iterations = 1\n",
                 USAGE.replace("49804", "4.9e4"), USAGE.replace("49804", "15000"), ""):
        with pytest.raises(bench.spice.SimulationError):
            bench.spice.run_counts(text, "totiter")


def test_a_run_logs_its_counts_and_fails_without_them(monkeypatch, tmp_path):
    bench = bench_module()
    lines = []
    monkeypatch.setattr(bench, "log", lines.append)
    monkeypatch.setattr(bench.spice, "run", lambda text, where, name: "noise_done = 1\n" + USAGE)
    assert bench.simulate("deck", tmp_path / "isf_a1", "noise_ring").startswith("noise_done")
    assert lines[0].startswith("noise: run isf_a1/noise_ring: 15057 time points, 3 rejected, 49804 Newton iterations, ")
    monkeypatch.setattr(bench.spice, "run", lambda text, where, name: "noise_done = 1\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate("deck", tmp_path / "isf_a1", "noise_ring")


def test_every_deck_prints_its_run_counts():
    bench = bench_module()
    assert bench.USAGE_LINE in (bench.ROOT / "benches" / "noise_ring.sp").read_text()
    voltages = {node: np.linspace(0.1, 0.3, bench.POINTS) for node in list(bench.NODES) + ["vr"]}
    assert bench.USAGE_LINE in bench.freeze_deck(0.35, voltages, ["onoise_n.xring.na1"])


# FROZEN DECKS

def test_a_deck_edit_that_misses_its_line_fails():
    bench = bench_module()
    assert bench.replaced("a b a", "a", "c", 2) == "c b c"
    with pytest.raises(bench.spice.SimulationError):
        bench.replaced("a b a", "a", "c")
    with pytest.raises(bench.spice.SimulationError):
        bench.replaced("a b", "d", "c")


def test_frozen_ring_deck_holds_the_rails_and_goes_to_source_stepping():
    bench = bench_module()
    nets = list(bench.NODES) + ["vr"]
    voltages = {node: np.linspace(0.1, 0.3, bench.POINTS) for node in nets}
    text = bench.freeze_deck(0.35, voltages, ["onoise_n.xring.na1"])
    assert f".option sparse {bench.FROZEN_OPTIONS}" in text
    assert "klu" not in text and "PWL(0 0 100p" not in text
    assert text.count("noise v(sense_") == bench.POINTS * len(nets)
    assert "alter vclamp_vr dc = 0.3" in text


# PRINTED FIGURES

def budget_figures():
    figures = {"jitter_ps": 1.5, "lock_f0_ghz": 4.0, "icp_code": 2}
    figures.update({f"jitter_{source}_ps": 0.5 for source in ("ring", "tail", "pump", "resistor", "divider_pfd",
                                                               "reference_buffer", "reference")})
    return figures


def test_bench_prints_every_figure_under_its_own_name():
    lines = bench_module().printed_lines(budget_figures())
    assert "jitter_ps = 1.5" in lines
    assert "jitter_tail_ps = 0.5" in lines
    assert "icp_code = 2" in lines
    assert len(lines) == len(budget_figures())


def test_bench_refuses_a_budget_without_a_source_or_with_a_nan():
    bench = bench_module()
    short = budget_figures()
    del short["jitter_pump_ps"]
    with pytest.raises(bench.noise.NoiseError):
        bench.printed_lines(short)
    broken = budget_figures()
    broken["jitter_ps"] = float("nan")
    with pytest.raises(bench.noise.NoiseError):
        bench.printed_lines(broken)
