# Waveform and spectrum measurement tests
import numpy as np
import pytest

from measure.data import DataError
from measure.signals import (
    ac_figures,
    count_marks,
    crossings,
    edges,
    integrated_rms,
    loop_gain,
    phase_margin,
    settled_after,
    window_mean,
)


def test_crossings_keep_direction():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    rises = crossings(time, value, 0.6, 1)
    falls = crossings(time, value, 0.6, -1)
    assert rises == pytest.approx([2e-9], abs=20e-12)
    assert falls == pytest.approx([6e-9], abs=20e-12)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0])
    value = np.array([0.0, 4.0])
    assert crossings(time, value, 1.0, 1) == pytest.approx([0.25])


def test_single_pole_bandwidth_and_midband():
    frequency = np.logspace(6, 10, 400)
    response = 26e3 / (1 + 1j * frequency / 350e6)
    midband, bandwidth, peaking = ac_figures(frequency, response, 10e6)
    assert midband == pytest.approx(26e3, rel=0.002)
    assert bandwidth == pytest.approx(350e6, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_second_order_peaking():
    frequency = np.logspace(6, 10, 2000)
    f0 = 300e6
    q = 1.0
    s = 1j * frequency / f0
    response = 1 / (1 + s / q + s**2)
    midband, bandwidth, peaking = ac_figures(frequency, response, 1e6)
    expected_peak = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q**2)))
    assert peaking == pytest.approx(expected_peak, abs=0.02)
    # -3 dB point of this response: 1.272 f0
    assert bandwidth == pytest.approx(1.272 * f0, rel=0.01)


def test_bandwidth_outside_sweep_fails():
    frequency = np.logspace(6, 8, 100)
    with pytest.raises(DataError, match="never falls"):
        ac_figures(frequency, 1 / (1 + 1j * frequency / 1e9), 1e6)


def test_white_noise_rms():
    frequency = np.logspace(4, 9, 501)
    density = np.full_like(frequency, 10e-9)
    rms = integrated_rms(frequency, density, 1e4, 1e9)
    assert rms == pytest.approx(10e-9 * np.sqrt(1e9 - 1e4), rel=1e-3)


def test_noise_band_not_covered_fails():
    frequency = np.logspace(5, 9, 101)
    with pytest.raises(DataError, match="does not span"):
        integrated_rms(frequency, np.ones_like(frequency), 1e4, 1e9)


def test_loop_gain_of_a_loaded_inverting_stage():
    # gain -A into x through Rout, probe x to y, Rin from y to ground
    gain = 50.0
    ratio = 0.25
    v_drive = (gain + ratio) / (1 + gain + ratio)
    v_load = v_drive - 1
    i_load = ratio / (gain + 1 + ratio)
    assert loop_gain(v_drive, v_load, 1 - i_load, 1) == pytest.approx(gain / (1 + ratio))
    # the same loop measured differentially with odd injection
    assert loop_gain(2 * v_drive, 2 * v_load, 2 * (1 - i_load), 2) == pytest.approx(gain / (1 + ratio))


def two_pole_loop(frequency, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def test_phase_margin_two_poles():
    frequency = np.logspace(3, 11, 4000)
    gain = two_pole_loop(frequency, 1000.0, 1e5, 100e6)
    # crossover where |T| = 1; phase margin = 180 - atan(fc/p1) - atan(fc/p2)
    magnitude = np.abs(gain)
    crossover = np.interp(0, -np.log(magnitude), frequency)
    expected = 180 - np.degrees(np.arctan(crossover / 1e5) + np.arctan(crossover / 100e6))
    assert phase_margin(frequency, gain) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 60


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 100)
    with pytest.raises(DataError, match="not negative feedback"):
        phase_margin(frequency, -two_pole_loop(frequency, 100.0, 1e5, 1e8))


def test_window_mean():
    time = np.linspace(0, 1, 101)
    assert window_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)


def pulse_output(leading, trailing):
    time = np.linspace(0, 60e-9, 60001)
    return time, np.where((time > leading) & (time < trailing), 1.2, 0.0)


def test_slow_leading_edge_before_peak_counts():
    peak = 30e-9
    time, output = pulse_output(peak - 1.5e-9, peak + 4e-9)
    marks, leading, trailing = count_marks(time, output, 0.6, peak, 6e-9, 30e-9)
    assert marks == 2
    assert leading == pytest.approx(peak - 1.5e-9, abs=2e-12)
    assert trailing == pytest.approx(peak + 4e-9, abs=2e-12)


def test_leading_edge_too_early_is_rejected():
    peak = 30e-9
    time, output = pulse_output(peak - 7e-9, peak + 4e-9)
    marks, leading, trailing = count_marks(time, output, 0.6, peak, 6e-9, 30e-9)
    assert marks == 0


def test_missing_trailing_edge_counts_one():
    peak = 30e-9
    time, output = pulse_output(peak + 1e-9, 80e-9)
    marks, leading, trailing = count_marks(time, output, 0.6, peak, 0.6e-9, 10e-9)
    assert marks == 1
    assert trailing is None


def test_edges_of_both_directions_in_order():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(((time > 2e-9) & (time < 3e-9)) | (time > 7e-9), 1.2, 0.0)
    assert edges(time, value, 0.6) == pytest.approx([2e-9, 3e-9, 7e-9], abs=20e-12)


@pytest.mark.parametrize("height", [0.1, -0.1])
def test_settling_of_either_sign(height):
    time = np.linspace(0, 50e-9, 50001)
    value = 0.3 + height * np.exp(-np.clip(time - 10e-9, 0, None) / 2e-9) * (time >= 10e-9)
    # 100 mV decays to 5 mV after 2 ns ln 20
    settle = settled_after(time, value, 0.3, 5e-3, 10e-9, 50e-9)
    assert settle == pytest.approx(2e-9 * np.log(20), abs=5e-12)


def test_settling_at_the_end_fails():
    time = np.linspace(0, 50e-9, 501)
    value = 0.3 + 0.1 * (time > 10e-9)
    with pytest.raises(DataError, match="from rest"):
        settled_after(time, value, 0.3, 5e-3, 10e-9, 50e-9)


def test_settling_span_outside_record_fails():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(DataError, match="outside"):
        settled_after(time, np.zeros_like(time), 0.0, 5e-3, 10e-9, 60e-9)
