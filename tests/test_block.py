# ----------------------------------------------------------------------------
# test_block.py: placement, rows, gate nets, routes and sources of padctl
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from folio.block import __main__ as block_main
from folio.block import merge
from folio.block.deffile import DefError, macro_sizes, read_def
from folio.block.placement import EMPTY_GAP_SITES, check_rows
from folio.block.routes import ROUTE_LIMIT_OHM, gate_problems, route
from folio.kit import LAYERS, Kit, KitError
from folio.logic import filler
from folio.logic.row import row

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests/cases/block"
LEF      = sorted(str(path) for path in (ROOT / "lef").glob("*.lef"))
MOVABLE  = ("one_site_1", "one_site_halo", "one_site_edge")


# ----------------------------------------------------------------------------
# the gap fixture through OpenROAD
# ----------------------------------------------------------------------------

def place(tmp_path, keep=(), forbid=True, fixture=CASES / "gaps.def"):
    """Legalise and fill the fixture with the movable cells of keep; the DEF written,
    or None, and the log."""
    openroad = shutil.which("openroad")
    assert openroad, "openroad not on PATH"
    script = (CASES / "gaps.tcl").read_text().replace("tests/cases/block/gaps.def", str(fixture))
    (tmp_path / "gaps.tcl").write_text(script)
    out = tmp_path / "out.def"
    env = dict(os.environ, GAPS_DEF=str(out), GAPS_FORBID="1" if forbid else "0",
               GAPS_DROP=" ".join(name for name in MOVABLE if name not in keep))
    result = subprocess.run([openroad, "-exit", "-no_init", str(tmp_path / "gaps.tcl")], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=300)
    return (out if out.is_file() else None), result.stdout + result.stderr


def placed(definition, name):
    return next(c for c in read_def(definition).components if c.name == name)


@pytest.fixture(scope="module")
def sizes():
    return macro_sizes(LEF)


def test_fixture_fills_every_row(tmp_path, sizes):
    out, log = place(tmp_path)
    assert out, log
    rows = check_rows(read_def(out), sizes, block_main.halo())
    assert rows.problems == []
    assert rows.gaps == []
    # rows 2 to 5 are cut at the halo: 16 sites left of the driver, 10 right
    cut = sorted((r.x, r.count) for r in read_def(out).rows if r.count < 200)
    assert cut == [(0, 16)] * 4 + [(91200, 10)] * 4
    assert placed(out, "at_halo").x == 91200


@pytest.mark.parametrize("forbid", [True, False])
def test_one_site_gap_between_cells_is_mended(tmp_path, sizes, forbid):
    # the deprecated flag is not what mends it: detailed placement does so without it
    out, log = place(tmp_path, keep=("one_site_1",), forbid=forbid)
    assert out, log
    assert check_rows(read_def(out), sizes, block_main.halo()).problems == []
    assert placed(out, "one_site_1").x == 6 * 480


def test_one_site_gap_at_the_core_edge_is_mended(tmp_path, sizes):
    out, log = place(tmp_path, keep=("one_site_edge",))
    assert out, log
    assert check_rows(read_def(out), sizes, block_main.halo()).problems == []
    assert placed(out, "one_site_edge").x == 192 * 480


def test_one_site_gap_at_the_halo_is_refused(tmp_path):
    # detailed placement leaves it; filler placement then stops, so no DEF is written
    out, log = place(tmp_path, keep=("one_site_halo",))
    assert out is None
    assert re.search(r"DPL-0002\] Could not fill gap of 1 sites .* between one_site_halo", log), log


def test_row_holding_a_fixed_cell_is_not_cut(tmp_path, sizes):
    # cut_rows leaves such a row whole under the driver; the row check names it
    fixture = tmp_path / "fixed.def"
    text = (CASES / "gaps.def").read_text()
    fixture.write_text(text.replace("- at_halo INV_X4 + PLACED", "- at_halo INV_X4 + FIXED"))
    out, log = place(tmp_path, fixture=fixture)
    assert out, log
    problems = check_rows(read_def(out), sizes, block_main.halo()).problems
    assert "row ROW_3 lies within the halo of drv" in problems


