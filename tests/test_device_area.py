import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import device_area  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_tool(name):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "device_area.py"), str(CASES / name)],
                          capture_output=True, text=True)


def test_known_cell():
    area = device_area.cell_area(CASES / "area_cell.spice")
    assert area["mos"] == pytest.approx(4 * 0.5 + 2 * 0.35 + 80 * 0.5, rel=1e-9, abs=0)
    assert area["mim"] == pytest.approx(10 * 5, rel=1e-9, abs=0)
    assert area["res"] == pytest.approx(1.41 * 20 + 0.35 * 8, rel=1e-9, abs=0)


def test_table_row():
    result = run_tool("area_cell.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "| area_cell | 43 | 50 | 31 |"


@pytest.mark.parametrize("name", ["area_unknown.spice", "area_no_length.spice", "area_resistor_width.spice",
                                  "absent.spice"])
def test_unknown_or_garbled_device_fails(name):
    result = run_tool(name)
    assert result.returncode != 0
    assert not any(line.startswith(f"| {Path(name).stem} ") for line in result.stdout.splitlines())


def test_multiplier_counts():
    area = device_area.cell_area(CASES / "area_multiplier.spice")
    assert area["mos"] == pytest.approx(2 * 4 * 0.5, rel=1e-9, abs=0)
