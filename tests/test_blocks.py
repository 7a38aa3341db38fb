from pathlib import Path

import numpy as np
import pytest

from dhole import blocks
from dhole.blocks import BlockError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PS = 1e-12


class Corner:
    def __init__(self, vdd):
        self.vdd = vdd

    def taps(self):
        return tuple(fraction * self.vdd for fraction in blocks.TAPS)


def sine(frequency, stop, step=5 * PS, phase=0.3, amplitude=0.8):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# edges and windows

def test_window_frequency_of_known_sine():
    time, values = sine(4.0123e9, 12e-9)
    edges = blocks.crossings(time, values)
    found = blocks.window_frequencies(edges, 2.5e-9, 2.5e-9, 3)
    assert found == pytest.approx(np.full(3, 4.0123e9), rel=2e-6, abs=0)


def test_window_frequency_tells_half_and_double():
    time, values = sine(2e9, 12e-9)
    edges = blocks.crossings(time, values)
    assert blocks.window_frequencies(edges, 2.5e-9, 2.5e-9, 3) == pytest.approx(np.full(3, 2e9), rel=2e-6, abs=0)
    falling = blocks.crossings(time, values, edge="falling")
    assert falling[0] > edges[0] - 0.5e-9 and np.all(np.diff(falling) == pytest.approx(0.5e-9, rel=1e-5, abs=0))


def test_window_without_edges_fails():
    time, values = sine(4e9, 3e-9)
    with pytest.raises(BlockError):
        blocks.window_frequencies(blocks.crossings(time, values), 2.5e-9, 2.5e-9, 3)


def test_window_with_missing_cycle_fails():
    edges = 250 * PS * np.arange(40)
    with pytest.raises(BlockError):
        blocks.window_frequencies(np.delete(edges, 15), 0.0, 5e-9, 2)


# settling

@pytest.mark.parametrize("amplitude", [2e6, -2e6])
def test_settled_value_of_exponential(amplitude):
    limit = 3.9731e9
    values = limit + amplitude * 0.5 ** np.arange(3)
    assert blocks.settled_value(values) == pytest.approx(limit, rel=5e-7, abs=0)
    values = limit + amplitude * 0.3 ** np.arange(5)
    assert blocks.settled_value(values) == pytest.approx(limit, rel=5e-7, abs=0)


def test_settled_value_within_floor_is_last_window():
    values = 4e9 + np.array([60e3, -20e3, 10e3])
    assert blocks.settled_value(values) == pytest.approx(4e9 + 10e3, rel=1e-12, abs=0)


@pytest.mark.parametrize("values", [
    [0.0, 1e6, 3e6],
    [0.0, 1e6, -1e6],
    [0.0, 1e6, 1.95e6],
    [0.0, 3e6, 5e6, 6e6, 9e6],
])
def test_settled_value_fails_when_not_settling(values):
    with pytest.raises(BlockError):
        blocks.settled_value(4e9 + np.array(values))


def test_settled_value_fails_on_large_correction():
    with pytest.raises(BlockError):
        blocks.settled_value(4e9 + np.array([0.0, 4e6, 6.4e6]))


def test_settled_value_needs_three_windows():
    with pytest.raises(BlockError):
        blocks.settled_value([4e9, 4e9])
    with pytest.raises(BlockError):
        blocks.settled_value([4e9, np.nan, 4e9])


# control voltages and the oscillator table

def test_control_voltages_put_in_the_taps():
    assert blocks.control_voltages(Corner(1.8)) == pytest.approx([0.40, 0.45, 0.65, 0.75, 0.846, 0.95, 1.05, 1.242, 1.30],
                                                                 rel=1e-9, abs=0)


def test_control_voltages_keep_the_range_ends():
    low = blocks.control_voltages(Corner(1.71))
    assert low[0] == pytest.approx(0.40, rel=1e-9, abs=0) and low[1] == pytest.approx(0.4275, rel=1e-9, abs=0) \
        and low[-1] == pytest.approx(1.30, rel=1e-9, abs=0)
    high = blocks.control_voltages(Corner(1.89))
    assert high[0] == pytest.approx(0.40, rel=1e-9, abs=0) and high[-1] == pytest.approx(0.69 * 1.89, rel=1e-9, abs=0)
    assert 1.30 not in list(high)


