import math

import numpy as np
import pytest

from pesclk import measure

F_CLOCK = 4e9
F_REF = 250e6


def sine(frequency, cycles, samples_per_cycle=100, phase=0.0, offset=0.0, amplitude=1.0):
    t = np.arange(cycles * samples_per_cycle + 1) / (samples_per_cycle * frequency)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def square(frequency, cycles, duty, samples_per_cycle=1000, delay=0.0):
    """0-to-1 clock with 1 % edges, rising at delay plus whole periods."""
    period = 1 / frequency
    t = np.arange(cycles * samples_per_cycle + 1) * period / samples_per_cycle
    edge = 0.01 * period
    shape_time = np.array([0, edge, duty * period, duty * period + edge, period])
    shape_value = np.array([0, 1, 1, 0, 0])
    return t, np.interp(np.mod(t - delay, period), shape_time, shape_value)


# CROSSINGS

def test_crossings_rise_fall_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 3.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 2.75, 3.25])


def test_crossings_sine_edges():
    t, v = sine(F_CLOCK, 5)
    rises = measure.crossings(t, v, 0.0)
    falls = measure.crossings(t, v, 0.0, "fall")
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 1 / F_CLOCK), rel=1e-9)
    assert falls[0] == pytest.approx(0.5 / F_CLOCK, rel=1e-3)


def test_crossings_touch_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.5, 0.5, 1.0])
    assert measure.crossings(t, v, 0.5, "both") == pytest.approx([1.0])


def test_crossings_none_is_empty():
    t, v = sine(F_CLOCK, 2)
    assert measure.crossings(t, v, 2.0).size == 0


@pytest.mark.parametrize(
    "t, v, level, direction",
    [
        (None, [0, 1], 0.5, "rise"),
        ([], [], 0.5, "rise"),
        ([0, 1, 2], [0, 1], 0.5, "rise"),
        ([0, 1], [0, float("nan")], 0.5, "rise"),
        ([0, 1], ["a", "b"], 0.5, "rise"),
        ([1, 0], [0, 1], 0.5, "rise"),
        ([0, 1], [0, 1], None, "rise"),
        ([0, 1], [0, 1], 0.5, "up"),
        ([0], [0], 0.5, "rise"),
    ],
)
def test_crossings_bad_input(t, v, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, direction)


# FREQUENCY AND DUTY

def test_frequency_sine():
    t, v = sine(F_CLOCK, 40, phase=0.3)
    assert measure.frequency(t, v, 0.0) == pytest.approx(F_CLOCK, rel=1e-6)


def test_frequency_nonuniform_steps():
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 30 / F_CLOCK, 3000))
    t[0], t[-1] = 0.0, 30 / F_CLOCK
    v = np.sin(2 * np.pi * F_CLOCK * t)
    assert measure.frequency(t, v, 0.0) == pytest.approx(F_CLOCK, rel=1e-3)


