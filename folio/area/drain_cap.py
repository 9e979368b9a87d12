# ----------------------------------------------------------------------------
# drain_cap.py: Eq. 4 against the AC drain capacitance
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from folio import ngspice
from folio.area.area_model import ModelError, contact, drain_capacitance_terms, junction
from folio.area.area_report import ReportError, percent, stamp
from folio.driver.cells import DRIVERS
from folio.extraction import ExtractionError, read_netlist
from folio.kit import Kit, KitError
from folio.ngspice import SpiceError

ROOT   = Path(__file__).resolve().parents[2]
DECK   = ROOT / "benches/drain_cap.sp"
LIMITS = ROOT / "signoff/folio.limits.toml"

LIMIT  = 0.05
PAD    = "PAD"
PORTS  = ["PG", "NG", "PAD", "VDD", "VSS"]
FIGURE = re.compile(r"^(c_ext|c_noj)\s*=\s*(\S+)\s*$")


class DrainCapError(ValueError):
    """The bench cannot be set up, run or read."""


@dataclass
class Measurement:
    cell: str
    device: str
    corner: str
    temperature: float
    vdd: float
    pad_bias: float
    eq4_bottom: float       # F, the three terms of Eq. 4
    eq4_sidewall: float
    eq4_gate: float
    extracted: float        # PAD capacitance as extracted
    removed: float          # with AD = PD = 0 on the PAD side
    sidewall_doubled: float # as extracted, cjorsti factor doubled
    gate_doubled: float     # as extracted, cjorgat factor doubled
    wiring: float           # netlist capacitance on PAD

    @property
    def eq4(self):
        return self.eq4_bottom + self.eq4_sidewall + self.eq4_gate

    @property
    def sidewall(self):
        return self.sidewall_doubled - self.extracted

    @property
    def bottom(self):
        return self.extracted - self.removed - self.sidewall

    @property
    def gate(self):
        return self.gate_doubled - self.extracted

    @property
    def junction(self):
        return self.bottom + self.sidewall + self.gate

    @property
    def rest(self):
        return self.extracted - self.junction

    @property
    def error(self):
        return self.junction / self.eq4 - 1

    def errors(self):
        """Error of the junction and of each term against Eq. 4."""
        return {"junction": self.error,
                "bottom": self.bottom / self.eq4_bottom - 1,
                "STI edge": self.sidewall / self.eq4_sidewall - 1,
                "gate edge": self.gate / self.eq4_gate - 1}


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner_setting(name, limits=LIMITS):
    """(process, vdd) of a corner of the specification's limits."""
    path = Path(limits)
    if not path.is_file():
        raise DrainCapError(f"{path} not found")
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise DrainCapError(f"{path}: {error}") from None
    for corner in corners:
        if corner.get("name") == name:
            try:
                return str(corner["process"]), float(corner["vdd"])
            except (KeyError, TypeError, ValueError):
                raise DrainCapError(f"{path}: corner {name} has no readable process "
                                    "and vdd") from None
    raise DrainCapError(f"{path}: no corner {name}")


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def device_line(device):
    params = " ".join(f"{key}={value!r}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in device.params.items())
    return f"{device.name} {' '.join(device.nets)} {device.model} {params}"


def subcircuit(name, netlist, devices):
    lines = [f".subckt {name} {' '.join(netlist.ports)}"]
    lines += [device_line(device) for device in devices]
    lines += [f"{label} {first} {second} {value!r}"
              for label, first, second, value in netlist.capacitors]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def without_junction(netlist, model, pad=PAD):
    """Devices with the PAD-side area and perimeter of every model device set to 0.

    A device with PAD on its source is turned round first, because the kit's subcircuit
    replaces a zero source area by its own default geometry."""
    devices, removed = [], 0
    for device in netlist.devices:
        if device.model != model or pad not in (device.nets[0], device.nets[2]):
            devices.append(device)
            continue
        drain, gate, source, bulk = device.nets
        params = dict(device.params)
        if source == pad:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        if drain == source:
            raise DrainCapError(f"{device.name} has PAD on both terminals")
        if params["as"] <= 0:
            raise DrainCapError(f"{device.name} has no area on its {source} terminal")
        params["ad"] = params["pd"] = 0.0
        devices.append(type(device)(device.name, [drain, gate, source, bulk], device.model,
                                    params))
        removed += 1
    if not removed:
        raise DrainCapError(f"no {model} device on {pad}")
    return devices


def pad_wiring(netlist, pad=PAD):
    return sum(value for _, first, second, value in netlist.capacitors if pad in (first, second))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def write_setup(run_dir, process, temperature, vdd, pad_bias, factor=None):
    lines = ["* written by folio.drain_cap",
             f".lib cornerMOShv.lib mos_{process}",
             f".temp {temperature:g}",
             f".param vdd = {vdd:g}",
             f".param vpad = {pad_bias:g}"]
    if factor is not None:
        lines.append(f".param {factor[0]} = {factor[1]!r}")
    (run_dir / "setup.spice").write_text("\n".join(lines) + "\n")


def parse_log(text):
    """(c_ext, c_noj) in F from the deck's print line."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DrainCapError(f"log line {line.strip()!r} holds no number") from None
    missing = [name for name in ("c_ext", "c_noj") if name not in values]
    if missing:
        raise DrainCapError(f"ngspice printed no {', '.join(missing)}")
    return values["c_ext"], values["c_noj"]


def measure(kit, cell, spec, netlist, run_dir, corner="tt", deck=DECK, limits=LIMITS):
    """Eq. 4 and the simulated junction of one slice of a cell."""
    kind = spec.device
    if netlist.ports != PORTS:
        raise DrainCapError(f"{netlist.name}: ports {' '.join(netlist.ports)}, "
                            f"the deck expects {' '.join(PORTS)}")
    process, vdd = corner_setting(corner, limits)
    parameters = junction(kit, kind, f"mos_{process}")
    pad_bias = 0.0 if kind == "nmos" else vdd

    cells = "\n\n".join(["* written by folio.drain_cap from the extracted netlist",
                         subcircuit("DUT_EXT", netlist, netlist.devices),
                         subcircuit("DUT_NOJ", netlist, without_junction(netlist, spec.model))])
    runs = [("base", None)]
    for key, run in (("cjorsti", "sidewall"), ("cjorgat", "gate")):
        if key not in parameters.factors:
            raise DrainCapError(f"the {kind} {key} has no corner factor to double")
        name, value = parameters.factors[key]
        runs.append((run, (name, 2 * value)))

    figures = []
    for run, factor in runs:
        folder = Path(run_dir) / f"{cell}_{kind}_{run}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(cells + "\n")
        write_setup(folder, process, parameters.trj, vdd, pad_bias, factor)
        figures.append(parse_log(ngspice.run(kit, deck, folder)))
    (extracted, removed), (sidewall_doubled, _), (gate_doubled, _) = figures

    terms = drain_capacitance_terms(spec, contact(kit), parameters)
    return Measurement(cell, spec.model, corner, parameters.trj, vdd, pad_bias, *terms,
                       extracted, removed, sidewall_doubled, gate_doubled, pad_wiring(netlist))


def failures(measurements, limit=LIMIT):
    """A line for the junction and for each term of Eq. 4 outside the limit."""
    lines = []
    for item in measurements:
        for part, error in item.errors().items():
            if abs(error) > limit:
                lines.append(f"{item.cell} {item.device}: {part} {percent(error)} against Eq. 4, "
                             f"outside {100 * limit:g} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.drain_cap")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--run-dir", default="build/area/drain_cap")
    parser.add_argument("--out", default="build/area/drain_cap.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root")
    args = parser.parse_args(argv)

    try:
        kit = Kit(args.kit, args.pdk_root)
        measurements, netlists = [], {}
        for cell in args.cells:
            if cell not in DRIVERS:
                raise DrainCapError(f"{cell}: not a driver cell ({', '.join(sorted(DRIVERS))})")
            netlists[cell] = args.netlist.format(cell=cell)
            netlist = read_netlist(netlists[cell], cell)
            for spec in DRIVERS[cell].values():
                measurements.append(measure(kit, cell, spec, netlist, args.run_dir, args.corner))
        run = stamp(netlists)
    except (DrainCapError, ExtractionError, KitError, ModelError, ReportError,
            SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for item in measurements:
        errors = "   ".join(f"{part} {percent(error):>8}" for part, error in item.errors().items())
        print(f"{item.cell:9} {item.device:13} Eq. 4 {item.eq4 * 1e15:8.3f} fF   simulated "
              f"{item.junction * 1e15:8.3f} fF   {errors}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"limit": LIMIT, "deck": str(DECK.relative_to(ROOT)), "run": run,
                               "measurements": [dict(asdict(item), junction=item.junction,
                                                     eq4=item.eq4, bottom=item.bottom,
                                                     sidewall=item.sidewall, gate=item.gate,
                                                     rest=item.rest, errors=item.errors(),
                                                     error=item.error)
                                                for item in measurements]}, indent=2) + "\n")
    lines = failures(measurements)
    for line in lines:
        print(f"error: {line}", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
