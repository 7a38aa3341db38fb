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


def drop_pulse(waves, name, at):
    """Hold an output low over the pulse that rises next after at."""
    time = waves["time"]
    rise = measure.crossings(time, waves[name], 0.9)
    rise = rise[rise > at][0]
    fall = measure.crossings(time, waves[name], 0.9, "falling")
    fall = fall[fall > rise][0]
    waves[name] = np.where((time > rise - 10e-12) & (time < fall + 10e-12), 0.0, waves[name])


def test_output_edges_in_every_feedback_period():
    waves, start, stop, cycles = loop_waves()
    feedback = measure.crossings(waves["time"], waves["v(fb)"], 0.9)
    assert feedback.size == 11
    loop.check_counts(waves["time"], waves, feedback, 1.8, "run")


@pytest.mark.parametrize("name, expected", [("clk_2g0", 16), ("clk_1g0", 8), ("clk_0g5", 4)])
def test_a_missing_output_edge_fails(name, expected):
    waves, start, stop, cycles = loop_waves()
    drop_pulse(waves, f"v({name})", 50e-9)
    with pytest.raises(loop.LoopError, match=f"{expected - 1} rising edges of {name} in the feedback period from 43.9990 ns"):
        loop.figures(waves, 1.8, start, stop, cycles)


def test_an_extra_output_edge_fails():
    waves, start, stop, cycles = loop_waves()
    time = waves["time"]
    glitch = (time > 60.02e-9) & (time < 60.06e-9)
    waves["v(clk_2g0)"] = np.where(glitch, 1.8, waves["v(clk_2g0)"])
    with pytest.raises(loop.LoopError, match="17 rising edges of clk_2g0 in the feedback period from 59.9990 ns"):
        loop.figures(waves, 1.8, start, stop, cycles)


@pytest.mark.parametrize("ratio", [33 / 32, 31 / 32])
def test_a_divider_off_by_one_count_fails(ratio):
    # one oscillator cycle in 32 more or fewer is 3 % in frequency, and shows within two periods
    waves, start, stop, cycles = loop_waves()
    waves["v(clk_2g0)"] = square(waves["time"], 2.0e9 * ratio, 0.1e-9, 1.8)
    with pytest.raises(loop.LoopError, match="rising edges of clk_2g0"):
        loop.figures(waves, 1.8, start, stop, cycles)


def test_a_feedback_edge_short_of_the_count_fails():
    # a feedback period 0.18 % short still holds 16 edges, one a whole output period short does not
    waves, start, stop, cycles = loop_waves()
    feedback = 4e-9 + 8e-9 * np.arange(10)
    loop.check_counts(waves["time"], waves, feedback * (1 - 1.8e-3), 1.8, "run")
    feedback[5] -= 0.5e-9
    with pytest.raises(loop.LoopError, match="15 rising edges of clk_2g0 in the feedback period from 36.0000 ns"):
        loop.check_counts(waves["time"], waves, feedback, 1.8, "run")


def sine(time, period, first_rise, vdd):
    return vdd / 2 * (1 + np.sin(2 * np.pi * (time - first_rise) / period))


def prerun_waves(period=8e-9, stop=None, vdd=1.8):
    """Pre-run with the detector in reset: one active reference edge at 4.5 ns, arriving 300 ps later,
    and an open-loop feedback of the given period from 4.6 ns."""
    stop = stop or (loop.LEAD_EDGES + 10 + 1) * 8e-9
    time = np.arange(0, stop, 2e-12)
    source = np.where(time < 4.5e-9 - 4e-9, vdd / 2, np.where(time < 4.5e-9, vdd, 0.0))
    arrival = np.where(time < 4.8e-9, 0.0, vdd)
    return {
        "time": time,
        "v(ref_in)": source,
        f"v({loop.REFERENCE_NODE})": arrival,
        "v(fb)": sine(time, period, 4.6e-9, vdd),
        "v(clk_2g0)": square(time, 16 / period, 4.6e-9 + 25e-12, vdd),
        "v(clk_1g0)": square(time, 8 / period, 4.6e-9 + 40e-12, vdd),
        "v(clk_0g5)": square(time, 4 / period, 4.6e-9 + 60e-12, vdd),
    }


def test_prerun_gives_the_start_and_the_open_loop_edges():
    period = 8e-9 * (1 + 7e-4)
    delay, open_loop = loop.start_edges(prerun_waves(period), 1.8, 10)
    assert delay * 1e12 == pytest.approx(300, rel=1e-3, abs=0)
    expected = 4.6e-9 + period * np.arange(loop.LEAD_EDGES, loop.LEAD_EDGES + 10)
    assert open_loop * 1e12 == pytest.approx(expected * 1e12, rel=1e-6, abs=0)


def test_prerun_ignores_the_rest_at_the_threshold():
    # nanovolts of coupling cross VDD/2 while the source rests there, ahead of its step high at 0.5 ns
    waves = prerun_waves()
    time = waves["time"]
    waves["v(ref_in)"] = np.where(time < 0.5e-9, 0.9 + 4e-9 * np.sin(2 * np.pi * 20e9 * time), waves["v(ref_in)"])
    assert measure.crossings(time, waves["v(ref_in)"], 0.9, "falling")[0] < 0.5e-9
    delay, _ = loop.start_edges(waves, 1.8, 10)
    assert delay * 1e12 == pytest.approx(300, rel=1e-3, abs=0)


@pytest.mark.parametrize("change, count", [("second", 2), ("never_high", 0)])
def test_prerun_reference_edges_counted_after_the_step(change, count):
    waves = prerun_waves()
    time = waves["time"]
    if change == "second":
        waves["v(ref_in)"] = np.where((time > 5e-9) & (time < 6e-9), 1.8, waves["v(ref_in)"])
    else:
        waves["v(ref_in)"] = np.where(time < 4.5e-9, 0.9 + 1e-3, 0.0)
    with pytest.raises(loop.LoopError, match=f"{count} active reference edges at ref_in"):
        loop.start_edges(waves, 1.8, 10)


