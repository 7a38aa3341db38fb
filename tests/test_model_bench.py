import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dhole import linear, tuning

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).parents[1] / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

R, C1, C2 = 8.66e3, 51e-12, 1.71e-12
VOLTS = np.array([0.30, 0.45, 0.65, 0.85, 1.05, 1.24, 1.40])
TAPS = [0.45, 0.846, 1.242]


def table(shift=0.0, gain=120e6):
    """Eight straight bands 45 MHz apart, band 3 at 4.0 GHz on the middle tap, moved by shift."""
    return {"vctrl": VOLTS, "temperature": 0.0,
            "bands": [4.0e9 + 45e6 * (3 - band) - gain * (VOLTS - TAPS[1]) + shift for band in range(8)]}


def measured(cold=12e6, hot=-12e6):
    parameters = {"vdd": 1.8, "temp": 27.0, "vco_vctrl": VOLTS, "pump_vctrl": np.array([0.30, 0.85, 1.40]),
                  "filter_r": R, "filter_c1": C1, "filter_c2": C2, "vforce_tap": np.array(TAPS), "vforce_r": 1e3,
                  "pfd_reset": 150e-12}
    for band, curve in enumerate(table()["bands"]):
        parameters[f"vco_band{band}"] = curve
    for code in range(16):
        parameters[f"pump_source{code}"] = np.full(3, 20e-6 * (14 + code))
        parameters[f"pump_sink{code}"] = np.full(3, 20e-6 * (14 + code))
    frequency = np.logspace(4, 8, 81)
    cold_table, hot_table = table(cold), table(hot)
    cold_table["temperature"], hot_table["temperature"] = -40.0, 125.0
    return {
        "parameters": parameters,
        "admittance": {
            "frequency": frequency,
            "load": {"lpf": linear.Network(R, C1, C2).admittance(frequency)},
            "pump": {state: np.zeros(frequency.size, dtype=complex) for state in ("off", "up", "dn", "both")},
        },
        "cross_temperature": {-40.0: cold_table, 125.0: hot_table},
    }


def crossover(icp, kvco=120e6):
    return linear.Loop(icp, kvco, linear.Network(R, C1, C2), n=32, tref=8e-9).crossover()


def test_bandwidth_over_bands_follows_the_trim():
    figures = model.model_figures(measured(), 1460)
    # every band reads D = 71, 73 or 74 counts, so the pump runs 21 or 20 units of 20 uA
    assert figures["bw_min_mhz"] == pytest.approx(crossover(400e-6) * 1e-6, rel=1e-3, abs=0)
    assert figures["bw_max_mhz"] == pytest.approx(crossover(420e-6) * 1e-6, rel=1e-3, abs=0)
    assert 60 < figures["pm_min_deg"] < 70


def test_cross_temperature_moves_the_lock_point_by_the_drift():
    reach = (22.5e6 + tuning.count_step(512)) / 120e6
    figures = model.model_figures(measured(cold=12e6, hot=-12e6), 1460)
    assert figures["vctrl_cross_min_v"] == pytest.approx(TAPS[1] - reach - 0.2, rel=1e-6, abs=0)
    assert figures["vctrl_cross_max_v"] == pytest.approx(TAPS[1] + reach + 0.2, rel=1e-6, abs=0)
    # both directions are taken, so drift of the other sign gives the same extremes
    swapped = model.model_figures(measured(cold=-12e6, hot=12e6), 1460)
    assert swapped["vctrl_cross_min_v"] == pytest.approx(figures["vctrl_cross_min_v"], rel=1e-6, abs=0)
    assert swapped["vctrl_cross_max_v"] == pytest.approx(figures["vctrl_cross_max_v"], rel=1e-6, abs=0)
    # an unequal drift sets the worst end by its larger part
    unequal = model.model_figures(measured(cold=6e6, hot=-18e6), 1460)
    assert unequal["vctrl_cross_max_v"] == pytest.approx(TAPS[1] + reach + 0.2, rel=1e-6, abs=0)


def test_cross_temperature_bandwidth_takes_the_new_gain():
    steep = measured()
    steep["cross_temperature"][125.0] = dict(table(gain=180e6), temperature=125.0)
    figures = model.model_figures(steep, 1460)
    assert figures["bw_cross_max_mhz"] > 1.3 * figures["bw_max_mhz"]


def test_missing_extreme_fails():
    partial = measured()
    del partial["cross_temperature"][125.0]
    with pytest.raises(model.BenchError):
        model.model_figures(partial, 1460)


