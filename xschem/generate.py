#!/usr/bin/env python3
from pathlib import Path

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", "res"),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", "mim"),
    "capa": ("capa.sym", "capa"),
}

COLUMNS = 6
PITCH_X = 260
PITCH_Y = 200


def device_attributes(name, model, size):
    if model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        width, length = size
        return f"name={name} W={width} L={length} nf=1 mult=1 model={model} spiceprefix=X"
    if model == "res_high_po":
        width, length = size
        return f"name={name} W={width} L={length} model=res_high_po spiceprefix=X mult=1"
    if model == "cap_mim_m3_1":
        width, length = size
        return f"name={name} W={width} L={length} MF=1 model=cap_mim_m3_1 spiceprefix=X"
    return f"name={name} value={size} m=1"


def write_schematic(path, ports, devices):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -400 {-300 + 20 * index} 0 1 {{name=p{index + 1} lab={port}}}")

    label = 0
    for index, (name, model, size, pins, note) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        symbol, kind = SYMBOLS[model]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{device_attributes(name, model, size)}}}")
        for pin, net in pins.items():
            dx, dy = PINS[kind][pin]
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx > 0 else 0} {{name=l{label} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

    Path(path).write_text("\n".join(lines) + "\n")


def fet(name, model, width, length, drain, gate, source, body, note=""):
    return (name, model, (width, length), {"D": drain, "G": gate, "S": source, "B": body}, note)


def wire(name, net, value="5f"):
    return (name, "capa", value, {"p": net, "m": "VSS"}, "wire")


# OTRA
OTRA_PORTS = ["INP", "INN", "OUT", "VCM", "IBIAS", "PD", "VDD", "VSS"]

OTRA = [
    # BIAS
    fet("MPB", "pfet_01v8", 20, 2, "IBIAS", "IBIAS", "VDD", "VDD", "10 uA reference diode"),
    fet("MPR", "pfet_01v8", 20, 2, "NB", "IBIAS", "VDD", "VDD", "10 uA to nfet diode"),
    fet("MNB", "nfet_01v8", 8, 12, "NB", "NB", "VSS", "VSS", "reference, L of MNSP"),

    # ERROR AMPLIFIERS
    fet("MNAR", "nfet_01v8_lvt", 60, 3, "AR", "VCM", "SR", "VSS", "replica of MNAP, MNAN"),
    fet("MNER", "nfet_01v8", 10, 0.15, "SR", "PDB", "VSS", "VSS", "enable, copied in each amp"),
    fet("MPLR", "pfet_01v8_lvt", 32, 8, "AR", "AR", "VDD", "VDD", "AR near GP"),
    fet("MNAP", "nfet_01v8_lvt", 60, 3, "GP", "INP", "SP", "VSS", "sigma Vt 0.4 mV"),
    fet("MNEP", "nfet_01v8", 10, 0.15, "SP", "PDB", "VSS", "VSS", "matches MNER"),
    fet("MPLP", "pfet_01v8_lvt", 32, 8, "GP", "AR", "VDD", "VDD", "load, copy of MPLR"),
    fet("MNAN", "nfet_01v8_lvt", 60, 3, "GN", "INN", "SN", "VSS", "same as MNAP"),
    fet("MNEN", "nfet_01v8", 10, 0.15, "SN", "PDB", "VSS", "VSS", "matches MNER"),
    fet("MPLN", "pfet_01v8_lvt", 32, 8, "GN", "AR", "VDD", "VDD", "load, copy of MPLR"),
    ("CGP", "cap_mim_m3_1", (18, 18), {"c0": "GP", "c1": "VSS"}, "inner loop UGF 19 MHz"),
    ("CGN", "cap_mim_m3_1", (18, 18), {"c0": "GN", "c1": "VSS"}, "inner loop UGF 19 MHz"),

    # VIRTUAL GROUNDS
    fet("MNCP", "nfet_01v8_lvt", 20, 0.5, "DP", "GP", "INP", "INP", "own p-well, no body effect"),
    fet("MNCN", "nfet_01v8_lvt", 20, 0.5, "Z", "GN", "INN", "INN", "own p-well, no body effect"),
    fet("MNSP", "nfet_01v8", 16, 12, "INP", "NB", "VSS", "VSS", "20 uA, low gm/Id"),
    fet("MNSN", "nfet_01v8", 16, 12, "INN", "NB", "VSS", "VSS", "20 uA, low gm/Id"),

    # INP MIRROR
    fet("MPMP1", "pfet_01v8_lvt", 14, 3.5, "DP", "DP", "VDD", "VDD", "area against mirror pole"),
    fet("MPMP2", "pfet_01v8_lvt", 14, 3.5, "Z", "DP", "VDD", "VDD", "area against mirror pole"),

    # OUTPUT STAGE
    fet("MPO", "pfet_01v8_lvt", 40, 2, "OUT", "Z", "VDD", "VDD", "110 uA, Z level with DP"),
    fet("MNO", "nfet_01v8", 60, 8, "OUT", "NB", "VSS", "VSS", "110 uA sink"),
    ("RZ", "res_high_po", (1, 6), {"P": "Z", "M": "ZC", "B": "VSS"}, "nulling resistor"),
    ("CC", "cap_mim_m3_1", (15, 15), {"c0": "ZC", "c1": "OUT"}, "Miller, sets loop UGF"),

    # POWER DOWN
    fet("MPI", "pfet_01v8", 1, 1, "PDB", "PD", "VDD", "VDD", "long for low leakage"),
    fet("MNI", "nfet_01v8", 0.5, 0.15, "PDB", "PD", "VSS", "VSS"),
    fet("MPSB", "pfet_01v8", 1, 0.15, "IBIAS", "PDB", "VDD", "VDD"),
    fet("MPSD", "pfet_01v8", 1, 0.15, "DP", "PDB", "VDD", "VDD"),
    fet("MPSZ", "pfet_01v8", 1, 0.15, "Z", "PDB", "VDD", "VDD"),
    fet("MNSB", "nfet_01v8", 1, 0.15, "NB", "PD", "VSS", "VSS"),
    fet("MPSR", "pfet_01v8", 1, 0.15, "AR", "PDB", "VDD", "VDD"),
    fet("MNSGP", "nfet_01v8", 1, 0.15, "GP", "PD", "VSS", "VSS"),
    fet("MNSGN", "nfet_01v8", 1, 0.15, "GN", "PD", "VSS", "VSS"),
    fet("MNSO", "nfet_01v8", 2, 0.15, "OUT", "PD", "VSS", "VSS", "OUT to VSS in power-down"),

    # WIRE LOADS
    wire("CW1", "DP"),
    wire("CW2", "Z"),
    wire("CW3", "GP"),
    wire("CW4", "GN"),
    wire("CW5", "NB", "10f"),
    wire("CW6", "IBIAS", "10f"),
    wire("CW7", "INP", "10f"),
    wire("CW8", "INN", "10f"),
    wire("CW9", "OUT", "10f"),
]

# CORE
CORE_PORTS = ["V1P", "V1N", "GP", "GN", "VC1", "VC2", "INP", "INN", "OUT", "VCM", "VSS"]

TRIODE_W = 4
TRIODE_L = 6

CORE = [
    fet("M1", "nfet_01v8_lvt", TRIODE_W, TRIODE_L, "V1P", "GP", "INP", "VCM", "K 170 uA/V2, long for matching"),
    fet("M2", "nfet_01v8_lvt", TRIODE_W, TRIODE_L, "V1N", "GN", "INP", "VCM", "same as M1"),
    fet("M3", "nfet_01v8_lvt", TRIODE_W, TRIODE_L, "V1P", "GN", "INN", "VCM", "same as M1"),
    fet("M4", "nfet_01v8_lvt", TRIODE_W, TRIODE_L, "V1N", "GP", "INN", "VCM", "same as M1"),
    fet("M5", "nfet_01v8_lvt", TRIODE_W, TRIODE_L, "OUT", "VC1", "INP", "VCM", "feedback, same as M1"),
    fet("M6", "nfet_01v8_lvt", TRIODE_W, TRIODE_L, "OUT", "VC2", "INN", "VCM", "feedback, same as M1"),
    fet("MD", "nfet_01v8_lvt", TRIODE_W, TRIODE_L, "INP", "VSS", "INN", "VCM", "dummy, off, loads both inputs alike"),
    wire("CW1", "INP"),
    wire("CW2", "INN"),
    wire("CW3", "OUT"),
]

if __name__ == "__main__":
    here = Path(__file__).parent
    write_schematic(here / "otra.sch", OTRA_PORTS, OTRA)
    write_schematic(here / "core.sch", CORE_PORTS, CORE)
