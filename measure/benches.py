# Figures of the essrx benches
import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, column, read_table
from .signals import (
    ac_figures,
    count_marks,
    crossings,
    edges,
    integrated_rms,
    loop_gain,
    phase_margin,
    settled_after,
    value_at,
    window_mean,
)

LSB_MV = 1.5
FAST_MIDBAND_HZ = 10e6
SLOW_MIDBAND_HZ = 1e6
NOISE_BAND_HZ = (1e4, 1e9)
WALK_PEAKS_UA = (20, 50, 100, 250)
WALK_PULSE_S = 2e-9
WALK_FWHM_S = 300e-12

# Pulse and window times of the function bench (benches/function.sp)
FUNCTION_PULSES = (
    {"name": "fast", "peak_s": 2.00e-6, "fwhm_s": 300e-12, "after_s": 10e-9},
    {"name": "slow", "peak_s": 2.25e-6, "fwhm_s": 3e-9, "after_s": 30e-9},
)

# The rest level of branch A in a range is its mean over this span just before the
# window of that range's pulse opens. Blanking ends when branch A stays within the
# tolerance of the new range's rest.
REST_SPAN_S = 20e-9
BLANKING_TOLERANCE_V = 5e-3

# Calibration bench (benches/calibration.sp)
CALIBRATION_CODES = {"lo": 27, "hi": 40}
CALIBRATION_ZERO_S = (1.94e-6, 1.99e-6)
CALIBRATION_RAMP_S = (2.01e-6, 2.66e-6)

# Offset bench (benches/offset.sp): gains are fitted within this input current of zero
OFFSET_GAIN_SPAN_A = 0.8e-6

# DAC step sweep (benches/dac_step.sp)
DAC_STEP_HOLD_S = 40e-9
DAC_STEP_SETTLE_S = 2e-9

# Overload bench (benches/overload.sp): one record per range, pulse peaks in order
# (small alone, large, small after). Edges before the settling time are not counted.
OVERLOAD_RANGES = (
    {"name": "fast", "file": "overload_0.txt", "fwhm_s": 300e-12, "after_s": 10e-9,
     "peaks_s": (8e-9, 18e-9, 28e-9)},
    {"name": "slow", "file": "overload_1.txt", "fwhm_s": 3e-9, "after_s": 30e-9,
     "peaks_s": (15e-9, 45e-9, 75e-9)},
)
OVERLOAD_SETTLE_S = 2e-9

# Recovery sweep (benches/recovery.sp), fast range: small pulse alone at 8 ns, large at 18 ns
RECOVERY_DELAYS_NS = (2, 3, 4, 5, 6, 7, 8, 10, 12)
RECOVERY_ALONE_S = 8e-9
RECOVERY_LARGE_S = 18e-9
RECOVERY_LIMIT_S = 50e-12
REACH_PEAKS_MA = {"fast": (20, 28, 40, 56, 80), "slow": (5, 7, 10, 14, 20)}
INPUT_RANGE_V = (0.0, 1.25)

# Stability bench (benches/stability.sp): loop, range, injected current
STABILITY_LOOPS = (
    ("outer", "fast", 2),
    ("inner", "fast", 2),
    ("cm", "fast", 1),
    ("outer", "slow", 2),
    ("inner", "slow", 2),
    ("cm", "slow", 1),
    ("bias", "", 1),
)

# Start-up bench (benches/startup.sp)
STARTUP_RAMPS_S = {"fast": 100e-9, "slow": 1e-3}
BIAS_TOLERANCE = 0.01
COMMON_MODE_TOLERANCE_V = 5e-3
OPERATING_POINT_TOLERANCE = 0.02

# Start-up from the zero state (benches/startup_zero.sp): each loop and the lines it sets
STARTUP_ZERO_LOOPS = {
    "reference": ("xdut.nbias", "xdut.pbias", "xdut.ndac"),
    "dac_lo": ("xdut.xdaclo.von",),
    "dac_hi": ("xdut.xdachi.von",),
}


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def logic_level(table, path):
    """Half of the digital supply, taken from the record."""
    return float(np.median(column(table, "v(vddd)", path))) / 2


