# phekey column layout

The column of revision 2 is drawn by one gdstk script, layout/column.py. It
draws the cell, the reference cell, the precharge and the sense amplifier,
places them in the column and writes one GDS file for each into build/gds.
signoff checks every block in Magic's full DRC and the kit's KLayout deck,
matches it with netgen and extracts it with Magic.

## 1. Floorplan

The column is stacked from the bottom: the sense amplifier, the two
precharges, the 16 cells (row 0 lowest) and the reference cell at the top.
Every row has its own met1 rails, which run across the full width so that
columns abut into the array. BL and BLR run on met2 from the sense amplifier
to the reference cell. VDD, VDDA and VSS of the rows are joined by met2 straps,
and the VDDA plates of the MIMs join into one met3 strip.
The n-well of the sense amplifier lies 4.6 um below the deep n-well of the
cells (nwell.7), and the precharges sit in that gap. Columns abut at a pitch
of 13.72 um, where their deep n-wells stand 6.4 um apart (dnwell.2) and the
n-wells of their amplifiers merge.

The drawn blocks are listed in the next table. Sizes are those of the cell
boundary, without the n-well that reaches 0.4 um beyond it.

| block | GDS cell | size (um) | contents |
|---|---|---|---|
| cell | puc_core | 13.72 x 4.20 | leakers in two islands, MIMs, inverter with its current limit, pass gate |
| reference cell | ref_core | 13.72 x 8.23 | one puc_core instance and the sampling gate above it |
| precharge | precharge | 1.79 x 2.00 | one nfet with a butted substrate tap |
| sense amplifier | sense_amp | 13.72 x 34.61 | five rows of fingers, met1 tracks, a met2 column for each net |
| column | column | 13.72 x 117.24 | the blocks above, 15 dummy drains on BLR, straps and labels |

![Drawn column](column.png)

Figure 1. The drawn column, from build/gds/column.gds by layout/picture.py
(drawn layout, not extracted). Row 0 is at the bottom of the cell stack.

## 2. Cell

The left part of the cell is a deep n-well with an n-well ring. Two holes in
the ring are the p-well islands of the leakers, 2.21 x 1.27 um each, side by
side and drawn alike, with the same tap, source, gate and drain positions and
the same orientation. The butted tap stands 0.29 um from the ring, the drain
side 0.34 um (difftap.9), and the diffusion 0.425 um from the ring above and
below. The upper island is tied to X through its butted tap and the lower one
to VSS. The lower leaker's drain is 0.46 um long against 0.29 um, inside the
same island shape. The inverter pfet (0.42 / 0.42 um) sits in the ring below
the gap between the islands, and its gate poly runs up through the gap to X.

The right part lies in the substrate. The inverter nfet and the lvt pass gate
share one diffusion, and the 4 um current limit lies below it with its butted
tap at the far end. The contact between inverter and pass gate is 0.6 um long,
so the pass gate's lvtn stays 0.415 um from the inverter (lvtn.3b).

Both MIMs have X on the top plate, 1.1 x 3.22 um to VDDA and 1.0 x 1.0 um to
VSS. Their met3 plates (VDDA, VSS) stand 1.2 um from the met3 pad that takes X
down, one on each side, and a met4 bar joins the two top plates. The VDDA
plate runs over the full row height and meets the plates of the rows above
and below. A plate that stopped short would have to keep 1.34 um from the next
row's capm (capm.11), which leaves too little room for its via2 beside a
capm of this length. The VDDA capm is 3.22 um long, which leaves 0.98 um to
the next row's (capm.2a, 0.84 um), and takes the rest of its area in width.

The met1 rails of a row are given in the next table, in um from the row's
lower edge. WL and Y run below the pfet, away from the island on X.

| rail | y |
|---|---|
| VDD | 0.10 to 0.38 |
| WL | 0.53 to 0.79 |
| Y (local) | 0.94 to 1.18 |
| VDDR | 1.33 to 1.61 |
| X (local) | 2.69 to 2.95 |
| VSS | 3.36 to 3.62 |
| VDDA | 3.80 to 4.10 |

## 3. Island and well junctions

The script prints the figures of the junctions that Magic does not extract,
as given in the next table. The column's deep n-well is 7.32 x 71.4 um and is
shared by 17 rows.

| junction | size (um) | area (um2) | perimeter (um) |
|---|---|---|---|
| island to deep n-well, each cell | 2.21 x 1.27 | 2.8067 | 6.96 |
| deep n-well to substrate, share of one row | 7.32 x 4.20 | 30.744 | 9.261 |
| deep n-well to substrate, lone cell | 7.32 x 4.20 | 30.744 | 23.04 |

The junctions in design/puc_cell.spice and design/ref_cell.spice carry the
first two rows.

signoff matches a drawn cell with its schematic and simulates only what Magic
extracts, so the junctions are kept out of the drawn cell and added beside it.
The drawn leaf is puc_core, which is puc_cell without its junctions and with
X as a port (ref_core has XR). `make layout` writes build/layout/puc_core.spice
from design/puc_cell.spice, and build/layout/puc_cell_junctions.spice, which
defines puc_cell as the extracted core with the junction lines of
design/puc_cell.spice beside it. A deck that holds puc_cell includes that file,
and signoff/puc_cell.toml lists puc_core. The X node keeps its name, so probes
such as v(xg0.x0.x) still reach it.

