# Model fit and record tests on synthetic data
import numpy as np
import pytest

from measure import model
from measure.data import DataError

FREQUENCY = np.logspace(6, 10, 81)


def test_second_order_refit():
    print("refitting a known second-order transimpedance with 90 ps of delay")
    response = model.second_order(FREQUENCY, 30e3, 400e6, 0.9, 90e-12)
    fit = model.fit_second_order(FREQUENCY, response)
    assert fit["zt"] == pytest.approx(30e3, rel=0.01)
    assert fit["f0"] == pytest.approx(400e6, rel=0.02)
    assert fit["q"] == pytest.approx(0.9, rel=0.02)
    assert fit["tau"] == pytest.approx(90e-12, rel=0.05)


def test_two_poles_refit_lower_first():
    print("refitting a known gain with two poles and 80 ps of delay")
    response = model.two_poles(FREQUENCY, 4.7, 1.5e9, 500e6, 80e-12)
    fit = model.fit_two_poles(FREQUENCY, response)
    assert fit["gain"] == pytest.approx(4.7, rel=0.01)
    assert fit["f1"] == pytest.approx(500e6, rel=0.03)
    assert fit["f2"] == pytest.approx(1.5e9, rel=0.03)
    assert fit["tau"] == pytest.approx(80e-12, rel=0.05)


def test_pade_delay_is_all_pass_with_its_delay():
    frequency = np.array([1e6, 100e6])
    response = model.pade_delay(frequency, 100e-12)
    assert np.abs(response) == pytest.approx([1.0, 1.0])
    # group delay at low frequency
    phase = np.unwrap(np.angle(response))
    delay = -(phase[1] - phase[0]) / (2 * np.pi * (frequency[1] - frequency[0]))
    assert delay == pytest.approx(100e-12, rel=0.01)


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


# Figures that the fits do not pin

def test_bandwidth_of_known_response():
    print("bandwidth of a second-order response with Q = 1/sqrt(2)")
    figures = model.bandwidths({"fast": (FREQUENCY, model.second_order(FREQUENCY, 30e3, 400e6, 2 ** -0.5)),
                                "slow": (FREQUENCY, model.second_order(FREQUENCY, 90e3, 150e6, 2 ** -0.5))})
    assert figures["fast"]["bandwidth"] == pytest.approx(400e6, rel=0.01)
    assert figures["slow"]["bandwidth"] == pytest.approx(150e6, rel=0.01)
    assert figures["fast"]["peaking"] == pytest.approx(0.0, abs=0.01)


def test_bandwidth_missing_range_fails():
    with pytest.raises(DataError, match="slow"):
        model.bandwidths({"fast": (FREQUENCY, model.second_order(FREQUENCY, 30e3, 400e6, 0.7))})


@pytest.mark.parametrize("model_mhz, transistor_mhz, signed", [(162.0, 147.0, 10.204), (132.3, 147.0, -10.0)])
def test_bandwidth_error_keeps_its_sign(model_mhz, transistor_mhz, signed):
    value = model.signed_error_pct(model_mhz, transistor_mhz, "slow bandwidth")
    assert value == pytest.approx(signed, abs=0.01)


@pytest.mark.parametrize("value, reference", [(150.0, 0.0), (float("nan"), 147.0), (150.0, -3.0)])
def test_bandwidth_error_garbled_fails(value, reference):
    with pytest.raises(DataError):
        model.signed_error_pct(value, reference, "slow bandwidth")


def write_edges(path, rises, falls=(), name="v(tdc_lo)", supply=1.2):
    """A logic output that rises and falls at the given times, each edge a 40 ps ramp."""
    time = np.linspace(0, 9e-9, 1801)
    output = np.zeros(time.shape)
    for rise in rises:
        output += np.clip((time - rise) / 40e-12 + 0.5, 0, 1)
    for fall in falls:
        output -= np.clip((time - fall) / 40e-12 + 0.5, 0, 1)
    output *= supply
    lines = [f" time {name} v(vddd)"] + [f"{t:.6e} {v:.6e} {supply:.6e}" for t, v in zip(time, output)]
    path.write_text("\n".join(lines) + "\n")


def test_leading_delays_known_answer(tmp_path):
    print("edges 0.93 ns and 0.60 ns after the peaks at 1 ns and 5.5 ns")
    path = tmp_path / "delay.txt"
    write_edges(path, rises=(1.93e-9, 6.10e-9), falls=(3.0e-9,))
    delays = model.leading_delays(path, "v(tdc_lo)")
    assert delays[20] == pytest.approx(0.93e-9, abs=2e-12)
    assert delays[250] == pytest.approx(0.60e-9, abs=2e-12)


