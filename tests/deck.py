# ----------------------------------------------------------------------------
# deck.py : the kit's KLayout DRC deck for unit tests
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

from magic import prepare

DECK     = ("sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
TIMEOUT  = 600          # s


class DeckError(RuntimeError):
    """The deck did not run, or left no report to read."""


def drc(gds_path, cell, folder):
    """Every marker of the deck as (rule, count), on one thread."""
    import klayout.rdb as rdb

    gds, program, folder, deck = prepare(gds_path, folder, "klayout", DECK, DeckError)

    report = folder / "drc.lyrdb"
    command = [program, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"topcell={cell}", "-rd", "thr=1", "-rd", "feol=1", "-rd", "beol=1",
               "-rd", "offgrid=1"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DeckError(f"the deck ran past {TIMEOUT} s in {folder}") from None
    (folder / "drc.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not report.is_file():
        raise DeckError(f"the deck stopped (exit {done.returncode}) without a report in {folder}")

    database = rdb.ReportDatabase()
    database.load(str(report))
    categories = list(database.each_category())
    if not categories:
        raise DeckError(f"the report in {folder} holds no rule")
    return [(category.name(), category.num_items()) for category in categories
            if category.num_items()]
