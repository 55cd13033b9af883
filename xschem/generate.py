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


def device_attributes(name, model, size, fingers=1):
    if model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        width, length = size
        return f"name={name} W={width} L={length} nf={fingers} mult=1 model={model} spiceprefix=X"
    if model == "res_high_po":
        width, length = size
        return f"name={name} W={width} L={length} model=res_high_po spiceprefix=X mult=1"
    if model == "cap_mim_m3_1":
        width, length = size
        return f"name={name} W={width} L={length} MF=1 model=cap_mim_m3_1 spiceprefix=X"
    return f"name={name} value={size} m=1"


def write_schematic(path, ports, devices, fingers=None):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -400 {-300 + 20 * index} 0 1 {{name=p{index + 1} lab={port}}}")

    label = 0
    for index, (name, model, size, pins, note) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        symbol, kind = SYMBOLS[model]
        attributes = device_attributes(name, model, size, (fingers or {}).get(name, 1))
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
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
    fet("MPMP1", "pfet_01v8_lvt", 50, 1.2, "DP", "DP", "SP1", "SP1", "own n-well, gm/Id 12"),
    fet("MPMP2", "pfet_01v8_lvt", 50, 1.2, "Z", "DP", "SP2", "SP2", "own n-well, gm/Id 12"),
    ("RMP1", "res_high_po", (2, 50), {"P": "VDD", "M": "SP1", "B": "VSS"}, "degeneration, gm R 2"),
    ("RMP2", "res_high_po", (2, 50), {"P": "VDD", "M": "SP2", "B": "VSS"}, "degeneration, gm R 2"),

    # OUTPUT STAGE
    fet("MPO", "pfet_01v8_lvt", 64, 2, "OUT", "Z", "VDD", "VDD", "110 uA, Z near DP"),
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
    wire("CW10", "SP1"),
    wire("CW11", "SP2"),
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

# BIAS
BIAS_PORTS = ["IREF", "PD", "VCM", "VC", "VC1", "VC2", "VCARCM", "VTH", "IB_OTRA", "IB_ADDER", "IB_COMP", "VDD", "VSS"]

RES_3K = (1, 8.07)
RES_5K = (1, 14.22)
RES_7K5 = (1, 21.92)


def high_po(name, size, top, bottom, note=""):
    return (name, "res_high_po", size, {"P": top, "M": bottom, "B": "VSS"}, note)