def test_settling_length():
    errors = 100e-12 * np.exp(-np.arange(400) / 30.0)
    # within 5 ps once 100 exp(-k/30) < 5, from cycle 90, plus the 8 cycles of the lock rows
    assert model.settling_length(errors) == 90 + 8
    assert model.settling_length(np.zeros(400)) == model.SHORTEST_RUN
    with pytest.raises(model.BenchError):
        model.settling_length(100e-12 * np.exp(-np.arange(400) / 200.0))


def test_model_agreement_in_percent_of_the_step():
    step = 200e-12 * np.exp(-np.arange(40) / 10.0)
    settle = step.copy()
    settle[20] += 10e-12
    transistors = step[:10].copy()
    transistors[3] -= 4e-12
    found = model.model_agreement(settle, transistors, step)
    # 10 ps and 4 ps of a 200 ps step
    assert found["settle_model_error_pct"] == pytest.approx(5.0, rel=1e-9, abs=0)
    assert found["transistor_model_error_pct"] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert found["model_error_pct"] == pytest.approx(5.0, rel=1e-9, abs=0)


def test_model_agreement_takes_the_worse_run_in_both_orders():
    step = 200e-12 * np.exp(-np.arange(40) / 10.0)
    settle = step - 6e-12
    transistors = step[:10] + 14e-12
    found = model.model_agreement(settle, transistors, step)
    assert found["model_error_pct"] == pytest.approx(7.0, rel=1e-9, abs=0)
    found = model.model_agreement(step + 14e-12, step[:10] - 6e-12, step)
    assert found["model_error_pct"] == pytest.approx(7.0, rel=1e-9, abs=0)
    assert found["transistor_model_error_pct"] == pytest.approx(3.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("settle, transistors", [(30, 10), (40, 0), (40, 41)])
def test_model_agreement_with_missing_cycles_fails(settle, transistors):
    with pytest.raises(model.BenchError):
        model.model_agreement(np.zeros(settle), np.zeros(transistors), np.zeros(40))


def open_loop(drift_per_cycle, cycles=10):
    return model.STEP + drift_per_cycle * np.arange(cycles)


def test_correction_of_a_working_loop():
    # the loop takes 40 % of the step off in nine cycles, the oscillator alone would stay put
    errors = model.STEP * (1 - 0.4 * np.arange(10) / 9)
    found = model.correction(errors, open_loop(0.0))
    assert found["fall"] * 1e12 == pytest.approx(80, rel=1e-9, abs=0)
    assert found["against_open_loop"] * 1e12 == pytest.approx(80, rel=1e-9, abs=0)
    assert found["open_loop_drift"] == 0


def test_correction_against_a_slow_oscillator():
    # 0.07 % slow is 5.6 ps later every cycle, 50.4 ps over the run
    errors = model.STEP - 60e-12 * np.arange(10) / 9
    found = model.correction(errors, open_loop(5.6e-12))
    assert found["against_open_loop"] * 1e12 == pytest.approx(110.4, rel=1e-9, abs=0)
    assert found["open_loop_drift"] * 1e12 == pytest.approx(50.4, rel=1e-9, abs=0)


@pytest.mark.parametrize("errors, drift, message", [
    # a dead pump: the error stays at the step
    (np.full(10, model.STEP), 0.0, "error fell by 0.0 ps over the run and ends 0.0 ps below"),
    # the error grows after the step
    (model.STEP + 60e-12 * np.arange(10) / 9, 0.0, "error fell by -60.0 ps over the run and ends -60.0 ps below"),
    # a dead pump with the oscillator 0.07 % fast falls 50.4 ps, all of it the oscillator's own drift
    (open_loop(-5.6e-12), -5.6e-12, "error ends 0.0 ps below the open-loop oscillator's, 50 ps needed"),
    # the loop pulls 30 ps against a fast oscillator, so the error falls 80 ps in all
    (open_loop(-5.6e-12) - 30e-12 * np.arange(10) / 9, -5.6e-12, "error ends 30.0 ps below the open-loop"),
    # a slow oscillator does not excuse a fall short of a quarter of the step
    (model.STEP - 40e-12 * np.arange(10) / 9, 5.6e-12, "error fell by 40.0 ps over the run, 50 ps needed"),
])
def test_correction_short_of_a_quarter_step_fails(errors, drift, message):
    with pytest.raises(model.BenchError, match=message):
        model.correction(errors, open_loop(drift))


@pytest.mark.parametrize("errors, path", [(10, 9), (1, 1), (0, 0)])
def test_correction_with_missing_cycles_fails(errors, path):
    with pytest.raises(model.BenchError, match="open-loop cycles"):
        model.correction(np.full(errors, model.STEP), np.full(path, model.STEP))
