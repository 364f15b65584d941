Design review
=============

The architecture was reviewed before design work started, by working concrete cases through it by hand. Each finding below was a fault that could be shown with a failing case. The fix was made in the plan, and the last column names the test or run that covers it now, or the release that will bring that test. A second review of the plan found cases S-1 to S-3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In the slow range a 4 uA, 3 ns pulse crosses both thresholds more than a nanosecond before its input peak, so a mark window that opens at the peak loses the leading edges.
     - high
     - A mark counts from two FWHM before the input peak to 10 ns (fast range) or 30 ns (slow range) after it.
     - The pytest cases of the mark counter (leading edge 1.5 ns early counts, 7 ns early is rejected). The function bench prints every edge time against its peak.
   * - DR-2
     - A successive-approximation search truncates, so a residual of up to one LSB (1.5 mV) remains and the threshold budget exceeds 3 mV.
     - high
     - A half-unit DAC cell steered by cal_busy moves the threshold in use half an LSB above the threshold searched, so the search rounds.
     - The Icarus bench of the logic sweeps offsets over the whole span and holds every residual within 0.75 mV. The calibration bench prints each residual.
   * - DR-3
     - The DAC current sees the branch load in parallel with the branch pair's output resistance, so an uncascoded pair makes the LSB 5 to 13% short.
     - high
     - The stage-two branch pairs of the post-amplifier are cascoded, with output resistance above 100 times the load.
     - make dac-step sweeps both threshold codes over the whole span through the logic at tt and records the LSB and the worst step of branches A and B in doc/results/dac_step.md. The first record shows the LSB 1.6% short of 1.5 mV, outside the 1% aim, because the branch output resistance is below 100 times the load (see doc/notes).
   * - DR-4
     - Two's complement codes fed to bit-weighted cells make code 27 a negative threshold, and a search from bit 6 then starts at the bottom of the range.
     - high
     - The search runs in offset binary from mid-scale, bit 6 is inverted once after the saturating adder, and the codes are reported in two's complement.
     - The Icarus bench of the logic sweeps offsets of both signs. make dac-step shows a monotonic threshold over every code. The function and calibration benches place threshold codes 27 and 40 through the logic.
   * - DR-5
     - A comparator output that settles between the bridge thresholds reaches the logic as unknown, and a vote written as a sum carries the unknown into every later code.
     - high
     - The comparator outputs enter the logic through a bridge with one threshold at vddd/2, and a vote counts only on a sample of 1.
     - The Icarus bench of the logic runs a search with an unknown comparator and checks that every code stays known. make cal-on-level runs a search at tt with a DC input current sized to put its last trial on the low comparator's trip point. The record in doc/results/cal_on_level.md has branch A at -0.662 mV in that trial, against a trip measured at -0.68 mV on the first-cut post-amplifier, and every code bit ends at 0 or 1. The comparator's gain makes that last trial a full logic level, so the unknown state itself is exercised only by the Icarus bench.
   * - DR-6
     - With 3 mV rms of noise at the comparator, 16 votes on the last two bits leave 0.94 mV rms of decision noise, which a noise-free transient cannot show.
     - medium
     - Bits that the first 16 votes do not decide unanimously take 128 votes (0.32 mV rms).
     - The model record with noise, which comes with the channel model in release 0.3.
   * - DR-7
     - With every tail current set by vref over a resistor, the slow corner loses about 16% of the gain of each resistively loaded stage and the transimpedance rows fail.
     - high
     - The amplifier tails come from a constant-gm reference with the same rppd as the loads. Only the DACs take vref over a resistor.
     - The ac_fast and ac_slow benches at every corner, and the startup bench for the reference's start-up. The rows hold at every corner, but the post-amplifier's own gain still moves by -14% to +15% from tt, outside the 10% aim, because the reference does not hold gm times R closely enough for these pairs (doc/notes/postamp-gain-spread.md).
   * - DR-8
     - The CPU budget left out the planted-fault reruns and the TIA's own configuration.
     - medium
     - The calibration ramps cover only 35 to 65 mV, the clock stops after the search, and the budget counts faults and layout.
     - make check prints the wall time of each signoff run.
   * - DR-9
     - A layout fault cannot fail a configuration of kind models, which runs no DRC or LVS.
     - high
     - The drawn TIA gets a configuration of kind analog of its own, which holds the layout fault.
     - Comes with the TIA layout in release 0.2.
   * - DR-10
     - A fault in top-level wiring cannot move a model fitted from block simulations.
     - medium
     - The fault that must move the model shortens the slow-range shunt resistors in the TIA cell.
     - Comes with the model in release 0.3.
   * - DR-11
     - The input common-mode lift of a 250 uA pulse was overstated as 0.75 V. The charge of a 300 ps pulse lifts it by about 60 mV.
     - low
     - The figure was corrected.
     - The walk bench prints the input common-mode rise of the 250 uA pulse (input_cm_rise_mv).
   * - S-1
     - A trip point 1.5 mV beyond the first trial, with 3 mV rms of noise, gives the wrong majority of 16 votes in about 3% of searches, and the search then ends 3 mV off. A noise-free transient passes.
     - high
     - Every bit stops after 16 votes only when they are unanimous, and otherwise takes 128 votes.
     - The Icarus bench of the logic (noise-free offsets). The model record with offsets near the boundaries of bits 6 to 2 comes with the model in release 0.3.
   * - S-2
     - A fast supply ramp can start the constant-gm reference through capacitive current alone, so a dead start-up circuit would pass a 100 ns ramp.
     - high
     - The startup bench also ramps the supplies over 1 ms, requires every bias line to reach its operating-point value, and reports the worse settling time.
     - The startup bench (settle_fast_ramp_us, settle_slow_ramp_us, settle_us).
   * - S-3
     - The plan did not say whether the threshold pins act while the clock is stopped, so registered DAC codes would ignore them.
     - medium
     - Outside a search the DAC codes and cal_sat follow the threshold pins and the stored calibration codes combinationally.
     - The Icarus bench of the logic changes both threshold codes with the clock stopped.

Headroom at the ss_cold corner was not shown in the review. The block notes in doc/notes record the threshold voltages at ss and -40 C and the headroom of every stacked device.