def ac(folder, file_name, midband_hz):
    path = folder / file_name
    table = read_table(path)
    frequency = column(table, "frequency", path)
    zt = column(table, "zt", path)
    return ac_figures(frequency, zt, midband_hz)


def bench_ac_fast(folder):
    midband, bandwidth, peaking = ac(folder, "ac_fast.txt", FAST_MIDBAND_HZ)
    report("zt_kohm", midband / 1e3)
    report("bw_mhz", bandwidth / 1e6)
    report("peaking_db", peaking)


def bench_ac_tia(folder):
    midband, bandwidth, peaking = ac(folder, "ac_tia.txt", FAST_MIDBAND_HZ)
    report("zt_kohm", midband / 1e3)
    report("bw_mhz", bandwidth / 1e6)
    report("peaking_db", peaking)


def bench_ac_slow(folder):
    midband, bandwidth, _ = ac(folder, "ac_slow.txt", SLOW_MIDBAND_HZ)
    report("zt_kohm", midband / 1e3)
    report("bw_mhz", bandwidth / 1e6)


def input_noise(folder, ac_name, noise_name):
    midband, _, _ = ac(folder, ac_name, FAST_MIDBAND_HZ)
    path = folder / noise_name
    table = read_table(path)
    frequency = column(table, "frequency", path)
    density = np.abs(column(table, "onoise_spectrum", path))
    output_rms = integrated_rms(frequency, density, *NOISE_BAND_HZ)
    return output_rms, midband


def bench_noise_fast(folder):
    output_rms, midband = input_noise(folder, "noise_ac.txt", "noise_fast.txt")
    report("out_rms_uv", output_rms * 1e6)
    report("in_rms_na", output_rms / midband * 1e9)


def bench_walk(folder):
    delays = {}
    for peak in WALK_PEAKS_UA:
        path = folder / f"walk_{peak}ua.txt"
        table = read_table(path)
        time = column(table, "time", path)
        output = column(table, "v(tdc_lo)", path)
        rises = crossings(time, output, logic_level(table, path), 1)
        rises = rises[rises > WALK_PULSE_S - 2 * WALK_FWHM_S]
        if len(rises) == 0:
            raise DataError(f"{path}: no leading edge for the {peak} uA pulse")
        delays[peak] = rises[0] - WALK_PULSE_S
        report(f"delay_{peak}ua_ns", delays[peak] * 1e9)
        if peak == max(WALK_PEAKS_UA):
            cm = column(table, "cm", path)
            report("input_cm_rise_mv", (cm.max() - cm[0]) * 1e3)
    report("walk_ns", (max(delays.values()) - min(delays.values())) * 1e9)


def range_changes(time, pin, supply, path):
    """Times of the change to the slow range and of the change back, from the range pin."""
    level = float(np.median(supply)) / 2
    to_slow = crossings(time, pin, level, 1)
    to_fast = crossings(time, pin, level, -1)
    if len(to_slow) != 1 or len(to_fast) != 1 or to_fast[0] < to_slow[0]:
        raise DataError(
            f"{path}: the range pin must change to slow once and back once "
            f"({len(to_slow)} rises, {len(to_fast)} falls)"
        )
    return float(to_slow[0]), float(to_fast[0])


