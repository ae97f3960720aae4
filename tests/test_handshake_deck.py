# ----------------------------------------------------------------------------
# test_handshake_deck.py : the written handshake deck
# ----------------------------------------------------------------------------

import re

import pytest

from kapode import handshake

ROLES = handshake.judge().ROLES


def control_lines(text):
    return text[text.index(".control"):text.index(".endc")].splitlines()


def initial_conditions(text):
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(".ic "))
    body = [lines[start][4:]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    return re.findall(r"(v\([^)]*\))=(\{[^}]*\}|\S+)", " ".join(body))


# ============================================================================
# Opening
# ============================================================================

def test_committed_deck_is_fresh():
    assert handshake.DECK.read_text() == handshake.deck()


def test_only_pd_and_burst_armed_start_set():
    nodes = [node for node, _ in initial_conditions(handshake.deck())]
    burst = [index for index, role in ROLES.items() if role == "burst"]
    expected = [f"v(pd{index})" for index in range(16)]
    expected += [f"v({handshake.name(index)}.armed)" for index in burst]
    assert sorted(nodes) == sorted(expected)


def test_burst_starts_below_vbot_and_late_pixels_above():
    values = dict(initial_conditions(handshake.deck()))
    for index, role in ROLES.items():
        start = values[f"v(pd{index})"]
        if role == "burst":
            assert float(start) < 1.0
        else:
            offset = float(re.fullmatch(r"\{vbot_dc \+ ([\d.]+)\}", start).group(1))
            assert offset == handshake.START[role] > 0


def test_burst_pixels_get_no_photocurrent():
    sources = re.findall(r"^Iph(\d+) ", handshake.deck(), re.MULTILINE)
    assert sorted(int(index) for index in sources) == \
        sorted(index for index, role in ROLES.items() if role != "burst")


# ============================================================================
# Stalls
# ============================================================================

def stop_groups(lines):
    """The stop lines set before each resume."""
    groups, current = [], []
    for line in lines:
        text = line.strip()
        if text.startswith("stop when"):
            current.append(text)
        elif text == "resume" or text.startswith("tran "):
            groups.append(current)
            current = []
    return groups


@pytest.mark.parametrize("rung", sorted(handshake.RUNGS))
def test_every_wait_has_a_time_out(rung):
    for group in stop_groups(control_lines(handshake.deck(handshake.RUNGS[rung]))):
        assert any(line.startswith("stop when time >") for line in group), group


@pytest.mark.parametrize("rung", sorted(handshake.RUNGS))
def test_step_cap_is_back_before_the_bench_moves_anything(rung):
    lifted = False
    for line in control_lines(handshake.deck(handshake.RUNGS[rung])):
        text = line.strip()
        if text == "set nostepsizelimit":
            lifted = True
        elif text == "unset nostepsizelimit":
            lifted = False
        elif text.startswith("alter"):
            assert not lifted, text
    assert not lifted


def test_rungs_differ_in_their_control_only():
    decks = {rung: handshake.deck(control) for rung, control in handshake.RUNGS.items()}
    plain = {rung: re.sub(r"^\.option.*$|^tran .*$|^\s*(un)?set nostepsizelimit$", "", text, flags=re.M)
             for rung, text in decks.items()}
    assert "nostepsizelimit" not in decks["finest"]
    assert "bypass=1" in decks["bypass"] and "trtol=3" in decks["t3"]
    assert plain["t3"] == plain["idle"] == plain["bypass"]


# ============================================================================
# Ladder comparison
# ============================================================================

READS = [0, 1, 2, 3, 4, 12, 13, 14, 8, 7, 6, 5, 9, 15]
GAPS  = {"ack_gap_row_ns": 2.0, "ack_gap_col_ns": 2.0, "grant_gap_ns": 0.2, "latch_gap_ns": 0.3,
         "addr_setup_ns": 0.6}


def run_of(reads=READS, ok=1, **changes):
    return {"figures": {"pattern_ok": ok, **GAPS, **changes}, "reads": list(reads), "usage": {}}


def test_a_gap_within_ten_ps_matches():
    assert handshake.matches(run_of(), run_of(grant_gap_ns=0.2099)) == []
    assert handshake.matches(run_of(), run_of(grant_gap_ns=0.1901)) == []


def test_a_gap_just_past_ten_ps_does_not_match():
    assert handshake.matches(run_of(), run_of(grant_gap_ns=0.2101))
    assert handshake.matches(run_of(), run_of(grant_gap_ns=0.1899))


def test_a_large_gap_may_move_five_percent():
    assert handshake.matches(run_of(), run_of(ack_gap_row_ns=2.099)) == []
    assert handshake.matches(run_of(), run_of(ack_gap_row_ns=2.101))


def test_the_meets_of_a_win_edge_may_go_either_way():
    burst = [2, 3, 0, 1] + READS[4:]
    window = READS[:12] + [15, 9]
    assert handshake.matches(run_of(), run_of(reads=burst)) == []
    assert handshake.matches(run_of(), run_of(reads=window)) == []


def test_other_reads_or_a_failed_judge_do_not_match():
    swapped = READS[:4] + [12, 4] + READS[6:]
    assert handshake.matches(run_of(), run_of(reads=swapped)) == ["other reads or order"]
    assert handshake.matches(run_of(), run_of(reads=READS[:13])) == ["other reads or order"]
    assert handshake.matches(run_of(), run_of(ok=0)) == ["pattern_ok is not 1"]
    assert handshake.matches(run_of(), {"figures": {"pattern_ok": 1}, "reads": READS, "usage": {}})


def write_run(folder, core, reads=READS, ok=1):
    folder.mkdir(parents=True)
    figures = "\n".join(f"{name} = {value}" for name, value in {"pattern_ok": ok, **GAPS}.items())
    (folder / "post.log").write_text(f"{figures}\n")
    (folder / "run.log").write_text(f"Total analysis time (seconds) = {core}\n"
                                    "Maximum ngspice program size =   1.25 GB\n"
                                    f"Transient iterations = {10 * core}\nAccepted timepoints = {core}\n")
    (folder / "handshake.events").write_text("pattern tile4x4\n" +
                                             "".join(f"{10 * n}.0 read {pixel}\n" for n, pixel in enumerate(reads)))


@pytest.mark.parametrize("failing", ["t3", "bypass"])
def test_report_names_the_rungs_that_match(tmp_path, failing):
    for rung in handshake.RUNGS:
        for corner in handshake.CORNERS:
            write_run(tmp_path / "spec" / f"hs_{rung}" / corner, 100, ok=0 if rung == failing else 1)
    text = handshake.report(tmp_path, "0000000")
    passing = [rung for rung in handshake.RUNGS if rung not in ("finest", failing)]
    assert f"The rungs that match the finest at every corner are {', '.join(passing)}." in text
    assert "1.25" in text


def test_report_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(handshake.LadderError):
        handshake.report(tmp_path, "0000000")
    folder = tmp_path / "spec" / "hs_finest" / "tt"
    write_run(folder, 100)
    (folder / "post.log").write_text("pattern_ok = \n")
    with pytest.raises(handshake.LadderError):
        handshake.rung_run(folder)


def test_a_timed_out_run_is_read_as_failed(tmp_path):
    folder = tmp_path / "run"
    write_run(folder, 100, ok=0)
    (folder / "handshake.events").unlink()
    run = handshake.rung_run(folder)
    assert run["reads"] == [] and handshake.matches(run_of(), run)
    write_run(tmp_path / "good", 100)
    (tmp_path / "good" / "handshake.events").unlink()
    with pytest.raises(handshake.LadderError):
        handshake.rung_run(tmp_path / "good")