# ----------------------------------------------------------------------------
# the row check on small DEF
# ----------------------------------------------------------------------------

HEAD = """VERSION 5.8 ;
DESIGN t ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 200000 80000 ) ;
ROW R0 FolioHvSite 0 0 N DO 20 BY 1 STEP 480 0 ;
"""


def write_def(tmp_path, components, blockages="", nets="", head=HEAD):
    lines = [head, f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {c} ;" for c in components]
    lines.append("END COMPONENTS")
    if blockages:
        lines += [f"BLOCKAGES {len(blockages)} ;"] + [f"    - {b} ;" for b in blockages] + ["END BLOCKAGES"]
    lines += [f"NETS {len(nets)} ;"] + [f"    - {n} ;" for n in nets] + ["END NETS", "END DESIGN", ""]
    path = tmp_path / "t.def"
    path.write_text("\n".join(lines))
    return path


def cell(name, master, site, status="PLACED", y=0):
    return f"{name} {master} + {status} ( {site * 480} {y} ) N"


def problems(tmp_path, sizes, components, blockages=""):
    return check_rows(read_def(write_def(tmp_path, components, blockages)), sizes, (1.48, 1.63)).problems


def test_full_row_passes(tmp_path, sizes):
    parts = [cell("a", "INV_X4", 0), cell("f", "FILL4", 6), cell("g", "FILL4", 10),
             cell("b", "INV_X4", 14)]
    rows = check_rows(read_def(write_def(tmp_path, parts)), sizes, (1.48, 1.63))
    assert rows.problems == []
    assert (rows.cells, rows.fillers, rows.cell_sites, rows.filler_sites) == (2, 2, 12, 8)
    assert rows.utilisation == pytest.approx(12 / 20)


def test_one_site_gap_fails(tmp_path, sizes):
    parts = [cell("a", "INV_X4", 0), cell("f", "FILL4", 7), cell("g", "FILL3", 11),
             cell("b", "INV_X4", 14)]
    assert problems(tmp_path, sizes, parts) == ["row R0 has a one-site gap at site 6"]


def test_two_site_gap_unfilled_fails(tmp_path, sizes):
    parts = [cell("a", "INV_X4", 0), cell("f", "FILL4", 8), cell("g", "FILL2", 12),
             cell("b", "INV_X4", 14)]
    assert problems(tmp_path, sizes, parts) == ["row R0 has 2 sites unfilled at site 6"]
    # a blockage one site short of the gap does not hold it
    assert problems(tmp_path, sizes, parts, ["PLACEMENT RECT ( 2880 0 ) ( 3360 7560 )"]) == \
        ["row R0 has 2 sites unfilled at site 6"]


@pytest.mark.parametrize("length, fails", [(2, True), (3, True), (4, False)])
def test_empty_gap_under_a_blockage_just_below_and_at_the_least(tmp_path, sizes, length, fails):
    rest = {2: ["FILL4", "FILL2"], 3: ["FILL3", "FILL2"], 4: ["FILL4"]}[length]
    parts = [cell("a", "INV_X4", 0), cell("b", "INV_X4", 6 + length)]
    site = 12 + length
    for index, master in enumerate(rest):
        parts.append(cell(f"f{index}", master, site))
        site += int(master[-1])
    blockage = [f"PLACEMENT RECT ( 2880 0 ) ( {2880 + 480 * length} 7560 )"]
    found = problems(tmp_path, sizes, parts, blockage)
    assert found == ([f"row R0 has an empty gap of {length} sites at site 6, below 4"] if fails else [])


def test_empty_gap_at_a_row_end_under_a_blockage_passes(tmp_path, sizes):
    parts = [cell(f"f{i}", "FILL4", 4 * i) for i in range(4)] + [cell("g", "FILL2", 16)]
    assert problems(tmp_path, sizes, parts, ["PLACEMENT RECT ( 8640 0 ) ( 9600 7560 )"]) == []


def test_least_empty_gap_from_the_overhang_and_the_rules():
    layout = db.Layout()
    layout.dbu = filler.DBU_UM
    kit = Kit()
    need = 0
    for name in ("FILL2", "FILL3", "FILL4"):
        drawn = filler.draw(layout, name, row())
        for layer, rule in (("NWell", "NW.b"), ("ThickGateOx", "TGO.e")):
            need = max(need, math.ceil((kit.rule(rule) + 2 * overhang(layout, drawn, layer)[0]) / 0.48 - 1e-9))
    assert need == EMPTY_GAP_SITES == 4


@pytest.mark.parametrize("x, y, off", [(9600, 7560, False), (9601, 7560, True), (9600, 7561, True)])
def test_macro_on_and_off_the_site_grid(tmp_path, sizes, x, y, off):
    found = problems(tmp_path, sizes, [f"drv OUTDRV_S_16MA + FIXED ( {x} {y} ) N"])
    assert (f"block drv at ({x}, {y}) is off the site grid" in found) == off


@pytest.mark.parametrize("order", [0, 1])
def test_overlap_fails_in_either_order(tmp_path, sizes, order):
    pair = [cell("a", "INV_X4", 0), cell("b", "FILL4", 4)]
    parts = (pair if order == 0 else pair[::-1]) + [cell("c", "FILL4", 8), cell("d", "FILL4", 12),
                                                     cell("e", "FILL4", 16)]
    found = problems(tmp_path, sizes, parts)
    assert found == ["row R0 site 4 holds 2 cells", "row R0 site 5 holds 2 cells"]


def test_cell_off_the_site_grid_fails(tmp_path, sizes):
    parts = ["a INV_X4 + PLACED ( 100 0 ) N"]
    assert "cell a is off the site grid of row R0" in problems(tmp_path, sizes, parts)


@pytest.mark.parametrize("offset, inside", [(-1, True), (0, False)])
def test_row_just_inside_and_just_outside_the_halo(tmp_path, sizes, offset, inside):
    # the row ends at 20 sites = 9.6 um; a driver the halo (1.48 um) further on
    # leaves the row outside its halo, and 1 nm nearer puts it inside
    parts = [f"drv OUTDRV_S_16MA + FIXED ( {9600 + 1480 + offset} 0 ) N"] + \
            [cell(f"f{i}", "FILL4", 4 * i) for i in range(5)]
    found = [line for line in problems(tmp_path, sizes, parts) if "off the site grid" not in line]
    assert found == (["row R0 lies within the halo of drv"] if inside else [])


def test_garbled_component_fails(tmp_path, sizes):
    path = write_def(tmp_path, ["a INV_X4 + PLACED ( 0 0"])
    with pytest.raises(DefError, match="component 'a INV_X4"):
        read_def(path)


def test_unplaced_component_fails(tmp_path):
    with pytest.raises(DefError, match="component a is not placed"):
        read_def(write_def(tmp_path, ["a INV_X4"]))


def test_unknown_master_fails(tmp_path, sizes):
    with pytest.raises(DefError, match="no LEF macro for INV_X9"):
        check_rows(read_def(write_def(tmp_path, [cell("a", "INV_X9", 0)])), sizes, (1.48, 1.63))


def test_missing_def_fails(tmp_path):
    with pytest.raises(DefError, match="not found"):
        read_def(tmp_path / "none.def")


def test_count_that_disagrees_fails(tmp_path):
    path = write_def(tmp_path, [cell("a", "INV_X4", 0)])
    path.write_text(path.read_text().replace("COMPONENTS 1 ;", "COMPONENTS 2 ;"))
    with pytest.raises(DefError, match="COMPONENTS says 2, 1 found"):
        read_def(path)


# ----------------------------------------------------------------------------
# route resistance and capacitance
# ----------------------------------------------------------------------------

def one_net(tmp_path, wiring):
    return read_def(write_def(tmp_path, [], nets=[f"n ( a A ) ( b B ) + USE SIGNAL + ROUTED {wiring}"]))


@pytest.fixture(scope="module")
def figures():
    return Kit().wire_figures()


def test_route_against_a_hand_calculation(tmp_path, figures):
    # 100 um of Metal2 at 0.2 um: 500 squares at 0.103 ohm, and two Via2 at 20 ohm:
    # 51.5 + 40 = 91.5 ohm. 20 um2 at 1.81e-5 pF/um2 and 200 um of edge at
    # 4.47e-5 pF/um: 0.362 + 8.94 = 9.302 fF.
    design = one_net(tmp_path, "Metal2 ( 1000 1000 ) Via2_XX ( 1000 101000 ) Via2_XX")
    result = route(design, "n", *figures)
    assert result.resistance == pytest.approx(91.5, abs=0.01)
    assert result.capacitance_ff == pytest.approx(9.302, abs=0.001)
    assert (result.length_um, result.vias) == (pytest.approx(100.0), 2)


def test_starred_points_and_new_elements(tmp_path, figures):
    design = one_net(tmp_path, "Metal2 ( 0 0 ) ( * 50000 ) NEW Metal3 ( 0 50000 ) ( 50000 * 0 )")
    result = route(design, "n", *figures)
    assert result.length_um == pytest.approx(100.0)
    assert result.resistance == pytest.approx(50 / 0.2 * 0.103 + 50 / 0.2 * 0.103)


@pytest.mark.parametrize("run_um, fails", [(232.9, False), (233.1, True)])
def test_route_just_inside_and_past_the_limit(tmp_path, figures, run_um, fails):
    # 233.0 um of Metal2 is 119.99 ohm: the limit lies between the two cases
    design = one_net(tmp_path, f"Metal2 ( 0 0 ) ( 0 {round(run_um * 1000)} )")
    result = route(design, "n", *figures)
    lines = block_main.report(design, check_rows_stub(), [result])
    assert any(line.startswith("FAIL route n") for line in lines) == fails
    assert (result.resistance > ROUTE_LIMIT_OHM) == fails


def check_rows_stub():
    from folio.block.placement import Rows
    return Rows(1, 0, 1, 0, 1, 0, [], [])


@pytest.mark.parametrize("wiring, pattern", [
    ("Metal2 ( 0 0 ) ( 10 10 )", "diagonal wire"),
    ("Metal2 ( * 0 ) ( 0 10 )", "point .* not read"),
    ("Metal2 ( 0 0 ) ( 0 x )", "point .* not read"),
    ("( 0 0 ) ( 0 10 )", "has no layer"),
    ("Metal2 ( 0 0 ) ( 0 10 ) + SHIELD x", "option after the wiring"),
])
def test_garbled_wiring_fails(tmp_path, wiring, pattern):
    with pytest.raises(DefError, match=pattern):
        one_net(tmp_path, wiring)


def test_unknown_via_and_layer_fail(tmp_path, figures):
    with pytest.raises(DefError, match="via ViaX has no resistance"):
        route(one_net(tmp_path, "Metal2 ( 0 0 ) ViaX"), "n", *figures)
    with pytest.raises(DefError, match="layer Metal9 not in the tech LEF"):
        route(one_net(tmp_path, "Metal9 ( 0 0 ) ( 0 10 )"), "n", *figures)


def test_missing_and_unrouted_net_fail(tmp_path, figures):
    design = read_def(write_def(tmp_path, [], nets=["n ( a A ) ( b B ) + USE SIGNAL"]))
    with pytest.raises(DefError, match="net n has no routing"):
        route(design, "n", *figures)
    with pytest.raises(DefError, match="no net m"):
        route(design, "m", *figures)


def test_missing_tech_lef_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        Kit().wire_figures(tmp_path / "nokit.lef")


def test_command_fails_on_a_missing_def(tmp_path, capsys):
    assert block_main.main([str(tmp_path / "none.def"), "--lef", *LEF, "--nets", "n"]) == 1
    assert "not found" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# the halo against the kit's rule and the row cells' drawn overhang
# ----------------------------------------------------------------------------

def overhang(layout, cell, name):
    box = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).bbox()
    outline = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["prBoundary"]))).bbox()
    return (max(outline.left - box.left, box.right - outline.right) * layout.dbu,
            max(outline.bottom - box.bottom, box.top - outline.top) * layout.dbu)