def bench_function(folder):
    path = folder / "function.txt"
    table = read_table(path)
    time = column(table, "time", path)
    level = logic_level(table, path)
    busy = column(table, "v(busy)", path)
    first_pulse = min(pulse["peak_s"] - 2 * pulse["fwhm_s"] for pulse in FUNCTION_PULSES)
    if value_at(time, busy, first_pulse) > level:
        raise DataError(f"{path}: calibration still busy when the first pulse arrives")
    busy_falls = crossings(time, busy, level, -1)
    if len(busy_falls) == 0:
        raise DataError(f"{path}: cal_busy never falls")
    search_end = float(busy_falls[-1])

    # marks inside each pulse window
    marks = 0
    marked = {"lo": set(), "hi": set()}
    for pulse in FUNCTION_PULSES:
        for side in ("lo", "hi"):
            output = column(table, f"v(tdc_{side})", path)
            count, leading, trailing = count_marks(
                time, output, level, pulse["peak_s"], 2 * pulse["fwhm_s"], pulse["after_s"]
            )
            marks += count
            if leading is not None:
                marked[side].add(leading)
                report(f"{pulse['name']}_{side}_lead_ns", (leading - pulse["peak_s"]) * 1e9)
            if trailing is not None:
                marked[side].add(trailing)
                report(f"{pulse['name']}_{side}_trail_ns", (trailing - pulse["peak_s"]) * 1e9)
    report("marks", marks)

    # every other comparator edge after the search
    # A comparator that is still high from the search's last trial when cal_busy falls
    # drops once its threshold code arrives. That first falling edge ends the search and
    # starts no mark, so it is not counted.
    extra = 0
    for side in ("lo", "hi"):
        output = column(table, f"v(tdc_{side})", path)
        after = [when for when in edges(time, output, level) if when > search_end]
        if value_at(time, output, search_end) > level and after:
            progress(f"comparator {side} leaves the search {(after[0] - search_end) * 1e9:.3f} ns after cal_busy falls")
            after = after[1:]
        for when in after:
            if when not in marked[side]:
                extra += 1
                progress(f"extra edge of comparator {side} at {when * 1e9:.3f} ns")
    report("extra_marks", extra)

    # blanking after each range change
    branch = column(table, "branch_a", path)
    to_slow, to_fast = range_changes(time, column(table, "v(range)", path), column(table, "v(vdda)", path), path)
    windows = {pulse["name"]: pulse["peak_s"] - 2 * pulse["fwhm_s"] for pulse in FUNCTION_PULSES}
    closed = max(pulse["peak_s"] + pulse["after_s"] for pulse in FUNCTION_PULSES)
    rest = {name: window_mean(time, branch, start - REST_SPAN_S, start) for name, start in windows.items()}
    if not windows["fast"] < to_slow < windows["slow"] - REST_SPAN_S or to_fast < closed:
        raise DataError(f"{path}: range changes at {to_slow:g} and {to_fast:g} s do not lie between the pulses and after them")
    report("rest_fast_mv", rest["fast"] * 1e3)
    report("rest_slow_mv", rest["slow"] * 1e3)
    for name, change, new_range, stop in (
        ("fast_to_slow", to_slow, "slow", windows["slow"] - REST_SPAN_S),
        ("slow_to_fast", to_fast, "fast", float(time[-1])),
    ):
        after = (time >= change) & (time <= stop)
        swing = branch[after] - rest[new_range]
        report(f"swing_{name}_mv", swing[np.argmax(np.abs(swing))] * 1e3)
        try:
            blank = settled_after(time, branch, rest[new_range], BLANKING_TOLERANCE_V, change, stop)
        except DataError as error:
            raise DataError(f"{path}: branch A after the change {name.replace('_', ' ')}: {error}") from None
        report(f"blank_{name}_ns", blank * 1e9)

    power = column(table, "v(vdda)", path) * column(table, "supply_a", path)
    power = power + column(table, "v(vddd)", path) * column(table, "supply_d", path)
    energy = 0.0
    duration = 0.0
    for pulse in FUNCTION_PULSES:
        start = pulse["peak_s"] - 2 * pulse["fwhm_s"]
        stop = pulse["peak_s"] + pulse["after_s"]
        energy += window_mean(time, power, start, stop) * (stop - start)
        duration += stop - start
    report("supply_mw", energy / duration * 1e3)


