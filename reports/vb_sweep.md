# VB vs gating-NMOS width (`make vb-sweep`)

Both gating devices (MNG2, gating NMOS, and MNG3, the threshold-drop NMOS that drives its gate)
sized together: w per finger x fingers.  Every point: `gating_variant.py --wg W --ngf N` -> jwgen ->
Magic R+C extraction -> DC sweep (VB = highest VDD where Y(A=1,B=0) crosses VDD/2), 25 C (the typ
corner's temperature, specification section 4), the models of the built corners.

| w/finger [um] | fingers | total W [um] | VB mos_tt | VB mos_ss | VB mos_ff |
|---|---|---|---|---|---|
| 0.30 | 1 | 0.30 | 2.367 | 2.443 | 2.278 |
| 0.36 | 1 | 0.36 | 2.287 | 2.362 | 2.198 |
| 0.42 | 1 | 0.42 | 2.232 | 2.303 | 2.143 |
| 0.48 | 1 | 0.48 | 2.182 | 2.257 | 2.097 |
| 0.52 | 1 | 0.52 | 2.152 | 2.227 | 2.068 |
| 0.30 | 2 | 0.60 | 2.107 | 2.182 | 2.022 |
| 0.36 | 2 | 0.72 | 2.048 | 2.122 | 1.967 |
| 0.42 | 2 | 0.84 | 2.012 | 2.082 | 1.927 |
| 0.48 | 2 | 0.96 | 1.977 | 2.047 | 1.897 |
| 0.52 | 2 | 1.04 | 1.957 | 2.027 | 1.877 |

Linear fit VB = 2.455 -0.517*W (rms 34 mV); VB = a + b/W fit: a=1.806 b=0.174 (rms 11 mV).
Protection Against Physical Attacks Through Self-Destructive Polymorphic Latch, Section IV.F (Fig. 9), reports VB falling near-linearly as the gating width grows (45 nm);
here VB falls with W too, with slope -517 mV/um over 0.30..1.04 um (context, not a pass mark).  The shipped cells use
the width of their hand-written files (cells/jw_pnornand_1.cell and .cdl).
