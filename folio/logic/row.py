# ----------------------------------------------------------------------------
# row.py: FolioHvSite row template for logic cells and fillers
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from folio.kit import Kit

SITE        = "FolioHvSite"
SITE_PITCH  = "Metal2"  # the site is one pitch of this layer wide
SITE_HEIGHT = 7560      # nm
TRACKS      = 18        # horizontal routing tracks, two of them inside the rails


def _nm(value):
    return int(round(value * 1000))


def _grid_up(value, grid):
    return -(-value // grid) * grid


@dataclass
class Row:
    """Row template in nm. y runs from the VSS edge (0) to the VDD edge (height)."""
    width: int          # site width
    height: int
    grid: int
    rail: int           # rail width, Metal1, centred on the top and bottom edge
    tracks: list        # y of the horizontal routing tracks
    pitch: int          # their pitch
    tap_half: int       # half height of the tap Activ centred on each edge
    edge: int           # diffusion, taps included, to the left and right cell edge
    well_overhang: int  # NWell beyond the left and right cell edge, around the full-width ntap
    transistor_offset: int      # Activ edge to the cell edge, both rows
    well_bottom: int    # NWell and the PMOS half start here
    well_top: int       # NWell above the VDD edge
    psd_low: tuple      # pSD band over the ptap, (bottom, top)
    psd_high: tuple     # pSD band over the PMOS row
    psd_overhang: int   # ptap pSD band beyond the left and right edge
    tgo_margin: int     # ThickGateOx beyond the top and bottom edge
    tgo_overhang: int   # and beyond the left and right edge, around the full-width taps
    nmos_max: int       # largest finger width that fits each row
    pmos_max: int
    contact: int        # tap contact size
    contact_enclosure: int
    psd_space: int      # pSD band to N diffusion
    metal_area: dict    # minimum area and space of Metal1 and Metal2, nm2 and nm
    via_space: int      # Via1 to Via1

    def cell_box(self, sites):
        return (0, 0, sites * self.width, self.height)


def row(kit=None):
    """The row template from the kit's rule values."""
    kit = kit or Kit()
    rule = {name: _nm(kit.rule(name)) for name in (
        "grid", "Cnt.a", "Cnt.c", "Cnt.d", "Cnt.g2", "pSD.c", "pSD.c1", "pSD.d", "pSD.i1",
        "pSD.j1", "NW.c1", "NW.d1", "NW.e1", "TGO.a", "M1.b", "Mn.b", "V1.a", "V1.b", "Vn.c1", "Gat.b")}
    area = {name: int(round(kit.rule(name) * 1e6)) for name in ("M1.d", "Mn.d")}
    grid = rule["grid"]
    width = _nm(kit.pitch(SITE_PITCH))

    # The edge tracks lie inside the rails and keep a Metal2 pad on them Mn.b/2 inside
    # the cell, so that it clears the pad of the flipped row across the rail. The pitch
    # is the largest in steps of two grids that allows this with all tracks.
    pad = rule["V1.a"] + 2 * rule["Vn.c1"]
    edge_track = rule["Mn.b"] // 2 + pad // 2
    pitch = (SITE_HEIGHT - 2 * edge_track) // (TRACKS - 1) // (2 * grid) * (2 * grid)
    first = (SITE_HEIGHT - (TRACKS - 1) * pitch) // 2
    rail = 2 * (first + grid)

    # lclayout may put an NMOS and a PMOS gate contact of one column on the two middle
    # tracks, and it does not keep their poly heads apart, so those two tracks stand
    # Gat.b plus a head apart
    middle = SITE_HEIGHT // 2
    tracks = [first + index * pitch for index in range(TRACKS)]
    head = rule["Cnt.a"] + 2 * rule["Cnt.d"]
    half = max(pitch, head + rule["Gat.b"]) // 2
    half = -(-half // grid) * grid
    tracks = [middle - half if y == middle - pitch // 2 else
              middle + half if y == middle + pitch // 2 else y for y in tracks]

    # tap Activ strips straddle the rail edges, with one contact row on the edge
    tap_half = _grid_up((rule["Cnt.a"] + 2 * rule["Cnt.c"]) // 2, grid)
    psd_tap = max(tap_half + rule["pSD.c1"], rule["Cnt.a"] // 2 + rule["Cnt.g2"])

    # NMOS clears the ptap pSD by pSD.j1, PMOS pSD clears the ntap by pSD.d
    nmos_offset = psd_tap + rule["pSD.j1"]
    pmos_offset = tap_half + rule["pSD.d"] + max(rule["pSD.c"], rule["pSD.i1"])
    offset = _grid_up(max(nmos_offset, pmos_offset), grid)

    # the first contact row of each transistor sits on a routing track, so that a Via1
    # above it is a whole track from the next one
    contact_centre = rule["Cnt.c"] + rule["Cnt.a"] // 2
    track = -(-(offset + contact_centre - first) // pitch)
    offset = first + track * pitch - contact_centre

    # lclayout puts the first diffusion this far inside the cell edge
    edge = (2 * width - rule["Cnt.a"] - 2 * rule["Cnt.c"]) // 2

    well_bottom = middle
    nmos_top = well_bottom - rule["NW.d1"]
    pmos_bottom = well_bottom + rule["NW.c1"]
    psd_margin = max(rule["pSD.c"], rule["pSD.i1"])

    return Row(width=width, height=SITE_HEIGHT, grid=grid, rail=rail, tracks=tracks, pitch=pitch,
               tap_half=tap_half,
               edge=edge,
               well_overhang=rule["NW.e1"],
               transistor_offset=offset,
               well_bottom=well_bottom,
               well_top=SITE_HEIGHT + tap_half + rule["NW.e1"],
               psd_low=(-psd_tap, psd_tap),
               psd_high=(pmos_bottom - psd_margin, SITE_HEIGHT - offset + psd_margin),
               psd_overhang=rule["pSD.c1"],
               tgo_margin=tap_half + rule["TGO.a"],
               tgo_overhang=rule["TGO.a"],
               nmos_max=nmos_top - offset,
               pmos_max=SITE_HEIGHT - offset - pmos_bottom,
               contact=rule["Cnt.a"],
               contact_enclosure=rule["Cnt.c"],
               psd_space=rule["pSD.d"],
               metal_area={"Metal1": (area["M1.d"], rule["M1.b"]),
                           "Metal2": (area["Mn.d"], rule["Mn.b"])},
               via_space=rule["V1.b"])
