# Release history

The results of the current release are in the datasheet. This page lists what each release changed, newest first.

## Release 0.5

- The walk table (`make walk-table`, measure/walk_table.csv and the include rtl/walk_table.svh that it generates) gives the width of mark_lo and its leading-edge delay at tt at peaks three to an octave, from 10 uA to 20 mA in the fast range and from 1 uA to 5 mA in the slow range, the TIA core extracted (note "Walk table"). A point whose width does not grow past every point before it is left out, so that each width finds one interval.
- The input clamp's shunt gates discharge through 800 Ohm instead of 1.25 kOhm, so that the width of mark_lo keeps growing with the peak above 1.6 mA, where it had stopped. The harness starts the shunt gates at 0 V, which the operating point of both ranges needs at ss_cold and ss_cold_bcs with the new resistors (note "Width of mark_lo above the clamp's onset").
- rtl/walk_correction.sv corrects the TDC's leading stamp of mark_lo by the table's delay at the measured width, with linear interpolation, one result per clock at 200 MHz five cycles after its stamps, the width taken modulo 2^16, a borrow bit for the coarse count and a flag for a width off the table (note "Walk correction logic"). Its cocotb bench against a Python reference of the same table and its reset test in Icarus are the command bench walk_correction (rows walk_correction_bench and walk_correction_reset), and the planted fault walk_table_index reads the table one entry off.
- The stock OpenROAD flow takes both logic blocks in one run under flow/essrx_logic.sv, on a 300 um die (note "OpenROAD flow of the logic").
- The walk_compensated bench runs eight fast-range peaks between the table's points at every locked corner and corrects them with the committed table, both as the table gives it in ps and as the block gives it from 5 ps stamps (row walk_compensated_typical at tt, and the figure printed at every corner by the row walk_compensated). `make walk-record` records the residual of a 27 C table of each process over temperature and supply (doc/results/walk_record.md).
- The model has a delay element in its TIA and post-amplifier fits and a second comparator stage with delay poles fitted to the comparator block on two ramps. The model bench compares both -3 dB bandwidths and the leading-edge delays at 20 and 250 uA with the transistors' (rows model_fast_bandwidth, model_slow_bandwidth and model_delay at every locked corner), and the record moved to measure/model_record.py (note "Model bandwidth and leading-edge delay against the transistors").
- The search decides bits 6 to 2 as soon as their votes lead by 8, or by majority at a fixed deadline, and places the last code from the summed votes of the last two trials. It takes at most 364 cycles, within the benches' 380, and 100 without noise, so the pending row of the clock cycles is closed (note "Search with a bounded length"). `make model-record` now runs at threshold codes 27 and 40 with the DAC step error of each corner.
- The slow supply ramp of the startup bench steps at 200 ns, the overload bench lets its step grow to 50 ps (fast) and 100 ps (slow) away from the edges, and the walk and compensated-walk pulses peak soon after the start, because each transient starts at the operating point. These pay for the new benches (note "CPU time of CI in release 0.5").

## Release 0.4

- Each TIA input has an active clamp. An 80 um nmos shunt to vssa is turned on by a 48 um pmos detector whose source is the input, once the input rises about 0.25 V above rest, so inp and inn stay within 0 to 1.25 V up to 20 mA in 300 ps (fast range) and 5 mA in 3 ns (slow range) (note "TIA input clamp"). The clamp jig benches/jigs/tia_clamp.sp sizes it.
- The lead capacitors across the fast shunt resistors went from 9.4 fF to about 16 fF, which damps the outer loop's ringing after a 20 mA pulse, the cause of a ghost mark at ss_cold (note "Ghost mark after 20 mA at ss_cold").
- The layout script shields the range and rangeb tracks under each band's supply track, gives each a trunk on both sides of the cell, draws each right-hand twin as the mirror image of its left one and moves the range inverter's nmos away from the differential pairs, so that a range change couples alike into both halves of the core (note "Range change fired both comparators").
- The overload bench (rows overload_input, overload_extra_marks and recovery_shift) and the startup_zero bench (row startup_zero, with the planted faults bias_kick_off and dac_start_off) are new. The function bench changes the range in both directions with no input and counts every comparator edge after the search that is not a mark (row function_extra_marks, also at the split supplies of the crossings).
- Each DAC replica loop starts from a kick device like the bias block's, because the diode from the mirror node left it unstarted for over 2 us at ss_cold (note "Start-up from the zero state").
- The bias opamp's output and its pass-device gates are pins of the bias block, and the stability bench's probe of that loop sits in the harness.
- The harness starts the TIA's stage-one nodes at 0.9 V, which finds the operating point of the redrawn core at the cold corners with both solvers (note "Operating point of the redrawn core").
- The logic in the benches is clocked from a digital oscillator, and the calibration bench lets its step grow to 10 ns outside the search, which saved about 2,750 CPU seconds, so the whole CI run took 4,312 CPU seconds against 6,189 s for release 0.3 on the same machine with the new benches included (note "CPU time of CI in release 0.4"). make check prints the CPU time of each sign-off run and of the whole run.
- `make recovery` records the recovery after 20 mA and the clamp's reach (doc/results/recovery.md). The jigs of the post-amplifier's poles and gain, the DAC step and a new jig of the DAC's output capacitance were rerun on the current cells.
- The README is now the front door, and the release history moved here.

