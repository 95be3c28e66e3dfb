"""ngspice runs in a signoff run folder."""

import os
import re
import subprocess

from colrail.measure import MeasureError

# ngspice goes on after some of these, so its log is searched as well as its exit code
FAILURES = re.compile(r"error|fatal|singular|timestep too small|could not find|unknown subckt|aborted",
                      re.IGNORECASE)


def simulate(folder, deck, name, newton_only=True):
    """Runs one deck in the run folder; fails on any ngspice error, and on a transient operating point unless allowed."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()

    result = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {log}")
    failures = [line for line in text.splitlines() if FAILURES.search(line)]
    if failures:
        raise MeasureError(f"ngspice reported: {failures[0].strip()} (see {log})")

    # After a transient operating point, ngspice-45 linearised the body-bias generator wrongly for
    # AC (a DC loop gain of -0.09 in place of +2750 at tt, from the same node voltages), so every
    # AC run here takes a Newton operating point; only a seeding start may be transient.
    if newton_only and "transient op" in text.lower():
        raise MeasureError(f"Newton iteration found no operating point and ngspice fell back to a transient one (see {log})")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value
