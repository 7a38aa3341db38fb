import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from dhole import jitter
from dhole.jitter import Crossing, JitterError
from dhole.linear import Loop, Network

SPEC = importlib.util.spec_from_file_location("jitter_bench", Path(__file__).parents[1] / "benches" / "jitter.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = Path(__file__).parent / "cases"
CARRIER = 4e9
RATE = 125e6
DUTY = 0.028
BOLTZMANN = 1.380649e-23


def loop():
    return Loop(400e-6, 140e6, Network(8.66e3, 51e-12, 1.71e-12), n=32, tref=8e-9)


def decibels(values):
    return 10 * np.log10(np.asarray(values, dtype=float))


def lorentzian(frequency, level, corner):
    return level / (1 + (np.asarray(frequency) / corner) ** 2)


# integration

def test_white_phase_noise_integrates_to_its_rms():
    frequency = jitter.offsets(1e4, 62.5e6)
    level = 1e-14
    expected = math.sqrt(level * (62.5e6 - 1e4)) / (2 * math.pi * CARRIER)
    found = jitter.rms_jitter(frequency, np.full(frequency.size, level), CARRIER)
    assert found * 1e15 == pytest.approx(expected * 1e15, rel=1e-3, abs=0)


def test_lorentzian_against_its_closed_form():
    frequency = jitter.offsets(1e4, 62.5e6)
    h, corner = 1e-3, 2e6
    density = h / (frequency**2 + corner**2)
    expected = h / corner * (math.atan(62.5e6 / corner) - math.atan(1e4 / corner))
    assert jitter.integrate(frequency, density) == pytest.approx(expected, rel=1e-3, abs=0)


def test_single_sideband_is_half_the_phase_density():
    assert jitter.single_sideband([2e-11])[0] == pytest.approx(-110.0, rel=0, abs=1e-9)


def test_rms_scales_with_the_square_root_and_the_carrier():
    frequency = jitter.offsets()
    density = 1e-12 / frequency
    base = jitter.rms_jitter(frequency, density, CARRIER)
    assert jitter.rms_jitter(frequency, 4 * density, CARRIER) == pytest.approx(2 * base, rel=1e-9, abs=0)
    assert jitter.rms_jitter(frequency, density, 2 * CARRIER) == pytest.approx(base / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e5], [1.0, -1.0]),
    ([1e5, 1e4], [1.0, 1.0]),
    ([1e4, 1e5, 1e6], [1.0, 1.0]),
    ([1e4, 1e5], [1.0, float("nan")]),
    ([1e4], [1.0]),
    ("garbled", [1.0]),
])
def test_garbled_integration_input_fails(frequency, density):
    with pytest.raises(JitterError):
        jitter.integrate(frequency, density)


def test_empty_offset_range_fails():
    with pytest.raises(JitterError):
        jitter.offsets(1e6, 1e4)


# impulse sensitivity

def test_isf_of_a_sine_has_rms_over_root_two_and_no_dc():
    phases = np.linspace(0, 2 * math.pi, 37, endpoint=False) + 0.05
    grid, values = jitter.periodic(phases, 3.0 * np.sin(phases))
    dc, rms = jitter.isf_figures(values)
    assert abs(dc) < 1e-2 * rms
    assert rms == pytest.approx(3.0 / math.sqrt(2), rel=5e-3, abs=0)
    assert grid.size == jitter.GRID


def test_fourier_fit_recovers_a_series_from_twelve_uneven_phases():
    phases = np.arange(12) * 2 * math.pi / 12 + np.array([0.01, -0.02, 0.03, 0.0, 0.02, -0.01] * 2)

    def series(x):
        return 1.5 + 4 * np.cos(x) - 2 * np.sin(x) + 0.7 * np.cos(2 * x) + 0.3 * np.sin(5 * x)

    grid, values = jitter.fourier_fit(phases, series(phases))
    assert values == pytest.approx(series(grid), rel=1e-9, abs=0)
    dc, rms = jitter.isf_figures(values)
    assert dc == pytest.approx(1.5, rel=1e-9, abs=0)
    assert rms == pytest.approx(math.sqrt(1.5**2 + (16 + 4 + 0.49 + 0.09) / 2), rel=1e-9, abs=0)


