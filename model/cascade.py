import math

import numpy

BOLTZMANN_DBM_PER_HZ = -174.0
NOISE_BANDWIDTH_HZ = 1e6
REQUIRED_SNR_DB = 10.0
FIXED_AMPLIFIER_DR_DB = 76.6


class ModelError(Exception):
    pass


def db(power_ratio):
    return 10 * math.log10(power_ratio)


def undb(decibels):
    return 10 ** (decibels / 10)


# TWO-PORTS
# Chain (ABCD) matrices, with S-parameters to a real reference impedance z0.

def s_to_abcd(s, z0):
    s = numpy.asarray(s, complex)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    if s21 == 0:
        raise ModelError("a two-port with no forward transmission has no chain matrix")
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return numpy.array([[a, b], [c, d]])


def abcd_to_s(abcd, z0):
    (a, b), (c, d) = numpy.asarray(abcd, complex)
    denominator = a + b / z0 + c * z0 + d
    return numpy.array([[(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                        [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator]])


def chain(*matrices):
    total = numpy.eye(2, dtype=complex)
    for matrix in matrices:
        total = total @ numpy.asarray(matrix, complex)
    return total


def output_impedance(abcd, source):
    (a, b), (c, d) = abcd
    return (d * source + b) / (c * source + a)


def input_impedance(abcd, load):
    (a, b), (c, d) = abcd
    return (a * load + b) / (c * load + d)


def voltage_gain(abcd, source, load):
    """Load voltage over source EMF."""
    (a, b), (c, d) = abcd
    return load / (a * load + b + source * (c * load + d))


def transducer_gain(abcd, source, load):
    """Power into the load over the source's available power."""
    return abs(voltage_gain(abcd, source, load)) ** 2 * 4 * source.real * load.real / abs(load) ** 2


def available_gain(abcd, source):
    """Available output power over available source power, which depends on the source alone."""
    (a, b), (c, d) = abcd
    open_circuit = 1 / (a + c * source)
    return abs(open_circuit) ** 2 * source.real / output_impedance(abcd, source).real


# CASCADE FORMULAS

def friis(figures, gains):
    """Noise factor of stages in order, from each one's noise factor and available gain."""
    if len(figures) != len(gains) or not figures:
        raise ModelError("the noise cascade needs one gain a stage")
    total, ahead = 0.0, 1.0
    for index, (figure, gain) in enumerate(zip(figures, gains)):
        total += figure if index == 0 else (figure - 1) / ahead
        ahead *= gain
    return total


def cascaded_p1db(points_mw, gains):
    """Input 1 dB compression of stages in order, from each one's input-referred point and available gain."""
    if len(points_mw) != len(gains) or not points_mw:
        raise ModelError("the compression cascade needs one gain a stage")
    reciprocal, ahead = 0.0, 1.0
    for point, gain in zip(points_mw, gains):
        if point <= 0:
            raise ModelError(f"a compression point of {point} mW is not a power")
        reciprocal += ahead / point
        ahead *= gain
    return 1 / reciprocal


# RECEIVER BUDGET

def sensitivity_dbm(noise_figure_db):
    return BOLTZMANN_DBM_PER_HZ + 10 * math.log10(NOISE_BANDWIDTH_HZ) + noise_figure_db + REQUIRED_SNR_DB


def dynamic_range_db(p1db_dbm, noise_figure_db):
    return p1db_dbm - sensitivity_dbm(noise_figure_db)


# AGREEMENT

def largest_difference(model, transistors):
    """The largest magnitude of model minus transistors, with its sign, and where it occurs."""
    if len(model) != len(transistors) or not len(model):
        raise ModelError("the model and the transistors must give the same, non-empty set of figures")
    differences = [m - t for m, t in zip(model, transistors)]
    index = max(range(len(differences)), key=lambda k: abs(differences[k]))
    return differences[index], index
