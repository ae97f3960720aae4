# ----------------------------------------------------------------------------
# test_extracted.py : net names of the extracted pixel and tile
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

EXTRACTED = Path("build/extracted")


def devices(path):
    """(name, drain, gate, source, model) of every transistor of an extracted netlist."""
    if not path.is_file():
        pytest.fail(f"no extracted netlist at {path}; make extracts it before the unit tests")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            found.append((words[0], words[1], words[2], words[3], words[5]))
    if not found:
        pytest.fail(f"{path} holds no transistor")
    return found


def armed_devices(fets, net):
    gates = [fet for fet in fets if fet[2] == net]
    ends = [fet for fet in fets if net in (fet[1], fet[3])]
    return gates, ends


def test_extracted_pixel_names_the_armed_net():
    fets = devices(EXTRACTED / "octopus_pixel.spice")
    gates, ends = armed_devices(fets, "armed")

    # keeper inverter and window NAND on the gate side
    assert sorted(fet[4].split("__")[-1] for fet in gates) == ["nfet_01v8", "nfet_01v8",
                                                              "pfet_01v8", "pfet_01v8"]

    # set by the PMOS on spike, cleared by the NMOS on stored, and the weak keeper pair
    assert len(ends) == 4
    assert any("pfet" in fet[4] and fet[2] == "spike" and "vdd" in (fet[1], fet[3])
               for fet in ends)
    assert any("nfet" in fet[4] and fet[2] == "stored" for fet in ends)


def test_extracted_tile_names_every_pixel_armed_net():
    fets = devices(EXTRACTED / "octopus_tile4x4.spice")
    for row in range(4):
        for column in range(4):
            gates, ends = armed_devices(fets, f"xr{row}c{column}_armed")
            assert (len(gates), len(ends)) == (4, 4), (row, column)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no extracted netlist"):
        devices(tmp_path / "octopus_pixel.spice")


def test_netlist_without_transistors_fails(tmp_path):
    path = tmp_path / "octopus_pixel.spice"
    path.write_text("* octopus_pixel\n.subckt octopus_pixel vdd vss\n.ends\n")
    with pytest.raises(pytest.fail.Exception, match="no transistor"):
        devices(path)
