#!/usr/bin/env python3
"""Noise model bench: the input network cascaded with the core's fitted two-port, and the macro in bypass
as a passive two-port, each against the macro's .noise."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import golrin_model as model

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

FREQUENCY = 2.44e9
SWEEP = (2.3e9, 2.6e9, 16)
FREQUENCIES = np.linspace(*SWEEP)
SOURCE = 50.0
TIMEOUT_SECONDS = 600

# Source terminations at the base: resistance, series inductance, series capacitance.
# The inductance can't be zero in ngspice, and the capacitance blocks the base's DC.
# At 2.44 GHz they surround the core's Zopt (35+j46 ohm at tt) and the 55+j45 ohm that the
# input network presents to the base.
TERMINATIONS = [
    (50.0, 1e-12, 1e-6),
    (25.0, 4.4e-9, 1e-6),
    (60.0, 4.4e-9, 1e-6),
    (30.0, 2e-9, 1e-6),
    (30.0, 7e-9, 1e-6),
    (20.0, 1e-12, 3e-12),
]

# The S-parameter run sees the first termination's reactance and a micro-ohm in series with
# the base, and the core's chain matrix is taken back through them.
SP_RESISTANCE = 1e-6

# a residual above this means that the runs don't describe one linear two-port
MAX_FIT_RESIDUAL = 0.01

# extra real sources of the macro's .noise, for the datasheet's curves
CURVE_SOURCES = [25.0, 100.0]
CURVE_GRID_RE = [float(resistance) for resistance in range(10, 151, 10)]
CURVE_GRID_IM = [float(reactance) for reactance in range(-80, 81, 10)]

# Gmin stepping warns of singular matrices on its way at slow_hot and still converges, so
# only a failed analysis counts.
ERROR_LINE = re.compile(r"\berror\b|aborted|doanalyses|timestep too small|no such vector|"
                        r"simulation interrupted|unknown subckt|could not find", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class BenchError(Exception):
    pass


# Run folder and corner

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def corner_kelvin():
    return model.temperature_kelvin(model.number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP") + 273.15)


# Netlist text

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element_nodes(line):
    """Nodes and, for an instance, the subcircuit of one element line."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 2:
            raise ValueError(f"instance without nodes: {line}")
        return positional[:-1], positional[-1]
    if kind in "rcl" and len(tokens) >= 4:
        return tokens[1:3], None
    raise ValueError(f"element the model can't place: {line}")


def subcircuit(text, name):
    """Ports and element lines of one .subckt in a netlist."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports = [token for token in tokens[2:] if "=" not in token]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"the netlist has no subcircuit {name}")


def defined_subcircuits(text):
    return {line.split()[1] for line in logical_lines(text)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def emitter_side(netlist):
    """golrin_input's elements that hang from emit, as a subcircuit of their own.

    The core's fit takes them, and the rest (C1, L1, wire loads) is the input network.
    """
    ports, body = subcircuit(netlist, "golrin_input")
    if len(ports) != 4:
        raise ValueError(f"golrin_input has ports {ports}, not rfin base emit vss")
    rfin, base, emit, vss = ports
    ground = {vss, "0"}
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    elements = []
    for line in body:
        nodes = [node for node in element_nodes(line)[0] if node not in ground]
        elements.append((line, nodes))
        for node in nodes[1:]:
            parent[root(node)] = root(nodes[0])
    if root(emit) in (root(rfin), root(base)):
        raise ValueError("golrin_input joins emit to rfin or base, so the core can't be fitted apart from it")
    lines = [line for line, nodes in elements if nodes and root(nodes[0]) == root(emit)]
    if not lines:
        raise ValueError("golrin_input has no element at emit")
    return "\n".join([f".subckt golrin_model_emitter {emit} {vss}", *lines, ".ends golrin_model_emitter"])


def kit_cells(deck_text, netlist):
    """The kit's standard cells that the deck uses and the netlist doesn't hold."""
    defined = defined_subcircuits(netlist) | defined_subcircuits(deck_text)
    used = set()
    for line in logical_lines(deck_text):
        if line[0].lower() == "x":
            used.add(element_nodes(line)[1])
    wanted = sorted(name for name in used - defined if name.startswith("sg13g2_"))
    if not wanted:
        return ""
    library = Path(environment("PDK_ROOT")) / KIT_CELLS
    if not library.is_file():
        raise BenchError(f"the kit's standard cells are not at {library}")
    text = library.read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"the kit's standard cells have no {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def cell_file(name, drop_includes=False):
    path = CELLS / name
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if drop_includes:
        # The netlist holds the extracted core, which the top's own includes would replace.
        lines = [line for line in lines if not line.lstrip().lower().startswith(".include")]
    return "\n".join(lines)


# Decks

BIAS = """\
* supply and reference
vvdd vdd 0 {vdd}
xref vdd 0 en ibias bench_iref

