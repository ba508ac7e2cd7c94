#!/usr/bin/env python3
"""Edwards-Sinsky stability factor mu of the stab bench's S-parameters."""

import sys

import numpy as np

from measure import (MeasureError, fail, frequency_option, print_figure, read_two_port, run_folder, stability_mu,
                     value_at)

FILE = "stab.s2p"
CARRIER_GHZ = 2.44


def spot_name(ghz):
    return f"mu_{ghz:g}ghz".replace(".", "p")


def main(argv):
    argv, (carrier,) = frequency_option(argv, "--carrier", CARRIER_GHZ)
    where = {"mu_0p1ghz": 0.1e9, spot_name(carrier / 1e9): carrier, "mu_20ghz": 20e9}
    folder = run_folder(argv)
    network = read_two_port(folder / FILE)
    frequencies = network.f
    mu = stability_mu(network.s)
    spots = {name: value_at(frequencies, mu, frequency) for name, frequency in where.items()}

    # least over 0.1 to 20 GHz, band ends included, since a decade sweep rarely lands on 20 GHz
    band = (frequencies >= where["mu_0p1ghz"]) & (frequencies <= where["mu_20ghz"])
    candidates = [(float(value), float(frequency)) for value, frequency in zip(mu[band], frequencies[band])]
    candidates += [(spots["mu_0p1ghz"], where["mu_0p1ghz"]), (spots["mu_20ghz"], where["mu_20ghz"])]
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
