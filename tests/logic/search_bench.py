# Offset search bench in cocotb
import math
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from case_record import CaseRecord

# Typical values of the channel model at the post-amplifier output
LSB_MV = 1.5
HALF_CELL_MV = 0.75
COMPARATOR_NOISE_MV = 3.0
SPAN_MV = 96.0

# Logic timing, in cycles of the 200 MHz clock
CLOCK_PERIOD_NS = 5
SETTLE_CYCLES = 4
COARSE_LEAD = 8
COARSE_VOTES = (24, 16, 16, 12, 12)
QUICK_VOTES = 16
FULL_VOTES = 128
QUICK_SEARCH_CYCLES = len(COARSE_VOTES) * (SETTLE_CYCLES + COARSE_LEAD) + 2 * (SETTLE_CYCLES + QUICK_VOTES)
LONGEST_SEARCH_CYCLES = sum(SETTLE_CYCLES + votes for votes in COARSE_VOTES) + 2 * (SETTLE_CYCLES + FULL_VOTES)
START_CYCLES = 6
RESET_RELEASE_CYCLES = 2
IDLE_CYCLES = 40

# A majority of 128 samples decides with about sqrt(pi/2) / sqrt(128) of the comparator
# noise, and a wrong bit moves the residual by its margin, so a search whose bits go to
# such majorities ends within four of those beyond half an LSB. The search's last two
# trials place the offset with their 256 votes together, and a noisy search must end
# within that allowance too.
DECISION_NOISE_MV = COMPARATOR_NOISE_MV * math.sqrt(math.pi / 2) / math.sqrt(FULL_VOTES)
NOISE_ALLOWANCE_MV = 4 * DECISION_NOISE_MV
RESIDUAL_LIMIT_MV = LSB_MV / 2 + 1e-9
NOISY_RESIDUAL_LIMIT_MV = LSB_MV / 2 + NOISE_ALLOWANCE_MV
# Rounding and noise together at 3 sigma, the plan's budget for them
NOISY_THREE_SIGMA_MV = 1.6

RECORD = os.environ.get("LOGIC_RECORD")


def threshold_mv(code, busy):
    """Trip point of a DAC code, with the half-unit cell low during a search and high after it."""
    shift = -HALF_CELL_MV / 2 if busy else HALF_CELL_MV / 2
    return (code - 63.5) * LSB_MV + shift


def signed7(code):
    return code - 128 if code & 64 else code


def offset_binary(value):
    return (value & 127) ^ 64


def clamp(value):
    return max(-64, min(63, value))


def expected_dac(threshold_code, cal_code):
    return offset_binary(clamp(signed7(threshold_code) + signed7(cal_code)))


def expected_sat(threshold_code, cal_code):
    total = signed7(threshold_code) + signed7(cal_code)
    return int(total != clamp(total))


def now_ns():
    return get_sim_time(unit="ns")


class Channel:
    """Two comparators at zero input, each with an offset and seeded noise."""

    def __init__(self, seed):
        self.offset_lo = 0.0
        self.offset_hi = 0.0
        self.noise_mv = 0.0
        self.random = np.random.default_rng(seed)
        self.unknown_codes = 0

    def decide(self, offset, code, busy):
        noise = self.noise_mv * self.random.standard_normal() if self.noise_mv else 0.0
        return int(offset + noise > threshold_mv(code, busy))


class Bench(CaseRecord):
    """Counts every check of one case and writes its record."""

    def __init__(self, dut, case, seed=1):
        super().__init__(dut, case, RECORD)
        self.channel = Channel(seed)
        self.clock = None


async def comparators(bench):
    """Set both comparator outputs from the DAC codes before each rising edge."""
    dut = bench.dut
    channel = bench.channel
    while True:
        await FallingEdge(dut.clk)
        busy = dut.cal_busy.value
        codes = (dut.dac_lo.value, dut.dac_hi.value)
        if not (busy.is_resolvable and all(code.is_resolvable for code in codes)):
            channel.unknown_codes += 1
            dut.cmp_lo.value = 0
            dut.cmp_hi.value = 0
            continue
        busy = int(busy)
        dut.cmp_lo.value = channel.decide(channel.offset_lo, codes[0].to_unsigned(), busy)
        dut.cmp_hi.value = channel.decide(channel.offset_hi, codes[1].to_unsigned(), busy)