def pulse_edges(time, output, level, peaks, before, after, settle):
    """Leading and trailing edge of each pulse, and the count of every other edge.

    Pulses take their edges in order. A pulse's leading edge is the first unused rise
    from peak - before to peak + after, and its trailing edge the first fall after it
    within the same window, so a long mark may end inside the next pulse's window.
    """
    rises = [t for t in crossings(time, output, level, 1) if t >= settle]
    falls = [t for t in crossings(time, output, level, -1) if t >= settle]
    pairs = []
    for peak in peaks:
        start, stop = peak - before, peak + after
        leading = next((t for t in rises if start <= t <= stop), None)
        if leading is None:
            raise DataError(f"no leading edge for the pulse at {peak * 1e9:g} ns")
        trailing = next((t for t in falls if leading < t <= stop), None)
        if trailing is None:
            raise DataError(f"no trailing edge for the pulse at {peak * 1e9:g} ns")
        rises.remove(leading)
        falls.remove(trailing)
        pairs.append((leading, trailing))
    return pairs, len(rises) + len(falls)


def overload_figures(table, path, pulse_set):
    """Input maximum, extra marks and recovery shift (s) of one range's record."""
    time = column(table, "time", path)
    level = logic_level(table, path)
    settled = time >= OVERLOAD_SETTLE_S
    inputs = np.concatenate([column(table, f"v({node})", path)[settled] for node in ("inp", "inn")])
    alone, large, after = pulse_set["peaks_s"]

    extra = 0
    leading = {}
    for side in ("lo", "hi"):
        output = column(table, f"v(tdc_{side})", path)
        try:
            pairs, others = pulse_edges(
                time, output, level, pulse_set["peaks_s"], 2 * pulse_set["fwhm_s"],
                pulse_set["after_s"], OVERLOAD_SETTLE_S,
            )
        except DataError as error:
            raise DataError(f"{path}: {side} comparator: {error}") from None
        extra += others
        leading[side] = [pair[0] for pair in pairs]
    shift = (leading["lo"][2] - after) - (leading["lo"][0] - alone)
    return float(inputs.max()), extra, shift


def bench_overload(folder):
    worst_input = None
    extra_total = 0
    worst_shift = None
    for pulse_set in OVERLOAD_RANGES:
        path = folder / pulse_set["file"]
        name = pulse_set["name"]
        input_max, extra, shift = overload_figures(read_table(path), path, pulse_set)
        report(f"input_max_{name}_v", input_max)
        report(f"extra_marks_{name}", extra)
        report(f"recovery_shift_{name}_ps", shift * 1e12)
        worst_input = input_max if worst_input is None else max(worst_input, input_max)
        extra_total += extra
        worst_shift = abs(shift) if worst_shift is None else max(worst_shift, abs(shift))
    report("input_max_v", worst_input)
    report("extra_marks", extra_total)
    report("recovery_shift_ps", worst_shift * 1e12)


def first_rise(time, output, level, start, stop):
    rises = [t for t in crossings(time, output, level, 1) if start <= t <= stop]
    return rises[0] if rises else None


def recovery_time(shifts):
    """Shortest delay from which every longer delay is timed within the limit.

    shifts maps each delay to its shift in s, or None where the small pulse gave no edge.
    """
    recovered = None
    for delay in sorted(shifts, reverse=True):
        shift = shifts[delay]
        if shift is None or abs(shift) > RECOVERY_LIMIT_S:
            break
        recovered = delay
    if recovered is None:
        raise DataError(f"not recovered at the longest delay, {max(shifts)} ns")
    return recovered


def input_reach(peaks):
    """Largest peak up to which every input stays inside INPUT_RANGE_V.

    peaks maps each peak to (lowest, highest) input voltage.
    """
    low, high = INPUT_RANGE_V
    reach = None
    for peak in sorted(peaks):
        lowest, highest = peaks[peak]
        if lowest < low or highest > high:
            break
        reach = peak
    if reach is None:
        raise DataError(f"inputs leave {low} to {high} V already at {min(peaks)} mA")
    return reach


