# Model fit and record tests on synthetic data
import numpy as np
import pytest

from measure import model
from measure.data import DataError

FREQUENCY = np.logspace(6, 10, 81)


def test_second_order_refit():
    print("refitting a known second-order transimpedance")
    response = model.second_order(FREQUENCY, 30e3, 400e6, 0.9)
    fit = model.fit_second_order(FREQUENCY, response)
    assert fit["zt"] == pytest.approx(30e3, rel=0.01)
    assert fit["f0"] == pytest.approx(400e6, rel=0.02)
    assert fit["q"] == pytest.approx(0.9, rel=0.02)


def test_two_poles_refit_lower_first():
    print("refitting a known gain with two poles")
    response = model.two_poles(FREQUENCY, 4.7, 1.5e9, 500e6)
    fit = model.fit_two_poles(FREQUENCY, response)
    assert fit["gain"] == pytest.approx(4.7, rel=0.01)
    assert fit["f1"] == pytest.approx(500e6, rel=0.03)
    assert fit["f2"] == pytest.approx(1.5e9, rel=0.03)


def test_one_pole_refit():
    response = model.one_pole(FREQUENCY, 3.7, 1.2e9)
    fit = model.fit_one_pole(FREQUENCY, response)
    assert fit["gain"] == pytest.approx(3.7, rel=0.01)
    assert fit["f1"] == pytest.approx(1.2e9, rel=0.02)


def test_flat_response_fails():
    with pytest.raises(DataError):
        model.fit_two_poles(FREQUENCY, np.full(FREQUENCY.shape, 4.7 + 0j))


def test_response_starting_at_its_pole_fails():
    response = model.one_pole(FREQUENCY, 3.7, 3e6)
    with pytest.raises(DataError, match="within a decade"):
        model.fit_one_pole(FREQUENCY, response)


@pytest.mark.parametrize("sign", [1, -1])
def test_limiter_refit(sign):
    print(f"refitting an output limit, slope sign {sign}")
    current = np.linspace(-200e-6, 200e-6, 41)
    output = 0.6 * np.tanh(sign * 7e3 * (current - 5e-6) / 0.6) + 0.01
    fit = model.fit_limiter(current, output)
    assert fit["limit"] == pytest.approx(0.6, rel=0.02)
    assert fit["slope"] == pytest.approx(sign * 7e3, rel=0.03)
    assert fit["x0"] == pytest.approx(5e-6, abs=0.5e-6)


@pytest.mark.parametrize("offset", [1.2e-3, -0.8e-3])
def test_comparator_refit(offset):
    print(f"refitting a comparator with {offset * 1e3:+.1f} mV offset")
    swing = 0.6
    differential = np.arange(-5e-3, 5e-3 + 1e-9, 0.02e-3)
    output = swing * (1 + np.tanh(12e3 * (differential - offset) / swing))
    fit = model.fit_comparator(differential, output, swing)
    assert fit["gain"] == pytest.approx(12e3, rel=0.05)
    assert fit["offset"] == pytest.approx(offset, abs=0.01e-3)


def test_comparator_that_never_trips_fails():
    differential = np.linspace(-5e-3, 5e-3, 51)
    with pytest.raises(DataError, match="does not cross"):
        model.fit_comparator(differential, np.full(differential.shape, 1.2), 0.6)


@pytest.mark.parametrize(
    "model_zt, transistor_zt, worst",
    [
        ({"fast": 33.0, "slow": 94.0}, {"fast": 30.0, "slow": 100.0}, 10.0),
        ({"fast": 30.6, "slow": 88.0}, {"fast": 30.0, "slow": 100.0}, 12.0),
    ],
)
def test_zt_error_takes_worse_range(model_zt, transistor_zt, worst):
    value, errors = model.zt_error_pct(model_zt, transistor_zt)
    assert value == pytest.approx(worst)
    assert set(errors) == {"fast", "slow"}


def test_zt_error_missing_range_fails():
    with pytest.raises(DataError, match="slow"):
        model.zt_error_pct({"fast": 30.0}, {"fast": 30.0, "slow": 90.0})