def test_serpentine_and_split():
    points = blocks.serpentine([0, 1, 2], [0.4, 0.8, 1.2])
    assert [voltage for _, voltage in points] == [0.4, 0.8, 1.2, 1.2, 0.8, 0.4, 0.4, 0.8, 1.2]
    assert [band for band, _ in points] == [0, 0, 0, 1, 1, 1, 2, 2, 2]
    parts = blocks.split(points, 2)
    assert sum(parts, []) == points and len(parts) == 2


def test_gain_and_trim_count_of_linear_curve():
    voltages = np.array([0.40, 0.45, 0.65, 0.75, 0.846, 0.95, 1.05, 1.242, 1.30])
    frequencies = 4e9 - 120e6 * (voltages - 0.846)
    assert blocks.local_gain(voltages, frequencies, 0.846) == pytest.approx(-120e6, rel=1e-9, abs=0)
    counts = blocks.trim_difference(voltages, frequencies, 0.45, 1.242)
    assert counts == pytest.approx(120e6 * 0.792 * 1536 * 8e-9 / 16, rel=1e-9, abs=0)
    assert blocks.interpolate(voltages, frequencies, [0.30, 1.40]) == \
        pytest.approx(4e9 - 120e6 * (np.array([0.30, 1.40]) - 0.846), rel=1e-12, abs=0)


def test_gain_needs_points_on_both_sides():
    with pytest.raises(BlockError):
        blocks.local_gain([0.4, 0.8], [4.1e9, 4.0e9], 0.8)


# filter fit

def filter_admittance(r, c1, c2, frequency):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_fit_of_known_parts():
    frequency = 10e3 * 10 ** (np.arange(81) / 20)
    fit = blocks.fit_filter(frequency, filter_admittance(8.66e3, 51e-12, 1.71e-12, frequency))
    assert fit["r"] == pytest.approx(8.66e3, rel=1e-6, abs=0)
    assert fit["c1"] == pytest.approx(51e-12, rel=1e-6, abs=0)
    assert fit["c2"] == pytest.approx(1.71e-12, rel=1e-6, abs=0)
    assert fit["error"] < 1e-6


def test_filter_fit_reports_what_it_cannot_fit():
    frequency = 10e3 * 10 ** (np.arange(81) / 20)
    admittance = filter_admittance(8.66e3, 51e-12, 1.71e-12, frequency) + 20e-6
    assert blocks.fit_filter(frequency, admittance)["error"] > 0.05


def test_filter_fit_error_counts_only_up_to_the_check_frequency():
    frequency = 10e3 * 10 ** (np.arange(81) / 20)
    admittance = filter_admittance(8.66e3, 51e-12, 1.71e-12, frequency)
    bump = np.where(frequency > 3 * blocks.FIT_CHECK_STOP, 15e-6, 0.0)
    fit = blocks.fit_filter(frequency, admittance + bump)
    assert fit["error"] < 0.02 < fit["error_full"]


def test_filter_fit_ignores_negative_conductance_above_the_fit_band():
    frequency = 10e3 * 10 ** (np.arange(81) / 20)
    admittance = filter_admittance(8.66e3, 51e-12, 1.71e-12, frequency)
    tail = np.where(frequency > blocks.FIT_STOP, -45e-6, 0.0)
    fit = blocks.fit_filter(frequency, admittance + tail)
    assert fit["r"] == pytest.approx(8.66e3, rel=1e-6, abs=0)
    assert fit["c2"] == pytest.approx(1.71e-12, rel=1e-6, abs=0)
    assert fit["error"] < 1e-6 < 0.05 < fit["error_full"]


def test_filter_parameters_fail_on_poor_fit():
    frequency = 10e3 * 10 ** (np.arange(81) / 20)
    clean = {"frequency": frequency, "admittance": {"off": np.zeros(frequency.size, dtype=complex)}}
    load = {"frequency": frequency, "admittance": {"lpf": filter_admittance(8.66e3, 51e-12, 1.05e-12, frequency),
                                                   "vforce": 2j * np.pi * frequency * 0.1e-12,
                                                   "oscillator": 2j * np.pi * frequency * 0.3e-12}}
    fit = blocks.filter_parameters(clean, load, CASES / "blocks_level.spice")
    assert fit["c2"] == pytest.approx(1.05e-12 + 0.1e-12 + 0.3e-12 + 40e-15 + 6e-15, rel=1e-5, abs=0)
    assert fit["level_capacitance"] == pytest.approx(46e-15, rel=1e-9, abs=0)
    leaky = dict(clean, admittance={"off": np.full(frequency.size, 20e-6, dtype=complex)})
    with pytest.raises(BlockError):
        blocks.filter_parameters(leaky, load, CASES / "blocks_level.spice")


