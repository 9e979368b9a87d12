# ----------------------------------------------------------------------------
# sim.py: ngspice decks and measurements of the characteriser
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from folio import ngspice
from folio.characterise.cells import DISABLE_OHMS

# fraction of the swing at which delay and slew are taken, as the kit's sg13g2_io
DELAY_AT = 0.5
SLEW_LOW, SLEW_HIGH = 0.1, 0.9

# the input edge starts here, after the operating point
EDGE_START = 0.2e-9

# a disable delay ends where the output has moved by this fraction of VDD from the level
# it held before the edge; the held copies' outputs are these nets
DISABLE_MOVE = 0.1
OWN_NET = "pad_own"
GATE_NET = "pad_gate"

FIGURE = re.compile(r"^([a-z]\w*)\s*=\s*([-+0-9.eE]+)\b")


class CharacteriseError(Exception):
    """A deck cannot be written, run or read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def ramp_seconds(slew_ns):
    """Length of a straight 0 to 100 % ramp whose 10 to 90 % time is slew_ns."""
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def pwl(start, end, begin, length):
    return f"pwl(0 {start:g} {begin:.6e} {start:g} {begin + length:.6e} {end:g})"


def level(bit, vdd):
    return vdd if bit else 0.0


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(corner, netlist):
    return "\n".join([
        f"* characterisation at {corner.name}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temperature:g}",
        f".param vdd = {corner.vdd:g}",
        f".include {Path(netlist).resolve()}",
        # PREDRV's operating point takes more than 100 iterations
        ".options itl1=400 gminsteps=0 srcsteps=0 method=gear reltol=1e-4",
    ])


def logic_value(function, state):
    """A Liberty function of the inputs in state, 0 or 1."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, dict(state))))


def nodeset(spec, state, vdd):
    """Outputs at their logic levels, as the first guess of the operating point. PREDRV's
    does not converge from all nodes at 0 V within itl1."""
    levels = [f"v({pin.name.lower()})={level(logic_value(pin.function, state), vdd):g}"
              for pin in spec.pins if pin.function and not pin.three_state]
    return [".nodeset " + " ".join(levels)] if levels else []


def instance(spec, ports, name="XDUT", nets=None):
    """The cell instance with its pins on nets of their own names, supplies on vdd_pin
    and vss unless nets maps them elsewhere."""
    nets = dict({"VDD": "vdd_pin", "VSS": "vss"}, **(nets or {}))
    return f"{name} {' '.join(nets.get(port, port.lower()) for port in ports)} {spec.name}"


def input_rises(arc, edge):
    rising_out = edge == "rise"
    if arc.kind == "combinational":
        return rising_out if arc.sense == "positive_unate" else not rising_out
    if arc.kind == "three_state_enable":
        return arc.sense == "positive_unate"
    # disable: PG rises, or NG falls
    return arc.related == "PG"


def timing_deck(spec, ports, arc, edge, corner, netlist):
    """A deck that runs every slew and load of one arc and edge and prints, for each
    point, d_I_J (delay), s_I_J (slew, except on a disable arc) and q_I_J (supply charge)
    in seconds and coulombs."""
    vdd = corner.vdd
    output = arc.output.lower()
    rising_out = edge == "rise"
    rising_in = input_rises(arc, edge)

    lines = [header(corner, netlist), instance(spec, ports),
             f"VDD_SUPPLY vdd_pin 0 {vdd:g}", "VSS_SUPPLY vss 0 0"]
    for name in spec.inputs:
        if name == arc.related:
            continue
        lines.append(f"V{name} {name.lower()} 0 {level(arc.side.get(name, 0), vdd):g}")
    first = level(not rising_in, vdd)
    lines.append(f"V{arc.related} {arc.related.lower()} 0 pwl(0 {first:g} 1 {first:g})")
    initial = {name: arc.side.get(name, 0) for name in spec.inputs}
    initial[arc.related] = int(not rising_in)
    lines += nodeset(spec, initial, vdd)
    lines.append(f"CLOAD {output} 0 1f")
    for other in spec.outputs:
        if other != arc.output:
            # the other output carries the least load of the table, as the sign-off's deck
            lines.append(f"C{other} {other.lower()} 0 {spec.loads[0]}p")
    if arc.kind == "three_state_enable":
        # an enabled output starts at the other rail
        lines.append(f".ic v({output})={0 if rising_out else vdd:g}")
    if arc.kind == "three_state_disable":
        lines.append(f"RHOLD {output} {'vdd_pin' if rising_out else 'vss'} "
                     f"{DISABLE_OHMS:g}")

    lines += [".control", "set num_threads = 1", "optran 1 0 0 0 1u 0"]
    start, end = level(not rising_in, vdd), level(rising_in, vdd)
    for i, slew in enumerate(spec.slews):
        length = ramp_seconds(slew)
        for j, load in enumerate(spec.loads):
            stop = stop_time(spec, arc, length, load)
            step = max(1e-13, min(length / 20, stop / 2000))
            lines.append(f"alter @V{arc.related}[pwl] = "
                         f"[ 0 {start:g} {EDGE_START:.6e} {start:g} "
                         f"{EDGE_START + length:.6e} {end:g} ]")
            lines.append(f"alter CLOAD = {load:g}p")
            lines.append(f"tran {step:.3e} {stop:.4e} 0 {step:.3e}")
            lines += measures(arc, rising_in, rising_out, vdd, i, j, stop)
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stop_time(spec, arc, length, load_pf):
    """Transient length: the edge, then long enough for the slowest output."""
    if arc.kind == "three_state_disable":
        # a 10 % move of a held output takes about 0.12 RC past the turn-off
        settle = 0.3 * DISABLE_OHMS * load_pf * 1e-12 + 5e-9
    elif spec.loads[-1] > 5:
        settle = 5e-9 + load_pf * 1.2e-9
    else:
        settle = 3e-9 + load_pf * 40e-9
    return EDGE_START + length + settle


