# TIA range switch on-resistance

The first cut switched the fast set with a 10 um nmos and a 20 um pmos transmission gate. Its
operating point in the AC jig at tt showed the nmos almost off (gds 0.13 mS), because at a 0.73 V
common mode it has under 0.5 V of gate drive and its threshold with body effect is near 0.5 V. The
pmos alone gave about 330 Ohm, 5.5% of the 6 kOhm set, against a limit of 2%.

The pmos was widened to 64 um for the fast set and 32 um for the slow set. The nmos devices stay in
the gates for lower common modes. The on-resistance is 103 Ohm (1.7%) in the fast range and
211 Ohm (1.2%) in the slow range at tt, and the worst of the four corners is 109 Ohm (1.8%) in the
fast range at ss_hot.

The AC jig of these figures is not kept.
