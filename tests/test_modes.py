import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dhole import loop, modes
from dhole.measure import MeasureError
from dhole.modes import ModesError

ROOT = Path(__file__).absolute().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = modes.PERIOD
VDD = 1.8
STEP = 10e-12
MA = 1e-3


def write_waves(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")
    return path


# power-down

def pulses(time, height, width, phase, rise=50e-12):
    """A trapezoid pulse of height and width at half height in every reference period, its mean
    height * width / PERIOD."""
    offset = np.mod(time - phase, PERIOD)
    return height * np.clip(np.minimum(offset / rise, (width + rise / 2 - offset) / rise + 0.5), 0, 1)


def powerdown_waves(path, cycles=16, supply=None, drift=0.0):
    """Each group draws a steady current and a pulse each period; the pulse adds 0.1 mA to its mean."""
    time = np.arange(0, (2 * cycles + 3) * PERIOD, STEP)
    columns = {"time": time}
    total = np.zeros_like(time)
    for index, meter in enumerate(loop.METERS):
        current = (index + 1) * 0.01 * MA + pulses(time, 2 * MA, 0.4e-9, phase=(index + 1) * 1e-9)
        current = current * (1 + drift * time / time[-1])
        columns[meter] = current
        total += current
    columns["i(vdd)"] = -(total if supply is None else supply(total))
    return write_waves(path, columns)


def expected_group(index):
    return (index + 1) * 0.01 + 0.1


def test_supply_current_over_whole_cycles(tmp_path):
    path = powerdown_waves(tmp_path / "powerdown.txt")
    figures = modes.supply_currents(path, 17 * PERIOD, 16)
    for index, group in enumerate(loop.GROUPS):
        assert figures[f"idd_{group}_ma"] == pytest.approx(expected_group(index), rel=1e-4, abs=0)
    expected = sum(expected_group(index) for index in range(len(loop.GROUPS)))
    assert figures["idd_ma"] == pytest.approx(expected, rel=1e-4, abs=0)


def test_supply_current_window_is_whole_cycles(tmp_path):
    # half a period more would hold one pulse of 16.5 periods' worth or miss one, 1.5 % off
    path = powerdown_waves(tmp_path / "powerdown.txt")
    figures = modes.supply_currents(path, 17 * PERIOD + 0.5e-9, 16)
    expected = sum(expected_group(index) for index in range(len(loop.GROUPS)))
    assert figures["idd_ma"] == pytest.approx(expected, rel=1e-4, abs=0)


def test_supply_current_still_moving_fails(tmp_path):
    path = powerdown_waves(tmp_path / "powerdown.txt", drift=0.05)
    with pytest.raises(ModesError, match="has not settled"):
        modes.supply_currents(path, 17 * PERIOD, 16)


def test_supply_groups_short_of_the_supply_fail(tmp_path):
    path = powerdown_waves(tmp_path / "powerdown.txt", supply=lambda total: 1.05 * total)
    with pytest.raises(ModesError, match="supply groups draw"):
        modes.supply_currents(path, 17 * PERIOD, 16)


def test_supply_run_short_of_the_window_fails(tmp_path):
    path = powerdown_waves(tmp_path / "powerdown.txt")
    with pytest.raises(loop.LoopError, match="stopped at"):
        modes.supply_currents(path, 20 * PERIOD, 16)


def test_supply_meter_missing_fails(tmp_path):
    path = powerdown_waves(tmp_path / "powerdown.txt")
    text = path.read_text().replace(loop.METERS[0], "i(vother)", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match="no column"):
        modes.supply_currents(path, 17 * PERIOD, 16)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt"])
def test_supply_waves_missing_or_garbled_fail(name):
    with pytest.raises(MeasureError):
        modes.supply_currents(CASES / name, 17 * PERIOD, 16)


# bypass

def clock(time, duty, period=PERIOD, first_rise=2e-9, rise=50e-12):
    """Trapezoid clock whose rising crossings lie at first_rise + k period."""
    phase = np.mod(time - first_rise + rise / 2, period)
    high = duty * period
    return VDD * np.clip(np.minimum(phase / rise, (high + rise / 2 - phase + rise / 2) / rise), 0, 1)


def bypass_waves(path, duties, periods=None, cycles=12):
    time = np.arange(0, cycles * PERIOD, STEP)
    periods = periods or {}
    columns = {"time": time, "v(ref_in)": clock(time, 0.5)}
    for name in modes.OUTPUTS:
        columns[f"v({name})"] = clock(time, duties[name], periods.get(name, PERIOD))
    return write_waves(path, columns)


EVEN = {"clk_2g0": 0.5, "clk_1g0": 0.5, "clk_0g5": 0.5}


def test_output_frequency_and_duty(tmp_path):
    duties = {"clk_2g0": 0.45, "clk_1g0": 0.5, "clk_0g5": 0.55}
    forms = {"square": bypass_waves(tmp_path / "square.txt", duties)}
    figures, _ = modes.bypass_figures(forms, VDD, 3e-9, 8)
    assert figures["freq_2g0_mhz"] == pytest.approx(125, rel=1e-5, abs=0)
    assert figures["freq_0g5_mhz"] == pytest.approx(125, rel=1e-5, abs=0)
    assert figures["duty_2g0_pct"] == pytest.approx(45, rel=1e-4, abs=0)
    assert figures["duty_1g0_pct"] == pytest.approx(50, rel=1e-4, abs=0)
    assert figures["duty_0g5_pct"] == pytest.approx(55, rel=1e-4, abs=0)
    assert figures["duty_min_pct"] == pytest.approx(45, rel=1e-4, abs=0)
    assert figures["duty_max_pct"] == pytest.approx(55, rel=1e-4, abs=0)


def test_output_window_starts_after_start(tmp_path):
    # the first output edge after 10.5 ns is at 18 ns, so 8 cycles end at 82 ns
    waves = {"time": np.arange(0, 12 * PERIOD, STEP)}
    waves["v(clk_2g0)"] = clock(waves["time"], 0.4)
    frequency, duties = modes.output_cycles(waves, "clk_2g0", VDD, 10.5e-9, 8)
    assert frequency * 1e-6 == pytest.approx(125, rel=1e-5, abs=0)
    assert duties.size == 8
    with pytest.raises(ModesError, match="rising edges of clk_2g0 after 10.500 ns, 11 needed"):
        modes.output_cycles(waves, "clk_2g0", VDD, 10.5e-9, 10)


@pytest.mark.parametrize("order", [("square", "sine"), ("sine", "square")])
def test_worst_over_outputs_and_forms(tmp_path, order):
    first, second = order
    forms = {
        first: bypass_waves(tmp_path / f"{first}.txt", {**EVEN, "clk_1g0": 0.47},
                            periods={"clk_0g5": PERIOD * 1.01}),
        second: bypass_waves(tmp_path / f"{second}.txt", {**EVEN, "clk_0g5": 0.52},
                             periods={"clk_2g0": PERIOD * 0.98}),
    }
    figures, sources = modes.bypass_figures(forms, VDD, 3e-9, 8)
    assert figures["duty_min_pct"] == pytest.approx(47, rel=1e-4, abs=0)
    assert figures["duty_max_pct"] == pytest.approx(52, rel=1e-4, abs=0)
    assert figures["freq_min_mhz"] == pytest.approx(125 / 1.01, rel=1e-5, abs=0)
    assert figures["freq_max_mhz"] == pytest.approx(125 / 0.98, rel=1e-5, abs=0)
    assert sources == {"duty_min_pct": f"clk_1g0, {first}", "duty_max_pct": f"clk_0g5, {second}",
                       "freq_min_mhz": f"clk_0g5, {first}", "freq_max_mhz": f"clk_2g0, {second}"}
    assert figures["duty_1g0_pct" if first == "square" else "duty_1g0_sine_pct"] == pytest.approx(47, rel=1e-4, abs=0)


@pytest.mark.parametrize("values, low, high", [
    ({"a": 1.0, "b": 2.0, "c": 3.0}, ("a", 1.0), ("c", 3.0)),
    ({"a": 3.0, "b": 2.0, "c": 1.0}, ("c", 1.0), ("a", 3.0)),
])
def test_extremes_in_both_orders(values, low, high):
    assert modes.extremes(values) == (low, high)


def test_extremes_of_nothing_fail():
    with pytest.raises(ModesError):
        modes.extremes({})


def test_output_held_low_fails(tmp_path):
    path = bypass_waves(tmp_path / "square.txt", EVEN)
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("v(clk_1g0)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ModesError, match="0 rising edges of clk_1g0"):
        modes.bypass_figures({"square": path}, VDD, 3e-9, 8)


def test_output_duty_still_moving_fails(tmp_path):
    time = np.arange(0, 12 * PERIOD, STEP)
    early = clock(time, 0.48)
    late = clock(time, 0.51)
    waves = {"time": time, "v(clk_2g0)": np.where(time < 42e-9, early, late)}
    with pytest.raises(ModesError, match="duty of clk_2g0 moved by 3.000 %"):
        modes.output_cycles(waves, "clk_2g0", VDD, 3e-9, 8)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt"])
def test_output_waves_missing_or_garbled_fail(name):
    with pytest.raises(MeasureError):
        modes.bypass_figures({"square": CASES / name}, VDD, 3e-9, 8)


def test_controls_of_each_mode():
    assert set(modes.POWER_DOWN.values()) == {0}
    assert {name for name, value in modes.BYPASS.items() if value} == {"out_gate0", "out_gate1", "out_gate2", "bypass"}
    assert set(modes.CONTROLS) >= {"bias_en", "vco_en", "pfd_en", "force_sel0", "force_sel1"}


def bench_script():
    spec = importlib.util.spec_from_file_location("modes_bench", ROOT / "benches" / "modes.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def test_bench_prints_the_figures_of_its_mode(monkeypatch, capsys):
    script = bench_script()
    monkeypatch.setattr(script.blocks.Bench, "from_environment", staticmethod(lambda: "bench"))
    monkeypatch.setattr(script.modes, "powerdown", lambda bench: {"idd_ma": 0.25})
    monkeypatch.setattr(script.modes, "bypass", lambda bench: ({"duty_min_pct": 47.5}, {"duty_min_pct": "clk_2g0, sine"}))
    monkeypatch.setattr("sys.argv", ["modes.py", "powerdown"])
    script.main()
    assert capsys.readouterr().out == "idd_ma = 0.25\n"
    monkeypatch.setattr("sys.argv", ["modes.py", "bypass"])
    script.main()
    captured = capsys.readouterr()
    assert captured.out == "duty_min_pct = 47.5\n"
    assert "duty_min_pct from clk_2g0, sine" in captured.err


def test_bench_refuses_an_unknown_mode(monkeypatch):
    script = bench_script()
    monkeypatch.setattr("sys.argv", ["modes.py", "standby"])
    with pytest.raises(SystemExit):
        script.main()
