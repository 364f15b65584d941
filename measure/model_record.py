# Calibration record around the Verilog-A model
import argparse
import datetime
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .benches import progress, report
from .data import DataError, column, read_table
from .model import DECKS, PARAMETERS_FILE, ROOT, compile_model, compose, model_cards, ngspice

CLOCK_PERIOD_S = 5e-9
# A slot holds one search: the calibrate edge at 20 ns, the synchroniser and the
# longest search of 364 cycles, with cycles to spare.
SLOT_CYCLES = 400
SLOT_S = SLOT_CYCLES * CLOCK_PERIOD_S
# The calibrate edge at 20 ns into a slot reaches the logic as a start on this clock edge.
START_EDGE = 6
RECORD_SEED = 20261221
RECORD_SPAN_V = 0.090
BOUNDARY_BITS = (6, 5, 4, 3, 2)
# Offsets near a boundary lie within this distance of it, so that the coarse votes split.
BOUNDARY_SPREAD_V = 0.5e-3
CODE_BITS = 7
SIDES = ("lo", "hi")

# Threshold codes of the benches, and the nominal step that the threshold error is taken against
THRESHOLD_CODES = {"lo": 27, "hi": 40}
NOMINAL_STEP_V = 1.5e-3

# DAC step error of each locked corner, from the DAC step jig on the final cells. ss_cold has no
# figure of its own, because the jig lost the operating point of one code there. It takes the
# ss_hot figure: every earlier table of the jig put ss_cold within 0.45% of ss_hot, on its less
# negative side, so the ss_hot figure is the larger error of the two.
STEP_ERRORS = {"tt": -0.0025, "ss_hot": -0.0129, "ss_cold": -0.0129, "ff_cold": 0.0081}

# Offsets of the parts: a normal spread of about the untrimmed offset sigma with the input
# clamp, 11.8 and 13.6 mV at tt (note "Untrimmed offset with the input clamp"), clipped
# to the span.
PART_OFFSET_SIGMA_V = 0.012

# The search of rtl/calibration.sv
SETTLE_CYCLES = 4
COARSE_LEAD = 8
COARSE_VOTES = {6: 24, 5: 16, 4: 16, 3: 12, 2: 12}
QUICK_VOTES = 16
FULL_VOTES = 128
STEP_ONE = 24
STEP_TWO = 72
LONGEST_SEARCH_CYCLES = (
    sum(SETTLE_CYCLES + votes for votes in COARSE_VOTES.values()) + 2 * (SETTLE_CYCLES + FULL_VOTES)
)


def boundary_codes(bits=BOUNDARY_BITS):
    """Calibration codes whose trial decides each of the given bits."""
    codes = []
    for bit in bits:
        codes.extend(unsigned - 64 for unsigned in range(1 << bit, 128, 1 << (bit + 1)))
    return sorted(codes)


def record_offsets(searches, step_v, comparator_offset_v, rng):
    """Offsets at a comparator input: half from the parts' spread, half near decision boundaries.

    During the search the half cell adds a quarter step, so the trial of code c is decided
    where the offset less the comparator's own is (c + 0.25) steps.
    """
    parts = searches // 2
    limit = RECORD_SPAN_V
    offsets = list(comparator_offset_v + np.clip(rng.normal(0.0, PART_OFFSET_SIGMA_V, parts), -limit, limit))
    codes = boundary_codes()
    for index in range(searches - parts):
        code = codes[index % len(codes)]
        centre = comparator_offset_v + (code + 0.25) * step_v
        offsets.append(centre + rng.uniform(-BOUNDARY_SPREAD_V, BOUNDARY_SPREAD_V))
    kinds = np.array(["part"] * parts + ["boundary"] * (searches - parts))
    order = rng.permutation(searches)
    return np.asarray(offsets)[order], kinds[order]


