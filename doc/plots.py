# Datasheet plots and tables

import csv
import math
import os
import re
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot, ticker

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sinh_bandpass import measure, records
from sinh_bandpass.model import ModelError

CORNERS = ["tt", "ss_cold", "ff_hot"]
# the channel configuration adds a crossing of its own to the locked corners
CHANNEL_CORNERS = CORNERS + ["ff_hot_low"]
CODES = range(1, 8)
CONFIG = "signoff/sinh_bandpass.toml"

SWEEP = "build/sweep/sweep.csv"
CURVES = "build/model/fit/spec/model/tt/curves.csv"
RESPONSE = "build/response/spec/response"
SIGNOFF = "build/signoff/sinh_bandpass/spec"
SCHEMATIC = "build/sch/spec/values.csv"
FIT = "build/model/fit/spec/model"

# tone start of the step bench and its level changes, in periods of f0
STEP_START = 5.5e-3
STEP_CHANGES = [20, 35, 50, 65]
STEP_LEVELS = ["5", "50", "500", "50", "5"]

# model parameters: scale from SI and the unit shown
PICO, NANO, MICRO, MILLI = (1e12, "pF"), (1e9, "nS"), (1e6, "us"), (1e3, "mV")
PARAMETER_UNITS = {
    "c1": PICO, "ct": PICO, "cl": PICO,
    "gh": NANO, "gmh": NANO, "goh": NANO, "glf": NANO, "gld": NANO, "gol": NANO,
    "tau_h": MICRO, "tau_lf": MICRO, "tau_ld": MICRO,
    "ibn": (1e9, "nA"),
    "ut": MILLI, "vcentre": MILLI, "vos_h": MILLI, "vos_l": MILLI, "vos_buf": MILLI, "vshift": MILLI,
    "ahx": (1, ""), "abuf": (1, ""),
}


class DatasheetError(Exception):
    pass


def path_of(name):
    return os.path.join(ROOT, name)


def read_text(name):
    try:
        with open(path_of(name)) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"{name}: {error.strerror}") from error


def read_csv(name, columns):
    """Named numeric columns of a CSV file whose leading '#' lines are comments."""
    lines = [line for line in read_text(name).splitlines() if line.strip()]
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    table = list(csv.reader(lines))
    if len(table) < 3:
        raise DatasheetError(f"{name}: no header or fewer than two rows")
    header = [field.strip() for field in table[0]]
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{name}: no column {', '.join(missing)} in header {','.join(header)}")
    data = {column: [] for column in columns}
    for number, row in enumerate(table[1:], 2):
        if len(row) != len(header):
            raise DatasheetError(f"{name}: data row {number - 1} has {len(row)} fields, "
                                 f"expected {len(header)}")
        for column in columns:
            try:
                value = float(row[header.index(column)])
            except ValueError as error:
                raise DatasheetError(f"{name}: data row {number - 1}: {error}") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{name}: data row {number - 1}: {column} is not finite")
            data[column].append(value)
    return {column: np.array(values) for column, values in data.items()}


def read_trace(name):
    try:
        return measure.read_trace(path_of(name))
    except measure.MeasurementError as error:
        raise DatasheetError(str(error).replace(ROOT + os.sep, "")) from error


def log_figure(name, figure):
    try:
        return measure.figure_from_log(path_of(name), figure)
    except measure.MeasurementError as error:
        raise DatasheetError(str(error).replace(ROOT + os.sep, "")) from error


def plain_log_axis(axis):
    axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))


def save(figure, name, footer):
    figure.text(0.99, 0.01, footer, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02 + 0.025 * footer.count("\n"), 1, 1))
    figure.savefig(path_of(name), dpi=100, metadata={"Description": footer.replace("\n", " ")})
    pyplot.close(figure)
    print(f"plots: wrote {name}", flush=True)


# ---------------------------------------------------------------------------
# compression at f0

