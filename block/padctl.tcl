# ----------------------------------------------------------------------------
# padctl.tcl: floorplan, place, fill and route the padctl block
# ----------------------------------------------------------------------------
# Run from the project's root, after block/synth.ys (make block does both):
#   openroad -exit -no_init block/padctl.tcl
# Writes build/block/6_final.odb, .def and .v. No step draws a random number; the
# router's limits are counts of iterations and threads.

set out build/block

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/folio_site.lef
foreach cell {INV_X4 PREDRV PREDRV_X2 FILL2 FILL3 FILL4
              OUTDRV_S_4MA OUTDRV_T_4MA OUTDRV_S_16MA OUTDRV_T_16MA OUTDRV_S_30MA OUTDRV_T_30MA} {
    read_lef lef/$cell.lef
}
read_liberty lib/folio_tt_3p3V_25C.lib
read_verilog $out/padctl.v
link_design padctl

# Pin access takes one thread for each cell, orientation and track offset, so
# three threads let PREDRV_X2, the slowest, run beside the PREDRV cases.
set_thread_count 3

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

source block/rows.tcl
set block [ord::get_db_block]

# Drivers in slots of 186 sites along the die's lower edge, each origin 4 sites
# into its slot: the 4 and 16 mA drivers first, the 30 mA drivers at the right end,
# so that the rows over the lower drivers run unbroken from the left edge.
set slot_sites 186
set drivers {
    u_drv_s4  0
    u_drv_t4  1
    u_drv_s16 2
    u_drv_t16 3
    u_drv_s30 4
    u_drv_t30 5
}

# Core of six slots and 4 sites, by the rows beside the tallest driver and its
# halo and two more. The core starts at the die's lower edge, where the drivers
# stand with PAD on the edge; the die adds 10 sites left and right and one row on
# top for the signal pins.
set tallest 0
foreach {name slot} $drivers {
    set inst [$block findInst $name]
    if {$inst == "NULL"} {
        error "padctl: no instance $name"
    }
    set tallest [expr {max($tallest, [ord::dbu_to_microns [[$inst getMaster] getHeight]])}]
}
set core_sites [expr {[llength $drivers] / 2 * $slot_sites + 4}]
set core_rows  [expr {int(ceil(($tallest + $halo_y) / $row_height)) + 2}]
set core_x0    [expr {10 * $site_width}]
set core_x1    [expr {$core_x0 + $core_sites * $site_width}]
set core_y1    [expr {$core_rows * $row_height}]
initialize_floorplan -site FolioHvSite \
    -die_area  [list 0 0 [expr {$core_x1 + $core_x0}] [expr {$core_y1 + $row_height}]] \
    -core_area [list $core_x0 0 $core_x1 $core_y1]
make_tracks
puts "padctl: core of $core_sites sites by $core_rows rows"

# Metal2 tracks on every second site edge. PREDRV and PREDRV_X2 bring their pins
# out on 15 to 56 um of horizontal Metal2, and pin access tries a Via2 on every
# Metal2 track across a pin and checks every pair of points on neighbouring pins.
# Every second track halves the points and quarters the pairs: the pin access of
# PREDRV_X2 alone fell from 482 s to 114 s.
set metal2       [[[ord::get_db] getTech] findLayer Metal2]
set metal2_pitch [expr {2 * $site_width}]
odb::dbTrackGrid_destroy [$block findTrackGrid $metal2]
make_tracks Metal2 -x_offset $metal2_pitch -x_pitch $metal2_pitch -y_offset $site_width -y_pitch $site_width

# ----------------------------------------------------------------------------
# Drivers: fixed macros on the site grid, with a halo
# ----------------------------------------------------------------------------

# The halo is set in block/rows.tcl.
foreach {name slot} $drivers {
    set inst [$block findInst $name]
    $inst setLocation [ord::microns_to_dbu [expr {$core_x0 + ($slot * $slot_sites + 4) * $site_width}]] 0
    $inst setOrient R0
    $inst setPlacementStatus FIRM
}
cut_rows -halo_width_x $halo_x -halo_width_y $halo_y