def final_code(kept, first_keep, first_quick, first_count, last_quick, last_count):
    """Code after bit 0, from the two last trials, as the logic forms it."""
    if first_quick and last_quick:
        return kept
    lower = (kept & 0b1111100) | (0b10 if first_keep else 0b01)
    excess = first_count + last_count - FULL_VOTES
    if excess >= STEP_TWO:
        lower += 2
    elif excess >= STEP_ONE:
        lower += 1
    elif excess <= -STEP_TWO:
        lower -= 2
    elif excess <= -STEP_ONE:
        lower -= 1
    return min(127, max(0, lower))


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
    quick = {side: False for side in SIDES}
    first = {side: (False, False, 0) for side in SIDES}
    state, bit, settle, votes = "settle", 6, 0, 0
    allowance = COARSE_VOTES[6]
    for edge in range(START_EDGE + 1, SLOT_CYCLES):
        # comparator outputs on this edge, before the registers move
        outputs = {side: int(margins[side](edge, trial[side]) > 0) for side in SIDES}
        if state == "settle":
            settle += 1
            if settle == SETTLE_CYCLES:
                state, votes = "vote", 0
                ones = {side: 0 for side in SIDES}
                decided = {side: False for side in SIDES}
                quick = {side: False for side in SIDES}
        elif state == "vote":
            votes += 1
            for side in SIDES:
                ones[side] += synced[side][1]
                if decided[side]:
                    continue
                if bit >= 2:
                    lead = 2 * ones[side] - votes
                    if abs(lead) >= COARSE_LEAD or votes == allowance:
                        decided[side], keep[side] = True, lead > 0
                elif votes == QUICK_VOTES and ones[side] in (0, QUICK_VOTES):
                    decided[side], keep[side], quick[side] = True, ones[side] > 0, True
                elif votes == FULL_VOTES:
                    decided[side], keep[side] = True, ones[side] > FULL_VOTES // 2
            if all(decided.values()):
                mask = 1 << bit
                counts = {
                    side: (FULL_VOTES if keep[side] else 0) if quick[side] else ones[side]
                    for side in SIDES
                }
                if bit >= 2:
                    allowance = COARSE_VOTES.get(bit - 1, 0) + allowance - votes
                for side in SIDES:
                    if not keep[side]:
                        trial[side] &= ~mask
                if bit == 1:
                    first = {side: (keep[side], quick[side], counts[side]) for side in SIDES}
                if bit == 0:
                    found = {
                        side: final_code(trial[side], *first[side], quick[side], counts[side])
                        for side in SIDES
                    }
                    return {side: found[side] - 64 for side in SIDES}, edge
                bit -= 1
                for side in SIDES:
                    trial[side] |= 1 << bit
                state, settle = "settle", 0
        for side in SIDES:
            synced[side] = [outputs[side], synced[side][0]]
    return None, None