def plot_compression():
    columns = ["input_vpp"] + [f"{corner}_gain_db" for corner in CORNERS]
    sweep = read_csv(SWEEP, columns)
    curves = read_csv(CURVES, ["input_vpp", "channel_gain_db"])

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        axes.plot(1000 * sweep["input_vpp"], sweep[f"{corner}_gain_db"], label=f"model, {corner}")
    axes.plot(1000 * curves["input_vpp"], curves["channel_gain_db"], "o", color="black",
              markersize=4, label="transistors, extracted core, tt")
    axes.set_xscale("log")
    plain_log_axis(axes.xaxis)
    axes.set_xlabel("input level at f0, mVpp")
    axes.set_ylabel("gain at f0, dB")
    axes.set_title("sinh_bandpass: gain at f0 against input level")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, "doc/compression.png",
         f"generated by doc/plots.py from {SWEEP} (model, make sweep)\n"
         f"and {CURVES} (transistors with the extracted core, model bench)")


# ---------------------------------------------------------------------------
# small-signal response at every fcode

def read_response(corner, code):
    folder = f"{RESPONSE}/{corner}"
    frequency, gain = read_trace(f"{folder}/response_{code}.txt")
    f0 = log_figure(f"{folder}/run.log", f"f0_code{code}_hz")
    return frequency, gain, f0


def plot_response():
    tt = {code: read_response("tt", code) for code in CODES}
    others = {corner: read_response(corner, 4) for corner in CORNERS if corner != "tt"}

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for code, (frequency, gain, f0) in tt.items():
        axes.plot(frequency, gain, linewidth=1, label=f"tt, fcode {code}, f0 {f0:.0f} Hz")
    for (corner, (frequency, gain, f0)), style in zip(others.items(), ["--", ":"]):
        axes.plot(frequency, gain, style, color="black", linewidth=1,
                  label=f"{corner}, fcode 4, f0 {f0:.0f} Hz")
    axes.set_xscale("log")
    plain_log_axis(axes.xaxis)
    axes.set_xlim(100, 10e3)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("gain, dB")
    axes.set_title("sinh_bandpass: small-signal response, extracted core")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower center", ncol=3)
    save(figure, "doc/response.png",
         f"generated by doc/plots.py from {RESPONSE}/<corner>/response_<fcode>.txt "
         "(extracted core, make response)")


# ---------------------------------------------------------------------------
# envelope over the level steps

def plot_step():
    envelopes = {}
    for corner in CORNERS:
        folder = f"{SIGNOFF}/step/{corner}"
        f0 = log_figure(f"{folder}/run.log", "f0_hz")
        time, value = read_trace(f"{folder}/step.txt")
        try:
            centres, amplitudes = measure.envelope(time, value, f0, STEP_START, time[-1])
        except measure.MeasurementError as error:
            raise DatasheetError(f"{folder}/step.txt: {error}") from error
        envelopes[corner] = f0, (centres - STEP_START) * f0, amplitudes

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for corner, (f0, periods, amplitudes) in envelopes.items():
        axes.plot(periods, 1000 * amplitudes, linewidth=1, label=f"{corner}, f0 {f0:.0f} Hz")
    for change in STEP_CHANGES:
        axes.axvline(change, color="grey", linestyle=":", linewidth=0.8)

    # label each input level above its span
    bounds = [0] + STEP_CHANGES + [periods[-1]]
    for begin, end, level in zip(bounds, bounds[1:], STEP_LEVELS):
        axes.text((begin + end) / 2, 1.01, f"{level} mVpp", transform=axes.get_xaxis_transform(),
                  ha="center", va="bottom", fontsize=7)
    axes.set_yscale("log")
    plain_log_axis(axes.yaxis)
    axes.set_xlabel("time from the start of the tone, periods of f0")
    axes.set_ylabel("output envelope, mV peak")
    axes.set_title("sinh_bandpass: envelope over 20 dB input steps, extracted core", pad=14)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    save(figure, "doc/step.png",
         f"generated by doc/plots.py from {SIGNOFF}/step/<corner>/step.txt and run.log "
         "(extracted core, sign-off run)")


# ---------------------------------------------------------------------------
# tables

def read_specification():
    """Spec rows of the channel configuration and its include, whose corners
    must be the locked ones and the crossing of CHANNEL_CORNERS."""
    try:
        config = tomllib.loads(read_text(CONFIG))
        included = tomllib.loads(read_text(config["include"]))
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{CONFIG}: {error}") from error
    corners = [corner["name"] for corner in included.get("corner", [])]
    if corners != CORNERS:
        raise DatasheetError(f"{config['include']}: corners {corners}, expected {CORNERS}")
    corners += [corner["name"] for corner in config.get("corner", [])]
    if corners != CHANNEL_CORNERS:
        raise DatasheetError(f"{CONFIG}: corners {corners}, expected {CHANNEL_CORNERS}")
    rows = included.get("spec", []) + config.get("spec", [])
    if not rows or any("min" not in row and "max" not in row for row in rows):
        raise DatasheetError(f"{CONFIG}: a spec row without a limit")
    return rows


