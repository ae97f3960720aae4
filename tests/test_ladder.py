# ----------------------------------------------------------------------------
# test_ladder.py : convergence ladder of the edge pattern's step control
# ----------------------------------------------------------------------------

import stat
import sys

import pytest

from kapode import ladder
from kapode.ladder import LadderError, Run, Rung

ROOT = ladder.edge.ROOT

DECK = """\
* a deck
.option klu trtol=1 reltol=1e-3
.control
  stop when time > 2n
  tran 1n 20u 0 0.1n
.endc
"""

FINEST = ladder.RUNGS[0]
CHEAP  = Rung("cheap", 7, 0.1e-9, 3e-3)

# reads of part 2: calibration, then three reads a point, the sibling (7) winning below zero
# against line 14 or 15, which wait at the even and the odd points
OFFSETS  = (-600, -400, -200, 0, 200, 400, 600, 800)
SIBLINGS = {point: 7 for point in range(len(OFFSETS))}


def sweep_reads(flipped=()):
    reads = [(-1, 6)]
    for point, offset in enumerate(OFFSETS):
        other = 14 + point % 2
        first, second = (7, other) if (offset < 0) != (point in flipped) else (other, 7)
        reads += [(point, first), (point, second)]
        if point + 1 < len(OFFSETS):
            reads.append((point, 6))
    return reads + [(len(OFFSETS) - 1, 3)]


def a_run(reads=None, **figures):
    found = {"pattern_ok": 1, "reads": 26, "ack_gap_ns": 4.0, "latch_gap_ns": 0.1,
             "addr_setup_ns": 1.2, "sweep_sibling_ns": -0.2, "sweep_other_ns": 0.0}
    found.update(figures)
    return Run(figures=found, reads=sweep_reads() if reads is None else reads, siblings=dict(SIBLINGS))


# ============================================================================
# Decks
# ============================================================================

def test_controlled_rewrites_both_lines():
    text = ladder.controlled(DECK, CHEAP)
    assert ".option klu trtol=7 reltol=0.003\n" in text
    assert "  tran 1n 20u 0 1e-10\n" in text
    assert "stop when time > 2n" in text


@pytest.mark.parametrize("deck, error", [
    (DECK.replace(".option klu trtol=1 reltol=1e-3\n", ""), "exactly one '.option"),
    (DECK.replace(".option klu trtol=1 reltol=1e-3\n", ".option klu trtol=1\n"), "exactly one '.option"),
    (DECK + ".option klu trtol=3 reltol=1e-3\n", "exactly one '.option"),
    (DECK.replace("  tran 1n 20u 0 0.1n\n", ""), "exactly one tran line"),
    (DECK.replace("  tran 1n 20u 0 0.1n\n", "  tran 1n 20u\n"), "exactly one tran line"),
])
def test_controlled_refuses(deck, error):
    with pytest.raises(LadderError, match=error):
        ladder.controlled(deck, CHEAP)


@pytest.mark.parametrize("name", ["edgepattern.sp", "edgesweep.sp"])
def test_benches_take_a_control(name):
    text = ladder.controlled((ROOT / "benches" / name).read_text(), CHEAP)
    assert "trtol=7 reltol=0.003" in text and " 0 1e-10\n" in text


# ============================================================================
# Comparison
# ============================================================================

def test_same_run_matches():
    assert ladder.compare(a_run(), a_run()) == []


@pytest.mark.parametrize("name, reference, seen, passes", [
    ("latch_gap_ns", 0.100, 0.1099, True),      # 10 ps, more than 5% of 0.1 ns
    ("latch_gap_ns", 0.100, 0.1101, False),
    ("latch_gap_ns", 0.100, 0.0901, True),
    ("latch_gap_ns", 0.100, 0.0899, False),
    ("ack_gap_ns",   4.000, 4.1990, True),      # 5% of 4 ns, more than 10 ps
    ("ack_gap_ns",   4.000, 4.2010, False),
    ("ack_gap_ns",   4.000, 3.8010, True),
    ("ack_gap_ns",   4.000, 3.7990, False),
    ("addr_setup_ns", 1.2, 1.2700, False),
])
def test_gap_limits(name, reference, seen, passes):
    found = ladder.compare(a_run(**{name: reference}), a_run(**{name: seen}))
    assert (found == []) == passes, found


