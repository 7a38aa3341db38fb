import math

import numpy as np
import pytest

from dhole import spur
from dhole.spur import SpurError

PERIOD = 8e-9
FREQUENCY = 1 / PERIOD


def uneven_time(cycles, seed=1):
    """Sample times with uneven steps between 1 and 40 ps, as a transient writes them."""
    steps = np.random.default_rng(seed).uniform(1e-12, 40e-12, size=int(cycles * PERIOD / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= cycles * PERIOD + 50e-12]


def ripple(time, amplitude, slope=0.0, level=0.8, phase=0.3):
    return level + slope * time + amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)


def test_sine_amplitude_without_and_with_ramp():
    time = uneven_time(20)
    flat = spur.fundamental(time, ripple(time, 2e-3), 2e-9, PERIOD, 16)
    rising = spur.fundamental(time, ripple(time, 2e-3, slope=5e3), 2e-9, PERIOD, 16)
    assert flat["amplitude"] == pytest.approx(2e-3, rel=2e-4)
    assert rising["amplitude"] == pytest.approx(flat["amplitude"], rel=2e-5)
    assert rising["drift"] == pytest.approx(5e3 * 16 * PERIOD, rel=1e-3)


def test_untreated_ramp_would_move_the_result():
    # the check above has teeth: the same ramp left in moves the fundamental by far more than its tolerance
    time = uneven_time(20)
    grid = 2e-9 + PERIOD * np.arange(16 * 1024) / 1024
    values = np.interp(grid, time, ripple(time, 2e-3, slope=5e3))
    raw = 2 * abs(np.fft.rfft(values)[16]) / values.size
    assert abs(raw / 2e-3 - 1) > 1e-3


@pytest.mark.parametrize("slope", [5e3, -5e3])
def test_ramp_sign_in_both_orders(slope):
    time = uneven_time(20)
    found = spur.fundamental(time, ripple(time, 1e-3, slope=slope), 2e-9, PERIOD, 16)
    assert found["amplitude"] == pytest.approx(1e-3, rel=2e-4)
    assert math.copysign(1, found["drift"]) == math.copysign(1, slope)
    assert found["drift"] == pytest.approx(slope * 16 * PERIOD, rel=1e-3)


def test_each_cycle_is_cleared_of_a_slow_curve():
    time = uneven_time(20)
    values = ripple(time, 1e-3) + 2e-3 * np.exp(-time / 60e-9)
    found = spur.fundamental(time, values, 0.0, PERIOD, 16)
    assert found["cycle_amplitudes"] == pytest.approx(np.full(16, 1e-3), rel=0.03)
    raw = spur.fundamental(time, ripple(time, 1e-3) + 5e4 * time ** 2, 0.0, PERIOD, 16)
    assert raw["cycle_amplitudes"] == pytest.approx(np.full(16, 1e-3), rel=0.01)


def test_harmonics_stay_out_of_the_fundamental():
    time = uneven_time(12)
    values = ripple(time, 1e-3) + 3e-3 * np.sin(4 * np.pi * FREQUENCY * time) + 2e-3 * np.cos(6 * np.pi * FREQUENCY * time)
    found = spur.fundamental(time, values, 0.0, PERIOD, 12)
    assert found["amplitude"] == pytest.approx(1e-3, rel=5e-4)
    assert found["harmonics"][1] == pytest.approx(3e-3, rel=5e-4)
    assert found["harmonics"][2] == pytest.approx(2e-3, rel=5e-4)


def test_narrow_pulse_gives_twice_its_area_over_the_period():
    width, height, edge = 60e-12, 4e-3, 0.1e-12
    time, values = [], []
    for k in range(10):
        begin = k * PERIOD + 3e-9
        background = k * PERIOD + np.arange(400) * 20e-12
        background = background[(background < begin - 1e-12) | (background > begin + width + 1e-12)]
        time += list(background) + [begin - edge, begin, begin + width, begin + width + edge]
        values += [0.0] * background.size + [0.0, height, height, 0.0]
    order = np.argsort(time)
    time, values = np.array(time)[order], 0.7 + np.array(values)[order]
    found = spur.fundamental(time, values, 0.0, PERIOD, 9)
    area = height * (width + edge)
    assert found["amplitude"] == pytest.approx(2 * area / PERIOD, rel=0.01)