def test_level_capacitance_and_numbers():
    assert blocks.level_capacitance(CASES / "blocks_level.spice", "vctrl") == pytest.approx(46e-15, rel=1e-9, abs=0)
    assert blocks.level_capacitance(CASES / "blocks_level.spice", "up") == pytest.approx(4e-15, rel=1e-9, abs=0)
    assert blocks.spice_number("1.5meg") == pytest.approx(1.5e6, rel=1e-12, abs=0)
    assert blocks.spice_number("40f") == pytest.approx(40e-15, rel=1e-12, abs=0)
    assert blocks.spice_number("2p") == pytest.approx(2e-12, rel=1e-12, abs=0)
    with pytest.raises(BlockError):
        blocks.spice_number("forty")


def test_level_capacitance_between_nets_fails(tmp_path):
    path = tmp_path / "level.spice"
    path.write_text("cw_bad vctrl zero 10f\n")
    with pytest.raises(BlockError):
        blocks.level_capacitance(path, "vctrl")


def test_level_ports_follow_the_interface():
    blocks.check_level_ports()
    instance = blocks.pll_instance("pll").split()
    assert instance[0] == "xpll" and instance[-1] == "pll"
    assert instance[1:-1] == [*blocks.PLL_PORTS[:-1], "0"]
    assert instance[19:23] == ["out_gate0", "out_gate1", "out_gate2", "bypass"]


@pytest.mark.parametrize("old, new", [
    (" out_gate0 out_gate1 ", " out_gate1 out_gate0 "),
    (" bypass vdd vss", " vdd vss"),
    (".subckt pll ", ".subckt pll_old "),
])
def test_level_with_other_ports_fails(tmp_path, old, new):
    path = tmp_path / "pll.spice"
    text = blocks.LEVEL.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(BlockError, match="pll"):
        blocks.check_level_ports(path)


def test_reference_gates_load_ref_in_lock():
    lines = blocks.reference_gates()
    assert len(lines) == 12 and len({line.split()[0] for line in lines}) == 12
    gates = [line.split() for line in lines if line.split()[2] == "ref"]
    assert len(gates) == 6
    assert sorted(fields[5] for fields in gates) == ["sky130_fd_pr__nfet_01v8"] * 3 + ["sky130_fd_pr__pfet_01v8"] * 3
    holds = [line.split() for line in lines if line.split()[0].endswith("h")]
    assert [fields[1:5] for fields in holds] == [[f"gate_sel{index}", "0", "vdd", "vdd"] for index in range(3)]
    assert all(fields[1:5] == [f"gate_sel{index}", "ref", f"gate_mid{index}", "vss"]
               for index, fields in enumerate(line.split() for line in blocks.reference_gates("vss") if line.split()[0].endswith("n")))


def test_conductance_and_capacitance():
    frequency = 10e3 * 10 ** (np.arange(81) / 20)
    admittance = 3e-6 + 2j * np.pi * frequency * 0.25e-12
    for conductance, capacitance in blocks.conductance_and_capacitance(frequency, admittance, (100e3, 1e6, 10e6)):
        assert conductance == pytest.approx(3e-6, rel=1e-9, abs=0)
        assert capacitance == pytest.approx(0.25e-12, rel=1e-3, abs=0)
    with pytest.raises(BlockError):
        blocks.conductance_and_capacitance(frequency, admittance, (1e9,))


# pump

def test_mismatch():
    assert blocks.mismatch([402.0], [398.0]) == pytest.approx([0.01], rel=1e-12, abs=0)
    assert blocks.mismatch([398.0], [402.0]) == pytest.approx([0.01], rel=1e-12, abs=0)


def wave_at(corners, time):
    times, values = zip(*corners)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    return np.interp(time, times, values)


