# ----------------------------------------------------------------------------
# interpreter.py: refuse venvs made by another Python
# ----------------------------------------------------------------------------

import platform
import sys
from pathlib import Path

VENVS = (".venv", ".venv-lclayout")


class InterpreterError(ValueError):
    """A venv was not made by the build interpreter."""


def venv_version(venv):
    """The Python version that made a venv, from its pyvenv.cfg."""
    config = Path(venv) / "pyvenv.cfg"
    if not config.is_file():
        raise InterpreterError(f"{config} not found")
    for line in config.read_text(errors="replace").splitlines():
        key, _, value = line.partition("=")
        if key.strip() == "version":
            return value.strip()
    raise InterpreterError(f"{config} gives no version")


def check(venvs=VENVS, version=None):
    """Every venv must be made by this interpreter, because lclayout routes a cell another
    way under another Python and the committed LEF would no longer be rebuilt."""
    version = version or platform.python_version()
    for venv in venvs:
        made = venv_version(venv)
        if made != version:
            raise InterpreterError(f"{venv} was made by Python {made}, the build interpreter "
                                   f"{sys.executable} is {version}; remove {venv} and run "
                                   "make again")


def main(argv=None):
    try:
        check(argv if argv else VENVS)
    except InterpreterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
