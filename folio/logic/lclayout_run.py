# ----------------------------------------------------------------------------
# lclayout_run.py: bounded lclayout runs and their outcome
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
PYTHON = ROOT / ".venv-lclayout/bin/python"
TECH   = ROOT / "folio/logic/lctech_sg13g2_hv.py"

# count limits, set before lclayout starts
PLACE_CANDIDATES = 20
ROUTE_ITERATIONS = 200
Z3_RLIMIT        = 50_000_000

# lclayout has no switch for z3's resource limit, so a small driver sets the global
# parameter and then calls lclayout's own entry point with the same arguments. No step
# of the present technology calls z3 (its minimum-area fix is off and the default
# placer does not use it); the SMT placer reads an exhausted limit as no placement.
DRIVER = ("import sys, z3; z3.set_param('rlimit', int(sys.argv.pop(1))); "
          "from lclayout.standalone import main; sys.argv[0] = 'lclayout'; main()")

LOG_LINE = re.compile(r"^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d\s+\S+\s+(DEBUG|INFO|WARNING|ERROR|CRITICAL): (.*)$")
DONE = re.compile(r"Done \(Total duration: (\d+):(\d\d):(\d\d(?:\.\d+)?)\)")

# failure lines of lclayout, most telling first, with the reason a fallback prints
FAILURES = (
    ("Out of placement candidates", "placement candidates exhausted"),
    ("Failed to route: reached maximum iterations", "routing iterations exhausted"),
    ("Minimum area fixing failed", "minimum-area fix failed"),
    ("LVS check failed", "lclayout's own LVS failed"),
    ("failed to create layout", "lclayout raised"),
)


class LogError(ValueError):
    """An lclayout log that is neither a clean run nor a known failure."""


@dataclass
class Outcome:
    ok: bool
    reason: str = ""        # why the cell falls back
    line: str = ""          # the log line that says so
    seconds: float = None  # lclayout's own CPU time, for a clean run


def command(cell, netlist, output, log, python=PYTHON, tech=TECH, candidates=PLACE_CANDIDATES,
            iterations=ROUTE_ITERATIONS, rlimit=Z3_RLIMIT):
    return [str(python), "-c", DRIVER, str(rlimit), "--cell", cell, "--netlist", str(netlist),
            "--tech", str(tech), "--output-dir", str(output), "--log", str(log),
            "--place-max-candidates", str(candidates), "--route-max-iter", str(iterations)]


def outcome(text, returncode, gds_written, stderr=""):
    """Read an lclayout log. A known failure is an Outcome with ok False; a log that is
    neither a clean run nor a known failure raises LogError."""
    records, strays = [], []
    for line in text.splitlines():
        match = LOG_LINE.match(line)
        if match:
            records.append((match.group(1), match.group(2).strip()))
        elif line.strip() and not line.startswith((" ", "\t")):
            strays.append(line.strip())
    tail = (stderr.strip().splitlines() or [f"exit code {returncode}"])[-1]
    if not records and returncode != 0:
        raise LogError(f"lclayout stopped before its log was open ({tail})")
    if not records or not records[0][1].startswith("Loading tech file"):
        raise LogError("the log does not start with lclayout loading its technology file")
    if strays:
        raise LogError(f"unparsed log line {strays[0]!r}")

    # a failure before placement is one of the setup, never a reason to fall back
    messages = [message for _, message in records]
    if not any(message.startswith("Initialize placer") for message in messages):
        raise LogError(f"lclayout stopped before it placed the cell ({tail})")
    for pattern, reason in FAILURES:
        for message in messages + stderr.splitlines():
            if pattern.lower() in message.lower():
                return Outcome(False, reason, message)

    errors = [message for level, message in records if level in ("ERROR", "CRITICAL")]
    if errors:
        return Outcome(False, "lclayout logged an error", errors[0])

    done = [DONE.search(message) for message in messages]
    done = [match for match in done if match]
    clean = "LVS result: SUCCESS" in messages and done
    if returncode != 0:
        if clean:
            raise LogError(f"lclayout logged a clean run but exited with {returncode}")
        return Outcome(False, "lclayout raised", tail)
    if not clean:
        raise LogError("the log ends with neither a clean run nor a known failure")
    if not gds_written:
        return Outcome(False, "lclayout wrote no GDS", messages[-1])
    hours, minutes, seconds = done[-1].groups()
    return Outcome(True, seconds=int(hours) * 3600 + int(minutes) * 60 + float(seconds))


def run(cell, netlist, folder, python=PYTHON, **limits):
    """Run lclayout for one cell in its own folder; the Outcome and the GDS path."""
    # lclayout runs in the folder, so every path it is given is absolute
    folder, netlist = Path(folder).resolve(), Path(netlist).resolve()
    output = folder / "out"
    output.mkdir(parents=True, exist_ok=True)
    log = folder / "lclayout.log"
    if log.exists():
        log.unlink()
    if not Path(python).is_file():
        raise LogError(f"{python} not found, make .venv-lclayout/installed first")

    # lclayout's router keeps its nodes in sets and dicts, whose order follows the string
    # hash, so the hash seed is fixed. Its nodes hold None, whose hash is an address before
    # Python 3.12; under the build interpreter the layout does not depend on addresses.
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT), "PYTHONHASHSEED": "0",
                   "OMP_NUM_THREADS": "1", "PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    process = subprocess.run(command(cell, netlist, output, log, python=python, **limits),
                             cwd=folder, env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
    (folder / "lclayout.out").write_text(process.stdout)
    gds = output / f"{cell}.gds"
    text = log.read_text(errors="replace") if log.exists() else ""
    return outcome(text, process.returncode, gds.is_file(), process.stdout), gds
