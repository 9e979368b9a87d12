# ----------------------------------------------------------------------------
# ngspice.py: batch ngspice run in its own folder
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

SPICEINIT = "libs.tech/ngspice/.spiceinit"

# Failure lines, most telling first. The decks turn gmin stepping, source stepping and
# transient op off, so a note of any of them means an unbounded op.
FAILURES = ("without convergence", "no convergence", "iteration limit", "timestep too small",
            "transient op", "gmin step", "source step", "failed", "aborted", "error", "warning")


class SpiceError(Exception):
    """ngspice is missing, failed, or printed a failure line."""


def failure(text):
    """The log line that best names an ngspice failure, None for a clean run."""
    lines = [line.strip() for line in text.splitlines()]
    for pattern in FAILURES:
        for line in lines:
            if pattern in line.lower():
                return line
    return None


def run(kit, deck, run_dir):
    """Run the deck in run_dir with the kit's spiceinit and one thread; the log text."""
    spiceinit = kit.path / SPICEINIT
    if not spiceinit.is_file():
        raise SpiceError(f"{spiceinit} not found")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found on PATH")

    run_dir, deck = Path(run_dir), Path(deck)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name, OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=run_dir,
                             env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
    log = run_dir / (deck.stem + ".log")
    log.write_text(process.stdout)

    # a failed analysis inside a control block still ends with exit code 0
    line = failure(process.stdout)
    if line is not None:
        raise SpiceError(f"ngspice reported {line!r}, see {log}")
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode}, see {log}")
    return process.stdout
