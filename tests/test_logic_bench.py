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
