# Verilog-A channel model: block fits and agreement with the transistors
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .benches import input_noise, progress, read_operating_point, report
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

        # transimpedance, natural frequency and Q
        path = folder / f"tia_{name}_ac.txt"
        table = read_table(path)
        fit = fit_second_order(column(table, "frequency", path), column(table, "zt", path))
        parameters[f"zt_{name}"] = fit["zt"]
        parameters[f"f0_{name}"] = fit["f0"]
        parameters[f"q_{name}"] = fit["q"]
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


NOISE_DECK = ROOT / "benches" / "noise_fast.sp"
NODESET_FILE = "noise_nodeset.inc"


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
    comparator = fit_comparator_block(folder, includes, branch_cm, vddd)
    report("dac_step_mv", volts_per_code * 1e3)
    # The model makes no noise; the record draws the comparator input noise from this figure.
    noise = {"branch_rms": branch_noise(folder, includes)}
    return {"tia": tia, "postamp": postamp, "dac": dac, "comparator": comparator, "noise": noise}


def print_parameters(parameters):
    for block, values in parameters.items():
        for name, value in values.items():
            report(f"{block}_{name}", value)


# Record of the search around the model

CLOCK_PERIOD_S = 5e-9
# A slot holds one search: the calibrate edge at 20 ns, the synchroniser and at most
# seven trials of 4 settling cycles and 128 votes (924 cycles), with cycles to spare.
SLOT_CYCLES = 945
SLOT_S = SLOT_CYCLES * CLOCK_PERIOD_S
# The calibrate edge at 20 ns into a slot reaches the logic as a start on this clock edge.
START_EDGE = 6
RECORD_SEED = 20261221
RECORD_SPAN_V = 0.090
BOUNDARY_BITS = (6, 5, 4, 3, 2)
# Offsets near a boundary lie within this distance of it, so that the quick votes split.
BOUNDARY_SPREAD_V = 0.5e-3
CODE_BITS = 7
SETTLE_CYCLES = 4
QUICK_VOTES = 16
FULL_VOTES = 128
SIDES = ("lo", "hi")


def boundary_codes(bits=BOUNDARY_BITS):
    """Calibration codes whose trial decides each of the given bits."""
    codes = []
    for bit in bits:
        codes.extend(unsigned - 64 for unsigned in range(1 << bit, 128, 1 << (bit + 1)))
    return sorted(codes)


def record_offsets(searches, step_v, comparator_offset_v, rng):
    """Offsets at a comparator input: half spread over the span, half near decision boundaries.

    During the search the half cell adds a quarter step, so the trial of code c is decided
    where the offset less the comparator's own is (c + 0.25) steps.
    """
    spread = searches // 2
    offsets = list(rng.uniform(-RECORD_SPAN_V, RECORD_SPAN_V, spread))
    codes = boundary_codes()
    for index in range(searches - spread):
        code = codes[index % len(codes)]
        centre = comparator_offset_v + (code + 0.25) * step_v
        offsets.append(centre + rng.uniform(-BOUNDARY_SPREAD_V, BOUNDARY_SPREAD_V))
    kinds = np.array(["span"] * spread + ["boundary"] * (searches - spread))
    order = rng.permutation(searches)
    return np.asarray(offsets)[order], kinds[order]


def search(margins):
    """The search of the calibration logic, clock edge by clock edge, for one comparator pair.

    margins[side](edge, trial) is the comparator input at that clock edge less its trip
    point, with the DAC at the given offset-binary trial code. Returns the calibration
    codes in two's complement and the edge on which cal_busy fell, or None if it did not.
    """
    trial = {side: 64 for side in SIDES}
    synced = {side: [0, 0] for side in SIDES}
    ones = {side: 0 for side in SIDES}
    decided = {side: False for side in SIDES}
    keep = {side: False for side in SIDES}
    state, bit, settle, votes = "settle", 6, 0, 0
    for edge in range(START_EDGE + 1, SLOT_CYCLES):
        # comparator outputs on this edge, before the registers move
        outputs = {side: int(margins[side](edge, trial[side]) > 0) for side in SIDES}
        if state == "settle":
            settle += 1
            if settle == SETTLE_CYCLES:
                state, votes = "vote", 0
                ones = {side: 0 for side in SIDES}
                decided = {side: False for side in SIDES}
        elif state == "vote":
            votes += 1
            for side in SIDES:
                ones[side] += synced[side][1]
                if decided[side]:
                    continue
                if votes == QUICK_VOTES and ones[side] in (0, QUICK_VOTES):
                    decided[side], keep[side] = True, ones[side] > 0
                elif votes == FULL_VOTES:
                    decided[side], keep[side] = True, ones[side] > FULL_VOTES // 2
            if all(decided.values()):
                mask = 1 << bit
                for side in SIDES:
                    if not keep[side]:
                        trial[side] &= ~mask
                if bit == 0:
                    return {side: trial[side] - 64 for side in SIDES}, edge
                bit -= 1
                for side in SIDES:
                    trial[side] |= 1 << bit
                state, settle = "settle", 0
        for side in SIDES:
            synced[side] = [outputs[side], synced[side][0]]
    return None, None


