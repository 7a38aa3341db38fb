import subprocess
import sys
from pathlib import Path

import pytest

from tools.net_wiring import WiringError, total, wiring

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "net_wiring.py"

NETLIST = """* cell, extracted by Magic
.subckt cell a b idle vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 b a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a b 1.5e-15
C1 a 0 2.5f
C2 b vss
+ 4e-16
c3 vdd b 0.03p
C4 a a 7e-15
.ends cell
"""

# expected sums in farads, C4 shorted and the MIM instances left out
A = 1.5e-15 + 2.5e-15
B = 1.5e-15 + 0.4e-15 + 0.03e-12


def test_known_netlist():
    values = wiring(NETLIST, ["b", "a", "vdd", "0"])
    assert list(values) == ["b", "a", "vdd", "0"]
    assert values["a"] == pytest.approx(A, rel=1e-9, abs=0)
    assert values["b"] == pytest.approx(B, rel=1e-9, abs=0)
    assert values["vdd"] == pytest.approx(0.03e-12, rel=1e-9, abs=0)
    assert values["0"] == pytest.approx(2.5e-15, rel=1e-9, abs=0)


def test_total_counts_each_capacitor_once():
    assert total(NETLIST) == pytest.approx(1.5e-15 + 2.5e-15 + 0.4e-15 + 0.03e-12 + 7e-15, rel=1e-9, abs=0)


def test_net_without_capacitors_reads_zero():
    assert wiring(NETLIST, ["idle"]) == {"idle": 0.0}


def test_unknown_net_fails():
    with pytest.raises(WiringError, match="nosuch"):
        wiring(NETLIST, ["a", "nosuch"])


@pytest.mark.parametrize("line", ["C9 a b", "C9 a b 1p 2p", "C9 a b one", "C9 a b 1.5x", "C9 a b c=1p"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(WiringError, match="line 12"):
        wiring(NETLIST.replace(".ends cell", line + "\n.ends cell"), ["a"])


def test_command_line(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(TOOL), str(netlist), "b", "a", "--total"],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ["b  31.9 fF", "a  4.0 fF", "total  41.4 fF"]


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.spice"), "a"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert result.stdout == ""
