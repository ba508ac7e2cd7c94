#!/usr/bin/env python3
"""Datasheet curves, row table and pin map of the Golrin macro, from signoff folders and the LEF."""

import argparse
import csv
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "crossings"))

from crossings import CrossingsError, include_chain, limit_text, margin, read_rows, read_toml  # noqa: E402
from measure import MeasureError, read_table, read_two_port, stability_mu  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
STYLE = {"tt": ("k", "-"), "slow_cold": ("tab:blue", "--"), "slow_hot": ("tab:red", "--"), "fast_hot": ("tab:orange", ":")}
COLOUR = {corner: colour for corner, (colour, _) in STYLE.items()}
BAND = (2.40e9, 2.48e9)
SIZE = (6.0, 3.4)
WAKE_RUN = "tt_en_offset_-1n_fc_code_3.0"


class DatasheetError(Exception):
    pass


def corner_folder(runs, bench, corner):
    folder = runs / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}: run the datasheet benches first")
    return folder


def gain_folder(runs, bench, corner, gain):
    """The run at a corner in one gain mode: tt for high gain, tt_gain_0 or tt_gain_0.0 for bypass.

    A run with no gain setting is high gain, since the benches default to gain=1.
    """
    parent = runs / "spec" / bench
    found = []
    for folder in sorted(parent.glob(f"{corner}*")):
        rest = folder.name[len(corner):]
        if rest == "":
            value = 1.0
        else:
            match = re.fullmatch(r"_gain_([-+.\w]+)", rest)
            if not match:
                continue
            try:
                value = float(match[1])
            except ValueError:
                continue
        if folder.is_dir() and value == gain:
            found.append(folder)
    if len(found) != 1:
        what = "no run folder" if not found else f"{len(found)} run folders"
        raise DatasheetError(f"{what} of {bench} at {corner} with gain={gain:g} in {parent}")
    return found[0]


def two_port(folder):
    try:
        return read_two_port(folder / "stab.s2p")
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def band_decibels(network, low, high):
    """Frequencies from low to high, with S21 and S11 there in dB."""
    keep = (network.f >= low) & (network.f <= high)
    if np.count_nonzero(keep) < 2:
        raise DatasheetError(f"fewer than two points from {low / 1e9:g} to {high / 1e9:g} GHz")
    s21 = 20 * np.log10(np.abs(network.s[keep, 1, 0]))
    s11 = 20 * np.log10(np.abs(network.s[keep, 0, 0]))
    return network.f[keep], s21, s11