def test_pump_schedule_holds_each_point_before_its_reading():
    waves, points = blocks.pump_schedule(VDD, [0.40, 0.85, 1.30], [2, 5], step=0.1)
    assert [(state, code, voltage) for state, code, voltage, _ in points] == [
        ("up", 2, 0.40), ("up", 2, 0.85), ("up", 2, 1.30), ("dn", 2, 1.30), ("dn", 2, 0.85), ("dn", 2, 0.40),
        ("up", 5, 0.40), ("up", 5, 0.85), ("up", 5, 1.30), ("dn", 5, 1.30), ("dn", 5, 0.85), ("dn", 5, 0.40)]
    assert [time for *_, time in points] == pytest.approx(0.1 + 0.2 * np.arange(12), rel=1e-12, abs=0)
    for state, code, voltage, time in points:
        expected = blocks.pump_levels(VDD, state, code, voltage)
        for held in (time - 0.05, time):
            found = {name: wave_at(corners, held) for name, corners in waves.items()}
            assert found == pytest.approx(expected, rel=1e-12, abs=0)
    assert blocks.pump_levels(VDD, "dn", 5, 0.4) == pytest.approx(
        {"up": 0.0, "upb": VDD, "dn": VDD, "dnb": 0.0, "ctl": 0.4, "code0": VDD, "code1": 0.0, "code2": VDD,
         "code3": 0.0}, rel=1e-12, abs=0)


def sweep_points():
    _, points = blocks.pump_schedule(VDD, [0.40, 0.85, 1.30], [2], step=0.1)
    return points


def test_pump_tables_from_held_values():
    points = sweep_points()
    values = blocks.held_values(CASES / "blocks_pump_sweep.txt", points)
    assert values == pytest.approx([318.4e-6, 320.6e-6, 321.9e-6, -323.1e-6, -321.0e-6, -317.7e-6], rel=1e-12, abs=0)
    source, sink = blocks.pump_tables(zip(points, values), [0.40, 0.85, 1.30], [2], VDD)
    assert list(source) == [2] and list(sink) == [2]
    assert source[2] == pytest.approx([318.4e-6, 320.6e-6, 321.9e-6], rel=1e-12, abs=0)
    assert sink[2] == pytest.approx([317.7e-6, 321.0e-6, 323.1e-6], rel=1e-12, abs=0)


def test_pump_tables_fail_on_a_sign_a_code_or_a_missing_point():
    points = sweep_points()
    values = blocks.held_values(CASES / "blocks_pump_sweep.txt", points)
    voltages = [0.40, 0.85, 1.30]
    with pytest.raises(BlockError):
        blocks.pump_tables(zip(points, [abs(value) for value in values]), voltages, [2], VDD)
    with pytest.raises(BlockError):
        blocks.pump_tables(zip(points, values), voltages, [12], VDD)
    with pytest.raises(BlockError):
        blocks.pump_tables(zip(points[:-1], values[:-1]), voltages, [2], VDD)
    with pytest.raises(BlockError):
        blocks.pump_tables(zip(points + points[:1], values + values[:1]), voltages, [2], VDD)


def test_held_values_need_the_exact_time_point(tmp_path):
    points = sweep_points()
    lines = (CASES / "blocks_pump_sweep.txt").read_text().splitlines()
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith(" 7.0000000000e-01")) + "\n")
    with pytest.raises(BlockError):
        blocks.held_values(path, points)
    path.write_text("\n".join(lines + [" 1.1000000000e+00  -3.1770000000e-04 "]) + "\n")
    with pytest.raises(BlockError):
        blocks.held_values(path, points)
    with pytest.raises(BlockError):
        blocks.held_values(tmp_path / "absent.txt", points)


# detector

def pulse(time, start, width, edge=20 * PS):
    return np.interp(time, [0, start, start + edge, start + edge + width, start + 2 * edge + width, 1],
                     [0, 0, VDD, VDD, 0, 0])


def detector_waves(widths, first=2e-9):
    time = np.arange(0.0, first + len(widths) * blocks.DETECTOR_PERIOD, 1 * PS)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for index, (up_width, dn_width) in enumerate(widths):
        edge = first + index * blocks.DETECTOR_PERIOD + 300 * PS
        up += pulse(time, edge, up_width)
        dn += pulse(time, edge, dn_width)
    return {"time": time, "v(up)": up, "v(dnb)": VDD - dn}


def test_detector_widths_and_gain():
    offsets = [0.0, 100 * PS, -100 * PS]
    widths = [(150 * PS, 150 * PS), (250 * PS, 150 * PS), (150 * PS, 250 * PS)]
    found = blocks.pulse_widths(detector_waves(widths), VDD, 2e-9, offsets)
    assert found[100 * PS][0] == pytest.approx(270 * PS, rel=1 / 270, abs=0)
    figures = blocks.detector_figures(found)
    assert figures["reset"] == pytest.approx(170 * PS, rel=1 / 170, abs=0)
    assert figures["gain"] == pytest.approx(1.0, rel=0.01, abs=0)


