import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pesclk import spice

SPEC = importlib.util.spec_from_file_location("push_bench", Path(__file__).resolve().parents[1] / "benches" / "push.py")
push = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(push)


def linear_pushing(optimum):
    """delta of a ring whose pushing crosses zero at optimum: f falls with the rail below it."""
    return lambda code: 1e6 * (code - optimum)


# THREE WINDOWS

def test_three_window_delta_cancels_a_linear_drift():
    drift = 2e6
    assert push.three_window_delta(4e9, 4e9 + drift - 3e6, 4e9 + 2 * drift) == pytest.approx(-3e6)


def test_three_window_delta_sign_follows_the_on_window():
    assert push.three_window_delta(4.00e9, 4.01e9, 4.00e9) > 0
    assert push.three_window_delta(4.01e9, 4.00e9, 4.01e9) < 0


def test_three_window_delta_refuses_a_missing_window():
    with pytest.raises(ValueError):
        push.three_window_delta(4e9, None, 4e9)
    with pytest.raises(ValueError):
        push.three_window_delta(4e9, float("nan"), 4e9)
    with pytest.raises(ValueError):
        push.three_window_delta(0.0, 4e9, 4e9)


# CALIBRATION RULE

@pytest.mark.parametrize("optimum, expected", [(10.4, 10), (22.6, 22), (3.2, 3), (0.4, 0)])
def test_calibrate_lands_below_the_crossing(optimum, expected):
    code, cal_fail, _ = push.calibrate(linear_pushing(optimum))
    assert code == expected
    assert cal_fail == 0


def test_calibrate_tries_msb_first():
    _, _, trials = push.calibrate(linear_pushing(10.4))
    assert [trial for trial, _ in trials] == [16, 8, 12, 10, 11]


def test_calibrate_with_the_sign_inverted_goes_the_wrong_way():
    code, _, _ = push.calibrate(lambda code: -linear_pushing(10.4)(code))
    assert code != 10


def test_calibrate_fails_at_the_top_when_g_is_still_short():
    code, cal_fail, _ = push.calibrate(linear_pushing(40.0))
    assert code == 31
    assert cal_fail == 1


def test_calibrate_checks_code_zero_once_more():
    code, cal_fail, trials = push.calibrate(linear_pushing(-3.0))
    assert code == 0
    assert trials[-1][0] == 0
    assert cal_fail == 1


def test_calibrate_passes_at_zero_when_g_is_short_there():
    code, cal_fail, trials = push.calibrate(linear_pushing(0.5))
    assert (code, cal_fail) == (0, 0)
    assert len(trials) == 6


# CODE STEP

def test_code_step_of_a_known_slope():
    codes = [16, 8, 12, 10, 11]
    rail = [-0.0098, -0.0101, -0.0099, -0.0100, -0.0102]
    deltas = [r * (3.0e9 - 0.3e9 * c) for c, r in zip(codes, rail)]
    assert push.code_step(codes, deltas, rail) == pytest.approx(-0.3)


def test_code_step_sign_follows_the_pushing():
    codes = [16, 24, 20, 18, 17]
    rail = [-0.01] * 5
    rising = [r * (0.15e9 * c - 2.0e9) for c, r in zip(codes, rail)]
    assert push.code_step(codes, rising, rail) == pytest.approx(0.15)
    upward = [-r for r in rail]
    assert push.code_step(codes, rising, upward) == pytest.approx(-0.15)


def test_code_step_reads_the_rail_step_of_each_trial():
    codes = [0, 16]
    deltas = [-30e6, -30e6]
    assert push.code_step(codes, deltas, [-0.010, -0.020]) == pytest.approx(-1.5 / 16)


@pytest.mark.parametrize("codes, deltas, rail", [
    ([8, 8], [-1e6, 1e6], [-0.01, -0.01]),
    ([8, 4], [-1e6], [-0.01, -0.01]),
    ([8, 4], [-1e6, float("nan")], [-0.01, -0.01]),
    ([8, 4], [-1e6, 1e6], [-0.01, 0.0]),
    ([], [], []),
])
def test_code_step_refuses_garbled_trials(codes, deltas, rail):
    with pytest.raises(ValueError):
        push.code_step(codes, deltas, rail)


