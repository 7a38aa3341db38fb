import math
from pathlib import Path

import numpy as np
import pytest

from dhole import tuning
from dhole.tuning import TuningError

CASES = Path(__file__).parent / "cases"
VOLTAGES = [0.40, 0.60, 0.85, 1.10, 1.30]


def straight(volts):
    return 4.10e9 - 120e6 * (np.asarray(volts) - 0.40)


def bowed(volts):
    volts = np.asarray(volts)
    return 4.10e9 - 100e6 * (volts - 0.40) - 40e6 * (volts - 0.40) ** 2


def test_count_step():
    assert tuning.count_step(512) == pytest.approx(3.90625e6, rel=1e-12, abs=0)
    assert tuning.count_step(1536) == pytest.approx(1.3020833e6, rel=1e-7, abs=0)


def test_frequency_and_voltage_are_inverse():
    frequencies = straight(VOLTAGES)
    assert tuning.frequency_at(VOLTAGES, frequencies, 0.50) == pytest.approx(4.088e9, rel=1e-9, abs=0)
    assert tuning.voltage_at(VOLTAGES, frequencies, 4.05e9) == pytest.approx(0.40 + 50 / 120, rel=1e-9, abs=0)
    for volts in (0.35, 0.72, 1.29, 1.36):
        found = tuning.voltage_at(VOLTAGES, frequencies, tuning.frequency_at(VOLTAGES, frequencies, volts))
        assert found == pytest.approx(volts, rel=1e-9, abs=0)


def test_end_segment_extrapolation():
    frequencies = [4.10e9, 4.08e9, 4.00e9, 3.96e9, 3.95e9]
    assert tuning.frequency_at(VOLTAGES, frequencies, 1.40) == pytest.approx(3.945e9, rel=1e-12, abs=0)
    assert tuning.frequency_at(VOLTAGES, frequencies, 0.30) == pytest.approx(4.11e9, rel=1e-12, abs=0)


def test_kinked_curve_uses_the_segment_and_points_around_vctrl():
    frequencies = [4.10e9, 4.08e9, 4.00e9, 3.96e9, 3.95e9]
    assert tuning.frequency_at(VOLTAGES, frequencies, 0.70) == pytest.approx(4.048e9, rel=1e-12, abs=0)
    assert tuning.frequency_at(VOLTAGES, frequencies, 1.20) == pytest.approx(3.955e9, rel=1e-12, abs=0)
    assert tuning.voltage_at(VOLTAGES, frequencies, 4.048e9) == pytest.approx(0.70, rel=1e-12, abs=0)
    assert tuning.voltage_at(VOLTAGES, frequencies, 3.955e9) == pytest.approx(1.20, rel=1e-12, abs=0)
    # the points either side of 0.85 V lie 0.25 V away, so the parabola's slope there is the central difference
    assert tuning.slope_at(VOLTAGES, frequencies, 0.85) == pytest.approx(-0.12e9 / 0.50, rel=1e-9, abs=0)


def test_slope_sign_and_size():
    assert tuning.slope_at(VOLTAGES, straight(VOLTAGES), 0.9) == pytest.approx(-120e6, rel=1e-9, abs=0)
    frequencies = bowed(VOLTAGES)
    assert tuning.slope_at(VOLTAGES, frequencies, 0.85) == pytest.approx(-100e6 - 80e6 * 0.45, rel=1e-9, abs=0)


def test_curve_must_fall_and_be_finite():
    with pytest.raises(TuningError):
        tuning.frequency_at(VOLTAGES, straight(VOLTAGES)[::-1], 0.8)
    with pytest.raises(TuningError):
        tuning.voltage_at(VOLTAGES[::-1], straight(VOLTAGES), 4.0e9)
    with pytest.raises(TuningError):
        tuning.slope_at(VOLTAGES, [4.1e9, math.nan, 4.0e9, 3.9e9, 3.8e9], 0.8)
    with pytest.raises(TuningError):
        tuning.frequency_at(VOLTAGES[:4], straight(VOLTAGES), 0.8)


