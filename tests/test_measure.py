from pathlib import Path

import numpy as np
import pytest

from dhole import measure
from dhole.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PS = 1e-12


def clock(period, duties, delay, rise=50 * PS):
    """Trapezoid clock with one duty per cycle, its rising crossings at delay + k period + rise/2."""
    time, values = [0.0], [0.0]
    for k, duty in enumerate(duties):
        start = delay + k * period
        fall = start + duty * period
        time += [start, start + rise, fall, fall + rise]
        values += [0.0, VDD, VDD, 0.0]
    time.append(delay + len(duties) * period)
    values.append(0.0)
    return np.array(time), np.array(values)


def test_crossings_rising_and_falling():
    time, values = clock(500 * PS, [0.4] * 3, 1e-9)
    rising = measure.crossings(time, values, VDD / 2, "rising")
    falling = measure.crossings(time, values, VDD / 2, "falling")
    assert rising / PS == pytest.approx(1025 + 500 * np.arange(3), rel=1e-9, abs=0)
    assert falling / PS == pytest.approx(1225 + 500 * np.arange(3), rel=1e-9, abs=0)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10 * PS, 20 * PS])
    values = np.array([0.0, 0.6, 1.8])
    assert measure.crossings(time, values, 0.9, "rising") / PS == pytest.approx([12.5], rel=1e-9, abs=0)
    assert measure.crossings(time, values[::-1], 0.9, "falling") / PS == pytest.approx([7.5], rel=1e-9, abs=0)


def test_crossings_default_to_rising_edges():
    time, values = clock(500 * PS, [0.3] * 3, 1e-9)
    assert measure.crossings(time, values, VDD / 2) / PS == pytest.approx(1025 + 500 * np.arange(3), rel=1e-9, abs=0)


def test_crossings_reject_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_phase_error_sign_and_size():
    reference = 2e-9 + 8e-9 * np.arange(10)
    late = measure.phase_errors(reference, reference + 37 * PS)
    early = measure.phase_errors(reference, reference - 37 * PS)
    assert late / PS == pytest.approx(np.full(10, 37.0), rel=1e-9, abs=0)
    assert early / PS == pytest.approx(np.full(10, -37.0), rel=1e-9, abs=0)


def test_phase_error_from_waveforms():
    time = np.arange(0.0, 100e-9, 5 * PS)
    reference = np.interp(time, *clock(8e-9, [0.5] * 12, 1e-9))
    feedback = np.interp(time, *clock(8e-9, [0.5] * 12, 1e-9 + 150 * PS))
    errors = measure.phase_errors(
        measure.crossings(time, reference, VDD / 2),
        measure.crossings(time, feedback, VDD / 2),
    )
    assert errors.size == 12
    assert errors / PS == pytest.approx(np.full(12, 150.0), rel=1e-6, abs=0)


def test_phase_error_ignores_edges_outside_span():
    reference = 8e-9 * np.arange(1, 6)
    feedback = np.concatenate(([0.5e-9], reference + 10 * PS, [60e-9]))
    assert measure.phase_errors(reference, feedback) / PS == pytest.approx(np.full(5, 10.0), rel=1e-6, abs=0)


@pytest.mark.parametrize("offset", [1.5e-9, -1.5e-9])
def test_phase_error_up_to_a_quarter_period(offset):
    reference = 8e-9 * np.arange(1, 6)
    errors = measure.phase_errors(reference, reference + offset)
    assert errors / PS == pytest.approx(np.full(5, offset / PS), rel=1e-9, abs=0)


@pytest.mark.parametrize("offset", [2.1e-9, -2.1e-9, 4e-9])
def test_phase_error_far_from_reference_fails(offset):
    reference = 8e-9 * np.arange(1, 6)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, reference + offset)


def test_phase_error_missing_feedback_edge_fails():
    reference = 8e-9 * np.arange(1, 6)
    feedback = np.delete(reference + 20 * PS, 2)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


def test_phase_error_extra_feedback_edge_fails():
    reference = 8e-9 * np.arange(1, 6)
    feedback = np.sort(np.append(reference + 20 * PS, reference[2] + 1.5e-9))
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


def test_phase_error_reference_glitch_fails():
    reference = np.sort(np.append(8e-9 * np.arange(1, 6), 24e-9 + 30 * PS))
    feedback = np.sort(np.append(8e-9 * np.arange(1, 6) + 20 * PS, 36e-9))
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


def test_phase_error_last_feedback_edge_missing_fails():
    reference = 8e-9 * np.arange(1, 6)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, reference[:-1] + 20 * PS)


