# ----------------------------------------------------------------------------
# test_schematic.py : template filling
# ----------------------------------------------------------------------------

import pytest

from kapode.schematic import build, fill

SIZES = {"m1": {"w": 1.5, "l": 2, "fingers": 2}}


def test_fill():
    assert fill("XM1 d g s b nfet W={m1.w} L={m1.l} m={m1.fingers}", SIZES) == \
        "XM1 d g s b nfet W=1.5 L=2 m=2"


def test_missing_size():
    with pytest.raises(KeyError, match="m2.w"):
        fill("W={m2.w}", SIZES)


def test_text_size():
    with pytest.raises(ValueError, match="not a number"):
        fill("W={m1.w}", {"m1": {"w": "wide"}})


def test_leftover_field():
    with pytest.raises(ValueError, match="unfilled"):
        fill("W={m1.w} L={1.5}", SIZES)


def test_garbled_table(tmp_path):
    template = tmp_path / "t.spice"
    template.write_text("W={m1.w}\n")
    sizes = tmp_path / "s.toml"
    sizes.write_text("[m1\nw = \n")
    with pytest.raises(Exception):
        build(template, sizes, tmp_path / "out.spice")


def test_comparator_template(tmp_path):
    out = tmp_path / "octopus_comparator.spice"
    build("schematics/octopus_comparator.spice", "sizes/comparator.toml", out)
    text = out.read_text()
    assert ".subckt octopus_comparator vdd vss vbn vbot pd out" in text
    assert text.count("sky130_fd_pr__") == 7
