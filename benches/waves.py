# ----------------------------------------------------------------------------
# waves.py : raw files, crossings and spans for the pattern judges
# ----------------------------------------------------------------------------

import bisect
import math
import re
import sys
from array import array
from pathlib import Path

INTEGER = re.compile(r"-?\d+")
TIME    = re.compile(r"\d+(\.\d+)?")
FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


# ============================================================================
# Log fields
# ============================================================================

def ns(time):
    return f"{time / 1000:.3f}"


def integer(word, where, what, high=None, low=0):
    if not INTEGER.fullmatch(word):
        raise LogError(f"{where}: {what} '{word}' is not an integer")
    value = int(word)
    if low is not None and value < low or high is not None and value > high:
        raise LogError(f"{where}: {what} {value} is out of range")
    return value


def level(word, where):
    if word not in ("0", "1"):
        raise LogError(f"{where}: value '{word}' is neither 0 nor 1")
    return int(word)


def log_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LogError(f"cannot read {path}: {error}") from None


def log_lines(lines, fields):
    """(where, keyword, ps, words) of each event line after the header.

    fields gives the words of each keyword, its time included; a line of
    another shape, a time that goes back, or text after the end line fails.
    """
    last, ended = 0.0, False
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        where = f"line {number} ({line.strip()})"
        if ended:
            raise LogError(f"{where}: text after the end line")
        if len(words) < 2 or words[1] not in fields:
            raise LogError(f"{where}: unknown event")
        keyword = words[1]
        if len(words) != fields[keyword]:
            raise LogError(f"{where}: {keyword} takes {fields[keyword] - 2} fields")
        if not TIME.fullmatch(words[0]):
            raise LogError(f"{where}: time '{words[0]}' is not a number of ps")
        time = float(words[0])
        if time < last:
            raise LogError(f"{where}: time goes back from {last} ps")
        last, ended = time, keyword == "end"
        yield where, keyword, time, words


# ============================================================================
# Waveforms
# ============================================================================

def read_raw(path):
    """Vectors of an ngspice binary raw file with one real plot, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise LogError(f"{path} is not a binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), (number, value.strip()))
    try:
        count = int(fields["No. Variables"][1])
        points = int(fields["No. Points"][1])
        start = fields["Variables"][0] + 1
    except (KeyError, ValueError):
        raise LogError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", (0, ""))[1]:
        raise LogError(f"{path} holds complex data")
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) > 2]
    if len(names) != count or not names or names[0] != "time":
        raise LogError(f"{path} lists {len(names)} of {count} variables, or none is time")

    # Read as one table of doubles, because lists of floats of a long run fill the memory.
    size = 8 * count * points
    body = memoryview(data)[marker + len(b"Binary:\n"):]
    if len(body) < size or points < 2:
        raise LogError(f"{path} is cut short: {len(body)} bytes for {points} points of {count}")
    table = array("d")
    table.frombytes(body[:size])
    if sys.byteorder != "little":
        table.byteswap()
    return {name: table[column::count] for column, name in enumerate(names)}


def crossings(times, values, threshold):
    """(ps, level) of each crossing, interpolated between the points on each side."""
    found = []
    above = values[0] > threshold
    for index in range(1, len(values)):
        now = values[index] > threshold
        if now != above:
            low, high = values[index - 1], values[index]
            share = (threshold - low) / (high - low)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            found.append((time * 1e12, int(now)))
        above = now
    return found


def level_at(times, values, moment):
    seconds = moment * 1e-12
    index = bisect.bisect_left(times, seconds)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    share = (seconds - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


# ============================================================================
# Spans
# ============================================================================

def overlaps(groups):
    """(key, key, from, to) for every two intervals of different keys high together."""
    spans = sorted((rise, fall, key) for key, intervals in groups.items() for rise, fall in intervals)
    found = []
    for position, (rise, fall, key) in enumerate(spans):
        for other_rise, other_fall, other_key in spans[position + 1:]:
            if other_rise >= fall:
                break
            if other_key != key and max(rise, other_rise) < min(fall, other_fall):
                found.append((key, other_key, other_rise, min(fall, other_fall)))
    return found


def gaps(groups):
    """(gap, fall, rise) from each fall to the next rise of another key, in ps."""
    spans = sorted((rise, fall, key) for key, intervals in groups.items() for rise, fall in intervals)
    return [(rise - fall, fall, rise)
            for (_, fall, key), (rise, _, other_key) in zip(spans, spans[1:])
            if key != other_key and fall != math.inf]


# ============================================================================
# Deck figures
# ============================================================================

def deck_figure(folder, name):
    """A figure that the deck measured itself, from its run log."""
    path = Path(folder) / "run.log"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error}") from None
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                return float(match.group(2))
            except ValueError:
                raise LogError(f"{path}: {name} is '{match.group(2)}'") from None
    raise LogError(f"{path} holds no {name}")
