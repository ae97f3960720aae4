# ----------------------------------------------------------------------------
# test_cint.py : integration capacitance against the kit's equations
# ----------------------------------------------------------------------------

import pytest

from kapode.schematic import load_sizes
from kapode.sizing import cint
from kapode.sizing.spice import SpiceError
from fakes import fake

TT = {"name": "tt", "process": "tt", "vdd": 1.62, "temp": 27}
SWING = TT["vdd"] - cint.VBOT

# sky130_fd_pr__diode_pw2nd_05v5 of the sky130A kit (model card ndiode), with
# sw_nsd_pw_cj = 1.35e-3 at tt, so sw_func_nsd_pw_cj = 1
CJ   = 1.35      # fF/um2
MJ   = 0.44
PB   = 0.729     # V
CJSW = 0.036001  # fF/um
MJSW = 0.0009
PHP  = 0.2       # V

# sky130_fd_pr__cap_mim_m3_1 at nominal passives (sw_cap_mim_ca, sw_cap_mim_dw)
MIM_FF_UM2 = 2.0
MIM_GROWTH = 0.15    # um, added to w and to l


def junction(cj, mj, pb, low, high):
    """Charge-averaged capacitance of cj / (1 + V/pb)^mj from low to high."""
    charge = cj * pb / (1 - mj) * ((1 + high / pb) ** (1 - mj) - (1 + low / pb) ** (1 - mj))
    return charge / (high - low)


# Magic's order of terminals and parameters, with a second MIM and hvt PMOS off pd
EXTRACTED = """\
* octopus_pixel, extracted by Magic
.subckt octopus_pixel vdd vss vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col
X0 vdd rst_n pd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.1512 pd=1.56 as=0.2226 ps=1.9 w=0.42 l=1
X1 event set_n vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.53 pd=3.06 as=0.18 ps=1.36 w=1 l=0.35
X2 vss pd sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100
X3 event vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 pd vss sky130_fd_pr__cap_mim_m3_1 l=4 w=5
Cw0 ack_row pd 1e-15
Cw1 pd vss 2e-15
Cw2 ack_row vss 7e-15
.ends octopus_pixel
"""


def layout_file(tmp_path, text=EXTRACTED):
    path = tmp_path / "octopus_pixel.spice"
    path.write_text(text)
    return path


@pytest.fixture
def layout(tmp_path):
    return cint.extracted(layout_file(tmp_path))


@pytest.fixture
def tables():
    return tuple(load_sizes(f"sizes/{name}.toml") for name in ("pixel", "comparator", "bias"))


# ============================================================================
# Extracted netlist
# ============================================================================

def test_extracted_parts_of_pd(layout):
    assert layout.diode.values == {"perim": 40.0, "area": 100.0}
    assert (layout.mim.name, layout.mim.values) == ("X4", {"l": 4.0, "w": 5.0})
    assert layout.switch.name == "X0"
    assert layout.wiring_ff == pytest.approx(3.0)
    assert layout.couplings == 2


@pytest.mark.parametrize("old, new, words", [
    ("X2 vss pd sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100\n", "",
     "no sky130_fd_pr__diode_pw2nd_05v5"),
    ("X3 event vss", "X3 pd vss", "2 candidates for sky130_fd_pr__cap_mim_m3_1"),
    ("area=100", "area=1e2.5", "not a number"),
    ("Cw1 pd vss 2e-15", "Cw1 pd vss 2fF", "not a number"),
])
def test_broken_netlist_fails(tmp_path, old, new, words):
    assert old in EXTRACTED
    with pytest.raises(SpiceError, match=words):
        cint.extracted(layout_file(tmp_path, EXTRACTED.replace(old, new)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no extracted netlist"):
        cint.extracted(tmp_path / "octopus_pixel.spice")


# ============================================================================
# Passives against the model equations
# ============================================================================

def test_photodiode_and_mim_against_hand(tmp_path, layout, tables):
    table = cint.measure(TT, layout, *tables, tmp_path / "runs", workers=2,
                         names=["photodiode", "mim"])

    area = 100.0 * junction(CJ, MJ, PB, cint.VBOT, TT["vdd"])
    sidewall = 40.0 * junction(CJSW, MJSW, PHP, cint.VBOT, TT["vdd"])
    assert table["photodiode"].simulated_ff == pytest.approx(area + sidewall, rel=0.01)

    mim = MIM_FF_UM2 * (5.0 + MIM_GROWTH) * (4.0 + MIM_GROWTH)
    assert table["mim"].simulated_ff == pytest.approx(mim, rel=0.01)


def test_parts_alone_on_their_node(layout, tables):
    bodies = cint.bodies(layout, *tables)
    assert bodies["photodiode"] == "X2 0 part sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100"
    assert bodies["mim"] == "X4 part 0 sky130_fd_pr__cap_mim_m3_1 l=4 w=5"
    assert bodies["reset"] == ("X0 vdd vdd part vdd sky130_fd_pr__pfet_01v8_hvt"
                               " ad=0.1512 pd=1.56 as=0.2226 ps=1.9 w=0.42 l=1")
    assert "Xcomp vdd 0 vbn vbot part out octopus_comparator" in bodies["comparator"]


# ============================================================================
# Rate and report
# ============================================================================

def test_expected_rate():
    assert cint.rate(100e-12, 100.0, 0.62) == pytest.approx(1612.903, rel=1e-6)


def test_report_sums_the_parts(layout, tables):
    table = cint.parts(layout, tables[1])
    for value, part in zip([100.0, 20.0, 10.0, 0.5], table.values()):
        part.simulated_ff = value
    text = cint.report(table, TT, "python -m kapode.sizing.cint")
    assert text.startswith(".. Generated by ``python -m kapode.sizing.cint``")
    assert "C_int = 133.5 fF" in text
    assert "1.21 kHz" in text and "12.1 kHz" in text


# ============================================================================
# Simulator output
# ============================================================================

@pytest.mark.parametrize("output, words", [
    ('echo "charge = 1e-14"', "printed no leakage"),
    ('echo "charge = 1e-14"; echo "leakage = 1.2.3"', "not a number"),
    ("echo 'Note: nothing'", "no figure"),
])
def test_missing_or_garbled_output_fails(tmp_path, layout, tables, output, words):
    program = fake(tmp_path, output)
    with pytest.raises(SpiceError, match=words):
        cint.measure(TT, layout, *tables, tmp_path / "runs", names=["mim"], program=program)
