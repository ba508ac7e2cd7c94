#!/usr/bin/env python3
"""Noise model bench: a channel's analog block from rfin to tap and L1, cascaded with the two-port fitted
at its base, and the 2.4 GHz macro in bypass as a passive two-port, each against the top level's .noise."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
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
# At 2.44 GHz they surround the core's Zopt and the source that the input network presents to
# the base (37+j50 and 55+j47 ohm at tt, model bench on the schematic).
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
SPICE_VALUE = re.compile(rf"^({NUMBER})(meg|[fpnumkgt])?h?$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Netlist names
TOP = "golrin"
MACRO = "golrin_macro"
ANALOG = "golrin_analog"
COIL_PINS = ("tap", "base", "emit", "drain")
ANALOG_PINS = ("vdd", "vss", "rfin", "rfout", "ibias", *COIL_PINS)
COILS = {"xl1": ("tap", "base"), "xl2": ("emit", "vss"), "xl3": ("vdd", "drain")}


@dataclass(frozen=True)
class Channel:
    """Names, band and source terminations of one channel's top level and analog block."""
    band: str
    frequency: float
    sweep: tuple
    terminations: tuple
    top: str
    top_files: tuple
    macro: str
    analog: str
    analog_file: str
    coil_cell: str
    pins: dict
    bypass: bool
    ties: tuple = ()

    @property
    def frequencies(self):
        return np.linspace(*self.sweep)

    @property
    def sweep_arguments(self):
        return f"lin {self.sweep[2]} {self.sweep[0]:g} {self.sweep[1]:g}"

    @property
    def coil_pins(self):
        return tuple(self.pins[role] for role in COIL_PINS)

    @property
    def analog_pins(self):
        return ("vdd", "vss", self.pins["rfin"], self.pins["rfout"], "ibias", *self.coil_pins)

    @property
    def coils(self):
        return {name: tuple(self.pins.get(role, role) for role in roles) for name, roles in COILS.items()}


CHANNEL_24 = Channel(
    band="2.4", frequency=FREQUENCY, sweep=SWEEP, terminations=tuple(TERMINATIONS),
    top=TOP, top_files=("golrin.spice", "golrin_macro.spice"), macro=MACRO,
    analog=ANALOG, analog_file="golrin_analog.spice", coil_cell="golrin_coil",
    pins={role: role for role in ("rfin", "rfout", *COIL_PINS)}, bypass=True)

# The 5.8 GHz channel's top level holds golrin_analog_58 itself, and its coils sit in series with
# the wiring inductance of the block's emitter, return and base paths. At 5.80 GHz the
# terminations surround the core's Zopt and the source that L1 presents to the base.
CHANNEL_58 = Channel(
    band="5.8", frequency=5.80e9, sweep=(5.6e9, 6.0e9, 17),
    terminations=(
        (50.0, 1e-12, 1e-6),
        (25.0, 1.5e-9, 1e-6),
        (60.0, 1.5e-9, 1e-6),
        (30.0, 0.6e-9, 1e-6),
        (30.0, 2.5e-9, 1e-6),
        (20.0, 1e-12, 2e-12),
    ),
    top="golrin_58", top_files=("golrin_58.spice",), macro=None,
    analog="golrin_analog_58", analog_file="golrin_analog_58.spice", coil_cell="golrin_coil_58",
    pins={role: f"{role}_58" for role in ("rfin", "rfout", *COIL_PINS)}, bypass=False,
    ties=("xbyp_rc byp_rc vdd 0 sg13g2_tielo",))

CHANNELS = {channel.band: channel for channel in (CHANNEL_24, CHANNEL_58)}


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
                keyword, *rest = inner.split()
                if keyword.lower() == ".ends":
                    if rest and rest[0] != name:
                        raise ValueError(f"subcircuit {name} ends as {rest[0]}")
                    return ports, body
                if keyword.lower() == ".subckt":
                    break
                body.append(inner)
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"the netlist has no subcircuit {name}")


