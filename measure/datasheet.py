# Datasheet plots and tables
import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker

from . import mismatch, walk
from .benches import (
    FAST_MIDBAND_HZ,
    FUNCTION_PULSES,
    LSB_MV,
    NOISE_BAND_HZ,
    SLOW_MIDBAND_HZ,
    WALK_PEAKS_UA,
    WALK_FWHM_S,
    WALK_PULSE_S,
    logic_level,
)
from .data import DataError, column, read_table
from .signals import ac_figures, count_marks, crossings, integrated_rms

CLOCK_PERIOD_S = 5e-9
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SCRIPT = "measure/datasheet.py"

# Characteristics in datasheet order: (kind, source, parameter, conditions, unit).
# A "row" is a row of values.csv, a "figure" one that a bench printed in its post.log.
CHARACTERISTICS = (
    ("row", "fast_bandwidth", "-3 dB bandwidth", "fast range", None),
    ("row", "fast_transimpedance", "Midband transimpedance", "fast range, 10 MHz", None),
    ("figure", "ac_fast.peaking_db", "Peaking", "fast range", "dB"),
    ("figure", "ac_slow.bw_mhz", "-3 dB bandwidth", "slow range", "MHz"),
    ("row", "slow_transimpedance", "Midband transimpedance", "slow range, 1 MHz", None),
    ("row", "fast_noise", "Input-referred noise, 10 kHz to 1 GHz (.noise estimate)", "fast range", None),
    ("figure", "noise_fast.out_rms_uv", "Output noise at branch A, 10 kHz to 1 GHz (.noise estimate)", "fast range", "uV"),
    ("row", "jitter", "Jitter at SNR 10 (estimate from .noise and slew)", "fast range", None),
    ("row", "phase_margin", "Lowest phase margin", "every loop, both ranges", None),
    ("figure", "stability.inner_fast_peak_db", "Peak loop gain of the inner gmf loop", "fast range", "dB"),
    ("figure", "stability.inner_slow_peak_db", "Peak loop gain of the inner gmf loop", "slow range", "dB"),
    ("row", "threshold_error", "Threshold error after calibration", "both comparators", None),
    ("row", "untrimmed_offset", "Untrimmed offset (larger of the two comparators)", "calibration code times 1.5 mV", None),
    ("figure", "walk.delay_20ua_ns", "Leading-edge delay", "20 uA peak, code 27", "ns"),
    ("figure", "walk.delay_250ua_ns", "Leading-edge delay", "250 uA peak, code 27", "ns"),
    ("row", "walk", "Leading-edge walk", "20 to 250 uA peak, code 27", None),
    ("row", "function", "Timing marks (of 8)", "both ranges, codes 27 and 40", None),
    ("row", "supply_power", "Supply power", "both supplies, pulse windows", None),
    ("row", "startup", "Settling after a 100 ns supply ramp", "bias, common-mode loops, comparators", None),
    ("row", "model_agreement", "Model against transistors, midband transimpedance", "both ranges", None),
)

# Rows that no transistor bench makes: what the figure was taken from, and over what.
# The logic and flow benches run no corner, and signoff files their figures under tt.
ROW_SOURCES = {
    "model_agreement": (None, "Verilog-A model against TIA extracted, rest schematic"),
    "model_slow_transimpedance": (None, "Verilog-A model fitted to TIA extracted, rest schematic"),
    "logic_bench": ("no corner", "logic simulation in Icarus"),
    "logic_reset": ("no corner", "logic simulation in Icarus"),
    "search_cases": ("no corner", "logic simulation in Icarus"),
    "flow_violations": ("slow and fast Liberty", "stock OpenROAD flow"),
    "flow_setup_slack": ("slow and fast Liberty", "stock OpenROAD flow"),
    "flow_hold_slack": ("slow and fast Liberty", "stock OpenROAD flow"),
}

CHARACTERISTICS_HEADER = ("Parameter", "Conditions", "Over", "Min", "Typ", "Max", "Unit", "Limit", "Simulated")

