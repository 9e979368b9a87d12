# FOLIO: Finger Output Layouts for I/O on SG13G2

FOLIO is a library of 3.3 V output drivers and thick-oxide predriver logic for the IHP SG13G2 process, placed beside the kit's sg13g2_io pad cells. The output stage is built from straight gate fingers of sg13_hv_nmos and sg13_hv_pmos, on the area model, G0 finger-end rule and tap islands of the output-transistor layout-styles paper (Area-efficient layout design for CMOS output transistors, Sections 2 and 4.2). Every layout is drawn by the project's own Python code with klayout.db. No kit cell is copied.

## 1 Design

A driver is two slices stacked in an outline as wide as the kit pad cell of its class, read from the sg13g2_io LEF. The NMOS slice lies at the pad edge, mirrored so that its gate comb faces the PAD pin. The PMOS slice lies above it, with its comb at the core edge. Each slice has N even gate fingers, sources at both outer ends, an inner guard ring tied to its source supply and an outer ring of the other type. ThickGateOx covers both slices.

The cells built so far are listed in the table below, with the outline and slice boxes of the GDS that `make gds` builds.

| cell | class | NMOS (w x N) | PMOS (w x N) | outline | slice boxes (NMOS, PMOS) |
|---|---|---|---|---|---|
| OUTDRV_S | 16 mA, fingers only | 7 um x 6 | 7 um x 18 | 80.00 x 32.28 um | 16.86 x 15.92 um, 38.12 x 14.74 um |

Both slices use L = 0.6 um, d = 1.0 um, S = 0.11 um, G0 = 2.0 um and G1 = 1.24 um. The sizes come from the schematic sizing deck benches/sizing/outdrv_16ma.sp (`make sizing`), which picks the least W that gives 18.4 mA at tt, the 16.0 mA class plus 15 % for extraction. Its result file, benches/sizing/outdrv_16ma.result, gives 19.21 mA sink and 18.88 mA source at tt, 25 C and Vds = Vgs = 3.3 V, and 11.38 mA and 11.15 mA at ss, 125 C and 3.0 V.

The driver ports are listed in the next table. PAD is on Metal2 at the bottom edge, the other pins at the top edge.

| port | direction | function |
|---|---|---|
| PG | input | PMOS gate, low to pull PAD up |
| NG | input | NMOS gate, high to pull PAD down |
| PAD | inout | driver output, to the bond pad |
| VDD | power | 3.3 V supply (iovdd of the pad cell) |
| VSS | ground | ground (iovss of the pad cell) |

PG = 1 with NG = 0 turns the driver off. PG = 0 with NG = 1 shorts the supplies and is excluded from the logic checks.

## 2 Checks of the project's own

The slice generator refuses a request that breaks one of the limits below, with a message naming the rule and the values. Every other kit rule is left to the sign-off's DRC.

| limit | applies to |
|---|---|
| grid | every length on the 5 nm grid |
| Gat.a3, Gat.a4 | L of sg13_hv_nmos, sg13_hv_pmos |
| Cnt.c, V1.a | w holds a contact and a Via1 on the drain strap |
| Cnt.f | S |
| NW.e1 + NW.f1 | G1 |
| LU.a, LU.b | centre of the fingers to the inner ring |
| Slt.c | drain Metal2 without slits |
| ballast floor | d of at least 1.0 um |
| G0 rule | G0 > d + L + S |
| pad cell | slices within the width and height of the kit pad cell |

After drawing, `make g0-check` measures every slice on the GDS. It follows the PAD net from its label through Metal2, Via1, Metal1 and contacts, and requires PAD on every drain and on no source. It requires w, L, d, S and G0 to equal their requests on the 5 nm grid, d to hold the ballast floor, and the smallest G0 to exceed the largest distance from a drain contact to the contact that serves its source.

## 3 Tools

The project needs the command `signoff`, installed on the machine, which is its sign-off: the kit's DRC and LVS, extraction, LEF, originality, logic, Liberty and arcs checks, the benches and the planted faults. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. It also needs the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), ngspice, Magic, Netgen and KLayout as installed on the machine, and Python 3 with venv. The Python packages (klayout 0.30.12 and pytest) are pinned in requirements.txt and installed into .venv by the Makefile.

## 4 Use

Both commands set up .venv on a fresh machine before they run. The first builds the library and signs it off, the second runs the tests:

    make library
    make test

`make library` builds the driver GDS under build/gds and the LEF under build/lef, runs the as-drawn G0 check, prints signoff/pending and runs `signoff run signoff/folio.toml`. GDS, extraction and waveforms are never committed. After a layout change, `make views` copies the rebuilt LEF over the committed one, which the sign-off compares with the rebuilt view. `make sizing` reruns the sizing deck. .ci/run installs, runs the tests, builds and signs off.

## 5 Open items

Every cell, bench and fault of the specification that is not built yet, and every check that does not pass yet, stands as a row in signoff/pending. Rows keyed `folio:` are read by the sign-off. Rows keyed `library:` are the project's own list of parts not yet built, because the sign-off accepts a row under the configuration's name only for one of its own checks. No release is cut while the list holds a row.