def bench_recovery(folder):
    fwhm = 300e-12
    shifts = {}
    for delay in RECOVERY_DELAYS_NS:
        path = folder / f"recovery_{delay}.txt"
        table = read_table(path)
        time = column(table, "time", path)
        output = column(table, "v(tdc_lo)", path)
        level = logic_level(table, path)
        alone = first_rise(time, output, level, RECOVERY_ALONE_S - 2 * fwhm, RECOVERY_LARGE_S - 2 * fwhm)
        if alone is None:
            raise DataError(f"{path}: no leading edge for the pulse alone")
        after_at = RECOVERY_LARGE_S + delay * 1e-9
        after = first_rise(time, output, level, after_at - 2 * fwhm, time[-1])
        if after is None:
            progress(f"{delay} ns: no leading edge of its own")
            shifts[delay] = None
            continue
        shifts[delay] = (after - after_at) - (alone - RECOVERY_ALONE_S)
        report(f"shift_{delay}ns_ps", shifts[delay] * 1e12)
    report("recovery_ns", recovery_time(shifts))

    for name, peaks in REACH_PEAKS_MA.items():
        extremes = {}
        for peak in peaks:
            path = folder / f"reach_{name}_{peak}.txt"
            table = read_table(path)
            inputs = np.concatenate([column(table, f"v({node})", path) for node in ("inp", "inn")])
            extremes[peak] = (float(inputs.min()), float(inputs.max()))
            report(f"input_max_{name}_{peak}ma_v", extremes[peak][1])
        report(f"reach_{name}_ma", input_reach(extremes))


def bench_stability(folder):
    margins = []
    for loop, range_name, injected in STABILITY_LOOPS:
        name = f"{loop}_{range_name}" if range_name else loop
        voltage_path = folder / f"stab_{name}_v.txt"
        current_path = folder / f"stab_{name}_i.txt"
        voltage_run = read_table(voltage_path)
        current_run = read_table(current_path)
        frequency = column(voltage_run, "frequency", voltage_path)
        if not np.allclose(frequency, column(current_run, "frequency", current_path)):
            raise DataError(f"{name}: the two injection runs have different frequencies")
        gain = loop_gain(
            column(voltage_run, "drive", voltage_path),
            column(voltage_run, "load", voltage_path),
            column(current_run, "into_drive", current_path),
            injected,
        )
        report(f"{name}_dc_db", float(20 * np.log10(np.abs(gain[0]))))
        peak_db = float(20 * np.log10(np.abs(gain).max()))
        if peak_db < 0:
            # A loop that never reaches unity gain has no crossover to judge.
            report(f"{name}_peak_db", peak_db)
            continue
        margin = phase_margin(frequency, gain)
        report(f"pm_{name}_deg", margin)
        margins.append(margin)
    if not margins:
        raise DataError("no loop reached unity gain")
    report("pm_min_deg", min(margins))


def read_operating_point(path):
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise DataError(f"{path}: unparsed line {line!r}") from None
    return values


def settling_time(time, value, final, tolerance, start):
    """Time after start at which value last lay outside final +- tolerance."""
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    outside = outside[time[outside] >= start]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise DataError("still outside its band at the end of the record")
    return float(time[last + 1] - start)


