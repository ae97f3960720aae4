# ----------------------------------------------------------------------------
# fakes.py : a stand-in ngspice for unit tests
# ----------------------------------------------------------------------------

import stat


def fake(tmp_path, body):
    """An executable shell script that runs body, to pass where ngspice is expected."""
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)
