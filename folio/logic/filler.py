# ----------------------------------------------------------------------------
# filler.py: FILL2, FILL3 and FILL4 row fillers
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from folio.kit import LAYERS, Kit, KitError
from folio.lef import DBU_UM, LefError, Site, write_lef, write_site_lef
from folio.logic.post import rail_labels, row_features
from folio.logic.row import SITE, row

FILLERS  = {"FILL4": 4, "FILL3": 3, "FILL2": 2}     # sites, largest first
PORTS    = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
SITE_LEF = "folio_site.lef"


class FillError(ValueError):
    """A gap or filler that the row cannot take."""


# ----------------------------------------------------------------------------
# site
# ----------------------------------------------------------------------------

def site(template):
    return Site(SITE, template.width, template.height)


# ----------------------------------------------------------------------------
# filler cells
# ----------------------------------------------------------------------------

def sites_of(name):
    if name not in FILLERS:
        raise FillError(f"{name}: not a filler ({', '.join(sorted(FILLERS))})")
    return FILLERS[name]


def draw(layout, name, template):
    """One filler as a new top cell of layout."""
    sites = sites_of(name)
    width = sites * template.width
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(*template.cell_box(sites)))

    # the tap rows too, so that the taps under a rail run unbroken along the row
    for layer, boxes in row_features(template, width, sites).items():
        shapes = cell.shapes(layout.layer(*LAYERS[layer]))
        for box in boxes:
            shapes.insert(box)
    labels = cell.shapes(layout.layer(*LAYERS["Metal1.text"]))
    for text, point in rail_labels(template, width):
        labels.insert(db.Text(text, db.Trans(point)))
    return cell


def write(folder, name, template):
    layout = db.Layout()
    layout.dbu = DBU_UM
    draw(layout, name, template)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# gap filling
# ----------------------------------------------------------------------------

def fill_gap(sites):
    """Fillers for a gap of whole sites, largest first. A filler that would leave a
    single site is passed over, because no cell fits one site.

    A gap of one site stays empty. The NWell and ThickGateOx overhangs of its neighbours
    bridge it, and only the rails and tap rows break there. Empty gaps of two and three
    sites break TGO.e and NW.b, so every wider gap is filled."""
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 0:
        raise FillError(f"a gap of {sites!r} sites is not a whole number of sites")
    smallest = min(FILLERS.values())
    if sites < smallest:
        return []
    names, left = [], sites
    while left:
        name = next(name for name, width in FILLERS.items()
                    if left - width == 0 or left - width >= smallest)
        names.append(name)
        left -= FILLERS[name]
    return names


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.logic.filler",
                                     description="Write filler layouts and, on request, their LEF.")
    parser.add_argument("folder", help="output folder for GDS")
    parser.add_argument("cells", nargs="*", default=sorted(FILLERS))
    parser.add_argument("--lef", help=f"output folder for LEF abstracts and {SITE_LEF}")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root")
    args = parser.parse_intermixed_args(argv)

    try:
        template = row(Kit(args.kit, args.pdk_root))
        for name in args.cells:
            sites_of(name)
        for name in args.cells:
            gds = write(args.folder, name, template)
            print(f"wrote {gds}")
            if args.lef:
                lef = write_lef(gds, name, PORTS, Path(args.lef) / f"{name}.lef",
                                "CORE SPACER", site(template))
                print(f"wrote {lef}")
        if args.lef:
            print(f"wrote {write_site_lef(site(template), Path(args.lef) / SITE_LEF)}")
    except (KitError, FillError, LefError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