BIAS = [
    # POWER DOWN INVERTER
    fet("MINVP", "pfet_01v8", 1, 0.15, "PDB", "PD", "VDD", "VDD", "PD inverter"),
    fet("MINVN", "nfet_01v8", 0.5, 0.15, "PDB", "PD", "VSS", "VSS", "PD inverter"),

    # REFERENCE AND SINKS
    fet("MSWREF", "nfet_01v8", 2, 0.15, "IREF", "PDB", "NG", "VSS", "opens IREF in PD"),
    fet("MREF", "nfet_01v8", 5, 2, "NG", "NG", "VSS", "VSS", "10 uA, Vov 0.15 V"),
    fet("MPDNG", "nfet_01v8", 0.5, 0.15, "NG", "PD", "VSS", "VSS", "PD pull-down"),
    fet("MNP", "nfet_01v8", 5, 2, "PB", "NG", "VSS", "VSS", "feeds pfet master"),
    fet("MNO", "nfet_01v8", 5, 2, "IB_OTRA", "NG", "VSS", "VSS", "10 uA sink"),
    fet("MNA", "nfet_01v8", 5, 2, "IB_ADDER", "NG", "VSS", "VSS", "10 uA sink"),
    fet("MNC", "nfet_01v8", 5, 2, "IB_COMP", "NG", "VSS", "VSS", "10 uA sink"),

    # REPLICA STACK
    fet("MNR1", "nfet_01v8", 5, 2, "VCARREP", "NG", "NS1", "VSS", "4 in series, about 2 uA"),
    fet("MNR2", "nfet_01v8", 5, 2, "NS1", "NG", "NS2", "VSS", "series unit"),
    fet("MNR3", "nfet_01v8", 5, 2, "NS2", "NG", "NS3", "VSS", "series unit"),
    fet("MNR4", "nfet_01v8", 5, 2, "NS3", "NG", "VSS", "VSS", "series unit"),

    # PFET MASTER AND FEEDS
    fet("MPB", "pfet_01v8", 16, 1, "PBD", "PB", "VDD", "VDD", "pfet master, 10 uA"),
    high_po("RPB", (1, 183.6), "PBD", "PB", "drops master Vds to the feeds' level"),
    fet("MPUPB", "pfet_01v8", 1, 0.15, "PB", "PDB", "VDD", "VDD", "PD pull-up"),
    fet("MPL", "pfet_01v8", 16, 1, "VC2", "PB", "VDD", "VDD", "ladder feed, Vdsat 0.13 V"),
    fet("MPT", "pfet_01v8", 16, 1, "VTH", "PB", "VDD", "VDD", "VTH leg feed, 10 uA"),

    # REPLICA CURRENT RETURN
    fet("MNI1", "nfet_01v8", 5, 2, "PIR", "NG", "NI1", "VSS", "copy of replica sink"),
    fet("MNI2", "nfet_01v8", 5, 2, "NI1", "NG", "NI2", "VSS", "series unit"),
    fet("MNI3", "nfet_01v8", 5, 2, "NI2", "NG", "NI3", "VSS", "series unit"),
    fet("MNI4", "nfet_01v8", 5, 2, "NI3", "NG", "VSS", "VSS", "series unit"),
    fet("MPIR", "pfet_01v8", 4, 1, "PIR", "PIR", "VDD", "VDD", "1:1 with MPI"),
    fet("MPUPIR", "pfet_01v8", 1, 0.15, "PIR", "PDB", "VDD", "VDD", "PD pull-up"),
    fet("MPI", "pfet_01v8", 4, 1, "VC", "PIR", "VDD", "VDD", "returns replica current to VC"),

    # LADDER
    high_po("RA1", RES_5K, "VC2", "RA12", "5k unit"),
    high_po("RA2", RES_5K, "RA12", "VC", "VC2 - VC 10k"),
    high_po("RB1", RES_5K, "VC", "RB12", "5k unit"),
    high_po("RB2", RES_5K, "RB12", "RB23", "5k unit"),
    high_po("RB3", RES_5K, "RB23", "VC1", "VC - VC1 15k"),
    fet("MREP", "nfet_01v8_lvt", 7.5, 6, "VC1", "VC1", "VCM", "VCM", "core L, Vov 0.25 V at tt"),
    high_po("RM1", RES_7K5, "VCM", "RM12", "2 legs x 45k"),
    high_po("RM2", RES_7K5, "RM12", "RM23", "7.5k unit"),
    high_po("RM3", RES_7K5, "RM23", "VSS", "7.5k unit"),

    # VTH LEG
    high_po("RT10", RES_3K, "VTH", "RT9", "VCM + 0.30 V at the top"),
    high_po("RT9", RES_3K, "RT9", "RT8", "3k unit"),
    high_po("RT8", RES_3K, "RT8", "RT7", "3k unit"),
    high_po("RT7", RES_3K, "RT7", "RT6", "3k unit"),
    high_po("RT6", RES_3K, "RT6", "RT5", "3k unit"),
    high_po("RT5", RES_3K, "RT5", "RT4", "3k unit"),
    high_po("RT4", RES_3K, "RT4", "RT3", "3k unit"),
    high_po("RT3", RES_3K, "RT3", "RT2", "3k unit"),
    high_po("RT2", RES_3K, "RT2", "RT1", "3k unit"),
    high_po("RT1", RES_3K, "RT1", "VCM", "3k unit"),

    # VCARCM REPLICA AND BUFFER
    fet("MFR", "pfet_01v8", 8.5, 0.5, "VCARREP", "VCARREP", "VC", "VC", "follower density, 1/8 W"),
    fet("MPTAIL", "pfet_01v8", 16, 1, "TAIL", "PB", "VDD", "VDD", "buffer tail, 10 uA"),
    fet("MPINP", "pfet_01v8", 20, 1, "MIR", "VCARREP", "TAIL", "TAIL", "weak inversion pair"),
    fet("MPINN", "pfet_01v8", 20, 1, "VCARCM", "VCARCM", "TAIL", "TAIL", "weak inversion pair"),
    fet("MNMIR", "nfet_01v8", 4, 4, "MIR", "MIR", "VSS", "VSS", "mirror load"),
    fet("MNOUT", "nfet_01v8", 4, 4, "VCARCM", "MIR", "VSS", "VSS", "mirror load"),
    ("CCAR", "cap_mim_m3_1", (20, 20), {"c0": "VCARCM", "c1": "VSS"}, "0.8 pF, keeps the buffer stable with no user capacitor"),

    # POWER DOWN
    fet("MPDMIR", "nfet_01v8", 0.5, 0.15, "MIR", "PD", "VSS", "VSS", "PD pull-down"),
    fet("MPDREP", "nfet_01v8", 0.5, 0.15, "VCARREP", "PD", "VSS", "VSS", "PD pull-down"),
    fet("MPDVC1", "nfet_01v8", 0.5, 0.15, "VC1", "PD", "VSS", "VSS", "PD pull-down"),
    fet("MPDCAR", "nfet_01v8", 0.5, 0.15, "VCARCM", "PD", "VSS", "VSS", "PD pull-down"),

    # WIRE LOADS
    wire("CNG", "NG"),
    wire("CPB", "PB", "10f"),
    wire("CPDB", "PDB"),
]

