import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


# BAND CHOICE

def test_band_bits_msb_first():
    assert loop.band_bits(22) == {"band_bit4": 1, "band_bit3": 0, "band_bit2": 1, "band_bit1": 1, "band_bit0": 0}
    with pytest.raises(ValueError):
        loop.band_bits(32)


def test_predicted_band_on_linear_period():
    # period 300 ps at code 0, falling 4 ps a code
    def frequency(code):
        return 1 / (300e-12 - 4e-12 * code)

    target = frequency(13)
    assert loop.predicted_band((16, frequency(16)), (24, frequency(24)), target) == 13
    assert loop.predicted_band((24, frequency(24)), (16, frequency(16)), target) == 13


def test_predicted_band_refuses_falling_frequency_and_bad_input():
    with pytest.raises(ValueError):
        loop.predicted_band((16, 5e9), (24, 4e9), 4e9)
    with pytest.raises(ValueError):
        loop.predicted_band((16, 4e9), (16, 4e9), 4e9)
    with pytest.raises(ValueError):
        loop.predicted_band((16, float("nan")), (24, 5e9), 4e9)


def test_nearest_band_either_order():
    assert loop.nearest_band({15: 3.81e9, 16: 3.97e9, 17: 4.10e9}, 4e9) == 16
    assert loop.nearest_band({17: 4.02e9, 16: 3.97e9}, 4e9) == 17
    assert loop.nearest_band({16: 3.97e9, 17: 4.02e9}, 4e9) == 17
    with pytest.raises(ValueError):
        loop.nearest_band({}, 4e9)
    with pytest.raises(ValueError):
        loop.nearest_band({16: -1.0}, 4e9)


# PUMP CODE

def test_icp_code_brings_gain_to_plan():
    # 70 uA at code 4 times 4.8 GHz/V is the plan
    assert loop.icp_code(4.8e9) == 4
    assert loop.icp_code(8.0e9) == 1
    assert loop.icp_code(9.8e9) == 0
    assert loop.icp_code(5.9e9) == 3
    assert loop.icp_code(3.2e9) == 7
    # a gain twice the plan cannot go below code 0
    assert loop.icp_code(20e9) == 0


def test_icp_code_refuses_bad_gain():
    for kvco in (0.0, -5e9, float("nan")):
        with pytest.raises(ValueError):
            loop.icp_code(kvco)


def test_icp_bits_msb_first():
    assert loop.icp_bits(6) == {"icp_bit2": 1, "icp_bit1": 1, "icp_bit0": 0}
    assert loop.icp_bits(1) == {"icp_bit2": 0, "icp_bit1": 0, "icp_bit0": 1}
    with pytest.raises(ValueError):
        loop.icp_bits(8)


# COUNT AND CORRECTION

def test_counts_per_period():
    clock = np.arange(0, 100) * 0.25e-9 + 0.1e-9
    fb = np.array([0.0, 16, 32, 47]) * 0.25e-9 + 0.05e-9
    assert loop.counts_per_period(fb, clock).tolist() == [16, 16, 15]


def test_counts_per_period_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop.counts_per_period([1e-9], [0.5e-9, 1.5e-9])
    with pytest.raises(ValueError):
        loop.counts_per_period([1e-9, 2e-9], [])
    with pytest.raises(ValueError):
        loop.counts_per_period([2e-9, 1e-9], [0.5e-9, 1.5e-9])


def test_correction_sign():
    edges = np.arange(30)
    settling = -40e-12 * np.exp(-edges / 4)
    falling = 0.35 - 1e-3 * (1 - np.exp(-edges / 4))
    rising = 0.35 + 1e-3 * (1 - np.exp(-edges / 4))
    # fb leading must lower vctrl, fb lagging raise it
    assert loop.correction_is_right(settling, falling, 0.0, 5, 10e-12)
    assert not loop.correction_is_right(settling, rising, 0.0, 5, 10e-12)
    assert loop.correction_is_right(-settling, rising, 0.0, 5, 10e-12)
    assert not loop.correction_is_right(-settling, falling, 0.0, 5, 10e-12)
    # the error is taken from the settled offset
    assert loop.correction_is_right(settling + 60e-12, rising, 0.0, 5, 10e-12)
    assert loop.correction_is_right(settling + 60e-12, falling, 60e-12, 5, 10e-12)


def test_correction_refuses_short_mismatched_or_errorless_input():
    with pytest.raises(ValueError):
        loop.correction_is_right(np.ones(5), np.ones(5), 0.0, 5, 10e-12)
    with pytest.raises(ValueError):
        loop.correction_is_right(np.ones(20), np.ones(19), 0.0, 5, 10e-12)
    with pytest.raises(ValueError):
        loop.correction_is_right(np.full(20, 3e-12), np.ones(20), 0.0, 5, 10e-12)


def test_control_shift_sign_and_size():
    # a held fb period 0.3 percent long: the ring is 12 MHz slow at 4 GHz
    slow = loop.control_shift(4.012e-9, 250e6, 16, 6e9)
    assert slow == pytest.approx(16 * (250e6 - 1 / 4.012e-9) / 6e9)
    assert slow == pytest.approx(2.0e-3, rel=0.01)
    assert loop.control_shift(3.988e-9, 250e6, 16, 6e9) == pytest.approx(-2.0e-3, rel=0.01)
    assert loop.control_shift(4.0e-9, 250e6, 16, 6e9) == pytest.approx(0.0, abs=1e-12)


def test_control_shift_refuses_bad_input():
    with pytest.raises(ValueError):
        loop.control_shift(4.0e-9, 250e6, 16, 0.0)
    with pytest.raises(ValueError):
        loop.control_shift(float("nan"), 250e6, 16, 6e9)
    with pytest.raises(ValueError):
        loop.control_shift(8.0e-9, 250e6, 16, 6e9)


def test_release_time_follows_fb():
    fb = np.array([0.26e-9, 3.96e-9, 7.96e-9])
    assert loop.release_time(fb, 40e-12, 250e6) == pytest.approx(4.0e-9)
    with pytest.raises(ValueError):
        loop.release_time(fb, -10e-12, 250e6)
    with pytest.raises(ValueError):
        loop.release_time(np.array([3.96e-9, 5.96e-9]), 40e-12, 250e6)
    with pytest.raises(ValueError):
        loop.release_time(np.array([3.96e-9]), 40e-12, 250e6)


# POWER

def test_mean_power_of_square_current():
    t = np.linspace(0, 8e-9, 8001)
    current = -np.where((t % 4e-9) < 1e-9, 8e-3, 4e-3)
    # 5 mA average from 0.7 V
    assert loop.mean_power(t, current, 0.7, 0, 8e-9) == pytest.approx(3.5e-3, rel=1e-3)
    assert loop.mean_power(t, -current, 0.7, 0, 8e-9) == pytest.approx(-3.5e-3, rel=1e-3)


def test_mean_power_refuses_bad_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        loop.mean_power(t, np.ones(11), 0.7, 0, 2e-9)
    with pytest.raises(ValueError):
        loop.mean_power(t, np.ones(10), 0.7, 0, 1e-9)
