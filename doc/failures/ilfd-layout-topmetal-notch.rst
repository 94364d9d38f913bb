ilfd_core layout: TopMetal1 notch at the fixed capacitor
========================================================

DRC gave TM1.b (notch under 1.64 um) and MIM.e (TopMetal1 within 0.6 um of MIM) at the fixed capacitor.

Cause: Except at 10 um, the kit's cmim PCell draws its TopMetal1 inside the MIM, 0.2 to 0.55 um from
its edge. The strap to the dp column stopped at the MIM edge and left a slot beside the PCell's own metal.

Fix: TopMetal1 covers each capacitor's whole MIM with 0.04 um to spare, as the PCell does at 10 um,
and reaches into its column.