def static_margins(offset, noise, step_v, comparator_offset_v):
    """Comparator input less its trip point, from the model's DAC step and comparator offset.

    The model's poles settle within a clock cycle, so each edge sees the trial set on the
    edge before and the noise sample held since the falling edge between them.
    """
    def margin(edge, trial):
        code = trial - 64
        return offset + noise[edge] - comparator_offset_v - step_v * (code + 0.25)
    return margin


def write_offset_source(path, offsets, noise):
    """filesource table: each comparator's offset plus its noise sample of each clock cycle.

    Sample n is held from the falling edge before clock edge n, so that the comparator has
    settled before the edge on which the logic samples it.
    """
    lines = []
    for slot in range(len(offsets["lo"])):
        start = slot * SLOT_S
        for cycle in range(SLOT_CYCLES):
            values = [offsets[side][slot] + noise[side][slot, cycle] for side in SIDES]
            time = start + cycle * CLOCK_PERIOD_S
            lines.append(f"{time:.6e} {values[0]:.6e} {values[1]:.6e}")
    path.write_text("\n".join(lines) + "\n")


def codes_from_record(path, searches, vddd):
    """Code of each comparator at the end of each slot, in two's complement."""
    table = read_table(path)
    time = column(table, "time", path)
    level = vddd / 2
    codes = {side: [] for side in SIDES}
    for slot in range(searches):
        when = (slot + 1) * SLOT_S
        index = int(np.argmin(np.abs(time - when)))
        if abs(time[index] - when) > 1e-12:
            raise DataError(f"{path}: no point at the end of slot {slot} ({when:g} s)")
        if column(table, "busy", path)[index] > level:
            raise DataError(f"{path}: search {slot} still busy at the end of its slot")
        for side, prefix in (("lo", "clo"), ("hi", "chi")):
            unsigned = 0
            for bit in range(CODE_BITS):
                value = column(table, f"{prefix}{bit}", path)[index]
                if abs(value - level) < level / 2:
                    raise DataError(f"{path}: bit {prefix}{bit} at {value:.3f} V after search {slot}")
                unsigned |= int(value > level) << bit
            codes[side].append(unsigned - 128 if unsigned & 64 else unsigned)
    return {side: np.asarray(values) for side, values in codes.items()}


def threshold_errors(codes, offsets, step_v, comparator_offset_v):
    """Trip point at the post-amplifier output after calibration, with threshold code 0.

    After the search the half cell moves to the other side, which adds half a step.
    """
    return step_v * (np.asarray(codes) + 0.75) - (np.asarray(offsets) - comparator_offset_v)


def record_statistics(errors_v):
    errors = np.asarray(errors_v, dtype=float) * 1e3
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise DataError("too few threshold errors, or one that is not finite")
    mean = float(np.mean(errors))
    sigma = float(np.std(errors, ddof=1))
    return {
        "searches": int(errors.size),
        "mean_mv": mean,
        "sigma_mv": sigma,
        "three_sigma_mv": abs(mean) + 3 * sigma,
        "worst_mv": float(errors[np.argmax(np.abs(errors))]),
    }


def record_deck(osdi, parameters, searches, vddd):
    params = {"vdd": parameters["tia"]["vdd"], "vddd": vddd, "slot": SLOT_S}
    text = compose(DECKS / "record.sp", [], params)
    lines = text.splitlines()
    # The last point lies a cycle past the end of the last slot, so interp writes that slot's end.
    lines[1:1] = [model_cards(parameters), f".csparam record_step={SLOT_S:.9g}",
                  f".csparam record_stop={SLOT_S * searches + CLOCK_PERIOD_S:.9g}"]
    return "\n".join(lines).replace("$OSDI", str(osdi)) + "\n"


def corner_inputs(runs, corner):
    """Fitted parameters and branch noise of the model bench at one corner."""
    path = runs / f"fit_{corner}" / "spec" / "model" / corner / PARAMETERS_FILE
    if not path.is_file():
        raise DataError(f"{path}: no model parameters (did the model bench run at {corner}?)")
    try:
        parameters = json.loads(path.read_text())
        step = 2 * parameters["postamp"]["rload"] * parameters["dac"]["lsb"]
        comparator_offset = parameters["comparator"]["voffset"]
        vddd = parameters["dac"]["vddd"]
        noise = float(parameters["noise"]["branch_rms"])
    except (ValueError, KeyError, TypeError) as error:
        raise DataError(f"{path}: garbled parameters ({error})") from None
    if not 0 < noise < 0.1:
        raise DataError(f"{path}: branch noise of {noise:g} V")
    return parameters, step, comparator_offset, vddd, noise