def test_zt_error_zero_reference_fails():
    with pytest.raises(DataError):
        model.zt_error_pct({"fast": 30.0}, {"fast": 0.0})


def test_midband_read_at_ten_megahertz():
    response = model.second_order(FREQUENCY, 20e3, 100e6, 0.5)
    assert model.midband(FREQUENCY, response) == pytest.approx(abs(model.second_order(10e6, 20e3, 100e6, 0.5)), rel=1e-3)


def test_echoed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\ntia_cm = 0.720137\nbranch_cm = 0.88\n")
    assert model.echoed(log, ["tia_cm", "branch_cm"]) == {"tia_cm": 0.720137, "branch_cm": 0.88}


def test_echoed_missing_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("branch_rout = \n")
    with pytest.raises(DataError):
        model.echoed(log, ["branch_rout"])


def test_echoed_missing_log_fails(tmp_path):
    with pytest.raises(DataError, match="no such log"):
        model.echoed(tmp_path / "absent.log", ["tia_cm"])


def test_compose_places_parameters_before_control(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    text = model.compose(deck, ["/h.spice", "/n.spice"], {"range_start": 1})
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert lines[lines.index(".control") - 1] == ".param range_start=1"


def test_compose_without_control_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nR1 a 0 1k\n.end\n")
    with pytest.raises(DataError, match="no .control"):
        model.compose(deck, [], {"x": 1})


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# Record

def test_boundary_codes():
    codes = model.boundary_codes((6, 5))
    assert codes == [-32, 0, 32]
    assert len(model.boundary_codes()) == 31


def noiseless(offset, step=1.5e-3, comparator_offset=0.0):
    noise = np.zeros(model.SLOT_CYCLES)
    return {side: model.static_margins(offset, noise, step, comparator_offset) for side in model.SIDES}


@pytest.mark.parametrize("offset_mv, code", [(10.0, 6), (-10.0, -7), (40.5, 26), (-95.0, -64), (95.0, 63)])
def test_search_rounds_offset(offset_mv, code):
    print(f"searching a noiseless offset of {offset_mv} mV")
    codes, edge = model.search(noiseless(offset_mv * 1e-3))
    assert codes == {"lo": code, "hi": code}
    # seven quick trials of 4 settling cycles and 16 votes
    assert edge - model.START_EDGE == 7 * 20


def test_search_sides_are_independent():
    noise = np.zeros(model.SLOT_CYCLES)
    margins = {
        "lo": model.static_margins(20e-3, noise, 1.5e-3, 0.0),
        "hi": model.static_margins(-20e-3, noise, 1.5e-3, 0.0),
    }
    codes, _ = model.search(margins)
    assert codes == {"lo": 13, "hi": -14}


def test_search_error_within_half_step():
    step = 1.5e-3
    for offset in np.linspace(-0.09, 0.09, 37):
        codes, _ = model.search(noiseless(offset, step, 0.4e-3))
        error = model.threshold_errors(codes["lo"], offset, step, 0.4e-3)
        assert abs(error) <= step / 2 + 1e-12


def test_split_votes_take_full_count():
    print("a trial on its boundary with noise takes 128 votes")
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 3e-3, model.SLOT_CYCLES)
    margins = {side: model.static_margins(0.25 * 1.5e-3, noise, 1.5e-3, 0.0) for side in model.SIDES}
    codes, edge = model.search(margins)
    assert codes is not None
    assert edge - model.START_EDGE > 7 * 20 + 100


@pytest.mark.parametrize("first, second", [(0.5e-3, -2.0e-3), (-2.0e-3, 0.5e-3)])
def test_record_statistics(first, second):
    errors = np.array([first, second, 0.0, 0.0])
    statistics = model.record_statistics(errors)
    assert statistics["worst_mv"] == pytest.approx(-2.0)
    assert statistics["mean_mv"] == pytest.approx(-0.375)
    sigma = np.std(errors * 1e3, ddof=1)
    assert statistics["three_sigma_mv"] == pytest.approx(0.375 + 3 * sigma)


