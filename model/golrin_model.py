"""Two-port noise and gain model of the Golrin core and its input network."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
Z0 = 50.0

# Physical bounds such as |<ieq veq*>|^2 <= veq^2 ieq^2 get this much slack, since a fit of
# simulated noise is only as exact as ngspice's numbers.
PHYSICAL_SLACK = 1e-6

# relative size of a rounding error in a matrix built from simulated S-parameters
ROUNDING = 1e-9


# Checked inputs

def number(value, name):
    """A finite float, or ValueError naming the field."""
    if isinstance(value, (bool, np.bool_)) or value is None:
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(result):
        raise ValueError(f"{name} must be finite, not {result}")
    return result


def complex_number(value, name):
    if isinstance(value, (bool, np.bool_)) or value is None or isinstance(value, str):
        raise ValueError(f"{name} must be a complex number, not {value!r}")
    try:
        result = complex(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a complex number, not {value!r}") from None
    if not (math.isfinite(result.real) and math.isfinite(result.imag)):
        raise ValueError(f"{name} must be finite, not {result}")
    return result


def matrix_2x2(value, name):
    try:
        matrix = np.asarray(value, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a 2x2 matrix of numbers") from None
    if matrix.shape != (2, 2):
        raise ValueError(f"{name} must be a 2x2 matrix, not of shape {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise ValueError(f"{name} holds a value that is not finite")
    return matrix


def temperature_kelvin(value, name="temperature"):
    kelvin = number(value, name)
    if kelvin <= 0:
        raise ValueError(f"{name} must be above 0 K, not {kelvin}")
    return kelvin


def source_admittance(zs):
    zs = complex_number(zs, "source impedance")
    if zs.real <= 0:
        raise ValueError(f"source impedance must have a positive real part, not {zs}")
    return 1 / zs


# Decibels and noise temperature

def to_db(factor):
    factor = number(factor, "noise factor or gain")
    if factor <= 0:
        raise ValueError(f"cannot take decibels of {factor}")
    return 10 * math.log10(factor)


def from_db(decibels):
    return 10 ** (number(decibels, "decibels") / 10)


def noise_temperature(factor):
    """Te = T0 (F - 1)."""
    factor = number(factor, "noise factor")
    if factor < 1:
        raise ValueError(f"a noise factor below 1 ({factor}) is not physical")
    return T0 * (factor - 1)


def noise_factor_from_temperature(te):
    te = number(te, "noise temperature")
    if te < 0:
        raise ValueError(f"a negative noise temperature ({te} K) is not physical")
    return 1 + te / T0


# Equivalent input noise

@dataclass(frozen=True)
class NoiseSources:
    """veq in series and ieq in shunt at the input, one-sided densities, ieq = Ycor veq + iu.

    correlation is <ieq veq*> in A V/Hz.
    """

    veq2: float
    ieq2: float
    correlation: complex = 0j

    def __post_init__(self):
        veq2 = number(self.veq2, "veq^2")
        ieq2 = number(self.ieq2, "ieq^2")
        correlation = complex_number(self.correlation, "correlation")
        if veq2 < 0 or ieq2 < 0:
            raise ValueError(f"noise densities must not be negative (veq^2 {veq2}, ieq^2 {ieq2})")
        if abs(correlation) ** 2 > veq2 * ieq2 * (1 + PHYSICAL_SLACK):
            raise ValueError("|<ieq veq*>|^2 exceeds veq^2 ieq^2, which no two-port can have")
        object.__setattr__(self, "veq2", veq2)
        object.__setattr__(self, "ieq2", ieq2)
        object.__setattr__(self, "correlation", correlation)

    @property
    def rn(self):
        return self.veq2 / (4 * BOLTZMANN * T0)

    @property
    def ycor(self):
        if self.veq2 == 0:
            return 0j
        return self.correlation / self.veq2

    @property
    def gu(self):
        uncorrelated = self.ieq2 - (abs(self.correlation) ** 2 / self.veq2 if self.veq2 > 0 else 0)
        return max(uncorrelated, 0.0) / (4 * BOLTZMANN * T0)

    def noise_factor(self, zs):
        """F = 1 + (Gu + Rn |Ys + Ycor|^2) / Gs, the source at T0."""
        ys = source_admittance(zs)
        return 1 + (self.gu + self.rn * abs(ys + self.ycor) ** 2) / ys.real

    @property
    def yopt(self):
        if self.rn == 0:
            raise ValueError("a two-port without veq has no optimum source")
        gopt = math.sqrt(self.gu / self.rn + self.ycor.real ** 2)
        if gopt == 0:
            raise ValueError("a two-port with fully correlated, lossless noise has no finite optimum source")
        return complex(gopt, -self.ycor.imag)

    @property
    def zopt(self):
        return 1 / self.yopt

    @property
    def fmin(self):
        """Fmin = 1 + 2 Rn (Gopt + Gcor)."""
        return 1 + 2 * self.rn * (self.yopt.real + self.ycor.real)

    def chain_correlation(self):
        """<[veq, ieq] [veq, ieq]^H>."""
        return np.array([[self.veq2, np.conj(self.correlation)],
                         [self.correlation, self.ieq2]], dtype=complex)

    @classmethod
    def from_chain_correlation(cls, matrix):
        matrix = matrix_2x2(matrix, "chain correlation matrix")
        scale = np.max(np.abs(matrix))
        asymmetry = max(abs(matrix[0, 1] - np.conj(matrix[1, 0])), np.max(np.abs(np.diag(matrix).imag)))
        if asymmetry > ROUNDING * scale:
            raise ValueError("a chain correlation matrix must be Hermitian")
        # A network of series elements alone has no ieq, and rounding can leave its matrix a hair
        # short of positive, so eigenvalues within rounding below zero are clipped. NoiseSources
        # judges anything larger.
        matrix = (matrix + matrix.conj().T) / 2
        values, vectors = np.linalg.eigh(matrix)
        if -ROUNDING * scale <= values.min() < 0:
            matrix = (vectors * np.clip(values, 0, None)) @ vectors.conj().T
        return cls(matrix[0, 0].real, matrix[1, 1].real, matrix[1, 0])

    @classmethod
    def from_noise_parameters(cls, fmin, rn, yopt):
        """veq^2 = 4kT0 Rn, Ycor = (Fmin - 1)/(2 Rn) - Gopt - j Bopt, Gu = Rn (Gopt^2 - Gcor^2)."""
        fmin = number(fmin, "Fmin")
        rn = number(rn, "Rn")
        yopt = complex_number(yopt, "Yopt")
        if fmin < 1:
            raise ValueError(f"Fmin below 1 ({fmin}) is not physical")
        if rn <= 0:
            raise ValueError(f"Rn must be positive, not {rn}")
        if yopt.real <= 0:
            raise ValueError(f"Yopt must have a positive real part, not {yopt}")
        gcor = (fmin - 1) / (2 * rn) - yopt.real
        ycor = complex(gcor, -yopt.imag)
        gu = rn * (yopt.real ** 2 - gcor ** 2)
        if gu < -PHYSICAL_SLACK * rn * yopt.real ** 2:
            raise ValueError("Fmin - 1 exceeds 4 Rn Gopt, which no two-port can have")
        veq2 = 4 * BOLTZMANN * T0 * rn
        ieq2 = 4 * BOLTZMANN * T0 * (max(gu, 0.0) + rn * abs(ycor) ** 2)
        return cls(veq2, ieq2, ycor * veq2)

    @classmethod
    def from_record(cls, record):
        """From the bench's figures fmin_db, rn_ohm, zopt_re_ohm and zopt_im_ohm."""
        fields = ("fmin_db", "rn_ohm", "zopt_re_ohm", "zopt_im_ohm")
        missing = [field for field in fields if field not in record]
        if missing:
            raise ValueError(f"noise parameters lack {', '.join(missing)}")
        values = {field: number(record[field], field) for field in fields}
        if values["rn_ohm"] < 0:
            raise ValueError(f"rn_ohm must not be negative, not {values['rn_ohm']}")
        if values["zopt_re_ohm"] <= 0:
            raise ValueError(f"zopt_re_ohm must be positive, not {values['zopt_re_ohm']}")
        zopt = complex(values["zopt_re_ohm"], values["zopt_im_ohm"])
        return cls.from_noise_parameters(from_db(values["fmin_db"]), values["rn_ohm"], 1 / zopt)


