# ----------------------------------------------------------------------------
# gaps.tcl: placement legalisation and filler placement of the gap fixture
# ----------------------------------------------------------------------------
# Run from the project's root, with GAPS_DEF naming the output DEF, GAPS_FORBID 1 or
# 0 for detailed_placement with or without -disallow_one_site_gaps, and GAPS_DROP the
# cells of the fixture to remove before placement.

set out       $::env(GAPS_DEF)
set no_single $::env(GAPS_FORBID)
set drop      $::env(GAPS_DROP)

source block/rows.tcl
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/folio_site.lef
foreach cell {INV_X4 FILL2 FILL3 FILL4 OUTDRV_S_16MA} {
    read_lef lef/$cell.lef
}
read_def tests/cases/block/gaps.def
foreach name $drop {
    odb::dbInst_destroy [[ord::get_db_block] findInst $name]
}
cut_rows -halo_width_x $halo_x -halo_width_y $halo_y
if {$no_single} {
    detailed_placement -disallow_one_site_gaps
} else {
    detailed_placement
}
filler_placement {FILL4 FILL3 FILL2}
write_def $out