def test_fourier_fit_rejects_too_few_and_repeated_phases():
    with pytest.raises(JitterError):
        jitter.fourier_fit([0.0, 1.0], [1.0, 2.0])
    with pytest.raises(JitterError):
        jitter.fourier_fit([0.0, 2 * math.pi, 1.0, 2.0], [1.0, 1.0, 2.0, 3.0])


def test_isf_from_kicks_keeps_the_sign_of_the_shift_and_of_the_charge():
    isf = jitter.isf_from_kicks([0.0, 1.0, 2.0], [2e-3, -1e-3, 0.5e-3], [1e-14, -1e-14, 1e-14])
    assert list(isf / 1e9) == pytest.approx([200.0, 100.0, 50.0], rel=1e-12, abs=0)
    with pytest.raises(JitterError):
        jitter.isf_from_kicks([0.0, 1.0], [1e-3, 1e-3], 0.0)
    with pytest.raises(JitterError):
        jitter.isf_from_kicks([0.0, 1.0], [1e-3, 1e-3], [1e-14, 1e-14, 1e-14])


def test_periodic_rejects_repeated_phases():
    with pytest.raises(JitterError):
        jitter.periodic([0.0, 2 * math.pi, 1.0, 2.0], [1.0, 1.0, 2.0, 3.0])


def stationary(isf, offsets, level, harmonics=jitter.HARMONICS):
    return (np.full((isf.size, offsets.size), level), np.full((isf.size, harmonics), level))


def test_stationary_white_noise_gives_hajimiri_lee():
    grid = np.arange(jitter.GRID) * 2 * math.pi / jitter.GRID
    isf = 2e11 + 5e11 * np.cos(grid) + 1e11 * np.sin(2 * grid)
    offsets = np.array([1e5, 1e6])
    level = 1e-22
    found = jitter.injected_phase_density(offsets, isf, *stationary(isf, offsets, level))
    rms_squared = 2e11**2 + (5e11**2 + 1e11**2) / 2
    assert found == pytest.approx(rms_squared * level / (2 * math.pi * offsets) ** 2, rel=1e-9, abs=0)


def test_flicker_enters_through_the_dc_term_only():
    grid = np.arange(jitter.GRID) * 2 * math.pi / jitter.GRID
    isf = 2e11 + 5e11 * np.cos(grid)
    offsets = np.array([1e4, 1e6])
    flicker = np.tile(1e-18 / offsets, (isf.size, 1))
    found = jitter.injected_phase_density(offsets, isf, flicker, np.zeros((isf.size, 2)))
    assert found == pytest.approx(2e11**2 * 1e-18 / offsets / (2 * math.pi * offsets) ** 2, rel=1e-9, abs=0)


def test_noise_modulation_lines_up_with_the_isf_phase():
    grid = np.arange(jitter.GRID) * 2 * math.pi / jitter.GRID
    offsets = np.array([1e5])
    modulation = (1 + np.cos(grid)) ** 2
    baseband = 1e-18 * modulation[:, None]
    harmonic = np.zeros((grid.size, 1))
    aligned = jitter.injected_phase_density(offsets, 1e11 * (1 + np.cos(grid)), baseband, harmonic)
    opposed = jitter.injected_phase_density(offsets, 1e11 * (1 - np.cos(grid)), baseband, harmonic)
    scale = 1e-18 * 1e22 / (2 * math.pi * offsets) ** 2
    assert aligned == pytest.approx(1.5**2 * scale, rel=1e-9, abs=0)
    assert opposed == pytest.approx(0.5**2 * scale, rel=1e-9, abs=0)


def test_injected_density_rejects_misshaped_input():
    isf = np.ones(8)
    with pytest.raises(JitterError):
        jitter.injected_phase_density([1e5], isf, np.ones((7, 1)), np.ones((8, 1)))
    with pytest.raises(JitterError):
        jitter.injected_phase_density([1e5], isf, -np.ones((8, 1)), np.ones((8, 1)))


