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
    integrated_rms,
    loop_gain,
    phase_margin,
    value_at,
    window_mean,
)

LSB_MV = 1.5
FAST_MIDBAND_HZ = 10e6
SLOW_MIDBAND_HZ = 1e6
NOISE_BAND_HZ = (1e4, 1e9)
WALK_PEAKS_UA = (20, 50, 100, 250)
WALK_PULSE_S = 10e-9

# Pulse and window times of the function bench (benches/function.sp)
FUNCTION_PULSES = (
    {"name": "fast", "peak_s": 2.00e-6, "fwhm_s": 300e-12, "after_s": 10e-9},
    {"name": "slow", "peak_s": 2.25e-6, "fwhm_s": 3e-9, "after_s": 30e-9},
)

# Calibration bench (benches/calibration.sp)
CALIBRATION_CODES = {"lo": 27, "hi": 40}
CALIBRATION_ZERO_S = (1.94e-6, 1.99e-6)
CALIBRATION_RAMP_S = (2.01e-6, 2.66e-6)

# Offset bench (benches/offset.sp): gains are fitted within this input current of zero
OFFSET_GAIN_SPAN_A = 0.8e-6

# DAC step sweep (benches/dac_step.sp)
DAC_STEP_HOLD_S = 40e-9
DAC_STEP_SETTLE_S = 2e-9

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
        rises = rises[rises > WALK_PULSE_S - 2e-9]
        if len(rises) == 0:
            raise DataError(f"{path}: no leading edge for the {peak} uA pulse")
        delays[peak] = rises[0] - WALK_PULSE_S
        report(f"delay_{peak}ua_ns", delays[peak] * 1e9)
        if peak == max(WALK_PEAKS_UA):
            cm = column(table, "cm", path)
            report("input_cm_rise_mv", (cm.max() - cm[0]) * 1e3)
    report("walk_ns", (max(delays.values()) - min(delays.values())) * 1e9)


def bench_function(folder):
    path = folder / "function.txt"
    table = read_table(path)
    time = column(table, "time", path)
    level = logic_level(table, path)
    busy = column(table, "v(busy)", path)
    first_pulse = min(pulse["peak_s"] - 2 * pulse["fwhm_s"] for pulse in FUNCTION_PULSES)
    if value_at(time, busy, first_pulse) > level:
        raise DataError(f"{path}: calibration still busy when the first pulse arrives")

    marks = 0
    for pulse in FUNCTION_PULSES:
        for side in ("lo", "hi"):
            output = column(table, f"v(tdc_{side})", path)
            count, leading, trailing = count_marks(
                time, output, level, pulse["peak_s"], 2 * pulse["fwhm_s"], pulse["after_s"]
            )
            marks += count
            if leading is not None:
                report(f"{pulse['name']}_{side}_lead_ns", (leading - pulse["peak_s"]) * 1e9)
            if trailing is not None:
                report(f"{pulse['name']}_{side}_trail_ns", (trailing - pulse["peak_s"]) * 1e9)
    report("marks", marks)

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
    "dac_step": bench_dac_step,
    "cal_on_level": bench_cal_on_level,
    "offset": bench_offset,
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