# Rows stand over the drivers only. A row segment that cut_rows leaves beside a
# driver, with no driver under it, is removed: between the drivers and right of the
# last one it could hold little more than fillers, and pdngen would join its rails
# with Metal4 straps of its own, whose rail vias a row cell can meet within M2.b.
proc drivers_under {block drivers row} {
    set box [$row getBBox]
    set found 0
    foreach {name slot} $drivers {
        set macro [[$block findInst $name] getBBox]
        if {[$macro xMin] < [$box xMax] && [$box xMin] < [$macro xMax] && [$macro yMax] <= [$box yMin]} {
            incr found
        }
    }
    return $found
}
foreach row [$block getRows] {
    if {[drivers_under $block $drivers $row] == 0} {
        odb::dbRow_destroy $row
    }
}
set lowest_row [ord::microns_to_dbu $core_y1]
foreach row [$block getRows] {
    set lowest_row [expr {min($lowest_row, [[$row getBBox] yMin])}]
}

# Supply straps, drawn below: one Metal4 strap of each net on each driver, over
# the ends of its VSS and VDD pins that face each other. Each pin is the source
# plate of a slice, so the two straps stand about 16 um apart.
proc pin_span {block inst_name pin_name} {
    set box [[[$block findInst $inst_name] findITerm $pin_name] getBBox]
    return [list [ord::dbu_to_microns [$box xMin]] [ord::dbu_to_microns [$box xMax]]]
}

# ----------------------------------------------------------------------------
# Supplies: Metal1 rails joined by Metal4 straps, and the drivers' pins
# ----------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -starts_with POWER
add_pdn_stripe -grid core -layer Metal1 -width 0.60 -followpins
# Metal4 straps only on the drivers' supply pins, 1.2 um wide and 2 um inside the
# pin's end. The straps run up through the rows and join every rail they cross.
# add_pdn_stripe asks for a pitch even for a single strap.
foreach {name slot} $drivers {
    lassign [pin_span $block $name VSS] left right
    add_pdn_stripe -grid core -layer Metal4 -width 1.20 -nets VSS -number_of_straps 1 -pitch 10 \
        -offset [expr {$right - 2.0 - 0.6 - $core_x0}] -extend_to_boundary
    lassign [pin_span $block $name VDD] left right
    add_pdn_stripe -grid core -layer Metal4 -width 1.20 -nets VDD -number_of_straps 1 -pitch 10 \
        -offset [expr {$left + 2.0 - 0.6 - $core_x0}] -extend_to_boundary
}
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# pdngen's macro grids join a macro pin only to the next layer up, and the drivers'
# supply pins are on Metal2 under Metal4 straps. Each pin gets a stack of 2 x 2 Via2
# and Via3 of the kit, at the 0.48 um cut pitch of its via array rules, with a
# Metal3 pad, where the strap of its own net crosses it.
proc tie_driver_pins {block inst_name} {
    set tech   [[ord::get_db] getTech]
    set metal3 [$tech findLayer Metal3]
    set metal4 [$tech findLayer Metal4]
    set via2   [$tech findVia Via2_XX]
    set via3   [$tech findVia Via3_XX]
    set pitch  [ord::microns_to_dbu 0.48]
    set half   [expr {[ord::microns_to_dbu 0.19] / 2 + [ord::microns_to_dbu 0.05]}]
    set inst   [$block findInst $inst_name]
    foreach net_name {VDD VSS} {
        set net   [$block findNet $net_name]
        set iterm [$inst findITerm $net_name]
        set pin   [$iterm getBBox]
        set tied  0
        foreach swire [$net getSWires] {
            foreach sbox [$swire getWires] {
                if {[$sbox isVia] || [$sbox getTechLayer] != $metal4} {
                    continue
                }
                set x0 [expr {max([$sbox xMin], [$pin xMin])}]
                set x1 [expr {min([$sbox xMax], [$pin xMax])}]
                set y0 [expr {max([$sbox yMin], [$pin yMin])}]
                set y1 [expr {min([$sbox yMax], [$pin yMax])}]
                if {$x1 - $x0 < $pitch + 2 * $half || $y1 - $y0 < $pitch + 2 * $half} {
                    continue
                }
                set cx [expr {($x0 + $x1) / 2}]
                set cy [expr {($y0 + $y1) / 2}]
                set tie [odb::dbSWire_create $net ROUTED]
                odb::dbSBox_create $tie $metal3 \
                    [expr {$cx - $pitch / 2 - $half}] [expr {$cy - $pitch / 2 - $half}] \
                    [expr {$cx + $pitch / 2 + $half}] [expr {$cy + $pitch / 2 + $half}] STRIPE
                foreach dx [list [expr {-$pitch / 2}] [expr {$pitch / 2}]] {
                    foreach dy [list [expr {-$pitch / 2}] [expr {$pitch / 2}]] {
                        odb::dbSBox_create $tie $via2 [expr {$cx + $dx}] [expr {$cy + $dy}] STRIPE
                        odb::dbSBox_create $tie $via3 [expr {$cx + $dx}] [expr {$cy + $dy}] STRIPE
                    }
                }
                incr tied
            }
        }
        if {$tied != 1} {
            error "padctl: $inst_name $net_name is crossed by $tied straps of its net, not one"
        }
    }
}
foreach {name slot} $drivers {
    tie_driver_pins $block $name
}

