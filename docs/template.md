# Cell template

All jolt-warden cells are 3.3 V thick-oxide (ThickGateOx) cells drawn by `jwgen` from
symbolic cells on one template. The template's numbers are stated in
`docs/specification.md` section 2 (and checked against the LEF, the tracks and a drawn cell by
`make test-spec`); this page keeps the drawing and the reasons. The generator derives them in
`gen/src/template.rs` from `tech/sg13g2_hv.rules` (kit DRC values); the pitches come from the
kit's tech LEF.

| item | specification (section 2) | why |
|---|---|---|
| row height | `row_height` | 9 Metal1 pitches |
| double-height row | `double_row_height`, SITE `site_2h` | VSS / VDD / VSS rails |
| site width (SITE `site`) | `site_width` | 2 Metal2 pitches; also >= TGO.f 0.86 um, so a 1-site filler keeps ThickGateOx legal |
| Metal1 rails | `rail_width`, centred on the cell's top and bottom edge | VSS at the bottom, VDD at the top (and VSS again on top of a double-height cell) |
| Metal1 tracks | `metal1_track_offset` + `metal1_track_pitch` x j, tracks 1..7 used inside a cell | track 0 and 8 lie under the rails |
| Metal2 tracks | `metal2_track_offset` + `metal2_track_pitch` x k | cell columns: source/drain and gates alternate on them |
| gate pitch | one site (contacted), long gates widen a column by one site | Cnt.f, Gat.d, Act.c |
| nmos band | Activ from y=0.58, w <= 0.52 um | pSD.j1 0.40 from the substrate-tie pSD |
| NWell | from `nwell_bottom` up to 0.62 um past the well tie (overhangs the rail edge, merges with the mirrored row) | NW.d1 / NW.c1 / NW.e1 = 0.62 (strict hv values, no DigiBnd) |
| pmos band | Activ up to y=3.20, w <= 0.86 um | pSD.i1 0.40 inside pSD, pSD.d1 0.03 from the well tie |
| pSD | `psd_bottom` .. `psd_top` over the pmos band, and +-0.18 um around the substrate tie | |
| ThickGateOx | whole cell width, y -0.42 .. 4.20 | TGO.a 0.27 past every Activ (ties included), TGO.c 0.34 past gates |
| gate contacts | on tracks 3 and 4 (y 1.47, 1.89) | between the bands, Cnt.e |
| source/drain straps | Metal1 over tracks 1-2 (nmos) and 6-7 (pmos) | |

```
 y(um)
 4.55 ......................................  NWell top (merges with the row above, mirrored)
 4.20 - - - - - - - - - - - - - - - - - - -   ThickGateOx top
 3.78 ====================================== VDD rail (Metal1) over the N+ well tie strip
 3.57 . . . . . . . . . . . . . . . . . . .   track 8 (under the rail, unused)
 3.60 ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~  pSD top
 3.20 +--------+  +--------+  +--------+      pmos Activ (top-aligned), tracks 7, 6
      |  S/D   |G |  S/D   |G |  S/D   |
 2.34 +--------+  +--------+  +--------+      (widest pmos bottom)
 2.31 . . . . . . . . . . . . . . . . . . .   track 5: routing
 1.89 . . . . . .[c]. . . . . . [c]. . . .   track 4: gate contacts / routing
 1.72 ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~  NWell bottom = pSD bottom
 1.47 . . . .[c]. . . . . .[c]. . . . . . .   track 3: gate contacts / routing
 1.10 +--------+  +--------+  +--------+      nmos Activ (bottom-aligned), tracks 2, 1
      |  S/D   |G |  S/D   |G |  S/D   |
 0.58 +--------+  +--------+  +--------+
 0.00 ====================================== VSS rail (Metal1) over the P+ substrate tie strip
-0.42 - - - - - - - - - - - - - - - - - - -   ThickGateOx bottom
      x: 0  0.48  0.96  1.44 ...  columns on the Metal2 tracks, cell width = 0.96 n
```

## Boundary and abutment
The cell boundary (prBoundary, LEF SIZE) is `0..0.96n x 0..3.78` (7.56 for double height).
Rails, tie strips, pSD and ThickGateOx reach the left and right edges so neighbours merge;
device Activ stays >= 0.33 um inside, Metal1 >= 0.40 um. NWell and ThickGateOx overhang the
top and bottom edges; rows are always mirrored (MX) in pairs, so the overhang lands on the
same layers of the neighbour row. `make abut` checks every pair of cells in R0/MY and
mirrored rows, and the double-height cells beside and between single-height cells.

## Tap policy (latch-up)
The policy is `tap_policy` of specification section 2; how the cells meet it:
Every cell carries its own ties: a P+ substrate tie strip under VSS and an N+ well tie strip
under VDD, full width, contacted every 0.48 um. Every Activ is therefore within 3 um of
both ties, far inside `tie_distance_max` (kit rule LU.a), and each cell is latch-up clean on its own
(the kit DRC runs the LU rules on every lone cell). `jw_tap` adds larger ties inside the
device bands; a block needs no tap insertion, and may place `jw_tap` where it wants extra
substrate/well contact (e.g. beside analog-sensitive tamper cells).

## Double height
`height 2` cells place row-0 devices in the lower half and row-1 devices in the upper half,
mirrored: VSS at y=0 and y=7.56, VDD at 3.78 (shared NWell). They sit on the SITE
`jw_hv_site_2h` and drop into two ordinary mirrored rows whose shared rail is VDD. Neither
Metal1 nor Metal2 uses tracks 8 and 9 (under the middle rail, see the rule below): a net that
has devices in both halves crosses on a **poly bridge**, GatPoly from a contact on track 7 to a
contact on track 10, in a column that is free of pmos diffusion in both halves (Gat.d, Cnt.e).
The N+ well tie under the middle rail is cut there (0.22 um each side of the bridge centre).
The placer inserts an empty column in both halves at the same slot for every crossing net
that has no free column within 6 slots (plus 2 more if routing fails), so the bridges sit
where the nets want to cross.

## Rule: nothing over a rail but Metal1

No cell has Metal2 or Via1 within `rail_keepout` (specification section 2) of a rail's centre line (half the 0.44 um Metal1
followpin of the ORFS ihp-sg13g2 platform's `pdn.tcl`, plus M2.b 0.21 um). A block's power
grid drops via stacks from its TopMetal1 straps onto the followpins at any x, with Metal2 of the
followpin's height; cell Metal2 there would short to it or break M2.b. The generator checks
every finished cell against this rule (`check_rail_keepout`) and fails a cell that breaks
it; `cargo test` plants Metal2 and Via1 over each rail to show the check fails. Single-height
cells meet it by construction (Metal2 only on tracks 1..7).

## Pin access
Signal pins are Metal1. An access point is a Metal1 grid node of the pin with no cell Metal2
on its column one track above or below (room for a block Via1 and Metal2). The generator
grows a pin along free grid nodes until it has `min_access_points` (specification section 6),
and fails the cell otherwise; counts are in `reports/pin_access.csv`.