def test_detector_with_swapped_outputs_fails():
    offsets = [0.0, 100 * PS, -100 * PS]
    widths = [(150 * PS, 150 * PS), (150 * PS, 250 * PS), (250 * PS, 150 * PS)]
    found = blocks.pulse_widths(detector_waves(widths), VDD, 2e-9, offsets)
    with pytest.raises(BlockError):
        blocks.detector_figures(found)


def test_detector_missing_pulse_fails():
    waves = detector_waves([(150 * PS, 150 * PS)] * 3)
    waves["v(dnb)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(BlockError):
        blocks.pulse_widths(waves, VDD, 2e-9, [0.0, 100 * PS, -100 * PS])


def test_detector_pulse_polarity_matters():
    waves = detector_waves([(150 * PS, 150 * PS)] * 3)
    with pytest.raises(BlockError):
        blocks.pulse_widths(waves, VDD, 2e-9, [0.0, 100 * PS, -100 * PS], (("v(up)", "rising"), ("v(dnb)", "rising")))


# divider

def square(time, period, delay):
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0) * (time >= delay)


def chain_waves(tank_period=250 * PS, delays=(40, 180, 170, 160, 160, 150)):
    time = np.arange(0.0, 20e-9, 1 * PS)
    tank = np.sin(2 * np.pi * time / tank_period)
    start = 1e-9
    edge = start + delays[0] * PS
    waves = {"time": time, "tank": tank, "stage1": square(time, 2 * tank_period, edge) - VDD / 2}
    names = ("v(xpll.c2g)", "v(xpll.q1)", "v(xpll.q2)", "v(clk_cnt)", "v(fb)")
    period = 2 * tank_period
    for name, delay in zip(names, delays[1:]):
        edge += delay * PS
        waves[name] = square(time, period, edge)
        period *= 2 if name != "v(xpll.c2g)" else 1
        if name == "v(xpll.c2g)":
            period *= 2
    return waves


def test_divider_chain_delay():
    found = blocks.chain_delay(chain_waves(), VDD)
    assert found["delay"] == pytest.approx(860 * PS, rel=3 / 860, abs=0)
    assert found["stages"][0] == pytest.approx(40 * PS, rel=3 / 40, abs=0)


def test_divider_chain_ambiguous_tank_edge_fails():
    with pytest.raises(BlockError):
        blocks.chain_delay(chain_waves(delays=(120, 180, 170, 160, 160, 150)), VDD)


def test_divider_without_feedback_fails():
    waves = chain_waves()
    waves["v(fb)"] = np.zeros_like(waves["time"])
    with pytest.raises(BlockError):
        blocks.chain_delay(waves, VDD)


# ngspice output

def test_read_table_and_results(tmp_path):
    waves = blocks.read_table(CASES / "two_clocks.txt", ("time", "v(ref)", "v(fb)"))
    assert waves["time"].size > 2
    log = "result tap1_none 0.45\nresult tap2_none 0.85\nother 1\n"
    assert blocks.results(log) == {"tap1_none": 0.45, "tap2_none": 0.85}


@pytest.mark.parametrize("name", ["garbled.txt", "not_finite.txt", "short_row.txt", "word_in_row.txt", "header_only.txt"])
def test_read_table_garbled_fails(name):
    with pytest.raises(BlockError):
        blocks.read_table(CASES / name, ("time", "v(ref)", "v(fb)"))


def test_read_table_missing_or_wrong_columns_fails():
    with pytest.raises(BlockError):
        blocks.read_table(CASES / "absent.txt", ("time", "v(ref)", "v(fb)"))
    with pytest.raises(BlockError):
        blocks.read_table(CASES / "two_clocks.txt", ("time", "v(fb)", "v(ref)"))


@pytest.mark.parametrize("log", ["result tap1_none\n", "result tap1_none 0.45 V\n", "result tap1_none nan\n",
                                 "result a 1\nresult a 2\n", "result a zero\n"])
def test_garbled_results_fail(log):
    with pytest.raises(BlockError):
        blocks.results(log)


def test_missing_result_fails():
    with pytest.raises(BlockError):
        blocks.result({"a": 1.0}, "b")


