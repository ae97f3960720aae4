# ----------------------------------------------------------------------------
# test_handcalc.py : hand equations against numbers and the AC bench
# ----------------------------------------------------------------------------

import math

import pytest

from kapode.schematic import load_sizes
from kapode.sizing import decks, handcalc
from kapode.sizing.spice import corners, run

# ============================================================================
# Worked operating point
# ============================================================================

# A_V1 = 1e-6 / (5e-9 + 5e-9) = 100, A_V2 = -2e-6 / (1e-8 + 1e-8) = -100
# C_o1,eq = 1 + 1 + 0.5 + 0.5 + 10 + 0.2 (1 + 100) = 33.2 fF
# pole = 1e-8 / 33.2 fF / 2 pi = 47.937 kHz
WORKED = {
    "m2_gm": 1e-6, "m2_gds": 5e-9, "m4_gds": 5e-9, "m6_gm": 2e-6, "m6_gds": 1e-8, "m7_gds": 1e-8,
    "m2_cgs": 0.0, "m2_cgd": -0.2e-15, "m2_cgso": 0.0, "m2_cgdo": 0.8e-15, "m2_capbd": 0.5e-15,
    "m4_cgs": 0.0, "m4_cgd": -0.5e-15, "m4_cgso": 0.0, "m4_cgdo": 0.5e-15, "m4_capbd": 0.5e-15,
    "m6_cgs": -9e-15, "m6_cgd": -0.1e-15, "m6_cgso": 1e-15, "m6_cgdo": 0.1e-15, "m6_capbd": 2e-15,
}
WORKED_POLE = 1e-8 / 33.2e-15 / (2 * math.pi)


def test_worked_point():
    hand = handcalc.hand(WORKED)
    assert hand.av1 == pytest.approx(100)
    assert hand.av2 == pytest.approx(-100)
    assert hand.av_db == pytest.approx(80)
    assert hand.co1_eq == pytest.approx(33.2e-15)
    assert hand.pole_hz == pytest.approx(WORKED_POLE)


@pytest.mark.parametrize("sim_db, holds", [(80 - 3.01, False), (80 - 2.99, True),
                                           (80 + 2.99, True), (80 + 3.01, False)])
def test_gain_tolerance_both_ways(sim_db, holds):
    assert handcalc.compare(WORKED, sim_db, WORKED_POLE).holds is holds


@pytest.mark.parametrize("ratio, holds", [(1 / 1.301, False), (1 / 1.299, True),
                                          (1 / 0.701, True), (1 / 0.699, False)])
def test_pole_tolerance_both_ways(ratio, holds):
    agreement = handcalc.compare(WORKED, 80, WORKED_POLE * ratio)
    assert agreement.holds is holds


def test_missing_and_garbled_points():
    broken = dict(WORKED)
    del broken["m6_cgdo"]
    with pytest.raises(Exception, match="m6_cgdo"):
        handcalc.hand(broken)
    with pytest.raises(ValueError, match="not positive"):
        handcalc.hand(dict(WORKED, m4_gds=-5e-9))
    with pytest.raises(ValueError, match="not positive"):
        handcalc.compare(WORKED, 80, 0.0)


# ============================================================================
# Against the AC simulation at tt
# ============================================================================

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("handcalc") / "tt"
    deck = decks.corner_deck(corners()["tt"], load_sizes("sizes/comparator.toml"),
                             load_sizes("sizes/bias.toml"))
    return run(deck, folder)


def test_committed_sizes_agree(typical):
    agreement = handcalc.compare(typical, typical["dc_db"], typical["pole_hz"])
    assert agreement.holds, handcalc.report(agreement)


def test_doubled_output_capacitance_is_seen(typical):
    doubled = dict(typical)
    for device in ("m2", "m4", "m6"):
        for quantity in ("cgs", "cgd", "cgso", "cgdo", "capbd"):
            doubled[f"{device}_{quantity}"] *= 2
    agreement = handcalc.compare(doubled, typical["dc_db"], typical["pole_hz"])
    assert not agreement.holds


@pytest.mark.xfail(strict=True, reason="listed miss: swapping the N and P devices changes the "
                   "gain by gm2/gm4 and gm7/gm6 only, a few dB that partly cancel, and leaves the "
                   "pole unchanged, so the 3 dB tolerance does not see it")
def test_swapped_n_and_p_is_seen(typical):
    swapped = dict(typical)
    for n, p in (("m2", "m4"), ("m7", "m6")):
        for quantity in ("gm", "gds"):
            swapped[f"{n}_{quantity}"], swapped[f"{p}_{quantity}"] = \
                typical[f"{p}_{quantity}"], typical[f"{n}_{quantity}"]
    agreement = handcalc.compare(swapped, typical["dc_db"], typical["pole_hz"])
    assert not agreement.holds
