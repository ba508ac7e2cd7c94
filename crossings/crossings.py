#!/usr/bin/env python3
"""Table of the crossings run from signoff's values.csv and the configuration's rows and corners."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

PASSIVES = ("res", "cap", "hbt")


class CrossingsError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as source:
            return tomllib.load(source)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"can't read {path}: {error}")


def include_chain(document, root):
    """The documents that a configuration includes, depth first, and then the configuration."""
    includes = document.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        yield from include_chain(read_toml(Path(root) / name), root)
    yield document


def read_rows(documents):
    """Rows of the documents, a later one replacing an earlier one of the same name."""
    rows = {}
    for document in documents:
        for row in document.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_drawn(documents):
    """Cells that the documents simulate from their layout."""
    drawn = []
    for document in documents:
        if document.get("library", {}).get("layout"):
            drawn += document["library"].get("cells", [])
        for cell in document.get("cell", []):
            if cell.get("layout"):
                drawn.append(cell["name"])
            elif "layout" in cell and cell["name"] in drawn:
                drawn.remove(cell["name"])
    return sorted(set(drawn))


def read_decks(documents):
    """Deck of each bench that has one, a later document replacing an earlier one."""
    decks = {}
    for document in documents:
        for bench in document.get("bench", []):
            if "deck" in bench:
                decks[bench["name"]] = bench["deck"]
    return decks


def included_files(deck, root):
    """Files that a deck's .include lines name, resolved from the deck's folder."""
    path = Path(deck) if Path(deck).is_absolute() else Path(root) / deck
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"can't read the deck {path}: {error}")
    included = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            included.append((path.parent / words[1].strip("'\"")).resolve())
    return included


def include_tree(deck, root):
    """Every file that a deck includes, directly or through the files it includes, as far as they
    exist."""
    seen, waiting = set(), [(Path(root) / deck).resolve()]
    tree = []
    while waiting:
        path = waiting.pop()
        for included in included_files(path, root):
            if included not in seen:
                seen.add(included)
                tree.append(included)
                if included.is_file():
                    waiting.append(included)
    return tree


def deck_trees(decks, benches, root):
    """The include tree of each bench run that has a deck."""
    return {bench: set(include_tree(decks[bench], root)) for bench in benches if bench in decks}


def drawn_blocks(trees, benches, drawn, schematic, root):
    """For each bench run with a deck, the drawn cells whose schematic its deck includes. A bench
    with no deck (a command) is taken to hold every drawn cell."""
    files = {cell: (Path(root) / schematic.format(cell=cell)).resolve() for cell in drawn}
    return {bench: [cell for cell in drawn if files[cell] in trees[bench]] if bench in trees else list(drawn)
            for bench in benches}


def routed_blocks(trees, routed, root):
    """For each bench run with a deck, the routed netlists among `routed` that its deck includes, by stem."""
    routed = {(Path(root) / netlist).resolve(): Path(netlist).stem for netlist in routed}
    return {bench: [name for netlist, name in routed.items() if netlist in tree] for bench, tree in trees.items()}


def read_configuration(path, root):
    """Rows, drawn cells and bench decks of the whole include chain, and the corners of the
    top file alone."""
    top = read_toml(path)
    documents = list(include_chain(top, root))
    corners = {corner["name"]: corner for corner in top.get("corner", [])}
    if not corners:
        raise CrossingsError(f"{path} adds no corner")
    schematic = "cells/{cell}.spice"
    for document in documents:
        schematic = document.get("library", {}).get("schematic", schematic)
    return read_rows(documents), corners, read_drawn(documents), read_decks(documents), schematic


def read_values(path):
    try:
        with open(path, newline="") as source:
            lines = list(csv.reader(source))
    except OSError as error:
        raise CrossingsError(f"can't read {path}: {error}")
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise CrossingsError(f"{path} does not start with the header {','.join(header)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(header):
            raise CrossingsError(f"{path} line {number} has {len(line)} fields: {line}")
        entry = dict(zip(header, line))
        words = entry["where"].split()
        if not words or any("=" not in word for word in words[1:]):
            raise CrossingsError(f"{path} line {number}: can't read the corner in '{entry['where']}'")
        entry["corner"] = words[0]
        entry["at"] = words[1:]
        if entry["value"].strip():
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise CrossingsError(f"{path} line {number}: '{entry['value']}' is no number")
            if not math.isfinite(entry["value"]):
                raise CrossingsError(f"{path} line {number}: the figure is {entry['value']}")
        else:
            entry["value"] = None
        values.append(entry)
    if not values:
        raise CrossingsError(f"{path} holds no figure")
    return values


def margin(row, value):
    """Distance inside the nearer limit, negative when missed."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise CrossingsError(f"row {row['name']} has no limit")
    return min(margins)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def worst_lines(rows, corners, values, benches):
    """One line per row and crossing, the worst over the row's parameter sets."""
    worst = {}
    for entry in values:
        if entry["row"] not in rows:
            raise CrossingsError(f"values.csv has a row '{entry['row']}' that the configuration lacks")
        if entry["corner"] not in corners:
            continue
        key = (entry["row"], entry["corner"])
        row = rows[entry["row"]]
        kept = worst.get(key)

        # a run with no figure stands for the row, since it can't be judged
        if kept is None or entry["value"] is None:
            if kept is None or kept["value"] is not None:
                worst[key] = entry
        elif kept["value"] is not None and margin(row, entry["value"]) < margin(row, kept["value"]):
            worst[key] = entry

    expected = [name for name, row in rows.items()
                if row["figure"].split(".")[0] in benches and not row.get("samples")]
    unread = sorted(set(benches) - {rows[name]["figure"].split(".")[0] for name in expected})
    if unread:
        raise CrossingsError("no row of the configuration without samples reads bench "
                             + ", ".join(unread))
    lines = []
    for name in expected:
        for corner in corners:
            entry = worst.get((name, corner))
            if entry is None:
                raise CrossingsError(f"no figure of row {name} at {corner} in values.csv")
            lines.append((rows[name], entry))
    return lines


