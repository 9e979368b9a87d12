# ----------------------------------------------------------------------------
# area_check.py: AD and PD of each slice against Eqs. 2 and 3
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db

from folio.area.area_model import ModelError, model_slice
from folio.area.area_report import ReportError, percent, stamp
from folio.driver.cells import DRIVERS
from folio.extraction import ExtractionError, locate, read_ext, read_netlist
from folio.kit import Kit, KitError

TOLERANCE = 0.01
PAD = "PAD"


class CheckError(ValueError):
    """The comparison cannot be made."""


@dataclass
class SliceResult:
    name: str
    device: str
    W: float
    fingers: int
    box: list           # placed slice box, um
    area_drawn: float
    area_eq1: float
    area_eq1_islands: float
    ad_model: float
    ad_extracted: float
    pd_model: float
    pd_extracted: float
    devices: list

    @property
    def ad_error(self):
        return self.ad_extracted / self.ad_model - 1

    @property
    def pd_error(self):
        return self.pd_extracted / self.pd_model - 1

    def within(self, tolerance=TOLERANCE):
        return abs(self.ad_error) <= tolerance and abs(self.pd_error) <= tolerance


# ----------------------------------------------------------------------------
# Slices as drawn
# ----------------------------------------------------------------------------

def slice_boxes(gds, cell):
    """Placed boxes of the slice instances in the top cell, in um, by slice name."""
    if not Path(gds).is_file():
        raise CheckError(f"{gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: cannot read ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{gds}: no cell {cell}")
    boxes = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith(f"{cell}__"):
            if name in boxes:
                raise CheckError(f"{gds}: slice {name} is placed twice")
            box = instance.bbox().to_dtype(layout.dbu)
            boxes[name] = (box.left, box.bottom, box.right, box.top)
    return boxes


def inside(box, x, y):
    left, bottom, right, top = box
    return left <= x <= right and bottom <= y <= top


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def pad_side(device, pad=PAD):
    """Area (um2) and perimeter (um) of the device terminal on the pad net."""
    drain, source = device.nets[0] == pad, device.nets[2] == pad
    if drain == source:
        where = "both terminals" if drain else "neither terminal"
        raise CheckError(f"{device.name} has {where} on {pad}")
    if drain:
        return device.params["ad"] * 1e12, device.params["pd"] * 1e6
    return device.params["as"] * 1e12, device.params["ps"] * 1e6


def compare(models, boxes, devices, pad=PAD):
    """One result per slice model. Every device must lie in exactly one slice."""
    members = {model.name: [] for model in models}
    for device in devices:
        found = [model for model in models if inside(boxes[model.name], device.x, device.y)]
        if len(found) != 1:
            where = "no slice" if not found else ", ".join(model.name for model in found)
            raise CheckError(f"{device.name} at ({device.x:.3f}, {device.y:.3f}) um lies in "
                             f"{where}")
        model = found[0]
        if device.model != model.spec.model:
            raise CheckError(f"{device.name} is a {device.model} in the {model.spec.model} "
                             f"slice {model.name}")
        members[model.name].append(device)

    results = []
    for model in models:
        found = members[model.name]
        if len(found) != model.spec.fingers:
            raise CheckError(f"{model.name}: {len(found)} devices in the slice, "
                             f"{model.spec.fingers} fingers drawn")
        sides = [pad_side(device, pad) for device in found]
        left, bottom, right, top = boxes[model.name]
        results.append(SliceResult(
            model.name, model.spec.model, model.spec.W, model.spec.fingers,
            [left, bottom, right, top],
            (right - left) * (top - bottom), model.area, model.area_islands,
            model.ad, sum(area for area, _ in sides),
            model.pd, sum(perimeter for _, perimeter in sides),
            sorted(device.name for device in found)))
    return results


def worst(results):
    """The slice and the figure (AD or PD) with the largest error magnitude."""
    if not results:
        raise CheckError("no slice compared")
    figures = [(abs(getattr(result, f"{kind}_error")), result, kind.upper())
               for result in results for kind in ("ad", "pd")]
    _, result, kind = max(figures, key=lambda figure: figure[0])
    return result, kind


def failures(results, tolerance=TOLERANCE):
    lines = []
    for result in results:
        for kind, equation in (("ad", 2), ("pd", 3)):
            error = getattr(result, f"{kind}_error")
            if abs(error) > tolerance:
                unit = "um2" if kind == "ad" else "um"
                lines.append(f"{result.name}: {kind.upper()} {getattr(result, kind + '_extracted'):.3f} "
                             f"{unit} extracted, {getattr(result, kind + '_model'):.3f} {unit} by "
                             f"Eq. {equation}, {100 * error:+.2f} %, outside {100 * tolerance:g} %")
    return lines


# ----------------------------------------------------------------------------
# Driver cells
# ----------------------------------------------------------------------------

def check_cell(cell, kit, gds, netlist, work):
    """Results of one driver from its GDS, written netlist and Magic work folder."""
    if cell not in DRIVERS:
        raise CheckError(f"{cell}: not a driver cell ({', '.join(sorted(DRIVERS))})")
    work = Path(work)
    written = read_netlist(netlist, cell)
    devices = locate(written, read_netlist(work / "flat.spice"), read_ext(work / "flat.ext"))
    boxes = slice_boxes(gds, cell)
    models = []
    for kind, spec in DRIVERS[cell].items():
        name = f"{cell}__{kind}0"
        if name not in boxes:
            raise CheckError(f"{gds}: slice {name} is not placed")
        models.append(model_slice(name, spec, kit))
    extra = sorted(set(boxes) - {model.name for model in models})
    if extra:
        raise CheckError(f"{gds}: slices {', '.join(extra)} are not in the cell table")
    return compare(models, boxes, devices)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.area_check")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--work", default="build/signoff/folio.extract.{cell}/cells/{cell}")
    parser.add_argument("--out", default="build/area/adpd.json")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root")
    args = parser.parse_args(argv)

    try:
        kit = Kit(args.kit, args.pdk_root)
        cells = {}
        for cell in args.cells:
            paths = {key: getattr(args, key).format(cell=cell) for key in ("gds", "netlist", "work")}
            cells[cell] = {"inputs": paths,
                           "slices": check_cell(cell, kit, paths["gds"], paths["netlist"],
                                                paths["work"])}
        run = stamp({cell: entry["inputs"]["netlist"] for cell, entry in cells.items()})
    except (CheckError, ExtractionError, KitError, ModelError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = [result for cell in cells.values() for result in cell["slices"]]
    for result in results:
        print(f"{result.name:18} AD {result.ad_extracted:8.3f} um2 {percent(result.ad_error):>8}"
              f"   PD {result.pd_extracted:8.3f} um {percent(result.pd_error):>8}")
    slice_, kind = worst(results)
    print(f"worst: {kind} of {slice_.name}, {percent(getattr(slice_, kind.lower() + '_error'))}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    report = {"tolerance": TOLERANCE, "run": run, "cells": {
        cell: {"inputs": entry["inputs"], "slices": [asdict(result) for result in entry["slices"]]}
        for cell, entry in cells.items()}}
    out.write_text(json.dumps(report, indent=2) + "\n")

    lines = failures(results)
    for line in lines:
        print(f"error: {line}", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
