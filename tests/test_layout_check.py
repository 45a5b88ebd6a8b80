import sys
from pathlib import Path

import pytest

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



def tie(drawing, x, y):
    drawing.rect("activ", x, y, x + 1.0, y + 1.0)
    drawing.rect("psd", x - 0.03, y - 0.03, x + 1.03, y + 1.03)


# each case: an N+ active, a well or none, and the number of faults
# 14 um along each axis puts the active's far corner 14 * sqrt(2) = 19.8 um from the tie's
# corner, and 14.5 um puts it 20.5 um away, which a square sizing of the tie would pass
LATCHUP_CASES = {
    "diagonal_19p8_passes": ((14.0, 14.0, 15.0, 15.0), None, 0),
    "diagonal_20p5_fails": ((14.5, 14.5, 15.5, 15.5), None, 1),
    "active_in_the_well_is_not_checked": ((40.0, 0.0, 41.0, 1.0), (39.0, -1.0, 42.0, 2.0), 0),
    "p_active_in_the_well_is_not_a_tie": ((5.0, 0.0, 6.0, 1.0), (-1.0, -1.0, 2.0, 2.0), 1),
}


@pytest.mark.parametrize("active, well, count", LATCHUP_CASES.values(), ids=LATCHUP_CASES.keys())
def test_latchup_distance(active, well, count):
    drawing = core.Drawing()
    tie(drawing, 0.0, 0.0)
    drawing.rect("activ", *active)
    if well:
        drawing.rect("nwell", *well)
    assert len(drawing.latchup()) == count


def test_far_part_of_a_touching_active_fails():
    # the active starts 4 um from the tie and ends 39 um from it
    drawing = core.Drawing()
    tie(drawing, 0.0, 0.0)
    drawing.rect("activ", 5.0, 0.0, 40.0, 1.0)
    faults = drawing.latchup()
    assert len(faults) == 1
    assert "21.000,0.000,40.000,1.000" in faults[0]


def test_active_without_a_tie_fails():
    drawing = core.Drawing()
    drawing.rect("activ", 0.0, 0.0, 1.0, 1.0)
    assert len(drawing.latchup()) == 1
