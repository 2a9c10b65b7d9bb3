import pytest

from model import spice

DIVIDER = """* divider {comment}
.include {netlist}
vin in 0 1
xdiv in out 0 divider
.control
op
echo "vout = $&v(out)"
wrdata out.txt v(out)
.endc
.end
"""

NETLIST = """.subckt divider a b gnd
r1 a b {top}
r2 b gnd 1k
.ends
"""


def deck(folder, top="1k", comment=""):
    netlist = folder / f"netlist_{top}.spice"
    netlist.write_text(NETLIST.format(top=top))
    return DIVIDER.format(comment=comment, netlist=netlist)


def test_run_writes_deck_log_and_outputs_in_its_folder(tmp_path):
    figures = spice.run(deck(tmp_path), "divider", tmp_path)
    assert figures["vout"] == pytest.approx(0.5)
    assert (tmp_path / "divider.sp").is_file()
    assert "vout" in (tmp_path / "divider.log").read_text()
    assert (tmp_path / "out.txt").is_file()


def test_every_run_simulates_its_own_deck(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    assert spice.run(deck(tmp_path, comment="tt"), "divider", first)["vout"] == pytest.approx(0.5)
    assert spice.run(deck(tmp_path, top="3k", comment="tt"), "divider", second)["vout"] == pytest.approx(0.25)
    assert (second / "divider.log").read_text() != (first / "divider.log").read_text()
    assert not list(tmp_path.glob("**/*.lock"))


def test_failed_run_raises(tmp_path):
    broken = deck(tmp_path).replace("xdiv in out 0 divider", "xdiv in out 0 nosuchcell")
    with pytest.raises(spice.SimulationError):
        spice.run(broken, "broken", tmp_path)
    assert (tmp_path / "broken.log").is_file()


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.require({"vout": 0.5}, ["vout", "iout"], "divider")