def read_values(name, specification):
    """Every entry of a values.csv, by row and corner, with the samples and temperatures seen."""
    units = {row["name"]: row.get("unit", "") for row in specification}
    pattern = re.compile(r"(%s)(?:[ _]temp[=_](-?[\d.]+))?(?:[ _]sample[ _](\d+))?"
                         % "|".join(sorted(CHANNEL_CORNERS, key=len, reverse=True)))
    lines = read_text(name).splitlines()
    if not lines or lines[0].split(",") != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{name}: unexpected header")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != 5:
            raise DatasheetError(f"{name}:{number}: {len(fields)} fields, expected 5")
        row, where, text, unit, _ = fields
        match = pattern.fullmatch(where)
        if row not in units or not match or unit != units[row]:
            raise DatasheetError(f"{name}:{number}: unexpected entry {','.join(fields)}")
        try:
            value = float(text)
        except ValueError as error:
            raise DatasheetError(f"{name}:{number}: {error}") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{name}:{number}: value is not finite")
        entry = values.setdefault(row, {"corners": {}, "samples": set(), "temps": set()})
        entry["corners"].setdefault(match.group(1), []).append(value)
        if match.group(2):
            entry["temps"].add(float(match.group(2)))
        if match.group(3):
            entry["samples"].add(int(match.group(3)))
    return values


def worst(row, values):
    """The largest value for a max limit, the smallest for a min limit, and
    the one nearest either limit for a window."""
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return min(values, key=lambda value: min(value - low, high - value))


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    return text + (" (stretch)" if row.get("stretch") else "")


def over_text(entry):
    parts = []
    if entry["samples"]:
        parts.append(f"{len(entry['samples'])} samples")
    if entry["temps"]:
        parts.append(" and ".join(f"{temp:g} C" for temp in sorted(entry["temps"])))
    return ", ".join(parts)


