FOLIO design review
===================

This table holds the findings against the plan, as the project has taken them up. R1 to R10 come from the plan's design review, C1 to C3 from a second review of the plan, Q1 to Q5 from the plan's second review round, F1 onwards were found while building the library, V1 to V9 come from a review of the first built driver (OUTDRV_S) by a reviewer who had not worked on it, W1 to W4 from a review of OUTDRV_T, the drive bench and the bounded sizing run by another such reviewer, F8 onwards again from building (F11 to F16 with the logic cells), A1 to A7 from a review of the area model by a third reviewer who had not worked on it, L1 to L9 from a review of the logic cells by a fourth, P1 to P7 from the plan's third review round, with F17 found by the study that P1 asked for, B1 onwards from a review of the interlocked PREDRV by a fifth reviewer who had not worked on it, F21 onwards from building the routed block, K1 to K9 from a review of the routed block by a sixth reviewer who had not worked on it, R4-1 to R4-5 from the plan's fourth review round, F24 from building the race-closed predrivers, R5 rows from a review of the race-closed predrivers by a seventh reviewer who had not worked on them, R6 rows from a review of the kit-side benches, the disable arcs and the whole-path timing by an eighth, D1 to D11 from building the first step of the drive series (the 16 mA pair at least height), D-R rows from a review of that step by a ninth reviewer who had not worked on it, D12 onwards from building the second step (the 4 mA and 30 mA classes), D-S rows from a review of that step by a tenth reviewer who had not worked on it, and E1 from an issue filed against the README after that step. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names that part and its row in signoff/pending.

