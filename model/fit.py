"""Model parameters from the block simulations' tables."""
import numpy as np
from scipy import optimize

from model.demodulator import Parameters


class FitError(Exception):
    pass


def least_squares(columns, values):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("sweep too short or degenerate for the fit")
    return solution


# DC SWEEPS
def static_terms(v1, vo_plus, vo_zero, vo_minus, v2):
    """Gain, cubic, offset and square terms from sweeps of v1 at v2 = +V2, 0 and -V2."""
    v1 = np.asarray(v1, dtype=float)
    if v2 <= 0 or len(v1) < 7:
        raise FitError("need a positive v2 and at least seven points of v1")
    for name, sweep in (("plus", vo_plus), ("zero", vo_zero), ("minus", vo_minus)):
        if len(sweep) != len(v1) or not np.all(np.isfinite(sweep)):
            raise FitError(f"sweep at v2 {name} does not match v1")

    # Odd in v2: k v1 v2 + k3 v1^3 v2, with the carrier feedthrough as a constant
    odd = (np.asarray(vo_plus) - np.asarray(vo_minus)) / 2
    gain, cubic, _ = least_squares([v1 * v2, v1**3 * v2, np.ones_like(v1)], odd)

    # At v2 = 0: offset and s0 v1^2, with the v1 feedthrough as a linear term
    offset, _, square = least_squares([np.ones_like(v1), v1, v1**2], np.asarray(vo_zero))

    # Even in v2, less the v2 = 0 sweep: s2 v1^2 v2^2 + e v2^2
    even = (np.asarray(vo_plus) + np.asarray(vo_minus)) / 2 - np.asarray(vo_zero)
    square_carrier, carrier_square = least_squares([v1**2 * v2**2, np.full_like(v1, v2**2)], even)

    return {"gain": gain, "cubic": cubic, "offset": offset, "square": square,
            "square_carrier": square_carrier, "carrier_square": carrier_square}


# AC
def corner_frequency(frequency, magnitude):
    """Frequency where MAGNITUDE first falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    relative = np.asarray(magnitude, dtype=float) / magnitude[0]
    below = np.nonzero(relative < 1 / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the response never falls 3 dB inside the sweep")
    index = below[0]
    # interpolate in log frequency and dB between the points either side
    x = np.log(frequency[index - 1:index + 1])
    y = 20 * np.log10(relative[index - 1:index + 1])
    return float(np.exp(np.interp(-20 * np.log10(np.sqrt(2)), y[::-1], x[::-1])))


def filter_poles(frequency, magnitude, highest=1e6):
    """Two real poles whose product matches the RC line's magnitude up to HIGHEST."""
    frequency = np.asarray(frequency, dtype=float)
    relative = np.asarray(magnitude, dtype=float) / magnitude[0]
    keep = frequency <= highest
    corner = corner_frequency(frequency, magnitude)

    def error(log_poles):
        poles = np.exp(log_poles)
        model = 1 / np.sqrt((1 + (frequency[keep] / poles[0]) ** 2) * (1 + (frequency[keep] / poles[1]) ** 2))
        return 20 * np.log10(model) - 20 * np.log10(relative[keep])

    result = optimize.least_squares(error, np.log([corner, 20 * corner]))
    if not result.success:
        raise FitError(f"filter fit failed: {result.message}")
    return tuple(sorted(float(pole) for pole in np.exp(result.x)))


# NOISE
def noise_density(frequency, density, low=10.0, high=2e3):
    """White level, flicker level at 1 Hz and flicker slope of en^2 = white^2 + flicker^2 / f^slope."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 5:
        raise FitError("too few noise points in the band")
    if not np.all(np.isfinite(np.asarray(density, dtype=float)[keep]) & (np.asarray(density)[keep] > 0)):
        raise FitError("noise density that is not finite and positive")
    band = frequency[keep]
    measured = np.log(np.asarray(density, dtype=float)[keep])

    def error(values):
        white, flicker, slope = np.exp(values[0]), np.exp(values[1]), values[2]
        return 0.5 * np.log(white**2 + flicker**2 / band**slope) - measured

    start = [measured[-1], measured[0] + 0.5 * np.log(band[0]), 1.0]
    result = optimize.least_squares(error, start, bounds=([-60, -60, 0.3], [0, 0, 2.0]))
    if not result.success or np.max(np.abs(result.fun)) > 0.2:
        raise FitError("noise density does not fit white plus flicker")
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2])


def parameters(delta_vc, v1, vo_plus, vo_zero, vo_minus, v2, ac_frequency, otra_magnitude,
               filter_magnitude, noise_frequency, noise_density_v1):
    if not delta_vc > 0:
        raise FitError("VC2 - VC1 must be positive")
    terms = static_terms(v1, vo_plus, vo_zero, vo_minus, v2)
    white, flicker, slope = noise_density(noise_frequency, noise_density_v1)
    return Parameters(
        delta_vc=float(delta_vc),
        gain_error=float(terms["gain"] / (4 / delta_vc) - 1),
        offset=float(terms["offset"]),
        cubic=float(terms["cubic"]),
        square=float(terms["square"]),
        square_carrier=float(terms["square_carrier"]),
        carrier_square=float(terms["carrier_square"]),
        otra_pole=corner_frequency(ac_frequency, otra_magnitude),
        filter_poles=filter_poles(ac_frequency, filter_magnitude),
        noise_white=white,
        noise_flicker=flicker,
        noise_slope=slope,
    )
