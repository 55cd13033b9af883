"""Plots of the datasheet, from the run folders that make datasheet and make model leave."""
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import MeasureError, column, read_table  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot", "slow_cold_lowrc"]
SIZE = (6, 3.6)
DPI = 80


def run_folder(run, bench, corner):
    folder = os.path.join(ROOT, run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"no run of {bench} at {corner} in {run}")
    return folder


def dress(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote doc/{name}")


# DC TRANSFER
def dc_transfer(run):
    folder = run_folder(run, "model", "typical")
    figure, axes = pyplot.subplots(figsize=SIZE)
    for name, label in (("dc_plus.txt", "v2 = +100 mV"), ("dc_zero.txt", "v2 = 0"), ("dc_minus.txt", "v2 = -100 mV")):
        table = read_table(os.path.join(folder, name))
        axes.plot(1000 * column(table, "v-sweep"), 1000 * column(table, "vo"), label=label)
    dress(axes, "v1 (mV)", "DEMOD - VCM (mV)", "DC transfer at typical (core, adder and otra extracted)")
    save(figure, "datasheet-dc.png")


# BANDWIDTH
def bandwidth(run):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(os.path.join(run_folder(run, "model", corner), "ac.txt"))
        gain = column(table, "otra")
        axes.semilogx(column(table, "frequency"), 20 * np.log10(gain / gain[0]), label=corner)
    axes.axhline(-3, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(4e6, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(1e4, 2e8)
    axes.set_ylim(-20, 3)
    dress(axes, "frequency at the carrier port (Hz)", "vo / v2, relative (dB)",
          "Multiplier response, v1 = 100 mV DC (core, adder and otra extracted)")
    save(figure, "datasheet-bandwidth.png")


# WAKE-UP AND POLARITY
def timing(t, digital_traces, analog_traces, analog_unit, title, name):
    """Logic levels over analog traces on one time axis; each trace is (label, values)."""
    figure, (digital, analog) = pyplot.subplots(2, 1, figsize=(6, 4.4), sharex=True,
                                                gridspec_kw={"height_ratios": [1, 2]})
    for label, values in digital_traces:
        digital.plot(t, values, label=label)
    for label, values in analog_traces:
        analog.plot(t, values, label=label)
    digital.set_ylabel("V")
    digital.set_title(title, fontsize=9)
    analog.set_ylabel(analog_unit)
    analog.set_xlabel("time (us)")
    for axes in (digital, analog):
        axes.legend(fontsize=8, loc="center right")
        axes.grid(True, alpha=0.3)
    save(figure, name)


def wakeup(run, start=650e-6, stop=720e-6):
    table = read_table(os.path.join(run_folder(run, "system", "typical"), "system.txt"))
    time = column(table, "time")
    inside = (time >= start) & (time <= stop)
    timing(1e6 * time[inside],
           [(name, column(table, name.lower())[inside]) for name in ("PD", "FLAG")],
           [(name, column(table, name.lower())[inside]) for name in ("VO", "DEMOD", "VCM")],
           "V", "Wake-up with the electrode off (v1 = 400 mV), typical", "datasheet-wakeup.png")


def polarity(run):
    table = read_table(os.path.join(run_folder(run, "polarity_flag", "typical"), "polarity_flag.txt"))
    timing(1e6 * column(table, "time"),
           [("polarity (CPOL synchronised)", column(table, "polarity")), ("FLAG", column(table, "flag"))],
           [("DEMOD - VCM", 1000 * (column(table, "demod") - column(table, "vcm")))],
           "mV", "Polarity changes, electrode off from 260 us, typical", "datasheet-polarity.png")


# HYSTERESIS
def hysteresis(run):
    table = read_table(os.path.join(run_folder(run, "comparator", "typical"), "comparator.txt"))
    time = column(table, "time")
    after = time >= 100e-6
    difference = 1000 * (column(table, "demod") - column(table, "vth"))[after]
    output = column(table, "flag_raw")[after]
    rising = np.arange(len(difference)) < np.argmax(difference)
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(difference[rising], output[rising], label="DEMOD rising")
    axes.plot(difference[~rising], output[~rising], label="DEMOD falling")
    axes.set_xlim(-40, 40)
    dress(axes, "DEMOD - VTH (mV)", "FLAG_RAW (V)", "Comparator on its real sources, slow ramp, typical")
    save(figure, "datasheet-hysteresis.png")


# CARRIER SWEEP
def carrier(process, results, name):
    """RESULTS: corner -> carriers, mean and ripple from the model, transistors {frequency: value}."""
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, result in results.items():
        line, = upper.semilogx(result["carriers"], 1000 * np.array(result["mean"]), label=corner)
        frequencies = [float(frequency) for frequency in result["transistors"]]
        upper.plot(frequencies, [1000 * value for value in result["transistors"].values()], "o",
                   color=line.get_color())
        lower.loglog(result["carriers"], 1000 * np.array(result["ripple"]), color=line.get_color())
    upper.set_ylabel("DEMOD - VCM (mV)")
    upper.set_title(f"In-phase v1 = v2 = 100 mV, {process} corners: model (lines), transistors (dots)", fontsize=9)
    upper.legend(fontsize=8)
    upper.grid(True, which="both", alpha=0.3)
    lower.set_ylabel("ripple, peak to peak (mV)")
    lower.set_xlabel("carrier frequency (Hz)")
    lower.grid(True, which="both", alpha=0.3)
    save(figure, name)


def main(argv):
    if len(argv) != 3:
        raise MeasureError("usage: datasheet_plots.py MODEL_RUN TYPICAL_RUN (folders that make datasheet leaves)")
    model_run, typical_run = argv[1], argv[2]
    dc_transfer(model_run)
    bandwidth(model_run)
    wakeup(typical_run)
    polarity(typical_run)
    hysteresis(typical_run)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)
