# TIA common-mode loop margin and amplifier headroom

With 20 kOhm sense resistors and no compensation, the Tian deck at tt gave the common-mode loop
56 degrees in the fast range and 53 degrees in the slow range. The ss_cold run gave 50.7 degrees,
against an aim of 60. Halving the sense resistors alone raised the tt margin from 56 to 67
degrees, which points to the pole of the sense node near the 270 MHz crossover. The sense resistors
were cut to 10 kOhm, and a cap_cmim of 218 fF was placed from the amplifier output to vdda.

The common-mode amplifier also ran short of headroom at ss_cold. There the low supply
leaves less current in the load resistors, so the pmos sources must carry about 0.56 mA per side and
the amplifier output falls to about 0.45 V. The operating point at ss_cold showed the amplifier's
reference-side device 7 mV from triode with 80 um sources and 4 um by 0.3 um inputs, and 3 mV inside
triode with 10 um inputs, whose lower Vgs lifted the tail. The inputs became 2 um by 0.5 um, so
that the tail sits lower, and the current sources 160 um, so that the output needs less swing. The
margin is now 66 mV at ss_cold. The loop has 81 and 83 degrees at tt and at least 79 degrees at
every corner.

The Tian deck of these figures is not kept. The stability bench measures the same loop on the whole channel.
