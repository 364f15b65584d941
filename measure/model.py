# Verilog-A channel model: block fits and agreement with the transistors
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from .benches import input_noise, progress, read_operating_point, report
from .data import DataError, column, read_table
from .signals import ac_figures, crossings

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "model" / "essrx.va"
CHANNEL_DECKS = {"fast": ROOT / "benches" / "ac_fast.sp", "slow": ROOT / "benches" / "ac_slow.sp"}
CHANNEL_RECORDS = {"fast": "ac_fast.txt", "slow": "ac_slow.txt"}
RANGES = ("fast", "slow")

MIDBAND_HZ = 10e6
# Fits of the TIA stop where its response has fallen to this share of midband.
TIA_FIT_FLOOR = 0.2
# The TIA's DC sweep spans the input current where each range limits. The slow range
# limits within 100 uA, and deeper points cost it seconds each.
TIA_FAST_PARAMS = {"dc_span": 200e-6}
TIA_SLOW_PARAMS = {"range_start": 1, "range_end": 1, "dc_span": 100e-6}
# Fits of the post-amplifier and the comparator's preamplifier stop where their response
# has fallen to these shares of its low-frequency value.
POSTAMP_FIT_FLOOR = 0.3
PREAMP_FIT_FLOOR = 0.5
# poles in the model comparator for the delay of its later stages and the TDC buffer
CHAIN_POLES = 3
# input range over which the model comparator's stage follows its input
COMPARATOR_LINEAR_V = 0.1
DAC_CODES = 127
PARAMETERS_FILE = "model_parameters.json"

# Bandwidths are taken against the midband of the channel's own AC benches.
BANDWIDTH_MIDBAND_HZ = {"fast": 10e6, "slow": 1e6}
# Leading-edge delay decks: each pulse's peak (uA) and its time, the same in both decks.
# An edge is searched from two FWHM before its pulse's peak.
DELAY_PEAKS_S = {20: 1e-9, 250: 5.5e-9}
DELAY_PEAKS_UA = tuple(DELAY_PEAKS_S)
DELAY_WINDOW_S = 0.6e-9


# Fits

def pade_delay(frequency, tau):
    """Second-order Pade all-pass for a delay of tau."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float) * tau
    return (1 - s / 2 + s * s / 12) / (1 + s / 2 + s * s / 12)


def second_order(frequency, zt, f0, q, tau=0.0):
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return zt / (1 + s / q + s * s) * pade_delay(frequency, tau)


def two_poles(frequency, gain, f1, f2, tau=0.0):
    f = np.asarray(frequency, dtype=float)
    return gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2)) * pade_delay(frequency, tau)


def one_pole(frequency, gain, f1):
    return gain / (1 + 1j * np.asarray(frequency, dtype=float) / f1)


def _complex_fit(function, frequency, response, start):
    """Shape parameters by least squares on the log of the ratio of model to data.

    The gain is the response at the first frequency, which lies at least a decade below
    the first pole, so that excess phase near the band edge cannot pull the midband value.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < len(start) + 3:
        raise DataError(f"{len(frequency)} points are too few to fit {len(start)} parameters")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise DataError("response with a zero or a value that is not finite")
    gain = float(np.abs(response[0]))

    def residual(logs):
        ratio = function(frequency, gain, *np.exp(logs)) / response
        error = np.log(ratio)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, np.log(start), method="lm")
    if not result.success:
        raise DataError(f"fit did not converge: {result.message}")
    worst = float(np.max(np.abs(residual(result.x))))
    return gain, np.exp(result.x), worst


