# Ghost mark after 20 mA at ss_cold

With the input clamp in place, the overload bench gives one extra mark on the low comparator at
ss_cold in the fast range: after the 20 mA pulse's mark falls at 21.92 ns, mark_lo rises again at
23.84 ns and falls at 24.83 ns, so extra_marks is 2 (`signoff sim signoff/essrx.toml overload
--corner ss_cold`, extracted core, 2026-12-21). The input stays at 1.18 V at most and the small
pulse 10 ns later is timed within 8 ps of its time alone. The other locked corners give no extra
mark.

Cause: the core stays saturated after the pulse while the outer loop pulls inp back towards inn.
At ss_cold the TIA output is still +0.5 V when inp and inn meet and crosses zero 0.8 ns later, so
the shunt resistors carry that output into the inputs, and the output swings to -90 mV on recovery.
The outer loop's ringing then brings the output back to +23 mV about 0.9 ns after the mark falls,
above the low threshold as seen at the TIA output (40.5 mV at branch A, about 9 mV at the TIA), and
the comparator marks it 1.1 ns later.
The inputs are within 1 mV of each other by then, and the shunt gate is at 120 mV 1 ns after the
peak and below 20 mV 2 ns after, so the clamp is not conducting when the ghost appears (`signoff
sim benches/jigs/core_jigs.toml overload_nodes --corner ss_cold`, same date).

The negative swing grows with the charge that the clamp removes after the pulse. A wider detector
with the same gate resistor doubled it at tt, and a lower onset with a smaller gate resistor made
it smallest (note "TIA input clamp"). The lowest onset that keeps the noise aim is already in use,
since the detector's leakage at rest sets most of the added noise.

Not fixed yet. Two directions remain: a limit on the swing of stage one, so that the core leaves
saturation sooner, and a clamp threshold that follows inn rather than a fixed reference, so that
the clamp brings inp back to inn itself. The row overload_extra_marks stands in signoff/pending.