def test_trim_code_rounds_as_the_logic():
    assert tuning.trim_code(73, 1460) == (6, False)
    # 1460 / 97 = 15.05 and 1460 / 104 = 14.04, so 15 units and 14 units
    assert tuning.trim_code(97, 1460) == (1, False)
    assert tuning.trim_code(104, 1460) == (0, False)
    # 1460 / 78 = 18.7 rounds to 19 units, and 290 / 20 = 14.5 rounds up to 15
    assert tuning.trim_code(78, 1460) == (5, False)
    assert tuning.trim_code(20, 290) == (1, False)
    assert tuning.trim_code(40, 1460) == (15, True)
    assert tuning.trim_code(120, 1460) == (0, True)


def test_trim_code_garbled():
    for difference in (0, -3, 7.5, True, "73"):
        with pytest.raises(TuningError):
            tuning.trim_code(difference, 1460)


def test_trim_differences_span_two_counts_either_way():
    step = tuning.count_step(tuning.TRIM_CYCLES)
    assert tuning.trim_differences(4.05e9, 4.05e9 - 57.8 * step) == [56, 58, 59]
    assert tuning.trim_differences(4.05e9, 4.05e9 - 60.3 * step) == [59, 60, 62]
    with pytest.raises(TuningError):
        tuning.trim_differences(4.0e9, 4.0e9 + 10e6)


def test_selectable_targets():
    middle = 4.2e9 - 45e6 * np.arange(8)
    middle[5] -= 5e6
    count = tuning.count_step(512)
    targets = tuning.selectable_targets(middle, 5, points=3)
    assert targets[0] == pytest.approx(middle[5] - 40e6 / 2 - count, rel=1e-9, abs=0)
    assert targets[-1] == pytest.approx(middle[5] + 50e6 / 2 + count, rel=1e-9, abs=0)
    first = tuning.selectable_targets(middle, 0, points=2)
    assert first[-1] == pytest.approx(middle[0] + 45e6 / 2 + count, rel=1e-9, abs=0)
    last = tuning.selectable_targets(middle, 7, points=2)
    assert last[0] == pytest.approx(middle[7] - 45e6 / 2 - count, rel=1e-9, abs=0)


def test_selectable_targets_garbled():
    middle = 4.2e9 - 45e6 * np.arange(8)
    with pytest.raises(TuningError):
        tuning.selectable_targets(middle[::-1], 3)
    with pytest.raises(TuningError):
        tuning.selectable_targets(middle[:7], 3)
    with pytest.raises(TuningError):
        tuning.selectable_targets(middle, 8)


def test_design_constant(tmp_path):
    source = tmp_path / "calibration.sv"
    source.write_text("module m;\n  localparam int K_OTHER = 3;\n  localparam int K = 1460;\nendmodule\n")
    assert tuning.design_constant(source) == 1460
    source.write_text("module m;\nendmodule\n")
    with pytest.raises(TuningError):
        tuning.design_constant(source)
    with pytest.raises(TuningError):
        tuning.design_constant(tmp_path / "missing.sv")


def plant(gain=120e6, shift=0.0, vdd=1.8):
    """Eight straight bands 45 MHz apart with band 3 at 4.0 GHz on the middle tap, and a flat pump."""
    volts = np.array([0.30, 0.45, 0.65, 0.85, 1.05, 1.24, 1.40])
    taps = [0.25 * vdd, 0.47 * vdd, 0.69 * vdd]
    parameters = {"vco_vctrl": volts, "vforce_tap": taps, "pump_vctrl": [0.40, 0.85, 1.30]}
    for band in range(8):
        parameters[f"vco_band{band}"] = 4.0e9 + 45e6 * (3 - band) - gain * (volts - taps[1]) + shift
    for code in range(16):
        parameters[f"pump_source{code}"] = [20e-6 * (14 + code)] * 3
        parameters[f"pump_sink{code}"] = [20e-6 * (14 + code) * 1.02] * 3
    return parameters