def fit_noise_sources(zs, factors):
    """veq^2, ieq^2 and <ieq veq*> from F at four or more source impedances.

    (F - 1) 4kT0 Gs = ieq^2 + veq^2 |Ys|^2 + 2 Re(Ys* <ieq veq*>) is linear in the unknowns.
    Returns the sources and the largest relative error in F of the fit.
    """
    try:
        zs = np.asarray(zs, dtype=complex)
        factors = np.asarray(factors, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("source impedances and noise factors must be numbers") from None
    if zs.ndim != 1 or zs.shape != factors.shape:
        raise ValueError(f"need one noise factor for each source impedance, not shapes {zs.shape} and {factors.shape}")
    if zs.size < 4:
        raise ValueError(f"need four or more source impedances, not {zs.size}")
    if not (np.all(np.isfinite(zs)) and np.all(np.isfinite(factors))):
        raise ValueError("a source impedance or noise factor is not finite")
    if np.any(zs.real <= 0):
        raise ValueError("every source impedance needs a positive real part")
    if np.any(factors < 1):
        raise ValueError("a noise factor below 1 is not physical")
    ys = 1 / zs
    gs, bs = ys.real, ys.imag
    matrix = np.column_stack([np.ones_like(gs), gs ** 2 + bs ** 2, 2 * gs, 2 * bs])
    if np.linalg.matrix_rank(matrix) < 4:
        raise ValueError("the source impedances are too few or too alike to fit four noise parameters")
    target = (factors - 1) * 4 * BOLTZMANN * T0 * gs
    (ieq2, veq2, correlation_re, correlation_im), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    sources = NoiseSources(veq2, ieq2, complex(correlation_re, correlation_im))
    fitted = np.array([sources.noise_factor(z) for z in zs])
    return sources, float(np.max(np.abs(fitted / factors - 1)))


def bipolar_noise(collector_current, beta, base_resistance, temperature=T0):
    """Uncorrelated veq and ieq of a bipolar transistor at low frequency.

    veq^2 = 4kT (rb + 1/(2 gm)) and ieq^2 = 2 q IC / beta (Noise in Integrated Circuits,
    Chapter 1, section 1.5.2), so Ropt = sqrt(veq^2 / ieq^2) (section 1.9.2).
    """
    collector_current = number(collector_current, "collector current")
    beta = number(beta, "beta")
    base_resistance = number(base_resistance, "base resistance")
    temperature = temperature_kelvin(temperature)
    if collector_current <= 0 or beta <= 0:
        raise ValueError("collector current and beta must be positive")
    if base_resistance < 0:
        raise ValueError(f"base resistance must not be negative, not {base_resistance}")
    gm = CHARGE * collector_current / (BOLTZMANN * temperature)
    veq2 = 4 * BOLTZMANN * temperature * (base_resistance + 1 / (2 * gm))
    ieq2 = 2 * CHARGE * collector_current / beta
    return NoiseSources(veq2, ieq2)


# Two-port matrices

def y_from_s(s, z0=Z0):
    """Y = (I - S)(I + S)^-1 / z0."""
    s = matrix_2x2(s, "S matrix")
    identity = np.eye(2)
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def abcd_from_y(y):
    y = matrix_2x2(y, "Y matrix")
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    if y21 == 0:
        raise ValueError("Y21 is zero, so the two-port has no chain matrix")
    determinant = y11 * y22 - y12 * y21
    return np.array([[-y22 / y21, -1 / y21], [-determinant / y21, -y11 / y21]])


def abcd_from_s(s, z0=Z0):
    return abcd_from_y(y_from_s(s, z0))


def s_from_abcd(abcd, z0=Z0):
    (a, b), (c, d) = matrix_2x2(abcd, "chain matrix")
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator]])


