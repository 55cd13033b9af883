"""Deck rendering and ngspice runs for the model's block simulations."""
import os
import string
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DECKS = os.path.join(ROOT, "model", "decks")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
# tables, window means and linearity are read as the testbenches' are
from measure import MeasureError, column, linearity, read_table, window_mean  # noqa: E402,F401


class SimulationError(Exception):
    pass


def render(name, folder, **values):
    """Write decks/NAME.sp into FOLDER with its ${...} fields filled, and return the path."""
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        template = string.Template(handle.read())
    try:
        text = template.substitute(root=ROOT, **values)
    except KeyError as error:
        raise SimulationError(f"{name}.sp: no value for {error}") from error
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(deck, folder, outputs):
    """Run one deck in batch mode and fail unless it ends cleanly and writes every output."""
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    log = os.path.join(folder, os.path.basename(deck).replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}, see {log}")
    for marker in ("Error", "error:", "doAnalyses", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise SimulationError(f"{deck}: '{marker}' in {log}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise SimulationError(f"{deck}: no {output}, see {log}")


def read_raw_values(path):
    """Scalar vectors of an ascii raw file with one point, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    try:
        names_at = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError as error:
        raise SimulationError(f"{path}: not an ascii raw file") from error
    names = [line.split()[1] for line in lines[names_at + 1:values_at]]
    fields = " ".join(lines[values_at + 1:]).split()
    if len(fields) != len(names) + 1:
        raise SimulationError(f"{path}: {len(fields) - 1} values for {len(names)} vectors")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    return dict(zip(names, values))