def test_pump_current_is_the_mean_and_stays_in_its_table():
    assert tuning.pump_current(plant(), 6, 0.85) == pytest.approx(400e-6 * 1.01, rel=1e-9, abs=0)
    with pytest.raises(TuningError):
        tuning.pump_current(plant(), 6, 0.35)


def test_lock_cases_on_a_straight_plant():
    parameters = plant()
    cases = tuning.lock_cases(parameters, parameters, 1460, points=3)
    # D = 120 MHz/V * 0.44 * 1.8 V / 1.302 MHz = 72.99 counts, read as 71, 73 or 74
    assert {(case["code"], case["difference"]) for case in cases} == {(7, 71), (6, 73)}
    assert all(case["kvco"] == pytest.approx(120e6, rel=1e-9, abs=0) for case in cases)
    band3 = [case for case in cases if case["band"] == 3]
    count = tuning.count_step(512)
    assert min(case["target"] for case in band3) == pytest.approx(4.0e9 - 22.5e6 - count, rel=1e-9, abs=0)
    low = min(band3, key=lambda case: case["target"])
    assert low["vctrl"] == pytest.approx(0.846 + (22.5e6 + count) / 120e6, rel=1e-9, abs=0)


def test_lock_cases_move_with_the_locked_table():
    # a part calibrated on one table and locked on one 12 MHz higher sits 0.1 V higher
    before = tuning.lock_cases(plant(), plant(), 1460, points=3)
    after = tuning.lock_cases(plant(), plant(shift=12e6), 1460, points=3)
    assert [b["code"] for b in before] == [a["code"] for a in after]
    for b, a in zip(before, after):
        assert a["vctrl"] - b["vctrl"] == pytest.approx(0.1, rel=1e-9, abs=0)
    # the gain of the calibrated table sets the code, the locked table's the slope
    steep = tuning.lock_cases(plant(gain=160e6), plant(), 1460, points=3)
    assert max(case["code"] for case in steep) < min(case["code"] for case in before)
    assert all(case["kvco"] == pytest.approx(120e6, rel=1e-9, abs=0) for case in steep)


def oscillator_set(voltages, moved=None):
    table = {"vco_vctrl": np.asarray(voltages, dtype=float)}
    for band in range(tuning.BANDS):
        table[f"vco_band{band}"] = 4.2e9 - 45e6 * band - 100e6 * table["vco_vctrl"]
    for band, index, shift in moved or ():
        table[f"vco_band{band}"] = table[f"vco_band{band}"].copy()
        table[f"vco_band{band}"][index] += shift
    return table


@pytest.mark.parametrize("shift", [5e6, -7e6])
def test_temperature_drift_is_the_largest_move_in_the_range(shift):
    voltages = [0.2, 0.4, 0.85, 1.3, 1.5]
    cold = oscillator_set(voltages)
    hot = oscillator_set(voltages, [(3, 2, shift), (5, 1, 2e6), (6, 0, 40e6), (7, 4, -40e6)])
    assert tuning.temperature_drift(cold, hot) == pytest.approx(abs(shift), rel=1e-9, abs=0)
    assert tuning.temperature_drift(hot, cold) == pytest.approx(abs(shift), rel=1e-9, abs=0)


def test_temperature_drift_needs_the_same_voltages():
    with pytest.raises(TuningError, match="different control voltages"):
        tuning.temperature_drift(oscillator_set([0.4, 0.85, 1.3]), oscillator_set([0.4, 0.9, 1.3]))
    with pytest.raises(TuningError, match="no control voltage"):
        tuning.temperature_drift(oscillator_set([0.1, 0.2]), oscillator_set([0.1, 0.2]))