# Noisy two-ports

@dataclass(frozen=True)
class TwoPort:
    """A linear noisy two-port at one frequency: [v1, i1] = abcd [v2, -i2] + [veq, ieq]."""

    abcd: np.ndarray
    noise: NoiseSources

    def __post_init__(self):
        object.__setattr__(self, "abcd", matrix_2x2(self.abcd, "chain matrix"))
        if not isinstance(self.noise, NoiseSources):
            raise ValueError("noise must be NoiseSources")

    def then(self, following):
        """This two-port followed by another: C = C1 + A1 C2 A1^H."""
        correlation = self.noise.chain_correlation() + \
            self.abcd @ following.noise.chain_correlation() @ self.abcd.conj().T
        return TwoPort(self.abcd @ following.abcd, NoiseSources.from_chain_correlation(correlation))

    def noise_factor(self, zs):
        return self.noise.noise_factor(zs)

    def noise_figure_db(self, zs):
        return to_db(self.noise_factor(zs))

    def s_parameters(self, z0=Z0):
        return s_from_abcd(self.abcd, z0)

    def s21_db(self, z0=Z0):
        return 20 * math.log10(abs(self.s_parameters(z0)[1, 0]))

    def output_source_impedance(self, zs):
        """The impedance that a source zs presents at the output, (D zs + B) / (C zs + A)."""
        zs = complex_number(zs, "source impedance")
        (a, b), (c, d) = self.abcd
        return (d * zs + b) / (c * zs + a)


