import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_figure_reads_its_own_line():
    text = "case lock\nunknown_outputs = 3\nfailures = 12\n"
    assert logic.figure(text, "failures") == 12
    assert logic.figure(text, "unknown_outputs") == 3


def test_figure_ignores_longer_names():
    text = "cal_fail_flag = 1\nflag = 0\n"
    assert logic.figure(text, "flag") == 0
    assert logic.figure(text, "cal_fail_flag") == 1


@pytest.mark.parametrize("text", [
    "",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures 0\n",
])
def test_figure_missing_repeated_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


def test_every_case_has_its_plant():
    for name, kind, plant, target in logic.CASES:
        assert (logic.CASES_DIR / plant).is_file(), name
        assert 3.5e9 < target < 4.5e9, name


def test_flag_and_trim_cases_are_failures():
    kinds = {name: kind for name, kind, plant, target in logic.CASES}
    assert all(kinds[name] == "unreachable" for name in logic.FLAG_CASES)
    assert sorted(logic.TRIMS) == sorted(name for name, kind in kinds.items() if kind == "unreachable")


def test_missing_simulator_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(ROOT / "nothing_here"))
    monkeypatch.setattr("sys.argv", ["logic.py"])
    assert logic.main() == 2
    assert "iverilog" in capsys.readouterr().err


FAILURES = {"unreachable_high": 1, "unreachable_low": 0, "lock_95_1v71_4g00": 4}


def summary(monkeypatch, tmp_path, flags, reset="unknown_outputs = 3\nfailures = 2\n"):
    """main() on canned outputs: each case prints its failures, the flag cases their flag."""
    raised = dict(zip(logic.FLAG_CASES, flags))

    def run(command, log):
        if command[0] == "iverilog":
            return ""
        names = [word.removeprefix("+name=") for word in command if word.startswith("+name=")]
        if not names:
            return reset
        text = f"failures = {FAILURES[names[0]]}\n"
        return text + (f"cal_fail_flag = {raised[names[0]]}\n" if raised.get(names[0]) is not None else "")

    monkeypatch.setattr(logic, "run", run)
    monkeypatch.setattr(logic.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["logic.py", "--jobs=1", *[f"--case={name}" for name in FAILURES]])
    return logic.main()


@pytest.mark.parametrize("flags, flag", [((1, 1), 1), ((1, 0), 0), ((0, 1), 0)])
def test_summary_adds_every_failure_and_needs_both_flags(monkeypatch, capsys, tmp_path, flags, flag):
    assert summary(monkeypatch, tmp_path, flags) == 0
    text = capsys.readouterr().out
    assert logic.figure(text, "failures") == 1 + 0 + 4 + 2
    assert logic.figure(text, "unknown_outputs") == 3
    assert logic.figure(text, "cal_fail_flag") == flag


@pytest.mark.parametrize("flags, reset", [((1, None), "unknown_outputs = 0\nfailures = 0\n"),
                                          ((1, 1), "failures = 0\n"), ((1, 1), "unknown_outputs = 0\n")])
def test_summary_without_a_flag_or_reset_figure_fails(monkeypatch, capsys, tmp_path, flags, reset):
    assert summary(monkeypatch, tmp_path, flags, reset) == 2
    assert "failures = " not in capsys.readouterr().out


def test_real_figure_reads_its_own_line():
    text = "passed_periods = 12\npassed_offset_pct = 0.7131\nmax_passed_offset_pct = 9\n"
    assert logic.real_figure(text, "passed_offset_pct") == pytest.approx(0.7131, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [
    "",
    "passed_offset_pct = 0.1\npassed_offset_pct = 0.2\n",
    "passed_offset_pct = x\n",
    "passed_offset_pct = nan\n",
    "passed_offset_pct = inf\n",
    "passed_offset_pct = -0.5\n",
    "passed_offset_pct 0.5\n",
])
def test_real_figure_missing_repeated_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.real_figure(text, "passed_offset_pct")


@pytest.mark.parametrize("results", [[(10, 0.25), (3, 4.0)], [(3, 4.0), (10, 0.25)]])
def test_passed_offset_takes_the_largest(results):
    assert logic.passed_offset(results) == pytest.approx(4.0, rel=1e-9, abs=0)


def test_passed_offset_skips_cases_without_a_period():
    assert logic.passed_offset([(0, 9.0), (5, 0.5)]) == pytest.approx(0.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("results", [[], [(0, 0.0)], [(0, 0.0), (0, 0.0)]])
def test_passed_offset_without_any_period_fails(results):
    with pytest.raises(logic.BenchError):
        logic.passed_offset(results)


def test_output_cases_are_cases():
    names = [name for name, kind, plant, target in logic.CASES]
    assert all(name in names for name in logic.OUTPUT_CASES)
    assert all("+clock_outputs" in logic.OPTIONS[name] for name in logic.OUTPUT_CASES)


def output_summary(monkeypatch, tmp_path, texts):
    """main() on canned outputs of two output cases."""
    cases = dict(zip(("outputs", "bypass"), texts))

    def run(command, log):
        if command[0] == "iverilog":
            return ""
        names = [word.removeprefix("+name=") for word in command if word.startswith("+name=")]
        if not names:
            return "unknown_outputs = 0\nfailures = 0\n"
        return cases[names[0]] + "failures = 0\n"

    monkeypatch.setattr(logic, "run", run)
    monkeypatch.setattr(logic.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["logic.py", "--jobs=1", *[f"--case={name}" for name in cases]])
    return logic.main()


@pytest.mark.parametrize("texts", [
    ("passed_periods = 40\npassed_offset_pct = 0.0004\n", "passed_periods = 9\npassed_offset_pct = 0.7131\n"),
    ("passed_periods = 9\npassed_offset_pct = 0.7131\n", "passed_periods = 40\npassed_offset_pct = 0.0004\n"),
])
def test_summary_gives_the_largest_passed_offset(monkeypatch, capsys, tmp_path, texts):
    assert output_summary(monkeypatch, tmp_path, texts) == 0
    text = capsys.readouterr().out
    assert logic.real_figure(text, "passed_offset_pct") == pytest.approx(0.7131, rel=1e-9, abs=0)


@pytest.mark.parametrize("texts", [
    ("passed_periods = 0\npassed_offset_pct = 0.0000\n", "passed_periods = 0\npassed_offset_pct = 0.0000\n"),
    ("passed_periods = 40\n", "passed_periods = 9\npassed_offset_pct = 0.7131\n"),
    ("passed_periods = 40\npassed_offset_pct = 0.0004\n", "passed_offset_pct = 0.7131\n"),
    ("passed_periods = 40\npassed_offset_pct = 0,0004\n", "passed_periods = 9\npassed_offset_pct = 0.7131\n"),
])
def test_summary_without_a_measured_period_or_figure_fails(monkeypatch, capsys, tmp_path, texts):
    assert output_summary(monkeypatch, tmp_path, texts) == 2
    assert "passed_offset_pct = " not in capsys.readouterr().out