# RUN LENGTH

@pytest.mark.parametrize("stop, steps", [(13.013e-9, 3517.5), (104.0e-9, 28108.5), (370e-12, 100.5), (372.22e-12, 101.5)])
def test_off_grid_ends_half_way_between_steps(stop, steps):
    moved = push.off_grid(stop, 3.7e-12)
    assert moved / 3.7e-12 == pytest.approx(steps)
    assert stop <= moved < stop + 3.7e-12


@pytest.mark.parametrize("stop, step", [(0.0, 3.7e-12), (-1e-9, 3.7e-12), (1e-9, 0.0), (float("nan"), 3.7e-12)])
def test_off_grid_refuses_a_bad_length(stop, step):
    with pytest.raises(ValueError):
        push.off_grid(stop, step)


# STEP LIMIT

def test_cycle_step_holds_fifty_steps_with_the_allowance():
    assert push.cycle_step(4.0e9, allowance=1.0, top=1.0) == pytest.approx(5.0e-12)
    assert push.cycle_step(4.15e9) == pytest.approx(1 / (50 * 4.15e9 * 1.02))
    assert push.cycle_step(2.0e9) == push.TOP_STEP


@pytest.mark.parametrize("frequency", [0.0, -4e9, float("nan"), None])
def test_cycle_step_refuses_a_missing_ring(frequency):
    with pytest.raises(ValueError):
        push.cycle_step(frequency)


RINGS = {0: 4.45e9, 8: 4.20e9, 16: 3.90e9}


@pytest.mark.parametrize("code, frequency", [(0, 4.45e9), (5, 4.45e9), (8, 4.20e9), (12, 4.20e9), (31, 3.90e9)])
def test_ring_bound_takes_the_nearest_code_below(code, frequency):
    assert push.ring_bound(RINGS, code) == frequency


def test_ring_bound_refuses_a_code_below_every_known_ring():
    with pytest.raises(ValueError):
        push.ring_bound({16: 3.9e9}, 8)


def test_trial_steps_hold_fifty_steps_on_a_ring_that_slows_with_code():
    ring = 4.45e9 - 0.035e9 * np.arange(32)
    known = {0: ring[0], 16: ring[16]}
    for code in (8, 12, 10, 9, 24, 20):
        step = push.cycle_step(push.ring_bound(known, code))
        assert ring[code] * step * push.CYCLE_STEPS <= 1
        known[code] = ring[code]


@pytest.mark.parametrize("known, code, needed", [
    ({16: 3.9e9}, 8, True), ({16: 3.9e9}, 16, False), ({16: 3.9e9}, 24, False), ({}, 16, True),
    ({16: 3.9e9, 8: 4.2e9}, 12, False), ({16: 3.9e9, 8: 4.2e9}, 4, True), ({16: 3.9e9, 8: 4.2e9}, 0, True)])
def test_needs_code_zero_only_below_every_other_known_ring(known, code, needed):
    assert push.needs_code_zero(known, code) == needed
    if not needed:
        assert push.ring_bound(known, code) == push.ring_bound({**known, 0: 4.45e9}, code)


def test_check_cycles_passes_a_ring_inside_the_limit():
    push.check_cycles([3.9e9, 3.99e9], 5.0e-12)


@pytest.mark.parametrize("frequencies", [[4.1e9], [3.9e9, 8.0e9], [], [float("nan")]])
def test_check_cycles_refuses_a_ring_too_fast_or_missing(frequencies):
    with pytest.raises(ValueError):
        push.check_cycles(frequencies, 5.0e-12)


def test_band_search_finds_the_highest_band_under_target():
    bands = 2.4e9 * 1.035 ** np.arange(32)
    band = push.band_search(lambda code: bands[code], 4.0e9)
    assert bands[band] <= 4.0e9 < bands[band + 1]


def counted(bands):
    runs = []

    def frequency_at(band):
        runs.append(band)
        return bands[band]
    return frequency_at, runs