def series_element(z, temperature):
    """A series impedance, with 4kT Re(Z) in series."""
    z = complex_number(z, "series impedance")
    if z.real < 0:
        raise ValueError(f"a series element needs a resistance that is not negative, not {z.real}")
    temperature = temperature_kelvin(temperature)
    return TwoPort(np.array([[1, z], [0, 1]]), NoiseSources(4 * BOLTZMANN * temperature * z.real, 0.0))


def shunt_element(y, temperature):
    """A shunt admittance, with 4kT Re(Y) across it."""
    y = complex_number(y, "shunt admittance")
    if y.real < 0:
        raise ValueError(f"a shunt element needs a conductance that is not negative, not {y.real}")
    temperature = temperature_kelvin(temperature)
    return TwoPort(np.array([[1, 0], [y, 1]]), NoiseSources(0.0, 4 * BOLTZMANN * temperature * y.real))


def passive_network(s, temperature, z0=Z0):
    """A passive two-port at one temperature, its noise from its own admittance.

    The admittance-form noise is 2kT (Y + Y^H) (Bosma's theorem), moved to the input by
    [veq, ieq] = [[0, A12], [1, A22]] [j1, j2].
    """
    temperature = temperature_kelvin(temperature)
    y = y_from_s(s, z0)
    admittance_noise = 2 * BOLTZMANN * temperature * (y + y.conj().T)
    if np.min(np.linalg.eigvalsh(admittance_noise)) < -PHYSICAL_SLACK * np.max(np.abs(admittance_noise)):
        raise ValueError("the network gives power, so it is not passive")
    abcd = abcd_from_y(y)
    transform = np.array([[0, abcd[0, 1]], [1, abcd[1, 1]]])
    correlation = transform @ admittance_noise @ transform.conj().T
    return TwoPort(abcd, NoiseSources.from_chain_correlation(correlation))


def fitted_core(s, zs, factors, series=0j, z0=Z0):
    """The core two-port from its S matrix and F at four or more source impedances.

    series is an impedance that the S-parameter run had in front of the core, taken back out.
    """
    noise, residual = fit_noise_sources(zs, factors)
    series = complex_number(series, "series impedance")
    abcd = np.array([[1, -series], [0, 1]]) @ abcd_from_s(s, z0)
    return TwoPort(abcd, noise), residual


# Prediction

@dataclass(frozen=True)
class Prediction:
    nf_db: float
    te_k: float
    s21_db: float
    core_fmin_db: float
    core_zopt: complex
    core_rn: float
    source_at_core: complex
    nf_mismatch_db: float
    nf_input_db: float


def predict(input_network, core, zs=Z0):
    """NF, Te and S21 of the input network before the core, from a source zs at T0.

    nf_mismatch_db is what the core loses to the source that it sees through the input network,
    against its own Fmin, and nf_input_db what the input network adds on top of the core's F there.
    """
    macro = input_network.then(core)
    factor = macro.noise_factor(zs)
    source_at_core = input_network.output_source_impedance(zs)
    core_factor = core.noise_factor(source_at_core)
    return Prediction(
        nf_db=to_db(factor),
        te_k=noise_temperature(factor),
        s21_db=macro.s21_db(),
        core_fmin_db=to_db(core.noise.fmin),
        core_zopt=core.noise.zopt,
        core_rn=core.noise.rn,
        source_at_core=source_at_core,
        nf_mismatch_db=to_db(core_factor) - to_db(core.noise.fmin),
        nf_input_db=to_db(factor) - to_db(core_factor),
    )
