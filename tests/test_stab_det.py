import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "stab_det", Path(__file__).resolve().parent.parent / "benches" / "stab_det.py")
stab_det = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stab_det)

SCHEMATIC = """
.subckt other A B VSS
XRCMB A B VSS sky130_fd_pr__res_high_po w=0.69 l=1
.ends other
.subckt detmix INP INN VCP VCN VDD VSS
XRCMB vnl vnlg VSS sky130_fd_pr__res_high_po w=0.69 l=1 $ loop break
XROCP c1p c1pg VSS sky130_fd_pr__res_high_po w=0.69 l=1
XROCN c1n c1ng VSS
+ sky130_fd_pr__res_high_po w=0.69 l=1
XRRST vcmb vcmf VSS sky130_fd_pr__res_high_po w=0.69 l=1
XM1 fp c1pg ssp VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends detmix
"""

EXTRACTED = """
.subckt detmix INP INN VCP VCN VDD VSS
X1 vcmb vcmf VSS sky130_fd_pr__res_high_po_0p69 l=1
X4 ssp c1pg fp VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X40 vnl vnlg VSS sky130_fd_pr__res_high_po_0p69 l=1
X297 c1pg c1p VSS sky130_fd_pr__res_high_po_0p69 l=1
X301 c1n c1ng VSS sky130_fd_pr__res_high_po_0p69 l=1
Cw40 IB c1pg 1.9e-16
.ends detmix
"""


def test_schematic_names_are_kept():
    assert stab_det.resistor_paths(SCHEMATIC) == {
        "xrocp": "r.xdut.xrocp.rbody", "xrocn": "r.xdut.xrocn.rbody",
        "xrcmb": "r.xdut.xrcmb.rbody", "xrrst": "r.xdut.xrrst.rbody"}


def test_extracted_resistors_found_by_their_nets_either_way_round():
    assert stab_det.resistor_paths(EXTRACTED) == {
        "xrocp": "r.xdut.x297.x0.rbody", "xrocn": "r.xdut.x301.x0.rbody",
        "xrcmb": "r.xdut.x40.x0.rbody", "xrrst": "r.xdut.x1.x0.rbody"}


def test_missing_resistor_fails():
    with pytest.raises(stab_det.BenchError):
        stab_det.resistor_paths(EXTRACTED.replace("X40 vnl vnlg", "X40 vnl vnlx"))


def test_no_detmix_fails():
    with pytest.raises(stab_det.BenchError):
        stab_det.resistor_paths(".subckt other A B\n.ends other\n")


def test_deck_alters_the_found_resistors():
    template = "* title\nalter r.xdut.xrocp.rbody resistance = 1e15\n"
    text = stab_det.deck_text(template, {"xrocp": "r.xdut.x297.x0.rbody"}, "h.spice", "n.spice")
    assert text.splitlines() == ["* title", ".include h.spice", ".include n.spice",
                                 "alter r.xdut.x297.x0.rbody resistance = 1e15"]
    with pytest.raises(stab_det.BenchError):
        stab_det.deck_text("* title\n", {"xrocp": "r.xdut.x297.x0.rbody"}, "h", "n")