@pytest.mark.parametrize("target", [2.3e9, 2.45e9, 3.99e9, 4.0e9, 4.1e9, 5.5e9, 9.0e9])
@pytest.mark.parametrize("start", [0, 1, 14, 15, 16, 17, 31])
def test_band_walk_finds_what_the_search_finds(target, start):
    bands = 2.4e9 * 1.035 ** np.arange(32)
    searched, search_runs = counted(bands)
    walked, walk_runs = counted(bands)
    band = push.band_search(searched, target)
    assert push.band_walk(walked, target, start) == band
    assert 0 not in walk_runs
    assert (band in walk_runs) == (band in search_runs)
    assert len(walk_runs) <= 31


@pytest.mark.parametrize("start, runs", [(15, [15, 16, 17]), (16, [16, 17]), (17, [17, 16]), (18, [18, 17, 16])])
def test_band_walk_from_a_neighbour_takes_two_or_three_runs(start, runs):
    bands = 2.4e9 * 1.035 ** np.arange(32)
    frequency_at, walk_runs = counted(bands)
    assert push.band_walk(frequency_at, bands[16] * 1.01, start) == 16
    assert walk_runs == runs


@pytest.mark.parametrize("start", [-1, 32, 16.0, None])
def test_band_walk_refuses_a_start_outside_the_bands(start):
    with pytest.raises(ValueError):
        push.band_walk(lambda band: 4e9, 4e9, start)


# RESPONSES

def test_sine_response_of_a_known_lag():
    frequency, gain, lag = 20e6, 0.8e9, math.radians(10)
    t = np.linspace(0, 2 / frequency, 4001)
    rail = 0.7 + 0.005 * np.sin(2 * math.pi * frequency * t)
    freq = 4e9 + gain * 0.005 * np.sin(2 * math.pi * frequency * t - lag)
    response = push.sine_response(t, freq, t, rail, frequency, t[0], t[-1])
    assert abs(response) == pytest.approx(gain, rel=1e-4)
    assert response.real == pytest.approx(gain * math.cos(lag), rel=1e-4)
    assert response.imag == pytest.approx(-gain * math.sin(lag), rel=1e-4)


def test_sine_response_sign_follows_the_rail():
    frequency = 20e6
    t = np.linspace(0, 2 / frequency, 4001)
    rail = 0.7 + 0.005 * np.sin(2 * math.pi * frequency * t)
    freq = 4e9 - 0.5e9 * (rail - 0.7)
    assert push.sine_response(t, freq, t, rail, frequency, t[0], t[-1]).real == pytest.approx(-0.5e9, rel=1e-4)


def test_sine_response_refuses_a_flat_rail():
    t = np.linspace(0, 1e-7, 4001)
    with pytest.raises(ValueError):
        push.sine_response(t, np.full_like(t, 4e9), t, np.full_like(t, 0.7), 20e6, t[0], t[-1])


def test_step_pushing_of_a_known_step():
    t = np.linspace(0, 12e-9, 12001)
    rail = np.where(t < 5e-9, 0.70, 0.71)
    freq = np.where(t < 5e-9, 4.0e9, 4.0e9 + 0.003e9)
    assert push.step_pushing(t, freq, t, rail, 5e-9, 2e-9, 3e-9) == pytest.approx(0.3)
    falling = np.where(t < 5e-9, 4.0e9, 4.0e9 - 0.003e9)
    assert push.step_pushing(t, falling, t, rail, 5e-9, 2e-9, 3e-9) == pytest.approx(-0.3)


def test_step_pushing_refuses_a_rail_that_did_not_step():
    t = np.linspace(0, 12e-9, 12001)
    with pytest.raises(ValueError):
        push.step_pushing(t, np.full_like(t, 4e9), t, np.full_like(t, 0.7), 5e-9, 2e-9, 3e-9)


# DECK START

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "push.sp").read_text()
RING = (ROOT / "spice" / "ring.sp").read_text()


def deck_value(text, band):
    return float(eval(text.replace("floor", "math.floor"), {"math": math, "band": band}))