GOOD_LOG = "Circuit: x\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\nngspice-45 done\n"


def test_log_at_intended_temperature_passes():
    blocks.check_log(GOOD_LOG, "log", 125)
    stepping = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    blocks.check_log(stepping + GOOD_LOG, "log", 125)


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("125.000000", "27.000000"),
    GOOD_LOG.replace("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", ""),
    GOOD_LOG + "Error: measure  late0  :  failed!\n",
    GOOD_LOG.replace("Circuit", " meas tran first min diff from=0 to=1.5e-10 failed!\nCircuit"),
    GOOD_LOG + "doAnalyses: TRAN:  Timestep too small\n",
    GOOD_LOG.replace("ngspice-45 done\n", ""),
    "Note: Transient op started\nNote: Transient op finished successfully\n" + GOOD_LOG,
])
def test_bad_log_fails(log):
    with pytest.raises(BlockError):
        blocks.check_log(log, "log", 125)


def test_temperature_override_follows_the_header():
    class Bench:
        header = Path("/run/header.spice")
        netlist = Path("/run/cells.spice")

    lines = blocks.deck_head(Bench, "title", -40)
    assert lines[:4] == ["title", ".include /run/header.spice", ".temp -40", ".include /run/cells.spice"]
    assert not any(line.startswith(".temp") for line in blocks.deck_head(Bench, "title"))


def test_admittance_table_needs_its_frequencies(tmp_path):
    path = tmp_path / "ac.txt"
    frequency = 10e3 * 10 ** (np.arange(81) / 20)
    rows = "\n".join(f"{f:.10e} 1e-9 {2 * np.pi * f * 1e-12:.10e}" for f in frequency)
    path.write_text(" frequency y_re y_im\n" + rows + "\n")
    found, admittance = blocks.read_admittance(path)
    assert admittance.imag / (2 * np.pi * found) == pytest.approx(np.full(81, 1e-12), rel=1e-6, abs=0)
    path.write_text(" frequency y_re y_im\n" + "\n".join(rows.splitlines()[::2]) + "\n")
    with pytest.raises(BlockError):
        blocks.read_admittance(path)


# parameter file

def parameter_set():
    voltages = np.array([0.40, 0.45, 0.65, 0.75, 0.846, 0.95, 1.05, 1.242, 1.30])
    parameters = {"vdd": 1.8, "temp": 27.0, "vco_vctrl": voltages, "pump_vctrl": np.array(blocks.PUMP_VOLTAGES),
                  "filter_r": 8.66e3, "filter_c1": 51e-12, "filter_c2": 1.71e-12,
                  "vforce_tap": np.array([0.45, 0.846, 1.242]), "vforce_r": 1.05e3, "pfd_reset": 150e-12,
                  "div_delay": 870e-12}
    for band in range(8):
        parameters[f"vco_band{band}"] = 4.16e9 - 45e6 * band - 120e6 * (voltages - 0.40)
    for code in range(16):
        parameters[f"pump_source{code}"] = np.full(7, 20e-6 * (14 + code))
        parameters[f"pump_sink{code}"] = np.full(7, 20e-6 * (14 + code) * 1.001)
    return parameters


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    written = parameter_set()
    blocks.write_parameters(path, written, ["corner tt"])
    text = path.read_text()
    assert text.startswith("# corner tt\nvdd")
    read = blocks.read_parameters(path)
    assert sorted(read) == sorted(written)
    for key, value in written.items():
        assert np.atleast_1d(read[key]) == pytest.approx(np.atleast_1d(value), rel=1e-9, abs=0)