def test_frequency_window_picks_segment():
    t1, v1 = sine(3.5e9, 20)
    t2, v2 = sine(4.5e9, 20, phase=0.0)
    t = np.concatenate([t1, t1[-1] + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    split = t1[-1]
    assert measure.frequency(t, v, 0.0, stop=split) == pytest.approx(3.5e9, rel=1e-6)
    assert measure.frequency(t, v, 0.0, start=split + 1e-12) == pytest.approx(4.5e9, rel=1e-6)


def test_frequency_stop_rounded_past_record():
    t, v = sine(F_CLOCK, 40)
    stop = t[-1] * (1 + 1e-12)
    assert measure.frequency(t, v, 0.0, stop=stop) == pytest.approx(F_CLOCK, rel=1e-6)


def test_frequency_bad_input():
    t, v = sine(F_CLOCK, 40)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, start=0.5e-9, stop=0.6e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, start=2e-9, stop=1e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, stop=t[-1] + 1e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 5.0)
    with pytest.raises(ValueError):
        measure.frequency(t[:10], v, 0.0)


def test_cycle_frequency_tracks_change():
    t1, v1 = sine(3.5e9, 10)
    t2, v2 = sine(4.5e9, 10)
    t = np.concatenate([t1, t1[-1] + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    middle, f = measure.cycle_frequency(t, v, 0.0)
    assert middle.size == f.size
    assert np.all(np.diff(middle) > 0)
    assert f[0] == pytest.approx(3.5e9, rel=1e-6)
    assert f[-1] == pytest.approx(4.5e9, rel=1e-6)
    assert middle[0] == pytest.approx(1.5 / 3.5e9, rel=1e-6)


def test_cycle_frequency_bad_input():
    t, v = sine(F_CLOCK, 1, phase=0.1)
    with pytest.raises(ValueError):
        measure.cycle_frequency(t, v, 0.0)
    with pytest.raises(ValueError):
        measure.cycle_frequency([], [], 0.0)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_cycle_square(duty):
    t, v = square(F_CLOCK, 8, duty, delay=0.2 / F_CLOCK)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(duty, abs=1e-3)


def test_duty_cycle_level_shifts_with_offset():
    t, v = sine(F_CLOCK, 10, offset=0.2)
    expected = 0.5 + math.asin(0.2 / 1.0) / math.pi
    assert measure.duty_cycle(t, v, 0.0) == pytest.approx(expected, abs=1e-3)


def test_duty_cycle_bad_input():
    t, v = square(F_CLOCK, 8, 0.4)
    with pytest.raises(ValueError):
        measure.duty_cycle(t[: t.size // 8], v[: t.size // 8], 0.5)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, np.full(t.size, np.inf), 0.5)
    glitch = v.copy()
    index = np.flatnonzero(np.abs(t - 2.2 / F_CLOCK) < 0.02 / F_CLOCK)
    glitch[index] = 0.0
    with pytest.raises(ValueError):
        measure.duty_cycle(t, glitch, 0.5)


# PHASE AND LOCK

PERIOD = 1 / F_REF
REF = np.arange(20) * PERIOD + 1e-9


def test_edge_offsets_lag_is_positive():
    fb = REF + 12e-12
    assert measure.edge_offsets(REF, fb, PERIOD) == pytest.approx(np.full(REF.size, 12e-12))
    assert measure.edge_offsets(REF, REF - 12e-12, PERIOD) == pytest.approx(
        np.full(REF.size, -12e-12)
    )


def test_edge_offsets_from_waveforms():
    t, ref = square(F_REF, 10, 0.5, delay=0.0)
    t, fb = square(F_REF, 10, 0.5, delay=12e-12)
    ref_edges = measure.crossings(t, ref, 0.5)
    fb_edges = measure.crossings(t, fb, 0.5)
    offsets = measure.edge_offsets(ref_edges, fb_edges, PERIOD)
    assert offsets == pytest.approx(np.full(offsets.size, 12e-12), abs=1e-15)


def test_edge_offsets_ignore_far_edges():
    fb = np.concatenate([[REF[0] - 0.9 * PERIOD], REF + 5e-12, [REF[-1] + 0.8 * PERIOD]])
    assert measure.edge_offsets(REF, fb, PERIOD) == pytest.approx(np.full(REF.size, 5e-12))


def test_edge_offsets_bad_input():
    with pytest.raises(ValueError):
        measure.edge_offsets(REF, REF[:-1], PERIOD)
    with pytest.raises(ValueError):
        measure.edge_offsets(REF, np.sort(np.concatenate([REF, REF[5:6] + 1e-10])), PERIOD)
    with pytest.raises(ValueError):
        measure.edge_offsets(REF, REF[::-1], PERIOD)
    with pytest.raises(ValueError):
        measure.edge_offsets(REF, [], PERIOD)
    with pytest.raises(ValueError):
        measure.edge_offsets(None, REF, PERIOD)
    with pytest.raises(ValueError):
        measure.edge_offsets(REF, REF, 0.0)
    with pytest.raises(ValueError):
        measure.edge_offsets(REF, REF, float("nan"))


def test_static_phase_last_edges():
    fb = REF + np.where(np.arange(REF.size) < 15, 80e-12, 12e-12)
    assert measure.static_phase(REF, fb, PERIOD, 5) == pytest.approx(12e-12)
    assert measure.static_phase(REF, fb, PERIOD, 10) == pytest.approx(46e-12)
    assert measure.static_phase(REF, REF - 7e-12, PERIOD, 5) == pytest.approx(-7e-12)


def test_static_phase_bad_input():
    with pytest.raises(ValueError):
        measure.static_phase(REF, REF, PERIOD, 21)
    with pytest.raises(ValueError):
        measure.static_phase(REF, REF, PERIOD, 0)
    with pytest.raises(ValueError):
        measure.static_phase(REF, REF, PERIOD, 2.5)
    with pytest.raises(ValueError):
        measure.static_phase(REF, REF[:-1], PERIOD, 5)


def test_is_locked():
    settling = REF + np.where(np.arange(REF.size) < 15, 300e-12, 8e-12)
    assert measure.is_locked(REF, settling, PERIOD, 5, 10e-12) is True
    assert measure.is_locked(REF, settling, PERIOD, 6, 10e-12) is False
    assert measure.is_locked(REF, REF - 11e-12, PERIOD, 5, 10e-12) is False
    assert measure.is_locked(REF, REF + 11e-12, PERIOD, 5, 10e-12) is False


def test_is_locked_missing_or_extra_edge():
    assert measure.is_locked(REF, np.delete(REF, 17), PERIOD, 5, 10e-12) is False
    extra = np.sort(np.concatenate([REF, [REF[17] + 1e-12]]))
    assert measure.is_locked(REF, extra, PERIOD, 5, 10e-12) is False


def test_is_locked_bad_input():
    with pytest.raises(ValueError):
        measure.is_locked(REF, REF, PERIOD, 30, 1e-12)
    with pytest.raises(ValueError):
        measure.is_locked(REF, REF, PERIOD, 5, -1e-12)
    with pytest.raises(ValueError):
        measure.is_locked(REF, [], PERIOD, 5, 1e-12)
    with pytest.raises(ValueError):
        measure.is_locked(REF, REF, -PERIOD, 5, 1e-12)


# TONES AND SPURS

def ripple(amplitude, phase, cycles=6, nonuniform=True):
    rng = np.random.default_rng(3)
    t = np.linspace(0, cycles / F_REF, cycles * 400 + 1)
    if nonuniform:
        t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * (t[1] - t[0])
    x = 0.35 + 2e5 * t + amplitude * np.cos(2 * np.pi * F_REF * t + phase)
    return t, x


def test_tone_cosine_goes_to_in_phase():
    t, x = ripple(1.2e-3, 0.0)
    in_phase, quadrature = measure.tone(t, x, F_REF, 0.0, 5 / F_REF)
    assert in_phase == pytest.approx(1.2e-3, rel=1e-3)
    assert quadrature == pytest.approx(0.0, abs=2e-6)


def test_tone_sine_goes_to_quadrature():
    t, x = ripple(1.2e-3, -np.pi / 2)
    in_phase, quadrature = measure.tone(t, x, F_REF, 0.0, 5 / F_REF)
    assert quadrature == pytest.approx(1.2e-3, rel=1e-3)
    assert in_phase == pytest.approx(0.0, abs=2e-6)


def test_tone_phase_from_start():
    t, x = ripple(1e-3, 0.0)
    start = 0.25 / F_REF
    in_phase, quadrature = measure.tone(t, x, F_REF, start, start + 3.5 / F_REF)
    assert in_phase == pytest.approx(0.0, abs=2e-6)
    assert quadrature == pytest.approx(-1e-3, rel=1e-3)


def test_tone_rejects_other_harmonic():
    t = np.linspace(0, 4 / F_REF, 4001)
    x = 1e-3 * np.cos(2 * np.pi * 2 * F_REF * t)
    in_phase, quadrature = measure.tone(t, x, F_REF, 0.0, t[-1])
    assert math.hypot(in_phase, quadrature) < 1e-6


def test_tone_of_cycle_frequency_reads_pushing():
    f_rail, pushing, amplitude, lag = 20e6, 1e9, 5e-3, 0.3
    t = np.linspace(0, 2 / f_rail, 40001)
    phase = 2 * np.pi * (
        F_CLOCK * t
        + pushing * amplitude * np.sin(2 * np.pi * f_rail * t - lag) / (2 * np.pi * f_rail)
    )
    middle, f = measure.cycle_frequency(t, np.sin(phase), 0.0)
    start, stop = middle[0], middle[-1]
    in_phase, quadrature = measure.tone(middle, f, f_rail, start, stop)
    shift = 2 * np.pi * f_rail * start - lag
    assert in_phase == pytest.approx(pushing * amplitude * math.cos(shift), abs=2e4)
    assert quadrature == pytest.approx(-pushing * amplitude * math.sin(shift), abs=2e4)


def test_tone_bad_input():
    t, x = ripple(1e-3, 0.0)
    with pytest.raises(ValueError):
        measure.tone(t, x, F_REF, 0.0, 0.9 / F_REF)
    with pytest.raises(ValueError):
        measure.tone(t, x, F_REF, 0.0, 7 / F_REF)
    with pytest.raises(ValueError):
        measure.tone(t, x, 0.0, 0.0, 5 / F_REF)
    with pytest.raises(ValueError):
        measure.tone(t, x, F_REF, None, 5 / F_REF)
    with pytest.raises(ValueError):
        measure.tone(t[::200], x[::200], F_REF, 0.0, 5 / F_REF)
    with pytest.raises(ValueError):
        measure.tone(t, x[:-1], F_REF, 0.0, 5 / F_REF)


def test_reference_spur_dbc():
    t, x = ripple(1.2e-3, 0.7)
    expected = 20 * math.log10(5e9 * 1.2e-3 / (2 * 250e6))
    spur = measure.reference_spur_dbc(t, x, F_REF, 5e9, 0.0, 5 / F_REF)
    assert spur == pytest.approx(expected, abs=0.1)
    doubled = measure.reference_spur_dbc(t, 2 * x, F_REF, 5e9, 0.0, 5 / F_REF)
    assert doubled - spur == pytest.approx(20 * math.log10(2), abs=0.01)


def test_reference_spur_bad_input():
    t, x = ripple(1.2e-3, 0.0)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(t, x, F_REF, 0.0, 0.0, 5 / F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(t, x, F_REF, -5e9, 0.0, 5 / F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(t, x, F_REF, 5e9, 0.0, 0.5 / F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(t, np.full(t.size, 0.35), F_REF, 5e9, 0.0, 5 / F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc([], [], F_REF, 5e9, 0.0, 5 / F_REF)


# STEPS AND PUSHING

def test_step_response_sign_and_size():
    t = np.sort(np.concatenate([np.linspace(0, 10e-9, 1001), [5e-9 + 1e-15]]))
    settled = 0.4 - 0.03 * np.exp(-np.clip(t - 5e-9, 0, None) / 0.2e-9) * (t > 5e-9)
    x = np.where(t > 5e-9, settled + 0.03, 0.4)
    assert measure.step_response(t, x, 5e-9, 2e-9, 2e-9) == pytest.approx(0.03, rel=1e-3)
    assert measure.step_response(t, 0.8 - x, 5e-9, 2e-9, 2e-9) == pytest.approx(-0.03, rel=1e-3)


def test_step_response_weights_by_time():
    t = np.array([0.0, 1.0, 1.1, 1.2, 2.0, 3.0, 4.0])
    x = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 1.0])
    assert measure.step_response(t, x, 2.0, 1.0, 1.0) == pytest.approx(1.0)
    assert measure.step_response(t, x, 2.0, 0.0, 2.0) == pytest.approx(0.75)


def test_step_response_bad_input():
    t = np.linspace(0, 10e-9, 101)
    x = np.zeros_like(t)
    with pytest.raises(ValueError):
        measure.step_response(t, x, 5e-9, 4e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.step_response(t, x, 1e-9, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.step_response(t, x, 5e-9, -1e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.step_response(t, x, 5e-9, 1e-9, 0.0)
    with pytest.raises(ValueError):
        measure.step_response(t, None, 5e-9, 1e-9, 1e-9)


def test_pushing_sign_and_unit():
    assert measure.pushing_ghz_per_v(35e6, 0.035) == pytest.approx(1.0)
    assert measure.pushing_ghz_per_v(-35e6, 0.035) == pytest.approx(-1.0)
    assert measure.pushing_ghz_per_v(35e6, -0.035) == pytest.approx(-1.0)


@pytest.mark.parametrize(
    "delta_f, delta_v", [(1e6, 0.0), (float("nan"), 0.1), (1e6, None), ("x", 0.1)]
)
def test_pushing_bad_input(delta_f, delta_v):
    with pytest.raises(ValueError):
        measure.pushing_ghz_per_v(delta_f, delta_v)


# SELECTION

def test_worst_either_order():
    assert measure.worst([3e-12, -8e-12]) == -8e-12
    assert measure.worst([-8e-12, 3e-12]) == -8e-12
    assert measure.worst([-40.0, -55.0], key=lambda value: value) == -40.0
    assert measure.worst([-55.0, -40.0], key=lambda value: value) == -40.0
    assert measure.worst(iter([1.0, 2.0])) == 2.0


def test_worst_tie_keeps_first():
    assert measure.worst([3.0, -3.0]) == 3.0
    assert measure.worst([-3.0, 3.0]) == -3.0


def test_worst_bad_input():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst(None)
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        measure.worst([1.0, None])