def _down_to(frequency, response, floor):
    """The points of a response from its start to where it first falls below floor times its start."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    below = np.nonzero(np.abs(response) < floor * np.abs(response[0]))[0]
    end = below[0] if len(below) else len(frequency)
    return frequency[:end], response[:end]


def _start_bandwidth(frequency, response):
    _, bandwidth, _ = ac_figures(frequency, response, frequency[0])
    if bandwidth < 10 * frequency[0]:
        raise DataError(f"the response starts at {frequency[0]:g} Hz, within a decade of its pole")
    return bandwidth


def fit_second_order(frequency, response, floor=TIA_FIT_FLOOR):
    """Transimpedance, natural frequency, Q and delay of a second-order low-pass response."""
    frequency, response = _down_to(frequency, response, floor)
    bandwidth = _start_bandwidth(frequency, response)
    zt, (f0, q, tau), worst = _complex_fit(second_order, frequency, response, (bandwidth, 0.7, 0.1 / bandwidth))
    return {"zt": zt, "f0": float(f0), "q": float(q), "tau": float(tau), "fit_error": worst}


def fit_two_poles(frequency, response, floor=POSTAMP_FIT_FLOOR):
    """DC gain, the two poles of a response, lower pole first, and its delay."""
    frequency, response = _down_to(frequency, response, floor)
    bandwidth = _start_bandwidth(frequency, response)
    gain, (first, second, tau), worst = _complex_fit(
        two_poles, frequency, response, (bandwidth, 3 * bandwidth, 0.1 / bandwidth)
    )
    f1, f2 = sorted((float(first), float(second)))
    return {"gain": gain, "f1": f1, "f2": f2, "tau": float(tau), "fit_error": worst}


def fit_one_pole(frequency, response, floor=PREAMP_FIT_FLOOR):
    frequency, response = _down_to(frequency, response, floor)
    bandwidth = _start_bandwidth(frequency, response)
    gain, (pole,), worst = _complex_fit(one_pole, frequency, response, (bandwidth,))
    return {"gain": gain, "f1": float(pole), "fit_error": worst}


def fit_limiter(x, y):
    """Fit y = limit * tanh(slope * (x - x0) / limit) + y0 to a transfer through its middle.

    Returns limit, slope, x0 and y0.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 6 or len(x) != len(y):
        raise DataError("too few points for a limiter fit")
    order = np.argsort(x)
    x = x[order]
    y = y[order]
    span = float(y.max() - y.min())
    if span <= 0:
        raise DataError("the transfer does not move")
    y0 = float((y.max() + y.min()) / 2)
    centre = int(np.argmin(np.abs(y - y0)))
    slope = float(np.max(np.abs(np.gradient(y, x))))
    if slope <= 0:
        raise DataError("the transfer has no slope")
    sign = 1.0 if y[-1] > y[0] else -1.0
    start = (span / 2, slope, float(x[centre]), y0)
    width = float(x[-1] - x[0])

    def residual(values):
        limit, gain, offset, level = values
        return (limit * np.tanh(sign * gain * (x - offset) / limit) + level - y) / span

    lower = (span / 20, slope / 100, x[0], y.min())
    upper = (span * 5, slope * 100, x[-1], y.max())
    result = least_squares(residual, start, bounds=(lower, upper), x_scale=(span, slope, width, span))
    if not result.success:
        raise DataError(f"limiter fit did not converge: {result.message}")
    limit, gain, offset, level = (float(value) for value in result.x)
    return {"limit": limit, "slope": sign * gain, "x0": offset, "y0": level,
            "fit_error": float(np.max(np.abs(residual(result.x))))}