async def power_up(bench, threshold_lo=0, threshold_hi=0):
    """Start the clock and the comparators, and reset the logic as the bench pins do."""
    dut = bench.dut
    dut.rst_n.value = 1
    dut.calibrate.value = 0
    dut.cmp_lo.value = 0
    dut.cmp_hi.value = 0
    dut.thr_lo.value = threshold_lo & 127
    dut.thr_hi.value = threshold_hi & 127
    bench.clock = Clock(dut.clk, CLOCK_PERIOD_NS, unit="ns")
    bench.clock.start(start_high=False)
    await Timer(2, "ns")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    await Timer(1, "ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, RESET_RELEASE_CYCLES + 1)
    cocotb.start_soon(comparators(bench))


async def pulse_calibrate(dut, delay_cycles, length_cycles):
    await ClockCycles(dut.clk, delay_cycles)
    dut.calibrate.value = 1
    await ClockCycles(dut.clk, length_cycles)
    dut.calibrate.value = 0


async def start_search(bench):
    """Raise calibrate until cal_busy rises, and return whether it did in time."""
    dut = bench.dut
    dut.calibrate.value = 1
    started = RisingEdge(dut.cal_busy)
    fired = await First(started, ClockCycles(dut.clk, START_CYCLES))
    dut.calibrate.value = 0
    return bench.check(fired is started, f"search started within {START_CYCLES} cycles")


async def search(bench, during=None):
    """Run one search and return its length in cycles, or None if it failed."""
    dut = bench.dut
    if not await start_search(bench):
        return None
    begin = now_ns()
    if during is not None:
        cocotb.start_soon(during)
    ended = FallingEdge(dut.cal_busy)
    fired = await First(ended, ClockCycles(dut.clk, LONGEST_SEARCH_CYCLES + 1))
    if not bench.check(fired is ended, f"search ended within {LONGEST_SEARCH_CYCLES} cycles"):
        await recover(bench)
        return None
    length = round((now_ns() - begin) / CLOCK_PERIOD_NS)
    await Timer(1, "ns")
    return length


async def recover(bench):
    """Reset a logic that has hung, so that the next search can run."""
    dut = bench.dut
    dut.calibrate.value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, RESET_RELEASE_CYCLES + 1)


def check_codes(bench, limit_mv, where):
    """Check both codes after a search against the comparator offsets, and return the residuals."""
    dut = bench.dut
    channel = bench.channel
    residuals = []
    names = (("lo", dut.cal_lo, dut.dac_lo, dut.thr_lo, channel.offset_lo),
             ("hi", dut.cal_hi, dut.dac_hi, dut.thr_hi, channel.offset_hi))
    for name, cal, dac, threshold, offset in names:
        cal_code = bench.read(cal)
        dac_code = bench.read(dac)
        threshold_code = bench.read(threshold)
        if None in (cal_code, dac_code, threshold_code):
            residuals.append(math.inf)
            continue
        residual = threshold_mv(signed7(cal_code) + 64, False) - offset
        residuals.append(residual)
        bench.check(abs(residual) <= limit_mv,
                    f"{name} residual {residual:+.3f} mV at offset {offset:+.3f} mV ({where})")
        bench.check(dac_code == expected_dac(threshold_code, cal_code),
                    f"dac_{name} {dac_code} from thr {threshold_code} and cal {cal_code} ({where})")
    sat = bench.read(dut.cal_sat)
    cal_codes = (bench.read(dut.cal_lo), bench.read(dut.cal_hi))
    thresholds = (bench.read(dut.thr_lo), bench.read(dut.thr_hi))
    if None not in (sat, *cal_codes, *thresholds):
        wanted = max(expected_sat(thresholds[0], cal_codes[0]), expected_sat(thresholds[1], cal_codes[1]))
        bench.check(sat == wanted, f"cal_sat {sat}, expected {wanted} ({where})")
    bench.check(bench.channel.unknown_codes == 0, f"{bench.channel.unknown_codes} clocks with unknown DAC codes ({where})")
    bench.channel.unknown_codes = 0
    return residuals


