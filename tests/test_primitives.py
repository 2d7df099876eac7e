# Layout primitive tests

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import primitives  # noqa: E402


def region(cv, layer):
    return db.Region(cv.cell.shapes(cv.layer(primitives.DRAWING[layer])))


# 3.53 um to 3.685 um is one range of widths where the mcon column ran past the li of its strip
@pytest.mark.parametrize("width", [3000, 3530, 3600, 3685, 4000, 5500, 8000])
def test_li_covers_every_mcon_of_a_row(width):
    cv = primitives.Canvas("row")
    primitives.Row(cv, 0, 0, width, 150, [("g", None, None)] * 2, ["a", "b", "a"], "n")
    mcon = region(cv, "mcon")
    assert mcon.count() > 0
    assert (mcon - region(cv, "li")).is_empty()
