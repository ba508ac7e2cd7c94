#!/usr/bin/env python3
"""Sweep npn13G2 small-signal and noise figures at one carrier frequency against collector current.

Noise parameters come from .noise runs at five source impedances with a noiseless source
resistor: each run gives F at one termination, and a least-squares fit of
F = Fmin + Rn/Gs |Ys - Yopt|^2 gives Fmin, Rn and the correlated Zopt.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise_parameters
import spice_run

DEFAULT_GHZ = 2.44
COIL_Q = 10


@dataclass(frozen=True)
class Grid:
    emitters: tuple
    current_per_emitter_ma: tuple
    cex_per_emitter_ff: tuple
    l2_nh: tuple
    arrays: tuple = ()


# band edges in GHz and the grid each band is swept on
BANDS = [
    (2.40, 2.48, Grid(emitters=(1, 2, 4, 6, 8, 10),
                      current_per_emitter_ma=(0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0),
                      cex_per_emitter_ff=(0, 25, 50, 75, 150),
                      l2_nh=(0, 0.25, 0.5))),
    # Q1's counts of 20 to 40 are swept as arrays of single-emitter instances, as Q1 is built,
    # because one instance past Nx=15 has a negative substrate capacitance in the model.
    (5.725, 5.875, Grid(emitters=(1, 2, 4, 6, 8, 10),
                        current_per_emitter_ma=(0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0),
                        cex_per_emitter_ff=(0, 5, 10, 15, 20, 30, 50),
                        l2_nh=(0, 0.1, 0.15, 0.25),
                        arrays=(20, 30, 40))),
]

# cap_cmim at typical: 1.5 fF/um^2 and 0.04 fF/um of edge
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04

# Cpi per emitter, for the expected Zopt
CPI_GUESS_FF = 8.0

SIZING = Path(__file__).resolve().parent
COLUMNS = ["corner", "nx", "ic_per_emitter_ma", "ic_ma", "vbe_v", "vce_v", "beta", "gm_ms",
           "gm_over_ic", "ft_ghz", "cin_ff", "cex_ff", "l2_nh", "zin_re", "zin_im",
           "fmin_db", "rn_ohm", "zopt_re", "zopt_im", "fit_residual"]

BASE_VOLTAGE = 0.9


class Sweep:
    """Frequency, grid and table of one sweep."""

    def __init__(self, ghz=DEFAULT_GHZ):
        ghz = float(ghz)
        grids = [grid for low, high, grid in BANDS if low <= ghz <= high]
        if not grids:
            bands = ", ".join(f"{low:g} to {high:g}" for low, high, _ in BANDS)
            raise ValueError(f"{ghz:g} GHz is in no swept band ({bands} GHz)")
        self.ghz = ghz
        self.frequency = ghz * 1e9
        self.omega = 2 * math.pi * self.frequency
        self.grid = grids[0]
        if math.isclose(ghz, DEFAULT_GHZ):
            self.table = SIZING / "npn13g2.csv"
        else:
            self.table = SIZING / f"npn13g2_{ghz:.2f}ghz.csv".replace(".", "p", 1)
        self.command = f"python3 sizing/npn13g2.py --frequency-ghz {ghz:.2f}"

    def emitter_counts(self):
        return list(self.grid.emitters) + list(self.grid.arrays)

    def variants(self):
        return [(cex, l2) for cex in self.grid.cex_per_emitter_ff for l2 in self.grid.l2_nh]


def cmim_side_um(capacitance_ff):
    """Side of a square cap_cmim of the given typical capacitance."""
    edge = 4 * CMIM_EDGE_FF
    return (-edge + math.sqrt(edge ** 2 + 4 * CMIM_AREA_FF * capacitance_ff)) / (2 * CMIM_AREA_FF)


def collector_voltage(corner):
    """Collector at vdd less the cascode's VGS, emitter near ground."""
    _, vdd, temp, _ = spice_run.CORNERS[corner]
    vbe_guess = 0.88 - 1.5e-3 * (temp - 27)
    return BASE_VOLTAGE - vbe_guess + vdd - 0.55