def check_reset_values(bench, threshold_lo, threshold_hi, where):
    dut = bench.dut
    bench.check(bench.read(dut.cal_busy) == 0, f"cal_busy low ({where})")
    bench.check(bench.read(dut.cal_lo) == 0, f"cal_lo zero ({where})")
    bench.check(bench.read(dut.cal_hi) == 0, f"cal_hi zero ({where})")
    bench.check(bench.read(dut.dac_lo) == expected_dac(threshold_lo & 127, 0), f"dac_lo at thr_lo ({where})")
    bench.check(bench.read(dut.dac_hi) == expected_dac(threshold_hi & 127, 0), f"dac_hi at thr_hi ({where})")
    bench.check(bench.read(dut.cal_sat) == 0, f"cal_sat low ({where})")


@cocotb.test()
async def reset_values(dut):
    bench = Bench(dut, "reset_values")
    await power_up(bench)
    check_reset_values(bench, 0, 0, "after power-up")
    await ClockCycles(dut.clk, IDLE_CYCLES)
    check_reset_values(bench, 0, 0, f"{IDLE_CYCLES} idle cycles later")
    bench.close()


@cocotb.test()
async def offset_sweep(dut):
    bench = Bench(dut, "offset_sweep")
    await power_up(bench)
    worst = 0.0

    # sweep both comparators over the span in opposite directions
    offsets = np.arange(-94.4, 94.5, 0.73)
    for offset in offsets:
        bench.channel.offset_lo = offset
        bench.channel.offset_hi = -offset + 0.31
        length = await search(bench)
        if length is None:
            continue
        bench.check(length == QUICK_SEARCH_CYCLES, f"noise-free search took {length} cycles")
        residuals = check_codes(bench, RESIDUAL_LIMIT_MV, "sweep")
        worst = max(worst, *(abs(value) for value in residuals))
    dut._log.info("offset_sweep: %d searches, worst residual %.3f mV", len(offsets), worst)

    # Offsets beyond the span end on the last code, never wrapped.
    for offset, code in ((SPAN_MV + 4, 63), (-SPAN_MV - 4, -64)):
        bench.channel.offset_lo = offset
        bench.channel.offset_hi = -offset
        if await search(bench) is None:
            continue
        bench.check(signed7(bench.read(dut.cal_lo) or 0) == code, f"cal_lo at {code} for {offset:+.1f} mV")
        bench.check(signed7(bench.read(dut.cal_hi) or 0) == -1 - code, f"cal_hi at {-1 - code} for {-offset:+.1f} mV")
    bench.close()


@cocotb.test()
async def decision_boundaries(dut):
    bench = Bench(dut, "decision_boundaries")
    await power_up(bench)

    # place each offset just either side of a trip point of the search
    codes = [1, 2, 31, 32, 33, 62, 63, 64, 65, 66, 95, 96, 97, 125, 126, 127]
    for code in codes:
        edge = threshold_mv(code, True)
        for step in (-0.02, 0.02):
            bench.channel.offset_lo = edge + step
            bench.channel.offset_hi = edge - step
            if await search(bench) is None:
                continue
            check_codes(bench, RESIDUAL_LIMIT_MV, f"trip point of code {code}")
            wanted = code if step > 0 else code - 1
            bench.check(signed7(bench.read(dut.cal_lo) or 0) + 64 == wanted, f"cal_lo ends on code {wanted}")
            bench.check(signed7(bench.read(dut.cal_hi) or 0) + 64 == 2 * code - 1 - wanted, "cal_hi ends on the other side")
    dut._log.info("decision_boundaries: %d searches", 2 * len(codes))
    bench.close()


