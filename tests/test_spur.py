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
    assert flat["amplitude"] == pytest.approx(2e-3, rel=2e-4, abs=0)
    assert rising["amplitude"] == pytest.approx(flat["amplitude"], rel=2e-5, abs=0)
    assert rising["drift"] == pytest.approx(5e3 * 16 * PERIOD, rel=1e-3, abs=0)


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
    assert found["amplitude"] == pytest.approx(1e-3, rel=2e-4, abs=0)
    assert math.copysign(1, found["drift"]) == math.copysign(1, slope)
    assert found["drift"] == pytest.approx(slope * 16 * PERIOD, rel=1e-3, abs=0)


def test_each_cycle_is_cleared_of_a_slow_curve():
    time = uneven_time(20)
    values = ripple(time, 1e-3) + 2e-3 * np.exp(-time / 60e-9)
    found = spur.fundamental(time, values, 0.0, PERIOD, 16)
    assert found["cycle_amplitudes"] == pytest.approx(np.full(16, 1e-3), rel=0.03, abs=0)
    raw = spur.fundamental(time, ripple(time, 1e-3) + 5e4 * time ** 2, 0.0, PERIOD, 16)
    assert raw["cycle_amplitudes"] == pytest.approx(np.full(16, 1e-3), rel=0.01, abs=0)


def test_harmonics_stay_out_of_the_fundamental():
    time = uneven_time(12)
    values = ripple(time, 1e-3) + 3e-3 * np.sin(4 * np.pi * FREQUENCY * time) + 2e-3 * np.cos(6 * np.pi * FREQUENCY * time)
    found = spur.fundamental(time, values, 0.0, PERIOD, 12)
    assert found["amplitude"] == pytest.approx(1e-3, rel=5e-4, abs=0)
    assert found["harmonics"][1] == pytest.approx(3e-3, rel=5e-4, abs=0)
    assert found["harmonics"][2] == pytest.approx(2e-3, rel=5e-4, abs=0)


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
    assert found["amplitude"] == pytest.approx(2 * area / PERIOD, rel=0.01, abs=0)


def test_factor_two_in_amplitude_is_six_db():
    time = uneven_time(10)
    small = spur.fundamental(time, ripple(time, 1e-3, slope=-2e3), 0.0, PERIOD, 8)["amplitude"]
    large = spur.fundamental(time, ripple(time, 2e-3, slope=-2e3), 0.0, PERIOD, 8)["amplitude"]
    difference = spur.sideband_dbc(-120e6, large, FREQUENCY) - spur.sideband_dbc(-120e6, small, FREQUENCY)
    assert difference == pytest.approx(20 * math.log10(2), rel=2e-3, abs=0)
    assert difference == pytest.approx(6.02, rel=2e-3, abs=0)


def test_sideband_known_answer_and_gain_sign():
    # 4 mV at 120 MHz/V: index 3.84e-3, sideband 1.92e-3; a lost factor of 2 reads 6 dB off
    assert spur.sideband_dbc(120e6, 4e-3, 125e6) == pytest.approx(-54.334, rel=2e-4, abs=0)
    assert spur.sideband_dbc(-120e6, 4e-3, 125e6) == pytest.approx(-54.334, rel=2e-4, abs=0)
    assert spur.sideband_dbc(160e6, 12e-3, 125e6) == pytest.approx(-42.29, rel=2e-4, abs=0)
    # 32.7 uV at 142.6 MHz/V, the settled ripple at tt
    assert spur.sideband_dbc(142.6e6, 32.7e-6, 125e6) == pytest.approx(20 * math.log10(142.6e6 * 32.7e-6 / 250e6),
                                                                         rel=1e-9, abs=0)
    assert spur.sideband_dbc(142.6e6, 32.7e-6, 125e6) == pytest.approx(-94.59, rel=2e-4, abs=0)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (120e6, 0.0), (120e6, -1e-3), (math.nan, 1e-3), (120e6, 1.0)])
def test_sideband_rejects_bad_input(kvco, amplitude):
    with pytest.raises(SpurError):
        spur.sideband_dbc(kvco, amplitude, 125e6)


def test_settled_window_passes_and_moving_one_fails():
    time = uneven_time(20)
    found = spur.fundamental(time, ripple(time, 1e-3, slope=1e3), 0.0, PERIOD, 16)
    assert spur.check_settled(found, 0.01e-15, 0.05e-15, 20e-6, 0.05) < 0.05 * 1e-3

    settling = 0.8 + 2e-3 * np.exp(-time / 30e-9) + 1e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(SpurError, match="off the trend"):
        spur.check_settled(spur.fundamental(time, settling, 0.0, PERIOD, 16), 0.0, 0.05e-15, 20e-6, 0.5)

    growing = 0.8 + 1e-3 * (1 + time / (40 * PERIOD)) * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(SpurError, match="fundamental of one cycle"):
        spur.check_settled(spur.fundamental(time, growing, 0.0, PERIOD, 16), 0.0, 0.05e-15, 20e-6, 0.05)