* static pins
ven en_drive 0 {vdd}
ren en_drive en 1k
vclk clk_drive 0 0
rclk clk_drive clk 1k
xfc3 fc3 vdd 0 sg13g2_tielo
xfc2 fc2 vdd 0 sg13g2_tielo
xfc1 fc1 vdd 0 sg13g2_tiehi
xfc0 fc0 vdd 0 sg13g2_tielo
xgain_high gain_high vdd 0 sg13g2_tiehi
xgain_low gain_low vdd 0 sg13g2_tielo
"""

SWEEP_ARGUMENTS = f"lin {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}"
SAVE = "set wr_singlescale\nset wr_vecnames"


def deck(title, header, netlist_path, body):
    return f"* golrin model: {title}\n.include {header}\n.include {netlist_path}\n{body}\n.end\n"


def support(netlist, text):
    """Released sequencer, bench reference and kit cells around a bench body."""
    combined = "\n".join([cell_file("golrin_seq_released.spice"), (ROOT / "bench" / "iref.spice").read_text(), text])
    return "\n".join([combined, kit_cells(combined, netlist)])


def noise_runs(prefix, settings):
    """One .noise sweep for each list of alter lines, each written to PREFIX_N.txt.

    A noise sweep of more than one point makes two plots, the spectra first, so run n reads
    noise(2n-1). A run at one point makes only the first.
    """
    lines = []
    for run, alters in enumerate(settings, start=1):
        lines += alters
        lines.append(f"noise v(rfout) vport1 {SWEEP_ARGUMENTS}")
        lines.append(f"setplot noise{2 * run - 1}")
        lines.append(f"wrdata {prefix}_{run}.txt inoise_spectrum")
    return lines


def termination_alters(termination):
    resistance, inductance, capacitance = termination
    return [f"alter rsource r={resistance:g}", f"alter lsource = {inductance:g}", f"alter cseries = {capacitance:g}"]


def fit_ports():
    """Port 1 drives the base through a termination whose resistance and reactance are noiseless."""
    _, inductance, capacitance = TERMINATIONS[0]
    return [
        "vport1 port1 0 dc 0 ac 1 portnum=1 z0=50",
        f"rsource port1 source_l {SP_RESISTANCE:g} noisy=0",
        f"lsource source_l source_c {inductance:g}",
        f"cseries source_c base {capacitance:g}",
        "rload rfout port2 1u noisy=0",
        "vport2 port2 0 dc 0 ac 0 portnum=2 z0=50",
    ]


def fit_control(probes=()):
    """S-parameters from base to rfout, then one .noise sweep for each termination."""
    return [
        ".control", SAVE, "op", *probes,
        f"sp {SWEEP_ARGUMENTS}",
        "wrdata core_s.txt s_1_1 s_1_2 s_2_1 s_2_2",
        "alter vport1 z0=1e-6", "alter vport2 z0=1e-6", "alter rload r=50",
        *noise_runs("core_noise", [termination_alters(t) for t in TERMINATIONS]),
        ".endc",
    ]


def core_deck(header, netlist_path, netlist):
    body = "\n".join([
        emitter_side(netlist),
        BIAS,
        "* core with L2, the load and the bypass's switches, in high gain, driven at the base",
        "xcore vdd 0 ibias base emit drain bias_on bias_onb fc_on fc_onb clamp_on golrin_core",
        "xemitter emit 0 golrin_model_emitter",
        "xload vdd 0 drain lna_out rfout golrin_load",
        "xbypass base lna_out rfout 0 byp_on lna_on golrin_bypass",
        "xdrive vdd 0 clk en gain_high fast_charge seq_ready gclk_en gclk seq_en bias_on bias_onb fc_on fc_onb",
        "+ clamp_on byp_on lna_on ready golrin_drive",
        "xseq vdd 0 gclk seq_en fc3 fc2 fc1 fc0 fast_charge seq_ready gclk_en golrin_seq",
        "xready_load ready_buffered ready vdd 0 sg13g2_inv_1",
        "",
        "* ports",
        *fit_ports(),
    ])
    probes = ["let ic_ma = 1000*i(l.xload.xl3.l1)", 'echo "ic_fit_ma = $&ic_ma"']
    return deck("core two-port, fitted at the base", header, netlist_path,
                support(netlist, body) + "\n\n" + "\n".join(fit_control(probes)))


def input_deck(header, netlist_path):
    body = "\n".join([
        "xinput rfin base emit 0 golrin_input",
        "vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50",
        "vport2 base 0 dc 0 ac 0 portnum=2 z0=50",
        ".control", SAVE,
        f"sp {SWEEP_ARGUMENTS}",
        "wrdata input_s.txt s_1_1 s_1_2 s_2_1 s_2_2",
        ".endc",
    ])
    return deck("input network from rfin to base", header, netlist_path, body)


def macro_deck(header, netlist_path, netlist, sources, gain="gain_high", prefix="macro"):
    body = "\n".join([
        cell_file("golrin.spice", drop_includes=True),
        BIAS,
        f"xdut vdd 0 rfin rfout ibias en {gain} clk fc3 fc2 fc1 fc0 ready golrin",
        "xready_load ready_buffered ready vdd 0 sg13g2_inv_1",
        "",
        "* ports as the rf bench has them",
        "vport1 port1 0 dc 0 ac 1 portnum=1 z0=50",
        "rsource port1 rfin 1u noisy=0",
        "rload rfout port2 1u noisy=0",
        "vport2 port2 0 dc 0 ac 0 portnum=2 z0=50",
    ])
    control = [
        ".control", SAVE, "op",
        "let ic_ma = 1000*i(l.xdut.xload.xl3.l1)",
        'echo "ic_ma = $&ic_ma"',
        f"sp {SWEEP_ARGUMENTS}",
        f"wrdata {prefix}_s.txt s_1_1 s_1_2 s_2_1 s_2_2",
        "alter vport1 z0=1e-6", "alter vport2 z0=1e-6", "alter rload r=50",
        *noise_runs(f"{prefix}_noise", [[f"alter rsource r={resistance:g}"] for resistance in sources]),
        ".endc",
    ]
    title = "whole macro, as the rf bench" if gain == "gain_high" else "whole macro in bypass"
    return deck(title, header, netlist_path, support(netlist, body) + "\n\n" + "\n".join(control))


# ngspice

def check_log(text):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise BenchError(f"ngspice failed: {line.strip()}")


def run_ngspice(folder, name, text):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_SECONDS, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}.sp ran longer than {TIMEOUT_SECONDS} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp, see {name}.log")
    check_log(log)
    return log


def figures(log, names):
    """The named 'name = number' lines of a log; each must appear."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log prints no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise ValueError(f"a figure is not finite: {values}")
    return values


