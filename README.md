# FOLIO: Finger Output Layouts for I/O on SG13G2

FOLIO is a library of 3.3 V output drivers and thick-oxide predriver logic for the IHP SG13G2 process, placed beside the kit's sg13g2_io pad cells. The output stage is built from straight gate fingers of sg13_hv_nmos and sg13_hv_pmos, on the area model, G0 finger-end rule and tap islands of the output-transistor layout-styles paper (Area-efficient layout design for CMOS output transistors, Sections 2 and 4.2). Every layout is drawn by the project's own Python code with klayout.db. No kit cell is copied.

## 1 Design

A driver is an NMOS and a PMOS slice in an outline as wide as the kit pad cell of its class, read from the sg13g2_io LEF. Each slice has N even gate fingers, sources at both outer ends, an inner guard ring tied to its source supply and an outer ring of the other type. ThickGateOx covers both slices. The slices of the 4 and 16 mA classes stand side by side on the pad edge, the NMOS slice on the left and the PMOS slice, mirrored, on the right. The 30 mA slices are stacked, the NMOS slice on the pad edge and the PMOS slice above it at the right edge, because every 30 mA pair that fits side by side carries a PMOS comb past 50 ohm (design review D12).

Every finger is fed from both ends, by a poly bar above and below the fingers with two contacts over each gate, under a Metal1 bar that covers the contacts. A Metal2 spine at the slice's outer side joins both bars through Via1 arrays, where the Metal1 widens to the ring, and is the gate pin. The Metal1 bars stay narrow elsewhere, because the gate's wiring capacitance slows the predriver (design review D11). Every drain and every inner source column is strapped on Metal1 and joined by a Via1 column to a 1 um Metal2 stripe. The drain stripes run down to a drain plate at the slice's lower edge, and the source stripes run up to a source plate at its upper edge. The two outer source columns are joined to the inner ring on Metal1, and the ring reaches the source plate through Via1 on its top band.

Side by side, the drain plates of both slices meet in a Metal2 bar along the pad edge, which is the PAD pin, and the source plates are the supply pins at the core edge. Two Metal2 straps across the gap between the slices tie each outer ring to the other supply. Stacked, the NMOS drain plate and a bar below and beside it form the PAD pin, and a Metal2 column right of the NMOS slice takes the PMOS drain plate down to it. PG and VDD rise from the PMOS slice to the top edge, and NG and VSS rise in columns left of the PMOS slice. A Metal2 stub from the VSS column ties the PMOS outer ring, and an L of 1 um Metal3 over the PAD column ties the NMOS outer ring to the PMOS inner ring. PAD may be tapped anywhere along its pin, and a plate carries its slice's current along its length to its column or pin, so every plate, bar and column is as high or as wide as the class's rated current needs at the Metal2 limit (Section 8). Where the slice's own plates are too low, the slices stand higher in the outline or the plates are grown.

The finger shapes come from a search of the project's own (`make shapes`, folio/driver/shapes.py). For the W of a class it tries every even finger count whose finger width lies on the 5 nm grid and, with islands, every group size, keeps the slices that the generator draws, whose columns carry the rated current (Section 8) and whose current at tt reaches the sizing deck's target, and takes the pair of least driver height that fits the pad width, side by side where it fits and stacked otherwise. The height is that of the drawn driver, with its plates grown. Ties go to the most islands and then the least slice area. Each candidate pair is drawn as a driver, and one whose gate comb exceeds 50 ohm is passed over. A slice whose fingers do not fit the pad width is refused with its area and not folded into rows (library:driver:folding); no least-height pair of the series needs a fold. folio/driver/cells.py holds the shapes that the search finds, and a test requires them. The cells are listed in the table below, with the outline and slice boxes of the GDS that `make gds` builds.

| cell | class | NMOS (w x N) | PMOS (w x N) | outline | slice boxes (NMOS, PMOS) |
|---|---|---|---|---|---|
| OUTDRV_S_4MA | 4 mA, fingers only | 1.75 um x 6 | 2.625 um x 12 | 80.00 x 11.67 um | 16.86 x 10.67 um, 26.90 x 10.37 um |
| OUTDRV_T_4MA | 4 mA, tap islands | 1.75 um x 6, island every 2 | 1.575 um x 20, island every 2 | 80.00 x 11.87 um | 18.38 x 10.87 um, 48.70 x 9.52 um |
| OUTDRV_S_16MA | 16 mA, fingers only | 3.5 um x 12 | 5.25 um x 24 | 80.00 x 14.05 um | 28.08 x 12.42 um, 49.34 x 12.99 um |
| OUTDRV_T_16MA | 16 mA, tap islands | 4.2 um x 10, island every 2 | 5.25 um x 24, island every 8 | 80.00 x 14.32 um | 27.38 x 13.32 um, 50.86 x 13.19 um |
| OUTDRV_S_30MA | 30 mA, fingers only | 2.75 um x 28 | 8.5 um x 28 | 80.00 x 40.22 um | 58.00 x 11.67 um, 56.82 x 16.24 um |
| OUTDRV_T_30MA | 30 mA, tap islands | 2.75 um x 28, island every 2 | 8.5 um x 28, island every 4 | 80.00 x 40.22 um | 67.88 x 11.87 um, 61.38 x 16.44 um |

Every kit pad cell of these classes is 80 um wide and 180 um high. The first drivers, with 7 um fingers in stacked slices, were 32.28 and 32.68 um high. The kit's sg13g2_IOPadOut16mA holds its output devices in two cells, sg13g2_Clamp_N8N8D and sg13g2_Clamp_P8N8D, 11.14 and 19.62 um high (30.76 um together), as read from the kit's sg13g2_io GDS. OUTDRV_S_16MA stands 55 nm above the edge margin, so that the bar under its PMOS drain plate carries the 8.1 mA sink to a tap at the far end of the pin (design review D-S2). At the first drivers' shapes the island style needed 85.1 um side by side, so each OUTDRV_T takes its own least-height shape. OUTDRV_T_16MA's NMOS slice holds 10 fingers of 4.2 um where OUTDRV_S_16MA holds 12 of 3.5 um, because a 3.5 um NMOS slice with islands is too wide beside the PMOS slice. The 30 mA drivers are 40.22 um high, 10.69 um more than their slices, the gap between them and the edge margins. That height is grown for the current: the VSS column of 7.25 um and the PAD column of 6.15 um, and the bar under the NMOS slice, the VSS plate above it, the PAD plate below the PMOS slice and the VDD plate above it, each as high as its column.

All slices use L = 0.6 um, d = 1.0 um, S = 0.11 um and G1 = 1.24 um. G0 is 2.0 um in the OUTDRV_S cells and 2.1 um in the OUTDRV_T cells. The class width W comes from the schematic sizing deck of the class, benches/sizing/outdrv_4ma.sp, outdrv_16ma.sp and outdrv_30ma.sp (`make sizing`), which picks the least W that gives the class current plus 15 % for extraction at tt, and among equal W the finger width of the class's OUTDRV_S cell. Each deck also prints the current of every finger count of its class width, which the shape search reads. The result files give the figures below at tt, 25 C and Vds = Vgs = 3.3 V, and at ss, 125 C and 3.0 V, for the OUTDRV_S shapes. Every operating point of the decks is bounded by 100 Newton iterations (itl1), with gmin stepping, source stepping and transient op turned off, so a point that does not converge fails the run.

| class | target, tt | W (NMOS, PMOS) | sink, tt | source, tt | sink, ss | source, ss |
|---|---|---|---|---|---|---|
| 4 mA | 4.60 mA | 10.5 um, 31.5 um | 4.70 mA | 4.88 mA | 2.77 mA | 2.86 mA |
| 16 mA | 18.40 mA | 42 um, 126 um | 19.05 mA | 19.02 mA | 11.25 mA | 11.22 mA |
| 30 mA | 34.50 mA | 77 um, 238 um | 34.82 mA | 35.51 mA | 20.53 mA | 21.00 mA |

An island is a ptap1 strip in the NMOS slice and an ntap1 strip in the PMOS slice, butted to the uncontacted source strips of the finger groups beside it. The silicide joins source and tap, so the island contact serves both sources. Each island column carries a Via1 column and a Metal2 stripe, as a source column does. The island sizes follow from the kit rules in the table below.

