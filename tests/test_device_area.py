import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import device_area  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_known_cell():
    area = device_area.cell_area(CASES / "area_cell.spice")
    assert area["mos"] == pytest.approx(4 * 0.5 + 2 * 0.35)
    assert area["mim"] == pytest.approx(50)
    assert area["res"] == pytest.approx(1.41 * 20)


def test_unknown_device_fails():
    with pytest.raises(SystemExit):
        device_area.cell_area(CASES / "area_unknown.spice")


def test_missing_file_fails():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "device_area.py"), str(CASES / "absent.spice")],
                            capture_output=True)
    assert result.returncode != 0