def read_table(path, names, frequencies):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames); a complex vector has two equal names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path.name} holds no data")
    header = lines[0].split()
    if header[0] != "frequency":
        raise ValueError(f"{path.name} does not start with a frequency column")
    try:
        data = np.array([[float(token) for token in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path.name} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path.name} has rows of another length than its header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name} holds a value that is not finite")
    if data.shape[0] != len(frequencies) or not np.allclose(data[:, 0], frequencies, rtol=1e-9, atol=0):
        raise ValueError(f"{path.name} is not at the {len(frequencies)} frequencies of the sweep")
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns.setdefault(name, []).append(index)
    table = {}
    for name in names:
        if name not in columns:
            raise ValueError(f"{path.name} has no column {name}")
        indices = columns[name]
        if len(indices) == 1:
            table[name] = data[:, indices[0]]
        elif len(indices) == 2 and indices[1] == indices[0] + 1:
            table[name] = data[:, indices[0]] + 1j * data[:, indices[1]]
        else:
            raise ValueError(f"{path.name} has column {name} {len(indices)} times")
    return table


def read_s(path, frequencies):
    table = read_table(path, ["s_1_1", "s_1_2", "s_2_1", "s_2_2"], frequencies)
    s = np.empty((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = (np.asarray(table[name], dtype=complex)
                                                      for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    return s


def read_noise(path, frequencies):
    vn = read_table(path, ["inoise_spectrum"], frequencies)["inoise_spectrum"]
    if np.iscomplexobj(vn) or np.any(vn <= 0):
        raise ValueError(f"{Path(path).name} holds an input noise that is not positive")
    return vn


# Noise factors

def termination_impedance(termination, frequency):
    resistance, inductance, capacitance = termination
    omega = 2 * np.pi * frequency
    return resistance + 1j * (omega * inductance - 1 / (omega * capacitance))


def noise_factor(vn, zs):
    """F = 1 + vn^2 / (4 k T0 Rs), vn being ngspice's input noise with a noiseless source."""
    return 1 + np.asarray(vn) ** 2 / (4 * model.BOLTZMANN * model.T0 * np.real(zs))


# Model and comparison

def spot_index(frequencies, frequency=FREQUENCY):
    matches = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-9, atol=0))[0]
    if matches.size != 1:
        raise ValueError(f"the sweep has no point at {frequency / 1e9:g} GHz")
    return int(matches[0])


def analyse(folder, temperature, frequencies, sources):
    core_s = read_s(folder / "core_s.txt", frequencies)
    series = [termination_impedance((SP_RESISTANCE, *TERMINATIONS[0][1:]), frequency) for frequency in frequencies]
    input_s = read_s(folder / "input_s.txt", frequencies)
    macro_s = read_s(folder / "macro_s.txt", frequencies)
    core_vn = [read_noise(folder / f"core_noise_{run}.txt", frequencies) for run in range(1, len(TERMINATIONS) + 1)]
    macro_vn = [read_noise(folder / f"macro_noise_{run}.txt", frequencies) for run in range(1, len(sources) + 1)]
    bypass_s = read_s(folder / "bypass_s.txt", frequencies)
    bypass_vn = read_noise(folder / "bypass_noise_1.txt", frequencies)

    rows = []
    for index, frequency in enumerate(frequencies):
        zs = np.array([termination_impedance(termination, frequency) for termination in TERMINATIONS])
        factors = noise_factor(np.array([vn[index] for vn in core_vn]), zs)
        core, residual = model.fitted_core(core_s[index], zs, factors, series[index])
        input_network = model.passive_network(input_s[index], temperature)
        transistor = {source: model.to_db(noise_factor(vn[index], source)) for source, vn in zip(sources, macro_vn)}
        rows.append({
            "frequency": frequency,
            "core": core,
            "input": input_network,
            "residual": residual,
            "prediction": model.predict(input_network, core, SOURCE),
            "nf_transistor_db": transistor,
            "s21_transistor_db": 20 * np.log10(abs(macro_s[index, 1, 0])),
            "bypass": model.passive_network(bypass_s[index], temperature),
            "nf_bypass_transistor_db": model.to_db(noise_factor(bypass_vn[index], SOURCE)),
        })
    return rows


def spot_figures(rows, ic):
    row = rows[spot_index(np.array([row["frequency"] for row in rows]))]
    prediction = row["prediction"]
    nf_transistor = row["nf_transistor_db"][SOURCE]
    if row["residual"] > MAX_FIT_RESIDUAL:
        raise ValueError(f"the noise fit misses F by {100 * row['residual']:.2g}% at 2.44 GHz")
    nf_bypass_model = model.to_db(row["bypass"].noise_factor(SOURCE))
    return {
        "nf_err_db": abs(prediction.nf_db - nf_transistor),
        "nf_bypass_err_db": abs(nf_bypass_model - row["nf_bypass_transistor_db"]),
        "nf_bypass_model_db": nf_bypass_model,
        "nf_bypass_transistor_db": row["nf_bypass_transistor_db"],
        "s21_bypass_model_db": row["bypass"].s21_db(),
        "nf_model_db": prediction.nf_db,
        "nf_transistor_db": nf_transistor,
        "te_model_k": prediction.te_k,
        "fmin_db": prediction.core_fmin_db,
        "zopt_re_ohm": prediction.core_zopt.real,
        "zopt_im_ohm": prediction.core_zopt.imag,
        "rn_ohm": prediction.core_rn,
        "source_re_ohm": prediction.source_at_core.real,
        "source_im_ohm": prediction.source_at_core.imag,
        "nf_mismatch_db": prediction.nf_mismatch_db,
        "nf_input_db": prediction.nf_input_db,
        "s21_db": prediction.s21_db,
        "s21_transistor_db": row["s21_transistor_db"],
        "fit_residual_pct": 100 * row["residual"],
        **ic,
    }


def write_curves(path, rows):
    spot = rows[spot_index(np.array([row["frequency"] for row in rows]))]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["curve", "frequency_ghz", "source_re_ohm", "source_im_ohm",
                         "nf_model_db", "nf_transistor_db", "s21_model_db", "s21_transistor_db"])
        for row in rows:
            writer.writerow(["frequency", f"{row['frequency'] / 1e9:.4f}", f"{SOURCE:g}", "0",
                             f"{row['prediction'].nf_db:.4f}", f"{row['nf_transistor_db'][SOURCE]:.4f}",
                             f"{row['prediction'].s21_db:.4f}", f"{row['s21_transistor_db']:.4f}"])
        macro = spot["input"].then(spot["core"])
        for resistance in sorted(set(CURVE_GRID_RE) | set(spot["nf_transistor_db"])):
            for reactance in CURVE_GRID_IM:
                simulated = spot["nf_transistor_db"].get(resistance) if reactance == 0 else None
                writer.writerow(["source", f"{FREQUENCY / 1e9:.4f}", f"{resistance:g}", f"{reactance:g}",
                                 f"{macro.noise_figure_db(complex(resistance, reactance)):.4f}",
                                 "" if simulated is None else f"{simulated:.4f}", "", ""])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", type=Path,
                        help="CSV of NF against frequency and source impedance, for the datasheet (default "
                             "model_curves.csv in the run folder); by hand, set the SIGNOFF_ variables and "
                             "SPICE_USERINIT_DIR as an earlier signoff sim of the bench had them")
    arguments = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    if not folder.is_dir() or not netlist_path.is_file() or not Path(header).is_file():
        raise BenchError("the run folder, header or netlist from signoff is missing")
    temperature = corner_kelvin()
    netlist = netlist_path.read_text()
    sources = [SOURCE] + CURVE_SOURCES

    decks = {
        "model_core": core_deck(header, netlist_path, netlist),
        "model_macro": macro_deck(header, netlist_path, netlist, sources),
        "model_input": input_deck(header, netlist_path),
        "model_bypass": macro_deck(header, netlist_path, netlist, [SOURCE], gain="gain_low", prefix="bypass"),
    }
    # two ngspice runs at once, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run_ngspice(folder, *item), decks.items())))

    ic = {**figures(logs["model_macro"], ["ic_ma"]), **figures(logs["model_core"], ["ic_fit_ma"])}
    rows = analyse(folder, temperature, FREQUENCIES, sources)
    for name, value in spot_figures(rows, ic).items():
        print(f"{name} = {value:.6g}")
    write_curves(arguments.curves or folder / "model_curves.csv", rows)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