def defined_subcircuits(text):
    return {line.split()[1] for line in logical_lines(text)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def ports_of(netlist, name):
    """The ports of one .subckt, in order; a name given twice is an error."""
    ports, _ = subcircuit(netlist, name)
    if not ports:
        raise ValueError(f"subcircuit {name} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise ValueError(f"subcircuit {name} names {', '.join(repeated)} more than once")
    return ports


def spice_number(text, name):
    """A SPICE value such as 3.4n or 0.34nH, as a positive float."""
    match = SPICE_VALUE.match(text)
    if not match:
        raise ValueError(f"{name} is not a SPICE number: {text!r}")
    value = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, not {text}")
    return value


@dataclass(frozen=True)
class Coil:
    """A coil and the wiring inductors in series with it, each node named as an analog pin or, between
    elements, after the coil."""
    name: str
    pins: tuple
    inductance: float
    cell: str = "golrin_coil"
    wiring: tuple = ()

    @property
    def ends(self):
        """The analog pins at the two ends of the coil and its wiring."""
        nodes = list(self.pins) + [node for _, wire_nodes, _ in self.wiring for node in wire_nodes]
        return tuple(sorted(node for node in nodes if nodes.count(node) == 1))

    def line(self, nets=None):
        nets = nets or {}
        lines = [f"{self.name} {' '.join(nets.get(pin, pin) for pin in self.pins)} {self.cell} l={self.inductance:.12g}"]
        for name, wire_nodes, inductance in self.wiring:
            lines.append(f"{name} {' '.join(nets.get(node, node) for node in wire_nodes)} {inductance:.12g}")
        return "\n".join(lines)


def single_instance(body, cell, parent):
    lines = [line for line in body if line[0].lower() == "x" and element_nodes(line)[1] == cell]
    if len(lines) != 1:
        raise ValueError(f"{parent} holds {len(lines)} instances of {cell}, not one")
    return element_nodes(lines[0])[0]


def analog_pin_nets(top, analog_ports, channel):
    """The top level's ports and body, and its nets that are the analog block's coil pins or a supply."""
    ports, body = subcircuit(top, channel.top)
    for supply in ("vdd", "vss"):
        if supply not in ports:
            raise ValueError(f"{channel.top} has no port {supply}")
    parent, parent_body = channel.top, body
    if channel.macro:
        macro_ports, macro_body = subcircuit(top, channel.macro)
        macro_nodes = single_instance(body, channel.macro, channel.top)
        if len(macro_nodes) != len(macro_ports):
            raise ValueError(f"{channel.macro} has {len(macro_ports)} ports, and {channel.top} joins "
                             f"{len(macro_nodes)} nets to it")
        parent, parent_body = channel.macro, macro_body
    analog_nodes = single_instance(parent_body, channel.analog, parent)
    if len(analog_nodes) != len(analog_ports):
        raise ValueError(f"{channel.analog} has {len(analog_ports)} ports, and {parent} joins "
                         f"{len(analog_nodes)} nets to it")

    # coil pins of the analog block, as nets of the macro, if there is one, and then of the top level
    analog_pin = {net: port for port, net in zip(analog_ports, analog_nodes) if port in channel.coil_pins}
    pin_of = {"vdd": "vdd", "vss": "vss"}
    if channel.macro:
        for port, net in zip(macro_ports, macro_nodes):
            if port in analog_pin:
                pin_of[net] = analog_pin[port]
    else:
        pin_of.update(analog_pin)
    return ports, body, pin_of


def wiring_chain(name, net, body, ports, pin_of):
    """The inductors in series from a coil's net to an analog pin, and that pin.

    A net between them must join exactly two elements and be no port of the top level.
    """
    wires, previous = [], name
    while net not in pin_of:
        if net in ports:
            raise ValueError(f"{name} reaches the top level's port {net}, which is no coil pin of the analog block")
        users = [line for line in body if line[0].lower() in "xrcl" and line.split()[0].lower() != previous
                 and net in element_nodes(line)[0]]
        if len(users) != 1 or users[0][0].lower() != "l":
            raise ValueError(f"{name} reaches net {net}, which joins no analog pin through one series inductor")
        tokens = users[0].split()
        if len(tokens) != 4 or net not in tokens[1:3] or tokens[1] == tokens[2]:
            raise ValueError(f"the wiring inductor can't be read: {users[0]}")
        other = tokens[2] if tokens[1] == net else tokens[1]
        wires.append((tokens[0].lower(), tokens[1:3], spice_number(tokens[3], f"{tokens[0]} inductance")))
        previous, net = tokens[0].lower(), other
    return wires, pin_of[net]


def top_coils(top, analog_ports, channel=None):
    """L1, L2 and L3 of the top level, their ends named as the analog block's pins.

    top holds the top level and its macro, if the channel has one. Each coil must be the channel's
    coil cell, carry its own l, and join the pins that COILS gives, directly or through inductors in
    series (the wiring of the analog block's paths), traced through the macro to the analog block.
    """
    channel = channel or CHANNEL_24
    ports, body, pin_of = analog_pin_nets(top, analog_ports, channel)

    coils = {}
    for name, expected in channel.coils.items():
        lines = [line for line in body if line.split()[0].lower() == name]
        if len(lines) != 1:
            raise ValueError(f"{channel.top} holds {len(lines)} lines named {name}, not one")
        line = lines[0]
        nets, cell = element_nodes(line)
        if cell != channel.coil_cell:
            raise ValueError(f"{name} is a {cell}, not a {channel.coil_cell}")
        if len(nets) != 2:
            raise ValueError(f"{name} joins {len(nets)} nets, not two")
        wiring, ends = [], []
        for net in nets:
            wires, end = wiring_chain(name, net, body, ports, pin_of)
            wiring += wires
            ends.append(end)
        if sorted(ends) != sorted(expected):
            raise ValueError(f"{name} joins {' '.join(nets)}, not {channel.analog}'s {' and '.join(expected)}")

        # nets between the coil and its wiring take the coil's name, so that runs can't join them
        def node(net):
            return pin_of.get(net, f"{name}_{net}")

        parameters = {}
        for token in line.split()[len(nets) + 2:]:
            key, equals, value = token.partition("=")
            if not equals or not key or not value or key.lower() in parameters:
                raise ValueError(f"{name} has a parameter that can't be read: {token!r}")
            parameters[key.lower()] = value
        if set(parameters) != {"l"}:
            raise ValueError(f"{name} sets {', '.join(sorted(parameters)) or 'nothing'}, not l alone")
        coils[name] = Coil(name, tuple(node(net) for net in nets), spice_number(parameters["l"], f"{name} l"),
                           channel.coil_cell,
                           tuple((wire, tuple(node(net) for net in wire_nets), value)
                                 for wire, wire_nets, value in wiring))
    return coils


def instance(name, cell, ports, nets):
    """An instance joined by port name, except where nets renames a port."""
    return f"{name} {' '.join(nets.get(port, port) for port in ports)} {cell}"


def check_analog_ports(analog_ports, drive_ports, channel=None):
    """The analog block's pins are its RF, supply and coil pins and controls that the drive has."""
    channel = channel or CHANNEL_24
    missing = [pin for pin in channel.analog_pins if pin not in analog_ports]
    if missing:
        raise ValueError(f"{channel.analog} has no pin {', '.join(missing)}")
    undriven = [pin for pin in analog_ports if pin not in channel.analog_pins and pin not in drive_ports]
    if undriven:
        raise ValueError(f"{channel.analog}'s pins {', '.join(undriven)} are not pins of golrin_drive")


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


def top_level(channel=None):
    """The levels between the bench and the analog block: the top level and its macro, if any."""
    channel = channel or CHANNEL_24
    return "\n".join(cell_file(name) for name in channel.top_files)


def analog_level(netlist, channel):
    """The analog block's own level, where the netlist holds only its blocks (its schematic)."""
    if channel.analog in defined_subcircuits(netlist):
        return ""
    return cell_file(channel.analog_file, drop_includes=True)


def with_analog(netlist, channel):
    return "\n".join([netlist, analog_level(netlist, channel)])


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
xfc3 fc_cycles3 vdd 0 sg13g2_tielo
xfc2 fc_cycles2 vdd 0 sg13g2_tielo
xfc1 fc_cycles1 vdd 0 sg13g2_tiehi
xfc0 fc_cycles0 vdd 0 sg13g2_tielo
xgain_high gain_high vdd 0 sg13g2_tiehi
xgain_low gain_low vdd 0 sg13g2_tielo
"""

GROUND = {"vss": "0"}
DRIVE_PINS = ("vdd", "vss", "clk", "en", "gain", "ready")
TIED_PINS = ("vdd", "vss", "fc_cycles3", "fc_cycles2", "fc_cycles1", "fc_cycles0")

SWEEP_ARGUMENTS = CHANNEL_24.sweep_arguments
SAVE = "set wr_singlescale\nset wr_vecnames"


def deck(title, header, netlist_path, body):
    return f"* golrin model: {title}\n.include {header}\n.include {netlist_path}\n{body}\n.end\n"


def support(netlist, text, channel=None):
    """Released sequencer, bench reference, the analog block's level if the netlist lacks it, and kit
    cells around a bench body."""
    channel = channel or CHANNEL_24
    combined = "\n".join([cell_file("golrin_seq_released.spice"), (ROOT / "bench" / "iref.spice").read_text(),
                          analog_level(netlist, channel), text])
    return "\n".join([combined, kit_cells(combined, netlist)])


def control_lines(drive_ports, sequencer_ports, gain):
    """golrin_drive and the released sequencer joined by pin name, as the AC benches have them."""
    missing = [pin for pin in DRIVE_PINS if pin not in drive_ports]
    if missing:
        raise ValueError(f"golrin_drive has no pin {', '.join(missing)}")
    loose = [pin for pin in sequencer_ports if pin not in drive_ports and pin not in TIED_PINS]
    if loose:
        raise ValueError(f"the sequencer's pins {', '.join(loose)} are not pins of golrin_drive")
    return [
        instance("xdrive", "golrin_drive", drive_ports, {**GROUND, "gain": gain}),
        instance("xseq", "golrin_seq", sequencer_ports, GROUND),
        "xready_load ready_buffered ready vdd 0 sg13g2_inv_1",
    ]


def block_lines(netlist, coils, channel=None):
    """The analog block with L2 and L3 at its pins and its controls as in the AC benches, in high gain."""
    channel = channel or CHANNEL_24
    netlist = with_analog(netlist, channel)
    analog_ports = ports_of(netlist, channel.analog)
    drive_ports = ports_of(netlist, "golrin_drive")
    check_analog_ports(analog_ports, drive_ports, channel)
    sequencer_ports = ports_of(cell_file("golrin_seq_released.spice"), "golrin_seq")
    return [
        BIAS,
        f"* {channel.analog} with L2 and L3, controls as in the AC benches, high gain",
        instance("xanalog", channel.analog, analog_ports, GROUND),
        coils["xl2"].line(GROUND),
        coils["xl3"].line(GROUND),
        *control_lines(drive_ports, sequencer_ports, "gain_high"),
        *channel.ties,
    ]


def noise_runs(prefix, settings, channel=None):
    """One .noise sweep for each list of alter lines, each written to PREFIX_N.txt.

    A noise sweep of more than one point makes two plots, the spectra first, so run n reads
    noise(2n-1). A run at one point makes only the first.
    """
    channel = channel or CHANNEL_24
    lines = []
    for run, alters in enumerate(settings, start=1):
        lines += alters
        lines.append(f"noise v({channel.pins['rfout']}) vport1 {channel.sweep_arguments}")
        lines.append(f"setplot noise{2 * run - 1}")
        lines.append(f"wrdata {prefix}_{run}.txt inoise_spectrum")
    return lines


def termination_alters(termination):
    resistance, inductance, capacitance = termination
    return [f"alter vport1 z0={resistance:g}", f"alter lsource = {inductance:g}", f"alter cseries = {capacitance:g}"]


def fit_ports(channel=None):
    """Port 1 drives the base through a termination whose resistance and reactance are noiseless."""
    channel = channel or CHANNEL_24
    _, inductance, capacitance = channel.terminations[0]
    return [
        "vport1 port1 0 dc 0 ac 1 portnum=1 z0=50",
        f"rsource port1 source_l {SP_RESISTANCE:g} noisy=0",
        f"lsource source_l source_c {inductance:g}",
        f"cseries source_c {channel.pins['base']} {capacitance:g}",
        f"vport2 {channel.pins['rfout']} 0 dc 0 ac 0 portnum=2 z0=50",
    ]


def fit_control(probes=(), channel=None):
    """S-parameters from base to rfout, then one .noise sweep for each termination."""
    channel = channel or CHANNEL_24
    return [
        ".control", SAVE, "op", *probes,
        f"sp {channel.sweep_arguments}",
        "wrdata core_s.txt s_1_1 s_1_2 s_2_1 s_2_2",
        *noise_runs("core_noise", [termination_alters(t) for t in channel.terminations], channel),
        ".endc",
    ]


def core_deck(header, netlist_path, netlist, coils, channel=None):
    channel = channel or CHANNEL_24
    body = "\n".join([
        *block_lines(netlist, coils, channel),
        "",
        "* rfin ends in the source's noiseless 50 ohm, and tap, open without L1, gets a DC path",
        f"rrfin {channel.pins['rfin']} 0 50 noisy=0",
        f"rtap {channel.pins['tap']} 0 1g noisy=0",
        "",
        "* ports",
        *fit_ports(channel),
    ])
    probes = ["let ic_ma = 1000*i(l.xl3.l1)", 'echo "ic_fit_ma = $&ic_ma"']
    return deck(f"{channel.analog} fitted at its base", header, netlist_path,
                support(netlist, body, channel) + "\n\n" + "\n".join(fit_control(probes, channel)))


def input_deck(header, netlist_path, netlist, coils, channel=None):
    """S-parameters of the analog block from rfin to tap, the core biased and terminated as in the fit."""
    channel = channel or CHANNEL_24
    pins = channel.pins
    _, inductance, capacitance = channel.terminations[0]
    body = "\n".join([
        *block_lines(netlist, coils, channel),
        "",
        "* base in the fit's S-parameter termination, rfout in 50 ohm",
        "rbase base_term 0 50 noisy=0",
        f"lbase base_l base_term {inductance:g}",
        f"cbase {pins['base']} base_l {capacitance:g}",
        f"rload {pins['rfout']} 0 50 noisy=0",
        "",
        "* ports",
        f"vport1 {pins['rfin']} 0 dc 0 ac 1 portnum=1 z0=50",
        f"vport2 {pins['tap']} 0 dc 0 ac 0 portnum=2 z0=50",
    ])
    control = [".control", SAVE, f"sp {channel.sweep_arguments}", "wrdata input_s.txt s_1_1 s_1_2 s_2_1 s_2_2",
               ".endc"]
    return deck(f"{channel.analog} from rfin to tap", header, netlist_path,
                support(netlist, body, channel) + "\n\n" + "\n".join(control))


def coil_deck(header, netlist_path, coil, channel=None):
    """S-parameters of L1 from tap to base, with the base path's wiring where the top level has it."""
    channel = channel or CHANNEL_24
    tap, base = channel.coils["xl1"]
    body = "\n".join([
        coil.line(),
        f"vport1 {tap} 0 dc 0 ac 1 portnum=1 z0=50",
        f"vport2 {base} 0 dc 0 ac 0 portnum=2 z0=50",
        ".control", SAVE,
        f"sp {channel.sweep_arguments}",
        "wrdata coil_s.txt s_1_1 s_1_2 s_2_1 s_2_2",
        ".endc",
    ])
    return deck("L1 from tap to base", header, netlist_path, body)


def macro_deck(header, netlist_path, netlist, sources, gain="gain_high", prefix="macro", channel=None):
    """The channel's whole top level as its rf bench has it, in high gain or, for the 2.4 GHz
    channel, in bypass."""
    channel = channel or CHANNEL_24
    top = "\n".join(cell_file(name, drop_includes=True) for name in channel.top_files)
    top_ports = ports_of(top, channel.top)
    pins = channel.pins
    body = "\n".join([
        top,
        cell_file("golrin_ctrl.spice", drop_includes=True),
        BIAS,
        instance("xdut", channel.top, top_ports, {**GROUND, "gain": gain}),
        "xready_load ready_buffered ready vdd 0 sg13g2_inv_1",
        "",
        "* ports as the rf bench has them, whose 50 ohm is noiseless and serves .noise as well",
        f"vport1 {pins['rfin']} 0 dc 0 ac 1 portnum=1 z0=50",
        f"vport2 {pins['rfout']} 0 dc 0 ac 0 portnum=2 z0=50",
    ])
    control = [
        ".control", SAVE, "op",
        "let ic_ma = 1000*i(l.xdut.xl3.l1)",
        'echo "ic_ma = $&ic_ma"',
        f"sp {channel.sweep_arguments}",
        f"wrdata {prefix}_s.txt s_1_1 s_1_2 s_2_1 s_2_2",
        *noise_runs(f"{prefix}_noise", [[f"alter vport1 z0={resistance:g}"] for resistance in sources], channel),
        ".endc",
    ]
    title = "whole top level, as the rf bench" if gain == "gain_high" else "whole macro in bypass"
    return deck(title, header, netlist_path, support(netlist, body, channel) + "\n\n" + "\n".join(control))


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


def analyse(folder, temperature, frequencies, sources, channel=None):
    channel = channel or CHANNEL_24
    terminations = channel.terminations
    core_s = read_s(folder / "core_s.txt", frequencies)
    series = [termination_impedance((SP_RESISTANCE, *terminations[0][1:]), frequency) for frequency in frequencies]
    input_s = read_s(folder / "input_s.txt", frequencies)
    coil_s = read_s(folder / "coil_s.txt", frequencies)
    macro_s = read_s(folder / "macro_s.txt", frequencies)
    core_vn = [read_noise(folder / f"core_noise_{run}.txt", frequencies) for run in range(1, len(terminations) + 1)]
    macro_vn = [read_noise(folder / f"macro_noise_{run}.txt", frequencies) for run in range(1, len(sources) + 1)]
    if channel.bypass:
        bypass_s = read_s(folder / "bypass_s.txt", frequencies)
        bypass_vn = read_noise(folder / "bypass_noise_1.txt", frequencies)

    rows = []
    for index, frequency in enumerate(frequencies):
        zs = np.array([termination_impedance(termination, frequency) for termination in terminations])
        factors = noise_factor(np.array([vn[index] for vn in core_vn]), zs)
        core, residual = model.fitted_core(core_s[index], zs, factors, series[index])
        input_network = model.passive_network(input_s[index], temperature).then(
            model.passive_network(coil_s[index], temperature))
        transistor = {source: model.to_db(noise_factor(vn[index], source)) for source, vn in zip(sources, macro_vn)}
        row = {
            "frequency": frequency,
            "core": core,
            "input": input_network,
            "residual": residual,
            "prediction": model.predict(input_network, core, SOURCE),
            "nf_transistor_db": transistor,
            "s21_transistor_db": 20 * np.log10(abs(macro_s[index, 1, 0])),
        }
        if channel.bypass:
            row["bypass"] = model.passive_network(bypass_s[index], temperature)
            row["nf_bypass_transistor_db"] = model.to_db(noise_factor(bypass_vn[index], SOURCE))
        rows.append(row)
    return rows


def spot_figures(rows, ic, channel=None):
    channel = channel or CHANNEL_24
    row = rows[spot_index(np.array([row["frequency"] for row in rows]), channel.frequency)]
    prediction = row["prediction"]
    nf_transistor = row["nf_transistor_db"][SOURCE]
    if row["residual"] > MAX_FIT_RESIDUAL:
        raise ValueError(f"the noise fit misses F by {100 * row['residual']:.2g}% at {channel.frequency / 1e9:g} GHz")
    spot = {"nf_err_db": abs(prediction.nf_db - nf_transistor)}
    if channel.bypass:
        nf_bypass_model = model.to_db(row["bypass"].noise_factor(SOURCE))
        spot.update({
            "nf_bypass_err_db": abs(nf_bypass_model - row["nf_bypass_transistor_db"]),
            "nf_bypass_model_db": nf_bypass_model,
            "nf_bypass_transistor_db": row["nf_bypass_transistor_db"],
            "s21_bypass_model_db": row["bypass"].s21_db(),
        })
    return {
        **spot,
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


def write_curves(path, rows, channel=None):
    channel = channel or CHANNEL_24
    spot = rows[spot_index(np.array([row["frequency"] for row in rows]), channel.frequency)]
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
                writer.writerow(["source", f"{channel.frequency / 1e9:.4f}", f"{resistance:g}", f"{reactance:g}",
                                 f"{macro.noise_figure_db(complex(resistance, reactance)):.4f}",
                                 "" if simulated is None else f"{simulated:.4f}", "", ""])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", choices=sorted(CHANNELS), default=CHANNEL_24.band,
                        help="the channel, 2.4 (golrin) or 5.8 (golrin_58) GHz")
    parser.add_argument("--curves", type=Path,
                        help="CSV of NF against frequency and source impedance, for the datasheet (default "
                             "model_curves.csv in the run folder); by hand, set the SIGNOFF_ variables and "
                             "SPICE_USERINIT_DIR as an earlier signoff sim of the bench had them")
    arguments = parser.parse_args(argv)
    channel = CHANNELS[arguments.band]

    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    if not folder.is_dir() or not netlist_path.is_file() or not Path(header).is_file():
        raise BenchError("the run folder, header or netlist from signoff is missing")
    temperature = corner_kelvin()
    netlist = netlist_path.read_text()
    coils = top_coils(top_level(channel), ports_of(with_analog(netlist, channel), channel.analog), channel)
    sources = [SOURCE] + CURVE_SOURCES

    decks = {
        "model_core": core_deck(header, netlist_path, netlist, coils, channel),
        "model_macro": macro_deck(header, netlist_path, netlist, sources, channel=channel),
        "model_input": input_deck(header, netlist_path, netlist, coils, channel),
        "model_coil": coil_deck(header, netlist_path, coils["xl1"], channel),
    }
    if channel.bypass:
        decks["model_bypass"] = macro_deck(header, netlist_path, netlist, [SOURCE], gain="gain_low", prefix="bypass")
    # two ngspice runs at once, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run_ngspice(folder, *item), decks.items())))

    ic = {**figures(logs["model_macro"], ["ic_ma"]), **figures(logs["model_core"], ["ic_fit_ma"])}
    rows = analyse(folder, temperature, channel.frequencies, sources, channel)
    for name, value in spot_figures(rows, ic, channel).items():
        print(f"{name} = {value:.6g}")
    write_curves(arguments.curves or folder / "model_curves.csv", rows, channel)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