def test_outcomes_are_not_gaps():
    assert ladder.compare(a_run(), a_run(sweep_other_ns=0.2, sweep_sibling_ns=0.0,
                                         reads=sweep_reads(flipped=(3,)))) == []


def test_gap_judged_once():
    found = ladder.compare(a_run(), Run(figures={"pattern_ok": 1, "reads": 26, "ack_gap_ns": 4.0},
                                        reads=sweep_reads(), siblings=dict(SIBLINGS)))
    assert any("latch_gap_ns is judged in only one" in message for message in found)


@pytest.mark.parametrize("flipped, passes", [
    ((3,), True),       # the first point that the waiting line wins
    ((2,), True),       # the last point that the sibling wins
    ((5,), False),      # far from the hand-over
    ((2, 3), False),    # two points
])
def test_one_point_near_the_handover_may_flip(flipped, passes):
    found = ladder.compare(a_run(), a_run(reads=sweep_reads(flipped)))
    assert (found == []) == passes, found


def test_reads_before_the_sweep_must_match():
    reads = sweep_reads()
    changed = [(-1, 5)] + reads[1:]
    found = ladder.compare(a_run(), a_run(reads=changed))
    assert found == ["reads before the sweep are [5], not [6]"]


def test_missing_read_fails():
    found = ladder.compare(a_run(), a_run(reads=sweep_reads()[:-1]))
    assert found and "at sweep point 7" in found[0]


@pytest.mark.parametrize("which", ["reference", "run"])
def test_failed_pattern_fails(which):
    runs = {"reference": a_run(), "run": a_run()}
    runs[which].figures["pattern_ok"] = 0
    found = ladder.compare(runs["reference"], runs["run"])
    assert found == [f"the {which} has pattern_ok 0"]


@pytest.mark.parametrize("which", ["reference", "run"])
def test_failed_run_fails(which):
    runs = {"reference": a_run(), "run": a_run()}
    runs[which] = Run(error="ngspice exited with 1")
    assert ladder.compare(runs["reference"], runs["run"]) == ["the run failed: ngspice exited with 1"]


def test_handover_points():
    # the waiting line alternates between 14 and 15, which is no change of winner
    assert ladder.handover_points(sweep_reads(), SIBLINGS) == {2, 3}
    assert ladder.handover_points(sweep_reads(flipped=(6,)), SIBLINGS) == {2, 3, 5, 6, 7}
    assert ladder.handover_points([(-1, 1), (-1, 2)], {}) == set()


# ============================================================================
# Choice
# ============================================================================

def results_of(cores, flipped=None):
    """Results of the finest rung and two others, with core-seconds per rung."""
    results = {}
    for rung, core in cores.items():
        for bench in ladder.BENCHES:
            for corner in ladder.CORNERS:
                run = a_run(reads=sweep_reads(flipped or ()) if rung == "bad" else None)
                run.core = core
                results[(bench, corner, rung)] = run
    return results


RUNGS = (FINEST, Rung("a", 3, 0.1e-9, 1e-3), Rung("b", 7, 0.1e-9, 1e-3), Rung("bad", 7, 0.2e-9, 1e-3))


@pytest.mark.parametrize("first, second, best", [(300, 200, "b"), (200, 300, "a")])
def test_cheapest_either_order(first, second, best):
    results = results_of({"finest": 900, "a": first, "b": second, "bad": 100}, flipped=(5,))
    assert ladder.cheapest(results, RUNGS).name == best


def test_none_matches():
    results = results_of({"finest": 900, "bad": 100}, flipped=(5,))
    assert ladder.cheapest(results, (FINEST, RUNGS[3])) is None