def test_frequency_noise_of_a_gain():
    found = jitter.frequency_noise_phase_density([1e6], 100e6, [1e-16])
    assert found[0] == pytest.approx((100e6 / 1e6) ** 2 * 1e-16, rel=1e-12, abs=0)


# kicks

def pwl_points(line):
    text = line[line.index("pwl(") + 4:line.rindex(")")]
    values = np.array([float(field) for field in text.split()])
    return values[0::2], values[1::2]


def sine_runs(period, times, shifts):
    """An unkicked sine and one whose phase steps by shifts (rad) at the kick times."""
    time = np.arange(0, times[-1] + (bench.SPACING + 2) * period, period / 200)
    phase = 2 * math.pi * time / period
    moved = phase + sum(shift * (time > kick) for kick, shift in zip(times, shifts))
    return {"time": time, "diff": np.sin(phase)}, {"time": time, "diff": np.sin(moved)}


def sine_edges(period, cycles):
    return (np.arange(cycles) + 0.25) * period


def test_each_kick_carries_its_stated_charge_with_alternating_sign():
    times = np.arange(bench.KICKS) * 6e-9 + 3e-9
    charges = bench.kick_charges(bench.KICK_CHARGES["tp"])
    time, current = pwl_points(bench.kick_source("tp", charges, times))
    assert np.all(np.diff(time) > 0)
    found = [np.trapezoid(current[(time >= kick - 6e-12) & (time <= kick + 6e-12)],
                          time[(time >= kick - 6e-12) & (time <= kick + 6e-12)]) for kick in times]
    expected = [30.0 * (-1) ** index for index in range(bench.KICKS)]
    assert list(np.array(found) * 1e15) == pytest.approx(expected, rel=1e-6, abs=0)
    assert time[np.argmax(np.abs(current))] == pytest.approx(times[0], rel=1e-9, abs=0)


def test_kicks_follow_the_measured_period_and_cover_one_cycle():
    period = 1 / 4.0053e9
    edges = sine_edges(period, bench.SETTLE_CYCLES + bench.KICKS * bench.SPACING + 3)
    times = bench.kick_times(edges, bench.SETTLE_CYCLES * 250e-12)
    assert 20 <= bench.SPACING <= 30
    cycles = (times - edges[0]) / period
    whole = bench.SETTLE_CYCLES + np.arange(bench.KICKS) * bench.SPACING
    assert np.floor(cycles) == pytest.approx(whole, rel=1e-12, abs=0)
    assert np.mod(cycles, 1) * bench.KICKS == pytest.approx(np.arange(bench.KICKS), rel=1e-6, abs=0)
    with pytest.raises(bench.BenchError):
        bench.kick_times(edges[:-20], bench.SETTLE_CYCLES * 250e-12)


def test_kick_shifts_recovers_alternating_steps_and_their_phase():
    period = 1 / 4.0053e9
    times = bench.kick_times(sine_edges(period, 400), bench.SETTLE_CYCLES * period)
    index = np.arange(times.size)
    steps = 0.01 * (-1.0) ** index * (1 + 0.5 * np.cos(2 * math.pi * index / times.size))
    base, kicked = sine_runs(period, times, steps)
    phases, shifts = bench.kick_shifts(base, kicked, times)
    assert shifts * 1e3 == pytest.approx(steps * 1e3, rel=2e-3, abs=0)
    expected = 2 * math.pi * (0.25 + index / times.size) + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    assert np.max(np.abs(np.angle(np.exp(1j * (phases - expected))))) < 1e-3


def test_kick_shifts_rejects_a_large_kick():
    period = 250e-12
    times = bench.kick_times(sine_edges(period, 400), bench.SETTLE_CYCLES * period)
    base, kicked = sine_runs(period, times, np.full(times.size, 0.5))
    with pytest.raises(bench.BenchError):
        bench.kick_shifts(base, kicked, times)


# the impulse-sensitivity and frozen-noise chain on a tank with a closed-form answer