def finish(figure, axes, path, caption):
    for one in np.atleast_1d(axes):
        one.grid(True, alpha=0.3)
    figure.text(0.01, 0.005, textwrap.fill(caption, 120), fontsize=6.5, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# S-parameters around the band
def plot_sparameters(runs, out, caption):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        network = two_port(corner_folder(runs, "stab", corner))
        keep = (network.f >= 1.5e9) & (network.f <= 3.5e9)
        for (row, column), name, line in [((1, 0), "S21", "-"), ((0, 0), "S11", "--"), ((1, 1), "S22", ":")]:
            decibels = 20 * np.log10(np.abs(network.s[keep, row, column]))
            axes.plot(network.f[keep] / 1e9, decibels, color=COLOUR[corner], linestyle=line, linewidth=1.0,
                      label=f"{name}, {corner}")
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("S21 (solid), S11 (dashed) and S22 (dotted) at the four corners", fontsize=9)
    axes.legend(fontsize=5.5, ncol=4, loc="lower center")
    axes.set_ylim(-40, 25)
    finish(figure, axes, out / "datasheet_sparameters.png", caption)


# S21 and S11 in both gain modes
def plot_bypass(high_runs, bypass_runs, out, caption):
    figure, axes = plt.subplots(1, 2, figsize=(6.0, 3.6), sharex=True)
    for corner in CORNERS:
        for runs, gain, line in [(high_runs, 1, "-"), (bypass_runs, 0, "--")]:
            frequency, s21, s11 = band_decibels(two_port(gain_folder(runs, "stab", corner, gain)), 1.5e9, 3.5e9)
            style = dict(color=COLOUR[corner], linestyle=line, linewidth=1.0)
            axes[0].plot(frequency / 1e9, s21, **style)
            axes[1].plot(frequency / 1e9, s11, label=corner if gain else None, **style)
    for one, name in zip(axes, ["S21", "S11"]):
        one.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        one.set_xlabel("frequency (GHz)")
        one.set_ylabel(f"{name} (dB)")
    axes[0].set_ylim(-10, 20)
    axes[1].set_ylim(-35, 0)
    axes[1].legend(fontsize=6.5, loc="lower right")
    figure.suptitle("High gain (solid) and bypass (dashed) at the four corners", fontsize=9)
    finish(figure, axes, out / "datasheet_bypass.png", caption)


# stability factor in both gain modes
def plot_mu(high_runs, bypass_runs, out, caption):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for runs, gain, line, label in [(high_runs, 1, "-", corner), (bypass_runs, 0, "--", None)]:
            network = two_port(gain_folder(runs, "stab", corner, gain))
            axes.semilogx(network.f / 1e9, stability_mu(network.s), color=COLOUR[corner], linestyle=line,
                          linewidth=1.0, label=label)
    axes.axhline(1.0, color="0.4", linewidth=0.8)
    axes.set_xlim(0.1, 20)
    axes.set_yscale("log")
    axes.set_ylim(0.9, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("mu")
    axes.set_title("Stability factor mu, 0.1 to 20 GHz, high gain (solid) and bypass (dashed)", fontsize=9)
    axes.legend(fontsize=7)
    finish(figure, axes, out / "datasheet_mu.png", caption)


# NF across the band, transistors beside the model
def plot_nf_band(runs, out, caption):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        band = model_curve(runs, corner, "frequency")
        ghz = [float(row["frequency_ghz"]) for row in band]
        colour, line = STYLE[corner]
        axes.plot(ghz, [float(row["nf_transistor_db"]) for row in band], color=colour, linestyle=line,
                  linewidth=1.2, label=f"{corner} transistors")
        axes.plot(ghz[::3], [float(row["nf_model_db"]) for row in band][::3], color=colour, linestyle="none",
                  marker="o", markersize=3, label=f"{corner} model")
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_title("Noise figure from 50 ohm, transistors (lines) and model (dots)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    finish(figure, axes, out / "datasheet_nf_band.png", caption)


# NF against source impedance from the model
def plot_nf_source(runs, out, caption):
    points = model_curve(runs, "tt", "source")
    if len(points) < 9:
        raise DatasheetError("the model's curves hold too few source points")
    resistance = np.array([float(row["source_re_ohm"]) for row in points])
    reactance = np.array([float(row["source_im_ohm"]) for row in points])
    nf_db = np.array([float(row["nf_model_db"]) for row in points])
    figure, axes = plt.subplots(figsize=SIZE)
    contours = axes.tricontour(resistance, reactance, nf_db, levels=[1.25, 1.3, 1.4, 1.5, 1.75, 2.0, 2.5, 3.0],
                               colors="k", linewidths=0.8)
    axes.clabel(contours, fontsize=6, fmt="%.2f dB")
    axes.plot(50, 0, "bo", markersize=4)
    axes.annotate("50 ohm", (50, 0), fontsize=7, xytext=(4, 4), textcoords="offset points", color="b")
    axes.set_xlabel("source resistance (ohm)")
    axes.set_ylabel("source reactance (ohm)")
    axes.set_title("Macro NF against source impedance at 2.44 GHz, tt, model", fontsize=9)
    finish(figure, axes, out / "datasheet_nf_source.png", caption)


def model_curve(runs, corner, curve):
    path = corner_folder(runs, "model", corner) / "model_curves.csv"
    rows = [row for row in read_csv(path) if row.get("curve") == curve]
    if not rows:
        raise DatasheetError(f"{path} holds no {curve} curve")
    return rows


# wake-up waveform
def plot_wake(runs, out, caption):
    time, vbase, idd, ready = wake_columns(corner_folder(runs, "wake", WAKE_RUN))
    nanoseconds = time * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 4.6), sharex=True)
    axes[0].plot(nanoseconds, vbase * 1e3, "k", linewidth=1.0)
    axes[0].set_ylabel("base (mV)")
    axes[1].plot(nanoseconds, idd * 1e3, "k", linewidth=0.6)
    axes[1].set_ylabel("supply (mA)")
    axes[2].plot(nanoseconds, ready, "k", linewidth=1.0)
    axes[2].set_ylabel("ready (V)")
    axes[2].set_xlabel("time (ns)")
    axes[2].set_xlim(0, 700)
    axes[0].set_title("Wake-up at tt, fc_cycles 3, en 1 ns before a clk edge", fontsize=9)
    finish(figure, axes, out / "datasheet_wake.png", caption)


def wake_columns(folder):
    names = ["time", "vbase", "idd", "v(ready)"]
    try:
        table = read_table(folder / "wake_wave.txt", names)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    return [table[name] for name in names]


def read_csv(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path} is empty")
    return rows


# row table
def limits_of(config):
    """Rows of a configuration and of the files it includes, by name."""
    try:
        return read_rows(include_chain(read_toml(ROOT / config), ROOT))
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None


def worst_of(row, values):
    """The value nearest its limit: the least for a min row, the greatest for a max row."""
    try:
        return min(values, key=lambda value: margin(row, value))
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None


def corner_of(where):
    """The corner of a values.csv place, such as tt in "tt en_offset=-1n fc_code=0" or "tt, mean of 16 samples"."""
    words = re.split(r"[\s,]+", where.strip())
    if not words[0]:
        raise DatasheetError(f"a record names no corner: {where!r}")
    return words[0]


def table_lines(config, values_csv, source):
    rows = limits_of(config)
    found = {}
    for record in read_csv(Path(values_csv)):
        try:
            entry = (corner_of(record["where"]), float(record["value"]), record["unit"])
            name = record["row"]
        except (KeyError, ValueError, TypeError, AttributeError):
            raise DatasheetError(f"{values_csv}: a record does not parse: {record}") from None
        if name not in rows:
            raise DatasheetError(f"{values_csv} holds row {name}, which {config} lacks")
        if not np.isfinite(entry[1]):
            raise DatasheetError(f"{values_csv}: row {name} at {record['where']} is {entry[1]}")
        found.setdefault(name, []).append(entry)
    lines = []
    for name, row in rows.items():
        if row.get("stretch"):
            continue
        if name not in found:
            lines.append((name, limit_text(row), "not measured", "", "", row.get("unit", ""), source(row)))
            continue
        records = found[name]
        numbers = [value for _, value, _ in records]
        typical = [value for corner, value, _ in records if corner == "tt"]
        worst = worst_of(row, numbers)
        lines.append((name, limit_text(row), f"{min(numbers):.4g}",
                      f"{float(np.median(typical)):.4g}" if typical else "", f"{worst:.4g}", records[0][2], source(row)))
    return lines


ROW_HEADER = ("Row", "Limit", "Least", "Typical", "Worst", "Unit", "From")


def rst_table(header, lines):
    widths = [max(len(str(line[n])) for line in [header, *lines]) for n in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def format_line(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, format_line(header), rule, *map(format_line, lines), rule]


MACRO_SOURCES = {
    "model": "model against extracted golrin_analog",
    "seq": "RTL in logic simulation",
    "flow": "routed golrin_ctrl, OpenROAD",
    "pd": "extracted golrin_analog, routed golrin_ctrl as cells",
    "rules": "core GDS, rule script",
    "rules_analog": "golrin_analog GDS, rule script",
    "rules_macro": "golrin_macro GDS, rule script",
    "pins": "pin model RTL in logic simulation",
    "model58": "model against golrin_58's schematic",
    **{bench: "golrin_58's schematic, drive schematic"
       for bench in ("rf58", "stab58", "wake58", "function58", "p1db58", "ip3_58")},
}


def macro_source(row):
    bench = row.get("figure", "").split(".")[0]
    return MACRO_SOURCES.get(bench, "extracted golrin_analog, drive schematic")


def write_table(arguments):
    lines = rst_table(ROW_HEADER, table_lines("signoff/golrin.toml", arguments.macro_values, macro_source))
    lines += ["", "The hard macro's own row, from its configuration:", ""]
    lines += rst_table(ROW_HEADER, table_lines("signoff/golrin_macro.toml", arguments.hard_macro_values,
                                               lambda row: "extracted golrin_macro, logic as transistors"))
    lines += ["", "The drawn analog block's own row, from its configuration:", ""]
    lines += rst_table(ROW_HEADER, table_lines("signoff/golrin_analog.toml", arguments.analog_values,
                                               lambda row: "extracted golrin_analog"))
    lines += ["", "The drawn core's own rows, from its configuration:", ""]
    lines += rst_table(ROW_HEADER, table_lines("signoff/golrin_core.toml", arguments.core_values, lambda row: "extracted core"))
    sources = (f"{arguments.macro_values}, {arguments.hard_macro_values}, {arguments.analog_values} and "
               f"{arguments.core_values}")
    text = [f".. Generated by doc/datasheet.py table from {sources}.", "", *lines, ""]
    Path(arguments.output).write_text("\n".join(text))
    print(f"wrote {arguments.output}")


# fitted model at each corner
MODEL_FIGURES = [("Rn (ohm)", "rn_ohm"), ("NF model (dB)", "nf_model_db"), ("NF transistors (dB)", "nf_transistor_db"),
                 ("Te (K)", "te_model_k"), ("Mismatch loss (dB)", "nf_mismatch_db"), ("S21 model (dB)", "s21_db")]
MODEL_HEADER = ("Corner", "Fmin (dB)", "Zopt (ohm)", *(heading for heading, _ in MODEL_FIGURES))


def model_figures(runs, corner):
    path = corner_folder(runs, "model", corner) / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise DatasheetError(f"{path}: a line does not parse: {line!r}")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is not a number: {value!r}") from None
    return found


def write_model_table(runs, path, command):
    lines = []
    for corner in CORNERS:
        found = model_figures(runs, corner)
        try:
            zopt = f"{found['zopt_re_ohm']:.1f} {'+' if found['zopt_im_ohm'] >= 0 else '-'} j{abs(found['zopt_im_ohm']):.1f}"
            lines.append((corner, f"{found['fmin_db']:.3g}", zopt, *(f"{found[name]:.3g}" for _, name in MODEL_FIGURES)))
        except KeyError as error:
            raise DatasheetError(f"the model run at {corner} printed no {error}") from None
    text = [f".. Generated by doc/datasheet.py curves from {command}.", "", *rst_table(MODEL_HEADER, lines), ""]
    path.write_text("\n".join(text))
    print(f"wrote {path}")


def write_curves(arguments):
    runs, out = Path(arguments.runs), Path(arguments.out)
    ac = f"signoff sim signoff/golrin.toml stab model --corner {','.join(CORNERS)} --samples 0"
    bypass = f"signoff sim signoff/golrin.toml stab --corner {','.join(CORNERS)} --at gain=0"
    wake = "signoff sim signoff/golrin.toml wake --corner tt --at fc_code=3"
    kind = "extracted golrin_analog, drive schematic"
    plot_sparameters(runs / "ac", out, f"{ac} ({kind})")
    plot_bypass(runs / "ac", runs / "bypass", out, f"{ac}, and for bypass {bypass} ({kind})")
    plot_mu(runs / "ac", runs / "bypass", out, f"{ac}, and for bypass {bypass} ({kind})")
    plot_nf_band(runs / "ac", out, f"{ac}: .noise on the {kind}, and the model fitted at each corner")
    plot_nf_source(runs / "ac", out, f"{ac}: model fitted from the extracted golrin_analog at tt")
    plot_wake(runs / "wake", out, f"{wake} ({kind}, sequencer in d_cosim)")
    write_model_table(runs / "ac", out / "datasheet_model.rst", ac)


# pin map from the macro's LEF abstract
LEF_NUMBER = re.compile(r"^[-+]?\d+(?:\.\d+)?$")
EDGES = ("west", "east", "south", "north")


def lef_number(text, where):
    if not LEF_NUMBER.match(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(text)


def read_lef_pins(path):
    """Size of the LEF's one macro, and each pin's direction, use and (layer, box) shapes."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    macro, size, pins = None, None, {}
    pin, layer, in_port = None, None, False
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = raw.replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "MACRO":
            if macro is not None:
                raise DatasheetError(f"{where}: a second macro")
            macro = words[1]
        elif keyword == "SIZE" and pin is None:
            if len(words) != 5 or words[2] != "BY":
                raise DatasheetError(f"{where}: unreadable size {raw.strip()!r}")
            size = (lef_number(words[1], where), lef_number(words[3], where))
        elif keyword == "PIN":
            if pin is not None:
                raise DatasheetError(f"{where}: pin {words[1]} starts inside pin {pin}")
            pin = words[1]
            if pin in pins:
                raise DatasheetError(f"{where}: pin {pin} twice")
            pins[pin] = {"direction": None, "use": "SIGNAL", "shapes": []}
        elif pin is not None and keyword == "DIRECTION":
            pins[pin]["direction"] = words[1]
        elif pin is not None and keyword == "USE":
            pins[pin]["use"] = words[1]
        elif pin is not None and keyword == "PORT":
            in_port, layer = True, None
        elif in_port and keyword == "LAYER":
            layer = words[1]
        elif in_port and keyword == "RECT":
            if layer is None or len(words) != 6 or words[5] != ";":
                raise DatasheetError(f"{where}: unreadable rectangle {raw.strip()!r}")
            box = tuple(lef_number(word, where) for word in words[1:5])
            if box[0] >= box[2] or box[1] >= box[3]:
                raise DatasheetError(f"{where}: empty rectangle {raw.strip()!r}")
            pins[pin]["shapes"].append((layer, box))
        elif in_port and keyword == "END" and len(words) == 1:
            in_port = False
        elif pin is not None and keyword == "END" and len(words) > 1 and words[1] == pin:
            pin = None
    if macro is None or size is None:
        raise DatasheetError(f"{path}: no macro with a size")
    if pin is not None or in_port:
        raise DatasheetError(f"{path}: pin {pin} is not closed")
    if not pins:
        raise DatasheetError(f"{path}: no pins")
    for name, found in pins.items():
        if not found["shapes"]:
            raise DatasheetError(f"{path}: pin {name} has no shape")
        if found["direction"] is None:
            raise DatasheetError(f"{path}: pin {name} has no direction")
    return macro, size, pins


def pin_edge(box, size, tolerance=0.005):
    """The edge that a pin shape touches, and its position along that edge from the south-west corner."""
    x0, y0, x1, y1 = box
    width, height = size
    touching = [edge for edge, touch in zip(EDGES, (x0 <= tolerance, x1 >= width - tolerance,
                                                    y0 <= tolerance, y1 >= height - tolerance)) if touch]
    if touching == ["west", "east"]:
        return "west to east", (y0 + y1) / 2
    if touching == ["south", "north"]:
        return "south to north", (x0 + x1) / 2
    if len(touching) != 1:
        return "inside", None
    edge = touching[0]
    return edge, (y0 + y1) / 2 if edge in ("west", "east") else (x0 + x1) / 2


PIN_HEADER = ("Pin", "Direction", "Use", "Layer", "Edge", "Position (um)", "Shape (um)")


def pin_lines(size, pins):
    lines = []
    for name, found in pins.items():
        for layer, box in found["shapes"]:
            edge, position = pin_edge(box, size)
            if edge == "inside":
                where = f"x {box[0]:.2f} to {box[2]:.2f}, y {box[1]:.2f} to {box[3]:.2f}"
            else:
                where = f"{position:.2f}"
            shape = f"{box[2] - box[0]:.2f} x {box[3] - box[1]:.2f}"
            lines.append((name, found["direction"].lower(), found["use"].lower(), layer, edge, where, shape))
    order = {edge: index for index, edge in enumerate((*EDGES, "west to east", "south to north", "inside"))}
    return sorted(lines, key=lambda line: (order[line[4]], line[5] if line[4] == "inside" else float(line[5])))


def write_pins(arguments):
    macro, size, pins = read_lef_pins(arguments.lef)
    lines = rst_table(PIN_HEADER, pin_lines(size, pins))
    text = [f".. Generated by doc/datasheet.py pins from {arguments.lef}.", "",
            f"{macro} is {size[0]:.2f} um wide and {size[1]:.2f} um high. Positions are the middle of each "
            f"pin along its edge, or across the macro for a strap, from the south-west corner.", "", *lines, ""]
    Path(arguments.output).write_text("\n".join(text))
    print(f"wrote {arguments.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    curves = commands.add_parser("curves", help="PNGs from the datasheet's signoff sim folders")
    curves.add_argument("runs", help="folder holding the ac/, bypass/ and wake/ signoff sim outputs")
    curves.add_argument("out", help="folder for the PNGs")
    table = commands.add_parser("table", help="row table from signoff run's values.csv files")
    table.add_argument("macro_values")
    table.add_argument("hard_macro_values")
    table.add_argument("analog_values")
    table.add_argument("core_values")
    table.add_argument("output")
    pins = commands.add_parser("pins", help="pin map from the macro's LEF abstract")
    pins.add_argument("lef")
    pins.add_argument("output")
    arguments = parser.parse_args(argv)
    run = {"curves": write_curves, "table": write_table, "pins": write_pins}[arguments.command]
    try:
        run(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