def test_report_names_the_run_and_choice():
    results = results_of({"finest": 900, "a": 300, "b": 200, "bad": 100}, flipped=(5,))
    text = ladder.report(results, RUNGS, ladder.BENCHES, ladder.CORNERS, "commit abc1234", 8)
    assert "Ladder run of commit abc1234" in text
    assert "is ``b`` (trtol 7, 0.1 ns limit, reltol 0.001)" in text
    assert "- ``bad`` (trtol 7, 0.2 ns limit, reltol 0.001): edgepattern at tt: reads at sweep point 5" in text
    assert text.count("   * - ") == 1 + len(RUNGS) * 6


# ============================================================================
# Runs
# ============================================================================

def test_reads_of(tmp_path):
    path = tmp_path / "edgepattern.events"
    path.write_text("sweep edge16\n0.000 req 0\n12.0 case sweep\n14.3 read 6\n20.1 point 0 -600 7 14\n"
                    "22.3 read 7\n25.0 read 14\n30.0 end\n")
    assert ladder.reads_of(path) == ([(-1, 6), (0, 7), (0, 14)], {0: 7})
    with pytest.raises(LadderError, match="cannot read"):
        ladder.reads_of(tmp_path / "missing.events")


def fake(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text(f"#!{sys.executable}\n{body}")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_measured_by_hand(tmp_path):
    # a program that holds 300 MB, spends at least 1 s of processor time and
    # writes its own count of it: the figures must be GB and seconds, not kB
    # or a share, and must agree with the program's own count
    program = fake(tmp_path, "import time\nblock = bytearray(300_000_000)\n"
                             "start = time.process_time()\n"
                             "while time.process_time() - start < 1.0:\n    pass\n"
                             "open('own.txt', 'w').write(str(time.process_time()))\n")
    seconds, core, memory = ladder.measured(DECK, tmp_path / "run", program)
    own = float((tmp_path / "run" / "own.txt").read_text())
    assert 0.3 <= memory <= 0.4
    assert own >= 1.0 and abs(core - own) < 0.25
    assert seconds >= own * 0.9
    assert (tmp_path / "run" / "run.sp").read_text() == DECK


def test_measured_failure(tmp_path):
    program = fake(tmp_path, "import sys\nprint('Error: no such deck')\nsys.exit(1)\n")
    with pytest.raises(LadderError, match="ngspice exited with 1"):
        ladder.measured(DECK, tmp_path / "run", program)


def test_one_keeps_its_error(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.62, "temp": 27}
    program = fake(tmp_path, "import sys\nsys.exit(3)\n")
    result = ladder.one("edgepattern", corner, CHEAP, "", tmp_path, program, "schematic")
    assert "exited with 3" in result.error and result.figures == {}


def test_reused_only_for_the_same_deck(tmp_path):
    program = fake(tmp_path, "pass\n")
    ladder.measured(DECK, tmp_path / "run", program)
    found = ladder.reused(DECK, tmp_path / "run")
    assert found is not None and len(found) == 3
    assert ladder.reused(DECK.replace("0.1n", "0.2n"), tmp_path / "run") is None
    assert ladder.reused(DECK, tmp_path / "missing") is None


@pytest.mark.parametrize("text, error", [("1.0 2.0\n", "three figures"), ("1.0 fast 0.5\n", "not a number")])
def test_reused_refuses_garbled_usage(tmp_path, text, error):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(DECK)
    (folder / ladder.USAGE).write_text(text)
    with pytest.raises(LadderError, match=error):
        ladder.reused(DECK, folder)


def test_report_counts_kept_runs():
    results = results_of({"finest": 900, "a": 300, "b": 200, "bad": 100}, flipped=(5,))
    for key in list(results)[:5]:
        results[key].reused = True
    text = ladder.report(results, RUNGS, ladder.BENCHES, ladder.CORNERS, "commit abc1234", 8)
    assert "5 of the 24 runs were kept from an earlier invocation" in text