class Tank:
    """A differential LC tank: a coil of L and series resistance r between tp and tn, a capacitance C and a
    resistor R from each node to ground, and a cross-coupled pair whose current into tp is
    (I0 / 2) tanh(v / Vk) of the tank voltage v = v(tp) - v(tn). The common mode is left out, since
    nothing couples it to v."""

    capacitance = 1e-12
    frequency = 4e9
    quality = 100
    resistance = 1e3
    tail = 2e-3
    knee = 0.5

    def __init__(self):
        self.inductance = 1 / ((2 * math.pi * self.frequency) ** 2 * self.capacitance / 2)
        self.coil = 2 * math.pi * self.frequency * self.inductance / self.quality
        self.state = (1.0, 0.0)
        self.run(60 / self.frequency)

    def derivative(self, voltage, current, kick):
        into = -current + self.tail / 2 * math.tanh(voltage / self.knee) - voltage / (2 * self.resistance) + kick / 2
        return into / (self.capacitance / 2), (voltage - self.coil * current) / self.inductance

    def run(self, stop, line=None, steps=64):
        """RK4 from the settled state to stop, a kick source's PWL current into tp, straight between its points."""
        breaks, currents = [0.0, stop], [0.0, 0.0]
        if line is not None:
            points, values = pwl_points(line)
            keep = (points > 0) & (points < stop)
            breaks = [0.0] + list(points[keep]) + [stop]
            currents = [0.0] + list(values[keep]) + [0.0]
        voltage, current = self.state
        times, values = [0.0], [voltage]
        largest = 1 / self.frequency / steps
        for start, end, first, last in zip(breaks[:-1], breaks[1:], currents[:-1], currents[1:]):
            count = max(1, math.ceil((end - start) / largest))
            step = (end - start) / count
            slope = (last - first) / (end - start)
            for index in range(count):
                kick = first + slope * index * step
                k1 = self.derivative(voltage, current, kick)
                k2 = self.derivative(voltage + step / 2 * k1[0], current + step / 2 * k1[1], kick + slope * step / 2)
                k3 = self.derivative(voltage + step / 2 * k2[0], current + step / 2 * k2[1], kick + slope * step / 2)
                k4 = self.derivative(voltage + step * k3[0], current + step * k3[1], kick + slope * step)
                voltage += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
                current += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
                times.append(start + (index + 1) * step)
                values.append(voltage)
        if line is None:
            self.state = (voltage, current)
        return {"time": np.array(times), "diff": np.array(values)}


@pytest.fixture(scope="module")
def tank_isf():
    tank = Tank()
    stop = (bench.SETTLE_CYCLES + bench.KICKS * bench.SPACING + bench.SPARE_CYCLES) / tank.frequency
    start = tank.state
    base = tank.run(stop)
    tank.state = start
    edges = bench.blocks.crossings(base["time"], base["diff"])
    times = bench.kick_times(edges, bench.SETTLE_CYCLES / tank.frequency)
    charges = bench.kick_charges(bench.KICK_CHARGES["tp"])
    kicked = tank.run(stop, bench.kick_source("tp", charges, times))
    phases, shifts = bench.kick_shifts(base, kicked, times)
    grid, isf = jitter.fourier_fit(phases, jitter.isf_from_kicks(phases, shifts, charges))

    # fundamental amplitude from the rms over whole cycles
    late = (base["time"] >= edges[-41]) & (base["time"] < edges[-1])
    amplitude = math.sqrt(2 * np.trapezoid(base["diff"][late] ** 2, base["time"][late]) / (edges[-1] - edges[-41]))
    return tank, grid, isf, amplitude


def test_isf_of_an_lc_tank_is_cos_over_qmax(tank_isf):
    tank, grid, isf, amplitude = tank_isf
    charge = tank.capacitance * amplitude
    expected = np.cos(grid) / charge
    assert np.max(np.abs(isf - expected)) * charge < 0.04
    dc, rms = jitter.isf_figures(isf)
    assert abs(dc) * charge < 0.01
    assert rms * charge == pytest.approx(1 / math.sqrt(2), rel=0.01, abs=0)


