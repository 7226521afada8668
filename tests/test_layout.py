# =============================================================================
# test_layout.py   tap contacts and centroids of the drawing script
# =============================================================================
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rssi_chain as chain  # noqa: E402


def _drawing(name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    return chain.Drawing(layout, name)


def _count(drawing, layer):
    return drawing.cell.shapes(drawing.index[layer]).size()


def test_tap_strip_too_short_for_a_contact_is_refused():
    with pytest.raises(ValueError, match="no room for a contact"):
        chain.tap_strip(_drawing(), 0.0, 1.0, 0.0, "p")


def test_tap_strip_carries_an_mcon_on_every_licon():
    drawing = _drawing()
    chain.tap_strip(drawing, 0.0, 10.0, 0.0, "p")
    assert _count(drawing, "licon") == _count(drawing, "mcon") == 18
    assert _count(drawing, "met1") == 1


def test_ring_is_contacted_on_every_side():
    drawing = _drawing()
    chain.ring_ring(drawing, 0.0, 0.0, 10.0, 5.0, "n")
    assert _count(drawing, "mcon") == 2 * 18 + 2 * 8
    assert _count(drawing, "met1") == 4


def test_units_of_a_pair_share_the_centroid_of_their_small_unit():
    drawing = _drawing()
    units = {"A": (["vdd", "ta"], "inn"), "a": (["small", "ta"], "inp"),
             "B": (["vdd", "tb"], "inp"), "b": (["small", "tb"], "inn"),
             "X": (["vss", "vss"], "vss")}
    w, l = chain.RECT["pair"]
    slots = [units[k] for k in chain.RECT_PAIR]
    row = chain.unit_row(drawing, 0.0, 0.0, "n", w, l, slots, gap=chain.BREAK)
    places = {}
    for letter, x in zip(chain.RECT_PAIR, row.xs):
        places.setdefault(letter, []).append(x)
    for large, small in (("A", "a"), ("B", "b")):
        assert sum(places[large]) / len(places[large]) == pytest.approx(places[small][0], abs=1e-6)
