"""make model CORNER=PROCESS: carrier sweep, THD and noise estimate from the model at that process's corners."""
import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import bench, demodulator, spice

sys.path.insert(0, os.path.join(spice.ROOT, "scripts"))
import datasheet_plots  # noqa: E402

LIMITS = os.path.join(spice.ROOT, "signoff", "empiq.limits.toml")
CONFIG = "signoff/empiq.toml"
CARRIERS = np.logspace(4, 6, 21)
TRANSISTOR_CARRIERS = (10e3, 100e3)   # 1 MHz comes from the model bench itself
AMPLITUDE = bench.AMPLITUDE


def corners_of(process):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits.get("corner", []) if corner.get("process") == process]
    if not corners:
        known = sorted({corner.get("process") for corner in limits.get("corner", [])})
        raise spice.SimulationError(f"no locked corner has process {process}; the locked processes are {', '.join(known)}")
    return corners


def run_model_bench(process, corners, jobs):
    out = os.path.join("build", "model", process)
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners), "--out", out, "-j", str(jobs)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=spice.ROOT)
    folders = {}
    for corner in corners:
        folder = os.path.join(spice.ROOT, out, "spec", "model", corner)
        for name in ("parameters.json", "figures.json", "header.spice", "cells.spice"):
            if not os.path.exists(os.path.join(folder, name)):
                raise spice.SimulationError(f"the model bench left no {name} at {corner} (see {folder})")
        folders[corner] = folder
    return folders


def transistor_point(folder, frequency):
    point = os.path.join(folder, f"carrier_{frequency / 1e3:g}k")
    os.makedirs(point, exist_ok=True)
    return bench.transistor_output(point, os.path.join(folder, "header.spice"),
                                   os.path.join(folder, "cells.spice"), AMPLITUDE, frequency)


FULL_SCALE = 0.160


def linearity(p):
    """The model's nonlinearity over v1 = +-100 mV at v2 = 100 mV. It carries no term above the cubic, so it
    can differ from the transistors' by a few tenths of a percent."""
    v1 = np.linspace(-AMPLITUDE, AMPLITUDE, 201)
    return spice.linearity(v1, demodulator.static_output(p, v1, AMPLITUDE), FULL_SCALE)[0]


def dc_sweep(folder):
    table = spice.read_table(os.path.join(folder, "dc_plus.txt"))
    return spice.column(table, "v-sweep"), spice.column(table, "vo")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.report PROCESS (tt, ss, ff, ...)", file=sys.stderr)
        return 2
    process = argv[1]
    jobs = int(os.environ.get("JOBS", os.cpu_count() or 1))
    corners = corners_of(process)
    print(f"process {process} maps to the locked corners {', '.join(corners)}")
    folders = run_model_bench(process, corners, jobs)

    tasks = {(corner, frequency): None for corner in corners for frequency in TRANSISTOR_CARRIERS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for key in tasks:
            tasks[key] = pool.submit(transistor_point, folders[key[0]], key[1])
        points = {key: future.result() for key, future in tasks.items()}

    results = {}
    for corner in corners:
        with open(os.path.join(folders[corner], "parameters.json")) as handle:
            p = demodulator.Parameters.from_dict(json.load(handle))
        with open(os.path.join(folders[corner], "figures.json")) as handle:
            figures = json.load(handle)
        sweep = [demodulator.demodulated(p, AMPLITUDE, carrier) for carrier in CARRIERS]
        transistors = {frequency: points[(corner, frequency)] for frequency in TRANSISTOR_CARRIERS}
        transistors[bench.CARRIER] = figures["demod_transistor_mv"] / 1000
        results[corner] = {"mean": [mean for mean, _ in sweep], "ripple": [ripple for _, ripple in sweep],
                           "transistors": transistors}

        print(f"\n{corner}: model from block runs at this corner (core, adder and otra extracted)")
        print("| carrier (kHz) | DEMOD - VCM, model (mV) | ripple p-p, model (mV) | THD of vo, v1 at the carrier (%) | transistors (mV) |")
        print("|---|---|---|---|---|")
        for carrier, (mean, ripple) in zip(CARRIERS, sweep):
            thd = 100 * demodulator.harmonic_distortion(p, AMPLITUDE, carrier, AMPLITUDE)
            measured = next((value for frequency, value in transistors.items() if np.isclose(frequency, carrier)), None)
            shown = f"{1000 * measured:.2f}" if measured is not None else ""
            print(f"| {carrier / 1e3:.3g} | {1000 * mean:.2f} | {1000 * ripple:.3g} | {thd:.3f} | {shown} |")
        sweep_v1, sweep_vo = dc_sweep(folders[corner])
        print(f"gain error {100 * p.gain_error:.2f} %, offset {1000 * p.offset:.2f} mV, OTRA pole {p.otra_pole / 1e6:.2f} MHz")
        print(f"nonlinearity over v1 = +-100 mV, v2 = 100 mV: {linearity(p):.2f} % of full scale from the model, "
              f"{spice.linearity(sweep_v1, sweep_vo, FULL_SCALE)[0]:.2f} % from the transistors' DC sweep that it was fitted to")
        print(f"THD at v1 = 100 mV, 100 kHz, v2 = 100 mV: {100 * demodulator.harmonic_distortion(p, AMPLITUDE, 100e3, AMPLITUDE):.3f} %")
        print(f"noise estimate: {1e9 * demodulator.input_noise(p, 1e3):.0f} nV/sqrt(Hz) at 1 kHz referred to v1, "
              f"{1e6 * demodulator.output_noise(p):.1f} uV rms at DEMOD from 10 Hz to 5 kHz, "
              f"{1e6 * demodulator.resolution(p, AMPLITUDE):.1f} uV of in-phase v1 with a 100 mV carrier")

    for result in results.values():
        result["carriers"] = list(CARRIERS)
    with open(os.path.join(spice.ROOT, "build", "model", process, "carrier.json"), "w") as handle:
        json.dump({corner: dict(result, transistors={str(key): value for key, value in result["transistors"].items()})
                   for corner, result in results.items()}, handle, indent=1)
    datasheet_plots.carrier(process, results, f"datasheet-carrier-{process}.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimulationError, spice.MeasureError) as error:
        print(f"make model failed: {error}", file=sys.stderr)
        sys.exit(1)
