# Calibration record tests on synthetic searches
import json

import numpy as np
import pytest

from measure import model_record as record
from measure.data import DataError

STEP = 1.5e-3


def noiseless(offset, step=STEP, comparator_offset=0.0):
    noise = np.zeros(record.SLOT_CYCLES)
    return {side: record.static_margins(offset, noise, step, comparator_offset) for side in record.SIDES}


def test_boundary_codes():
    codes = record.boundary_codes((6, 5))
    assert codes == [-32, 0, 32]
    assert len(record.boundary_codes()) == 31


def test_longest_search_fits_the_benches_clock():
    assert record.LONGEST_SEARCH_CYCLES == 364


@pytest.mark.parametrize("offset_mv, code", [(10.0, 6), (-10.0, -7), (40.5, 26), (-95.0, -64), (95.0, 63)])
def test_search_rounds_offset(offset_mv, code):
    print(f"searching a noiseless offset of {offset_mv} mV")
    codes, edge = record.search(noiseless(offset_mv * 1e-3))
    assert codes == {"lo": code, "hi": code}
    # five coarse trials decided on a lead of 8, two quick trials of 16
    assert edge - record.START_EDGE == 5 * 12 + 2 * 20


def test_search_sides_are_independent():
    noise = np.zeros(record.SLOT_CYCLES)
    margins = {
        "lo": record.static_margins(20e-3, noise, STEP, 0.0),
        "hi": record.static_margins(-20e-3, noise, STEP, 0.0),
    }
    codes, _ = record.search(margins)
    assert codes == {"lo": 13, "hi": -14}


def test_search_error_within_half_step():
    for offset in np.linspace(-0.09, 0.09, 37):
        codes, _ = record.search(noiseless(offset, STEP, 0.4e-3))
        error = record.threshold_errors(codes["lo"], offset, STEP, 0.4e-3)
        assert abs(error) <= STEP / 2 + 1e-12


def test_noisy_search_ends_within_longest():
    print("searches with 3 mV rms of noise end within 364 cycles")
    rng = np.random.default_rng(3)
    errors = []
    for offset in rng.uniform(-0.06, 0.06, 200):
        noise = rng.normal(0, 3e-3, record.SLOT_CYCLES)
        margins = {side: record.static_margins(offset, noise, STEP, 0.0) for side in record.SIDES}
        codes, edge = record.search(margins)
        assert codes is not None
        assert edge - record.START_EDGE <= record.LONGEST_SEARCH_CYCLES
        errors.append(record.threshold_errors(codes["lo"], offset, STEP, 0.0))
    sigma = np.std(errors) * 1e3
    print(f"sigma {sigma:.3f} mV")
    # rounding alone gives 0.43 mV, rounding and 0.33 mV of decision noise 0.55 mV
    assert 0.4 < sigma < 0.6


@pytest.mark.parametrize("first, last, code", [
    ((True, False, 70), (False, 60), 0b0100110),
    ((True, False, 120), (False, 110), 0b0101000),
    ((False, False, 40), (False, 50), 0b0100000),
    ((False, False, 10), (True, 0), 0b0011111),
])
def test_final_code_from_both_counts(first, last, code):
    kept = 0b0100110 if first[0] else 0b0100001
    assert record.final_code(kept, *first, *last) == code


def test_final_code_of_agreeing_trials_is_the_trial():
    assert record.final_code(0b0100111, True, True, 128, True, 128) == 0b0100111
    assert record.final_code(0b0000000, False, True, 0, True, 0) == 0


def test_final_code_kept_in_span():
    assert record.final_code(0b1111110, True, False, 128, False, 120) == 127
    assert record.final_code(0b0000001, False, False, 0, False, 10) == 0


@pytest.mark.parametrize("threshold, shift_mv", [(0, 0.0), (27, -27 * 1.5 * 0.0129), (40, -40 * 1.5 * 0.0129)])
def test_threshold_error_with_threshold_code(threshold, shift_mv):
    print("a short step adds its error times the threshold code")
    step = 1.5e-3 * (1 - 0.0129)
    offset = 10e-3
    error = record.threshold_errors(6, offset, step, 0.0, threshold)
    plain = step * (6 + 0.75) - offset
    assert (error - plain) * 1e3 == pytest.approx(shift_mv)


def test_threshold_error_kept_in_span():
    print("a code beyond the span is clamped, as the adder does")
    error = record.threshold_errors(50, 0.0, 1.5e-3, 0.0, 40)
    assert error == pytest.approx(1.5e-3 * (63 + 0.75) - 40 * 1.5e-3)


@pytest.mark.parametrize("first, second", [(0.5e-3, -2.0e-3), (-2.0e-3, 0.5e-3)])
def test_record_statistics(first, second):
    errors = np.array([first, second, 0.0, 0.0])
    statistics = record.record_statistics(errors)
    assert statistics["worst_mv"] == pytest.approx(-2.0)
    assert statistics["mean_mv"] == pytest.approx(-0.375)
    sigma = np.std(errors * 1e3, ddof=1)
    assert statistics["three_sigma_mv"] == pytest.approx(0.375 + 3 * sigma)


def test_record_statistics_of_known_spread():
    rng = np.random.default_rng(5)
    statistics = record.record_statistics(rng.normal(0.2e-3, 0.5e-3, 20000))
    assert statistics["sigma_mv"] == pytest.approx(0.5, rel=0.03)
    assert statistics["three_sigma_mv"] == pytest.approx(1.7, rel=0.03)


def test_record_statistics_bad_input_fails():
    with pytest.raises(DataError):
        record.record_statistics([1e-3])
    with pytest.raises(DataError):
        record.record_statistics([1e-3, float("nan")])