def test_tank_resistor_noise_through_the_chain_gives_leeson(tank_isf):
    """Two resistors R, one at each node, give S_phi = (4kT / R) / (C A)^2 / (2 pi f)^2 through the ISF
    (Hajimiri and Lee), which is Leeson's 2kT / P (f0 / 2 Q f)^2 for their share of the tank's loss."""
    tank, grid, isf, amplitude = tank_isf
    offsets = np.array([1e5, 1e6, 3e7])
    temperature = 300.15
    white = 4 * BOLTZMANN * temperature / tank.resistance
    frozen = np.arange(16) * 2 * math.pi / 16
    densities = {
        ("tp", "tank"): (bench.resample(frozen, np.full((16, offsets.size), white)),
                         bench.resample(frozen, np.full((16, jitter.HARMONICS), white))),
        ("tc", "tank"): (np.zeros((grid.size, offsets.size)), np.zeros((grid.size, jitter.HARMONICS))),
    }
    free = bench.free_running(offsets, {"tp": isf, "tc": np.zeros(grid.size)}, densities)
    expected = white / (tank.capacitance * amplitude) ** 2 / (2 * math.pi * offsets) ** 2
    power = amplitude**2 / (2 * 2 * tank.resistance)
    quality = 2 * math.pi * tank.frequency * 2 * tank.resistance * tank.capacitance / 2
    leeson = 2 * BOLTZMANN * temperature / power * (tank.frequency / (2 * quality * offsets)) ** 2
    assert decibels(leeson) == pytest.approx(decibels(expected / 2), rel=0, abs=1e-9)
    assert decibels(free["tank"] / 2) == pytest.approx(decibels(expected / 2), rel=0, abs=0.2)


# pump, dump and reference

def test_both_on_share_is_the_reset_over_the_reference_period():
    assert bench.both_share({"reset": 224e-12}) * 100 == pytest.approx(2.8, rel=1e-9, abs=0)


def analysis_grid(points_per_decade=50):
    return np.geomspace(1e3, 3e10, int(7.5 * points_per_decade) + 1)


def test_gated_white_noise_passes_with_the_duty():
    frequency = analysis_grid()
    offsets = np.array([1e4, 1e6, 6e7])
    found = jitter.gated_density(offsets, frequency, np.full(frequency.size, 1e-24), RATE, DUTY)
    assert found * 1e24 == pytest.approx(np.full(3, DUTY), rel=1e-9, abs=0)


def test_gated_band_limited_noise_passes_with_the_duty_squared():
    frequency = analysis_grid()
    offsets = np.array([1e4, 1e5])
    white, slow = 1e-25, 1e-22
    density = white + lorentzian(frequency, slow, 1e6)
    found = jitter.gated_density(offsets, frequency, density, RATE, DUTY)
    expected = DUTY * white + DUTY**2 * lorentzian(offsets, slow, 1e6)
    assert found * 1e24 == pytest.approx(expected * 1e24, rel=2e-3, abs=0)


@pytest.mark.parametrize("duty, density", [(1.0, 1e-24), (0.0, 1e-24), (DUTY, -1e-24)])
def test_garbled_gating_fails(duty, density):
    frequency = analysis_grid()
    with pytest.raises(JitterError):
        jitter.gated_density([1e4], frequency, np.full(frequency.size, density), RATE, duty)
    with pytest.raises(JitterError):
        jitter.gated_density([1e4], frequency[frequency < 1e8], np.full(np.count_nonzero(frequency < 1e8), 1e-24),
                             RATE, DUTY)


def noise_table(devices, frequency):
    table = {"frequency": frequency}
    total = np.zeros(frequency.size)
    for name, density in devices.items():
        table[f"onoise_{name}"] = np.sqrt(density)
        total = total + density
    table["onoise_spectrum"] = np.sqrt(total)
    return table