# ADDER
ADDER_PORTS = ["CARP", "CARN", "GP", "GN", "IBIAS", "PD", "VDD", "VSS"]

ADDER = [
    # POWER DOWN INVERTER
    fet("MINVP", "pfet_01v8", 1, 0.15, "PDB", "PD", "VDD", "VDD", "PD inverter"),
    fet("MINVN", "nfet_01v8", 0.5, 0.15, "PDB", "PD", "VSS", "VSS", "PD inverter"),

    # CURRENT SOURCES
    fet("MBIAS", "pfet_01v8", 16, 1, "IBIAS", "IBIAS", "VDD", "VDD", "10 uA diode, Vdsat 0.13 V"),
    fet("MPUB", "pfet_01v8", 1, 0.15, "IBIAS", "PDB", "VDD", "VDD", "PD pull-up"),
    fet("MSP1", "pfet_01v8", 16, 1, "GP", "IBIAS", "VDD", "VDD", "2 x 10 uA source"),
    fet("MSP2", "pfet_01v8", 16, 1, "GP", "IBIAS", "VDD", "VDD", "unit source"),
    fet("MSN1", "pfet_01v8", 16, 1, "GN", "IBIAS", "VDD", "VDD", "2 x 10 uA source"),
    fet("MSN2", "pfet_01v8", 16, 1, "GN", "IBIAS", "VDD", "VDD", "unit source"),

    # FOLLOWERS
    fet("MFP", "pfet_01v8", 80, 0.5, "VSS", "CARP", "GP", "GP", "20 uA, Vsg - Vt below 0"),
    fet("MFN", "pfet_01v8", 80, 0.5, "VSS", "CARN", "GN", "GN", "20 uA, Vsg - Vt below 0"),

    # POWER DOWN
    fet("MPDP", "nfet_01v8", 0.5, 0.15, "GP", "PD", "VSS", "VSS", "PD pull-down"),
    fet("MPDN", "nfet_01v8", 0.5, 0.15, "GN", "PD", "VSS", "VSS", "PD pull-down"),

    # WIRE LOADS
    wire("CIB", "IBIAS"),
    wire("CPDB", "PDB"),
]

ADDER_FINGERS = {"MFP": 8, "MFN": 8}  # 10 um fingers, matched by MFR in bias

if __name__ == "__main__":
    here = Path(__file__).parent
    write_schematic(here / "otra.sch", OTRA_PORTS, OTRA)
    write_schematic(here / "core.sch", CORE_PORTS, CORE)
    write_schematic(here / "bias.sch", BIAS_PORTS, BIAS)
    write_schematic(here / "adder.sch", ADDER_PORTS, ADDER, fingers=ADDER_FINGERS)