def bench_startup(folder):
    operating_point = read_operating_point(folder / "startup_op.txt")
    worst = 0.0
    for name, ramp in STARTUP_RAMPS_S.items():
        path = folder / f"startup_{name}.txt"
        table = read_table(path)
        time = column(table, "time", path)
        times = []
        for line in ("nbias", "pbias", "ndac"):
            value = column(table, f"v(xdut.{line})", path)
            final = float(value[-1])
            expected = operating_point.get(f"v(xdut.{line})")
            if expected is None:
                raise DataError(f"no operating point of {line}")
            if abs(final - expected) > OPERATING_POINT_TOLERANCE * abs(expected):
                raise DataError(
                    f"{path}: {line} ends at {final:.4f} V, the operating point is {expected:.4f} V: the bias did not start"
                )
            times.append(settling_time(time, value, final, BIAS_TOLERANCE * abs(final), ramp))
        cm = column(table, "cm", path)
        times.append(settling_time(time, cm, float(cm[-1]), COMMON_MODE_TOLERANCE_V, ramp))
        for side in ("lo", "hi"):
            output = column(table, f"v(tdc_{side})", path)
            supply = column(table, "v(vdda)", path)
            if output[-1] > supply[-1] / 2:
                raise DataError(f"{path}: comparator {side} ends high with no input")
            times.append(settling_time(time, output, 0.0, supply[-1] / 2, ramp))
        settle = max(times)
        report(f"settle_{name}_ramp_us", settle * 1e6)
        worst = max(worst, settle)
    report("settle_us", worst * 1e6)


def bench_startup_zero(folder):
    operating_point = read_operating_point(folder / "startup_zero_op.txt")
    path = folder / "startup_zero.txt"
    table = read_table(path)
    time = column(table, "time", path)

    started = 0
    settled = []
    for loop, lines in STARTUP_ZERO_LOOPS.items():
        reached = True
        times = []
        for line in lines:
            expected = operating_point.get(f"v({line})")
            if expected is None or not np.isfinite(expected):
                raise DataError(f"no operating point of {line}")
            value = column(table, f"v({line})", path)
            final = float(value[-1])
            if abs(final - expected) > OPERATING_POINT_TOLERANCE * abs(expected):
                reached = False
            times.append(settling_time(time, value, final, BIAS_TOLERANCE * abs(final), float(time[0])))
        report(f"{loop}_started", int(reached))
        if reached:
            started += 1
            settled.append(max(times))
            report(f"{loop}_settle_us", max(times) * 1e6)
    report("started", started)
    if started == len(STARTUP_ZERO_LOOPS):
        report("settle_us", max(settled) * 1e6)


def code_from_bits(table, prefix, time, when, level, path):
    """Two's complement code from bit records named v(PREFIX6) to v(PREFIX0)."""
    unsigned = 0
    for bit in range(7):
        value = value_at(time, column(table, f"v({prefix}{bit})", path), when)
        if abs(value - level) < level / 2:
            raise DataError(f"{path}: bit {prefix}{bit} is at {value:.3f} V, neither 0 nor 1")
        unsigned |= (value > level) << bit
    return unsigned - 128 if unsigned & 64 else unsigned


def bench_calibration(folder):
    path = folder / "calibration.txt"
    table = read_table(path)
    time = column(table, "time", path)
    level = float(np.max(column(table, "v(busy)", path))) / 2
    if level < 0.3:
        raise DataError(f"{path}: cal_busy never rose, so no search ran")
    busy = column(table, "v(busy)", path)
    if value_at(time, busy, CALIBRATION_ZERO_S[0]) > level:
        raise DataError(f"{path}: the search had not finished before the ramp")

    errors = []
    offsets = []
    for side, branch in (("lo", "branch_a"), ("hi", "branch_b")):
        signal = column(table, branch, path)
        output = column(table, f"v(tdc_{side})", path)
        code = code_from_bits(table, "clo" if side == "lo" else "chi", time, CALIBRATION_ZERO_S[0], level, path)
        zero = window_mean(time, signal, *CALIBRATION_ZERO_S)
        start, stop = CALIBRATION_RAMP_S
        rises = [t for t in crossings(time, output, level, 1) if start <= t <= stop]
        falls = [t for t in crossings(time, output, level, -1) if start <= t <= stop]
        if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            raise DataError(f"{path}: comparator {side} gave {len(rises)} rising and {len(falls)} falling trips on the ramp")
        trip = (value_at(time, signal, rises[0]) + value_at(time, signal, falls[0])) / 2
        error = (trip - zero) * 1e3 - CALIBRATION_CODES[side] * LSB_MV
        report(f"cal_{side}_code", code)
        report(f"residual_{side}_mv", error)
        errors.append(abs(error))
        offsets.append(code * LSB_MV)
    report("threshold_error_mv", max(errors))
    report("untrimmed_offset_mv", max(offsets, key=abs))