def test_control_sources_weight_the_filter_by_time_and_gate_the_pump():
    frequency = analysis_grid()
    offsets = np.array([1e4, 1e6])
    off = {"r.xlpf.xr1": np.full(frequency.size, 2e-24), "m.xpump.xmsu": np.full(frequency.size, 1e-25),
           "m.xvf.xm1": np.full(frequency.size, 1e-27)}
    both = {"r.xlpf.xr1": np.full(frequency.size, 3e-24), "m.xpump.xmrn1": lorentzian(frequency, 4e-22, 1e6),
            "m.xvf.xm1": np.full(frequency.size, 1e-27)}
    raw = {"off": noise_table(off, frequency), "both": noise_table(both, frequency)}
    found = bench.control_sources(raw, DUTY, offsets, RATE)
    pump = (1 - DUTY) * 1e-25 + DUTY**2 * lorentzian(offsets, 4e-22, 1e6)
    assert found["pump"] * 1e24 == pytest.approx(pump * 1e24, rel=2e-3, abs=0)
    assert found["filter"] * 1e24 == pytest.approx(np.full(2, (1 - DUTY) * 2 + DUTY * 3), rel=1e-6, abs=0)
    assert found["vforce"] * 1e27 == pytest.approx(np.full(2, 1.0), rel=1e-6, abs=0)
    with pytest.raises(bench.BenchError):
        bench.control_sources({"off": raw["off"]}, DUTY, offsets, RATE)


def test_sampled_noise_keeps_its_variance_below_half_the_rate():
    """Sampling once a period folds the whole variance of v into 0 to rate / 2."""
    frequency = analysis_grid()
    level, corner = 1e-15, 1e9
    density = level / (1 + (frequency / corner) ** 8)
    offsets = np.linspace(1e3, RATE / 2, 4001)
    charge_per_volt = 0.375e-15 / 1e-3
    found, tail = jitter.sampled_density(offsets, frequency, density, RATE, charge_per_volt)
    variance = np.trapezoid(found, offsets) / (charge_per_volt * RATE) ** 2
    expected = level * corner * (math.pi / 8) / math.sin(math.pi / 8)
    assert variance * 1e6 == pytest.approx(expected * 1e6, rel=1e-2, abs=0)
    assert tail < bench.FOLD_TAIL


def test_slow_dump_noise_moves_k_fref_squared():
    frequency = analysis_grid()
    density = lorentzian(frequency, 1e-14, 1e5)
    found, _ = jitter.sampled_density([1e3, 1e4], frequency, density, RATE, 0.375e-12)
    expected = (0.375e-12 * RATE) ** 2 * lorentzian(np.array([1e3, 1e4]), 1e-14, 1e5)
    assert found * 1e24 == pytest.approx(expected * 1e24, rel=2e-3, abs=0)


def test_white_dump_noise_to_the_top_of_the_analysis_is_not_converged():
    frequency = analysis_grid()
    _, tail = jitter.sampled_density([1e4], frequency, np.full(frequency.size, 1e-16), RATE, 0.375e-12)
    assert tail > bench.FOLD_TAIL


def dump_run(offset, charge):
    time = np.linspace(0, 5e-9, 1001)
    pulse = np.where(np.abs(time - 1.2e-9) < 0.1e-9, charge / 0.2e-9 * (1 - np.abs(time - 1.2e-9) / 0.1e-9), 0.0) * 2
    return {"time": time, "i(vctl)": pulse + 1e-9, "v(xpump.dump)": np.full(time.size, 0.743 + offset)}


def test_charge_per_volt_of_the_dump_offset():
    runs = [dump_run(0.0, 1e-15), dump_run(10e-3, 4.75e-15)]
    sensitivity, offset = bench.charge_per_volt(runs, 0.5e-9, 1e-9)
    assert sensitivity * 1e12 == pytest.approx(0.375, rel=1e-3, abs=0)
    assert offset * 1e3 == pytest.approx(10.0, rel=1e-9, abs=0)
    with pytest.raises(bench.BenchError):
        bench.charge_per_volt([dump_run(0.0, 1e-15), dump_run(0.1e-3, 2e-15)], 0.5e-9, 1e-9)


def test_crystal_mask_levels():
    found = jitter.single_sideband(jitter.crystal_phase_density([1e4, math.sqrt(1e9), 1e5, 1e6, 3e7]))
    assert found == pytest.approx([-145.0, -150.0, -155.0, -160.0, -160.0], rel=0, abs=1e-9)
    with pytest.raises(JitterError):
        jitter.crystal_phase_density([1e4], mask=((1e5, -150.0), (1e4, -140.0)))