1 Findings
----------

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - pSD copied from lclayout's P diffusion has no enclosure, so every logic cell fails pSD.c, pSD.c1, pSD.i and pSD.i1, and a tap left without pSD becomes N+.
     - high
     - The pass after lclayout (folio/logic/post.py) takes lclayout's P+ marks from a scratch layer, draws pSD as two bands from edge to edge (over the PMOS row and over the ptap row), NWell and ThickGateOx over the row, and refuses a cell whose P diffusion lies outside the bands or whose N diffusion comes within pSD.d of them. The tech file's N-to-P diffusion spacing is NW.d1 + NW.c1. The kit DRC ran on INV_X4 alone before PREDRV was generated.
     - tests/test_post.py, and drc, abutment and lvs of INV_X4 and PREDRV in every signoff run.
   * - R2
     - A contact column on the butted source and island junction of OUTDRV_T breaks Cnt.g1, Cnt.g2 and pSD.j1. A column on each side hides the deleted-island fault.
     - high
     - Island contacts wholly inside the island, uncontacted source strips of at least 0.40 um, LVS of the intact cell before the fault is planted.
     - tests/test_slice.py (island sizes and group checks), tests/test_outdrv.py (2 and 8 islands), signoff drc and lvs on OUTDRV_T, and the [[fault]] island_deleted (lvs of OUTDRV_T) of every signoff run.
   * - R3
     - A shrunk d only adds margin to G0 > d + L + S, so the rule alone cannot catch it.
     - high
     - The as-drawn G0 check (folio/driver/g0check.py) measures d, L, S and G0 of every slice and requires each to equal its request on the 5 nm grid. The generator refuses d below 1.0 um.
     - tests/test_g0check.py (d 5 nm off, d at 0.5 um), tests/test_slice.py (ballast floor), and the [[fault]] entries g0_cut and d_shrink_g0 of every signoff run. The AD/PD half is the [[fault]] d_shrink_adpd (make area-check, AD -46.3 % in each NMOS slice), with a per-slice limit of 1 %.
   * - R4
     - A one-site gap in a routed row leaves 0.48 um of NWell and ThickGateOx space, below NW.b and TGO.e.
     - high
     - FILL2, FILL3 and FILL4 (folio/logic/filler.py) carry the same NWell, ThickGateOx, tap rows and rails as the logic cells. Since the wells and thick oxide reach past the cell edge (F13), a one-site gap is bridged and stays empty, and empty gaps of two and three sites break TGO.e and NW.b, so every wider gap is filled (see L3). The routed block padctl places with one-site gaps forbidden and fills with FILL4, FILL3 and FILL2, and its rows are checked for one-site and unfilled gaps (folio/block/placement.py).
     - tests/test_filler.py (gaps of 2 to 7 sites filled and merged, a one-site gap left empty with wells and oxide merged), tests/test_block.py (the gap fixture through OpenROAD's detailed and filler placement, F23), `make block` and the routed check of every signoff run (kit DRC and LVS of padctl).
   * - R5
     - The class names cannot be slow-corner or VOL limits. The kit defines a class at tt with the pad at the far rail.
     - high
     - OUTDRV_S is sized at tt, 25 C, Vds = Vgs = 3.3 V, to 16.0 mA plus 15 % for extraction. The class rows of the drive bench hold at tt only. At ss and at VOL and VOH the limit is the kit cell of the class, measured in the same deck (benches/kit_drive.sp, Q5).
     - benches/drive.sp on the extracted OUTDRV_S and OUTDRV_T, spec rows outdrv_*_class, and the margin rows outdrv_*_kit_margin of benches/kit_drive.sp at tt and ss, of every signoff run.
   * - R6
     - Eq. 4 names CJ, CJSW and CJGATE, but the hv devices are PSP with JUNCAP2 parameters, and a whole-driver AC bench includes overlap capacitance.
     - medium
     - JUNCAP2 parameters with the corner factor, read from the kit's model files, compared per device type with and without the junction at 0 V (benches/drain_cap.sp, folio/drain_cap.py). See A1 to A4 for how each term is isolated.
     - tests/test_area_model.py (hand calculation, reader), tests/test_drain_cap.py (hand slice simulated, limit cases), make drain-cap in CI.
   * - R7
     - The kit pad cell cannot run on the drivers' bench, and its outline holds diodes and a level shifter.
     - medium
     - A bench of its own and the clamp devices' area for the comparison. The bench is benches/kit_drive.sp, a command bench that runs the kit's sg13g2_io SPICE beside the extracted drivers (R4-2). The area comparison is not built.
     - The kit_drive bench of every signoff run. The area half is not covered yet (library:datasheet:ids_per_area).
   * - R8
     - lclayout's minimum-area fix runs z3 without a limit.
     - medium
     - lclayout runs with 20 placement candidates, 200 routing iterations and a z3 resource limit set before it starts (folio/logic/lclayout_run.py). Its minimum-area fix is off, because it returned UNSAT on every cell tried, and the pass after lclayout meets M1.d and Mn.d, so no step of the present technology calls z3 (see L6). A cell falls back to folio/logic/fallback.py when lclayout exhausts a limit, raises after it has started placing, fails its own LVS or logs a failed minimum-area fix, or when the pass refuses it, and a fallback must stand in signoff/pending as library:lclayout:CELL with its reason first. A log that is neither a clean run nor a known failure stops the build.
     - tests/test_lclayout_run.py (a recorded log for each cause, garbled and truncated logs), tests/test_fallback.py. In the run of 2026-12-22 both cells were built by lclayout.
   * - R9
     - With the outline fixed at the pad width, OUTDRV_S and OUTDRV_T have the same area.
     - medium
     - Each slice is its own child cell of the driver, so its box can be read apart from the outline.
     - doc/area_report.md, Table 4 (area per unit W from the slice boxes: OUTDRV_T over OUTDRV_S 1.104 NMOS, 1.175 PMOS), tests/test_area_report.py.
   * - R10
     - The LEF macro is sg13g2_IOPadOut16mA, OUTDRV claims no abutment in the ring, and Verilog was missing from [[rebuilt]].
     - low
     - folio/kit.py reads the SIZE of sg13g2_IOPadOut16mA. [[rebuilt]] holds the LEF now, and takes Verilog when it is written.
     - tests/test_kit.py (80 x 180 um), the rebuilt check of every signoff run.
   * - C1
     - In OUTDRV_T the outer sources are served only by island contacts, at least 0.49 um from the gate, so G0 > d + L + S with S at 0.11 um passes a G0 that is too small by up to 0.38 um.
     - high
     - The as-drawn G0 check takes, for every gate, the distance from its drain contact to the nearest contact in the source diffusion beside it, island contacts included, and requires the smallest G0 to exceed the largest such sum. OUTDRV_T's default G0 must be set from it when the cell is built.
     - tests/test_g0check.py (a source served at 0.49 um fails with G0 = 1.75 um and passes with 2.10 um), tests/test_slice.py (the input check refuses G0 = 2.09 um and takes 2.095 um with islands), and `make g0-check` on OUTDRV_T (G0 2.100 > 2.090 um).
   * - C2
     - The PAD capacitance bench is held only to its own limit, so a Liberty writer that writes twice the capacitance passes.
     - medium
     - benches/pad_cap.sp takes the AC admittance at 1 MHz at 11 PAD biases from 0 V to VDD and averages it with trapezoid weights. `make pad-cap` runs it at tt and ss and fails when a driver's figure differs from the PAD capacitance of the Liberty file of that corner by more than 5 %. At tt the bench gives 149.8 fF for OUTDRV_S against the Liberty's 149.6 fF.
     - tests/test_check.py (4.9 % and 5.1 % each way, a doubled and a halved value, a missing, garbled or incomplete Liberty file), `make pad-cap` in .ci/run (stage kit-side), and the [[fault]] pad_cap_doubled (the Liberty writer doubles PAD's capacitance, make pad-cap fails) of every signoff run.
   * - C3
     - FILL2 and FILL4 make only even widths, so a legal gap of 3, 5 or 7 sites cannot be filled.
     - medium
     - A FILL3 cell, and a test of filler placement on gaps of 2 to 7 sites.
     - tests/test_filler.py (gaps of 2 to 7 sites, largest filler first), drc and abutment of FILL3 in every signoff run.
   * - Q1
     - signoff's logic check proves a float by a weak pull sized for small cells, and OUTDRV's PAD holds 150 to 180 fF with the driver off, so the PAD float fails at tt and ss.
     - high
     - Confirmed with the characterised views: PAD stood at 3.450 V and 0.701 V at tt (3.168 V and 0.748 V at ss) where 10 % of the swing is needed. The item stays open under 'tool:' rows, and benches/outdrv_off.sp stands in, with PAD forced to each rail and its current held below 1 uA at tt and ss. No `levels` on PAD and no '?' vectors.
     - folio:logic:OUTDRV_S/* and folio:logic:OUTDRV_T/* in signoff/pending, [[spec]] rows outdrv_*_off_* of every signoff run.
   * - Q2
     - Filling with FILL2 and FILL4 only leaves three-site gaps unfilled, and OpenROAD's filler placement then stops.
     - high
     - block/padctl.tcl runs `filler_placement {FILL4 FILL3 FILL2}`.
     - tests/test_block.py (test_fixture_fills_every_row: gaps of 2 to 7 sites, a 131-site remainder and rows cut at a halo, all filled by OpenROAD), `make block` and the routed check of every signoff run.
   * - Q3
     - pSD grown around each diffusion leaves a pSD space below pSD.b between abutted cells.
     - high
     - pSD is drawn as edge-to-edge bands by the pass after lclayout (see R1), and abutment passes for every pair.
     - abutment of every signoff run, tests/test_post.py, and the kit DRC of the routed block padctl, in which PREDRV, INV_X4 and the fillers abut in placed rows, in the routed check of every signoff run.
   * - Q4
     - With PG = 0 and NG = 1 illegal, PAD never goes straight between the rails, the arc set was unstated, and signoff does not re-simulate disable tables.
     - medium
     - OUTDRV has two three_state_enable arcs (PG negative unate with cell_rise, NG positive unate with cell_fall) and two three_state_disable arcs on PAD held by 1 kohm to the far rail, and no combinational PAD arc. benches/disable_arcs.sp, a deck written apart from the characteriser, gives each disable arc's delay and transition at 0.2 ns and 1 pF, where PG's and NG's delays lie 25 to 34 % apart, and `make disable-check` fails when the Liberty table at that point differs by more than 5 %.
     - arcs and liberty of every signoff run for the enable arcs; `make disable-check` in .ci/run (stage kit-side) for the disable arcs, and tests/test_check.py (a factor of 2 either way, 4 % and 6 %, PG's and NG's tables exchanged, a point between grid rows, whose interpolated value is checked).
   * - Q5
     - A [[spec]] row has one limit at every corner, so the kit cell cannot be the limit at ss and at VOL from another bench.
     - medium
     - benches/kit_drive.sp holds OUTDRV_S, OUTDRV_T and sg13g2_IOPadOut16mA in one deck and prints FOLIO less the kit for sink and source at Vds = Vgs = VDD, at VOL and at VOH, each a [[spec]] row with min = 0 at tt and ss. The class rows hold at tt only, with the kit's definition as their reason. The smallest margin is 0.64 mA (source at VOH, ss).
     - [[spec]] rows outdrv_*_kit_margin of every signoff run.
   * - F1
     - signoff accepts a pending row under the configuration's name (folio) only for one of its own checks, so the plan's key folio:lclayout:CELL is refused with SIGNOFF ERROR.
     - low
     - The project's own rows use the name library (library:lclayout:CELL for a fallback cell).
     - Every signoff run reads signoff/pending.
   * - F2
     - The kit's rule table has no Mn.c1 (Metal2 endcap enclosure of Via1).
     - low
     - The generator takes Vn.c1, which has the same 0.05 um value in the layout rules.
     - signoff drc on OUTDRV_S.
   * - F3
     - The supply current of each slice reaches its pin through the Metal1 guard ring band and a few Metal2 straps. Current density is not a signoff check, and no own check has been written.
     - medium
     - In the 16 mA drivers of the drive series every inner source column is collected on a Metal2 stripe to a source plate, and only the outer sources reach the plate through the ring band. `make current-density` checks every column, the ring band and cuts and the pins at the rated current of the drive bench (row D3).
     - `make current-density` in .ci/run, tests/test_density.py.
   * - F4
     - The plan places every pin at the slice top. The kit pad cell has its pad pin at the bottom edge and its core pins at the top.
     - low
     - PAD is on Metal2 at the bottom edge, and PG, NG, VDD and VSS at the top edge. The NMOS slice is mirrored so that its comb faces PAD.
     - signoff lef and lvs on OUTDRV_S.
   * - V1
     - The G0 check took drains and sources by position alone. A slice wired with PAD on its sources (0.11 um from the gate) and its supply on its drains passed the G0 check, drc and lvs, because source and drain are interchangeable in LVS.
     - high
     - The G0 check follows the PAD net from its label through Metal2, Via1, Metal1 and contacts, and requires PAD on every drain and on no source.
     - tests/test_g0check.py (PAD on sources, a slice without PAD wiring, no PAD label), and the [[fault]] pad_on_sources of every signoff run.
   * - V2
     - The generator accepted slices that break LU.a (fingers 45 um wide) and Slt.c (a drain Metal2 wider than 30 um both ways). The kit deck caught them only at the end.
     - medium
     - The generator refuses them, with LU.a or LU.b from the centre of the fingers to the inner ring and Slt.c on the drain Metal2.
     - tests/test_slice.py, just inside and just past each limit.
   * - V3
     - The G0 check saw only the Activ of the slice cell, so Activ drawn in the top cell inside the G0 gap passed.
     - medium
     - The check takes Activ from the flattened top cell, moved into slice coordinates, and requires each slice to be placed once.
     - tests/test_g0check.py (a square in the top cell 0.6 um from a drain, a slice placed twice).
   * - V4
     - Finger widths from 0.30 to 0.63 um passed the input checks and then stopped the generator, because no Via1 fits the drain strap.
     - medium
     - The generator refuses them under V1.a.
     - tests/test_slice.py (w 0.64 um passes, 0.635 um fails).
   * - V5
     - Folding was replaced by a refusal with no pending row, the height refusal gave no area, and current density (F3) had no pending row.
     - medium
     - Pending rows library:driver:folding and one for current density, which the current-density check of the drive series closed (row D3). The height refusal gives the slice area.
     - signoff/pending, printed by every CI run.
   * - V6
     - The G0 check did not hold measured d to the ballast floor and did not measure w.
     - low
     - Both are checked on every gate.
     - tests/test_g0check.py (d 0.995 um, w 5 nm off its request).
   * - V7
     - The largest d + L + S and the nearest contact were tested in one order only.
     - low
     - Mirrored island slices and an island with two contact columns.
     - tests/test_g0check.py.
   * - V8
     - The Metal2 space in the driver assembly and the slice width in the sizing script were typed in.
     - low
     - The assembly reads Mn.f. The sizing script takes the slice width from the generator and the limit from the pad cell.
     - tests/test_sizing.py.
   * - V9
     - The driver cells are listed in the Makefile, in folio/driver/cells.py and in signoff/folio.toml. A cell missing from the last is built but never signed off.
     - low
     - A test compares the three lists.
     - tests/test_cell_lists.py.
   * - F5
     - The planted G0 cut was written as d + L + S less 5 nm. With islands the rule is d + L + 0.49 um, so on OUTDRV_T the same patch would cut G0 by 0.385 um, far below the rule, and no longer test the 5 nm edge.
     - low
     - The row plan gives the largest drain contact to serving contact distance (reach), and the patch draws the ring at reach less 5 nm (1.705 um on OUTDRV_S, 2.085 um on OUTDRV_T).
     - The [[fault]] g0_cut of every signoff run.
   * - F6
     - ngspice exits with 0 when a failed operating point inside a control loop is followed by one that converges, and its transient op fallback runs outside itl1. A sizing sweep with a point that did not converge could pass on its exit code alone.
     - medium
     - The sizing deck and the drive bench set itl1 = 100 with gmin stepping, source stepping and transient op turned off. run_sizing.py fails on any ngspice failure line, whatever the exit code.
     - tests/test_sizing.py (a junction deck one iteration past its itl1 fails, at its itl1 converges).
   * - F7
     - OUTDRV_S and OUTDRV_T hold the same devices, and the extraction has no wire resistance, so their drive figures are equal. A drive bench that instanced OUTDRV_S in place of OUTDRV_T would pass every drive row.
     - low
     - A test requires each condition of the deck to instance its own driver, with its own pad node and gate levels.
     - tests/test_drive_bench.py.
   * - W1
     - The planted exchange of sink and source at the far rail was caught only because the present PMOS and NMOS sizes give currents 1.7 % apart. A bare PMOS of 16 fingers of 8.05 um gave 19.239 mA at tt against 19.211 mA of the NMOS, within the 0.5 % bound, so a future sizing could let the exchange pass.
     - medium
     - The reference rows are tightened to 0.1 % (measured departure at most -0.016 %), and bare devices at VOL and VOH are added, where sink and source lie 19 % apart whatever W is. A test keeps the far-rail bound below half the sink and source separation of the sizing run.
     - Spec rows outdrv_*_vol_reference and outdrv_*_voh_reference, the [[fault]] entries drive_swap and drive_swap_vol, tests/test_drive_bench.py.
   * - W2
     - The VOL and VOH figures had no second simulation and no limit, so a wrong pad bias (VOH source at 0.4 V) would pass every row.
     - low
     - Bare devices at the same biases with 0.1 % rows, and a test that each driver condition and its bare device hold the pad at the same voltage.
     - tests/test_drive_bench.py (test_pad_biases), spec rows outdrv_*_vol_reference and outdrv_*_voh_reference.
   * - W3
     - NMOS islands drawn without pSD are N+ source diffusion, so the finger groups lose their substrate tie, and the G0 check, drc and lvs all passed such a layout.
     - low
     - The G0 check requires a source served from further than S to be served by a contact inside pSD (NMOS) or clear of it (PMOS), with pSD taken from the flattened top cell.
     - tests/test_g0check.py (NMOS island without pSD in both mirror orders, PMOS island under pSD, pSD in the top cell), the [[fault]] island_implant_dropped.
   * - W4
     - With the seconds time-out gone, an ngspice hang that is not a Newton loop would stall the tests and CI until the 60 minute limit, with no message naming the deck.
     - low
     - None. The project bounds runs by count, never by seconds, because a wall-clock limit fails a good run on a slow machine. Every analysis of the deck is bounded by itl1, with gmin stepping, source stepping and transient op turned off, and the deck runs a fixed number of points.
     - Not covered. CI's 60 minute limit is the only stop for a hang of another kind.
   * - F8
     - The written netlist of signoff extract carries no device positions, and Magic writes it in another device order than its .ext file, so devices cannot be placed in slices from the netlist alone.
     - medium
     - Each .ext record (with its position) is matched to a netlist device of equal model, nets and geometry, with node names mapped through Magic's own netlist, which keeps the written order. Equal devices are interchangeable. A record or device left unmatched, a device in no slice or in two, and a slice without exactly N devices all fail.
     - tests/test_extraction.py, tests/test_area_check.py, make area-check in CI.
   * - F9
     - The kit's sg13_hv_nmos and sg13_hv_pmos subcircuits replace a zero source area by their own default geometry, so zeroing the junction of a device with PAD on its source would change both of its junctions.
     - medium
     - Such a device is turned round (drain and source exchanged with their areas) before AD and PD are set to 0. A probe on OUTDRV_S gave the same PAD capacitance to seven digits with every such device turned round and no junction removed.
     - tests/test_drain_cap.py (test_pad_on_source_is_turned_round, test_source_without_area_is_refused).
   * - F10
     - The bench reads signoff's work folder (build/signoff/folio.extract.CELL/cells/CELL) for Magic's .ext and netlist, a layout that signoff does not document.
     - low
     - None. If signoff moves the folder, make area-check fails with the missing file named, and never passes.
     - tests/test_area_check.py (missing files).
   * - F11
     - lclayout keeps wires apart by their width but does not see its square via pads, so Metal1 and Metal2 pads of two nets on neighbouring tracks came within M1.b and Mn.b.
     - high
     - The tech file's wire widths equal the pad widths (0.30 um Metal1, 0.29 um Metal2), so lclayout's own conflict rule keeps the pads apart.
     - drc of INV_X4 and PREDRV in every signoff run.
   * - F12
     - lclayout leaves Metal1 and Metal2 gaps below the space rule between shapes of one net, where it climbs to Metal2 and comes back.
     - medium
     - The pass fills a gap below the space rule when Via1 and metal join both shapes into one net (klayout.db netlist extraction), and leaves gaps between nets to the DRC.
     - tests/test_post.py (test_same_net_gap_is_filled_and_other_nets_are_left).
   * - F13
     - A Metal2 pad on the edge track lay within Mn.b of the pad of the flipped row across the rail, and tap rows cut short of the cell edge left 0.18 um Activ gaps between neighbours and rows. Both failed only in the abutment check.
     - high
     - 18 tracks at 0.41 um pitch put the edge tracks 0.295 um inside the cell, inside 0.60 um rails, so an edge pad keeps Mn.b/2 from the edge. Tap rows run the full width in every cell and filler, with NWell, ThickGateOx and the ptap pSD reaching NW.e1, TGO.a and pSD.c1 past the edge.
     - abutment in every signoff run, tests/test_filler.py.
   * - F14
     - lclayout put an NMOS and a PMOS gate contact of one column on the two middle tracks, 0.12 um apart in GatPoly (Gat.b).
     - medium
     - The two middle tracks stand one poly head plus Gat.b apart (3.54 and 4.02 um).
     - drc of PREDRV in every signoff run.
   * - F15
     - lclayout converts a finger width as int(offset + w * 1e-6 / db_unit), which truncates, so an NMOS finger of 2.19 um came out as 2189 nm, off the 5 nm grid, and failed lclayout's own LVS.
     - medium
     - Finger widths are chosen to convert exactly (2.17 um), and a test checks every width of the lclayout netlists against lclayout's arithmetic for both rows.
     - tests/test_logic_netlists.py.
   * - F16
     - lclayout's router walks sets of objects hashed by their address, so INV_X4 came out routed three ways in three runs, and CI's layout differed from the committed LEF.
     - high
     - lclayout ran under setarch -R with a fixed environment and PYTHONHASHSEED = 0, which gave the same layout from different folders, repository paths and outer environments under Python 3.11. Superseded by P1: the address dependence was the hash of None, and the build interpreter is now Python 3.13, where setarch -R is not needed.
     - tests/test_lclayout_run.py (test_layout_repeats_with_address_randomisation), rebuilt in every signoff run.
   * - A1
     - The junction total was the only limit, and its bottom part is 95 to 98 % of Eq. 4, so an Eq. 4 with cjorsti and cjorgat exchanged, the STI term on PD instead of PD - W, or the gate term doubled all passed.
     - high
     - A run with the cjorsti factor doubled isolates the STI-edge part, and the bottom part is what AD = PD = 0 removes less it. Each part and the sum must lie within 5 % of its Eq. 4 term.
     - tests/test_drain_cap.py (test_each_part_has_the_limit, test_hand_slice_tells_an_exchanged_sidewall_and_gate_term).
   * - A2
     - A doubled corner factor that has no effect (a .param placed before the corner library) gave a gate-edge part of 0 and still passed the total.
     - medium
     - The per-part limit of A1 fails a part of 0 (-100 %).
     - tests/test_drain_cap.py (test_doubled_factor_without_effect_fails).
   * - A3
     - The model's junction capacitance at 0 V lies above its zero-bias parameter, by (1 + 2k)/(1 + k) with k = (0.1 / (1 - 2^(-1/p)))^2 and p the largest grading coefficient of the three parts. That is 1.0117 for sg13_hv_nmos and 1.0159 for sg13_hv_pmos, and it takes part of the 5 % limit.
     - low
     - None, the limit is kept. The measured bottom parts are +1.17 % and +1.59 %, equal to the factor. The NMOS STI-edge part is +3.97 % and its gate-edge part +0.30 %, which fits a gate-edge length about 0.06 um per finger shorter than W with the STI edge longer by the same amount. doc/area_report.md gives each part.
     - doc/area_report.md, Table 5.
   * - A4
     - Eq. 4 splits PD into an STI edge PD - W and a gate edge W as the model does with swjuncap = 3. A kit model with swjuncap = 2 takes the whole PD as STI edge, and the total would still pass.
     - low
     - The junction reader refuses a model card whose swjuncap is not 3.
     - tests/test_area_model.py (test_other_junction_perimeter_convention).
   * - A5
     - The report took the commit when it was written, not when the checks ran, and its two inputs were not tied to each other, so it could name a run that did not make its figures.
     - medium
     - Both checks record the commit, the tree state and a digest of each netlist. The report names the commit of its inputs and refuses inputs from different runs. CI writes the report to build/area on every landing.
     - tests/test_area_report.py (test_inputs_of_different_runs_are_refused).
   * - A6
     - Rows were removed from signoff/pending while the design review still named them, and the report was not committed.
     - low
     - doc/area_report.md is committed with its run, and a test requires every library: key named in this table to stand in signoff/pending.
     - tests/test_cell_lists.py (test_review_keys_are_pending).
   * - A7
     - The parser's own test cases are written in its own reading of Magic's format, and a device with m or nf above 1 would count once.
     - low
     - A device with m, nf or ng other than 1 is refused. Magic's real output is read only by make area-check in CI, because extraction output is never committed.
     - tests/test_extraction.py (test_multiplied_device_is_refused), make area-check in CI.
   * - L1
     - lclayout's layout still changed under an unlimited stack limit (the kernel's legacy memory layout), so a runner with `ulimit -s unlimited` would have failed rebuilt. The repeat test changed only the folder, and two runs matched by chance about one time in eight.
     - high
     - The lclayout process got a fixed 8 MiB stack limit. Superseded by P1: under Python 3.13 the layout does not follow addresses, so the limit is removed, and the test with the parent's stack unlimited still passes without it.
     - tests/test_lclayout_run.py (test_layout_repeats_under_an_unlimited_stack), rebuilt in every signoff run. Another machine architecture was not tried.
   * - P1
     - Under a fresh machine's PATH both venvs were made by Debian's Python 3.13, while the committed LEF came from a pyenv Python 3.11.7. lclayout routed INV_X4 and PREDRV another way, PREDRV put two Via1 of net A 0.185 um apart (V1.b), and rebuilt and lef failed. Under 3.11 the layout followed memory addresses, because lclayout's routing nodes hold None, whose hash is an address before Python 3.12 (three builds of INV_X4 with address randomisation on gave three layouts). Under 3.13 it follows only the string hash seed.
     - high
     - The Makefile names the build interpreter once (PYTHON3, the system python3 that .ci/run installs), makes both venvs with it, and stops when a venv's pyvenv.cfg gives another version (folio/interpreter.py). setarch -R and the stack limit are removed. The pass after lclayout drops a Via1 within V1.b of another on the same Metal1 and Metal2 shape, after the same-net gap fill has joined their pads. The committed LEF are rebuilt under 3.13.
     - tests/test_interpreter.py, tests/test_lclayout_run.py (test_layout_repeats_with_address_randomisation), tests/test_post.py (test_same_net_vias_185_nm_apart_become_one, test_via_space_limit, test_vias_not_joined_on_both_metals_are_left, test_pass_joins_the_metal1_pads_and_drops_one_via), and drc, abutment, lef and rebuilt of every signoff run. A study built both cells under Python 3.11.7 (with setarch -R) and 3.13.5 at hash seeds 0, 1, 2, 3, 7 and 42, and ran each of the 24 variants through signoff drc, lvs and abutment in a scratch configuration. With the pass of P1 and F17 all 24 were clean, all 12 PREDRV layouts differed and lclayout built every one. A second study on the tree of commit c441a7c, where the fallback draws PREDRV, built both cells under 3.11.7 (without setarch -R) and 3.13.5 at the same six seeds, three times each, and ran signoff drc and lvs on all 36 builds in a scratch configuration. All were clean, INV_X4 was 6 sites and PREDRV 56 sites wide in every one, and PREDRV had one geometry. INV_X4 had one geometry per seed under 3.13, and 8 geometries in 18 builds under 3.11, where a seed did not repeat. 3.13 at seed 0 gave the committed geometry in each build, and two of the 18 builds under 3.11 gave it by chance. The studies are not run in CI.
   * - P2
     - PREDRV sized by skew let the output devices overlap at the thresholds on every edge and corner, because both gates start to move on the same edge of A.
     - high
     - See L2. The order is made by the interlock, not by sizes.
     - As L2.
   * - P3
     - PREDRV senses only its own pins and the extraction holds no wire resistance, so a bench on the bare pair meets its margin by construction.
     - high
     - The bench puts a stated resistance between PREDRV and the driver, with no route capacitance (B6). Since K4 the copies that judge the order carry 230 ohm on the outgoing gate and none on the incoming one, and the copies for delay and EN carry 150 ohm on both. The routed block keeps its PG and NG routes within 120 ohm, and `python -m folio.block` fails a route above it.
     - benches/predrv_bbm.sp in every signoff run, `make block` (folio/block/routes.py), tests/test_block.py (a hand calculation of 100 um of Metal2 and two Via2, routes just inside and just past 120 ohm).
   * - P4
     - A driver placed as a fixed macro cuts rows at a fraction of a site, and the row cells' wells meet the driver's rings at unplanned spacings.
     - high
     - Each driver in padctl has its origin on the site grid and a halo of TGO.e plus the row cells' largest overhang (1.48 um across, 1.63 um up and down), and `cut_rows` removes every site and row it touches (F22).
     - tests/test_block.py (the halo against TGO.e of the kit and the overhangs of a drawn filler, rows cut at the halo in the gap fixture, a row just inside and just outside a halo), `make block`, and the kit DRC of padctl in the routed check of every signoff run.
   * - P5
     - The 30 mA class doubles PREDRV's gate load, and the outgoing gate's swing adds to every PAD edge.
     - high
     - Two OUTDRV_S in parallel behind one PREDRV kept both margins at tt, ss, ffh, sf and fs but not at ff (-38.5 ps), so the 30 mA class has a predriver of its own, PREDRV_X2, with twice the output stages and its PG sense sized with them. benches/predrv_x2_bbm.sp drives it into two OUTDRV_S with 15, 30 and 0.1 pF, 230 ohm on the outgoing gate, and prints the margins at 178 ohm too. The two-driver copies behind PREDRV are removed.
     - [[spec]] rows predrv_x2_* of every signoff run, benches/predrv_x2_bbm.result (ff, ffh, sf, fs) rebuilt in every CI run, and the race sweep of PREDRV_X2 (make predrv-race, rows predrv_x2_race_*). The 30 mA drivers are built since the drive series' second step, and PREDRV_X2's benches drive them (D-S3).
   * - P6
     - Once PG waits for NG, the A-to-PG delay depends on the load on NG, which a table indexed by PG's load cannot hold.
     - medium
     - Not built yet. It belongs to the characterisation.
     - Not covered yet (the folio:liberty and folio:arcs rows of signoff/pending).
   * - P7
     - At 0.7 V from the rail each 16 mA output device still carries about 50 uA, so a margin at that level does not mean no shoot-through.
     - medium
     - The off level is 0.45 V from each rail (B3). A DC sweep in the same deck gives the current there against the on current, held below 0.1 % by [[spec]] rows, and the shoot-through charge and the held-off gate's largest excursion are reported beside the margins.
     - [[spec]] rows predrv_n_off_level, predrv_p_off_level and predrv_*_kick of every signoff run, and the ff, ffh, sf and fs columns of benches/predrv_bbm.result.
   * - F17
     - In the study of P1, PREDRV under Python 3.13 and hash seed 1 left two Metal1 shapes of PG 0.11 um apart (M1.b). They are joined only through their contacts on one diffusion, which the same-net gap fill did not follow. With the pass before P1, seven other variants broke V1.b.
     - medium
     - The gap fill follows contacts, source and drain diffusion (Activ less GatPoly) and gate poly as well as metal and Via1.
     - tests/test_post.py (test_metal1_pads_on_one_diffusion, with a gate between the contacts as the case that must stay apart).
   * - F18
     - The klayout.db fallback put Metal2 wires on the track below and above the two middle tracks, which stand 0.375 um from them for gate heads (F15), so two 0.2 um wires came 0.175 um apart (Mn.b) in the interlocked PREDRV. Its rule check used the nominal 0.41 um pitch only.
     - medium
     - The track assignment keeps Mn.b to wires on every track nearer than two half widths and Mn.b, not only on its own track.
     - tests/test_fallback.py (test_wires_keep_mn_b_across_the_middle_track_pair, in both orders, and two tracks a pitch apart that must both be used), drc of PREDRV in every signoff run.
   * - F19
     - lclayout 0.0.18 cannot build the interlocked PREDRV (39 devices). Its meta placer chose the hierarchical placer and found no placement in 11 minutes, and with a placement of the project's own the router did not converge in 60 iterations (3.6 minutes). At 200 iterations every build, and every fault rebuild, would wait about 12 minutes before the fallback.
     - medium
     - The fallback draws PREDRV, listed as library:lclayout:PREDRV with a reason that starts 'not run:'. Such a row, like a 'drc:' row, makes the build draw the cell with the fallback without starting lclayout. Whether lclayout can build the cell is not retried in CI.
     - tests/test_lclayout_run.py (test_row_that_says_not_run_forces_the_fallback in both orders, test_forced_cell_gets_no_lclayout_run), drc, lvs, abutment, pex and lef of PREDRV in every signoff run.
   * - F20
     - The break-before-make deck holds six PREDRV and driver copies. Its operating point did not converge within 100 Newton iterations, and a driver whose PAD is driven straight by a voltage-controlled source did not converge at all. With the thirteen copies of K4 it did not converge at ffh within 1000 iterations, with or without gmin and source stepping.
     - low
     - The supply and EN rise from 0 V in the first 1 ns, so the operating point is found with every node at 0 V, and the overlap is counted from 4 ns. itl1 stays at 300, without gmin or source stepping.
     - benches/predrv_bbm.sp in every signoff run, at tt and ss, and `make predrv-bbm` at ff, ffh, sf and fs.
   * - F21
     - pdngen's macro grid made no via between the drivers' Metal2 supply pins and the Metal4 straps that cross them (PDN-0232, then PDN-0233), with the pins' direction given either way and with a Metal3 stripe in the macro grid. It joins a macro pin only to the next layer up.
     - medium
     - block/padctl.tcl draws each tie itself: 2 x 2 Via2 and Via3 of the kit at the via array rules' 0.48 um cut pitch with a Metal3 pad, where the one strap of the pin's net crosses the pin, and it stops when a pin is crossed by no strap or by two. The straps are placed on the pins: OUTDRV_T's pins lie 0.16 um off, within their 2 um width.
     - `make block`, and the kit DRC and LVS of padctl (372 devices) in the routed check of every signoff run. The current density of the ties is open (library:block:tie_current).
   * - F22
     - The first routed padctl broke M2.b and V1.b at (93.02, 45.51) um, where pdngen had dropped a Via1 stack from a Metal4 strap onto a rail over an INV_X4. The Metal2 of a rail via reaches 0.1 um from the cell edge, and INV_X4 draws Metal2 0.15 um inside its own edge. `cut_rows` also leaves a row that already holds a fixed cell uncut under a driver.
     - medium
     - The planned Metal4 straps stand only over the drivers' supply pins, and a placement blockage of whole sites lies under every strap that pdngen draws (K1), left empty. `cut_rows` runs before any cell is placed, and the row check fails a row within a driver's halo. INV_X4 keeps its Metal2, so a block that wants more straps gets more blockages.
     - The kit DRC of padctl in the routed check of every signoff run, tests/test_block.py (test_row_holding_a_fixed_cell_is_not_cut).
   * - F23
     - `detailed_placement -disallow_one_site_gaps` is deprecated in this OpenROAD (DPL-0003). Detailed placement mends a one-site gap between two cells with the flag and without it, and one at the core's edge, but leaves a one-site gap between a cell and a row end cut at a halo, which filler placement then refuses with DPL-0002.
     - medium
     - The flag stays, and the build stops on DPL-0002 rather than leaving a hole. A one-site gap at a halo is refused, not mended, so a placement that leaves one stops the block build.
     - tests/test_block.py (test_one_site_gap_between_cells_is_mended with and without the flag, test_one_site_gap_at_the_core_edge_is_mended, test_one_site_gap_at_the_halo_is_refused).
   * - K1
     - The F22 fix did not hold. pdngen drew four Metal4 straps of its own, outside every placement blockage, to join the rails of the 12-site and 6-site row segments beside the drivers, and dropped rail vias at (89.76, 37.80) and (92.64, 45.36) um. The block was clean only because a PREDRV and fillers landed there. With u_en_high fixed at (91.68, 45.36) the router left no violation and the row check passed, but the kit DRC failed M2.b and V1.b at (93.02, 45.51), as in F22. The VSS rails of the lowest row and two of these straps also reached 0.3 um below the die edge.
     - high
     - padctl.tcl removes the row segments beside the drivers, so pdngen draws only the planned straps, and after pdngen it blocks whole sites under every Metal4 strap of VDD and VSS that it finds, merging blockages less than 4 sites apart. Three whole rows remain, and no supply metal lies below the die edge.
     - `make block` (padctl.log lists the two blockages, and the DEF holds four Metal4 straps) and the kit DRC and LVS of padctl in the routed check of every signoff run. The probe with u_en_high fixed was run by the reviewer on the earlier floorplan only.
   * - K2
     - The row check passed any empty gap under a placement blockage, whatever its width, and a test required a 2-site blocked gap between two INV_X4 to pass. Two INV_X4 with a 3-site gap fail NW.b in the kit deck, because their NWell overhangs the outline by 0.62 um.
     - medium
     - folio/block/placement.py fails an empty gap between two cells narrower than 4 sites (EMPTY_GAP_SITES). A gap at a row end is left to the halo and the core edge.
     - tests/test_block.py (test_empty_gap_under_a_blockage_just_below_and_at_the_least at 2, 3 and 4 sites, test_empty_gap_at_a_row_end_under_a_blockage_passes, and test_least_empty_gap_from_the_overhang_and_the_rules, which derives 4 from NW.b, TGO.e and the fillers' drawn overhang). The kit deck on 2, 3 and 4-site gaps was run by the reviewer without the maximal deck, so TGO.e was not judged there.
   * - K3
     - The decision that signals may cross a driver on Metal3 was never exercised, since no signal crosses either driver in padctl, and its reason (coupling to the PAD straps and gate combs) applies as much to a Metal3 wire over them. The README said the kit's pad cells obstruct as FOLIO does, but sg13g2_IOPadOut16mA obstructs every layer up to TopMetal2.
     - medium
     - The driver LEF obstructs Metal1 to Metal3, Via1 and Via2 over the outline, and signals may cross on Metal4 and above. The README describes the kit's obstruction as it is.
     - lef and rebuilt of every signoff run, tests/test_lef.py. The coupling of a Metal4 crossing to PAD and to the gate combs is not measured, and padctl still has no crossing.
   * - K4
     - The route limit took 20 ohm for the gate comb from OUTDRV_S alone, and left out PREDRV's own Metal2 pins (NG 15.2 um, up to 7.8 ohm). A resistance extraction with GatPoly at 7 ohm/sq, which the kit's Magic tech file leaves at zero, gives comb figures well above 20 ohm.
     - high
     - A resistance extraction of both drivers (KLayout, at the technology LEF's figures, cross-checked against Magic with poly at zero, 19.5 ohm on NG of OUTDRV_S, and by a hand sum within 0.1 ohm) gives pin-to-gate resistance up to 93.5 and 97.5 ohm on NG and PG of OUTDRV_S and 94.9 and 100.5 ohm on OUTDRV_T, and 29 to 39 ohm C-weighted. A lumped resistor on both gates cannot show the farthest outgoing finger against the nearest incoming one. The bench now judges the order on copies with 230 ohm on the outgoing gate (route 120, PREDRV pin 7.8, comb 100.5) and none on the incoming one. At ff the smallest fall margin fell from 65.0 to 17.0 ps, and every margin, overlap and shoot-through figure still meets its bar at all six corners. The route limit is 120 ohm.
     - [[spec]] rows predrv_*_margin, predrv_*_overlap and predrv_*_kick of every signoff run, benches/predrv_bbm.result for ff, ffh, sf and fs, tests/test_block.py (routes just inside and past 120 ohm). The extraction was run once on the layouts of commit c441a7c, with scripts kept outside the project, and is not repeated in CI. The 30 mA copies (two OUTDRV_S) keep the lumped 150 ohm.
   * - K5
     - pad_s and pad_t lie 0.16 um left of the drivers' PAD pin centres, where place_pin snapped them to a Metal2 track (PPL-0070), while the README said they were drawn over the pins.
     - low
     - The README says where they lie. The kit DRC of the merged GDS is clean with them there.
     - The routed check of every signoff run.
   * - K6
     - OpenROAD writes its errors to the log only, and the Makefile sent its output to /dev/null, so a failed block step left CI with no reason.
     - low
     - `make block` prints the last 40 lines of build/block/padctl.log when OpenROAD fails.
     - Not tested. The Makefile line was read, and the failing gap case was run by the reviewer with the same redirection.
   * - K7
     - .gitignore hides every .def, so the gap fixture was missing from the first commit of the block and any new DEF fixture would be dropped again.
     - low
     - .gitignore keeps DEF files under tests/cases and tests/fixtures.
     - `git check-ignore` on tests/cases/block/gaps.def, and the clean-clone CI run.
   * - K8
     - The halo test measured FILL2 alone, nothing checked that a driver's origin lies on the site grid, and nothing checks that a driver's layers stay inside its outline.
     - low
     - The halo and least-gap tests measure FILL2, FILL3 and FILL4, and the row check fails a block macro off the site grid. INV_X4 and PREDRV were measured from build/gds of 2026-12-23 and have the fillers' overhangs (NWell 0.62 um across and 0.77 um up, ThickGateOx 0.27 and 0.42 um), which no test repeats, because the tests run before the layouts are built. The drivers' layers lie 0.26 to 21 um inside their outline in the same measurement, and no check holds them there.
     - tests/test_block.py (test_halo_is_tgo_e_plus_the_largest_overhang, test_macro_on_and_off_the_site_grid at x and y 1 nm off).
   * - K9
     - The route's capacitance is reported but not bounded. The bench leaves it out because it raises the margins, shown at ff for 25 and 50 fF only (B6).
     - low
     - None. The routes of padctl hold 2.6 to 4.1 fF, well below the 50 fF that B6 ran.
     - `make block` (build/block/padctl.rpt).
   * - L2
     - PREDRV's break before make held at 50 % of the swing but not at the device thresholds, where the incoming device turned on 0.19 to 0.48 ns before the outgoing one was off (0.6 V crossings, tt, ss, ff, sf, fs). Shoot-through peaked at 0.11 mA with 15 pF on PAD and about 1.0 mA with 0.1 pF at tt. The bench covered only tt and ss and was not run in CI.
     - medium
     - Fixed by construction (P2). PREDRV is interlocked: PG = !(A & EN & NG_OFF) and NG = !(A | !EN | PG_ON), where NG_OFF and PG_ON come from sense inverters on PREDRV's own PG and NG pins with skewed switching points. benches/predrv_bbm.sp replaces benches/predrv_load.sp and runs in every signoff run at tt and ss, with the stated route (P3) and an off level of 0.45 V, shown by a DC sweep to leave each output device below 0.1 % of its on current (B3). `make predrv-bbm` runs the same deck at ff, sf and fs.
     - [[spec]] rows predrv_*_rise_margin and predrv_*_fall_margin (min 0), predrv_*_overlap (max 0), predrv_*_kick (max 0.45 V), predrv_n_off_level and predrv_p_off_level (max 0.1 %) of every signoff run, the [[fault]] pg_ng_swap_bbm, and benches/predrv_bbm.result for ff, ffh, sf and fs. Input races are B1.
   * - B1
     - Input edges closer than the sense delay race the interlock. From a Z state with PAD high, EN rising and A falling 0.26 to 0.42 ns later, PG dipped to 1.9 V while PG_ON reached only 1.0 V, so NG rose while PG was still low, and an A pulse of 0.44 to 0.48 ns did the same. Both gates were past their off levels together for 40 to 70 ps at ff (-40 C) and 60 ps at tt, with crowbar peaks up to 0.20 mA (the reviewer's decks, 0.5 V off level, with the route capacitance).
     - high
     - Fixed in the circuit. The senses are set/reset elements: PGC, a command gate with the inputs of PG, sets PG_ON at once, and only PG's sense back at its rail clears it, through a slow edge; NG_OFF is the mirror. The command gates are skewed so that they move before PG and NG (F24). A race sweep of its own (folio/logic/race.py) runs the four pairings of an A and an EN edge from -1 to +1 ns and A and EN pulses from 0.05 to 1 ns, from PAD high, PAD low and Z, with 0.1 pF and 230 ohm on either gate.
     - `make predrv-race` (ff, 10 ps steps, both predrivers, fails CI on any overlap), [[spec]] rows predrv_race_*_overlap and predrv_x2_race_*_overlap (max 0) at tt and ss in every signoff run (20 ps steps), and the [[fault]] race_guard_removed, which restores plain sense inverters and fails predrv_race_04_overlap.
   * - B2
     - The sense inverters switch 1.0 to 1.2 V from the rails, well away from the off levels, so the order rests on the slow sense edges and not on the switching points alone.
     - medium
     - The README says so. With the set/reset senses a command sets the block at once, so the slow clearing edge no longer depends on the input spacing (B1).
     - README Section 3, the margin and overlap rows and the race sweep rows of every signoff run.
   * - B3
     - At 0.5 V from the rail the output devices carry 0.111 % (NMOS) and 0.151 % (PMOS) of their on current at ff, 3.6 V and 125 C, a corner nothing ran.
     - medium
     - The off level is 0.45 V, and `make predrv-bbm` adds that hot fast corner (ffh). The deck's sweep gives at most 0.078 % there.
     - [[spec]] rows predrv_n_off_level and predrv_p_off_level at tt and ss, and the ffh column of benches/predrv_bbm.result, rebuilt in every CI run.
   * - B4
     - The shoot-through figure, the signed supply-pin charge less a held-off reference from the incoming edge on, grew more negative as the overlap grew: with the interlock cut (real crowbar 20 and 81 fC) it read -103 to -438 fC, because the outgoing gate's tail charge flows back through the same pin.
     - medium
     - The figure is now the supply-pin charge integrated only while both gates are past their off levels, and the reference driver is gone. It is 0 when the order holds.
     - Stretch rows predrv_*_shoot_* of every signoff run.
   * - B5
     - The stimulus never moved PAD on an EN edge and never raced EN against A, so the EN kick rows measured about 15 mV of coupling.
     - medium
     - A row per configuration now holds the time both gates are past their off levels, over every edge of the run, at 0 (predrv_*_overlap). The race sequences of B1 run in the race sweep, which moves PAD on EN edges from Z.
     - [[spec]] rows predrv_*_overlap and predrv_*race_*_overlap of every signoff run, and `make predrv-race`.
   * - B6
     - Less route capacitance is worse, because PREDRV senses the near end: at ff the fall margin was 79 ps with 150 ohm and no capacitance, against 99 ps with the bench's 25 fF at each end.
     - low
     - The bench takes the route as 150 ohm with no capacitance.
     - benches/predrv_bbm.sp in every signoff run.
   * - B7
     - The smallest margin, at ff, was checked by neither CI nor the sign-off, so benches/predrv_bbm.result would go stale after a redraw.
     - low
     - .ci/run runs `make predrv-bbm` into build, which fails when a judged figure misses at ff, ffh, sf or fs, and [[rebuilt]] compares the result with the committed one.
     - The bbm stage of .ci/run and rebuilt of every signoff run.
   * - B8
     - The margins take the first crossing of the outgoing gate and the kicks start when PAD reaches 10 % of its swing, so a re-crossing between the two would be seen by neither (reasoning only).
     - low
     - The overlap rows of B5 integrate over the whole run.
     - [[spec]] rows predrv_*_overlap.
   * - R4-1
     - A hold of NG's turn-on taken from the node that commands PG low is a delay and still races. On the extracted pair at ff with 0.1 pF and 230 ohm on PG, EN rising from Z and A falling 0.34 to 0.36 ns later overlapped by 4.5 to 6.7 ps, because PG dipped to 1.40 V, PG_ON peaked at 2.04 V and never blocked NG, and the command released NG 140 ps after A (plan review).
     - high
     - The command sets the sense node itself (PG_ON, NG_OFF), which then holds until the sense of the gate clears it with a slow edge (B1).
     - As B1. The full sweep at ff finds no overlap in that sequence (benches/race/predrv_ff.result).
   * - R4-2
     - A `deck =` bench that instances sg13g2_IOPadOut16mA cannot run under signoff: its own sg13g2_ subcircuits are removed and kit cells are looked up only in the standard-cell netlist, and every run stopped with "the schematic of sg13g2_IOPadOut16mA has no .subckt sg13g2_IOPadOut16mA" (plan review).
     - high
     - kit_drive and pad_cap are `command =` benches: folio/bench.py puts the sign-off's header ($SIGNOFF_HEADER), its netlist of the extracted drivers ($SIGNOFF_NETLIST), the kit's sg13g2_io SPICE and the core supply of the kit's IO Liberty at the corner's IO supply and temperature (1.2 V at tt, 1.08 V at ss) above the deck, and runs ngspice in $SIGNOFF_DIR with the kit's spiceinit. Both ran under signoff at tt and ss, so no 'tool:' row was needed. The kit cell's level shifter needs more than 100 operating-point iterations at ss, so both decks take itl1 = 400.
     - The benches kit_drive and pad_cap of every signoff run, tests/test_bench.py (the header and core supply of a run at tt and ss, a missing sign-off environment, a kit with no IO corner at that supply).
   * - R4-4
     - A disable delay to a fixed 10 % or 90 % PAD level cannot be measured for a 4 mA driver held by 1 kohm, which holds PAD at 2.63 V and 0.61 V at tt. At 16 mA and ss the PG arc timed a 45 mV move (PAD held at 2.745 V against a 2.70 V target), which gave the ss tables negative delays down to -1.34 ns, and the disable transitions were the 1 kohm pull's RC, 33.3 ns at 15 pF, which OpenSTA took as PAD's slew (plan review).
     - high
     - The characteriser measures the disable delay from the gate at 50 % to a PAD move of 10 % of VDD from the level held before the edge, and the disable transition on a second copy of the driver whose PAD a source holds at that level, as the time its PAD current takes to fall from 90 % to 10 % of its held value, less the displacement current of a third copy held at the rail of the device that turns off (R6-2). The transition is thus the driver's own turn-off, the same at every load. The Liberty gives PAD a max_capacitance at the grid's 50 pF and a max_transition that every enable transition meets, rounded up to 0.5 ns (10 ns at tt, 15 ns at ss). Delays below 0 remain at the slowest slews and smallest loads of the ss tables, where the device lets PAD move before its gate reaches half its swing.
     - tests/test_characterise.py (a behavioural driver: the delay of a step is RC ln(held / (held - 0.1 VDD)) on both arcs, the transition equals a 1 ns gate ramp at 1 and 10 pF, also with 0.2 pF from each gate to PAD, where the held current alone gives 0.90 ns), `make disable-check` and `make sta` (no max_transition or max_capacitance violation) in .ci/run.
   * - R4-3
     - PREDRV with doubled output stages and unchanged senses, into two OUTDRV_S at ff, gave a fall margin of +4.9 ps with 178 ohm on the outgoing gate and -61.3 ps with 230 ohm (plan review).
     - medium
     - PREDRV_X2 has its own senses and command gates. At ff its smallest margins into two OUTDRV_S are 329.4 ps (rise) and 208.2 ps (fall) with 230 ohm, and 349.0 and 253.2 ps with 178 ohm. Since the drive series' second step PREDRV_X2 drives the 30 mA drivers with their own combs (D-S3).
     - [[spec]] rows predrv_x2_*_margin (min 0 at 230 ohm) and the stretch rows predrv_x2_n*_margin (178 ohm) of every signoff run, and benches/predrv_x2_bbm.result.
   * - R4-5
     - A race sweep over every copy, corner and fault rerun of the single-edge bench would cost hours (about 0.6 s of one thread a point at ff).
     - high
     - The sweep is a bench of its own with one copy per gate behind route_far, 0.1 pF, fine steps only within 0.8 ns of the first edge, a largest time step of 50 ps with the figures read on a 1 ps grid, and 3 ns after the last edge. At ff and 10 ps it holds 1428 points per predriver and took 6 min 14 s of wall time for both on 8 cores with gate builds and extraction, about 2.2 min more than the plan's line. signoff runs the 20 ps points in 12 decks per predriver at tt and ss.
     - `make predrv-race` in .ci/run (stage race), and the predrv_race_* and predrv_x2_race_* benches of every signoff run.
   * - F24
     - In PREDRV_X2, with command gates sized like the output gates, an A pulse of 0.48 to 0.52 ns from PAD low left both gates past their off levels for up to 9.0 ps at ff (route_far on PG), and for up to 4.1 ps with unskewed gates of 2.00 um. PG fell with NG_OFF before PGC did, because PG's pin sits behind the route and carries little load, while PG_ON's clear chain, gated by PGC, held PG_ON low. Weak keepers on the senses made it worse (33 ps), and gating PG's pull-down by PG_ON added about 0.8 ns of delay at tt.
     - high
     - The command gates are skewed, a series stack of 2.17 um against parallel fingers of 0.50 um, so that PGC falls and NGC rises before the output gates move.
     - The race sweep of PREDRV_X2 at ff (benches/race/predrv_x2_ff.result, a_high_pad_low) and the rows predrv_x2_race_*_overlap at tt and ss.
   * - R5-1
     - NGC does not move before NG on every sequence, so NG_OFF misses a short NG turn-on. PREDRV_X2 at ff, from Z with PAD low, EN rising and A rising 0.22 ns later: NG passes 0.45 V 41 ps before NGC, NG_OFF stays above 3.15 V, and PG passes its off level 35 ps after NG's far end is back within 0.45 V (23 ps with a 52 ohm comb on the incoming gate, 11 ps with 100 ohm), against about 330 ps on a single edge. PREDRV at ff: 54 to 57 ps (42 ps with 100 ohm) against about 200 ps. No overlap was found (the reviewer's scratch decks on the extracted cells).
     - high
     - None in this round. The suggested fix, the sense in the incoming gate's own stack so that a gate cannot move before its block is set, was tried before the review (F24) and added about 0.8 ns of delay at tt with the present sizes. Open as library:predrv:race_margin.
     - Not covered (library:predrv:race_margin). The race sweep's overlap rows hold at 0.
   * - R5-2
     - The same on the PG side. PREDRV_X2 at ff, EN rising and A falling 0.08 ns later: PG is past its off level from 5.041 to 5.105 ns, PG_ON reaches only mid-supply and NG rises, with a gap of 64 ps against 219 ps on a single edge.
     - medium
     - As R5-1.
     - Not covered (library:predrv:race_margin).
   * - R5-3
     - The sweep reports only an overlap above 0 ps, so points with 11 to 35 ps between the gates read as the 200 ps ones do.
     - medium
     - None in this round. A per-point gap figure with a bar is the fix.
     - Not covered (library:predrv:race_margin).
   * - R5-4
     - Lumping the incoming gate at the pin is optimistic: judging its nearest finger with the comb behind it costs 12 ps per 52 ohm (PREDRV_X2) and 12 to 15 ps at 100 ohm (PREDRV).
     - medium
     - None in this round. A third copy with the incoming gate behind its comb is the fix.
     - Not covered (library:predrv:race_margin).
   * - R5-5
     - charge_fc integrates the lesser supply-pin current, which holds junction displacement current as well, and its bar adds nothing to the overlap bar, since a charge above 0 needs an overlap above 0.
     - low
     - None. The figure is 0 wherever the overlap is 0, which is every point of the committed sweeps.
     - The charge rows of the race decks.
   * - R5-6
     - The sweep has no sequences of three or more edges. 120 random sequences of three and four edges (PREDRV_X2, ff) came within 37 ps (22 ps with a 52 ohm comb), by the mechanism of R5-1, with no overlap.
     - low
     - None in this round.
     - Not covered (library:predrv:race_margin).
   * - R5-7
     - waveform() would write time-reversed PWL points for a pulse shorter than the input edge (reasoning only). The least pulse, 50 ps, exceeds the 20 ps edge.
     - low
     - None. PULSE_SPAN and EDGE are constants of folio/logic/race.py.
     - tests/test_race.py (test_pulse_returns_to_its_level).
   * - R6-1
     - The planted fault pad_cap_doubled had a patch but no [[fault]] entry, so no run showed that make pad-cap catches a Liberty writer that doubles PAD's capacitance.
     - high
     - The entry is in signoff/folio.toml: the patch, build `make liberty`, command `make pad-cap`.
     - The faults check of every signoff run.
   * - R6-2
     - The held copy's PAD current holds the gate ramp's displacement through the gate-drain capacitance. At 0.05 ns input slew on OUTDRV_S at tt it rose from 3.12 to 10.7 mA during the ramp and crossed 10 % exactly at the ramp's end, so the disable transition there was the ramp and not the turn-off (12 ps). At 0.5 ns the displacement was 25 % of the held current (the reviewer's scratch deck).
     - medium
     - A third copy with PAD held at the rail of the device that turns off carries the displacement alone, and its current is subtracted before the crossings are found, in the characteriser and in benches/disable_arcs.sp. The transition at 0.05 ns is now 33 ps at tt.
     - tests/test_characterise.py (BDRVC, 0.2 pF from each gate to PAD: 1.00 ns with the subtraction, 0.90 ns without), `make disable-check`.
   * - R6-3
     - The committed Liberty still held the pull's RC as its disable transitions while the new characteriser's views were being built, so make sta and the rebuilt check would fail on them.
     - medium
     - The committed lib/ and verilog/ are rewritten with `make characterise CHAR_DIR=.` from the final characteriser, and make pad-cap, make disable-check and make sta ran on them at tt and ss.
     - rebuilt of every signoff run, the kit-side and sta stages of .ci/run.
   * - R6-4
     - The kit cell's own figures were stretch rows, so a kit cell driven wrongly in the deck (c2p of the wrong sense, no core supply) would sink about 0 mA and every margin would pass by about 19 mA (reasoning only).
     - medium
     - Rows kit_16ma_sink_class and kit_16ma_source_class hold the kit cell within 5 % of 16.0 mA at tt, where the kit defines its classes. It gives 16.01 and 15.98 mA.
     - [[spec]] rows kit_16ma_*_class of every signoff run.
   * - R6-5
     - OpenSTA's worst path to PAD could run through the other gate's disable arc, which also reaches PAD on each edge, and the check would compare it with the bench's enable path unseen. At tt the disable path arrives 0.8 ns sooner.
     - low
     - Each edge is timed through its enable arc (-through PG for PAD rising, NG for PAD falling).
     - `make sta` in .ci/run.
   * - R6-6
     - PAD's max_capacitance is the grid's 50 pF and its max_transition the largest enable transition, so the STA limits can only fail outside the tables. The kit's own sg13g2_IOPadOut16mA declares a max_capacitance of 4.21 pF, below the 15 pF at which it is compared.
     - low
     - None. The limits state the range over which the tables were taken, which is what OpenSTA can check. The drive report says that the kit cell is compared beyond its own max_capacitance.
     - doc/drive_report.md.
   * - R6-7
     - Saved results of another grid would give a Liberty whose index and values differ in size.
     - low
     - make liberty refuses a saved table whose rows and columns differ from the cell's grid.
     - tests/test_characterise.py (test_results_of_another_grid_fail).
   * - R6-8
     - Once the displacement is taken off, PG's and NG's disable transitions lie within 2 % of each other and their delays at 0.5 ns and 15 pF within 5 %, so tables exchanged between the arcs would pass at the first bench point.
     - low
     - The bench point is 0.2 ns and 1 pF, where the delays lie 25 % apart at tt and 34 % at ss.
     - tests/test_check.py (test_disable_tables_off_the_bench_fail, exchanged).
   * - R6-9
     - A scratch sign-off configuration lay in signoff/, the drive report carried no run yet, the test of an interpolated bench point counted misses only, and make pad-cap and make disable-check do not depend on make characterise.
     - low
     - The scratch configuration is removed, doc/drive_report.md is written from a named run, and the test checks the interpolated values. The two targets compare whatever Liberty lies under CHAR_DIR without rebuilding it, so that the fault pad_cap_doubled can rewrite the Liberty and run the comparison alone.
     - tests/test_check.py (test_bench_point_off_the_grid_is_interpolated).
   * - D1
     - The comb figures of K4 (93.5 to 100.5 ohm) came from scripts outside the project. The project's own extraction, which solves nine points along every gate against the pin, gives 135.7 and 139.7 ohm (NG and PG of the first OUTDRV_S) and 137.1 and 142.9 ohm (OUTDRV_T) to the far end of a 7 um finger fed from one end: one Via1 of 20 ohm at the comb, one contact of 22 ohm per finger and 12 squares of GatPoly. The 230 ohm route_far of the break-before-make bench was short of the farthest gate by up to 42 ohm.
     - medium
     - The comb is computed by folio/driver/comb.py from every drawn driver, benches/predrv_bbm.sp takes route_far per driver and gate as 120 ohm, PREDRV's pin (7.8 ohm) and that comb, and `make comb-check` fails a bench value below the extraction. PREDRV_X2's bench keeps 230 ohm and the race sweep takes 178 ohm (row D11), both above every path of the drive series (at most 155.8 ohm).
     - tests/test_comb.py (hand sums within 1 %, the committed bench covers the drivers), `make comb-check` in .ci/run.
   * - D2
     - A finger fed from one end cannot meet the 50 ohm comb bound at the least-height widths: 4.2 um at L = 0.6 um is 49 ohm of GatPoly and 22 ohm of contact. Bringing the poly out at both ends puts a comb across the sources' Metal1 straps to the ring.
     - high
     - Every finger is fed from both ends, with two contacts over each gate in each bar, and the sources no longer run to the ring on Metal1: each inner source column rises on a Metal2 stripe to a source plate, and only the two outer sources join the ring. The combs measure 20.4 to 28.0 ohm.
     - `make comb-check`, signoff drc and lvs of both drivers in every signoff run.
   * - D3
     - In the first drivers every source column reached the ring on a 0.26 um Metal1 strap. An inner NMOS source column carries two of six finger shares of the 8.07 mA sink at VOL, 2.7 mA, about ten times the strap's 0.26 mA.
     - high
     - The source stripes of D2, and `make current-density` on the drawn drivers at the rated current of the drive bench (Section 8 of the README). The largest share is 82 % of its limit in OUTDRV_S_16MA (the VDD plate) and 87 % in OUTDRV_T_16MA (the VSS plate).
     - `make current-density` in .ci/run, tests/test_density.py (each limit just inside and just past, a missing layout, value or pin).
   * - D4
     - The least-height pair quoted for the first step (NMOS 4.2 um x 10 with PMOS 5.25 um x 24, 14.12 um) is not the least: the driver is as high as its taller slice, and a narrower NMOS slice of 3.5 um x 12 still fits beside the PMOS slice (79.04 of 80 um) at 13.99 um.
     - low
     - The search takes both slices together and orders the fitting pairs by driver height.
     - tests/test_shapes.py (the least in either order, a pair just inside and just past the pad width, the cell table equals the search).
   * - D5
     - The sizing deck took, among the sizes of least W, the one of fewest fingers, so with 15.75 um PMOS fingers in the sweep it recommended 15.75 um x 8 where the cell table holds 5.25 um x 24 at the same W.
     - low
     - Among equal W the finger width of OUTDRV_S_16MA is taken, then the fewest fingers. The sizing deck sets W, and the shape search the finger width.
     - tests/test_sizing.py (a preferred width breaks a tie in either order, the class takes the recommended W).
   * - D6
     - With the supply pins now the slices' source plates, about 14 um apart at their facing ends, one strap pair centred between them had no pin under one strap, and straps centred on each plate split the lowest rows into segments narrower than PREDRV_X2 (122 sites), where detailed placement failed on u_channel8.
     - medium
     - One Metal4 strap per supply and driver, 2 um inside the facing end of its pin, and each driver's PREDRV fixed at the first site right of its VDD strap's blockage.
     - `make block` in .ci/run and the routed check of every signoff run.
   * - D7
     - OUTDRV_S_16MA and OUTDRV_T_16MA no longer hold the same NMOS devices (12 x 3.5 um and 10 x 4.2 um), so one reference NMOS of the drive bench could match only one of them.
     - low
     - benches/drive.sp holds a reference device per driver, sized as that driver.
     - tests/test_drive_bench.py, spec rows outdrv_*_reference of every signoff run.
   * - D8
     - The generator draws side-by-side pairs only. A class whose slices need to be stacked, or a slice wider than the pad cell, is refused.
     - medium
     - Stacked pairs are drawn since the drive series' second step (D12). A slice wider than the pad cell is still refused with its slice area and not folded into rows.
     - library:driver:folding in signoff/pending; tests/test_slice.py (test_slice_needing_a_fold_is_folded, an expected failure).
   * - D9
     - Each supply pin of a driver in padctl is tied to its Metal4 strap by 2 x 2 Via2 and Via3, 1.6 mA at the Via1 figure of 0.4 mA per cut, against the 7.95 mA sink at VOL of OUTDRV_S_16MA.
     - medium
     - None yet. The pad ring, not the block, feeds a driver on a chip.
     - library:block:tie_current in signoff/pending.
   * - D10
     - The drain plates, which cover the space below the fingers, and the PAD Metal2 between the slices raise the PAD wiring from 22.6 fF to 48.0 fF, and the driver-off PAD capacitance at tt from 149.8 fF to 175.8 fF (OUTDRV_S_16MA), above the 160.1 fF of the kit's sg13g2_IOPadTriOut16mA in the same bench.
     - low
     - None. The specification sets no PAD capacitance limit, the plates carry the drain current at the current-density limits, and the figure is reported beside the kit's.
     - doc/area_report.md (Table 6), `make pad-cap`, doc/drive_report.md.
   * - D11
     - With Metal1 comb bars as deep as G0 allowed, the extracted gate wiring of OUTDRV_S_16MA was 62.4 fF on PG and 30.6 fF on NG, against 21.1 and 9.8 fF in the first drivers. PREDRV_X2 into two such drivers left PG 0.539 V from its final level 3 ns after the last edge at ss in race deck 1 (230 ohm on the later edge's gate), and 0.515 V with 178 ohm, against the 0.45 V bar.
     - high
     - The comb Metal1 covers the contacts only, and widens to the ring only under the spine, which brings PG to 43.3 fF and NG to 21.3 fF and the combs from 24.9 to 27.9 ohm. The race sweep takes 178 ohm on the later edge's gate, the 120 ohm route bound, the pin and the 50 ohm comb limit that every driver holds, in place of the first drivers' 230 ohm. A probe of decks 1 and 3 at tt and ss then gave at most 0.445 V, 5 mV inside the bar. PREDRV_X2's output stages were not resized.
     - [[spec]] rows predrv_race_* and predrv_x2_race_* of every signoff run, `make predrv-race` at ff.
   * - D-R1
     - The views were not yet rebuilt when the change was reviewed: lib/ and verilog/ still named OUTDRV_S and OUTDRV_T, so Yosys stopped on block/synth.ys, four tests failed, and the scratch run of the routed block had used a copy of the first drivers' Liberty with the names changed.
     - high
     - `make characterise CHAR_DIR=.` rewrote lib/ and verilog/ for the new cells before the commit.
     - [[rebuilt]] of lib/ and verilog/ and `make block` in .ci/run.
   * - D-R2
     - At the new shapes the drive bench's sink and source currents at the far rail lie 0.16 % apart at tt (0.23 % at ss), and the reference rows allowed 0.1 %, so a sink printed as a source was no longer clearly caught.
     - high
     - The reference rows are held to 0.05 %, where the first drivers departed from their reference device by at most 0.016 %, and the comments give the new distances.
     - tests/test_drive_bench.py (the bound lies below half the distance at both corners), [[fault]] drive_swap.
   * - D-R3
     - PAD was a 1.5 um Metal2 bar between the slices, 3 mA, and the current-density check measured the pin's length. A tap at one end sends either slice's current across it. The supply plates were measured along their pins, not across their height.
     - medium
     - The gap between the drain plates is filled with PAD Metal2 up to the ring straps (9.08 um in OUTDRV_S_16MA, 9.98 um in OUTDRV_T_16MA), and the straps moved to the top of the rings. The check takes PAD's height between the slices and each supply plate's least height along its pin.
     - tests/test_density.py (test_pad_cut_between_the_slices_fails), `make current-density`.
   * - D-R4
     - Nothing checked the metal ties of the outer rings. LVS passed a PMOS outer ring with the Via1 of its strap removed, because the taps are wires to the substrate and well in the kit's LVS. Each outer ring has one strap.
     - medium
     - A test follows each supply from its pin through Metal2, Via1 and Metal1 and requires every ring on its own supply and off the other. A second strap per ring is not drawn, because the rings carry no DC current.
     - tests/test_outdrv.py (test_every_ring_reaches_its_supply_in_metal, test_outer_ring_without_its_strap_is_found).
   * - D-R5
     - The README gave the first drivers' figures under the new names (slice areas, the T over S ratios, 230 ohm and 100.5 ohm, the block's routes and sites), a hand-sum agreement of 0.1 % where one case is 0.26 % off, and 14 um between the block's straps where they stand 16.2 and 16.5 um apart.
     - medium
     - The README figures are taken from the runs of this change, and each names its run.
     - README.
   * - D-R6
     - Review row K4 is contradicted by the project's own comb extraction, so the first bench's 230 ohm lay about 40 ohm below the first drivers' longest path (270.7 ohm).
     - low
     - Row D1.
     - tests/test_comb.py.
   * - D-R7
     - The hand sums of the comb put the pin over every via, so the metal sheet figures were never summed by hand, and the 50 ohm limit itself was tested only through a limit passed in. A bench comb above the extraction passes.
     - low
     - A hand sum through 20 squares of Metal1 and of Metal2, and gates of 49.x and 50.x ohm through the check's own limit. A bench comb above the extraction is on the safe side and stays allowed.
     - tests/test_comb.py (test_metal_strips_by_hand, test_default_limit_just_inside_and_just_past).
   * - D-R8
     - The shape search drew every candidate in the 16 mA pad cell whatever its class, and its current-density filter takes the columns only.
     - low
     - The search draws each candidate in its class's pad cell. The ring, PAD and pin items depend on the drawn driver and are checked by `make current-density` after the sign-off.
     - tests/test_shapes.py.
   * - D12
     - Every 30 mA pair that fits side by side carries a PMOS comb of 54.6 to 60.4 ohm, past the 50 ohm limit, and no OUTDRV_T_30MA pair fits side by side at all.
     - high
     - The generator stacks the slices: the NMOS at the bottom edge with PAD along it, the PMOS above at the right edge with PG and VDD at the top edge, a Metal2 column right of the NMOS that takes the PMOS drains down to PAD, and NG and VSS columns left of the PMOS up to the top edge. A Metal2 stub ties the PMOS outer ring to the VSS column, and a Metal3 L over the PAD column ties the NMOS outer ring to the PMOS inner ring. The 30 mA drivers are 40.22 um high.
     - tests/test_outdrv.py, tests/test_shapes.py (test_cell_table_holds_the_searched_shapes), drc and lvs of OUTDRV_S_30MA and OUTDRV_T_30MA in every signoff run.
   * - D13
     - The shape search kept the class width W of the sizing deck but chose any finger width, and narrow fingers carry less current per um: the first least-height NMOS of OUTDRV_S_4MA, 14 fingers of 0.75 um, gave 4.52 mA at tt against the deck's 4.60 mA target.
     - medium
     - Each sizing deck prints the current of every finger count of its class width, and the search refuses a shape below the target. The 4 mA drivers take 1.75 um NMOS fingers (4.70 mA).
     - tests/test_sizing.py (test_every_cell_shape_meets_the_target), tests/test_shapes.py.
   * - D14
     - The side-by-side ring straps sat at the top of the lower outer ring, above the top of the PMOS inner ring's band where the PMOS slice is the shorter. In OUTDRV_T_4MA the cuts stood off the band (V1.c1) and LVS found VDD and VSS shorted.
     - high
     - Each strap stays below the top of both bands that it lands on. OUTDRV_T_16MA's straps moved with it, OUTDRV_S_16MA's did not.
     - drc and lvs of every driver in every signoff run.
   * - D15
     - The drive bench compared each driver with one kit device of ng fingers. A device of ng fingers departs from its separate fingers by -0.033 % at 12 fingers and -0.079 % at 28, past the 0.05 % bound for the 30 mA class, though the extraction is exact.
     - medium
     - The reference is one finger of the driver's width with the kit device's own multiplier m, the finger count. The scratch run gave at most 4e-5 %. No subcircuit of the project's own carries m.
     - [[spec]] rows outdrv_*_reference, tests/test_drive_bench.py (test_reference_is_sized_as_the_driver), [[fault]] drive_swap and drive_swap_vol.
   * - D16
     - With six drivers the CI job would pass its 60 minutes: the first step's clean-clone run took 52.7 min with two drivers, and characterisation alone took 111 min of CPU with six drivers at 7 x 7 and 5 x 5 grids, most of it in PREDRV_X2's tables.
     - high
     - The drivers' grids are thinned from 7 x 7 to 5 x 5 (input slews 0.05, 0.2, 1, 2 and 4 ns, loads 1, 5, 10, 15 and 50 pF), keeping the 10 and 15 pF of the kit comparisons. The logic grids stay 7 x 7. The sign-off's arcs check takes one grid point of each table and its sharp bends, so it judges the thinned tables as it judged the full ones.
     - The stage times of .ci/run on a clean clone, given in the closing note of the drive series' second step.
   * - D17
     - The routed block spent 482 s of its 8.5 min in the detailed router's pin access to PREDRV_X2, whose pins are 15 to 56 um of Metal2, and the six-driver die would add to it.
     - medium
     - padctl.tcl lays the Metal2 tracks on every second site edge (0.96 um) and runs pin access on three threads; the block routes with no violation in about 2.5 min. A pin window in the predrivers' LEF would serve better and is not drawn.
     - `make block` and the routed check of every signoff run.
   * - D18
     - A lighter gate load could race where the 16 mA load does not, so the race sweep of PREDRV into OUTDRV_S_16MA alone did not cover the 4 mA class.
     - medium
     - PREDRV's race sweep runs copies into OUTDRV_S_16MA and into OUTDRV_S_4MA, each with route_far on either gate; at ff the 4 mA load brought the gates closest on an A pulse high and the 16 mA load in the sequences with A falling. PREDRV_X2's sweep runs into OUTDRV_T_30MA, which came within 5 mV of OUTDRV_S_30MA in every sequence and closer.
     - `make predrv-race` at ff and the predrv_race_* and predrv_x2_race_* rows at tt and ss.
   * - D19
     - With the committed Liberty of the new drivers, in place of the stand-in tables of the block's trial, global placement at density 0.8 left a one-site gap between u_channel9 and the end of a cut row, and filler placement stopped with DPL-0002 in the clean-clone CI run of commit 8148e7f.
     - high
     - Global placement runs at density 0.85, at which the block places, fills and routes with every gate route as before (the largest 84.9 ohm). Densities 0.7 and 0.75 also passed in a scratch run; the gap test of tests/test_block.py stands.
     - `make block` in .ci/run.
   * - D-S1
     - In the stacked 30 mA drivers only the 1.5 um PAD bar of the pin joined the NMOS drain plate to the PAD column (3 mA against the 14.8 mA sink), and the NMOS drain plate (4.57 um) carried the sink to either end of the pin. The density check passed, because it measured PAD between the slices only.
     - high
     - The NMOS of a stacked pair stands high enough that the PAD Metal2 below and beside its drain plate carries the larger rated current, filled up to the plate's top from its end to the column. The check walks the PAD pin and takes, at each x, the height of the PAD Metal2 that holds the pin against the larger share of one slice's current on either side of x.
     - tests/test_density.py (test_along_the_pin_by_hand, test_stacked_pad_bar_cut_to_the_pin_fails), `make current-density`.
   * - D-S2
     - The same walk along the pin found OUTDRV_S_16MA's PMOS drain plate and bar, 3.995 um, carrying the NMOS sink to a tap at the right end: 101 % at the 8.1 mA rating.
     - medium
     - Side-by-side slices stand above the edge margin where their drain plates are too low for the larger rated current: OUTDRV_S_16MA by 55 nm, to 14.045 um. The other side-by-side drivers are unchanged.
     - `make current-density` after every sign-off; tests/test_density.py.
   * - D-S3
     - benches/predrv_bbm.sp had no comb parameters for the new drivers, so `make comb-check` failed, and PREDRV_X2 was still proven into two OUTDRV_S_16MA, whose NG wiring (42.6 fF) lies below that of the 30 mA drivers (44.5 and 49.3 fF).
     - high
     - The benches and the race sweep drive the new drivers: PREDRV the 4 mA pair, PREDRV_X2 the 30 mA pair, each copy with its own comb.
     - `make comb-check`, tests/test_comb.py, the predrv_* and predrv_x2_* rows at tt and ss, `make predrv-bbm` and `make predrv-race`.
   * - D-S4
     - The views, the pending rows and the README still described the first step.
     - medium
     - LEF, Liberty and Verilog are rebuilt for all six drivers, the four 'not built yet' rows are removed, and the README takes its figures from a named run.
     - lef and [[rebuilt]] in every signoff run.
   * - D-S5
     - The 30 mA columns and plates were sized to typed ratings (14.8 and 12.4 mA) that no run gave.
     - medium
     - The ratings of the new classes are rounded up from the drive bench of a spec run on the working tree (14.480 and 12.270 mA at 30 mA, 1.944 and 1.732 mA at 4 mA), and the columns follow them.
     - `make current-density`, which fails when the bench's figure passes a rating.
   * - D-S6
     - The search ranked stacked pairs by a height without the grown plates and bars (29.53 um against 37.78 um drawn).
     - low
     - The search and the generator take the rises of the plates from the same functions, so a pair's height is that of its drawn driver.
     - tests/test_shapes.py (test_cell_table_holds_the_searched_shapes compares the pair's height with the drawn outline).
   * - D-S7
     - The Metal3 tie of the NMOS outer ring was the box over both ties, 249 um2 of VDD over PAD.
     - low
     - It is an L of 1 um Metal3 from tie to tie, 38 um2.
     - drc and lvs; tests/test_outdrv.py (test_stacked_outer_ring_without_its_metal3_tie_is_found).
   * - D-S8
     - For stacked slices two density items measured nothing: the VSS pin's 'plate', which is the column's length, and a pin width.
     - low
     - The stacked VSS pin is measured as its column between the slices and the VSS plate along the NMOS. The PAD pin width item stays beside the walk along the pin.
     - tests/test_density.py (test_drivers_carry_their_rated_current).
   * - D-S9
     - The 4 mA sizing result could not be rebuilt, because the cell table's finger widths, which break ties in the deck's choice, were not in its sweep, and `make sizing` ran the 16 mA class only.
     - low
     - The sweeps hold the cell table's widths, the decks choose as the search does, and `make sizing` runs all three classes.
     - tests/test_sizing.py (test_recommended_sizes_are_smallest, per class).
   * - D-S10
     - The VSS stub of the stacked PMOS outer ring had no removal test.
     - low
     - A test deletes the stub's cuts and requires the ring to fall off VSS.
     - tests/test_outdrv.py (test_stacked_outer_ring_without_its_vss_stub_is_found).
   * - D-S11
     - The plan gives each drain strap its finger's share of the class current, while the project rates the density checks at the sink at VOL and the source at VOH (D3). At 30 mA the class currents are 2.35 and 2.86 times those ratings.
     - low
     - None. A driver that holds PAD near the far rail against a load is outside its rated DC use; the ratings are the DC currents at the kit's VOL and VOH, as D3 gives.
     - This row.
   * - E1
     - The README kept three stale statements: PREDRV_X2 on channel 8, the 16 mA drivers' off-state PAD current as the largest, and PREDRV 56 sites wide without PREDRV_X2.
     - low
     - Rewritten from the clean-clone run of 19c726f.
     - README.
   * - L3
     - With the overhangs of F13 a one-site gap is clean, and empty gaps of two and three sites fail TGO.e and NW.b, so refusing a one-site gap guarded nothing. The gap test checks the project's own gap filler, not OpenROAD's filler placement.
     - medium
     - The gap filler leaves a one-site gap empty, with its reason. OpenROAD's placement and filling stay with the routed block.
     - tests/test_filler.py, and tests/test_block.py for OpenROAD's placement and filling (F23).
   * - L4
     - A failure before lclayout placed anything (a setarch that cannot set its personality, a technology file that raises) became a fallback, a pending row with another reason was accepted, and a row for a cell that is no lclayout cell was ignored.
     - medium
     - A run that stops before placement stops the build, the row's reason must begin with the fallback's reason, and a row for an unknown cell fails the build.
     - tests/test_lclayout_run.py (test_failure_before_placement_stops_the_build, test_listed_fallback_with_another_reason_fails, test_row_for_a_cell_that_is_no_lclayout_cell_fails).
   * - L5
     - The LEF writer checked size, rails and wires on the sides of row cells, and a test compared committed and rebuilt filler LEF, both of which signoff's lef and rebuilt checks make.
     - low
     - Those checks and their tests are removed. signoff's lef and rebuilt checks stand.
     - lef and rebuilt in every signoff run.
   * - L6
     - The z3 limit guards no step of the present technology, and the log patterns for an exhausted limit never appear, because the SMT placer reads an exhausted limit as no placement.
     - low
     - The two patterns are removed, and README and R8 say that the limit guards only the SMT placer.
     - tests/test_lclayout_run.py (the z3_limit log falls back as placement candidates exhausted).
   * - L7
     - The site width (the Metal2 pitch) and the 5 nm grid of the pass were typed.
     - low
     - The site width is read from the Metal2 PITCH of the kit's technology LEF through folio/kit.py, and the pass takes the grid from the rule table.
     - tests/test_kit.py, tests/test_post.py.
   * - L8
     - A Metal2.pin fragment of lclayout's rail pin, with no label, was left in PREDRV.
     - low
     - The pass keeps only Metal2.pin shapes that hold a signal label.
     - tests/test_post.py (test_only_labelled_metal2_pins_stay).
   * - L9
     - The plan's first kit DRC and pair abutment on INV_X1 ran on INV_X4, in a scratch configuration with no recorded run, because INV_X1 is not built yet. lclayout has no DRC check of its own, so the trigger for a DRC error left by it cannot be read from its log.
     - low
     - A cell whose lclayout layout breaks a rule in signoff's drc is redrawn by the fallback when its signoff/pending row gives the rule ('drc: RULE'), and the build requires the row. INV_X1 waits in signoff/pending.
     - tests/test_lclayout_run.py (test_row_with_a_drc_rule_forces_the_fallback, test_forced_cell_is_drawn_by_the_fallback).