def step_figures(codes, levels_mv):
    """LSB in mV per code by a straight-line fit, and the worst single step."""
    order = np.argsort(codes)
    codes = np.asarray(codes)[order]
    levels = np.asarray(levels_mv)[order]
    lsb = -np.polyfit(codes, levels, 1)[0]
    steps = -np.diff(levels)
    if np.any(steps <= 0):
        raise DataError(f"the threshold does not rise at code {codes[1:][steps <= 0][0]}")
    worst = float(steps[np.argmax(np.abs(steps - lsb))])
    return float(lsb), worst


def bench_dac_step(folder):
    path = folder / "dac_step.txt"
    table = read_table(path)
    time = column(table, "time", path)
    samples = [(n + 1) * DAC_STEP_HOLD_S - DAC_STEP_SETTLE_S for n in range(128)]
    for branch, name, codes in (
        ("branch_a", "a", [n - 64 for n in range(128)]),
        ("branch_b", "b", [63 - n for n in range(128)]),
    ):
        signal = column(table, branch, path)
        levels = [value_at(time, signal, when) * 1e3 for when in samples]
        lsb, worst = step_figures(codes, levels)
        report(f"lsb_{name}_mv", lsb)
        report(f"lsb_{name}_error_pct", (lsb / LSB_MV - 1) * 100)
        report(f"worst_step_{name}_mv", worst)
    saturated = column(table, "v(cal_sat)", path)
    report("cal_sat_max_v", float(saturated.max()))


def bench_cal_on_level(folder):
    path = folder / "cal_on_level.txt"
    table = read_table(path)
    time = column(table, "time", path)
    busy = column(table, "v(busy)", path)
    level = float(np.max(busy)) / 2
    ends = crossings(time, busy, level, -1)
    if len(ends) != 1:
        raise DataError(f"{path}: the search did not run once to its end")
    # the last trial: its 16 votes end where cal_busy falls
    last = (time > ends[0] - 16 * 5e-9) & (time < ends[0])
    report("last_trial_high_share", float(np.mean(column(table, "v(mark_lo)", path)[last] > level)))
    report("last_trial_branch_a_mv", float(np.mean(column(table, "branch_a", path)[last])) * 1e3)
    for prefix in ("clo", "chi"):
        report(f"{prefix}_code", code_from_bits(table, prefix, time, time[-1], level, path))
    report("unknown_bits", 0)


def sweep_scale(table, path):
    """The swept current of a DC record."""
    for name in ("i-sweep", "ioffset"):
        if name in table:
            return table[name]
    raise DataError(f"{path}: no sweep scale (has {', '.join(table)})")


def trip_level(current, signal, output, level, path):
    """Signal at the one point where a comparator output crosses level in a DC sweep."""
    rises = crossings(current, output, level, 1)
    falls = crossings(current, output, level, -1)
    if len(rises) + len(falls) != 1:
        raise DataError(f"{path}: {len(rises)} rising and {len(falls)} falling trips, expected one")
    where = rises[0] if len(rises) else falls[0]
    return value_at(current, signal, where)