def measures(arc, rising_in, rising_out, vdd, i, j, stop):
    direction_in = "rise" if rising_in else "fall"
    direction_out = "rise" if rising_out else "fall"
    related, output = arc.related.lower(), arc.output.lower()
    half = vdd * DELAY_AT
    low, high = vdd * SLEW_LOW, vdd * SLEW_HIGH
    first, second = (low, high) if rising_out else (high, low)
    energy = f"meas tran q_{i}_{j} integ i(VDD_SUPPLY) from=0 to={stop:.4e}"
    if arc.kind != "three_state_disable":
        return [
            f"meas tran d_{i}_{j} trig v({related}) val={half:g} {direction_in}=1 "
            f"targ v({output}) val={half:g} {direction_out}=1",
            f"meas tran s_{i}_{j} trig v({output}) val={first:g} {direction_out}=1 "
            f"targ v({output}) val={second:g} {direction_out}=1",
            energy]
    # disable: from the gate at 50 % to a move of the output by DISABLE_MOVE of VDD from
    # the level it held before the edge
    sign = "+" if rising_out else "-"
    return [
        f"meas tran h_{i}_{j} find v({output}) at={EDGE_START:.6e}",
        f"let target = h_{i}_{j} {sign} {DISABLE_MOVE * vdd:g}",
        f"meas tran d_{i}_{j} trig v({related}) val={half:g} {direction_in}=1 "
        f"targ v({output}) val=$&target {direction_out}=1",
        energy]


