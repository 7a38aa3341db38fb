import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
SOURCES = ROOT / "model" / "sources.f"
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
STEP_START = ["+band=3", "+icode=6", "+vc1=1.0375", "+vc2=1.0375", "+first_fb=5.3698e-9"]

UNIT_CHECKS = [
    "open_loop_fb band 3", "open_loop_clk_cnt band 3", "open_loop_fb band 6", "open_loop_clk_cnt band 6",
    "filter_current_ramp", "filter_current_settle", "filter_forced_rk4", "filter_forced_tau",
    "detector_reference_first", "detector_feedback_first", "detector_held_in_reset",
    "sign_reference_first", "sign_feedback_first", "closed_loop_lock",
    "assert_vctrl_quiet", "assert_vctrl_range", "assert_codes_quiet", "assert_codes_closed", "assert_overlap",
    "phase_integral 0.0 to 8.0 ns", "phase_integral 1.0 to 6.0 ns", "kinked_curve_phase",
    "outputs_divided", "outputs_whole_pulses", "outputs_bypass", "outputs_cleared",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_bench(directory, bench):
    output = directory / f"{bench}.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(output), "-c", str(SOURCES), str(ROOT / "model" / f"{bench}.sv")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    return output


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    directory = tmp_path_factory.mktemp("model")
    return {bench: compile_bench(directory, bench) for bench in ("unit_tb", "step_tb")}


def run(compiled, *arguments, cwd):
    return subprocess.run([tool("vvp"), "-n", str(compiled), *arguments], cwd=cwd, capture_output=True, text=True,
                          timeout=600)


def step_response(benches, tmp_path, *arguments):
    result = run(benches["step_tb"], f"+params={NOMINAL}", *STEP_START, *arguments, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if line and not line.startswith("#")]
    assert all(len(row) == 2 for row in rows), result.stdout
    cycles = [int(row[0]) for row in rows]
    errors = [float(row[1]) for row in rows]
    assert cycles == list(range(len(rows)))
    return errors


def test_unit_bench(benches, tmp_path):
    result = run(benches["unit_tb"], f"+params={NOMINAL}", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout
    assert "FAIL" not in result.stdout
    passed = [line for line in result.stdout.splitlines() if line.startswith("pass ")]
    for name in UNIT_CHECKS:
        assert any(line.startswith(f"pass {name}") for line in passed), f"no passing check {name}"


def clk_cnt_offsets(benches, tmp_path, seed):
    result = run(benches["unit_tb"], f"+params={NOMINAL}", "+case=open_loop", f"+seed={seed}", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^clk_cnt_offsets_ps = (.+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    return [float(value) for value in found.group(1).split()]


def test_clk_cnt_offsets_follow_the_seed(benches, tmp_path):
    first = clk_cnt_offsets(benches, tmp_path, 1)
    again = clk_cnt_offsets(benches, tmp_path, 1)
    other = clk_cnt_offsets(benches, tmp_path, 2)
    assert first == again
    assert first != other
    assert all(abs(offset) <= 50.0 for offset in first + other)


def test_step_response_of_the_nominal_loop(benches, tmp_path):
    errors = step_response(benches, tmp_path, "+cycles=130")
    assert len(errors) == 130
    assert errors[0] == pytest.approx(200.0, abs=0.01)
    crossing = next(k for k, error in enumerate(errors) if error < 0)
    assert 17 <= crossing <= 23
    assert -27.0 <= errors[40] <= -21.0
    assert min(errors) == pytest.approx(errors[40], abs=1.5)
    assert all(abs(error) < 5.0 for error in errors[120:])


def test_step_sign_follows_the_step(benches, tmp_path):
    errors = step_response(benches, tmp_path, "+cycles=30", "+step=-100e-12")
    assert errors[0] == pytest.approx(-100.0, abs=0.01)
    assert errors[10] > errors[0]
    assert next(k for k, error in enumerate(errors) if error > 0) < 25


def edited(tmp_path, edit):
    lines = NOMINAL.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_line(key, text):
    return lambda lines: [text if line.split()[:1] == [key] else line for line in lines]


def drop_line(key):
    return lambda lines: [line for line in lines if line.split()[:1] != [key]]


def drop_last_value(key):
    return lambda lines: [" ".join(line.split()[:-1]) if line.split()[:1] == [key] else line for line in lines]


BAD_FILES = {
    "unknown key": (lambda lines: lines + ["filter_r3 1e3"], "unknown key 'filter_r3'"),
    "missing key": (drop_line("filter_c2"), "missing key 'filter_c2'"),
    "short table row": (drop_last_value("vco_band5"), "short line, 'vco_band5'"),
    "key without value": (replace_line("pfd_reset", "pfd_reset"), "short line, 'pfd_reset'"),
    "short tap list": (replace_line("vforce_tap", "vforce_tap 0.45 0.846"), "short line, 'vforce_tap'"),
    "non-number": (replace_line("filter_r", "filter_r 8.66k"), "'8.66k' is not a number"),
    "not finite": (replace_line("filter_c1", "filter_c1 nan"), "'nan' is not a number"),
    "repeated key": (lambda lines: lines + ["filter_r 8.66e3"], "key 'filter_r' given twice"),
    "vctrl out of order": (replace_line("pump_vctrl", "pump_vctrl 0.2 1.6 0.9"), "pump_vctrl is not increasing"),
    "narrow tuning table": (replace_line("vco_vctrl", "vco_vctrl 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5 1.6"),
                            "vco_vctrl does not cover"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_parameter_file_is_fatal(benches, tmp_path, case):
    edit, message = BAD_FILES[case]
    path = edited(tmp_path, edit)
    result = run(benches["step_tb"], f"+params={path}", *STEP_START, "+cycles=2", cwd=tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_is_fatal(benches, tmp_path):
    result = run(benches["step_tb"], f"+params={tmp_path / 'none.txt'}", *STEP_START, "+cycles=2", cwd=tmp_path)
    assert result.returncode != 0
    assert "cannot open the file" in result.stdout + result.stderr


def test_divider_delay_is_optional(benches, tmp_path):
    path = edited(tmp_path, drop_line("div_delay"))
    result = run(benches["step_tb"], f"+params={path}", *STEP_START, "+cycles=2", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_step_bench_needs_its_start(benches, tmp_path):
    result = run(benches["step_tb"], f"+params={NOMINAL}", "+band=3", "+icode=6", "+vc1=1.0375", "+vc2=1.0375",
                 "+cycles=2", cwd=tmp_path)
    assert result.returncode != 0
    assert "+first_fb" in result.stdout + result.stderr


PROBE = """`timescale 1ps/1fs
module probe;
  logic ref_clk = 0, fb = 0, enable = 0, charge_up = 0, charge_dn = 0;
  logic up, dn;
  real vctrl = 0.6, current, up_rise, up_fall, dn_rise, dn_fall;

  pfd_model pfd (.ref_clk(ref_clk), .fb(fb), .enable(enable), .up(up), .dn(dn));
  pump_model pump (.up(charge_up), .dn(charge_dn), .icode(4'd6), .enable(enable), .vctrl(vctrl), .current(current));

  always @(posedge up) up_rise = $realtime;
  always @(negedge up) up_fall = $realtime;
  always @(posedge dn) dn_rise = $realtime;
  always @(negedge dn) dn_fall = $realtime;

  task automatic edges(input string name, input real first, input real second, input logic reference_first);
    real origin;
    origin = $realtime;
    #(first) if (reference_first) ref_clk = 1; else fb = 1;
    #(second - first) if (reference_first) fb = 1; else ref_clk = 1;
    #1000;
    $display("%s_up_start_ps = %.3f", name, up_rise - origin);
    $display("%s_up_width_ps = %.3f", name, up_fall - up_rise);
    $display("%s_dn_width_ps = %.3f", name, dn_fall - dn_rise);
    ref_clk = 0;
    fb = 0;
    #1000;
  endtask

  initial begin
    pfd.configure(150e-12);
    pump.set_size(2);
    pump.set_point(0, 0.4);
    pump.set_point(1, 0.8);
    for (int code = 0; code < 16; code++) begin
      pump.set_current(code, 0, code == 6 ? 100e-6 : 1e-6, code == 6 ? 104e-6 : 1e-6);
      pump.set_current(code, 1, code == 6 ? 120e-6 : 1e-6, code == 6 ? 110e-6 : 1e-6);
    end
    enable = 1;
    #1000;
    edges("reference_first", 20, 120, 1);
    edges("feedback_first", 20, 60, 0);
    charge_up = 1;
    #10 $display("source_ua = %.6f", current * 1e6);
    charge_dn = 1;
    #10 $display("both_ua = %.6f", current * 1e6);
    charge_up = 0;
    #10 $display("sink_ua = %.6f", current * 1e6);
    $finish;
  end
endmodule
"""


def test_detector_and_pump_known_answers(tmp_path):
    (tmp_path / "probe.sv").write_text(PROBE)
    image = tmp_path / "probe.vvp"
    sources = [ROOT / "model" / "pfd_model.sv", ROOT / "model" / "pump_model.sv", tmp_path / "probe.sv"]
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "probe", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = run(image, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    figures = {name: float(value) for name, value in found.items()}
    # the reset clears both 150 ps after the later edge
    assert figures == {
        "reference_first_up_start_ps": pytest.approx(20, rel=1e-9, abs=0),
        "reference_first_up_width_ps": pytest.approx(100 + 150, rel=1e-9, abs=0),
        "reference_first_dn_width_ps": pytest.approx(150, rel=1e-9, abs=0),
        "feedback_first_up_start_ps": pytest.approx(60, rel=1e-9, abs=0),
        "feedback_first_up_width_ps": pytest.approx(150, rel=1e-9, abs=0),
        "feedback_first_dn_width_ps": pytest.approx(40 + 150, rel=1e-9, abs=0),
        # at 0.6 V, half way along the table: source 110 uA, sink 107 uA
        "source_ua": pytest.approx(110, rel=1e-9, abs=0),
        "both_ua": pytest.approx(110 - 107, rel=1e-6, abs=0),
        "sink_ua": pytest.approx(-107, rel=1e-9, abs=0),
    }