def test_halo_is_tgo_e_plus_the_largest_overhang():
    layout = db.Layout()
    layout.dbu = filler.DBU_UM
    cells = [filler.draw(layout, name, row()) for name in ("FILL2", "FILL3", "FILL4")]
    x = max(overhang(layout, cell, name)[0] for cell in cells for name in ("NWell", "ThickGateOx"))
    y = max(overhang(layout, cell, name)[1] for cell in cells for name in ("NWell", "ThickGateOx"))
    tgo_e = Kit().rule("TGO.e")
    halo_x, halo_y = block_main.halo()
    assert (x, y) == (pytest.approx(0.62), pytest.approx(0.77))
    assert halo_x == pytest.approx(tgo_e + x)
    assert halo_y == pytest.approx(tgo_e + y)


def test_garbled_rows_tcl_fails(tmp_path):
    path = tmp_path / "rows.tcl"
    path.write_text("set tgo_e 0.86\nset halo_x [expr {$tgo_e + 0.62}]\n")
    with pytest.raises(DefError, match="halo_y not read"):
        block_main.halo(path)


# ----------------------------------------------------------------------------
# the GDS merge
# ----------------------------------------------------------------------------

def test_merge_fails_without_the_cell_gds(tmp_path, capsys):
    with pytest.raises(FileNotFoundError, match="OUTDRV_S_4MA.gds not found"):
        merge.merge(CASES / "gaps.def", tmp_path / "out.gds", gds=tmp_path)
    assert merge.main([str(tmp_path / "none.def"), str(tmp_path / "out.gds")]) == 1
    assert not (tmp_path / "out.gds").exists()


