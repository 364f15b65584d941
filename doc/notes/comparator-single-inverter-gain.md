# Comparator gain with one output inverter

The comparator was first built as planned, with one output inverter after the second stage. The
DC transfer at ff_cold (comp_dc.sp, the trip point and the inputs that bring the output to 10% and
90% of vddd) showed that the output needed 0.75 to 0.94 mV of overdrive beyond the trip point to
reach the rails, against 0.75 mV. The peak gain was 1300 to 2600, which meets the 1000 of the plan
only at the trip point itself.

The cause is the second stage. At short channel length the NMOS pair has little output
resistance (gm/gds of 18 at l=0.4u and tt, from the operating point), so the second stage gains
about 15, and the stage must also leave its output at the inverter threshold, which squeezes the
pair's drain-source voltage at high supply. Longer devices raised the gain but loaded the
preamplifier: with l=0.8u in the second stage the delay at 10 mV overdrive was 2.5 ns at tt
(comp_tran.sp).

The fix is a second inverter. The second stage keeps short devices for speed, its inputs are
swapped to keep the polarity, and the first inverter supplies the missing gain. After the change
the gain at the trip point is 8400 to 16000 over the four corners and both ends of the input
common-mode range, and the output is within 10% of a rail at 0.07 mV of overdrive or less
(comp_dc_final.sp through final.sh at each corner).

The decks comp_dc.sp, comp_tran.sp and comp_dc_final.sp and the script final.sh were not kept, so these figures come from runs that cannot be repeated from the repository.
