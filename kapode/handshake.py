# ----------------------------------------------------------------------------
# handshake.py : writes the tile handshake bench deck
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
JUDGE = ROOT / "benches" / "handshake.py"
DECK  = ROOT / "benches" / "handshake.sp"

SIZE = 4

# pd start above vbot for each late group, V; the pixels then spike in
# groups about 1.3 us apart at 10 nA (doc/tile.rst, section 6)
START = {"first": 0.005, "second": 0.06, "masked": 0.11, "window": 0.25}
BURST_PD = 0.6          # V, below vbot, so the spike is high from the operating point
LIGHT    = "10n"        # bench photocurrent of a late pixel

# comparator output level at which the idle rung hands the step back, V;
# the output passes it about 0.35 us before the spike at tt (section 6)
WAKE = 1.0

# stall time-outs, absolute in the run, s: at least 1.5 times the latest
# arrival of each group over the nine points (doc/tile.rst, section 6)
LIMITS = {
    "opening": 1e-6,
    "first":   6e-6,
    "second":  8e-6,
    "masked":  12e-6,
    "window":  14e-6,
    "drain":   16e-6,
}
STOP = "20u"


@dataclass(frozen=True)
class Control:
    """Step control of one rung of the convergence ladder."""
    trtol:  float = 1
    step:   str   = "0.4n"     # the tran's print step, its cap
    bypass: bool  = False
    idle:   bool  = True       # the cap is lifted in stalls on a comparator

    def option(self):
        extra = " bypass=1" if self.bypass else ""
        return f".option klu trtol={self.trtol:g} reltol=1e-3{extra}"


