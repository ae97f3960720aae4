# ----------------------------------------------------------------------------
# test_pixel_layout.py : pixel layout, floorplan and mirrored cluster
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from kapode import floorplan as fp
from kapode import tech
from kapode.cells import octopus_pixel
from kapode.layout import new_layout
from kapode.schematic import load_sizes

import deck
import magic
from test_layout import labels


@pytest.fixture(scope="module")
def pixel():
    layout = new_layout()
    return layout, octopus_pixel.build(layout)


# ============================================================================
# Pixel
# ============================================================================

def test_pixel_is_one_pitch(pixel):
    _, top = pixel
    box = top.dbbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, fp.PITCH_X, fp.PITCH_Y)


def test_every_port_and_probed_net_is_labelled_in_the_top_cell(pixel):
    _, top = pixel
    assert labels(top) == set(octopus_pixel.PORTS) | set(octopus_pixel.PROBED)


def test_armed_label_sits_on_the_armed_track(pixel):
    layout, top = pixel
    texts = [shape.dtext for shape in top.shapes(layout.find_layer(*tech.LAYERS["met1_label"]))
             .each() if shape.is_text() and shape.text_string == "armed"]
    assert len(texts) == 1
    inner = [shape.dtext for instance in top.each_inst() if instance.cell.name == "pixel_logic"
             for shape in instance.cell.shapes(layout.find_layer(*tech.LAYERS["met1_label"])).each()
             if shape.is_text() and shape.text_string == "armed"]
    placed = [instance.dcplx_trans for instance in top.each_inst()
              if instance.cell.name == "pixel_logic"]
    assert len(inner) == 1 and len(placed) == 1
    moved = placed[0] * kdb.DPoint(inner[0].x, inner[0].y)
    assert (round(moved.x, 3), round(moved.y, 3)) == (round(texts[0].x, 3), round(texts[0].y, 3))


def test_lines_cross_the_whole_pitch(pixel):
    layout, top = pixel
    met2 = kdb.Region(top.shapes(layout.find_layer(*tech.LAYERS["met2"])))
    for net, y in {**fp.ROW_LINES, **fp.GLOBAL_LINES}.items():
        probe = kdb.Region(kdb.DBox(0, y - 0.01, fp.PITCH_X, y + 0.01).to_itype(layout.dbu))
        assert (probe - met2).is_empty(), net
    met3 = kdb.Region(top.shapes(layout.find_layer(*tech.LAYERS["met3"])))
    for net, x in fp.COLUMN_LINES.items():
        probe = kdb.Region(kdb.DBox(x - 0.01, 0, x + 0.01, fp.PITCH_Y).to_itype(layout.dbu))
        assert (probe - met3).is_empty(), net


def test_photodiode_matches_its_sizes(pixel):
    layout, top = pixel
    d1 = load_sizes("sizes/pixel.toml")["d1"]
    assert d1["area"] == pytest.approx(d1["w"] * d1["l"], abs=1e-9)
    assert d1["perim"] == pytest.approx(2 * (d1["w"] + d1["l"]), abs=1e-9)
    marker = kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["diode"]))).merged()
    assert marker.count() == 1
    assert marker.area() * layout.dbu ** 2 == pytest.approx(d1["area"], abs=1e-6)
    assert marker.perimeter() * layout.dbu == pytest.approx(d1["perim"], abs=1e-6)


def test_photodiode_is_free_of_metal_but_straps(pixel):
    layout, top = pixel
    marker = kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["diode"]))).merged()
    inner = marker.sized(-round(0.5 / layout.dbu))
    for metal in ("met1", "met2", "met3"):
        shapes = kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS[metal])))
        assert (shapes & inner).is_empty(), metal


def test_comparator_keeps_its_slot(pixel):
    layout, top = pixel
    for instance in top.each_inst():
        if instance.cell.name == "octopus_comparator":
            assert instance.dbbox().width() <= fp.COMPARATOR_WIDTH
            return
    pytest.fail("no comparator instance")


# ============================================================================
# Mirrored cluster
# ============================================================================

@pytest.fixture(scope="module")
def cluster_gds(pixel, tmp_path_factory):
    layout, top = pixel
    cluster = octopus_pixel.cluster(layout, top)
    path = tmp_path_factory.mktemp("cluster") / "cluster.gds"
    options = kdb.SaveLayoutOptions()
    options.add_cell(cluster.cell_index())
    layout.write(str(path), options)
    return path, cluster.name


def test_cluster_is_two_pitches(pixel):
    layout, top = pixel
    box = octopus_pixel.cluster(layout, top, "cluster_size").dbbox()
    assert (box.width(), box.height()) == (2 * fp.PITCH_X, 2 * fp.PITCH_Y)


def test_cluster_passes_magic_drc(cluster_gds, tmp_path):
    path, name = cluster_gds
    assert magic.drc(path, name, tmp_path / "magic", flat=True) == []


def test_cluster_passes_the_kit_deck(cluster_gds, tmp_path):
    path, name = cluster_gds
    assert deck.drc(path, name, tmp_path / "deck") == []


def test_deck_fails_without_a_file(tmp_path):
    with pytest.raises(deck.DeckError, match="no GDS"):
        deck.drc(tmp_path / "missing.gds", "top", tmp_path / "deck")


def test_deck_finds_a_planted_spacing(tmp_path):
    layout = new_layout()
    top = layout.create_cell("planted")
    met1 = layout.layer(*tech.LAYERS["met1"])
    top.shapes(met1).insert(kdb.Box(0, 0, 1000, 1000))
    top.shapes(met1).insert(kdb.Box(1100, 0, 2100, 1000))
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    found = dict(deck.drc(path, "planted", tmp_path / "deck"))
    assert found.get("m1.2") == 1


def test_deck_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(deck.DeckError, match="PDK_ROOT"):
        deck.drc(tmp_path / "missing.gds", "top", tmp_path / "deck")


def test_magic_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.drc(tmp_path / "missing.gds", "top", tmp_path / "magic")
