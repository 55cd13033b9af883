import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import demodulator, fit, spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def ideal(**changes):
    values = dict(delta_vc=0.25, gain_error=0.0, offset=0.0, cubic=0.0, square=0.0, square_carrier=0.0,
                  carrier_square=0.0, otra_pole=1e12, filter_poles=(5e3, 1e12), noise_white=1e-7,
                  noise_flicker=0.0, noise_slope=1.0)
    values.update(changes)
    return demodulator.Parameters(**values)


# KNOWN ANSWERS
def test_full_scale_is_four_v1_v2_over_delta_vc():
    assert demodulator.static_output(ideal(), 0.1, 0.1) == pytest.approx(0.160, rel=1e-12)
    assert demodulator.static_output(ideal(), 0.1, -0.1) == pytest.approx(-0.160, rel=1e-12)


def test_in_phase_sines_demodulate_to_half_full_scale():
    mean, ripple = demodulator.demodulated(ideal(), 0.1, 1e6)
    assert mean == pytest.approx(0.080, rel=1e-6)
    # the 2 MHz term of 80 mV through a 5 kHz pole
    assert ripple == pytest.approx(2 * 0.080 * 5e3 / 2e6, rel=0.01)


def test_gain_error_and_offset_add_as_written():
    mean, _ = demodulator.demodulated(ideal(gain_error=-0.05, offset=-0.002), 0.1, 1e6)
    assert mean == pytest.approx(0.080 * 0.95 - 0.002, rel=1e-6)


def test_otra_pole_leaves_the_mean_and_cuts_the_ripple():
    slow = ideal(otra_pole=2e6)
    mean, ripple = demodulator.demodulated(slow, 0.1, 1e6)
    _, ideal_ripple = demodulator.demodulated(ideal(), 0.1, 1e6)
    assert mean == pytest.approx(0.080, rel=1e-6)
    assert ripple == pytest.approx(ideal_ripple / np.sqrt(2), rel=0.01)


def test_cubic_term_gives_the_third_harmonic():
    amplitude, v2, cubic = 0.1, 0.1, 5.0
    p = ideal(cubic=cubic)
    fundamental = p.gain * v2 * amplitude + 0.75 * cubic * v2 * amplitude**3
    third = 0.25 * cubic * v2 * amplitude**3
    thd = demodulator.harmonic_distortion(p, amplitude, 100e3, v2)
    assert thd == pytest.approx(third / fundamental, rel=1e-6)


def test_output_noise_of_white_density_through_one_pole():
    # white density through a single pole: rms = en gain sqrt(pi/2 fp) for a band far wider than the pole
    p = ideal(noise_white=1e-7)
    gain = p.gain * demodulator.NOISE_V2
    expected = 1e-7 * gain * np.sqrt(np.pi / 2 * 5e3)
    assert demodulator.output_noise(p, 1e-3, 1e9) == pytest.approx(expected, rel=0.01)


# FITS
def test_fit_recovers_the_terms_of_its_own_equation():
    truth = ideal(gain_error=-0.04, offset=-1.2e-3, cubic=6.0, square=0.05, square_carrier=-9.0,
                  carrier_square=-0.01)
    v1 = np.linspace(-0.1, 0.1, 41)
    sweeps = [demodulator.static_output(truth, v1, v2) for v2 in (0.1, 0.0, -0.1)]
    terms = fit.static_terms(v1, *sweeps, 0.1)
    assert terms["gain"] == pytest.approx(truth.gain, rel=1e-9)
    assert terms["cubic"] == pytest.approx(6.0, rel=1e-6)
    assert terms["offset"] == pytest.approx(-1.2e-3, rel=1e-9)
    assert terms["square"] == pytest.approx(0.05, rel=1e-6)
    assert terms["square_carrier"] == pytest.approx(-9.0, rel=1e-6)
    assert terms["carrier_square"] == pytest.approx(-0.01, rel=1e-6)


def test_corner_of_a_single_pole():
    frequency = np.logspace(3, 8, 201)
    magnitude = 1.5 / np.sqrt(1 + (frequency / 7e6) ** 2)
    assert fit.corner_frequency(frequency, magnitude) == pytest.approx(7e6, rel=0.005)


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(1, 4, 31)
    density = np.sqrt(3e-7**2 + 7e-6**2 / frequency**0.9)
    white, flicker, slope = fit.noise_density(frequency, density)
    assert (white, flicker, slope) == pytest.approx((3e-7, 7e-6, 0.9), rel=1e-3)


# BAD INPUT
def test_garbled_sweep_table_fails():
    with pytest.raises(spice.MeasureError):
        spice.read_table(os.path.join(CASES, "model_sweep_garbled.txt"))


def test_missing_table_fails():
    with pytest.raises(spice.MeasureError):
        spice.read_table(os.path.join(CASES, "no_such_table.txt"))


def test_missing_column_fails():
    table = spice.read_table(os.path.join(CASES, "model_sweep_short_column.txt"))
    with pytest.raises(spice.MeasureError):
        spice.column(table, "dvc")


def test_sweeps_of_unequal_length_fail():
    v1 = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(fit.FitError):
        fit.static_terms(v1, v1, v1[:-1], v1, 0.1)


def test_response_that_never_falls_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(fit.FitError):
        fit.corner_frequency(frequency, np.ones_like(frequency))


def test_noise_that_is_not_finite_fails():
    frequency = np.logspace(1, 4, 31)
    density = np.full_like(frequency, np.nan)
    with pytest.raises(fit.FitError):
        fit.noise_density(frequency, density)


def test_bench_outside_signoff_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