def status(row, value):
    if value is None:
        text = "not measured"
    else:
        text = "met" if margin(row, value) >= 0 else "missed"
    return f"{text} (stretch)" if row.get("stretch") else text


def rerun_command(configuration, row, entry):
    # With --at, signoff would judge the bench's other rows at these settings too, and
    # print misses that the table does not have. The bench alone runs each row's own.
    return f"signoff sim {configuration} {row['figure'].split('.')[0]} --corner {entry['corner']}"


def corner_table(corners):
    lines = ["| Crossing | Process | vdd (V) | Temperature (°C) | Passives (res, cap, hbt) |",
             "|---|---|---|---|---|"]
    for name, corner in corners.items():
        passives = [corner.get(kind, "typ") for kind in PASSIVES]
        passives = passives[0] if len(set(passives)) == 1 else ", ".join(passives)
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']:g} | {passives} |")
    return lines


def row_table(lines):
    table = ["| Row | About |", "|---|---|"]
    for name, about in dict((row["name"], row.get("about", "")) for row, _ in lines).items():
        table.append(f"| {name} | {about} |")
    return table


def results_table(configuration, lines):
    table = ["| Row | Crossing | Worst at | Figure | Unit | Limit | Status | Netlist | Command |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row, entry in lines:
        figure = "" if entry["value"] is None else f"{entry['value']:.5g}"
        table.append(f"| {row['name']} | {entry['corner']} | {' '.join(entry['at'])} | {figure} | "
                     f"{entry['unit']} | {limit_text(row)} | {status(row, entry['value'])} | "
                     f"{entry['netlist']} | `{rerun_command(configuration, row, entry)}` |")
    return table


def netlist_name(netlist, drawn, routed=()):
    """signoff calls a run with any schematic block a schematic run, so the drawn cells are
    named, and the routed blocks that the bench's deck includes as kit cells in place of
    their schematics."""
    if netlist == "schematic" and drawn:
        if routed:
            return (f"extracted {', '.join(drawn)}, "
                    f"{', '.join('routed ' + name for name in routed)} as cells")
        return f"extracted {', '.join(drawn)} with the other blocks' schematics"
    return netlist


def word_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def netlist_sentence(lines):
    """The netlists of the figures, each with the benches that ran it, in the rows' order."""
    benches = {}
    for row, entry in lines:
        names = benches.setdefault(entry["netlist"], [])
        if row["figure"].split(".")[0] not in names:
            names.append(row["figure"].split(".")[0])
    if len(benches) == 1:
        return f"Every figure is from the {next(iter(benches))}."
    return ("The figures are from these netlists, as the Netlist column says: "
            + "; ".join(f"for {word_list(names)} the {netlist}" for netlist, names in benches.items()) + ".")


def write_results(output, configuration, values, corners, lines, command, wall_seconds,
                  target="crossings", title="Golrin at the crossings"):
    missed = [(row, entry) for row, entry in lines
              if entry["value"] is not None and margin(row, entry["value"]) < 0 and not row.get("stretch")]
    text = [f"# {title}", "",
            f"Generated by `crossings/crossings.py` from `{values}`, which `make {target}` writes "
            f"with `{command}`.",
            "",
            f"{netlist_sentence(lines)} Each line is the worst over the row's parameter sets, "
            f"named under Worst at. Its command reruns the bench at that crossing, which prints "
            f"the figure among the others. "
            f"Of {len(lines)} lines, {len(missed)} missed a limit that is not a stretch."]
    if wall_seconds is not None:
        text[-1] += f" The run took {wall_seconds:.0f} s of wall time."
    text += ["", *corner_table(corners), "", *row_table(lines), "", *results_table(configuration, lines), ""]
    Path(output).write_text("\n".join(text))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configuration")
    parser.add_argument("values")
    parser.add_argument("output")
    parser.add_argument("--benches", required=True, nargs="+", help="the benches run")
    parser.add_argument("--command", required=True, help="the signoff command that made the values")
    parser.add_argument("--wall-seconds", type=float)
    parser.add_argument("--target", default="crossings", help="the make target that runs it")
    parser.add_argument("--title", default="Golrin at the crossings")
    parser.add_argument("--routed", nargs="+", default=[],
                        help="routed blocks' netlists, named in the Netlist column of the "
                             "benches whose decks include them")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)

    rows, corners, drawn, decks, schematic = read_configuration(arguments.configuration, arguments.root)
    trees = deck_trees(decks, arguments.benches, arguments.root)
    routed = routed_blocks(trees, arguments.routed, arguments.root)
    extracted = drawn_blocks(trees, arguments.benches, drawn, schematic, arguments.root)
    values = read_values(arguments.values)
    for entry in values:
        row = rows.get(entry["row"])
        bench = row["figure"].split(".")[0] if row else None
        entry["netlist"] = netlist_name(entry["netlist"], extracted.get(bench, drawn), routed.get(bench, []))
    lines = worst_lines(rows, corners, values, set(arguments.benches))
    write_results(arguments.output, arguments.configuration, arguments.values, corners, lines,
                  arguments.command, arguments.wall_seconds, arguments.target, arguments.title)

    unmeasured = [f"{row['name']} at {entry['corner']}" for row, entry in lines if entry["value"] is None]
    if unmeasured:
        raise CrossingsError("no figure for " + ", ".join(unmeasured))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
