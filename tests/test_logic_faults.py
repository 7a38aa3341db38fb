import importlib.util
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
FAULTS = ROOT / "tests" / "faults"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def patched_rtl(tmp_path, fault):
    assert (FAULTS / fault).read_text().lower().startswith("deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    with open(FAULTS / fault) as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=patch, check=True)
    return tmp_path / "rtl"


def bench_output(monkeypatch, capsys, tmp_path, rtl, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr("sys.argv", ["logic.py", "--jobs=1", "--rtl", str(rtl), *[f"--case={case}" for case in cases]])
    assert logic.main() == 0
    return capsys.readouterr().out


def bench(monkeypatch, capsys, tmp_path, rtl, cases):
    text = bench_output(monkeypatch, capsys, tmp_path, rtl, cases)
    return logic.figure(text, "failures"), logic.figure(text, "unknown_outputs")


def test_reset_test_reads_a_register_without_reset(monkeypatch, capsys, tmp_path):
    rtl = patched_rtl(tmp_path, "count_high_unreset.patch")
    failures, unknown = bench(monkeypatch, capsys, tmp_path, rtl, ["apb_phase"])
    assert unknown == 6
    assert failures > 0


def test_live_mode_fails_the_mode_write_case(monkeypatch, capsys, tmp_path):
    rtl = patched_rtl(tmp_path, "mode_live.patch")
    failures, unknown = bench(monkeypatch, capsys, tmp_path, rtl, ["mode_write_search"])
    assert failures > 0
    assert unknown == 0


def test_two_window_relock_fails_the_slip_case(monkeypatch, capsys, tmp_path):
    rtl = patched_rtl(tmp_path, "relock_two_windows.patch")
    failures, unknown = bench(monkeypatch, capsys, tmp_path, rtl, ["slip_4mhz"])
    assert failures > 0


def test_gates_open_without_lock_fail_the_outputs_case(monkeypatch, capsys, tmp_path):
    rtl = patched_rtl(tmp_path, "gates_ignore_lock.patch")
    text = bench_output(monkeypatch, capsys, tmp_path, rtl, ["outputs"])
    assert logic.figure(text, "failures") > 0
    assert logic.real_figure(text, "passed_offset_pct") > 1.0


def test_bypass_switched_behind_open_gates_fails_the_bypass_case(monkeypatch, capsys, tmp_path):
    rtl = patched_rtl(tmp_path, "bypass_unguarded.patch")
    failures, unknown = bench(monkeypatch, capsys, tmp_path, rtl, ["bypass"])
    assert failures > 0


def test_missing_sources_fail(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr("sys.argv", ["logic.py", "--rtl", str(tmp_path / "empty")])
    assert logic.main() == 2


def test_clean_sources_pass_the_same_cases(monkeypatch, capsys, tmp_path):
    cases = ["apb_phase", "mode_write_search", "slip_4mhz", "outputs", "bypass"]
    text = bench_output(monkeypatch, capsys, tmp_path, ROOT / "rtl", cases)
    assert logic.figure(text, "failures") == 0
    assert logic.figure(text, "unknown_outputs") == 0
    assert logic.real_figure(text, "passed_offset_pct") < 0.01
