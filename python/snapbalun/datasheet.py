import argparse
import csv
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from snapbalun import noise, sparams, wrdata
from snapbalun.twotone import intercept

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
BAND = (2.400e9, 2.4835e9)
SPAN = (0.1e9, 10e9)
SOURCE_OHM = 50.0
TRANSISTOR = "extracted core, signoff run"
MODEL = "SystemVerilog model"
EXTRACTED_MARK = "* core, extracted by the project"
DPI = 100
GHZ_TICKS = [0.1, 0.2, 0.5, 1, 2, 5, 10]


# INPUTS
def bench_file(folders, bench, corner, name):
    run = folders.get(bench, folders[None])
    path = os.path.join(run, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise wrdata.ReadError(f"{path} is missing: the {bench} bench has not written {name} at {corner}")
    return path


def transistor_file(folders, bench, corner, name):
    """A bench output whose run must have placed the extracted core, as the plots say."""
    path = bench_file(folders, bench, corner, name)
    netlist = os.path.join(os.path.dirname(path), "cells.spice")
    try:
        with open(netlist) as lines:
            extracted = any(line.startswith(EXTRACTED_MARK) for line in lines)
    except OSError as error:
        raise wrdata.ReadError(f"{netlist}: {error}") from error
    if not extracted:
        raise wrdata.ReadError(f"{netlist} does not place the extracted core")
    return path


def read_columns(path, count):
    """Columns of a whitespace table whose first column rises, for the model's files."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise wrdata.ReadError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != count:
        raise wrdata.ReadError(f"{path}: expected {count} columns and at least two rows, "
                               f"found {table.shape[1]} columns and {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise wrdata.ReadError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise wrdata.ReadError(f"{path}: the first column does not rise")
    return table.T


def band_gain(path):
    frequency, columns = wrdata.read(path, ["gain"], complex_values=False)
    mask = wrdata.in_band(frequency, *BAND)
    return frequency[mask], columns["gain"][mask]


def band_nf(path):
    frequency, columns = wrdata.read(path, ["inoise"], complex_values=False)
    mask = wrdata.in_band(frequency, *BAND)
    return frequency[mask], noise.db(noise.noise_factor(columns["inoise"][mask], SOURCE_OHM))


def model_band(path):
    frequency, gain = read_columns(path, 2)
    mask = wrdata.in_band(frequency, *BAND)
    return frequency[mask], gain[mask]


def printed_figure(path, name):
    """A figure a bench printed as 'name = value'."""
    try:
        with open(path) as lines:
            for line in lines:
                fields = line.split()
                if len(fields) == 3 and fields[0] == name and fields[1] == "=":
                    return float(fields[2])
    except OSError as error:
        raise wrdata.ReadError(f"{path}: {error}") from error
    raise wrdata.ReadError(f"{path}: no line '{name} = value'")


def two_port(path):
    frequency, columns = wrdata.read(path, sparams.PORT_NAMES, complex_values=True)
    s = np.stack([columns[name] for name in sparams.PORT_NAMES], axis=1).reshape(-1, 3, 3)
    mask = wrdata.in_band(frequency, *SPAN)
    return frequency[mask], sparams.mixed_mode(frequency[mask], s[mask])


def load(folders):
    """Every corner's curves, read in full before any plot is written."""
    curves = {}
    for corner in CORNERS:
        curves[corner] = {
            "gain": band_gain(transistor_file(folders, "ac", corner, "ac.dat")),
            "nf": band_nf(transistor_file(folders, "noise", corner, "noise.dat")),
            "sp": two_port(transistor_file(folders, "sp", corner, "sp.dat")),
            "model_band": model_band(bench_file(folders, "model", corner, "model_band.dat")),
            "model_nf": printed_figure(bench_file(folders, "model", corner, "command.log"), "model_nf_db"),
            "twotone": read_columns(bench_file(folders, "model", corner, "twotone.dat"), 3),
        }
        curves[corner]["intercept"] = intercept(*curves[corner]["twotone"])
    return curves


# PLOTS
def style_legend(axes):
    return [axes.plot([], [], color="black", linestyle="-", label=TRANSISTOR)[0],
            axes.plot([], [], color="black", linestyle="--", label=MODEL)[0]]


def plot_gain_nf(curves, path):
    figure, (gain_axes, nf_axes) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=DPI)
    for corner in CORNERS:
        color = COLORS[corner]
        frequency, gain = curves[corner]["gain"]
        gain_axes.plot(frequency / 1e9, gain, color=color, label=corner)
        frequency, nf = curves[corner]["nf"]
        nf_axes.plot(frequency / 1e9, nf, color=color)
        frequency, gain = curves[corner]["model_band"]
        gain_axes.plot(frequency / 1e9, gain, color=color, linestyle="--")
        # the model's NF has no band shape, so its one printed figure is drawn across the band
        nf_axes.axhline(curves[corner]["model_nf"], color=color, linestyle="--")

    gain_axes.set_ylabel("gain (dB)")
    nf_axes.set_ylabel("NF (dB)")
    for axes in (gain_axes, nf_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
        axes.grid(alpha=0.3)
    gain_axes.legend(fontsize=7, ncol=2, loc="best")
    nf_axes.legend(handles=style_legend(nf_axes), fontsize=7, loc="best")
    figure.suptitle(f"Gain from the source EMF and NF: {TRANSISTOR} (solid), {MODEL} (dashed)", fontsize=9)
    save(figure, path)


def plot_s11_k(curves, path):
    figure, (s11_axes, k_axes) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=DPI)
    for corner in CORNERS:
        frequency, s2 = curves[corner]["sp"]
        k, _ = sparams.rollett(s2)
        s11_axes.plot(frequency / 1e9, 20 * np.log10(abs(s2[:, 0, 0])), color=COLORS[corner], label=corner)
        k_axes.plot(frequency / 1e9, k, color=COLORS[corner])

    k_axes.axhline(1.0, color="black", linewidth=0.8, linestyle=":")
    k_axes.set_yscale("log")
    s11_axes.set_ylabel("S11 (dB)")
    k_axes.set_ylabel("Rollett K")
    for axes in (s11_axes, k_axes):
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.8", label="2.400 to 2.4835 GHz")
        axes.set_xscale("log")
        axes.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
        axes.set_xticks(GHZ_TICKS, [f"{tick:g}" for tick in GHZ_TICKS])
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3, which="both")
    s11_axes.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"S11 and K of the front end alone, input to differential output: {TRANSISTOR}", fontsize=9)
    save(figure, path)