# Loop figures of the stability bench: (figure, loop, unit)
LOOP_FIGURES = (
    ("pm_outer_fast_deg", "Outer loop phase margin, fast range", "deg"),
    ("pm_outer_slow_deg", "Outer loop phase margin, slow range", "deg"),
    ("pm_cm_fast_deg", "Common-mode loop phase margin, fast range", "deg"),
    ("pm_cm_slow_deg", "Common-mode loop phase margin, slow range", "deg"),
    ("pm_bias_deg", "Bias opamp loop phase margin", "deg"),
    ("outer_fast_dc_db", "Outer loop gain at DC (core gain)", "dB"),
    ("inner_fast_peak_db", "Inner gmf loop, peak loop gain, fast range", "dB"),
    ("inner_slow_peak_db", "Inner gmf loop, peak loop gain, slow range", "dB"),
    ("inner_fast_dc_db", "Inner gmf loop gain at DC", "dB"),
)

# Large-signal and start-up figures: (bench, figure, label, unit)
EVENT_FIGURES = (
    ("overload", "input_max_fast_v", "Highest input, 20 mA in 300 ps, fast range", "V"),
    ("overload", "input_max_slow_v", "Highest input, 5 mA in 3 ns, slow range", "V"),
    ("overload", "extra_marks", "Edges beyond one mark per comparator per pulse, overload bench", ""),
    ("overload", "recovery_shift_fast_ps", "Leading-edge shift of 20 uA, 10 ns after 20 mA", "ps"),
    ("overload", "recovery_shift_slow_ps", "Leading-edge shift of 4 uA, 30 ns after 5 mA", "ps"),
    ("function", "extra_marks", "Edges that are no mark, after calibration and both range changes", ""),
    ("function", "blank_fast_to_slow_ns", "Blanking after a change to the slow range", "ns"),
    ("function", "blank_slow_to_fast_ns", "Blanking after a change to the fast range", "ns"),
    ("startup_zero", "reference_settle_us", "Start of the constant-gm reference from no current", "us"),
    ("startup_zero", "dac_lo_settle_us", "Start of a DAC replica loop from no current", "us"),
)

# Time from the input peak shown in the pulse plot (ns)
PULSE_VIEWS_NS = {"fast": (-1.0, 4.0), "slow": (-8.0, 12.0)}

CORNER_COLOURS = ("tab:blue", "tab:red", "tab:purple", "tab:green", "tab:orange", "tab:brown", "tab:olive", "tab:cyan")


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def number(value):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.4g}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def corner_of(where):
    """Corner name of a values.csv place such as 'ss_hot sample 4'."""
    return where.split(" sample ")[0]


# Records of a run