# ----------------------------------------------------------------------------
# the driver gate nets
# ----------------------------------------------------------------------------

GATES = ["n4 ( drv NG ) ( pre NG ) + USE SIGNAL", "p4 ( drv PG ) ( pre PG ) + USE SIGNAL",
         "n16 ( drw NG ) ( prf NG ) + USE SIGNAL", "p16 ( drw PG ) ( prf PG ) + USE SIGNAL"]
PAIR  = ["drv OUTDRV_S_16MA + FIXED ( 0 0 ) N", "drw OUTDRV_T_16MA + FIXED ( 96000 0 ) N",
         cell("pre", "PREDRV", 0, y=22680), cell("prf", "PREDRV", 200, y=22680)]


def gates(tmp_path, sizes, nets, names):
    return gate_problems(read_def(write_def(tmp_path, PAIR, nets=nets)), sizes, names)


def test_every_gate_net_checked_passes(tmp_path, sizes):
    assert gates(tmp_path, sizes, GATES, ["n4", "p4", "n16", "p16"]) == []


@pytest.mark.parametrize("left_out", ["n4", "p16"])
def test_gate_net_left_out_fails(tmp_path, sizes, left_out):
    names = [name for name in ("n4", "p4", "n16", "p16") if name != left_out]
    pin = {"n4": "drv pin NG", "p16": "drw pin PG"}[left_out]
    assert gates(tmp_path, sizes, GATES, names) == \
        [f"gate net {left_out} of driver {pin} is not among the checked nets"]


