import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import core  # noqa: E402


def test_separate_nets_pass():
    drawing = core.Drawing()
    drawing.hwire("m3", 0.0, 5.0, 0.0, "a")
    drawing.hwire("m3", 0.0, 5.0, 0.6, "b")
    assert drawing.check() == []


def test_close_nets_fail():
    drawing = core.Drawing()
    drawing.hwire("m3", 0.0, 5.0, 0.0, "a")
    drawing.hwire("m3", 0.0, 5.0, 0.45, "b")
    assert len(drawing.check()) == 1


def test_crossing_layers_pass():
    drawing = core.Drawing()
    drawing.hwire("m3", 0.0, 5.0, 0.0, "a")
    drawing.vwire("m4", 2.0, -3.0, 3.0, "b")
    assert drawing.check() == []


def test_via_short_fails():
    drawing = core.Drawing()
    drawing.hwire("m3", 0.0, 5.0, 0.0, "a")
    drawing.vwire("m4", 2.0, -3.0, 3.0, "b")
    drawing.via(2.0, 0.0, "m3", "m4", "b")
    assert any(fault.startswith("m3:") for fault in drawing.check())


def test_gap_within_a_net_fails():
    drawing = core.Drawing()
    drawing.via(0.0, 0.0, "m3", "m4", "a")
    drawing.via(0.55, 0.0, "m3", "m4", "a")
    faults = drawing.check()
    assert any("gap" in fault for fault in faults)


def test_joined_pieces_of_a_net_pass():
    drawing = core.Drawing()
    drawing.via(0.0, 0.0, "m3", "m4", "a")
    drawing.via(0.55, 0.0, "m3", "m4", "a")
    drawing.hwire("m3", 0.0, 0.55, 0.0, "a")
    drawing.hwire("m4", 0.0, 0.55, 0.0, "a")
    assert drawing.check() == []