@cocotb.test()
async def noisy_searches(dut):
    bench = Bench(dut, "noisy_searches", seed=20261221)
    await power_up(bench)
    bench.channel.noise_mv = COMPARATOR_NOISE_MV
    offsets = np.random.default_rng(7).uniform(-90.0, 90.0, 150)

    # Add offsets near the first trial and near the trip points of the last two bits.
    near = [threshold_mv(64, True) + delta for delta in (-1.5, -0.4, 0.0, 0.4, 1.5)]
    near += [threshold_mv(code, True) + 0.1 for code in (21, 22, 43, 86, 107)]
    worst = 0.0
    longest = 0
    drawn = []
    for index, offset in enumerate(list(offsets) + near):
        bench.channel.offset_lo = offset
        bench.channel.offset_hi = -offset
        length = await search(bench)
        if length is None:
            continue
        longest = max(longest, length)
        residuals = check_codes(bench, NOISY_RESIDUAL_LIMIT_MV, "noisy")
        worst = max(worst, *(abs(value) for value in residuals))
        if index < len(offsets):
            drawn.extend(residuals)

    # spread of the residuals of the drawn offsets
    drawn = np.array(drawn)
    three_sigma = abs(drawn.mean()) + 3 * drawn.std(ddof=1) if len(drawn) > 1 else math.inf
    bench.check(three_sigma <= NOISY_THREE_SIGMA_MV,
                f"3-sigma residual {three_sigma:.3f} mV of {len(drawn)} against {NOISY_THREE_SIGMA_MV} mV")
    dut._log.info("noisy_searches: %d searches with %.1f mV rms, worst residual %.3f mV against %.3f mV, "
                  "3 sigma %.3f mV, longest %d cycles",
                  len(offsets) + len(near), COMPARATOR_NOISE_MV, worst, NOISY_RESIDUAL_LIMIT_MV, three_sigma, longest)
    bench.close()


@cocotb.test()
async def threshold_pins_clock_stopped(dut):
    bench = Bench(dut, "threshold_pins_clock_stopped")
    await power_up(bench)
    bench.channel.offset_lo = 20.2
    bench.channel.offset_hi = -30.4
    await search(bench)
    cal_lo = bench.read(dut.cal_lo)
    cal_hi = bench.read(dut.cal_hi)
    bench.check(cal_lo is not None and cal_hi is not None, "codes known before the clock stops")
    cal_lo = cal_lo or 0
    cal_hi = cal_hi or 0

    # Stop the clock. Each pin change must reach the DAC codes without an edge.
    bench.clock.stop()
    await Timer(3, "ns")
    settings = [(27, 40), (40, 27), (0, 0), (63, 63), (-64, -64), (50, -50), (-50, 50), (1, -1)]
    settings += [tuple(pair) for pair in np.random.default_rng(11).integers(-64, 64, size=(12, 2))]
    for threshold_lo, threshold_hi in settings:
        dut.thr_lo.value = int(threshold_lo) & 127
        dut.thr_hi.value = int(threshold_hi) & 127
        await Timer(1, "ns")
        where = f"thr {threshold_lo:+d} {threshold_hi:+d}, clock stopped"
        bench.check(bench.read(dut.dac_lo) == expected_dac(int(threshold_lo) & 127, cal_lo), f"dac_lo ({where})")
        bench.check(bench.read(dut.dac_hi) == expected_dac(int(threshold_hi) & 127, cal_hi), f"dac_hi ({where})")
        wanted = max(expected_sat(int(threshold_lo) & 127, cal_lo), expected_sat(int(threshold_hi) & 127, cal_hi))
        bench.check(bench.read(dut.cal_sat) == wanted, f"cal_sat {wanted} ({where})")
        bench.check(bench.read(dut.cal_lo) == cal_lo and bench.read(dut.cal_hi) == cal_hi, f"codes held ({where})")
        bench.check(bench.read(dut.cal_busy) == 0, f"cal_busy low ({where})")
    dut._log.info("threshold_pins_clock_stopped: %d pin settings", len(settings))
    bench.clock.start(start_high=False)
    dut.thr_lo.value = 0
    dut.thr_hi.value = 0
    await ClockCycles(dut.clk, 2)
    bench.close()