def record_corner(runs, corner, searches, checked, seed):
    parameters, step, comparator_offset, vddd, noise_v = corner_inputs(runs, corner)
    rng = np.random.default_rng(seed)
    offsets, kinds = {}, {}
    for side in SIDES:
        offsets[side], kinds[side] = record_offsets(searches, step, comparator_offset, rng)
    noise = {side: rng.normal(0.0, noise_v, (searches, SLOT_CYCLES)) for side in SIDES}

    progress(f"{corner}: {searches} searches around the model")
    codes = {side: np.zeros(searches, dtype=int) for side in SIDES}
    lengths = np.zeros(searches, dtype=int)
    for index in range(searches):
        margins = {
            side: static_margins(offsets[side][index], noise[side][index], step, comparator_offset)
            for side in SIDES
        }
        found, edge = search(margins)
        if found is None:
            raise DataError(f"{corner}: search {index} did not end within its slot")
        for side in SIDES:
            codes[side][index] = found[side]
        lengths[index] = edge - START_EDGE

    # Check the first searches through Icarus and the compiled model, on the same samples.
    folder = (runs / f"record_{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(folder)
    write_offset_source(
        folder / "record_offsets.txt",
        {side: offsets[side][:checked] for side in SIDES},
        {side: noise[side][:checked] for side in SIDES},
    )
    ngspice(folder, "record", record_deck(osdi, parameters, checked, vddd))
    simulated = codes_from_record(folder / "record_codes.txt", checked, vddd)
    disagreements = sum(
        int(np.count_nonzero(simulated[side] != codes[side][:checked])) for side in SIDES
    )
    # The errors take the logic's own codes wherever a search ran through Icarus.
    for side in SIDES:
        codes[side][:checked] = simulated[side]

    errors = {side: threshold_errors(codes[side], offsets[side], step, comparator_offset) for side in SIDES}
    return {
        "corner": corner,
        "step_mv": step * 1e3,
        "comparator_offset_mv": comparator_offset * 1e3,
        "noise_mv": noise_v * 1e3,
        "statistics": {side: record_statistics(errors[side]) for side in SIDES},
        "both": record_statistics(np.concatenate([errors[side] for side in SIDES])),
        "boundary_worst_mv": float(max(
            np.max(np.abs(errors[side][kinds[side] == "boundary"])) for side in SIDES
        ) * 1e3),
        "saturated": int(sum(np.count_nonzero(np.abs(codes[side]) >= 63) for side in SIDES)),
        "cycles_mean": float(np.mean(lengths)),
        "cycles_max": int(np.max(lengths)),
        "checked": checked,
        "disagreements": disagreements,
        "searches": searches,
    }


def untrimmed_offsets(path):
    """Untrimmed offset sigma by corner and comparator from the mismatch record's section on it."""
    if not path.is_file():
        raise DataError(f"{path}: no mismatch record")
    sigmas = {}
    section = False
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            section = line.strip() == "## Untrimmed offset"
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not section or len(cells) != 7 or cells[1] not in ("low", "high"):
            continue
        try:
            sigmas[(cells[0], cells[1])] = (float(cells[4]), cells[2].split()[0])
        except (ValueError, IndexError):
            raise DataError(f"{path}: unparsed line {line!r}") from None
    if not sigmas:
        raise DataError(f"{path}: no untrimmed offset table")
    return sigmas


def record_page(results, untrimmed, command, date):
    lines = [
        "# Calibration record of the Verilog-A model",
        "",
        f"Generated by `python3 -m measure.model record`, which `{command}` calls, on {date}. Every",
        "figure on this page is a model estimate: the search runs around the Verilog-A channel",
        "model, whose parameters the model bench fitted at each corner from block simulations with",
        "the TIA core extracted from its layout and every other block as a schematic.",
        "",
        "## What was run",
        "",
        "At each corner, the model bench of signoff/essrx.toml fitted the model and ran the noise_fast",
        "deck for the .noise estimate of the noise at branch A from 10 kHz to 1 GHz. A comparator",
        "offset and a noise sample per clock cycle were drawn with a fixed seed. Half of the",
        f"offsets are spread evenly over +-{RECORD_SPAN_V * 1e3:.0f} mV and half lie within",
        f"{BOUNDARY_SPREAD_V * 1e3:.1f} mV of a decision boundary of bits 6 to 2, where the 16 quick",
        "votes split. The noise is white and Gaussian, one independent sample per 5 ns clock cycle,",
        "and the comparators' own noise is not in it.",
        "",
        "Each corner ran its first searches (the column \"Searches through Icarus\" below) in one",
        "ngspice transient: rtl/calibration.sv in Icarus (d_cosim) around the compiled model, one",
        "search per slot of 945 clock cycles, with the offsets and noise samples as a table source",
        "at the comparator inputs. Every search was also stepped clock edge by clock edge in Python,",
        "as the algorithm of the calibration logic around the model's static transfer (DAC step,",
        "half cell, comparator offset), which holds because the model settles within a clock cycle.",
        "The threshold errors take the Icarus run's codes where a search ran there and the Python",
        "search's elsewhere; the codes of the two are compared below.",
        "",
        "The threshold error is the trip point at the post-amplifier output after calibration with",
        "threshold code 0. Its 3-sigma value is the magnitude of the mean plus three sigma.",
        "",
        "## Threshold error after calibration",
        "",
        "| Corner | Searches per comparator | Noise (mV rms) | DAC step (mV) | 3 sigma, both (mV) | Worst, both (mV) | Worst near a boundary (mV) | Low mean, sigma (mV) | High mean, sigma (mV) | Untrimmed offset sigma, low and high (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        corner = result["corner"]
        low = result["statistics"]["lo"]
        high = result["statistics"]["hi"]
        if (corner, "low") in untrimmed and (corner, "high") in untrimmed:
            spread = f"{untrimmed[(corner, 'low')][0]:.2f}, {untrimmed[(corner, 'high')][0]:.2f} ({untrimmed[(corner, 'low')][1]} seeds)"
        else:
            spread = "not in the mismatch record"
        lines.append(
            f"| {corner} | {result['searches']} | {result['noise_mv']:.2f} | {result['step_mv']:.3f} "
            f"| {result['both']['three_sigma_mv']:.2f} | {result['both']['worst_mv']:.2f} "
            f"| {result['boundary_worst_mv']:.2f} "
            f"| {low['mean_mv']:.2f}, {low['sigma_mv']:.2f} | {high['mean_mv']:.2f}, {high['sigma_mv']:.2f} | {spread} |"
        )
    lines += [
        "",
        "The untrimmed offset sigma comes from the offset bench over mismatch seeds in the mismatch",
        "record, on the transistors, and is placed here for comparison.",
        "",
        "## Searches",
        "",
        "| Corner | Mean length (cycles) | Longest (cycles) | Codes at the end of the span | Searches through Icarus | Codes that differ |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result['corner']} | {result['cycles_mean']:.0f} | {result['cycles_max']} | {result['saturated']} "
            f"| {result['checked']} per comparator | {result['disagreements']} |"
        )
    missing = [result["corner"] for result in results if result["disagreements"]]
    lines += ["", (
        "Every checked code agreed." if not missing else
        f"Codes differ at {', '.join(missing)}: the Python search does not follow the logic there, so those corners' figures are not a record of it."
    ), ""]
    return "\n".join(lines)


def record_main(argv):
    import argparse
    import datetime

    parser = argparse.ArgumentParser(prog="python3 -m measure.model record")
    parser.add_argument("runs", type=Path)
    parser.add_argument("page", type=Path)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--searches", type=int, required=True)
    parser.add_argument("--checked", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--mismatch", type=Path, default=ROOT / "doc" / "results" / "mismatch.md")
    parser.add_argument("--command", default="make model-record")
    options = parser.parse_args(argv)
    if options.searches < 2 or not 0 < options.checked <= options.searches:
        raise DataError("searches must be at least 2 and checked between 1 and searches")
    if options.jobs < 1:
        raise DataError("jobs must be at least 1")

    untrimmed = untrimmed_offsets(options.mismatch)
    # One process per corner, each running one single-threaded ngspice.
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=min(options.jobs, len(options.corners))) as pool:
        futures = [
            pool.submit(record_corner, options.runs, corner, options.searches, options.checked,
                        RECORD_SEED + number)
            for number, corner in enumerate(options.corners)
        ]
        done = [future.result() for future in futures]
    results = []
    for corner, result in zip(options.corners, done):
        report(f"{corner}_three_sigma_mv", result["both"]["three_sigma_mv"])
        report(f"{corner}_worst_mv", result["both"]["worst_mv"])
        report(f"{corner}_disagreements", result["disagreements"])
        results.append(result)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    options.page.write_text(record_page(results, untrimmed, options.command, date))
    progress(f"wrote {options.page}")
    return 1 if any(result["disagreements"] for result in results) else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "record":
        try:
            return record_main(argv[1:])
        except DataError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    if argv:
        print("usage: python3 -m measure.model [record RUNS PAGE ...]", file=sys.stderr)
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
