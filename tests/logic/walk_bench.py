# Walk correction bench in cocotb
import os
from collections import deque

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer
from cocotb.types import LogicArray

from case_record import CaseRecord
from measure.walk_table import RANGES, STAMP_BITS, correct, load_block_table, load_table

CLOCK_PERIOD_NS = 5
STAMPS = 2 ** STAMP_BITS

# A result is on the outputs at the fifth rising edge after the falling edge that
# drives its stamps, and the bench reads it at the falling edge after that.
LATENCY_CYCLES = 5
RESET_RELEASE_CYCLES = 2
IDLE_CYCLES = 40

# Rounding of the slope and of the product each stay within a quarter and half a step.
INTERPOLATION_LIMIT_STEPS = 0.75

RECORD = os.environ.get("WALK_RECORD")
TABLE = os.environ.get("WALK_TABLE")


class Bench(CaseRecord):
    """Drives one stamp pair a clock and checks every clock's outputs against the reference."""

    def __init__(self, dut, case, seed):
        if TABLE is None or RECORD is None:
            raise RuntimeError("WALK_TABLE and WALK_RECORD must be set")
        super().__init__(dut, case, RECORD)
        self.random = np.random.default_rng(seed)
        self.block = load_block_table(TABLE)
        self.tables = load_table(TABLE)
        self.clock = None
        self.expected = deque([None] * LATENCY_CYCLES)
        self.held = (0, 0, 0)
        self.results = 0

    def outputs(self):
        dut = self.dut
        return tuple(self.read(signal) for signal in (dut.result_valid, dut.corrected, dut.borrow, dut.off_table))

    def check_reset_values(self, where):
        self.check(self.outputs() == (0, 0, 0, 0), f"outputs {self.outputs()} not at their reset values ({where})")

    def check_interpolation(self, range_pin, leading, trailing, result):
        """Compare a result with the table's line between points, computed apart from the reference."""
        table = self.tables[RANGES[range_pin]]
        width = (trailing - leading) % STAMPS
        delay = np.interp(width, table.width_lsb, table.delay_lsb)
        time = result[0] - STAMPS * result[1]
        self.check(abs(leading - time - delay) <= INTERPOLATION_LIMIT_STEPS,
                   f"range {range_pin} width {width}: delay {leading - time} against {delay:.2f} on the table's line")

    def compare(self):
        """Check the outputs against the result due this clock."""
        due = self.expected.popleft()
        found = self.outputs()
        if None in found:
            return
        valid, *result = found
        if due is None:
            self.check(valid == 0, "result_valid high with no result due")
            self.check(tuple(result) == self.held, f"outputs {tuple(result)} did not hold {self.held}")
            return
        stamps, wanted = due
        if not self.check(valid == 1, f"no result for {stamps}"):
            return
        self.results += 1
        self.check(tuple(result) == tuple(wanted), f"{stamps}: got {tuple(result)}, expected {tuple(wanted)}")
        self.check_interpolation(*stamps, result)
        self.held = tuple(wanted)

    async def step(self, stamps=None):
        """One clock: check the outputs, then drive a stamp pair (range, leading, trailing) or nothing."""
        await FallingEdge(self.dut.clk)
        self.compare()
        dut = self.dut
        if stamps is None:
            dut.stamp_valid.value = 0
            dut.lead_stamp.value = LogicArray("X" * STAMP_BITS)
            dut.trail_stamp.value = LogicArray("X" * STAMP_BITS)
            self.expected.append(None)
            return
        range_pin, leading, trailing = (int(value) for value in stamps)
        dut.stamp_valid.value = 1
        dut.range.value = range_pin
        dut.lead_stamp.value = leading
        dut.trail_stamp.value = trailing
        self.expected.append(((range_pin, leading, trailing), correct(self.block, range_pin, leading, trailing)))

    async def stream(self, pairs):
        for stamps in pairs:
            await self.step(stamps)

    async def drain(self):
        for _ in range(LATENCY_CYCLES + 1):
            await self.step()

    def close(self):
        super().close(f"{self.results} results, ")

    def widths(self, range_pin):
        return self.block.width[RANGES[range_pin]]

    def delays(self, range_pin):
        return self.block.delay[RANGES[range_pin]]

    def table_widths(self, range_pin, count):
        """Widths spread over a range's table, evenly in the log of the width."""
        widths = self.widths(range_pin)
        spread = np.exp(self.random.uniform(np.log(widths[0]), np.log(widths[-1]), count))
        return np.clip(np.round(spread), widths[0], widths[-1]).astype(int)