def judge():
    spec = importlib.util.spec_from_file_location("handshake_judge", JUDGE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def name(index):
    return f"xt.xr{index // SIZE}c{index % SIZE}"


def bus(prefix, count=SIZE):
    return " ".join(f"{prefix}{index}" for index in range(count))


# ============================================================================
# Circuit
# ============================================================================

def circuit(roles):
    lines = [
        ".param ibias = 40n",
        ".param vbot_dc = 1.00",
        ".param vpu = 0.2",
        "",
        "* smooth steps over about 50 ps, written at least 0.1 ns ahead",
        ".func s(x) {0.5 * (1 + tanh(20 * (x - vdd / 2)))}",
        ".func u(x) {0.5 * (1 + tanh(x / 25e-12))}",
        "",
        "* supplies and bias",
        "Vdd   vdd   0 {vdd}",
        "Vref  ref   0 {vdd}",
        "Ibias ref   vbn {ibias}",
        "Xbias 0 vbn octopus_bias",
        "Vbot  vbot  0 {vbot_dc}",
        "Vpu   vpu   0 {vpu}",
        "Vgrst grst  0 0",
        "Vrst  rst_n 0 pwl(0 0 10n 0 10.1n {vdd})",
        "",
        "* window: up at 4 ns for the burst, down at woff, up again at won",
        "Vwoff woff 0 1",
        "Vwon  won  0 1",
        "Bwin  win  0 V = {vdd} * (u(time - 4n) - u(time - v(woff)) + u(time - v(won)))",
        "",
        "* tile",
        f"Xt vdd 0 vbn vbot win grst {bus('req_row_n')} {bus('ack_row')} {bus('rst_row')}",
        f"+ {bus('req_col_n')} {bus('rst_col')} {bus('pd', SIZE * SIZE)} octopus_tile4x4",
        "",
        "* row edge, linked to the column edge",
        f"Xre vdd 0 vpu rst_n bus_ack row_req raddr0 raddr1 {bus('req_row_n')} {bus('ack_row')}",
        f"+ {bus('rst_row')} 0 row_want row_want row_tree col_want col_go col_tree aer_edge4",
        "",
        "* column edge",
        f"Xce vdd 0 vpu rst_n bus_ack col_req caddr0 caddr1 {bus('req_col_n')} {bus('ack_col')}",
        f"+ {bus('rst_col')} row_req col_go col_want col_tree 0 col_go_out 0 aer_edge4",
        "",
        "* receiver, answering both requests about 0.2 ns later; the script holds",
        "* it off between hon and hoff, and holds it high between fon and foff",
        "Breqc  reqc 0 V = {vdd} * s(v(row_req)) * s(v(col_req))",
        "Rsetup reqc reqs 1k",
        "Csetup reqs 0 0.29p",
        "Vhon   hon  0 1",
        "Vhoff  hoff 0 1",
        "Vfon   fon  0 1",
        "Vfoff  foff 0 1",
        "Bbus   bus_ack 0 V = {vdd} * max(s(v(reqs)) * (1 - u(time - v(hon)) * (1 - u(time - v(hoff)))),",
        "+ u(time - v(fon)) * (1 - u(time - v(foff))))",
        "",
        "* idle, no request, grant or acknowledge left",
        "Bidle idle 0 V = {vdd} * (1 - s(v(row_req))) * (1 - s(v(col_req))) * (1 - s(v(bus_ack)))",
    ]
    lines += [f"+ * s(v(req_row_n{index})) * s(v(req_col_n{index})) * (1 - s(v(ack_row{index})))"
              for index in range(SIZE)]
    lines += ["", "* photocurrent of the late pixels; the burst pixels get none"]
    lines += [f"Iph{index} pd{index} 0 {LIGHT}" for index, role in sorted(roles.items()) if role != "burst"]

    starts = []
    for index, role in sorted(roles.items()):
        if role == "burst":
            starts.append(f"v(pd{index})={BURST_PD:g} v({name(index)}.armed)={{vdd}}")
        else:
            starts.append(f"v(pd{index})={{vbot_dc + {START[role]:g}}}")
    lines += ["", "* burst pixels spiking and armed, the others just above vbot"]
    lines += [".ic " + " ".join(starts[:4])]
    lines += ["+ " + " ".join(starts[index:index + 4]) for index in range(4, len(starts), 4)]
    return lines


# ============================================================================
# Control script
# ============================================================================

class Script:
    def __init__(self, control):
        self.control = control
        self.lines = []

    def add(self, *lines):
        self.lines += lines

    def log(self, words):
        self.add("let now = time[length(time) - 1]",
                 f'echo "$&now {words}" >> handshake.log')

    def run_to(self, condition, limit, case):
        self.add("if failed < 1", f"  stop when {condition}", f"  stop when time > {ref(limit)}",
                 *(f"  {line}" for line in watchdog()), "  resume", "  delete all",
                 *(f"  {line}" for line in abort(case)), "end")

    def timed_out(self, case, limit, what):
        self.add("let now = time[length(time) - 1]",
                 f"if now > {LIMITS_NAME[limit]}",
                 f'  echo "$&now timeout {case} {what}" >> handshake.log',
                 "  let failed = 1",
                 "end")

    def await_lines(self, case, what, waits, limit, lift=False):
        """Waits for every (condition, pixel) in waits, in whatever order they come.

        With the idle rung the cap is lifted until one waiting pixel's
        comparator output falls to WAKE, and restored there, before its
        spike switches anything. With lift, it stays lifted through waits
        that nothing of either edge follows.
        """
        flags = [f"wait_{what}_{number}" for number in range(len(waits))]
        self.add(*(f"let {flag} = 1" for flag in flags))
        total = " + ".join(flags)
        self.add(f"while ({total}) > 0")
        waking = [pixel for _, pixel in waits if pixel is not None]
        if self.control.idle and lift:
            self.add("  set nostepsizelimit")
        if self.control.idle and waking and not lift:
            self.add("  set nostepsizelimit")
            for flag, (_, pixel) in zip(flags, waits):
                if pixel is not None:
                    self.add(f"  if {flag} > 0", f"    stop when v({name(pixel)}.out) < {WAKE}", "  end")
            self.add(f"  stop when time > {ref(limit)}", "  resume", "  delete all", "  unset nostepsizelimit")
        for flag, (condition, _) in zip(flags, waits):
            self.add(f"  if {flag} > 0", f"    stop when {condition}", "  end")
        self.add(f"  stop when time > {ref(limit)}", *(f"  {line}" for line in watchdog()),
                 "  resume", "  delete all", *(f"  {line}" for line in abort(case)),
                 "  if failed > 0", "    break", "  end", "  let now = time[length(time) - 1]")
        if self.control.idle and lift:
            self.add("  unset nostepsizelimit")
        for flag, (condition, _) in zip(flags, waits):
            vector, sense, level = condition.split()
            self.add(f"  let seen = {vector}[length(time) - 1]",
                     f"  if seen {sense} {level}", f"    let {flag} = 0", "  end")
        self.add(f"  if now > {limit}",
                 f'    echo "$&now timeout {case} {what}" >> handshake.log',
                 "    let failed = 1",
                 "    break",
                 "  end",
                 "end")

    def guard(self):
        self.add("if failed > 0", "  break", "end")


LIMITS_NAME = {case: f"limit_{case}" for case in LIMITS}


def watchdog():
    """Stops at two line acknowledges of one edge high together, the latch
    fault's first sign, so that a faulted run ends there."""
    return [f"stop when v(ack_{tree}{first}) > 0.81 when v(ack_{tree}{second}) > 0.81"
            for tree in ("row", "col") for first in range(SIZE) for second in range(first + 1, SIZE)]


def abort(case):
    pairs = " + ".join(f"(v(ack_{tree}{first})[last] gt 0.81) * (v(ack_{tree}{second})[last] gt 0.81)"
                       for tree in ("row", "col") for first in range(SIZE) for second in range(first + 1, SIZE))
    return ["let last = length(time) - 1",
            f"let doubled = {pairs}",
            "if doubled > 0",
            "  let now = time[last]",
            f'  echo "$&now abort {case} double_ack" >> handshake.log',
            "  let failed = 1",
            "end"]


def ref(limit):
    """A time for a stop line, which takes a number or a $& reference."""
    return limit if limit[0].isdigit() or limit.startswith("$&") else f"$&{limit}"


def request(pixel, tree):
    """The line that a pixel's stored event pulls low, on the row or column tree."""
    row, column = divmod(pixel, SIZE)
    return f"v(req_row_n{row}) < 0.81" if tree == "row" else f"v(req_col_n{column}) < 0.81"


def late(pixels, held, wake):
    """Waits for the late requests at a held read: a pixel in the held row
    pulls its column line, any other its row line. With wake, the idle rung
    hands the cap back on each pixel's comparator."""
    return [(request(pixel, "col" if pixel // SIZE == held // SIZE else "row"), pixel if wake else None)
            for pixel in pixels]


def control_script(roles, holds, control):
    members = {role: sorted(index for index, kind in roles.items() if kind == role)
               for role in set(roles.values())}
    script = Script(control)
    saved = judged_vectors()
    script.add(".control",
               "* only the vectors that the judge and this script read are kept",
               *(f"save {' '.join(group)}" for group in chunks(saved + waking(roles), 8)),
               "", 'echo "pattern tile4x4" > handshake.log', "let failed = 0")
    script.add(*(f"let {LIMITS_NAME[case]} = {value:g}" for case, value in LIMITS.items()))
    script.add("", "while 1", "")

    # opening: the burst row is stored at the first win edge; three of its
    # reads go at once
    script.add("* opening", "stop when time > 2n", f"tran {control.step} {STOP}", "delete all")
    script.log("case opening")
    script.add("let reads = 0", "while reads < 3")
    script.run_to("v(bus_ack) > 0.81", LIMITS_NAME["opening"], "opening")
    script.run_to("v(bus_ack) < 0.81", LIMITS_NAME["opening"], "opening")
    script.add("  let reads = reads + 1",
               "  let now = time[length(time) - 1]",
               f"  if now > {LIMITS_NAME['opening']}",
               '    echo "$&now timeout opening reads" >> handshake.log',
               "    let failed = 1",
               "    break",
               "  end",
               "end")
    script.guard()
    script.log("done opening")

    # hold_a: the last burst read is held until the first group is stored
    script.add("", "* hold_a: last read of row 0 held across the first group's lag")
    script.log("case hold_a")
    hold_on(script)
    script.run_to("v(reqs) > 0.81", LIMITS_NAME["opening"], "hold_a")
    script.timed_out("hold_a", "opening", "held_read")
    script.guard()
    script.log("hold hold_a")
    script.add("let points = length(time)")
    script.await_lines("hold_a", "first", [(request(pixel, "row"), pixel) for pixel in members["first"]],
                       LIMITS_NAME["first"])
    script.guard()
    release(script, "hold_a")
    script.log("done hold_a")

    # hold_b: pixel 12 is read last of the drain and held for the second group
    held = holds["hold_b"]
    script.add("", "* hold_b: the read of pixel 12 held across the second group's lag")
    script.log("case hold_b")
    held_read(script, held, "first", "hold_b", "hold_b")
    script.await_lines("hold_b", "second", late(members["second"], held, wake=True), LIMITS_NAME["second"])
    script.guard()
    release(script, "hold_b", slow=True)

    # the window goes down once the second group is stored
    script.add("let at = time[length(time) - 1] + 0.2n", "alter vwoff dc = $&at")
    script.run_to("v(reqs) < 0.81", LIMITS_NAME["second"], "hold_b")
    script.add("let at = time[length(time) - 1] + 20n", "alter vfoff dc = $&at")
    script.log("done hold_b")

    # window: pixel 7 is held while the masked pixels fire and end, and the
    # window group is stored by a win edge 1 ns into the last of its spikes
    held = holds["hold_c"]
    script.add("", "* window: the masked pixels fire wholly while win is low")
    script.log("case window")
    held_read(script, held, "second", "window", "hold_c")
    spikes = [(f"v({name(pixel)}.spike) > 0.81", pixel) for pixel in members["masked"]]
    script.await_lines("window", "masked_up", spikes, LIMITS_NAME["masked"])
    script.guard()
    ends = [(f"v({name(pixel)}.spike) < 0.81", None) for pixel in members["masked"]]
    script.await_lines("window", "masked_down", ends, LIMITS_NAME["masked"], lift=True)
    script.guard()
    spikes = [(f"v({name(pixel)}.spike) > 0.81", pixel) for pixel in members["window"]]
    script.await_lines("window", "window_up", spikes, LIMITS_NAME["window"])
    script.guard()
    script.add("let won_at = time[length(time) - 1] + 1n", "alter vwon dc = $&won_at")
    script.log("done window")

    # hold_c: the window group's requests meet the held read of pixel 7
    script.add("", "* hold_c: the window group arrives at the held read")
    script.log("case hold_c")
    script.await_lines("hold_c", "window_events", late(members["window"], held, wake=False),
                       LIMITS_NAME["window"])
    script.guard()
    release(script, "hold_c")
    script.log("done hold_c")

    # drain to idle
    script.add("", "* drain")
    script.log("case drain")
    script.add("let at = time[length(time) - 1] + 5n")
    script.run_to("time > $&at", LIMITS_NAME["drain"], "drain")
    script.run_to("v(idle) > 0.81", LIMITS_NAME["drain"], "drain")
    script.timed_out("drain", "drain", "idle")
    script.guard()
    script.log("done drain")
    script.add("", "break", "end", "")

    # end line, waveforms and the deck's own measure of the window edge
    script.log("end")
    for file, group in raw_files().items():
        script.add(f"write {file} {' '.join(group)}")
    script.add("",
               "* the window edge after the last window spike, measured here to compare",
               "* with the judge's own; a run that stopped early prints the zero",
               "let win_late_deck_ns = 0",
               "if failed < 1",
               "  meas tran t_won when v(win) = 0.81 rise=2",
               "  let last_window = 0",
               *window_rises(roles),
               "  let win_late_deck_ns = (t_won - last_window) * 1e9",
               "end",
               'echo "win_late_deck_ns = $&win_late_deck_ns"',
               ".endc")
    return script.lines


def window_rises(roles):
    """The latest spike rise of the window group, each taken before the second win edge."""
    lines = []
    for index, role in sorted(roles.items()):
        if role == "window":
            lines += [f"  meas tran t_spike{index} when v({name(index)}.spike) = 0.81 rise=1",
                      f"  if t_spike{index} > last_window",
                      f"    let last_window = t_spike{index}",
                      "  end"]
    return lines


def held_read(script, held, limit, case, hold):
    """Holds the read of a pixel once its row is acknowledged."""
    script.run_to(f"v(ack_row{held // SIZE}) > 0.81", LIMITS_NAME[limit], case)
    hold_on(script)
    script.run_to("v(reqs) > 0.81", LIMITS_NAME[limit], case)
    script.timed_out(case, limit, "held_read")
    script.guard()
    script.log(f"hold {hold}")
    script.add("let points = length(time)")


def hold_on(script):
    script.add("let at = time[length(time) - 1] + 0.1n", "alter vhoff dc = 1", "alter vhon dc = $&at")


def release(script, hold, slow=False):
    """Lets the held read go 2 ns after the last arrival, and logs its time points."""
    script.add("let at = time[length(time) - 1] + 2n")
    script.run_to("time > $&at", "1", hold)
    script.guard()
    script.add("let held_points = length(time) - points",
               "let at = time[length(time) - 1] + 0.1n",
               "alter vhoff dc = $&at")
    if slow:
        script.add("let at = at + 0.3n", "alter vfoff dc = 1", "alter vfon dc = $&at")
    script.add("let now = time[length(time) - 1]",
               f'echo "$&now free {hold} $&held_points" >> handshake.log')


# ============================================================================
# Vectors
# ============================================================================

def raw_files():
    pixels = [f"v({name(index)}.{node})" for index in range(SIZE * SIZE)
              for node in ("spike", "event", "armed")]
    arbiters = []
    for edge in ("xre", "xce"):
        arbiters += [f"v({edge}.g{line})" for line in range(SIZE)]
        arbiters += [f"v({edge}.xtree.gr1_0)", f"v({edge}.xtree.gr1_1)", f"v({edge}.rel_go)",
                     f"v({edge}.xctl.mgo)"]
        arbiters += [f"v({edge}.{latch}.l{side})"
                     for latch in ("xtree.xa1_0", "xtree.xa1_1", "xtree.xa2_0", "xctl.xmutex")
                     for side in (0, 1)]
    lines = [f"v({line}{index})" for line in ("ack_row", "rst_row", "req_row_n", "ack_col", "rst_col",
                                              "req_col_n") for index in range(SIZE)]
    return {
        "handshake_bus.raw":      ["v(row_req)", "v(col_req)", "v(bus_ack)", "v(rst_n)", "v(win)",
                                   "v(raddr0)", "v(raddr1)", "v(caddr0)", "v(caddr1)"],
        "handshake_lines.raw":    lines,
        "handshake_pixels.raw":   pixels,
        "handshake_arbiters.raw": arbiters,
    }


def judged_vectors():
    return [vector for group in raw_files().values() for vector in group] + ["v(reqs)", "v(idle)"]


def waking(roles):
    return [f"v({name(index)}.out)" for index, role in sorted(roles.items()) if role != "burst"]


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


# ============================================================================
# Deck
# ============================================================================

HEADER = """\
* handshake.sp : tile read through its row and column edges
* ----------------------------------------------------------------------------
* Written by python -m kapode.handshake from the pattern table of
* benches/handshake.py, do not edit; make check-handshake compares it with a
* fresh run. The control script plays the write pattern, each step timed
* from what it sees, and logs its own actions; benches/handshake.py judges
* the log and the waveforms.
"""


# the committed control: the ladder accepts idle and bypass, and bypass took
# 14 % fewer core-seconds side by side at tt (doc/tile.rst, section 6.4)
COMMITTED = Control(bypass=True)


def deck(control=COMMITTED):
    table = judge()
    roles = table.ROLES
    lines = [HEADER, "* step control, chosen by the convergence ladder (doc/ladder.rst)",
             control.option(), ""]
    lines += circuit(roles)
    lines += [""] + control_script(roles, table.HELD, control) + ["", ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Ladder
# ============================================================================

# the finest rung first, the reference
RUNGS = {
    "finest": Control(trtol=1, step="0.2n", idle=False),
    "idle":   Control(),
    "t3":     Control(trtol=3),
    "bypass": Control(bypass=True),
}


def ladder(folder):
    """A deck for each rung, with ngspice's usage at its end, and a
    configuration that adds them as benches to the sign-off one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entries = ['include = "signoff/octopus.toml"']
    for rung, control in RUNGS.items():
        text = deck(control).replace("\n.endc\n", "\nrusage all\n.endc\n")
        (folder / f"handshake_{rung}.sp").write_text(text)
        entries += ["", "[[bench]]", f'name     = "hs_{rung}"', f'deck     = "{folder}/handshake_{rung}.sp"',
                    'cell     = "octopus_tile4x4"', 'post     = "python3 benches/handshake.py"',
                    'may_fail = ["t_won", "t_spike5", "t_spike6", "t_spike9", "t_spike15"]',
                    "minutes  = 240"]
    (folder / "ladder.toml").write_text("\n".join(entries) + "\n")


GAP_PS  = 10        # a judged gap may move this much, or
GAP_PCT = 5         # this share of the finest run's, whichever is larger
GAPS    = ("ack_gap_row_ns", "ack_gap_col_ns", "grant_gap_ns", "latch_gap_ns", "addr_setup_ns")
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
USAGE   = {"core": re.compile(r"^Total (?:analysis|CPU) time \(seconds\) = ([\d.]+)"),
           "elapsed": re.compile(r"^Total elapsed time \(seconds\) = ([\d.]+)"),
           "memory": re.compile(r"^Maximum ngspice program size = +([\d.]+) ?([kMG]?B)"),
           "points": re.compile(r"^Accepted timepoints = (\d+)"),
           "iterations": re.compile(r"^Transient iterations = (\d+)")}


class LadderError(RuntimeError):
    """A rung's run that cannot be read or compared."""


def rung_run(folder):
    """Figures, reads in order and usage of one rung's run folder."""
    folder = Path(folder)
    # signoff keeps the judge's output in post.log, beside ngspice's run.log
    try:
        log = (folder / "run.log").read_text(errors="replace").splitlines()
        log += (folder / "post.log").read_text(errors="replace").splitlines()
    except OSError as error:
        raise LadderError(f"{folder}: {error}") from None
    figures, usage = {}, {}
    for line in log:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
        for key, pattern in USAGE.items():
            found = pattern.match(line.strip())
            if found:
                value = float(found.group(1))
                if key == "memory":
                    value *= {"B": 1e-9, "kB": 1e-6, "MB": 1e-3, "GB": 1}[found.group(2)]
                usage[key] = value
    if "pattern_ok" not in figures:
        raise LadderError(f"{folder}: the judge gave no pattern_ok")

    # a run that timed out has no event log, and fails the comparison on its judge
    try:
        events = (folder / "handshake.events").read_text().splitlines()
    except OSError as error:
        if figures["pattern_ok"] == 1:
            raise LadderError(f"{folder}: {error}") from None
        events = []
    reads = [int(line.split()[2]) for line in events if line.split()[1:2] == ["read"]]
    return {"figures": figures, "reads": reads, "usage": usage}


def canonical(reads):
    """The reads with the two meets that the pattern leaves to the arbiters
    (the burst row's columns, and the window rows 2 and 3) taken as sets:
    requests stored by one win edge tie, and a tie may go either way."""
    table = judge()
    burst, middle = len(table.GREEDY_BURST) * 2, len(table.GREEDY_MIDDLE)
    return (sorted(reads[:burst]), reads[burst:burst + middle], sorted(reads[burst + middle:]))


def matches(reference, candidate):
    """Reasons why a run does not match the finest, empty when it does."""
    reasons = []
    if candidate["figures"].get("pattern_ok") != 1:
        reasons.append("pattern_ok is not 1")
    if canonical(candidate["reads"]) != canonical(reference["reads"]):
        reasons.append("other reads or order")
    for name in GAPS:
        ours, theirs = candidate["figures"].get(name), reference["figures"].get(name)
        if ours is None or theirs is None:
            reasons.append(f"no {name}")
        elif abs(ours - theirs) * 1000 > max(GAP_PS, GAP_PCT / 100 * abs(theirs) * 1000):
            reasons.append(f"{name} off by {abs(ours - theirs) * 1000:.0f} ps")
    return reasons


def report(runs, commit):
    """The handshake's section of doc/ladder.rst from the runs of signoff sim."""
    runs = Path(runs)
    results = {(rung, corner): rung_run(runs / "spec" / f"hs_{rung}" / corner)
               for rung in RUNGS for corner in CORNERS}
    lines = [".. Written by python -m kapode.handshake --report from its runs; do not edit.", "",
             "Tile handshake", "==============", "",
             f"Ladder run of commit {commit}: ``benches/handshake.sp`` on the extracted tile and edges at each "
             "corner and rung (``python -m kapode.handshake --ladder`` and ``signoff sim -j 6``), one thread "
             "a run. Core seconds, memory, accepted time points and Newton iterations are ngspice's own "
             "usage of each run. The runs shared the machine with 6 to 10 others, a number that changed "
             "as runs ended, so core seconds compare only roughly between rungs. The finest rung is the "
             "reference: a rung matches it when the judge passes, the 14 reads come in the same order but for "
             "the two meets that one win edge makes (the burst row's columns and the window rows), whose "
             "winner may change between rungs as a tie does, and "
             f"every judged gap is within {GAP_PS} ps or {GAP_PCT} % of it, whichever is larger.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    heads = ["Rung", "Control", "Corner", "Core s", "GB", "Time points", "Iterations", "reads",
             *[f"``{name}``" for name in GAPS],
             "Matches the finest"]
    lines += [f"   {'*' if number == 0 else ' '} - {head}" for number, head in enumerate(heads)]
    accepted = {}
    for rung, control in RUNGS.items():
        for corner in CORNERS:
            run = results[(rung, corner)]
            reasons = [] if rung == "finest" else matches(results[("finest", corner)], run)
            accepted[rung] = accepted.get(rung, True) and not reasons
            describe = f"trtol {control.trtol:g}, {control.step}s cap" + \
                       (", bypass" if control.bypass else "") + (", idle rung" if control.idle else "")
            usage = run["usage"]
            cells = [rung, describe, corner, f"{usage.get('core', math.nan):.0f}",
                     f"{usage.get('memory', math.nan):.2f}", f"{usage.get('points', math.nan):.0f}",
                     f"{usage.get('iterations', math.nan):.0f}", str(len(run["reads"]))]
            cells += [f"{run['figures'][name]:.4f}" if name in run["figures"] else "-" for name in GAPS]
            cells.append("reference" if rung == "finest" else ("yes" if not reasons else "; ".join(reasons)))
            lines += [f"   {'*' if number == 0 else ' '} - {cell}" for number, cell in enumerate(cells)]
    passing = [rung for rung in RUNGS if rung != "finest" and accepted[rung]]
    lines += ["", (f"The rungs that match the finest at every corner are {', '.join(passing)}."
                   if passing else "No rung matches the finest at every corner."), "",
              "The idle rung lifts the cap only in a stall that waits for a pixel's comparator. The edge "
              "pattern's two parts have no such stall, because their bench requesters answer within "
              "nanoseconds, so the rung would leave their runs as they are and was not run on them.", ""]
    return "\n".join(lines)


def write_report(runs, commit, path):
    path = Path(path)
    text = path.read_text()
    marker = text.find(".. Written by python -m kapode.handshake --report")
    head = text[:marker].rstrip() + "\n\n" if marker >= 0 else text.rstrip() + "\n\n"
    path.write_text(head + report(runs, commit))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m kapode.handshake")
    parser.add_argument("--out", default=str(DECK))
    parser.add_argument("--check", action="store_true", help="compare with the committed deck")
    parser.add_argument("--ladder", metavar="FOLDER", help="write the ladder's decks and configuration")
    parser.add_argument("--report", metavar="RUNS", help="write the ladder's section of doc/ladder.rst")
    parser.add_argument("--commit", default="an unnamed commit", help="what the report names the run by")
    options = parser.parse_args(arguments)
    if options.ladder:
        ladder(options.ladder)
        return
    if options.report:
        try:
            write_report(options.report, options.commit, ROOT / "doc" / "ladder.rst")
        except LadderError as error:
            sys.exit(f"kapode.handshake: {error}")
        return
    text = deck()
    if options.check:
        if Path(options.out).read_text() != text:
            sys.exit(f"kapode.handshake: {options.out} differs from a fresh run")
        return
    Path(options.out).write_text(text)


if __name__ == "__main__":
    main()
