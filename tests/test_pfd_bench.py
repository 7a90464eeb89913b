import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("pfd_bench", Path(__file__).resolve().parent.parent / "benches" / "pfd.py")
pfd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pfd)

PERIOD = 4e-9
STEP = 0.1e-12


# SYNTHETIC WAVEFORMS

def trapezoid(time, start, width, edge=10e-12, high=0.7):
    """A pulse that crosses half height at start and at start + width."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
    return high * (rise - fall)


def clock(time, first, period=PERIOD, cycles=3):
    return sum(trapezoid(time, first + k * period, period / 2) for k in range(cycles))


def detector_waves(phases, reset=60e-12, up_delay=0.0, high=0.7, first=1e-9):
    """Ideal tristate outputs at the pump switches for one phase error per cycle."""
    cycles = len(phases)
    time = np.arange(0, first + (cycles + 0.75) * PERIOD, STEP)
    ref = clock(time, first, cycles=cycles)
    fb = sum(trapezoid(time, first + k * PERIOD + p, PERIOD / 2) for k, p in enumerate(phases))
    up_on = np.zeros_like(time)
    dn_on = np.zeros_like(time)
    for k, p in enumerate(phases):
        ref_edge = first + k * PERIOD
        fb_edge = ref_edge + p
        reset_edge = max(ref_edge, fb_edge) + reset
        up_on += trapezoid(time, ref_edge + up_delay, reset_edge - ref_edge - up_delay)
        dn_on += trapezoid(time, fb_edge, reset_edge - fb_edge)
    return {
        "time": time,
        "ref": ref,
        "fb": fb,
        "up_gate": high - up_on,
        "down_gate": dn_on,
    }


# HIGH TIME

def test_high_time_reads_one_pulse():
    time = np.arange(0, 1e-9, STEP)
    wave = trapezoid(time, 200e-12, 73e-12)
    assert pfd.high_time(time, wave, 0.35, 0, 0.9e-9) == pytest.approx(73e-12, abs=0.05e-12)


def test_high_time_starts_high_inside_a_pulse():
    time = np.arange(0, 1e-9, STEP)
    wave = trapezoid(time, 200e-12, 300e-12)
    assert pfd.high_time(time, wave, 0.35, 400e-12, 0.9e-9) == pytest.approx(100e-12, abs=0.05e-12)


def test_high_time_of_a_runt_is_zero():
    time = np.arange(0, 1e-9, STEP)
    wave = 0.3 * trapezoid(time, 200e-12, 50e-12, high=1)
    assert pfd.high_time(time, wave, 0.35, 0, 0.9e-9) == 0


@pytest.mark.parametrize("window", [(0.5e-9, 0.2e-9), (-1e-12, 0.5e-9), (0, 2e-9)])
def test_high_time_refuses_bad_window(window):
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        pfd.high_time(time, trapezoid(time, 200e-12, 50e-12), 0.35, *window)


def test_high_time_refuses_missing_waveform():
    with pytest.raises(ValueError):
        pfd.high_time([], [], 0.35, 0, 1e-9)
    with pytest.raises(ValueError):
        pfd.high_time(np.arange(5.0), np.arange(4.0), 0.35, 0, 3)


# CYCLES

def test_cycle_figures_follow_the_phase_sign():
    phases = [-30e-12, 0.0, 12e-12]
    wave = detector_waves(phases)
    _, phase, up, dn = pfd.cycle_figures(wave, 0.35, PERIOD)
    assert phase == pytest.approx(phases, abs=0.05e-12)
    assert up - dn == pytest.approx(phases, abs=0.1e-12)
    assert np.minimum(up, dn) == pytest.approx([60e-12] * 3, abs=0.1e-12)


def test_cycle_figures_skip_a_start_up_glitch():
    wave = detector_waves([5e-12, -5e-12])
    glitch = trapezoid(wave["time"], 2e-12, 3e-12)
    wave["ref"] = wave["ref"] + glitch
    wave["fb"] = wave["fb"] + glitch
    _, phase, up, dn = pfd.cycle_figures(wave, 0.35, PERIOD)
    assert phase == pytest.approx([5e-12, -5e-12], abs=0.05e-12)
    assert up - dn == pytest.approx([5e-12, -5e-12], abs=0.1e-12)


def test_cycle_figures_refuse_a_record_without_a_whole_cycle():
    wave = detector_waves([0.0])
    keep = wave["time"] < 1.5e-9
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(ValueError):
        pfd.cycle_figures(short, 0.35, PERIOD)


def test_cycle_windows_cover_the_pulses():
    windows = pfd.cycle_windows([1e-9, 5e-9], PERIOD)
    assert windows[0] == pytest.approx((0, 4e-9))
    assert windows[1] == pytest.approx((4e-9, 8e-9))
    with pytest.raises(ValueError):
        pfd.cycle_windows([], PERIOD)


# CHARGE

def pump_current(time, edges, phases, current=70e-6, reset=60e-12, leak=0.0, drift=0.0):
    """Pump output for ideal UP and DN pulses, with a leakage that may drift."""
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for edge, p in zip(edges, phases):
        up += np.clip(trapezoid(time, edge, max(edge, edge + p) + reset - edge, high=1), 0, 1)
        dn += np.clip(trapezoid(time, edge + p, max(edge, edge + p) + reset - edge - p, high=1), 0, 1)
    return current * (up - 0.97 * dn) + leak + drift * time


def test_integral_of_a_known_ramp():
    time = np.linspace(0, 1e-9, 101)
    assert pfd.integral(time, 2 * time / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(0.5e-9, rel=1e-9)


def test_integral_refuses_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pfd.integral(time, time[:-1], 0, 1e-9)
    with pytest.raises(ValueError):
        pfd.integral(time, np.full(11, np.nan), 0, 1e-9)
    with pytest.raises(ValueError):
        pfd.integral(time, time, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        pfd.integral([], [], 0, 1e-9)


def test_cycle_charges_follow_the_phase():
    edges = 2e-9 + PERIOD * np.arange(3)
    phases = [-20e-12, 0.0, 30e-12]
    time = np.arange(0, 14e-9, STEP)
    charges = pfd.cycle_charges(time, pump_current(time, edges, phases), edges)
    # UP is on for the lag plus the reset, DN for the reset; DN is 3 % weaker
    expected = [70e-6 * (60e-12 - 0.97 * 80e-12), 70e-6 * 0.03 * 60e-12, 70e-6 * (90e-12 - 0.97 * 60e-12)]
    assert charges == pytest.approx(expected, abs=0.05e-15)


def test_cycle_charges_remove_a_drifting_leak():
    edges = 2e-9 + PERIOD * np.arange(3)
    phases = [5e-12, -5e-12, 0.0]
    time = np.arange(0, 14e-9, STEP)
    clean = pfd.cycle_charges(time, pump_current(time, edges, phases), edges)
    leaky = pfd.cycle_charges(time, pump_current(time, edges, phases, leak=2e-6, drift=1e-6 / 10e-9), edges)
    assert leaky == pytest.approx(clean, abs=0.002e-15)


def test_cycle_charges_refuse_a_bad_window():
    time = np.arange(0, 6e-9, STEP)
    current = np.zeros_like(time)
    with pytest.raises(ValueError):
        pfd.cycle_charges(time, current, [1e-9])
    with pytest.raises(ValueError):
        pfd.cycle_charges(time, current, [3e-9], before=2e-9, quiet=1e-9)
    with pytest.raises(ValueError):
        pfd.cycle_charges(time, current, [])


# DEAD ZONE

PHASES = np.array([-60, -20, -1, -0.5, 0, 0.5, 1, 20, 60]) * 1e-12


def test_linear_detector_has_no_dead_zone():
    zone, gain = pfd.dead_zone(PHASES, PHASES, 2e-12, 15e-12)
    assert zone == 0
    assert gain == pytest.approx(1.0)


def test_dead_zone_reads_a_flat_stretch():
    # nothing comes out inside +-0.75 ps, then the output follows
    net = np.sign(PHASES) * np.clip(np.abs(PHASES) - 0.75e-12, 0, None)
    zone, gain = pfd.dead_zone(PHASES, net, 2e-12, 15e-12)
    assert zone == pytest.approx(2e-12)
    assert gain == pytest.approx(1.0, abs=0.03)


def test_dead_zone_counts_a_falling_stretch():
    net = PHASES.copy()
    net[np.abs(PHASES) <= 0.5e-12] = -net[np.abs(PHASES) <= 0.5e-12]
    zone, _ = pfd.dead_zone(PHASES, net, 2e-12, 15e-12)
    assert zone == pytest.approx(1e-12)


def test_dead_zone_is_order_free():
    net = np.sign(PHASES) * np.clip(np.abs(PHASES) - 0.75e-12, 0, None)
    order = np.random.default_rng(3).permutation(PHASES.size)
    assert pfd.dead_zone(PHASES[order], net[order], 2e-12, 15e-12)[0] == pytest.approx(2e-12)
    assert pfd.dead_zone(PHASES[::-1], net[::-1], 2e-12, 15e-12)[0] == pytest.approx(2e-12)


def test_dead_zone_gain_scales_with_the_output():
    zone, gain = pfd.dead_zone(PHASES, 2 * PHASES, 2e-12, 15e-12)
    assert zone == 0
    assert gain == pytest.approx(2.0)


def test_inverted_detector_raises():
    with pytest.raises(ValueError):
        pfd.dead_zone(PHASES, -PHASES, 2e-12, 15e-12)


def test_dead_zone_needs_both_sides():
    with pytest.raises(ValueError):
        pfd.dead_zone(PHASES[PHASES >= 0], PHASES[PHASES >= 0], 2e-12, 15e-12)
    near = np.abs(PHASES) < 15e-12
    with pytest.raises(ValueError):
        pfd.dead_zone(PHASES[near], PHASES[near], 2e-12, 15e-12)


def test_dead_zone_refuses_garbled_input():
    with pytest.raises(ValueError):
        pfd.dead_zone(PHASES, PHASES[:-1], 2e-12, 15e-12)
    net = PHASES.copy()
    net[4] = np.nan
    with pytest.raises(ValueError):
        pfd.dead_zone(PHASES, net, 2e-12, 15e-12)
    with pytest.raises(ValueError):
        pfd.dead_zone(np.append(PHASES, 0.0), np.append(PHASES, 0.0), 2e-12, 15e-12)


def test_zero_cycle_picks_the_nearest():
    assert pfd.zero_cycle([-1e-12, 0.1e-12, 1e-12]) == 1
    assert pfd.zero_cycle([1e-12, -0.1e-12, -1e-12]) == 1
    with pytest.raises(ValueError):
        pfd.zero_cycle([-1e-12, 1e-12])
    with pytest.raises(ValueError):
        pfd.zero_cycle([])


# SKEW

def test_turn_on_skew_sign():
    wave = detector_waves([0.0], up_delay=3e-12)
    skew = pfd.turn_on_skew(wave, 0.35, 0.0, 4e-9)
    assert skew == pytest.approx(3e-12, abs=0.05e-12)


def test_turn_on_skew_refuses_a_missing_pulse():
    wave = detector_waves([0.0])
    wave["down_gate"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        pfd.turn_on_skew(wave, 0.35, 0.0, 4e-9)


def complements(shift):
    time = np.arange(0, 1e-9, STEP)
    true = trapezoid(time, 200e-12, 60e-12)
    return time, true, 0.7 - trapezoid(time, 200e-12 + shift, 60e-12)


def test_complement_skew_picks_the_worst_in_either_order():
    time, up, upb = complements(5e-12)
    _, dn, dnb = complements(-2e-12)
    waves = {"time": time, "up": up, "upb": upb, "dn": dn, "dnb": dnb}
    assert pfd.complement_skew(waves, 0.35, 0, 0.9e-9) == pytest.approx(-5e-12, abs=0.05e-12)
    waves = {"time": time, "up": dn, "upb": dnb, "dn": up, "dnb": upb}
    assert pfd.complement_skew(waves, 0.35, 0, 0.9e-9) == pytest.approx(-5e-12, abs=0.05e-12)


def test_complement_skew_refuses_a_stuck_output():
    time = np.arange(0, 1e-9, STEP)
    pulse = trapezoid(time, 200e-12, 60e-12)
    waves = {"time": time, "up": pulse, "upb": np.full_like(time, 0.7), "dn": pulse, "dnb": 0.7 - pulse}
    with pytest.raises(ValueError):
        pfd.complement_skew(waves, 0.35, 0, 0.9e-9)


# DECK

def test_deck_loads_the_detector_with_its_wire_alone():
    lines = [line.split() for line in pfd.DECK.read_text().lower().splitlines() if line.strip()]
    options = [words for words in lines if words[0].startswith(".option")]
    assert options
    assert not any(word.startswith("cshunt") for words in options for word in words)
    detector = {"ref", "fb", "up", "upb", "dn", "dnb"}
    capacitors = [words for words in lines if words[0].startswith("c")]
    assert not any(detector & set(words[1:3]) for words in capacitors)


# SHARED RUN

SWEEPS = {"fine": (-1e-12, 0.5e-12, 5), "wide": (-60e-12, 40e-12, 4)}


def shared_record(sweeps=SWEEPS, tref=2 * PERIOD + 1e-9):
    """Both sweeps one after the other, each led by its settling cycle, as the deck runs them."""
    phases = [first + (k - 1) * step for first, step, measured in sweeps.values() for k in range(measured + 1)]
    return detector_waves(phases, first=tref), tref


def test_sweep_parameters_place_the_settling_cycles():
    params = pfd.sweep_parameters(SWEEPS)
    assert params["offset"] == pytest.approx(-1.5e-12)
    assert params["later_offset"] == pytest.approx(-100e-12)
    assert (params["cycles"], params["later_cycles"]) == (6, 5)
    assert (params["step"], params["later_step"]) == (0.5e-12, 40e-12)


def test_first_edge_leaves_the_record_two_periods_and_the_preset_six_ns():
    params = pfd.sweep_parameters(SWEEPS)
    deck = (Path(pfd.__file__).resolve().parent / "pfd.sp").read_text()
    release = float(re.search(r"release=(\d+)n", deck).group(1)) * 1e-9
    assert params["tref"] - 2 / params["fref"] >= 0
    assert params["tref"] - release == pytest.approx(6e-9)


def test_sweep_parameters_refuse_a_third_sweep():
    with pytest.raises(ValueError):
        pfd.sweep_parameters(dict(SWEEPS, extra=(0.0, 1e-12, 3)))


def test_split_sweeps_give_each_sweep_its_own_cycles():
    wave, tref = shared_record()
    stretches = pfd.split_sweeps(wave, SWEEPS, tref, PERIOD)
    assert list(stretches) == ["fine", "wide"]
    for name, (first, step, measured) in SWEEPS.items():
        _, phase, _, _ = pfd.cycle_figures(stretches[name], 0.35, PERIOD)
        expected = [first + (k - 1) * step for k in range(measured + 1)]
        assert phase == pytest.approx(expected, abs=0.05e-12)


def test_split_sweeps_refuse_a_short_record():
    wave, tref = shared_record()
    keep = wave["time"] < tref + 10 * PERIOD
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(pfd.spice.SimulationError):
        pfd.split_sweeps(short, SWEEPS, tref, PERIOD)


def test_split_sweeps_read_every_cycle_of_a_run_that_ends_at_its_tail():
    wave, tref = shared_record()
    last_edge = tref + 10 * PERIOD
    keep = wave["time"] <= last_edge + pfd.TAIL * PERIOD
    ended = {name: values[keep] for name, values in wave.items()}
    stretches = pfd.split_sweeps(ended, SWEEPS, tref, PERIOD)
    _, phase, _, _ = pfd.cycle_figures(stretches["wide"], 0.35, PERIOD)
    assert phase.size == 5
    cut = wave["time"] <= last_edge + 0.7 * PERIOD
    with pytest.raises(pfd.spice.SimulationError):
        pfd.split_sweeps({name: values[cut] for name, values in wave.items()}, SWEEPS, tref, PERIOD)


def test_run_ends_past_the_last_window():
    params = pfd.sweep_parameters(SWEEPS)
    assert params["tail"] == pfd.TAIL
    assert 0.75 < pfd.TAIL < 1.0  # a window closes 3/4 period after its edge, the next edge comes at 1


def test_split_sweeps_refuse_a_record_that_starts_late():
    wave, tref = shared_record()
    with pytest.raises(pfd.spice.SimulationError):
        pfd.split_sweeps(wave, SWEEPS, tref - 2 * PERIOD, PERIOD)
