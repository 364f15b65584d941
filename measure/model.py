# Verilog-A channel model: block fits and agreement with the transistors
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .benches import progress, report
from .data import DataError, column, read_table
from .signals import ac_figures

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "model" / "essrx.va"
CHANNEL_DECKS = {"fast": ROOT / "benches" / "ac_fast.sp", "slow": ROOT / "benches" / "ac_slow.sp"}
CHANNEL_RECORDS = {"fast": "ac_fast.txt", "slow": "ac_slow.txt"}
RANGES = ("fast", "slow")

MIDBAND_HZ = 10e6
# Fits of the TIA stop where its response has fallen to this share of midband.
TIA_FIT_FLOOR = 0.2
# Fits of the post-amplifier and the comparator's preamplifier stop where their response
# has fallen to these shares of its low-frequency value.
POSTAMP_FIT_FLOOR = 0.3
PREAMP_FIT_FLOOR = 0.5
DAC_CODES = 127
PARAMETERS_FILE = "model_parameters.json"


# Fits

def second_order(frequency, zt, f0, q):
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return zt / (1 + s / q + s * s)


def two_poles(frequency, gain, f1, f2):
    f = np.asarray(frequency, dtype=float)
    return gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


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
    """Transimpedance, natural frequency and Q of a second-order low-pass response."""
    frequency, response = _down_to(frequency, response, floor)
    bandwidth = _start_bandwidth(frequency, response)
    zt, (f0, q), worst = _complex_fit(second_order, frequency, response, (bandwidth, 0.7))
    return {"zt": zt, "f0": float(f0), "q": float(q), "fit_error": worst}


def fit_two_poles(frequency, response, floor=POSTAMP_FIT_FLOOR):
    """DC gain and the two poles of a response, lower pole first."""
    frequency, response = _down_to(frequency, response, floor)
    bandwidth = _start_bandwidth(frequency, response)
    gain, poles, worst = _complex_fit(two_poles, frequency, response, (bandwidth, 3 * bandwidth))
    f1, f2 = sorted(float(pole) for pole in poles)
    return {"gain": gain, "f1": f1, "f2": f2, "fit_error": worst}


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
        params = {"range_start": 1, "range_end": 1} if name == "slow" else None
        log = ngspice(folder, f"tia_{name}", compose(DECKS / "tia.sp", includes, params))
        os.replace(folder / "tia_ac.txt", folder / f"tia_{name}_ac.txt")
        os.replace(folder / "tia_dc.txt", folder / f"tia_{name}_dc.txt")
        path = folder / f"tia_{name}_ac.txt"
        table = read_table(path)
        fit = fit_second_order(column(table, "frequency", path), column(table, "zt", path))
        parameters[f"zt_{name}"] = fit["zt"]
        parameters[f"f0_{name}"] = fit["f0"]
        parameters[f"q_{name}"] = fit["q"]
        report(f"tia_{name}_fit_error", fit["fit_error"])
        if name == "fast":
            parameters["vcm"] = echoed(log, ["tia_cm"])["tia_cm"]
            path = folder / "tia_fast_dc.txt"
            table = read_table(path)
            limiter = fit_limiter(column(table, "i-sweep", path), column(table, "vod", path))
            parameters["vlimit"] = limiter["limit"]
    parameters["vdd"] = vdd
    return parameters


def fit_postamp(folder, includes, tia_cm, vddd):
    log = ngspice(folder, "postamp", compose(DECKS / "postamp.sp", includes, {"tia_cm": tia_cm}))
    values = echoed(log, ["branch_cm", "branch_mid", "branch_rout", "branch_code0", "branch_code127"])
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
    postamp = {"gain": fit["gain"], "f1": fit["f1"], "f2": fit["f2"], "rload": rload, "vcm": vcm}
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
    return {"gain": transfer["gain"], "fpole": pole["f1"], "voffset": transfer["offset"], "vddd": vddd}


# Model

def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise DataError("openvaf is not installed")
    target = folder / "essrx.osdi"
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
    results = {}
    for name in RANGES:
        params = {"vdd": vdd, "vddd": vddd, "model_range": vdd if name == "slow" else 0.0}
        ngspice(folder, f"model_{name}", model_deck(DECKS / "model_ac.sp", osdi, parameters, params))
        path = folder / "model_ac.txt"
        os.replace(path, folder / f"model_{name}_ac.txt")
        path = folder / f"model_{name}_ac.txt"
        table = read_table(path)
        results[name] = midband(column(table, "frequency", path), column(table, "zt", path))
    return results


def simulate_channel(folder, includes):
    results = {}
    for name in RANGES:
        ngspice(folder, f"channel_{name}", compose(CHANNEL_DECKS[name], includes))
        path = folder / CHANNEL_RECORDS[name]
        table = read_table(path)
        results[name] = midband(column(table, "frequency", path), column(table, "zt", path))
    return results


def fit_blocks(folder, settings):
    includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]
    vdd = float(settings["SIGNOFF_VDD"])
    vddd = float(settings["SIGNOFF_VDDD"])
    tia = fit_tia(folder, includes, vdd)
    postamp, dac, branch_cm, volts_per_code = fit_postamp(folder, includes, tia["vcm"], vddd)
    comparator = fit_comparator_block(folder, includes, branch_cm, vddd)
    report("dac_step_mv", volts_per_code * 1e3)
    return {"tia": tia, "postamp": postamp, "dac": dac, "comparator": comparator}


def print_parameters(parameters):
    for block, values in parameters.items():
        for name, value in values.items():
            report(f"{block}_{name}", value)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m measure.model  (run by signoff as the model bench)", file=sys.stderr)
        return 2
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        parameters = fit_blocks(folder, settings)
        (folder / PARAMETERS_FILE).write_text(json.dumps(parameters, indent=2) + "\n")
        print_parameters(parameters)

        osdi = compile_model(folder)
        model = simulate_model(
            folder, osdi, parameters, float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDDD"])
        )
        transistors = simulate_channel(folder, [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]])
        worst, errors = zt_error_pct(model, transistors)
        for name in RANGES:
            report(f"zt_{name}_model_kohm", model[name] / 1e3)
            report(f"zt_{name}_transistors_kohm", transistors[name] / 1e3)
            report(f"zt_{name}_error_pct", errors[name])
        report("zt_error_pct", worst)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