def test_checked_net_off_the_drivers_fails(tmp_path, sizes):
    nets = GATES + ["x ( pre A ) ( prf A ) + USE SIGNAL"]
    assert gates(tmp_path, sizes, nets, ["n4", "p4", "n16", "p16", "x"]) == \
        ["checked net x reaches no driver gate pin"]


def test_gate_pin_on_no_net_fails(tmp_path, sizes):
    nets = GATES[:3] + ["p16 ( prf PG ) + USE SIGNAL"]
    assert gates(tmp_path, sizes, nets, ["n4", "p4", "n16", "p16"]) == \
        ["driver drw pin PG is on no net", "checked net p16 reaches no driver gate pin"]


def test_garbled_connections_fail(tmp_path):
    with pytest.raises(DefError, match="net n: connections .* not read"):
        read_def(write_def(tmp_path, [], nets=["n ( a A ) ( b + USE SIGNAL"]))


def test_connections_are_read(tmp_path):
    design = read_def(write_def(tmp_path, [], nets=["n ( PIN n ) ( a A ) + USE SIGNAL", "m"]))
    assert design.nets["n"].pins == [("PIN", "n"), ("a", "A")]
    assert design.nets["m"].pins == []


# ----------------------------------------------------------------------------
# the block's sources: drivers, their predrivers and the checked nets
# ----------------------------------------------------------------------------