def test_record_statistics_of_known_spread():
    rng = np.random.default_rng(5)
    statistics = model.record_statistics(rng.normal(0.2e-3, 0.5e-3, 20000))
    assert statistics["sigma_mv"] == pytest.approx(0.5, rel=0.03)
    assert statistics["three_sigma_mv"] == pytest.approx(1.7, rel=0.03)


def test_record_statistics_bad_input_fails():
    with pytest.raises(DataError):
        model.record_statistics([1e-3])
    with pytest.raises(DataError):
        model.record_statistics([1e-3, float("nan")])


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
        rows.append([slot * model.SLOT_S, busy] + bits + bits)
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_codes_from_record(tmp_path):
    path = tmp_path / "record_codes.txt"
    write_codes(path, [5, -17, 63])
    codes = model.codes_from_record(path, 3, 1.2)
    assert list(codes["lo"]) == [5, -17, 63]
    assert list(codes["hi"]) == [5, -17, 63]


def test_codes_still_busy_fails(tmp_path):
    path = tmp_path / "record_codes.txt"
    write_codes(path, [5, -17], busy_last=1.2)
    with pytest.raises(DataError, match="still busy"):
        model.codes_from_record(path, 2, 1.2)


def test_codes_unknown_bit_fails(tmp_path):
    path = tmp_path / "record_codes.txt"
    write_codes(path, [5, -17], half_bit=True)
    with pytest.raises(DataError, match="bit"):
        model.codes_from_record(path, 2, 1.2)


def test_codes_short_record_fails(tmp_path):
    path = tmp_path / "record_codes.txt"
    write_codes(path, [5])
    with pytest.raises(DataError):
        model.codes_from_record(path, 3, 1.2)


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
    sigmas = model.untrimmed_offsets(path)
    assert sigmas == {("tt", "low"): (9.50, "100"), ("tt", "high"): (9.82, "100")}


def test_untrimmed_offsets_garbled_fails(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text("## Untrimmed offset\n\n| tt | low | 100 | -1.16 | n/a | -22.59 | 10053 |\n")
    with pytest.raises(DataError, match="unparsed"):
        model.untrimmed_offsets(path)


def test_untrimmed_offsets_missing_fails(tmp_path):
    with pytest.raises(DataError):
        model.untrimmed_offsets(tmp_path / "absent.md")


def test_corner_inputs_missing_fails(tmp_path):
    with pytest.raises(DataError, match="no model parameters"):
        model.corner_inputs(tmp_path, "tt")


def test_corner_inputs_garbled_fails(tmp_path):
    folder = tmp_path / "fit_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / model.PARAMETERS_FILE).write_text('{"postamp": {"rload": 1200}}')
    with pytest.raises(DataError, match="garbled"):
        model.corner_inputs(tmp_path, "tt")


def test_nodesets_keep_plain_nodes(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text(
        "busy = 5.104852e-10\n"
        "xdut.xtia.firstp = 7.125000e-01\n"
        "vsupa#branch = -7.500000e-03\n"
        "@m.xdut.m1[id] = 1.0e-04\n"
        "cmgate = 5.245670e-01\n"
    )
    cards = model.nodesets(path)
    print(cards)
    assert cards == [
        ".nodeset v(busy)=5.104852e-10",
        ".nodeset v(xdut.xtia.firstp)=0.7125",
        ".nodeset v(cmgate)=0.524567",
    ]


@pytest.mark.parametrize("text", ["", "firstp = high\n", "firstp = nan\n", "vsupa#branch = 1\n"])
def test_nodesets_bad_input_fails(tmp_path, text):
    path = tmp_path / "operating_point.txt"
    path.write_text(text)
    with pytest.raises(model.DataError):
        model.nodesets(path)


def test_nodesets_missing_file_fails(tmp_path):
    with pytest.raises(model.DataError):
        model.nodesets(tmp_path / "operating_point.txt")
