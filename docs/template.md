# The slice and row templates

Every cell of omsticks follows one of two templates, so that cells abut without DRC errors
and arrays can be built by placing cells on a grid. `omsticks/template.py` holds them; the
numbers below are what it computes from the kit (the site and rail width are read from the
kit's own standard-cell LEF, rule values from the kit's DRC deck). `tests/test_template.py`
checks that this page and the code agree.

| quantity | value | where it comes from |
|---|---|---|
| site width | 0.48 um | the kit's `CoreSite` width (`sg13g2_stdcell.lef`) |
| cell height | 3.78 um | the kit's `CoreSite` height (9 Metal1 tracks of 0.42 um) |
| bit pitch (slice) | 0.96 um | two sites: the true and the false race line of one bit |
| cell width | a multiple of 0.48 um | the compactor rounds the width up to whole sites |
| VSS rail | Metal1, 0.44 um wide, centred on y = 0, full width | rail width of the kit's `sg13g2_inv_1` VDD pin |
| VDD rail | Metal1, 0.44 um wide, centred on y = 3.78 um, full width | as above |
| Metal2 tracks (vertical) | x = 0.24 um + k * 0.48 um | site centres; race lines and Metal2 pins lie on them |
| race lines | Metal2 on a track, from the bottom edge to the top edge | slices stacked in a column join |
| clock (CDL) and precharge | Metal1 horizontals from the left edge to the right edge | slices in a row join |
| NWell | full width, from y = 1.89 um to the top edge, in cells with pMOS | half the height, on the 5 nm grid |
| pSD tap band (slice) | every slice, with a substrate tap or without: full width, from y = 0 to 0.585 um | Act.b/2 + a minimum tap (Cnt.a + 2 Cnt.c) + pSD.c; the same in every slice, so that the bands of flipped rows never meet at a corner |
| substrate / NWell taps (slice) | a substrate tap in every slice with devices (and an NWell tap where there is an NWell); a slice without devices (`rl_fill`, `rl_pass`, `rl_pwr`, `rl_clkin`) needs none | LU.b: a ptap within reach of every nMOS |
| rail taps (row) | only in `om_tap`: a substrate tap centred on the VSS rail, an NWell tap centred on the VDD rail, each 0.48 um long from site centre to site centre, contact on a site edge | taps of two rows sharing a rail overlap or keep a site apart |
| pSD bands (row) | every row cell: from the NWell edge (1.89 um) to 3.60 um, overhanging both side edges by 0.075 um; `om_tap`: also -0.33 to 0.33 um about the VSS rail | pSD.c - Act.b/2; pSD.d1 below a rail NWell tap; a rail tap + pSD.c |
| NWell band (row) | every row cell, full width, from 1.89 um to 0.39 um above the top edge | a rail NWell tap + NW.e |
| tap pitch (row) | 39.84 um from one `om_tap` to the next in a row | 2 x min(LU.a, LU.b), in whole sites |

Rows of the periphery use the same site (`omsticks_row`) and rails; the slice site is
`omsticks_slice`. Alternate rows are flipped about their horizontal axis so that they share
a rail (as `omsticks/layout/abut.py` builds arrays).

Row cells are *tapless* (as the kit's cells are not: theirs carry taps under their rails):
the logic cells have no substrate or NWell tap; `om_tap` (2 sites) holds both, centred on
the rails, and a row gets one near each end and at most one tap pitch apart (`tapcell` in the
OpenROAD block, `layout.abut.with_taps` in the arrays).  Every row cell draws the same pSD
and NWell bands, so any two row cells abut in any order and orientation, and the bands of
flipped rows never meet at a corner (the sign-off's any-neighbour array checks every ordered
pair; `omsticks abut row`).  A row cell keeps its nMOS diffusion pSD.d (pSD.j at a gate)
above the substrate-tap band a tap of this or the flipped row may put about the VSS rail,
and its GatPoly Gat.d off the rail taps.  A tapless cell is LVS-checked, extracted and
characterised flat between two `om_tap` cells (`catalog.signoff_gds`): alone, its nMOS
bodies and its NWell would float.

What the compactor enforces for a template cell (see `omsticks/compact.py`):
- the top and bottom rows of `[metal1]`, if full, are the rails; their y is fixed;
- every shape other than a rail, an edge-to-edge Metal1 line or an edge-to-edge Metal2 line
  keeps half of its layer's spacing rule from the cell edge (in a slice, p-type Activ keeps
  pSD.c plus half of pSD.b; in a row, the pSD band's overhang covers it), so any two template
  cells abut cleanly;
- pMOS and NWell taps lie above the NWell edge by NW.c / NW.e (pSD.i for a pMOS gate); nMOS
  and substrate taps lie below it by NW.d / NW.f;
- slices: every slice draws the pSD tap band (a slice without a tap beside one with, in rows
  flipped against each other, would let two bands meet at a corner across the VSS rail);
  substrate taps lie inside it; all other Activ keeps pSD.d (pSD.j for an nMOS gate) above it; a slice with pMOS draws the NWell band to 0.31 um (NW.a / 2) above
  its top edge and a slice without keeps its n-type Activ NW.d below that;
- rows: see above (bands in every cell, taps only on the rails of `om_tap`);
- columns with a vertical Metal2 stick sit on a Metal2 track.
