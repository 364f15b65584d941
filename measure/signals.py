# Waveform and spectrum measurements
import numpy as np

from .data import DataError


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 (rising) or -1 (falling)")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if direction == 1:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, value, when):
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise DataError(f"time {when:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise DataError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def ac_figures(frequency, response, midband_hz):
    """Midband magnitude, -3 dB frequency above midband and peaking in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if not frequency[0] <= midband_hz <= frequency[-1]:
        raise DataError(f"midband {midband_hz:g} Hz lies outside the sweep")
    midband = float(np.exp(np.interp(np.log(midband_hz), np.log(frequency), np.log(magnitude))))
    if midband <= 0:
        raise DataError("zero response at midband")
    above = frequency >= midband_hz
    band_f = frequency[above]
    band_m = magnitude[above]
    low = np.nonzero(band_m < midband / np.sqrt(2))[0]
    if len(low) == 0:
        raise DataError("the response never falls 3 dB below midband within the sweep")
    first = low[0]
    if first == 0:
        raise DataError("the response is already 3 dB down at midband")
    # interpolate in log frequency and dB
    target = 20 * np.log10(midband / np.sqrt(2))
    db_before = 20 * np.log10(band_m[first - 1])
    db_after = 20 * np.log10(band_m[first])
    share = (db_before - target) / (db_before - db_after)
    log_f = np.log10(band_f[first - 1]) + share * (np.log10(band_f[first]) - np.log10(band_f[first - 1]))
    bandwidth = 10 ** log_f
    peaking = max(0.0, 20 * np.log10(band_m[: first + 1].max() / midband))
    return midband, float(bandwidth), float(peaking)


def integrated_rms(frequency, density, low_hz, high_hz):
    """RMS of a noise density (unit per root hertz) from low_hz to high_hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low_hz * 1.0001 or frequency[-1] < high_hz * 0.9999:
        raise DataError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low_hz:g} to {high_hz:g} Hz")
    if np.any(density < 0):
        raise DataError("negative noise density")
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def loop_gain(v_drive, v_load, i_drive, injected):
    """Loop gain from a voltage and a current injection at one break point.

    The break point holds a series probe source between the side that
    drives the loop (the amplifier output) and the side it loads. With the
    probe driven, v_drive and v_load are the voltages on the two sides. With
    a current injected at the break point, i_drive is the part of it that
    flows into the driving side. Middlebrook's double-injection result
    combines the two ratios. For a differential loop, pass odd-mode
    differences and an injected current of 2.
    """
    v_drive = np.asarray(v_drive, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_drive = np.asarray(i_drive, dtype=complex)
    i_load = injected - i_drive
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise DataError("degenerate injection data")
    voltage_ratio = -v_drive / v_load
    current_ratio = i_drive / i_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a negative-feedback loop gain T (T > 0 at low frequency)."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain[0].real <= 0:
        raise DataError(f"loop gain at {frequency[0]:g} Hz is {loop_gain[0]:.3g}: not negative feedback")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] < 1:
        raise DataError("loop gain below unity over the whole sweep")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise DataError("loop gain never falls to unity within the sweep")
    first = below[0]
    log_m = np.log10(magnitude[first - 1 : first + 1])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossing_phase = phase[first - 1] + share * (phase[first] - phase[first - 1])
    return float(180.0 + crossing_phase)


def count_marks(time, value, level, peak_time, before, after):
    """Leading and trailing edges of one comparator output around one pulse.

    A leading edge counts when it lies between peak_time - before and
    peak_time + after, and its trailing edge counts when it follows that
    leading edge within the same window. Returns (marks, leading, trailing).
    """
    start = peak_time - before
    stop = peak_time + after
    rises = [t for t in crossings(time, value, level, 1) if start <= t <= stop]
    if not rises:
        return 0, None, None
    leading = rises[0]
    falls = [t for t in crossings(time, value, level, -1) if leading < t <= stop]
    if not falls:
        return 1, leading, None
    return 2, leading, falls[0]


def edges(time, value, level):
    """Every crossing of level in either direction, in time order."""
    both = np.concatenate((crossings(time, value, level, 1), crossings(time, value, level, -1)))
    return np.sort(both)


def settled_after(time, value, rest, tolerance, start, stop):
    """Time from start until value stays within rest +- tolerance up to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise DataError(f"span {start:g} to {stop:g} s lies outside the record")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    outside = inside[np.abs(value[inside] - rest) > tolerance]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == inside[-1]:
        raise DataError(f"still {value[last] - rest:+.4g} from rest at {time[last]:g} s")
    # interpolate to the return into the band
    edge = rest + np.sign(value[last] - rest) * tolerance
    share = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)
