# ----------------------------------------------------------------------------
# __main__.py: build the driver layouts
# ----------------------------------------------------------------------------

import argparse
import sys

from pathlib import Path

from folio.kit import Kit, KitError
from folio.lef import LefError, write_lef
from folio.driver.cells import DRIVERS, pad_cell
from folio.driver.outdrv import BLANKET, PORTS, Driver
from folio.driver.slice import RuleError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.driver")
    parser.add_argument("folder", help="output folder for GDS and G0 requests")
    parser.add_argument("--lef", help="output folder for LEF abstracts")
    parser.add_argument("cells", nargs="*", default=sorted(DRIVERS))
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root")
    args = parser.parse_intermixed_args(argv)

    try:
        kit = Kit(args.kit, args.pdk_root)
        for name in args.cells:
            if name not in DRIVERS:
                raise RuleError(f"{name}: not a driver cell ({', '.join(sorted(DRIVERS))})")
            slices = DRIVERS[name]
            gds = Driver(name, slices["nmos"], slices["pmos"], kit, pad_cell(name)).write(args.folder)
            print(f"wrote {gds}")
            if args.lef:
                lef = Path(args.lef) / f"{name}.lef"
                lef.parent.mkdir(parents=True, exist_ok=True)
                write_lef(gds, name, PORTS, lef, blanket=BLANKET)
                print(f"wrote {lef}")
    except (KitError, RuleError, LefError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