def plot_twotone(curves, path):
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=DPI)
    low_edge = np.inf
    for corner in CORNERS:
        pin, fund, im3 = curves[corner]["twotone"]
        iip3, fund_offset, im3_offset = curves[corner]["intercept"]
        color = COLORS[corner]
        axes.plot(pin, fund, color=color, label=f"{corner}, IIP3 {iip3:.1f} dBm")
        axes.plot(pin, im3, color=color)
        reach = np.array([pin[0], max(pin[-1], iip3 + 3)])
        axes.plot(reach, reach + fund_offset, color=color, linestyle=":", linewidth=0.9)
        axes.plot(reach, 3 * reach + im3_offset, color=color, linestyle=":", linewidth=0.9)
        axes.plot([iip3], [iip3 + fund_offset], marker="o", color=color, markeredgecolor="black")
        low_edge = min(low_edge, float(np.min(im3)))

    axes.set_ylim(bottom=low_edge - 5)
    axes.set_xlabel("input power per tone (dBm)")
    axes.set_ylabel("output tone referred to the input (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Two tones, dotted lines extrapolated: {MODEL}", fontsize=9)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {os.path.getsize(path) // 1024} kB", file=sys.stderr)


# RESULTS TABLE
# signoff labels a run "configured" where every cell it places is as configured, which here
# means the core's extraction, and "schematic" where any cell it places is a schematic
NETLISTS = {"configured": "extracted core", "schematic": "schematic"}


def rows(config):
    """Each row's settings, from a configuration and the files it includes."""
    try:
        with open(config, "rb") as source:
            settings = tomllib.load(source)
    except OSError as error:
        raise wrdata.ReadError(f"{config}: {error}") from error
    found = {row["name"]: row for row in settings.get("spec", [])}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found.update(rows(name))
    return found


def margin(value, row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise ValueError(f"row {row['name']} has neither min nor max")
    return min(value - low if low is not None else np.inf, high - value if high is not None else np.inf)


def worst_of(values_csv, settings):
    """Row name to (unit, value, where, netlist) at the least margin, mismatch samples included."""
    worst = {}
    with open(values_csv, newline="") as source:
        for record in csv.DictReader(source):
            if record["row"] not in settings:
                raise KeyError(f"{values_csv}: row {record['row']} is in no configuration")
            if record["value"] == "":
                raise ValueError(f"{values_csv}: row {record['row']} has no value at {record['where']}")
            value = float(record["value"])
            held = worst.get(record["row"])
            if record["netlist"] not in NETLISTS:
                raise ValueError(f"{values_csv}: row {record['row']} has an unknown netlist {record['netlist']!r}")
            if held is None or margin(value, settings[record["row"]]) < margin(held[1], settings[record["row"]]):
                worst[record["row"]] = (record["unit"], value, record["where"], record["netlist"])
    return worst


def netlist(row, label):
    if row["figure"].startswith("model."):
        return "model and blocks of the extracted core"
    return NETLISTS[label]


def limit_text(row, unit):
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def simple_table(header, body):
    """An rst simple table of rows of cells, the header row first."""
    widths = [max(len(cells[i]) for cells in [header] + body) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [" ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
             for cells in [header] + body]
    return [rule, lines[0], rule] + lines[1:] + [rule]


def results(values_csv, settings):
    worst = worst_of(values_csv, settings)
    header = ["Row", "Limit", "Worst", "Where", "Margin", "Netlist", "Status"]
    body = []
    for name, (unit, value, where, label) in worst.items():
        row = settings[name]
        slack = margin(value, row)
        status = "met" if slack >= 0 else "not met"
        if row.get("stretch"):
            status = f"stretch, {status}"
        body.append([name, limit_text(row, unit), f"{value + 0.0:.4g}", where, f"{slack + 0.0:.3g}",
                     netlist(row, label), status])
    return simple_table(header, body)


MODEL_FIGURES = [
    ("a_xf", "A_XF, transformer path (V/V)"),
    ("a", "a, aux over transformer path"),
    ("phi_deg", "phi (deg)"),
    ("g_hb_available_db", "G_HB, available (dB)"),
    ("nf_hb_db", "NF_HB (dB)"),
    ("g_lna_db", "G_LNA, s1 - s2 to output (dB)"),
    ("nf_lna_db", "NF_LNA (dB)"),
    ("iip3_dbm", "IIP3 (dBm)"),
    ("band_peak_ghz", "band-shape peak (GHz)"),
    ("band_q", "band-shape Q"),
    ("zout_re_ohm", "balun output, real (ohm)"),
    ("zout_im_ohm", "balun output, imaginary (ohm)"),
    ("cm_ratio_db", "common mode at s1, s2 over difference (dB)"),
    ("model_gain_db", "model gain at 2.44 GHz (dB)"),
    ("whole_gain_db", "whole circuit gain at 2.44 GHz (dB)"),
    ("gain_error_db", "gain_error_db"),
    ("model_nf_db", "model NF at 2.44 GHz (dB)"),
    ("whole_nf_db", "whole circuit NF at 2.44 GHz (dB)"),
]


def model_table(folders):
    header = ["Figure"] + CORNERS
    body = [[label] + [f"{printed_figure(bench_file(folders, 'model', c, 'command.log'), name):.4g}"
                       for c in CORNERS]
            for name, label in MODEL_FIGURES]
    return simple_table(header, body)


def write_generated(path, source, lines):
    with open(path, "w") as target:
        target.write(f".. Written by python/snapbalun/datasheet.py from {source}; not edited by hand.\n\n")
        target.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default="build/signoff/snapbalun",
                        help="run folder holding spec/BENCH/CORNER")
    parser.add_argument("--bench-run", action="append", default=[], metavar="BENCH=FOLDER",
                        help="one bench from another run, such as ac=build/signoff/snapbalun.sim.ac")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--tables", action="store_true",
                        help="write the results and model tables into the output folder instead of plotting")
    parser.add_argument("--config", default="signoff/snapbalun.toml")
    args = parser.parse_args(argv)

    folders = {None: args.run}
    for item in args.bench_run:
        bench, separator, folder = item.partition("=")
        if not separator or not bench or not folder:
            raise ValueError(f"--bench-run {item}: expected BENCH=FOLDER")
        folders[bench] = folder

    if args.tables:
        values_csv = os.path.join(args.run, "spec", "values.csv")
        if not os.path.isfile(values_csv):
            raise wrdata.ReadError(f"{values_csv} is missing")
        lines = results(values_csv, rows(args.config))
        model = model_table(folders)
        os.makedirs(args.out, exist_ok=True)
        write_generated(os.path.join(args.out, "results.rst"), values_csv, lines)
        write_generated(os.path.join(args.out, "model_parameters.rst"),
                        os.path.join(args.run, "spec", "model", "CORNER", "command.log"), model)
        return 0

    curves = load(folders)
    os.makedirs(args.out, exist_ok=True)
    plot_gain_nf(curves, os.path.join(args.out, "gain_nf.png"))
    plot_s11_k(curves, os.path.join(args.out, "s11_k.png"))
    plot_twotone(curves, os.path.join(args.out, "twotone.png"))
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "datasheet")