def pair(range_pin, leading, width):
    return range_pin, leading % STAMPS, (leading + width) % STAMPS


async def power_up(bench):
    """Start the clock and reset the block with no stamps, as the ranging chip does."""
    dut = bench.dut
    dut.rst_n.value = 1
    dut.stamp_valid.value = 0
    dut.range.value = 0
    dut.lead_stamp.value = LogicArray("X" * STAMP_BITS)
    dut.trail_stamp.value = LogicArray("X" * STAMP_BITS)
    bench.clock = Clock(dut.clk, CLOCK_PERIOD_NS, unit="ns")
    bench.clock.start(start_high=False)
    await Timer(2, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    bench.check_reset_values("power-up reset")
    await ClockCycles(dut.clk, 3)
    await Timer(1, "ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, RESET_RELEASE_CYCLES + 1)


@cocotb.test()
async def reset_values(dut):
    bench = Bench(dut, "reset_values", seed=1)
    await power_up(bench)
    bench.check_reset_values("after power-up")
    for _ in range(IDLE_CYCLES):
        await bench.step()
    bench.check_reset_values(f"{IDLE_CYCLES} idle cycles later")
    bench.close()


@cocotb.test()
async def table_points(dut):
    """Each point's own width gives its own delay, checked against the table itself."""
    bench = Bench(dut, "table_points", seed=2)
    await power_up(bench)
    for range_pin in (0, 1):
        for width, delay in zip(bench.widths(range_pin), bench.delays(range_pin)):
            leads = (0, 1, 100, 299, 300, 65300, 65535, delay - 1, delay, delay + 1, int(bench.random.integers(STAMPS)))
            for leading in leads:
                stamps = pair(range_pin, leading, width)
                result = correct(bench.block, *stamps)
                wanted = ((leading - delay) % STAMPS, int(leading < delay), 0)
                bench.check(tuple(result) == wanted, f"reference gives {tuple(result)} at a point, table {wanted}")
                await bench.step(stamps)
    await bench.drain()
    bench.close()


@cocotb.test()
async def borrow_near_wrap(dut):
    """Leading stamps within 300 steps of the wrap, and widths that cross it."""
    bench = Bench(dut, "borrow_near_wrap", seed=3)
    await power_up(bench)
    for range_pin in (0, 1, 0, 1):
        widths = bench.table_widths(range_pin, 150)
        leads = np.concatenate([np.arange(0, 301, 4), np.arange(65300, 65536, 4)])
        leads = bench.random.permutation(np.resize(leads, len(widths)))
        for leading, width in zip(leads, widths):
            await bench.step(pair(range_pin, int(leading), int(width)))

    # widths that end just past the wrap
    for range_pin in (0, 1):
        for width in bench.table_widths(range_pin, 40):
            leading = STAMPS - int(bench.random.integers(1, width + 1))
            await bench.step(pair(range_pin, leading, int(width)))
    await bench.drain()
    bench.close()


@cocotb.test()
async def off_table(dut):
    """Widths below the first point and above the last hold the end entry and raise the flag."""
    bench = Bench(dut, "off_table", seed=4)
    await power_up(bench)
    for range_pin in (0, 1):
        widths, delays = bench.widths(range_pin), bench.delays(range_pin)
        cases = [(width, delays[0], 1) for width in (0, 1, widths[0] - 1, *bench.random.integers(0, widths[0], 8))]
        cases += [(width, delays[-1], 1) for width in (widths[-1] + 1, widths[-1] + 2, 32768, STAMPS - 1,
                                                       *bench.random.integers(widths[-1] + 1, STAMPS, 8))]
        cases += [(widths[0], delays[0], 0), (widths[-1], delays[-1], 0)]
        for width, delay, flag in cases:
            for leading in (50, 65500, int(bench.random.integers(STAMPS))):
                stamps = pair(range_pin, leading, int(width))
                wanted = ((leading - delay) % STAMPS, int(leading < delay), flag)
                result = correct(bench.block, *stamps)
                bench.check(tuple(result) == wanted, f"reference gives {tuple(result)} off the table, expected {wanted}")
                await bench.step(stamps)
    await bench.drain()
    bench.close()


@cocotb.test()
async def random_stream(dut):
    """Random stamps every clock in bursts, both ranges mixed."""
    bench = Bench(dut, "random_stream", seed=5)
    await power_up(bench)
    for burst in range(20):
        for _ in range(int(bench.random.integers(50, 200))):
            range_pin = int(bench.random.integers(2))
            leading = int(bench.random.integers(STAMPS))
            choice = bench.random.random()
            if choice < 0.7:
                width = int(bench.table_widths(range_pin, 1)[0])
            elif choice < 0.85:
                width = int(bench.random.choice(bench.widths(range_pin))) + int(bench.random.integers(-2, 3))
            else:
                width = int(bench.random.integers(STAMPS))
            await bench.step(pair(range_pin, leading, width))
        for _ in range(int(bench.random.integers(0, 8))):
            await bench.step()
    await bench.drain()
    bench.close()


@cocotb.test()
async def range_changes(dut):
    """The same stamps in both ranges, with the range pin changing every clock and in runs."""
    bench = Bench(dut, "range_changes", seed=6)
    await power_up(bench)
    widths = np.concatenate([bench.table_widths(0, 100), bench.table_widths(1, 100)])
    leads = bench.random.integers(0, STAMPS, len(widths))
    for leading, width in zip(leads, widths):
        await bench.step(pair(0, int(leading), int(width)))
        await bench.step(pair(1, int(leading), int(width)))
    for run in range(16):
        range_pin = run % 2
        for width in bench.table_widths(1 - range_pin, int(bench.random.integers(1, 12))):
            await bench.step(pair(range_pin, int(bench.random.integers(STAMPS)), int(width)))
    await bench.drain()
    bench.close()


async def reset_in_stream(bench, offset_ns, held_cycles, where):
    """Assert rst_n offset_ns after a falling edge while results stream, then release it."""
    dut = bench.dut
    await Timer(offset_ns, "ns")
    dut.rst_n.value = 0
    await Timer(0.2, "ns")
    bench.check_reset_values(f"{where}, at once")
    for _ in range(held_cycles):
        await FallingEdge(dut.clk)
        bench.check_reset_values(f"{where}, held")
    dut.rst_n.value = 1

    # Stamps in flight are lost and nothing is taken until the release is synchronised.
    bench.expected = deque([None] * LATENCY_CYCLES)
    bench.held = (0, 0, 0)
    for _ in range(RESET_RELEASE_CYCLES + 1):
        await bench.step()


@cocotb.test()
async def reset_mid_stream(dut):
    bench = Bench(dut, "reset_mid_stream", seed=7)
    await power_up(bench)
    phases = ((0.5, 2), (2.5, 3), (3.0, 1), (4.9, 4), (1.2, 0))
    for number, (offset_ns, held_cycles) in enumerate(phases):
        for _ in range(int(bench.random.integers(3, 30))):
            range_pin = int(bench.random.integers(2))
            width = int(bench.table_widths(range_pin, 1)[0])
            await bench.step(pair(range_pin, int(bench.random.integers(STAMPS)), width))
        await reset_in_stream(bench, offset_ns, held_cycles, f"reset {number} at {offset_ns} ns after a falling edge")

        # a stream after the release
        for _ in range(30):
            range_pin = int(bench.random.integers(2))
            width = int(bench.table_widths(range_pin, 1)[0])
            await bench.step(pair(range_pin, int(bench.random.integers(STAMPS)), width))
    await bench.drain()

    # reset with the clock stopped in a stream, released before it restarts
    for _ in range(10):
        await bench.step(pair(0, int(bench.random.integers(STAMPS)), int(bench.table_widths(0, 1)[0])))
    bench.clock.stop()
    await Timer(7, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    bench.check_reset_values("reset with the clock stopped")
    await Timer(10, "ns")
    dut.rst_n.value = 1
    await Timer(10, "ns")
    bench.check_reset_values("released with the clock stopped")
    bench.expected = deque([None] * LATENCY_CYCLES)
    bench.held = (0, 0, 0)
    dut.stamp_valid.value = 0
    bench.clock.start(start_high=False)
    for _ in range(RESET_RELEASE_CYCLES + 1):
        await bench.step()
    for _ in range(30):
        await bench.step(pair(1, int(bench.random.integers(STAMPS)), int(bench.table_widths(1, 1)[0])))
    await bench.drain()
    bench.close()
