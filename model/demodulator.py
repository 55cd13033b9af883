"""Behavioural model of the Empiq demodulator, from parameters that block simulations give."""
from dataclasses import asdict, dataclass

import numpy as np
from scipy import integrate

NOISE_V2 = 0.1  # v2 held in the .noise run, V


@dataclass
class Parameters:
    delta_vc: float        # VC2 - VC1, V
    gain_error: float      # gain against the ideal 4 / (VC2 - VC1)
    offset: float          # vo at v1 = v2 = 0, V
    cubic: float           # k3 of k3 v1^3 v2, 1/V^3
    square: float          # s0 of s0 v1^2 at v2 = 0, 1/V
    square_carrier: float  # s2 of s2 v1^2 v2^2, 1/V^3
    carrier_square: float  # e of e v2^2, 1/V
    otra_pole: float       # closed-loop pole of the OTRA, Hz
    filter_poles: tuple    # two real poles that stand in for the RC line, Hz
    noise_white: float     # white input noise density referred to v1, V/sqrt(Hz)
    noise_flicker: float   # flicker part of that density at 1 Hz, V/sqrt(Hz)
    noise_slope: float     # flicker power falls as 1/f^slope

    @property
    def gain(self):
        return (1 + self.gain_error) * 4 / self.delta_vc

    def as_dict(self):
        values = asdict(self)
        values["filter_poles"] = list(self.filter_poles)
        return values

    @classmethod
    def from_dict(cls, values):
        values = dict(values)
        values["filter_poles"] = tuple(values["filter_poles"])
        return cls(**values)


# STATIC TRANSFER
def static_output(p, v1, v2):
    """vo = VO - VCM for inputs that change slowly against the OTRA pole."""
    v1 = np.asarray(v1, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    return (p.offset
            + p.gain * v1 * v2
            + p.cubic * v1**3 * v2
            + (p.square + p.square_carrier * v2**2) * v1**2
            + p.carrier_square * v2**2)


# DYNAMICS
def otra_response(p, frequency):
    return 1 / (1 + 1j * np.asarray(frequency) / p.otra_pole)


def filter_response(p, frequency):
    response = np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
    for pole in p.filter_poles:
        response = response / (1 + 1j * np.asarray(frequency) / pole)
    return response


def periodic_outputs(p, v1, v2, period):
    """VO and DEMOD (both less VCM) in steady state, for one period of v1 and v2 sampled evenly."""
    product = static_output(p, v1, v2)
    spectrum = np.fft.rfft(product)
    frequency = np.fft.rfftfreq(len(product), period / len(product))
    vo = np.fft.irfft(spectrum * otra_response(p, frequency), len(product))
    demod = np.fft.irfft(spectrum * otra_response(p, frequency) * filter_response(p, frequency), len(product))
    return vo, demod


def one_period(frequency, points):
    return np.arange(points) / (points * frequency)


# FIGURES
def demodulated(p, amplitude, frequency, points=512):
    """Mean and peak-to-peak ripple of DEMOD - VCM for in-phase sines v1 = v2 = amplitude."""
    time = one_period(frequency, points)
    carrier = amplitude * np.sin(2 * np.pi * frequency * time)
    _, demod = periodic_outputs(p, carrier, carrier, 1 / frequency)
    return demod.mean(), np.ptp(demod)


def harmonic_distortion(p, amplitude, frequency, v2, harmonics=9, points=1024):
    """THD of VO for a sine v1 and a steady v2, as a fraction of the fundamental."""
    time = one_period(frequency, points)
    v1 = amplitude * np.sin(2 * np.pi * frequency * time)
    vo, _ = periodic_outputs(p, v1, np.full_like(v1, v2), 1 / frequency)
    magnitude = np.abs(np.fft.rfft(vo))
    return np.sqrt(np.sum(magnitude[2:harmonics + 1] ** 2)) / magnitude[1]


# NOISE ESTIMATE
# ngspice has no periodic noise analysis, so the density comes from .noise with
# v2 held at 100 mV and is an estimate for a running carrier.
def input_noise(p, frequency):
    frequency = np.asarray(frequency, dtype=float)
    return np.sqrt(p.noise_white**2 + p.noise_flicker**2 / frequency**p.noise_slope)


def output_noise(p, low=10.0, high=5e3):
    """Rms noise at DEMOD between LOW and HIGH, with the gain of the .noise run."""
    def density_squared(log_frequency):
        frequency = np.exp(log_frequency)
        gain = p.gain * NOISE_V2 * np.abs(filter_response(p, frequency) * otra_response(p, frequency))
        return (input_noise(p, frequency) * gain) ** 2 * frequency
    power, _ = integrate.quad(density_squared, np.log(low), np.log(high), limit=200)
    return np.sqrt(power)


def resolution(p, amplitude, low=10.0, high=5e3):
    """Output noise referred back to an in-phase v1 amplitude, for a carrier of AMPLITUDE."""
    return output_noise(p, low, high) / (p.gain * amplitude / 2)
