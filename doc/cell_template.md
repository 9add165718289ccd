# Cell template

Every Umdril cell is drawn on the same template, so that it abuts the kit's own cells on either side and in flipped rows. The template is written once, in umdril/template.py, and the generator takes every other number from the rule table rules/sg13g2.toml. The values below follow the kit's cells (sg13g2_and2_1 and its neighbours in the standard-cell GDS), so a row can mix Umdril and kit cells without a gap.

## Outline

| item | value | reason |
|---|---|---|
| height | 3.78 um | the kit's row |
| width | a whole number of 0.48 um sites | the kit's CoreSite. The generator rounds the width up and refuses any other |
| origin | lower left corner | as the kit's LEF |
| boundary | prBoundary (189/4) equal to the LEF size | the kit's abutment box |

## Supplies and taps

| item | value | reason |
|---|---|---|
| VSS rail | Metal1 from y = -0.22 to 0.22 um, full width | the kit's rail, so rails join across the cell edge |
| VDD rail | Metal1 from y = 3.56 to 4.00 um, full width | as above |
| substrate tap | Activ from y = -0.15 to 0.15 um, full width, in pSD from -0.18 to 0.18 um | every cell ties its own substrate, so no tap cell is needed |
| well tap | Activ from y = 3.63 to 3.93 um, full width, in NWell | every cell ties its own well |
| tap contacts | one Cont on each tap at x = 0.24 um + k x 0.48 um | one contact on every site, as in the kit |

## Wells and implants

| item | value | reason |
|---|---|---|
| NWell | y from 1.75 to 4.17 um, 0.24 um past each side | the kit's NWell, so wells of abutted cells merge. It keeps NW.c to the PMOS row, NW.d to the NMOS row and NW.e around the well tap |
| pSD over the PMOS row | y from 1.76 to 3.60 um, 0.07 um past each side | the kit's pSD. Its lower edge keeps pSD.i around the PMOS gates, and its upper edge keeps pSD.d1 from the well tap |
| pSD over the substrate tap | y from -0.18 to 0.18 um, 0.07 um past each side | pSD.c1 around the tap |

Because pSD stops 0.07 um past the cell edge, PMOS diffusion starts at least 0.11 um inside the cell, so pSD.c holds at the edge. NMOS diffusion keeps half of Act.b from the edge.

## Device rows

| item | value |
|---|---|
| NMOS row | diffusion hangs from y = 1.44 um, down to 0.36 um at most |
| PMOS row | diffusion stands on y = 2.06 um, up to 3.42 um at most |
| gate contacts | one row of poly contacts at y = 1.75 um, between the device rows |

A device's width sets only the height of its diffusion, measured from the gap between the rows, so every sizing uses the same columns and wires. A device wider than its row is drawn as fingers, and each finger of a series stack has its own inner node in the CDL. Diffusion contacts sit next to the gap, where every device of the row has diffusion, so a narrow device beside a wide one still shares a contacted region. Where diffusion heights differ, the step keeps Gat.d from the narrower gate.

## Wiring and pins

In-cell wiring runs vertically in Metal1 lanes over the contacts and gate columns, and horizontally in Metal2 on named tracks given by each cell's description. Supply lanes run straight into the rails. The LEF lists every Metal1 and Metal2 shape of a signal pin under its PIN and every other shape under OBS.

Signal pins are Metal1 lanes labelled on the Metal1 pin (8/2) and text (8/25) purposes in the top cell. Each pin lane is moved onto a Metal2 router track (x a multiple of 0.42 um) and stretched over at least two Metal1 router tracks (y a multiple of 0.48 um), so the router has two crossings at which it can land a via. Shapes keep half of their layer's spacing from the cell's sides, so two abutted cells keep the full spacing.

## Checks

The abutment check of `signoff run` places every cell beside sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1 in every flip, in rows that share rails, and runs the kit's DRC on the array.