def test_reference_phase_passes_n_squared_inside_the_loop():
    frequency = np.array([1e3, 60e6])
    phase = jitter.crystal_phase_density(frequency)
    found = jitter.through_loop(loop(), frequency, reference_phase=phase)
    assert decibels(found[0] / phase[0]) == pytest.approx(20 * math.log10(32), rel=0, abs=0.05)
    assert decibels(found[1] / phase[1]) < 20 * math.log10(32) - 10
    timing = jitter.through_loop(loop(), frequency, reference_timing=phase / (2 * math.pi * RATE) ** 2)
    assert found * 1e12 == pytest.approx(timing * 1e12, rel=1e-9, abs=0)


# edges

def crossing(**changes):
    values = dict(white=4e-24, frequency=(1e3, 1e9), density=(4e-18, 4e-24), current=100e-6, window=20e-12)
    values.update(changes)
    return Crossing(**values)


def test_edge_variance_is_the_noise_charge_over_the_current():
    expected = 4e-24 * 20e-12 / (2 * (100e-6) ** 2)
    assert math.sqrt(crossing().variance) * 1e15 == pytest.approx(math.sqrt(expected) * 1e15, rel=1e-9, abs=0)
    assert crossing(weight=0.25).variance / crossing().variance == pytest.approx(0.25, rel=1e-12, abs=0)


def test_edge_timing_density_spreads_the_white_part_to_half_the_rate():
    edge = crossing(density=(4e-24, 4e-24))
    density = edge.timing_density(np.array([1e5, 1e7]), 125e6)
    assert density / (2 * edge.variance / 125e6) == pytest.approx([1.0, 1.0], rel=1e-12, abs=0)
    frequency = jitter.offsets(1.0, 62.5e6)
    spread = jitter.integrate(frequency, np.full(frequency.size, 2 * edge.variance / 125e6))
    assert spread / edge.variance == pytest.approx(1.0, rel=1e-3, abs=0)


def test_edge_flicker_moves_the_edge_by_window_over_current():
    edge = crossing()
    at_1k = edge.timing_density(np.array([1e3]), 125e6)[0]
    expected = (20e-12 / 100e-6) ** 2 * (4e-18 - 4e-24) + 2 * edge.variance / 125e6
    assert at_1k / expected == pytest.approx(1.0, rel=1e-6, abs=0)


def test_edge_jitter_adds_in_power():
    first, second = crossing(), crossing(current=50e-6)
    expected = math.sqrt(first.variance + second.variance)
    assert jitter.edge_jitter([first, second]) * 1e15 == pytest.approx(expected * 1e15, rel=1e-12, abs=0)
    assert jitter.edge_jitter([second, first]) * 1e15 == pytest.approx(expected * 1e15, rel=1e-12, abs=0)
    with pytest.raises(JitterError):
        jitter.edge_jitter([])


@pytest.mark.parametrize("changes", [{"current": 0.0}, {"window": -1e-12}, {"density": (1.0,)},
                                     {"frequency": (1e9, 1e3)}, {"density": (1.0, -1.0)}])
def test_garbled_crossing_fails(changes):
    with pytest.raises(JitterError):
        crossing(**changes)


# through the loop

def test_reference_timing_passes_unchanged_inside_the_loop():
    frequency = np.array([1e3])
    found = jitter.through_loop(loop(), frequency, reference_timing=np.array([1e-30]))
    assert found[0] / ((2 * math.pi * 4e9) ** 2 * 1e-30) == pytest.approx(1.0, rel=1e-3, abs=0)


def test_oscillator_noise_is_suppressed_inside_and_kept_outside():
    frequency = np.array([1e4, 60e6])
    found = jitter.through_loop(loop(), frequency, oscillator=np.array([1.0, 1.0]))
    assert found[0] < 1e-4
    assert found[1] == pytest.approx(1.0, rel=0.05, abs=0)


def test_pump_current_refers_through_icp():
    """2 pi N / Icp at low frequency, less the images of the sampled gain, which the detector leaves in:
    1 + sum over m != 0 of G(j 2 pi m fref), summed here term by term."""
    frequency = np.array([1e3])
    model = loop()
    found = jitter.through_loop(model, frequency, control_current=np.array([1e-24]))
    images = np.arange(1, 200001) * RATE
    image_sum = np.sum(model.continuous_gain(images) + model.continuous_gain(images).conj()).real
    expected = (2 * math.pi * 32 / 400e-6 * (1 + image_sum)) ** 2 * 1e-24
    assert found[0] / expected == pytest.approx(1.0, rel=1e-3, abs=0)