## Release 0.3

- The Verilog-A channel model (model/essrx.va, guide in model/README.md) describes the TIA as a second-order transimpedance with an output limit in each range, the post-amplifier as a gain with two poles, each DAC as a code-controlled current into its branch and each comparator as a tanh gain stage with one pole and an input offset. The command bench model fits every parameter at the corner of its run from block simulations through signoff's header and netlist (TIA core extracted), then compiles the model with OpenVAF and compares its midband transimpedance in both ranges with the transistor channel's, as the row model_agreement. It also makes the channel's branch noise with .noise for the model record, from a nodeset of the operating point that KLU finds (note "No operating point for the noise run at ss_cold").
- `make model-record` runs 1000 searches per comparator at each locked corner through the calibration logic in Icarus around the compiled model, with noise drawn each clock cycle and half of the offsets near the decision boundaries of bits 6 to 2, and writes doc/results/model_record.md, a model estimate.
- The calibration logic has a reset synchroniser. rst_n clears two flops asynchronously, and the second one resets every other flop and is released on the clock (note "Reset synchroniser of the calibration logic").
- tests/logic holds a self-checking cocotb bench of the logic around behavioural comparators with offset and noise and a DAC with the model's LSB, and a reset test in Icarus. Both run as the command bench logic (rows logic_bench and logic_reset).
- flow/ runs the kit's stock OpenROAD flow on rtl/calibration.sv with the 200 MHz clock, the slow and fast corners and a 5% derate, as the command bench flow (rows flow_violations, flow_setup_slack and flow_hold_slack).
- Two planted faults are new in signoff/essrx.toml. The slow-range shunt resistors drawn at a third of their length must fail slow_transimpedance on the transistors and, as a second entry, the project's row model_slow_transimpedance of the refitted model at tt. A trial bit kept on the wrong comparator polarity must fail logic_bench.
- doc/datasheet.md is the user guide of the IP, with plots in doc/plots made by measure/datasheet.py (`make datasheet`) from a run's records.
- The logic clock of the calibration and function benches comes from a pulse source for its first 150 cycles and a smooth behavioural source after them, which roughly halved the calibration bench's CPU time (note "CPU time of the calibration run").
- Each tree's KLayout gets a temporary folder of its own, because the kit's PCell library preprocesses into fixed file names there and three faults rebuild the layout side by side (note "Layout builds side by side").

## Release 0.2

- The channel carries the spread of the kit's rppd as margin. The TIA's shunt sets went from 6 and 18 kOhm per side to 7 and 20.5 kOhm, stage two from 1.4 to 2 mA, and the gmf pair was set at 12 uA by a recorded sweep of its current (note "Strength of the gmf loop").
- The harness puts the kit's analog pad cell sg13g2_IOPadAnalog on both inputs, with its clamps on a 3.3 V iovdd, and a 31 fF estimate of each bond pad. It holds nodesets of the two bias lines and of each DAC's switch level. The operating points at the cold slow corners are traps of Newton's path, not second states, and each solver lost some of them, so each configuration names its solver: KLU for essrx, tia and the records, the default sparse solver for the crossings (note "No operating point at ss, -40 C, 1.08 V with bcs passives").
- The TIA core is drawn by layout/tia.py from the sizes in cells/tia.sp, around a common-centroid input pair, DRC and LVS clean. Its three loops leave the cell at pin pairs (outp and fbp, firstp and gmfp, cmout and cmgate). The top level cells/essrx.sp joins each pair, and the bench harness joins them through zero-volt probes, so the stability bench can break each loop while the drawn core holds no ideal element.
- A drawn 9.4 fF MIM capacitor across each fast shunt resistor holds the outer loop's phase margin at the cold corners, and the stage-one loads went from 360u to 300u, which keeps stage two out of triode at ff, -40 C, 1.32 V (notes "Phase margin at the cold corners" and "Stage two of the TIA in triode at ff, -40 C, 1.32 V").
- The post-amplifier's stage-one pair was made longer and larger for offset, the DAC replica sink was cascoded, the branch loads were lengthened to centre the DAC step at tt, and the DAC drivers became one subcircuit.
- The calibration and function benches let the step grow where nothing switches and stop the clock after the search, the walk bench stops 5 ns after its pulse, and the startup bench starts its 1 ms ramp at 0.15 V, above a step in the pad cell's diode model.
- Two configurations are new. signoff/crossings.toml, the project's own, holds the corners that the locked set does not cross, and signoff/tia.toml holds the drawn core against its locked limits. make check runs the three side by side. Two records are new: `make crossings` writes doc/results/crossings.md and `make mismatch` writes doc/results/mismatch.md.

## Release 0.1

- The whole channel on first-cut sg13_lv transistors: cells/bias.sp, tia.sp, postamp.sp, dac.sp and comparator.sp, wired by cells/essrx.sp.
- The calibration logic rtl/calibration.sv acts in ngspice through d_cosim and Icarus. A bit decides after 16 votes only when they are unanimous and otherwise takes a majority of 128, and the DAC codes and cal_sat follow the threshold pins with the clock stopped.
- A bench for every transistor row, measurement code with pytest tests, signoff/essrx.toml with the planted switch-phase fault, `make typical`, `make check` and .ci/run.
- Records outside CI: `make dac-step` and `make cal-on-level`.