def test_parameter_file_without_optional_key(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters = parameter_set()
    del parameters["div_delay"]
    blocks.write_parameters(path, parameters)
    assert "div_delay" not in blocks.read_parameters(path)


def test_parameter_file_from_cases():
    read = blocks.read_parameters(CASES / "blocks_parameters.txt")
    assert read["filter_c1"] == pytest.approx(51e-12, rel=1e-9, abs=0)
    assert read["vco_band7"].size == read["vco_vctrl"].size


@pytest.mark.parametrize("change", [
    lambda text: text.replace("filter_r", "filter_rr"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pfd_reset")),
    lambda text: text.replace("8660", "8.66k"),
    lambda text: text.replace("8660", "nan"),
    lambda text: text.replace("vdd 1.8", "vdd 1.8 1.9"),
    lambda text: text + "vdd 1.8\n",
    lambda text: text.replace("vforce_tap ", "vforce_tap 0.2 "),
    lambda text: "\n".join(line.rsplit(" ", 1)[0] if line.startswith("vco_band3") else line for line in text.splitlines()),
    lambda text: "\n".join(("pump_sink4 " + " ".join(["-1e-4"] * 7)) if line.startswith("pump_sink4") else line
                           for line in text.splitlines()),
    lambda text: text.replace("vco_vctrl 0.4 ", "vco_vctrl 0.5 "),
    lambda text: text.replace("pfd_reset 1.5e-10", "pfd_reset"),
])
def test_bad_parameter_file_fails(tmp_path, change):
    text = (CASES / "blocks_parameters.txt").read_text()
    path = tmp_path / "parameters.txt"
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(BlockError):
        blocks.read_parameters(path)


def test_missing_parameter_file_fails():
    with pytest.raises(BlockError):
        blocks.read_parameters(CASES / "absent_parameters.txt")


@pytest.mark.parametrize("resistance", [[780.0, 1050.0, 990.0], [1050.0, 990.0, 780.0]])
def test_forced_voltage_resistance_takes_the_largest(resistance):
    class Bench:
        vdd = 1.8

    parameters = parameter_set()
    oscillator = {"temperature": 27.0, "vctrl": parameters["vco_vctrl"],
                  "bands": {band: parameters[f"vco_band{band}"] for band in range(8)}}
    pump = {"vctrl": parameters["pump_vctrl"], "source": {code: parameters[f"pump_source{code}"] for code in range(16)},
            "sink": {code: parameters[f"pump_sink{code}"] for code in range(16)}}
    fit = {"r": 8.66e3, "c1": 51e-12, "c2": 1.71e-12}
    forced = {"taps": np.array([0.45, 0.846, 1.242]), "resistance": np.array(resistance)}
    found = blocks.parameters_from(Bench, oscillator, pump, fit, forced, {"reset": 150e-12})
    assert found["vforce_r"] == pytest.approx(1050.0, rel=1e-12, abs=0)
    assert "div_delay" not in found


def test_cross_temperature_parameters_replace_the_oscillator_only():
    parameters = blocks.check_parameters(parameter_set())
    cold = {"temperature": -40.0, "vctrl": parameters["vco_vctrl"],
            "bands": {band: parameters[f"vco_band{band}"] + 30e6 for band in range(8)}}
    changed = blocks.cross_temperature_parameters(parameters, cold)
    assert changed["temp"] == -40.0
    assert changed["vco_band2"] == pytest.approx(parameters["vco_band2"] + 30e6, rel=1e-12, abs=0)
    assert changed["pump_source6"] == pytest.approx(parameters["pump_source6"], rel=1e-12, abs=0)


@pytest.mark.parametrize("late", [[0.0540, 0.2550, 0.4330, 0.6150], [0.0510, 0.2580, 0.4330, 0.6100]])
def test_slice_offset_picks_the_largest_either_way(late):
    settled = [0.0530, 0.2567, 0.4332, 0.6128]
    expected = {0.0540: 0.0022, 0.0510: -0.0028}[late[0]]
    assert blocks.slice_offset(late, settled) == pytest.approx(expected, rel=1e-6, abs=0)
    assert blocks.slice_offset(late[::-1], settled[::-1]) == pytest.approx(expected, rel=1e-6, abs=0)


def test_worst_mismatch_either_order():
    voltages = [0.4, 0.85, 1.3]
    source = {0: np.array([280.0, 280.0, 280.0]), 6: np.array([400.0, 400.0, 404.0])}
    sink = {0: np.array([280.0, 281.0, 280.0]), 6: np.array([400.0, 400.0, 400.0])}
    assert blocks.worst_mismatch(voltages, source, sink) == pytest.approx((4 / 402, 6, 1.3), rel=1e-12, abs=0)
    assert blocks.worst_mismatch(voltages, sink, source) == pytest.approx((4 / 402, 6, 1.3), rel=1e-12, abs=0)
    reordered = {6: source[6][::-1], 0: source[0][::-1]}
    assert blocks.worst_mismatch(voltages[::-1], reordered, {6: sink[6][::-1], 0: sink[0][::-1]}) == \
        pytest.approx((4 / 402, 6, 1.3), rel=1e-12, abs=0)
