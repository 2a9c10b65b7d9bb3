import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

EXTRACTION = """* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.7 ps=4
+ w=2 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=4 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=2 l=0.5
X4 A B VSS sky130_fd_pr__res_high_po_0p35 l=14
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 A VSS 2.5f
C1 m1_100_n46# VSS 1.5f $ **FLOATING
C2 A B 0
.ends
"""


def merged(tmp_path, text=EXTRACTION):
    source, target = tmp_path / "cell.magic.spice", tmp_path / "cell.spice"
    source.write_text(text)
    merge_fingers.main(source, target)
    return target.read_text().splitlines()


def test_parallel_fingers_become_one_device_with_summed_areas(tmp_path):
    lines = merged(tmp_path)
    fingers = [line for line in lines if "w=2 " in line and "m=2 mult=2" in line]
    assert len(fingers) == 1
    assert "ad=0.6 as=0.175 pd=3.5 ps=2" in fingers[0]


def test_other_finger_width_stays_apart(tmp_path):
    lines = merged(tmp_path)
    assert sum("nfet" in line for line in lines) == 2
    assert any("w=4 l=0.5 m=1 mult=1" in line for line in lines)


def test_shorted_dummies_go_and_wiring_stays(tmp_path):
    lines = merged(tmp_path)
    assert not any("VSS VSS VSS VSS" in line or "cap_mim" in line for line in lines)
    assert any("res_high_po" in line for line in lines)
    assert [line.split()[1:] for line in lines if line.startswith("C")] == [["A", "VSS", "2.5e-15"],
                                                                           ["m1_100_n46", "VSS", "1.5e-15"]]
    assert "Rfloat0 m1_100_n46 VSS 1e15" in lines


def test_garbled_extraction_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merged(tmp_path, EXTRACTION.replace("C0 A VSS 2.5f", "C0 A VSS two"))
    with pytest.raises(merge_fingers.NetlistError):
        merged(tmp_path, "* empty\n")


def test_lumped_diffusion_keeps_its_perimeter_beyond_the_gate_edge(tmp_path):
    lumped = """.subckt cell A B G VDD VSS
X0 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=3.9 pd=28.7 as=3.8 ps=27.7 w=4.5 l=0.35
X1 B G A VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=4.5 l=0.35
X2 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=4.5 l=0.35
.ends
"""
    line = next(line for line in merged(tmp_path, lumped) if "pfet" in line)
    # 28.7 - 4.5 and 27.7 - 4.5 of sidewall beyond the gate edge, shared by three fingers
    assert "m=3 mult=3 ad=1.3 as=1.26667 pd=12.5667 ps=12.2333" in line