| part | width | rule |
|---|---|---|
| source strip, gate to implant edge | 0.40 um | pSD.j1 (NMOS), pSD.i1 (PMOS) |
| island | 0.34 um | a 0.16 um contact with Cnt.g2 (NMOS) or Cnt.g1 (PMOS) of 0.09 um on each side |
| island pSD beyond the finger Activ (NMOS) | 0.03 um | pSD.c1 |

An island source is served at 0.40 + 0.09 = 0.49 um from its gate, so the G0 rule asks for G0 above 1.0 + 0.6 + 0.49 = 2.09 um, and the OUTDRV_T cells take 2.1 um. signoff's LVS takes ptap1 and ntap1 as wires, so an island that is missing shows as two source strips on nets of their own.

The gate comb's resistance from the pin to the farthest gate is computed from the drawn driver by folio/driver/comb.py (`make comb-check`). The net under the pin label is followed through Via1, Metal1 and Cont into GatPoly and turned into a resistor network by KLayout's R extractor (klayout.pex, square counting), at the technology LEF's RPERSQ of Metal1 and Metal2 and RESISTANCE of Cont (22 ohm) and Via1 (20 ohm), and GatPoly at 7 ohm/sq from the kit's parasitic technology file (libs.tech/parasitics/itf/sg13g2_typ.itf). Nine points along the centre line of every gate are solved against the pin as one node, and the comb figure is the largest. A driver past 50 ohm fails, and so does a comb figure of benches/predrv_bbm.sp below the extraction rounded up to 0.1 ohm. The table below gives the figures of `make comb-check` on the working tree of the commit that adds the drive series' second step. A hand sum over one finger fed from one end and from both ends is kept in tests/test_comb.py and agrees within 0.1 %.

| cell | PG comb | NG comb |
|---|---|---|
| OUTDRV_S_4MA | 17.8 ohm | 14.0 ohm |
| OUTDRV_T_4MA | 17.0 ohm | 14.0 ohm |
| OUTDRV_S_16MA | 27.9 ohm | 20.4 ohm |
| OUTDRV_T_16MA | 28.0 ohm | 22.2 ohm |
| OUTDRV_S_30MA | 38.5 ohm | 23.3 ohm |
| OUTDRV_T_30MA | 38.8 ohm | 24.2 ohm |

The driver ports are listed in the next table. PAD is on Metal2 at the bottom edge, the other pins at the top edge. The driver LEF obstructs Metal3 as well, which the 30 mA drivers use for one ring tie.

| port | direction | function |
|---|---|---|
| PG | input | PMOS gate, low to pull PAD up |
| NG | input | NMOS gate, high to pull PAD down |
| PAD | inout | driver output, to the bond pad |
| VDD | power | 3.3 V supply (iovdd of the pad cell) |
| VSS | ground | ground (iovss of the pad cell) |

PG = 1 with NG = 0 turns the driver off. PG = 0 with NG = 1 shorts the supplies and is excluded from the logic checks. The driver LEF obstructs Metal1 to Metal3, Via1 and Via2 over the whole outline, so a block may cross a driver on Metal4 and above only (Section 7).

## 2 Logic cells

The predriver logic is built on a site of the project's own, FolioHvSite, 0.48 um wide (the Metal2 pitch) and 7.56 um high, from sg13_hv_nmos (L = 0.45 um) and sg13_hv_pmos (L = 0.40 um). LibreCell's lclayout places and routes each cell from the transistor netlist in cells/lclayout/ with the technology file folio/logic/lctech_sg13g2_hv.py, whose rule values all come from the kit's rule table. A klayout.db pass then gives the cell its row features, because lclayout has no layer for the implant and the thick oxide. The table below lists the row features that every logic cell and filler carries, all derived from the kit rules in folio/logic/row.py.

| feature | position |
|---|---|
| VSS and VDD rails | Metal1, 0.60 um wide, centred on the bottom and top edge |
| tap rows | ptap under VSS and ntap under VDD, 0.30 um high, the full cell width, a contact in every site |
| NWell | from 3.78 um to 0.77 um above the top edge, 0.62 um past the left and right edge |
| ThickGateOx | 0.42 um past the top and bottom edge and 0.27 um past the sides |
| pSD | a band over the ptap row and a band from 4.00 to 6.995 um over the PMOS row |
| routing tracks | 18, at 0.41 um pitch from 0.295 um, the two middle ones at 3.54 and 4.02 um |
| finger width | at most 2.195 um in either row |

Abutted cells and fillers merge their wells, thick oxide, taps and rails, also with the flipped row across a rail. lclayout spaces shapes of different nets only. The pass therefore fills Metal1 and Metal2 gaps and notches below M1.b and Mn.b between shapes of one net, joined through metal, vias, contacts, diffusion or poly, and then drops each Via1 that lies within V1.b of another Via1 on the same Metal1 and Metal2 shape. Contacts of one net have met Cnt.b in every layout built so far, and no cell is routed on Metal3.

The layouts repeat under one interpreter, the system python3 that .ci/run installs with apt (Python 3.13.5 on Debian 13). The Makefile names it once as PYTHON3 and makes both venvs with it, and the build stops with a message when a venv was made by another version. lclayout keeps its routing nodes in sets and dicts whose order follows the string hash, so it runs with PYTHONHASHSEED = 0 and a fixed environment. Under Python 3.11 its layout also followed memory addresses, because the nodes hold None, whose hash is an address before Python 3.12. Under Python 3.13 two builds with address randomisation on give the same layout, which a test requires.

The cells built so far are listed below, with their width from the build stage of .ci/run on a clean clone of commit 19c726f on 2026-12-25, under Python 3.13.5 (build/logic/results.json), and their devices from the netlists in cells/lclayout/. The time is lclayout's own CPU time.

| cell | function | devices | width | made by |
|---|---|---|---|---|
| INV_X4 | Y = !A | 2 NMOS 1.0 um, 2 PMOS 2.17 um | 6 sites, 2.88 um | lclayout, 0.7 s |
| PREDRV | PG = !(A & EN), NG = !A & EN, interlocked | 23 NMOS, 32 PMOS | 78 sites, 37.44 um | fallback (library:lclayout:PREDRV) |
| PREDRV_X2 | as PREDRV, twice its output stages | 35 NMOS, 54 PMOS | 122 sites, 58.56 um | fallback (library:lclayout:PREDRV_X2) |
| FILL2, FILL3, FILL4 | filler | none | 2, 3 and 4 sites | klayout.db |

The kit's nearest cells, read from its sg13g2_io GDS, are sg13g2_io_inv_x1 (2.44 x 12.70 um) and sg13g2_GateDecode (9.46 x 32.89 um). They sit on a 12.70 um grid of the kit's IO cells, so the comparison is one of footprint only.

lclayout runs with count limits: 20 placement candidates, 200 routing iterations and a z3 resource limit set before it starts. Its own minimum-area fix is off, because it returned UNSAT on every cell tried, so no step of the present technology calls z3 and the limit only guards the SMT placer. A cell falls back to the klayout.db generator folio/logic/fallback.py when lclayout exhausts a limit, raises after it has started placing, fails its own LVS or logs a failed minimum-area fix, or when the pass after it refuses the cell. A cell whose lclayout layout breaks a rule in the sign-off's DRC is redrawn by the same generator when its signoff/pending row gives the rule (`library:lclayout:CELL drc: RULE`). A cell on which lclayout cannot finish within a build's time is drawn by the generator without an lclayout run when its row starts with `not run:`, and whether lclayout could build it is then not retried in CI. PREDRV is such a cell (Section 3). Every fallback must stand in signoff/pending as library:lclayout:CELL with its reason first, and the build stops when the list and the build disagree. A log that is neither a clean run nor a known failure, or a run that stops before placing, also stops the build.

## 3 Predriver