@pytest.mark.parametrize("charge", [0.06e-15, -0.06e-15, 0.13e-15, math.nan])
def test_net_charge_a_cycle_too_large_fails(charge):
    # 0.13 fC a cycle is the ramp of 2.5 uV a cycle on the filter that the 88-cycle run at tt ended with
    time = uneven_time(20)
    found = spur.fundamental(time, ripple(time, 1e-3), 0.0, PERIOD, 16)
    with pytest.raises(SpurError, match="net charge"):
        spur.check_settled(found, charge, 0.05e-15, 20e-6, 0.05)


@pytest.mark.parametrize("charge", [0.0, 0.049e-15, -0.049e-15])
def test_net_charge_a_cycle_small_passes(charge):
    time = uneven_time(20)
    found = spur.fundamental(time, ripple(time, 1e-3), 0.0, PERIOD, 16)
    spur.check_settled(found, charge, 0.05e-15, 20e-6, 0.05)


def pulse_train(charges, width=100e-12, delay=3e-9, seed=2):
    """Current pulses of the given charges, one a period, on an uneven grid, with a linear rise and fall."""
    edge = 20e-12
    grid = uneven_time(len(charges) + 1, seed)
    points = []
    for cycle, _ in enumerate(charges):
        begin = cycle * PERIOD + delay
        points += [begin, begin + edge, begin + edge + width, begin + 2 * edge + width]
    time = np.unique(np.concatenate((grid, points)))
    current = np.zeros_like(time)
    for cycle, charge in enumerate(charges):
        begin = cycle * PERIOD + delay
        height = charge / (width + edge)
        current += np.interp(time, [begin, begin + edge, begin + edge + width, begin + 2 * edge + width],
                             [0, height, height, 0], left=0, right=0)
    return time, current


def test_cycle_charges_known_answer():
    charges = np.array([1e-15, -0.5e-15, 2e-15, 0.25e-15])
    time, current = pulse_train(charges)
    bounds = PERIOD * np.arange(5) + 1.234e-9
    found = spur.cycle_charges(time, current + 3e-9, bounds)
    # 3 nA of leakage adds 24 aC a cycle
    assert found == pytest.approx(charges + 3e-9 * PERIOD, rel=1e-9, abs=0)
    assert spur.cycle_charges(time, current, bounds) == pytest.approx(charges, rel=1e-9, abs=0)


def test_cycle_charges_bound_inside_a_segment():
    # a constant current from a bound between two samples: half a segment holds half its charge
    time = np.array([0.0, 2e-9, 4e-9])
    current = np.array([1e-6, 1e-6, 3e-6])
    found = spur.cycle_charges(time, current, [1e-9, 2e-9, 3e-9])
    assert found == pytest.approx([1e-15, 1.5e-15], rel=1e-12, abs=0)


@pytest.mark.parametrize("case", ["outside", "backwards", "not_finite", "shape", "one_bound"])
def test_cycle_charges_garbled_input_fails(case):
    time, current = pulse_train([1e-15, 1e-15])
    bounds = np.array([1e-9, 9e-9, 17e-9])
    if case == "outside":
        bounds = bounds + 10e-9
    elif case == "backwards":
        bounds = bounds[::-1]
    elif case == "not_finite":
        current = current.copy()
        current[10] = np.inf
    elif case == "shape":
        current = current[:-1]
    elif case == "one_bound":
        bounds = bounds[:1]
    with pytest.raises(SpurError):
        spur.cycle_charges(time, current, bounds)


def test_worst_static_error_in_both_orders():
    assert spur.worst_point({"low": -10.2, "high": 6.1}, magnitude=True) == "low"
    assert spur.worst_point({"high": 6.1, "low": -10.2}, magnitude=True) == "low"
    assert spur.worst_point({"low": -3.1, "lock": 1.0, "high": 14.3}, magnitude=True) == "high"
    assert spur.worst_point({"high": 14.3, "lock": 1.0, "low": -3.1}, magnitude=True) == "high"


def test_worst_spur_in_both_orders():
    assert spur.worst_point({"lock": -94.6, "high": -82.1}) == "high"
    assert spur.worst_point({"high": -82.1, "lock": -94.6}) == "high"
    assert spur.worst_point({"lock": -80.0, "high": -82.1}) == "lock"
    assert spur.worst_point({"high": -82.1, "lock": -80.0}) == "lock"
    # by value, a sideband of -100 dBc is not the worst
    assert spur.worst_point({"lock": -100.0, "high": -85.6}) == "high"


@pytest.mark.parametrize("values", [{}, {"low": math.nan, "high": 1.0}, {"lock": -90.0, "high": math.inf}])
def test_worst_point_garbled_input_fails(values):
    with pytest.raises(SpurError):
        spur.worst_point(values)
    with pytest.raises(SpurError):
        spur.worst_point(values, magnitude=True)