def test_factor_two_in_amplitude_is_six_db():
    time = uneven_time(10)
    small = spur.fundamental(time, ripple(time, 1e-3, slope=-2e3), 0.0, PERIOD, 8)["amplitude"]
    large = spur.fundamental(time, ripple(time, 2e-3, slope=-2e3), 0.0, PERIOD, 8)["amplitude"]
    difference = spur.sideband_dbc(-120e6, large, FREQUENCY) - spur.sideband_dbc(-120e6, small, FREQUENCY)
    assert difference == pytest.approx(20 * math.log10(2), abs=0.01)
    assert difference == pytest.approx(6.02, abs=0.01)


def test_sideband_known_answer_and_gain_sign():
    # 4 mV at 120 MHz/V: index 3.84e-3, sideband 1.92e-3
    assert spur.sideband_dbc(120e6, 4e-3, 125e6) == pytest.approx(-54.334, abs=0.01)
    assert spur.sideband_dbc(-120e6, 4e-3, 125e6) == pytest.approx(-54.334, abs=0.01)
    assert spur.sideband_dbc(160e6, 12e-3, 125e6) == pytest.approx(-42.29, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (120e6, 0.0), (120e6, -1e-3), (math.nan, 1e-3), (120e6, 1.0)])
def test_sideband_rejects_bad_input(kvco, amplitude):
    with pytest.raises(SpurError):
        spur.sideband_dbc(kvco, amplitude, 125e6)


def test_settled_window_passes_and_moving_one_fails():
    time = uneven_time(20)
    found = spur.fundamental(time, ripple(time, 1e-3, slope=1e3), 0.0, PERIOD, 16)
    assert spur.check_settled(found, 1e-3, 0.1e-3, 0.05) < 0.05 * 1e-3

    with pytest.raises(SpurError, match="drifts"):
        spur.check_settled(spur.fundamental(time, ripple(time, 1e-3, slope=2e4), 0.0, PERIOD, 16), 1e-3, 0.1e-3, 0.05)

    settling = 0.8 + 2e-3 * np.exp(-time / 30e-9) + 1e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(SpurError, match="off the trend"):
        spur.check_settled(spur.fundamental(time, settling, 0.0, PERIOD, 16), 1e-3, 0.1e-3, 0.5)

    growing = 0.8 + 1e-3 * (1 + time / (40 * PERIOD)) * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(SpurError, match="fundamental of one cycle"):
        spur.check_settled(spur.fundamental(time, growing, 0.0, PERIOD, 16), 1e-3, 0.1e-3, 0.05)


@pytest.mark.parametrize("case", ["short", "outside", "one_sample", "backwards", "not_finite", "shape", "sparse", "period"])
def test_garbled_or_short_input_fails(case):
    time = uneven_time(10)
    values = ripple(time, 1e-3)
    start, period, cycles = 0.0, PERIOD, 8
    if case == "short":
        cycles = 1
    elif case == "outside":
        cycles = 12
    elif case == "one_sample":
        time, values = time[:1], values[:1]
    elif case == "backwards":
        time = time.copy()
        time[100], time[101] = time[101], time[100]
    elif case == "not_finite":
        values = values.copy()
        values[50] = np.nan
    elif case == "shape":
        values = values[:-1]
    elif case == "sparse":
        time = np.linspace(0, 10 * PERIOD, 30)
        values = ripple(time, 1e-3)
    elif case == "period":
        period = -PERIOD
    with pytest.raises(SpurError):
        spur.fundamental(time, values, start, period, cycles)