def test_leading_delays_missing_second_edge_fails(tmp_path):
    path = tmp_path / "delay.txt"
    write_edges(path, rises=(1.93e-9,), falls=(3.0e-9,))
    with pytest.raises(DataError, match="250 uA"):
        model.leading_delays(path, "v(tdc_lo)")


def test_leading_delays_high_before_pulse_fails(tmp_path):
    print("an output that never fell after the first pulse")
    path = tmp_path / "delay.txt"
    write_edges(path, rises=(1.93e-9,))
    with pytest.raises(DataError, match="high before"):
        model.leading_delays(path, "v(tdc_lo)")


def test_leading_delays_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        model.leading_delays(tmp_path / "delay.txt", "v(tdc_lo)")


@pytest.mark.parametrize("first, second", [(60e-12, -90e-12), (-90e-12, 60e-12)])
def test_delay_error_takes_worse_peak(first, second):
    transistors = {20: 0.935e-9, 250: 0.604e-9}
    model_delays = {20: transistors[20] + first, 250: transistors[250] + second}
    worst, differences = model.worst_delay_error(model_delays, transistors)
    assert worst == pytest.approx(90e-12)
    assert differences[20] == pytest.approx(first)
    assert differences[250] == pytest.approx(second)


def test_delay_error_missing_peak_fails():
    with pytest.raises(DataError, match="250"):
        model.worst_delay_error({20: 1e-9}, {20: 1e-9, 250: 0.6e-9})


def test_delay_error_not_finite_fails():
    with pytest.raises(DataError):
        model.worst_delay_error({20: 1e-9, 250: float("nan")}, {20: 1e-9, 250: 0.6e-9})


# Delay of the model comparator

SWING = 0.6
RAMP_TIME = np.linspace(0, 7e-9, 3501)
# a ramp of 0.25 mV/ps from 1 ns, back down, then one of 0.5 mV/ps from 5 ns
RAMP = np.interp(RAMP_TIME, [0, 1e-9, 2e-9, 2.5e-9, 2.6e-9, 5e-9, 6e-9, 7e-9],
                 [-30e-3, -30e-3, 220e-3, 220e-3, -30e-3, -30e-3, 470e-3, 470e-3])


def test_ramp_delays_known_answer():
    print("outputs that rise 0.56 and 0.50 ns after each ramp crosses the offset")
    first = 1e-9 + 29e-3 / 0.25e9
    second = 5e-9 + 29e-3 / 0.5e9
    output = np.where(((RAMP_TIME > first + 0.56e-9) & (RAMP_TIME < 3e-9)) | (RAMP_TIME > second + 0.5e-9), 1.2, 0.0)
    delays = model.ramp_delays(RAMP_TIME, RAMP, output, -1e-3, 0.6)
    assert delays == pytest.approx([0.56e-9, 0.5e-9], abs=3e-12)


def test_ramp_delays_without_rise_fails():
    with pytest.raises(DataError, match="does not rise"):
        model.ramp_delays(RAMP_TIME, RAMP, np.zeros(RAMP_TIME.shape), -1e-3, 0.6)


def test_comparator_delay_refit():
    print("refitting a model comparator with a 350 MHz stage and 110 ps delay poles")
    grid, output = model.comparator_response(RAMP_TIME, RAMP, 11000, 350e6, 110e-12, -0.7e-3, SWING)
    delays = model.ramp_delays(grid, np.interp(grid, RAMP_TIME, RAMP), output, -0.7e-3, 0.0)
    assert delays[0] > delays[1] + 30e-12
    fpole, tchain = model.fit_comparator_delay(RAMP_TIME, RAMP, delays, 11000, -0.7e-3, SWING)
    assert fpole == pytest.approx(350e6, rel=0.03)
    assert tchain == pytest.approx(110e-12, rel=0.03)


@pytest.mark.parametrize("delays", [[0.50e-9, 0.56e-9], [0.56e-9], [0.56e-9, 0.0]])
def test_comparator_delay_in_wrong_order_fails(delays):
    with pytest.raises(DataError, match="ramp delays"):
        model.fit_comparator_delay(RAMP_TIME, RAMP, delays, 11000, -0.7e-3, SWING)


def test_comparator_delay_too_short_fails():
    with pytest.raises(DataError, match="slower|reach"):
        model.fit_comparator_delay(RAMP_TIME, RAMP, [60e-12, 40e-12], 11000, -0.7e-3, SWING)