@pytest.mark.parametrize("low, high, worse", [(1.9, 2.3, "hi"), (2.3, 1.9, "lo")])
def test_worse_side_in_either_order(low, high, worse):
    statistics = {"lo": {"three_sigma_mv": low}, "hi": {"three_sigma_mv": high}}
    assert record.worse_side(statistics) == worse


def test_worse_side_missing_comparator_fails():
    with pytest.raises(DataError):
        record.worse_side({"lo": {"three_sigma_mv": 1.0}})


def write_codes(path, codes, busy_last=0.0, half_bit=False):
    names = ["time", "busy"] + [f"clo{bit}" for bit in range(7)] + [f"chi{bit}" for bit in range(7)]
    rows = []
    for slot in range(len(codes) + 1):
        code = codes[slot - 1] if slot else 0
        unsigned = code + 128 if code < 0 else code
        bits = [((unsigned >> bit) & 1) * 1.2 for bit in range(7)]
        if half_bit and slot == len(codes):
            bits[3] = 0.6
        busy = busy_last if slot == len(codes) else 0.0
        rows.append([slot * record.SLOT_S, busy] + bits + bits)
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_codes_from_record(tmp_path):
    path = tmp_path / "record_codes.txt"
    write_codes(path, [5, -17, 63])
    codes = record.codes_from_record(path, 3, 1.2)
    assert list(codes["lo"]) == [5, -17, 63]
    assert list(codes["hi"]) == [5, -17, 63]


def test_codes_still_busy_fails(tmp_path):
    path = tmp_path / "record_codes.txt"
    write_codes(path, [5, -17], busy_last=1.2)
    with pytest.raises(DataError, match="still busy"):
        record.codes_from_record(path, 2, 1.2)


def test_codes_unknown_bit_fails(tmp_path):
    path = tmp_path / "record_codes.txt"
    write_codes(path, [5, -17], half_bit=True)
    with pytest.raises(DataError, match="bit"):
        record.codes_from_record(path, 2, 1.2)


def test_codes_short_record_fails(tmp_path):
    path = tmp_path / "record_codes.txt"
    write_codes(path, [5])
    with pytest.raises(DataError):
        record.codes_from_record(path, 3, 1.2)


def test_untrimmed_offsets(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text(
        "# Mismatch record\n\n## Untrimmed offset\n\n"
        "| Corner | Comparator | Samples (seeds) | Mean (mV) | Sigma (mV) | Worst (mV) | Worst at sample |\n"
        "|---|---|---|---|---|---|---|\n"
        "| tt | low | 100 (10001 to 10100) | -1.16 | 9.50 | -22.59 | 10053 |\n"
        "| tt | high | 100 (10001 to 10100) | -1.86 | 9.82 | -27.94 | 10001 |\n\n"
        "## Share of each block\n\n"
        "| tt | low | 5.59, 35% | 5.60, 35% | 5.08, 29% | 3.19, 11% | 7.69 |\n"
    )
    sigmas = record.untrimmed_offsets(path)
    assert sigmas == {("tt", "low"): (9.50, "100"), ("tt", "high"): (9.82, "100")}


def test_untrimmed_offsets_garbled_fails(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text("## Untrimmed offset\n\n| tt | low | 100 | -1.16 | n/a | -22.59 | 10053 |\n")
    with pytest.raises(DataError, match="unparsed"):
        record.untrimmed_offsets(path)


def test_untrimmed_offsets_missing_fails(tmp_path):
    with pytest.raises(DataError):
        record.untrimmed_offsets(tmp_path / "absent.md")


def parameters_file(tmp_path, corner, parameters):
    folder = tmp_path / f"fit_{corner}" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(json.dumps(parameters))


GOOD = {"postamp": {"rload": 1200.0}, "dac": {"lsb": 6.2e-7, "vddd": 1.08},
        "comparator": {"voffset": -7e-4, "fpole": 280e6}, "preamp": {"fpole": 1.2e9},
        "tia": {"vdd": 1.08}, "noise": {"branch_rms": 2.96e-3}}


def test_corner_inputs_take_the_jig_step(tmp_path):
    print("ss_cold takes the ss_hot step of -1.29%")
    parameters_file(tmp_path, "ss_cold", GOOD)
    parameters, step, comparator_offset, vddd, noise = record.corner_inputs(tmp_path, "ss_cold")
    assert step == pytest.approx(1.5e-3 * (1 - 0.0129))
    assert 2 * parameters["postamp"]["rload"] * parameters["dac"]["lsb"] == pytest.approx(step)
    assert parameters["comparator"]["fpole"] == 1.2e9
    assert (comparator_offset, vddd, noise) == (-7e-4, 1.08, 2.96e-3)


def test_corner_inputs_missing_fails(tmp_path):
    with pytest.raises(DataError, match="no model parameters"):
        record.corner_inputs(tmp_path, "tt")


def test_corner_inputs_without_noise_fails(tmp_path):
    parameters_file(tmp_path, "tt", {key: value for key, value in GOOD.items() if key != "noise"})
    with pytest.raises(DataError, match="MODEL_NOISE"):
        record.corner_inputs(tmp_path, "tt")


def test_corner_inputs_unknown_corner_fails(tmp_path):
    parameters_file(tmp_path, "nokit_corner", GOOD)
    with pytest.raises(DataError, match="no DAC step error"):
        record.corner_inputs(tmp_path, "nokit_corner")


def test_in_span_at_threshold_codes():
    print("code 40 leaves the span above a calibration code of 23")
    assert list(record.in_span([23, 24, -64], 40)) == [True, False, True]
    assert list(record.in_span([-92, -91, 36], 27)) == [False, True, True]