def fit_comparator(x, y, swing):
    """Gain through the trip point and input offset of an output that swings 0 to 2 * swing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 6 or len(x) != len(y):
        raise DataError("too few points for a comparator fit")
    if y.min() > 0.2 * swing or y.max() < 1.8 * swing:
        raise DataError("the comparator output does not cross its swing within the sweep")
    order = np.argsort(x)
    x = x[order]
    y = y[order]
    middle = np.nonzero((y[:-1] - swing) * (y[1:] - swing) <= 0)[0]
    trip = float(x[middle[0]])
    step = float(np.min(np.diff(x)))

    def residual(values):
        log_gain, offset = values
        return (swing * (1 + np.tanh(np.exp(log_gain) * (x - offset) / swing)) - y) / swing

    best = None
    for gain in (swing / step, 10 * swing / step, 100 * swing / step):
        result = least_squares(residual, (np.log(gain), trip), x_scale=(1.0, step))
        if best is None or result.cost < best.cost:
            best = result
    log_gain, offset = best.x
    return {"gain": float(np.exp(log_gain)), "offset": float(offset),
            "fit_error": float(np.max(np.abs(residual(best.x))))}


def comparator_response(time, differential, gain, fpole, tchain, voffset, swing,
                        linear=COMPARATOR_LINEAR_V, step=0.5e-12):
    """Output of the model's comparator, less half of vddd, for a differential input in time."""
    grid = np.arange(time[0], time[-1], step)
    drive = swing * np.tanh((np.interp(grid, time, differential) - voffset) / linear)
    stage_share = -np.expm1(-step * 2 * np.pi * fpole)
    chain_share = -np.expm1(-step / tchain)
    scale = gain * linear / swing ** 2
    stage = float(drive[0])
    chain = [swing * np.tanh(stage * scale)] * CHAIN_POLES
    output = np.empty(grid.shape)
    for index, target in enumerate(drive):
        output[index] = chain[-1]
        stage += stage_share * (target - stage)
        previous = swing * np.tanh(stage * scale)
        for pole in range(CHAIN_POLES):
            chain[pole] += chain_share * (previous - chain[pole])
            previous = chain[pole]
    return grid, output


def ramp_delays(time, differential, output, voffset, level):
    """Time from each rise of the input through voffset to the output's next rise through level."""
    starts = crossings(time, differential, voffset, 1)
    if len(starts) == 0:
        raise DataError("the ramp does not cross the comparator's trip point")
    rises = crossings(time, output, level, 1)
    delays = []
    for start in starts:
        after = rises[rises > start]
        if len(after) == 0:
            raise DataError("the comparator output does not rise after the ramp")
        delays.append(float(after[0] - start))
    return delays


def fit_comparator_delay(time, differential, delays, gain, voffset, swing):
    """Pole of the model comparator's stage and time constant of its delay poles.

    delays are the measured delays of a slower and a faster ramp. The stage's pole sets
    how much the delay falls with the slope and the delay poles set its level, so each
    is solved in turn, twice.
    """
    if len(delays) != 2 or not delays[0] > delays[1] > 0:
        raise DataError(f"ramp delays {delays!r}: want a slower ramp's delay above a faster one's")

    def model(fpole, tchain):
        grid, output = comparator_response(time, differential, gain, fpole, tchain, voffset, swing)
        if output[-1] <= 0:
            return [time[-1] - time[0]] * 2
        found = ramp_delays(grid, np.interp(grid, time, differential), output, voffset, 0.0)
        if len(found) != 2:
            raise DataError(f"the model comparator rose {len(found)} times for two ramps")
        return found

    tchain = 100e-12
    for _ in range(2):
        def spread(log_pole):
            found = model(np.exp(log_pole), tchain)
            return (found[0] - found[1]) - (delays[0] - delays[1])
        low, high = np.log(20e6), np.log(20e9)
        if spread(low) < 0 or spread(high) > 0:
            raise DataError(f"a fall of {(delays[0] - delays[1]) * 1e12:.0f} ps between the ramps lies beyond the stage's reach")
        fpole = float(np.exp(brentq(spread, low, high, xtol=1e-4)))

        def level(log_tchain):
            return model(fpole, np.exp(log_tchain))[0] - delays[0]
        low, high = np.log(1e-13), np.log(0.5e-9)
        if level(low) > 0:
            raise DataError(f"the model comparator's stage alone is slower than the measured {delays[0] * 1e12:.0f} ps")
        if level(high) < 0:
            raise DataError(f"a ramp delay of {delays[0] * 1e12:.0f} ps lies beyond the delay poles' reach")
        tchain = float(np.exp(brentq(level, low, high, xtol=1e-4)))
    return fpole, tchain


def zt_error_pct(model, transistors):
    """Worse range of abs(model - transistors) / transistors, in percent, and each range's error."""
    errors = {}
    for name in transistors:
        if name not in model:
            raise DataError(f"no model figure for the {name} range")
        reference = transistors[name]
        if not np.isfinite(reference) or reference <= 0 or not np.isfinite(model[name]):
            raise DataError(f"{name} range: transimpedance {reference!r} against {model[name]!r}")
        errors[name] = abs(model[name] - reference) / reference * 100
    if not errors:
        raise DataError("no range to compare")
    return max(errors.values()), errors


