# VB vs gating-NMOS width (`make vb-sweep`)

Both gating devices (MNG2, gating NMOS, and MNG3, the threshold-drop NMOS that drives its gate)
sized together: w per finger x fingers.  Every point: `gating_variant.py --wg W --ngf N` -> jwgen ->
Magic R+C extraction -> DC sweep (VB = highest VDD where Y(A=1,B=0) crosses VDD/2), 25 C (the typ
corner's temperature, specification section 4), the models of the built corners.

| w/finger [um] | fingers | total W [um] | VB mos_tt | VB mos_ss | VB mos_ff |
|---|---|---|---|---|---|
| 0.30 | 1 | 0.30 | 2.368 | 2.457 | 2.278 |
| 0.36 | 1 | 0.36 | 2.292 | 2.382 | 2.202 |
| 0.42 | 1 | 0.42 | 2.237 | 2.327 | 2.147 |
| 0.48 | 1 | 0.48 | 2.187 | 2.282 | 2.098 |
| 0.52 | 1 | 0.52 | 2.162 | 2.257 | 2.072 |
| 0.30 | 2 | 0.60 | 2.117 | 2.218 | 2.022 |
| 0.36 | 2 | 0.72 | 2.062 | 2.167 | 1.967 |
| 0.42 | 2 | 0.84 | 2.022 | 2.132 | 1.932 |
| 0.48 | 2 | 0.96 | 1.992 | 2.102 | 1.897 |
| 0.52 | 2 | 1.04 | 1.972 | 2.087 | 1.877 |

Linear fit VB = 2.453 -0.499*W (rms 32 mV); VB = a + b/W fit: a=1.826 b=0.168 (rms 11 mV).
Protection Against Physical Attacks Through Self-Destructive Polymorphic Latch, Section IV.F (Fig. 9), reports VB falling near-linearly as the gating width grows (45 nm);
here VB falls with W too, with slope -499 mV/um over 0.30..1.04 um (context, not a pass mark).  The shipped cells use
the width of their hand-written files (cells/jw_pnornand_1.cell and .cdl).
