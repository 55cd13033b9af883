"""Model bench: block runs at one corner, the model fitted to them, and the model against the transistors."""
import json
import os
import sys

import numpy as np

from model import demodulator, fit, spice

AMPLITUDE = 0.1        # v1 = v2 in the main figure, V
CARRIER = 1e6          # Hz
PD_FALLS = 2e-6        # s, in the transient deck
SETTLED = 290e-6      # s after PD falls, seven slow_hot filter time constants
STEP = "20n"           # largest time step, 50 points a period at 1 MHz
THD_FREQUENCY = 100e3
SWEEP_V2 = 0.1
NOISE_BAND = 5e3       # Hz, the filter's corner; the .noise run starts at 10 Hz


def environment():
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise spice.SimulationError(f"{error} is not set; run this through signoff") from error


# BLOCK RUNS
def block_parameters(folder, header, cells):
    deck = spice.render("blocks", folder, header=header, cells=cells)
    outputs = ["dc_plus.txt", "dc_zero.txt", "dc_minus.txt", "ac.txt", "noise_spectrum.txt", "noise_totals.raw"]
    spice.run(deck, folder, outputs)
    tables = {name: spice.read_table(os.path.join(folder, name)) for name in outputs[:5]}
    plus, zero, minus = tables["dc_plus.txt"], tables["dc_zero.txt"], tables["dc_minus.txt"]
    v1 = spice.column(zero, "v-sweep")
    if not (np.allclose(spice.column(plus, "v-sweep"), v1) and np.allclose(spice.column(minus, "v-sweep"), v1)):
        raise spice.SimulationError("the three DC sweeps have different v1 points")
    delta_vc = spice.column(zero, "dvc")[len(v1) // 2]
    ac = tables["ac.txt"]
    noise = tables["noise_spectrum.txt"]
    parameters = fit.parameters(
        delta_vc, v1, spice.column(plus, "vo"), spice.column(zero, "vo"), spice.column(minus, "vo"), SWEEP_V2,
        spice.column(ac, "frequency"), spice.column(ac, "otra"), spice.column(ac, "filter"),
        spice.column(noise, "frequency"), spice.column(noise, "inoise_spectrum"))
    totals = spice.read_raw_values(os.path.join(folder, "noise_totals.raw"))
    band = (spice.column(noise, "frequency") <= NOISE_BAND)
    in_band = np.sqrt(np.trapezoid(spice.column(noise, "onoise_spectrum")[band] ** 2,
                                   spice.column(noise, "frequency")[band]))
    filter_corner = fit.corner_frequency(spice.column(ac, "frequency"), spice.column(ac, "filter"))
    return parameters, filter_corner, in_band, resistor_share(totals)


def resistor_share(totals):
    """Share of the total output noise of the .noise run that the poly resistors make."""
    total = totals.get("v(onoise_total)")
    resistors = [value for name, value in totals.items()
                 if name.startswith("v(onoise_total_r.") and name.endswith(("rbody)", "rhead)"))]
    if total is None or not resistors:
        raise spice.SimulationError("the noise run lists no total or no poly resistor")
    share = np.sqrt(np.sum(np.square(resistors))) / total
    if not share > 0:
        raise spice.SimulationError("the poly resistors make no noise in the .noise run")
    return share


# TRANSISTORS
def transistor_output(folder, header, cells, amplitude=AMPLITUDE, frequency=CARRIER):
    """DEMOD - VCM on transistors, averaged over whole carrier periods (at least 10 us) from 290 us after PD falls."""
    start = PD_FALLS + SETTLED
    stop = start + max(1, round(10e-6 * frequency)) / frequency
    deck = spice.render("transient", folder, header=header, cells=cells, amplitude=amplitude,
                        frequency=frequency, step=STEP, stop=f"{stop:.6g}")
    spice.run(deck, folder, ["transient.txt"])
    table = spice.read_table(os.path.join(folder, "transient.txt"))
    return spice.window_mean(spice.column(table, "time"), spice.column(table, "vo"), start, stop)


def main():
    folder, header, cells = environment()
    parameters, filter_corner, noise_in_band, poly_share = block_parameters(folder, header, cells)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(parameters.as_dict(), handle, indent=1)

    modelled, ripple = demodulator.demodulated(parameters, AMPLITUDE, CARRIER)
    measured = transistor_output(folder, header, cells)
    thd = demodulator.harmonic_distortion(parameters, AMPLITUDE, THD_FREQUENCY, SWEEP_V2)

    figures = {
        "error_pct": 100 * abs(modelled - measured) / abs(measured),
        "thd_pct": 100 * thd,
        "demod_model_mv": 1000 * modelled,
        "demod_transistor_mv": 1000 * measured,
        "ripple_model_mv": 1000 * ripple,
        "gain_error_pct": 100 * parameters.gain_error,
        "offset_mv": 1000 * parameters.offset,
        "cubic_pct": 100 * parameters.cubic * AMPLITUDE**2 / parameters.gain,
        "otra_pole_mhz": parameters.otra_pole / 1e6,
        "filter_corner_khz": filter_corner / 1e3,
        "noise_nv_rthz": 1e9 * demodulator.input_noise(parameters, 1e3),
        "noise_model_uv": 1e6 * demodulator.output_noise(parameters, 10, NOISE_BAND),
        "noise_spice_uv": 1e6 * noise_in_band,
        "resistor_noise_pct": 100 * poly_share,
    }
    with open(os.path.join(folder, "figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, spice.MeasureError, fit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
