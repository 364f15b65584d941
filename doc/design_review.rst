Design review
=============

The architecture was reviewed before design work started, by working concrete cases through it by hand. Each finding below was a fault that could be shown with a failing case. The fix was made in the plan, and the last column names the test or run that covers it now, or the release that will bring that test. A second review of the plan found cases S-1 to S-3. Release 0.1 was then reviewed on its netlists and by runs at corners beyond the locked set (R-1 to R-8), and the updated plan by reading (P-1 to P-6). Release 0.3 was reviewed on its netlists, benches and records and by runs beyond the specification's rows, such as pulses up to 20 mA, range changes with no input and start-up from the state with no current (R-9 to R-16), and the plan's update for releases 0.4 and 0.5 by reading (P-7 to P-12). Release 0.5 covers R-12, R-13 and P-10 to P-12.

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
     - make model-record runs 1000 searches per locked corner through the logic in Icarus around the Verilog-A model, with the branch noise of the noise_fast deck at that corner drawn each clock cycle (2.9 to 3.4 mV rms). The 3-sigma threshold error is 1.78 to 1.89 mV and the worst 2.09 mV (doc/results/model_record.md, a model estimate).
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
     - signoff/tia.toml (kind analog) runs DRC, LVS and extraction on the drawn core and holds the planted input-pair finger fault, which LVS catches.
   * - DR-10
     - A fault in top-level wiring cannot move a model fitted from block simulations.
     - medium
     - The fault that must move the model shortens the slow-range shunt resistors in the TIA cell.
     - Two [[fault]] entries of signoff/essrx.toml plant the shortened resistors: one must fail slow_transimpedance on the transistors, the other the project's row model_slow_transimpedance, which refits the model at tt and holds its slow transimpedance to 60 kOhm. On a copy with the fault the model bench at tt fitted 32.6 kOhm (2026-12-21).
   * - DR-11
     - The input common-mode lift of a 250 uA pulse was overstated as 0.75 V. The charge of a 300 ps pulse lifts it by about 60 mV.
     - low
     - The figure was corrected.
     - The walk bench prints the input common-mode rise of the 250 uA pulse (input_cm_rise_mv).
   * - S-1
     - A trip point 1.5 mV beyond the first trial, with 3 mV rms of noise, gives the wrong majority of 16 votes in about 3% of searches, and the search then ends 3 mV off. A noise-free transient passes.
     - high
     - Every bit stops after 16 votes only when they are unanimous, and otherwise takes 128 votes.
     - The Icarus bench of the logic (noise-free offsets), the cocotb bench's noisy searches, and make model-record, in which half of the 1000 offsets per corner lie within 0.5 mV of a decision boundary of bits 6 to 2; the worst of those ends 1.99 mV off (doc/results/model_record.md).
   * - S-2
     - A fast supply ramp can start the constant-gm reference through capacitive current alone, so a dead start-up circuit would pass a 100 ns ramp.
     - high
     - The startup bench also ramps the supplies over 1 ms, requires every bias line to reach its operating-point value, and reports the worse settling time.
     - The startup_zero bench and its two planted faults since release 0.4 (R-11). The slow ramp of the startup bench shows that every line tracks a slow supply, not that the start-up devices work.
   * - S-3
     - The plan did not say whether the threshold pins act while the clock is stopped, so registered DAC codes would ignore them.
     - medium
     - Outside a search the DAC codes and cal_sat follow the threshold pins and the stored calibration codes combinationally.
     - The Icarus bench of the logic changes both threshold codes with the clock stopped.
   * - R-1
     - Slow transistors with low-resistance passives (ss, bcs rppd, 1.08 V, 105 C) gave 18.3 kOhm fast and 54.8 kOhm slow, and 55.9 kOhm slow at -40 C. The locked ss corners carry high-resistance passives, which raise the transimpedance and hide this.
     - high
     - The shunt sets and the TIA's core gain were raised so that the channel carries the 27% spread of rppd as margin.
     - The ac_fast and ac_slow rows of signoff/crossings.toml at ss with bcs passives, hot and cold, and at ff, 105 C, 1.08 V with bcs passives.
   * - R-2
     - The harness loaded each input with a 0.2 pF estimate that comes from no part.
     - high
     - The harness puts the kit's analog pad cell on both inputs, with the TIA on the pad node and not on padres, and a bond pad estimate beside it.
     - Every fast-range row, with the pad cell in benches/harness.sp.
   * - R-3
     - At ss, -40 C, 1.08 V with bcs passives, ac_fast found no operating point.
     - high
     - It was a convergence trap, not a second state: switching range from the slow-range point, a power-up from zero and any nodeset all reach the same point. The harness holds a nodeset of the two bias lines. On the final core the default solver lost the slow-range point there again, while a start-up transient from either a normal or a degraded start settles in the same state; KLU finds it, but later lost the fast-range point there once each DAC's switch level had a nodeset, so each configuration now names its solver: KLU for essrx and tia, the default solver for the crossings (note "No operating point at ss, -40 C, 1.08 V with bcs passives"). The nodeset of each DAC's switch level, which leaves the replica loop's state with no current, moved from two benches into the harness.
     - The ss_bcs_cold corner of signoff/crossings.toml.
   * - R-4
     - The worst threshold residual was 2.48 mV of 3 mV, and the residuals moved with the corner (mean -1.17 mV at ss_hot to +0.27 mV at ff_cold).
     - high
     - The DAC replica sink was cascoded and the branch loads trimmed, which took the mean residual at ss_hot from -1.17 to -0.65 mV and the worst of the locked samples to 2.38 mV on the schematic TIA. After the TIA resize and the pad cells the high comparator's residual reached 3.01 mV at ss_cold, sample 1, on the first drawing of the core, and 2.57 mV at ss_hot, sample 4, on the final core. The branch loads were then lengthened from l=9.07u to l=9.14u, which centres the DAC step at tt (-0.25%) and moves ss_hot from -2.01% to -1.29% (DAC step jig). The worst of the 20 locked samples fell to 2.17 mV (ss_hot, sample 4); the figure of the final CI run is in the README. A reference resistor of 25 load units, which would remove the ratio error over corners, lost operating points at ss_cold and was not kept (note "DAC step over corners").
     - The threshold_error row at the four locked corners with five samples each, and the calibration runs of make mismatch.
   * - R-5
     - The untrimmed offset spread 13 to 17 mV sigma, 15 mV of it shared by both comparators, against 34.5 mV of trim for the high comparator.
     - medium
     - The offset bench split the offset by block and by device. The post-amplifier's stage-one pair was made four times larger, which brought the sigma to 11.8 and 13.0 mV at tt on the schematic TIA. The TIA input pair was not enlarged, because a larger pair lost the operating point at ss_cold. On the final extracted core the sigma is 9.5 and 9.8 mV at tt and 8.3 and 8.6 mV at ss_hot over 100 seeds, so the 8.6 mV aim is met at ss_hot only; it stays listed in signoff/pending.
     - make mismatch (benches/offset.sp over 100 seeds at tt and ss_hot), doc/results/mismatch.md.
   * - R-6
     - The gmf loop's peak loop gain was -8 to -10 dB at every corner, so the nested loop barely acted.
     - medium
     - A sweep of the gmf current at tt chose the operating point, recorded in doc/notes.
     - The gmf sweep note, and the stability bench, which prints the inner loop's margin or its peak gain.
   * - R-7
     - A whole CI run took 22 minutes, 78% of it in 20 calibration runs of 6.5 CPU minutes each.
     - medium
     - The calibration and function decks let the step grow to 2 ns where nothing switches and stop the clock after the search, and the walk bench stops 5 ns after its pulse. A calibration run takes about 2.5 CPU minutes on an idle machine and 4 to 5 with all cores busy. The three configurations run side by side in make check, so that the crossings and the drawn core fill the cores that the essrx benches leave idle. The crossings' stability run at ss_cold_bcs, which spent many minutes on failed operating points, now converges by gmin stepping.
     - make check prints the wall time of each signoff run; the README gives the wall time of the final CI run.
   * - R-8
     - The notes cited block jigs that were not in the repository, and the benches kept every vector.
     - low
     - The jigs that later work used are in benches/jigs, the notes whose jig was not kept say so, and every bench saves only what it writes.
     - The notes' citations, and the save line of each bench.
   * - P-1
     - A 29 kOhm channel over a post-amplifier gain of 4.6 needs 6.3 kOhm from a TIA whose ceiling with 6 kOhm shunt sets is about 6.1 kOhm.
     - high
     - The shunt sets were lengthened to 7 and 20.5 kOhm.
     - ac_fast and ac_slow at every locked corner and crossing.
   * - P-2
     - Release 0.1 kept 67% of its tt bandwidth at ff, -40 C, 1.32 V with high-resistance passives, which a 400 MHz target would leave at about 246 MHz extracted.
     - high
     - The fast bandwidth is sized against the worst crossing. That crossing (ff, -40 C, 1.32 V, wcs) also showed the TIA's stage-two pair in triode, because stage one hangs from vdda while the CMFB holds the output common mode; the stage-one loads were cut from 360u to 300u, which took the bandwidth there from 256 to 328 MHz with the feedback capacitors in place (note "Stage two of the TIA in triode at ff, -40 C, 1.32 V").
     - The ac_fast row of signoff/crossings.toml, with the TIA extracted.
   * - P-3
     - Forcing the gmf loop to 0 dB lowers the core gain and costs bandwidth.
     - high
     - The 0 dB aim was dropped, and the sweep chooses the point.
     - The gmf sweep note, and the fast bandwidth rows.
   * - P-4
     - The CPU budget left out the crossings.
     - medium
     - The plan's CPU table counts them, with the crossings on the short benches.
     - make check prints the wall time of each signoff run.
   * - P-5
     - The supply budget's items did not add up to its total.
     - low
     - One set of numbers, 13.1 mA and 15.7 mW.
     - function.supply_mw at tt.
   * - P-6
     - The pad cell's padres pin sits behind about 0.6 kOhm, a pole near 230 MHz with the TIA's input capacitance.
     - low
     - The TIA connects to the pad node.
     - ac_fast with the pad cell in the harness.
   * - R-9
     - A range change with no input fired both comparators for 2 to 3 ns at every locked corner and at both split supplies (branch A 227 mV above rest at tt), because layout/tia.py ran the range and rangeb tracks beside one half of each differential pair. The function bench counted marks only inside its pulse windows and reported 8 of 8.
     - high
     - The range and rangeb tracks lie under each band's supply track with trunks on both sides of the cell at equal distance from the axis. The function bench changes range in both directions and counts every comparator edge after the search that is not a mark, and prints the blanking time after each change (note "Range change fired both comparators").
     - The row function_extra_marks at every locked corner and at both split supplies, 0 in CI of bb18ffc, and the blanking times of at most 3.35 ns in the datasheet. Covered.
   * - R-10
     - A 5 mA pulse lifted the inputs to about 1.8 V and 20 mA to 2.15 V, beyond the 1.32 V that an sg13_lv terminal pair may see, and after about 1 mA the low comparator gave a ghost mark about 1.5 ns after the true one.
     - high
     - An active clamp on each input inside the TIA (note "TIA input clamp"). The overload bench runs a small pulse alone, a large one and the small one after it in each range.
     - The overload bench's rows overload_input (1.232 V at most), overload_extra_marks (0) and recovery_shift (15.8 ps at most) at every locked corner in CI of bb18ffc, and make recovery (doc/results/recovery.md). Covered. The clamp's current at rest adds untrimmed offset, which stands as the pending aim aim_clamp_offset.
   * - R-11
     - The startup bench could not fail on a dead start-up circuit, because its slow ramp starts from an operating point that already carries current and its settling counts from the end of the ramp. Each DAC's switch level was not checked.
     - medium
     - The startup_zero bench starts the constant-gm reference and both DAC replica loops from their state with no current (uic) and counts the loops that reach their operating point. Two planted faults hold the bias kick device and the DAC replica's start-up device off.
     - The row startup_zero at every locked corner (3 of 3 in CI of bb18ffc) and the planted faults bias_kick_off and dac_start_off, both caught in that run. Covered. The DAC replica's first start-up device did not start it within 2 us at ss_cold and became a kick device (note "Start-up from the zero state").
   * - R-12
     - The model's midband transimpedance is the product of two midband fits of the same netlist, so model_agreement is met by construction, while the slow bandwidth differs by 10 to 11%.
     - medium
     - Rows on figures that the fits do not pin (both bandwidths and the leading-edge delays).
     - The rows model_fast_bandwidth, model_slow_bandwidth and model_delay at every locked corner: at most 0.98% and 3.34% and 41.7 ps in CI of 6f002ab. The old model missed the slow bandwidth by up to 10% and its delay by 0.56 ns, and it gained a delay in its TIA and post-amplifier fits and a second comparator stage (note "Model bandwidth and leading-edge delay against the transistors"). Covered.
   * - R-13
     - The threshold error row is met without noise. The plan's 1.6 mV at 3 sigma for rounding and noise is missed in the model record (1.78 to 1.89 mV), which runs at threshold code 0 and so leaves out the DAC step error at codes 27 and 40.
     - medium
     - A pending row for the missed aim; the record at codes 27 and 40 with each corner's DAC step; a search whose last code comes from the summed votes of its last two trials, within 364 cycles.
     - make model-record of commit 18372da: 1.75 to 2.25 mV at 3 sigma at codes 27 and 40 over the locked corners against the aim of 2.4 mV, and rounding and noise alone 1.44 to 1.63 mV, so the pending row aim_calibration_noise stays at tt (note "Search with a bounded length"). Covered.
   * - R-14
     - The bias block held an ideal zero-volt source between its opamp output and the pass-device gates, with no counterpart in a layout.
     - low
     - The opamp output and the gates are pins of the bias block, joined at the level above, and the stability bench's probe sits in the harness.
     - The stability bench's bias loop, 69.9 deg at tt as before the change (CI of bb18ffc). Covered.
   * - R-15
     - The README said that every row is met at every crossing, while the crossings run no walk, threshold, noise or power bench, and the plan-aim figures in the pending list named no commit and some came from older cells.
     - low
     - The README no longer makes that claim. The pole, DAC step and DAC capacitance jigs were rerun on the current cells, and each plan-aim figure names its run and commit.
     - Reading of the README and signoff/pending. The jig runs of commit 17ea10f (notes "Post-amplifier gain spread beyond 10%" and "DAC output capacitance").
   * - R-16
     - The README repeated the datasheet's results and the release history, and several notes held paragraphs that later notes superseded.
     - low
     - The README holds what essrx is, the block diagram, a short results table, the two commands and the folder table. The datasheet is the one home of the results, the release history is in doc/changes.md, and a superseded note says so in its first line.
     - Reading.
   * - P-7
     - A clamp that adds at most 30 fF and 5% of noise while holding the input within 0.35 V of rest at 20 mA cannot be built, since a passive device needs a current ratio near 4,750 within 0.35 V.
     - high
     - The limit is the absolute input range of 0 to 1.25 V, with aims of 100 fF and 10% of noise, and an active clamp.
     - The overload bench's input_max_v. The clamp adds 72 fF to each input before wiring, and noise_fast gives 107.4 nA at tt in CI of bb18ffc against the aim of 115 nA. Covered.
   * - P-8
     - Feedback limiting cannot keep the outer loop closed in overload, because the current through a limiter across a shunt resistor must leave through the other output, which stage two pulls by only about 1 mA.
     - medium
     - The clamp carries the current.
     - The overload bench's input_max_v.
   * - P-9
     - The plan's CPU table summed to 230 minutes against a ceiling of 150, which a 2-core machine would not finish within CI's 120 minutes.
     - high
     - The new benches are short, the start-up faults aim at the short startup_zero bench, and the calibration runs pay for them. make check prints the CPU time of the whole run.
     - make check prints the CPU time of each sign-off run and of the whole run. The whole `.ci/run` of CI of bb18ffc took 4,312 s of CPU (4,307 s in make check) against 6,189 s for the whole `.ci/run` of commit 92aa9d1 on the same machine (note "CPU time of CI in release 0.4"). Covered.
   * - P-10
     - A 150 ps walk spread at every corner with the tt table is contradicted by release 0.3, which leaves 110 to 210 ps away from tt.
     - medium
     - A 30 ps aim at tt in CI, the other corners printed without a limit, and a record of per-process tables at 27 C.
     - The rows walk_compensated_typical (13.0 ps at tt in CI of 6f002ab) and walk_compensated (150 to 196 ps at the other locked corners), and make walk-record (doc/results/walk_record.md). Covered. The width stopped growing above 1.6 mA until the clamp's gate resistors were lowered (note "Width of mark_lo above the clamp's onset").
   * - P-11
     - The slow-range walk table began at 20 uA, where the slow range already clips, and six of its points exceeded the 5 mA overload rating.
     - medium
     - Each table runs from the smallest pulse that crosses the low threshold at every corner to the proven overload.
     - make walk-table: 10 uA to 20 mA (fast) and 1 uA to 5 mA (slow), with the smallest pulses crossing the low threshold at every locked corner (note "Walk table"), and the walk correction bench's cases of widths off both ends of each table. Covered.
   * - P-12
     - 16-bit TDC stamps at 5 ps wrap every 327.68 ns, so a leading stamp near zero less its delay gives a time near the top of the range.
     - medium
     - The width is taken modulo 2^16 and the corrected time carries a borrow bit.
     - The walk correction bench's stamps near the wrap (0 to 300 and 65,300 to 65,535) and widths across it, 0 failures in CI of 6f002ab, and the planted fault walk_table_index, caught in that run. Covered.
   * - R-17
     - The datasheet had one search serve every range, supply and temperature, one mark at 20 mA everywhere, and a four-cycle walk correction latency.
     - medium
     - Search again after range changes and drift; one mark at locked corners; five cycles.
     - Reading.

Headroom at the ss_cold corner was not shown in the review. The block notes in doc/notes record the threshold voltages at ss and -40 C and the headroom of every stacked device.