def test_prerun_too_short_for_the_open_loop_path_fails():
    with pytest.raises(loop.LoopError, match="feedback edges in the pre-run"):
        loop.start_edges(prerun_waves(stop=(loop.LEAD_EDGES + 9) * 8e-9), 1.8, 10)


def test_prerun_count_fails():
    waves = prerun_waves()
    drop_pulse(waves, "v(clk_2g0)", 30e-9)
    with pytest.raises(loop.LoopError, match="15 rising edges of clk_2g0 .* of the pre-run"):
        loop.start_edges(waves, 1.8, 10)


@pytest.mark.parametrize("fast, sign", [(7e-4, -1), (-7e-4, 1)])
def test_open_loop_path_follows_the_drift(fast, sign):
    # 0.07 % fast is 5.6 ps earlier every cycle
    edges = 36e-9 + 8e-9 / (1 + fast) * np.arange(10)
    reference = 35.8e-9 + 8e-9 * np.arange(10)
    errors = loop.open_loop_errors(edges, reference)
    assert errors[0] * 1e12 == pytest.approx(200, rel=1e-9, abs=0)
    assert (errors[-1] - errors[0]) * 1e12 == pytest.approx(sign * 9 * 8000 * 7e-4, rel=2e-3, abs=0)


def test_open_loop_path_takes_the_reference_of_the_run():
    edges = 36e-9 + 8e-9 * np.arange(10)
    reference = 35.804e-9 + 8e-9 * np.arange(10)
    assert loop.open_loop_errors(edges, reference) * 1e12 == pytest.approx(np.full(10, 196), rel=1e-9, abs=0)


def test_open_loop_path_garbled_fails():
    reference = 35.8e-9 + 8e-9 * np.arange(10)
    edges = 36e-9 + 8e-9 * np.arange(10)
    with pytest.raises(loop.LoopError, match="9 open-loop feedback edges for 10 reference edges"):
        loop.open_loop_errors(edges[:9], reference)
    with pytest.raises(measure.MeasureError, match="not increasing"):
        loop.open_loop_errors(edges[::-1], reference)
    # an open-loop path a whole period off pairs with the wrong reference edges
    with pytest.raises(measure.MeasureError):
        loop.open_loop_errors(edges + 8e-9, reference)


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
    assert "xc2c d2p d2n vco_en c2g nb_c2c vdd_divider vss cml2cmos" in body
    assert "xg05 q2 ref bypass out_gate2 vco_en mux_0g5 pass_0g5 vdd_outputs vss outgate" in body
    assert "xo05 mux_0g5 pass_0g5 clk_0g5 vdd_outputs vss outbuf" in body
    assert sum(line.startswith("vmeter_") for line in body.splitlines()) == len(loop.GROUPS)


@pytest.mark.parametrize("old, new, message", [
    (" vdd vss outbuf", " vdd vss spare_buffer", "no supply group"),
    (" vdd vss outgate", " vdd vss spare_gate", "no supply group"),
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
    assert instance == [loop.pll_instance(subckt)]
    for gate in ("out_gate0", "out_gate1", "out_gate2"):
        assert f"V{gate} {gate} 0 1.8" in text
    assert "Vbypass bypass 0 0" in text
    assert ".include level.spice" in text
    assert ("i(v.xpll.vmeter_pump)" in text) == metered
    assert ("Cload_clk_2g0" in text) == (not settling)


def test_settle_level_meters_the_filter_and_takes_an_integrator():
    text = loop.settle_level([0.4, 1.2], [4.1e9, 3.9e9], 1e-12, 12e-9, 0.8, filter_meter="vfilter",
                             integrator=lambda table: [f"Bdeviation vss deviation I = 0*pwl(v(vctrl,vss), {table})"])
    lines = text.splitlines()
    assert "vfilter vctrl filter_in 0" in lines
    assert [line for line in lines if line.split()[-1:] == ["lpf"]] == ["xlpf filter_in vss lpf"]
    assert [line for line in lines if line.startswith("Bdeviation")] == [
        "Bdeviation vss deviation I = 0*pwl(v(vctrl,vss), 0.4, 100, 1.2, -100)"]


def test_settle_level_loads_ref_with_the_gates_reference_inputs():
    lines = loop.settle_level([0.4, 1.2], [4.1e9, 3.9e9], 1e-12, 12e-9, 0.8).splitlines()
    assert not [line for line in lines if line.split()[-1:] in (["outgate"], ["outbuf"], ["tspcdiv"], ["cml2cmos"])]
    on_ref = [line.split() for line in lines if line.startswith("xgate") and line.split()[2] == "ref"]
    assert len(on_ref) == 6
    assert {fields[4] for fields in on_ref} == {"vss", "vdd"}
    assert [line.split()[:3] for line in lines if line.startswith("cw_ref ")] == [["cw_ref", "ref", "vss"]]
    assert not [line for line in lines if line.startswith("cw_mux_") or line.startswith("cw_pass_")]


def test_settle_level_without_options_keeps_the_filter_on_vctrl():
    lines = loop.settle_level([0.4, 1.2], [4.1e9, 3.9e9], 1e-12, 12e-9, 0.8).splitlines()
    assert [line for line in lines if line.split()[-1:] == ["lpf"]] == ["xlpf vctrl vss lpf"]
    assert [line for line in lines if line.startswith("Bdeviation")] == [
        "Bdeviation vss deviation I = time > 0 ? 1e-3*pwl(v(vctrl,vss), 0.4, 100, 1.2, -100) : 0"]
