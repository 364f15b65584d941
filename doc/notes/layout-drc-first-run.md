# DRC findings on the first drawn TIA core

The first `signoff run signoff/tia.toml --only drc` on 2026-12-20 found five rules broken in the kit's deck. Each was fixed in layout/tia.py, and the next run was clean.

| Rule | Cause | Fix |
|---|---|---|
| M2.d, minimum Metal2 area of 0.144 um2 (142 places) | Via landing pads of 0.3 um x 0.3 um, and the drain strap of a single-finger unit, which spans one finger | Pads are 0.3 um x 0.5 um, extended upward along the connector, and a short drain strap is lengthened to 0.5 um over the unit |
| V4.c1, Metal4 endcap over Via4 | The two vias under the capacitor's TopMetal1 lead sat at the end of the vdda track | Both vias count toward the track's length |
| TM1.b and MIM.e, TopMetal1 notch and space to MIM | A TopMetal1 lead narrower than the top plate left a notch of 20 nm at the plate's corner | The lead takes the full width of the PCell's TopMetal1 plate |
| metal4_pin_Offgrid | Port labels and pin shapes at the midpoint of a track, off the 5 nm grid | Every coordinate and instance origin is rounded to the 5 nm grid |
