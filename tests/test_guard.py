# ----------------------------------------------------------------------------
# test_guard.py : guard-ring check on small drawn layouts
# ----------------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kapode.checks.guard import check
from kapode.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]

# ============================================================================
# Drawing (nm)
# ============================================================================

LICON = 170            # licon and mcon size
PITCH = 340            # licon pitch along the ring
HALF  = 205            # half the ring width on tap, li and met1
SIDE  = (4080, 3400)   # centre line size, whole licon pitches
INSET = 1000           # centre line corner below and left of the origin


def shape(layout, cell, name, box):
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def primitive(layout, name):
    """Device cell holding one diff rectangle and its gate."""
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        shape(layout, cell, "diff", kdb.Box(0, 0, 2000, 1000))
        shape(layout, cell, "poly", kdb.Box(925, -130, 1075, 1130))
    return cell


def licon_row(first, last, gap=None):
    """Lower edges of licons centred on the centre line from first to last."""
    edges = []
    position = first - LICON // 2
    while position + LICON // 2 <= last:
        edges.append(position)
        position += LICON + gap if gap is not None and len(edges) == 3 else PITCH
    if edges[-1] + LICON // 2 < last:
        edges.append(last - LICON // 2)
    return edges


def frame(layout, cell, name, centre, cut=None):
    """Four sides of a ring layer, the bottom side split at cut (start, end)."""
    bottom = kdb.Box(centre.left - HALF, centre.bottom - HALF,
                     centre.right + HALF, centre.bottom + HALF)
    if cut is None:
        shape(layout, cell, name, bottom)
    else:
        shape(layout, cell, name, kdb.Box(bottom.left, bottom.bottom, cut[0], bottom.top))
        shape(layout, cell, name, kdb.Box(cut[1], bottom.bottom, bottom.right, bottom.top))
    shape(layout, cell, name, kdb.Box(centre.left - HALF, centre.top - HALF,
                                      centre.right + HALF, centre.top + HALF))
    shape(layout, cell, name, kdb.Box(centre.left - HALF, centre.bottom + HALF,
                                      centre.left + HALF, centre.top - HALF))
    shape(layout, cell, name, kdb.Box(centre.right - HALF, centre.bottom + HALF,
                                      centre.right + HALF, centre.top - HALF))


def ring(layout, cell, origin, tap_gap=None, licon_gap=None, met1_gap=False,
         li=True, mcon=True):
    """Contacted tap ring around a primitive placed at origin."""
    x, y = origin
    centre = kdb.Box(x - INSET, y - INSET, x - INSET + SIDE[0], y - INSET + SIDE[1])

    # tap, cut between the third and fourth licon of the bottom side
    cut = None
    if tap_gap is not None:
        start = centre.left + 2 * PITCH + LICON // 2 + 80
        cut = (start, start + tap_gap)
    frame(layout, cell, "tap", centre, cut)

    # licons, any gap on the bottom side
    for left in licon_row(centre.left, centre.right, licon_gap):
        shape(layout, cell, "licon", kdb.Box(left, centre.bottom - LICON // 2,
                                             left + LICON, centre.bottom + LICON // 2))
    for left in licon_row(centre.left, centre.right):
        shape(layout, cell, "licon", kdb.Box(left, centre.top - LICON // 2,
                                             left + LICON, centre.top + LICON // 2))
    for bottom in licon_row(centre.bottom, centre.top)[1:-1]:
        for middle in (centre.left, centre.right):
            shape(layout, cell, "licon", kdb.Box(middle - LICON // 2, bottom,
                                                 middle + LICON // 2, bottom + LICON))

    # li, mcon at the middle of each side, met1
    if li:
        frame(layout, cell, "li", centre)
    if mcon:
        middle = centre.center()
        for point in (kdb.Point(middle.x, centre.bottom), kdb.Point(middle.x, centre.top),
                      kdb.Point(centre.left, middle.y), kdb.Point(centre.right, middle.y)):
            shape(layout, cell, "mcon", kdb.Box(point.x - LICON // 2, point.y - LICON // 2,
                                                point.x + LICON // 2, point.y + LICON // 2))
    cut = (centre.left + 800, centre.left + 1000) if met1_gap else None
    frame(layout, cell, "met1", centre, cut)


def build(path, placements, **options):
    """GDS with primitives placed in TOP, as (cell name, (x, y) nm, ringed)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, origin, ringed in placements:
        cell = primitive(layout, name)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(*origin))))
        if ringed:
            ring(layout, top, origin, **options)
    layout.write(str(path))
    return path


def single(tmp_path, ringed=True, **options):
    return build(tmp_path / "single.gds",
                 [("matched_pair_test", (5000, 5000), ringed)], **options)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "kapode.checks.guard", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ============================================================================
# Rings
# ============================================================================

def test_closed_contacted_ring_passes(tmp_path):
    path = single(tmp_path)
    ok, lines = check(path)
    assert ok, lines
    assert lines == ["pass guard: matched_pair_test at (5.000, 5.000) um"]

    result = run_cli(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pass guard" in result.stdout


def test_tap_gap_of_one_grid_step_fails(tmp_path):
    ok, lines = check(single(tmp_path, tap_gap=5))
    assert not ok
    assert lines == ["fail guard: no guard ring around matched_pair_test at (5.000, 5.000) um"]


def test_missing_ring_fails(tmp_path):
    path = single(tmp_path, ringed=False)
    ok, lines = check(path)
    assert not ok
    assert lines == ["fail guard: no guard ring around matched_pair_test at (5.000, 5.000) um"]

    result = run_cli(path)
    assert result.returncode != 0
    assert "no guard ring around matched_pair_test" in result.stdout


@pytest.mark.parametrize("gap, passes", [(1000, True), (1005, False)])
def test_licon_gap_limit(tmp_path, gap, passes):
    ok, lines = check(single(tmp_path, licon_gap=gap))
    assert ok == passes, lines
    if not passes:
        assert lines[0].startswith("fail guard: ring around matched_pair_test at "
                                   "(5.000, 5.000) um is not contacted:")
        assert "1.005 um of ring without licon" in lines[0]


@pytest.mark.parametrize("options, fault", [
    ({"met1_gap": True}, "no closed met1 ring"),
    ({"li": False}, "no li over"),
    ({"mcon": False}, "no mcon"),
])
def test_uncontacted_ring_fails(tmp_path, options, fault):
    ok, lines = check(single(tmp_path, **options))
    assert not ok
    assert len(lines) == 1
    assert "is not contacted" in lines[0]
    assert fault in lines[0]


@pytest.mark.xfail(reason="listed miss: the centre line follows the narrowest side, so "
                          "licons near the outer edge of a wider side are not counted")
def test_wide_side_contacted_off_centre_passes(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    origin = (5000, 5000)
    top.insert(kdb.CellInstArray(primitive(layout, "matched_pair_test").cell_index(),
                                 kdb.Trans(kdb.Vector(*origin))))
    ring(layout, top, origin)

    # move the left side's licons out to the edge of a side widened by 1 um
    centre_x = origin[0] - INSET
    licon_layer = layout.layer(*LAYERS["licon"])
    for found in list(top.shapes(licon_layer).each()):
        if found.box.center().x == centre_x:
            top.shapes(licon_layer).erase(found)
    bottom, height = origin[1] - INSET, SIDE[1]
    outer = centre_x - HALF - 1000
    for name in ("tap", "li", "met1"):
        shape(layout, top, name, kdb.Box(outer, bottom - HALF, centre_x, bottom + height + HALF))
    for lower in licon_row(bottom, bottom + height)[1:-1]:
        shape(layout, top, "licon", kdb.Box(outer + 100, lower, outer + 100 + LICON, lower + LICON))
    path = tmp_path / "wide.gds"
    layout.write(str(path))

    ok, lines = check(path)
    assert ok, lines


@pytest.mark.parametrize("ringed_first", [True, False])
def test_one_of_two_primitives_unringed(tmp_path, ringed_first):
    ringed = ("matched_pair_test", (0, 0), True)
    bare = ("mirror_test", (10000, 0), False)
    placements = [ringed, bare] if ringed_first else [bare, ringed]
    ok, lines = check(build(tmp_path / "two.gds", placements))
    assert not ok
    assert sorted(lines) == [
        "fail guard: no guard ring around mirror_test at (10.000, 0.000) um",
        "pass guard: matched_pair_test at (0.000, 0.000) um",
    ]


def test_nested_rotated_primitive(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    block = layout.create_cell("pair_block")
    bare = layout.create_cell("bare_block")
    cell = primitive(layout, "matched_pair_test")
    for parent in (block, bare):
        parent.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(1000, 1000))))
    ring(layout, block, (1000, 1000))

    # the bare block's ring is drawn in TOP where the primitive would be unrotated
    top.insert(kdb.CellInstArray(block.cell_index(), kdb.Trans(kdb.Trans.R90, kdb.Vector(20000, 0))))
    top.insert(kdb.CellInstArray(bare.cell_index(), kdb.Trans(kdb.Trans.R90, kdb.Vector(40000, 0))))
    ring(layout, top, (41000, 1000))
    path = tmp_path / "nested.gds"
    layout.write(str(path))

    ok, lines = check(path)
    assert not ok
    assert sorted(lines) == [
        "fail guard: no guard ring around matched_pair_test at (39.000, 1.000) um",
        "pass guard: matched_pair_test at (19.000, 1.000) um",
    ]


# ============================================================================
# Files the check cannot use
# ============================================================================

def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout.startswith("fail guard: no GDS file at ")


@pytest.mark.parametrize("content", ["random", "random after header", "truncated", "empty"])
def test_garbled_file_fails(tmp_path, content):
    good = single(tmp_path).read_bytes()
    noise = random.Random(130).randbytes(37)
    data = {
        "random": noise,
        "random after header": good[:4] + noise,
        "truncated": good[:len(good) // 2],
        "empty": b"",
    }[content]
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)

    result = run_cli(path)
    assert result.returncode != 0
    assert result.stdout.startswith("fail guard: ")
    assert "not a GDS file" in result.stdout or "cannot read" in result.stdout
    assert "pass guard" not in result.stdout


def test_no_primitive_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    other = primitive(layout, "pair_test")
    top.insert(kdb.CellInstArray(other.cell_index(), kdb.Trans(kdb.Vector(5000, 5000))))
    ring(layout, top, (5000, 5000))
    path = tmp_path / "none.gds"
    layout.write(str(path))

    ok, lines = check(path)
    assert not ok
    assert lines == [f"fail guard: no matched primitive (matched_pair*, mirror*) "
                     f"under TOP in {path}"]


def test_top_cell_choice(tmp_path):
    path = single(tmp_path)
    assert check(path, "TOP")[0]

    ok, lines = check(path, "OTHER")
    assert not ok
    assert lines == [f"fail guard: no cell OTHER in {path}"]

    result = run_cli(path, "OTHER")
    assert result.returncode != 0
    assert "no cell OTHER" in result.stdout

    layout = kdb.Layout()
    layout.read(str(path))
    layout.create_cell("SPARE")
    layout.write(str(path))
    ok, lines = check(path)
    assert not ok
    assert "several top cells (SPARE, TOP)" in lines[0]