def deck_start(band):
    start = {}
    for line in DECK.splitlines():
        if line.lower().startswith(".ic"):
            for node, value in re.findall(r"v\(([\w.]+)\)=(\{[^}]*\}|[-+0-9.e]+)", line):
                start[node] = deck_value(value.strip("{}"), band)
    return start


def deck_bits(band):
    bits = {}
    for line in DECK.splitlines():
        match = re.match(r"Vband(\d) band\d 0 \{vdd\*(.*)\}$", line)
        if match:
            bits[int(match.group(1))] = deck_value(match.group(2), band)
    return bits


@pytest.mark.parametrize("band", range(32))
def test_open_band_caps_start_at_their_nodes_level(band):
    start, bits = deck_start(band), deck_bits(band)
    assert bits == {bit: (band >> bit) & 1 for bit in range(5)}
    caps = re.findall(r"^C(\w+)_(\d) (\w+) (\w+) ", RING, re.M)
    assert len(caps) == 30
    for _, bit, node, plate in caps:
        top = start[node if node.startswith("out") else f"xring.{node}"]
        bottom = start.get(f"xring.{plate}", 0.0)
        assert bottom == pytest.approx(top if bits[int(bit)] else 0.0), plate


def test_deck_start_of_a_known_band():
    start = deck_start(20)
    assert [start[f"xring.b1_{bit}"] for bit in range(5)] == pytest.approx([0, 0, 0.4, 0, 0.4])
    assert start["outn"] == 0.4 and start["xring.a1"] == 0.0


# MISMATCH AND SUMMARY

NETLIST = """.subckt ring vr vss
Na a b vr vss pmos_slvt nfin=2 l=20n   $ note
Nb a b vss vss nmos_slvt nfin=2 l=20n
.ends ring
.subckt bias en vdd vss
Nc x en vss vss nmos_lvt nfin=1 l=20n
.ends bias
"""


def test_with_mismatch_marks_only_the_named_blocks_and_repeats():
    first, count = push.with_mismatch(NETLIST, 7)
    again, _ = push.with_mismatch(NETLIST, 7)
    other, _ = push.with_mismatch(NETLIST, 8)
    assert count == 2
    assert first == again != other
    lines = first.splitlines()
    assert "delvtrand=" in lines[1] and "$" not in lines[1]
    assert "delvtrand=" in lines[2]
    assert "delvtrand=" not in lines[5]


def test_with_mismatch_draws_the_stated_sigma():
    text = ".subckt ring a\n" + "\n".join(f"N{k} a a 0 0 nmos_lvt nfin=1 l=20n" for k in range(4000)) + "\n.ends\n"
    marked, _ = push.with_mismatch(text, 3)
    values = [float(line.split("delvtrand=")[1]) for line in marked.splitlines() if "delvtrand=" in line]
    assert np.std(values) == pytest.approx(push.SIGMA, rel=0.05)


def test_with_mismatch_scales_with_the_fins_of_a_device():
    text = ".subckt ring a\n" + "\n".join(f"N{k} a a 0 0 nmos_lvt nfin=4 l=20n m=4" for k in range(4000)) + "\n.ends\n"
    marked, _ = push.with_mismatch(text, 3)
    values = [float(line.split("delvtrand=")[1]) for line in marked.splitlines() if "delvtrand=" in line]
    assert np.std(values) == pytest.approx(push.SIGMA / 4, rel=0.05)


@pytest.mark.parametrize("line, fins", [
    ("N0 vr vb0 vddo vddo pmos_slvt nfin=1000 l=40n", 1000),
    ("Nb3 nc fixd vss vss nmos_lvt nfin=2 l=40n m=104", 208),
    ("Nx a b c d nmos_lvt l=20n m=3 nfin=5", 15),
])
def test_device_fins_counts_fins_and_copies(line, fins):
    assert push.spice.device_fins(line) == fins


