from pathlib import Path

import pytest

from tools.reduce_extraction import ReduceError, reduce

CASES = Path(__file__).parent / "cases"

SCHEMATIC = """** sch_path: cells/cell.sch
.subckt cell a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=1 as=1 pd=1 ps=1
XM2 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=1 as=1 pd=1 ps=1
XM3 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5
+ W=3 nf=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
"""

FINGER = "sky130_fd_pr__nfet_01v8 ad={ad} pd=4 as=1 ps=4 w=2 l=1"

EXTRACTED = f"""* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a b vss vss {FINGER.format(ad=6)}
X1 vss b a vss {FINGER.format(ad=0)}
X2 a b vss vss {FINGER.format(ad=0)}
X3 b a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.5
X4 vss vss vss vss {FINGER.format(ad=9)}
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a b 1.5e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XM")}


def field(words, name):
    return next(word.split("=")[1] for word in words if word.startswith(name + "="))


def test_fingers_are_dealt_to_the_schematic_instances():
    result = devices(reduce(EXTRACTED, SCHEMATIC))
    assert set(result) == {"XM1", "XM2", "XM3"}
    assert field(result["XM1"], "nf") == "2" and field(result["XM1"], "w") == "4"
    assert field(result["XM2"], "nf") == "1" and field(result["XM2"], "w") == "2"
    # 7 um2 on net a (X1 is written reversed), two thirds to the two-finger instance
    assert float(field(result["XM1"], "ad")) == pytest.approx(14 / 3, rel=1e-5, abs=0)
    assert float(field(result["XM2"], "ad")) == pytest.approx(7 / 3, rel=1e-5, abs=0)
    assert float(field(result["XM1"], "as")) == pytest.approx(4 / 3, rel=1e-5, abs=0)
    assert result["XM3"][1:6] == ["b", "a", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]


def test_dummy_dropped_and_other_lines_kept():
    text = reduce(EXTRACTED, SCHEMATIC)
    assert "X4 " not in text
    assert "C0 a b 1.5e-15" in text
    assert "X5 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert text.splitlines()[-1] == ".ends cell"


def test_missing_finger_fails():
    with pytest.raises(ReduceError, match="3 fingers in the schematic, 2 in the extraction"):
        reduce(EXTRACTED.replace(f"X2 a b vss vss {FINGER.format(ad=0)}\n", ""), SCHEMATIC)


def test_extra_finger_fails():
    extra = EXTRACTED.replace("C0 a b", f"X9 a a vss vss {FINGER.format(ad=0)}\nC0 a b")
    with pytest.raises(ReduceError, match="no schematic transistor"):
        reduce(extra, SCHEMATIC)


def test_wrong_gate_fails_in_both_orders():
    swapped = EXTRACTED.replace("X1 vss b a vss", "X1 vss a b vss")
    with pytest.raises(ReduceError):
        reduce(swapped, SCHEMATIC)
    with pytest.raises(ReduceError):
        reduce(EXTRACTED, SCHEMATIC.replace("XM2 a b vss", "XM2 b a vss"))


def test_garbled_input_fails():
    with pytest.raises(ReduceError):
        reduce("X0 a b\n", SCHEMATIC)
    with pytest.raises(ReduceError):
        reduce(EXTRACTED.replace("ad=6", "ad=six"), SCHEMATIC)
    with pytest.raises(ReduceError, match="no transistor"):
        reduce(EXTRACTED, "")


MIRROR = """.subckt mirror in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM3 in in in vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
.ends
"""


def junctions(words):
    return [float(field(words, name)) for name in ("ad", "as", "pd", "ps")]


def test_areas_follow_the_nets_of_reversed_fingers():
    result = devices(reduce((CASES / "reduce_reversed.spice").read_text(), MIRROR))
    # shared drain in the middle, both sources at the ends; X1 is written source first
    assert junctions(result["XM1"]) == pytest.approx([0.58, 1.16, 4.58, 9.16], rel=1e-9, abs=0)
    # a single finger written the other way round from the schematic
    assert junctions(result["XM2"]) == pytest.approx([0.58, 0.87, 4.58, 6.58], rel=1e-9, abs=0)


def test_drain_tied_to_source_takes_half_of_each():
    result = devices(reduce((CASES / "reduce_reversed.spice").read_text(), MIRROR))
    assert junctions(result["XM3"]) == pytest.approx([0.4, 0.4, 3.4, 3.4], rel=1e-9, abs=0)
