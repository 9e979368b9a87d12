# ----------------------------------------------------------------------------
# kit.py: reader of process kit facts
# ----------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"

RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
IO_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
IO_SPICE = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
IO_LIBERTY = "libs.ref/sg13g2_io/lib"

# sg13g2_io_slow_1p08V_3p0V_125C.lib: corner, core supply, IO supply, temperature
IO_CORNER = re.compile(r"^sg13g2_io_[a-z]+_(\d+)p(\d+)V_(\d+)p(\d+)V_(m?)(\d+)C\.lib$")

# GDS layer numbers (layer, datatype) of the kit's layer table
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 4),
}


class KitError(Exception):
    """A kit file, key or macro is missing or cannot be read."""


def pdk_root(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set and no PDK root was given")
    return Path(root)


class Kit:
    def __init__(self, name=DEFAULT_KIT, root=None):
        self.name = name
        self.root = pdk_root(root)
        self.path = self.root / name
        if not self.path.is_dir():
            raise KitError(f"kit {name!r} not found under {self.root}")
        self._rules = None
        self._macros = {}

    # ------------------------------------------------------------------------
    # rule table
    # ------------------------------------------------------------------------

    def file(self, relative):
        """Path of a kit file, KitError when it is missing."""
        path = self.path / relative
        if not path.is_file():
            raise KitError(f"kit {self.name!r}: file {path} not found")
        return path

    @property
    def rules(self):
        if self._rules is None:
            path = self.file(RULE_TABLE)
            try:
                table = json.loads(path.read_text())
            except (json.JSONDecodeError, UnicodeDecodeError) as error:
                raise KitError(f"{path}: not a readable rule table ({error})") from None
            if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
                raise KitError(f"{path}: no drc_rules table")
            self._rules = table["drc_rules"]
        return self._rules

    def rule(self, name):
        """Rule value by its deck name, as 'Cnt.a' or 'Cnt_a'."""
        key = name.replace(".", "_")
        if key not in self.rules:
            raise KitError(f"kit {self.name!r}: rule {name} not in {RULE_TABLE}")
        value = self.rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"kit {self.name!r}: rule {name} is not a number ({value!r})")
        return float(value)

    @property
    def grid(self):
        return self.rule("grid")

    # ------------------------------------------------------------------------
    # pad cell abstract
    # ------------------------------------------------------------------------

    def _lef_block(self, lef, keyword, name):
        """Path of a kit LEF and the text between 'KEYWORD name' and 'END name'."""
        path = self.file(lef)
        text = path.read_text(errors="replace")
        block = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                          text, re.S | re.M)
        if not block:
            raise KitError(f"{path}: {keyword.lower()} {name} not found")
        return path, block.group(1)

    def macro_size(self, macro, lef=IO_LEF):
        """(width, height) in um from the SIZE line of a LEF macro."""
        if (macro, lef) in self._macros:
            return self._macros[(macro, lef)]
        path, block = self._lef_block(lef, "MACRO", macro)
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block, re.M)
        if not size:
            raise KitError(f"{path}: macro {macro} has no readable SIZE")
        result = (float(size.group(1)), float(size.group(2)))
        self._macros[(macro, lef)] = result
        return result

    # ------------------------------------------------------------------------
    # routing layers
    # ------------------------------------------------------------------------

    def pitch(self, layer, lef=TECH_LEF):
        """Routing pitch in um of a layer of the kit's technology LEF."""
        path, block = self._lef_block(lef, "LAYER", layer)
        pitch = re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", block, re.M)
        if not pitch:
            raise KitError(f"{path}: layer {layer} has no readable PITCH")
        return float(pitch.group(1))

    def wire_figures(self, lef=TECH_LEF):
        """Routing layers to (width um, ohm/sq, pF/um2, pF/um), and cut vias to ohm,
        from the technology LEF."""
        path = self.file(lef)
        text = path.read_text(errors="replace")
        layers, vias = {}, {}
        for match in re.finditer(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
            name, body = match.groups()
            if not re.search(r"TYPE\s+ROUTING", body):
                continue
            width = re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", body, re.M)
            sheet = re.search(r"RESISTANCE\s+RPERSQ\s+([\d.Ee+-]+)\s*;", body)
            area = re.search(r"CAPACITANCE\s+CPERSQDIST\s+([\d.Ee+-]+)\s*;", body)
            edge = re.search(r"EDGECAPACITANCE\s+([\d.Ee+-]+)\s*;", body)
            if not (width and sheet and area and edge):
                raise KitError(f"{path}: layer {name} lacks WIDTH, RPERSQ, CPERSQDIST or EDGECAPACITANCE")
            layers[name] = tuple(float(m.group(1)) for m in (width, sheet, area, edge))
        for match in re.finditer(r"^Via\s+(\S+)(?:\s+DEFAULT)?\s*$(.*?)^\s*END \1\s*$", text,
                                 re.M | re.S | re.I):
            name, body = match.groups()
            resistance = re.search(r"^\s*RESISTANCE\s+([\d.]+)\s*;", body, re.M)
            if resistance:
                vias[name] = float(resistance.group(1))
        if not layers or not vias:
            raise KitError(f"{path}: no routing layer or no via with a resistance")
        return layers, vias

    # ------------------------------------------------------------------------
    # IO cells
    # ------------------------------------------------------------------------

    def io_liberty(self, vdd, temp):
        """(path, core supply in V) of the kit's sg13g2_io Liberty at an IO supply and
        temperature. The kit tables each IO corner with a 1.2 V and a 1.5 V core family;
        the lower core supply, the 1.2 V family, is taken."""
        folder = self.path / IO_LIBERTY
        if not folder.is_dir():
            raise KitError(f"kit {self.name!r}: folder {folder} not found")
        found = []
        for path in sorted(folder.iterdir()):
            match = IO_CORNER.match(path.name)
            if match is None:
                continue
            core = float(f"{match.group(1)}.{match.group(2)}")
            io = float(f"{match.group(3)}.{match.group(4)}")
            degrees = float(match.group(6)) * (-1 if match.group(5) else 1)
            if abs(io - vdd) < 1e-6 and abs(degrees - temp) < 1e-6:
                found.append((core, path))
        if not found:
            raise KitError(f"kit {self.name!r}: no sg13g2_io Liberty at {vdd:g} V and "
                           f"{temp:g} C in {folder}")
        core, path = min(found)
        return path, core