@pytest.mark.parametrize("line", [
    "N1 a b c d nmos_lvt l=20n",
    "N1 a b c d nmos_lvt nfin=2.5 l=20n",
    "N1 a b c d nmos_lvt nfin=2 nfin=3 l=20n",
    "N1 a b c d nmos_lvt nfin=2 m=0",
    "N1 a b c d nmos_lvt nfin=2 m=x",
])
def test_device_fins_refuses_a_garbled_device(line):
    with pytest.raises(ValueError):
        push.spice.device_fins(line)


def test_with_mismatch_refuses_a_netlist_without_the_blocks():
    with pytest.raises(ValueError):
        push.with_mismatch(".subckt bias a\nN1 a a 0 0 nmos_lvt nfin=1 l=20n\n.ends\n", 1)


def seed_result(step, sine, code, cal_fail=0, slope=-0.3):
    return {"step_ghz_v": step, "sine_ghz_v": sine, "sine_i_ghz_v": sine, "sine_q_ghz_v": 0.1 * sine,
            "untrimmed_ghz_v": 3.0, "gds_gm_m0": 1.05, "m0_vsd_inject_v": 0.2, "code": code,
            "cal_fail": cal_fail, "code_slope_ghz_v": slope}


def test_summary_takes_the_worst_by_magnitude_in_either_order():
    results = [seed_result(0.2, 0.3, 9), seed_result(-0.6, 0.1, 12, cal_fail=1)]
    for ordered in (results, results[::-1]):
        figures = push.summary(ordered)
        assert figures["step_ghz_v"] == 0.6
        assert figures["step_signed_ghz_v"] == -0.6
        assert figures["sine_ghz_v"] == 0.3
        assert figures["code"] == 12
        assert figures["cal_fail"] == 1


def test_summary_code_step_is_the_largest_in_either_order():
    results = [seed_result(0.2, 0.3, 9, slope=-0.12), seed_result(0.1, 0.1, 12, slope=-0.31)]
    for ordered in (results, results[::-1]):
        assert push.summary(ordered)["code_step_ghz_v"] == pytest.approx(0.31)


def test_summary_refuses_no_seeds():
    with pytest.raises(ValueError):
        push.summary([])


# HELD TRIM

def test_held_points_are_the_four_corners_of_the_range():
    assert sorted(push.held_points()) == [(-20.0, 0.665), (-20.0, 0.735), (110.0, 0.665), (110.0, 0.735)]


def test_held_tag_names_the_ends():
    assert push.held_tag(-20.0, 0.735) == "cold_high"
    assert push.held_tag(110.0, 0.665) == "hot_low"


def test_held_tag_refuses_a_point_inside_the_range():
    with pytest.raises(ValueError):
        push.held_tag(25.0, 0.665)
    with pytest.raises(ValueError):
        push.held_tag(110.0, 0.7)


def test_with_temperature_puts_the_line_after_the_title():
    deck = spice.with_temperature("title\n.param a=1\n.end\n", 110.0)
    assert deck.splitlines()[:3] == ["title", ".temp 110", ".param a=1"]


def test_a_seed_without_mismatch_needs_its_temperature_and_supply(tmp_path):
    with pytest.raises(ValueError):
        push.Seed("title\n.end\n", {"netlist": None}, tmp_path, None)


def held_rows(values):
    points = [push.held_tag(*point) for point in push.held_points()]
    pairs = [(cal, run) for cal in points for run in points if run != cal]
    return [{"cal": cal, "run": run, "band": 20, "code": 9, "cal_fail": 0, "step_ghz_v": value}
            for (cal, run), value in zip(pairs, values)]


def test_held_summary_takes_the_worst_by_size_with_its_sign():
    rows = held_rows([0.2, -1.7, 0.4, 1.1, -0.3, 0.0, 0.5, -0.2, 0.9, -1.0, 0.3, 0.1])
    figures = push.held_summary(rows)
    assert figures["held_step_ghz_v"] == pytest.approx(1.7)
    assert figures["held_step_signed_ghz_v"] == pytest.approx(-1.7)
    assert figures["held_cal_fail"] == 0


def test_held_summary_refuses_a_missing_read():
    with pytest.raises(ValueError):
        push.held_summary(held_rows([0.2] * 12)[:-1])
