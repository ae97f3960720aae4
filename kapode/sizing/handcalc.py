# ----------------------------------------------------------------------------
# handcalc.py : first-stage gain and pole from the operating point
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from kapode.schematic import load_sizes
from kapode.sizing import decks
from kapode.sizing.spice import SpiceError, corners, require, run

# agreement of hand and simulation at the typical corner
GAIN_TOLERANCE_DB = 3.0
POLE_TOLERANCE    = 0.30


@dataclass
class Hand:
    av1: float        # first stage, eq. 3.15
    av2: float        # second stage, eq. 3.20 (negative, inverting)
    av_db: float      # eq. 3.24
    co1_eq: float     # F, eq. 3.29
    pole_hz: float    # eq. 3.18 over 2 pi


@dataclass
class Agreement:
    hand: Hand
    sim_db: float
    sim_pole_hz: float

    @property
    def gain_error_db(self):
        return self.hand.av_db - self.sim_db

    @property
    def pole_error(self):
        return self.hand.pole_hz / self.sim_pole_hz - 1

    @property
    def holds(self):
        return (abs(self.gain_error_db) <= GAIN_TOLERANCE_DB
                and abs(self.pole_error) <= POLE_TOLERANCE)


# ============================================================================
# Equations
# ============================================================================

def _device(op, name, quantities):
    return dict(zip(quantities, require(op, [f"{name}_{q}" for q in quantities], "operating point")))


def capacitances(op, name):
    """Physical gate-drain, gate-source and drain-junction capacitances (F).

    BSIM4 reports the intrinsic terms as derivatives of the gate charge, which
    are negative for a positive capacitance, and the overlaps apart.
    """
    part = _device(op, name, ["cgs", "cgd", "cgso", "cgdo", "capbd"])
    return {"gd": part["cgdo"] - part["cgd"],
            "gs": part["cgso"] - part["cgs"],
            "db": part["capbd"]}


def hand(op):
    """Gain and dominant pole of the comparator from its devices.

    M2 and M4 are the N and P devices at the first-stage output, M6 and M7
    the second stage.
    """
    m2 = _device(op, "m2", ["gm", "gds"])
    m4 = _device(op, "m4", ["gds"])
    m6 = _device(op, "m6", ["gm", "gds"])
    m7 = _device(op, "m7", ["gds"])
    for name, device in (("m2", m2), ("m4", m4), ("m6", m6), ("m7", m7)):
        if any(value <= 0 for value in device.values()):
            raise ValueError(f"{name}: a conductance is not positive {device}")

    av1 = m2["gm"] / (m2["gds"] + m4["gds"])
    av2 = -m6["gm"] / (m6["gds"] + m7["gds"])
    av_db = 20 * math.log10(av1 * abs(av2))

    c2, c4, c6 = capacitances(op, "m2"), capacitances(op, "m4"), capacitances(op, "m6")
    co1_eq = c2["gd"] + c4["gd"] + c2["db"] + c4["db"] + c6["gs"] + c6["gd"] * (1 - av2)
    if co1_eq <= 0:
        raise ValueError(f"C_o1,eq is not positive: {co1_eq}")
    pole = (m2["gds"] + m4["gds"]) / co1_eq / (2 * math.pi)
    return Hand(av1, av2, av_db, co1_eq, pole)


def compare(op, sim_db, sim_pole_hz):
    if sim_pole_hz <= 0:
        raise ValueError(f"simulated pole is not positive: {sim_pole_hz}")
    return Agreement(hand(op), sim_db, sim_pole_hz)


def report(agreement):
    verdict = "agree" if agreement.holds else "DISAGREE"
    h = agreement.hand
    return "\n".join([
        f"A_V1 {20 * math.log10(h.av1):7.2f} dB   A_V2 {20 * math.log10(abs(h.av2)):7.2f} dB",
        f"gain  hand {h.av_db:7.2f} dB   simulated {agreement.sim_db:7.2f} dB   "
        f"error {agreement.gain_error_db:+.2f} dB (within {GAIN_TOLERANCE_DB} dB)",
        f"pole  hand {h.pole_hz:9.1f} Hz   simulated {agreement.sim_pole_hz:9.1f} Hz   "
        f"error {100 * agreement.pole_error:+.1f} % (within {100 * POLE_TOLERANCE:.0f} %)",
        f"C_o1,eq {h.co1_eq * 1e15:.2f} fF",
        f"hand and simulation {verdict}",
    ])


# ============================================================================
# Own check at the typical corner
# ============================================================================

def check(sizes_path, bias_path, folder, corner="tt"):
    table = corners()
    if corner not in table:
        raise SpiceError(f"no corner {corner} in the specification")
    deck = decks.corner_deck(table[corner], load_sizes(sizes_path), load_sizes(bias_path))
    op = run(deck, folder)
    sim_db, sim_pole = require(op, ["dc_db", "pole_hz"], "gain bench")
    return compare(op, sim_db, sim_pole)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kapode.sizing.handcalc")
    parser.add_argument("--sizes", default="sizes/comparator.toml")
    parser.add_argument("--bias", default="sizes/bias.toml")
    parser.add_argument("--run", default="build/handcalc")
    args = parser.parse_args(argv)
    try:
        agreement = check(args.sizes, args.bias, Path(args.run))
    except (SpiceError, ValueError, OSError) as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 1
    print(report(agreement))
    return 0 if agreement.holds else 1


if __name__ == "__main__":
    sys.exit(main())