def terminations(nx, cex, ghz=DEFAULT_GHZ):
    """Five source impedances around the expected Zopt, which Cex pulls toward j/(w Cin)."""
    omega = 2 * math.pi * ghz * 1e9
    if cex == 0:
        resistance, reactance = 400.0 / nx * (DEFAULT_GHZ / ghz), 0.0
    else:
        reactance = 1.0 / (omega * (cex + CPI_GUESS_FF) * 1e-15 * nx)
        resistance = reactance / 4
    centre = complex(resistance, reactance)
    return [centre, centre + 3 * resistance, centre - 0.75 * resistance,
            centre + 1j * resistance, centre - 1j * resistance]


def series_elements(zs, ghz=DEFAULT_GHZ):
    """Inductance and capacitance that give the reactance of zs at the sweep's frequency.

    Both reactances are kept near |zs|. A 1 F block or a 1 fH coil in series with the base
    lost the base current to rounding in ngspice's solve, by up to a few percent for one emitter.
    """
    omega = 2 * math.pi * ghz * 1e9
    blocking = abs(zs.imag) + zs.real
    return (zs.imag + blocking) / omega, 1.0 / (omega * blocking)


def coil(ghz):
    """golrin_coil with its series loss for Q 10 at the sweep's frequency in place of 2.44 GHz."""
    return "\n".join([".subckt sweep_coil a b l=2n", "L1 a mid {l}",
                      f"R1 mid b {{2*3.14159265*{ghz * 1e9:g}*l/{COIL_Q}}}", ".ends sweep_coil"])


def transistor(name, collector, base, emitter, nx, sweep):
    """One instance of Nx emitters, or an array of single-emitter instances."""
    if nx in sweep.grid.arrays:
        return [f"{name}_{j} {collector} {base} {emitter} 0 npn13G2 Nx=1" for j in range(nx)]
    return [f"{name} {collector} {base} {emitter} 0 npn13G2 Nx={nx}"]


