import numpy as np

from .raw import RawError, find_plot
from .sparam import nearest

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 50.0
CENTRE = 2.44e9
TOLERANCE = 1e6


def noise_spectrum(plots):
    # ngspice writes the spectral densities (noise1) and the integrated totals (noise2) as two plots
    plot = find_plot(plots, "inoise_spectrum", scale="frequency")
    return np.real(plot.scale_vector), np.real(plot.vector("inoise_spectrum"))


def noise_factor(inoise, source_resistance=SOURCE_RESISTANCE):
    # the bench source and load are noiseless, so inoise holds the device noise alone
    return 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * source_resistance)


def nf_db(frequency, inoise, at=CENTRE, tolerance=TOLERANCE, source_resistance=SOURCE_RESISTANCE):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0:
        raise RawError("noise record holds no points")
    index = nearest(frequency, at, tolerance)
    return float(10 * np.log10(noise_factor(inoise[index], source_resistance)))
