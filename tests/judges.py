# ----------------------------------------------------------------------------
# judges.py : running the pattern judges and writing their raw files
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]


def script(path, *arguments, folder=None):
    """A judge run as signoff runs it, with SIGNOFF_DIR set only when a folder is given."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(path), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def values_of(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def raw_bytes(vectors, flags="real", title="judge test"):
    """An ngspice binary raw file of the vectors, time first."""
    names = list(vectors)
    points = len(vectors["time"])
    head = [f"Title: {title}", f"Date: {time.ctime()}", "Plotname: Transient Analysis",
            f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    head.append("Binary:")
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype=float) for name in names])
    if flags == "complex":
        table = numpy.stack([table, numpy.zeros_like(table)], axis=-1)
    return ("\n".join(head) + "\n").encode() + table.astype("<f8").tobytes()
