# ----------------------------------------------------------------------------
# area_model.py: finger-type slice area and drain model
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

from folio.driver.slice import island_sizes, Rules, um

PARM_LIB   = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
CORNER_LIB = "libs.tech/ngspice/models/cornerMOShv.lib"

MODEL_CARDS = {"nmos": "sg13g2_hv_nmos_psp", "pmos": "sg13g2_hv_pmos_psp"}
JUNCTION    = ("cjorbot", "cjorsti", "cjorgat")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")
SCALED = re.compile(rf"^'\s*({NUMBER})\s*\*\s*(\w+)\s*'$")


class ModelError(ValueError):
    """A kit model file cannot be read, or a slice cannot be modelled."""


# ----------------------------------------------------------------------------
# Equations, lengths in um
# ----------------------------------------------------------------------------

def contact(kit):
    """Contact width c in um, Cnt.a of the kit."""
    return kit.rule("Cnt.a")


def slice_area(spec, c):
    """Eq. 1: slice area with double guard rings, um2."""
    return ((spec.d + spec.L + spec.S + c) * spec.fingers + 2 * spec.G1) * \
        (spec.w + 2 * (spec.G0 + spec.G1))


def drain_area(spec, c):
    """Eq. 2: drain diffusion area AD, um2."""
    return spec.W * (spec.d + c / 2)


def drain_perimeter(spec, c):
    """Eq. 3: drain perimeter PD with the gate edges, um."""
    return spec.W + 2 * spec.fingers * (spec.d + c / 2)


def drain_capacitance_terms(spec, c, junction):
    """Bottom, STI-edge and gate-edge terms of Eq. 4 at 0 V, F."""
    area = drain_area(spec, c) * 1e-12
    sidewall = (drain_perimeter(spec, c) - spec.W) * 1e-6
    return junction.bottom * area, junction.sidewall * sidewall, junction.gate * spec.W * 1e-6


def drain_capacitance(spec, c, junction):
    """Eq. 4: drain junction capacitance CD at 0 V, F."""
    return sum(drain_capacitance_terms(spec, c, junction))


def island_width(spec, kit):
    """Row width the tap islands add to Eq. 1, um.

    Each island replaces a shared source (2 S + c) by two source strips and the island."""
    if not spec.group:
        return 0.0
    strip, island, _ = (um(value) for value in island_sizes(spec.device, Rules(kit)))
    islands = spec.fingers // spec.group - 1
    return islands * (2 * strip + island - (2 * spec.S + contact(kit)))


def slice_area_with_islands(spec, kit):
    """Eq. 1 with the island row width added, um2."""
    c = contact(kit)
    row = (spec.d + spec.L + spec.S + c) * spec.fingers + island_width(spec, kit)
    return (row + 2 * spec.G1) * (spec.w + 2 * (spec.G0 + spec.G1))


# ----------------------------------------------------------------------------
# Junction parameters
# ----------------------------------------------------------------------------

@dataclass
class Junction:
    """JUNCAP2 zero-bias capacitances of one device at one corner."""
    device: str
    corner: str
    bottom: float       # cjorbot, F/m2
    sidewall: float     # cjorsti, F/m
    gate: float         # cjorgat, F/m
    factors: dict       # corner factor of each, by parameter name
    trj: float          # reference temperature of the junction, degC


def corner_parameters(kit, corner):
    """The .param values of one section of the hv corner library."""
    path = kit.file(CORNER_LIB)
    section, values = None, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            section = words[1]
        elif keyword == ".endl":
            if section == corner:
                return values
            section = None
        elif section == corner and keyword == ".param":
            match = re.fullmatch(rf"\s*\.param\s+(\w+)\s*=\s*({NUMBER})\s*", line, re.I)
            if not match:
                raise ModelError(f"{path}:{number}: cannot read {line.strip()!r}")
            values[match.group(1)] = float(match.group(2))
    raise ModelError(f"{path}: no complete section {corner!r}")


def model_card(kit, name):
    """Parameter texts of one .model card of the hv parameter library."""
    path = kit.file(PARM_LIB)
    lines = path.read_text(errors="replace").splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".model" and words[1] == name:
            break
    else:
        raise ModelError(f"{path}: model {name} not found")

    text = [" ".join(lines[start].split()[3:])]
    for line in lines[start + 1:]:
        if line.startswith("+"):
            text.append(line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            break
    return {key.lower(): value for key, value in ASSIGNMENT.findall(" ".join(text))}


def junction(kit, device, corner="mos_tt"):
    """JUNCAP2 parameters of the hv device, times the corner factor."""
    if device not in MODEL_CARDS:
        raise ModelError(f"device {device!r}: expected one of {', '.join(MODEL_CARDS)}")
    name = MODEL_CARDS[device]
    card = model_card(kit, name)

    # Eq. 4 splits PD as the model does with swjuncap = 3: STI edge PD - W, gate edge W
    if card.get("swjuncap") is None or not re.fullmatch(NUMBER, card["swjuncap"]) \
            or float(card["swjuncap"]) != 3:
        raise ModelError(f"{PARM_LIB}: model {name} has swjuncap = {card.get('swjuncap')}, "
                         "Eq. 4 is read for 3")
    corners = corner_parameters(kit, corner)
    values, factors = {}, {}
    for key in JUNCTION + ("trj",):
        if key not in card:
            raise ModelError(f"{PARM_LIB}: model {name} has no {key}")
        text = card[key]
        if re.fullmatch(NUMBER, text):
            values[key] = float(text)
            continue
        match = SCALED.match(text)
        if not match:
            raise ModelError(f"{PARM_LIB}: {name} {key} = {text} is not a number or "
                             "'number*factor'")
        factor = match.group(2)
        if factor not in corners:
            raise ModelError(f"{CORNER_LIB}: section {corner} has no {factor}")
        factors[key] = (factor, corners[factor])
        values[key] = float(match.group(1)) * corners[factor]
    return Junction(device, corner, values["cjorbot"], values["cjorsti"], values["cjorgat"],
                    factors, values["trj"])


# ----------------------------------------------------------------------------
# Slice model
# ----------------------------------------------------------------------------

@dataclass
class SliceModel:
    name: str
    spec: object
    c: float
    area: float
    area_islands: float
    ad: float
    pd: float


def model_slice(name, spec, kit):
    c = contact(kit)
    return SliceModel(name, spec, c, slice_area(spec, c), slice_area_with_islands(spec, kit),
                      drain_area(spec, c), drain_perimeter(spec, c))