def turnoff_deck(spec, ports, arc, edge, corner, netlist):
    """The disable transition of one arc at every slew, printed as s_I in seconds: the
    time that the driver's output current takes to fall from 90 % to 10 % of its value
    before the edge, with the output held at the level that the pull leaves. It does
    not depend on the load.

    A pulled copy (RHOLD, no load) gives the held level. The held copy's current also
    carries the gate ramp's displacement through the gate-drain capacitance, so a third
    copy, its output held at the turning-off device's own rail where it carries no
    channel current, gives that displacement to subtract. The current flows into VHOLD
    when the PMOS holds the output high (PG's arc) and out of it when the NMOS holds it
    low, so it falls in the first case and rises towards 0 in the second."""
    vdd = corner.vdd
    output = arc.output.lower()
    rising_out = edge == "rise"
    rising_in = input_rises(arc, edge)
    rail = "vss" if rising_out else "vdd_pin"
    lines = [header(corner, netlist), instance(spec, ports),
             instance(spec, ports, "XOWN", {arc.output: OWN_NET}),
             instance(spec, ports, "XGATE", {arc.output: GATE_NET}),
             f"VDD_SUPPLY vdd_pin 0 {vdd:g}", "VSS_SUPPLY vss 0 0",
             f"RHOLD {output} {'vdd_pin' if rising_out else 'vss'} {DISABLE_OHMS:g}",
             f"VHOLD {OWN_NET} 0 0", f"VGATE {GATE_NET} {rail} 0"]
    for name in spec.inputs:
        if name != arc.related:
            lines.append(f"V{name} {name.lower()} 0 {level(arc.side.get(name, 0), vdd):g}")
    start, end = level(not rising_in, vdd), level(rising_in, vdd)
    lines.append(f"V{arc.related} {arc.related.lower()} 0 pwl(0 {start:g} 1 {start:g})")

    current = "rise" if rising_out else "fall"
    lines += [".control", "set num_threads = 1", "optran 1 0 0 0 1u 0",
              "op", f"let held = v({output})", "alter VHOLD dc = $&held", "destroy all"]
    for i, slew in enumerate(spec.slews):
        length = ramp_seconds(slew)
        stop = EDGE_START + length + 1e-9
        step = max(1e-13, length / 50)
        lines += [f"alter @V{arc.related}[pwl] = [ 0 {start:g} {EDGE_START:.6e} {start:g} "
                  f"{EDGE_START + length:.6e} {end:g} ]",
                  f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                  "let turnoff = i(VHOLD) - i(VGATE)",
                  f"meas tran c_{i} find turnoff at={EDGE_START:.6e}",
                  f"let upper = {1 - SLEW_LOW:g} * c_{i}",
                  f"let lower = {SLEW_LOW:g} * c_{i}",
                  f"meas tran s_{i} trig turnoff val=$&upper {current}=1 "
                  f"targ turnoff val=$&lower {current}=1",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(spec, ports, pin, state, corner, netlist):
    """Charge drawn by a ramp on pin, up and down, with the other inputs in state;
    prints qr and qf in coulombs."""
    vdd = corner.vdd
    lines = [header(corner, netlist), instance(spec, ports),
             f"VDD_SUPPLY vdd_pin 0 {vdd:g}", "VSS_SUPPLY vss 0 0",
             f"V{pin} {pin.lower()} 0 pwl(0 0 1 0)"]
    for name in spec.inputs:
        if name != pin:
            lines.append(f"V{name} {name.lower()} 0 {level(state.get(name, 0), vdd):g}")
    lines += nodeset(spec, dict(state, **{pin: 0}), vdd)
    lines += [".control", "set num_threads = 1", "optran 1 0 0 0 1u 0"]
    for tag, (start, end) in (("qr", (0, vdd)), ("qf", (vdd, 0))):
        lines.append(f"alter @V{pin}[pwl] = [ 0 {start:g} 1e-9 {start:g} 2e-9 {end:g} ]")
        lines.append("tran 10p 12n 0 10p")
        lines.append(f"meas tran {tag} integ i(V{pin}) from=0.5n to=12n")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pad_capacitance_deck(spec, ports, corner, netlist):
    """Charge drawn by PAD of an off driver from a ramp forced on it, up and down;
    prints qr and qf in coulombs."""
    vdd = corner.vdd
    lines = [header(corner, netlist), instance(spec, ports),
             f"VDD_SUPPLY vdd_pin 0 {vdd:g}", "VSS_SUPPLY vss 0 0",
             f"VPG pg 0 {vdd:g}", "VNG ng 0 0", "VPAD pad 0 pwl(0 0 1 0)",
             ".control", "set num_threads = 1", "optran 1 0 0 0 1u 0"]
    for tag, (start, end) in (("qr", (0, vdd)), ("qf", (vdd, 0))):
        lines += [f"alter @VPAD[pwl] = [ 0 {start:g} 1e-9 {start:g} 3e-9 {end:g} ]",
                  "tran 10p 14n 0 10p", f"meas tran {tag} integ i(VPAD) from=0.5n to=14n",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(spec, ports, state, corner, netlist):
    """Supply current in one state; prints leak in amperes."""
    vdd = corner.vdd
    lines = [header(corner, netlist), instance(spec, ports),
             f"VDD_SUPPLY vdd_pin 0 {vdd:g}", "VSS_SUPPLY vss 0 0"]
    for name in spec.inputs:
        lines.append(f"V{name} {name.lower()} 0 {level(state.get(name, 0), vdd):g}")
    lines += nodeset(spec, state, vdd)
    lines += [".control", "set num_threads = 1", "optran 1 0 0 0 1u 0", "op",
              "let leak = -i(VDD_SUPPLY)", "print leak", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs and logs
# ----------------------------------------------------------------------------

def figures(text, names):
    """The named figures of a log; a missing or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"log line {line.strip()!r} holds no number") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"log line {line.strip()!r} holds no finite number")
            found[match.group(1)] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise CharacteriseError(f"ngspice printed no {', '.join(missing[:5])}"
                                + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return found


def run(kit, text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return ngspice.run(kit, deck, folder)