def read_values(path):
    """Rows of a signoff values.csv as dicts with a float value."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DataError(f"{path}: header {header}, expected {VALUE_COLUMNS}")
        rows = []
        for line_number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise DataError(f"{path}:{line_number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
            name, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DataError(f"{path}:{line_number}: unparsed value {text!r} of row {name}") from None
            if not np.isfinite(value):
                raise DataError(f"{path}:{line_number}: value of row {name} is not finite")
            rows.append({"row": name, "where": where, "value": value, "unit": unit, "netlist": netlist})
    if not rows:
        raise DataError(f"{path}: no rows")
    return rows


def read_spec_table(path):
    """Rows of a signoff table.md, keyed by their Row text."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    rows = {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != list(TABLE_COLUMNS):
        raise DataError(f"{path}: not a signoff results table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise DataError(f"{path}: unparsed line {line!r}")
        rows[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return rows


def read_config(path):
    """Spec rows of a signoff configuration and the files it includes, by name."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    specs = {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        specs.update(read_config(path.resolve().parent.parent / include))
    for spec in config.get("spec", []):
        specs[spec["name"]] = spec
    return specs


def read_figures(path):
    """Figures that a bench's post-processing printed as 'name = value'.

    The mismatch record's reader parses them; a post script that stopped with an
    error line is a garbled record here.
    """
    try:
        return mismatch.read_figures(path)
    except mismatch.FailedSample as error:
        raise DataError(f"{path}: the post script stopped: {error}") from None


def figure(spec_folder, bench, corner, name):
    path = Path(spec_folder) / bench / corner / "post.log"
    figures = read_figures(path)
    if name not in figures:
        raise DataError(f"{path}: no figure {name}")
    return figures[name]


def extracted_cells(run):
    """Cells that the run simulated from their extracted layout."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise DataError(f"{folder}: no netlists folder in the run")
    cells = []
    for path in sorted(folder.glob("*.spice")):
        with open(path) as handle:
            if "extracted" in handle.readline():
                cells.append(path.stem)
    return cells


def netlist_label(netlists, drawn):
    """Words for what a figure was simulated from."""
    labels = set()
    for netlist in netlists:
        if netlist == "schematic" and drawn:
            labels.add(", ".join(cell.upper() for cell in drawn) + " extracted, rest schematic")
        elif netlist == "layout":
            labels.add("extracted")
        elif netlist == "configured":
            labels.add("logic simulation")
        else:
            labels.add(netlist)
    return "; ".join(sorted(labels))


def corner_order(values):
    corners = []
    for row in values:
        corner = corner_of(row["where"])
        if corner not in corners:
            corners.append(corner)
    return corners


# Characteristics table

def summary(places):
    """Least, typical and greatest of (where, value) pairs.

    The typical figure is the one at tt, or the median of the tt mismatch
    samples. A figure taken at tt alone has no least or greatest.
    """
    if not places:
        raise DataError("no values to summarise")
    values = [value for _, value in places]
    typical_values = [value for where, value in places if corner_of(where) == "tt"]
    typical = statistics.median(typical_values) if typical_values else None
    if len(places) == 1 and typical is not None:
        return None, typical, None
    return min(values), typical, max(values)


def check_against_table(name, spec_row, places):
    """Fail when values.csv and table.md of one run disagree on a row."""
    values = [value for _, value in places]
    for column_name, expected in (("Least", min(values)), ("Greatest", max(values))):
        text = spec_row[column_name]
        try:
            shown = float(text)
        except ValueError:
            raise DataError(f"table.md row {name}: {column_name} is {text!r}") from None
        if abs(shown - expected) > 1e-3 * max(abs(expected), 1e-3):
            raise DataError(f"table.md row {name}: {column_name} {shown} against {expected:.6g} in values.csv")


def characteristics(run, config_path):
    """Rows of the characteristics table as lists of cells."""
    spec_folder = Path(run) / "spec"
    values = read_values(spec_folder / "values.csv")
    table = read_spec_table(spec_folder / "table.md")
    specs = read_config(config_path)
    drawn = extracted_cells(run)
    corners = [corner for corner in corner_order(values) if corner]
    by_row = {}
    for row in values:
        by_row.setdefault(row["row"], []).append(row)

    rows = []
    listed = set()
    for kind, source, parameter, conditions, unit in CHARACTERISTICS:
        if kind == "row":
            listed.add(source)
            rows.append(row_cells(source, parameter, conditions, by_row.get(source, []), specs, table, drawn))
            continue

        # take a bench figure at every corner that has its folder
        bench, name = source.split(".")
        places = []
        for corner in corners:
            if (spec_folder / bench / corner).is_dir():
                places.append((corner, figure(spec_folder, bench, corner, name)))
        if not places:
            raise DataError(f"no {bench} runs in {spec_folder}")
        least, typical, greatest = summary(places)
        where = places[0][0] if len(places) == 1 else f"{len(places)} corners"
        rows.append([parameter, conditions, where, number(least), number(typical), number(greatest), unit, "", netlist_label(["schematic"], drawn)])

    # keep every other row of the run, measured or not, so none drops out unseen
    names = {spec.get("about"): name for name, spec in specs.items()}
    others = list(by_row) + [names[about] for about in table if about in names]
    for name in dict.fromkeys(others):
        if name not in listed:
            listed.add(name)
            rows.append(row_cells(name, specs[name]["about"], "", by_row.get(name, []), specs, table, drawn))
    unknown = [about for about in table if about not in names]
    if unknown:
        raise DataError(f"table.md row {unknown[0]!r} is not in the configuration")
    return rows


def row_cells(name, parameter, conditions, entries, specs, table, drawn):
    spec = specs.get(name)
    if spec is None:
        raise DataError(f"row {name} is not in the configuration")
    unit = spec.get("unit", "")
    spec_row = table.get(spec.get("about", ""))
    if spec_row is None:
        raise DataError(f"row {name} ({spec.get('about')!r}) is not in table.md")
    limit = spec_row["Limit"]
    if not entries:
        return [parameter, conditions, "not measured", "", "", "", unit, limit, spec_row["Status"]]
    places = [(entry["where"], entry["value"]) for entry in entries]
    check_against_table(name, spec_row, places)
    least, typical, greatest = summary(places)
    samples = sum(" sample " in where for where, _ in places)
    corners = len({corner_of(where) for where, _ in places})
    if samples:
        where = f"{corners} corners, {samples // corners} samples each"
    elif corners == 1:
        where = corner_of(places[0][0])
    else:
        where = f"{corners} corners"
    netlist = netlist_label({entry["netlist"] for entry in entries}, drawn)
    if name in ROW_SOURCES:
        over, netlist = ROW_SOURCES[name]
        where = over or where
    return [parameter, conditions, where, number(least), number(typical), number(greatest), unit, limit, netlist]


# Per-corner tables

def corner_table(run):
    """Every row of a run at each corner, for the crossings and the drawn core."""
    values = read_values(Path(run) / "spec" / "values.csv")
    corners = corner_order(values)
    labels = {source: f"{parameter}, {conditions}" for kind, source, parameter, conditions, _ in CHARACTERISTICS}
    names = []
    units = {}
    cells = {}
    for row in values:
        if row["row"] not in names:
            names.append(row["row"])
        units[row["row"]] = row["unit"]
        cells[(row["row"], corner_of(row["where"]))] = row["value"]
    header = ["Row", "Unit"] + corners
    rows = [[labels.get(name, name), units[name]] + [number(cells.get((name, corner))) for corner in corners] for name in names]
    netlist = netlist_label({row["netlist"] for row in values}, extracted_cells(run))
    return header, rows, netlist


def figure_table(run, rows):
    """Figures that benches printed, a row each, at every corner where the bench ran."""
    spec_folder = Path(run) / "spec"
    order = corner_order(read_values(spec_folder / "values.csv"))
    benches = list(dict.fromkeys(bench for bench, _, _, _ in rows))
    corners = [corner for corner in order if all((spec_folder / bench / corner).is_dir() for bench in benches)]
    if not corners:
        raise DataError(f"no corner of {spec_folder} has runs of {', '.join(benches)}")
    figures = {(bench, corner): read_figures(spec_folder / bench / corner / "post.log")
               for bench in benches for corner in corners}
    cells = []
    for bench, name, label, unit in rows:
        missing = [corner for corner in corners if name not in figures[(bench, corner)]]
        if missing:
            raise DataError(f"{bench} at {missing[0]}: no figure {name}")
        cells.append([label, unit] + [number(figures[(bench, corner)][name]) for corner in corners])
    return corners, cells


def loop_table(run):
    corners, rows = figure_table(run, [("stability", name, label, unit) for name, label, unit in LOOP_FIGURES])
    return ["Loop figure", "Unit"] + corners, rows


def event_table(run):
    corners, rows = figure_table(run, EVENT_FIGURES)
    return ["Figure", "Unit"] + corners, rows


def search_time(path):
    """Length of the search in one calibration record, from cal_busy."""
    table = read_table(path)
    time = column(table, "time", path)
    busy = column(table, "v(busy)", path)
    level = float(busy.max()) / 2
    rises = crossings(time, busy, level, 1)
    falls = crossings(time, busy, level, -1)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise DataError(f"{path}: cal_busy rose {len(rises)} and fell {len(falls)} times, expected one search")
    return float(falls[0] - rises[0])


def calibration_table(run):
    """Untrimmed offset beside the trimmed error of every calibration sample."""
    folder = Path(run) / "spec" / "calibration"
    samples = sorted(path for path in folder.glob("*_sample_*") if path.is_dir())
    if not samples:
        raise DataError(f"{folder}: no calibration samples")
    rows = []
    for sample in samples:
        corner, _, index = sample.name.rpartition("_sample_")
        figures = read_figures(sample / "post.log")
        try:
            cells = [corner, index]
            for side in ("lo", "hi"):
                cells += [number(figures[f"cal_{side}_code"]), number(figures[f"cal_{side}_code"] * LSB_MV)]
            cells += [number(figures["residual_lo_mv"]), number(figures["residual_hi_mv"])]
        except KeyError as missing:
            raise DataError(f"{sample / 'post.log'}: no figure {missing}") from None
        duration = search_time(sample / "calibration.txt")
        cells.append(f"{duration * 1e6:.3f} ({duration / CLOCK_PERIOD_S:.0f} cycles)")
        rows.append(cells)
    order = corner_order(read_values(Path(run) / "spec" / "values.csv"))
    rows.sort(key=lambda cells: (order.index(cells[0]) if cells[0] in order else len(order), int(cells[1])))
    header = ["Corner", "Sample", "Low code", "Low offset (mV)", "High code", "High offset (mV)",
              "Low error (mV)", "High error (mV)", "Search (us)"]
    return header, rows


# Plot data

def check_figure(folder, name, value, tolerance):
    """Fail when a plotted figure differs from the one that the bench printed."""
    printed = read_figures(Path(folder) / "post.log")
    if name not in printed:
        raise DataError(f"{folder}/post.log: no figure {name}")
    if abs(printed[name] - value) > tolerance:
        raise DataError(f"{folder}: {name} is {value:.6g} from the record but {printed[name]:.6g} in post.log")


def ac_curves(spec_folder, bench, corners, midband_hz):
    """Per corner: frequency, |Zt|, midband and -3 dB frequency of one AC bench."""
    curves = {}
    for corner in corners:
        folder = Path(spec_folder) / bench / corner
        path = folder / f"{bench}.txt"
        table = read_table(path)
        frequency = column(table, "frequency", path)
        zt = column(table, "zt", path)
        midband, bandwidth, _ = ac_figures(frequency, zt, midband_hz)
        check_figure(folder, "bw_mhz", bandwidth / 1e6, 0.01)
        curves[corner] = (frequency, np.abs(zt), midband, bandwidth)
    return curves


def walk_delays(folder):
    """Leading-edge delay of the low comparator after the input peak, per peak current."""
    delays = {}
    for peak in WALK_PEAKS_UA:
        path = Path(folder) / f"walk_{peak}ua.txt"
        table = read_table(path)
        time = column(table, "time", path)
        rises = crossings(time, column(table, "v(tdc_lo)", path), logic_level(table, path), 1)
        rises = rises[rises > WALK_PULSE_S - 2 * WALK_FWHM_S]
        if len(rises) == 0:
            raise DataError(f"{path}: no leading edge for the {peak} uA pulse")
        delays[peak] = float(rises[0] - WALK_PULSE_S)
        check_figure(folder, f"delay_{peak}ua_ns", delays[peak] * 1e9, 1e-3)
    return delays


def compensated_times(folder):
    """Leading edge after the input peak (ps) before correction, from each record, and after
    it, as the compensated-walk bench printed it, per peak of the fast range."""
    folder = Path(folder)
    figures = read_figures(folder / "post.log")
    window = walk.compensated_window()
    peak_s = walk.COMPENSATED_PEAK_S
    before = {}
    after = {}
    for peak in walk.COMPENSATED_PEAKS_UA:
        leading, _ = walk.mark_edges(folder / f"walk_compensated_{walk.peak_text(peak)}.txt", window)
        before[peak] = (leading - peak_s) * 1e12
        name = f"time_{peak:.0f}ua_ps"
        if name not in figures:
            raise DataError(f"{folder / 'post.log'}: no figure {name}")
        after[peak] = figures[name]
    return before, after


def pulse_marks(folder):
    """Comparator outputs around each pulse of the function bench, with their marks."""
    path = Path(folder) / "function.txt"
    table = read_table(path)
    time = column(table, "time", path)
    level = logic_level(table, path)
    pulses = []
    for pulse in FUNCTION_PULSES:
        start = pulse["peak_s"] - 2 * pulse["fwhm_s"]
        stop = pulse["peak_s"] + pulse["after_s"]
        inside = (time >= start) & (time <= stop)
        traces = {}
        for side, branch in (("lo", "branch_a"), ("hi", "branch_b")):
            output = column(table, f"v(tdc_{side})", path)
            analog = column(table, branch, path)
            count, leading, trailing = count_marks(time, output, level, pulse["peak_s"], 2 * pulse["fwhm_s"], pulse["after_s"])
            traces[side] = {
                "time": time[inside] - pulse["peak_s"],
                "value": output[inside],
                "branch": analog[inside],
                "marks": count,
                "leading": None if leading is None else leading - pulse["peak_s"],
                "trailing": None if trailing is None else trailing - pulse["peak_s"],
            }
        pulses.append({**pulse, "traces": traces, "level": level})
    return pulses


def noise_densities(folder):
    """Output noise density, input-referred density and the integrated input noise."""
    ac_path = Path(folder) / "noise_ac.txt"
    noise_path = Path(folder) / "noise_fast.txt"
    ac_table = read_table(ac_path)
    noise_table = read_table(noise_path)
    frequency = column(noise_table, "frequency", noise_path)
    output = np.abs(column(noise_table, "onoise_spectrum", noise_path))
    ac_frequency = column(ac_table, "frequency", ac_path)
    zt = np.abs(column(ac_table, "zt", ac_path))
    if not np.allclose(frequency, ac_frequency):
        raise DataError(f"{noise_path}: frequencies differ from {ac_path}")
    midband = float(np.exp(np.interp(np.log(FAST_MIDBAND_HZ), np.log(ac_frequency), np.log(zt))))
    input_rms = integrated_rms(frequency, output, *NOISE_BAND_HZ) / midband
    check_figure(folder, "in_rms_na", input_rms * 1e9, 0.01)
    return frequency, output, output / zt, input_rms


# Plots

def new_figure(columns=1):
    figure_, axes = plt.subplots(1, columns, figsize=(7.2 if columns == 1 else 9.0, 4.2))
    return plt, figure_, axes


def save(plt, figure_, path, title, run_name, drawn):
    netlist = netlist_label(["schematic"], drawn)
    figure_.suptitle(f"{title}\n{run_name}, {netlist}", fontsize=10)
    figure_.text(0.01, 0.01, f"Made by {SCRIPT} from the run's records", fontsize=7, color="grey")
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    figure_.savefig(path, dpi=90, metadata={"Software": SCRIPT, "Title": f"{title}, {run_name}"})
    plt.close(figure_)
    progress(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_ac(spec_folder, corners, path, run_name, drawn):
    fast = ac_curves(spec_folder, "ac_fast", corners, FAST_MIDBAND_HZ)
    slow = ac_curves(spec_folder, "ac_slow", corners, SLOW_MIDBAND_HZ)
    plt, figure_, axes = new_figure()
    for index, corner in enumerate(corners):
        colour = CORNER_COLOURS[index % len(CORNER_COLOURS)]
        for curves, style, name in ((fast, "-", "fast"), (slow, "--", "slow")):
            frequency, magnitude, midband, bandwidth = curves[corner]
            label = f"{name} {corner}: {midband / 1e3:.1f} kOhm, {bandwidth / 1e6:.0f} MHz"
            axes.loglog(frequency, magnitude / 1e3, style, color=colour, label=label, linewidth=1.2)
            axes.plot(bandwidth, midband / np.sqrt(2) / 1e3, "o", color=colour, markersize=4)
    axes.set_xlim(1e5, 1e10)
    axes.set_ylim(0.3, 300)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Zt| at branch A (kOhm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    save(plt, figure_, path, "Differential transimpedance, both ranges (dots at -3 dB)", run_name, drawn)


def plot_pulses(spec_folder, corner, path, run_name, drawn):
    pulses = pulse_marks(Path(spec_folder) / "function" / corner)
    plt, figure_, axes = new_figure(len(pulses))
    for axis, pulse in zip(axes, pulses):
        sigma = pulse["fwhm_s"] / 2.3548
        span = np.linspace(-2 * pulse["fwhm_s"], pulse["after_s"], 600)
        shape = np.exp(-0.5 * (span / sigma) ** 2)
        top = 2 * pulse["level"]
        axis.fill_between(span * 1e9, 0, shape * top, color="0.85", label="input pulse (shape)")

        # Plot the branch outputs on a second axis in mV. Each DAC shifts its
        # branch down by the threshold, so each comparator trips near 0 mV.
        analog_axis = axis.twinx()
        for side, colour in (("lo", "tab:cyan"), ("hi", "tab:orange")):
            trace = pulse["traces"][side]
            branch = "A" if side == "lo" else "B"
            analog_axis.plot(trace["time"] * 1e9, trace["branch"] * 1e3, color=colour, linewidth=1.0, linestyle="--",
                             label=f"branch {branch} output")
        analog_axis.axhline(0.0, color="0.4", linewidth=0.8, linestyle=":", label="comparator trip")
        analog_axis.set_ylabel("Branch output with its threshold shift (mV)")
        analog_axis.legend(fontsize=7, loc="center right")

        for side, colour, offset in (("lo", "tab:blue", -0.1), ("hi", "tab:red", 0.1)):
            trace = pulse["traces"][side]
            axis.plot(trace["time"] * 1e9, trace["value"], color=colour, linewidth=1.2,
                      label=f"mark_{side} ({trace['marks']} marks)")
            for when, marker in ((trace["leading"], "^"), (trace["trailing"], "v")):
                if when is not None:
                    axis.plot(when * 1e9, pulse["level"] + offset, marker, color=colour, markersize=7)
                    axis.annotate(f"{when * 1e9:.2f}", (when * 1e9, pulse["level"] + offset), fontsize=7,
                                  color=colour, xytext=(5, -3), textcoords="offset points")
        axis.set_xlim(*PULSE_VIEWS_NS.get(pulse["name"], (span[0] * 1e9, span[-1] * 1e9)))
        axis.set_ylim(-0.1, top * 1.25)
        axis.set_xlabel("Time from the input peak (ns)")
        axis.set_ylabel("TDC buffer output (V)")
        axis.set_title(f"{pulse['name']} range, {pulse['fwhm_s'] * 1e9:g} ns FWHM", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    save(plt, figure_, path, f"Timing marks of the function bench at {corner} (edges in ns from the peak)", run_name, drawn)


def plot_walk(spec_folder, corners, path, run_name, drawn):
    plt, figure_, axes = new_figure()
    for index, corner in enumerate(corners):
        delays = walk_delays(Path(spec_folder) / "walk" / corner)
        peaks = sorted(delays)
        walk = max(delays.values()) - min(delays.values())
        axes.semilogx(peaks, [delays[peak] * 1e9 for peak in peaks], "o-",
                      color=CORNER_COLOURS[index % len(CORNER_COLOURS)], label=f"{corner}: walk {walk * 1e9:.3f} ns")
    axes.set_xticks(WALK_PEAKS_UA, [str(peak) for peak in WALK_PEAKS_UA])
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Peak input current (uA), fast range, 300 ps FWHM")
    axes.set_ylabel("Leading-edge delay after the input peak (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(plt, figure_, path, "Leading-edge delay of the low comparator at code 27 (40.5 mV)", run_name, drawn)


def plot_compensated_walk(spec_folder, corners, path, run_name, drawn):
    plt, figure_, axes = new_figure(2)
    peaks = list(walk.COMPENSATED_PEAKS_UA)
    for index, corner in enumerate(corners):
        before, after = compensated_times(Path(spec_folder) / "walk_compensated" / corner)
        colour = CORNER_COLOURS[index % len(CORNER_COLOURS)]
        for axis, times in zip(axes, (before, after)):
            spread = max(times.values()) - min(times.values())
            axis.semilogx(peaks, [times[peak] - times[peaks[0]] for peak in peaks], "o-", color=colour,
                          label=f"{corner}: spread {spread:.0f} ps")
    axes[0].set_title("Leading edge", fontsize=9)
    axes[1].set_title("Corrected by the tt walk table", fontsize=9)
    for axis in axes:
        axis.set_xlabel("Peak input current (uA), fast range, 300 ps FWHM")
        axis.set_ylabel(f"Time against the {peaks[0]:g} uA pulse (ps)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    save(plt, figure_, path, "Walk of the low comparator's leading edge, before and after correction", run_name, drawn)


def plot_noise(spec_folder, path, run_name, drawn):
    frequency, output, referred, input_rms = noise_densities(Path(spec_folder) / "noise_fast" / "tt")
    plt, figure_, axes = new_figure(2)
    axes[0].loglog(frequency, output * 1e9, color="tab:blue")
    axes[0].set_ylabel("Output noise density at branch A (nV/rtHz)")
    axes[1].loglog(frequency, referred * 1e12, color="tab:red")
    axes[1].set_ylabel("Input-referred density (pA/rtHz)")
    axes[1].set_title(f"{input_rms * 1e9:.1f} nA rms from 10 kHz to 1 GHz", fontsize=9)
    for axis in axes:
        axis.set_xlabel("Frequency (Hz)")
        axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 3.0, 5.0)))
        axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
        axis.yaxis.set_minor_formatter(ticker.NullFormatter())
        axis.grid(True, which="both", alpha=0.3)
    save(plt, figure_, path, "Fast-range noise at tt (.noise estimate)", run_name, drawn)


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.datasheet",
        description="Make the datasheet's plots and print its tables from one signoff run folder.",
    )
    parser.add_argument("run", help="run folder of signoff/essrx.toml, such as build/signoff/essrx")
    parser.add_argument("--name", required=True, help="name of the run for the captions")
    parser.add_argument("--config", default="signoff/essrx.toml", help="the run's configuration")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--corner", default="tt", help="corner of the pulse plot")
    parser.add_argument("--corner-table", action="append", default=[], metavar="RUN",
                        help="another run folder to print corner by corner (crossings, drawn core)")
    args = parser.parse_args(argv)

    try:
        run = Path(args.run)
        spec_folder = run / "spec"
        if not spec_folder.is_dir():
            raise DataError(f"{run}: no spec folder, not a signoff run")
        for extra in args.corner_table:
            if not (Path(extra) / "spec").is_dir():
                raise DataError(f"{extra}: no spec folder, not a signoff run")
        drawn = extracted_cells(run)
        progress(f"reading {run} ({args.name}); extracted cells: {', '.join(drawn) or 'none'}")

        # print the tables
        print(f"## Characteristics of {args.name}\n")
        print(f"Generated by {SCRIPT} (`make datasheet`) from the records of {args.name} in {args.run}.\n")
        print(markdown(CHARACTERISTICS_HEADER, characteristics(run, args.config)) + "\n")
        progress("characteristics done")
        print(f"## Loops of {args.name}\n")
        print(markdown(*loop_table(run)) + "\n")
        progress("loop table done")
        print(f"## Large signals and start-up of {args.name}\n")
        print(markdown(*event_table(run)) + "\n")
        progress("large-signal table done")
        print(f"## Calibration samples of {args.name}\n")
        print(markdown(*calibration_table(run)) + "\n")
        progress("calibration table done")
        for extra in args.corner_table:
            header, rows, netlist = corner_table(extra)
            print(f"## Corners of {extra} ({args.name}, {netlist})\n")
            print(markdown(header, rows) + "\n")
            progress(f"corner table of {extra} done")

        # make the plots
        plots = Path(args.plots)
        plots.mkdir(parents=True, exist_ok=True)
        corners = [corner for corner in corner_order(read_values(spec_folder / "values.csv"))
                   if (spec_folder / "ac_fast" / corner).is_dir()]
        if not corners:
            raise DataError(f"no ac_fast runs in {spec_folder}")
        plot_ac(spec_folder, corners, plots / "ac_response.png", args.name, drawn)
        plot_pulses(spec_folder, args.corner, plots / "pulses.png", args.name, drawn)
        plot_walk(spec_folder, corners, plots / "walk.png", args.name, drawn)
        plot_compensated_walk(spec_folder, corners, plots / "walk_compensated.png", args.name, drawn)
        plot_noise(spec_folder, plots / "noise.png", args.name, drawn)
    except (DataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