Two predrivers serve the drivers: PREDRV for one 16 mA driver (the 4 and 16 mA classes) and PREDRV_X2, with twice its output stages, for the gate load of the 30 mA class. Both have the ports and truth table of Section 1 and turn the output device that is on off before they turn the other on, judged at the device thresholds, for every sequence of A and EN. PG can fall only once NG_OFF, a sense of NG, has risen, and NG can rise only once PG_ON, a sense of PG, has fallen. The senses are set/reset elements. PGC and NGC are command gates with the inputs of PG and NG. The command that moves PG low sets PG_ON at once, which blocks NG's turn-on, and only the sense of PG back at its rail clears it, through three weak series NMOS with a slow edge that gives the route and the gate comb behind the pin time to follow. NG_OFF is the mirror for PG's turn-on. Every turn-on thus passes through the edge whose margin the single-edge bench proves, also when A and EN change together. The command gates are skewed (a strong series stack against weak parallel fingers) so that each moves before the output gate it copies, because PG's pin sits behind the route and its own load is small. The table below lists the stages of PREDRV.

| stage | function | sizes |
|---|---|---|
| EN inverter | ENB = !EN | PMOS 2.00 um, NMOS 1.00 um |
| PG command | PGC = !(A & EN & NG_OFF) | PMOS 0.50 um each, series NMOS 2.17 um |
| NG command | NGC = !(A \| ENB \| PG_ON) | NMOS 0.50 um each, series PMOS 2.17 um |
| NG sense | NG_OFF = !(NG \| NGC), set low by NGC, cleared high by NG low | NMOS 2.17 um (NG) and 2.00 um (NGC), two series PMOS of 2.00 um |
| PG sense | PG_ON = !(PG & PGC), set high by PGC, cleared low by PG high | PMOS 2.17 um (PG and PGC), three series NMOS of 1.20 um |
| PG driver | PG = !(A & EN & NG_OFF) | pull-up 6 A, 2 EN and 1 NG_OFF fingers, pull-down 2 legs of NG_OFF, A and EN |
| NG driver | NG = !(A \| ENB \| PG_ON) | pull-down 3 A, 1 ENB and 1 PG_ON fingers, pull-up 4 legs of PG_ON, A and ENB |

Fingers are 2.17 um unless given, at L = 0.45 um (NMOS) and 0.40 um (PMOS). The turn-off paths are parallel fingers, so the outgoing device turns off in one stage, and the sensed input of each stack sits next to the output because it arrives last. Disable (EN falling) turns both devices off through the EN and ENB fingers without waiting for a sense. PREDRV_X2 doubles the EN inverter and both driver stages (12 A, 4 EN and 2 NG_OFF fingers on PG, 4 NAND legs, 6 A, 2 ENB and 2 PG_ON fingers on NG, 8 NOR legs), and its PG sense clears through three series NMOS of 0.80 um, so that its clear is slower in step with the doubled comb.