def simple_table(header, rows):
    widths = [max(len(str(line[index])) for line in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule]


def specification_table(caption, name, specification):
    values = read_values(name, specification)
    rows = []
    for row in specification:
        entry = values.get(row["name"], {"corners": {}, "samples": set(), "temps": set()})
        applies = row.get("corners", CHANNEL_CORNERS)
        cells, missed, absent = [], [], []
        for corner in CHANNEL_CORNERS:
            if corner not in applies:
                cells.append("")
            elif corner not in entry["corners"]:
                cells.append("not run")
                absent.append(corner)
            else:
                value = worst(row, entry["corners"][corner])
                cells.append(f"{value:.4g}")
                if value < row.get("min", -math.inf) or value > row.get("max", math.inf):
                    missed.append(corner)
        status = []
        if missed:
            status.append("missed at " + ", ".join(missed))
        if absent:
            status.append("not run" if len(absent) == len(applies) else "not run at " + ", ".join(absent))
            print(f"plots: {name}: no value of {row['name']} at {', '.join(absent)}", flush=True)
        rows.append([row["name"], limit_text(row), row.get("unit", "")] + cells
                    + [over_text(entry), "; ".join(status) or "met"])
    header = ["Row", "Limit", "Unit"] + CHANNEL_CORNERS + ["Worst of", "Status"]
    return [f".. table:: {caption}", ""] + ["   " + line for line in simple_table(header, rows)]


def read_parameters(name):
    try:
        return records.read_parameters(path_of(name))
    except ModelError as error:
        raise DatasheetError(str(error).replace(ROOT + os.sep, "")) from error


def parameter_table(caption):
    corners = {corner: read_parameters(f"{FIT}/{corner}/model/parameters.txt") for corner in CORNERS}
    names = list(corners["tt"])
    for corner, values in corners.items():
        if list(values) != names:
            raise DatasheetError(f"{FIT}/{corner}/model/parameters.txt: "
                                 "not the same parameters as at tt")
    rows = []
    for name in names:
        if name not in PARAMETER_UNITS:
            raise DatasheetError(f"no unit known for the model parameter {name}")
        scale, unit = PARAMETER_UNITS[name]
        rows.append([name, unit] + [f"{scale * corners[corner][name]:.4g}" for corner in CORNERS])
    header = ["Parameter", "Unit"] + CORNERS
    return [f".. table:: {caption}", ""] + ["   " + line for line in simple_table(header, rows)]


MODEL_FIGURES = [
    ("model_f0_hz", "model f0", "Hz"), ("f0_hz", "channel f0", "Hz"),
    ("model_q", "model Q", ""),
    ("model_compression_db", "model compression, 5 mVpp to 0.5 Vpp", "dB"),
    ("compression_db", "channel compression, 5 mVpp to 0.5 Vpp", "dB"),
    ("error_db", "largest gap between the curves", "dB"),
]


def model_table(caption):
    rows = []
    logs = {corner: path_of(f"{FIT}/{corner}/command.log") for corner in CORNERS}
    for name, text, unit in MODEL_FIGURES:
        try:
            cells = [f"{measure.figure_from_log(logs[corner], name):.4g}" for corner in CORNERS]
        except measure.MeasurementError as error:
            raise DatasheetError(str(error)) from error
        rows.append([text, unit] + cells)
    header = ["Figure", "Unit"] + CORNERS
    return [f".. table:: {caption}", ""] + ["   " + line for line in simple_table(header, rows)]


def corner_runs(bench, corner, temp=None):
    """The run folders of one bench at one corner: the nominal run where
    there is one (a bench of sample rows alone has none), then the samples."""
    base = path_of(f"{SIGNOFF}/{bench}")
    prefix = corner if temp is None else f"{corner}_temp_{temp}"
    if not os.path.isdir(base):
        raise DatasheetError(f"{SIGNOFF}/{bench} is missing")
    samples = sorted((name for name in os.listdir(base) if name.startswith(prefix + "_sample_")),
                     key=lambda name: int(name.rsplit("_", 1)[1]))
    nominal = [prefix] if os.path.isdir(os.path.join(base, prefix)) else []
    if not nominal + samples:
        raise DatasheetError(f"{SIGNOFF}/{bench} has no run at {prefix}")
    return [os.path.join(base, name) for name in nominal + samples]


def figure_of(folder, log, name):
    try:
        return measure.figure_from_log(os.path.join(folder, log), name)
    except measure.MeasurementError as error:
        raise DatasheetError(str(error).replace(ROOT + os.sep, "")) from error


def hd2_fit(held, hd2):
    """HD2 against vout's held offset as a V with a rounded floor:
    sqrt(floor^2 + (slope (v - null))^2)."""
    from scipy import optimize

    def residuals(p):
        return np.hypot(p[0], p[1] * (held - p[2])) - hd2

    start = [min(hd2), 0.6, held[int(np.argmin(hd2))]]
    result = optimize.least_squares(residuals, start)
    if not result.success:
        raise DatasheetError("the HD2 fit did not converge")
    floor, slope, null = result.x
    return abs(floor), abs(slope), null, float(np.sqrt(np.mean(result.fun ** 2)))


def budget_table(caption):
    """The terms of HD2 at 0.5 Vpp at each corner, from the sign-off run's
    levels, trim and leakage benches over the samples and the model's fit of
    the sinh element."""
    columns = {}
    for corner in CORNERS:
        levels = corner_runs("levels", corner)
        held = np.array([figure_of(folder, "command.log", "held_mv") for folder in levels])
        hd2 = np.array([figure_of(folder, "command.log", "hd2_pct") for folder in levels])
        released = [figure_of(folder, "command.log", "release_hd2_pct") for folder in levels]
        trims = corner_runs("trim", corner, 27)
        residual = [figure_of(folder, "command.log", "residual_pins_mv") for folder in trims]
        follower = [figure_of(folder, "command.log", "follower_mismatch_mv") for folder in trims]
        leakage = corner_runs("leakage", corner)
        shifts = [figure_of(folder, "command.log", "shift_signed_mv") for folder in leakage]
        sustained = [figure_of(folder, "command.log", "hd2_pct") for folder in leakage]
        centre = 1e3 * read_parameters(f"{FIT}/{corner}/model/parameters.txt")["vcentre"]
        floor, slope, null, spread = hd2_fit(held, hd2)
        columns[corner] = [
            f"{centre:.2f}", f"{null:+.2f}", f"{null - centre:+.2f}", f"{floor:.2f}", f"{slope:.2f}",
            f"{spread:.2f}", f"{max(abs(value) for value in residual):.2f}",
            f"{np.std(held):.2f}", f"{held.min():+.2f} to {held.max():+.2f}",
            f"{min(shifts):+.3f} to {max(shifts):+.3f}",
            f"{min(follower):+.2f} to {max(follower):+.2f}", f"{hd2.max():.2f}", f"{max(released):.2f}",
            f"{max(sustained):.2f}"]
    labels = [
        ("sinh zero-current point above vref (model fit)", "mV"),
        ("null of HD2 above vref (fit over the samples)", "mV"),
        ("shift of the null by the halves' unequal slopes", "mV"),
        ("HD2 at the null (fit)", "%"),
        ("HD2 slope away from the null (fit)", "%/mV"),
        ("scatter of the samples about the fit, rms", "%"),
        ("largest trim residual of vout at 27 C", "mV"),
        ("vout in the held state over the samples, sigma", "mV"),
        ("vout in the held state over the samples, range", "mV"),
        ("shift by the wells' leakage late in a sustained tone, over the samples (leakage bench)", "mV"),
        ("follower mismatch, now outside vout", "mV"),
        ("HD2, worst of the samples", "%"),
        ("HD2 over periods 10 to 20 after the release, worst of the samples", "%"),
        ("HD2 late in a sustained tone with the wells' leakage, worst of the samples", "%"),
    ]
    rows = [[text, unit] + [columns[corner][index] for corner in CORNERS]
            for index, (text, unit) in enumerate(labels)]
    header = ["Term", "Unit"] + CORNERS
    return [f".. table:: {caption}", ""] + ["   " + line for line in simple_table(header, rows)]


def write_tables():
    specification = read_specification()
    extracted = f"{SIGNOFF}/values.csv"
    blocks = [
        specification_table(f"Extracted core, signoff run ({extracted})", extracted, specification),
        specification_table(f"Schematic, signoff sim --schematic ({SCHEMATIC})", SCHEMATIC,
                            specification),
        model_table(f"Model against the channel with the extracted core, model bench "
                    f"({FIT}/<corner>/command.log)"),
        parameter_table(f"Model, fitted by the model bench ({FIT}/<corner>/model/parameters.txt)"),
    ]
    lines = [f".. generated by doc/plots.py from {extracted}, {SCHEMATIC},",
             f"   {FIT}/<corner>/command.log and model/parameters.txt, and {CONFIG} with its limits.",
             "   Do not edit it by hand, run make datasheet instead.", ""]
    for block in blocks:
        lines += block + [""]
    with open(path_of("doc/datasheet_tables.rst"), "w") as handle:
        handle.write("\n".join(lines))
    print("plots: wrote doc/datasheet_tables.rst", flush=True)


def write_budget():
    lines = [f".. generated by doc/plots.py from the levels, trim and leakage runs under {SIGNOFF}",
             f"   and {FIT}/<corner>/model/parameters.txt. Do not edit it by hand, run make datasheet instead.",
             ""]
    lines += budget_table(f"HD2 budget at 0.5 Vpp, extracted core, sign-off run") + [""]
    with open(path_of("doc/datasheet_budget.rst"), "w") as handle:
        handle.write("\n".join(lines))
    print("plots: wrote doc/datasheet_budget.rst", flush=True)


OUTPUTS = [
    ("doc/compression.png", plot_compression),
    ("doc/response.png", plot_response),
    ("doc/step.png", plot_step),
    ("doc/datasheet_tables.rst", write_tables),
    ("doc/datasheet_budget.rst", write_budget),
]


def main():
    failed = []
    for output, make in OUTPUTS:
        try:
            make()
        except DatasheetError as error:
            print(f"plots: {output} not written: {error}", file=sys.stderr, flush=True)
            failed.append(output)
    if failed:
        print(f"plots: {len(failed)} of {len(OUTPUTS)} outputs not written: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