def static_margins(offset, noise, step_v, comparator_offset_v):
    """Comparator input less its trip point, from the DAC step and the comparator offset.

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


def threshold_errors(codes, offsets, step_v, comparator_offset_v, threshold_code=0):
    """Threshold error at the post-amplifier output after calibration.

    The DAC code in use is the threshold code plus the calibration code (kept inside the
    span), and after the search the half cell moves to the other side, which adds half a
    step. The error is the trip point less the offset and less the threshold code times
    the nominal step.
    """
    used = np.clip(np.asarray(codes) + threshold_code, -64, 63)
    trip = step_v * (used + 0.75) - (np.asarray(offsets) - comparator_offset_v)
    return trip - threshold_code * NOMINAL_STEP_V


def in_span(codes, threshold_code):
    """Whether the threshold code plus each calibration code stays inside the DAC span."""
    total = np.asarray(codes) + threshold_code
    return (total >= -64) & (total <= 63)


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


def worse_side(statistics):
    """Name of the comparator whose 3-sigma error is larger."""
    if set(statistics) != set(SIDES):
        raise DataError(f"statistics of {', '.join(statistics) or 'no comparator'}, not of both")
    return max(SIDES, key=lambda side: statistics[side]["three_sigma_mv"])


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
        rload = float(parameters["postamp"]["rload"])
        comparator_offset = float(parameters["comparator"]["voffset"])
        vddd = float(parameters["dac"]["vddd"])
        noise = float(parameters["noise"]["branch_rms"])
    except (ValueError, KeyError, TypeError) as error:
        raise DataError(f"{path}: garbled parameters ({error}); the record needs the noise, "
                        "which the model bench adds when MODEL_NOISE=1") from None
    if not 0 < noise < 0.1 or not rload > 0:
        raise DataError(f"{path}: branch noise of {noise:g} V, load of {rload:g} Ohm")
    if corner not in STEP_ERRORS:
        raise DataError(f"no DAC step error for corner {corner}")
    # The model's DAC takes the jig's step in place of its fitted one.
    step = NOMINAL_STEP_V * (1 + STEP_ERRORS[corner])
    parameters["dac"]["lsb"] = step / (2 * rload)
    # The comparator's stage takes the preamplifier's pole in place of the slower one fitted
    # for the leading-edge delay, so that it settles within the half cycle for which each
    # noise sample is held, as the Python search takes it to.
    try:
        parameters["comparator"]["fpole"] = float(parameters["preamp"]["fpole"])
    except (KeyError, TypeError, ValueError) as error:
        raise DataError(f"{path}: garbled parameters ({error})") from None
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

    # A part whose threshold plus calibration code leaves the span is clamped there (cal_sat),
    # which is the trim range's limit and not the search's, so it is counted apart.
    inside = {side: in_span(codes[side], THRESHOLD_CODES[side]) for side in SIDES}
    parts = {}
    for side in SIDES:
        errors = threshold_errors(codes[side], offsets[side], step, comparator_offset, THRESHOLD_CODES[side])
        parts[side] = record_statistics(errors[(kinds[side] == "part") & inside[side]])
    # rounding and noise alone, as at threshold code 0
    plain = {side: threshold_errors(codes[side], offsets[side], step, comparator_offset) for side in SIDES}
    return {
        "corner": corner,
        "step_mv": step * 1e3,
        "step_error_pct": STEP_ERRORS[corner] * 100,
        "comparator_offset_mv": comparator_offset * 1e3,
        "noise_mv": noise_v * 1e3,
        "parts": parts,
        "worse": worse_side(parts),
        "plain": record_statistics(np.concatenate([plain[side][kinds[side] == "part"] for side in SIDES])),
        "boundary_worst_mv": float(max(
            np.max(np.abs(plain[side][kinds[side] == "boundary"])) for side in SIDES
        ) * 1e3),
        "clamped_parts": {side: int(np.count_nonzero((kinds[side] == "part") & ~inside[side])) for side in SIDES},
        "saturated": int(sum(np.count_nonzero((codes[side] >= 63) | (codes[side] <= -64)) for side in SIDES)),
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


def record_page(results, untrimmed, command, date, commit):
    lines = [
        "# Calibration record of the Verilog-A model",
        "",
        f"Generated by `python3 -m measure.model_record`, which `{command}` calls, on {date} at",
        f"commit {commit}. Every figure on this page is a model estimate: the search runs around the",
        "Verilog-A channel model, whose parameters the model bench fitted at each corner from block",
        "simulations with the TIA core extracted from its layout and every other block as a schematic.",
        "",
        "## What was run",
        "",
        "At each corner, the model bench of signoff/essrx.toml fitted the model and ran the noise_fast",
        "deck for the .noise estimate of the noise at branch A from 10 kHz to 1 GHz. The DAC step of",
        "the model is the DAC step jig's figure at that corner, which replaces the fitted one, and ss_cold",
        "takes the ss_hot figure because the jig has none of its own there. The comparator's stage",
        "takes the preamplifier's pole, which settles within the half cycle for which each noise sample",
        "is held, in place of the slower pole fitted for the leading-edge delay. Comparator offsets and a",
        "noise sample per clock cycle were drawn with a fixed seed. Half of the offsets are the parts:",
        f"a normal spread with a sigma of {PART_OFFSET_SIGMA_V * 1e3:.0f} mV, about the untrimmed offset with the input",
        "clamp. The other half lie within",
        f"{BOUNDARY_SPREAD_V * 1e3:.1f} mV of a decision boundary of bits 6 to 2, where the coarse votes split.",
        "The noise is white and Gaussian, one independent sample per 5 ns clock cycle, and the",
        "comparators' own noise is not in it.",
        "",
        "Each corner ran its first searches (the column \"Searches through Icarus\" below) in one",
        "ngspice transient: rtl/calibration.sv in Icarus (d_cosim) around the compiled model, one",
        f"search per slot of {SLOT_CYCLES} clock cycles, with the offsets and noise samples as a table source",
        "at the comparator inputs and the threshold pins at codes 27 and 40. Every search was also",
        "stepped clock edge by clock edge in Python, as the algorithm of the calibration logic around",
        "the model's static transfer (DAC step, half cell, comparator offset), which holds because the",
        "model settles within a clock cycle. The threshold errors take the Icarus run's codes where a",
        "search ran there and the Python search's elsewhere, and the codes of the two are compared below.",
        "",
        "The threshold error is the trip point at the post-amplifier output after calibration, with the",
        "low comparator at threshold code 27 and the high one at code 40, less the offset and less the",
        "code times 1.5 mV, so it holds the rounding, the decision noise and the DAC step error. Its",
        "3-sigma value is the magnitude of the mean plus three sigma, over the parts' offsets of the",
        "comparator with the larger figure. A part whose threshold plus calibration code leaves the DAC",
        "span is clamped there, which the trim range and not the search decides, so it is left out of",
        "these figures and counted. The column of rounding and noise alone takes the same codes of both",
        "comparators' parts at threshold code 0, where neither the DAC step error nor the span reaches",
        "the error, and so does the worst error of the offsets near a boundary.",
        "",
        "## Threshold error after calibration",
        "",
        "| Corner | Noise (mV rms) | DAC step (mV) | 3 sigma (mV) | Worse comparator | Low mean, sigma (mV) | High mean, sigma (mV) | Parts clamped, low and high | 3 sigma of rounding and noise alone (mV) | Worst near a boundary (mV) | Untrimmed offset sigma, low and high (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        corner = result["corner"]
        low = result["parts"]["lo"]
        high = result["parts"]["hi"]
        worse = result["parts"][result["worse"]]
        if (corner, "low") in untrimmed and (corner, "high") in untrimmed:
            spread = f"{untrimmed[(corner, 'low')][0]:.2f}, {untrimmed[(corner, 'high')][0]:.2f} ({untrimmed[(corner, 'low')][1]} seeds)"
        else:
            spread = "not in the mismatch record"
        lines.append(
            f"| {corner} | {result['noise_mv']:.2f} | {result['step_mv']:.4f} ({result['step_error_pct']:+.2f}%) "
            f"| {worse['three_sigma_mv']:.2f} | {'low' if result['worse'] == 'lo' else 'high'} "
            f"| {low['mean_mv']:.2f}, {low['sigma_mv']:.2f} | {high['mean_mv']:.2f}, {high['sigma_mv']:.2f} "
            f"| {result['clamped_parts']['lo']}, {result['clamped_parts']['hi']} "
            f"| {result['plain']['three_sigma_mv']:.2f} "
            f"| {result['boundary_worst_mv']:.2f} | {spread} |"
        )
    lines += [
        "",
        f"Each corner ran {results[0]['searches'] if results else 0} searches per comparator, half of them parts.",
        "The untrimmed offset sigma comes from the offset bench over mismatch seeds in the mismatch",
        "record, on the transistors, and is placed here for comparison.",
        "",
        "## Searches",
        "",
        f"The longest search that the logic allows takes {LONGEST_SEARCH_CYCLES} cycles.",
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_record")
    parser.add_argument("runs", type=Path)
    parser.add_argument("page", type=Path)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--searches", type=int, required=True)
    parser.add_argument("--checked", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--mismatch", type=Path, default=ROOT / "doc" / "results" / "mismatch.md")
    parser.add_argument("--command", default="make model-record")
    parser.add_argument("--commit", default="unknown")
    options = parser.parse_args(argv)
    try:
        if options.searches < 4 or not 0 < options.checked <= options.searches:
            raise DataError("searches must be at least 4 and checked between 1 and searches")
        if options.jobs < 1:
            raise DataError("jobs must be at least 1")

        untrimmed = untrimmed_offsets(options.mismatch)
        # one process per corner, each running one single-threaded ngspice
        with ProcessPoolExecutor(max_workers=min(options.jobs, len(options.corners))) as pool:
            futures = [
                pool.submit(record_corner, options.runs, corner, options.searches, options.checked,
                            RECORD_SEED + number)
                for number, corner in enumerate(options.corners)
            ]
            results = [future.result() for future in futures]
        for result in results:
            corner = result["corner"]
            report(f"{corner}_three_sigma_mv", result["parts"][result["worse"]]["three_sigma_mv"])
            report(f"{corner}_rounding_noise_three_sigma_mv", result["plain"]["three_sigma_mv"])
            report(f"{corner}_cycles_max", result["cycles_max"])
            report(f"{corner}_disagreements", result["disagreements"])
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        options.page.write_text(record_page(results, untrimmed, options.command, date, options.commit))
        progress(f"wrote {options.page}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if any(result["disagreements"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