lclayout cannot build these cells (on the first interlocked PREDRV of 39 devices its meta placer found no placement in 11 min, and with a placement of the project's own the router did not converge in 60 iterations). PREDRV and PREDRV_X2, whose devices and widths Section 2 lists, are drawn by folio/logic/fallback.py and stand in signoff/pending as library:lclayout:PREDRV and library:lclayout:PREDRV_X2.

benches/predrv_bbm.sp drives the extracted PREDRV into the extracted OUTDRV_S_16MA and OUTDRV_T_16MA, with 15 pF and with 0.1 pF on PAD, and into OUTDRV_S_4MA and OUTDRV_T_4MA, with 10 pF and 0.1 pF, because the kit tables its 4 mA cell up to 10 pF only. benches/predrv_x2_bbm.sp drives PREDRV_X2 into OUTDRV_S_30MA and OUTDRV_T_30MA with 15, 30 and 0.1 pF. The supply and EN rise from 0 V in the first 1 ns, then A rises and falls with EN high, and EN falls and rises with A low and with A high. The driver's gate comb is distributed, so the copies that judge the order put the longest path on the outgoing gate and none on the incoming one, whose nearest finger may sit on a route of no length. The longest path of each copy is a route of up to 120 ohm, PREDRV's own Metal2 pin (up to 7.8 ohm) and the comb of that driver's outgoing gate from its pin to the farthest gate (Section 1), 148.3 to 155.8 ohm. The kit's Magic technology file leaves GatPoly at zero, so the comb comes from the project's own extraction. PREDRV_X2's bench keeps the 230 ohm of the first drivers, and the race sweep takes 178 ohm, the route bound, the pin and the 50 ohm comb limit of the drive series, both above every path of the drive series (design review D1 and D11). The copies that give the delays, the transitions and the EN figures carry 150 ohm on both gates (route_r), the route bound with 30 ohm for the comb. A block must keep its PG and NG routes within 120 ohm. The route's capacitance is left out, because it raises the margins: at ff, 50 fF at the driver end raised the fall margin from 79 to 89 ps, and 25 fF at each end to 99 ps (0.5 V off level, design review B6). A gate counts as off within 0.45 V of its off rail, where a DC sweep in the same deck holds each output device below 0.1 % of its on current. The bench gives the figures below.

| figure | definition | limit |
|---|---|---|
| rise margin | A rising: time PG passes VDD - 0.45 V less the time NG passes 0.45 V | at least 0 |
| fall margin | A falling: time NG passes 0.45 V less the time PG passes VDD - 0.45 V | at least 0 |
| overlap | time both gates are past their off levels at once, from 4 ns to the end | 0 |
| kick | largest excursion of the held-off gate from its rail, from PAD leaving its rail to the next edge, and over the EN edges | below 0.45 V |
| off level | output device current at 0.45 V from the off rail, of its on current | below 0.1 % |
| A to PAD delay | 50 % to 50 %, 15 pF | below the kit's sg13g2_IOPadOut16mA |
| PAD transition | 10 to 90 %, 15 pF | none, printed beside the kit's |
| shoot-through | charge in the supply pin of the outgoing device while both gates are past their off levels | none |

signoff runs both decks at tt and ss. `make predrv-bbm` runs them at ff (3.6 V, -40 C), ffh (ff at 125 C), sf and fs (3.3 V, 25 C) into build/predrv_bbm, and fails when a judged figure misses. The sign-off compares the results with the committed benches/predrv_bbm.result and benches/predrv_x2_bbm.result. PREDRV_X2's margins are also printed with 178 ohm on the outgoing gate (the 120 ohm route, the pin and the 50 ohm comb that the drive series will hold), and not judged. The table below gives the smallest margins over the loads and drivers of each predriver, with the margins of the first interlocked PREDRV (no set/reset senses) beside them. The overlap and the shoot-through charge are 0 at all six corners.

| corner | PREDRV rise | PREDRV fall | PREDRV_X2 rise | PREDRV_X2 fall | first PREDRV rise | first PREDRV fall |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 25 C | 352.4 ps | 193.2 ps | 550.2 ps | 403.3 ps | 186.3 ps | 107.2 ps |
| ss, 3.0 V, 125 C | 610.2 ps | 407.6 ps | 961.6 ps | 834.4 ps | 352.2 ps | 271.5 ps |
| ff, 3.6 V, -40 C | 220.7 ps | 90.6 ps | 330.4 ps | 187.2 ps | 102.0 ps | 17.0 ps |
| ffh, 3.6 V, 125 C | 329.5 ps | 188.6 ps | 497.2 ps | 377.7 ps | 172.0 ps | 83.9 ps |
| sf, 3.3 V, 25 C | 348.3 ps | 201.5 ps | 545.2 ps | 402.1 ps | 179.1 ps | 117.1 ps |
| fs, 3.3 V, 25 C | 359.8 ps | 183.8 ps | 560.4 ps | 401.8 ps | 194.9 ps | 96.6 ps |

The table's PREDRV and PREDRV_X2 columns were taken in the drive series' first step, into OUTDRV_S_16MA and OUTDRV_T_16MA (PREDRV_X2 into two OUTDRV_S_16MA); the figures of the second step, with every driver behind the predriver of its class, are in benches/predrv_bbm.result and benches/predrv_x2_bbm.result (ff, ffh, sf and fs, `make predrv-bbm` on the working tree of the commit that adds the second step) and in doc/drive_report.md (tt and ss). The first step's ff, ffh, sf and fs figures came from `make predrv-bbm` on the working tree of the commit that adds the drive series' first step (benches/predrv_bbm.result and benches/predrv_x2_bbm.result), and their tt and ss figures from a sign-off run of the spec check on that tree (build/signoff/folio/spec/values.csv). The first PREDRV's figures come from .ci/run on a clean clone of commit 9de7d56, into the first drivers.

The kit's limits are cell_rise and cell_fall of sg13g2_IOPadOut16mA from c2p to pad at 15 pF and 0.02 ns input slew, in sg13g2_io_typ_1p2V_3p3V_25C.lib at tt and sg13g2_io_slow_1p08V_3p0V_125C.lib at ss. The kit's figures run through its own level shifter from c2p, and PREDRV's from A at 3.3 V. The table below compares them for OUTDRV_S_16MA, with OUTDRV_T_16MA within 3 ps.

| figure | PREDRV and OUTDRV_S_16MA, tt | kit, typ | PREDRV and OUTDRV_S_16MA, ss | kit, slow |
|---|---|---|---|---|
| A to PAD rise, 50 % | 2.65 ns | 3.12 ns | 4.06 ns | 5.08 ns |
| A to PAD fall, 50 % | 2.58 ns | 2.77 ns | 4.04 ns | 4.85 ns |
| PAD rise, 10 to 90 % | 3.00 ns | 3.55 ns | 4.63 ns | 5.45 ns |
| PAD fall, 90 to 10 % | 2.73 ns | 3.27 ns | 4.32 ns | 5.13 ns |

The set/reset senses and the drivers of the drive series give 0.27 ns (rise) and 0.18 ns (fall) more A-to-PAD delay at tt than the first PREDRV into the first drivers (2.38 and 2.40 ns), with the fall 0.19 ns inside the kit's.

In the first step PREDRV_X2 into two OUTDRV_S_16MA with 30 pF gave an A-to-PAD delay of 4.66 ns (rise) and 4.61 ns (fall) at ss, against cell_rise 5.98 ns and cell_fall 5.60 ns of the kit's sg13g2_IOPadOut30mA at 30 pF in sg13g2_io_slow_1p08V_3p0V_125C.lib, with PAD transitions of 4.66 and 4.33 ns (kit 5.98 and 5.69 ns). At tt it gives 3.04 and 2.94 ns, with transitions of 3.03 and 2.74 ns, against the kit cell's 3.75 and 3.27 ns (transitions 3.92 and 3.64 ns). At ff, ffh, sf and fs its 30 pF delays are 2.16 to 3.15 ns (rise) and 2.09 to 3.10 ns (fall). These figures come from the runs named above the margin table. PREDRV_X2 drives channels 4 and 5 of padctl (Section 7).

The race sweep (folio/logic/race.py) drives each predriver through every pairing of an A edge with an EN edge, the EN edge from 1 ns before to 1 ns after the A edge, in 10 ps steps within 0.8 ns of the first edge and 100 ps steps beyond, and through A and EN pulses from 0.05 to 1 ns in 10 ps steps, each from the state that leads to it (PAD high, PAD low, or Z with PAD left at the level the pairing drives it away from). Input edges take 20 ps. Each point runs two copies with 0.1 pF on PAD, one with route_far on PG and one on NG, so that the gate which the later edge turns off sits behind the longest path. route_far is 178 ohm, the 120 ohm route bound, the pin and the 50 ohm comb limit that every driver of the drive series holds. The table below lists its figures per point and copy.

| figure | definition | limit |
|---|---|---|
| overlap_ps | time both gates are past their off levels at once | 0 |
| charge_fc | the lesser supply-pin current, integrated over that time | 0 |
| settle_v | a gate's distance from its final level 3 ns after the last edge | below 0.45 V |

`make predrv-race` runs the full sweep of both predrivers at ff, 1428 points each, split into 32 decks across the cores, writes build/predrv_race/predrv_ff.result and predrv_x2_ff.result, and fails on any miss; the sign-off compares them with the committed ones in benches/race. `make race-decks` writes the same points at 20 ps steps (724 points) as 12 decks per predriver, which signoff runs at tt and ss as the benches predrv_race_01 to _12 and predrv_x2_race_01 to _12, each figure a [[spec]] row. The committed decks in benches/race must equal the written ones. In a sign-off run of the spec check on the working tree of the commit that adds the drive series' first step, every overlap and charge of the 20 ps decks was 0 at tt and ss, and settle_v reached 0.445 V (PREDRV_X2 deck 1 at ss), 5 mV below its 0.45 V bar (design review D11). Both sweeps at ff gave no overlap and no charge at any point, with settle_v at most 0.002 V (PREDRV) and 0.011 V (PREDRV_X2), in the run of `make predrv-race` on the working tree of the commit that adds the drive series' first step. Overlap 0 is not a margin. The closest points the review of the race-closed predrivers found leave 11 to 35 ps between the gates (PREDRV_X2 at ff, the incoming gate behind a comb of 0 to 100 ohm), where a single edge leaves about 330 ps, and the sweep prints no such gap (library:predrv:race_margin). The [[fault]] race_guard_removed removes the command gates and their set and clear devices from PREDRV's schematic and layout, and deck 4 (A falling, EN rising) then overlaps by 140 ps at tt and 120 ps at ss.

## 4 Drive

benches/drive.sp measures the pad current of each driver on the netlist that `signoff extract` writes. The gates are fully on and the pad is held at the far rail (Vds = Vgs = VDD), at VOL = 0.4 V or at VOH = VDD - 0.4 V. signoff runs the deck at both corners of the specification. The 16 mA figures below come from a sign-off run of the spec check on the working tree of the commit that adds the drive series' first step, and the 4 mA and 30 mA figures from a scratch sign-off run of the spec check on the working tree of the second step, on 2026-12-24. The two 30 mA drivers hold the same devices and give the same currents.

| figure | S_4MA, tt | T_4MA, tt | S_16MA, tt | T_16MA, tt | S/T_30MA, tt | S_4MA, ss | S_16MA, ss | S/T_30MA, ss |
|---|---|---|---|---|---|---|---|---|
| sink at Vds = Vgs = VDD | 4.70 mA | 4.70 mA | 19.04 mA | 19.09 mA | 34.80 mA | 2.77 mA | 11.25 mA | 20.53 mA |
| source at Vds = Vgs = VDD | 4.88 mA | 5.00 mA | 19.02 mA | 19.02 mA | 35.51 mA | 2.86 mA | 11.22 mA | 21.00 mA |
| sink at VOL = 0.4 V | 1.94 mA | 1.94 mA | 7.95 mA | 7.98 mA | 14.48 mA | | 4.83 mA | |
| source at VOH = VDD - 0.4 V | 1.69 mA | 1.73 mA | 6.57 mA | 6.57 mA | 12.27 mA | | 4.16 mA | |

The class rows require at least 4.0, 16.0 or 30.0 mA of sink and of source current at tt only, because the kit defines its classes there. At ss and at VOL and VOH the limit is the kit cell of the same class, sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA or sg13g2_IOPadOut30mA, measured in one deck with the drivers. benches/kit_drive.sp holds every driver and the three kit cells at the four pad biases and prints the margins, FOLIO less the kit, each a [[spec]] row with a least value of 0 at tt and ss. The kit cell is the kit's own SPICE view. Its gates are driven from c2p through its level shifter on the core supply, 1.2 V at tt and 1.08 V at ss, which `python -m folio.bench` takes from the kit's sg13g2_io Liberty of the corner's IO supply and temperature. A `deck =` bench cannot hold a kit IO cell under the sign-off (design review R4-2), so kit_drive is a `command =` bench. folio/bench.py puts the sign-off's header and its netlist of the extracted drivers, the kit's sg13g2_io SPICE and the core supply above the deck, and runs ngspice in the sign-off's run folder. The kit cell's level shifter takes more than 100 iterations to its operating point at ss, and the deck with the drivers of the drive series more than 400, so the deck allows 1000. The table below gives the 16 mA figures of the same run for OUTDRV_S_16MA. OUTDRV_T_16MA's margins lie within 0.05 mA of them. In the scratch run of the second step the kit's sg13g2_IOPadOut4mA gave 4.00 mA sink and 4.00 mA source at tt and sg13g2_IOPadOut30mA 30.02 and 29.97 mA, and every margin was positive: OUTDRV_S_4MA 0.69, 0.88, 0.27 and 0.31 mA at tt (0.40, 0.50, 0.16 and 0.19 mA at ss), the 30 mA drivers 4.78, 5.54, 1.92 and 1.91 mA at tt (2.78, 3.29, 1.15 and 1.22 mA at ss), for sink, source, VOL and VOH.

| figure | OUTDRV_S_16MA, tt | kit, tt | margin, tt | OUTDRV_S_16MA, ss | kit, ss | margin, ss |
|---|---|---|---|---|---|---|
| sink at Vds = Vgs = VDD | 19.04 mA | 16.01 mA | 3.03 mA | 11.25 mA | 9.47 mA | 1.78 mA |
| source at Vds = Vgs = VDD | 19.02 mA | 15.98 mA | 3.04 mA | 11.22 mA | 9.44 mA | 1.78 mA |
| sink at VOL = 0.4 V | 7.95 mA | 6.70 mA | 1.25 mA | 4.83 mA | 4.08 mA | 0.76 mA |
| source at VOH = VDD - 0.4 V | 6.57 mA | 5.52 mA | 1.05 mA | 4.16 mA | 3.50 mA | 0.66 mA |

The drive figures of drive.sp at ss and at VOL and VOH remain stretch rows, since their limit is the margin rows of kit_drive. doc/drive_report.md sets every figure of this section and of Section 5 beside the kit cell, one table per driver, written by `make drive-report` from a sign-off run.

The deck also simulates bare kit devices sized as each driver's fingers, one finger multiplied by the finger count with the kit device's own m, outside any cell, at each of the four pad biases. signoff notes them as kit devices in no layout. Each driver's pad current must lie within 0.05 % of its bare devices at the same bias, at both corners; the scratch run gave at most 4e-5 %. A single device of ng fingers departs from its separate fingers by -0.033 % at 12 fingers and -0.079 % at 28, so it no longer serves as the reference (design review D15). At VOL and VOH, sink and source lie 19 % apart, so a bench that exchanges them fails, as the planted fault drive_swap_vol shows. At the far rail they lie only 0.16 % apart at tt and 0.23 % at ss with the present shapes, more than twice the bound, which drive_swap needs (design review D-R2).

## 5 Liberty and Verilog

lib/folio_tt_3p3V_25C.lib and lib/folio_ss_3p0V_125C.lib hold every cell at the two corners of the specification, and verilog/CELL.v each cell's model. Both are written by folio/characterise from ngspice runs on the netlists that `signoff extract` writes, one process and one thread per run in a pool as large as the machine. Both corners share the pool, and the timing decks of the cells with the most devices are submitted first, because a predriver deck runs two to four minutes and would otherwise finish last. The figures of each corner are saved in build/char, from which `make liberty` writes the views again without simulating. `make characterise` writes them into build/char, where the sign-off compares them with the committed ones, and `make characterise CHAR_DIR=.` rewrites the committed views. Thresholds follow the kit's sg13g2_io Liberty: 50 % for delay and 10 to 90 % for slew. An input slew is a straight ramp whose 10 to 90 % time is the index, as in the sign-off's own decks. The table below lists the grids.

| cells | input slew, ns | load, pF |
|---|---|---|
| INV_X4, PREDRV, PREDRV_X2 | 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2 | 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5 |
| the six drivers | 0.05, 0.2, 1, 2, 4 | 1, 5, 10, 15, 50 |

The drivers' grids are 5 x 5, thinned from the 7 x 7 of the first step so that six drivers fit the CI time. They keep 10 pF, at which the 4 mA class is compared with its kit cell, 15 pF and the 50 pF of max_capacitance. The sign-off's arcs check re-simulates one grid point of each table and its sharp bends, so the coarser grid is not checked between points.

Each table of PREDRV is taken with the other output at the least load of its grid, 5 fF, which is what the sign-off's arcs deck puts there. With PG waiting for NG, an A-to-PG delay into the real driver, whose NG carries 0.12 pF, is longer, so A-to-PAD timing is taken from the break-before-make bench of Section 3 and not from the tables. Pin capacitance is the charge over swing of a 1 ns ramp, averaged over rise, fall and the legal states of the other inputs. Leakage is given per input state, and internal energy is the supply energy of each edge less the energy that a rising output puts into its load.

OUTDRV's PAD is an inout pin with function !PG and three_state PG & !NG, and with its capacitance taken with the driver off. It has four arcs and no combinational one. The enable arcs run from PG (negative unate, PAD from 0 V to high with NG low) and from NG (positive unate, PAD from VDD to low with PG high). The disable arcs run from PG rising and NG falling, with PAD held by 1 kohm to the far rail and the table's load. Their delay runs from the gate at 50 % to a move of PAD by 10 % of VDD from the level that it held before the edge, because an enabled driver against 1 kohm does not reach a fixed 10 % or 90 % level (at ss the 16 mA driver holds PAD at 2.745 V, 45 mV above 90 %). Their transition is the driver's own turn-off, taken once per input slew in a deck of its own. There a copy of the driver has its PAD held by a source at the level that the pull leaves on a pulled copy, and the transition is the time that its PAD current takes to fall from 90 % to 10 % of its held value. A third copy, with PAD held at the rail of the device that turns off, carries no channel current, and its PAD current, the gate ramp's displacement through the gate-drain capacitance, is taken off the held copy's before the crossings are found. Without that step the transition at 0.05 ns input slew ended with the ramp (12 ps against 33 ps). The transition is the same at every load, and it leaves out the pull's RC, which OpenSTA would otherwise take as PAD's slew (33 ns at 15 pF). The disable delay at 15 pF is mostly the pull's RC, about 1.8 ns at 0.5 ns input slew. A delay can be negative at the slowest input slews and smallest loads of the ss tables, where the output device lets PAD move before its gate reaches half its swing. PAD carries a max_capacitance of 50 pF, the largest load of the grid, and a max_transition that every enable transition of the tables meets, rounded up to 0.5 ns. The Verilog models are continuous assignments for the logic cells and a bufif0 and a bufif1 for the drivers, with specify delays from the centre of each table. The fillers are modules with VDD and VSS only.

Two figures of the driver Liberty are simulated again apart from the characteriser, because the sign-off's arcs check does not simulate disable tables and holds a pin capacitance only within a factor of 1.35. `make disable-check` runs benches/disable_arcs.sp, a deck of its own with both drivers, both disable arcs and their held and displacement copies at 0.2 ns input slew and 1 pF, at tt and ss, and fails when a delay or transition of a disable table differs from it by more than 5 % at that point. There the delays of PG's and NG's arcs lie 25 % apart at tt and 34 % at ss, so tables exchanged between the arcs fail, as does a factor of 2. `make pad-cap` runs benches/pad_cap.sp, which takes PAD's capacitance with the driver off as the imaginary part of its admittance at 1 MHz over 2 pi f, at 11 biases from 0 V to VDD, averaged with trapezoid weights. It fails when a driver's figure differs from the PAD capacitance of the Liberty file of that corner, the charge over swing of a ramp from rail to rail, by more than 5 %. Both compare the Liberty under CHAR_DIR (build/char by default) and run through `python -m folio.bench` on build/extracted. The sign-off also runs pad_cap at tt and ss as a `command =` bench, with the kit's sg13g2_IOPadTriOut16mA held off beside the drivers, and prints each figure as a stretch row. The kit's sg13g2_IOPadOut16mA has no off state, and its three-state form holds the same clamp devices and diodes. The [[fault]] pad_cap_doubled doubles the PAD capacitance in the Liberty writer, rewrites the Liberty from the figures that the last characterisation saved (`make liberty`), and `make pad-cap` must fail.

The sign-off's logic check cannot prove that PAD floats with a 16 mA or 30 mA driver off, because its pull cannot move the 175 to 195 fF or the 331 to 360 fF on their PAD within its step (folio:logic:OUTDRV_S_16MA/*, OUTDRV_T_16MA/*, OUTDRV_S_30MA/* and OUTDRV_T_30MA/* in signoff/pending, with the voltages seen); it passes the 4 mA drivers. benches/outdrv_off.sp stands in: with PG at VDD and NG at 0 V, the PAD current with PAD forced to either rail must stay below 1 uA at tt and ss, the project's own bound, three decades below the on current. The largest over the six drivers is 3.22 nA, at ss with PAD at 0 V, on OUTDRV_S_30MA and OUTDRV_T_30MA (rows outdrv_s30_off_low and outdrv_t30_off_low), where the 16 mA drivers draw 1.72 nA and the 4 mA drivers at most 0.46 nA, in the sign-off stage of .ci/run on a clean clone of commit 19c726f on 2026-12-25.

CharLib was not used. The project's own decks serve every cell with the same ramp, thresholds and side loads as the sign-off's, and they also cover the three-state arcs, which CharLib 1.0.0 writes without characterising. CharLib was not tried on INV_X4.

`make sta` times PREDRV into OUTDRV_S_16MA and PREDRV into OUTDRV_T_16MA with OpenSTA on the committed Liberty of each corner, with 15 pF on PAD and the bench's A edge (0.08 ns from 10 to 90 %) on the inputs and no route. Each PAD edge is timed through its enable arc. The A-to-PAD delay and the PAD slew of each edge must lie within 5 % of the break-before-make bench of Section 3 at the same corner, read from the sign-off's values table, and no pin may break its max_transition or max_capacitance (`report_check_types -max_slew -max_capacitance -violators`). The table below gives the OUTDRV_S_16MA figures of `make sta` on the Liberty of the commit that adds the drive series' first step, against the bench figures of the same sign-off run as the kit_drive table of Section 4. OUTDRV_T_16MA lies within 11 ps of them, and no pin breaks a limit.

| figure | OpenSTA, tt | bench, tt | OpenSTA, ss | bench, ss |
|---|---|---|---|---|
| A to PAD rise | 2.662 ns (+0.6 %) | 2.646 ns | 4.098 ns (+1.0 %) | 4.060 ns |
| A to PAD fall | 2.592 ns (+0.3 %) | 2.583 ns | 4.065 ns (+0.6 %) | 4.042 ns |
| PAD rise, 10 to 90 % | 2.908 ns (-3.2 %) | 3.005 ns | 4.521 ns (-2.4 %) | 4.634 ns |
| PAD fall, 90 to 10 % | 2.686 ns (-1.7 %) | 2.734 ns | 4.243 ns (-1.8 %) | 4.323 ns |

OpenSTA's chain runs through the driver's gate capacitance and PREDRV's output slew, while its PREDRV tables carry 5 fF on the other output and the bench 150 ohm on each gate. A figure that missed 5 % would stand in signoff/pending as library:sta:NAME, and none does. With the disable transitions of the first characterisation, which were the pull's RC, OpenSTA gave PAD a slew of 33.6 ns at 15 pF and failed max_transition on both PAD pins (tests/fixtures/sta).

## 6 Area model

folio/area/area_model.py gives Eqs. 1 to 4 of the paper (Section 2) for one slice, from the generator's inputs. The contact width c is Cnt.a, and the junction capacitances of Eq. 4 are the JUNCAP2 parameters cjorbot, cjorsti and cjorgat of the hv model cards times their corner factor, all read from the kit. `make area-check` and `make drain-cap` hold every slice of every driver to the model, and `make area-report` writes the figures to doc/area_report.md. The table below is taken from that report, made on the working tree of the commit that adds the drive series' first step, on 2026-12-24. Areas are in um2 and capacitances in fF.

| slice | Eq. 1 | drawn slice box | AD and PD error | Eq. 4 | simulated junction |
|---|---|---|---|---|---|
| OUTDRV_S_16MA NMOS | 248.7 | 348.8 | 0.00 %, 0.00 % | 40.16 | 40.64 (+1.19 %) |
| OUTDRV_S_16MA PMOS | 555.5 | 640.9 | 0.00 %, 0.00 % | 116.27 | 118.11 (+1.59 %) |
| OUTDRV_T_16MA NMOS | 230.4 (263.5 with islands) | 364.7 | 0.00 %, 0.00 % | 40.06 | 40.53 (+1.19 %) |
| OUTDRV_T_16MA PMOS | 565.0 (583.1 with islands) | 670.8 | 0.00 %, 0.00 % | 116.27 | 118.11 (+1.59 %) |

Eq. 1 leaves out the ring widths, the NWell of the outer NMOS ring and the gate comb, so it is printed beside the drawn box with no limit. doc/area_report.md gives the same figures for the 4 and 30 mA drivers (Tables 2, 3 and 5), where every AD and PD error is 0.00 % and every junction lies within 4 % of Eq. 4. The table below gives the drawn slice area per unit W of each class, OUTDRV_T against OUTDRV_S, from the slice boxes and not from the outline. Each style holds its own least-height shapes, so the ratio holds the island cost and the change of shape together; at 4 mA the island PMOS takes 20 fingers of 1.575 um where the plain one takes 12 of 2.625 um.

| class | OUTDRV_S, both slices (um2/um) | OUTDRV_T, both slices (um2/um) | T / S (NMOS, PMOS, both) |
|---|---|---|---|
| 4 mA | 10.92 | 15.79 | 1.111, 1.662, 1.446 |
| 16 mA | 5.89 | 6.16 | 1.046, 1.047, 1.046 |
| 30 mA | 5.08 | 5.76 | 1.190, 1.094, 1.135 |

The report also gives Ids per drawn slice area, the sizing deck's current at tt for the shape's finger count at the class width over the slice box, for the least-height shapes and for the shapes of least slice area that the search finds (Table 8 of the report), and the driver outlines beside the kit cell's height (Table 7). The least-area shapes are held to the rules, the current-density limits and the class current but not to the comb limit, and are not built. The figures below are those of the least-height shapes, from the report of `make area-report` on commit 8148e7f.

| cell | NMOS | PMOS | height / kit cell (180 um) |
|---|---|---|---|
| OUTDRV_S_4MA | 1.75 um x 6, 26.1 uA/um2 | 2.625 um x 12, 17.5 uA/um2 | 0.065 |
| OUTDRV_T_4MA | 1.75 um x 6, island every 2, 23.5 uA/um2 | 1.575 um x 20, island every 2, 10.8 uA/um2 | 0.066 |
| OUTDRV_S_16MA | 3.5 um x 12, 54.6 uA/um2 | 5.25 um x 24, 29.7 uA/um2 | 0.078 |
| OUTDRV_T_16MA | 4.2 um x 10, island every 2, 52.4 uA/um2 | 5.25 um x 24, island every 8, 28.4 uA/um2 | 0.080 |
| OUTDRV_S_30MA | 2.75 um x 28, 51.4 uA/um2 | 8.5 um x 28, 38.5 uA/um2 | 0.223 |
| OUTDRV_T_30MA | 2.75 um x 28, island every 2, 43.2 uA/um2 | 8.5 um x 28, island every 4, 35.2 uA/um2 | 0.223 |

AD and PD of Eqs. 2 and 3 are compared per slice with the sum of the PAD-side terminal area and perimeter in the netlist that `signoff extract` writes, within 1 %. That netlist carries no positions, so each device is matched to its record in Magic's .ext file of the same run, and it belongs to the slice whose drawn box holds that record. Every slice must hold exactly N devices.

benches/drain_cap.sp measures the PAD capacitance of the off driver at 1 MHz, with 0 V across the measured junction, at the tt corner and at 21 degC, the reference temperature of the junction parameters. The extracted netlist is run as extracted, with AD = PD = 0 on the PAD side, and with the corner factor of cjorsti and then of cjorgat doubled, which separates the bottom, STI-edge and gate-edge parts. Each part and their sum must lie within 5 % of its term of Eq. 4. The model's smoothing of the junction voltage near 0 V raises every part by 1.17 to 1.19 % for sg13_hv_nmos and by 1.59 % for sg13_hv_pmos, which Eq. 4 does not describe, and the NMOS STI-edge part lies 3.97 % above its term. The PAD wiring of the extracted drivers is 48.0 fF (OUTDRV_S_16MA) and 47.7 fF (OUTDRV_T_16MA), against 22.6 fF in the first drivers, because the drain plates and the PAD bar now cover the space below the fingers and the gap between the slices (design review D10).

## 7 Routed block

padctl is a ten-channel output control bank that places, fills and routes every row cell as drawn, and drives six of its channels into one driver of each class and style. Channels 0 to 3 are PREDRV into OUTDRV_S_4MA, OUTDRV_T_4MA, OUTDRV_S_16MA and OUTDRV_T_16MA, channels 4 and 5 are PREDRV_X2 into OUTDRV_S_30MA and OUTDRV_T_30MA, and channels 6 to 9 are PREDRV with their outputs on ports. Yosys reads block/padctl.v against lib/folio_tt_3p3V_25C.lib (block/synth.ys), and OpenROAD, driven by block/padctl.tcl on the kit's technology LEF and the committed LEF, builds the floorplan, supplies, placement, fillers and routes. `python -m folio.block.merge` merges the cell GDS into build/block/6_final.gds, which the sign-off's routed check runs through the kit's DRC and LVS. `make block` runs these steps and then `python -m folio.block`, which checks the rows, the driver gate nets and their routes in the routed DEF. The ports are listed in the table below.

| port | direction | function |
|---|---|---|
| a[9:0] | input | data of channels 0 to 9 |
| oe | input | output enable of all channels, buffered by three INV_X4 |
| pg[9:6], ng[9:6] | output | gate drives of channels 6 to 9 |
| pad_s4, pad_t4, pad_s16, pad_t16, pad_s30, pad_t30 | inout | PAD of the six drivers, channels 0 to 5 |
| VDD, VSS | supply | Metal4 straps at the die's upper and lower edges |

The die is 547.20 x 68.04 um, with a core of 1120 sites by 8 rows on its lower edge. The drivers are placed as fixed macros on that edge in six slots of 186 sites, each origin 4 sites into its slot and on the site grid, the 4 and 16 mA drivers in slots 0 to 3 and the 30 mA drivers, 40.22 um high, in slots 4 and 5, so that each PAD pin lies on the die edge and the rows over the lower drivers run unbroken from the left edge. Each PAD port is placed on its PAD pin one Metal2 track pitch narrower than the pin, because place_pin moves it to a track by up to 0.27 um (PPL-0070); the other ports stand on the upper edge. Each driver has a halo of TGO.e plus the row cells' largest overhang of their outline, 0.86 + 0.62 = 1.48 um across and 0.86 + 0.77 = 1.63 um up and down (block/rows.tcl). `cut_rows` removes every site and row that the halo touches, and padctl.tcl then removes every row segment that has no driver under it. Such segments could hold little more than fillers, and pdngen joined their rails with Metal4 straps of its own, outside every placement blockage (design review K1). The predriver of each driver is fixed in the lowest row over it, at the first site right of the blockage under the driver's VDD strap, because the global placer once left an NG route at 149 ohm. `cut_rows` leaves a row uncut when it already holds a fixed cell, so it runs before any cell is placed.

padctl.tcl lays the Metal2 tracks on every second site edge, 0.96 um apart, where the technology LEF's pitch is 0.48 um. PREDRV and PREDRV_X2 bring their pins out on 15 to 56 um of horizontal Metal2, and the detailed router's pin access tries a via on every Metal2 track across a pin. At the LEF's pitch the pin access of PREDRV_X2 alone took 482 s, nearly all of the block's 8.5 min; at every second track it takes 114 s. Pin access runs on three threads.

The rows carry Metal1 rails. One Metal4 strap of each supply, 1.2 um wide, runs the full height of the die over each driver, 2 um inside the ends of its VSS and VDD pins that face each other, and joins every rail it crosses. The pins are the source plates of the slices, so the two straps of a driver stand 13 to 18 um apart. pdngen's macro grid joins a pin only to the next layer up, so padctl.tcl draws the tie of each driver supply pin itself, a stack of 2 x 2 Via2 and Via3 of the kit at a 0.48 um cut pitch with a Metal3 pad, where the strap of the pin's net crosses it. After pdngen, padctl.tcl places a blockage of whole sites under every Metal4 strap that it finds on VDD and VSS, from M2.b left of the strap to M2.b right of it, and merges blockages less than 4 sites apart. The Metal2 of a rail via reaches 0.1 um from the cell edge and INV_X4 draws Metal2 0.15 um inside its own edge, so a cell there would break M2.b. Each strap takes 4 or 5 sites, which are left empty. An empty gap between two row cells is clean from 4 sites, because the cells' NWell overhangs their outline by 0.62 um and NW.b needs 0.62 um. The row check fails a narrower one.

Placement runs with `detailed_placement -disallow_one_site_gaps` and `filler_placement FILL4 FILL3 FILL2`. The flag is deprecated in this OpenROAD. The gap test (tests/test_block.py on tests/cases/block/gaps.def) shows that detailed placement mends a one-site gap between two cells with the flag or without it, and one at the core's edge, but leaves a one-site gap between a cell and the end of a row cut at a halo. Filler placement then stops with DPL-0002, so the build stops rather than leaving the gap. The fixture also fills gaps of 2 to 7 sites and a 131-site remainder at a row end, and fills rows that end at a driver's halo.

Signal wires may cross a driver on Metal4 and above, never on Metal1 to Metal3. The driver LEF obstructs Metal1, Metal2, Metal3, Via1 and Via2 over the whole outline, because a wire on the driver's own metal, or on Metal3 just above it, would run over or beside the drain straps that carry PAD and the gate combs that PREDRV senses. The kit's sg13g2_IOPadOut16mA obstructs every layer up to TopMetal2, which suits a pad ring but would leave no path over a driver placed inside a block. Signals are routed on Metal2 to Metal4, and PG and NG reach the driver pins on Metal2 from above the driver's upper edge. In padctl no signal crosses a driver, so the coupling of a Metal4 crossing to PAD and to the gate combs has not been measured (library:block:crossing).

The break-before-make bench puts on the outgoing gate 120 ohm of route, PREDRV's pin and the driver's gate comb (Section 3), so `python -m folio.block` fails a PG or NG route above 120 ohm. It sums l / w squares at the layer's RPERSQ and the RESISTANCE of each via from the technology LEF, and gives the capacitance to ground from CPERSQDIST and EDGECAPACITANCE, with no coupling. The figures of the block are listed in the table below, from `make block` in a copy of the working tree of the drive series' second step, with driver LEF built from the same sources and, for synthesis only, the 16 mA Liberty tables under the new drivers' names (build/block/padctl.rpt). The kit DRC and LVS of this block run in the routed check of every signoff run.

| figure | value |
|---|---|
| die | 547.20 x 68.04 um |
| cells | 6 drivers, 8 PREDRV, 2 PREDRV_X2, 3 INV_X4, 952 fillers |
| row sites | 4844 in six rows, of which 230 under strap blockages |
| row cell sites | 886, utilisation 19.2 % of the free row sites |
| route pg_s4, ng_s4 | 84.9 ohm and 70.3 ohm |
| route pg_t4, ng_t4 | 54.5 ohm and 71.0 ohm |
| route pg_s16, ng_s16 | 57.0 ohm and 81.0 ohm |
| route pg_t16, ng_t16 | 57.5 ohm and 79.6 ohm |
| route pg_s30, ng_s30 | 46.8 ohm and 69.5 ohm |
| route pg_t30, ng_t30 | 47.0 ohm and 67.0 ohm |

Each route but pg_s4 carries two vias at 20 ohm, which make most of its resistance; pg_s4 carries four. The bench leaves the route's capacitance out, because PREDRV senses the near end and less capacitance there is the worse case, so the 1 to 7 fF of these routes only add margin. The block's timing, antennas, density and supply drop are not checked. Each supply tie carries a driver's supply current through 2 x 2 Via2 and Via3, 1.6 mA at the Via1 figure of 0.4 mA per cut, against the rated sink at VOL of 2.0, 8.1 and 14.5 mA of the three classes, so the ties stand open (library:block:tie_current).

## 8 Checks of the project's own

The slice generator refuses a request that breaks one of the limits below, with a message naming the rule and the values. Every other kit rule is left to the sign-off's DRC.

| limit | applies to |
|---|---|
| grid | every length on the 5 nm grid |
| Gat.a3, Gat.a4 | L of sg13_hv_nmos, sg13_hv_pmos |
| Cnt.c, V1.a | w holds a contact and a Via1 on the drain strap |
| finger count | at least 4 fingers, so that an inner source column carries the source Metal2 |
| Cnt.f | S |
| NW.e1 + NW.f1 | G1 |
| LU.a, LU.b | centre of the fingers to the inner ring, islands not counted |
| ballast floor | d of at least 1.0 um |
| G0 rule | G0 > d + L + S, or d + L + 0.49 um where an island serves the source |
| group | an even number of fingers of 2 or more, dividing N into two or more groups |
| pSD.k | island pSD of an NMOS slice (0.34 um by w + 0.06 um) |
| pad cell | both slices side by side within the width, and within the height, of the kit pad cell |

After drawing, `make g0-check` measures every slice on the GDS. It follows the PAD net from its label through Metal2, Via1, Metal1 and contacts, and requires PAD on every drain and on no source. It requires w, L, d, S and G0 to equal their requests on the 5 nm grid, d to hold the ballast floor, and the smallest G0 to exceed the largest distance from a drain contact to the contact that serves its source. A source served from further than S must be served by a tap contact, inside pSD in an NMOS slice and clear of pSD in a PMOS slice.

`make comb-check` computes each driver's gate comb from the GDS (Section 1) and fails a comb past 50 ohm, and a comb parameter of benches/predrv_bbm.sp that is missing or below the extraction rounded up to 0.1 ohm. `make shapes` runs the shape search and fails when its shapes differ from those of folio/driver/cells.py.

After the sign-off, `make current-density` checks every driver at its rated DC current, the sink at VOL and the source at VOH of the drive bench at tt, read from the sign-off's values table. The limits are those of the SG13G2 Process Specification, Section 2.15 (11 years at 105 C): Metal1 1 mA/um, and below 0.36 um of width the lower of that and 0.36 mA, Metal2 2 mA/um, 0.3 mA per contact and 0.4 mA per Via1. Each finger carries an equal share of the rated current, so a column between two gates carries two shares. The check takes every contacted column of each slice from the GDS and compares its contacts, its Via1, its Metal2 stripe and the largest current along its Metal1 strap, which runs between the contact rows and the Via1 rows, with their limits. For an outer source it takes the Metal1 that joins it to the ring, the ring band beside it and the ring's Via1 to the source plate, and for the driver the width of the PAD, VDD and VSS pins. A missing layout, value or pin fails. The shape search applies the same column limits at a rated current of the class, in folio/driver/cells.py, before it draws a shape.

After routing, `python -m folio.block` reads the block's DEF and fails a row cell off a row or off the site grid, two cells on one site, a one-site gap, an unfilled gap outside a placement blockage, an empty gap narrower than 4 sites between two cells, a row within a driver's halo, a driver off the site grid, a PG or NG route above 120 ohm, a driver PG or NG pin on no net or on a net that --nets leaves out, and a --nets net that reaches no driver gate pin. A DEF statement that it cannot read stops it.

After characterisation, `make pad-cap` and `make disable-check` compare the built Liberty with benches of their own (Section 5), and `make sta` compares OpenSTA's whole-path figures with the break-before-make bench. Each fails on a figure beyond 5 %, on a missing or unreadable Liberty file, pin, arc or table, and on a bench that printed no figure. A whole-path figure beyond 5 % that stands in signoff/pending as library:sta:NAME is printed and does not fail, and such a row under which nothing misses fails.

Each planted fault of the table below is a patch on a copy of the project, which signoff's faults check applies and rebuilds. Each patch says in its first lines that it is a deliberate test bug.

| fault | patch | must fail |
|---|---|---|
| g0_cut | the NMOS inner ring 5 nm inside the G0 rule | `make g0-check` |
| d_shrink_g0 | NMOS drain contacts at d = 0.5 um | `make g0-check` |
| d_shrink_adpd | the same patch | `make area-check` (AD -46.3 % and PD -10.9 % in each NMOS slice) |
| pg_ng_swap_lvs | PREDRV's lclayout netlist with PG and NG exchanged on every device | lvs of PREDRV |
| pg_ng_swap_logic | the same patch | logic of PREDRV |
| pg_ng_swap_bbm | the same patch | spec row predrv_s15_rise_margin |
| race_guard_removed | tests/faults/race_guard_removed.patch: PREDRV's command gates and set and clear devices removed | spec row predrv_race_04_overlap |
| pad_on_sources | in an NMOS slice without islands, the drain columns on the source plate and the inner source columns on PAD | `make g0-check` |
| island_deleted | the first tap island of the OUTDRV_T_16MA NMOS slice not drawn | lvs of OUTDRV_T_16MA |
| island_implant_dropped | the NMOS tap islands drawn without pSD, which drc and lvs pass | `make g0-check` |
| drive_swap | the OUTDRV_S_16MA source current printed as its sink current | spec row outdrv_s_sink_reference |
| drive_swap_vol | the OUTDRV_T_16MA source current at VOH printed as its sink current at VOL | spec row outdrv_t_vol_reference |
| pad_cap_doubled | the Liberty writer doubles the capacitance of a three-state pin, and `make liberty` rewrites the Liberty | `make pad-cap` (PAD capacitance +99.7 to +99.8 % against the AC bench) |

## 9 Tools

The project needs the command `signoff`, installed on the machine, which is its sign-off: the kit's DRC and LVS, extraction, LEF, originality, logic, Liberty and arcs checks, the benches and the planted faults. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. It also needs the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), ngspice, Magic, Netgen, KLayout, Yosys, OpenROAD and OpenSTA (sta) as installed on the machine, and Python 3 with venv. The Python packages (klayout 0.30.12, NumPy 2.5.5 for the comb's network solve, and pytest) are pinned in requirements.txt and installed into .venv by the Makefile. LibreCell's lclayout 0.0.18 runs in an environment of its own, .venv-lclayout, pinned in requirements-lclayout.txt with klayout 0.29.12, because lclayout 0.0.18 stops under klayout 0.30 in its notch filling (a PolygonWithProperties cannot be added to a Region).