def deck(corner, nx, sweep):
    frequency = f"{sweep.frequency:g}"
    lines = [f"* npn13G2 sweep at {corner}, Nx={nx}, {sweep.ghz:.2f} GHz", spice_run.corner_header(corner),
             coil(sweep.ghz),
             f"vcc vc 0 {collector_voltage(corner):.4f}",
             f"vbdc bdc 0 {BASE_VOLTAGE}", ""]

    # intrinsic device, driven in series with its base supply
    lines += ["vmi vc ci 0", "vbi bdc bim 0", "vai bi bim dc 0 ac 1"]
    lines += transistor("xqi", "ci", "bi", "ei", nx, sweep)
    lines += ["lchei ei eidc 1", "iei eidc 0 dc 1m", "cei ei 0 1", ""]

    # devices with Cex and L2, each with its own source termination
    variants = sweep.variants()
    inductance, capacitance = series_elements(complex(50, 0), sweep.ghz)
    for k, (cex, l2) in enumerate(variants):
        lines += [f"vm{k} vc c{k} 0", f"h{k} s{k} 0 vm{k} 1", f"lch{k} bdc b{k} 1",
                  f"vs{k} in{k} 0 dc 0 ac 1", f"rs{k} in{k} x{k} 50 noisy=0",
                  f"ls{k} x{k} y{k} {inductance:.6g}", f"cs{k} y{k} b{k} {capacitance:.6g}"]
        lines += transistor(f"xq{k}", f"c{k}", f"b{k}", f"e{k}", nx, sweep)
        lines += [f"lche{k} e{k} edc{k} 1", f"ie{k} edc{k} 0 dc 1m", f"cf{k} f{k} 0 1"]
        if cex > 0:
            side = cmim_side_um(cex * nx)
            lines.append(f"xcex{k} b{k} e{k} cap_cmim w={side:.3f}u l={side:.3f}u")
        if l2 > 0:
            lines.append(f"xl2{k} e{k} f{k} sweep_coil l={l2}n")
        else:
            lines.append(f"rl2{k} e{k} f{k} 1e-3 noisy=0")
        lines.append("")

    control = [".control"]
    for i, current in enumerate(sweep.grid.current_per_emitter_ma):
        emitter_current = current * nx * 1e-3
        control += [f"alter @iei[dc] = {emitter_current:.6g}"]
        control += [f"alter @ie{k}[dc] = {emitter_current:.6g}" for k in range(len(variants))]
        control += ["op",
                    f"let ic_{i} = i(vmi)", f"let ib_{i} = i(vbi)",
                    f"let vbe_{i} = v(bi) - v(ei)", f"let vce_{i} = v(ci) - v(ei)",
                    f"print ic_{i} ib_{i} vbe_{i} vce_{i}",
                    "ac lin 1 1meg 1meg", f"let gm_{i} = real(i(vmi))", f"print gm_{i}",
                    f"ac lin 1 {frequency} {frequency}",
                    f"let y11r_{i} = real(i(vbi))", f"let y11i_{i} = imag(i(vbi))",
                    f"let y21r_{i} = real(i(vmi))", f"let y21i_{i} = imag(i(vmi))",
                    f"print y11r_{i} y11i_{i} y21r_{i} y21i_{i}"]
        for k in range(len(variants)):
            control += [f"let zin_{i}_{k} = v(b{k}) / (-i(vs{k}))",
                        f"let zinr_{i}_{k} = real(zin_{i}_{k})", f"let zini_{i}_{k} = imag(zin_{i}_{k})",
                        f"print zinr_{i}_{k} zini_{i}_{k}"]
        for t in range(5):
            for k, (cex, _) in enumerate(variants):
                zs = terminations(nx, cex, sweep.ghz)[t]
                inductance, capacitance = series_elements(zs, sweep.ghz)
                control += [f"alter rs{k} = {zs.real:.9g}", f"alter ls{k} = {inductance:.9g}",
                            f"alter cs{k} = {capacitance:.9g}"]
            for k in range(len(variants)):
                control += [f"noise v(s{k}) vs{k} lin 1 {frequency} {frequency}",
                            f"let vn_{i}_{k}_{t} = inoise_spectrum", f"print vn_{i}_{k}_{t}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def rows_from_log(corner, nx, sweep, log):
    values = spice_run.parse_values(log)
    rows = []
    for i, _ in enumerate(sweep.grid.current_per_emitter_ma):
        ic = values[f"ic_{i}"]
        y11 = complex(values[f"y11r_{i}"], values[f"y11i_{i}"])
        y21 = complex(values[f"y21r_{i}"], values[f"y21i_{i}"])
        gm = values[f"gm_{i}"]
        device = {
            "corner": corner, "nx": nx, "ic_per_emitter_ma": ic * 1e3 / nx, "ic_ma": ic * 1e3,
            "vbe_v": values[f"vbe_{i}"], "vce_v": values[f"vce_{i}"], "beta": ic / values[f"ib_{i}"],
            "gm_ms": gm * 1e3, "gm_over_ic": gm / ic, "ft_ghz": abs(y21 / y11) * sweep.ghz,
            "cin_ff": y11.imag / sweep.omega * 1e15,
        }
        for k, (cex, l2) in enumerate(sweep.variants()):
            zs = terminations(nx, cex, sweep.ghz)
            factors = [noise_parameters.noise_factor(values[f"vn_{i}_{k}_{t}"], z.real)
                       for t, z in enumerate(zs)]
            fmin, rn, zopt, residual = noise_parameters.fit(zs, factors)
            # A linear two-port fits exactly, so a large residual means a broken run.
            if residual > 1e-2:
                raise RuntimeError(f"noise fit off by {residual:.3g} at {corner}, Nx={nx}, row {i}, variant {k}")
            row = dict(device)
            row.update({"cex_ff": cex * nx, "l2_nh": l2,
                        "zin_re": values[f"zinr_{i}_{k}"], "zin_im": values[f"zini_{i}_{k}"],
                        "fmin_db": float(noise_parameters.to_db(fmin)), "rn_ohm": rn,
                        "zopt_re": zopt.real, "zopt_im": zopt.imag, "fit_residual": residual})
            rows.append(row)
    return rows


def parse_arguments(arguments=None):
    parser = argparse.ArgumentParser(description="npn13G2 sizing table at one frequency")
    parser.add_argument("--frequency-ghz", type=float, default=DEFAULT_GHZ,
                        help=f"carrier frequency in GHz (default {DEFAULT_GHZ})")
    options = parser.parse_args(arguments)
    try:
        options.sweep = Sweep(options.frequency_ghz)
    except ValueError as error:
        parser.error(str(error))
    return options


def main(arguments=None):
    sweep = parse_arguments(arguments).sweep
    jobs = [(corner, nx, sweep) for corner in spice_run.CORNERS for nx in sweep.emitter_counts()]
    spice_run.build_table(jobs, deck, rows_from_log, sweep.table, sweep.command, COLUMNS)


if __name__ == "__main__":
    main()
