import pytest

from emevga.ngspice import Session, SpiceError, reload_warm, write_nodesets


def test_write_nodesets_sorted_after_the_note(tmp_path):
    path = tmp_path / "nodeset.spice"
    write_nodesets(path, {"x1.b": 0.5, "a": 1.25}, "note")
    assert path.read_text() == "* note\n.nodeset v(a)=1.25\n.nodeset v(x1.b)=0.5\n"


def test_divider_voltages_and_a_warm_reload(tmp_path):
    # one ngspice session a process: every check on the shared library is in this test
    nodeset = tmp_path / "nodeset.spice"
    nodeset.write_text("* none\n")
    deck = tmp_path / "divider.sp"
    deck.write_text(f"divider\n.include {nodeset}\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 2k\nr3 b c 3k\nr4 c 0 1k\n.end\n")
    session = Session()
    session.load(str(deck))
    session.analysis("op")
    voltages = session.node_voltages()
    # b: 1.2 V over 1k against 2k || 4k; c a quarter of b
    assert set(voltages) == {"a", "b", "c"}
    assert voltages["b"] == pytest.approx(1.2 * (4 / 3) / (1 + 4 / 3), rel=1e-9)
    assert voltages["c"] == pytest.approx(voltages["b"] / 4, rel=1e-9)
    moved, _ = reload_warm(session, deck, nodeset, voltages, "the divider")
    assert moved < 1e-9
    assert ".nodeset v(b)=" in nodeset.read_text()
    moved, name = reload_warm(session, deck, nodeset, {**voltages, "b": voltages["b"] + 0.1}, "b off by 0.1 V")
    assert (moved, name) == (pytest.approx(0.1, rel=1e-6), "b")
    session.command("destroy all")
    with pytest.raises(SpiceError, match="no node voltages"):
        session.node_voltages()