@cocotb.test()
async def calibrate_during_search(dut):
    """A calibrate edge while a search runs is ignored: the search ends as it would
    have, on the same codes and in the same cycles, and no second search follows."""
    bench = Bench(dut, "calibrate_during_search")
    await power_up(bench)
    bench.channel.offset_lo = 23.4
    bench.channel.offset_hi = -41.2
    reference = await search(bench)
    wanted = (bench.read(dut.cal_lo), bench.read(dut.cal_hi))

    # pulse calibrate at points in each phase of the search
    for delay in (1, 3, 10, 30, 50, 70, 90):
        length = await search(bench, during=pulse_calibrate(dut, delay, 3))
        where = f"pulse {delay} cycles into the search"
        bench.check(length == reference, f"search took {length} cycles against {reference} ({where})")
        bench.check((bench.read(dut.cal_lo), bench.read(dut.cal_hi)) == wanted, f"codes unchanged ({where})")
        started = RisingEdge(dut.cal_busy)
        fired = await First(started, ClockCycles(dut.clk, IDLE_CYCLES))
        bench.check(fired is not started, f"no second search ({where})")

    # Hold calibrate high past the end. Only a new rising edge may start a search.
    length = await search(bench, during=pulse_calibrate(dut, 50, reference))
    bench.check(length == reference, f"search took {length} cycles with calibrate held")
    started = RisingEdge(dut.cal_busy)
    fired = await First(started, ClockCycles(dut.clk, IDLE_CYCLES + reference))
    bench.check(fired is not started, "no second search while calibrate stays high")
    bench.check(dut.calibrate.value == 0, "calibrate released before the next search")
    length = await search(bench)
    bench.check(length == reference, "a new edge starts a search")
    check_codes(bench, RESIDUAL_LIMIT_MV, "after calibrate was held")
    bench.close()


@cocotb.test()
async def reset_mid_search(dut):
    bench = Bench(dut, "reset_mid_search")
    threshold_lo, threshold_hi = 27, 40
    await power_up(bench, threshold_lo, threshold_hi)
    offsets = [(12.3, -7.7), (-55.1, 61.9), (3.3, 3.4), (80.2, -80.8), (-0.5, 0.6)]

    # Assert rst_n between edges at points in each phase of a search.
    for index, delay in enumerate((2, 15, 44, 70, 90)):
        bench.channel.offset_lo, bench.channel.offset_hi = offsets[index]
        await start_search(bench)
        await ClockCycles(dut.clk, delay)
        await Timer(1, "ns")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        where = f"reset {delay} cycles into a search"
        check_reset_values(bench, threshold_lo, threshold_hi, where)
        await ClockCycles(dut.clk, 3)
        await Timer(2, "ns")
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, RESET_RELEASE_CYCLES + IDLE_CYCLES)
        check_reset_values(bench, threshold_lo, threshold_hi, f"{where}, {IDLE_CYCLES} cycles after release")

        # a following search completes
        length = await search(bench)
        bench.check(length == QUICK_SEARCH_CYCLES, f"following search took {length} cycles ({where})")
        check_codes(bench, RESIDUAL_LIMIT_MV, f"search after a {where}")

    # Stop the clock in a search, then reset and release with it stopped.
    bench.channel.offset_lo, bench.channel.offset_hi = -20.6, 33.1
    await start_search(bench)
    await ClockCycles(dut.clk, 60)
    bench.clock.stop()
    await Timer(7, "ns")
    dut.rst_n.value = 0
    await Timer(2, "ns")
    check_reset_values(bench, threshold_lo, threshold_hi, "reset with the clock stopped")
    await Timer(10, "ns")
    dut.rst_n.value = 1
    await Timer(10, "ns")
    check_reset_values(bench, threshold_lo, threshold_hi, "released with the clock stopped")
    bench.clock.start(start_high=False)
    await ClockCycles(dut.clk, RESET_RELEASE_CYCLES + IDLE_CYCLES)
    check_reset_values(bench, threshold_lo, threshold_hi, "clock restarted after the reset")
    length = await search(bench)
    bench.check(length == QUICK_SEARCH_CYCLES, f"search after the stopped-clock reset took {length} cycles")
    check_codes(bench, RESIDUAL_LIMIT_MV, "search after the stopped-clock reset")
    bench.close()
