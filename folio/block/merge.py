# ----------------------------------------------------------------------------
# merge.py: routed padctl DEF with the cell layouts into one GDS
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from folio.kit import LAYER_MAP, TECH_LEF, Kit, KitError

ROOT  = Path(__file__).resolve().parents[2]
CELLS = ("OUTDRV_S_4MA", "OUTDRV_T_4MA", "OUTDRV_S_16MA", "OUTDRV_T_16MA", "OUTDRV_S_30MA",
         "OUTDRV_T_30MA", "INV_X4", "PREDRV", "PREDRV_X2", "FILL2", "FILL3", "FILL4")


def merge(definition, output, cells=CELLS, gds=ROOT / "build/gds", lef=ROOT / "lef"):
    kit = Kit()
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(kit.file(LAYER_MAP))
    config.lef_files = [str(kit.file(TECH_LEF)), str(lef / "folio_site.lef")] + \
                       [str(lef / f"{cell}.lef") for cell in cells]
    # the cells come from their own GDS, never from the LEF abstracts
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(gds / f"{cell}.gds") for cell in cells]
    for path in config.macro_layout_files:
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} not found, run make gds first")
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(definition), options)
    missing = [cell for cell in cells if layout.cell(cell) is None or layout.cell(cell).is_empty()]
    if missing:
        raise ValueError(f"{', '.join(missing)}: no layout in the merged GDS")
    layout.write(str(output))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.block.merge")
    parser.add_argument("definition", help="routed DEF")
    parser.add_argument("output", help="GDS to write")
    arguments = parser.parse_args(argv)
    try:
        merge(arguments.definition, arguments.output)
    except (KitError, OSError, ValueError, RuntimeError) as error:
        print(f"folio.block.merge: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