def midband(frequency, response, midband_hz=MIDBAND_HZ):
    value, _, _ = ac_figures(frequency, response, midband_hz)
    return value


# Simulation

def echoed(path, names):
    """Values echoed as 'name = number' in an ngspice log."""
    if not path.is_file():
        raise DataError(f"{path}: no such log")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, text = line.partition(" = ")
        if not equals or name.strip() not in names:
            continue
        try:
            values[name.strip()] = float(text.split()[0])
        except (ValueError, IndexError):
            raise DataError(f"{path}: unparsed line {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise DataError(f"{path}: no value of {', '.join(missing)}")
    return values


def compose(deck, includes, params=None):
    """Deck text with the given includes after its title and .param lines before .control."""
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = lines[1:]
    head = [lines[0]] + [f".include {path}" for path in includes]
    if params:
        where = next((n for n, line in enumerate(body) if line.strip().lower() == ".control"), None)
        if where is None:
            raise DataError(f"{deck}: no .control section")
        assignments = " ".join(f"{name}={value:.9g}" for name, value in params.items())
        body.insert(where, f".param {assignments}")
    return "\n".join(head + body) + "\n"


def ngspice(folder, name, text):
    """Run one deck in batch mode; an error line or a non-zero exit fails."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    progress(f"ngspice {deck.name}")
    with open(log, "w") as handle:
        status = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        ).returncode
    errors = [
        line for line in log.read_text(errors="replace").splitlines()
        if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
        or "timestep too small" in line.lower()
    ]
    if status != 0 or errors:
        raise DataError(f"{log}: ngspice exit {status}; {errors[0] if errors else 'no error line'}")
    return log


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DataError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# Blocks

def fit_tia(folder, includes, vdd):
    parameters = {}
    for name in RANGES:
        params = TIA_SLOW_PARAMS if name == "slow" else TIA_FAST_PARAMS
        log = ngspice(folder, f"tia_{name}", compose(DECKS / "tia.sp", includes, params))
        os.replace(folder / "tia_ac.txt", folder / f"tia_{name}_ac.txt")
        os.replace(folder / "tia_dc.txt", folder / f"tia_{name}_dc.txt")

        # transimpedance, natural frequency and Q
        path = folder / f"tia_{name}_ac.txt"
        table = read_table(path)
        fit = fit_second_order(column(table, "frequency", path), column(table, "zt", path))
        parameters[f"zt_{name}"] = fit["zt"]
        parameters[f"f0_{name}"] = fit["f0"]
        parameters[f"q_{name}"] = fit["q"]
        parameters[f"tau_{name}"] = fit["tau"]
        report(f"tia_{name}_fit_error", fit["fit_error"])

        # output limit
        path = folder / f"tia_{name}_dc.txt"
        table = read_table(path)
        limiter = fit_limiter(column(table, "i-sweep", path), column(table, "vod", path))
        parameters[f"vlimit_{name}"] = limiter["limit"]
        if name == "fast":
            parameters["vcm"] = echoed(log, ["tia_cm"])["tia_cm"]
    parameters["vdd"] = vdd
    return parameters


def fit_postamp(folder, includes, tia_cm, vddd):
    log = ngspice(folder, "postamp", compose(DECKS / "postamp.sp", includes, {"tia_cm": tia_cm}))
    values = echoed(log, ["branch_cm", "branch_rout", "branch_code0", "branch_code127"])
    path = folder / "postamp_ac.txt"
    table = read_table(path)
    fit = fit_two_poles(column(table, "frequency", path), column(table, "gain", path))
    report("postamp_fit_error", fit["fit_error"])

    # Half the test current enters each side in opposite phase, so the differential
    # voltage is the resistance of one side.
    rload = values["branch_rout"]
    volts_per_code = (values["branch_code0"] - values["branch_code127"]) / DAC_CODES
    if rload <= 0 or volts_per_code <= 0:
        raise DataError(f"{log}: branch load {rload:g} Ohm, DAC step {volts_per_code:g} V")
    lsb = volts_per_code / (2 * rload)

    # The model's DAC sinks its whole current from the loads, so the common mode without
    # it lies above the one measured at code 64 by the load times half that current.
    vcm = values["branch_cm"] + rload * lsb * (DAC_CODES + 0.5) / 2
    postamp = {"gain": fit["gain"], "f1": fit["f1"], "f2": fit["f2"], "tau": fit["tau"], "rload": rload, "vcm": vcm}
    dac = {"lsb": lsb, "vddd": vddd}
    return postamp, dac, values["branch_cm"], volts_per_code


def fit_comparator_block(folder, includes, branch_cm, vddd):
    ngspice(folder, "comparator", compose(DECKS / "comparator.sp", includes, {"branch_cm": branch_cm}))
    path = folder / "comparator_dc.txt"
    table = read_table(path)
    transfer = fit_comparator(column(table, "v-sweep", path), column(table, "v(mark_lo)", path), vddd / 2)
    path = folder / "comparator_ac.txt"
    table = read_table(path)
    pole = fit_one_pole(column(table, "frequency", path), column(table, "preamp", path))
    report("comparator_fit_error", max(transfer["fit_error"], pole["fit_error"]))

    # delays of two ramps to the TDC buffer, matched by the stage's pole and the delay poles
    path = folder / "comparator_tran.txt"
    table = read_table(path)
    time = column(table, "time", path)
    ramp = column(table, "ramp", path)
    delays = ramp_delays(time, ramp, column(table, "v(tdc_lo)", path), transfer["offset"], vddd / 2)
    if len(delays) != 2:
        raise DataError(f"{path}: {len(delays)} ramps, not 2")
    for slope, delay in zip(("slow", "fast"), delays):
        report(f"comparator_{slope}_ramp_delay_ps", delay * 1e12)
    report("comparator_preamp_pole_mhz", pole["f1"] / 1e6)
    fpole, tchain = fit_comparator_delay(time, ramp, delays, transfer["gain"], transfer["offset"], vddd / 2)
    comparator = {"gain": transfer["gain"], "fpole": fpole, "linear": COMPARATOR_LINEAR_V, "tchain": tchain,
                  "voffset": transfer["offset"], "vddd": vddd}
    return comparator, pole["f1"]


# Model

def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise DataError("openvaf is not installed")
    target = Path(folder).resolve() / "essrx.osdi"
    progress(f"openvaf {MODEL_SOURCE.name}")
    result = subprocess.run(
        ["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True
    )
    if result.returncode != 0 or not target.is_file():
        raise DataError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


def model_cards(parameters):
    """One .model line per block, from the fitted parameters."""
    cards = []
    for card, kind, block in (
        ("tia_card", "essrx_tia", "tia"),
        ("postamp_card", "essrx_postamp", "postamp"),
        ("dac_card", "essrx_dac", "dac"),
        ("comparator_card", "essrx_comparator", "comparator"),
    ):
        values = " ".join(f"{name}={value:.9g}" for name, value in parameters[block].items())
        cards.append(f".model {card} {kind} {values}")
    return "\n".join(cards)


def model_deck(template, osdi, parameters, params=None):
    text = compose(template, [], params)
    lines = text.splitlines()
    lines[1:1] = [f".include {ROOT / 'model' / 'essrx_model.sp'}", model_cards(parameters)]
    text = "\n".join(lines) + "\n"
    return text.replace("$OSDI", str(osdi))


def simulate_model(folder, osdi, parameters, vdd, vddd):
    """AC response of the model at branch A in each range, as (frequency, transimpedance)."""
    responses = {}
    for name in RANGES:
        params = {"vdd": vdd, "vddd": vddd, "model_range": vdd if name == "slow" else 0.0}
        ngspice(folder, f"model_{name}", model_deck(DECKS / "model_ac.sp", osdi, parameters, params))
        path = folder / f"model_{name}_ac.txt"
        os.replace(folder / "model_ac.txt", path)
        table = read_table(path)
        responses[name] = (column(table, "frequency", path), column(table, "zt", path))
    return responses


def simulate_channel(folder, includes):
    """AC response of the transistor channel at branch A in each range."""
    responses = {}
    for name in RANGES:
        ngspice(folder, f"channel_{name}", compose(CHANNEL_DECKS[name], includes))
        path = folder / CHANNEL_RECORDS[name]
        table = read_table(path)
        responses[name] = (column(table, "frequency", path), column(table, "zt", path))
    return responses


def bandwidths(responses):
    """-3 dB bandwidth and peaking of each range, against the midband of its own bench."""
    figures = {}
    for name in RANGES:
        if name not in responses:
            raise DataError(f"no response of the {name} range")
        _, bandwidth, peaking = ac_figures(*responses[name], BANDWIDTH_MIDBAND_HZ[name])
        figures[name] = {"bandwidth": bandwidth, "peaking": peaking}
    return figures


def signed_error_pct(model, transistors, what):
    if not np.isfinite(transistors) or transistors <= 0 or not np.isfinite(model) or model <= 0:
        raise DataError(f"{what}: model {model!r} against transistors {transistors!r}")
    return (model - transistors) / transistors * 100


def leading_delays(path, trace, peaks=DELAY_PEAKS_S):
    """Delay of the first rising edge of trace at half of vddd after each input peak.

    The edge of a pulse is searched from two FWHM before its peak, where the output
    must still be low, to the next pulse's window.
    """
    table = read_table(path)
    time = column(table, "time", path)
    output = column(table, trace, path)
    level = float(np.median(column(table, "v(vddd)", path))) / 2
    starts = [peak_time - DELAY_WINDOW_S for peak_time in peaks.values()]
    delays = {}
    for number, (peak, peak_time) in enumerate(peaks.items()):
        start = starts[number]
        stop = starts[number + 1] if number + 1 < len(starts) else time[-1]
        if not time[0] <= start < time[-1]:
            raise DataError(f"{path}: the record does not reach the {peak} uA pulse")
        if np.interp(start, time, output) > level:
            raise DataError(f"{path}: {trace} is high before the {peak} uA pulse")
        rises = crossings(time, output, level, 1)
        rises = rises[(rises > start) & (rises < stop)]
        if len(rises) == 0:
            raise DataError(f"{path}: no leading edge of {trace} for the {peak} uA pulse")
        delays[peak] = float(rises[0] - peak_time)
    return delays


def worst_delay_error(model, transistors):
    """Largest magnitude of model less transistor delay over the peaks, and each signed difference."""
    differences = {}
    for peak in DELAY_PEAKS_UA:
        if peak not in model or peak not in transistors:
            raise DataError(f"no delay at {peak} uA")
        if not (np.isfinite(model[peak]) and np.isfinite(transistors[peak])):
            raise DataError(f"{peak} uA: delay {model[peak]!r} against {transistors[peak]!r}")
        differences[peak] = model[peak] - transistors[peak]
    return max(abs(value) for value in differences.values()), differences


NOISE_DECK = ROOT / "benches" / "noise_fast.sp"
NODESET_FILE = "noise_nodeset.inc"
NOISE_SWITCH = "MODEL_NOISE"


def nodesets(path):
    """.nodeset cards for every plain node voltage that ngspice's 'print all' wrote after op."""
    cards = []
    for name, volts in read_operating_point(path).items():
        # branch currents, device nodes and parameters cannot be set
        if "#" in name or "(" in name or name.startswith("@") or not name:
            continue
        if not np.isfinite(volts):
            raise DataError(f"{path}: node {name} at {volts}")
        cards.append(f".nodeset v({name})={volts:.9g}")
    if not cards:
        raise DataError(f"{path}: no node voltages")
    return cards


def branch_noise(folder, includes):
    """Output noise of branch A from 10 kHz to 1 GHz, from the noise_fast deck at this corner.

    ngspice runs .noise only with its own sparse solver, which finds no operating point at
    ss_cold, so the channel's operating point comes first from the configuration's solver and
    every node voltage of it is a nodeset of the noise run.
    """
    ngspice(folder, "operating_point", compose(DECKS / "operating_point.sp", includes))
    (folder / NODESET_FILE).write_text("\n".join(nodesets(folder / "operating_point.txt")) + "\n")
    ngspice(folder, "noise", compose(NOISE_DECK, includes + [folder / NODESET_FILE]))
    output_rms, _ = input_noise(folder, "noise_ac.txt", "noise_fast.txt")
    return output_rms


def fit_blocks(folder, settings):
    includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]
    vdd = float(settings["SIGNOFF_VDD"])
    vddd = float(settings["SIGNOFF_VDDD"])
    tia = fit_tia(folder, includes, vdd)
    postamp, dac, branch_cm, volts_per_code = fit_postamp(folder, includes, tia["vcm"], vddd)
    comparator, preamp_pole = fit_comparator_block(folder, includes, branch_cm, vddd)
    report("dac_step_mv", volts_per_code * 1e3)
    parameters = {"tia": tia, "postamp": postamp, "dac": dac, "comparator": comparator,
                  "preamp": {"fpole": preamp_pole}}
    # The model makes no noise. Only the calibration record draws noise, from this figure,
    # so the bench runs the noise deck when the record asks for it.
    if os.environ.get(NOISE_SWITCH) == "1":
        parameters["noise"] = {"branch_rms": branch_noise(folder, includes)}
    return parameters


