# ----------------------------------------------------------------------------
# magic.py : Magic DRC and extraction for unit tests
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

RCFILE   = ("sky130A", "libs.tech", "magic", "sky130A.magicrc")
FINISHED = "SCRIPT FINISHED"
TIMEOUT  = 300          # s


class MagicError(RuntimeError):
    """Magic did not run, or did not run to the end of its script."""


# ============================================================================
# Script wrapper
# ============================================================================

OPENING = """\
crashbackups stop
if {{[catch {{
drc off
gds read {{{gds}}}
if {{[cellname list exists {{{cell}}}] eq 0}} {{ error {{cell {cell} was not read}} }}
load {{{cell}}}
select top cell
expand
"""

CLOSING = """\
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\n{finished}" }}
quit -noprompt
"""


def kit_file(parts, error):
    """A file of the kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    return Path(root).joinpath(*parts)


def prepare(gds_path, folder, program, setup, error):
    """GDS, setup file and program found, and a fresh run folder made.

    A used folder is refused so that old results are never read back.
    """
    setup = kit_file(setup, error)
    gds = Path(gds_path).resolve()
    if not gds.is_file():
        raise error(f"no GDS file at {gds}")
    if not setup.is_file():
        raise error(f"no {setup.name} at {setup}")
    found = shutil.which(program)
    if found is None:
        raise error(f"{program} is not on the PATH")
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise error(f"{folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)
    return gds, found, folder, setup


def _run(gds_path, cell, folder, body):
    """Run one Magic batch script in a fresh folder and return its output."""
    gds, program, folder, rcfile = prepare(gds_path, folder, "magic", RCFILE, MagicError)

    script = folder / "script.tcl"
    script.write_text(OPENING.format(gds=gds, cell=cell) + body
                      + CLOSING.format(finished=FINISHED))
    environment = dict(os.environ)
    try:
        done = subprocess.run([program, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                              cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic ran past {TIMEOUT} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "magic.log").write_text(output)

    if done.returncode != 0 or FINISHED not in done.stdout:
        tail = "\n".join(output.splitlines()[-20:])
        raise MagicError(f"magic stopped early (exit {done.returncode}) in {folder}:\n{tail}")
    return done.stdout


# ============================================================================
# DRC
# ============================================================================

DRC_BODY = """\
units internal
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
box grow center 10um
drc check
drc catchup
puts "COUNT [drc listall count total]"
units microns print
foreach {why boxes} [drc listall why] {
    foreach box $boxes { puts "MARK [lmap value $box { format %.3f [string trimright $value um] }] $why" }
}
"""


def flatten(gds_path, cell, out_path):
    """The cell alone and flat, as sign-off hands it to Magic.

    Magic reads each cell of a hierarchy on its own, so a device whose well
    lies in the parent reads as a tap and draws false marks.
    """
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise MagicError(f"no cell {cell} in {gds_path}")
    top.flatten(True)
    options = kdb.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(out_path), options)
    return out_path


def drc(gds_path, cell, folder, flat=False):
    """Every drc(full) mark of a cell as (why, (left, bottom, right, top)) in um."""
    if flat:
        folder = Path(folder)
        if folder.exists() and any(folder.iterdir()):
            raise MagicError(f"{folder} is not empty")
        if not Path(gds_path).is_file():
            raise MagicError(f"no GDS file at {gds_path}")
        flat_path = flatten(gds_path, cell, Path(str(folder) + "_flat.gds"))
        gds_path = flat_path
    output = _run(gds_path, cell, folder, DRC_BODY)

    styles = [line.split(None, 1)[1] for line in output.splitlines() if line.startswith("STYLE ")]
    if not styles or "full" not in styles[0]:
        raise MagicError(f"drc style was not drc(full): {styles}")

    counts = [line.split()[1] for line in output.splitlines() if line.startswith("COUNT ")]
    if len(counts) != 1 or not counts[0].isdigit():
        raise MagicError(f"no mark count in the output of {folder}")

    marks = []
    for line in output.splitlines():
        if not line.startswith("MARK "):
            continue
        words = line.split(None, 5)
        try:
            box = tuple(float(word) for word in words[1:5])
            why = words[5]
        except (ValueError, IndexError):
            raise MagicError(f"unparsed mark line: {line!r}") from None
        marks.append((why, box))

    # The count is of merged error tiles and the list is per rule, so only
    # their emptiness is compared. A count with nothing listed is refused.
    if (int(counts[0]) == 0) != (not marks):
        raise MagicError(f"magic counted {counts[0]} error tiles but listed {len(marks)} marks")
    return marks


# ============================================================================
# Extraction
# ============================================================================

EXTRACT_BODY = """\
extract no all
extract do local
extract all
ext2spice lvs
ext2spice cthresh infinite
ext2spice -o {cell}.spice
"""


def extract(gds_path, cell, folder):
    """SPICE netlist of a cell as Magic extracts it for LVS."""
    _run(gds_path, cell, folder, EXTRACT_BODY.format(cell=cell))
    netlist = Path(folder) / f"{cell}.spice"
    if not netlist.is_file() or not netlist.read_text().strip():
        raise MagicError(f"magic wrote no netlist at {netlist}")
    return netlist.read_text()
