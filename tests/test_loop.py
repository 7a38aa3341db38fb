import numpy as np
import pytest

from dhole import loop, measure


def test_stop_within_one_step():
    stop = 100e-9
    time = np.linspace(0, stop - 0.4 * loop.TIME_STEP, 1001)
    loop.check_stop(time, stop, loop.TIME_STEP, "run")


def test_stop_short_by_two_steps_fails():
    stop = 100e-9
    time = np.linspace(0, stop - 2 * loop.TIME_STEP, 1001)
    with pytest.raises(loop.LoopError, match="stopped at"):
        loop.check_stop(time, stop, loop.TIME_STEP, "run")


def test_settling_step_is_the_slack():
    stop = 1e-6
    time = np.linspace(0, stop - 0.5 * loop.SETTLE_MAX_STEP, 1001)
    loop.check_stop(time, stop, loop.SETTLE_MAX_STEP, "settling run")
    with pytest.raises(loop.LoopError):
        loop.check_stop(time, stop, loop.TIME_STEP, "run")


def square(time, frequency, first_rise, vdd):
    phase = np.mod((time - first_rise) * frequency, 1.0)
    return np.where(phase < 0.5, vdd, 0.0)


def loop_waves(vdd=1.8, cycles=10, currents=None, supply_current=None):
    step_feedback = 12e-9
    stop = step_feedback - loop.STEP + (cycles - 0.5) * loop.REFERENCE_PERIOD
    time = np.arange(0, stop, 2e-12)
    currents = currents or {group: 1e-3 * (index + 1) for index, group in enumerate(loop.GROUPS)}
    waves = {
        "time": time,
        f"v({loop.REFERENCE_NODE})": square(time, 125e6, step_feedback - loop.STEP - 64e-9, vdd),
        "v(fb)": square(time, 125e6, step_feedback - 64e-9, vdd),
        "v(clk_2g0)": square(time, 2.0e9, 0.1e-9, vdd),
        "v(clk_1g0)": square(time, 1.0e9, 0.2e-9, vdd),
        "v(clk_0g5)": square(time, 0.5e9, 0.3e-9, vdd),
        "v(vdd)": np.full_like(time, vdd),
        f"v({loop.CONTROL_NODE})": np.full_like(time, 0.8),
    }
    for group, meter in zip(loop.GROUPS, loop.METERS):
        waves[meter] = np.full_like(time, currents[group])
    total = sum(currents.values()) if supply_current is None else supply_current
    waves["i(vdd)"] = np.full_like(time, -total)
    return waves, {"step_feedback": step_feedback}, stop, cycles


def test_power_by_block_and_output_frequencies():
    waves, start, stop, cycles = loop_waves()
    result = loop.figures(waves, 1.8, start, stop, cycles)
    for index, group in enumerate(loop.GROUPS):
        assert result["block_power_mw"][group] == pytest.approx(1.8 * (index + 1), rel=1e-3, abs=0)
    assert result["power_mw"] == pytest.approx(1.8 * 21, rel=1e-3, abs=0)
    assert result["output_mhz"] == pytest.approx({"clk_2g0": 2000, "clk_1g0": 1000, "clk_0g5": 500}, rel=1e-3, abs=0)
    assert result["phase_error_ps"] == pytest.approx(200, rel=1e-2, abs=0)


def stand_in_edges(tmp_path, vctrl, preset_vctrl, first_edge, stop=100e-9):
    """Rising feedback edges of the stand-in alone with vctrl held, from ngspice."""
    voltages, frequencies = [0.4, 1.2], [4.1e9, 3.9e9]
    lines = ["dhole stand-in check", "Vss vss 0 0", "Vdd vdd 0 1.8", f"Vctrl vctrl 0 {vctrl}"]
    lines += loop.stand_in(voltages, frequencies, 1e-12, first_edge, preset_vctrl)
    lines += [
        ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 5p {stop:g} 0 {loop.SETTLE_MAX_STEP:g}", "wrdata waves.txt v(fb)", "rusage time", "quit", ".endc", ".end",
    ]
    loop.simulate(tmp_path, "stand_in", "\n".join(lines) + "\n")
    waves = measure.read_wrdata(tmp_path / "waves.txt")
    return measure.crossings(waves["time"], waves["v(fb)"], 0.9)