def test_through_loop_rejects_offsets_past_nyquist_and_bad_densities():
    with pytest.raises(JitterError):
        jitter.through_loop(loop(), np.array([70e6]), oscillator=np.array([1.0]))
    with pytest.raises(JitterError):
        jitter.through_loop(loop(), np.array([1e6, 2e6]), oscillator=np.array([1.0]))
    with pytest.raises(JitterError):
        jitter.through_loop(loop(), np.array([1e6]), oscillator=np.array([-1.0]))
    with pytest.raises(JitterError):
        jitter.through_loop(loop(), np.array([1e6]), reference_phase=np.array([-1.0]))


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_budget_shares_in_either_order(order):
    frequency = jitter.offsets()
    levels = {"small": 1e-16, "large": 3e-16}
    result = jitter.budget(frequency, {name: np.full(frequency.size, levels[name]) for name in order}, CARRIER)
    assert result["shares"]["large"] == pytest.approx(75.0, rel=1e-9, abs=0)
    assert result["shares"]["small"] == pytest.approx(25.0, rel=1e-9, abs=0)
    expected = math.hypot(result["sources"]["small"], result["sources"]["large"])
    assert result["total"] * 1e15 == pytest.approx(expected * 1e15, rel=1e-12, abs=0)
    alone = jitter.rms_jitter(frequency, np.full(frequency.size, levels["large"]), CARRIER)
    assert result["sources"]["large"] * 1e15 == pytest.approx(alone * 1e15, rel=1e-12, abs=0)


def test_budget_of_nothing_fails():
    with pytest.raises(JitterError):
        jitter.budget(jitter.offsets(), {}, CARRIER)


# the bench's readers

def test_subcircuit_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv a y vdd vss\nXMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15\n"
                       "+ W=1\nXMP y a mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2\nR1 mid vdd 1k\nC1 y vss 1f\n.ends\n")
    assert bench.subcircuit(netlist, "inv") == (["a", "y", "vdd", "vss"], ["mid"])
    with pytest.raises(bench.BenchError):
        bench.subcircuit(netlist, "nand")


def test_raw_reader_and_device_totals():
    raw = bench.read_noise(CASES / "jitter_noise.txt")
    totals = bench.device_totals(raw, "case")
    assert set(totals) == {"m.xa.xm1.msky130_fd_pr__nfet_01v8", "r.xa.r1"}
    assert sum(totals.values()) / raw["onoise_spectrum"] ** 2 == pytest.approx(np.ones(3), rel=1e-6, abs=0)


def test_raw_reader_fails_on_garbled_and_missing_files():
    with pytest.raises(bench.BenchError):
        bench.read_noise(CASES / "garbled.txt")
    with pytest.raises(bench.BenchError):
        bench.read_noise(CASES / "no_such_file.txt")


def test_device_totals_must_add_up():
    raw = bench.read_noise(CASES / "jitter_noise.txt")
    raw["onoise_spectrum"] = raw["onoise_spectrum"] * 1.5
    with pytest.raises(bench.BenchError):
        bench.device_totals(raw, "case")


def test_noise_table_with_nan_in_a_used_column_fails(tmp_path):
    lines = (CASES / "jitter_noise.txt").read_text().splitlines()
    lines[2] = lines[2].replace("6.0e-10", "nan")
    path = tmp_path / "nan.txt"
    path.write_text("\n".join(lines) + "\n")
    raw = bench.read_noise(path)
    with pytest.raises(bench.BenchError):
        bench.device_totals(raw, "case")


def test_offsets_end_exactly_at_half_the_reference():
    frequency = jitter.offsets()
    assert frequency[0] == 1e4 and frequency[-1] == 62.5e6
    assert np.all(jitter.through_loop(loop(), frequency, oscillator=np.ones(frequency.size)) >= 0)
