# ----------------------------------------------------------------------------
# placement.py: rows of a placed block, filled, with no one-site gap and no row
# inside a driver's halo
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from folio.block.deffile import DefError

ROW_CLASSES = ("CORE", "CORE SPACER")

# Least empty gap between two row cells. Their NWell overhangs the outline by 0.62 um
# on each side, and NW.b needs 0.62 um between the wells: 4 sites leave 0.68 um, 3
# sites 0.20 um. ThickGateOx (0.27 um overhang, TGO.e 0.86 um) needs 3 sites.
EMPTY_GAP_SITES = 4


@dataclass(frozen=True)
class Gap:
    row: str
    site: int
    length: int
    blocked: bool


@dataclass
class Rows:
    """Occupancy of the rows: sites by row cells, gaps, and what is wrong."""
    row_sites: int
    blocked_sites: int
    cell_sites: int
    filler_sites: int
    cells: int
    fillers: int
    gaps: list
    problems: list

    @property
    def utilisation(self):
        """Row cell sites (fillers left out) over the row sites outside blockages."""
        free = self.row_sites - self.blocked_sites
        return self.cell_sites / free if free else 0.0


def _box_of(component, sizes, units):
    _, width, height = sizes[component.master]
    w, h = round(width * units), round(height * units)
    if component.orient in ("N", "S", "FN", "FS"):
        return (component.x, component.y, component.x + w, component.y + h)
    raise DefError(f"component {component.name}: orientation {component.orient} not read")


def _overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def check_rows(design, sizes, halo, fillers=("FILL2", "FILL3", "FILL4")):
    """Occupancy of every row, and the problems: a cell off a row or off the site
    grid, two cells on one site, a gap of one site, a gap that no placement blockage
    holds, an empty gap between cells narrower than EMPTY_GAP_SITES, a block macro
    off the site grid, and a row site within the halo (x, y in um) of a block macro."""
    units = design.units
    missing = sorted({c.master for c in design.components} - set(sizes)
                     | {r.site for r in design.rows} - set(sizes))
    if missing:
        raise DefError(f"no LEF macro for {', '.join(missing)}")
    halo_x, halo_y = (round(value * units) for value in halo)
    problems = []

    macros = [c for c in design.components if sizes[c.master][0] == "BLOCK"]
    row_cells = [c for c in design.components if sizes[c.master][0] in ROW_CLASSES]
    other = [c.name for c in design.components if c not in macros and c not in row_cells]
    if other:
        problems.append(f"components neither row cells nor blocks: {', '.join(other)}")
    if not design.rows:
        raise DefError(f"{design.name}: no rows")

    grid = design.rows[0]
    grid_height = round(sizes[grid.site][2] * units)
    keep_out = []
    for macro in macros:
        if (macro.x - grid.x) % grid.step or (macro.y - grid.y) % grid_height:
            problems.append(f"block {macro.name} at ({macro.x}, {macro.y}) is off the site grid")
        box = _box_of(macro, sizes, units)
        keep_out.append((macro.name, (box[0] - halo_x, box[1] - halo_y, box[2] + halo_x, box[3] + halo_y)))

    occupancy = {}
    for row in design.rows:
        occupancy[row.name] = [0] * row.count
        height = round(sizes[row.site][2] * units)
        row_box = (row.x, row.y, row.x + row.count * row.step, row.y + height)
        for name, box in keep_out:
            if _overlaps(row_box, box):
                problems.append(f"row {row.name} lies within the halo of {name}")

    cell_sites = filler_sites = 0
    for cell in row_cells:
        box = _box_of(cell, sizes, units)
        hosts = [row for row in design.rows if row.y == cell.y and row.x <= cell.x < row.x + row.count * row.step]
        if len(hosts) != 1:
            problems.append(f"cell {cell.name} at ({cell.x}, {cell.y}) is on no row")
            continue
        row = hosts[0]
        first, offset = divmod(cell.x - row.x, row.step)
        width, rest = divmod(box[2] - box[0], row.step)
        if offset or rest:
            problems.append(f"cell {cell.name} is off the site grid of row {row.name}")
            continue
        if first + width > row.count:
            problems.append(f"cell {cell.name} runs past the end of row {row.name}")
            continue
        for site in range(first, first + width):
            occupancy[row.name][site] += 1
        if cell.master in fillers:
            filler_sites += width
        else:
            cell_sites += width

    gaps = []
    blocked_sites = 0
    for row in design.rows:
        sites = occupancy[row.name]
        for site, count in enumerate(sites):
            if count > 1:
                problems.append(f"row {row.name} site {site} holds {count} cells")
        site = 0
        while site < row.count:
            if sites[site]:
                site += 1
                continue
            end = site
            while end < row.count and not sites[end]:
                end += 1
            left, right = row.x + site * row.step, row.x + end * row.step
            blocked = any(b[0] <= left and right <= b[2] and b[1] <= row.y < b[3] for b in design.blockages)
            gaps.append(Gap(row.name, site, end - site, blocked))
            between = site > 0 and end < row.count
            if end - site == 1:
                problems.append(f"row {row.name} has a one-site gap at site {site}")
            elif not blocked:
                problems.append(f"row {row.name} has {end - site} sites unfilled at site {site}")
            elif between and end - site < EMPTY_GAP_SITES:
                problems.append(f"row {row.name} has an empty gap of {end - site} sites at site "
                                f"{site}, below {EMPTY_GAP_SITES}")
            else:
                blocked_sites += end - site
            site = end

    row_sites = sum(row.count for row in design.rows)
    fill_count = sum(1 for c in row_cells if c.master in fillers)
    return Rows(row_sites, blocked_sites, cell_sites, filler_sites, len(row_cells) - fill_count,
                fill_count, gaps, problems)