def gain_near_zero(current, x, y):
    """Slope of y against x over the points of a sweep near zero input current."""
    inside = np.abs(current) <= OFFSET_GAIN_SPAN_A
    if np.count_nonzero(inside) < 3:
        raise DataError("fewer than three sweep points near zero input")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def bench_offset(folder):
    path = folder / "offset_coarse.txt"
    table = read_table(path)
    current = sweep_scale(table, path)
    if current[0] > 0 or current[-1] < 0:
        raise DataError(f"{path}: the sweep does not pass through zero input")
    tia = column(table, "tia", path)
    mid = column(table, "mid", path)

    # zero-input levels and small-signal gains around them
    tia_zero = float(np.interp(0.0, current, tia))
    mid_zero = float(np.interp(0.0, current, mid))
    first_gain = gain_near_zero(current, tia, mid)
    report("tia_out_mv", tia_zero * 1e3)
    report("stage_one_gain", first_gain)

    for side, branch in (("lo", "branch_a"), ("hi", "branch_b")):
        signal = column(table, branch, path)
        zero = float(np.interp(0.0, current, signal))
        second_gain = gain_near_zero(current, mid, signal)

        # trip point from the fine sweep
        fine_path = folder / f"offset_{side}.txt"
        fine = read_table(fine_path)
        trip = trip_level(
            sweep_scale(fine, fine_path),
            column(fine, branch, fine_path),
            column(fine, f"v(mark_{side})", fine_path),
            logic_level(fine, fine_path),
            fine_path,
        )

        # The offset carries the sign of the calibration code that nulls it.
        tia_part = second_gain * first_gain * tia_zero
        stage_one_part = second_gain * (mid_zero - first_gain * tia_zero)
        branch_part = zero - second_gain * mid_zero
        report(f"post_gain_{side}", second_gain * first_gain)
        report(f"offset_{side}_mv", (zero - trip) * 1e3)
        report(f"tia_{side}_mv", tia_part * 1e3)
        report(f"stage_one_{side}_mv", stage_one_part * 1e3)
        report(f"branch_{side}_mv", branch_part * 1e3)
        report(f"comparator_{side}_mv", -trip * 1e3)


def bench_jitter(folder):
    output_rms, midband = input_noise(folder, "jitter_ac.txt", "jitter_noise.txt")
    path = folder / "jitter_pulse.txt"
    table = read_table(path)
    time = column(table, "time", path)
    signal = column(table, "branch_a", path)
    baseline = float(signal[0])
    pulse = signal - baseline
    top = int(np.argmax(pulse))
    height = float(pulse[top])
    if height <= 0:
        raise DataError(f"{path}: no positive pulse")
    rises = crossings(time[: top + 1], pulse[: top + 1], height / 2, 1)
    if len(rises) == 0:
        raise DataError(f"{path}: no half-height crossing before the peak")
    slope = float(np.interp(rises[-1], time[1:-1], np.gradient(pulse, time)[1:-1]))
    # At a fixed SNR the timing jitter of a linear channel depends only on
    # the pulse shape: sigma_t = (height / SNR) / slope.
    report("snr10_input_na", 10 * output_rms / midband * 1e9)
    report("sigma_ps", height / 10 / slope * 1e12)


def bench_walk_compensated(folder):
    # measure.walk imports this module, so it is loaded only when its bench runs
    from .walk import bench_walk_compensated as compensated

    compensated(folder)


BENCHES = {
    "ac_fast": bench_ac_fast,
    "ac_tia": bench_ac_tia,
    "ac_slow": bench_ac_slow,
    "noise_fast": bench_noise_fast,
    "stability": bench_stability,
    "walk": bench_walk,
    "function": bench_function,
    "startup": bench_startup,
    "startup_zero": bench_startup_zero,
    "calibration": bench_calibration,
    "jitter": bench_jitter,
    "overload": bench_overload,
    "recovery": bench_recovery,
    "dac_step": bench_dac_step,
    "cal_on_level": bench_cal_on_level,
    "offset": bench_offset,
    "walk_compensated": bench_walk_compensated,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure BENCH  (one of {', '.join(BENCHES)})", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    progress(f"measuring {argv[0]} in {folder}")
    try:
        BENCHES[argv[0]](folder)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