def print_parameters(parameters):
    for block, values in parameters.items():
        for name, value in values.items():
            report(f"{block}_{name}", value)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m measure.model (run by signoff as the model bench)", file=sys.stderr)
        return 2
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        parameters = fit_blocks(folder, settings)
        (folder / PARAMETERS_FILE).write_text(json.dumps(parameters, indent=2) + "\n")
        print_parameters(parameters)

        osdi = compile_model(folder)
        vdd = float(settings["SIGNOFF_VDD"])
        vddd = float(settings["SIGNOFF_VDDD"])
        includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]
        model = simulate_model(folder, osdi, parameters, vdd, vddd)
        transistors = simulate_channel(folder, includes)

        # midband transimpedance
        model_zt = {name: midband(*model[name]) for name in RANGES}
        transistor_zt = {name: midband(*transistors[name]) for name in RANGES}
        worst, errors = zt_error_pct(model_zt, transistor_zt)
        for name in RANGES:
            report(f"zt_{name}_model_kohm", model_zt[name] / 1e3)
            report(f"zt_{name}_transistors_kohm", transistor_zt[name] / 1e3)
            report(f"zt_{name}_error_pct", errors[name])
        report("zt_error_pct", worst)

        # bandwidth and peaking
        model_bw = bandwidths(model)
        transistor_bw = bandwidths(transistors)
        for name in RANGES:
            report(f"bw_{name}_model_mhz", model_bw[name]["bandwidth"] / 1e6)
            report(f"bw_{name}_transistors_mhz", transistor_bw[name]["bandwidth"] / 1e6)
            report(f"peaking_{name}_model_db", model_bw[name]["peaking"])
            report(f"peaking_{name}_transistors_db", transistor_bw[name]["peaking"])
            error = signed_error_pct(model_bw[name]["bandwidth"], transistor_bw[name]["bandwidth"], f"{name} bandwidth")
            report(f"bw_{name}_error_signed_pct", error)
            report(f"bw_{name}_error_pct", abs(error))

        # leading-edge delay of the low comparator
        ngspice(folder, "model_delay", model_deck(DECKS / "model_delay.sp", osdi, parameters, {"vdd": vdd, "vddd": vddd}))
        ngspice(folder, "delay", compose(DECKS / "delay.sp", includes))
        model_delays = leading_delays(folder / "model_delay.txt", "v(mark_lo)")
        transistor_delays = leading_delays(folder / "delay.txt", "v(tdc_lo)")
        worst, differences = worst_delay_error(model_delays, transistor_delays)
        for peak in DELAY_PEAKS_UA:
            report(f"delay_{peak}ua_model_ns", model_delays[peak] * 1e9)
            report(f"delay_{peak}ua_transistors_ns", transistor_delays[peak] * 1e9)
            report(f"delay_{peak}ua_difference_ps", differences[peak] * 1e12)
        report("delay_error_ps", worst * 1e12)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