@pytest.mark.parametrize("vctrl, frequency", [(0.6, 4.05e9), (1.0, 3.95e9)])
def test_stand_in_runs_at_the_table_frequency(tmp_path, vctrl, frequency):
    # a doubled gain would put the feedback at 4.1 or 3.9 GHz over 32, a reversed one at 3.95 or 4.05
    edges = stand_in_edges(tmp_path, vctrl, vctrl, 12e-9)
    periods = np.diff(edges)
    assert periods * 1e15 == pytest.approx(np.full(periods.size, 32 / frequency * 1e15), rel=1e-4, abs=0)
    assert edges[edges > 8e-9][0] * 1e12 == pytest.approx(12e3, rel=1e-4, abs=0)


def test_stand_in_follows_vctrl_away_from_the_preset(tmp_path):
    # preset phase for 4.05 GHz, vctrl held at 3.95 GHz: by 12 ns the phase is 12 ns * 100 MHz / 32 =
    # 0.0375 cycles short, so that edge comes 0.0375 periods late
    edges = stand_in_edges(tmp_path, 1.0, 0.6, 12e-9)
    period = 32 / 3.95e9
    assert np.diff(edges) * 1e15 == pytest.approx(np.full(edges.size - 1, period * 1e15), rel=1e-4, abs=0)
    assert edges[edges > 8e-9][0] * 1e12 == pytest.approx((12e-9 + 0.0375 * period) * 1e12, rel=1e-4, abs=0)


def test_groups_that_miss_the_supply_fail():
    waves, start, stop, cycles = loop_waves(supply_current=30e-3)
    with pytest.raises(loop.LoopError, match="supply groups"):
        loop.figures(waves, 1.8, start, stop, cycles)


def test_metered_level_meters_every_supply_pin(tmp_path):
    level = loop.metered_level()
    body = level.split(".subckt pll_metered", 1)[1]
    assert ".include spice/coil.spice" in level
    assert "\n+ pfd_en" in body.split("vmeter_", 1)[0]
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            assert "vdd" not in fields[1:-1]
    assert "xvco tp tn tc vctrl band0 band1 band2 vco_en nb_vco vdd_oscillator vss vco" in body
    assert "xt4 clk_cnt fb q4b vdd_divider vss tspcdiv" in body
    assert sum(line.startswith("vmeter_") for line in body.splitlines()) == len(loop.GROUPS)


@pytest.mark.parametrize("old, new, message", [
    (" vdd vss outbuf", " vdd vss spare_buffer", "no supply group"),
    (".ends pll", "", "no whole subcircuit"),
])
def test_garbled_level_fails(tmp_path, old, new, message):
    path = tmp_path / "pll.spice"
    path.write_text((loop.ROOT / "spice" / "pll.spice").read_text().replace(old, new))
    with pytest.raises(loop.LoopError, match=message):
        loop.metered_level(path)


@pytest.mark.parametrize("settling, subckt, metered", [(False, "pll_metered", True), (True, "pll_settle", False)])
def test_deck_names_its_level(monkeypatch, settling, subckt, metered):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    preset = {"band": 3, "icode": 4, "vctrl": 0.74}
    reference = loop.reference_source(10e-9, 1.8, 2)
    text = loop.deck("title", preset, 1.8, reference, 5e-9, 30e-9, "waves.txt", "level.spice", settling=settling)
    instance = [line for line in text.splitlines() if line.startswith("xpll ")]
    assert len(instance) == 1 and instance[0].split()[-1] == subckt
    assert ".include level.spice" in text
    assert ("i(v.xpll.vmeter_pump)" in text) == metered
    assert ("Cload_clk_2g0" in text) == (not settling)