## 10 Use

Both commands set up .venv and .venv-lclayout on a fresh machine before they run. The first builds the library and signs it off, the second runs the tests:

    make library
    make test

`make library` builds the driver, logic and filler GDS under build/gds and their LEF under build/lef (lclayout runs one folder per cell under build/logic), runs the as-drawn G0 check and the comb check, the AD/PD comparison, the drain capacitance bench, the break-before-make bench at the outer corners and the race sweep, characterises every cell into build/char, compares the built Liberty with the PAD capacitance and disable benches (`make pad-cap disable-check`), builds the routed block padctl into build/block, prints signoff/pending, runs `signoff run signoff/folio.toml`, and then times PREDRV into each driver with OpenSTA (`make sta`, Section 5) and checks the drivers' current density (`make current-density`, Section 8). GDS, extraction and waveforms are never committed. After a layout change, `make views` copies the rebuilt LEF over the committed one, which the sign-off compares with the rebuilt view. `make sizing` reruns the sizing deck, `make shapes` reruns the shape search, `make area-report` rewrites doc/area_report.md, `make drive-report` rewrites doc/drive_report.md from the last sign-off run, and `make predrv-bbm BBM_DIR=benches` rewrites the committed break-before-make results after a change to a predriver or the drivers. `make liberty` writes the Liberty and Verilog again from the figures that the last characterisation saved in build/char, without simulating. .ci/run installs, runs the tests, builds the cells and checks their G0 and combs, then builds the routed block into build/block, runs the area checks into build/area, the break-before-make bench into build/predrv_bbm, the race sweep into build/predrv_race and the characterisation into build/char, compares the Liberty with the PAD capacitance and disable benches (stage kit-side), signs off, runs `make sta` and `make current-density` and writes the drive report into build/drive_report.md (stage sta), and prints signoff/pending. It prints the time of each stage.

## 11 Open items

Every cell, bench and fault of the specification that is not built yet, and every check that does not pass yet, stands as a row in signoff/pending. Rows keyed `folio:` are read by the sign-off. Rows keyed `library:` are the project's own list of parts not yet built, because the sign-off accepts a row under the configuration's name only for one of its own checks. No release is cut while the list holds a row.
