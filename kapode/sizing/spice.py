# ----------------------------------------------------------------------------
# spice.py : batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = Path("sky130A/libs.tech/combined")

# sky130 needs the HSPICE compatibility mode for its nf and W handling
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
TROUBLE = re.compile(r"error|fatal|failed|singular|abort|no convergence|timestep too small"
                     r"|undefined|unknown|not found|cannot|can't", re.IGNORECASE)

# a run that takes this long has stalled, and fails
STALL_SECONDS = 600


class SpiceError(RuntimeError):
    """An ngspice run that did not give its figures."""


# ============================================================================
# Corners and kit header
# ============================================================================

def corners(limits="signoff/octopus.limits.toml"):
    """The corners of the specification, by name."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise SpiceError(f"{limits}: a corner has no {key}")
        found[corner["name"]] = corner
    if not found:
        raise SpiceError(f"{limits} holds no corner")
    return found


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"no sky130A models under {path}")
    return path


def header(corner, mismatch=False, seed=None, passives=False):
    """Models, temperature and supply of one corner, after a comment line.

    Only the FET parameters and models are read, which is all that the
    comparator decks use and several times faster to load than the whole
    library. With passives, the junction diode and MIM capacitor models of
    the pixel are read as well.
    """
    kit = kit_root()
    process = corner["process"]
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"unknown process corner {process!r}")
    passive = {None: "nom", "high": "high", "low": "low"}
    try:
        res = passive[corner.get("res")]
        cap = passive[corner.get("cap")]
    except KeyError:
        raise SpiceError(f"corner {corner['name']}: res and cap are high or low") from None
    if mismatch and seed is None:
        raise SpiceError("a mismatch run needs a seed")

    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C",
        f".param MC_MM_SWITCH={1 if mismatch else 0} MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
        f".include {kit}/continuous/models_global.spice",
        f".include {kit}/continuous/models_fet.spice",
        *([f".include {kit}/continuous/models_diodes.spice",
           f".include {kit}/continuous/models_capacitors.spice"] if passives else []),
        ".option rshunt=1e15" + (f" seed={seed}" if seed is not None else ""),
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Netlists
# ============================================================================

INSTANCE = re.compile(r"^(X\S+)(\s.*?)\s+m=(\S+)\s*$", re.IGNORECASE)


def expand_fingers(netlist):
    """Write each finger of a device as its own instance.

    Magic extracts every finger as a device, and the kit draws mismatch per
    instance, so m=2 on one instance would give two fingers the same draw.
    """
    lines = []
    for line in netlist.splitlines():
        match = INSTANCE.match(line)
        if not match:
            lines.append(line)
            continue
        name, body, count = match.groups()
        if not count.isdigit() or int(count) < 1:
            raise SpiceError(f"finger count {count!r} of {name} is not a whole number")
        for finger in range(1, int(count) + 1):
            lines.append(f"{name}_{finger}{body}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Figures
# ============================================================================

def figures(text):
    """The name = value lines of an ngspice log, refusing any trouble."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if TROUBLE.search(line):
            raise SpiceError(f"ngspice reported, line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SpiceError(f"figure {name} is not a number: {value!r}")
        if name in found:
            raise SpiceError(f"figure {name} printed twice")
        found[name] = float(value)
        if not math.isfinite(found[name]):
            raise SpiceError(f"figure {name} is not finite")
    return found


def require(found, names, where="run"):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# ============================================================================
# Runs
# ============================================================================

def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def prepare(deck, folder):
    """An empty run folder with the deck and the start-up file: (folder, environment) for ngspice."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder, dict(os.environ, OMP_NUM_THREADS="1")


def run(deck, folder, program=None, stall=STALL_SECONDS):
    """Run one deck in batch in its own folder and return its figures.

    A deck that bounds its own run in simulated time can pass stall=None.
    """
    program = program or ngspice()
    folder, environment = prepare(deck, folder)
    try:
        done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=stall)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice stalled past {stall} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode}\n{tail}")
    try:
        found = figures(log)
    except SpiceError as error:
        raise SpiceError(f"{folder}: {error}") from None
    if not found:
        raise SpiceError(f"{folder}: ngspice printed no figure")
    return found


@dataclass
class Outcome:
    figures: dict
    seconds: float
    error: str = ""


def timed(deck, folder, program):
    start = time.monotonic()
    try:
        found = run(deck, folder, program)
    except SpiceError as error:
        return Outcome({}, time.monotonic() - start, str(error))
    return Outcome(found, time.monotonic() - start)


def run_timed(named, root, workers=1, program=None):
    """Run named decks, up to workers at once, each in root/name, with its wall time.

    Unlike run_all, a failed run is kept as its outcome's error, so every run
    can be judged.
    """
    if workers < 1:
        raise ValueError("at least one worker is needed")
    program = program or ngspice()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(timed, text, Path(root) / name, program)
                   for name, text in named.items()}
        return {name: future.result() for name, future in futures.items()}


def run_all(decks, root, workers=1, program=None):
    """Run named decks, up to workers at once, each in root/name.

    Every run finishes before the first failure, in the order given, is
    raised, so a rerun finds each folder as its own run left it.
    """
    outcome = run_timed(decks, root, workers, program)
    for name in decks:
        if outcome[name].error:
            raise SpiceError(outcome[name].error)
    return {name: result.figures for name, result in outcome.items()}
