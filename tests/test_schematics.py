import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RCFILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "xschem", "xschemrc")

PORTS = {
    "otra": "INP INN OUT VCM IBIAS PD VDD VSS",
    "core": "V1P V1N GP GN VC1 VC2 INP INN OUT VCM VDD VSS",
    "adder": "CARP CARN GP GN IBIAS PD VDD VSS",
    "bias": "IREF PD VCM VC VC1 VC2 VCARCM VTH IB_OTRA IB_ADDER IB_COMP IB_OTRA_Q IB_ADDER_Q IB_COMP_Q VDD VSS",
    "lpf": "IN OUT VSS",
    "comparator": "INP INN OUT IBIAS PD VDD VSS",
    "carrier_switch": "CARP CARN CPOL_N CPOL_P CARP_SW CARN_SW VSS",
}


def netlist(cell, folder):
    os.makedirs(os.path.join(os.environ.get("HOME", "/root"), ".xschem"), exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", RCFILE, "--tcl",
                    "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", f"{cell}.spice",
                    os.path.join(ROOT, "xschem", f"{cell}.sch")], check=True, capture_output=True)
    with open(os.path.join(folder, f"{cell}.spice")) as handle:
        return handle.read()


def test_every_leaf_schematic_is_listed():
    drawn = sorted(name[:-4] for name in os.listdir(os.path.join(ROOT, "xschem")) if name.endswith(".sch"))
    assert drawn == sorted(PORTS)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_schematic_ports_and_named_nets(cell, tmp_path):
    text = netlist(cell, tmp_path)
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert header, f"{cell}: no .subckt line"
    assert header.group(1).split() == PORTS[cell].split()
    # a wire that misses its pin leaves a net that xschem names itself
    assert not re.search(r"\bnet\d+\b", text), f"{cell}: a net without a name, so a wire or a label missed its pin"
