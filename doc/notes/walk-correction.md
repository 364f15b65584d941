# Walk correction logic

rtl/walk_correction.sv takes the TDC's leading and trailing stamps of mark_lo and gives the leading stamp less the walk table's delay at the measured width, so that every pulse is timed from the same point whatever its size. The width is the trailing stamp less the leading stamp modulo 2^16, so a pulse across the stamp counter's wrap has its true width. The delay is interpolated linearly between the table's points, and the corrected time carries a borrow bit when the delay takes it below zero, which the ranging logic subtracts from the coarse count above the stamp. The block takes one stamp pair every clock at 200 MHz.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | 200 MHz clock |
| rst_n | in | asynchronous reset, active low |
| range | in | 0 selects the fast table, 1 the slow one, taken with the stamps |
| stamp_valid | in | high in a cycle that carries a stamp pair |
| lead_stamp[15:0], trail_stamp[15:0] | in | leading and trailing edge of mark_lo, 5 ps a step |
| result_valid | out | high in a cycle that carries a result |
| corrected[15:0] | out | leading stamp less the delay, modulo 2^16 |
| borrow | out | high when the delay exceeded the leading stamp |
| off_table | out | high when the width lay below the table's first point or above its last |

The stamps, the strobe and the range are taken on the rising edge of clk. The result of a stamp pair taken at one edge is on the outputs after the fourth edge that follows, five clock cycles after the cycle in which stamp_valid is high (five registers in all), and a strobe in every cycle gives a result in every cycle. Between results the outputs hold the last result and result_valid is low. The reset clears every register at once and is released on the second rising edge after rst_n rises, as in the calibration logic, so stamps in flight at a reset are lost.

For example, a leading stamp of 100 with a delay of 182 steps gives corrected = 65,454 with borrow high, which is 100 - 182 + 65,536.

## Arithmetic

| Stage | Work |
|---|---|
| 1 | register the stamps and the width (trailing less leading, 16 bits) |
| 2 | compare the width with every point of both tables, and register the number of the last point reached in the selected range |
| 3 | read that point's width, delay and slope, and register the offset into the segment, the slope and the leading stamp less the point's delay |
| 4 | multiply the slope by the low and the high half of the offset, in two multipliers |
| 5 | subtract both products and a rounding constant from the leading stamp less the delay, and register the corrected time and its borrow (the sign of the sum) |

Each stage is kept to what the slow corner (1.08 V, 125 C) allows in 5 ns once the global router's wire loads are known. One multiplier of the whole offset, or the search and the read in one stage, each missed setup there by 0.7 to 1.0 ns (note "Walk correction setup at the slow corner").

The delay at width w in the segment from point i to point i + 1 is

    delay = D[i] + ((w - W[i]) * S[i] + 2^(F-1)) >> F

where W and D are the point's width and delay in steps, S[i] is the slope to the next point with F fraction bits, and >> is an arithmetic shift, so the delay is rounded half up. A width below the first point takes point 0 with an offset of zero, and a width at or above the last point takes the last point, whose slope is zero, so both hold the end entry. off_table is raised for a width below the first point or above the last one, not for a width equal to either.

The widths of the offset and the slope follow from the table. The offset takes the bits of the longest segment less one step, and F is one more than that, so the rounding of the slope moves the delay by less than a quarter of a step at a segment's end and the final rounding adds at most half a step. The result lies within 0.75 steps of the straight line between the table's points at every width.

## Table include

rtl/walk_table.svh is generated from the walk table:

```
python3 -m measure.walk_table rtl measure/walk_table.csv rtl/walk_table.svh
```

Its first lines name the command and copy the table's first line, which names the table's run. It holds the fixed-point widths and, for each range, the point count and the widths, delays and slopes as packed localparam vectors with entry 0 in the lowest bits. Icarus needs `-I rtl` to find it, and the flow gives the same folder as VERILOG_INCLUDE_DIRS.

measure.walk_table.correct(block, range, leading, trailing) is the reference of the block's arithmetic, bit for bit. `block` comes from load_block_table(path), which builds the same fixed point from the table as the include writer. It returns the corrected time, the borrow bit and the flag. The block computes ((leading - D[i]) x 2^F + 2^(F-1) - 1 - offset x S[i]) >> F, which equals the reference's leading stamp less its rounded delay.

## Testbench and reset test

One command runs both and prints the two figures of the rows walk_correction_bench and walk_correction_reset:

```
python3 tests/logic/run_walk_bench.py
```

It works in $SIGNOFF_DIR, or in build/logic/walk when you run it by hand, and it is the command bench `walk_correction` of signoff/essrx.toml. It first reads the table named in the include's generator line and regenerates the include from it. An include that differs from its table ends the command with an error and no figure, as does a failed build or run of Icarus or cocotb, a case that stops, or a missing or garbled record.

The cocotb bench drives a stamp pair or nothing on every falling edge and checks every output on every falling edge against the reference: result_valid, and then either the result due five edges after the pair was driven, or the held outputs. Each result is also checked against the straight line between the table's points computed with numpy, within 0.75 steps, which does not rest on the reference's arithmetic.

| Case | What is driven | What is checked besides the reference |
|---|---|---|
| reset_values | power-up reset with unknown stamps, then 40 idle cycles | every output at zero |
| table_points | each point's own width in both ranges, with leading stamps 0, 1, 100, 299, 300, 65,300, 65,535, the point's delay and one either side of it | the point's delay from the table itself, with the borrow |
| borrow_near_wrap | leading stamps from 0 to 300 and from 65,300 to 65,535, and widths that end just past the wrap | |
| off_table | widths of 0, 1, one below the first point, one and two above the last, 32,768 and 65,535, random ones off each end, and both end points | the end entry and the flag |
| random_stream | 20 bursts of 50 to 200 pairs every clock, both ranges mixed, widths over the tables, near their points and anywhere | |
| range_changes | the same stamps in both ranges on alternate clocks, and runs of one range | |
| reset_mid_stream | rst_n at five phases of the clock in a stream, held 0 to 4 cycles, and once with the clock stopped | every output at zero at once and while held, results resume after the release |

tests/logic/tb_walk_reset.sv resets the block at power-up with the clock stopped and the stamps unknown, in a stream between clock edges at each pipeline stage and later, on a clock edge, as a pulse shorter than a cycle, with the clock stopped low, and with the clock stopped high and the stamps unknown. After each it checks every output for x or z at once and over the following cycles and counts each in `unknown_outputs`.

## Results

From `HOME=$(mktemp -d) signoff sim signoff/essrx.toml walk_correction --out build/logic/walk_sim` on 2026-12-21, on the simulated table (23 fast and 38 slow points, 7-bit offsets and 9-bit slopes with 8 fraction bits):

| Figure | Value | Limit |
|---|---|---|
| failures | 0 of 15,563 checks | at most 0 |
| unknown_outputs | 0 in 164 checks of the four outputs | at most 0 |

The whole command took 3.6 s of CPU as it prints it.

## Planted fault

tests/faults/walk_table_index.patch makes the block read the table one entry off: a width in segment N (N of 1 or more) reads entry N - 1, while segment 0 still reads entry 0. signoff applies it to a copy of the project, and the row walk_correction_bench must fail. In `signoff run build/walk_check/walk.toml --only spec,faults`, a configuration written for the check in build/ that holds only this bench, its two rows and the fault (2026-12-21, simulated table), the patched copy gave failures = 3523 and the fault was caught.
