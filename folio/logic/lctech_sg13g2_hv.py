# ----------------------------------------------------------------------------
# lctech_sg13g2_hv.py: lclayout technology for SG13G2 thick-oxide cells
# ----------------------------------------------------------------------------

# lclayout loads this file by path, so folio must be on PYTHONPATH.

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from folio.kit import LAYERS, Kit
from folio.logic.row import row

_kit = Kit()
_row = row(_kit)


def _rule(name):
    return int(round(_kit.rule(name) * 1000))


def _pair(first, second):
    return tuple(sorted((first, second)))


db_unit = 1e-9

# ----------------------------------------------------------------------------
# Output layers
# ----------------------------------------------------------------------------

# lclayout's P+ marks (P diffusion, P tap) go to a scratch layer that the pass after
# lclayout turns into pSD bands and then deletes. NWell is redrawn by that pass too.
SCRATCH_PSD = (14, 250)

output_map = {
    l_ndiffusion:    LAYERS["Activ"],
    l_pdiffusion:    [LAYERS["Activ"], SCRATCH_PSD],
    l_nplus:         LAYERS["Activ"],
    l_pplus:         [LAYERS["Activ"], SCRATCH_PSD],
    l_poly:          LAYERS["GatPoly"],
    l_ndiff_contact: LAYERS["Cont"],
    l_pdiff_contact: LAYERS["Cont"],
    l_poly_contact:  LAYERS["Cont"],
    l_metal1:        LAYERS["Metal1"],
    l_metal1_label:  LAYERS["Metal1.text"],
    l_metal1_pin:    LAYERS["Metal1.pin"],
    l_via1:          LAYERS["Via1"],
    l_metal2:        LAYERS["Metal2"],
    l_metal2_label:  LAYERS["Metal2.text"],
    l_metal2_pin:    LAYERS["Metal2.pin"],
    l_abutment_box:  LAYERS["prBoundary"],
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# ----------------------------------------------------------------------------
# Cell grid
# ----------------------------------------------------------------------------

transistor_channel_width_sizing = 1

# two sites per gate column: a 0.45 um gate with a contact on each side needs 0.83 um
unit_cell_width = 2 * _row.width
unit_cell_height = _row.height

routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = _row.pitch
grid_offset_x = routing_grid_pitch_x
grid_offset_y = _row.tracks[0]
grid_ys = list(_row.tracks)

transistor_offset_y = _row.transistor_offset
power_rail_width = _row.rail
power_layer = [l_metal1]
pin_layer = l_metal2

gate_length_nmos = _rule("Gat.a3")
gate_length_pmos = _rule("Gat.a4")
gate_extension = _rule("Gat.c")

minimum_gate_width_nfet = _rule("Act.a")
minimum_gate_width_pfet = _rule("Act.a")
minimum_pin_width = _rule("Mn.a")

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'v',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

connectable_layers = {l_nwell}
orientation_change_penalty = 100

weights_horizontal = {l_poly: 20, l_metal1: 10, l_metal2: 5}
weights_vertical = {l_poly: 20, l_metal1: 10, l_metal2: 5}

via_weights = {
    _pair(l_metal1, l_ndiffusion): 500,
    _pair(l_metal1, l_pdiffusion): 500,
    _pair(l_metal1, l_pplus): 1,
    _pair(l_metal1, l_nplus): 1,
    _pair(l_metal1, l_poly): 500,
    _pair(l_metal1, l_metal2): 400,
}

multi_via = {
    _pair(l_metal1, l_poly): 0,
    _pair(l_metal1, l_metal2): 0,
}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

via_size = {
    l_ndiff_contact: _rule("Cnt.a"),
    l_pdiff_contact: _rule("Cnt.a"),
    l_poly_contact:  _rule("Cnt.a"),
    l_via1:          _rule("V1.a"),
}

# N and P diffusion sit on either side of the NWell edge, each at its thick-oxide rule
_n_to_p = _rule("NW.d1") + _rule("NW.c1")

min_spacing = {
    _pair(l_ndiffusion, l_ndiffusion): _rule("Act.b"),
    _pair(l_pdiffusion, l_pdiffusion): _rule("Act.b"),
    _pair(l_ndiffusion, l_pdiffusion): _n_to_p,
    _pair(l_nwell, l_nwell): _rule("NW.b"),
    _pair(l_nwell, l_pwell): 0,
    _pair(l_nwell, l_ndiffusion): _rule("NW.d1"),
    _pair(l_poly, l_poly): _rule("Gat.b"),
    _pair(l_poly, l_ndiffusion): _rule("Gat.d"),
    _pair(l_poly, l_pdiffusion): _rule("Gat.d"),
    _pair(l_poly, l_ndiff_contact): _rule("Cnt.f"),
    _pair(l_poly, l_pdiff_contact): _rule("Cnt.f"),
    _pair(l_poly_contact, l_ndiffusion): _rule("Cnt.e"),
    _pair(l_poly_contact, l_pdiffusion): _rule("Cnt.e"),
    _pair(l_ndiff_contact, l_ndiff_contact): _rule("Cnt.b"),
    _pair(l_pdiff_contact, l_pdiff_contact): _rule("Cnt.b"),
    _pair(l_poly_contact, l_poly_contact): _rule("Cnt.b"),
    _pair(l_ndiff_contact, l_poly_contact): _rule("Cnt.b"),
    _pair(l_pdiff_contact, l_poly_contact): _rule("Cnt.b"),
    _pair(l_metal1, l_metal1): _rule("M1.b"),
    _pair(l_via1, l_via1): _rule("V1.b"),
    _pair(l_metal2, l_metal2): _rule("Mn.b"),
}

# lclayout keeps these spaces between different nets only. Within one net the pass after
# it fills Metal1 and Metal2 gaps and notches (M1.b, Mn.b) and drops a Via1 within V1.b of
# another on the same metal. Contacts of one net met Cnt.b in every layout built so far,
# and Metal3 is not routed, so V2.b does not arise.

# lclayout looks some pairs up in one order only, so both orders are given
min_spacing.update({(second, first): value for (first, second), value in list(min_spacing.items())})

minimum_width = {
    l_ndiffusion: _rule("Act.a"),
    l_pdiffusion: _rule("Act.a"),
    l_poly: _rule("Gat.a"),
    l_metal1: _rule("M1.a"),
    l_metal2: _rule("Mn.a"),
}


# lclayout's own well taps are turned off by an enclosure larger than the cell, because
# the pass after lclayout draws tap rows under the rails
_no_taps = 2 * _row.height

# Metal1 pads around a lone contact or Via1 are made square and of at least M1.d
def _pad_enclosure(cut, floor):
    side = -(-int(round(_kit.rule("M1.d") ** 0.5 * 1000)) // _rule("grid")) * _rule("grid")
    return max(floor, -(-(side - cut) // (2 * _rule("grid"))) * _rule("grid"))


_m1_contact = _pad_enclosure(_rule("Cnt.a"), _rule("M1.c1"))
_m1_via = _pad_enclosure(_rule("V1.a"), _rule("V1.c1"))

# Wires are as wide as the pads on them. lclayout keeps wires apart by their width but
# does not see its square via pads, so a narrower wire let pads of two nets come within
# M1.b and Mn.b of each other.
wire_width = {
    l_poly: _rule("Cnt.a") + 2 * _rule("Cnt.d"),
    l_metal1: _rule("V1.a") + 2 * _m1_via,
    l_metal2: _rule("V1.a") + 2 * _rule("Vn.c1"),
}
wire_width_horizontal = dict(wire_width)

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): _rule("Cnt.c"),
    (l_pdiffusion, l_pdiff_contact): _rule("Cnt.c"),
    (l_nplus, l_ndiff_contact): _rule("Cnt.c"),
    (l_pplus, l_pdiff_contact): _rule("Cnt.c"),
    (l_nwell, l_nplus): _no_taps,
    (l_pwell, l_pplus): _no_taps,
    (l_poly, l_poly_contact): _rule("Cnt.d"),
    (l_metal1, l_ndiff_contact): _m1_contact,
    (l_metal1, l_pdiff_contact): _m1_contact,
    (l_metal1, l_poly_contact): _m1_contact,
    (l_metal1, l_via1): _m1_via,
    (l_metal2, l_via1): _rule("Vn.c1"),
    (l_nwell, l_pdiffusion): _rule("NW.c1"),
    (l_pwell, l_ndiffusion): 0,
}

minimum_notch = {
    l_ndiffusion: _rule("Act.b"),
    l_pdiffusion: _rule("Act.b"),
    l_poly: _rule("Gat.b"),
    l_metal1: _rule("M1.b"),
    l_metal2: _rule("Mn.b"),
    l_nwell: _rule("NW.b"),
}

# M1.d is met by the pad enclosures above and Mn.d by the pass after lclayout.
# lclayout's own z3 fix of them returned UNSAT on every cell tried, and a failed fix
# still writes a GDS.
min_area = {}
