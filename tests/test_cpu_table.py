import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cpu_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUSY = "n = 0\nfor i in range(3_000_000): n += i"


def python_job(item, code, exclusive=""):
    return cpu_table.Job("case", item, [sys.executable, "-c", code], exclusive=exclusive)


def test_config_benches_and_layout():
    benches, drawn = cpu_table.read_config(CASES / "cpu_config.toml")
    assert benches == ["vco", "loop"]
    assert drawn


def test_jobs_of_a_drawn_configuration():
    jobs = cpu_table.jobs_for(CASES / "cpu_config.toml", 3, "build/cpu")
    assert [job.item for job in jobs] == ["vco", "loop", "drc lvs pex"]
    assert jobs[0].command[:4] == ["signoff", "sim", "-j", "3"]
    assert jobs[1].command[-1] == str(Path("build/cpu/cpu_config/loop"))
    assert jobs[2].command[-2:] == ["--only", "drc,lvs,pex"]
    assert [job.exclusive for job in jobs] == ["", "", "cpu_config"]


@pytest.mark.parametrize("name", ["cpu_garbled.toml", "cpu_no_bench.toml", "cpu_missing.toml"])
def test_bad_configuration_fails(name):
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_config(CASES / name)


def test_cpu_is_not_wall_time(tmp_path):
    sleeping = python_job("sleep", "import time; time.sleep(0.6)")
    busy = python_job("busy", BUSY)
    cpu_table.run([sleeping, busy], 2, tmp_path)
    assert sleeping.wall >= 0.6
    assert sleeping.cpu < 0.3
    assert busy.cpu > 0.5 * busy.wall
    assert (sleeping.status, busy.status) == (0, 0)


def test_grandchildren_are_counted(tmp_path):
    nested = python_job("nested", f"import subprocess, sys; subprocess.run([sys.executable, '-c', {BUSY!r}])")
    alone = python_job("alone", BUSY)
    cpu_table.run([nested, alone], 1, tmp_path)
    assert nested.cpu > 0.7 * alone.cpu


def test_exclusive_jobs_take_turns(tmp_path):
    first = python_job("first", "import time; time.sleep(0.4)", exclusive="dhole")
    second = python_job("second", "import time; time.sleep(0.4)", exclusive="dhole")
    free = python_job("free", "import time; time.sleep(0.4)")
    cpu_table.run([first, second, free], 3, tmp_path)
    assert second.started >= first.started + 0.4
    assert free.started < first.started + 0.4


def test_failed_job_keeps_its_status(tmp_path):
    failing = python_job("failing", "raise SystemExit(3)")
    cpu_table.run([failing], 1, tmp_path)
    assert failing.status == 3


def test_table_orders_by_cpu_and_adds_up():
    small = cpu_table.Job("dhole", "vco", [], cpu=60.0, wall=30.0, status=0)
    large = cpu_table.Job("pump", "pump", [], cpu=600.0, wall=120.0, status=0)
    for jobs in ([small, large], [large, small]):
        lines = cpu_table.table(jobs).splitlines()
        assert lines[2] == "| pump | pump | 10.0 | 2.0 | 0 |"
        assert lines[3] == "| dhole | vco | 1.0 | 0.5 | 0 |"
        assert lines[4] == "| all | | 11.0 | | |"


def test_items_choose_jobs_and_an_unknown_one_fails():
    jobs = cpu_table.jobs_for(CASES / "cpu_config.toml", 2, "build/cpu")
    assert [job.item for job in cpu_table.chosen(jobs, "drc lvs pex,vco")] == ["vco", "drc lvs pex"]
    assert cpu_table.chosen(jobs, None) == jobs
    with pytest.raises(cpu_table.TableError):
        cpu_table.chosen(jobs, "vco,nobench")


def test_models_configuration_has_no_layout_checks():
    jobs = cpu_table.jobs_for(CASES / "cpu_models.toml", 2, "build/cpu")
    assert [job.item for job in jobs] == ["loop"]