def test_phase_error_too_few_edges_fails():
    with pytest.raises(MeasureError):
        measure.phase_errors([8e-9], [8e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(8e-9 * np.arange(1, 6), [])


def test_worst_phase_error_largest_first_and_last():
    settled = [9.0, 3.0, -2.0, 4.0, 1.0, -5.0, 2.0, 6.0]
    early = [200.0, 150.0]
    assert measure.worst_phase_error(np.array(early + settled) * PS) / PS == pytest.approx(9, rel=1e-9, abs=0)
    assert measure.worst_phase_error(np.array(early + settled[::-1]) * PS) / PS == pytest.approx(9, rel=1e-9, abs=0)


def test_worst_phase_error_counts_negative_and_only_last_cycles():
    errors = np.array([300.0, 1.0, 2.0, -11.0, 3.0, 4.0, 5.0, 6.0, 7.0]) * PS
    assert measure.worst_phase_error(errors) / PS == pytest.approx(11, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.worst_phase_error(errors[:7])


def test_duty_of_known_clock():
    time, values = clock(500 * PS, [0.45] * 10, 1e-9)
    low, high = measure.duty_range(time, values, VDD / 2, 0.0, 10e-9)
    assert low == pytest.approx(0.45, rel=1e-9, abs=0)
    assert high == pytest.approx(0.45, rel=1e-9, abs=0)


def test_duty_minimum_and_maximum_in_both_orders():
    for duties in ([0.40, 0.50, 0.60, 0.50, 0.50], [0.60, 0.50, 0.50, 0.40, 0.50]):
        time, values = clock(1e-9, duties + [0.5], 0.5e-9)
        low, high = measure.duty_range(time, values, VDD / 2, 0.0, 10e-9)
        assert low == pytest.approx(0.40, rel=1e-9, abs=0)
        assert high == pytest.approx(0.60, rel=1e-9, abs=0)


def test_duty_counts_whole_cycles_in_window_only():
    time, values = clock(1e-9, [0.30, 0.50, 0.55, 0.70], 0.5e-9)
    low, high = measure.duty_range(time, values, VDD / 2, 1.4e-9, 3.6e-9)
    assert low == pytest.approx(0.50, rel=1e-9, abs=0)
    assert high == pytest.approx(0.55, rel=1e-9, abs=0)


def test_duty_without_whole_cycle_fails():
    time, values = clock(1e-9, [0.5] * 4, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.duty_range(time, values, VDD / 2, 1.4e-9, 2.2e-9)
    with pytest.raises(MeasureError):
        measure.duty_range(time, np.zeros_like(values), VDD / 2, 0.0, 5e-9)


def test_frequency_from_edges():
    assert measure.frequency(1e-9 + 250 * PS * np.arange(33)) == pytest.approx(4e9, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])


def test_supply_power_sign_and_window():
    time = np.array([0.0, 10e-9, 10.001e-9, 20e-9])
    voltage = np.full(4, 1.8)
    current = np.array([-10e-3, -10e-3, -20e-3, -20e-3])
    assert measure.supply_power(time, voltage, current, 0.0, 10e-9) == pytest.approx(18e-3, rel=1e-9, abs=0)
    assert measure.supply_power(time, voltage, current, 10.001e-9, 20e-9) == pytest.approx(36e-3, rel=1e-9, abs=0)
    assert measure.supply_power(time, voltage, current, 5e-9, 15.0005e-9) == pytest.approx(
        (18 * 5 + 27 * 0.001 + 36 * 4.9995) / 10.0005 * 1e-3, rel=1e-9, abs=0)


def test_supply_power_window_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.supply_power([0.0, 1e-9], [1.8, 1.8], [-1e-3, -1e-3], 0.5e-9, 2e-9)


def test_read_wrdata_two_clocks():
    waves = measure.read_wrdata(CASES / "two_clocks.txt")
    assert sorted(waves) == ["time", "v(fb)", "v(ref)"]
    time = waves["time"]
    errors = measure.phase_errors(
        measure.crossings(time, measure.column(waves, "v(ref)"), VDD / 2),
        measure.crossings(time, measure.column(waves, "v(fb)"), VDD / 2),
    )
    assert errors / PS == pytest.approx(np.full(3, 40.0), rel=1e-6, abs=0)
    low, high = measure.duty_range(time, waves["v(fb)"], VDD / 2, 0.0, time[-1])
    assert low == pytest.approx(0.5, rel=1e-6, abs=0)
    assert high == pytest.approx(0.5, rel=1e-6, abs=0)


def test_missing_column_fails():
    waves = measure.read_wrdata(CASES / "two_clocks.txt")
    with pytest.raises(MeasureError):
        measure.column(waves, "v(clk_2g0)")


@pytest.mark.parametrize(
    "name",
    [
        "does_not_exist.txt",
        "garbled.txt",
        "word_in_row.txt",
        "not_finite.txt",
        "short_row.txt",
        "time_backwards.txt",
        "repeated_column.txt",
        "header_only.txt",
        "no_header.txt",
    ],
)
def test_bad_wrdata_fails(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)