PREDRIVER = {"4MA": "PREDRV", "16MA": "PREDRV", "30MA": "PREDRV_X2"}


def instances(path=ROOT / "block/padctl.v"):
    """Instance name to (master, {pin: net}) of the block's Verilog."""
    text = re.sub(r"//[^\n]*", "", path.read_text())
    found = {}
    for master, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.M):
        if master != "module":
            found[name] = (master, dict(re.findall(r"\.(\w+)\(\s*([^)]*?)\s*\)", body)))
    return found


def test_one_driver_of_each_class_and_style_each_behind_its_predriver():
    found = instances()
    drivers = {name: (master, pins) for name, (master, pins) in found.items() if master.startswith("OUTDRV_")}
    assert sorted(master for master, _ in drivers.values()) == \
        sorted(f"OUTDRV_{style}_{klass}" for style in "ST" for klass in PREDRIVER)
    for name, (master, pins) in drivers.items():
        for pin in ("PG", "NG"):
            behind = [other for other, (kind, wires) in found.items()
                      if kind.startswith("PREDRV") and wires.get(pin) == pins[pin]]
            assert [found[other][0] for other in behind] == [PREDRIVER[master.rsplit("_", 1)[1]]], (name, pin)


def test_makefile_checks_every_driver_gate_net():
    recipe = re.search(r"^block:.*?(?=^\S)", (ROOT / "Makefile").read_text(), re.M | re.S).group(0)
    nets = re.search(r"--nets ((?:[\w\[\]]+ |\\\n\s*)+)--report", recipe).group(1).split()
    gate = [pins[pin] for master, pins in instances().values() if master.startswith("OUTDRV_")
            for pin in ("PG", "NG")]
    assert sorted(net for net in nets if net != "\\") == sorted(gate)


def test_padctl_tcl_sets_each_predriver_beside_its_own_driver():
    text = (ROOT / "block/padctl.tcl").read_text()
    drivers = re.search(r"^set drivers \{(.*?)\}", text, re.M | re.S).group(1).split()[::2]
    channels = re.search(r"foreach \{name slot\} \$drivers channel \{([^}]*)\}", text).group(1).split()
    found = instances()
    assert sorted(drivers) == sorted(name for name, (master, _) in found.items() if master.startswith("OUTDRV_"))
    for driver, channel in zip(drivers, channels, strict=True):
        assert found[channel][1]["PG"] == found[driver][1]["PG"]
        assert found[channel][1]["NG"] == found[driver][1]["NG"]


def test_merge_takes_every_master_of_the_block():
    masters = {master for master, _ in instances().values()}
    assert masters | {"FILL2", "FILL3", "FILL4"} == set(merge.CELLS)
