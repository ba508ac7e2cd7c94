#!/usr/bin/env python3
"""Edwards-Sinsky stability factor mu of the stab bench's S-parameters."""

import sys

import numpy as np

from measure import MeasureError, fail, print_figure, read_two_port, run_folder, stability_mu, value_at

FILE = "stab.s2p"
CARRIER_GHZ = 2.44


def spot_name(ghz):
    return f"mu_{ghz:g}ghz".replace(".", "p")


def carrier_argument(argv):
    """The arguments without --carrier GHZ, and the carrier in GHz (2.44 unless given)."""
    if "--carrier" not in argv:
        return argv, CARRIER_GHZ
    index = argv.index("--carrier")
    if index + 1 >= len(argv):
        raise MeasureError("--carrier needs a frequency in GHz")
    try:
        carrier = float(argv[index + 1])
    except ValueError:
        raise MeasureError(f"--carrier {argv[index + 1]!r} is not a number of GHz") from None
    if not 0.1 < carrier < 20:
        raise MeasureError(f"--carrier {carrier:g} GHz lies outside the sweep of 0.1 to 20 GHz")
    return argv[:index] + argv[index + 2:], carrier


def main(argv):
    argv, carrier = carrier_argument(argv)
    SPOTS = {"mu_0p1ghz": 0.1e9, spot_name(carrier): carrier * 1e9, "mu_20ghz": 20e9}
    folder = run_folder(argv)
    network = read_two_port(folder / FILE)
    frequencies = network.f
    mu = stability_mu(network.s)
    spots = {name: value_at(frequencies, mu, frequency) for name, frequency in SPOTS.items()}

    # least over 0.1 to 20 GHz, band ends included, since a decade sweep rarely lands on 20 GHz
    band = (frequencies >= SPOTS["mu_0p1ghz"]) & (frequencies <= SPOTS["mu_20ghz"])
    candidates = [(float(value), float(frequency)) for value, frequency in zip(mu[band], frequencies[band])]
    candidates += [(spots["mu_0p1ghz"], SPOTS["mu_0p1ghz"]), (spots["mu_20ghz"], SPOTS["mu_20ghz"])]
    least, least_frequency = min(candidates)
    print_figure("mu_min", least)
    for name, value in spots.items():
        print_figure(name, value)
    print_figure("mu_min_ghz", least_frequency / 1e9)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        fail(str(error))
