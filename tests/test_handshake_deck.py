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