# No row cell under a strap. The Via1 that join a strap to a rail land Metal2 within
# 0.1 um of the cell edge, and INV_X4 draws Metal2 0.15 um inside its edge, so a cell
# there would break M2.b. Whole sites are blocked from M2.b (0.21 um) left of each
# Metal4 strap that pdngen drew to M2.b right of it, whether planned or not, and
# blockages less than 4 sites apart are merged, because a narrower gap between them
# could take no filler and keep NW.b.
set m2_b    0.21
set metal4  [[[ord::get_db] getTech] findLayer Metal4]
set spans   {}
foreach net_name {VDD VSS} {
    foreach swire [[$block findNet $net_name] getSWires] {
        foreach sbox [$swire getWires] {
            if {[$sbox isVia] || [$sbox getTechLayer] != $metal4} {
                continue
            }
            set left  [expr {[ord::dbu_to_microns [$sbox xMin]] - $m2_b}]
            set right [expr {[ord::dbu_to_microns [$sbox xMax]] + $m2_b}]
            lappend spans [list [expr {int(floor(($left - $core_x0) / $site_width))}] \
                                [expr {int(ceil(($right - $core_x0) / $site_width))}]]
        }
    }
}
set merged {}
foreach span [lsort -integer -index 0 $spans] {
    lassign $span first last
    if {[llength $merged] && $first - [lindex $merged end 1] < 4} {
        lset merged end 1 [expr {max([lindex $merged end 1], $last)}]
    } else {
        lappend merged [list $first $last]
    }
}
foreach span $merged {
    lassign $span first last
    odb::dbBlockage_create $block \
        [ord::microns_to_dbu [expr {$core_x0 + $first * $site_width}]] $lowest_row \
        [ord::microns_to_dbu [expr {$core_x0 + $last * $site_width}]] [ord::microns_to_dbu $core_y1]
    puts "padctl: placement blockage over sites $first to $last"
}

# ----------------------------------------------------------------------------
# Pins: PAD on each driver's PAD pin at the die's lower edge, the rest on the
# upper edge and on the sides above the drivers' halos
# ----------------------------------------------------------------------------

