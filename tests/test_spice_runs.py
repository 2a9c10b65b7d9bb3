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

NETLIST = """* {comment}
.subckt divider a b gnd
r1 a b {top}
r2 b gnd 1k
.ends
"""


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    return tmp_path


def deck(folder, comment="", top="1k", netlist_comment=""):
    netlist = folder / f"netlist_{top}_{len(netlist_comment)}.spice"
    netlist.write_text(NETLIST.format(comment=netlist_comment, top=top))
    return DIVIDER.format(comment=comment, netlist=netlist)


# KEYS
def test_comments_leave_the_key_alone(runs):
    assert spice.run_key(deck(runs, "tt")) == spice.run_key(deck(runs, "ss_hot temp=105", netlist_comment="x"))


def test_included_netlist_changes_the_key(runs):
    assert spice.run_key(deck(runs)) != spice.run_key(deck(runs, top="2k"))


def test_kit_includes_are_keyed_by_path(runs, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(runs / "kit"))
    text = f".include {runs / 'kit' / 'models.spice'}\n"
    assert "models.spice" in spice._included(text, frozenset())


def test_missing_include_fails(runs):
    with pytest.raises(OSError):
        spice.run_key(f".include {runs / 'absent.spice'}\n")


# RUNS
def test_second_run_is_shared_and_copies_its_outputs(runs):
    first, second = runs / "first", runs / "second"
    first.mkdir()
    second.mkdir()
    assert spice.run(deck(runs, "one"), "divider", first)["vout"] == pytest.approx(0.5)
    figures = spice.run(deck(runs, "two"), "renamed", second)
    assert figures["vout"] == pytest.approx(0.5)
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()
    assert (second / "renamed.log").read_text().startswith("* shared")
    assert sorted(path.name for path in second.iterdir()) == ["out.txt", "renamed.log", "renamed.sp"]
    assert not (first / "divider.log").read_text().startswith("* shared")


def test_failed_run_is_not_shared(runs):
    folder = runs / "bad"
    folder.mkdir()
    broken = deck(runs).replace("xdiv in out 0 divider", "xdiv in out 0 nosuchcell")
    for _ in range(2):
        with pytest.raises(spice.SimulationError):
            spice.run(broken, "broken", folder)
        assert not (folder / "broken.log").read_text().startswith("* shared")
