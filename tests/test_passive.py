# ----------------------------------------------------------------------------
# test_passive.py : MIM capacitor and photodiode primitives
# ----------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from kapode import tech
from kapode.layout import LayoutError, mim_cap, new_layout, photodiode
from kapode.layout.draw import rect
from kapode.layout.passive import EDGE_INSET, PLATE_MARGIN
from magic import MagicError, drc, extract

R = tech.RULES

MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"
DIODE_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"

# Magic writes the diode area in um2 times 1e12 and the perimeter in um
# times 1e6, the factors on the device line of the kit's tech file.
AREA_FACTOR  = 1e12
PERIM_FACTOR = 1e6


def region(cell, name):
    number, datatype = tech.LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def dbu_box(box):
    return kdb.Box(*(tech.to_dbu(value) for value in (box.left, box.bottom, box.right, box.top)))


def write(layout, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def device_line(netlist, model):
    lines = [line for line in netlist.splitlines() if re.search(rf"\s{model}(\s|$)", line)]
    assert len(lines) == 1, netlist
    return dict(re.findall(r"(\w+)=(\S+)", lines[0].lower()))


# ============================================================================
# MIM capacitor shapes
# ============================================================================

def test_mim_shapes():
    w, l = 5.0, 3.0
    layout = new_layout()
    mim = mim_cap(layout, "mim", w, l)
    capm, plate = region(mim.cell, "capm"), region(mim.cell, "met3")
    vias, met4 = region(mim.cell, "via3"), region(mim.cell, "met4")

    assert capm.count() == 1 and capm.bbox() == kdb.Box(0, 0, 5000, 3000)
    assert (mim.capm.width, mim.capm.height) == (w, l)
    assert PLATE_MARGIN >= R["capm.3"]
    assert plate.count() == 1 and plate.bbox() == dbu_box(mim.capm.grown(PLATE_MARGIN))
    assert plate.bbox() == dbu_box(mim.plate)

    # via3 array, as many as fit
    assert vias.count() == 12 * 7
    for via in vias.each():
        assert via.bbox().width() == via.bbox().height() == tech.to_dbu(R["via3.1"])
    inside = capm.sized(-tech.to_dbu(R["capm.4"]))
    assert (vias - inside).is_empty()

    assert met4.count() == 1 and met4.bbox() == dbu_box(mim.top)
    assert (vias.sized(tech.to_dbu(R["m4.3"])) - met4).is_empty()
    assert region(mim.cell, "met2").is_empty() and region(mim.cell, "via2").is_empty()


def test_mim_smallest_holds_four_vias():
    layout = new_layout()
    mim = mim_cap(layout, "mim", 1.0, 1.0)
    assert region(mim.cell, "via3").count() == 4
    assert region(mim.cell, "met4").area() * tech.DBU ** 2 >= R["m4.4a"]


@pytest.mark.parametrize("w, l, words", [
    (0.995, 2.0, "below the minimum"),
    (2.0, 0.995, "below the minimum"),
    (2.002, 2.0, "grid"),
    (2.0, 1.0025, "grid"),
])
def test_mim_refused_sizes(w, l, words):
    with pytest.raises(LayoutError, match=words):
        mim_cap(new_layout(), "bad", w, l)


# ============================================================================
# Photodiode shapes
# ============================================================================

@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_photodiode_shapes(side):
    w, l = 4.0, 2.5
    layout = new_layout()
    diode = photodiode(layout, "pd", w, l, contact=side)
    cell = diode.cell
    diff = region(cell, "diff")

    assert diff.count() == 1 and diff.bbox() == kdb.Box(0, 0, 4000, 2500)
    assert region(cell, "diode").bbox() == diff.bbox() and region(cell, "diode").count() == 1
    assert region(cell, "nsdm").bbox() == diff.bbox().enlarged(tech.to_dbu(R["nsd.5a"]))
    assert region(cell, "nwell").is_empty()
    assert region(cell, "met1").is_empty() and region(cell, "mcon").is_empty()

    # one licon column along the named edge
    licons = region(cell, "licon")
    assert licons.count() >= 2
    box = licons.bbox()
    inset = tech.to_dbu(EDGE_INSET)
    edge = {"left": box.left, "right": 4000 - box.right,
            "bottom": box.bottom, "top": 2500 - box.top}[side]
    assert edge == inset
    across = box.width() if side in ("left", "right") else box.height()
    assert across == tech.to_dbu(R["licon.1"])
    assert (licons - diff.sized(-tech.to_dbu(R["licon.5a"]))).is_empty()

    # li strip over the column
    li = region(cell, "li")
    assert li.count() == 1 and li.bbox() == dbu_box(diode.contact)
    assert (licons - li).is_empty()
    assert li.area() * tech.DBU ** 2 >= R["li.6"] - 1e-9


def test_photodiode_smallest():
    layout = new_layout()
    diode = photodiode(layout, "pd", 0.29, 0.33, contact="left")
    assert region(diode.cell, "licon").count() == 1


@pytest.mark.parametrize("w, l, side, words", [
    (2.002, 2.0, "left", "grid"),
    (2.0, 2.0025, "top", "grid"),
    (0.285, 2.0, "left", "too small"),
    (2.0, 0.325, "left", "too small"),
    (2.0, 0.285, "bottom", "too small"),
    (2.0, 2.0, "middle", "contact side"),
])
def test_photodiode_refused(w, l, side, words):
    with pytest.raises(LayoutError, match=words):
        photodiode(new_layout(), "bad", w, l, contact=side)


# ============================================================================
# Magic DRC, drc(full)
# ============================================================================

@pytest.mark.parametrize("w, l", [(1.0, 1.0), (5.0, 3.0), (1.235, 7.005)])
def test_mim_drc_clean(tmp_path, w, l):
    layout = new_layout()
    mim_cap(layout, "mim", w, l)
    marks = drc(write(layout, tmp_path, "mim"), "mim", tmp_path / "drc")
    assert marks == []


@pytest.mark.parametrize("w, l, side", [
    (0.29, 0.33, "left"),
    (0.33, 0.29, "top"),
    (4.0, 2.5, "left"),
    (4.0, 2.5, "right"),
    (3.005, 2.115, "bottom"),
    (3.005, 2.115, "top"),
])
def test_photodiode_drc_clean(tmp_path, w, l, side):
    layout = new_layout()
    photodiode(layout, "pd", w, l, contact=side)
    marks = drc(write(layout, tmp_path, "pd"), "pd", tmp_path / "drc")
    assert marks == []


def test_drc_finds_unrelated_met3(tmp_path):
    layout = new_layout()
    mim = mim_cap(layout, "mim", 2.0, 2.0)
    rect(mim.cell, "met3", 2.5, 0.0, 3.0, 2.0)
    marks = drc(write(layout, tmp_path, "mim"), "mim", tmp_path / "drc")
    assert any("capm.11" in why for why, _ in marks), marks


# ============================================================================
# Magic extraction
# ============================================================================

def test_mim_extracts(tmp_path):
    w, l = 5.0, 3.0
    layout = new_layout()
    mim_cap(layout, "mim", w, l)
    values = device_line(extract(write(layout, tmp_path, "mim"), "mim", tmp_path / "ext"), MIM_MODEL)
    assert float(values["w"]) == pytest.approx(w, rel=0.01)
    assert float(values["l"]) == pytest.approx(l, rel=0.01)


@pytest.mark.parametrize("side", ["left", "top"])
def test_photodiode_extracts(tmp_path, side):
    w, l = 3.005, 2.115
    layout = new_layout()
    photodiode(layout, "pd", w, l, contact=side)
    values = device_line(extract(write(layout, tmp_path, "pd"), "pd", tmp_path / "ext"), DIODE_MODEL)
    assert float(values["area"]) / AREA_FACTOR == pytest.approx(w * l, rel=0.01)
    assert float(values["perim"]) / PERIM_FACTOR == pytest.approx(2 * (w + l), rel=0.01)


# ============================================================================
# Magic helper failures
# ============================================================================

def test_missing_gds_raises(tmp_path):
    with pytest.raises(MagicError, match="no GDS"):
        drc(tmp_path / "absent.gds", "mim", tmp_path / "drc")
    with pytest.raises(MagicError, match="no GDS"):
        extract(tmp_path / "absent.gds", "mim", tmp_path / "ext")


def test_missing_cell_raises(tmp_path):
    layout = new_layout()
    mim_cap(layout, "mim", 1.0, 1.0)
    path = write(layout, tmp_path, "mim")
    with pytest.raises(MagicError, match="was not read"):
        drc(path, "absent", tmp_path / "drc")
    with pytest.raises(MagicError, match="was not read"):
        extract(path, "absent", tmp_path / "ext")


def test_used_folder_raises(tmp_path):
    layout = new_layout()
    mim_cap(layout, "mim", 1.0, 1.0)
    path = write(layout, tmp_path, "mim")
    (tmp_path / "ext").mkdir()
    (tmp_path / "ext" / "mim.spice").write_text("stale\n")
    with pytest.raises(MagicError, match="not empty"):
        extract(path, "mim", tmp_path / "ext")