# place_pin moves a port's centre to the nearest Metal2 track, up to half the
# track pitch, so each port is one pitch narrower than its PAD pin and stays on it.
set_routing_layers -signal Metal2-Metal4
set pitch [ord::microns_to_dbu $metal2_pitch]
foreach {port name} {pad_s4 u_drv_s4 pad_t4 u_drv_t4 pad_s16 u_drv_s16 pad_t16 u_drv_t16
                     pad_s30 u_drv_s30 pad_t30 u_drv_t30} {
    set pad [[[$block findInst $name] findITerm PAD] getBBox]
    place_pin -pin_name $port -layer Metal2 \
        -location [list [ord::dbu_to_microns [expr {([$pad xMin] + [$pad xMax]) / 2}]] \
                        [ord::dbu_to_microns [expr {([$pad yMin] + [$pad yMax]) / 2}]]] \
        -pin_size [list [ord::dbu_to_microns [expr {[$pad xMax] - [$pad xMin] - $pitch}]] \
                        [ord::dbu_to_microns [expr {[$pad yMax] - [$pad yMin]}]]] \
        -force_to_die_boundary
}
set halo_top [expr {$tallest + $halo_y}]
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude bottom:* \
    -exclude left:0-$halo_top -exclude right:0-$halo_top

# ----------------------------------------------------------------------------
# Placement: no one-site gap, then fillers largest first
# ----------------------------------------------------------------------------

# The predriver of each driver stands in the lowest row over it, at the first site
# right of the driver's VDD strap and its blockage, near the driver's gate pins, so
# that its PG and NG routes stay within the route limit; left to the global placer,
# the NG route of a 16 mA driver once came out at 149 ohm.
foreach {name slot} $drivers channel {u_channel0 u_channel1 u_channel2 u_channel3 u_channel4 u_channel5} {
    set inst [$block findInst $channel]
    if {$inst == "NULL"} {
        error "padctl: no instance $channel"
    }
    lassign [pin_span $block $name VDD] left right
    set strap [expr {($left + 2.0 - $core_x0) / $site_width}]
    set first ""
    foreach span $merged {
        if {[lindex $span 0] <= $strap && $strap <= [lindex $span 1]} {
            set first [lindex $span 1]
        }
    }
    if {$first == ""} {
        error "padctl: no blockage over the VDD strap of $name"
    }

    # the lowest row that holds the predriver's sites over this driver
    set x0 [ord::microns_to_dbu [expr {$core_x0 + $first * $site_width}]]
    set x1 [expr {$x0 + [[$inst getMaster] getWidth]}]
    set top [[[$block findInst $name] getBBox] yMax]
    set near_row ""
    foreach row [$block getRows] {
        set box [$row getBBox]
        if {[$box yMin] < $top || [$box xMin] > $x0 || [$box xMax] < $x1} {
            continue
        }
        if {$near_row == "" || [$box yMin] < [[$near_row getBBox] yMin]} {
            set near_row $row
        }
    }
    if {$near_row == ""} {
        error "padctl: no row over $name holds $channel from site $first"
    }

    # clear of every strap blockage
    set last [expr {$first + [[$inst getMaster] getWidth] / [ord::microns_to_dbu $site_width]}]
    foreach span $merged {
        if {[lindex $span 0] < $last && $first < [lindex $span 1]} {
            error "padctl: $channel from site $first meets the blockage over sites [join $span { to }]"
        }
    }

    $inst setOrient [$near_row getOrient]
    $inst setLocation $x0 [[$near_row getBBox] yMin]
    $inst setPlacementStatus FIRM
    puts "padctl: $channel at site $first of row [$near_row getName]"
}

# -disallow_one_site_gaps is deprecated in this OpenROAD; the gap test shows that
# detailed placement mends a one-site gap between cells with it or without it, and
# that filler placement stops (DPL-0002) on a one-site gap at the end of a row.
# at 0.8 the six-driver die left a one-site gap at the end of a cut row beside
# u_channel9, which filler placement cannot take
global_placement -density 0.85
detailed_placement -disallow_one_site_gaps
filler_placement {FILL4 FILL3 FILL2}
check_placement -verbose

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

global_route
detailed_route -droute_end_iter 20 -verbose 0 -output_drc $out/5_route_drc.rpt
set violations [detailed_route_num_drvs]
puts "padctl: detailed routing left $violations violations"
if {$violations != 0} {
    error "padctl: detailed routing left $violations violations, see $out/5_route_drc.rpt"
}

write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