The column is matched and extracted as a whole, and its netlist
(build/layout/column.spice) leaves out the junctions and the wire estimates of
design/column.spice, design/puc_cell.spice and design/ref_cell.spice, whose
place the extracted wiring takes. build/layout/puc_core.spice and
ref_core.spice leave out the cell's wire estimates as well. Its readout
testbench sets X and reads it within one 20 ns cycle, where the junction
currents are negligible, but their capacitance is missing from the extracted
X nodes.

## 4. Bitline pair and middle nodes

Each of the 16 cells drains its pass gate into BL, and BLR carries the
reference cell's pass gate and 15 lvt dummies, gates and sources on VSS, drawn
beside the pass gates of rows 0 to 14. BL and BLR are 1.33 um apart, and no
other met2 runs beside them over the cells. The reference cell's pass gate
reaches BLR through a met1 jog in its own row.

The wiring capacitance of these nets, from `signoff extract
signoff/column.toml column` (Magic, C only, extracted layout), is given in the
next table. Device capacitances are not included.

| net | total (fF) | largest parts (fF) |
|---|---|---|
| BL | 15.9 | BLR 4.1, VSS 4.1, VDDP 1.5, VDD 1.4, VDDA 0.8, DP 0.25 |
| BLR | 16.0 | VSS 6.1, BL 4.1, VDDP 1.2, VDD 1.1, VDDA 0.8, DN 0.16 |
| X (row 3) | 3.9 | VSS 1.4, VDD 0.9, VDDA 0.8, VDDR 0.35, X of each neighbour 0.20 |
| XR | 4.7 | VSS 1.8, VDD 1.0, VDDA 0.9, VDDRF 0.35, VREF 0.23, X of row 15 0.20 |

A lone puc_core gives 3.70 fF on X (VSS 1.70, VDD 0.89, VDDA 0.68, VDDR
0.35, WL 0.04). design/puc_cell.spice and design/ref_cell.spice carry these
five as wire estimates, so the schematic benches see the drawn divider. With
the 1.0 x 2.5 um VDDA MIM of the first drawing, 1.16 fF sat on the X pad, its
via stack, the met4 bar and the top plates (VSS 0.62, VDDA 0.39), from an
extraction of a copy of the cell with that metal left out. Most of the rest is
the X met1 track and the inverter gates.

## 5. Sense amplifier

The sense amplifier is drawn in five rows: the logic nfets, the latch and
reset nfets, the input pair with the tail, the latch pfets and the logic
pfets. The device sizes and their layout are given in the next table.

| devices | type | fingers a side | finger W / L (um) |
|---|---|---|---|
| input pair | pfet_01v8_lvt | 2 | 2.0 / 0.5 |
| latch pfets | pfet_01v8_lvt | 2 | 1.0 / 0.7 |
| latch nfets | nfet_01v8 | 2 | 0.75 / 0.5 |
| tail | pfet_01v8 | 2 | 2.0 / 0.15 |

The input pair is placed in common centroid (INP INN INN INP, shared TAIL),
and the latch pfets and nfets are placed the same way. Each of these rows has
a dummy poly stripe at both ends, and the inner contact of each pair is twice
as long, so both sides carry the same junction area. The lvtn of the pair
covers its diffusion alone, 0.62 um from the tail's diffusion (lvtn.3b).
Contacts are routed down and gates up, each net to its own met1 track, and
the tracks of a net meet on its met2 column. INP and INN lie under BL and
BLR. The column beside INP is VDD and the one beside the latch columns is
IDLE, both static during a read. With OUTN beside INP, BL took 0.56 fF from
OUTN against 0.16 fF from BLR to DN, so the latch coupled to one input alone.

## 6. Reference cell

The sampling gate lies above the reference cell's puc_core instance. Its pfet
(0.42 / 0.35 um, gate SMPB) sits in an n-well arm of the cell's ring and its
nfet (0.42 / 0.15 um, gate SMP) in the substrate beside it. XR leaves the
gate on a met1 track that keeps one free track from VREF and from VDDA, and
reaches the cell's X track through a met2 riser at x = 7.81 um, clear of the
VSS strap.

## 7. Ports

Every port of the column is labelled on metal in the top cell, as given in the
next table.

| port | layer | place |
|---|---|---|
| VDD, VDDA, VSS | met2 | straps at x = 0.30, 1.10 and 5.26 um |
| VDDR0 to VDDR15, WL0 to WL15 | met1 | rails of rows 0 to 15, at the left edge |
| VDDRF, WLR | met1 | rails of the reference row, at the left edge |
| SMP, SMPB, VREF | met1 | rails above the reference cell |
| PCH | met1 | precharge rail, at the right edge |
| VDDP, IDLE, SAE, Q | met2 | columns of the sense amplifier, at its upper edge |

## 8. Build and checks

`make layout` runs the script, which needs gdstk (1.0.2 from PyPI), and writes
the netlists that LVS reads. `make layout-picture` redraws Figure 1 with
KLayout's Python module ($PYTHON_EXE). The checks are run as follows:

    make layout
    signoff run signoff/column.toml --only drc,lvs,pex
    signoff run signoff/puc_cell.toml --only drc,lvs,pex

The planted fault tests/faults/blr_without_dummies.patch draws BLR without its
dummy drains, which LVS of the column must find.
